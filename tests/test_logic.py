import subprocess
import sys

import pytest

from post_records import ROOT

RTL = ROOT / "rtl" / "brolift_logic.sv"
BENCH = ROOT / "tests" / "brolift_logic_tb.sv"


def run_bench(folder, rtl_text=None):
    rtl = RTL
    if rtl_text is not None:
        rtl = folder / "brolift_logic.sv"
        rtl.write_text(rtl_text)
    image = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "brolift_logic_tb",
                    "-o", str(image), str(BENCH), str(rtl)], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=300, check=True)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, number = line.partition(" = ")
        if separator:
            values[name] = int(number)
    return values, result.stdout


def test_logic_bench_passes(tmp_path):
    values, output = run_bench(tmp_path)
    assert values["failures"] == 0, output
    assert values["data_checks"] > 750
    assert values["timing_checks"] > 1500


@pytest.mark.parametrize("original, planted", [
    ("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
    ("d3_line <= {d3_line[1:0], d3};", "d3_line <= {d3_line[0], d3, d3};"),
    ("parameter int WAKE_CLOCKS   = 18", "parameter int WAKE_CLOCKS   = 17"),
    ("assign wake_rst_n = rst_n & ~pd;", "assign wake_rst_n = rst_n;"),
    ("offset_code < 0 ? 12'd0", "offset_code < 0 ? 12'd4095"),
])
def test_bench_catches_planted_slip(tmp_path, original, planted):
    text = RTL.read_text()
    assert original in text
    values, _ = run_bench(tmp_path, text.replace(original, planted, 1))
    assert values["failures"] > 0


def test_bench_catches_a_pd_pulse_seen_only_through_the_synchronizer(tmp_path):
    text = RTL.read_text()
    slips = [("negedge wake_rst_n) begin\n        if (!wake_rst_n) begin",
              "negedge rst_n) begin\n        if (!rst_n) begin"),
             ("pd_meta      <= 1'b0;", "pd_meta      <= pd;")]
    for original, planted in slips:
        assert original in text
        text = text.replace(original, planted, 1)
    values, output = run_bench(tmp_path, text)
    assert values["failures"] > 0
    assert "short pd pulse" in output or "after wake" in output


def test_yosys_reads_the_logic():
    result = subprocess.run(
        ["yosys", "-q", "-p",
         f"read_slang -I {ROOT / 'rtl'} {RTL}; hierarchy -check -top brolift_logic; proc; check -assert"],
        capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def run_reset(*arguments):
    return subprocess.run(["python3", str(ROOT / "scripts" / "logic_reset.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_reset_leaves_no_unknown_output():
    result = run_reset()
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 0"


def test_reset_test_counts_a_register_without_reset(tmp_path):
    text = RTL.read_text()
    original = "            dout <= '0;\n            ovr  <= 1'b0;\n"
    assert original in text
    planted = tmp_path / "brolift_logic.sv"
    planted.write_text(text.replace(original, "            ovr  <= 1'b0;\n", 1))
    result = run_reset(planted)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 12"


def test_reset_test_fails_without_its_logic(tmp_path):
    result = run_reset(tmp_path / "none.sv")
    assert result.returncode != 0
    assert result.stdout == ""


# CALIBRATION-ENGINE BENCH ON THE PIPELINE MODEL
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402

FAULT = ROOT / "tests" / "faults" / "lms_update_sign.patch"


def run_logic_bench(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "logic_bench.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=900)


def bench_figures(result):
    return {name: int(number) for name, _, number in
            (line.partition(" = ") for line in result.stdout.splitlines())}


def test_logic_bench_summary_is_read():
    output = "gain +5%: eta1 0.25\nFAIL at 10.0 ns: x\ncalibration_clocks = 8198\nchecks = 12\nfailures = 3\n"
    assert logic_bench.summary(output) == {"calibration_clocks": 8198, "checks": 12, "failures": 3}


@pytest.mark.parametrize("output", [
    "checks = 12\ncalibration_clocks = 8198\n",
    "failures = 0\nchecks = 12\ncalibration_clocks = 8198\nfailures = 0\n",
    "failures = 0\nchecks = 0\ncalibration_clocks = 8198\n",
    "failures = none\nchecks = 12\ncalibration_clocks = 8198\n",
])
def test_logic_bench_summary_refuses_a_broken_log(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(output)


def test_logic_bench_fails_when_the_logic_does_not_compile(tmp_path):
    broken = tmp_path / "brolift_logic.sv"
    broken.write_text(RTL.read_text().replace("endmodule", "", 1))
    result = run_logic_bench("--rtl", broken)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures" not in result.stdout


def test_logic_bench_fails_without_its_parameters(tmp_path):
    result = run_logic_bench("--params", tmp_path / "none.txt")
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_logic_bench_passes_and_catches_the_reversed_lms_update(tmp_path):
    result = run_logic_bench()
    assert result.returncode == 0, result.stderr
    values = bench_figures(result)
    assert values["failures"] == 0, result.stderr
    assert values["checks"] > 100_000

    copy = tmp_path / "brolift_logic.sv"
    copy.write_text(RTL.read_text())
    subprocess.run(["patch", "-s", str(copy), str(FAULT)], check=True, timeout=60)
    planted = run_logic_bench("--rtl", copy)
    assert planted.returncode == 0, planted.stderr
    assert bench_figures(planted)["failures"] > 0
    assert "did not converge" in planted.stderr

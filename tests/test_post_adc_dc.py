import csv
import shutil
import subprocess
import sys

import numpy as np
import pytest

from post_records import CASES, FALLING_EDGE_NS, ROOT, figures, run_post, write_codes

VREF = 0.8
LSB = 2 * VREF / 1024
THRESHOLDS_MV = {
    "tt": [-454.6, -274.3, -94.0, 94.0, 274.3, 454.6],
    "ss_cold": [-462.3, -274.3, -94.0, 94.0, 274.3, 462.3],
    "ff_hot": [-446.9, -274.3, -94.0, 94.0, 274.3, 446.9],
}


def write_thresholds(path, thresholds=THRESHOLDS_MV):
    lines = ["# Thresholds for a test", "corner,thr1,thr2,thr3,thr4,thr5,thr6"]
    lines += [corner + "," + ",".join(map(str, values)) for corner, values in thresholds.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def generate(folder, *arguments, thresholds=THRESHOLDS_MV):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "adc_dc_levels.py"), "--csv", str(folder / "levels.csv"),
         "--stimulus", str(folder / "stimulus.inc"),
         "--thresholds", str(write_thresholds(folder / "thresholds.csv", thresholds)),
         *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True,
    )


def make_levels(folder, *arguments, corner="tt", thresholds=THRESHOLDS_MV):
    result = generate(folder, *arguments, thresholds=thresholds)
    assert result.returncode == 0, result.stderr
    csv_path = folder / "levels.csv"
    with open(csv_path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return csv_path, [row for row in rows if row["corner"] == corner]


def write_decisions(folder, rows, thresholds_mv=THRESHOLDS_MV["tt"], bits=None):
    """Stage-1 decisions of a clean sub-ADC with the given thresholds, one line a clock."""
    starts = np.array([float(row["start_ns"]) for row in rows])
    lines = [" decision_ns d1_5 d1_4 d1_3 d1_2 d1_1 d1_0"]
    for clock in range(1, int(float(rows[-1]["end_ns"]) // 100) + 4):
        edge = clock * 100 + 48
        index = max(int(np.searchsorted(starts, edge, side="right")) - 1, 0)
        vin = float(rows[index]["vin_v"]) * 1000
        thermometer = [int(vin > threshold) for threshold in thresholds_mv]
        if bits is not None:
            thermometer = bits
        lines.append(f" {edge:.8e} " + " ".join(f"{bit:.8e}" for bit in thermometer[::-1]))
    (folder / "decisions.txt").write_text("\n".join(lines) + "\n")


def write_run_log(folder, table=1):
    (folder / "run.log").write_text(f"Circuit: adc_dc\nstaircase_table = {table}\nmore text\n")


def run_adc_dc(folder, rows_path, corner="tt"):
    return run_post("adc_dc.py", folder, "--levels", rows_path, "--corner", corner)


def converter_words(rows, gain=0.98, offset=5.0, errors=None, latency_clocks=6,
                    saturate=True, set_ovr=True):
    """Words of a model converter at every falling edge, sampled latency_clocks earlier."""
    errors = errors or {}
    last = float(rows[-1]["end_ns"])
    clocks = int(last // 100) + latency_clocks + 2
    starts = np.array([float(row["start_ns"]) for row in rows])
    dout, ovr = [], []
    for clock in range(clocks):
        sample_ns = clock * 100 + FALLING_EDGE_NS - latency_clocks * 100
        index = max(int(np.searchsorted(starts, sample_ns, side="right")) - 1, 0)
        vin = float(rows[index]["vin_v"])
        word = 2048 + gain * vin / VREF * 2048 + offset + errors.get(index, 0.0)
        word = int(np.floor(word + 0.5))
        if saturate:
            over = word < 0 or word > 4095
            word = min(max(word, 0), 4095)
        else:
            over = False
            word %= 4096
        dout.append(word)
        ovr.append(over and set_ovr)
    return dout, ovr


def prepare(tmp_path, **converter):
    rows_path, rows = make_levels(tmp_path)
    dout, ovr = converter_words(rows, **converter)
    write_codes(tmp_path, dout, ovr=ovr)
    write_decisions(tmp_path, rows)
    write_run_log(tmp_path)
    return rows_path, rows


def run_dc(tmp_path, **converter):
    rows_path, _ = prepare(tmp_path, **converter)
    result = run_adc_dc(tmp_path, rows_path)
    assert result.returncode == 0, result.stderr
    return figures(result)


def assert_fails(result, words=""):
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr


# FIGURES

def test_clean_converter_has_no_error(tmp_path):
    values = run_dc(tmp_path)
    assert values["max_error_lsb"] < 0.15
    assert values["saturation_errors"] == 0


@pytest.mark.parametrize("errors, expected", [
    ({4: 20.0, 13: -32.0}, 8.0),
    ({4: -32.0, 13: 20.0}, 8.0),
    ({4: 32.0, 13: -20.0}, 8.0),
])
def test_largest_error_in_either_place_and_sign(tmp_path, errors, expected):
    values = run_dc(tmp_path, errors=errors)
    assert values["max_error_lsb"] == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("latency_clocks", [5, 7])
def test_words_a_clock_off_are_misplaced(tmp_path, latency_clocks):
    values = run_dc(tmp_path, latency_clocks=latency_clocks)
    assert values["max_error_lsb"] > 3


@pytest.mark.parametrize("kind, expected", [
    ({"gain": -0.98, "offset": 0.0}, 4),             # swapped input sign
    ({"gain": 1.0, "offset": 0.0, "saturate": False}, 3),   # wraps, -1.0 FS lands on 0
    ({"set_ovr": False}, 2),                         # saturates without the flag
])
def test_saturation_faults_are_counted(tmp_path, kind, expected):
    values = run_dc(tmp_path, **kind)
    assert values["saturation_errors"] == expected


# LEVELS

def test_levels_bracket_the_measured_thresholds_of_each_corner(tmp_path):
    for corner, thresholds in THRESHOLDS_MV.items():
        _, rows = make_levels(tmp_path, corner=corner)
        pairs = {}
        for row in rows:
            if row["kind"] == "threshold":
                pairs.setdefault(int(row["threshold"]), []).append(float(row["vin_v"]))
        assert sorted(pairs) == [1, 2, 3, 4, 5, 6]
        for number, (low, high) in pairs.items():
            assert low == pytest.approx(thresholds[number - 1] / 1000 - 2 * LSB, abs=1e-7)
            assert high == pytest.approx(thresholds[number - 1] / 1000 + 2 * LSB, abs=1e-7)
        ends = [float(row["fraction"]) for row in rows if row["kind"] == "end"]
        assert ends == pytest.approx([-0.97, 0.97])
        over = sorted(float(row["fraction"]) for row in rows if row["kind"] == "over_range")
        assert over == pytest.approx([-1.05, -1.0, 1.0, 1.05])
        assert [float(row["vin_v"]) for row in rows] == sorted(float(row["vin_v"]) for row in rows)
        assert len(rows) == 19


def test_stimulus_holds_each_level_of_the_chosen_table(tmp_path):
    make_levels(tmp_path)
    text = (tmp_path / "stimulus.inc").read_text()
    assert text.startswith("* Generated by scripts/adc_dc_levels.py")
    tables = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
    for corner, table in tables.items():
        assert f"table {table} is {corner}" in text
    parameters = {}
    for line in text.splitlines():
        if line.startswith(".param dc_vin_"):
            name, _, expression = line[len(".param "):].partition(" = ")
            parameters[name] = [float(part.split(" : ")[0]) for part in expression.split(" ? ")[1:]]

    def points(name, table):
        block = text.split(name)[1].split("+ )")[0]
        pairs = [line[2:].split(" ", 1) for line in block.splitlines() if line.startswith("+ ")]
        result = []
        for time, value in pairs:
            middle, sign, level = value.strip("{}").split(" ")[0:3]
            vin = parameters[level.split("/")[0]][table - 1]
            assert middle == "dc_cm"
            result.append([float(time[:-1]), 0.9 + (vin if sign == "+" else -vin) / 2])
        return np.array(result)

    for corner, table in tables.items():
        _, rows = make_levels(tmp_path, corner=corner)
        positive, negative = points("vstimulus_p", table), points("vstimulus_n", table)
        for row in rows:
            middle = (float(row["first_sample_ns"]) + float(row["end_ns"])) / 2
            vp = np.interp(middle, positive[:, 0], positive[:, 1])
            vn = np.interp(middle, negative[:, 0], negative[:, 1])
            assert vp - vn == pytest.approx(float(row["vin_v"]), abs=1e-6)
            assert (vp + vn) / 2 == pytest.approx(0.9, abs=1e-6)


def test_thresholds_are_read_from_stage1_runs(tmp_path):
    runs = tmp_path / "runs"
    for corner, values in THRESHOLDS_MV.items():
        (runs / corner).mkdir(parents=True)
        shifted = [value + 1.5 for value in values]
        lines = [f"thr{k} = {value}" for k, value in enumerate(shifted, 1)]
        (runs / corner / "run.log").write_text("gain = 3.7\n" + "\n".join(lines) + "\n")
    _, rows = make_levels(tmp_path, "--stage1-runs", runs, corner="ss_cold")
    low = min(float(row["vin_v"]) for row in rows if row["kind"] == "threshold")
    assert low == pytest.approx((-462.3 + 1.5) / 1000 - 2 * LSB, abs=1e-7)
    assert "ss_cold,-460.8," in (tmp_path / "thresholds.csv").read_text()


def test_stage1_run_without_a_threshold_is_refused(tmp_path):
    runs = tmp_path / "runs"
    for corner, values in THRESHOLDS_MV.items():
        (runs / corner).mkdir(parents=True)
        lines = [f"thr{k} = {value}" for k, value in enumerate(values, 1) if k != 4]
        (runs / corner / "run.log").write_text("\n".join(lines) + "\n")
    result = generate(tmp_path, "--stage1-runs", runs)
    assert result.returncode != 0
    assert "thr4" in result.stderr
    assert not (tmp_path / "levels.csv").exists()


@pytest.mark.parametrize("thresholds", [
    {"tt": THRESHOLDS_MV["tt"], "ss_cold": THRESHOLDS_MV["ss_cold"]},                    # corner missing
    dict(THRESHOLDS_MV, tt=[-454.6, -274.3, -94.0, 94.0, 274.3]),                        # five values
    dict(THRESHOLDS_MV, tt=[-454.6, -274.3, 94.0, -94.0, 274.3, 454.6]),                 # out of order
    dict(THRESHOLDS_MV, tt=[-454.6, -274.3, -94.0, 94.0, 274.3, 790.0]),                 # beyond the ends
])
def test_unusable_thresholds_are_refused(tmp_path, thresholds):
    result = generate(tmp_path, thresholds=thresholds)
    assert result.returncode != 0
    assert not (tmp_path / "levels.csv").exists()


# STAGE-1 DECISIONS

@pytest.mark.parametrize("shift_mv", [4.0, -4.0])
def test_pair_beside_the_real_threshold_fails(tmp_path, shift_mv):
    rows_path, rows = prepare(tmp_path)
    moved = list(THRESHOLDS_MV["tt"])
    moved[4] += shift_mv
    write_decisions(tmp_path, rows, moved)
    assert_fails(run_adc_dc(tmp_path, rows_path), "threshold 5")


def test_pair_inside_the_shifted_threshold_passes(tmp_path):
    rows_path, rows = prepare(tmp_path)
    moved = [value + 2.5 for value in THRESHOLDS_MV["tt"]]
    write_decisions(tmp_path, rows, moved)
    assert run_adc_dc(tmp_path, rows_path).returncode == 0


def test_decisions_that_are_no_thermometer_fail(tmp_path):
    rows_path, _ = prepare(tmp_path)
    _, rows = make_levels(tmp_path)
    write_decisions(tmp_path, rows, bits=[1, 0, 1, 0, 0, 0])
    assert_fails(run_adc_dc(tmp_path, rows_path), "thermometer")


def test_garbled_decisions_fail(tmp_path):
    rows_path, _ = prepare(tmp_path)
    path = tmp_path / "decisions.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("1.00000000e+00", "0.5", 1).replace("0.00000000e+00", "0.5", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_adc_dc(tmp_path, rows_path), "decisions.txt")


# CORNER TABLES

def test_table_of_another_corner_fails(tmp_path):
    rows_path, _ = prepare(tmp_path)
    write_run_log(tmp_path, table=2)
    assert_fails(run_adc_dc(tmp_path, rows_path), "table 2")


def test_corner_without_a_table_fails(tmp_path):
    rows_path, _ = prepare(tmp_path)
    assert_fails(run_adc_dc(tmp_path, rows_path, corner="sf_hot"), "sf_hot")


def test_deck_log_without_its_table_fails(tmp_path):
    rows_path, _ = prepare(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: adc_dc\n")
    assert_fails(run_adc_dc(tmp_path, rows_path), "staircase_table")


def test_deck_picks_its_table_by_process_supply_and_temperature(tmp_path):
    make_levels(tmp_path)
    deck = ROOT / "benches" / "adc_dc.inc"
    control = deck.read_text().split(".control")[1].split("* The run stops")[0]
    tox = {"tt": 4.148e-9, "ss": 4.148e-9 + 1.52e-10, "ff": 4.148e-9 - 1.48e-10}
    cases = [("tt", 1.8, 27, 1), ("ss", 1.62, -40, 2), ("ff", 1.98, 125, 3),
             ("ff", 1.62, 125, None), ("tt", 1.8, 125, None), ("ss", 1.98, 125, None)]
    for process, vdd, temp, table in cases:
        text = "\n".join([
            "Corner choice", f".temp {temp}", f".param vdd={vdd}",
            f".param sw_tox_lv_corner={tox[process]}", ".param dc_cm = 0.9",
            f".include {tmp_path / 'stimulus.inc'}", ".csparam dc_vdd = {vdd}",
            "Rp vinp_src 0 1k", "Rn vinn_src 0 1k",
            ".control" + control + "quit 0", ".endc", ".end", ""])
        (tmp_path / "choice.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", str(tmp_path / "choice.sp")], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        if table is None:
            assert result.returncode != 0, (process, vdd, temp)
            assert "staircase_table" not in result.stdout
        else:
            assert result.returncode == 0, result.stdout + result.stderr
            assert f"staircase_table = {table}" in result.stdout


# UNUSABLE INPUTS

def test_level_without_valid_words_fails(tmp_path):
    rows_path, rows = prepare(tmp_path)
    dout, ovr = converter_words(rows)
    valid = [1] * len(dout)
    valid[20] = 0
    write_codes(tmp_path, dout, valid, ovr)
    assert_fails(run_adc_dc(tmp_path, rows_path), "valid")


def test_short_log_fails(tmp_path):
    rows_path, rows = prepare(tmp_path)
    dout, ovr = converter_words(rows)
    write_codes(tmp_path, dout[:30], ovr=ovr[:30])
    assert_fails(run_adc_dc(tmp_path, rows_path), "no word")


def test_garbled_levels_fail(tmp_path):
    prepare(tmp_path)
    assert_fails(run_adc_dc(tmp_path, CASES / "adc_dc_levels_garbled.csv"))


@pytest.mark.parametrize("case", sorted(CASES.glob("codes_*.txt")), ids=lambda path: path.stem)
def test_garbled_log_fails(tmp_path, case):
    rows_path, _ = prepare(tmp_path)
    shutil.copy(case, tmp_path / "codes.txt")
    assert_fails(run_adc_dc(tmp_path, rows_path))


@pytest.mark.parametrize("name", ["codes.txt", "decisions.txt", "run.log"])
def test_missing_files_fail(tmp_path, name):
    rows_path, _ = prepare(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(run_adc_dc(tmp_path, rows_path), name)


def test_missing_levels_fail(tmp_path):
    prepare(tmp_path)
    assert_fails(run_adc_dc(tmp_path, tmp_path / "none.csv"), "none.csv")

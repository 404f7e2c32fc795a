import subprocess
import sys

import numpy as np
import pytest

from post_records import CASES, ROOT, figures, write_codes

SCRIPT = ROOT / "scripts" / "model_run.py"
PARAMS = CASES / "model_params_tt.txt"
AMPLITUDE = 2048 * 10 ** (-1 / 20)

sys.path.insert(0, str(ROOT / "scripts"))
import model_run  # noqa: E402


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def sine_codes(spur_amplitude, length=1024, signal_bin=501):
    n = np.arange(length)
    wave = 2048 + AMPLITUDE * np.sin(2 * np.pi * signal_bin * n / length + 0.3)
    wave += spur_amplitude * np.sin(2 * np.pi * 97 * n / length + 1.1)
    return np.floor(wave + 0.5).astype(int)


def model_log(folder, eta1=0.26650, eta3=0.0001, eta1_ideal=0.26650, eta3_ideal=0.0001, done=True):
    lines = ["cal_clocks = 8198", f"eta1 = {eta1}", f"eta3 = {eta3}",
             f"eta1_ideal = {eta1_ideal}", f"eta3_ideal = {eta3_ideal}"]
    if done:
        lines.append("model_done = 1")
    (folder / "model.log").write_text("\n".join(lines) + "\n")


def finished_run(folder, start_spur=AMPLITUDE / 10, spur=AMPLITUDE / 100, **log):
    start = write_codes(folder, sine_codes(start_spur)).read_text()
    (folder / "codes_start.txt").write_text(start)
    write_codes(folder, sine_codes(spur))
    model_log(folder, **log)


def test_known_sine_gives_its_sndr(tmp_path):
    finished_run(tmp_path)
    result = run(PARAMS, "--out", tmp_path, "--reuse")
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["sndr_db"] == pytest.approx(40.0, abs=0.05)
    assert values["sndr10_db"] == pytest.approx(40.0, abs=0.1)
    assert values["sndr_start_db"] == pytest.approx(20.0, abs=0.05)
    assert values["cal_clocks"] == 8198
    assert values["coeff_error_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("eta1_scale, eta3_shift, expected", [(1.001, 0.0, 0.1), (0.998, 0.0, 0.2)])
def test_coefficient_error_in_percent_of_eta1(tmp_path, eta1_scale, eta3_shift, expected):
    finished_run(tmp_path, eta1=0.2665 * eta1_scale, eta3=0.0001 + eta3_shift, eta1_ideal=0.2665)
    values = figures(run(PARAMS, "--out", tmp_path, "--reuse"))
    assert values["coeff_error_pct"] == pytest.approx(expected, rel=1e-4)


def test_cubic_error_counts_at_the_end_of_the_range():
    reach = model_run.RESIDUE_RANGE / 0.25
    error = model_run.coefficient_error_pct(0.25, 0.001, 0.25, 0.0)
    assert error == pytest.approx(100 * 0.001 * reach ** 3 / (0.25 * reach))
    assert model_run.coefficient_error_pct(0.25, -0.001, 0.25, 0.0) == pytest.approx(error)


@pytest.mark.parametrize("case", ["garbled", "missing", "short"])
def test_unusable_code_file_fails(tmp_path, case):
    finished_run(tmp_path)
    codes = tmp_path / "codes.txt"
    if case == "garbled":
        codes.write_text(codes.read_text().replace(" 1 0\n", " one 0\n", 1))
    elif case == "missing":
        codes.unlink()
    else:
        codes.write_text("".join(codes.read_text().splitlines(keepends=True)[:1000]))
    result = run(PARAMS, "--out", tmp_path, "--reuse")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_unfinished_model_log_fails(tmp_path):
    finished_run(tmp_path, done=False)
    result = run(PARAMS, "--out", tmp_path, "--reuse")
    assert result.returncode != 0
    assert "did not finish" in result.stderr


def test_tone_off_its_bin_fails(tmp_path):
    finished_run(tmp_path)
    result = run(PARAMS, "--out", tmp_path, "--reuse", "--bin", 503)
    assert result.returncode != 0


def parameter_lines(drop=None, replace=None):
    lines = PARAMS.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    if replace:
        lines = [replace[1] if line.startswith(replace[0] + " ") else line for line in lines]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, message", [
    (parameter_lines(drop="s3_gain"), "no value for s3_gain"),
    (parameter_lines(drop="s1_input_gain"), "no value for s1_input_gain"),
    (parameter_lines(replace=("s1_a0", "s1_a0 8x3")), "not a 'name number' line"),
    (parameter_lines() + "s8_gain 2.0\n", "unknown parameter s8_gain"),
])
def test_bad_parameter_file_stops_the_model(tmp_path, text, message):
    params = tmp_path / "params.txt"
    params.write_text(text)
    result = run(params, "--out", tmp_path, "--gain")
    assert result.returncode != 0
    assert message in result.stderr
    assert "gain =" not in result.stdout


def charge_gain(values):
    """G1 = CS / (CF + Ctot / a0) of the p side, the small-signal gain of the charge equation."""
    array = sum(values[f"s1_c_p_{group}"] for group in ("b1", "b2", "b3", "b4", "b5", "b6", "b7",
                                                          "c8", "c4", "c2", "c1", "c0"))
    total = array + values["s1_c_p_st"] + values["s1_c_p_cf"] + values["s1_c_p_x"]
    return array / (values["s1_c_p_cf"] + total / values["s1_a0"])


def test_gain_mode_gives_the_charge_equation_gain(tmp_path):
    result = run(PARAMS, "--out", tmp_path, "--gain")
    assert result.returncode == 0, result.stderr
    _, values = model_run.read_parameters(PARAMS)
    assert figures(result)["gain"] == pytest.approx(charge_gain(values), rel=2e-4)


@pytest.mark.parametrize("input_gain", [0.99, 1.01])
def test_gain_mode_carries_the_input_path_gain(tmp_path, input_gain):
    params = tmp_path / "params.txt"
    params.write_text(parameter_lines(replace=("s1_input_gain", f"s1_input_gain {input_gain}")))
    result = run(params, "--out", tmp_path, "--gain")
    assert result.returncode == 0, result.stderr
    _, values = model_run.read_parameters(PARAMS)
    assert figures(result)["gain"] == pytest.approx(input_gain * charge_gain(values), rel=2e-4)


@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_shifted_file_moves_the_gain_by_its_percentage(tmp_path, offset):
    shifted = tmp_path / "shifted.txt"
    shifted.write_text(model_run.shifted_parameters(PARAMS, offset, 0.0))
    _, before = model_run.read_parameters(PARAMS)
    _, after = model_run.read_parameters(shifted)
    assert charge_gain(after) / charge_gain(before) == pytest.approx(1 + offset / 100, rel=1e-6)
    assert after["s1_k3"] == 0.0
    assert after["s1_c_p_b1"] == before["s1_c_p_b1"]


@pytest.mark.parametrize("text, expected", [("transistor_gain = 3.7\n", 1.0),
                                            ("x = 1\ntransistor_gain = 3.6637255\n", 2.0)])
def test_gain_error_against_the_transistors(tmp_path, text, expected):
    (tmp_path / "model.log").write_text("gain = 3.7370\nmodel_done = 1\n")
    blocks = tmp_path / "blocks.log"
    blocks.write_text(text)
    values = figures(run(PARAMS, "--out", tmp_path, "--gain", "--reuse", "--transistor-log", blocks))
    assert values["gain_error_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("text", ["", "transistor_gain = nan\n", "transistor_gain = 3.7\ntransistor_gain = 3.6\n"])
def test_unusable_transistor_log_fails(tmp_path, text):
    (tmp_path / "model.log").write_text("gain = 3.7370\nmodel_done = 1\n")
    blocks = tmp_path / "blocks.log"
    blocks.write_text(text)
    result = run(PARAMS, "--out", tmp_path, "--gain", "--reuse", "--transistor-log", blocks)
    assert result.returncode != 0
    assert "gain_error_pct" not in result.stdout

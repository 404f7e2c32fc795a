import numpy as np
import pytest

from post_records import figures, run_post

VREF = 0.8


def write_log(folder, points, extra=""):
    lines = ["ngspice chatter that is not a point"]
    lines += [f"transfer_point {vin:.7g} {vres:.7g} {d1}" for vin, vres, d1 in points]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def transfer(gain, cubic, offset=0.0, count=24):
    """Points of a stage with thresholds at +-0.1 V over D1 = -1, 0 and +1."""
    points = []
    for vin in np.linspace(-0.3, 0.3, count):
        d1 = int(np.clip(np.floor((vin + 0.1) / 0.2) + 0, -1, 1)) if abs(vin) > 0.1 else 0
        x = vin - d1 * VREF / 4
        points.append((vin, offset + gain * x + cubic * x ** 3, d1))
    return points


def test_gain_cubic_and_start_coefficients(tmp_path):
    write_log(tmp_path, transfer(3.7, -2.0, offset=0.004))
    result = run_post("stage1_transfer.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["fit_gain"] == pytest.approx(3.7, rel=1e-4)
    assert values["fit_cubic_per_v2"] == pytest.approx(-2.0, rel=1e-3)
    assert values["fit_offset_mv"] == pytest.approx(4.0, abs=1e-3)
    assert values["eta1"] == pytest.approx(1 / 3.7, rel=1e-4)
    # A compressive stage needs a positive eta3.
    assert values["eta3"] == pytest.approx(2.0 * 0.64 / 3.7 ** 4, rel=1e-3)


def test_start_coefficients_invert_the_stage(tmp_path):
    write_log(tmp_path, transfer(3.6, -3.0))
    values = figures(run_post("stage1_transfer.py", tmp_path))
    u = np.linspace(-0.15, 0.15, 7)
    r = 3.6 * u + (-3.0 * 0.64) * u ** 3
    recovered = values["eta1"] * r + values["eta3"] * r ** 3
    assert np.max(np.abs(recovered - u)) < 2e-4


def test_decision_sign_matters(tmp_path):
    # Decisions written with the wrong sign fold the segments onto each other.
    points = [(vin, vres, -d1) for vin, vres, d1 in transfer(3.7, 0.0)]
    write_log(tmp_path, points)
    values = figures(run_post("stage1_transfer.py", tmp_path))
    assert values["fit_gain"] != pytest.approx(3.7, rel=0.05)


def test_too_few_points_fail(tmp_path):
    write_log(tmp_path, transfer(3.7, 0.0)[:8])
    result = run_post("stage1_transfer.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_segment_fails(tmp_path):
    write_log(tmp_path, [p for p in transfer(3.7, 0.0, count=40) if p[2] != 1])
    assert run_post("stage1_transfer.py", tmp_path).returncode != 0


def test_garbled_point_fails(tmp_path):
    write_log(tmp_path, transfer(3.7, 0.0), extra="transfer_point 0.1 nan-ish 0\n")
    result = run_post("stage1_transfer.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    assert run_post("stage1_transfer.py", tmp_path).returncode != 0

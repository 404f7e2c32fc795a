import shutil

import numpy as np
import pytest

from post_records import CASES, figures, run_post

LENGTH = 64
SIGNAL_BIN = 31
AMPLITUDE = 0.71298
ARGUMENTS = ("--signal-bin", SIGNAL_BIN, "--amplitude", AMPLITUDE, "--length", LENGTH)


def write_samples(folder, spurs=(), scale=1.0, signal_bin=SIGNAL_BIN, length=LENGTH):
    n = np.arange(length)
    wave = 0.013 + AMPLITUDE * np.sin(2 * np.pi * signal_bin * n / length + 0.4)
    for frequency_bin, amplitude in spurs:
        wave += amplitude * np.cos(2 * np.pi * frequency_bin * n / length + 1.1)
    time = 597.5e-9 + n * 100e-9
    lines = [" sample_time     sample_value"]
    lines += [f" {t:.8e}  {v:.8e}" for t, v in zip(time, scale * wave)]
    (folder / "samples.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return run_post("sampler.py", folder, *ARGUMENTS)


def test_sfdr_of_one_spur(tmp_path):
    write_samples(tmp_path, [(29, AMPLITUDE * 10 ** (-70 / 20))])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["sfdr_db"] == pytest.approx(70.0, abs=0.05)
    assert values["sample_amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("spurs", [[(2, 2e-4), (29, 1e-4)], [(2, 1e-4), (29, 2e-4)]])
def test_sfdr_takes_the_larger_spur_in_either_place(tmp_path, spurs):
    write_samples(tmp_path, spurs)
    values = figures(run(tmp_path))
    assert values["sfdr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 2e-4), abs=0.05)


@pytest.mark.parametrize("spur_bin", [1, 2, SIGNAL_BIN - 1])
def test_spurs_next_to_dc_and_to_the_signal_count(tmp_path, spur_bin):
    write_samples(tmp_path, [(spur_bin, 1e-3)])
    values = figures(run(tmp_path))
    assert values["sfdr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.05)


def test_spur_at_nyquist_counts_with_its_sampled_power(tmp_path):
    # Sampled at a phase of 1.1 rad, the Nyquist tone alternates between +-a cos(1.1), a
    # power of (a cos 1.1)^2 against the signal's A^2 / 2.
    write_samples(tmp_path, [(LENGTH // 2, 1e-3)])
    values = figures(run(tmp_path))
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / (1e-3 * np.cos(1.1)) ** 2)
    assert values["sfdr_db"] == pytest.approx(expected, abs=0.05)


def test_inverted_record_gives_the_same_figures(tmp_path):
    write_samples(tmp_path, [(29, 1e-3)], scale=-1.0)
    values = figures(run(tmp_path))
    assert values["sfdr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.05)
    assert values["sample_amplitude_v"] == pytest.approx(AMPLITUDE, rel=1e-4)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_record_off_by_a_factor_of_two_fails(tmp_path, scale):
    write_samples(tmp_path, [(29, 1e-3)], scale=scale)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in figures(result)


def test_tone_at_another_bin_fails(tmp_path):
    write_samples(tmp_path, signal_bin=SIGNAL_BIN - 2)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "bin" in result.stderr


def test_short_record_fails(tmp_path):
    write_samples(tmp_path, length=32, signal_bin=15)
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("case", [
    "samples_garbled.txt", "samples_no_header.txt", "samples_skipped_clock.txt",
])
def test_garbled_input_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "samples.txt")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "sfdr_db" not in figures(result)

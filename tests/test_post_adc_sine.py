import shutil

import numpy as np
import pytest

from post_records import CASES, figures, run_post, write_codes

AMPLITUDE = 2048 * 10 ** (-1 / 20)


def sine_codes(spurs=(), length=100):
    n = np.arange(length)
    wave = 2048 + AMPLITUDE * np.sin(2 * np.pi * 49 * n / 100 + 0.3)
    for frequency_bin, amplitude in spurs:
        wave += amplitude * np.sin(2 * np.pi * frequency_bin * n / 100 + 1.1)
    return np.floor(wave + 0.5).astype(int)


def test_sndr_and_sfdr_of_one_spur(tmp_path):
    write_codes(tmp_path, sine_codes([(47, AMPLITUDE / 100)]))
    result = run_post("adc_sine.py", tmp_path, "--settle-codes", 0)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["sndr_db"] == pytest.approx(40.0, abs=0.05)
    assert values["sfdr_db"] == pytest.approx(40.0, abs=0.05)
    assert values["sndr10_db"] == pytest.approx(40.0, abs=0.1)


@pytest.mark.parametrize("spurs", [[(3, 18.0), (47, 9.0)], [(3, 9.0), (47, 18.0)]])
def test_sfdr_takes_the_larger_spur_in_either_place(tmp_path, spurs):
    write_codes(tmp_path, sine_codes(spurs))
    values = figures(run_post("adc_sine.py", tmp_path, "--settle-codes", 0))
    assert values["sfdr_db"] == pytest.approx(20 * np.log10(AMPLITUDE / 18.0), abs=0.05)
    assert values["sndr_db"] == pytest.approx(10 * np.log10(AMPLITUDE**2 / (18.0**2 + 9.0**2)), abs=0.05)


def test_ten_bit_code_drops_two_bits(tmp_path):
    write_codes(tmp_path, sine_codes())
    values = figures(run_post("adc_sine.py", tmp_path, "--settle-codes", 0))
    # Ideal quantization of a -1 dBFS sine: 73 dB for 12 bits, 61 dB for 10 bits.
    assert 71.0 < values["sndr_db"] < 75.5
    assert 59.0 < values["sndr10_db"] < 63.0


def test_settling_codes_are_skipped(tmp_path):
    codes = np.concatenate([[0] * 5, [4095] * 3, sine_codes([(47, AMPLITUDE / 100)])])
    valid = [0] * 5 + [1] * 103
    write_codes(tmp_path, codes, valid)
    skipped = figures(run_post("adc_sine.py", tmp_path, "--settle-codes", 3))
    assert skipped["sndr_db"] == pytest.approx(40.0, abs=0.05)
    unskipped = figures(run_post("adc_sine.py", tmp_path, "--settle-codes", 0))
    assert unskipped["sndr_db"] < 20


@pytest.mark.parametrize("case", ["short_record", "valid_gap", "missing_clock", "no_signal"])
def test_unusable_record_fails_without_figures(tmp_path, case):
    codes = sine_codes()
    valid = np.ones(codes.size, dtype=int)
    if case == "short_record":
        codes, valid = codes[:99], valid[:99]
    elif case == "valid_gap":
        codes = np.concatenate([codes, codes[:5]])
        valid = np.concatenate([valid, np.ones(5, dtype=int)])
        valid[50] = 0
    elif case == "no_signal":
        codes = np.full(100, 2048)
    path = write_codes(tmp_path, codes, valid)
    if case == "missing_clock":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:40] + lines[41:]) + "\n")
    result = run_post("adc_sine.py", tmp_path, "--settle-codes", 0)
    assert result.returncode != 0
    assert "sndr_db" not in figures(result)


@pytest.mark.parametrize("case", sorted(CASES.glob("codes_*.txt")), ids=lambda path: path.stem)
def test_garbled_log_fails(tmp_path, case):
    shutil.copy(case, tmp_path / "codes.txt")
    result = run_post("adc_sine.py", tmp_path, "--settle-codes", 0)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log_fails(tmp_path):
    result = run_post("adc_sine.py", tmp_path, "--settle-codes", 0)
    assert result.returncode != 0
    assert result.stdout == ""


def test_ten_bit_figure_ignores_the_two_lowest_bits(tmp_path):
    ten_bit = np.floor(sine_codes() / 4).astype(int)
    low_bits = np.tile([0, 3], 50)
    write_codes(tmp_path, ten_bit * 4 + low_bits)
    values = figures(run_post("adc_sine.py", tmp_path, "--settle-codes", 0))
    spectrum = np.abs(np.fft.rfft(ten_bit - ten_bit.mean())) ** 2
    spectrum[1:-1] *= 2
    expected = 10 * np.log10(spectrum[49] / (spectrum[1:].sum() - spectrum[49]))
    assert values["sndr10_db"] == pytest.approx(expected, abs=0.01)
    assert values["sndr_db"] < values["sndr10_db"] - 3

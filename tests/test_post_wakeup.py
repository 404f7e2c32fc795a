import shutil

import pytest

from post_records import CASES, FALLING_EDGE_NS, figures, run_post, write_codes

PD_FALL_NS = 1000.0
FIRST_VALID_CLOCK = 27   # logged at 2748.3 ns
SETTLED = 2150


def wake_record(first_valid=FIRST_VALID_CLOCK, clocks=60, changes=None):
    dout = [0 if clock < 10 else 3000 - 40 * clock for clock in range(clocks)]
    for clock in range(first_valid, clocks):
        dout[clock] = SETTLED
    for clock, word in (changes or {}).items():
        dout[clock] = word
    valid = [int(clock >= first_valid) for clock in range(clocks)]
    return dout, valid


def test_wake_time_is_pd_fall_to_first_valid_word(tmp_path):
    write_codes(tmp_path, *wake_record())
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS)
    assert result.returncode == 0, result.stderr
    expected = (FIRST_VALID_CLOCK * 100 + FALLING_EDGE_NS - PD_FALL_NS) / 1000
    assert figures(result)["wake_us"] == pytest.approx(expected, abs=1e-4)


def test_wake_time_counts_from_the_given_pd_fall(tmp_path):
    write_codes(tmp_path, *wake_record())
    early = figures(run_post("wakeup.py", tmp_path, "--pd-fall-ns", 500))["wake_us"]
    late = figures(run_post("wakeup.py", tmp_path, "--pd-fall-ns", 1500))["wake_us"]
    assert early - late == pytest.approx(1.0, abs=1e-6)


def test_valid_words_before_pd_falls_are_ignored(tmp_path):
    dout, valid = wake_record()
    valid[2] = 1
    write_codes(tmp_path, dout, valid)
    values = figures(run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS))
    assert values["wake_us"] == pytest.approx(1.7483, abs=1e-4)


@pytest.mark.parametrize("offset", [4, -4])
def test_one_lsb_off_is_settled(tmp_path, offset):
    write_codes(tmp_path, *wake_record(changes={FIRST_VALID_CLOCK: SETTLED + offset}))
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("changes", [
    {FIRST_VALID_CLOCK: SETTLED + 5},
    {FIRST_VALID_CLOCK: SETTLED - 5},
    {FIRST_VALID_CLOCK + 6: SETTLED + 9},
    {FIRST_VALID_CLOCK + 1: SETTLED + 2, FIRST_VALID_CLOCK + 2: SETTLED - 6},
])
def test_unsettled_valid_word_fails(tmp_path, changes):
    write_codes(tmp_path, *wake_record(changes=changes))
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS)
    assert result.returncode != 0
    assert result.stdout == ""


def test_valid_falling_again_fails(tmp_path):
    dout, valid = wake_record()
    valid[40] = 0
    write_codes(tmp_path, dout, valid)
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("first_valid", [60, 50])
def test_no_or_too_few_valid_words_fail(tmp_path, first_valid):
    write_codes(tmp_path, *wake_record(first_valid=first_valid))
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("case", sorted(CASES.glob("codes_*.txt")), ids=lambda path: path.stem)
def test_garbled_log_fails(tmp_path, case):
    shutil.copy(case, tmp_path / "codes.txt")
    result = run_post("wakeup.py", tmp_path, "--pd-fall-ns", 0)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_log_or_pd_time_fails(tmp_path):
    assert run_post("wakeup.py", tmp_path, "--pd-fall-ns", PD_FALL_NS).returncode != 0
    write_codes(tmp_path, *wake_record())
    result = run_post("wakeup.py", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""

import importlib.util

import pytest

from post_records import ROOT

SPEC = importlib.util.spec_from_file_location("cal_drive", ROOT / "benches" / "cal_drive" / "cal_drive.py")
cal_drive = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cal_drive)


def controls(rows):
    return "\n".join(f"{k * 100 + 68.3:.3f} {cal} {level} {step} {down} {d1} 1"
                     for k, cal, level, step, down, d1 in rows) + "\n"


def eight_pairs(first=7):
    rows = []
    for pair in range(8):
        level = 127 - pair
        rows.append((first + 2 * pair, 1, level, 0, 1, 63))
        rows.append((first + 2 * pair + 1, 1, level, 1, 1, 63))
    return rows


def test_pairs_follow_the_log():
    rows = [(5, 0, 0, 0, 0, 0), (6, 0, 0, 0, 0, 0)] + eight_pairs()
    samples = cal_drive.read_controls(controls(rows))
    pairs = cal_drive.pairs_of(samples)
    assert len(pairs) == 8
    assert pairs[0][0] == (7, 127, 0, 1, 63)
    assert pairs[0][1] == (8, 127, 1, 1, 63)


def test_a_lone_stepped_sample_starts_no_pair():
    rows = [(6, 1, 100, 1, 1, 63)] + eight_pairs()
    pairs = cal_drive.pairs_of(cal_drive.read_controls(controls(rows)))
    assert len(pairs) == 8
    assert pairs[0][0][0] == 7


def known_case(measured_step=0.19, predicted_step=0.2, offset=0.0):
    pairs = cal_drive.pairs_of(cal_drive.read_controls(controls(eight_pairs())))
    residues, predictions = {}, {}
    for plain, stepped in pairs:
        predictions[plain[0]] = 0.5
        predictions[stepped[0]] = 0.5 - predicted_step
        residues[plain[0]] = 0.5 + offset
        residues[stepped[0]] = 0.5 + offset - measured_step
    return pairs, residues, predictions


def test_known_errors():
    pair_error, residue_error = cal_drive.figures(*known_case(0.19, 0.2, 0.0))
    assert pair_error == pytest.approx(5.0)
    assert residue_error == pytest.approx(10.0)


def test_a_reversed_step_is_two_hundred_percent():
    pair_error, _ = cal_drive.figures(*known_case(-0.2, 0.2, 0.0))
    assert pair_error == pytest.approx(200.0)


def test_the_worst_pair_and_residue_are_taken_in_either_order():
    pairs, residues, predictions = known_case(0.2, 0.2, 0.0)
    first_plain = pairs[0][0][0]
    last_stepped = pairs[-1][1][0]
    residues[first_plain] += 0.004
    residues[last_stepped] -= 0.002
    pair_error, residue_error = cal_drive.figures(pairs, residues, predictions)
    assert pair_error == pytest.approx(2.0)
    assert residue_error == pytest.approx(4.0)
    pairs, residues, predictions = known_case(0.2, 0.2, 0.0)
    residues[first_plain] += 0.002
    residues[last_stepped] -= 0.004
    pair_error, residue_error = cal_drive.figures(pairs, residues, predictions)
    assert pair_error == pytest.approx(2.0)
    assert residue_error == pytest.approx(4.0)


def test_too_few_pairs_fail():
    pairs, residues, predictions = known_case()
    with pytest.raises(cal_drive.DriveError):
        cal_drive.figures(pairs[:7], residues, predictions)


def test_a_missing_residue_fails():
    pairs, residues, predictions = known_case()
    del residues[pairs[3][1][0]]
    with pytest.raises(cal_drive.DriveError):
        cal_drive.figures(pairs, residues, predictions)


def test_garbled_logs_fail():
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_controls("148.3 1 127 0 1\n")
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_controls("148.3 1 x 0 1 63 1\n")
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_residues("residue 3 0.1\nresidue 3 0.2\n")
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_residues("no residues here\n")
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_residues("residue 3 zero\n")
    with pytest.raises(cal_drive.DriveError):
        cal_drive.read_residues("residue 3 0.1\nresidue 4 1e+30\n")

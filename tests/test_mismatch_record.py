import subprocess
import sys

import pytest

from post_records import ROOT

CONFIG = """
[[spec]]
name = "match_gain"
figure = "s1_match.gain"
min = 3.2
max = 3.9
samples = 8

[[spec]]
name = "match_offset"
figure = "s1_comparators.offset_mv"
max = 10
statistic = "sigma"
samples = 8

[[spec]]
name = "other"
figure = "stage1.gain"
min = 3.2
"""


def write_samples(runs, bench, figure, values, extra=""):
    for number, value in enumerate(values, 1):
        folder = runs / bench / "spec" / bench / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        text = "Circuit: deck\n" + extra
        if value is not None:
            text += f"{figure} = {value}\n"
        (folder / "run.log").write_text(text)


def run(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "mismatch_record.py"), str(tmp_path / "runs"),
         str(tmp_path / "record.md"), "--config", str(tmp_path / "config.toml"), "--command", "make mismatch"],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def table(tmp_path):
    rows = {}
    for line in (tmp_path / "record.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 10 and cells[0] not in ("Row", "---"):
            rows[cells[0]] = cells
    return rows


def test_statistics_and_verdicts(tmp_path):
    runs = tmp_path / "runs"
    write_samples(runs, "s1_match", "gain", [3.6, 3.8, 3.7], extra="value = 9\n")
    write_samples(runs, "s1_comparators", "offset_mv", [-6.0, 2.0, -2.0])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = table(tmp_path)
    assert set(rows) == {"match_gain", "match_offset"}
    assert rows["match_gain"][3:10] == ["3", "0", "3.6", "3.8", "3.7", "0.1", "yes"]
    assert rows["match_offset"][8] == "4"
    assert "make mismatch" in (tmp_path / "record.md").read_text()


@pytest.mark.parametrize("values", [[3.6, 4.0, 3.7], [3.1, 3.6, 3.7]])
def test_one_sample_outside_fails_at_either_end(tmp_path, values):
    runs = tmp_path / "runs"
    write_samples(runs, "s1_match", "gain", values)
    write_samples(runs, "s1_comparators", "offset_mv", [1.0, 2.0, 3.0])
    assert run(tmp_path).returncode != 0
    assert table(tmp_path)["match_gain"][9] == "no"


def test_sigma_over_its_bound_fails(tmp_path):
    runs = tmp_path / "runs"
    write_samples(runs, "s1_match", "gain", [3.6, 3.7, 3.8])
    write_samples(runs, "s1_comparators", "offset_mv", [-20.0, 0.0, 20.0])
    assert run(tmp_path).returncode != 0
    assert table(tmp_path)["match_offset"][8] == "20"
    assert table(tmp_path)["match_offset"][9] == "no"


def test_sample_without_its_figure_fails_and_is_listed(tmp_path):
    runs = tmp_path / "runs"
    write_samples(runs, "s1_match", "gain", [3.6, None, 3.8])
    write_samples(runs, "s1_comparators", "offset_mv", [1.0, 2.0, 3.0])
    assert run(tmp_path).returncode != 0
    assert table(tmp_path)["match_gain"][4] == "1"
    assert "Samples of s1_match without gain: 2." in (tmp_path / "record.md").read_text()


def test_missing_runs_fail(tmp_path):
    (tmp_path / "runs").mkdir()
    result = run(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "record.md").exists()

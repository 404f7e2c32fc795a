import subprocess
import sys

from post_records import ROOT

SCRIPT = ROOT / "scripts" / "datasheet_table.py"
HEADER = "row,where,value,unit,netlist\n"


def run(tmp_path, text, *options):
    values = tmp_path / "values.csv"
    values.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(values), *options], cwd=ROOT,
                          capture_output=True, text=True)


def full_values():
    # every row of the configuration once at tt, with a value that no row mistakes for another
    import tomllib
    rows = []
    for path in ("signoff/brolift.limits.toml", "signoff/brolift.toml"):
        with open(ROOT / path, "rb") as handle:
            rows += [spec["name"] for spec in tomllib.load(handle).get("spec", [])]
    return rows


def test_the_worst_value_of_a_corner_is_printed(tmp_path):
    rows = full_values()
    text = HEADER + "".join(f"{name},tt,1,x,layout\n" for name in rows if name != "residue_settling")
    text += "residue_settling,ss_cold,30.5,ns,layout\nresidue_settling,ss_cold,33.25,ns,layout\n"
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    line = next(l for l in result.stdout.splitlines() if l.startswith("| First-stage residue within 0.05% of full scale of its final value, from the amplification edge |"))
    assert "|  | 33.25 |  |" in line


def test_a_row_without_values_fails_unless_named(tmp_path):
    rows = full_values()
    text = HEADER + "".join(f"{name},tt,1,x,layout\n" for name in rows if name != "wakeup")
    refused = run(tmp_path, text)
    assert refused.returncode == 1
    assert "wakeup" in refused.stderr
    allowed = run(tmp_path, text, "--missing", "wakeup")
    assert allowed.returncode == 0, allowed.stderr
    assert "| no value | no value | no value |" in allowed.stdout


def test_a_garbled_file_fails(tmp_path):
    result = run(tmp_path, HEADER + "residue_settling,tt,fast,ns,layout\n")
    assert result.returncode == 1

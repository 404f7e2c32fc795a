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


def row_names():
    import tomllib
    names = []
    for path in ("signoff/brolift.limits.toml", "signoff/brolift.toml"):
        with open(ROOT / path, "rb") as handle:
            names += [spec["name"] for spec in tomllib.load(handle).get("spec", [])]
    return names


SETTLING_ROW = "| First-stage residue within 0.05% of full scale of its final value, from the amplification edge |"


def settling_line(tmp_path, first, second):
    text = HEADER + "".join(f"{name},tt,1,x,layout\n" for name in row_names() if name != "residue_settling")
    text += f"residue_settling,ss_cold,{first},ns,layout\nresidue_settling,ss_cold,{second},ns,layout\n"
    result = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    return next(line for line in result.stdout.splitlines() if line.startswith(SETTLING_ROW))


def test_the_worst_value_of_a_corner_is_printed_in_either_order(tmp_path):
    assert "|  | 33.25 |  |" in settling_line(tmp_path, 30.5, 33.25)
    assert "|  | 33.25 |  |" in settling_line(tmp_path, 33.25, 30.5)


def test_a_row_without_values_fails_unless_named(tmp_path):
    text = HEADER + "".join(f"{name},tt,1,x,layout\n" for name in row_names() if name != "wakeup")
    refused = run(tmp_path, text)
    assert refused.returncode == 1
    assert "wakeup" in refused.stderr
    allowed = run(tmp_path, text, "--missing", "wakeup")
    assert allowed.returncode == 0, allowed.stderr
    assert "| no value | no value | no value |" in allowed.stdout


def test_a_garbled_file_fails(tmp_path):
    result = run(tmp_path, HEADER + "residue_settling,tt,fast,ns,layout\n")
    assert result.returncode == 1

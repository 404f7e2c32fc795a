#!/usr/bin/env python3
"""Results table of the datasheet, one column a corner, from the values.csv of a sign-off run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Testbenches whose circuit holds the drawn stage-1 MDAC, which sign-off simulates extracted
EXTRACTED_BENCHES = {"stage1", "adc_dc", "adc_sine", "wakeup", "powerdown", "s1_cm", "s1_match", "cal_drive"}
MODEL_BENCHES = {"model", "model_gain"}
LOGIC_BENCHES = {"rtl", "reset", "flow"}


def spec_rows(config):
    """Rows of a configuration and its includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    if "include" in data:
        rows += spec_rows(ROOT / data["include"])
    return rows + data.get("spec", [])


def basis(figure):
    bench = figure.split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if bench in EXTRACTED_BENCHES:
        return "extracted"
    return "schematic"


def worst(values, row):
    """The value that lies nearest to the row's limit, or beyond it."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def table(config, values_csv, missing=()):
    values = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    lines = ["| Row | Limit | tt | ss_cold | ff_hot | Basis |", "|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        if row.get("stretch"):
            label = f"{row['about']} (stretch)"
        else:
            label = row["about"]
        cells = []
        for corner in CORNERS:
            found = values.get((row["name"], corner))
            cells.append(f"{worst(found, row):.4g}" if found else "")
        if not any(cells):
            if row["name"] not in missing:
                raise ValueError(f"row {row['name']} has no value in {values_csv}")
            cells = ["no value"] * len(CORNERS)
        lines.append(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | {basis(row['figure'])} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "brolift.toml"))
    parser.add_argument("--missing", action="append", default=[],
                        help="a row that the run left without any value, printed as 'no value'")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(args.config, args.values, args.missing))
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges and write doc/crossings.md."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/brolift.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# CROSSINGS
# name, locked corner, --at settings, passives (res, cap) that replace the corner's own
CROSSINGS = (
    ("ss_hot_low", "ss_cold", ("temp=125",), None),
    ("ff_cold_low", "ff_hot", ("vdd=1.62", "temp=-40"), None),
    ("ff_hot_low", "ff_hot", ("vdd=1.62",), None),
    ("tt_res_high_cap_low", "tt", (), ("high", "low")),
    ("tt_res_low_cap_high", "tt", (), ("low", "high")),
)

# Benches that take more settings: s1_cm runs at the low end of the input common mode.
BENCH_SETTINGS = {"s1_cm": ("vincm=0.85",)}

# FIGURES OF THE TABLE
# bench, figure, lower bound, upper bound (None where the figure has no limit of its own)
FIGURES = (
    ("bias", "start_us", None, 2.0),
    ("stage1", "gain", 3.2, 3.9),
    ("stage1", "settle_ns", None, 42.0),
    ("stage1", "cal_step_lsb", 31.0, 33.0),
    ("stage1", "cal_residue_max_v", None, 0.8),
    ("loops", "pm_dm_stage1", 55.0, None),
    ("loops", "pm_cm_stage1", 55.0, None),
    ("loops", "a0_stage1", None, None),
    ("loops", "pm_dm_stage2", 55.0, None),
    ("loops", "pm_cm_stage2", 55.0, None),
    ("loops", "a0_stage2", None, None),
    ("loops", "pm_dm_stage3", 55.0, None),
    ("loops", "a0_stage3", None, None),
    ("loops", "pm_dm_stage4", 55.0, None),
    ("loops", "a0_stage4", None, None),
    ("loops", "pm_dm_stage7", 55.0, None),
    ("powerdown", "ipd_ua", None, 10.0),
    ("stress", "max_device_v", None, 1.98),
    ("stress", "logic_max_v", None, None),
    ("s1_cm", "ocm_error_mv", None, 20.0),
    ("s1_cm", "s1_margin_mv", 30.0, None),
    ("s1_cm", "s2_margin_mv", 30.0, None),
)


def passive_deck(text, res, cap):
    """The deck with the typical passives of a tt run replaced by the given res and cap corners."""
    replaced = text.replace("parameters_res_nom.spice", f"parameters_res_{res}.spice")
    replaced = replaced.replace("parameters_cap_nom.spice", f"parameters_cap_{cap}.spice")
    replaced = replaced.replace("rescap/res_typical__cap_typical", f"rescap/res_{res}__cap_{cap}")
    if replaced.count(f"res_{res}") < 2 or f"parameters_cap_{cap}" not in replaced:
        raise ValueError("the deck does not carry the typical passives that a tt run includes")
    return replaced


def figures_of(log_text):
    values = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_crossing(name, corner, settings, passives, benches, out, cores, reuse=False):
    folder = out / name
    groups = {}
    for bench in benches:
        groups.setdefault(BENCH_SETTINGS.get(bench, ()), []).append(bench)
    with open(out / f"{name}.log", "a" if reuse else "w") as log:
        for extra, group in groups.items():
            group_folder = folder if not extra else out / f"{name}_{group[0]}"
            command = ["signoff", "sim", CONFIG, *group, "--corner", corner, "--out", str(group_folder),
                       "-j", str(cores)]
            for setting in (*settings, *extra):
                command += ["--at", setting]
            if not reuse:
                subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)

    posts = {bench["name"]: bench.get("post") for bench in tomllib.loads((ROOT / CONFIG).read_text())["bench"]}
    run_folders = {}
    for bench in benches:
        bench_folder = out / f"{name}_{bench}" if BENCH_SETTINGS.get(bench) else folder
        runs = sorted((bench_folder / "spec" / bench).glob("*/run.sp"))
        run_folders[bench] = runs[0].parent if len(runs) == 1 else None

    def passive_rerun(bench):
        run_folder = run_folders[bench]
        deck = run_folder / "passives.sp"
        deck.write_text(passive_deck((run_folder / "run.sp").read_text(), *passives))
        log_path = run_folder / "passives.log"
        with open(log_path, "w") as log:
            subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, stdout=log,
                           stderr=subprocess.STDOUT, check=False)
        if posts.get(bench):
            environment = dict(os.environ, SIGNOFF_DIR=str(run_folder))
            with open(log_path, "a") as log:
                subprocess.run(posts[bench], shell=True, cwd=ROOT, env=environment, stdout=log,
                               stderr=subprocess.STDOUT, check=False)
        return log_path.read_text()

    texts = {}
    if passives:
        present = [bench for bench in benches if run_folders[bench]]
        with ThreadPoolExecutor(max_workers=cores) as pool:
            texts = dict(zip(present, pool.map(passive_rerun, present)))
    results = {}
    for bench in benches:
        run_folder = run_folders[bench]
        if run_folder is None:
            results[bench] = None
            continue
        if passives:
            text = texts[bench]
        else:
            text = (run_folder / "run.log").read_text()
            post_log = run_folder / "post.log"
            if post_log.exists():
                text += post_log.read_text()
        results[bench] = figures_of(text)
    return results


def verdict(value, low, high):
    if low is not None and value < low:
        return "MISSED"
    if high is not None and value > high:
        return "MISSED"
    return ""


def table(all_results, commands):
    names = [crossing[0] for crossing in CROSSINGS]
    lines = ["| Bench | Figure | Limit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for bench, figure, low, high in FIGURES:
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        if low is not None and high is None:
            limit = f"at least {low:g}"
        if high is not None and low is None:
            limit = f"at most {high:g}"
        cells = []
        for name in names:
            results = all_results[name].get(bench)
            if results is None:
                cells.append("no run")
            elif figure not in results:
                cells.append("not printed")
            else:
                value = results[figure]
                mark = verdict(value, low, high)
                cells.append(f"{value:.4g} {mark}".strip())
        lines.append(f"| {bench} | {figure} | {limit or 'none'} | " + " | ".join(cells) + " |")
    lines += ["", "Commands of the runs:", ""]
    lines += [f"- {name}: `{command}`" for name, command in commands]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.md")
    parser.add_argument("--commit", default="")
    parser.add_argument("--reuse", action="store_true",
                        help="read the runs already in --out instead of running signoff again")
    arguments = parser.parse_args()
    arguments.out = arguments.out.resolve()
    arguments.out.mkdir(parents=True, exist_ok=True)

    benches = sorted({bench for bench, *_ in FIGURES})
    all_results = {}
    commands = []
    for name, corner, settings, passives in CROSSINGS:
        all_results[name] = run_crossing(name, corner, settings, passives, benches, arguments.out,
                                         arguments.cores, arguments.reuse)
        command = f"signoff sim {CONFIG} BENCH --corner {corner}"
        command += "".join(f" --at {setting}" for setting in settings)
        command += " (s1_cm also --at vincm=0.85)"
        if passives:
            command += f", then each tt deck again in ngspice with res {passives[0]} and cap {passives[1]}"
        commands.append((name, command))

    header = ("# Crossings\n\nGenerated by scripts/crossings.py (`make crossings`), which runs each block's "
              "shortest testbench, with the stage-1 MDAC as its extraction and every other block as its "
              "schematic, at the crossings of the specification's ranges that the three sign-off corners do "
              "not reach. These runs are outside CI. MISSED marks a figure "
              "outside its limit, 'no run' a bench whose run is missing and 'not printed' a figure that "
              "its bench did not print; each is a failure of the crossing, not a pass.\n\n")
    if arguments.commit:
        header += f"Run on commit {arguments.commit}.\n\n"
    arguments.doc.write_text(header + table(all_results, commands))
    missing = any(result is None for results in all_results.values() for result in results.values())
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

"""Crossings of the specification's ranges"""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from model_records import commit

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "crossings"
CONFIG = OUT / "crossings.toml"
REPORT = ROOT / "doc" / "crossings.md"

LOW = {"vdd": 1.14, "vdd_pa": 1.7}
HIGH = {"vdd": 1.26, "vdd_pa": 1.9}

# process, temperature, supplies, passives
CROSSINGS = [
    ("sf_cold_low", "sf", -40, LOW, None),
    ("sf_cold_high", "sf", -40, HIGH, None),
    ("sf_hot_low", "sf", 85, LOW, None),
    ("sf_hot_high", "sf", 85, HIGH, None),
    ("fs_cold_low", "fs", -40, LOW, None),
    ("fs_cold_high", "fs", -40, HIGH, None),
    ("fs_hot_low", "fs", 85, LOW, None),
    ("fs_hot_high", "fs", 85, HIGH, None),
    ("ff_hot_low", "ff", 85, LOW, "bcs"),
    ("ss_cold_high", "ss", -40, HIGH, "wcs"),
    ("ss_hot_bcs", "ss", 85, LOW, "bcs"),
    ("ff_cold_wcs", "ff", -40, HIGH, "wcs"),
]

# the shortest bench of each block, and the figures that the record shows
FIGURES = {
    "cal": ["iq_err_pct", "code", "cycles", "rep_lv_drain_v", "cell_lv_drain_v", "sense_peak_v"],
    "trip": ["trip_offset_pct", "rep_headroom_v"],
    "loop": ["pm_deg", "ugf_mhz", "bias_pm_deg", "startup_lv_peak_v", "startup_vg_err_mv"],
    "pa": ["p1db_dbm", "pae_p1db_pct", "gain_bo10_db", "vpk_lv_cell_v", "vpk_lv_driver_v", "vpk_hv_v",
           "em_ratio", "model_err_db"],
}


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(header, entries):
    lines = [header]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def corner(name, process, temp, supplies, passives):
    entries = {"name": name, "process": process, "vdd": supplies["vdd"], "temp": temp}
    if passives:
        entries.update(res=passives, cap=passives, hbt=passives)
    entries["params"] = {"vdd_pa": supplies["vdd_pa"]}
    return entries


def write_config(benches):
    """A configuration of the project's benches and rows at the crossing corners alone."""
    project = tomllib.loads((ROOT / "signoff" / "duitap.toml").read_text())
    limits = tomllib.loads((ROOT / project["include"]).read_text())

    text = [table("", {"kind": limits["kind"], "kit": limits["kit"]}),
            table("[models]", limits["models"]),
            table("[library]", project["library"]),
            table("[spice]", project["spice"])]
    for cell in project.get("cell", []):
        text.append(table("[[cell]]", cell))
    for entries in CROSSINGS:
        text.append(table("[[corner]]", corner(*entries)))
    for bench in project["bench"]:
        if bench["name"] in benches:
            text.append(table("[[bench]]", bench))

    # every row on these benches that holds at every corner, each crossing a nominal run
    corners = {entry["name"] for entry in limits["corner"]}
    for row in limits["spec"] + project.get("spec", []):
        if row["figure"].split(".")[0] not in benches or row.get("stretch"):
            continue
        if not corners <= set(row.get("corners", corners)):
            continue
        kept = {key: value for key, value in row.items() if key not in ("samples", "corners", "reason")}
        text.append(table("[[spec]]", kept))

    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(text))
    return limits["spec"] + project.get("spec", [])


def figures_of(bench, crossing, run):
    """The figures that the bench printed in its run folder, or None where the run left none."""
    folder = run / "spec" / bench / crossing
    logs = [path for path in (folder / "run.log", folder / "command.log") if path.exists()]
    if not logs:
        return None
    text = "\n".join(path.read_text(errors="replace") for path in logs)
    found = {}
    for name in FIGURES[bench]:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", text)
        if values:
            found[name] = float(values[-1])
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def checkout():
    """When the run starts, and the commit that it simulates (model_records' record of the checkout)."""
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return commit(), when


def write_report(benches, rows, run, status, started):
    checked_out, when = started
    limits = {row["figure"]: row for row in rows}

    lines = ["# Crossings", "",
             "The shortest bench of each block was run once at each crossing of the specification's",
             "ranges that the locked corners leave out. Each run is nominal (no mismatch sample) and",
             "simulates the netlists that signoff/duitap.toml names, so the power core is extracted",
             "where it has a layout.", "",
             f"Run by `make crossings` on {when}, {checked_out}.",
             f"`signoff sim` exited with status {status}; a figure outside its row's limit is marked MISS,",
             "and a run that printed nothing is marked FAILED.", "",
             "| Crossing | Process | Temp (C) | VDD (V) | VDD_PA (V) | R and C |", "|---|---|---|---|---|---|"]
    for name, process, temp, supplies, passives in CROSSINGS:
        lines.append(f"| {name} | {process} | {temp} | {supplies['vdd']} | {supplies['vdd_pa']} | {passives or 'typical'} |")

    misses = []
    for bench in benches:
        names = FIGURES[bench]
        lines += ["", f"## {bench}", "",
                  "| Crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
        for crossing, *_ in CROSSINGS:
            found = figures_of(bench, crossing, run)
            if not found:
                lines.append(f"| {crossing} | " + " | ".join("FAILED" for _ in names) + " |")
                misses.append(f"{bench} at {crossing}: the run printed no figure")
                continue
            cells = []
            for name in names:
                if name not in found:
                    cells.append("none")
                    continue
                value, row = found[name], limits.get(f"{bench}.{name}")
                outside = row and (value < row.get("min", -float("inf")) or value > row.get("max", float("inf")))
                cells.append(f"{value:.4g} MISS" if outside else f"{value:.4g}")
                if outside:
                    misses.append(f"{bench}.{name} = {value:.4g} at {crossing} ({row['name']}: {limit_text(row)})")
            lines.append(f"| {crossing} | " + " | ".join(cells) + " |")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None in this run."]
    REPORT.write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(FIGURES))
    parser.add_argument("-j", "--jobs", default="2")
    args = parser.parse_args()

    unknown = set(args.benches) - set(FIGURES)
    if unknown:
        sys.exit(f"no crossing figures for {', '.join(sorted(unknown))}")

    started = checkout()
    print(f"writing {CONFIG.relative_to(ROOT)} for {', '.join(args.benches)}", flush=True)
    rows = write_config(args.benches)
    run = OUT / "run"
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), *args.benches,
               "--samples", "0", "-j", args.jobs, "--out", str(run.relative_to(ROOT))]
    print(" ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode

    misses = write_report(args.benches, rows, run, status, started)
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(misses)} misses")


if __name__ == "__main__":
    main()

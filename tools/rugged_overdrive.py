"""Ruggedness table past P1dB"""

import argparse
import csv
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

TABLE = ROOT / "doc" / "datasheet_rugged.csv"
OUT = Path("build", "sheet", "rugged")
CORNERS = ["ff_cold", "tt", "ss_hot", "ss_cold"]
FIGURES = ["p1db_in_dbm", "drive_dbm", "code",
           "rugged_lv_v", "rugged_lv_phase_deg",
           "rugged_lv_cell_v", "rugged_lv_cell_phase_deg",
           "rugged_lv_driver_v", "rugged_lv_driver_phase_deg",
           "rugged_hv_v", "rugged_hv_phase_deg",
           "rugged_residual_db", "rugged_residual_phase_deg"]


def run(command, overdrive_db):
    """Run signoff sim with the overdrive in the bench's environment; returns CPU and wall seconds.

    The rows' limits apply at the P1dB input, so an overdriven run that misses them still exits 1;
    the figures are checked corner by corner afterwards.
    """
    print(f"running RUGGED_OVERDRIVE_DB={overdrive_db:g} {' '.join(command)}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, "RUGGED_OVERDRIVE_DB": f"{overdrive_db:g}"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode not in (0, 1):
        sys.exit(f"signoff sim failed with exit {done.returncode}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, time.monotonic() - start


def corner_row(out, corner, overdrive_db):
    """The figures that one corner's run printed; a run without them fails the table."""
    where = f"rugged at {corner}"
    text = datasheet.read_log(out / "spec" / "rugged" / corner / "command.log")
    printed = datasheet.printed(text, "overdrive_db", where)
    if abs(printed - overdrive_db) > 1e-6:
        raise datasheet.SheetError(f"{where} ran {printed:g} dB past P1dB, not {overdrive_db:g} dB")
    row = {"corner": corner, "overdrive_db": f"{overdrive_db:g}"}
    for name in FIGURES:
        value = datasheet.printed(text, name, where)
        if not math.isfinite(value):
            raise datasheet.SheetError(f"{where}: {name} = {value} is not finite")
        row[name] = f"{value:g}"
    return row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--overdrive-db", type=float, default=3.0)
    options = parser.parse_args()

    command = ["signoff", "sim", "signoff/duitap.toml", "rugged", "--corner", ",".join(CORNERS),
               "-j", str(options.jobs), "--out", str(OUT)]
    cpu, wall = run(command, options.overdrive_db)
    try:
        rows = [corner_row(ROOT / OUT, corner, options.overdrive_db) for corner in CORNERS]
        commit = datasheet.commit_of(ROOT)
    except datasheet.SheetError as error:
        sys.exit(f"rugged table: {error}")

    # write the table under the run that made it
    with TABLE.open("w", newline="") as stream:
        stream.write(f"# written by make rugged-overdrive (tools/rugged_overdrive.py) at commit {commit}, "
                     f"{cpu / 60:.1f} CPU-minutes and {wall / 60:.1f} minutes; do not edit\n")
        stream.write(f"# run: RUGGED_OVERDRIVE_DB={options.overdrive_db:g} {' '.join(command)}\n")
        writer = csv.DictWriter(stream, fieldnames=["corner", "overdrive_db", *FIGURES])
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {TABLE.relative_to(ROOT)}: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes")


if __name__ == "__main__":
    main()

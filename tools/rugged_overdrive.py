"""Ruggedness table past P1dB"""

import argparse
import math
import sys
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

    # The rows' limits apply at the P1dB input, so an overdriven run that misses them still exits 1;
    # the figures are checked corner by corner afterwards.
    command = ["signoff", "sim", "signoff/duitap.toml", "rugged", "--corner", ",".join(CORNERS),
               "-j", str(options.jobs), "--out", str(OUT)]
    datasheet.run_signoff(f"rugged, {options.overdrive_db:g} dB past P1dB", command,
                          env={"RUGGED_OVERDRIVE_DB": f"{options.overdrive_db:g}"}, allowed=(0, 1))
    try:
        rows = [corner_row(ROOT / OUT, corner, options.overdrive_db) for corner in CORNERS]
    except datasheet.SheetError as error:
        sys.exit(f"rugged table: {error}")
    datasheet.write_csv(TABLE, ["corner", "overdrive_db", *FIGURES], rows, "make rugged-overdrive",
                        "tools/rugged_overdrive.py")
    print(f"wrote {TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

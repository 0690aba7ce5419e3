"""PAE against the combiner's tap resistance"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

BENCH = "pa_tap"
RA_OHM = [0, 0.5, 1, 1.5, 2]
A1 = [0.5, 0.46]
OUT = ROOT / "build" / "sheet" / "ra"
TABLE = ROOT / "doc" / "datasheet_ra.csv"
FIGURES = ["p1db_dbm", "p1db_in_dbm", "small_signal_gain_db", "pae_p1db_pct", "gain_bo10_db", "code",
           "tap_a_ohm", "tap_b_ohm", "a1_a", "a1_b"]
TAP = {"a": "xdut.xcombiner.xa", "b": "xdut.xcombiner.xb"}


def bench():
    """The pa bench with comb_ra and comb_a1 from --at, read back from the simulated combiner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import benchkit
    import pa

    values = {}
    for name in ("comb_ra", "comb_a1"):
        text = os.environ.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            sys.exit(f"SIGNOFF_{name.upper()} is not set; run with --at {name}=VALUE")
        values[name] = float(text)

    # Read the tap resistors and primary halves back in the trim run
    trim_control = benchkit.trim_control

    def trim_control_with_readback():
        lines = trim_control()
        for side, path in TAP.items():
            lines += [f"let tap_{side} = @r.{path}.rtap[resistance]",
                      f"let a1_{side} = @l.{path}.lp1[inductance] / "
                      f"(@l.{path}.lp1[inductance] + @l.{path}.lp2[inductance])",
                      f'echo "tap_{side}_ohm = $&tap_{side}"', f'echo "a1_{side} = $&a1_{side}"']
        return lines

    # Run the transistor sweep alone, without the model's section sweep
    benchkit.trim_control = trim_control_with_readback
    sys.argv.append("--no-model")
    pa.main()

    # Print what the combiner was given
    text = (benchkit.RUN_DIR / "trim.log").read_text()
    read = {name: benchkit.value(text, name) for name in ("tap_a_ohm", "tap_b_ohm", "a1_a", "a1_b")}
    for name, value in read.items():
        print(f"{name} = {value:.6g}")
    wanted = {"tap_a_ohm": max(values["comb_ra"], 1e-6), "tap_b_ohm": max(values["comb_ra"], 1e-6),
              "a1_a": values["comb_a1"], "a1_b": values["comb_a1"]}
    for name, value in read.items():
        if abs(value - wanted[name]) > 1e-6 * max(1.0, abs(wanted[name])):
            sys.exit(f"the combiner has {name} = {value:g}, not {wanted[name]:g}")


def folder_params(folder):
    """The --at parameters of a run folder, from the header that signoff wrote."""
    header = folder / "header.spice"
    if not header.is_file():
        sys.exit(f"{header} does not exist")
    found = dict(re.findall(r"(?m)^\.param\s+(comb_\w+)\s*=\s*(\S+)", header.read_text()))
    if set(found) != {"comb_ra", "comb_a1"}:
        sys.exit(f"{header} sets {sorted(found)}, not comb_ra and comb_a1")
    return {name: float(value) for name, value in found.items()}


def collect(a1, out):
    """One row per tap resistance from the run folders of one asymmetry."""
    rows = []
    folders = sorted((out / "spec" / BENCH).glob("tt_*"))
    for folder in folders:
        params = folder_params(folder)
        text = datasheet.read_log(folder / "command.log")
        row = {"comb_a1": params["comb_a1"], "comb_ra_ohm": params["comb_ra"]}
        row.update({name: datasheet.printed(text, name, folder / "command.log") for name in FIGURES})
        rows.append(row)
    found = sorted((row["comb_a1"], row["comb_ra_ohm"]) for row in rows)
    wanted = sorted((a1, ra) for ra in RA_OHM)
    if found != wanted:
        sys.exit(f"{out} holds runs {found}, expected {wanted}")
    return rows


def sweep(jobs):
    rows = []
    for a1 in A1:
        out = OUT / f"a1_{a1:g}"
        command = ["signoff", "sim", "tools/datasheet.toml", BENCH, "--corner", "tt",
                   "--at", "comb_ra=" + ",".join(f"{ra:g}" for ra in RA_OHM), "--at", f"comb_a1={a1:g}",
                   "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        datasheet.run_signoff(f"R_A sweep at a1 = {a1:g}", command)
        rows += collect(a1, out)

    # Write the table
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    datasheet.write_csv(TABLE, ["comb_a1", "comb_ra_ohm", *FIGURES],
                        sorted(rows, key=lambda row: (-row["comb_a1"], row["comb_ra_ohm"])), "make ra-sweep",
                        "tools/ra_sweep.py")
    print(f"wrote {TABLE.relative_to(ROOT)} with {len(rows)} runs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", nargs="?", choices=["bench", "sweep"], default="sweep",
                        help="bench: the signoff command bench; sweep: run every case and write the table")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()
    try:
        if args.mode == "bench":
            bench()
        else:
            sweep(args.jobs)
    except datasheet.SheetError as error:
        sys.exit(f"ra_sweep: {error}")


if __name__ == "__main__":
    main()

"""duitap datasheet"""

import argparse
import csv
import hashlib
import json
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duitap import measure, model  # noqa: E402

DOC = ROOT / "doc"
SHEET = DOC / "datasheet.md"
RUNS = DOC / "datasheet_runs.csv"
UNCAL = DOC / "datasheet_uncal.csv"
RA = DOC / "datasheet_ra.csv"
RUGGED = DOC / "datasheet_rugged.csv"
MODES_CSV = DOC / "datasheet_modes.csv"
UNCAL_OUT = ROOT / "build" / "sheet"

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLES = 20
TT_CODE = 16
TARGET_MA = 490 * 20e-3
F0 = 1.732e9
K_BAND = (0.1e9, 6e9)

TITLES = {
    "p1db": "Output P1dB",
    "pae": "PAE at P1dB",
    "gain": "Transducer gain at 10 dB back-off",
    "iq_cal": "Cell current error after calibration",
    "cal_cycles": "Calibration time after reset release",
    "kfactor": "Least Rollett K, 0.1 to 6 GHz",
    "sensor_loop": "Phase margin of the sensor's level-shifter loop",
    "pq": "Quiescent power",
    "function_tt": "Gain of the whole circuit after calibration, tt",
    "function": "Gain of the whole circuit after calibration",
    "model": "Model against transistors on P1dB",
    "logic_bench": "Failures of the logic's self-checking bench",
    "logic_reset": "Unknown outputs in the reset test",
    "flow_setup": "Setup slack of the routed logic",
    "flow_hold": "Hold slack of the routed logic",
    "flow_route": "Route violations of the logic",
    "flow_gate_level": "Failures of the logic's bench on the routed netlist",
    "flow_gate_reset": "Unknown outputs in the routed netlist's reset test",
    "im3": "IM3 at 10 dB back-off",
    "s11": "S11 at 1.732 GHz",
    "cal_code": "Calibrated code",
    "odd_mode": "Cells A and B in antiphase at the drains",
    "common_odd_drain": "A's drain common mode against B's",
    "inphase_drain": "All four drains in phase",
    "odd_mode_gate": "Cells A and B in antiphase at the gates",
    "common_odd_gate": "A's gate common mode against B's",
    "inphase_gate": "All four gates in phase",
    "driver_inphase_gate": "Driver gates in phase",
    "driver_inphase_drain": "Driver drains in phase",
    "driver_peak": "Driver lv peak at the P1dB step",
    "cell_lv_peak": "Cell lv peak at the P1dB step",
    "cell_hv_peak": "Cell hv peak at the P1dB step",
    "trip_offset": "Compare trip over target",
    "replica_headroom": "VDD_PA less the replica's hv drain at the trip",
    "hold_iq": "Cell current error with the code held over temperature and supplies",
    "bias_loop": "Phase margin of the gate-bias loop",
    "bias_startup_peak": "lv peak of the bias path at power-up",
    "bias_startup": "VG after power-up against its operating point",
    "em_ratio": "Core metal's average current against its limit, 3 dB above P1dB",
    "rugged_lv": "lv peak into a 3:1 load at the P1dB input",
    "rugged_hv": "hv peak into a 3:1 load at the P1dB input",
    "drain_load": "Load at each cell's drains at 1.732 GHz, quiescent",
    "model_im3_err": "Model's two-tone IM3 at 10 dB back-off against the transistors'",
    "uplink_figures": "Uplinks whose linear power the model finds inside its tables",
    "iq_cal_high": "Cell current error, DC search, 20 samples",
    "iq_cal_low": "Cell current error, DC search, 20 samples",
    "iq_cal_mid": "Cell current error, DC search, 20 samples",
    "cal_code_high": "Code of the DC search, 20 samples",
    "cal_code_low": "Code of the DC search, 20 samples",
    "cal_code_mid": "Code of the DC search, 20 samples",
    "iq_cal_high_nominal": "Cell current error, DC search, nominal run",
    "iq_cal_low_nominal": "Cell current error, DC search, nominal run",
    "iq_cal_mid_nominal": "Cell current error, DC search, nominal run",
    "trip_offset_modes": "Compare trip over target",
    "replica_headroom_modes": "VDD_PA less the replica's hv drain at the trip",
    "pq_modes": "Quiescent power",
    "iq_cal_modes_logic": "Cell current error after calibration by the logic",
    "kfactor_modes": "Least Rollett K, 0.1 to 6 GHz",
    "bias_loop_high": "Phase margin of the gate-bias loop",
}


class SheetError(Exception):
    """An input that the datasheet needs is missing or unreadable."""


# Run logs and records

def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path} does not exist")
    return path.read_text()


def printed(text, name, where):
    """The last 'name = number' in a log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise SheetError(f"{where} prints no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SheetError(f"{where}: {name} = {found[-1]} is not a number") from None


def commit_of(path):
    """Short commit of the checkout that holds path, marked when its design files have changed."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(path), *arguments], capture_output=True, text=True)
        if done.returncode:
            raise SheetError(f"git {' '.join(arguments)} failed in {path}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "benches", "spice", "passives", "layout", "rtl",
                  "signoff", "tools/datasheet.toml", "tools/ra_sweep.py", "tools/rugged_overdrive.py", "duitap")
    return f"{commit} with local changes" if changed else commit


def record_run(what, command, cpu_s, wall_s):
    """Keep one row per run in the runs table, replacing an older run of the same name."""
    fields = ["run", "command", "commit", "cpu_min", "wall_min"]
    rows = []
    if RUNS.is_file():
        rows = [row for row in read_csv(RUNS, "") if row["run"] != what]
    rows.append({"run": what, "command": command, "commit": commit_of(ROOT),
                 "cpu_min": f"{cpu_s / 60:.1f}", "wall_min": f"{wall_s / 60:.1f}"})
    write_csv(RUNS, fields, rows, "make uncal, make ra-sweep, make rugged-overdrive and make modes")


def run_signoff(what, command, env=None, allowed=(0,)):
    """Run signoff sim from the project's root and record its CPU time, children included.

    env adds to the environment, and shows in the recorded command; allowed lists the exits that
    are no failure (an overdriven run misses its rows and exits 1).
    """
    text = " ".join([*(f"{name}={value}" for name, value in (env or {}).items()), *command])
    print(f"running {text}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env={**os.environ, **(env or {})})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode not in allowed:
        sys.exit(f"{text} failed with exit {done.returncode}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start
    print(f"{what}: {cpu / 60:.1f} CPU-minutes, {wall / 60:.1f} minutes", flush=True)
    record_run(what, text, cpu, wall)


# Uncalibrated spread

UNCAL_FIGURES = ["code", "cell_a_ma", "cell_b_ma", "cell_a_err_pct", "cell_b_err_pct", "iq_uncal_pct", "drift_pct"]


def uncal(jobs):
    """Run the uncal deck at the four corners and over the samples, and write its table."""
    runs = {"nominal": ("0", UNCAL_OUT / "uncal_nominal"), "samples": (str(SAMPLES), UNCAL_OUT / "uncal_samples")}
    for what, (samples, out) in runs.items():
        command = ["signoff", "sim", "tools/datasheet.toml", "uncal", "--samples", samples,
                   "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        run_signoff(f"uncal, {what}", command)

    # Collect every run
    rows = []
    for corner in CORNERS:
        cases = [(0, runs["nominal"][1] / "spec" / "uncal" / corner)]
        cases += [(sample, runs["samples"][1] / "spec" / "uncal" / f"{corner}_sample_{sample}")
                  for sample in range(1, SAMPLES + 1)]
        for sample, folder in cases:
            text = read_log(folder / "run.log")
            row = {"corner": corner, "sample": sample}
            row.update({name: printed(text, name, folder / "run.log") for name in UNCAL_FIGURES})
            if round(row["code"]) != TT_CODE:
                raise SheetError(f"{folder} held code {row['code']:g}, not {TT_CODE}")
            rows.append(row)
    write_csv(UNCAL, ["corner", "sample", *UNCAL_FIGURES], rows, "make uncal")
    print(f"wrote {UNCAL.relative_to(ROOT)} with {len(rows)} runs")


# Inputs of the datasheet

def write_csv(path, fields, rows, generator, script="tools/datasheet.py"):
    """A table of runs, headed by the command and the script that write it."""
    with path.open("w", newline="") as stream:
        stream.write(f"# written by {generator} ({script}); do not edit\n")
        writer = csv.DictWriter(stream, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def read_csv(path, what):
    if not path.is_file():
        raise SheetError(f"{path} does not exist; {what}")
    with path.open() as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise SheetError(f"{path} has no rows")
    return rows


def read_values(path, rows=()):
    """values.csv of a signoff run: {row: {where: value}}.

    values.csv holds only the samples of a row with mismatch samples, so the nominal
    run of each of its corners is read from that run's log.
    """
    values = {}
    for row in read_csv(path, "run signoff first"):
        try:
            values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
        except (KeyError, ValueError):
            raise SheetError(f"{path} has an unreadable line: {row}") from None
    for row in rows:
        if "samples" not in row or row["name"] not in values:
            continue
        bench, figure = row["figure"].split(".")
        # A row with samples in a mode has no nominal run of its own; a row of its own judges that run.
        if "at" in row:
            continue
        for corner in row.get("corners", CORNERS):
            folder = path.parent / bench / corner
            log = folder / "run.log" if (folder / "run.log").is_file() else folder / "command.log"
            values[row["name"]][corner] = printed(read_log(log), figure, log)
    return values


def read_rows(config):
    """The rows of a configuration and of the file it includes, with their source."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = []
    if "include" in data:
        rows += [dict(row, locked=True) for row in tomllib.loads((ROOT / data["include"]).read_text())["spec"]]
    rows += [dict(row, locked=False) for row in data.get("spec", [])]
    return rows


def read_pending():
    pending = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def pa_steps(folder):
    """Available input, output and DC power of each drive step of one pa run."""
    steps = folder / "pa_steps.csv"
    if steps.is_file():
        found = model.read_steps(steps, folder.name)
        return found.pin_dbm, found.pout_dbm, found.pdc_w

    # Read the steps that the bench printed
    text = read_log(folder / "command.log")
    found = re.findall(r"(?m)^step\s+([+-]?[\d.]+)\s+dBm:\s+pout\s+(\S+)\s+dBm,\s+pdc\s+(\S+)\s+mW", text)
    if len(found) < 5:
        raise SheetError(f"{folder / 'command.log'} holds {len(found)} drive steps")
    pin, pout, pdc = (np.array([float(step[i]) for step in found]) for i in range(3))
    return pin, pout, pdc * 1e-3


def extracted_core(folder):
    """True when a run simulated the project's extraction of pa_core."""
    return "* pa_core, extracted by the project" in read_log(folder / "cells.spice")


def run_inputs(report):
    """Inputs of a signoff run whose hash differs from this checkout's file."""
    inputs = json.loads(read_log(report)).get("inputs", {})
    differ = []
    for name, digest in inputs.items():
        path = (ROOT / name).resolve()
        if name.startswith("build/"):
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            differ.append(str(path.relative_to(ROOT)))
    return sorted(set(differ))


def combiner_params():
    text = read_log(ROOT / "passives" / "combiner.sp")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    params = {}
    for name, number, suffix in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*([\d.]+)([fpnum]?)", text):
        params[name] = float(number) * scale[suffix]
    for name in ("comb_l1", "comb_l2", "comb_q", "comb_a1", "comb_ra"):
        if name not in params:
            raise SheetError(f"passives/combiner.sp has no {name}")
    return params


def tap_efficiency(ra, a1, params, rl=50.0, cells=2, a3=0.5):
    """Efficiency of M series-combined transformers whose taps carry ra, with a4 = 1 - a3.

    Eqn. 4.19 of the MEng thesis on a one-watt CMOS RF power amplifier for 4G LTE with a
    series-combining transformer (section 4.2).
    """
    l1, l2 = params["comb_l1"], params["comb_l2"]
    r1 = 2 * np.pi * F0 * l1 / params["comb_q"]
    r2 = 2 * np.pi * F0 * l2 / params["comb_q"]
    ratio = l2 / l1
    asymmetry = (np.sqrt(a3 / a1) - np.sqrt((1 - a3) / (1 - a1))) ** 2
    return rl / (cells * (ratio * r1 + r2) + rl + cells * np.asarray(ra) * ratio * asymmetry)


# Tables

def number(value, unit=""):
    if unit in ("dB", "dBm", "dBc", "%", "ohm"):
        return f"{value:.2f}"
    if unit == "V":
        return f"{value:.3f}"
    if unit in ("mW", "cycles", "deg"):
        return f"{value:.1f}"
    return f"{value:.4g}"


def margin(row, value):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    if not unit:
        return " and ".join(parts)
    return " and ".join(parts) + ("%" if unit == "%" else f" {unit}")


def corner_cell(row, values, corner):
    if corner not in row.get("corners", CORNERS):
        return ""
    unit = row.get("unit", "")
    nominal = values.get(corner)
    samples = [value for where, value in values.items() if where.startswith(f"{corner} sample ")]
    if nominal is None and samples and "mode" in row:
        return f"{number(min(samples), unit)} to {number(max(samples), unit)} over {len(samples)} samples"
    if nominal is None:
        raise SheetError(f"values.csv has no {row['name']} at {corner}")
    text = number(nominal, unit)
    if samples:
        text += f" ({number(min(samples), unit)} to {number(max(samples), unit)})"
    return text


def expand_modes(rows):
    """Rows with one line per mode of their at."""
    for row in rows:
        modes = row.get("at", {}).get("mode")
        if modes is None:
            yield row
        else:
            yield from (dict(row, mode=int(mode)) for mode in modes)


def spec_table(rows, values, pending, config):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Least margin |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in expand_modes(rows):
        title = TITLES.get(row["name"], row["about"]) + (" (stretch)" if row.get("stretch") else "")
        title += f", {MODES[row['mode']]} mode" if "mode" in row else ""
        found = values.get(row["name"])
        if found and "mode" in row:
            tag = f" mode={row['mode']}"
            found = {where.replace(tag, ""): value for where, value in found.items() if tag in where}
        if not found:
            key = f"{config}:spec:{row['name']}"
            if key in pending:
                reason = f"not measured: {pending[key]}"
            elif row.get("stretch"):
                reason = "not measured"
            else:
                raise SheetError(f"the run has no value of row {row['name']}, and {key} is not pending")
            lines.append(f"| {title} | {limit_text(row)} | {reason} |" + " |" * len(CORNERS))
            continue
        least = min(margin(row, value) for value in found.values())
        cells = [corner_cell(row, found, corner) for corner in CORNERS]
        missed = " (missed)" if least < 0 else ""
        lines.append(f"| {title} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {number(least, row.get('unit', ''))}{missed} |")
    return "\n".join(lines)


def crossing_table(rows, values):
    lines = ["| Row | Crossing | Value | Limit | Margin |", "|---|---|---|---|---|"]
    for row in rows:
        for corner in row["corners"]:
            if corner not in values.get(row["name"], {}):
                raise SheetError(f"the crossings run has no {row['name']} at {corner}")
            value = values[row["name"]][corner]
            unit = row.get("unit", "")
            missed = " (missed)" if margin(row, value) < 0 else ""
            lines.append(f"| {TITLES.get(row['name'], row['about'])} | {corner} | {number(value, unit)} | "
                         f"{limit_text(row)} | {number(margin(row, value), unit)}{missed} |")
    return "\n".join(lines)


def runs_table(signoff_run):
    lines = ["| Run | Command | Commit | CPU time | Wall time |", "|---|---|---|---|---|"]
    lines.append(f"| Sign-off run (characteristics, curves, stability) | `{signoff_run['command']}` | "
                 f"{signoff_run['commit']} | in the README | |")
    for row in read_csv(RUNS, "run make uncal and make ra-sweep first"):
        lines.append(f"| {row['run']} | `{row['command']}` | {row['commit']} | "
                     f"{row['cpu_min']} min | {row['wall_min']} min |")
    return "\n".join(lines)


def cal_errors(spec):
    """Signed cell current errors of the cal bench's nominal and sample runs, {corner: (nominal, samples)}."""
    errors = {}
    for corner in CORNERS:
        runs = [spec / "cal" / corner] + [spec / "cal" / f"{corner}_sample_{n}" for n in range(1, SAMPLES + 1)]
        found = []
        for folder in runs:
            text = read_log(folder / "run.log")
            found.append([100 * (printed(text, name, folder / "run.log") / TARGET_MA - 1)
                          for name in ("cell_a_ma", "cell_b_ma")])
        errors[corner] = (found[0], [error for pair in found[1:] for error in pair])
    return errors


def hold_table(spec):
    """Each cell's held error over the box of temperature and supplies, from the hold bench's runs."""
    lines = ["| Corner | Code | At the corner, nominal | Worst over the box, nominal | Worst over the box, 20 samples "
             "| Drift from the corner, 21 runs |", "|---|---|---|---|---|---|"]
    worst = 0.0
    for corner in CORNERS:
        runs = [spec / "hold" / corner] + [spec / "hold" / f"{corner}_sample_{n}" for n in range(1, SAMPLES + 1)]
        found = []
        for folder in runs:
            text = read_log(folder / "command.log")
            found.append({name: printed(text, name, folder / "command.log")
                          for name in ("code", "corner_a_pct", "corner_b_pct", "hold_a_pct", "hold_b_pct",
                                       "drift_a_low_pct", "drift_b_low_pct", "drift_a_high_pct", "drift_b_high_pct")})
        nominal, samples = found[0], found[1:]
        held = [run[f"hold_{cell}_pct"] for run in samples for cell in "ab"]
        low = min(run[f"drift_{cell}_low_pct"] for run in found for cell in "ab")
        high = max(run[f"drift_{cell}_high_pct"] for run in found for cell in "ab")
        worst = max(worst, *(abs(run[f"hold_{cell}_pct"]) for run in found for cell in "ab"))
        lines.append(f"| {corner} | {nominal['code']:.0f} | A {nominal['corner_a_pct']:+.2f}%, "
                     f"B {nominal['corner_b_pct']:+.2f}% | A {nominal['hold_a_pct']:+.2f}%, "
                     f"B {nominal['hold_b_pct']:+.2f}% | {min(held):+.2f} to {max(held):+.2f}% "
                     f"| {low:+.2f} to {high:+.2f}% |")
    lines.append(f"| every run | | | larger error (hold_iq) {worst:.2f}% | | |")
    return "\n".join(lines)


def rugged_table(values, rugged_rows):
    """Peaks into a 3:1 load at the P1dB input (sign-off, ff_cold) and past it (make rugged-overdrive)."""
    lines = ["| Corner | Drive | lv, cells | lv, driver | hv | Residual after the harmonics |",
             "|---|---|---|---|---|---|"]
    for name in ("rugged_lv", "rugged_hv"):
        if "ff_cold" not in values.get(name, {}):
            raise SheetError(f"the sign-off run has no {name} at ff_cold")
    lines.append(f"| ff_cold | P1dB input (sign-off) | {values['rugged_lv']['ff_cold']:.3f} V (largest lv) | | "
                 f"{values['rugged_hv']['ff_cold']:.3f} V | |")
    for row in rugged_rows:
        try:
            lines.append(f"| {row['corner']} | {float(row['overdrive_db']):g} dB above its P1dB input "
                         f"({float(row['drive_dbm']):+.1f} dBm) | {float(row['rugged_lv_cell_v']):.3f} V at "
                         f"{float(row['rugged_lv_cell_phase_deg']):.0f} deg | {float(row['rugged_lv_driver_v']):.3f} V "
                         f"at {float(row['rugged_lv_driver_phase_deg']):.0f} deg | {float(row['rugged_hv_v']):.3f} V at "
                         f"{float(row['rugged_hv_phase_deg']):.0f} deg | {float(row['rugged_residual_db']):.1f} dB |")
        except (KeyError, TypeError, ValueError):
            raise SheetError(f"{RUGGED} has an unreadable line: {row}") from None
    return "\n".join(lines)


def held_errors(uncal_rows):
    """Signed cell current errors of the uncal runs, {corner: (nominal, samples)}."""
    errors = {}
    for corner in CORNERS:
        rows = [row for row in uncal_rows if row["corner"] == corner]
        nominal = [row for row in rows if int(row["sample"]) == 0]
        samples = [row for row in rows if int(row["sample"]) > 0]
        if len(nominal) != 1 or len(samples) != SAMPLES:
            raise SheetError(f"{UNCAL} holds {len(nominal)} nominal and {len(samples)} sample runs at {corner}")
        pair = ("cell_a_err_pct", "cell_b_err_pct")
        errors[corner] = ([float(nominal[0][name]) for name in pair],
                          [float(row[name]) for row in samples for name in pair])
    return errors


def uncal_table(held, calibrated, uncal_rows, values):
    lines = ["| Corner | Held at 16, nominal | Held, 20 samples | Held, sigma "
             "| Calibrated, nominal | Calibrated, 20 samples | Calibrated, sigma |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for errors in (held, calibrated):
            nominal, samples = errors[corner]
            shown = nominal[:1] if abs(nominal[0] - nominal[1]) < 0.005 else nominal
            cells += [" and ".join(f"{error:+.2f}%" for error in shown),
                      f"{min(samples):+.2f} to {max(samples):+.2f}%", f"{np.std(samples, ddof=1):.2f}%"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    worst_held = max(float(row["iq_uncal_pct"]) for row in uncal_rows)
    worst_calibrated = max(values["iq_cal"].values())
    lines.append(f"| every run | larger error {worst_held:.2f}% | | | larger error (iq_cal) {worst_calibrated:.2f}% | | |")
    return "\n".join(lines)


def ra_table(ra_rows, params):
    lines = ["| a1 | R_A | Tap read back | P1dB | PAE at P1dB | PAE loss | Closed form |",
             "|---|---|---|---|---|---|---|"]
    for a1, rows in ra_by_asymmetry(ra_rows).items():
        reference = rows[0]
        for row in rows:
            loss = reference["pae_p1db_pct"] - row["pae_p1db_pct"]
            closed = reference["pae_p1db_pct"] * (1 - tap_efficiency(row["comb_ra_ohm"], a1, params)
                                                  / tap_efficiency(0, a1, params))
            tap = f"{row['tap_a_ohm'] * 1e6:.0f} uohm" if row["tap_a_ohm"] < 1e-3 else f"{row['tap_a_ohm']:.3g} ohm"
            lines.append(f"| {a1:.2f} | {row['comb_ra_ohm']:.1f} ohm | {tap}, a1 {row['a1_a']:.3f} "
                         f"| {row['p1db_dbm']:.2f} dBm | {row['pae_p1db_pct']:.2f}% | {loss:.2f} points "
                         f"| {closed:.3f} points |")
    return "\n".join(lines)


def ra_by_asymmetry(ra_rows):
    grouped = {}
    for row in ra_rows:
        row = {name: float(value) for name, value in row.items()}
        grouped.setdefault(row["comb_a1"], []).append(row)
    for a1, rows in grouped.items():
        rows.sort(key=lambda row: row["comb_ra_ohm"])
        if rows[0]["comb_ra_ohm"] != 0:
            raise SheetError(f"{RA} has no run at R_A = 0 for a1 = {a1:g}")
        for row in rows:
            if abs(row["tap_a_ohm"] - max(row["comb_ra_ohm"], 1e-6)) > 1e-6 or abs(row["a1_a"] - a1) > 1e-6:
                raise SheetError(f"{RA}: the combiner read back {row['tap_a_ohm']:g} ohm and a1 {row['a1_a']:g}")
    return dict(sorted(grouped.items(), reverse=True))


# Figures

def plot_pa(spec, save):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), constrained_layout=True)
    for corner in CORNERS:
        pin, pout, pdc = pa_steps(spec / "pa" / corner)
        pae = measure.pae_pct(1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10), pdc)
        lines = [axis.plot(pin, curve, marker=".", label=corner)[0]
                 for axis, curve in zip(axes, (pout, pout - pin, pae))]

        # Mark P1dB as the bench found it
        log = spec / "pa" / corner / "command.log"
        text = read_log(log)
        axes[0].plot(printed(text, "p1db_in_dbm", log), printed(text, "p1db_dbm", log), "kx", markersize=8,
                     label="P1dB" if corner == CORNERS[-1] else None)
        axes[2].plot(printed(text, "p1db_in_dbm", log), printed(text, "pae_p1db_pct", log), "x",
                     color=lines[2].get_color(), markersize=8)
    for axis, label in zip(axes, ("Output power (dBm)", "Transducer gain (dB)", "PAE (%)")):
        axis.set_xlabel("Available input power (dBm)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend()
    if save:
        figure.savefig(DOC / "datasheet_pa.png", dpi=90)
    plt.close(figure)


def plot_stability(spec, save):
    figure, axes = plt.subplots(1, 3, figsize=(12, 3.4), constrained_layout=True)
    for corner in CORNERS:
        network = measure.read_touchstone(spec / "sp" / corner / "duitap.s2p")
        band = (network.f >= K_BAND[0] * (1 - 1e-9)) & (network.f <= K_BAND[1] * (1 + 1e-9))
        k, mu = measure.rollett(network)
        ghz = network.f[band] / 1e9
        axes[0].semilogy(ghz, k[band], label=corner)
        axes[1].plot(ghz, mu[band], label=corner)
        axes[2].plot(ghz, 20 * np.log10(np.abs(network.s[band, 0, 0])), label=corner)

    # K runs to 1e13 at 0.1 GHz, where S21 vanishes, so the axis is cut well below that
    axes[0].set_ylim(0.5, 1e5)
    for axis, label, line in zip(axes, ("Rollett K", "mu", "S11 (dB)"), (1, 1, -10)):
        axis.axhline(line, color="black", linewidth=0.8)
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3, which="both")
    axes[2].axvline(F0 / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes[0].legend(fontsize=8)
    if save:
        figure.savefig(DOC / "datasheet_stability.png", dpi=90)
    plt.close(figure)


def plot_uncal(held, calibrated, save):
    figure, axis = plt.subplots(figsize=(7, 3.4), constrained_layout=True)
    generator = np.random.default_rng(1)
    for index, corner in enumerate(CORNERS):
        for offset, errors, color, label in ((-0.17, held, "tab:red", "code held at 16"),
                                             (0.17, calibrated, "tab:blue", "calibrated")):
            nominal, samples = errors[corner]
            jitter = generator.uniform(-0.07, 0.07, len(samples))
            axis.plot(index + offset + jitter, samples, ".", color=color, alpha=0.6,
                      label=f"{label}, samples" if index == 0 else None)
            axis.plot([index + offset] * 2, nominal, "D", color=color, markeredgecolor="black",
                      label=f"{label}, nominal" if index == 0 else None)
    for limit in (-10, 10):
        axis.axhline(limit, color="black", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("Cell current error against 490 x IREF (%)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=7)
    if save:
        figure.savefig(DOC / "datasheet_uncal.png", dpi=90)
    plt.close(figure)


def plot_ra(ra_rows, params, save):
    figure, axes = plt.subplots(1, 2, figsize=(11, 3.4), constrained_layout=True)
    fine = np.linspace(0, 2, 41)
    for a1, rows in ra_by_asymmetry(ra_rows).items():
        ra = np.array([row["comb_ra_ohm"] for row in rows])
        pae = np.array([row["pae_p1db_pct"] for row in rows])
        line, = axes[0].plot(ra, pae[0] - pae, marker="o", label=f"transistors, a1 = {a1:.2f}")
        closed = pae[0] * (1 - tap_efficiency(fine, a1, params) / tap_efficiency(0, a1, params))
        axes[0].plot(fine, closed, linestyle="--", color=line.get_color(), label=f"Eqn. 4.19, a1 = {a1:.2f}")
        axes[1].plot(ra, [row["p1db_dbm"] for row in rows], marker="o", color=line.get_color(),
                     label=f"transistors, a1 = {a1:.2f}")
    for axis, label in zip(axes, ("PAE loss at P1dB (points)", "Output P1dB (dBm)")):
        axis.axvline(params["comb_ra"], color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("Tap resistance R_A (ohm); nominal dotted")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    if save:
        figure.savefig(DOC / "datasheet_ra.png", dpi=90)
    plt.close(figure)


# Power modes

MODES = {0: "nominal", 1: "high", 2: "low", 3: "mid"}
MODE_SCALES = {0: 1.0, 1: 1.15, 2: 0.5, 3: 0.65}
MODE_FIGURES = ["pq_mw", "iq_cal_pct", "code_low", "code_high", "trip_offset_pct", "rep_headroom_v", "k_min",
                "bias_pm_deg", "p1db_dbm", "pae_p1db_pct", "gain_bo10_db", "pin_top_dbm", "pout_top_dbm",
                "pae_0dbm_pct", "i_vdd_pa_0dbm_ma",
                "i_vdd_0dbm_ma", "pae_10dbm_pct", "i_vdd_pa_10dbm_ma", "i_vdd_10dbm_ma"]
MODES_OUT = ROOT / "build" / "sheet" / "modes"


def run_folders(spec, bench, corner, mode, samples=0):
    """A bench's run folders at one corner and mode: the nominal run, then its samples."""
    name = f"{corner}_mode_{mode:.1f}"
    folders = [spec / bench / name] + [spec / bench / f"{name}_sample_{sample}" for sample in range(1, samples + 1)]
    for folder in folders:
        if not folder.is_dir():
            raise SheetError(f"{folder} does not exist")
    return folders


def log_of(folder):
    return folder / "run.log" if (folder / "run.log").is_file() else folder / "command.log"


def at_output(folder, corner, pout_dbm):
    """PAE and each supply's current of a pa run where its output passes pout_dbm, between steps."""
    steps = model.read_steps(folder / "pa_steps.csv", corner)
    supply = np.loadtxt(folder / "pa_supply.csv", delimiter=",", skiprows=1, ndmin=2)
    if len(supply) != len(steps.pout_dbm) or np.any(np.diff(steps.pout_dbm) <= 0):
        raise SheetError(f"{folder}: pa_supply.csv does not match its steps, or the output is not increasing")
    if not steps.pout_dbm[0] <= pout_dbm <= steps.pout_dbm[-1]:
        raise SheetError(f"{folder}: the sweep does not reach {pout_dbm:+.0f} dBm of output")
    pae = measure.pae_pct(1e-3 * 10 ** (steps.pout_dbm / 10), 1e-3 * 10 ** (steps.pin_dbm / 10), steps.pdc_w)
    return [float(np.interp(pout_dbm, steps.pout_dbm, values)) for values in (pae, supply[:, 2], supply[:, 3])]


def modes(jobs, collect_only=False):
    """Run the calibration over every corner and sample, and the rows' benches and the power sweep, in every
    mode; write the modes' table. With collect_only, read the runs already in build/sheet/modes."""
    every = ",".join(str(mode) for mode in MODES)
    runs = {"modes, cal": (["cal"], str(SAMPLES), MODES_OUT / "cal"),
            "modes, trip sp loop": (["trip", "sp", "loop"], "0", MODES_OUT / "rows"),
            "modes, pa": (["pa"], "0", MODES_OUT / "pa")}
    for what, (benches, samples, out) in runs.items():
        command = ["signoff", "sim", "signoff/duitap.toml", *benches, "--at", f"mode={every}", "--samples", samples,
                   "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        if not collect_only:
            run_signoff(what, command, allowed=(0, 1))

    # Collect every mode and corner
    rows = []
    for mode, name in MODES.items():
        for corner in CORNERS:
            row = {"mode": name, "scale": MODE_SCALES[mode], "corner": corner}
            cal = run_folders(runs["modes, cal"][2] / "spec", "cal", corner, mode, SAMPLES)
            texts = [(read_log(log_of(folder)), log_of(folder)) for folder in cal]
            codes = [printed(text, "code", where) for text, where in texts]
            row.update(pq_mw=printed(texts[0][0], "pq_mw", texts[0][1]),
                       iq_cal_pct=max(printed(text, "iq_err_pct", where) for text, where in texts),
                       code_low=min(codes), code_high=max(codes))
            for bench, figures in (("trip", ("trip_offset_pct", "rep_headroom_v")), ("sp", ("k_min",)),
                                   ("loop", ("bias_pm_deg",))):
                folder = run_folders(runs["modes, trip sp loop"][2] / "spec", bench, corner, mode)[0]
                row.update({figure: printed(read_log(log_of(folder)), figure, log_of(folder)) for figure in figures})
            # In the low modes the gain can rise with drive up to the sweep's end, and the bench then
            # finds no P1dB; its steps are written all the same.
            folder = run_folders(runs["modes, pa"][2] / "spec", "pa", corner, mode)[0]
            text = read_log(log_of(folder))
            for figure in ("p1db_dbm", "pae_p1db_pct", "gain_bo10_db"):
                try:
                    row[figure] = printed(text, figure, log_of(folder))
                except SheetError:
                    if "gain never compresses by 1 dB" not in text:
                        raise
                    row[figure] = ""
            steps = model.read_steps(folder / "pa_steps.csv", corner)
            row.update(pin_top_dbm=float(steps.pin_dbm[-1]), pout_top_dbm=float(steps.pout_dbm[-1]))
            for level in (0, 10):
                pae, i_vdd_pa, i_vdd = at_output(folder, corner, level)
                row.update({f"pae_{level}dbm_pct": pae, f"i_vdd_pa_{level}dbm_ma": i_vdd_pa,
                            f"i_vdd_{level}dbm_ma": i_vdd})
            rows.append({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()})
    write_csv(MODES_CSV, ["mode", "scale", "corner", *MODE_FIGURES], rows, "make modes")
    print(f"wrote {MODES_CSV.relative_to(ROOT)}")


def radio_table(spec):
    """Each uplink's highest linear output power at each corner, from the pa bench's logs."""
    lines = ["| Uplink | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, title in (("plin_ltem_dbm", "LTE-M, 6 resource blocks in 1.4 MHz"),
                        ("plin_nbiot_dbm", "NB-IoT, 12 subcarriers of 15 kHz")):
        cells = []
        for corner in CORNERS:
            log = spec / "pa" / corner / "command.log"
            cells.append(f"{printed(read_log(log), name, log):.2f} dBm")
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def modes_table(mode_rows):
    lines = ["| Mode | Corner | Pq (mW) | P1dB (dBm) | PAE at P1dB | PAE at 0 dBm | VDD_PA / VDD at 0 dBm (mA) | "
             "PAE at 10 dBm | VDD_PA / VDD at 10 dBm (mA) | Calibrated error, 21 runs | Codes |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in mode_rows:
        if row["p1db_dbm"]:
            p1db = f"{float(row['p1db_dbm']):.2f} | {float(row['pae_p1db_pct']):.1f}%"
        else:
            p1db = (f"none ({float(row['pout_top_dbm']):.2f} dBm at {float(row['pin_top_dbm']):+.0f} dBm of drive) | "
                    "")
        lines.append(
            f"| {row['mode']} ({float(row['scale']):.2f} x) | {row['corner']} | {float(row['pq_mw']):.1f} | "
            f"{p1db} | {float(row['pae_0dbm_pct']):.1f}% | "
            f"{float(row['i_vdd_pa_0dbm_ma']):.1f} / {float(row['i_vdd_0dbm_ma']):.1f} | "
            f"{float(row['pae_10dbm_pct']):.1f}% | {float(row['i_vdd_pa_10dbm_ma']):.1f} / "
            f"{float(row['i_vdd_10dbm_ma']):.1f} | {float(row['iq_cal_pct']):.2f}% | "
            f"{float(row['code_low']):.0f} to {float(row['code_high']):.0f} |")
    return "\n".join(lines)


def modes_rows_table(mode_rows):
    lines = ["| Mode | Corner | Trip over target | Replica headroom (V) | Least K | Bias loop phase margin |",
             "|---|---|---|---|---|---|"]
    for row in mode_rows:
        lines.append(f"| {row['mode']} | {row['corner']} | {float(row['trip_offset_pct']):.2f}% | "
                     f"{float(row['rep_headroom_v']):.3f} | {float(row['k_min']):.1f} | "
                     f"{float(row['bias_pm_deg']):.1f} deg |")
    return "\n".join(lines)


# Document

def fill(text, name, table):
    pattern = re.compile(rf"(<!-- table {name} -->\n).*?(<!-- end {name} -->)", re.S)
    if not pattern.search(text):
        raise SheetError(f"{SHEET} has no marked place for the table {name}")
    return pattern.sub(lambda found: found[1] + table + "\n" + found[2], text)


def generate(folder, write, commit=None):
    spec = folder / "duitap" / "spec"
    rows = read_rows("signoff/duitap.toml")
    values = read_values(spec / "values.csv", rows)
    crossing_values = read_values(folder / "crossings" / "spec" / "values.csv")
    for bench in ("pa", "sp"):
        for corner in CORNERS:
            if not extracted_core(spec / bench / corner):
                raise SheetError(f"{spec / bench / corner} did not simulate the extracted pa_core")
    signoff_run = {"command": "make test",
                   "commit": commit or commit_of(folder)}
    differ = run_inputs(folder / "duitap" / "report.json")
    print(f"sign-off run of commit {signoff_run['commit']} in {folder}")
    if differ:
        print(f"its inputs differ from this checkout in: {', '.join(differ)}")

    # Tables
    pending = read_pending()
    params = combiner_params()
    uncal_rows = read_csv(UNCAL, "run make uncal first")
    held, calibrated = held_errors(uncal_rows), cal_errors(spec)
    ra_rows = read_csv(RA, "run make ra-sweep first")
    tables = {
        "runs": runs_table(signoff_run),
        "spec": spec_table([row for row in rows if row["locked"]], values, pending, "duitap"),
        "project": spec_table([row for row in rows if not row["locked"]], values, pending, "duitap"),
        "crossings": crossing_table(read_rows("signoff/crossings.toml"), crossing_values),
        "uncal": uncal_table(held, calibrated, uncal_rows, values),
        "hold": hold_table(spec),
        "rugged": rugged_table(values, read_csv(RUGGED, "run make rugged-overdrive first")),
        "ra": ra_table(ra_rows, params),
        "radio": radio_table(spec),
        "modes": modes_table(read_csv(MODES_CSV, "run make modes first")),
        "modes_rows": modes_rows_table(read_csv(MODES_CSV, "run make modes first")),
    }
    commit = signoff_run["commit"]
    steps = "pa_steps.csv" if (spec / "pa" / "tt" / "pa_steps.csv").is_file() else "the steps printed in command.log"
    runs = {row["run"]: row for row in read_csv(RUNS, "run make uncal and make ra-sweep first")}
    for run in ("uncal, nominal", "uncal, samples", "R_A sweep at a1 = 0.5", "R_A sweep at a1 = 0.46",
                "rugged, 3 dB past P1dB", "modes, cal", "modes, pa"):
        if run not in runs:
            raise SheetError(f"{RUNS} has no run '{run}'")
    tables.update({
        "source_spec": f"Source: sign-off run of commit {commit} (`make test`), transistors with pa_core as "
                       "extracted and the other blocks as schematics."
                       + (f" Its inputs differ from this checkout in {', '.join(differ)}." if differ else ""),
        "source_pa": f"Source: pa bench of the sign-off run of commit {commit} at each corner, extracted core, "
                     f"read from {steps}.",
        "source_sp": f"Source: sp bench of the sign-off run of commit {commit} at each corner (duitap.s2p), "
                     "extracted core, quiescent.",
        "source_uncal": f"Source: `make uncal` at commit {runs['uncal, samples']['commit']} (uncal deck, 84 runs, "
                        f"extracted core) and the cal bench of the sign-off run of commit {commit}.",
        "source_hold": f"Source: hold bench of the sign-off run of commit {commit}, 84 runs, extracted core.",
        "source_rugged": f"Source: rugged bench of the sign-off run of commit {commit} at ff_cold, and `make "
                         f"rugged-overdrive` at commit {runs['rugged, 3 dB past P1dB']['commit']}, extracted core.",
        "source_radio": f"Source: pa bench of the sign-off run of commit {commit} at each corner, its model "
                        "tables (extracted core) through duitap/radio.py; the curves are drawn by "
                        "tools/radio_curves.py from the same tables.",
        "source_modes": f"Source: `make modes` at commit {runs['modes, pa']['commit']} (the cal bench's 84 runs, "
                        "and the trip, sp, loop and pa benches at each corner, in every mode; extracted core).",
        "source_ra": f"Source: `make ra-sweep` at commit {runs['R_A sweep at a1 = 0.5']['commit']} (pa bench at tt "
                     "through tools/ra_sweep.py, extracted core, 10 runs).",
    })
    for name, table in tables.items():
        print(f"\n{name}:\n{table}")

    # Figures
    plot_pa(spec, write)
    plot_stability(spec, write)
    plot_uncal(held, calibrated, write)
    plot_ra(ra_rows, params, write)
    if not write:
        print("\ndrew every figure; without --write nothing was written")
        return
    print("\nwrote doc/datasheet_pa.png, doc/datasheet_stability.png, doc/datasheet_uncal.png, doc/datasheet_ra.png")
    for picture in ("model_am.png", "pa_core_layout.png"):
        if not (DOC / picture).is_file():
            print(f"note: doc/{picture} does not exist, so the datasheet shows no picture there")

    text = read_log(SHEET)
    for name, table in tables.items():
        text = fill(text, name, table)
    SHEET.write_text(text)
    print(f"filled the tables of {SHEET.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="mode", required=True)
    sheet = commands.add_parser("sheet", help="draw the figures and fill the tables from a signoff run")
    sheet.add_argument("folder", type=Path, help="build/signoff of a run of every configuration")
    sheet.add_argument("--write", action="store_true",
                       help="write the figures and fill the tables of doc/datasheet.md")
    sheet.add_argument("--commit", help="commit of the sign-off run, where its folder is not in its checkout")
    spread_run = commands.add_parser("uncal", help="run the uncal deck 84 times and write its table")
    spread_run.add_argument("-j", "--jobs", type=int, default=2)
    modes_run = commands.add_parser("modes", help="run every mode over every corner and write its table")
    modes_run.add_argument("-j", "--jobs", type=int, default=2)
    modes_run.add_argument("--collect-only", action="store_true", help="read the runs already made")
    args = parser.parse_args()
    try:
        if args.mode == "uncal":
            uncal(args.jobs)
        elif args.mode == "modes":
            modes(args.jobs, args.collect_only)
        else:
            if not args.folder.is_dir():
                raise SheetError(f"{args.folder} is not a folder")
            generate(args.folder.resolve(), args.write, args.commit)
    except (SheetError, measure.MeasureError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()

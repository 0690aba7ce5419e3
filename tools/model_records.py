"""Model records from the pa bench's tables"""

import argparse
import functools
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np
from scipy.optimize import brentq

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duitap import measure, model
from duitap.measure import MeasureError

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
RUNS = ROOT / "build" / "signoff" / "duitap.sim.pa" / "spec" / "pa"
MADE_BY = "`signoff sim signoff/duitap.toml pa`"
DOC = ROOT / "doc" / "model.md"
HEADING = "## Model records"
FLOOR_DBC = -120
SPAN_HZ = 8e6


# Record helpers, shared with cal_spread.py

@functools.lru_cache(maxsize=None)
def commit():
    """Short hash of the checkout, and whether it differs from that commit, as it stood at the first call."""
    def git(*args):
        return subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "an unknown commit (no git checkout)"
    changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if changed else "")


def replace_section(doc, heading, text):
    """Put text under heading in doc, in place of what stood there up to the next heading of its level."""
    doc = Path(doc)
    old = doc.read_text() if doc.exists() else "# Complex-baseband model\n"
    lines = old.splitlines(keepends=True)
    starts = [number for number, line in enumerate(lines) if line.rstrip("\n") == heading]
    block = f"{heading}\n\n{text.strip()}\n"
    if not starts:
        doc.write_text(old.rstrip("\n") + "\n\n" + block)
        return
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines)) if lines[number].startswith("## ")),
               len(lines))
    tail = "".join(lines[end:])
    doc.write_text("".join(lines[:start]) + block + ("\n" + tail if tail else ""))


def relative(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


# One corner

def core_kind(folder):
    """Whether the run simulated the extracted core or its schematic, from signoff's netlists."""
    netlists = folder.parent.parent.parent / "netlists"
    if (netlists / "pa_core.spice").exists():
        return "extracted core"
    if (netlists / "pa_core.schematic.spice").exists():
        return "schematic core"
    return "core not known"


def single_tone_at(chain, output_dbm):
    """A tone's open-circuit amplitude that gives output_dbm, inside the first table."""
    low = chain.sections[0].input_v[0] / 100
    high = model.source_v(chain.sweep()[0][-1])

    def miss(amplitude):
        return measure.power_dbm(chain(np.array([amplitude]))[0], model.R_LOAD) - output_dbm

    return brentq(miss, low, high, xtol=1e-12, rtol=1e-12)


def corner_record(folder, corner):
    drive = model.read_table(folder / "section_drive.csv", "drive", corner)
    cells = model.read_table(folder / "section_cells.csv", "cells", corner)
    chain = model.Chain(drive, cells)
    p1db = chain.p1db()
    two = chain.im3(model.BACKOFF_DB, p1db.pout_dbm)
    one = chain.tones(single_tone_at(chain, p1db.pout_dbm - model.BACKOFF_DB), 1)
    pin, pout, phase = chain.sweep()
    top = model.available_dbm(drive.input_v[-1])
    if pin[-1] < top - model.SWEEP_STEP_DB:
        print(f"{corner}: the model's sweep ends at {pin[-1]:.2f} dBm of drive, where the cells table ends, "
              f"short of the drive table's {top:.2f} dBm")
    record = {"corner": corner, "folder": folder, "core": core_kind(folder), "p1db": p1db, "two": two,
              "one": one, "sweep": (pin, pout, phase), "steps": None, "transistor": None}

    # Set the model's phase change at P1dB against its small-signal phase
    phase = np.unwrap(np.radians(phase))
    record["am_pm_p1db_deg"] = np.degrees(measure.value_at(pin, phase, p1db.pin_dbm) - phase[0])

    # Compare with the whole chain's steps where the bench wrote them
    steps_path = folder / "pa_steps.csv"
    if steps_path.exists():
        steps = model.read_steps(steps_path, corner)
        record["steps"] = steps
        record["transistor"] = measure.p1db(steps.pin_dbm, steps.pout_dbm, model.SMALL_SIGNAL_POINTS)
        below = steps.pin_dbm <= p1db.pin_dbm
        output = chain(model.source_v(steps.pin_dbm[below]))
        record["step_error_db"] = float(np.max(np.abs(measure.power_dbm(output, model.R_LOAD)
                                                      - steps.pout_dbm[below])))
    return record


# Pictures

def plot_curves(records, path):
    figure, (am, pm) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for color, record in zip(plt.rcParams["axes.prop_cycle"].by_key()["color"], records):
        pin, pout, phase = record["sweep"]
        phase = np.degrees(np.unwrap(np.radians(phase)))
        am.plot(pin, pout - pin, color=color, label=f"{record['corner']} model")
        pm.plot(pin, phase - phase[0], color=color)
        steps = record["steps"]
        if steps is not None:
            step_phase = np.degrees(np.unwrap(np.radians(steps.phase_deg)))
            am.plot(steps.pin_dbm, steps.pout_dbm - steps.pin_dbm, "o", color=color, markersize=3,
                    label=f"{record['corner']} transistors")
            pm.plot(steps.pin_dbm, step_phase - step_phase[0], "o", color=color, markersize=3)
    am.set(xlabel="available input (dBm)", ylabel="transducer gain (dB)", title="AM-AM")
    pm.set(xlabel="available input (dBm)", ylabel="phase change (degrees)", title="AM-PM")
    am.legend(fontsize=6)
    for axes in (am, pm):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_spectra(records, path):
    figure, axes = plt.subplots(len(records), 2, figsize=(8, 1.9 * len(records) + 0.4), dpi=80,
                                squeeze=False)
    for row, record in zip(axes, records):
        for panel, spectrum, reference, title in (
                (row[0], record["one"], record["one"].output_v.max(), "one tone"),
                (row[1], record["two"].spectrum, record["two"].spectrum.output_v.max(), "two tones")):
            inside = np.abs(spectrum.offset_hz) <= SPAN_HZ
            with np.errstate(divide="ignore"):
                level = 20 * np.log10(spectrum.output_v[inside] / reference)
            panel.vlines(spectrum.offset_hz[inside] / 1e6, FLOOR_DBC, np.maximum(level, FLOOR_DBC))
            panel.set(ylim=(FLOOR_DBC, 5), ylabel="dBc", title=f"{record['corner']}, {title}")
            panel.title.set_fontsize(8)
            panel.grid(alpha=0.3)
    for panel in axes[-1]:
        panel.set_xlabel("offset (MHz)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Document

def paragraph(text):
    return textwrap.fill(text, 88)


def text(records, runs, pictures, made_by=MADE_BY):
    opening = (
        f"These records were written by tools/model_records.py at {commit()}, from the section tables "
        f"in {runs} that {made_by} wrote at each corner. Every figure below "
        f"comes from the model, except the column marked transistors, which comes from the same run's "
        f"whole-chain steps. The core that each run simulated is named in the table.")
    lines = [paragraph(opening), "",
             "| Corner | Core | P1dB, transistors | P1dB, model | Difference | Gain, model "
             "| AM-PM at P1dB, model | Both tones out | IM3, model | IM5, model |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        p1db, two, transistor = record["p1db"], record["two"], record["transistor"]
        measured = f"{transistor.pout_dbm:.2f} dBm" if transistor else "no steps"
        difference = f"{p1db.pout_dbm - transistor.pout_dbm:+.2f} dB" if transistor else ""
        lines.append(
            f"| {record['corner']} | {record['core']} | {measured} | {p1db.pout_dbm:.2f} dBm | {difference} "
            f"| {p1db.small_signal_gain_db:.2f} dB | {record['am_pm_p1db_deg']:+.1f} deg "
            f"| {two.output_dbm:.2f} dBm | {two.im3_dbc:.1f} dBc | {two.im5_dbc:.1f} dBc |")

    # Explain the figures below the table
    method = (
        "P1dB is taken against the mean gain of the first three table points, as the pa bench "
        "takes it from its steps. The two tones are 1 MHz apart and carry together an output power "
        "10 dB below the model's P1dB, so each is 13 dB below it. IM3 and IM5 are the larger "
        "product of each order against the weaker tone.")
    lines += ["", paragraph(method)]
    if all(record["steps"] is not None for record in records):
        worst = max(records, key=lambda record: record["step_error_db"])
        steps = (
            f"At the bench's own drive levels up to P1dB the model's output differs from the "
            f"transistors' by at most {worst['step_error_db']:.2f} dB ({worst['corner']}).")
        lines += ["", paragraph(steps)]
    spectra = (
        "A single tone passes the model as a single tone, because the model holds no memory and "
        "no harmonics. Its spectrum shows the floor of the computation, and the two-tone spectrum "
        f"shows the products that the tables predict. Lines below {FLOOR_DBC} dBc are drawn at "
        f"{FLOOR_DBC} dBc.")
    lines += ["", f"![AM-AM and AM-PM of the model against the transistors' steps]({pictures[0]})",
              "", paragraph(spectra), "",
              f"![Single-tone and two-tone spectra of the model at 10 dB back-off]({pictures[1]})"]
    return "\n".join(lines)


def main():
    commit()  # before this run writes its pictures
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", type=Path, default=RUNS,
                        help="folder of corner folders that hold section_drive.csv and section_cells.csv")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--made-by", default=MADE_BY,
                        help="the run that wrote the tables, as the records name it")
    arguments = parser.parse_args()

    # Find the corners with both tables
    folders = sorted((folder for folder in arguments.runs.glob("*")
                      if (folder / "section_drive.csv").exists() and (folder / "section_cells.csv").exists()),
                     key=lambda folder: (CORNERS.index(folder.name) if folder.name in CORNERS else len(CORNERS),
                                         folder.name))
    if not folders:
        sys.exit(f"no corner folder under {arguments.runs} holds section_drive.csv and section_cells.csv; "
                 f"run 'signoff sim signoff/duitap.toml pa -j 2' first")

    # Run the model at each corner
    records = []
    for folder in folders:
        print(f"{folder.name}: reading {relative(folder)}")
        try:
            record = corner_record(folder, folder.name)
        except MeasureError as error:
            sys.exit(f"{folder.name}: {error}")
        two, transistor = record["two"], record["transistor"]
        against = f", transistors {transistor.pout_dbm:.2f} dBm" if transistor else ", no pa_steps.csv"
        print(f"{folder.name}: model P1dB {record['p1db'].pout_dbm:.2f} dBm{against}; "
              f"IM3 {two.im3_dbc:.1f} dBc and IM5 {two.im5_dbc:.1f} dBc with {two.output_dbm:.2f} dBm out")
        records.append(record)

    # Draw and write the records
    doc = arguments.doc
    pictures = ("model_am.png", "model_spectra.png")
    plot_curves(records, doc.parent / pictures[0])
    plot_spectra(records, doc.parent / pictures[1])
    replace_section(doc, HEADING, text(records, relative(arguments.runs), pictures, arguments.made_by))
    print(f"wrote {relative(doc)} and {', '.join(pictures)}")


if __name__ == "__main__":
    main()

"""ACLR and EVM of the uplinks from the pa bench's tables"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from duitap import model, radio  # noqa: E402
from duitap.measure import MeasureError  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LABELS = {"ltem": "LTE-M", "nbiot": "NB-IoT"}
STYLES = {"ltem": "-", "nbiot": "--"}


def corner_folders(run):
    """Folders of the run that hold both section tables, the usual corners first."""
    folders = [path.parent for path in sorted(Path(run).glob("*/section_drive.csv"))
               if (path.parent / "section_cells.csv").is_file()]
    return sorted(folders, key=lambda path: (CORNERS.index(path.name) if path.name in CORNERS else len(CORNERS),
                                             path.name))


def corner_curves(folder):
    """Both uplinks swept from 25 dB under the model's P1dB up to the tables' end, with their figures."""
    drive = model.read_table(folder / "section_drive.csv", "drive")
    cells = model.read_table(folder / "section_cells.csv", "cells")
    chain = model.Chain(drive, cells)
    start = chain.p1db().pout_dbm - radio.START_BACKOFF_DB
    top_v = radio.top_source_v(chain)
    result = {}
    for name, uplink in radio.signals().items():
        curves = radio.sweep(chain, uplink, start, top_v=top_v)
        try:
            plin = radio.linear_power(curves)
            print(f"{drive.corner} {name}: plin {plin:.2f} dBm", flush=True)
        except MeasureError as error:
            plin = None
            print(f"{drive.corner} {name}: no figure, {error}", flush=True)
        result[name] = (curves, plin)
    return drive.corner, result


def plot(corners, path):
    figure, (aclr_axis, evm_axis) = plt.subplots(2, 1, figsize=(6, 5.4), dpi=80, sharex=True)
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for color, (corner, result) in zip(colors, corners):
        for name, (curves, plin) in result.items():
            label = f"{LABELS[name]} {corner}"
            aclr_axis.plot(curves.pout_dbm, curves.aclr_db, STYLES[name], color=color, label=label)
            evm_axis.plot(curves.pout_dbm, curves.evm_pct, STYLES[name], color=color)
            if plin is not None:
                aclr_axis.axvline(plin, color=color, linestyle=STYLES[name], linewidth=0.6)
                evm_axis.axvline(plin, color=color, linestyle=STYLES[name], linewidth=0.6)

    # Draw the limits
    aclr_axis.axhline(radio.ACLR_LIMIT_DB, color="black", linewidth=1.2)
    evm_axis.axhline(radio.EVM_LIMIT_PCT, color="black", linewidth=1.2)
    aclr_axis.set_ylim(20, 60)
    evm_axis.set_ylim(0, 20)
    aclr_axis.set_ylabel("ACLR (dB)")
    evm_axis.set_ylabel("EVM (%)")
    evm_axis.set_xlabel("average output power (dBm)")
    aclr_axis.legend(fontsize=7, ncol=2)
    for axis in (aclr_axis, evm_axis):
        axis.grid(alpha=0.3)
    aclr_axis.set_title("Uplinks through the complex-baseband model (not transistors); thin lines: plin",
                        fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the pa bench's run folder, holding one folder per corner")
    parser.add_argument("png", help="picture to write")
    arguments = parser.parse_args()

    folders = corner_folders(arguments.run)
    if not folders:
        sys.exit(f"radio_curves: no corner under {arguments.run} holds section_drive.csv and section_cells.csv")
    try:
        corners = [corner_curves(folder) for folder in folders]
    except MeasureError as error:
        sys.exit(f"radio_curves: {error}")
    plot(corners, arguments.png)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()

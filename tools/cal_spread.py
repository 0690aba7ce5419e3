"""Calibrated-current spread over seeded draws"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model_records import DOC, ROOT, commit, paragraph, relative, replace_section

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
CAL_RUNS = ROOT / "build" / "signoff" / "duitap.sim.cal" / "spec" / "cal"
TRIP_RUNS = ROOT / "build" / "signoff" / "duitap.sim.trip" / "spec" / "trip"
HEADING = "## Calibration spread"
MADE_BY = "`signoff sim signoff/duitap.toml cal`"

TARGET_MA = 490 * 20e-3
BITS = 5
LIMIT_PCT = 10.0
BIN_PCT = 1.0
CAL_FIGURES = ["cell_base_ma", "cell_step_ma", "iq_err_pct", "code", "cell_a_ma", "cell_b_ma"]


# Bench logs

def figure(log, name):
    """The last 'name = number' in a run's log."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log.read_text())
    if not found:
        raise SystemExit(f"{relative(log)} prints no {name}; the bench must print it")
    try:
        return float(found[-1])
    except ValueError:
        raise SystemExit(f"{relative(log)}: {name} = {found[-1]} is not a number") from None


def cal_runs(folder, corner):
    """Figures of the nominal run and of every mismatch sample at one corner."""
    pattern = re.compile(rf"^{corner}(_sample_(\d+))?$")
    runs = []
    for run in sorted(folder.glob(f"{corner}*")):
        found = pattern.match(run.name)
        if not found:
            continue
        log = run / "run.log"
        if not log.exists():
            raise SystemExit(f"{relative(run)} has no run.log")
        runs.append({"run": run.name, "sample": int(found[2]) if found[2] else None,
                     **{name: figure(log, name) for name in CAL_FIGURES}})
    samples = [run for run in runs if run["sample"] is not None]
    if len(samples) < 3:
        raise SystemExit(f"{relative(folder)} holds {len(samples)} mismatch samples at {corner}, needs "
                         f"at least 3; run 'signoff sim signoff/duitap.toml cal -j 2' first")
    return runs


# Loop model

def estimate(runs):
    """The spreads that the draws take from the bench's mismatch samples.

    The calibration cancels the spread of base and step, so the samples' error about their
    corner's mean is the replica-to-cell error plus the quantisation, which is uniform over one
    LSB. The random part's variance is therefore the samples' variance pooled over the corners,
    less the mean of LSB^2 / 12.
    """
    residual, quantisation, split = [], [], []
    corners = {}
    for corner, corner_runs in runs.items():
        samples = [run for run in corner_runs if run["sample"] is not None]
        base = np.array([run["cell_base_ma"] for run in samples])
        step = np.array([run["cell_step_ma"] for run in samples])
        mean_cell = np.array([(run["cell_a_ma"] + run["cell_b_ma"]) / 2 for run in samples])
        ratio = np.array([run["cell_b_ma"] / run["cell_a_ma"] - 1 for run in samples])
        error = mean_cell / TARGET_MA - 1
        residual += list(error - error.mean())
        quantisation += list((step / TARGET_MA) ** 2 / 12)
        split += list(ratio - ratio.mean())
        corners[corner] = {"mean": np.array([base.mean(), step.mean()]),
                           "covariance": np.cov(np.vstack((base, step))),
                           "split": ratio.mean(), "count": len(samples)}
    degrees = sum(value["count"] - 1 for value in corners.values())
    variance = np.sum(np.square(residual)) / degrees
    random = np.sqrt(max(variance - np.mean(quantisation), 0.0))
    return corners, {"total": np.sqrt(variance), "lsb": np.sqrt(np.mean(quantisation)),
                     "random": random, "split": np.sqrt(np.sum(np.square(split)) / degrees)}


def sar(base, step, error, trip):
    """The 5-bit search: each trial bit is kept while the replica's share stays below the trip."""
    code = np.zeros(len(base), dtype=int)
    for bit in reversed(range(BITS)):
        trial = code + (1 << bit)
        replica = (base + trial * step) / (1 + error)
        code = np.where(replica < trip, trial, code)
    return code


def draw(rng, corner, spread, sigmas, trip_pct, systematic_pct, count):
    base, step = rng.multivariate_normal(spread["mean"], spread["covariance"], count).T
    error = systematic_pct / 100 + sigmas["random"] * rng.standard_normal(count)
    split = spread["split"] + sigmas["split"] * rng.standard_normal(count)
    code = sar(base, step, error, TARGET_MA * (1 + trip_pct / 100))

    # Split the mean cell current between A and B
    current = base + code * step
    cells = np.vstack((current * (1 - split / 2), current * (1 + split / 2)))
    worst = 100 * np.max(np.abs(cells / TARGET_MA - 1), axis=0)
    return {"corner": corner, "base": base, "step": step, "error": error, "code": code, "iq_err_pct": worst}


# Records

def histogram(values, edges):
    return np.histogram(np.minimum(values, edges[-1] - 1e-9), edges)[0]


def plot(draws, runs, edges, path):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=80)
    model = np.concatenate([corner["iq_err_pct"] for corner in draws.values()])
    bench = np.array([run["iq_err_pct"] for corner in runs.values() for run in corner])
    axes.stairs(histogram(model, edges) / len(model), edges, label=f"model, {len(model)} draws")
    axes.stairs(histogram(bench, edges) / len(bench), edges, label=f"transistors, {len(bench)} runs")
    axes.axvline(LIMIT_PCT, color="grey", linestyle="--")
    axes.set(xlabel="larger cell current error (%)", ylabel="fraction")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def text(draws, runs, sigmas, trips, arguments, edges, picture):
    every = np.concatenate([corner["iq_err_pct"] for corner in draws.values()])
    bench = np.array([run["iq_err_pct"] for corner in runs.values() for run in corner])
    worst = worst_draw(draws)
    opening = (
        f"These records were written by tools/cal_spread.py at {commit()} from the logs of "
        f"{arguments.made_by} in {relative(arguments.cal)} and of the trip bench in "
        f"{relative(arguments.trip)}. The figures marked model come from {arguments.draws} seeded draws "
        f"(seed {arguments.seed}) at each corner through a model of the calibration loop, and those "
        f"marked transistors from the cal bench's runs.")
    loop = (
        f"Each draw takes a cell's current as base + code x step, with base and step drawn from the "
        f"mean and covariance of the corner's mismatch samples (the nominal run, which carries no "
        f"mismatch, is left out of every spread). The SAR keeps each trial bit while the "
        f"replica's share stays below the trip, {TARGET_MA:.1f} mA x (1 + trip offset), with the trip "
        f"offset from the trip bench. The cells run {arguments.systematic_pct:g}% above the replica's "
        f"share (the core bench's systematic error) plus a random error of "
        f"{100 * sigmas['random']:.2f}% sigma. That sigma is the samples' error about their corner's "
        f"mean ({100 * sigmas['total']:.2f}% sigma, pooled over the corners) with the quantisation of "
        f"one LSB ({100 * sigmas['lsb']:.2f}% sigma) taken out in quadrature. Cells A and B split "
        f"about their mean by the samples' own A-to-B ratio ({100 * sigmas['split']:.2f}% sigma), and "
        f"each draw's error is the larger of the two, as iq_err_pct is.")
    lines = [paragraph(opening), "", paragraph(loop), "",
             "| Corner | Trip offset | Runs | Worst, transistors | Codes, transistors | Mean, model "
             "| Worst, model | Codes, model | Within 10%, model |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in draws.items():
        measured = np.array([run["iq_err_pct"] for run in runs[corner]])
        codes = [int(run["code"]) for run in runs[corner]]
        lines.append(
            f"| {corner} | {trips[corner]:.2f}% | {len(measured)} | {measured.max():.2f}% "
            f"| {min(codes)} to {max(codes)} | {result['iq_err_pct'].mean():.2f}% "
            f"| {result['iq_err_pct'].max():.2f}% | {result['code'].min()} to {result['code'].max()} "
            f"| {100 * np.mean(result['iq_err_pct'] <= LIMIT_PCT):.2f}% |")
    codes = np.concatenate([result["code"] for result in draws.values()])
    ends = np.count_nonzero((codes == 0) | (codes == 2**BITS - 1))
    summary = (
        f"Over all {len(every)} draws, {100 * np.mean(every <= LIMIT_PCT):.2f}% lie within "
        f"{LIMIT_PCT:g}% and {ends} end at code 0 or {2**BITS - 1}. The worst draw is {worst['iq_err_pct']:.2f}% at {worst['corner']} "
        f"(code {worst['code']}, base {worst['base']:.2f} mA, step {worst['step']:.3f} mA, "
        f"replica-to-cell error {100 * worst['error']:+.2f}%). The transistors' worst of "
        f"{len(bench)} runs is {bench.max():.2f}%.")
    lines += ["", paragraph(summary), "", "| Error | Model draws | Transistor runs |", "|---|---|---|"]
    for low, high, model, measured in zip(edges[:-1], edges[1:], histogram(every, edges), histogram(bench, edges)):
        lines.append(f"| {low:g} to {high:g}% | {model} | {measured} |")
    lines += ["", f"![Calibrated-current error of the model and of the transistors]({picture})"]
    return "\n".join(lines)


def worst_draw(draws):
    corner = max(draws.values(), key=lambda result: result["iq_err_pct"].max())
    index = int(corner["iq_err_pct"].argmax())
    return {key: (value[index] if isinstance(value, np.ndarray) else value) for key, value in corner.items()}


def main():
    commit()  # before this run writes its picture
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cal", nargs="?", type=Path, default=CAL_RUNS, help="the cal bench's run folders")
    parser.add_argument("--trip", type=Path, default=TRIP_RUNS, help="the trip bench's run folders")
    parser.add_argument("--draws", type=int, default=1000, help="draws at each corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--systematic-pct", type=float, default=0.4,
                        help="cells above the replica's share, from the core bench")
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--made-by", default=MADE_BY,
                        help="the run that wrote the cal and trip logs, as the records name it")
    arguments = parser.parse_args()

    # Read the benches' runs
    runs = {corner: cal_runs(arguments.cal, corner) for corner in CORNERS}
    trips = {}
    for corner in CORNERS:
        log = arguments.trip / corner / "run.log"
        if not log.exists():
            sys.exit(f"{relative(log)} is missing; run 'signoff sim signoff/duitap.toml trip -j 2' first")
        trips[corner] = figure(log, "trip_offset_pct")
    for corner in CORNERS:
        print(f"{corner}: {len(runs[corner])} cal runs, trip {trips[corner]:+.2f}% over target")
    corners, sigmas = estimate(runs)
    print(f"sample error {100 * sigmas['total']:.2f}% sigma, quantisation {100 * sigmas['lsb']:.2f}%, "
          f"random replica-to-cell error {100 * sigmas['random']:.2f}%, A to B {100 * sigmas['split']:.2f}%")

    # Draw the loop at each corner
    rng = np.random.default_rng(arguments.seed)
    draws = {corner: draw(rng, corner, corners[corner], sigmas, trips[corner], arguments.systematic_pct,
                          arguments.draws)
             for corner in CORNERS}
    every = np.concatenate([result["iq_err_pct"] for result in draws.values()])
    bench = np.array([run["iq_err_pct"] for corner in runs.values() for run in corner])
    edges = np.arange(0, max(every.max(), bench.max(), LIMIT_PCT) + BIN_PCT, BIN_PCT)

    # Print the histogram
    print(f"{'error':>12}  {'model':>6}  {'runs':>4}")
    scale = 60 / max(histogram(every, edges).max(), 1)
    for low, high, model, measured in zip(edges[:-1], edges[1:], histogram(every, edges), histogram(bench, edges)):
        print(f"{low:5.1f} to {high:4.1f}%  {model:6d}  {measured:4d}  {'#' * int(round(model * scale))}")
    for corner, result in draws.items():
        measured = np.array([run["iq_err_pct"] for run in runs[corner]])
        print(f"{corner}: model mean {result['iq_err_pct'].mean():.2f}%, worst {result['iq_err_pct'].max():.2f}%, "
              f"within {LIMIT_PCT:g}% {100 * np.mean(result['iq_err_pct'] <= LIMIT_PCT):.2f}%; "
              f"transistors mean {measured.mean():.2f}%, worst {measured.max():.2f}%")
    worst = worst_draw(draws)
    print(f"within {LIMIT_PCT:g}%: {100 * np.mean(every <= LIMIT_PCT):.2f}% of {len(every)} draws; worst draw "
          f"{worst['iq_err_pct']:.2f}% at {worst['corner']} (code {worst['code']}); "
          f"worst of {len(bench)} transistor runs {bench.max():.2f}%")

    # Write the records
    picture = "cal_spread.png"
    plot(draws, runs, edges, arguments.doc.parent / picture)
    replace_section(arguments.doc, HEADING, text(draws, runs, sigmas, trips, arguments, edges, picture))
    print(f"wrote {relative(arguments.doc)} and {picture}")


if __name__ == "__main__":
    main()

"""Power sweep of the RF chain"""

import json
import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

import benchkit
from duitap import measure, model, radio

F0 = 1.732e9
# 3 ns settles the matching networks; the window holds four whole cycles
SETTLE = 3e-9
WINDOW = 2.31e-9
STEP = SETTLE + WINDOW
LEVELS_DBM = [-27, -24, -21, -16, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7, 8]
SMALL_SIGNAL_POINTS = 3
OVERDRIVE_DB = 3

# section two alone: the blocks ahead of the interstage come out, and the sweep runs past the chain's gates
# Fed by a current at the interstage, the cells settle in 2 ns; with 3 ns and a second step past the chain's
# gates, the model moved by at most 0.04 dB at tt and ff_cold, for a fifth more of the run.
CELLS_SETTLE = 2e-9
AHEAD_OF_INTERSTAGE = ("xbalun", "xdrv")
CELLS_BEYOND = [1.25]

# the sweep stops this far above the first step whose peak-to-peak gain is 1 dB down
# The model's tables must reach the peaks of the uplinks' envelopes, some 8 dB above their average, at the
# powers where their ACLR falls to 30 dB. 4 dB left them short at three of the four corners and 5 dB at
# ff_cold, so 6 dB keeps one step in hand.
STOP_MARGIN_DB = 6

# a sweep that only has to bracket compression stops this far past the knee
P1DB_MARGIN_DB = 2

# drawn widths and cuts of the core's current paths, written by make layout
EM_PATHS = benchkit.ROOT / "build" / "layout" / "pa_core_em.json"
ROUTES = {side: f"i(l.xdut.xroute_{side}.lroute)" for side in ("ap", "an", "bp", "bn")}
EM_LIMIT_KEYS = {"width_um": "limit_ma_per_um", "cuts": "limit_ma_per_cut"}

GATES = ("ga_p", "ga_n", "gb_p", "gb_n")
ChainSteps = namedtuple("ChainSteps", ["pin", "pout", "source", "output", "gate_a", "gate_b"])


def side_pairs(gate, middle, drain, cascode_gate):
    """Terminal pairs of one side's lv and hv device; sources and bulks are at ground, except the hv source."""
    lv = [(gate, "0"), (middle, "0"), (gate, middle)]
    hv = [(drain, middle), (drain, cascode_gate), (cascode_gate, middle), (drain, "0"), (cascode_gate, "0")]
    return lv, hv


# each cascode's gate has its own node, driven from its side's gate
SIDES = [side_pairs("ga_p", "xcore.xa.m_p", "da_p", "xcore.xa.cg_p"),
         side_pairs("ga_n", "xcore.xa.m_n", "da_n", "xcore.xa.cg_n"),
         side_pairs("gb_p", "xcore.xb.m_p", "db_p", "xcore.xb.cg_p"),
         side_pairs("gb_n", "xcore.xb.m_n", "db_n", "xcore.xb.cg_n")]
PAIRS = {
    "lv_cell": [pair for lv, _ in SIDES for pair in lv],
    "lv_driver": [("dout_p", "0"), ("xdrv.gate_p", "0"), ("dout_p", "xdrv.gate_p"),
                  ("dout_n", "0"), ("xdrv.gate_n", "0"), ("dout_n", "xdrv.gate_n")],
    "hv": [pair for _, hv in SIDES for pair in hv],
}


def envelope(amplitudes, settle=SETTLE):
    """A piecewise-linear envelope: each amplitude held for one step, with short ramps between steps."""
    points = ["0 0"]
    for index, amplitude in enumerate(amplitudes):
        points += [f"{step_start(index, settle):.4e} {amplitude:.6e}",
                   f"{step_start(index + 1, settle) - 0.2e-9:.4e} {amplitude:.6e}"]
    return " ".join(points), step_start(len(amplitudes), settle)


def node(name):
    return "0" if name == "0" else f"v(xdut.{name})"


def step_start(index, settle=SETTLE):
    return 2e-9 + index * (settle + WINDOW)


def step_window(index, settle=SETTLE):
    """The measuring window at the end of a step, ahead of the ramp to the next."""
    stop = step_start(index + 1, settle) - 0.2e-9
    return stop - WINDOW, stop


def stepped_circuit():
    """The whole chain between 50 ohm ports, its source stepped through LEVELS_DBM; returns it and its end time."""
    pwl, stop = envelope(model.source_v(LEVELS_DBM))
    return [*benchkit.circuit(rf_off=False),
            # Gear's damping took 0.18 dB off the small-signal gain at reltol 1e-4. The trapezoidal rule at 1e-4
            # lands within 0.03 dB of P1dB converged (gear at 2e-5 and trap at 5e-5 agree to 0.003 dB).
            ".option method=trap",
            f"Venv env 0 pwl({pwl})",
            f"Brf rf_src 0 v = v(env) * sin(6.283185307 * {F0} * time)",
            "Rsrc rf_src rfin 50",
            "Rload rfout 0 50"], stop


def sweep_control(stop, margin_db=STOP_MARGIN_DB):
    """The transient, paused after each step, ended once the drive is margin_db past compression.

    The output's peak-to-peak swing is a coarse stand-in for its fundamental here; the figures come from
    the fundamental afterwards, and a sweep that ends too early fails there.
    """
    lines = ["let running = 1", "let reference = 0", "let compressed = 99"]
    for index, level in enumerate(LEVELS_DBM):
        start, stop_step = step_window(index)
        last = index == len(LEVELS_DBM) - 1
        lines += ["if running", "delete all"]
        if not last:
            lines.append(f"stop when time > {stop_step:.6e}")
        lines.append(f"tran 5p {stop:.4e} 0 30p" if index == 0 else "resume")
        lines += [f"meas tran swing pp v(rfout) from={start:.6e} to={stop_step:.6e}",
                  f"let gain = db(swing) - ({level})"]
        if index < SMALL_SIGNAL_POINTS:
            lines.append(f"let reference = reference + gain / {SMALL_SIGNAL_POINTS}")
        else:
            lines += ["if compressed > 50", "if gain < reference - 1", f"let compressed = {level}", "end", "end",
                      f"if {level} >= compressed + {margin_db}", "let running = 0", "end"]
        lines.append("end")
    return lines


def main():
    # --to-p1db: the figures of the P1dB step alone, from a sweep that ends just past compression; no model
    to_p1db = "--to-p1db" in sys.argv[1:]
    code = benchkit.trim()
    nodes = sorted({name for pairs in PAIRS.values() for pair in pairs for name in pair} - {"0"})
    vectors = ["i(vpa)", "i(vdd)", *ROUTES.values(), *(node(name) for name in nodes)]
    record = chain_sweep("pa", code, P1DB_MARGIN_DB if to_p1db else STOP_MARGIN_DB, vectors)
    time = record["time"]

    # measure each step over its last whole cycles
    supply = -(record["i(vpa)"] * benchkit.VDD_PA + record["i(vdd)"] * benchkit.VDD)
    steps = chain_steps(record)
    pdc = []
    currents = {"i_vdd_pa_ma": [], "i_vdd_ma": []}
    for index, level in enumerate(steps.pin):
        start, stop_step = step_window(index)
        inside = (time >= start) & (time <= stop_step)
        pdc.append(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        for name, vector in zip(currents, ("i(vpa)", "i(vdd)")):
            currents[name].append(-1e3 * average(time, record[vector], inside))
        print(f"step {level:+.0f} dBm: pout {steps.pout[index]:.2f} dBm, pdc {pdc[-1] * 1e3:.1f} mW, "
              f"cell gates {(abs(steps.gate_a[index]) + abs(steps.gate_b[index])) / 2:.3f} V", file=sys.stderr)

    pin, pout, pdc = steps.pin, steps.pout, np.array(pdc)
    source, output, gate_a, gate_b = steps.source, steps.output, steps.gate_a, steps.gate_b
    gate_swing = abs(mean_gate(gate_a, gate_b))

    # the steps and each supply's current, kept even where the gain never compresses by 1 dB
    steps_phase = np.degrees(np.unwrap(np.angle(output / source)))
    model.write_steps(benchkit.RUN_DIR / "pa_steps.csv", pin, pout, steps_phase, pdc, benchkit.CORNER)
    np.savetxt(benchkit.RUN_DIR / "pa_supply.csv", np.column_stack((pin, pout, *currents.values())), fmt="%.6g",
               delimiter=",", header=",".join(("pin_dbm", "pout_dbm", *currents)), comments="")
    compression = measure.p1db(pin, pout, SMALL_SIGNAL_POINTS)
    pae = measure.pae_pct(1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10), pdc)
    print(f"p1db_dbm = {compression.pout_dbm:.4f}")
    print(f"p1db_in_dbm = {compression.pin_dbm:.4f}")
    print(f"small_signal_gain_db = {compression.small_signal_gain_db:.4f}")
    print(f"pae_p1db_pct = {measure.value_at(pin, pae, compression.pin_dbm):.4f}")
    print(f"gain_bo10_db = {measure.gain_at_backoff(pin, pout, compression.pout_dbm, 10):.4f}")
    print(f"code = {code}")

    # split the compression at P1dB between the drive chain and the cells
    stages = {"drive": 20 * np.log10(gate_swing / abs(source)), "cell": pout - 20 * np.log10(gate_swing)}
    for stage, gain in stages.items():
        gain = gain - gain[:SMALL_SIGNAL_POINTS].mean()
        print(f"{stage}_compression_db = {measure.value_at(pin, gain, compression.pin_dbm):.4f}")

    # peak device voltages over the step at or just above P1dB, and OVERDRIVE_DB further
    levels = [("", compression.pin_dbm)]
    if not to_p1db:
        levels.append((f"_{OVERDRIVE_DB}db", compression.pin_dbm + OVERDRIVE_DB))
    for suffix, level in levels:
        inside = step_at(time, pin, level)
        for name, pairs in PAIRS.items():
            peak = max(np.max(np.abs(record[node(a)][inside] - (0 if b == "0" else record[node(b)][inside])))
                       for a, b in pairs)
            print(f"vpk_{name}{suffix}_v = {peak:.4f}")
        swing = record[node("dout_p")][inside]
        print(f"driver_swing{suffix}_v = {np.max(np.abs(swing - np.mean(swing))):.4f}")

    if to_p1db:
        return

    # drawn metal against the average currents of the overdrive step
    inside = step_at(time, pin, compression.pin_dbm + OVERDRIVE_DB)
    routes = {side: average(time, record[name], inside) for side, name in ROUTES.items()}
    ratio, worst = em_ratio(EM_PATHS, routes, average(time, record["i(vpa)"], inside))
    print(f"em_ratio = {ratio:.4f}")
    print(f"em_ratio: worst path {worst}", file=sys.stderr)
    if "--no-model" in sys.argv[1:]:
        return

    drive, cells = sections(code, steps)
    model.write_table(benchkit.RUN_DIR / "section_drive.csv", drive)
    model.write_table(benchkit.RUN_DIR / "section_cells.csv", cells)
    for name, value in model.figures(drive, cells, compression.pout_dbm).items():
        print(f"{name} = {value:.4f}")

    # linear output power of the uplinks through the model
    # An uplink whose envelope leaves the tables before a limit gets no figure, only its message.
    uplinks = radio.figures(drive, cells)
    for name, value in uplinks.figures.items():
        print(f"{name} = {value:.4f}")
    for name, message in uplinks.errors.items():
        print(f"{name}: no figure, {message}", file=sys.stderr)
    print(f"uplink_figures = {len(uplinks.figures)}")


def chain_sweep(name, code, margin_db, vectors=()):
    """The whole chain's stepped sweep, ended margin_db past compression; returns its record.

    The record always holds the source, the output and the cell gates, which chain_steps measures.
    """
    circuit, stop = stepped_circuit()
    needed = ["v(rf_src)", "v(rfout)", *(node(gate) for gate in GATES)]
    return run_sweep(name, circuit, code, [*needed, *(vector for vector in vectors if vector not in needed)],
                     sweep_control(stop, margin_db))


def chain_steps(record):
    """Drive level, output power and the source, output and cell-gate phasors of every step that the sweep reached."""
    time = record["time"]
    gates = [record[node("ga_p")] - record[node("ga_n")], record[node("gb_p")] - record[node("gb_n")]]
    pin, columns = [], ([], [], [], [])
    for index, level in enumerate(LEVELS_DBM):
        start, stop_step = step_window(index)
        if stop_step > time[-1]:
            break
        pin.append(level)
        for column, wave in zip(columns, (record["v(rf_src)"], record["v(rfout)"], *gates)):
            column.append(measure.fundamental(time, wave, F0, start, stop_step))
    source, output, gate_a, gate_b = (np.array(column) for column in columns)
    return ChainSteps(np.array(pin, float), measure.power_dbm(output, 50.0), source, output, gate_a, gate_b)


def sections(code, steps):
    """The model's drive and cells sections of this corner, from the chain's steps and the cells' own sweep."""
    # section two alone, stepped through the chain's own gate amplitudes and on past them
    # Its bias nodes then go through the same steps as in the chain, and their short-lived sag under each
    # step matches; a sweep in even steps of gate amplitude read up to 0.2 dB apart from the chain.
    targets = np.concatenate((abs(steps.gate_a), abs(steps.gate_a).max() * np.array(CELLS_BEYOND)))
    cells_a, cells_b, cells_out = cells_sweep(code, targets)

    # complex-baseband model of this corner
    drive = model.Section.from_phasors(steps.source, mean_gate(steps.gate_a, steps.gate_b), "drive",
                                       benchkit.CORNER)
    cells = model.Section.from_phasors(mean_gate(cells_a, cells_b), cells_out, "cells", benchkit.CORNER)
    return drive, cells


def mean_gate(gate_a, gate_b):
    """The cells' gate phasor: the mean of both cells' amplitudes, at cell A's phase."""
    return (abs(gate_a) + abs(gate_b)) / 2 * np.exp(1j * np.angle(gate_a))


def cells_sweep(code, gate_amplitudes):
    """Section two alone: the cells, drain routes and combiner, their gates fed through the interstage.

    An ideal differential current at the interstage's primary stands in for the driver, so that the gates
    see the secondaries' impedance at the harmonics as in the whole chain. The current of each step is set
    from the small-signal transimpedance to give the wanted gate amplitude. Returns the gate and output
    phasors of every step.
    """
    section = [line for line in benchkit.analog_body() if line.split()[0].lower() not in AHEAD_OF_INTERSTAGE]
    circuit = [*(line for line in benchkit.circuit(rf_off=False) if not line.startswith("Xdut ")),
               *section, ".option method=trap", "Rload rfout 0 50"]

    # transimpedance from the primary's current to gate A
    text = benchkit.run("cells_ac", [*circuit, "Iprimary dout_p dout_n dc 0 ac 1", ".control",
                                     *benchkit.set_code(code), f"ac lin 1 {F0} {F0}",
                                     "let transimpedance = mag(v(ga_p) - v(ga_n))",
                                     "print transimpedance", ".endc"])
    transimpedance = benchkit.value(text, "transimpedance")

    pwl, stop = envelope(np.asarray(gate_amplitudes) / transimpedance, CELLS_SETTLE)
    vectors = ["v(ga_p)", "v(ga_n)", "v(gb_p)", "v(gb_n)", "v(rfout)"]
    record = run_sweep("cells", [*circuit, f"Venv env 0 pwl({pwl})",
                                 f"Bprimary dout_p dout_n i = v(env) * sin(6.283185307 * {F0} * time)"],
                       code, vectors, [f"tran 5p {stop:.4e} 0 30p"])
    time = record["time"]
    gates = [record["v(ga_p)"] - record["v(ga_n)"], record["v(gb_p)"] - record["v(gb_n)"]]

    # measure each step over its last whole cycles
    gate_a, gate_b, output = [], [], []
    for index in range(len(gate_amplitudes)):
        start, stop_step = step_window(index, CELLS_SETTLE)
        gate_a.append(measure.fundamental(time, gates[0], F0, start, stop_step))
        gate_b.append(measure.fundamental(time, gates[1], F0, start, stop_step))
        output.append(measure.fundamental(time, record["v(rfout)"], F0, start, stop_step))
    return np.array(gate_a), np.array(gate_b), np.array(output)


def run_sweep(name, circuit, code, vectors, transient):
    """Run one stepped transient at the code and read back its record."""
    benchkit.run(name, [*circuit, ".control", *benchkit.set_code(code), f"save {' '.join(vectors)}", *transient,
                        "set wr_singlescale", "set wr_vecnames", f"wrdata {name}_sweep.txt {' '.join(vectors)}",
                        ".endc"])
    return measure.read_wrdata(benchkit.RUN_DIR / f"{name}_sweep.txt", vectors)


def average(time, wave, inside):
    """Time average of a wave over the samples of a step."""
    span = time[inside]
    return np.trapezoid(wave[inside], span) / (span[-1] - span[0])


def em_ratio(path_file, routes, supply):
    """The largest ratio of a drawn path's average current to its limit, and that path's name.

    Each path of the layout's file takes a fraction of one simulated current: a side (the largest drain route
    current), a cell (the larger sum of a cell's two routes), both cells, or the VDD_PA supply. Currents are
    in A and their signs are ignored; limits are in mA.
    """
    try:
        paths = json.loads(Path(path_file).read_text())["paths"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"pa bench: no current paths in {path_file} ({error})")
    if not isinstance(paths, list) or not paths:
        sys.exit(f"pa bench: no current paths in {path_file}")

    # Paths in parallel each take the whole current of their kind, as the file gives it, because no
    # resistance extraction splits it.
    sides = {side: abs(float(routes[side])) for side in ROUTES}
    currents = {"side": max(sides.values()),
                "cell": max(sides["ap"] + sides["an"], sides["bp"] + sides["bn"]),
                "cells": sum(sides.values()),
                "supply": abs(float(supply))}
    if not all(math.isfinite(value) for value in currents.values()):
        sys.exit(f"pa bench: unusable currents for em_ratio: {currents}")

    # judge each path on its width or its cuts
    worst = None
    for entry in paths:
        try:
            name, of, fraction = str(entry["name"]), str(entry["of"]), float(entry["fraction"])
            sizes = [key for key in EM_LIMIT_KEYS if key in entry]
            size = float(entry[sizes[0]]) if len(sizes) == 1 else math.nan
            limit = float(entry[EM_LIMIT_KEYS[sizes[0]]]) if len(sizes) == 1 else math.nan
        except (KeyError, TypeError, ValueError):
            sys.exit(f"pa bench: unreadable current path in {path_file}: {entry}")
        if of not in currents or not 0 < fraction <= 1 or not size > 0 or not limit > 0:
            sys.exit(f"pa bench: unreadable current path in {path_file}: {entry}")
        ratio = currents[of] * 1e3 * fraction / (size * limit)
        if worst is None or ratio > worst[0]:
            worst = (ratio, f"{name} ({entry.get('layer', '?')})")
    return worst


def step_at(time, pin, level):
    """Samples of the whole step at or just above a drive level; the sweep must reach it."""
    index = int(np.searchsorted(pin, level - 1e-9))
    if index >= len(pin):
        sys.exit(f"the sweep ends at {pin[-1]:+.1f} dBm of drive, below {level:+.2f} dBm")
    start = step_start(index)
    return (time >= start) & (time <= start + STEP)


if __name__ == "__main__":
    main()

"""Ruggedness into a mismatched load"""

import argparse
import os
import sys
from collections import namedtuple

import numpy as np

import benchkit
import pa
from duitap import measure, model

F0 = pa.F0
Z0 = 50.0
VSWR = 3.0
PHASES_DEG = list(range(0, 360, 45))

# ramp each load's drive up, then measure over the last whole cycles
RAMP = 2e-9
STOP = 30e-9
WINDOW_PERIODS = 17
HARMONICS = 7

Load = namedtuple("Load", ["resistance", "inductance", "capacitance"])


def reflection(load, f0=F0, z0=Z0):
    """Reflection coefficient at f0 of a resistor to ground in parallel with an inductor or capacitor."""
    if not load.resistance > 0:
        raise measure.MeasureError(f"load resistance must be positive, got {load.resistance}")
    omega = 2 * np.pi * f0
    admittance = 1 / load.resistance + 1j * omega * (load.capacitance or 0)
    if load.inductance:
        admittance += 1 / (1j * omega * load.inductance)
    impedance = 1 / admittance
    return (impedance - z0) / (impedance + z0)


def load_for(gamma, f0=F0, z0=Z0):
    """The parallel resistor and inductor (or capacitor) that reflect gamma at f0.

    The resistor goes to ground in every case, so RFOUT keeps a DC path.
    """
    if not abs(gamma) < 1:
        raise measure.MeasureError(f"|gamma| must be below 1, got {abs(gamma):.4g}")
    admittance = (1 - gamma) / (1 + gamma) / z0
    omega = 2 * np.pi * f0
    susceptance = admittance.imag
    if abs(susceptance) < 1e-9 * admittance.real:
        return Load(1 / admittance.real, None, None)
    if susceptance < 0:
        return Load(1 / admittance.real, -1 / (omega * susceptance), None)
    return Load(1 / admittance.real, None, susceptance / omega)


def load_lines(load):
    lines = [f"Rload rfout 0 {load.resistance:.6e}"]
    if load.inductance:
        lines.append(f"Lload rfout 0 {load.inductance:.6e}")
    if load.capacitance:
        lines.append(f"Cload rfout 0 {load.capacitance:.6e}")
    return lines


def describe(load):
    reactance = (f"{load.inductance * 1e9:.3f} nH" if load.inductance
                 else f"{load.capacitance * 1e12:.3f} pF" if load.capacitance else "nothing")
    return f"{load.resistance:.2f} ohm || {reactance}"


def peak_voltage(record, pairs, inside):
    """Largest voltage across any of the terminal pairs over the samples inside; "0" is ground."""
    if not np.any(inside):
        raise measure.MeasureError("no samples inside the measuring window")
    peak = 0.0
    for pair in pairs:
        waves = []
        for name in pair:
            if name == "0":
                waves.append(0.0)
                continue
            if pa.node(name) not in record:
                raise measure.MeasureError(f"the record lacks {pa.node(name)}")
            wave = np.asarray(record[pa.node(name)], float)[inside]
            if not np.all(np.isfinite(wave)):
                raise measure.MeasureError(f"{pa.node(name)} has a value that is not finite")
            waves.append(wave)
        peak = max(peak, float(np.max(np.abs(waves[0] - waves[1]))))
    return peak


def worst(by_phase):
    """The phase with the largest value, and that value."""
    if not by_phase:
        raise measure.MeasureError("no phases to choose from")
    for phase, value in by_phase.items():
        if not np.isfinite(value):
            raise measure.MeasureError(f"the figure at {phase} degrees is not finite")
    phase = max(by_phase, key=by_phase.get)
    return phase, by_phase[phase]


def p1db_input(code):
    """Available input power at P1dB into 50 ohm, from the pa bench's stepped sweep."""
    circuit, stop = pa.stepped_circuit()
    record = pa.run_sweep("sweep", circuit, code, ["v(rfout)"], pa.sweep_control(stop, pa.P1DB_MARGIN_DB))
    time = record["time"]

    # measure each step that the sweep reached
    pin, pout = [], []
    for index, level in enumerate(pa.LEVELS_DBM):
        start, stop_step = pa.step_window(index)
        if stop_step > time[-1]:
            break
        pin.append(level)
        pout.append(measure.power_dbm(measure.fundamental(time, record["v(rfout)"], F0, start, stop_step), Z0))
        print(f"sweep {level:+.0f} dBm: pout {pout[-1]:.2f} dBm", file=sys.stderr)
    return measure.p1db(pin, pout, pa.SMALL_SIGNAL_POINTS)


def phase_run(code, drive_dbm, phase):
    """One transient into the load of this phase; returns its figures."""
    gamma = (VSWR - 1) / (VSWR + 1) * np.exp(1j * np.radians(phase))
    load = load_for(gamma)
    amplitude = float(model.source_v(drive_dbm))
    nodes = sorted({name for pairs in pa.PAIRS.values() for pair in pairs for name in pair} - {"0"})
    vectors = ["v(rfout)", "i(vpa)", "i(vdd)", *(pa.node(name) for name in nodes)]
    circuit = [*benchkit.circuit(rf_off=False), ".option method=trap",
               f"Venv env 0 pwl(0 0 {RAMP:.4e} {amplitude:.6e})",
               f"Brf rf_src 0 v = v(env) * sin(6.283185307 * {F0} * time)",
               "Rsrc rf_src rfin 50",
               *load_lines(load)]
    record = pa.run_sweep(f"phase_{phase}", circuit, code, vectors, [f"tran 5p {STOP:.4e} 0 30p"])
    time = record["time"]

    # measure over the last whole cycles
    start = STOP - WINDOW_PERIODS / F0
    if time[-1] < STOP * (1 - 1e-9):
        raise measure.MeasureError(f"the transient at {phase} degrees ended at {time[-1]:.4g} s")
    inside = (time >= start) & (time <= STOP)
    figures = {kind: peak_voltage(record, pairs, inside) for kind, pairs in pa.PAIRS.items()}
    figures["residual"] = measure.harmonic_residual_db(time, record["v(rfout)"], F0, start, STOP, HARMONICS)

    # log the delivered power and the supply
    output = measure.fundamental(time, record["v(rfout)"], F0, start, STOP)
    delivered = abs(output) ** 2 / 2 / load.resistance
    supply = -(record["i(vpa)"] * benchkit.VDD_PA + record["i(vdd)"] * benchkit.VDD)
    pdc = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    print(f"phase {phase:3d} deg, gamma {gamma.real:+.3f}{gamma.imag:+.3f}j, {describe(load)}: "
          f"pout {10 * np.log10(delivered / 1e-3):.2f} dBm, pdc {pdc * 1e3:.1f} mW, "
          f"lv cell {figures['lv_cell']:.3f} V, lv driver {figures['lv_driver']:.3f} V, "
          f"hv {figures['hv']:.3f} V, residual {figures['residual']:.1f} dB", file=sys.stderr)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--overdrive-db", type=float, default=os.environ.get("RUGGED_OVERDRIVE_DB", "0"),
                        help="drive this far above the P1dB input (default $RUGGED_OVERDRIVE_DB or 0)")
    options = parser.parse_args()
    if not np.isfinite(options.overdrive_db):
        parser.error(f"overdrive {options.overdrive_db} is not finite")

    try:
        code = benchkit.trim()

        # find the P1dB input into 50 ohm
        compression = p1db_input(code)
        drive_dbm = compression.pin_dbm + options.overdrive_db
        print(f"P1dB {compression.pout_dbm:.2f} dBm at {compression.pin_dbm:.2f} dBm in; "
              f"each load is driven at {drive_dbm:.2f} dBm", file=sys.stderr)

        # run each phase of the load
        by_phase = {phase: phase_run(code, drive_dbm, phase) for phase in PHASES_DEG}
        figures = {kind: worst({phase: run[kind] for phase, run in by_phase.items()})
                   for kind in ("lv_cell", "lv_driver", "hv", "residual")}
    except measure.MeasureError as error:
        sys.exit(f"rugged: {error}")

    lv = max(figures["lv_cell"], figures["lv_driver"], key=lambda found: found[1])
    print(f"p1db_dbm = {compression.pout_dbm:.4f}")
    print(f"p1db_in_dbm = {compression.pin_dbm:.4f}")
    print(f"overdrive_db = {options.overdrive_db:.4f}")
    print(f"drive_dbm = {drive_dbm:.4f}")
    print(f"code = {code}")
    for name, (phase, value) in (("lv", lv), ("lv_cell", figures["lv_cell"]),
                                 ("lv_driver", figures["lv_driver"]), ("hv", figures["hv"])):
        print(f"rugged_{name}_v = {value:.4f}")
        print(f"rugged_{name}_phase_deg = {phase}")
    phase, value = figures["residual"]
    print(f"rugged_residual_db = {value:.2f}")
    print(f"rugged_residual_phase_deg = {phase}")


if __name__ == "__main__":
    main()

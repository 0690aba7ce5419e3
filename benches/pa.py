"""Power sweep of the RF chain"""

import sys

import numpy as np

import benchkit
from duitap import measure

F0 = 1.732e9
# 3 ns settles the matching networks; the window holds four whole cycles
SETTLE = 3e-9
WINDOW = 2.31e-9
STEP = SETTLE + WINDOW
LEVELS_DBM = [-27, -24, -21, -16, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
SMALL_SIGNAL_POINTS = 3
OVERDRIVE_DB = 3

# the sweep stops this far above the first step whose peak-to-peak gain is 1 dB down
STOP_MARGIN_DB = OVERDRIVE_DB + 1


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


def envelope():
    """Open-circuit peak amplitude of the source, a level a step, with short ramps between steps."""
    points, time = ["0 0"], 2e-9
    for level in LEVELS_DBM:
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        points += [f"{time:.4e} {amplitude:.6e}", f"{time + STEP - 0.2e-9:.4e} {amplitude:.6e}"]
        time += STEP
    return " ".join(points), time


def node(name):
    return "0" if name == "0" else f"v(xdut.{name})"


def step_window(index):
    stop = 2e-9 + (index + 1) * STEP - 0.2e-9
    return stop - WINDOW, stop


def sweep_control(stop):
    """The transient, paused after each step, ended once the drive is STOP_MARGIN_DB past compression.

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
                      f"if {level} >= compressed + {STOP_MARGIN_DB}", "let running = 0", "end"]
        lines.append("end")
    return lines


def main():
    code = benchkit.trim()
    pwl, stop = envelope()
    nodes = sorted({name for pairs in PAIRS.values() for pair in pairs for name in pair} - {"0"})
    vectors = ["v(rfout)", "i(vpa)", "i(vdd)", *(node(name) for name in nodes)]
    body = [*benchkit.circuit(rf_off=False),
            # Gear's damping took 0.18 dB off the small-signal gain at reltol 1e-4. The trapezoidal rule at 1e-4
            # lands within 0.03 dB of P1dB converged (gear at 2e-5 and trap at 5e-5 agree to 0.003 dB).
            ".option method=trap",
            f"Venv env 0 pwl({pwl})",
            f"Brf rf_src 0 v = v(env) * sin(6.283185307 * {F0} * time)",
            "Rsrc rf_src rfin 50",
            "Rload rfout 0 50",
            ".control",
            *benchkit.set_code(code),
            f"save {' '.join(vectors)}",
            *sweep_control(stop),
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata pa_sweep.txt {' '.join(vectors)}",
            ".endc"]
    benchkit.run("pa", body)
    record = measure.read_wrdata(benchkit.RUN_DIR / "pa_sweep.txt", vectors)
    time = record["time"]

    # measure each step over its last whole cycles
    supply = -(record["i(vpa)"] * benchkit.VDD_PA + record["i(vdd)"] * benchkit.VDD)
    gates = [record[node("ga_p")] - record[node("ga_n")], record[node("gb_p")] - record[node("gb_n")]]
    pin, pout, pdc, gate_swing = [], [], [], []
    for index, level in enumerate(LEVELS_DBM):
        start, stop_step = step_window(index)
        if stop_step > time[-1]:
            break
        phasor = measure.fundamental(time, record["v(rfout)"], F0, start, stop_step)
        inside = (time >= start) & (time <= stop_step)
        pdc.append(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        pin.append(level)
        pout.append(measure.power_dbm(phasor, 50.0))
        gate_swing.append(np.mean([abs(measure.fundamental(time, gate, F0, start, stop_step)) for gate in gates]))
        print(f"step {level:+.0f} dBm: pout {pout[-1]:.2f} dBm, pdc {pdc[-1] * 1e3:.1f} mW, "
              f"cell gates {gate_swing[-1]:.3f} V", file=sys.stderr)

    pin, pout, pdc, gate_swing = np.array(pin, float), np.array(pout), np.array(pdc), np.array(gate_swing)
    compression = measure.p1db(pin, pout, SMALL_SIGNAL_POINTS)
    pae = measure.pae_pct(1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10), pdc)
    print(f"p1db_dbm = {compression.pout_dbm:.4f}")
    print(f"p1db_in_dbm = {compression.pin_dbm:.4f}")
    print(f"small_signal_gain_db = {compression.small_signal_gain_db:.4f}")
    print(f"pae_p1db_pct = {measure.value_at(pin, pae, compression.pin_dbm):.4f}")
    print(f"gain_bo10_db = {measure.gain_at_backoff(pin, pout, compression.pout_dbm, 10):.4f}")
    print(f"code = {code}")

    # split the compression at P1dB between the drive chain and the cells
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    stages = {"drive": 20 * np.log10(gate_swing / source), "cell": pout - 20 * np.log10(gate_swing)}
    for stage, gain in stages.items():
        gain = gain - gain[:SMALL_SIGNAL_POINTS].mean()
        print(f"{stage}_compression_db = {measure.value_at(pin, gain, compression.pin_dbm):.4f}")

    # peak device voltages over the step at or just above P1dB, and OVERDRIVE_DB further
    for suffix, level in (("", compression.pin_dbm), (f"_{OVERDRIVE_DB}db", compression.pin_dbm + OVERDRIVE_DB)):
        inside = step_at(time, pin, level)
        for name, pairs in PAIRS.items():
            peak = max(np.max(np.abs(record[node(a)][inside] - (0 if b == "0" else record[node(b)][inside])))
                       for a, b in pairs)
            print(f"vpk_{name}{suffix}_v = {peak:.4f}")
        swing = record[node("dout_p")][inside]
        print(f"driver_swing{suffix}_v = {np.max(np.abs(swing - np.mean(swing))):.4f}")


def step_at(time, pin, level):
    """Samples of the whole step at or just above a drive level; the sweep must reach it."""
    index = int(np.searchsorted(pin, level - 1e-9))
    if index >= len(pin):
        sys.exit(f"the sweep ends at {pin[-1]:+.1f} dBm of drive, below {level:+.2f} dBm")
    start = 2e-9 + index * STEP
    return (time >= start) & (time <= start + STEP)


if __name__ == "__main__":
    main()

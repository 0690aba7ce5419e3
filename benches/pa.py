"""Power sweep: P1dB, PAE at P1dB, gain at 10 dB back-off and peak device voltages."""

import sys

import numpy as np

import benchkit
from duitap import measure

F0 = 1.732e9
SETTLE = 6e-9
WINDOW = 4e-9
STEP = SETTLE + WINDOW
LEVELS_DBM = [-24, -21, -18, -15, -12, -10, -8, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4]

LV_PAIRS = {  # lv devices: cell common-source sides and driver sides, any two terminals
    "cell": [("ga_p", "0"), ("xcore.xa.m_p", "0"), ("ga_p", "xcore.xa.m_p"),
             ("ga_n", "0"), ("xcore.xa.m_n", "0"), ("ga_n", "xcore.xa.m_n"),
             ("gb_p", "0"), ("xcore.xb.m_p", "0"), ("gb_p", "xcore.xb.m_p"),
             ("gb_n", "0"), ("xcore.xb.m_n", "0"), ("gb_n", "xcore.xb.m_n")],
    "driver": [("dout_p", "0"), ("gin_p", "0"), ("dout_p", "gin_p"),
               ("dout_n", "0"), ("gin_n", "0"), ("dout_n", "gin_n")],
}
HV_PAIRS = [("da_p", "xcore.xa.m_p"), ("da_p", "xcore.vcas"), ("xcore.vcas", "xcore.xa.m_p"), ("da_p", "0"),
            ("da_n", "xcore.xa.m_n"), ("da_n", "xcore.vcas"), ("xcore.vcas", "xcore.xa.m_n"), ("da_n", "0"),
            ("db_p", "xcore.xb.m_p"), ("db_p", "xcore.vcas"), ("xcore.vcas", "xcore.xb.m_p"), ("db_p", "0"),
            ("db_n", "xcore.xb.m_n"), ("db_n", "xcore.vcas"), ("xcore.vcas", "xcore.xb.m_n"), ("db_n", "0")]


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


def main():
    code = benchkit.trim()
    pwl, stop = envelope()
    nodes = sorted({name for pairs in (*LV_PAIRS.values(), HV_PAIRS) for pair in pairs for name in pair} - {"0"})
    vectors = ["v(rfout)", "i(vpa)", "i(vdd)", *(node(name) for name in nodes)]
    body = [*benchkit.circuit(rf_off=False),
            f"Venv env 0 pwl({pwl})",
            f"Brf rf_src 0 v = v(env) * sin(6.283185307 * {F0} * time)",
            "Rsrc rf_src rfin 50",
            "Rload rfout 0 50",
            ".control",
            *benchkit.set_code(code),
            f"save {' '.join(vectors)}",
            f"tran 5p {stop:.4e} 0 30p",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata pa_sweep.txt {' '.join(vectors)}",
            ".endc"]
    benchkit.run("pa", body)
    record = measure.read_wrdata(benchkit.RUN_DIR / "pa_sweep.txt", vectors)
    time = record["time"]

    # measure each step over its last whole cycles
    supply = -(record["i(vpa)"] * benchkit.VDD_PA + record["i(vdd)"] * benchkit.VDD)
    pin, pout, pdc = [], [], []
    for index, level in enumerate(LEVELS_DBM):
        stop_step = 2e-9 + (index + 1) * STEP - 0.2e-9
        start = stop_step - WINDOW
        phasor = measure.fundamental(time, record["v(rfout)"], F0, start, stop_step)
        inside = (time >= start) & (time <= stop_step)
        pdc.append(np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        pin.append(level)
        pout.append(measure.power_dbm(phasor, 50.0))
        print(f"step {level:+.0f} dBm: pout {pout[-1]:.2f} dBm, pdc {pdc[-1] * 1e3:.1f} mW", file=sys.stderr)

    pin, pout, pdc = np.array(pin, float), np.array(pout), np.array(pdc)
    compression = measure.p1db(pin, pout)
    pae = measure.pae_pct(1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10), pdc)
    print(f"p1db_dbm = {compression.pout_dbm:.4f}")
    print(f"p1db_in_dbm = {compression.pin_dbm:.4f}")
    print(f"small_signal_gain_db = {compression.small_signal_gain_db:.4f}")
    print(f"pae_p1db_pct = {measure.value_at(pin, pae, compression.pin_dbm):.4f}")
    print(f"gain_bo10_db = {measure.gain_at_backoff(pin, pout, compression.pout_dbm, 10):.4f}")
    print(f"code = {code}")

    # peak device voltages over the step at or just above P1dB
    index = int(np.searchsorted(pin, compression.pin_dbm))
    index = min(index, len(LEVELS_DBM) - 1)
    start = 2e-9 + index * STEP
    inside = (time >= start) & (time <= start + STEP)

    def peak(pairs):
        return max(np.max(np.abs(record[node(a)][inside] - (0 if b == "0" else record[node(b)][inside]))) for a, b in pairs)

    print(f"vpk_lv_cell_v = {peak(LV_PAIRS['cell']):.4f}")
    print(f"vpk_lv_driver_v = {peak(LV_PAIRS['driver']):.4f}")
    print(f"vpk_hv_v = {peak(HV_PAIRS):.4f}")
    swing = record[node("dout_p")][inside]
    print(f"driver_swing_v = {np.max(np.abs(swing - np.mean(swing))):.4f}")


if __name__ == "__main__":
    main()

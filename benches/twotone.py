"""Two-tone test of the RF chain against the model"""

import resource
import sys

import numpy as np

import benchkit
import pa
from duitap import measure, model

F0 = pa.F0
SPACING = 10e6
TONES = (F0 - SPACING / 2, F0 + SPACING / 2)

# tones and products up to the seventh order, fitted together (IM3 at indices 2 and 5)
FAMILY = F0 + SPACING * (np.arange(-4, 4) + 0.5)
BEAT = 1 / SPACING
PERIODS = 2

# Settle time and step, from runs to 600 ns and down to 5 ps at tt and ss_hot. Over two beat periods
# IM3 moved by at most 0.02 dB for any start from 25 to 100 ns, and 20 ps at reltol 1e-3 came within
# 0.1 dB of 5 ps and 10 ps at both corners. Keep the steps even: where the truncation-error control
# shortened them with the envelope (reltol 1e-4, up to 30 ps), the trapezoidal rule's small gain error
# followed the envelope and IM3 read 1.3 dB high. At reltol 1e-3 the steps stay at the maximum.
SETTLE = 25e-9
MAX_STEP = 20e-12
OPTIONS = "reltol=1e-3"


def two_tone_circuit(tone_v):
    """The whole chain between 50 ohm ports, fed two tones of open-circuit amplitude tone_v each.

    The upper tone is inverted, so the envelope starts from a null and rises over a quarter of the
    beat period, with no step at the operating point.
    """
    return [*benchkit.circuit(rf_off=False),
            f".option method=trap {OPTIONS}",
            f"Brf rf_src 0 v = {tone_v:.6e} * (sin(6.283185307 * {TONES[0]} * time)"
            f" - sin(6.283185307 * {TONES[1]} * time))",
            "Rsrc rf_src rfin 50",
            "Rload rfout 0 50"]


def products(time, output, start, stop):
    """Tone and third-order product phasors over [start, stop], lower then upper, and the IM3 in dBc.

    IM3 is the larger product against the weaker tone, as the model takes it.
    """
    phasors = measure.lines(time, output, FAMILY, start, stop)
    tones, third = phasors[[3, 4]], phasors[[2, 5]]
    return tones, third, float(20 * np.log10(np.abs(third).max() / np.abs(tones).min()))


def main():
    code = benchkit.trim()

    # sweep the model's tables as the pa bench does
    steps = pa.chain_steps(pa.chain_sweep("chain", code, pa.P1DB_MARGIN_DB))
    drive, cells = pa.sections(code, steps)
    chain = model.Chain(drive, cells)
    p1db = chain.p1db().pout_dbm
    predicted = chain.im3(model.BACKOFF_DB, p1db)
    tone_v = float(model.source_v(predicted.tone_in_dbm))
    print(f"model: p1db {p1db:.2f} dBm, tones {predicted.tone_in_dbm:.2f} dBm each in, "
          f"{predicted.output_dbm:.2f} dBm both out, im3 {predicted.im3_dbc:.2f} dBc", file=sys.stderr)

    # run both tones through the chain, settle, then two whole beat periods
    stop = SETTLE + PERIODS * BEAT
    record = pa.run_sweep("twotone", two_tone_circuit(tone_v), code, ["v(rfout)"],
                          [f"tran 5p {stop:.4e} 0 {MAX_STEP:.3e}"])
    time, output = record["time"], record["v(rfout)"]
    if time[-1] < stop * (1 - 1e-9):
        sys.exit(f"twotone bench: the transient ended at {time[-1]:.4g} s of {stop:.4g} s")
    steps_inside = np.diff(time[time >= SETTLE])
    print(f"steps: {np.mean(steps_inside < 0.99 * MAX_STEP) * 100:.1f}% shorter than {MAX_STEP * 1e12:.0f} ps "
          f"in the window", file=sys.stderr)

    # measure both periods together and each alone
    tones, third, im3 = products(time, output, SETTLE, stop)
    by_period = [products(time, output, SETTLE + index * BEAT, SETTLE + (index + 1) * BEAT)[2]
                 for index in range(PERIODS)]
    for name, phasors in (("tones", tones), ("products", third)):
        print(f"{name}: " + ", ".join(f"{measure.power_dbm(phasor, 50.0):.3f}" for phasor in phasors)
              + " dBm, lower and upper", file=sys.stderr)

    print(f"im3_dbc = {im3:.4f}")
    print(f"model_im3_dbc = {predicted.im3_dbc:.4f}")
    print(f"model_im3_err_db = {abs(im3 - predicted.im3_dbc):.4f}")
    for index, value in enumerate(by_period, start=1):
        print(f"im3_period{index}_dbc = {value:.4f}")
    print(f"tone_in_dbm = {predicted.tone_in_dbm:.4f}")
    print(f"tone_out_dbm = {measure.power_dbm(np.abs(tones).min(), 50.0):.4f}")
    print(f"model_tone_out_dbm = {predicted.tone_out_dbm:.4f}")
    print(f"code = {code}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"twotone: {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f} CPU-seconds", file=sys.stderr)


if __name__ == "__main__":
    main()

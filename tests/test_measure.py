"""Bench measurement tests"""

from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from duitap import measure
from duitap.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "measure"
F0 = 1.732e9
R = 50.0


@pytest.fixture(scope="module")
def cases():
    CASES.mkdir(parents=True, exist_ok=True)
    return CASES


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def write_wrdata(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = ["".join(f" {name:<15}" for name in names) + "\n"]
    lines += ["".join(f" {value: .8e} " for value in row) + "\n" for row in rows]
    path.write_text("".join(lines))
    return path


def write_s2p(path, f, s):
    """Write a two-port in the layout of ngspice wrs2p (RI, 50 ohm)."""
    lines = ["! Two-port written by the measurement tests\n", "# Hz S RI R 50\n"]
    for frequency, matrix in zip(f, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{frequency: e}"] + [f"{part: e}" for v in values for part in (v.real, v.imag)]
        lines.append(" " + "  ".join(fields) + "  \n")
    path.write_text("".join(lines))
    return path


def sweep_record(f0=F0, periods=12, seed=11):
    """Non-uniform time points like an ngspice transient, seeded."""
    rng = np.random.default_rng(seed)
    period = 1 / f0
    steps = rng.uniform(period / 60, period / 20, size=int(periods * 60))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= periods * period]


# Drive sweep

def test_p1db_of_tanh_compressor():
    gain_voltage = 10.0
    amplitude = 4.3

    # Solve tanh(x) / x = -1 dB for the expected compression point
    x_1db = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 1e-3, 5)
    vin_1db = x_1db * amplitude / gain_voltage
    pin_expected = dbm(vin_1db**2 / (2 * R))
    pout_expected = dbm((amplitude * np.tanh(x_1db)) ** 2 / (2 * R))
    print(f"expected P1dB {pout_expected:.3f} dBm out at {pin_expected:.3f} dBm in")

    # Sweep the drive in 1 dB steps not aligned with P1dB
    pin = np.arange(-30.0, 6.0, 1.0) + 0.37
    vin = np.sqrt(2 * R * 1e-3 * 10 ** (pin / 10))
    vout = amplitude * np.tanh(gain_voltage * vin / amplitude)
    pout = dbm(vout**2 / (2 * R))

    result = measure.p1db(pin, pout)
    assert abs(result.pout_dbm - pout_expected) < 0.05
    assert abs(result.pin_dbm - pin_expected) < 0.05
    assert abs(result.small_signal_gain_db - 20.0) < 0.01


def test_p1db_against_small_signal_gain():
    pin = np.arange(-20.0, 0.0, 1.0)
    gain = np.full(pin.shape, 20.0)

    # Expand by 0.6 dB, fall through 19 dB, recover and fall again
    gain[8:] = [20.3, 20.6, 20.4, 19.6, 18.6, 19.5, 18.0, 17.0, 16.0, 15.0, 14.0, 13.0]
    result = measure.p1db(pin, pin + gain)

    # Gain 19.6 at -9 dBm and 18.6 at -8 dBm reaches 19 at -8.4 dBm
    assert result.small_signal_gain_db == pytest.approx(20.0)
    assert result.pin_dbm == pytest.approx(-8.4)
    assert result.pout_dbm == pytest.approx(-8.4 + 19.0)


@pytest.mark.parametrize("order", ["reversed", "negated"])
def test_p1db_rejects_swapped_sweep(order):
    pin = np.arange(-20.0, 5.0, 1.0)
    pout = pin + 20 - 0.05 * np.maximum(pin + 10, 0) ** 2
    if order == "reversed":
        pin, pout = pin[::-1], pout[::-1]
    else:
        pin = -pin
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.p1db(pin, pout)


def test_p1db_rejects_bad_sweeps():
    pin = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(MeasureError, match="never compresses.*least gain 19.500"):
        measure.p1db(pin, pin + 20 - 0.5 * (pin > -3))
    with pytest.raises(MeasureError, match="input and"):
        measure.p1db(pin, pin[:-1] + 20)
    with pytest.raises(MeasureError, match="at least 5"):
        measure.p1db(pin[:4], pin[:4] + 20)
    with pytest.raises(MeasureError, match="not finite"):
        measure.p1db(pin, np.where(pin == -5, np.nan, pin + 20))


def test_gain_at_backoff():
    # Gain rises 0.1 dB per dB of drive, so pout = 1.1 pin + 21
    pin = np.arange(-30.0, 0.0, 1.0)
    pout = 1.1 * pin + 21

    # Output 7.5 dBm is reached at pin = (7.5 - 21) / 1.1 = -12.2727 dBm
    gain = measure.gain_at_backoff(pin, pout, p1db_out_dbm=17.5)
    assert gain == pytest.approx(7.5 + 13.5 / 1.1, abs=1e-9)

    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_at_backoff(pin, pout, p1db_out_dbm=17.5, backoff_db=-10)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.gain_at_backoff(pin[::-1], pout[::-1], p1db_out_dbm=17.5)


# Time records

def test_fundamental_on_non_uniform_record():
    period = 1 / F0
    t = sweep_record()
    omega = 2 * np.pi * F0
    v = (0.9 + 1.3 * np.cos(omega * t + 0.7) + 0.4 * np.cos(2 * omega * t - 1.1)
         + 0.2 * np.cos(3 * omega * t + 2.0) + 0.05 * np.cos(5 * omega * t))

    phasor = measure.fundamental(t, v, F0, 2.3 * period, 11.6 * period)
    print(f"phasor {abs(phasor):.6f} at {np.angle(phasor):.6f} rad")
    assert abs(abs(phasor) - 1.3) / 1.3 < 1e-3
    assert abs(np.angle(phasor) - 0.7) < 1e-3


def test_fundamental_of_sine_lags_cosine():
    t = sweep_record(seed=3)
    phasor = measure.fundamental(t, 0.5 * np.sin(2 * np.pi * F0 * t), F0, 0.0, t[-1])
    assert abs(phasor - (-0.5j)) < 1e-3 * 0.5


def test_fundamental_rejects_bad_windows():
    period = 1 / F0
    t = sweep_record()
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="less than one period"):
        measure.fundamental(t, v, F0, 2 * period, 2.9 * period)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.fundamental(t, v, F0, 5 * period, 20 * period)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.fundamental(t, v, F0, -1 * period, 5 * period)

    coarse = np.linspace(0, 12 * period, 12 * 5 + 1)
    with pytest.raises(MeasureError, match="exceeds 1/8 of the period"):
        measure.fundamental(coarse, np.cos(2 * np.pi * F0 * coarse), F0, 0, coarse[-1])


def test_lines_of_two_tones_and_their_products():
    spacing = 10e6
    frequencies = F0 + spacing * np.array([-1.5, -0.5, 0.5, 1.5])
    amplitudes = np.array([0.02, 1.0, 0.9, 0.03])
    phases = np.array([0.3, -1.2, 2.1, -0.4])
    rng = np.random.default_rng(7)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-11, 3e-11, size=16000))))
    v = 0.2 + sum(a * np.cos(2 * np.pi * f * t + p) for a, f, p in zip(amplitudes, frequencies, phases))
    v += 0.1 * np.cos(2 * np.pi * 2 * F0 * t)

    # a whole beat period, then two, starting off the record's points
    for start, stop in ((13.3e-9, 113.3e-9), (40.1e-9, 240.1e-9)):
        phasors = measure.lines(t, v, frequencies, start, stop)
        print(f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns: {np.abs(phasors)}")
        assert np.all(np.abs(np.abs(phasors) - amplitudes) < 3e-4 * amplitudes.max())
        assert np.all(np.abs(np.angle(phasors) - phases) < 0.02)


def test_lines_reject_bad_windows():
    t = sweep_record()
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.lines(t, v, [F0], 0, 2 * t[-1])
    with pytest.raises(MeasureError, match="bad window"):
        measure.lines(t, v, [F0], t[-1] / 2, t[-1] / 4)
    with pytest.raises(MeasureError, match="positive"):
        measure.lines(t, v, [F0, -F0], 0, t[-1])
    with pytest.raises(MeasureError, match="exceeds 1/8 of the period"):
        measure.lines(t, v, [4 * F0], 0, t[-1])


def test_harmonic_residual_of_a_known_spur():
    period = 1 / F0
    t = sweep_record(periods=22, seed=5)
    omega = 2 * np.pi * F0
    harmonics = (0.3 + 1.3 * np.cos(omega * t + 0.7) + 0.4 * np.cos(2 * omega * t - 1.1)
                 + 0.2 * np.cos(3 * omega * t + 2.0))

    # Twenty periods, so a line at 1.25 f0 falls on a bin of its own
    spur = 0.13 * np.cos(1.25 * omega * t + 0.3)
    clean = measure.harmonic_residual_db(t, harmonics, F0, 1.5 * period, 21.5 * period, 7)
    found = measure.harmonic_residual_db(t, harmonics + spur, F0, 1.5 * period, 21.5 * period, 7)
    print(f"residual {clean:.1f} dB clean, {found:.3f} dB with the spur")
    assert clean < -60
    assert found == pytest.approx(20 * np.log10(0.13 / 1.3), abs=0.05)


def test_harmonic_residual_keeps_harmonics_past_the_count():
    period = 1 / F0
    t = sweep_record(periods=12, seed=7)
    omega = 2 * np.pi * F0
    v = np.cos(omega * t) + 0.2 * np.cos(4 * omega * t)

    # 0.2 of the fundamental's amplitude is -13.98 dB
    assert measure.harmonic_residual_db(t, v, F0, period, 11 * period, 3) == pytest.approx(-13.98, abs=0.05)
    assert measure.harmonic_residual_db(t, v, F0, period, 11 * period, 4) < -60


def test_harmonic_residual_rejects_bad_records():
    period = 1 / F0
    t = sweep_record()
    v = np.cos(2 * np.pi * F0 * t)
    with pytest.raises(MeasureError, match="harmonics must be"):
        measure.harmonic_residual_db(t, v, F0, period, 11 * period, 0)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.harmonic_residual_db(t, np.full(len(t), 0.7), F0, period, 11 * period, 7)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.harmonic_residual_db(t, v, F0, 5 * period, 20 * period, 7)
    with pytest.raises(MeasureError, match="not finite"):
        measure.harmonic_residual_db(t, np.where(t > 5 * period, np.nan, v), F0, period, 11 * period, 7)
    with pytest.raises(MeasureError, match="same length"):
        measure.harmonic_residual_db(t, v[:-1], F0, period, 11 * period, 7)


# Power and efficiency

def test_pae_of_known_source_and_supply():
    period = 1 / F0
    t = sweep_record()
    omega = 2 * np.pi * F0
    v_out = 4.0 * np.cos(omega * t + 0.2) + 0.3 * np.cos(2 * omega * t)

    # A 4 V peak into 50 ohm is 160 mW, or 22.04 dBm
    phasor = measure.fundamental(t, v_out, F0, period, 11 * period)
    pout_w = 1e-3 * 10 ** (measure.power_dbm(phasor) / 10)
    assert measure.power_dbm(phasor) == pytest.approx(22.0412, abs=0.01)

    # A 0.5 V open-circuit peak behind 50 ohm is 0.625 mW available
    pin_w = measure.available_power_w(0.5)
    assert pin_w == pytest.approx(0.625e-3)

    # (160 - 0.625) mW over 1.8 V x 0.2 A is 44.27 %
    pae = measure.pae_pct(pout_w, pin_w, 1.8 * 0.2)
    print(f"PAE {pae:.3f} %")
    assert abs(pae - 44.27) < 0.1

    # 160 mW over 0.625 mW is a factor 256, or 24.08 dB
    assert measure.transducer_gain_db(pout_w, pin_w) == pytest.approx(24.08, abs=0.01)


def test_pae_rejects_bad_powers():
    with pytest.raises(MeasureError, match="DC power"):
        measure.pae_pct(0.1, 0.001, 0.0)
    with pytest.raises(MeasureError, match="DC power"):
        measure.pae_pct(0.1, 0.001, -0.3)
    with pytest.raises(MeasureError, match="not negative"):
        measure.pae_pct(-0.1, 0.001, 0.3)
    with pytest.raises(MeasureError, match="not negative"):
        measure.pae_pct(0.1, -0.001, 0.3)


def test_value_at():
    x = np.array([-10.0, -5.0, 0.0])
    y = np.array([2.0, 12.0, 32.0])
    assert measure.value_at(x, y, -7.5) == pytest.approx(7.0)
    assert measure.value_at(x, y, 0.0) == pytest.approx(32.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(x, y, 0.1)
    with pytest.raises(MeasureError, match="strictly increasing"):
        measure.value_at(x[::-1], y, -7.5)


# Stability

def attenuator(f, a):
    """Matched attenuator, S11 = S22 = 0 and S21 = S12 = a."""
    a = np.broadcast_to(np.asarray(a, float), np.shape(f))
    s = np.zeros((len(f), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    return skrf.Network(f=np.asarray(f), s=s, f_unit="Hz")


def test_rollett_of_matched_attenuator():
    # Delta = -a^2, so K = (1 + a^4) / (2 a^2) = 2.125 and mu = 1 / a^2 = 4 for a = 0.5
    network = attenuator([1e9, 2e9], 0.5)
    k, mu = measure.rollett(network)
    np.testing.assert_allclose(k, 2.125, rtol=1e-12)
    np.testing.assert_allclose(mu, 4.0, rtol=1e-12)

    k, mu = measure.rollett(network.s, network.f)
    np.testing.assert_allclose(k, 2.125, rtol=1e-12)


def test_rollett_of_unstable_two_port():
    s = np.array([[[0.3 + 0.4j, 0.2], [2.0, 0.5]]])

    # Delta = 0.15 + 0.2j - 0.4 = -0.25 + 0.2j, |Delta|^2 = 0.1025
    # K = (1 - 0.25 - 0.25 + 0.1025) / (2 x 0.4) = 0.753125
    # conj(S11) Delta = 0.005 + 0.16j, |0.495 - 0.16j| = sqrt(0.270625)
    # mu = 0.75 / (sqrt(0.270625) + 0.4) = 0.815030
    k, mu = measure.rollett(s, [F0])
    assert k[0] == pytest.approx(0.753125, rel=1e-9)
    assert mu[0] == pytest.approx(0.815030, rel=1e-5)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_stability_minimum_picks_worst_in_band(edge):
    f = np.array([0.05e9, 0.1e9, 1e9, 3e9, 6e9, 8e9])

    # Put a = 0.9 outside the band, K = 1.0056 there, to catch a band that leaks
    inside = [0.2, 0.3, 0.4, 0.5] if edge == "high" else [0.5, 0.4, 0.3, 0.2]
    network = attenuator(f, [0.9] + inside + [0.9])
    k_min, mu_min, f_at = measure.stability_minimum(network, 0.1e9, 6e9)
    assert k_min == pytest.approx(2.125)
    assert mu_min == pytest.approx(4.0)
    assert f_at == (6e9 if edge == "high" else 0.1e9)


def test_stability_minimum_needs_whole_band():
    network = attenuator([0.5e9, 1e9, 6e9], 0.5)
    with pytest.raises(MeasureError, match="covers"):
        measure.stability_minimum(network, 0.1e9, 6e9)


def test_s_db_at():
    s = np.zeros((2, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1, 0.01]
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = 0.1
    network = skrf.Network(f=[1e9, 2e9], s=s, f_unit="Hz")

    assert measure.s_db_at(network, 1, 1, 1.5e9) == pytest.approx(-30.0)
    assert measure.s_db_at(network, 2, 1, 1.2e9) == pytest.approx(6.0206, abs=1e-4)
    assert measure.s_db_at(network, 1, 2, 1.2e9) == pytest.approx(-20.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.s_db_at(network, 1, 1, 2.1e9)
    with pytest.raises(MeasureError, match="does not exist"):
        measure.s_db_at(network, 0, 1, 1.5e9)


# ngspice files

def test_read_wrdata(cases):
    t = np.linspace(0, 1e-9, 11)
    path = write_wrdata(cases / "record.txt", {
        "time": t, "v(out)": np.sin(t * 1e9), "i(V1)": -1e-3 * t * 1e9})
    record = measure.read_wrdata(path, ["v(out)", "i(v1)"])
    assert sorted(record) == ["i(v1)", "time", "v(out)"]
    np.testing.assert_allclose(record["time"], t, rtol=1e-8, atol=1e-20)
    np.testing.assert_allclose(record["i(v1)"], -1e-3 * t * 1e9, rtol=1e-8, atol=1e-20)


def test_read_wrdata_rejects_broken_files(cases):
    t = np.linspace(0, 1e-9, 11)
    good = write_wrdata(cases / "record.txt", {"time": t, "v(out)": np.cos(t * 1e9)})
    text = good.read_text()
    lines = text.splitlines(keepends=True)

    # Cut the file inside its last row
    truncated = cases / "record_truncated.txt"
    truncated.write_text(text[:-12])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_wrdata(truncated, ["v(out)"])

    # Drop a field from a middle row
    short_row = cases / "record_short_row.txt"
    short_row.write_text("".join(lines[:5]) + " 1.0e-10\n" + "".join(lines[6:]))
    with pytest.raises(MeasureError, match="line 6 has 1 columns, expected 2"):
        measure.read_wrdata(short_row, ["v(out)"])

    # Corrupt a field
    corrupt = cases / "record_corrupt.txt"
    corrupt.write_text("".join(lines[:3]) + " 2.0e-10  x.5e-01 \n" + "".join(lines[4:]))
    with pytest.raises(MeasureError, match="'x.5e-01' is not a number"):
        measure.read_wrdata(corrupt, ["v(out)"])

    # Write header and rows without names, or with a scale per vector
    nameless = cases / "record_nameless.txt"
    nameless.write_text("".join(lines[1:]))
    with pytest.raises(MeasureError, match="wr_vecnames"):
        measure.read_wrdata(nameless, ["v(out)"])
    paired = cases / "record_paired.txt"
    paired.write_text(" time v(out) time v(in)\n 0.0 1.0 0.0 2.0\n")
    with pytest.raises(MeasureError, match="wr_singlescale"):
        measure.read_wrdata(paired, ["v(out)"])

    with pytest.raises(MeasureError, match=r"lacks vector\(s\) v\(in\)"):
        measure.read_wrdata(good, ["v(out)", "v(in)"])

    empty = cases / "record_empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError, match="is empty"):
        measure.read_wrdata(empty, ["v(out)"])
    header_only = cases / "record_header_only.txt"
    header_only.write_text(lines[0])
    with pytest.raises(MeasureError, match="no data rows"):
        measure.read_wrdata(header_only, ["v(out)"])

    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_wrdata(cases / "record_missing.txt", ["v(out)"])


def test_read_touchstone(cases):
    f = np.linspace(0.1e9, 6e9, 5)
    s = np.tile(np.array([[0.3 + 0.4j, 0.2], [2.0, 0.5]]), (5, 1, 1))

    # Turn S21 and S12 in opposite senses, which leaves K alone
    s[:, 1, 0] *= np.exp(-1j * f / 1e9)
    s[:, 0, 1] *= np.exp(1j * f / 1e9)
    path = write_s2p(cases / "twoport.s2p", f, s)

    network = measure.read_touchstone(path, points=5)
    np.testing.assert_allclose(network.f, f)
    np.testing.assert_allclose(network.s, s, atol=1e-6)
    k, _ = measure.rollett(network)
    np.testing.assert_allclose(k, 0.753125, rtol=1e-5)


def test_read_touchstone_rejects_broken_files(cases):
    f = np.linspace(0.1e9, 6e9, 5)
    s = np.tile(np.array([[0.1, 0.2], [2.0, 0.5]], dtype=complex), (5, 1, 1))
    text = write_s2p(cases / "twoport.s2p", f, s).read_text()

    # Cut the file inside its last row
    truncated = cases / "twoport_truncated.s2p"
    truncated.write_text(text[:-40])
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_touchstone(truncated)

    # Cut it at a field boundary and end the line
    cut_row = cases / "twoport_cut_row.s2p"
    cut_row.write_text(text[: text.rstrip().rfind("  ")] + "\n")
    with pytest.raises(MeasureError, match="truncated: its last row, line 7, has 8 of 9 columns"):
        measure.read_touchstone(cut_row)

    # Drop whole rows
    short = cases / "twoport_short.s2p"
    short.write_text("".join(text.splitlines(keepends=True)[:-2]))
    with pytest.raises(MeasureError, match="has 3 frequency points, expected 5"):
        measure.read_touchstone(short, points=5)

    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_touchstone(cases / "twoport_missing.s2p")


# Mode stability at parallel resonances

def parallel_rlc(f, r, l, c):
    w = 2 * np.pi * f
    return 1 / (1 / r + 1 / (1j * w * l) + 1j * w * c)


def test_resonance_margin_reads_the_tank_resistance():
    f = np.linspace(0.5e9, 4e9, 701)
    for r in (120.0, -35.0):
        z = parallel_rlc(f, r, 2e-9, 4e-12)
        margin, f_res = measure.resonance_margin(f, z.real, z.imag)
        print(f"tank of {r} ohm: margin {margin:.3f} ohm at {f_res / 1e9:.4f} GHz")
        assert margin == pytest.approx(r, rel=2e-3)
        assert f_res == pytest.approx(1 / (2 * np.pi * np.sqrt(2e-9 * 4e-12)), rel=2e-3)


def test_resonance_margin_picks_the_worse_of_two_tanks_in_both_orders():
    f = np.linspace(0.5e9, 8e9, 3001)
    for first, second, expected in ((40.0, 300.0, 40.0), (300.0, 40.0, 40.0)):
        z = parallel_rlc(f, first, 2e-9, 4e-12) + parallel_rlc(f, second, 0.5e-9, 2e-12)
        margin, f_res = measure.resonance_margin(f, z.real, z.imag)
        print(f"tanks of {first} and {second} ohm: margin {margin:.2f} ohm at {f_res / 1e9:.3f} GHz")
        assert margin == pytest.approx(expected, rel=0.1)


def test_resonance_margin_without_resonance_takes_the_least_resistance():
    f = np.linspace(1e9, 2e9, 11)
    z_real = np.array([5, 4, 3, 2, 1, 0.5, 1, 2, 3, 4, 5], float)
    margin, f_worst = measure.resonance_margin(f, z_real, np.full(11, 10.0))
    assert margin == 0.5 and f_worst == pytest.approx(1.5e9)
    margin, f_worst = measure.resonance_margin(f, z_real[::-1], np.full(11, 10.0))
    assert margin == 0.5 and f_worst == pytest.approx(1.5e9)


def test_resonance_margin_rejects_a_reversed_sweep():
    f = np.linspace(1e9, 2e9, 11)
    with pytest.raises(measure.MeasureError):
        measure.resonance_margin(f[::-1], np.ones(11), np.ones(11))

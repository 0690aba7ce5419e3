"""Uplink signal tests"""

import numpy as np
import pytest
from scipy.optimize import brentq

from duitap import model, radio
from duitap.measure import MeasureError

R = 50.0

# the pa bench's drive levels and the cells' span, as in the model's tests
LEVELS_DBM = [-27, -24, -21, -16, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
SOURCE_V = model.source_v(LEVELS_DBM)
CELLS_SPAN = [1 / 30, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]

SIGNALS = ["ltem", "nbiot"]

# hard clipper: gain and output limit in volts peak
CLIP_GAIN = 4.0
CLIP_LIMIT_V = 2.0


def dbm(volts_peak):
    return float(10 * np.log10(np.asarray(volts_peak) ** 2 / (2 * R) / 1e-3))


def linear(gain):
    return lambda envelope: gain * np.asarray(envelope, complex)


def clipper(gain, limit_v):
    """Envelope limiter: gain x up to limit_v at the output, the phase kept."""
    def amplify(envelope):
        output = gain * np.asarray(envelope, complex)
        magnitude = np.abs(output)
        return np.where(magnitude > limit_v, output * limit_v / np.maximum(magnitude, 1e-300), output)
    return amplify


def clip_sweep(uplink, gain=CLIP_GAIN, limit_v=CLIP_LIMIT_V, below_db=12.0, stop_db=0.5):
    clip_dbm = dbm(limit_v)
    return radio.sweep(clipper(gain, limit_v), uplink, clip_dbm - below_db, stop_dbm=clip_dbm - stop_db,
                       top_v=20 * limit_v / gain)


@pytest.fixture(scope="module")
def clipped():
    return {name: clip_sweep(radio.signals()[name]) for name in SIGNALS}


def bussgang(uplink, clip_ratio):
    """Output power against the clip level (dB) and signal over distortion (dB) of the clipped record.

    Only the record's amplitudes enter. The clip ratio is the limit over the input rms.
    """
    amplitude = np.abs(uplink.envelope)
    clipped = np.minimum(amplitude, clip_ratio)
    alpha = np.mean(clipped * amplitude) / np.mean(amplitude ** 2)
    distortion = np.mean(clipped ** 2) - alpha ** 2 * np.mean(amplitude ** 2)
    return (10 * np.log10(np.mean(clipped ** 2) / clip_ratio ** 2),
            10 * np.log10(alpha ** 2 * np.mean(amplitude ** 2) / max(distortion, 1e-300)))


def third_order_share(uplink):
    """Share of third-order distortion in one adjacent channel, for a flat spectrum.

    The distortion's spectrum is then the signal's convolved with itself three times, a quadratic
    B-spline over three bandwidths, whose tail beyond x bandwidths from the carrier is (1.5 - x)^3 / 6.
    """
    def tail(x):
        return (1.5 - min(max(x, 0.5), 1.5)) ** 3 / 6

    low = (uplink.channel_hz - uplink.measure_hz / 2) / uplink.measure_hz
    high = (uplink.channel_hz + uplink.measure_hz / 2) / uplink.measure_hz
    return tail(low) - tail(high)


# Signals

@pytest.mark.parametrize("name", SIGNALS)
def test_signal_numerology(name):
    uplink = radio.signals()[name]
    symbols = len(uplink.qpsk)
    samples_per_slot = uplink.fft_size * (7 + (160 + 6 * 144) / 2048)
    print(f"{name}: {symbols} symbols of {uplink.subcarriers} subcarriers at {uplink.rate_hz / 1e6:.2f} MHz, "
          f"{len(uplink.envelope)} samples, peak {uplink.peak_db:.2f} dB over rms, {len(uplink.taps)} taps")
    assert uplink.subcarriers * radio.SUBCARRIER_HZ == pytest.approx(uplink.measure_hz)
    assert symbols % radio.SLOT_SYMBOLS == 0
    assert len(uplink.envelope) == pytest.approx(symbols / radio.SLOT_SYMBOLS * samples_per_slot)
    assert np.mean(np.abs(uplink.envelope) ** 2) == pytest.approx(1.0)

    # The DFT spread keeps the power of each symbol's block
    np.testing.assert_allclose(np.sum(np.abs(uplink.spread) ** 2, axis=1), uplink.subcarriers)

    # Repeat each run with the same seed
    assert np.array_equal(radio.Uplink(name, uplink.subcarriers, uplink.channel_hz, uplink.fft_size, 14, 5,
                                       uplink.measure_hz, uplink.measure_hz / 4).envelope,
                          radio.Uplink(name, uplink.subcarriers, uplink.channel_hz, uplink.fft_size, 14, 5,
                                       uplink.measure_hz, uplink.measure_hz / 4).envelope)


# A listed miss: the NB-IoT filter leaves 2.2% EVM on the undistorted signal. Only about 10 kHz lie between
# the block's edge and the adjacent channel, and no filter that steep settles inside the cyclic prefix.
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    reason="the NB-IoT channel filter leaves 2.2% EVM on the undistorted signal")) if name == "nbiot" else name
    for name in SIGNALS])
def test_linear_gain_keeps_the_signal_own_aclr_and_evm(name):
    uplink = radio.signals()[name]
    gain = 3.0 * np.exp(0.7j)
    curves = radio.sweep(linear(gain), uplink, 0.0, stop_dbm=10.0, step_db=5.0, top_v=10.0)

    # Take the output power from the unit-rms envelope and the gain alone
    print(f"{name}, linear: pout {curves.pout_dbm.round(4)} dBm, ACLR {curves.aclr_db.round(2)} dB, "
          f"EVM {curves.evm_pct.round(3)}%")
    np.testing.assert_allclose(curves.pout_dbm, [0.0, 5.0, 10.0], atol=0.01)
    assert curves.top_dbm == pytest.approx(dbm(abs(gain) * 10.0) - uplink.peak_db, abs=0.01)

    # Keep the figures at every power, the ACLR above 50 dB and the EVM well under 1%
    np.testing.assert_allclose(curves.aclr_db, curves.aclr_db[0], atol=1e-6)
    np.testing.assert_allclose(curves.evm_pct, curves.evm_pct[0], atol=1e-6)
    assert curves.aclr_db[0] > 50
    assert curves.evm_pct[0] < 0.5


# Hard clipper

@pytest.mark.parametrize("name", SIGNALS)
def test_clipper_degrades_as_expected(name, clipped):
    uplink = radio.signals()[name]
    curves = clipped[name]
    own = radio.sweep(linear(CLIP_GAIN), uplink, 0.0, stop_dbm=0.0, top_v=10.0)
    clip_dbm = dbm(CLIP_LIMIT_V)
    for pout, aclr, evm in zip(curves.pout_dbm, curves.aclr_db, curves.evm_pct):
        print(f"{name}, clipper: {pout - clip_dbm:6.2f} dB from the clip level, ACLR {aclr:6.2f} dB, EVM {evm:6.3f}%")

    # Hold the linear figures while the envelope's peak stays under the clip level
    linear_part = curves.pout_dbm < clip_dbm - uplink.peak_db - 0.01
    assert linear_part.sum() >= 4
    np.testing.assert_allclose(curves.aclr_db[linear_part], own.aclr_db[0], atol=1e-6)
    np.testing.assert_allclose(curves.evm_pct[linear_part], own.evm_pct[0], atol=1e-6)

    # Lose ACLR and gain EVM at every step once it clips
    clipping = ~linear_part
    assert np.all(np.diff(curves.aclr_db[clipping]) < 0)
    assert np.all(np.diff(curves.evm_pct[clipping]) > 0)

    # Check both against the distortion of the record's amplitudes
    # The distortion d = y - alpha x is uncorrelated with x. Its in-band part is at most all of it, so
    # EVM^2 <= D/S + the filter's own EVM^2, with 5% for the record's statistics. The larger adjacent
    # channel holds at most half of it, the spectrum being symmetric, so ACLR >= S/D + 3 dB. At most, it
    # holds the share of third-order products, because the higher orders of a clipper spread further.
    share_db = 10 * np.log10(third_order_share(uplink))
    for pout, aclr, evm in zip(curves.pout_dbm[clipping], curves.aclr_db[clipping], curves.evm_pct[clipping]):
        ratio = brentq(lambda r: bussgang(uplink, r)[0] - (pout - clip_dbm), 0.05, 10 ** (uplink.peak_db / 20))
        sdr_db = bussgang(uplink, ratio)[1]
        assert evm <= 1.05 * 100 * np.sqrt(10 ** (-sdr_db / 10) + (own.evm_pct[0] / 100) ** 2)
        assert aclr >= -10 * np.log10(10 ** (-sdr_db / 10) / 2 + 10 ** (-own.aclr_db[0] / 10))
        if sdr_db < 50:
            assert aclr <= sdr_db - share_db


@pytest.mark.parametrize("name", SIGNALS)
def test_clipper_plin_where_its_level_predicts(name, clipped):
    uplink = radio.signals()[name]
    clip_dbm = dbm(CLIP_LIMIT_V)
    plin = radio.linear_power(clipped[name])

    # Bracket the ACLR crossing with the bounds of the test above, S/D + 3 dB <= ACLR <= S/D - share
    share_db = 10 * np.log10(third_order_share(uplink))

    def pout_at(sdr_db):
        ratio = brentq(lambda r: bussgang(uplink, r)[1] - sdr_db, 0.05, 10 ** (uplink.peak_db / 20))
        return clip_dbm + bussgang(uplink, ratio)[0]

    low = pout_at(radio.ACLR_LIMIT_DB - 3)
    high = pout_at(radio.ACLR_LIMIT_DB + share_db)
    print(f"{name}, clipper: plin {plin - clip_dbm:.3f} dB from the clip level, predicted between "
          f"{low - clip_dbm:.3f} and {high - clip_dbm:.3f} dB (third-order share {share_db:.2f} dB)")
    assert low <= plin <= high

    # Let the ACLR decide: up to the bracket's top the EVM's bound stays under its limit
    floor = clipped[name].evm_pct[0] / 100
    evm_bound = 1.05 * 100 * np.sqrt(10 ** (-(radio.ACLR_LIMIT_DB + share_db) / 10) + floor ** 2)
    evm = np.interp(plin, clipped[name].pout_dbm, clipped[name].evm_pct)
    print(f"{name}, clipper: EVM {evm:.2f}% at plin, at most {evm_bound:.2f}% up to the bracket's top")
    assert evm < evm_bound < radio.EVM_LIMIT_PCT


@pytest.mark.parametrize("name", SIGNALS)
def test_clipper_plin_follows_its_level(name, clipped):
    uplink = radio.signals()[name]
    first = radio.linear_power(clipped[name]) - dbm(CLIP_LIMIT_V)

    # Move the sweep's points by a quarter step against the clip level
    # Near the crossing the ACLR falls by at least 3.5 dB/dB and bends by at most 1.5 dB/dB^2, so
    # interpolating over 0.5 dB misplaces a crossing by at most 0.5^2 / 8 x 1.5 / 3.5 = 0.013 dB.
    other = clip_sweep(uplink, gain=10.0, limit_v=0.5, below_db=11.75, stop_db=1.5)
    second = radio.linear_power(other) - dbm(0.5)
    print(f"{name}: plin {first:.4f} dB from a 2 V clip level, {second:.4f} dB from a 0.5 V one")
    assert abs(first - second) < 0.03


# Limits

def curves_of(aclr, evm, start=0.0):
    pout = start + radio.STEP_DB * np.arange(len(aclr))
    return radio.Curves("test", pout, np.array(aclr, float), np.array(evm, float), pout[-1])


def test_first_failure_counts():
    # ACLR dips under its limit between 1.0 and 1.5 dBm, and recovers
    curves = curves_of([45, 38, 31, 29, 33, 35, 28], [1, 2, 3, 4, 5, 6, 7])
    assert radio.linear_power(curves) == pytest.approx(1.0 + 0.5 * (31 - 30) / (31 - 29))

    # EVM crosses first, interpolated in dB
    curves = curves_of([45, 40, 38, 35], [5, 10, 20, 30])
    expected = 0.5 + 0.5 * np.log10(17.5 / 10) / np.log10(20 / 10)
    assert radio.linear_power(curves) == pytest.approx(expected)

    # Take the lower crossing where both fail at one step
    curves = curves_of([45, 31, 20], [5, 16, 18])
    aclr_at = 0.5 + 0.5 * 1 / 11
    evm_at = 0.5 + 0.5 * np.log10(17.5 / 16) / np.log10(18 / 16)
    assert radio.linear_power(curves) == pytest.approx(min(aclr_at, evm_at))

    with pytest.raises(MeasureError, match="already miss a limit at 0.00 dBm, the sweep's first point"):
        radio.linear_power(curves_of([29, 40], [1, 1]))
    with pytest.raises(MeasureError, match="still inside their limits"):
        radio.linear_power(curves_of([40, 35, 31], [1, 2, 3]))
    print("first crossings taken, and a sweep that fails at once or never was refused")


def tanh_chain(limit_v, corner="ss_hot"):
    """Linear drive, and cells whose output saturates at limit_v with an AM-PM that grows as the power."""
    drive = model.Section(SOURCE_V, 2.5 * SOURCE_V, np.full(len(SOURCE_V), 150.0), "drive", corner)
    gate_v = 2.5 * SOURCE_V[-1] * np.array(CELLS_SPAN)
    output = limit_v * np.tanh(2.2 * gate_v / limit_v)
    cells = model.Section(gate_v, output, -30.0 - 12.0 * (gate_v / gate_v[-1]) ** 2, "cells", corner)
    return drive, cells


def test_tables_ending_before_a_limit_give_no_figure():
    drive = model.Section(SOURCE_V, 2.5 * SOURCE_V, np.full(len(SOURCE_V), 150.0), "drive", "tt")
    gate_v = 2.5 * SOURCE_V[-1] * np.array(CELLS_SPAN)
    cells = model.Section(gate_v, 1.8 * gate_v, np.full(len(gate_v), -30.0), "cells", "tt")
    chain = model.Chain(drive, cells)

    # Stop at the tables' end, where the peak sits on the cells' last point
    top_v = radio.top_source_v(chain)
    curves = radio.sweep(chain, radio.nbiot(), 0.0)
    peak_dbm = dbm(abs(chain(np.array([top_v]))[0]))
    print(f"linear tables end at {curves.top_dbm:.2f} dBm of average output, peak {peak_dbm:.2f} dBm")
    assert curves.pout_dbm[-1] == pytest.approx(curves.top_dbm, abs=0.01)
    assert curves.top_dbm == pytest.approx(peak_dbm - radio.nbiot().peak_db, abs=0.02)
    assert np.all(np.diff(curves.pout_dbm) <= radio.STEP_DB + 1e-6)
    with pytest.raises(MeasureError, match="nbiot: ACLR and EVM are still inside their limits .* the "
                                           "envelope's peak leaves the tables at"):
        radio.linear_power(curves)

    # Cells that saturate well past their table's end
    result = radio.figures(*tanh_chain(4.5))
    print(f"figures {result.figures}, errors {result.errors}")
    assert result.figures == {}
    assert sorted(result.errors) == ["plin_ltem_dbm", "plin_nbiot_dbm"]
    assert all("leaves the tables" in message for message in result.errors.values())


def test_figures_of_a_compressing_chain():
    limit_v = 3.0
    drive, cells = tanh_chain(limit_v)
    p1db = model.Chain(drive, cells).p1db().pout_dbm
    result = radio.figures(drive, cells)
    assert result.errors == {}

    # Start 25 dB below P1dB and hold both limits up to each figure
    # A soft limiter keeps below the hard clipper of its own level, whose figures lie 2.0 to 2.6 dB
    # under that level.
    for name, curves in result.curves.items():
        plin = result.figures[f"plin_{name}_dbm"]
        below = curves.pout_dbm <= plin
        print(f"{name}: plin {plin:.2f} dBm against P1dB {p1db:.2f} dBm and saturation {dbm(limit_v):.2f} dBm, "
              f"from {curves.pout_dbm[0]:.2f} dBm in {len(curves.pout_dbm)} points")
        assert curves.pout_dbm[0] == pytest.approx(p1db - radio.START_BACKOFF_DB, abs=0.01)
        assert np.all(np.diff(curves.pout_dbm) <= radio.STEP_DB + 1e-6)
        assert np.all(radio.passes(curves.aclr_db[below], curves.evm_pct[below]))
        assert not radio.passes(curves.aclr_db[-1], curves.evm_pct[-1])
        assert p1db - 10 < plin < dbm(limit_v) - 2.0


def test_amplifier_with_memory_is_refused():
    def echo(envelope):
        envelope = np.asarray(envelope, complex)
        return 2 * envelope + 0.1 * np.roll(envelope, 1)

    with pytest.raises(MeasureError, match="not memoryless"):
        radio.sweep(echo, radio.ltem(), 0.0, top_v=10.0)
    with pytest.raises(MeasureError, match="needs top_v"):
        radio.sweep(linear(2.0), radio.ltem(), 0.0)
    print("an amplifier with memory, and one without tables or top_v, were refused")

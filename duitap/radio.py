"""Uplink signals through the model"""

from collections import namedtuple
from functools import lru_cache

import numpy as np
from scipy import signal

from duitap import measure, model
from duitap.measure import MeasureError

SUBCARRIER_HZ = 15e3
SLOT_SYMBOLS = 7

# normal cyclic prefix, in samples at 2048 points per symbol
CP_FIRST = 160
CP_OTHER = 144
CP_REFERENCE_SIZE = 2048

# user equipment limits
ACLR_LIMIT_DB = 30.0
EVM_LIMIT_PCT = 17.5

START_BACKOFF_DB = 25.0
STEP_DB = 0.5

# amplitude quantiles that stand in for the envelope while a drive level is solved
LEVEL_QUANTILES = 1024
SCALE_STEP_DB = 0.05
SCALE_RANGE_DB = 50.0

# the amplifier read as a gain: grid points up to the top amplitude, and the check against it
GAIN_POINTS = 16384
CHECK_POINTS = 4096
CHECK_TOLERANCE = 1e-4

# transmit filters: Kaiser-windowed sinc, cutoff and transition width
FILTER_ATTENUATION_DB = 60.0

Curves = namedtuple("Curves", ["name", "pout_dbm", "aclr_db", "evm_pct", "top_dbm"])
Radio = namedtuple("Radio", ["figures", "curves", "errors"])


# Signals

class Uplink:
    """A seeded SC-FDMA uplink of QPSK on contiguous 15 kHz subcarriers, filtered to its channel.

    The envelope has unit rms and is periodic in its record: the cyclic prefix and the half-subcarrier
    offset are as in the standard, and the filter is applied circularly.
    """

    def __init__(self, name, subcarriers, channel_hz, fft_size, symbols, seed, cutoff_hz, transition_hz):
        self.name = name
        self.subcarriers = subcarriers
        self.channel_hz = channel_hz
        self.measure_hz = subcarriers * SUBCARRIER_HZ
        self.fft_size = fft_size
        self.rate_hz = fft_size * SUBCARRIER_HZ

        # Draw QPSK and spread each symbol's block with a DFT
        rng = np.random.default_rng(seed)
        bits = rng.integers(0, 2, (symbols, subcarriers, 2))
        self.qpsk = ((1 - 2 * bits[..., 0]) + 1j * (1 - 2 * bits[..., 1])) / np.sqrt(2)
        self.spread = np.fft.fft(self.qpsk, axis=1) / np.sqrt(subcarriers)

        # Map to the subcarriers around the carrier
        self.bins = np.arange(subcarriers) - subcarriers // 2
        grid = np.zeros((symbols, fft_size), complex)
        grid[:, self.bins % fft_size] = self.spread
        body = np.fft.ifft(grid, axis=1)

        # Add the cyclic prefix and the half-subcarrier offset of the uplink
        # The offset restarts at each symbol's useful part, so the prefix is rotated with it.
        self.prefix = np.array([(CP_FIRST if m % SLOT_SYMBOLS == 0 else CP_OTHER) * fft_size
                                // CP_REFERENCE_SIZE for m in range(symbols)])
        pieces = []
        for m in range(symbols):
            n = np.arange(-self.prefix[m], fft_size)
            pieces.append(body[m, n % fft_size] * np.exp(1j * np.pi * n / fft_size))
        raw = np.concatenate(pieces)
        self.starts = np.concatenate(([0], np.cumsum(self.prefix + fft_size)[:-1])) + self.prefix

        # Filter to the channel
        taps, beta = signal.kaiserord(FILTER_ATTENUATION_DB, transition_hz / (self.rate_hz / 2))
        taps |= 1
        self.taps = signal.firwin(taps, cutoff_hz, window=("kaiser", beta), fs=self.rate_hz)
        envelope = self.filter(raw)
        self.envelope = envelope / np.sqrt(np.mean(np.abs(envelope) ** 2))
        self.peak_db = 20 * np.log10(np.abs(self.envelope).max())

    def filter(self, envelope):
        """The FIR applied circularly, its delay removed, so that the record stays periodic."""
        kernel = np.zeros(len(envelope))
        kernel[:len(self.taps)] = self.taps
        kernel = np.roll(kernel, -(len(self.taps) // 2))
        return np.fft.ifft(np.fft.fft(envelope) * np.fft.fft(kernel))

    def band_power(self, spectrum, frequency, centre_hz):
        return spectrum[np.abs(frequency - centre_hz) <= self.measure_hz / 2].sum()

    def aclr_db(self, output):
        """Assigned channel's power over the larger adjacent channel's, in the same bandwidth."""
        spectrum = np.abs(np.fft.fft(output)) ** 2
        frequency = np.fft.fftfreq(len(output), 1 / self.rate_hz)
        assigned = self.band_power(spectrum, frequency, 0.0)
        adjacent = max(self.band_power(spectrum, frequency, offset)
                       for offset in (-self.channel_hz, self.channel_hz))
        return 10 * np.log10(assigned / adjacent)

    def demodulate(self, output):
        """Each subcarrier's value in each symbol, with the FFT window in the middle of the prefix.

        Starting the window early keeps the filter's spread on both sides of a symbol inside the
        prefix. The early start is a phase slope across the subcarriers, which is taken out here.
        """
        advance = self.prefix.min() // 2
        n = np.arange(self.fft_size) - advance
        window = output[(self.starts[:, None] + n[None, :]) % len(output)]
        values = np.fft.fft(window * np.exp(-1j * np.pi * n / self.fft_size), axis=1)
        values = values[:, self.bins % self.fft_size] / self.fft_size
        return values * np.exp(2j * np.pi * self.bins * advance / self.fft_size)

    def evm_pct(self, output):
        """EVM of the QPSK symbols after equalising each subcarrier and undoing the DFT spread."""
        values = self.demodulate(output)

        # Equalise each subcarrier with its least-squares gain over the record
        gain = np.sum(values * self.spread.conj(), axis=0) / np.sum(np.abs(self.spread) ** 2, axis=0)
        symbols = np.fft.ifft(values / gain, axis=1) * np.sqrt(self.subcarriers)

        # Fit one complex gain to the reference and take the error
        fit = np.vdot(self.qpsk, symbols) / np.vdot(self.qpsk, self.qpsk)
        error = symbols / fit - self.qpsk
        return 100 * np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(self.qpsk) ** 2))


# Record lengths
# Over eight other seeds, the ACLR and EVM (in dB) at 0, 5 and 9 dBm through the ss_hot tables of the
# sign-off run spread by at most 0.17 and 0.18 dB for LTE-M with 280 symbols (20 ms), and by 0.19 and
# 0.14 dB for NB-IoT with 2520 symbols (180 ms). Half as many symbols spread by up to 0.25 dB. Over nine
# seeds plin_nbiot_dbm moved by at most 0.09 dB at tt, ss_hot and ss_cold. plin_ltem_dbm at ss_hot
# moved from 8.5 to 13.6 dBm, because its ACLR stays within 0.1 dB of the limit from 8 to 13 dBm.

@lru_cache(maxsize=None)
def ltem():
    """LTE-M: 6 resource blocks (72 subcarriers, 1.08 MHz) in a 1.4 MHz channel."""
    return Uplink("ltem", 72, 1.4e6, 512, 280, seed=1732, cutoff_hz=0.7e6, transition_hz=0.3e6)


@lru_cache(maxsize=None)
def nbiot():
    """NB-IoT: 12 subcarriers (180 kHz) in a 200 kHz channel.

    Its filter leaves 2.2% of EVM on the undistorted signal. Only 10 kHz separate the block's edge
    from the adjacent channel, and confining the symbols' edges that tightly takes far longer than the
    4.7 us prefix, so the filter spreads them into the FFT windows. A wider filter costs ACLR instead.
    """
    return Uplink("nbiot", 12, 200e3, 128, 2520, seed=1733, cutoff_hz=108e3, transition_hz=8e3)


def signals():
    return {"ltem": ltem(), "nbiot": nbiot()}


# Sweep

def top_source_v(amplifier):
    """The largest source amplitude that stays inside every table of a chain or section."""
    if isinstance(amplifier, model.Section):
        amplifier = model.Chain(amplifier)
    if not isinstance(amplifier, model.Chain):
        raise MeasureError("an amplifier without tables needs top_v, its largest source amplitude")
    return float(model.source_v(amplifier.sweep()[0][-1]))


def complex_gain(amplifier, top_v):
    """The amplifier's output over its input on a fine grid of source amplitudes up to top_v."""
    amplitude = top_v * np.arange(1, GAIN_POINTS + 1) / GAIN_POINTS
    return amplitude, amplifier(amplitude.astype(complex)) / amplitude


def sweep(amplifier, uplink, start_dbm, stop_dbm=None, step_db=STEP_DB, top_v=None, until_failure=False):
    """ACLR and EVM at average output powers from start_dbm up in steps of step_db.

    The sweep ends at stop_dbm, where the envelope's peak would leave the tables (top_v for an
    amplifier without them), or, with until_failure, at the first point that misses a limit.
    """
    if top_v is None:
        top_v = top_source_v(amplifier)
    magnitude = np.abs(uplink.envelope)
    peak = magnitude.max()
    top_scale = top_v / peak

    # Read the amplifier once and apply it to every drive level by interpolation
    # This takes the amplifier as memoryless, as the model's sections are, so a short stretch of
    # the record goes through the amplifier itself as a check.
    amplitude, gain = complex_gain(amplifier, top_v)

    def amplify(envelope):
        return envelope * np.interp(np.abs(envelope), amplitude, gain)

    stretch = top_scale * uplink.envelope[:CHECK_POINTS]
    direct = amplifier(stretch)
    if np.max(np.abs(amplify(stretch) - direct)) > CHECK_TOLERANCE * np.max(np.abs(direct)):
        raise MeasureError(f"{uplink.name}: the amplifier is not memoryless, so it cannot be read as a gain")

    # Average output power against drive, from amplitude quantiles on a fine grid of scales
    levels = np.quantile(magnitude, (np.arange(LEVEL_QUANTILES) + 0.5) / LEVEL_QUANTILES)
    scales = top_scale * 10 ** (-np.arange(0, SCALE_RANGE_DB, SCALE_STEP_DB)[::-1] / 20)
    output = np.abs(amplify(np.outer(scales, levels)))
    power_dbm = 10 * np.log10(np.mean(output ** 2, axis=1) / (2 * model.R_LOAD) / 1e-3)
    if np.any(np.diff(power_dbm) <= 0):
        raise MeasureError(f"{uplink.name}: the average output power does not rise with the drive")
    top_dbm = float(power_dbm[-1])
    if top_dbm < start_dbm:
        raise MeasureError(
            f"{uplink.name}: the tables end at {top_dbm:.2f} dBm of average output, below the sweep's "
            f"start at {start_dbm:.2f} dBm")
    if power_dbm[0] > start_dbm:
        raise MeasureError(f"{uplink.name}: the sweep's start at {start_dbm:.2f} dBm is too low")

    # Step up to the end, with a last and shorter step onto the tables' end
    end_dbm = top_dbm if stop_dbm is None else min(stop_dbm, top_dbm)
    targets = np.arange(start_dbm, end_dbm + 1e-9, step_db)
    if end_dbm - targets[-1] > 1e-3:
        targets = np.append(targets, end_dbm)

    pout, aclr, evm = [], [], []
    for target in targets:
        scale = np.exp(np.interp(target, power_dbm, np.log(scales)))
        output = amplify(scale * uplink.envelope)
        pout.append(float(measure.power_dbm(np.sqrt(np.mean(np.abs(output) ** 2)), model.R_LOAD)))
        aclr.append(float(uplink.aclr_db(output)))
        evm.append(float(uplink.evm_pct(output)))
        if until_failure and not passes(aclr[-1], evm[-1]):
            break
    return Curves(uplink.name, np.array(pout), np.array(aclr), np.array(evm), top_dbm)


def passes(aclr_db, evm_pct):
    return (np.asarray(aclr_db) >= ACLR_LIMIT_DB) & (np.asarray(evm_pct) <= EVM_LIMIT_PCT)


def linear_power(curves):
    """Highest average output power up to which both limits hold at every point of the sweep."""
    good = passes(curves.aclr_db, curves.evm_pct)
    if not len(good):
        raise MeasureError(f"{curves.name}: the sweep is empty")
    if not good[0]:
        raise MeasureError(
            f"{curves.name}: ACLR {curves.aclr_db[0]:.1f} dB and EVM {curves.evm_pct[0]:.2f}% already "
            f"miss a limit at {curves.pout_dbm[0]:.2f} dBm, the sweep's first point")
    if good.all():
        raise MeasureError(
            f"{curves.name}: ACLR and EVM are still inside their limits ({curves.aclr_db[-1]:.1f} dB and "
            f"{curves.evm_pct[-1]:.2f}%) at {curves.pout_dbm[-1]:.2f} dBm of average output, where the "
            f"sweep ends; the envelope's peak leaves the tables at {curves.top_dbm:.2f} dBm")

    # Interpolate to the first crossing between the last good point and the first bad one
    bad = int(np.argmin(good))
    span = slice(bad - 1, bad + 1)
    crossings = []
    if curves.aclr_db[bad] < ACLR_LIMIT_DB:
        crossings.append(np.interp(ACLR_LIMIT_DB, curves.aclr_db[span][::-1], curves.pout_dbm[span][::-1]))
    if curves.evm_pct[bad] > EVM_LIMIT_PCT:
        crossings.append(np.interp(20 * np.log10(EVM_LIMIT_PCT), 20 * np.log10(curves.evm_pct[span]),
                                   curves.pout_dbm[span]))
    return float(min(crossings))


def figures(drive, cells):
    """Linear output power of both uplinks through the chain, with their curves.

    An uplink whose envelope leaves the tables before a limit is crossed gets no figure: its
    message is in errors instead, under the figure's name.
    """
    chain = model.Chain(drive, cells)
    start = chain.p1db().pout_dbm - START_BACKOFF_DB
    top_v = top_source_v(chain)
    values, curves, errors = {}, {}, {}
    for name, uplink in signals().items():
        curves[name] = sweep(chain, uplink, start, top_v=top_v, until_failure=True)
        try:
            values[f"plin_{name}_dbm"] = linear_power(curves[name])
        except MeasureError as error:
            errors[f"plin_{name}_dbm"] = str(error)
    return Radio(values, curves, errors)

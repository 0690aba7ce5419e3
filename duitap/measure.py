"""Bench measurements"""

from collections import namedtuple
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    """A record or sweep that cannot give a trustworthy figure."""


P1dB = namedtuple("P1dB", ["pout_dbm", "pin_dbm", "small_signal_gain_db"])

RESAMPLE_POINTS = 256
LINE_POINTS_PER_PERIOD = 32


# Helpers

def _read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what} {path} does not exist")
    text = path.read_text()
    if not text.strip():
        raise MeasureError(f"{what} {path} is empty")
    return path, text


def _vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has a value that is not finite")
    return array


def _parse_rows(path, lines, columns, first_line):
    """Parse whitespace-separated rows of exactly `columns` numbers."""
    rows = []
    last = first_line + max((i for i, line in enumerate(lines) if line.strip()), default=0)
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns and number == last:
            raise MeasureError(
                f"{path} is truncated: its last row, line {number}, "
                f"has {len(fields)} of {columns} columns")
        if len(fields) != columns:
            raise MeasureError(
                f"{path} line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(f for f in fields if not _is_number(f))
            raise MeasureError(f"{path} line {number}: '{bad}' is not a number") from None
    return np.array(rows, dtype=float).reshape(-1, columns)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _check_whole(path, text):
    # A run killed while writing leaves the last row without its newline
    if not text.endswith("\n"):
        raise MeasureError(f"{path} is truncated: the last row is cut short")


# ngspice records

def read_wrdata(path, names):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path, text = _read_text(path, "wrdata file")
    _check_whole(path, text)
    lines = text.splitlines()
    header = lines[0].split()

    # Check the header
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path} has no header of vector names (set wr_vecnames)")
    if header.count(header[0]) > 1:
        raise MeasureError(f"{path} repeats its scale '{header[0]}' (set wr_singlescale)")

    # Find the requested vectors
    if isinstance(names, str):
        names = [names]
    index = {name.lower(): column for column, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in index]
    if missing:
        raise MeasureError(
            f"{path} lacks vector(s) {', '.join(missing)}; it has {', '.join(header)}")

    # Parse the rows
    data = _parse_rows(path, lines[1:], len(header), first_line=2)
    if len(data) == 0:
        raise MeasureError(f"{path} has a header but no data rows")

    result = {header[0]: data[:, 0]}
    for name in names:
        result[name] = data[:, index[name.lower()]]
    return result


def fundamental(t, v, f0, t_start, t_stop):
    """Peak phasor of the f0 component of v(t), cosine at t = 0 as reference.

    The last whole periods of f0 that fit inside [t_start, t_stop] are used.
    """
    grid, samples = _whole_periods(t, v, f0, t_start, t_stop)
    return 2.0 / len(grid) * np.sum(samples * np.exp(-2j * np.pi * f0 * grid))


def lines(t, v, frequencies, t_start, t_stop):
    """Peak phasors of v(t) at each of the frequencies over exactly [t_start, t_stop], cosine at t = 0 as reference.

    The mean and a cosine and sine at every frequency are fitted together by least squares, so no line
    of the list leaks into another, nor does its image at the negative frequency. A strong line left off
    the list still leaks by about 1 / (2 pi df T) of its amplitude, so list the whole family (tones and
    their products) and choose the window to hold a whole number of cycles of their spacing.
    """
    frequencies = _vector(np.atleast_1d(frequencies), "frequencies")
    if not np.all(frequencies > 0):
        raise MeasureError("frequencies must be positive")
    t, v = _window_record(t, v, t_start, t_stop)

    # Refuse a coarse record because the spline error grows as (step / period)^4
    period = 1.0 / frequencies.max()
    inside = t[(t >= t_start) & (t <= t_stop)]
    steps = np.diff(np.concatenate(([t_start], inside, [t_stop])))
    if steps.max() > period / 8:
        raise MeasureError(
            f"record step of {steps.max():.3g} s exceeds 1/8 of the period of {frequencies.max():.6g} Hz")

    # Resample evenly over the window, its end left out, and fit
    count = int(np.ceil((t_stop - t_start) / period)) * LINE_POINTS_PER_PERIOD
    grid = t_start + np.arange(count) * ((t_stop - t_start) / count)
    angles = 2 * np.pi * np.outer(grid, frequencies)
    basis = np.column_stack((np.ones(count), np.cos(angles), np.sin(angles)))
    fit = np.linalg.lstsq(basis, CubicSpline(t, v)(grid), rcond=None)[0]
    return fit[1:len(frequencies) + 1] - 1j * fit[len(frequencies) + 1:]


def _window_record(t, v, t_start, t_stop):
    """The part of a record around [t_start, t_stop], with repeated time points dropped."""
    t, v = _checked_record(t, v, t_start, t_stop)
    return _near(t, v, t_start, t_stop)


def _checked_record(t, v, t_start, t_stop):
    """A record as vectors, refused unless it is long enough, in time order and around the window."""
    t = _vector(t, "time")
    v = _vector(v, "record")
    if len(t) != len(v) or len(t) < 4:
        raise MeasureError("time and record must have the same length of at least 4")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if not t_stop > t_start:
        raise MeasureError(f"bad window {t_start} to {t_stop}")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"window {t_start:.6g} s to {t_stop:.6g} s is outside the record "
            f"({t[0]:.6g} s to {t[-1]:.6g} s)")
    return t, v


def _near(t, v, t_start, t_stop):
    """The record's points in [t_start, t_stop] and four on each side, repeated time points dropped."""
    first = max(np.searchsorted(t, t_start, side="right") - 4, 0)
    last = min(np.searchsorted(t, t_stop, side="left") + 4, len(t))
    t_near, v_near = t[first:last], v[first:last]
    keep = np.append(np.diff(t_near) > 0, True)
    return t_near[keep], v_near[keep]


def harmonic_residual_db(t, v, f0, t_start, t_stop, harmonics):
    """Power left in v(t) once its mean and its first `harmonics` harmonics of f0 are taken out.

    Given in dB against the fundamental's power, over the last whole periods of f0 inside
    [t_start, t_stop]. Anything that is no harmonic (an oscillation, a settling tail) stays in.
    """
    if not 1 <= harmonics < RESAMPLE_POINTS // 2:
        raise MeasureError(f"harmonics must be from 1 to {RESAMPLE_POINTS // 2 - 1}, got {harmonics}")
    grid, samples = _whole_periods(t, v, f0, t_start, t_stop)
    periods = len(grid) // RESAMPLE_POINTS

    # Zero the mean and the harmonics, whose bins are whole multiples of the period count
    spectrum = np.fft.rfft(samples)
    first = np.abs(spectrum[periods]) * 2 / len(grid)
    if not first > 1e-9 * np.max(np.abs(samples)):
        raise MeasureError("the record has no fundamental to refer the residual to")
    spectrum[0:(harmonics + 1) * periods:periods] = 0
    residual = np.fft.irfft(spectrum, len(grid))
    return float(10 * np.log10(max(np.mean(residual ** 2) / (first ** 2 / 2), 1e-30)))


def _whole_periods(t, v, f0, t_start, t_stop):
    """v(t) resampled evenly over the last whole periods of f0 inside [t_start, t_stop]."""
    if not f0 > 0:
        raise MeasureError(f"bad f0 {f0}")
    t, v = _checked_record(t, v, t_start, t_stop)
    period = 1.0 / f0
    periods = int(np.floor((t_stop - t_start) / period + 1e-9))
    if periods < 1:
        raise MeasureError(
            f"window of {t_stop - t_start:.6g} s holds less than one period of {f0:.6g} Hz")
    t_end = min(t_stop, t[-1])
    t_begin = t_end - periods * period

    # Keep the record around the window
    t_near, v_near = _near(t, v, t_begin, t_end)

    # Refuse a coarse record because the spline error grows as (step / period)^4
    inside = t_near[(t_near >= t_begin) & (t_near <= t_end)]
    steps = np.diff(np.concatenate(([t_begin], inside, [t_end])))
    if steps.max() > period / 8:
        raise MeasureError(
            f"record step of {steps.max():.3g} s exceeds 1/8 of the period of {f0:.6g} Hz")

    # Resample onto whole periods
    grid = t_begin + np.arange(periods * RESAMPLE_POINTS) * (period / RESAMPLE_POINTS)
    return grid, CubicSpline(t_near, v_near)(grid)


# Power and efficiency

def power_dbm(phasor, r_ohm=50):
    """Average power in dBm of a sinusoid of peak phasor into r_ohm."""
    if not r_ohm > 0:
        raise MeasureError(f"load resistance must be positive, got {r_ohm}")
    return 10 * np.log10(np.abs(phasor) ** 2 / (2 * r_ohm) / 1e-3)


def available_power_w(v_source_peak, r_source=50):
    """Available power of a sinusoidal source of open-circuit peak v behind r_source."""
    if not r_source > 0:
        raise MeasureError(f"source resistance must be positive, got {r_source}")
    return np.abs(v_source_peak) ** 2 / (8 * r_source)


def transducer_gain_db(pout_w, pavail_w):
    """Output power over available source power, in dB."""
    pout_w, pavail_w = np.asarray(pout_w, float), np.asarray(pavail_w, float)
    if np.any(~(pout_w > 0)) or np.any(~(pavail_w > 0)):
        raise MeasureError("transducer gain needs positive output and available powers")
    return 10 * np.log10(pout_w / pavail_w)


def pae_pct(pout_w, pin_available_w, pdc_w):
    """Power-added efficiency (Pout - Pin) / Pdc in percent."""
    pout_w = np.asarray(pout_w, float)
    pin_available_w = np.asarray(pin_available_w, float)
    pdc_w = np.asarray(pdc_w, float)
    if np.any(~(pdc_w > 0)):
        raise MeasureError(f"DC power must be positive, got {pdc_w}")
    if np.any(~(pout_w >= 0)) or np.any(~(pin_available_w >= 0)):
        raise MeasureError("output and input powers must be finite and not negative")
    return (pout_w - pin_available_w) / pdc_w * 100


def value_at(x, y, x0):
    """y at x0 by linear interpolation over increasing x."""
    x, y = _vector(x, "x"), _vector(y, "y")
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("x and y must have the same length of at least 2")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must be strictly increasing")
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:.6g} is outside {x[0]:.6g} to {x[-1]:.6g}")
    return float(np.interp(x0, x, y))


# Drive sweep

def _sweep(pin_dbm, pout_dbm, least_points):
    pin_dbm = _vector(pin_dbm, "input power")
    pout_dbm = _vector(pout_dbm, "output power")
    if len(pin_dbm) != len(pout_dbm):
        raise MeasureError(
            f"sweep has {len(pin_dbm)} input and {len(pout_dbm)} output powers")
    if len(pin_dbm) < least_points:
        raise MeasureError(f"sweep has {len(pin_dbm)} points, needs at least {least_points}")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasureError(
            "input power must be strictly increasing (check the sign and order of the sweep)")
    return pin_dbm, pout_dbm


def p1db(pin_dbm, pout_dbm, small_signal_points=3):
    """Output 1 dB compression point against the sweep's own small-signal gain."""
    if small_signal_points < 1:
        raise MeasureError("small_signal_points must be at least 1")
    pin_dbm, pout_dbm = _sweep(pin_dbm, pout_dbm, small_signal_points + 2)
    gain = pout_dbm - pin_dbm
    reference = gain[:small_signal_points].mean()
    target = reference - 1.0

    # Find the first point 1 dB down
    below = np.flatnonzero(gain <= target)
    if len(below) == 0:
        least = gain.argmin()
        raise MeasureError(
            f"gain never compresses by 1 dB: small-signal gain {reference:.3f} dB, "
            f"least gain {gain[least]:.3f} dB at {pin_dbm[least]:.2f} dBm input")
    step = below[0]
    if step < small_signal_points:
        raise MeasureError(
            f"gain is already 1 dB down at {pin_dbm[step]:.2f} dBm, inside the "
            f"small-signal points; start the sweep at a lower drive")

    # Interpolate between the points around it
    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    pin_1db = pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])
    return P1dB(pout_dbm=pin_1db + target, pin_dbm=pin_1db, small_signal_gain_db=reference)


def gain_at_backoff(pin_dbm, pout_dbm, p1db_out_dbm, backoff_db=10):
    """Transducer gain in dB where the output is backoff_db below the output P1dB."""
    pin_dbm, pout_dbm = _sweep(pin_dbm, pout_dbm, 2)
    target = p1db_out_dbm - backoff_db
    if not pout_dbm[0] <= target <= pout_dbm.max():
        raise MeasureError(
            f"output {target:.2f} dBm is outside the sweep "
            f"({pout_dbm[0]:.2f} to {pout_dbm.max():.2f} dBm)")

    # Take the first crossing of the target output
    step = max(int(np.argmax(pout_dbm >= target)), 1)
    low, high = pout_dbm[step - 1], pout_dbm[step]
    if not high > low:
        raise MeasureError(f"output power is not increasing near {target:.2f} dBm")
    fraction = (target - low) / (high - low)
    pin_target = pin_dbm[step - 1] + fraction * (pin_dbm[step] - pin_dbm[step - 1])
    return float(target - pin_target)


# S-parameters

def read_touchstone(path, points=None):
    """skrf.Network of a .s2p written by wrs2p, after checking that it is whole.

    Give points to also check the number of frequency points of the sweep.
    """
    path, text = _read_text(path, "Touchstone file")
    if path.suffix.lower() != ".s2p":
        raise MeasureError(f"{path} is not a .s2p file")
    _check_whole(path, text)

    # Check the option line and the data rows
    lines = [line.split("!")[0] for line in text.splitlines()]
    options = [number for number, line in enumerate(lines) if line.strip().startswith("#")]
    if len(options) != 1:
        raise MeasureError(f"{path} must have exactly one option line, found {len(options)}")
    data_lines = lines[options[0] + 1:]
    data = _parse_rows(path, data_lines, 9, first_line=options[0] + 2)
    if len(data) == 0:
        raise MeasureError(f"{path} has no frequency points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} frequencies are not strictly increasing")
    if points is not None and len(data) != points:
        raise MeasureError(f"{path} has {len(data)} frequency points, expected {points}")

    network = skrf.Network(str(path))
    if len(network.f) != len(data):
        raise MeasureError(
            f"{path} gave {len(network.f)} frequency points from {len(data)} data rows")
    return network


def _two_port(network, f=None):
    if not isinstance(network, skrf.Network):
        if f is None:
            raise MeasureError("S-parameters without a skrf.Network need their frequencies")
        network = skrf.Network(f=np.asarray(f, float), s=np.asarray(network), f_unit="Hz")
    if network.nports != 2:
        raise MeasureError(f"expected a two-port, got {network.nports} ports")
    return network


def rollett(network, f=None):
    """Rollett K and Edwards-Sinsky mu over frequency.

    Takes an skrf.Network, or S-parameters of shape (n, 2, 2) with f in Hz.
    """
    network = _two_port(network, f)
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
        mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    return k, mu


def stability_minimum(network, f_lo, f_hi):
    """Least K, least mu and the frequency of least K from f_lo to f_hi."""
    network = _two_port(network)
    f = network.f
    slack = 1e-9 * f_hi
    if f[0] > f_lo + slack or f[-1] < f_hi - slack:
        raise MeasureError(
            f"network covers {f[0]:.6g} to {f[-1]:.6g} Hz, not {f_lo:.6g} to {f_hi:.6g} Hz")
    band = (f >= f_lo - slack) & (f <= f_hi + slack)
    k, mu = rollett(network)
    k, mu, f = k[band], mu[band], f[band]
    if np.any(np.isnan(k)) or np.any(np.isnan(mu)):
        raise MeasureError("K or mu is undefined inside the band")
    worst = int(np.argmin(k))
    return float(k[worst]), float(mu.min()), float(f[worst])


def s_db_at(network, i, j, f):
    """|Sij| in dB at f in Hz, i and j counted from 1, interpolated in dB."""
    if not (1 <= i <= network.nports and 1 <= j <= network.nports):
        raise MeasureError(f"S{i}{j} does not exist in a {network.nports}-port")
    if not network.f[0] <= f <= network.f[-1]:
        raise MeasureError(
            f"{f:.6g} Hz is outside {network.f[0]:.6g} to {network.f[-1]:.6g} Hz")
    magnitude_db = 20 * np.log10(np.abs(network.s[:, i - 1, j - 1]))
    return float(np.interp(f, network.f, magnitude_db))


# Mode stability

def resonance_margin(f, z_real, z_imag):
    """Least resistance of a one-port at its parallel resonances, and where it occurs.

    A parallel resonance is where the reactance falls through zero as the
    frequency rises. A negative resistance there means the mode oscillates with
    the port open. With no parallel resonance in the band, the least resistance
    over the band stands in, which is the stricter test.
    """
    f = _vector(f, "frequency")
    z_real = _vector(z_real, "resistance")
    z_imag = _vector(z_imag, "reactance")
    if not len(f) == len(z_real) == len(z_imag) or len(f) < 3:
        raise MeasureError("frequency, resistance and reactance need the same length of at least 3")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency is not increasing")

    # Interpolate the resistance where the reactance falls through zero
    falls = np.nonzero((z_imag[:-1] > 0) & (z_imag[1:] <= 0))[0]
    if len(falls) == 0:
        worst = int(np.argmin(z_real))
        return float(z_real[worst]), float(f[worst])
    share = z_imag[falls] / (z_imag[falls] - z_imag[falls + 1])
    resistance = z_real[falls] + share * (z_real[falls + 1] - z_real[falls])
    frequency = f[falls] + share * (f[falls + 1] - f[falls])
    worst = int(np.argmin(resistance))
    return float(resistance[worst]), float(frequency[worst])

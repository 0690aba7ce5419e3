"""Complex-baseband model of the amplifier"""

import re
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from duitap import measure
from duitap.measure import MeasureError

R_LOAD = 50.0
SMALL_SIGNAL_POINTS = 3
SWEEP_STEP_DB = 0.01
LEAST_POINTS = 4

TONE_SPACING_HZ = 1e6
SPECTRUM_POINTS = 1024
BACKOFF_DB = 10.0

SECTION_COLUMNS = ("input_v", "output_v", "phase_deg")
STEPS_COLUMNS = ("pin_dbm", "pout_dbm", "phase_deg", "pdc_w")

Spectrum = namedtuple("Spectrum", ["offset_hz", "output_v"])
TwoTone = namedtuple("TwoTone", ["tone_in_dbm", "output_dbm", "tone_out_dbm", "im3_dbc", "im5_dbc", "spectrum"])
Steps = namedtuple("Steps", ["pin_dbm", "pout_dbm", "phase_deg", "pdc_w", "corner"])


def available_dbm(source_v):
    """Available power in dBm of a 50 ohm source of open-circuit peak amplitude source_v."""
    return 10 * np.log10(measure.available_power_w(source_v) / 1e-3)


def source_v(level_dbm):
    """Open-circuit peak amplitude of a 50 ohm source of this available power."""
    return np.sqrt(8 * R_LOAD * 1e-3 * 10 ** (np.asarray(level_dbm, float) / 10))


# Sections

def _check_points(input_v, output_v, phase_deg, where, first_line=None):
    """Refuse a table that cannot be a section's sweep, naming the point (or the file's line)."""
    def at(index):
        return f"line {first_line + index}" if first_line is not None else f"point {index + 1}"

    columns = dict(zip(SECTION_COLUMNS, (input_v, output_v, phase_deg)))
    for name, values in columns.items():
        if values.ndim != 1 or len(values) != len(input_v):
            raise MeasureError(f"{where}: {name} must be one-dimensional and as long as input_v")
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise MeasureError(f"{where} {at(bad[0])}: {name} is not finite")
    if len(input_v) < LEAST_POINTS:
        raise MeasureError(f"{where} has {len(input_v)} points, needs at least {LEAST_POINTS}")

    # Check signs and order
    for name in ("input_v", "output_v"):
        bad = np.flatnonzero(columns[name] <= 0)
        if len(bad):
            raise MeasureError(
                f"{where} {at(bad[0])}: {name} is {columns[name][bad[0]]:g}, but amplitudes are "
                f"positive (is the sign swapped?)")
    bad = np.flatnonzero(np.diff(input_v) <= 0)
    if len(bad):
        raise MeasureError(
            f"{where} {at(bad[0] + 1)}: input_v {input_v[bad[0] + 1]:g} after {input_v[bad[0]]:g} "
            f"is not strictly increasing (check the sign and order of the sweep)")
    bad = np.flatnonzero(np.abs(np.diff(phase_deg)) >= 180)
    if len(bad):
        raise MeasureError(
            f"{where} {at(bad[0] + 1)}: phase_deg jumps by {np.diff(phase_deg)[bad[0]]:.1f} degrees; "
            f"write it unwrapped")


class Section:
    """AM-AM and AM-PM of one section, y = f(|x|) exp(j(arg x + phi(|x|))).

    Gain in dB and phase are cubic splines against the input level in dB, with zero slope at the
    first point. Below the first point the gain and phase are held, so the section is linear there.
    An input above the last point is refused.
    """

    def __init__(self, input_v, output_v, phase_deg, name="section", corner="tt"):
        self.input_v = np.asarray(input_v, float)
        self.output_v = np.asarray(output_v, float)
        self.phase_deg = np.asarray(phase_deg, float)
        self.name, self.corner = name, corner
        _check_points(self.input_v, self.output_v, self.phase_deg, f"section {name} at {corner}")

        level_db = 20 * np.log10(self.input_v)
        gain_db = 20 * np.log10(self.output_v / self.input_v)
        ends = ((1, 0.0), "not-a-knot")
        self._gain_db = CubicSpline(level_db, gain_db, bc_type=ends)
        self._phase_deg = CubicSpline(level_db, self.phase_deg, bc_type=ends)

    @classmethod
    def from_phasors(cls, input_phasor, output_phasor, name="section", corner="tt"):
        """A section from the input and output phasors of each step of a sweep."""
        input_phasor = np.asarray(input_phasor, complex)
        output_phasor = np.asarray(output_phasor, complex)
        phase = np.degrees(np.unwrap(np.angle(output_phasor / input_phasor)))
        return cls(np.abs(input_phasor), np.abs(output_phasor), phase, name, corner)

    def _level_db(self, amplitude):
        amplitude = np.asarray(amplitude, float)
        top = self.input_v[-1]
        if np.any(amplitude > top * (1 + 1e-9)):
            raise MeasureError(
                f"input amplitude {amplitude.max():.6g} V is above the last point of section "
                f"{self.name} at {self.corner} ({top:.6g} V)")
        return 20 * np.log10(np.maximum(amplitude, self.input_v[0]))

    def gain_db(self, amplitude):
        return self._gain_db(self._level_db(amplitude))

    def amplitude(self, amplitude):
        """f(|x|): the output amplitude."""
        return np.asarray(amplitude, float) * 10 ** (self.gain_db(amplitude) / 20)

    def phase(self, amplitude):
        """phi(|x|) in radians."""
        return np.radians(self._phase_deg(self._level_db(amplitude)))

    def __call__(self, envelope):
        x = np.asarray(envelope, complex)
        return self.amplitude(np.abs(x)) * np.exp(1j * (np.angle(x) + self.phase(np.abs(x))))

    def inverse(self):
        """The section that undoes this one, from the same points with input and output swapped."""
        if np.any(np.diff(self.output_v) <= 0):
            raise MeasureError(
                f"section {self.name} at {self.corner} cannot be inverted: its output is not "
                f"strictly increasing")
        return Section(self.output_v, self.input_v, -self.phase_deg, f"{self.name} inverse", self.corner)


# Cascade

class Chain:
    """Sections in cascade; the first takes the source's open-circuit amplitude."""

    def __init__(self, *sections):
        if not sections:
            raise MeasureError("a chain needs at least one section")
        self.sections = sections

    def __call__(self, envelope):
        for section in self.sections:
            envelope = section(envelope)
        return envelope

    def inside(self, amplitude):
        """How many of the increasing input amplitudes pass every section inside its table."""
        envelope = np.asarray(amplitude, complex)
        count = len(envelope)
        for section in self.sections:
            outside = np.flatnonzero(np.abs(envelope[:count]) > section.input_v[-1] * (1 + 1e-9))
            if len(outside):
                count = outside[0]
            envelope = section(envelope[:count])
        return count

    def sweep(self):
        """Available input power, output power into 50 ohm and phase over the tables' range.

        The first points are the first table's own, so that the small-signal gain is taken where
        the bench takes it. A fine grid follows up to the first table's last point, or to where a
        later section's input would leave its table.
        """
        table = self.sections[0].input_v
        if len(table) < SMALL_SIGNAL_POINTS + 2:
            raise MeasureError(f"the first table has {len(table)} points, too few for P1dB")
        first = 20 * np.log10(table[SMALL_SIGNAL_POINTS - 1])
        last = 20 * np.log10(table[-1])
        grid = 10 ** (np.arange(first, last, SWEEP_STEP_DB)[1:] / 20)
        amplitude = np.concatenate((table[:SMALL_SIGNAL_POINTS], grid, table[-1:]))
        count = self.inside(amplitude)
        if count < SMALL_SIGNAL_POINTS + 2:
            raise MeasureError(
                f"the tables meet only below {available_dbm(amplitude[count]):.2f} dBm of drive: "
                f"a later table ends below the output of the one before it")
        amplitude = amplitude[:count]
        output = self(amplitude)
        return available_dbm(amplitude), measure.power_dbm(output, R_LOAD), np.degrees(np.angle(output))

    def p1db(self):
        """Output P1dB against the small-signal gain of the first table's first points."""
        pin_dbm, pout_dbm, _ = self.sweep()
        return measure.p1db(pin_dbm, pout_dbm, SMALL_SIGNAL_POINTS)

    def tones(self, tone_v, count, spacing_hz=TONE_SPACING_HZ, points=SPECTRUM_POINTS):
        """Output spectrum of count equal tones, spacing_hz apart, of open-circuit amplitude tone_v each.

        The envelope is sampled over one beat period, so every product falls on a bin. Offsets are
        from the middle of the tones, and each bin holds a peak amplitude in volts.
        """
        time = np.arange(points) / (points * spacing_hz)
        envelope = tone_v * sum(np.exp(2j * np.pi * k * spacing_hz * time) for k in range(count))
        output = np.fft.fft(self(envelope)) / points
        bins = np.fft.fftfreq(points, 1 / points)
        order = np.argsort(bins)
        return Spectrum((bins[order] - (count - 1) / 2) * spacing_hz, np.abs(output[order]))

    def two_tone(self, tone_v, spacing_hz=TONE_SPACING_HZ, points=SPECTRUM_POINTS):
        """Two equal tones: their output power, the weaker tone, and the larger IM3 and IM5 against it."""
        spectrum = self.tones(tone_v, 2, spacing_hz, points)
        order = np.rint(spectrum.offset_hz / spacing_hz - 0.5).astype(int)

        def line(k):
            return spectrum.output_v[order == k][0]

        tone = min(line(-1), line(0))
        im3 = max(line(-2), line(1))
        im5 = max(line(-3), line(2))
        both = measure.power_dbm(np.hypot(line(-1), line(0)), R_LOAD)
        return TwoTone(available_dbm(tone_v), float(both), float(measure.power_dbm(tone, R_LOAD)),
                       20 * np.log10(im3 / tone), 20 * np.log10(im5 / tone), spectrum)

    def im3(self, backoff_db=BACKOFF_DB, p1db_dbm=None, spacing_hz=TONE_SPACING_HZ):
        """Two tones whose output power together is backoff_db below the model's output P1dB.

        Each tone is then 3 dB lower still, because back-off is counted in output power as for
        a single tone.
        """
        if p1db_dbm is None:
            p1db_dbm = self.p1db().pout_dbm
        target = p1db_dbm - backoff_db
        table = self.sections[0].input_v

        # Keep the envelope's peak, twice a tone, inside the tables
        pin_dbm = self.sweep()[0]
        low, high = table[0] / 100, source_v(pin_dbm[-1]) / 2

        def miss(tone_v):
            return self.two_tone(tone_v, spacing_hz).output_dbm - target

        if not miss(low) < 0 < miss(high):
            raise MeasureError(
                f"no two-tone drive inside the tables gives {target:.2f} dBm of output "
                f"({p1db_dbm:.2f} dBm less {backoff_db:g} dB)")
        return self.two_tone(brentq(miss, low, high, xtol=1e-12, rtol=1e-12), spacing_hz)


def figures(drive, cells, transistor_p1db_dbm=None, backoff_db=BACKOFF_DB):
    """The figures that the pa bench prints from its two sections."""
    chain = Chain(drive, cells)
    p1db = chain.p1db().pout_dbm
    result = {"model_p1db_dbm": float(p1db)}
    if transistor_p1db_dbm is not None:
        result["model_err_db"] = float(abs(p1db - transistor_p1db_dbm))
    result["model_im3_dbc"] = float(chain.im3(backoff_db, p1db).im3_dbc)
    return result


# Table files

TITLE = re.compile(r"^# duitap (section (\w+)|pa steps) at (\w+)$")
POINTS = re.compile(r"^# points = (\d+)$")


def _write_csv(path, title, columns, rows):
    if not TITLE.match(f"# duitap {title}"):
        raise MeasureError(f"'{title}' cannot be a table's title; name and corner must be single words")
    rows = np.column_stack(rows)
    lines = [f"# duitap {title}", f"# points = {len(rows)}", ",".join(columns)]
    lines += [",".join(f"{value:.9g}" for value in row) for row in rows]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def _read_csv(path, columns, steps=False):
    """Title match and rows of a table file, after checking that it is whole."""
    path, text = measure._read_text(path, "table")
    measure._check_whole(path, text)
    lines = text.splitlines()

    # Check the header
    if len(lines) < 3:
        raise MeasureError(f"{path} is truncated: it ends inside its three header lines")
    title = TITLE.match(lines[0].strip())
    if not title:
        raise MeasureError(f"{path} line 1 is '{lines[0]}', not '# duitap section NAME at CORNER'")
    if steps and title[2]:
        raise MeasureError(f"{path} holds section {title[2]}, not pa steps")
    if not steps and not title[2]:
        raise MeasureError(f"{path} holds pa steps, not a section")
    count = POINTS.match(lines[1].strip())
    if not count:
        raise MeasureError(f"{path} line 2 is '{lines[1]}', not '# points = N'")
    if lines[2].replace(" ", "") != ",".join(columns):
        raise MeasureError(f"{path} line 3 is '{lines[2]}', not '{','.join(columns)}'")

    # Parse the rows and count them against the header
    rows = [line.replace(",", " ") for line in lines[3:]]
    data = measure._parse_rows(path, rows, len(columns), first_line=4)
    expected = int(count[1])
    if len(data) < expected:
        raise MeasureError(
            f"{path} is truncated: it has {len(data)} of the {expected} rows that its header gives")
    if len(data) > expected:
        raise MeasureError(f"{path} has {len(data)} rows, but its header gives {expected}")
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        raise MeasureError(f"{path} line {bad[0][0] + 4}: {columns[bad[0][1]]} is not finite")
    return title, data


def write_table(path, section):
    """Write a section's points with the header that read_table checks."""
    return _write_csv(path, f"section {section.name} at {section.corner}", SECTION_COLUMNS,
                      (section.input_v, section.output_v, section.phase_deg))


def read_table(path, name=None, corner=None):
    """Read a section's table; give name or corner to check that the file is the one expected."""
    title, data = _read_csv(path, SECTION_COLUMNS)
    found = (title[2], title[3])
    expected = (name or found[0], corner or found[1])
    if found != expected:
        raise MeasureError(
            f"{path} is section {found[0]} at {found[1]}, expected {expected[0]} at {expected[1]}")
    _check_points(data[:, 0], data[:, 1], data[:, 2], str(path), first_line=4)
    return Section(data[:, 0], data[:, 1], data[:, 2], found[0], found[1])


def _check_steps(data, where):
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{where}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{where}: pin_dbm is not strictly increasing (check the sign and order)")
    if np.any(data[:, 3] <= 0):
        raise MeasureError(f"{where}: pdc_w must be positive")


def write_steps(path, pin_dbm, pout_dbm, phase_deg, pdc_w, corner):
    """Write the whole chain's swept points: available input, output, phase and supply power."""
    columns = [np.asarray(values, float) for values in (pin_dbm, pout_dbm, phase_deg, pdc_w)]
    if len({values.shape for values in columns}) != 1 or columns[0].ndim != 1:
        raise MeasureError("pa steps need four one-dimensional columns of one length")
    _check_steps(np.column_stack(columns), f"pa steps at {corner}")
    return _write_csv(path, f"pa steps at {corner}", STEPS_COLUMNS, columns)


def read_steps(path, corner=None):
    """Read the whole chain's swept points, written by write_steps."""
    title, data = _read_csv(path, STEPS_COLUMNS, steps=True)
    if corner and title[3] != corner:
        raise MeasureError(f"{path} holds pa steps at {title[3]}, expected {corner}")
    _check_steps(data, str(path))
    return Steps(*data.T, title[3])

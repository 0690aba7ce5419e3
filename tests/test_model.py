"""Complex-baseband model tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from duitap import measure, model
from duitap.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
R = 50.0

# the pa bench's drive levels, in dBm of available source power
LEVELS_DBM = [-27, -24, -21, -16, -12, -9, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5]
SOURCE_V = model.source_v(LEVELS_DBM)

# the pa bench's cell-gate amplitudes, against the largest that the drive reached
CELLS_SPAN = [1 / 30, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1]

# the level where tanh(x) / x is 1 dB down
X_1DB = brentq(lambda x: np.tanh(x) / x - 10 ** (-1 / 20), 1e-3, 5)


@pytest.fixture(scope="module")
def cases():
    CASES.mkdir(parents=True, exist_ok=True)
    return CASES


def dbm(volts_peak):
    return 10 * np.log10(np.asarray(volts_peak) ** 2 / (2 * R) / 1e-3)


def tanh_section(input_v, gain, limit_v, name="cells", corner="tt", phase_deg=-30.0):
    """Output limit_v tanh(gain x / limit_v), with an AM-PM that grows as the input power."""
    output = limit_v * np.tanh(gain * input_v / limit_v)
    phase = phase_deg - 12.0 * (input_v / input_v[-1]) ** 2
    return model.Section(input_v, output, phase, name, corner)


def cubic_section(input_v, gain, iip3_v, phase_deg=40.0):
    """Envelope gain(1 - |x|^2 / iip3_v^2); iip3_v is the tone amplitude where IM3 meets the tone."""
    output = gain * input_v * (1 - (input_v / iip3_v) ** 2)
    return model.Section(input_v, output, np.full(len(input_v), phase_deg), "cells", "tt")


def cubic_im3_dbc(x):
    """Closed form for two tones of amplitude x iip3_v: IM3 of x^3 against a tone of x(1 - 3x^2)."""
    return 20 * np.log10(x**2 / (1 - 3 * x**2))


# Compression

def test_tanh_section_gives_its_p1db():
    gain, limit = 5.0, 4.0
    section = tanh_section(SOURCE_V, gain, limit)

    # Take P1dB from the root of tanh(x) / x, against the true small-signal gain
    pout_expected = dbm(limit * np.tanh(X_1DB))
    pin_expected = model.available_dbm(X_1DB * limit / gain)
    result = model.Chain(section).p1db()
    print(f"tanh: model P1dB {result.pout_dbm:.4f} dBm at {result.pin_dbm:.4f} dBm, "
          f"expected {pout_expected:.4f} dBm at {pin_expected:.4f} dBm")
    assert abs(result.pout_dbm - pout_expected) < 0.05
    assert abs(result.pin_dbm - pin_expected) < 0.05

    # An available power of Vs^2 / (8 R) and an output of V^2 / (2 R) give 20 log(2 x 5) dB
    assert result.small_signal_gain_db == pytest.approx(20 * np.log10(2 * gain), abs=0.02)


def test_linear_drive_and_tanh_cells_in_cascade():
    drive_gain, drive_phase = 2.5, 150.0
    drive = model.Section(SOURCE_V, drive_gain * SOURCE_V, np.full(len(SOURCE_V), drive_phase),
                          "drive", "ss_hot")
    gate_v = drive_gain * SOURCE_V[-1] * np.array(CELLS_SPAN)
    cells = tanh_section(gate_v, 2.2, 4.5, corner="ss_hot")
    chain = model.Chain(drive, cells)

    # The drive's gain moves the input P1dB and leaves the output P1dB
    pout_expected = dbm(4.5 * np.tanh(X_1DB))
    pin_expected = model.available_dbm(X_1DB * 4.5 / 2.2 / drive_gain)
    result = chain.p1db()
    print(f"cascade: model P1dB {result.pout_dbm:.4f} dBm at {result.pin_dbm:.4f} dBm, "
          f"expected {pout_expected:.4f} dBm at {pin_expected:.4f} dBm")
    assert abs(result.pout_dbm - pout_expected) < 0.05
    assert abs(result.pin_dbm - pin_expected) < 0.05

    # Add the phases below both first points
    phase = np.degrees(np.angle(chain(np.array([1e-3]))))[0]
    assert phase == pytest.approx(drive_phase + cells.phase_deg[0], abs=1e-6)

    figures = model.figures(drive, cells, transistor_p1db_dbm=pout_expected + 0.3)
    print(f"cascade figures: {figures}")
    assert sorted(figures) == ["model_err_db", "model_im3_dbc", "model_p1db_dbm"]
    assert figures["model_err_db"] == pytest.approx(abs(result.pout_dbm - pout_expected - 0.3))


def test_sweep_ends_where_the_cells_table_ends():
    drive = model.Section(SOURCE_V, 2.5 * SOURCE_V, np.zeros(len(SOURCE_V)), "drive", "tt")
    gate_v = 2.5 * SOURCE_V[-1] * np.array(CELLS_SPAN)
    whole = model.Chain(drive, tanh_section(gate_v, 2.2, 4.5))
    short = model.Chain(drive, tanh_section(gate_v[:-4], 2.2, 4.5))

    # Keep P1dB (1.41 V at the gates) inside the short table, which ends at 1.97 V
    pin_whole, pin_short = whole.sweep()[0], short.sweep()[0]
    print(f"sweep ends at {pin_whole[-1]:.2f} dBm with the whole cells table, {pin_short[-1]:.2f} dBm "
          f"with the short one; P1dB {whole.p1db().pout_dbm:.4f} and {short.p1db().pout_dbm:.4f} dBm")
    assert pin_whole[-1] == pytest.approx(LEVELS_DBM[-1])
    assert model.available_dbm(gate_v[-5] / 2.5) - model.SWEEP_STEP_DB <= pin_short[-1]
    assert pin_short[-1] <= model.available_dbm(gate_v[-5] / 2.5)
    assert short.p1db().pout_dbm == pytest.approx(whole.p1db().pout_dbm, abs=0.005)

    with pytest.raises(MeasureError, match="the tables meet only below"):
        model.Chain(drive, tanh_section(gate_v[:4] / 10, 2.2, 4.5)).p1db()


def test_p1db_needs_compression_inside_the_table():
    section = tanh_section(SOURCE_V, 5.0, 40.0)
    with pytest.raises(MeasureError, match="never compresses by 1 dB"):
        model.Chain(section).p1db()


# Two tones

@pytest.mark.parametrize("x", [0.05, 0.1, 0.2])
def test_cubic_section_gives_closed_form_im3(x):
    iip3 = 2.0
    section = cubic_section(SOURCE_V * 0.5 * iip3 / SOURCE_V[-1], 3.0, iip3)
    result = model.Chain(section).two_tone(x * iip3)
    expected = cubic_im3_dbc(x)
    print(f"cubic, tone at {x} of IIP3: IM3 {result.im3_dbc:.3f} dBc, closed form {expected:.3f} dBc, "
          f"IM5 {result.im5_dbc:.1f} dBc")
    assert abs(result.im3_dbc - expected) < 0.2
    assert result.im5_dbc < expected - 40


def test_cubic_im3_at_back_off():
    iip3, gain = 2.0, 3.0
    section = cubic_section(SOURCE_V * 0.5 * iip3 / SOURCE_V[-1], gain, iip3)
    result = model.Chain(section).im3(backoff_db=10)

    # Solve both tones together 10 dB below the closed-form P1dB for the tone amplitude
    p1db_out = dbm(gain * iip3 * np.sqrt(1 - 10 ** (-1 / 20)) * 10 ** (-1 / 20))
    x = brentq(lambda x: dbm(gain * iip3 * x * (1 - 3 * x**2)) + 10 * np.log10(2) - (p1db_out - 10),
               1e-4, 0.3)
    expected = cubic_im3_dbc(x)
    print(f"cubic at 10 dB back-off: both tones {result.output_dbm:.3f} dBm against P1dB "
          f"{p1db_out:.3f} dBm, IM3 {result.im3_dbc:.3f} dBc, closed form {expected:.3f} dBc")
    assert abs(result.im3_dbc - expected) < 0.2
    assert result.tone_out_dbm == pytest.approx(p1db_out - 10 - 10 * np.log10(2), abs=0.05)


def test_linear_section_passes_tones_at_their_power():
    section = model.Section(SOURCE_V, 4.0 * SOURCE_V, np.full(len(SOURCE_V), 10.0), "drive", "tt")
    chain = model.Chain(section)

    # A 0.1 V source tone is 0.025 mW available and comes out 4 x 0.1 V peak into 50 ohm
    one = chain.tones(0.1, 1)
    peak = one.output_v.argmax()
    print(f"one tone: {one.output_v[peak]:.6f} V at {one.offset_hz[peak]:.0f} Hz")
    assert one.output_v[peak] == pytest.approx(0.4, rel=1e-9)
    assert one.offset_hz[peak] == 0
    assert np.sort(one.output_v)[-2] < 1e-12

    two = chain.two_tone(0.1)
    print(f"two tones: {two.tone_out_dbm:.4f} dBm a tone, {two.output_dbm:.4f} dBm both, "
          f"IM3 {two.im3_dbc:.1f} dBc")
    assert two.tone_in_dbm == pytest.approx(10 * np.log10(0.1**2 / 400 / 1e-3))
    assert two.tone_out_dbm == pytest.approx(dbm(0.4), abs=1e-9)
    assert two.output_dbm == pytest.approx(dbm(0.4) + 10 * np.log10(2), abs=1e-9)
    assert two.im3_dbc < -200


# Cascade with the inverse

def test_section_and_its_inverse_give_the_input_back():
    section = tanh_section(SOURCE_V, 5.0, 2.0)
    chain = model.Chain(section, section.inverse())

    # Seeded envelope samples over the whole table, below its first point too
    rng = np.random.default_rng(7)
    envelope = rng.uniform(0, SOURCE_V[-1], 4000) * np.exp(2j * np.pi * rng.uniform(size=4000))
    output = chain(envelope)
    error_db = np.max(np.abs(20 * np.log10(np.abs(output) / np.abs(envelope))))
    error_deg = np.max(np.abs(np.degrees(np.angle(output / envelope))))
    print(f"section and inverse: worst {error_db:.4f} dB and {error_deg:.4f} degrees")
    assert error_db < 0.02
    assert error_deg < 0.1

    with pytest.raises(MeasureError, match="cannot be inverted"):
        output = 2.0 * np.tanh(5.0 * SOURCE_V / 2.0)
        model.Section(SOURCE_V, np.minimum(output, 1.9), np.zeros(len(SOURCE_V))).inverse()


def test_section_refuses_input_above_its_table():
    section = tanh_section(SOURCE_V, 5.0, 2.0)
    with pytest.raises(MeasureError, match="above the last point of section cells at tt"):
        section(np.array([SOURCE_V[-1] * 1.01]))


def test_section_from_phasors_unwraps_the_phase():
    input_phasor = SOURCE_V * np.exp(0.3j)
    output_phasor = 3 * SOURCE_V * np.exp(1j * (np.radians(np.linspace(170, 200, len(SOURCE_V))) + 0.3))
    section = model.Section.from_phasors(input_phasor, output_phasor, "drive", "tt")
    print(f"phase from {section.phase_deg[0]:.2f} to {section.phase_deg[-1]:.2f} degrees")
    np.testing.assert_allclose(section.phase_deg, np.linspace(170, 200, len(SOURCE_V)), atol=1e-9)
    np.testing.assert_allclose(section.output_v, 3 * SOURCE_V)


# Table files

def test_table_round_trip(cases):
    section = tanh_section(SOURCE_V, 5.0, 2.0, "drive", "ss_cold")
    path = model.write_table(cases / "section_drive.csv", section)
    lines = path.read_text().splitlines()
    print("\n".join(lines[:4]))
    assert lines[:3] == ["# duitap section drive at ss_cold", "# points = 19", "input_v,output_v,phase_deg"]

    read = model.read_table(path, "drive", "ss_cold")
    assert (read.name, read.corner) == ("drive", "ss_cold")
    np.testing.assert_allclose(read.input_v, section.input_v, rtol=1e-8)
    np.testing.assert_allclose(read.output_v, section.output_v, rtol=1e-8)
    np.testing.assert_allclose(read.phase_deg, section.phase_deg, rtol=1e-8)

    with pytest.raises(MeasureError, match="is section drive at ss_cold, expected cells at ss_cold"):
        model.read_table(path, "cells")
    with pytest.raises(MeasureError, match="expected drive at tt"):
        model.read_table(path, "drive", "tt")


def test_steps_round_trip(cases):
    pin = np.array(LEVELS_DBM, float)
    path = model.write_steps(cases / "pa_steps.csv", pin, pin + 20, np.linspace(-27, -9, 19),
                             np.linspace(0.09, 0.26, 19), "tt")
    steps = model.read_steps(path, "tt")
    np.testing.assert_allclose(steps.pout_dbm, pin + 20)
    assert steps.corner == "tt"
    with pytest.raises(MeasureError, match="holds pa steps, not a section"):
        model.read_table(path)
    with pytest.raises(MeasureError, match="pin_dbm is not strictly increasing"):
        model.write_steps(cases / "pa_steps_reversed.csv", pin[::-1], pin + 20, pin, pin + 30, "tt")
    with pytest.raises(MeasureError, match="not pa steps"):
        model.read_steps(model.write_table(cases / "section_cells.csv", tanh_section(SOURCE_V, 5.0, 2.0)))


def write_good(cases):
    return model.write_table(cases / "section_good.csv", tanh_section(SOURCE_V, 5.0, 2.0)).read_text()


def test_table_with_swapped_sign_is_refused(cases):
    lines = write_good(cases).splitlines(keepends=True)

    # Negate one output amplitude
    fields = lines[8].split(",")
    negative = cases / "section_negative_output.csv"
    negative.write_text("".join(lines[:8]) + ",".join([fields[0], "-" + fields[1], fields[2]]) + "".join(lines[9:]))
    with pytest.raises(MeasureError, match=r"line 9: output_v is -[0-9.]+, but amplitudes are positive"):
        model.read_table(negative)

    # Negate every input amplitude, which also reverses their order
    negated = cases / "section_negative_input.csv"
    negated.write_text("".join(lines[:3]) + "".join("-" + line for line in lines[3:]))
    with pytest.raises(MeasureError, match="line 4: input_v is -[0-9.]+, but amplitudes are positive"):
        model.read_table(negated)

    # Write the rows from the top of the sweep down
    reversed_rows = cases / "section_reversed.csv"
    reversed_rows.write_text("".join(lines[:3]) + "".join(lines[3:][::-1]))
    with pytest.raises(MeasureError, match="line 5: input_v .* is not strictly increasing"):
        model.read_table(reversed_rows)

    with pytest.raises(MeasureError, match="point 1: output_v is -0.1, but amplitudes are positive"):
        model.Section(SOURCE_V, -0.1 * np.ones(len(SOURCE_V)), np.zeros(len(SOURCE_V)))
    print("negative amplitudes and a reversed sweep were refused")


def test_truncated_table_is_refused(cases):
    text = write_good(cases)
    lines = text.splitlines(keepends=True)

    # Cut the file inside its last row
    cut = cases / "section_cut.csv"
    cut.write_text(text[:-9])
    with pytest.raises(MeasureError, match="is truncated: the last row is cut short"):
        model.read_table(cut)

    # Cut the last row at a comma and end the line
    short_row = cases / "section_short_row.csv"
    short_row.write_text("".join(lines[:-1]) + lines[-1][:lines[-1].rfind(",")] + "\n")
    with pytest.raises(MeasureError, match="truncated: its last row, line 22, has 2 of 3 columns"):
        model.read_table(short_row)

    # Drop the last two rows
    missing = cases / "section_missing_rows.csv"
    missing.write_text("".join(lines[:-2]))
    with pytest.raises(MeasureError, match="is truncated: it has 17 of the 19 rows"):
        model.read_table(missing)

    # Keep only the header
    header = cases / "section_header_only.csv"
    header.write_text("".join(lines[:2]))
    with pytest.raises(MeasureError, match="ends inside its three header lines"):
        model.read_table(header)

    with pytest.raises(MeasureError, match="does not exist"):
        model.read_table(cases / "section_absent.csv")
    print("cut, short, missing and absent tables were refused")


def test_garbled_table_is_refused(cases):
    lines = write_good(cases).splitlines(keepends=True)

    no_title = cases / "section_no_title.csv"
    no_title.write_text("".join(lines[1:]))
    with pytest.raises(MeasureError, match="line 1 is"):
        model.read_table(no_title)

    wrapped = cases / "section_wrapped.csv"
    rows = [line.rstrip("\n").split(",") for line in lines[3:]]
    rows[10][2] = str(float(rows[10][2]) + 360)
    wrapped.write_text("".join(lines[:3]) + "".join(",".join(row) + "\n" for row in rows))
    with pytest.raises(MeasureError, match="line 14: phase_deg jumps by 3[0-9.]+ degrees; write it unwrapped"):
        model.read_table(wrapped)

    not_finite = cases / "section_nan.csv"
    not_finite.write_text("".join(lines[:5]) + "nan,0.1,-30\n" + "".join(lines[6:]))
    with pytest.raises(MeasureError, match="line 6: input_v is not finite"):
        model.read_table(not_finite)
    print("a table without its title, with a wrapped phase or with nan was refused")

"""Rugged bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

from benchload import load_bench

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

rugged = load_bench("rugged")
MeasureError = rugged.measure.MeasureError
F0 = 1.732e9
OMEGA = 2 * np.pi * F0


# Load and its reflection

def test_reflection_of_known_loads():
    # 150 ohm alone reflects +0.5, 16.67 ohm -0.5
    assert rugged.reflection(rugged.Load(150.0, None, None)) == pytest.approx(0.5, abs=1e-12)
    assert rugged.reflection(rugged.Load(50 / 3, None, None)) == pytest.approx(-0.5, abs=1e-12)

    # 30 + 40j ohm is 83.33 ohm in parallel with 0.016 S of inductive susceptance, or 5.743 nH
    inductive = rugged.Load(250 / 3, 1 / (OMEGA * 0.016), None)
    assert inductive.inductance == pytest.approx(5.7434e-9, rel=1e-4)
    assert rugged.reflection(inductive) == pytest.approx(0.5j, abs=1e-9)

    # the same susceptance as a capacitor, 1.470 pF, reflects -0.5j
    capacitive = rugged.Load(250 / 3, None, 0.016 / OMEGA)
    assert capacitive.capacitance == pytest.approx(1.4702e-12, rel=1e-4)
    assert rugged.reflection(capacitive) == pytest.approx(-0.5j, abs=1e-9)


def test_load_for_each_phase_reflects_its_gamma():
    for phase in rugged.PHASES_DEG:
        gamma = 0.5 * np.exp(1j * np.radians(phase))
        load = rugged.load_for(gamma)
        print(f"{phase} deg: {rugged.describe(load)}")
        assert load.resistance > 0
        assert not (load.inductance and load.capacitance)
        assert rugged.reflection(load) == pytest.approx(gamma, abs=1e-9)


def test_load_for_picks_inductor_above_and_capacitor_below_the_axis():
    above = rugged.load_for(0.5j)
    assert above.resistance == pytest.approx(250 / 3)
    assert above.inductance == pytest.approx(5.7434e-9, rel=1e-4)
    assert above.capacitance is None

    below = rugged.load_for(-0.5j)
    assert below.resistance == pytest.approx(250 / 3)
    assert below.capacitance == pytest.approx(1.4702e-12, rel=1e-4)
    assert below.inductance is None

    assert rugged.load_for(0.5) == rugged.Load(pytest.approx(150.0), None, None)
    assert rugged.load_for(-0.5) == rugged.Load(pytest.approx(50 / 3), None, None)


def test_load_lines_keep_a_dc_path():
    lines = rugged.load_lines(rugged.load_for(0.5j))
    assert lines[0].split()[:3] == ["Rload", "rfout", "0"]
    assert float(lines[0].split()[3]) == pytest.approx(250 / 3, rel=1e-6)
    assert lines[1].split()[:3] == ["Lload", "rfout", "0"]
    assert [line.split()[0] for line in rugged.load_lines(rugged.load_for(-0.5j))] == ["Rload", "Cload"]
    assert [line.split()[0] for line in rugged.load_lines(rugged.load_for(0.5))] == ["Rload"]


def test_load_rejects_bad_values():
    with pytest.raises(MeasureError, match="below 1"):
        rugged.load_for(1.0)
    with pytest.raises(MeasureError, match="below 1"):
        rugged.load_for(np.nan)
    with pytest.raises(MeasureError, match="positive"):
        rugged.reflection(rugged.Load(-50.0, None, None))
    with pytest.raises(MeasureError, match="positive"):
        rugged.reflection(rugged.Load(np.nan, None, None))


# Peaks and the worst phase

def record_of(**waves):
    time = np.linspace(0, 4 / F0, 401)
    record = {"time": time}
    for name, (offset, amplitude, phase) in waves.items():
        record[f"v(xdut.{name})"] = offset + amplitude * np.cos(OMEGA * time + phase)
    return record


def test_peak_voltage_of_known_pairs():
    record = record_of(ga_p=(0.5, 0.4, 0.0), da_p=(1.9, 1.7, np.pi), cg=(1.9, 0.2, 0.0))
    inside = np.ones(len(record["time"]), bool)

    # a node to ground peaks at its offset plus its amplitude
    assert rugged.peak_voltage(record, [("ga_p", "0")], inside) == pytest.approx(0.9, abs=1e-9)

    # the drain against its antiphase cascode gate peaks at 1.7 + 0.2 above the common offset
    pairs = [("da_p", "cg"), ("ga_p", "0")]
    assert rugged.peak_voltage(record, pairs, inside) == pytest.approx(1.9, abs=1e-9)
    assert rugged.peak_voltage(record, pairs[::-1], inside) == pytest.approx(1.9, abs=1e-9)

    # a pair read in either order gives the same magnitude
    assert rugged.peak_voltage(record, [("cg", "da_p")], inside) == pytest.approx(1.9, abs=1e-9)


def test_peak_voltage_reads_only_the_window():
    record = record_of(da_p=(0.0, 1.0, 0.0))
    record["v(xdut.da_p)"][:50] = 5.0
    inside = record["time"] > record["time"][60]
    assert rugged.peak_voltage(record, [("da_p", "0")], inside) == pytest.approx(1.0, abs=1e-6)


def test_peak_voltage_rejects_missing_or_garbled_records():
    record = record_of(ga_p=(0.5, 0.4, 0.0))
    inside = np.ones(len(record["time"]), bool)
    with pytest.raises(MeasureError, match="lacks v\\(xdut.da_p\\)"):
        rugged.peak_voltage(record, [("da_p", "0")], inside)
    with pytest.raises(MeasureError, match="no samples"):
        rugged.peak_voltage(record, [("ga_p", "0")], np.zeros(len(inside), bool))
    record["v(xdut.ga_p)"][10] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        rugged.peak_voltage(record, [("ga_p", "0")], inside)


def test_worst_picks_the_largest_in_either_order():
    assert rugged.worst({0: 1.41, 45: 1.50, 90: 1.39}) == (45, 1.50)
    assert rugged.worst({90: 1.39, 45: 1.50, 0: 1.41}) == (45, 1.50)
    assert rugged.worst({0: -47.9, 315: -35.2}) == (315, -35.2)
    assert rugged.worst({315: -35.2, 0: -47.9}) == (315, -35.2)


def test_worst_rejects_empty_or_garbled_figures():
    with pytest.raises(MeasureError, match="no phases"):
        rugged.worst({})
    with pytest.raises(MeasureError, match="at 45 degrees"):
        rugged.worst({0: 1.4, 45: np.nan, 90: 1.5})


# The bench's own failures

def test_garbled_overdrive_ends_the_bench(monkeypatch):
    monkeypatch.setenv("RUGGED_OVERDRIVE_DB", "three")
    monkeypatch.setattr(sys, "argv", ["rugged.py"])
    with pytest.raises(SystemExit) as ended:
        rugged.main()
    assert ended.value.code != 0


def test_failed_measurement_ends_the_bench(monkeypatch):
    def no_compression(code):
        raise MeasureError("gain never compresses by 1 dB")

    monkeypatch.setattr(sys, "argv", ["rugged.py", "--overdrive-db", "3"])
    monkeypatch.setattr(rugged.benchkit, "trim", lambda: 9)
    monkeypatch.setattr(rugged, "p1db_input", no_compression)
    with pytest.raises(SystemExit, match="never compresses"):
        rugged.main()


# The overdrive table's reader

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import rugged_overdrive  # noqa: E402


def write_log(out, corner, text):
    folder = out / "spec" / "rugged" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def printout(**changes):
    figures = {name: f"{index + 0.5:.4f}" for index, name in enumerate(rugged_overdrive.FIGURES)}
    figures["overdrive_db"] = "3.0000"
    figures.update(changes)
    return "trim: code 9 at ff_cold\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())


def test_table_row_reads_every_figure(tmp_path):
    write_log(tmp_path, "ff_cold", printout(rugged_hv_v="3.6200"))
    row = rugged_overdrive.corner_row(tmp_path, "ff_cold", 3.0)
    assert row["corner"] == "ff_cold"
    assert row["overdrive_db"] == "3"
    assert row["rugged_hv_v"] == "3.62"
    assert row["p1db_in_dbm"] == "0.5"
    assert set(row) == {"corner", "overdrive_db", *rugged_overdrive.FIGURES}


def test_table_row_rejects_missing_wrong_or_garbled_runs(tmp_path):
    SheetError = rugged_overdrive.datasheet.SheetError
    with pytest.raises(SheetError, match="does not exist"):
        rugged_overdrive.corner_row(tmp_path, "tt", 3.0)

    write_log(tmp_path, "ss_hot", printout(overdrive_db="0.0000"))
    with pytest.raises(SheetError, match="ran 0 dB past P1dB"):
        rugged_overdrive.corner_row(tmp_path, "ss_hot", 3.0)

    write_log(tmp_path, "ss_cold", printout(rugged_lv_v="nan?"))
    with pytest.raises(SheetError, match="rugged_lv_v = nan\\? is not a number"):
        rugged_overdrive.corner_row(tmp_path, "ss_cold", 3.0)

    write_log(tmp_path, "ff_cold", printout(rugged_hv_v="nan"))
    with pytest.raises(SheetError, match="rugged_hv_v = nan is not finite"):
        rugged_overdrive.corner_row(tmp_path, "ff_cold", 3.0)

    text = printout()
    write_log(tmp_path, "tt", text.replace("rugged_residual_db", "residual"))
    with pytest.raises(SheetError, match="prints no rugged_residual_db"):
        rugged_overdrive.corner_row(tmp_path, "tt", 3.0)

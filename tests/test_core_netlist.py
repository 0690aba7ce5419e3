"""Folding of the core's extracted fingers into its drawn devices"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "layout" / "pa_core_netlist.py"
sys.path.insert(0, str(ROOT / "layout"))
from pa_core_fingers import REPLICA_FINGERS, UNIT_FINGERS  # noqa: E402

PORTS = "ga_p ga_n gb_p gb_n vg_a vg_b da_p da_n db_p db_n vg ibias rep vdd_pa vss"
LV_FINGER = "sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0"
HV_FINGER = "sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.45u pre_layout=0"


def magic_netlist(replica=70, cell=140, diode=6):
    """A flat netlist as Magic writes it: one device per finger, the drain and source swapped on every other."""
    lines = ["* pa_core, extracted by Magic", f".subckt pa_core {PORTS}"]

    def fingers(count, drain, gate, source, model):
        for index in range(count):
            ends = (drain, source) if index % 2 else (source, drain)
            lines.append(f"X{len(lines)} {ends[0]} {gate} {ends[1]} vss {model}")

    fingers(replica, "rep_m", "vg", "vss", LV_FINGER)
    fingers(replica, "rep", "vcas", "rep_m", HV_FINGER)
    fingers(cell, "xa_m_p", "ga_p", "vss", LV_FINGER)
    fingers(cell, "da_p", "xa_cg_p", "xa_m_p", HV_FINGER)
    fingers(diode, "dm", "vg", "vss", LV_FINGER)
    fingers(2 * UNIT_FINGERS, "vss", "vss", "vss", LV_FINGER)
    lines += ["C0 da_p xa_m_p 1.5f", "C1 xa_m_p da_p 0.5f", ".ends pa_core", ""]
    return "\n".join(lines)


def fold(tmp_path, text, *outputs):
    """Run the folder on text; further outputs (the per-finger netlist) follow the folded one."""
    source, target = tmp_path / "magic.spice", tmp_path / "folded.spice"
    source.write_text(text)
    run = subprocess.run([sys.executable, str(FOLDER), str(source), str(target), *map(str, outputs)],
                         capture_output=True, text=True)
    return run, target


def devices(path):
    """(drain and source, gate, ng, w in um, ad in m2) of each folded MOS."""
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.append((frozenset(fields[1:4:2]), fields[2], int(values["ng"]),
                          float(values["w"].rstrip("u")), float(values["ad"])))
    return found


# Drawn counts

def test_replica_splits_as_drawn(tmp_path):
    """The replica's 70 fingers come out as its four drawn devices, in the drawn counts."""
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    replica = [device for device in devices(target) if device[0] == {"rep_m", "vss"}]
    assert sorted(device[2] for device in replica) == sorted(REPLICA_FINGERS)
    for _, _, ng, width, _ in replica:
        assert width == pytest.approx(3.0 * ng)


def test_cell_side_splits_into_units(tmp_path):
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    side = [device for device in devices(target) if device[1] == "ga_p"]
    assert [device[2] for device in side] == [UNIT_FINGERS] * 4


def test_cascodes_split_into_units(tmp_path):
    """The kit's model adds a gate and a bulk resistance per device, so each drawn hv PCell is a device too."""
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    cascodes = [device for device in devices(target) if device[1] == "xa.cg_p"]
    assert [device[2] for device in cascodes] == [UNIT_FINGERS] * 4
    replica = [device for device in devices(target) if device[1] == "vcas"]
    assert [device[2] for device in replica] == [UNIT_FINGERS] * 2


def test_others_stay_whole(tmp_path):
    """The diode and the shorted dummies are one device each."""
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    counts = {(device[1], device[2]) for device in devices(target)}
    assert {("vg", 6), ("vss", 70)} <= counts


def test_fingers_keep_the_extractors_devices(tmp_path):
    """The third output holds Magic's devices one a finger, with the inner nets renamed as in the folded one."""
    fingers = tmp_path / "fingers.spice"
    run, _ = fold(tmp_path, magic_netlist(), fingers)
    assert run.returncode == 0, run.stderr
    lines = fingers.read_text().splitlines()
    hv = [line for line in lines if "sg13_hv_nmos" in line]
    assert len(hv) == 140 + 70
    assert sum(" xa.cg_p " in line and "xa.m_p" in line and " w=6u " in line for line in hv) == 140
    assert any(re.fullmatch(r"Cw0 da_p xa\.m_p 2e-15", line) for line in lines)
    assert lines[-1] == ".ends pa_core"


def test_junction_area_is_kept(tmp_path):
    """Splitting shares the fingers' drain area out by finger count."""
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    replica = [device for device in devices(target) if device[0] == {"rep_m", "vss"}]
    assert sum(device[4] for device in replica) == pytest.approx(70 * 0.57e-12)
    for _, _, ng, _, area in replica:
        assert area == pytest.approx(ng * 0.57e-12)


def test_wiring_capacitance_is_summed(tmp_path):
    run, target = fold(tmp_path, magic_netlist())
    assert run.returncode == 0, run.stderr
    assert re.search(r"^Cw0 da_p xa\.m_p 2e-15$", target.read_text(), re.M)


# Counts that do not fit

def test_replica_count_mismatch_stops(tmp_path):
    """A replica drawn with other counts than the shared ones must not be folded quietly."""
    run, _ = fold(tmp_path, magic_netlist(replica=72))
    assert run.returncode != 0
    assert "rep_m" in run.stderr


# Shared counts against the schematic

def test_schematic_cascodes_match_drawn_split():
    """Each drawn hv unit is a device with its own gate plate, fed from the side's bus through its resistors."""
    text = (ROOT / "spice" / "pa_core.sp").read_text()
    units = re.findall(r"^XMCG_P\d+ d_p (cgu_p\d) m_p vss sg13_hv_nmos w=\S+ l=\S+ ng=(\d+)", text, re.M)
    assert [int(fingers) for _, fingers in units] == [UNIT_FINGERS] * 4
    fed = re.findall(r"^XRG_P\d+ cg_p (cgu_p\d) vss rppd ", text, re.M)
    assert sorted(fed) == sorted(plate for plate, _ in units)


def test_schematic_replica_matches_drawn_split():
    text = (ROOT / "spice" / "pa_core.sp").read_text()
    counts = [int(found) for found in re.findall(r"^XMRCS\d+ rep_m vg vss vss sg13_lv_nmos w=\S+ l=\S+ ng=(\d+)",
                                                  text, re.M)]
    assert counts == list(REPLICA_FINGERS)


def test_replica_is_two_units_and_mirrored():
    assert sum(REPLICA_FINGERS) == 2 * UNIT_FINGERS
    assert tuple(REPLICA_FINGERS) == tuple(reversed(REPLICA_FINGERS))

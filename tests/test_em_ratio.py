"""Current paths of the drawn core against their limits"""

import json
import sys
from pathlib import Path

import pytest

from benchload import load_bench

ROOT = Path(__file__).resolve().parent.parent

# pa.py imports benchkit from its own folder
sys.path.insert(0, str(ROOT / "benches"))
pa = load_bench("pa")

# drain route currents in A, as ngspice gives them (into the drains, so negative)
ROUTES = {"ap": -0.020, "an": -0.029, "bp": -0.022, "bn": -0.021}
SUPPLY = -0.095


def strap(width=0.29, fraction=1 / 70, of="side", name="strap"):
    return {"name": name, "layer": "Metal2", "carries": "one strip", "of": of, "fraction": fraction,
            "width_um": width, "limit_ma_per_um": 2.0}


def cut_array(cuts=20, fraction=0.25, name="riser cuts"):
    return {"name": name, "layer": "TopVia2", "carries": "a unit", "of": "side", "fraction": fraction,
            "cuts": cuts, "limit_ma_per_cut": 10.0}


def write(folder, paths):
    path = folder / "pa_core_em.json"
    path.write_text(json.dumps({"cell": "pa_core", "paths": paths}))
    return path


# Known answers

def test_strap_known_answer(tmp_path):
    """A strip's share of the largest side against 0.29 um of Metal2."""
    ratio, worst = pa.em_ratio(write(tmp_path, [strap()]), ROUTES, SUPPLY)
    assert ratio == pytest.approx(29 / 70 / 0.58)
    assert worst == "strap (Metal2)"


def test_cut_array_known_answer(tmp_path):
    """A unit's share of the largest side through 20 TopVia2 cuts."""
    ratio, _ = pa.em_ratio(write(tmp_path, [cut_array()]), ROUTES, SUPPLY)
    assert ratio == pytest.approx(29 * 0.25 / 200)


@pytest.mark.parametrize("of, current_ma", [("cell", 49), ("cells", 92), ("supply", 95)])
def test_wider_currents(tmp_path, of, current_ma):
    """A cell takes the larger pair of routes, both cells all four, the supply its own current."""
    ratio, _ = pa.em_ratio(write(tmp_path, [strap(width=10.0, fraction=1.0, of=of)]), ROUTES, SUPPLY)
    assert ratio == pytest.approx(current_ma / 20.0)


# Factor of two

def test_half_width_reads_twice(tmp_path):
    """Half the drawn width doubles the ratio."""
    full, _ = pa.em_ratio(write(tmp_path, [strap(width=0.4)]), ROUTES, SUPPLY)
    half, _ = pa.em_ratio(write(tmp_path, [strap(width=0.2)]), ROUTES, SUPPLY)
    assert half == pytest.approx(2 * full)


def test_twice_the_limit_is_caught(tmp_path):
    """A strap that carries twice its limit reads 2, whatever else the file holds."""
    over = strap(width=29 / 70 / 4, name="thin strap")
    ratio, worst = pa.em_ratio(write(tmp_path, [strap(), over, cut_array()]), ROUTES, SUPPLY)
    assert ratio == pytest.approx(2.0)
    assert worst == "thin strap (Metal2)"


# Unequal paths

@pytest.mark.parametrize("order", [1, -1], ids=["worst_last", "worst_first"])
def test_worst_path_in_either_order(tmp_path, order):
    """The worst path is found wherever it stands in the file."""
    paths = [cut_array(cuts=40, name="wide"), strap(width=0.25, name="narrow")][::order]
    ratio, worst = pa.em_ratio(write(tmp_path, paths), ROUTES, SUPPLY)
    assert worst == "narrow (Metal2)"
    assert ratio == pytest.approx(29 / 70 / 0.5)


# Missing or garbled files

def test_missing_file_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="no current paths"):
        pa.em_ratio(tmp_path / "pa_core_em.json", ROUTES, SUPPLY)


@pytest.mark.parametrize("text", ['{"paths": [', '{"cell": "pa_core"}', '{"paths": []}', '{"paths": 3}', "[]"],
                         ids=["truncated", "no_paths", "empty", "not_a_list", "not_an_object"])
def test_garbled_file_stops_the_bench(tmp_path, text):
    path = tmp_path / "pa_core_em.json"
    path.write_text(text)
    with pytest.raises(SystemExit, match="no current paths"):
        pa.em_ratio(path, ROUTES, SUPPLY)


@pytest.mark.parametrize("change", [
    {"of": "drain"}, {"fraction": 0}, {"fraction": 1.5}, {"fraction": "a third"}, {"width_um": -0.29},
    {"limit_ma_per_um": None}, {"cuts": 4},
], ids=["unknown_current", "no_share", "share_above_one", "share_text", "negative_width", "no_limit",
        "width_and_cuts"])
def test_garbled_path_stops_the_bench(tmp_path, change):
    entry = {**strap(), **change}
    with pytest.raises(SystemExit, match="unreadable current path"):
        pa.em_ratio(write(tmp_path, [strap(), entry]), ROUTES, SUPPLY)


def test_path_without_name_stops_the_bench(tmp_path):
    entry = strap()
    del entry["name"]
    with pytest.raises(SystemExit, match="unreadable current path"):
        pa.em_ratio(write(tmp_path, [entry]), ROUTES, SUPPLY)


def test_unusable_current_stops_the_bench(tmp_path):
    with pytest.raises(SystemExit, match="unusable currents"):
        pa.em_ratio(write(tmp_path, [strap()]), {**ROUTES, "bn": float("nan")}, SUPPLY)

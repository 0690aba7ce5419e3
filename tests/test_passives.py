"""Passive networks at 1.732 GHz"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "passives"
F0 = 1.732e9
OMEGA = 2 * math.pi * F0
Q_WINDING = 10.0

# combiner windings as set in passives/combiner.sp
COMB_L1 = 4.0e-9
COMB_L2 = 3.0e-9
COMB_K = 0.75
R_LOAD = 50.0
CELLS = 2

# interstage and balun as set in passives/interstage.sp and passives/balun.sp
INTER_K = 0.7
INTER_KAB = 0.5
BALUN_K = 0.7

# Each cell wants a little capacitive load, because a resonant tank lets the lv drain
# overshoot the lv rating at ff_cold as the cascode leaves triode.
CELL_LOAD = 85 - 12j

# the driver's own differential output admittance at 1.732 GHz, from an ac run of the
# whole circuit at tt (differential current over differential voltage)
DRV_OUTPUT_Y = 2.06e-3 + 3.67e-3j

# Load the driver wants across its drains. It is low, so that the drains swing less
# for the gate swing at P1dB and stay within the lv rating with both supplies high.
DRV_LOAD = 23.0


def pair_bound(k, q1=Q_WINDING, q2=Q_WINDING):
    x = k * k * q1 * q2
    return x / (1 + math.sqrt(1 + x)) ** 2


def eqn_4_19(r_a, a1, a3=0.5):
    """Efficiency of M series-combined cells with a non-ideal primary tap.

    MEng thesis on a one-watt CMOS RF power amplifier for 4G LTE with a
    series-combining transformer, section 4.2, Eqn. 4.19.
    """
    r1 = OMEGA * COMB_L1 / Q_WINDING
    r2 = OMEGA * COMB_L2 / Q_WINDING
    ratio = COMB_L2 / COMB_L1
    skew = (math.sqrt(a3 / a1) - math.sqrt((1 - a3) / (1 - a1))) ** 2
    return R_LOAD / (CELLS * (ratio * r1 + r2) + R_LOAD + CELLS * r_a * ratio * skew)


def report(capsys, text):
    with capsys.disabled():
        print(text, flush=True)


@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    # copy the kit's init and keep ngspice on one thread
    folder = tmp_path_factory.mktemp("passives")
    text = spiceinit.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


_cache = {}


def simulate(deck, folder):
    if deck in _cache:
        return _cache[deck]
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"

    # run the deck in the scratch folder
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    proc = subprocess.run(
        [ngspice, "-b", str(CASES / deck)],
        cwd=folder, env=env, capture_output=True, text=True, timeout=300,
    )
    log = proc.stdout + proc.stderr
    (folder / (deck + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    assert proc.returncode == 0 and not errors, f"ngspice failed on {deck}:\n" + "\n".join(errors or log.splitlines()[-20:])

    # collect the printed figures
    figures = {m[1]: float(m[2]) for m in re.finditer(r"^RESULT (\S+) (\S+)$", log, re.M)}
    sweep = [tuple(map(float, m.groups())) for m in re.finditer(r"^SWEEP (\S+) (\S+)\s*\neta = (\S+)$", log, re.M)]
    assert figures, f"{deck} printed no figures"
    _cache[deck] = (figures, sweep)
    return figures, sweep


def test_transformer_model(run_folder, capsys):
    figures, _ = simulate("xfmr_model.sp", run_folder)
    report(capsys, "xfmr   L1 {xfmr_l1:.3e} H  L2 {xfmr_l2:.3e} H  Q1 {xfmr_q1:.3f}  Q2 {xfmr_q2:.3f}  K {xfmr_k:.4f}".format(**figures))
    report(capsys, "xfmr3  L1 {xfmr3_l1:.3e} H  L2 {xfmr3_l2:.3e} H  Q1 {xfmr3_q1:.3f}  Q2 {xfmr3_q2:.3f}  K {xfmr3_k:.4f}  Kab {xfmr3_kab:.4f}".format(**figures))

    # compare the extraction of Eqns. 2.15 to 2.18 with the settings
    expected = {
        "xfmr_l1": 2.95e-9, "xfmr_l2": 3.0e-9, "xfmr_k": 0.75,
        "xfmr3_l1": 0.53e-9, "xfmr3_l2": 21e-9, "xfmr3_k": 0.7, "xfmr3_kab": 0.5,
        "xfmr_q1": Q_WINDING, "xfmr_q2": Q_WINDING, "xfmr3_q1": Q_WINDING, "xfmr3_q2": Q_WINDING,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.005), name


def test_combiner(run_folder, capsys):
    figures, _ = simulate("combiner.sp", run_folder)
    bound = pair_bound(COMB_K)
    eta = figures["comb_eta"]
    report(capsys, f"combiner  efficiency {eta:.2%} at the primaries, {figures['comb_eta_drain']:.2%} from the drains, bound {bound:.2%}")
    report(capsys, "combiner  cell A sees {comb_za_re:.1f} {comb_za_im:+.1f}j ohm, cell B sees {comb_zb_re:.1f} {comb_zb_im:+.1f}j ohm".format(**figures))

    # The gain budget books 73% for the combiner, so that is the floor.
    assert eta < bound
    assert eta > 0.73

    # A 10% load error costs the cell less than 0.5 dB of output power.
    for cell in ("za", "zb"):
        load = complex(figures[f"comb_{cell}_re"], figures[f"comb_{cell}_im"])
        assert abs(load - CELL_LOAD) < 0.1 * abs(CELL_LOAD), cell


def test_combiner_tap_sweep(run_folder, capsys):
    _, sweep = simulate("combiner.sp", run_folder)
    assert len(sweep) == 18, "the tap sweep is incomplete"
    bound = pair_bound(COMB_K)
    ideal = next(eta for a1, r_a, eta in sweep if a1 == 0.5 and r_a == 0)

    # print simulated and Eqn. 4.19 efficiency per tap setting
    report(capsys, "combiner tap sweep: a1, R_A (ohm), efficiency (%), loss against the ideal tap (dB), change from R_A = 0 (points), Eqn. 4.19 change (points)")
    for a1 in (0.50, 0.48, 0.46):
        rows = sorted((r_a, eta) for a, r_a, eta in sweep if a == a1)
        base = rows[0][1]
        for r_a, eta in rows:
            model = 100 * (eqn_4_19(r_a, a1) - eqn_4_19(0, a1))
            loss = 10 * math.log10(ideal / eta)
            report(capsys, f"  {a1:.2f}  {r_a:4.2f}  {100 * eta:7.3f}  {loss:7.4f}  {100 * (eta - base):+8.4f}  {model:+8.4f}")
            assert eta < bound

        # the tap resistance costs efficiency at every tap position
        assert all(later <= earlier + 1e-9 for (_, earlier), (_, later) in zip(rows, rows[1:])), a1


def test_interstage(run_folder, capsys):
    figures, _ = simulate("interstage.sp", run_folder)
    eta = figures["inter_eta"]

    # The in-phase secondaries act as one winding of 2 L2 (1 + kab) with Q 15 and
    # K 0.81 to the primary, and that pair sets the bound.
    k_joint = INTER_K * math.sqrt(2 / (1 + INTER_KAB))
    bound = pair_bound(k_joint, Q_WINDING, Q_WINDING * (1 + INTER_KAB))
    passive = complex(figures["inter_zd_re"], figures["inter_zd_im"])
    load = 1 / (1 / passive + DRV_OUTPUT_Y)
    report(capsys, f"interstage  efficiency {eta:.2%} into the cell gates (A {figures['inter_eta_a']:.2%}, B {figures['inter_eta_b']:.2%}), bound {bound:.2%} (single pair at K {INTER_K} {pair_bound(INTER_K):.2%})")
    report(capsys, f"interstage  presents {passive.real:.1f} {passive.imag:+.1f}j ohm, so the driver's drains see {load.real:.1f} {load.imag:+.1f}j ohm with its own output admittance")

    # The gates' 484 ohm lies above the secondaries' best load, which costs about 12 points
    # against the bound.
    assert eta < bound
    assert eta > bound - 0.14
    assert figures["inter_eta_a"] == pytest.approx(figures["inter_eta_b"], rel=0.05)

    # The secondaries resonate the gates a little below f0, so at small signal the driver's
    # load is a little inductive. It comes into tune as the gate capacitance falls under drive.
    assert abs(load.real - DRV_LOAD) < 0.1 * DRV_LOAD
    assert 0 < load.imag < 0.25 * DRV_LOAD


def test_balun(run_folder, capsys):
    figures, _ = simulate("balun.sp", run_folder)
    eta = figures["bal_eta"]
    bound = pair_bound(BALUN_K)
    report(capsys, f"balun  S11 {figures['bal_s11']:.1f} dB, input {figures['bal_zin_re']:.1f} {figures['bal_zin_im']:+.1f}j ohm")
    report(capsys, f"balun  efficiency {eta:.2%} into the driver's input, bound {bound:.2%}")
    report(capsys, "balun  gate voltage gain {bal_gain_v:.2f} over the incident wave, imbalance {bal_amp_err:+.3f} dB {bal_phase_err:+.2f} deg".format(**figures))

    # The floor leaves 15 points for the tank loss at the driver's input.
    assert eta < bound
    assert eta > bound - 0.15
    assert figures["bal_s11"] < -10
    assert abs(figures["bal_amp_err"]) < 0.5
    assert abs(figures["bal_phase_err"]) < 3

"""Small-signal stability at the quiescent point: Rollett K and mu, S11, and the cells' own modes."""

import argparse
import cmath
import math
import sys

import benchkit
from duitap import measure

F_LO, F_HI = 0.1e9, 6e9
POINTS = 237
SWEEP = f"lin {POINTS} {F_LO:g} {F_HI:g}"

# the modes are probed well above the band, where a driver or cell loop can ring
MODE_SWEEP = "lin 400 0.05g 20g"

# probe modes: signs of the unit currents injected at the cell or driver nets
MODES = {
    "odd": {"da_p": 1, "da_n": -1, "db_p": -1, "db_n": 1},
    "common_odd_drain": {"da_p": 1, "da_n": 1, "db_p": -1, "db_n": -1},
    "inphase_drain": {"da_p": 1, "da_n": 1, "db_p": 1, "db_n": 1},
    "odd_gate": {"ga_p": 1, "ga_n": -1, "gb_p": -1, "gb_n": 1},
    "common_odd_gate": {"ga_p": 1, "ga_n": 1, "gb_p": -1, "gb_n": -1},
    "inphase_gate": {"ga_p": 1, "ga_n": 1, "gb_p": 1, "gb_n": 1},
    "driver_inphase_gate": {"gin_p": 1, "gin_n": 1},
    "driver_inphase_drain": {"dout_p": 1, "dout_n": 1},
}


def probe_control(mode, signs):
    """One ac run with the mode's unit currents on; its driving-point impedance goes to a file."""
    lines = [f"alter Iprobe_{net} acmag = {signs.get(net, 0)}" for net in PROBED]
    lines.append(f"ac {MODE_SWEEP}")
    total = " + ".join(f"({sign}) * v({net})" for net, sign in signs.items())
    lines += [f"let z_{mode} = ({total}) / {len(signs) ** 2}",
              f"let r_{mode} = real(z_{mode})", f"let x_{mode} = imag(z_{mode})",
              f"wrdata mode_{mode}.txt r_{mode} x_{mode}"]
    return lines


PROBED = sorted({net for signs in MODES.values() for net in signs})

# the load at each cell's drains at f0: both cells driven differentially and in phase, as the RF drives them
LOAD = {"da_p": 1, "da_n": -1, "db_p": 1, "db_n": -1}
F0 = 1.732e9


def load_control():
    """One ac point at f0 with the load's currents on; each cell's differential drain impedance, averaged."""
    lines = [f"alter Iprobe_{net} acmag = {LOAD.get(net, 0)}" for net in PROBED]
    lines += [f"ac lin 1 {F0:g} {F0:g}",
              "let z_load = (v(da_p) - v(da_n) + v(db_p) - v(db_n)) / 2",
              "let load_r = real(z_load)", "let load_x = imag(z_load)",
              'echo "load_r = $&load_r"', 'echo "load_x = $&load_x"']
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", help="another netlist of the core, whose K, mu, S11 and S21 alone are measured")
    args = parser.parse_args()
    benchkit.CORE = args.core
    code = benchkit.trim()
    circuit = [line for line in benchkit.circuit(rf_off=False) if not line.startswith("Xdut ")]
    body = [*circuit, *benchkit.analog_body(),
            "Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
            "Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
            *(f"Iprobe_{net} 0 {net} dc 0 ac 0" for net in PROBED),
            ".csparam Rbase=50",
            ".control",
            *benchkit.set_code(code),
            f"sp {SWEEP}",
            "wrs2p duitap.s2p",
            "alter Vport1 acmag = 0",
            "set wr_singlescale", "set wr_vecnames"]
    if not args.core:
        for mode, signs in MODES.items():
            body += probe_control(mode, signs)
        body += load_control()
    body.append(".endc")
    text = benchkit.run("sp", body)

    network = measure.read_touchstone(benchkit.RUN_DIR / "duitap.s2p", points=POINTS)
    k_min, mu_min, f_worst = measure.stability_minimum(network, F_LO, F_HI)
    print(f"k_min = {k_min:.4f}")
    print(f"mu_min = {mu_min:.4f}")
    print(f"k_min_ghz = {f_worst / 1e9:.4f}")
    print(f"s11_db = {measure.s_db_at(network, 1, 1, F0):.4f}")
    print(f"s21_db = {measure.s_db_at(network, 2, 1, F0):.4f}")
    print(f"code = {code}", file=sys.stderr)
    if args.core:
        return
    for mode in MODES:
        record = measure.read_wrdata(benchkit.RUN_DIR / f"mode_{mode}.txt", [f"r_{mode}", f"x_{mode}"])
        margin, f_worst = measure.resonance_margin(record["frequency"], record[f"r_{mode}"], record[f"x_{mode}"])
        print(f"{mode}_margin_ohm = {margin:.4f}")
        print(f"{mode}: least resistance at a parallel resonance {margin:.3f} ohm at {f_worst / 1e9:.3f} GHz", file=sys.stderr)
    load = complex(benchkit.value(text, "load_r"), benchkit.value(text, "load_x"))
    print(f"drain_load_ohm = {abs(load):.4f}")
    print(f"drain_load_deg = {math.degrees(cmath.phase(load)):.4f}")


if __name__ == "__main__":
    main()

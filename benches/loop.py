"""Loop gains of the replica mirror's level shifter and of the gate-bias loop at the calibration bias"""

import itertools
import os
import re
import sys

import numpy as np

import benchkit
import pa
from duitap import measure

# each loop is broken at a gate: the sensor's ahead of its follower, and the bias loop ahead of the bias
# diode, where the Miller capacitor's own path from VG is inside the loop too
LOOPS = {
    "sensor": ("sensor", r"vdd_pa\s+rep\s+\S+\s+\S+\s+sg13_hv_nmos", 2),
    "bias": ("pa_core", r"\S+\s+vg\s+vss\s+vss\s+sg13_lv_nmos\s.*\bng=6\b", 2),
}


def instance(cell):
    """The fields of the one instance of a block in the analog part."""
    found = [line.split() for line in benchkit.analog_body() if line.split()[-1].lower() == cell]
    if len(found) != 1:
        sys.exit(f"expected one instance of {cell} in duitap_analog, found {len(found)}")
    return found[0]


def broken(netlist, loop):
    """A block as simulated, renamed, with a 0 V injection source ahead of one device's gate."""
    cell, device, gate = LOOPS[loop]
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not found:
        sys.exit(f"the netlist has no {cell} subcircuit")
    ports, body = found[1], found[2]

    # find the one device whose gate the loop is broken at
    lines = body.split("\n")
    matches = [index for index, line in enumerate(lines) if re.match(rf"(?i)^x\S+\s+{device}\b", line.strip())]
    if len(matches) != 1:
        sys.exit(f"expected one device of the {loop} loop in {cell}, found {len(matches)}")
    fields = lines[matches[0]].split()
    node = fields[gate]
    fields[gate] = "loop_gate"
    lines[matches[0]] = " ".join(fields)
    lines.insert(matches[0], f"Vloop loop_gate {node} 0")
    # an inner net is probed through the instance, a port by its net at the top
    ports = ports.split()
    if node in ports:
        node = instance(cell)[1 + ports.index(node)]
    else:
        node = f"{instance(cell)[0].lower()}.{node}"
    return [f".subckt {cell}_{loop}_break {' '.join(ports)}", *lines, f".ends {cell}_{loop}_break"], node


def circuit():
    """The analog part on its real loads, with both loops' blocks broken; every injection starts at zero."""
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    lines = [line for line in benchkit.circuit() if not line.startswith("Xdut ")]
    for loop, (cell, _, _) in LOOPS.items():
        lines += broken(netlist, loop)[0]
        lines.append(f"Iloop_{loop} 0 {instance(cell)[0].lower()}.loop_gate dc 0 ac 0")
    for line in benchkit.analog_body():
        fields = line.split()
        cell = next((cell for cell, _, _ in LOOPS.values() if fields[-1].lower() == cell), None)
        lines.append(" ".join(fields[:-1] + [f"{cell}_{loop}_break" for loop in LOOPS if LOOPS[loop][0] == cell])
                     if cell else line)
    return lines


def loop_control(loop, node, prefix):
    """Middlebrook's double injection at the broken gate, then the margin at the last unity crossing."""
    name = instance(LOOPS[loop][0])[0].lower()
    source, gate = f"v.{name}.vloop", f"{name}.loop_gate"
    return [
        # inject a voltage in series with the gate
        f"alter {source} acmag = 1",
        "ac dec 20 10k 10g",
        f"let ratio_v = -v({node})/v({gate})",
        "set voltage_plot = $curplot",

        # inject a current into the gate
        f"alter {source} acmag = 0",
        f"alter iloop_{loop} acmag = 1",
        "ac dec 20 10k 10g",
        f"alter iloop_{loop} acmag = 0",
        f"let ratio_i = i({source})/(1 - i({source}))",

        # combine both into the loop gain
        "let gain = ({$voltage_plot}.ratio_v*ratio_i - 1)/({$voltage_plot}.ratio_v + ratio_i + 2)",
        "let gain_db = db(gain)",
        "let phase = 180/pi*cph(gain)",
        "let dc_gain_db = gain_db[0]",
        "let peak_gain_db = vecmax(gain_db)",
        f'echo "{prefix}dc_gain_db = $&dc_gain_db"',
        f'echo "{prefix}peak_gain_db = $&peak_gain_db"',

        # A loop whose gain stays below 1 at every frequency cannot ring, and its margin is printed as 180.
        # The sensor's does where its mirror input runs in triode (sf).
        "if peak_gain_db > 0",
        "meas ac unity when gain_db=0 fall=last",
        "meas ac phase_unity find phase at=unity",
        "let pm_deg = 180 + phase_unity",
        "let ugf_mhz = unity/1e6",
        f'echo "{prefix}pm_deg = $&pm_deg"',
        f'echo "{prefix}ugf_mhz = $&ugf_mhz"',
        "else",
        f'echo "{prefix}pm_deg = 180"',
        "end",
    ]


# the bias loop is also read at both ends of the DAC, where the diode's transconductance is least and most
BIAS_CODES = {"bias_": "code", "bias_code0_": 0, "bias_code31_": 31}

# start-up from all nodes at zero, with the supplies and IREF ramped in RAMP and the code held at zero as in reset
RAMP = 20e-9
STARTUP = 1.5e-6
SETTLE_MV = 1.0


def startup_pairs(netlist):
    """Terminal pairs of every lv device of the DAC, and of the bias diode, the replica and the cells' lv devices."""
    found = re.search(r"(?ims)^\.subckt\s+dac\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if not found:
        sys.exit("the netlist has no dac subcircuit")
    ports, nets = found[1].split(), instance("dac")[1:-1]
    pairs = set()
    for line in found[2].split("\n"):
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5].startswith("sg13_lv_"):
            terminals = {nets[ports.index(net)] if net in ports else f"xdac.{net}" for net in fields[1:5]}
            pairs |= {tuple(sorted(pair)) for pair in itertools.combinations(terminals, 2)}
    pairs |= {("0", "vg"), ("0", "xcore.dm"), ("vg", "xcore.dm"), ("vg", "xcore.rep_m")}
    pairs |= {tuple(sorted(pair)) for pair in pa.PAIRS["lv_cell"]}
    return sorted(pairs)


def startup(netlist):
    """Power-up transient; returns the largest lv terminal voltage, the peak and final VG and VG's settling time."""
    ramped = {"Vpa": f"Vpa vdd_pa 0 pwl(0 0 {RAMP:g} {benchkit.VDD_PA})",
              "Vdd": f"Vdd vdd 0 pwl(0 0 {RAMP:g} {benchkit.VDD})",
              "Iref": f"Iref 0 iref pwl(0 0 {RAMP:g} 20u)"}
    lines = [ramped.get(line.split()[0] if line.strip() else "", line) for line in circuit()]
    pairs = startup_pairs(netlist)
    nodes = sorted({node for pair in pairs for node in pair} - {"0"})
    vectors = [f"v({node})" for node in nodes]
    benchkit.run("startup", [*lines, ".control", f"save {' '.join(vectors)}", f"tran 0.5n {STARTUP:g} 0 2n uic",
                             "set wr_singlescale", "set wr_vecnames", f"wrdata startup.txt {' '.join(vectors)}",
                             ".endc"])
    record = measure.read_wrdata(benchkit.RUN_DIR / "startup.txt", vectors)
    wave = {node: record[f"v({node})"] for node in nodes} | {"0": 0.0}
    peaks = sorted(((np.max(np.abs(wave[a] - wave[b])), (a, b)) for a, b in pairs), reverse=True)
    for volts, (a, b) in peaks[:5]:
        print(f"start-up: {volts:.3f} V across {a} and {b}", file=sys.stderr)
    peak, worst = peaks[0]
    vg = wave["vg"]
    outside = np.nonzero(np.abs(vg - vg[-1]) > SETTLE_MV * 1e-3)[0]
    settle = record["time"][outside[-1]] if len(outside) else 0.0
    return peak, worst, float(np.max(vg)), float(vg[-1]), settle


def main():
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    control = [*benchkit.trim_control(prefix=""),
               *loop_control("sensor", broken(netlist, "sensor")[1], "")]
    for prefix, code in BIAS_CODES.items():
        control += [*benchkit.set_code(code), *loop_control("bias", broken(netlist, "bias")[1], prefix)]

    # VG at code zero, where the start-up transient must end
    control += [*benchkit.set_code(0), "op", 'echo "vg_code0 = $&v(vg)"']
    text = benchkit.run("loop", [*circuit(), ".control", *control, ".endc"])
    print(f"code = {benchkit.trim_code(text)}")

    margins = {}
    for prefix in ("", *BIAS_CODES):
        peak = benchkit.value(text, f"{prefix}peak_gain_db")
        margins[prefix] = benchkit.value(text, f"{prefix}pm_deg")
        print(f"{prefix}dc_gain_db = {benchkit.value(text, f'{prefix}dc_gain_db'):.4f}")
        print(f"{prefix}peak_gain_db = {peak:.4f}")
        if peak > 0:
            print(f"{prefix}ugf_mhz = {benchkit.value(text, f'{prefix}ugf_mhz'):.4f}")
        else:
            print(f"the {prefix or 'sensor_'}loop's gain stays below 0 dB (peak {peak:.2f} dB), so its margin "
                  "is printed as 180", file=sys.stderr)
        if prefix != "bias_":
            print(f"{prefix}pm_deg = {margins[prefix]:.4f}")
    print(f"bias_cal_pm_deg = {margins['bias_']:.4f}")
    print(f"bias_pm_deg = {min(margins[prefix] for prefix in BIAS_CODES):.4f}")

    # start-up
    peak, worst, vg_peak, vg_final, settle = startup(netlist)
    vg_code0 = benchkit.value(text, "vg_code0")
    print(f"start-up: largest lv terminal voltage {peak:.3f} V across {worst[0]} and {worst[1]}", file=sys.stderr)
    print(f"startup_lv_peak_v = {peak:.4f}")
    print(f"startup_vg_peak_v = {vg_peak:.4f}")
    print(f"startup_vg_err_mv = {abs(vg_final - vg_code0) * 1e3:.4f}")
    print(f"startup_settle_ns = {settle * 1e9:.2f}")


if __name__ == "__main__":
    main()

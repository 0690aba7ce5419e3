"""Loop gains of the replica mirror's level shifter and of the gate-bias loop at the calibration bias"""

import os
import re
import sys

import benchkit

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


def loop_control(loop, node):
    """Middlebrook's double injection at the broken gate, then the margin at the last unity crossing."""
    name = instance(LOOPS[loop][0])[0].lower()
    source, gate, prefix = f"v.{name}.vloop", f"{name}.loop_gate", "" if loop == "sensor" else f"{loop}_"
    return [
        # inject a voltage in series with the gate
        f"alter {source} acmag = 1",
        "ac dec 40 10k 10g",
        f"let ratio_v = -v({node})/v({gate})",
        "set voltage_plot = $curplot",

        # inject a current into the gate
        f"alter {source} acmag = 0",
        f"alter iloop_{loop} acmag = 1",
        "ac dec 40 10k 10g",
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


def main():
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    control = [*benchkit.trim_control(prefix=""), *benchkit.set_code("code")]
    for loop in LOOPS:
        control += loop_control(loop, broken(netlist, loop)[1])
    text = benchkit.run("loop", [*circuit(), ".control", *control, ".endc"])
    print(f"code = {benchkit.value(text, 'trim_code'):.0f}")
    for loop in LOOPS:
        prefix = "" if loop == "sensor" else f"{loop}_"
        peak = benchkit.value(text, f"{prefix}peak_gain_db")
        print(f"{prefix}dc_gain_db = {benchkit.value(text, f'{prefix}dc_gain_db'):.4f}")
        print(f"{prefix}peak_gain_db = {peak:.4f}")
        print(f"{prefix}pm_deg = {benchkit.value(text, f'{prefix}pm_deg'):.4f}")
        if peak > 0:
            print(f"{prefix}ugf_mhz = {benchkit.value(text, f'{prefix}ugf_mhz'):.4f}")
        else:
            print(f"the {loop} loop's gain stays below 0 dB (peak {peak:.2f} dB), so its margin is printed as 180",
                  file=sys.stderr)


if __name__ == "__main__":
    main()

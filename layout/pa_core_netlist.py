# pa_core extracted netlist for simulation

import re
import sys
from collections import OrderedDict

from pa_core_fingers import REPLICA_FINGERS, UNIT_FINGERS

SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/pa_core.spice"
TARGET = sys.argv[2] if len(sys.argv) > 2 else "build/layout/pa_core.spice"
# a third argument writes the extractor's own devices, one a finger, with only the nets renamed
FINGERS = sys.argv[3] if len(sys.argv) > 3 else None

# schematic instances whose inner nets the benches probe, as x1.n rather than x1_n
INSTANCES = ("xa", "xb")
MOS = ("sg13_lv_nmos", "sg13_hv_nmos")

# lv drain of the replica, whose two units hold four devices
REPLICA_DRAIN = "rep_m"


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        sys.exit(f"unreadable value {text} in {SOURCE}")
    return float(found[1]) * scale.get(found[2], 1.0)


# Each drawn PCell stays a device of its own: the kit draws one length offset per device, and its model adds a
# gate and a bulk resistance per device whatever its finger count. Magic writes one device per finger and the
# PCells' bounds are lost, so the fingers are split by the drawn counts.
def drawn_split(model, gate, nets, fingers):
    """Finger counts of the drawn devices in one group of like fingers."""
    if gate == "vss":
        return [fingers]
    if model == "sg13_lv_nmos" and REPLICA_DRAIN in nets:
        counts = list(REPLICA_FINGERS)
    elif fingers % UNIT_FINGERS == 0:
        counts = [UNIT_FINGERS] * (fingers // UNIT_FINGERS)
    else:
        return [fingers]
    if sum(counts) != fingers:
        sys.exit(f"{fingers} lv fingers on {' and '.join(nets)} in {SOURCE}, drawn as {counts}")
    return counts


def net(name):
    """Inner nets keep the schematic's path; resistor bodies go to the substrate."""
    if name.startswith("net_"):
        return "vss"
    for instance in INSTANCES:
        if name.startswith(instance + "_"):
            return instance + "." + name[len(instance) + 1:]
    return name


# read the flat netlist, joining continuation lines
text = open(SOURCE).read()
lines = re.sub(r"\n\+", " ", text).splitlines()
header = next((line for line in lines if line.lower().startswith(".subckt pa_core")), None)
if header is None:
    sys.exit(f"no pa_core subcircuit in {SOURCE}")

# fold the fingers of each device into one multi-finger device
devices = OrderedDict()
fingers_out = []
others = []
capacitance = {}
for line in lines:
    fields = line.split()
    if not fields or fields[0].startswith(("*", ".")):
        continue
    if fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
        drain, gate, source, bulk = (net(name) for name in fields[1:5])
        fingers_out.append(" ".join([fields[0], drain, gate, source, bulk] + fields[5:]))
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        key = (fields[5], gate, bulk, params["l"], tuple(sorted((drain, source))))
        device = devices.setdefault(key, {"w": 0.0, "ng": 0, "area": {}, "perimeter": {}, "order": (drain, source)})
        device["w"] += number(params["w"])
        device["ng"] += 1
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            device["area"][terminal] = device["area"].get(terminal, 0.0) + number(params.get(area, "0"))
            device["perimeter"][terminal] = device["perimeter"].get(terminal, 0.0) + number(params.get(perimeter, "0"))
    elif fields[0][0] in "Cc" and len(fields) >= 4:
        pair = tuple(sorted((net(fields[1]), net(fields[2]))))
        if pair[0] != pair[1]:
            capacitance[pair] = capacitance.get(pair, 0.0) + number(fields[3])
    elif fields[0][0] in "XxRr":
        if fields[0].lower().startswith("rfloat"):
            continue
        others.append(" ".join([fields[0]] + [net(name) for name in fields[1:4]] + fields[4:]))
    else:
        sys.exit(f"unexpected line in {SOURCE}: {line}")

# write the folded devices, the passives and the wiring capacitance
out = [f"* pa_core, extracted by Magic, fingers folded into multi-finger devices", header]
written = 0
for (model, gate, bulk, length, nets), device in devices.items():
    drain, source = device["order"]
    for fingers in drawn_split(model, gate, nets, device["ng"]):
        width = device["w"] * fingers / device["ng"]
        share = device["ng"] / fingers * (2 if drain == source else 1)
        out.append(f"XM{written} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u l={length} "
                   f"ng={fingers} ad={device['area'][drain] / share:.6g} "
                   f"as={device['area'][source] / share:.6g} pd={device['perimeter'][drain] / share:.6g} "
                   f"ps={device['perimeter'][source] / share:.6g} pre_layout=0")
        written += 1
out += others
wiring = [f"Cw{index} {first} {second} {value:.6g}"
          for index, ((first, second), value) in enumerate(capacitance.items())]
out += wiring
out.append(".ends pa_core")
with open(TARGET, "w") as handle:
    handle.write("\n".join(out) + "\n")
if FINGERS:
    with open(FINGERS, "w") as handle:
        handle.write("\n".join(["* pa_core, extracted by Magic, one device per finger", header, *fingers_out,
                                *others, *wiring, ".ends pa_core"]) + "\n")
fingers = sum(device["ng"] for device in devices.values())
print(f"pa_core netlist: {fingers} fingers in {written} devices, {len(capacitance)} capacitors, "
      f"{sum(capacitance.values()) * 1e15:.0f} fF, written to {TARGET}"
      + (f", one a finger to {FINGERS}" if FINGERS else ""))

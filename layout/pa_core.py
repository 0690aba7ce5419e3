# duitap power core layout

import json
import os
import sys

import pya

# finger counts shared with the netlist folder
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pa_core_fingers import REPLICA_FINGERS, UNIT_FINGERS  # noqa: E402

# device sizes, as in spice/pa_core.sp
LV_FINGER_W = 3.0
LV_L = 0.13
HV_FINGER_W = 6.0
HV_L = 0.45
DIODE_FINGERS = 6
RISO_W, RISO_L = 1.0, 8.0
RCAS_W, RCAS_L = 1.0, 8.0
CVG_W, CVG_L = 40.0, 40.0
CCAS_W, CCAS_L, CCAS_COUNT = 65.0, 65.0, 4
CC_W = 42.0
CN_W = 12.1
RC_W, RC_L = 1.0, 20.0
# series gate resistor on each hv gate stub, from the gate bus to the unit's gate plate, above the ring
RG_W, RG_L = 1.0, 0.5

# unit order along the row, centre at 0: A+ and A- mirror B+ and B-, and every group centres on the replica pair
ORDER = ["dummy", "B-", "B+", "A+", "A-", "A-", "A+", "B+", "B-", "replica",
         "replica", "A-", "A+", "B+", "B-", "B-", "B+", "A+", "A-", "dummy"]
PITCH = 31.0

# nets of each unit: lv gate, lv drain under the hv source, hv drain, hv gate
UNIT_NETS = {"A+": ("ga_p", "m_ap", "da_p", "cg_ap"), "A-": ("ga_n", "m_an", "da_n", "cg_an"),
             "B+": ("gb_p", "m_bp", "db_p", "cg_bp"), "B-": ("gb_n", "m_bn", "db_n", "cg_bn")}

# nets of each cell at its own end of the row: lv gates, drains, hv gates
CELLS = {"A": (-1, ("ga_p", "ga_n"), ("da_p", "da_n"), ("cg_ap", "cg_an")),
         "B": (1, ("gb_p", "gb_n"), ("db_p", "db_n"), ("cg_bp", "cg_bn"))}

# average current limits, DCCURRENTDENSITY AVERAGE in the kit's technology LEF (sg13g2_tech.lef):
# mA per um of width, and mA per cut
METAL_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
               "TopMetal2": 16.0}
CUT_LIMIT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# Metal2 strap over every strip, and the Via1 column under it
STRAP_W = 0.29
VIA_SIZE, VIA_SPACE = 0.19, 0.29
VIA_PITCH = VIA_SIZE + VIA_SPACE
STRAP_END = 0.05


def column(y1, y2):
    """The centred Via1 column along a strip from y1 to y2: its lowest and highest edge and its cut count."""
    count = int((y2 - y1 - 0.2 + VIA_SPACE) / VIA_PITCH + 1e-6)
    half = (count * VIA_PITCH - VIA_SPACE) / 2
    return round((y1 + y2) / 2 - half, 3), round((y1 + y2) / 2 + half, 3), count


# vertical plan of the row, from the lv active at y = 0
# The gap between the devices holds the lv drain plate, wide enough for the four lv drain tracks above it.
LV_Y = 0.0
HV_Y = LV_FINGER_W + 2.9
HV_TOP = HV_Y + HV_FINGER_W
LV_COLUMN = column(LV_Y, LV_Y + LV_FINGER_W)
HV_COLUMN = column(HV_Y, HV_TOP)
VSS_BAR = (LV_Y + 0.25, LV_Y + 1.12)
M_PLATE = (round(LV_COLUMN[1] + STRAP_END + 0.22, 3), HV_Y)
DRAIN_BAR = (HV_TOP - 1.6, HV_TOP - 0.6)
CG_PLATE = (HV_TOP + 0.2, HV_TOP + 1.7)
LV_GATE = (-0.80, -0.18, -0.78, -0.22)
HV_GATE = (HV_TOP + 0.18, HV_TOP + 0.80, HV_TOP + 0.22, HV_TOP + 0.78)
RING_TOP = (HV_TOP + 3.5, HV_TOP + 5.3)
RING_BOTTOM = (-28.1, -26.3)
RG_Y = RING_TOP[1] + 2.0
UNIT_HALF = 14.9
UNIT_CENTRES = [(index - (len(ORDER) - 1) / 2) * PITCH for index in range(len(ORDER))]
ROW_HALF = UNIT_CENTRES[-1] + UNIT_HALF
RING_SIDE = ROW_HALF + 2.5

# bias diode under the replica pair, drawn as a unit mirrored about DIODE_TOP, lv device at the top
DIODE_TOP = -1.6

# tracks: gate buses on Metal3 below the bias diode, drain buses on TopMetal2 above the row, lv drains on Metal3
# over the lv drain plates, hv gate buses on Metal4 above the drain buses;
# no cell has its own two sides on neighbouring tracks, and A and B take one inner and one outer track each
GATE_TRACKS = {"ga_p": -15.0, "gb_p": -18.0, "ga_n": -21.0, "gb_n": -24.0}
GATE_TRACK_W = 1.5
DRAIN_TRACKS = {"da_p": HV_TOP + 3.4, "db_p": HV_TOP + 12.4, "da_n": HV_TOP + 21.4, "db_n": HV_TOP + 30.4}
DRAIN_TRACK_W = 5.0
M_TRACK_W = 0.5
M_TRACKS = {net: round(M_PLATE[0] + 0.05 + M_TRACK_W + index * 0.74, 3)
            for index, net in enumerate(("m_ap", "m_an", "m_bp", "m_bn"))}
CG_TRACKS = {"cg_ap": HV_TOP + 34.3, "cg_bp": HV_TOP + 37.3, "cg_an": HV_TOP + 40.3, "cg_bn": HV_TOP + 43.3}
CG_TRACK_W = 1.5
PORT_X = 327.5

OUT = os.environ.get("PA_CORE_GDS", "build/layout/pa_core.gds")
EM_OUT = os.path.join(os.path.dirname(OUT) or ".", "pa_core_em.json")

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Via2": 29,
          "Metal3": 30, "ThickGateOx": 44, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
          "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut layer, size, space, enclosure by the metal below and above
CUTS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05),
        ("Via3", 0.19, 0.29, 0.05, 0.05), ("Via4", 0.19, 0.29, 0.05, 0.05),
        ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pa_core")


def box(layer, x1, y1, x2, y2, purpose=0):
    index = layout.layer(LAYERS[layer], purpose)
    top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, x1, y1, x2, y2, size, space):
    """Fill a region with a centred array of square cuts; returns their number."""
    pitch = size + space
    nx = max(1, int((x2 - x1 + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 + space) / pitch + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            x = round(x0 + i * pitch, 3)
            y = round(y0 + j * pitch, 3)
            box(layer, x, y, x + size, y + size)
    return nx * ny


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal on every level from bottom to upper over the box, with cut arrays between; returns the cut counts."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        box(METALS[level], x1, y1, x2, y2)
    counts = {}
    for level in range(low, high):
        layer, size, space, below, above = CUTS[level]
        margin = max(below, above)
        counts[layer] = cuts(layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)
    return counts


def label(metal, x1, y1, x2, y2, text):
    box(metal, x1, y1, x2, y2)
    box(metal, x1, y1, x2, y2, purpose=2)
    index = layout.layer(LAYERS[metal], 2)
    top.shapes(index).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def count(layer, x1, y1, x2, y2):
    """Drawn cuts of a layer that lie wholly inside a box."""
    index = layout.layer(LAYERS[layer], 0)
    region = pya.DBox(x1, y1, x2, y2)
    return sum(1 for shape in top.shapes(index).each_overlapping(region) if shape.dbbox().inside(region))


def pcell(name, x, y, **params):
    """Place one kit PCell with its origin at (x, y)."""
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, layer):
    index = layout.layer(LAYERS[layer], 0)
    found = []
    it = cell.begin_shapes_rec(index)
    while not it.at_end():
        if not it.shape().is_text():
            found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return found


def probe(name, fingers, finger_w, length):
    """An unplaced multi-finger PCell and the width of its active."""
    cell = layout.create_cell(name, "SG13_dev", {"w": f"{fingers * finger_w:g}u", "l": f"{length:g}u",
                                                "ng": fingers})
    return cell, max(shapes_of(cell, "Activ"), key=lambda b: b.area()).width()


def mos_at(name, fingers, finger_w, length, x0, y):
    """A multi-finger PCell with its active from (x0, y); returns strip and finger spans."""
    cell, width = probe(name, fingers, finger_w, length)
    pcell(name, x0, y, w=f"{fingers * finger_w:g}u", l=f"{length:g}u", ng=fingers)
    strips = sorted({(round(b.left + x0, 3), round(b.right + x0, 3)) for b in shapes_of(cell, "Metal1")})
    gates = sorted({(round(b.left + x0, 3), round(b.right + x0, 3)) for b in shapes_of(cell, "GatPoly")})
    return {"strips": strips, "gates": gates, "left": x0, "right": x0 + width}


def mos(name, fingers, finger_w, length, x, y):
    """A multi-finger PCell centred on x with its active from y."""
    return mos_at(name, fingers, finger_w, length, x - probe(name, fingers, finger_w, length)[1] / 2, y)


# Activ space (Act.b), which also keeps the strips of neighbouring lv PCells on the finger pitch
ACTIV_SPACE = 0.21


def split_lv(counts, xc):
    """Two lv PCells side by side, centred on xc, their sources meeting in the middle; returns the strips of
    both as sources and drains, and their fingers."""
    widths = [probe("nmos", fingers, LV_FINGER_W, LV_L)[1] for fingers in counts]
    x0 = xc - (sum(widths) + ACTIV_SPACE) / 2
    left = mos_at("nmos", counts[0], LV_FINGER_W, LV_L, x0, LV_Y)
    right = mos_at("nmos", counts[1], LV_FINGER_W, LV_L, x0 + widths[0] + ACTIV_SPACE, LV_Y)
    inner = (len(left["strips"]) - 1) % 2
    sources = left["strips"][inner::2] + right["strips"][0::2]
    drains = left["strips"][1 - inner::2] + right["strips"][1::2]
    return sources, drains, left["gates"] + right["gates"]


def rppd_contacts(width, length):
    """Lower and upper contact boxes of a straight rppd, from its origin."""
    probe = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    return sorted(shapes_of(probe, "Metal1"), key=lambda b: b.bottom)


def rppd(x, y, width, length):
    """A straight rppd centred on x with its body from y; returns its contact boxes."""
    low, high = rppd_contacts(width, length)
    pcell("rppd", x - width / 2, y, w=f"{width:g}u", l=f"{length:g}u", b=0)
    return low.moved(x - width / 2, y), high.moved(x - width / 2, y)


def middle(strip):
    return (strip[0] + strip[1]) / 2


def straps(strips, span, y1, y2):
    """A Via1 column along each strip, the strip widened under it, and a Metal2 strap from y1 to y2."""
    low, high, _ = span
    for strip in strips:
        x = middle(strip)
        box("Metal1", x - 0.105, low - STRAP_END, x + 0.105, high + STRAP_END)
        cuts("Via1", x - 0.095, low, x + 0.095, high, VIA_SIZE, VIA_SPACE)
        box("Metal2", x - STRAP_W / 2, y1, x + STRAP_W / 2, y2)


def strap_cuts(layers, strips, y1, y2):
    """Cuts of the given layers stacked on each strap from y1 to y2; returns the count per strap and layer."""
    for strip in strips:
        x = middle(strip)
        for layer in layers:
            number = cuts(layer, x - 0.095, y1, x + 0.095, y2, VIA_SIZE, VIA_SPACE)
    return number


def gate_strap(gates, y_poly1, y_poly2, y_metal1, y_metal2):
    """Poly strap across the finger ends, a contact over each finger and a Metal1 strap."""
    left, right = gates[0][0] - 0.1, gates[-1][1] + 0.1
    box("GatPoly", left, y_poly1, right, y_poly2)
    middle_y = (y_poly1 + y_poly2) / 2
    for gate_left, gate_right in gates:
        middle = (gate_left + gate_right) / 2
        box("Cont", middle - 0.08, middle_y - 0.08, middle + 0.08, middle_y + 0.08)
    box("Metal1", left, y_metal1, right, y_metal2)


def mirrored(side, u1, y1, u2, y2):
    """A box given by its distances from the centre line, on the side of the row that side points to."""
    return side * u1, y1, side * u2, y2


def cmim(side, u, y, size):
    """A square MIM whose inner edge lies u from the centre line."""
    x1 = min(side * u, side * (u + size))
    pcell("cmim", x1, y, w=f"{size:g}u", l=f"{size:g}u")


def below(y):
    """A height of the unit plan, mirrored down to the bias diode's plan."""
    return round(DIODE_TOP - y, 3)


# plan above the hv gate buses: MIM plates and DC feeds from PLATE_Y, the lv gate's way to the inner plate,
# and the vcas bar across the tops of the feeds
PLATE_Y = max(CG_TRACKS.values()) + 5.0
GATE_LINK = (PLATE_Y - 3.5, PLATE_Y - 2.0)
FEED_TOP = PLATE_Y + rppd_contacts(RC_W, RC_L)[1].top
FEED_BAR = (FEED_TOP, FEED_TOP + 1.0)

# distances from the centre line: coupling plates, neutralization plates on the gaps between drain risers,
# lv gate risers outside the ring, DC feeds beside the centre
CC_U = {"p": 262.5, "n": 210.5}
CN_U = {"p": 186.0, "n": 155.0}
GATE_RISER_U = {"p": 319.0, "n": 315.0}
RC_U = {"p": 26.0, "n": 21.0}
STUB_U = 12.5
connections = {net: [] for net in CG_TRACKS}

# the riser stack over the middle of each unit's drain bar
RISER_HALF = 10.0

# cell units and their cut counts, for the current paths
drawn = {}


def unit(kind, xc):
    # the replica's lv as two devices, 18 + 17 fingers left of the centre line and 17 + 18 right of it
    if kind == "replica":
        counts = REPLICA_FINGERS[:2] if xc < 0 else REPLICA_FINGERS[2:]
        lv_sources, lv_drains, lv_gates = split_lv(counts, xc)
    else:
        lv = mos("nmos", UNIT_FINGERS, LV_FINGER_W, LV_L, xc, LV_Y)
        lv_sources, lv_drains, lv_gates = lv["strips"][0::2], lv["strips"][1::2], lv["gates"]
    hv = mos("nmosHV", UNIT_FINGERS, HV_FINGER_W, HV_L, xc, HV_Y)
    hv_sources, hv_drains = hv["strips"][0::2], hv["strips"][1::2]
    left, right = xc - UNIT_HALF, xc + UNIT_HALF

    # every strip strapped on Metal2 along its whole finger: lv sources over the source bar, lv drains and hv
    # sources into the lv drain plate between the devices, hv drains under the drain bar
    straps(lv_sources, LV_COLUMN, LV_COLUMN[0] - STRAP_END, LV_COLUMN[1] + STRAP_END)
    straps(lv_drains, LV_COLUMN, LV_COLUMN[0] - STRAP_END, M_PLATE[1])
    straps(hv_sources, HV_COLUMN, M_PLATE[0], HV_COLUMN[1] + STRAP_END)
    straps(hv_drains, HV_COLUMN, HV_COLUMN[0] - STRAP_END, HV_COLUMN[1] + STRAP_END)
    gate_strap(lv_gates, *LV_GATE)
    gate_strap(hv["gates"], *HV_GATE)

    # source bar on Metal3 and Metal4, with a stack of cuts from each source strap to the plane's Metal5
    box("Metal3", left, VSS_BAR[0], right, VSS_BAR[1])
    box("Metal4", left, VSS_BAR[0], right, VSS_BAR[1])
    source_cuts = strap_cuts(("Via2", "Via3", "Via4"), lv_sources, VSS_BAR[0] + 0.1, VSS_BAR[1] - 0.1)

    # dummy: every terminal on one Metal2 plate tied to the source bar
    if kind == "dummy":
        box("Metal2", left, LV_GATE[2], right, HV_GATE[3])
        cuts("Via1", xc - 8, -0.59, xc + 8, -0.40, 0.19, 0.29)
        cuts("Via1", xc - 8, HV_TOP + 0.405, xc + 8, HV_TOP + 0.595, 0.19, 0.29)
        return

    # lv drain plate, the unit's own hv gate plate and the drain bar on Metal3 and Metal4
    box("Metal2", left, M_PLATE[0], right, M_PLATE[1])
    box("Metal2", left + 0.4, CG_PLATE[0], right - 0.4, CG_PLATE[1])
    cuts("Via1", xc - 12, HV_TOP + 0.405, xc + 12, HV_TOP + 0.595, 0.19, 0.29)
    drain_cuts = strap_cuts(("Via2",), hv_drains, DRAIN_BAR[0] + 0.1, DRAIN_BAR[1] - 0.1)
    bar = stack("Metal3", "Metal4", hv["left"], DRAIN_BAR[0], hv["right"], DRAIN_BAR[1])

    if kind == "replica":
        return

    gate, lv_drain, drain, cascode_gate = UNIT_NETS[kind]

    # the unit's own hv gate plate, between its two series resistors and its fingers, named as in the schematic
    # Unnamed, it would take the substrate's name in the netlist folder, which gives floating metal to vss.
    cell, sign = kind[0].lower(), "p" if kind[1] == "+" else "n"
    label("Metal2", xc - 1.0, CG_PLATE[0], xc + 1.0, CG_PLATE[1], f"x{cell}_cgu_{sign}{len(centres[kind])}")

    # lv gate down to its bus
    track = GATE_TRACKS[gate]
    for stub in (xc - 5.0, xc + 5.0):
        box("Metal2", stub - 0.4, track - GATE_TRACK_W, stub + 0.4, LV_GATE[3])
        cuts("Via1", stub - 0.3, -0.59, stub + 0.3, -0.40, 0.19, 0.29)
        cuts("Via2", stub - 0.3, track - GATE_TRACK_W + 0.1, stub + 0.3, track - 0.1, 0.19, 0.29)

    # lv drain onto the side's own Metal3 track at the middle of the plate only
    # A landing along the whole plate would make the track a second path for the plate's own current.
    y = M_TRACKS[lv_drain]
    track_cuts = cuts("Via2", xc - 1.5, y - M_TRACK_W + 0.105, xc + 1.5, y - 0.105, 0.19, 0.29)

    # hv gate up beside the drain riser to its bus, through the stub's series resistor
    y = CG_TRACKS[cascode_gate]
    for stub in (xc - STUB_U, xc + STUB_U):
        low, high = rppd(stub, RG_Y, RG_W, RG_L)
        box("Metal3", stub - 0.5, CG_PLATE[0], stub + 0.5, low.top)
        cuts("Via2", stub - 0.4, CG_PLATE[0] + 0.1, stub + 0.4, CG_PLATE[1] - 0.1, 0.19, 0.29)
        stack("Metal1", "Metal3", low.left, low.bottom, low.right, low.top)
        stack("Metal1", "Metal3", high.left, high.bottom, high.right, high.top)
        box("Metal3", stub - 0.5, high.bottom, stub + 0.5, y)
        cuts("Via3", stub - 0.4, y - CG_TRACK_W + 0.1, stub + 0.4, y - 0.1, 0.19, 0.29)
        connections[cascode_gate].append(stub)

    # hv drain up to TopMetal1 and onto its TopMetal2 bus
    riser = stack("Metal4", "TopMetal1", xc - RISER_HALF, DRAIN_BAR[0], xc + RISER_HALF, DRAIN_BAR[1])
    y = DRAIN_TRACKS[drain]
    box("TopMetal1", xc - RISER_HALF, DRAIN_BAR[0] - 0.3, xc + RISER_HALF, y + 0.5)
    bus_cuts = cuts("TopVia2", xc - RISER_HALF + 0.5, y - DRAIN_TRACK_W + 0.5, xc + RISER_HALF - 0.5, y - 0.5,
                    0.9, 1.06)

    drawn.setdefault("units", []).append({"kind": kind, "xc": xc, "lv": lv, "hv": hv})
    drawn.update(source_cuts=source_cuts, drain_cuts=drain_cuts, track_cuts=track_cuts, bar_via3=bar["Via3"],
                 riser_via4=riser["Via4"], riser_topvia1=riser["TopVia1"], bus_cuts=bus_cuts)


def drop(net, x1, x2, y_from):
    """Metal5 from a plate or pad down to an hv gate bus, over the buses above it."""
    y = CG_TRACKS[net]
    box("Metal5", x1, y - CG_TRACK_W, x2, y_from)
    cuts("Via4", x1 + 0.1, y - CG_TRACK_W + 0.1, x2 - 0.1, y - 0.1, 0.19, 0.29)
    connections[net] += [x1, x2]


def cell_end(side, gates, drains, cascode_gates):
    """Coupling and neutralization plates of one cell at its end of the row, mirrored for A and B."""
    for sign, gate, cascode_gate, other_drain in (("p", gates[0], cascode_gates[0], drains[1]),
                                                   ("n", gates[1], cascode_gates[1], drains[0])):
        # coupling plate: lv gate on the top plate, hv gate on the bottom plate
        u = CC_U[sign]
        cmim(side, u, PLATE_Y, CC_W)
        drop(cascode_gate, *sorted((side * (u + 19.0), side * (u + 23.0))), PLATE_Y)

        # lv gate from the end of its bus, up outside the ring
        riser = GATE_RISER_U[sign]
        y = GATE_TRACKS[gate]
        box("Metal4", *mirrored(side, riser - 0.75, y - GATE_TRACK_W, riser + 0.75, PLATE_Y + 4.5))
        x1, x2 = sorted((side * (riser - 0.65), side * (riser + 0.65)))
        cuts("Via3", x1, y - GATE_TRACK_W + 0.1, x2, y - 0.1, 0.19, 0.29)
        if sign == "p":
            stack("Metal4", "TopMetal1", *mirrored(side, riser - 1.5, PLATE_Y + 0.5, riser + 1.5, PLATE_Y + 4.5))
            box("TopMetal1", *mirrored(side, u + 1.0, PLATE_Y + 0.5, riser + 1.5, PLATE_Y + 4.5))
        else:
            # the inner plate is reached under the outer one, on Metal4 between the hv gate buses and the plates
            box("Metal4", *mirrored(side, u + CC_W + 2.0, GATE_LINK[0], riser + 0.75, GATE_LINK[1]))
            pad = (u + CC_W + 2.0, u + CC_W + 5.0)
            stack("Metal4", "TopMetal1", *mirrored(side, pad[0], GATE_LINK[0], pad[1], PLATE_Y + 2.5))
            box("TopMetal1", *mirrored(side, u + CC_W - 1.0, PLATE_Y + 0.5, pad[1], PLATE_Y + 2.5))

        # neutralization plate: the other side's drain on the top plate, down a gap between drain risers
        u = CN_U[sign] - CN_W / 2
        cmim(side, u, PLATE_Y, CN_W)
        middle = CN_U[sign]
        y = DRAIN_TRACKS[other_drain]
        box("TopMetal1", *mirrored(side, middle - 1.5, y - DRAIN_TRACK_W + 0.3, middle + 1.5, PLATE_Y + 1.0))
        x1, x2 = sorted((side * (middle - 1.0), side * (middle + 1.0)))
        cuts("TopVia2", x1, y - DRAIN_TRACK_W + 0.5, x2, y - 0.5, 0.9, 1.06)
        drop(cascode_gate, *sorted((side * (u + CN_W - 1.4), side * (u + CN_W + 0.6))), PLATE_Y)

        # DC feed from vcas beside the centre
        low, high = rppd(side * RC_U[sign], PLATE_Y, RC_W, RC_L)
        box("Metal1", low.left, PLATE_Y - 2.4, low.right, low.top)
        stack("Metal1", "Metal5", low.left, PLATE_Y - 2.4, low.right, PLATE_Y - 1.4)
        drop(cascode_gate, low.left, low.right, PLATE_Y - 1.4)
        box("Metal1", high.left, high.bottom, high.right, FEED_BAR[1])
        stack("Metal1", "Metal2", high.left, FEED_BAR[0], high.right, FEED_BAR[1])


# units
centres = {}
for kind, xc in zip(ORDER, UNIT_CENTRES):
    centres.setdefault(kind, []).append(xc)
    unit(kind, xc)

box("ThickGateOx", -ROW_HALF, HV_Y - 0.52, ROW_HALF, HV_GATE[1] + 0.3)

# lv gate, lv drain and drain buses, those of A ending at the left and those of B at the right
for kind, (gate, lv_drain, drain, _) in UNIT_NETS.items():
    xs = centres[kind]
    y = M_TRACKS[lv_drain]
    box("Metal3", min(xs) - 10, y - M_TRACK_W, max(xs) + 10, y)
    a_side = gate.startswith("ga")
    y = GATE_TRACKS[gate]
    end = -PORT_X if a_side else PORT_X
    box("Metal3", end, y - GATE_TRACK_W, max(xs) + 5.4 if a_side else min(xs) - 5.4, y)
    label("Metal3", end, y - GATE_TRACK_W, end + (3 if a_side else -3), y, gate)
    y = DRAIN_TRACKS[drain]
    box("TopMetal2", end, y - DRAIN_TRACK_W, max(xs) + 10 if a_side else min(xs) - 10, y)
    label("TopMetal2", end, y - DRAIN_TRACK_W, end + (4 if a_side else -4), y, drain)

# coupling, neutralization and DC feed of each cell, then the hv gate buses that join them
for side, gates, drains, cascode_gates in CELLS.values():
    cell_end(side, gates, drains, cascode_gates)
for net, y in CG_TRACKS.items():
    box("Metal4", min(connections[net]) - 0.5, y - CG_TRACK_W, max(connections[net]) + 0.5, y)

# the two replica units joined across the gap at the centre: gate straps, source bar, lv drain plate, drain bar
# and hv gate plate
# The drain bar and the source bar join on Metal3 alone, which leaves Metal4 free for vcas down the gap.
strap, gap = PITCH / 2 - 2.0, PITCH / 2 - UNIT_HALF + 1.0
box("GatPoly", -strap, LV_GATE[0], strap, LV_GATE[1])
box("Metal1", -strap, LV_GATE[2], strap, LV_GATE[3])
box("GatPoly", -strap, HV_GATE[0], strap, HV_GATE[1])
box("Metal1", -strap, HV_GATE[2], strap, HV_GATE[3])
box("Metal3", -gap, VSS_BAR[0], gap, VSS_BAR[1])
box("Metal2", -gap, M_PLATE[0], gap, M_PLATE[1])
box("Metal3", -gap, DRAIN_BAR[0], gap, DRAIN_BAR[1])
box("Metal2", -gap, CG_PLATE[0], gap, CG_PLATE[1])

# bias diode: the lv device under the replica pair with its gates joined to the replica's gate strap, and its
# cascode below it
# Both are drawn and strapped as a unit is, mirrored, so that the diode's lv drain has the cells' surroundings.
diode = mos("nmos", DIODE_FINGERS, LV_FINGER_W, LV_L, 0.0, below(LV_FINGER_W))
cascode = mos("nmosHV", DIODE_FINGERS, HV_FINGER_W, HV_L, 0.0, below(HV_TOP))
for gate_left, gate_right in diode["gates"]:
    box("GatPoly", gate_left, DIODE_TOP, gate_right, -0.70)
diode_column = (below(LV_COLUMN[1]), below(LV_COLUMN[0]), LV_COLUMN[2])
cascode_column = (below(HV_COLUMN[1]), below(HV_COLUMN[0]), HV_COLUMN[2])
straps(diode["strips"][0::2], diode_column, below(LV_COLUMN[1] + STRAP_END), below(LV_COLUMN[0] - STRAP_END))
straps(diode["strips"][1::2], diode_column, below(M_PLATE[1]), below(LV_COLUMN[0] - STRAP_END))
straps(cascode["strips"][0::2], cascode_column, below(HV_COLUMN[1] + STRAP_END), below(M_PLATE[0]))
straps(cascode["strips"][1::2], cascode_column, below(HV_COLUMN[1] + STRAP_END), below(HV_COLUMN[0] - STRAP_END))
gate_strap(cascode["gates"], *(below(y) for y in HV_GATE))
box("ThickGateOx", cascode["left"] - 1.0, below(HV_GATE[1] + 0.3), cascode["right"] + 1.0, below(HV_Y - 0.52))
box("Metal2", cascode["left"] - 0.25, below(M_PLATE[1]), cascode["right"] + 0.25, below(M_PLATE[0]))

# labels on the replica's and the diode's lv drains, which the benches probe
# Without them the extraction names these nets only through a clean LVS match, and a layout fault loses them.
label("Metal2", -1.0, M_PLATE[0], 1.0, M_PLATE[1], "rep_m")
label("Metal2", -1.0, below(M_PLATE[1]), 1.0, below(M_PLATE[0]), "dm")

# diode source up to the replica's source bar on Metal3
# The diode must return through the bar that the replica and the cells share. Its own way down to the ring
# left it 0.9 mV below the replica in an rc extraction.
box("Metal3", -4.2, below(VSS_BAR[1]), 4.2, VSS_BAR[1])
strap_cuts(("Via2",), diode["strips"][0::2], below(VSS_BAR[1]) + 0.1, below(VSS_BAR[0]) - 0.1)

# cascode drain onto the ibias line, and vcas down the gap between the replica units to the cascode's gate
IBIAS_X = (-5.5, -4.5)
ibias_bar = (below(DRAIN_BAR[1]), below(DRAIN_BAR[0]))
box("Metal3", IBIAS_X[0], ibias_bar[0], cascode["right"], ibias_bar[1])
strap_cuts(("Via2",), cascode["strips"][1::2], ibias_bar[0] + 0.1, ibias_bar[1] - 0.1)
cuts("Via2", IBIAS_X[0] + 0.1, ibias_bar[0] + 0.1, IBIAS_X[1] - 0.1, ibias_bar[1] - 0.1, 0.19, 0.29)
gate_pad = (below(HV_GATE[1]), below(HV_TOP + 0.2))
for metal in ("Metal2", "Metal3", "Metal4"):
    box(metal, -0.5, gate_pad[0], 0.5, gate_pad[1])
for layer in ("Via1", "Via2", "Via3"):
    cuts(layer, -0.4, below(HV_TOP + 0.595), 0.4, below(HV_TOP + 0.405), 0.19, 0.29)
box("Metal4", -0.3, gate_pad[0], 0.3, CG_PLATE[1])
box("Metal3", -0.3, CG_PLATE[0], 0.3, CG_PLATE[1])
for layer in ("Via2", "Via3"):
    cuts(layer, -0.2, CG_PLATE[0] + 0.1, 0.2, CG_PLATE[1] - 0.1, 0.19, 0.29)

# islands of the plane's Metal5 along the row: one under each unit, one under the replica pair, the end ones
# out to the ring
# The top metals alone must carry the current along the row. Metal5 and the ring's Metal1, tied to every unit,
# would run in parallel with them, and the current limits judge a parallel path with the whole current.
ISLAND_GAP = 0.6


def inset(left, right, margin):
    """A span along the row pulled in by margin at each end that is not the ring's side."""
    return (left if left <= -RING_SIDE else left + margin, right if right >= RING_SIDE else right - margin)


bounds = [-RING_SIDE]
for index in range(1, len(ORDER)):
    if ORDER[index - 1] != "replica" or ORDER[index] != "replica":
        bounds.append((UNIT_CENTRES[index - 1] + UNIT_CENTRES[index]) / 2)
bounds.append(RING_SIDE)
ISLANDS = [inset(left, right, ISLAND_GAP / 2) for left, right in zip(bounds, bounds[1:])]

# substrate ring: a bottom segment on each island, the sides on the end islands, and the top in three segments
# tied at the two ends and over the bypass strap at the centre
RING_GAP = 0.2
for island in ISLANDS:
    left, right = inset(*island, RING_GAP)
    pcell("ptap1", left, RING_BOTTOM[0], w=f"{right - left:g}u", l=f"{RING_BOTTOM[1] - RING_BOTTOM[0]:g}u")
TOP_SPLIT = PITCH
for left, right in ((-RING_SIDE, -TOP_SPLIT - 0.5), (-TOP_SPLIT + 0.5, TOP_SPLIT - 0.5), (TOP_SPLIT + 0.5, RING_SIDE)):
    pcell("ptap1", left, RING_TOP[0], w=f"{right - left:g}u", l=f"{RING_TOP[1] - RING_TOP[0]:g}u")
side_h = RING_TOP[0] - RING_BOTTOM[1] - 1.0
for x in (-RING_SIDE, RING_SIDE - 1.8):
    pcell("ptap1", x, RING_BOTTOM[1] + 0.5, w="1.8u", l=f"{side_h:g}u")
    box("Metal1", x + 0.2, RING_BOTTOM[1] - 0.4, x + 1.6, RING_TOP[0] + 0.4)
    stack("Metal1", "Metal5", x + 0.2, VSS_BAR[0], x + 1.6, VSS_BAR[1])
for xc in UNIT_CENTRES:
    stack("Metal1", "Metal5", xc - 8.0, RING_BOTTOM[0] + 0.2, xc + 8.0, RING_BOTTOM[1] - 0.2)

# ground plane on TopMetal1 and TopMetal2 over the whole row, on Metal5 in islands
# The top metals double the plane. A plane of Metal5 alone left the cells' sources up to 0.7 mV below the
# replica's in an rc extraction, because the drop along the row is not linear and the common centroid
# cancels only a linear one.
PLANE = (RING_BOTTOM[0] + 0.2, VSS_BAR[1])
for left, right in ISLANDS:
    box("Metal5", left, RING_BOTTOM[0], right, VSS_BAR[1])
for metal in ("TopMetal1", "TopMetal2"):
    box(metal, -RING_SIDE, PLANE[0], RING_SIDE, PLANE[1])
cuts("TopVia2", -RING_SIDE + 0.5, PLANE[0] + 0.5, RING_SIDE - 0.5, PLANE[1] - 0.5, 0.9, 1.06)

# Place TopVia1 in blocks 1.2 um apart, centred on each island. Magic merges an array at the minimum space into
# one contact, which joins Metal5 to the top metals at a single point of an rc extraction.
BLOCK = 3.78
for left, right in ISLANDS:
    columns = int((right - left - 1.0 - BLOCK) / 5.0) + 1
    for row in range(4):
        y = round(PLANE[0] + 0.45 + row * (PLANE[1] - PLANE[0] - 0.9 - BLOCK) / 3, 2)
        for column in range(columns):
            x = round((left + right) / 2 + (column - (columns - 1) / 2) * 5.0 - BLOCK / 2, 2)
            cuts("TopVia1", x, y, x + BLOCK, y + BLOCK, 0.42, 0.42)

# vss return on TopMetal2 below the ring, joined to the plane at its two ends only
# A port on the plane itself feeds the row from one point, and the drop along the row then sets the cells
# against the replica at its centre. Fed from both ends alike, A and B stay mirror images.
# The return and the plane are both wider than 5 um and run side by side over the whole row, so the kit's
# TM2.bR asks 5 um between them; the return keeps 5.2 um.
TM2_WIDE_SPACE = 5.0
RETURN_W = 16.0
RETURN = (round(PLANE[0] - TM2_WIDE_SPACE - 0.2 - RETURN_W, 3), round(PLANE[0] - TM2_WIDE_SPACE - 0.2, 3))
RETURN_RISER_W = 12.0
box("TopMetal2", -RING_SIDE, RETURN[0], RING_SIDE, RETURN[1])
for x in (-RING_SIDE, RING_SIDE - RETURN_RISER_W):
    box("TopMetal2", x, RETURN[0], x + RETURN_RISER_W, PLANE[1])
label("TopMetal2", -2.0, RETURN[0], 2.0, RETURN[0] + 2.0, "vss")

# VG from the replica's gate strap to the bypass and R_iso, with the vg and ibias ports side by side below the ring
FEED_Y = RING_BOTTOM[0] - 2.4
VG_X = (4.5, 5.5)
box("Metal2", VG_X[0], FEED_Y - 1.0, VG_X[1], LV_GATE[3])
cuts("Via1", VG_X[0] + 0.1, -0.59, VG_X[1] - 0.1, -0.40, 0.19, 0.29)
stack("Metal2", "Metal4", VG_X[0], FEED_Y - 1.0, VG_X[1], FEED_Y)
label("Metal2", VG_X[0], FEED_Y - 1.0, VG_X[1], FEED_Y + 1.0, "vg")
box("Metal2", IBIAS_X[0], FEED_Y - 1.0, IBIAS_X[1], ibias_bar[1])
label("Metal2", IBIAS_X[0], FEED_Y - 1.0, IBIAS_X[1], FEED_Y + 1.0, "ibias")

cvg_top = FEED_Y - 3.0
pcell("cmim", -CVG_W / 2, cvg_top - CVG_L, w=f"{CVG_W:g}u", l=f"{CVG_L:g}u")
box("TopMetal1", -3.0, cvg_top - 2.0, 3.0, FEED_Y + 0.8)
stack("Metal4", "TopMetal1", -3.0, FEED_Y - 1.2, 3.0, FEED_Y + 0.8)
box("Metal5", 8.0, cvg_top, 14.0, RING_BOTTOM[0])

riso_x = CVG_W / 2 + 14.0
for x, net in ((-riso_x, "vg_a"), (riso_x, "vg_b")):
    low, high = rppd(x, FEED_Y - 3.0 - RISO_L, RISO_W, RISO_L)
    stack("Metal1", "Metal4", high.left, high.bottom, high.right, high.top)
    box("Metal4", high.left, high.bottom, high.right, FEED_Y)
    stack("Metal1", "Metal2", low.left, low.bottom, low.right, low.top)
    label("Metal2", low.left, low.bottom, low.right, low.top, net)
box("Metal4", -riso_x, FEED_Y - 1.0, riso_x, FEED_Y)

# replica drain out on Metal4
box("Metal4", 3.0, DRAIN_BAR[0], 6.0, RING_TOP[1] + 4.0)
label("Metal4", 3.0, RING_TOP[1] + 2.0, 6.0, RING_TOP[1] + 4.0, "rep")

# vcas: the replica's hv gate plate, the DC feeds' tops and the bypass, on one riser left of the centre
VCAS_RISER = (-14.0, -8.0)
stack("Metal2", "Metal5", VCAS_RISER[0], CG_PLATE[0], VCAS_RISER[1], CG_PLATE[1])
box("Metal5", VCAS_RISER[0], CG_PLATE[0], VCAS_RISER[1], RING_TOP[1] + 3.5)
stack("Metal5", "TopMetal1", VCAS_RISER[0], RING_TOP[1] + 1.0, VCAS_RISER[1], RING_TOP[1] + 3.5)
box("Metal2", -RC_U["p"] - 0.5, FEED_BAR[0], RC_U["p"] + 0.5, FEED_BAR[1])
stack("Metal2", "TopMetal1", VCAS_RISER[0], FEED_BAR[0], VCAS_RISER[1], FEED_BAR[1] + 1.5)

# cascode gate bypass above the feeds, its plates strapped down to vcas and to the source bar
# The kit caps one MIM at 5625 um2 (MIM.g), so the bypass is a row of plates joined on both metals.
ccas_y = FEED_BAR[1] + 3.0
ccas_pitch = CCAS_W + 2.0
for index in range(CCAS_COUNT):
    x = (index - (CCAS_COUNT - 1) / 2) * ccas_pitch - CCAS_W / 2
    pcell("cmim", x, ccas_y, w=f"{CCAS_W:g}u", l=f"{CCAS_L:g}u")
    if index:
        box("Metal5", x - 2.6, ccas_y, x + 0.6, ccas_y + CCAS_L)
        box("TopMetal1", x - 2.8, ccas_y + 2.0, x + 0.8, ccas_y + CCAS_L - 2.0)
box("TopMetal1", VCAS_RISER[0], ccas_y + 2.0, VCAS_RISER[1], RING_TOP[1] + 1.0)
box("Metal5", 8.0, VSS_BAR[0], 14.0, ccas_y)
stack("Metal1", "Metal5", 8.0, RING_TOP[0] + 0.2, 14.0, RING_TOP[1] - 0.2)

# cascode gate resistor from VDD_PA, beside the vcas riser
low, high = rppd(-5.0, RING_TOP[1] + 2.0, RCAS_W, RCAS_L)
stack("Metal1", "Metal2", low.left, low.bottom, low.right, low.top)
box("Metal2", low.left, CG_PLATE[1] - 0.5, low.right, low.top)
stack("Metal1", "Metal2", high.left, high.bottom, high.right, high.top)
label("Metal2", high.left, high.bottom, high.right, high.top, "vdd_pa")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"pa_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um written to {OUT}")

# drawn widths and cuts of the paths that carry the cells' current, for the pa bench's em_ratio
# Each path takes a fraction of one simulated current: a side (its drain route), a cell, both cells, or the
# VDD_PA supply, which also holds the replica's and the bias current. The replica's and the diode's own strips
# carry less than a cell unit's.
UNIT = 1 / 4
STRIP = UNIT * 2 / UNIT_FINGERS
# The units' own mismatch (2 nm of length offset moves a unit 2.4%) sends at most about a tenth of a unit's
# current along the lv drain tracks from one unit to another.
IMBALANCE = 0.1 * UNIT


def share(index, strips):
    """A strip's share of its device's current: two fingers, or one at either end."""
    return (1 if index in (0, len(strips) - 1) else 2) / UNIT_FINGERS


def plate_flow(lv, hv):
    """Largest current along the lv drain plate, as a fraction of the unit's (lv drains in, hv sources out)."""
    steps = [(middle(strip), share(index, lv["strips"])) for index, strip in enumerate(lv["strips"]) if index % 2]
    steps += [(middle(strip), -share(index, hv["strips"])) for index, strip in enumerate(hv["strips"])
              if index % 2 == 0]
    total, largest = 0.0, 0.0
    for _, step in sorted(steps):
        total += step
        largest = max(largest, abs(total))
    return largest


def bar_flow(hv, xc):
    """Current along the drain bar into the riser stack, from the drains beyond either edge of the stack."""
    drains = [(middle(strip), share(index, hv["strips"])) for index, strip in enumerate(hv["strips"]) if index % 2]
    return max(sum(part for x, part in drains if x < xc - RISER_HALF),
               sum(part for x, part in drains if x > xc + RISER_HALF))


def path(name, layer, carries, of, fraction, width=None, number=None):
    entry = {"name": name, "layer": layer, "carries": carries, "of": of, "fraction": round(fraction, 6)}
    if width is not None:
        entry.update(width_um=round(width, 3), limit_ma_per_um=METAL_LIMIT[layer])
    else:
        entry.update(cuts=number, limit_ma_per_cut=CUT_LIMIT[layer])
    return entry


units = drawn["units"]
first = units[0]
top_row = PLANE[1] - 0.45 - BLOCK - 0.01
lv_width = first["lv"]["right"] - first["lv"]["left"]
plane_topvia1 = min(count("TopVia1", item["lv"]["left"], top_row, item["lv"]["right"], PLANE[1]) for item in units)
plane_topvia2 = min(count("TopVia2", item["lv"]["left"], top_row, item["lv"]["right"], PLANE[1]) for item in units)
end_topvia2 = count("TopVia2", RING_SIDE - RETURN_RISER_W, PLANE[0], RING_SIDE, PLANE[1])
strip_text = "one strip: 2/35 of a unit"
unit_text = "a unit: 1/4 of a side"
supply_text = "the VDD_PA supply, whole at either end"

# Each Metal5 island takes its own unit's current from the source stacks into the TopVia1 blocks, over the span
# of the unit's sources, and the dummies' islands carry none. The replica runs at half a side's quiescent
# current and the diode at about a twentieth of it, and a class-AB side draws no less under drive.
REPLICA_SHARE = 0.6
islands = [path(f"plane island under the {item['kind']} unit at x = {item['xc']:g} um", "Metal5", unit_text, "side",
                UNIT, width=lv_width) for item in units]
islands.append(path("plane island under the replica pair", "Metal5", "the replica's and the diode's current, "
                    f"at most {REPLICA_SHARE:g} of a side's", "side", REPLICA_SHARE, width=2 * lv_width))

# The plane's top metals and the return join at both ends, so each path along them takes the whole supply
# current.
paths = [
    path("lv strip between Via1 cuts", "Metal1", f"{strip_text}, gathered over "
         f"{max(LV_COLUMN[0] - LV_Y, VIA_PITCH / 2):g} um of {LV_FINGER_W:g} um", "side",
         STRIP * max(LV_COLUMN[0] - LV_Y, VIA_PITCH / 2) / LV_FINGER_W, width=0.16),
    path("hv strip between Via1 cuts", "Metal1", f"{strip_text}, gathered over "
         f"{max(HV_COLUMN[0] - HV_Y, VIA_PITCH / 2):g} um of {HV_FINGER_W:g} um", "side",
         STRIP * max(HV_COLUMN[0] - HV_Y, VIA_PITCH / 2) / HV_FINGER_W, width=0.16),
    path("lv Via1 column", "Via1", strip_text, "side", STRIP, number=LV_COLUMN[2]),
    path("hv Via1 column", "Via1", strip_text, "side", STRIP, number=HV_COLUMN[2]),
    path("lv source strap", "Metal2", strip_text, "side", STRIP, width=STRAP_W),
    path("lv drain strap", "Metal2", strip_text, "side", STRIP, width=STRAP_W),
    path("hv source strap", "Metal2", strip_text, "side", STRIP, width=STRAP_W),
    path("hv drain strap", "Metal2", strip_text, "side", STRIP, width=STRAP_W),
    path("lv drain plate", "Metal2", "its largest flow between lv drains and hv sources, and the imbalance",
         "side", UNIT * plate_flow(first["lv"], first["hv"]) + IMBALANCE, width=M_PLATE[1] - M_PLATE[0]),
    path("lv drain track", "Metal3", "the imbalance: a tenth of a unit", "side", IMBALANCE, width=M_TRACK_W),
    path("lv drain track landing", "Via2", "the imbalance: a tenth of a unit", "side", IMBALANCE,
         number=drawn["track_cuts"]),
    path("source strap onto the source bar", "Via2", strip_text, "side", STRIP, number=drawn["source_cuts"]),
    path("source bar", "Metal3", f"{strip_text}, each strap over its own cuts", "side", STRIP,
         width=VSS_BAR[1] - VSS_BAR[0]),
    path("source bar to Metal4", "Via3", strip_text, "side", STRIP, number=drawn["source_cuts"]),
    path("source bar", "Metal4", f"{strip_text}, each strap over its own cuts", "side", STRIP,
         width=VSS_BAR[1] - VSS_BAR[0]),
    path("source bar to the plane", "Via4", strip_text, "side", STRIP, number=drawn["source_cuts"]),
    *islands,
    path("plane island up to TopMetal1", "TopVia1", f"{unit_text}, top row of blocks", "side", UNIT,
         number=plane_topvia1),
    path("plane up to TopMetal2", "TopVia2", f"{unit_text}, top row of blocks", "side", UNIT,
         number=plane_topvia2),
    path("ground plane", "TopMetal1", supply_text, "supply", 1.0, width=PLANE[1] - PLANE[0]),
    path("ground plane", "TopMetal2", supply_text, "supply", 1.0, width=PLANE[1] - PLANE[0]),
    path("ground plane into a return riser", "TopVia2", supply_text, "supply", 1.0, number=end_topvia2),
    path("return riser", "TopMetal2", supply_text, "supply", 1.0, width=RETURN_RISER_W),
    path("return", "TopMetal2", supply_text, "supply", 1.0, width=RETURN[1] - RETURN[0]),
    path("hv drain strap onto the drain bar", "Via2", strip_text, "side", STRIP, number=drawn["drain_cuts"]),
    path("drain bar", "Metal3", "the drains beyond one edge of the riser", "side",
         UNIT * bar_flow(first["hv"], first["xc"]), width=DRAIN_BAR[1] - DRAIN_BAR[0]),
    path("drain bar", "Metal4", "the drains beyond one edge of the riser", "side",
         UNIT * bar_flow(first["hv"], first["xc"]), width=DRAIN_BAR[1] - DRAIN_BAR[0]),
    path("drain bar to Metal4", "Via3", unit_text, "side", UNIT, number=drawn["bar_via3"]),
    path("drain riser to Metal5", "Via4", unit_text, "side", UNIT, number=drawn["riser_via4"]),
    path("drain riser to TopMetal1", "TopVia1", unit_text, "side", UNIT, number=drawn["riser_topvia1"]),
    path("drain riser", "TopMetal1", unit_text, "side", UNIT, width=2 * RISER_HALF),
    path("drain riser onto its bus", "TopVia2", unit_text, "side", UNIT, number=drawn["bus_cuts"]),
    path("drain bus", "TopMetal2", "a side", "side", 1.0, width=DRAIN_TRACK_W),
]
with open(EM_OUT, "w") as handle:
    json.dump({"cell": "pa_core", "paths": paths}, handle, indent=1)
print(f"pa_core: {len(paths)} current paths written to {EM_OUT}")

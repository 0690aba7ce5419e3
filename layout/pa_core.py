# duitap power core layout

import os

import pya

# device sizes, as in spice/pa_core.sp
UNIT_FINGERS = 35
LV_FINGER_W = 3.0
LV_L = 0.13
HV_FINGER_W = 6.0
HV_L = 0.45
DIODE_FINGERS = 6
RISO_W, RISO_L = 1.0, 8.0
RCAS_W, RCAS_L = 1.0, 8.0
CVG_W, CVG_L = 40.0, 40.0
CCAS_W, CCAS_L, CCAS_COUNT = 65.0, 65.0, 4
CC_W = 45.0
CN_W = 12.8
RC_W, RC_L = 1.0, 20.0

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

# tracks: gate buses on Metal3 under the row, drain buses on TopMetal2 above it, lv drains on Metal3,
# hv gate buses on Metal4 above the drain buses;
# no cell has its own two sides on neighbouring tracks, and A and B take one inner and one outer track each
GATE_TRACKS = {"ga_p": -5.5, "gb_p": -8.5, "ga_n": -11.5, "gb_n": -14.5}
GATE_TRACK_W = 1.5
DRAIN_TRACKS = {"da_p": 13.6, "db_p": 22.6, "da_n": 31.6, "db_n": 40.6}
DRAIN_TRACK_W = 5.0
M_TRACKS = {"m_ap": 2.4, "m_an": 3.2, "m_bp": 4.0, "m_bn": 4.8}
M_TRACK_W = 0.4
CG_TRACKS = {"cg_ap": 44.5, "cg_bp": 47.5, "cg_an": 50.5, "cg_bn": 53.5}
CG_TRACK_W = 1.5
PORT_X = 327.5

OUT = os.environ.get("PA_CORE_GDS", "build/layout/pa_core.gds")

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
    """Fill a region with a centred array of square cuts."""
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


def stack(bottom, upper, x1, y1, x2, y2):
    """Metal on every level from bottom to upper over the box, with cut arrays between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    for level in range(low, high + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        layer, size, space, below, above = CUTS[level]
        margin = max(below, above)
        cuts(layer, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def label(metal, x1, y1, x2, y2, text):
    box(metal, x1, y1, x2, y2)
    box(metal, x1, y1, x2, y2, purpose=2)
    index = layout.layer(LAYERS[metal], 2)
    top.shapes(index).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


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


def mos(name, fingers, finger_w, length, x, y):
    """A multi-finger PCell centred on x with its active from y; returns strip and finger spans."""
    probe = layout.create_cell(name, "SG13_dev", {"w": f"{fingers * finger_w:g}u", "l": f"{length:g}u",
                                                 "ng": fingers})
    active = max(shapes_of(probe, "Activ"), key=lambda b: b.area())
    x0 = x - active.width() / 2
    pcell(name, x0, y, w=f"{fingers * finger_w:g}u", l=f"{length:g}u", ng=fingers)
    strips = sorted({(round(b.left + x0, 3), round(b.right + x0, 3)) for b in shapes_of(probe, "Metal1")})
    gates = sorted({(round(b.left + x0, 3), round(b.right + x0, 3)) for b in shapes_of(probe, "GatPoly")})
    return {"strips": strips, "gates": gates, "left": x0, "right": x0 + active.width()}


def rppd_contacts(width, length):
    """Lower and upper contact boxes of a straight rppd, from its origin."""
    probe = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "b": 0})
    return sorted(shapes_of(probe, "Metal1"), key=lambda b: b.bottom)


def rppd(x, y, width, length):
    """A straight rppd centred on x with its body from y; returns its contact boxes."""
    low, high = rppd_contacts(width, length)
    pcell("rppd", x - width / 2, y, w=f"{width:g}u", l=f"{length:g}u", b=0)
    return low.moved(x - width / 2, y), high.moved(x - width / 2, y)


def strip_vias(strips, y1, y2):
    """Via1 columns on Metal1 strips, each strip widened where it meets a via."""
    for left, right in strips:
        middle = (left + right) / 2
        box("Metal1", middle - 0.105, y1 - 0.05, middle + 0.105, y2 + 0.05)
        cuts("Via1", middle - 0.095, y1, middle + 0.095, y2, 0.19, 0.29)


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


# vertical plan of the row, from the lv active at y = 0
LV_Y = 0.0
HV_Y = LV_FINGER_W + 1.2
HV_TOP = HV_Y + HV_FINGER_W
VSS_BAR = (LV_Y + 0.25, LV_Y + 1.12)
M_PLATE = (LV_FINGER_W - 1.12, HV_Y + 1.15)
DRAIN_STRAP = (HV_TOP - 1.6, HV_TOP - 0.6)
CG_PLATE = (HV_TOP + 0.2, HV_TOP + 1.7)
LV_GATE = (-0.80, -0.18, -0.78, -0.22)
HV_GATE = (HV_TOP + 0.18, HV_TOP + 0.80, HV_TOP + 0.22, HV_TOP + 0.78)
RING_TOP = (HV_TOP + 3.5, HV_TOP + 5.3)
RING_BOTTOM = (-18.6, -16.8)
UNIT_HALF = 14.9
UNIT_CENTRES = [(index - (len(ORDER) - 1) / 2) * PITCH for index in range(len(ORDER))]
ROW_HALF = UNIT_CENTRES[-1] + UNIT_HALF
RING_SIDE = ROW_HALF + 2.5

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


def unit(kind, xc):
    lv = mos("nmos", UNIT_FINGERS, LV_FINGER_W, LV_L, xc, LV_Y)
    hv = mos("nmosHV", UNIT_FINGERS, HV_FINGER_W, HV_L, xc, HV_Y)

    # sources, lv drains and hv drains onto Metal2
    strip_vias(lv["strips"][0::2], VSS_BAR[0] + 0.1, VSS_BAR[1] - 0.1)
    strip_vias(lv["strips"][1::2], M_PLATE[0] + 0.1, LV_FINGER_W - 0.35)
    strip_vias(hv["strips"][0::2], HV_Y + 0.35, M_PLATE[1] - 0.1)
    strip_vias(hv["strips"][1::2], DRAIN_STRAP[0] + 0.15, DRAIN_STRAP[1] - 0.1)
    gate_strap(lv["gates"], *LV_GATE)
    gate_strap(hv["gates"], *HV_GATE)
    left, right = xc - UNIT_HALF, xc + UNIT_HALF

    # dummy: every terminal on one Metal2 plate tied to the vss bar
    if kind == "dummy":
        box("Metal2", left, LV_GATE[2], right, HV_GATE[3])
        cuts("Via1", xc - 8, -0.59, xc + 8, -0.40, 0.19, 0.29)
        cuts("Via1", xc - 8, HV_TOP + 0.405, xc + 8, HV_TOP + 0.595, 0.19, 0.29)
        return

    # lv drain plate, hv drain strap and the unit's own hv gate plate
    box("Metal2", left, M_PLATE[0], right, M_PLATE[1])
    box("Metal2", left, DRAIN_STRAP[0], right, DRAIN_STRAP[1])
    box("Metal2", left + 0.4, CG_PLATE[0], right - 0.4, CG_PLATE[1])
    cuts("Via1", xc - 12, HV_TOP + 0.405, xc + 12, HV_TOP + 0.595, 0.19, 0.29)
    stack("Metal2", "Metal4", xc - 13, DRAIN_STRAP[0], xc + 13, DRAIN_STRAP[1])

    if kind == "replica":
        return

    gate, lv_drain, drain, cascode_gate = UNIT_NETS[kind]

    # lv gate down to its bus
    track = GATE_TRACKS[gate]
    for stub in (xc - 5.0, xc + 5.0):
        box("Metal2", stub - 0.4, track - GATE_TRACK_W, stub + 0.4, LV_GATE[3])
        cuts("Via1", stub - 0.3, -0.59, stub + 0.3, -0.40, 0.19, 0.29)
        cuts("Via2", stub - 0.3, track - GATE_TRACK_W + 0.1, stub + 0.3, track - 0.1, 0.19, 0.29)

    # lv drain onto the side's own Metal3 track
    y = M_TRACKS[lv_drain]
    cuts("Via2", xc - 10, y - M_TRACK_W + 0.05, xc + 10, y - 0.05, 0.19, 0.29)

    # hv gate up beside the drain riser to its bus
    y = CG_TRACKS[cascode_gate]
    for stub in (xc - STUB_U, xc + STUB_U):
        box("Metal3", stub - 0.5, CG_PLATE[0], stub + 0.5, y)
        cuts("Via2", stub - 0.4, CG_PLATE[0] + 0.1, stub + 0.4, CG_PLATE[1] - 0.1, 0.19, 0.29)
        cuts("Via3", stub - 0.4, y - CG_TRACK_W + 0.1, stub + 0.4, y - 0.1, 0.19, 0.29)
        connections[cascode_gate].append(stub)

    # hv drain up to TopMetal1 and onto its TopMetal2 bus
    stack("Metal4", "TopMetal1", xc - 10, DRAIN_STRAP[0], xc + 10, DRAIN_STRAP[1])
    y = DRAIN_TRACKS[drain]
    box("TopMetal1", xc - 10, DRAIN_STRAP[0] - 0.3, xc + 10, y + 0.5)
    cuts("TopVia2", xc - 9.5, y - DRAIN_TRACK_W + 0.5, xc + 9.5, y - 0.5, 0.9, 1.06)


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
box("Metal2", -RING_SIDE + 0.2, VSS_BAR[0], RING_SIDE - 0.2, VSS_BAR[1])
stack("Metal2", "Metal5", -ROW_HALF, VSS_BAR[0], ROW_HALF, VSS_BAR[1])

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

# the two replica units joined across the gap at the centre: gate straps, lv drain plate, drain strap and
# hv gate plate
strap, gap = PITCH / 2 - 2.0, PITCH / 2 - UNIT_HALF + 1.0
box("GatPoly", -strap, LV_GATE[0], strap, LV_GATE[1])
box("Metal1", -strap, LV_GATE[2], strap, LV_GATE[3])
box("GatPoly", -strap, HV_GATE[0], strap, HV_GATE[1])
box("Metal1", -strap, HV_GATE[2], strap, HV_GATE[3])
box("Metal2", -gap, M_PLATE[0], gap, M_PLATE[1])
box("Metal2", -gap, DRAIN_STRAP[0], gap, DRAIN_STRAP[1])
box("Metal2", -gap, CG_PLATE[0], gap, CG_PLATE[1])

# bias diode under the replica pair, its gates joined to the replica's gate strap
diode = mos("nmos", DIODE_FINGERS, LV_FINGER_W, LV_L, 0.0, -4.6)
for gate_left, gate_right in diode["gates"]:
    box("GatPoly", gate_left, -4.6 + LV_FINGER_W, gate_right, -0.70)
strip_vias(diode["strips"][1::2], -2.52, -1.85)
strip_vias(diode["strips"][0::2], -4.25, -3.58)
box("Metal2", diode["left"] - 0.3, -2.62, diode["right"] + 0.3, LV_GATE[3])
cuts("Via1", diode["left"], -0.59, diode["right"], -0.40, 0.19, 0.29)

# diode source up to the replica's source bar on Metal3, either side of the idac riser
# The diode must return through the bar that the replica and the cells share. Its own way down to the ring
# left it 0.9 mV below the replica in an rc extraction.
DIODE_SOURCE = (-5.25, -3.48)
box("Metal2", -4.2, DIODE_SOURCE[0], 4.2, DIODE_SOURCE[1])
for x1, x2 in ((-4.2, -1.45), (1.45, 4.2)):
    box("Metal3", x1, DIODE_SOURCE[0], x2, VSS_BAR[1])
    cuts("Via2", x1 + 0.05, DIODE_SOURCE[0] + 0.05, x2 - 0.05, DIODE_SOURCE[1] - 0.05, 0.19, 0.29)

# substrate ring
ring_w = RING_SIDE * 2
pcell("ptap1", -RING_SIDE, RING_BOTTOM[0], w=f"{ring_w:g}u", l=f"{RING_BOTTOM[1] - RING_BOTTOM[0]:g}u")
pcell("ptap1", -RING_SIDE, RING_TOP[0], w=f"{ring_w:g}u", l=f"{RING_TOP[1] - RING_TOP[0]:g}u")
side_h = RING_TOP[0] - RING_BOTTOM[1] - 1.0
for x in (-RING_SIDE, RING_SIDE - 1.8):
    pcell("ptap1", x, RING_BOTTOM[1] + 0.5, w="1.8u", l=f"{side_h:g}u")
    box("Metal1", x + 0.2, RING_BOTTOM[1] - 0.4, x + 1.6, RING_TOP[0] + 0.4)
    cuts("Via1", x + 0.3, VSS_BAR[0] + 0.05, x + 1.5, VSS_BAR[1] - 0.05, 0.19, 0.29)

# ground plane on Metal5 under the gate buses, tied to the sources and the ring
box("Metal5", -RING_SIDE, RING_BOTTOM[0], RING_SIDE, VSS_BAR[1])

# Double the plane on both top metals. A plane of Metal5 alone left the cells' sources up to 0.7 mV below the
# replica's in an rc extraction, because the drop along the row is not linear and the common centroid
# cancels only a linear one.
PLANE = (RING_BOTTOM[0] + 0.2, VSS_BAR[1])
for metal in ("Metal5", "TopMetal1", "TopMetal2"):
    box(metal, -RING_SIDE, PLANE[0], RING_SIDE, PLANE[1])
cuts("TopVia2", -RING_SIDE + 0.5, PLANE[0] + 0.5, RING_SIDE - 0.5, PLANE[1] - 0.5, 0.9, 1.06)

# Place TopVia1 in blocks 1.2 um apart. Magic merges an array at the minimum space into one contact, which
# joins Metal5 to the top metals at a single point of an rc extraction.
BLOCK = 3.78
for row in range(4):
    y = round(PLANE[0] + 0.45 + row * (PLANE[1] - PLANE[0] - 0.9 - BLOCK) / 3, 2)
    columns = int((2 * RING_SIDE - 2.0) / 5.0)
    for column in range(columns):
        x = round((column - (columns - 1) / 2) * 5.0 - BLOCK / 2, 2)
        cuts("TopVia1", x, y, x + BLOCK, y + BLOCK, 0.42, 0.42)

for kind, xc in zip(ORDER, UNIT_CENTRES):
    if kind != "replica":
        stack("Metal1", "Metal5", xc - 8.0, RING_BOTTOM[0] + 0.2, xc + 8.0, RING_BOTTOM[1] - 0.2)

# vss return on TopMetal2 below the ring, joined to the plane at its two ends only
# A port on the plane itself feeds the row from one point, and the drop along the row then sets the cells
# against the replica at its centre. Fed from both ends alike, A and B stay mirror images.
RETURN = (RING_BOTTOM[0] - 20.0, RING_BOTTOM[0] - 4.0)
box("TopMetal2", -RING_SIDE, RETURN[0], RING_SIDE, RETURN[1])
for x in (-RING_SIDE, RING_SIDE - 6.0):
    box("TopMetal2", x, RETURN[0], x + 6.0, PLANE[1])
label("TopMetal2", -2.0, RETURN[0], 2.0, RETURN[0] + 2.0, "vss")

# idac into the diode's drain
box("Metal2", -1.2, -2.6, 1.2, -1.0)
stack("Metal2", "Metal4", -1.2, -2.6, 1.2, -1.0)
box("Metal4", -1.2, -12.0, 1.2, -1.0)
label("Metal4", -1.2, -12.0, 1.2, -10.0, "idac")

# VG to the bypass and R_iso from the replica's gate strap, apart from the path of the DAC current
# The DAC current drops about 0.3 mV on its way into the diode, which the cells' gates would otherwise see
# and the replica's would not.
IDAC_Y = RING_BOTTOM[0] - 2.4
SENSE_X = (4.5, 5.5)
box("Metal2", SENSE_X[0], IDAC_Y - 1.0, SENSE_X[1], LV_GATE[3])
cuts("Via1", SENSE_X[0] + 0.1, -0.59, SENSE_X[1] - 0.1, -0.40, 0.19, 0.29)
stack("Metal2", "Metal4", SENSE_X[0], IDAC_Y - 1.0, SENSE_X[1], IDAC_Y)

cvg_top = IDAC_Y - 3.0
pcell("cmim", -CVG_W / 2, cvg_top - CVG_L, w=f"{CVG_W:g}u", l=f"{CVG_L:g}u")
box("TopMetal1", -3.0, cvg_top - 2.0, 3.0, IDAC_Y + 0.8)
stack("Metal4", "TopMetal1", -3.0, IDAC_Y - 1.2, 3.0, IDAC_Y + 0.8)
box("Metal5", 8.0, cvg_top, 14.0, RING_BOTTOM[0])

riso_x = CVG_W / 2 + 14.0
for x, net in ((-riso_x, "vg_a"), (riso_x, "vg_b")):
    low, high = rppd(x, IDAC_Y - 3.0 - RISO_L, RISO_W, RISO_L)
    stack("Metal1", "Metal4", high.left, high.bottom, high.right, high.top)
    box("Metal4", high.left, high.bottom, high.right, IDAC_Y)
    stack("Metal1", "Metal2", low.left, low.bottom, low.right, low.top)
    label("Metal2", low.left, low.bottom, low.right, low.top, net)
box("Metal4", -riso_x, IDAC_Y - 1.0, riso_x, IDAC_Y)

# replica drain out on Metal4
box("Metal4", 3.0, DRAIN_STRAP[0], 6.0, RING_TOP[1] + 4.0)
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

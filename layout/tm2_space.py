# duitap: TopMetal2 space beside wide lines (the kit's rule TM2.bR), measured on a drawn GDS
#
# TM2.bR asks 5 um between two TopMetal2 lines where at least one is wider than 5 um and they run side by side
# for more than 50 um. The kit's KLayout deck measures the separation between TopMetal2 and its parts wider than
# 5 um with KLayout's default shielding. A wide line is then in both layers of the check, and the edge of its
# wide part, lying on its own edge, shields the pair: a wide line facing a narrow one gives a marker, two wide
# lines give none. This script measures the same separation without shielding and stops the build on any
# marker. It stands in for the rule while the sign-off's DRC does not report it (signoff/pending, row
# kit_deck:TM2.bR).
#
# klayout -zz -r layout/tm2_space.py, on $PA_CORE_GDS (default build/layout/pa_core.gds)

import os
import sys

import pya

# the kit's rule values, in um: the space, the width above which a line is wide, and the parallel run
SPACE, WIDE, RUN = 5.0, 5.0, 50.0
TOP_METAL2, INDUCTOR = (134, 0), (27, 0)

gds = os.environ.get("PA_CORE_GDS", "build/layout/pa_core.gds")
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def um(value):
    return int(round(value / layout.dbu))


def region(layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(top.begin_shapes_rec(index))


# as in the kit's deck: all TopMetal2 against its parts outside inductors that are wider than 5 um
metal = region(TOP_METAL2).merged()
wide = (metal - region(INDUCTOR)).sized(-um(WIDE / 2)).sized(um(WIDE / 2))
markers = metal.separation_check(wide, um(SPACE), False, pya.Region.Euclidian, None, um(RUN) + 1, None, False)

print(f"{top.name}: TM2.bR without shielding: {markers.count()} markers on {gds}")
for pair in markers.each():
    box = pair.bbox()
    print(f"  space {pair.distance() * layout.dbu:.3f} um at ({box.center().x * layout.dbu:.2f}, "
          f"{box.center().y * layout.dbu:.2f}) over {min(pair.first.length(), pair.second.length()) * layout.dbu:.1f} um")
sys.exit(1 if markers.count() else 0)

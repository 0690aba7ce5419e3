"""Cell bias with the calibrated code held while temperature and supplies move"""

import sys

import benchkit

IREF = 20e-6
TARGET_MA = benchkit.MODE_SCALE * 490 * IREF * 1e3
TEMPS = (-40, 85)
VDD_PA_RANGE = (1.7, 1.9)
VDD_RANGE = (1.14, 1.26)

# the corner itself, then every vertex of the box in the order of the sweeps: temperature inside VDD_PA,
# one sweep for each VDD
CASES = [(None, benchkit.VDD_PA, benchkit.VDD),
         *((temp, vdd_pa, vdd) for vdd in VDD_RANGE for vdd_pa in VDD_PA_RANGE for temp in TEMPS)]
SWEEP = (f"dc temp {TEMPS[0]} {TEMPS[1]} {TEMPS[1] - TEMPS[0]} "
         f"vpa {VDD_PA_RANGE[0]} {VDD_PA_RANGE[1]} {VDD_PA_RANGE[1] - VDD_PA_RANGE[0]:.4g}")
POINTS = len(TEMPS) * len(VDD_PA_RANGE)

# each cell's current, and the voltage across each device whose headroom the bias needs: the DAC's switched-on
# sinks, the sinks' cascode, the VG driver and the bias diode's cascode
BITS = 5
FIGURES = {
    "cell_a": "-1000 * (i(l.xroute_ap.lroute) + i(l.xroute_an.lroute))",
    "cell_b": "-1000 * (i(l.xroute_bp.lroute) + i(l.xroute_bn.lroute))",
    **{f"sink{bit}": f"v(xdac.s{bit})" for bit in range(BITS)},
    "sink_cascode": "v(xdac.guard) - v(xdac.sink)",
    "driver": "v(vdd_pa) - v(xdac.drive)",
    "diode_cascode": "v(ibias) - v(xcore.dm)",
    "iref_pin": "v(iref)",
}
OUTSIDE_BIAS = ("xbalun", "xdrv", "xcomp")
HEADROOM = ["sink_cascode", "driver", "diode_cascode"]


def echo_points(first, where):
    """Echo every figure at the given points of the present plot (None for an operating point), numbered from
    the case first."""
    lines = ['let points = length(v(vdd))', f'echo "points {first} = $&points"']
    for name, expression in FIGURES.items():
        lines.append(f"let {name} = {expression}")
        for case, index in zip(range(first, len(CASES)), where):
            point = name if index is None else f"{name}[{index}]"
            lines += [f"let point = {point}", f'echo "{name}_{case} = $&point"']
    return lines


def main():
    # --corner-only: the search and the corner's own point, without the box
    corner_only = "--corner-only" in sys.argv[1:]
    cases = CASES[:1] if corner_only else CASES

    # the code found at the corner, and the corner's own operating point at that code, which is the last
    # trial's where the search kept it
    control = [*benchkit.trim_control(prefix=""), "if abs(code - trial) > 0.5", "op", "end",
               *echo_points(0, [None])]

    # each VDD, with temperature and VDD_PA swept together, each point from its neighbour's solution
    for index, vdd in enumerate([] if corner_only else VDD_RANGE):
        control += [f"alter vdd dc = {vdd}", SWEEP, *echo_points(1 + index * POINTS, range(POINTS))]
    # The driver, its balun and the comparator carry no DC into the bias path or the cells, and leaving them
    # out takes a third off every operating point.
    circuit = [line for line in benchkit.circuit() if not line.startswith("Xdut ")]
    circuit += [line for line in benchkit.analog_body() if line.split()[0].lower() not in OUTSIDE_BIAS]
    text = benchkit.run("hold", [*circuit, ".control", *control, ".endc"])

    # every point must have converged
    code = benchkit.trim_code(text)
    if code == 0:
        sys.exit("the search ended at code 0, which leaves no DAC sink on")
    for index in range(0 if corner_only else len(VDD_RANGE)):
        found = benchkit.value(text, f"points {1 + index * POINTS}")
        if found != POINTS:
            sys.exit(f"the sweep at VDD = {VDD_RANGE[index]} V gave {found:.0f} of {POINTS} points")

    # a sink whose switch is off stands at ground, so only the code's own sinks count
    errors, headroom, iref_pin = {"a": [], "b": []}, {name: [] for name in ["dac", *HEADROOM]}, []
    for index, (temp, vdd_pa, vdd) in enumerate(cases):
        for cell in errors:
            errors[cell].append((benchkit.value(text, f"cell_{cell}_{index}") / TARGET_MA - 1) * 100)
        for name in HEADROOM:
            headroom[name].append(benchkit.value(text, f"{name}_{index}"))
        headroom["dac"].append(min(benchkit.value(text, f"sink{bit}_{index}") for bit in range(BITS)
                                   if code >> bit & 1))
        iref_pin.append(benchkit.value(text, f"iref_pin_{index}"))
        where = "corner" if temp is None else f"{temp:+d} C, {vdd_pa} V, {vdd} V"
        print(f"{where}: cell errors {errors['a'][-1]:+.2f}% and {errors['b'][-1]:+.2f}%", file=sys.stderr)

    # each cell's error at the corner, its drift over the box, and its worst
    print(f"code = {code}")
    for cell, found in errors.items():
        print(f"corner_{cell}_pct = {found[0]:.4f}")
        if not corner_only:
            print(f"drift_{cell}_low_pct = {min(found[1:]) - found[0]:.4f}")
            print(f"drift_{cell}_high_pct = {max(found[1:]) - found[0]:.4f}")
            print(f"hold_{cell}_pct = {max(found, key=abs):.4f}")
    print(f"corner_err_pct = {max(abs(found[0]) for found in errors.values()):.4f}")
    if not corner_only:
        print(f"hold_err_pct = {max(abs(error) for found in errors.values() for error in found):.4f}")
    for name, volts in headroom.items():
        print(f"{name}_v = {min(volts):.4f}")
    print(f"headroom_v = {min(min(volts) for volts in headroom.values()):.4f}")
    print(f"iref_pin_low_v = {min(iref_pin):.4f}")
    print(f"iref_pin_high_v = {max(iref_pin):.4f}")


if __name__ == "__main__":
    main()

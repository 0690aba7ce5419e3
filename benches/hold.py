"""Cell bias with the calibrated code held while temperature and supplies move"""

import itertools
import re
import sys

import benchkit

IREF = 20e-6
TARGET_MA = 490 * IREF * 1e3
TEMPS = (-40, 85)
VDD_PA_RANGE = (1.7, 1.9)
VDD_RANGE = (1.14, 1.26)

# the corner itself, then every vertex of the box
CASES = [(None, benchkit.VDD_PA, benchkit.VDD),
         *itertools.product(TEMPS, VDD_PA_RANGE, VDD_RANGE)]

CELL_A = "-(i(l.xdut.xroute_ap.lroute) + i(l.xdut.xroute_an.lroute))"
CELL_B = "-(i(l.xdut.xroute_bp.lroute) + i(l.xdut.xroute_bn.lroute))"

# voltage across each device whose headroom the bias needs: the DAC's base source, the fold's cascode and
# its output, and the bias diode's cascode
HEADROOM = {
    "dac": "v(xdut.xdac.s4)",
    "sink_cascode": "v(xdut.xdac.guard) - v(xdut.xdac.sink)",
    "driver": "v(vdd_pa) - v(xdut.xdac.drive)",
    "diode_cascode": "v(xdut.ibias) - v(xdut.xcore.dm)",
}


def case_control(index, temp, vdd_pa, vdd):
    """Move the conditions, keep the code on the pins at the new VDD, and take an operating point."""
    lines = []
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines += [f"alter vpa dc = {vdd_pa}", f"alter vdd dc = {vdd}",
              *benchkit.set_code("code", vdd),
              "op",
              f"let cell_a = 1000 * ({CELL_A})", f"let cell_b = 1000 * ({CELL_B})",
              f'echo "case {index} plot $curplot"',
              f'echo "cell_a_{index} = $&cell_a"', f'echo "cell_b_{index} = $&cell_b"']
    for name, expression in HEADROOM.items():
        lines += [f"let {name} = {expression}", f'echo "{name}_{index} = $&{name}"']
    return lines


def main():
    control = benchkit.trim_control()
    for index, case in enumerate(CASES):
        control += case_control(index, *case)
    # Each operating point needs gmin stepping. Going to it at once saves a third of the run.
    text = benchkit.run("hold", [*benchkit.circuit(), ".option noopiter", ".control", *control, ".endc"])

    # every case must be an operating point of its own
    plots = re.findall(r"(?m)^case (\d+) plot (\S+)$", text)
    if [int(index) for index, _ in plots] != list(range(len(CASES))) or len({plot for _, plot in plots}) != len(CASES):
        sys.exit(f"expected {len(CASES)} operating points of their own, got {plots}")

    errors, headroom = {"a": [], "b": []}, {name: [] for name in HEADROOM}
    for index, (temp, vdd_pa, vdd) in enumerate(CASES):
        for cell in errors:
            errors[cell].append((benchkit.value(text, f"cell_{cell}_{index}") / TARGET_MA - 1) * 100)
        for name in HEADROOM:
            headroom[name].append(benchkit.value(text, f"{name}_{index}"))
        where = "corner" if temp is None else f"{temp:+d} C, {vdd_pa} V, {vdd} V"
        print(f"{where}: cell errors {errors['a'][-1]:+.2f}% and {errors['b'][-1]:+.2f}%", file=sys.stderr)

    # each cell's error at the corner, its drift over the box, and its worst
    print(f"code = {benchkit.value(text, 'trim_code'):.0f}")
    for cell, found in errors.items():
        print(f"corner_{cell}_pct = {found[0]:.4f}")
        print(f"drift_{cell}_low_pct = {min(found[1:]) - found[0]:.4f}")
        print(f"drift_{cell}_high_pct = {max(found[1:]) - found[0]:.4f}")
        print(f"hold_{cell}_pct = {max(found, key=abs):.4f}")
    print(f"hold_err_pct = {max(abs(error) for found in errors.values() for error in found):.4f}")
    for name, volts in headroom.items():
        print(f"{name}_v = {min(volts):.4f}")


if __name__ == "__main__":
    main()

"""Self-checking bench and reset test of the calibration logic"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
LEAST_CASES = 200
OUTPUTS = 9

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def fail(message):
    sys.exit(f"logic: {message}")


def tool(name):
    path = shutil.which(name)
    if not path:
        fail(f"{name} is not on PATH")
    return path


def run_folder():
    """The run folder that signoff gives, or build/logic by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    in_tree = folder == ROOT or ROOT in folder.parents
    in_build = folder == ROOT / "build" or ROOT / "build" in folder.parents
    if in_tree and not in_build:
        fail(f"refusing to work in the source tree ({folder})")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_bench(folder, name, top, sources):
    """Compile one bench with Icarus into the run folder."""
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
    print(f"compiling {name}: {' '.join(command)}", file=sys.stderr)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        print(done.stdout + done.stderr, file=sys.stderr)
        fail(f"{name} did not compile (exit {done.returncode}); see {folder / (name + '.compile.log')}")
    return image


def simulate(folder, name, image):
    """Run one bench with vvp, pass its progress on as it comes, and return its figures."""
    print(f"running {name}", file=sys.stderr)
    figures, lines = {}, []
    with subprocess.Popen([tool("vvp"), "-n", image.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            found = FIGURE.match(line)
            if found:
                if found[1] in figures:
                    fail(f"{name} printed {found[1]} twice")
                figures[found[1]] = found[2]
            else:
                print(f"  {line}", file=sys.stderr)
    (folder / f"{name}.log").write_text("\n".join(lines) + "\n")
    if process.returncode != 0:
        fail(f"{name} ended with exit {process.returncode}; see {folder / (name + '.log')}")
    if not any("$finish called" in line for line in lines):
        fail(f"{name} stopped before its end; see {folder / (name + '.log')}")
    return figures


def count(figures, name, bench):
    """A whole, non-negative count that the bench printed exactly once."""
    if name not in figures:
        fail(f"{bench} printed no {name}")
    if not re.fullmatch(r"\d+", figures[name]):
        fail(f"{bench} printed {name} = {figures[name]}, not a count")
    return int(figures[name])


def self_check(folder, name, design):
    """The self-checking bench around the loop model, on the given design sources."""
    image = compile_bench(folder, name, "duitap_cal_tb", [RTL / "duitap_cal_tb.sv", *design])
    figures = simulate(folder, name, image)
    cases = count(figures, "cases", name)
    if cases < LEAST_CASES:
        fail(f"{name} ran {cases} cases, fewer than {LEAST_CASES}")
    if "worst_done_cycles" not in figures:
        fail(f"{name} printed no worst_done_cycles")
    return count(figures, "failures", name), cases, count(figures, "checks", name), figures["worst_done_cycles"]


def reset_test(folder, name, design):
    """The reset test from an unknown power-up state, on the given design sources."""
    image = compile_bench(folder, name, "duitap_cal_reset_tb",
                          [RTL / "duitap_cal_reset_tb.sv", RTL / "duitap_cal_tb.sv", *design])
    figures = simulate(folder, name, image)
    unknown_before = count(figures, "unknown_before_reset", name)
    if unknown_before != OUTPUTS:
        fail(f"only {unknown_before} of {OUTPUTS} outputs were unknown at power-up, so {name} proves nothing")
    return count(figures, "x_outputs", name), count(figures, "unknown_cmp_decisions", name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate-level netlist of duitap_cal to run the bench on")
    arguments = parser.parse_args()
    folder = run_folder()

    # Run the bench on a gate-level netlist with the kit's cell models
    if arguments.netlist:
        netlist = arguments.netlist.resolve()
        if not netlist.is_file():
            fail(f"no netlist at {netlist}")
        if not os.environ.get("PDK_ROOT"):
            fail("PDK_ROOT is not set, so the cell models cannot be found")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        for model in CELL_MODELS:
            if not (models / model).is_file():
                fail(f"no cell model {models / model}")
        design = [netlist, *(models / model for model in CELL_MODELS)]
        failures, cases, checks, cycles = self_check(folder, "gate_bench", design)
        x_outputs, unknown_decisions = reset_test(folder, "gate_reset_test", design)
        print(f"gate_cases = {cases}")
        print(f"gate_checks = {checks}")
        print(f"gate_worst_done_cycles = {cycles}")
        print(f"gate_failures = {failures}")
        print(f"gate_unknown_cmp_decisions = {unknown_decisions}")
        print(f"gate_x_outputs = {x_outputs}")
        return

    # Run the bench and the reset test on the RTL
    failures, cases, checks, cycles = self_check(folder, "bench", [RTL / "duitap_cal.sv"])
    x_outputs, unknown_decisions = reset_test(folder, "reset_test", [RTL / "duitap_cal.sv"])
    print(f"cases = {cases}")
    print(f"checks = {checks}")
    print(f"worst_done_cycles = {cycles}")
    print(f"failures = {failures}")
    print(f"unknown_cmp_decisions = {unknown_decisions}")
    print(f"x_outputs = {x_outputs}")


if __name__ == "__main__":
    main()

"""Calibration logic through the OpenROAD flow"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# OpenSTA gives about 1e30 where nothing is timed
NO_PATH_NS = 1e6
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_db {results}/6_final.odb
read_liberty {library}
set ::clock_tree_built 1
source {sdc}
read_spef {results}/6_final.spef
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay min_max -format full_clock_expanded > {report}
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
"""


def fail(message):
    sys.exit(f"flow bench: {message}")


def number(text, name, source):
    """The one 'name = number' line of a tool's output."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        fail(f"expected one '{name} = ...' line in {source}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"unparsed {name} in {source}: {found[0]}")
    if not math.isfinite(value):
        fail(f"{name} in {source} is {found[0]}")
    return value


def route_violations(logs, reports):
    """Violations after detailed routing, from the router's metric and its report, which must agree."""
    metrics_file = logs / "5_2_route.json"
    report_file = reports / "5_route_drc.rpt"
    for path in (metrics_file, report_file):
        if not path.is_file():
            fail(f"missing {path}")
    metrics = json.loads(metrics_file.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail(f"no detailedroute__route__drc_errors in {metrics_file}")
    count = metrics["detailedroute__route__drc_errors"]
    if type(count) is not int or count < 0:
        fail(f"{metrics_file} gives {count!r} detailed-route violations, not a count")

    text = report_file.read_text()
    listed = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and listed == 0:
        fail(f"unparsed {report_file}")
    if listed != count:
        fail(f"{metrics_file} counts {count} violations but {report_file} lists {listed}")
    return count


def slack(work, results, corner):
    """Worst setup and hold slack with one corner's Liberty loaded alone."""
    library = Path(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "lib", LIBRARIES[corner])
    if not library.is_file():
        fail(f"missing {library}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(results=results, library=library, sdc=ROOT / "flow" / "constraint.sdc",
                                        report=work / f"sta_{corner}.rpt"))
    done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                          cwd=work, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (work / f"sta_{corner}.log").write_text(output)
    if done.returncode != 0 or "[ERROR" in output:
        fail(f"OpenSTA failed at the {corner} corner, see {work / f'sta_{corner}.log'}")

    # Refuse unclocked or unconstrained endpoints
    setup_check = output.split("check_setup begin\n", 1)[-1].split("check_setup end", 1)[0]
    if "check_setup end" not in output or setup_check.strip():
        fail(f"check_setup at the {corner} corner: {setup_check.strip() or 'no output'}")

    source = f"the {corner} corner's STA"
    setup = number(output, "setup_slack", source)
    hold = number(output, "hold_slack", source)
    if max(abs(setup), abs(hold)) > NO_PATH_NS:
        fail(f"no timed path at the {corner} corner: setup {setup} ns, hold {hold} ns")
    return setup, hold


def gate_failures(work, netlist):
    """The logic's self-checking bench on the routed netlist."""
    bench = ROOT / "benches" / "logic.py"
    if not bench.is_file():
        fail(f"no logic bench ({bench.relative_to(ROOT)}) to run on {netlist}")
    done = subprocess.run([sys.executable, str(bench), "--netlist", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    log = work / "logic.log"
    log.write_text(done.stdout + done.stderr)
    failures = number(done.stdout, "gate_failures", f"the logic bench's output ({log})")
    if failures != int(failures) or failures < 0:
        fail(f"gate_failures is not a count: {failures}")

    # A crash that reports no failure is still a crash
    if done.returncode != 0 and failures == 0:
        fail(f"the logic bench exited with code {done.returncode}")
    return int(failures)


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build"
    work = (base / "flow").resolve()
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")

    # Run the flow
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), str(work)], cwd=ROOT)
    if done.returncode != 0:
        fail(f"the flow script exited with code {done.returncode}")
    design = Path("ihp-sg13g2", "duitap_cal", "base")
    results = work / "results" / design
    logs = work / "logs" / design
    reports = work / "reports" / design

    # Report the size
    summary_file = logs / "6_report.json"
    if not summary_file.is_file():
        fail(f"missing {summary_file}")
    summary = json.loads(summary_file.read_text())
    try:
        cells = int(summary["finish__design__instance__count__stdcell"])
        die = float(summary["finish__design__die__area"])
    except (KeyError, ValueError) as error:
        fail(f"unparsed {summary_file}: {error}")
    print(f"flow bench: {cells} cells on a die of {die:.0f} um2", flush=True)

    # Count route violations
    violations = route_violations(logs, reports)
    print(f"flow bench: {violations} detailed-route violations", flush=True)

    # Time each corner alone
    setups, holds = [], []
    for corner in LIBRARIES:
        setup, hold = slack(work, results, corner)
        print(f"flow bench: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", flush=True)
        setups.append(setup)
        holds.append(hold)

    # Simulate the routed netlist
    failures = gate_failures(work, results / "6_final.v")
    log = work / "logic.log"
    x_outputs = number(log.read_text(), "gate_x_outputs", f"the logic bench's output ({log})")

    # Round the slack down, so that a slack under 0.1 ps below zero still prints as negative
    print(f"setup_slack_ns = {math.floor(min(setups) * 1e4) / 1e4:.4f}")
    print(f"hold_slack_ns = {math.floor(min(holds) * 1e4) / 1e4:.4f}")
    print(f"route_violations = {violations}")
    print(f"gate_failures = {failures}")
    print(f"gate_x_outputs = {x_outputs:.0f}")


if __name__ == "__main__":
    main()

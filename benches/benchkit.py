"""Shared parts of the command benches: the circuit, the trim search and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RUN_DIR = Path(os.environ.get("SIGNOFF_DIR", "."))
VDD = float(os.environ.get("SIGNOFF_VDD", "1.2"))
VDD_PA = float(os.environ.get("SIGNOFF_VDD_PA", "1.8"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

# the power mode, MODE[1:0] as a number, 0 (nominal) unless the row gives one
MODE = int(round(float(os.environ.get("SIGNOFF_MODE", "0"))))
if MODE not in range(4):
    sys.exit(f"mode {MODE} is not one of 0 to 3")

# the mode's cell target against the nominal 490 x IREF: MODE[1] halves it, MODE[0] adds 0.15
MODE_SCALE = 0.5 + 0.5 * (MODE < 2) + 0.15 * (MODE % 2)

# another netlist of the core, relative to the project, that a bench swaps in for the configuration's (sp.py
# --core); None keeps the configuration's
CORE = None

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"undefined parameter|unable to open|too (few|many) parameters", re.I | re.M)


def circuit(rf_off=True):
    """The top without its logic, fed as the benches feed it; the code and strobe are held by DC sources."""
    lines = [
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{netlist()}"',
        f'.include "{ROOT}/spice/duitap.sp"',
        f'.include "{os.environ["PDK_ROOT"]}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"',
        # The header's parameters again, after the circuit's own: ngspice keeps the last definition, so a
        # parameter of signoff sim --at (comb_ra, say) would otherwise lose to the passives' default.
        *header_params(),
        "Xdut rfin rfout vdd_pa vdd 0 iref code0 code1 code2 code3 code4 bias_full bias_plus strobe cmp "
        "duitap_analog",
        f"Vpa vdd_pa 0 {VDD_PA}",
        f"Vdd vdd 0 {VDD}",
        "Iref 0 iref 20u",
        "Riref iref 0 5meg",
        "Vstrobe strobe 0 0",
        # the mode as the logic sets it: bias_full is MODE[1] inverted, bias_plus is MODE[0]
        f"Vbias_full bias_full 0 {VDD if MODE < 2 else 0}",
        f"Vbias_plus bias_plus 0 {VDD if MODE % 2 else 0}",
        # The code's value, put on the pins at VDD's level. Its node must not be called code, which the control
        # language would take for the search's own variable.
        "Vcode code_value 0 0",
    ]
    lines += [f"Bcode{bit} code{bit} 0 v = v(vdd) * (floor((v(code_value) + 0.5) / {2**bit}) "
              f"- 2 * floor((v(code_value) + 0.5) / {2**(bit + 1)}))" for bit in range(5)]
    if rf_off:
        lines += ["Vrf rf_src 0 0", "Rsrc rf_src rfin 50", "Rload rfout 0 50"]
    return lines


def netlist():
    """The run's netlist of the cells, with the core's subcircuit swapped for CORE's where a bench gives one."""
    path = os.environ["SIGNOFF_NETLIST"]
    if CORE is None:
        return path
    block = re.compile(r"(?ims)^\.subckt\s+pa_core\b.*?^\.ends\b[^\n]*")
    cells, core = Path(path).read_text(), block.findall((ROOT / CORE).read_text())
    if len(block.findall(cells)) != 1 or len(core) != 1:
        sys.exit(f"no single pa_core subcircuit in {path} and in {CORE}")
    swapped = RUN_DIR / "cells_core.spice"
    swapped.write_text(block.sub(lambda _: core[0], cells))
    return swapped


def header_params():
    """The .param lines of the header that signoff writes for this run."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return [line for line in header.splitlines() if line.lower().startswith(".param")]


def set_code(value):
    """A control line that puts a code, or a control variable's value, on the code pins."""
    return [f"alter Vcode dc = {value}"]


def trim_control(prefix="xdut."):
    """The SAR in DC: each trial bit is kept while the compare node stays above its reference.

    Every operating point of the whole circuit needs gmin stepping, so the search goes to it at once. A DC
    sweep of all 32 codes, each point from its neighbour, took three to four times as long at some corners.
    """
    return ["option noopiter", "let trials = 0",
            "let code = 0", "let weight = 16", "while weight >= 1", "let trial = code + weight",
            *set_code("trial"), "op", "let trials = trials + 1",
            f"if v({prefix}sense) > v({prefix}sense_ref)", "let code = trial", "end",
            "let weight = weight / 2", "end", 'echo "trim_trials = $&trials"', 'echo "trim_code = $&code"',
            *set_code("code")]


def trim_code(text):
    """The code that the trim search printed, once it has made all five trials."""
    if value(text, "trim_trials") != 5:
        sys.exit(f"the trim search made {value(text, 'trim_trials'):.0f} of its 5 trials")
    return int(round(value(text, "trim_code")))


def run(name, body):
    """Run a deck in the run folder; any ngspice error ends the bench with a non-zero exit."""
    deck = RUN_DIR / f"{name}.sp"
    log = RUN_DIR / f"{name}.log"
    deck.write_text(f"* {name} at {CORNER}\n" + "\n".join(body) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN_DIR, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        sys.exit(f"ngspice failed in {name}: {found[0] if found else f'exit {done.returncode}'}; see {log}")
    return done.stdout


def value(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        sys.exit(f"ngspice printed no {name}")
    return float(found[-1])


def trim():
    """Run the trim search and return the code."""
    text = run("trim", [*circuit(), ".control", *trim_control(), ".endc"])
    code = trim_code(text)
    print(f"trim: code {code} at {CORNER}", file=sys.stderr)
    return code


def analog_body():
    """The body of duitap_analog at the bench's top level, so that probes can reach its inner nets."""
    text = (ROOT / "spice" / "duitap.sp").read_text()
    body = re.search(r"(?ims)^\.subckt\s+duitap_analog\b[^\n]*\n(.*?)^\.ends", text)[1]
    lines = [line for line in body.split("\n") if line.strip() and not line.lstrip().startswith("*")]
    return [re.sub(r"(?i)(?<=\s)vss(?=\s|$)", "0", line) for line in lines]

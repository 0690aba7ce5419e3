"""Flow bench readers"""

import json
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from benchload import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
DESIGN = Path("ihp-sg13g2", "duitap_cal", "base")


flow = load_bench("flow")


def completed(command, stdout, returncode=0):
    return subprocess.CompletedProcess(command, returncode, stdout, "")


def sta_printout(setup, hold):
    return f"OpenROAD 26Q2\ncheck_setup begin\ncheck_setup end\nsetup_slack = {setup}\nhold_slack = {hold}\n"


def printed_figures(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return figures


@pytest.fixture
def flow_home(tmp_path, monkeypatch):
    """A flow home that holds the two Liberty files and nothing else."""
    library_dir = tmp_path / "flow_home" / "platforms" / "ihp-sg13g2" / "lib"
    library_dir.mkdir(parents=True)
    for name in flow.LIBRARIES.values():
        (library_dir / name).write_text("library (stub) {}\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    return tmp_path / "flow_home"


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    return folder


def fake_sta(monkeypatch, printouts, returncode=0):
    """Answer each OpenROAD run with the printout of its corner."""
    def run(command, **options):
        assert command[0] == "openroad"
        corner = re.fullmatch(r"sta_(\w+)\.tcl", Path(command[-1]).name)[1]
        return completed(command, printouts[corner], returncode)

    monkeypatch.setattr(flow, "subprocess", SimpleNamespace(run=run))


def fake_logic(monkeypatch, case, returncode=0):
    """Answer the gate-level logic bench with a printout from the cases."""
    def run(command, **options):
        assert Path(command[1]) == ROOT / "benches" / "logic.py"
        assert command[2] == "--netlist"
        return completed(command, (CASES / case).read_text(), returncode)

    monkeypatch.setattr(flow, "subprocess", SimpleNamespace(run=run))


# One figure line

def test_number_reads_signed_value():
    """Both slack lines keep their own value and sign."""
    text = (CASES / "sta_clean.log").read_text()
    assert flow.number(text, "setup_slack", "case") == 6.8124937
    assert flow.number(text, "hold_slack", "case") == -0.0412306


def test_number_ignores_longer_names():
    """A line for a longer name sharing the prefix is not the figure."""
    text = "worst_setup_slack = 1.0\nsetup_slack_ns = 2.0\nsetup_slack = 3.0\n"
    assert flow.number(text, "setup_slack", "case") == 3.0


@pytest.mark.parametrize("case, name, message", [
    ("sta_no_figures.log", "setup_slack", "expected one 'setup_slack = ...' line in case, found 0"),
    ("sta_no_hold.log", "hold_slack", "expected one 'hold_slack = ...' line in case, found 0"),
    ("sta_duplicate.log", "hold_slack", "expected one 'hold_slack = ...' line in case, found 2"),
    ("sta_garbled.log", "setup_slack", "unparsed setup_slack in case: 6.81.24937"),
    ("sta_nan.log", "setup_slack", "setup_slack in case is nan"),
], ids=["missing", "no_hold", "duplicated", "garbled", "nan"])
def test_number_refuses_bad_lines(case, name, message):
    """A missing, duplicated, garbled or NaN figure stops the bench."""
    text = (CASES / case).read_text()
    with pytest.raises(SystemExit) as stop:
        flow.number(text, name, "case")
    assert str(stop.value) == f"flow bench: {message}"


def test_number_refuses_infinity():
    """An infinite figure stops the bench."""
    with pytest.raises(SystemExit, match="hold_slack in case is -inf"):
        flow.number("hold_slack = -inf\n", "hold_slack", "case")


# Route violations

def test_route_violations_clean():
    """An empty report and a zero metric give no violation."""
    case = CASES / "route_clean"
    assert flow.route_violations(case, case) == 0


def test_route_violations_agree():
    """Three listed violations and a metric of three give three."""
    case = CASES / "route_agree"
    assert flow.route_violations(case, case) == 3


@pytest.mark.parametrize("case, metric", [("route_metric_low", 2), ("route_metric_high", 4)], ids=["low", "high"])
def test_route_violations_disagree(case, metric):
    """A metric above or below the report's count stops the bench."""
    folder = CASES / case
    with pytest.raises(SystemExit) as stop:
        flow.route_violations(folder, folder)
    assert str(stop.value) == (f"flow bench: {folder / '5_2_route.json'} counts {metric} violations "
                               f"but {folder / '5_route_drc.rpt'} lists 3")


def test_route_violations_garbled_report():
    """A report with text but no violation line stops the bench."""
    folder = CASES / "route_garbled"
    with pytest.raises(SystemExit, match=f"unparsed {re.escape(str(folder / '5_route_drc.rpt'))}"):
        flow.route_violations(folder, folder)


def test_route_violations_no_metric():
    """Metrics without the router's violation count stop the bench."""
    folder = CASES / "route_no_metric"
    with pytest.raises(SystemExit, match="no detailedroute__route__drc_errors in"):
        flow.route_violations(folder, folder)


def test_route_violations_no_report():
    """A missing report stops the bench."""
    folder = CASES / "route_no_report"
    with pytest.raises(SystemExit, match=f"missing {re.escape(str(folder / '5_route_drc.rpt'))}"):
        flow.route_violations(folder, folder)


def test_route_violations_report_apart(tmp_path):
    """The metrics are read from the logs and the report from the reports folder."""
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    shutil.copy(CASES / "route_agree" / "5_2_route.json", logs)
    shutil.copy(CASES / "route_agree" / "5_route_drc.rpt", reports)
    assert flow.route_violations(logs, reports) == 3
    with pytest.raises(SystemExit, match="missing"):
        flow.route_violations(reports, logs)


@pytest.mark.parametrize("case", ["route_bad_json", "route_bad_metric"], ids=["truncated", "not_a_number"])
def test_route_violations_garbled_metrics(case):
    """Truncated metrics or a count that is no number stop the bench with an error."""
    folder = CASES / case
    with pytest.raises((SystemExit, ValueError)):
        flow.route_violations(folder, folder)


def test_route_violations_fractional_metric():
    """A violation count that is not whole stops the bench."""
    folder = CASES / "route_fraction"
    with pytest.raises(SystemExit, match="not a count"):
        flow.route_violations(folder, folder)


# Slack at one corner

def test_slack_reads_both_figures(flow_home, work, monkeypatch):
    """Setup and hold come back in that order with their signs."""
    fake_sta(monkeypatch, {"slow": (CASES / "sta_clean.log").read_text()})
    assert flow.slack(work, work, "slow") == (6.8124937, -0.0412306)


@pytest.mark.parametrize("corner, library, other", [
    ("slow", "sg13g2_stdcell_slow_1p08V_125C.lib", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
])
def test_slack_loads_own_liberty(flow_home, work, monkeypatch, corner, library, other):
    """Each corner's script reads its own Liberty file and not the other's."""
    fake_sta(monkeypatch, {corner: sta_printout(1.0, 0.5)})
    flow.slack(work, work, corner)
    script = (work / f"sta_{corner}.tcl").read_text()
    assert f"read_liberty {flow_home}/platforms/ihp-sg13g2/lib/{library}\n" in script
    assert other not in script
    assert (work / f"sta_{corner}.log").read_text() == sta_printout(1.0, 0.5)


def test_slack_refuses_check_setup_findings(flow_home, work, monkeypatch):
    """Unclocked pins or unconstrained endpoints stop the bench and are shown."""
    fake_sta(monkeypatch, {"fast": (CASES / "sta_unclocked.log").read_text()})
    with pytest.raises(SystemExit) as stop:
        flow.slack(work, work, "fast")
    message = str(stop.value)
    assert message.startswith("flow bench: check_setup at the fast corner: Warning: There is 1 unclocked")
    assert "sync_reg[0]/CLK" in message
    assert "unconstrained endpoint" in message


def test_slack_refuses_truncated_check_setup(flow_home, work, monkeypatch):
    """A printout that stops inside check_setup stops the bench."""
    fake_sta(monkeypatch, {"slow": (CASES / "sta_truncated.log").read_text()})
    with pytest.raises(SystemExit, match="check_setup at the slow corner: no output"):
        flow.slack(work, work, "slow")


def test_slack_refuses_missing_markers(flow_home, work, monkeypatch):
    """A printout without the check_setup markers stops the bench."""
    fake_sta(monkeypatch, {"slow": "setup_slack = 1.0\nhold_slack = 0.5\n"})
    with pytest.raises(SystemExit, match="check_setup at the slow corner"):
        flow.slack(work, work, "slow")


@pytest.mark.parametrize("case, message", [
    ("sta_no_figures.log", "expected one 'setup_slack = ...' line in the slow corner's STA, found 0"),
    ("sta_duplicate.log", "expected one 'hold_slack = ...' line in the slow corner's STA, found 2"),
    ("sta_nan.log", "setup_slack in the slow corner's STA is nan"),
    ("sta_no_path.log", "no timed path at the slow corner"),
], ids=["missing", "duplicated", "nan", "untimed"])
def test_slack_refuses_bad_figures(flow_home, work, monkeypatch, case, message):
    """Missing, duplicated, NaN or untimed slack stops the bench."""
    fake_sta(monkeypatch, {"slow": (CASES / case).read_text()})
    with pytest.raises(SystemExit, match=re.escape(message)):
        flow.slack(work, work, "slow")


@pytest.mark.parametrize("setup, hold", [(2e6, 0.1), (0.1, -2e6)], ids=["setup", "hold"])
def test_slack_refuses_untimed_either(flow_home, work, monkeypatch, setup, hold):
    """A slack beyond a million ns on either side means nothing was timed."""
    fake_sta(monkeypatch, {"fast": sta_printout(setup, hold)})
    with pytest.raises(SystemExit, match="no timed path at the fast corner"):
        flow.slack(work, work, "fast")


@pytest.mark.parametrize("case, returncode", [("sta_error.log", 0), ("sta_clean.log", 1)], ids=["error_line", "exit_code"])
def test_slack_refuses_tool_error(flow_home, work, monkeypatch, case, returncode):
    """An ERROR line or a non-zero exit stops the bench."""
    fake_sta(monkeypatch, {"slow": (CASES / case).read_text()}, returncode)
    with pytest.raises(SystemExit, match="OpenSTA failed at the slow corner"):
        flow.slack(work, work, "slow")


def test_slack_refuses_missing_liberty(flow_home, work, monkeypatch):
    """A corner whose Liberty file is missing stops the bench before STA."""
    fake_sta(monkeypatch, {})
    (flow_home / "platforms" / "ihp-sg13g2" / "lib" / flow.LIBRARIES["fast"]).unlink()
    with pytest.raises(SystemExit, match="missing .*sg13g2_stdcell_fast_1p32V_m40C.lib"):
        flow.slack(work, work, "fast")


# Gate-level bench

@pytest.mark.parametrize("case, failures", [("gate_pass.log", 0), ("gate_failing.log", 3)], ids=["pass", "failing"])
def test_gate_failures_count(work, monkeypatch, case, failures):
    """The count is the gate_failures line and no other."""
    fake_logic(monkeypatch, case)
    assert flow.gate_failures(work, work / "6_final.v") == failures
    assert (work / "logic.log").read_text() == (CASES / case).read_text()


@pytest.mark.parametrize("case, message", [
    ("gate_fraction.log", "gate_failures is not a count: 1.5"),
    ("gate_negative.log", "gate_failures is not a count: -1.0"),
    ("gate_no_failures.log", "expected one 'gate_failures = ...' line"),
    ("gate_duplicate.log", "expected one 'gate_failures = ...' line"),
    ("gate_silent.log", "expected one 'gate_failures = ...' line"),
], ids=["fraction", "negative", "missing", "duplicated", "silent"])
def test_gate_failures_refuses_bad_count(work, monkeypatch, case, message):
    """A fraction, a negative, a missing or a duplicated count stops the bench."""
    fake_logic(monkeypatch, case)
    with pytest.raises(SystemExit, match=re.escape(f"flow bench: {message}")):
        flow.gate_failures(work, work / "6_final.v")


def test_gate_failures_refuses_crash(work, monkeypatch):
    """A bench that exits non-zero and reports no failure stops the bench."""
    fake_logic(monkeypatch, "gate_pass.log", returncode=1)
    with pytest.raises(SystemExit, match="the logic bench exited with code 1"):
        flow.gate_failures(work, work / "6_final.v")


def test_gate_failures_keeps_count_on_exit(work, monkeypatch):
    """A bench that exits non-zero after counting failures still gives its count."""
    fake_logic(monkeypatch, "gate_failing.log", returncode=1)
    assert flow.gate_failures(work, work / "6_final.v") == 3


# Worst over the corners

def fake_tools(monkeypatch, slacks, route_case="route_clean", gate_case="gate_pass.log"):
    """Stand in for the flow, OpenSTA and the logic bench, so main() runs without them."""
    def run(command, **options):
        if command[0] == "openroad":
            corner = re.fullmatch(r"sta_(\w+)\.tcl", Path(command[-1]).name)[1]
            return completed(command, sta_printout(*slacks[corner]))
        if Path(command[1]) == ROOT / "flow" / "flow.py":
            work = Path(command[2])
            for stage in ("results", "logs", "reports"):
                (work / stage / DESIGN).mkdir(parents=True)
            (work / "logs" / DESIGN / "6_report.json").write_text(json.dumps({
                "finish__design__instance__count__stdcell": 312,
                "finish__design__die__area": 4900.0,
            }))
            shutil.copy(CASES / route_case / "5_2_route.json", work / "logs" / DESIGN)
            shutil.copy(CASES / route_case / "5_route_drc.rpt", work / "reports" / DESIGN)
            return completed(command, "")
        if Path(command[1]) == ROOT / "benches" / "logic.py":
            return completed(command, (CASES / gate_case).read_text())
        raise AssertionError(f"unexpected command {command}")

    monkeypatch.setattr(flow, "subprocess", SimpleNamespace(run=run))


def run_main(tmp_path, monkeypatch, capsys, slacks, **cases):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    fake_tools(monkeypatch, slacks, **cases)
    flow.main()
    return printed_figures(capsys.readouterr().out)


@pytest.mark.parametrize("slacks, setup, hold", [
    ({"slow": (1.25, 0.40), "fast": (3.5, 0.08)}, 1.25, 0.08),
    ({"slow": (3.5, 0.08), "fast": (1.25, 0.40)}, 1.25, 0.08),
    ({"slow": (-0.3, 0.05), "fast": (0.9, -0.12)}, -0.3, -0.12),
    ({"slow": (0.9, -0.12), "fast": (-0.3, 0.05)}, -0.3, -0.12),
], ids=["slow_setup_fast_hold", "fast_setup_slow_hold", "negative_slow_setup", "negative_fast_setup"])
def test_main_takes_worst_corner(tmp_path, monkeypatch, capsys, flow_home, slacks, setup, hold):
    """The printed slack is the least over the two corners, in either order."""
    figures = run_main(tmp_path, monkeypatch, capsys, slacks)
    assert figures == {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": 0, "gate_failures": 0,
                       "gate_x_outputs": 0}


def test_main_passes_counts_on(tmp_path, monkeypatch, capsys, flow_home):
    """Route violations and gate failures reach the printed figures unchanged."""
    slacks = {"slow": (1.0, 0.5), "fast": (2.0, 0.25)}
    figures = run_main(tmp_path, monkeypatch, capsys, slacks, route_case="route_agree", gate_case="gate_failing.log")
    assert figures["route_violations"] == 3
    assert figures["gate_failures"] == 3


@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_main_keeps_sign_of_small_slack(tmp_path, monkeypatch, capsys, flow_home, worst):
    """A negative slack under 0.1 ps still prints as negative."""
    slacks = {"slow": (1.0, 0.5), "fast": (1.0, 0.5)}
    slacks[worst] = (-4e-5, -4e-5)
    figures = run_main(tmp_path, monkeypatch, capsys, slacks)
    assert figures["setup_slack_ns"] < 0
    assert figures["hold_slack_ns"] < 0

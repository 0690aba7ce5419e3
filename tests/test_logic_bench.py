"""Logic bench readers"""

import io
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from benchload import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
PASS_FIGURES = {"cases": "266", "aborted_searches": "31", "checks": "1843", "worst_done_cycles": "43.000",
                "failures": "0"}


logic = load_bench("logic")


class FakeVvp:
    """A vvp run that prints a given text and sets its exit code once it is waited for."""

    def __init__(self, printout, returncode):
        self.stdout = io.StringIO(printout)
        self.returncode = None
        self.exit_code = returncode

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.returncode = self.exit_code
        return False


def fake_icarus(monkeypatch, printouts, returncode=0):
    """Stand in for iverilog and vvp, printing a case for each compiled image."""
    def run(command, **options):
        assert command[0] == "iverilog"
        Path(command[command.index("-o") + 1]).write_text("")
        return subprocess.CompletedProcess(command, 0, "", "")

    def popen(command, **options):
        assert command[:2] == ["vvp", "-n"]
        return FakeVvp((CASES / printouts[command[2]]).read_text(), returncode)

    monkeypatch.setattr(logic, "tool", lambda name: name)
    monkeypatch.setattr(logic, "subprocess", SimpleNamespace(run=run, Popen=popen, PIPE=subprocess.PIPE,
                                                             STDOUT=subprocess.STDOUT))


def simulate_case(tmp_path, monkeypatch, case, returncode=0):
    fake_icarus(monkeypatch, {"bench.vvp": case}, returncode)
    return logic.simulate(tmp_path, "bench", tmp_path / "bench.vvp")


def printed_figures(text):
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text):
        assert name not in figures, f"{name} printed twice"
        figures[name] = value
    return figures


# Figures of one run

def test_simulate_reads_figures(tmp_path, monkeypatch, capsys):
    """Every figure line is read as printed, and the other lines pass on as progress."""
    assert simulate_case(tmp_path, monkeypatch, "bench_pass.log") == PASS_FIGURES
    progress = capsys.readouterr().err
    assert "  random cases: 200 from seed 1732" in progress
    assert "  mode 10 (low): 68 cases, 471 checks, 0 failures" in progress
    assert "failures = 0" not in progress
    assert (tmp_path / "bench.log").read_text() == (CASES / "bench_pass.log").read_text()


def test_simulate_refuses_duplicate(tmp_path, monkeypatch):
    """A figure printed twice stops the bench."""
    with pytest.raises(SystemExit) as stop:
        simulate_case(tmp_path, monkeypatch, "bench_duplicate_checks.log")
    assert str(stop.value) == "logic: bench printed checks twice"


def test_simulate_refuses_early_stop(tmp_path, monkeypatch):
    """A run without its $finish line stops the bench."""
    with pytest.raises(SystemExit, match="logic: bench stopped before its end"):
        simulate_case(tmp_path, monkeypatch, "bench_no_finish.log")


def test_simulate_refuses_exit_code(tmp_path, monkeypatch):
    """A run that exits non-zero stops the bench, whatever it printed."""
    with pytest.raises(SystemExit, match="logic: bench ended with exit 1"):
        simulate_case(tmp_path, monkeypatch, "bench_pass.log", returncode=1)


def test_simulate_skips_unknown_value(tmp_path, monkeypatch, capsys):
    """An unknown count printed as x is no figure, so the count is missing."""
    figures = simulate_case(tmp_path, monkeypatch, "bench_unknown_failures.log")
    assert "failures" not in figures
    assert "  failures = x" in capsys.readouterr().err
    with pytest.raises(SystemExit, match="logic: bench printed no failures"):
        logic.count(figures, "failures", "bench")


# Counts

@pytest.mark.parametrize("value, expected", [("0", 0), ("2", 2), ("1843", 1843)])
def test_count_known(value, expected):
    """A printed count is returned as that whole number."""
    assert logic.count({"checks": value}, "checks", "bench") == expected


@pytest.mark.parametrize("case, name, message", [
    ("bench_no_failures.log", "failures", "logic: bench printed no failures"),
    ("bench_negative_failures.log", "failures", "logic: bench printed failures = -1, not a count"),
    ("bench_fraction_checks.log", "checks", "logic: bench printed checks = 1843.5, not a count"),
], ids=["missing", "negative", "fraction"])
def test_count_refuses(tmp_path, monkeypatch, case, name, message):
    """A missing, negative or fractional count stops the bench."""
    figures = simulate_case(tmp_path, monkeypatch, case)
    with pytest.raises(SystemExit) as stop:
        logic.count(figures, name, "bench")
    assert str(stop.value) == message


# Self-checking bench and reset test

@pytest.mark.parametrize("case, expected", [
    ("bench_pass.log", (0, 266, 1843, "43.000")),
    ("bench_failing.log", (2, 266, 1843, "51.250")),
], ids=["pass", "failing"])
def test_self_check_figures(tmp_path, monkeypatch, case, expected):
    """The self-checking bench returns failures, cases, checks and cycles in that order."""
    fake_icarus(monkeypatch, {"bench.vvp": case})
    assert logic.self_check(tmp_path, "bench", [tmp_path / "design.sv"]) == expected


@pytest.mark.parametrize("case, message", [
    ("bench_short.log", "logic: bench ran 199 cases, fewer than 200"),
    ("bench_no_failures.log", "logic: bench printed no failures"),
], ids=["short", "no_failures"])
def test_self_check_refuses(tmp_path, monkeypatch, case, message):
    """Too few cases or a missing failure count stops the bench."""
    fake_icarus(monkeypatch, {"bench.vvp": case})
    with pytest.raises(SystemExit) as stop:
        logic.self_check(tmp_path, "bench", [tmp_path / "design.sv"])
    assert str(stop.value) == message


@pytest.mark.parametrize("case, expected", [("reset_pass.log", (0, 0)), ("reset_x_outputs.log", (2, 1))],
                         ids=["pass", "x_outputs"])
def test_reset_test_figures(tmp_path, monkeypatch, case, expected):
    """The reset test returns unknown outputs, then unknown decisions."""
    fake_icarus(monkeypatch, {"reset_test.vvp": case})
    assert logic.reset_test(tmp_path, "reset_test", [tmp_path / "design.sv"]) == expected


def test_reset_test_refuses_known_power_up(tmp_path, monkeypatch):
    """A power-up with an output already known proves nothing and stops the bench."""
    fake_icarus(monkeypatch, {"reset_test.vvp": "reset_partly_known.log"})
    with pytest.raises(SystemExit) as stop:
        logic.reset_test(tmp_path, "reset_test", [tmp_path / "design.sv"])
    assert str(stop.value) == "logic: only 8 of 9 outputs were unknown at power-up, so reset_test proves nothing"


# Printed figures

def test_main_rtl_figures(tmp_path, monkeypatch, capsys):
    """Each RTL figure is printed once, under its own name."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sys, "argv", ["logic.py"])
    fake_icarus(monkeypatch, {"bench.vvp": "bench_failing.log", "reset_test.vvp": "reset_x_outputs.log"})
    logic.main()
    assert printed_figures(capsys.readouterr().out) == {
        "cases": "266", "checks": "1843", "worst_done_cycles": "51.250", "failures": "2",
        "unknown_cmp_decisions": "1", "x_outputs": "2",
    }


def test_main_gate_figures(tmp_path, monkeypatch, capsys):
    """Each gate-level figure is printed once, under its gate_ name."""
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models.mkdir(parents=True)
    for name in logic.CELL_MODELS:
        (models / name).write_text("")
    netlist = tmp_path / "6_final.v"
    netlist.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--netlist", str(netlist)])
    fake_icarus(monkeypatch, {"gate_bench.vvp": "bench_failing.log", "gate_reset_test.vvp": "reset_x_outputs.log"})
    logic.main()
    assert printed_figures(capsys.readouterr().out) == {
        "gate_cases": "266", "gate_checks": "1843", "gate_worst_done_cycles": "51.250", "gate_failures": "2",
        "gate_unknown_cmp_decisions": "1", "gate_x_outputs": "2",
    }


def test_main_refuses_missing_cell_model(tmp_path, monkeypatch):
    """A gate-level run without the kit's cell models stops the bench."""
    netlist = tmp_path / "6_final.v"
    netlist.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--netlist", str(netlist)])
    fake_icarus(monkeypatch, {})
    with pytest.raises(SystemExit, match="logic: no cell model .*sg13g2_stdcell.v"):
        logic.main()

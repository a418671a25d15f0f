# ============================================================================
# test_logic.py
# Lint, testbenches and flow of the calibration logic
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ankaline_meas import MeasurementError
from ankaline_meas.logic import read_figures, simulate

ROOT     = Path(__file__).resolve().parents[1]
RTL      = ROOT / "rtl" / "ankaline_cal.sv"
FAULT    = ROOT / "tests" / "faults" / "cal_sample_a_unreset.patch"
DECISION = ROOT / "tests" / "faults" / "cal_swapped_decision.patch"

# Edges that benches/logic_reset.sv samples: 8 in reset and 64 after it
SAMPLED_EDGES = 72


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def planted_copy(folder, patch):
    copy = folder / "rtl" / "ankaline_cal.sv"
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    applied = subprocess.run([tool("patch"), "-p1", "-d", str(folder), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert copy.read_text() != RTL.read_text()
    return copy


def failure_lines(folder):
    log = folder / "logic_climb" / "simulate.log"
    return [line for line in log.read_text().splitlines() if line.startswith("logic_climb: FAIL")]


def logic_command(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "ankaline_meas.logic", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


# ---------------------------------------------------------------- lint
def test_lint_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(RTL)], cwd=ROOT,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


# ---------------------------------------------------------------- figures
def test_read_figures():
    log = "VCD info: nothing\nreset_unknowns = 3\nfailures = 0\n$finish called at 40 (1ps)\n"
    assert read_figures(log, ("reset_unknowns", "failures")) == {"reset_unknowns": 3, "failures": 0}

    with pytest.raises(MeasurementError, match="no figure line for reset_unknowns"):
        read_figures("failures = 0\n", ("reset_unknowns",))
    with pytest.raises(MeasurementError, match="garbled"):
        read_figures("reset_unknowns = x\n", ("reset_unknowns",))
    with pytest.raises(MeasurementError, match="garbled"):
        read_figures("reset_unknowns = 2.5\n", ("reset_unknowns",))
    with pytest.raises(MeasurementError, match="twice"):
        read_figures("reset_unknowns = 0\nreset_unknowns = 0\n", ("reset_unknowns",))


def test_simulation_errors(tmp_path):
    garbled = tmp_path / "garbled.sv"
    garbled.write_text('module garbled; initial $display("reset_unknowns = x"); endmodule\n')
    with pytest.raises(MeasurementError, match="garbled"):
        simulate("garbled", [garbled], RTL, tmp_path, ("reset_unknowns",))

    fatal = tmp_path / "fatal.sv"
    fatal.write_text('module fatal; initial begin $display("reset_unknowns = 0"); '
                     '$fatal(1, "stop"); end endmodule\n')
    with pytest.raises(MeasurementError, match="vvp exited"):
        simulate("fatal", [fatal], RTL, tmp_path, ("reset_unknowns",))

    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire; endmodule\n")
    with pytest.raises(MeasurementError, match="iverilog exited"):
        simulate("broken", [broken], RTL, tmp_path, ("reset_unknowns",))


# ---------------------------------------------------------------- whole command
def test_command_clean(tmp_path):
    tool("iverilog")
    result = logic_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout, ("reset_unknowns", "failures")) == {
        "reset_unknowns": 0, "failures": 0}
    assert failure_lines(tmp_path) == []


# ---------------------------------------------------------------- reset test
def test_reset_planted_fault(tmp_path):
    copy = planted_copy(tmp_path, FAULT)

    result = logic_command(tmp_path / "run", "--rtl", str(copy), "--bench", "logic_reset")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ("reset_unknowns",))

    # sample_a alone is unknown, on every sampled edge
    assert figures["reset_unknowns"] >= 1
    assert figures["reset_unknowns"] == SAMPLED_EDGES


def test_reset_missing_rtl(tmp_path):
    result = logic_command(tmp_path, "--rtl", str(tmp_path / "ankaline_cal.sv"))
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "reset_unknowns" not in result.stdout


# ---------------------------------------------------------------- climb bench
def test_climb_planted_fault(tmp_path):
    copy = planted_copy(tmp_path, DECISION)

    run = tmp_path / "run"
    result = logic_command(run, "--rtl", str(copy), "--bench", "logic_climb")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ("failures",))
    assert figures["failures"] >= 1

    # every failure is named once, and the climb from code 0 walks away from the notch
    lines = failure_lines(run)
    assert figures["failures"] == len(lines)
    assert any(line.startswith("logic_climb: FAIL tt plain, offset +0.0 mV, start 0: ends on 0,")
               for line in lines), lines[:5]


def test_climb_missing_parameters(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "model_tt.params", cases)

    result = logic_command(tmp_path / "run", "--cases", str(cases), "--bench", "logic_climb")
    assert result.returncode != 0
    assert "cannot open" in result.stderr and "model_ss_hot.params" in result.stderr
    assert "failures" not in result.stdout


# ---------------------------------------------------------------- flow
def test_flow_needs_folder_and_kit(tmp_path):
    script = ROOT / "flow" / "ankaline_cal.tcl"
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    result = subprocess.run([tool("tclsh"), str(script)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr

    result = subprocess.run([tool("tclsh"), str(script), str(tmp_path)], cwd=ROOT,
                            env=dict(environment, PDK_ROOT=str(tmp_path / "nokit")),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr and "no such file" in result.stderr
    assert "violations" not in result.stdout

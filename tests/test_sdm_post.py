"""Run-log and size script of the modulator benches, on logs and netlists made for the purpose."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "sdm_post.tcl"
CASES = ROOT / "tests" / "cases" / "sdm_post"


def run(folder):
    """(exit code, figures, output) of the script on one run folder."""
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    done = subprocess.run(["tclsh", str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def folder_with(tmp_path, log):
    """A run folder holding the small netlist and the given log as run.log."""
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASES / name, tmp_path / name)
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def test_clean_log_counts_no_desync_and_every_mos(tmp_path):
    code, figures, output = run(folder_with(tmp_path, "clean.log"))
    assert code == 0, output
    assert figures == {"cosim_desyncs": 0, "mos_count": 12, "iterations_per_clock": 600, "cpu_seconds": 412.5}


def test_desyncs_are_counted(tmp_path):
    code, figures, output = run(folder_with(tmp_path, "desync.log"))
    assert code == 0, output
    assert figures["cosim_desyncs"] == 2


def test_logic_that_did_not_load_fails(tmp_path):
    code, figures, output = run(folder_with(tmp_path, "load_failure.log"))
    assert code != 0
    assert figures == {}
    assert "did not load" in output


def test_missing_log_fails(tmp_path):
    code, figures, _ = run(folder_with(tmp_path, None))
    assert code != 0
    assert figures == {}


def test_netlist_without_mos_fails(tmp_path):
    folder = folder_with(tmp_path, "clean.log")
    (folder / "run.sp").write_text("* no devices\nR1 a 0 1k\n.end\n")
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


def test_log_without_accounting_fails(tmp_path):
    folder = folder_with(tmp_path, "clean.log")
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("Transient iterations = 69750\n", ""))
    code, figures, output = run(folder)
    assert code != 0
    assert figures == {}
    assert "Transient iterations" in output


def test_run_that_printed_no_clock_count_fails(tmp_path):
    folder = folder_with(tmp_path, "clean.log")
    log = (folder / "run.log").read_text()
    (folder / "run.log").write_text(log.replace("clocks_run = 116.25\n", ""))
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}

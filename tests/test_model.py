"""Loop model tests"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sndr  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
FS = 256e3
BAND = 5e3


def build(folder, patch=None):
    """Compile the model, with the logic of the project or of a patched copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)],
                       cwd=folder, check=True, capture_output=True)
    program = folder / "loop_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(folder / "rtl" / "loop_model.sv"),
                    str(folder / "rtl" / "dwa.sv")], check=True)
    return program


def run(program, folder, name, *arguments):
    path = folder / f"{name}.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={CASES / 'spread.txt'}",
                             f"+record={path}", *arguments], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0 and "loop_model: wrote" in result.stdout
    return path


def record(program, folder, name, *arguments):
    return sndr.read_record(run(program, folder, name, *arguments))


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return build(folder), folder


# Equal units of an ideal loop: the plan's 70.2 dB at -6 dBFS, with the spread's small cost
def test_sine_sndr(model):
    program, folder = model
    measured = sndr.record_sndr(record(program, folder, "sine", "+amplitude=0.2", "+samples=32768"), BAND)
    print(f"model SNDR {measured:.2f} dB")
    assert 68.5 < measured < 72.0


# Mean code against 3.5 + vin / LSB
@pytest.mark.parametrize("vin", [-0.25, 0.0, 0.25])
def test_dc_mean_code(model, vin):
    program, folder = model
    path = run(program, folder, f"dc_{vin}", f"+dc={vin}", "+samples=96")
    codes = np.loadtxt(path, comments="#", skiprows=8)[:, 0]
    assert len(codes) == 96
    error = np.mean(codes) - 3.5 - vin * 7 / 0.8
    print(f"vin {vin} V: mean code error {error:+.4f} LSB")
    assert abs(error) < 0.03


# DWA shapes the unit errors, fixed selection does not
def test_dwa_shapes_dac_error(model):
    program, folder = model
    with_dwa = record(program, folder, "dwa_on", "+amplitude=0.2", "+samples=16384", "+dwa=1")
    fixed = record(program, folder, "dwa_off", "+amplitude=0.2", "+samples=16384", "+dwa=0")
    shaped = sndr.shaping_db(with_dwa["dac_error"], FS, BAND)
    gain = 10 * np.log10(sndr.record_dac_error(fixed, BAND) / sndr.record_dac_error(with_dwa, BAND))
    print(f"DWA: in-band share {shaped:.1f} dB of white, gain {gain:.1f} dB over fixed selection")
    assert shaped < -10
    assert gain > 15


# A pointer that steps back leaves the DAC error unshaped
def test_reversed_pointer_unshaped(tmp_path):
    program = build(tmp_path, patch="reversed_pointer.patch")
    reversed_record = record(program, tmp_path, "reversed", "+amplitude=0.2", "+samples=16384", "+dwa=1")
    shaped = sndr.shaping_db(reversed_record["dac_error"], FS, BAND)
    print(f"reversed pointer: in-band share {shaped:.1f} dB of white")
    assert shaped > -6


# A parameter file with a missing entry stops the model
def test_missing_parameter(model, tmp_path):
    program, _ = model
    lines = (CASES / "spread.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if not line.startswith("gain_2")) + "\n")
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={short}",
                             f"+record={tmp_path / 'none.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0 or "loop_model: wrote" not in result.stdout


def tcl(script, folder, **environment):
    """Run a Tcl script that sources model/blocks.tcl, in a folder standing in for a run folder."""
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    source = f"source {{{ROOT / 'model' / 'blocks.tcl'}}}\n{script}\n"
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.2", **environment}
    done = subprocess.run(["tclsh"], input=source, capture_output=True, text=True, timeout=120,
                          env={**os.environ, **settings})
    print(done.stdout + done.stderr)
    return done


# The DC-tracking bench's own call: 4 reset, 16 settling and 96 averaged clocks
@pytest.mark.parametrize("vin", [-0.25, 0.25])
def test_dc_mean_code_from_tcl(model, tmp_path, vin):
    program, _ = model
    done = tcl(f"puts \"mean = [blocks::dc_mean_code {{{program}}} {{{CASES / 'spread.txt'}}} {vin}]\"", tmp_path)
    assert done.returncode == 0
    mean = float(re.search(r"(?m)^mean = (\S+)$", done.stdout).group(1))
    codes = np.loadtxt(tmp_path / "model_dc.txt", comments="#", skiprows=8)[:, 0]
    assert len(codes) == 96 and mean == pytest.approx(np.mean(codes))
    assert abs(mean - 3.5 - vin * 7 / 0.8) < 0.03


# A record with a clock too few fails the mean code
def test_short_record_fails(model, tmp_path):
    program, folder = model
    path = run(program, folder, "dc_short", "+dc=0", "+samples=95")
    done = tcl(f"blocks::mean_code {{{path}}} 96", tmp_path)
    assert done.returncode != 0 and "holds 95 codes, expected 96" in done.stderr


# The model's threshold run shortens the offset bench's search, and a missing line stops it
def test_threshold_deck_edits(tmp_path):
    done = tcl("puts [blocks::deck quantizer_offset.spice thresholds {} "
               "{{let range = 0.032} {let range = 0.008} {let steps = 6} {let steps = 3}}]", tmp_path)
    assert done.returncode == 0
    deck = (tmp_path / "thresholds.spice").read_text().splitlines()
    assert "let range = 0.008" in deck and "let steps = 3" in deck
    assert "let range = 0.032" not in deck and "let steps = 6" not in deck
    done = tcl("blocks::deck quantizer_offset.spice thresholds {} {{let steps = 7} {let steps = 3}}", tmp_path)
    assert done.returncode != 0 and "has no line" in done.stderr

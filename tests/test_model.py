"""Loop model tests"""

import pathlib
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

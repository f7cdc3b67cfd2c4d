"""DWA order check of the DC-tracking bench, on made-up selection waveforms."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "bench" / "dwa_order.spice"
PERIOD = 3.90625e-6
VDD = 1.2
CLOCKS = 116


def rotation(codes, start=0, step=1):
    """Selections of a DWA pointer that moves by step times the code."""
    pointer, selections = start, []
    for code in codes:
        selections.append([((unit - pointer) % 7) < code for unit in range(7)])
        pointer = (pointer + step * code) % 7
    return selections


def deck(selections, folder, complements=None, units=range(7), supply=f"{VDD}"):
    """A deck whose subcircuit xdut holds selp/seln nets driven as given, with the check included."""
    complements = complements or [[not bit for bit in row] for row in selections]
    lines = ["* DWA order check case", f"VDDA vdda 0 {supply}", ".subckt dut"]
    for unit in units:
        for name, rows in (("selp", selections), ("seln", complements)):
            points = []
            for clock in range(CLOCKS):
                # Keep the levels a few mV inside the rails, as driven nets settle in the modulator.
                level = VDD - 0.002 if rows[clock][unit] else 0.002
                points += [f"{(clock + 0.6) * PERIOD:.6e} {level}", f"{(clock + 0.9) * PERIOD:.6e} {level}"]
            lines += [f"V{name}{unit} {name}{unit} 0 pwl({' '.join(points)})", f"R{name}{unit} {name}{unit} 0 1k"]
    lines += [".ends", "xdut dut", ".tran 20n 453.5u 0 100n", ".control", "run", f".include {CHECK}", ".endc", ".end"]
    path = folder / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    """(figures, log) of one ngspice run in the deck's folder."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"HOME": str(path.parent)})
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(dwa_\w+) = (\S+)", log)}
    return figures, log


CODES = ([3, 5, 7, 0, 6, 1, 2, 4] * 15)[:CLOCKS]


def test_true_rotation_has_no_error(tmp_path):
    figures, log = run(deck(rotation(CODES), tmp_path))
    assert figures == {"dwa_order_errors": 0, "dwa_rail_errors": 0}, log[-2000:]


def test_ramped_supply_sets_the_threshold(tmp_path):
    selections = rotation(CODES)
    complements = [[not bit for bit in row] for row in selections]
    figures, log = run(deck(selections, tmp_path, complements, supply=f"pwl(0 0 50n {VDD})"))
    assert figures == {"dwa_order_errors": 0, "dwa_rail_errors": 0}, log[-2000:]


def test_swapped_units_counted_once_each(tmp_path):
    selections = rotation(CODES)
    selections[40][2], selections[40][4] = selections[40][4], selections[40][2]
    figures, _ = run(deck(selections, tmp_path))
    assert figures["dwa_order_errors"] == 2
    assert figures["dwa_rail_errors"] == 0


def test_reversed_pointer_is_caught(tmp_path):
    figures, _ = run(deck(rotation(CODES, step=-1), tmp_path))
    assert figures["dwa_order_errors"] > 40


def test_fixed_selection_is_caught(tmp_path):
    figures, _ = run(deck(rotation(CODES, step=0), tmp_path))
    assert figures["dwa_order_errors"] > 40


def test_equal_rails_are_caught(tmp_path):
    selections = rotation(CODES)
    complements = [[not bit for bit in row] for row in selections]
    complements[50][3] = selections[50][3]
    figures, _ = run(deck(selections, tmp_path, complements))
    assert figures == {"dwa_order_errors": 0, "dwa_rail_errors": 1}


def test_missing_net_fails(tmp_path):
    _, log = run(deck(rotation(CODES), tmp_path, units=range(6)))
    assert re.search(r"(?im)^error.*(no such vector|not available|selp6)", log), log[-2000:]

"""Clock-by-clock checks of the modulator benches, on made-up waveforms."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "bench" / "sdm_checks.spice"
PERIOD = 3.90625e-6
VDD = 1.2
CLOCKS = 40
NAMES = ("dout_errors", "dout_clocks", "dwa_order_errors", "dwa_rail_errors", "points_per_clock")


def rotation(codes, start=0, step=1):
    """Selections of a DWA pointer that moves by step times the code."""
    pointer, selections = start, []
    for code in codes:
        selections.append([((unit - pointer) % 7) < code for unit in range(7)])
        pointer = (pointer + step * code) % 7
    return selections


def held(name, values, start, stop):
    """A PWL source that holds values[k] from clock k + start to clock k + stop."""
    points = []
    for clock, value in enumerate(values):
        points += [f"{(clock + start) * PERIOD:.6e} {value}", f"{(clock + stop) * PERIOD:.6e} {value}"]
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def deck(folder, selections, codes=None, complements=None, supply=f"{VDD}", stop=CLOCKS, units=range(7)):
    """A deck whose subcircuit xdut holds the selection and gate nets, with the checks included."""
    complements = complements or [[not bit for bit in row] for row in selections]
    codes = codes if codes is not None else [sum(row) for row in selections]
    lines = ["* Modulator check case", f"VDDA vdda 0 {supply}", held("code", codes, 1.05, 1.95), ".subckt dut"]
    for unit in units:
        # Keep the levels a few mV inside the rails, as driven nets settle in the modulator.
        levels = {
            "selp": [VDD - 0.002 if row[unit] else 0.002 for row in selections],
            "seln": [VDD - 0.002 if row[unit] else 0.002 for row in complements],
            "onpb": [0.002 if row[unit] else VDD - 0.002 for row in selections],
        }
        for name, values in levels.items():
            lines += [held(f"{name}{unit}", values, 0.6, 0.99), f"R{name}{unit} {name}{unit} 0 1k"]
    lines += [".ends", "xdut dut", f".tran 20n {stop * PERIOD:.6e} 0 100n", ".control", "run",
              f"let tclk = {PERIOD}", "let first_clock = 1", f"let last_clock = {CLOCKS - 2}",
              f".include {CHECKS}", ".endc", ".end"]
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
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log) if name in NAMES}
    return figures, log


CODES = ([3, 5, 7, 0, 6, 1, 2, 4] * 6)[:CLOCKS]


def test_true_rotation_has_no_error(tmp_path):
    figures, log = run(deck(tmp_path, rotation(CODES)))
    assert figures["dout_errors"] == 0, log[-2000:]
    assert figures["dout_clocks"] == CLOCKS - 2
    assert figures["dwa_order_errors"] == 0
    assert figures["dwa_rail_errors"] == 0
    assert figures["points_per_clock"] > 0


def test_ramped_supply_sets_the_threshold(tmp_path):
    figures, log = run(deck(tmp_path, rotation(CODES), supply=f"pwl(0 0 50n {VDD})"))
    assert figures["dout_errors"] == 0, log[-2000:]
    assert figures["dwa_order_errors"] == 0


def test_lost_code_is_caught_in_its_clock(tmp_path):
    codes = [sum(row) for row in rotation(CODES)]
    codes[9] = 0
    figures, log = run(deck(tmp_path, rotation(CODES), codes=codes))
    assert figures["dout_errors"] == 1, log[-2000:]


def test_code_one_clock_late_is_caught(tmp_path):
    codes = [sum(row) for row in rotation(CODES)]
    late = [codes[0]] + codes[:-1]
    figures, _ = run(deck(tmp_path, rotation(CODES), codes=late))
    assert figures["dout_errors"] > CLOCKS // 2


def test_swapped_units_counted_once_each(tmp_path):
    selections = rotation(CODES)
    clock = next(k for k in range(10, CLOCKS - 2) if selections[k][2] != selections[k][4])
    selections[clock][2], selections[clock][4] = selections[clock][4], selections[clock][2]
    figures, _ = run(deck(tmp_path, selections))
    assert figures["dwa_order_errors"] == 2
    assert figures["dwa_rail_errors"] == 0


def test_reversed_pointer_is_caught(tmp_path):
    figures, _ = run(deck(tmp_path, rotation(CODES, step=-1)))
    assert figures["dwa_order_errors"] > 10


def test_equal_rails_are_caught(tmp_path):
    selections = rotation(CODES)
    complements = [[not bit for bit in row] for row in selections]
    complements[25][3] = selections[25][3]
    figures, _ = run(deck(tmp_path, selections, complements=complements))
    assert figures["dwa_rail_errors"] == 1


def test_truncated_run_prints_no_figure(tmp_path):
    figures, log = run(deck(tmp_path, rotation(CODES), stop=CLOCKS - 10))
    assert figures == {}, log[-2000:]
    assert "print no figure" in log


def test_logic_that_never_drove_prints_no_figure(tmp_path):
    dead = [[False] * 7 for _ in CODES]
    figures, log = run(deck(tmp_path, dead, codes=[0] * CLOCKS, complements=dead))
    assert figures == {}, log[-2000:]


def test_missing_net_fails(tmp_path):
    figures, log = run(deck(tmp_path, rotation(CODES), units=range(6)))
    assert figures == {}, log[-2000:]

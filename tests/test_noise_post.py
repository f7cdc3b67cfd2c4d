"""Amplifier noise script, on noise totals and logs made for the purpose."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "noise_post.tcl"
CASES = ROOT / "tests" / "cases" / "noise_post"

# The cases hold three devices under xa, named as in the schematic and as extracted: their
# white sources give 2.56e-9 V^2 over the wide sweep (10 uV after OSR 25.6) and their flicker
# sources 1e-10 V^2 over the band (10 uV). A switch under xsc and a device under xab are not
# the amplifier's, and the devices' own totals are written wrong, as ngspice writes them.
WIDE_TOTAL_V2 = 5.562e-9


def run(folder, instance="xa"):
    """(exit code, figures, output) of the script on one run folder."""
    print(f"noise_post on {folder.name} for {instance}")
    if not shutil.which("tclsh"):
        pytest.fail("tclsh is not installed")
    done = subprocess.run(["tclsh", str(SCRIPT), instance, str(folder)], capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def folder_with(tmp_path, log="clean_log.txt", wide="wide_totals.txt", band="band_totals.txt"):
    """A run folder holding the given log and totals under the names that the deck writes."""
    for case, name in ((log, "run.log"), (wide, "noise_wide.raw"), (band, "noise_band.raw")):
        if case:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_known_totals_give_both_figures(tmp_path):
    code, figures, output = run(folder_with(tmp_path))
    assert code == 0, output
    assert figures["thermal_uv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["flicker_uv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ota_share"] == pytest.approx(2.56e-9 / WIDE_TOTAL_V2, rel=1e-3)
    assert figures["ota_devices"] == 3


def test_sweeps_are_not_swapped(tmp_path):
    code, figures, output = run(folder_with(tmp_path, wide="band_totals.txt", band="wide_totals.txt"))
    assert code == 0, output
    assert figures["thermal_uv"] != pytest.approx(10.0, rel=0.1)
    assert figures["flicker_uv"] != pytest.approx(10.0, rel=0.1)


def test_other_instance_takes_only_its_devices(tmp_path):
    code, figures, output = run(folder_with(tmp_path), instance="xsc")
    assert code == 0, output
    assert figures["ota_devices"] == 1
    assert figures["thermal_uv"] == pytest.approx(5e-5 / 25.6**0.5 * 1e6, rel=1e-3)
    assert figures["flicker_uv"] == pytest.approx(9.0, rel=1e-3)


def test_truncated_log_fails(tmp_path):
    code, figures, output = run(folder_with(tmp_path, log="truncated_log.txt"))
    assert code != 0
    assert figures == {}
    assert "ends before" in output


def test_log_with_an_error_fails(tmp_path):
    code, figures, output = run(folder_with(tmp_path, log="error_log.txt"))
    assert code != 0
    assert figures == {}
    assert "error" in output


def test_missing_log_fails(tmp_path):
    code, figures, _ = run(folder_with(tmp_path, log=None))
    assert code != 0
    assert figures == {}


def test_missing_totals_fail(tmp_path):
    code, figures, output = run(folder_with(tmp_path, band=None))
    assert code != 0
    assert figures == {}
    assert "missing" in output


def test_cut_totals_fail(tmp_path):
    folder = folder_with(tmp_path)
    lines = (folder / "noise_wide.raw").read_text().splitlines()
    (folder / "noise_wide.raw").write_text("\n".join(lines[:-5]) + "\n")
    code, figures, output = run(folder)
    assert code != 0
    assert figures == {}
    assert "cut short" in output


def test_garbled_value_fails(tmp_path):
    folder = folder_with(tmp_path)
    text = (folder / "noise_band.raw").read_text()
    (folder / "noise_band.raw").write_text(text.replace("8.000000000000000e-06", "8.0000e-06x", 1))
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


def test_sources_that_miss_the_total_fail(tmp_path):
    folder = folder_with(tmp_path)
    text = (folder / "noise_wide.raw").read_text()
    doubled = text.replace("\t3.000000000000000e-05\n", "\t6.000000000000000e-05\n")
    assert doubled != text
    (folder / "noise_wide.raw").write_text(doubled)
    code, figures, output = run(folder)
    assert code != 0
    assert figures == {}
    assert "the total is" in output


def test_nan_fails(tmp_path):
    folder = folder_with(tmp_path)
    text = (folder / "noise_band.raw").read_text()
    (folder / "noise_band.raw").write_text(text.replace("6.000000000000000e-06", "nan", 1))
    code, figures, _ = run(folder)
    assert code != 0
    assert figures == {}


def test_unknown_instance_fails(tmp_path):
    code, figures, output = run(folder_with(tmp_path), instance="xq")
    assert code != 0
    assert figures == {}
    assert "no device noise" in output

"""SNDR measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import sndr  # noqa: E402

FS = 256e3
BAND = 5e3
SAMPLES = 1 << 15
CASES = pathlib.Path(__file__).parent / "cases" / "sndr"


def write_record(path, columns, samples=SAMPLES, tone_hz=500.0, rows=None):
    names = list(columns)
    rows = len(columns[names[0]]) if rows is None else rows
    with open(path, "w") as handle:
        handle.write("# Orcavel model record\n")
        handle.write(f"# fs_hz = {FS:g}\n# tone_hz = {tone_hz:g}\n# samples = {samples}\n")
        handle.write(" ".join(names) + "\n")
        for index in range(rows):
            handle.write(" ".join(f"{columns[name][index]:.9g}" for name in names) + "\n")
    return path


def tone_with_noise(amplitude, sigma, seed):
    generator = np.random.default_rng(seed)
    time = np.arange(SAMPLES) / FS
    return 3.5 + amplitude * np.sin(2 * np.pi * 500.0 * time) + sigma * generator.standard_normal(SAMPLES)


# Known tone in white noise
def test_known_tone_sndr(tmp_path):
    amplitude, sigma = 1.75, 0.02
    expected = 10 * math.log10((amplitude**2 / 2) / (sigma**2 * BAND / (FS / 2)))
    path = write_record(tmp_path / "tone.txt", {"code": tone_with_noise(amplitude, sigma, 7)})
    measured = sndr.record_sndr(sndr.read_record(path), BAND)
    print(f"known tone: expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert abs(measured - expected) < 0.5


# Twice the noise power must show as 3 dB
def test_noise_power_doubled(tmp_path):
    first = write_record(tmp_path / "a.txt", {"code": tone_with_noise(1.75, 0.02, 7)})
    second = write_record(tmp_path / "b.txt", {"code": tone_with_noise(1.75, 0.02 * math.sqrt(2), 7)})
    drop = sndr.record_sndr(sndr.read_record(first), BAND) - sndr.record_sndr(sndr.read_record(second), BAND)
    assert abs(drop - 3.01) < 0.5


# A tone outside the band is counted as noise, not as signal
def test_tone_away_from_stated_bin(tmp_path):
    time = np.arange(SAMPLES) / FS
    code = 3.5 + 1.75 * np.sin(2 * np.pi * 1500.0 * time) + 0.02 * np.random.default_rng(3).standard_normal(SAMPLES)
    path = write_record(tmp_path / "moved.txt", {"code": code}, tone_hz=500.0)
    assert sndr.record_sndr(sndr.read_record(path), BAND) < 0


# First-order shaped against white DAC error
def test_dwa_gain_known_shaping(tmp_path):
    generator = np.random.default_rng(11)
    white = generator.standard_normal(SAMPLES + 1) * 1e-3
    shaped = np.diff(white)
    shaped_share = (2 * BAND - FS / math.pi * math.sin(2 * math.pi * BAND / FS)) / BAND
    expected = -10 * math.log10(shaped_share)
    dwa = write_record(tmp_path / "dwa.txt", {"dac_error": shaped})
    fixed = write_record(tmp_path / "fixed.txt", {"dac_error": white[:SAMPLES]})
    gain = 10 * math.log10(sndr.record_dac_error(sndr.read_record(fixed), BAND)
                           / sndr.record_dac_error(sndr.read_record(dwa), BAND))
    print(f"dwa gain: expected {expected:.2f} dB, measured {gain:.2f} dB")
    assert abs(gain - expected) < 1.0
    assert abs(sndr.shaping_db(white[:SAMPLES], FS, BAND)) < 0.5
    assert sndr.shaping_db(shaped, FS, BAND) < -20


# Worst pick, unequal values in both orders
@pytest.mark.parametrize("values", [(61.0, 66.5), (66.5, 61.0)])
def test_worst_is_lowest(values):
    assert sndr.worst(values) == 61.0
    assert sndr.worst(values, lowest=False) == 66.5


def test_worst_of_records_from_command_line(tmp_path, capsys):
    better = write_record(tmp_path / "better.txt", {"code": tone_with_noise(1.75, 0.01, 5)})
    poorer = write_record(tmp_path / "poorer.txt", {"code": tone_with_noise(1.75, 0.04, 5)})
    expected = sndr.record_sndr(sndr.read_record(poorer), BAND)
    for order in ((better, poorer), (poorer, better)):
        assert sndr.main(["sndr", str(order[0]), str(order[1])]) == 0
        line = capsys.readouterr().out.strip()
        assert line == f"sndr_db = {expected:.3f}"


# Truncated, garbled and missing records give an error and no figure
def test_truncated_record(tmp_path, capsys):
    code = tone_with_noise(1.75, 0.02, 7)
    path = write_record(tmp_path / "short.txt", {"code": code}, rows=SAMPLES - 100)
    with pytest.raises(sndr.RecordError):
        sndr.read_record(path)
    assert sndr.main(["sndr", str(path)]) == 2
    assert "sndr_db" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["garbled.txt", "no_header.txt", "not_finite.txt"])
def test_bad_record_cases(name, capsys):
    assert sndr.main(["sndr", str(CASES / name)]) == 2
    assert "sndr_db" not in capsys.readouterr().out


def test_missing_record(tmp_path, capsys):
    assert sndr.main(["sndr", str(tmp_path / "absent.txt")]) == 2
    assert "sndr_db" not in capsys.readouterr().out

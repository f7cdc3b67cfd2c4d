"""SNDR and DAC error measurement of model records"""

import argparse
import math
import sys

import numpy as np

# Four-term Blackman-Harris window: its leakage 5 bins away is below -92 dB
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_HALF_WIDTH = 5
DC_BINS = 5


class RecordError(Exception):
    """A record that can't be measured"""


def read_record(path):
    """Read a model record: '# key = value' header lines, then one row a clock."""
    header = {}
    rows = []
    columns = None
    try:
        handle = open(path)
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    with handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                if "=" in line:
                    key, value = line[1:].split("=", 1)
                    header[key.strip()] = value.strip()
                continue
            if columns is None:
                columns = line.split()
                continue
            fields = line.split()
            if len(fields) != len(columns):
                raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise RecordError(f"{path}:{number}: not a number: {line}") from error

    # Check the header against the rows
    for key in ("fs_hz", "samples"):
        if key not in header:
            raise RecordError(f"{path}: header has no {key}")
    try:
        samples = int(header["samples"])
        fs_hz = float(header["fs_hz"])
    except ValueError as error:
        raise RecordError(f"{path}: garbled header") from error
    if columns is None or len(rows) != samples:
        raise RecordError(f"{path}: {len(rows)} rows, header says {samples}")
    if samples < 1024 or samples & (samples - 1):
        raise RecordError(f"{path}: {samples} samples is not a power of 2 of at least 1024")

    data = np.array(rows)
    record = {"path": path, "header": header, "fs_hz": fs_hz}
    for index, name in enumerate(columns):
        record[name] = data[:, index]
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: record holds a value that is not finite")
    return record


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    result = np.zeros(length)
    for order, weight in enumerate(WINDOW_TERMS):
        result += (-1) ** order * weight * np.cos(order * phase)
    return result


def power_spectrum(signal):
    """One-sided power spectrum, scaled so that a full bin sum gives the mean square."""
    samples = len(signal)
    shape = window(samples)
    spectrum = np.fft.rfft((signal - np.mean(signal)) * shape)
    power = np.abs(spectrum) ** 2 / (samples * np.sum(shape**2))
    power[1:] *= 2
    return power


def band_bins(samples, fs_hz, band_hz):
    return int(math.floor(band_hz / fs_hz * samples))


def sndr_db(signal, fs_hz, tone_hz, band_hz):
    """SNDR in the band: tone bins against every other bin above DC."""
    samples = len(signal)
    power = power_spectrum(signal)
    last = band_bins(samples, fs_hz, band_hz)
    tone = int(round(tone_hz / fs_hz * samples))
    if tone - SIGNAL_HALF_WIDTH <= DC_BINS or tone + SIGNAL_HALF_WIDTH >= last:
        raise RecordError(f"tone bin {tone} does not lie inside the band (last bin {last})")
    signal_power = np.sum(power[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1])
    noise = np.concatenate((power[DC_BINS + 1:tone - SIGNAL_HALF_WIDTH],
                            power[tone + SIGNAL_HALF_WIDTH + 1:last + 1]))
    noise_power = np.sum(noise)
    if signal_power <= 0 or noise_power <= 0:
        raise RecordError("no signal or no noise in the band")
    return 10 * math.log10(signal_power / noise_power)


def inband_power(signal, fs_hz, band_hz):
    """Power of a sequence from above DC to the band edge."""
    power = power_spectrum(signal)
    last = band_bins(len(signal), fs_hz, band_hz)
    return float(np.sum(power[DC_BINS + 1:last + 1]))


def shaping_db(signal, fs_hz, band_hz):
    """In-band share of a sequence's power against a white sequence's share; 0 dB is unshaped."""
    power = power_spectrum(signal)
    last = band_bins(len(signal), fs_hz, band_hz)
    share = np.sum(power[DC_BINS + 1:last + 1]) / np.sum(power[DC_BINS + 1:])
    white = (last - DC_BINS) / (len(power) - 1 - DC_BINS)
    return 10 * math.log10(share / white)


def worst(values, lowest=True):
    """Pick the worst of several figures: the lowest, or the highest."""
    values = list(values)
    if not values:
        raise RecordError("no figure to pick from")
    return min(values) if lowest else max(values)


def record_sndr(record, band_hz):
    if "tone_hz" not in record["header"] or "code" not in record:
        raise RecordError(f"{record['path']}: no tone_hz or no code column")
    return sndr_db(record["code"], record["fs_hz"], float(record["header"]["tone_hz"]), band_hz)


def record_dac_error(record, band_hz):
    if "dac_error" not in record:
        raise RecordError(f"{record['path']}: no dac_error column")
    return inband_power(record["dac_error"], record["fs_hz"], band_hz)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure Orcavel model records")
    parser.add_argument("--band", type=float, default=5e3, help="band edge in Hz")
    commands = parser.add_subparsers(dest="command", required=True)
    sndr_command = commands.add_parser("sndr", help="worst SNDR over the records")
    sndr_command.add_argument("records", nargs="+")
    gain_command = commands.add_parser("dwa-gain", help="fixed-selection over DWA in-band DAC error")
    gain_command.add_argument("--dwa", nargs="+", required=True)
    gain_command.add_argument("--fixed", nargs="+", required=True)
    options = parser.parse_args(arguments)

    try:
        if options.command == "sndr":
            figures = []
            for path in options.records:
                figure = record_sndr(read_record(path), options.band)
                print(f"sndr: {path}: {figure:.2f} dB", file=sys.stderr)
                figures.append(figure)
            print(f"sndr_db = {worst(figures):.3f}")
        else:
            if len(options.dwa) != len(options.fixed):
                raise RecordError("give one fixed-selection record for each DWA record")
            gains = []
            for dwa_path, fixed_path in zip(options.dwa, options.fixed):
                with_dwa = record_dac_error(read_record(dwa_path), options.band)
                fixed = record_dac_error(read_record(fixed_path), options.band)
                if with_dwa <= 0 or fixed <= 0:
                    raise RecordError("a DAC error record has no power in the band")
                gain = 10 * math.log10(fixed / with_dwa)
                print(f"sndr: {fixed_path} over {dwa_path}: {gain:.2f} dB", file=sys.stderr)
                gains.append(gain)
            print(f"dwa_gain_db = {worst(gains):.3f}")
    except RecordError as error:
        print(f"sndr: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots from a sign-off run"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sndr  # noqa: E402


def spectrum_plot(run, corner, output):
    """Output spectrum of the model at one corner, DWA on and off."""
    folder = run / "spec" / "model_sndr" / corner
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, label in (("1", "DWA on"), ("0", "fixed selection")):
        record = sndr.read_record(folder / f"record_dwa{mode}_seed1.txt")
        power = sndr.power_spectrum(record["code"])
        frequency = np.arange(len(power)) * record["fs_hz"] / len(record["code"])
        figure_db = sndr.record_sndr(record, 5e3)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.6,
                      label=f"{label}, SNDR {figure_db:.1f} dB")
    axes.axvline(5e3, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(30, 128e3)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dB, code units)")
    axes.set_title(f"Model output, -6 dBFS at 500 Hz, {corner}")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def dc_plot(run, output):
    """DC tracking error of the transistor runs at every corner."""
    points = {}
    with open(run / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "dc_tracking" or not row["value"]:
                continue
            corner, at = row["where"].split()
            points.setdefault(corner, []).append((float(at.split("=")[1]), float(row["value"])))
    if not points:
        raise SystemExit("plots: no dc_tracking values in the run")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, values in sorted(points.items()):
        values.sort()
        axes.plot([v for v, _ in values], [e for _, e in values], marker="o", label=corner)
    axes.axhline(0.25, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-0.25, color="gray", linestyle="--", linewidth=0.8)
    axes.set_ylim(-0.3, 0.3)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("mean code error (LSB)")
    axes.set_title("DC tracking, transistors, 96 clocks")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "orcavel"))
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    run = pathlib.Path(options.run)
    spectrum_plot(run, options.corner, ROOT / "doc" / "spectrum.png")
    dc_plot(run, ROOT / "doc" / "dc_tracking.png")


if __name__ == "__main__":
    main()

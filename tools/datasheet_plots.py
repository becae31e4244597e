import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import estimators, model, results  # noqa: E402

RECORD = 2 ** 16
SETTLE = 1024
LEVELS = [-90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1, 0]
LEVEL_BIN = 85                         # 332 Hz, as in the model bench's sweep
QUANTISATION_VARIANCE = 1 / 3          # a step of 2 between the two output levels
SIZE = (6, 4)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: {path}")


def run_label(record):
    """Short name of the run for the plot notes, as "commit 100a112"."""
    words = record.source.split()
    return f"commit {words[words.index('commit') + 1]}" if "commit" in words else record.source


# SPECTRUM AT THE WORST CORNER

def spectrum(record, out):
    corner = results.lowest(record, "model", "sndr_db")
    parameters = record.parameters(corner)

    # The bench's worst tone at that corner, on the bench's noise seed for it
    bins = model.tone_bins(RECORD)
    figures = [record.value("model", corner, f"sndr_{round(bin_ * model.CLOCK / RECORD)}hz_db") for bin_ in bins]
    index = int(np.argmin(figures))
    bin_ = bins[index]
    amplitude = model.FULL_SCALE * 10 ** (-3 / 20)
    time = np.arange(SETTLE + RECORD)
    loop = model.Loop(parameters, seed=index + 1)
    bits = loop.run(amplitude * np.sin(2 * np.pi * bin_ * time / RECORD), model.code_for(parameters))
    decisions = 2.0 * bits[SETTLE:] - 1.0
    tone = bin_ * model.CLOCK / RECORD
    sndr = estimators.sndr_db(decisions, model.CLOCK, model.BAND, signal_hz=tone)

    power, white = estimators.spectrum_dbfs(decisions)
    frequency = np.fft.rfftfreq(RECORD, 1 / model.CLOCK)
    shaped = white + 10 * np.log10(QUANTISATION_VARIANCE) + 20 * np.log10(
        np.maximum(model.ntf(parameters, frequency[1:]), 1e-12))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], power[1:], linewidth=0.4, color="tab:blue", label="output")
    axes.semilogx(frequency[1:], shaped, linewidth=1.0, color="tab:red", label="NTF, white quantisation error")
    axes.axvline(model.BAND, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(frequency[1], model.CLOCK / 2)
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.set_title(f"model at {corner}, {tone:.0f} Hz at -3 dBFS, 2^16 cycles: SNDR {sndr:.1f} dB\n"
                   f"(model bench {figures[index]:.2f} dB), parameters from {run_label(record)}", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, out / "datasheet_spectrum.png")


# SNDR AGAINST INPUT LEVEL

def sndr_against_level(record, out):
    tone = LEVEL_BIN * model.CLOCK / RECORD
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in record.corners("model"):
        parameters = record.parameters(corner)
        sndr = [model.sndr(parameters, LEVEL_BIN, RECORD, level, seed=1, settle=SETTLE)[0] for level in LEVELS]
        axes.plot(LEVELS, sndr, "o-", markersize=3, label=corner)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 1 kHz (dB)")
    axes.set_ylim(-10, 90)
    axes.grid(linewidth=0.3)
    axes.set_title(f"model, {tone:.0f} Hz tone, 2^16 cycles, one noise draw a level,\n"
                   f"parameters measured at each corner in {run_label(record)}", fontsize=9)
    axes.legend(fontsize=8)
    save(figure, out / "datasheet_sndr_level.png")


# DENSITY ERROR AGAINST INPUT

def density_error(record, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in record.corners("density"):
        points = sorted(record.points("density", corner), key=lambda point: float(point.split("=")[1]))
        inputs = np.array([float(point.split("=")[1]) for point in points])
        transistors = np.array([record.value("density", corner, "density_fs", point) for point in points])
        loop = np.array([record.value("density", corner, "model_density_fs", point) for point in points])
        line, = axes.plot(inputs, 100 * (transistors - inputs), "o-", markersize=4, label=f"{corner}, transistors")
        axes.plot(inputs, 100 * (loop - inputs), "x--", color=line.get_color(), markersize=5, linewidth=0.8,
                  label=f"{corner}, model")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("density error (% of full scale)")
    axes.set_title("triangular-weighted density over 256 cycles after 32, trim code applied,\n"
                   f"transistors with the extracted core, {run_label(record)}", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out / "datasheet_density.png")


# OFFSETS BY SEED

def offsets(record, out):
    figure, (before, after) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    markers = iter("os^dv")
    for corner in record.corners("trim"):
        samples = sorted(int(point.split("=")[1]) for point in record.points("trim", corner))
        marker = next(markers)
        for axes, name in ((before, "untrimmed_mv"), (after, "offset_mv")):
            values = [record.value("trim", corner, name, f"sample={sample}") for sample in samples]
            axes.plot(samples, values, marker, markersize=4, fillstyle="none", label=corner)
    after.axhline(1.0, color="grey", linestyle=":", linewidth=0.8)
    before.set_ylabel("untrimmed (mV)")
    after.set_ylabel("trimmed (mV)")
    after.set_xlabel("mismatch seed")
    after.set_xticks(range(1, 17))
    before.set_ylim(bottom=0)
    after.set_ylim(0, 1.1)
    before.set_title("input-referred offset, worst of 7 supply and temperature conditions,\n"
                     f"transistor benches carried by the model, {run_label(record)}", fontsize=9)
    before.legend(fontsize=7, ncol=3)
    save(figure, out / "datasheet_offsets.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the committed record of a signoff run.")
    parser.add_argument("--record", type=Path, default=ROOT / "doc" / "results" / "ci_figures.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    try:
        record = results.read(arguments.record)
        spectrum(record, arguments.out)
        sndr_against_level(record, arguments.out)
        density_error(record, arguments.out)
        offsets(record, arguments.out)
    except ValueError as error:
        sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main()

"""Datasheet curves from the bench logs of one `signoff run` of signoff/kumsid.toml.

Writes doc/datasheet_spectrum.png (the model's output spectrum at -3 dBFS with the parameters that
the model bench measured at tt), doc/datasheet_density.png (density error against input at each
corner, transistors) and doc/datasheet_trim.png (trim level against code, transistors, every seed
at tt)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import estimators, model  # noqa: E402

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError(f"{log}: no figures")
    return found


def spectrum(run, out):
    printed = figures(run / "spec" / "model" / "tt" / "command.log")
    names = {field for field in model.Parameters.__dataclass_fields__} - {"trim_levels"}
    parameters = model.from_mapping({name: printed[name] for name in names})
    count, bin_ = 2 ** 16, 85
    amplitude = model.FULL_SCALE * 10 ** (-3 / 20)
    index = np.arange(1024 + count)
    loop = model.Loop(parameters, seed=1)
    bits = loop.run(amplitude * np.sin(2 * np.pi * bin_ * index / count), model.code_for(parameters))[1024:]
    decisions = 2.0 * bits - 1
    window = np.hanning(count)
    power = np.abs(np.fft.rfft(decisions * window)) ** 2 / (window.sum() / 2) ** 2
    frequency = np.fft.rfftfreq(count, 1 / model.CLOCK)
    sndr = estimators.sndr_db(decisions, model.CLOCK, model.BAND, bin_ * model.CLOCK / count)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axes.axvline(model.BAND, color="grey", linestyle=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-180, 10)
    axes.set_title(f"model at tt, -3 dBFS at {bin_ * model.CLOCK / count:.0f} Hz, 2^16 samples: "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_spectrum.png", dpi=110)


def density(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        inputs, errors = [], []
        for folder in sorted((run / "spec" / "density").glob(f"{corner}_vin_fs_*")):
            printed = figures(folder / "command.log")
            vin = float(folder.name.rsplit("_", 1)[1])
            inputs.append(vin)
            errors.append(100 * (printed["density_fs"] - vin))
        order = np.argsort(inputs)
        axes.plot(np.array(inputs)[order], np.array(errors)[order], "o-", label=corner)
    axes.axhline(1, color="grey", linestyle=":")
    axes.axhline(-1, color="grey", linestyle=":")
    axes.set_xlabel("input (fraction of full scale)")
    axes.set_ylabel("density error (% of full scale)")
    axes.set_title("transistors, extracted core, 256 cycles after 32", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "datasheet_density.png", dpi=110)


def trim_levels(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for folder in sorted((run / "spec" / "trim").glob("tt_sample_*")):
        printed = figures(folder / "command.log")
        levels = [printed[f"trim_code{code}_mv"] for code in range(32)]
        axes.plot(range(32), levels, linewidth=0.6, color="tab:blue")
    axes.set_xlabel("code")
    axes.set_ylabel("input-referred trim (mV)")
    axes.set_title("transistors at tt, 16 mismatch seeds", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_trim.png", dpi=110)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="output folder of signoff run signoff/kumsid.toml")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parents[1] / "doc")
    arguments = parser.parse_args()
    spectrum(arguments.run, arguments.out)
    density(arguments.run, arguments.out)
    trim_levels(arguments.run, arguments.out)


if __name__ == "__main__":
    main()

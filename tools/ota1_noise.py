"""Input-referred noise of OTA 1 in the integrating phase, device by device, from ngspice .noise.

Writes an RST table to standard output. The inputs sit on 1 F to ground, so the gate-leakage shot
noise of the input pair, which the summing node integrates only for one clock period in the loop,
does not turn into the 1/f^2 rise that an open summing node shows in .noise."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import stress  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
CORNERS = {"tt": ("tt", "typ", 1.2, 27), "ss_cold": ("ss", "wcs", 1.08, 0), "ff_hot": ("ff", "bcs", 1.32, 85)}
BAND = (3.9, 1e3)


def vectors(ota):
    found = stress.devices(Path(ota).read_text(), "ota1")
    names = ["inoise_spectrum", "onoise_spectrum"]
    for instance in found:
        model = "n" + model_of(ota, instance)
        names += [f"onoise_n.xota.{instance.lower()}.{model}", f"onoise_n.xota.{instance.lower()}.{model}_flicker"]
    return names


def model_of(ota, instance):
    for line in Path(ota).read_text().splitlines():
        words = line.split()
        if words and words[0] == instance:
            return words[5]
    raise ValueError(instance)


def deck(corner, ota):
    process, passive, vdd, temp = CORNERS[corner]
    listed = " ".join(vectors(ota))
    return f"""OTA 1 input-referred noise in P2
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerCAP.lib cap_{passive}
.lib {MODELS}/cornerRES.lib res_{passive}
.include {ROOT}/circuits/bias.spice
.include {ota}
.options temp={temp}
VDD vdd 0 {vdd}
Ibias vdd ibias 1u
Rbias vdd ibias 10meg
Vvocm vocm_source 0 0.55
Rvocm vocm_source vocm 200k
Vvcmi vcmi 0 0.35
Vph1 ph1 0 0
Vph2 ph2 0 {vdd}
Vph2b ph2b 0 0
Xbias vdd 0 ibias vbp vbn vcp vcn bias
Xota vdd 0 inp inn outp outn vocm ph1 ph2 ph2b vbp vbn vcp vcn ota1
Vnoise inp basep DC 0 AC 1
Cbp basep 0 1
Cbn inn 0 1
Efbp feedp vcmi outn vocm 1
Efbn feedn vcmi outp vocm 1
Lfbp basep feedp 1e12
Lfbn inn feedn 1e12
Ecmp cmhalf vbp outp vocm 0.5
Ecmn feedcm cmhalf outn vocm 0.5
Lcm xota.cmfb feedcm 1e12
.control
pre_osdi {OSDI}/psp103.osdi
pre_osdi {OSDI}/r3_cmc.osdi
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vnoise dec 20 1 10k 1
setplot noise1
wrdata noise.txt {listed}
.endc
.end
"""


def contributions(corner, ota):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "noise.sp").write_text(deck(corner, ota))
        done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ}, timeout=600)
        path = Path(folder, "noise.txt")
        if done.returncode != 0 or not path.exists():
            sys.exit(f"ota1_noise: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        text = path.read_text().splitlines()
    names = text[0].split()
    table = np.loadtxt(text[1:], ndmin=2)
    if table.shape[1] != len(names):
        sys.exit("ota1_noise: the noise table does not parse; a vector name holds spaces")
    column = {name: table[:, k] for k, name in enumerate(names)}
    frequency = column["frequency"]
    gain = column["onoise_spectrum"] / column["inoise_spectrum"]
    devices = {}
    for name, values in column.items():
        found = re.fullmatch(r"onoise_n\.xota\.(xm\d+)\.nsg13_lv_[np]mos(_flicker)?", name)
        if found:
            kind = "flicker" if found.group(2) else "total"
            devices.setdefault(found.group(1), {})[kind] = values / gain
    return frequency, devices, column["inoise_spectrum"]


def band_rms(frequency, density):
    inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--ota", default=str(ROOT / "circuits" / "ota1.spice"))
    arguments = parser.parse_args()
    for corner in arguments.corner or ["tt", "ff_hot"]:
        frequency, devices, total = contributions(corner, arguments.ota)
        at = int(np.argmin(np.abs(frequency - 1e3)))
        title = f"OTA 1 at {corner}"
        print(title, "-" * len(title), "", sep="\n")
        print(".. list-table::\n   :header-rows: 1\n")
        print("   * - device\n     - at 1 kHz (nV/rtHz)\n     - flicker in band (uV)\n     - total in band (uV)")
        ranked = sorted(devices.items(), key=lambda item: -band_rms(frequency, item[1]["total"]))
        for name, parts in ranked:
            print(f"   * - {name.upper()}\n     - {1e9 * parts['total'][at]:.1f}\n"
                  f"     - {1e6 * band_rms(frequency, parts['flicker']):.2f}\n"
                  f"     - {1e6 * band_rms(frequency, parts['total']):.2f}")
        print(f"   * - all\n     - {1e9 * total[at]:.1f}\n     -\n     - {1e6 * band_rms(frequency, total):.2f}\n")


if __name__ == "__main__":
    main()

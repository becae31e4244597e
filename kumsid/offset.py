import os
from pathlib import Path

import numpy as np

from . import estimators, sim

A1 = 1 / 3
PATTERN = 4
SETTLE = 6
GROUPS = 3

# Supply, references, input and bias ramp from zero, then the clock starts. A DC operating point of
# this deck failed for a third of the mismatch seeds (rppd voltages beyond their range during Newton).
RAMP = 2e-6
START = 2.5e-6
BIAS = "VBP VBN VCP VCN"


def circuit():
    """Integrator 1 with its samplers, trim DAC, clocks and bias.

    x2 is held at the output common mode, so the g path adds no charge, and the next stage is
    represented by its capacitance (Cs2 and the summer branch) on each output."""
    return [
        "XCLK VDD 0 CLK TEST P1 P1B P1A P1AB P2 P2B P2D P2DB P1S P1SB P1T P1U P1UB P1EB clockgen",
        "XSP VDD 0 INP BP P1S P1SB VCM sampler",
        "XSN VDD 0 INN BN P1S P1SB VCM sampler",
        f"XI1 VDD 0 BP BN X1P X1N TP TN VOCM VOCM D DB P1 P1B P1A P2 P2D P1T VCMI VCM VREFP VREFN VOCM {BIAS} integrator1",
        "XTRIM VDD 0 VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TP TN P1 P2 VCMI VOCM VCM trim_dac",
        f"XBIAS VDD 0 IBIAS {BIAS} bias",
        "* NEXT STAGE",
        "XLP X1P 0 cap_cmim w=15.7u l=15.7u",
        "XLN X1N 0 cap_cmim w=15.7u l=15.7u",
    ]


# Second try after a stop. A first try at reltol 7e-5 failed its operating point at ff_hot where
# 1e-5 runs through (density and test-mode readings), so the retry is 1e-5 alone.
FALLBACK = (".options method=gear reltol=1e-5 rshunt=1e12",)


def dac_pattern(pattern=PATTERN):
    """DAC bit +1, -1, -1, +1 repeated (or +1, -1 with pattern 2), changed in the middle of P1.

    The DAC charge cancels over each group of four cycles and x1 swings symmetrically about its
    starting value, so the OTA's finite gain adds no offset of its own to the reading. The shorter
    pattern leaves that small error in, which cancels between trim codes."""
    period = sim.PERIOD
    edge = START + (1.25 if pattern == 4 else 0.25) * period
    width = pattern / 2 * period - 2e-9
    return [
        "* DAC BIT",
        f"VD DS 0 PULSE({{vdd}} 0 {edge:.6e} 2n 2n {width:.6e} {pattern * period:.6e})",
        "RD DS D 500",
        f"VDB DBS 0 PULSE(0 {{vdd}} {edge:.6e} 2n 2n {width:.6e} {pattern * period:.6e})",
        "RDB DBS DB 500",
    ]


def preamble(header, netlist, title, vin_fs=0.0, test=0, trim_sources=True, pattern=PATTERN):
    return [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".options method=gear reltol=1e-4 rshunt=1e12",
        sim.sources(vin_fs, 16, test=test, clock_delay=START, trim_sources=trim_sources, ramp=RAMP),
        *dac_pattern(pattern),
        *circuit(),
    ]


def x1_instants(first, count):
    """The middle of P1 in every fourth cycle from `first`, where x1 holds at the same point of the pattern."""
    return START + (first + PATTERN * np.arange(count) + 0.25) * sim.PERIOD


def drift(time, x1, first, groups):
    return estimators.offset_from_drift(sim.at_times(time, x1, x1_instants(first, groups + 1)), A1, PATTERN)


def readings(points, name="offset", vin_fs=0.0, test=0, minutes=30):
    """{(temp, vdd, code): input-referred offset in volts} for each point, each from a transient of its
    own but all in one ngspice run, so that a mismatch sample is drawn once for every reading."""
    header, netlist, folder = sim.environment()
    stop = START + (SETTLE + PATTERN * GROUPS + 0.5) * sim.PERIOD
    text = preamble(header, netlist, "integrator 1 offset readings", vin_fs, test) + [".control", "set wr_singlescale"]
    runs = []
    for temp, vdd, code in points:
        stem = f"x1_{temp:g}C_{vdd:g}V_code{code}".replace(".", "p")
        text += [f"alterparam vdd={vdd}"]
        text += [f"alterparam trim{bit}={level}" for bit, level in enumerate(sim.code_bits(code))]
        text += ["reset", f"option temp={temp}", f"tran 10n {stop:.6e} 0 20n", f"wrdata {stem}.txt v(x1p)-v(x1n)", "destroy all"]
        runs.append(((temp, vdd, code), stem))
    text += [".endc", ".end", ""]
    sim.run("\n".join(text), folder, name, minutes, fallback=FALLBACK)
    found = {}
    for key, stem in runs:
        time, (x1,) = sim.read_columns(Path(folder) / f"{stem}.txt", 1)
        found[key] = drift(time, x1, SETTLE, GROUPS)
    return found


def sweep_order():
    """Every code once, alternating between the ends so that x1 drifts back after each pair."""
    order = []
    for low in range(16):
        order += [low, 31 - low]
    return order


def code_sweep(hold=8, name="code_sweep", minutes=40):
    """{code: input-referred offset in volts} from one transient in which TRIM steps through every code,
    each held for `hold` cycles under an alternating DAC bit.

    A code takes effect from the cycle in which it is set, because the trim capacitors' top plates
    are still on VCMI when their bottom plates move."""
    header, netlist, folder = sim.environment()
    # Code 0 is held once more at the start and its first reading dropped: at ff_hot the first window
    # still carried the start-up drift and read -7.2 mV against the -12.3 mV of the ladder.
    order = [0] + sweep_order()
    edges = [START + (k * hold + 0.25) * sim.PERIOD for k in range(len(order))]
    text = preamble(header, netlist, "integrator 1 over every trim code", trim_sources=False, pattern=2)
    vdd = float(os.environ["SIGNOFF_VDD"])
    for bit in range(5):
        levels = [sim.code_bits(code)[bit] * vdd for code in order]
        points = [f"0 {levels[0]:g}"]
        for k in range(1, len(order)):
            points += [f"{edges[k]:.6e} {levels[k - 1]:g}", f"{edges[k] + 2e-9:.6e} {levels[k]:g}"]
        text += [f"VTRIM{bit} TRIMS{bit} 0 PWL({' '.join(points)})", f"RTRIM{bit} TRIMS{bit} TRIM{bit} 500"]
    stop = START + (len(order) * hold + 0.5) * sim.PERIOD
    text += [".control", "set wr_singlescale", f"tran 10n {stop:.6e} 0 20n", "wrdata sweep.txt v(x1p)-v(x1n)", ".endc", ".end", ""]
    sim.run("\n".join(text), folder, name, minutes, fallback=FALLBACK)
    time, (x1,) = sim.read_columns(Path(folder) / "sweep.txt", 1)
    found = {}
    for k, code in enumerate(order):
        instants = START + (k * hold + np.arange(hold + 1) + 0.25) * sim.PERIOD
        found[code] = estimators.offset_from_drift(sim.at_times(time, x1, instants), A1)
    return found

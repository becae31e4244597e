import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import model, offset, sim

PERIOD = sim.PERIOD
HALF = PERIOD / 2
FULL_SCALE = model.FULL_SCALE
RAMP = offset.RAMP
START = offset.START
EDGE = 2e-9
OPTIONS = offset.BENCH_OPTIONS
MAX_STEP = offset.MAX_STEP
# Reruns of integrator 1's two transients that stopped at different options lines (three rounds, as offset.alike)
ALIKE_ROUNDS = 3
CODE = 16

# Bench phases as offsets from the rising clock edge: (rises, falls, active low). They follow the
# clock generator at tt as offset.PHASES does; the early and late copies of P1A sit one gate apart.
PHASES = {
    "P1EB": (18e-9, HALF, True),
    "P1A": (19e-9, HALF + 1e-9, False),
    "P1U": (19e-9, HALF + 1e-9, False),
    "P1AB": (20e-9, HALF + 2e-9, True),
    "P1UB": (20e-9, HALF + 2e-9, True),
    "P1": (34e-9, HALF + 16e-9, False),
    "P1B": (34e-9, HALF + 16e-9, True),
    "P1S": (35e-9, HALF + 17e-9, False),
    "P1SB": (35e-9, HALF + 17e-9, True),
    "P2": (HALF + 51e-9, 1e-9, False),
    "P2B": (HALF + 51e-9, 1e-9, True),
    "P2D": (HALF + 66e-9, 16e-9, False),
}

# Instants as fractions of a period from a cycle's rising clock edge. The inputs of a cycle change
# in the P2 before it, its DAC bit in its own P1, and the integrators are read in P1, long after P2D.
INPUT_CHANGE = -0.25
BIT_CHANGE = 0.3
HELD = 0.2

# Output common modes of the integrators and the input common mode
OUTPUT_CM = 0.55
INPUT_CM = 0.6

# INTEGRATOR 1
# Per group of eight cycles, u and the DAC bit follow two orthogonal patterns, each symmetric about
# the group's middle. A least-squares fit of the step of x1 a cycle separates the two, and a drift of
# x1 that is constant or linear over a group drops out of both. x2 is held at +X in one transient
# and at -X in another with the same patterns, so g comes from the difference of the two records,
# in which every effect of u, the bit and the start-up cancels. With x2 on a third pattern in one
# transient instead, a part of the step that follows u and the bit together read as 15 to 50% more g.
INPUT_PATTERN = (1, 1, -1, -1, -1, -1, 1, 1)
BIT_PATTERN = (1, -1, -1, 1) * 2
INPUT_STEP = 0.2           # V differential on u
X2_STEP = 0.2              # V differential on x2, either sign
SETTLE1 = 12
GROUPS1 = 2

# INTEGRATOR 2
X1_PATTERN = (1, -1, -1, 1)
X1_STEP = 0.2
SETTLE2 = 12
GROUPS2 = 3

# SUMMER
# One flushing cycle, then each input alone at plus and minus its step
SUMMER_STEPS = {"u": 0.3, "x1": 0.2, "x2": 0.2}

# COMPARATOR
# The bisection runs on u from the ends of full scale, where the comparator input is about 30 mV
# (5 sigma of the pair), down to under a fiftieth of a millivolt at the comparator input.
BISECTIONS = 14
DECISION_AT = HALF + 40e-9

# NOISE
FLICKER_FIT = (30.0, 1e3)
NOISE_SPAN = (1.0, 1e9)
# Channel thermal noise and the series resistances of OTA 1's devices. PSP103 splits the channel's
# thermal noise into idid and igig, the part correlated with the induced gate noise, which it also
# drives into the drain, so both count. The gate and junction shot-noise sources (igs, igd, ibs, ibd)
# are left out: in the loop that leakage current flows into Cs1 for one clock period (design review
# V10), while .noise integrates it on the open summing node.
THERMAL_SOURCES = ("idid", "igig", "ididedge", "rgate", "rsource", "rdrain", "rbulk", "rwell", "rjund", "rjuns")
WIRE_LOAD = 20e-15


# DECK PIECES

def _phases(names):
    """Pulse sources for the named phase lines, each through 500 Ohm with 2 ns edges, swinging to
    the supply as it ramps."""
    lines = ["* PHASES"]
    for name in names:
        rises, falls, inverted = PHASES[name]
        width = (falls - rises) % PERIOD - EDGE
        low, high = (1, 0) if inverted else (0, 1)
        lines += [f"V{name} {name}U 0 PULSE({low} {high} {START + rises:.6e} {EDGE:g} {EDGE:g} {width:.6e} {PERIOD:.6e})",
                  f"B{name} {name}S 0 V = v(VDD) * v({name}U)", f"R{name} {name}S {name} 500"]
    return lines


def _steps(levels, change):
    """PWL points from zero through the ramp to levels[0], then to levels[n] at `change` periods
    from the rising edge of cycle n, with 2 ns edges."""
    points = ["0 0", f"{RAMP:.6e} {levels[0]:.6g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = START + (cycle + change) * PERIOD
            points.append(f"{at:.6e} {levels[cycle - 1]:.6g} {at + EDGE:.6e} {levels[cycle]:.6g}")
    return "PWL(" + " ".join(points) + ")"


def _pair(name, plus, minus, common, differences, change, ohms):
    """A differential pair of sources, common +- difference/2, each through `ohms`."""
    lines = []
    for side, node, sign in (("P", plus, 1), ("N", minus, -1)):
        levels = [common + sign * value / 2 for value in differences]
        lines += [f"V{name}{side} {node}S 0 {_steps(levels, change)}", f"R{name}{side} {node}S {node} {ohms}"]
    return lines


def _level(name, node, value, ohms):
    return [f"V{name} {node}S 0 PWL(0 0 {RAMP:.6e} {value})", f"R{name} {node}S {node} {ohms}"]


def _supply():
    return ["* SUPPLY", f"VVDD VDD 0 PWL(0 0 {RAMP:.6e} {{vdd}})"]


def _bias():
    return ["* BIAS", f"IBIAS 0 IBIAS PWL(0 0 {RAMP:.6e} 1u)", "RBIAS 0 IBIAS 10Meg",
            "XBIAS VDD 0 IBIAS VBP VBN VCP VCN bias"]


def _head(header, netlist, title, options=OPTIONS):
    return [f"* {title}", f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', options]


def _conditions(temp, vdd):
    """Control lines that set the supply and temperature of what follows, where given."""
    lines = []
    if vdd is not None:
        lines += [f"alterparam vdd={vdd:g}", "reset"]
    if temp is not None:
        lines += [f"option temp={temp:g}"]
    return lines


def _transient(text, folder, name, stop, nodes, temp, vdd, minutes=10):
    """Run a transient of the deck lines `text`; returns time and the difference v(plus) - v(minus)
    of the pair of `nodes`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    plus, minus = nodes
    control = [".control", "set num_threads=1", "set wr_singlescale", *_conditions(temp, vdd), f"save {plus} {minus}",
               f"tran 10n {stop:.6e} 0 {MAX_STEP}", f"wrdata {data.name} v({plus})-v({minus})", ".endc", ".end", ""]
    sim.run("\n".join(text + control), folder, name, minutes, fallback=offset.fallback(OPTIONS))
    time_, (difference,) = sim.read_columns(data, 1)
    return time_, difference


# ARITHMETIC AND READERS

def held_values(time, trace, first, count, phase=HELD):
    """The trace at `phase` of cycles first to first + count - 1."""
    instants = START + (first + np.arange(count) + phase) * PERIOD
    return sim.at_times(time, trace, instants)


def step_fit(held, regressors):
    """Coefficients of the step of a held state a cycle against the per-cycle regressors.

    `held` holds the state at the start of cycles 0 to N and `regressors` maps a name to N values;
    a constant and a linear drift are fitted with them and left out of the result."""
    held = np.asarray(held, dtype=float)
    steps = np.diff(held)
    count = steps.size
    if count < 4 or not np.all(np.isfinite(held)):
        raise ValueError("step_fit: needs at least five finite held values")
    names = list(regressors)
    columns = []
    for name in names:
        column = np.asarray(regressors[name], dtype=float)
        if column.shape != (count,):
            raise ValueError(f"step_fit: {name} holds {column.size} values for {count} steps")
        columns.append(column)
    cycle = np.arange(count) - (count - 1) / 2
    matrix = np.column_stack(columns + [np.ones(count), cycle])
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("step_fit: the regressors are not independent")
    found, *_ = np.linalg.lstsq(matrix, steps, rcond=None)
    return {name: float(value) for name, value in zip(names, found)}


def integrator1_values(plus, minus, inputs, bits, x2=X2_STEP):
    """a1, reference and g from x1 held at the start of each cycle in two records, one with x2 held
    at +x2 and one at -x2 (V differential), and for each cycle the sampled input (V differential)
    and the DAC bit (+1 or -1), the same in both.

    The step of x1 a cycle is a1 u - a1 reference 0.6 V bit - g x2 plus a drift. a1 and reference
    are the means of the two records' fits; g is minus the difference of their mean steps over 2 x2."""
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise ValueError(f"integrator 1: records of {plus.size} and {minus.size} cycles")
    fits = [step_fit(held, {"u": inputs, "bit": bits}) for held in (plus, minus)]
    a1 = (fits[0]["u"] + fits[1]["u"]) / 2
    if a1 <= 0:
        raise ValueError(f"integrator 1: x1 does not follow the input (a1 = {a1:.4g})")
    bit = (fits[0]["bit"] + fits[1]["bit"]) / 2
    difference = ((plus[-1] - plus[0]) - (minus[-1] - minus[0])) / (plus.size - 1)
    return {"a1": float(a1), "reference": float(-bit / (a1 * FULL_SCALE)), "g": float(-difference / (2 * x2))}


def threshold(record):
    """The comparator offset at its input from decisions (input u in V, comparator input in V, level,
    supply) taken at different u.

    The decision is high where the level is above half the supply. Every low decision must lie below
    every high one in u; the threshold is the middle of the gap between them. The comparator input
    follows u on a straight line fitted to the record, whose slope refers the threshold back to the
    comparator input. With decision = sign(summer output + offset), the offset is minus the summer
    output at the threshold, counted from the linear sum, so the summer's own offset is inside it."""
    rows = np.asarray(record, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 3 or not np.all(np.isfinite(rows)):
        raise ValueError("threshold: expected at least three finite rows of u, input, level and supply")
    u, comparator_input, level, supply = rows.T
    high = level > supply / 2
    if high.all() or not high.any():
        raise ValueError("threshold: every decision went one way, so the offset lies beyond the inputs tried")
    below, above = u[~high].max(), u[high].min()
    if below >= above:
        raise ValueError(f"threshold: a low decision at u = {below:.6g} V lies above a high one at {above:.6g} V")
    if np.ptp(u) <= 0:
        raise ValueError("threshold: the record holds one input only")
    slope, _ = np.polyfit(u, comparator_input, 1)
    if slope <= 0:
        raise ValueError(f"threshold: the comparator input does not rise with u (slope {slope:.4g})")
    return -slope * (below + above) / 2


def read_decisions(text):
    """The rows that the bisection deck echoes as 'decision = u input level supply'."""
    rows = []
    for line in text.splitlines():
        if line.startswith("decision ="):
            words = line.split("=", 1)[1].split()
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"read_decisions: unreadable line {line!r}") from None
            if len(values) != 4:
                raise ValueError(f"read_decisions: expected four numbers in {line!r}")
            rows.append(values)
    if not rows:
        raise ValueError("read_decisions: the log holds no decisions")
    return rows


def flicker_fit(frequency, density, band=FLICKER_FIT):
    """White floor W (V^2/Hz) and 1/f coefficient K (V^2) of S(f) = W + K / f fitted to a noise
    density (V/sqrt(Hz)) over `band`, weighting every point by its own level."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(density, dtype=float) ** 2
    if frequency.shape != spectrum.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise ValueError("flicker_fit: the spectrum is not a positive finite density for every frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise ValueError(f"flicker_fit: fewer than four points between {band[0]:g} and {band[1]:g} Hz")
    f, s = frequency[inside], spectrum[inside]
    matrix = np.column_stack([np.ones(f.size), 1 / f]) / s[:, None]
    (white, coefficient), *_ = np.linalg.lstsq(matrix, np.ones(f.size), rcond=None)
    if coefficient <= 0:
        raise ValueError("flicker_fit: no 1/f part in the band")
    return float(white), float(coefficient)


def integrated(frequency, density):
    """Variance (V^2) of a noise density (V/sqrt(Hz)) over its frequencies, trapezoid in f."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(spectrum)):
        raise ValueError("integrated: expected rising frequencies and finite densities")
    return float(np.sum((spectrum[1:] + spectrum[:-1]) / 2 * np.diff(frequency)))


def read_table(path):
    """Columns by name from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise sim.SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise sim.SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise sim.SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[1] != len(names) or len(set(names)) != len(names) or not np.all(np.isfinite(table)):
        raise sim.SimulationError(f"{path}: {table.shape[1]} columns under {len(names)} names, or values not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


# CAPACITORS

def _subcircuits(text):
    found, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        elif words and words[0].lower() == ".ends" and name:
            found[name] = lines
            name = None
        elif name:
            lines.append(words)
    return found


def _number(word):
    found = re.fullmatch(r"([-+0-9.eE]+)(f|p|n|u|m)?", word.strip(), re.I)
    if not found:
        raise ValueError(f"capacitors: {word!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, None: 1.0}[(found.group(2) or "").lower() or None]
    return float(found.group(1)) * scale


def cmim_card(header):
    """Area (F/um^2) and perimeter (F/um) capacitance of cap_cmim in the CAP section that the header
    loads, from the kit's corner library and the model file that section includes."""
    text = Path(header).read_text()
    found = re.search(r"^\.lib[ \t]+(\S*cornerCAP\.lib)[ \t]+(\S+)", text, re.M | re.I)
    if not found:
        raise ValueError(f"{header}: no cornerCAP.lib section")
    library, section = Path(found.group(1)), found.group(2)
    body = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", library.read_text(), re.M | re.S | re.I)
    if not body:
        raise ValueError(f"{library}: no section {section}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(.+)$", body.group(1), re.M | re.I)
    included = re.findall(r"^\.include\s+(\S+)", body.group(1), re.M | re.I)
    if not area or not included:
        raise ValueError(f"{library}: section {section} has no cap_carea or no model file")
    expression = area.group(1).strip()
    if not re.fullmatch(r"[0-9eE.+\-*/ ()]+", expression):
        raise ValueError(f"{library}: cap_carea = {expression} is not plain arithmetic")
    models = "\n".join((library.parent / name).read_text() for name in included)
    card = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", models, re.M | re.I)
    perimeter = re.search(r"CJSW\s*=\s*(\S+)", card.group(1), re.I) if card else None
    if not perimeter:
        raise ValueError(f"{library}: no cmim_core card with CJSW in section {section}")
    return float(eval(expression, {"__builtins__": {}})), float(perimeter.group(1))


def capacitors(header, netlist):
    """Cs1, Ci1, the trim and g capacitors, Cs2, Ci2 (cap_cmim, each side averaged) and the extracted
    capacitance on Cs1's top plate other than to its bottom plate and the summing node, in F."""
    area, perimeter = cmim_card(header)
    cells = _subcircuits(Path(netlist).read_text())
    roles = {"cs1": ("integrator1", ("tp", "bp"), ("tn", "bn")), "ci1": ("integrator1", ("sp", "x1p"), ("sn", "x1n")),
             "g": ("integrator1", ("tp", "gp"), ("tn", "gn")), "trim": ("integrator1", ("tp", "bpt"), ("tn", "bnt")),
             "cs2": ("integrator2", ("tp", "bp"), ("tn", "bn")), "ci2": ("integrator2", ("sp", "x2p"), ("sn", "x2n"))}
    found = {}
    for role, (cell, *sides) in roles.items():
        if cell not in cells:
            raise ValueError(f"{netlist}: no subcircuit {cell}")
        totals = []
        for pins in sides:
            total = 0.0
            for words in cells[cell]:
                if len(words) > 3 and words[0][0] in "xX" and words[3].lower() == "cap_cmim" \
                        and {words[1].lower(), words[2].lower()} == set(pins):
                    size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
                    width, length = _number(size["w"]) * 1e6, _number(size["l"]) * 1e6
                    total += area * width * length + perimeter * 2 * (width + length)
            totals.append(total)
        if min(totals) <= 0:
            raise ValueError(f"{netlist}: no cap_cmim for {role} in {cell} on both sides")
        found[role] = sum(totals) / 2
    parasitic = []
    for top, bottom, node in (("tp", "bp", "sp"), ("tn", "bn", "sn")):
        total = 0.0
        for words in cells["integrator1"]:
            if len(words) >= 4 and words[0][0] in "cC":
                pins = {words[1].lower(), words[2].lower()}
                if top in pins and not pins & {bottom, node}:
                    total += _number(words[3])
        parasitic.append(total)
    found["parasitic"] = sum(parasitic) / 2
    return found


def temperature(header, temp=None):
    if temp is not None:
        return float(temp)
    found = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise ValueError(f"{header}: no .temp line")
    return float(found.group(1))


def sampled_noise(header, netlist, temp=None):
    """kT/C estimates in V rms a cycle: at the modulator input from Cs1, the trim and g capacitors and
    the top plate's extracted capacitance, and at integrator 2's input from Cs2."""
    found = capacitors(header, netlist)
    celsius = temperature(header, temp)
    first = model.sampled_noise(celsius, [found["cs1"], found["trim"], found["g"], found["parasitic"]], found["cs1"])
    second = model.sampled_noise(celsius, [found["cs2"]], found["cs2"])
    return first, second


# MEASUREMENTS

def transients_alike(run, tries, name, rounds=ALIKE_ROUNDS):
    """Options lines that transients whose difference is taken went through, all one line.

    `run(label, lines)` runs the transients with the options lines `lines` in turn and returns the
    line that each went through with. The difference must not carry the solver's error between two
    lines, so while they differ all run again from the latest line on; a stop in that rerun can move
    them on again."""
    used = run(name, tries)
    for round_ in range(1, rounds + 1):
        if len(set(used)) == 1:
            return used
        later = max(used, key=tries.index)
        used = run(f"{name}_alike" + (str(round_) if round_ > 1 else ""), tries[tries.index(later):])
    if len(set(used)) == 1:
        return used
    raise sim.SimulationError(f"{name}: the transients went through at different options in {rounds} reruns")


def integrator1(header, netlist, folder, temp=None, vdd=None, minutes=10):
    """a1, reference and g of the extracted integrator 1 with both samplers, the trim DAC at code 16
    and the bias, from the step of x1 a cycle under patterns of u and the DAC bit, with x2 held at
    +X and then -X in two transients of one ngspice run, so that a mismatch sample is the same."""
    group = len(INPUT_PATTERN)
    count = SETTLE1 + group * GROUPS1
    repeat = -(-(count + 1) // group)
    inputs = np.array(INPUT_PATTERN * repeat)[:count + 1] * INPUT_STEP
    bits = np.array(BIT_PATTERN * repeat)[:count + 1]
    lines = sim.sources(0.0, CODE, clock_delay=START, ramp=RAMP).splitlines()
    for side, sign in (("P", 1), ("N", -1)):
        index = next((k for k, line in enumerate(lines) if line.startswith(f"VIN{side} ")), None)
        if index is None:
            raise ValueError(f"integrator1: sim.sources has no VIN{side} line")
        levels = [INPUT_CM + sign * value / 2 for value in inputs]
        lines[index] = f"VIN{side} SRC{side} 0 {_steps(levels, INPUT_CHANGE)}"
    text = _head(header, netlist, "integrator 1 charge transfer") + lines
    text += _phases(["P1", "P1B", "P1A", "P1S", "P1SB", "P2", "P2B", "P2D"]) + ["VP1T P1T 0 0"]
    text += ["* DAC BIT", f"VD DU 0 {_steps((bits > 0).astype(int), BIT_CHANGE)}",
             "BD DS 0 V = v(VDD) * v(DU)", "RD DS D 500",
             f"VDB DBU 0 {_steps((bits < 0).astype(int), BIT_CHANGE)}", "BDB DBS 0 V = v(VDD) * v(DBU)", "RDB DBS DB 500"]
    text += ["* SECOND INTEGRATOR OUTPUT", ".param x2level=0",
             f"VX2P X2PS 0 PWL(0 0 {RAMP:.6e} {{{OUTPUT_CM}+x2level/2}})", "RX2P X2PS X2P 1k",
             f"VX2N X2NS 0 PWL(0 0 {RAMP:.6e} {{{OUTPUT_CM}-x2level/2}})", "RX2N X2NS X2N 1k"]
    text += [
        "* DEVICE UNDER TEST",
        "XSP VDD 0 INP BP P1S P1SB VCM sampler",
        "XSN VDD 0 INN BN P1S P1SB VCM sampler",
        "XI1 VDD 0 BP BN X1P X1N VT VM X2P X2N D DB P1 P1B P1A P2 P2B P2D P1T VCMI VCM VREFP VREFN VOCM VBP VBN VCP VCN integrator1",
        "XTRIM VDD 0 VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VT VM VCMI VOCM VCM trim_dac",
        "XBIAS VDD 0 IBIAS VBP VBN VCP VCN bias",
        "* NEXT STAGE",
        "* Cs2 and the summer branch, as the offset readings load it",
        "XLP X1P 0 cap_cmim w=15.7u l=15.7u",
        "XLN X1N 0 cap_cmim w=15.7u l=15.7u",
    ]
    stop = START + (count + HELD + 0.05) * PERIOD
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files, blocks = [], []
    for label, level in (("plus", X2_STEP), ("minus", -X2_STEP)):
        files.append(folder / f"x1_{label}.txt")
        blocks.append(["set num_threads=1", *([f"alterparam vdd={vdd:g}"] if vdd is not None else []),
                       f"alterparam x2level={level:g}", "reset", *([f"option temp={temp:g}"] if temp is not None else []),
                       "save x1p x1n", f"tran 10n {stop:.6e} 0 {MAX_STEP}", f"wrdata {files[-1].name} v(x1p)-v(x1n)",
                       "destroy all"])
    tries = [OPTIONS, *offset.fallback(OPTIONS)]
    transients_alike(lambda label, lines: offset.run_transients(text, blocks, files, [stop, stop], folder, label,
                                                               minutes, lines), tries, "integrator1")
    held = []
    for path in files:
        time_, (x1,) = sim.read_columns(path, 1)
        held.append(held_values(time_, x1, SETTLE1, group * GROUPS1 + 1))
    window = slice(SETTLE1, SETTLE1 + group * GROUPS1)
    return integrator1_values(*held, inputs[window], bits[window])


def integrator2(header, netlist, folder, temp=None, vdd=None):
    """a2 of integrator 2 with the bias, from the step of x2 a cycle under a pattern of x1 held at
    its input; VCMI and VOCM come from sources as in the OTA benches."""
    count = SETTLE2 + 4 * GROUPS2
    x1 = np.array(X1_PATTERN * (count // 4 + 1))[:count + 1] * X1_STEP
    text = _head(header, netlist, "integrator 2 charge transfer") + _supply() + _bias()
    text += ["* REFERENCE LEVELS", *_level("VCMI", "VCMI", 0.35, "1k"), *_level("VOCM", "VOCM", 0.55, "200k")]
    text += _phases(["P1", "P1B", "P1A", "P2", "P2B"])
    text += ["* FIRST INTEGRATOR OUTPUT", *_pair("X1", "X1P", "X1N", OUTPUT_CM, x1, INPUT_CHANGE, "1k")]
    text += ["* DEVICE UNDER TEST", "XI2 VDD 0 X1P X1N X2P X2N P1 P1B P1A P2 P2B VCMI VOCM VBP VBN VCP VCN integrator2",
             "* NEXT STAGE", "* the summer's x2 branch and the g path",
             "XLP X2P 0 cap_cmim w=10.1u l=10.1u", "XLN X2N 0 cap_cmim w=10.1u l=10.1u"]
    stop = START + (count + HELD + 0.05) * PERIOD
    time_, x2 = _transient(text, folder, "integrator2", stop, ("x2p", "x2n"), temp, vdd)
    held = held_values(time_, x2, SETTLE2, 4 * GROUPS2 + 1)
    found = step_fit(held, {"x1": x1[SETTLE2:SETTLE2 + 4 * GROUPS2]})
    if found["x1"] <= 0:
        raise ValueError(f"integrator 2: x2 does not follow x1 (a2 = {found['x1']:.4g})")
    return float(found["x1"])


def _loads(header, netlist, cell):
    """Ci, the whole top-plate capacitance and Cs of the integrator around the OTA `cell`, in F."""
    found = capacitors(header, netlist)
    if cell == "ota1":
        return found["ci1"], found["cs1"] + found["trim"] + found["g"] + found["parasitic"], found["cs1"]
    if cell == "ota2":
        return found["ci2"], found["cs2"], found["cs2"]
    raise ValueError(f"{cell} is not ota1 or ota2")


def _ota(cell):
    """Supply, bias, reference levels and integrating-phase clocks around the OTA `cell`."""
    return ["VDD VDD 0 {vdd}", "IBIAS 0 IBIAS 1u", "RBIAS 0 IBIAS 10Meg", "XBIAS VDD 0 IBIAS VBP VBN VCP VCN bias",
            "VVOCM VOCMS 0 0.55", "RVOCM VOCMS VOCM 200k", "VPH1 PH1 0 0", "VPH2 PH2 0 {vdd}", "VPH2B PH2B 0 0",
            f"XOTA VDD 0 INP INN OUTP OUTN VOCM PH1 PH2 PH2B VBP VBN VCP VCN {cell}"]


def ota_gain(header, netlist, folder, cell, temp=None, vdd=None):
    """Differential DC gain (V/V) of the OTA schematic `cell` (ota1 or ota2) with the bias, in its
    integrating phase with its integrator's capacitors, read at 1 Hz as the OTA benches read it."""
    feedback, sampling, _ = _loads(header, netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / f"{cell}.txt"
    data.unlink(missing_ok=True)
    text = _head(header, netlist, f"{cell} DC gain", ".options method=gear reltol=1e-4 rshunt=1e12")
    text += [*_ota(cell), "VVCMI VCMIS 0 0.35", "RVCMI VCMIS VCMI 1k",
             "* INTEGRATING PHASE",
             f"CIP SUMP OUTN {feedback:.6e}", f"CIN SUMN OUTP {feedback:.6e}",
             f"CSP SUMP VCMI {sampling:.6e}", f"CSN SUMN VCMI {sampling:.6e}",
             f"CWP OUTP 0 {WIRE_LOAD:g}", f"CWN OUTN 0 {WIRE_LOAD:g}",
             "* INJECTION",
             "VIP INP SUMP DC 0 AC 1", "VIN INN SUMN DC 0 AC 1 180",
             "* DC PATHS FOR THE OPERATING POINT",
             "EFBP FEEDP VCMI OUTN VOCM 1", "EFBN FEEDN VCMI OUTP VOCM 1",
             "LFBP SUMP FEEDP 1e12", "LFBN SUMN FEEDN 1e12",
             "ECMP CMHALF VBP OUTP VOCM 0.5", "ECMN FEEDCM CMHALF OUTN VOCM 0.5", "LCM XOTA.CMFB FEEDCM 1e12",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *_conditions(temp, vdd),
             "ac dec 10 1 10",
             "let gain = mag((v(outp) - v(outn)) / (v(inn) - v(inp)))",
             f"wrdata {data.name} gain", ".endc", ".end", ""]
    sim.run("\n".join(text), folder, cell, 5)
    table = read_table(data)
    if "gain" not in table or table["gain"][0] <= 1:
        raise sim.SimulationError(f"{data}: no DC gain above 1")
    return float(table["gain"][0])


def _quantiser(header, netlist, title, inputs, x1, x2):
    """Deck lines of the summer loaded by the clocked comparator, with u, x1 and x2 per cycle."""
    text = _head(header, netlist, title) + _supply()
    text += ["* REFERENCE LEVEL", *_level("VCM", "VCM", INPUT_CM, "1k")]
    text += _phases(["P1EB", "P1A", "P1U", "P1UB", "P1AB", "P2"])
    text += ["* INPUT", *inputs, "CUP UP 0 1p", "CUN UN 0 1p",
             "* INTEGRATOR OUTPUTS", *_pair("X1", "X1P", "X1N", OUTPUT_CM, x1, INPUT_CHANGE, "1k"),
             *_pair("X2", "X2P", "X2N", OUTPUT_CM, x2, INPUT_CHANGE, "1k"),
             "* DEVICE UNDER TEST",
             "XSUM VDD 0 UP UN X1P X1N X2P X2N CP CN P1A P1EB P1U P1UB P2 VCM summer",
             "XCMP VDD 0 CP CN P1AB P2 D DB comparator",
             "* DECISION LOADS", "* the BIT driver and the DAC gating of the top, as gate capacitance",
             "CD D 0 10f", "CDB DB 0 10f"]
    return text


def summer(header, netlist, folder, temp=None, vdd=None):
    """c1, c2 and summer_gain of the summer loaded by the comparator, from the comparator input at
    the end of P1A with u, then x1, then x2 stepped alone to plus and minus a known difference."""
    order = ["u", "x1", "x2"]
    values = {name: [0.0] for name in order}
    for name in order:
        for sign in (1, -1):
            for other in order:
                values[other].append(sign * SUMMER_STEPS[name] if other == name else 0.0)
    count = len(values["u"])
    inputs = _pair("U", "UP", "UN", INPUT_CM, values["u"], INPUT_CHANGE, "1k")
    text = _quantiser(header, netlist, "summer weights", inputs, values["x1"], values["x2"])
    stop = START + count * PERIOD
    time_, difference = _transient(text, folder, "summer", stop, ("cp", "cn"), temp, vdd)
    held = held_values(time_, difference, 0, count, phase=(HALF - 3e-9) / PERIOD)
    weight = {}
    for number, name in enumerate(order):
        plus, minus = held[1 + 2 * number], held[2 + 2 * number]
        weight[name] = (plus - minus) / (2 * SUMMER_STEPS[name])
    if weight["u"] <= 0:
        raise ValueError(f"summer: the comparator input does not follow u ({weight['u']:.4g})")
    return {"summer_gain": float(weight["u"]), "c1": float(weight["x1"] / weight["u"]), "c2": float(weight["x2"] / weight["u"])}


def comparator_offset(header, netlist, folder, temp=None, vdd=None):
    """Offset (V) at the comparator input of the summer and the clocked comparator, from a bisection
    on u in one ngspice run, so that a mismatch sample stays the same throughout."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = [".param ucomp=0", f"VUP UPS 0 PWL(0 0 {RAMP:.6e} {{{INPUT_CM}+ucomp/2}})",
              f"VUN UNS 0 PWL(0 0 {RAMP:.6e} {{{INPUT_CM}-ucomp/2}})", "RUP UPS UP 1k", "RUN UNS UN 1k"]
    text = _quantiser(header, netlist, "comparator offset", inputs, [0.0, 0.0], [0.0, 0.0])
    read_at = START + PERIOD + HALF - 3e-9
    decide_at = START + PERIOD + DECISION_AT
    stop = decide_at + 5e-9
    trial = [f"alterparam ucomp = $middle", "reset", *([f"option temp={temp:g}"] if temp is not None else []),
             f"tran 10n {stop:.6e} 0 {MAX_STEP}",
             f"meas tran plus find v(cp) at={read_at:.6e}", f"meas tran minus find v(cn) at={read_at:.6e}",
             "let comparator_input = plus - minus",
             f"meas tran level find v(xcmp.decision) at={decide_at:.6e}",
             f"meas tran supply find v(vdd) at={decide_at:.6e}",
             'echo "decision = $middle $&comparator_input $&level $&supply"']
    control = [".control", "set num_threads=1", "set numdgt=12", *_conditions(None, vdd),
               "save cp cn xcmp.decision vdd"]
    for end in (-FULL_SCALE, FULL_SCALE):
        control += [f"set middle = {end:g}", *trial, "destroy all"]
    control += [f"set low = {-FULL_SCALE:g}", f"set high = {FULL_SCALE:g}", f"repeat {BISECTIONS}",
                "let middle = ($low + $high) / 2", 'set middle = "$&middle"', *trial,
                "if level > supply / 2", 'set high = "$middle"', "else", 'set low = "$middle"', "end",
                "destroy all", "end", ".endc", ".end", ""]
    log = sim.run("\n".join(text + control), folder, "comparator", 10, fallback=offset.fallback(OPTIONS))
    return threshold(read_decisions(log))


def ota_noise(header, netlist, folder, cell, temp=None, vdd=None):
    """.noise estimates of an OTA schematic (ota1 or ota2) in its integrating phase, referred to its
    integrator's input: the thermal part in V rms a cycle and the 1/f coefficient in V^2.

    The charge that Cs and the other top-plate capacitance Cp leave on Ci when P2 ends is short by
    (Cs + Cp) v, where v is the summing node's noise, so the output errs by (Cs + Cp) v / Ci, which is
    referred to the input through a = Cs / Ci as (Cs + Cp) / Cs times v. The thermal v is the summing
    node's noise from the OTA's thermal sources, integrated over frequency in the closed loop of P2.
    The flicker v is the OTA's input-referred 1/f density with its inputs on 1 F, as
    tools/ota1_noise.py holds them, fitted between 30 Hz and 1 kHz. On 1 F the gate-leakage shot noise
    of the input pair adds nothing, where an open summing node would turn it into a 1/f^2 rise."""
    feedback, sampling, input_capacitor = _loads(header, netlist, cell)
    referral = sampling / input_capacitor
    devices = _mos_devices(netlist, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    common = [*_ota(cell), "VVCMI VCMI 0 0.35",
              "EFBP FEEDP VCMI OUTN VOCM 1", "EFBN FEEDN VCMI OUTP VOCM 1",
              "ECMP CMHALF VBP OUTP VOCM 0.5", "ECMN FEEDCM CMHALF OUTN VOCM 0.5", "LCM XOTA.CMFB FEEDCM 1e12"]
    options = ".options method=gear reltol=1e-4 rshunt=1e12"

    # INPUT-REFERRED FLICKER
    text = _head(header, netlist, f"{cell} input-referred noise in P2", options) + common
    text += ["VNOISE INP BASEP DC 0 AC 1", "CBP BASEP 0 1", "CBN INN 0 1", "LFBP BASEP FEEDP 1e12", "LFBN INN FEEDN 1e12",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *_conditions(temp, vdd),
             "noise v(outp,outn) vnoise dec 20 1 100k 1", "setplot noise1",
             "wrdata flicker.txt inoise_spectrum", ".endc", ".end", ""]
    (folder / "flicker.txt").unlink(missing_ok=True)
    sim.run("\n".join(text), folder, "flicker", 5)
    table = read_table(folder / "flicker.txt")
    _, coefficient = flicker_fit(table["frequency"], table["inoise_spectrum"])

    # CLOSED-LOOP THERMAL
    # The summing nodes float above 1 Hz, so the 1e12 H paths only set the operating point
    vectors = [f"onoise_n.xota.{name}.n{kind}_{source}" for name, kind in devices for source in THERMAL_SOURCES]
    text = _head(header, netlist, f"{cell} thermal noise on the summing node in P2", options) + common
    text += [f"CIP SUMP OUTN {feedback:.6e}", f"CIN SUMN OUTP {feedback:.6e}",
             f"CSP SUMP VCMI {sampling:.6e}", f"CSN SUMN VCMI {sampling:.6e}",
             f"CWP OUTP 0 {WIRE_LOAD:g}", f"CWN OUTN 0 {WIRE_LOAD:g}",
             "VIP INP SUMP 0", "VIN INN SUMN 0", "LFBP SUMP FEEDP 1e12", "LFBN SUMN FEEDN 1e12",
             "* the noise command's input source, which drives nothing", "VNOISE NOISE 0 DC 0 AC 1", "RNOISE NOISE 0 1k",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *_conditions(temp, vdd),
             f"noise v(sump,sumn) vnoise dec 20 {NOISE_SPAN[0]:g} {NOISE_SPAN[1]:g} 1", "setplot noise1",
             "let thermal = sqrt(" + " + ".join(f"{vector}^2" for vector in vectors) + ")",
             "wrdata thermal.txt thermal", ".endc", ".end", ""]
    (folder / "thermal.txt").unlink(missing_ok=True)
    sim.run("\n".join(text), folder, "thermal", 5)
    table = read_table(folder / "thermal.txt")
    thermal = referral * math.sqrt(integrated(table["frequency"], table["thermal"]))
    return {"thermal": thermal, "flicker": referral ** 2 * coefficient}


def _mos_devices(netlist, cell):
    """(instance, model) of every MOS device of a subcircuit, lower case, as .noise names them."""
    cells = _subcircuits(Path(netlist).read_text())
    if cell not in cells:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    found = [(words[0].lower(), words[5].lower()) for words in cells[cell]
             if len(words) > 5 and words[0][0] in "xX" and re.fullmatch(r"sg13_lv_[np]mos", words[5], re.I)]
    if not found:
        raise ValueError(f"{netlist}: {cell} holds no sg13_lv devices")
    return found


# ALL AT ONE CORNER

def measure(header, netlist, folder):
    """Every parameter of model.Parameters at the header's corner, from the transistor benches above
    run one after another, each in a folder of its own. offset1 is 0 and the trim step the model's
    default, for the callers to fill; the noise terms are .noise and kT/C estimates."""
    folder = Path(folder)
    timings = {}

    def timed(name, function, *arguments):
        began = time.monotonic()
        value = function(header, netlist, folder / name, *arguments)
        timings[name] = time.monotonic() - began
        print(f"parameters: {name} took {timings[name]:.0f} s", file=sys.stderr)
        return value

    first = timed("integrator1", integrator1)
    second = timed("integrator2", integrator2)
    gain1 = timed("ota1", ota_gain, "ota1")
    gain2 = timed("ota2", ota_gain, "ota2")
    weights = timed("summer", summer)
    comparator = timed("comparator", comparator_offset)
    noise1 = timed("noise1", ota_noise, "ota1")
    noise2 = timed("noise2", ota_noise, "ota2")
    sampled1, sampled2 = sampled_noise(header, netlist)
    return {**first, "a2": second, "gain1": gain1, "gain2": gain2, **weights,
            "offset1": 0.0, "comparator_offset": comparator, "trim_step": model.Parameters().trim_step,
            "noise1": math.hypot(sampled1, noise1["thermal"]), "flicker1": noise1["flicker"],
            "noise2": math.hypot(sampled2, noise2["thermal"]), "flicker2": noise2["flicker"]}

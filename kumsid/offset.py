import re
import sys
from pathlib import Path

import numpy as np

from . import estimators, sim, trim

A1 = 1 / 3
PATTERN = 4
GROUPS = 3

# Cycles from the ramp to the first reading. The drift of x1 carried a start-up part that fell by a
# quarter every two cycles and was still 0.1 mV a cycle after 16 cycles at tt.
SETTLE = 20

# Supply, references, input and bias ramp from zero, then the clock starts. A DC operating point of
# this deck failed for a third of the mismatch seeds (rppd voltages beyond their range during Newton).
RAMP = 2e-6
START = 2.5e-6
BIAS = "VBP VBN VCP VCN"


# Bench phases, as offsets from the rising clock edge: (line, rises, falls), each through 500 Ohm with
# 1 ns edges. They follow the clock generator at tt (clockgen bench): P1 lags P1A by 15 ns, P2 rises
# 50 ns after P1A falls and P2D lags P2 by 15 ns.
PHASES = [("P1A", 19e-9, 0.5 * sim.PERIOD + 1e-9), ("P1", 34e-9, 0.5 * sim.PERIOD + 16e-9),
          ("P1S", 35e-9, 0.5 * sim.PERIOD + 17e-9),
          ("P2", 0.5 * sim.PERIOD + 51e-9, 1e-9), ("P2D", 0.5 * sim.PERIOD + 66e-9, 16e-9)]


def bench_phases():
    """P1, P1A, P1S, P2 and P2D with their complements from pulse sources, and P1T held low.

    Each phase swings to the supply as it is, through the ramp too."""
    lines = ["* PHASES"]
    for line, rises, falls in PHASES:
        width = (falls - rises) % sim.PERIOD - 1e-9
        for name, low, high in [(line, 0, 1), (line + "B", 1, 0)]:
            lines += [f"V{name} {name}U 0 PULSE({low} {high} {START + rises:.6e} 1n 1n {width:.6e} {sim.PERIOD:.6e})",
                      f"B{name} {name}S 0 V = v(VDD) * v({name}U)", f"R{name} {name}S {name} 500"]
    lines += ["VP1T P1T 0 0"]
    return lines


def circuit(clocks=True):
    """Integrator 1 with its samplers, trim DAC, clocks (or bench phases) and bias.

    The blocks come in the order of the macro's netlist, which sets the mismatch draw of a seed.

    x2 is held at the output common mode, so the g path adds no charge, and the next stage is
    represented by its capacitance (Cs2 and the summer branch) on each output."""
    return [
        *([] if clocks else bench_phases()),
        "XSP VDD 0 INP BP P1S P1SB VCM sampler",
        "XSN VDD 0 INN BN P1S P1SB VCM sampler",
        f"XI1 VDD 0 BP BN X1P X1N VT VM VOCM VOCM D DB P1 P1B P1A P2 P2B P2D P1T VCMI VCM VREFP VREFN VOCM {BIAS} integrator1",
        "XTRIM VDD 0 VREFP VREFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VT VM VCMI VOCM VCM trim_dac",
        f"XBIAS VDD 0 IBIAS {BIAS} bias",
        *(["XCLK VDD 0 CLK TEST P1 P1B P1A P1AB P2 P2B P2D P2DB P1S P1SB P1T P1U P1UB P1EB clockgen"] if clocks else []),
        "* NEXT STAGE",
        "XLP X1P 0 cap_cmim w=15.7u l=15.7u",
        "XLN X1N 0 cap_cmim w=15.7u l=15.7u",
    ]


# Readings with bench phases: reltol 1e-3 moved an untrimmed offset by under 10 uV against 1e-4 and
# ran 1.6 times faster
BENCH_OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e12"

# Largest time step of a reading. 50 ns ran 20% faster and moved one offset at tt by 1 uV, but it
# raised the step between codes 15 and 16 read by the integrator by up to 8 uV in 4 of 16 seeds
# at ff_hot, to 0.8002 mV in one, against 0.8 mV.
MAX_STEP = "20n"

# Largest time step of a transient whose readings are compared with a limit one by one, not
# differenced against each other to microvolts: at ss_cold and seed 1 the offsets read at 27 C and
# 1.08 V and at 85 C and 1.32 V moved by 4 and 2 uV against 20 ns, and each transient ran 25 to 32%
# faster.
COARSE_STEP = "50n"


def max_step(condition, coarse=()):
    """The largest time step of the transient at `condition` (temp, vdd): COARSE_STEP where it is
    listed in `coarse`, else MAX_STEP."""
    return COARSE_STEP if tuple(condition) in {tuple(entry) for entry in coarse} else MAX_STEP

# Later tries after a stop, tighter each time, skipping the options a run started with. The stops
# ("timestep too small" at vrefp, a few ns after P1 rises) came in 5 of 15 trim runs of a CI run.
# They hang on the exact step history: a transient that stopped at the same instant each time it ran
# went through at reltol 9e-4. So the first tries after one are the run's own options with reltol
# nudged, at about the same speed, and only the transients that stopped run again.
FALLBACK = (".options method=gear reltol=1e-4 rshunt=1e12", ".options method=gear reltol=1e-5 rshunt=1e12")


NUDGES = (0.9, 0.8, 1.1, 0.7)


def fallback(first):
    """The tries after a stop for a run whose options line is `first`: its own reltol nudged by each
    of NUDGES, then the lines of FALLBACK that differ from it."""
    found = re.search(r"reltol=([0-9.eE+-]+)", first)
    tries = [first.replace(found.group(0), f"reltol={factor * float(found.group(1)):.3g}") for factor in NUDGES] if found else []
    return tuple(tries + [line for line in FALLBACK if line != first])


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
        f"VD DU 0 PULSE(1 0 {edge:.6e} 2n 2n {width:.6e} {pattern * period:.6e})",
        "BD DS 0 V = v(VDD) * v(DU)",
        "RD DS D 500",
        f"VDB DBU 0 PULSE(0 1 {edge:.6e} 2n 2n {width:.6e} {pattern * period:.6e})",
        "BDB DBS 0 V = v(VDD) * v(DBU)",
        "RDB DBS DB 500",
    ]


def preamble(header, netlist, title, vin_fs=0.0, test=0, trim_sources=True, pattern=PATTERN, clocks=True):
    return [
        f"* {title}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".options method=gear reltol=1e-4 rshunt=1e12",
        sim.sources(vin_fs, 16, test=test, clock_delay=START, trim_sources=trim_sources, ramp=RAMP),
        *dac_pattern(pattern),
        *circuit(clocks),
    ]


def x1_instants(first, count, pattern=PATTERN):
    """The middle of P1 once a pattern from `first`, where x1 holds at the same point of the pattern."""
    return START + (first + pattern * np.arange(count) + 0.25) * sim.PERIOD


def drift(time, x1, first, groups, pattern=PATTERN):
    instants = x1_instants(first, groups + 1, pattern)
    return estimators.offset_from_drift(sim.at_times(time, x1, instants), A1, pattern)


def windows(points, first=SETTLE, pattern=PATTERN):
    """Cycle at which each window of one transient starts, for points in the order given.

    A point (temp, vdd, code) is an offset reading of pattern * GROUPS cycles, as is one with a fourth
    entry that tells repeated readings apart, and a point (temp, vdd, code, "probe") is one cycle, at
    the end of which the probes are read. A window starts at once
    after the one before, since a new code acts from the cycle in which it is set."""
    starts, cycle = [], first
    for point in points:
        starts.append(cycle)
        cycle += _length(point, pattern)
    return starts, cycle


def _probe(point):
    return len(point) > 3 and point[3] == "probe"


def _length(point, pattern):
    return 1 if _probe(point) else pattern * GROUPS


def readings(points, **settings):
    """{point: value} for each point, as readings_with_options gives them."""
    return readings_with_options(points, **settings)[0]


def readings_with_options(points, name="offset", vin_fs=0.0, test=0, minutes=30, probes=(), clocks=True,
                          pattern=PATTERN, options=None, coarse=()):
    """{point: value} for each point: the input-referred offset in volts for a reading (temp, vdd,
    code), and the list of probe values for a probe point (temp, vdd, code, "probe"); and
    {point: the options line that its transient reached its stop with}.

    The points of one temperature and supply run one after another in one transient from the ramp,
    the code stepping between windows in the middle of P1. A step of the supply inside a transient
    left x1 drifting by 0.5 to 1 mV (input-referred) for many cycles, so each supply has its own.
    Every transient runs in one ngspice run through alterparam and reset, so that a mismatch sample
    is drawn once for every reading. Probes are read at the end of P2, 0.72 of a cycle after their
    code is set, when both trim capacitors have had a whole phase on the tree's output. The
    transients of the conditions in `coarse` take the larger time step (max_step)."""
    header, netlist, folder = sim.environment()
    conditions = list(dict.fromkeys(point[:2] for point in points))
    groups = [[point for point in points if point[:2] == condition] for condition in conditions]
    length = max(len(group) for group in groups)

    # One PWL shape for every transient: the TRIM levels and the edges are parameters
    text = preamble(header, netlist, "integrator 1 offset readings", vin_fs, test, trim_sources=False,
                    pattern=pattern, clocks=clocks)
    text = "\n".join(text).splitlines()
    if options:
        text = [options if line.startswith(".options") else line for line in text]
    for bit in range(5):
        text += [f"VTRIM{bit} TRIMS{bit} 0 PWL({_shape(f'bit{bit}_', length)})", f"RTRIM{bit} TRIMS{bit} TRIM{bit} 500"]
    plans, values = [], []
    for group in groups:
        starts, end = windows(group, pattern=pattern)
        edges = [START + (cycle + 0.25) * sim.PERIOD for cycle in starts]
        stop = START + (end + 0.5) * sim.PERIOD
        edges += [stop + 1e-6 * (k + 1) for k in range(length - len(group))]
        padded = group + [group[-1]] * (length - len(group))
        setting = {f"edge{k}": edge for k, edge in enumerate(edges)}
        for bit in range(5):
            setting.update({f"bit{bit}_{k}": sim.code_bits(point[2])[bit] * point[1] for k, point in enumerate(padded)})
        setting["vdd"] = group[0][1]
        values.append((group[0][0], setting, stop))
        plans.append((group, starts, f"x1_{group[0][0]:g}C_{group[0][1]:g}V".replace(".", "p")))
    text += [f".param {key}={value:.9g}" for key, value in values[0][1].items() if key != "vdd"]
    listed = " ".join(["v(x1p)-v(x1n)", *probes])
    blocks = []
    for (temp, setting, stop), (_, _, stem) in zip(values, plans):
        blocks.append([f"alterparam {key}={value:.9g}" for key, value in setting.items()]
                      + ["reset", f"option temp={temp}", f"tran 10n {stop:.6e} 0 {max_step((temp, setting['vdd']), coarse)}",
                         f"wrdata {stem}.txt {listed}", "destroy all"])
    first = next(line for line in text if line.startswith(".options"))
    files = [Path(folder) / f"{stem}.txt" for _, _, stem in plans]
    stops = [stop for _, _, stop in values]
    used = run_transients(text, blocks, files, stops, folder, name, minutes, [first, *fallback(first)], len(probes))

    found, lines = {}, {}
    for (group, starts, stem), line in zip(plans, used):
        time, columns = sim.read_columns(Path(folder) / f"{stem}.txt", 1 + len(probes))
        for point, start in zip(group, starts):
            lines[point] = line
            if _probe(point):
                instant = [START + (start + 0.97) * sim.PERIOD]
                found[point] = [float(sim.at_times(time, column, instant)[0]) for column in columns[1:]]
            else:
                found[point] = drift(time, columns[0], start, GROUPS, pattern)
    return found, lines


def middle_code(name="offset_27C"):
    """Untrimmed offset, trim step and nearest code at 27 C and 1.2 V.

    Read with bench phases, as the trim bench reads, in a quarter of the time that the clock
    generator takes; its timing moves the offset by 0.1 to 0.2 mV, a quarter of a trim step at most.
    The order 15, 16, 16, 15 cancels the start-up drift from the step, which two readings left in."""
    middle = [(27, 1.2, 15), (27, 1.2, 16), (27, 1.2, 16, "again"), (27, 1.2, 15, "again")]
    found = readings(middle, name=name, clocks=False, pattern=2, options=BENCH_OPTIONS)
    low = (found[(27, 1.2, 15)] + found[(27, 1.2, 15, "again")]) / 2
    high = (found[(27, 1.2, 16)] + found[(27, 1.2, 16, "again")]) / 2
    untrimmed, step = (low + high) / 2, high - low
    return untrimmed, step, trim.nearest_code(untrimmed, step)


def alike(reads, options, rounds=3):
    """{name: value} of readings whose differences are taken, all read at one options line.

    `reads` maps a name to a function of (name, options line) that returns a reading's value and the
    options line that it went through with. A reading that stopped and went through only at a nudged
    reltol differs from the others by the solver's error as well (27 uV of test-mode shift at ff_hot
    between reltol 1e-3 and 9e-4, against a 0.1 mV limit), so the others are read again at its line."""
    values, used = {}, {}
    for round_ in range(rounds):
        for name, read in reads.items():
            if used.get(name) != options:
                values[name], used[name] = read(name if round_ == 0 else f"{name}_round{round_}", options)
        if len(set(used.values())) == 1:
            return values
        options = next(line for line in used.values() if line != options)
    raise sim.SimulationError(f"{', '.join(reads)}: no options line that every reading went through with in {rounds} rounds")


def run_transients(circuit, blocks, files, stops, folder, name, minutes, tries, probes=0):
    """Run the transients of one deck, each a block of control lines that writes one of `files`
    and should reach its stop in `stops`; those that stop short run again, on their own, with the
    next options line of `tries`. Returns the options line that each transient went through with.

    A run that stops leaves NaN in the OSDI models' state, so ngspice cannot go on by itself, and
    at ss_cold two or three of the five transients of one trim run stopped in each of four tries.
    The mismatch sample is drawn from the deck's text and seed, so a transient run again alone
    reads the same circuit: one that ran alone and one that ran after another transient gave the
    same values to the last digit (seed 8 at ss_cold)."""
    waiting = list(range(len(blocks)))
    used = [None] * len(blocks)
    for attempt, options in enumerate(tries):
        for k in waiting:
            files[k].unlink(missing_ok=True)
        text = [options if line.startswith(".options") else line for line in circuit]
        text += [".control", "set wr_singlescale", *[line for k in waiting for line in blocks[k]], ".endc", ".end", ""]
        label = f"{name}_again{attempt}" if attempt else name
        try:
            sim._run_once("\n".join(text), folder, label, minutes, stops=True)
        except sim.SimulationError as error:
            if not any(cause in str(error).lower() for cause in sim.RETRIED):
                raise
        for k in waiting:
            if _reached(files[k], stops[k], probes):
                used[k] = options
        waiting = [k for k in waiting if used[k] is None]
        if not waiting:
            return used
        if attempt + 1 < len(tries):
            # The message must not repeat ngspice's words, which signoff reads as a failed run.
            print(f"{name}: {len(waiting)} transients stopped short, so they run again with '{tries[attempt + 1]}'",
                  file=sys.stderr)
    raise sim.SimulationError(f"{name}: {len(waiting)} transients stopped short in all {len(tries)} tries")


def _reached(path, stop, probes):
    try:
        time, _ = sim.read_columns(path, 1 + probes)
    except sim.SimulationError:
        return False
    # the deck gives the stop time to seven digits
    return time[-1] >= stop * (1 - 1e-6)


def _shape(name, length):
    """PWL points that hold {name0} and step to {name1} and so on at {edge1} onwards."""
    points = [f"0 {{{name}0}}"]
    for k in range(1, length):
        points.append(f"{{edge{k}}} {{{name}{k - 1}}} {{edge{k}+2n}} {{{name}{k}}}")
    return " ".join(points)


def sweep_order():
    """Every code once, alternating between the ends so that x1 drifts back after each pair."""
    order = []
    for low in range(16):
        order += [low, 31 - low]
    return order

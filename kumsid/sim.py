import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

PERIOD = 1 / 256e3
FULL_SCALE = 0.6

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"unable to open|undefined parameter|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def environment():
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])


# Segments after the first run at ngspice's default chgtol. At that tolerance alone the capture latches
# flipped inside single long steps, about one decision in eight at tt, wherever a slow ramp in the clock
# generator tipped its inverter in the middle of a step. Each such segment therefore gets solver
# breakpoints ahead of every clock event that the first segment measured, which keeps the step short
# through the event. chgtol = 1e-17 C everywhere held every latch as well, at over twice the run time.
# reltol 2e-3 with trtol 10 took 26% less time on an 8-cycle segment at tt with the same decisions,
# but over a whole run it lost decisions of 8 to 64 mV in 7 of 36 segments, and the reruns took back
# the time saved. A stop ("timestep too small") hangs on the exact step history, so the tries after one
# are the same step control with reltol nudged tighter, which costs little, before the tight chgtol
# (about twice the time) and backward Euler (four to seven times). With only two nudges, segments at
# ss_cold reached backward Euler, and one first segment took 202 s there against 45 s at a nudged
# reltol.
# The stops come from the OSDI models: a Newton iterate far off (10^8 V on comparator and clock
# generator nodes) gives NaN in PSP, and since an OSDI device is evaluated at the last iterate, not at
# a prediction from the accepted points, every retry at a smaller step starts from the NaN.
TIGHT_OPTIONS = [".options method=gear reltol=1e-3 chgtol=1e-17 rshunt=1e12",
                 ".options method=gear reltol=9e-4 chgtol=1e-17 rshunt=1e12",
                 ".options method=gear reltol=8e-4 chgtol=1e-17 rshunt=1e12",
                 ".options method=gear maxord=1 reltol=1e-3 chgtol=1e-17 rshunt=1e12"]
OPTIONS = [".options method=gear reltol=1e-3 rshunt=1e12",
           ".options method=gear reltol=9e-4 rshunt=1e12",
           ".options method=gear reltol=8e-4 rshunt=1e12",
           ".options method=gear reltol=9.5e-4 rshunt=1e12",
           ".options method=gear reltol=8.5e-4 rshunt=1e12",
           ".options method=gear reltol=7e-4 rshunt=1e12",
           *TIGHT_OPTIONS]

# The first segment knows no event times yet, so it runs at the tight chgtol throughout.
FIRST_OPTIONS = TIGHT_OPTIONS

# Segments end 0.9 of a period after a rising clock edge, where CLK is low and both integrators have
# settled long before.
RESTART_PHASE = 0.9
SEGMENT = 8
LEAD_IN = 2

# Breakpoints come this long before each event's mid-supply crossing on its phase line, where the
# slow ramp inside the clock generator starts to tip the next inverter. Events this close after a
# clock source edge need none, since the source's own breakpoints already shorten the step there.
BREAK_LEADS = (8e-9, 3e-9)
SOURCE_EDGE_SHADOW = 6e-9
EVENT_DRIFT = 2e-9

# A comparator decision is a difference of a millivolt or less between two outputs that fall by a
# volt together, and the truncation test, which weighs each node against its own charge, let the
# StrongARM reverse inside one 190 ps step. A behavioural copy of each listed difference on its own
# capacitor holds the step to a fraction of the regeneration time while the difference grows; the
# capacitor's charge floor (chgtol over 100 pF) is 0.1 mV.
PACER_FARADS = 100e-12

# Phase lines and comparator outputs of the macro as the whole-circuit benches instantiate it (XDUT)
PHASE_LINES = ["v(xdut.p1a)", "v(xdut.p1)", "v(xdut.p2)", "v(xdut.p2d)"]
DECISION_PACERS = [("xdut.xcmp.out_n", "xdut.xcmp.out_p")]

BARE_ERROR = re.compile(r"^\s*Error:\s*$", re.M)
OPERATING_POINT = "no operating point"
RETRIED = ("timestep too small", OPERATING_POINT)

STOP = re.compile(r"^.*(timestep too small|simulation\(s\) aborted|incomplete or empty netlist|no simulations run).*$", re.I | re.M)


def run(deck_text, folder, name, minutes=30, fallback=()):
    """Run one deck in batch mode; any error line or a non-zero exit raises SimulationError.

    A run that stops with 'timestep too small', or whose operating point fails, is run again with each
    .options line of `fallback` in turn in place of the deck's own, and the log says so."""
    options = re.search(r"(?m)^\.options .*$", deck_text)
    for attempt, line in enumerate([None, *fallback]):
        text = deck_text if line is None else deck_text.replace(options.group(0), line)
        try:
            return _run_once(text, folder, f"{name}_again{attempt}" if attempt else name, minutes)
        except SimulationError as error:
            if attempt == len(fallback) or not options or not any(cause in str(error).lower() for cause in RETRIED):
                raise
            # The message must not repeat ngspice's words, which signoff reads as a failed run.
            print(f"{name}: the run stopped, so it runs again with '{fallback[attempt]}'",
                  file=sys.stderr)


def transient(make_circuit, folder, name, stop, vectors, first_edge, settled, minutes=45, segment=SEGMENT,
              tries=None, events=(), lead_in=LEAD_IN, pacers=(), check=None, absolute=False):
    """A long transient of the whole circuit, run in segments of `segment` clock cycles.

    With the OSDI models a 'timestep too small' stop leaves NaN in the solution, and every smaller step
    then fails as well, so ngspice cannot recover by itself. Each segment is a run of its own that
    ends by writing every node voltage (wrnodev); the next one holds every node there with .ic, finds
    its operating point and goes on with the clock in the same phase. A segment that stops is run
    again from its start with the next options. make_circuit(options, clock_delay, restart) writes
    the deck without its control part; a restart has DC sources. With `absolute`, make_circuit takes
    a fourth argument, the absolute time at which the deck's time starts, for a source that must go
    on across segments (a tone).

    `events` names the phase lines whose mid-supply crossings mark the clock events. The first
    segment, `lead_in` cycles after `settled`, runs at the tight options and measures them; every
    later segment runs at the default tolerance with breakpoints ahead of each event. Without
    `events` every segment runs at the tight options. Each pair of nodes in `pacers` gets a pacer
    (pacer_source). `check(time, vectors)`, given the absolute time and the returned vectors of a
    segment that ran at the default tolerance, with the last period of the segment before, counts
    the decisions there that the solver may have lost; a segment with any runs again from its start
    at the tight options, and what it then gives is kept.
    Returns the time and the vectors, joined."""
    folder = Path(folder).resolve()
    saved = list(vectors) + [vector for vector in events if vector not in vectors]
    instants = [first_edge + (k + RESTART_PHASE) * PERIOD for k in range(int((stop - first_edge) / PERIOD) + 1)]
    instants = [t for t in instants if settled < t < stop - 0.5 * PERIOD]
    first = lead_in if events else segment
    ends = instants[first - 1::segment] + [stop]
    begin, held, offsets = 0.0, None, None
    times, columns = [], []
    for number, end in enumerate(ends):
        choices = OPTIONS if offsets is not None else FIRST_OPTIONS
        # each options line once: the same deck at the same options stops at the same instant
        count = tries or len(choices)
        attempt, rerun = -1, ""
        while attempt < count - 1:
            attempt += 1
            label = f"{name}_{number}_{attempt}{rerun}" if number or attempt or rerun else name
            options = choices[attempt % len(choices)]
            started = (begin,) if absolute else ()
            if held is None:
                circuit = make_circuit(options, first_edge, False, *started) + pacer_source(pacers)
                edge = first_edge
            else:
                edge = first_edge + np.ceil((begin - first_edge) / PERIOD) * PERIOD
                circuit = make_circuit(options, edge - begin, True, *started) + pacer_source(pacers)
                if offsets is not None:
                    circuit += breakpoint_source(offsets, edge - begin, end - begin)
                circuit += "\n".join(held) + "\n"
            state = folder / f"{label}.ic"
            state.unlink(missing_ok=True)
            text = circuit + _control(end - begin, saved, f"{label}.txt", state.name)
            log = _run_once(text, folder, label, minutes, stops=True)
            time, values = read_columns(folder / f"{label}.txt", len(saved))
            if time[-1] >= end - begin - 1e-12:
                if check is None or choices is FIRST_OPTIONS:
                    break
                # The decision of the last cycle before a restart is read in this segment, so the
                # check takes the last period of the segment before as well: a latch flipped by
                # the restart was seen there (ss_cold, -0.3 of full scale, -51 mV at the comparator).
                record, now = list(values[:len(vectors)]), time + begin
                if times:
                    tail = times[-1] >= times[-1][-1] - 1.2 * PERIOD
                    now = np.concatenate([times[-1][tail], now])
                    record = [np.concatenate([piece[tail], vector]) for piece, vector in zip(columns[-1], record)]
                lost = check(now, record)
                if not lost:
                    break
                # The message must not repeat ngspice's words, which signoff reads as a failed run.
                print(f"{name}: segment {number} lost {lost} decisions at the default tolerance, so it runs "
                      f"again from {begin:.4e} s with '{FIRST_OPTIONS[0]}'", file=sys.stderr)
                choices, attempt, count, rerun = FIRST_OPTIONS, -1, tries or len(FIRST_OPTIONS), "_tight"
                continue
            if not STOP.search(log):
                raise SimulationError(f"{label}: the transient ended at {time[-1] + begin:.4e} s without a reason")
            # The message must not repeat ngspice's words, which signoff reads as a failed run.
            print(f"{name}: segment {number} stopped at {time[-1] + begin:.4e} s; it runs again from "
                  f"{begin:.4e} s with '{choices[(attempt + 1) % len(choices)]}'", file=sys.stderr)
        else:
            raise SimulationError(f"{name}: segment {number} stopped in all {count} tries")
        last = number == len(ends) - 1
        if events and not last:
            found = clock_events(time, [values[saved.index(vector)] for vector in events], edge - begin)
            if offsets is not None:
                _check_drift(name, number, offsets, found)
            offsets = found
        keep = time <= time[-1] if last else time < time[-1]
        times.append(time[keep] + begin)
        columns.append([vector[keep] for vector in values[:len(vectors)]])
        if not last:
            held = _read_state(state)[1]
            begin = end
    return np.concatenate(times), [np.concatenate([piece[k] for piece in columns]) for k in range(len(vectors))]


# CLOCK EVENTS

def crossings(time, value, level, rising=True):
    """Instants at which `value` passes `level` going up (or down), interpolated between points."""
    before, after = value[:-1] - level, value[1:] - level
    found = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    return time[found] + (time[found + 1] - time[found]) * before[found] / (before[found] - after[found])


def clock_events(time, lines, edge):
    """Offsets from the rising clock edge of every mid-supply crossing of the phase `lines` in the last
    whole cycle of a segment whose first rising edge is at `edge`. Crossings within SOURCE_EDGE_SHADOW
    after either source edge are left out."""
    cycles = int(np.floor((time[-1] - edge) / PERIOD - RESTART_PHASE + 1e-6))
    if cycles < 0:
        raise SimulationError("the segment holds no whole clock cycle to time its events on")
    start = edge + cycles * PERIOD
    window = (time >= start - 0.05 * PERIOD) & (time <= start + RESTART_PHASE * PERIOD)
    found = []
    for line in lines:
        low, high = line[window].min(), line[window].max()
        if high - low < 0.5 * high:
            raise SimulationError("a phase line does not switch within the last cycle of the segment")
        for rising in (True, False):
            found += list(crossings(time[window], line[window], (low + high) / 2, rising) - start)
    offsets = np.sort(np.array(found))
    shadow = (((offsets % (PERIOD / 2)) < SOURCE_EDGE_SHADOW) & (offsets > -1e-9))
    return offsets[~shadow]


def breakpoint_source(offsets, edge, stop, leads=BREAK_LEADS):
    """A source on its own node whose PWL corners put solver breakpoints `leads` ahead of each clock
    event, in every cycle of a run whose first rising edge is at `edge`."""
    instants = sorted({round(edge + k * PERIOD + offset - lead, 12)
                       for k in range(-1, int(stop / PERIOD) + 2) for offset in offsets for lead in leads})
    instants = [t for t in instants if 1e-9 < t < stop - 1e-9]
    kept = []
    for t in instants:
        if not kept or t - kept[-1] > 0.5e-9:
            kept.append(t)
    corners = " ".join(f"{t:.9e} {k % 2}m" for k, t in enumerate(kept))
    return "\n".join(["* SOLVER BREAKPOINTS", f"Vbreaks breaks 0 PWL(0 0 {corners})", "Rbreaks breaks 0 1meg", ""])


def pacer_source(pairs):
    """A behavioural source copying each node difference onto its own capacitor, which loads nothing."""
    if not pairs:
        return ""
    lines = ["* SOLVER PACERS"]
    for number, (plus, minus) in enumerate(pairs):
        lines += [f"Bpace{number} pace{number} 0 V = v({plus}) - v({minus})", f"Cpace{number} pace{number} 0 {PACER_FARADS:g}"]
    return "\n".join(lines) + "\n"


def _check_drift(name, number, used, found):
    if len(used) != len(found) or np.max(np.abs(np.asarray(used) - found)) > EVENT_DRIFT:
        raise SimulationError(f"{name}: the clock events of segment {number} moved away from their breakpoints "
                              f"({np.round(np.asarray(used) * 1e9, 1)} ns, now {np.round(found * 1e9, 1)} ns)")


def _control(stop, vectors, data, state):
    listed = " ".join(vectors)
    return "\n".join([".control", "set wr_singlescale", f"save {listed}", f"tran 20n {stop:.9e} 0 50n",
                      "rusage totiter accept rejected trantime", f"wrdata {data} {listed}", f"wrnodev {state}",
                      ".endc", ".end", ""])


def _read_state(path):
    """The time and .ic lines of a node-voltage file from wrnodev, without the models' internal nodes."""
    text = path.read_text()
    found = re.search(r"Recorded at simulation time:\s*(\S+)", text)
    if not found:
        raise SimulationError(f"{path} has no recorded time")
    lines = [line for line in text.splitlines() if line.startswith(".ic") and "#" not in line]
    if not lines:
        raise SimulationError(f"{path} holds no node voltages")
    return float(found.group(1)), lines


def _run_once(deck_text, folder, name, minutes, stops=False):
    """Run a deck; with `stops`, a 'timestep too small' stop is left to the caller, which reads how far it got."""
    deck = Path(folder).resolve() / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    stopped = stops and STOP.search(text)
    found = ERROR.search(STOP.sub("", text) if stopped else text)
    if (done.returncode != 0 and not stopped) or found:
        # A bare "Error:" line is all that ngspice prints when the operating point fails
        if BARE_ERROR.search(text):
            line = OPERATING_POINT
        else:
            line = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({line}); see {log}")
    return text


def read_columns(path, columns):
    """Time and the saved vectors of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 1 + columns or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path} has {table.shape} values, not time and {columns} finite vectors")
    return table[:, 0], [table[:, 1 + k] for k in range(columns)]


def at_times(time, value, times):
    if times[0] < time[0] or times[-1] > time[-1]:
        raise SimulationError("a sampling instant lies outside the simulated time")
    return np.interp(times, time, value)


# DECISIONS AND SWING

def decision_errors(time, bit, difference, clock, first_edge, vdd, read_phase=0.25):
    """Cycles in which the BIT read by the bench disagrees with the sign of the comparator input.

    Each decision is taken where the comparator clock rises through mid-supply, and `difference` (the
    summer outputs, CP - CN) is read there. BIT is read `read_phase` of a period after the next rising
    clock edge, as the density count reads it, so a latch that flips anywhere between the decision and
    that instant is counted. Returns the count, the number of decisions and the smallest input."""
    inputs, wrong = decisions(time, bit, difference, clock, first_edge, vdd, read_phase)
    return int(np.sum(wrong)), len(inputs), float(np.min(np.abs(inputs)))


def largest_contradicted_input(time, bit, difference, clock, first_edge, vdd, read_phase=0.25):
    """The largest comparator input, in magnitude, of a decision that BIT disagrees with, or 0.

    With mismatch the comparator's own offset turns inputs smaller than it the other way, so this
    tells such decisions from a latch that failed."""
    inputs, wrong = decisions(time, bit, difference, clock, first_edge, vdd, read_phase)
    return float(np.max(np.abs(inputs[wrong]), initial=0.0))


def decisions(time, bit, difference, clock, first_edge, vdd, read_phase=0.25):
    """The comparator input of every decision, and whether BIT disagrees with its sign."""
    arrays = [np.asarray(trace, dtype=float) for trace in (time, bit, difference, clock)]
    if len({len(trace) for trace in arrays}) != 1 or len(arrays[0]) < 2:
        raise SimulationError("the decision traces are missing or of different lengths")
    if not all(np.all(np.isfinite(trace)) for trace in arrays):
        raise SimulationError("a decision trace holds values that are not finite")
    time, bit, difference, clock = arrays
    fired = crossings(time, clock, vdd / 2)
    fired = fired[fired > first_edge]
    cycle = np.floor((fired - first_edge) / PERIOD).astype(int)
    reads = first_edge + (cycle + 1 + read_phase) * PERIOD
    fired, cycle, reads = fired[reads <= time[-1]], cycle[reads <= time[-1]], reads[reads <= time[-1]]
    if len(fired) == 0:
        raise SimulationError("the comparator clock never rises")
    expected = np.arange(cycle[0], cycle[-1] + 1)
    if len(cycle) != len(expected) or np.any(cycle != expected):
        raise SimulationError("the comparator clock does not rise exactly once in every cycle")
    inputs = np.interp(fired, time, difference)
    levels = np.interp(reads, time, bit)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise SimulationError("BIT is between logic levels at a reading instant")
    return inputs, (levels > vdd / 2) != (inputs > 0)


def decision_reads(time, bit, difference, clock, first_edge, vdd, read_phase=0.25):
    """The comparator input and the BIT read (True for 1) of every decision, taken as decision_errors takes them."""
    inputs, wrong = decisions(time, bit, difference, clock, first_edge, vdd, read_phase)
    return inputs, wrong != (inputs > 0)


def threshold_misses(inputs, ones):
    """Decisions that no single comparator threshold explains, and the window that the best threshold
    lies in (highest input read 0, lowest input read 1).

    With mismatch the comparator carries its own offset, so BIT can differ from the sign of its input
    by design; a lost decision shows as one that no threshold fits."""
    inputs, ones = np.asarray(inputs, dtype=float), np.asarray(ones, dtype=bool)
    order = np.argsort(inputs, kind="stable")
    inputs, ones = inputs[order], ones[order]
    # misses with the threshold below sorted decision k: ones below it plus zeros at or above it
    misses = np.concatenate([[0], np.cumsum(ones)]) + np.concatenate([np.cumsum((~ones)[::-1])[::-1], [0]])
    best = int(np.argmin(misses))
    low = inputs[~ones].max() if (~ones).any() else -np.inf
    high = inputs[ones].min() if ones.any() else np.inf
    return int(misses[best]), float(low), float(high)


def settled_swing(time, x1p, x1n, x2p, x2n, first_edge, cycles, start=0, before=5e-9):
    """Integrator outputs held at the end of each phase, `before` the clock source edge that ends it, over
    cycles start to start + cycles. Returns the highest and lowest single output and, for x1 and x2,
    the largest differential magnitude and the common-mode extremes."""
    edges = first_edge + (start + np.arange(cycles)) * PERIOD
    instants = np.sort(np.concatenate([edges + PERIOD / 2 - before, edges + PERIOD - before]))
    held = [at_times(time, np.asarray(trace, dtype=float), instants) for trace in (x1p, x1n, x2p, x2n)]
    if not all(np.all(np.isfinite(trace)) for trace in held):
        raise SimulationError("an integrator output holds values that are not finite")
    outputs = np.vstack(held)
    swing = {"settled_max_v": outputs.max(), "settled_min_v": outputs.min()}
    for stage, (plus, minus) in (("x1", held[:2]), ("x2", held[2:])):
        common = (plus + minus) / 2
        swing[f"{stage}_diff_max_v"] = np.abs(plus - minus).max()
        swing[f"{stage}_cm_max_v"] = common.max()
        swing[f"{stage}_cm_min_v"] = common.min()
    return {key: float(value) for key, value in swing.items()}


def code_bits(code):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def level(value, ramp):
    """A DC level, or a ramp to it from zero so that the run starts from an all-zero operating point."""
    return f"PWL(0 0 {ramp:.6e} {{{value}}})" if ramp else f"{{{value}}}"


def sources(vin_fs=0.0, code=16, test=0, clock_delay=0.5e-6, trim_sources=True, ramp=None):
    """Bench sources of the macro, each through the impedance that the datasheet gives."""
    bits = code_bits(code)
    lines = [
        "* SUPPLY AND REFERENCES",
        f"VVDD VDD 0 {level('vdd', ramp)}",
        f"VREFP REFP 0 {level('vrefp', ramp)}",
        "RREFP REFP VREFP 1k",
        f"VREFN REFN 0 {level('vrefn', ramp)}",
        "RREFN REFN VREFN 1k",
        "* pad and wiring of each reference pin, as at the inputs",
        "CREFP VREFP 0 1p",
        "CREFN VREFN 0 1p",
        "",
        "* INPUT",
        f".param vin_fs={vin_fs}",
        f"VINP SRCP 0 {level('(vrefp+vrefn)/2 + vin_fs*0.3', ramp)}",
        f"VINN SRCN 0 {level('(vrefp+vrefn)/2 - vin_fs*0.3', ramp)}",
        "RINP SRCP INP 1k",
        "RINN SRCN INN 1k",
        "CINP INP 0 1p",
        "CINN INN 0 1p",
        "",
        "* BIAS CURRENT",
        f"IBIAS 0 IBIAS {'PWL(0 0 %.6e 1u)' % ramp if ramp else '1u'}",
        "RBIAS 0 IBIAS 10Meg",
        "",
        "* CLOCK AND CONTROLS",
        f"VCLK CLKS 0 PULSE(0 {{vdd}} {clock_delay} 2n 2n {{{PERIOD / 2:.6e}-2n}} {PERIOD:.6e})",
        "RCLK CLKS CLK 500",
        f"VTEST TESTS 0 {{{test}*vdd}}",
        "RTEST TESTS TEST 500",
    ]
    for bit, value in enumerate(bits if trim_sources else []):
        lines += [f".param trim{bit}={value}", f"VTRIM{bit} TRIMS{bit} 0 {{trim{bit}*vdd}}", f"RTRIM{bit} TRIMS{bit} TRIM{bit} 500"]
    return "\n".join(lines) + "\n"

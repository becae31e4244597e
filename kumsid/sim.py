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


# ngspice's default chgtol of 1e-14 C lets the truncation-error test pass a step in which a node of a
# few femtofarads swings by volts, and the OSDI transistors add no test of their own, so latches
# changed state inside one long step. At 1e-16 C the StrongARM and both capture latches still flipped
# together in single 4 ns steps at ss_cold, and BIT moved a few nanoseconds early at tt; the same
# two segments run again at 1e-17 C showed neither, for about 17% more run time. A segment that
# stops runs again with the next options in turn.
OPTIONS = [".options method=gear reltol=1e-3 chgtol=1e-17 rshunt=1e12",
           ".options method=gear reltol=7e-4 chgtol=1e-17 rshunt=1e12",
           ".options method=gear maxord=1 reltol=1e-3 chgtol=1e-17 rshunt=1e12"]

# Segments end 0.9 of a period after a rising clock edge, where CLK is low and both integrators have
# settled long before.
RESTART_PHASE = 0.9
SEGMENT = 8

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
              tries=2 * len(OPTIONS)):
    """A long transient of the whole circuit, run in segments of `segment` clock cycles.

    With the OSDI models a 'timestep too small' stop leaves NaN in the solution, and every smaller step
    then fails as well, so ngspice cannot recover by itself. Each segment is a run of its own that
    ends by writing every node voltage (wrnodev); the next one holds every node there with .ic, finds
    its operating point and goes on with the clock in the same phase. A segment that stops is run
    again from its start with the next options. make_circuit(options, clock_delay, restart) writes
    the deck without its control part; a restart has DC sources. Returns the time and the vectors,
    joined."""
    folder = Path(folder).resolve()
    instants = [first_edge + (k + RESTART_PHASE) * PERIOD for k in range(int((stop - first_edge) / PERIOD) + 1)]
    instants = [t for t in instants if settled < t < stop - 0.5 * PERIOD]
    ends = instants[segment - 1::segment] + [stop]
    begin, held = 0.0, None
    times, columns = [], []
    for number, end in enumerate(ends):
        for attempt in range(tries):
            label = f"{name}_{number}_{attempt}" if number or attempt else name
            options = OPTIONS[attempt % len(OPTIONS)]
            if held is None:
                circuit = make_circuit(options, first_edge, False)
            else:
                edge = first_edge + np.ceil((begin - first_edge) / PERIOD) * PERIOD
                circuit = make_circuit(options, edge - begin, True) + "\n".join(held) + "\n"
            state = folder / f"{label}.ic"
            state.unlink(missing_ok=True)
            text = circuit + _control(end - begin, vectors, f"{label}.txt", state.name)
            log = _run_once(text, folder, label, minutes, stops=True)
            time, values = read_columns(folder / f"{label}.txt", len(vectors))
            if time[-1] >= end - begin - 1e-12:
                break
            if not STOP.search(log):
                raise SimulationError(f"{label}: the transient ended at {time[-1] + begin:.4e} s without a reason")
            # The message must not repeat ngspice's words, which signoff reads as a failed run.
            print(f"{name}: segment {number} stopped at {time[-1] + begin:.4e} s; it runs again from "
                  f"{begin:.4e} s with '{OPTIONS[(attempt + 1) % len(OPTIONS)]}'", file=sys.stderr)
        else:
            raise SimulationError(f"{name}: segment {number} stopped in all {tries} tries")
        last = number == len(ends) - 1
        keep = time <= time[-1] if last else time < time[-1]
        times.append(time[keep] + begin)
        columns.append([vector[keep] for vector in values])
        if not last:
            held = _read_state(state)[1]
            begin = end
    return np.concatenate(times), [np.concatenate([piece[k] for piece in columns]) for k in range(len(vectors))]


def _control(stop, vectors, data, state):
    listed = " ".join(vectors)
    return "\n".join([".control", "set wr_singlescale", f"save {listed}", f"tran 20n {stop:.9e} 0 50n",
                      f"wrdata {data} {listed}", f"wrnodev {state}", ".endc", ".end", ""])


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

import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import search, sim  # noqa: E402

RTL = ROOT / "rtl" / "kumsid_trim.sv"
TOP = "kumsid_trim_cosim"
RAMP, FIRST_EDGE = 2e-6, 2.5e-6
VIN_FS = 0.5               # driven input, which test mode must ignore
RESET_CYCLES = 4
TAIL = 4                   # cycles run after DONE rises
TESTER_TRIM = 15           # the logic's TRIM inputs, every bit unlike FIRST_CODE
RELEASE_PHASE = 0.75       # RST_N rises this far into a cycle, with CLK low
EDGE_GUARD = 5e-9
TIMEOUT = 300
RUN_MINUTES = 80

# The whole modulator takes seconds of run time a cycle, so the logic runs with short counts
# (752 cycles to DONE against 10384). The product keeps the defaults.
COUNTS = {"start_discard": 32, "trial_discard": 16, "peak": 64}

# ngspice goes on, and exits with 0, when d_cosim cannot load Icarus or the compiled logic
LOGIC_ERROR = re.compile(r"^.*(cannot open shared library|message: .*(failed to|cannot open)|unable to open input file|"
                         r"time reversal).*$", re.I | re.M)

# A wrapper of the same ports brings the weighted count out of the logic. The timescale must come
# before the RTL, because ivlng scales Icarus ticks by the time unit and the RTL sets none (1 s).
OVERRIDES = ", ".join(f".{name.upper()}({value})" for name, value in COUNTS.items())
WRAPPER = f"""`timescale 1ns/1ns
module {TOP} (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        TEST,
    input  logic        BIT,
    input  logic [4:0]  TRIM,
    output logic [4:0]  CODE,
    output logic        DONE,
    output logic [4:0]  DAC,
    output logic [20:0] TOTAL
);
    kumsid_trim #({OVERRIDES}) search (.CLK, .RST_N, .TEST, .BIT, .TRIM, .CODE, .DONE, .DAC);
    assign TOTAL = search.total;
endmodule
"""

# Digital nodes of the logic's ports, vectors MSB first as d_cosim takes them
INPUTS = ["dclk", "drst_n", "dtest", "dbit"] + [f"dtrim{bit}" for bit in range(4, -1, -1)]
CODE = [f"dcode{bit}" for bit in range(4, -1, -1)]
DAC = [f"ddac{bit}" for bit in range(4, -1, -1)]
TOTAL = [f"dtotal{bit}" for bit in range(20, -1, -1)]
OUTPUTS = CODE + ["ddone"] + DAC + TOTAL
PINS = [f"v(trim{bit})" for bit in range(5)]


class BenchError(RuntimeError):
    pass


# DECK

def compile_logic(folder):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    wrapper = folder / f"{TOP}.sv"
    wrapper.write_text(WRAPPER)
    program = folder / f"{TOP}.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(program), str(wrapper), str(RTL)],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog took over {TIMEOUT} s") from None
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not program.exists():
        raise BenchError(f"iverilog failed with code {done.returncode}:\n{(done.stderr or done.stdout)[-2000:]}")
    return program


def logic_circuit(program, vdd, release):
    tester = [("vdd" if (TESTER_TRIM >> bit) & 1 else "0") for bit in range(4, -1, -1)]
    half = vdd / 2
    return "\n".join([
        "* TRIM LOGIC",
        f"VRSTN RSTNS 0 PWL(0 0 {release:.9e} 0 {release + 2e-9:.9e} {{vdd}})",
        "RRSTN RSTNS RST_N 500",
        f"Alevels [CLK RST_N TEST BIT {' '.join(tester)}] [{' '.join(INPUTS)}] levels",
        f".model levels adc_bridge in_low={half:.4g} in_high={half:.4g}",
        f"Alogic [{' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] search",
        f'.model search d_cosim simulation="ivlng" sim_args=["{program}"]',
        f"Adac [{' '.join(DAC)}] [{' '.join(f'dacs{bit}' for bit in range(4, -1, -1))}] drivers",
        f".model drivers dac_bridge out_low=0 out_high={vdd:.4g} out_undef={half:.4g} t_rise=2n t_fall=2n",
        *[f"RTRIM{bit} dacs{bit} TRIM{bit} 500" for bit in range(5)],
        "",
    ])


def circuit(header, netlist, program, vdd, options, stop, offsets=None):
    release = FIRST_EDGE + (RESET_CYCLES - 1 + RELEASE_PHASE) * sim.PERIOD
    text = "\n".join([
        "* whole modulator in test mode with the trim logic",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/kumsid.spice"',
        options,
        sim.sources(VIN_FS, test=1, clock_delay=FIRST_EDGE, trim_sources=False, ramp=RAMP),
        "XDUT VDD 0 INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT kumsid",
        "CBIT BIT 0 20f",
        "",
        logic_circuit(program, vdd, release),
    ])
    text += sim.pacer_source(sim.DECISION_PACERS)
    if offsets is not None:
        text += sim.breakpoint_source(offsets, FIRST_EDGE, stop)
    return text


def control(stop, vectors, data, events):
    # An XSPICE device drops trtol from 7 to 1 for the whole circuit; xtrtol keeps the step control
    # that the other whole-circuit benches run with.
    return "\n".join([".control", "set xtrtol=7", "set wr_singlescale", f"save {' '.join(vectors)}",
                      f"tran 20n {stop:.9e} 0 50n", "rusage totiter accept rejected trantime",
                      f"wrdata {data} {' '.join(vectors)}", f"eprvcd {' '.join(INPUTS + OUTPUTS)} > {events}",
                      ".endc", ".end", ""])


# EVENTS

def read_vcd(path):
    """{node: (times in s, values)} of a VCD file of single-bit nodes, as eprvcd writes it."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} was not written")
    text = path.read_text()
    unit = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not unit or "$enddefinitions" not in text:
        raise BenchError(f"{path} has no timescale or no end of definitions")
    scale = int(unit.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[unit.group(2)]
    names = {}
    for width, code, name in re.findall(r"\$var\s+\w+\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[[^\]]*\])?\s+\$end", text):
        if width != "1":
            raise BenchError(f"{path}: node {name} is {width} bits wide")
        names[code] = name
    if not names:
        raise BenchError(f"{path} declares no nodes")
    changes = {name: ([], []) for name in names.values()}
    now = None
    for line in text.split("$enddefinitions", 1)[1].split("\n")[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit() or (now is not None and int(line[1:]) * scale < now):
                raise BenchError(f"{path}: time line '{line}' is garbled or goes back")
            now = int(line[1:]) * scale
        elif line[0] in "01xXzZ" and line[1:] in names:
            times, values = changes[names[line[1:]]]
            times.append(0.0 if now is None else now)
            values.append(line[0].lower())
        else:
            raise BenchError(f"{path}: unreadable line '{line}'")
    return {name: (np.array(times), values) for name, (times, values) in changes.items()}


def level(events, name, instant, before=False):
    """The value of a node at an instant, or just before it."""
    if name not in events:
        raise BenchError(f"node {name} is not in the events")
    times, values = events[name]
    index = np.searchsorted(times, instant, side="left" if before else "right") - 1
    return values[index] if index >= 0 else "x"


def word(events, names, instant):
    """A bus read MSB first, or None where any bit is unknown."""
    bits = [level(events, name, instant) for name in names]
    if any(bit not in "01" for bit in bits):
        return None
    return int("".join(bits), 2)


def rising(events, name):
    if name not in events:
        raise BenchError(f"node {name} is not in the events")
    times, values = events[name]
    return np.array([t for k, t in enumerate(times) if values[k] == "1" and k and values[k - 1] != "1"])


def compare(events, pin_code, stop, guard=EDGE_GUARD, counts=None):
    """Replays the logic's own CLK, RST_N and BIT through search.Logic and compares every cycle.

    A cycle runs from one rising CLK edge to the next and is read in its middle: the code at the TRIM
    pins (pin_code(instant)), CODE and DONE, and in counted cycles the weighted count TOTAL. Edge 0
    is the first with RST_N high; until then the logic holds its reset code. The replay runs with
    counts (the bench's COUNTS unless given), and the last cycle gives the settled code."""
    edges = rising(events, "dclk")
    edges = edges[edges + (np.diff(edges).mean() if len(edges) > 1 else 0) / 2 <= stop]
    if len(edges) < 3:
        raise BenchError(f"CLK rises {len(edges)} times in the events")
    period = np.diff(edges)
    if np.ptp(period) > 0.01 * period.mean():
        raise BenchError("CLK does not rise once a period")
    middles = edges + period.mean() / 2

    for name, guarded in (("dbit", "BIT"), ("drst_n", "RST_N"), ("dtest", "TEST")):
        times = events.get(name, ([], []))[0]
        if len(times) and np.min(np.abs(np.subtract.outer(times[times > 0], edges)), initial=np.inf) < guard:
            raise BenchError(f"{guarded} changes within {guard * 1e9:g} ns of a rising CLK edge")
    released = [k for k, edge in enumerate(edges) if level(events, "drst_n", edge, before=True) == "1"]
    if not released:
        raise BenchError("RST_N is never released")
    start = released[0]
    if released != list(range(start, len(edges))):
        raise BenchError("RST_N falls again after its release")
    if any(level(events, "dtest", edge, before=True) != "1" for edge in edges):
        raise BenchError("TEST is not high at every rising CLK edge")

    logic = search.Logic(**(COUNTS if counts is None else counts))
    logic.idle()
    figures = {"cycles": 0, "code_mismatches": 0, "output_mismatches": 0, "count_mismatches": 0}
    done_edge, decisions = None, []
    for k, (edge, middle) in enumerate(zip(edges, middles)):
        if k == start:
            logic.start()
        elif k > start:
            bit = level(events, "dbit", edge, before=True)
            if bit not in "01":
                raise BenchError(f"BIT is unknown at edge {k - start}")
            count = logic.edge(int(bit))
            if count is not None:
                decisions.append(count)
        figures["cycles"] += 1
        pins = pin_code(middle)
        figures["code_mismatches"] += pins != logic.code
        code, done = word(events, CODE, middle), level(events, "ddone", middle)
        if done == "1" and done_edge is None and k >= start:
            done_edge = k - start
        figures["output_mismatches"] += code != logic.code or done != str(int(logic.done))
        if logic.state == "count":
            figures["count_mismatches"] += word(events, TOTAL, middle) != logic.total
    figures["counted_cycles"] = logic.taken if logic.state == "count" else 0
    figures["final_count"] = logic.total if logic.state == "count" else 0
    figures["reset_cycles"] = start

    # SETTLED CODE
    # The logic's own DONE edge and last code, -1 where DONE never rose or CODE is unknown
    figures["done_edge"] = -1 if done_edge is None else done_edge
    figures["expected_done_edge"] = -1 if not logic.done else search.search_cycles(logic.start_discard,
                                                                                    logic.trial_discard, logic.peak)
    figures["pin_code"] = pins
    figures["logic_code"] = -1 if code is None else code
    figures["replay_code"] = logic.code
    for trial, count in enumerate(decisions, 1):
        figures[f"trial{trial}_count"] = count
    return figures


def pin_reader(time, pins, vdd):
    """The code at the TRIM pins at an instant, from their voltages."""
    def code(instant):
        levels = [float(sim.at_times(time, trace, [instant])[0]) for trace in pins]
        if any(0.2 * vdd < value < 0.8 * vdd for value in levels):
            raise BenchError(f"a TRIM pin is between logic levels at {instant:.4e} s")
        return sum(int(value > vdd / 2) << bit for bit, value in enumerate(levels))
    return code


# RUN

def run(text, folder, name, vectors, minutes, fallback=()):
    began = clock.monotonic()
    log = sim.run(text, folder, name, minutes=minutes, fallback=fallback)
    elapsed = clock.monotonic() - began
    failed = LOGIC_ERROR.search(log)
    if failed:
        raise BenchError(f"{name}: the logic did not run ({failed.group(0).strip()})")
    time, values = sim.read_columns(folder / f"{name}.txt", len(vectors))
    return time, values, elapsed


def main():
    header, netlist, folder = sim.environment()
    folder = folder.resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    program = compile_logic(folder)

    # The logic cannot be carried across sim.transient's restarts, since each segment is a new ngspice
    # whose d_cosim instance starts Icarus from time zero, so the modulator runs as one transient.
    # A short run at the tight options first times the clock events, as the first segment of
    # sim.transient does, and the long run puts breakpoints ahead of them at the default options.

    # CLOCK EVENTS
    lead = FIRST_EDGE + (sim.LEAD_IN - 1 + sim.RESTART_PHASE) * sim.PERIOD
    vectors = sim.PHASE_LINES
    deck = circuit(header, netlist, program, vdd, sim.FIRST_OPTIONS[0], lead)
    deck += control(lead, vectors, "cosim_lead.txt", "cosim_lead.vcd")
    time, lines, lead_seconds = run(deck, folder, "cosim_lead", vectors, minutes=10,
                                    fallback=sim.FIRST_OPTIONS[1:])
    offsets = sim.clock_events(time, lines, FIRST_EDGE)

    # SEARCH
    cycles = RESET_CYCLES + search.search_cycles(**COUNTS) + TAIL
    stop = FIRST_EDGE + (cycles + RELEASE_PHASE) * sim.PERIOD
    vectors = ["v(bit)", "v(xdut.cp)", "v(xdut.cn)", "v(xdut.p1ab)", *PINS]
    deck = circuit(header, netlist, program, vdd, sim.OPTIONS[0], stop, offsets)
    deck += control(stop, vectors, "cosim.txt", "cosim.vcd")
    time, (bit, cp, cn, p1ab, *pins), seconds = run(deck, folder, "cosim", vectors, minutes=RUN_MINUTES,
                                                     fallback=sim.OPTIONS[1:])
    events = read_vcd(folder / "cosim.vcd")
    figures = compare(events, pin_reader(time, pins, vdd), stop)
    for key, value in figures.items():
        print(f"{key} = {value}")

    # DECISIONS
    # The comparator carries mismatch in seeded runs, so BIT may differ from the sign of its input in
    # the decision errors; threshold_misses counts the decisions that no single offset explains.
    errors, decisions, smallest = sim.decision_errors(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)
    print(f"decision_errors = {errors}")
    print(f"decisions = {decisions}")
    print(f"smallest_input_mv = {smallest * 1e3:.3f}")
    misses, low, high = sim.threshold_misses(*sim.decision_reads(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd))
    print(f"threshold_misses = {misses}")
    print(f"comparator_window_low_mv = {low * 1e3:.3f}")
    print(f"comparator_window_high_mv = {high * 1e3:.3f}")
    print(f"run_minutes = {(lead_seconds + seconds) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"cosim: {error}")

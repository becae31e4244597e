import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kumsid import sim

ROOT = Path(__file__).resolve().parents[1]
PERIOD = sim.PERIOD
FIRST_EDGE = 2.5e-6
RELEASE = 4
SETTLE = 48            # the bench's start and trial discards
VDD = 1.2


@pytest.fixture(scope="module")
def bench():
    specification = importlib.util.spec_from_file_location("cosim", ROOT / "benches" / "cosim.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def expected_totals(bits):
    """TOTAL after each logic edge from the weights 0, 1, 2, ... of the first half of a count."""
    totals, total = [], 0
    for edge in range(len(bits) + 1):
        if edge > SETTLE:
            taken = edge - SETTLE - 1
            total += taken * bits[SETTLE + taken]
        totals.append(total)
    return totals


def events_of(bench, bits, totals=None, code=16, bit_phase=0.55, release=RELEASE):
    """Events of a run whose logic takes bits[k] in cycle k, with CODE, DONE and TOTAL as given."""
    totals = expected_totals(bits) if totals is None else totals
    edges = FIRST_EDGE + np.arange(release + len(bits) + 1) * PERIOD
    events = {"dclk": ([0.0], ["0"]), "dtest": ([0.0], ["1"]), "dbit": ([0.0], ["0"]), "ddone": ([0.0], ["0"])}
    for edge in edges:
        events["dclk"][0].extend([edge, edge + PERIOD / 2])
        events["dclk"][1].extend(["1", "0"])
    events["drst_n"] = ([0.0, FIRST_EDGE + (release - 1 + 0.75) * PERIOD], ["0", "1"])
    for cycle, bit in enumerate(bits):
        events["dbit"][0].append(edges[release + cycle] + bit_phase * PERIOD)
        events["dbit"][1].append(str(bit))
    for bit, name in zip(range(4, -1, -1), bench.CODE):
        events[name] = ([0.0], [str((code >> bit) & 1)])
    for bit, name in zip(range(20, -1, -1), bench.TOTAL):
        events[name] = ([0.0], ["0"])
        for edge, total in zip(edges[release:], totals):
            events[name][0].append(edge + 1e-9)
            events[name][1].append(str((total >> bit) & 1))
    stop = edges[-1] + 0.75 * PERIOD
    return {name: (np.array(times), values) for name, (times, values) in events.items()}, stop


def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count).tolist()


# VCD READING

# A dump as ngspice's d_cosim writes it, and the same dump spoilt in one place each
DUMP = """$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! dclk $end
$var wire 1 " dbit $end
$var wire 1 # ddone $end
$enddefinitions $end
$dumpvars
0!
x"
0#
$end
#2500000
1!
#4453125
0!
#4500000
1"
#6406250
1!
#6406251
1#
"""
SPOILT = {
    "no_timescale": DUMP.replace("$timescale 1 ps $end", ""),
    "backwards": DUMP.replace("#4500000", "#4400000"),
    "unknown_node": DUMP.replace('#4500000\n1"', "#4500000\n1?"),
    "wide": DUMP.replace('$var wire 1 " dbit', '$var wire 5 " dbit'),
    "cut": DUMP[:DUMP.index("$enddefinitions")],
    "missing": None,
}


def dump(folder, text):
    path = Path(folder) / "logic.vcd"
    if text is not None:
        path.write_text(text)
    return path


def test_vcd_reads_times_in_seconds_and_values(bench, tmp_path):
    events = bench.read_vcd(dump(tmp_path, DUMP))
    assert sorted(events) == ["dbit", "dclk", "ddone"]
    times, values = events["dclk"]
    assert times == pytest.approx([0, 2.5e-6, 4.453125e-6, 6.40625e-6])
    assert values == ["0", "1", "0", "1"]
    assert events["dbit"][1] == ["x", "1"]
    assert bench.level(events, "dbit", 4.5e-6, before=True) == "x"
    assert bench.level(events, "dbit", 4.5e-6) == "1"
    assert bench.level(events, "ddone", 6.40625e-6) == "0"
    assert bench.level(events, "ddone", 6.41e-6) == "1"
    assert list(bench.rising(events, "dclk")) == pytest.approx([2.5e-6, 6.40625e-6])


@pytest.mark.parametrize("case", sorted(SPOILT))
def test_garbled_or_missing_vcd_fails(bench, case, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_vcd(dump(tmp_path, SPOILT[case]))


def test_bus_is_read_msb_first_and_unknown_bits_give_none(bench):
    events = {"a": (np.array([0.0]), ["1"]), "b": (np.array([0.0]), ["0"]), "c": (np.array([0.0, 1.0]), ["0", "x"])}
    assert bench.word(events, ["a", "b", "c"], 0.5) == 4
    assert bench.word(events, ["c", "b", "a"], 0.5) == 1
    assert bench.word(events, ["a", "b", "c"], 1.5) is None
    with pytest.raises(bench.BenchError):
        bench.level(events, "d", 0.5)


# COMPARISON

def test_consistent_run_has_no_mismatch(bench):
    bits = random_bits(SETTLE + 40)
    events, stop = events_of(bench, bits)
    figures = bench.compare(events, lambda instant: 16, stop)
    assert figures["cycles"] == RELEASE + len(bits) + 1
    assert figures["reset_cycles"] == RELEASE
    assert figures["counted_cycles"] == 40
    assert figures["final_count"] == sum(k * bit for k, bit in enumerate(bits[SETTLE:]))
    assert figures["code_mismatches"] == figures["output_mismatches"] == figures["count_mismatches"] == 0


def test_all_ones_count_is_a_triangle_number(bench):
    events, stop = events_of(bench, [1] * (SETTLE + 30))
    figures = bench.compare(events, lambda instant: 16, stop)
    assert figures["final_count"] == 30 * 29 // 2
    assert figures["count_mismatches"] == 0


def test_doubled_count_is_caught(bench):
    bits = [1] * (SETTLE + 20)
    events, stop = events_of(bench, bits, totals=[2 * total for total in expected_totals(bits)])
    # the weights 0 and 1 leave the first two totals at zero either way
    assert bench.compare(events, lambda instant: 16, stop)["count_mismatches"] == 19


def test_count_taken_on_the_other_clock_edge_is_caught(bench):
    bits = random_bits(SETTLE + 40)
    early = expected_totals([0] + bits[:-1])
    events, stop = events_of(bench, bits, totals=early)
    assert bench.compare(events, lambda instant: 16, stop)["count_mismatches"] > 10


def test_tester_code_at_the_pins_is_caught(bench):
    events, stop = events_of(bench, random_bits(SETTLE + 10))
    figures = bench.compare(events, lambda instant: 15, stop)
    assert figures["code_mismatches"] == figures["cycles"]
    assert figures["output_mismatches"] == 0


def test_wrong_or_unknown_outputs_are_caught(bench):
    events, stop = events_of(bench, random_bits(SETTLE + 10), code=8)
    assert bench.compare(events, lambda instant: 16, stop)["output_mismatches"] == RELEASE + SETTLE + 11
    events, stop = events_of(bench, random_bits(SETTLE + 10))
    events["ddone"] = (np.array([0.0, FIRST_EDGE + 10.5 * PERIOD]), ["0", "x"])
    assert bench.compare(events, lambda instant: 16, stop)["output_mismatches"] == RELEASE + SETTLE + 11 - 10


def test_bit_at_a_clock_edge_fails(bench):
    events, stop = events_of(bench, random_bits(SETTLE + 10), bit_phase=1 - 2e-9 / PERIOD)
    with pytest.raises(bench.BenchError, match="BIT"):
        bench.compare(events, lambda instant: 16, stop)


def test_unknown_bit_fails(bench):
    events, stop = events_of(bench, random_bits(SETTLE + 10))
    times, values = events["dbit"]
    values[-3] = "x"
    with pytest.raises(bench.BenchError, match="unknown"):
        bench.compare(events, lambda instant: 16, stop)


@pytest.mark.parametrize("damage", ["no_release", "no_clock", "test_low", "late_reset"])
def test_broken_controls_fail(bench, damage):
    events, stop = events_of(bench, random_bits(SETTLE + 10))
    if damage == "no_release":
        events["drst_n"] = (np.array([0.0]), ["0"])
    elif damage == "no_clock":
        del events["dclk"]
    elif damage == "test_low":
        events["dtest"] = (np.array([0.0, FIRST_EDGE + 20.5 * PERIOD]), ["1", "0"])
    else:
        times, values = events["drst_n"]
        events["drst_n"] = (np.append(times, FIRST_EDGE + 30.5 * PERIOD), values + ["0"])
    with pytest.raises(bench.BenchError):
        bench.compare(events, lambda instant: 16, stop)


# TRIM PINS

def test_pins_read_trim0_as_the_lowest_bit(bench):
    time = np.linspace(0, 1e-6, 11)
    pins = [np.full(11, VDD * ((6 >> bit) & 1)) for bit in range(5)]
    assert bench.pin_reader(time, pins, VDD)(0.5e-6) == 6


def test_pin_between_levels_or_outside_the_record_fails(bench):
    time = np.linspace(0, 1e-6, 11)
    pins = [np.zeros(11) for _ in range(5)]
    pins[2] = np.full(11, 0.5 * VDD)
    with pytest.raises(bench.BenchError):
        bench.pin_reader(time, pins, VDD)(0.5e-6)
    with pytest.raises(sim.SimulationError):
        bench.pin_reader(time, [np.zeros(11)] * 5, VDD)(2e-6)


# WIRING

def test_node_lists_match_the_wrapper_ports(bench):
    ports = re.findall(r"(input|output)\s+logic\s+(?:\[(\d+):0\])?\s*(\w+)", bench.WRAPPER)
    widths = {name: int(high) + 1 if high else 1 for _, high, name in ports}
    assert sum(widths[name] for direction, _, name in ports if direction == "input") == len(bench.INPUTS)
    assert sum(widths[name] for direction, _, name in ports if direction == "output") == len(bench.OUTPUTS)
    assert bench.OUTPUTS.index("ddone") == widths["CODE"]


def test_logic_load_failures_are_recognised(bench):
    assert bench.LOGIC_ERROR.search("Cannot open shared library nokit: no such file")
    assert bench.LOGIC_ERROR.search("Instance: alogic   Message: d_cosim failed to load simulation binary nokit.")
    assert not bench.LOGIC_ERROR.search("Override trtol to 7 for xspice 'A' devices\nTransient analysis time = 24.6")


def test_logic_runs_in_ngspice_and_counts_a_steady_bit(bench, tmp_path):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is needed for the d_cosim case")
    program = bench.compile_logic(tmp_path)
    counted = 12
    release = FIRST_EDGE + (RELEASE - 1 + bench.RELEASE_PHASE) * PERIOD
    stop = FIRST_EDGE + (RELEASE + SETTLE + counted + bench.RELEASE_PHASE) * PERIOD
    deck = "\n".join([
        "* trim logic alone through d_cosim",
        ".param vdd=1.2",
        "VVDD VDD 0 {vdd}",
        f"VCLK CLK 0 PULSE(0 {{vdd}} {FIRST_EDGE} 2n 2n {PERIOD / 2 - 2e-9:.6e} {PERIOD:.6e})",
        "VTEST TEST 0 {vdd}",
        "VBIT BIT 0 {vdd}",
        *[f"RLOAD{bit} TRIM{bit} 0 100k" for bit in range(5)],
        bench.logic_circuit(program, VDD, release),
    ]) + "\n"
    deck += bench.control(stop, bench.PINS, "logic.txt", "logic.vcd")
    (tmp_path / "logic.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert not bench.LOGIC_ERROR.search(done.stdout + done.stderr)

    time, pins = sim.read_columns(tmp_path / "logic.txt", 5)
    # the 100 kOhm loads take 0.5% off each high pin
    figures = bench.compare(bench.read_vcd(tmp_path / "logic.vcd"), bench.pin_reader(time, pins, VDD), stop)
    assert figures["reset_cycles"] == RELEASE
    assert figures["counted_cycles"] == counted
    assert figures["final_count"] == counted * (counted - 1) // 2
    assert figures["code_mismatches"] == figures["output_mismatches"] == figures["count_mismatches"] == 0

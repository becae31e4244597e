import dataclasses
import math
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import estimators, model, offset, parameters, sim  # noqa: E402

START, LENGTH = 32, 256
RAMP, FIRST_EDGE = 2e-6, 2.5e-6
FREQUENCY = 1e3
AMPLITUDE = model.FULL_SCALE / math.sqrt(2)     # -3 dBFS, V peak differential
TONE_START = FIRST_EDGE
FACTOR = 32
WINDOW = (0.35, 0.75)                           # V, each single-ended integrator output

# The samplers and the summer take the input as P1 ends, half a period after the rising clock
# edge, and BIT carries that cycle's decision from the P2 that follows.
SAMPLED = 0.5
READ = 1.25


def tone_source(name, node, sign, start):
    """A sine of half the differential amplitude on one side, in phase with the absolute time even
    when the deck starts at `start`."""
    if start < TONE_START:
        delay, phase = TONE_START - start, 0.0
    else:
        delay, phase = 0.0, (360.0 * FREQUENCY * (start - TONE_START)) % 360.0
    return f"V{name} {node} 0 SIN(0 {sign * AMPLITUDE / 2:.6e} {FREQUENCY:g} {delay:.9e} 0 {phase:.9f})"


def modulator_circuit(header, netlist, code, options, clock_delay, restart, start):
    ramp = None if restart else RAMP
    lines = sim.sources(0.0, code, clock_delay=clock_delay, ramp=ramp).splitlines()
    for side, sign in (("P", 1), ("N", -1)):
        index = next((k for k, line in enumerate(lines) if line.startswith(f"VIN{side} ")), None)
        if index is None:
            raise ValueError(f"tone: sim.sources has no VIN{side} line")
        lines[index:index + 1] = [f"VIN{side} SRC{side} TONE{side} {sim.level('(vrefp+vrefn)/2', ramp)}",
                                  tone_source(f"TONE{side}", f"TONE{side}", sign, start)]
    return "\n".join([
        "* whole modulator with a tone at the input",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/circuits/kumsid.spice"',
        options,
        *lines,
        "XDUT VDD 0 INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT kumsid",
        "* logic input and wiring at the pin",
        "CBIT BIT 0 20f",
        "",
    ])


def lost_decisions(time, values, vdd):
    """Decisions of one segment that BIT does not follow, as the density bench counts them."""
    bit, cp, cn, p1ab = values[0], values[5], values[6], values[7]
    try:
        return sim.decision_errors(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)[0]
    except sim.SimulationError:
        return 0


def tone_samples(count):
    """The source's differential voltage at each cycle's sampling instant."""
    instants = (np.arange(count) + SAMPLED) * sim.PERIOD
    return AMPLITUDE * np.sin(2 * np.pi * FREQUENCY * instants)


def held_outputs(time, traces):
    """Each trace at the end of both phases of the counted cycles, as sim.settled_swing holds them."""
    edges = FIRST_EDGE + (START + np.arange(LENGTH)) * sim.PERIOD
    instants = np.sort(np.concatenate([edges + sim.PERIOD / 2 - 5e-9, edges + sim.PERIOD - 5e-9]))
    return [sim.at_times(time, np.asarray(trace, dtype=float), instants) for trace in traces]


def decimated_gap(first, second):
    """Largest difference of the settled sinc3 outputs of two records, in % of full scale."""
    one, newest = estimators.sinc3_decimate(first, FACTOR, START)
    other, _ = estimators.sinc3_decimate(second, FACTOR, START)
    return 100 * float(np.max(np.abs(one - other))), one, other, newest


def main():
    began = clock.monotonic()
    header, netlist, folder = sim.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # MODEL PARAMETERS AT THIS CORNER
    measured = parameters.measure(header, netlist, folder / "blocks")

    # TRIM CODE AT 27 C AND 1.2 V
    untrimmed, step, code = offset.middle_code()
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_code = {code}")

    # MODULATOR
    transient_began = clock.monotonic()
    stop = FIRST_EDGE + (START + LENGTH + 1) * sim.PERIOD
    vectors = ["v(bit)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
               "v(xdut.cp)", "v(xdut.cn)", "v(xdut.p1ab)", "v(inp)", "v(inn)"]
    time, traces = sim.transient(
        lambda options, delay, restart, start: modulator_circuit(header, netlist, code, options, delay, restart, start),
        folder, "modulator", stop, vectors, FIRST_EDGE, settled=RAMP, minutes=45, events=sim.PHASE_LINES,
        pacers=sim.DECISION_PACERS, check=lambda time, values: lost_decisions(time, values, vdd), absolute=True)
    # Kept for a second look at the record; the folder is never committed
    np.savez(folder / "tone_record.npz", time=time, **{name[2:-1].replace(".", "_"): trace
                                                      for name, trace in zip(vectors, traces)})
    bit, x1p, x1n, x2p, x2n, cp, cn, p1ab, inp, inn = traces
    print(f"transient_minutes = {(clock.monotonic() - transient_began) / 60:.1f}")

    # DECISIONS
    errors, decisions, smallest = sim.decision_errors(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)
    print(f"decision_errors = {errors}")
    print(f"decisions = {decisions}")
    print(f"smallest_input_mv = {smallest * 1e3:.3f}")

    # INTEGRATOR OUTPUTS
    held = held_outputs(time, [x1p, x1n, x2p, x2n])
    outside = 0
    for stage, (plus, minus) in (("x1", held[:2]), ("x2", held[2:])):
        both = np.concatenate([plus, minus])
        common = (plus + minus) / 2
        outside += int(np.sum((both < WINDOW[0]) | (both > WINDOW[1])))
        print(f"{stage}_max_v = {both.max():.4f}")
        print(f"{stage}_min_v = {both.min():.4f}")
        print(f"{stage}_cm_max_v = {common.max():.4f}")
        print(f"{stage}_cm_min_v = {common.min():.4f}")
        print(f"{stage}_diff_max_v = {np.abs(plus - minus).max():.4f}")
    print(f"outside_window = {outside}")

    # BITSTREAM
    count = START + LENGTH
    levels = sim.at_times(time, bit, FIRST_EDGE + (np.arange(count) + READ) * sim.PERIOD)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise sim.SimulationError("BIT is between logic levels at a sampling instant")
    bits = 2.0 * (levels > vdd / 2) - 1.0
    inputs = tone_samples(count)
    pins = sim.at_times(time, inp - inn, FIRST_EDGE + (np.arange(count) + SAMPLED) * sim.PERIOD)
    print(f"input_pin_gap_mv = {1e3 * np.max(np.abs(pins - inputs)[START:]):.3f}")

    # MODEL ON THE SAME INPUT
    # The transient carries no noise, so the model runs without its noise terms. Its offset and trim
    # step are those of the readings above, and it gets the same code, as in the density bench.
    loop = dataclasses.replace(model.from_mapping(measured), offset1=untrimmed, trim_step=step,
                               noise1=0.0, flicker1=0.0, noise2=0.0, flicker2=0.0)
    for name in ("a1", "reference", "g", "a2", "gain1", "gain2", "c1", "c2", "summer_gain", "comparator_offset"):
        print(f"model_{name} = {getattr(loop, name):.6g}")
    modelled = model.Loop(loop)
    predicted = 2.0 * modelled.run(inputs, code) - 1.0
    print(f"model_x1_peak_v = {modelled.largest_x1 * model.FULL_SCALE:.4f}")
    print(f"model_x2_peak_v = {modelled.largest_x2 * model.FULL_SCALE:.4f}")

    # SINC3 DECIMATION
    # Only outputs whose whole window lies after the start-up count.
    gap, transistors, modelled_out, newest = decimated_gap(bits, predicted)
    ideal, _ = estimators.sinc3_decimate(inputs / model.FULL_SCALE, FACTOR, START)
    for number, (cycle, one, other, wanted) in enumerate(zip(newest, transistors, modelled_out, ideal)):
        print(f"decimated_{number}_cycle = {cycle}")
        print(f"decimated_{number}_transistors_fs = {one:.5f}")
        print(f"decimated_{number}_model_fs = {other:.5f}")
        print(f"decimated_{number}_input_fs = {wanted:.5f}")
    print(f"decimated_outputs = {len(newest)}")
    print(f"model_gap_pct = {gap:.4f}")
    print(f"transistors_input_gap_pct = {100 * np.max(np.abs(transistors - ideal)):.4f}")
    print(f"model_input_gap_pct = {100 * np.max(np.abs(modelled_out - ideal)):.4f}")
    # A cycle of misalignment between the two bitstreams would show as a smaller gap at a lag
    for lag in (-1, 1):
        shifted = np.roll(predicted, lag)
        print(f"model_gap_lag{'m' if lag < 0 else 'p'}1_pct = {decimated_gap(bits, shifted)[0]:.4f}")
    print(f"bench_minutes = {(clock.monotonic() - began) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"tone: {error}")

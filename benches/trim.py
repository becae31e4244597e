import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import model, offset, parameters, search, sim, trim  # noqa: E402

# Trim is set at 27 C and 1.2 V, then held at the ends of the supply and temperature ranges. One
# cycle of every code reads the tree's output VT, and codes 0 and 31 give the span. Codes 15 and 16
# are read twice in the order 15, 16, 16, 15, which cancels a slow drift from the difference, and
# last, furthest from the start-up.
SWEEP = [(27, 1.2, code, "probe") for code in offset.sweep_order()]
MIDDLE = [(27, 1.2, 15), (27, 1.2, 16), (27, 1.2, 16, "again"), (27, 1.2, 15, "again")]
# Each held condition starts from its own ramp. The common mode of x1 then settles through the
# switched-capacitor feedback by a fifth or less of its error a cycle, slowest at 0 C at ss, and the
# part of it that the readings take leaves a tail on the offset. Over 51 held transients at ss_cold
# (seeds 1 to 13, read to 50 cycles after the clock starts), the window 26 cycles after the start
# read up to 0.30 mV above the one at 50 cycles (0 C and 1.08 V, seed 1), the window at 38 cycles up
# to 0.043 mV. So the windows before the one at 38 cycles are read and left out, and the change over
# the last six cycles is printed as settling_*_mv. These transients take the larger time step
# (offset.COARSE_STEP), which pays for most of the longer settling.
SETTLING_WINDOWS = 3
HELD = [(27, 1.08), (27, 1.32), (0, 1.2), (85, 1.2), (0, 1.08), (85, 1.32)]
POINTS = [*SWEEP, (27, 1.2, 0), (27, 1.2, 31), *MIDDLE,
          *[point for temp, vdd in HELD
            for point in (*[(temp, vdd, 16, f"settling{k}") for k in range(SETTLING_WINDOWS)], (temp, vdd, 16))]]
CONDITIONS = [(temp, vdd) for temp, vdd, code, *label in POINTS if code == 16 and not label]


def label(temp, vdd):
    return f"{temp:g}c_{vdd:g}v".replace(".", "p")


def main():
    # The clock generator is replaced by bench phases here, which runs three times faster; its own
    # timing moves an offset by about 0.1 mV, which the density bench's readings keep.
    found = offset.readings(POINTS, name="trim", probes=["v(vt)"], clocks=False, pattern=2,
                            options=offset.BENCH_OPTIONS, coarse=HELD)

    # UNTRIMMED OFFSET
    # Codes 15 and 16 trim by equal and opposite half steps. The step is a ratio of capacitors and of
    # divider resistors, so the half step found at 27 C and 1.2 V is taken at the other conditions too.
    high = (found[(27, 1.2, 16)] + found[(27, 1.2, 16, "again")]) / 2
    low = (found[(27, 1.2, 15)] + found[(27, 1.2, 15, "again")]) / 2
    half_step = (high - low) / 2
    print(f"trim_step_mv = {2 * half_step * 1e3:.4f}")
    untrimmed = {(temp, vdd): (high if (temp, vdd) == (27, 1.2) else found[(temp, vdd, 16)]) - half_step
                 for temp, vdd in CONDITIONS}
    for condition, value in untrimmed.items():
        print(f"untrimmed_{label(*condition)}_mv = {value * 1e3:.4f}")
    last = f"settling{SETTLING_WINDOWS - 1}"
    for temp, vdd in HELD:
        print(f"settling_{label(temp, vdd)}_mv = {(found[(temp, vdd, 16)] - found[(temp, vdd, 16, last)]) * 1e3:.4f}")
    print(f"untrimmed_mv = {max(abs(value) for value in untrimmed.values()) * 1e3:.4f}")

    # TRIM STEPS
    # Every code's trim is the tree's output for that code against the middle, scaled by the span that
    # the integrator reads between codes 0 and 31. The step between codes 15 and 16, where every
    # switch of the tree changes, is the integrator's own reading.
    taps = np.array([found[point][0] for point in sorted(SWEEP, key=lambda point: point[2])])
    span = found[(27, 1.2, 31)] - found[(27, 1.2, 0)]
    scale = span / (taps[31] - taps[0])
    steps = scale * np.diff(taps)
    steps[15] = 2 * half_step
    middle = (taps[15] + taps[16]) / 2
    for code in range(32):
        print(f"trim_code{code}_mv = {scale * (taps[code] - middle) * 1e3:.4f}")
    print(f"max_step_mv = {steps.max() * 1e3:.4f}")
    print(f"min_step_mv = {steps.min() * 1e3:.4f}")

    # SPAN
    centre = (high + low) / 2
    reach = min(found[(27, 1.2, 31)] - centre, centre - found[(27, 1.2, 0)])
    print(f"span_mv = {reach * 1e3:.4f}")

    # SEARCH AT 27 C AND 1.2 V
    # The comparator's offset reaches the input through x2 and g; it is read once, at 27 C and
    # 1.2 V, and its share is carried to the other conditions unchanged.
    header, netlist, folder = sim.environment()
    comparator = parameters.comparator_offset(header, netlist, folder / "comparator", temp=27, vdd=1.2)
    trims = tuple(scale * (tap - middle) for tap in taps)
    loop = model.Parameters(offset1=high - half_step, comparator_offset=comparator, trim_levels=trims)
    code = search.search(model.Loop(loop, seed=1)).code
    share = loop.comparator_share()
    print(f"comparator_offset_mv = {comparator * 1e3:.4f}")
    print(f"comparator_share_mv = {share * 1e3:.4f}")
    print(f"trim_code = {code}")

    # TRIMMED OFFSET
    left, worst = trim.held_residuals(untrimmed, share, loop.trim(code))
    for condition, value in left.items():
        print(f"trimmed_{label(*condition)}_mv = {value * 1e3:.4f}")
    print(f"offset_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")

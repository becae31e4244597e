import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import estimators, model, offset, sim  # noqa: E402

START, LENGTH = 32, 256
RAMP, FIRST_EDGE = 2e-6, 2.5e-6


def modulator_circuit(header, netlist, vin_fs, code, options, clock_delay, restart):
    root = Path(__file__).resolve().parents[1]
    return "\n".join([
        "* whole modulator at a DC input",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/circuits/kumsid.spice"',
        options,
        sim.sources(vin_fs, code, clock_delay=clock_delay, ramp=None if restart else RAMP),
        "XDUT VDD 0 INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT kumsid",
        "* logic input and wiring at the pin",
        "CBIT BIT 0 20f",
        "",
    ])


def lost_decisions(time, values, vdd):
    """Decisions of one segment that BIT does not follow; the segment then runs again more tightly.

    A record too short to time its decisions counts none here, and the whole record is counted later."""
    bit, cp, cn, p1ab = values[0], values[5], values[6], values[7]
    try:
        return sim.decision_errors(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)[0]
    except sim.SimulationError:
        return 0


def main():
    header, netlist, folder = sim.environment()
    vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # TRIM CODE AT 27 C AND 1.2 V
    untrimmed, step, code = offset.middle_code()
    print(f"untrimmed_mv = {untrimmed * 1e3:.4f}")
    print(f"trim_step_mv = {step * 1e3:.4f}")
    print(f"trim_code = {code}")

    # MODULATOR
    stop = FIRST_EDGE + (START + LENGTH + 1) * sim.PERIOD
    vectors = ["v(bit)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)",
               "v(xdut.cp)", "v(xdut.cn)", "v(xdut.p1ab)", "v(vrefp)", "v(vrefn)"]
    time, (bit, x1p, x1n, x2p, x2n, cp, cn, p1ab, vrefp, vrefn) = sim.transient(
        lambda options, delay, restart: modulator_circuit(header, netlist, vin_fs, code, options, delay, restart),
        folder, "modulator", stop, vectors, FIRST_EDGE, settled=RAMP, minutes=45, events=sim.PHASE_LINES,
        pacers=sim.DECISION_PACERS, check=lambda time, values: lost_decisions(time, values, vdd))
    start = FIRST_EDGE
    instants = start + (np.arange(START + LENGTH) + 0.25) * sim.PERIOD
    levels = sim.at_times(time, bit, instants)
    if np.any((levels > 0.2 * vdd) & (levels < 0.8 * vdd)):
        raise sim.SimulationError("BIT is between logic levels at a sampling instant")
    estimate = estimators.triangular_density((levels > vdd / 2).astype(int), START, LENGTH)
    print(f"density_fs = {estimate:.5f}")
    print(f"error_pct = {estimators.density_error_pct(estimate, vin_fs):.4f}")

    # MODEL AT THE SAME INPUT
    # The reference is the time average of the pins over the counted cycles, which carries the drop of the
    # divider's current through the 1 kOhm sources. a1, a2, g and the summer weights keep their
    # design values, since at a DC input they move the density far less than the offset does.
    counted = time >= start + START * sim.PERIOD
    span = time[counted][-1] - time[counted][0]
    reference = float(np.trapezoid(vrefp[counted] - vrefn[counted], time[counted])) / span / model.FULL_SCALE
    parameters = model.Parameters(offset1=untrimmed, trim_step=step, reference=reference)
    predicted = model.density(parameters, vin_fs, code, START, LENGTH)
    print(f"model_reference = {reference:.5f}")
    print(f"model_density_fs = {predicted:.5f}")
    print(f"model_gap_pct = {100 * abs(predicted - estimate):.4f}")

    # DECISIONS
    errors, decisions, smallest = sim.decision_errors(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)
    print(f"decision_errors = {errors}")
    print(f"decisions = {decisions}")
    print(f"smallest_input_mv = {smallest * 1e3:.3f}")
    contradicted = sim.largest_contradicted_input(time, bit, cp - cn, p1ab, FIRST_EDGE, vdd)
    print(f"contradicted_input_mv = {contradicted * 1e3:.3f}")

    # INTEGRATOR SWING
    after = time >= start + START * sim.PERIOD
    outputs = np.vstack([x1p, x1n, x2p, x2n])[:, after]
    print(f"output_max_v = {outputs.max():.4f}")
    print(f"output_min_v = {outputs.min():.4f}")
    swing = sim.settled_swing(time, x1p, x1n, x2p, x2n, FIRST_EDGE, LENGTH, start=START)
    for key, value in swing.items():
        print(f"{key} = {value:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"density: {error}")

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import measure, sim  # noqa: E402

RAMP = 10e-6
START = 0.5e-6
CYCLES = 64
SETTLED = 32


def circuit(header, netlist, options, clock_delay, restart):
    root = Path(__file__).resolve().parents[1]
    text = sim.sources(0.0, 16, clock_delay=clock_delay)
    # Only the supply ramps, over 10 us, with the clock, references and bias already running.
    if not restart:
        text = text.replace("VVDD VDD 0 {vdd}", f"VVDD VDD 0 PWL(0 0 {RAMP:.6e} {{vdd}})")
    return "\n".join([
        "* start-up from a supply ramp",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/circuits/kumsid.spice"',
        options,
        text,
        "XDUT VDD 0 INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT kumsid",
        "CBIT BIT 0 20f",
        "",
    ])


def main():
    header, netlist, folder = sim.environment()
    stop = START + (CYCLES + 0.1) * sim.PERIOD
    vectors = ["v(bit)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"]
    time, columns = sim.transient(lambda options, delay, restart: circuit(header, netlist, options, delay, restart),
                                  folder, "startup", stop, vectors, START, settled=RAMP, minutes=40,
                                  events=sim.PHASE_LINES, pacers=sim.DECISION_PACERS)
    count, why = measure.settle_cycles(time, *columns, vdd=float(os.environ["SIGNOFF_VDD"]), start=START)
    if why:
        print(f"startup: {why}", file=sys.stderr)
    print(f"settle_cycles = {count}")
    print(f"x1_cm_end_v = {(columns[1][-1] + columns[2][-1]) / 2:.4f}")
    print(f"x2_cm_end_v = {(columns[3][-1] + columns[4][-1]) / 2:.4f}")

    # SWING AFTER THE START-UP ALLOWANCE
    swing = sim.settled_swing(time, *columns[1:], START, CYCLES - SETTLED, start=SETTLED)
    for key, value in swing.items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"startup: {error}")

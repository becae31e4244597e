import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import sim  # noqa: E402

RAMP, START = 2e-6, 2.5e-6
SETTLE, CYCLES = 16, 64


def circuit(header, netlist, options, clock_delay, restart):
    root = Path(__file__).resolve().parents[1]
    return "\n".join([
        "* power, clocked, mid-scale input",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/circuits/kumsid.spice"',
        options,
        sim.sources(0.0, 16, clock_delay=clock_delay, ramp=None if restart else RAMP),
        "XDUT VDD 0 INP INN VREFP VREFN IBIAS CLK TEST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BIT kumsid",
        "CBIT BIT 0 20f",
        "",
    ])


def main():
    header, netlist, folder = sim.environment()
    stop = START + (SETTLE + CYCLES + 0.1) * sim.PERIOD
    vectors = ["v(vdd)", "vvdd#branch", "v(refp)", "vrefp#branch", "v(refn)", "vrefn#branch", "v(ibias)"]
    time, (vdd, ivdd, vrefp, irefp, vrefn, irefn, vbias) = sim.transient(
        lambda options, delay, restart: circuit(header, netlist, options, delay, restart),
        folder, "power", stop, vectors, START, settled=RAMP, minutes=40, events=sim.PHASE_LINES,
        pacers=sim.DECISION_PACERS)

    # Power delivered by the supply, both references and the IBIAS source over 64 whole cycles after 16.
    # The clock and control sources are left out because their charge is the driving logic's.
    first = START + SETTLE * sim.PERIOD
    grid = np.linspace(first, first + CYCLES * sim.PERIOD, CYCLES * 2000 + 1)

    def mean(trace):
        return np.trapezoid(np.interp(grid, time, trace), grid) / (grid[-1] - grid[0])

    supply = mean(-vdd * ivdd)
    references = mean(-vrefp * irefp - vrefn * irefn)
    bias_pin = mean(vbias * 1e-6)
    print(f"supply_uw = {supply * 1e6:.4f}")
    print(f"reference_uw = {references * 1e6:.4f}")
    print(f"bias_pin_uw = {bias_pin * 1e6:.4f}")
    print(f"total_uw = {(supply + references + bias_pin) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"power: {error}")

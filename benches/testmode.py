import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import offset, sim  # noqa: E402

# In test mode the input pins stay driven by the on-die source while the trim is searched.
DRIVEN = 0.5


def main():
    # Both figures are differences of readings taken alike, so the +1, -1 DAC pattern and reltol 1e-3
    # serve (its finite-gain error is the same in each); the clock generator stays, since it gates
    # the phases in test mode.
    point = [(27, 1.2, 16)]
    alike = {"pattern": 2, "options": offset.BENCH_OPTIONS}
    normal = offset.readings(point, name="normal_zero", **alike)[point[0]]
    quiet = offset.readings(point, name="test_zero", test=1, **alike)[point[0]]
    driven = offset.readings(point, name="test_driven", vin_fs=DRIVEN, test=1, **alike)[point[0]]
    print(f"input_leak_mv = {abs(driven - quiet) * 1e3:.4f}")
    print(f"test_shift_mv = {abs(quiet - normal) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"testmode: {error}")

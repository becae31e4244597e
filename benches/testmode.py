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
    # A reading that stops goes on at a nudged reltol, and the others are read again at that reltol.
    point = (27, 1.2, 16)

    def reading(**pins):
        def read(name, options):
            found, used = offset.readings_with_options([point], name=name, pattern=2, options=options, **pins)
            return found[point], used[point]
        return read

    found = offset.alike({"normal_zero": reading(), "test_zero": reading(test=1),
                          "test_driven": reading(vin_fs=DRIVEN, test=1)}, offset.BENCH_OPTIONS)
    print(f"input_leak_mv = {abs(found['test_driven'] - found['test_zero']) * 1e3:.4f}")
    print(f"test_shift_mv = {abs(found['test_zero'] - found['normal_zero']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"testmode: {error}")

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import offset, sim  # noqa: E402

# Trim is set at 27 C and 1.2 V, then held at the ends of the supply and temperature ranges and at
# their four combinations.
CONDITIONS = [(27, 1.2), (27, 1.08), (27, 1.32), (0, 1.2), (85, 1.2),
              (0, 1.08), (0, 1.32), (85, 1.08), (85, 1.32)]


def main():
    found = offset.readings([(27, 1.2, 15)] + [(temp, vdd, 16) for temp, vdd in CONDITIONS], name="offset_conditions")

    # Codes 15 and 16 trim by equal and opposite half steps. The step is a ratio of capacitors and of
    # divider resistors, so the half step found at 27 C and 1.2 V is taken at the other conditions too.
    half_step = (found[(27, 1.2, 16)] - found[(27, 1.2, 15)]) / 2
    print(f"trim_step_mv = {2 * half_step * 1e3:.4f}")
    worst = 0.0
    for temp, vdd in CONDITIONS:
        untrimmed = found[(temp, vdd, 16)] - half_step
        label = f"{temp:g}c_{vdd:g}v".replace(".", "p")
        print(f"untrimmed_{label}_mv = {untrimmed * 1e3:.4f}")
        worst = max(worst, abs(untrimmed))
    print(f"untrimmed_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"trim: {error}")

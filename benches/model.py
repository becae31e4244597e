import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import model, parameters, sim  # noqa: E402

RECORD = 2 ** 16


def main():
    header, netlist, folder = sim.environment()

    # BLOCK BENCHES AT THIS CORNER
    measured = parameters.measure(header, netlist, folder)
    loop = model.from_mapping(measured)
    for name, value in measured.items():
        if name != "trim_levels":
            print(f"{name} = {value:.6g}")
    print(f"ntf_zero_hz = {model.ntf_zero_hz(loop):.1f}")

    # TONES
    # One draw of the noise for each tone (seed k + 1 for the k-th), so the figure is the worst tone
    # and never the best of several draws.
    results = model.sndr_sweep(loop, RECORD)
    for bin_, sndr_db, _, _ in results:
        print(f"sndr_{round(bin_ * model.CLOCK / RECORD)}hz_db = {sndr_db:.2f}")
    print(f"record_samples = {RECORD}")
    print(f"tones = {len(results)}")
    print(f"sndr_db = {min(result[1] for result in results):.2f}")
    print(f"x1_peak_v = {max(result[2] for result in results):.4f}")
    print(f"x2_peak_v = {max(result[3] for result in results):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")

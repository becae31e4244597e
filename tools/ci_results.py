import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kumsid import results  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(
        description="Keep the figures of a finished signoff run of signoff/kumsid.toml as doc/results/ci_figures.csv.")
    parser.add_argument("run", type=Path, help="the run's output folder, as build/signoff/kumsid")
    parser.add_argument("--commit", required=True, help="commit that the run checked out")
    parser.add_argument("--date", required=True, help="date of the run, as 2026-12-24")
    parser.add_argument("--run-name", default="clean-clone CI run", help="kind of run, for the first line")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "results" / "ci_figures.csv")
    arguments = parser.parse_args()

    try:
        rows = results.collect(arguments.run)
    except ValueError as error:
        sys.exit(f"ci_results: {error}")
    source = (f"tools/ci_results.py from the {arguments.run_name} of commit {arguments.commit} "
              f"({arguments.date}), signoff run signoff/kumsid.toml")
    results.write(rows, arguments.out, source)
    print(f"ci_results: {len(rows)} figures into {arguments.out}")


if __name__ == "__main__":
    main()

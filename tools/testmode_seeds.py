import argparse
import importlib.util
import subprocess
import sys
import threading
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import model, search  # noqa: E402

BENCHES = {"trim": "python3 benches/trim.py", "cosim": "python3 benches/cosim.py"}
MINUTES = {"trim": 45, "cosim": 120}
CONDITION = "untrimmed_27c_1p2v_mv"
LINES = []


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


seeded = load("seeded", ROOT / "tools" / "seeded.py")
cosim = load("cosim", ROOT / "benches" / "cosim.py")


# RUNS

def run_bench(bench, seed, options, results):
    folder = Path(options.out) / f"{bench}_seed{seed}"
    began = clock.monotonic()
    try:
        if options.collect:
            results[bench, seed] = seeded.figures((folder / "command.log").read_text()), None
        else:
            figures = seeded.run(BENCHES[bench], options.corner, seed, folder, f"{options.source}_{options.corner}",
                                 minutes=MINUTES[bench])
            results[bench, seed] = figures, None
    except (seeded.SeededError, OSError) as error:
        results[bench, seed] = None, str(error)
    minutes = (clock.monotonic() - began) / 60
    print(f"{bench} seed {seed}: {'failed' if results[bench, seed][1] else 'done'} after {minutes:.1f} minutes",
          file=sys.stderr, flush=True)


def run_all(options):
    """Both cosim runs at once, and the trim runs one after the other beside them."""
    results = {}
    threads = [threading.Thread(target=run_bench, args=("cosim", seed, options, results)) for seed in options.seeds]
    threads.append(threading.Thread(target=lambda: [run_bench("trim", seed, options, results)
                                                    for seed in options.seeds]))
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def trial_counts(folder, figures):
    """The five decision counts of a cosim run, replayed from its events where the bench did not print them."""
    printed = [figures.get(f"trial{trial}_count") for trial in range(1, search.BITS + 1)]
    if None not in printed:
        return [int(count) for count in printed]
    cycles = cosim.RESET_CYCLES + search.search_cycles(**cosim.COUNTS) + cosim.TAIL
    stop = cosim.FIRST_EDGE + (cycles + cosim.RELEASE_PHASE) * cosim.sim.PERIOD
    replayed = cosim.compare(cosim.read_vcd(Path(folder) / "cosim.vcd"), lambda instant: -1, stop)
    return [replayed.get(f"trial{trial}_count") for trial in range(1, search.BITS + 1)]


def decision_threshold(folder, figures):
    """Decisions that no single comparator threshold explains, and the window of that threshold (mV)."""
    if "threshold_misses" in figures:
        return (int(figures["threshold_misses"]), figures["comparator_window_low_mv"],
                figures["comparator_window_high_mv"])
    time, (bit, cp, cn, p1ab, *pins) = cosim.sim.read_columns(Path(folder) / "cosim.txt", 4 + len(cosim.PINS))
    vdd = float(seeded.header_value((Path(folder) / "header.spice").read_text(), r"^\.param\s+vdd\s*=\s*(\S+)", "vdd"))
    reads = cosim.sim.decision_reads(time, bit, cp - cn, p1ab, cosim.FIRST_EDGE, vdd)
    misses, low, high = cosim.sim.threshold_misses(*reads)
    return misses, low * 1e3, high * 1e3


# PREDICTION

def loop_parameters(trim):
    """The model loop that benches/trim.py builds from its readings at 27 C and 1.2 V."""
    levels = tuple(trim[f"trim_code{code}_mv"] * 1e-3 for code in range(model.CODES))
    return model.Parameters(offset1=trim[CONDITION] * 1e-3, comparator_offset=trim["comparator_offset_mv"] * 1e-3,
                            trim_levels=levels)


def boundary(parameters, code):
    """Residual of a code (offset1 plus its trim), the neighbour it leans to and its distance from
    the boundary with that neighbour, in steps between the two (negative inside the code's own half step)."""
    residual = parameters.offset1 + parameters.trim(code)
    neighbour = code - 1 if residual > 0 else code + 1
    if not 0 <= neighbour < model.CODES:
        return residual, None, None
    step = abs(parameters.trim(code) - parameters.trim(neighbour))
    return residual, neighbour, (abs(residual) - step / 2) / step


def judge(trim, bench):
    parameters = loop_parameters(trim)
    prediction = search.search(model.Loop(parameters, seed=1), **cosim.COUNTS)
    predicted = prediction.code
    residual, neighbour, distance = boundary(parameters, predicted)
    code = int(bench["pin_code"])
    clean = all(bench[name] == 0 for name in ("code_mismatches", "output_mismatches", "count_mismatches",
                                              "threshold_misses"))
    clean = clean and bench["done_edge"] == bench["expected_done_edge"] > 0
    clean = clean and bench["pin_code"] == bench["logic_code"] == bench["replay_code"]
    near = distance is not None and abs(distance) <= 0.25
    agrees = code == predicted or (near and code == neighbour)
    return {"predicted": predicted, "residual_mv": residual * 1e3, "neighbour": neighbour, "distance": distance,
            "share_mv": parameters.comparator_share() * 1e3, "code": code, "clean": clean, "agrees": agrees,
            "counts": prediction.counts}


# REPORT

def say(line):
    print(line, flush=True)
    LINES.append(line)


def report(options, results):
    failed = False
    for seed in options.seeds:
        trim, trim_error = results.get(("trim", seed), (None, "not run"))
        bench, bench_error = results.get(("cosim", seed), (None, "not run"))
        say(f"seed {seed} at {options.corner}")
        if trim_error:
            say(f"  trim bench failed: {trim_error}")
        else:
            say(f"  trim bench: untrimmed {trim[CONDITION]:.4f} mV at 27 C and 1.2 V, comparator "
                  f"{trim['comparator_offset_mv']:.4f} mV, full-count code {trim['trim_code']:.0f}")
        if bench_error:
            say(f"  cosim bench failed: {bench_error}")
        else:
            say(f"  cosim bench: TRIM pins {bench['pin_code']:.0f}, CODE {bench['logic_code']:.0f}, DONE on edge "
                  f"{bench['done_edge']:.0f} (expected {bench['expected_done_edge']:.0f}), mismatches "
                  f"{bench['code_mismatches']:.0f} / {bench['output_mismatches']:.0f} / {bench['count_mismatches']:.0f}"
                  f", decision errors {bench['decision_errors']:.0f}, {bench['run_minutes']:.1f} minutes")
        if trim_error or bench_error:
            say("  FAIL: a bench did not finish")
            failed = True
            continue
        try:
            misses, low, high = decision_threshold(Path(options.out) / f"cosim_seed{seed}", bench)
            bench = {**bench, "threshold_misses": misses}
            say(f"  cosim decisions: {bench['decision_errors']:.0f} of {bench['decisions']:.0f} differ from the sign of "
                f"the comparator input, {misses} fit no single threshold, which lies between {low:.3f} and "
                f"{high:.3f} mV")
        except (cosim.sim.SimulationError, seeded.SeededError, OSError, ValueError) as error:
            say(f"  cosim decisions not read ({error})")
            bench = {**bench, "threshold_misses": -1}
        verdict = judge(trim, bench)
        try:
            counts = trial_counts(Path(options.out) / f"cosim_seed{seed}", bench)
        except (cosim.BenchError, OSError, ValueError) as error:
            counts = f"not read ({error})"
        say(f"  decision counts against a threshold of {search.threshold(cosim.COUNTS['peak'])}: transistors "
            f"{counts}, model {verdict['counts']}")
        distance = "none" if verdict["distance"] is None else f"{verdict['distance']:+.3f}"
        say(f"  model, short counts: code {verdict['predicted']}, residual {verdict['residual_mv']:+.4f} mV "
              f"(comparator share {verdict['share_mv']:+.4f} mV not included), boundary with code "
              f"{verdict['neighbour']} at {distance} steps")
        passed = verdict["agrees"] and verdict["clean"]
        failed = failed or not passed
        say(f"  {'PASS' if passed else 'FAIL'}: transistor code {verdict['code']}, predicted {verdict['predicted']}"
              f"{'' if verdict['clean'] else ', the cosim bench reports mismatches or decisions that fit no threshold'}")
    return failed


def main():
    parser = argparse.ArgumentParser(description="Trim search in test mode on transistors against the model, by seed")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, nargs="+", default=[6, 8])
    parser.add_argument("--out", default="build/testmode")
    parser.add_argument("--source", default="build/seeded/source")
    parser.add_argument("--collect", action="store_true", help="read the logs of earlier runs in --out")
    options = parser.parse_args()
    options.out = str(Path(options.out).resolve())
    options.source = str(Path(options.source).resolve())

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    began = clock.monotonic()
    results = run_all(options)
    if options.collect:
        say(f"read from the logs in {options.out}")
    say(f"commit {commit.stdout.strip() or 'unknown'}, corner {options.corner}, seeds "
          f"{' '.join(map(str, options.seeds))}, short counts {cosim.COUNTS}")
    failed = report(options, results)
    say(f"wall time {(clock.monotonic() - began) / 60:.1f} minutes")
    (Path(options.out) / "summary.txt").write_text("\n".join(LINES) + "\n")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()

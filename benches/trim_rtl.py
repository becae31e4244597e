import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kumsid import model, search, trim  # noqa: E402

RTL = ROOT / "rtl" / "kumsid_trim.sv"
BENCH = ROOT / "tests" / "rtl" / "trim_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "trim_reset_tb.sv"
TAIL = 16          # cycles replayed after DONE rises
TIMEOUT = 600      # seconds for each tool
STEP = model.Parameters().trim_step

# RESET AND TEST CASES
# The reset lands in the middle of the second trial's count. TEST falls in cycle 6999 and rises in
# cycle 7039, so edges 7000 to 7039 see it low, those cycles are held idle and the search starts
# again at cycle 7040.
RESET_CYCLE = 3000
TEST_LOW = range(7000, 7040)


class BenchError(RuntimeError):
    pass


class Crafted:
    """Stands in for the loop with counts set on either side of the threshold.

    Each trial's count window gets bits whose weighted count is the given target, with the given bit
    in the last cycle, which has weight 1. Every discarded cycle reads 1.
    """

    THRESHOLD = search.MIDDLE + search.HALF_STEP
    # A count on the threshold, one below it, both ends of the range, and one below with the last bit unset
    TARGETS = [(THRESHOLD, 1), (THRESHOLD - 1, 1), (0, 0), (2 * search.MIDDLE, 1), (THRESHOLD - 1, 0)]
    CODE = 0b01101

    def __init__(self):
        self.cycle = 0
        self.windows = {}
        for trial, (target, last) in enumerate(self.TARGETS):
            start = search.START_DISCARD + search.TRIAL_DISCARD + trial * (search.TRIAL_DISCARD + search.COUNT_CYCLES)
            self.windows[start] = weighted_bits(target, last)

    def run(self, u, code):
        bits = np.ones(len(u), dtype=int)
        for start, window in self.windows.items():
            low, high = max(start, self.cycle), min(start + window.size, self.cycle + len(u))
            if low < high:
                bits[low - self.cycle:high - self.cycle] = window[low - start:high - start]
        self.cycle += len(u)
        return bits


def weighted_bits(target, last):
    """Bits of one count window whose weighted count is target, the last bit given."""
    bits = np.zeros(search.COUNT_CYCLES, dtype=int)
    bits[-1] = last
    left = target - last
    for position in np.argsort(-search.WEIGHTS[:-1], kind="stable"):
        if 0 < search.WEIGHTS[position] <= left:
            bits[position] = 1
            left -= search.WEIGHTS[position]
    if left != 0:
        raise ValueError(f"target: no window of bits counts {target} with last bit {last}")
    return bits


def cases():
    """(name, loop, held cycles, cycles in which TEST is driven low)."""
    def on_model(offset):
        return model.Loop(model.Parameters(offset1=offset), seed=1)

    found = [("plus_0p388mv", on_model(0.388e-3), (), ()), ("minus_0p388mv", on_model(-0.388e-3), (), ()),
             ("plus_11p9mv", on_model(11.9e-3), (), ()), ("minus_11p9mv", on_model(-11.9e-3), (), ())]
    for code in range(trim.CODES - 1):
        boundary = (trim.CODES // 2 - 1 - code) * STEP
        found.append((f"boundary{code:02d}_above", on_model(boundary + STEP / 5), (), ()))
        found.append((f"boundary{code:02d}_below", on_model(boundary - STEP / 5), (), ()))
    found.append(("reset_mid_search", on_model(-3e-3), (RESET_CYCLE,), ()))
    low = range(TEST_LOW.start - 1, TEST_LOW.stop - 1)
    found.append(("test_low_mid_search", on_model(2e-3), TEST_LOW, low))
    found.append(("threshold_counts", Crafted(), (), ()))
    return found


def write_case(folder, name, loop, held, test_low):
    """Runs the Python search on the loop and writes the cycles that the bench replays."""
    start = max(held) + 1 if held else 0
    length = start + search.SEARCH_CYCLES + TAIL
    result = search.search(loop, cycles=length, resets=held)
    if not result.dones[-1]:
        raise BenchError(f"{name}: the Python search has not finished after {length} cycles")

    pulses = set(held) - set(TEST_LOW) if test_low else set(held)
    lines = [f"{length}"]
    for cycle in range(length):
        lines.append(f"{int(cycle in pulses)} {int(cycle not in test_low)} {result.bits[cycle]} "
                     f"{result.codes[cycle]} {int(result.dones[cycle])}")
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(command, folder, log):
    try:
        finished = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT} s") from None
    (folder / log).write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0:
        raise BenchError(f"{command[0]} failed with code {finished.returncode}, see {log}:\n"
                         + (finished.stderr or finished.stdout)[-2000:])
    return finished.stdout


def figure(output, name, log):
    found = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{log}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set, so the run folder is unknown")
    folder = Path(folder)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")

    # CASES FROM THE MODEL
    case_folder = folder / "cases"
    case_folder.mkdir(parents=True, exist_ok=True)
    paths = [write_case(case_folder, *case) for case in cases()]
    (folder / "cases.txt").write_text(f"{len(paths)}\n" + "".join(f"{path}\n" for path in paths))

    # CASE BENCH
    run(["iverilog", "-g2012", "-o", "trim_tb.vvp", str(RTL), str(BENCH)], folder, "trim_tb_compile.log")
    output = run(["vvp", "-n", "trim_tb.vvp", "+cases=cases.txt"], folder, "trim_tb.log")
    for line in output.splitlines():
        if line.startswith("trim_tb:"):
            print(line, file=sys.stderr)
    failures = figure(output, "failures", "trim_tb.log")
    complete = figure(output, "cases", "trim_tb.log")
    if complete != len(paths) and failures == 0:
        raise BenchError(f"trim_tb.log: {complete} of {len(paths)} cases ran to DONE, yet no failure was counted")

    # RESET TEST
    run(["iverilog", "-g2012", "-o", "trim_reset_tb.vvp", str(RTL), str(RESET_BENCH)], folder,
        "trim_reset_tb_compile.log")
    output = run(["vvp", "-n", "trim_reset_tb.vvp"], folder, "trim_reset_tb.log")
    unknown = figure(output, "unknown_outputs", "trim_reset_tb.log")

    print(f"cases = {complete}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        sys.exit(f"trim_rtl: {error}")

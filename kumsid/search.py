import dataclasses

import numpy as np

from kumsid import estimators, model, trim

START_DISCARD = 64
TRIAL_DISCARD = 16
COUNT_CYCLES = 2048
WEIGHTS = estimators.triangular_weights(COUNT_CYCLES).astype(int)
PEAK = COUNT_CYCLES // 2                # largest weight, at the middle of a count
MIDDLE = int(WEIGHTS.sum()) // 2        # count of a ones density of exactly one half, 2^19
FIRST_CODE = 16
BITS = 5

# Half the design step as a density of ones over the 1.2 V between the DAC levels, in counts of the
# 2^20 weight sum. The RTL holds the same 344 as a constant.
HALF_STEP = round(trim.DESIGN_STEP / 2 / (2 * model.FULL_SCALE) * WEIGHTS.sum())

SEARCH_CYCLES = START_DISCARD + BITS * (TRIAL_DISCARD + COUNT_CYCLES)

# The RTL's registers hold these at most
DISCARD_LIMIT = 127
PEAK_LIMIT = PEAK


def checked_counts(start_discard=START_DISCARD, trial_discard=TRIAL_DISCARD, peak=PEAK):
    """The parameters of rtl/kumsid_trim.sv as integers, or ValueError where its registers cannot hold them."""
    values = {"start_discard": start_discard, "trial_discard": trial_discard, "peak": peak}
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name}: {value!r} is not an integer")
    start_discard, trial_discard, peak = (int(value) for value in values.values())
    if start_discard < 0 or trial_discard < 1 or start_discard + trial_discard > DISCARD_LIMIT:
        raise ValueError(f"start_discard {start_discard} and trial_discard {trial_discard}: need trial_discard >= 1 "
                         f"and a sum of at most {DISCARD_LIMIT}")
    if not 2 <= peak <= PEAK_LIMIT:
        raise ValueError(f"peak: {peak} lies outside 2..{PEAK_LIMIT}")
    return start_discard, trial_discard, peak


def threshold(peak=PEAK, half_step=HALF_STEP):
    """Decision threshold of a count: half the peak * peak weight sum plus half_step (counts of 2^20),
    scaled to the weight sum and rounded, as the RTL derives it."""
    total = peak * peak
    return total // 2 + (total * half_step + 2 ** 19) // 2 ** 20


def search_cycles(start_discard=START_DISCARD, trial_discard=TRIAL_DISCARD, peak=PEAK):
    """Cycles from the first edge with TEST high to the edge on which DONE rises."""
    start_discard, trial_discard, peak = checked_counts(start_discard, trial_discard, peak)
    return start_discard + BITS * (trial_discard + 2 * peak)


class Logic:
    """The trim search of rtl/kumsid_trim.sv, register for register, one rising CLK edge a step.

    Cycle n runs from edge n to edge n + 1, and its BIT is taken on edge n + 1. The edge that takes
    the last weighted bit of a count also loads the next trial code, so that code drives the DAC
    from the next cycle on. The first trial discards start_discard + trial_discard cycles (64 + 16
    by default), each later one trial_discard, and a count takes 2 * peak cycles."""

    def __init__(self, half_step=HALF_STEP, start_discard=START_DISCARD, trial_discard=TRIAL_DISCARD, peak=PEAK):
        self.start_discard, self.trial_discard, self.peak = checked_counts(start_discard, trial_discard, peak)
        self.threshold = threshold(self.peak, half_step)
        self.start()

    def idle(self):
        self.state = "idle"
        self.code = FIRST_CODE
        self.done = False

    def start(self):
        self.state = "settle"
        self.discard = self.start_discard + self.trial_discard
        self.position = BITS - 1
        self.code = FIRST_CODE
        self.done = False

    def steady(self):
        """Cycles from now for which the code and DONE hold, the current one included."""
        if self.state == "settle":
            return self.discard + 2 * self.peak
        if self.state == "count":
            return 2 * self.peak - self.taken
        if self.state == "finished":
            return None
        return 1

    def edge(self, bit):
        """Take the bit of the cycle that this edge ends; returns the count when a decision is made."""
        if self.state == "idle":
            self.start()
            return None

        if self.state == "settle":
            self.discard -= 1
            if self.discard == 0:
                self.state = "count"
                self.weight, self.falling, self.total, self.taken = 0, False, 0, 0
            return None

        if self.state != "count":
            return None

        # WEIGHT AND TOTAL
        count = self.total + self.weight * bit
        last = self.falling and self.weight == 1
        self.total = count
        self.taken += 1
        if self.weight == self.peak:
            self.falling = True
        self.weight += -1 if self.falling else 1
        if not last:
            return None

        # DECISION
        select = 1 << self.position
        settled = self.code if count < self.threshold else self.code & ~select
        self.code = settled | (select >> 1)
        if self.position == 0:
            self.state = "finished"
            self.done = True
        else:
            self.position -= 1
            self.state = "settle"
            self.discard = self.trial_discard
        return count


@dataclasses.dataclass
class Result:
    code: int            # CODE after the last cycle run
    done: bool
    changes: list        # (cycle, code) wherever CODE changes, from (0, 16)
    counts: list         # every decision's count, in order, across restarts
    bits: np.ndarray     # BIT of every cycle run
    codes: np.ndarray    # CODE during every cycle, the code the loop ran with
    dones: np.ndarray    # DONE during every cycle


def _checked_bits(bits, length):
    try:
        array = np.asarray(bits)
    except (TypeError, ValueError):
        raise ValueError("bits: the loop returned a record that is not an array") from None
    if array.dtype.kind not in "biuf":
        raise ValueError(f"bits: the loop returned {array.dtype} values, expected 0 or 1")
    if array.shape != (length,):
        raise ValueError(f"bits: the loop returned shape {array.shape} for {length} cycles")
    bad = ~np.isin(array, (0, 1))
    if bad.any():
        where = int(np.flatnonzero(bad)[0])
        raise ValueError(f"bits: value {array[where]!r} at {where} of a run is not 0 or 1")
    return array.astype(np.uint8)


def search(loop, cycles=None, resets=(), half_step=HALF_STEP, chunks=True, start_discard=START_DISCARD,
           trial_discard=TRIAL_DISCARD, peak=PEAK):
    """Run the trim search on a loop with zero input, as in test mode.

    loop.run(u, code) must return one 0/1 decision a cycle and keep its state between calls. Each
    cycle listed in resets is held idle (CODE = 16, DONE = 0, its bit unused), as by RST_N or TEST
    low, and the search starts again on the next cycle. With cycles left out the run stops where
    DONE rises after the last reset. chunks=False calls the loop once a cycle. start_discard,
    trial_discard and peak are the RTL's parameters.
    """
    held = sorted({int(cycle) for cycle in resets})
    if any(cycle < 0 for cycle in held):
        raise ValueError(f"resets: {held} holds a negative cycle")
    if cycles is not None and (int(cycles) != cycles or cycles < 1):
        raise ValueError(f"cycles: {cycles!r} must be a positive integer")
    if cycles is not None and held and held[-1] >= cycles:
        raise ValueError(f"resets: cycle {held[-1]} lies beyond the {cycles} cycles run")
    if not callable(getattr(loop, "run", None)):
        raise ValueError("loop: needs a run(u, code) method")

    logic = Logic(half_step, start_discard, trial_discard, peak)
    pending = list(held)
    bits, codes, dones, counts, changes = [], [], [], [], []
    cycle = 0
    while cycles is None or cycle < cycles:
        if pending and pending[0] == cycle:
            pending.pop(0)
            logic.idle()
        elif cycles is None and logic.done and not pending:
            break

        # CHUNK
        # The code and DONE hold until the next decision or reset, so the loop runs that far at once.
        limits = [logic.steady() if chunks else 1]
        if pending:
            limits.append(pending[0] - cycle)
        if cycles is not None:
            limits.append(cycles - cycle)
        length = min(limit for limit in limits if limit is not None)
        code, done = logic.code, logic.done
        if not changes or changes[-1][1] != code:
            changes.append((cycle, code))
        chunk = _checked_bits(loop.run(np.zeros(length), code), length)

        for bit in chunk.tolist():
            count = logic.edge(bit)
            if count is not None:
                counts.append(count)
        bits.append(chunk)
        codes.append(np.full(length, code, dtype=np.uint8))
        dones.append(np.full(length, done, dtype=bool))
        cycle += length

    return Result(logic.code, logic.done, changes, counts,
                  np.concatenate(bits), np.concatenate(codes), np.concatenate(dones))

from pathlib import Path

import numpy as np
import pytest

from kumsid import sim

CASES = Path(__file__).parent / "cases"
FIRST_EDGE = 2.5e-6


def test_state_keeps_circuit_nodes_and_drops_model_nodes():
    time, lines = sim._read_state(CASES / "state_good.ic")
    assert time == pytest.approx(6.01563e-6)
    assert lines == [".ic v(vdd) = 1.2", ".ic v(xdut.x1p) = 0.547123", ".ic v(xdut.x1n) = 0.552877"]


@pytest.mark.parametrize("case", ["state_no_time.ic", "state_no_nodes.ic"])
def test_garbled_state_fails(case):
    with pytest.raises(sim.SimulationError):
        sim._read_state(CASES / case)


def test_control_runs_to_the_end_and_saves_the_state():
    text = sim._control(9e-6, ["v(bit)"], "data.txt", "state.ic")
    assert "tran 20n 9.000000000e-06 0 50n" in text
    assert text.index("wrdata data.txt v(bit)") < text.index("wrnodev state.ic")


class FakeSpice:
    """Stands in for ngspice: the runs listed in `stopping` stop halfway, every other run finishes.
    Each run writes v = time + the start of its segment, taken from the deck."""

    def __init__(self, stopping=(0,)):
        self.stopping, self.decks = set(stopping), []

    def __call__(self, text, folder, name, minutes, stops=False):
        self.decks.append(text)
        stop = float(text.split("tran 20n ")[1].split()[0])
        begin = float(text.split("* begin ")[1].split()[0]) if "\n.ic v(" in text else 0.0
        stopped = len(self.decks) - 1 in self.stopping
        time = np.linspace(0, stop / 2 if stopped else stop, 401)
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([time, time + begin]))
        if stopped:
            return "doAnalyses: TRAN:  Timestep too small\n"
        (Path(folder) / f"{name}.ic").write_text(
            f"* Recorded at simulation time: {stop:.6g}\n.ic v(a) = {stop + begin:.6g}\n")
        return ""


def restartable(options, delay, restart):
    # a restart begins 0.1 of a period before the rising clock edge that follows it
    text = f"* clock {delay:.9e}\n{options}\n"
    return text + (f"* begin {begin_of(delay):.12e}\n" if restart else "")


def begin_of(delay):
    edge = np.ceil((FIRST_EDGE + 7.9 * sim.PERIOD - FIRST_EDGE) / sim.PERIOD)
    return FIRST_EDGE + edge * sim.PERIOD - delay


def test_segments_join_and_a_stopped_segment_runs_again(tmp_path, monkeypatch, capsys):
    fake = FakeSpice(stopping=(0,))
    monkeypatch.setattr(sim, "_run_once", fake)
    stop = FIRST_EDGE + 12 * sim.PERIOD
    time, (value,) = sim.transient(restartable, tmp_path, "run", stop, ["v(a)"], FIRST_EDGE, settled=2e-6)
    # the first segment stops and runs again with the next options, then the second segment follows;
    # without clock events every segment runs at the tight options
    assert len(fake.decks) == 3
    assert sim.FIRST_OPTIONS[1] in fake.decks[1]
    assert ".ic v(a)" in fake.decks[2] and sim.FIRST_OPTIONS[0] in fake.decks[2]
    assert "Vbreaks" not in fake.decks[2]
    # the first segment ends 0.9 of a period after the eighth edge, so the clock comes 0.1 period later
    assert float(fake.decks[2].split("* clock ")[1].split()[0]) == pytest.approx(0.1 * sim.PERIOD, rel=1e-9)
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(stop)
    assert np.allclose(value, time, atol=1e-12)
    assert "runs again" in capsys.readouterr().err


def test_a_segment_that_always_stops_gives_up(tmp_path, monkeypatch):
    fake = FakeSpice(stopping=range(99))
    monkeypatch.setattr(sim, "_run_once", fake)
    with pytest.raises(sim.SimulationError, match="segment 0 stopped in all 3 tries"):
        sim.transient(restartable, tmp_path, "run", FIRST_EDGE + 4 * sim.PERIOD, ["v(a)"], FIRST_EDGE,
                      settled=2e-6, tries=3)
    assert len(fake.decks) == 3


def test_run_tries_each_fallback_after_a_stop(tmp_path, monkeypatch):
    seen = []

    def fake(text, folder, name, minutes, stops=False):
        seen.append((name, text.splitlines()[1]))
        if len(seen) < 3:
            raise sim.SimulationError(f"{name}: ngspice failed (Timestep too small)")
        return "done"

    monkeypatch.setattr(sim, "_run_once", fake)
    deck = "* title\n.options method=gear reltol=1e-4\n.end\n"
    assert sim.run(deck, tmp_path, "reading", fallback=(".options a", ".options b")) == "done"
    assert seen == [("reading", ".options method=gear reltol=1e-4"), ("reading_again1", ".options a"),
                    ("reading_again2", ".options b")]


def test_run_does_not_retry_other_errors(tmp_path, monkeypatch):
    def fake(text, folder, name, minutes, stops=False):
        raise sim.SimulationError(f"{name}: ngspice failed (no such vector)")

    monkeypatch.setattr(sim, "_run_once", fake)
    with pytest.raises(sim.SimulationError, match="no such vector"):
        sim.run("* t\n.options x\n.end\n", tmp_path, "reading", fallback=(".options a",))


def test_run_retries_a_failed_operating_point(tmp_path, monkeypatch):
    calls = []

    class Done:
        stderr = ""

        def __init__(self, returncode, stdout):
            self.returncode, self.stdout = returncode, stdout

    def fake(command, cwd, capture_output, text, timeout):
        calls.append(command)
        return Done(1, "Note: Starting dynamic gmin stepping\nError:\n") if len(calls) == 1 else Done(0, "done\n")

    monkeypatch.setattr(sim.subprocess, "run", fake)
    deck = "* title\n.options method=gear reltol=1e-4\n.end\n"
    assert "done" in sim.run(deck, tmp_path, "reading", fallback=(".options a",))
    assert len(calls) == 2
    assert (tmp_path / "reading_again1.sp").read_text().splitlines()[1] == ".options a"


def test_an_error_with_words_is_not_a_failed_operating_point(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Error: no such vector v(x)\n"
        stderr = ""

    monkeypatch.setattr(sim.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(sim.SimulationError, match="ngspice failed \\(Error\\)"):
        sim.run("* t\n.options x\n.end\n", tmp_path, "reading", fallback=(".options a",))


# CLOCK EVENTS AND BREAKPOINTS

EVENT_OFFSETS = {"p2": (2e-9, 0.5 * sim.PERIOD + 50e-9), "p2d": (17e-9, 0.5 * sim.PERIOD + 66e-9)}


def phase_line(time, edge, falls, rises, vdd=1.2):
    """A phase line low from `falls` to `rises` after each rising edge, with 1 ns ramps."""
    offset = (time - edge) % sim.PERIOD
    low = np.clip((offset - falls) / 1e-9, 0, 1) * np.clip((rises - offset) / 1e-9, 0, 1)
    return vdd * (1 - low)


def test_clock_events_are_timed_from_the_last_cycle_and_skip_the_source_edges():
    edge = 0.1 * sim.PERIOD
    time = np.linspace(0, edge + 2.9 * sim.PERIOD, 200001)
    lines = [phase_line(time, edge, *EVENT_OFFSETS[name]) for name in ("p2", "p2d")]
    found = sim.clock_events(time, lines, edge)
    # P2 falls 2 ns after the rising edge, inside the source edge's shadow; each ramp is 1 ns long
    expected = [EVENT_OFFSETS["p2d"][0] + 0.5e-9, EVENT_OFFSETS["p2"][1] - 0.5e-9, EVENT_OFFSETS["p2d"][1] - 0.5e-9]
    assert found == pytest.approx(np.array(expected), abs=20e-12)


def test_a_phase_line_that_never_switches_fails():
    edge = 0.1 * sim.PERIOD
    time = np.linspace(0, edge + 2.9 * sim.PERIOD, 20001)
    with pytest.raises(sim.SimulationError, match="does not switch"):
        sim.clock_events(time, [np.full_like(time, 1.2)], edge)


def test_breakpoints_lead_every_event_in_every_cycle():
    edge, stop = 0.1 * sim.PERIOD, 8 * sim.PERIOD
    text = sim.breakpoint_source([20e-9, 0.5 * sim.PERIOD + 56e-9], edge, stop, leads=(8e-9, 3e-9))
    corners = [float(value) for value in text.split("PWL(")[1].split(")")[0].split()[2::2]]
    assert np.all(np.diff(corners) > 0) and 0 < corners[0] and corners[-1] < stop
    for k in range(8):
        for offset in (20e-9, 0.5 * sim.PERIOD + 56e-9):
            for lead in (8e-9, 3e-9):
                assert min(abs(np.array(corners) - (edge + k * sim.PERIOD + offset - lead))) < 1e-12
    assert "Vbreaks breaks 0" in text and "Rbreaks breaks 0" in text


def test_pacers_copy_each_difference_onto_a_capacitor():
    text = sim.pacer_source([("xdut.xcmp.out_n", "xdut.xcmp.out_p")])
    assert "Bpace0 pace0 0 V = v(xdut.xcmp.out_n) - v(xdut.xcmp.out_p)" in text
    assert f"Cpace0 pace0 0 {sim.PACER_FARADS:g}" in text
    assert sim.pacer_source([]) == ""


class PhaseSpice:
    """Stands in for ngspice on a deck that saves v(a) and two phase lines."""

    def __init__(self):
        self.decks = []

    def __call__(self, text, folder, name, minutes, stops=False):
        self.decks.append(text)
        stop = float(text.split("tran 20n ")[1].split()[0])
        edge = float(text.split("* clock ")[1].split()[0])
        time = np.linspace(0, stop, 40001)
        columns = [time] + [phase_line(time, edge, *EVENT_OFFSETS[key]) for key in ("p2", "p2d")]
        np.savetxt(Path(folder) / f"{name}.txt", np.column_stack([time, *columns]))
        (Path(folder) / f"{name}.ic").write_text(f"* Recorded at simulation time: {stop:.6g}\n.ic v(a) = 0\n")
        return ""


def test_segments_after_the_first_run_fast_with_breakpoints_and_pacers(tmp_path, monkeypatch):
    fake = PhaseSpice()
    monkeypatch.setattr(sim, "_run_once", fake)
    stop = FIRST_EDGE + 20 * sim.PERIOD
    time, (value,) = sim.transient(restartable, tmp_path, "run", stop, ["v(a)"], FIRST_EDGE, settled=2e-6,
                                   events=["v(p2)", "v(p2d)"], pacers=[("p", "n")])
    assert sim.FIRST_OPTIONS[0] in fake.decks[0] and "Vbreaks" not in fake.decks[0]
    assert all(sim.OPTIONS[0] in deck and "Vbreaks" in deck for deck in fake.decks[1:])
    assert all("Bpace0 pace0 0 V = v(p) - v(n)" in deck for deck in fake.decks)
    # the event lines are saved but not returned
    assert "save v(a) v(p2) v(p2d)" in fake.decks[0]
    assert time[-1] == pytest.approx(stop) and np.all(np.diff(time) > 0)


def test_a_segment_that_lost_a_decision_runs_again_at_the_tight_options(tmp_path, monkeypatch, capsys):
    fake = PhaseSpice()
    monkeypatch.setattr(sim, "_run_once", fake)
    checked = []

    def check(time, values):
        checked.append(time[0])
        return 1 if len(checked) == 1 else 0

    stop = FIRST_EDGE + 20 * sim.PERIOD
    time, _ = sim.transient(restartable, tmp_path, "run", stop, ["v(a)"], FIRST_EDGE, settled=2e-6,
                            events=["v(p2)", "v(p2d)"], check=check)
    # the second segment runs fast, loses a decision and runs again tightly; later ones run fast
    assert sim.OPTIONS[0] in fake.decks[1] and sim.FIRST_OPTIONS[0] in fake.decks[2]
    assert all(sim.OPTIONS[0] in deck for deck in fake.decks[3:])
    assert len(fake.decks) == len(checked) + 2
    assert "lost 1 decisions" in capsys.readouterr().err
    assert time[-1] == pytest.approx(stop)


def test_clock_events_that_move_stop_the_run(tmp_path, monkeypatch):
    fake = PhaseSpice()
    monkeypatch.setattr(sim, "_run_once", fake)
    moved = dict(EVENT_OFFSETS)
    calls = []

    def moving(text, folder, name, minutes, stops=False):
        calls.append(name)
        if len(calls) == 2:
            EVENT_OFFSETS["p2d"] = (22e-9, 0.5 * sim.PERIOD + 66e-9)
        try:
            return fake(text, folder, name, minutes, stops)
        finally:
            EVENT_OFFSETS.update(moved)

    monkeypatch.setattr(sim, "_run_once", moving)
    with pytest.raises(sim.SimulationError, match="moved away from their breakpoints"):
        sim.transient(restartable, tmp_path, "run", FIRST_EDGE + 20 * sim.PERIOD, ["v(a)"], FIRST_EDGE,
                      settled=2e-6, events=["v(p2)", "v(p2d)"])


# DECISIONS

VDD = 1.2


def decisions(inputs, flip=None, swap=False, drop=None, points=400):
    """Traces of a comparator that fires 2 ns after each falling clock edge on `inputs` (one a cycle),
    with BIT taking each decision 50 ns later and holding it to the next capture. `flip` inverts BIT
    from the middle of that cycle's P2 to the next capture, `swap` inverts every decision and `drop`
    leaves one comparator clock pulse out."""
    cycles = len(inputs) + 1
    time = np.linspace(0, FIRST_EDGE + cycles * sim.PERIOD, cycles * points + 1)
    offset = (time - FIRST_EDGE) % sim.PERIOD
    cycle = np.floor((time - FIRST_EDGE) / sim.PERIOD).astype(int)
    clock = np.where((offset > 0.5 * sim.PERIOD + 2e-9) | (offset < 20e-9), VDD, 0.0)
    clock[(time < FIRST_EDGE) | ((cycle == 0) & (offset < 0.5 * sim.PERIOD))] = 0.0
    if drop is not None:
        clock[(cycle == drop) & (offset > 0.5 * sim.PERIOD)] = 0.0
        clock[(cycle == drop + 1) & (offset < 20e-9)] = 0.0
    difference = np.zeros_like(time)
    bit = np.zeros_like(time)
    for k, value in enumerate(inputs):
        after = time >= FIRST_EDGE + (k + 0.5) * sim.PERIOD - 50e-9
        difference[after] = value
        captured = time >= FIRST_EDGE + (k + 0.5) * sim.PERIOD + 50e-9
        decided = (value > 0) != swap
        bit[captured] = VDD * decided
        if flip == k:
            flipped = captured & (time < FIRST_EDGE + (k + 1.5) * sim.PERIOD + 50e-9) & \
                      (time > FIRST_EDGE + (k + 0.75) * sim.PERIOD)
            bit[flipped] = VDD * (not decided)
    return time, bit, difference, clock


INPUTS = [0.03, -0.012, 0.0004, -0.0002, 0.05, -0.08, 0.001, -0.03]


def test_decisions_that_follow_the_input_count_no_error():
    errors, count, smallest = sim.decision_errors(*decisions(INPUTS), FIRST_EDGE, VDD)
    assert (errors, count) == (0, len(INPUTS))
    assert smallest == pytest.approx(0.0002)


def test_a_swapped_sign_counts_every_decision():
    errors, count, _ = sim.decision_errors(*decisions(INPUTS, swap=True), FIRST_EDGE, VDD)
    assert errors == count == len(INPUTS)


def test_a_latch_that_flips_after_the_decision_is_counted():
    errors, _, _ = sim.decision_errors(*decisions(INPUTS, flip=4), FIRST_EDGE, VDD)
    assert errors == 1


def test_largest_contradicted_input():
    assert sim.largest_contradicted_input(*decisions(INPUTS), FIRST_EDGE, VDD) == 0.0
    assert sim.largest_contradicted_input(*decisions(INPUTS, flip=4), FIRST_EDGE, VDD) == pytest.approx(0.05)
    assert sim.largest_contradicted_input(*decisions(INPUTS, swap=True), FIRST_EDGE, VDD) == pytest.approx(0.08)
    reversed_inputs = INPUTS[::-1]
    assert sim.largest_contradicted_input(*decisions(reversed_inputs, swap=True), FIRST_EDGE, VDD) == pytest.approx(0.08)


def test_a_missing_comparator_clock_fails():
    with pytest.raises(sim.SimulationError, match="exactly once"):
        sim.decision_errors(*decisions(INPUTS, drop=3), FIRST_EDGE, VDD)


def test_garbled_decision_traces_fail():
    time, bit, difference, clock = decisions(INPUTS)
    garbled = difference.copy()
    garbled[100] = np.nan
    with pytest.raises(sim.SimulationError, match="not finite"):
        sim.decision_errors(time, bit, garbled, clock, FIRST_EDGE, VDD)
    with pytest.raises(sim.SimulationError, match="different lengths"):
        sim.decision_errors(time, bit[:-1], difference, clock, FIRST_EDGE, VDD)
    with pytest.raises(sim.SimulationError, match="never rises"):
        sim.decision_errors(time, bit, difference, np.zeros_like(clock), FIRST_EDGE, VDD)
    with pytest.raises(sim.SimulationError, match="between logic levels"):
        sim.decision_errors(time, np.full_like(bit, VDD / 2), difference, clock, FIRST_EDGE, VDD)


# SETTLED SWING

def test_settled_swing_reads_the_end_of_each_phase_and_ignores_the_glitches():
    cycles = 6
    time = np.linspace(0, FIRST_EDGE + (cycles + 1) * sim.PERIOD, (cycles + 1) * 2000 + 1)
    offset = (time - FIRST_EDGE) % sim.PERIOD
    phase = np.where(offset < 0.5 * sim.PERIOD, 1.0, -1.0)
    glitch = 0.2 * (((offset % (0.5 * sim.PERIOD)) < 40e-9) & (time > FIRST_EDGE))
    x1p = 0.55 + 0.15 * phase + glitch
    x1n = 0.55 - 0.15 * phase - glitch
    x2p = 0.60 + 0.05 * phase
    x2n = 0.50 - 0.05 * phase
    swing = sim.settled_swing(time, x1p, x1n, x2p, x2n, FIRST_EDGE, cycles)
    assert swing["settled_max_v"] == pytest.approx(0.70, abs=1e-6)
    assert swing["settled_min_v"] == pytest.approx(0.40, abs=1e-6)
    assert swing["x1_diff_max_v"] == pytest.approx(0.30, abs=1e-6)
    assert swing["x2_diff_max_v"] == pytest.approx(0.20, abs=1e-6)
    assert swing["x1_cm_max_v"] == pytest.approx(0.55, abs=1e-6) and swing["x1_cm_min_v"] == pytest.approx(0.55, abs=1e-6)
    assert swing["x2_cm_max_v"] == pytest.approx(0.55, abs=1e-6)


def test_settled_swing_refuses_a_short_or_garbled_record():
    time = np.linspace(0, FIRST_EDGE + 2 * sim.PERIOD, 4001)
    flat = np.full_like(time, 0.55)
    with pytest.raises(sim.SimulationError):
        sim.settled_swing(time, flat, flat, flat, flat, FIRST_EDGE, 4)
    garbled = flat.copy()
    garbled[len(time) // 3:] = np.nan
    with pytest.raises(sim.SimulationError, match="not finite"):
        sim.settled_swing(time, flat, garbled, flat, flat, FIRST_EDGE, 2)


def test_absolute_start_reaches_every_segment(tmp_path, monkeypatch):
    fake = FakeSpice(stopping=())
    monkeypatch.setattr(sim, "_run_once", fake)
    starts = []

    def timed(options, delay, restart, start):
        starts.append(start)
        return restartable(options, delay, restart)

    stop = FIRST_EDGE + 20 * sim.PERIOD
    sim.transient(timed, tmp_path, "run", stop, ["v(a)"], FIRST_EDGE, settled=2e-6, absolute=True)
    assert starts[0] == 0.0
    assert starts[1] == pytest.approx(begin_of(0.1 * sim.PERIOD), rel=1e-12)
    assert starts[2] == pytest.approx(starts[1] + sim.SEGMENT * sim.PERIOD, rel=1e-9)


# DECISIONS UNDER A COMPARATOR OFFSET

def test_a_comparator_offset_fits_one_threshold():
    inputs = [-3e-3, -2e-3, -1e-3, 0.5e-3, 1e-3]
    assert sim.threshold_misses(inputs, [False, False, True, True, True]) == (0, -2e-3, -1e-3)


def test_a_lost_decision_fits_no_threshold():
    inputs = [-3e-3, -2e-3, -1e-3, 0.5e-3, 1e-3]
    assert sim.threshold_misses(inputs, [False, True, False, True, True])[0] == 1
    assert sim.threshold_misses(inputs, [True, True, True, False, True])[0] == 1

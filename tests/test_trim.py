import math
from pathlib import Path

import numpy as np
import pytest

from kumsid import offset, sim, trim

STEP = 0.774e-3


def test_codes_either_side_of_zero_give_half_steps():
    assert trim.residual(0.0, 15, STEP) == pytest.approx(-STEP / 2)
    assert trim.residual(0.0, 16, STEP) == pytest.approx(STEP / 2)
    assert trim.residual(0.0, 0, STEP) == pytest.approx(-31 * STEP / 2)


@pytest.mark.parametrize("offset, code", [(0.388e-3, 15), (-0.388e-3, 16), (0.0, 16), (11.9e-3, 0), (-11.9e-3, 31)])
def test_nearest_code_at_the_review_cases(offset, code):
    assert trim.nearest_code(offset, STEP) == code


def test_residual_stays_within_half_a_step_over_the_range():
    for tenth in range(-115, 116):
        offset = tenth * 1e-4
        left = trim.residual(offset, trim.nearest_code(offset, STEP), STEP)
        assert abs(left) <= STEP / 2 + 1e-12


def test_sign_follows_the_offset():
    assert trim.nearest_code(3e-3, STEP) < 15 < 16 < trim.nearest_code(-3e-3, STEP)


def test_a_step_twice_too_large_picks_another_code():
    assert trim.nearest_code(3e-3, STEP) != trim.nearest_code(3e-3, 2 * STEP)


def test_offsets_beyond_the_range_clamp():
    assert trim.nearest_code(40e-3, STEP) == 0
    assert trim.nearest_code(-40e-3, STEP) == 31


@pytest.mark.parametrize("offset, step", [(math.nan, STEP), (0.0, 0.0), (0.0, -STEP), (math.inf, STEP)])
def test_garbled_inputs_fail(offset, step):
    with pytest.raises(ValueError):
        trim.nearest_code(offset, step)


def test_windows_follow_one_another():
    points = [(27, 1.2, 16), (27, 1.2, 15), (27, 1.2, 0)]
    starts, end = offset.windows(points, first=6, pattern=4)
    assert starts == [6, 18, 30] and end == 42


def test_probe_windows_take_one_cycle():
    points = [(27, 1.2, 16), (27, 1.2, 0, "probe"), (27, 1.2, 31, "probe"), (27, 1.2, 15)]
    starts, end = offset.windows(points, first=6, pattern=2)
    assert starts == [6, 12, 13, 14] and end == 20


def test_only_listed_conditions_take_the_coarse_step():
    held = [(27, 1.08), (0, 1.2)]
    assert offset.max_step((27, 1.08), held) == offset.COARSE_STEP == "50n"
    assert offset.max_step([0, 1.2], held) == "50n"
    # the condition the steps are read at, and a held one with temperature and supply swapped
    assert offset.max_step((27, 1.2), held) == offset.MAX_STEP == "20n"
    assert offset.max_step((1.2, 0), held) == "20n"
    assert offset.max_step((27, 1.08)) == "20n"


def test_first_tries_after_a_stop_nudge_reltol():
    tries = offset.fallback(".options method=gear reltol=1e-3 rshunt=1e12")
    assert tries[:4] == tuple(f".options method=gear reltol={value} rshunt=1e12"
                              for value in ("0.0009", "0.0008", "0.0011", "0.0007"))
    assert tries[4:] == offset.FALLBACK


def test_tries_after_a_stop_skip_the_options_a_run_started_with():
    tries = offset.fallback(offset.FALLBACK[0])
    assert offset.FALLBACK[0] not in tries and tries[-1] == offset.FALLBACK[1]


def test_options_without_reltol_go_straight_to_the_tighter_tries():
    assert offset.fallback(".options method=gear rshunt=1e12") == offset.FALLBACK


class FakeTransients:
    """Stands in for ngspice: each deck's transients write their files, and a transient listed in
    `stopping` for that run writes half its record."""

    def __init__(self, folder, stopping, error=None):
        self.folder, self.stopping, self.error, self.decks = folder, stopping, error, []

    def __call__(self, text, folder, name, minutes, stops=False):
        run = len(self.decks)
        self.decks.append(text)
        if self.error and run == 0:
            raise sim.SimulationError(self.error)
        for line in text.splitlines():
            if line.startswith("tran "):
                stop = float(line.split()[2])
            if line.startswith("wrdata "):
                stem = line.split()[1]
                short = stem in self.stopping.get(run, ())
                time = np.linspace(0, stop / 2 if short else float(f"{stop:.6e}"), 11)
                np.savetxt(Path(folder) / stem, np.column_stack([time, time]))
        return ""


def transients(folder):
    # stops as the readings give them, which the deck rounds to seven digits
    stops = [1.0000004e-5, 2.12345678e-5, 3.3333333e-5]
    blocks = [[f"tran 10n {stop:.6e} 0 50n", f"wrdata t{k}.txt v(a)", "destroy all"] for k, stop in enumerate(stops)]
    files = [folder / f"t{k}.txt" for k in range(3)]
    return ["* deck", ".options method=gear reltol=1e-3"], blocks, files, stops


def test_only_the_transients_that_stop_run_again(tmp_path, monkeypatch):
    fake = FakeTransients(tmp_path, {0: ("t1.txt",)})
    monkeypatch.setattr(sim, "_run_once", fake)
    circuit, blocks, files, stops = transients(tmp_path)
    tries = [".options method=gear reltol=1e-3", ".options method=gear reltol=0.0009"]
    offset.run_transients(circuit, blocks, files, stops, tmp_path, "t", 1, tries)
    assert len(fake.decks) == 2
    assert "t1.txt" in fake.decks[1] and "t0.txt" not in fake.decks[1] and "t2.txt" not in fake.decks[1]
    assert "reltol=0.0009" in fake.decks[1]


def test_transients_that_stop_in_every_try_fail(tmp_path, monkeypatch):
    fake = FakeTransients(tmp_path, {0: ("t2.txt",), 1: ("t2.txt",)})
    monkeypatch.setattr(sim, "_run_once", fake)
    circuit, blocks, files, stops = transients(tmp_path)
    with pytest.raises(sim.SimulationError):
        offset.run_transients(circuit, blocks, files, stops, tmp_path, "t", 1, ["a", "b"])


def test_an_error_other_than_a_stop_is_not_tried_again(tmp_path, monkeypatch):
    fake = FakeTransients(tmp_path, {}, error="t: ngspice failed (unable to open x)")
    monkeypatch.setattr(sim, "_run_once", fake)
    circuit, blocks, files, stops = transients(tmp_path)
    with pytest.raises(sim.SimulationError):
        offset.run_transients(circuit, blocks, files, stops, tmp_path, "t", 1, ["a", "b"])
    assert len(fake.decks) == 1


def test_a_failed_operating_point_runs_every_transient_again(tmp_path, monkeypatch):
    fake = FakeTransients(tmp_path, {}, error=f"t: ngspice failed ({sim.OPERATING_POINT})")
    monkeypatch.setattr(sim, "_run_once", fake)
    circuit, blocks, files, stops = transients(tmp_path)
    offset.run_transients(circuit, blocks, files, stops, tmp_path, "t", 1, ["a", "b"])
    assert len(fake.decks) == 2 and all(f"t{k}.txt" in fake.decks[1] for k in range(3))


def test_each_transient_reports_the_options_it_went_through_with(tmp_path, monkeypatch):
    fake = FakeTransients(tmp_path, {0: ("t1.txt",)})
    monkeypatch.setattr(sim, "_run_once", fake)
    circuit, blocks, files, stops = transients(tmp_path)
    used = offset.run_transients(circuit, blocks, files, stops, tmp_path, "t", 1, ["a", "b"])
    assert used == ["a", "b", "a"]


class FakeReading:
    """A reading whose value is a function of the options line, which stops at the lines in
    `stopping` and goes through at `then` in their place."""

    def __init__(self, value, stopping=(), then="b"):
        self.value, self.stopping, self.then, self.calls = value, stopping, then, []

    def __call__(self, name, options):
        self.calls.append((name, options))
        line = self.then if options in self.stopping else options
        return self.value + {"a": 0.0, "b": 0.1, "c": 0.2}[line], line


def test_readings_alike_read_once_when_none_stops():
    reads = {"x": FakeReading(1.0), "y": FakeReading(2.0)}
    assert offset.alike(reads, "a") == {"x": 1.0, "y": 2.0}
    assert [len(read.calls) for read in reads.values()] == [1, 1]


@pytest.mark.parametrize("stopping", ["x", "y"])
def test_a_reading_that_stops_has_the_others_read_again_at_its_options(stopping):
    reads = {"x": FakeReading(1.0, ("a",) if stopping == "x" else ()),
             "y": FakeReading(2.0, ("a",) if stopping == "y" else ())}
    found = offset.alike(reads, "a")
    # every value at line b, so the difference holds no solver error between lines
    assert found == {"x": pytest.approx(1.1), "y": pytest.approx(2.1)}
    other = reads["y" if stopping == "x" else "x"]
    assert other.calls[-1] == (("y" if stopping == "x" else "x") + "_round1", "b")
    assert len(reads[stopping].calls) == 1


def test_readings_that_never_agree_fail():
    reads = {"x": FakeReading(1.0, ("a", "c"), then="b"), "y": FakeReading(2.0, ("b",), then="c")}
    with pytest.raises(sim.SimulationError):
        offset.alike(reads, "a", rounds=3)


# HELD RESIDUALS

def test_held_residuals_add_share_and_trim():
    left, worst = trim.held_residuals({(27, 1.2): 0.40e-3, (85, 1.32): 0.90e-3}, -0.01e-3, -0.39e-3)
    assert left[(27, 1.2)] == pytest.approx(0.0)
    assert left[(85, 1.32)] == pytest.approx(0.50e-3)
    assert worst == pytest.approx(0.50e-3)


@pytest.mark.parametrize("first, second", [(-0.7e-3, 0.2e-3), (0.2e-3, -0.7e-3)])
def test_held_residuals_take_the_largest_magnitude_in_either_order(first, second):
    _, worst = trim.held_residuals({(0, 1.08): first, (85, 1.32): second}, 0.0, 0.0)
    assert worst == pytest.approx(0.7e-3)


@pytest.mark.parametrize("untrimmed, share, step", [({}, 0.0, 0.0), ({(0, 1.2): float("nan")}, 0.0, 0.0),
                                                    ({(0, 1.2): 1e-3}, None, 0.0), ({(0, 1.2): "1e-3"}, 0.0, 0.0)])
def test_held_residuals_fail_on_garbled_inputs(untrimmed, share, step):
    with pytest.raises(ValueError):
        trim.held_residuals(untrimmed, share, step)

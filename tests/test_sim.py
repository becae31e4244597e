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
    # the first segment stops and runs again with the next options, then the second segment follows
    assert len(fake.decks) == 3
    assert sim.OPTIONS[1] in fake.decks[1]
    assert ".ic v(a)" in fake.decks[2] and sim.OPTIONS[0] in fake.decks[2]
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

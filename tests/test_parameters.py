import math
import os
from pathlib import Path

import numpy as np
import pytest

from kumsid import model, parameters, sim

CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
NETLIST = CASES / "parameters_netlist.spice"

# Inputs and DAC bits of integrator 1's bench over its two groups of eight cycles
INPUTS = np.array(parameters.INPUT_PATTERN * parameters.GROUPS1) * parameters.INPUT_STEP
BITS = np.array(parameters.BIT_PATTERN * parameters.GROUPS1, dtype=float)


# HELD VALUES

def test_held_values_read_each_cycle_at_its_phase():
    time = np.linspace(0, parameters.START + 20 * parameters.PERIOD, 4001)
    cycles = (time - parameters.START) / parameters.PERIOD
    assert parameters.held_values(time, cycles, 3, 4) == pytest.approx([3.2, 4.2, 5.2, 6.2])
    assert parameters.held_values(time, cycles, 3, 2, phase=0.5) == pytest.approx([3.5, 4.5])


def test_held_values_beyond_the_record_fail():
    time = np.linspace(0, parameters.START + 5 * parameters.PERIOD, 501)
    with pytest.raises(sim.SimulationError):
        parameters.held_values(time, time, 3, 4)


# STEP FIT

def test_step_fit_leaves_out_a_constant_and_linear_drift():
    cycle = np.arange(INPUTS.size)
    steps = 0.25 * INPUTS - 0.1 * BITS + 3e-3 + 2e-4 * cycle
    held = 0.4 + np.concatenate([[0], np.cumsum(steps)])
    found = parameters.step_fit(held, {"u": INPUTS, "bit": BITS})
    assert found == pytest.approx({"u": 0.25, "bit": -0.1}, abs=1e-12)


@pytest.mark.parametrize("held, regressors", [
    (np.zeros(4), {"u": INPUTS[:3]}),
    (np.r_[np.zeros(16), math.nan], {"u": INPUTS}),
    (np.zeros(17), {"u": INPUTS[:15]}),
    (np.zeros(17), {"u": INPUTS, "twice": 2 * INPUTS}),
    (np.zeros(17), {"u": INPUTS, "level": np.ones(16)}),
], ids=["four held values", "nan", "short regressor", "same regressor twice", "constant regressor"])
def test_step_fit_with_garbled_inputs_fails(held, regressors):
    with pytest.raises(ValueError):
        parameters.step_fit(held, regressors)


# INTEGRATOR 1

def x1_record(x2, a1=0.33, reference=1.02, g=0.052):
    """x1 at the start of each cycle from x1[n+1] = x1[n] + a1 u - a1 reference 0.6 bit - g x2 + drift."""
    cycle = np.arange(INPUTS.size)
    steps = a1 * INPUTS - a1 * reference * model.FULL_SCALE * BITS - g * x2 + 1.5e-3 + 4e-5 * cycle
    return 0.05 + np.concatenate([[0], np.cumsum(steps)])


def test_integrator1_values_return_the_difference_equation():
    plus, minus = x1_record(parameters.X2_STEP), x1_record(-parameters.X2_STEP)
    found = parameters.integrator1_values(plus, minus, INPUTS, BITS)
    assert found == pytest.approx({"a1": 0.33, "reference": 1.02, "g": 0.052}, rel=1e-9)


def test_swapped_records_flip_g():
    plus, minus = x1_record(parameters.X2_STEP), x1_record(-parameters.X2_STEP)
    found = parameters.integrator1_values(minus, plus, INPUTS, BITS)
    assert found["g"] == pytest.approx(-0.052, rel=1e-9)
    assert found["a1"] == pytest.approx(0.33, rel=1e-9)


def test_reference_of_the_other_sign_reads_back():
    plus, minus = (x1_record(level, reference=-1.02) for level in (parameters.X2_STEP, -parameters.X2_STEP))
    assert parameters.integrator1_values(plus, minus, INPUTS, BITS)["reference"] == pytest.approx(-1.02, rel=1e-9)


def test_g_scales_with_the_x2_step():
    plus, minus = x1_record(0.1), x1_record(-0.1)
    assert parameters.integrator1_values(plus, minus, INPUTS, BITS, x2=0.1)["g"] == pytest.approx(0.052, rel=1e-9)


def test_x1_against_the_input_fails():
    plus, minus = (x1_record(level, a1=-0.33) for level in (parameters.X2_STEP, -parameters.X2_STEP))
    with pytest.raises(ValueError):
        parameters.integrator1_values(plus, minus, INPUTS, BITS)


def test_records_of_different_length_fail():
    plus, minus = x1_record(parameters.X2_STEP), x1_record(-parameters.X2_STEP)
    with pytest.raises(ValueError):
        parameters.integrator1_values(plus, minus[:-1], INPUTS, BITS)


def test_integrator1_record_with_nan_fails():
    plus, minus = x1_record(parameters.X2_STEP), x1_record(-parameters.X2_STEP)
    minus[5] = math.nan
    with pytest.raises(ValueError):
        parameters.integrator1_values(plus, minus, INPUTS, BITS)


# COMPARATOR THRESHOLD

def bisection(offset, slope=0.05, intercept=0.0, supply=1.2):
    """Decision rows of the bench's bisection on u for a comparator input of slope u + intercept,
    decided high where the comparator input plus `offset` is above zero."""
    rows = []

    def decide(u):
        comparator_input = slope * u + intercept
        high = comparator_input + offset > 0
        rows.append([u, comparator_input, supply if high else 0.0, supply])
        return high

    decide(-model.FULL_SCALE)
    decide(model.FULL_SCALE)
    low, high = -model.FULL_SCALE, model.FULL_SCALE
    for _ in range(parameters.BISECTIONS):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return rows


@pytest.mark.parametrize("offset", [7e-3, -7e-3])
def test_threshold_returns_the_comparator_offset(offset):
    assert parameters.threshold(bisection(offset)) == pytest.approx(offset, abs=5e-6)


def test_threshold_holds_the_summer_offset():
    assert parameters.threshold(bisection(5e-3, intercept=2e-3)) == pytest.approx(7e-3, abs=5e-6)


def test_threshold_refers_u_through_the_slope():
    assert parameters.threshold(bisection(3e-3, slope=0.1)) == pytest.approx(3e-3, abs=1e-5)


def test_threshold_takes_the_highest_low_and_the_lowest_high():
    # lows at -0.3 and -0.05, highs at 0.15 and 0.4, so the gap is centred on u = 0.05
    rows = [[u, 0.05 * u, 1.2 if u > 0 else 0.0, 1.2] for u in (-0.3, -0.05, 0.15, 0.4)]
    assert parameters.threshold(rows) == pytest.approx(-0.05 * 0.05)
    assert parameters.threshold(rows[::-1]) == pytest.approx(-0.05 * 0.05)


def test_threshold_compares_each_level_with_half_its_supply():
    # 0.56 V is low at 1.2 V and high at 1.08 V, so the gap lies between u = 0 and 0.2
    rows = [[-0.2, -0.01, 0.56, 1.2], [0.0, 0.0, 0.5, 1.08], [0.2, 0.01, 0.56, 1.08]]
    assert parameters.threshold(rows) == pytest.approx(-0.05 * 0.1)


def test_threshold_with_a_falling_comparator_input_fails():
    rows = [[u, -0.05 * u, 1.2 if u > 0 else 0.0, 1.2] for u in (-0.3, -0.05, 0.15, 0.4)]
    with pytest.raises(ValueError):
        parameters.threshold(rows)


@pytest.mark.parametrize("rows", [
    [],
    [[-0.6, -0.03, 0.0, 1.2], [0.6, 0.03, 1.2, 1.2]],
    [[-0.6, -0.03, 0.0, 1.2], [0.0, math.nan, 0.0, 1.2], [0.6, 0.03, 1.2, 1.2]],
    [[-0.6, -0.03, 0.0], [0.0, 0.0, 0.0], [0.6, 0.03, 1.2]],
    [[-0.6, -0.03, 1.2, 1.2], [0.0, 0.0, 1.2, 1.2], [0.6, 0.03, 1.2, 1.2]],
    [[-0.6, -0.03, 0.0, 1.2], [0.0, 0.0, 0.0, 1.2], [0.6, 0.03, 0.0, 1.2]],
    [[-0.6, -0.03, 0.0, 1.2], [-0.1, -0.005, 1.2, 1.2], [0.1, 0.005, 0.0, 1.2], [0.6, 0.03, 1.2, 1.2]],
], ids=["empty", "two rows", "nan", "three columns", "all high", "all low", "low above high"])
def test_threshold_with_garbled_decisions_fails(rows):
    with pytest.raises(ValueError):
        parameters.threshold(rows)


# DECISION LOG

def test_decisions_read_from_the_log():
    rows = parameters.read_decisions((CASES / "parameters_decisions.log").read_text())
    assert len(rows) == 6
    assert rows[1] == [0.6, 0.03, 1.19987, 1.2]
    # high from u = -0.075 up, low from u = -0.15 down, on 0.05 V/V
    assert parameters.threshold(rows) == pytest.approx(0.05 * 0.1125)


@pytest.mark.parametrize("text", [
    "",
    "Circuit: * comparator offset\nngspice-42 done\n",
    "decision = 0.3 0.015 level 1.2\n",
    "decision = 0.3 0.015 1.2\n",
    "decision = 0.3 0.015 1.2 1.2 1.2\n",
], ids=["empty", "no decisions", "text in a number", "three numbers", "five numbers"])
def test_garbled_decision_log_fails(text):
    with pytest.raises(ValueError):
        parameters.read_decisions(text)


# NOISE

FREQUENCY = np.logspace(0, 5, 101)


def test_flicker_fit_returns_the_white_floor_and_coefficient():
    density = np.sqrt(4e-16 + 2.5e-13 / FREQUENCY)
    white, coefficient = parameters.flicker_fit(FREQUENCY, density)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert coefficient == pytest.approx(2.5e-13, rel=1e-6)


def test_flicker_fit_reads_only_its_band():
    # above 1 kHz a second white level that the fit must not see
    density = np.sqrt(4e-16 + 2.5e-13 / FREQUENCY + 1e-14 * (FREQUENCY > 1.5e3))
    assert parameters.flicker_fit(FREQUENCY, density) == pytest.approx((4e-16, 2.5e-13), rel=1e-6)


@pytest.mark.parametrize("frequency, density, band", [
    (FREQUENCY, np.r_[np.full(50, 1e-7), math.nan, np.full(50, 1e-7)], (30.0, 1e3)),
    (FREQUENCY, np.r_[np.full(50, 1e-7), 0.0, np.full(50, 1e-7)], (30.0, 1e3)),
    (FREQUENCY, np.full(100, 1e-7), (30.0, 1e3)),
    (FREQUENCY, np.full(101, 1e-7), (30.0, 40.0)),
    (FREQUENCY, np.sqrt(4e-16 + 1e-19 * FREQUENCY), (30.0, 1e3)),
], ids=["nan", "zero", "wrong length", "three points in band", "rising"])
def test_flicker_fit_with_garbled_spectrum_fails(frequency, density, band):
    with pytest.raises(ValueError):
        parameters.flicker_fit(frequency, density, band)


def test_integrated_white_density():
    assert parameters.integrated(FREQUENCY, np.full(101, 10e-9)) == pytest.approx(1e-16 * (1e5 - 1), rel=1e-12)


def test_integrated_spectrum_rising_with_frequency():
    # S = 1e-18 f, which the trapezoid integrates exactly on any grid
    density = np.sqrt(1e-18 * FREQUENCY)
    assert parameters.integrated(FREQUENCY, density) == pytest.approx(1e-18 * (1e10 - 1) / 2, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e3], [1e-8]),
    ([1e3, 1e2, 1e4], [1e-8] * 3),
    ([1e2, 1e3, 1e3], [1e-8] * 3),
    ([1e2, 1e3, 1e4], [1e-8, math.inf, 1e-8]),
], ids=["one point", "falling", "repeated", "not finite"])
def test_integrated_with_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        parameters.integrated(frequency, density)


# WRDATA TABLES

def test_table_columns_by_name():
    table = parameters.read_table(CASES / "parameters_table_good.txt")
    assert sorted(table) == ["frequency", "inoise_spectrum"]
    assert table["frequency"] == pytest.approx([10.0, 100.0, 1e3, 1e4])
    assert table["inoise_spectrum"][1] == pytest.approx(6.4e-8)


@pytest.mark.parametrize("case", ["empty", "header_only", "cut", "text", "nan", "wrong_column", "same_name", "missing"])
def test_garbled_table_fails(case):
    with pytest.raises(sim.SimulationError):
        parameters.read_table(CASES / f"parameters_table_{case}.txt")


# CAPACITORS
# cap_cmim at cap_typ: 1.5 fF/um^2 and 0.04 fF/um. A 10 um square is 150 + 1.6 fF.

def kit_header(folder, section="cap_typ", temp="27"):
    path = Path(folder) / "header.spice"
    path.write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n.lib {MODELS}/cornerCAP.lib {section}\n.temp {temp}\n")
    return path


@pytest.fixture
def header(tmp_path):
    assert (MODELS / "cornerCAP.lib").exists(), f"the kit's corner library is missing under {MODELS}"
    return kit_header(tmp_path)


@pytest.mark.parametrize("section, area", [("cap_typ", 1.5e-15), ("cap_bcs", 1.35e-15), ("cap_wcs", 1.65e-15)])
def test_cmim_card_of_the_kit_corners(header, section, area):
    found = parameters.cmim_card(kit_header(header.parent, section))
    assert found == pytest.approx((area, 40e-18), rel=1e-12)


@pytest.mark.parametrize("section", ["cap_typ_stat", "cap_fast"])
def test_cmim_card_of_a_section_without_a_plain_area_fails(header, section):
    # cap_typ_stat draws cap_carea from a distribution; cap_fast is not in the kit
    with pytest.raises(ValueError):
        parameters.cmim_card(kit_header(header.parent, section))


def test_cmim_card_of_a_header_without_a_section_fails():
    with pytest.raises(ValueError):
        parameters.cmim_card(CASES / "parameters_header_no_section.spice")


def test_cmim_card_of_a_header_without_the_library_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 27\n")
    with pytest.raises(ValueError):
        parameters.cmim_card(path)


def test_capacitor_roles_from_the_netlist(header):
    found = parameters.capacitors(header, NETLIST)
    expected = {"cs1": 303.2e-15, "ci1": 753.6e-15, "g": (38.3e-15 + 45.88e-15) / 2, "trim": 54.96e-15,
                "cs2": 97.28e-15, "ci2": 272.16e-15, "parasitic": (6.5e-15 + 4.5e-15) / 2}
    assert found == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("case", ["parameters_netlist_one_side.spice", "parameters_netlist_no_integrator2.spice"])
def test_netlist_without_a_role_fails(header, case):
    with pytest.raises(ValueError):
        parameters.capacitors(header, CASES / case)


# KT/C

def test_temperature_from_the_header_or_the_argument(header, tmp_path):
    assert parameters.temperature(header) == 27.0
    assert parameters.temperature(header, 125) == 125.0
    path = tmp_path / "bare.spice"
    path.write_text(".lib cornerCAP.lib cap_typ\n")
    with pytest.raises(ValueError):
        parameters.temperature(path)


def test_sampled_noise_of_the_netlist(header):
    # 4 kT/C of Cs1, the trim and g capacitors and the top plate, referred through Cs1
    kelvin = 27 + 273.15
    first = math.sqrt(4 * 1.380649e-23 * kelvin * (303.2e-15 + 54.96e-15 + 42.09e-15 + 5.5e-15)) / 303.2e-15
    second = math.sqrt(4 * 1.380649e-23 * kelvin / 97.28e-15)
    assert parameters.sampled_noise(header, NETLIST) == pytest.approx((first, second), rel=1e-9)
    hot = parameters.sampled_noise(header, NETLIST, temp=125)
    assert hot[1] == pytest.approx(second * math.sqrt((125 + 273.15) / kelvin), rel=1e-9)


# NETLIST READING

@pytest.mark.parametrize("word, value", [("10u", 10e-6), ("5.2f", 5.2e-15), ("2.5P", 2.5e-12), ("3n", 3e-9),
                                         ("0.5m", 0.5e-3), ("1e-15", 1e-15), ("-4", -4.0)])
def test_number_with_a_scale(word, value):
    assert parameters._number(word) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["", "ten", "1meg", "1.2.3", "u"])
def test_garbled_number_fails(word):
    with pytest.raises(ValueError):
        parameters._number(word)


def test_subcircuits_by_lower_case_name():
    text = "* top\nX1 a b cell\n.SUBCKT Cell A B\nR1 A B 1k\nC1 A 0 1f\n.ENDS Cell\n.subckt other c\n.ends\nR9 x y 1\n"
    assert parameters._subcircuits(text) == {"cell": [["R1", "A", "B", "1k"], ["C1", "A", "0", "1f"]], "other": []}


def test_mos_devices_of_ota1():
    assert parameters._mos_devices(NETLIST, "ota1") == [("xm1", "sg13_lv_pmos"), ("xm2", "sg13_lv_pmos"),
                                                        ("xm4", "sg13_lv_nmos")]


@pytest.mark.parametrize("cell", ["trim_dac", "ota2"])
def test_cell_without_mos_devices_fails(cell):
    with pytest.raises(ValueError):
        parameters._mos_devices(NETLIST, cell)


# TRANSIENTS TAKEN ALIKE

class FakeRuns:
    """Each call returns the next of `results`, which names the line each transient went through
    with; records the label and the options lines it was given."""

    def __init__(self, *results):
        self.results, self.calls = list(results), []

    def __call__(self, label, lines):
        self.calls.append((label, list(lines)))
        return list(self.results.pop(0))


TRIES = ["a", "b", "c", "d"]


def test_alike_transients_run_once_when_both_go_through_at_one_line():
    runs = FakeRuns(["a", "a"])
    assert parameters.transients_alike(runs, TRIES, "i1") == ["a", "a"]
    assert runs.calls == [("i1", TRIES)]


@pytest.mark.parametrize("first", [["a", "c"], ["c", "a"]])
def test_alike_transients_run_again_from_the_later_line(first):
    runs = FakeRuns(first, ["c", "c"])
    assert parameters.transients_alike(runs, TRIES, "i1") == ["c", "c"]
    assert runs.calls[1] == ("i1_alike", ["c", "d"])


@pytest.mark.parametrize("second", [["b", "c"], ["c", "b"]])
def test_alike_transients_moved_on_again_by_a_stop_in_the_rerun(second):
    runs = FakeRuns(["a", "b"], second, ["c", "c"])
    assert parameters.transients_alike(runs, TRIES, "i1") == ["c", "c"]
    assert [label for label, _ in runs.calls] == ["i1", "i1_alike", "i1_alike2"]
    assert runs.calls[1][1] == ["b", "c", "d"] and runs.calls[2][1] == ["c", "d"]


def test_alike_transients_that_never_meet_fail():
    runs = FakeRuns(["a", "b"], ["b", "c"], ["c", "d"])
    with pytest.raises(sim.SimulationError):
        parameters.transients_alike(runs, TRIES, "i1", rounds=2)
    assert len(runs.calls) == 3

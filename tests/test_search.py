import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kumsid import estimators, model, search

ROOT = Path(__file__).resolve().parents[1]
TRIAL_STARTS = [0, 2128, 4192, 6256, 8320]


class Pattern:
    """Stands in for the loop: the bit of each cycle is rule(cycle, code), cycles counted from the first call."""

    def __init__(self, rule):
        self.rule, self.cycle = rule, 0

    def run(self, u, code):
        bits = [self.rule(self.cycle + n, code) for n in range(len(u))]
        self.cycle += len(u)
        return np.array(bits)


class Garbled:
    def __init__(self, bits):
        self.bits = bits

    def run(self, u, code):
        return self.bits


def model_search(offset, **options):
    return search.search(model.Loop(model.Parameters(offset1=offset), seed=1), **options)


# CONSTANTS

def test_half_step_and_length():
    assert search.HALF_STEP == 344
    assert search.MIDDLE == 2 ** 19
    assert search.SEARCH_CYCLES == 10384
    assert search.SEARCH_CYCLES / model.CLOCK == pytest.approx(40.56e-3, abs=0.01e-3)


# PARAMETERS

SHORT = {"start_discard": 32, "trial_discard": 16, "peak": 64}


@pytest.mark.parametrize("peak, threshold", [(64, 2049), (1024, 524632)])
def test_threshold_follows_the_peak(peak, threshold):
    assert search.threshold(peak) == threshold
    assert search.Logic(peak=peak).threshold == threshold
    assert search.threshold(peak, half_step=0) == peak * peak // 2


def test_default_parameters_keep_the_search_length():
    assert search.search_cycles() == search.SEARCH_CYCLES
    assert search.search_cycles(**SHORT) == 32 + 5 * (16 + 128)


@pytest.mark.parametrize("offset, code", [(-2.755e-3, 19), (0.388e-3, 15)])
def test_short_search_on_the_model_settles(offset, code):
    result = model_search(offset, **SHORT)
    assert result.code == code and result.done
    assert result.bits.size == search.search_cycles(**SHORT)
    assert [cycle for cycle, _ in result.changes] == [0, 176, 320, 464, 608]


@pytest.mark.parametrize("options", [{"peak": 1}, {"peak": 2048}, {"peak": 64.5}, {"peak": "64"}, {"peak": True},
                                     {"trial_discard": 0}, {"start_discard": -1},
                                     {"start_discard": 120, "trial_discard": 16}])
def test_garbled_parameters_fail(options):
    with pytest.raises(ValueError):
        search.Logic(**options)
    with pytest.raises(ValueError):
        model_search(0.0, **options)


# SEARCH ON THE MODEL

@pytest.mark.parametrize("offset, code", [(0.388e-3, 15), (-0.388e-3, 16), (11.9e-3, 0), (-11.9e-3, 31)])
def test_model_offsets_end_on_the_nearest_code(offset, code):
    result = model_search(offset)
    assert result.code == code and result.done
    assert len(result.counts) == 5 and result.bits.size == search.SEARCH_CYCLES


@pytest.mark.parametrize("offset, nearest, truncated", [(0.388e-3, 15, 14), (0.6e-3, 15, 14), (-0.2e-3, 16, 15)])
def test_threshold_without_half_step_truncates(offset, nearest, truncated):
    assert model_search(offset).code == nearest
    assert model_search(offset, half_step=0).code == truncated


def test_trial_codes_change_right_after_each_count():
    result = model_search(-3e-3, cycles=search.SEARCH_CYCLES + 4)
    assert result.changes == [(0, 16), (2128, 24), (4192, 20), (6256, 18), (8320, 19)]
    assert result.code == 19
    assert not result.dones[:search.SEARCH_CYCLES].any() and result.dones[search.SEARCH_CYCLES:].all()
    assert np.array_equal(np.flatnonzero(np.diff(result.codes.astype(int))) + 1, TRIAL_STARTS[1:])


def test_chunks_and_single_cycles_read_the_same_bits():
    chunked = model_search(2.5e-3)
    single = model_search(2.5e-3, chunks=False)
    assert np.array_equal(chunked.bits, single.bits)
    assert chunked.changes == single.changes and chunked.counts == single.counts


# COUNT ARITHMETIC

def test_counts_of_a_density_set_by_the_code():
    # Ones in the first `code` cycles of every 32, a density of code / 32 and a count of code * 2^15
    # exactly, since 32 divides each counter's 1024 cycles.
    result = search.search(Pattern(lambda cycle, code: int(cycle % 32 < code)))
    assert result.counts == [16 * 2 ** 15, 24 * 2 ** 15, 20 * 2 ** 15, 18 * 2 ** 15, 17 * 2 ** 15]
    assert result.code == 16


def test_count_on_the_threshold_clears_the_bit():
    result = search.search(Pattern(lambda cycle, code: int(cycle % 32 < code)), half_step=0)
    assert result.counts[0] == search.MIDDLE
    assert result.code == 15


@pytest.mark.parametrize("position", [0, 1, 2, 1023, 1024, 1025, 2046, 2047])
def test_a_single_one_counts_its_weight(position):
    start = search.START_DISCARD + search.TRIAL_DISCARD
    result = search.search(Pattern(lambda cycle, code: int(cycle == start + position)))
    weight = position if position <= 1024 else 2048 - position
    assert result.counts == [weight, 0, 0, 0, 0]


@pytest.mark.parametrize("cycle", [79, 2128, 2143])
def test_discarded_cycles_count_nothing(cycle):
    result = search.search(Pattern(lambda now, code: int(now == cycle)))
    assert result.counts == [0] * 5


def test_the_counters_match_the_estimator_weights():
    generator = np.random.default_rng(7)
    pattern = generator.integers(0, 2, search.COUNT_CYCLES)
    weights = estimators.triangular_weights(search.COUNT_CYCLES)
    for bits in (pattern, 1 - pattern):
        logic = search.Logic()
        counts = [logic.edge(0) for _ in range(80)] + [logic.edge(int(bit)) for bit in bits]
        assert counts[:-1] == [None] * (80 + search.COUNT_CYCLES - 1)
        assert counts[-1] == int(np.dot(weights, bits))


# RESETS

def test_reset_in_mid_search_starts_again():
    plain = model_search(-3e-3)
    result = model_search(-3e-3, resets=[3000])
    assert result.code == plain.code == 19
    assert result.changes[:3] == [(0, 16), (2128, 24), (3000, 16)]
    assert result.changes[3][0] == 3001 + 2128
    assert result.bits.size == 3001 + search.SEARCH_CYCLES
    assert result.codes[3000] == 16 and not result.dones.any()


def test_reset_after_done_drops_done():
    result = model_search(-3e-3, resets=[10390], cycles=10390 + 10)
    assert result.dones[10384:10390].all() and not result.dones[10390:].any()
    assert result.changes[-1] == (10390, 16)


def test_held_cycles_keep_the_search_idle():
    result = model_search(-3e-3, resets=range(500, 520))
    assert (result.codes[500:520] == 16).all()
    assert result.changes[1][0] == 520 + 2128
    assert result.bits.size == 520 + search.SEARCH_CYCLES


# GARBLED INPUT

@pytest.mark.parametrize("bits", [[2], [0.5], [-1], [math.nan], [], [0, 1], ["1"], None, [[0]]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        search.search(Garbled(bits), chunks=False)


def test_a_garbled_bit_inside_a_chunk_fails():
    with pytest.raises(ValueError):
        search.search(Pattern(lambda cycle, code: 3 if cycle == 900 else 0))


@pytest.mark.parametrize("options", [{"resets": [-1]}, {"cycles": 0}, {"cycles": 2.5}, {"cycles": 10, "resets": [10]}])
def test_garbled_arguments_fail(options):
    with pytest.raises(ValueError):
        search.search(Pattern(lambda cycle, code: 0), **options)


def test_an_object_without_run_fails():
    with pytest.raises(ValueError):
        search.search(object())


# RTL BENCH

@pytest.fixture(scope="module")
def bench():
    specification = importlib.util.spec_from_file_location("trim_rtl", ROOT / "benches" / "trim_rtl.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_crafted_counts_straddle_the_threshold(bench):
    result = search.search(bench.Crafted())
    assert result.counts == [524632, 524631, 0, 2 ** 20, 524631]
    assert result.code == 0b01101


def test_a_count_out_of_reach_fails(bench):
    with pytest.raises(ValueError):
        bench.weighted_bits(2 ** 20 + 1, 1)
    with pytest.raises(ValueError):
        bench.weighted_bits(0, 1)


def test_bench_cases_cover_every_boundary_both_sides(bench):
    names = [case[0] for case in bench.cases()]
    assert len(names) == len(set(names)) == 4 + 62 + 3
    assert "boundary00_above" in names and "boundary30_below" in names


@pytest.mark.parametrize("output", ["", "failures = 0\nfailures = 0\n", "failures = x\n", "failures = -1\n"])
def test_a_missing_or_garbled_figure_fails(bench, output):
    with pytest.raises(bench.BenchError):
        bench.figure(output, "failures", "log")


def test_the_bench_fails_without_its_tools(bench, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.main()


def test_the_bench_fails_without_a_run_folder(bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()


def test_a_failing_command_fails(bench, tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run(["false"], tmp_path, "false.log")


def test_cases_that_break_off_differ_or_are_missing_count_as_failures(bench, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the SystemVerilog bench")
    good = bench.write_case(tmp_path, "good", model.Loop(model.Parameters(offset1=-3e-3)), (), ())
    lines = good.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:5000]) + "\n")
    (tmp_path / "early.txt").write_text("\n".join(["4999", *lines[1:5000]]) + "\n")
    altered = lines[:]
    reset, test, bit, code, done = altered[5001].split()
    altered[5001] = " ".join([reset, test, bit, str(int(code) ^ 1), done])
    (tmp_path / "altered.txt").write_text("\n".join(altered) + "\n")
    names = ["good", "short", "early", "altered"]
    (tmp_path / "cases.txt").write_text("5\n" + "".join(f"{tmp_path / name}.txt\n" for name in names))

    bench.run(["iverilog", "-g2012", "-o", "tb.vvp", str(bench.RTL), str(bench.BENCH)], tmp_path, "compile.log")
    output = bench.run(["vvp", "-n", "tb.vvp", "+cases=cases.txt"], tmp_path, "tb.log")
    assert bench.figure(output, "cases", "tb.log") == 2
    assert bench.figure(output, "failures", "tb.log") == 4


# RTL PARAMETERS

def elaborate(folder, parameters):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the SystemVerilog bench")
    overrides = ", ".join(f".{name}({value})" for name, value in parameters.items())
    top = Path(folder) / "top.sv"
    top.write_text("module top;\n"
                   "    logic [4:0] code, dac;\n"
                   "    logic done;\n"
                   f"    kumsid_trim #({overrides}) dut (.CLK(1'b0), .RST_N(1'b0), .TEST(1'b0), .BIT(1'b0),\n"
                   "        .TRIM(5'd0), .CODE(code), .DONE(done), .DAC(dac));\n"
                   '    initial $display("threshold = %0d", dut.THRESHOLD);\n'
                   "endmodule\n")
    program = Path(folder) / "top.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "top", "-o", str(program), str(top),
                               str(ROOT / "rtl" / "kumsid_trim.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        return None
    return subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True).stdout


@pytest.mark.parametrize("peak", [64, 1024])
def test_rtl_threshold_matches_the_model(peak, tmp_path):
    assert f"threshold = {search.threshold(peak)}" in elaborate(tmp_path, {"PEAK": peak})


@pytest.mark.parametrize("parameters", [{"PEAK": 2048}, {"PEAK": 1}, {"TRIAL_DISCARD": 0},
                                        {"START_DISCARD": 120, "TRIAL_DISCARD": 16}])
def test_rtl_refuses_parameters_its_registers_cannot_hold(parameters, tmp_path):
    assert elaborate(tmp_path, parameters) is None

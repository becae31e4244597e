import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from kumsid import model, results

ROOT = Path(__file__).resolve().parents[1]
MEASURED = dataclasses.replace(model.Parameters(), a1=0.3328, g=8.96e-4, gain1=1657.0, gain2=1375.0,
                               noise1=2.05e-4)


# RUN FOLDER

def log(folder, lines):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("parameters: integrator1 took 201 s\n" + "\n".join(lines) + "\n")


def model_lines(parameters, sndr_db):
    lines = [f"{name} = {getattr(parameters, name):.6g}" for name in results.PARAMETERS]
    tones = [f"sndr_{round(bin_ * model.CLOCK / 2 ** 16)}hz_db = {sndr_db + 0.1 * index}"
             for index, bin_ in enumerate(model.tone_bins())]
    return lines + ["ntf_zero_hz = 761.9", *tones, f"sndr_db = {sndr_db}"]


def make_run(root, model_tt=None):
    spec = root / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "sndr,tt,80.54,dB,schematic\n"
        "sndr,ff_hot,80.22,dB,schematic\n"
        "density,ff_hot vin_fs=-0.3,0.0195,% of full scale,schematic\n"
        "offset_trimmed,ff_hot sample 12,0.3386,mV,schematic\n")
    log(spec / "model" / "tt", model_lines(MEASURED, 80.54) if model_tt is None else model_tt)
    log(spec / "model" / "ff_hot", model_lines(dataclasses.replace(MEASURED, g=9.19e-4), 80.22))
    density = ["density_fs = -0.29981", "error_pct = 0.0195", "model_density_fs = -0.30015",
               "model_gap_pct = 0.0342", "trim_code = 16", "untrimmed_mv = -0.1146", "decision_errors = 0"]
    log(spec / "density" / "ff_hot_vin_fs_-0.3", density)
    trim = ["untrimmed_mv = 0.7470", "untrimmed_27c_1p2v_mv = -0.7011", "offset_mv = 0.3386",
            "trim_code = 15", "trim_step_mv = 0.7833", "comparator_offset_mv = -4.6290",
            "comparator_share_mv = -0.0271"]
    log(spec / "trim" / "ff_hot_sample_12", trim)
    log(spec / "power" / "tt", ["supply_uw = 7.4021", "reference_uw = 0.3048", "bias_pin_uw = 0.2208",
                                "total_uw = 7.9277"])
    return root


def test_a_run_round_trips_through_the_record(tmp_path):
    rows = results.collect(make_run(tmp_path / "run"))
    results.write(rows, tmp_path / "figures.csv", "test run of commit 0000000 (2026-01-01)")
    record = results.read(tmp_path / "figures.csv")

    assert record.source == "test run of commit 0000000 (2026-01-01)"
    assert record.value("row", "ff_hot", "density", "vin_fs=-0.3") == 0.0195
    assert record.value("row", "ff_hot", "offset_trimmed", "sample=12") == 0.3386
    assert record.value("density", "ff_hot", "density_fs", "vin_fs=-0.3") == -0.29981
    assert record.value("trim", "ff_hot", "untrimmed_27c_1p2v_mv", "sample=12") == -0.7011
    assert record.value("trim", "ff_hot", "comparator_offset_mv", "sample=12") == -4.629
    assert record.value("power", "tt", "total_uw") == 7.9277
    assert record.corners("model") == ["tt", "ff_hot"]


def test_the_record_gives_back_the_measured_parameters(tmp_path):
    rows = results.collect(make_run(tmp_path / "run"))
    results.write(rows, tmp_path / "figures.csv", "test run")
    parameters = results.read(tmp_path / "figures.csv").parameters("tt")
    assert parameters.a1 == pytest.approx(MEASURED.a1, rel=1e-6)
    assert parameters.g == pytest.approx(MEASURED.g, rel=1e-6)
    assert parameters.gain1 == pytest.approx(MEASURED.gain1, rel=1e-6)
    assert parameters.noise1 == pytest.approx(MEASURED.noise1, rel=1e-6)


@pytest.mark.parametrize("name, corner, point", [
    ("tt", "tt", ""), ("ss_cold", "ss_cold", ""), ("ss_cold_vin_fs_-0.6", "ss_cold", "vin_fs=-0.6"),
    ("ff_hot_sample_16", "ff_hot", "sample=16"), ("tt_vin_fs_0.0", "tt", "vin_fs=0.0")])
def test_run_folders_name_corner_and_point(name, corner, point):
    assert results.split_run(name) == (corner, point)


@pytest.mark.parametrize("name", ["", "TT", "tt_vin_fs_", "tt_sample_x", "tt_cold_hot"])
def test_a_folder_that_names_no_corner_fails(name):
    with pytest.raises(ValueError):
        results.split_run(name)


@pytest.mark.parametrize("lines", [
    [],
    ["a1 = one third"],
    ["a1 = nan"],
    [line for line in model_lines(MEASURED, 80.54) if not line.startswith("g =")],
    [line for line in model_lines(MEASURED, 80.54) if not line.startswith("sndr_db")],
    model_lines(MEASURED, 80.54) + ["a1 = 0.5"],
])
def test_a_garbled_or_short_model_log_fails(tmp_path, lines):
    with pytest.raises(ValueError):
        results.collect(make_run(tmp_path / "run", model_tt=lines))


def test_a_missing_log_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "trim" / "ff_hot_sample_12" / "command.log").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        results.collect(run)


def test_a_missing_bench_fails(tmp_path):
    run = make_run(tmp_path / "run")
    for path in (run / "spec" / "density").rglob("*"):
        if path.is_file():
            path.unlink()
    (run / "spec" / "density" / "ff_hot_vin_fs_-0.3").rmdir()
    with pytest.raises(ValueError, match="no runs"):
        results.collect(run)


@pytest.mark.parametrize("table", [
    "",
    "name,where,value\nsndr,tt,80.5\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\nsndr,tt,eighty,dB,schematic\n",
    "row,where,value,unit,netlist\nsndr,tt,80.5,dB\n",
    "row,where,value,unit,netlist\nsndr,,80.5,dB,schematic\n",
])
def test_a_garbled_table_fails(tmp_path, table):
    run = make_run(tmp_path / "run")
    (run / "spec" / "values.csv").write_text(table)
    with pytest.raises(ValueError):
        results.collect(run)


def test_a_run_without_a_table_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        results.collect(tmp_path)


# RECORD FILE

GOOD = "# test run\nbench,corner,point,figure,value\nmodel,tt,,sndr_db,80.54\nmodel,ff_hot,,sndr_db,80.22\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD.split("\n", 1)[1],
    GOOD.replace("bench,corner", "bench,place"),
    GOOD.replace("80.22", "x"),
    GOOD.replace("80.22", "inf"),
    GOOD.replace(",80.22", ""),
    GOOD + "model,tt,,sndr_db,80.54\n",
    "# test run\nbench,corner,point,figure,value\n",
])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        results.read(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        results.read(tmp_path / "figures.csv")


def test_a_figure_that_is_not_recorded_fails(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(GOOD)
    with pytest.raises(ValueError, match="no model"):
        results.read(path).value("model", "ss_cold", "sndr_db")
    with pytest.raises(ValueError):
        results.read(path).parameters("tt")


# WORST CORNER

@pytest.mark.parametrize("first, second, worst", [(80.54, 80.22, "ff_hot"), (80.22, 80.54, "tt")])
def test_lowest_picks_the_lower_corner_in_either_order(first, second, worst):
    record = results.Record("test run", {("model", "tt", "", "sndr_db"): first,
                                         ("model", "ff_hot", "", "sndr_db"): second})
    assert results.lowest(record, "model", "sndr_db") == worst


def test_lowest_without_runs_fails():
    with pytest.raises(ValueError):
        results.lowest(results.Record("test run", {}), "model", "sndr_db")


# PLOTS

def plots(record, out):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet_plots.py"), "--record", str(record),
                           "--out", str(out)], capture_output=True, text=True, timeout=300)


def test_plots_are_drawn_from_the_record_alone(tmp_path):
    results.write(results.collect(make_run(tmp_path / "run")), tmp_path / "figures.csv", "test run")
    done = plots(tmp_path / "figures.csv", tmp_path)
    assert done.returncode == 0, done.stderr
    for name in ("spectrum", "sndr_level", "density", "offsets"):
        assert (tmp_path / f"datasheet_{name}.png").stat().st_size > 10000


@pytest.mark.parametrize("text", [None, GOOD, GOOD.replace("80.22", "x")])
def test_plots_fail_on_a_missing_or_short_record(tmp_path, text):
    if text is not None:
        (tmp_path / "figures.csv").write_text(text)
    done = plots(tmp_path / "figures.csv", tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("datasheet_plots:")

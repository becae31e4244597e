import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch  # noqa: E402
import seeded  # noqa: E402

LIBRARY = """* corners
.LIB mos_tt
.ENDL mos_tt
.LIB mos_tt_mismatch
.ENDL mos_tt_mismatch
.LIB dio_tt
.ENDL dio_tt
"""


def header(folder):
    (folder / "cornerMOSlv.lib").write_text(LIBRARY)
    return "\n".join(["* tt", f".lib {folder}/cornerMOSlv.lib mos_tt", f".lib {folder}/cornerMOSlv.lib dio_tt",
                      ".option method=gear reltol=1e-3", ".temp 27", ".param vdd=1.2", ""])


def test_header_switches_to_mismatch_and_sets_seed(tmp_path):
    text = seeded.seeded_header(header(tmp_path), 14, tmp_path)
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_tt_mismatch" in text
    assert f".lib {tmp_path}/cornerMOSlv.lib dio_tt\n" in text
    assert ".option method=gear reltol=1e-3 seed=14" in text
    assert text.splitlines()[0] == "* tt seed 14"


def test_header_replaces_a_seed_already_set(tmp_path):
    text = seeded.seeded_header(header(tmp_path).replace("reltol=1e-3", "seed=3 reltol=1e-3"), 6, tmp_path)
    assert "seed=3" not in text and text.count("seed=6") == 1


def test_header_without_a_mismatch_section_fails(tmp_path):
    text = header(tmp_path).replace(" mos_tt\n", " dio_tt\n")
    with pytest.raises(seeded.SeededError):
        seeded.seeded_header(text, 6, tmp_path)


def test_header_with_a_missing_library_fails(tmp_path):
    with pytest.raises(seeded.SeededError):
        seeded.seeded_header(header(tmp_path).replace("cornerMOSlv.lib mos_tt", "nokit.lib mos_tt"), 6, tmp_path)


def test_values_of_the_header(tmp_path):
    text = header(tmp_path)
    assert seeded.header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd") == "1.2"
    with pytest.raises(seeded.SeededError):
        seeded.header_value(text.replace(".temp 27", ""), r"^\.temp\s+(\S+)", "temperature")


def test_figures_read_and_garbled():
    assert seeded.figures("error_pct = 0.25\nnoise\ntrim_code = 17\n") == {"error_pct": 0.25, "trim_code": 17.0}
    with pytest.raises(seeded.SeededError):
        seeded.figures("error_pct: 0.25\n")


def row(**values):
    base = {"failure": "", "error_pct": "0.1", "model_gap_pct": "0.05", "decision_errors": "0"}
    return {**base, **values}


def test_misses_of_a_run():
    assert mismatch.missed(row()) == ""
    assert mismatch.missed(row(error_pct="-1.2")) == "error_pct"
    assert mismatch.missed(row(decision_errors="1", model_gap_pct="2")) == "model_gap_pct, decision_errors"
    assert mismatch.missed(row(error_pct="")) == "error_pct"
    assert mismatch.missed(row(failure="it stopped")) == "run failed"


def test_row_collected_from_a_run_folder(tmp_path):
    folder = mismatch.folder_of(tmp_path, "tt", 6, 0.6)
    folder.mkdir()
    (folder / "header.spice").write_text("* tt seed 6\n")
    (folder / "command.log").write_text("trim_code = 17\ndensity_fs = 0.59950\nerror_pct = 0.0833\n"
                                        "model_gap_pct = 0.0200\ndecision_errors = 0\n")
    row = mismatch.collect("tt", 6, 0.6, tmp_path)
    assert row["failure"] == "" and row["error_pct"] == 0.0833 and row["trim_code"] == 17.0
    assert row["decision_errors"] == 0.0 and mismatch.missed(row) == ""


def test_row_of_a_failed_or_missing_run(tmp_path):
    assert mismatch.collect("tt", 14, 0.0, tmp_path)["failure"] == "not run"
    folder = mismatch.folder_of(tmp_path, "tt", 14, 0.0)
    folder.mkdir()
    assert mismatch.collect("tt", 14, 0.0, tmp_path)["failure"] == "did not finish"
    (folder / "command.log").write_text("trim_code = 16\ndensity: modulator: ngspice ran past 45 minutes\n")
    row = mismatch.collect("tt", 14, 0.0, tmp_path)
    assert row["failure"] == "density: modulator: ngspice ran past 45 minutes" and mismatch.missed(row) == "run failed"

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_tables  # noqa: E402
from kumsid import results  # noqa: E402


def record(values):
    figures = {("row", "tt", f"vin_fs={vin}", "density"): value for vin, value in values}
    figures[("trim", "tt", "sample=2", "untrimmed_mv")] = 0.5
    return results.Record("tools/ci_results.py from the clean-clone CI run of commit abc1234 (2026-12-25)", figures)


@pytest.mark.parametrize("values", [[(-0.6, 0.02), (0.6, 0.13)], [(-0.6, 0.13), (0.6, 0.02)]])
def test_worst_of_the_points_in_either_order(values):
    found = record(values)
    assert results_tables.worst(found, "row", "density", "tt", max) == 0.13
    assert results_tables.worst(found, "row", "density", "tt", min) == 0.02
    assert results_tables.worst(found, "row", "density", "ss_cold", max) is None


def test_a_row_missing_from_the_record_fails():
    with pytest.raises(ValueError, match="no row sndr"):
        results_tables.result_rows(record([(0.0, 0.05)]))


def test_tables_and_run_name():
    table = results_tables.rst_table(["seed", "tt"], [["1", "0.083"], ["12", "0.374"]])
    assert table.splitlines()[0] == "====  =====" and "12    0.374" in table
    assert results_tables.markdown_table(["a", "b"], [["1", "2"]]).splitlines()[1] == "|---|---|"
    assert results_tables.run_name(record([])) == "the clean-clone CI run of commit abc1234 (2026-12-25)"

import importlib.util
from pathlib import Path

import pytest

from kumsid import model

ROOT = Path(__file__).resolve().parents[1]
STEP = model.Parameters().trim_step


@pytest.fixture(scope="module")
def seeds():
    specification = importlib.util.spec_from_file_location("testmode_seeds", ROOT / "tools" / "testmode_seeds.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def trim_figures(offset_mv):
    figures = {"untrimmed_27c_1p2v_mv": offset_mv, "comparator_offset_mv": 0.0}
    figures.update({f"trim_code{code}_mv": model.Parameters().trim(code) * 1e3 for code in range(model.CODES)})
    return figures


def cosim_figures(code):
    return {"pin_code": code, "logic_code": code, "replay_code": code, "code_mismatches": 0, "output_mismatches": 0,
            "count_mismatches": 0, "threshold_misses": 0, "done_edge": 752, "expected_done_edge": 752}


def test_boundary_distance_in_steps(seeds):
    parameters = model.Parameters(offset1=-model.Parameters().trim(19))
    residual, neighbour, distance = seeds.boundary(parameters, 19)
    assert residual == pytest.approx(0) and distance == pytest.approx(-0.5)
    residual, neighbour, distance = seeds.boundary(model.Parameters(offset1=-model.Parameters().trim(19) + 0.4 * STEP), 19)
    assert neighbour == 18 and distance == pytest.approx(-0.1)


def test_one_off_passes_only_near_a_boundary(seeds):
    near = seeds.judge(trim_figures(-(model.Parameters().trim(19) - 0.42 * STEP) * 1e3), cosim_figures(18))
    assert near["predicted"] == 19 and near["agrees"]
    far = seeds.judge(trim_figures(-model.Parameters().trim(19) * 1e3), cosim_figures(18))
    assert far["predicted"] == 19 and not far["agrees"]
    assert seeds.judge(trim_figures(-model.Parameters().trim(19) * 1e3), cosim_figures(19))["agrees"]


def test_a_replay_mismatch_is_not_clean(seeds):
    figures = {**cosim_figures(19), "count_mismatches": 3}
    assert not seeds.judge(trim_figures(-model.Parameters().trim(19) * 1e3), figures)["clean"]

import math

import pytest

from kumsid import offset, trim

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


def test_first_try_after_a_stop_tightens_reltol_by_a_tenth():
    tries = offset.fallback(".options method=gear reltol=1e-3 rshunt=1e12")
    assert tries[0] == ".options method=gear reltol=0.0009 rshunt=1e12"
    assert tries[1:] == offset.FALLBACK


def test_tries_after_a_stop_skip_the_options_a_run_started_with():
    tries = offset.fallback(offset.FALLBACK[0])
    assert offset.FALLBACK[0] not in tries and tries[-1] == offset.FALLBACK[1]


def test_options_without_reltol_go_straight_to_the_tighter_tries():
    assert offset.fallback(".options method=gear rshunt=1e12") == offset.FALLBACK

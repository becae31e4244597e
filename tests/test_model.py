import dataclasses
import math

import numpy as np
import pytest

from kumsid import estimators, model

IDEAL = model.Parameters()


# IDEAL LOOP

def test_ntf_zeros_sit_where_g_puts_them():
    expected = model.CLOCK / (2 * math.pi) * math.sqrt(IDEAL.g * IDEAL.a2)
    assert model.ntf_zero_hz(IDEAL) == pytest.approx(expected, rel=1e-3)
    assert 690 < expected < 710


def test_notch_of_the_simulated_spectrum_is_at_the_ntf_zeros():
    count = 2 ** 16
    loop = model.Loop(dataclasses.replace(IDEAL, noise1=50e-6), seed=3)
    bits = loop.run(np.full(count + 1024, 0.019), 16)[1024:]
    decisions = 2.0 * bits - 1
    power = np.abs(np.fft.rfft((decisions - decisions.mean()) * np.hanning(count))) ** 2
    frequency = np.fft.rfftfreq(count, 1 / model.CLOCK)
    smooth = np.convolve(power, np.ones(33) / 33, mode="same")
    inside = (frequency > 100) & (frequency < 1500)
    notch = frequency[inside][np.argmin(smooth[inside])]
    assert notch == pytest.approx(model.ntf_zero_hz(IDEAL), rel=0.1)


def test_ideal_loop_worst_tone_is_near_85_db():
    worst = min(sndr for _, sndr, _, _ in model.sndr_sweep(IDEAL))
    assert 82.5 < worst < 87.0


def test_white_noise_sets_the_sndr():
    # 2 mV rms a cycle leaves 2 mV / sqrt(128) in band; the estimator drops the DC and tone lobes,
    # 22 of the 256 bins, from the noise
    sndr_db, _, _ = model.sndr(dataclasses.replace(IDEAL, noise1=2e-3), 85)
    signal = (0.6 * 10 ** (-3 / 20)) ** 2 / 2
    expected = 10 * math.log10(signal / (2e-3 ** 2 / 128)) + 10 * math.log10(256 / 234)
    assert sndr_db == pytest.approx(expected, abs=0.8)


# SIGNS AND FACTORS

def test_g_of_the_wrong_sign_removes_the_zeros_and_costs_sndr():
    flipped = dataclasses.replace(IDEAL, g=-IDEAL.g)
    assert model.ntf_zero_hz(flipped) == 0.0
    good, _, _ = model.sndr(IDEAL, 85)
    bad, _, _ = model.sndr(flipped, 85)
    assert bad < good - 6


def test_a1_twice_as_large_doubles_the_swing_of_x1():
    _, single, _ = model.sndr(IDEAL, 85)
    _, double, _ = model.sndr(dataclasses.replace(IDEAL, a1=2 * IDEAL.a1), 85)
    assert 1.7 < double / single < 2.3


def test_density_follows_the_input_offset_and_code():
    assert model.density(IDEAL, 0.3, 16) == pytest.approx(0.3 + IDEAL.trim(16) / 0.6, abs=2e-3)
    shifted = dataclasses.replace(IDEAL, offset1=6e-3)
    assert model.density(shifted, 0.0, 16) == pytest.approx((6e-3 + IDEAL.trim(16)) / 0.6, abs=2e-3)
    assert model.density(IDEAL, 0.0, 0) == pytest.approx(-12.2e-3 / 0.6, abs=2e-3)


@pytest.mark.parametrize("offset", [7e-3, -7e-3])
def test_comparator_share_matches_the_loop(offset):
    parameters = dataclasses.replace(IDEAL, comparator_offset=offset)
    loop = model.Loop(parameters, 1)
    count = 2 ** 17
    bits = loop.run(np.full(count + 1024, 1.23e-3), 16)
    shift = estimators.triangular_density(bits, 1024, count) * 0.6 - 1.23e-3 - IDEAL.trim(16)
    assert shift == pytest.approx(parameters.comparator_share(), rel=0.15)
    assert math.copysign(1, shift) == math.copysign(1, offset)


def test_code_levels_follow_the_measured_table():
    levels = tuple((code - 15.5) * 0.79e-3 for code in range(32))
    parameters = dataclasses.replace(IDEAL, trim_levels=levels)
    assert parameters.trim(0) == pytest.approx(-15.5 * 0.79e-3)
    assert parameters.trim(31) == pytest.approx(15.5 * 0.79e-3)
    with pytest.raises(ValueError):
        parameters.trim(32)


# NOISE GENERATOR

@pytest.mark.parametrize("name", ["flicker1", "flicker2"])
def test_flicker_sequence_has_the_asked_density(name):
    flicker = 1e-10
    loop = model.Loop(dataclasses.replace(IDEAL, **{name: flicker}), seed=5)
    count = 2 ** 18
    samples = loop._flicker(count, name)
    power = np.abs(np.fft.rfft(samples * np.hanning(count))) ** 2 / (np.sum(np.hanning(count) ** 2) * model.CLOCK / 2)
    frequency = np.fft.rfftfreq(count, 1 / model.CLOCK)
    inside = (frequency >= 10) & (frequency <= 1e3)
    band_power = np.sum(power[inside]) * model.CLOCK / count
    assert band_power == pytest.approx(flicker * math.log(100), rel=0.2)


def test_second_integrator_flicker_is_shaped_by_the_first():
    # The same 1/f density at integrator 2's input costs far less than at the modulator input
    level = 4e-10
    first = model.sndr(dataclasses.replace(IDEAL, flicker1=level), 85)[0]
    second = model.sndr(dataclasses.replace(IDEAL, flicker2=level), 85)[0]
    quiet = model.sndr(IDEAL, 85)[0]
    assert first < quiet - 3
    assert second > first + 3


def test_sampled_noise_of_one_picofarad():
    # 4 kT/C for 1 pF at 300 K, on Cs1 of 1 pF
    expected = math.sqrt(4 * 1.380649e-23 * 300 / 1e-12)
    assert model.sampled_noise(300 - 273.15, [1e-12], 1e-12) == pytest.approx(expected, rel=1e-9)


# PARAMETER CHECKS

def complete():
    values = {field.name: getattr(IDEAL, field.name) for field in dataclasses.fields(model.Parameters)}
    values.pop("trim_levels")
    return values


def test_a_complete_mapping_reads_back():
    assert model.from_mapping(complete()) == IDEAL


def test_a_missing_parameter_fails():
    values = complete()
    del values["g"]
    with pytest.raises(ValueError, match="missing"):
        model.from_mapping(values)


@pytest.mark.parametrize("name, value", [("a1", "one third"), ("g", float("nan")), ("a2", -0.39),
                                         ("noise1", -1e-6), ("reference", None), ("c1", True)])
def test_a_garbled_parameter_fails(name, value):
    values = complete()
    values[name] = value
    with pytest.raises(ValueError):
        model.from_mapping(values)


def test_an_unknown_parameter_fails():
    values = complete()
    values["a3"] = 0.5
    with pytest.raises(ValueError, match="unknown"):
        model.from_mapping(values)


def test_a_short_level_table_fails():
    with pytest.raises(ValueError):
        dataclasses.replace(IDEAL, trim_levels=(0.0,) * 31)


# NOISE TRANSFER FUNCTION

def test_ntf_of_the_ideal_loop_reaches_four_at_half_the_rate():
    # c2 = 7.7 gives a1 a2 c2 = 1.001, which takes 0.1% off the ideal 4
    assert model.ntf(IDEAL, [model.CLOCK / 2])[0] == pytest.approx(4.0, rel=2e-3)


def test_ntf_rises_as_a_second_order_difference_above_the_zeros():
    frequency = 10e3
    expected = (2 * math.sin(math.pi * frequency / model.CLOCK)) ** 2
    assert model.ntf(IDEAL, [frequency])[0] == pytest.approx(expected, rel=0.02)


def test_ntf_is_smallest_at_its_zeros_and_g_a2_at_dc():
    frequency = np.linspace(100, 2000, 1901)
    smallest = frequency[np.argmin(model.ntf(IDEAL, frequency))]
    assert smallest == pytest.approx(model.ntf_zero_hz(IDEAL), abs=2)
    assert model.ntf(IDEAL, [0.0])[0] == pytest.approx(IDEAL.g * IDEAL.a2, rel=0.01)


def test_ntf_refuses_a_garbled_frequency():
    with pytest.raises(ValueError):
        model.ntf(IDEAL, [100.0, float("nan")])

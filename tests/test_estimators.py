import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from kumsid.estimators import (
    density_error_pct,
    offset_from_drift,
    read_columns,
    sinc3_decimate,
    sinc3_delay,
    sinc3_taps,
    sfdr_db,
    sndr_db,
    spectrum_dbfs,
    triangular_density,
    triangular_weights,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FS = 256e3


# IDEAL LOOP

def modulate(inputs, a1=1 / 3, a2=0.39):
    """Second-order CIFF loop with STF = 1 and both NTF zeros at DC."""
    c1, c2 = 2 / a1, 1 / (a1 * a2)
    x1 = x2 = 0.0
    bits = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v = 1.0 if u + c1 * x1 + c2 * x2 >= 0 else -1.0
        bits[n] = v
        x1, x2 = x1 + a1 * (u - v), x2 + a2 * x1
    return bits


def tone(count, cycles, amplitude=1.0, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


# TRIANGULAR DENSITY

def test_weights_are_two_equal_rectangles():
    weights = triangular_weights(256)
    assert weights.size == 256
    assert weights[0] == 0 and weights[1] == 1 and weights[-1] == 1
    assert weights.max() == 128 and np.argmax(weights) == 128
    assert weights.sum() == 128 ** 2
    assert np.array_equal(triangular_weights(7), [1, 2, 3, 4, 3, 2, 1])


@pytest.mark.parametrize("level", [-0.6, -0.3, 0.0, 0.3, 0.6, 0.123])
def test_density_of_ideal_loop(level):
    bits = modulate(np.full(32 + 256, level))
    assert density_error_pct(triangular_density(bits), level) < 0.2


@pytest.mark.parametrize("level", [0.3, 0.6, 0.123])
def test_density_sign_flip(level):
    positive = triangular_density(modulate(np.full(288, level)))
    negative = triangular_density(modulate(np.full(288, -level)))
    assert positive > 0
    assert negative == pytest.approx(-positive, abs=1e-12)


def test_density_takes_both_bit_codes():
    signed = modulate(np.full(288, 0.3))
    assert triangular_density((signed + 1) / 2) == triangular_density(signed)


def test_density_weights_each_position():
    # A lone +1 in a record of -1 moves the estimate by twice its weight
    weights = triangular_weights(256)
    for position in (1, 60, 128, 255):
        bits = -np.ones(32 + 256)
        bits[32 + position] = 1
        expected = (2 * weights[position] - weights.sum()) / weights.sum()
        assert triangular_density(bits) == pytest.approx(expected, abs=1e-15)


def test_density_skips_start():
    bits = np.concatenate([np.ones(32), -np.ones(256)])
    assert triangular_density(bits) == -1.0
    assert triangular_density(bits, start=0) > -1.0


def test_density_error_both_orders():
    assert density_error_pct(0.305, 0.3) == pytest.approx(0.5)
    assert density_error_pct(0.3, 0.305) == pytest.approx(0.5)
    assert density_error_pct(-0.6, -0.59) == pytest.approx(1.0)


@pytest.mark.parametrize("bits", [
    np.array([0, 1, 2] * 100),
    np.array([-1, 0, 1] * 100),
    np.array([1.0, np.nan] * 150),
    np.array(["1", "0", "x"] * 100),
    np.ones(287),
    np.array([]),
    None,
    np.ones((2, 288)),
])
def test_density_refuses_bad_bits(bits):
    with pytest.raises(ValueError):
        triangular_density(bits)


@pytest.mark.parametrize("estimate, ideal", [(1.2, 0.0), (0.0, -1.5), (math.nan, 0.0), ("abc", 0.1), (None, 0.2)])
def test_density_error_refuses_bad_values(estimate, ideal):
    with pytest.raises(ValueError):
        density_error_pct(estimate, ideal)


# SINC3 DECIMATION

def test_sinc3_taps_are_three_rectangles():
    taps = sinc3_taps(4)
    assert taps.size == 10
    assert taps.sum() == pytest.approx(1.0)
    assert np.allclose(taps * 64, [1, 3, 6, 10, 12, 12, 10, 6, 3, 1])
    assert sinc3_delay(32) == 46.5


@pytest.mark.parametrize("pattern, level", [([1, 1, 1, -1], 0.5), ([1, -1, -1, -1], -0.5), ([1, -1], 0.0),
                                            ([1, 1, 1, 1, 1, 1, 1, -1], 0.75)])
def test_sinc3_gives_a_constant_density_exactly(pattern, level):
    bits = np.tile(pattern, 64)
    outputs, newest = sinc3_decimate(bits, 32)
    assert outputs.size == (bits.size - 94) // 32 + 1
    assert np.all(outputs == level)
    assert newest[0] == 93 and np.all(np.diff(newest) == 32)


def test_sinc3_delays_a_ramp_by_its_group_delay():
    index = np.arange(400)
    ramp = 1e-3 * index - 0.2
    outputs, newest = sinc3_decimate(ramp, 32, first=7)
    assert np.allclose(outputs, 1e-3 * (newest - 46.5) - 0.2, rtol=0, atol=1e-12)
    # one sample of delay either way, or twice the gain, lies far outside the tolerance
    assert not np.allclose(outputs, 1e-3 * (newest - 45.5) - 0.2, rtol=0, atol=1e-4)
    assert not np.allclose(2 * outputs, 1e-3 * (newest - 46.5) - 0.2, rtol=0, atol=1e-4)


def test_sinc3_skips_the_start():
    bits = np.concatenate([np.ones(40), -np.ones(200)])
    outputs, newest = sinc3_decimate(bits, 32, first=40)
    assert newest[0] == 133
    assert np.all(outputs == -1.0)
    assert sinc3_decimate(bits, 32)[0][0] > -1.0


def test_sinc3_of_a_slow_tone_follows_the_tone():
    index = np.arange(2048)
    wave = 0.5 * np.sin(2 * np.pi * index / 2048)
    outputs, newest = sinc3_decimate(wave, 8)
    delayed = 0.5 * np.sin(2 * np.pi * (newest - sinc3_delay(8)) / 2048)
    assert np.max(np.abs(outputs - delayed)) < 1e-4


@pytest.mark.parametrize("samples, factor, first", [
    (None, 32, 0),
    (np.array([]), 32, 0),
    (np.ones(93), 32, 0),
    (np.ones(100), 32, 7),
    (np.array([1.0, np.nan] * 100), 32, 0),
    (np.array(["1", "0", "x"] * 100), 32, 0),
    (np.ones((2, 200)), 32, 0),
    (np.ones(200), 1, 0),
    (np.ones(200), 2.5, 0),
    (np.ones(200), 32, -1),
])
def test_sinc3_refuses_bad_records_and_settings(samples, factor, first):
    with pytest.raises(ValueError):
        sinc3_decimate(samples, factor, first)


# SNDR

def noisy_tone(count, frequency, amplitude, sigma, seed):
    rng = np.random.default_rng(seed)
    time = np.arange(count) / FS
    return amplitude * np.sin(2 * np.pi * frequency * time + 0.7) + sigma * rng.standard_normal(count)


@pytest.mark.parametrize("frequency", [1000.0, 1234.5, 15625.0])
@pytest.mark.parametrize("band", [FS / 2, FS / 8])
def test_sndr_known_snr(frequency, band):
    amplitude, sigma = 0.5, 1e-3
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (FS / 2)))
    measured = sndr_db(noisy_tone(2 ** 14, frequency, amplitude, sigma, seed=1), FS, band)
    assert measured == pytest.approx(expected, abs=0.5)


def test_sndr_sees_double_noise_power():
    low = sndr_db(noisy_tone(2 ** 14, 1234.5, 0.5, 1e-3, seed=2), FS, FS / 8)
    high = sndr_db(noisy_tone(2 ** 14, 1234.5, 0.5, 1e-3 * math.sqrt(2), seed=2), FS, FS / 8)
    assert low - high == pytest.approx(10 * math.log10(2), abs=0.5)


@pytest.mark.parametrize("frequency", [160.0, 333.0, 700.0, 990.0])
def test_sndr_tone_anywhere_in_band(frequency):
    count, band, amplitude, sigma = 2 ** 16, 1000.0, 0.5, 1e-4
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (FS / 2)))
    measured = sndr_db(noisy_tone(count, frequency, amplitude, sigma, seed=3), FS, band)
    assert measured == pytest.approx(expected, abs=0.5)


def test_sndr_picks_larger_tone_in_both_orders():
    count = 2 ** 14
    time = np.arange(count) / FS
    first, second = np.sin(2 * np.pi * 2000 * time), np.sin(2 * np.pi * 5000 * time)
    noise = 1e-6 * np.random.default_rng(4).standard_normal(count)
    assert sndr_db(first + 0.1 * second + noise, FS, 8000) == pytest.approx(20.0, abs=0.1)
    assert sndr_db(0.1 * first + second + noise, FS, 8000) == pytest.approx(20.0, abs=0.1)
    assert sndr_db(0.1 * first + second + noise, FS, 8000, signal_hz=2000) == pytest.approx(-20.0, abs=0.1)


def test_sndr_of_bitstream():
    count = 2 ** 14
    cycles = 41
    bits = modulate(tone(count, cycles, amplitude=0.5))
    signed = sndr_db(bits, FS, 1000)
    assert sndr_db((bits + 1) / 2, FS, 1000) == pytest.approx(signed, abs=1e-9)
    assert signed > 60


@pytest.mark.parametrize("record", [np.array([]), np.ones(10), np.array([0.1, math.nan] * 100), ["a"] * 200, None])
def test_sndr_refuses_bad_records(record):
    with pytest.raises(ValueError):
        sndr_db(record, FS, 1000)


@pytest.mark.parametrize("fs, band, signal_hz", [(0, 1000, None), (FS, 0, None), (FS, FS, None), (FS, 1000, 5000.0)])
def test_sndr_refuses_bad_settings(fs, band, signal_hz):
    with pytest.raises(ValueError):
        sndr_db(noisy_tone(4096, 1000, 0.5, 1e-3, seed=5), fs, band, signal_hz)


def test_sndr_refuses_tone_in_dc_lobe():
    with pytest.raises(ValueError):
        sndr_db(noisy_tone(4096, 300, 0.5, 1e-3, seed=6), FS, 2000, signal_hz=300)


# SFDR

def test_sfdr_known_spurs_in_both_orders():
    count = 256
    base = tone(count, 1) + 0.25
    assert sfdr_db(base + tone(count, 2, 1e-4) + tone(count, 3, 1e-5)) == pytest.approx(80.0, abs=1e-6)
    assert sfdr_db(base + tone(count, 2, 1e-5) + tone(count, 3, 1e-4)) == pytest.approx(80.0, abs=1e-6)


def test_sfdr_ignores_dc_and_scale():
    count = 256
    record = tone(count, 1) + tone(count, 5, 1e-4)
    assert sfdr_db(record + 10.0) == pytest.approx(sfdr_db(record), abs=1e-6)
    assert sfdr_db(0.3 * record) == pytest.approx(80.0, abs=1e-6)


def test_sfdr_refuses_incoherent_record():
    count = 256
    record = 0.3 * np.sin(2 * np.pi * 1.001 * np.arange(count) / count) + tone(count, 3, 1e-5)
    with pytest.raises(ValueError, match="not coherent"):
        sfdr_db(record, FS)


def test_sfdr_refuses_repeated_phases():
    with pytest.raises(ValueError, match="repeats"):
        sfdr_db(tone(256, 4) + tone(256, 8, 1e-4))


@pytest.mark.parametrize("record", [np.array([]), np.ones(8), np.ones(256), np.array([0.1, math.inf] * 128), ["0.1", "x"] * 128])
def test_sfdr_refuses_bad_records(record):
    with pytest.raises(ValueError):
        sfdr_db(record)


# OFFSET FROM DRIFT

def integrate(offset, a1=1 / 3, cycles=16, reference=0.6):
    """Readings of x1 after each cycle with the DAC bit alternating."""
    x1, readings = 0.05, []
    for n in range(cycles):
        bit = 1 if n % 2 == 0 else -1
        x1 += a1 * (offset - bit * reference)
        readings.append(x1)
    return np.array(readings)


@pytest.mark.parametrize("offset", [2e-3, -2e-3, 0.4e-3, -11.6e-3])
def test_offset_from_ramp(offset):
    assert offset_from_drift(integrate(offset), 1 / 3) == pytest.approx(offset, rel=1e-9)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_offset_with_sparse_readings(offset):
    readings = integrate(offset, cycles=24)
    assert offset_from_drift(readings[1::2], 1 / 3, cycles_per_reading=2) == pytest.approx(offset, rel=1e-9)
    assert offset_from_drift(readings[2::3], 1 / 3, cycles_per_reading=3) == pytest.approx(offset, rel=1e-9)


def test_offset_scales_with_a1():
    readings = integrate(1e-3, a1=0.5)
    assert offset_from_drift(readings, 0.5) == pytest.approx(1e-3, rel=1e-9)
    assert offset_from_drift(readings, 0.25) == pytest.approx(2e-3, rel=1e-9)


@pytest.mark.parametrize("readings, a1, spacing", [
    (np.ones(7), 1 / 3, None),
    (np.ones(3), 1 / 3, 2),
    (np.array([]), 1 / 3, None),
    (np.array([0.1, math.nan] * 8), 1 / 3, None),
    (np.array(["0.1", "abc"] * 8), 1 / 3, None),
    (np.ones(16), 0.0, None),
    (np.ones(16), 1 / 3, 0),
    (np.ones(16), 1 / 3, 1.5),
])
def test_offset_refuses_bad_records(readings, a1, spacing):
    with pytest.raises(ValueError):
        offset_from_drift(readings, a1, spacing)


# RECORD FILES

def test_read_columns_good():
    table = read_columns(CASES / "held_good.txt", ["time", "held"], minimum=8)
    assert table["held"].size == 8
    assert table["held"][2] == pytest.approx(0.55)


@pytest.mark.parametrize("name", [
    "held_text.txt", "held_cut_row.txt", "held_nan.txt", "held_short.txt",
    "held_header_only.txt", "held_wrong_column.txt", "held_empty.txt", "no_such_record.txt",
])
def test_read_columns_refuses(name):
    with pytest.raises(ValueError):
        read_columns(CASES / name, ["held"], minimum=8)


# SAMPLER POST

def run_post(folder, monkeypatch, capsys):
    specification = importlib.util.spec_from_file_location("sampler_post", ROOT / "benches" / "sampler_post.py")
    post = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(post)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    try:
        post.main()
        status = 0
    except SystemExit as stop:
        status = stop.code
    return status, capsys.readouterr().out


NODES = ["v(vdd)", "v(in)", "v(bottom)", "v(ck)", "v(ckb)", "v(vcm)", "v(xdut.boost)", "v(xdut.top)",
         "v(xdut.bottom)", "v(xdut.cascode)"]


def write_nodes(folder, boost_peak=1.5, samples=256):
    levels = {name: np.full(samples, 0.6) for name in NODES}
    levels["v(vdd)"] = np.full(samples, 1.2)
    levels["v(xdut.boost)"][100] = boost_peak
    rows = "".join(f" {n * 1e-8:.8e} " + " ".join(f"{levels[name][n]:.8e}" for name in NODES) + "\n"
                   for n in range(samples))
    (folder / "sampler_nodes.txt").write_text(" time " + " ".join(NODES) + "\n" + rows)


def test_sampler_post_prints_sfdr_and_stress(tmp_path, monkeypatch, capsys):
    held = 0.25 + tone(256, 1, 0.3) + tone(256, 2, 3e-5)
    rows = "".join(f" {n * 3.90625e-6:.8e}  {value:.8e}\n" for n, value in enumerate(held))
    (tmp_path / "sampler_held.txt").write_text(" time held\n" + rows)
    write_nodes(tmp_path)
    status, printed = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    # BOOST at 1.5 V against the grounded bulk of XMS is the largest pair
    assert printed.split() == ["sfdr_db", "=", "80.00", "stress_v", "=", "1.5000"]


def test_sampler_post_fails_without_node_record(tmp_path, monkeypatch, capsys):
    held = 0.25 + tone(256, 1, 0.3) + tone(256, 2, 3e-5)
    rows = "".join(f" {n * 3.90625e-6:.8e}  {value:.8e}\n" for n, value in enumerate(held))
    (tmp_path / "sampler_held.txt").write_text(" time held\n" + rows)
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert isinstance(status, str) and "sampler_nodes.txt" in status


@pytest.mark.parametrize("case", [None, "held_good.txt", "held_text.txt", "held_empty.txt"])
def test_sampler_post_fails_on_bad_record(tmp_path, monkeypatch, capsys, case):
    if case:
        (tmp_path / "sampler_held.txt").write_bytes((CASES / case).read_bytes())
    status, _ = run_post(tmp_path, monkeypatch, capsys)
    assert isinstance(status, str) and status.startswith("sampler_post:")


# SPECTRUM

def test_spectrum_reads_a_half_scale_sine_at_minus_6_dbfs():
    count = 2 ** 14
    power, _ = spectrum_dbfs(0.5 * np.sin(2 * np.pi * 101 * np.arange(count) / count))
    assert int(np.argmax(power)) == 101
    assert power.max() == pytest.approx(-6.02, abs=0.01)


def test_spectrum_gives_the_level_of_white_noise():
    variance = 0.25
    samples = np.random.default_rng(1).standard_normal(2 ** 14) * math.sqrt(variance)
    power, white = spectrum_dbfs(samples)
    mean = 10 * math.log10(np.mean(10 ** (power[20:] / 10)))
    assert mean == pytest.approx(white + 10 * math.log10(variance), abs=0.3)


@pytest.mark.parametrize("samples", [None, [0.1] * 10, [0.0] * 63 + [float("nan")]])
def test_spectrum_refuses_a_bad_record(samples):
    with pytest.raises(ValueError):
        spectrum_dbfs(samples)

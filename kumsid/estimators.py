import math

import numpy as np
from scipy import optimize, signal

# Seven-term Blackman-Harris, sidelobes near -180 dB
WINDOW_COEFFICIENTS = (
    0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
    0.01081174209837, 0.00077658482522, 0.00001388721735)
WINDOW_HALF_WIDTH = 7  # main lobe, in bins either side of a tone or DC


# RECORD CHECKS

def _record(values, name, minimum=1):
    """Return a finite 1-D float array, or raise ValueError."""
    if values is None:
        raise ValueError(f"{name}: record is missing")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise ValueError(f"{name}: record is garbled ({error})") from None
    if array.dtype.kind == "c":
        raise ValueError(f"{name}: record holds complex values")
    if array.dtype.kind not in "biuf":
        try:
            array = array.astype(float)
        except (TypeError, ValueError):
            raise ValueError(f"{name}: record holds values that are not numbers") from None
    array = array.astype(float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D record, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: record has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name}: value {bad} is not finite ({array[bad]})")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: {number} is not finite")
    return number


def _decisions(bits):
    """Map 0/1 or -1/+1 decisions to -1/+1."""
    array = _record(bits, "bits")
    levels = set(np.unique(array).tolist())
    if levels <= {0.0, 1.0}:
        return 2.0 * array - 1.0
    if levels <= {-1.0, 1.0}:
        return array
    shown = ", ".join(f"{level:g}" for level in sorted(levels)[:6])
    raise ValueError(f"bits: decisions must be 0/1 or -1/+1, the record holds {shown}")


# DENSITY

def triangular_weights(length):
    """Weights of two cascaded counters of length/2 cycles each.

    The convolution of two equal rectangles of M taps spans 2M - 1 decisions,
    so an even length puts a zero weight on the oldest decision.
    """
    if int(length) != length or length < 2:
        raise ValueError(f"length: {length!r} must be an integer of at least 2")
    half = (int(length) + 1) // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    if weights.size < length:
        weights = np.concatenate(([0.0], weights))
    return weights


def triangular_density(bits, start=32, length=256):
    """Triangular-weighted mean of the decisions as a fraction of full scale."""
    if int(start) != start or start < 0:
        raise ValueError(f"start: {start!r} must be a non-negative integer")
    weights = triangular_weights(length)
    decisions = _decisions(bits)
    start, length = int(start), int(length)
    if decisions.size < start + length:
        raise ValueError(
            f"bits: record has {decisions.size} decisions, needs {start + length} "
            f"({start} skipped and {length} weighted)")
    window = decisions[start:start + length]
    return float(np.dot(weights, window) / weights.sum())


def density_error_pct(estimate, ideal):
    """Distance of a density estimate from the ideal, in % of full scale."""
    estimate = _scalar(estimate, "estimate")
    ideal = _scalar(ideal, "ideal")
    for name, value in (("estimate", estimate), ("ideal", ideal)):
        if abs(value) > 1.0:
            raise ValueError(f"{name}: {value} lies outside full scale (-1 to +1)")
    return 100.0 * abs(estimate - ideal)


# DECIMATION

def sinc3_taps(factor):
    """Taps of a third-order sinc filter of `factor` samples a stage, with a DC gain of one."""
    if isinstance(factor, bool) or int(factor) != factor or factor < 2:
        raise ValueError(f"factor: {factor!r} must be an integer of at least 2")
    box = np.ones(int(factor))
    return np.convolve(np.convolve(box, box), box) / float(factor) ** 3


def sinc3_decimate(samples, factor=32, first=0):
    """Outputs of a third-order sinc filter, every `factor` samples, once the filter is full.

    The filter is full from the window whose oldest sample is `first`. Returns the outputs and, for
    each, the index of its newest sample. A linear input comes out delayed by exactly
    3 (factor - 1) / 2 samples from that index."""
    taps = sinc3_taps(factor)
    values = _record(samples, "samples")
    if isinstance(first, bool) or int(first) != first or first < 0:
        raise ValueError(f"first: {first!r} must be a non-negative integer")
    first = int(first)
    if values.size < first + taps.size:
        raise ValueError(f"samples: record has {values.size} values, the filter needs {first + taps.size} "
                         f"({first} skipped and {taps.size} taps)")
    filtered = np.convolve(values[first:], taps, mode="valid")[::int(factor)]
    newest = first + taps.size - 1 + int(factor) * np.arange(filtered.size)
    return filtered, newest


def sinc3_delay(factor=32):
    """Group delay of the filter of sinc3_decimate, in input samples."""
    return (sinc3_taps(factor).size - 1) / 2


# SPECTRA

def sndr_db(bits_or_samples, fs, band, signal_hz=None):
    """Signal over noise plus distortion in 0..band, from a windowed FFT.

    The tone is the largest bin in band, or the one nearest signal_hz. Its
    main lobe counts as signal and the DC lobe is left out.
    """
    samples = _record(bits_or_samples, "bits_or_samples", minimum=64)
    fs = _scalar(fs, "fs")
    band = _scalar(band, "band")
    if fs <= 0:
        raise ValueError(f"fs: {fs} must be positive")
    if not 0 < band <= fs / 2:
        raise ValueError(f"band: {band} must lie in (0, fs/2 = {fs / 2}]")

    count = samples.size
    window = signal.windows.general_cosine(count, WINDOW_COEFFICIENTS, sym=False)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    resolution = fs / count
    band_bin = min(int(math.floor(band / resolution)), power.size - 1)
    lobe = WINDOW_HALF_WIDTH

    # TONE
    if signal_hz is None:
        candidates = np.arange(lobe + 1, band_bin + 1)
        if candidates.size == 0:
            raise ValueError(f"band: {band} Hz holds no bin above the DC lobe at {count} samples")
        tone = int(candidates[np.argmax(power[candidates])])
    else:
        signal_hz = _scalar(signal_hz, "signal_hz")
        if not 0 < signal_hz <= band:
            raise ValueError(f"signal_hz: {signal_hz} lies outside the band 0..{band}")
        nominal = int(round(signal_hz / resolution))
        near = np.arange(max(nominal - 2, 0), min(nominal + 2, power.size - 1) + 1)
        tone = int(near[np.argmax(power[near])])
    if tone <= 2 * lobe:
        raise ValueError(
            f"tone at {tone * resolution:.4g} Hz overlaps the DC lobe; "
            f"it must lie above {2 * lobe * resolution:.4g} Hz at {count} samples")

    # SIGNAL AND NOISE BINS
    bins = np.arange(power.size)
    signal_bins = np.abs(bins - tone) <= lobe
    noise_bins = (bins <= band_bin) & (bins > lobe) & ~signal_bins
    if not noise_bins.any():
        raise ValueError("band: no noise bins are left beside the tone")
    signal_power = power[signal_bins].sum()
    noise_power = power[noise_bins].sum()
    if noise_power <= 0:
        raise ValueError("record has no noise or distortion in band")
    return float(10.0 * math.log10(signal_power / noise_power))


def spectrum_dbfs(samples):
    """Power of each bin up to half the rate, in dB against a full-scale sine (amplitude 1), with
    the window of sndr_db, and the level in the same units of white noise of unit variance."""
    samples = _record(samples, "samples", minimum=64)
    window = signal.windows.general_cosine(samples.size, WINDOW_COEFFICIENTS, sym=False)
    scale = (window.sum() / 2) ** 2
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2 / scale
    white = 10.0 * math.log10(np.sum(window ** 2) / scale)
    return 10.0 * np.log10(np.maximum(power, 1e-30)), white


def _tone_offset(samples, tone, harmonics=8):
    """Frequency offset of the tone from its bin and its standard error, in bins.

    The harmonics enter the sine fit on their own bins, so that they do not
    pull the tone frequency. The error follows from the residual and its
    curvature.
    """
    count = samples.size
    index = np.arange(count)
    folded = {min(order * tone % count, -order * tone % count) for order in range(2, harmonics + 1)}
    fixed = sorted(folded - {0, tone, count // 2})
    fixed_phase = 2 * np.pi / count * np.outer(index, fixed)
    fixed_basis = np.column_stack([np.ones(count), np.cos(fixed_phase), np.sin(fixed_phase)])

    def residual(frequency):
        phase = 2 * np.pi * frequency / count * index
        basis = np.column_stack([fixed_basis, np.cos(phase), np.sin(phase)])
        coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return float(np.sum((samples - basis @ coefficients) ** 2))

    result = optimize.minimize_scalar(
        residual, bounds=(tone - 0.5, tone + 0.5), method="bounded",
        options={"xatol": 1e-9})
    step = 1e-3
    curvature = (residual(result.x + step) + residual(result.x - step) - 2 * result.fun) / step ** 2
    variance = result.fun / max(count - fixed_basis.shape[1] - 3, 1)
    error = math.sqrt(2 * variance / curvature) if curvature > 0 else math.inf
    return float(result.x - tone), error


def sfdr_db(samples, fs=None):
    """Tone bin over the largest other bin, DC excluded, for a coherent record.

    The record must hold a whole number of tone periods, so no window is used.
    That is checked with a sine fit of the tone frequency, and a record is
    refused when the tone lies off its bin by more than four standard errors
    and its leakage would reach half the largest spur. A record whose sampled
    phases repeat is refused too, because its harmonics fold onto the tone or
    onto DC. fs only scales the messages.
    """
    samples = _record(samples, "samples", minimum=16)
    if fs is not None:
        fs = _scalar(fs, "fs")
        if fs <= 0:
            raise ValueError(f"fs: {fs} must be positive")
    count = samples.size
    centred = samples - samples.mean()
    magnitude = np.abs(np.fft.rfft(centred))
    if magnitude[1:].max() <= 0:
        raise ValueError("samples: record is constant, no tone found")

    tone = 1 + int(np.argmax(magnitude[1:]))
    if count % 2 == 0 and tone == count // 2:
        raise ValueError("samples: the largest bin is at Nyquist, no tone found")
    if math.gcd(tone, count) != 1:
        raise ValueError(
            f"samples: tone in bin {tone} of {count} repeats its sampled phases; "
            "choose a tone bin prime to the record length")

    others = magnitude.copy()
    others[0] = 0.0
    others[tone] = 0.0
    spur = others.max()
    if spur <= 0:
        raise ValueError("samples: record is a pure tone, so its SFDR is unbounded")

    offset, error = _tone_offset(centred, tone)
    leakage = abs(offset) / max(1.0 - abs(offset), 1e-12)
    if abs(offset) > 4 * error and 2 * leakage * magnitude[tone] >= spur:
        where = f" ({tone * fs / count:.6g} Hz)" if fs else ""
        raise ValueError(
            f"samples: record is not coherent, the tone sits {offset:+.2e} bins off bin {tone}{where}, "
            "so its leakage would set the SFDR")
    return float(20.0 * math.log10(magnitude[tone] / spur))


# OFFSET

def offset_from_drift(x1, a1, cycles_per_reading=None):
    """Input-referred offset from the drift of x1 under an alternating DAC bit.

    Readings are paired so that the DAC steps cancel; the least-squares slope
    of the pairs, per cycle, divided by a1 is the offset in the units of x1.
    """
    readings = _record(x1, "x1")
    a1 = _scalar(a1, "a1")
    if a1 == 0:
        raise ValueError("a1: must not be zero")
    step = 1 if cycles_per_reading is None else cycles_per_reading
    if isinstance(step, bool) or int(step) != step or step < 1:
        raise ValueError(f"cycles_per_reading: {cycles_per_reading!r} must be a positive integer")
    step = int(step)

    # An odd spacing alternates the DAC bit between readings, so average neighbours
    if step % 2:
        pairs = readings.size // 2
        values = readings[:2 * pairs].reshape(pairs, 2).mean(axis=1)
        cycles = (2 * np.arange(pairs) + 0.5) * step
    else:
        pairs = readings.size
        values = readings
        cycles = np.arange(pairs) * float(step)
    if pairs < 4:
        raise ValueError(f"x1: record gives {pairs} pairs of cycles, needs at least 4")

    slope = np.polyfit(cycles, values, 1)[0]
    return float(slope / a1)


# RECORD FILES

def read_columns(path, names, minimum=1):
    """Read a whitespace table with a header line, as ngspice wrdata writes it.

    Returns a dict of the named columns. A missing file, a missing column,
    a short record or any entry that is not a finite number raises ValueError.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: cannot read record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise ValueError(f"{path}: record is not text") from None
    if not lines:
        raise ValueError(f"{path}: record is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: header {header} lacks column {missing[0]!r}")
    if len(rows) < minimum:
        raise ValueError(f"{path}: record has {len(rows)} rows, needs at least {minimum}")
    table = {}
    for name in names:
        column = header.index(name)
        values = []
        for number, row in enumerate(rows, start=2):
            if len(row) != len(header):
                raise ValueError(f"{path}: line {number} has {len(row)} fields, expected {len(header)}")
            try:
                values.append(float(row[column]))
            except ValueError:
                raise ValueError(f"{path}: line {number} holds {row[column]!r} in column {name!r}") from None
        table[name] = _record(values, f"{path}: column {name!r}", minimum)
    return table

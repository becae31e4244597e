import dataclasses
import math

import numpy as np
from scipy import signal

from kumsid import estimators

BOLTZMANN = 1.380649e-23
CLOCK = 256e3
BAND = 1e3
FULL_SCALE = 0.6
CODES = 32

# Flicker noise is a sum of first-order processes with two corners a decade, from 0.1 Hz to 30 kHz,
# which follows 1/f within a few per cent over the band.
FLICKER_CORNERS = 10.0 ** np.arange(-1.0, 4.6, 0.5)


@dataclasses.dataclass(frozen=True)
class Parameters:
    a1: float = 1 / 3                  # Cs1 / Ci1, settled charge transfer
    a2: float = 0.39                   # Cs2 / Ci2
    g: float = 7.6e-4                  # x2 into integrator 1, signed
    c1: float = 6.0                    # summer weight of x1 against the input
    c2: float = 7.7                    # summer weight of x2
    gain1: float = math.inf            # OTA DC gains, V/V
    gain2: float = math.inf
    reference: float = 1.0             # DAC level over full scale, the divider's drop included
    offset1: float = 0.0               # V at the input, integrator 1 and its samplers
    comparator_offset: float = 0.0     # V at the comparator input
    summer_gain: float = 0.05          # comparator input over the modulator input
    trim_step: float = 0.787e-3        # V at the input between adjacent codes
    trim_levels: tuple = ()            # V at the input for each code, where measured
    noise1: float = 0.0                # V rms a cycle at the input: kT/C and OTA 1 thermal
    flicker1: float = 0.0              # V^2 of OTA 1 1/f noise at the input, S(f) = flicker1 / f
    noise2: float = 0.0                # V rms a cycle at the input of integrator 2: kT/C and OTA 2 thermal
    flicker2: float = 0.0              # V^2 of OTA 2 1/f noise at the input of integrator 2

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "trim_levels":
                if len(value) not in (0, CODES) or not all(_finite(level) for level in value):
                    raise ValueError(f"trim_levels: needs {CODES} finite levels or none, got {value!r}")
                continue
            if not (_number(value) and (math.isfinite(value) or field.name.startswith("gain"))):
                raise ValueError(f"{field.name}: {value!r} is not a finite number")
        for name in ("a1", "a2", "c1", "c2", "gain1", "gain2", "reference", "summer_gain", "trim_step"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name}: {getattr(self, name)} must be positive")
        for name in ("noise1", "flicker1", "noise2", "flicker2"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name}: {getattr(self, name)} must not be negative")

    def trim(self, code):
        """Input-referred trim of a code; code 0 pulls the input down by 31 half steps."""
        if int(code) != code or not 0 <= code < CODES:
            raise ValueError(f"code: {code!r} lies outside 0..{CODES - 1}")
        if self.trim_levels:
            return float(self.trim_levels[int(code)])
        return (2 * int(code) - (CODES - 1)) * self.trim_step / 2

    def comparator_share(self):
        """The comparator offset at the input, through x2 and g, in the loop's DC steady state.

        The loop holds the mean of the summer output near zero, so the offset shifts x2 by
        -offset / c2 at the summer, and g carries that shift into integrator 1 against a1."""
        return self.g * (self.comparator_offset / self.summer_gain) / (self.a1 * self.c2)


def _number(value):
    return isinstance(value, (int, float, np.floating, np.integer)) and not isinstance(value, bool)


def _finite(value):
    return _number(value) and math.isfinite(value)


def from_mapping(values):
    """Parameters from a mapping of names to numbers; every name must be known and hold a number."""
    if not isinstance(values, dict):
        raise ValueError(f"parameters: expected a mapping, got {type(values).__name__}")
    known = {field.name for field in dataclasses.fields(Parameters)}
    unknown = sorted(set(values) - known)
    if unknown:
        raise ValueError(f"parameters: unknown names {unknown}")
    missing = sorted(known - set(values) - {"trim_levels"})
    if missing:
        raise ValueError(f"parameters: missing {missing}")
    cleaned = {}
    for name, value in values.items():
        if name == "trim_levels":
            cleaned[name] = tuple(float(level) if _number(level) else level for level in value)
        elif isinstance(value, str):
            try:
                cleaned[name] = float(value)
            except ValueError:
                raise ValueError(f"{name}: {value!r} is not a number") from None
        else:
            cleaned[name] = value
    return Parameters(**cleaned)


def sampled_noise(temp_c, capacitors, cs1):
    """Input-referred rms a cycle of kT/C on capacitors that dump their charge into Ci1.

    Each capacitor of the list samples on both phases on both sides; its charge noise is referred to
    the input through Cs1."""
    kelvin = temp_c + 273.15
    variance = sum(4 * BOLTZMANN * kelvin * capacitor / cs1 ** 2 for capacitor in capacitors)
    return math.sqrt(variance)


# LOOP

class Loop:
    """The modulator's difference equations, one clock cycle a step, in units of full scale.

        v[n]    = sign(u[n] + c1 x1[n] + c2 x2[n] + comparator offset)
        x1[n+1] = p1 x1[n] + a1 (u[n] + offset1 + trim + noise - reference v[n]) - g x2[n]
        x2[n+1] = p2 x2[n] + a2 (x1[n] + noise2 + flicker2)

    with p = 1 - a / A for OTA gain A. The state and the noise generators carry over between calls,
    so that a search can change the code between them."""

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.x1 = 0.0
        self.x2 = 0.0
        self.largest_x1 = 0.0
        self.largest_x2 = 0.0
        self.generator = np.random.default_rng(seed)
        rho = np.exp(-2 * np.pi * FLICKER_CORNERS / CLOCK)
        self._rho = rho
        self._flicker_state = {"flicker1": np.zeros(rho.size), "flicker2": np.zeros(rho.size)}
        # Each corner's share puts S(f) = coefficient / f at its sum (see the pytest cases)
        spacing = 0.5
        self._flicker_unit = np.sqrt(4 * np.pi * math.log(10) / (CLOCK / spacing) * FLICKER_CORNERS)

    def _flicker(self, count, name="flicker1"):
        coefficient = getattr(self.parameters, name)
        if coefficient == 0:
            return np.zeros(count)
        sigma = math.sqrt(coefficient) * self._flicker_unit
        white = self.generator.standard_normal((self._rho.size, count)) * sigma[:, None]
        state = self._flicker_state[name]
        total = np.zeros(count)
        for row, rho in enumerate(self._rho):
            out, _ = signal.lfilter([1.0], [1.0, -rho], white[row], zi=[state[row] * rho])
            state[row] = out[-1]
            total += out
        return total

    def run(self, u, code):
        """Decisions (0 or 1) for the input samples u (V, differential) with a trim code."""
        p = self.parameters
        u = np.asarray(u, dtype=float)
        if u.ndim != 1 or not np.all(np.isfinite(u)):
            raise ValueError("u: expected a 1-D record of finite input samples")
        count = u.size
        noise = (self.generator.standard_normal(count) * p.noise1 + self._flicker(count)) / FULL_SCALE
        noise2 = (self.generator.standard_normal(count) * p.noise2 + self._flicker(count, "flicker2")) / FULL_SCALE
        shift = (p.offset1 + p.trim(code)) / FULL_SCALE
        comparator = p.comparator_offset / p.summer_gain / FULL_SCALE
        leak1 = 1 - p.a1 / p.gain1
        leak2 = 1 - p.a2 / p.gain2
        a1, a2, g, c1, c2, reference = p.a1, p.a2, p.g, p.c1, p.c2, p.reference
        inputs = (u / FULL_SCALE).tolist()
        first = (u / FULL_SCALE + shift + noise).tolist()
        second = noise2.tolist()
        x1, x2 = self.x1, self.x2
        high1, high2 = self.largest_x1, self.largest_x2
        bits = bytearray(count)
        for n in range(count):
            decision = 1.0 if inputs[n] + c1 * x1 + c2 * x2 + comparator >= 0 else -1.0
            bits[n] = decision > 0
            x1, x2 = leak1 * x1 + a1 * (first[n] - reference * decision) - g * x2, leak2 * x2 + a2 * (x1 + second[n])
            high1 = max(high1, abs(x1))
            high2 = max(high2, abs(x2))
        self.x1, self.x2 = x1, x2
        self.largest_x1, self.largest_x2 = high1, high2
        return np.frombuffer(bytes(bits), dtype=np.uint8).astype(int)


# FIGURES

def density(parameters, vin_fs, code, start=32, length=256, seed=1):
    """Triangular-weighted density at a DC input, as the density bench reads the transistors."""
    loop = Loop(parameters, seed)
    bits = loop.run(np.full(start + length, vin_fs * FULL_SCALE), code)
    return estimators.triangular_density(bits, start, length)


def tone_bins(count=2 ** 16, tones=10):
    """Odd tone bins spread across the band above the DC and window lobes, with bin 85 of 2^16
    (332 Hz), whose third harmonic lands at the band edge."""
    resolution = CLOCK / count
    low = 2 * estimators.WINDOW_HALF_WIDTH + 2
    high = int(BAND / resolution) - estimators.WINDOW_HALF_WIDTH - 1
    wanted = np.geomspace(low, high, tones - 1)
    bins = {int(bin_) | 1 for bin_ in np.round(wanted)} | {int(round(332 / resolution)) | 1}
    return sorted(bins)


def ntf_zero_hz(parameters):
    """Frequency of the NTF zeros, the roots of (z - p1)(z - p2) + g a2 = 0; zero when they are real."""
    leak1 = 1 - parameters.a1 / parameters.gain1
    leak2 = 1 - parameters.a2 / parameters.gain2
    roots = np.roots([1.0, -(leak1 + leak2), leak1 * leak2 + parameters.g * parameters.a2])
    return float(abs(np.angle(roots[0])) * CLOCK / (2 * np.pi))


def ntf(parameters, frequency):
    """|NTF| at the frequencies given (Hz), the quantiser taken as a unit gain.

    From the loop's equations, NTF = D / (D + reference a1 (c1 (z - p2) + c2 a2)) with
    D = (z - p1)(z - p2) + g a2."""
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequency: expected finite values")
    p = parameters
    z = np.exp(2j * np.pi * frequency / CLOCK)
    leak1 = 1 - p.a1 / p.gain1
    leak2 = 1 - p.a2 / p.gain2
    loop = (z - leak1) * (z - leak2) + p.g * p.a2
    return np.abs(loop / (loop + p.reference * p.a1 * (p.c1 * (z - leak2) + p.c2 * p.a2)))


def sndr(parameters, bin_, count=2 ** 16, level_dbfs=-3.0, seed=1, settle=1024):
    """SNDR in the band for one tone of the record, from one noise draw."""
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    index = np.arange(settle + count)
    u = amplitude * np.sin(2 * np.pi * bin_ * index / count)
    loop = Loop(parameters, seed)
    bits = loop.run(u, code_for(parameters))
    sndr_db = estimators.sndr_db(2.0 * bits[settle:] - 1.0, CLOCK, BAND, signal_hz=bin_ * CLOCK / count)
    return sndr_db, loop.largest_x1 * FULL_SCALE, loop.largest_x2 * FULL_SCALE


def code_for(parameters):
    """The code nearest to cancelling the offset that the parameters carry."""
    total = parameters.offset1 + parameters.comparator_share()
    best = min(range(CODES), key=lambda code: (abs(total + parameters.trim(code)), code))
    return best


def sndr_sweep(parameters, count=2 ** 16, level_dbfs=-3.0):
    """SNDR, largest |x1| and largest |x2| (V) for each tone of tone_bins, the k-th tone on noise
    seed k + 1, one draw each."""
    results = []
    for index, bin_ in enumerate(tone_bins(count)):
        sndr_db, x1, x2 = sndr(parameters, bin_, count, level_dbfs, seed=index + 1)
        results.append((bin_, sndr_db, x1, x2))
    return results

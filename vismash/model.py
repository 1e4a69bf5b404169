"""Behavioural model of the 0-2 MASH loop"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

from . import cancellation, recombine, residue, spectrum, stimulus
from . import ideal as nominal

# A gain this high stands for an ideal amplifier: its leak is below 1e-9 of a step.
IDEAL_GAIN_DB = 200.0
FLASH_COUNT = 8
QUANT2_COUNT = 4


class ParameterError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    """Block figures of one corner and mismatch sample, as ratios the loop sees and volts."""

    corner: str = "ideal"
    span_v: float = nominal.VREF
    ota1_gain_db: float = IDEAL_GAIN_DB
    ota2_gain_db: float = IDEAL_GAIN_DB
    # Switched capacitance on each virtual ground in the transfer phase, over the integrating capacitor
    int1_load_ratio: float = 2.5
    int2_load_ratio: float = 3.0
    settling_error: float = 0.0
    sampling_ratio: float = 1.0
    dac1_ratio_p: list = dataclasses.field(default_factory=lambda: [1 / 8] * FLASH_COUNT)
    dac1_ratio_n: list = dataclasses.field(default_factory=lambda: [1 / 8] * FLASH_COUNT)
    dac2a_ratio: float = 1 / 16
    int2_sampling_ratio: float = nominal.C2
    int2_dac_ratio: float = nominal.A2
    flash_thresholds_v: list = dataclasses.field(default_factory=lambda: list(nominal.FLASH_THRESHOLDS))
    quant2_thresholds_v: list = dataclasses.field(default_factory=lambda: list(nominal.QUANT2_THRESHOLDS))
    # Differential output swing of each integrator; 10 V stands for none
    v1_clip_v: float = 10.0
    v2_clip_v: float = 10.0
    # In-band input-referred noise, an estimate from .noise because ngspice has no periodic noise analysis
    noise_in_band_v: float = 0.0
    notes: dict = dataclasses.field(default_factory=dict)

    def check(self):
        """Raise ParameterError naming the first field that is missing its shape or range."""
        shapes = {"dac1_ratio_p": FLASH_COUNT, "dac1_ratio_n": FLASH_COUNT,
                  "flash_thresholds_v": FLASH_COUNT, "quant2_thresholds_v": QUANT2_COUNT}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ParameterError("field 'corner' must be a non-empty string")
            elif field.name == "notes":
                if not isinstance(value, dict):
                    raise ParameterError("field 'notes' must be a mapping")
            elif field.name in shapes:
                if (not isinstance(value, list) or len(value) != shapes[field.name]
                        or not all(_is_number(item) for item in value)):
                    raise ParameterError(f"field '{field.name}' must be a list of {shapes[field.name]} numbers")
            elif not _is_number(value):
                raise ParameterError(f"field '{field.name}' must be a finite number, got {value!r}")
        for name in ("span_v", "sampling_ratio", "dac2a_ratio", "int2_sampling_ratio", "int2_dac_ratio",
                     "v1_clip_v", "v2_clip_v", "int1_load_ratio", "int2_load_ratio", "ota1_gain_db",
                     "ota2_gain_db"):
            if not getattr(self, name) > 0:
                raise ParameterError(f"field '{name}' must be positive, got {getattr(self, name)}")
        if not -0.5 < self.settling_error < 0.5:
            raise ParameterError(f"field 'settling_error' is {self.settling_error}, not a fraction of a step")
        if self.noise_in_band_v < 0:
            raise ParameterError("field 'noise_in_band_v' is negative")
        for name in ("flash_thresholds_v", "quant2_thresholds_v"):
            if np.any(np.diff(getattr(self, name)) <= 0):
                raise ParameterError(f"field '{name}' is not in rising order")
        return self

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not a JSON file ({error})") from None
        return cls.from_dict(data, str(path))

    @classmethod
    def from_dict(cls, data, source="parameters"):
        if not isinstance(data, dict):
            raise ParameterError(f"{source}: expected a mapping of fields")
        names = [field.name for field in dataclasses.fields(cls)]
        unknown = sorted(set(data) - set(names))
        if unknown:
            raise ParameterError(f"{source}: unknown field '{unknown[0]}'")
        missing = [name for name in names if name not in data]
        if missing:
            raise ParameterError(f"{source}: field '{missing[0]}' is missing")
        try:
            return cls(**data).check()
        except ParameterError as error:
            raise ParameterError(f"{source}: {error}") from None

    @property
    def dac1_ratios(self):
        """Weight of each DAC1 unit in v1, the mean of its two sides (v1 is p minus n)."""
        return (np.asarray(self.dac1_ratio_p) + np.asarray(self.dac1_ratio_n)) / 2


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def ideal():
    """The plan's nominal values, with ideal amplifiers, no offset and no noise."""
    return Parameters()


def integrator_terms(gain_db, load_ratio):
    """Pole and gain of a delaying SC integrator whose amplifier has DC gain A.

    With every input capacitor Cin switched onto the virtual ground in the transfer phase,
    charge conservation gives v(n+1) = p v(n) + g q(n) / Ci with p = (1 + 1/A) / (1 + (1 + Cin/Ci)/A)
    and g = 1 / (1 + (1 + Cin/Ci)/A).
    """
    gain = 10 ** (gain_db / 20)
    denominator = 1 + (1 + load_ratio) / gain
    return (1 + 1 / gain) / denominator, 1 / denominator


def simulate(x, params, bypass=False, noise_seed=None):
    """Run the loop on input samples x (V differential), one sample at a time.

    Sample n quantizes x(n) and v2(n) on the same strobe, then int1 takes the residue and int2 takes v1(n),
    as vismash.ideal.modulate does. Returns t1, t2, u, v1, v2 and the recombined output y (units of Vref/8).
    """
    params.check()
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError("x must be one row of samples")
    if noise_seed is not None and params.noise_in_band_v > 0:
        # White noise whose in-band share (1/OSR) is the estimate
        per_sample = params.noise_in_band_v * math.sqrt(8)
        x = x + np.random.default_rng(noise_seed).normal(0, per_sample, x.size)

    span = params.span_v
    flash = np.asarray(params.flash_thresholds_v)
    quant2 = np.asarray(params.quant2_thresholds_v)
    dac1 = params.dac1_ratios
    pole1, gain1 = integrator_terms(params.ota1_gain_db, params.int1_load_ratio)
    pole2, gain2 = integrator_terms(params.ota2_gain_db, params.int2_load_ratio)
    complete = 1 - params.settling_error
    # Plain floats in the loop, because numpy calls on scalars cost more than the arithmetic
    flash = [float(value) for value in flash]
    quant2 = [float(value) for value in quant2]
    dac1 = [float(value) for value in dac1]
    dac1_total = sum(dac1)
    dac2a = params.dac2a_ratio * span
    sampling, int2_sampling, int2_dac = params.sampling_ratio, params.int2_sampling_ratio, params.int2_dac_ratio
    clip1, clip2 = params.v1_clip_v, params.v2_clip_v
    mid = [1, 1, 1, 1, 0, 0, 0, 0]

    t1 = np.zeros((x.size, FLASH_COUNT), dtype=int)
    t2 = np.zeros((x.size, QUANT2_COUNT), dtype=int)
    v1_trace = np.zeros(x.size)
    v2_trace = np.zeros(x.size)
    v1 = v2 = 0.0
    for n, xn in enumerate(x.tolist()):
        v1_trace[n], v2_trace[n] = v1, v2

        # Decide both quantizers on the strobe
        bits2 = [1 if v2 > level else 0 for level in quant2]
        bits1 = mid if bypass else [1 if xn > level else 0 for level in flash]
        t1[n], t2[n] = bits1, bits2
        k2 = sum(bits2) - 2

        # Charge into int1: Cs takes x, each DAC1 unit adds or takes its own weight of the span
        dac = 2 * sum(weight for weight, bit in zip(dac1, bits1) if bit) - dac1_total
        charge1 = sampling * xn - span * dac - dac2a * 2 * k2
        # Charge into int2: Cs2 samples v1 in phase 1, DAC2b takes a2 y2
        charge2 = int2_sampling * v1 - int2_dac * k2 * span / 2

        # Transfer with finite gain, incomplete settling and the output swing
        target = pole1 * v1 + gain1 * charge1
        v1_next = v1 + complete * (target - v1)
        v2_next = pole2 * v2 + gain2 * charge2
        v1 = min(max(v1_next, -clip1), clip1)
        v2 = min(max(v2_next, -clip2), clip2)

    y = recombine.recombine(t1, t2, bypass)
    ends = np.append(v1_trace[1:], v1)
    k2 = recombine.code_from_bits(t2, recombine.QUANT2_BITS)
    u = residue.residue(np.concatenate([[0.0], ends]), np.concatenate([[0], k2]), span)
    return {"t1": t1, "t2": t2, "u": u, "v1": v1_trace, "v2": v2_trace, "y": y, "x": x}


def tone_record(level_dbfs, span, samples, tone_bin, phase=0.0, warmup=64):
    """Sine at a prime bin with warm-up samples in front, amplitude in dBFS of the span."""
    amplitude = span * 10 ** (level_dbfs / 20)
    n = np.arange(-warmup, samples)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / samples + phase)


def prime_bin(samples, frequency=stimulus.TONE):
    """Prime bin nearest a frequency, inside the band."""
    target = max(3, round(frequency * samples / stimulus.SAMPLE_RATE))
    edge = spectrum.band_edge_bin(samples) - 1
    candidates = [k for k in range(3, edge) if all(k % d for d in range(2, int(math.isqrt(k)) + 1))]
    return min(candidates, key=lambda k: abs(k - target))


def sndr_at(params, level_dbfs, samples=8192, tone_bin=None, seed=1, warmup=64):
    """SNDR of one long record (Hann window, signal 3 bins, noise bins 2 to N/16)."""
    tone_bin = tone_bin or prime_bin(samples)
    x = tone_record(level_dbfs, params.span_v, samples, tone_bin, warmup=warmup)
    result = simulate(x, params, noise_seed=seed)
    return spectrum.sndr_db(result["y"][warmup:], tone_bin)


def sndr_peak(params, samples=8192, seed=1, levels=None):
    """Peak SNDR in 2.5 MHz over input levels from -12 to +1 dBFS of the corner's span.

    Returns (peak_db, level_dbfs, record, tone_hz).
    """
    levels = np.arange(-12.0, 1.01, 1.0) if levels is None else np.asarray(levels, dtype=float)
    tone_bin = prime_bin(samples)
    figures = [sndr_at(params, level, samples, tone_bin, seed) for level in levels]
    best = int(np.argmax(figures))
    return float(figures[best]), float(levels[best]), int(samples), tone_bin * stimulus.SAMPLE_RATE / samples


def residue_errors(params, samples=stimulus.RECORD, warmup=32):
    """Transfer and DAC-level errors of the model's own u on a -1 dBFS, 625 kHz record."""
    amplitude = params.span_v * 10 ** (stimulus.LEVEL_DBFS / 20)
    x = stimulus.tone(samples + warmup, amplitude, stimulus.START_PHASE, -warmup)
    result = simulate(x, params)
    k1 = recombine.code_from_bits(result["t1"], recombine.FLASH_BITS)[warmup:]
    k2 = recombine.code_from_bits(result["t2"], recombine.QUANT2_BITS)[warmup:]
    figures = cancellation.errors(result["u"][warmup:], x[warmup:], k1, params.span_v, k2)
    return {"transfer_error_pct": figures["transfer_error_pct"], "dac_level_error_pct": figures["dac_level_error_pct"]}


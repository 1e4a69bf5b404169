"""Stimulus of the whole-circuit benches"""

import math

import numpy as np

SAMPLE_RATE = 40e6
TONE = 625e3
RECORD = 256
TONE_BIN = round(TONE * RECORD / SAMPLE_RATE)
FULL_SCALE = 0.4
LEVEL_DBFS = -1
BYPASS_LEVEL_DBFS = -18
AMPLITUDE = FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
BYPASS_AMPLITUDE = FULL_SCALE * 10 ** (BYPASS_LEVEL_DBFS / 20)
# In-band input-referred noise of the first integrator, from int1_noise at tt (an estimate from .noise,
# because ngspice has no periodic noise analysis)
NOISE_IN_BAND = 182e-6
NOISE_PER_SAMPLE = NOISE_IN_BAND * math.sqrt(8)

# Chosen from the ideal model's sweep of 128 start phases with 8 noise seeds each (python3 -m
# vismash.stimulus): each gives the median short-record SNDR, 56.2 dB converting and 39.1 dB in bypass.
START_PHASE = 2 * math.pi * 1 / 128
BYPASS_START_PHASE = 2 * math.pi * 99 / 128


def tone(count, amplitude=AMPLITUDE, phase=START_PHASE, first=0):
    """Input samples x(n) = A sin(2 pi f n / fs + phase), n from first."""
    n = np.arange(first, first + count)
    return amplitude * np.sin(2 * np.pi * TONE / SAMPLE_RATE * n + phase)


def sweep_phases(amplitude=AMPLITUDE, bypass=False, phases=128, seeds=8, warmup=32):
    """Median short-record SNDR of the ideal loop at each start phase."""
    from . import ideal, spectrum

    medians = []
    for index in range(phases):
        phase = 2 * math.pi * index / phases
        figures = []
        for seed in range(seeds):
            noise = np.random.default_rng(seed).normal(0, NOISE_PER_SAMPLE, RECORD + warmup)
            x = tone(RECORD + warmup, amplitude, phase, -warmup) + noise
            figures.append(spectrum.sndr_db(ideal.output(x, bypass=bypass)[warmup:], TONE_BIN))
        medians.append(float(np.median(figures)))
    return medians


if __name__ == "__main__":
    for label, amplitude, bypass in (("converter", AMPLITUDE, False), ("bypass", BYPASS_AMPLITUDE, True)):
        print(f"sweeping start phases, {label}")
        medians = sweep_phases(amplitude, bypass)
        overall = float(np.median(medians))
        closest = min(range(len(medians)), key=lambda k: abs(medians[k] - overall))
        print(f"{label}: median {overall:.2f} dB, range {min(medians):.2f} to {max(medians):.2f} dB, "
              f"phase index {closest} of {len(medians)} gives {medians[closest]:.2f} dB")

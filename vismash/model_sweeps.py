"""Long model records: SNDR against level and frequency, and overload recovery"""

import argparse
import sys

import numpy as np

from . import model, spectrum, stimulus

LEVELS = np.arange(-40.0, 2.01, 1.0)
TONES = (300e3, 1.2e6, 2.2e6)
OVERLOAD_DBFS = 3.0


def log(message):
    print(message, file=sys.stderr, flush=True)


def level_sweep(params, samples, seed):
    tone_bin = model.prime_bin(samples)
    figures = [model.sndr_at(params, level, samples, tone_bin, seed) for level in LEVELS]
    return LEVELS, np.array(figures)


def frequency_sweep(params, samples, seed, level_dbfs=-1.0):
    rows = []
    for frequency in TONES:
        tone_bin = model.prime_bin(samples, frequency)
        rows.append((tone_bin * stimulus.SAMPLE_RATE / samples, model.sndr_at(params, level_dbfs, samples, tone_bin, seed)))
    return rows


def recovery(params, held=64, after=256, level_dbfs=OVERLOAD_DBFS, threshold=0.7):
    """Cycles after the input returns from above full scale until v2 stays within a share of the span.

    The ideal loop keeps v2 within 0.62 of the span at full scale, so 0.7 marks the end of the overload.
    """
    span = params.span_v
    n = np.arange(32 + held + after)
    x = span * 10 ** (-6 / 20) * np.sin(2 * np.pi * 11 * n / 1024)
    x[32:32 + held] = span * 10 ** (level_dbfs / 20)
    v2 = model.simulate(x, params)["v2"]
    outside = np.flatnonzero(np.abs(v2[32 + held:]) > threshold * span)
    return 0 if outside.size == 0 else int(outside[-1] + 1), v2


def plot(path, x, y, xlabel, ylabel, title):
    try:
        import matplotlib
    except ImportError:
        raise SystemExit(f"error: matplotlib is not installed, so {path} was not written") from None

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(x, y, marker=".", lw=0.8)
    axes.set(xlabel=xlabel, ylabel=ylabel, title=title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=("level", "frequency", "recovery"))
    parser.add_argument("--params", help="parameter file written by the model bench (default: the plan's ideal)")
    parser.add_argument("--samples", type=int, default=16384, help="record length")
    parser.add_argument("--seed", type=int, default=1, help="input noise seed")
    parser.add_argument("--plot", help="write a PNG here")
    args = parser.parse_args(argv)
    try:
        params = model.Parameters.load(args.params) if args.params else model.ideal()
        spectrum.band_edge_bin(args.samples)
    except (model.ParameterError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    label = f"model, {params.corner}"

    if args.sweep == "level":
        log(f"{label}: SNDR at {LEVELS.size} levels, {args.samples}-sample records, Hann window, prime bin")
        levels, figures = level_sweep(params, args.samples, args.seed)
        for level, figure in zip(levels, figures):
            print(f"sndr_{level:+.0f}dbfs_db = {figure:.3f}")
        best = int(np.argmax(figures))
        print(f"sndr_peak_db = {figures[best]:.3f}")
        print(f"sndr_peak_level_dbfs = {levels[best]:.1f}")
        if args.plot:
            plot(args.plot, levels, figures, "input (dBFS)", "SNDR in 2.5 MHz (dB)", label)
    elif args.sweep == "frequency":
        log(f"{label}: SNDR at -1 dBFS for {len(TONES)} tones")
        rows = frequency_sweep(params, args.samples, args.seed)
        for frequency, figure in rows:
            print(f"sndr_{frequency / 1e3:.0f}khz_db = {figure:.3f}")
        if args.plot:
            plot(args.plot, [row[0] / 1e6 for row in rows], [row[1] for row in rows], "tone (MHz)",
                 "SNDR in 2.5 MHz (dB)", label)
    else:
        log(f"{label}: input held at {OVERLOAD_DBFS:+.0f} dBFS for 64 cycles, then a -6 dBFS tone")
        cycles, v2 = recovery(params)
        print(f"recovery_cycles = {cycles}")
        print(f"v2_peak_mv = {np.max(np.abs(v2)) * 1e3:.1f}")
        if args.plot:
            plot(args.plot, np.arange(v2.size), v2 * 1e3, "sample", "v2 (mV)", label)
    if args.plot:
        log(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

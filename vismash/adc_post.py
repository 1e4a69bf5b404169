"""Figures of a whole-circuit run"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import cancellation, ideal, recombine, residue, spectrum, stimulus, waveform

FLASH = [f"t1_{bit}" for bit in range(recombine.FLASH_BITS)]
QUANT2 = [f"t2_{bit}" for bit in range(recombine.QUANT2_BITS)]
ANALOG = ["clk", "inp", "inn", "v1p", "v1n", "vrefp", "vrefn", "vdd", "vdd#branch"]
EXTRA_EDGES = 3


def normalise(columns):
    """Strip v(...) and the instance path from ngspice's vector names."""
    named = {}
    for name, values in columns.items():
        if name.startswith("i(") and name.endswith(")"):
            name = name[2:-1] + "#branch"
        elif name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        named[name.split(".")[-1]] = values
    return named


def measure(columns, bypass=False, record=stimulus.RECORD, series=None):
    """Every figure of the run, from the rising clock edges of the last record.

    Given a dict as series, it also receives the sampled input x (every clock fall before the last edge), the
    residue u with its index into x (u_index), and the recombined output.
    """
    missing = [name for name in ANALOG + FLASH + QUANT2 if name not in columns]
    if missing:
        raise waveform.WaveformError(f"no column for {', '.join(missing)}")
    time, supply = columns["time"], columns["vdd"]
    vdd = float(np.median(supply[-len(supply) // 4:]))

    # Find the strobe edges
    rises = waveform.crossings(time, columns["clk"], vdd / 2, rising=True)
    falls = waveform.crossings(time, columns["clk"], vdd / 2, rising=False)
    if rises.size < record + EXTRA_EDGES + 1:
        raise waveform.WaveformError(f"{rises.size} rising clock edges, {record + EXTRA_EDGES + 1} needed")
    edges = rises[-(record + EXTRA_EDGES):]

    # Sample codes and the first integrator at the rising edges
    bits = lambda names: np.column_stack([waveform.sample(time, columns[name], edges) > vdd / 2 for name in names])
    t1, t2 = bits(FLASH).astype(int), bits(QUANT2).astype(int)
    v1 = waveform.sample(time, columns["v1p"] - columns["v1n"], edges)
    # Take the span where v1 is sampled, at the end of phi2. The DAC units, the flash taps and quant2's taps all
    # act on the settled string; the cycle mean also holds the dip while the DAC units draw their charge, and
    # read as a DAC level 0.5 % low.
    span = columns["vrefp"] - columns["vrefn"]
    span_ends = waveform.sample(time, span, edges)
    vref2 = float(span_ends.mean())
    inputs = falls[falls < edges[-1]]
    x = waveform.sample(time, columns["inp"] - columns["inn"], inputs)
    if x.size < edges.size:
        raise waveform.WaveformError(f"{x.size} input samples for {edges.size} clock edges")

    # Recombine and measure
    output = recombine.recombine(t1, t2, bypass)[EXTRA_EDGES:]
    k2 = recombine.code_from_bits(t2, recombine.QUANT2_BITS)
    u = residue.residue(v1[EXTRA_EDGES - 1:], k2[EXTRA_EDGES - 1:], vref2)
    delays = code_delays(columns, time, falls, edges[0], edges[-1], vdd)
    current = waveform.mean_over(time, -columns["vdd#branch"], edges[EXTRA_EDGES], edges[-1])
    reference = ideal.output(x, vref=vref2, bypass=bypass)[-record:]
    level = tone_amplitude(inputs[-record:], x[-record:]) / vref2
    figures = {
        "sndr_db": spectrum.sndr_db(output, stimulus.TONE_BIN),
        "ideal_sndr_db": spectrum.sndr_db(reference, stimulus.TONE_BIN),
        "u_peak_pct": residue.peak_percent(u, vref2),
        "u_rms_mv": float(np.sqrt(np.mean(u ** 2)) * 1e3),
        "vref2_mv": vref2 * 1e3,
        "span_phi2_start_mv": float(waveform.sample(time, span, falls[-record:]).mean() * 1e3),
        "span_phi2_end_mv": float(span_ends[-record:].mean() * 1e3),
        "power_mw": current * vdd * 1e3,
        "code_delay_min_ns": float(delays.min() * 1e9),
        "code_delay_max_ns": float(delays.max() * 1e9),
        "code_errors": int(np.count_nonzero(np.diff(t1, axis=1) > 0) + np.count_nonzero(np.diff(t2, axis=1) > 0)),
        "input_dbfs": float(20 * np.log10(level)),
    }
    if not bypass:
        # Each u pairs with the codes and input of its own clock edge, from EXTRA_EDGES on
        k1 = recombine.code_from_bits(t1, recombine.FLASH_BITS)[EXTRA_EDGES:]
        sampled = x[-edges.size:][EXTRA_EDGES:]
        figures.update(cancellation.errors(u, sampled, k1, vref2, k2[EXTRA_EDGES:]))
        for code, error in cancellation.code_errors(u, sampled, k1, vref2).items():
            figures[f"code_error_{'m' if code < 0 else ''}{abs(code)}_mv"] = error * 1e3
    if series is not None:
        series.update(x=x, u=u, u_index=np.arange(x.size - edges.size + EXTRA_EDGES, x.size), output=output,
                      vref2=vref2)
    return figures, output


def tone_amplitude(instants, x):
    """Peak of the input tone fitted to the samples, with the tone's own frequency."""
    angle = 2 * np.pi * stimulus.TONE * np.asarray(instants)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, x, rcond=None)
    return float(np.hypot(sine, cosine))


def code_delays(columns, time, falls, start, stop, vdd):
    """Delay of every code transition in [start, stop] after the clock fall before it."""
    delays = []
    for name in FLASH + QUANT2:
        for rising in (True, False):
            moves = waveform.crossings(time, columns[name], vdd / 2, rising)
            moves = moves[(moves > start) & (moves < stop)]
            index = np.searchsorted(falls, moves) - 1
            delays.extend(moves[index >= 0] - falls[index[index >= 0]])
    if not delays:
        raise waveform.WaveformError("no code moved during the record")
    return np.array(delays)


def plot(output, path, title):
    """Spectrum of the recombined output as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    level = spectrum.spectrum_dbfs(output, full_scale=8)
    frequency = np.arange(level.size) * stimulus.SAMPLE_RATE / output.size / 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(frequency, level, lw=0.8)
    axes.axvline(stimulus.SAMPLE_RATE / 16 / 1e6, color="grey", ls="--", lw=0.8)
    axes.set(xlabel="frequency (MHz)", ylabel="dBFS", title=title, ylim=(-120, 5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_residue(u, vref2, path):
    """Histogram of the second-stage input as a share of the span, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    share = np.asarray(u) / vref2 * 100
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.hist(share, bins=np.arange(-70, 71, 2.5), color="tab:blue", alpha=0.8)
    for limit in (-60, 60):
        axes.axvline(limit, color="tab:red", ls="--", lw=0.8)
    axes.set(xlabel="second-stage input u, share of the span (%)", ylabel="samples", title="residue")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bypass", action="store_true", help="the flash is bypassed (K1 = 0)")
    parser.add_argument("--data", help="wrdata file (default: adc.dat in $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="write the output spectrum to this PNG")
    parser.add_argument("--residue-plot", help="write the histogram of the second-stage input to this PNG")
    parser.add_argument("--record", type=int, default=stimulus.RECORD, help="samples in the record")
    args = parser.parse_args(argv)
    data = Path(args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "adc.dat")
    print(f"reading {data}", file=sys.stderr)
    try:
        columns = normalise(waveform.read_wrdata(data, ["time"]))
        series = {}
        figures, output = measure(columns, args.bypass, args.record, series)
    except (waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(output, args.plot, "bypass" if args.bypass else "converter")
        print(f"wrote {args.plot}", file=sys.stderr)
    if args.residue_plot:
        plot_residue(series["u"], series["vref2"], args.residue_plot)
        print(f"wrote {args.residue_plot}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

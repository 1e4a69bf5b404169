"""Whole converter on transistors, with the model replayed on the same input"""

import argparse
import sys
import threading
from pathlib import Path

import numpy as np

from . import adc_post, deck, spectrum, stimulus, waveform

DECK = deck.ROOT / "benches" / "adc.sp"


def parameters_beside(header, netlist, workdir, result):
    """Measure the model's block parameters at this corner while the whole run goes on."""
    try:
        from . import model_params

        workdir.mkdir(parents=True, exist_ok=True)
        result["params"] = model_params.measure(header, netlist, workdir)
        result["params"].save(workdir / "model_params.json")
    except Exception as error:  # reported after the whole run, which is the figure that matters most
        result["error"] = error


def replay(series, params, record):
    """The model on the run's own sampled input: u, the short-record SNDR and the residue errors."""
    from . import model

    x = series["x"]
    simulated = model.simulate(x, params, noise_seed=1)
    u_model = np.asarray(simulated["u"])[series["u_index"]]
    u_rms = float(np.sqrt(np.mean(series["u"] ** 2)))
    u_model_rms = float(np.sqrt(np.mean(u_model ** 2)))
    figures = {
        "u_rms_model_mv": u_model_rms * 1e3,
        "u_rms_delta_db": float(abs(20 * np.log10(u_rms / u_model_rms))),
        "model_sndr_db": spectrum.sndr_db(np.asarray(simulated["y"])[-record:], stimulus.TONE_BIN),
    }
    figures.update({f"model_{name}": value for name, value in model.residue_errors(params).items()})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=int, default=stimulus.RECORD, help="samples in the record")
    parser.add_argument("--deck", type=Path, default=DECK, help="whole-circuit deck (default: benches/adc.sp)")
    args = parser.parse_args(argv)
    try:
        header, netlist, workdir = deck.environment()
    except deck.DeckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Measure the model's parameters beside the whole run
    measured = {}
    beside = threading.Thread(target=parameters_beside, args=(header, netlist, workdir / "model", measured))
    beside.start()

    # Run the whole converter
    try:
        run_deck = deck.compose(args.deck, header, netlist, workdir / "adc.sp")
        deck.run(run_deck, workdir, label="adc", echo="^progress")
        columns = adc_post.normalise(waveform.read_wrdata(workdir / "adc.dat", ["time"]))
        series = {}
        figures, _ = adc_post.measure(columns, record=args.record, series=series)
    except (deck.DeckError, waveform.WaveformError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        beside.join()
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Replay the model on the run's own input
    beside.join()
    if "error" in measured:
        print(f"error: model parameters: {measured['error']}", file=sys.stderr)
        return 1
    try:
        for name, value in replay(series, measured["params"], args.record).items():
            print(f"{name} = {value:.6g}", flush=True)
    except (ValueError, KeyError) as error:
        print(f"error: model replay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

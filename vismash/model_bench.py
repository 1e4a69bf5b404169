"""Model bench: block parameters of one corner and sample, then the model's figures"""

import sys
import time

import numpy as np

from . import deck, model, model_params, waveform


def main():
    started = time.monotonic()
    try:
        header, netlist, workdir = deck.environment()
        workdir.mkdir(parents=True, exist_ok=True)
        model_params.log(f"model: measuring block parameters in {workdir}")
        params = model_params.measure(header, netlist, workdir)
        params.save(workdir / "model_params.json")
        model_params.log(f"model: wrote {workdir / 'model_params.json'}")

        # Peak SNDR over level, then the residue errors beside the whole run's
        model_params.log("model: SNDR against input level")
        peak, level, record, tone = model.sndr_peak(params)
        errors = model.residue_errors(params)
    except (deck.DeckError, model_params.MeasureError, model.ParameterError, waveform.WaveformError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    offsets = params.notes["comparator_offsets_mv"]
    units = params.dac1_ratios * 8 - 1
    figures = {
        "sndr_peak_db": peak,
        "sndr_peak_level_dbfs": level,
        "sndr_peak_record": record,
        "sndr_peak_tone_mhz": tone / 1e6,
        "model_transfer_error_pct": errors["transfer_error_pct"],
        "model_dac_level_error_pct": errors["dac_level_error_pct"],
        "span_mv": params.span_v * 1e3,
        "ota1_gain_db": params.ota1_gain_db,
        "ota2_gain_db": params.ota2_gain_db,
        "settling_error_ppm": params.settling_error * 1e6,
        "sampling_ratio_error_pct": (params.sampling_ratio - 1) * 100,
        "dac2a_ratio_error_pct": (params.dac2a_ratio * 16 - 1) * 100,
        "int1_path_fit_rms_uv": params.notes["path_fit_rms_uv"],
        "v1_clip_mv": params.v1_clip_v * 1e3,
        "v2_clip_mv": params.v2_clip_v * 1e3,
        "noise_estimate_uv": params.noise_in_band_v * 1e6,
        "flash_offset_max_mv": float(np.max(np.abs(offsets[:8]))),
        "quant2_offset_max_mv": float(np.max(np.abs(offsets[8:]))),
        "dac1_unit_error_max_pct": float(np.max(np.abs(units)) * 100),
    }
    for name, error in params.notes["path_transfer_error_pct"].items():
        figures[f"int1_{name}_path_error_pct"] = error
    for index, offset in enumerate(offsets[:8]):
        figures[f"flash_offset_{index}_mv"] = offset
    for index, offset in enumerate(offsets[8:]):
        figures[f"quant2_offset_{index}_mv"] = offset
    for index, error in enumerate(units):
        figures[f"dac1_unit_{index}_error_pct"] = error * 100
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    model_params.log(f"model: done in {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Residue transfer and DAC-level errors of the first stage"""

import numpy as np

from .ideal import INTERSTAGE_GAIN


def _check(u, x, k1, vref):
    arrays = [np.asarray(value, dtype=float) for value in (u, x, k1)]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise ValueError(f"need three matching rows of samples, got {[array.shape for array in arrays]}")
    if arrays[0].size < 8:
        raise ValueError(f"{arrays[0].size} samples are too few for a regression")
    if not np.all(np.isfinite(np.concatenate(arrays))):
        raise ValueError("a sample is not a number")
    if not vref > 0:
        raise ValueError(f"reference span {vref} V is not positive")
    return arrays


def errors(u, x, k1, vref, k2=None):
    """Regress the measured residue u on the digital residue G (x - K1 vref/4), K1 and the input's slope.

    Returns the transfer error (gain of u on the digital residue, less one) and the DAC-level error
    (extra u a K1 step) as shares of the span in percent, with the fit's rms remainder in millivolts.
    Given the second-stage codes k2, a DAC2a level that differs from its nominal a1 vref/2 lands on
    their own term (extra u a K2 step, as a share of vref/2) instead of on the first two.
    """
    u, x, k1 = _check(u, x, k1, vref)
    digital = INTERSTAGE_GAIN * (x - k1 * vref / 4)
    columns = [digital, k1, np.gradient(x), np.ones_like(u)]
    if k2 is not None:
        k2 = np.asarray(k2, dtype=float)
        if k2.shape != u.shape:
            raise ValueError(f"{k2.size} second-stage codes for {u.size} samples")
        columns.append(k2)
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis, u, rcond=None)
    remainder = u - basis @ coefficients
    figures = {
        "transfer_error_pct": float((coefficients[0] - 1) * 100),
        "dac_level_error_pct": float(coefficients[1] / vref * 100),
        "cancellation_rms_mv": float(np.sqrt(np.mean(remainder ** 2)) * 1e3),
    }
    if k2 is not None:
        figures["dac2a_level_error_pct"] = float(coefficients[4] / (vref / 2) * 100)
    return figures


def code_errors(u, x, k1, vref):
    """Error of u at each flash code after the transfer gain and slope are removed, in volts, by K1."""
    u, x, k1 = _check(u, x, k1, vref)
    codes = np.unique(k1).astype(int)
    digital = INTERSTAGE_GAIN * (x - k1 * vref / 4)
    indicators = [(k1 == code).astype(float) for code in codes]
    basis = np.column_stack([digital, np.gradient(x), *indicators])
    coefficients, *_ = np.linalg.lstsq(basis, u, rcond=None)
    return {int(code): float(value) for code, value in zip(codes, coefficients[2:])}

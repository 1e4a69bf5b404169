"""Residue transfer and DAC-level errors from synthetic records"""

import unittest

import numpy as np

from vismash import cancellation, ideal, stimulus


def record(transfer=0.0, dac_step=0.0, skew=0.0, vref=0.36, count=256, bow=None):
    """Flash codes and a residue with known errors, from the ideal loop's flash decisions."""
    x = stimulus.tone(count, amplitude=0.89 * vref)
    x = x + np.random.default_rng(3).normal(0, 2e-4, count)
    k1 = np.digitize(x / vref * 0.4, ideal.FLASH_THRESHOLDS) - 4
    slope = np.gradient(x)
    u = (1 + transfer) * 4 * (x - k1 * vref / 4) + dac_step * k1 + skew * slope
    if bow:
        u = u + np.array([bow.get(int(code), 0.0) for code in k1])
    return u, x, k1, vref


class Errors(unittest.TestCase):
    def test_ideal_residue_has_no_error(self):
        figures = cancellation.errors(*record())
        self.assertAlmostEqual(figures["transfer_error_pct"], 0, places=9)
        self.assertAlmostEqual(figures["dac_level_error_pct"], 0, places=9)

    def test_recovers_planted_errors_with_signs(self):
        for transfer, dac_step in ((-0.0144, 3.57e-3), (0.005, -1e-3)):
            figures = cancellation.errors(*record(transfer, dac_step, skew=0.3))
            self.assertAlmostEqual(figures["transfer_error_pct"], transfer * 100, places=6)
            self.assertAlmostEqual(figures["dac_level_error_pct"], dac_step / 0.36 * 100, places=6)

    def test_second_stage_dac_lands_on_its_own_term(self):
        u, x, k1, vref = record(transfer=0.002)
        k2 = np.random.default_rng(5).integers(-2, 3, u.size)
        figures = cancellation.errors(u + 0.01 * k2 * vref / 2, x, k1, vref, k2)
        self.assertAlmostEqual(figures["transfer_error_pct"], 0.2, places=6)
        self.assertAlmostEqual(figures["dac_level_error_pct"], 0, places=6)
        self.assertAlmostEqual(figures["dac2a_level_error_pct"], 1.0, places=6)
        with self.assertRaises(ValueError):
            cancellation.errors(u, x, k1, vref, k2[1:])

    def test_input_slope_is_not_a_transfer_error(self):
        figures = cancellation.errors(*record(skew=2.0))
        self.assertAlmostEqual(figures["transfer_error_pct"], 0, places=6)

    def test_errors_at_each_code(self):
        bow = {-2: 1e-3, 2: -2e-3}
        errors = cancellation.code_errors(*record(transfer=0.01, bow=bow))
        self.assertEqual(sorted(errors), list(range(-4, 5)))
        self.assertAlmostEqual(errors[-2] - errors[0], 1e-3, places=9)
        self.assertAlmostEqual(errors[2] - errors[0], -2e-3, places=9)
        self.assertAlmostEqual(errors[1] - errors[0], 0, places=9)

    def test_garbled_inputs_fail(self):
        u, x, k1, vref = record()
        with self.assertRaises(ValueError):
            cancellation.errors(u[:-1], x, k1, vref)
        with self.assertRaises(ValueError):
            cancellation.errors(u, x, k1, 0)
        with self.assertRaises(ValueError):
            cancellation.errors(u[:4], x[:4], k1[:4], vref)
        u[5] = np.nan
        with self.assertRaises(ValueError):
            cancellation.code_errors(u, x, k1, vref)


if __name__ == "__main__":
    unittest.main()

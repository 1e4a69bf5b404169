"""Behavioural model"""

import dataclasses
import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from vismash import ideal, model, model_params, spectrum, stimulus


def say(message):
    print(f"  {message}", file=sys.stderr, flush=True)


class IdealCase(unittest.TestCase):
    def test_codes_match_the_ideal_loop(self):
        x = stimulus.tone(600, stimulus.AMPLITUDE) + np.random.default_rng(3).normal(0, 1e-3, 600)
        result = model.simulate(x, model.ideal())
        t1, t2, u, v1, v2 = ideal.modulate(x)
        self.assertEqual(int((result["t1"] != t1).sum()), 0)
        self.assertEqual(int((result["t2"] != t2).sum()), 0)
        self.assertLess(np.max(np.abs(result["u"] - u)), 1e-6)
        self.assertLess(np.max(np.abs(result["v2"] - v2)), 1e-6)

    def test_prime_bin_sqnr(self):
        # A noise-free prime-bin tone reads near 58 dB; 1.5 dB covers the spread over levels and records
        peak, level, record, tone = model.sndr_peak(model.ideal(), samples=4096)
        say(f"ideal peak {peak:.2f} dB at {level:+.0f} dBFS")
        self.assertGreater(peak, 56.5)
        self.assertLess(peak, 60.5)
        self.assertEqual(record, 4096)
        self.assertLess(abs(tone - stimulus.TONE), 40e3)

    def test_residue_errors_are_zero(self):
        errors = model.residue_errors(model.ideal())
        self.assertLess(abs(errors["transfer_error_pct"]), 1e-3)
        self.assertLess(abs(errors["dac_level_error_pct"]), 1e-3)


class Errors(unittest.TestCase):
    def test_ota1_gain_costs_margin(self):
        ideal_peak = model.sndr_peak(model.ideal(), samples=4096)[0]
        low = dataclasses.replace(model.ideal(), ota1_gain_db=40.0)
        low_peak = model.sndr_peak(low, samples=4096)[0]
        say(f"OTA1 at 40 dB: {low_peak:.2f} dB against {ideal_peak:.2f} dB")
        self.assertLess(low_peak, ideal_peak - 1.0)

    def test_sampling_error_reads_as_transfer_error(self):
        # The regression on the model's own u must return the error put in, with its sign
        for error in (0.01, -0.005):
            params = dataclasses.replace(model.ideal(), sampling_ratio=1 + error)
            found = model.residue_errors(params)["transfer_error_pct"]
            self.assertAlmostEqual(found, error * 100, delta=0.02)

    def test_dac1_level_error_reads_with_its_sign(self):
        params = dataclasses.replace(model.ideal(), dac1_ratio_p=[0.126] * 8, dac1_ratio_n=[0.126] * 8)
        found = model.residue_errors(params)["dac_level_error_pct"]
        self.assertAlmostEqual(found, -0.8, delta=0.05)

    def test_flash_offset_moves_u(self):
        shifted = dataclasses.replace(model.ideal(), flash_thresholds_v=list(ideal.FLASH_THRESHOLDS + 0.01))
        x = stimulus.tone(300, stimulus.AMPLITUDE)
        peak = np.max(np.abs(model.simulate(x, shifted)["u"]))
        self.assertGreater(peak, np.max(np.abs(model.simulate(x, model.ideal())["u"])) + 0.03)


class Overload(unittest.TestCase):
    def recovery(self, params):
        x = np.concatenate([np.zeros(20), np.full(40, 0.6), np.zeros(200)])
        x += stimulus.tone(x.size, 0.02)
        v2 = model.simulate(x, params)["v2"]
        settled = np.abs(v2) < 0.3
        after = settled[60:]
        bad = np.flatnonzero(~after)
        return 0 if bad.size == 0 else int(bad[-1] + 1)

    def test_clipped_loop_recovers_within_a_few_cycles(self):
        clipped = dataclasses.replace(model.ideal(), v1_clip_v=0.45, v2_clip_v=0.5)
        cycles = self.recovery(clipped)
        say(f"clipped loop back in range {cycles} cycles after the overload")
        self.assertLessEqual(cycles, 5)

    def test_unclipped_loop_is_slow(self):
        self.assertGreater(self.recovery(model.ideal()), 20)


class Files(unittest.TestCase):
    def test_round_trip(self):
        params = dataclasses.replace(model.ideal(), corner="tt", ota1_gain_db=63.2, settling_error=2e-4)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.json"
            params.save(path)
            self.assertEqual(model.Parameters.load(path), params)

    def write(self, folder, text):
        path = Path(folder) / "params.json"
        path.write_text(text)
        return path

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model.ParameterError, "not a JSON file"):
                model.Parameters.load(self.write(folder, '{"corner": "tt", "span_v": 0.4'))

    def test_missing_field_is_named(self):
        data = dataclasses.asdict(model.ideal())
        del data["ota2_gain_db"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(model.ParameterError, "'ota2_gain_db' is missing"):
                model.Parameters.load(self.write(folder, json.dumps(data)))

    def test_wrong_values_are_named(self):
        cases = {"dac1_ratio_p": [0.125] * 7, "span_v": "0.4", "flash_thresholds_v": [0.1] * 8,
                 "settling_error": 2.0, "v1_clip_v": float("nan")}
        for name, value in cases.items():
            data = dataclasses.asdict(model.ideal())
            data[name] = value
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaisesRegex(model.ParameterError, name):
                    model.Parameters.load(self.write(folder, json.dumps(data)))


class Schedule(unittest.TestCase):
    def test_clock_lengths(self):
        cycles = model_params.int1_cycles()
        falls, rises = model_params.clock_falls(cycles)
        self.assertTrue(np.allclose(np.diff(falls)[:8], 25e-9))
        long = [index for index, cycle in enumerate(cycles) if cycle.kind == "settle"]
        self.assertEqual(len(long), 4)
        self.assertTrue(np.allclose(rises[long] - falls[long], 25e-9))

    def test_overload_steps_leave_the_range(self):
        # Each overload cycle's ideal step must push v1 beyond 0.6 V the way its name says
        for cycle in model_params.int1_cycles():
            if cycle.kind.startswith("overload"):
                step = cycle.kx * 0.4 + cycle.ex - (sum(cycle.bits1) - 4) * 0.1 - (sum(cycle.bits2) - 2) * 0.05
                self.assertGreater(step if cycle.kind == "overload_high" else -step, 0.6)


FLAT_INT1 = """.subckt int1 vinp vinn vop von
X1 top_p bot_p cap_cmim l=7u w=7u
X2 vg_p vfp cap_cmim l=7u w=7u
X3 top_p xu3_plate_p cap_cmim l=7u w=7u
X4 top_n xh2_plate_n cap_cmim l=4.95u w=4.95u
X5 vss vss cap_cmim l=7u w=7u
X6 top_p phi2 vg_p vss sg13_lv_nmos w=16u l=0.13u
.ends int1
"""


class Capacitors(unittest.TestCase):
    def test_roles_from_nets(self):
        self.assertEqual(model_params.capacitor_role("top_p", "bot_p"), "cs_p")
        self.assertEqual(model_params.capacitor_role("vg_n", "vfn"), "ci_n")
        self.assertEqual(model_params.capacitor_role("top_p", "xu3_plate_p"), "dac1_3_p")
        self.assertEqual(model_params.capacitor_role("top_n", "xh2_plate_n"), "dac2a_2_n")
        self.assertIsNone(model_params.capacitor_role("top_p", "xu3_plate_n"))
        self.assertIsNone(model_params.capacitor_role("vss", "vss"))

    def test_incomplete_int1_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells.spice"
            path.write_text(FLAT_INT1)
            with self.assertRaisesRegex(model_params.MeasureError, "no capacitor for cs_n"):
                model_params.int1_capacitors(path)

    def test_ratios_take_each_unit(self):
        roles = {"cs_p": 8, "cs_n": 8, "ci_p": 8, "ci_n": 8}
        roles.update({f"dac1_{k}_{side}": 1 for k in range(8) for side in "pn"})
        roles.update({f"dac2a_{k}_{side}": 1 for k in range(4) for side in "pn"})
        capacitors = {role: [f"c.{role}.{index}" for index in range(count)] for role, count in roles.items()}
        figures = {f"cap_{role}_{index}": 75e-15 for role, count in roles.items() for index in range(count)}
        figures.update({f"cap_dac2a_{k}_{side}_0": 37.5e-15 for k in range(4) for side in "pn"})
        figures["cap_dac1_5_n_0"] = 75.75e-15
        figures["cap_ci_p_0"] = 81e-15
        ratios = model_params.capacitor_ratios(figures, capacitors)
        self.assertAlmostEqual(ratios["dac1_n"][5], 0.12625)
        self.assertAlmostEqual(ratios["dac1_n"][4], 0.125)
        self.assertAlmostEqual(ratios["sampling_p"], 600 / 606)
        self.assertAlmostEqual(ratios["dac2a_n"], 1 / 16)
        del figures["cap_dac1_2_p_0"]
        with self.assertRaisesRegex(model_params.MeasureError, "cap_dac1_2_p_0"):
            model_params.capacitor_ratios(figures, capacitors)

    def test_clip_takes_the_smaller_rail(self):
        self.assertEqual(model_params.clip_level(0.5, -0.45, "v1"), 0.45)
        self.assertEqual(model_params.clip_level(0.45, -0.5, "v1"), 0.45)
        with self.assertRaises(model_params.MeasureError):
            model_params.clip_level(0.1, 0.05, "v1")


class Comparators(unittest.TestCase):
    def waveforms(self, threshold, taps, decide):
        """Strobes at 5 ns + k 25 ns; each input steps around its threshold at 17.5 ns + k 25 ns."""
        time_axis = np.arange(0, 600e-9, 1e-11)
        cycle = np.floor((time_axis - 17.5e-9) / 25e-9)
        columns = {"time": time_axis, "vdd": np.full(time_axis.size, 1.2),
                   "stb": np.where((time_axis - 5e-9) % 25e-9 < 12e-9, 1.2, 0.0),
                   "vrefp": np.full(time_axis.size, 0.8), "vrefn": np.full(time_axis.size, 0.4)}
        for index, (name, output) in enumerate(zip(model_params.COMPARATORS, model_params.COMPARATOR_OUTPUTS)):
            x = threshold[index] + np.where(cycle % 2 == 0, 0.3e-3, -0.2e-3)
            columns[f"x_{name}"] = x
            columns[f"thr_{name}"] = np.full(time_axis.size, taps[index])
            columns[output] = np.where(decide(x, threshold[index]), 1.2, 0.0)
        return columns

    def test_known_thresholds(self):
        threshold = np.array(model_params.NOMINAL_THRESHOLDS) + np.linspace(-2e-3, 3e-3, 12)
        columns = self.waveforms(threshold, model_params.NOMINAL_THRESHOLDS, lambda x, level: x > level)
        result = model_params.analyse_comparators(columns)
        self.assertTrue(np.allclose(result["thresholds_v"], threshold + 0.05e-3, atol=0.02e-3))
        self.assertAlmostEqual(result["offsets_mv"][0], -1.95, delta=0.03)
        self.assertAlmostEqual(result["offsets_mv"][11], 3.05, delta=0.03)
        self.assertAlmostEqual(result["span_v"], 0.4)

    def test_stuck_comparator_fails(self):
        threshold = np.array(model_params.NOMINAL_THRESHOLDS)
        columns = self.waveforms(threshold, threshold, lambda x, level: x > level)
        columns["t2_1"] = np.zeros(columns["time"].size)
        with self.assertRaisesRegex(model_params.MeasureError, "comparator q1"):
            model_params.analyse_comparators(columns)


if __name__ == "__main__":
    unittest.main()

"""Measurement code: known answers, worst-case picks and bad inputs"""

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from vismash import adc_post, ideal, recombine, residue, spectrum, stimulus, waveform

CASES = Path(__file__).parent / "cases"


class Spectrum(unittest.TestCase):
    def test_second_tone_sets_sndr(self):
        n = np.arange(256)
        record = np.sin(2 * np.pi * 4 * n / 256 + 0.3) + 0.01 * np.sin(2 * np.pi * 10 * n / 256 + 1.1)
        self.assertAlmostEqual(spectrum.sndr_db(record, 4), 40.0, places=6)

    def test_amplitude_ratio_not_power_ratio(self):
        n = np.arange(256)
        record = np.sin(2 * np.pi * 4 * n / 256) + 0.1 * np.sin(2 * np.pi * 9 * n / 256)
        self.assertAlmostEqual(spectrum.sndr_db(record, 4), 20.0, places=6)

    def test_out_of_band_tone_is_ignored(self):
        n = np.arange(256)
        base = np.sin(2 * np.pi * 4 * n / 256) + 0.01 * np.sin(2 * np.pi * 12 * n / 256)
        spur = base + 0.5 * np.sin(2 * np.pi * 40 * n / 256)
        self.assertAlmostEqual(spectrum.sndr_db(spur, 4), spectrum.sndr_db(base, 4), places=6)

    def test_white_noise_level(self):
        rng = np.random.default_rng(1)
        n = np.arange(4096)
        sigma = 1e-3
        record = np.sin(2 * np.pi * 64 * n / 4096) + rng.normal(0, sigma, n.size)
        # Noise in bins 2 to N/16 less three signal bins, of N/2 bins holding sigma^2 in all
        share = (4096 // 16 - 1 - 3) / (4096 / 2)
        expected = 10 * math.log10(0.5 / (sigma ** 2 * share))
        self.assertAlmostEqual(spectrum.sndr_db(record, 64), expected, delta=0.5)

    def test_bad_records_fail(self):
        n = np.arange(256)
        record = np.sin(2 * np.pi * 4 * n / 256)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.where(n == 7, np.nan, record), 4)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(record[:250], 4)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(record, 20)
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.zeros(256), 4)


class Recombination(unittest.TestCase):
    def bits(self, codes, width):
        return np.array([[1] * (code + width // 2) + [0] * (width // 2 - code) for code in codes])

    def test_flash_code_is_delayed_two_samples(self):
        k1 = [0, 0, 0, 0, 0, 3, 0, 0, 0, 0]
        k2 = [0, 0, 0, 0, 0, 0, 0, -1, 0, 0]
        output = recombine.recombine(self.bits(k1, 8), self.bits(k2, 4))
        self.assertEqual(output.tolist(), [0, 0, 0, 0, 0, 0, 0, 5, 0, 0])

    def test_weights_and_signs(self):
        output = recombine.recombine(self.bits([-4, -4, -4], 8), self.bits([2, 2, -2], 4))
        self.assertEqual(output.tolist(), [2, 2, -10])

    def test_bypass_drops_flash(self):
        output = recombine.recombine(self.bits([4, 4, 4, 4], 8), self.bits([1, -1, 2, 0], 4), bypass=True)
        self.assertEqual(output.tolist(), [1, -1, 2, 0])

    def test_bad_bits_fail(self):
        good = self.bits([0, 1], 4)
        with self.assertRaises(ValueError):
            recombine.recombine(self.bits([0, 1], 8), np.array([[1, 1, 2, 0], [1, 1, 1, 0]]))
        with self.assertRaises(ValueError):
            recombine.recombine(self.bits([0, 1], 8), good[:, :3])
        with self.assertRaises(ValueError):
            recombine.recombine(self.bits([0, 1, 2], 8), good)


class Residue(unittest.TestCase):
    def test_recovers_model_residue(self):
        for vref in (0.4, 0.44):
            x = stimulus.tone(200) * vref / 0.4
            t1, t2, u, v1, _ = ideal.modulate(x, vref=vref)
            k2 = recombine.code_from_bits(t2, 4)
            recovered = residue.residue(v1[1:], k2[:-1], vref)
            np.testing.assert_allclose(recovered, u[1:-1], atol=1e-12)

    def test_peak_takes_either_sign(self):
        self.assertAlmostEqual(residue.peak_percent(np.array([0.1, -0.2, 0.05]), 0.4), 50.0)
        self.assertAlmostEqual(residue.peak_percent(np.array([-0.1, 0.2, -0.05]), 0.4), 50.0)
        self.assertAlmostEqual(residue.peak_percent(np.array([0.24, -0.2]), 0.4), 60.0)
        self.assertAlmostEqual(residue.peak_percent(np.array([-0.2, 0.24]), 0.4), 60.0)

    def test_bad_inputs_fail(self):
        with self.assertRaises(ValueError):
            residue.residue([0.1, 0.2], [0, 1, 2], 0.4)
        with self.assertRaises(ValueError):
            residue.residue([0.1, 0.2], [0, 1], 0.0)


class IdealLoop(unittest.TestCase):
    def test_output_follows_input_two_samples_late(self):
        x = stimulus.tone(300)
        output = ideal.output(x) * 0.4 / 8
        errors = [np.sqrt(np.mean((output[10:] - x[10 - delay:300 - delay]) ** 2)) for delay in range(5)]
        self.assertEqual(int(np.argmin(errors)), 2)
        self.assertLess(errors[2], 0.85 * min(errors[1], errors[3]))

    def test_long_record_sqnr(self):
        n = np.arange(4096 + 64)
        x = stimulus.AMPLITUDE * np.sin(2 * np.pi * 67 * n / 4096)
        figure = spectrum.sndr_db(ideal.output(x)[64:], 67)
        self.assertGreater(figure, 55)
        self.assertLess(figure, 65)

    def test_residue_stays_in_half_of_vref(self):
        _, _, u, _, _ = ideal.modulate(stimulus.tone(512))
        self.assertLessEqual(residue.peak_percent(u, 0.4), 50.0 + 1e-9)


class Waveforms(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_reads_case_file(self):
        columns = waveform.read_wrdata(CASES / "ramp.dat", ["time", "v(a)"])
        self.assertEqual(columns["v(a)"].size, 5)
        rises = waveform.crossings(columns["time"], columns["v(a)"], 0.6)
        self.assertAlmostEqual(rises[0], 1.5e-9)
        falls = waveform.crossings(columns["time"], columns["v(a)"], 0.6, rising=False)
        self.assertEqual(falls.size, 1)
        self.assertAlmostEqual(falls[0], 3.5e-9)

    def test_mean_over_window(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        values = np.array([0.0, 2.0, 2.0, 0.0])
        self.assertAlmostEqual(waveform.mean_over(time, values, 1.0, 2.0), 2.0)
        self.assertAlmostEqual(waveform.mean_over(time, values, 0.0, 3.0), 4.0 / 3.0)

    def test_bad_files_fail(self):
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata("/nonexistent/adc.dat")
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata(self.write("time v(a)\n0 0\n1e-9 zero\n"))
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata(self.write("0 0\n1e-9 1\n"))
        with self.assertRaises(waveform.WaveformError):
            waveform.read_wrdata(self.write("time v(a)\n0 0\n1e-9 1\n"), ["v(b)"])
        with self.assertRaises(waveform.WaveformError):
            waveform.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


def synthetic_run(bypass=False, amplitude=stimulus.AMPLITUDE, record=stimulus.RECORD, warmup=8):
    """Waveforms that the whole-circuit bench would write, made from the ideal loop."""
    period, vdd, count = 25e-9, 1.2, record + warmup
    x = stimulus.tone(count, amplitude, first=-warmup)
    t1, t2, u, v1, _ = ideal.modulate(x, bypass=bypass)
    times, rows = [], []
    for n in range(count):
        start = n * period
        # clk high for the first half, codes cross 0.55 ns after the fall, v1 moves during phi2
        for offset, clk, codes, v1_value in (
            (0.0, vdd, n - 1, v1[n]), (12.4e-9, vdd, n - 1, v1[n]), (12.6e-9, 0.0, n - 1, v1[n]),
            (13.5e-9, 0.0, n, v1[n]), (14.0e-9, 0.0, n, v1[n]),
            (20e-9, 0.0, n, v1[n + 1] if n + 1 < count else v1[n]),
            (24.9e-9, 0.0, n, v1[n + 1] if n + 1 < count else v1[n])):
            times.append(start + offset)
            bits = np.concatenate([t1[max(codes, 0)], t2[max(codes, 0)]]) * vdd
            xs = stimulus.tone(1, amplitude, first=n - warmup)[0] if offset > 12e-9 else x[n]
            rows.append([clk, 0.6 + xs / 2, 0.6 - xs / 2, 0.6 + v1_value / 2, 0.6 - v1_value / 2,
                         0.8, 0.4, vdd, -1e-3, *bits])
    rows, times = np.array(rows), np.array(times)
    names = ["clk", "inp", "inn", "v1p", "v1n", "vrefp", "vrefn", "vdd", "vdd#branch"] + adc_post.FLASH + adc_post.QUANT2
    columns = {name: rows[:, index] for index, name in enumerate(names)}
    columns["time"] = times
    return columns, u


class WholeCircuitFigures(unittest.TestCase):
    def test_names_from_ngspice(self):
        named = adc_post.normalise({"time": 0, "v(xadc.v1p)": 1, "i(vdd)": 2, "v(t1_0)": 3})
        self.assertEqual(named, {"time": 0, "v1p": 1, "vdd#branch": 2, "t1_0": 3})

    def test_matches_ideal_loop(self):
        columns, u = synthetic_run()
        figures, output = adc_post.measure(columns)
        expected = ideal.output(stimulus.tone(stimulus.RECORD + 8, first=-8))[-stimulus.RECORD - 1:-1]
        np.testing.assert_array_equal(output, expected)
        self.assertAlmostEqual(figures["sndr_db"], figures["ideal_sndr_db"], delta=0.5)
        self.assertAlmostEqual(figures["u_peak_pct"], residue.peak_percent(u[-stimulus.RECORD - 1:-1], 0.4), delta=1e-6)
        self.assertAlmostEqual(figures["power_mw"], 1.2, places=6)
        self.assertAlmostEqual(figures["vref2_mv"], 400.0, places=6)
        self.assertEqual(figures["code_errors"], 0)
        self.assertAlmostEqual(figures["code_delay_min_ns"], 0.55, delta=0.01)
        self.assertAlmostEqual(figures["code_delay_max_ns"], 0.55, delta=0.01)
        self.assertAlmostEqual(figures["transfer_error_pct"], 0, delta=1e-6)
        self.assertAlmostEqual(figures["dac_level_error_pct"], 0, delta=1e-6)
        self.assertAlmostEqual(figures["code_error_3_mv"], figures["code_error_m3_mv"], delta=1e-6)
        self.assertAlmostEqual(figures["input_dbfs"], -1.0, delta=0.01)

    def test_input_gain_reads_as_cancellation_error(self):
        columns, _ = synthetic_run()
        for side in ("inp", "inn"):
            columns[side] = 0.6 + (columns[side] - 0.6) * 1.01
        figures, _ = adc_post.measure(columns)
        self.assertAlmostEqual(figures["transfer_error_pct"], -1 / 1.01, delta=1e-3)
        self.assertAlmostEqual(figures["dac_level_error_pct"], -1 / 1.01, delta=1e-3)
        self.assertAlmostEqual(figures["input_dbfs"], -1.0 + 20 * np.log10(1.01), delta=0.01)

    def test_bypass(self):
        columns, _ = synthetic_run(bypass=True, amplitude=stimulus.BYPASS_AMPLITUDE)
        figures, _ = adc_post.measure(columns, bypass=True)
        self.assertGreater(figures["sndr_db"], 30)
        self.assertAlmostEqual(figures["input_dbfs"], -18.0, delta=0.01)
        self.assertNotIn("transfer_error_pct", figures)

    def test_short_run_fails(self):
        columns, _ = synthetic_run(record=64)
        with self.assertRaises(waveform.WaveformError):
            adc_post.measure(columns)

    def test_missing_column_fails(self):
        columns, _ = synthetic_run(record=64)
        del columns["t2_3"]
        with self.assertRaises(waveform.WaveformError):
            adc_post.measure(columns, record=32)


if __name__ == "__main__":
    unittest.main()

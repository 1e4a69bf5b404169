"""Whole-circuit decks carry the stimulus that the measurement code assumes"""

import math
import re
import unittest
from pathlib import Path

from vismash import stimulus

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def deck_params(name):
    params = {}
    for line in (BENCHES / name).read_text().splitlines():
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                params[key] = value
    return params


class Stimulus(unittest.TestCase):
    def check(self, name, level, phase):
        params = deck_params(name)
        self.assertEqual(float(params["level_dbfs"]), level)
        self.assertAlmostEqual(float(params["start_phase"]), phase, delta=1e-4)
        self.assertAlmostEqual(float(params["noise_sigma"]), stimulus.NOISE_PER_SAMPLE / math.sqrt(2), delta=1e-7)
        self.assertEqual(int(params["record"]), stimulus.RECORD)

    def test_converter_deck(self):
        self.check("adc.sp", stimulus.LEVEL_DBFS, stimulus.START_PHASE)

    def test_bypass_deck(self):
        self.check("adc_bypass.sp", stimulus.BYPASS_LEVEL_DBFS, stimulus.BYPASS_START_PHASE)
        self.assertEqual(deck_params("adc_bypass.sp")["bypass_level"], "{vdd}")


if __name__ == "__main__":
    unittest.main()

"""Corner table from a small known run folder"""

import tempfile
import unittest
from pathlib import Path

from vismash import corner_table

CASE = Path(__file__).resolve().parent / "cases" / "corner_table"
BENCHES = [("int1_loop", ["dc_gain_db", "pm_deg", "cm_pm_deg"])]


class CornerTable(unittest.TestCase):
    def setUp(self):
        self.rows = corner_table.read_rows(CASE / "rows.toml")

    def test_reads_the_last_value_of_each_name(self):
        figures = corner_table.read_figures(CASE / "spec" / "int1_loop" / "tt" / "run.log")
        self.assertAlmostEqual(figures["dc_gain_db"], 54.2)
        self.assertNotIn("cm_pm_deg", figures)

    def test_rows_for_one_corner_are_left_out(self):
        self.assertEqual([row["name"] for row in self.rows], ["gain", "margin"])

    def test_misses_are_listed(self):
        lines, misses = corner_table.table(CASE, BENCHES, ["tt", "ss_cold"], self.rows)
        self.assertIn("| int1_loop | dc_gain_db | >= 55 | 54.2 (miss) | no run |", lines)
        self.assertIn("| int1_loop | pm_deg | >= 60 | 67.7 | no run |", lines)
        self.assertIn("int1_loop tt: cm_pm_deg not printed", misses)
        self.assertEqual(len(misses), 5)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                corner_table.main([folder, "--config", str(CASE / "rows.toml")])


if __name__ == "__main__":
    unittest.main()

"""Phase loads summed from a small known netlist"""

import tempfile
import unittest
from pathlib import Path

from vismash import phaseload

CASE = Path(__file__).resolve().parent / "cases" / "phase_load_top.spice"


class PhaseLoad(unittest.TestCase):
    def setUp(self):
        self.netlist = phaseload.Netlist([CASE])

    def test_sums_gates_and_wires(self):
        gates, fingers, capacitance = phaseload.phase_loads(self.netlist, "adc", "xclkgen")
        self.assertAlmostEqual(gates[("phi1", "sg13_lv_nmos", 130)], 3e-6)
        self.assertAlmostEqual(gates[("phi2d", "sg13_lv_nmos", 130)], 2e-6)
        self.assertAlmostEqual(gates[("phi1", "sg13_lv_pmos", 500)], 8e-6)
        self.assertEqual(fingers[("phi1", "sg13_lv_pmos", 500)], 2)
        self.assertAlmostEqual(capacitance["phi1"], 5e-15)
        self.assertAlmostEqual(capacitance["phi2d"], 20e-15)

    def test_a_channel_on_a_phase_fails(self):
        with self.assertRaises(ValueError):
            phaseload.phase_loads(self.netlist, "adc", "xnone")

    def test_leaves_out_the_bench_block(self):
        gates, _, capacitance = phaseload.phase_loads(self.netlist, "adc", "xclkgen", ("xa",))
        self.assertNotIn(("phi1", "sg13_lv_nmos", 130), gates)
        self.assertAlmostEqual(gates[("phi1", "sg13_lv_pmos", 500)], 8e-6)
        self.assertNotIn("phi1", capacitance)

    def test_writes_a_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "load.spice"
            self.assertEqual(phaseload.main(["--output", str(out), str(CASE)]), 0)
            text = out.read_text()
        self.assertIn(".subckt phase_load_int1 phi1", text)
        self.assertIn("xg_phi1_nmos_130 vch phi1 vch vss sg13_lv_nmos w=3.000u l=0.130u ng=2", text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(phaseload.main(["--output", f"{folder}/x", f"{folder}/none.spice"]), 1)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = Path(folder) / "bad.spice"
            bad.write_text(CASE.read_text().replace("w=3u", "w=three"))
            self.assertEqual(phaseload.main(["--output", f"{folder}/x", str(bad)]), 1)

    def test_missing_top_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(phaseload.main(["--top", "nothing", "--output", f"{folder}/x", str(CASE)]), 1)


if __name__ == "__main__":
    unittest.main()

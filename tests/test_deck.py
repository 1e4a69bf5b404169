"""Decks of command benches"""

import tempfile
import unittest
from pathlib import Path

from vismash import deck

NETLIST = """* cells
.subckt amp in out vdd vss
xm1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends amp
.subckt stage in out vdd vss
xa in mid vdd vss amp
xb mid out vdd vss amp
.ends stage
"""

LEVEL = """* level above the cells
.subckt amp in out vdd vss
r1 in out 1k
.ends amp
.subckt buffer in out vdd vss
xs in out vdd vss amp
.ends buffer
"""

BENCH = """bench title
.include $ROOT/level.spice
xdut in out vdd 0
+ amp
xtwo in out2 vdd 0 stage
rload xdut.inner.node 0 1k
.save v(xdut.x1.n) v(xtwo.xa.mid)
.end
"""


class Compose(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "cells.spice").write_text(NETLIST)
        (self.folder / "header.spice").write_text("* header\n.param vdd=1.2\n")
        (self.folder / "level.spice").write_text(LEVEL)
        (self.folder / "bench.sp").write_text(BENCH)

    def compose(self):
        print("composing a bench on a two-cell netlist")
        output = deck.compose(self.folder / "bench.sp", self.folder / "header.spice", self.folder / "cells.spice",
                              self.folder / "run.sp", root=self.folder)
        return output.read_text().splitlines()

    def test_title_header_and_cells_come_first(self):
        lines = self.compose()
        self.assertEqual(lines[0], "bench title")
        self.assertIn("header.spice", lines[1])
        self.assertIn("cells.spice", lines[2])
        self.assertEqual(lines[-1], ".end")

    def test_the_benchs_own_copy_of_a_cell_is_left_out(self):
        lines = self.compose()
        self.assertNotIn("r1 in out 1k", lines)
        self.assertIn(".subckt buffer in out vdd vss", lines)

    def test_inner_nets_of_a_flat_cell_are_joined(self):
        text = "\n".join(self.compose())
        self.assertIn("xdut.inner_node", text)
        self.assertIn("v(xdut.x1_n)", text)
        self.assertIn("v(xtwo.xa.mid)", text, "a cell that holds other cells keeps its path")

    def test_flat_cells(self):
        self.assertEqual(deck.flat_cells(self.folder / "cells.spice"), {"amp"})

    def test_missing_include_fails(self):
        (self.folder / "bench.sp").write_text("title\n.include $ROOT/none.spice\n.end\n")
        with self.assertRaisesRegex(deck.DeckError, "does not exist"):
            self.compose()

    def test_unterminated_subcircuit_fails(self):
        (self.folder / "level.spice").write_text(".subckt amp a b\nr1 a b 1\n")
        with self.assertRaisesRegex(deck.DeckError, "no .ends"):
            self.compose()


class Figures(unittest.TestCase):
    def test_printed_figures(self):
        print("reading figures from a log")
        text = "gain_db = 64.6\ndelay  =  1.5e-09 targ= 2e-09 trig= 5e-10\nnoise = nan\nnot a figure\ngain_db = 65"
        self.assertEqual(deck.figures(text)["gain_db"], 65)
        self.assertAlmostEqual(deck.figures(text)["delay"], 1.5e-9)
        self.assertNotIn("not", deck.figures(text))


if __name__ == "__main__":
    unittest.main()

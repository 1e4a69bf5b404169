"""Finger merging of extracted netlists"""

import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from vismash import merge_fingers

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(word.split("=", 1) for word in line.split() if "=" in word)


class KnownCase(unittest.TestCase):
    def test_merged_as_written(self):
        print("merge_fingers: known case")
        text = (CASES / "merge_fingers_in.spice").read_text()
        merged, count = merge_fingers.merge(text)
        self.assertEqual(merged, (CASES / "merge_fingers_out.spice").read_text())
        self.assertEqual(count, 4)

    def test_capacitors_and_other_lines_kept(self):
        text = (CASES / "merge_fingers_in.spice").read_text()
        merged, _ = merge_fingers.merge(text)
        kept = [line for line in text.splitlines() if not line.split()[0].startswith("X") or "cap_cmim" in line]
        for line in kept:
            self.assertIn(line, merged.splitlines())

    def test_either_finger_first(self):
        print("merge_fingers: both orders")
        lines = (CASES / "merge_fingers_in.spice").read_text().splitlines()
        first, second = lines[3], lines[4]
        for order in ((first, second), (second, first)):
            text = "\n".join([".subckt pair a b g vdd vss", *order, ".ends pair"])
            merged, count = merge_fingers.merge(text)
            self.assertEqual(count, 1)
            line = next(iter(devices(merged).values()))
            values = params(line)
            drain = line.split()[1]
            self.assertEqual(values["w"], "4u")
            self.assertEqual(values["ng"], "2")
            # area and perimeter stay with their own node, whichever finger came first
            self.assertEqual(values["ad" if drain == "a" else "as"], "1p")
            self.assertEqual(values["as" if drain == "a" else "ad"], "0.6p")
            self.assertEqual(values["pd" if drain == "a" else "ps"], "6u")

    def test_other_length_or_bulk_stays_apart(self):
        text = "\n".join([
            ".subckt pair a b g vdd vss",
            "X0 a g b vss sg13_lv_nmos w=1u l=0.13u",
            "X1 a g b vdd sg13_lv_nmos w=1u l=0.13u",
            "X2 a g b vss sg13_lv_nmos w=1u l=0.3u",
            "X3 a g b vss sg13_lv_pmos w=1u l=0.13u",
            ".ends pair"])
        _, count = merge_fingers.merge(text)
        self.assertEqual(count, 4)


class BadInput(unittest.TestCase):
    def run_main(self, *paths):
        errors = io.StringIO()
        with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
            status = merge_fingers.main([str(path) for path in paths])
        return status, errors.getvalue()

    def test_missing_file(self):
        print("merge_fingers: missing input")
        with tempfile.TemporaryDirectory() as folder:
            status, message = self.run_main(Path(folder) / "none.spice", Path(folder) / "out.spice")
            self.assertEqual(status, 1)
            self.assertIn("does not exist", message)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "empty.spice"
            source.write_text("\n")
            status, message = self.run_main(source, Path(folder) / "out.spice")
            self.assertEqual(status, 1)
            self.assertIn("empty", message)

    def test_garbled_files(self):
        print("merge_fingers: garbled input")
        garbled = {
            "short MOS line": ".subckt c a g\nX0 a g sg13_lv_nmos w=1u l=0.13u\n.ends c\n",
            "width not a number": ".subckt c a g b\nX0 a g b b sg13_lv_nmos w=wide l=0.13u\n.ends c\n",
            "no length": ".subckt c a g b\nX0 a g b b sg13_lv_nmos w=1u\n.ends c\n",
            "unterminated subcircuit": ".subckt c a g b\nX0 a g b b sg13_lv_nmos w=1u l=0.13u\n",
            "no MOS at all": ".subckt c a b\nC0 a b 1f\n.ends c\n",
            "not a netlist": "\x00\x01 binary junk\n",
        }
        with tempfile.TemporaryDirectory() as folder:
            for case, text in garbled.items():
                with self.subTest(case):
                    source = Path(folder) / "in.spice"
                    source.write_text(text)
                    status, message = self.run_main(source, Path(folder) / "out.spice")
                    self.assertEqual(status, 1)
                    self.assertTrue(message.startswith("merge_fingers: "), message)


if __name__ == "__main__":
    unittest.main()

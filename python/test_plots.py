#!/usr/bin/env python3
# Report figure tests

import contextlib
import io
import shutil
import sys
import tempfile
import unittest
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plots

CASES = Path(__file__).resolve().parent.parent / "tests/cases/plots"
SVG_ROOT = "{http://www.w3.org/2000/svg}svg"


class WaveformPlotTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="plots-test-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def draw(self, data, name="waveform.svg"):
        output = self.folder / name
        printed, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
            status = plots.main(["waveform", str(data), str(output)])
        return status, output, printed.getvalue(), errors.getvalue()

    def expect_failure(self, data, *pieces):
        status, output, _, errors = self.draw(data)
        self.assertEqual(status, 1, errors)
        self.assertTrue(errors.startswith("plots: "), errors)
        for piece in pieces:
            self.assertIn(piece, errors)
        self.assertFalse(output.exists(), "a failed plot must leave no file")

    def test_case_draws_a_valid_svg(self):
        """the case file gives an SVG with the ramp and both shapes"""
        status, output, printed, errors = self.draw(CASES / "waveform.csv")
        self.assertEqual(status, 0, errors)
        self.assertIn("2 shapes and the ramp", printed)
        self.assertTrue(output.is_file())
        root = ElementTree.parse(output).getroot()
        self.assertEqual(root.tag, SVG_ROOT)
        text = output.read_text()
        for label in ("ramp", "rise 1.60 V", "fall 1.60 V", "share of the swing"):
            self.assertIn(label, text)

    def test_redraw_gives_the_same_file(self):
        """two drawings of the same data are the same bytes, without a date"""
        _, first, _, _ = self.draw(CASES / "waveform.csv", "first.svg")
        _, second, _, _ = self.draw(CASES / "waveform.csv", "second.svg")
        self.assertEqual(first.read_bytes(), second.read_bytes())
        self.assertNotIn("<dc:date>", first.read_text())

    def test_garbled_number_fails(self):
        """a field that is not a number names its file, line and text"""
        self.expect_failure(CASES / "garbled.csv", "garbled.csv:4:", "'0.43l2' is not a number")

    def test_missing_file_fails(self):
        """a missing data file is named in the error"""
        self.expect_failure(self.folder / "absent.csv", "absent.csv: No such file or directory")

    def test_short_row_fails(self):
        """a row with fewer fields than the header fails"""
        text = (CASES / "waveform.csv").read_text().replace("0.80,1.0000,1.0000,1.0000", "0.80,1.0000,1.0000")
        data = self.folder / "short.csv"
        data.write_text(text)
        self.expect_failure(data, "short.csv:5:", "3 fields, the header has 4")

    def test_columns_out_of_order_fail(self):
        """the first two columns must be the shares and the ramp"""
        data = self.folder / "columns.csv"
        data.write_text("ramp,share,rise\n-0.3333,0.0,-0.27\n1.3333,1.0,1.98\n")
        self.expect_failure(data, "columns.csv:1:", "share and ramp")

    def test_shares_that_do_not_rise_fail(self):
        """the shares must rise from 0 to 1"""
        text = (CASES / "waveform.csv").read_text().replace("0.95,", "0.45,")
        data = self.folder / "shares.csv"
        data.write_text(text)
        self.expect_failure(data, "shares.csv:", "rise from 0 to 1")


if __name__ == "__main__":
    unittest.main(verbosity=2)

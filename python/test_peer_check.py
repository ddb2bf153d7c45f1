#!/usr/bin/env python3
# Liberty peer check tests

import contextlib
import io
import os
import shutil
import stat
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import peer_check

CASES = Path(__file__).resolve().parent.parent / "tests/cases/liberty/peer"
LIBERTY = CASES / "cells.lib"
TABLES = CASES / "cells.tables"
INV_CELL_RISE = "peer_inv\tY\ttiming()[related_pin=A;timing_type=combinational]\tcell_rise(del_2_3)\t"
NAND_DC_CURRENT = "peer_nand2\tY\tccsn_first_stage()\tdc_current(ccsn_dc)\t"


class PeerCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="peer-test-"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_check(self, *arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = peer_check.main([str(argument) for argument in arguments])
        return status, output.getvalue()

    def copy(self, source, name, old=None, new=None):
        """Copy a case file, replacing one exact piece of text."""
        text = source.read_text()
        if old is not None:
            self.assertEqual(text.count(old), 1, f"{old!r} must occur once in {source.name}")
            text = text.replace(old, new)
        path = self.folder / name
        path.write_text(text)
        return path

    def edit_tables_line(self, start, edit):
        """A copy of the tables file whose line beginning with start goes through edit."""
        lines = TABLES.read_text().split("\n")
        matches = [position for position, line in enumerate(lines) if line.startswith(start)]
        self.assertEqual(len(matches), 1)
        edited = edit(lines[matches[0]])
        self.assertNotEqual(edited, lines[matches[0]], "the edit must change the line")
        if edited is None:
            del lines[matches[0]]
        else:
            lines[matches[0]] = edited
        path = self.folder / "cells.tables"
        path.write_text("\n".join(lines))
        return path

    def expect_failure(self, arguments, *pieces):
        status, output = self.run_check(*arguments)
        self.assertEqual(status, 1, output)
        failures = [line for line in output.splitlines() if line.startswith("peer: FAIL")]
        self.assertEqual(len(failures), 1, output)
        for piece in pieces:
            self.assertIn(piece, failures[0])
        self.assertIn("peer: 0 of 1 files agree", output)

    # Agreement

    def test_true_pair_agrees(self):
        """the hand-written case, with a continued row inside quotes and a -0 entry, agrees"""
        status, output = self.run_check("--tables", TABLES, LIBERTY)
        self.assertEqual(status, 0, output)
        self.assertIn("cells.lib: 13 tables, 127 numbers agree", output)
        self.assertIn("peer: 1 of 1 files agree, 13 tables, 127 numbers compared", output)

    def test_imdel_run_with_two_jobs(self):
        """a stand-in imdel is run for two files at once"""
        imdel = self.folder / "imdel"
        imdel.write_text(f"#!/bin/sh\nexec cat {TABLES}\n")
        imdel.chmod(imdel.stat().st_mode | stat.S_IXUSR)
        first = self.copy(LIBERTY, "first.lib")
        second = self.copy(LIBERTY, "second.lib")
        work = self.folder / "work"
        status, output = self.run_check("--imdel", imdel, "--work", work, "--jobs", 2, first, second)
        self.assertEqual(status, 0, output)
        self.assertEqual(sorted(os.listdir(work)), ["first.tables", "second.tables"])
        self.assertIn("peer: 2 of 2 files agree, 26 tables, 254 numbers compared", output)

    # Numbers that differ

    def test_changed_number_in_tables(self):
        """peer_inv cell_rise entry 0.0133 read as 0.01330001 fails at row 1 item 3"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.replace("0.0133;", "0.01330001;"))
        self.expect_failure(["--tables", tables, LIBERTY],
                            "table peer_inv | Y | timing()[related_pin=A;timing_type=combinational] | cell_rise(del_2_3)",
                            "values row 1 item 3 is 0.0133 in liberty-parser, 0.01330001 in imdel")

    def test_changed_number_in_liberty(self):
        """peer_nand2 index_3 of the second ccsn_ovrf vector changed in the Liberty file fails"""
        liberty = self.copy(LIBERTY, "cells.lib", "0.0799009000", "0.0799008000")
        self.expect_failure(["--tables", TABLES, liberty],
                            "output_voltage_fall() | vector(ccsn_ovrf)#2",
                            "index_3 item 2 is 0.0799008 in liberty-parser, 0.0799009 in imdel")

    def test_negative_zero(self):
        """peer_nand2 dc_current entry -0 read as 0 fails"""
        tables = self.edit_tables_line(NAND_DC_CURRENT, lambda line: line.replace(",-0;", ",0;"))
        self.expect_failure(["--tables", tables, LIBERTY], "dc_current(ccsn_dc)",
                            "values row 2 item 2 is -0.0 in liberty-parser, 0.0 in imdel")

    def test_row_count_differs(self):
        """peer_inv cell_rise with its second row missing fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.rsplit(";", 1)[0])
        self.expect_failure(["--tables", tables, LIBERTY], "cell_rise(del_2_3)",
                            "values has 2 rows in liberty-parser, 1 in imdel")

    def test_row_length_differs(self):
        """peer_inv cell_rise with one entry dropped from its last row fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.replace(",0.0136", ""))
        self.expect_failure(["--tables", tables, LIBERTY], "cell_rise(del_2_3)",
                            "values row 2 has 3 numbers in liberty-parser, 2 in imdel")

    # Tables on one side only

    def test_table_missing_from_tables(self):
        """peer_inv cell_rise removed from the tables file fails, naming the liberty-parser side"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: None)
        self.expect_failure(["--tables", tables, LIBERTY], "only in liberty-parser",
                            "peer_inv | Y | timing()[related_pin=A;timing_type=combinational] | cell_rise(del_2_3)")

    def test_table_missing_from_liberty(self):
        """the header waveform removed from the Liberty file fails, naming the imdel side"""
        text = LIBERTY.read_text()
        start = text.index("    normalized_driver_waveform")
        end = text.index("    cell (", start)
        liberty = self.copy(LIBERTY, "cells.lib", text[start:end], "")
        self.expect_failure(["--tables", TABLES, liberty], "only in imdel",
                            " |  |  | normalized_driver_waveform(driver_waveform_template)")

    def test_duplicate_line(self):
        """a tables line given twice fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line + "\n" + line)
        self.expect_failure(["--tables", tables, LIBERTY], "imdel lists table", "twice")

    def test_no_tables(self):
        """a library without tables and an empty tables file fail"""
        liberty = self.folder / "empty.lib"
        liberty.write_text('library ("empty") {\n    time_unit : "1ns";\n}\n')
        tables = self.folder / "empty.tables"
        tables.write_text("")
        self.expect_failure(["--tables", tables, liberty], "neither side lists a table")

    # Garbled input

    def test_eight_fields(self):
        """a tables line with eight fields fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.replace("\t\t\t", "\t\t", 1))
        self.expect_failure(["--tables", tables, LIBERTY], "cells.tables:7: 8 fields, 9 expected")

    def test_ten_fields(self):
        """a tables line with ten fields fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line + "\t")
        self.expect_failure(["--tables", tables, LIBERTY], "cells.tables:7: 10 fields, 9 expected")

    def test_word_for_number_in_tables(self):
        """a word in place of a tables number fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.replace("0.0135", "high"))
        self.expect_failure(["--tables", tables, LIBERTY], "cells.tables:7: values row 2 item 2: 'high' is not a number")

    def test_nan_in_tables(self):
        """NaN, which Python's float() would accept, fails"""
        tables = self.edit_tables_line(INV_CELL_RISE, lambda line: line.replace("0.0135", "NaN"))
        self.expect_failure(["--tables", tables, LIBERTY], "'NaN' is not a number")

    def test_empty_item_in_liberty(self):
        """an empty entry in a Liberty values row fails"""
        liberty = self.copy(LIBERTY, "cells.lib", '"0.0144000000, 0.0145000000', '"0.0144000000, , 0.0145000000')
        self.expect_failure(["--tables", TABLES, liberty], "values row 2 item 2: '' is not a number")

    def test_underscore_in_liberty(self):
        """an entry with an underscore, which Python's float() would accept, fails"""
        liberty = self.copy(LIBERTY, "cells.lib", "0.0155000000", "0.015_5000000")
        self.expect_failure(["--tables", TABLES, liberty], "'0.015_5000000' is not a number")

    def test_unparsable_liberty(self):
        """a Liberty file cut short fails"""
        text = LIBERTY.read_text()
        liberty = self.copy(LIBERTY, "cells.lib", text[text.index("    cell (\"peer_nand2\")"):], "")
        self.expect_failure(["--tables", TABLES, liberty], "liberty-parser: Error on line")

    # Missing input and failed runs

    def test_missing_liberty(self):
        """a missing Liberty file fails"""
        self.expect_failure(["--tables", TABLES, self.folder / "absent.lib"], "absent.lib: no such file")

    def test_missing_tables(self):
        """a missing tables file fails"""
        self.expect_failure(["--tables", self.folder / "absent.tables", LIBERTY], "cannot read", "absent.tables")

    def test_tables_takes_one_liberty(self):
        """--tables with two Liberty files is refused"""
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as raised:
            self.run_check("--tables", TABLES, LIBERTY, LIBERTY)
        self.assertEqual(raised.exception.code, 2)

    def test_missing_imdel(self):
        """an imdel program that does not exist fails"""
        self.expect_failure(["--imdel", self.folder / "absent", "--work", self.folder, LIBERTY], "cannot run")

    def test_imdel_fails(self):
        """an imdel run with a non-zero exit status fails"""
        imdel = self.folder / "imdel"
        imdel.write_text("#!/bin/sh\necho 'cells.lib:3:1: syntax error' >&2\nexit 3\n")
        imdel.chmod(imdel.stat().st_mode | stat.S_IXUSR)
        self.expect_failure(["--imdel", imdel, "--work", self.folder, LIBERTY],
                            "exited with status 3: cells.lib:3:1: syntax error")


if __name__ == "__main__":
    unittest.main(verbosity=2)

#!/usr/bin/env python3
# Liberty peer check

import argparse
import math
import multiprocessing
import os
import re
import resource
import struct
import subprocess
import sys
import time
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

REPOSITORY = Path(__file__).resolve().parent.parent
KEY_ATTRIBUTES = ("related_pin", "related_pg_pin", "timing_type", "when")
INDEX_NAMES = ("index_1", "index_2", "index_3", "index_4")
PIN_KINDS = ("pin", "bus", "bundle")
SIDES = ("liberty-parser", "imdel")

# Python's float() also takes "nan", "inf", "1_000" and blanks around the number
NUMBER = re.compile(r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?\Z")
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
BLANKS = " \t\r\n\f\v"


class CheckError(Exception):
    pass


class Table:
    def __init__(self, key, indices, values):
        self.key = key
        self.indices = indices
        self.values = values

    def count(self):
        return sum(len(index) for index in self.indices) + sum(len(row) for row in self.values)


def show_key(key):
    return " | ".join(key)


def number(text, where):
    if not NUMBER.match(text):
        raise CheckError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not finite")
    return value


# liberty-parser side

def text_of(value):
    """The source text of an argument or simple attribute, quotes removed."""
    if isinstance(value, EscapedString):
        # liberty-parser keeps backslash-newline inside quotes, which Liberty
        # reads as a line continuation
        return CONTINUATION.sub("", value.value)
    return str(value)


def simple_attributes(group, name):
    return [attribute.value for attribute in group.attributes
            if attribute.name == name and not isinstance(attribute.value, list)]


def complex_attribute(group, name, where):
    found = [attribute.value for attribute in group.attributes if attribute.name == name]
    if not found:
        return None
    if len(found) > 1:
        raise CheckError(f"{where}: {len(found)} {name} attributes")
    if not isinstance(found[0], list):
        raise CheckError(f"{where}: {name} is a simple attribute")
    return found[0]


def base_label(group):
    arguments = ",".join(text_of(argument) for argument in group.args)
    label = f"{group.group_name}({arguments})"
    keys = []
    for name in KEY_ATTRIBUTES:
        values = simple_attributes(group, name)
        if len(values) > 1:
            raise CheckError(f"group {label}: {len(values)} {name} attributes")
        if values:
            keys.append(f"{name}={text_of(values[0])}")
    if keys:
        label += "[" + ";".join(keys) + "]"
    return label


def child_labels(parent):
    bases = [base_label(child) for child in parent.groups]
    totals = {}
    for base in bases:
        totals[base] = totals.get(base, 0) + 1
    seen = {}
    labels = []
    for base, child in zip(bases, parent.groups):
        if totals[base] > 1:
            seen[base] = seen.get(base, 0) + 1
            base = f"{base}#{seen[base]}"
        labels.append((base, child))
    return labels


def attribute_numbers(arguments, where):
    rows = []
    for row, argument in enumerate(arguments, 1):
        # liberty-parser has already read a bare number
        if isinstance(argument, (int, float)):
            rows.append([number(repr(float(argument)), f"{where} row {row}")])
            continue
        if not isinstance(argument, (EscapedString, str)):
            raise CheckError(f"{where} row {row}: {argument!r} is not a list of numbers")
        items = text_of(argument).split(",")
        rows.append([number(item.strip(BLANKS), f"{where} row {row} item {position}")
                     for position, item in enumerate(items, 1)])
    return rows


def peer_tables(library):
    """Every group below the library with a values attribute, in file order."""
    tables = []

    def visit(group, label, cell, pin, path, in_cell):
        key = (cell, pin or "", "/".join(path), label)
        where = "table " + show_key(key)

        # Record a table
        values = complex_attribute(group, "values", where)
        if values is not None:
            indices = []
            for name in INDEX_NAMES:
                arguments = complex_attribute(group, name, where)
                rows = attribute_numbers(arguments, f"{where}: {name}") if arguments is not None else []
                indices.append([value for row in rows for value in row])
            tables.append(Table(key, indices, attribute_numbers(values, f"{where}: values")))

        # Descend, setting the first pin-like group aside from the path
        if in_cell and pin is None and group.group_name in PIN_KINDS:
            inner_pin, inner_path = text_of(group.args[0]) if group.args else "", path
        else:
            inner_pin, inner_path = pin, path + [label]
        for child_label, child in child_labels(group):
            visit(child, child_label, cell, inner_pin, inner_path, in_cell)

    for label, child in child_labels(library):
        if child.group_name == "cell":
            name = text_of(child.args[0]) if child.args else ""
            for inner_label, inner in child_labels(child):
                visit(inner, inner_label, name, None, [], True)
        else:
            visit(child, label, "", None, [], False)
    return tables


def read_liberty(path):
    try:
        with open(path, encoding="utf-8-sig") as source:
            text = source.read()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    try:
        return parse_liberty(text)
    except Exception as error:
        raise CheckError(f"liberty-parser: {error}")


# imdel side

def read_tables(path):
    try:
        with open(path, encoding="utf-8") as source:
            lines = source.read().split("\n")
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    if lines and lines[-1] == "":
        lines.pop()

    tables = []
    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        fields = line.split("\t")
        if len(fields) != 9:
            raise CheckError(f"{where}: {len(fields)} fields, 9 expected")

        def numbers(text, field):
            if text == "":
                return []
            return [number(item, f"{where}: {field} item {position + 1}")
                    for position, item in enumerate(text.split(","))]

        indices = [numbers(fields[4 + offset], name) for offset, name in enumerate(INDEX_NAMES)]
        values = []
        if fields[8]:
            values = [numbers(row, f"values row {position + 1}") for position, row in enumerate(fields[8].split(";"))]
        tables.append(Table(tuple(fields[:4]), indices, values))
    return tables


def run_imdel(imdel, liberty, output):
    try:
        with open(output, "w") as tables:
            run = subprocess.run([imdel, "lib", "tables", liberty], stdout=tables, stderr=subprocess.PIPE,
                                 stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CheckError(f"cannot run {imdel}: {error.strerror}")
    if run.returncode != 0:
        message = run.stderr.decode(errors="replace").strip().splitlines()
        detail = message[-1] if message else "no message"
        raise CheckError(f"{imdel} lib tables exited with status {run.returncode}: {detail}")


# Comparison

def bits(value):
    return struct.pack("<d", value)


def compare_lists(where, field, peer, imdel):
    if len(peer) != len(imdel):
        raise CheckError(f"{where}: {field} has {len(peer)} numbers in liberty-parser, {len(imdel)} in imdel")
    for position, (ours, theirs) in enumerate(zip(peer, imdel), 1):
        if bits(ours) != bits(theirs):
            raise CheckError(f"{where}: {field} item {position} is {ours!r} in liberty-parser, {theirs!r} in imdel")


def compare(peer, imdel):
    """Match the tables of both sides by key; return the counts of tables and numbers."""
    sides = []
    for side, tables in zip(SIDES, (peer, imdel)):
        by_key = {}
        for table in tables:
            if table.key in by_key:
                raise CheckError(f"{side} lists table {show_key(table.key)} twice")
            by_key[table.key] = table
        sides.append(by_key)
    if not peer and not imdel:
        raise CheckError("neither side lists a table")

    # Match the keys
    for side, other, tables in ((SIDES[0], sides[1], peer), (SIDES[1], sides[0], imdel)):
        missing = [table.key for table in tables if table.key not in other]
        if missing:
            more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
            raise CheckError(f"only in {side}: table {show_key(missing[0])}{more}")

    # Match the numbers
    numbers = 0
    for table in peer:
        where = f"table {show_key(table.key)}"
        theirs = sides[1][table.key]
        for name, ours_index, their_index in zip(INDEX_NAMES, table.indices, theirs.indices):
            compare_lists(where, name, ours_index, their_index)
        if len(table.values) != len(theirs.values):
            raise CheckError(f"{where}: values has {len(table.values)} rows in liberty-parser, "
                             f"{len(theirs.values)} in imdel")
        for row, (ours_row, their_row) in enumerate(zip(table.values, theirs.values), 1):
            compare_lists(where, f"values row {row}", ours_row, their_row)
        numbers += table.count()
    return len(peer), numbers


def check_file(job):
    """Check one Liberty file; return its counts or the reason it failed."""
    liberty, tables_path, imdel = job
    start = time.monotonic()
    result = {"file": liberty, "error": None, "tables": 0, "numbers": 0}
    try:
        if not os.path.isfile(liberty):
            raise CheckError("no such file")
        if imdel is not None:
            run_imdel(imdel, liberty, tables_path)
        imdel_tables = read_tables(tables_path)
        peer = peer_tables(read_liberty(liberty))
        result["tables"], result["numbers"] = compare(peer, imdel_tables)
    except CheckError as error:
        result["error"] = f"{liberty}: {error}"
    except Exception as error:
        result["error"] = f"{liberty}: check crashed: {type(error).__name__}: {error}"
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["seconds"] = time.monotonic() - start
    result["cpu"] = own.ru_utime + own.ru_stime
    result["peak_mb"] = own.ru_maxrss / 1024
    result["imdel_cpu"] = children.ru_utime + children.ru_stime
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare every Liberty table read by liberty-parser with imdel lib tables.")
    parser.add_argument("--imdel", default=str(REPOSITORY / "build/target/release/imdel"), help="imdel program")
    parser.add_argument("--work", default=str(REPOSITORY / "build/peer"), help="folder for the tables files")
    parser.add_argument("--jobs", type=int, default=1, help="files checked at once")
    parser.add_argument("--tables", help="compare the one LIB with this tables file instead of running imdel")
    parser.add_argument("libraries", nargs="+", metavar="LIB")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")

    # Plan one job a file
    if options.tables is not None:
        if len(options.libraries) != 1:
            parser.error("--tables takes exactly one LIB")
        jobs = [(options.libraries[0], options.tables, None)]
    else:
        names = [Path(liberty).stem for liberty in options.libraries]
        if len(set(names)) != len(names):
            parser.error("two LIB files share a name")
        os.makedirs(options.work, exist_ok=True)
        jobs = [(liberty, os.path.join(options.work, name + ".tables"), options.imdel)
                for liberty, name in zip(options.libraries, names)]

        # Start the largest files first to shorten the run
        jobs.sort(key=lambda job: os.path.getsize(job[0]) if os.path.isfile(job[0]) else 0, reverse=True)

    # Check each file in a separate process to measure its peak memory
    failures = []
    tables = numbers = 0
    with multiprocessing.Pool(min(options.jobs, len(jobs)), maxtasksperchild=1) as pool:
        for result in pool.imap_unordered(check_file, jobs):
            name = os.path.basename(result["file"])
            if result["error"]:
                failures.append(result["error"])
                print(f"peer: FAIL {result['error']}", flush=True)
                continue
            tables += result["tables"]
            numbers += result["numbers"]
            imdel = f", imdel cpu {result['imdel_cpu']:.1f} s" if options.tables is None else ""
            print(f"peer: {name}: {result['tables']} tables, {result['numbers']} numbers agree, "
                  f"{result['seconds']:.1f} s (cpu {result['cpu']:.1f} s, peak {result['peak_mb']:.0f} MB{imdel})",
                  flush=True)

    passed = len(jobs) - len(failures)
    print(f"peer: {passed} of {len(jobs)} files agree, {tables} tables, {numbers} numbers compared", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

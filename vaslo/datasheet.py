# ----------------------------------------------------------------------------
# datasheet.py : datasheet and plots from the sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import functools
import hashlib
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import gdstk
import numpy as np

from vaslo import linearity, taufit
from vaslo.modelbench import THRESHOLDS_NAME

ROOT = Path(__file__).resolve().parent.parent
PLOTS = Path(__file__).resolve().parent / "plots"
TEMPLATE = Path(__file__).resolve().parent / "datasheet.rst.in"
CONFIG = "signoff/vaslo.toml"
SDC = "flow/constraint.sdc"
RUN = "build/signoff/vaslo"
DRAWN_RUNS = (("slice", "signoff/slice.toml"), ("periphery", "signoff/periphery.toml"),
              ("core", "signoff/core.toml"))
LAYOUTS = ("build/layout/vaslo_slice.gds", "build/layout/vaslo_periphery.gds",
           "build/layout/vaslo_core.gds")
SLICE_PICTURE = "slice_layout.png"
CORE_PICTURE = "core_layout.png"

PERIOD = 40e-9
WINDOW_SCALE = 1.0
BITS = 4
SCREEN = 6.25e-3
PNG_LIMIT = 60_000
PLOT_SIZE = "560,340"
METAL_LAYERS = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}

# A section that may be absent is marked so when the run lacks its inputs. A
# missing input of any other section stops the datasheet.
NEEDED = ("header", "description", "ports", "conditions", "results")
MAY_BE_ABSENT = ("static_linearity", "thresholds", "offset", "spectrum", "test_mode", "noise",
                 "error_probability", "layout", "power_down")

LOGIC_SOURCE = "rtl/vaslo_logic.sv"
IBIAS = 10e-6


def ready_count(text):
    """The logic's READY_CYCLES: falls of the latch clock from PD falling to RDY."""
    found = re.search(r"localparam\s+int\s+READY_CYCLES\s*=\s*(\d+)\s*;", text)
    if not found:
        raise DatasheetError(f"{LOGIC_SOURCE}: no READY_CYCLES")
    return int(found.group(1))


# Benches that run a command rather than a deck leave no netlist to read.
COMMAND_SOURCES = {"logic": "RTL", "flow": "routed layout"}

# The model testbench also searches the whole converter's thresholds on the
# extracted slices, and its agreement figure compares the two.
MODEL_FIGURE_SOURCES = {
    "model.offset_worst_mv": "extracted",
    "model.threshold_error_lsb": "model and extracted",
    "model.sndr_db": "model",
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "every check that failed is listed as pending in signoff/pending",
    "PARTIAL": "some checks were left out of the run",
    "FAIL": "at least one check failed that is not listed as pending",
}


class DatasheetError(Exception):
    pass


class TemplateError(DatasheetError):
    """A template that does not match the generator, never marked absent."""


# ----------------------------------------------------------------------------
# Small readers
# ----------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_figures(path):
    """Every 'name = number' line of a log, as name -> [values]."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def figure(figures, name, path):
    values = figures.get(name)
    if not values:
        raise DatasheetError(f"{path}: prints no {name}")
    if len(values) > 1:
        raise DatasheetError(f"{path}: prints {name} {len(values)} times")
    if not math.isfinite(values[0]):
        raise DatasheetError(f"{path}: {name} is not finite")
    return values[0]


def table_cells(line):
    """Cells of a markdown table line, where \\| is a bar within a cell."""
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]


def read_table(path):
    """Rows of the markdown table that signoff leaves in spec/table.md."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("|") or not line.rstrip().endswith("|"):
            raise DatasheetError(f"{path}:{number}: not a table line")
        cells = table_cells(line)
        if number == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}: header {cells} is not {TABLE_HEADER}")
            continue
        if number == 2:
            continue
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
    values = []
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path}:{number}: value is not finite")
        values.append(entry)
    return values


def read_columns(path, columns=2):
    """Rows of numbers from a whitespace-separated file; # starts a comment."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if len(words) != columns:
            raise DatasheetError(f"{path}:{number}: expected {columns} numbers, got {text!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: not finite in {text!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no data")
    return rows


def read_spectrum(path):
    rows = read_columns(path)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two bins")
    frequencies = [row[0] for row in rows]
    if any(f < 0 for f in frequencies) or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise DatasheetError(f"{path}: bin frequencies must rise from 0 MHz or above")
    return rows


def run_folders(folder):
    """The run folders of one testbench, in name order."""
    folder = Path(folder)
    return sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_config(project, name=CONFIG):
    """Corners, benches and rows of a signoff configuration and its includes."""
    merged = {"corner": [], "bench": [], "spec": []}
    pending = [name]
    seen = set()
    while pending:
        relative = pending.pop()
        if relative in seen:
            continue
        seen.add(relative)
        try:
            data = tomllib.loads(read_text(Path(project) / relative))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{relative}: {error}") from None
        for key in merged:
            merged[key] += data.get(key, [])
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
    if not merged["corner"]:
        raise DatasheetError(f"{name}: no corners")
    return merged


def typical_corner(config):
    for corner in config["corner"]:
        if corner.get("process") == "tt":
            return corner["name"]
    raise DatasheetError("the configuration has no tt corner")


def split_run(name, corners):
    """Corner and settings of a run folder such as ss_1v62_m40_temp_125."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            words = name[len(corner):].split("_")[1:]
            if len(words) % 2:
                raise DatasheetError(f"run folder {name}: settings do not pair up")
            return corner, dict(zip(words[::2], words[1::2]))
    raise DatasheetError(f"run folder {name}: no corner of the configuration")


def run_label(corner, settings):
    parts = [corner]
    if "temp" in settings:
        parts.append(f"{settings['temp']} C")
    parts += [f"{key} {value}" for key, value in settings.items() if key != "temp"]
    return ", ".join(parts)


# ----------------------------------------------------------------------------
# Run and commit
# ----------------------------------------------------------------------------
def git(project, *args):
    try:
        done = subprocess.run(["git", "-C", str(project), *args], capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"git: {error}") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)} in {project}: {done.stderr.strip()}")
    return done.stdout.strip()


def changed_inputs(project, report):
    """Inputs of the run whose files in the project differ from the run's."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("report.json lists no inputs")
    changed = []
    for relative, digest in sorted(inputs.items()):
        path = Path(project) / relative
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    return changed


def uncommitted(project, report):
    paths = sorted(report["inputs"])
    status = git(project, "status", "--porcelain", "--untracked-files=no", "--", *paths)
    return [line[3:] for line in status.splitlines()]


def read_report(run):
    text = read_text(Path(run) / "report.json")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{run}/report.json: {error}") from None
    if report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{run}/report.json: verdict {report.get('verdict')!r} is not known")
    return report


def not_run_note(report, bench):
    for check in report.get("checks", {}).values():
        for note in check.get("notes", []):
            if note.startswith("not run") and re.search(rf"\b{re.escape(bench)}\b", note):
                return note
    return None


# ----------------------------------------------------------------------------
# Netlist of a run
# ----------------------------------------------------------------------------
def circuit_blocks(text):
    """Subcircuits of a deck: name -> (holds kit devices, extracted)."""
    blocks = {}
    current = None
    tag = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first.startswith("*"):
            match = re.match(r"\*\s*(\S+), extracted by ", line)
            tag = match.group(1) if match else tag
        elif first == ".subckt" and len(words) > 1:
            current = words[1]
            blocks[current] = [False, tag == current]
        elif first == ".ends":
            current = None
        elif current and "sky130_fd_pr__" in line:
            blocks[current][0] = True
    return blocks


def run_source(folder):
    """'schematic' if any block with kit devices is not extracted, else 'extracted'."""
    blocks = circuit_blocks(read_text(Path(folder) / "cells.spice"))
    for name, block in circuit_blocks(read_text(Path(folder) / "run.sp")).items():
        blocks.setdefault(name, block)
    schematic = sorted(name for name, (devices, extracted) in blocks.items() if devices and not extracted)
    extracted = sorted(name for name, (_, extracted) in blocks.items() if extracted)
    if schematic:
        return "schematic", schematic
    if extracted:
        return "extracted", extracted
    raise DatasheetError(f"{folder}: no circuit found in cells.spice or run.sp")


@functools.cache
def bench_source(run, bench):
    """Whether a testbench's runs simulate the model, the schematic or the extracted layout."""
    if bench == "model":
        return "model"
    folder = Path(run) / "spec" / bench
    runs = run_folders(folder)
    if not runs:
        raise DatasheetError(f"{folder}: no runs of the {bench} testbench")
    return " and ".join(sorted({run_source(path)[0] for path in runs}))


# ----------------------------------------------------------------------------
# Error probability
# ----------------------------------------------------------------------------
def window_log10(tau, t0, deadline, scale=WINDOW_SCALE):
    """log10 of the metastable window at VIN, scale * exp(-(T_r - t0) / tau), in volts."""
    if tau <= 0:
        raise DatasheetError(f"tau of {tau} s is not positive")
    if not 0 < deadline <= PERIOD / 2:
        raise DatasheetError(f"T_r of {deadline} s is not within half the period")
    if t0 >= deadline:
        raise DatasheetError(f"t0 of {t0} s is not before T_r of {deadline} s")
    return math.log10(scale) - (deadline - t0) / tau / math.log(10)


def error_log10(tau, t0, lsb, deadline, scale=WINDOW_SCALE):
    """log10 of P_E = 2 w / LSB, the chance that a uniform input lands in the window."""
    return math.log10(2 / lsb) + window_log10(tau, t0, deadline, scale)


def input_delay(text, port="t", source="constraint.sdc"):
    """The -max input delay of a bus in an SDC file, in ns."""
    pattern = rf"^set_input_delay\s+-clock\s+\S+\s+-max\s+(\S+)\s+\[get_ports\s+\{{{port}\[\*\]\}}\]"
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{source}: {len(found)} -max input delays of {port}[*], not 1")
    try:
        value = float(found[0])
    except ValueError:
        raise DatasheetError(f"{source}: input delay {found[0]!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise DatasheetError(f"{source}: input delay {found[0]} is not a time")
    return value


# ----------------------------------------------------------------------------
# Test-mode screen
# ----------------------------------------------------------------------------
def screen_rejection(sigma, limit, comparators=2 ** BITS - 1):
    """Share of comparators and of dies outside +-limit, offsets normal about zero."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise DatasheetError(f"offset sigma {sigma} is not positive")
    if not (math.isfinite(limit) and limit > 0):
        raise DatasheetError(f"screen limit {limit} is not positive")
    comparator = math.erfc(limit / (sigma * math.sqrt(2)))
    return comparator, 1 - (1 - comparator) ** comparators


# ----------------------------------------------------------------------------
# Comparators in place
# ----------------------------------------------------------------------------
def neighbour_distances(offsets):
    """Each inner offset less the mean of the offsets on either side of it."""
    if len(offsets) < 3:
        raise DatasheetError(f"{len(offsets)} offsets, fewer than 3")
    return [offsets[k] - (offsets[k - 1] + offsets[k + 1]) / 2 for k in range(1, len(offsets) - 1)]


def signed(value, digits):
    """A value with its sign, where a rounded zero reads +0."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def scientific(log10):
    """A number given by its log10, written as 1.2e-120 (it may lie below float range)."""
    exponent = math.floor(log10)
    mantissa = 10 ** (log10 - exponent)
    if round(mantissa, 1) >= 10:
        mantissa /= 10
        exponent += 1
    return f"{mantissa:.1f}e{exponent:+d}".replace("e+", "e")


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------
def escape(text):
    """Text with the characters that start inline markup escaped."""
    text = re.sub(r"([\\*|`])", r"\\\1", str(text))
    # A lone dash would open an empty bullet list.
    return "\\-" if text == "-" else text


def grid_table(header, rows, widths):
    """A grid table whose cells wrap to the given widths."""
    header = [escape(text) for text in header]
    rows = [[escape(text) for text in row] for row in rows]

    def cell_lines(text, width):
        return textwrap.wrap(text, width, break_long_words=False, break_on_hyphens=False) or [""]

    widths = [max([width] + [len(word) for row in [header] + rows
                             for word in str(row[index]).split()])
              for index, width in enumerate(widths)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    lines = [rule]
    for number, row in enumerate([header] + rows):
        wrapped = [cell_lines(text, width) for text, width in zip(row, widths)]
        for index in range(max(len(cell) for cell in wrapped)):
            lines.append("| " + " | ".join(
                (cell[index] if index < len(cell) else "").ljust(width)
                for cell, width in zip(wrapped, widths)) + " |")
        lines.append(rule.replace("-", "=") if number == 0 else rule)
    return "\n".join(lines) + "\n"


def listing(items):
    """Items joined as in a sentence: a, b and c."""
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78, break_long_words=False,
                         break_on_hyphens=False) + "\n"


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
# The notes at the top of datasheet.rst.in describe its few rules.
SECTION_LINE = re.compile(r"\[section (\w+)\]")
TITLE_RULE = re.compile(r"=+|-+|~+|\^+")
ROWS_LINE = re.compile(r"\{(\w+)\}")


def read_template(path):
    """Text of each section of the template, in order, without the notes above the first."""
    sections = {}
    lines = None
    for line in read_text(path).splitlines():
        found = SECTION_LINE.fullmatch(line.strip())
        if found and found.group(1) in sections:
            raise TemplateError(f"{path}: section {found.group(1)} twice")
        if found:
            lines = sections[found.group(1)] = []
        elif lines is not None:
            lines.append(line.rstrip())
    names = NEEDED + MAY_BE_ABSENT
    if sorted(sections) != sorted(names):
        raise TemplateError(f"{path}: sections {', '.join(sections) or 'none'}, "
                            f"not {', '.join(names)}")
    return {name: "\n".join(lines).strip("\n") for name, lines in sections.items()}


def placeholders(text):
    """Names of the placeholders in a piece of the template."""
    return {name for _, name, _, _ in string.Formatter().parse(text) if name is not None}


def blocks(text):
    """The blocks of a text, each a list of lines, parted by blank lines."""
    found = [[]]
    for line in text.splitlines():
        if line.strip():
            found[-1].append(line)
        elif found[-1]:
            found.append([])
    return [block for block in found if block]


def render(text, figures, where="template"):
    """A piece of the template with its figures filled in, each placeholder by one figure."""
    try:
        names = placeholders(text)
        missing = sorted(names - figures.keys())
        unused = sorted(figures.keys() - names)
        if missing:
            raise TemplateError("no figure for " + ", ".join(f"{{{name}}}" for name in missing))
        if unused:
            raise TemplateError(f"no placeholder for the figures {', '.join(unused)}")
        return "\n\n".join(render_block(lines, figures) for lines in blocks(text)) + "\n"
    except (TemplateError, LookupError, TypeError, ValueError) as error:
        raise TemplateError(f"{where}: {error}") from None


def render_block(lines, figures):
    """One block: a table, a paragraph to refill, or text as it stands."""
    if lines[0].startswith("|"):
        return render_table(lines, figures).rstrip("\n")
    text = "\n".join(lines).format_map(figures)
    if (len(lines) > 1 and not lines[0].startswith((" ", ".."))
            and not any(TITLE_RULE.fullmatch(line) for line in lines)):
        return paragraph(text).rstrip("\n")
    return text


def render_table(lines, figures):
    """Grid table from the template's headings, column widths in dashes and rows."""
    headings = table_cells(lines[0])
    widths = [cell.count("-") for cell in table_cells(lines[1])] if len(lines) > 1 else []
    if len(widths) != len(headings) or 0 in widths:
        raise TemplateError(f"table {lines[0]!r}: no line of dashes, one run for each heading")
    columns = [(text, width) for heading, width in zip(headings, widths)
               for text in repeated(heading, figures)]
    rows = []
    for line in lines[2:]:
        found = ROWS_LINE.fullmatch(line.strip())
        if found:
            rows += figures[found.group(1)]
        else:
            rows.append([cell.format_map(figures) for cell in table_cells(line)])
    for row in rows:
        if len(row) != len(columns):
            raise TemplateError(f"table {lines[0]!r}: a row of {len(row)} cells under "
                                f"{len(columns)} headings")
    return grid_table([text for text, _ in columns], rows, [width for _, width in columns])


def repeated(heading, figures):
    """A heading, once for each item when it holds a placeholder of a list."""
    lists = [name for _, name, _, _ in string.Formatter().parse(heading)
             if isinstance(figures.get(name), list)]
    if not lists:
        return [heading.format_map(figures)]
    return [heading.format_map({**figures, lists[0]: item}) for item in figures[lists[0]]]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def png_terminal():
    if shutil.which("gnuplot") is None:
        raise DatasheetError("gnuplot is not on the PATH")
    done = subprocess.run(["gnuplot", "-e", "print GPVAL_TERMINALS"], capture_output=True, text=True)
    terminals = (done.stdout + done.stderr).split()
    if done.returncode != 0:
        raise DatasheetError(f"gnuplot: {done.stderr.strip()}")
    if "pngcairo" in terminals:
        return f"pngcairo size {PLOT_SIZE} font ',9'"
    if "png" in terminals:
        return f"png size {PLOT_SIZE} small"
    raise DatasheetError("gnuplot has neither the pngcairo nor the png terminal")


def gp_string(text):
    return "'" + str(text).replace("'", "''") + "'"


def plot(script, output, terminal, **values):
    """Run a script of vaslo/plots; any message from gnuplot fails the plot."""
    settings = [f"terminal={gp_string(terminal)}", f"output={gp_string(output)}"]
    for name, value in values.items():
        settings.append(f"{name}={gp_string(value) if isinstance(value, (str, Path)) else value}")
    path = PLOTS / f"{script}.gp"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    done = subprocess.run(["gnuplot", "-e", "; ".join(settings), str(path)],
                          capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise DatasheetError(f"gnuplot {path.name}: {done.stderr.strip() or 'failed'}")
    size = Path(output).stat().st_size if Path(output).is_file() else 0
    if size == 0:
        raise DatasheetError(f"gnuplot {path.name} wrote no {output}")
    if size > PNG_LIMIT:
        raise DatasheetError(f"{output}: {size} bytes, over {PNG_LIMIT}")


def metal_size(cell):
    """Width and height of a cell's li1 to met4 drawing, in um."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons()
             if (polygon.layer, polygon.datatype) in METAL_LAYERS]
    if not boxes:
        raise DatasheetError(f"cell {cell.name}: no metal")
    left = min(box[0][0] for box in boxes)
    bottom = min(box[0][1] for box in boxes)
    right = max(box[1][0] for box in boxes)
    top = max(box[1][1] for box in boxes)
    return right - left, top - bottom


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Every section of the template has a method of the same name. It must return
# self.fill(name, dict(...)) with the figures as keywords, because the tests
# read those names from this source.
class Datasheet:
    def __init__(self, project, run, doc, data):
        self.template = read_template(TEMPLATE)
        self.project = Path(project)
        self.run = Path(run)
        self.spec = self.run / "spec"
        self.doc = Path(doc)
        self.data = Path(data)
        self.plots = self.data / "png"
        self.pictures = []
        self.absent = []

        if not self.run.is_dir():
            raise DatasheetError(f"{self.run}: no sign-off run")
        self.report = read_report(self.run)
        self.config = read_config(self.project)
        self.corners = [corner["name"] for corner in self.config["corner"]]
        self.commands = {bench["name"] for bench in self.config["bench"] if "command" in bench}
        self.typical = typical_corner(self.config)
        self.rows = read_table(self.spec / "table.md")
        self.values = read_values(self.spec / "values.csv")
        self.commit = git(self.project, "rev-parse", "--short", "HEAD")
        changed = changed_inputs(self.project, self.report)
        if changed:
            raise DatasheetError(f"the project's files differ from the run's inputs: {', '.join(changed)}")
        self.local = uncommitted(self.project, self.report)
        self.terminal = None

        references = {(c.get("params", {}).get("vrefl"), c.get("params", {}).get("vrefh"))
                      for c in self.config["corner"]}
        if len(references) != 1 or None in next(iter(references)):
            raise DatasheetError("every corner must give the same vrefl and vrefh")
        self.vrefl, self.vrefh = next(iter(references))
        self.lsb = (self.vrefh - self.vrefl) / 2 ** BITS

    # ---- the run
    def relative(self, path):
        try:
            return str(Path(path).relative_to(self.project))
        except ValueError:
            return str(path)

    def bench_runs(self, bench):
        folder = self.spec / bench
        runs = run_folders(folder)
        if not runs:
            note = not_run_note(self.report, bench)
            reason = f" (signoff: {note})" if note else ""
            raise DatasheetError(f"{self.relative(folder)}: no runs of the {bench} testbench{reason}")
        return runs

    def runs_by_corner(self, bench):
        """Runs of a testbench in the order of the corners, then of their settings."""
        def setting(value):
            try:
                return (0, float(value), "")
            except ValueError:
                return (1, 0.0, value)

        runs = [(path, *split_run(path.name, self.corners)) for path in self.bench_runs(bench)]
        runs.sort(key=lambda run: (self.corners.index(run[1]),
                                   [(key, setting(value)) for key, value in sorted(run[2].items())]))
        return runs

    def run_per_corner(self, bench):
        runs = {}
        for path, corner, settings in self.runs_by_corner(bench):
            if settings or corner in runs:
                raise DatasheetError(f"{self.relative(path)}: expected one {bench} run a corner")
            runs[corner] = path
        missing = [corner for corner in self.corners if corner not in runs]
        if missing:
            raise DatasheetError(f"{self.relative(self.spec / bench)}: no run at {', '.join(missing)}")
        return runs

    def log_figures(self, log, *names):
        """Figures that a log prints once each, in the order named."""
        printed = read_figures(log)
        return [figure(printed, name, self.relative(log)) for name in names]

    def spec_row(self, name):
        for row in self.config["spec"]:
            if row["name"] == name:
                return row
        raise DatasheetError(f"{CONFIG}: no row {name}")

    def row_values(self, name):
        values = [entry for entry in self.values if entry["row"] == name]
        if not values:
            raise DatasheetError(f"{self.relative(self.spec / 'values.csv')}: no values of row {name}")
        return values

    def corner_values(self, name):
        """Values of a row by corner, the first part of each value's where."""
        values = {}
        for entry in self.row_values(name):
            corner = entry["where"].split(",")[0].strip()
            if corner in values:
                raise DatasheetError(f"values.csv: row {name} has two values at {corner}")
            values[corner] = entry["value"]
        missing = [corner for corner in self.corners if corner not in values]
        if missing:
            raise DatasheetError(f"values.csv: no {name} value at {', '.join(missing)}")
        return values

    def linearity_failed(self, error):
        return DatasheetError(str(error).replace(f"{self.project}{os.sep}", ""))

    # ---- plots and their data
    def draw(self, script, name, **values):
        if self.terminal is None:
            self.terminal = png_terminal()
        self.plots.mkdir(parents=True, exist_ok=True)
        output = self.plots / name
        plot(script, output, self.terminal, **values)
        self.pictures.append(output)
        return name

    def write_data(self, name, text):
        self.data.mkdir(parents=True, exist_ok=True)
        path = self.data / name
        path.write_text(text)
        return path

    # ---- header, 1. description, 2. ports, 3. operating conditions
    def header(self):
        verdict = self.report["verdict"]
        if self.local:
            files = (f"The run read the files of that commit with uncommitted changes to "
                     f"{', '.join(self.local)}.")
        else:
            files = "The files that the run read match those of the commit."
        version = f", signoff {self.report['version']}" if self.report.get("version") else ""
        return self.fill("header", dict(
            vrefl=self.vrefl, vrefh=self.vrefh, lsb_mv=self.lsb * 1e3, commit=self.commit,
            version=version, verdict=verdict, verdict_meaning=VERDICTS[verdict], files=files))

    def description(self):
        return self.fill("description", dict())

    def ports(self):
        return self.fill("ports", dict(vrefl=self.vrefl, vrefh=self.vrefh, lsb_mv=self.lsb * 1e3,
                                       first_centre=self.vrefl + self.lsb / 2))

    def conditions(self):
        corners = self.config["corner"]
        supplies = [corner["vdd"] for corner in corners]
        hot_and_cold = sorted({t for row in self.config["spec"]
                               for t in row.get("at", {}).get("temp", [])})
        temperatures = [corner["temp"] for corner in corners] + hot_and_cold
        rows = [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 corner.get("res", "typical")] for corner in corners]
        return self.fill("conditions", dict(
            vdd_min=min(supplies), vdd_max=max(supplies), temp_min=min(temperatures),
            temp_max=max(temperatures), vrefl=self.vrefl, vrefh=self.vrefh, corner_rows=rows,
            hot_and_cold=" and ".join(f"{t:g}" for t in hot_and_cold)))

    # ---- 4. results
    def results(self):
        by_about = {row.get("about", row["name"]): row for row in self.config["spec"]}
        rows = []
        for row in self.rows:
            spec = by_about.get(row["Row"])
            if spec is None:
                raise DatasheetError(f"table.md row {row['Row']!r} is not a row of {CONFIG}")
            unit = row["Unit"]
            worst = f"{row['Worst']} {unit}" if row["Worst"] else "none"
            rows.append([row["Row"], f"{row['Limit']} {unit}", worst, row["Where"] or "none",
                         self.row_source(spec), row["Status"]])
        missing = sorted({spec["name"] for spec in self.config["spec"]}
                         - {by_about[row["Row"]]["name"] for row in self.rows})
        if missing:
            raise DatasheetError(f"table.md holds no row for {', '.join(missing)}")
        return self.fill("results", dict(result_rows=rows))

    def row_source(self, spec):
        """Where a row's figures come from: schematic, extracted layout, model or a command."""
        bench = spec["figure"].split(".")[0]
        netlists = {entry["netlist"] for entry in self.values if entry["row"] == spec["name"]}
        if spec["figure"].startswith("model."):
            return MODEL_FIGURE_SOURCES.get(spec["figure"], "model")
        if not netlists:
            return "not run"
        if netlists == {"schematic"}:
            return "schematic"
        if bench in self.commands:
            return COMMAND_SOURCES.get(bench, "script")
        return bench_source(self.run, bench)

    # ---- 4.1 static linearity
    def static_linearity(self):
        path = self.spec / "ramp" / self.typical / linearity.RECORD_NAME
        try:
            steps = linearity.read_record(str(path))
            levels = linearity.transitions(steps)
        except linearity.LinearityError as error:
            raise self.linearity_failed(error) from None
        dnl = linearity.dnl(levels)
        inl = linearity.inl(levels)
        source = bench_source(self.run, "ramp")

        record = self.write_data(f"ramp_{self.typical}.txt",
                                 "# vin_v code\n" + "".join(f"{v:.6f} {c}\n" for v, c in steps))
        table = ["# k dnl_lsb inl_lsb"]
        for k in range(1, len(levels) + 1):
            dnl_text = f"{dnl[k - 1]:.5f}" if k <= len(dnl) else "?"
            table.append(f"{k} {dnl_text} {inl[k - 1]:.5f}")
        errors = self.write_data(f"linearity_{self.typical}.txt", "\n".join(table) + "\n")
        dnl_limit = self.spec_row("dnl").get("max")
        transfer = self.draw("transfer", "datasheet_transfer.png", data=record,
                             vrefl=self.vrefl, vrefh=self.vrefh)
        errors_png = self.draw("linearity", "datasheet_linearity.png", data=errors, limit=dnl_limit)
        return self.fill("static_linearity", dict(
            typical=self.typical, source=source, mean_step_mv=linearity.mean_step(levels) * 1e3,
            ramp_data=self.relative(path), transfer_plot=transfer, linearity_plot=errors_png))

    # ---- 4.2 thresholds
    def thresholds(self):
        ramp_dnl = self.corner_values("dnl")
        ramp_inl = self.corner_values("inl")
        linearity_rows = []
        error_rows = []
        shifts = {}
        distances = {}
        for corner in self.corners:
            path = self.spec / "model" / corner / THRESHOLDS_NAME
            try:
                found = linearity.read_thresholds(str(path))
                levels = [level for _, level in found]
                offset, gain = linearity.transfer_errors(levels, self.vrefl, self.lsb)
                dnl = linearity.worst(linearity.dnl(levels))
                inl = linearity.worst(linearity.inl(levels))
            except linearity.LinearityError as error:
                raise self.linearity_failed(error) from None
            linearity_rows.append([corner, f"{ramp_dnl[corner]:.3f}", f"{dnl:.4f}",
                                   f"{ramp_inl[corner]:.3f}", f"{inl:.4f}"])
            error_rows.append([corner, signed(offset * 1e3, 2), signed(offset / self.lsb, 3),
                               signed(gain * 1e3, 2), signed(gain / self.lsb, 3)])
            shifts[corner] = [level - (self.vrefl + k * self.lsb)
                              for k, level in enumerate(levels, 1)]
            offsets = [level - tap for tap, level in found]
            distances[corner] = [None, *neighbour_distances(offsets), None]

        def distance(corner, k):
            value = distances[corner][k - 1]
            return "-" if value is None else signed(value * 1e3, 2)

        shift_rows = [[str(k), f"{self.vrefl + k * self.lsb:.4f}"]
                      + [signed(shifts[corner][k - 1] * 1e3, 2) for corner in self.corners]
                      + [distance(corner, k) for corner in self.corners]
                      for k in range(1, 2 ** BITS)]
        largest = []
        for corner in self.corners:
            inner = distances[corner][1:-1]
            k = max(range(len(inner)), key=lambda index: abs(inner[index])) + 2
            largest.append(f"{signed(inner[k - 2] * 1e3, 2)} mV at {corner} (comparator {k})")
        return self.fill("thresholds", dict(
            ramp_step_mv=self.lsb / 8 * 1e3, linearity_rows=linearity_rows, lsb_mv=self.lsb * 1e3,
            error_rows=error_rows, corners=self.corners, shift_rows=shift_rows,
            thresholds_data=f"{self.relative(self.spec / 'model')}/<corner>/{THRESHOLDS_NAME}",
            largest_distances=listing(largest)))

    # ---- 4.3 offset
    def offset(self):
        rows = [row for row in self.config["spec"]
                if row["figure"] == "offset.offset_mv" and row.get("statistic") == "sigma"
                and not row.get("stretch")]
        if not rows:
            raise DatasheetError(f"{CONFIG}: no sigma row of offset.offset_mv")
        row = rows[0]
        count = row.get("samples")
        corners = row.get("corners", self.corners)
        samples = {}
        for corner in corners:
            logs = [self.spec / "offset" / f"{corner}_sample_{index}" / "run.log"
                    for index in range(1, count + 1)]
            samples[corner] = np.array([self.log_figures(log, "offset_mv")[0] for log in logs])
        source = bench_source(self.run, "offset")
        sigmas = {entry["where"].split(",")[0].strip(): entry["value"]
                  for entry in self.row_values(row["name"])}
        picture = self.draw("offset", "datasheet_offset.png", data=self.write_histogram(samples),
                            columns=len(corners) + 1)
        spread = []
        for corner in corners:
            if corner not in sigmas:
                raise DatasheetError(f"values.csv: no {row['name']} value at {corner}")
            values = samples[corner]
            spread.append([corner, str(len(values)), f"{values.mean():.2f}", f"{sigmas[corner]:.2f}",
                           f"{values.min():.2f}", f"{values.max():.2f}"])
        return self.fill("offset", dict(
            source=source, samples=count, row=row["name"], spread_rows=spread, histogram_plot=picture,
            offset_data=f"{self.relative(self.spec / 'offset')}/<corner>_sample_<n>/run.log"))

    def write_histogram(self, samples):
        """The samples of each corner, and their counts in bins of 1 mV for the plot."""
        corners = list(samples)
        everything = np.concatenate(list(samples.values()))
        edges = np.arange(math.floor(everything.min()) - 0.5, math.ceil(everything.max()) + 1.5, 1.0)
        counts = {corner: np.histogram(values, edges)[0] for corner, values in samples.items()}
        lines = ["bin_mv " + " ".join(corners)]
        for index, centre in enumerate((edges[:-1] + edges[1:]) / 2):
            lines.append(f"{centre:g} " + " ".join(str(counts[c][index]) for c in corners))
        data = self.write_data("offset_histogram.txt", "\n".join(lines) + "\n")
        self.write_data("offset_samples.txt", "# corner sample offset_mv\n" + "".join(
            f"{corner} {index} {value:.6g}\n"
            for corner in corners for index, value in enumerate(samples[corner], 1)))
        return data

    # ---- 4.4 model spectrum
    def spectrum(self):
        path = self.spec / "model" / self.typical / "spectrum.txt"
        if not path.is_file():
            reason = ""
            if not (self.spec / "model").is_dir():
                reason = " (the run holds no model testbench runs)"
            raise DatasheetError(f"{self.relative(path)}: no such file{reason}")
        rows = read_spectrum(path)
        data = self.write_data(f"spectrum_{self.typical}.txt", "# freq_mhz power_dbfs\n" + "".join(
            f"{frequency:g} {power:g}\n" for frequency, power in rows))
        picture = self.draw("spectrum", "datasheet_spectrum.png", data=data)
        return self.fill("spectrum", dict(typical=self.typical, bins=len(rows), top_mhz=rows[-1][0],
                                          spectrum_data=self.relative(path), spectrum_plot=picture))

    # ---- 5. test mode
    def test_mode(self):
        reads = []
        testmode = self.run_per_corner("testmode")
        sellead = self.run_per_corner("sellead")
        for corner in self.corners:
            read_ok, sel_zero, rise = self.log_figures(testmode[corner] / "run.log", "read_ok",
                                                       "sel_zero_ok", "rise_reads")
            fall, lead = self.log_figures(sellead[corner] / "run.log", "fall_reads", "sel_lead_ps")
            reads.append([corner, f"{read_ok:g}", "yes" if sel_zero == 1 else "no",
                          f"{rise:g}", f"{fall:g}", f"{lead:g}"])
        sources = {bench_source(self.run, "testmode"), bench_source(self.run, "sellead")}
        sigmas = self.corner_values("offset_sigma")
        samples = self.spec_row("offset_sigma").get("samples")
        screen = []
        for corner in self.corners:
            comparator, die = screen_rejection(sigmas[corner] * 1e-3, SCREEN)
            screen.append([corner, f"{sigmas[corner]:.2f}", f"{comparator * 100:.1f}",
                           f"{die * 100:.0f}"])
        least = min(reads, key=lambda row: float(row[5]))
        return self.fill("test_mode", dict(
            screen_mv=SCREEN * 1e3, source=" and ".join(sorted(sources)), read_rows=reads,
            least_lead=least[5], least_lead_corner=least[0], samples=samples, screen_rows=screen))

    # ---- 6. noise
    def noise(self):
        rows = []
        worst = None
        for path, corner, settings in self.runs_by_corner("noise"):
            total, loads = self.log_figures(path / "run.log", "noise_uv", "resistor_noise_uv")
            label = settings.get("temp", next(c["temp"] for c in self.config["corner"]
                                              if c["name"] == corner))
            rows.append([corner, f"{float(label):g}", f"{total:.0f}", f"{loads:.0f}",
                         f"{total * 1e-6 / self.lsb:.4f}"])
            worst = max(worst or (total, corner), (total, corner))
        return self.fill("noise", dict(source=bench_source(self.run, "noise"), noise_rows=rows,
                                       worst_uv=worst[0], worst_corner=worst[1]))

    # ---- 7. error probability
    def deadline(self):
        """T_r in s, with the input delay and the slack that make it, in ns."""
        runs = self.bench_runs("flow")
        if len(runs) != 1:
            raise DatasheetError(f"{self.relative(self.spec / 'flow')}: {len(runs)} runs, not 1")
        slack = self.log_figures(runs[0] / "command.log", "t_setup_slack_ns")[0]
        delay = input_delay(read_text(self.project / SDC), source=SDC)
        return (delay + slack) * 1e-9, delay, slack

    def error_probability(self):
        deadline, delay, slack = self.deadline()
        rows = []
        points = []
        fits = []
        labels = []
        worst = None
        for path, corner, settings in self.runs_by_corner("regen"):
            tau, t0 = (value * 1e-12 for value in self.log_figures(path / "post.log", "tau_ps", "t0_ps"))
            decision = self.log_figures(path / "run.log", "delay_ns")[0]
            try:
                delays = taufit.read_points(path / taufit.FILE_NAME)
            except taufit.FitError as error:
                raise DatasheetError(str(error)) from None
            window = window_log10(tau, t0, deadline)
            chance = error_log10(tau, t0, self.lsb, deadline)
            label = run_label(corner, settings)
            rows.append([label, f"{tau * 1e12:.1f}", f"{t0 * 1e12:.0f}", f"{decision:.3f}",
                         scientific(window), scientific(chance)])
            if worst is None or chance > worst[0]:
                worst = (chance, label)
            labels.append(label.replace(", ", ",").replace(" ", ""))
            points.append("".join(f"{o:g} {d:g}\n" for o, d in sorted(delays)))
            fits.append("".join(f"{o:g} {(t0 + tau * math.log(1 / (o * 1e-3))) * 1e9:.6g}\n"
                                for o in (0.005, 2.0)))
        points_file = self.write_data("regen_delays.txt", "\n\n".join(points))
        fits_file = self.write_data("regen_fit.txt", "\n\n".join(fits))
        picture = self.draw("regen", "datasheet_regen.png", points=points_file, fits=fits_file,
                            runs=len(points), labels=" ".join(labels))
        return self.fill("error_probability", dict(
            source=bench_source(self.run, "regen"), half_period_ns=PERIOD / 2 * 1e9, delay_ns=delay,
            slack_ns=slack, deadline_ns=deadline * 1e9, lsb_mv=self.lsb * 1e3, run_rows=rows,
            worst_chance=scientific(worst[0]), worst_run=worst[1], regen_plot=picture,
            regen_data=f"{self.relative(self.spec / 'regen')}/<run>/regen_delays.txt"))

    # ---- 8. layout
    def layout(self):
        picture = self.doc / SLICE_PICTURE
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no such file")
        sizes = self.cell_sizes()
        checks = self.drawn_checks()
        slice_row = next(row for row in sizes if row[0] == "vaslo_slice")
        core_row = next((row for row in sizes if row[0] == "vaslo_core"), None)
        if core_row is None:
            raise DatasheetError("build/layout/vaslo_core.gds holds no vaslo_core")
        wires = self.reference_wires()
        return self.fill("layout", dict(
            slice_width=slice_row[1], slice_height=slice_row[2], slice_picture=SLICE_PICTURE,
            core_width=core_row[1], core_height=core_row[2], core_picture=CORE_PICTURE,
            vrefl_wire_mohm=wires["vrefl"] * 1e3, vrefh_wire_mohm=wires["vrefh"] * 1e3,
            size_rows=sizes, check_rows=checks))

    def cell_sizes(self):
        """Name, width, height and layout file of each drawn top cell."""
        sizes = []
        for gds in LAYOUTS:
            path = self.project / gds
            if not path.is_file():
                raise DatasheetError(f"{path}: no such file")
            for cell in gdstk.read_gds(str(path)).top_level():
                width, height = metal_size(cell)
                sizes.append([cell.name, f"{width:.1f}", f"{height:.1f}", gds])
        if not any(row[0] == "vaslo_slice" for row in sizes):
            raise DatasheetError("build/layout/vaslo_slice.gds holds no vaslo_slice")
        return sizes

    def drawn_checks(self):
        """DRC, LVS and PEX of the drawn cells, and the verdicts of their sign-off runs."""
        checks = []
        for name, config in DRAWN_RUNS:
            folder = self.run.parent / name
            report = read_report(folder)
            changed = changed_inputs(self.project, report)
            if changed:
                raise DatasheetError(f"{folder}: the project's files differ from the run's inputs: "
                                     f"{', '.join(changed)}")
            for check in ("drc", "lvs", "pex"):
                items = report.get("checks", {}).get(check, {}).get("items", [])
                if not items:
                    raise DatasheetError(f"{folder}/report.json: no {check} items")
                for item in items:
                    checks.append([item["name"], check.upper(), item["status"], item["text"]])
            checks.append([name, "verdict", report["verdict"], f"signoff run {config}"])
        return checks

    def reference_wires(self):
        """The core's reference wires in Ohm, as its layout script wrote them."""
        path = self.project / "build/layout/vaslo_core_references.spice"
        if not path.is_file():
            raise DatasheetError(f"{self.relative(path)}: no such file (make layout)")
        wires = {}
        for line in read_text(path).splitlines():
            found = re.match(r"^\.param\s+rwire_(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if found:
                wires[found.group(1)] = float(found.group(2))
        if sorted(wires) != ["vrefh", "vrefl"]:
            raise DatasheetError(f"{self.relative(path)}: no vrefl and vrefh wires")
        return wires

    # ---- 9. power-down
    def power_down(self):
        rows = []
        runs = self.run_per_corner("powerdown")
        for corner in self.corners:
            current, wake, ready, codes = self.log_figures(
                runs[corner] / "run.log", "pd_current_ua", "wake_cycles", "ready_cycle",
                "ready_codes_ok")
            rows.append([corner, f"{current:.2f}", f"{wake:g}", f"{ready:g}", f"{codes:g}"])
        worst_current = max(rows, key=lambda row: float(row[1]))
        worst_wake = max(float(row[2]) for row in rows)
        count = ready_count(read_text(self.project / LOGIC_SOURCE))
        return self.fill("power_down", dict(
            ready_count=count, ready_count_less_one=count - 1,
            source=bench_source(self.run, "powerdown"), power_rows=rows,
            worst_current_ua=float(worst_current[1]), worst_current_corner=worst_current[0],
            ibias_ua=IBIAS * 1e6, worst_wake=worst_wake, worst_wake_ns=worst_wake * PERIOD * 1e9))

    # ---- assembly
    def fill(self, name, figures):
        return render(self.template[name], figures, f"{TEMPLATE.name}, section {name}")

    def section(self, name):
        """One section, or its title and a note of the missing inputs when it may be absent."""
        try:
            return getattr(self, name)()
        except TemplateError:
            raise
        except DatasheetError as error:
            if name in NEEDED:
                raise
            self.absent.append(str(error))
            title = "\n".join(blocks(self.template[name])[0])
            return f"{title}\n\n" + paragraph(f"**Absent from this run:** {escape(str(error))}")

    def build(self):
        self.absent = []
        return "\n".join(self.section(name) for name in self.template)

    def publish(self, text):
        self.doc.mkdir(parents=True, exist_ok=True)
        for picture in self.pictures:
            shutil.copyfile(picture, self.doc / picture.name)
        target = self.doc / "datasheet.rst"
        staged = self.doc / ".datasheet.rst.tmp"
        staged.write_text(text)
        os.replace(staged, target)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vaslo.datasheet")
    parser.add_argument("--project", default=str(ROOT),
                        help="checkout whose build/signoff/vaslo run and commit are read")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder of datasheet.rst and its plots")
    parser.add_argument("--data", default=str(ROOT / "build" / "datasheet"),
                        help="folder of the plot data")
    parser.add_argument("--partial", action="store_true",
                        help="write the datasheet with absent parts marked, and still exit 1")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)

    project = Path(args.project).resolve()
    try:
        sheet = Datasheet(project, project / RUN, args.doc, args.data)
        text = sheet.build()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for item in sheet.absent:
        print(f"datasheet: absent: {item}", file=sys.stderr)
    if sheet.absent and not args.partial:
        print(f"datasheet: {len(sheet.absent)} parts absent, {args.doc}/datasheet.rst not written",
              file=sys.stderr)
        return 1

    sheet.publish(text)
    print(f"datasheet: wrote {Path(args.doc) / 'datasheet.rst'} and {len(sheet.pictures)} plots")
    return 1 if sheet.absent else 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# datasheet.py : datasheet and plots from the sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import os
import re
import shutil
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
CONFIG = "signoff/vaslo.toml"
SDC = "flow/constraint.sdc"
RUN = "build/signoff/vaslo"
DRAWN_RUNS = (("slice", "signoff/slice.toml"), ("periphery", "signoff/periphery.toml"),
              ("core", "signoff/core.toml"))

PERIOD = 40e-9
WINDOW_SCALE = 1.0
BITS = 4
SCREEN = 6.25e-3
PNG_LIMIT = 60_000
PLOT_SIZE = "560,340"
METAL_LAYERS = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}

# Benches that run a command rather than a deck leave no netlist to read.
COMMAND_SOURCES = {"logic": "RTL", "flow": "routed layout"}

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


def read_table(path):
    """Rows of the markdown table that signoff leaves in spec/table.md."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("|") or not line.rstrip().endswith("|"):
            raise DatasheetError(f"{path}:{number}: not a table line")
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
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


SOURCES = {}

# The model testbench also searches the whole converter's thresholds on the
# extracted slices, and its agreement figure compares the two.
MODEL_FIGURE_SOURCES = {
    "model.offset_worst_mv": "extracted",
    "model.threshold_error_lsb": "model and extracted",
    "model.sndr_db": "model",
}


def bench_source(run, bench):
    key = (str(run), bench)
    if key not in SOURCES:
        SOURCES[key] = find_source(run, bench)
    return SOURCES[key]


def find_source(run, bench):
    folder = Path(run) / "spec" / bench
    if bench == "model":
        return "model"
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"{folder}: no runs of the {bench} testbench")
    sources = {run_source(path)[0] for path in runs}
    return " and ".join(sorted(sources))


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
def title(text, rule="="):
    return f"{text}\n{rule * len(text)}\n"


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


def image(name, width=480):
    return f".. image:: {name}\n   :width: {width}\n"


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


# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
class Datasheet:
    def __init__(self, project, run, doc, data):
        self.project = Path(project)
        self.run = Path(run)
        self.spec = self.run / "spec"
        self.doc = Path(doc)
        self.data = Path(data)
        self.plots = self.data / "png"
        self.pictures = []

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

    # ---- helpers
    def relative(self, path):
        try:
            return str(Path(path).relative_to(self.project))
        except ValueError:
            return str(path)

    def bench_runs(self, bench):
        folder = self.spec / bench
        runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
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

        runs = []
        for path in self.bench_runs(bench):
            corner, settings = split_run(path.name, self.corners)
            runs.append((path, corner, settings))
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

    def ensure_terminal(self):
        if self.terminal is None:
            self.terminal = png_terminal()
        return self.terminal

    def draw(self, script, name, **values):
        self.plots.mkdir(parents=True, exist_ok=True)
        output = self.plots / name
        plot(script, output, self.ensure_terminal(), **values)
        self.pictures.append(output)
        return name

    def write_data(self, name, text):
        self.data.mkdir(parents=True, exist_ok=True)
        path = self.data / name
        path.write_text(text)
        return path

    # ---- header
    def header(self):
        verdict = self.report["verdict"]
        if self.local:
            files = (f"The run read the files of that commit with uncommitted changes to "
                     f"{', '.join(self.local)}.")
        else:
            files = "The files that the run read match those of the commit."
        version = f", signoff {self.report['version']}" if self.report.get("version") else ""
        return "\n".join([
            ".. This file is generated by vaslo/datasheet.py (make datasheet) from the",
            "   sign-off run in build/signoff/vaslo/. Edit the generator, not this file.",
            "",
            "=" * 15,
            "VASLO datasheet",
            "=" * 15,
            "",
            paragraph(
                f"VASLO is a 4-bit, 25 MS/s windowed flash ADC macro on SKY130 (sky130A). It "
                f"converts the error voltage of a digitally controlled buck regulator over a "
                f"{self.vrefl:g} to {self.vrefh:g} V window in steps of {self.lsb * 1e3:g} mV."),
            paragraph(
                f"Every figure on this page comes from the sign-off run of commit {self.commit} "
                f"(``signoff run {CONFIG}``{version}), whose report ``{RUN}/report.json`` gives "
                f"the verdict {verdict}, so {VERDICTS[verdict]}. {files} Each table and plot "
                f"states whether its figures come from the schematic, the extracted layout or the "
                f"model."),
        ])

    # ---- 1. description
    def description(self):
        diagram = textwrap.indent(BLOCK_DIAGRAM, "    ")
        return "\n".join([
            paragraph(
                "A res_high_po ladder between the references VREFL and VREFH sets 15 thresholds "
                "one LSB apart. Each of 15 slices compares VIN with its tap through a resistively "
                "loaded nfet_01v8_lvt preamp, a StrongARM latch, a matched two-inverter buffer on "
                "each latch output and a NAND SR latch. The preamp divides the latch's own offset "
                "by its gain and shields the ladder and VIN from the latch's kickback. A 25 fF "
                "capacitor on each preamp output and a small latch input pair cut the kick "
                "further. The logic, synthesised to the kit's standard cells, counts the ones of "
                "the thermometer code, so a single bubble moves the code by at most one, and "
                "registers the 4-bit code on the falling clock edge. A test mode reads each "
                "comparator alone."),
            "The following diagram shows the blocks and the signals between them.\n",
            "::\n",
            diagram,
        ])

    # ---- 2. ports
    def ports(self):
        rows = [
            ["VIN", "in", f"{self.vrefl:g} to {self.vrefh:g} V", "converted input, 15 preamp gates"],
            ["VREFH, VREFL", "in", f"{self.vrefh:g} V, {self.vrefl:g} V",
             "references at the ends of the ladder"],
            ["IBIAS", "in", "10 uA, sunk", "bias current, sets every preamp tail to 60 uA"],
            ["CK", "in", "25 MHz, 50 %", "the latches evaluate while CK is high and reset while it is low, "
                                         "when the SR latches hold"],
            ["RST_N", "in", "CMOS, active low", "asynchronous clear of the output register"],
            ["TM, SEL[3:0]", "in", "CMOS", "test mode and comparator select (section 5)"],
            ["D[3:0]", "out", "CMOS", "ones count of t[15:1], taken on CK fall and held for one cycle"],
            ["VDD, VSS", "supply", "1.62 to 1.98 V", "one supply"],
        ]
        centre = self.vrefl + self.lsb / 2
        return "\n".join([
            "The following table lists the ports of ``vaslo_adc``.\n",
            grid_table(["Port", "Direction", "Level", "Function"], rows, [14, 9, 16, 44]),
            paragraph(
                f"Comparator k (1 to 15) trips when VIN exceeds VREFL + k (VREFH - VREFL) / 16, so "
                f"code k spans one LSB ({self.lsb * 1e3:g} mV) and its centre lies at "
                f"{centre:g} V + k {self.lsb * 1e3:g} mV. VIN should change at CK fall, 20 ns "
                f"before the next decision."),
        ])

    # ---- 3. operating conditions
    def conditions(self):
        corners = self.config["corner"]
        supplies = [corner["vdd"] for corner in corners]
        temperatures = [corner["temp"] for corner in corners]
        for row in self.config["spec"]:
            temperatures += list(row.get("at", {}).get("temp", []))
        rows = [
            ["Supply VDD", f"{min(supplies):g} to {max(supplies):g} V"],
            ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} C"],
            ["VREFL, VREFH", f"{self.vrefl:g} V, {self.vrefh:g} V, each through 10 Ohm"],
            ["IBIAS", "10 uA, drawn from VDD"],
            ["CK", "25 MHz, 50 %, through 50 Ohm with 200 ps edges"],
            ["VIN source", "1 kOhm"],
            ["Outputs", "each D bit drives a kit buf_2 input and 20 fF"],
        ]
        corner_rows = []
        for corner in corners:
            passives = corner.get("res", "typical")
            corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                                f"{corner['temp']:g}", passives])
        hot_cold = sorted({t for row in self.config["spec"] for t in row.get("at", {}).get("temp", [])})
        return "\n".join([
            "The following table gives the conditions under which every testbench runs.\n",
            grid_table(["Condition", "Value"], rows, [14, 50]),
            "The following table lists the corners of the sign-off run.\n",
            grid_table(["Corner", "Process", "VDD (V)", "Temp (C)", "Resistors and capacitors"],
                       corner_rows, [12, 8, 8, 8, 24]),
            paragraph(
                f"Rows that name hot and cold run at {' and '.join(f'{t:g}' for t in hot_cold)} C "
                f"at each corner. Rows with mismatch take fixed seeds at each corner."),
        ])

    # ---- 4. results
    def results(self):
        by_about = {row.get("about", row["name"]): row for row in self.config["spec"]}
        names = {entry["row"] for entry in self.values}
        lines = []
        for row in self.rows:
            spec = by_about.get(row["Row"])
            if spec is None:
                raise DatasheetError(f"table.md row {row['Row']!r} is not a row of {CONFIG}")
            bench = spec["figure"].split(".")[0]
            if spec["figure"].startswith("model."):
                source = MODEL_FIGURE_SOURCES.get(spec["figure"], "model")
            elif spec["name"] not in names:
                source = "not run"
            else:
                netlists = {entry["netlist"] for entry in self.values if entry["row"] == spec["name"]}
                if netlists == {"schematic"}:
                    source = "schematic"
                elif bench in self.commands:
                    source = COMMAND_SOURCES.get(bench, "script")
                else:
                    source = bench_source(self.run, bench)
            unit = row["Unit"]
            worst = f"{row['Worst']} {unit}" if row["Worst"] else "none"
            lines.append([row["Row"], f"{row['Limit']} {unit}", worst, row["Where"] or "none",
                          source, row["Status"]])
        missing = sorted({spec["name"] for spec in self.config["spec"]}
                         - {by_about[row["Row"]]["name"] for row in self.rows})
        if missing:
            raise DatasheetError(f"table.md holds no row for {', '.join(missing)}")

        parts = [
            paragraph(
                "The following table gives every row of the sign-off run with its limit, its "
                "worst figure over the corners that it names, where that figure was found, and "
                "whether it comes from the schematic, the extracted layout or the model. Extracted "
                "rows simulate the drawn slice, ladder, bias and clock driver as their C-only "
                "extracted layouts and the logic as the kit's cells extracted from the kit's own "
                "layouts. A row that reads not measured has no figure in this run."),
            grid_table(["Row", "Limit", "Worst", "Where", "From", "Status"], lines,
                       [40, 14, 14, 18, 10, 12]),
        ]
        return "\n".join(parts)

    def linearity_plots(self):
        path = self.spec / "ramp" / self.typical / linearity.RECORD_NAME
        try:
            steps = linearity.read_record(str(path))
            levels = linearity.transitions(steps)
        except linearity.LinearityError as error:
            raise DatasheetError(str(error).replace(f"{self.project}{os.sep}", "")) from None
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
        return "\n".join([
            paragraph(
                f"The ramp testbench steps VIN by LSB/8 each cycle at {self.typical} ({source}), "
                f"and transition k is taken midway between the last step below code k and the "
                f"next. The first plot shows the code against VIN and the second the DNL of each "
                f"code and the endpoint INL at each transition, in units of the mean step "
                f"({linearity.mean_step(levels) * 1e3:.3f} mV). One ramp step moves a DNL by "
                f"0.125 LSB. Data: ``{self.relative(path)}``."),
            image(transfer),
            image(errors_png),
        ])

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
                raise DatasheetError(str(error).replace(f"{self.project}{os.sep}", "")) from None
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
        folder = self.relative(self.spec / "model")
        return "\n".join([
            paragraph(
                f"The model testbench bisects the 15 thresholds of the whole converter through "
                f"test mode to 0.1 mV at every corner (extracted, nominal devices). These "
                f"thresholds resolve what the ramp's LSB/8 steps cannot, because a ramp transition "
                f"moves only when a threshold crosses a step, {self.lsb / 8 * 1e3:.3g} mV apart. "
                f"The following table gives the largest magnitude of the DNL and of the endpoint "
                f"INL at each corner from the ramp and from the bisected thresholds, in units of "
                f"the mean step between the first and last threshold."),
            grid_table(["Corner", "Ramp DNL (LSB)", "Thresholds DNL (LSB)", "Ramp INL (LSB)",
                        "Thresholds INL (LSB)"], linearity_rows, [12, 10, 12, 10, 12]),
            paragraph(
                f"Endpoint INL hides an error common to the ends of the transfer function. The "
                f"offset error is threshold 1 less its ideal level VREFL + 1 LSB, and the gain "
                f"error is threshold 15 less threshold 1, less the ideal 14 LSB, with LSB = "
                f"{self.lsb * 1e3:g} mV. A negative gain error means that the end thresholds lie "
                f"inward. The following table gives both at each corner."),
            grid_table(["Corner", "Offset error (mV)", "Offset error (LSB)", "Gain error (mV)",
                        "Gain error (LSB)"], error_rows, [12, 10, 10, 10, 10]),
            paragraph(
                f"The ladder current through the 10 Ohm references pulls every tap toward tap 8 in "
                f"proportion to its distance from it, so an input just below the ideal level of "
                f"comparator 15 can already read code 15. A comparator's distance from its "
                f"neighbours is its threshold less its own tap, less the mean of the same figure "
                f"of comparators k - 1 and k + 1, which leaves out the ladder's pull and any "
                f"offset that changes evenly along the array. The following table gives each "
                f"threshold less its ideal level and, for comparators 2 to 14, its distance from "
                f"its neighbours, in mV. Comparators 1 and 15 have one neighbour each and show a "
                f"dash in those columns. The search resolves each threshold to 0.1 mV, so a DNL "
                f"of 0.004 LSB is at its resolution. "
                f"Data: ``{folder}/<corner>/{THRESHOLDS_NAME}``."),
            grid_table(["k", "Ideal (V)"]
                       + [f"Less ideal, {corner} (mV)" for corner in self.corners]
                       + [f"From neighbours, {corner} (mV)" for corner in self.corners],
                       shift_rows, [3, 8] + [11] * (2 * len(self.corners))),
            paragraph(f"The largest distance from the neighbours is {listing(largest)}."),
        ])

    def offset_plot(self):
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
            offsets = []
            for index in range(1, count + 1):
                log = self.spec / "offset" / f"{corner}_sample_{index}" / "run.log"
                offsets.append(figure(read_figures(log), "offset_mv", self.relative(log)))
            samples[corner] = np.array(offsets)
        source = bench_source(self.run, "offset")
        sigmas = {}
        for entry in self.row_values(row["name"]):
            sigmas[entry["where"].split(",")[0].strip()] = entry["value"]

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
        picture = self.draw("offset", "datasheet_offset.png", data=data, columns=len(corners) + 1)

        table = []
        for corner in corners:
            if corner not in sigmas:
                raise DatasheetError(f"values.csv: no {row['name']} value at {corner}")
            values = samples[corner]
            table.append([corner, str(len(values)), f"{values.mean():.2f}", f"{sigmas[corner]:.2f}",
                          f"{values.min():.2f}", f"{values.max():.2f}"])
        return "\n".join([
            paragraph(
                f"The offset testbench bisects the trip point of one slice among its real "
                f"neighbours ({source}) with {count} fixed-seed mismatch samples at each corner. "
                f"The following table gives the spread of each corner's samples. The sigma is the "
                f"sign-off figure of the row {row['name']}. Data: "
                f"``{self.relative(self.spec / 'offset')}/<corner>_sample_<n>/run.log``."),
            grid_table(["Corner", "Samples", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)"],
                       table, [12, 7, 9, 10, 10, 13]),
            "The histogram takes bins of 1 mV.\n",
            image(picture),
        ])

    def spectrum_plot(self):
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
        return "\n".join([
            paragraph(
                f"The plot shows the model's output spectrum at {self.typical} for the sine of its "
                f"SNDR row, in {len(rows)} bins up to {rows[-1][0]:g} MHz (model). Data: "
                f"``{self.relative(path)}``."),
            image(picture),
        ])

    # ---- 5. test mode
    def test_mode(self):
        table = []
        testmode = self.run_per_corner("testmode")
        sellead = self.run_per_corner("sellead")
        for corner in self.corners:
            log = testmode[corner] / "run.log"
            printed = read_figures(log)
            read_ok = figure(printed, "read_ok", self.relative(log))
            sel_zero = figure(printed, "sel_zero_ok", self.relative(log))
            rise = figure(printed, "rise_reads", self.relative(log))
            log = sellead[corner] / "run.log"
            printed = read_figures(log)
            fall = figure(printed, "fall_reads", self.relative(log))
            lead = figure(printed, "sel_lead_ps", self.relative(log))
            table.append([corner, f"{read_ok:g}", "yes" if sel_zero == 1 else "no",
                          f"{rise:g}", f"{fall:g}", f"{lead:g}"])
        sources = {bench_source(self.run, "testmode"), bench_source(self.run, "sellead")}
        sigmas = self.corner_values("offset_sigma")
        samples = self.spec_row("offset_sigma").get("samples")
        screen = []
        for corner in self.corners:
            comparator, die = screen_rejection(sigmas[corner] * 1e-3, SCREEN)
            screen.append([corner, f"{sigmas[corner]:.2f}", f"{comparator * 100:.1f}",
                           f"{die * 100:.0f}"])
        least = min(table, key=lambda row: float(row[5]))
        return "\n".join([
            paragraph(
                "With TM = 1, D0 carries the decision of comparator SEL (1 to 15) and D[3:1] read "
                "0. SEL = 0 reads 0. The comparators decide at CK rise, the register takes the "
                "selected bit at CK fall, and D0 holds it for the following cycle. TM and SEL must "
                "change at CK rise and stay stable through the following CK fall, because the test "
                "mux sits ahead of a register whose clock arrives late through the clock driver."),
            paragraph(
                f"The following table gives, at each corner, how many comparators read right at "
                f"their tap plus and minus {SCREEN * 1e3:g} mV on nominal devices, whether SEL = 0 "
                f"reads 0 while every comparator decides 1, the right reads of 9 with SEL "
                f"changing at CK rise and at CK fall, and the largest lead of SEL before CK fall "
                f"at which the register still takes the old comparator "
                f"({' and '.join(sorted(sources))})."),
            grid_table(["Corner", "Comparators (of 15)", "SEL = 0 reads 0", "At CK rise (of 9)",
                        "At CK fall (of 9)", "SEL lead (ps)"], table, [12, 11, 8, 9, 9, 7]),
            paragraph(
                f"A tester whose SEL leads CK fall by more than {least[5]} ps at {least[0]} takes "
                f"the next comparator's bit. Changing SEL at CK rise leaves about 20 ns on both "
                f"sides."),
            paragraph(
                "In test mode the offset and noise of each comparator follow from the fraction of "
                "ones that it reads at two DC levels of VIN about its tap, through the inverse "
                "normal distribution. ``python3 -m vaslo.probe --dc V1 V2 --ones N1 N2 --trials N`` "
                "prints both in mV with their statistical errors. For example, 16 ones in 100 "
                "trials at 0 V and 84 at 2 mV give an offset of 1.0 mV and a noise of 1.0 mV, "
                "each with an error of 0.1 mV. A production test reads every threshold this way "
                "and sets its limits from the offset sigma measured over dies."),
            paragraph(
                f"The test-mode row runs on nominal devices, without mismatch. It shows that each "
                f"comparator can be read alone, and is no production screen. A go/no-go screen at every tap plus and "
                f"minus {SCREEN * 1e3:g} mV would reject good dies, because the offset sigma of one "
                f"slice is about half that margin. Taking each comparator's offset as normal about "
                f"zero with the {samples}-sample sigma of the row offset_sigma (section 4.3), a "
                f"comparator falls outside with "
                f"p = P(\\|offset\\| > {SCREEN * 1e3:g} mV) and a die of 15 fails with "
                f"1 - (1 - p)^15. The following table gives both at each corner."),
            grid_table(["Corner", "Offset sigma (mV)", "Comparator outside (%)", "Die rejected (%)"],
                       screen, [12, 10, 12, 10]),
        ])

    # ---- 6. noise
    def noise(self):
        table = []
        worst = None
        for path, corner, settings in self.runs_by_corner("noise"):
            log = path / "run.log"
            printed = read_figures(log)
            total = figure(printed, "noise_uv", self.relative(log))
            loads = figure(printed, "resistor_noise_uv", self.relative(log))
            label = settings.get("temp", next(c["temp"] for c in self.config["corner"]
                                              if c["name"] == corner))
            table.append([corner, f"{float(label):g}", f"{total:.0f}", f"{loads:.0f}",
                          f"{total * 1e-6 / self.lsb:.4f}"])
            worst = max(worst or (total, corner), (total, corner))
        source = bench_source(self.run, "noise")
        return "\n".join([
            paragraph(
                f"The noise is an estimate from ngspice's .noise analysis of the preamp with its "
                f"StrongARM load held in reset ({source}). The output noise, integrated from 1 kHz "
                f"to 100 GHz, is divided by the gain at 1 MHz. ngspice has no periodic noise "
                f"analysis and its devices are silent in a transient run, so the latch's own noise "
                f"during its decision is not included."),
            "The following table gives the input-referred estimate at each run.\n",
            grid_table(["Corner", "Temp (C)", "Noise (uV rms)", "Of which loads (uV rms)",
                        "Noise (LSB rms)"], table, [12, 8, 10, 12, 10]),
            paragraph(f"The largest estimate is {worst[0]:.0f} uV rms at {worst[1]}."),
        ])

    # ---- 7. error probability
    def deadline(self):
        """T_r in s, with the input delay and the slack that make it, in ns."""
        runs = self.bench_runs("flow")
        if len(runs) != 1:
            raise DatasheetError(f"{self.relative(self.spec / 'flow')}: {len(runs)} runs, not 1")
        log = runs[0] / "command.log"
        slack = figure(read_figures(log), "t_setup_slack_ns", self.relative(log))
        delay = input_delay(read_text(self.project / SDC), source=SDC)
        return (delay + slack) * 1e-9, delay, slack

    def error_probability(self):
        deadline, delay, slack = self.deadline()
        table = []
        points = []
        fits = []
        labels = []
        worst = None
        for path, corner, settings in self.runs_by_corner("regen"):
            post = path / "post.log"
            printed = read_figures(post)
            tau = figure(printed, "tau_ps", self.relative(post)) * 1e-12
            t0 = figure(printed, "t0_ps", self.relative(post)) * 1e-12
            log = path / "run.log"
            decision = figure(read_figures(log), "delay_ns", self.relative(log))
            try:
                delays = taufit.read_points(path / taufit.FILE_NAME)
            except taufit.FitError as error:
                raise DatasheetError(str(error)) from None
            window = window_log10(tau, t0, deadline)
            chance = error_log10(tau, t0, self.lsb, deadline)
            label = run_label(corner, settings)
            table.append([label, f"{tau * 1e12:.1f}", f"{t0 * 1e12:.0f}", f"{decision:.3f}",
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
        source = bench_source(self.run, "regen")
        return "\n".join([
            paragraph(
                f"The regen testbench times one slice from the latch clock's rise to q at 1, 0.1 "
                f"and 0.01 mV beyond its trip point ({source}). tau and t0 are the slope and "
                f"intercept of the delay against ln(1 V / overdrive) on the 0.1 and 0.01 mV "
                f"points, so t0 is the delay extrapolated to 1 V of overdrive."),
            paragraph(
                f"A comparator does not have the whole half period T/2 = {PERIOD / 2 * 1e9:g} ns "
                f"from CK rise to CK fall, because its decision must still pass the ones counter "
                f"and meet the register's setup time. The time that it has, T_r, is the input "
                f"delay of t[15:1] in ``{SDC}`` ({delay:g} ns) plus the setup slack of the paths "
                f"from t[15:1] at the slow corner of the logic's flow ({slack:g} ns, "
                f"t_setup_slack_ns of the flow testbench in this run), so T_r = "
                f"{deadline * 1e9:.3f} ns. The metastable window at VIN and the chance that an "
                f"input spread uniformly over one LSB ({self.lsb * 1e3:g} mV) lands in it are"),
            "::\n",
            "    w   = 1 V * exp(-(T_r - t0) / tau)",
            "    P_E = 2 w / LSB          (per comparator and conversion)\n",
            f"The following table gives both at each run of the testbench, with T_r = "
            f"{deadline * 1e9:.3f} ns.\n",
            grid_table(["Run", "tau (ps)", "t0 (ps)", "Delay at 1 mV (ns)", "w (V)", "P_E"], table,
                       [20, 8, 7, 9, 9, 9]),
            paragraph(
                f"The largest P_E is {scientific(worst[0])} at {worst[1]}. The plot shows the "
                f"measured delays and the fitted line of each run. Data: "
                f"``{self.relative(self.spec / 'regen')}/<run>/regen_delays.txt``."),
            image(picture, 560),
        ])

    # ---- 8. layout
    def layout(self):
        picture = self.doc / "slice_layout.png"
        if not picture.is_file():
            raise DatasheetError(f"{picture}: no such file")
        sizes = []
        for gds in ("build/layout/vaslo_slice.gds", "build/layout/vaslo_periphery.gds",
                    "build/layout/vaslo_core.gds"):
            path = self.project / gds
            if not path.is_file():
                raise DatasheetError(f"{path}: no such file")
            for cell in gdstk.read_gds(str(path)).top_level():
                width, height = metal_size(cell)
                sizes.append([cell.name, f"{width:.1f}", f"{height:.1f}", gds])
        if not any(row[0] == "vaslo_slice" for row in sizes):
            raise DatasheetError("build/layout/vaslo_slice.gds holds no vaslo_slice")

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
        slice_row = next(row for row in sizes if row[0] == "vaslo_slice")
        core_row = next((row for row in sizes if row[0] == "vaslo_core"), None)
        if core_row is None:
            raise DatasheetError("build/layout/vaslo_core.gds holds no vaslo_core")
        wires = self.reference_wires()
        return "\n".join([
            paragraph(
                f"The slice is drawn by ``layout/vaslo_slice.py`` with gdstk, {slice_row[1]} um "
                f"wide and {slice_row[2]} um tall, with the preamp at the bottom, the StrongARM "
                f"above it and the buffers with the SR latch at the top. The preamp pair is a "
                f"common centroid with dummies. Each preamp load is two 15.25 um res_high_po "
                f"strips in series, and the four strips lie mirror-symmetric between two dummies "
                f"(D P P N N D), so the centroids of the two loads are 2.34 um apart. The "
                f"StrongARM and both latch outputs are mirror-symmetric, because mismatched "
                f"parasitics would give a dynamic offset. Slices abut on a {slice_row[1]} um "
                f"pitch."),
            image("slice_layout.png", 200),
            paragraph(
                f"The analog core (``vaslo_core``, {core_row[1]} by {core_row[2]} um) is drawn by "
                f"``layout/vaslo_core.py``, which places the drawn slice, ladder, bias and clock "
                f"driver and draws only the wiring between them. The 15 slices abut between two "
                f"tied-off dummies, and the ladder runs under them at the slice pitch. ckl leaves "
                f"the clock driver at the array's left end on a met4 strap that crosses every "
                f"slice at the height of its ckl line and lands on both clock risers of each live "
                f"slice, so every comparator sees the same clock wiring. VREFL and VREFH enter at "
                f"the bottom edge, each beside its own end of the ladder, on "
                f"{wires['vrefl'] * 1e3:.0f} and {wires['vrefh'] * 1e3:.0f} mOhm of met1. VSS "
                f"must be taken from the core's pin at the centre of its vss bus, because the tail "
                f"currents match only when the bus is fed there (row tail_spread)."),
            image("core_layout.png", 560),
            "The following table gives the size of each drawn cell, the extent of its metal.\n",
            grid_table(["Cell", "Width (um)", "Height (um)", "Layout"], sizes, [14, 10, 11, 34]),
            paragraph(
                "The following table gives the checks of the drawn cells from their own sign-off "
                "runs, ``signoff run signoff/slice.toml``, ``signoff run signoff/periphery.toml`` "
                "and ``signoff run signoff/core.toml`` on the same files."),
            grid_table(["Cell", "Check", "Status", "Result"], checks, [14, 7, 6, 50]),
        ])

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

    # ---- assembly
    def section(self, heading, build, rule="="):
        """A section whose missing inputs are recorded and marked in the text."""
        try:
            body = build()
        except DatasheetError as error:
            self.absent.append(str(error))
            body = paragraph(f"**Absent from this run:** {escape(str(error))}")
        return title(heading, rule) + "\n" + body

    def build(self):
        self.absent = []
        parts = [self.header()]
        for heading, build in (("1. Description", self.description), ("2. Ports", self.ports),
                               ("3. Operating conditions", self.conditions)):
            parts.append(title(heading) + "\n" + build())
        parts.append(title("4. Results") + "\n" + self.results())
        parts.append(self.section("4.1 Static linearity", self.linearity_plots, "-"))
        parts.append(self.section("4.2 Thresholds", self.thresholds, "-"))
        parts.append(self.section("4.3 Offset", self.offset_plot, "-"))
        parts.append(self.section("4.4 Model spectrum", self.spectrum_plot, "-"))
        parts.append(self.section("5. Test mode", self.test_mode))
        parts.append(self.section("6. Noise", self.noise))
        parts.append(self.section("7. Error probability", self.error_probability))
        parts.append(self.section("8. Layout", self.layout))
        return "\n".join(parts)

    def publish(self, text):
        self.doc.mkdir(parents=True, exist_ok=True)
        for picture in self.pictures:
            shutil.copyfile(picture, self.doc / picture.name)
        target = self.doc / "datasheet.rst"
        staged = self.doc / ".datasheet.rst.tmp"
        staged.write_text(text)
        os.replace(staged, target)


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


BLOCK_DIAGRAM = """\
VREFH ─┬─ R16 ─ tap15 ─ R15 ─ ... ─ tap1 ─ R1 ─┬─ VREFL          vaslo_ladder
       │        │                      │       │
VIN ───┼────────┼──────────────────────┼───────┘
       │   ┌────▼─────────────────┐    ▼
       │   │ vaslo_slice k (x15)  │   ...      preamp -> StrongARM -> buffers -> NAND SR latch
IBIAS ─┴─► │ vbn  vin  vref  ckl  ├─ t[k] ──► vaslo_logic (kit cells): ones count, TM/SEL mux,
vaslo_bias └──────────────────────┘            4-bit register on CK fall, RST_N ───► D[3:0]
CK ─► vaslo_clkdrv ─► ckl (15 latches), ckd (logic)
"""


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

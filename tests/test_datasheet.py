# ----------------------------------------------------------------------------
# test_datasheet.py : datasheet figures, readers and missing input
# ----------------------------------------------------------------------------

import ast
import hashlib
import json
import math
import os
import re
import shutil
import subprocess

import pytest

from vaslo import datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LSB = 0.025
HALF = 20e-9
DEADLINE = 11.935e-9


# ----------------------------------------------------------------------------
# Error probability
# ----------------------------------------------------------------------------
def test_window_of_one_millivolt():
    tau = 1e-9
    t0 = HALF - tau * math.log(1000)
    assert datasheet.window_log10(tau, t0, HALF) == pytest.approx(-3, abs=1e-9)
    assert datasheet.error_log10(tau, t0, LSB, HALF) == pytest.approx(math.log10(2e-3 / LSB), abs=1e-9)


def test_error_probability_of_the_slow_corner():
    tau, t0 = 69.6e-12, 673.9e-12
    window = 1.0 * math.exp(-(DEADLINE - t0) / tau)
    assert datasheet.window_log10(tau, t0, DEADLINE) == pytest.approx(math.log10(window), abs=1e-9)
    assert datasheet.error_log10(tau, t0, LSB, DEADLINE) == pytest.approx(
        math.log10(2 * window / LSB), abs=1e-9)
    assert datasheet.scientific(datasheet.error_log10(tau, t0, LSB, DEADLINE)) == "4.3e-69"
    assert datasheet.scientific(datasheet.error_log10(tau, t0, LSB, HALF)) == "2.0e-119"


def test_earlier_deadline_widens_the_window():
    assert datasheet.window_log10(69.6e-12, 673.9e-12, DEADLINE) > \
        datasheet.window_log10(69.6e-12, 673.9e-12, HALF)


def test_later_t0_and_longer_tau_widen_the_window():
    base = datasheet.window_log10(50e-12, 500e-12, DEADLINE)
    assert datasheet.window_log10(50e-12, 600e-12, DEADLINE) > base
    assert datasheet.window_log10(60e-12, 500e-12, DEADLINE) > base


def test_window_below_float_range():
    assert datasheet.scientific(datasheet.window_log10(10e-12, 0.0, HALF)) == "2.6e-869"


@pytest.mark.parametrize("tau, t0, deadline", [(0.0, 1e-10, DEADLINE), (-5e-11, 1e-10, DEADLINE),
                                               (5e-11, DEADLINE, DEADLINE), (5e-11, 1e-10, 0.0),
                                               (5e-11, 1e-10, 21e-9), (5e-11, 1e-10, math.nan)])
def test_impossible_fit_fails(tau, t0, deadline):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.window_log10(tau, t0, deadline)


# ----------------------------------------------------------------------------
# Deadline from the constraints
# ----------------------------------------------------------------------------
SDC = """set_input_delay -clock ck -max 4.0 [get_ports {t[*]}]
set_input_delay -clock ck -min 0.0 [get_ports {t[*]}]
set_input_delay -clock ck -max 0.0 [get_ports {tm sel[*]}]
"""


def test_input_delay_of_t():
    assert datasheet.input_delay(SDC) == 4.0
    assert datasheet.input_delay(SDC.replace("-max 4.0", "-max 3.5")) == 3.5


def test_input_delay_of_the_project():
    with open(os.path.join(ROOT, "flow", "constraint.sdc")) as handle:
        assert datasheet.input_delay(handle.read()) > 0


@pytest.mark.parametrize("text, message", [
    ("", "0 -max input delays"),
    (SDC + SDC, "2 -max input delays"),
    (SDC.replace("-max 4.0", "-max four"), "not a number"),
    (SDC.replace("-max 4.0", "-max -1"), "not a time"),
])
def test_missing_or_garbled_input_delay_fails(text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.input_delay(text)


# ----------------------------------------------------------------------------
# Comparators in place
# ----------------------------------------------------------------------------
def test_neighbour_distance_of_a_step():
    offsets = [0.0] * 15
    offsets[7] = -0.6e-3
    expected = [0.0] * 13
    expected[5:8] = [0.3e-3, -0.6e-3, 0.3e-3]
    assert datasheet.neighbour_distances(offsets) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("offsets, distance", [([0.1, 0.5, -0.3], 0.6), ([-0.3, 0.5, 0.1], 0.6),
                                               ([2.0, 1.0, 4.0], -2.0), ([4.0, 1.0, 2.0], -2.0)])
def test_neighbour_distance_of_unequal_neighbours(offsets, distance):
    assert datasheet.neighbour_distances(offsets) == pytest.approx([distance])


def test_even_change_along_the_array_is_left_out():
    slope = [0.2e-3 + 0.05e-3 * k for k in range(15)]
    assert datasheet.neighbour_distances(slope) == pytest.approx([0.0] * 13, abs=1e-15)
    bowed = [1e-5 * k * k for k in range(15)]
    assert datasheet.neighbour_distances(bowed) == pytest.approx([-1e-5] * 13)
    assert datasheet.neighbour_distances(bowed[::-1]) == pytest.approx([-1e-5] * 13)


def test_neighbours_of_too_few_comparators_fail():
    with pytest.raises(datasheet.DatasheetError, match="fewer than 3"):
        datasheet.neighbour_distances([0.1e-3, 0.2e-3])


# ----------------------------------------------------------------------------
# Test-mode screen
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sigma, comparator, die", [(2.80e-3, 0.0256, 0.32), (2.49e-3, 0.0121, 0.17),
                                                    (3.43e-3, 0.0684, 0.65)])
def test_screen_rejects_good_dies(sigma, comparator, die):
    share, dies = datasheet.screen_rejection(sigma, 6.25e-3)
    assert share == pytest.approx(comparator, abs=5e-4)
    assert dies == pytest.approx(die, abs=0.005)


def test_screen_at_one_sigma():
    share, dies = datasheet.screen_rejection(1.0, 1.0, comparators=1)
    assert share == pytest.approx(0.3173, abs=1e-4)
    assert dies == pytest.approx(share)


def test_screen_rejects_more_at_larger_sigma():
    small, _ = datasheet.screen_rejection(2.49e-3, 6.25e-3)
    large, _ = datasheet.screen_rejection(3.43e-3, 6.25e-3)
    assert large > small
    assert datasheet.screen_rejection(3.43e-3, 2.49e-3)[0] == pytest.approx(math.erfc(2.49 / 3.43 / math.sqrt(2)))


@pytest.mark.parametrize("sigma, limit", [(0.0, 6.25e-3), (-1e-3, 6.25e-3), (math.nan, 6.25e-3),
                                          (2.8e-3, 0.0), (2.8e-3, math.inf)])
def test_impossible_screen_fails(sigma, limit):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.screen_rejection(sigma, limit)


@pytest.mark.parametrize("value, text", [(2.04e-119, "2.0e-119"), (9.96e-5, "1.0e-4"), (1.0, "1.0e0"),
                                         (3.3e12, "3.3e12")])
def test_scientific(value, text):
    assert datasheet.scientific(math.log10(value)) == text


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def test_values_are_read():
    values = datasheet.read_values(os.path.join(CASES, "datasheet_values.csv"))
    assert [entry["row"] for entry in values] == ["dnl", "dnl", "power", "offset_sigma"]
    assert values[3]["where"] == "ff_1v98_125, sigma of 100 samples"
    assert values[3]["value"] == pytest.approx(3.43251627)
    assert values[2]["netlist"] == "configured"


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit\n", "header"),
    ("row,where,value,unit,netlist\ndnl,tt_1v80_27,abc,LSB,configured\n", "not a number"),
    ("row,where,value,unit,netlist\ndnl,tt_1v80_27,nan,LSB,configured\n", "not finite"),
    ("row,where,value,unit,netlist\ndnl,tt_1v80_27,0.1,LSB\n", "4 fields"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(path)


def test_table_is_read():
    rows = datasheet.read_table(os.path.join(CASES, "datasheet_table.md"))
    assert len(rows) == 3
    assert rows[0]["Row"] == "Largest |DNL|, whole ADC, every corner"
    assert rows[0]["Worst"] == "0.125"
    assert rows[2]["Worst"] == ""
    assert rows[2]["Status"] == "not measured (stretch)"


@pytest.mark.parametrize("line, message", [("| a | b |", "cells"), ("no table", "not a table line")])
def test_garbled_table_fails(tmp_path, line, message):
    lines = open(os.path.join(CASES, "datasheet_table.md")).read().splitlines()
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines[:3] + [line]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_table(path)


def test_figures_of_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Doing analysis at TEMP = 27.000000\ntau_ps = 69.6\nt0_ps = 673.9\nnote = text\n")
    printed = datasheet.read_figures(path)
    assert datasheet.figure(printed, "tau_ps", path) == 69.6
    with pytest.raises(datasheet.DatasheetError, match="prints no delay_ns"):
        datasheet.figure(printed, "delay_ns", path)
    path.write_text("tau_ps = 69.6\ntau_ps = 70.1\n")
    with pytest.raises(datasheet.DatasheetError, match="2 times"):
        datasheet.figure(datasheet.read_figures(path), "tau_ps", path)


def test_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# freq_mhz dbfs\n0 -90\n0.5 -1.2\n1.0 -85\n")
    assert datasheet.read_spectrum(path) == [[0, -90], [0.5, -1.2], [1.0, -85]]
    path.write_text("0 -90\n1.0 -85\n0.5 -1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="rise"):
        datasheet.read_spectrum(path)
    path.write_text("0 -90 3\n")
    with pytest.raises(datasheet.DatasheetError, match="expected 2"):
        datasheet.read_spectrum(path)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, corner, settings", [
    ("ss_1v62_m40_temp_125", "ss_1v62_m40", {"temp": "125"}),
    ("tt_1v80_27_temp_-40", "tt_1v80_27", {"temp": "-40"}),
    ("tt_1v80_27_sample_98", "tt_1v80_27", {"sample": "98"}),
    ("ff_1v98_125", "ff_1v98_125", {}),
])
def test_run_folder_names(name, corner, settings):
    corners = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_125"]
    assert datasheet.split_run(name, corners) == (corner, settings)


@pytest.mark.parametrize("name", ["nokit_1v80_27", "tt_1v80_27_temp"])
def test_bad_run_folder_names(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_run(name, ["tt_1v80_27"])


# ----------------------------------------------------------------------------
# Netlist of a run
# ----------------------------------------------------------------------------
EXTRACTED = """* The cells of bench ramp
* vaslo_slice, extracted by Magic
.subckt vaslo_slice vin vref ckl vbn q vdd vss
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends vaslo_slice
"""
WIRING = """.include cells.spice
.subckt vaslo_adc vin q vdd vss
xs1 vin ref ck vbn q vdd vss vaslo_slice
c1 vin vss 60f
.ends vaslo_adc
"""
SCHEMATIC = """.include cells.spice
.subckt vaslo_preamp vin vref outp outn vbn vdd vss
xm1 outn vin tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5
.ends
"""


def run_folder(path, cells, deck):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(deck)
    return path


def test_extracted_run(tmp_path):
    folder = run_folder(tmp_path / "ramp", EXTRACTED, WIRING)
    assert datasheet.run_source(folder) == ("extracted", ["vaslo_slice"])


def test_schematic_block_in_the_deck(tmp_path):
    folder = run_folder(tmp_path / "preamp", EXTRACTED, SCHEMATIC)
    assert datasheet.run_source(folder) == ("schematic", ["vaslo_preamp"])


def test_run_without_circuit_fails(tmp_path):
    folder = run_folder(tmp_path / "empty", "* nothing\n", ".include cells.spice\n")
    with pytest.raises(datasheet.DatasheetError, match="no circuit"):
        datasheet.run_source(folder)


# ----------------------------------------------------------------------------
# Whole generator on a small run
# ----------------------------------------------------------------------------
CONFIG = """
[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.8
temp = 27
params = { vrefl = 0.9, vrefh = 1.3 }

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"
params = { vrefl = 0.9, vrefh = 1.3 }

[[spec]]
name = "dnl"
figure = "ramp.dnl_lsb"
max = 0.3
about = "Largest |DNL|, whole ADC, every corner"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 3
about = "Power of the whole ADC at typical"

[[spec]]
name = "model_sndr"
figure = "model.sndr_db"
min = 24
stretch = true
about = "Stretch: model SNDR"
"""


def git(project, *args):
    subprocess.run(["git", "-C", str(project), "-c", "user.name=datasheet test",
                    "-c", "user.email=datasheet-test@localhost", *args],
                   check=True, capture_output=True)


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "vaslo.toml").write_text(CONFIG)
    (root / "cells").mkdir()
    (root / "cells" / "vaslo_adc.spice").write_text(WIRING)

    run = root / "build" / "signoff" / "vaslo"
    spec = run / "spec"
    spec.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "datasheet_table.md"), spec / "table.md")
    shutil.copy(os.path.join(CASES, "datasheet_values.csv"), spec / "values.csv")
    for corner in ("tt_1v80_27", "ss_1v62_m40"):
        run_folder(spec / "ramp" / corner, EXTRACTED, WIRING)
    run_folder(spec / "power" / "tt_1v80_27", EXTRACTED, SCHEMATIC)
    digest = hashlib.sha256(WIRING.encode()).hexdigest()
    (run / "report.json").write_text(json.dumps({
        "version": "test", "verdict": "OPEN", "inputs": {"cells/vaslo_adc.spice": digest},
        "checks": {}}))

    git(root, "init", "-q")
    git(root, "add", "signoff", "cells")
    git(root, "commit", "-q", "-m", "fixture")
    return root


def generate(project, tmp_path, *extra):
    return datasheet.main(["--project", str(project), "--doc", str(tmp_path / "doc"),
                           "--data", str(tmp_path / "data"), *extra])


def test_missing_parts_fail_and_write_nothing(project, tmp_path, capsys):
    assert generate(project, tmp_path) == 1
    error = capsys.readouterr().err
    assert "spec/model/tt_1v80_27/spectrum.txt: no such file" in error
    assert "ramp_codes.txt: no such file" in error
    assert "not written" in error
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_partial_datasheet_marks_what_is_absent(project, tmp_path, capsys):
    assert generate(project, tmp_path, "--partial") == 1
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    commit = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip()
    assert "generated by vaslo/datasheet.py" in text.splitlines()[0]
    assert f"commit {commit}" in text
    assert "verdict OPEN" in text
    assert text.count("**Absent from this run:**") == 9
    assert "spectrum.txt: no such file" in capsys.readouterr().err

    lines = text.splitlines()
    for row, source in [("Largest \\|DNL\\|", "extracted"), ("Power of the whole", "schematic"),
                        ("Stretch: model SNDR", "model")]:
        line = next(line for line in lines if line.startswith(f"| {row}"))
        assert f"| {source} " in line
    for number in range(1, 10):
        assert f"\n{number}. " in text


def test_command_bench_row(project, tmp_path):
    config = project / "signoff" / "vaslo.toml"
    config.write_text(config.read_text() + """
[[bench]]
name = "logic"
command = "bash rtl/logic_bench.sh"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Self-checking bench of the logic: failures"
""")
    git(project, "commit", "-q", "-a", "-m", "logic")
    spec = project / "build" / "signoff" / "vaslo" / "spec"
    with open(spec / "table.md", "a") as handle:
        handle.write("| Self-checking bench of the logic: failures | at most 0 | 0 | failures "
                     "| tt_1v80_27 | 0 | 0 | met |\n")
    with open(spec / "values.csv", "a") as handle:
        handle.write("logic_bench,tt_1v80_27,0.0,failures,configured\n")
    assert generate(project, tmp_path, "--partial") == 1
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    line = next(line for line in text.splitlines() if line.startswith("| Self-checking bench"))
    assert "| RTL " in line


def test_run_of_other_files_fails(project, tmp_path, capsys):
    (project / "cells" / "vaslo_adc.spice").write_text(WIRING + "* changed\n")
    assert generate(project, tmp_path, "--partial") == 1
    assert "differ from the run's inputs: cells/vaslo_adc.spice" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


@pytest.mark.parametrize("name", ["spec/table.md", "spec/values.csv", "report.json"])
def test_missing_run_file_fails(project, tmp_path, capsys, name):
    (project / "build" / "signoff" / "vaslo" / name).unlink()
    assert generate(project, tmp_path, "--partial") == 1
    assert f"{name}: no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_missing_run_fails(tmp_path, capsys):
    assert generate(tmp_path, tmp_path) == 1
    assert "no sign-off run" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Template
# ----------------------------------------------------------------------------
def filled_figures():
    """Section -> names of the figures that the generator's self.fill calls give."""
    with open(datasheet.__file__) as handle:
        tree = ast.parse(handle.read())
    filled = {}
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                and node.func.attr == "fill" and node.args and isinstance(node.args[0], ast.Constant)):
            filled[node.args[0].value] = {keyword.arg for keyword in node.args[1].keywords}
    return filled


def test_template_and_generator_name_the_same_figures():
    sections = datasheet.read_template(datasheet.TEMPLATE)
    assert filled_figures() == {name: datasheet.placeholders(text) for name, text in sections.items()}


@pytest.mark.parametrize("figures, message", [
    ({"lsb_mv": 25.0}, r"no figure for \{vrefh\}"),
    ({"lsb_mv": 25.0, "vrefh": 1.3, "commit": "abc"}, "no placeholder for the figures commit"),
])
def test_placeholders_and_figures_must_agree(figures, message):
    text = "Steps of {lsb_mv:g} mV up to\n{vrefh:g} V.\n"
    assert datasheet.render(text, {"lsb_mv": 25.0, "vrefh": 1.3}) == "Steps of 25 mV up to 1.3 V.\n"
    with pytest.raises(datasheet.TemplateError, match=message):
        datasheet.render(text, figures)


def test_table_of_the_template():
    text = "| k   | At {corners} (mV) |\n| --- | -------------- |\n| 0 | {zero} | {zero} |\n{rows}\n"
    table = datasheet.render(text, {"corners": ["tt", "ss"], "zero": "+0.0",
                                    "rows": [["1", "+0.1", "-"]]})
    assert table_row(table, "k") == ["k", "At tt (mV)", "At ss (mV)"]
    assert table_row(table, "0") == ["0", "+0.0", "+0.0"]
    assert table_row(table, "1") == ["1", "+0.1", "\\-"]
    with pytest.raises(datasheet.TemplateError, match="a row of 2 cells under 3 headings"):
        datasheet.render(text, {"corners": ["tt", "ss"], "zero": "0", "rows": [["1", "+0.1"]]})


def test_missing_template_fails(project, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "TEMPLATE", tmp_path / "absent.rst.in")
    assert generate(project, tmp_path, "--partial") == 1
    assert "absent.rst.in: no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_placeholder_without_figure_is_not_marked_absent(project, tmp_path, monkeypatch, capsys,
                                                         thresholds_run):
    template = tmp_path / "datasheet.rst.in"
    template.write_text(datasheet.TEMPLATE.read_text().replace(
        "4.2 Thresholds\n--------------\n", "4.2 Thresholds\n--------------\n\n{failures}\n"))
    monkeypatch.setattr(datasheet, "TEMPLATE", template)
    assert generate(project, tmp_path, "--partial") == 1
    assert "section thresholds: no figure for {failures}" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_spectrum_plot(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("".join(f"{k * 0.1:g} {-1 if k == 7 else -80}\n" for k in range(64)))
    output = tmp_path / "spectrum.png"
    datasheet.plot("spectrum", output, datasheet.png_terminal(), data=path)
    assert 0 < output.stat().st_size < datasheet.PNG_LIMIT
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_without_points_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("# no bins\n")
    with pytest.raises(datasheet.DatasheetError, match="gnuplot spectrum.gp"):
        datasheet.plot("spectrum", tmp_path / "spectrum.png", datasheet.png_terminal(), data=path)


# ----------------------------------------------------------------------------
# Sections on a small run
# ----------------------------------------------------------------------------
def write_thresholds(folder, levels, taps=None):
    folder.mkdir(parents=True, exist_ok=True)
    taps = taps or [0.9 + k * LSB for k in range(1, 16)]
    lines = ["# comparator tap_v threshold_v"]
    lines += [f"{k} {tap:.7f} {level:.7f}" for k, (tap, level) in enumerate(zip(taps, levels), 1)]
    (folder / "thresholds.txt").write_text("\n".join(lines) + "\n")


def small_sheet(project, tmp_path):
    return datasheet.Datasheet(project, project / "build" / "signoff" / "vaslo",
                               tmp_path / "doc", tmp_path / "data")


def table_row(text, first):
    """Cells of the first grid table row that starts with the given cell."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no table row {first}")


@pytest.fixture
def thresholds_run(project):
    spec = project / "build" / "signoff" / "vaslo" / "spec"
    with open(spec / "values.csv", "a") as handle:
        handle.write("inl,tt_1v80_27,0.0,LSB,configured\ninl,ss_1v62_m40,0.0625,LSB,configured\n")
    ideal = [0.9 + k * LSB for k in range(1, 16)]
    pulled = list(ideal)
    pulled[0] += 0.8e-3
    pulled[-1] -= 1.2e-3
    write_thresholds(spec / "model" / "tt_1v80_27", pulled)
    write_thresholds(spec / "model" / "ss_1v62_m40", ideal)
    return spec


def test_thresholds_section(project, tmp_path, thresholds_run):
    text = small_sheet(project, tmp_path).thresholds()
    lines = text.splitlines()
    errors = [line for line in lines if line.startswith("| tt_1v80_27") and "+0.80" in line]
    assert len(errors) == 1
    assert "| +0.032 " in errors[0] and "| -2.00 " in errors[0] and "| -0.080 " in errors[0]
    ideal = [line for line in lines if line.startswith("| ss_1v62_m40") and "+0.00" in line]
    assert len(ideal) == 1
    ramp = next(line for line in lines if line.startswith("| ss_1v62_m40") and "0.125" in line)
    assert "| 0.062 " in ramp or "| 0.063 " in ramp
    row_15 = next(line for line in lines if line.startswith("| 15 "))
    assert "| -1.20 " in row_15 and "| +0.00 " in row_15
    assert table_row(text, "2")[4:] == ["-0.40", "+0.00"]
    assert table_row(text, "14")[4:] == ["+0.60", "+0.00"]


def test_distance_from_the_neighbours(project, tmp_path, thresholds_run):
    taps = [0.9 + k * LSB for k in range(1, 16)]
    taps[2] -= 0.2e-3
    taps[7] += 0.3e-3
    for corner, (left, right) in (("tt_1v80_27", (-0.1e-3, -0.3e-3)),
                                  ("ss_1v62_m40", (-0.3e-3, -0.1e-3))):
        offsets = [0.0] * 15
        offsets[6:9] = [left, -0.6e-3, right]
        write_thresholds(thresholds_run / "model" / corner,
                         [tap + offset for tap, offset in zip(taps, offsets)], taps)
    text = small_sheet(project, tmp_path).thresholds()

    rows = {k: table_row(text, str(k)) for k in range(1, 16)}
    assert rows[8][2:] == ["-0.30", "-0.30", "-0.40", "-0.40"]
    assert rows[7][4:] == ["+0.20", "+0.00"]
    assert rows[9][4:] == ["+0.00", "+0.20"]
    assert rows[6][4:] == ["+0.05", "+0.15"]
    assert rows[10][4:] == ["+0.15", "+0.05"]
    assert rows[3][2:] == ["-0.20", "-0.20", "+0.00", "+0.00"]
    assert rows[1][4:] == rows[15][4:] == ["\\-", "\\-"]
    assert ("The largest distance from the neighbours is -0.40 mV at tt_1v80_27 (comparator 8) "
            "and -0.40 mV at ss_1v62_m40 (comparator 8).") in " ".join(text.split())


def test_thresholds_of_a_missing_comparator_fail(project, tmp_path, thresholds_run):
    path = thresholds_run / "model" / "ss_1v62_m40" / "thresholds.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("8 ")) + "\n")
    with pytest.raises(datasheet.DatasheetError,
                       match=r"ss_1v62_m40/thresholds.txt: no threshold of comparators \[8\]"):
        small_sheet(project, tmp_path).thresholds()


def test_thresholds_of_a_missing_corner_fail(project, tmp_path, thresholds_run):
    (thresholds_run / "model" / "ss_1v62_m40" / "thresholds.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ss_1v62_m40/thresholds.txt: no such file"):
        small_sheet(project, tmp_path).thresholds()


def test_thresholds_without_ramp_inl_fail(project, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values of row inl"):
        small_sheet(project, tmp_path).thresholds()


def test_deadline_of_the_run(project, tmp_path):
    (project / "flow").mkdir()
    (project / "flow" / "constraint.sdc").write_text(SDC)
    folder = project / "build" / "signoff" / "vaslo" / "spec" / "flow" / "tt_1v80_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("setup_slack_ns = 7.277\nt_setup_slack_ns = 7.935\n")
    deadline, delay, slack = small_sheet(project, tmp_path).deadline()
    assert deadline == pytest.approx(11.935e-9)
    assert (delay, slack) == (4.0, 7.935)
    (folder / "command.log").write_text("setup_slack_ns = 7.277\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no t_setup_slack_ns"):
        small_sheet(project, tmp_path).deadline()


# ----------------------------------------------------------------------------
# Error probability on a small run
# ----------------------------------------------------------------------------
@pytest.fixture
def regen_run(project):
    (project / "flow").mkdir()
    (project / "flow" / "constraint.sdc").write_text(SDC)
    spec = project / "build" / "signoff" / "vaslo" / "spec"
    folder = spec / "flow" / "tt_1v80_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("setup_slack_ns = 7.277\nt_setup_slack_ns = 7.935\n")
    for name, tau, t0, delay in (("tt_1v80_27_temp_-40", 33.0, 509.0, 0.737),
                                 ("ss_1v62_m40_temp_125", 69.6, 673.9, 0.568)):
        folder = run_folder(spec / "regen" / name, EXTRACTED, WIRING)
        (folder / "post.log").write_text(f"tau_ps = {tau}\nt0_ps = {t0}\n")
        (folder / "run.log").write_text(f"delay_ns = {delay}\n")
        (folder / "regen_delays.txt").write_text("1 0.9\n0.1 1.0\n0.01 1.1\n")
    return spec


def test_deadline_adds_up_in_the_text(project, tmp_path, regen_run):
    text = small_sheet(project, tmp_path).error_probability()
    words = " ".join(text.split())
    match = re.search(r"t\[15:1\] in ``flow/constraint\.sdc`` \((\S+) ns\) plus the setup slack"
                      r".*? \((\S+) ns, t_setup_slack_ns .*?\), so T_r = (\S+) ns", words)
    assert match
    delay, slack, deadline = (float(value) for value in match.groups())
    assert (delay, slack) == (4.0, 7.935)
    assert delay + slack == pytest.approx(deadline, abs=5e-4)
    assert "| 0.568 " in next(line for line in text.splitlines()
                             if line.startswith("| ss_1v62_m40, 125 C"))


def test_deadline_without_its_constraint_fails(project, tmp_path, regen_run):
    (project / "flow" / "constraint.sdc").write_text(SDC.replace("{t[*]}", "{q[*]}"))
    with pytest.raises(datasheet.DatasheetError, match="0 -max input delays of t"):
        small_sheet(project, tmp_path).error_probability()


# ----------------------------------------------------------------------------
# Test mode on a small run
# ----------------------------------------------------------------------------
OFFSET_SIGMA_ROW = """
[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
statistic = "sigma"
samples = 100
max = 5
about = "Offset sigma of one slice"
"""


@pytest.fixture
def test_mode_run(project):
    config = project / "signoff" / "vaslo.toml"
    config.write_text(config.read_text() + OFFSET_SIGMA_ROW)
    spec = project / "build" / "signoff" / "vaslo" / "spec"
    with open(spec / "values.csv", "a") as handle:
        handle.write('offset_sigma,"tt_1v80_27, sigma of 100 samples",2.48,mV,configured\n'
                     'offset_sigma,"ss_1v62_m40, sigma of 100 samples",2.18,mV,configured\n')
    for corner, lead in (("tt_1v80_27", 400), ("ss_1v62_m40", 850)):
        folder = run_folder(spec / "testmode" / corner, EXTRACTED, WIRING)
        shutil.copy(os.path.join(CASES, "datasheet_testmode.log"), folder / "run.log")
        folder = run_folder(spec / "sellead" / corner, EXTRACTED, WIRING)
        (folder / "run.log").write_text(f"fall_reads = 9.000000e+00\nsel_lead_ps = {lead}\n")
    return spec


def test_test_mode_reads_at_rise_from_the_testmode_runs(project, tmp_path, test_mode_run):
    assert not (test_mode_run / "seltiming").exists()
    text = small_sheet(project, tmp_path).test_mode()
    assert table_row(text, "tt_1v80_27")[:6] == ["tt_1v80_27", "15", "yes", "9", "9", "400"]
    assert table_row(text, "ss_1v62_m40")[:6] == ["ss_1v62_m40", "15", "yes", "9", "9", "850"]
    assert "more than 400 ps at tt_1v80_27" in " ".join(text.split())
    assert "seltiming" not in text


def test_test_mode_without_reads_at_rise_fails(project, tmp_path, test_mode_run):
    log = test_mode_run / "testmode" / "ss_1v62_m40" / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("rise_reads")))
    with pytest.raises(datasheet.DatasheetError,
                       match="testmode/ss_1v62_m40/run.log: prints no rise_reads"):
        small_sheet(project, tmp_path).test_mode()


def test_ready_count_read_from_the_logic():
    assert datasheet.ready_count("    localparam int READY_CYCLES = 9;\n") == 9
    assert datasheet.ready_count("localparam int READY_CYCLES=12 ;") == 12
    with pytest.raises(datasheet.DatasheetError, match="READY_CYCLES"):
        datasheet.ready_count("localparam int WIDTH = 4;")

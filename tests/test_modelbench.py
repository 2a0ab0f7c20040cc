# ----------------------------------------------------------------------------
# test_modelbench.py : model testbench measurements and deck handling
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vaslo import modelbench

CASES = Path(__file__).resolve().parent / "cases"
LSB = 0.025
TAPS = [0.9 + k * LSB for k in range(1, 16)]


def search_log(offsets_mv, ok=True, taps=TAPS, beyond=()):
    lines = [f"comparator {k} tap_v {tap:.6f} "
             f"{'beyond' if k in beyond else 'offset'}_mv {offset}"
             for k, (tap, offset) in enumerate(zip(taps, offsets_mv), 1)]
    lines.append("search_ok = 1" if ok else "no figure: the search met an error")
    return lines


def inplace_log(offsets_mv, beyond=()):
    lines = [f"comparator {k} tap_v {TAPS[k - 1]:.6f} "
             f"{'beyond' if k in beyond else 'offset'}_mv {offset}"
             for k, offset in zip((1, 8, 15), offsets_mv)]
    return lines + ["search_ok = 1", "worst_mv = 0"]


# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------
def quantised_sine(samples=4096, cycles=127, amplitude=0.19, centre=1.1, levels=TAPS):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    vin = centre + amplitude * np.sin(phase)
    return np.array([sum(v > level for level in levels) for v in vin])


def test_sndr_of_ideal_4_bit_quantiser():
    # 6.02 N + 1.76 dB at full scale, less 20 log(0.2/0.19) for the smaller sine
    value, _ = modelbench.sndr_db(quantised_sine(), 127)
    expected = 6.02 * 4 + 1.76 - 20 * math.log10(0.2 / 0.19)
    assert value == pytest.approx(expected, abs=0.6)


def test_sndr_falls_with_a_missing_code():
    levels = list(TAPS)
    levels[6] = levels[7]
    ideal, _ = modelbench.sndr_db(quantised_sine(), 127)
    broken, _ = modelbench.sndr_db(quantised_sine(levels=levels), 127)
    assert broken < ideal - 1.5


def test_sndr_reads_the_given_bin():
    right, _ = modelbench.sndr_db(quantised_sine(cycles=131), 131)
    wrong, _ = modelbench.sndr_db(quantised_sine(cycles=131), 127)
    assert wrong < 0 < right


def test_sndr_of_constant_record_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.sndr_db(np.full(4096, 7), 127)


# ----------------------------------------------------------------------------
# Agreement and worst offset
# ----------------------------------------------------------------------------
def test_agreement_in_lsb():
    transistors = modelbench.comparators(search_log([0.0] * 15), "t")
    shifted = [0.0] * 15
    shifted[4] = 2.5
    model = modelbench.comparators(search_log(shifted), "m")
    assert modelbench.agreement_lsb(transistors, model, LSB) == pytest.approx(0.1)
    assert modelbench.agreement_lsb(model, transistors, LSB) == pytest.approx(0.1)


def test_agreement_sees_a_tap_one_too_high():
    transistors = modelbench.comparators(search_log([0.0] * 15), "t")
    model = modelbench.comparators(search_log([0.0] * 15, taps=TAPS[1:] + [1.3]), "m")
    assert modelbench.agreement_lsb(transistors, model, LSB) == pytest.approx(1.0)


@pytest.mark.parametrize("values", [[-1.2, 0.3, 0.9], [0.9, 0.3, -1.2], [0.3, -1.2, 0.9]])
def test_worst_keeps_the_sign_in_any_order(values):
    assert modelbench.worst(values) == -1.2


@pytest.mark.parametrize("first, second", [(-0.25, 0.55), (0.55, -0.25)])
def test_worst_offset_of_a_search_in_both_orders(first, second):
    offsets = [0.0] * 15
    offsets[2], offsets[11] = first, second
    found = modelbench.comparators(search_log(offsets), "t")
    assert modelbench.offset_worst_mv(found) == pytest.approx(0.55)


@pytest.mark.parametrize("bound", [12.5, -12.5])
def test_worst_offset_takes_a_bound_of_either_sign(bound):
    offsets = [-0.25] * 15
    offsets[6] = bound
    found = modelbench.comparators(search_log(offsets, beyond=(7,)), "t")
    assert modelbench.offset_worst_mv(found) == pytest.approx(bound)


@pytest.mark.parametrize("bound", [12.5, -12.5])
def test_bound_prints_the_worst_offset_and_no_agreement(bound):
    offsets = [-0.15] * 15
    offsets[0] = bound
    transistors = modelbench.comparators(search_log(offsets, beyond=(1,)), "t")
    model = modelbench.comparators(search_log([-0.15] * 15), "m")
    lines = modelbench.figure_lines(model, transistors, None, None, None, LSB)
    assert f"offset_worst_mv = {bound:.4f}" in lines
    assert not any(line.startswith("threshold_error_lsb") for line in lines)
    assert any(line.startswith("no figure:") and "comparator 1 beyond" in line
               for line in lines)


def test_measured_search_prints_every_figure():
    transistors = modelbench.comparators(search_log([-0.15] * 15), "t")
    model = modelbench.comparators(search_log([-0.05] * 15), "m")
    lines = modelbench.figure_lines(model, transistors, None, None, None, LSB)
    assert "offset_worst_mv = -0.1500" in lines
    assert "threshold_error_lsb = 0.00400" in lines
    assert not any(line.startswith("no figure") for line in lines)


def test_thresholds_file_needs_every_threshold(tmp_path):
    offsets = [0.0] * 15
    offsets[14] = -12.5
    found = modelbench.comparators(search_log(offsets, beyond=(15,)), "t")
    with pytest.raises(modelbench.MeasurementError):
        modelbench.write_thresholds(tmp_path / "thresholds.txt", found, "tt_1v80_27")
    assert not (tmp_path / "thresholds.txt").exists()


# ----------------------------------------------------------------------------
# Logs and parameter files
# ----------------------------------------------------------------------------
def test_comparators_read_offsets_in_volts():
    found = modelbench.comparators(search_log([0.1 * k for k in range(15)]), "t")
    assert found[1] == (pytest.approx(TAPS[0]), pytest.approx(0.0), False)
    assert found[15].offset == pytest.approx(1.4e-3)


@pytest.mark.parametrize("bound", [12.5, -12.5])
def test_comparators_read_a_bound_of_either_sign(bound):
    offsets = [0.0] * 15
    offsets[3] = bound
    found = modelbench.comparators(search_log(offsets, beyond=(4,)), "t")
    assert found[4].beyond and found[4].offset == pytest.approx(bound * 1e-3)
    assert modelbench.beyond(found) == [4]


def test_lines_of_a_wrong_read_are_not_comparator_figures():
    log = search_log([0.0] * 15)
    log.insert(3, "comparator 3 read 0 at its tap + LSB/2")
    assert len(modelbench.comparators(log, "t")) == 15


def test_search_log_with_reversed_taps():
    log = (CASES / "search_reversed_taps.log").read_text().splitlines()
    found = modelbench.comparators(log, "case")
    assert modelbench.beyond(found) == [k for k in range(1, 16) if k != 8]
    assert found[8] == (pytest.approx(1.09993), pytest.approx(-0.25e-3), False)
    assert found[3].offset == pytest.approx(12.5e-3)
    assert found[12].offset == pytest.approx(-12.5e-3)
    assert modelbench.offset_worst_mv(found) == pytest.approx(12.5)


def test_inplace_log_with_reversed_taps():
    log = (CASES / "tapoffsets_reversed_taps.log").read_text().splitlines()
    with pytest.raises(modelbench.MeasurementError,
                       match=r"comparator 1 beyond \+12.50 mV, comparator 15 beyond -12.50 mV"):
        modelbench.inplace_offsets(log, "case")


def test_inplace_offsets_in_volts():
    offsets = modelbench.inplace_offsets(inplace_log([-0.25, -0.15, 0.35]), "t")
    assert offsets[1] == pytest.approx(-0.25e-3)
    assert offsets[15] == pytest.approx(0.35e-3)


@pytest.mark.parametrize("bound", [12.5, -12.5])
def test_inplace_bound_voids_the_model(bound):
    with pytest.raises(modelbench.MeasurementError, match="comparator 15 beyond"):
        modelbench.inplace_offsets(inplace_log([-0.25, -0.15, bound], beyond=(15,)), "t")


def test_search_error_voids_the_figures():
    with pytest.raises(modelbench.MeasurementError):
        modelbench.comparators(search_log([0.0] * 15, ok=False), "t")


def test_missing_comparator_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.comparators(search_log([0.0] * 15)[1:], "t")


def test_missing_inplace_comparator_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.inplace_offsets(inplace_log([-0.25, -0.15, 0.35])[1:], "t")


@pytest.mark.parametrize("garbled", [
    "comparator 5 tap_v 1.025 offset_mv",
    "comparator 5 tap_v 1.025 offset_mv 0.1.5",
    "comparator 5 tap_v 1.025 beyond_mv nan",
    "comparator 5 tap_v 1.025 margin_mv 0.1",
])
def test_garbled_comparator_line_fails(garbled):
    log = search_log([0.0] * 15)
    log[4] = garbled
    with pytest.raises(modelbench.BenchError, match="garbled"):
        modelbench.comparators(log, "t")


def test_comparator_read_twice_fails():
    log = search_log([0.0] * 15)
    log.insert(0, log[6])
    with pytest.raises(modelbench.BenchError, match="twice"):
        modelbench.comparators(log, "t")


def test_parameter_file_round_trip(tmp_path):
    values = {"tap": TAPS, "offset": [-1e-4] * 15, "sigma_offset": 2.8e-3,
              "sigma_noise": 1.8e-4, "gain": 8.3, "tau": 3.7e-11, "t0": 4.9e-10}
    path = tmp_path / "model_params.txt"
    modelbench.write_parameters(path, values, "tt_1v80_27")
    read = modelbench.read_parameters(path)
    assert read["tap"] == pytest.approx(TAPS, abs=1e-7)
    assert read["tau"] == pytest.approx(3.7e-11)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("tap 1\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_parameters(path)


def test_parameter_file_without_every_tap_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("tap 1 0.925\noffset 1 0\n")
    with pytest.raises(modelbench.BenchError):
        modelbench.read_parameters(path)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_compose_drops_provided_cells_and_sets_parameters(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vaslo_ladder a b\n.ends\n")
    deck = modelbench.compose("benches/taps.sp", header, netlist, seed=7)
    assert deck.splitlines()[0].startswith("* VASLO taps")
    assert "MC_MM_SWITCH=1" in deck and "seed=7" in deck
    assert f".include {netlist}" in deck


def test_compose_fails_on_a_parameter_the_deck_lacks(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(modelbench.BenchError):
        modelbench.compose("benches/taps.sp", header, netlist, params={"halvings": 3})


def test_inline_drops_the_schematic_of_a_provided_cell():
    text = modelbench.inline(modelbench.ROOT / "benches/offset.sp", {"vaslo_slice"})
    assert ".subckt vaslo_slice" not in text.lower()
    assert ".subckt vaslo_ladder" in text.lower()

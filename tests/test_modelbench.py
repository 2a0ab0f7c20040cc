# ----------------------------------------------------------------------------
# test_modelbench.py : model testbench measurements and deck handling
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from vaslo import modelbench

LSB = 0.025
TAPS = [0.9 + k * LSB for k in range(1, 16)]


def search_log(offsets_mv, ok=True, taps=TAPS):
    lines = [f"comparator {k} tap_v {tap:.6f} offset_mv {offset}"
             for k, (tap, offset) in enumerate(zip(taps, offsets_mv), 1)]
    lines.append("search_ok = 1" if ok else "no figure: the search met an error")
    return lines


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


# ----------------------------------------------------------------------------
# Logs and parameter files
# ----------------------------------------------------------------------------
def test_comparators_read_offsets_in_volts():
    found = modelbench.comparators(search_log([0.1 * k for k in range(15)]), "t")
    assert found[1] == (pytest.approx(TAPS[0]), pytest.approx(0.0))
    assert found[15][1] == pytest.approx(1.4e-3)


def test_search_error_voids_the_figures():
    with pytest.raises(modelbench.MeasurementError):
        modelbench.comparators(search_log([0.0] * 15, ok=False), "t")


def test_missing_comparator_fails():
    with pytest.raises(modelbench.BenchError):
        modelbench.comparators(search_log([0.0] * 15)[1:], "t")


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

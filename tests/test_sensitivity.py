# ----------------------------------------------------------------------------
# test_sensitivity.py : scaling to 10 Ohm and the VIN source resistor
# ----------------------------------------------------------------------------

import pytest

from vaslo import sensitivity

FIXTURE = """rvin    vin_src  vin      1k
xadc vin vrefh vrefl ibias ck rst_n tm sel0 sel1 sel2 sel3 d0 d1 d2 d3 vdd 0 vaslo_adc
"""


def test_shift_per_ten_ohm():
    assert sensitivity.per_step(0.925765, 0.926524, 10, 20) == pytest.approx(0.759e-3, abs=1e-9)


def test_shift_in_either_order():
    forward = sensitivity.per_step(-0.25e-3, -0.45e-3, 1000, 2000)
    backward = sensitivity.per_step(-0.45e-3, -0.25e-3, 2000, 1000)
    assert forward == pytest.approx(-2e-6)
    assert backward == pytest.approx(forward)


def test_same_resistance_fails():
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.per_step(0.1, 0.2, 1000, 1000)


def test_source_resistor_is_set():
    text = sensitivity.with_source(FIXTURE, 2000)
    assert text.splitlines()[0].split() == ["rvin", "vin_src", "vin", "2000"]
    assert text.splitlines()[1] == FIXTURE.splitlines()[1]


@pytest.mark.parametrize("deck", ["", FIXTURE.replace("rvin", "rin"), FIXTURE + FIXTURE])
def test_deck_without_one_source_resistor_fails(deck):
    with pytest.raises(sensitivity.SensitivityError):
        sensitivity.with_source(deck, 2000)


def test_fixture_has_the_source_resistor():
    with open(sensitivity.modelbench.ROOT / "benches" / "adc_fixture.spice") as handle:
        assert sensitivity.with_source(handle.read(), 1000)


def test_run_folder_without_header_fails(tmp_path, capsys):
    assert sensitivity.main([str(tmp_path)]) == 2
    assert "header.spice: no such file" in capsys.readouterr().err

# ----------------------------------------------------------------------------
# test_netlist.py : committed top level against its generator
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load_generator():
    spec = importlib.util.spec_from_file_location("vaslo_adc", ROOT / "cells" / "vaslo_adc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_is_generated():
    committed = (ROOT / "cells" / "vaslo_adc.spice").read_text()
    assert committed == load_generator().netlist()


def test_top_holds_core_and_logic():
    text = load_generator().netlist()
    outputs = " ".join(f"t{k}" for k in range(1, 16))
    for block in ("vaslo_core", "vaslo_logic"):
        lines = [line for line in text.splitlines() if line.endswith(f" {block}")]
        assert len(lines) == 1
        assert f" {outputs} " in lines[0]


def test_core_slices_on_their_own_taps():
    text = (ROOT / "cells" / "vaslo_core.spice").read_text()
    slices = [line.split() for line in text.splitlines() if line.endswith(" vaslo_slice")]
    comparators = [words for words in slices if words[0].startswith("xs")]
    dummies = [words for words in slices if words[0].startswith("xd")]
    assert [words[1:6] for words in comparators] == [
        ["vin", f"tap{k}", "ckl", "vbn", f"t{k}"] for k in range(1, 16)]
    assert len(dummies) == 2
    for words in dummies:
        assert words[1:5] == ["vss"] * 4
    for block in ("vaslo_ladder", "vaslo_bias", "vaslo_clkdrv"):
        assert text.count(f" {block}\n") == 1


def test_powerdown_testbench_knows_the_ready_count():
    logic = (ROOT / "rtl" / "vaslo_logic.sv").read_text()
    deck = (ROOT / "benches" / "powerdown.sp").read_text()
    count = re.search(r"localparam int READY_CYCLES\s*=\s*(\d+);", logic)
    design = re.search(r"^let ready_design = (\d+)$", deck, re.M)
    assert count and design
    assert int(design.group(1)) == int(count.group(1)) - 1


def test_bias_wake_testbench_drops_wake_with_rdy():
    logic = (ROOT / "rtl" / "vaslo_logic.sv").read_text()
    deck = (ROOT / "benches" / "biaswake.sp").read_text()
    count = int(re.search(r"localparam int READY_CYCLES\s*=\s*(\d+);", logic).group(1))
    source = re.search(r"^vwake .*pwl\((.*)\)$", deck, re.M).group(1).split()
    falls = [float(source[i].rstrip("n")) for i in range(0, len(source), 2)]
    assert falls[-2] == 280 + 40 * (count - 1) + 0.5

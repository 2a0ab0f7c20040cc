# ----------------------------------------------------------------------------
# test_netlist.py : committed top level against its generator
# ----------------------------------------------------------------------------

import importlib.util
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


def test_every_slice_and_block_present():
    text = load_generator().netlist()
    slices = [line for line in text.splitlines() if line.endswith(" vaslo_slice")]
    assert len(slices) == 15
    for k in range(1, 16):
        assert f" tap{k} ckl vbn t{k} " in slices[k - 1]
    for block in ("vaslo_ladder", "vaslo_bias", "vaslo_clkdrv", "vaslo_logic"):
        assert text.count(f" {block}\n") == 1

# ----------------------------------------------------------------------------
# test_gates_to_spice.py : flow netlist to SPICE, and the cell lists
# ----------------------------------------------------------------------------

import importlib.util
import os
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"


def load():
    spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "rtl" / "gates_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(body, ports=None):
    ports = ports or """ input ck;
 input rst_n;
 input pd;
 input tm;
 output [3:0] d;
 output rdy;
 output wake;
 input [3:0] sel;
 input [15:1] t;
"""
    return f"""module vaslo_logic (ck, rst_n, pd, tm, d, rdy, wake, sel, t);
{ports}
 wire \\next[0] ;
 wire net1;
{body}
endmodule
"""


BUFFERS = ("".join(f" sky130_fd_sc_hd__buf_2 b{k} (.A(t[{k + 1}]), .X(d[{k}]));\n" for k in range(4))
           + " sky130_fd_sc_hd__buf_2 b4 (.A(t[5]), .X(rdy));\n"
           + " sky130_fd_sc_hd__buf_2 b5 (.A(t[6]), .X(wake));\n")


def test_cells_map_to_kit_pins_in_order():
    module = load()
    body = BUFFERS + """ sky130_fd_sc_hd__inv_1 _060_ (.A(t[15]),
    .Y(\\next[0] ));
 sky130_fd_sc_hd__dfrtn_1 \\d[0]$_DFF_NN0_  (.D(\\next[0] ),
    .Q(net1),
    .RESET_B(rst_n),
    .CLK_N(ck));
"""
    cells = module.build(netlist(body), SPICE, LIBERTY)
    found = {name: (instance, nodes) for instance, name, nodes, _ in cells}
    assert found["_060_"] == ("x_060_", ["t15", "vss", "vss", "vdd", "vdd", "next0"])
    instance, nodes = found["\\d[0]$_DFF_NN0_"]
    assert instance == "xd_0___DFF_NN0_"
    assert nodes == ["ck", "next0", "rst_n", "vss", "vss", "vdd", "vdd", "net1"]
    assert found["b2"][1] == ["t3", "vss", "vss", "vdd", "vdd", "d2"]


def test_two_drivers_fail():
    module = load()
    body = BUFFERS + " sky130_fd_sc_hd__inv_1 extra (.A(t[9]), .Y(d[1]));\n"
    with pytest.raises(module.MappingError, match="2 drivers"):
        module.build(netlist(body), SPICE, LIBERTY)


def test_undriven_net_fails():
    module = load()
    body = BUFFERS + " sky130_fd_sc_hd__inv_1 loose (.A(net1), .Y(\\next[0] ));\n"
    with pytest.raises(module.MappingError, match="net1 has no driver"):
        module.build(netlist(body), SPICE, LIBERTY)


def test_missing_port_fails():
    module = load()
    ports = (" input ck;\n input rst_n;\n input pd;\n output [3:0] d;\n output rdy;\n"
             " output wake;\n input [3:0] sel;\n input [15:1] t;\n")
    with pytest.raises(module.MappingError, match="missing \\['tm'\\]"):
        module.build(netlist(BUFFERS, ports), SPICE, LIBERTY)


def test_garbled_statement_fails():
    module = load()
    with pytest.raises(module.MappingError, match="unread"):
        module.build(netlist(BUFFERS + " sky130_fd_sc_hd__inv_1 (A t[2]);\n"), SPICE, LIBERTY)


def test_assign_fails():
    module = load()
    with pytest.raises(module.MappingError, match="assign"):
        module.build(netlist(BUFFERS + " assign net1 = t[3];\n"), SPICE, LIBERTY)


def test_foreign_cell_fails():
    module = load()
    body = BUFFERS + " my_cell u1 (.A(t[5]), .Y(net1));\n"
    with pytest.raises(module.MappingError, match="not a kit standard cell"):
        module.build(netlist(body), SPICE, LIBERTY)


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
# A kit cell missing from a list would be simulated from the kit's schematic
# instead of its extracted layout, with nothing to say so.
def test_cell_lists_hold_every_cell_of_the_built_logic():
    built = (ROOT / "build" / "logic" / "vaslo_logic.spice").read_text()
    # An instance may wrap onto "+" lines, with its cell name on the last one.
    used = {word for line in built.splitlines() if line.startswith(("x", "+"))
            for word in line.split() if word.startswith("sky130_fd_sc_hd__")}
    assert {"sky130_fd_sc_hd__dfbbn_1", "sky130_fd_sc_hd__dfrtn_1"} <= used
    config = tomllib.loads((ROOT / "signoff" / "vaslo.toml").read_text())
    lists = [config["library"]["cells"]]
    lists += [bench["cell"] for bench in config["bench"] if isinstance(bench.get("cell"), list)]
    assert len(lists) >= 3
    for cells in lists:
        assert used <= set(cells)

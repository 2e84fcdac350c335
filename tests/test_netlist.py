# ----------------------------------------------------------------------------
# test_netlist.py: wire loads and SPICE tokens
# ----------------------------------------------------------------------------

import pytest

from samphire import netlist

CELL = """.subckt buf a y vdd vss
N1 mid a vdd vdd pmos_rvt l=20n nfin=2
N2 mid a vss vss nmos_rvt l=20n nfin=2
N3 y mid vdd vdd pmos_rvt l=20n
+ nfin=4
N4 y mid vss vss nmos_rvt l=20n nfin=4
.ends
"""


def loaded_nets(text):
    return sorted(line.split()[1] for line in text.splitlines()
                  if line.startswith("Cwire_"))


# wire loads
def test_owned_net_gets_one_load():
    assert loaded_nets(netlist.add_wire_loads(CELL)) == ["mid"]


def test_ports_on_continuation_lines_are_ports():
    text = CELL.replace(".subckt buf a y vdd vss", ".subckt buf a y\n+ vdd vss")
    assert loaded_nets(netlist.add_wire_loads(text)) == ["mid"]


def test_top_level_nets_are_loaded_once():
    deck = "title\n" + CELL + "X1 in out vdd 0 buf\nR1 src in {100*rscale}\n.end\n"
    once = netlist.add_wire_loads(deck, top=True)
    assert loaded_nets(once) == ["in", "mid", "out", "src", "vdd"]
    assert loaded_nets(netlist.add_wire_loads(once, top=True)) == loaded_nets(once)


def test_load_value_follows_cscale_and_wscale():
    line = netlist.wire_loads([], ["R1 a b 1k"])[0]
    assert line.endswith("{0.15f*cscale*wscale}")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.add_wire_loads(".subckt buf a\nR1 a b 1k\n")


def test_xspice_element_fails():
    with pytest.raises(ValueError):
        netlist.element_nodes("a1 [in] [out] gate")


def test_quoted_expression_is_one_token():
    assert netlist._tokens("C1 a 0 c = 'i(vx) * 1p' m=2") == ["C1", "a", "0", "c='i(vx) * 1p'", "m=2"]


def test_params_keyword_is_no_port():
    blocks = netlist.parse(".subckt src in out params: rout=40\nR1 in out {rout}\n.ends\n")
    assert blocks["src"][0] == ["in", "out"]


# ----------------------------------------------------------------------------
# Cut to the drivers of chosen ports
# ----------------------------------------------------------------------------
TREE_PORTS = ["in", "rst", "out", "outb", "out4", "vdd", "vss"]
TREE = ["x1 in a vdd vss buf",
        "x2 a out vdd vss buf",
        "x3 in ab vdd vss buf",
        "x4 ab outb vdd vss buf",
        "xdum outb dum vdd vss buf",
        "xnext dum far vdd vss buf",
        "xdiv a rst q vdd vss dff",
        "xword q out4 vdd vss buf",
        "cw_a a 0 1f", "cw_q q 0 1f", "cw_far far 0 1f", "cw_out4 out4 0 1f"]
TREE_CELLS = {"buf": (["a", "y", "vdd", "vss"], {"y"}),
              "dff": (["d", "r", "q", "vdd", "vss"], {"q"})}


def tree_pins(line):
    ports, outputs = TREE_CELLS[netlist.subcircuit_call(line)]
    wired = dict(zip(ports, netlist.element_nodes(line)))
    driven = {wired[p] for p in outputs}
    return driven, set(wired.values()) - driven


def test_cut_keeps_the_drive_of_the_chosen_ports_and_their_loads():
    cut = netlist.driving_cut(TREE_PORTS, TREE, tree_pins, ["out", "outb"])
    names = [line.split()[0] for line in cut]
    # the dummy on the port outb stays; what it drives in turn does not
    assert names == ["x1", "x2", "x3", "x4", "xdum", "xdiv", "cw_a", "cw_q"]


def test_cut_to_one_port_drops_the_other_side():
    cut = netlist.driving_cut(TREE_PORTS, TREE, tree_pins, ["out4"])
    # x2 stays as a load on a
    assert [line.split()[0] for line in cut] == ["x1", "x2", "xdiv", "xword", "cw_a", "cw_q",
                                                 "cw_out4"]


def test_cut_to_a_net_that_is_no_port_fails():
    for kept in (["a"], [], ["out", "nokit"]):
        with pytest.raises(ValueError):
            netlist.driving_cut(TREE_PORTS, TREE, tree_pins, kept)


def test_schematic_outputs_read_the_opin_symbols(tmp_path):
    path = tmp_path / "cell.sch"
    path.write_text("C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}\n"
                    "C {devices/opin.sym} 0 0 0 0 {name=p2 lab=Y}\n"
                    "C {devices/opin.sym} 0 0 0 0 {name=p3 lab=YB}\n")
    assert netlist.schematic_outputs(path) == ["y", "yb"]
    path.write_text("C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}\n")
    with pytest.raises(ValueError):
        netlist.schematic_outputs(path)

# ----------------------------------------------------------------------------
# test_netlist.py: wire loads and the ideal-element check
# ----------------------------------------------------------------------------

import pytest

from samphire import ideal, netlist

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


# ideal elements
IP = CELL + """.subckt ip in out vdd vss
X1 in mid vdd vss buf
X2 mid out vdd vss buf
.ends
"""


def test_clean_ip_has_no_ideal_element():
    assert ideal.ideal_elements(IP, "ip") == []


@pytest.mark.parametrize("element", ["E1 out 0 mid 0 10", "B1 out 0 v=v(mid)",
                                     "S1 out 0 mid 0 sw", "V1 mid 0 0.3",
                                     "G1 out 0 mid 0 1m"])
def test_ideal_element_inside_is_found(element):
    text = IP.replace("X2 mid out vdd vss buf", element)
    found = ideal.ideal_elements(text, "ip")
    assert len(found) == 1 and element in found[0]


def test_ideal_element_in_a_child_is_found():
    text = IP.replace("N4 y mid vss vss", "E4 y mid vss vss 1\nN5 y mid vss vss")
    assert any("buf:" in line for line in ideal.ideal_elements(text, "ip"))


def test_undefined_child_fails():
    with pytest.raises(ValueError):
        ideal.ideal_elements(IP.replace("X2 mid out vdd vss buf",
                                        "X2 mid out vdd vss nothere"), "ip")


def test_source_on_a_signal_port_is_found():
    deck = IP + "Vin in 0 pulse(0 0.7 0 20p 20p 50p 100p)\nXip in out vdd 0 ip\n"
    assert ideal.driven_ports(deck, "ip") == ["Vin in 0 pulse(0 0.7 0 20p 20p 50p 100p)"]


def test_current_source_on_a_bias_port_is_allowed():
    deck = IP + "Ibias in 0 100u\nRbias in 0 1meg\nVdd vdd 0 0.7\nXip in out vdd 0 ip\n"
    assert ideal.driven_ports(deck, "ip") == []


def test_source_behind_a_resistor_and_supply_are_allowed():
    deck = IP + ("Vin src 0 0.7\nRin src in 200\nVdd vdd 0 0.7\n"
                 "Xip in out vdd 0 ip\n")
    assert ideal.driven_ports(deck, "ip") == []


def test_deck_without_the_ip_fails():
    with pytest.raises(ValueError):
        ideal.driven_ports(IP + "Vdd vdd 0 0.7\n", "ip")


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

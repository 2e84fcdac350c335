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

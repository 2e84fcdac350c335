# ----------------------------------------------------------------------------
# test_lane_netlist.py: blocks and the reset state of the lane deck
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from samphire import ideal, lane, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


@pytest.fixture(scope="module")
def ctx():
    return spice.Context("lane_netlist", "tt", cells=lane.LEAF_CELLS)


@pytest.fixture(scope="module")
def text(ctx):
    plan = lane.Plan(strobe_code=106, vref_code=43, tap_code=12, flight=0.9e-9)
    return lane.deck_text(ctx, plan, plan.t_end, lane.nodes())


@pytest.fixture(scope="module")
def deck(text):
    return ideal.expand_includes(text, lambda path: Path(path).read_text())


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
def test_every_block_of_the_data_path_is_in_the_ip(deck):
    blocks = netlist.parse(deck)
    below = ideal.hierarchy(blocks, "samphire_dq")
    for block in ("dfe_pair", "rx_summer", "tap_dac", "slicer", "des_1to4",
                  "clk_buf", "dqs_rx", "slave_delay", "quad_interp", "clk_tree",
                  "tx_clkdiv", "ser_8to2", "tx_mux2", "predriver", "dq_drv"):
        assert block in below


def test_every_leaf_block_has_transistors(deck):
    blocks = netlist.parse(deck)
    for name in ideal.hierarchy(blocks, "samphire_dq"):
        lines = blocks[name][1]
        assert any(line[0].lower() in "nx" for line in lines), name


# ----------------------------------------------------------------------------
# Reset state
# ----------------------------------------------------------------------------
def held(text):
    return {line[len(".ic v("):line.index(")")]: float(line.split("=")[1])
            for line in text.splitlines() if line.startswith(".ic ")}


def test_every_storage_node_starts_from_reset(text, deck):
    state = held(text)
    blocks = netlist.parse(deck)
    expected = 0
    for name in ideal.hierarchy(blocks, "samphire_dq") | {""}:
        for line in blocks[name][1]:
            called = netlist.subcircuit_call(line)
            if called in lane.RESET_STATE:
                expected += len(lane.RESET_STATE[called])
    # the eight rx_word flops and word_valid at the top share no node
    assert len(state) == expected + 9 * len(lane.RESET_STATE["dff"])
    assert state["xip.qa"] == 0 and state["xip.qb"] == 0
    assert state["xip.qa_b"] == pytest.approx(VDD) and state["xip.qb_b"] == pytest.approx(VDD)
    assert state["xip.xpair.xslc_b.op"] == 0 and state["xip.xpair.xslc_b.on"] == 0
    assert state["xip.xstrobe.xrx.x"] == 0
    assert state["xip.xstrobe.xrx.y"] == pytest.approx(VDD)
    assert state["xip.xdesb.xsample.my"] == pytest.approx(VDD)
    assert state["xrtl_valid.sy"] == 0
    dividers = [net for net in state if ".xd1." in net or ".xdiv2." in net]
    assert len(dividers) == 6
    assert state["xip.xtx.xclkdiv.xdiv2.my"] == pytest.approx(VDD)
    assert state["xip.xtx.xclkdiv.xdiv2.sx"] == pytest.approx(VDD)
    assert state["xip.xtx.xclkdiv.xdiv2.sy"] == 0
    assert not [net for net in dividers if net.endswith(".mx")]


def test_the_operating_point_has_one_method(text):
    assert lane.OPERATING_POINT in text
    assert "noopiter" in lane.OPERATING_POINT and "gminsteps=0" in lane.OPERATING_POINT


CHAIN = """.subckt dff d clk q qb vdd vss
N1 q d vss vss nmos_lvt l=20n nfin=1
.ends
.subckt pair a b vdd vss
x1 a b mid midb vdd vss dff
x2 mid b out outb vdd vss dff
.ends
xtop in clk vdd 0 pair
"""


def test_reset_state_names_nodes_as_ngspice_does():
    state = lane.reset_state(CHAIN, VDD)
    assert state["xtop.x1.mx"] == 0 and state["xtop.x1.my"] == pytest.approx(VDD)
    assert state["xtop.x2.sx"] == pytest.approx(VDD)
    assert len(state) == 8


def test_reset_state_fails_on_an_undefined_cell():
    with pytest.raises(ValueError):
        lane.reset_state(CHAIN.replace("xtop in clk vdd 0 pair", "xtop in clk vdd 0 nothere"), VDD)


def test_reset_state_fails_on_a_node_held_two_ways():
    # the storage nodes as ports, so that x2 holds net b low and x1 high
    clash = "\n".join([".subckt dff mx my q qb vdd vss", "N1 q mx vss vss nmos_lvt l=20n nfin=1",
                       ".ends", "x1 a b q1 q1b vdd 0 dff", "x2 b a q2 q2b vdd 0 dff", ""])
    with pytest.raises(ValueError):
        lane.reset_state(clash, VDD)
    assert lane.reset_state(clash.replace("x2 b a", "x2 c d"), VDD)["b"] == pytest.approx(VDD)


# ----------------------------------------------------------------------------
# Transient step
# ----------------------------------------------------------------------------
def test_step_limit_is_3_ps_at_every_corner(ctx, text):
    assert lane.max_step(ctx) == 3e-12
    assert " 0 3e-12\n" in text
    for corner in ("ff_cold", "ss_hot", "ss_cold"):
        other = spice.Context("lane_netlist", corner, cells=lane.LEAF_CELLS)
        assert lane.max_step(other) == 3e-12


def test_step_limit_under_signoff_takes_no_process(monkeypatch, ctx):
    monkeypatch.setattr(ctx, "under_signoff", True)
    for process in ("ff", "ss", "tt"):
        monkeypatch.setenv("SIGNOFF_PROCESS", process)
        assert lane.max_step(ctx) == 3e-12

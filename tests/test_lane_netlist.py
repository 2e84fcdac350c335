# ----------------------------------------------------------------------------
# test_lane_netlist.py: no ideal element in or between the IP's blocks
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from samphire import ideal, lane, netlist, spice

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def deck():
    ctx = spice.Context("lane_netlist", "tt", cells=lane.LEAF_CELLS)
    plan = lane.Plan(flight=0.9e-9)
    text = lane.deck_text(ctx, plan, plan.t_end, lane.nodes())
    return ideal.expand_includes(text, lambda path: Path(path).read_text())


def test_every_block_of_the_data_path_is_in_the_ip(deck):
    blocks = netlist.parse(deck)
    below = ideal.hierarchy(blocks, "samphire_dq")
    for block in ("dfe_pair", "rx_summer", "tap_dac", "slicer", "des_1to4",
                  "clk_buf", "dqs_rx", "slave_delay", "quad_interp", "clk_tree",
                  "tx_clkdiv", "ser_8to2", "tx_mux2", "predriver", "dq_drv"):
        assert block in below


def test_ip_holds_only_transistors_passives_and_calls(deck):
    assert ideal.ideal_elements(deck, "samphire_dq") == []


def test_every_leaf_block_has_transistors(deck):
    blocks = netlist.parse(deck)
    for name in ideal.hierarchy(blocks, "samphire_dq"):
        lines = blocks[name][1]
        assert any(line[0].lower() in "nx" for line in lines), name


def test_bench_sources_reach_the_ip_through_an_impedance(deck):
    assert ideal.driven_ports(deck, "samphire_dq") == []


def test_a_planted_amplifier_is_found(deck):
    planted = deck.replace(".subckt dfe_pair", ".subckt dfe_pair", 1)
    planted = planted.replace("Xslc_a  sum_a_p sum_a_n clk_a qa qa_b vdd vss slicer",
                              "Eslc_a qa 0 sum_a_p sum_a_n 100", 1)
    assert planted != deck
    assert any("Eslc_a" in line for line in ideal.ideal_elements(planted, "samphire_dq"))

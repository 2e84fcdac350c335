# ----------------------------------------------------------------------------
# test_offset_search.py: offset bench's secant search and reduced clock deck
# ----------------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from samphire import netlist, spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("offset_bench", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)

START = 0.125
SPAN = 0.032
SLOPE = 100.0
AFTER = 38e-12


# ----------------------------------------------------------------------------
# Secant search on a synthetic slicer
# ----------------------------------------------------------------------------
def synthetic_search(tmp_path, zeros, sign=1.0, inverted=False, steps=6, slope=SLOPE):
    """The bench's search control on copies whose differential is
    sign * 0.3 tanh(SLOPE (pad - zero) / 0.3), which saturates harder than
    the slicer's, with q deciding on its sign (or against it when inverted)
    and slope as the search's nominal slope."""
    entries = [(None, (k, "lo")) for k in range(len(zeros))]
    copies = [(k, "lo", START) for k in range(len(zeros))]
    spans = [(START - SPAN, START + SPAN)] * len(zeros)
    shapes = {(k, "lo"): (slope, 0.3, 0.0) for k in range(len(zeros))}
    control, tstop = offset.secant_control(copies, spans, shapes, steps, AFTER, 4e-12)
    lines = ["synthetic slicer"]
    for k, zero in enumerate(zeros):
        high, low = offset.sense(k)
        lines += ["vpad%d pad%d_src 0 dc %g" % (k, k, START),
                  "bop%d %s 0 v = %g * 0.3 * tanh(%g * (v(pad%d_src) - %.9g) / 0.3)"
                  % (k, high, sign, SLOPE, k, zero),
                  "von%d %s 0 0" % (k, low),
                  "bq%d q%d 0 v = 0.7 * u(%sv(%s))" % (k, k, "-" if inverted else "", high),
                  "vqb%d qb%d 0 0.35" % (k, k)]
    deck = "\n".join(lines + control + [".end"]) + "\n"
    figures = spice.run(deck, tmp_path, "search", tstop=tstop)
    return offset.judged_trips(figures, "search", entries, steps, shapes)


def test_search_finds_known_zeros_in_unequal_brackets_both_ways(tmp_path):
    # zeros 7 mV from either end of the span, near its middle and a few mV off
    zeros = [START - 0.025, START - 0.004, START + 0.0003, START + 0.006, START + 0.025]
    trips = synthetic_search(tmp_path, zeros)
    for zero, (trip, correction, used) in zip(zeros, trips):
        assert trip == pytest.approx(zero, abs=0.02e-3)
        assert correction <= offset.TOLERANCE
        assert 1 <= used <= 6


def test_search_reports_a_zero_outside_its_span(tmp_path):
    trips = synthetic_search(tmp_path, [START + 0.04, START - 0.002])
    assert trips[0] is None
    assert trips[1][0] == pytest.approx(START - 0.002, abs=0.02e-3)


def test_search_fails_on_a_falling_differential(tmp_path):
    with pytest.raises(spice.SimulationError):
        synthetic_search(tmp_path, [START + 0.003], sign=-1.0)


def test_search_fails_on_decisions_against_the_differential(tmp_path):
    with pytest.raises(spice.SimulationError):
        synthetic_search(tmp_path, [START + 0.003], inverted=True)


def test_search_fails_when_it_does_not_converge_in_its_steps(tmp_path):
    # a nominal slope ten times low overshoots, and two steps leave it unsettled
    with pytest.raises(spice.SimulationError, match="not converged"):
        synthetic_search(tmp_path, [START + 0.0004], steps=2, slope=SLOPE / 10)


# ----------------------------------------------------------------------------
# Reduced clock deck
# ----------------------------------------------------------------------------
LIBRARY = """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y a vss vss nmos_lvt l=20n nfin=2
C1 y vss 0.1f
.ends
.subckt nand2 a b y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
N2 y b vdd vdd pmos_lvt l=20n nfin=2
N3 y a stack vss nmos_lvt l=20n nfin=4
N4 stack b vss vss nmos_lvt l=20n nfin=4
.ends
.subckt bias vb vbp vdd vss
N1 vbp vb vss vss nmos_lvt l=20n nfin=4
N2 vbp vbp vdd vdd pmos_lvt l=20n nfin=4
.ends
.subckt path clk code vb out vdd vss
xdec   code  weight vdd vss        inv
xgate  clk   weight out vdd vss    nand2
xbias  vb    vbp    vdd vss        bias
xload  vbp   spare  vdd vss        inv
cw     weight vss 0.15f
.ends
"""

TOP = """vsup vdd 0 0.7
vhigh high 0 0.7
rcode high code 200
vclk clk 0 pulse(0 0.7 10p 20p 20p 80p 200p)
vb vb 0 0.3
xp clk code vb out vdd 0 path
"""

STATE = {"xp.weight": 0.0, "out": 0.7, "xp.vbp": 0.41, "xp.spare": 0.7, "code": 0.7}


def reduced(state=STATE):
    owners = []
    lines, _ = offset.expand(netlist.parse(LIBRARY), netlist.logical_lines(TOP), owners)
    found = offset.static_logic(lines, owners, ["code", "vb", "high"], state, 0.7)
    removed, held = offset.held_nets(lines, owners, found)
    return lines, owners, found, removed, held


def test_bench_held_nets_are_steady_sources_and_lines_behind_resistors():
    owners = []
    top = TOP + "\n".join([
        "vgate src_gate 0 pwl(0 0.7 1e-9 0.7)",
        "rgate src_gate gate 200",
        "vrst src_rst 0 pwl(0 0.7 1e-10 0)",
        "rrst src_rst rst 200",
        "rlow low 0 200",
        "rout out 0 1k"]) + "\n"
    lines, _ = offset.expand(netlist.parse(LIBRARY), netlist.logical_lines(top), owners)
    held = offset.bench_held(lines, owners)
    assert held == {"vdd", "high", "code", "vb", "src_gate", "gate", "low"}


def test_static_logic_leaves_the_clocked_gate_and_the_bias_cell():
    _, _, found, _, held = reduced()
    assert set(found) == {("xp", "xdec")}
    assert held == ["xp.weight"]


def test_a_driver_between_the_rails_is_kept():
    _, _, found, _, held = reduced(dict(STATE, **{"xp.weight": 0.2}))
    assert found == {}
    assert held == []


def test_reduction_drops_the_driver_its_wire_load_and_the_hanging_bench_lines():
    lines, _, _, removed, _ = reduced()
    names = {lines[k].split()[0].lower() for k in removed}
    assert names == {"n_xp_xdec_n1", "n_xp_xdec_n2", "c_xp_xdec_c1", "rcode", "vhigh"}
    kept = {line.split()[0].lower() for k, line in enumerate(lines) if k not in removed}
    assert {"c_xp_cw", "n_xp_xbias_n1", "n_xp_xload_n1", "n_xp_xgate_n3"} <= kept


def test_hold_lines_put_the_drivers_resistance_behind_its_level():
    figures = {"open_0": 1.9e-6, "load_0": 2.6269e-3, "open_1": 0.699995, "load_1": 0.698215}
    lines = offset.hold_lines(["xp.weight", "xp.other"], figures, [-1e-6, 1e-6],
                              {"xp.weight": 0.0, "xp.other": 0.7}, 0.7)
    assert lines[0].split()[:3] == ["rhold0", "xp.weight", "hold0"]
    assert float(lines[0].split()[3]) == pytest.approx(2625.0, rel=1e-3)
    assert lines[1].split()[:3] == ["vhold0", "hold0", "0"]
    assert float(lines[1].split()[3]) == pytest.approx(1.9e-6)
    assert float(lines[2].split()[3]) == pytest.approx(1780.0, rel=1e-3)
    assert float(lines[3].split()[3]) == pytest.approx(0.699995)


@pytest.mark.parametrize("figures, state", [
    ({"open_0": 0.7, "load_0": 0.698}, {"xp.weight": 0.0}),
    ({"open_0": 0.7}, {"xp.weight": 0.7}),
    ({"open_0": 0.7, "load_0": 0.698}, {}),
    ({"open_0": 0.7, "load_0": 0.702}, {"xp.weight": 0.7})])
def test_hold_lines_fail_on_a_level_that_is_missing_moved_or_not_the_run_ins(figures, state):
    with pytest.raises((spice.SimulationError, ValueError)):
        offset.hold_lines(["xp.weight"], figures, [1e-6], state, 0.7)


def test_hold_lines_sign_follows_the_level():
    # a low level is held through the same resistance as the one measured
    figures = {"open_0": 0.0, "load_0": 1e-3}
    line = offset.hold_lines(["n"], figures, [-1e-6], {"n": 0.0}, 0.7)[0]
    assert float(line.split()[3]) == pytest.approx(1000.0)
    assert not math.isnan(float(line.split()[3]))

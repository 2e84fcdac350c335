# ----------------------------------------------------------------------------
# test_offset_search.py: offset bench's secant search and reduced clock deck
# ----------------------------------------------------------------------------

import importlib.util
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

# ----------------------------------------------------------------------------
# test_strobe_bias.py: slave-delay bias search
# ----------------------------------------------------------------------------

import math
from types import SimpleNamespace

import pytest

from samphire import spice, strobe

PS = 1e-12
CTX = SimpleNamespace(params={"vdd": 0.7})


def starved(vbias, floor=27 * PS, scale=1.224 * PS, threshold=0.255):
    """A starved stage: a floor plus a term that grows without bound as
    vbias falls to the threshold, where no edge passes."""
    if vbias <= threshold:
        return math.inf
    return floor + scale / (vbias - threshold)


ROOT = 0.255 + 1.224 * PS / (strobe.TARGET - 27 * PS)


def error(vbias):
    return strobe.TARGET / starved(vbias) - 1


# ----------------------------------------------------------------------------
# Root search
# ----------------------------------------------------------------------------
def test_root_search_of_a_straight_line_takes_one_step():
    points = strobe.root_search(lambda x: 2 * (x - 0.3), 0.0, 1.0, 5)
    assert [x for x, _ in points] == pytest.approx([0.0, 1.0, 0.3])
    assert points[-1][1] == pytest.approx(0.0, abs=1e-15)


def test_root_search_closes_on_a_starved_delay():
    points = strobe.root_search(error, 0.25, 0.7, strobe.STEPS)
    assert len(points) == strobe.STEPS + 2
    assert [x for x, _ in points[:2]] == [0.25, 0.7]
    best = min(points, key=lambda point: abs(point[1]))
    assert best[0] == pytest.approx(ROOT, abs=0.2e-3)
    assert starved(best[0]) == pytest.approx(strobe.TARGET, abs=0.1 * PS)


@pytest.mark.parametrize("sign, a, b", [(1, 0.25, 0.7), (1, 0.7, 0.25),
                                        (-1, 0.25, 0.7), (-1, 0.7, 0.25)])
def test_root_search_in_both_orders(sign, a, b):
    points = strobe.root_search(lambda x: sign * error(x), a, b, strobe.STEPS)
    best = min(points, key=lambda point: abs(point[1]))
    assert best[0] == pytest.approx(ROOT, abs=0.2e-3)


def test_root_search_with_garbled_input_raises():
    with pytest.raises(ValueError):
        strobe.root_search(lambda x: x - 2.0, 0.0, 1.0, 5)
    with pytest.raises(ValueError):
        strobe.root_search(lambda x: float("nan"), 0.0, 1.0, 5)
    with pytest.raises(ValueError):
        strobe.root_search(lambda x: x - 0.5, 0.4, 0.4, 5)
    with pytest.raises(ValueError):
        strobe.root_search(lambda x: x - 0.5, None, 1.0, 5)
    for steps in (0, 1.5):
        with pytest.raises(ValueError):
            strobe.root_search(lambda x: x - 0.5, 0.0, 1.0, steps)


# ----------------------------------------------------------------------------
# Slave bias
# ----------------------------------------------------------------------------
def fake_runs(monkeypatch, curve):
    runs = []

    def slave_delay(ctx, vbias, name):
        runs.append(name)
        return curve(vbias)

    monkeypatch.setattr(strobe, "slave_delay", slave_delay)
    return runs


def test_slave_bias_finds_the_quarter_period(monkeypatch):
    runs = fake_runs(monkeypatch, starved)
    vbias, delay = strobe.slave_bias(CTX)
    assert runs == ["low", "high"] + ["step%d" % k for k in range(strobe.STEPS)]
    assert vbias == pytest.approx(ROOT, abs=0.2e-3)
    assert delay == pytest.approx(strobe.TARGET, abs=0.1 * PS)


def test_slave_bias_with_no_edge_at_the_low_end(monkeypatch):
    fake_runs(monkeypatch, lambda v: starved(v, threshold=0.27))
    vbias, delay = strobe.slave_bias(CTX)
    assert starved(0.25, threshold=0.27) == math.inf
    assert delay == pytest.approx(strobe.TARGET, abs=0.1 * PS)


def test_slave_bias_out_of_range_raises(monkeypatch):
    fake_runs(monkeypatch, lambda v: starved(v, floor=60 * PS))
    with pytest.raises(spice.SimulationError):
        strobe.slave_bias(CTX)


def test_slave_bias_that_cannot_reach_the_target_raises(monkeypatch):
    fake_runs(monkeypatch, lambda v: 100 * PS if v < 0.5 else 30 * PS)
    with pytest.raises(spice.SimulationError):
        strobe.slave_bias(CTX)

# ----------------------------------------------------------------------------
# test_characterise.py: fits and measures behind the model's parameters
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy
import pytest

from samphire import characterise as ch
from samphire import lane, netlist, spice
from samphire.model.params import BlockParams

PS = 1e-12
UI, TCK = ch.UI, ch.TCK
CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Delay and single pole
# ----------------------------------------------------------------------------
def delayed_pole(delay, tau, ramp=20 * PS, start=100 * PS, stop=400 * PS, dt=0.05 * PS):
    """A ramp input and its exact response through delay and one pole."""
    t = numpy.arange(0, stop, dt)
    u = numpy.clip((t - start) / ramp, 0, 1)
    x = numpy.clip(t - delay - start, 0, None)
    # a ramp into one pole, less the same ramp one ramp-time later
    y = (x - tau * (1 - numpy.exp(-x / tau))) / ramp
    late = numpy.clip(x - ramp, 0, None)
    y -= (late - tau * (1 - numpy.exp(-late / tau))) / ramp
    return t, u, y


@pytest.mark.parametrize("delay, tau", [(8 * PS, 12 * PS), (1 * PS, 4.5 * PS), (0.0, 6 * PS),
                                        (20 * PS, 30 * PS), (3 * PS, 2 * PS)])
def test_fit_returns_delay_and_pole(delay, tau):
    t, u, y = delayed_pole(delay, tau)
    fitted_delay, fitted_tau, rms = ch.fit_delay_pole(t, u, y)
    assert fitted_delay == pytest.approx(delay, rel=0.03, abs=0.1 * PS)
    assert fitted_tau == pytest.approx(tau, rel=0.03)
    assert rms < 0.005


def test_fit_ignores_gain_and_sign():
    t, u, y = delayed_pole(6 * PS, 9 * PS)
    delay, tau, _ = ch.fit_delay_pole(t, 0.2 + 0.04 * u, 0.03 - 0.07 * y)
    assert delay == pytest.approx(6 * PS, rel=0.03)
    assert tau == pytest.approx(9 * PS, rel=0.03)


def test_fit_of_an_ideal_step():
    t = numpy.arange(0, 300 * PS, 0.01 * PS)
    u = (t >= 100 * PS).astype(float)
    y = numpy.where(t > 105 * PS, 1 - numpy.exp(-(t - 105 * PS) / (7 * PS)), 0.0)
    delay, tau, _ = ch.fit_delay_pole(t, u, y)
    assert delay == pytest.approx(5 * PS, rel=0.03)
    assert tau == pytest.approx(7 * PS, rel=0.03)


def test_fit_with_swapped_waveforms_raises():
    t, u, y = delayed_pole(8 * PS, 12 * PS)
    with pytest.raises(ValueError):
        ch.fit_delay_pole(t, y, u)


def test_fit_with_missing_or_flat_waveform_raises():
    t, u, y = delayed_pole(8 * PS, 12 * PS)
    with pytest.raises(ValueError):
        ch.fit_delay_pole(t, None, y)
    with pytest.raises(ValueError):
        ch.fit_delay_pole(t, u, numpy.full_like(t, 0.1))
    with pytest.raises(ValueError):
        ch.fit_delay_pole(t, u, y[:-3])


def test_pole_response_reaches_one_less_one_over_e_after_tau():
    t = numpy.arange(0, 100 * PS, 0.1 * PS)
    u = (t >= 10 * PS).astype(float)
    y = ch.pole_response(t, u, 5 * PS, 20 * PS)
    assert numpy.interp(35 * PS, t, y) == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert numpy.interp(14 * PS, t, y) == pytest.approx(0.0, abs=1e-9)


# ----------------------------------------------------------------------------
# Pad pulse
# ----------------------------------------------------------------------------
def bumps(t, parts, width=12 * PS):
    """Narrow Gaussian bumps of the given (time, height)."""
    return sum(h * numpy.exp(-((t - c) / width) ** 2) for c, h in parts)


def test_cursors_of_a_synthetic_pulse():
    t = numpy.arange(0, 2e-9, 1 * PS)
    peak = 600 * PS
    v = bumps(t, [(peak - UI, 0.005), (peak, 0.140), (peak + UI, 0.035),
                  (peak + 3 * UI, -0.004)])
    t_peak, values = ch.cursors(t, v, UI, before=1, after=3)
    assert t_peak == pytest.approx(peak, abs=0.05 * PS)
    assert values == pytest.approx([0.005, 0.140, 0.035, 0.0, -0.004], abs=2e-4)


@pytest.mark.parametrize("first, second", [(0.14, 0.05), (0.05, 0.14)])
def test_cursors_take_the_larger_bump_in_either_order(first, second):
    t = numpy.arange(0, 2e-9, 1 * PS)
    v = bumps(t, [(500 * PS, first), (500 * PS + 2 * UI, second)])
    t_peak, values = ch.cursors(t, v, UI, before=1, after=2)
    assert t_peak == pytest.approx(500 * PS if first > second else 500 * PS + 2 * UI,
                                   abs=0.05 * PS)
    assert values[1] == pytest.approx(max(first, second), abs=5e-4)


def test_cursors_without_a_peak_or_outside_raise():
    t = numpy.arange(0, 1e-9, 1 * PS)
    with pytest.raises(ValueError):
        ch.cursors(t, -bumps(t, [(500 * PS, 0.1)]), UI)
    with pytest.raises(ValueError):
        ch.cursors(t, bumps(t, [(900 * PS, 0.1)]), UI, after=3)


def test_resample_pulse_starts_at_the_bit_and_drops_the_offset():
    t = numpy.array([0.0, 50, 60, 1000]) * PS
    v = numpy.array([0.01, 0.01, 0.11, 0.11])
    grid, pulse = ch.resample_pulse(t, v, 50 * PS, 20 * PS, 1 * PS)
    assert grid[0] == 0 and grid[-1] == pytest.approx(20 * PS)
    assert numpy.allclose(numpy.diff(grid), 1 * PS)
    assert pulse[0] == pytest.approx(0.0, abs=1e-12)
    assert pulse[5] == pytest.approx(0.05)
    assert pulse[-1] == pytest.approx(0.10)
    with pytest.raises(ValueError):
        ch.resample_pulse(t, v, 50 * PS, 2000 * PS, 1 * PS)


def trapezoid(t, start, height=0.2, ramp=20 * PS):
    """One bit: rises from start over ramp, falls one UI later."""
    up = numpy.clip((t - start) / ramp, 0, 1)
    down = numpy.clip((t - start - UI) / ramp, 0, 1)
    return height * (up - down)


def test_strobe_arrival_of_a_trapezoid_is_its_half_rise():
    t = numpy.arange(0, 3e-9, 1 * PS)
    assert ch.strobe_arrival(t, trapezoid(t, 700 * PS)) == pytest.approx(710 * PS, abs=0.1 * PS)


def test_strobe_arrival_moves_with_the_pulse():
    t = numpy.arange(0, 3e-9, 1 * PS)
    pulse = trapezoid(t, 400 * PS) + 0.3 * trapezoid(t, 400 * PS + 3 * UI)
    shifted = trapezoid(t, 437 * PS) + 0.3 * trapezoid(t, 437 * PS + 3 * UI)
    assert ch.strobe_arrival(t, shifted) - ch.strobe_arrival(t, pulse) == \
        pytest.approx(37 * PS, abs=0.1 * PS)


def test_strobe_arrival_without_a_pulse_raises():
    t = numpy.arange(0, 1e-9, 1 * PS)
    with pytest.raises(ValueError):
        ch.strobe_arrival(t, numpy.zeros_like(t))


# ----------------------------------------------------------------------------
# Sampling instant and loop delay
# ----------------------------------------------------------------------------
def test_bisect_finds_the_boundary():
    calls = []

    def decide(x):
        calls.append(x)
        return x < 3.7

    assert ch.bisect(decide, 0.0, 10.0, 12) == pytest.approx(3.7, abs=10 / 2 ** 12)
    assert len(calls) == 14


def test_bisect_with_ends_that_agree_or_are_swapped_raises():
    with pytest.raises(ValueError):
        ch.bisect(lambda x: x < 3.7, 5.0, 10.0, 4)
    with pytest.raises(ValueError):
        ch.bisect(lambda x: x < 3.7, 0.0, 2.0, 4)
    with pytest.raises(ValueError):
        ch.bisect(lambda x: x < 3.7, 10.0, 0.0, 4)


@pytest.mark.parametrize("flip", [0.4 * PS, 13.7 * PS, 20.4 * PS, 29.8 * PS])
def test_narrow_bracket_gives_the_whole_bracket_flip(flip):
    whole = ch.bisect(lambda x: x < flip, ch.BRACKET[0], ch.BRACKET[1], ch.BISECTIONS)
    narrow = ch.bisect(lambda x: x < flip, ch.NARROW[0], ch.NARROW[1], ch.BISECTIONS - 2)
    assert narrow == whole
    assert narrow == pytest.approx(flip, abs=0.24 * PS)


@pytest.mark.parametrize("flip", [-5 * PS, 31 * PS])
def test_narrow_bracket_refuses_a_flip_outside(flip):
    with pytest.raises(ValueError):
        ch.bisect(lambda x: x < flip, ch.NARROW[0], ch.NARROW[1], ch.BISECTIONS - 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_switching_middle_in_both_directions(sign):
    t = numpy.arange(0, 300 * PS, 0.5 * PS)
    v = sign * 2e-4 * numpy.tanh((t - 143 * PS) / (8 * PS))
    assert ch.switching_middle(t, v, 50 * PS, 280 * PS) == pytest.approx(143 * PS, abs=0.2 * PS)


def test_switching_middle_without_a_switch_raises():
    t = numpy.arange(0, 300 * PS, 0.5 * PS)
    with pytest.raises(ValueError):
        ch.switching_middle(t, numpy.full_like(t, 1e-4), 50 * PS, 280 * PS)
    with pytest.raises(ValueError):
        ch.switching_middle(t, numpy.tanh(t / PS), 50 * PS, 400 * PS)


# ----------------------------------------------------------------------------
# Strobe delay
# ----------------------------------------------------------------------------
CODES = ch.PROBE_CODES
TRUE = [1376 * PS + c * TCK / 256 + 3 * PS * math.sin(c / 40) for c in CODES]


def reads_for(delays, origin, start=5):
    """Two settled clock edges for each code, codes HOLD_CYCLES periods apart."""
    reads = []
    for k, delay in enumerate(delays):
        edge = origin + delay + (start + ch.HOLD_CYCLES * k) * TCK
        reads.append((edge - TCK, edge))
    return reads


def test_strobe_delays_take_whole_periods_from_the_first_edge():
    origin = 466 * PS
    delays = ch.strobe_delays(TRUE[0] + 25 * PS, reads_for(TRUE, origin), CODES, origin)
    assert delays == pytest.approx(TRUE, abs=1e-15)


def test_strobe_delays_one_period_longer_when_the_first_edge_is():
    origin = 466 * PS
    delays = ch.strobe_delays(TRUE[0] + TCK - 10 * PS, reads_for(TRUE, origin), CODES, origin)
    assert delays == pytest.approx([d + TCK for d in TRUE], abs=1e-15)


def test_strobe_delays_with_a_first_edge_between_periods_raise():
    origin = 466 * PS
    with pytest.raises(ValueError):
        ch.strobe_delays(TRUE[0] + 90 * PS, reads_for(TRUE, origin), CODES, origin)


def test_strobe_delays_with_garbled_inputs_raise():
    origin = 466 * PS
    reads = reads_for(TRUE, origin)
    with pytest.raises(ValueError):
        ch.strobe_delays(TRUE[0], reads[:-1], CODES, origin)
    with pytest.raises(ValueError):
        ch.strobe_delays(TRUE[0], reads, list(reversed(CODES)), origin)
    with pytest.raises(ValueError):
        ch.strobe_delays(-TRUE[0], reads, CODES, origin)


def test_read_edges_take_the_last_two_of_each_code():
    changes = [0.0, 1000 * PS, 1700 * PS]
    edges = numpy.array([300, 510, 720, 930, 1140, 1350, 1560, 1790, 2000, 2210]) * PS
    reads = ch.read_edges(edges, changes, 2300 * PS)
    assert numpy.ravel(reads) == pytest.approx(numpy.array([720, 930, 1350, 1560, 2000, 2210]) * PS)
    with pytest.raises(ValueError):
        ch.read_edges(edges, changes, 2100 * PS)


def test_check_periods_finds_a_missing_edge():
    edges = 300 * PS + TCK * numpy.arange(10)
    ch.check_periods(edges + 30 * PS * (numpy.arange(10) > 4))
    with pytest.raises(ValueError):
        ch.check_periods(numpy.delete(edges, 6))


@pytest.mark.parametrize("error", [-4.6 * PS, 2.0 * PS])
def test_duty_error_sign(error):
    rises_a = 500 * PS + TCK * numpy.arange(6)
    rises_b = rises_a + UI + error
    reads = [(rises_a[k - 1], rises_a[k]) for k in (2, 4)]
    assert ch.duty_errors(reads, rises_b) == pytest.approx([error, error], abs=1e-16)
    with pytest.raises(ValueError):
        ch.duty_errors(reads, rises_b[:2])


def test_departure_of_a_straight_and_a_bent_delay():
    straight = [1000 * PS + c * TCK / 256 for c in CODES]
    assert ch.departure(CODES, straight) == pytest.approx(0.0, abs=1e-15)
    bent = list(straight)
    bent[3] += 6 * PS
    assert ch.departure(CODES, bent) == pytest.approx(6 * PS)


def test_harmonics_rebuild_the_dram_edge():
    t = numpy.array([-TCK / 4, 0.0, TCK / 4, ch.DRAM_EDGE / 4])
    wave = sum(b * numpy.sin(2 * math.pi * n * t / TCK) for n, b in ch.harmonics())
    assert wave[0] == pytest.approx(-1, abs=0.02)
    assert wave[1] == pytest.approx(0, abs=1e-12)
    assert wave[2] == pytest.approx(1, abs=0.02)
    assert wave[3] == pytest.approx(0.5, abs=0.03)


@pytest.mark.parametrize("pin, sign, first", [("dqs_t", 1.0, 0.0), ("dqs_c", -1.0, 0.5)])
def test_static_strobe_source_starts_in_the_preamble(pin, sign, first):
    lines = ch.strobe_source(pin, sign, 0.5, 300 * PS, 3, static=True)
    words = lines[0].replace("(", " ").replace(")", " ").split()
    values = [float(x) for x in words[5::2]]
    times = [float(x) for x in words[4::2]]
    assert values[0] == first and len(values) == 13
    assert times[1] == pytest.approx(300 * PS - ch.DRAM_EDGE / 2)


def test_toggling_strobe_source_starts_at_mid_level():
    lines = ch.strobe_source("dqs_c", -1.0, 0.5, 300 * PS, 3, static=False)
    assert len(lines) == ch.HARMONICS
    held = sum(float(line.split("(")[1].split()[0]) for line in lines)
    assert held == pytest.approx(0.25)
    assert all(" 3.000000e-10 0 0)" in line for line in lines)
    with pytest.raises(ValueError):
        ch.strobe_source("dqs_t", 1.0, 0.5, 0.0, 3, static=False)


def test_strobe_schedule_reads_code_zero_last():
    schedule = ch.strobe_schedule(980 * PS)
    assert schedule["codes"] == [0] + list(ch.PROBE_CODES[1:]) + [0]
    assert numpy.allclose(numpy.diff(schedule["changes"][1:]), ch.HOLD_CYCLES * TCK)
    assert schedule["release"] > schedule["gate"]
    with pytest.raises(ValueError):
        ch.strobe_schedule(980 * PS, codes=[32, 64])
    with pytest.raises(ValueError):
        ch.strobe_schedule(-1 * PS)


def test_first_edge_schedule_follows_the_lane_protocol():
    flight = 910 * PS
    schedule = ch.first_edge_schedule(flight, 950 * PS)
    first_at_pads = lane.STROBE_START + flight
    assert schedule["origin"] == pytest.approx(lane.STROBE_START)
    assert schedule["origin"] == pytest.approx(lane.Plan(flight=flight).t_toggle)
    assert first_at_pads - schedule["gate"] == pytest.approx(2 * TCK)
    assert first_at_pads - schedule["release"] == pytest.approx(TCK)


def test_check_channels_keeps_the_table_order():
    assert ch.check_channels(["board"]) == ("board",)
    assert ch.check_channels(("pop", "board")) == ("board", "pop")
    assert ch.check_channels(ch.CHANNELS) == ch.CHANNELS


@pytest.mark.parametrize("channels", [("pop",), ("board", "board"), ("board", "package"),
                                      "board", (), None])
def test_check_channels_refuses_garbled_lists(channels):
    with pytest.raises((ValueError, TypeError)):
        ch.check_channels(channels)


def test_characterise_refuses_channels_without_the_board():
    with pytest.raises(ValueError):
        ch.characterise(None, 16, channels=("pop",))


def test_transient_keeps_only_its_probes():
    lines = ch.transient(2e-12, 1e-9, "run.txt", ["v(clk_a)", "v(clk_b)"], "v(clk_a) > 0.5")
    assert lines.index("save v(clk_a) v(clk_b)") < lines.index("stop when v(clk_a) > 0.5")
    assert lines.index("stop when v(clk_a) > 0.5") < [k for k, line in enumerate(lines)
                                                      if line.startswith("tran ")][0]
    assert lines[-1] == "wrdata run.txt v(clk_a) v(clk_b)"


def test_measure_refuses_an_odt_code_out_of_range():
    with pytest.raises(ValueError):
        ch.measure(None, 0)
    with pytest.raises(ValueError):
        ch.measure(None, 32)


# ----------------------------------------------------------------------------
# Generated parameter files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("channel", ch.CHANNELS)
def test_generated_parameters_are_whole(channel):
    params = BlockParams.load(CASES / ("params_tt_%s.json" % channel))
    assert any("generated by" in note for note in params.notes)
    assert params.corner == "tt"
    grid = numpy.asarray(params.pulse_t)
    assert grid[0] == 0 and numpy.allclose(numpy.diff(grid), ch.PULSE_GRID)
    assert len(params.pulse_v) == grid.size and max(params.pulse_v) > 0.1
    assert len(params.transfer) == 32
    assert all(len(states) == 2 and all(len(v) == len(params.sweep_v) for v in states)
               for states in params.transfer)
    assert list(params.strobe_codes) == list(ch.PROBE_CODES)
    assert numpy.all(numpy.diff(params.strobe_delays) > 0)
    wrap = (params.strobe_delays[-1] + params.strobe_delays[0] + TCK) / 2
    assert params.strobe_delay(240) == pytest.approx(wrap)
    assert 0 < params.summer_tau < 50 * PS and 0 <= params.summer_delay < 50 * PS
    assert 0 < params.loop_delay < UI
    assert abs(params.duty_error) < 20 * PS


# ----------------------------------------------------------------------------
# Clock tree of the strobe runs
# ----------------------------------------------------------------------------
def test_strobe_runs_take_the_sampling_tree_with_its_balance_loads():
    ctx = spice.Context("characterise_tree", "tt", cells=lane.LEAF_CELLS)
    tree = ch.sampling_tree(ctx)
    blocks = netlist.parse(tree.read_text())
    full = netlist.parse((spice.LEVELS / "clk_tree.sp").read_text())["clk_tree"]
    ports, lines = blocks["clk_tree"]
    assert ports == full[0]
    calls = {line.split()[0]: line.split() for line in lines if line.lower().startswith("x")}
    on_clkb = [name for name, tokens in calls.items() if tokens[1] == "clkb"]
    assert len(on_clkb) == 8 and all(calls[name][-1] == "inv4" for name in on_clkb)
    assert "xdclk" in calls and "xbdclk" in calls
    assert not [name for name, tokens in calls.items() if tokens[-1] == "dffr"]
    assert not {"xw1", "xw2", "xw3a", "xw3b", "xv1", "xv2"} & set(calls)
    kept = {line.split()[0] for line in lines} - {"cdivider_pins"}
    assert kept <= {line.split()[0] for line in full[1]}
    assert "cdivider_pins dclk vss {1.01f*cscale}" in lines

    schedule = ch.first_edge_schedule(0.91e-9, 0.95e-9)
    deck = ch.strobe_deck(ctx, 0.3, 16, schedule)
    assert ".include %s" % tree in deck
    assert str(spice.LEVELS / "clk_tree.sp") not in deck

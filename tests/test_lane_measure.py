# ----------------------------------------------------------------------------
# test_lane_measure.py: the lane's code calculation and word map
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire import lane

UI, TCK = lane.UI, lane.TCK
PS = 1e-12


def square(t, first_rise, period, vdd=0.7, edge=10 * PS):
    """A clock of 50% duty that first rises at first_rise."""
    phase = (t - first_rise) % period
    high = numpy.clip(phase / edge, 0, 1) * numpy.clip((period / 2 - phase) / edge + 1, 0, 1)
    return numpy.where(t < first_rise - edge, 0.0, vdd * high)


# ----------------------------------------------------------------------------
# Strobe code
# ----------------------------------------------------------------------------
LINEAR = {c: 1000 * PS + c * TCK / 256 for c in (0, 64, 128, 192)}


def test_absolute_takes_the_nearest_period():
    assert lane.absolute(50 * PS, 1300 * PS) == pytest.approx(50 * PS + 6 * TCK)
    assert lane.absolute(50 * PS, 150 * PS) == pytest.approx(50 * PS)


def test_strobe_code_lands_on_target_and_avoids_the_wrap():
    # 1046.5 ps fits codes 57 and 185; 185 lies nearer the middle
    assert lane.choose_strobe_code(LINEAR, 1046.5 * PS) == 185
    # one UI later fits the same two codes
    assert lane.choose_strobe_code(LINEAR, 1046.5 * PS + UI) == 185


def test_strobe_code_follows_a_bent_delay():
    bent = dict(LINEAR)
    bent[192] = LINEAR[192] + 20 * PS
    # 36 ps past code 128 is code 172 on the straight line, but code 160 on a
    # segment that rises 72 ps over 64 codes
    target = LINEAR[128] + 36 * PS
    assert lane.choose_strobe_code(LINEAR, target) == 172
    assert lane.choose_strobe_code(bent, target) == 160


def test_strobe_delay_that_falls_is_refused():
    broken = dict(LINEAR)
    broken[128] = LINEAR[64] - 1 * PS
    with pytest.raises(Exception):
        lane.choose_strobe_code(broken, 1046.5 * PS)


def test_delay_at_interpolates_and_wraps():
    assert lane.delay_at(LINEAR, 32) == pytest.approx(1000 * PS + 32 * TCK / 256)
    assert lane.delay_at(LINEAR, 224) == pytest.approx(1000 * PS + 224 * TCK / 256)


# ----------------------------------------------------------------------------
# Pad pulse
# ----------------------------------------------------------------------------
def test_pad_pulse_cursors_and_summer_delay():
    plan = lane.Plan(flight=900 * PS)
    t = numpy.arange(0, 8e-9, 0.5 * PS)
    start = plan.t_bit0 + 4 * UI
    peak = start + plan.flight + 60 * PS
    cursors = {0: 0.150, 1: 0.030, 2: 0.010}
    pad = sum(h * numpy.clip(1 - numpy.abs(t - peak - k * UI) / UI, 0, None)
              for k, h in cursors.items())
    summer_peak = peak + 12 * PS
    summer = 0.3 * numpy.clip(1 - numpy.abs(t - summer_peak) / UI, 0, None)
    wave = {"time": t, "v(dq)": pad,
            "v(xip.xpair.sum_a_p)": summer, "v(xip.xpair.sum_a_n)": 0 * t,
            "v(xip.xpair.sum_b_p)": summer, "v(xip.xpair.sum_b_n)": 0 * t}
    result = lane.pad_pulse(plan, wave)
    assert result["h0"] == pytest.approx(0.150, abs=1e-3)
    assert result["h1"] == pytest.approx(0.030, abs=1e-3)
    assert result["dc_high"] == pytest.approx(0.190, abs=2e-3)
    assert result["summer_delay"] == pytest.approx(plan.flight + 72 * PS, abs=1 * PS)


# ----------------------------------------------------------------------------
# Word map
# ----------------------------------------------------------------------------
def clocked_wave(plan, offset=0.0, valid_from=6e-9):
    t = numpy.arange(0, 12e-9, 1 * PS)
    first = plan.t_toggle + plan.summer_delay + offset
    return {"time": t,
            "v(xip.clk_a)": square(t, first, TCK),
            "v(xip.clk_b)": square(t, first + UI, TCK),
            "v(rd_clk)": square(t, first + 3 * TCK + UI + 30 * PS, 4 * TCK),
            "v(word_valid)": numpy.where(t > valid_from, 0.7, 0.0)}


def test_word_map_follows_the_deserialiser_pipeline():
    plan = lane.Plan(summer_delay=1.05e-9)
    wave = clocked_wave(plan)
    words = lane.word_map(plan, wave, 0.7)
    centre = plan.t_bit0 + plan.summer_delay
    clk_a = lane.rising(wave["time"], wave["v(xip.clk_a)"], 0.35)
    for capture, index in words:
        m = numpy.nonzero(clk_a < capture)[0][-1]
        expected = []
        for edge in clk_a[m - 5:m - 1]:
            n = round((edge - centre) / UI)
            expected += [n, n + 1]
        assert list(index) == expected
    # consecutive words hold consecutive bits, oldest in bit 0
    first = numpy.concatenate([index for _, index in words])
    assert numpy.all(numpy.diff(first) == 1)


def test_word_map_skips_words_before_word_valid():
    plan = lane.Plan(summer_delay=1.05e-9)
    early = lane.word_map(plan, clocked_wave(plan, valid_from=3e-9), 0.7)
    late = lane.word_map(plan, clocked_wave(plan, valid_from=6e-9), 0.7)
    assert len(early) > len(late)
    assert early[-1][1][0] == late[-1][1][0]


def test_word_map_moves_with_the_sampling_edge():
    plan = lane.Plan(summer_delay=1.05e-9)
    on_time = lane.word_map(plan, clocked_wave(plan), 0.7)
    one_ui_late = lane.word_map(plan, clocked_wave(plan, offset=UI), 0.7)
    assert one_ui_late[0][1][0] == on_time[0][1][0] + 1 or \
        one_ui_late[0][1][0] - on_time[1][1][0] in (1, -7)


def test_word_map_without_a_valid_word_fails():
    plan = lane.Plan(summer_delay=1.05e-9)
    with pytest.raises(ValueError):
        lane.word_map(plan, clocked_wave(plan, valid_from=20e-9), 0.7)


# ----------------------------------------------------------------------------
# Strobe delays from the probe run
# ----------------------------------------------------------------------------
def probe_clock(plan, delays, lost_first=False):
    """clk_a of a probe run: edges at the DRAM's dqs_t edges plus the delay
    of the code that the interpolator held when each edge passed it."""
    t = numpy.arange(0, 6e-9, 0.5 * PS)
    v = numpy.zeros_like(t)
    first = 1 if lost_first else 0
    for k in range(first, 40):
        launch = plan.t_toggle + k * TCK
        code = 0
        for index, value in enumerate(lane.PROBE_CODES):
            if index and launch + delays[value] - 60 * PS > lane.code_step(plan, index):
                code = value
        rise = launch + delays[code]
        # square() crosses VDD/2 half its 10 ps edge after it starts
        pulse = square(t, rise - 5 * PS, TCK)
        v = numpy.maximum(v, pulse * ((t > rise - 20 * PS) & (t < rise + UI - 10 * PS)))
    return {"time": t, "v(xip.clk_a)": v}


def test_strobe_delays_of_a_known_probe():
    plan = lane.probe_plan(0.3)
    delays = {0: 1400 * PS, 64: 1445 * PS, 128: 1490 * PS, 192: 1550 * PS}
    found = lane.strobe_delays(plan, probe_clock(plan, delays), 0.7)
    for code, delay in delays.items():
        assert found[code] == pytest.approx(delay, abs=0.5 * PS)


def test_strobe_delays_with_a_lost_first_edge_are_one_period_long():
    plan = lane.probe_plan(0.3)
    delays = {0: 1400 * PS, 64: 1445 * PS, 128: 1490 * PS, 192: 1550 * PS}
    found = lane.strobe_delays(plan, probe_clock(plan, delays, lost_first=True), 0.7)
    for code, delay in delays.items():
        assert found[code] == pytest.approx(delay + TCK, abs=0.5 * PS)
    assert lane.choose_strobe_code(found, 1046.5 * PS) == \
        lane.choose_strobe_code(delays, 1046.5 * PS)


def test_strobe_delays_without_edges_fail():
    plan = lane.probe_plan(0.3)
    t = numpy.arange(0, 6e-9, 1 * PS)
    with pytest.raises(Exception):
        lane.strobe_delays(plan, {"time": t, "v(xip.clk_a)": 0 * t}, 0.7)

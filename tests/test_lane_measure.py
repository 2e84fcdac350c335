# ----------------------------------------------------------------------------
# test_lane_measure.py: the lane's plan and figure functions
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire import lane

UI, TCK, WORD = lane.UI, lane.TCK, lane.WORD
PS = 1e-12
VDD = 0.7
VDDQ = 0.5


def square(t, first_rise, period, vdd=VDD, edge=10 * PS):
    """A clock of 50% duty that first rises at first_rise."""
    phase = (t - first_rise) % period
    high = numpy.clip(phase / edge, 0, 1) * numpy.clip((period / 2 - phase) / edge + 1, 0, 1)
    return numpy.where(t < first_rise - edge, 0.0, vdd * high)


def steps(t, times, levels, start, ramp):
    """Linear ramps of ramp seconds from each time to each level."""
    points_t, points_v, level = [t[0]], [start], start
    for time, new in zip(times, levels):
        points_t += [time, time + ramp]
        points_v += [level, new]
        level = new
    points_t.append(t[-1])
    points_v.append(level)
    return numpy.interp(t, points_t, points_v)


def trapezoid(t, first, levels, ramp):
    """One level a UI from first, with linear edges of ramp centred on
    each boundary, and the first level held before."""
    boundaries = first + numpy.arange(1, len(levels)) * UI - ramp / 2
    return steps(t, boundaries, levels[1:], levels[0], ramp)


# ----------------------------------------------------------------------------
# Codes and plan
# ----------------------------------------------------------------------------
def test_codes_are_checked():
    good = {"strobe_code": 106, "vref_code": 43, "tap_code": 12}
    assert lane.check_codes(good) == good
    for name, bad in (("strobe_code", 256), ("vref_code", -1), ("tap_code", 32),
                      ("tap_code", 12.0), ("vref_code", True), ("strobe_code", None)):
        with pytest.raises(ValueError):
            lane.check_codes(dict(good, **{name: bad}))
    with pytest.raises(ValueError):
        lane.check_codes({"strobe_code": 106, "vref_code": 43})


def test_plan_orders_the_read_and_the_write():
    plan = lane.Plan(flight=0.9e-9)
    first_edge = lane.STROBE_START + plan.flight
    framing_edge = plan.t_toggle + plan.flight
    assert first_edge - plan.t_gate_open == pytest.approx(2 * TCK)
    assert framing_edge == pytest.approx(first_edge)
    assert framing_edge - plan.release == pytest.approx(TCK)
    assert plan.t_bit0 - plan.t_toggle == pytest.approx(8 * TCK)
    assert plan.t_gate_open > 0
    assert plan.t_gate_close > plan.t_postamble_end + plan.flight
    assert plan.t_strobe_off + plan.flight > plan.t_gate_close
    assert plan.t_odt_off > plan.t_gate_close
    assert plan.t_read_end - plan.t_gate_close == pytest.approx(WORD / 2)
    assert plan.t_end > plan.t_read_end
    assert lane.Plan(flight=0.9e-9, write=False).t_end == pytest.approx(plan.t_read_end)
    assert plan.t_write_pad - plan.t_odt_off == pytest.approx(lane.WRITE_GAP)
    assert plan.write_edges[0] + plan.tx_latency == pytest.approx(plan.t_write_pad)
    assert plan.t_wck + 5 * TCK + plan.launch_offset == pytest.approx(plan.write_edges[0])
    assert numpy.allclose(numpy.diff(plan.write_edges), WORD)


def test_postamble_toggles_until_the_last_words_capture_edge():
    plan = lane.Plan(flight=0.9e-9)
    tokens = [line for line in lane.dram(plan, VDDQ) if line.startswith("vdram_dqs_t")][0]
    values = [float(x) for x in tokens.split("pwl(")[1].rstrip(")").split()]
    last_fall = values[-2] - lane.DRAM_EDGE / 2
    # the last bit's clk_a edge from the period after the burst at the
    # latest, five more clk_a edges, then the falling edge that sends rd_clk
    latest = plan.t_burst_end + 5 * TCK + UI
    assert last_fall == pytest.approx(latest)
    assert plan.t_gate_close > last_fall + plan.flight + TCK / 2


def test_dram_holds_the_static_preamble_from_the_start():
    plan = lane.Plan(flight=0.9e-9)
    lines = {line.split()[0]: line for line in lane.dram(plan, VDDQ)}
    assert "pwl(0.00000e+00 0.5 " in lines["vdram_dqs_c"]
    assert "pwl(0.00000e+00 0 " in lines["vdram_dqs_t"]
    cycles = 8 + 64 + lane.POSTAMBLE
    assert lines["vdram_dqs_t"].count(" 0.5 ") == 2 * cycles
    last = lines["vdram_dqs_c"].split()[-2:]
    assert float(last[0]) == pytest.approx(plan.t_strobe_off + lane.DRAM_EDGE / 2)
    assert last[1] == "0)"


# ----------------------------------------------------------------------------
# Summer thresholds
# ----------------------------------------------------------------------------
VREF = 43 * lane.VREF_STEP


def test_thresholds_from_a_linear_sweep_in_either_state_order():
    sweep = numpy.linspace(VREF - 0.1, VREF + 0.1, 401)
    gain, trips = 1.3, {0: 0.100, 1: 0.118}
    transfer = {s: gain * (sweep - trips[s]) for s in (1, 0)}
    thresholds, slope, found = lane.thresholds_from_sweep(sweep, transfer, VREF)
    for state in (0, 1):
        low, high = thresholds[state]
        assert found[state] == pytest.approx(trips[state], abs=1e-9)
        assert low == pytest.approx(-gain * 0.025, abs=1e-9)
        assert high == pytest.approx(gain * 0.025, abs=1e-9)
    assert slope == pytest.approx(gain)


def test_thresholds_follow_each_states_own_gain_about_its_trip_point():
    sweep = numpy.linspace(VREF - 0.1, VREF + 0.1, 401)
    transfer = {0: 2.0 * (sweep - 0.090), 1: 1.0 * (sweep - 0.125)}
    thresholds, slope, found = lane.thresholds_from_sweep(sweep, transfer, VREF)
    assert found[1] - found[0] == pytest.approx(0.035, abs=1e-9)
    assert thresholds[0][1] == pytest.approx(0.050, abs=1e-9)
    assert thresholds[1][1] == pytest.approx(0.025, abs=1e-9)
    assert thresholds[1][0] == pytest.approx(-0.025, abs=1e-9)
    assert slope == pytest.approx(1.5)


@pytest.mark.parametrize("case", ["short", "falling", "one_state", "nan", "shape", "no_trip"])
def test_thresholds_from_a_garbled_sweep_fail(case):
    sweep = numpy.linspace(VREF - 0.1, VREF + 0.1, 401)
    transfer = {0: 1.3 * (sweep - 0.1), 1: 1.3 * (sweep - 0.11)}
    if case == "short":
        sweep = numpy.linspace(0.09, VREF + 0.1, 401)
        transfer = {0: 1.3 * (sweep - 0.1), 1: 1.3 * (sweep - 0.11)}
    elif case == "falling":
        transfer[1] = -transfer[1]
    elif case == "one_state":
        del transfer[1]
    elif case == "nan":
        transfer[0][200] = numpy.nan
    elif case == "shape":
        transfer[0] = transfer[0][:-1]
    elif case == "no_trip":
        transfer[0] = transfer[0] + 1.0
    with pytest.raises(ValueError):
        lane.thresholds_from_sweep(sweep, transfer, VREF)


class Corner:
    corner = "tt"
    params = {"vdd": VDD}

    def includes(self, levels=()):
        return ".include header\n.include cells\n"


def test_threshold_deck_holds_both_states_at_the_lanes_codes():
    text = lane.threshold_deck(Corner(), 43, 12)
    assert "vvref vref_src 0 0.1075" in text
    assert "dc vpad 0.0075 0.2075 0.0005" in text
    for bit, level in enumerate([0, 0, 1, 1, 0]):
        assert "vtc%d tc%d_src 0 %.5g" % (bit, bit, VDD * level) in text
    assert "vtap_p1 tap_p1_src 0 0.7" in text and "vtap_n1 tap_n1_src 0 0" in text
    assert "vtap_p0 tap_p0_src 0 0" in text and "vtap_n0 tap_n0_src 0 0.7" in text
    assert text.count("rx_summer") == 2 and text.count("tap_dac") == 2


# ----------------------------------------------------------------------------
# Word map and read figures
# ----------------------------------------------------------------------------
def clocked_wave(plan, offset=0.0, valid_from=6e-9, stop=12e-9):
    t = numpy.arange(0, stop, 1 * PS)
    first = plan.t_toggle + plan.summer_delay + offset
    return {"time": t,
            "v(xip.clk_a)": square(t, first, TCK),
            "v(xip.clk_b)": square(t, first + UI, TCK),
            "v(rd_clk)": square(t, first + 3 * TCK + UI + 30 * PS, 4 * TCK),
            "v(word_valid)": numpy.where(t > valid_from, VDD, 0.0)}


def test_word_map_follows_the_deserialiser_pipeline():
    plan = lane.Plan(summer_delay=1.05e-9)
    wave = clocked_wave(plan)
    words = lane.word_map(plan, wave, VDD)
    centre = plan.t_bit0 + plan.summer_delay
    clk_a = lane.rising(wave["time"], wave["v(xip.clk_a)"], VDD / 2)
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
    early = lane.word_map(plan, clocked_wave(plan, valid_from=3e-9), VDD)
    late = lane.word_map(plan, clocked_wave(plan, valid_from=6e-9), VDD)
    assert len(early) > len(late)
    assert early[-1][1][0] == late[-1][1][0]


def test_word_map_moves_with_the_sampling_edge():
    plan = lane.Plan(summer_delay=1.05e-9)
    on_time = lane.word_map(plan, clocked_wave(plan), VDD)
    one_ui_late = lane.word_map(plan, clocked_wave(plan, offset=UI), VDD)
    assert one_ui_late[0][1][0] == on_time[0][1][0] + 1 or \
        one_ui_late[0][1][0] - on_time[1][1][0] in (1, -7)


def test_word_map_without_a_valid_word_fails():
    plan = lane.Plan(summer_delay=1.05e-9)
    with pytest.raises(ValueError):
        lane.word_map(plan, clocked_wave(plan, valid_from=20e-9), VDD)


PAD_RISE = 20 * PS
RX_DELAY = 30 * PS
RX_RAMP = 10 * PS


def read_wave(plan, flip=None, stop=19e-9):
    """Clocks, rx_word outputs that hold the sent bits where the word map
    puts them, changing RX_DELAY after each capture edge, and a pad whose
    first bit crosses Vref PAD_RISE/2 after it reaches the AP."""
    wave = clocked_wave(plan, valid_from=2.5e-9, stop=stop)
    t = wave["time"]
    sent = numpy.asarray(plan.read_bits)
    words = lane.word_map(plan, wave, VDD)
    captures = [capture for capture, _ in words]
    for position in range(8):
        levels = []
        for capture, index in words:
            n = index[position]
            bit = sent[n] if 0 <= n < sent.size else 0
            if flip is not None and n == flip:
                bit = 1 - bit
            levels.append(VDD * bit)
        wave["v(rx%d)" % position] = steps(t, [c + RX_DELAY for c in captures],
                                           levels, 0.0, RX_RAMP)
    start = plan.t_bit0 + plan.flight
    wave["v(dq)"] = steps(t, [start], [2 * plan.vref_code * lane.VREF_STEP], 0.0, PAD_RISE)
    return wave, words


def test_read_figures_of_a_clean_burst():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    wave, words = read_wave(plan)
    figures, _, pad_start = lane.read_figures(plan, wave, VDD)
    assert figures["read_errors"] == 0
    assert figures["read_bits"] == 128
    assert figures["framing_error_bits"] == 0
    assert figures["rotation"] == figures["rotation_search"]
    assert pad_start == pytest.approx(plan.t_bit0 + plan.flight + PAD_RISE / 2, abs=0.1 * PS)

    # the word that holds bit 7 changes RX_DELAY + RX_RAMP/2 after its capture
    holder = [capture for capture, index in words if 7 in list(index)][0]
    ready = holder + RX_DELAY + RX_RAMP / 2
    assert figures["latency_ns"] == pytest.approx((ready - pad_start) * 1e9, abs=1e-4)


def test_read_figures_count_one_flipped_bit():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    wave, _ = read_wave(plan, flip=50)
    figures, _, _ = lane.read_figures(plan, wave, VDD)
    assert figures["read_errors"] == 1
    assert figures["read_bits"] == 128


def test_read_figures_count_bits_never_captured():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    wave, _ = read_wave(plan, stop=12e-9)
    figures, _, _ = lane.read_figures(plan, wave, VDD)
    assert 0 < figures["read_bits"] < 128
    assert figures["read_errors"] == 128 - figures["read_bits"]


def test_read_figures_without_rx_word_fail():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    wave, _ = read_wave(plan)
    del wave["v(rx3)"]
    with pytest.raises(KeyError):
        lane.read_figures(plan, wave, VDD)


# ----------------------------------------------------------------------------
# Summer peak and eye
# ----------------------------------------------------------------------------
def test_summer_peak_of_a_known_pulse():
    plan = lane.Plan(flight=0.9e-9)
    t = numpy.arange(0, 19e-9, 0.5 * PS)
    delay = plan.flight + 137 * PS
    sent = 2.0 * numpy.asarray(plan.read_bits) - 1
    starts = plan.t_bit0 + numpy.arange(sent.size) * UI
    vd = numpy.zeros_like(t)
    for level, start in zip(sent, starts):
        centre = start + delay
        vd += 0.1 * level * numpy.clip(1 - numpy.abs(t - centre) / UI, 0, None)
        vd += 0.03 * level * numpy.clip(1 - numpy.abs(t - centre - UI) / UI, 0, None)
    wave = {"time": t, "v(xip.xpair.sum_a_p)": vd, "v(xip.xpair.sum_a_n)": 0 * t,
            "v(xip.xpair.sum_b_p)": vd, "v(xip.xpair.sum_b_n)": 0 * t}
    assert lane.summer_peak(plan, wave) == pytest.approx(delay, abs=0.6 * PS)


THRESHOLDS = {0: (-0.010, 0.020), 1: (-0.030, 0.005)}
AMPLITUDE = 0.1


def eye_wave(plan, skew_a, skew_b, ramp_a, ramp_b):
    """NRZ summer outputs at +-AMPLITUDE, each bit centred on
    t_bit0 + summer_delay + n UI, with clk_a on even and clk_b on odd
    centres, late by their skews."""
    t = numpy.arange(0, 19e-9, 0.5 * PS)
    levels = AMPLITUDE * (2.0 * numpy.asarray(plan.read_bits) - 1)
    first = plan.t_bit0 + plan.summer_delay - UI / 2
    clock = plan.t_bit0 + plan.summer_delay - 8 * TCK
    return {"time": t,
            "v(xip.xpair.sum_a_p)": trapezoid(t, first, levels, ramp_a),
            "v(xip.xpair.sum_b_p)": trapezoid(t, first, levels, ramp_b),
            "v(xip.xpair.sum_a_n)": 0 * t, "v(xip.xpair.sum_b_n)": 0 * t,
            "v(xip.clk_a)": square(t, clock + skew_a - 5 * PS, TCK),
            "v(xip.clk_b)": square(t, clock + UI + skew_b - 5 * PS, TCK)}


def eaten(ramp, level):
    """Time that an edge of ramp takes to reach level from the crossing."""
    return ramp / 2 * level / AMPLITUDE


def test_eye_uses_the_threshold_of_the_previous_bit():
    plan = lane.Plan(summer_delay=1.05e-9, thresholds=THRESHOLDS)
    wave = eye_wave(plan, 0.0, 0.0, 60 * PS, 60 * PS)
    figures = lane.eye_figures(plan, wave, VDD)

    # a 0 after a 1 must reach -30 mV: 0.030 V of each edge is lost on the
    # left; the right edge is set by a 0 between 1s
    expected = (UI - 2 * eaten(60 * PS, 0.030)) / UI
    assert figures["eye_width_a_ui"] == pytest.approx(expected, abs=2e-3)
    assert figures["eye_width_ui"] == pytest.approx(expected, abs=2e-3)
    assert figures["eye_centre_ps"] == pytest.approx(0.0, abs=0.3)

    # states swapped: a wider, off-centre eye
    swapped = lane.Plan(summer_delay=1.05e-9, thresholds={0: THRESHOLDS[1], 1: THRESHOLDS[0]})
    other = lane.eye_figures(swapped, wave, VDD)
    # (a 0 after a 1 then needs -10 mV on the left, a 0 between 1s -30 mV
    # on the right)
    assert other["eye_width_ui"] > figures["eye_width_ui"] + 0.05
    shift = (eaten(60 * PS, 0.030) - eaten(60 * PS, 0.010)) / 2
    assert other["eye_centre_ps"] == pytest.approx(-shift / PS, abs=0.3)


def test_eye_takes_the_narrower_slice_and_the_centres():
    plan = lane.Plan(summer_delay=1.05e-9, thresholds=THRESHOLDS)
    wave = eye_wave(plan, 5 * PS, -4 * PS, 60 * PS, 40 * PS)
    figures = lane.eye_figures(plan, wave, VDD)
    narrow = (UI - 2 * eaten(60 * PS, 0.030)) / UI
    wide = (UI - 2 * eaten(40 * PS, 0.030)) / UI
    assert figures["eye_width_a_ui"] == pytest.approx(narrow, abs=2e-3)
    assert figures["eye_width_b_ui"] == pytest.approx(wide, abs=2e-3)
    assert figures["eye_width_ui"] == pytest.approx(narrow, abs=2e-3)
    # a late clock sees the eye before it
    assert figures["eye_centre_a_ps"] == pytest.approx(-5.0, abs=0.3)
    assert figures["eye_centre_b_ps"] == pytest.approx(4.0, abs=0.3)
    assert figures["eye_centre_ps"] == pytest.approx(-0.5, abs=0.3)

    swapped = eye_wave(plan, -4 * PS, 5 * PS, 40 * PS, 60 * PS)
    figures = lane.eye_figures(plan, swapped, VDD)
    assert figures["eye_width_ui"] == pytest.approx(narrow, abs=2e-3)
    assert figures["eye_centre_a_ps"] == pytest.approx(4.0, abs=0.3)


def test_eye_width_is_clipped_at_half_a_ui_but_its_centre_is_not():
    plan = lane.Plan(summer_delay=1.05e-9, thresholds=THRESHOLDS)
    wave = eye_wave(plan, 20 * PS, 20 * PS, 60 * PS, 60 * PS)
    figures = lane.eye_figures(plan, wave, VDD)
    assert figures["eye_width_ui"] == pytest.approx((UI - 20 * PS - eaten(60 * PS, 0.030)) / UI,
                                                    abs=2e-3)
    assert figures["eye_centre_ps"] == pytest.approx(-20.0, abs=0.3)


def test_eye_closed_at_the_edge_reports_the_open_window_centre():
    plan = lane.Plan(summer_delay=1.05e-9, thresholds=THRESHOLDS)
    skew = 0.45 * UI
    wave = eye_wave(plan, skew, skew, 60 * PS, 60 * PS)
    figures = lane.eye_figures(plan, wave, VDD)
    assert figures["eye_width_ui"] == 0.0
    assert figures["eye_centre_a_ps"] == pytest.approx(-skew / PS, abs=0.5)


def test_eye_without_thresholds_fails():
    plan = lane.Plan(summer_delay=1.05e-9)
    with pytest.raises(ValueError):
        lane.eye_figures(plan, eye_wave(plan, 0, 0, 60 * PS, 60 * PS), VDD)
    plan.thresholds = {0: THRESHOLDS[0]}
    with pytest.raises(ValueError):
        lane.eye_figures(plan, eye_wave(plan, 0, 0, 60 * PS, 60 * PS), VDD)


def test_centre_offset_is_the_worse_slice_in_either_order():
    assert lane.centre_offset(3.0, 9.0, 5.0) == pytest.approx(4.0)
    assert lane.centre_offset(9.0, 3.0, 5.0) == pytest.approx(4.0)
    assert lane.centre_offset(-3.0, 9.0, 5.0) == pytest.approx(8.0)
    assert lane.centre_offset(9.0, -3.0, 5.0) == pytest.approx(8.0)
    # the mean of the two centres would read 1 ps here
    assert lane.centre_offset(1.0, 11.0, 5.0) == pytest.approx(6.0)


@pytest.mark.parametrize("centres", [(numpy.nan, 4.0), (4.0, numpy.nan), (None, 4.0)])
def test_centre_offset_of_a_closed_slice_fails(centres):
    with pytest.raises(ValueError):
        lane.centre_offset(centres[0], centres[1], 5.0)


# ----------------------------------------------------------------------------
# Clock spacing and drift
# ----------------------------------------------------------------------------
def pulses(t, rises, ramp=10 * PS):
    """A clock from its rising edges, each high for one UI."""
    times, levels = [], []
    for rise in rises:
        times += [rise - ramp / 2, rise + UI - ramp / 2]
        levels += [VDD, 0.0]
    return steps(t, times, levels, 0.0, ramp)


def clock_wave(plan, late, drift, boundary=20 * PS):
    """clk_a on the even bits from 8 periods ahead of bit 0, moving late by
    drift from bit 0 on, clk_b late of the midpoint by late(k) after the
    k-th clk_a edge of the burst, and the pad's bits from the DRAM grid."""
    t = numpy.arange(0, 19e-9, 0.5 * PS)
    centre = plan.t_bit0 + plan.summer_delay
    k = numpy.arange(-8, 72)
    clk_a = centre + k * TCK + numpy.where(k > 0, drift * (1 - numpy.exp(-k / 10)), 0.0)
    clk_b = (clk_a[:-1] + clk_a[1:]) / 2 + late(k[:-1])
    sent = numpy.asarray(plan.read_bits)
    times, levels, level = [], [], 0.0
    for n, bit in enumerate(sent):
        if 0.25 * bit != level:
            times.append(plan.t_bit0 + plan.flight + n * UI + boundary - 10 * PS)
            levels.append(0.25 * bit)
            level = 0.25 * bit
    return {"time": t, "v(xip.clk_a)": pulses(t, clk_a), "v(xip.clk_b)": pulses(t, clk_b),
            "v(dq)": steps(t, times, levels, 0.0, 20 * PS)}


def settling(k):
    return numpy.where(k >= 0, 12 * PS * numpy.exp(-numpy.maximum(k, 0) / 15), 20 * PS)


def test_clock_figures_of_a_settling_pair():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    figures = lane.clock_figures(plan, clock_wave(plan, settling, 4 * PS), VDD)
    # bit 0's clk_b edge is the first in the window; 20 ps before it is not
    assert figures["clock_spacing_error_ps"] == pytest.approx(12.0, abs=0.02)
    assert figures["clock_spacing_signed_ps"] == pytest.approx(12.0, abs=0.02)
    assert figures["clock_spacing_last_ps"] == pytest.approx(12 * numpy.exp(-63 / 15), abs=0.02)
    assert figures["clock_b_edges"] == 64 and figures["clock_a_edges"] == 64
    assert figures["clock_drift_ps"] == pytest.approx(4 * (1 - numpy.exp(-6.3)), abs=0.02)
    assert figures["clock_phase_last_ps"] - figures["clock_phase_first_ps"] == \
        pytest.approx(4 * (1 - numpy.exp(-6.3)), abs=0.02)
    # Vref sits at 43% of the pad's 20 ps ramps, so rising and falling
    # crossings lie 2.8 ps apart
    assert figures["pad_boundary_spread_ps"] == pytest.approx(0.14 * 20, abs=0.02)


def test_clock_figures_double_with_the_errors():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    one = lane.clock_figures(plan, clock_wave(plan, lambda k: 0 * k + 1.5 * PS, 1 * PS), VDD)
    two = lane.clock_figures(plan, clock_wave(plan, lambda k: 0 * k + 3 * PS, 2 * PS), VDD)
    assert one["clock_spacing_error_ps"] == pytest.approx(1.5, abs=0.02)
    assert two["clock_spacing_error_ps"] == pytest.approx(3.0, abs=0.02)
    assert two["clock_drift_ps"] == pytest.approx(2 * one["clock_drift_ps"], abs=0.02)


def test_an_early_clk_b_reads_negative_and_swapped_clocks_flip_the_sign():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    early = lane.clock_figures(plan, clock_wave(plan, lambda k: 0 * k - 3 * PS, 0.0), VDD)
    assert early["clock_spacing_signed_ps"] == pytest.approx(-3.0, abs=0.02)
    assert early["clock_spacing_error_ps"] == pytest.approx(3.0, abs=0.02)
    wave = clock_wave(plan, lambda k: 0 * k + 3 * PS, 0.0)
    wave["v(xip.clk_a)"], wave["v(xip.clk_b)"] = wave["v(xip.clk_b)"], wave["v(xip.clk_a)"]
    swapped = lane.clock_figures(plan, wave, VDD)
    assert swapped["clock_spacing_signed_ps"] == pytest.approx(-3.0, abs=0.02)


def test_clock_figures_without_the_pad_or_a_clock_fail():
    plan = lane.Plan(summer_delay=1.05e-9, flight=0.9e-9, vref_code=43)
    for name in ("v(dq)", "v(xip.clk_b)"):
        wave = clock_wave(plan, settling, 0.0)
        del wave[name]
        with pytest.raises(KeyError):
            lane.clock_figures(plan, wave, VDD)
    wave = clock_wave(plan, settling, 0.0)
    wave["v(dq)"] = 0 * wave["time"]
    with pytest.raises(ValueError):
        lane.clock_figures(plan, wave, VDD)


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------
CURRENTS = {"vdd_rx": 1.0e-3, "vdd_des": 0.5e-3, "vdd_clk": 0.2e-3, "vdd_strobe": 0.8e-3}


def energy_wave(currents):
    t = numpy.arange(0, 20e-9, 1 * PS)
    return {"time": t, **{"i(v%s)" % s: numpy.full_like(t, -i) for s, i in currents.items()}}


def test_energy_per_bit_of_constant_currents():
    plan = lane.Plan()
    per_bit, parts = lane.energy_figure(plan, energy_wave(CURRENTS), VDD, 2e-9)
    # the bit's own supplies whole, the byte's shared strobe path one eighth
    weighted = 1.0e-3 + 0.5e-3 + 0.2e-3 + 0.8e-3 / 8
    assert per_bit == pytest.approx(VDD * weighted * UI * 1e12, rel=1e-6)
    assert parts["vdd_strobe"] == pytest.approx(VDD * 0.8e-3 * 128 * UI, rel=1e-6)


def test_energy_of_a_sign_flipped_supply_fails():
    flipped = dict(CURRENTS, vdd_rx=-1.0e-3)
    with pytest.raises(ValueError):
        lane.energy_figure(lane.Plan(), energy_wave(flipped), VDD, 2e-9)
    missing = energy_wave(CURRENTS)
    del missing["i(vvdd_clk)"]
    with pytest.raises(KeyError):
        lane.energy_figure(lane.Plan(), missing, VDD, 2e-9)


# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
WRITE_RAMP = 40 * PS
HIGH = 0.2


def write_wave(plan, levels=None, stop=None):
    """odt_en, rd_gate, and the write burst at both pads, 0 to HIGH, the
    AP pad's bits starting at t_write_pad."""
    stop = plan.t_end if stop is None else stop
    t = numpy.arange(0, stop, 0.5 * PS)
    sent = numpy.asarray(plan.write_bits, dtype=float)
    levels = HIGH * sent if levels is None else levels
    padded = numpy.concatenate([[0.0], levels, [0.0]])
    ap = trapezoid(t, plan.t_write_pad - UI, padded, WRITE_RAMP)
    ramp = 30 * PS
    return {"time": t, "v(dq)": ap,
            "v(dram_dq)": trapezoid(t, plan.t_write_pad + plan.flight - UI, padded, WRITE_RAMP),
            "v(odt_en)": steps(t, [plan.t_odt_off - ramp / 2], [0.0], VDD, ramp),
            "v(rd_gate)": steps(t, [plan.t_gate_open - ramp / 2, plan.t_gate_close - ramp / 2],
                                [VDD, 0.0], 0.0, ramp)}


def crossing(level):
    """Where an edge of the write waveform crosses level, from its boundary."""
    return (level / HIGH - 0.5) * WRITE_RAMP


def test_write_figures_of_a_clean_burst():
    plan = lane.Plan(flight=0.9e-9)
    figures = lane.write_figures(plan, write_wave(plan), VDD, VDDQ)
    assert figures["write_errors"] == 0
    assert figures["write_bits"] == 32
    lost = crossing(VDDQ / 4)
    assert figures["write_eye_width_ui"] == pytest.approx((UI - 2 * lost) / UI, abs=2e-3)
    assert figures["write_eye_height_mv"] == pytest.approx(HIGH * 1e3, abs=0.1)
    assert figures["write_eye_margin_mv"] == pytest.approx((HIGH - VDDQ / 4) * 1e3, abs=0.1)
    assert figures["write_margin_one_mv"] == pytest.approx((HIGH - VDDQ / 4) * 1e3, abs=0.1)
    assert figures["write_margin_zero_mv"] == pytest.approx(VDDQ / 4 * 1e3, abs=0.1)
    assert figures["write_turnaround_ps"] == pytest.approx((lane.WRITE_GAP + lost) / PS, abs=0.2)
    assert figures["odt_after_gate_ps"] == pytest.approx(UI / PS, abs=0.2)


def test_a_one_just_past_the_reference_shows_in_the_margin():
    plan = lane.Plan(flight=0.9e-9)
    levels = HIGH * numpy.asarray(plan.write_bits, dtype=float)
    levels[20] = VDDQ / 4 + 1e-3
    assert plan.write_bits[19] == 1 and plan.write_bits[20] == 1
    figures = lane.write_figures(plan, write_wave(plan, levels), VDD, VDDQ)
    assert figures["write_errors"] == 0
    assert figures["write_eye_margin_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["write_margin_one_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["write_margin_zero_mv"] == pytest.approx(VDDQ / 4 * 1e3, abs=0.1)
    assert figures["write_eye_height_mv"] == pytest.approx(VDDQ / 4 * 1e3 + 1.0, abs=0.1)


def test_a_zero_just_below_the_reference_sets_the_margin_on_its_side():
    plan = lane.Plan(flight=0.9e-9)
    levels = HIGH * numpy.asarray(plan.write_bits, dtype=float)
    zero = int(numpy.nonzero(levels == 0)[0][3])
    levels[zero] = VDDQ / 4 - 2e-3
    figures = lane.write_figures(plan, write_wave(plan, levels), VDD, VDDQ)
    assert figures["write_errors"] == 0
    assert figures["write_margin_zero_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["write_margin_one_mv"] == pytest.approx((HIGH - VDDQ / 4) * 1e3, abs=0.1)
    assert figures["write_eye_margin_mv"] == pytest.approx(2.0, abs=0.05)


def test_write_figures_count_a_wrong_bit():
    plan = lane.Plan(flight=0.9e-9)
    levels = HIGH * numpy.asarray(plan.write_bits, dtype=float)
    levels[20] = HIGH - levels[20]
    figures = lane.write_figures(plan, write_wave(plan, levels), VDD, VDDQ)
    assert figures["write_errors"] == 1
    assert figures["write_eye_width_ui"] == 0.0


def test_write_bits_are_those_the_waveform_reaches():
    plan = lane.Plan(flight=0.9e-9)
    anchor = plan.t_write_pad + plan.flight + crossing(VDDQ / 4)
    wave = write_wave(plan, stop=anchor + 20.7 * UI)
    figures = lane.write_figures(plan, wave, VDD, VDDQ)
    assert figures["write_bits"] == 20
    assert figures["write_errors"] == 32 - 20


def test_write_figures_without_a_write_fail():
    plan = lane.Plan(flight=0.9e-9)
    wave = write_wave(plan, levels=numpy.zeros(32))
    with pytest.raises(ValueError):
        lane.write_figures(plan, wave, VDD, VDDQ)

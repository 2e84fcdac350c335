# ----------------------------------------------------------------------------
# test_lane_strobe.py: lane read checks with a stopped or missing strobe
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy
import pytest

from bench_module import load
from samphire import lane, spice
from samphire.measure import clocks

PS = 1e-12
NS = 1e-9
VDD = 0.7
VDDQ = 0.5
CODES = {"strobe_code": 63, "vref_code": 44, "tap_code": 12}
DRIVE = {"odt": 16, "pu": 16, "pd": 15, "odt_ohms": 39.5, "pu_ohms": 40.2, "pd_ohms": 41.1}

bench = load("lane")


@pytest.fixture(scope="module")
def ctx():
    return spice.Context("lane_netlist", "tt", cells=lane.LEAF_CELLS)


def plan_for(state):
    return lane.strobe_check_plan(CODES, 0.3, DRIVE, state)


def source_lines(text):
    return {line.split()[0]: line for line in text.splitlines()
            if line.split() and line.split()[0].startswith(("vdram_", "rdram_", "cdram_", "xch_",
                                                             "vodt_en"))}


def pwl_points(line):
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def pulse(t, rises, width, vdd=VDD):
    """A clock of pulses width long from each rise, with 10 ps edges."""
    v = numpy.zeros_like(t)
    for rise in rises:
        v += numpy.interp(t, [rise - 5 * PS, rise + 5 * PS, rise + width - 5 * PS,
                              rise + width + 5 * PS], [0, vdd, vdd, 0], left=0, right=0)
    return v


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def test_a_stopped_strobe_holds_the_static_preamble(ctx):
    plan = plan_for("stopped")
    lines = source_lines(lane.deck_text(ctx, plan, lane.check_stop(plan), lane.nodes()))
    assert lines["vdram_dqs_t"].split()[3:] == ["0"]
    assert lines["vdram_dqs_c"].split()[3:] == ["0.5"]
    for pin in ("dqs_t", "dqs_c"):
        assert lines["rdram_%s" % pin].split()[3] == "40"
        assert lines["xch_%s" % pin].split()[2] == pin


def test_a_missing_strobe_leaves_the_pads_to_the_odt(ctx):
    plan = plan_for("missing")
    text = lane.deck_text(ctx, plan, lane.check_stop(plan), lane.nodes())
    lines = source_lines(text)
    for pin in ("dqs_t", "dqs_c"):
        assert "vdram_%s" % pin not in lines and "rdram_%s" % pin not in lines
        assert "dram_src_%s" % pin not in text
        assert lines["xch_%s" % pin].split()[1:3] == ["dram_%s" % pin, pin]
    assert pwl_points(lines["vodt_en"]) == [(0.0, VDD)]
    assert plan.odt_code == DRIVE["odt"] > 0
    assert "vdram_dq" in lines and "rdram_dq" in lines


def test_the_read_check_keeps_the_lanes_read_controls():
    board = lane.Plan(flight=plan_for("stopped").flight)
    for state in ("stopped", "missing"):
        plan = plan_for(state)
        assert not plan.write and plan.read_bits == [0] * lane.CHECK_BITS
        assert plan.t_gate_open == pytest.approx(board.t_gate_open)
        assert plan.release == pytest.approx(board.release)
        assert plan.t_gate_close - plan.t_gate_open == pytest.approx(
            (2 + lane.TOGGLE_PREAMBLE + lane.CHECK_BITS // 2 + lane.POSTAMBLE + 1) * lane.TCK)
        assert plan.t_read_end - plan.t_gate_close == pytest.approx(lane.WORD / 2)
        assert lane.check_stop(plan) == pytest.approx(plan.t_read_end + lane.WORD)
        assert lane.check_stop(plan) < 8 * NS


def test_the_board_lane_still_toggles_and_turns_the_odt_off(ctx):
    plan = lane.Plan(strobe_code=63, vref_code=44, tap_code=12, flight=0.9e-9)
    assert plan.strobe_state == "toggling"
    lines = source_lines(lane.deck_text(ctx, plan, plan.t_end, lane.nodes()))
    assert len(pwl_points(lines["vdram_dqs_t"])) > 100
    assert pwl_points(lines["vodt_en"])[-1][1] == 0


def test_a_garbled_strobe_state_fails():
    for state in ("parked", "Stopped", "", None):
        with pytest.raises(ValueError):
            lane.dram(lane.Plan(strobe_state=state), VDDQ)
    for state in ("toggling", "parked", None):
        with pytest.raises(ValueError):
            lane.strobe_check_plan(CODES, 0.3, DRIVE, state)
    with pytest.raises(ValueError):
        lane.strobe_check_plan(dict(CODES, tap_code=32), 0.3, DRIVE, "stopped")


class Stop(Exception):
    pass


@pytest.mark.parametrize("state", ["stopped", "missing"])
def test_the_option_reaches_the_deck(monkeypatch, state):
    seen = []

    def simulate(ctx, plan, name, tstop, names=None):
        seen.append((plan, lane.deck_text(ctx, plan, tstop, names), names))
        raise Stop

    # the bench's own run folder may be in use by a real run
    context = spice.Context
    monkeypatch.setattr(bench.spice, "Context",
                        lambda name, corner, cells: context("lane_netlist", corner, cells))
    monkeypatch.setattr(lane, "simulate", simulate)
    monkeypatch.setattr(lane, "termination_codes", lambda ctx: dict(DRIVE))
    monkeypatch.setattr(lane.strobe, "slave_bias", lambda ctx: (0.31, 52e-12))
    with pytest.raises(Stop):
        bench.main(["--strobe", state, "--corner", "tt"])
    plan, text, names = seen[0]
    assert set(lane.CHECK_PROBES) <= set(names)
    assert plan.strobe_state == state and plan.vbias == 0.31
    assert (plan.strobe_code, plan.vref_code, plan.tap_code) == (63, 44, 12)
    assert set(lane.CHECK_CLOCKS.values()) <= set(names)
    lines = source_lines(text)
    if state == "stopped":
        assert "pwl" not in lines["vdram_dqs_t"] and "pwl" not in lines["vdram_dqs_c"]
    else:
        assert "vdram_dqs_t" not in lines and "vdram_dqs_c" not in lines


# ----------------------------------------------------------------------------
# Edge counts
# ----------------------------------------------------------------------------
def test_edge_counts_of_a_known_clock():
    t = numpy.arange(0, 2 * NS, 1 * PS)
    v = pulse(t, [200 * PS, 700 * PS, 1200 * PS], 200 * PS)
    assert clocks.edge_counts(t, v, VDD / 2) == (3, 3)
    assert clocks.edge_counts(t, v, VDD / 2, 0.0, 1 * NS) == (2, 2)
    assert clocks.edge_counts(t, v, VDD / 2, 250 * PS, 1 * NS) == (1, 2)
    assert clocks.edge_counts(t, numpy.full_like(t, 0.3), VDD / 2) == (0, 0)


def test_edge_counts_keep_the_direction():
    t = numpy.arange(0, 2 * NS, 1 * PS)
    v = pulse(t, [200 * PS, 700 * PS, 1200 * PS], 200 * PS)
    v[t > 1300 * PS] = VDD
    assert clocks.edge_counts(t, v, VDD / 2) == (3, 2)
    assert clocks.edge_counts(t, VDD - v, VDD / 2) == (2, 3)


def test_a_glitch_short_of_the_threshold_is_no_edge():
    t = numpy.arange(0, 1 * NS, 1 * PS)
    v = 0.9 * pulse(t, [300 * PS], 100 * PS, VDD / 2)
    assert clocks.edge_counts(t, v, VDD / 2) == (0, 0)
    assert clocks.edge_counts(t, v * 1.2, VDD / 2) == (1, 1)


def test_edge_counts_of_a_garbled_waveform_fail():
    t = numpy.arange(0, 1 * NS, 1 * PS)
    v = pulse(t, [300 * PS], 100 * PS)
    bad = v.copy()
    bad[10] = numpy.nan
    for args in ((t, bad, VDD / 2), (t, v[:-1], VDD / 2), (t, None, VDD / 2),
                 (None, v, VDD / 2), (t[::-1], v, VDD / 2), (t, v, "half"),
                 (t[:1], v[:1], VDD / 2)):
        with pytest.raises(ValueError):
            clocks.edge_counts(*args)
    with pytest.raises(ValueError):
        clocks.edge_counts(t, v, VDD / 2, 500 * PS, 400 * PS)


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------
def check_wave(rd_clk_rises=(), clk_b_rises=()):
    t = numpy.arange(0, 7 * NS, 1 * PS)
    step = lambda times, levels: numpy.interp(t, times, levels)      # noqa: E731
    return {"time": t,
            "v(rd_clk)": pulse(t, rd_clk_rises, 400 * PS),
            "v(xip.clk_a)": numpy.full_like(t, 0.002),
            "v(xip.clk_b)": pulse(t, clk_b_rises, 50 * PS),
            "v(rd_gate)": step([0, 0.53 * NS, 0.56 * NS, 5.74 * NS, 5.77 * NS, 7 * NS],
                               [0, 0, VDD, VDD, 0, 0]),
            "v(rx_rst)": step([0, 0.74 * NS, 0.77 * NS, 6.16 * NS, 6.19 * NS, 7 * NS],
                              [VDD, VDD, 0, 0, VDD, VDD])}


def test_a_quiet_run_counts_no_edge():
    figures = lane.strobe_check_figures(check_wave(), VDD)
    assert figures["edges"] == 0
    assert figures["clk_a_highest_mv"] == pytest.approx(2.0)
    assert figures["span_ns"] == pytest.approx(7.0, abs=0.01)
    assert figures["rd_gate_from_ns"] == pytest.approx(0.545, abs=1e-3)
    assert figures["rd_gate_to_ns"] == pytest.approx(5.755, abs=1e-3)
    assert figures["rx_rst_from_ns"] == pytest.approx(0.755, abs=1e-3)
    assert figures["rx_rst_to_ns"] == pytest.approx(6.175, abs=1e-3)


def test_edges_are_counted_on_their_own_clock():
    figures = lane.strobe_check_figures(check_wave([1 * NS, 3 * NS], [4 * NS]), VDD)
    assert (figures["rd_clk_rising_edges"], figures["rd_clk_falling_edges"]) == (2, 2)
    assert (figures["clk_b_rising_edges"], figures["clk_b_falling_edges"]) == (1, 1)
    assert (figures["clk_a_rising_edges"], figures["clk_a_falling_edges"]) == (0, 0)
    assert figures["edges"] == 6
    swapped = lane.strobe_check_figures(check_wave([4 * NS], [1 * NS, 3 * NS]), VDD)
    assert swapped["rd_clk_rising_edges"] == 1 and swapped["clk_b_rising_edges"] == 2


def test_the_edges_are_listed_in_time_order():
    edges = lane.clock_edges(check_wave([3 * NS], [1 * NS]), VDD)
    assert [(clock, kind) for _, clock, kind in edges] == [
        ("clk_b", "rising"), ("clk_b", "falling"), ("rd_clk", "rising"), ("rd_clk", "falling")]
    assert [time for time, _, _ in edges] == pytest.approx(
        [1 * NS, 1.05 * NS, 3 * NS, 3.4 * NS], abs=0.1 * PS)
    assert lane.clock_edges(check_wave(), VDD) == []


def test_a_run_without_its_controls_or_clocks_fails():
    wave = check_wave()
    wave["v(rd_gate)"] = numpy.where(wave["time"] > 0.55 * NS, VDD, 0.0)
    with pytest.raises(ValueError):
        lane.strobe_check_figures(wave, VDD)
    wave = check_wave()
    wave["v(rx_rst)"] = numpy.full_like(wave["time"], VDD)
    with pytest.raises(ValueError):
        lane.strobe_check_figures(wave, VDD)
    for name in ("v(rd_clk)", "v(rx_rst)", "time"):
        wave = check_wave()
        del wave[name]
        with pytest.raises(ValueError):
            lane.strobe_check_figures(wave, VDD)


def test_a_control_window_in_either_sense():
    t = numpy.arange(0, 1 * NS, 1 * PS)
    high = pulse(t, [300 * PS], 400 * PS)
    assert lane.control_window(t, high, VDD, True, "rd_gate") == \
        pytest.approx((300 * PS, 700 * PS), abs=0.1 * PS)
    assert lane.control_window(t, VDD - high, VDD, False, "rx_rst") == \
        pytest.approx((300 * PS, 700 * PS), abs=0.1 * PS)
    with pytest.raises(ValueError):
        lane.control_window(t, VDD - high, VDD, True, "rd_gate")


# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("argv", [
    ["--strobe", "parked"],
    ["--strobe"],
    ["--strobe", "stopped", "stopped"],
    ["--strobe", "stopped", "--model"],
    ["--strobe", "stopped", "--plots", "doc/plots"],
    ["--codes", "63,44,12"],
    ["--strobe", "stopped", "--codes", "63,44"],
    ["--strobe", "stopped", "--codes", "63,44,x"],
    ["--strobe", "stopped", "--codes", "300,44,12"],
    ["--strobe", "stopped", "--codes", "63,-44,12"],
    ["--strobe", "missing", "--corner", "ff_hot_low"]])
def test_a_garbled_option_fails(argv):
    with pytest.raises(SystemExit):
        bench.main(argv)


def test_codes_from_the_command_line_or_the_printed_run():
    assert bench.parse_codes("201, 45,7") == {"strobe_code": 201, "vref_code": 45,
                                              "tap_code": 7}
    assert bench.printed_codes("tt") == CODES
    assert bench.printed_codes("ss_hot") != bench.printed_codes("ff_cold")
    for text in ("", "63,44,12,1", "63;44;12", "6.3,44,12", None):
        with pytest.raises(ValueError):
            bench.parse_codes(text)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
def case_figures(**changes):
    figures = {"span_ns": 7.0049, "tran_step_ps": 3.0, "tran_cpu_s": 61.4}
    for clock in lane.CHECK_CLOCKS:
        figures.update({"%s_rising_edges" % clock: 0, "%s_falling_edges" % clock: 0,
                        "%s_lowest_mv" % clock: -0.42, "%s_highest_mv" % clock: 1.27})
    figures.update({"rd_gate_from_ns": 0.546, "rd_gate_to_ns": 5.755,
                    "rx_rst_from_ns": 0.755, "rx_rst_to_ns": 6.172})
    figures.update(changes)
    return figures


def listed(figures):
    """Edges at 1 ns steps, as many of each kind as the figures count."""
    edges = []
    for clock in lane.CHECK_CLOCKS:
        for kind in ("rising", "falling"):
            count = figures.get("%s_%s_edges" % (clock, kind))
            if isinstance(count, int) and not isinstance(count, bool) and count > 0:
                edges += [(clock, kind)] * count
    return [((k + 1) * NS, clock, kind) for k, (clock, kind) in enumerate(edges)]


def cases(stopped=None, missing=None):
    stopped = stopped or case_figures()
    missing = missing or case_figures(span_ns=7.1)
    return {"stopped": {"figures": stopped, "edges": listed(stopped),
                        "operating_point": "source stepping"},
            "missing": {"figures": missing, "edges": listed(missing),
                        "operating_point": "source stepping"}}


SETUP = dict(CODES, vbias_v=0.3312, odt_code=16, odt_ohm=39.54, cpu_s=140.2)
COMMAND = ("python3 benches/lane.py --strobe stopped missing --corner tt "
           "--record doc/lane_strobe_tt.rst")
FROM = "the board lane at tt in the clean-clone sign-off run at 20453b9"


def record(given=None, setup=SETUP, commit="abc1234", target="stopped_strobe"):
    return bench.strobe_record_text(cases() if given is None else given, dict(setup), "tt",
                                    "board", COMMAND, commit, FROM, target)


def table_row(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_a_quiet_pair_of_runs_is_recorded_as_met():
    text = record()
    assert text.startswith(".. Generated by `make stopped_strobe CORNER=tt` (%s) on commit "
                           "abc1234. Do not edit.\n" % COMMAND)
    assert "schematic (transistor netlists with the 0.15 fF wire loads, no layout)" in \
        " ".join(text.split())
    assert "The expectation is 0 edges on every clock in both cases." in " ".join(text.split())
    assert table_row(text, "rd_clk against 0 edges").split()[4:11] == \
        ["met,", "0", "edges", "met,", "0", "edges", "design"]
    assert table_row(text, "clk_a and clk_b against 0 edges").split()[6:12] == \
        ["met,", "0", "edges", "met,", "0", "edges"]
    assert table_row(text, "edges").split()[1:3] == ["none", "none"]
    assert table_row(text, "span_ns").split()[1:3] == ["7.005", "7.100"]
    assert table_row(text, "rd_clk_rising_edges").split()[3:9] == \
        ["0", "/", "0", "0", "/", "0"]
    flat = " ".join(text.split())
    assert "The stopped case made no rd_clk edge, as design review R3 asks, and no edge on " \
        "clk_a or clk_b." in flat
    assert "strobe, Vref and tap codes are 63 / 44 / 12" in " ".join(text.split())
    assert "140 CPU seconds" in " ".join(text.split())


def test_a_miss_is_printed_as_a_miss():
    stopped = case_figures(rd_clk_rising_edges=3, rd_clk_falling_edges=2)
    missing = case_figures(clk_b_rising_edges=1)
    text = record(cases(stopped, missing))
    rd_clk = table_row(text, "rd_clk against 0 edges")
    sampling = table_row(text, "clk_a and clk_b against 0 edges")
    assert rd_clk.index("miss, 5 edges against 0") < rd_clk.index("met, 0 edges")
    assert sampling.index("met, 0 edges") < sampling.index("miss, 0 clk_a and 1 clk_b")
    assert "3 / 2" in table_row(text, "rd_clk_rising_edges")
    assert "rd_clk rising at 1.000, rd_clk rising at 2.000" in table_row(text, "edges")
    assert "clk_b rising at 1.000" in table_row(text, "edges")
    assert "1 more" in table_row(text, "edges")
    flat = " ".join(text.split())
    assert "The stopped case made 5 rd_clk edges against 0, a miss of design review R3, " \
        "and no edge on clk_a or clk_b." in flat
    assert "The missing case made no rd_clk edge, as design review R3 asks, and 0 clk_a " \
        "edges and 1 clk_b edge against 0, a miss" in flat
    swapped = " ".join(record(cases(missing, stopped)).split())
    assert "The stopped case made no rd_clk edge" in swapped
    assert "The missing case made 5 rd_clk edges" in swapped


def test_a_failed_run_is_recorded_as_failed():
    given = cases()
    given["missing"] = {"error": "lane_strobe: transient stopped at 3.1e-09 s of 7e-09 s"}
    text = record(given)
    assert "failed (lane_strobe: transient stopped at" in " ".join(text.split())
    assert "none (run failed)" in table_row(text, "span_ns")
    assert "The missing case failed" in " ".join(text.split())
    assert "The stopped case made no rd_clk edge" in " ".join(text.split())
    assert table_row(text, "edges").split()[2:5] == ["none", "(run", "failed)"]


@pytest.mark.parametrize("key", sorted(case_figures()))
def test_a_missing_figure_is_refused(key):
    figures = case_figures()
    del figures[key]
    with pytest.raises(ValueError):
        record(cases(missing=figures))


@pytest.mark.parametrize("key", sorted(SETUP))
def test_a_missing_setting_is_refused(key):
    setup = dict(SETUP)
    del setup[key]
    with pytest.raises(ValueError):
        record(setup=setup)


@pytest.mark.parametrize("value", [True, -1, 1.5, None, "0", float("nan")])
def test_a_garbled_count_is_refused(value):
    with pytest.raises(ValueError):
        record(cases(case_figures(clk_a_falling_edges=value)))


def test_a_record_needs_a_commit_a_source_and_known_cases():
    with pytest.raises(ValueError):
        record(commit="")
    with pytest.raises(ValueError):
        bench.strobe_record_text(cases(), dict(SETUP), "tt", "board", COMMAND, "abc1234", "")
    with pytest.raises(ValueError):
        record({"parked": cases()["stopped"]})
    with pytest.raises(ValueError):
        record({})
    given = cases()
    del given["stopped"]["operating_point"]
    with pytest.raises(ValueError):
        record(given)


def test_edges_listed_must_agree_with_those_counted():
    given = cases(case_figures(clk_a_rising_edges=1))
    given["stopped"]["edges"] = []
    with pytest.raises(ValueError):
        record(given)
    given = cases()
    del given["missing"]["edges"]
    with pytest.raises(ValueError):
        record(given)


def test_the_record_names_the_run_by_commit_and_no_machine_path(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    path = tmp_path / "doc" / "lane_strobe_tt.rst"
    path.parent.mkdir()
    bench.write_strobe_record(path, cases(), dict(SETUP), "tt", "board",
                              "abc1234 + uncommitted changes")
    text = path.read_text()
    assert text.startswith(".. Generated by `make stopped_strobe CORNER=tt` (%s) on commit "
                           "abc1234 + uncommitted changes." % COMMAND)
    assert str(tmp_path) not in text
    bench.write_strobe_record(path, cases(), dict(SETUP), "tt", "board", "abc1234", "57,47,1")
    text = path.read_text()
    assert text.startswith(".. Generated by `python3 benches/lane.py --strobe stopped missing "
                           "--corner tt --codes 57,47,1 --record doc/lane_strobe_tt.rst`")
    assert "from the command line" in " ".join(text.split())


def test_a_failure_is_told_without_the_machines_paths():
    error = spice.SimulationError("%s: ngspice exit 1: Error: timestep too small"
                                  % (bench.ROOT / "build" / "run" / "strobe_missing.sp"))
    text = bench.run_failure(error)
    assert text == "build/run/strobe_missing.sp: ngspice exit 1: Error: timestep too small"
    assert str(Path(bench.ROOT)) not in text


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
@pytest.fixture
def quiet_bench(monkeypatch):
    monkeypatch.setattr(lane, "termination_codes", lambda ctx: dict(DRIVE))
    monkeypatch.setattr(lane.strobe, "slave_bias", lambda ctx: (0.31, 52e-12))


def test_a_failed_case_is_kept_with_its_reason(monkeypatch, quiet_bench):
    def run(ctx, codes, state, drive, vbias, channel_name):
        if state == "missing":
            raise spice.SimulationError("%s: transient stopped at 3e-09 s of 7e-09 s"
                                        % (bench.ROOT / "build" / "strobe_missing.sp"))
        figures = case_figures()
        return {"figures": figures, "edges": listed(figures), "operating_point": "source",
                "plan": None}

    monkeypatch.setattr(lane, "run_strobe_check", run)
    found, setup = bench.strobe_bench(None, ["stopped", "missing"], dict(CODES))
    assert found["missing"] == {"error": "build/strobe_missing.sp: transient stopped at "
                                         "3e-09 s of 7e-09 s"}
    assert found["stopped"]["figures"] == case_figures()
    assert setup["vbias_v"] == 0.31 and setup["odt_code"] == 16 and setup["cpu_s"] >= 0


@pytest.mark.parametrize("changes, status", [({}, None), ({"clk_a_rising_edges": 1}, 1),
                                             ({"rd_clk_falling_edges": 1}, 1)])
def test_the_bench_fails_on_a_miss_after_its_record(monkeypatch, tmp_path, changes, status):
    figures = case_figures(**changes)
    given = {"stopped": {"figures": figures, "edges": listed(figures),
                         "operating_point": "source stepping"}}
    monkeypatch.setattr(bench, "strobe_bench", lambda ctx, states, codes, name: (
        given, dict(SETUP)))

    class Args:
        strobe = ["stopped"]
        channel = "board"
        record = str(tmp_path / "lane_strobe_tt.rst")
        codes = None

    class Context:
        corner = "tt"

    if status is None:
        assert bench.strobe_main(Context(), Args(), dict(CODES), "abc1234") is None
    else:
        with pytest.raises(SystemExit) as stop:
            bench.strobe_main(Context(), Args(), dict(CODES), "abc1234")
        assert stop.value.code == status
    assert "on commit abc1234" in (tmp_path / "lane_strobe_tt.rst").read_text()

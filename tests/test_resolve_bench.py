# ----------------------------------------------------------------------------
# test_resolve_bench.py: resolve deck runner, clk_b lead and post measures
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy
import pytest

from samphire import spice

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("resolve_bench", ROOT / "benches" / "resolve.py")
resolve = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(resolve)

PS = 1e-12
VDD = 0.7
UI = 1 / 9.6e9
FIRST = 300 * PS
TSTOP = FIRST + 8 * UI
LEAD = 22 * PS
BAND = 0.01


# ----------------------------------------------------------------------------
# clk_b lead
# ----------------------------------------------------------------------------
def test_lead_table_of_the_deck():
    table = resolve.lead_table()
    assert {name: round(lead / PS, 6) for name, lead in table.items()} == \
        {"tt": 3, "ss_hot": 3, "ss_cold": 3, "ff_cold": 3}


ROWS = ("compose lead_supply values 0.700 0.665 0.665 0.735\n"
        "compose lead_temp   values 25    105   (-40) (-40)\n"
        "compose lead_ps     values 22    16    18    34\n")


@pytest.mark.parametrize("corner, base", [
    ("tt", "tt"), ("ff_cold", "ff_cold"), ("ss_hot+w2", "ss_hot"),
    ("ss_cold_high", "ss_cold"), ("ss_rc_low", "ss_hot"), ("ff_hot_low", "ff_cold")])
def test_lead_is_the_corners_own_or_its_nearest_locked_corners(corner, base):
    table = resolve.lead_table(ROWS)
    assert resolve.duty_cycle_error(corner, table) == table[base]
    assert resolve.duty_cycle_error(corner) == resolve.lead_table()[base]


def test_locked_leads_differ_so_a_wrong_pick_shows():
    table = resolve.lead_table(ROWS)
    values = list(table.values())
    assert resolve.duty_cycle_error("ss_cold_high", table) != \
        resolve.duty_cycle_error("ss_rc_low", table)
    assert len(set(values)) == len(values)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        resolve.duty_cycle_error("nokit_hot")


@pytest.mark.parametrize("text", [
    "",
    ROWS.replace("compose lead_ps     values 22    16    18    34\n", ""),
    ROWS.replace("18    34", "18"),
    ROWS.replace("0.735", "0.800"),
    ROWS.replace("(-40) (-40)", "(-40) 25"),
    ROWS.replace("22 ", "fast "),
])
def test_garbled_lead_table_fails(text):
    assert resolve.lead_table(ROWS)["ff_cold"] == 34 * PS
    with pytest.raises(ValueError):
        resolve.lead_table(text)


# ----------------------------------------------------------------------------
# Deck outside sign-off
# ----------------------------------------------------------------------------
def test_deck_takes_the_corners_models_and_cells():
    text = resolve.deck_text("ss_hot", Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("resolve bench")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "7nm_TT" not in text and "build/cells" not in text
    assert ".include %s" % (ROOT / "build" / "spice" / "dfe_pair.sp") in lines
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert ".param vdd=0.665" in lines and ".param rscale=1.2" in lines
    assert not any(line.startswith(".param lead=") for line in lines[-8:])


def test_deck_gives_a_crossed_corner_its_lead():
    text = resolve.deck_text("ss_cold_high", Path("h"), Path("c"))
    assert ".param lead=3e-12" in text.splitlines()
    assert ".param wscale=2" in resolve.deck_text("tt+w2", Path("h"), Path("c")).splitlines()


# ----------------------------------------------------------------------------
# Settling measures of a run
# ----------------------------------------------------------------------------
def edge_times(k):
    """clk_a and clk_b pin edges after clk_a edge k of the loop case."""
    clock_a = FIRST + 2 * k * UI - 20 * PS
    return clock_a, clock_a + UI - LEAD


def clock(t, rises):
    """0 to VDD pulses one UI long, with 10 ps ramps centred on rises."""
    v = numpy.zeros_like(t)
    for rise in rises:
        v = numpy.maximum(v, VDD * numpy.clip(numpy.minimum((t - rise) / (10 * PS) + 0.5,
                                                            (rise + UI - t) / (10 * PS) + 0.5),
                                              0, 1))
    return v


def step(t, start, before, after, ramp):
    return before + (after - before) * numpy.clip((t - start) / ramp, 0, 1)


def case_waves(code, qa_delay=(38 * PS, 28 * PS), tap_settled=(45 * PS, 40 * PS),
               entry=(-5 * PS, -5 * PS), kick=None):
    """One code's waveforms with known answers.

    After clk_a edges 1 and 2, qa switches qa_delay later, the tap current
    reaches its final value tap_settled later, and summer B's output
    enters its band entry after the clk_b edge, along a line that crosses
    the band edge exactly then. kick pushes the output out of its band for
    5 ps from that time after the clk_b edge.
    """
    t = numpy.arange(0, TSTOP + 1 * PS, 0.1 * PS)
    wave = {"time": t,
            "clk_a": clock(t, [edge_times(k)[0] for k in range(4)]),
            "clk_b": clock(t, [edge_times(k)[1] for k in range(4)])}
    (rise_a, rise_b), (fall_a, fall_b) = edge_times(1), edge_times(2)
    wave["qa"] = step(t, rise_a + qa_delay[0] - 5 * PS, 0, VDD, 10 * PS) - \
        step(t, fall_a + qa_delay[1] - 5 * PS, 0, VDD, 10 * PS)

    # tap current: 10% of its 2 mA step is reached 4/5 of the way up a line
    wave["tap_b"] = step(t, rise_a + tap_settled[0] - 36 * PS, -1e-3, 1e-3, 40 * PS) + \
        step(t, fall_a + tap_settled[1] - 36 * PS, 0, -2e-3, 40 * PS)

    vd = numpy.full_like(t, -0.05)
    for (clock_a, clock_b), offset, final in (((rise_a, rise_b), entry[0], 0.05),
                                              ((fall_a, fall_b), entry[1], -0.05)):
        start = clock_b + offset
        sign = 1 if final > 0 else -1
        line = final - sign * BAND * (1 - (t - start) / (10 * PS))
        inside = (t >= clock_a) & (t < clock_a + 1.4 * UI)
        vd[inside] = numpy.where(t[inside] < start - 40 * PS, final - sign * 5 * BAND,
                                 numpy.where(t[inside] < start + 10 * PS, line[inside], final))
        vd[inside] = numpy.clip(vd[inside], min(final - sign * 5 * BAND, final),
                                max(final - sign * 5 * BAND, final))
        if kick is not None:
            bump = (t >= clock_b + kick) & (t < clock_b + kick + 5 * PS)
            vd[bump] = final - sign * 2 * BAND
    wave["vd_b"] = vd
    return wave


def references():
    refs = {"ref_supply": VDD, "ref_ui": UI, "ref_first_edge": FIRST, "ref_tstop": TSTOP}
    for code in (16, 31):
        refs.update({"ref_tap_hi%d" % code: 1e-3, "ref_tap_lo%d" % code: -1e-3,
                     "ref_vd_hi%d" % code: 0.05, "ref_vd_lo%d" % code: -0.05,
                     "ref_band_hi%d" % code: BAND, "ref_band_lo%d" % code: BAND})
    return refs


def waves(**cases):
    return {code: case_waves(code, **cases.get("code%d" % code, {})) for code in (0, 16, 31)}


def test_known_resolve_and_slack():
    resolve_times, slack = resolve.loop_figures(waves(), references())
    assert resolve_times["code0_rise"] == pytest.approx(38 * PS, abs=0.05 * PS)
    assert resolve_times["code0_fall"] == pytest.approx(28 * PS, abs=0.05 * PS)
    assert resolve_times["code16_rise"] == pytest.approx(45 * PS, abs=0.05 * PS)
    assert resolve_times["code31_fall"] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert sorted(slack) == ["code16_fall", "code16_rise", "code31_fall", "code31_rise"]
    for value in slack.values():
        assert value == pytest.approx(2 * PS, abs=0.05 * PS)


def test_kickback_after_a_settled_sample_does_not_count():
    _, slack = resolve.loop_figures(waves(code16={"kick": 12 * PS}), references())
    assert slack["code16_rise"] == pytest.approx(2 * PS, abs=0.05 * PS)


def test_late_settling_is_measured_past_the_clk_b_edge():
    late = {"entry": (4.5 * PS, -5 * PS), "kick": 12 * PS}
    _, slack = resolve.loop_figures(waves(code31=late), references())
    assert slack["code31_rise"] == pytest.approx(-7.5 * PS, abs=0.05 * PS)
    assert slack["code31_rise"] < -3 * PS
    assert slack["code31_fall"] == pytest.approx(2 * PS, abs=0.05 * PS)


def test_a_slower_tap_sets_the_resolve_time():
    slow = {"tap_settled": (45 * PS, 61 * PS)}
    resolve_times, _ = resolve.loop_figures(waves(code16=slow), references())
    assert resolve_times["code16_fall"] == pytest.approx(61 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("worse", ["code16", "code31"])
def test_worst_slack_and_resolve_in_both_orders(worse, tmp_path):
    cases = {worse: {"entry": (9 * PS, -5 * PS), "tap_settled": (45 * PS, 70 * PS)}}
    write_run(tmp_path, waves(**cases))
    figures, _, _ = resolve.post(tmp_path)
    assert figures["loop_slack_ps"] == pytest.approx(-12, abs=0.05)
    assert figures["resolve_ps"] == pytest.approx(70, abs=0.05)


def test_settling_never_reached_fails():
    run = waves()
    run[16]["vd_b"] = numpy.full_like(run[16]["time"], 0.2)
    with pytest.raises(ValueError):
        resolve.loop_figures(run, references())


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------
LOG = ("gain_ratio = 1.046\n"
       "Total analysis time (seconds) = 10.5\n"
       "Total analysis time (seconds) = 0.05\n"
       "Total analysis time (seconds) = 4.3\n"
       "Total analysis time (seconds) = 9.8\n"
       "Total analysis time (seconds) = 4.4\n")


def write_run(folder, run_waves, log=LOG, refs=None):
    (folder / "run.log").write_text(log)
    refs = references() if refs is None else refs
    (folder / "loop_refs.txt").write_text("".join("%s = %.12e\n" % item for item in refs.items()))
    for code, wave in run_waves.items():
        names = ["time", "clk_a", "clk_b", "qa", "tap_b", "vd_b"]
        numpy.savetxt(folder / ("loop_%d.txt" % code), numpy.column_stack([wave[n] for n in names]),
                      header=" ".join(names), comments="")


def test_post_reads_a_run(tmp_path):
    write_run(tmp_path, waves())
    figures, _, slack = resolve.post(tmp_path)
    assert figures["gain_ratio"] == 1.046
    assert figures["loop_slack_ps"] == pytest.approx(2, abs=0.05)
    assert figures["resolve_ps"] == pytest.approx(45, abs=0.05)
    assert 29.05 <= figures["cpu_s"] < 29.05 + 5
    assert len(slack) == 4


@pytest.mark.parametrize("damage", ["no log", "no refs", "no code 31", "garbled waves",
                                    "short run", "missing reference", "error line",
                                    "no analysis time", "failed measure"])
def test_missing_or_garbled_run_fails(damage, tmp_path):
    run_waves, log, refs = waves(), LOG, references()
    if damage == "short run":
        run_waves[16] = {name: v[: len(v) // 2] for name, v in run_waves[16].items()}
    elif damage == "missing reference":
        del refs["ref_band_lo31"]
    elif damage == "error line":
        log += "Error: code 16: slicer A decided wrongly after clk_a edge 1\n"
    elif damage == "no analysis time":
        log = log.replace("Total analysis time (seconds) = 4.4\n", "")
    elif damage == "failed measure":
        log += " meas tran charge_code16 integ i(vdd) failed!\n"
    write_run(tmp_path, run_waves, log, refs)
    if damage == "no log":
        (tmp_path / "run.log").unlink()
    elif damage == "no refs":
        (tmp_path / "loop_refs.txt").unlink()
    elif damage == "no code 31":
        (tmp_path / "loop_31.txt").unlink()
    elif damage == "garbled waves":
        (tmp_path / "loop_0.txt").write_text("time clk_a clk_b\n0 0.1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        resolve.post(tmp_path)

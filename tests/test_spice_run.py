# ----------------------------------------------------------------------------
# test_spice_run.py: judging ngspice logs and operating-point paths
# ----------------------------------------------------------------------------

import pytest

from samphire import spice

HEAD = """
Note: No compatibility mode selected!


Circuit: samphire-dq lane at tt

Warning: Model issue on line 35 :
  .model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
"""

SOLUTION = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
dq                                 2.47749e-05
"""

END = """
No. of Data Rows : 22555
t_end = 2.255368e-08
Note: Simulation executed from .control section
"""

TSTOP = 2.255368e-08

SOURCE_AFTER_GMIN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
"""

OP_FAILED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small


Error: The operating point could not be simulated successfully.
    Any of the following steps may fail.!
"""

ABORTED = """
doAnalyses: TRAN:  Timestep too small; time = 1.31244e-08, timestep = 1.25e-22: trouble with node "xip.xpair.sum_a_p"

tran simulation(s) aborted
"""


def log(*parts):
    return HEAD + "".join(parts)


# ----------------------------------------------------------------------------
# Passing runs
# ----------------------------------------------------------------------------
def test_source_stepping_after_failed_gmin_stepping_passes():
    text = log(SOURCE_AFTER_GMIN, SOLUTION, END)
    figures = spice.check_log(text, 0, TSTOP)
    assert figures["t_end"] == pytest.approx(TSTOP)
    paths = spice.operating_points(text)
    assert paths == [("source", ["dynamic gmin", "true gmin"])]
    assert spice.describe(paths[0]) == \
        "source stepping, after dynamic gmin and true gmin stepping failed"


def test_direct_newton_passes():
    text = log(SOLUTION, END)
    spice.check_log(text, 0, TSTOP)
    assert spice.operating_points(text) == [(spice.DIRECT, [])]


def test_gmin_stepping_that_completes_passes():
    text = log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
               SOLUTION, END)
    spice.check_log(text, 0, TSTOP)
    assert spice.operating_points(text) == [("dynamic gmin", [])]


# ----------------------------------------------------------------------------
# Failing runs
# ----------------------------------------------------------------------------
def test_failed_operating_point_fails_though_the_transient_ends():
    with pytest.raises(spice.SimulationError, match="operating point"):
        spice.check_log(log(OP_FAILED, SOLUTION, END), 0, TSTOP)


def test_stepping_that_never_completes_fails():
    text = log("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n",
               SOLUTION, END)
    with pytest.raises(spice.SimulationError, match="operating point"):
        spice.check_log(text, 0, TSTOP)


def test_aborted_transient_fails():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check_log(log(SOLUTION, ABORTED, END), 0, TSTOP)


def test_transient_that_stops_short_fails():
    short = END.replace("t_end = 2.255368e-08", "t_end = 1.312440e-08")
    with pytest.raises(spice.SimulationError, match="stopped at"):
        spice.check_log(log(SOLUTION, short), 0, TSTOP)


def test_missing_t_end_fails():
    with pytest.raises(spice.SimulationError, match="t_end"):
        spice.check_log(log(SOLUTION, "No. of Data Rows : 22555\n"), 0, TSTOP)


def test_error_line_and_exit_code_fail():
    with pytest.raises(spice.SimulationError):
        spice.check_log(log("Error: no such vector dq\n", SOLUTION, END), 0, TSTOP)
    with pytest.raises(spice.SimulationError):
        spice.check_log(log(SOLUTION, END), 1, TSTOP)


def test_failed_measure_fails():
    with pytest.raises(spice.SimulationError):
        spice.check_log(log(SOLUTION, "meas tran tdiff failed!\n", END), 0, TSTOP)


# ----------------------------------------------------------------------------
# ngspice itself
# ----------------------------------------------------------------------------
def test_ngspice_run_by_gmin_stepping_passes(tmp_path):
    deck = "\n".join(["gmin path", "v1 1 0 1", "r1 1 2 1k", "d1 2 0 dmod",
                      ".model dmod d is=1e-14", ".option noopiter", ".control",
                      "tran 1n 10n", "let t_end = time[length(time)-1]", "print t_end",
                      ".endc", ".end", ""])
    figures = spice.run(deck, tmp_path, "gmin", tstop=10e-9)
    assert figures["t_end"] == pytest.approx(10e-9)
    text = (tmp_path / "gmin.log").read_text()
    assert spice.operating_points(text) == [("dynamic gmin", [])]


def test_wrdata_keeps_enough_digits_for_cut_steps():
    digits = [int(s.split("=")[1]) for s in spice.WRDATA_SETTINGS if s.startswith("set numdgt=")]
    # 1e-21 s steps at 100 ns need 14 significant digits to stay apart
    assert digits and digits[0] >= 14
    from samphire import characterise
    assert "set numdgt=%d" % digits[0] in characterise.transient(1e-12, 1e-9, "x.txt", ["v(a)"])


def test_spiceinit_is_whole_after_each_write_and_leaves_no_temporary(tmp_path):
    for _ in range(3):
        spice.write_spiceinit(tmp_path)
        text = (tmp_path / ".spiceinit").read_text()
        assert text == "osdi %s\nset num_threads=1\n" % spice.OSDI
    assert sorted(p.name for p in tmp_path.iterdir()) == [".spiceinit"]


def test_spiceinit_never_reads_empty_while_another_run_writes_it(tmp_path):
    """A reader sees the old or the new file whole, never a truncated one."""
    import threading
    spice.write_spiceinit(tmp_path)
    stop, seen = threading.Event(), set()

    def writer():
        while not stop.is_set():
            spice.write_spiceinit(tmp_path)

    thread = threading.Thread(target=writer)
    thread.start()
    try:
        for _ in range(2000):
            seen.add((tmp_path / ".spiceinit").read_text())
    finally:
        stop.set()
        thread.join()
    assert seen == {"osdi %s\nset num_threads=1\n" % spice.OSDI}


# ----------------------------------------------------------------------------
# Gmin stepping after a failed source-stepping-only operating point
# ----------------------------------------------------------------------------
SOURCE_ONLY_FAILED = """Note: Starting source stepping
Warning: source stepping failed
Error: Transient op failed, timestep too small
"""

GMIN_COMPLETED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
"""

SOURCE_DECK = "title\n.option rshunt=1e9 noopiter gminsteps=0 klu\n.end\n"


def fake_ngspice(monkeypatch, logs):
    """ngspice stand-in: writes the next log and records each deck it ran."""
    decks = []

    def run(command, cwd, stdout, **kwargs):
        deck = (cwd / command[-1]).read_text()
        decks.append(deck)
        stdout.write(logs[len(decks) - 1])

        class Done:
            returncode = 0
        return Done()
    monkeypatch.setattr(spice.subprocess, "run", run)
    return decks


def test_failed_source_stepping_runs_again_with_gmin_stepping(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED),
                                       log(GMIN_COMPLETED, SOLUTION, END)])
    spice.run(SOURCE_DECK, tmp_path, "release", tstop=TSTOP)
    assert len(decks) == 2
    assert "gminsteps=0" in decks[0] and "gminsteps" not in decks[1]
    assert (tmp_path / "release.log").exists() and (tmp_path / "release_gmin.log").exists()


def test_second_failure_still_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED), log(OP_FAILED)])
    with pytest.raises(spice.SimulationError):
        spice.run(SOURCE_DECK, tmp_path, "release", tstop=TSTOP)


def test_deck_with_gmin_stepping_allowed_is_not_run_again(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [log(OP_FAILED), log(GMIN_COMPLETED, SOLUTION, END)])
    with pytest.raises(spice.SimulationError):
        spice.run("title\n.option rshunt=1e9 klu\n.end\n", tmp_path, "lane", tstop=TSTOP)
    assert len(decks) == 1


def test_completed_source_stepping_is_not_run_again(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, [log(SOURCE_AFTER_GMIN, SOLUTION, END)])
    spice.run(SOURCE_DECK, tmp_path, "lane", tstop=TSTOP)
    assert len(decks) == 1


def test_the_retrys_log_is_the_one_judged_and_returned(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED), log(GMIN_COMPLETED, SOLUTION, END)])
    figures, text = spice.run_logged(SOURCE_DECK, tmp_path, "release", tstop=TSTOP)
    assert figures["t_end"] == pytest.approx(TSTOP)
    assert spice.operating_points(text) == [("dynamic gmin", [])]
    assert text == (tmp_path / "release_gmin.log").read_text()


def test_a_deck_run_once_returns_its_own_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, [log(SOURCE_AFTER_GMIN, SOLUTION, END)])
    _, text = spice.run_logged(SOURCE_DECK, tmp_path, "lane", tstop=TSTOP)
    assert text == (tmp_path / "lane.log").read_text()
    assert not (tmp_path / "lane_gmin.log").exists()


class LaneCorner:
    def __init__(self, workdir, process):
        self.workdir, self.process = workdir, process


PLAIN_DECK = "title\n.option rshunt=1e9 klu\n"


def lane_decks(monkeypatch, deck=PLAIN_DECK):
    """lane.simulate with a deck that names its maximum step only."""
    from samphire import lane
    monkeypatch.setattr(lane, "deck_text",
                        lambda ctx, plan, tstop, nodes, step: deck + "* step %g\n.end\n" % step)
    monkeypatch.setattr(lane.spice, "read_wrdata", lambda path: {"time": [0.0, TSTOP]})
    return lane


def test_lane_reads_the_operating_point_of_the_retry(tmp_path, monkeypatch):
    lane = lane_decks(monkeypatch, SOURCE_DECK.replace(".end\n", ""))
    fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED), log(GMIN_COMPLETED, SOLUTION, END)])
    _, paths, step = lane.simulate(LaneCorner(tmp_path, "tt"), lane.Plan(), "lane", TSTOP)
    assert paths == [("dynamic gmin", [])]
    assert step == 3e-12


def test_fast_lane_whose_step_collapsed_runs_again_at_2_ps(tmp_path, monkeypatch):
    lane = lane_decks(monkeypatch)
    decks = fake_ngspice(monkeypatch, [log(SOLUTION, ABORTED, END), log(SOLUTION, END)])
    _, _, step = lane.simulate(LaneCorner(tmp_path, "ff"), lane.Plan(), "lane", TSTOP)
    assert step == 2e-12
    assert "* step 3e-12" in decks[0] and "* step 2e-12" in decks[1]


@pytest.mark.parametrize("process, first, logs", [
    ("tt", log(SOLUTION, ABORTED, END), 1),
    ("ff", log(OP_FAILED), 1),
    ("ff", log(SOLUTION, ABORTED, END), 2)])
def test_lane_fails_a_collapse_it_does_not_retry(tmp_path, monkeypatch, process, first, logs):
    lane = lane_decks(monkeypatch)
    decks = fake_ngspice(monkeypatch, [first, log(SOLUTION, ABORTED, END)])
    with pytest.raises(spice.SimulationError):
        lane.simulate(LaneCorner(tmp_path, process), lane.Plan(), "lane", TSTOP)
    assert len(decks) == logs


def test_characterisation_takes_a_retry_that_completed(tmp_path, monkeypatch):
    from samphire import characterise
    fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED), log(GMIN_COMPLETED, SOLUTION, END)])
    figures = characterise.run_deck(SOURCE_DECK, tmp_path, "pulse", TSTOP)
    assert figures["t_end"] == pytest.approx(TSTOP)


def test_characterisation_fails_a_retry_that_failed(tmp_path, monkeypatch):
    from samphire import characterise
    fake_ngspice(monkeypatch, [log(SOURCE_ONLY_FAILED), log(OP_FAILED)])
    with pytest.raises(spice.SimulationError):
        characterise.run_deck(SOURCE_DECK, tmp_path, "pulse", TSTOP)

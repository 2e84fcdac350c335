# ----------------------------------------------------------------------------
# test_training.py: training runner and logic bench helpers
# ----------------------------------------------------------------------------

import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from samphire import training
from samphire.measure.prbs import prbs7, read_burst
from samphire.model.params import TCK, UI

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

sys.path.insert(0, str(ROOT / "tests" / "logic"))
import standin  # noqa: E402


def burst_decisions(rotation, words=20, pattern=None):
    """One lane's decisions with pattern bit 0 at stream position rotation."""
    bits = read_burst() if pattern is None else numpy.asarray(pattern, numpy.int8)
    stream = numpy.zeros(8 * words, numpy.int8)
    stream[rotation:rotation + 128] = bits[:max(0, min(128, 8 * words - rotation))]
    return stream


# ----------------------------------------------------------------------------
# Case and parameter files
# ----------------------------------------------------------------------------
def test_generated_cases_load():
    names = [logic.load_case(path)["name"] for path in logic.case_files()]
    assert {"board", "pop", "missing_strobe", "short_postamble", "stuck"} <= set(names)


def test_case_missing_file_raises(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.load_case(tmp_path / "case_none.json")


def test_case_garbled_file_raises(tmp_path):
    path = tmp_path / "case_bad.json"
    path.write_text('{"name": "bad", "bytes": [')
    with pytest.raises(logic.CaseError):
        logic.load_case(path)


def test_case_missing_key_raises(tmp_path):
    data = json.loads(logic.case_files()[0].read_text())
    del data["expect"]
    path = tmp_path / "case_short.json"
    path.write_text(json.dumps(data))
    with pytest.raises(logic.CaseError):
        logic.load_case(path)


def test_case_short_byte_raises(tmp_path):
    data = json.loads((logic.CASES / "case_stuck.json").read_text())
    data["bytes"][0] = data["bytes"][0][:7]
    path = tmp_path / "case_seven.json"
    path.write_text(json.dumps(data))
    with pytest.raises(logic.CaseError):
        logic.load_case(path)


def test_params_missing_and_garbled_raise(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.load_params("board", tmp_path)
    (tmp_path / "params_tt_board.json").write_text("{\"corner\": ")
    with pytest.raises(logic.CaseError):
        logic.load_params("board", tmp_path)


def test_no_case_files_raises(tmp_path):
    with pytest.raises(logic.CaseError):
        logic.case_files(tmp_path)


# ----------------------------------------------------------------------------
# Runner helpers
# ----------------------------------------------------------------------------
def test_pack_words_lane_and_bit_order():
    decisions = numpy.zeros((8, 16), numpy.int8)
    decisions[0, 0] = 1          # lane 0, oldest bit of word 0
    decisions[7, 15] = 1         # lane 7, newest bit of word 1
    assert training.pack_words(decisions) == [1, 1 << 63]


def test_pack_words_drops_a_partial_word():
    assert len(training.pack_words(numpy.zeros((8, 23)))) == 2


def test_pack_words_garbled_shape_raises():
    with pytest.raises(training.TrainingError):
        training.pack_words(numpy.zeros((7, 16)))


def test_step_cycles_known_answer():
    assert training.step_cycles([100, 250, 1250, 1300], 1320) == [100, 150, 1000, 50, 20]


def test_step_cycles_failed_in_step_two():
    assert training.step_cycles([100, 0, 0, 0], 400) == [100, 300, 0, 0, 0]


def test_rotation_pattern_matches_the_rtl():
    text = (ROOT / "rtl" / "dq_lane_check.sv").read_text()
    words = [int(w, 16) for w in re.findall(r"pattern_word = 16'h([0-9a-f]{4})", text)]
    assert words == training.ROTATION_WORDS
    bits = training.rotation_pattern()
    assert bits[0] == 1 and len(bits) == 128
    recurrence = bits[7:] ^ bits[:-7] ^ bits[1:-6]
    assert recurrence.sum() > 30


def test_vref_start_is_mid_swing():
    params = standin.standin_params("board")
    assert training.vref_start(params) == 50


def test_read_result_missing_garbled_and_hung(tmp_path):
    params = {"board": None}
    with pytest.raises(training.TrainingError):
        training.read_result(tmp_path / "none.json", params)
    path = tmp_path / "result.json"
    path.write_text("{")
    with pytest.raises(training.TrainingError):
        training.read_result(path, params)
    path.write_text(json.dumps({"board": [{"hung": True}]}))
    with pytest.raises(training.TrainingError):
        training.read_result(path, params)
    path.write_text(json.dumps({"pop": []}))
    with pytest.raises(training.TrainingError):
        training.read_result(path, params)
    path.write_text(json.dumps({"board": [{"hung": False}]}))
    with pytest.raises(training.TrainingError):
        training.read_result(path, params)
    path.write_text(json.dumps({"board": [{"hung": False, "neighbour_seed": 2}]}))
    assert training.read_result(path, params)["board"][0]["neighbour_seed"] == 2


def test_train_rejects_unequal_channels_and_short_bytes(tmp_path):
    params = standin.standin_params("board")
    with pytest.raises(training.TrainingError):
        training.train({"board": params}, {"pop": [[standin.BitSpec()] * 8]}, tmp_path)
    with pytest.raises(training.TrainingError):
        training.train({"board": params}, {"board": [[standin.BitSpec()] * 7]}, tmp_path)
    with pytest.raises(training.TrainingError):
        training.train({"board": "params"}, {"board": [[standin.BitSpec()] * 8]}, tmp_path)


def test_train_flags_a_byte_that_never_passes(tmp_path):
    """End to end in Icarus: every lane stuck, so every check fails."""
    params = standin.standin_params("board")
    bits = [standin.BitSpec(stuck=k % 2) for k in range(8)]
    result = training.train({"board": params}, {"board": [bits]}, tmp_path, model="standin",
                            python_path=[ROOT / "tests" / "logic"])
    byte = result["board"][0]
    assert byte["flags"] == [1] * 8 and byte["cal_fail"] and not byte["hung"]
    assert byte["checks"] == 4 * 32
    assert byte["clk_cycles"]["strobe"] == byte["clk_total"] > 0
    assert byte["violations"] == 0
    assert byte["neighbour_seed"] == training.neighbour_seed(0) == 1


WINDOW_MODEL = """
import json
from dataclasses import dataclass
from pathlib import Path

import numpy

WINDOWS = json.loads((Path(__file__).parent / "windows.json").read_text())


@dataclass
class BitSpec:
    skew: float = 0.0
    crosstalk: float = 0.0
    offset: float = 0.0
    closed: bool = False
    stuck: int = None
    tap_steps: list = None


class ByteModel:
    def __init__(self, params, bits, neighbour_seed):
        self.windows = WINDOWS[neighbour_seed - 1]

    def stream(self, strobe_code, vref_code, tap_codes, pattern, preamble_ui=16,
               postamble_ui=16):
        out = numpy.zeros((8, preamble_ui + 128 + postamble_ui), numpy.int8)
        inside = any((strobe_code - first) % 256 <= (last - first) % 256
                     for first, last in self.windows)
        if inside and vref_code == 50 and not any(tap_codes):
            out[:, preamble_ui:preamble_ui + 128] = pattern
        return out
"""


def test_train_step1_takes_the_longest_window(tmp_path):
    """End to end in Icarus: every lane passes inside the given strobe
    windows only, at the start Vref and tap code 0. The first two pairs
    hold as many coarse points each, the third pair is a tie."""
    windows = [[[109, 154], [233, 28]], [[104, 144], [225, 15]],
               [[237, 26], [109, 154]], [[20, 70], [150, 190]], [[20, 60], [150, 200]]]
    (tmp_path / "windows.json").write_text(json.dumps(windows))
    (tmp_path / "window_model.py").write_text(WINDOW_MODEL)
    params = standin.standin_params("board")
    result = training.train({"board": params}, {"board": [[standin.BitSpec()] * 8] * 5},
                            tmp_path / "run", model="window_model", python_path=[tmp_path])
    assert [byte["centre1"] for byte in result["board"]] == [2, 248, 131, 45, 175]
    assert not any(any(byte["flags"]) or byte["hung"] for byte in result["board"])


# ----------------------------------------------------------------------------
# The logic's check rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("rotation", [0, 5, 16, 31])
def test_logic_pass_clean_burst(rotation):
    assert logic.logic_pass(burst_decisions(rotation))


def test_logic_pass_stuck_lanes_fail():
    assert not logic.logic_pass(numpy.zeros(160, numpy.int8))
    assert not logic.logic_pass(numpy.ones(160, numpy.int8))


def test_logic_pass_one_wrong_bit_fails():
    stream = burst_decisions(12)
    stream[12 + 60] ^= 1
    assert not logic.logic_pass(stream)


def test_logic_pass_fill_bit_is_not_compared():
    stream = burst_decisions(12)
    stream[12 + 127] ^= 1
    assert logic.logic_pass(stream)


def test_logic_pass_late_sync_and_missing_words_fail():
    assert not logic.logic_pass(burst_decisions(32, words=22))
    assert not logic.logic_pass(burst_decisions(20, words=18))
    assert logic.logic_pass(burst_decisions(14, words=18))


def test_logic_pass_rotation_pattern():
    pattern = training.rotation_pattern()
    stream = burst_decisions(9, pattern=pattern)
    assert logic.logic_pass(stream, pattern)
    stream[9 + 3] ^= 1
    assert not logic.logic_pass(stream, pattern)


def test_continued_matches_prbs7():
    bits = prbs7(60, 0x5a)
    assert (logic.continued(bits[None, :7], 60)[0] == bits).all()


# ----------------------------------------------------------------------------
# Windows and warps
# ----------------------------------------------------------------------------
def composite_of(*windows):
    """256 pass flags, True inside each (first, last) window, which may wrap."""
    flags = numpy.zeros(256, bool)
    for first, last in windows:
        flags[numpy.arange(first, first + (last - first) % 256 + 1) % 256] = True
    return flags


def test_longest_window_known_answer():
    composite = composite_of((40, 85), (168, 219))
    assert logic.longest_window(composite) == (168, 219, 193)


def test_longest_window_unequal_in_both_orders():
    assert logic.longest_window(composite_of((20, 70), (150, 190))) == (20, 70, 45)
    assert logic.longest_window(composite_of((20, 60), (150, 200))) == (150, 200, 175)


def test_longest_window_across_the_wrap_beats_equal_coarse_points():
    # both windows hold six points of the 8-code sweep
    composite = composite_of((233, 28), (109, 154))
    assert logic.longest_window(composite) == (233, 28, 2)
    composite = composite_of((104, 144), (225, 15))
    assert logic.longest_window(composite) == (225, 15, 248)


def test_longest_window_tie_takes_the_lowest_start():
    assert logic.longest_window(composite_of((109, 154), (237, 26))) == (109, 154, 131)
    assert logic.longest_window(composite_of((237, 26), (109, 154))) == (109, 154, 131)


def test_longest_window_all_and_none():
    assert logic.longest_window(numpy.ones(256, bool)) == (0, 255, 127)
    assert logic.longest_window(numpy.zeros(256, bool)) is None


@pytest.mark.parametrize("garbled", [numpy.ones(255, bool), numpy.full(256, 2),
                                     numpy.ones((2, 256), bool), None])
def test_longest_window_garbled_composite_raises(garbled):
    with pytest.raises(logic.CaseError):
        logic.longest_window(garbled)


def linear_params(centre=96):
    params = standin.standin_params("board")
    codes = [0, 64, 128, 192]
    delays = [1e-9 + (c - centre) * TCK / 256 for c in codes]
    params.strobe_codes, params.strobe_delays = codes, delays
    return params


def test_strobe_table_shift_moves_every_code():
    params = linear_params()
    shifted = logic.warped(params, {"kind": "shift", "centre": 2}, (90, 13))
    for code in (0, 50, 200, 255):
        old = code + 88
        assert shifted.strobe_delay(code) == pytest.approx(params.strobe_delay(old % 256)
                                                           + (TCK if old >= 256 else 0))
    assert numpy.all(numpy.diff(shifted.strobe_delays) > 0)


def test_unequal_warp_stretches_one_window():
    params = linear_params()
    warp = {"kind": "unequal", "slopes": [0.75, 1.5], "centre": 200}
    table = logic.warped(params, warp, (90, 13))
    delays = numpy.array(table.strobe_delays)
    assert numpy.all(numpy.diff(delays) > 0)
    steps = numpy.diff(delays)
    assert steps[200] == pytest.approx(0.75 * TCK / 256)
    assert steps[60] == pytest.approx(1.5 * TCK / 256)
    assert delays[-1] - delays[0] < TCK


def test_unequal_warp_rejects_slopes_that_miss_256():
    with pytest.raises(logic.CaseError):
        logic.warped(linear_params(), {"kind": "unequal", "slopes": [1.0, 1.5],
                                       "centre": 0}, (90, 13))


def wrap_case(warp):
    return {"name": "wrap", "tap_rule": None, "strobe_warp": warp}


def test_check_rule_window_across_the_wrap():
    warp = {"kind": "unequal", "slopes": [0.75, 1.5], "centre": 2, "across_wrap": True}
    results = {"bytes": [{}]}
    assert logic.check_rule(wrap_case(warp), results, [{"window": [224, 35]}]) == []
    other = logic.check_rule(wrap_case(warp), results, [{"window": [109, 154]}])
    assert len(other) == 2 and "centre 2" in other[0] and "wrap" in other[1]
    inside = logic.check_rule(wrap_case(warp), results, [{"window": [0, 40]}])
    assert len(inside) == 1 and "cross the wrap" in inside[0]
    beside = logic.check_rule(wrap_case(warp), results, [{"window": [240, 1]}])
    assert len(beside) == 1 and "centre 2" in beside[0]


def test_check_rule_placed_window_without_wrap():
    warp = {"kind": "unequal", "slopes": [0.75, 1.5], "centre": 200}
    results = {"bytes": [{}]}
    assert logic.check_rule(wrap_case(warp), results, [{"window": [161, 239]}]) == []
    assert logic.check_rule(wrap_case(warp), results, [{"window": [56, 89]}])
    shift = {"kind": "shift", "centre": 2}
    assert logic.check_rule(wrap_case(shift), results, [{"window": [233, 28]}]) == []
    assert len(logic.check_rule(wrap_case(shift), results, [{"window": [109, 154]}])) == 2


def test_rotate_warp_shifts_by_whole_ui():
    params = linear_params()
    table = logic.warped(params, {"kind": "rotate", "rotation": 18}, (90, 13))
    assert table.strobe_delays[0] == pytest.approx(params.strobe_delays[0] - 5 * UI)


# ----------------------------------------------------------------------------
# Tap rules and the write path
# ----------------------------------------------------------------------------
def test_tap_rules_known_shapes():
    params = standin.standin_params("board")
    ideal = logic.table_steps(params)[12]
    flat = logic.tap_steps(params, {"kind": "flat_top", "first": 9, "last": 15}, 12)
    assert len(set(flat[9:16])) == 1 and flat[9] == pytest.approx(ideal)
    assert flat[8] < 0.5 * flat[9] and flat[16] > 2 * flat[9]
    dip = logic.tap_steps(params, {"kind": "dip", "at": 16, "best": 18}, 12)
    assert dip[16] < dip[15] < dip[17]
    closed = logic.tap_steps(params, {"kind": "dfe_only", "bit": 4, "opens": 8}, 12)
    assert max(closed[:8]) < 0 < closed[8] == pytest.approx(ideal)


def test_table_steps_of_the_stand_in():
    steps = logic.table_steps(standin.standin_params("board"))
    assert steps[0] == pytest.approx(0.0, abs=1e-9)
    assert steps[31] == pytest.approx(1.3 * 1.13e-3 * 31, rel=1e-6)


def write_words(bits):
    return [[int(sum(int(bits[8 * k + i]) << i for i in range(8))) for k in range(len(bits) // 8)]
            for _ in range(8)]


def test_check_write_known_answers():
    case = {"name": "write"}
    bits = numpy.concatenate([numpy.zeros(24, numpy.int8), prbs7(488)])
    assert logic.check_write(case, write_words(bits)) == []
    broken = bits.copy()
    broken[300] ^= 1
    assert logic.check_write(case, write_words(broken))
    assert logic.check_write(case, write_words(numpy.zeros(512, numpy.int8)))
    assert logic.check_write(case, None)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def test_reset_test_finds_a_register_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl, ignore=shutil.ignore_patterns("bench", "*.mk"))
    top = rtl / "dq_byte_ctrl.sv"
    text = top.read_text()
    reset = "    if (!rst_clk_n)\n      reg_rdata <= '0;\n    else\n      reg_rdata <= read_value;"
    assert reset in text
    top.write_text(text.replace(reset, "    if (rst_clk_n)\n      reg_rdata <= read_value;"))
    assert logic.reset_test(tmp_path, rtl) > 0
    assert logic.reset_test(tmp_path) == 0

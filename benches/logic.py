#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py: training logic testbench and Icarus reset test
# ----------------------------------------------------------------------------
"""Each case's expected codes come from an exhaustive search on the byte
model that uses the logic's own check rule: a lane syncs on its first 1,
needs the whole 128-bit pattern within the words that reach it, and
compares bits 7 to 126 with the PRBS7 continued from the seven bits it
received. Every step after the first is searched from the logic's own
result of the step before, so each step is judged on its own.
"""

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

# one thread for the model's array maths, here and in the simulator
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy                                                    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from samphire import spice, training                            # noqa: E402
from samphire.measure.prbs import read_burst                    # noqa: E402
from samphire.model import train as model_train                 # noqa: E402
from samphire.model.params import TCK, UI, BlockParams          # noqa: E402

CASES        = ROOT / "tests" / "cases"
RESET_TEST   = ROOT / "tests" / "logic" / "reset_tb.sv"
WORKDIR      = ROOT / "build" / "logic"
MODEL        = "samphire.model.byte"

STROBE_CODES = 256
VREF_CODES   = 128
TAP_CODES    = 32
RETRY_TAPS   = (0, 8, 16, 24)
VREF_SIDE    = 10
RECENTRE     = 64
LIMIT_CLK    = 400_000
TAP_CHUNK    = 8
WINDOW       = 80

# the measured table's weight for nominal lanes, per channel, in this run
BEST_WEIGHT = {}

CASE_KEYS = {"name", "about", "channel", "seed", "bytes", "dram", "strobe_warp",
             "tap_rule", "write_test", "expect"}
EXPECT_KEYS = {"flags", "cal_fail", "strobe_tol", "vref_tol", "weight_tol"}


class CaseError(RuntimeError):
    """A case file or parameter file that is missing or garbled."""


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------
def load_case(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError("no case file %s" % path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CaseError("garbled case file %s: %s" % (path, error)) from None
    if not isinstance(data, dict):
        raise CaseError("case file %s does not hold an object" % path)
    missing = CASE_KEYS - set(data)
    if missing:
        raise CaseError("case file %s lacks %s" % (path, ", ".join(sorted(missing))))
    expect = data["expect"]
    if not isinstance(expect, dict) or EXPECT_KEYS - set(expect):
        raise CaseError("case file %s: expect needs %s" % (path, ", ".join(sorted(EXPECT_KEYS))))
    bytes_ = data["bytes"]
    if not isinstance(bytes_, list) or any(not isinstance(b, list) or len(b) != 8
                                           for b in bytes_):
        raise CaseError("case file %s: every byte needs 8 lanes" % path)
    if not bytes_ and not data["write_test"]:
        raise CaseError("case file %s has nothing to run" % path)
    if expect["flags"] != "reference" and (
            not isinstance(expect["flags"], list) or len(expect["flags"]) != len(bytes_)
            or any(len(f) != 8 for f in expect["flags"])):
        raise CaseError("case file %s: expected flags do not match its bytes" % path)
    return data


def case_files(directory=CASES):
    files = sorted(Path(directory).glob("case_*.json"))
    if not files:
        raise CaseError("no case files in %s" % directory)
    return files


def load_params(channel, directory=CASES):
    path = Path(directory) / ("params_tt_%s.json" % channel)
    if not path.is_file():
        raise CaseError("no parameter file %s" % path)
    try:
        return BlockParams.load(path)
    except (json.JSONDecodeError, TypeError) as error:
        raise CaseError("garbled parameter file %s: %s" % (path, error)) from None


# ----------------------------------------------------------------------------
# The logic's check rule on the model's decisions
# ----------------------------------------------------------------------------
def continued(seed_bits, count):
    """PRBS7 bits continued from seven seed bits per row, (rows, count)."""
    bits = numpy.zeros(seed_bits.shape[:-1] + (count,), numpy.int8)
    bits[..., :7] = seed_bits
    for n in range(7, count):
        bits[..., n] = bits[..., n - 7] ^ bits[..., n - 6]
    return bits


def first_one(decisions):
    """Stream position of the first 1 on the last axis, or -1."""
    ones = decisions != 0
    return numpy.where(ones.any(axis=-1), ones.argmax(axis=-1), -1)


def whole_chunks(decisions):
    """Bits that reach the lanes: whole pairs of 8-bit words, at most 10."""
    count = min(decisions.shape[-1] // 16, 10) * 16
    return decisions[..., :count]


def logic_pass(decisions, pattern=None):
    """The logic's self-aligned check on (..., n_edges) decisions."""
    stream = whole_chunks(numpy.asarray(decisions, numpy.int8))
    flat = stream.reshape(-1, stream.shape[-1])
    start = first_one(flat)
    ok = (start >= 0) & (start < 32) & (start + 128 <= flat.shape[-1])
    rows = numpy.arange(flat.shape[0])
    take = numpy.clip(start[:, None], 0, None) + numpy.arange(128)[None, :]
    take = numpy.clip(take, 0, flat.shape[-1] - 1)
    window = flat[rows[:, None], take]
    if pattern is None:
        expected = continued(window[:, :7], 127)
        good = (window[:, 7:127] == expected[:, 7:127]).all(axis=-1)
    else:
        good = (window == numpy.asarray(pattern, numpy.int8)[None, :]).all(axis=-1)
    return (ok & good).reshape(stream.shape[:-1])


# ----------------------------------------------------------------------------
# Brute force on the model
# ----------------------------------------------------------------------------
def longest_window(composite):
    """(first, last, centre) of the longest circular run of passing strobe
    codes, the lowest first on a tie, with last and the centre taken modulo
    the code range. None when no code passes."""
    flags = numpy.asarray(composite)
    if flags.shape != (STROBE_CODES,) or not numpy.isin(flags, (0, 1)).all():
        raise CaseError("a composite needs %d pass flags of 0 or 1, got shape %s"
                        % (STROBE_CODES, flags.shape))
    run = model_train.longest_run(flags.astype(bool), circular=True)
    if run is None:
        return None
    first, last = run
    return first, last % STROBE_CODES, model_train.centre_of(run) % STROBE_CODES


class Reference:
    """The logic's five steps searched exhaustively on one byte model."""

    def __init__(self, model, vref_start, postamble_ui=16, strobe=True):
        self.model = model
        self.vref_start = vref_start
        self.postamble_ui = postamble_ui
        self.strobe = strobe
        self.burst = read_burst()

    def passes(self, codes, vref, taps, pattern=None):
        codes = numpy.atleast_1d(codes) % STROBE_CODES
        bits = self.burst if pattern is None else pattern
        decisions = self.model.decisions(codes, int(vref), taps, bits,
                                         postamble_ui=self.postamble_ui)
        return logic_pass(decisions, pattern)

    def vref_centre(self, strobe, taps, flags, base):
        """Run of passing Vref codes that holds base, stepped out as the
        logic steps; None when base fails."""
        def composite(vref):
            return bool((self.passes([strobe], vref, taps)[:, 0] | flags).all())
        if not composite(base):
            return None
        low = high = base
        while high < VREF_CODES - 1 and composite(high + 1):
            high += 1
        while low > 0 and composite(low - 1):
            low -= 1
        return (low + high) // 2

    def widths(self, centre, vref, taps):
        """Eye widths at each tap in taps, every bit at that tap, (T, 8)."""
        codes = (centre + numpy.arange(-WINDOW, WINDOW + 1)) % STROBE_CODES
        grid = numpy.tile(numpy.asarray(taps)[None, :], (8, 1))
        passes = self.passes(codes, vref, grid)
        widths = model_train.run_through(passes, WINDOW)
        return numpy.minimum(widths, 127).T

    def step1(self):
        """Flags, retry taps and the step-1 window, exhaustively."""
        everywhere = numpy.arange(STROBE_CODES)
        tap_start = numpy.zeros(8, int)
        seen = numpy.zeros(8, bool)
        for tap in RETRY_TAPS:
            taps = numpy.where(seen, tap_start, tap)
            found = self.passes(everywhere, self.vref_start, taps).any(axis=1)
            tap_start = numpy.where(~seen & found, tap, tap_start)
            seen |= found
            if seen.all():
                break
        flags = ~seen
        out = {"tap_start": tap_start.tolist(), "flags": flags}
        if flags.all():
            return out
        composite = (self.passes(everywhere, self.vref_start, tap_start)
                     | flags[:, None]).all(axis=0)
        window = longest_window(composite)
        if window is None:
            out["flags"] = numpy.ones(8, bool)
        else:
            low, high, centre = window
            out.update(centre1=centre, window=[low, high])
        return out

    def step3(self, centre1, vref1, flags):
        """Weights by the logic's scan rule, and bits that never open."""
        levels = [vref1, max(vref1 - VREF_SIDE, 0), min(vref1 + VREF_SIDE, VREF_CODES - 1)]
        figures = [[] for _ in range(8)]
        stopped = flags.copy()
        below = numpy.zeros(8, int)
        best = [None] * 8
        for first in range(0, TAP_CODES, TAP_CHUNK):
            taps = numpy.arange(first, first + TAP_CHUNK)
            widths = numpy.stack([self.widths(centre1, v, taps) for v in levels], axis=-1)
            for k in range(TAP_CHUNK):
                for b in range(8):
                    figure = model_train.figure(widths[k, b])
                    figures[b].append(figure)
                    if stopped[b]:
                        continue
                    if best[b] is None or figure > best[b]:
                        best[b], below[b] = figure, 0
                    elif figure == best[b]:
                        below[b] = 0
                    else:
                        below[b] += 1
                        stopped[b] = below[b] == 3
            if stopped.all():
                break
        weights, flags = [], flags.copy()
        for b in range(8):
            scanned = figures[b] + [(-1, -1)] * (TAP_CODES - len(figures[b]))
            weight, codes = model_train.scan(scanned)
            if not flags[b] and max(figures[b][c] for c in codes)[1] == 0:
                flags[b] = True
            weights.append(0 if flags[b] else weight)
        return weights, flags, figures

    def step4(self, centre1, vref1, weights, flags):
        """Re-centred strobe and Vref within RECENTRE codes of centre1."""
        near = centre1 + numpy.arange(-RECENTRE, RECENTRE + 1)
        composite = (self.passes(near, vref1, weights) | flags[:, None]).all(axis=0)
        if not composite[RECENTRE]:
            return centre1, vref1
        low = high = RECENTRE
        while low > 0 and composite[low - 1]:
            low -= 1
        while high < 2 * RECENTRE and composite[high + 1]:
            high += 1
        strobe = int(near[(low + high) // 2]) % STROBE_CODES
        vref = self.vref_centre(strobe, weights, flags, vref1)
        return strobe, vref1 if vref is None else vref

    def step5(self, strobe, vref, weights, flags):
        """Sync position of the rotation pattern, and lanes that then fail
        the pattern at that rotation."""
        pattern = training.rotation_pattern()
        decisions = whole_chunks(self.model.decisions(
            [strobe], vref, weights, pattern, postamble_ui=self.postamble_ui)[:, 0, :])
        start = first_one(decisions)
        flags = flags.copy()
        rotation = []
        for b in range(8):
            p = int(start[b])
            rotation.append(p)
            if not (0 <= p < 32 and p + 128 <= decisions.shape[-1]
                    and (decisions[b, p:p + 128] == pattern).all()):
                flags[b] = True
        return rotation, flags

    def run(self, anchor=None):
        """Every step, each from the outputs of the step before. With an
        anchor (the logic's own results), steps 2 to 5 start from the
        logic's earlier steps, so each step is judged on its own."""
        out = {"flags": [True] * 8}
        if not self.strobe:
            return out
        first = self.step1()
        flags = first["flags"]
        out.update(tap_start=first["tap_start"], flags=flags.tolist())
        if flags.all():
            return out
        out.update(centre1=first["centre1"], window=first["window"])

        def given(name, own):
            return own if anchor is None else anchor[name]

        centre1 = given("centre1", first["centre1"])
        tap_start = numpy.asarray(first["tap_start"])
        vref1 = self.vref_centre(centre1, tap_start, flags, self.vref_start)
        if vref1 is None:
            out["flags"] = [True] * 8
            return out
        out["vref1"] = vref1
        vref1 = given("vref1", vref1)

        weights, flags, figures = self.step3(centre1, vref1, flags)
        out.update(tap_codes=weights, flags=flags.tolist(), figures=figures)
        if flags.all():
            return out
        weights = given("tap_codes", weights)

        strobe, vref = self.step4(centre1, vref1, weights, flags)
        out.update(strobe_code=strobe, vref_code=vref)
        strobe, vref = given("strobe_code", strobe), given("vref_code", vref)

        rotation, flags = self.step5(strobe, vref, weights, flags)
        out.update(rotation=rotation, flags=flags.tolist())
        return out


# ----------------------------------------------------------------------------
# Case set-up
# ----------------------------------------------------------------------------
def strobe_table(params, mapping):
    """A 256-knot strobe table whose code c samples the old code mapping(c),
    an unwrapped real number increasing by 256 over the codes."""
    delays = []
    for code in range(STROBE_CODES):
        old = float(mapping(code))
        turns = numpy.floor(old / STROBE_CODES)
        delays.append(params.strobe_delay(old - turns * STROBE_CODES) + turns * TCK)
    return replace(params, strobe_codes=list(range(STROBE_CODES)), strobe_delays=delays)


def warped(params, warp, natural):
    """params with the strobe table shifted or stretched as the case asks;
    natural is the step-1 centre and the rotation on the unwarped table."""
    kind = warp["kind"]
    centre, rotation = natural
    if kind == "shift":
        offset = centre - warp["centre"]
        return strobe_table(params, lambda c: c + offset)
    if kind == "unequal":
        slow, fast = warp["slopes"]
        if abs(1 / slow + 1 / fast - 2) > 1e-9:
            raise CaseError("unequal slopes must give 256 codes: %s" % warp["slopes"])
        span = 128 / slow
        place = warp["centre"]

        def mapping(code):
            local = (code - place + span / 2) % STROBE_CODES
            turns = numpy.floor((code - place + span / 2) / STROBE_CODES)
            if local < span:
                inside = local * slow
            else:
                inside = 128 + (local - span) * fast
            return centre - 64 + inside + turns * STROBE_CODES
        return strobe_table(params, mapping)
    if kind == "rotate":
        shift = (rotation - warp["rotation"]) * UI
        return replace(params, strobe_delays=[d + shift for d in params.strobe_delays])
    raise CaseError("unknown strobe warp %r" % kind)


def table_steps(params):
    """Tap weight of the measured table at each code, in V at the summer
    output: half the difference of its two states at sweep_vref."""
    sweep = numpy.asarray(params.sweep_v, float)
    table = numpy.asarray(params.transfer, float)
    return numpy.array([(numpy.interp(params.sweep_vref, sweep, table[c][0])
                         - numpy.interp(params.sweep_vref, sweep, table[c][1])) / 2
                        for c in range(TAP_CODES)])


def best_weight(params, vref_start):
    """Weight of the measured table that the logic's rule picks for a byte
    of nominal lanes at the step-1 centre."""
    from samphire.model.byte import BitSpec, ByteModel

    model = ByteModel(params, [BitSpec() for _ in range(8)], 1)
    reference = Reference(model, vref_start)
    first = reference.step1()
    if first["flags"].all() or "centre1" not in first:
        raise CaseError("nominal lanes pass nowhere on these parameters")
    vref1 = reference.vref_centre(first["centre1"], first["tap_start"], first["flags"],
                                  vref_start)
    weights, _, _ = reference.step3(first["centre1"], vref1, first["flags"])
    return int(numpy.median(weights))


def tap_steps(params, rule, best):
    """Tap table of a rule, in V at the summer output, built around the
    measured table's weight at code best."""
    sweep = numpy.asarray(params.sweep_v, float)
    base = numpy.asarray(params.transfer, float)[0].mean(axis=0)
    limit = 0.9 * min(-numpy.interp(sweep[0], sweep, base), numpy.interp(sweep[-1], sweep, base))
    ideal = table_steps(params)[best]
    codes = numpy.arange(TAP_CODES)
    kind = rule["kind"]
    if kind == "steep":
        steps = ideal * numpy.minimum(codes, 3)
    elif kind == "dfe_only":
        steps = ideal * (1 + 0.3 * (codes - rule["opens"]))
        steps[:rule["opens"]] = -limit
    elif kind == "flat_top":
        first, last = rule["first"], rule["last"]
        steps = ideal * codes / (2 * first)
        steps[first:last + 1] = ideal
        steps[last + 1:] = ideal * (2.2 + 0.1 * (codes[last + 1:] - last - 1))
    elif kind == "dip":
        steps = ideal * codes / rule["best"]
        steps[rule["at"]] = steps[rule["at"]] / 2
    else:
        raise CaseError("unknown tap rule %r" % kind)
    return [float(s) for s in numpy.clip(steps, -limit, limit)]


def natural_point(params, bits, seed, vref_start):
    """Step-1 centre and lane 0's rotation on unwarped parameters."""
    from samphire.model.byte import ByteModel

    model = ByteModel(params, bits, seed)
    reference = Reference(model, vref_start)
    everywhere = numpy.arange(STROBE_CODES)
    composite = reference.passes(everywhere, vref_start, [0] * 8).all(axis=0)
    run = model_train.longest_run(composite, circular=True)
    if run is None:
        raise CaseError("no common strobe window on the unwarped parameters")
    centre = model_train.centre_of(run) % STROBE_CODES
    decisions = model.decisions([centre], vref_start, [0] * 8, training.rotation_pattern())
    return centre, int(first_one(decisions[0, 0]))


def prepare(case, workdir):
    """Byte jobs of one case: parameter file, bit specs and settings."""
    from samphire.model.byte import BitSpec

    params = load_params(case["channel"])
    start = training.vref_start(params)
    rule = case["tap_rule"]
    best = None
    if rule is not None:
        key = (case["channel"], start)
        if key not in BEST_WEIGHT:
            BEST_WEIGHT[key] = best_weight(params, start)
        best = BEST_WEIGHT[key]
    jobs = []
    for index, lanes in enumerate(case["bytes"]):
        lanes = [dict(lane) for lane in lanes]
        if rule is not None:
            steps = tap_steps(params, rule, best)
            others = tap_steps(params, {"kind": "steep"}, best)
            for lane in range(8):
                if rule["kind"] != "dfe_only" or lane == rule["bit"]:
                    lanes[lane]["tap_steps"] = steps
                else:
                    lanes[lane]["tap_steps"] = others
        bits = [BitSpec(**lane) for lane in lanes]
        byte_params = params
        if case["strobe_warp"] is not None:
            plain = [BitSpec(**{**lane, "tap_steps": None, "closed": False, "stuck": None})
                     for lane in lanes]
            natural = natural_point(params, plain, index + 1, start)
            byte_params = warped(params, case["strobe_warp"], natural)
        path = Path(workdir) / ("%s_%d_params.json" % (case["name"], index))
        byte_params.save(path)
        jobs.append({"params": str(path), "bits": lanes, "neighbour_seed": index + 1,
                     "vref_start": start, "model_params": byte_params, "model_bits": bits})
    return jobs


# ----------------------------------------------------------------------------
# Expectations
# ----------------------------------------------------------------------------
def circular(a, b):
    d = (a - b) % STROBE_CODES
    return min(d, STROBE_CODES - d)


def burst_words():
    bits = read_burst()
    return [int(sum(int(bits[16 * m + i]) << i for i in range(16))) for m in range(8)]


def check_byte(case, index, got, ref, words_expected):
    """Misses of one byte against its reference, as short sentences."""
    misses = []
    expect = case["expect"]
    name = "%s byte %d" % (case["name"], index)
    if got["hung"]:
        return ["%s: training did not finish within %d clk" % (name, LIMIT_CLK)]
    if got["violations"]:
        misses.append("%s: %d codes changed with the gate open" % (name, got["violations"]))
    if got["overflow"]:
        misses.append("%s: read FIFO overflowed" % name)
    flags = [bool(f) for f in got["flags"]]
    if flags != [bool(f) for f in ref["flags"]]:
        misses.append("%s: flags %s, reference %s" % (name, got["flags"],
                                                     [int(f) for f in ref["flags"]]))
    if expect["flags"] != "reference" and flags != [bool(f) for f in expect["flags"][index]]:
        misses.append("%s: flags %s, expected %s" % (name, got["flags"], expect["flags"][index]))
    if got["cal_fail"] != all(flags):
        misses.append("%s: cal_fail %s with flags %s" % (name, got["cal_fail"], got["flags"]))
    if all(flags):
        return misses

    if "centre1" in ref and circular(got["centre1"], ref["centre1"]) > expect["strobe_tol"]:
        misses.append("%s: step-1 centre %d, reference %d" % (name, got["centre1"], ref["centre1"]))
    if "vref1" in ref and abs(got["vref1"] - ref["vref1"]) > expect["vref_tol"]:
        misses.append("%s: step-2 Vref %d, reference %d" % (name, got["vref1"], ref["vref1"]))
    if circular(got["strobe_code"], ref["strobe_code"]) > expect["strobe_tol"]:
        misses.append("%s: strobe code %d, reference %d" % (name, got["strobe_code"],
                                                           ref["strobe_code"]))
    if abs(got["vref_code"] - ref["vref_code"]) > expect["vref_tol"]:
        misses.append("%s: Vref code %d, reference %d" % (name, got["vref_code"],
                                                         ref["vref_code"]))
    tolerance = expect["weight_tol"]
    for lane in range(8):
        if flags[lane]:
            continue
        if tolerance is not None and abs(got["tap_codes"][lane] - ref["tap_codes"][lane]) > tolerance:
            misses.append("%s: bit %d weight %d, reference %d" % (
                name, lane, got["tap_codes"][lane], ref["tap_codes"][lane]))
        if got["rotation"][lane] != ref["rotation"][lane]:
            misses.append("%s: bit %d rotation %d, reference %d" % (
                name, lane, got["rotation"][lane], ref["rotation"][lane]))
        read = got.get("read_back")
        if read is None or not read["pass"][lane] or read["words"][lane] != words_expected:
            misses.append("%s: bit %d read at the trained rotation is wrong" % (name, lane))
    return misses


def check_rule(case, results, refs):
    """Whether a case exercised what it names."""
    rule, warp = case["tap_rule"], case["strobe_warp"]
    misses = []
    if not refs:
        return misses
    got, ref = results["bytes"][0], refs[0]
    name = case["name"]
    if rule is not None and rule["kind"] == "dfe_only":
        lane = rule["bit"]
        if ref.get("tap_start", [0] * 8)[lane] < rule["opens"]:
            misses.append("%s: bit %d passes at tap 0, so no retry was needed" % (name, lane))
        if got["tap_start"][lane] < rule["opens"]:
            misses.append("%s: bit %d trained from tap %d" % (name, lane, got["tap_start"][lane]))
    if rule is not None and rule["kind"] == "flat_top":
        for lane in range(8):
            figures = ref["figures"][lane]
            run = [figures[c] for c in range(rule["first"], rule["last"] + 1)]
            if len(set(run)) != 1 or ref["tap_codes"][lane] != (rule["first"] + rule["last"]) // 2:
                misses.append("%s: bit %d figure is not flat and best over %d..%d" % (
                    name, lane, rule["first"], rule["last"]))
                break
    if rule is not None and rule["kind"] == "dip":
        at = rule["at"]
        passed = [lane for lane in range(8) if ref["figures"][lane][at] < ref["figures"][lane][at - 1]
                  and ref["tap_codes"][lane] > at]
        if len(passed) < 4:
            misses.append("%s: only %d bits have their best after the dip at %d"
                          % (name, len(passed), at))
    if warp is not None and warp["kind"] in ("shift", "unequal") and "window" in ref:
        first, last = ref["window"]
        if (warp["centre"] - first) % STROBE_CODES > (last - first) % STROBE_CODES:
            misses.append("%s: window %d..%d does not hold the placed window's centre %d"
                          % (name, first, last, warp["centre"]))
        if (warp["kind"] == "shift" or warp.get("across_wrap")) and first <= last:
            misses.append("%s: window %d..%d does not cross the wrap" % (name, first, last))
    if warp is not None and warp["kind"] == "rotate" and not all(ref["flags"]):
        if min(r for r, f in zip(ref["rotation"], ref["flags"]) if not f) < 16:
            misses.append("%s: rotation below 16" % name)
    return misses


def check_write(case, lanes):
    if lanes is None:
        return ["%s: no write words" % case["name"]]
    misses = []
    bits = numpy.array([(word >> i) & 1 for word in lanes[0] for i in range(8)], numpy.int8)
    ones = numpy.flatnonzero(bits)
    if len(ones) == 0:
        return ["%s: tx_word stayed 0" % case["name"]]
    stream = bits[ones[0]:]
    errors = int((stream[7:] != (stream[:-7] ^ stream[1:-6])).sum())
    if len(stream) < 256 or errors:
        misses.append("%s: tx_word is not PRBS7 (%d errors in %d bits)" % (
            case["name"], errors, len(stream)))
    if any(lane != lanes[0] for lane in lanes[1:]):
        misses.append("%s: lanes differ" % case["name"])
    return misses


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------
def reset_test(workdir, rtl=ROOT / "rtl"):
    """Unknown output bits after reset, from the Icarus reset test."""
    sources = [Path(rtl) / name for name in training.SOURCES if not name.startswith("bench/")]
    binary = Path(workdir) / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(RESET_TEST)]
                           + [str(s) for s in sources], capture_output=True, text=True)
    if build.returncode:
        raise CaseError("reset test did not build:\n%s" % build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    found = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    if run.returncode or len(found) != 1:
        raise CaseError("reset test printed no count:\n%s%s" % (run.stdout, run.stderr))
    return int(found[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--case", action="append", help="run only the named cases")
    args = parser.parse_args(argv)
    start_cpu = spice.cpu_seconds()
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    cases = [load_case(path) for path in case_files()]
    if args.case:
        cases = [case for case in cases if case["name"] in args.case]
        if not cases:
            raise CaseError("no case named %s" % ", ".join(args.case))

    entries, prepared = [], {}
    for case in cases:
        jobs = prepare(case, workdir)
        prepared[case["name"]] = jobs
        entries.append({
            "name": case["name"],
            "bytes": [{key: job[key] for key in ("params", "bits", "neighbour_seed",
                                                  "vref_start")} for job in jobs],
            "postamble_ui": case["dram"]["postamble_ui"],
            "strobe": case["dram"]["strobe"],
            "read_back": True,
            "write_test": case["write_test"],
            "limit_clk": LIMIT_CLK,
        })
    job = workdir / "job.json"
    result = workdir / "result.json"
    if result.exists():
        result.unlink()
    job.write_text(json.dumps({"model": MODEL, "cases": entries, "result": str(result)}) + "\n")
    training.run_cocotb(workdir, "bench_cases", "bench_job", {"SAMPHIRE_JOB": str(job)},
                        [ROOT / "tests" / "logic"])
    results = json.loads(result.read_text())

    from samphire.model.byte import ByteModel

    words = burst_words()
    failures = []
    cal_fail_flagged = 0
    for case in cases:
        name = case["name"]
        misses = []
        if name not in results:
            misses.append("%s: no result" % name)
        else:
            refs = []
            for index, job in enumerate(prepared[name]):
                model = ByteModel(job["model_params"], job["model_bits"], job["neighbour_seed"])
                got = results[name]["bytes"][index]
                anchor = None if got["hung"] or all(got["flags"]) else got
                ref = Reference(model, job["vref_start"], case["dram"]["postamble_ui"],
                                case["dram"]["strobe"]).run(anchor)
                refs.append(ref)
                misses += check_byte(case, index, results[name]["bytes"][index], ref, words)
            misses += check_rule(case, results[name], refs)
            if case["write_test"]:
                misses += check_write(case, results[name].get("write"))
            if not case["dram"]["strobe"]:
                got = results[name]["bytes"][0]
                cal_fail_flagged = int(not got["hung"] and got["cal_fail"] and all(got["flags"])
                                       and got["words"] == 0 and got["checks"] > 0)
        for miss in misses:
            print("# miss %s" % miss)
        failures.append(bool(misses))
        got = results.get(name, {}).get("bytes", [])
        print("# case %-16s %s  checks %s  clk %s" % (
            name, "fail" if misses else "pass", [b["checks"] for b in got],
            [b["clk_total"] for b in got]))

    unknowns = reset_test(workdir)
    print("failures = %d" % sum(failures))
    print("cal_fail_flagged = %d" % cal_fail_flagged)
    print("reset_unknowns = %d" % unknowns)
    print("cases = %d" % len(cases))
    print("cpu_s = %.1f" % (spice.cpu_seconds() - start_cpu))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

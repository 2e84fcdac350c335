# ----------------------------------------------------------------------------
# test_model_byte.py: byte stream, spreads, closed and stuck bits
# ----------------------------------------------------------------------------

import time

import numpy
import pytest

import test_model_fixture as fixture
from samphire.measure import prbs
from samphire.model import byte, train
from samphire.model.byte import BitSpec, ByteModel
from samphire.model.link import ModelError
from samphire.model.params import STROBE_CODES, TAP_CODES, UI, VREF_CODES

PATTERN = prbs.read_burst()


@pytest.fixture(scope="module")
def pop():
    return fixture.channel_params("pop")


def ideal(params, **change):
    bits = [BitSpec() for _ in range(8)]
    for index, spec in change.items():
        bits[int(index[1:])] = spec
    return ByteModel(params, bits, 7)


def aligned(stream):
    """Shift at which each row carries the whole pattern, or -1."""
    out = []
    for row in stream:
        text = "".join(map(str, row))
        out.append(text.find("".join(map(str, PATTERN))))
    return out


# ----------------------------------------------------------------------------
# Stream
# ----------------------------------------------------------------------------
def test_stream_carries_the_burst_in_twenty_words(pop):
    model = ideal(pop)
    stream = model.stream(128, 50, [0] * 8, PATTERN)
    assert stream.shape == (8, 160) and stream.dtype == numpy.int8
    shifts = aligned(stream)
    assert len(set(shifts)) == 1 and shifts[0] >= 0
    assert not stream[:, :shifts[0]].any()
    assert model.stream(128, 50, [0] * 8, PATTERN, postamble_ui=8).shape == (8, 152)
    assert model.stream(128, 50, [0] * 8, PATTERN, preamble_ui=8, postamble_ui=0).shape == (8, 136)


def test_half_a_strobe_period_swaps_the_slices(pop):
    model = ideal(pop)
    first = aligned(model.stream(100, 50, [0] * 8, PATTERN))[0]
    later = aligned(model.stream(100 + STROBE_CODES // 2, 50, [0] * 8, PATTERN))[0]
    assert first >= 0 and later == first - 1


def test_stream_is_fast(pop):
    model = ByteModel(pop, byte.spread("typical", 1)[:8], 3)
    model.stream(0, 50, [5] * 8, PATTERN)
    start = time.perf_counter()
    for code in range(0, 256, 8):
        model.stream(code, 50, [5] * 8, PATTERN)
    each = (time.perf_counter() - start) / 32
    assert each < 20e-3, "stream took %.1f ms a call" % (each * 1e3)


def test_stuck_bits_hold_their_level(pop):
    model = ideal(pop, b2=BitSpec(stuck=1), b5=BitSpec(stuck=0))
    stream = model.stream(128, 50, [0] * 8, PATTERN)
    assert stream[2].all() and not stream[5].any()
    assert aligned(stream)[0] >= 0


def test_offset_moves_the_trip_point(pop):
    base = ideal(pop).stream(128, 50, [0] * 8, PATTERN)
    up = ideal(pop, b0=BitSpec(offset=0.02)).stream(128, 42, [0] * 8, PATTERN)
    assert numpy.array_equal(base[0], up[0])


def test_crosstalk_adds_the_neighbours_slope(pop):
    clean = ideal(pop)
    coupled = ideal(pop, b3=BitSpec(crosstalk=2e-12))
    codes = numpy.array([128])
    x0 = clean.inputs(codes, PATTERN, 16, 160)
    x1 = coupled.inputs(codes, PATTERN, 16, 160)
    phases = clean.link.sample_phases(codes, 16)
    slope = clean.link.coupled_input(coupled.aggressors(128)[3], phases, 160)
    assert numpy.allclose(x1[3] - x0[3], 2e-12 * slope, atol=1e-12)
    assert numpy.array_equal(x1[:3], x0[:3])
    assert numpy.abs(x1[3] - x0[3]).max() > 1e-3


def test_tap_steps_stand_in_for_the_table(pop):
    steps = [fixture.tap_step(code) for code in range(TAP_CODES)]
    measured = ideal(pop)
    own = ideal(pop, b4=BitSpec(tap_steps=steps))
    assert numpy.allclose(own.tables[4], measured.tables[4], atol=1e-12)
    dip = list(steps)
    dip[16] = 0.3
    with pytest.raises(ModelError):
        ideal(pop, b4=BitSpec(tap_steps=dip))
    dip[16] = steps[2]
    changed = ideal(pop, b4=BitSpec(tap_steps=dip))
    assert numpy.allclose(changed.tables[4, 16], measured.tables[4, 2])


# ----------------------------------------------------------------------------
# Closed bit
# ----------------------------------------------------------------------------
def test_closed_bit_fails_at_every_setting():
    params = fixture.channel_params("board")
    bits = byte.spread("closed", 1)[8:]
    model = ByteModel(params, bits, 2)
    closed = byte.CLOSED_BIT - 8
    assert bits[closed].closed

    # bound over every strobe, Vref and tap code
    assert byte.closed_margin(model, closed) < 0
    open_bits = [b for b in range(8) if b != closed]
    assert all(byte.closed_margin(model, b) > 0 for b in open_bits)

    # and a sample of the settings through the stream
    for vref in (0, 50, VREF_CODES - 1):
        for tap in (0, 31):
            passes = train.strobe_passes(model, vref, [tap] * 8, PATTERN)
            assert not passes[closed].any()
            assert not model.decisions(numpy.arange(0, 256, 32), vref, [tap] * 8,
                                       PATTERN)[closed].any()
    assert train.strobe_passes(model, 50, [10] * 8, PATTERN)[open_bits].any(axis=1).all()


# ----------------------------------------------------------------------------
# Spreads
# ----------------------------------------------------------------------------
def test_spreads_are_fixed_by_their_seeds():
    first = byte.spread("typical", 1)
    again = byte.spread("typical", 1)
    other = byte.spread("typical", 2)
    assert len(first) == 16 and first == again and first != other
    skew = numpy.array([b.skew for b in first])
    offset = numpy.array([b.offset for b in first])
    crosstalk = numpy.array([b.crosstalk for b in first])
    assert 0.4 * byte.SKEW_RMS < skew.std() < 2 * byte.SKEW_RMS
    assert 0.4 * byte.OFFSET_RMS < offset.std() < 2 * byte.OFFSET_RMS
    assert (crosstalk >= 0).all() and 0.5e-12 < crosstalk.mean() < 1.5e-12
    assert all(b == BitSpec() for b in byte.spread("ideal", 1))
    assert [b.closed for b in byte.spread("closed", 1)].count(True) == 1
    with pytest.raises(ModelError):
        byte.spread("wide", 1)
    with pytest.raises(ModelError):
        byte.spread("typical", -1)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("bits", [
    None,
    [BitSpec()] * 7,
    [BitSpec()] * 7 + ["bit"],
    [BitSpec()] * 7 + [BitSpec(stuck=2)],
    [BitSpec()] * 7 + [BitSpec(stuck=True)],
    [BitSpec()] * 7 + [BitSpec(closed="yes")],
    [BitSpec()] * 7 + [BitSpec(skew=float("nan"))],
    [BitSpec()] * 7 + [BitSpec(skew=2 * UI)],
    [BitSpec()] * 7 + [BitSpec(crosstalk=-1e-12)],
    [BitSpec()] * 7 + [BitSpec(offset=None)],
    [BitSpec()] * 7 + [BitSpec(tap_steps=[0.01] * 31)],
])
def test_garbled_bits_raise(pop, bits):
    with pytest.raises(ModelError):
        ByteModel(pop, bits, 1)


@pytest.mark.parametrize("call", [
    dict(strobe_code=256), dict(strobe_code=-1), dict(strobe_code=1.5),
    dict(vref_code=128), dict(vref_code=None),
    dict(tap_codes=[0] * 7), dict(tap_codes=[0] * 7 + [32]), dict(tap_codes=None),
    dict(pattern=[0, 1, 2]), dict(pattern=[]), dict(pattern=None),
    dict(preamble_ui=15), dict(postamble_ui=-2),
])
def test_garbled_stream_calls_raise(pop, call):
    model = ideal(pop)
    arguments = dict(strobe_code=128, vref_code=50, tap_codes=[0] * 8, pattern=PATTERN)
    arguments.update(call)
    with pytest.raises(ModelError):
        model.stream(**arguments)


def test_missing_neighbour_seed_raises(pop):
    with pytest.raises(ModelError):
        ByteModel(pop, [BitSpec()] * 8, None)

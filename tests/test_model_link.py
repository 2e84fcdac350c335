# ----------------------------------------------------------------------------
# test_model_link.py: pad, summer, tap and slicer equations
# ----------------------------------------------------------------------------

import dataclasses

import numpy
import pytest

import test_model_fixture as fixture
from samphire.measure import prbs
from samphire.model import link
from samphire.model.byte import BitSpec, ByteModel
from samphire.model.link import Link, ModelError
from samphire.model.params import UI

LINEAR = 30.0               # saturation far above any input, so the summer is linear
H0, H1 = 0.2, 10 * fixture.TAP_SPAN / 31     # h1 that code 10 cancels


def linear_model(values, **options):
    """Triangles whose peaks fall on the pulse's grid, sampled on their peaks."""
    t, v = fixture.cursors(values, start=2 * UI, step=UI / 100)
    options.setdefault("summer_tau", 0.0)
    options.setdefault("duty_error", 0.0)
    params = fixture.from_pulse(t, v, saturation=LINEAR, **options)
    return ByteModel(params, [BitSpec() for _ in range(8)], 1)


# ----------------------------------------------------------------------------
# Summer input
# ----------------------------------------------------------------------------
def test_pole_follows_a_ramp_and_a_step_exactly():
    dt, tau = 1e-12, 5e-12
    t = numpy.arange(200) * dt
    step = numpy.where(t >= 10 * dt, 1.0, 0.0)
    ramp = numpy.clip((t - 10 * dt) / dt, 0.0, 1.0)      # one-sample ramp to 1
    out = link.pole(ramp, dt, tau)
    later = t > 11 * dt
    a = numpy.exp(-dt / tau)
    exact_ramp_end = 1 - tau / dt * (1 - a)
    expected = 1 - (1 - exact_ramp_end) * numpy.exp(-(t[later] - 11 * dt) / tau)
    assert numpy.allclose(out[later], expected, atol=1e-12)
    assert numpy.array_equal(link.pole(step, dt, 0.0), step)


def test_bit_sum_is_the_sum_of_shifted_pulses():
    model = linear_model([H0, H1, 0.03])
    bits = prbs.prbs7(40, 0x35)
    first = numpy.array([-3 * UI + 17e-12, 2e-12])
    got = model.link.bit_sum(bits, first, 48)
    for row, start in enumerate(first):
        for j in (0, 5, 21, 47):
            direct = sum(b * numpy.interp(start + (j - k) * UI, model.link.pulse_t,
                                          model.link.pulse, left=0, right=0)
                         for k, b in enumerate(bits))
            assert got[row, j] == pytest.approx(direct, abs=1e-12)


def test_skew_delays_the_bit_and_crosstalk_adds_the_neighbours_slope():
    model = linear_model([H0])
    lk = model.link
    phases = lk.sample_phases(128, 16)
    bits = numpy.zeros(20)
    bits[5] = 1
    plain = lk.summer_input(bits, phases, 40)
    late = lk.summer_input(bits, phases, 40, skew=20e-12)
    j = int(numpy.argmax(plain))
    assert plain[j] == pytest.approx(H0, rel=1e-9)
    assert late[j] == pytest.approx(H0 * (1 - 20e-12 / UI), rel=1e-9)

    coupled = lk.coupled_input(bits, phases, 40)
    rising = j - 1 if j % 2 else j - 1
    expected = numpy.interp(phases[rising % 2] + (rising - 5) * UI, lk.pulse_t, lk.slope)
    assert coupled[rising] == pytest.approx(expected, rel=1e-9)
    assert expected > 0


# ----------------------------------------------------------------------------
# Summer transfer and tap
# ----------------------------------------------------------------------------
def test_lookup_interpolates_and_holds_the_ends():
    model = linear_model([H0], gain=3.0)
    lk = model.link
    table = lk.table
    x = numpy.array([-5.0, fixture.SWEEP_VREF + 0.01, 5.0])
    values = lk.lookup(table, 0, 0, x)
    assert values[1] == pytest.approx(3.0 * 0.01, rel=1e-6)
    assert values[0] == table[0, 0, 0] and values[2] == table[0, 0, -1]


@pytest.mark.parametrize("code", [0, 7, 31])
def test_previous_one_subtracts_the_tap_and_previous_zero_adds_it(code):
    model = linear_model([H0])
    x = numpy.full((8, 1, 4), fixture.SWEEP_VREF + 0.02)
    low, high = model.outputs(x, 50, [code] * 8)
    tap = fixture.tap_step(code)
    middle = 3.0 * (0.02 - (50 * 2.5e-3 - fixture.SWEEP_VREF))
    assert numpy.allclose(low, middle + tap, atol=1e-9)
    assert numpy.allclose(high, middle - tap, atol=1e-9)


def test_h1_is_cancelled_at_its_code_and_not_at_code_0():
    model = linear_model([H0, H1])
    pattern = prbs.read_burst()
    spreads = {}
    for code in (0, 10):
        run = model.run([128], 50, [code] * 8, pattern)
        decisions = run["decisions"][0, 0]
        y = (run["low"] + run["w"] * (run["high"] - run["low"]))[0, 0]
        lead = model.link.bit_at_edge(model.link.sample_phases(128, 16), 0.0)
        ones = [y[j] for j in range(20, 140) if pattern[j - lead[j % 2]] == 1]
        spreads[code] = numpy.ptp(ones)
        sent = [pattern[j - lead[j % 2]] for j in range(20, 140)]
        assert numpy.array_equal(decisions[20:140], sent)
    assert spreads[0] == pytest.approx(3.0 * H1, rel=1e-3)
    assert spreads[10] < 1e-3 * spreads[0]


def test_tap_settles_through_the_pole_after_the_loop_delay():
    tau = 20e-12
    model = linear_model([H0], summer_tau=tau, loop_delay=90e-12)
    lk = model.link
    low = numpy.full((1, 8), -1.0)
    low[0, 2] = 1.0                 # a 1 at edge 2 steers edge 3
    high = low.copy()
    decisions, w, target, start = lk.decide(low, high)
    assert list(decisions[0]) == [0, 0, 1, 0, 0, 0, 0, 0]
    assert target[0, 3] == 1 and w[0, 2] == 0
    elapsed = lk.switch_to_sample[1]
    assert elapsed == pytest.approx(UI + 12e-12 - 90e-12)
    assert w[0, 3] == pytest.approx(1 - numpy.exp(-elapsed / tau), rel=1e-9)
    after = lk.tap_state(target, start, numpy.array([elapsed]))[0, 3, 0]
    assert after == pytest.approx(w[0, 3])


def test_tap_switching_after_the_sample_leaves_the_old_state():
    model = linear_model([H0], summer_tau=5e-12, loop_delay=140e-12)
    lk = model.link
    assert lk.switch_to_sample.max() < 0
    low = numpy.full((1, 8), -1.0)
    low[0, 2] = 1.0
    decisions, w, _, _ = lk.decide(low, low.copy())
    assert w[0, 3] == pytest.approx(0.0, abs=1e-12)
    assert w[0, 5] == pytest.approx(1.0, abs=1e-6)


def test_scalar_and_array_decisions_agree():
    model = linear_model([H0, H1, 0.02], summer_tau=25e-12, loop_delay=95e-12)
    run = model.run(numpy.arange(0, 256, 4), 50, [12] * 8, prbs.read_burst())
    wide = model.link.decide(run["low"], run["high"])
    narrow = model.link.decide_lanes(run["low"], run["high"])
    assert run["low"].size // run["count"] > link.SCALAR_LANES
    for a, b in zip(wide, narrow):
        assert numpy.array_equal(a, b)


# ----------------------------------------------------------------------------
# Garbled parameters
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"pulse_v": None},
    {"pulse_t": []},
    {"transfer": None},
    {"transfer": [[[0.0]]]},
    {"sweep_v": [0.1, 0.1, 0.2]},
    {"summer_tau": float("nan")},
    {"summer_delay": -1e-12},
    {"slicer_instant": "fast"},
    {"strobe_codes": [10, 64, 128, 192]},
    {"strobe_delays": [4e-10, 3e-10, 5e-10, 6e-10]},
    {"duty_error": UI},
    {"loop_delay": 5 * UI},
])
def test_garbled_parameters_raise(change):
    t, v = fixture.cursors([H0])
    params = dataclasses.replace(fixture.from_pulse(t, v), **change)
    with pytest.raises(ModelError):
        Link(params)


def test_pulse_with_nan_and_narrow_sweep_raise():
    t, v = fixture.cursors([H0])
    params = fixture.from_pulse(t, v)
    broken = list(params.pulse_v)
    broken[10] = float("nan")
    with pytest.raises(ModelError):
        Link(dataclasses.replace(params, pulse_v=broken))
    narrow = numpy.array(params.transfer)[:, :, 95:105]
    with pytest.raises(ModelError):
        Link(dataclasses.replace(params, transfer=narrow.tolist(),
                                 sweep_v=params.sweep_v[95:105]))
    with pytest.raises(ModelError):
        Link({"corner": "tt"})

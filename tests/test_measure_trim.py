# ----------------------------------------------------------------------------
# test_measure_trim.py: duty-cycle trim table
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure import trim

PERIOD = 208.33e-12
CODES = [0, 1, 2, 4, 8, 16, 32, 63, -1, -2, -4, -8, -16, -32, -63, 0]


def phases(slope_a, slope_b, base_a=40e-12, base_b=144e-12, codes=CODES):
    """clk_a later by slope_a a step at negative codes, clk_b by slope_b
    at positive codes, both modulo the period."""
    codes = numpy.array(codes)
    a = base_a + slope_a * numpy.clip(-codes, 0, None)
    b = base_b + slope_b * numpy.clip(codes, 0, None)
    return a % PERIOD, b % PERIOD


def test_known_table():
    a, b = phases(0.45e-12, 0.5e-12)
    table = trim.trim_table(CODES, a, b, PERIOD)
    assert table["p8"] == pytest.approx(4.0e-12, abs=1e-16)
    assert table["n8"] == pytest.approx(3.6e-12, abs=1e-16)
    assert table["p63"] == pytest.approx(31.5e-12, abs=1e-16)
    assert table["n1"] == pytest.approx(0.45e-12, abs=1e-16)
    assert table["range"] == pytest.approx(28.35e-12, abs=1e-16)
    assert table["step"] == pytest.approx(0.45e-12, abs=1e-16)
    assert table["cross"] == 0.0 and table["repeat"] == 0.0
    assert sorted(k for k in table if k[0] in "pn") == sorted(
        ["p%d" % k for k in trim.STEPS] + ["n%d" % k for k in trim.STEPS])


def test_range_takes_the_smaller_sign_either_way():
    a, b = phases(0.5e-12, 0.45e-12)
    table = trim.trim_table(CODES, a, b, PERIOD)
    assert table["range"] == pytest.approx(28.35e-12, abs=1e-16)
    assert table["p63"] == pytest.approx(28.35e-12, abs=1e-16)
    assert table["n63"] == pytest.approx(31.5e-12, abs=1e-16)


def test_signs_read_their_own_clock():
    # a trim wired to the wrong phases shows no trim and a large cross move
    codes = numpy.array(CODES)
    a = 40e-12 + 0.5e-12 * numpy.clip(codes, 0, None)
    b = 144e-12 + 0.4e-12 * numpy.clip(-codes, 0, None)
    table = trim.trim_table(CODES, a, b, PERIOD)
    assert table["p63"] == pytest.approx(0.0, abs=1e-16)
    assert table["n63"] == pytest.approx(0.0, abs=1e-16)
    assert table["range"] == pytest.approx(0.0, abs=1e-16)
    assert table["cross"] == pytest.approx(31.5e-12, abs=1e-16)


def test_a_phase_across_the_period_boundary_unwraps():
    a, b = phases(0.45e-12, 0.5e-12, base_b=PERIOD - 3e-12)
    table = trim.trim_table(CODES, a, b, PERIOD)
    assert table["p63"] == pytest.approx(31.5e-12, abs=1e-16)
    assert table["p4"] == pytest.approx(2.0e-12, abs=1e-16)


def test_repeat_reads_the_last_code_0():
    a, b = phases(0.45e-12, 0.5e-12)
    b[-1] += 0.3e-12
    a[-1] -= 0.1e-12
    assert trim.trim_table(CODES, a, b, PERIOD)["repeat"] == pytest.approx(0.3e-12, abs=1e-16)
    b[-1] -= 0.6e-12
    assert trim.trim_table(CODES, a, b, PERIOD)["repeat"] == pytest.approx(-0.3e-12, abs=1e-16)


def test_wrapped_folds_about_zero():
    assert trim.wrapped(PERIOD - 1e-12, PERIOD) == pytest.approx(-1e-12)
    assert trim.wrapped(-PERIOD + 2e-12, PERIOD) == pytest.approx(2e-12)


@pytest.mark.parametrize("drop", [0, 7, 14])
def test_a_missing_code_raises(drop):
    codes = [c for c in CODES if c != CODES[drop]]
    a, b = phases(0.45e-12, 0.5e-12, codes=codes)
    with pytest.raises(ValueError):
        trim.trim_table(codes, a, b, PERIOD)


def test_garbled_input_raises():
    a, b = phases(0.45e-12, 0.5e-12)
    bad = a.copy()
    bad[3] = numpy.nan
    for args in [(CODES, bad, b, PERIOD), (CODES, a[:-1], b, PERIOD),
                 (CODES[:-1] + [0.5], a, b, PERIOD), (CODES, a, b, None),
                 (CODES, a, b, -PERIOD), ([], [], [], PERIOD), (CODES, a, "b", PERIOD)]:
        with pytest.raises(ValueError):
            trim.trim_table(*args)

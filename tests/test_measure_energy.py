# ----------------------------------------------------------------------------
# test_measure_energy.py: supply energy and energy per bit
# ----------------------------------------------------------------------------

import numpy
import pytest

from samphire.measure.energy import energy, energy_per_bit

TIME = numpy.linspace(0, 2e-9, 2001)


# ----------------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------------
def test_constant_current_from_a_delivering_supply():
    current = numpy.full_like(TIME, -1e-3)
    assert energy(TIME, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-12, rel=1e-9)
    assert energy(TIME, current, 0.7, 0.25e-9, 1.75e-9) == pytest.approx(1.05e-12, rel=1e-9)


def test_window_ends_between_samples():
    current = numpy.full_like(TIME, -2e-3)
    assert energy(TIME, current, 0.5, 0.3004e-9, 0.7006e-9) == \
        pytest.approx(0.5 * 2e-3 * 0.4002e-9, rel=1e-9)


def test_voltage_waveform_and_current_ramp():
    voltage = numpy.full_like(TIME, 0.7)
    voltage[TIME > 1e-9] = 0.35
    current = -1e-3 * TIME / 2e-9
    expected = 0.7 * 0.5e-3 * 1e-9 / 2
    assert energy(TIME, current, voltage, 0, 1e-9) == pytest.approx(expected, rel=1e-6)


def test_sign_flipped_supply_raises():
    with pytest.raises(ValueError):
        energy(TIME, numpy.full_like(TIME, 1e-3), 0.7, 0, 1e-9)
    with pytest.raises(ValueError):
        energy(TIME, numpy.full_like(TIME, -1e-3), -0.7, 0, 1e-9)


def test_net_energy_counts_returned_charge():
    current = numpy.where(TIME < 1e-9, -1e-3, 0.5e-3)
    assert energy(TIME, current, 1.0, 0, 2e-9) == pytest.approx(0.5e-12, rel=1e-3)
    with pytest.raises(ValueError):
        energy(TIME, current, 1.0, 1.1e-9, 2e-9)


@pytest.mark.parametrize("case", ["zero", "nan", "backwards", "shape", "window_order",
                                  "outside", "missing_voltage", "voltage_shape", "empty"])
def test_energy_rejects_garbled_input(case):
    t = TIME.copy()
    current = numpy.full_like(t, -1e-3)
    voltage, t0, t1 = 0.7, 0, 1e-9
    if case == "zero":
        current[:] = 0
    elif case == "nan":
        current[5] = numpy.nan
    elif case == "backwards":
        t[5] = t[4]
    elif case == "shape":
        current = current[:-1]
    elif case == "window_order":
        t0, t1 = t1, t0
    elif case == "outside":
        t1 = 3e-9
    elif case == "missing_voltage":
        voltage = None
    elif case == "voltage_shape":
        voltage = numpy.full(10, 0.7)
    elif case == "empty":
        t, current = t[:0], current[:0]
    with pytest.raises(ValueError):
        energy(t, current, voltage, t0, t1)


# ----------------------------------------------------------------------------
# energy_per_bit
# ----------------------------------------------------------------------------
def test_weighted_energy_per_bit():
    parts = {"summer": 12.8e-12, "strobe": 25.6e-12}
    weights = {"summer": 1.0, "strobe": 1 / 8}
    assert energy_per_bit(parts, 128, weights) == pytest.approx(0.125, rel=1e-12)
    weights = {"summer": 1 / 8, "strobe": 1.0}
    assert energy_per_bit(parts, 128, weights) == pytest.approx(0.2125, rel=1e-12)


@pytest.mark.parametrize("parts, bits, weights", [
    ({"summer": 1e-12}, 128, {"summer": 1.0, "strobe": 0.125}),
    ({"summer": 1e-12, "strobe": 1e-12}, 128, {"summer": 1.0}),
    ({"summer": 1e-12}, 0, {"summer": 1.0}),
    ({"summer": 1e-12}, 12.8, {"summer": 1.0}),
    ({"summer": -1e-12}, 128, {"summer": 1.0}),
    ({"summer": None}, 128, {"summer": 1.0}),
    ({"summer": numpy.nan}, 128, {"summer": 1.0}),
    ({"summer": 1e-12}, 128, {"summer": 0.0}),
    ({}, 128, {}),
    ({"summer": 1e-12}, 128, None)])
def test_energy_per_bit_rejects_bad_parts(parts, bits, weights):
    with pytest.raises(ValueError):
        energy_per_bit(parts, bits, weights)

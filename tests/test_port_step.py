# ==============================================================================
# test_port_step.py : trim step through the ports against the pins
# ==============================================================================

import math

import pytest

from alder.trim import (TrimError, array_gain, bracket_steps, step_error_pct, trim,
                        value_at_boundary)

HALF_LSB = 1e-3 / 1.024
STEP = 0.571e-3
GAIN = 0.953
RESOLUTION = 20e-6       # the bench's bisection bracket at the ports


# ------------------------------------------------------------------------------
# Synthetic converter
# ------------------------------------------------------------------------------

class Ports:
    """DOUT[9] of a converter whose comparator trips at native + (code -
    15.5) * step on its pins, and whose pins see GAIN * (vd - LSB/2) plus
    CHARGE. Every decision records the pin value, as the bench does."""

    def __init__(self, native=0.1e-3, step=STEP, gain=GAIN, charge=-20e-6):
        self.native, self.step, self.gain, self.charge = native, step, gain, charge
        self.plates = {}

    def pins(self, vd):
        return self.gain * (vd - HALF_LSB) + self.charge

    def __call__(self, code, vd):
        value = self.pins(vd)
        decision = int(value > self.native + (code - 15.5) * self.step)
        self.plates.setdefault(code, {})[vd] = (decision, value)
        return decision


def port_figures(ports, gain):
    result = trim(ports, input_offset=HALF_LSB, resolution=RESOLUTION)
    port, pin = bracket_steps(result, ports.plates, HALF_LSB)
    return port, pin, step_error_pct(port, pin, gain)


# ------------------------------------------------------------------------------
# Whole figure
# ------------------------------------------------------------------------------

def test_sound_trim_reads_zero():
    port, pin, error = port_figures(Ports(), GAIN)
    assert pin == pytest.approx(STEP, abs=GAIN * RESOLUTION)
    assert port == pytest.approx(STEP / GAIN, abs=RESOLUTION)
    assert error < 0.01


def test_wrong_array_gain_reads_its_error():
    assert port_figures(Ports(gain=GAIN * 0.86), GAIN)[2] == pytest.approx(100 * (1 / 0.86 - 1),
                                                                          rel=1e-4)
    assert port_figures(Ports(gain=GAIN), GAIN / 2)[2] == pytest.approx(50, rel=1e-4)


def test_steps_do_not_depend_on_the_native_offset():
    for native in (-4e-3, 0.0, 3e-3):
        port, pin, error = port_figures(Ports(native=native), GAIN)
        assert pin == pytest.approx(STEP, abs=GAIN * RESOLUTION)
        assert error < 0.01


# ------------------------------------------------------------------------------
# Step error
# ------------------------------------------------------------------------------

def test_step_error_known_answers():
    assert step_error_pct(0.6e-3, 0.6e-3 * 0.95, 0.95) == pytest.approx(0)
    assert step_error_pct(0.5976e-3, 0.6612e-3, 0.953) == pytest.approx(13.866, abs=1e-3)
    assert step_error_pct(1.2e-3, 0.6e-3 * 0.95, 0.95) == pytest.approx(100)
    assert step_error_pct(0.3e-3, 0.6e-3 * 0.95, 0.95) == pytest.approx(50)


def test_step_error_in_both_orders():
    assert step_error_pct(0.6e-3, 0.5e-3, 0.95) == pytest.approx(14)
    assert step_error_pct(0.5e-3, 0.6e-3, 0.95) == pytest.approx(100 * (1 - 0.5 * 0.95 / 0.6))


def test_step_of_the_other_sign_fails_the_limit():
    assert step_error_pct(-0.6e-3, 0.57e-3, 0.95) > 100
    assert step_error_pct(0.6e-3, -0.57e-3, 0.95) > 100


@pytest.mark.parametrize("port, pin, gain", [
    (None, 0.57e-3, 0.95), (0.6e-3, math.nan, 0.95), (0.6e-3, 0.57e-3, "0.95"),
    (0.6e-3, 0.0, 0.95), (0.6e-3, 0.57e-3, 0.0), (0.6e-3, 0.57e-3, 1.05),
    (0.6e-3, 0.57e-3, True),
])
def test_step_error_rejects_garbled_input(port, pin, gain):
    with pytest.raises(TrimError):
        step_error_pct(port, pin, gain)


# ------------------------------------------------------------------------------
# Array gain
# ------------------------------------------------------------------------------

def test_array_gain_known_answer():
    side = ([10e-15] * 1024, 0.5e-12)
    assert array_gain([side]) == pytest.approx(10.24 / 10.74)
    assert array_gain([side, ([10e-15] * 1024, 1.0e-12)]) == pytest.approx(
        (10.24 / 10.74 + 10.24 / 11.24) / 2)


def test_array_gain_counts_the_whole_array():
    assert array_gain([([20e-15] * 1024, 0.5e-12)]) == pytest.approx(20.48 / 20.98)
    assert array_gain([([10e-15] * 512, 0.5e-12)]) == pytest.approx(5.12 / 5.62)


@pytest.mark.parametrize("sides", [
    [], [([], 0.5e-12)], [([10e-15, math.nan], 0.5e-12)], [([10e-15], -1e-15)],
    [([10e-15, -10e-15], 0.5e-12)], [([10e-15], None)],
])
def test_array_gain_rejects_garbled_input(sides):
    with pytest.raises(TrimError):
        array_gain(sides)


# ------------------------------------------------------------------------------
# Pin value at a boundary
# ------------------------------------------------------------------------------

def test_value_at_boundary_interpolates():
    points = {0.0: (0, -1.0), 1.0: (1, 1.0)}
    assert value_at_boundary(points, 0.5) == pytest.approx(0.0)
    assert value_at_boundary(points, 0.75) == pytest.approx(0.5)


def test_value_at_boundary_takes_the_nearest_inputs_in_any_order():
    points = {-2.0: (0, -9.0), 0.2: (0, 0.2), 0.4: (1, 0.6), 3.0: (1, 7.0)}
    assert value_at_boundary(points, 0.3) == pytest.approx(0.4)
    reordered = dict(reversed(list(points.items())))
    assert value_at_boundary(reordered, 0.3) == pytest.approx(0.4)


def test_value_at_boundary_with_the_falling_sense():
    points = {0.2: (1, 0.2), 0.4: (0, 0.6)}
    assert value_at_boundary(points, 0.3) == pytest.approx(0.4)


@pytest.mark.parametrize("points, boundary, message", [
    ({}, 0.3, "no decisions"),
    (None, 0.3, "no decisions"),
    ({0.2: (0, 0.2), 0.4: (0, 0.6)}, 0.3, "both decide"),
    ({0.2: (0, 0.2), 0.4: (1, 0.6)}, 0.5, "do not bracket"),
    ({0.2: (0, 0.2), 0.4: (1, 0.6)}, 0.1, "do not bracket"),
    ({0.2: (0, 0.2), 0.4: (1, math.inf)}, 0.3, "finite"),
    ({0.2: (0, 0.2), 0.4: (2, 0.6)}, 0.3, "not 0 or 1"),
    ({0.2: (0, 0.2), 0.4: (1, 0.6)}, math.nan, "finite"),
])
def test_value_at_boundary_rejects_bad_input(points, boundary, message):
    with pytest.raises(TrimError, match=message):
        value_at_boundary(points, boundary)


def test_bracket_steps_need_values_at_both_codes():
    ports = Ports()
    result = trim(ports, input_offset=HALF_LSB, resolution=RESOLUTION)
    del ports.plates[result.bracket[1]]
    with pytest.raises(TrimError, match="no pin values"):
        bracket_steps(result, ports.plates, HALF_LSB)

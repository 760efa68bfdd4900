# ==============================================================================
# test_model.py : conversion model against known answers
# ==============================================================================

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import adc, bench, model                            # noqa: E402

UNIT = 10.0e-15
GATE_VIN = list(np.linspace(0.0, 1.0, 11))


def parameters(msb_units=512, sigma=0.0, seed=5, noise_mv=0.0, offset_mv=0.0, **changes):
    """A parameter set with exact or randomly drawn unit capacitors."""
    rng = np.random.default_rng(seed)
    units = list(model.GROUP_UNITS)
    units[0] = msb_units

    def array():
        return [UNIT * float(np.sum(1 + sigma * rng.standard_normal(count))) for count in units]

    values = dict(vdd=1.2, temp=27.0, vref=1.0, cap_p=array(), cap_n=array(),
                  parasitic_p=250e-15, parasitic_n=250e-15, gate_vin=GATE_VIN,
                  gate_ohms=[2000.0] * len(GATE_VIN), topsw_ohms=1500.0,
                  driver_up_ohms=2500.0, driver_down_ohms=2000.0,
                  preamp_noise_mv=noise_mv, latch_noise_mv=0.0, offset_mv=offset_mv)
    values.update(changes)
    return SimpleNamespace(**values)


def sndr_of(values, seed=1):
    return model.sine_figures(model.Model(values, seed=seed))["sndr_db"]


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_ideal_converter_gives_the_quantisation_limit():
    assert sndr_of(parameters()) == pytest.approx(60.96, abs=0.3)


def test_comparator_noise_costs_what_it_adds():
    # 0.564 mV rms of quantisation noise and 0.564 mV of comparator noise
    # together lose 3 dB.
    assert sndr_of(parameters(noise_mv=0.564)) == pytest.approx(60.96 - 3.0, abs=0.4)


def test_sine_off_its_bin_fails():
    count = 4096
    phase = 2 * np.pi * 205.3 * np.arange(count) / count
    codes = np.round(511.5 + 480 * np.sin(phase))
    with pytest.raises(model.ModelError, match="not on its bin"):
        model.sndr_db(codes, 205)


def test_record_that_repeats_codes_fails():
    with pytest.raises(model.ModelError, match="share a factor"):
        model.sine(4096, 206, -1.0, 1.0)


def test_signal_on_another_bin_fails():
    codes = np.round(511.5 + 480 * np.sin(2 * np.pi * 301 * np.arange(4096) / 4096))
    with pytest.raises(model.ModelError, match="largest bin is 301"):
        model.sndr_db(codes, 205)


def test_sndr_of_a_known_record():
    # A full-scale sine plus a tenth of its amplitude at bin 615: 20 dB.
    time = np.arange(4096) / 4096
    codes = np.sin(2 * np.pi * 205 * time) + 0.1 * np.sin(2 * np.pi * 615 * time)
    assert model.sndr_db(codes, 205) == pytest.approx(20.0, abs=1e-6)
    assert model.enob(61.96) == pytest.approx(10.0, abs=1e-6)


# ------------------------------------------------------------------------------
# DAC slips
# ------------------------------------------------------------------------------

def test_msb_one_unit_short_is_minus_one_lsb_at_the_major_carry():
    dnl, _ = model.linearity(model.Model(parameters(msb_units=511)).thresholds())
    assert dnl[511 - 1] == pytest.approx(-1.0, abs=1e-3)
    assert np.argmin(dnl) == 511 - 1
    assert sndr_of(parameters(msb_units=511)) < sndr_of(parameters()) - 1.0


def test_msb_of_fifteen_groups_falls_below_45_db():
    assert sndr_of(parameters(msb_units=480, sigma=0.004)) < 45.0


def test_mismatch_of_the_kit_keeps_the_sndr_row():
    assert sndr_of(parameters(sigma=0.004, noise_mv=0.08)) > 57.0


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_ideal_thresholds_give_zero_dnl_and_inl():
    dnl, inl = model.linearity(model.Model(parameters()).thresholds())
    assert np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(inl)) < 1e-9


def test_one_wide_code_reads_in_its_own_place():
    # Code 300's upper edge moved up by half an LSB: +0.5 there, -0.5 above.
    step = 2.0 / 1024
    thresholds = (np.arange(1024) - 511.5) * step
    thresholds[301] += step / 2
    dnl, inl = model.linearity(thresholds)
    assert dnl[300 - 1] == pytest.approx(0.5, abs=1e-9)
    assert dnl[301 - 1] == pytest.approx(-0.5, abs=1e-9)
    assert inl[301 - 1] == pytest.approx(0.5, abs=1e-9)
    assert inl[300 - 1] == pytest.approx(0.0, abs=1e-9)


def test_garbled_thresholds_fail():
    with pytest.raises(model.ModelError):
        model.linearity(np.zeros(1000))
    thresholds = np.arange(1024.0)
    thresholds[7] = np.nan
    with pytest.raises(model.ModelError):
        model.linearity(thresholds)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def test_ktc_of_an_array_is_root_kt_over_c():
    values = parameters(parasitic_p=0.24e-12)
    side = model.Model(values).sides["p"]
    assert side.total == pytest.approx(10.47e-12, rel=0.01)
    values = parameters(cap_p=[10e-12] + [1e-15] * 10, parasitic_p=0.24e-12 - 10e-15)
    sigma = model.Model(values).ktc_sigma(model.Model(values).sides["p"])
    assert sigma == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 10.24e-12), rel=1e-6)
    assert sigma == pytest.approx(20.1e-6, rel=0.01)


def test_tracking_that_leaves_half_an_lsb():
    # A source step of VREF tracked through a constant loop of tau leaves
    # VREF exp(-T / tau); this tau leaves exactly LSB / 2.
    values = parameters(gate_ohms=[1e-6] * len(GATE_VIN))
    probe = model.Model(values)
    side = probe.sides["p"]
    tau = model.TRACK_TIME / math.log(1.0 / (adc.lsb(1.0) / 2))
    values.topsw_ohms = tau / side.array - bench.INPUT_OHMS
    side = model.Model(values).sides["p"]
    vin = np.full((1, model.TRACK_STEPS + 1), bench.VCM + 0.2)
    phi, held = model.Model(values).tracking(side, vin)
    error = phi * (0.2 - 1.0) + held - 0.2
    assert np.all(np.abs(error) == pytest.approx(adc.lsb(1.0) / 2, rel=1e-3))


def test_settling_of_a_slow_driver_shows():
    slow = parameters(driver_up_ohms=3e5, driver_down_ohms=3e5)
    assert sndr_of(slow) < sndr_of(parameters()) - 3.0


def test_six_levels_convert_exactly_with_the_right_sign():
    codes = (991, 31, 512, 255, 766, 511)
    inputs = [adc.level_for_code(code, 1.0) for code in codes]
    converted, differential = model.Model(parameters()).convert(*model.levels(inputs))
    assert list(converted) == list(codes)
    # The MSB trial of code 991 leaves TOPN above TOPP, that of 31 below.
    assert differential[0, 0] > 0 > differential[1, 0]


def test_switch_units_of_the_dac_side():
    gate, driver = model.switch_units()
    assert list(gate) == [16, 8, 4, 2, 1, 1, 1, 1, 1, 1, 1]
    assert list(driver) == list(gate)
    with pytest.raises(model.ModelError):
        model.switch_units("XGATE9 VIN BOT9 BS BSB VDD VSS alder_tgate units=16\n")


# ------------------------------------------------------------------------------
# Parameters and comparisons
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, value", [
    ("offset_mv", "0.3 mV"), ("vref", float("nan")), ("topsw_ohms", -5.0),
    ("cap_p", [UNIT] * 10), ("gate_ohms", [1.0] * 3), ("latch_noise_mv", -0.1)])
def test_garbled_parameter_fails(name, value):
    values = parameters()
    setattr(values, name, value)
    with pytest.raises(model.ModelError, match=name):
        model.Model(values)


def test_missing_parameter_fails():
    values = parameters()
    del values.parasitic_n
    with pytest.raises(model.ModelError, match="parasitic_n is missing"):
        model.Model(values)


def test_largest_difference_in_both_orders():
    assert model.largest_difference([1, 5, 2], [1, 2, 2]) == 3
    assert model.largest_difference([1, 2, 2], [1, 5, 2]) == 3
    assert model.largest_difference([0, -4, 1], [0, 0, 3]) == 4
    with pytest.raises(model.ModelError):
        model.largest_difference([1, 2], [1, 2, 3])
    with pytest.raises(model.ModelError):
        model.largest_difference([1, np.nan], [1, 2])


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def density_record(thresholds, count=1 << 17, signal_bin=4099):
    """Codes of an overdriven coherent sine through THRESHOLDS (in LSB)."""
    phase = 2 * np.pi * signal_bin * np.arange(count) / count
    level = 511.5 + 1.03 * 512 * np.sin(phase)
    return np.searchsorted(thresholds, level, side="right").astype(int)


def test_density_of_an_ideal_quantiser():
    dnl, inl = model.density_linearity(density_record(np.arange(1, 1024, dtype=float)))
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


def test_density_finds_a_wide_code_in_its_place():
    edges = np.arange(1, 1024, dtype=float)
    edges[600] += 0.5                          # code 600 half an LSB wider
    dnl, _ = model.density_linearity(density_record(edges))
    assert dnl[600 - 1] == pytest.approx(0.5, abs=0.06)
    assert dnl[601 - 1] == pytest.approx(-0.5, abs=0.06)


def test_density_of_a_short_or_garbled_record_fails():
    with pytest.raises(model.ModelError, match="at least"):
        model.density_linearity(np.arange(1000) % 1024)
    with pytest.raises(model.ModelError, match="whole codes"):
        model.density_linearity(np.full(1 << 15, 0.5))
    with pytest.raises(model.ModelError, match="both end codes"):
        model.density_linearity(np.arange(1 << 15) % 1000 + 10)


def test_a_model_without_the_dummy_fails_the_top_plate_row():
    # Dropping the dummy unit is a gain error of 1/1024, about 0.47 LSB at
    # code 991. It leaves every code of the six levels right but moves the
    # decisions near threshold by more than the row's 0.33 mV.
    codes = (991, 31, 512, 255, 766, 511)
    inputs = [adc.level_for_code(code, 1.0) for code in codes]
    full = parameters()
    without = parameters()
    without.cap_p = full.cap_p[:-1] + [1e-21]
    without.cap_n = full.cap_n[:-1] + [1e-21]
    first, near = model.Model(full).convert(*model.levels(inputs))
    second, other = model.Model(without).convert(*model.levels(inputs))
    assert list(first) == list(second) == list(codes)
    window = np.abs(near) < 16 * adc.lsb(1.0)
    assert model.largest_difference(near[window], other[window]) > 0.33e-3

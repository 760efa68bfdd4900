# ==============================================================================
# test_adc.py : transfer, code decoding and supply figures
# ==============================================================================

import numpy as np
import pytest

from alder import adc

VREF = 1.0
LSB = 2.0 * VREF / 1024
VDD = 1.2


# ------------------------------------------------------------------------------
# Ideal transfer
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vd, code", [(-0.9375, 31), (-0.5, 255), (0.0, 511),
                                      (0.001953125, 512), (0.498046875, 766),
                                      (0.9375, 991), (-2.0, 0), (2.0, 1023)])
def test_ideal_code_at_the_six_levels_and_the_ends(vd, code):
    assert adc.ideal_code(vd, VREF) == code


def test_first_threshold_sits_half_an_lsb_above_zero():
    assert adc.ideal_code(0.5 * LSB - 1e-6, VREF) == 511
    assert adc.ideal_code(0.5 * LSB + 1e-6, VREF) == 512
    assert adc.ideal_code(-0.5 * LSB + 1e-6, VREF) == 511
    assert adc.ideal_code(-0.5 * LSB - 1e-6, VREF) == 510


def test_level_for_code_inverts_the_transfer():
    for code in (31, 255, 511, 512, 766, 991):
        assert adc.ideal_code(adc.level_for_code(code, VREF), VREF) == code
    assert adc.level_for_code(766, VREF) == pytest.approx(0.498046875)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_crossings_interpolate_and_tell_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert adc.crossings(time, signal, 0.3) == pytest.approx([0.25])
    assert adc.crossings(time, signal, 0.3, rising=False) == pytest.approx([2.75])


def test_rail_margin_flags_a_mid_level():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.05, 0.6, 1.15])
    margin = adc.rail_margin(time, signal, [0.0, 1.0, 2.0], VDD)
    assert margin == pytest.approx([0.05 / 1.2, 0.5, 0.05 / 1.2])


@pytest.mark.parametrize("time, signal", [([0.0, 1.0, 2.0], [0.0, 1.0]),
                                          ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
                                          ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
                                          ([0.0], [0.0])])
def test_garbled_waveforms_fail(time, signal):
    with pytest.raises(adc.MeasurementError):
        adc.crossings(time, signal, 0.5)


@pytest.mark.parametrize("level, decision", [(1.2, 1), (1.08, 1), (1.0799, None),
                                              (0.6, None), (0.1201, None), (0.12, 0),
                                              (0.0, 0), (-0.01, 0)])
def test_rail_share_reads_both_rails_and_refuses_the_middle(level, decision):
    assert adc.rail_share(level, VDD) == decision


@pytest.mark.parametrize("level, vdd", [(float("nan"), VDD), (0.5, 0.0), (0.5, float("inf"))])
def test_rail_share_fails_on_an_unreadable_level(level, vdd):
    with pytest.raises(adc.MeasurementError):
        adc.rail_share(level, vdd)


def test_instant_outside_the_record_fails():
    with pytest.raises(adc.MeasurementError):
        adc.values_at([0.0, 1.0], [0.0, 1.0], [1.5])


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def _record(codes, period=10.0):
    """EOC pulses with DOUT held on each, MSB first."""
    time = np.arange(0.0, period * (len(codes) + 1), 0.5)
    eoc = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for k, code in enumerate(codes):
        window = (time >= period * (k + 0.5)) & (time < period * (k + 0.8))
        eoc[window] = VDD
        for b in range(10):
            if (code >> (9 - b)) & 1:
                bits[b][(time >= period * (k + 0.3)) & (time < period * (k + 0.9))] = VDD
    return time, eoc, bits


def test_read_codes_keeps_msb_first_order():
    time, eoc, bits = _record([766, 31, 512])
    _, codes = adc.read_codes(time, eoc, bits, VDD, delay=1.0)
    assert list(codes) == [766, 31, 512]


def test_read_codes_needs_ten_bits_and_an_eoc():
    time, eoc, bits = _record([766])
    with pytest.raises(adc.MeasurementError):
        adc.read_codes(time, eoc, bits[:9], VDD, delay=1.0)
    with pytest.raises(adc.MeasurementError):
        adc.read_codes(time, np.zeros_like(eoc), bits, VDD, delay=1.0)


def test_read_codes_refuses_a_read_after_eoc_fell():
    time, eoc, bits = _record([766])
    with pytest.raises(adc.MeasurementError):
        adc.read_codes(time, eoc, bits, VDD, delay=5.0)


def test_read_codes_refuses_a_bit_between_rails():
    time, eoc, bits = _record([766])
    bits[3] = np.full_like(time, 0.6)
    with pytest.raises(adc.MeasurementError):
        adc.read_codes(time, eoc, bits, VDD, delay=1.0)


def test_average_power_of_a_constant_current():
    time = np.linspace(0.0, 1e-6, 11)
    charge = 25e-6 * time
    assert adc.average_power(time, charge, 1.2, 0.2e-6, 0.7e-6) == pytest.approx(30e-6)
    with pytest.raises(adc.MeasurementError):
        adc.average_power(time, charge, 1.2, 0.7e-6, 0.2e-6)


# ------------------------------------------------------------------------------
# Top plates at the decisions
# ------------------------------------------------------------------------------

def decision_record(period=100e-9, conversions=2):
    """CLK high in the first half of each period; TOPN - TOPP steps to
    k + 1 mV at each rising edge k, so each falling edge reads its own."""
    time = np.linspace(0, (conversions * 13 + 1) * period, 40001)
    clk = np.where((time % period) < period / 2, 1.2, 0.0)
    step = np.floor(time / period)
    topp = np.full_like(time, 0.475)
    topn = topp + (step + 1) * 1e-3
    return time, clk, topp, topn


def test_decisions_read_before_each_falling_edge():
    time, clk, topp, topn = decision_record()
    starts = [0.5e-9, 13 * 100e-9 + 0.5e-9]
    read = adc.decision_differentials(time, clk, topp, topn, 1.2, starts, 100e-9, 1e-9)
    assert read.shape == (2, 10)
    assert read[0] == pytest.approx(np.arange(1, 11) * 1e-3, abs=1e-9)
    assert read[1] == pytest.approx(np.arange(14, 24) * 1e-3, abs=1e-9)
    swapped = adc.decision_differentials(time, clk, topn, topp, 1.2, starts, 100e-9, 1e-9)
    assert swapped == pytest.approx(-read)


def test_decisions_need_ten_edges():
    time, clk, topp, topn = decision_record()
    with pytest.raises(adc.MeasurementError, match="falling CLK edges"):
        adc.decision_differentials(time, clk, topp, topn, 1.2, [time[-1] - 500e-9],
                                   100e-9, 1e-9)
    with pytest.raises(adc.MeasurementError):
        adc.decision_differentials(time, clk, topp[:-1], topn, 1.2, [0.5e-9], 100e-9, 1e-9)

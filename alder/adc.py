# ==============================================================================
# adc.py : transfer, code decoding and supply figures of the ADC
# ==============================================================================

import numpy as np

BITS = 10
CODES = 1 << BITS
MID_CODE = CODES // 2 - 1


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Ideal transfer
# ------------------------------------------------------------------------------

def lsb(vref):
    return 2.0 * vref / CODES


def ideal_code(vd, vref):
    """code = clamp(511 + round(Vd / LSB), 0, 1023)"""
    code = MID_CODE + int(np.floor(vd / lsb(vref) + 0.5))
    return min(max(code, 0), CODES - 1)


def level_for_code(code, vref):
    """Differential input at the centre of CODE."""
    return (code - MID_CODE) * lsb(vref)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly and be finite")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasurementError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError("signal holds a non-finite value")
        arrays.append(signal)
    return time, arrays


def crossings(time, signal, level, rising=True):
    """Interpolated times at which SIGNAL passes LEVEL upwards (or downwards)."""
    time, (signal,) = _checked(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def values_at(time, signal, instants):
    time, (signal,) = _checked(time, signal)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("an instant lies outside the waveform")
    return np.interp(instants, time, signal)


def rail_margin(time, signal, instants, vdd):
    """Distance of SIGNAL from its nearer rail at each instant, as a share of VDD."""
    values = values_at(time, signal, instants)
    return np.minimum(np.abs(values), np.abs(vdd - values)) / vdd


def rail_share(level, vdd, share=0.1):
    """1 or 0 for a LEVEL within SHARE of VDD from the upper or lower rail,
    None between; a level that is not finite or a supply that is not positive
    raises."""
    level, vdd = float(level), float(vdd)
    if not np.isfinite(level) or not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"level {level} against supply {vdd} cannot be read")
    if level >= (1 - share) * vdd:
        return 1
    if level <= share * vdd:
        return 0
    return None


# ------------------------------------------------------------------------------
# Conversions
# ------------------------------------------------------------------------------

def read_codes(time, eoc, dout_bits, vdd, delay):
    """Codes on DOUT while EOC is high, read DELAY seconds after each EOC rise.

    DOUT_BITS lists the waveforms of DOUT[9] down to DOUT[0]."""
    if len(dout_bits) != BITS:
        raise MeasurementError(f"DOUT needs {BITS} bit waveforms, got {len(dout_bits)}")
    rises = crossings(time, eoc, vdd / 2)
    instants = rises + delay
    instants = instants[instants <= np.asarray(time)[-1]]
    if instants.size == 0:
        raise MeasurementError("EOC never rose")
    if np.any(values_at(time, eoc, instants) < vdd / 2):
        raise MeasurementError("EOC fell before DOUT was read")
    codes = np.zeros(instants.size, dtype=int)
    for bit in dout_bits:
        levels = values_at(time, bit, instants)
        if np.any(rail_margin(time, bit, instants, vdd) > 0.1):
            raise MeasurementError("a DOUT bit is not at a rail when read")
        codes = 2 * codes + (levels > vdd / 2)
    return instants, codes


def decision_differentials(time, clk, topp, topn, vdd, starts, period, lead):
    """TOPN - TOPP, LEAD seconds before each of the BITS falling CLK edges
    that follow each conversion's sampling edge in STARTS (conversions x
    BITS). A conversion with another count of falling edges raises."""
    falls = crossings(time, clk, vdd / 2, rising=False)
    time, (topp, topn) = _checked(time, topp, topn)
    rows = []
    for start in starts:
        edges = falls[(falls > start) & (falls < start + BITS * period)]
        if edges.size != BITS:
            raise MeasurementError(f"the conversion sampled at {start * 1e9:.1f} ns has "
                                   f"{edges.size} falling CLK edges, not {BITS}")
        rows.append(values_at(time, topn - topp, edges - lead))
    return np.array(rows)


def average_power(time, charge, vsupply, start, stop):
    """Mean power drawn from a supply of VSUPPLY between START and STOP, from
    the cumulative charge that the supply delivered."""
    if stop <= start:
        raise MeasurementError("the power window is empty")
    delivered = np.diff(values_at(time, charge, [start, stop]))[0]
    return vsupply * delivered / (stop - start)

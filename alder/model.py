# ==============================================================================
# model.py : conversion model of the ALDER ADC
# ==============================================================================

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alder import bench
from alder.adc import BITS, CODES, MID_CODE

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

GROUPS = BITS + 1                       # BOT9 .. BOT0, then the dummy
GROUP_UNITS = tuple(2 ** bit for bit in range(BITS - 1, -1, -1)) + (1,)
DUMMY = GROUPS - 1

PHASE = bench.PERIOD / 2                # trial edge to latch decision
TRACK_TIME = 3 * bench.PERIOD           # SAMPLE high for three cycles
TRACK_STEPS = 400
SAMPLE_RATE = bench.CLOCK_HZ / bench.CYCLES_PER_SAMPLE

# Spectrum of record
RECORD = 4096
SIGNAL_BIN = 205
LEVEL_DBFS = -1.0
LEAKAGE = 1e-5                          # largest neighbour bin, as a share of the signal

DAC_SIDE = Path(__file__).resolve().parent.parent / "spice" / "alder_dac_side.spice"
NOMINAL_SEED = 0


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def noise_seed():
    """The mismatch sample's seed for the model's noise draws. signoff sets
    none on a nominal run, which takes NOMINAL_SEED."""
    value = os.environ.get("SIGNOFF_SEED", "")
    if not value:
        return NOMINAL_SEED
    try:
        return int(value)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED is not a whole number: {value!r}") from None


SCALARS = ("vdd", "temp", "vref", "parasitic_p", "parasitic_n", "topsw_ohms",
           "driver_up_ohms", "driver_down_ohms", "preamp_noise_mv", "latch_noise_mv",
           "offset_mv")
POSITIVE = ("vdd", "vref", "parasitic_p", "parasitic_n", "topsw_ohms", "driver_up_ohms",
            "driver_down_ohms")
NOT_NEGATIVE = ("preamp_noise_mv", "latch_noise_mv")


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return number


def checked(parameters):
    """The parameters as plain numbers and arrays, or ModelError naming the
    first one that is missing, not a number, out of range or of the wrong
    length."""
    values = {}
    for name in SCALARS + ("cap_p", "cap_n", "gate_vin", "gate_ohms"):
        if not hasattr(parameters, name):
            raise ModelError(f"parameter {name} is missing")
    for name in SCALARS:
        values[name] = _finite(name, getattr(parameters, name))
    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"parameter {name} must be positive, not {values[name]}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ModelError(f"parameter {name} must not be negative, not {values[name]}")
    for name, length in (("cap_p", GROUPS), ("cap_n", GROUPS)):
        array = np.array([_finite(name, value) for value in getattr(parameters, name)])
        if array.shape != (length,) or np.any(array <= 0):
            raise ModelError(f"parameter {name} needs {length} positive capacitances")
        values[name] = array
    vin = np.array([_finite("gate_vin", value) for value in parameters.gate_vin])
    ohms = np.array([_finite("gate_ohms", value) for value in parameters.gate_ohms])
    if vin.size < 2 or vin.shape != ohms.shape or np.any(np.diff(vin) <= 0):
        raise ModelError("gate_vin must rise and match gate_ohms in length")
    if np.any(ohms <= 0):
        raise ModelError("gate_ohms must be positive")
    values["gate_vin"], values["gate_ohms"] = vin, ohms
    return values


def switch_units(text=None):
    """Gate and driver units of each group (BOT9 .. BOT0, dummy) as the DAC
    side instantiates them (a units parameter, 1 where none is given)."""
    text = DAC_SIDE.read_text() if text is None else text
    units = {}
    for kind in ("XGATE", "XDRIVE"):
        found = {}
        for match in re.finditer(rf"^{kind}(\w+)\s[^\n]*?(?:units=(\d+))?\s*$", text, re.M | re.I):
            found[match.group(1).upper()] = int(match.group(2) or 1)
        names = [str(bit) for bit in range(BITS - 1, -1, -1)] + ["D"]
        if sorted(found) != sorted(names):
            raise ModelError(f"the DAC side has {kind} instances {sorted(found)}, "
                             f"not one for each of {names}")
        units[kind] = np.array([found[name] for name in names], dtype=float)
    return units["XGATE"], units["XDRIVE"]


@dataclass
class Side:
    """One DAC side as the model sees it."""
    caps: np.ndarray
    parasitic: float
    gate_units: np.ndarray
    driver_units: np.ndarray

    @property
    def array(self):
        return float(self.caps.sum())

    @property
    def total(self):
        return self.array + self.parasitic


@dataclass
class Model:
    """The conversion with one parameter set. SEED fixes every noise draw."""
    parameters: object
    seed: int = 1
    values: dict = field(init=False)
    sides: dict = field(init=False)

    def __post_init__(self):
        self.values = checked(self.parameters)
        gate_units, driver_units = switch_units()
        self.sides = {
            "p": Side(self.values["cap_p"], self.values["parasitic_p"], gate_units, driver_units),
            "n": Side(self.values["cap_n"], self.values["parasitic_n"], gate_units, driver_units),
        }

    # --------------------------------------------------------------------------
    # Tracking
    # --------------------------------------------------------------------------

    def loop_tau(self, side, vin):
        """Tracking time constant of each group at input VIN (s): its own
        gates on its own capacitance, plus the source and the top switch,
        which carry the whole side's charge (first-order, Elmore)."""
        v = self.values
        gate = np.interp(vin, v["gate_vin"], v["gate_ohms"])[..., None] / side.gate_units
        shared = (bench.INPUT_OHMS + v["topsw_ohms"]) * side.array
        return gate * side.caps + shared

    def tracking(self, side, vin_track):
        """(phi, held) of each group at the sampling instant, for inputs
        VIN_TRACK (conversions x TRACK_STEPS + 1 points over the tracking
        window): the voltage across each group is phi * x0 + held, x0 being
        its voltage when tracking began. Each step is an exact exponential
        with the time constant at the step's mid input."""
        vin_track = np.asarray(vin_track, dtype=float)
        steps = vin_track.shape[1] - 1
        dt = TRACK_TIME / steps
        phi = np.ones(vin_track.shape[:1] + (GROUPS,))
        held = np.zeros_like(phi)
        for step in range(steps):
            middle = 0.5 * (vin_track[:, step] + vin_track[:, step + 1])
            decay = np.exp(-dt / self.loop_tau(side, middle))
            phi *= decay
            held = decay * held + (1 - decay) * (middle - bench.VCM)[:, None]
        return phi, held

    # --------------------------------------------------------------------------
    # Sampling noise
    # --------------------------------------------------------------------------

    def ktc_sigma(self, side):
        """kT/C of the top plate when its switch opens (V rms)."""
        return math.sqrt(BOLTZMANN * (self.values["temp"] + KELVIN) / side.total)

    # --------------------------------------------------------------------------
    # Charge redistribution
    # --------------------------------------------------------------------------

    def top_plate(self, side, held, bottoms, ktc):
        """Top-plate voltage with BOTTOMS on the groups, after the groups held
        HELD across them at VCM and the plate took KTC of noise."""
        charge = side.parasitic * bench.VCM + np.sum(side.caps * (bottoms - held), axis=-1)
        return ktc + charge / side.total

    def settling_tau(self, side, rising):
        """Driver time constant of each group (s): the driver's resistance on
        the group in series with the rest of the plate."""
        v = self.values
        ohms = np.where(rising, v["driver_up_ohms"], v["driver_down_ohms"]) / side.driver_units
        load = side.caps * (side.total - side.caps) / side.total
        return ohms * load

    def drive(self, side, start, target):
        """(bottom voltage at the decision, at the next trial edge) of each
        group driven from START towards TARGET."""
        tau = self.settling_tau(side, target > start)
        return (target + (start - target) * np.exp(-PHASE / tau),
                target + (start - target) * np.exp(-bench.PERIOD / tau))

    # --------------------------------------------------------------------------
    # Register and comparator
    # --------------------------------------------------------------------------

    def comparator_sigma(self):
        """Comparator noise referred to its input (V rms): preamplifier and
        latch parts of the .noise estimate added in rms."""
        v = self.values
        return math.hypot(v["preamp_noise_mv"], v["latch_noise_mv"]) * 1e-3

    def bottoms(self, trial):
        """Target bottom-plate voltages of P and N for trial codes TRIAL: P
        takes VREF where a bit is 1, N where it is 0, and both dummies VSS."""
        vref = self.values["vref"]
        bits = (np.asarray(trial)[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
        p = np.concatenate([vref * bits, np.zeros((bits.shape[0], 1))], axis=1)
        n = np.concatenate([vref * (1 - bits), np.zeros((bits.shape[0], 1))], axis=1)
        return p, n

    def search(self, held, ktc, noise):
        """Non-redundant binary search, one trial bit a cycle. HELD maps each
        side to its held group voltages, KTC to its sampling noise, NOISE is
        the comparator's draw of each decision. Returns the codes, the
        differential VTOPN - VTOPP at each decision, and each side's bottom
        and top voltages when tracking resumes."""
        count = noise.shape[0]
        code = np.zeros(count, dtype=int)
        start = {name: bench.VCM + held[name] for name in self.sides}
        differential = np.zeros((count, BITS))
        threshold = self.values["offset_mv"] * 1e-3
        for step, bit in enumerate(range(BITS - 1, -1, -1)):
            trial = code | (1 << bit)
            targets = dict(zip(("p", "n"), self.bottoms(trial)))
            tops = {}
            for name, side in self.sides.items():
                now, start[name] = self.drive(side, start[name], targets[name])
                tops[name] = self.top_plate(side, held[name], now, ktc[name])
            differential[:, step] = tops["n"] - tops["p"]
            keep = differential[:, step] > threshold + noise[:, step]
            code = np.where(keep, trial, code)
        ends = {name: (start[name], self.top_plate(side, held[name], start[name], ktc[name]))
                for name, side in self.sides.items()}
        return code, differential, ends

    # --------------------------------------------------------------------------
    # Conversions
    # --------------------------------------------------------------------------

    def start(self):
        """Voltage across each group before the first conversion: bottoms at
        the mid code's drivers, top at VCM."""
        first_p, first_n = self.bottoms(np.full(1, MID_CODE + 1))
        return {"p": first_p[0] - bench.VCM, "n": first_n[0] - bench.VCM}

    def convert(self, vinp_track, vinn_track, previous=None, rng=None, passes=6):
        """Codes and decision differentials of consecutive conversions whose
        inputs over the tracking windows are VINP_TRACK and VINN_TRACK. Each
        conversion starts tracking from the plates that the one before left,
        so the search is repeated with the last pass's end state until no
        code changes (every draw is fixed, so that is the sequential result).
        PREVIOUS is the voltage across each group before the first conversion
        (the mid code by default), and self.end holds it after the last, so
        that a long record can be converted in pieces with one RNG."""
        count = vinp_track.shape[0]
        rng = rng or np.random.default_rng(self.seed)
        ktc = {name: rng.standard_normal(count) * self.ktc_sigma(side)
               for name, side in self.sides.items()}
        noise = rng.standard_normal((count, BITS)) * self.comparator_sigma()
        response = {"p": self.tracking(self.sides["p"], vinp_track),
                    "n": self.tracking(self.sides["n"], vinn_track)}

        previous = previous or self.start()
        across = {name: np.broadcast_to(previous[name], (count, GROUPS)) for name in self.sides}
        codes = None
        for _ in range(passes):
            held = {name: response[name][0] * across[name] + response[name][1]
                    for name in self.sides}
            new_codes, differential, ends = self.search(held, ktc, noise)
            shifted = {name: ends[name][0] - ends[name][1][:, None] for name in self.sides}
            if codes is not None and np.array_equal(codes, new_codes):
                self.held = held
                self.end = {name: shifted[name][-1] for name in self.sides}
                return new_codes, differential
            codes = new_codes
            across = {name: np.concatenate([previous[name][None, :], shifted[name][:-1]])
                      for name in self.sides}
        raise ModelError(f"the conversions did not settle to one set of codes in {passes} passes")

    def held_error(self, vinp, vinn):
        """Charge-weighted voltage held across each side's array less its
        input against VCM, differential (V), for the conversions of the last
        convert() whose inputs at the sampling instant were VINP and VINN."""
        errors = {}
        for name, vin in (("p", vinp), ("n", vinn)):
            side = self.sides[name]
            weighted = np.sum(side.caps * self.held[name], axis=-1) / side.array
            errors[name] = weighted - (np.asarray(vin) - bench.VCM)
        return errors["p"] - errors["n"]

    # --------------------------------------------------------------------------
    # DC transfer
    # --------------------------------------------------------------------------

    def thresholds(self):
        """Differential input at which each trial code's decision changes,
        with complete tracking and settling and no noise (V, codes 0..1023).
        The decision differential is affine in the input, so two inputs fix it."""
        trial = np.arange(CODES)
        targets = dict(zip(("p", "n"), self.bottoms(trial)))
        cm = bench.INPUT_CM
        points = []
        for vd in (0.0, 1.0):
            tops = {}
            for name, sign in (("p", 1), ("n", -1)):
                held = np.full((CODES, GROUPS), cm + sign * vd / 2 - bench.VCM)
                tops[name] = self.top_plate(self.sides[name], held, targets[name], 0.0)
            points.append(tops["n"] - tops["p"])
        slope = points[1] - points[0]
        return (self.values["offset_mv"] * 1e-3 - points[0]) / slope


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def tracking_times(count, steps=TRACK_STEPS):
    """Times of each conversion's tracking window, ending at its sampling
    instant k / fs (conversions x steps + 1)."""
    instants = np.arange(count) / SAMPLE_RATE
    return instants[:, None] + np.linspace(-TRACK_TIME, 0.0, steps + 1)[None, :]


def sine(count, signal_bin, level_dbfs, vref, steps=TRACK_STEPS):
    """VINP and VINN over the tracking windows for a sine of SIGNAL_BIN in a
    record of COUNT samples, at LEVEL_DBFS of the differential full scale
    (VREF peak), about the application's input common mode."""
    if not 0 < signal_bin < count // 2:
        raise ModelError(f"bin {signal_bin} lies outside 1 to {count // 2 - 1}")
    if math.gcd(signal_bin, count) != 1:
        raise ModelError(f"bin {signal_bin} and {count} points share a factor, "
                         "so the record repeats codes")
    amplitude = vref * 10 ** (level_dbfs / 20)
    frequency = signal_bin * SAMPLE_RATE / count
    vd = amplitude * np.sin(2 * np.pi * frequency * tracking_times(count, steps))
    return bench.INPUT_CM + vd / 2, bench.INPUT_CM - vd / 2, frequency


def levels(differentials, steps=TRACK_STEPS):
    """VINP and VINN over the tracking windows for DC differential inputs,
    one a conversion, each applied when its tracking starts."""
    vd = np.repeat(np.asarray(differentials, dtype=float)[:, None], steps + 1, axis=1)
    return bench.INPUT_CM + vd / 2, bench.INPUT_CM - vd / 2


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def spectrum(codes):
    """One-sided power of each bin 0 .. N/2 of CODES, no window."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or codes.size % 2:
        raise ModelError("a spectrum needs an even record of at least 16 codes")
    if not np.all(np.isfinite(codes)):
        raise ModelError("the record holds a value that is not finite")
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:-1] *= 2
    return power


def sndr_db(codes, signal_bin):
    """SNDR of a coherent record: the signal bin against every other bin but
    DC, harmonics included. A record whose largest bin is not SIGNAL_BIN, or
    whose neighbours of the signal hold more than LEAKAGE of it (a sine off
    its bin), raises."""
    power = spectrum(codes)
    if not 0 < signal_bin < power.size - 1:
        raise ModelError(f"signal bin {signal_bin} lies outside the spectrum")
    largest = int(np.argmax(power[1:])) + 1
    if largest != signal_bin:
        raise ModelError(f"the largest bin is {largest}, not the signal's {signal_bin}")
    neighbours = max(power[signal_bin - 1], power[signal_bin + 1])
    if neighbours > LEAKAGE * power[signal_bin]:
        raise ModelError(f"the bins beside the signal hold {neighbours / power[signal_bin]:.2e} "
                         "of it: the sine is not on its bin")
    rest = power[1:].sum() - power[signal_bin]
    if rest <= 0:
        raise ModelError("the record holds no noise or distortion to measure")
    return 10 * math.log10(power[signal_bin] / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------

def density_linearity(codes):
    """DNL of codes 1 .. 1022 and INL of codes 1 .. 1023 in LSB from the
    histogram of a sine that overdrives both ends: each transition is
    -cos(pi H / M), H being the count of samples below it, and the line runs
    through the first and last transitions."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16 * CODES:
        raise ModelError(f"a code-density record needs at least {16 * CODES} codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise ModelError(f"a code-density record holds whole codes 0 to {CODES - 1}")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise ModelError("the sine does not reach both end codes")
    transitions = -np.cos(np.pi * np.cumsum(counts)[:-1] / codes.size)
    step = (transitions[-1] - transitions[0]) / (CODES - 2)
    dnl = np.diff(transitions) / step - 1
    inl = (transitions - (transitions[0] + step * np.arange(CODES - 1))) / step
    return dnl, inl


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def code_edges(thresholds):
    """(lower, upper) input edge of each code under a non-redundant binary
    search with trial thresholds THRESHOLDS: a code keeps bit k above the
    threshold of its prefix with k set and clears it below. A code whose
    upper edge lies below its lower is missing."""
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES,) or not np.all(np.isfinite(thresholds)):
        raise ModelError(f"linearity needs {CODES} finite thresholds")
    lower = np.full(CODES, -np.inf)
    upper = np.full(CODES, np.inf)
    for code in range(CODES):
        for bit in range(BITS):
            prefix = (code >> (bit + 1)) << (bit + 1) | (1 << bit)
            if code >> bit & 1:
                lower[code] = max(lower[code], thresholds[prefix])
            else:
                upper[code] = min(upper[code], thresholds[prefix])
    return lower, upper


def linearity(thresholds):
    """DNL of codes 1 .. 1022 and INL of codes 1 .. 1023 in LSB, on the
    line through the first and last transitions."""
    lower, upper = code_edges(thresholds)
    step = (lower[CODES - 1] - lower[1]) / (CODES - 2)
    if not step > 0:
        raise ModelError("the transfer does not rise from the first to the last transition")
    width = np.clip(upper[1:CODES - 1] - lower[1:CODES - 1], 0, None)
    dnl = width / step - 1
    inl = (lower[1:] - (lower[1] + step * np.arange(CODES - 1))) / step
    return dnl, inl


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def largest_difference(first, second):
    """Largest magnitude of FIRST - SECOND, element by element."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ModelError(f"cannot compare shapes {first.shape} and {second.shape}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("a compared value is not finite")
    return float(np.max(np.abs(first - second)))


def sine_figures(model, count=RECORD, signal_bin=SIGNAL_BIN, level_dbfs=LEVEL_DBFS):
    """SNDR, ENOB, the codes and the input frequency of the coherent sine."""
    vinp, vinn, frequency = sine(count, signal_bin, level_dbfs, model.values["vref"])
    codes, _ = model.convert(vinp, vinn)
    sndr = sndr_db(codes, signal_bin)
    return {"sndr_db": sndr, "enob": enob(sndr), "codes": codes, "frequency": frequency}

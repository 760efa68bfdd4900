# ==============================================================================
# test_trim.py : trim search on synthetic comparators
# ==============================================================================

import sys
from pathlib import Path

import pytest

from alder.bench import VCM
from alder.comparator import EVALUATE, HOLD, read_decision
from alder.comparator import STEP as DECISION_STEP
from alder.ngspice import SimulationError
from alder.trim import (RESOLUTION, TrimError, sign_change, trim,
                        trim_range, trip_point, walk_to_sign_change)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import offset                                                  # noqa: E402

STEP = 0.69e-3
TOLERANCE = 2 * RESOLUTION


# ------------------------------------------------------------------------------
# Synthetic comparators
# ------------------------------------------------------------------------------

class Synthetic:
    """Threshold native + (code - 15.5) * slope. With SENSE 1 the decision is 1
    above the threshold, with -1 it is 1 below it."""

    def __init__(self, native, slope=STEP, sense=1):
        self.native, self.slope, self.sense = native, slope, sense
        self.calls = 0

    def threshold(self, code):
        return self.native + (code - 15.5) * self.slope

    def __call__(self, code, volts):
        self.calls += 1
        above = volts > self.threshold(code)
        return int(above) if self.sense > 0 else int(not above)


def waveforms(decisions, start_in_evaluation=False, vdd=1.2, samples=10):
    """LCK and COMP of one run: reset, then an evaluation per decision. A
    clock that starts in evaluation adds a partial phase whose COMP is the
    opposite of the first real decision, as a latched DC solution would be."""
    time, lck, comp = [], [], []
    state = [0.0]

    def phase(clock, value):
        for _ in range(samples):
            time.append(len(time) * 1e-9)
            lck.append(clock)
            comp.append(value)

    if start_in_evaluation:
        phase(0.0, vdd * (1 - decisions[0]))
    state[0] = comp[-1] if comp else 0.6
    for decision in decisions:
        phase(vdd, state[0])
        state[0] = vdd * decision
        phase(0.0, state[0])
    return time, lck, comp


class Clocked(Synthetic):
    """Decides through waveforms whose clock starts in evaluation."""

    def __call__(self, code, volts):
        decision = Synthetic.__call__(self, code, volts)
        return read_decision(*waveforms([decision, decision], start_in_evaluation=True), 1.2)


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def test_upward_walk_keeps_lower_code():
    # sign change between 19 and 20, code 19 leaves -0.035 mV
    comparator = Synthetic(-2.45e-3)
    result = trim(comparator)
    assert result.bracket == (19, 20)
    assert result.code == 19
    assert result.residuals[19] == pytest.approx(-0.035e-3, abs=TOLERANCE)
    assert result.residuals[20] == pytest.approx(0.655e-3, abs=TOLERANCE)


def test_downward_walk_keeps_upper_code():
    # sign change between 12 and 13, code 13 leaves +0.275 mV
    comparator = Synthetic(2.0e-3)
    result = trim(comparator)
    assert result.bracket == (12, 13)
    assert result.code == 13
    assert result.residuals[12] == pytest.approx(-0.415e-3, abs=TOLERANCE)
    assert result.residuals[13] == pytest.approx(0.275e-3, abs=TOLERANCE)


def test_threshold_falling_with_code():
    comparator = Synthetic(-2.45e-3, slope=-STEP)
    result = trim(comparator)
    assert result.bracket == (11, 12)
    assert result.code == 12
    assert result.residuals[12] == pytest.approx(-0.035e-3, abs=TOLERANCE)
    assert result.residuals[11] == pytest.approx(0.655e-3, abs=TOLERANCE)


def test_inverted_decision_sense():
    result = trim(Synthetic(2.0e-3, sense=-1))
    assert result.code == 13
    assert result.residuals[13] == pytest.approx(0.275e-3, abs=TOLERANCE)


def test_zero_between_codes():
    result = trim(Synthetic(0.0))
    assert result.bracket == (15, 16)
    assert result.code == 15
    assert result.residuals[15] == pytest.approx(-0.345e-3, abs=TOLERANCE)
    assert result.residuals[16] == pytest.approx(0.345e-3, abs=TOLERANCE)


def test_zero_on_a_code():
    comparator = Synthetic(-1.5 * STEP)
    result = trim(comparator)
    assert result.code == 17
    assert abs(result.residuals[17]) < TOLERANCE


def test_input_offset_of_the_adc_ports():
    half_lsb = 0.977e-3
    comparator = Synthetic(half_lsb - 2.45e-3)
    result = trim(comparator, input_offset=half_lsb)
    assert result.code == 19
    assert result.residuals[19] == pytest.approx(-0.035e-3, abs=TOLERANCE)


def test_clock_starting_in_evaluation():
    result = trim(Clocked(-2.45e-3))
    assert result.code == 19
    assert result.residuals[19] == pytest.approx(-0.035e-3, abs=TOLERANCE)


def test_offset_outside_the_range_fails():
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(Synthetic(12e-3))


def test_garbled_decisions_fail():
    with pytest.raises(TrimError, match="not 0 or 1"):
        trim(lambda code, volts: None)
    with pytest.raises(TrimError, match="not 0 or 1"):
        trim(lambda code, volts: 0.5)


def test_non_monotonic_decisions_fail():
    def decide(code, volts):
        return 1 if code in (0, 1, 2, 14, 15) else 0
    with pytest.raises(TrimError, match="changes sign"):
        sign_change({code: decide(code, 0) for code in range(32)})
    with pytest.raises(TrimError):
        trim(decide)


def test_default_search_is_unchanged():
    # decision count and residuals of the search before DC shifts were added
    result = trim(Synthetic(-2.45e-3))
    assert result.decisions == 31
    assert result.residuals == {19: pytest.approx(-3.369140625e-05, rel=1e-12),
                                20: pytest.approx(0.0006547851562500001, rel=1e-12)}


# ------------------------------------------------------------------------------
# Trim search from DC shifts
# ------------------------------------------------------------------------------

def dc_shifts(comparator, offset=0.3e-3, gain=1.0):
    """Balance points of a DC sweep: the clocked thresholds moved by OFFSET,
    with the step between codes GAIN times the clocked one."""
    return {code: comparator.native + offset + (code - 15.5) * comparator.slope * gain
            for code in range(32)}


SEARCHES = [
    # native, slope, sense, input offset, bracket, kept code
    (-2.45e-3, STEP, 1, 0.0, (19, 20), 19),
    (2.0e-3, STEP, 1, 0.0, (12, 13), 13),
    (-2.45e-3, -STEP, 1, 0.0, (11, 12), 12),
    (2.0e-3, STEP, -1, 0.0, (12, 13), 13),
    (0.977e-3 - 2.45e-3, STEP, 1, 0.977e-3, (19, 20), 19),
    (9.0e-3, STEP, 1, 0.0, (2, 3), 2),
]


@pytest.mark.parametrize("native, slope, sense, input_offset, bracket, kept", SEARCHES)
@pytest.mark.parametrize("offset_v, gain", [(0.3e-3, 1.0), (-0.3e-3, 1.05), (0.0, 0.95)])
def test_guessed_search_matches_the_plain_one(native, slope, sense, input_offset, bracket,
                                              kept, offset_v, gain):
    plain = trim(Synthetic(native, slope, sense), input_offset=input_offset)
    comparator = Synthetic(native, slope, sense)
    guessed = trim(comparator, input_offset=input_offset,
                   shifts=dc_shifts(comparator, offset_v, gain))
    assert plain.bracket == guessed.bracket == bracket
    assert plain.code == guessed.code == kept
    for code in bracket:
        truth = comparator.threshold(code) - input_offset
        assert guessed.residuals[code] == pytest.approx(truth, abs=RESOLUTION)
        assert guessed.residuals[code] == pytest.approx(plain.residuals[code], abs=RESOLUTION)
    assert guessed.decisions <= 20 < plain.decisions
    assert guessed.decisions == comparator.calls


def test_guessed_search_survives_a_swapped_dc_polarity():
    comparator = Synthetic(-2.45e-3)
    swapped = {code: -shift for code, shift in dc_shifts(comparator).items()}
    result = trim(comparator, shifts=swapped)
    assert result.bracket == (19, 20) and result.code == 19
    assert result.residuals[19] == pytest.approx(-0.035e-3, abs=TOLERANCE)
    assert result.residuals[20] == pytest.approx(0.655e-3, abs=TOLERANCE)


def test_walk_from_a_given_start():
    for start in (0, 18, 19, 20, 25, 31):
        comparator = Synthetic(-2.45e-3)
        (low, high), sweep = walk_to_sign_change(comparator, start=start)
        assert (low, high) == (19, 20)
        assert {0, 31, start} <= set(sweep)
    comparator = Synthetic(-2.45e-3)
    walk_to_sign_change(comparator, start=20)
    assert comparator.calls == 4


@pytest.mark.parametrize("start", [32, -1, "3", 2.0])
def test_walk_from_a_bad_start_fails(start):
    with pytest.raises(TrimError, match="cannot start"):
        walk_to_sign_change(Synthetic(0.0), start=start)


GOOD = dc_shifts(Synthetic(-2.45e-3))


@pytest.mark.parametrize("shifts, near, message", [
    ({code: GOOD[code] for code in range(31)}, 75e-6, "cover codes"),
    ({**GOOD, 32: 0.0}, 75e-6, "cover codes"),
    ([GOOD[code] for code in range(32)], 75e-6, "cover codes"),
    ({**GOOD, 7: float("nan")}, 75e-6, "not a finite number"),
    ({**GOOD, 7: "0.1"}, 75e-6, "not a finite number"),
    ({code: 0.0 for code in range(32)}, 75e-6, "same DC shift"),
    (GOOD, 0.0, "not a positive number"),
    (GOOD, -75e-6, "not a positive number"),
    (GOOD, None, "not a positive number"),
])
def test_guessed_search_rejects_bad_shifts(shifts, near, message):
    with pytest.raises(TrimError, match=message):
        trim(Synthetic(-2.45e-3), shifts=shifts, near=near)


def test_guessed_search_fails_on_garbled_decisions():
    with pytest.raises(TrimError, match="not 0 or 1"):
        trim(lambda code, volts: None, shifts=GOOD)
    with pytest.raises(TrimError, match="not 0 or 1"):
        trim(lambda code, volts: 0.5, shifts=GOOD)
    with pytest.raises(TrimError, match="outside the trim range"):
        trim(Synthetic(12e-3), shifts=GOOD)
    # a decision that never follows the input
    with pytest.raises(TrimError, match="no trip point"):
        trim(lambda code, volts: int(code >= 20), shifts=GOOD)
    with pytest.raises(TrimError):
        trim(lambda code, volts: 1 if code in (0, 1, 2, 14, 15) else 0, shifts=GOOD)


# ------------------------------------------------------------------------------
# Trim search from an expected step
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("native, slope, sense, input_offset, bracket, kept", SEARCHES)
@pytest.mark.parametrize("error", [1.0, 1.08, 0.92])
def test_stepped_search_matches_the_plain_one(native, slope, sense, input_offset, bracket,
                                              kept, error):
    plain = trim(Synthetic(native, slope, sense), input_offset=input_offset)
    comparator = Synthetic(native, slope, sense)
    stepped = trim(comparator, input_offset=input_offset, step=slope * error)
    assert plain.bracket == stepped.bracket == bracket
    assert plain.code == stepped.code == kept
    assert stepped.sweep == plain.sweep
    for code in bracket:
        truth = comparator.threshold(code) - input_offset
        assert stepped.residuals[code] == pytest.approx(truth, abs=RESOLUTION)
    assert stepped.decisions < plain.decisions


def test_stepped_search_walks_from_mid_scale():
    comparator = Synthetic(-2.45e-3)
    result = trim(comparator, step=STEP)
    assert sorted(result.sweep) == [0, 16, 17, 18, 19, 20, 31]


def test_stepped_search_survives_a_step_of_the_wrong_sign():
    comparator = Synthetic(-2.45e-3)
    result = trim(comparator, step=-STEP)
    assert result.bracket == (19, 20) and result.code == 19
    assert result.residuals[19] == pytest.approx(-0.035e-3, abs=TOLERANCE)
    assert result.residuals[20] == pytest.approx(0.655e-3, abs=TOLERANCE)


@pytest.mark.parametrize("step, shifts, message", [
    (0.0, None, "step is zero"),
    (float("nan"), None, "not a finite number"),
    ("0.7e-3", None, "not a finite number"),
    (STEP, GOOD, "not both"),
])
def test_stepped_search_rejects_a_bad_step(step, shifts, message):
    with pytest.raises(TrimError, match=message):
        trim(Synthetic(-2.45e-3), step=step, shifts=shifts)


# ------------------------------------------------------------------------------
# Trip points of the offset bench
# ------------------------------------------------------------------------------

def test_bench_guesses_from_the_nearest_code():
    comparator = Synthetic(0.4e-3)
    shifts = {code: (comparator.threshold(code) + 0.2e-3) * 1e3 for code in range(32)}
    trips = {3: comparator.threshold(3) + 5e-3, 16: comparator.threshold(16)}
    trip = offset.guessed_trip(comparator, 17, trips, shifts)
    assert trip == pytest.approx(comparator.threshold(17), abs=offset.RESOLUTION)
    assert comparator.calls == 5
    comparator.calls = 0
    trip = offset.guessed_trip(comparator, 31, trips, shifts)
    assert trip == pytest.approx(comparator.threshold(31), abs=offset.RESOLUTION)
    assert comparator.calls == 6


def test_bench_guess_that_misses_is_widened():
    comparator = Synthetic(0.4e-3)
    shifts = {code: comparator.threshold(code) * 1e3 + (0.5 if code == 17 else 0.0)
              for code in range(32)}
    trips = {16: comparator.threshold(16)}
    trip = offset.guessed_trip(comparator, 17, trips, shifts)
    assert trip == pytest.approx(comparator.threshold(17), abs=offset.RESOLUTION)
    assert comparator.calls > 5


# ------------------------------------------------------------------------------
# Sweeps and bisection
# ------------------------------------------------------------------------------

def test_sign_change_of_full_sweeps():
    assert sign_change({code: int(code < 9) for code in range(32)}) == (8, 9)
    assert sign_change({code: int(code >= 23) for code in range(32)}) == (22, 23)


@pytest.mark.parametrize("sweep, message", [
    ({}, "empty"),
    ({code: 1 for code in range(31)}, "end code 31"),
    ({0: 1, 5: 1, 9: 0, 31: 0}, "gap"),
    ({0: 1, 31: 0, 40: 0}, "outside"),
    ({0: 1, 12: "1", 31: 0}, "not 0 or 1"),
    (None, "empty"),
])
def test_sign_change_rejects_bad_sweeps(sweep, message):
    with pytest.raises(TrimError, match=message):
        sign_change(sweep)


def test_trip_point_both_senses():
    comparator = Synthetic(1.234e-3, slope=0.0)
    trip, used = trip_point(comparator, 0, 0.0)
    assert trip == pytest.approx(1.234e-3, abs=RESOLUTION)
    assert used < 16
    trip, _ = trip_point(Synthetic(-7.5e-3, slope=0.0, sense=-1), 0, 0.0)
    assert trip == pytest.approx(-7.5e-3, abs=RESOLUTION)


def test_trip_point_out_of_reach_fails():
    with pytest.raises(TrimError, match="no trip point"):
        trip_point(lambda code, volts: 1, 0)


# ------------------------------------------------------------------------------
# Reading a decision from waveforms
# ------------------------------------------------------------------------------

def test_reads_second_evaluation():
    assert read_decision(*waveforms([1, 0]), 1.2) == 0
    assert read_decision(*waveforms([0, 1]), 1.2) == 1


def test_ignores_a_partial_first_evaluation():
    assert read_decision(*waveforms([1, 0], start_in_evaluation=True), 1.2) == 0
    assert read_decision(*waveforms([0, 1], start_in_evaluation=True), 1.2) == 1


def test_one_evaluation_is_not_enough():
    with pytest.raises(TrimError, match="fewer than 2"):
        read_decision(*waveforms([1], start_in_evaluation=True), 1.2)


def test_reads_first_evaluation():
    assert read_decision(*waveforms([1]), 1.2, evaluation=1) == 1
    assert read_decision(*waveforms([0]), 1.2, evaluation=1) == 0
    assert read_decision(*waveforms([1, 0]), 1.2, evaluation=1) == 1
    assert read_decision(*waveforms([0, 1]), 1.2, evaluation=1) == 0


def test_first_evaluation_skips_a_partial_phase():
    assert read_decision(*waveforms([1], start_in_evaluation=True), 1.2, evaluation=1) == 1
    assert read_decision(*waveforms([0], start_in_evaluation=True), 1.2, evaluation=1) == 0


def test_first_evaluation_is_read_at_its_end():
    time, lck, comp = waveforms([1])
    comp[-4:] = [0.6, 0.9, 1.1, 1.15]
    assert read_decision(time, lck, comp, 1.2, evaluation=1) == 1
    comp[-1] = 0.11
    assert read_decision(time, lck, comp, 1.2, evaluation=1) == 0


def test_unsettled_first_evaluation_fails():
    time, lck, comp = waveforms([1])
    for level in (0.6, 0.13, 1.07):
        comp[-1] = level
        with pytest.raises(TrimError, match="not settled"):
            read_decision(time, lck, comp, 1.2, evaluation=1)


def test_missing_first_evaluation_fails():
    time = [index * 1e-9 for index in range(20)]
    with pytest.raises(TrimError, match="fewer than 1"):
        read_decision(time, [1.2] * 20, [0.0] * 20, 1.2, evaluation=1)
    with pytest.raises(TrimError, match="fewer than 1"):
        read_decision(time, [0.0] * 20, [0.0] * 20, 1.2, evaluation=1)
    with pytest.raises(TrimError, match="missing"):
        read_decision([], [], [], 1.2, evaluation=1)


def test_unsettled_or_missing_waveforms_fail():
    time, lck, comp = waveforms([1, 1])
    comp[-1] = 0.6
    with pytest.raises(TrimError, match="not settled"):
        read_decision(time, lck, comp, 1.2)
    with pytest.raises(TrimError, match="missing"):
        read_decision([], [], [], 1.2)
    with pytest.raises(TrimError, match="unequal"):
        read_decision(time, lck[:-1], comp, 1.2)
    comp[3] = float("nan")
    with pytest.raises(TrimError, match="not finite"):
        read_decision(time, lck, comp, 1.2)


# ------------------------------------------------------------------------------
# Span and step
# ------------------------------------------------------------------------------

def test_trim_range_of_a_uniform_trim():
    span, step = trim_range({code: (code - 15.5) * 0.66 for code in range(32)})
    assert span == pytest.approx(15.5 * 0.66)
    assert step == pytest.approx(0.66)


def test_trim_range_picks_the_worst_in_both_orders():
    shifts = {code: (code - 15.5) * 0.66 for code in range(32)}
    low_end = {**shifts, 0: shifts[0] + 0.5}
    high_end = {**shifts, 31: shifts[31] - 0.5}
    assert trim_range(low_end)[0] == pytest.approx(15.5 * 0.66 - 0.5)
    assert trim_range(high_end)[0] == pytest.approx(15.5 * 0.66 - 0.5)
    wide_low = {**shifts, 3: shifts[3] + 0.4}
    wide_high = {**shifts, 28: shifts[28] + 0.4}
    assert trim_range(wide_low)[1] == pytest.approx(1.06)
    assert trim_range(wide_high)[1] == pytest.approx(1.06)


def test_trim_range_rejects_missing_codes():
    with pytest.raises(TrimError, match="cover codes"):
        trim_range({code: 0.66 * code for code in range(31)})
    with pytest.raises(TrimError, match="finite"):
        trim_range({**{code: 0.66 * code for code in range(32)}, 7: float("nan")})


# ------------------------------------------------------------------------------
# Comparator deck
# ------------------------------------------------------------------------------

def test_deck_takes_the_trim_condition():
    from alder.comparator import comparator_deck
    header = ".lib models.lib mos_ff\n.temp 85\n.param vdd=1.32\n.param vref=1.0\n"
    leaves = "".join(f".subckt {leaf} A\nXM A A A A sg13_lv_nmos w=1u l=1u\n.ends\n"
                     for leaf in ("alder_preamp", "alder_trim", "alder_latch"))
    lines = comparator_deck(header, leaves, "/project", vdd=1.2, temp=27)
    assert ".temp 85" not in lines and ".param vdd=1.32" not in lines
    assert ".temp 27" in lines and ".param vdd=1.2" in lines
    assert ".lib models.lib mos_ff" in lines and ".param vref=1.0" in lines
    assert any(line.startswith("XDUT topp topn lck th1 th2 ") and " thb31 comp vdd 0 " in line
               for line in lines)
    assert ".include /project/spice/alder_comparator.spice" in lines
    assert lines[-1] == ".end"


# ------------------------------------------------------------------------------
# Retried decisions
# ------------------------------------------------------------------------------

class FailingSession:
    """Fails the first transient with MESSAGE, then gives waveforms that
    decide 1."""

    def __init__(self, message):
        self.message, self.trans = message, []
        self.time, self.lck, self.comp = waveforms([1, 1])

    def load(self, lines):
        pass

    def command(self, text):
        if text.startswith("tran"):
            self.trans.append(text)
            if len(self.trans) == 1:
                raise SimulationError(self.message)

    def vector(self, name):
        return {"time": self.time, "lck": self.lck, "comp": self.comp}[name]


def comparator_on(session):
    from alder.comparator import Comparator
    header = ".lib models.lib mos_tt\n"
    leaves = "".join(f".subckt {leaf} A\nXM A A A A sg13_lv_nmos w=1u l=1u\n.ends\n"
                     for leaf in ("alder_preamp", "alder_trim", "alder_latch"))
    return Comparator(header, leaves, "/project", session=session, decoder={16: {"th1": 1}})


def test_stopped_transient_runs_again_with_a_finer_step():
    session = FailingSession("timestep too small")
    comparator = comparator_on(session)
    assert comparator.decide(16, 1e-3) == 1
    assert comparator.retries == 1
    assert [text.split()[1] for text in session.trans] == [f"{DECISION_STEP:.3g}", f"{DECISION_STEP / 4:.3g}"]


class RecordingSession:
    """Records every command and gives waveforms of DECISIONS."""

    def __init__(self, decisions):
        self.commands = []
        self.time, self.lck, self.comp = waveforms(decisions)

    def load(self, lines):
        pass

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        return {"time": self.time, "lck": self.lck, "comp": self.comp}[name]

    def sent(self, start):
        return [text for text in self.commands if text.startswith(start)]


def pwl_values(text):
    """Time and level pairs of an altered PWL source, flattened."""
    return [float(word) for word in text.split("= [")[1].split("]")[0].split()]


def test_decision_is_one_evaluation_after_the_operating_point():
    session = RecordingSession([1, 0])
    assert comparator_on(session).decide(16, 1e-3) == 1
    assert session.sent("tran") == [f"tran {DECISION_STEP:.3g} {HOLD + EVALUATE:.6g} 0 {DECISION_STEP:.3g}"]
    clock = pwl_values(session.sent("alter @vclk")[0])
    assert clock == pytest.approx([0, 1.2, HOLD, 1.2, HOLD + 0.5e-9, 0.0, HOLD + EVALUATE, 0.0])
    for source, sign in (("vtopn", 1), ("vtopp", -1)):
        levels = pwl_values(session.sent(f"alter @{source}[pwl]")[0])[1::2]
        assert levels == pytest.approx([VCM + sign * 0.5e-3] * 3)
        # the operating point takes the DC value, so it holds the input too
        dc = session.sent(f"alter @{source}[dc]")
        assert len(dc) == 1 and float(dc[0].split("=")[1]) == pytest.approx(VCM + sign * 0.5e-3)


def test_memory_decision_keeps_two_evaluations():
    session = RecordingSession([0, 1])
    decision = comparator_on(session).decide(16, 1e-3, first=-3e-3, reset=192e-9, step=0.5e-9)
    assert decision == 1
    # the first evaluation HOLD after the operating point, the read one after the full reset
    assert session.sent("tran") == ["tran 5e-10 2.14e-07 0 5e-10"]
    assert session.sent("alter @vclk") == [
        "alter @vclk[pwl] = [ 0 1.2 2e-09 1.2 2.5e-09 0 1.2e-08 0 1.25e-08 1.2 "
        "2.04e-07 1.2 2.045e-07 0 2.14e-07 0 ]"]
    plate = pwl_values(session.sent("alter @vtopn[pwl]")[0])
    assert plate == pytest.approx([0, VCM - 1.5e-3, 12.5e-9, VCM - 1.5e-3,
                                   13e-9, VCM + 0.5e-3])
    # the operating point sits at the first input
    assert float(session.sent("alter @vtopn[dc]")[0].split("=")[1]) == pytest.approx(VCM - 1.5e-3)
    assert float(session.sent("alter @vtopp[dc]")[0].split("=")[1]) == pytest.approx(VCM + 1.5e-3)


@pytest.mark.parametrize("message", ["Error: unknown model",
                                     "singular matrix:  check node xdut.xtrim.d18"])
def test_other_errors_are_not_retried(message):
    session = FailingSession(message)
    with pytest.raises(SimulationError, match=message.split()[-1]):
        comparator_on(session).decide(16, 1e-3)
    assert len(session.trans) == 1

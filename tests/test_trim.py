# ==============================================================================
# test_trim.py : trim search on synthetic comparators
# ==============================================================================

import pytest

from alder.comparator import read_decision
from alder.ngspice import SimulationError
from alder.trim import (RESOLUTION, TrimError, sign_change, trim,
                        trim_range, trip_point)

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
    assert [text.split()[1] for text in session.trans] == ["1e-10", "2.5e-11"]


@pytest.mark.parametrize("message", ["Error: unknown model",
                                     "singular matrix:  check node xdut.xtrim.d18"])
def test_other_errors_are_not_retried(message):
    session = FailingSession(message)
    with pytest.raises(SimulationError, match=message.split()[-1]):
        comparator_on(session).decide(16, 1e-3)
    assert len(session.trans) == 1

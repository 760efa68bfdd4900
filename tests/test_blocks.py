# ==============================================================================
# test_blocks.py : block parameters from logs and sweep tables
# ==============================================================================

import math
from pathlib import Path

import pytest

from alder import bench, blocks, ngspice
from alder.comparator import LINES
from alder.ngspice import SimulationError

CASES = Path(__file__).parent / "cases"

# ------------------------------------------------------------------------------
# Known answers of the case logs
# ------------------------------------------------------------------------------

CAP_P = [5120, 2560, 1280, 640, 320, 160, 80, 40, 20, 10, 11]      # fF
CAP_N = [5110, 2550, 1275, 635, 315, 155, 75, 35, 15, 9, 12]       # fF
PARASITIC_P = 10470 - 10200 - 11 + 300                            # fF
PARASITIC_N = 10500 - 10180 - 12 + 320                            # fF
NATIVE = -0.2e-3           # balance of the synthetic preamp between codes 15 and 16 (V)
STEP = 0.66e-3             # its trim step (V)
CORNER_OFFSET = 0.25e-3    # its balance point at the corner (V)


def gate_ohms(vin):
    return 1000 + 6000 * vin


def shift(code):
    return NATIVE + (code - 15.5) * STEP


# ------------------------------------------------------------------------------
# Sweep tables as ngspice's wrdata writes them
# ------------------------------------------------------------------------------

def table(columns, rows):
    lines = [" " + "  ".join(f"{name:<16}" for name in columns)]
    lines += [" " + "  ".join(f"{value:.10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def inputs():
    count = round(2 * blocks.SWEEP_SPAN / blocks.SWEEP_STEP) + 1
    return [-blocks.SWEEP_SPAN + index * blocks.SWEEP_STEP for index in range(count)]


def preamp(volts, balance_at):
    """A preamp whose output is exactly cubic in its input."""
    difference = volts - balance_at
    return 9 * difference + 400 * difference ** 3


def trim_table(shift_of=shift, codes=range(blocks.CODES)):
    rows = [(code, preamp(volts, shift_of(code)), volts, code)
            for volts in inputs() for code in codes]
    return table(("v-sweep", "balance", "input", "code"), rows)


def offset_table():
    rows = [(bench.VCM + volts, preamp(volts, CORNER_OFFSET), volts) for volts in inputs()]
    return table(("v-sweep", "balance", "input"), rows)


def gate_table(points=41):
    rows = []
    for index in range(points):
        vin = index * blocks.GATE_STEP
        rows.append((vin, vin, blocks.PROBE / gate_ohms(vin)))
    return table(("v-sweep", "gate_vin", "gate_current"), rows)


def assemble(comparator="blocks_comparator.log", dac="blocks_dac.log", code=None,
             trim=None, gate=None):
    return blocks.assemble(1.2, 27, 1.0, "extracted layout", trim or trim_table(), code,
                           (CASES / comparator).read_text(), offset_table(),
                           (CASES / dac).read_text(), gate or gate_table())


def errors(parameters):
    """Names of the parameters that miss the case logs' known answers."""
    expected = {
        "cap_p": [value * 1e-15 for value in CAP_P],
        "cap_n": [value * 1e-15 for value in CAP_N],
        "parasitic_p": PARASITIC_P * 1e-15,
        "parasitic_n": PARASITIC_N * 1e-15,
        "gate_ohms": [gate_ohms(index * blocks.GATE_STEP) for index in range(41)],
        "topsw_ohms": 1500,
        "driver_up_ohms": 9000,
        "driver_down_ohms": 5000,
        "preamp_noise_mv": 0.07,
        "latch_noise_mv": 0.04,
        "preamp_gain": 8,
        "offset_mv": CORNER_OFFSET * 1e3,
    }
    wrong = []
    for name, value in expected.items():
        if getattr(parameters, name) != pytest.approx(value, rel=1e-6, abs=0):
            wrong.append(name)
    return wrong


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_answers():
    parameters = assemble()
    assert errors(parameters) == []
    assert parameters.gate_vin[0] == 0 and parameters.gate_vin[-1] == pytest.approx(1.0)
    assert parameters.trim_code == 16
    assert parameters.netlist_kind == "extracted layout"
    for code in range(blocks.CODES):
        assert parameters.trim_shifts_mv[code] == pytest.approx(shift(code) * 1e3, abs=1e-6)


def test_a_slip_of_two_pi_misses_the_known_answer(monkeypatch):
    monkeypatch.setattr(blocks, "farads",
                        lambda current, frequency=blocks.FREQUENCY, name="": current / frequency)
    wrong = errors(assemble())
    assert "cap_p" in wrong and "cap_n" in wrong and "parasitic_p" in wrong


def test_the_balance_of_a_smooth_preamp_is_read_to_a_fraction_of_a_microvolt():
    balance_at = 3.3e-3
    volts = inputs()
    balance = [0.45 * math.tanh((value - balance_at) / 0.05) for value in volts]
    assert blocks.balance_point(volts, balance) == pytest.approx(balance_at, abs=0.5e-6)


def test_printout_names_every_parameter_with_its_unit():
    lines = blocks.describe(assemble())
    names = [line.split(" = ")[0] for line in lines]
    assert len(names) == len(set(names))
    assert "cap_p9_ff" in names and "cap_nd_ff" in names
    assert "gate_ohms_0p500" in names and "trim_shift_31_mv" in names
    assert "cap_p9_ff = 5120.0000" in lines
    assert "offset_mv = 0.2500" in lines


# ------------------------------------------------------------------------------
# Kept trim code
# ------------------------------------------------------------------------------

def shifts_with(low, high):
    values = {code: (code - 15) * 10.0 for code in range(blocks.CODES)}
    values[14], values[15] = low, high
    return values


def test_the_code_nearest_balance_is_kept_from_below():
    assert blocks.keep_code(shifts_with(-0.2, 0.3)) == 14


def test_the_code_nearest_balance_is_kept_from_above():
    assert blocks.keep_code(shifts_with(-0.3, 0.2)) == 15


def test_a_tie_keeps_the_lower_code():
    assert blocks.keep_code(shifts_with(-0.25, 0.25)) == 14


def test_a_given_code_is_kept():
    assert blocks.keep_code(shifts_with(-0.2, 0.3), given=3) == 3
    assert assemble(code=20).trim_code == 20


@pytest.mark.parametrize("given", [-1, 32, 2.5, True])
def test_a_given_code_outside_the_trim_fails(given):
    with pytest.raises(SimulationError):
        blocks.keep_code(shifts_with(-0.2, 0.3), given=given)


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("comparator, dac, message", [
    ("blocks_comparator_nan.log", "blocks_dac.log", "latch_input_noise is nan"),
    ("blocks_comparator_garbled.log", "blocks_dac.log", "is not a number"),
    ("blocks_comparator.log", "blocks_dac_missing.log", "no value for current_refn"),
])
def test_a_broken_log_fails(comparator, dac, message):
    with pytest.raises(SimulationError, match=message):
        assemble(comparator, dac)


def test_a_value_printed_twice_fails():
    log = (CASES / "blocks_comparator.log").read_text() + "preamp_gain = 9.0\n"
    with pytest.raises(SimulationError, match="twice"):
        ngspice.figures(log, blocks.CORNER_VALUES)


def test_a_missing_log_fails():
    with pytest.raises(SimulationError):
        ngspice.figures("", blocks.CORNER_VALUES)


def test_a_short_table_row_fails():
    text = gate_table().rstrip("\n").rsplit(" ", 1)[0] + "\n"
    with pytest.raises(SimulationError, match="holds 2 of 3"):
        assemble(gate=text)


def test_a_nan_in_a_table_fails():
    text = gate_table().replace(f"{blocks.PROBE / gate_ohms(0.5):.10e}", "nan")
    with pytest.raises(SimulationError, match="nan"):
        assemble(gate=text)


def test_a_gate_sweep_with_too_few_points_fails():
    with pytest.raises(SimulationError, match="40 of 41"):
        assemble(gate=gate_table(40))


def test_an_empty_table_fails():
    with pytest.raises(SimulationError, match="empty"):
        blocks.read_table("", ("balance",))


def test_a_trim_sweep_without_a_code_fails():
    with pytest.raises(SimulationError, match="no point at code 7"):
        assemble(trim=trim_table(codes=[code for code in range(blocks.CODES) if code != 7]))


def test_a_balance_outside_the_sweep_fails():
    with pytest.raises(SimulationError, match="balance 0 times"):
        assemble(trim=trim_table(shift_of=lambda code: shift(code) + 25e-3))


# ------------------------------------------------------------------------------
# Signs and edges
# ------------------------------------------------------------------------------

def test_a_falling_balance_fails():
    volts = inputs()
    with pytest.raises(SimulationError, match="falls"):
        blocks.balance_point(volts, [-preamp(value, 1e-3) for value in volts])


def test_a_current_the_wrong_way_fails():
    with pytest.raises(SimulationError, match="wrong way"):
        blocks.ohms(-1e-7)
    with pytest.raises(SimulationError, match="not positive"):
        blocks.farads(-1e-7)


def test_a_balance_at_a_grid_point_counts_once():
    volts = inputs()
    balance = [preamp(value, volts[6]) for value in volts]
    assert blocks.balance_point(volts, balance) == pytest.approx(volts[6], abs=1e-9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

LATCH = """.subckt alder_latch INP INN LCK COMP VDD VSS
XMT TAIL LCK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMA XA INP TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XMB XB INN TAIL VDD sg13_lv_pmos w=4u l=0.5u ng=2 m=1
.ends
"""
DRAWN = """.subckt alder_comparator TOPP TOPN LCK COMP VDD VSS
X0 OUTP TOPN TAIL VSS sg13_lv_nmos w=40u l=1u
.ends
"""


def test_the_latch_copy_takes_the_latch_sizes():
    latch = blocks.latch_inputs(LATCH, Path("/nonexistent"))
    assert latch["XMA"] == ("sg13_lv_pmos", "w=4u l=0.5u ng=2 m=1")
    assert latch["XMT"] == ("sg13_lv_pmos", "w=4u l=0.13u ng=2 m=1")


def test_a_netlist_without_a_latch_fails(tmp_path):
    with pytest.raises(SimulationError, match="no alder_latch"):
        blocks.latch_inputs(DRAWN, tmp_path)


def test_the_trim_lines_follow_the_decoder_and_the_comparator_draws_first():
    decoder = {code: {line: int(code >= int(line.lstrip("thb")))
                      if not line.startswith("thb") else int(code < int(line[3:]))
                      for line in LINES}
               for code in range(blocks.CODES)}
    deck = blocks.comparator_deck("* tt", DRAWN, Path("/nonexistent"), 1.2, 27, 0, decoder,
                                  blocks.latch_inputs(LATCH, Path("/nonexistent")), [])
    lines = deck.splitlines()
    th5 = next(line for line in lines if line.startswith("Bth5 "))
    assert th5.startswith("Bth5 th5 0 v = pwl(v(code), 0,0, 1,0, 2,0, 3,0, 4,0, 5,1.2, 6,1.2,")
    assert th5.endswith(" 31,1.2)")
    thb5 = next(line for line in lines if line.startswith("Bthb5 "))
    assert thb5.startswith("Bthb5 thb5 0 v = pwl(v(code), 0,1.2, 1,1.2, 2,1.2, 3,1.2, 4,1.2, 5,0,")
    assert "VCODE code 0 dc 0" in lines and f"VTOPN topn 0 dc {bench.VCM} ac 1" in lines
    top = lines[max(index for index, line in enumerate(lines) if line.startswith(".ends")):]
    devices = [line.split()[0] for line in top if line.startswith(("X", "M"))]
    assert devices[0] == "XDUT" and len(devices) > 1


# ------------------------------------------------------------------------------
# Trim sweep through every code
# ------------------------------------------------------------------------------

def test_sweep_turns_at_each_code_and_ramps_between_codes():
    points = blocks.sweep_points()
    ramp = blocks.RAMP_POINTS
    assert len(points) == blocks.CODES * blocks.SWEEP_POINTS + (blocks.CODES - 1) * ramp
    first = points[:blocks.SWEEP_POINTS]
    assert [code for code, _ in first] == [0] * blocks.SWEEP_POINTS
    assert [volts for _, volts in first] == pytest.approx(inputs())
    between = points[blocks.SWEEP_POINTS:blocks.SWEEP_POINTS + ramp]
    assert [code for code, _ in between] == pytest.approx(
        [step / (ramp + 1) for step in range(1, ramp + 1)])
    assert all(volts == pytest.approx(blocks.SWEEP_SPAN) for _, volts in between)
    second = points[blocks.SWEEP_POINTS + ramp:2 * blocks.SWEEP_POINTS + ramp]
    assert [code for code, _ in second] == [1] * blocks.SWEEP_POINTS
    assert [volts for _, volts in second] == pytest.approx(inputs()[::-1])
    # no step moves the code and the input at once, and none is larger than one of each
    for (code, volts), (next_code, next_volts) in zip(points, points[1:]):
        assert (code == next_code) != (volts == next_volts)
        assert abs(next_code - code) <= 1 / (ramp + 1) + 1e-12
        assert abs(next_volts - volts) <= blocks.SWEEP_STEP + 1e-12


def test_sweep_deck_drives_the_code_and_input_from_one_source():
    decoder = {code: {line: int(code >= 5) for line in LINES} for code in range(blocks.CODES)}
    deck = blocks.comparator_deck("* tt", DRAWN, Path("/nonexistent"), 1.2, 27, 0, decoder,
                                  None, blocks.trim_control("trim.data"), sweep=True)
    lines = deck.splitlines()
    assert not any(line.startswith(("VTOPN", "VCODE")) for line in lines)
    assert any(line.startswith("BCODE code 0 v = pwl(v(sweep), 0,0, 1,0,") for line in lines)
    assert any(line.startswith(f"BTOPN topn 0 v = pwl(v(sweep), 0,{bench.VCM - 0.03:.9g},")
               for line in lines)
    count = len(blocks.sweep_points())
    assert f"dc vsweep 0 {count - 1} 1" in lines
    assert "wrdata trim.data balance input code" in lines


def ramped_table(shift_of=shift):
    rows = []
    for number, (code, volts) in enumerate(blocks.sweep_points()):
        whole = round(code)
        rows.append((number, preamp(volts, shift_of(whole)), volts, code))
    return table(("v-sweep", "balance", "input", "code"), rows)


def test_sweep_table_reads_as_the_nested_one():
    columns = ("balance", "input", "code")
    read = blocks.trim_shifts(blocks.read_table(ramped_table(), columns))
    nested = blocks.trim_shifts(blocks.read_table(trim_table(), columns))
    assert read == pytest.approx(nested, abs=1e-9)
    assert read[0] == pytest.approx(shift(0) * 1e3, abs=1e-6)
    assert read[31] == pytest.approx(shift(31) * 1e3, abs=1e-6)


def test_a_code_read_twice_at_one_input_fails():
    text = trim_table()
    repeated = text + text.splitlines()[1] + "\n"
    with pytest.raises(SimulationError, match="does not increase"):
        blocks.trim_shifts(blocks.read_table(repeated, ("balance", "input", "code")))

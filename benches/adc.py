# ==============================================================================
# adc.py : six trimmed DC levels through the whole ADC
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from alder import adc, bench, blocks, comparator, model, ngspice, trim  # noqa: E402
from alder import netlist as netlist_kind                      # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "alder_sar_cosim.so"
LEVELS = ("spice/alder_dac_side.spice", "spice/alder_comparator.spice",
          "build/cosim/alder_trim_decoder.spice", "spice/alder_comparator_decoded.spice",
          "spice/alder_adc.spice")


def levels(netlist):
    """The hand-written levels to include: all of LEVELS, less the
    comparator's own where the cell netlist defines alder_comparator (the
    extracted layout)."""
    if comparator.needs_level(netlist):
        return list(LEVELS)
    return [level for level in LEVELS if level != comparator.COMPARATOR_LEVEL]


RESET_LOW = (5e-9, 60e-9)
DECISION_LEAD = 1e-9      # top plates are read this long before each falling CLK edge

# The model takes the comparator's input as its small-signal capacitance at
# balance, which holds while the preamplifier is linear. Beyond about 16 LSB
# the pair steers fully, the transistors' plates swing up to 0.7 % further
# than the model's, and no decision can change, so the top-plate figure
# compares the decisions inside that window (the 30 mV of the balance sweep).
LINEAR_WINDOW = 16        # LSB of differential at the plates
LINEAR_EDGES = 20         # fewest decisions the window must hold
FIRST_EDGE = 0.5 * bench.PERIOD
SETTLED_RAIL = 0.1

# SAMPLE falls at the third rising edge after RST_N is released.
FIRST_SAMPLE_EDGE = 2

CONVERSIONS = 1 + len(bench.LEVEL_CODES)


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def edge_time(edge):
    return FIRST_EDGE + edge * bench.PERIOD


def sample_edge(conversion):
    return FIRST_SAMPLE_EDGE + bench.CYCLES_PER_SAMPLE * conversion


def six_levels(vref):
    """Differential inputs of the conversions: zero, then the six levels."""
    return [0.0] + [adc.level_for_code(code, vref) for code in bench.LEVEL_CODES]


def input_schedule(levels):
    """PWL points of VINP and VINN for differential inputs LEVELS. Each level
    is applied where tracking of its conversion starts."""
    points_p, points_n = [(0.0, bench.INPUT_CM)], [(0.0, bench.INPUT_CM)]
    for conversion in range(1, len(levels)):
        start = edge_time(sample_edge(conversion) - 3) + 2e-9
        previous, level = levels[conversion - 1], levels[conversion]
        for time, vd in ((start, previous), (start + bench.EDGE_TIME, level)):
            points_p.append((time, bench.INPUT_CM + vd / 2))
            points_n.append((time, bench.INPUT_CM - vd / 2))
    return points_p, points_n


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

TRACES = (["clk", "rst_n", "sample_l", "comp_l", "eoc_o", "vref", "xadc.topp", "xadc.topn"]
          + [f"dout{bit}_o" for bit in range(9, -1, -1)])


def deck(header, netlist, vdd, vref, code, stop, inputs=None, control=None,
         title="six DC levels", traces=TRACES, from_op=False):
    """Whole-ADC deck. INPUTS are the source values of VINP and VINN (the six
    levels' schedule by default) and CONTROL the lines after the transient
    (the traces written to adc.dat by default). TRACES are the nets saved.
    FROM_OP starts the transient from an operating point, with the .ic nodes
    held there, instead of from the .ic nodes alone (uic)."""
    # The operating point of the whole converter needs 1 Tohm on every node
    # to converge on some mismatch draws; it moves no node measurably. It
    # goes straight to gmin stepping, which it needs anyway (design notes,
    # section 4.10).
    start = "" if from_op else " uic"
    shunt = ".option rshunt=1e12 noopiter\n" if from_op else ""
    if inputs is None:
        points_p, points_n = input_schedule(six_levels(vref))
        inputs = (pwl(points_p), pwl(points_n))
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    trim_sources = "\n".join(f"VT{bit} t{bit} 0 {vdd * level:.4f}"
                             for bit, level in zip(range(4, -1, -1), bits))
    includes = "\n".join(f".include {ROOT / level}" for level in levels(netlist))
    half = bench.PERIOD / 2 - bench.EDGE_TIME
    saves = " ".join(f"v({trace})" for trace in traces)
    written = " ".join(f"v({trace})" for trace in TRACES)
    if control is None:
        control = f"""let charge_vdd = integ(-vdd#branch)
let charge_vref = integ(-vrefs#branch)
linearize {written} charge_vdd charge_vref
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata adc.dat {written} charge_vdd charge_vref"""
    return f"""* ALDER whole ADC, {title}
{header}
{netlist}
{includes}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDD   vdd 0 {vdd}
VREFS vref_source 0 {vref}
RREF  vref_source vref {bench.VREF_OHMS}
CREF  vref 0 {bench.VREF_DECOUPLING}
VCMS  vcm_source 0 {bench.VCM}
RVCM  vcm_source vcm {bench.VCM_OHMS}
CVCM  vcm 0 {bench.VCM_DECOUPLING}

* ------------------------------------------------------------------------------
* Input, clock and reset
* ------------------------------------------------------------------------------

VINPS vinp_source 0 {inputs[0]}
RINP  vinp_source vinp {bench.INPUT_OHMS}
VINNS vinn_source 0 {inputs[1]}
RINN  vinn_source vinn {bench.INPUT_OHMS}
VCLKS clk_source 0 PULSE(0 {vdd} {FIRST_EDGE - bench.EDGE_TIME / 2:.4e} {bench.EDGE_TIME} {bench.EDGE_TIME} {half:.6e} {bench.PERIOD:.6e})
RCLK  clk_source clk {bench.LOGIC_OHMS}
VRSTS rst_source 0 PWL(0 {vdd} {RESET_LOW[0]} {vdd} {RESET_LOW[0] + bench.EDGE_TIME} 0 {RESET_LOW[1]} 0 {RESET_LOW[1] + bench.EDGE_TIME} {vdd})
RRST  rst_source rst_n {bench.LOGIC_OHMS}
{trim_sources}

* ------------------------------------------------------------------------------
* ADC
* ------------------------------------------------------------------------------

XADC vinp vinn vref vcm clk sample_l
+ b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l
+ t4 t3 t2 t1 t0 comp_l vdd 0 alder_adc

* ------------------------------------------------------------------------------
* Register, co-simulated
* ------------------------------------------------------------------------------

AIN [clk rst_n comp_l] [clk_d rst_d comp_d] logic_in
.model logic_in adc_bridge in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} rise_delay=1p fall_delay=1p
ASAR [clk_d rst_d comp_d] [sample_d eoc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] register
.model register d_cosim simulation="{LIBRARY}" delay=200p
AOUT [sample_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d] [sample_l
+ b9_l b8_l b7_l b6_l b5_l b4_l b3_l b2_l b1_l b0_l] logic_out
AOBS [eoc_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [eoc_o dout9_o dout8_o dout7_o dout6_o dout5_o dout4_o dout3_o dout2_o dout1_o dout0_o] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* ------------------------------------------------------------------------------
* Start-up state
* ------------------------------------------------------------------------------
* At the slow corner no operating point of the whole converter converges, so
* the six-level transient starts from these nodes with the rest at 0 V and
* settles in the first conversion, which is not scored. The reference and
* common-mode nodes start charged because their decoupling takes
* microseconds. A run that scores its first conversion starts from an
* operating point at tt instead, with these nodes held there, because the
* trim's bias node needs about 4 us from 0 V.

.ic v(vref)={vref} v(vcm)={bench.VCM} v(vinp)={bench.INPUT_CM} v(vinn)={bench.INPUT_CM}
+ v(xadc.comp)=0 v(xadc.xcmp.xcmp.xlatch.compb)={vdd}

* Steps of up to 5 ns between edges give the figures of 1 ns steps at tt in
* two thirds of the time.
.save {saves} vdd#branch vrefs#branch
{shunt}.tran 1n {stop:.6e} 0 5n{start}

.control
run
{control}
echo "adc: transient done"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_table(path):
    if not path.is_file():
        raise ngspice.SimulationError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ngspice.SimulationError(f"{path} is not a table of {len(names)} columns")
    return {name: data[:, k] for k, name in enumerate(names)}


def evaluate(table, vdd, vref, levels):
    time = table["time"]
    conversions = len(levels)

    # Sampling instants as scheduled
    falls = adc.crossings(time, table["v(sample_l)"], vdd / 2, rising=False)
    expected = np.array([edge_time(sample_edge(k)) for k in range(conversions)])
    if falls.size < conversions or np.any(np.abs(falls[:conversions] - expected) > 5e-9):
        raise ngspice.SimulationError(
            f"SAMPLE fell at {np.round(falls * 1e9, 1)} ns, expected {np.round(expected * 1e9, 1)} ns")

    # Codes
    dout = [table[f"v(dout{bit}_o)"] for bit in range(9, -1, -1)]
    _, codes = adc.read_codes(time, table["v(eoc_o)"], dout, vdd, delay=bench.PERIOD / 2)
    if codes.size < conversions:
        raise ngspice.SimulationError(f"only {codes.size} conversions ended")
    codes = codes[:conversions]
    ideal = [adc.ideal_code(vd, vref) for vd in levels]

    # COMP at every register edge of the conversions
    start, stop = expected[0], expected[-1] + 11 * bench.PERIOD
    rises = adc.crossings(time, table["v(clk)"], vdd / 2)
    rises = rises[(rises > start) & (rises < stop)]
    margin = adc.rail_margin(time, table["v(comp_l)"], rises, vdd)

    # Supply and reference over the scored conversions
    window = (expected[1], expected[1] + (conversions - 1) * bench.CYCLES_PER_SAMPLE * bench.PERIOD)
    power = (adc.average_power(time, table["charge_vdd"], vdd, *window)
             + adc.average_power(time, table["charge_vref"], vref, *window))
    falls_clk = adc.crossings(time, table["v(clk)"], vdd / 2, rising=False)
    falls_clk = falls_clk[(falls_clk > window[0]) & (falls_clk < window[1])]
    droop = vref - adc.values_at(time, table["v(vref)"], falls_clk)

    # Top-plate differential at each decision of the scored conversions
    decisions = adc.decision_differentials(
        time, table["v(clk)"], table["v(xadc.topp)"], table["v(xadc.topn)"], vdd,
        expected[1:], bench.PERIOD, DECISION_LEAD)

    return {
        "codes": codes, "ideal": ideal, "rises": rises, "margin": margin,
        "power_uw": power * 1e6, "vref_droop_mv": droop.max() * 1e3,
        "decisions": decisions,
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    vref = float(ngspice.signoff_env("SIGNOFF_VREF"))
    temp = float(ngspice.signoff_env("SIGNOFF_TEMP"))
    header, netlist = ngspice.header_and_netlist()
    if not LIBRARY.is_file():
        raise ngspice.SimulationError(f"missing {LIBRARY}; run make first")

    # The bare comparator's code holds for the whole ADC on nominal devices
    # only. With mismatch the two decks draw different values, and the trim
    # must run through the ports as in adc_trim.py.
    _, trimmed = comparator.trim_comparator(header, netlist, ROOT)
    code = trimmed.code
    print(f"adc: trim code {code} from 27 C and 1.2 V at process "
          f"{os.environ.get('SIGNOFF_PROCESS', '?')}")

    stop = edge_time(sample_edge(CONVERSIONS) + 1)
    ngspice.run(deck(header, netlist, vdd, vref, code, stop), "adc")
    result = evaluate(read_table(ngspice.run_dir() / "adc.dat"), vdd, vref, six_levels(vref))

    worst = int(np.argmax(result["margin"]))
    if result["margin"][worst] > SETTLED_RAIL:
        raise ngspice.SimulationError(
            f"COMP at {result['margin'][worst] * 100:.1f} % from a rail at the "
            f"register edge of {result['rises'][worst] * 1e9:.1f} ns")

    errors = [abs(int(got) - want) for got, want in
              zip(result["codes"][1:], result["ideal"][1:])]
    print("adc: figures are from transistor-level analog blocks with the "
          "register co-simulated")
    print(netlist_kind.describe(netlist))
    for want, got in zip(result["ideal"][1:], result["codes"][1:]):
        print(f"code_{want} = {got}")
    print(f"trim_code = {code}")
    print(f"comp_rail_margin_pct = {result['margin'].max() * 100:.2f}")
    print(f"code_error_lsb = {max(errors)}")
    print(f"power_uw = {result['power_uw']:.3f}")
    print(f"vref_droop_mv = {result['vref_droop_mv']:.4f}")

    # The model at this corner, with parameters from its own block runs and
    # the trim code used above, on the same sequence of inputs
    parameters = blocks.measure(header, netlist, ROOT, vdd, temp, vref, trim_code=code,
                                workdir=ngspice.run_dir())
    converter = model.Model(parameters, seed=model.noise_seed())
    model_codes, model_decisions = converter.convert(*model.levels(six_levels(vref)))
    print("adc: model figures from the Python conversion model with parameters from "
          f"block simulations of this run ({parameters.netlist_kind} comparator)")
    for line in blocks.describe(parameters):
        print(f"parameter {line}")
    for want, got in zip(result["ideal"][1:], model_codes[1:]):
        print(f"model_code_{want} = {got}")
    np.savetxt(ngspice.run_dir() / "decisions.txt",
               np.column_stack([result["decisions"].ravel(), model_decisions[1:].ravel()]) * 1e3,
               fmt="%.5f", header="transistors_mv model_mv")
    agreement = model.largest_difference(model_codes[1:], result["codes"][1:])
    linear = np.abs(result["decisions"]) < LINEAR_WINDOW * adc.lsb(vref)
    if np.count_nonzero(linear) < LINEAR_EDGES:
        raise ngspice.SimulationError(f"only {np.count_nonzero(linear)} decisions lie within "
                                      f"{LINEAR_WINDOW} LSB, fewer than {LINEAR_EDGES}")
    top_plates = model.largest_difference(model_decisions[1:][linear], result["decisions"][linear])
    every_edge = model.largest_difference(model_decisions[1:], result["decisions"])
    print(f"adc: {np.count_nonzero(linear)} of {linear.size} decisions within "
          f"{LINEAR_WINDOW} LSB of the threshold")
    print(f"model_agreement_lsb = {agreement:.0f}")
    print(f"model_top_plate_mv = {top_plates * 1e3:.4f}")
    print(f"model_top_plate_all_mv = {every_edge * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, adc.MeasurementError, trim.TrimError,
            model.ModelError) as error:
        print(f"adc: {error}", file=sys.stderr)
        sys.exit(1)

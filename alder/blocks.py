# ==============================================================================
# blocks.py : block simulations behind the conversion model
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from alder import bench, ngspice
from alder.comparator import (EDGE, LINES, SOLVER, TRIM_BITS, at_condition,
                              comparator_levels, decode_all)
from alder.netlist import comparator_netlist
from alder.ngspice import SimulationError

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

TRIM_VDD        = 1.2
TRIM_TEMP       = 27
CODES           = 2 ** TRIM_BITS

FREQUENCY       = 100e3        # AC analyses (Hz)
PROBE           = 1e-3         # across a switch or driver (V)
GATE_STEP       = 0.025        # gate sweep step (V)
GATE_TOP        = 1.0          # gate sweep end (V)

SWEEP_SPAN      = 30e-3        # balance sweep, either side of VCM (V)
SWEEP_STEP      = 5e-3
SWEEP_POINTS    = round(2 * SWEEP_SPAN / SWEEP_STEP) + 1
RAMP_POINTS     = 7            # trim sweep steps between two codes

CLOCK_FALL      = 1e-9         # LCK starts to fall (s)
LATCH_STOP      = 6e-9         # end of the latch transient (s)
LATCH_STEP      = 25e-12       # its largest step (s)
LATCH_LEVEL     = 0.35         # latch output where the NMOS pair takes over (V)
NOISE_FROM      = 1e3          # Hz
NOISE_TO        = 100e9        # Hz
NOISE_DECADE    = 20           # points a decade

GROUPS = ("bot9", "bot8", "bot7", "bot6", "bot5", "bot4", "bot3", "bot2", "bot1", "bot0",
          "botd")
BITS = ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "d")
SIDES = ("p", "n")

DAC_LEVEL = "spice/alder_dac_side.spice"
LATCH_SCHEMATIC = "build/schematic/alder_latch.spice"
LATCH_INPUTS = ("XMT", "XMA", "XMB")


@dataclass
class Parameters:
    vdd: float
    temp: float
    vref: float
    cap_p: list[float]                  # F, BOT9 .. BOT0 then BOTD
    cap_n: list[float]                  # F
    parasitic_p: float                  # F, top plate to all but the array
    parasitic_n: float                  # F
    gate_vin: list[float]               # V
    gate_ohms: list[float]              # one gate unit at each gate_vin
    topsw_ohms: float                   # at VCM
    driver_up_ohms: float               # one unit, output at VREF
    driver_down_ohms: float             # one unit, output at VSS
    preamp_noise_mv: float              # rms, input-referred
    latch_noise_mv: float               # rms, divided by the preamp gain
    preamp_gain: float
    trim_shifts_mv: dict[int, float]    # preamp balance point per code, trim condition
    trim_code: int
    offset_mv: float                    # balance point at trim_code, this corner
    netlist_kind: str                   # of the comparator


# ------------------------------------------------------------------------------
# Sweep tables
# ------------------------------------------------------------------------------

def read_table(text, columns):
    """{column: values} of a wrdata file written with wr_vecnames and
    wr_singlescale. Every row must hold a finite number in every column."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError("the sweep table is empty")
    header = lines[0].split()
    missing = [column for column in columns if column not in header]
    if missing:
        raise SimulationError(f"the sweep table has no column {', '.join(missing)}")
    table = {column: [] for column in columns}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SimulationError(f"sweep table line {number} holds {len(words)} of "
                                  f"{len(header)} values")
        for column in columns:
            table[column].append(ngspice.number(f"{column} on line {number}",
                                         words[header.index(column)]))
    return table


# ------------------------------------------------------------------------------
# Measurements from currents and sweeps
# ------------------------------------------------------------------------------

def farads(current, frequency=FREQUENCY, name="capacitance"):
    """Capacitance from the AC current magnitude at 1 V."""
    value = current / (2 * math.pi * frequency)
    if not value > 0:
        raise SimulationError(f"{name} is {value:.4g} F, not positive")
    return value


def ohms(current, volts=PROBE, name="resistance"):
    """Resistance from the current with VOLTS across, positive in the
    expected direction."""
    if current == 0:
        raise SimulationError(f"{name}: no current flows")
    value = volts / current
    if not value > 0:
        raise SimulationError(f"{name} is {value:.4g} ohm: the current flows the wrong way")
    return value


def balance_point(inputs, balance, name="balance"):
    """Input at which BALANCE crosses zero, rising: a cubic through the four
    sweep points around the crossing, solved by bisection. On the extracted
    comparator at tt (seed 1), the 5 mV grid put every code within 0.2 uV of
    a linear reading of a 0.25 mV sweep."""
    if len(inputs) != len(balance) or len(inputs) < 4:
        raise SimulationError(f"{name}: the sweep holds {len(inputs)} points, fewer than 4")
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(balance, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise SimulationError(f"{name}: the sweep input does not increase")
    positive = y >= 0
    changes = np.nonzero(positive[1:] != positive[:-1])[0]
    if len(changes) != 1:
        raise SimulationError(f"{name}: the preamp outputs balance {len(changes)} times "
                              f"from {x[0] * 1e3:.1f} to {x[-1] * 1e3:.1f} mV")
    index = changes[0] + 1
    if not y[index - 1] < 0 <= y[index]:
        raise SimulationError(f"{name}: the preamp output falls through balance")
    first = min(max(index - 2, 0), len(x) - 4)
    scale = x[index] - x[index - 1]
    origin = x[index - 1]
    cubic = np.polyfit((x[first:first + 4] - origin) / scale, y[first:first + 4], 3)
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if np.polyval(cubic, middle) < 0:
            low = middle
        else:
            high = middle
    return origin + scale * (low + high) / 2


def trim_shifts(table):
    """{code: balance point in mV} from the trim sweep's table (columns
    balance, input and code). The rows between two whole codes, where the
    trim lines ramp, are left out, and each code's rows are taken in the
    order of their input."""
    codes = [round(value) for value in table["code"]]
    extra = sorted(set(codes) - set(range(CODES)))
    if extra:
        raise SimulationError(f"the trim sweep holds code {extra[0]}, outside 0 to {CODES - 1}")
    whole = [abs(value - code) <= 1e-6 for value, code in zip(table["code"], codes)]
    shifts = {}
    for code in range(CODES):
        rows = sorted((table["input"][row], table["balance"][row])
                      for row, value in enumerate(codes) if value == code and whole[row])
        if not rows:
            raise SimulationError(f"the trim sweep holds no point at code {code}")
        inputs, balance = zip(*rows)
        shifts[code] = balance_point(inputs, balance, f"code {code}") * 1e3
    return shifts


def keep_code(shifts, given=None):
    """The given code, or else the code whose balance point is nearest 0 (the
    lower code on a tie)."""
    if sorted(shifts) != list(range(CODES)):
        raise SimulationError(f"trim shifts must cover codes 0 to {CODES - 1}")
    if given is not None:
        if isinstance(given, bool) or int(given) != given or not 0 <= given < CODES:
            raise SimulationError(f"trim code {given!r} is outside 0 to {CODES - 1}")
        return int(given)
    return min(range(CODES), key=lambda code: (abs(shifts[code]), code))


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def _head(title, header, netlist, vdd, temp):
    return [title] + at_condition(header, vdd, temp) + [netlist]


def latch_inputs(netlist, root):
    """{instance: (model, parameters)} of the latch's tail and input pair (MT,
    MA, MB), from the cell netlist where it holds alder_latch, else from the
    latch's schematic netlist."""
    path = Path(root, LATCH_SCHEMATIC)
    for text in (netlist, path.read_text() if path.is_file() else ""):
        found, inside = {}, False
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = len(words) > 1 and words[1].lower() == "alder_latch"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0].upper() in LATCH_INPUTS:
                if len(words) < 6:
                    raise SimulationError(f"alder_latch line '{line.strip()}' is incomplete")
                found[words[0].upper()] = (words[5], " ".join(words[6:]))
        if found:
            missing = [name for name in LATCH_INPUTS if name not in found]
            if missing:
                raise SimulationError(f"alder_latch has no {', '.join(missing)}")
            return found
    raise SimulationError(f"no alder_latch in the cell netlist or in {LATCH_SCHEMATIC}")


def sweep_points():
    """(code, input) of each point of the trim sweep. Each code's inputs run
    from one end of the span to the other, the direction alternating, and
    between two codes the trim lines ramp in RAMP_POINTS steps at the input
    where the sweep turns."""
    inputs = [-SWEEP_SPAN + index * SWEEP_STEP for index in range(SWEEP_POINTS)]
    points = []
    for code in range(CODES):
        ordered = inputs if code % 2 == 0 else inputs[::-1]
        points += [(code, volts) for volts in ordered]
        if code < CODES - 1:
            points += [(code + step / (RAMP_POINTS + 1), ordered[-1])
                       for step in range(1, RAMP_POINTS + 1)]
    return points


def _pwl(argument, points):
    return f"pwl({argument}, " + ", ".join(f"{x:.9g},{y:.9g}" for x, y in points) + ")"


def comparator_deck(header, netlist, root, vdd, temp, code, decoder, latch, control,
                    sweep=False):
    """The comparator at its pins, latch in reset, trim lines from CODE
    through the decoder's table, and a copy of the latch's input stage
    where LATCH gives its devices. With SWEEP, VSWEEP steps the code and
    the input through sweep_points instead, one point a volt."""
    lines = _head("* alder comparator blocks", header, netlist, vdd, temp)
    lines += comparator_levels(netlist, root)

    # KLU gives wrong .noise results, so Sparse is chosen. The operating point
    # of the extracted layout can meet a singular step in gmin stepping
    # without a shunt on every node.
    lines += [
        f".option sparse {SOLVER}",
        f"VSUP  vdd  0 dc {vdd}",
        f"VTOPP topp 0 dc {bench.VCM} ac 0",
        f"VCLK  lck  0 dc {vdd} pwl(0 {vdd} {CLOCK_FALL:.4g} {vdd} "
        f"{CLOCK_FALL + EDGE:.4g} 0)",
    ]
    if sweep:
        points = list(enumerate(sweep_points()))
        lines += [
            "VSWEEP sweep 0 dc 0",
            "BCODE code 0 v = " + _pwl("v(sweep)", [(n, code) for n, (code, _) in points]),
            "BTOPN topn 0 v = " + _pwl("v(sweep)",
                                       [(n, bench.VCM + volts) for n, (_, volts) in points]),
        ]
    else:
        lines += [f"VTOPN topn 0 dc {bench.VCM} ac 1", f"VCODE code 0 dc {code}"]

    # Each line follows the decoder's own table at every whole code, so the
    # sweep sets exactly the lines that the decoder sets there.
    for line in LINES:
        levels = [(number, vdd * decoder[number][line]) for number in range(CODES)]
        lines.append(f"B{line} {line} 0 v = " + _pwl("v(code)", levels))

    # The comparator is the first instance, as in the offset bench's decision
    # deck, so that it draws the same mismatch there. At tt, seed 1, every
    # code's balance point agreed to 0.1 uV with 32 separate 0.25 mV sweeps,
    # one a code.
    lines.append("XDUT topp topn lck " + " ".join(LINES) + " comp vdd 0 alder_comparator")
    lines.append("XLOAD compb comp vdd 0 sg13g2_inv_1")
    lines.append(f".nodeset v(comp)=0 v(xdut.xlatch.compb)={vdd}")

    if latch is None:
        return _finish(lines, control)
    lines += [
        "XSMT stail 0    vdd   vdd " + " ".join(latch["XMT"]),
        "XSMA sxa   sinp stail vdd " + " ".join(latch["XMA"]),
        "XSMB sxb   sinn stail vdd " + " ".join(latch["XMB"]),
        "RSXA sxa 0 2k noisy=0",
        "RSXB sxb 0 2k noisy=0",
        "VSINP sinp 0 dc 0.45 ac 1",
        "VSINN sinn 0 dc 0.45",
    ]
    return _finish(lines, control)


def _finish(lines, control):
    """The deck with its control block, tables written with names."""
    lines = lines + [".control", "set numdgt=10", "set wr_vecnames", "set wr_singlescale"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def _sweep():
    low, high = bench.VCM - SWEEP_SPAN, bench.VCM + SWEEP_SPAN
    return f"vtopn {low:.6f} {high:.6f} {SWEEP_STEP:.6f}"


def _balance(data, *columns):
    return ["let balance = v(xdut.outp) - v(xdut.outn)",
            f"let input = v(topn) - {bench.VCM}"] + \
           [f"let {column} = v({column})" for column in columns] + \
           [f"wrdata {data} balance input " + " ".join(columns)]


def trim_control(data):
    # One sweep through every code and input, each point a small step from
    # the last. A sweep nested in the code steps the trim lines and the
    # input at once between codes, which starts Newton far from the
    # solution, and it took up to six times as long on the extracted
    # comparator for the same balance points (design notes, section 4.6).
    return [f"dc vsweep 0 {len(sweep_points()) - 1} 1"] + _balance(data, "code")


CORNER_VALUES = ("current_topp", "current_topn", "integration", "preamp_gain",
                 "preamp_output_noise", "latch_input_noise")


def corner_control(vdd, data):
    half = vdd / 2
    return [
        # preamp common mode into the latch copy
        "op",
        "let common = (v(xdut.outp) + v(xdut.outn)) / 2",
        'set common = "$&common"',
        "alter vsinp dc = $common",
        "alter vsinn dc = $common",

        # The input capacitance is taken with the latch in reset, where the
        # top plates settle, and with both inputs driven in opposite phase,
        # as the two tops move during a conversion.
        "alter @vtopp[acmag] = 1",
        "alter @vtopp[acphase] = 180",
        f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "let current_topp = mag(i(vtopp))",
        "let current_topn = mag(i(vtopn))",
        "print current_topp",
        "print current_topn",
        "alter @vtopp[acmag] = 0",

        # latch integration time
        f"tran {LATCH_STEP:.4g} {LATCH_STOP:.4g}",
        "let outp = v(xdut.xlatch.outp)",
        "let outn = v(xdut.xlatch.outn)",
        "let leading = outp * (outp ge outn) + outn * (outp lt outn)",
        f"meas tran crossing trig v(lck) val={half:.6g} fall=1 targ leading "
        f"val={LATCH_LEVEL} rise=1",
        "let integration = crossing",
        "print integration",
        "let bandwidth = 1 / (2 * integration)",
        'set bandwidth = "$&bandwidth"',

        # preamplifier noise
        f"noise v(xdut.outp, xdut.outn) vtopn dec {NOISE_DECADE} {NOISE_FROM:.6g} "
        f"{NOISE_TO:.6g}",
        "let preamp_gain = abs(noise1.onoise_spectrum[0] / noise1.inoise_spectrum[0])",
        "let preamp_output_noise = noise2.onoise_total",
        "print preamp_gain",
        "print preamp_output_noise",

        # latch input stage noise
        f"noise v(sxa, sxb) vsinp dec {NOISE_DECADE} {NOISE_FROM:.6g} $bandwidth",
        "let latch_input_noise = noise4.inoise_total",
        "print latch_input_noise",

        # balance at the kept code
        "dc " + _sweep(),
    ] + _balance(data)


def dac_deck(header, netlist, root, vdd, temp, vref, control):
    """Two bare arrays, two DAC sides converting (top switch off, drivers
    enabled, every bit's bottom plate at VREF, tops held at VCM), and one
    gate, top switch and driver unit."""
    lines = _head("* alder DAC blocks", header, netlist, vdd, temp)
    # The nodes inside the off switches float without a shunt.
    lines += [f".include {Path(root, DAC_LEVEL)}", ".option rshunt=1e12"]
    lines += [
        f"VSUP vdd  0 dc {vdd}",
        f"VVCM vcm  0 dc {bench.VCM}",
        f"VIN  vin  0 dc {bench.INPUT_CM}",
        "VTS  ts   0 dc 0",
        "VBS  bs   0 dc 0",
        f"VBSB bsb  0 dc {vdd}",
        f"VEN  en   0 dc {vdd}",
        "VENB enb  0 dc 0",
        "VLOW low  0 dc 0",
    ]

    # bare arrays
    for side in SIDES:
        lines.append(f"VCAP{side} cap{side} 0 dc 0 ac 1")
        lines.append(f"XARRAY{side} cap{side} " + " ".join(f"{group}{side}" for group in GROUPS)
                     + " alder_cdac")
        lines += [f"V{group}{side} {group}{side} 0 dc 0" for group in GROUPS]

    # DAC sides
    # Each side has its own VREF source, so its current is the current of
    # that side's array less the dummy, which is pulled to VSS.
    for side in SIDES:
        lines += [f"VTOP{side} top{side} 0 dc {bench.VCM} ac 1",
                  f"VREF{side} vref{side} 0 dc {vref}",
                  f"XSIDE{side} vin top{side} " + " ".join(["low"] * 10)
                  + f" ts bs bsb en enb vcm vref{side} vdd 0 alder_dac_side"]

    # switch and driver units, 1 mV across each, current positive when it
    # flows the expected way
    lines += [
        "VGATE gin  0    dc 0",
        f"VGDS  gin  gout dc {-PROBE}",
        "XGATE gin gout vdd 0 vdd 0 alder_tgate",
        f"VTSW  vcm  swtop dc {-PROBE}",
        "XTSW  swtop vcm vdd vdd 0 alder_topsw",
        f"VDREF dref 0 dc {vref}",
        f"VDUP  dup  0 dc {vref - PROBE}",
        "XDUP  low en enb dup dref vdd 0 alder_driver",
        f"VDDOWN 0   ddown dc {-PROBE}",
        "XDDN  vdd en enb ddown dref vdd 0 alder_driver",
    ]
    return _finish(lines, control)


DAC_VALUES = tuple(f"current_{side}{bit}" for side in SIDES for bit in BITS) + \
    ("current_topp", "current_topn", "current_refp", "current_refn",
     "current_topsw", "current_up", "current_down")


def dac_control(data):
    lines = [f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}"]
    for side in SIDES:
        for group, bit in zip(GROUPS, BITS):
            lines += [f"let current_{side}{bit} = mag(i(v{group}{side}))",
                      f"print current_{side}{bit}"]
        lines += [f"let current_top{side} = mag(i(vtop{side}))", f"print current_top{side}",
                  f"let current_ref{side} = mag(i(vref{side}))", f"print current_ref{side}"]
    lines += [
        f"dc vgate 0 {GATE_TOP:.6g} {GATE_STEP:.6g}",
        "let gate_vin = v(gin)",
        "let gate_current = i(vgds)",
        f"wrdata {data} gate_vin gate_current",
        "let current_topsw = i(vtsw)[0]",
        "let current_up = i(vdup)[0]",
        "let current_down = i(vddown)[0]",
        "print current_topsw",
        "print current_up",
        "print current_down",
    ]
    return lines


# ------------------------------------------------------------------------------
# Parameters from the logs and tables
# ------------------------------------------------------------------------------

def dac_parameters(dac_log, gate_table):
    """The DAC's fields of Parameters from the DAC run's log and gate table.
    Each side's parasitic here leaves out the comparator's input."""
    dac = ngspice.figures(dac_log, DAC_VALUES)
    caps = {side: [farads(dac[f"current_{side}{bit}"], name=f"cap_{side}{bit}") for bit in BITS]
            for side in SIDES}

    # The array inside each DAC side is a mismatch draw of its own, so its
    # capacitance is taken from that side's VREF current, and only the
    # dummy's unit (about 0.04 fF of spread) comes from the bare array.
    parasitic = {}
    for side in SIDES:
        top = farads(dac[f"current_top{side}"], name=f"top plate {side}")
        array = farads(dac[f"current_ref{side}"], name=f"array {side}") + caps[side][-1]
        parasitic[side] = top - array
        if not parasitic[side] > 0:
            raise SimulationError(f"top-plate parasitic {side} is {parasitic[side]:.4g} F")

    gate = read_table(gate_table, ("gate_vin", "gate_current"))
    points = round(GATE_TOP / GATE_STEP) + 1
    if len(gate["gate_vin"]) != points:
        raise SimulationError(f"the gate sweep holds {len(gate['gate_vin'])} of {points} points")
    gate_ohms = [ohms(current, name=f"gate at {vin:.3f} V")
                 for vin, current in zip(gate["gate_vin"], gate["gate_current"])]

    return dict(
        cap_p=caps["p"], cap_n=caps["n"],
        parasitic_p=parasitic["p"], parasitic_n=parasitic["n"],
        gate_vin=gate["gate_vin"], gate_ohms=gate_ohms,
        topsw_ohms=ohms(dac["current_topsw"], name="top switch"),
        driver_up_ohms=ohms(dac["current_up"], name="driver pull-up"),
        driver_down_ohms=ohms(dac["current_down"], name="driver pull-down"))


def assemble(vdd, temp, vref, kind, trim_table, code, comparator_log, offset_table,
             dac_log, gate_table):
    """Parameters from the text that the three analysis runs wrote: the trim
    sweep's table, the corner comparator run's log and balance table, the DAC
    run's log and gate table. CODE is the trim code kept, or None for the
    code nearest balance."""
    shifts = trim_shifts(read_table(trim_table, ("balance", "input", "code")))
    code = keep_code(shifts, code)
    comparator = ngspice.figures(comparator_log, CORNER_VALUES)
    table = read_table(offset_table, ("balance", "input"))
    offset = balance_point(table["input"], table["balance"], f"code {code} at the corner")
    if not 0 < comparator["integration"] < LATCH_STOP - CLOCK_FALL:
        raise SimulationError(f"latch integration time {comparator['integration']:.4g} s "
                              "lies outside the transient")
    gain = comparator["preamp_gain"]
    if not gain > 0:
        raise SimulationError(f"preamp gain {gain:.4g} is not positive")
    input_cap = {side: farads(comparator[f"current_top{side}"], name=f"comparator input {side}")
                 for side in SIDES}

    dac = dac_parameters(dac_log, gate_table)
    for side in SIDES:
        dac[f"parasitic_{side}"] += input_cap[side]

    return Parameters(
        vdd=vdd, temp=temp, vref=vref, **dac,
        preamp_noise_mv=comparator["preamp_output_noise"] / gain * 1e3,
        latch_noise_mv=comparator["latch_input_noise"] / gain * 1e3,
        preamp_gain=gain,
        trim_shifts_mv=shifts, trim_code=code, offset_mv=offset * 1e3,
        netlist_kind=kind)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _written(path):
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    return path.read_text()


def trim_sweep(header, netlist, root, decoder, name="blocks_trim", workdir=None,
               vdd=TRIM_VDD, temp=TRIM_TEMP):
    """(balance point in mV per code, the sweep's table) at VDD and TEMP, the
    trim condition unless given: one DC sweep of preamp and trim through
    every code, with the latch in reset, run as NAME in WORKDIR (the bench's
    folder by default). The latch's own offset is the same at every code, so it drops
    out of every difference between codes."""
    workdir = Path(workdir) if workdir else ngspice.run_dir()
    table = workdir / f"{name}.data"
    table.unlink(missing_ok=True)
    ngspice.run(comparator_deck(header, netlist, root, vdd, temp, 0, decoder, None,
                                trim_control(table.name), sweep=True), name, workdir)
    text = _written(table)
    return trim_shifts(read_table(text, ("balance", "input", "code"))), text


def measure(header, netlist, root, vdd, temp, vref, trim_code=None, workdir=None):
    """Block parameters of one conversion at this corner and mismatch sample,
    from four ngspice runs: the trim decoder, the comparator at the trim
    condition, the comparator at the corner and the DAC blocks at the
    corner. The offset is the preamp's balance point, so the latch's own
    offset is left out of it."""
    root = Path(root)
    workdir = Path(workdir) if workdir else ngspice.run_dir()
    kind = comparator_netlist(netlist)[0]
    latch = latch_inputs(netlist, root)
    decoder = decode_all(root, TRIM_VDD, "blocks_decoder", workdir)
    tables = {name: workdir / f"blocks_{name}.data" for name in ("offset", "gate")}
    for path in tables.values():
        path.unlink(missing_ok=True)

    # balance point per code at the trim condition
    shifts, trim_table = trim_sweep(header, netlist, root, decoder, "blocks_trim", workdir)
    code = keep_code(shifts, trim_code)

    # comparator and DAC blocks at the corner
    comparator_log = ngspice.run(
        comparator_deck(header, netlist, root, vdd, temp, code, decoder, latch,
                        corner_control(vdd, tables["offset"].name)),
        "blocks_comparator", workdir)
    dac_log = ngspice.run(dac_deck(header, netlist, root, vdd, temp, vref,
                                   dac_control(tables["gate"].name)), "blocks_dac", workdir)

    return assemble(vdd, temp, vref, kind, trim_table, code, comparator_log,
                    _written(tables["offset"]), dac_log, _written(tables["gate"]))


def measure_dac(header, netlist, root, vdd, temp, vref, workdir=None):
    """The DAC's fields of Parameters alone, from the DAC run at the corner
    (the parasitic without the comparator's input)."""
    workdir = Path(workdir) if workdir else ngspice.run_dir()
    table = workdir / "blocks_gate.data"
    table.unlink(missing_ok=True)
    log = ngspice.run(dac_deck(header, netlist, root, vdd, temp, vref,
                               dac_control(table.name)), "blocks_dac", workdir)
    return dac_parameters(log, _written(table))


def measure_run(trim_code=None):
    """Parameters of the run that signoff started: its corner, cells and
    folder."""
    header, netlist = ngspice.header_and_netlist()
    return measure(header, netlist, Path(__file__).resolve().parent.parent,
                   float(ngspice.signoff_env("SIGNOFF_VDD")),
                   float(ngspice.signoff_env("SIGNOFF_TEMP")),
                   float(ngspice.signoff_env("SIGNOFF_VREF")), trim_code=trim_code)


# ------------------------------------------------------------------------------
# Printout
# ------------------------------------------------------------------------------

def describe(parameters, dac_only=False):
    """'name = value' lines of every parameter, with the unit in the name
    (the DAC's alone with DAC_ONLY)."""
    p = parameters
    lines = [f"vdd_v = {p.vdd:.4g}", f"temp_c = {p.temp:.4g}", f"vref_v = {p.vref:.4g}"]
    for side, caps in (("p", p.cap_p), ("n", p.cap_n)):
        lines += [f"cap_{side}{bit}_ff = {value * 1e15:.4f}" for bit, value in zip(BITS, caps)]
    lines += [f"parasitic_p_ff = {p.parasitic_p * 1e15:.3f}",
              f"parasitic_n_ff = {p.parasitic_n * 1e15:.3f}"]
    lines += [f"gate_ohms_{vin:.3f}".replace(".", "p") + f" = {value:.2f}"
              for vin, value in zip(p.gate_vin, p.gate_ohms)]
    lines += [f"topsw_ohms = {p.topsw_ohms:.2f}",
              f"driver_up_ohms = {p.driver_up_ohms:.2f}",
              f"driver_down_ohms = {p.driver_down_ohms:.2f}"]
    if dac_only:
        return lines
    lines += [f"preamp_noise_mv = {p.preamp_noise_mv:.5f}",
              f"latch_noise_mv = {p.latch_noise_mv:.5f}",
              f"preamp_gain = {p.preamp_gain:.4f}"]
    lines += [f"trim_shift_{code}_mv = {p.trim_shifts_mv[code]:.4f}"
              for code in sorted(p.trim_shifts_mv)]
    lines += [f"trim_code = {p.trim_code}",
              f"offset_mv = {p.offset_mv:.4f}",
              f"netlist_kind = {p.netlist_kind}"]
    return lines

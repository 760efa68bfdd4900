# ==============================================================================
# comparator.py : one ngspice session deciding on the comparator
# ==============================================================================

import ctypes
import math
import os
import re
from pathlib import Path

from alder.bench import VCM
from alder.netlist import DRAWN, comparator_netlist, defines
from alder.ngspice import FATAL, SimulationError, fatal_line
from alder.ngspice import run as ngspice_run
from alder.trim import TrimError, trim

# ngspice capitalises some fatal messages ("Timestep too small"), so the log
# patterns are matched without case here.
FATAL_ANY_CASE = re.compile(FATAL.pattern, re.M | re.I)

LIBRARY = "/usr/local/lib/libngspice.so"
RAIL_SHARE = 0.1           # a settled COMP lies this share of VDD from a rail
# A trim unit's drain hangs on a saturated stack and its switches, which
# leaves it near singular in a direct Newton start or a sweep step, so every
# comparator deck shunts each node with 10 Gohm (design notes, section 2.13).
SOLVER = "rshunt=1e10"

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------

TOP_CAP = "10.24p"        # one DAC array seen from its top plate
TOP_RES = 100             # source resistance into each top plate (ohm)
CLOCK_RES = 50            # clock source resistance (ohm)
EDGE = 0.5e-9             # clock edge (s)
RESET = 10e-9             # latch reset phase, LCK high (s)
HOLD = 2e-9               # reset after the operating point of a one-evaluation run (s)
EVALUATE = 10e-9          # latch evaluation phase, LCK low (s)
# A largest step of 0.25 ns read every trip point of the offset bench at
# fast, nominal and two samples, exactly as 0.1 ns did, in 12 % less time.
STEP = 0.25e-9            # largest transient step (s)

TRIM_BITS = 5
UNITS = 2 ** TRIM_BITS - 1

COMPARATOR_LEVEL = "spice/alder_comparator.spice"
DECODER_LEVEL = "build/cosim/alder_trim_decoder.spice"
LINES = ([f"th{unit}" for unit in range(1, UNITS + 1)]
         + [f"thb{unit}" for unit in range(1, UNITS + 1)])


# ------------------------------------------------------------------------------
# Decision of one run from its waveforms
# ------------------------------------------------------------------------------

def read_decision(time, lck, comp, vdd, evaluation=2):
    """COMP at the end of the EVALUATION-th complete evaluation (LCK low) of a
    run. Only an evaluation that follows a reset phase counts, so a run whose
    clock starts in evaluation has its first, partial phase ignored. COMP must
    sit within RAIL_SHARE of a rail there."""
    if not (len(time) == len(lck) == len(comp)) or len(time) < 2:
        raise TrimError("decision waveforms are missing or of unequal length")
    if not vdd > 0:
        raise TrimError(f"supply {vdd} is not positive")
    for name, values in (("time", time), ("LCK", lck), ("COMP", comp)):
        if any(not math.isfinite(value) for value in values):
            raise TrimError(f"{name} holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise TrimError("time does not increase")

    half = vdd / 2
    seen_reset = False
    count = 0
    end = None
    for index, level in enumerate(lck):
        high = level > half
        if high:
            if count == evaluation and end is not None:
                break
            seen_reset = True
            continue
        if seen_reset:
            count += 1
            seen_reset = False
        if count == evaluation:
            end = index
    if end is None:
        raise TrimError(f"the run holds fewer than {evaluation} evaluations after a reset")

    value = comp[end]
    if value > (1 - RAIL_SHARE) * vdd:
        return 1
    if value < RAIL_SHARE * vdd:
        return 0
    raise TrimError(f"COMP is {value:.3f} V at the end of evaluation {evaluation}: not settled")


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short), ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.c_void_p), ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# ------------------------------------------------------------------------------
# Shared-library session
# ------------------------------------------------------------------------------


class Session:
    """libngspice in this process, with the kit's OSDI models loaded from the
    .spiceinit in SPICE_USERINIT_DIR."""

    _loaded = False

    def __init__(self, library=LIBRARY):
        if Session._loaded:
            raise SimulationError("only one ngspice session can run in a process")
        if not os.environ.get("SPICE_USERINIT_DIR"):
            raise SimulationError("SPICE_USERINIT_DIR is not set; run this bench through signoff")
        self.output = []
        self.exited = None
        self._lib = ctypes.CDLL(library)
        self._keep = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        self._lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT,
                                           ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                           ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Init(self._keep[0], self._keep[1], self._keep[2], None, None, None, None)
        Session._loaded = True

        # The shared library does not read SPICE_USERINIT_DIR, so the lines of
        # that .spiceinit (threads, OSDI models, sourcepath) are sent here.
        init = Path(os.environ["SPICE_USERINIT_DIR"], ".spiceinit")
        if not init.is_file():
            raise SimulationError(f"missing {init}")
        for line in init.read_text().splitlines():
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def _on_char(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def _check(self, start, what):
        if self.exited is not None:
            raise SimulationError(f"ngspice exited ({self.exited}) during {what}")
        line = fatal_line("\n".join(self.output[start:]), FATAL_ANY_CASE)
        if line is not None:
            raise SimulationError(f"{what}: '{line}'")

    def load(self, lines):
        start = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        if self._lib.ngSpice_Circ(array) != 0:
            raise SimulationError("ngspice refused the deck")
        self._check(start, "loading the deck")
        if any("IS MISSING" in line or "unknown subckt" in line.lower() for line in self.output[start:]):
            raise SimulationError("the deck names a missing subcircuit")

    def command(self, text):
        start = len(self.output)
        if self._lib.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        self._check(start, f"'{text}'")
        return self.output[start:]

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"no vector {name}")
        length = info.contents.v_length
        return [info.contents.v_realdata[i] for i in range(length)]


# ------------------------------------------------------------------------------
# Trim decoder
# ------------------------------------------------------------------------------

def decoder_deck(root, vdd=1.2):
    """The synthesised decoder's XSPICE gates at every code, one operating
    point a code."""
    lines = ["* alder trim decoder at every code", f".param vdd={vdd}",
             f".include {Path(root, DECODER_LEVEL)}", f"VDD vdd 0 {vdd}"]
    lines += [f"VT{bit} t{bit} 0 0" for bit in range(TRIM_BITS)]
    ordered = [f"th{unit}" for unit in range(UNITS, 0, -1)] + \
              [f"thb{unit}" for unit in range(UNITS, 0, -1)]
    lines.append("XDEC t4 t3 t2 t1 t0 " + " ".join(ordered) + " vdd 0 alder_trim_decoder")
    lines += [f"R{line} {line} 0 1meg" for line in LINES]
    lines.append(".control")
    for code in range(2 ** TRIM_BITS):
        lines += [f"alter vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
        lines += ["op", f"echo decoded {code} " + " ".join(f"$&v({line})" for line in LINES)]
        # XSPICE gates keep stale levels after a transient or a sweep, but
        # not after an operating point, which is all this deck runs.
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def decoder_bits(log, vdd=1.2):
    """{code: {line: 0 or 1}} from the decoder deck's log. Every code must
    decode to the thermometer, TH[k] high for every code from k up, and THB
    its complement."""
    table = {}
    for match in re.finditer(r"^decoded (\d+) (.*)$", log, re.M):
        levels = [float(word) for word in match.group(2).split()]
        if len(levels) != len(LINES):
            raise SimulationError(f"decoder gave {len(levels)} lines at code {match.group(1)}")
        bits = {}
        for line, level in zip(LINES, levels):
            if RAIL_SHARE * vdd < level < (1 - RAIL_SHARE) * vdd:
                raise SimulationError(f"decoder line {line} sits at {level:.3f} V")
            bits[line] = int(level > vdd / 2)
        table[int(match.group(1))] = bits
    if sorted(table) != list(range(2 ** TRIM_BITS)):
        raise SimulationError(f"decoder gave {len(table)} of {2 ** TRIM_BITS} codes")
    for code, bits in table.items():
        for unit in range(1, UNITS + 1):
            if bits[f"th{unit}"] != (code >= unit) or bits[f"thb{unit}"] != (code < unit):
                raise SimulationError(f"decoder line {unit} is wrong at code {code}")
    return table


def decode_all(root, vdd=1.2, name="trim_decoder", workdir=None):
    """Runs the decoder deck as NAME in WORKDIR (the bench's folder by
    default) and returns its table."""
    log = ngspice_run(decoder_deck(root, vdd), name, workdir)
    return decoder_bits(log, vdd)


# ------------------------------------------------------------------------------
# Comparator bench deck
# ------------------------------------------------------------------------------

def needs_level(netlist):
    """True where the cell netlist holds only the three leaves, so the
    hand-written comparator level must be included beside it; False where it
    defines alder_comparator itself (extracted, or the level that signoff
    copied). A netlist with neither fails (comparator_netlist)."""
    comparator_netlist(netlist)
    return not defines(netlist, DRAWN)


def comparator_levels(netlist, root):
    """The .include of the hand-written comparator level, where needed."""
    return [f".include {Path(root, COMPARATOR_LEVEL)}"] if needs_level(netlist) else []


TEMP_LINE = re.compile(r"^\s*\.temp\b", re.I)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=", re.I)


def at_condition(header, vdd, temp):
    """Lines of HEADER with its own .temp and vdd replaced by VDD and TEMP."""
    lines = [line for line in header.splitlines()
             if not (TEMP_LINE.match(line) or VDD_LINE.match(line))]
    return lines + [f".temp {temp}", f".param vdd={vdd}"]


def comparator_deck(header, netlist, root, vdd=1.2, temp=27):
    """Deck lines of the comparator between two 10.24 pF top plates. The
    header's own .temp and vdd are replaced, because the session moves
    between the trim condition and the corner's own. The trim lines are
    sources that the session sets from the decoder's own run (decode_all):
    they are static, and XSPICE gates in the transient would double its time
    and go stale after the first."""
    lines = ["* alder comparator decisions"] + at_condition(header, vdd, temp)
    lines.extend(netlist.splitlines())
    lines.extend(comparator_levels(netlist, root))
    lines += [
        f"VSUP vdd 0 dc {vdd}",
        f"VTOPP srcp 0 dc {VCM} pwl(0 {VCM} 1 {VCM})",
        f"VTOPN srcn 0 dc {VCM} pwl(0 {VCM} 1 {VCM})",
        f"RTOPP srcp topp {TOP_RES}",
        f"RTOPN srcn topn {TOP_RES}",
        f"CTOPP topp 0 {TOP_CAP}",
        f"CTOPN topn 0 {TOP_CAP}",
    ]
    lines += [f"V{line} {line} 0 dc 0" for line in LINES]
    lines += [
        f"VCLK csrc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
        f"RCLK csrc lck {CLOCK_RES}",
        "XDUT topp topn lck " + " ".join(LINES) + " comp vdd 0 alder_comparator",
        # An input within microvolts of the trip point leaves the latch
        # metastable, and without a shunt on every node the step control
        # then fails. Each decision's operating point needs gmin stepping,
        # so the direct Newton attempt ahead of it is skipped (design notes,
        # section 4.7).
        f".option {SOLVER} noopiter",
        "XLOAD compb comp vdd 0 sg13g2_inv_1",
        # The SR latch has a metastable DC solution, which resolves so fast in
        # the first reset phase that the step control can fail. A nodeset is
        # not enough near the trip point, so .ic holds COMP = 0 through the
        # operating point and lets go at the start of the transient.
        f".ic v(comp)=0 v(xdut.xlatch.compb)={vdd}",
        ".end",
    ]
    return lines


class Comparator:
    """decide(code, volts) on the transistor comparator: volts is TOPN - TOPP,
    and the answer is COMP (1 when TOPN is above TOPP by more than the
    threshold). Each decision is one transient from an operating point in the
    latch's reset phase with the plates already at the input, and COMP is
    read at the end of its one evaluation, as the converter reads a settled
    preamplifier."""

    def __init__(self, header, netlist, root, vdd=1.2, temp=27, session=None, decoder=None):
        self.decoder = decoder or decode_all(root, vdd)
        self.session = session or Session()
        self.session.load(comparator_deck(header, netlist, root, vdd, temp))
        self.session.command("save v(comp) v(lck)")
        self.vdd = vdd
        self.temp = temp
        self.code = None
        self.runs = 0
        self.retries = 0

    def condition(self, vdd, temp):
        if temp != self.temp:
            self.session.command(f"option temp={temp}")
            self.temp = temp
        self.session.command(f"alter vsup dc={vdd}")
        self.vdd = vdd
        if self.code is not None:
            self._lines(self.code)

    def _lines(self, code):
        """The trim lines of CODE from the decoder's run, at the supply."""
        for line, bit in self.decoder[code].items():
            self.session.command(f"alter v{line} dc={self.vdd * bit}")
        self.code = code

    def _clock(self, resets, evaluate):
        high, low, edge = self.vdd, 0.0, EDGE
        points = [(0, high)]
        start = 0.0
        for number, reset in enumerate(resets):
            if number:
                points.append((start + edge, high))
            fall = start + reset
            points += [(fall, high), (fall + edge, low), (fall + evaluate, low)]
            start = fall + evaluate
        return points, start

    def _input_source(self, name, first, second, move):
        return (f"alter @{name}[pwl] = [ 0 {first:.9g} {move:.9g} {first:.9g} "
                f"{move + EDGE:.9g} {second:.9g} ]")

    def decide(self, code, volts, first=None, reset=None, evaluate=EVALUATE, step=STEP):
        """COMP of CODE at VOLTS. Without FIRST the run holds one evaluation,
        HOLD after the operating point unless RESET is given. With FIRST it
        holds two, the first HOLD after the operating point and the second
        after RESET (10 ns unless given): the first sees FIRST, the second
        VOLTS, and the second is read."""
        if not 0 <= code < 2 ** TRIM_BITS or int(code) != code:
            raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
        if int(code) != self.code:
            self._lines(int(code))

        # The operating point settles the preamplifier at the first input, so
        # a longer reset ahead of the first evaluation would change nothing.
        if first is None:
            resets = [HOLD if reset is None else reset]
            first = volts
        else:
            resets = [HOLD, RESET if reset is None else reset]
        # The input moves from FIRST to VOLTS as the second reset phase begins.
        # The operating point takes each source's DC value, not its PWL value
        # at 0, so the DC value is set to FIRST as well.
        move = resets[0] + evaluate + EDGE
        for name, sign in (("vtopn", 1), ("vtopp", -1)):
            start, end = VCM + sign * first / 2, VCM + sign * volts / 2
            self.session.command(f"alter @{name}[dc] = {start:.9g}")
            self.session.command(self._input_source(name, start, end, move))
        points, stop = self._clock(resets, evaluate)
        pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in points)
        self.session.command(f"alter @vclk[pwl] = [ {pwl} ]")
        # An input within microvolts of the trip point can still stop the step
        # control at the fast corner. The decision is then run again with a
        # quarter of the largest step, which moves the time points off the
        # failing one.
        for largest in (step, step / 4):
            try:
                self.session.command(f"tran {largest:.3g} {stop:.6g} 0 {largest:.3g}")
                break
            except SimulationError as error:
                if "timestep too small" not in str(error).lower() or largest < step:
                    raise
                self.session.command("destroy all")
                self.retries += 1
        waves = [self.session.vector(name) for name in ("time", "lck", "comp")]
        self.session.command("destroy all")
        self.runs += 1
        try:
            return read_decision(*waves, self.vdd, len(resets))
        except TrimError as error:
            raise SimulationError(f"code {code}, input {volts * 1e3:.4f} mV: {error}") from error


# ------------------------------------------------------------------------------
# Trim of the bare comparator
# ------------------------------------------------------------------------------

def trim_comparator(header, netlist, root, vdd=1.2, temp=27, comparator=None):
    """Trim the transistor comparator in its own ngspice session at VDD and
    TEMP (the trim condition, 27 C and 1.2 V) with the process and mismatch
    of HEADER. Returns (comparator, TrimResult); the comparator's session keeps
    the mismatch draw for checks of the held code. A process holds one
    session."""
    comparator = comparator or Comparator(header, netlist, root, vdd=vdd, temp=temp)
    comparator.condition(vdd, temp)
    return comparator, trim(comparator.decide)

# ==============================================================================
# comparator.py : one ngspice session deciding on the comparator
# ==============================================================================

import ctypes
import os
import re
from pathlib import Path

from alder.bench import VCM
from alder.ngspice import FATAL, SimulationError
from alder.trim import TrimError, read_decision

# ngspice capitalises some fatal messages ("Timestep too small"), so the log
# patterns are matched without case here.
FATAL_ANY_CASE = re.compile(FATAL.pattern, re.M | re.I)

LIBRARY = "/usr/local/lib/libngspice.so"

# ------------------------------------------------------------------------------
# Bench conditions
# ------------------------------------------------------------------------------

TOP_CAP = "10.24p"        # one DAC array seen from its top plate
TOP_RES = 100             # source resistance into each top plate (ohm)
PIN_RES = 1000            # source resistance of the trim pins (ohm)
CLOCK_RES = 50            # clock source resistance (ohm)
EDGE = 0.5e-9             # clock edge (s)
RESET = 10e-9             # latch reset phase, LCK high (s)
EVALUATE = 10e-9          # latch evaluation phase, LCK low (s)
STEP = 0.1e-9             # largest transient step (s)

TRIM_BITS = 5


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
        text = "\n".join(self.output[start:])
        match = FATAL_ANY_CASE.search(text)
        if match:
            line = text[match.start():text.find("\n", match.start())]
            raise SimulationError(f"{what}: '{line.strip()}'")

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
# Comparator bench deck
# ------------------------------------------------------------------------------

TEMP_LINE = re.compile(r"^\s*\.temp\b", re.I)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=", re.I)


def comparator_deck(header, netlist, root, vdd=1.2, temp=27):
    """Deck lines of the comparator between two 10.24 pF top plates. The
    header's own .temp and vdd are replaced, because the session moves
    between the trim condition and the corner's own."""
    lines = ["* alder comparator decisions"]
    for line in header.splitlines():
        if TEMP_LINE.match(line) or VDD_LINE.match(line):
            continue
        lines.append(line)
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    lines.extend(netlist.splitlines())
    lines.append(f".include {Path(root, 'spice', 'alder_comparator.spice')}")
    lines += [
        f"VSUP vdd 0 dc {vdd}",
        f"VTOPP srcp 0 dc {VCM} pwl(0 {VCM} 1 {VCM})",
        f"VTOPN srcn 0 dc {VCM} pwl(0 {VCM} 1 {VCM})",
        f"RTOPP srcp topp {TOP_RES}",
        f"RTOPN srcn topn {TOP_RES}",
        f"CTOPP topp 0 {TOP_CAP}",
        f"CTOPN topn 0 {TOP_CAP}",
    ]
    for bit in range(TRIM_BITS):
        lines += [f"VT{bit} tsrc{bit} 0 dc 0", f"RT{bit} tsrc{bit} t{bit} {PIN_RES}"]
    lines += [
        f"VCLK csrc 0 dc {vdd} pwl(0 {vdd} 1 {vdd})",
        f"RCLK csrc lck {CLOCK_RES}",
        "XDUT topp topn lck t4 t3 t2 t1 t0 comp vdd 0 alder_comparator",
        # An input within microvolts of the trip point leaves the latch
        # metastable, and without a shunt on every node the step control
        # then fails. 1 Tohm moves no node by a measurable amount.
        ".option rshunt=1e12",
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
    threshold). Each decision is one transient that starts in the latch's
    reset phase and reads COMP at the end of its second evaluation."""

    def __init__(self, header, netlist, root, vdd=1.2, temp=27, session=None):
        self.session = session or Session()
        self.session.load(comparator_deck(header, netlist, root, vdd, temp))
        self.session.command("save v(comp) v(lck)")
        self.vdd = vdd
        self.temp = temp
        self.runs = 0
        self.retries = 0

    def condition(self, vdd, temp):
        if temp != self.temp:
            self.session.command(f"option temp={temp}")
            self.temp = temp
        self.session.command(f"alter vsup dc={vdd}")
        self.vdd = vdd

    def _clock(self, reset, evaluate):
        high, low, edge = self.vdd, 0.0, EDGE
        t1 = reset
        t2 = t1 + evaluate
        t3 = t2 + reset
        points = [(0, high), (t1, high), (t1 + edge, low), (t2, low), (t2 + edge, high),
                  (t3, high), (t3 + edge, low), (t3 + evaluate, low)]
        return points, t3 + evaluate

    def _input_source(self, name, first, second, move):
        return (f"alter @{name}[pwl] = [ 0 {first:.9g} {move:.9g} {first:.9g} "
                f"{move + EDGE:.9g} {second:.9g} ]")

    def decide(self, code, volts, first=None, reset=RESET, evaluate=EVALUATE, step=STEP):
        if not 0 <= code < 2 ** TRIM_BITS or int(code) != code:
            raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
        first = volts if first is None else first
        for bit in range(TRIM_BITS):
            level = self.vdd if (int(code) >> bit) & 1 else 0.0
            self.session.command(f"alter vt{bit} dc={level}")
        # The first evaluation sees FIRST, and the input moves to VOLTS as the
        # second reset phase begins.
        move = reset + evaluate + EDGE
        self.session.command(self._input_source("vtopn", VCM + first / 2, VCM + volts / 2, move))
        self.session.command(self._input_source("vtopp", VCM - first / 2, VCM - volts / 2, move))
        points, stop = self._clock(reset, evaluate)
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
            return read_decision(*waves, self.vdd)
        except TrimError as error:
            raise SimulationError(f"code {code}, input {volts * 1e3:.4f} mV: {error}") from error



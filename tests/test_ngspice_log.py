# ==============================================================================
# test_ngspice_log.py : lines that void an ngspice run
# ==============================================================================

import re

import pytest

from alder import ngspice
from alder.comparator import FATAL_ANY_CASE

RECOVERED = ("Note: Starting dynamic gmin stepping\n"
             "Warning: singular matrix:  check node xdut.xtrim.d30\n\n"
             "Note: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\n"
             "No. of Data Rows : 416\n")


def test_clean_log_passes():
    assert ngspice.fatal_line("Note: Dynamic gmin stepping completed\nx = 1\n") is None


def test_singular_matrix_solved_by_stepping_passes():
    assert ngspice.fatal_line(RECOVERED) is None
    assert ngspice.fatal_line(RECOVERED, FATAL_ANY_CASE) is None


@pytest.mark.parametrize("tail", [
    "",
    "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
    "Note: source stepping completed\n",
    "Error: simulation(s) aborted\n",
])
def test_singular_matrix_not_solved_fails(tail):
    log = "Warning: singular matrix:  check node xdut.xtrim.d30\n" + tail
    assert "singular matrix" in ngspice.fatal_line(log)


def test_a_later_singular_matrix_is_judged_on_its_own():
    log = RECOVERED + "Warning: singular matrix:  check nodes xdut.xtrim.d4 and xdut.xtrim.d6\n"
    assert "d4" in ngspice.fatal_line(log)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "doAnalyses: TRAN:  Timestep too small",
                                  "Error: no such vector v(out)"])
def test_other_fatal_lines_still_fail(line):
    log = RECOVERED + line + "\n"
    assert ngspice.fatal_line(log, FATAL_ANY_CASE) is not None


def test_allowed_line_passes():
    log = "Error: measure  rise_s  trig(TARG) : out of interval\n"
    assert ngspice.fatal_line(log, allowed=(r"out of interval",)) is None
    assert ngspice.fatal_line(log) is not None

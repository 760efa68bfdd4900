# ==============================================================================
# test_gen_cdac.py : checks of the DAC array generator
# ==============================================================================

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tools" / "gen_cdac.py"
COMMITTED = ROOT / "spice" / "alder_cdac.spice"
INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.I)


def generate(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *arguments],
                          capture_output=True, text=True)


def instances(text):
    return [INSTANCE.match(line).groups() for line in text.splitlines()
            if INSTANCE.match(line)]


# ------------------------------------------------------------------------------
# Default array
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist():
    result = generate()
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_unit_count(netlist):
    assert len(instances(netlist)) == 1024


def test_group_sizes(netlist):
    sizes = Counter(bottom for _, _, bottom, _ in instances(netlist))
    expected = {f"BOT{bit}": 2 ** bit for bit in range(10)}
    expected["BOTD"] = 1
    assert sizes == expected


def test_top_plates_joined(netlist):
    assert {top for _, top, _, _ in instances(netlist)} == {"TOP"}


def test_names_unique(netlist):
    names = [name for name, _, _, _ in instances(netlist)]
    assert len(set(names)) == len(names)


def test_no_multiplier(netlist):
    for _, _, _, parameters in instances(netlist):
        assert not re.search(r"\bm\s*=", parameters, re.I)


def test_unit_size(netlist):
    for _, _, _, parameters in instances(netlist):
        assert re.search(r"w=2\.53u\s+l=2\.53u", parameters)


def test_port_order(netlist):
    header = next(line for line in netlist.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    assert ports == ["TOP"] + [f"BOT{bit}" for bit in range(9, -1, -1)] + ["BOTD"]


def test_committed_copy_is_current(netlist):
    assert COMMITTED.read_text() == netlist


# ------------------------------------------------------------------------------
# Other sizes and bad arguments
# ------------------------------------------------------------------------------

def test_four_bits():
    result = generate("--bits", "4")
    assert result.returncode == 0
    sizes = Counter(bottom for _, _, bottom, _ in instances(result.stdout))
    assert sizes == {"BOT3": 8, "BOT2": 4, "BOT1": 2, "BOT0": 1, "BOTD": 1}


def test_unit_capacitance():
    sys.path.insert(0, str(GENERATOR.parent))
    from gen_cdac import unit_capacitance_ff
    assert unit_capacitance_ff(2.53) == pytest.approx(10.006, abs=0.01)


@pytest.mark.parametrize("arguments", [
    ["--bits", "ten"],
    ["--bits", "0"],
    ["--bits"],
    ["--unit-um", "-2.53"],
    ["--unit-um", "2,53"],
    ["--colour", "blue"],
])
def test_garbled_argument_fails(arguments):
    result = generate(*arguments)
    assert result.returncode != 0
    assert "cap_cmim" not in result.stdout

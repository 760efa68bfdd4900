# ==============================================================================
# test_dac_side.py : gate and driver strength of each DAC bit
# ==============================================================================
# One unit gate and one unit driver serve 32 capacitor units, so bit b >= 5
# takes 2^(b-5) units in parallel through the leaves' units parameter, and
# bits 4 to 0 and the dummy take one each. The leaves must carry the
# parameter to every device.

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
INSTANCE = re.compile(r"^X(GATE|DRIVE)(\w+)\s.*\s(alder_tgate|alder_driver)(?:\s+units=(\d+))?\s*$")


def strengths():
    found = {}
    for line in (ROOT / "spice" / "alder_dac_side.spice").read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            kind, bit, _leaf, units = match.groups()
            found.setdefault((kind, bit), []).append(int(units or 1))
    return found


@pytest.mark.parametrize("kind", ["GATE", "DRIVE"])
def test_each_bit_has_one_instance_of_its_share(kind):
    found = strengths()
    for bit in range(10):
        want = 2 ** (bit - 5) if bit >= 5 else 1
        assert found[(kind, str(bit))] == [want], (kind, bit)
    assert found[(kind, "D")] == [1]


@pytest.mark.parametrize("leaf", ["alder_tgate", "alder_driver"])
def test_leaf_devices_follow_units(leaf):
    netlist = ROOT / "build" / "schematic" / f"{leaf}.spice"
    if not netlist.is_file():
        pytest.fail(f"missing {netlist}; run make netlists")
    text = netlist.read_text()
    assert re.search(r"^\.param units=1$", text, re.M)
    devices = [line for line in text.splitlines() if re.match(r"^XM", line)]
    assert devices and all(line.endswith("m={units}") for line in devices)

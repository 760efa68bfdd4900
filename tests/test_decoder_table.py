# ==============================================================================
# test_decoder_table.py : trim lines read from the decoder's run
# ==============================================================================

import pytest

from alder.comparator import LINES, decoder_bits
from alder.ngspice import SimulationError

VDD = 1.2


def log(levels_of=None, codes=range(32)):
    """A decoder log whose every code decodes to the thermometer, unless
    LEVELS_OF(code) gives other levels."""
    rows = []
    for code in codes:
        levels = [VDD * (int(line[3:]) > code if line.startswith("thb") else int(line[2:]) <= code)
                  for line in LINES]
        if levels_of:
            levels = levels_of(code, levels)
        rows.append(f"decoded {code} " + " ".join(f"{level:.4g}" for level in levels))
    return "Doing analysis\n" + "\n".join(rows) + "\n"


def test_thermometer_is_read():
    table = decoder_bits(log(), VDD)
    assert table[0]["th1"] == 0 and table[0]["thb1"] == 1
    assert table[1]["th1"] == 1 and table[1]["th2"] == 0 and table[1]["thb2"] == 1
    assert sum(table[17][f"th{unit}"] for unit in range(1, 32)) == 17
    assert sum(table[17][f"thb{unit}"] for unit in range(1, 32)) == 14
    assert all(table[31][f"th{unit}"] for unit in range(1, 32))


def swap_one(code, levels):
    if code == 9:
        levels[LINES.index("th10")] = VDD
    return levels


def swap_polarity(code, levels):
    return levels[31:] + levels[:31]


def mid_level(code, levels):
    levels[LINES.index("thb5")] = VDD / 2
    return levels


@pytest.mark.parametrize("text", [
    "",
    log(codes=range(31)),
    log(swap_one),
    log(swap_polarity),
    log(mid_level),
    log(lambda code, levels: levels[:-1]),
])
def test_bad_decoder_log_fails(text):
    with pytest.raises(SimulationError):
        decoder_bits(text, VDD)

# ==============================================================================
# test_netlist.py : which comparator netlist a bench simulates
# ==============================================================================

import pytest

from alder.ngspice import SimulationError
from alder.comparator import comparator_levels
from alder.netlist import comparator_netlist, describe

SCHEMATIC = """* The cells of bench offset
.subckt alder_preamp INP INN OUTP OUTN NBIAS VDD VSS
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=256
XM1 OUTN INP TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 m=1
XR1 VDD NBIAS VSS rppd w=0.5e-6 l=1000e-6 m=1 b=0
.ends
.subckt alder_trim TH1 THB1 OUTP OUTN
+ NBIAS VDD VSS
XMS1 S1 PTRIM VDD VDD sg13_lv_pmos w=1u l=28u ng=1 m=1
XMP1 OUTP TH1 S1 VDD
+ sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
.ends
.subckt alder_latch INP INN LCK COMP VDD VSS
XM1 A INP S VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=3
.ends
.subckt sg13g2_inv_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u m=7
.ends
"""

EXTRACTED = """* alder_comparator, extracted by Magic
.subckt alder_comparator TOPP TOPN LCK COMP VDD VSS
X0 a b c VDD sg13_lv_pmos ad=0.17p w=0.5u l=0.5u
X1 VSS VSS VSS VSS sg13_lv_nmos w=1u l=4u
C0 outp VSS 1.5f
C1 outn VSS 0.2p
C2 a VSS 3e-15
.ends
"""


def test_schematic_counts_every_leaf_with_its_m():
    assert comparator_netlist(SCHEMATIC) == ("schematic", 256 + 1 + 1 + 1 + 3, 0.0)


def test_extracted_counts_devices_and_capacitance():
    kind, transistors, femtofarads = comparator_netlist(EXTRACTED)
    assert kind == "extracted layout"
    assert transistors == 2
    assert femtofarads == pytest.approx(1.5 + 200 + 3)


def test_drawn_cell_wins_over_leaves():
    assert comparator_netlist(SCHEMATIC + EXTRACTED)[0] == "extracted layout"


def test_description_names_the_source():
    assert describe(EXTRACTED).startswith("Comparator netlist: extracted layout, 2 transistors")


@pytest.mark.parametrize("text", [
    "",
    SCHEMATIC.replace("alder_latch", "other_latch"),
    EXTRACTED.replace("1.5f", "lots"),
    EXTRACTED.replace("C2 a VSS 3e-15", "C2 a VSS"),
    EXTRACTED.replace("sg13_lv_pmos", "pfet").replace("sg13_lv_nmos", "nfet"),
])
def test_bad_netlist_fails(text):
    with pytest.raises(SimulationError):
        comparator_netlist(text)


# The level that signoff copies beside the leaves under --schematic: an
# alder_comparator that holds leaf instances and no transistor of its own.
LEVEL = """.subckt alder_comparator TOPP TOPN LCK COMP VDD VSS
XPRE TOPP TOPN OUTP OUTN NBIAS VDD VSS alder_preamp
XLATCH OUTP OUTN LCK COMP VDD VSS alder_latch
.ends
"""


def test_hand_written_level_over_leaves_is_schematic():
    assert comparator_netlist(LEVEL + SCHEMATIC) == ("schematic", 256 + 1 + 1 + 1 + 3, 0.0)


@pytest.mark.parametrize("text, included", [
    (SCHEMATIC, True),
    (LEVEL + SCHEMATIC, False),
    (EXTRACTED, False),
])
def test_level_is_included_only_beside_bare_leaves(text, included):
    levels = comparator_levels(text, "/root")
    assert levels == ([".include /root/spice/alder_comparator.spice"] if included else [])


def test_level_of_a_netlist_without_comparator_fails():
    with pytest.raises(SimulationError):
        comparator_levels("", "/root")

# ==============================================================================
# test_gen_decoder.py : XSPICE netlist of the trim decoder
# ==============================================================================

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "cosim" / "alder_trim_decoder.spice"

spec = importlib.util.spec_from_file_location("gen_decoder", ROOT / "tools" / "gen_decoder.py")
gen_decoder = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_decoder)


def design(cells, trim=None, th=None, thb=None):
    ports = {"trim": {"direction": "input", "bits": trim or [2, 3, 4, 5, 6]},
             "th": {"direction": "output", "bits": th or list(range(10, 41))},
             "thb": {"direction": "output", "bits": thb or list(range(50, 81))}}
    return {"modules": {"alder_trim_decoder": {"ports": ports, "cells": cells}}}


# ------------------------------------------------------------------------------
# Typing out
# ------------------------------------------------------------------------------

def test_gates_and_constants_are_typed_out():
    cells = {"a": {"type": "$_NAND_", "connections": {"A": [2], "B": [3], "Y": [10]}},
             "b": {"type": "$_NOT_", "connections": {"A": [10], "Y": [50]}}}
    text = gen_decoder.netlist(design(cells, th=[10] + ["0"] * 30))
    assert "AG0 [n2 n3] n10 decoder_nand" in text
    assert "AG1 n10 n50 decoder_inverter" in text
    assert "ABTH31 const0 dTH31 decoder_buffer" in text
    assert "ABTH1 n10 dTH1 decoder_buffer" in text


def test_output_on_an_input_net_gets_its_own_buffer():
    text = gen_decoder.netlist(design({}, th=[6] * 31))
    assert "ABTH16 n6 dTH16 decoder_buffer" in text


def test_drivers_are_kit_inverters_in_banks_of_31():
    text = gen_decoder.netlist(design({}))
    body = text[text.index(".subckt alder_trim_drivers"):]
    assert "XI1 L1 DL1 VDD VSS sg13g2_inv_1" in body
    assert "XI31 L31 DL31 VDD VSS sg13g2_inv_1" in body
    assert "XI32" not in body
    assert body.count("sg13g2_inv_1") == 31


def test_each_bank_inverts_the_lines_of_the_other_polarity():
    # The drivers invert, so TH comes from the decoder's THB lines and THB
    # from its TH lines.
    text = Path(__file__).resolve().parents[1].joinpath(
        "spice", "alder_comparator_decoded.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    banks = {line.split()[0]: line.split()[1:] for line in joined.splitlines()
             if line.startswith(("XDTH ", "XDTHB "))}
    units = range(1, 32)
    assert banks["XDTH"] == ([f"DTHB{unit}" for unit in units] + [f"TH{unit}" for unit in units]
                             + ["VDD", "VSS", "alder_trim_drivers"])
    assert banks["XDTHB"] == ([f"DTH{unit}" for unit in units] + [f"THB{unit}" for unit in units]
                              + ["VDD", "VSS", "alder_trim_drivers"])


def test_every_subcircuit_stays_under_100_ports():
    # ngspice misconnects a subcircuit of more than about 100 ports without
    # a message.
    text = gen_decoder.netlist(design({}))
    headers = re.findall(r"^\.subckt (\S+)((?:\s*\n\+[^\n]*)*)", text, re.M)
    assert [name for name, _ in headers] == ["alder_trim_decoder", "alder_trim_drivers"]
    for name, ports in headers:
        assert len(ports.replace("+", " ").split()) < 100, name


@pytest.mark.parametrize("broken", [
    {"modules": {}},
    design({"a": {"type": "$_DFF_P_", "connections": {"C": [2], "D": [3], "Q": [10]}}}),
    design({}, trim=[2, 3, 4]),
    design({}, th=list(range(10, 40))),
    design({"a": {"type": "$_AND_", "connections": {"A": ["x"], "B": [3], "Y": [10]}}}),
])
def test_broken_design_fails(broken):
    with pytest.raises(gen_decoder.NetlistError):
        gen_decoder.netlist(broken)


# ------------------------------------------------------------------------------
# The built netlist in ngspice
# ------------------------------------------------------------------------------

def test_built_decoder_gives_every_thermometer(tmp_path):
    assert BUILT.is_file(), "run make cosim first"
    high = [f"TH{unit}" for unit in range(31, 0, -1)]
    low = [f"THB{unit}" for unit in range(31, 0, -1)]
    lines = ["* decoder over all codes", ".param vdd=1.2", f".include {BUILT}", "VDD vdd 0 1.2"]
    lines += [f"VT{bit} t{bit} 0 0" for bit in range(5)]
    lines += ["XD t4 t3 t2 t1 t0 " + " ".join(high + low) + " vdd 0 alder_trim_decoder"]
    lines += [f"R{name} {name} 0 1meg" for name in high + low]
    lines += [".control"]
    for code in range(32):
        lines += [f"alter vt{bit} dc={1.2 if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["op", f"echo code{code} " + " ".join(f"$&v({name})" for name in high + low)]
    lines += [".endc", ".end"]
    deck = tmp_path / "decoder.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=120).stdout
    seen = 0
    for match in re.finditer(r"^code(\d+) (.*)$", log, re.M):
        code = int(match.group(1))
        levels = [float(word) > 0.6 for word in match.group(2).split()]
        expected = [code >= unit for unit in range(31, 0, -1)]
        assert levels == expected + [not bit for bit in expected], f"code {code}"
        seen += 1
    assert seen == 32

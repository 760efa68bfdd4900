# ==============================================================================
# test_register_structure.py : flip-flops of the synthesised register
# ==============================================================================

import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/alder_sar_slice.sv", "rtl/alder_sequencer.sv", "rtl/alder_logic.sv",
           "rtl/alder_sar.sv"]


def flops_by_module(tmp_path):
    report = tmp_path / "stat.json"
    script = (f"read_slang --keep-hierarchy {' '.join(SOURCES)} --top alder_sar; "
              f"synth -top alder_sar; tee -q -o {report} stat -json")
    subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, check=True,
                   capture_output=True, timeout=300)
    modules = json.loads(report.read_text())["modules"]
    return {name: sum(count for cell, count in stats["num_cells_by_type"].items()
                      if cell.startswith("$_") and "DFF" in cell)
            for name, stats in modules.items()}


def test_register_has_one_flop_per_slice(tmp_path):
    flops = flops_by_module(tmp_path)
    slices = {name: count for name, count in flops.items() if "register_slice" in name}
    sequencer = [count for name, count in flops.items() if "sequencer" in name]
    held = [count for name, count in flops.items() if "output_register" in name]

    assert len(slices) == 10
    assert set(slices.values()) == {1}
    assert sequencer == [3]
    assert held == [10]
    assert flops["\\alder_sar"] == 0


def drivers_of_port(tmp_path, port):
    netlist = tmp_path / "flat.json"
    script = (f"read_slang {' '.join(SOURCES)} --top alder_sar; "
              f"synth -top alder_sar -flatten; write_json {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, check=True,
                   capture_output=True, timeout=300)
    module = json.loads(netlist.read_text())["modules"]["alder_sar"]
    drivers = {}
    for cell in module["cells"].values():
        for name, direction in cell["port_directions"].items():
            if direction == "output":
                for bit in cell["connections"][name]:
                    drivers[bit] = (cell["type"], name)
    return [drivers.get(bit) for bit in module["ports"][port]["bits"]]


def test_dout_is_driven_by_flops_alone(tmp_path):
    drivers = drivers_of_port(tmp_path, "dout")
    assert len(drivers) == 10
    for driver in drivers:
        assert driver is not None
        cell, pin = driver
        assert "DFF" in cell and pin == "Q"

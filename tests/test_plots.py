# ==============================================================================
# test_plots.py : trim-shift and conversion plots on known waveforms
# ==============================================================================

import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import plot_conversion                                         # noqa: E402
import plot_trim                                               # noqa: E402
from alder import bench                                        # noqa: E402

TRIM_LOG = ROOT / "tests" / "cases" / "plots_trim_shift_tt.log"
VDD = 1.2


def png_size(path):
    """(width, height) from a PNG's header."""
    with open(path, "rb") as handle:
        header = handle.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def check_png(path):
    assert png_size(path) == (800, 500)
    assert path.stat().st_size < 100_000


# ------------------------------------------------------------------------------
# Trim shift
# ------------------------------------------------------------------------------

def trim_log(process, step, kind="extracted layout"):
    lines = [f"Comparator netlist: {kind}, 718 transistors, 3684.1 fF of capacitance",
             f"Trim shift per code from a DC sweep of preamp and trim, process {process}, "
             "at 27 C and 1.2 V"]
    lines += [f"shift_{code}_mv = {step * (code - 15.5):.5f}" for code in range(32)]
    return "\n".join(lines) + "\n"


def write_corners(folder, logs):
    for corner, text in logs.items():
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "command.log").write_text(text)
    return folder


@pytest.fixture
def trim_run(tmp_path):
    return write_corners(tmp_path / "trim_shift", {
        "tt": TRIM_LOG.read_text(), "slow": trim_log("ss", 0.5), "fast": trim_log("ff", 0.75)})


def test_trim_log_as_the_bench_prints_it():
    kind, process, temp, vdd, shifts = plot_trim.read_shifts(TRIM_LOG.read_text())
    assert (kind, process, temp, vdd) == ("extracted layout", "tt", 27.0, 1.2)
    assert shifts[0] == -10.3075
    assert shifts[31] == 10.2548
    assert shifts == sorted(shifts)


def test_trim_corners_keep_their_own_shifts(trim_run):
    found = plot_trim.read_corners(trim_run)
    assert found["slow"][1] == "ss" and found["fast"][1] == "ff"
    assert found["slow"][4][31] == pytest.approx(0.5 * 15.5)
    assert found["fast"][4][0] == pytest.approx(-0.75 * 15.5)


def test_trim_plot_is_written(trim_run, tmp_path):
    out = tmp_path / "trim.png"
    assert plot_trim.main([str(trim_run), str(out)]) == 0
    check_png(out)


@pytest.mark.parametrize("old, new", [
    ("shift_7_mv = ", "shift_77_mv = "),
    ("shift_7_mv = ", "shift_6_mv = "),
    ("shift_7_mv = -4.25000", "shift_7_mv = -4.25OOO"),
    ("shift_7_mv = -4.25000", "shift_7_mv = nan"),
    ("Comparator netlist: extracted layout,", "Comparator netlist:"),
    ("process ss, at 27 C", "at 27 C"),
])
def test_garbled_trim_log_fails(trim_run, old, new):
    path = trim_run / "slow" / "command.log"
    text = trim_log("ss", 0.5)
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(plot_trim.PlotError):
        plot_trim.read_corners(trim_run)


def test_trim_corners_on_different_netlists_fail(trim_run):
    (trim_run / "fast" / "command.log").write_text(trim_log("ff", 0.75, kind="schematic"))
    with pytest.raises(plot_trim.PlotError, match="different comparator netlists"):
        plot_trim.read_corners(trim_run)


def test_trim_missing_corner_fails(trim_run, tmp_path):
    (trim_run / "fast" / "command.log").unlink()
    assert plot_trim.main([str(trim_run), str(tmp_path / "trim.png")]) == 1
    assert not (tmp_path / "trim.png").exists()


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
# A made-up run of the adc bench's schedule: conversion k samples at rising
# edge 2 + 13k, COMP changes a quarter period into each low phase, and DOUT
# and EOC follow edge 10 of the conversion.

STEP = 1e-9
CODES = (0,) + bench.LEVEL_CODES


def edge(number):
    return 0.5 * bench.PERIOD + number * bench.PERIOD


def conversion_table(codes=CODES, dout_codes=None):
    dout_codes = codes if dout_codes is None else dout_codes
    last = edge(2 + bench.CYCLES_PER_SAMPLE * len(codes) + 1)
    time = np.arange(0.0, last, STEP)
    phase = ((time - 0.5 * bench.PERIOD) / bench.PERIOD) % 1.0
    table = {"time": time, "v(clk)": np.where(phase < 0.5, VDD, 0.0)}
    sample = np.full(time.size, VDD)
    comp = np.zeros(time.size)
    eoc = np.zeros(time.size)
    dout = np.zeros((10, time.size))
    plate = np.full(time.size, 0.475)
    for index, (code, shown) in enumerate(zip(codes, dout_codes)):
        start = 2 + bench.CYCLES_PER_SAMPLE * index
        sample[(time > edge(start) + 0.5e-9) & (time < edge(start + 10) + 0.5e-9)] = 0.0
        bits = [(code >> bit) & 1 for bit in range(9, -1, -1)]
        for cycle, value in enumerate(bits):
            change = edge(start + cycle) + 0.75 * bench.PERIOD
            comp[time >= change] = VDD * value
        done = (time > edge(start + 10) + 0.5e-9)
        eoc[done & (time < edge(start + 11) + 0.5e-9)] = VDD
        for bit in range(10):
            dout[9 - bit, done] = VDD * ((shown >> bit) & 1)
    table.update({"v(sample_l)": sample, "v(comp_l)": comp, "v(eoc_o)": eoc,
                  "v(xadc.topp)": plate - 0.1, "v(xadc.topn)": plate + 0.1,
                  "v(rst_n)": np.full(time.size, VDD)})
    for bit in range(10):
        table[f"v(dout{bit}_o)"] = dout[9 - bit]
    return table


def write_table(folder, table, log="Comparator netlist: schematic, 544 transistors, 0.0 fF of capacitance\n"):
    folder.mkdir(parents=True, exist_ok=True)
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    path = folder / "adc.dat"
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
    if log is not None:
        (folder / "command.log").write_text(log)
    return path


@pytest.mark.parametrize("code", [766, 512, 31])
def test_conversion_reads_the_decisions_at_rising_edges(code):
    found = plot_conversion.conversion(conversion_table(), code)
    assert found["dout"] == code
    assert found["decisions"] == [(code >> bit) & 1 for bit in range(9, -1, -1)]
    index = 1 + bench.LEVEL_CODES.index(code)
    start = edge(2 + bench.CYCLES_PER_SAMPLE * index)
    assert found["start"] == pytest.approx(start, abs=2e-9)
    assert found["edges"][0] == pytest.approx(start + bench.PERIOD, abs=2e-9)


def test_conversion_plot_is_written(tmp_path):
    path = write_table(tmp_path / "tt", conversion_table())
    out = tmp_path / "conversion.png"
    assert plot_conversion.main([str(path), str(out)]) == 0
    check_png(out)
    assert plot_conversion.read_source(path) == "schematic"


def test_dout_unlike_the_decisions_fails():
    dout_codes = list(CODES)
    dout_codes[1 + bench.LEVEL_CODES.index(766)] = 767
    with pytest.raises(plot_conversion.PlotError, match="DOUT reads 767"):
        plot_conversion.conversion(conversion_table(dout_codes=dout_codes), 766)


def test_level_outside_the_six_fails():
    with pytest.raises(plot_conversion.PlotError, match="not one of the six"):
        plot_conversion.conversion(conversion_table(), 600)


def test_run_cut_short_fails():
    with pytest.raises(plot_conversion.PlotError):
        plot_conversion.conversion(conversion_table(codes=CODES[:4]), 766)


def test_missing_top_plate_fails(tmp_path):
    table = conversion_table()
    del table["v(xadc.topn)"]
    path = write_table(tmp_path / "tt", table)
    with pytest.raises(plot_conversion.PlotError, match="xadc.topn"):
        plot_conversion.read_table(path)


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "tt", conversion_table())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert plot_conversion.main([str(path), str(tmp_path / "out.png")]) == 1


def test_missing_netlist_note_fails(tmp_path):
    path = write_table(tmp_path / "tt", conversion_table(), log=None)
    assert plot_conversion.main([str(path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()

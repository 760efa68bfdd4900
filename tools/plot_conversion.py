# ==============================================================================
# plot_conversion.py : top plates, CLK and COMP over one conversion
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib                                              # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt                                # noqa: E402

from alder import adc, bench                                   # noqa: E402

COLUMNS = (["time", "v(clk)", "v(sample_l)", "v(comp_l)", "v(eoc_o)",
            "v(xadc.topp)", "v(xadc.topn)"]
           + [f"v(dout{bit}_o)" for bit in range(9, -1, -1)])
DEFAULT_CODE = 766
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100

NETLIST_LINE = re.compile(r"^Comparator netlist: (extracted layout|schematic),", re.M)


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_table(path):
    """{column name: values} of an ngspice wrdata file written with wr_vecnames
    and wr_singlescale. Every name in COLUMNS must be present."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"missing {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path} is not a table of {len(names)} columns")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_source(path):
    """The comparator netlist that the bench named in the command.log beside PATH."""
    log = Path(path).with_name("command.log")
    if not log.is_file():
        raise PlotError(f"missing {log}, which names the simulated netlist")
    kinds = set(NETLIST_LINE.findall(log.read_text()))
    if len(kinds) != 1:
        raise PlotError(f"{log} does not name exactly one comparator netlist")
    return kinds.pop()


# ------------------------------------------------------------------------------
# One conversion
# ------------------------------------------------------------------------------

def conversion(table, code=DEFAULT_CODE):
    """Window, register edges, decisions and DOUT of the conversion of the level
    at CODE. Conversion 0 of the run is the unscored zero input, and the six
    levels follow in bench.LEVEL_CODES order. COMP at the ten rising CLK edges
    after SAMPLE falls gives bits 9 to 0, which must equal DOUT at edge 10."""
    if code not in bench.LEVEL_CODES:
        raise PlotError(f"code {code} is not one of the six levels {bench.LEVEL_CODES}")
    index = 1 + bench.LEVEL_CODES.index(code)
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    if not vdd > 0:
        raise PlotError("CLK never rises")

    try:
        falls = adc.crossings(time, table["v(sample_l)"], vdd / 2, rising=False)
        if falls.size <= index:
            raise PlotError(f"SAMPLE fell {falls.size} times, conversion {index} never started")
        start = falls[index]
        rises = adc.crossings(time, table["v(clk)"], vdd / 2)
        edges = rises[rises > start + bench.PERIOD / 4][:adc.BITS]
        if edges.size < adc.BITS:
            raise PlotError(f"only {edges.size} register edges follow the sampling edge")
        if np.any(np.abs(np.diff(edges) - bench.PERIOD) > bench.PERIOD / 10):
            raise PlotError("the register edges are not one clock period apart")

        comp = adc.values_at(time, table["v(comp_l)"], edges)
        if np.any(adc.rail_margin(time, table["v(comp_l)"], edges, vdd) > 0.1):
            raise PlotError("COMP is not at a rail at a register edge")
        decisions = [int(level > vdd / 2) for level in comp]

        instant = edges[-1] + bench.PERIOD / 2
        if adc.values_at(time, table["v(eoc_o)"], [instant])[0] < vdd / 2:
            raise PlotError("EOC is not high after the tenth register edge")
        dout = 0
        for bit in range(adc.BITS - 1, -1, -1):
            level = adc.values_at(time, table[f"v(dout{bit}_o)"], [instant])[0]
            dout = 2 * dout + int(level > vdd / 2)
    except adc.MeasurementError as error:
        raise PlotError(str(error)) from None

    decided = int("".join(str(bit) for bit in decisions), 2)
    if decided != dout:
        raise PlotError(f"the decisions at the register edges give {decided}, DOUT reads {dout}")
    return {"start": start, "edges": edges, "decisions": decisions, "dout": dout,
            "code": code, "vdd": vdd}


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def plot(table, found, source, corner, out):
    time = table["time"]
    first = found["start"] - bench.PERIOD / 2
    last = found["edges"][-1] + bench.PERIOD / 2
    keep = (time >= first) & (time <= last)
    micro = (time[keep] - found["start"]) * 1e6
    edges = (found["edges"] - found["start"]) * 1e6

    figure, (plates, clock, comp) = plt.subplots(
        3, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI,
        gridspec_kw={"height_ratios": [3, 1, 1]})
    plates.plot(micro, table["v(xadc.topp)"][keep], linewidth=1, label="TOPP")
    plates.plot(micro, table["v(xadc.topn)"][keep], linewidth=1, label="TOPN")
    plates.set_ylabel("top plate (V)")
    plates.legend(loc="upper right", fontsize=9)
    clock.plot(micro, table["v(clk)"][keep], linewidth=1, color="tab:grey", label="CLK")
    clock.set_ylabel("CLK (V)")
    comp.plot(micro, table["v(comp_l)"][keep], linewidth=1, color="tab:purple", label="COMP")
    comp.set_ylabel("COMP (V)")
    comp.set_xlabel("time from the sampling edge (us)")

    # Decision kept at each register edge
    for axes in (plates, clock, comp):
        for edge in edges:
            axes.axvline(edge, color="grey", linewidth=0.4, linestyle=":")
    for bit, (edge, decision) in enumerate(zip(edges, found["decisions"])):
        comp.annotate(f"b{adc.BITS - 1 - bit}={decision}", (edge, found["vdd"] / 2),
                      xytext=(-3, 0), textcoords="offset points", ha="right",
                      va="center", fontsize=7)
    for axes in (clock, comp):
        axes.set_ylim(-0.1 * found["vdd"], 1.15 * found["vdd"])

    plates.set_title(f"ALDER conversion of the level at code {found['code']} "
                     f"(DOUT = {found['dout']}), {corner}, {source} comparator")
    figure.text(0.99, 0.01, "signoff sim adc, whole-ADC transient, register co-simulated",
                ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI, metadata={
        "Software": "tools/plot_conversion.py",
        "Description": f"Generated by tools/plot_conversion.py from the adc bench's adc.dat "
                       f"at {corner}, level {found['code']}"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one conversion of the adc bench.")
    parser.add_argument("adc_dat", help="adc.dat of one adc bench run, with command.log beside it")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--code", type=int, default=DEFAULT_CODE,
                        help=f"level to plot, one of {bench.LEVEL_CODES}")
    args = parser.parse_args(argv)
    try:
        table = read_table(args.adc_dat)
        source = read_source(args.adc_dat)
        corner = Path(args.adc_dat).resolve().parent.name
        plot(table, conversion(table, args.code), source, corner, args.out)
    except PlotError as error:
        print(f"plot_conversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# trim_converting.py : comparator threshold through full-scale conversions
# ==============================================================================

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alder import blocks, converting, ngspice                   # noqa: E402
from alder.blocks import TRIM_VDD                               # noqa: E402
from alder.comparator import decode_all                         # noqa: E402
from alder.netlist import describe                              # noqa: E402

CODES = (0, 15, 16, 31)


def main():
    header, netlist = ngspice.header_and_netlist()
    root = Path.cwd()
    workdir = ngspice.run_dir()
    vdd = float(ngspice.signoff_env("SIGNOFF_VDD"))
    temp = float(ngspice.signoff_env("SIGNOFF_TEMP"))

    # The DC balance point only centres the probe levels. Each transient's
    # own rest cycles give the reference threshold and gain.
    decoder = decode_all(root, TRIM_VDD)
    rest, _ = blocks.trim_sweep(header, netlist, root, decoder, "converting_rest", workdir,
                                vdd, temp)

    # one transient a trim code
    readings, seconds = {}, {}
    for code in CODES:
        cycles = converting.schedule(rest[code] * 1e-3)
        name = f"converting_{code}"
        data = workdir / f"{name}.data"
        data.unlink(missing_ok=True)
        start = _child_seconds()
        ngspice.run(converting.deck(header, netlist, root, vdd, temp, decoder[code], cycles,
                                    data.name), name, workdir)
        seconds[code] = _child_seconds() - start
        readings[code] = converting.read(*converting.read_data(data), vdd, cycles)

    print(describe(netlist))
    print("Threshold shifts from the comparator netlist above, one transient a trim code "
          f"with a largest step of {converting.MAX_STEP * 1e9:g} ns: "
          f"{converting.WARM_CYCLES} warm-up and {len(converting.REST_SIGNS)} rest cycles, "
          "then conversions "
          + " and ".join(str(code) for code in converting.CONVERSIONS)
          + f", each {converting.STRIDE} times with every {converting.STRIDE}th decision read "
          "and each copy cut after its last read decision")
    print(f"A read decision's plates sit at the rest threshold +-{converting.PROBE * 1e3:g} mV "
          f"(its own sign) from its rising LCK edge to {converting.HOLD * 1e9:g} ns after "
          "its falling edge, and at its residue for the rest of the evaluation; every other "
          f"decision sits at its residue throughout. Plate differential: the ideal register's "
          f"residue times {converting.TOP_SHARE}")
    print(f"Every conversion follows {converting.TRACK_CYCLES} tracking cycles at 0 V, and the "
          "threshold at the last of them may spread at most "
          f"{converting.TRACK_TOLERANCE * 1e3:g} mV over the read conversions")
    for code in CODES:
        reading = readings[code]
        shift, conversion, decision = converting.worst(reading.shifts)
        print(f"code_{code}_rest_mv = {reading.rest * 1e3:.4f}")
        print(f"code_{code}_gain = {reading.gain:.4f}")
        print(f"code_{code}_shift_mv = {abs(shift) * 1e3:.4f}")
        print(f"code_{code}_drift_mv = {reading.drift * 1e3:.4f}")
        print(f"code_{code}_cpu_s = {seconds[code]:.1f}")
        print(f"Code {code}: largest shift {shift * 1e3:+.4f} mV at decision {decision} "
              f"of conversion {conversion}")
        print(f"Code {code}: threshold at the last tracking cycle spreads "
              f"{reading.entry * 1e3:.4f} mV over the read conversions")
        for conversion, values in reading.shifts.items():
            print(f"Code {code}, conversion {conversion}, shift per decision (mV): "
                  + " ".join(f"{value * 1e3:+.4f}" for value in values))
    largest = max(abs(converting.worst(reading.shifts)[0]) for reading in readings.values())
    print(f"shift_mv = {largest * 1e3:.4f}")


def _child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"trim_converting bench failed: {error}", file=sys.stderr)
        sys.exit(1)

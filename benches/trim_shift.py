# ==============================================================================
# trim_shift.py : comparator threshold shift at every trim code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alder import ngspice                                      # noqa: E402
from alder.blocks import TRIM_TEMP, TRIM_VDD, trim_sweep        # noqa: E402
from alder.comparator import decode_all                        # noqa: E402
from alder.netlist import describe                             # noqa: E402
from alder.trim import CODES, TrimError, trim_range            # noqa: E402


def main():
    header, netlist = ngspice.header_and_netlist()
    process = ngspice.signoff_env("SIGNOFF_PROCESS")
    root = Path.cwd()

    # Only the offset bench's DC sweep runs here, at the trim condition
    # with the corner's process, so the corner's supply and temperature do not
    # enter.
    decoder = decode_all(root, TRIM_VDD)
    shifts, _ = trim_sweep(header, netlist, root, decoder, "trim_shift")
    span, step = trim_range(shifts)

    print(describe(netlist))
    print("Trim lines from the synthesised decoder's XSPICE gates, simulated at every code in this run")
    print(f"Trim shift per code from a DC sweep of preamp and trim, process "
          f"{process}, at {TRIM_TEMP} C and {TRIM_VDD} V")
    for code in range(CODES):
        print(f"shift_{code}_mv = {shifts[code]:.5f}")
    print(f"trim_span_mv = {span:.4f}")
    print(f"trim_step_mv = {step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, TrimError) as error:
        print(f"trim_shift bench failed: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# netlist_source.py : names the comparator netlist that a deck simulated
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alder import netlist, ngspice                             # noqa: E402

if __name__ == "__main__":
    try:
        cells = Path(ngspice.signoff_env("SIGNOFF_NETLIST"))
        if not cells.is_file():
            raise ngspice.SimulationError(f"missing {cells}")
        print(netlist.describe(cells.read_text()))
    except ngspice.SimulationError as error:
        print(f"netlist_source: {error}", file=sys.stderr)
        sys.exit(1)

# ==============================================================================
# kit_rules.py : LU.b and wide-line spacing on the comparator layout
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(os.environ.get("ROOT") or Path(__file__).resolve().parents[1])
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from kit_rules import KitRuleError, count_violations, print_counts   # noqa: E402

DEFAULT_GDS = ROOT / "build" / "layout" / "alder_comparator.gds"


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else DEFAULT_GDS
    if not gds.is_file():
        print(f"kit rules bench: no layout at {gds}", file=sys.stderr)
        return 1

    try:
        counts = count_violations(gds)
    except KitRuleError as error:
        print(f"kit rules bench: {error}", file=sys.stderr)
        return 1

    print(f"Kit rule counts of tools/kit_rules.py on {gds.name} (layout)")
    print_counts(counts)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

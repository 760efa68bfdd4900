# ==============================================================================
# runlog.py : summary lines of the register's self-checking runs
# ==============================================================================
# The Verilator bench of the RTL and the Icarus run of the routed netlist go
# through the same self-checking sequence and end in the same kind of summary
# line; both are read here, so that a short, doubled or garbled summary fails
# the same way in either.


def only_match(pattern, log, what, error):
    """The integer fields of the one line that matches pattern."""
    matches = pattern.findall(log)
    if len(matches) != 1:
        raise error(f"{what}: expected one summary line, found {len(matches)}")
    return [int(field) for field in matches[0]]


def sequence_failures(pattern, log, what, codes, error):
    """Failed checks of a run through all codes, from its summary line."""
    conversions, checks, failed = only_match(pattern, log, what, error)
    if conversions < codes:
        raise error(f"{what} made {conversions} of {codes} conversions")
    if checks < conversions:
        raise error(f"{what} made only {checks} checks")
    reported = log.count("FAIL ")
    if failed == 0 and reported:
        raise error(f"{what} reports 0 failed but prints {reported} failures")
    if failed and not reported:
        raise error(f"{what} reports {failed} failed but prints none")
    return failed

# ==============================================================================
# logic.py : register bench in Verilator and reset test in Icarus
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from alder import runlog                                      # noqa: E402

REGISTER_RTL = ["rtl/alder_sar_slice.sv", "rtl/alder_sequencer.sv",
                "rtl/alder_logic.sv", "rtl/alder_sar.sv"]
CODES = 1024

BENCH_SUMMARY = re.compile(
    r"^alder_sar bench: (\d+) conversions, (\d+) checks, (\d+) failed$", re.M)
RESET_SUMMARY = re.compile(
    r"^alder_sar reset test: (\d+) checks, (\d+) unknown output bits$", re.M)
DECODER_SUMMARY = re.compile(
    r"^alder_trim_decoder bench: (\d+) codes, (\d+) checks, (\d+) failed$", re.M)
TRIM_CODES = 32


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Summary parsing
# ------------------------------------------------------------------------------

def bench_failures(log):
    """Failed checks of the Verilator bench, from its summary line."""
    return runlog.sequence_failures(BENCH_SUMMARY, log, "register bench", CODES, BenchError)


def reset_unknowns(log):
    """Unknown output bits counted by the Icarus reset test."""
    checks, unknowns = runlog.only_match(RESET_SUMMARY, log, "reset test", BenchError)
    if checks == 0:
        raise BenchError("reset test made no checks")
    reported = log.count("FAIL ")
    if unknowns == 0 and reported:
        raise BenchError(f"reset test reports 0 unknowns but prints {reported} failures")
    return unknowns


def decoder_failures(log):
    """Failed checks of the Icarus trim decoder bench, from its summary line."""
    codes, checks, failed = runlog.only_match(DECODER_SUMMARY, log, "decoder bench", BenchError)
    if codes != TRIM_CODES or checks != 2 * TRIM_CODES * (TRIM_CODES - 1):
        raise BenchError(f"decoder bench checked {codes} codes with {checks} checks")
    reported = log.count("FAIL ")
    if failed != reported:
        raise BenchError(f"decoder bench reports {failed} failed but prints {reported} failures")
    return failed


# ------------------------------------------------------------------------------
# Builds and runs
# ------------------------------------------------------------------------------

def run(command, log_path, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                            timeout=900)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log_path}")
    return log


def register_bench(work):
    objects = work / "verilator"
    sources = [str(ROOT / path) for path in REGISTER_RTL + ["tb/alder_sar_tb.cpp"]]
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall",
         "--x-assign", "unique", "--x-initial", "unique",
         "--top-module", "alder_sar", "--Mdir", str(objects),
         "-o", "alder_sar_tb", "-CFLAGS", "-O1"] + sources,
        work / "verilator_build.log", work)
    return run([str(objects / "alder_sar_tb"), "+verilator+seed+7",
                "+verilator+rand+reset+2"], work / "register_bench.log", work)


def reset_test(work):
    image = work / "alder_sar_reset_tb.vvp"
    sources = [str(ROOT / path) for path in REGISTER_RTL + ["tb/alder_sar_reset_tb.sv"]]
    run(["iverilog", "-g2012", "-Wall", "-s", "alder_sar_reset_tb", "-o", str(image)]
        + sources, work / "iverilog_build.log", work)
    return run(["vvp", "-n", str(image)], work / "reset_test.log", work)


def decoder_bench(work):
    image = work / "alder_trim_decoder_tb.vvp"
    sources = [str(ROOT / path) for path in ["rtl/alder_trim_decoder.sv",
                                             "tb/alder_trim_decoder_tb.sv"]]
    run(["iverilog", "-g2012", "-Wall", "-s", "alder_trim_decoder_tb", "-o", str(image)]
        + sources, work / "decoder_build.log", work)
    return run(["vvp", "-n", str(image)], work / "decoder_bench.log", work)


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(directory)
    work.mkdir(parents=True, exist_ok=True)
    try:
        register = bench_failures(register_bench(work))
        decoder = decoder_failures(decoder_bench(work))
        unknowns = reset_unknowns(reset_test(work))
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1
    print("register bench: Verilator, 1024 codes in consecutive conversions (RTL)")
    print(f"register_failures = {register}")
    print("decoder bench: Icarus, all 32 trim codes against the thermometer (RTL)")
    print(f"decoder_failures = {decoder}")
    print(f"failures = {register + decoder}")
    print("reset test: Icarus, every flop unknown before RST_N (RTL)")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# test_logic_bench.py : summary parsing of the register benches
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Register bench
# ------------------------------------------------------------------------------

def test_clean_bench_has_no_failures():
    assert logic.bench_failures(case("register_bench_pass.log")) == 0


def test_planted_fault_count_is_read():
    assert logic.bench_failures(case("register_bench_shift_fault.log")) == 17454


def test_failed_field_is_not_confused_with_others():
    log = "alder_sar bench: 1030 conversions, 2048 checks, 3 failed\n" + "FAIL x\n" * 3
    assert logic.bench_failures(log) == 3


@pytest.mark.parametrize("log", [
    "",
    "FAIL conversion at edge 70: DOUT is 767\n",
    "alder_sar bench: 1026 conversions, 82157 checks, failed\n",
    "alder_sar bench: 1026 conversions, 82157 checks, 2 failed\n" * 2,
    "alder_sar bench: 1026 conversions, 82157 checks, 2 failed\n",
    "alder_sar bench: 12 conversions, 300 checks, 0 failed\n",
    "alder_sar bench: 1026 conversions, 0 checks, 0 failed\n",
    "FAIL reset\nalder_sar bench: 1026 conversions, 82157 checks, 0 failed\n",
])
def test_bad_bench_summary_fails(log):
    with pytest.raises(logic.BenchError):
        logic.bench_failures(log)


def test_truncated_fault_log_fails():
    log = case("register_bench_shift_fault.log")
    with pytest.raises(logic.BenchError):
        logic.bench_failures(log[:log.rindex("alder_sar bench")])


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_clean_reset_has_no_unknowns():
    assert logic.reset_unknowns(case("reset_test_pass.log")) == 0


def test_unreset_register_unknowns_are_read():
    assert logic.reset_unknowns(case("reset_test_unreset_hold.log")) == 170


@pytest.mark.parametrize("log", [
    "",
    "alder_sar reset test: 35 checks, x unknown output bits\n",
    "alder_sar reset test: 0 checks, 0 unknown output bits\n",
    "FAIL reset asserted\nalder_sar reset test: 35 checks, 0 unknown output bits\n",
])
def test_bad_reset_summary_fails(log):
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(log)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def test_failing_command_raises(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["false"], tmp_path / "false.log", tmp_path)


def test_missing_run_folder_exits_nonzero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0


def test_garbled_simulator_output_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "register_bench", lambda work: "Segmentation fault\n")
    monkeypatch.setattr(logic, "reset_test", lambda work: case("reset_test_pass.log"))
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


def test_figures_are_printed(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "register_bench",
                        lambda work: case("register_bench_shift_fault.log"))
    monkeypatch.setattr(logic, "reset_test",
                        lambda work: case("reset_test_unreset_hold.log"))
    monkeypatch.setattr(logic, "decoder_bench",
                        lambda work: "FAIL code 1: TH1 is 0\n"
                                     "alder_trim_decoder bench: 32 codes, 1984 checks, 1 failed\n")
    assert logic.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert lines == ["register_failures = 17454", "decoder_failures = 1",
                     "failures = 17455", "reset_unknowns = 170"]


# ------------------------------------------------------------------------------
# Trim decoder bench
# ------------------------------------------------------------------------------

def test_clean_decoder_bench_has_no_failures():
    log = "alder_trim_decoder bench: 32 codes, 1984 checks, 0 failed\n"
    assert logic.decoder_failures(log) == 0


def test_decoder_failures_are_read():
    log = ("FAIL code 3: TH4 is 1\nFAIL code 3: THB4 is 0\n"
           "alder_trim_decoder bench: 32 codes, 1984 checks, 2 failed\n")
    assert logic.decoder_failures(log) == 2


@pytest.mark.parametrize("log", [
    "",
    "alder_trim_decoder bench: 16 codes, 992 checks, 0 failed\n",
    "alder_trim_decoder bench: 32 codes, 992 checks, 0 failed\n",
    "alder_trim_decoder bench: 32 codes, 1984 checks, 0 failed\n" * 2,
    "FAIL code 0: TH1 is x\nalder_trim_decoder bench: 32 codes, 1984 checks, 0 failed\n",
    "alder_trim_decoder bench: 32 codes, 1984 checks, 1 failed\n",
])
def test_bad_decoder_summary_fails(log):
    with pytest.raises(logic.BenchError):
        logic.decoder_failures(log)

# ==============================================================================
# test_sample_step.py : sampling-step deck against the model
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sample_step                                             # noqa: E402
from alder import ngspice                                      # noqa: E402


def test_deck_steps_to_the_final_input_with_the_cells():
    text = sample_step.deck("* header", "* netlist", -0.46875)
    assert ".param vd_final = -0.46875" in text
    assert text.count(".param vd_final") == 1
    assert text.index("* header") < text.index("* netlist") < text.index(".param vd_final")
    assert f".include {sample_step.ROOT}/spice/alder_dac_side.spice" in text
    assert text.splitlines()[0].startswith("ALDER DAC")


def test_deck_without_its_parameter_fails(tmp_path, monkeypatch):
    copy = tmp_path / "sample_step.sp"
    copy.write_text(sample_step.DECK.read_text().replace(".param vd_final", "* no param"))
    monkeypatch.setattr(sample_step, "DECK", copy)
    with pytest.raises(ngspice.SimulationError, match="vd_final"):
        sample_step.deck("", "", 0.0)


def test_three_inputs_include_the_full_step():
    assert sample_step.START - sample_step.FINALS["full"] == pytest.approx(1.875)
    assert len(set(sample_step.FINALS.values())) == 3

# ==============================================================================
# test_gen_trim.py : checks of the trim schematic generator
# ==============================================================================

import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tools" / "gen_trim.py"
MOS = re.compile(r"^C \{sg13g2_pr/sg13_lv_(nmos|pmos)\.sym\} (\S+) (\S+) 0 0 \{name=(\S+) "
                 r"l=(\S+) w=(\S+) ng=1 m=(\d+) ")
LABEL = re.compile(r"^C \{lab_pin\.sym\} (\S+) (\S+) 0 \d \{name=\S+ sig_type=std_logic lab=(\S+)\}")


def devices(text):
    """Each MOS as name -> (kind, w, l, m, drain, gate, source, bulk), its nets
    read from the labels on its pins."""
    labels = {}
    for line in text.splitlines():
        match = LABEL.match(line)
        if match:
            labels[(float(match[1]), float(match[2]))] = match[3]
    found = {}
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            continue
        kind, x, y, name, length, width, m = match.groups()
        x, y = float(x), float(y)
        top, bottom = labels[(x + 20, y - 30)], labels[(x + 20, y + 30)]
        drain, source = (bottom, top) if kind == "pmos" else (top, bottom)
        found[name] = (kind, width, length, int(m), drain, labels[(x - 20, y)], source,
                       labels[(x + 20, y)])
    return found


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("trim")
    result = subprocess.run([sys.executable, str(GENERATOR), "-o", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def sinks(generated):
    return devices((generated / "alder_trim.sch").read_text())


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

def test_committed_schematic_is_the_generated_one(generated):
    for name in ("alder_trim.sch", "alder_trim.sym"):
        assert (generated / name).read_text() == (ROOT / "xschem" / name).read_text()


def test_every_unit_is_four_tail_cells_in_series_by_five(sinks):
    for k in range(1, 32):
        chain = [sinks[f"MS{k}_{index}"] for index in range(1, 5)]
        assert all(device[:4] == ("nmos", "1u", "4u", 5) for device in chain)
        assert all(device[5] == "NBIAS" and device[7] == "VSS" for device in chain)
        nets = ["VSS"] + [f"U{k}_{index}" for index in range(1, 4)] + [f"D{k}"]
        assert [(device[6], device[4]) for device in chain] == list(zip(nets, nets[1:]))
    assert "MS32_1" not in sinks


def test_a_higher_code_sinks_from_outp(sinks):
    for k in range(1, 32):
        assert sinks[f"MP{k}"] == ("nmos", "0.5u", "0.5u", 1, "OUTP", f"TH{k}", f"D{k}", "VSS")
        assert sinks[f"MN{k}"] == ("nmos", "0.5u", "0.5u", 1, "OUTN", f"THB{k}", f"D{k}", "VSS")


def test_each_unit_has_a_twin_on_the_other_output(sinks):
    for k in range(1, 32):
        assert sinks[f"MEP{k}"] == ("nmos", "0.5u", "0.5u", 1, "OUTP", f"THB{k}", f"E{k}", "VSS")
        assert sinks[f"MEN{k}"] == ("nmos", "0.5u", "0.5u", 1, "OUTN", f"TH{k}", f"E{k}", "VSS")
        assert sinks[f"MQ{k}"] == ("nmos", "1u", "4u", 5, f"E{k}", "VSS", "VSS", "VSS")


def test_no_reference_or_pmos_is_left(sinks):
    assert Counter(device[0] for device in sinks.values()) == {"nmos": 31 * 9}
    assert not any("PTRIM" in device for device in sinks.values())


def test_symbol_keeps_the_ports(generated):
    text = (generated / "alder_trim.sym").read_text()
    pins = re.findall(r"\{name=(\S+) dir=", text)
    assert pins == ([f"TH{k}" for k in range(1, 32)] + [f"THB{k}" for k in range(1, 32)]
                    + ["OUTP", "OUTN", "NBIAS", "VDD", "VSS"])


def test_missing_label_fails():
    text = (ROOT / "xschem" / "alder_trim.sch").read_text()
    broken = "\n".join(line for line in text.splitlines() if "lab=U7_2" not in line)
    with pytest.raises(KeyError):
        devices(broken)

# ==============================================================================
# test_kit_rules.py : LU.b and wide-line spacing counts on planted layouts
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

NAMES = ("lu_b", "wide_space_m1", "wide_space_m2_m5", "wide_space_10um",
         "wide_space_topmetal2")


# ------------------------------------------------------------------------------
# Layout and script helpers
# ------------------------------------------------------------------------------

def write_gds(path, shapes):
    """One top cell holding (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, timeout=120)


def counts(path):
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in found
        found[name] = int(value)
    assert set(found) == set(NAMES) | {"violations"}
    assert found["violations"] == sum(found[name] for name in NAMES)
    return found


def expect(**planted):
    return {name: planted.get(name, 0) for name in NAMES} | \
        {"violations": sum(planted.values())}


def tie_and_nplus(gap, nplus_length=1.0):
    """A 1 um substrate tie at the origin and an N+ area GAP um to its right."""
    return [(ACTIV, (0, 0, 1, 1)),
            (PSD, (-0.2, -0.2, 1.2, 1.2)),
            (ACTIV, (1 + gap, 0, 1 + gap + nplus_length, 1))]


def wide_pair(layer, width, gap, run, neighbour_run=None, neighbour_width=0.2):
    """A wide line and a narrow neighbour GAP um to its right."""
    neighbour_run = run if neighbour_run is None else neighbour_run
    return [(layer, (0, 0, width, run)),
            (layer, (width + gap, 0, width + gap + neighbour_width, neighbour_run))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, planted", [(25, 1), (15, 0)])
def test_lu_b_tie_distance(tmp_path, gap, planted):
    path = write_gds(tmp_path / "lu.gds", tie_and_nplus(gap))
    assert counts(path) == expect(lu_b=planted)


def test_lu_b_far_end_of_long_area(tmp_path):
    path = write_gds(tmp_path / "lu.gds", tie_and_nplus(5, nplus_length=30))
    assert counts(path) == expect(lu_b=1)


def test_lu_b_ignores_nplus_in_nwell(tmp_path):
    shapes = tie_and_nplus(25) + [(NWELL, (24, -2, 29, 3))]
    path = write_gds(tmp_path / "lu.gds", shapes)
    assert counts(path) == expect()


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, run, neighbour_run, planted", [
    (0.20, 2, 2, 1),
    (0.23, 2, 2, 0),
    (0.20, 2, 0.8, 0),
])
def test_metal1(tmp_path, gap, run, neighbour_run, planted):
    path = write_gds(tmp_path / "m1.gds", wide_pair(METAL1, 0.5, gap, run, neighbour_run))
    assert counts(path) == expect(wide_space_m1=planted)


def test_metal1_two_wide_lines(tmp_path):
    path = write_gds(tmp_path / "m1.gds", wide_pair(METAL1, 0.5, 0.20, 2, neighbour_width=0.5))
    assert counts(path) == expect(wide_space_m1=1)


@pytest.mark.parametrize("gap, planted", [(0.23, 1), (0.25, 0)])
def test_metal3(tmp_path, gap, planted):
    path = write_gds(tmp_path / "m3.gds", wide_pair(METAL3, 0.5, gap, 2))
    assert counts(path) == expect(wide_space_m2_m5=planted)


@pytest.mark.parametrize("gap, planted", [(0.5, 1), (0.7, 0)])
def test_ten_micron_line(tmp_path, gap, planted):
    path = write_gds(tmp_path / "m2.gds", wide_pair(METAL2, 12, gap, 12))
    assert counts(path) == expect(wide_space_10um=planted)


@pytest.mark.parametrize("gap, planted", [(4, 1), (5.5, 0)])
def test_topmetal2(tmp_path, gap, planted):
    path = write_gds(tmp_path / "tm2.gds", wide_pair(TOPMETAL2, 6, gap, 60, neighbour_width=2))
    assert counts(path) == expect(wide_space_topmetal2=planted)


# ------------------------------------------------------------------------------
# Two kinds together
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lu_first", [True, False])
def test_two_kinds_in_either_order(tmp_path, lu_first):
    latch_up = tie_and_nplus(25)
    metal = [(layer, (left, bottom + 40, right, top + 40))
             for layer, (left, bottom, right, top) in wide_pair(METAL3, 0.5, 0.23, 2)]
    shapes = latch_up + metal if lu_first else metal + latch_up
    path = write_gds(tmp_path / "both.gds", shapes)
    assert counts(path) == expect(lu_b=1, wide_space_m2_m5=1)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_no_judged_layers(tmp_path):
    path = write_gds(tmp_path / "other.gds", [((63, 0), (0, 0, 5, 5))])
    result = run_script(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    result = run_script(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


@pytest.mark.parametrize("garble", ["junk_inside", "text"])
def test_garbled_file(tmp_path, garble):
    path = write_gds(tmp_path / "good.gds", wide_pair(METAL1, 0.5, 0.20, 2))
    data = path.read_bytes()
    if garble == "junk_inside":
        data = data[:len(data) // 2] + bytes([0xA5]) * 64 + data[len(data) // 2:]
    else:
        data = b"not a layout\n" * 20
    path.write_bytes(data)
    result = run_script(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout

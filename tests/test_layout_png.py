# ==============================================================================
# test_layout_png.py : labelled layout picture
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import layout_png                                     # noqa: E402


def cell(folder, width=160.0, height=520.0):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("alder_comparator")
    metal = layout.layer(8, 0)
    top.shapes(metal).insert(db.DBox(0, 0, width, height))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(10, 10, 40, 90))
    path = folder / "alder_comparator.gds"
    layout.write(str(path))
    return path


GROUPS = "input pair\t5.00 300.00 120.00 320.00\ntrim\t5.00 100.00 150.00 290.00\n"


def test_groups_are_read_with_their_boxes(tmp_path):
    path = tmp_path / "groups.txt"
    path.write_text(GROUPS)
    assert layout_png.read_groups(path) == {"input pair": (5.0, 300.0, 120.0, 320.0),
                                            "trim": (5.0, 100.0, 150.0, 290.0)}


@pytest.mark.parametrize("text, message", [
    ("", "no groups"),
    ("trim 5 100 150 290\n", "a tab"),
    ("trim\t5 100 150\n", "four numbers"),
    ("trim\t150 100 5 290\n", "empty name or box"),
])
def test_garbled_groups_fail(tmp_path, text, message):
    path = tmp_path / "groups.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        layout_png.read_groups(path)


def test_picture_is_wide_small_and_sized(tmp_path):
    gds = cell(tmp_path)
    (tmp_path / "alder_comparator_groups.txt").write_text(GROUPS)
    out = tmp_path / "layout.png"
    (width, height), (cell_width, cell_height) = layout_png.render(gds, out)
    assert width >= 1000 and height > width
    assert out.stat().st_size < 300_000
    assert (cell_width, cell_height) == pytest.approx((160.0, 520.0))


def test_scale_bar_length():
    assert layout_png.scale_length(160.0) == 20
    assert layout_png.scale_length(520.0) == 100
    assert layout_png.scale_length(3.0) == 1


def test_missing_inputs_fail(tmp_path, capsys):
    gds = cell(tmp_path)
    assert layout_png.main([str(gds), str(tmp_path / "a.png")]) == 1
    assert "no group boxes" in capsys.readouterr().err
    assert layout_png.main([str(tmp_path / "none.gds"), str(tmp_path / "b.png")]) == 1
    assert not (tmp_path / "a.png").exists() and not (tmp_path / "b.png").exists()

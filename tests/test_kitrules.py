"""Our LU.b and wide-metal spacing measurement, on tiny layouts drawn here."""

import pytest
import klayout.db as db

from cavlume import kitrules


def _gds(path, shapes, top_cells=1):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"TOP{i}") for i in range(top_cells)]
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        cells[0].shapes(index).insert(db.DBox(x1, y1, x2, y2))
    for cell in cells[1:]:
        cell.shapes(layout.layer(*kitrules.METAL["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def _nplus(x1, y1, x2, y2):
    return (*kitrules.ACTIV, x1, y1, x2, y2)


def _tie(x1, y1, x2, y2):
    return [(*kitrules.ACTIV, x1, y1, x2, y2), (*kitrules.PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def _metal(name, x1, y1, x2, y2):
    return (*kitrules.METAL[name], x1, y1, x2, y2)


# LU.b

def test_lu_b_known_distance(tmp_path):
    path = _gds(tmp_path / "a.gds", [_nplus(0, 0, 2, 2), *_tie(12, 0, 13, 2)])
    figures, broken, _ = kitrules.measure(path)
    # the far edge of the N+ box lies 12 um from the tie
    assert figures["lu_b_worst_um"] == pytest.approx(12.0, abs=0.01)
    assert figures["lu_b_margin_um"] == pytest.approx(8.0, abs=0.01)
    assert "LU.b" not in broken


def test_lu_b_too_far_breaks(tmp_path):
    path = _gds(tmp_path / "a.gds", [_nplus(0, 0, 2, 2), *_tie(25, 0, 26, 2)])
    figures, broken, _ = kitrules.measure(path)
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.01)
    assert figures["lu_b_margin_um"] == pytest.approx(-5.0, abs=0.01)
    assert "LU.b" in broken


@pytest.mark.parametrize("first, second", [((0, 3), (-6, -3)), ((-6, -3), (0, 3))])
def test_lu_b_takes_the_farther_active_in_either_order(tmp_path, first, second):
    # two N+ boxes 9 and 15 um from a tie at x = 9..10, drawn in either order
    shapes = [_nplus(first[0], 0, first[1], 2), _nplus(second[0], 0, second[1], 2), *_tie(9, 0, 10, 2)]
    figures, _, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.01)


def test_lu_b_ignores_active_in_nwell(tmp_path):
    shapes = [_nplus(50, 0, 52, 2), (*kitrules.NWELL, 48, -2, 54, 4), _nplus(0, 0, 2, 2), *_tie(5, 0, 6, 2)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(5.0, abs=0.01)
    assert broken == []


def test_lu_b_tie_inside_nwell_does_not_count(tmp_path):
    shapes = [_nplus(0, 0, 2, 2), *_tie(5, 0, 6, 2), (*kitrules.NWELL, 4, -2, 7, 4), *_tie(30, 0, 31, 2)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.01)
    assert "LU.b" in broken


# wide-metal spacing

def test_wide_metal1_space_holds(tmp_path):
    shapes = [_metal("Metal1", 0, 0, 1, 5), _metal("Metal1", 1.25, 0, 1.45, 5)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["M1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert figures["M1_wide_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert broken == []


def test_wide_metal1_space_breaks(tmp_path):
    shapes = [_metal("Metal1", 0, 0, 1, 5), _metal("Metal1", 1.2, 0, 1.4, 5)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["M1_wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert broken == ["M1_wide"]


@pytest.mark.parametrize("left, right", [(0.25, 0.23), (0.23, 0.25)])
def test_wide_space_takes_the_nearer_neighbour_in_either_order(tmp_path, left, right):
    shapes = [_metal("Metal3", 0, 0, 1, 5), _metal("Metal3", -left - 0.2, 0, -left, 5),
              _metal("Metal3", 1 + right, 0, 1.2 + right, 5)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["M3_wide_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert broken == ["M3_wide"]


def test_narrow_lines_and_short_runs_are_not_wide_spacing(tmp_path):
    shapes = [_metal("Metal1", 0, 0, 0.2, 5), _metal("Metal1", 0.4, 0, 0.6, 5),
              _metal("Metal2", 10, 0, 11, 5), _metal("Metal2", 11.2, 0, 11.4, 0.8)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert broken == []
    assert figures["M1_wide_margin_um"] == pytest.approx(kitrules.SEARCH_UM, abs=1e-6)


def test_very_wide_lines_need_the_larger_space(tmp_path):
    shapes = [_metal("Metal2", 0, 0, 12, 20), _metal("Metal2", 12.5, 0, 24.5, 20)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["M2_wide_space_um"] == pytest.approx(0.5, abs=1e-6)
    assert figures["M2_wide10_margin_um"] == pytest.approx(-0.1, abs=1e-6)
    assert broken == ["M2_wide10"]


def test_topmetal2_wide_space(tmp_path):
    shapes = [_metal("TopMetal2", 0, 0, 6, 60), _metal("TopMetal2", 10, 0, 16, 60)]
    figures, broken, _ = kitrules.measure(_gds(tmp_path / "a.gds", shapes))
    assert figures["TM2_wide_space_um"] == pytest.approx(4.0, abs=1e-6)
    assert broken == ["TM2_wide"]


# bad input

def test_missing_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        kitrules.measure(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(ValueError):
        kitrules.measure(path)


def test_two_top_cells_fail(tmp_path):
    path = _gds(tmp_path / "two.gds", [_metal("Metal1", 0, 0, 1, 1)], top_cells=2)
    with pytest.raises(ValueError, match="one top cell"):
        kitrules.measure(path)


def test_main_exit_codes(tmp_path, capsys):
    good = _gds(tmp_path / "good.gds", [_nplus(0, 0, 2, 2), *_tie(4, 0, 5, 2)])
    bad = _gds(tmp_path / "bad.gds", [_nplus(0, 0, 2, 2), *_tie(40, 0, 41, 2)])
    assert kitrules.main(["kitrules", str(good)]) == 0
    assert "lu_b_worst_um = 4" in capsys.readouterr().out
    assert kitrules.main(["kitrules", str(bad)]) == 1
    assert "broken: LU.b" in capsys.readouterr().out
    assert kitrules.main(["kitrules", str(tmp_path / "none.gds")]) == 1

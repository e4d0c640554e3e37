# Free Metal2 track tests

import pytest

from advota import build, template
from advota.cells.base import Cell
from advota.checks import metal2_tracks
from advota.rules import RULES
from advota.views.lef import LayoutError, read_layout

SITES = 4
TRACK = 2 * template.SITE_WIDTH
CLEAR = RULES["M2.a"] / 2 + RULES["M2.b"]

# Counted by hand from the layout of adv_celem_1: its only Metal2 is its three pins, Y on x = 1.92 um
# (k = 4), B on x = 2.40 um (k = 5) and A on x = 3.36 um (k = 7), each 0.20 um wide with via pads as
# narrow, so the ten tracks k = 0 to 9 less those three leave seven free.
CELEM_BY_HAND = [0, 1, 2, 3, 6, 8, 9]


def drawn(folder, shapes, sites=SITES, name="adv_tracks"):
    """A bare cell of the given sites with Metal2 rectangles, written to the folder."""
    cell = Cell(name, sites)
    cell.boundary()
    for box in shapes:
        cell.rect("Metal2", *box)
    cell.write(folder)
    return read_layout(folder / f"{name}.gds", name)


def test_empty_cell_leaves_every_track(tmp_path):
    result = metal2_tracks.free_tracks(drawn(tmp_path, []))
    print(result.line())
    assert result.free == list(range(SITES + 1))
    assert result.total == SITES + 1


@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("closer, free", [(0.0, True), (template.GRID, False)])
def test_metal2_at_the_spacing(tmp_path, side, closer, free):
    # Draw a short vertical piece beside track 2, on either side, at the spacing or one step closer
    edge = TRACK + side * (CLEAR - closer)
    box = (edge, 1.0, edge + 0.3, 2.0) if side > 0 else (edge - 0.3, 1.0, edge, 2.0)
    result = metal2_tracks.free_tracks(drawn(tmp_path, [box]))
    print(f"side {side}, {closer} um closer: {result.line()}")
    assert (2 in result.free) == free
    assert 2 - side in result.free


def test_horizontal_wire_takes_every_track_it_crosses(tmp_path):
    result = metal2_tracks.free_tracks(drawn(tmp_path, [(0.35, 1.58, 1.5, 1.78)]))
    print(result.line())
    assert result.free == [0, 4]


def test_celem_count_matches_the_hand_count(tmp_path):
    assert build.main(["--out", str(tmp_path), "adv_celem_1"]) == 0
    result = metal2_tracks.measure(tmp_path, ["adv_celem_1"], report=print)[0]
    assert result.free == CELEM_BY_HAND


def test_missing_gds_fails(tmp_path, capsys):
    status = metal2_tracks.main(["--gds", str(tmp_path), "adv_celem_1"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2 and "not found" in error


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "adv_celem_1.gds").write_bytes(b"not a GDS stream\n")
    status = metal2_tracks.main(["--gds", str(tmp_path), "adv_celem_1"])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 2 and "cannot read GDS" in error


def test_missing_boundary_fails(tmp_path):
    cell = Cell("adv_open", SITES)
    cell.rect("Metal2", 0.5, 1.0, 0.7, 2.0)
    cell.write(tmp_path)
    with pytest.raises(LayoutError, match="prBoundary"):
        metal2_tracks.free_tracks(read_layout(tmp_path / "adv_open.gds", "adv_open"))


def test_no_cells_fails(tmp_path):
    with pytest.raises(LayoutError, match="no cells"):
        metal2_tracks.measure(tmp_path, [])

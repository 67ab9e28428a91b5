"""The drawn cells' thick-oxide marker against diff/tap.22: hvi at least 0.18 um past every diff and tap."""
import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core  # noqa: E402

# a hair under the rule, so that a marker edge exactly at 0.18 um leaves no sliver
SLACK = 0.001


def shapes(cell, name):
    layer, datatype = core.LAYER[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


def short_of_marker(cell):
    """Diff and tap grown by the rule, less the marker: empty when the marker encloses them all."""
    difftap = shapes(cell, "diff") + shapes(cell, "tap")
    if not difftap:
        raise ValueError(f"{cell.name}: no diff or tap to check")
    grown = gdstk.offset(difftap, core.HVI_ENCLOSURE - SLACK, join="miter")
    return gdstk.boolean(grown, shapes(cell, "hvi"), "not")


def tap_canvas(margin=None):
    """One tap with its implant, and a marker over the cell bounds or a given margin past the tap."""
    canvas = core.Canvas("one_tap")
    canvas.rect("tap", 0, 0, 2.0, core.TAP)
    canvas.rect("psdm", -0.125, -0.125, 2.125, core.TAP + 0.125)
    if margin is None:
        core.finish(canvas)
    else:
        canvas.rect("hvi", -margin, -margin, 2.0 + margin, core.TAP + margin)
    return canvas.cell


@pytest.mark.parametrize("name", sorted(core.CELLS))
def test_drawn_cell_marker_encloses_every_diff_and_tap(name):
    assert short_of_marker(core.CELLS[name]().cell) == []


def test_finish_grows_the_marker_past_an_implant_edge():
    assert short_of_marker(tap_canvas()) == []


@pytest.mark.parametrize("margin", [0.125, 0.17, 0.09])
def test_marker_short_of_the_rule_is_found(margin):
    # the shortfall is a frame round the marker, as wide as the rule less the margin
    grown, width, height = core.HVI_ENCLOSURE - SLACK, 2.0, core.TAP
    frame = (width + 2 * grown) * (height + 2 * grown) - (width + 2 * margin) * (height + 2 * margin)
    assert sum(p.area() for p in short_of_marker(tap_canvas(margin))) == pytest.approx(frame, rel=1e-6)


def test_marker_at_the_rule_passes():
    assert short_of_marker(tap_canvas(core.HVI_ENCLOSURE)) == []


def test_cell_without_a_marker_is_found():
    canvas = core.Canvas("no_marker")
    canvas.rect("diff", 0, 0, 1.0, 1.0)
    assert short_of_marker(canvas.cell)


def test_cell_without_diff_or_tap_fails():
    canvas = core.Canvas("empty")
    canvas.rect("met1", 0, 0, 1.0, 1.0)
    with pytest.raises(ValueError):
        short_of_marker(canvas.cell)

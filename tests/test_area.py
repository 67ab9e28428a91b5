import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import area  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "area")


def netlists():
    folder = os.path.join(CASES, "cells")
    return area.read_netlists(sorted(os.path.join(folder, name) for name in os.listdir(folder)))


def write_gds(path, width, height, offset=(3.0, -7.0)):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("block")
    x, y = offset
    cell.add(gdstk.rectangle((x, y), (x + width, y + height), layer=68))
    cell.add(gdstk.rectangle((x + 1, y + 1), (x + 2, y + 2), layer=67))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


def project(tmp_path, gds=True):
    shutil.copytree(os.path.join(CASES, "cells"), tmp_path / "cells")
    if gds:
        write_gds(str(tmp_path / "build" / "gds" / "pwm_comparator.gds"), 10.0, 20.0)
    return tmp_path


def test_device_areas_carry_their_allowance():
    subcircuits = netlists()
    assert area.own_area("level", subcircuits["level"]) == pytest.approx(40 * 5 + 10 * 2 + 200 * 1.1)


def test_stacked_block_takes_its_largest_layer():
    subcircuits = netlists()
    assert area.own_area("decap", subcircuits["decap"]) == pytest.approx(900 * 1.1)


def test_stacked_block_with_a_larger_capacitor_underneath_takes_that():
    lines = [("xc1", "sky130_fd_pr__cap_mim_m3_1", {"w": "10", "l": "10"}),
             ("xm1", "sky130_fd_pr__nfet_g5v0d10v5", {"w": "20", "l": "20"})]
    assert area.own_area("decap", lines) == pytest.approx(400 * area.CAPACITOR_ALLOWANCE)
    assert area.own_area("other", lines) == pytest.approx(110 + 400 * area.DEVICE_ALLOWANCE)


def test_plates_over_a_switch_take_no_area_of_their_own():
    lines = [("xc1", "sky130_fd_pr__cap_mim_m3_2", {"w": "10", "l": "10"}),
             ("xm1", "sky130_fd_pr__pfet_g5v0d10v5", {"w": "100", "l": "0.5"})]
    assert area.own_area("power_switch", lines) == pytest.approx(50 * area.DEVICE_ALLOWANCE)
    lines[0] = ("xc1", "sky130_fd_pr__cap_mim_m3_2", {"w": "20", "l": "20"})
    assert area.own_area("power_switch", lines) == pytest.approx(400 * area.MIM_ALLOWANCE)


def test_leaves_are_counted_through_the_levels():
    counts = area.leaf_counts(netlists(), "draseg", {"pwm_comparator": "x.gds"})
    assert counts == {"level": 2, "pwm_comparator": 2, "decap": 2, "sky130_fd_sc_hd__buf_2": 1}


def test_layout_area_is_its_bounding_box(tmp_path):
    path = str(tmp_path / "block.gds")
    write_gds(path, 12.5, 4.0)
    assert area.gds_area(path) == pytest.approx(50.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(area.AreaError):
        area.gds_area(str(tmp_path / "none.gds"))


def test_kit_cell_areas_come_from_the_library():
    assert area.liberty_areas(os.path.join(CASES, "cells.lib")) == {
        "sky130_fd_sc_hd__buf_2": 7.5, "sky130_fd_sc_hd__buf_4": 12.5}


@pytest.mark.parametrize("parameters", [{"l": "2"}, {"w": "ten", "l": "2"}, {"w": "0", "l": "2"}])
def test_device_without_a_size_fails(parameters):
    with pytest.raises(area.AreaError):
        area.device_area("sky130_fd_pr__nfet_g5v0d10v5", parameters, "xn")


def test_device_of_unknown_kind_fails():
    with pytest.raises(area.AreaError):
        area.device_area("sky130_fd_pr__cap_vpp_11p5x11p7_m1m4", {"w": "1", "l": "1"}, "xc")


def test_undefined_block_fails():
    with pytest.raises(area.AreaError):
        area.leaf_counts({"draseg": [("x1", "missing", {})]}, "draseg", {})


def test_command_prints_the_total(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(area, "LIBERTY", os.path.join(CASES, "cells.lib"))
    assert area.main(["--root", str(project(tmp_path)), "--no-logic"]) == 0
    total = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| total")]
    expected = 2 * (200 + 20 + 220) + 2 * 990 + 2 * 200 + 7.5
    assert float(total[0].split("|")[4]) == pytest.approx(expected / 1e6, abs=1e-4)


def test_command_over_the_budget_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(area, "LIBERTY", os.path.join(CASES, "cells.lib"))
    monkeypatch.setattr(area, "BUDGET_MM2", 0.001)
    assert area.main(["--root", str(project(tmp_path)), "--no-logic"]) == 2


def test_command_without_a_drawn_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(area, "LIBERTY", os.path.join(CASES, "cells.lib"))
    assert area.main(["--root", str(project(tmp_path, gds=False)), "--no-logic"]) == 1


def test_controller_without_synthesis_fails(tmp_path, monkeypatch):
    (tmp_path / "flow" / "seg_ctrl").mkdir(parents=True)
    (tmp_path / "flow" / "seg_ctrl" / "config.mk").write_text("export CORE_UTILIZATION = 30\n")
    monkeypatch.setattr(area.shutil, "which", lambda name: None)
    with pytest.raises(area.AreaError):
        area.logic_area(str(tmp_path))


def test_controller_without_a_utilisation_fails(tmp_path):
    (tmp_path / "flow" / "seg_ctrl").mkdir(parents=True)
    (tmp_path / "flow" / "seg_ctrl" / "config.mk").write_text("export PLACE_DENSITY = 0.6\n")
    with pytest.raises(area.AreaError):
        area.logic_area(str(tmp_path))

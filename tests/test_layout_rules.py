import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import layout_rules  # noqa: E402
from layout_rules import LayoutError, licon_15  # noqa: E402


def gate_contact(cell, layout, x, y, npc_left, npc_right=0.1, npc_y=0.1):
    """A 0.17 um poly licon at (x, y) on a poly pad, npc the given distances beyond it."""
    def box(name, left, bottom, right, top):
        index = layout.layer(*layout_rules.LAYERS[name])
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    if npc_left is not None:
        box("npc", x - 0.085 - npc_left, y - 0.085 - npc_y, x + 0.085 + npc_right, y + 0.085 + npc_y)


def write(tmp_path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    draw(layout, top)
    path = tmp_path / "core.gds"
    layout.write(str(path))
    return path


# known answers

def test_enclosure_of_exactly_the_limit_passes(tmp_path):
    path = write(tmp_path, lambda layout, top: gate_contact(top, layout, 1.0, 1.0, 0.1))
    assert licon_15(path, "core") == []


def test_each_short_side_is_listed_with_its_distance(tmp_path):
    def draw(layout, top):
        gate_contact(top, layout, 1.0, 1.0, 0.095)
        gate_contact(top, layout, 5.0, 1.0, 0.1, npc_right=0.05)
        gate_contact(top, layout, 3.0, 4.0, 0.1, npc_y=0.06)

    misses = licon_15(write(tmp_path, draw), "core")
    distances = [round(distance, 3) for distance, _, _ in misses]
    assert distances[:2] == [0.095, 0.05]
    assert [miss[1:] for miss in misses[:2]] == [pytest.approx((0.8675, 1.0)), pytest.approx((5.11, 1.0))]
    assert sorted(distances[2:]) == [0.06, 0.06]
    assert len(misses) == 4


def test_licon_outside_npc_is_a_miss(tmp_path):
    def draw(layout, top):
        gate_contact(top, layout, 1.0, 1.0, 0.1)
        gate_contact(top, layout, 4.0, 1.0, None)

    assert licon_15(write(tmp_path, draw), "core") == [(None, 4.0, 1.0)]


def test_licon_off_poly_needs_no_npc(tmp_path):
    def draw(layout, top):
        gate_contact(top, layout, 1.0, 1.0, 0.1)
        top.shapes(layout.layer(65, 20)).insert(db.DBox(3.0, 0.5, 4.0, 1.5))
        top.shapes(layout.layer(66, 44)).insert(db.DBox(3.415, 0.915, 3.585, 1.085))

    assert licon_15(write(tmp_path, draw), "core") == []


def test_contacts_inside_subcells_are_judged_where_placed(tmp_path):
    def draw(layout, top):
        device = layout.create_cell("device")
        gate_contact(device, layout, 0.5, 0.5, 0.08)
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(10.0, 20.0)))

    misses = licon_15(write(tmp_path, draw), "core")
    assert [(round(d, 3), round(x, 3), round(y, 3)) for d, x, y in misses] == [(0.08, 10.375, 20.5)]


def test_main_lists_misses_and_fails(tmp_path, capsys):
    path = write(tmp_path, lambda layout, top: gate_contact(top, layout, 1.0, 1.0, 0.09))
    assert layout_rules.main(["layout_rules.py", str(path), "core"]) == 1
    out = capsys.readouterr().out
    assert "enclosed by 0.090 um" in out and "core: licon.15: 1 misses" in out


def test_main_passes_a_clean_cell(tmp_path, capsys):
    path = write(tmp_path, lambda layout, top: gate_contact(top, layout, 1.0, 1.0, 0.12))
    assert layout_rules.main(["layout_rules.py", str(path), "core"]) == 0
    assert "core: licon.15: 0 misses" in capsys.readouterr().out


# inputs that can't be judged

def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError):
        licon_15(tmp_path / "absent.gds", "core")
    assert layout_rules.main(["layout_rules.py", str(tmp_path / "absent.gds"), "core"]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(LayoutError):
        licon_15(path, "core")


def test_unknown_cell_fails(tmp_path):
    path = write(tmp_path, lambda layout, top: gate_contact(top, layout, 1.0, 1.0, 0.1))
    with pytest.raises(LayoutError, match="no cell"):
        licon_15(path, "nocell")


def test_cell_without_poly_licons_fails(tmp_path):
    path = write(tmp_path, lambda layout, top: top.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, 1, 1)))
    with pytest.raises(LayoutError, match="no licon on poly"):
        licon_15(path, "core")


def test_wrong_argument_count_fails():
    assert layout_rules.main(["layout_rules.py", "core.gds"]) == 2

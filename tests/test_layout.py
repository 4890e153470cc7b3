# ------------------------------------------------------------------------------
# test_layout.py  layout generator cases
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def build(macro, out):
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH))
    subprocess.run(
        ["klayout", "-b", "-rm", str(KLAYOUT_TECH / "tech" / "pymacros" / "autorun.lym"),
         "-rd", f"root={ROOT}", "-rd", f"out={out}", "-r", str(macro)],
        check=True, env=env, capture_output=True, timeout=300)
    layout = kdb.Layout()
    layout.read(str(out))
    return layout


def device_activ(layout, top, low, high):
    activ = kdb.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    window = kdb.Region(kdb.Box(-10000, int(low * 1000), 100000, int(high * 1000)))
    return [polygon.bbox() for polygon in (activ & window).merged().each()]


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "unequal_neighbours.gds"
    layout = build(ROOT / "tests" / "cases" / "unequal_neighbours.rb", out)
    return layout, layout.top_cell()


# ==============================================================================
# Diffusion sharing
# ==============================================================================

def test_unequal_widths_get_breaks(unequal):
    layout, top = unequal
    boxes = sorted(device_activ(layout, top, 0.3, 1.6), key=lambda box: box.left)
    assert [round(box.height() / 1000, 3) for box in boxes] == [0.74, 0.5, 0.74]
    gaps = [right.left - left.right for left, right in zip(boxes, boxes[1:])]
    assert gaps == [210, 210]


def test_equal_widths_share_a_column(unequal):
    layout, top = unequal
    boxes = device_activ(layout, top, 1.9, 3.5)
    assert len(boxes) == 1
    assert boxes[0].width() == 2 * 510 + 300


def test_contacts_stay_whole(unequal):
    layout, top = unequal
    contacts = kdb.Region(top.begin_shapes_rec(layout.layer(6, 0))).merged()
    sizes = {(polygon.bbox().width(), polygon.bbox().height()) for polygon in contacts.each()}
    assert sizes == {(160, 160)}


def test_missing_macro_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        build(ROOT / "tests" / "cases" / "no_such_cell.rb", tmp_path / "none.gds")

# ------------------------------------------------------------------------------
# test_sites.py  stand-in for the width goals signoff cannot read
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from wadsum import sites

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "wadsum.limits.toml"


def built_cells():
    config = tomllib.loads((ROOT / "signoff" / "wadsum.toml").read_text())
    return config["library"]["cells"]


def write_cell(path, name, width_um, boundary=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(kdb.Box(0, 0, round(width_um * 1000), 3780))
    layout.write(str(path))
    return path


# ==============================================================================
# Built cells
# ==============================================================================

@pytest.mark.parametrize("cell", built_cells())
def test_built_cell_within_goal(cell):
    maxima = sites.goal_limits(LIMITS)
    count = sites.cell_sites(ROOT / "build" / "gds" / f"{cell}.gds", cell)
    assert count <= maxima[cell]


# ==============================================================================
# Limits and inputs
# ==============================================================================

def test_goal_limits_read_from_locked_file():
    maxima = sites.goal_limits(LIMITS)
    assert maxima["fa_mirror_x1"] == 27
    assert maxima["maj3_x1"] == 12


def test_one_site_past_goal_fails(tmp_path):
    at_goal = sites.cell_sites(write_cell(tmp_path / "maj3_x1.gds", "maj3_x1", 12 * 0.48), "maj3_x1")
    rows = sites.judge({"maj3_x1": at_goal}, {"maj3_x1": 12})
    assert rows == [("maj3_x1", 12, 12, True)]
    over = sites.cell_sites(write_cell(tmp_path / "maj3_x1.gds", "maj3_x1", 13 * 0.48), "maj3_x1")
    assert sites.judge({"maj3_x1": over}, {"maj3_x1": 12}) == [("maj3_x1", 13, 12, False)]


def test_rows_do_not_depend_on_order():
    first = sites.judge({"b_x1": 30, "a_x1": 10}, {"a_x1": 12, "b_x1": 27})
    second = sites.judge({"a_x1": 10, "b_x1": 30}, {"b_x1": 27, "a_x1": 12})
    assert first == second == [("a_x1", 10, 12, True), ("b_x1", 30, 27, False)]


def test_command_fails_when_over(tmp_path, capsys):
    path = write_cell(tmp_path / "maj3_x1.gds", "maj3_x1", 13 * 0.48)
    assert sites.main(["--limits", str(LIMITS), str(path)]) == 1
    assert "over" in capsys.readouterr().out


def test_missing_gds_fails(tmp_path):
    with pytest.raises(sites.SitesError):
        sites.cell_sites(tmp_path / "maj3_x1.gds", "maj3_x1")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "maj3_x1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(sites.SitesError):
        sites.cell_sites(path, "maj3_x1")


def test_missing_boundary_fails(tmp_path):
    path = write_cell(tmp_path / "maj3_x1.gds", "maj3_x1", 4.32, boundary=False)
    with pytest.raises(sites.SitesError):
        sites.cell_sites(path, "maj3_x1")


def test_fractional_width_fails(tmp_path):
    path = write_cell(tmp_path / "maj3_x1.gds", "maj3_x1", 4.40)
    with pytest.raises(sites.SitesError):
        sites.cell_sites(path, "maj3_x1")


def test_cell_without_goal_fails():
    with pytest.raises(sites.SitesError):
        sites.judge({"nokit_x1": 5}, {"maj3_x1": 12})


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[goal]\nfigure = ")
    with pytest.raises(sites.SitesError):
        sites.goal_limits(path)

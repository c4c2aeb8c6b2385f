# ---------------------------------------------------------------
# test_lef.py : site of a cell from its outline
# ---------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from umpirecells.lef import LefError, site_of


def outline(tmp_path, *heights, name="ump_x_1"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for height in heights:
        cell.add(gdstk.rectangle((0, 0), (0.92, height), layer=236, datatype=0))
    path = tmp_path / "cell.gds"
    library.write_gds(str(path))
    return path


@pytest.mark.parametrize("height, site", [(2.72, "unithd"), (5.44, "unithddbl")])
def test_site_follows_height(tmp_path, height, site):
    assert site_of(outline(tmp_path, height), "ump_x_1") == site


@pytest.mark.parametrize("height", [2.715, 2.725, 5.435, 5.445, 8.16])
def test_other_height_fails(tmp_path, height):
    with pytest.raises(LefError, match="neither single nor double height"):
        site_of(outline(tmp_path, height), "ump_x_1")


def test_two_outlines_fail(tmp_path):
    with pytest.raises(LefError, match="2 outlines"):
        site_of(outline(tmp_path, 2.72, 5.44), "ump_x_1")


def test_missing_cell_fails(tmp_path):
    with pytest.raises(LefError, match="has no cell ump_y_1"):
        site_of(outline(tmp_path, 2.72), "ump_y_1")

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


# ---------------------------------------------------------------
# committed LEF views: one routing layer a pin, as in the kit
# ---------------------------------------------------------------

def pin_layers(path):
    found, pin = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            found[pin] = set()
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            pin = None
        elif pin and words[:1] == ["LAYER"]:
            found[pin].add(words[1])
    return found


@pytest.mark.parametrize("cell", ["ump_c2_1", "ump_hsc_1"])
def test_pins_keep_to_one_routing_layer(cell):
    # A router that reaches a pin on li1 drops its own mcon, which may
    # land on one of the cell's; a pin that climbs to met1 is given on
    # met1 alone, its li1 an obstruction.
    for pin, layers in pin_layers(ROOT / "lef" / f"{cell}.lef").items():
        if pin in ("VPB", "VNB"):
            continue
        assert len(layers & {"li1", "met1"}) == 1, f"{cell} {pin}: {sorted(layers)}"


@pytest.mark.parametrize("cell", ["ump_c2_1", "ump_hsc_1"])
def test_signal_pins_on_li1(cell):
    # a pin net with an mcon of its own would climb to a met1 pin
    for pin, layers in pin_layers(ROOT / "lef" / f"{cell}.lef").items():
        if not pin.startswith(("VP", "VG", "VN")):
            assert layers == {"li1"}, f"{cell} {pin}: {sorted(layers)}"

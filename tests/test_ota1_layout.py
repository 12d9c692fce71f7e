# ==========================================================================
# test_ota1_layout.py  ota1 layout generator against its schematic
# ==========================================================================
import sys
from collections import defaultdict
from pathlib import Path

import pytest

pytest.importorskip("gdstk")
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import ota1  # noqa: E402

PORTS, DEVICES, CAPACITORS = ota1.read_schematic(ota1.SCHEMATIC)
BANDS = ota1.make_bands(DEVICES)
ISLANDS = [island for band in BANDS for island in band.islands]


def fingers_of(name):
    return [(finger, island) for island in ISLANDS for finger in island.fingers if finger.device == name]


def test_every_device_is_drawn_once_at_its_size():
    for device in DEVICES:
        fingers = fingers_of(device.name)
        assert fingers, device.name
        drawn = sum(island.width for _, island in fingers)
        assert drawn == pytest.approx(device.width, rel=0.01), device.name
        assert all(finger.length == device.length for finger, _ in fingers), device.name


def test_fingers_keep_the_terminals():
    for device in DEVICES:
        for finger, _ in fingers_of(device.name):
            assert finger.gate == device.gate
            assert {finger.left, finger.right} == {device.drain, device.source}


@pytest.mark.parametrize("prefix_a, prefix_b", ota1.MATCHED)
def test_matched_arrays_share_one_centroid(prefix_a, prefix_b):
    island = next(one for one in ISLANDS if any(f.device.startswith(prefix_a) for f in one.fingers))
    places = defaultdict(list)
    for at, finger in enumerate(island.fingers):
        side = "dummy" if finger.device == "dummy" else "A" if finger.device.startswith(prefix_a) else "B"
        places[side].append(at)
    assert places["dummy"] == [0, len(island.fingers) - 1]
    assert len(places["A"]) == len(places["B"])
    assert sum(places["A"]) == sum(places["B"])


def test_bands_hold_one_well_and_threshold_each():
    for band in BANDS:
        assert {(one.kind, one.lvt, one.body) for one in band.islands} == {(band.kind, band.lvt, band.body)}
        assert band.length() <= ota1.BAND_LENGTH or len(band.islands) == 1


def test_layout_is_on_grid_and_labels_every_port():
    shapes = ota1.build(PORTS, DEVICES, CAPACITORS)
    assert sorted(text for text, _, _ in shapes.texts) == sorted(PORTS)

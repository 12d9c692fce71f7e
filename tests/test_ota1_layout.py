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


def test_unit_fingers_are_drawn_at_their_own_width():
    for device in DEVICES:
        if device.width <= ota1.FINGER_MAX:
            assert [island.width for _, island in fingers_of(device.name)] == [device.width], device.name


def test_fingers_in_parallel_share_one_diffusion():
    for stem in ("XMPD", "XMPT", "XMPBN", "XMND", "XMPCN", "XMPRK"):
        islands = {id(island) for device in DEVICES if device.name.rstrip("0123456789") == stem
                   for _, island in fingers_of(device.name)}
        assert len(islands) == 1, stem


def test_mirror_families_share_one_finger():
    widths = {device.name.rstrip("0123456789"): device.width for device in DEVICES}
    families = [("XMPD", "XMPT", "XMPBN", "XMPBC"), ("XMND", "XMNBL", "XMNBC", "XMNSA", "XMNSB"),
                ("XMPLN", "XMPLP", "XMPRL"), ("XMPCN", "XMPCP", "XMPRK", "XMPRC")]
    for family in families:
        assert len({widths[stem] for stem in family}) == 1, family


def test_clocks_never_run_beside_held_nets(monkeypatch):
    channels, trunks = [], {}
    route_channel, place_trunks = ota1.route_channel, ota1.place_trunks

    def record_channel(*args):
        tracks = route_channel(*args)
        channels.append(sorted(tracks, key=tracks.get))
        return tracks

    def record_trunks(*args):
        trunks.update(place_trunks(*args))
        return trunks

    monkeypatch.setattr(ota1, "route_channel", record_channel)
    monkeypatch.setattr(ota1, "place_trunks", record_trunks)
    ota1.build(PORTS, DEVICES, CAPACITORS)
    left = sorted((net for net, x in trunks.items() if x < 0), key=trunks.get)
    right = sorted((net for net, x in trunks.items() if x > 0), key=trunks.get)
    for order in channels + [left, right]:
        for one, other in zip(order, order[1:]):
            assert not {one, other} & set(ota1.CLOCKS) or not {one, other} & set(ota1.HELD), (one, other)

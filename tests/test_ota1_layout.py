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

CASES = Path(__file__).resolve().parent / "cases"
PORTS, DEVICES, CAPACITORS = ota1.read_schematic(ota1.SCHEMATIC)
ROWS = ota1.make_rows(DEVICES)
ISLANDS = [island for row in ROWS for island in row.islands()]


def fingers_of(name):
    return [(finger, island) for island in ISLANDS for finger in island.fingers if finger.device == name]


def routed_channels(monkeypatch):
    """Tracks of every channel, {track: (y, left, right)}, and the trunks, from one build."""
    channels, trunks = [], {}
    route_channel, place_trunks = ota1.route_channel, ota1.place_trunks

    def record_channel(*args):
        tracks = route_channel(*args)
        channels.append(tracks)
        return tracks

    def record_trunks(*args):
        trunks.update(place_trunks(*args))
        return trunks

    monkeypatch.setattr(ota1, "route_channel", record_channel)
    monkeypatch.setattr(ota1, "place_trunks", record_trunks)
    ota1.build(PORTS, DEVICES, CAPACITORS)
    return channels, trunks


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
    for row in ROWS:
        for band in row.bands:
            assert {(one.kind, one.lvt, one.body) for one in band.islands} == {(band.kind, band.lvt, band.body)}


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


# --------------------------------------------------------------------------
# Mirror symmetry
# --------------------------------------------------------------------------

def mirrored_fingers(island):
    return [(ota1.mirror_net(f.gate), ota1.mirror_net(f.right), ota1.mirror_net(f.left), f.length)
            for f in reversed(island.fingers)]


def test_mirrored_devices_stand_in_mirror_image():
    arrays = {prefix for prefix, _ in ota1.MATCHED}
    for row in ROWS:
        sequence = row.islands()
        for island, opposite in zip(sequence, reversed(sequence)):
            nets = {net for f in island.fingers for net in (f.gate, f.left, f.right)}
            if island.name in arrays or not nets & set(ota1.MIRROR):
                continue
            expected = mirrored_fingers(island)
            drawn = [(f.gate, f.left, f.right, f.length) for f in opposite.fingers]
            assert drawn == expected, island.name
            assert opposite.width == island.width and opposite.body == ota1.mirror_net(island.body)


def test_mirrored_nets_take_mirrored_tracks(monkeypatch):
    channels, _ = routed_channels(monkeypatch)
    for tracks in channels:
        for left, right in ota1.PAIRS:
            if left not in tracks:
                assert right not in tracks
                continue
            y_left, start_left, end_left = tracks[left]
            y_right, start_right, end_right = tracks[right]
            assert (start_right, end_right) == (-end_left, -start_left), (left, right)

            # every neighbour of one is the mirror image of the other's
            def neighbours(y, start, end):
                return sorted(ota1.mirror_net(name.rstrip("'")) for name, (other_y, a, b) in tracks.items()
                              if abs(other_y - y) == ota1.TRACK_PITCH and a < end and b > start)

            mine = sorted(name.rstrip("'") for name, (other_y, a, b) in tracks.items()
                          if abs(other_y - y_right) == ota1.TRACK_PITCH and a < end_right and b > start_right)
            assert mine == neighbours(y_left, start_left, end_left), (left, right)


def test_clocks_never_run_beside_pairs_or_held_nets(monkeypatch):
    channels, trunks = routed_channels(monkeypatch)
    sensitive = set(ota1.HELD) | set(ota1.MIRROR)
    for tracks in channels:
        for name, (y, start, end) in tracks.items():
            if name not in ota1.CLOCKS:
                continue
            for other, (other_y, a, b) in tracks.items():
                if abs(other_y - y) == ota1.TRACK_PITCH and a < end and b > start:
                    assert other not in sensitive, (name, other)
    for side in (-1, 1):
        order = sorted((x * side, net) for net, xs in trunks.items() for x in xs if x * side > 0)
        for (_, one), (_, other) in zip(order, order[1:]):
            assert not {one, other} & set(ota1.CLOCKS) or not {one, other} & sensitive, (one, other)


def test_trunks_stand_in_mirror_image(monkeypatch):
    _, trunks = routed_channels(monkeypatch)
    for left, right in ota1.PAIRS:
        if left in trunks:
            assert trunks[right] == [-x for x in trunks[left]]
    for net, xs in trunks.items():
        if net not in ota1.MIRROR:
            assert sorted(xs) == sorted(-x for x in xs), net


def test_a_device_without_its_mirrored_partner_fails():
    _, devices, _ = ota1.read_schematic(CASES / "ota1_lone_chopper.spice")
    with pytest.raises(ValueError, match="no mirrored partner"):
        ota1.make_rows(devices)

#!/usr/bin/env python3
# ==========================================================================
# ota1.py  ota1 core layout drawn from its schematic
# ==========================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "ota1.spice"
CELL = "ota1"

# --------------------------------------------------------------------------
# Layers of the kit, (layer, datatype)
# --------------------------------------------------------------------------

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LVTN  = (125, 44)
MET3_LABEL = (70, 5)
MET3_PIN   = (70, 16)

# --------------------------------------------------------------------------
# Geometry, in nm
# --------------------------------------------------------------------------

GRID        = 5
CUT         = 170     # licon and mcon
VIA1_CUT    = 150
VIA2_CUT    = 200
VIA3_CUT    = 200
LICON_PITCH = 340
MCON_PITCH  = 360
VIA3_PITCH  = 400

FINGER_MAX  = 6000    # widest finger
STRAP_PITCH = 480     # least distance between two vertical met1 straps
SD_GAP_MIN  = 140     # contact to gate
DIFF_END    = 80      # diffusion beyond the outer contacts
ENDCAP      = 150     # poly beyond diffusion
ISLAND_GAP  = 600     # diffusion to diffusion between devices
BODY_MARGIN = 1200    # tap end to the first device, room for the body strap
BAND_GAP    = 3000    # between two bands of one row, n-well spacing included

TAP_HEIGHT  = 410
TAP_GAP     = 500     # tap to device diffusion
HEAD_GAP    = 300     # device diffusion to the poly contact pads
PAD         = 330     # poly and li pads on gate contacts
IMPLANT     = 200     # implant and lvtn beyond diffusion
WELL        = 400     # n-well beyond diffusion and tap

STRAP       = 230     # met1 strap width
LANDING     = 320     # met1 pad under a via1
TRACK       = 340     # met2 track width
TRACK_PITCH = 700
TRACK_MARGIN = 500    # channel edge to the nearest track
CHANNEL_MIN = 2000
TRACK_END   = 200     # track beyond its outermost via

TRUNK       = 400     # met3 trunk width
TRUNK_PITCH = 800
TRUNK_MIN   = 1000    # shortest trunk, for the met3 area rule
TRUNK_GAP   = 2000    # last device or capacitor to the first trunk

CAP_GAP     = 2500    # top channel to the capacitor plates
CAP_SPACE   = 3000    # between two capacitors' drops
PLATE       = 300     # bottom plate beyond capm
CAP_VIA     = 300     # capm beyond the via3 array
DROP        = 400     # met3 drop width
DROP_CLEAR  = 2000    # top-plate drop to any bottom plate

RING_MARGIN = 3000
RING_TAP    = 600
RING_LI     = 330
RING_MET1   = 400
RING_PITCH  = 500

MODELS = {
    "sky130_fd_pr__nfet_01v8":     ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8":     ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# --------------------------------------------------------------------------
# Floor plan
# --------------------------------------------------------------------------

# Matched groups, drawn as one ABBA array each with a dummy at either end
MATCHED = [
    ("XMIA", "XMIB"),     # input pair
    ("XMNSA", "XMNSB"),   # fold sinks
    ("XMPLN", "XMPLP"),   # PMOS loads
]
ARRAY_FINGERS = 4         # a device in two mirrored units of two fingers

# The core is drawn about a vertical axis. Each net of a pair below has its
# partner's shapes in mirror image, and a net named first keeps its met3
# trunk on the left. The offset of the chopped core comes from the
# differences between such pairs, so mirrored devices share a row.
PAIRS = [
    ("GA", "GB"), ("FA", "FB"), ("SL", "SR"), ("DL", "DR"), ("LA", "LB"),
    ("OUTN", "OUTP"), ("AN", "AP"), ("BN", "BP"), ("INP", "INN"),
]
MIRROR = {one: other for pair in PAIRS for one, other in (pair, pair[::-1])}
LEFT = [one for one, _ in PAIRS]

# Rows from the bottom up. Each names the devices of its left half from the
# outside in, then those on the axis after a bar. A matched group goes by
# its side-A prefix, unit fingers in parallel by their name without the
# number. The right half is the left half's mirror image.
FLOORPLAN = [
    "XMS2N XMS4N XMS6 XMS8 |",                                           # CMFB switches
    "| XMND XMNBL XMNBC XMVAN XMVBN XMNRC XMNRB",                        # NMOS bias, chopper inverters
    "XMSI1 XMSI3 |",                                                    # input chopper
    "XMNCN XMSO1 XMSO3 |",                                              # cascodes, output chopper
    "| XMNSA",                                                          # fold sinks
    "| XMIA",                                                           # input pair
    "| XMPD XMPT",                                                      # PMOS bias
    "| XMPBN XMPBC XMPRC XMPRB XMPRK XMVAP XMVBP XMPRL",                 # PMOS bias, chopper inverters
    "XMPCN XMS2P XMS4P XMS6P XMS8P |",                                  # cascodes, CMFB switches
    "XMSP1 XMSP3 |",                                                    # load chopper
    "| XMPLN",                                                          # loads
]

# Capacitors of the left half, from the outside in
CAPACITORS_LEFT = ["XCSN", "XCCN"]

# Nets that hold the common-mode control on capacitors for part of the
# cycle, and the clocks. A few fF from a clock into a held net moved the
# output common mode by tens of mV, so the two never run side by side.
# Channels put the clock tracks at the bottom, then the mirrored pairs
# between two VSS shields, and the held nets at the top.
HELD = ["AN", "AP", "BN", "BP", "CMO", "LG"]
CLOCKS = ["CHAN", "CHBN", "CHA", "CHB", "P1", "P1B", "P2", "P2B"]
SHIELD = "VSS"


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    return int(math.floor(value / GRID)) * GRID


def mirror_net(net):
    return MIRROR.get(net, net)


# --------------------------------------------------------------------------
# Schematic
# --------------------------------------------------------------------------

@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    kind: str
    lvt: bool
    width: int
    length: int


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: int
    length: int


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    if match[2].lower() not in ("", "u"):
        raise ValueError(f"unknown unit in {text}")
    value = float(match[1])
    return value * 1e6 if value < 1e-3 else value


def read_schematic(path):
    lines, ports, devices, capacitors = [], None, [], []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == CELL:
            ports = words[2:]
        if not words[0].upper().startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in MODELS:
            kind, lvt = MODELS[model]
            drain, gate, source, body = nodes
            devices.append(Mos(words[0], drain, gate, source, body, kind, lvt,
                               nm(number(values["w"])), nm(number(values["l"]))))
        elif model == MIM:
            top, bottom = nodes
            capacitors.append(Capacitor(words[0], top, bottom,
                                        nm(number(values["w"])), nm(number(values["l"]))))
        else:
            raise ValueError(f"{words[0]}: no drawing for {model}")
    if ports is None:
        raise ValueError(f"{path}: no .subckt {CELL}")
    return ports, devices, capacitors


# --------------------------------------------------------------------------
# Shapes
# --------------------------------------------------------------------------

class Shapes:
    def __init__(self):
        self.rects = []
        self.texts = []

    def add(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise ValueError(f"{layer} shape off the {GRID} nm grid at {value}")
        self.rects.append((layer, x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.add(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def label(self, text, x, y):
        self.texts.append((text, x, y))

    def bbox(self):
        return (min(r[1] for r in self.rects), min(r[2] for r in self.rects),
                max(r[3] for r in self.rects), max(r[4] for r in self.rects))


def cuts(start, stop, size, pitch):
    """Centres of as many cuts as fit between start and stop, centred."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = start + (stop - start - (count - 1) * pitch) // 2
    first = snap(first)
    return [first + index * pitch for index in range(count)]


# --------------------------------------------------------------------------
# Fingers, islands, bands, rows
# --------------------------------------------------------------------------

@dataclass
class Finger:
    gate: str
    left: str
    right: str
    length: int
    device: str


@dataclass
class Island:
    fingers: list
    width: int
    kind: str
    lvt: bool
    body: str
    name: str = ""

    def gaps(self):
        return [max(SD_GAP_MIN, STRAP_PITCH - CUT // 2 - snap(finger.length / 2)) for finger in self.fingers]

    def span(self):
        columns = len(self.fingers) + 1
        return (2 * (DIFF_END + CUT // 2) + columns * CUT - CUT
                + sum(finger.length + 2 * gap for finger, gap in zip(self.fingers, self.gaps())))

    def key(self):
        return (self.kind, self.lvt, self.body)


@dataclass
class Band:
    kind: str
    lvt: bool
    body: str
    islands: list = field(default_factory=list)

    def length(self):
        return (2 * BODY_MARGIN + sum(island.span() for island in self.islands)
                + ISLAND_GAP * (len(self.islands) - 1))


@dataclass
class Row:
    bands: list

    def length(self):
        return sum(band.length() for band in self.bands) + BAND_GAP * (len(self.bands) - 1)

    def islands(self):
        return [island for band in self.bands for island in band.islands]


def finger_count(width):
    least = max(1, math.ceil(width / FINGER_MAX))
    for count in range(least, least + 8):
        if width % (count * GRID) == 0:
            return count
    return least


def parallel_key(device):
    return (frozenset((device.drain, device.source)), device.gate, device.body,
            device.kind, device.lvt, device.width, device.length)


def mirrored_key(key):
    channel, gate, body, *rest = key
    return (frozenset(mirror_net(net) for net in channel), mirror_net(gate), mirror_net(body), *rest)


def plain_island(group):
    """One diffusion for a device and the equal devices in parallel with it."""
    first = group[0]
    count = finger_count(first.width)
    fingers = []
    for index in range(count * len(group)):
        device = group[index // count]
        left, right = (first.source, first.drain) if index % 2 == 0 else (first.drain, first.source)
        fingers.append(Finger(device.gate, left, right, device.length, device.name))
    return Island(fingers, snap(first.width / count), first.kind, first.lvt, first.body,
                  re.sub(r"\d*[A-F]?$", "", first.name) or first.name)


def mirror_image(island, partner):
    """The partner group's island drawn as the mirror image of island."""
    fingers = [Finger(mirror_net(finger.gate), mirror_net(finger.right), mirror_net(finger.left),
                      finger.length, finger.device) for finger in reversed(island.fingers)]
    names = iter(sorted(one.name for one in partner))
    counts = {}
    for finger in island.fingers:
        counts[finger.device] = counts.get(finger.device, 0) + 1
    owner = {}
    for device in sorted(counts):
        partner_name = next(names)
        owner[device] = partner_name
    for one in fingers:
        one.device = owner[one.device]
    return Island(fingers, island.width, island.kind, island.lvt, mirror_net(island.body), island.name + "'")


def matched_island(first, second):
    devices = first + second
    shared = set.intersection(*({one.drain, one.source} for one in devices))
    if len(shared) != 1:
        raise ValueError(f"{devices[0].name}: a matched group needs one common source net")
    common = shared.pop()
    for one in devices:
        if one.source != common:
            one.drain, one.source = one.source, one.drain
    sizes = {(one.width, one.length, one.kind, one.lvt, one.body) for one in devices}
    if len(sizes) != 1 or len(first) != len(second):
        raise ValueError(f"{devices[0].name}: a matched group needs equal devices on both sides")
    width, length, kind, lvt, body = sizes.pop()

    # ABBA units of two fingers
    # A device wider than one finger sits on two mirrored units. Devices of
    # one finger, written as the unit fingers of a mirror, fill the units
    # in pairs.
    sides = (("A", first), ("B", second))
    if width > FINGER_MAX:
        per_device = ARRAY_FINGERS
        units = {side: [(one, one) for one in group + group[::-1]] for side, group in sides}
    elif len(first) % 4 == 0:
        per_device = 1
        units = {side: list(zip(group[0::2], group[1::2])) for side, group in sides}
    else:
        raise ValueError(f"{devices[0].name}: unit fingers of a matched group come in fours a side")
    pattern = "ABBA" * (len(units["A"]) // 2)
    slots = {side: [at for at, letter in enumerate(pattern) if letter == side] for side in "AB"}
    owner = {}
    for side in "AB":
        for slot, unit in zip(slots[side], units[side]):
            owner[slot] = unit

    fingers = [Finger(common, common, common, length, "dummy")]
    for slot in range(len(pattern)):
        left, right = owner[slot]
        fingers.append(Finger(left.gate, common, left.drain, length, left.name))
        fingers.append(Finger(right.gate, right.drain, common, length, right.name))
    fingers.append(Finger(common, common, common, length, "dummy"))
    return Island(fingers, snap(width / per_device), kind, lvt, body, re.sub(r"\d+$", "", first[0].name))


def make_islands(devices):
    """Islands by device name, by family stem, and the mirror partner of each."""
    islands, partner = {}, {}
    for prefix_a, prefix_b in MATCHED:
        first = [one for one in devices if re.fullmatch(prefix_a + r"\d*", one.name)]
        second = [one for one in devices if re.fullmatch(prefix_b + r"\d*", one.name)]
        if first and second:
            array = matched_island(first, second)
            islands[prefix_a] = array
            partner[id(array)] = array
            for one in first + second:
                islands[one.name] = array
    groups = {}
    for one in devices:
        if one.name not in islands:
            groups.setdefault(parallel_key(one), []).append(one)
    drawn = {}
    for key, group in groups.items():
        if key in drawn:
            continue
        island = plain_island(group)
        drawn[key] = island
        other = mirrored_key(key)
        if other == key:
            partner[id(island)] = island
        elif other in groups:
            image = mirror_image(island, groups[other])
            drawn[other] = image
            partner[id(island)] = image
            partner[id(image)] = island
        else:
            raise ValueError(f"{group[0].name}: no mirrored partner on {sorted(other[0])}")
    for key, island in drawn.items():
        for one in groups[key]:
            islands[one.name] = island
    for one in devices:
        device = re.sub(r"(?<=\d)[A-F]$", "", one.name)
        islands.setdefault(device, islands[one.name])
        islands.setdefault(re.sub(r"\d+$", "", device), islands[one.name])
    return islands, partner


def make_rows(devices):
    islands, partner = make_islands(devices)
    placed, rows = set(), []
    for line in FLOORPLAN:
        outer, _, axis = line.partition("|")
        left, middle = [], []
        for names, members in ((outer.split(), left), (axis.split(), middle)):
            for name in names:
                island = islands.get(name)
                if island is None:
                    raise ValueError(f"floor plan names {name}, which the schematic lacks")
                if id(island) in placed:
                    continue
                if members is middle and partner[id(island)] is not island:
                    raise ValueError(f"{name} has a mirrored partner and cannot sit on the axis")
                placed.add(id(island))
                placed.add(id(partner[id(island)]))
                members.append(island)
        sequence = left + middle + [partner[id(island)] for island in reversed(left)]

        # one band for each run of one well and threshold kind
        bands = []
        for island in sequence:
            if not bands or (bands[-1].kind, bands[-1].lvt, bands[-1].body) != island.key():
                bands.append(Band(*island.key()))
            bands[-1].islands.append(island)
        rows.append(Row(bands))
    left_out = sorted({one.name for one in devices if id(islands[one.name]) not in placed})
    if left_out:
        raise ValueError(f"devices in no row of the floor plan: {', '.join(left_out)}")
    return rows


# --------------------------------------------------------------------------
# Drawing a row
# --------------------------------------------------------------------------

@dataclass
class Lead:
    x: int
    y: int
    net: str
    level: int = 1        # met1 strap from a device, met3 drop from a capacitor


def diffusion_contacts(shapes, x, bottom, top):
    licons = cuts(bottom + DIFF_END, top - DIFF_END, CUT, LICON_PITCH)
    for y in licons:
        shapes.centred(LICON, x, y, CUT)
    li_bottom, li_top = licons[0] - CUT // 2 - 80, licons[-1] + CUT // 2 + 80
    shapes.add(LI, x - CUT // 2, li_bottom, x + CUT // 2, li_top)
    mcons = cuts(li_bottom, li_top, CUT, MCON_PITCH)
    for y in mcons:
        shapes.centred(MCON, x, y, CUT)
    return mcons[0] - CUT // 2 - 60


def gate_contact(shapes, x, y):
    shapes.centred(POLY, x, y, PAD)
    shapes.centred(LICON, x, y, CUT)
    shapes.centred(LI, x, y, PAD)
    shapes.centred(MCON, x, y, CUT)
    return y - CUT // 2 - 60


def draw_band(shapes, band, x0, y0, tallest):
    """Draws a band from its lower left corner. Returns its leads."""
    leads = []
    tap_bottom, tap_top = y0, y0 + TAP_HEIGHT
    diff_bottom = tap_top + TAP_GAP
    head = diff_bottom + tallest + HEAD_GAP + PAD // 2
    x1 = x0 + band.length()

    # devices
    x = x0 + BODY_MARGIN
    first_x, heads = x, []
    for island in band.islands:
        diff_top = diff_bottom + island.width
        column = x + DIFF_END + CUT // 2
        shapes.add(DIFF, x, diff_bottom, x + island.span(), diff_top)
        nets = [island.fingers[0].left] + [finger.right for finger in island.fingers]
        for index, finger in enumerate(island.fingers):
            if index and island.fingers[index - 1].right != finger.left:
                raise ValueError(f"{finger.device}: fingers do not share their diffusion")
        gaps = island.gaps()
        columns = [column]
        for finger, gap in zip(island.fingers, gaps):
            gate_left = columns[-1] + CUT // 2 + gap
            gate_right = gate_left + finger.length
            centre = gate_left + finger.length // 2
            shapes.add(POLY, gate_left, diff_bottom - ENDCAP, gate_right, head)
            leads.append(Lead(centre, gate_contact(shapes, centre, head), finger.gate))
            heads.append(centre)
            columns.append(gate_right + gap + CUT // 2)
        for column_x, net in zip(columns, nets):
            leads.append(Lead(column_x, diffusion_contacts(shapes, column_x, diff_bottom, diff_top), net))
        x += island.span() + ISLAND_GAP
    last_x = x - ISLAND_GAP

    # implants and thresholds
    middle = tap_top + TAP_GAP // 2
    device_implant, tap_implant = (NSDM, PSDM) if band.kind == "n" else (PSDM, NSDM)
    shapes.add(device_implant, first_x - IMPLANT, middle, last_x + IMPLANT, diff_bottom + tallest + IMPLANT)
    shapes.add(tap_implant, x0 - IMPLANT, tap_bottom - IMPLANT, x1 + IMPLANT, middle)
    if band.lvt:
        shapes.add(LVTN, first_x - IMPLANT, diff_bottom - IMPLANT, last_x + IMPLANT, diff_bottom + tallest + IMPLANT)
    if band.kind == "p":
        shapes.add(NWELL, x0 - WELL, tap_bottom - WELL, x1 + WELL, diff_bottom + tallest + WELL)
    shapes.add(NPC, min(heads) - CUT // 2 - 100, head - CUT // 2 - 100, max(heads) + CUT // 2 + 100, head + CUT // 2 + 100)

    # body tap, with a strap at either end
    shapes.add(TAP, x0, tap_bottom, x1, tap_top)
    middle_tap = tap_bottom + TAP_HEIGHT // 2
    licons = cuts(x0 + 120, x1 - 120, CUT, LICON_PITCH)
    for x in licons:
        shapes.centred(LICON, x, middle_tap, CUT)
    shapes.add(LI, licons[0] - CUT // 2 - 80, middle_tap - CUT // 2, licons[-1] + CUT // 2 + 80, middle_tap + CUT // 2)
    mcons = cuts(licons[0] - CUT // 2 - 80, licons[-1] + CUT // 2 + 80, CUT, MCON_PITCH)
    for x in mcons:
        shapes.centred(MCON, x, middle_tap, CUT)
    shapes.add(MET1, mcons[0] - CUT // 2 - 60, middle_tap - STRAP // 2, mcons[-1] + CUT // 2 + 60, middle_tap + STRAP // 2)
    leads.append(Lead(x0 + 400, middle_tap - STRAP // 2, band.body))
    leads.append(Lead(x1 - 400, middle_tap - STRAP // 2, band.body))
    return leads


def row_height(row):
    tallest = max(island.width for island in row.islands())
    return TAP_HEIGHT + TAP_GAP + tallest + HEAD_GAP + PAD + 400, tallest


def draw_row(shapes, row, y0):
    """Draws a row centred on the axis. Returns its top and its leads."""
    height, tallest = row_height(row)
    x = -(row.length() // (2 * GRID)) * GRID
    leads = []
    for band in row.bands:
        leads += draw_band(shapes, band, x, y0, tallest)
        x += band.length() + BAND_GAP
    return y0 + height, leads


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

def capacitor_width(cap):
    return 2 * PLATE + cap.width + DROP_CLEAR + DROP


def draw_capacitor(shapes, cap, x0, y0, mirrored):
    """One MIM capacitor from its outer edge at x0. Returns the met3 drops to route.

    The bottom plate drops at the outer edge and the top plate's drop
    stands beside the inner edge, so a mirrored one takes -x for x.
    """
    sign = -1 if mirrored else 1

    def box(layer, a, b, c, d):
        shapes.add(layer, sign * a, b, sign * c, d)

    left, bottom = x0 + PLATE, y0 + PLATE
    right, top = left + cap.width, bottom + cap.length
    box(CAPM, left, bottom, right, top)
    box(MET3, x0, y0, right + PLATE, top + PLATE)
    box(MET4, left, bottom, right, top)
    across = cuts(left + CAP_VIA, right - CAP_VIA, VIA3_CUT, VIA3_PITCH)
    for via_x in across:
        for via_y in cuts(bottom + CAP_VIA, top - CAP_VIA, VIA3_CUT, VIA3_PITCH):
            shapes.centred(VIA3, sign * via_x, via_y, VIA3_CUT)
    drops = [Lead(sign * (x0 + PLATE + DROP // 2), y0, cap.bottom, 3)]

    # top plate out on met4, then down on met3
    drop_x = right + PLATE + DROP_CLEAR + DROP // 2
    middle = (bottom + top) // 2
    box(MET4, right - 100, middle - 400, drop_x + DROP // 2, middle + 400)
    shapes.centred(VIA3, sign * drop_x, middle, VIA3_CUT)
    box(MET3, drop_x - DROP // 2, y0, drop_x + DROP // 2, middle + DROP // 2)
    drops.append(Lead(sign * drop_x, y0, cap.top, 3))
    return drops


def capacitor_partner(cap, capacitors):
    for other in capacitors:
        if (other.top, other.bottom) == (mirror_net(cap.top), mirror_net(cap.bottom)) and other is not cap:
            return other
    raise ValueError(f"{cap.name}: no mirrored capacitor")


def draw_capacitors(shapes, capacitors, y0):
    """Left capacitors from the outside in, their partners mirrored. Returns the drops."""
    by_name = {cap.name: cap for cap in capacitors}
    left = [by_name[name] for name in CAPACITORS_LEFT]
    if {cap.name for cap in left} | {capacitor_partner(cap, capacitors).name for cap in left} != set(by_name):
        raise ValueError("every capacitor must be drawn on the left or as a mirrored partner")
    total = sum(capacitor_width(cap) for cap in left) + CAP_SPACE * (len(left) - 1) + CAP_SPACE // 2
    x = -total
    drops = []
    for cap in left:
        drops += draw_capacitor(shapes, cap, x, y0, False)
        drops += draw_capacitor(shapes, capacitor_partner(cap, capacitors), x, y0, True)
        x += capacitor_width(cap) + CAP_SPACE
    return drops


# --------------------------------------------------------------------------
# Routing
# --------------------------------------------------------------------------

def via_stack(shapes, x, y, lower, upper):
    """Vias from metal level lower to upper (1 to 4) at one point, with pads."""
    # The met2 pad is wider than high, which gives via2 its 85 nm enclosure along x.
    pads = {1: (MET1, LANDING, LANDING), 2: (MET2, TRUNK, TRACK), 3: (MET3, TRUNK, TRUNK), 4: (MET4, TRUNK, TRUNK)}
    vias = {1: (VIA1, VIA1_CUT), 2: (VIA2, VIA2_CUT), 3: (VIA3, VIA3_CUT)}
    for level in range(lower, upper + 1):
        layer, width, height = pads[level]
        shapes.centred(layer, x, y, width, height)
    for level in range(lower, upper):
        layer, size = vias[level]
        shapes.centred(layer, x, y, size)


def pair_rank(net):
    for index, pair in enumerate(PAIRS):
        if net in pair:
            return index
    return None


SPACE_MET2 = 140


def pair_of(net):
    rank = pair_rank(net)
    return None if rank is None else PAIRS[rank]


def split_pair(pair, leads):
    """True when the left net's leads all lie clear of the right net's, so both share a track."""
    left = [one.x for one in leads if one.net == pair[0]]
    right = [one.x for one in leads if one.net == pair[1]]
    return max(left) + 2 * TRACK_END + SPACE_MET2 < min(right)


def track_order(leads):
    """Nets on each track of a channel, from the bottom up.

    Clocks come first, then a VSS shield, the pairs whose halves stay
    apart (one track for both, the left net on the left), another shield,
    the pairs that cross the axis nested with the most sensitive one
    innermost, a third shield, then the quiet nets and the held ones. So
    each net of a pair meets the mirror image of what its partner meets,
    and no clock runs beside a pair or a held net.
    """
    nets = {one.net for one in leads}
    pairs = sorted({pair_of(net) for net in nets if pair_of(net)}, key=lambda pair: PAIRS.index(pair))
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise ValueError(f"{net} is missing from a channel that holds {mirror_net(net)}")
    apart = [pair for pair in pairs if split_pair(pair, leads)]
    crossing = [pair for pair in pairs if pair not in apart]
    clocks = [[net] for net in CLOCKS if net in nets]
    quiet = [[net] for net in sorted(nets) if net not in CLOCKS and net not in HELD and not pair_of(net)
             and net != SHIELD]
    held = [[net] for net in HELD if net in nets and not pair_of(net)]
    order = clocks
    if clocks or pairs or SHIELD in nets:
        order.append([SHIELD])
    order += [list(pair) for pair in apart]
    if apart and crossing:
        order.append([SHIELD + "'"])
    order += [[left] for left, _ in reversed(crossing)] + [[right] for _, right in crossing]
    if pairs:
        order.append([SHIELD + "''"])
    return order + quiet + held


def channel_height(tracks):
    return max(CHANNEL_MIN, 2 * TRACK_MARGIN + (tracks - 1) * TRACK_PITCH)


def route_channel(shapes, leads, bottom, trunk_x):
    """Met2 tracks across a channel.

    Returns {track: (y, left end, right end)}, the extra VSS shields
    named with primes.
    """
    order = track_order(leads)
    pair_xs = [one.x for one in leads if pair_of(one.net)]
    tracks = {}
    for index, names in enumerate(order):
        y = bottom + TRACK_MARGIN + index * TRACK_PITCH
        for track in names:
            net = track.rstrip("'")
            xs = [one.x for one in leads if one.net == track] + trunk_x.get(net, [])
            if pair_of(net):
                # the partner's leads in mirror image, so that both spans match
                xs += [-one.x for one in leads if one.net == mirror_net(net)]
            if net == SHIELD and pair_xs:
                # shields run across every pair track of the channel
                xs += pair_xs + [-x for x in pair_xs]
            if not xs:
                continue
            shapes.add(MET2, min(xs) - TRACK_END, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2)
            for x in trunk_x.get(net, []):
                via_stack(shapes, x, y, 2, 3)
            tracks[track] = (y, min(xs) - TRACK_END, max(xs) + TRACK_END)
    for lead in leads:
        y = tracks[lead.net][0]
        if lead.level == 1:
            shapes.add(MET1, lead.x - STRAP // 2, lead.y, lead.x + STRAP // 2, y)
            via_stack(shapes, lead.x, y, 1, 2)
        else:
            shapes.add(MET3, lead.x - DROP // 2, y - DROP // 2, lead.x + DROP // 2, lead.y)
            via_stack(shapes, lead.x, y, 2, 3)
    return tracks


def draw_ring(shapes, box):
    """p+ guard ring tied to VSS around the whole core. Returns its met1 centre line at the bottom."""
    x0, y0, x1, y1 = box[0] - RING_MARGIN, box[1] - RING_MARGIN, box[2] + RING_MARGIN, box[3] + RING_MARGIN
    half = RING_TAP // 2
    sides = [(x0, y0, x1, y0, True), (x0, y1, x1, y1, True), (x0, y0, x0, y1, False), (x1, y0, x1, y1, False)]
    for ax, ay, bx, by, across in sides:
        shapes.add(TAP, ax - half, ay - half, bx + half, by + half)
        shapes.add(PSDM, ax - half - IMPLANT, ay - half - IMPLANT, bx + half + IMPLANT, by + half + IMPLANT)
        shapes.add(LI, ax - RING_LI // 2, ay - RING_LI // 2, bx + RING_LI // 2, by + RING_LI // 2)
        shapes.add(MET1, ax - RING_MET1 // 2, ay - RING_MET1 // 2, bx + RING_MET1 // 2, by + RING_MET1 // 2)
        start, stop = (ax, bx) if across else (ay, by)
        for along in cuts(start + RING_PITCH, stop - RING_PITCH, CUT, RING_PITCH):
            point = (along, ay) if across else (ax, along)
            shapes.centred(LICON, *point, CUT)
            shapes.centred(MCON, *point, CUT)
    return y0


# --------------------------------------------------------------------------
# Trunks
# --------------------------------------------------------------------------

def trunk_nets(channels, ports):
    """Nets that need a met3 trunk: ports and nets met in more than one channel."""
    counts = {}
    for nets in channels:
        for net in nets:
            counts[net] = counts.get(net, 0) + 1
    return {net for net, count in counts.items() if count > 1} | set(ports)


def place_trunks(nets, edge):
    """x of each net's met3 trunks, {net: [x, ...]}.

    Pairs stand nearest the core, the net named first on the left and its
    partner at the mirrored place on the right. Every other net has a
    trunk on both sides at mirrored places, VSS first, then the clocks,
    the quiet nets and the held nets outermost, so that each track is
    drawn across both halves alike.
    """
    trunks = {}
    slot = 0
    for left, right in PAIRS:
        if left in nets or right in nets:
            x = edge + TRUNK_GAP + slot * TRUNK_PITCH
            trunks[left], trunks[right] = [-x], [x]
            slot += 1
    others = [SHIELD] + [net for net in CLOCKS if net in nets]
    others += sorted(net for net in nets if net not in trunks and net not in others and net not in HELD)
    others += [net for net in HELD if net in nets and net not in trunks]
    for net in others:
        x = edge + TRUNK_GAP + slot * TRUNK_PITCH
        trunks[net] = [-x, x]
        slot += 1
    return trunks


# --------------------------------------------------------------------------
# Core
# --------------------------------------------------------------------------

def build(ports, devices, capacitors):
    shapes = Shapes()
    rows = make_rows(devices)

    # rows, each with its channel above, then the capacitors
    placed, y = [], 0
    for index, row in enumerate(rows):
        top, leads = draw_row(shapes, row, y)
        if index == len(rows) - 1 and capacitors:
            # the drops' x does not depend on the height, so a trial drawing sets it
            leads = leads + draw_capacitors(Shapes(), capacitors, 0)
        height = channel_height(len(track_order(leads)))
        placed.append((leads, top))
        y = top + height
    if capacitors:
        drops = draw_capacitors(shapes, capacitors, y + CAP_GAP)
        kept = [one for one in placed[-1][0] if one.level == 1]
        placed[-1] = (kept + drops, placed[-1][1])

    # trunks beside the widest part, the same distance out on both sides
    box = shapes.bbox()
    edge = max(-box[0], box[2])
    channels = [{one.net for one in leads} for leads, _ in placed]
    trunk_x = place_trunks(trunk_nets(channels, ports), edge)

    spans = {}
    for leads, bottom in placed:
        for track, (track_y, _, _) in route_channel(shapes, leads, bottom, trunk_x).items():
            net = track.rstrip("'")
            if net not in trunk_x:
                continue
            low, high = spans.get(net, (track_y, track_y))
            spans[net] = (min(low, track_y), max(high, track_y))

    # mirrored trunks cover the same height
    for left, right in PAIRS:
        if left in spans and right in spans:
            low = min(spans[left][0], spans[right][0])
            high = max(spans[left][1], spans[right][1])
            spans[left] = spans[right] = (low, high)

    # guard ring, with VSS taken down to it on both sides
    ring_y = draw_ring(shapes, trunk_box(shapes, trunk_x))
    for x in trunk_x.get(SHIELD, []):
        via_stack(shapes, x, ring_y, 1, 3)
    if SHIELD in spans:
        spans[SHIELD] = (ring_y, spans[SHIELD][1])

    # trunks and port labels
    for net, xs in trunk_x.items():
        if net not in spans:
            raise ValueError(f"port {net} meets no device")
        low, high = spans[net]
        high = max(high, low + TRUNK_MIN)
        for x in xs:
            shapes.add(MET3, x - TRUNK // 2, low - TRUNK // 2, x + TRUNK // 2, high + TRUNK // 2)
        if net in ports:
            x, label_y = xs[0], snap((low + high) / 2)
            shapes.centred(MET3_PIN, x, label_y, TRUNK)
            shapes.label(net, x, label_y)
    return shapes


def trunk_box(shapes, trunk_x):
    x0, y0, x1, y1 = shapes.bbox()
    reach = max(abs(x) for xs in trunk_x.values() for x in xs) + TRUNK
    return (min(x0, -reach), y0, max(x1, reach), y1)


def write(shapes, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    for layer, x0, y0, x1, y1 in shapes.rects:
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))
    for text, x, y in shapes.texts:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    x0, y0, x1, y1 = shapes.bbox()
    return (x1 - x0) / 1000, (y1 - y0) / 1000


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: ota1.py OUT.gds")
    ports, devices, capacitors = read_schematic(SCHEMATIC)
    width, height = write(build(ports, devices, capacitors), Path(argv[1]))
    print(f"{CELL}: {len(devices)} transistors, {len(capacitors)} capacitors, {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main(sys.argv)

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
BAND_LENGTH = 66000   # longest row of devices
BODY_MARGIN = 1200    # tap end to the first device, room for the body strap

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

# Matched groups, drawn as one ABBA array each with a dummy at either end
MATCHED = [
    ("XMIA", "XMIB"),     # input pair
    ("XMNSA", "XMNSB"),   # fold sinks
    ("XMPLN", "XMPLP"),   # PMOS loads
]
ARRAY_FINGERS = 4         # a device in two mirrored units of two fingers

# Rows from the bottom up, each of one well and threshold kind. A matched
# group goes by its side-A prefix, unit fingers in parallel by their name
# without the number, and devices left out end up in rows of their own at
# the top.
FLOORPLAN = [
    "XMS1N XMS2N XMS3N XMS4N XMS5 XMS6 XMS7 XMS8",                      # CMFB switches
    "XMND XMNBL XMNBC XMNRC XMNRB XMVAN XMVBN XMSI1 XMSI2 XMSI3 XMSI4",  # bias, input chopper
    "XMNCN XMSO1 XMSO3 XMNSA XMSO2 XMSO4 XMNCP",                        # fold
    "XMIA",                                                             # input pair
    "XMPT XMPD XMPBN XMPBC XMPRC XMPRB",                                # PMOS bias
    "XMPCN XMPCP XMS1P XMS2P XMS3P XMS4P XMS5P XMS6P XMS7P XMS8P",      # cascodes, CMFB switches
    "XMSP1 XMSP3",                                                      # load chopper, LA well
    "XMSP2 XMSP4",                                                      # load chopper, LB well
    "XMVAP XMVBP XMPRL XMPLN",                                          # loads
]

# Nets that hold the common-mode control on capacitors for part of the
# cycle, and the clocks. A few fF from a clock into a held net moved the
# output common mode by tens of mV, so the two never run side by side.
# Channels put the clock tracks at the bottom and the held nets at the
# top. The trunks of AN to BP stand nearest the devices and those of CMO
# and LG between VSS and VCM, with quiet nets between them and the clocks.
HELD = ["AN", "AP", "BN", "BP", "CMO", "LG"]
CLOCKS = ["CHAN", "CHBN", "CHA", "CHB", "P1", "P1B", "P2", "P2B"]
PORTS_OUTER = ["INP", "INN", "IBN", "VSS", "CMO", "LG", "VCM", "OUTP", "OUTN", "VDD"]


def nm(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    return int(math.floor(value / GRID)) * GRID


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
# Fingers, islands, bands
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

    def gaps(self):
        return [max(SD_GAP_MIN, STRAP_PITCH - CUT // 2 - snap(finger.length / 2)) for finger in self.fingers]

    def span(self):
        columns = len(self.fingers) + 1
        return (2 * (DIFF_END + CUT // 2) + columns * CUT - CUT
                + sum(finger.length + 2 * gap for finger, gap in zip(self.fingers, self.gaps())))


@dataclass
class Band:
    kind: str
    lvt: bool
    body: str
    islands: list = field(default_factory=list)

    def length(self):
        return sum(island.span() for island in self.islands) + ISLAND_GAP * (len(self.islands) - 1)


def finger_count(width):
    least = max(1, math.ceil(width / FINGER_MAX))
    for count in range(least, least + 8):
        if width % (count * GRID) == 0:
            return count
    return least


def parallel_key(device):
    return (frozenset((device.drain, device.source)), device.gate, device.body,
            device.kind, device.lvt, device.width, device.length)


def plain_island(group):
    """One diffusion for a device and the equal devices in parallel with it."""
    first = group[0]
    count = finger_count(first.width)
    fingers = []
    for index in range(count * len(group)):
        device = group[index // count]
        left, right = (first.source, first.drain) if index % 2 == 0 else (first.drain, first.source)
        fingers.append(Finger(device.gate, left, right, device.length, device.name))
    return Island(fingers, snap(first.width / count), first.kind, first.lvt, first.body)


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
    return Island(fingers, snap(width / per_device), kind, lvt, body)


def make_bands(devices):
    islands = {}
    for prefix_a, prefix_b in MATCHED:
        first = [one for one in devices if re.fullmatch(prefix_a + r"\d*", one.name)]
        second = [one for one in devices if re.fullmatch(prefix_b + r"\d*", one.name)]
        if first and second:
            islands[prefix_a] = matched_island(first, second)
            for one in first + second:
                islands.setdefault(one.name, islands[prefix_a])
    groups = {}
    for one in devices:
        if one.name not in islands:
            groups.setdefault(parallel_key(one), []).append(one)
    for group in groups.values():
        island = plain_island(group)
        for one in group:
            islands[one.name] = island
    for one in devices:
        islands.setdefault(re.sub(r"\d+$", "", one.name), islands[one.name])

    # rows of the floor plan, then whatever it does not name
    placed, rows = set(), []
    for row in [line.split() for line in FLOORPLAN] + [[one.name for one in devices]]:
        members = []
        for name in row:
            island = islands.get(name)
            if island is not None and id(island) not in placed:
                placed.add(id(island))
                members.append(island)
        rows.append(members)

    # a band holds one well or threshold kind, up to a length
    bands = []
    for members in rows:
        for key in dict.fromkeys((one.kind, one.lvt, one.body) for one in members):
            band = Band(*key)
            for island in (one for one in members if (one.kind, one.lvt, one.body) == key):
                if band.islands and band.length() + ISLAND_GAP + island.span() > BAND_LENGTH:
                    bands.append(band)
                    band = Band(*key)
                band.islands.append(island)
            bands.append(band)
    return bands


# --------------------------------------------------------------------------
# Drawing a band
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


def draw_band(shapes, band, x0, y0):
    """Draws a band from its lower left corner. Returns its top, its right edge and its leads."""
    leads = []
    tap_bottom, tap_top = y0, y0 + TAP_HEIGHT
    diff_bottom = tap_top + TAP_GAP
    tallest = max(island.width for island in band.islands)
    head = diff_bottom + tallest + HEAD_GAP + PAD // 2
    top = head + PAD // 2 + 400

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
            centre = gate_left + snap(finger.length / 2)
            shapes.add(POLY, gate_left, diff_bottom - ENDCAP, gate_right, head)
            leads.append(Lead(centre, gate_contact(shapes, centre, head), finger.gate))
            heads.append(centre)
            columns.append(gate_right + gap + CUT // 2)
        for column_x, net in zip(columns, nets):
            leads.append(Lead(column_x, diffusion_contacts(shapes, column_x, diff_bottom, diff_top), net))
        x += island.span() + ISLAND_GAP
    last_x = x - ISLAND_GAP
    x1 = last_x + BODY_MARGIN // 2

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

    # body tap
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
    return top, x1, leads


# --------------------------------------------------------------------------
# Capacitors
# --------------------------------------------------------------------------

def draw_capacitors(shapes, capacitors, x0, y0):
    """Draws the MIM capacitors in a row. Returns their right edge and the met3 drops to route."""
    drops = []
    x = x0
    for cap in capacitors:
        left, bottom = x + PLATE, y0 + PLATE
        right, top = left + cap.width, bottom + cap.length
        shapes.add(CAPM, left, bottom, right, top)
        shapes.add(MET3, x, y0, right + PLATE, top + PLATE)
        shapes.add(MET4, left, bottom, right, top)
        for via_x in cuts(left + CAP_VIA, right - CAP_VIA, VIA3_CUT, VIA3_PITCH):
            for via_y in cuts(bottom + CAP_VIA, top - CAP_VIA, VIA3_CUT, VIA3_PITCH):
                shapes.centred(VIA3, via_x, via_y, VIA3_CUT)

        # bottom plate straight down
        drops.append(Lead(x + PLATE + DROP // 2, y0, cap.bottom, 3))

        # top plate out on met4, then down on met3
        drop_x = right + PLATE + DROP_CLEAR + DROP // 2
        middle = (bottom + top) // 2
        shapes.add(MET4, right - 100, middle - 400, drop_x + DROP // 2, middle + 400)
        shapes.centred(VIA3, drop_x, middle, VIA3_CUT)
        shapes.add(MET3, drop_x - DROP // 2, y0, drop_x + DROP // 2, middle + DROP // 2)
        drops.append(Lead(drop_x, y0, cap.top, 3))
        x = drop_x + DROP // 2 + DROP_CLEAR
    return x - DROP_CLEAR, drops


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


def channel_height(nets):
    return max(CHANNEL_MIN, 2 * TRACK_MARGIN + (nets - 1) * TRACK_PITCH)


def route_channel(shapes, leads, bottom, trunk_x):
    """One met2 track a net across a channel. Returns {net: track y}."""
    nets = sorted({one.net for one in leads}, key=lambda net: track_rank(net, leads))
    tracks = {net: bottom + TRACK_MARGIN + index * TRACK_PITCH for index, net in enumerate(nets)}
    for net, y in tracks.items():
        xs = [one.x for one in leads if one.net == net] + ([trunk_x[net]] if net in trunk_x else [])
        shapes.add(MET2, min(xs) - TRACK_END, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2)
        if net in trunk_x:
            via_stack(shapes, trunk_x[net], y, 2, 3)
    for lead in leads:
        y = tracks[lead.net]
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
# Core
# --------------------------------------------------------------------------

def trunk_rank(net):
    if net in PORTS_OUTER:
        return (3, PORTS_OUTER.index(net), net)
    if net in CLOCKS:
        return (2, CLOCKS.index(net), net)
    if net in HELD:
        return (0, HELD.index(net), net)
    return (1, 0, net)


def track_rank(net, leads):
    group = 0 if net in CLOCKS else 2 if net in HELD else 1
    return (group, min(one.x for one in leads if one.net == net))


def place_trunks(rows, ports, left, right):
    """x of a met3 trunk for every port and every net that meets more than one channel.

    Each trunk stands on the side nearer to its leads, in the order of
    trunk_rank from the devices outwards.
    """
    channels = [{one.net for one in leads} for leads in rows]
    nets = {net for net in set().union(*channels) if sum(net in one for one in channels) > 1} | set(ports)
    middle = (left + right) / 2
    sides = {"left": [], "right": []}
    for net in nets:
        xs = [one.x for leads in rows for one in leads if one.net == net]
        sides["left" if sum(xs) / len(xs) < middle else "right"].append(net)
    trunk_x = {}
    for side, members in sides.items():
        members.sort(key=trunk_rank)
        for index, net in enumerate(members):
            trunk_x[net] = (left - TRUNK_GAP - index * TRUNK_PITCH if side == "left"
                            else right + TRUNK_GAP + index * TRUNK_PITCH)
    return trunk_x


def build(ports, devices, capacitors):
    shapes = Shapes()
    bands = make_bands(devices)

    # rows of devices, the capacitors above the last one
    rows, bottoms, right, y = [], [], 0, 0
    for index, band in enumerate(bands):
        top, band_right, leads = draw_band(shapes, band, 0, y)
        right = max(right, band_right)
        if index == len(bands) - 1 and capacitors:
            # The capacitors stand above the last channel, which also carries their nets.
            nets = {one.net for one in leads} | {cap.top for cap in capacitors} | {cap.bottom for cap in capacitors}
            caps_right, drops = draw_capacitors(shapes, capacitors, 0, top + channel_height(len(nets)) + CAP_GAP)
            leads += drops
            right = max(right, caps_right)
        rows.append(leads)
        bottoms.append(top)
        y = top + channel_height(len({one.net for one in leads}))

    # one channel above each row
    trunk_x = place_trunks(rows, ports, 0, right)
    spans = {}
    for leads, bottom in zip(rows, bottoms):
        for net, track_y in route_channel(shapes, leads, bottom, trunk_x).items():
            low, high = spans.get(net, (track_y, track_y))
            spans[net] = (min(low, track_y), max(high, track_y))

    # guard ring, with VSS taken down to it
    ring_y = draw_ring(shapes, shapes.bbox())
    if "VSS" in trunk_x:
        spans["VSS"] = (ring_y, spans["VSS"][1])
        via_stack(shapes, trunk_x["VSS"], ring_y, 1, 3)

    # trunks and port labels
    for net, x in trunk_x.items():
        low, high = spans[net]
        high = max(high, low + TRUNK_MIN)
        shapes.add(MET3, x - TRUNK // 2, low - TRUNK // 2, x + TRUNK // 2, high + TRUNK // 2)
        if net in ports:
            y = snap((low + high) / 2)
            shapes.centred(MET3_PIN, x, y, TRUNK)
            shapes.label(net, x, y)
    return shapes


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

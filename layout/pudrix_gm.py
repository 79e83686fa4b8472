import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import gdstk

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT))
from pudrix.netlist import logical_lines  # noqa: E402

NETLIST = ROOT / "circuits" / "pudrix_gm.spice"
OUTPUT = ROOT / "build" / "layout" / "pudrix_gm.gds"
DEVICES = OUTPUT.with_name("pudrix_gm_devices.gds")

ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
METAL3_TEXT = (30, 25)

PORTS = "INP INN OUTP OUTN SENSEP SENSEN VD VB VCM BIAS1 BIAS2 VDD VSS".split()
PAIRS = [("INP", "INN"), ("OUTP", "OUTN"), ("SENSEP", "SENSEN"), ("C1", "C2"), ("K1", "K2"), ("E1", "E2"),
         ("DSENSE", "PG"), ("SC9", "SC10")]
MIRROR = dict(PAIRS + [(right, left) for left, right in PAIRS])

WIRE = 0.32
VIA = 0.19
LANE = 0.75
MARGIN = 0.9
GAP = 1.0
SPACE = 0.24
GRID = 0.005
SENSE_SEGMENTS = 8
TAP_LENGTH = 10.0


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_devices(path):
    devices = {}
    for line in logical_lines(path.read_text()):
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        params = {key: value(number) for key, number in (word.split("=") for word in words if "=" in word)}
        plain = [word for word in words[1:] if "=" not in word]
        devices[words[0][1:].upper()] = Device(words[0][1:].upper(), [node.upper() for node in plain[:-1]], plain[-1], params)
    return devices


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1):
    return (layer, snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def square(layer, x, y, side):
    x, y = snap(x), snap(y)
    return box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


@dataclass
class Pin:
    net: str
    x: float
    y: float
    layer: tuple
    up: bool
    link: bool = False


@dataclass
class Part:
    name: str
    bbox: tuple
    shapes: list = field(default_factory=list)
    refs: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    nets: list = field(default_factory=list)

    def moved(self, dx, mirror=False):
        sign = -1 if mirror else 1
        dx = snap(dx)
        x0, y0, x1, y1 = self.bbox
        return Part(
            self.name,
            (min(sign * x0, sign * x1) + dx, y0, max(sign * x0, sign * x1) + dx, y1),
            [(layer, min(sign * a, sign * c) + dx, b, max(sign * a, sign * c) + dx, d) for layer, a, b, c, d in self.shapes],
            [(cell, sign * x + dx, y, flip != mirror) for cell, x, y, flip in self.refs],
            [replace(pin, x=sign * pin.x + dx) for pin in self.pins],
            [(net, layer, min(sign * a, sign * c) + dx, b, max(sign * a, sign * c) + dx, d) for net, layer, a, b, c, d in self.nets],
        )


class Kit:
    """The kit's PCells, drawn by KLayout when a size is first asked for."""

    def __init__(self):
        python = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        import klayout.db

        # the kit's PCells import pya, which is KLayout's own module outside the application
        sys.modules["pya"] = klayout.db
        import sg13g2_pycell_lib  # noqa: F401

        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def cell(self, pcell, **params):
        name = "_".join([pcell] + [f"{v * 1e6:g}" if isinstance(v, float) else str(v) for v in params.values()])
        name = name.replace(".", "p")
        if name not in self.cells:
            cell = self.layout.create_cell(pcell, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {pcell}")
            self.cells[name] = self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
            self.cells[name].name = name
        return name

    def device(self, device, w=None, l=None, units=1):
        """The PCell of a device, or of one of its units where it is drawn as equal parts in parallel."""
        p = device.params
        w, l = w or p.get("w"), l or p.get("l")
        if device.model == "npn13G2":
            return self.cell("npn13G2", Nx=int(p["Nx"]))
        if device.model == "cap_cmim":
            return self.cell("cmim", w=w, l=l)
        if device.model in ("rppd", "rhigh"):
            return self.cell(device.model, w=w / units, l=l)
        return self.cell("nmosHV" if device.model == "sg13_hv_nmos" else "pmosHV", w=w / units, l=l, ng=int(p["ng"]) // units)

    def rects(self, name, layer):
        found = []
        shapes = self.cells[name].begin_shapes_rec(self.layout.layer(*layer))
        while not shapes.at_end():
            r = shapes.shape().dbbox().transformed(shapes.dtrans())
            found.append((round(r.left, 3), round(r.bottom, 3), round(r.right, 3), round(r.top, 3)))
            shapes.next()
        return sorted(found)

    def bbox(self, name):
        r = self.cells[name].dbbox()
        return (r.left, r.bottom, r.right, r.top)


def via1_pin(part, net, x, y, up, link=False):
    x, y = snap(x), snap(y)
    part.shapes += [square(VIA1, x, y, VIA), square(METAL1, x, y, VIA + 0.1)]
    part.pins.append(Pin(net, x, y, METAL2, up, link))


def npn(kit, key, name, collector, base, emitter):
    part = Part(name, kit.bbox(key), refs=[(key, 0.0, 0.0, False)])
    pins = kit.rects(key, (8, 2))
    bar = kit.rects(key, (10, 0))[0]
    top, bottom = max(pins, key=lambda r: r[1]), min(pins, key=lambda r: r[1])
    centre = (bar[0] + bar[2]) / 2
    via1_pin(part, collector, centre + 0.6, (top[1] + top[3]) / 2, True)
    via1_pin(part, base, centre - 0.6, (bottom[1] + bottom[3]) / 2, False)
    centre, ey = snap(centre), snap((bar[1] + bar[3]) / 2)
    part.shapes += [square(VIA2, centre, ey, VIA), square(VIA3, centre, ey, VIA)]
    part.pins.append(Pin(emitter, centre, ey, METAL4, True))
    part.nets += [(emitter, METAL2) + bar, (emitter,) + square(METAL3, centre, ey, 0.4)]
    return part


def mos(kit, key, name, drain, gate, source, pmos):
    """A MOS with its gate strap below the channel, its drains joined on Metal2 across the middle and
    its sources on a Metal1 bar above, which links straight up to the source resistor."""
    strips = kit.rects(key, METAL1)
    fingers = kit.rects(key, GATPOLY)
    active = max(kit.rects(key, ACTIV), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    height = active[3]
    x0, _, x1, _ = kit.bbox(key)
    part = Part(name, (x0, -1.1, x1, height + 0.9), refs=[(key, 0.0, 0.0, False)])
    centres = [(strip[0] + strip[2]) / 2 for strip in strips]
    sources, drains = centres[0::2], centres[1::2]

    part.shapes.append(box(GATPOLY, fingers[0][0], -0.62, fingers[-1][2], -0.18))
    for finger in fingers:
        part.shapes.append(square(CONT, (finger[0] + finger[2]) / 2, -0.40, 0.16))
    part.shapes.append(box(METAL1, sources[0] - 0.155, -0.53, (fingers[-1][0] + fingers[-1][2]) / 2 + 0.13, -0.27))
    via1_pin(part, gate, sources[0], -0.40, False)

    for x in sources:
        part.shapes.append(box(METAL1, x - 0.08, height, x + 0.08, height + 0.85))
    part.shapes.append(box(METAL1, sources[0] - 0.08, height + 0.55, sources[-1] + 0.08, height + 0.85))
    via1_pin(part, source, sources[0], height + 0.70, True, link=True)

    for x in drains:
        part.shapes += [square(VIA1, x, height / 2, VIA), square(METAL1, x, height / 2, VIA + 0.1)]
    strap = box(METAL2, drains[0] - WIRE / 2, height / 2 - WIRE / 2, drains[-1] + WIRE / 2, height / 2 + WIRE / 2)
    part.shapes.append(strap)
    part.nets.append((drain,) + strap)
    part.pins.append(Pin(drain, snap(drains[0]), snap(height / 2), METAL2, False))

    tgo = kit.rects(key, TGO)[0]
    part.shapes.append(box(TGO, tgo[0], -1.1, tgo[2], tgo[3] + 0.1))
    if pmos:
        implant = kit.rects(key, PSD)[0]
        part.shapes.append(box(PSD, implant[0], -0.85, implant[2], implant[3]))
    return part


def resistor(kit, key, name, bottom, top, w, linked=False, shared=False):
    """A linked resistor's bottom is joined only to the source below it, unless the net is shared
    with other devices or, for a dummy, shorted to the rail."""
    part = Part(name, kit.bbox(key), refs=[(key, 0.0, 0.0, False)])
    pins = kit.rects(key, (8, 2))
    via1_pin(part, bottom, w / 2, (pins[0][1] + pins[0][3]) / 2, False, linked)
    via1_pin(part, top, w / 2, (pins[-1][1] + pins[-1][3]) / 2, True)
    if linked and (shared or bottom == top):
        via1_pin(part, bottom, w / 2, (pins[0][1] + pins[0][3]) / 2, False)
    return part


def capacitor(kit, key, name, top, bottom):
    """Both plates come out below the capacitor, the top plate through a TopMetal1 tongue onto a Metal5 island."""
    x0, y0, x1, y1 = kit.bbox(key)
    part = Part(name, (x0, y0 - 1.7, x1, y1), refs=[(key, 0.0, 0.0, False)])
    plate = kit.rects(key, TOPMETAL1)[0]
    tongue = plate[2] - 0.82
    island = y0 - 0.9
    part.shapes += [
        box(TOPMETAL1, tongue - 0.82, island - 0.63, tongue + 0.82, plate[1] + 0.5),
        square(TOPVIA1, tongue, island, 0.42),
        square(METAL5, tongue, island, 1.0),
        square(VIA4, tongue, island, VIA),
        square(VIA4, x0 + 0.3, y0 + 0.3, VIA),
    ]
    part.nets += [(top,) + square(METAL4, tongue, island, WIRE), (bottom,) + square(METAL4, x0 + 0.3, y0 + 0.3, WIRE)]
    part.pins += [Pin(top, snap(tongue), snap(island), METAL4, False), Pin(bottom, snap(x0 + 0.3), snap(y0 + 0.3), METAL4, False)]
    return part


def tap(kit, key, name, net, pin_x, up):
    part = Part(name, kit.bbox(key), refs=[(key, 0.0, 0.0, False)])
    strip = kit.rects(key, (8, 2))[0]
    via1_pin(part, net, strip[0] + pin_x, (strip[1] + strip[3]) / 2 if up else strip[1] + 0.4, up)
    return part


@dataclass
class Row:
    parts: list
    well: bool = False
    like: tuple = None

    @property
    def bottom(self):
        return min(part.bbox[1] for part in self.parts)

    @property
    def top(self):
        return max(part.bbox[3] for part in self.parts)

    @property
    def half_width(self):
        return max(max(abs(part.bbox[0]), abs(part.bbox[2])) for part in self.parts)


def mirrored_row(centre, half):
    """Parts from the centre outwards on the left, and their mirror-image partners on the right."""
    placed = []
    edge = 0.0
    if centre is not None:
        width = centre.bbox[2] - centre.bbox[0]
        placed.append(centre.moved(-centre.bbox[0] - width / 2))
        edge = width / 2 + GAP
    for left, right in half:
        placed.append(left.moved(-edge - left.bbox[2]))
        placed.append(right.moved(edge + right.bbox[2], mirror=True))
        edge += left.bbox[2] - left.bbox[0] + GAP
    return Row(placed)


def linked_row(below, make):
    """One part above each part of the row below, on the x of that part's upward link."""
    parts = []
    for lower in below.parts:
        for pin in lower.pins:
            if pin.link and pin.up:
                upper = make(lower.name, pin.net)
                link = next(p for p in upper.pins if p.link and not p.up)
                parts.append(upper.moved(pin.x - link.x))
    return Row(parts)


def lanes(groups, shield=None):
    """Packing of (apart, [(net, x0, x1), ...]) groups into lanes, nearest lane first. A group goes
    whole into the first lane with room, or with apart set into new neighbouring lanes between
    shield tracks, one clear lane away on either side, so that both partners see the same
    neighbours whatever lies beyond the shields."""
    packed = []
    spacer = ("", shield[1], shield[2]) if shield else None
    for apart, group in groups:
        if apart:
            if not (packed and packed[-1] == [shield]):
                packed.append([shield])
            packed += [[spacer]] + [[item] for item in group] + [[spacer], [shield]]
            continue
        for lane in packed:
            if all(x1 + GAP <= a or b + GAP <= x0 for _, x0, x1 in group for _, a, b in lane):
                lane += group
                break
        else:
            packed.append(list(group))
    return packed


def channel_groups(intervals, flip, shield):
    """Mirror partners first, in one lane, or apart where they overlap, with the nearer lane going
    to each partner in turn from row to row and from one pair apart to the next. Where any partners
    are apart, the pins of the shield net join its shield tracks."""
    spans = {net: (net, x0, x1) for net, x0, x1 in intervals}
    groups = []
    for left, right in PAIRS:
        if left in spans and right in spans:
            pair = [spans.pop(left), spans.pop(right)]
            (_, a0, a1), (_, b0, b1) = pair
            overlap = b0 < a1 + GAP and a0 < b1 + GAP
            groups.append((overlap, pair[::-1] if overlap and flip else pair))
            flip = flip != overlap
    if any(apart for apart, _ in groups):
        spans.pop(shield[0], None)
    return groups + [(False, [item]) for item in sorted(spans.values(), key=lambda item: (item[1], item[0]))]


def side(net):
    """Left for the first of a mirror pair, right for the second, both sides for any other net."""
    return -1 if net in dict(PAIRS) else 1 if net in MIRROR else 0


class Floorplan:
    def __init__(self, rows):
        self.rows = rows
        self.edge = snap(max(row.half_width for row in rows) + 1.5)
        self.wires = []
        self.shapes = []
        self.refs = []
        self.labels = {}

    def wire(self, net, layer, x0, y0, x1, y1):
        rect = box(layer, x0, y0, x1, y1)
        self.wires.append((net,) + rect)
        self.shapes.append(rect)

    def build(self):
        # pins of each channel, below and above every row
        channels = []
        for index, row in enumerate(self.rows):
            for up in (False, True):
                pins = [pin for part in row.parts for pin in part.pins if pin.up == up and not pin.link]
                channels.append((index, up, pins))
        channels_of = {}
        for number, (_, _, pins) in enumerate(channels):
            for pin in pins:
                channels_of.setdefault(pin.net, set()).add(number)
        self.trunked = {net for net, numbers in channels_of.items() if len(numbers) > 1}

        # lanes of each channel, mirror partners on mirror-equal spans
        shield = ("VSS", -self.edge, self.edge)
        packed = []
        for _, _, pins in channels:
            spans = {}
            for pin in pins:
                x0, x1 = spans.get(pin.net, (pin.x, pin.x))
                spans[pin.net] = (min(x0, pin.x), max(x1, pin.x))
            for left, right in PAIRS:
                if left in spans and right in spans:
                    (a0, a1), (b0, b1) = spans[left], spans[right]
                    spans[left] = (min(a0, -b1), max(a1, -b0))
                    spans[right] = (-spans[left][1], -spans[left][0])
            intervals = []
            for net, (x0, x1) in spans.items():
                short = max(0.0, 0.5 - (x1 - x0)) / 2
                x0, x1 = x0 - short, x1 + short
                if net in self.trunked:
                    x0, x1 = -self.edge if side(net) <= 0 else x0, self.edge if side(net) >= 0 else x1
                intervals.append((net, x0, x1))
            packed.append(lanes(channel_groups(intervals, len(packed) % 4 in (1, 2), shield), shield))

        # a row that stands in for another gets that row's channel depth on the given side
        for index, row in enumerate(self.rows):
            if row.like:
                model, up = row.like
                own = packed[2 * index + up]
                other = packed[2 * next(k for k, each in enumerate(self.rows) if each is model) + up]
                own += [[] for _ in range(len(other) - len(own))]

        # heights of rows and tracks
        y = 0.0
        self.lane_y = []
        self.row_y = []
        for index, row in enumerate(self.rows):
            below, above = packed[2 * index], packed[2 * index + 1]
            self.lane_y.append([snap(y + MARGIN + (len(below) - 0.5 - k) * LANE) for k in range(len(below))])
            origin = snap(y + 2 * MARGIN + len(below) * LANE - row.bottom)
            self.row_y.append(origin)
            y = origin + row.top + MARGIN
            self.lane_y.append([snap(y + (k + 0.5) * LANE) for k in range(len(above))])
            y += len(above) * LANE + MARGIN
        self.height = y

        # pins go to the nearest lane of their net
        self.track_y = []
        for number, channel in enumerate(packed):
            tracks = {}
            for k, lane in enumerate(channel):
                for net, _, _ in lane:
                    if net:
                        tracks.setdefault(net, self.lane_y[number][k])
            self.track_y.append(tracks)

        # trunks at the cell's sides
        trunk_spans = {}
        for number, channel in enumerate(packed):
            for ty, lane in zip(self.lane_y[number], channel):
                for net, _, _ in lane:
                    if net in self.trunked:
                        low, high = trunk_spans.get(net, (ty, ty))
                        trunk_spans[net] = (min(low, ty), max(high, ty))
        # Both sides go into one packing, the right one shifted clear of the left, so that mirror
        # partners and the two trunks of every other net lie at the same distance from the cell.
        shift = 2 * self.height + 100
        groups = []
        for net in trunk_spans:
            paired = MIRROR.get(net) in trunk_spans
            if paired and side(net) > 0:
                continue
            entries = []
            for member in [net, MIRROR[net]] if paired else [net]:
                low, high = trunk_spans[member]
                for offset in ([0, shift] if side(member) == 0 else [shift if side(member) > 0 else 0]):
                    entries.append((member, low + offset, high + offset))
            groups.append((not paired, entries[0][1], entries))
        self.trunk_x = {}
        for k, lane in enumerate(lanes([(False, group) for _, _, group in sorted(groups)])):
            for net, low, _ in lane:
                self.trunk_x.setdefault(net, []).append(snap((1 if low > shift / 2 else -1) * (self.edge + 0.5 + k * LANE)))

        # devices
        for index, row in enumerate(self.rows):
            origin = self.row_y[index]
            for part in row.parts:
                self.refs += [(cell, x, y + origin, flip) for cell, x, y, flip in part.refs]
                self.shapes += [(layer, a, b + origin, c, d + origin) for layer, a, b, c, d in part.shapes]
                for net, layer, a, b, c, d in part.nets:
                    self.wire(net, layer, a, b + origin, c, d + origin)

        # tracks, stubs and trunk wires
        for number, (index, up, pins) in enumerate(channels):
            origin = self.row_y[index]
            for ty, lane in zip(self.lane_y[number], packed[number]):
                for net, x0, x1 in lane:
                    if not net:
                        continue
                    for tx in self.trunk_x.get(net, []):
                        x0, x1 = min(x0, tx), max(x1, tx)
                        self.shapes.append(square(VIA3, tx, ty, VIA))
                    self.wire(net, METAL3, x0 - WIRE / 2, ty - WIRE / 2, x1 + WIRE / 2, ty + WIRE / 2)
                    if net in PORTS and net not in self.labels:
                        self.labels[net] = ((x0 + x1) / 2, ty)
            for pin in pins:
                ty = self.track_y[number][pin.net]
                py = pin.y + origin
                self.wire(pin.net, pin.layer, pin.x - WIRE / 2, py - 0.105 if up else py + 0.105, pin.x + WIRE / 2, ty + (WIRE / 2 if up else -WIRE / 2))
                self.shapes.append(square(VIA2 if pin.layer == METAL2 else VIA3, pin.x, ty, VIA))
        for net, (low, high) in trunk_spans.items():
            for tx in self.trunk_x[net]:
                self.wire(net, METAL4, tx - WIRE / 2, low - WIRE / 2, tx + WIRE / 2, high + WIRE / 2)

        # source links
        for index, row in enumerate(self.rows[:-1]):
            upper = self.rows[index + 1]
            targets = {(pin.net, round(pin.x, 3)): pin for part in upper.parts for pin in part.pins if pin.link and not pin.up}
            for part in row.parts:
                for pin in part.pins:
                    if pin.link and pin.up:
                        other = targets.pop((pin.net, round(pin.x, 3)))
                        self.wire(pin.net, METAL2, pin.x - WIRE / 2, pin.y + self.row_y[index] - 0.105,
                                  pin.x + WIRE / 2, other.y + self.row_y[index + 1] + 0.105)
            if targets:
                raise RuntimeError(f"links with nothing below them: {sorted(targets)}")

        # n-well of the load row
        for index, row in enumerate(self.rows):
            if row.well:
                origin = self.row_y[index]
                wells = [part.bbox for part in row.parts]
                self.shapes.append(box(NWELL, min(b[0] for b in wells) - 0.3, origin - 1.1,
                                       max(b[2] for b in wells) + 0.3, origin + max(b[3] for b in wells) - 0.28))
        self.check()

    def check(self):
        """Refuse any two routing shapes of different nets closer than the wide-metal space."""
        for layer in (METAL2, METAL3, METAL4):
            rects = sorted((r for r in self.wires if r[1] == layer), key=lambda r: r[2])
            for i, (net, _, x0, y0, x1, y1) in enumerate(rects):
                for other, _, a0, b0, a1, b1 in rects[i + 1:]:
                    if a0 >= x1 + SPACE:
                        break
                    if other != net and b0 < y1 + SPACE and y0 < b1 + SPACE:
                        raise RuntimeError(f"{net} and {other} touch on layer {layer} near ({x0:.2f}, {y0:.2f})")


def floorplan(devices, kit):
    """Device rows from the bottom up, with None where a substrate tap row goes."""
    used = set()

    def take(name):
        if name in used:
            raise RuntimeError(f"{name} is drawn twice")
        used.add(name)
        return devices[name]

    def transistor(name):
        device = take(name)
        drain, gate, source, _ = device.nodes
        return mos(kit, kit.device(device), name, drain, gate, source, device.model == "sg13_hv_pmos")

    def split(name, count):
        device = take(name)
        drain, gate, source, _ = device.nodes
        key = kit.device(device, units=count)
        return tuple(mos(kit, key, name, drain, gate, source, device.model == "sg13_hv_pmos") for _ in range(count))

    def dummy_transistor(template, units=1):
        pmos = devices[template].model == "sg13_hv_pmos"
        net = "VDD" if pmos else "VSS"
        return mos(kit, kit.device(devices[template], units=units), "dummy", net, net, net, pmos)

    def pairs(names):
        return [(transistor(left), transistor(right)) for left, right in names]

    source_of = {}
    for device in devices.values():
        if device.model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            source = device.nodes[2]
            source_of[device.name] = next(d.name for d in devices.values() if d.model == "rppd" and source in d.nodes[:2])

    def source_resistor(template, units=1):
        """The source resistor above each transistor, or one part of it above each unit."""
        def make(name, net):
            device = devices[source_of[template if name == "dummy" else name]]
            key, w = kit.device(device, units=units), device.params["w"] * 1e6 / units
            if name == "dummy":
                return resistor(kit, key, "dummy", net, net, w, linked=True)
            if device.name not in used:
                take(device.name)
            link = devices[name].nodes[2]
            other = next(node for node in device.nodes[:2] if node != link)
            shared = units > 1 or sum(link in d.nodes for d in devices.values()) > 2
            return resistor(kit, key, device.name, link, other, w, True, shared)
        return make

    def bipolar(name):
        device = take(name)
        return npn(kit, kit.device(device), name, *device.nodes[:3])

    def dummy_bipolar():
        return npn(kit, kit.cell("npn13G2", Nx=1), "dummy", "VSS", "VSS", "VSS")

    def ntap():
        load = devices["M11"].params
        return tap(kit, kit.cell("ntap1", w=1e-6, l=load["w"] / load["ng"]), "tap", "VDD", 0.5, False)

    # tail sinks interdigitated about the amplifier's sink, with their source resistors above
    tails = mirrored_row(transistor("MTC"), pairs((("MT2B", "MT2C"), ("MT1B", "MT1C"), ("MT2A", "MT2D"), ("MT1A", "MT1D")))
                         + [(dummy_transistor("MTC"), dummy_transistor("MTC"))])
    rows = [None, tails, linked_row(tails, source_resistor("MTC")), None]

    # input quad
    rows.append(mirrored_row(None, [(bipolar("Q1A"), bipolar("Q2A")), (dummy_bipolar(), dummy_bipolar())]))
    rows.append(mirrored_row(None, [(bipolar("Q2B"), bipolar("Q1B")), (dummy_bipolar(), dummy_bipolar())]))

    # Each R1 is two parallel halves of half the width, crossed about CE so that both share its
    # centroid, with a dummy on either side of each pair of halves so that every half has the same
    # neighbours. The halves keep l/w and the head resistance, and the kit's 6 nm width bias makes
    # the pair 0.3 % lower than one resistor.
    def halves(name, nets=None):
        device = devices["R1A"] if nets else take(name)
        key = kit.device(device, w=device.params["w"] / 2)
        return tuple(resistor(kit, key, name, *(nets or device.nodes[:2]), device.params["w"] * 1e6 / 2) for _ in range(2))

    ce = take("CE")
    centre = capacitor(kit, kit.device(ce), "CE", *ce.nodes[:2])
    rows.append(mirrored_row(centre, [halves("dummy", ("VSS", "VSS")), halves("R1B"), halves("R1A"), halves("dummy", ("VSS", "VSS"))]))
    rows.append(None)

    # Q3 to Q6 in eight rows, every unit opposite its mirror partner. Within a row the blocks of
    # four alternate between two orders, and so do the rows, ABBA, so that all four centroids
    # meet in the middle of the array.
    units = {name: [n for n in devices if re.fullmatch(name + "[A-Z]+", n)] for name in ("Q3", "Q4", "Q5", "Q6")}
    count = len(units["Q3"])
    if count % 16:
        raise RuntimeError(f"{count} units of Q3 do not fill eight rows of whole blocks")
    units = {name: iter(names) for name, names in units.items()}
    partner = {"Q3": "Q4", "Q4": "Q3", "Q5": "Q6", "Q6": "Q5"}
    orders = (["Q6", "Q5", "Q4", "Q3"], ["Q5", "Q6", "Q3", "Q4"])
    array = []
    for row in range(8):
        blocks = [orders[(row in (1, 2, 5, 6)) != (block % 2 == 1)] for block in range(count // 16)]
        half = [(bipolar(next(units[name])), bipolar(next(units[partner[name]]))) for order in blocks for name in order]
        array.append(mirrored_row(None, half + [(dummy_bipolar(), dummy_bipolar())]))

    # A row of dummies below and above the array, at the array's own row pitch, gives the outer
    # rows the same neighbours as the inner ones.
    below, above = (mirrored_row(None, [(dummy_bipolar(), dummy_bipolar()) for _ in range(count // 4 + 1)]) for _ in range(2))
    below.like, above.like = (array[0], True), (array[-1], False)
    rows += [below] + array + [above]

    # cascode
    rows += [mirrored_row(None, [(bipolar("Q7"), bipolar("Q8"))]), None]

    # loads interdigitated about the amplifier's diodes
    loads = mirrored_row(ntap(), pairs((("M11", "M12"), ("MLP2", "MLN3"), ("MLN2", "MLP3"), ("MLN1", "MLP4"), ("MLP1", "MLN4")))
                         + [(dummy_transistor("M11"), dummy_transistor("M11")), (ntap(), ntap())])
    loads.well = True
    rows += [loads, linked_row(loads, source_resistor("M11")), None]

    # common-mode pair in two units each, M9 M10 M10 M9 between end dummies, each unit on its own
    # half of the source resistor
    amplifier = mirrored_row(None, [split("M10", 2), split("M9", 2), (dummy_transistor("M9", 2), dummy_transistor("M9", 2))])
    rows += [amplifier, linked_row(amplifier, source_resistor("M9", 2)), None]

    # sense network, and what the netlist adds
    sense = sense_row(kit, take)
    loose = [loose_part(kit, take(name)) for name in sorted(set(devices) - used)]
    if loose:
        rows += [centred_row(loose), None]
    return rows + [sense]


def loose_part(kit, device):
    """A two-terminal capacitor or resistor that no group of the floorplan claims."""
    if device.model == "cap_cmim":
        return capacitor(kit, kit.device(device), device.name, *device.nodes[:2])
    if device.model in ("rppd", "rhigh") and len(device.nodes) == 3:
        return resistor(kit, kit.device(device), device.name, *device.nodes[:2], device.params["w"] * 1e6)
    raise RuntimeError(f"{device.name} ({device.model}) has no place in the floorplan")


def centred_row(parts):
    width = sum(part.bbox[2] - part.bbox[0] for part in parts) + GAP * (len(parts) - 1)
    placed, edge = [], -width / 2
    for part in parts:
        placed.append(part.moved(edge - part.bbox[0]))
        edge += part.bbox[2] - part.bbox[0] + GAP
    return Row(placed)


def substrate_rows(kit, rows):
    """Fill each gap in the rows with a strip of ptap1 pieces across the widest row."""
    half = max(row.half_width for row in rows if row is not None)
    piece = TAP_LENGTH + GAP
    count = int(2 * half // piece) + 1
    start = -(count * piece - GAP) / 2
    key = kit.cell("ptap1", w=TAP_LENGTH * 1e-6, l=1e-6)
    strip = Row([tap(kit, key, "tap", "VSS", 0.6, True).moved(start + k * piece) for k in range(count)])
    return [strip if row is None else row for row in rows]


def sense_row(kit, take):
    """RSP and RSN cut into series legs, interleaved so that both have the same centroid."""
    rsp, rsn = take("RSP"), take("RSN")
    csp, csn = take("CSP"), take("CSN")
    w = rsp.params["w"] * 1e6
    key = kit.device(rsp, l=rsp.params["l"] / SENSE_SEGMENTS)
    left = "PNNP" * (SENSE_SEGMENTS // 4)
    order = left + "".join("N" if c == "P" else "P" for c in reversed(left))
    pitch = w + 2.0
    legs = []
    for device, letter, prefix in ((rsp, "P", "RSP"), (rsn, "N", "RSN")):
        slots = [k for k, c in enumerate(order) if c == letter]
        if letter == "N":
            slots.reverse()
        nodes = [device.nodes[0]] + [f"{prefix}{k}" for k in range(1, SENSE_SEGMENTS)] + [device.nodes[1]]
        for k, slot in enumerate(slots):
            bottom, top = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
            legs.append(resistor(kit, key, f"{prefix}{k}", bottom, top, w).moved((slot - (len(order) - 1) / 2) * pitch - w / 2))
    outer = (len(order) + 1) / 2 * pitch
    for sign in (-1, 1):
        legs.append(resistor(kit, key, "dummy", "VSS", "VSS", w).moved(sign * outer - w / 2))
    for cap, sign in ((csp, -1), (csn, 1)):
        part = capacitor(kit, kit.device(cap), cap.name, *cap.nodes[:2])
        x1 = part.bbox[2]
        legs.append(part.moved(-outer - GAP - x1) if sign < 0 else part.moved(outer + GAP + x1, mirror=True))
    return Row(legs)


def main():
    devices = read_devices(NETLIST)
    kit = Kit()
    plan = Floorplan(substrate_rows(kit, floorplan(devices, kit)))
    plan.build()

    DEVICES.parent.mkdir(parents=True, exist_ok=True)
    kit.layout.write(str(DEVICES))
    drawn = {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}
    library = gdstk.Library("pudrix", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("pudrix_gm")
    for name in kit.cells:
        for cell in [drawn[name]] + drawn[name].dependencies(True):
            if cell not in library.cells:
                library.add(cell)
    for name, x, y, flip in plan.refs:
        top.add(gdstk.Reference(drawn[name], (x, y), rotation=3.141592653589793 if flip else 0, x_reflection=flip))
    for layer, x0, y0, x1, y1 in plan.shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for net, (x, y) in plan.labels.items():
        top.add(gdstk.Label(net, (x, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))
    missing = set(PORTS) - set(plan.labels)
    if missing:
        raise RuntimeError(f"ports with no track to label: {sorted(missing)}")
    library.add(top)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUTPUT.relative_to(ROOT)}: {x1 - x0:.1f} um by {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()

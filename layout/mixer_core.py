import json
import math
from pathlib import Path

import pya

# GRID, LAYERS AND SPACINGS
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

STRIPE = 0.22
BUS_GAP = 0.25
STRAP_INSET = 0.05
POLY_BAR = (0.18, 0.48)
GATE_STRAP = (0.25, 0.55)
UNIT_GAP = 0.6
SUPPLY_RING = 1.0
TAP_RING = 0.5
RING_CLEAR = 0.6
TRACK = 0.6
TRACK_GAP = 0.5
WIDE = 1.0
NARROW = 0.5
RES_GAP = 0.5
SEGMENT = 12.0
RES_HEADS = 1.22
M3_GAP = 0.3
MIN_STUB = 0.34
MIN_RISER = 0.34


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(area, dx, dy=None):
    dy = dx if dy is None else dy
    return box(area.left - dx, area.bottom - dy, area.right + dx, area.top + dy)


def span_x(area, left, right):
    return box(left, area.bottom, right, area.top)


def span_y(area, bottom, top):
    return box(area.left, bottom, area.right, top)


def hull(boxes):
    total = pya.DBox()
    for item in boxes:
        total += item
    return total


def microns(value):
    return f"{round(value, 4):g}u"


class Chip:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        self.stacks = []
        self.probes = []
        self.footprints = []

    def index(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, area, cell=None):
        (cell or self.top).shapes(self.index(name)).insert(box(area.left, area.bottom, area.right, area.top))
        return area

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the SG13_dev library has no {name}; set KLAYOUT_PATH to the kit's klayout folder")
            self.pcells[key] = cell
        return self.pcells[key]

    def insert(self, child, trans, cell=None):
        (cell or self.top).insert(pya.DCellInstArray(child.cell_index(), trans))

    def pieces(self, cell, name):
        region = pya.Region(cell.begin_shapes_rec(self.index(name))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda item: (item.left, item.bottom))

    def extent(self, cell, name):
        return hull(self.pieces(cell, name))

    def via(self, bottom, top, area, cell=None, pad=None):
        # A stack that overlaps an earlier one of the same layers is left out. Both land on the same
        # wires there, and two overlapping cut arrays would break the cut spacing.
        levels = (bottom, top)
        if cell is None:
            if any(used == levels and placed.overlaps(area) for placed, used in self.stacks):
                return area
            self.stacks.append((area, levels))
        size, space = (0.16, 0.18) if bottom in ("Activ", "GatPoly") else (0.19, 0.22)
        count = lambda length, cut, gap: max(1, int((length + gap) / (cut + gap) + 1e-6))
        columns = count(area.width() - 0.02, size, space)
        rows = count(area.height() - 0.02, size, space)
        top_columns = count(area.width() - 0.84, 0.42, 0.42) if top == "TopMetal1" else 1
        top_rows = count(area.height() - 0.84, 0.42, 0.42) if top == "TopMetal1" else 1
        best = None
        for nx in range(columns, 0, -1):
            if best is not None and nx * rows <= best[0]:
                break
            for ny in range(rows, 0, -1):
                stack = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=nx, vn_rows=ny,
                                   vt1_columns=top_columns, vt1_rows=top_rows)
                outline = stack.dbbox()
                if outline.width() <= area.width() + 1e-6 and outline.height() <= area.height() + 1e-6:
                    if best is None or nx * ny > best[0]:
                        best = (nx * ny, stack)
                    break
        if best is None:
            raise RuntimeError(f"no {bottom} to {top} via fits in {area}")
        centre = area.center()
        self.insert(best[1], pya.DTrans(snap(centre.x), snap(centre.y)), cell)
        if bottom in STACK:
            for name in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
                self.rect(name, area if pad is None else area + pad, cell)
        return area

    def port(self, net, name, area):
        self.mark(net, name, area)
        layer = LAYERS[name][0]
        label = pya.DText(net, snap(area.center().x), snap(area.center().y))
        pin = self.top.shapes(self.layout.layer(layer, PIN_DATATYPE))
        pin.insert(box(area.left, area.bottom, area.right, area.top))
        pin.insert(label)
        self.top.shapes(self.layout.layer(layer, TEXT_DATATYPE)).insert(label)

    def mark(self, net, name, area):
        self.probes.append((net, name, area))

    def claim(self, owner, area, group="base"):
        self.footprints.append((owner, group, area))

    def terminals(self, part, nets):
        self.mark(nets["d"], "Metal2", part.pin("strap"))
        self.mark(nets["g"], "Metal1", part.pin("gate"))
        self.mark(nets["s"], "Metal1", part.pin("bus"))

    def check(self):
        # Placement overlaps
        for number, (owner, group, area) in enumerate(self.footprints):
            for other, other_group, other_area in self.footprints[number + 1:]:
                if group == other_group and area.overlaps(other_area):
                    raise RuntimeError(f"{owner} at {area} overlaps {other} at {other_area}")

        # Metal connectivity
        # A flat copy keeps every net in one circuit, so that probes in different cells compare.
        flat = pya.Layout()
        flat.assign(self.layout)
        top = flat.cell(self.top.name)
        top.flatten(True)
        l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(flat, top, []))
        metals = {name: l2n.make_layer(flat.layer(*LAYERS[name]), name) for name in STACK}
        for name in STACK:
            l2n.connect(metals[name])
        for lower, upper, cut in zip(STACK, STACK[1:], CUTS):
            via = l2n.make_layer(flat.layer(*cut), f"cut{cut[0]}")
            l2n.connect(via)
            l2n.connect(metals[lower], via)
            l2n.connect(via, metals[upper])
        l2n.extract_netlist()
        owners, places = {}, {}
        for net, name, area in self.probes:
            point = area.center()
            found = l2n.probe_net(metals[name], point)
            if found is None:
                raise RuntimeError(f"no {name} under the {net} probe at {point}")
            where = f"{name} at {point}"
            if owners.setdefault(found.cluster_id, (net, where))[0] != net:
                raise RuntimeError(f"{net} ({where}) touches {owners[found.cluster_id][0]} "
                                   f"({owners[found.cluster_id][1]})")
            if places.setdefault(net, (found.cluster_id, where))[0] != found.cluster_id:
                raise RuntimeError(f"{net} is open between {places[net][1]} and {where}")

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


# DEVICE UNITS
class Mos:
    def __init__(self, chip, name, model, finger, length, fingers, bus):
        kind = "pmos" if model.endswith("pmos") else "nmos"
        device = chip.pcell(kind, w=microns(finger * fingers), l=microns(length), ng=fingers)
        self.cell = chip.layout.create_cell(name)
        chip.insert(device, pya.DTrans(), self.cell)
        self.activ = chip.extent(device, "Activ")
        self.width = self.activ.width()
        self.finger = height = self.activ.height()
        columns = sorted({round(piece.center().x, 3) for piece in chip.pieces(device, "Metal1")})
        gates = chip.pieces(device, "GatPoly")

        # S/D STRIPES
        for number, x in enumerate(columns):
            chip.rect("Metal1", box(x - STRIPE / 2, 0, x + STRIPE / 2, height), self.cell)
            if number % 2 == 0:
                chip.rect("Metal1", box(x - STRIPE / 2, -BUS_GAP, x + STRIPE / 2, 0), self.cell)
            else:
                half = STRIPE / 2 if height > 0.75 else 0.145
                chip.via("Metal1", "Metal2", box(x - half, STRAP_INSET, x + half, height - STRAP_INSET), self.cell)

        # GATE BAR
        middle = (gates[0].left + gates[-1].right) / 2
        bar = box(min(gates[0].left, middle - 0.15), height + POLY_BAR[0],
                  max(gates[-1].right, middle + 0.15), height + POLY_BAR[1])
        chip.rect("GatPoly", bar, self.cell)
        chip.via("GatPoly", "Metal1", bar, self.cell)

        self.body = hull([self.activ, bar])
        self.pins = {
            "gate": chip.rect("Metal1", span_y(bar, height + GATE_STRAP[0], height + GATE_STRAP[1]), self.cell),
            "bus": chip.rect("Metal1", box(0, -BUS_GAP - bus, self.width, -BUS_GAP), self.cell),
            "strap": chip.rect("Metal2", box(0, STRAP_INSET, self.width, height - STRAP_INSET), self.cell),
        }


class Resistor:
    def __init__(self, chip, width, length):
        self.cell = chip.pcell("rppd", w=microns(snap(width)), l=microns(snap(length)), b=0)
        heads = sorted(chip.pieces(self.cell, "Metal1"), key=lambda item: item.bottom)
        self.pins = {"p": heads[0], "n": heads[-1]}
        self.body = self.cell.dbbox()


class Capacitor:
    def __init__(self, chip, width, length):
        self.cell = chip.pcell("cmim", w=microns(snap(width)), l=microns(snap(length)))
        self.pins = {"plate": chip.extent(self.cell, "Metal5"), "top": chip.extent(self.cell, "TopMetal1")}
        self.body = self.pins["plate"]


class Part:
    def __init__(self, chip, unit, trans):
        chip.insert(unit.cell, trans)
        chip.claim(unit.cell.name, trans * unit.body, "mim" if isinstance(unit, Capacitor) else "base")
        self.unit = unit
        self.trans = trans

    def pin(self, name):
        return self.trans * self.unit.pins[name]

    def local(self, area):
        return self.trans * area

    @property
    def extent(self):
        return self.trans * self.unit.cell.dbbox()


def place(chip, unit, left, origin, mirror=False, flip=False):
    if mirror and flip:
        trans = pya.DTrans(pya.DTrans.R180, snap(left + unit.width), snap(origin))
    elif mirror:
        trans = pya.DTrans(pya.DTrans.M90, snap(left + unit.width), snap(origin))
    elif flip:
        trans = pya.DTrans(pya.DTrans.M0, snap(left), snap(origin))
    else:
        trans = pya.DTrans(snap(left), snap(origin))
    return Part(chip, unit, trans)


def row(chip, units, centre, origin, flip=False, gap=UNIT_GAP):
    left = centre - (sum(unit.width for unit, _ in units) + gap * (len(units) - 1)) / 2
    parts = []
    for unit, mirror in units:
        parts.append(place(chip, unit, left, origin, mirror=mirror, flip=flip))
        left += unit.width + gap
    return parts


def ring(chip, inner, width, substrate):
    outer = grow(inner, width)
    sides = [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        chip.claim("ring", chip.rect("Activ", side))
        chip.rect("Metal1", side)
        if substrate:
            chip.rect("pSD", grow(side, 0.1))
    for side in sides[:2]:
        chip.via("Activ", "Metal1", span_x(side, inner.left + 0.1, inner.right - 0.1))
    for side in sides[2:]:
        chip.via("Activ", "Metal1", span_y(side, inner.bottom + 0.1, inner.top - 0.1))
    return outer


def finger_width(device):
    # Round to 10 nm, as the kit's PCells leave out the contacts of narrow fingers off that grid.
    return round(device["w"] * 1e6 / device["ng"] / 0.01) * 0.01


def halves(fingers):
    return (fingers + 1) // 2, fingers // 2


def free_span(wanted, blocked, margin, bounds=None):
    # Moves away from the axis first, and towards it when that would leave bounds.
    for outward in (True, False):
        left, right = wanted
        moved = True
        while moved:
            moved = False
            for low, high in blocked:
                if left < high + margin and right > low - margin:
                    if (left + right < 0) == outward:
                        left, right = low - margin - (right - left), low - margin
                    else:
                        left, right = high + margin, high + margin + (right - left)
                    moved = True
        if bounds is None or (left >= bounds[0] and right <= bounds[1]):
            return left, right
    raise RuntimeError(f"no free span of {wanted[1] - wanted[0]:.2f} um near x = {wanted[0]:.2f} um")


def serpentine(chip, width, length, count, start, base, direction):
    unit = Resistor(chip, width, length / count)
    outline = unit.cell.dbbox()
    parts = []
    edge = start
    for _ in range(count):
        left = edge if direction > 0 else edge - outline.width()
        parts.append(Part(chip, unit, pya.DTrans(snap(left - outline.left), snap(base - outline.bottom))))
        edge += direction * (outline.width() + RES_GAP)
    for number in range(count - 1):
        head = "n" if number % 2 == 0 else "p"
        chip.rect("Metal1", hull([parts[number].pin(head), parts[number + 1].pin(head)]))
    return parts, parts[0].pin("p"), parts[-1].pin("p" if count % 2 == 0 else "n")


def segments(length, room):
    # The rppd heads and implant add RES_HEADS to each segment's outline.
    longest = min(SEGMENT, room - RES_HEADS)
    return 2 * max(1, math.ceil(length / (2 * longest)))


def drop_to(chip, head, level):
    chip.rect("Metal1", box(head.left, min(head.bottom, level[0]), head.right, max(head.top, level[1])))
    chip.via("Metal1", "Metal2", box(head.left, level[0], head.right, level[1]))


def build(design_path, out_path):
    design = json.loads(Path(design_path).read_text())
    devices = {device["name"]: device for device in design["devices"]}
    chip = Chip(design["cell"])
    units = {}

    def unit(name, fingers=None, bus=WIDE):
        device = devices[name]
        fingers = fingers or device["ng"]
        key = (device["model"], finger_width(device), round(device["l"] * 1e6, 4), fingers, bus)
        if key not in units:
            units[key] = Mos(chip, f"{name.lower()}_{fingers}f", device["model"], key[1], key[2], fingers, bus)
        return units[key]

    def split(name):
        first, second = halves(devices[name]["ng"])
        return unit(name, first), unit(name, second)

    def size(name):
        return devices[name]["w"] * 1e6, devices[name]["l"] * 1e6

    def stub(part, width=0.6):
        gate = part.unit.pins["gate"]
        width = min(width, gate.width())
        return part.local(box(gate.right - width, gate.bottom, gate.right, gate.top))

    def drain(part, clearance):
        strap, gate = part.unit.pins["strap"], part.unit.pins["gate"]
        return part.local(box(0, strap.bottom, min(gate.right - clearance, 2.0), strap.top))

    # TRANSCONDUCTOR AND QUAD
    m1a, m1b = split("M1")
    m2a, m2b = split("M2")
    m3a, m3b = split("M3")
    m4a, m4b = split("M4")
    m5a, m5b = split("M5")
    m6a, m6b = split("M6")
    gm_units = [m1a, m2a, m2b, m1b]
    gm_gates = ["GP", "GN", "GN", "GP"]
    quad_units = [(m3a, m4a), (m5a, m6a), (m6b, m5b), (m4b, m3b)]
    quad_nets = [(("LOP", "OUTN"), ("LON", "OUTP")), (("LOP", "OUTP"), ("LON", "OUTN")),
                 (("LON", "OUTN"), ("LOP", "OUTP")), (("LON", "OUTP"), ("LOP", "OUTN"))]

    quad_origin = BUS_GAP + WIDE + UNIT_GAP + WIDE + BUS_GAP
    slots = [max(gm_unit.width, pair[0].width + UNIT_GAP + pair[1].width)
             for gm_unit, pair in zip(gm_units, quad_units)]
    left = -(sum(slots) + UNIT_GAP * (len(slots) - 1)) / 2
    gm, quad = [], []
    for number, (width, gm_unit, pair) in enumerate(zip(slots, gm_units, quad_units)):
        mirror = number >= 2
        gm.append(place(chip, gm_unit, left + (width - gm_unit.width) / 2, 0, mirror=mirror, flip=True))
        pair_left = left + (width - pair[0].width - UNIT_GAP - pair[1].width) / 2
        quad.append([place(chip, pair[0], pair_left, quad_origin, mirror=mirror),
                     place(chip, pair[1], pair_left + pair[0].width + UNIT_GAP, quad_origin, mirror=mirror)])
        left += width + UNIT_GAP

    # Core ring and buses
    core = ring(chip, grow(hull(part.extent for part in gm + sum(quad, [])), RING_CLEAR), SUPPLY_RING,
                substrate=True)
    core_inner = grow(core, -SUPPLY_RING)
    vss_bus = chip.rect("Metal1", span_x(gm[0].pin("bus"), core_inner.left, core_inner.right))
    for group in (quad[0], quad[1] + quad[2], quad[3]):
        chip.rect("Metal1", hull(part.pin("bus") for part in group))

    # TP and TN feeds
    feeds = []
    for gm_part, pair in zip(gm, quad):
        strap = gm_part.pin("strap")
        landing = hull(part.pin("bus") for part in pair)
        low = max(strap.left, landing.left) + 0.1
        high = min(strap.right, landing.right) - 0.1
        feeds.append(chip.rect("Metal2", box(low, strap.bottom, high, landing.top)))
        chip.via("Metal1", "Metal2", box(low, landing.bottom, high, landing.top))
    tp_feeds = [feeds[0], feeds[-1]]
    tp_bridge = chip.rect("Metal3", box(tp_feeds[0].left, vss_bus.bottom + 0.2, tp_feeds[1].right, vss_bus.top - 0.2))
    for feed in tp_feeds:
        chip.via("Metal2", "Metal3", span_x(tp_bridge, feed.left, feed.right))

    # GATE AND BIAS TRACKS
    tracks = {}
    level = core.bottom - 0.6
    for name in ("IBIAS", "CM", "VREF", "GN", "GP"):
        tracks[name] = (level - TRACK, level)
        level -= TRACK + TRACK_GAP
    taps = {name: [] for name in tracks}
    crossings = []

    # Transconductor gates
    for part, net in zip(gm, gm_gates):
        area = stub(part, 1.0)
        chip.via("Metal1", "Metal3", area, pad=grow(area, 0.1, 0))
        chip.rect("Metal3", box(area.left, tracks[net][0], area.right, area.top))
        chip.via("Metal2", "Metal3", span_y(area, *tracks[net]))
        taps[net].append(area)
        crossings.append((area.left, area.right))

    # LOAD RESISTORS
    loads = {}
    for name, sign in (("RLP", -1), ("RLN", 1)):
        resistor = Resistor(chip, *size(name))
        outline = pya.DTrans(pya.DTrans.M0, 0.0, 0.0) * resistor.cell.dbbox()
        x = core.left - 1.0 - outline.right if sign < 0 else core.right + 1.0 - outline.left
        loads[name] = Part(chip, resistor, pya.DTrans(pya.DTrans.M0, snap(x), snap(core.top - outline.top)))
        head = loads[name].pin("n")
        drop_to(chip, head, tracks["CM"])
        taps["CM"].append(head)

    # SIDE BANDS
    # The gate bias resistors, the divider and the bias block stand beside the core, outside the
    # load resistors, with their heads down towards the tracks.
    band_base = core.bottom
    room = core.top - 0.6 - band_base
    side = {sign: (loads["RLP"].extent.left if sign < 0 else loads["RLN"].extent.right) + sign * 0.8
            for sign in (-1, 1)}

    # Gate bias resistors
    gate_bias, ends = {}, {}
    for name, net, sign in (("RBP", "GP", -1), ("RBN", "GN", 1)):
        width, length = size(name)
        parts, inner, outer = serpentine(chip, width, length, segments(length, room), side[sign], band_base, sign)
        drop_to(chip, inner, tracks[net])
        drop_to(chip, outer, tracks["IBIAS"])
        taps[net].append(inner)
        taps["IBIAS"].append(outer)
        gate_bias[name] = parts
        ends[name] = ((net, inner), ("IBIAS", outer))
        side[sign] = (min(part.extent.left for part in parts) if sign < 0
                      else max(part.extent.right for part in parts)) + sign * 1.0

    # Bias mirror and CMFB input pair
    bias_units = [unit(name, bus=NARROW) for name in ("MB", "M13", "M9", "M10")]
    total = sum(item.width for item in bias_units) + UNIT_GAP * 3
    bias_left = side[1] + TAP_RING + RING_CLEAR
    bias_origin = band_base + TAP_RING + RING_CLEAR + max(item.finger + GATE_STRAP[1] for item in bias_units)
    bias = row(chip, [(item, False) for item in bias_units], bias_left + total / 2, bias_origin, flip=True)
    mb, m13, m9, m10 = bias
    bias_ring = ring(chip, grow(hull(part.extent for part in bias), RING_CLEAR), TAP_RING, substrate=True)
    bias_inner = grow(bias_ring, -TAP_RING)
    chip.rect("Metal1", box(bias_inner.left, mb.pin("bus").bottom, m13.pin("bus").right, mb.pin("bus").top))
    # Ground tie to the core ring
    # Metal2 passes over the Metal1 drops of RLN and RBN.
    tie = box(core.right - SUPPLY_RING + 0.1, bias_ring.bottom + 1.0, bias_ring.left + TAP_RING - 0.05,
              bias_ring.bottom + 1.0 + TRACK)
    chip.rect("Metal2", tie)
    chip.via("Metal1", "Metal2", span_x(tie, tie.left, core.right - 0.1))
    chip.via("Metal1", "Metal2", span_x(tie, bias_ring.left + 0.05, tie.right))
    # Tail and replica diode
    tail_bus = chip.rect("Metal1", hull([m9.pin("bus"), m10.pin("bus")]))
    tail_strip = box(tail_bus.left, tail_bus.bottom + 0.05, tail_bus.right, tail_bus.top - 0.05)
    strap = m13.pin("strap")
    chip.rect("Metal2", hull([box(strap.left + 0.1, strap.bottom, strap.right - 0.1, strap.top),
                              span_x(tail_strip, strap.left + 0.1, strap.right - 0.1)]))
    chip.rect("Metal2", span_x(tail_strip, strap.left + 0.1, tail_bus.right))
    chip.via("Metal1", "Metal2", tail_strip)
    gate, strap = mb.pin("gate"), mb.pin("strap")
    chip.rect("Metal2", hull([gate, span_y(gate, strap.center().y - 0.2, strap.center().y + 0.2)]))
    chip.via("Metal1", "Metal2", gate)

    # Bias gates
    for part, net in zip(bias, ("IBIAS", "IBIAS", "CM", "VREF")):
        area = stub(part)
        if part is mb:
            chip.via("Metal2", "Metal3", area)
        else:
            chip.via("Metal1", "Metal3", area, pad=grow(area, 0.1, 0))
        chip.rect("Metal3", hull([area, span_y(area, *tracks[net])]))
        chip.via("Metal2", "Metal3", span_y(area, *tracks[net]))
        taps[net].append(area)
        crossings.append((area.left, area.right))
    d9_rise = drain(m9, 1.0)
    pg_rise = drain(m10, 1.0)
    for area in (d9_rise, pg_rise):
        chip.via("Metal2", "Metal4", area)

    # Reference divider
    # RR2 comes first, so that its ground end can reach the core ring over RBP on Metal2. The
    # supply end of RR1 rises beside its last segment.
    divider = {}
    edge = side[-1]
    for name in ("RR2", "RR1"):
        width, length = size(name)
        divider[name] = serpentine(chip, width, length, segments(length, room), edge, band_base, -1)
        edge = min(part.extent.left for part in divider[name][0]) - RES_GAP
    vss_head, vref_low = divider["RR2"][1:]
    vref_high, vdd_head = divider["RR1"][1:]
    chip.rect("Metal1", hull([vref_low, vref_high]))
    drop_to(chip, vref_high, tracks["VREF"])
    taps["VREF"].append(vref_high)
    chip.via("Metal1", "Metal2", vss_head)
    chip.rect("Metal2", box(vss_head.left, vss_head.bottom, core.left + SUPPLY_RING - 0.1, vss_head.top))
    chip.via("Metal1", "Metal2", box(core.left + 0.1, vss_head.bottom, core.left + SUPPLY_RING - 0.1, vss_head.top))
    supply_foot = chip.rect("Metal1", box(edge - 0.3, vdd_head.bottom, vdd_head.right, vdd_head.top))

    band = [part for parts in gate_bias.values() for part in parts]
    band += [part for name in divider for part in divider[name][0]]
    if max([part.extent.top for part in band] + [bias_ring.top]) > band_base + room + 1e-6:
        raise RuntimeError("the side bands are taller than the core")

    # LO AND OUTPUT CHANNEL
    base = max(core.top, max(part.extent.top for part in loads.values())) + 0.8
    track = {}
    for name, width in (("LOP", TRACK), ("LON", TRACK), ("OUTP", WIDE), ("OUTN", WIDE)):
        track[name] = (base, base + width)
        base += width + TRACK_GAP + 0.1

    # QUAD ROUTING
    # Narrow quad units get a narrower LO stub, so that the drain riser still fits beside it. The
    # riser grows outward over the gap to 0.6 um where the strap leaves less.
    def lanes(part):
        gate, strap = part.unit.pins["gate"], part.unit.pins["strap"]
        width = snap(min(0.6, max(MIN_STUB, gate.right - M3_GAP - MIN_RISER)))
        right = snap(min(gate.right - width - M3_GAP, 2.0))
        if right < MIN_RISER:
            raise RuntimeError(f"{part.unit.cell.name} is too narrow for a drain riser beside its LO stub")
        gate_area = part.local(box(gate.right - width, gate.bottom, gate.right, gate.top))
        via_area = part.local(box(0, strap.bottom, right, strap.top))
        riser_area = part.local(box(min(0, right - 0.6), strap.bottom, right, strap.top))
        return gate_area, via_area, riser_area

    # LO gates
    drains = {"OUTP": [], "OUTN": []}
    for pair, nets in zip(quad, quad_nets):
        for part, (lo, out) in zip(pair, nets):
            area = lanes(part)[0]
            chip.via("Metal1", "Metal3", area, pad=grow(area, 0.1, 0))
            chip.rect("Metal3", box(area.left, area.bottom, area.right, track[lo][1]))
            chip.via("Metal2", "Metal3", span_y(area, *track[lo]))
            drains[out].append(part)
    # Output risers
    risers = {"OUTP": [], "OUTN": []}
    for net, parts in drains.items():
        for part in parts:
            _, via_area, area = lanes(part)
            chip.via("Metal2", "Metal3", via_area)
            risers[net].append(chip.rect("Metal3", box(area.left, area.bottom, area.right, track[net][1])))
            chip.via("Metal2", "Metal3", span_y(area, *track[net]))

    # Load risers
    for name, net in (("RLP", "OUTP"), ("RLN", "OUTN")):
        head = loads[name].pin("p")
        chip.via("Metal1", "Metal3", head, pad=grow(head, 0.1))
        area = chip.rect("Metal3", box(head.left, head.bottom, head.right, track[net][1]))
        chip.via("Metal2", "Metal3", span_y(area, *track[net]))
        risers[net].append(area)

    # CURRENT SOURCES AND CMFB MIRROR
    # The mirror stands in the same row as the sources, on the side of the CMFB risers.
    m7a, m7b = split("M7")
    m8a, m8b = split("M8")
    m11, m12 = unit("M11"), unit("M12")
    source_inner = track["OUTN"][1] + 0.6 + SUPPLY_RING
    source_origin = source_inner + WIDE + BUS_GAP
    sources = row(chip, [(m7a, False), (m8a, False), (m8b, True), (m7b, True)], 0, source_origin)
    source_nets = ["OUTP", "OUTN", "OUTN", "OUTP"]
    mirror_left = sources[-1].local(sources[-1].unit.activ).right + 2 * UNIT_GAP
    mirror_d9, mirror_pg = row(chip, [(m11, False), (m12, True)],
                               mirror_left + (m11.width + m12.width) / 2 + UNIT_GAP, source_origin, gap=2 * UNIT_GAP)

    # Mirror gates and drains
    d9_gate = mirror_d9.pin("gate")
    chip.rect("Metal2", hull([d9_gate, span_y(d9_gate, mirror_d9.pin("strap").top - 0.2, d9_gate.top)]))
    chip.via("Metal1", "Metal2", d9_gate)
    chip.rect("Metal1", box(d9_gate.right, d9_gate.bottom, mirror_pg.pin("gate").left, d9_gate.top))
    middle = (mirror_d9.extent.right + mirror_pg.extent.left) / 2
    d9_landing = box(middle - 0.3, d9_gate.bottom, middle + 0.3, d9_gate.top)
    strap = mirror_pg.pin("strap")
    if strap.right - max(strap.left, d9_landing.right + 0.45) < 0.3:
        raise RuntimeError("M12 is too narrow for its drain to pass its gate strap")

    # PG bus
    pg_low = max(part.pin("gate").top for part in sources + [mirror_d9, mirror_pg]) + 0.35
    pg_bus = chip.rect("Metal2", box(min(sources[0].pin("gate").left, pg_rise.left), pg_low,
                                     max(strap.right, pg_rise.right), pg_low + TRACK))
    for part in sources:
        gate = part.pin("gate")
        chip.rect("Metal2", box(gate.left, gate.bottom, gate.right, pg_bus.top))
        chip.via("Metal1", "Metal2", gate)
    pg_drain = max(strap.left, d9_landing.right + 0.45)
    chip.rect("Metal2", box(pg_drain, strap.top - 0.2, min(strap.right, pg_drain + WIDE), pg_bus.top))

    # Source ring and wells
    content = hull([part.extent for part in sources + [mirror_d9, mirror_pg]] + [pg_bus])
    source_ring = ring(chip, box(content.left - RING_CLEAR, source_inner, content.right + RING_CLEAR,
                                 pg_bus.top + RING_CLEAR), SUPPLY_RING, substrate=False)
    source_inner_ring = grow(source_ring, -SUPPLY_RING)
    chip.rect("NWell", grow(source_ring, 0.31))
    for group in (sources, [mirror_d9, mirror_pg]):
        activ = hull(part.local(part.unit.activ) for part in group)
        chip.rect("pSD", box(activ.left - 0.18, activ.bottom - 0.3, activ.right + 0.18, activ.top + 0.3))
    chip.rect("Metal1", span_x(sources[0].pin("bus"), source_inner_ring.left, source_inner_ring.right))

    # Divider supply
    supply = box(supply_foot.left, supply_foot.bottom, supply_foot.left + NARROW, source_ring.bottom + SUPPLY_RING)
    chip.rect("Metal1", supply)
    chip.rect("Metal1", box(min(supply.left, source_inner_ring.left), source_ring.bottom,
                            max(supply.right, source_inner_ring.left), source_ring.bottom + SUPPLY_RING))
    if supply.right > loads["RLP"].extent.left - 0.6:
        raise RuntimeError("the divider's supply riser runs into RLP")

    # CMFB RISERS
    pg_rise = chip.rect("Metal4", box(pg_rise.left, pg_rise.bottom, pg_rise.right, pg_bus.top))
    chip.via("Metal2", "Metal4", span_y(pg_rise, pg_bus.bottom, pg_bus.top))
    # D9 turns to Metal3 at the mirror's gates, so that it may cross the PG riser.
    d9_rise = chip.rect("Metal4", box(d9_rise.left, d9_rise.bottom, d9_rise.right, d9_landing.top))
    chip.via("Metal3", "Metal4", span_y(d9_rise, d9_landing.bottom, d9_landing.top))
    chip.rect("Metal3", hull([d9_landing, span_y(d9_rise, d9_landing.bottom, d9_landing.top)]))
    chip.via("Metal1", "Metal3", d9_landing, pad=grow(d9_landing, 0.1, 0))
    cmfb = [(d9_rise.left, d9_rise.right), (pg_rise.left, pg_rise.right)]
    crossings += cmfb

    # SOURCE DRAINS
    # Each stack on an output bus must clear the wires crossing that bus and the stacks and jogs
    # already on it, or it shorts OUTP to OUTN.
    spans = {net: [(area.left, area.right) for area in areas] for net, areas in risers.items()}
    blocked = {"OUTP": spans["OUTP"] + spans["OUTN"] + cmfb, "OUTN": spans["OUTN"] + cmfb}
    drops = []
    for part, net in zip(sources, source_nets):
        area = part.local(box(0.3, part.unit.pins["strap"].bottom, 0.3 + min(2.0, part.unit.width - 0.6),
                              part.unit.pins["strap"].top))
        low, high = free_span((area.left, area.right), cmfb, 0.6, (part.pin("strap").left, part.pin("strap").right))
        drops.append((span_x(area, low, high), net))
        if net == "OUTP":
            blocked["OUTN"].append((low, high))
    # A jog along a bus must also stay between the Metal4 columns that cross that bus.
    columns = {"OUTP": cmfb, "OUTN": cmfb + [(area.left, area.right) for area, net in drops if net == "OUTP"]}
    for area, net in drops:
        chip.via("Metal2", "Metal4", area)
        chip.rect("Metal4", box(area.left, track[net][0], area.right, area.top))
        walls = (max([high for low, high in columns[net] if high <= area.left], default=-math.inf) + 0.6,
                 min([low for low, high in columns[net] if low >= area.right], default=math.inf) - 0.6)
        low, high = free_span((area.left, area.right), blocked[net], 0.6, walls)
        jog = chip.rect("Metal4", box(min(low, area.left), track[net][0], max(high, area.right), track[net][1]))
        chip.via("Metal2", "Metal4", box(low, track[net][0], high, track[net][1]))
        blocked[net].append((jog.left, jog.right))

    # CAPACITORS
    # CP and CN lie over the core and CCP and CCN over the current sources, so all wiring under
    # them stays on Metal4 and below.
    caps = {}
    for name, sign in (("CP", -1), ("CN", 1), ("CCP", -1), ("CCN", 1)):
        capacitor = Capacitor(chip, *size(name))
        plate = capacitor.pins["plate"]
        if name in ("CP", "CN"):
            x = -0.5 - plate.right if sign < 0 else 0.5 - plate.left
            y = core.top - plate.top
        else:
            x = -2.0 - plate.right if sign < 0 else 2.0 - plate.left
            y = core.top + 1.0 - plate.bottom
        caps[name] = Part(chip, capacitor, pya.DTrans(snap(x), snap(y)))

    # Gate tabs and RF pins
    # A tab drops from the lower edge of its plate where the GP and GN tracks pass below the
    # plates, and stands beside the plate where they run under it.
    plates = {name: caps[name].pin("plate") for name in ("CP", "CN")}
    edge = max(plates["CN"].right, -plates["CP"].left)
    inner = min(plates["CN"].left, -plates["CP"].right)
    under = max(tracks["GP"][1], tracks["GN"][1]) < min(plate.bottom for plate in plates.values()) - 0.6
    either = crossings + [(-high, -low) for low, high in crossings]
    if under:
        low, high = free_span((edge - 2.4, edge - 0.4), either, 0.6, (inner + 0.4, edge - 0.4))
    else:
        low, high = free_span((edge + 0.4, edge + 2.4), either, 0.6)
    rf_pins = {}
    for name, net, port, sign in (("CP", "GP", "RFP", -1), ("CN", "GN", "RFN", 1)):
        plate = plates[name]
        edge = plate.left if sign < 0 else plate.right
        stack = box(sign * low, tracks[net][0], sign * high, tracks[net][1])
        if under:
            chip.rect("Metal5", hull([stack, span_y(stack, tracks[net][0], plate.bottom + 0.1)]))
        else:
            chip.rect("Metal5", hull([stack, box(edge - sign * 0.1, tracks[net][0], edge, tracks[net][1])]))
        chip.via("Metal2", "Metal5", stack)
        taps[net].append(stack)
        top = caps[name].pin("top")
        rf_pins[port] = box(top.center().x - 1.0, top.bottom, top.center().x + 1.0, top.bottom + 2.0)

    # Output tabs
    tabs = {}
    for name, net, sign in (("CCP", "OUTP", -1), ("CCN", "OUTN", 1)):
        plate = caps[name].pin("plate")
        edge = plate.left if sign < 0 else plate.right
        low, high = free_span((edge - 2.4, edge - 0.4) if sign < 0 else (edge + 0.4, edge + 2.4), blocked[net], 0.6)
        tabs[net] = box(low, track[net][0], high, track[net][1])
        chip.rect("Metal5", box(min(low, edge - 0.1), track[net][0], max(high, edge + 0.1), track[net][1]))
        chip.via("Metal2", "Metal5", tabs[net])

    # PG to the top plates
    middle = sources[1].pin("strap").center().y
    stack = box(-1.0, middle - 1.0, 1.0, middle + 1.0)
    chip.via("Metal2", "Metal3", box(-1.0, pg_bus.bottom, 1.0, pg_bus.top))
    chip.rect("Metal3", hull([stack, box(-1.0, pg_bus.bottom, 1.0, pg_bus.top)]))
    chip.via("Metal3", "TopMetal1", stack)
    plates = hull([caps["CCP"].pin("top"), caps["CCN"].pin("top")])
    middle = min(max(middle, plates.bottom + 1.0), plates.top - 1.0)
    bar = chip.rect("TopMetal1", box(caps["CCP"].pin("top").right - 2.0, middle - 1.0,
                                     caps["CCN"].pin("top").left + 2.0, middle + 1.0))
    chip.rect("TopMetal1", box(-1.0, min(stack.bottom, bar.bottom), 1.0, max(stack.top, bar.top)))

    # TRACKS AND BUSES
    for name, level in tracks.items():
        low = min(area.left for area in taps[name]) - 0.3
        high = max(area.right for area in taps[name]) + 0.3
        if name in ("GP", "GN"):
            low, high = min(low, -high), max(high, -low)
        chip.mark(name, "Metal2", chip.rect("Metal2", box(low, level[0], high, level[1])))
    reach = max(-tabs["OUTP"].left, tabs["OUTN"].right, -loads["RLP"].extent.left, loads["RLN"].extent.right) + 1.6
    for name, level in track.items():
        chip.mark(name, "Metal2", chip.rect("Metal2", box(-reach, level[0], reach, level[1])))

    # PORTS
    chip.port("LOP", "Metal2", box(-reach, track["LOP"][0], -reach + 1.0, track["LOP"][1]))
    chip.port("LON", "Metal2", box(reach - 1.0, track["LON"][0], reach, track["LON"][1]))
    chip.port("OUTP", "Metal2", box(-reach, track["OUTP"][0], -reach + 1.0, track["OUTP"][1]))
    chip.port("OUTN", "Metal2", box(reach - 1.0, track["OUTN"][0], reach, track["OUTN"][1]))
    chip.port("RFP", "TopMetal1", rf_pins["RFP"])
    chip.port("RFN", "TopMetal1", rf_pins["RFN"])
    ibias = min(area.left for area in taps["IBIAS"]) - 0.3
    chip.port("IBIAS", "Metal2", box(ibias, tracks["IBIAS"][0], ibias + 0.6, tracks["IBIAS"][1]))
    chip.port("VDD", "Metal1", box(source_ring.left, source_ring.top - SUPPLY_RING, source_ring.left + 2.0,
                                   source_ring.top))
    chip.port("VSS", "Metal1", box(core.left, core.bottom, core.left + 2.0, core.bottom + SUPPLY_RING))

    # NET PROBES
    named = list(zip(["M1", "M2", "M2", "M1"], gm)) + list(zip(["M7", "M8", "M8", "M7"], sources))
    named += list(zip(["M3", "M4", "M5", "M6", "M6", "M5", "M4", "M3"], sum(quad, [])))
    named += list(zip(["MB", "M13", "M9", "M10"], bias)) + [("M11", mirror_d9), ("M12", mirror_pg)]
    for name, part in named:
        chip.terminals(part, devices[name]["nets"])
    for name, part in loads.items():
        ends[name] = ((devices[name]["nets"]["p"], part.pin("p")), ("CM", part.pin("n")))
    ends["RR2"] = (("VSS", vss_head), ("VREF", vref_low))
    ends["RR1"] = (("VREF", vref_high), ("VDD", vdd_head))
    for pair in ends.values():
        for net, head in pair:
            chip.mark(net, "Metal1", head)
    for name, part in caps.items():
        chip.mark(devices[name]["nets"]["p"], "TopMetal1", part.pin("top"))
        chip.mark(devices[name]["nets"]["n"], "Metal5", part.pin("plate"))
    for net, outer, width in (("VSS", core, SUPPLY_RING), ("VSS", bias_ring, TAP_RING),
                              ("VDD", source_ring, SUPPLY_RING)):
        chip.mark(net, "Metal1", box(outer.left, outer.bottom, outer.left + width, outer.top))

    chip.check()
    chip.write(out_path)


build(globals().get("design", "design/mixer.json"), globals().get("out", "build/gds/mixer_core.gds"))

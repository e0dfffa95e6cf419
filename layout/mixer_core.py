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
GATE_PAD = 0.4
UNIT_GAP = 0.6
AXIS_GAP = 0.8
RISER_GAP = 0.9
RISER = 0.3
LOP_AXIS = 0.44
LO_FEED = 1.6
PMOS_AXIS_GAP = 1.2
BAR = 0.72
BAR_GAP = 0.36
SUPPLY_RING = 1.0
TAP_RING = 0.5
RING_CLEAR = 0.6
CHANNEL_GAP = 0.8
SIDE_GAP = 0.8
SIDE_RISE = 2.5
TRACK = 0.6
TRACK_GAP = 0.5
WIDE = 1.0
NARROW = 0.5
RES_GAP = 0.5
RES_HEADS = 1.22
PG_STACK = 1.64
DIODE_PATCH = 1.4
PG_PAD = 0.6
VREF_TAB = 1.4
CAP_AXIS_GAP = 0.5
PG_AXIS_GAP = 2.0
MIM_GAP = 0.6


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
    # A narrow unit keeps its drain strap over the drain columns, so that it does not run beside
    # its neighbour.
    def __init__(self, chip, name, model, finger, length, fingers, bus, narrow=False):
        kind = "pmos" if model.endswith("pmos") else "nmos"
        device = chip.pcell(kind, w=microns(finger * fingers), l=microns(length), ng=fingers)
        self.cell = chip.layout.create_cell(name)
        chip.insert(device, pya.DTrans(), self.cell)
        self.activ = chip.extent(device, "Activ")
        self.width = self.activ.width()
        self.finger = height = self.activ.height()
        columns = sorted({round(piece.center().x, 3) for piece in chip.pieces(device, "Metal1")})
        gates = chip.pieces(device, "GatPoly")

        # S/D stripes
        for number, x in enumerate(columns):
            chip.rect("Metal1", box(x - STRIPE / 2, 0, x + STRIPE / 2, height), self.cell)
            if number % 2 == 0:
                chip.rect("Metal1", box(x - STRIPE / 2, -BUS_GAP, x + STRIPE / 2, 0), self.cell)
            else:
                half = STRIPE / 2 if height > 0.75 else 0.145
                chip.via("Metal1", "Metal2", box(x - half, STRAP_INSET, x + half, height - STRAP_INSET), self.cell)

        # Gate bar
        middle = (gates[0].left + gates[-1].right) / 2
        bar = box(min(gates[0].left, middle - 0.15), height + POLY_BAR[0],
                  max(gates[-1].right, middle + 0.15), height + POLY_BAR[1])
        chip.rect("GatPoly", bar, self.cell)
        chip.via("GatPoly", "Metal1", bar, self.cell)

        self.body = hull([self.activ, bar])
        drains = columns[1::2]
        strap = box(0, STRAP_INSET, self.width, height - STRAP_INSET)
        if narrow:
            strap = span_x(strap, max(0, drains[0] - 0.3), min(self.width, drains[-1] + 0.3))
        self.pins = {
            "gate": chip.rect("Metal1", span_y(bar, height + GATE_STRAP[0], height + GATE_STRAP[1]), self.cell),
            "bus": chip.rect("Metal1", box(0, -BUS_GAP - bus, self.width, -BUS_GAP), self.cell),
            "strap": chip.rect("Metal2", strap, self.cell),
        }


class Finger:
    # Every S/D column gets its own Metal2 strap, and the gate is contacted at both ends of the poly.
    def __init__(self, chip, name, finger, length, fingers):
        device = chip.pcell("nmos", w=microns(finger * fingers), l=microns(length), ng=fingers)
        self.cell = chip.layout.create_cell(name)
        chip.insert(device, pya.DTrans(), self.cell)
        self.activ = chip.extent(device, "Activ")
        self.width = self.activ.width()
        self.finger = height = self.activ.height()
        gates = chip.pieces(device, "GatPoly")

        # S/D columns
        self.columns = []
        for x in sorted({round(piece.center().x, 3) for piece in chip.pieces(device, "Metal1")}):
            strap = box(x - STRIPE / 2, STRAP_INSET, x + STRIPE / 2, height - STRAP_INSET)
            chip.rect("Metal1", box(x - STRIPE / 2, 0, x + STRIPE / 2, height), self.cell)
            chip.via("Metal1", "Metal2", strap, self.cell)
            self.columns.append(chip.rect("Metal2", strap, self.cell))

        # Gate bars at both ends
        middle = (gates[0].left + gates[-1].right) / 2
        left = min(gates[0].left, middle - 0.15)
        right = max(gates[-1].right, middle + 0.15)
        bars = []
        self.pins = {}
        for end, poly, strap in (("top", (height + POLY_BAR[0], height + POLY_BAR[1]),
                                  (height + GATE_STRAP[0], height + GATE_STRAP[1])),
                                 ("bottom", (-POLY_BAR[1], -POLY_BAR[0]), (-GATE_STRAP[1], -GATE_STRAP[0]))):
            bar = chip.rect("GatPoly", box(left, poly[0], right, poly[1]), self.cell)
            chip.via("GatPoly", "Metal1", bar, self.cell)
            bars.append(bar)
            self.pins[end] = chip.rect("Metal1", box(min(left, middle - GATE_PAD / 2), strap[0],
                                                     max(right, middle + GATE_PAD / 2), strap[1]), self.cell)
        self.body = hull([self.activ] + bars)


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


def mirror(area):
    return box(-area.right, area.bottom, -area.left, area.top)


def finger_width(device):
    # Round to 10 nm, as the kit's PCells leave out the contacts of narrow fingers off that grid.
    return round(device["w"] * 1e6 / device["ng"] / 0.01) * 0.01


def segments(length, room, odd):
    # The rppd heads and implant add RES_HEADS to each segment's outline.
    if room <= RES_HEADS + 1.0:
        raise RuntimeError(f"no room for a resistor segment in {room:.2f} um")
    count = max(1, math.ceil(length / (room - RES_HEADS)))
    if (count % 2 == 1) != odd:
        count += 1
    return count


def serpentine(chip, width, length, count, start, base, direction, first_join, head_level=None):
    # Neighbouring segments are joined at their heads, first at first_join ("p" below or "n" above).
    # With head_level the lower heads are centred on that height instead of the outline on base.
    unit = Resistor(chip, width, length / count)
    outline = unit.cell.dbbox()
    if head_level is not None:
        base = head_level - (unit.pins["p"].center().y - outline.bottom)
    parts = []
    edge = start
    for _ in range(count):
        left = edge if direction > 0 else edge - outline.width()
        parts.append(Part(chip, unit, pya.DTrans(snap(left - outline.left), snap(base - outline.bottom))))
        edge += direction * (outline.width() + RES_GAP)
    other = "n" if first_join == "p" else "p"
    for number in range(count - 1):
        head = first_join if number % 2 == 0 else other
        chip.rect("Metal1", hull([parts[number].pin(head), parts[number + 1].pin(head)]))
    last = first_join if count % 2 else other
    return parts, parts[0].pin(other), parts[-1].pin(last)


def drop_to(chip, head, level):
    chip.rect("Metal1", box(head.left, min(head.bottom, level[0]), head.right, max(head.top, level[1])))
    chip.via("Metal1", "Metal2", box(head.left, level[0], head.right, level[1]))


def bar_classes(count, sinks):
    # An OUTP bar at level i is matched by an OUTN bar at level count - 1 - i, so that both outputs
    # reach their risers over the same mean length of drain strap. That holds for whole pairs of
    # blocks, so the levels left over in each half go to TP and TN. Short fingers with room for less
    # than a pair, or for no VSS bar in each half, get a partial pattern and a VSS bar in the middle.
    blocks = [["T", "P", "N"] + sinks, ["T", "N", "P"] + sinks]
    pattern = [name for block in blocks for name in block]
    whole = count // 2 // len(pattern) * len(pattern)
    if whole:
        first = pattern * (whole // len(pattern)) + ["T"] * (count // 2 - whole)
    else:
        first = [pattern[number % len(pattern)] for number in range(count // 2)]
    middle = ["V"] if sinks and "V" not in first else ["T"] if count % 2 else []
    swap = {"P": "N", "N": "P"}
    return first + middle + [swap.get(name, name) for name in reversed(first)]


def build(design_path, out_path):
    design = json.loads(Path(design_path).read_text())
    devices = {device["name"]: device for device in design["devices"]}
    chip = Chip(design["cell"])
    units = {}

    def size(name):
        return devices[name]["w"] * 1e6, devices[name]["l"] * 1e6

    def key(name):
        device = devices[name]
        return (device["model"], finger_width(device), round(device["l"] * 1e6, 4), device["ng"])

    def same(first, second):
        measure = key if first.startswith("M") else size
        if measure(first) != measure(second):
            raise RuntimeError(f"{first} and {second} differ in size, so they cannot be drawn as mirror images")

    def unit(name, bus=WIDE, narrow=False):
        label = key(name) + (bus, narrow)
        if label not in units:
            units[label] = Mos(chip, f"{name.lower()}_{devices[name]['ng']}f", devices[name]["model"], *key(name)[1:],
                               bus, narrow)
        return units[label]

    def finger(name):
        label = ("core",) + key(name)
        if devices[name]["model"] != "sg13_lv_nmos":
            raise RuntimeError(f"{name} must be an sg13_lv_nmos to stand in the core row")
        if label not in units:
            units[label] = Finger(chip, f"core_{devices[name]['ng']}f", *key(name)[1:])
        return units[label]

    def stub(part, width=0.6):
        gate = part.unit.pins["gate"]
        width = min(width, gate.width())
        return part.local(box(gate.right - width, gate.bottom, gate.right, gate.top))

    for first, second in (("M1", "M2"), ("M3", "M5"), ("M4", "M6"), ("M7", "M8"), ("M9", "M10"),
                          ("RBP", "RBN"), ("RLP", "RLN"), ("CP", "CN"), ("CCP", "CCN")):
        same(first, second)

    # CORE ROW
    # From the axis outwards the left half holds M3, M4 and M1, and the right half their mirror images
    # M5, M6 and M2. Columns alternate from the inner edge of each unit, and the outer column of M1 is
    # always its source, which a Metal1 sheet ties to the ring.
    first = "d" if devices["M1"]["ng"] % 2 else "s"
    inner = {"M3": "d", "M4": "s", "M1": first, "M5": "d", "M6": "s", "M2": first}
    partner = {"M3": "M5", "M4": "M6", "M1": "M2"}
    core, columns = {}, []
    edge = 0.0
    for name, gap in (("M3", AXIS_GAP / 2), ("M4", UNIT_GAP), ("M1", RISER_GAP)):
        left_unit = finger(name)
        left = -(edge + gap) - left_unit.width
        core[name] = Part(chip, left_unit, pya.DTrans(snap(left), 0.0))
        core[partner[name]] = Part(chip, finger(partner[name]), pya.DTrans(pya.DTrans.M90, snap(-left), 0.0))
        edge = -left
    for name, part in core.items():
        nets = devices[name]["nets"]
        other = "s" if inner[name] == "d" else "d"
        placed = sorted((part.local(column) for column in part.unit.columns), key=lambda item: abs(item.center().x))
        for number, column in enumerate(placed):
            net = nets[inner[name] if number % 2 == 0 else other]
            columns.append((net, column))
            chip.mark(net, "Metal2", column)
        for end in ("top", "bottom"):
            chip.mark(nets["g"], "Metal1", part.pin(end))
    top = {name: part.pin("top") for name, part in core.items()}
    bottom = {name: part.pin("bottom") for name, part in core.items()}
    activ = {name: part.local(part.unit.activ) for name, part in core.items()}

    # LOP on the axis
    lop_via = box(-LO_FEED / 2, bottom["M3"].bottom - 0.25 - 0.6, LO_FEED / 2, bottom["M3"].bottom - 0.25)
    for level in (top, bottom):
        chip.rect("Metal1", box(level["M3"].left, level["M3"].bottom, level["M5"].right, level["M3"].top))
    lop_axis = chip.rect("Metal1", box(-LOP_AXIS / 2, lop_via.bottom, LOP_AXIS / 2, top["M3"].top))
    chip.via("Metal1", "Metal3", lop_via, pad=lop_via)

    # LON frame
    # LON enters on the axis like LOP, so that its port at one end of the bus favours neither side.
    middle = (activ["M1"].right + activ["M4"].left) / 2
    lon_riser = box(middle - RISER / 2, bottom["M4"].bottom, middle + RISER / 2, top["M4"].top)
    lon_risers = [chip.rect("Metal2", lon_riser), chip.rect("Metal2", mirror(lon_riser))]
    for level in (top, bottom):
        chip.rect("Metal2", box(lon_riser.left, level["M4"].bottom, -lon_riser.left, level["M4"].top))
        for name in ("M4", "M6"):
            chip.via("Metal1", "Metal2", level[name])
    lon_via = box(-LO_FEED / 2, bottom["M4"].bottom, LO_FEED / 2, bottom["M4"].top)
    chip.via("Metal2", "Metal4", lon_via, pad=lon_via)

    # GP and GN risers
    gp_riser = box(activ["M1"].left - 0.35 - RISER, bottom["M1"].bottom, activ["M1"].left - 0.35, top["M1"].top)
    gate_risers = {"GP": chip.rect("Metal2", gp_riser), "GN": chip.rect("Metal2", mirror(gp_riser))}
    for level in (top, bottom):
        stub_area = box(gp_riser.left, level["M1"].bottom, level["M1"].right, level["M1"].top)
        for area in (stub_area, mirror(stub_area)):
            chip.rect("Metal2", area)
        chip.via("Metal1", "Metal2", level["M1"])
        chip.via("Metal1", "Metal2", level["M2"])

    # Core ring
    content = hull([part.extent for part in core.values()] + list(top.values()) + list(bottom.values())
                   + lon_risers + list(gate_risers.values()) + [lop_via])
    core_ring = ring(chip, grow(content, RING_CLEAR), SUPPLY_RING, substrate=True)
    core_inner = grow(core_ring, -SUPPLY_RING)
    outer_vss = min((column for net, column in columns if net == "VSS"), key=lambda item: item.left)
    sheet = box(core_inner.left, activ["M1"].bottom, outer_vss.right, activ["M1"].top)
    for area in (sheet, mirror(sheet)):
        chip.rect("Metal1", area)

    # Drain and source bars
    # Horizontal Metal3 bars join the straps of one net across the row. The OUTP and OUTN bars
    # cross the axis, so they take turns in height, while TP and TN share theirs.
    common = box(max(area.left for area in activ.values()), max(area.bottom for area in activ.values()),
                 min(area.right for area in activ.values()), min(area.top for area in activ.values()))
    vss_columns = [column for net, column in columns if net == "VSS" and column.center().x < 0]
    sinks = ["V"] if len(vss_columns) > 1 else []
    low, high = common.bottom + 2 * STRAP_INSET, common.top - 2 * STRAP_INSET
    classes = bar_classes(int((high - low + BAR_GAP) / (BAR + BAR_GAP) + 1e-6), sinks)
    if classes.count("P") < 2:
        raise RuntimeError(f"core fingers of {common.height():.2f} um leave too few bar levels for OUTP and OUTN")
    pitch = (high - low - BAR) / (len(classes) - 1)
    outp_riser_column = min((column for net, column in columns if net == "OUTP"), key=lambda item: item.left)
    bar_groups = {"T": [["TP"], ["TN"]], "P": [["OUTP"]], "N": [["OUTN"]], "V": [["VSS"]]}
    lowest_p = None
    for number, name in enumerate(classes):
        y = low + number * pitch
        for nets in bar_groups[name]:
            for side in ((-1, 1) if name == "V" else (0,)):
                chosen = [column for net, column in columns if net in nets
                          and (side == 0 or column.center().x * side > 0)]
                if not chosen:
                    continue
                chip.rect("Metal3", box(min(item.left for item in chosen), y,
                                        max(item.right for item in chosen), y + BAR))
                for column in chosen:
                    area = span_y(column, y, y + BAR)
                    if column in (outp_riser_column, mirror(outp_riser_column)):
                        chip.via("Metal2", "Metal4", area, pad=area)
                    else:
                        chip.via("Metal2", "Metal3", area)
        if name == "P" and lowest_p is None:
            lowest_p = y

    # GATE BIAS RESISTORS
    # RBP stands outside the core ring with its GP head level with the lower gate stubs of M1. It may
    # rise SIDE_RISE above the ring, so that the sizes of today need no bend.
    width, length = size("RBP")
    level = bottom["M1"]
    count = segments(length, core_ring.top + SIDE_RISE - level.bottom, odd=True)
    gate_bias = {}
    for name, net, sign in (("RBP", "GP", -1), ("RBN", "GN", 1)):
        start = core_ring.left - SIDE_GAP if sign < 0 else core_ring.right + SIDE_GAP
        gate_bias[name] = serpentine(chip, width, length, count, start, 0.0, sign, "n", head_level=level.center().y)
        parts, gate_head, bias_head = gate_bias[name]
        riser = gate_risers[net]
        chip.rect("Metal2", hull([span_y(gate_head, level.bottom, level.top), span_y(riser, level.bottom, level.top)]))
        chip.via("Metal1", "Metal2", span_y(gate_head, level.bottom, level.top))
        chip.via("Metal1", "Metal3", bias_head, pad=grow(bias_head, 0.1, 0))
        chip.mark(net, "Metal1", gate_head)
        chip.mark("IBIAS", "Metal1", bias_head)
    lower = hull([core_ring] + [part.extent for parts, _, _ in gate_bias.values() for part in parts])

    # OUTPUT CHANNEL
    # Both risers start at the lowest OUTP bar, so the OUTN riser hangs below its own lowest bar and
    # stays the mirror image of the OUTP riser.
    channel = (lower.top + CHANNEL_GAP, lower.top + CHANNEL_GAP + WIDE)
    outp_riser = box(outp_riser_column.center().x - 0.2, lowest_p, outp_riser_column.center().x + 0.2, channel[1])
    for area in (outp_riser, mirror(outp_riser)):
        chip.rect("Metal4", area)
        landing = span_y(area, *channel)
        chip.via("Metal2", "Metal4", landing, pad=landing)

    # PMOS BLOCK
    m7, m8, m11, m12 = unit("M7"), unit("M8"), unit("M11", narrow=True), unit("M12", narrow=True)
    source_inner = channel[1] + CHANNEL_GAP + SUPPLY_RING
    source_origin = source_inner + WIDE + BUS_GAP
    m11_left = -PMOS_AXIS_GAP / 2 - m11.width
    m7_left = m11_left - UNIT_GAP - m7.width
    m7p = place(chip, m7, m7_left, source_origin)
    m11p = place(chip, m11, m11_left, source_origin)
    m12p = place(chip, m12, PMOS_AXIS_GAP / 2, source_origin, mirror=True)
    m8p = place(chip, m8, -m7_left - m8.width, source_origin, mirror=True)
    sources = [m7p, m11p, m12p, m8p]

    # D9 gates
    # The diode patch of M11 and the PG riser of M12 are mirror images up to the gate straps, so M7
    # and M8 see the same metal beside them.
    d9_gate = m11p.pin("gate")
    chip.rect("Metal1", box(d9_gate.right, d9_gate.bottom, m12p.pin("gate").left, d9_gate.top))
    strap = m11p.pin("strap")
    inner_edge = m11p.local(m11.activ).right
    d9_patch = chip.rect("Metal2", box(min(strap.left, inner_edge - DIODE_PATCH), strap.top - 0.2, inner_edge,
                                       d9_gate.top))
    if d9_gate.right - d9_patch.left < 0.4:
        raise RuntimeError("M11 is too narrow for its diode patch to reach its gate strap")
    chip.via("Metal1", "Metal2", span_x(d9_gate, d9_patch.left, d9_gate.right))

    # PG bar
    pg_low = max(part.pin("gate").top for part in sources) + 0.35
    pg_bar = chip.rect("Metal2", box(m7p.pin("gate").left, pg_low, m8p.pin("gate").right, pg_low + TRACK))
    for part in (m7p, m8p):
        gate = part.pin("gate")
        chip.rect("Metal2", box(gate.left, gate.bottom, gate.right, pg_bar.top))
        chip.via("Metal1", "Metal2", gate)
    strap = m12p.pin("strap")
    inner_edge = m12p.local(m12.activ).left
    chip.rect("Metal2", box(inner_edge, strap.top - 0.2, max(strap.right, inner_edge + DIODE_PATCH), pg_bar.top))
    # PG stack
    # Only the TopMetal1 pad needs the full width, so the pads below it stay small and leave room
    # for the D9 and PG risers close to the axis.
    pg_stack = box(-PG_STACK / 2, pg_bar.bottom, PG_STACK / 2, pg_bar.bottom + PG_STACK)
    pg_pad = box(-PG_PAD / 2, pg_stack.center().y - PG_PAD / 2, PG_PAD / 2, pg_stack.center().y + PG_PAD / 2)
    chip.rect("Metal2", span_y(pg_pad, pg_bar.bottom, pg_pad.top))
    chip.via("Metal2", "Metal5", pg_pad, pad=pg_pad)
    chip.via("Metal5", "TopMetal1", pg_stack)

    # Source ring and well
    content = hull([part.extent for part in sources] + [pg_bar, pg_stack])
    source_ring = ring(chip, box(content.left - RING_CLEAR, source_inner, content.right + RING_CLEAR,
                                 content.top + RING_CLEAR), SUPPLY_RING, substrate=False)
    nwell = chip.rect("NWell", grow(source_ring, 0.31))
    for group in ([m7p, m11p], [m12p, m8p]):
        area = hull(part.local(part.unit.activ) for part in group)
        chip.rect("pSD", box(area.left - 0.18, area.bottom - 0.3, area.right + 0.18, area.top + 0.3))
    # The source buses stand on the ring's bottom side, which joins them. We draw no Metal1 bar
    # across them, as it would run beside that side and give the extracted VDD network a second
    # path between any two taps, which ties every tap to every other with its own resistor.

    # Source drains
    for part in (m7p, m8p):
        strap = part.unit.pins["strap"]
        area = part.local(box(0.3, strap.bottom, 0.3 + min(2.0, part.unit.width - 0.6), strap.bottom + 2.0))
        chip.via("Metal2", "Metal4", area, pad=area)
        chip.rect("Metal4", box(area.left, channel[0], area.right, area.top))
        landing = box(area.left, channel[0], area.right, channel[1])
        chip.via("Metal2", "Metal4", landing, pad=landing)

    # SIDE BANDS BESIDE THE PMOS BLOCK
    band_base = channel[1] + CHANNEL_GAP
    room = source_ring.top - band_base
    width, length = size("RLP")
    count = segments(length, room, odd=True)
    loads = {}
    for name, sign in (("RLP", -1), ("RLN", 1)):
        start = nwell.left - SIDE_GAP if sign < 0 else nwell.right + SIDE_GAP
        loads[name] = serpentine(chip, width, length, count, start, band_base, sign, "n")
        drop_to(chip, loads[name][1], channel)
    start = max(part.extent.right for part in loads["RLN"][0]) + SIDE_GAP
    width, length = size("RR2")
    reference = serpentine(chip, width, length, segments(length, room, odd=False), start, band_base, 1, "p")

    # VDD line
    # MR reaches VDD through a Metal2 line over the top side of the ntap ring.
    vdd_line = (source_ring.top - SUPPLY_RING + 0.1, source_ring.top - 0.1)
    vdd_area = box(source_ring.left + SUPPLY_RING, vdd_line[0], source_ring.right - SUPPLY_RING, vdd_line[1])
    chip.mark("VDD", "Metal2", chip.rect("Metal2", vdd_area))
    chip.via("Metal1", "Metal2", vdd_area)
    side = hull([part.extent for parts, _, _ in list(loads.values()) + [reference] for part in parts]
                + [part.extent for parts, _, _ in gate_bias.values() for part in parts])

    # IBIAS risers
    # The frame is drawn in mirror images, so it stands clear of the wider side band.
    ibias_x = -max(-side.left, side.right) - SIDE_GAP - TRACK / 2

    # LINES ABOVE THE PMOS BLOCK
    lines = {}
    base = source_ring.top + 0.6
    for name in ("IBIAS", "CM", "VREF"):
        lines[name] = (base, base + TRACK)
        base += TRACK + TRACK_GAP
    for name in ("RLP", "RLN"):
        drop_to(chip, loads[name][2], lines["CM"])
    drop_to(chip, reference[1], lines["VREF"])
    for name in ("RBP", "RBN"):
        head = gate_bias[name][2]
        x = ibias_x if head.center().x < 0 else -ibias_x
        chip.rect("Metal3", hull([head, box(x - TRACK / 2, head.bottom, x + TRACK / 2, head.top)]))
        chip.rect("Metal3", box(x - TRACK / 2, head.bottom, x + TRACK / 2, lines["IBIAS"][1]))
        chip.via("Metal2", "Metal3", box(x - TRACK / 2, lines["IBIAS"][0], x + TRACK / 2, lines["IBIAS"][1]))

    # BIAS BLOCK
    # MR stands outside the row, which stays centred on the axis under the D9 and PG risers.
    bias_units = [unit(name, bus=NARROW) for name in ("MB", "M9", "M10", "M13")]
    mr_unit = unit("MR", bus=NARROW)
    bias_base = base - TRACK_GAP + 0.6
    bias_origin = bias_base + TAP_RING + RING_CLEAR + max(item.finger + GATE_STRAP[1] for item in bias_units + [mr_unit])
    bias = row(chip, list(zip(bias_units, (False, False, True, True))), 0, bias_origin, flip=True)
    mr = place(chip, mr_unit, bias[-1].extent.right + UNIT_GAP, bias_origin, mirror=True, flip=True)
    bias.append(mr)
    mb, m9, m10, m13, _ = bias

    # VREF tab of MR
    # The source bus of MR runs out past its outer edge to a Metal3 riser down to the VREF line.
    bus = mr.pin("bus")
    vref_tab = chip.rect("Metal1", box(bus.left, bus.bottom, bus.right + VREF_TAB, bus.top))
    vref_riser = box(vref_tab.right - TRACK, vref_tab.bottom, vref_tab.right, vref_tab.top)
    chip.via("Metal1", "Metal3", vref_riser, pad=vref_riser)

    bias_ring = ring(chip, grow(hull([part.extent for part in bias] + [vref_tab]), RING_CLEAR), TAP_RING,
                     substrate=True)
    bias_inner = grow(bias_ring, -TAP_RING)
    chip.rect("Metal1", box(bias_inner.left, mb.pin("bus").bottom, mb.pin("bus").right, mb.pin("bus").top))
    chip.rect("Metal1", box(m13.pin("bus").left, m13.pin("bus").bottom, m13.pin("bus").right, bias_ring.top))
    chip.rect("Metal3", box(vref_riser.left, lines["VREF"][0], vref_riser.right, vref_riser.top))
    chip.via("Metal2", "Metal3", box(vref_riser.left, lines["VREF"][0], vref_riser.right, lines["VREF"][1]))

    # Tail and replica diode
    tail_bus = chip.rect("Metal1", hull([m9.pin("bus"), m10.pin("bus")]))
    tail_strip = box(tail_bus.left, tail_bus.bottom + 0.05, tail_bus.right, tail_bus.top - 0.05)
    strap = m13.pin("strap")
    chip.rect("Metal2", hull([box(strap.left + 0.1, strap.bottom, strap.right - 0.1, strap.top),
                              span_x(tail_strip, strap.left + 0.1, strap.right - 0.1)]))
    chip.rect("Metal2", span_x(tail_strip, tail_bus.left, strap.right - 0.1))
    chip.via("Metal1", "Metal2", tail_strip)
    for part in (mb, mr):
        gate, strap = part.pin("gate"), part.pin("strap")
        chip.rect("Metal2", hull([gate, span_y(gate, strap.center().y - 0.2, strap.center().y + 0.2)]))
        chip.via("Metal1", "Metal2", gate)

    # Bias gates
    # The gate stub of MR runs on past the lines to the VDD line.
    for part, net in zip(bias, ("IBIAS", "CM", "VREF", "IBIAS", "VDD")):
        area = stub(part)
        if part in (mb, mr):
            chip.via("Metal2", "Metal3", area)
        else:
            chip.via("Metal1", "Metal3", area, pad=grow(area, 0.1, 0))
        line = vdd_line if net == "VDD" else lines[net]
        chip.rect("Metal3", hull([area, span_y(area, *line)]))
        chip.via("Metal2", "Metal3", span_y(area, *line))

    # D9 and PG down to the PMOS block
    # Both risers run down to the diode patch, the PG one past its landing on the PG bar, so that
    # they are mirror images beside the plates of CCP and CCN.
    x = -(PG_PAD / 2 + 0.6)
    for part, landing, net, sign in ((m9, d9_patch, "D9", 1), (m10, pg_bar, "PG", -1)):
        strap = part.pin("strap")
        if not (landing.left + 0.2 <= sign * x <= landing.right - 0.2 and strap.left <= sign * x - 0.2
                and sign * x + 0.2 <= strap.right):
            raise RuntimeError(f"the {net} riser from {part.unit.cell.name} misses its landing in the PMOS block")
        source = box(sign * x - 0.2, strap.bottom, sign * x + 0.2, strap.top)
        target = box(sign * x - 0.2, landing.bottom, sign * x + 0.2, landing.top)
        chip.via("Metal2", "Metal4", source, pad=source)
        chip.rect("Metal4", box(sign * x - 0.2, d9_patch.bottom, sign * x + 0.2, source.top))
        chip.via("Metal2", "Metal4", target, pad=target)

    # VSS FRAME
    frame_x = ibias_x - TRACK / 2 - SIDE_GAP
    frame = [box(frame_x - WIDE, core_ring.bottom, frame_x, bias_ring.top),
             box(frame_x - WIDE, core_ring.bottom, core_ring.left, core_ring.bottom + SUPPLY_RING),
             box(frame_x - WIDE, bias_ring.top - TAP_RING, bias_ring.left, bias_ring.top)]
    for area in frame:
        chip.rect("Metal1", area)
        chip.rect("Metal1", mirror(area))
    vss_head = reference[2]
    chip.via("Metal1", "Metal2", vss_head)
    chip.rect("Metal2", box(vss_head.left, vss_head.bottom, -frame_x + WIDE - 0.1, vss_head.top))
    chip.via("Metal1", "Metal2", box(-frame_x + 0.1, vss_head.bottom, -frame_x + WIDE - 0.1, vss_head.top))

    # CAPACITORS
    # CP and CN lie over the NMOS core and CCP and CCN over the PMOS block, so all wiring under them
    # stays on Metal4 and below.
    strap = m7.pins["strap"]
    out_tab = m7p.local(box(0.3, strap.top - 2.0, 0.3 + min(2.0, m7.width - 0.6), strap.top))
    caps = {}
    for name, sign in (("CP", -1), ("CN", 1), ("CCP", -1), ("CCN", 1)):
        capacitor = Capacitor(chip, *size(name))
        plate = capacitor.pins["plate"]
        gap = CAP_AXIS_GAP if name in ("CP", "CN") else PG_AXIS_GAP
        x = -gap - plate.right if sign < 0 else gap - plate.left
        if name in ("CP", "CN"):
            y = level.center().y - 0.9 - plate.bottom
        else:
            # A small CP would leave CCP short of the output tab of M7, so CCP then rises to cover it.
            y = max(caps["CP"].pin("plate").top + MIM_GAP, out_tab.top + MIM_GAP - plate.height()) - plate.bottom
        caps[name] = Part(chip, capacitor, pya.DTrans(snap(x), snap(y)))

    # Gate and output tabs
    tab = box(core_ring.left - SIDE_GAP + 0.1, level.center().y - 0.8, core_ring.left - 0.1, level.center().y + 0.8)
    for area, name in ((tab, "CP"), (out_tab, "CCP")):
        plate = caps[name].pin("plate")
        if not plate.contains(area.p1) or not plate.contains(area.p2):
            raise RuntimeError(f"the tab to {name} falls outside its plate")
        for item in (area, mirror(area)):
            chip.via("Metal2", "Metal5", item, pad=item)
            chip.rect("Metal2", item)

    # PG to the top plates
    plates = hull([caps["CCP"].pin("top"), caps["CCN"].pin("top")])
    middle = min(max(pg_stack.center().y, plates.bottom + 1.0), plates.top - 1.0)
    bar = chip.rect("TopMetal1", box(caps["CCP"].pin("top").right - 2.0, middle - 1.0,
                                     caps["CCN"].pin("top").left + 2.0, middle + 1.0))
    chip.rect("TopMetal1", box(pg_stack.left, min(pg_stack.bottom, bar.bottom), pg_stack.right,
                               max(pg_stack.top, bar.top)))

    # LINES, BUSES AND PORTS
    reach = snap(max(-chip.top.dbbox().left, chip.top.dbbox().right) + 0.5)
    lop_bus = (core_ring.bottom - 0.6 - TRACK, core_ring.bottom - 0.6)
    lon_bus = (lop_bus[0] - TRACK_GAP - TRACK, lop_bus[0] - TRACK_GAP)
    chip.rect("Metal3", box(lop_via.left, lop_bus[0], lop_via.right, lop_via.top))
    chip.via("Metal2", "Metal3", span_y(lop_via, *lop_bus))
    chip.rect("Metal4", box(lon_via.left, lon_bus[0], lon_via.right, lon_via.top))
    chip.via("Metal2", "Metal4", span_y(lon_via, *lon_bus), pad=span_y(lon_via, *lon_bus))
    wide = {"LOP": lop_bus, "LON": lon_bus, "IBIAS": lines["IBIAS"]}
    for name, level_range in wide.items():
        chip.mark(name, "Metal2", chip.rect("Metal2", box(-reach, level_range[0], reach, level_range[1])))
    out = chip.rect("Metal2", box(-reach, channel[0], outp_riser.right, channel[1]))
    chip.mark("OUTP", "Metal2", out)
    chip.mark("OUTN", "Metal2", chip.rect("Metal2", mirror(out)))
    cm_reach = max(-loads["RLP"][2].left, loads["RLN"][2].right)
    chip.mark("CM", "Metal2", chip.rect("Metal2", box(-cm_reach, lines["CM"][0], cm_reach, lines["CM"][1])))
    vref_reach = max(reference[1].right, vref_riser.right)
    chip.mark("VREF", "Metal2", chip.rect("Metal2", box(-vref_reach, lines["VREF"][0], vref_reach, lines["VREF"][1])))

    chip.port("LOP", "Metal2", box(-reach, lop_bus[0], -reach + 1.0, lop_bus[1]))
    chip.port("LON", "Metal2", box(reach - 1.0, lon_bus[0], reach, lon_bus[1]))
    chip.port("OUTP", "Metal2", box(-reach, channel[0], -reach + 1.0, channel[1]))
    chip.port("OUTN", "Metal2", box(reach - 1.0, channel[0], reach, channel[1]))
    chip.port("IBIAS", "Metal2", box(-reach, lines["IBIAS"][0], -reach + 1.0, lines["IBIAS"][1]))
    for name, port in (("CP", "RFP"), ("CN", "RFN")):
        top_plate = caps[name].pin("top")
        chip.port(port, "TopMetal1", box(top_plate.center().x - 1.0, top_plate.bottom, top_plate.center().x + 1.0,
                                          top_plate.bottom + 2.0))
    chip.port("VDD", "Metal1", box(source_ring.left, source_ring.top - SUPPLY_RING, source_ring.left + 2.0,
                                   source_ring.top))
    chip.port("VSS", "Metal1", box(core_ring.left, core_ring.bottom, core_ring.left + 2.0,
                                   core_ring.bottom + SUPPLY_RING))

    # NET PROBES
    for name, part in (("M7", m7p), ("M11", m11p), ("M12", m12p), ("M8", m8p), ("MB", mb), ("M9", m9),
                       ("M10", m10), ("M13", m13), ("MR", mr)):
        chip.terminals(part, devices[name]["nets"])
    for name, (parts, first, last) in loads.items():
        chip.mark(devices[name]["nets"]["p"], "Metal1", first)
        chip.mark("CM", "Metal1", last)
    chip.mark("VREF", "Metal1", reference[1])
    chip.mark("VSS", "Metal1", reference[2])
    for name, part in caps.items():
        chip.mark(devices[name]["nets"]["p"], "TopMetal1", part.pin("top"))
        chip.mark(devices[name]["nets"]["n"], "Metal5", part.pin("plate"))
    chip.mark("LOP", "Metal1", lop_axis)
    for net, outer, width in (("VSS", core_ring, SUPPLY_RING), ("VSS", bias_ring, TAP_RING),
                              ("VDD", source_ring, SUPPLY_RING)):
        chip.mark(net, "Metal1", box(outer.left, outer.bottom, outer.left + width, outer.top))

    chip.check()
    chip.write(out_path)


build(globals().get("design", "design/mixer.json"), globals().get("out", "build/gds/mixer_core.gds"))

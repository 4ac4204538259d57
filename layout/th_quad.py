# th_quad layout from circuits/th_quad.sp: klayout -zz -r layout/th_quad.py, from the project root, with KLAYOUT_PATH set to the kit's libs.tech/klayout

import collections
import functools
import itertools
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path.cwd()
NETLIST = ROOT / "circuits" / "th_quad.sp"
GDS = ROOT / "build" / "layout" / "th_quad.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# routing grid and rules, in nm
PITCH = 220        # Metal4 tracks
STEP = 110         # Metal3 drops
WIRE = 200
SPACE = 240        # Metal2 to Metal5 space of a wide line
DROP_SPACE = 210   # between narrow Metal3 drops
END = 145          # via centre to wire end: half a 190 nm via and a 50 nm end cap
MIN_LENGTH = 720   # Metal3/Metal4 area rule with a 200 nm wire
OVERHANG = 150     # straps past the active area
TIE = 460          # tie width, for a strap of the least Metal2 area
STRAP_NEAR, STRAP_FAR = -350, -800
ROW_GAP = 1120     # from a row's gate contacts to the next row's active area, past its straps


def overhang(width):
    """Strap overhang past an active area of width nm. A narrow device gets longer straps, so
    that its three nets find room to drop."""
    return max(OVERHANG, (1400 - width) // 10 * 5)


def fail(message):
    print(f"th_quad layout: {message}", file=sys.stderr)
    sys.exit(1)


# netlist

SCALE = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3"}


def evaluate(text, params):
    text = re.sub(r"(\d+(?:\.\d*)?)([fpnum])\b", lambda m: m[1] + SCALE[m[2]], text.strip("{}"))
    return float(eval(text, {"__builtins__": {}, "sqrt": math.sqrt, "max": max, "min": min}, params))


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = circuits[words[1]] = {
                "ports": [w for w in words[2:] if "=" not in w],
                "params": {k: float(evaluate(v, {})) for k, v in (w.split("=") for w in words[2:] if "=" in w)},
                "elements": {}}
        elif key == ".ends":
            current = None
        elif current is None or not key.startswith("x"):
            fail(f"{path.name}: can't draw '{line.strip()}'")
        else:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["elements"][words[0].lower()] = (nodes[:-1], nodes[-1], params)
    return circuits


CIRCUITS = read_netlist(NETLIST)


def sizes(circuit, name, scale):
    """PCell parameters of one device of a subcircuit, for its size parameter."""
    nodes, model, params = CIRCUITS[circuit]["elements"][name]
    values = dict(CIRCUITS[circuit]["params"], **scale)

    def um(key):
        return round(evaluate(params[key], values) * 1e6, 4)

    if model == "cap_cmim":
        return nodes, model, {"w": f"{um('w'):g}u", "l": f"{um('l'):g}u"}
    ng = int(params.get("ng", "1"))
    finger = round(um("w") / ng * 1000)
    if finger < 300 and finger % 10:
        fail(f"{circuit}/{name}: a {finger} nm finger under 0.3 um must be a multiple of 10 nm")
    return nodes, model, {"w": f"{um('w'):g}u", "l": f"{um('l'):g}u", "ng": str(ng)}


# drawing

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001
LAYOUT.technology_name = "sg13g2"


def layer(name, purpose=0):
    number, datatype = LAYERS[name]
    return LAYOUT.layer(number, purpose or datatype)


def pcell(kind, params):
    cell = LAYOUT.create_cell(kind, "SG13_dev", params)
    if cell is None:
        fail(f"the kit's {kind} PCell is missing; set KLAYOUT_PATH to the kit's libs.tech/klayout")
    return cell


def shapes_of(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def via_box(x, y, size=190):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


Strap = collections.namedtuple("Strap", "x0 x1 y")     # Metal2, any drop x inside
Pin = collections.namedtuple("Pin", "x y up owner")    # Metal3 end on a child's edge
Plate = collections.namedtuple("Plate", "box")         # Metal5, tracks pass under it
Side = collections.namedtuple("Side", "side point")    # Metal4 end on a child's side, joined by abutment


class Unroutable(Exception):
    def __init__(self, net, why):
        super().__init__(net)
        self.net, self.why = net, why


class Block:
    """One layout cell: devices, caps and child cells, wired net by net."""

    def __init__(self, name, circuit=None, scale=None):
        self.name, self.circuit, self.scale = name, circuit, scale or {}
        self.cell = LAYOUT.create_cell(name)
        self.terms = collections.defaultdict(list)
        self.metal3, self.metal4, self.blocked = [], [], []
        self.pins, self.placed = [], []
        self.frame = None

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(layer(name)).insert(db.Box(x0, y0, x1, y1))

    # devices

    def device(self, name):
        """The PCell of a MOS, its nets, its well net (None for NMOS) and its strap overhang."""
        (drain, gate, source, body), model, params = sizes(self.circuit, name, self.scale)
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        if kind == "nmos" and body != "VSS":
            fail(f"{self.name}/{name}: an NMOS body must be VSS, the substrate")
        device = pcell(kind, params)
        active = db.Region(device.begin_shapes_rec(layer("Activ")))
        channels = db.Region(device.begin_shapes_rec(layer("GatPoly"))) & active
        area = float(params["w"][:-1]) * float(params["l"][:-1]) * 1e6
        if channels.count() != int(params["ng"]) or abs(channels.area() - area) > 0.01 * area:
            fail(f"{self.name}/{name}: the PCell drew {channels.count()} gates of {channels.area() / 1e6:.4g} um2 "
                 f"for {params}")
        width = active.bbox().width()
        return device, (drain, gate, source), body if kind == "pmos" else None, overhang(width)

    def mos(self, name, x, y):
        device, (drain, gate, source), _, extra = self.device(name)
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
        active = db.Region(device.begin_shapes_rec(layer("Activ"))).bbox().moved(x, y)
        strips = [strip.moved(x, y) for strip in shapes_of(device, "Metal1")]
        gates = [gate.moved(x, y) for gate in shapes_of(device, "GatPoly")]

        # sources and drains down to two straps
        for index, strip in enumerate(strips):
            level = active.bottom + (STRAP_NEAR if index % 2 == 0 else STRAP_FAR)
            middle = strip.center().x
            self.box("Metal1", strip.left, level, strip.right, strip.bottom)
            self.box("Metal1", middle - 105, level - END, middle + 105, level + END)
            self.cell.shapes(layer("Via1")).insert(via_box(middle, level))
        left, right = active.left - extra, active.right + extra
        for net, level in ((source, STRAP_NEAR), (drain, STRAP_FAR)):
            self.strap(net, left, right, active.bottom + level)

        # gate contacts above the active area
        top = active.top
        self.box("GatPoly", gates[0].left - 85, top + 155, gates[-1].right + 85, top + 455)
        for gate_box in gates:
            middle = gate_box.center().x
            self.box("Cont", middle - 80, top + 225, middle + 80, top + 385)
            self.cell.shapes(layer("Via1")).insert(via_box(middle, top + 325))
        self.box("Metal1", gates[0].center().x - 160, top + 180, gates[-1].center().x + 160, top + 470)
        self.strap(gate, left, right, top + 325)
        self.placed.append(name)
        return active, top + 480

    def strap(self, net, x0, x1, y):
        """A Metal2 terminal; it joins a strap of the same net and height on the device to its left."""
        self.box("Metal2", x0, y - WIRE // 2, x1, y + WIRE // 2)
        level = [t for terms in self.terms.values() for t in terms if isinstance(t, Strap) and t.y == y and t.x1 <= x0]
        if level:
            nearest = max(level, key=lambda t: t.x1)
            if nearest in self.terms[net] and x0 - nearest.x1 < 1300:
                self.box("Metal2", nearest.x1, y - WIRE // 2, x0, y + WIRE // 2)
                self.terms[net].remove(nearest)
                x0 = nearest.x0
        self.terms[net].append(Strap(x0, x1, y))

    def tap(self, net, x, y, height, well):
        """Substrate tie, or a well tie when well is set, with one strap like a source."""
        self.box("Activ", x, y, x + TIE, y + height)
        if not well:
            self.box("pSD", x - 100, y - 100, x + TIE + 100, y + height + 100)
        middle = x + TIE // 2
        level = y + 100
        while level + 160 <= y + height - 100:
            self.box("Cont", middle - 80, level, middle + 80, level + 160)
            last = level + 160
            level += 340
        self.box("Metal1", middle - 105, y + STRAP_NEAR - END, middle + 105, last + 50)
        self.cell.shapes(layer("Via1")).insert(via_box(middle, y + STRAP_NEAR))
        self.strap(net, x - OVERHANG, x + TIE + OVERHANG, y + STRAP_NEAR)
        return db.Box(x, y, x + TIE, y + height), y + height

    def row(self, items, x, y, tap_height):
        """Devices and ties left to right from x with their active areas on y; returns the row's top.
        A number in items is extra space in um, ("ptap",) a substrate tie, ("ntap", NET) a well tie."""
        placed, top = [], y
        for item in items:
            if isinstance(item, (int, float)):
                x += round(item * 1000)
                continue
            tie = isinstance(item, tuple)
            if tie:
                well, extra = (item[1] if item[0] == "ntap" else None), OVERHANG
            else:
                _, _, well, extra = self.device(item)
            if placed:
                last = placed[-1][1]
                x += max(540 if well == last else 1260 if well and last else 640, placed[-1][3] + SPACE + extra)
            if tie:
                active, high = self.tap(well or "VSS", x, y, tap_height, bool(well))
            else:
                active, high = self.mos(item, x, y)
            placed.append((tie, well, active, extra))
            x, top = active.right, max(top, high)

        # one NWell and one pSD for each run of PMOS
        for well, group in itertools.groupby(placed, key=lambda entry: entry[1]):
            group = list(group)
            if well is None:
                continue
            if not any(entry[0] for entry in group):
                fail(f"{self.name}: the NWell of {well} at x {group[0][2].left / 1000} um has no tie")
            box = functools.reduce(lambda total, entry: total + entry[2], group, db.Box())
            self.box("NWell", box.left - 310, box.bottom - 310, box.right + 310, box.top + 310)
            for tie, members in itertools.groupby(group, key=lambda entry: entry[0]):
                if not tie:
                    box = functools.reduce(lambda total, entry: total + entry[2], members, db.Box())
                    self.box("pSD", box.left - 180, box.bottom - 300, box.right + 180, box.top + 300)
        return top

    # caps

    def cap(self, name, x, y, exit, offset=0):
        """MIM with its lower left corner at x, y; the top plate leaves on one side to a Metal5 island."""
        (top_net, bottom_net), _, params = sizes(self.circuit, name, self.scale)
        device = pcell("cmim", params)
        area = float(params["w"][:-1]) * float(params["l"][:-1]) * 1e6
        if abs(db.Region(device.begin_shapes_rec(layer("MIM"))).area() - area) > 0.01 * area:
            fail(f"{self.name}/{name}: the PCell drew a MIM of another size than {params}")
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, y)))
        plate = shapes_of(device, "Metal5")[0].moved(x, y)
        upper = shapes_of(device, "TopMetal1")[0].moved(x, y)
        self.terms[bottom_net].append(Plate(plate))
        horizontal = exit in ("left", "right")
        centre = (plate.center().y if horizontal else plate.center().x) + offset
        if exit == "right":
            pad = db.Point(plate.right + 600 + 310, centre)
        elif exit == "left":
            pad = db.Point(plate.left - 600 - 310, centre)
        elif exit == "top":
            pad = db.Point(centre, plate.top + 600 + 310)
        else:
            pad = db.Point(centre, plate.bottom - 600 - 310)
        island = db.Box(pad.x - 310, pad.y - 820, pad.x + 310, pad.y + 820) if horizontal else \
            db.Box(pad.x - 820, pad.y - 310, pad.x + 820, pad.y + 310)
        self.box("Metal5", island.left, island.bottom, island.right, island.top)
        self.cell.shapes(layer("TopVia1")).insert(via_box(pad.x, pad.y, 420))
        strip = db.Box(pad.x - 820, pad.y - 820, pad.x + 820, pad.y + 820)
        strip += db.Box(upper.center().x - 820, pad.y - 820, upper.center().x + 820, pad.y + 820) if horizontal \
            else db.Box(pad.x - 820, upper.center().y - 820, pad.x + 820, upper.center().y + 820)
        self.box("TopMetal1", strip.left, strip.bottom, strip.right, strip.top)
        self.terms[top_net].append(Plate(island))
        self.placed.append(name)
        return plate + island + strip

    # children

    def child(self, block, x, y, mirror=False, instance=None, rename=None):
        """A routed block placed with its frame's lower left at x, y; its pins join the nets that
        the netlist instance gives them, or those of their own names. rename lets a block of this
        block's own devices stand for others of the same sizes, such as the N side for the P side."""
        frame = block.frame
        if mirror:
            trans = db.Trans(db.Trans.M90, x + frame.right, y - frame.bottom)
        else:
            trans = db.Trans(x - frame.left, y - frame.bottom)
        self.cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
        placed = frame.transformed(trans)
        self.blocked.append(placed)
        if instance:
            nodes, model, params = CIRCUITS[self.circuit]["elements"][instance]
            scale = {key: evaluate(value, {}) for key, value in params.items()}
            if model != block.circuit or scale != block.scale:
                fail(f"{self.name}/{instance} is a {model} {scale}, not the block {block.name}")
            nets = dict(zip(CIRCUITS[model]["ports"], nodes))
            self.placed.append(instance)
        else:
            nets = rename or {}
            elements = CIRCUITS[self.circuit]["elements"]
            for name in block.placed if block.circuit == self.circuit else ():
                other = nets.get(name, name)
                nodes, model, params = elements[name]
                if elements.get(other) != ([nets.get(node, node) for node in nodes], model, params):
                    fail(f"{self.name}: {name} can't stand for {other}")
                self.placed.append(other)
        for net, side, point in block.pins:
            where = trans * point
            if mirror and side in ("left", "right"):
                side = "right" if side == "left" else "left"
            outer = nets.get(net, net)
            if side in ("top", "bottom"):
                self.terms[outer].append(Pin(where.x, where.y, side == "top", len(self.blocked)))
            else:
                self.terms[outer].append(Side(side, where))
        return placed

    # wiring

    def free(self, boxes, net, shapes, blocked=(), space=SPACE):
        for box in boxes:
            wide = box.enlarged(db.Vector(space - 1, space - 1))
            # A net may overlap itself, on Metal3 only in line, or its vias come too close.
            if any(wide.overlaps(other) and (other_net != net or not box.touches(other) or
                                             (space == DROP_SPACE and other.center().x != box.center().x))
                   for other, other_net in shapes):
                return False
            # hold nodes keep other wires at a distance, against coupling from the clocks
            nets, track_space, drop_space = self.quiet
            margin = db.Vector(0, track_space - 1) if space == SPACE else db.Vector(drop_space - 1, 0)
            if nets and any(other_net != net and (net in nets or other_net in nets) and
                            box.enlarged(margin).overlaps(other) for other, other_net in shapes):
                return False
            if any(box.overlaps(other.enlarged(db.Vector(SPACE - 1, SPACE - 1))) for other in blocked):
                return False
        return True

    def drop(self, x, y0, y1, open_end=None):
        """Metal3 from y0 to y1 with via end caps; open_end is an end that continues a child's pin."""
        low, high = min(y0, y1), max(y0, y1)
        low_cap = 0 if open_end == low else END
        high_cap = 0 if open_end == high else END
        box = db.Box(x - WIRE // 2, low - low_cap, x + WIRE // 2, high + high_cap)
        if box.height() < MIN_LENGTH:
            grow = (MIN_LENGTH - box.height() + 9) // 10 * 5
            box = db.Box(box.left, box.bottom - (0 if open_end == low else grow),
                         box.right, box.top + (0 if open_end == high else grow))
            if box.height() < MIN_LENGTH:
                box = db.Box(box.left, box.bottom, box.right, box.bottom + MIN_LENGTH) if open_end == low \
                    else db.Box(box.left, box.top - MIN_LENGTH, box.right, box.top)
        return box

    def refuse(self, why):
        self.why = why

    def plan(self, net, terms, y, width, sides, spots, spine=None):
        """Drops, stubs and the track for net on y, or None where something is in the way."""
        drops, xs, vias = [], [] if spine is None else [spine], []
        pins = [t for t in terms if isinstance(t, Pin)]
        straps = [t for t in terms if isinstance(t, Strap)]
        plates = [t for t in terms if isinstance(t, Plate)]
        for pin in pins:
            if (pin.up and y < pin.y) or (not pin.up and y > pin.y):
                return self.refuse(f"pin at {pin.x / 1000} um faces away")
            box = self.drop(pin.x, pin.y, y, open_end=pin.y)
            clear = db.Box(box.left, box.bottom + 300, box.right, box.top) if pin.up else \
                db.Box(box.left, box.bottom, box.right, box.top - 300)
            if not self.free([box], net, self.metal3 + drops, space=DROP_SPACE) or \
                    not self.free([clear], net, [], self.blocked):
                return self.refuse(f"drop from the pin at {pin.x / 1000} um")
            drops.append((box, net))
            xs.append(pin.x)
            vias.append(("Via3", pin.x, y))
        anchors = xs or [(s.x0 + s.x1) / 2 for s in straps] or [p.box.center().x for p in plates]
        centre = sum(anchors) / len(anchors)
        for strap in straps:
            options = [k * STEP for k in range(math.ceil((strap.x0 + END) / STEP),
                                               math.floor((strap.x1 - END) / STEP) + 1)]
            middle = (strap.x0 + strap.x1) / 2 if self.spread else centre
            for x in sorted(options, key=lambda x: abs(x - middle)):
                box = self.drop(x, strap.y, y)
                if self.free([box], net, self.metal3 + drops, self.blocked, DROP_SPACE):
                    drops.append((box, net))
                    xs.append(x)
                    vias += [("Via2", x, strap.y), ("Via3", x, y)]
                    break
            else:
                return self.refuse(f"drop from the strap at {strap.x0 / 1000} um, {strap.y / 1000} um")
        pads = []
        for plate in plates:
            # under the plate the track takes a via; elsewhere a via stack and a drop contact it
            low, high = plate.box.left + END, plate.box.right - END
            target = min(max(centre if not xs else (min(xs) + max(xs)) / 2, low), high)
            x = round(target / 5) * 5
            lowest = plate.box.bottom + END + width // 2 - WIRE // 2
            contact = min(max(y, lowest), plate.box.top - END - width // 2 + WIRE // 2)
            if abs(contact - y) <= MIN_LENGTH // 2 + width // 2 + SPACE:
                # near the track a Metal4 stub joins it
                pad = db.Box(x - WIRE // 2, min(contact, y) - END, x + WIRE // 2, max(contact, y) + END)
                if not self.free([pad], net, self.metal4, self.blocked):
                    return self.refuse(f"stub to the plate at {plate.box.left / 1000} um")
                pads.append((pad, net))
            elif contact != y:
                pad = db.Box(x - WIRE // 2, contact - MIN_LENGTH // 2, x + WIRE // 2, contact + MIN_LENGTH // 2)
                box = self.drop(x, contact, y)
                if not self.free([pad], net, self.metal4, self.blocked) or \
                        not self.free([box], net, self.metal3 + drops, self.blocked, DROP_SPACE):
                    return self.refuse(f"drop from the plate at {plate.box.left / 1000} um")
                drops.append((box, net))
                pads.append((pad, net))
                vias += [("Via3", x, contact), ("Via3", x, y)]
            xs.append(x)
            vias.append(("Via4", x, contact))
        stubs = []
        for side in sides:
            if side not in ("top", "bottom"):
                continue
            edge = self.frame.top if side == "top" else self.frame.bottom
            wanted = spots.get(side)
            near = spots.get("near", centre)
            outside = self.facing.get(side, [])
            options = [wanted] if wanted is not None else \
                [x for x, other in outside if other == net] + \
                sorted(set(xs) | {k * PITCH for k in range(math.ceil((self.frame.left + 400) / PITCH),
                                                           math.floor((self.frame.right - 400) / PITCH) + 1)},
                       key=lambda x: (abs(x - near), x))
            # Pins that face the neighbour's are either in line with one of the same net or clear of all.
            options = [x for x in options if self.frame.left + 400 <= x <= self.frame.right - 400 and
                       all(x == other_x and other == net or abs(x - other_x) >= 450 for other_x, other in outside)]
            for x in options:
                box = self.drop(x, y, edge, open_end=edge)
                if self.free([box], net, self.metal3 + drops, self.blocked, DROP_SPACE):
                    drops.append((box, net))
                    xs.append(x)
                    vias.append(("Via3", x, y))
                    stubs.append((side, db.Point(x, edge)))
                    break
            else:
                return self.refuse(f"stub to the {side}")
        left, right = min(xs) - END, max(xs) + END
        if "left" in sides:
            left = self.frame.left
        if "right" in sides:
            right = self.frame.right
        if right - left < MIN_LENGTH:
            grow = (MIN_LENGTH - (right - left) + 9) // 10 * 5
            left, right = left - grow, right + grow
        track = db.Box(left, y - width // 2, right, y + width // 2)
        if not self.free([track], net, self.metal4, self.blocked):
            return self.refuse(f"track from {left / 1000} to {right / 1000} um")
        stubs += [(side, db.Point(left if side == "left" else right, y))
                  for side in ("left", "right") if side in sides]
        return drops, [(track, net)] + pads, vias, stubs

    def height(self, term):
        if isinstance(term, Plate):
            return min(max(term.box.center().y, self.frame.bottom), self.frame.top)
        return term.y

    def levels(self, terms):
        """Track heights for terms, the cheapest first."""
        low = math.ceil((self.frame.bottom + 400) / PITCH)
        high = math.floor((self.frame.top - 400) / PITCH)
        targets = [self.height(t) for t in terms]
        return sorted((k * PITCH for k in range(low, high + 1)),
                      key=lambda level: (sum(abs(level - t) for t in targets), level))

    def commit(self, net, found):
        drops, tracks, vias, stubs = found
        self.metal3 += drops
        self.metal4 += tracks
        self.vias += [(name, via_box(x, level)) for name, x, level in vias]
        for side, point in stubs:
            self.pins.append((net, side, point))

    def route(self, net, terms, width=WIRE, y=None, sides=(), spots=None, spine=None):
        """One track for terms; with spine ("left" or "right"), one track for each row of terms,
        joined by a Metal3 spine at that edge of the block."""
        pins = [t for t in terms if isinstance(t, Pin)]
        if len(terms) == 1 and pins and list(sides) == ["top" if pins[0].up else "bottom"]:
            # a child's pin carried straight to this block's edge
            pin = pins[0]
            edge = self.frame.top if pin.up else self.frame.bottom
            if edge != pin.y:
                box = db.Box(pin.x - WIRE // 2, min(pin.y, edge), pin.x + WIRE // 2, max(pin.y, edge))
                self.metal3.append((box, net))
            self.pins.append((net, sides[0], db.Point(pin.x, edge)))
            return
        if spine:
            x = self.frame.left + 350 if spine == "left" else self.frame.right - 350
            rows = []
            for term in sorted(terms, key=self.height):
                if rows and self.height(term) - self.height(rows[-1][-1]) < 2500:
                    rows[-1].append(term)
                else:
                    rows.append([term])
            heights = []
            for row in rows:
                for level in self.levels(row):
                    found = self.plan(net, row, level, width, (), {}, spine=x)
                    if found:
                        break
                else:
                    raise Unroutable(net, f"in the row at {self.height(row[0]) / 1000} um, last try: {self.why}")
                self.commit(net, found)
                heights.append(level)
                self.vias.append(("Via3", via_box(x, level)))
            box = db.Box(x - WIRE // 2, min(heights) - END, x + WIRE // 2, max(heights) + END)
            for side in sides:
                edge = self.frame.top if side == "top" else self.frame.bottom
                box += db.Point(x, edge)
                self.pins.append((net, side, db.Point(x, edge)))
            if not self.free([box], net, self.metal3, self.blocked, DROP_SPACE):
                raise Unroutable(net, "the spine is blocked")
            self.metal3.append((box, net))
            return
        for level in [y] if y is not None else self.levels(terms):
            found = self.plan(net, terms, level, width, sides, spots or {})
            if found:
                break
        else:
            raise Unroutable(net, f"last try: {self.why}")
        self.commit(net, found)

    def wire(self, plan, margins):
        """Check the devices against the netlist, set the frame and route every net."""
        if self.circuit and plan.get("complete", True):
            missing = set(CIRCUITS[self.circuit]["elements"]) - set(self.placed)
            if missing:
                fail(f"{self.name}: {', '.join(sorted(missing))} of {self.circuit} not placed")
        if len(set(self.placed)) != len(self.placed):
            fail(f"{self.name}: a device is placed twice")
        box = functools.reduce(lambda total, frame: total + frame, self.blocked, self.cell.bbox())
        left, bottom, right, top = (round(m * 1000) for m in margins)
        self.frame = db.Box(box.left - left, box.bottom - bottom, box.right + right, box.top + top)
        self.quiet = plan.get("quiet", ((), 0, 0))
        places, pins = plan.get("facing", ([], {}))
        self.facing = {side: [(at + self.frame.right - x if mirror else x - at + self.frame.left, net)
                              for at, mirror in places for x, net in points] for side, points in pins.items()}
        if "width" in plan:
            self.frame = db.Box(self.frame.left, self.frame.bottom, self.frame.left + round(plan["width"] * 1000),
                                self.frame.top)
            if self.frame.right < self.cell.bbox().right + 300 or any(b.right > self.frame.right for b in self.blocked):
                fail(f"{self.name}: {plan['width']} um is narrower than its content")
        ports = plan.get("ports", {})
        order = list(plan.get("order", ())) + sorted(
            (net for net in self.terms if net not in plan.get("order", ())),
            key=lambda net: (-sum(isinstance(t, Plate) for t in self.terms[net]), -len(self.terms[net]), net))
        spines = plan.get("spines", {})
        fixed = list(spines) + [net for net in order if isinstance(ports.get(net), dict) and "y" in ports[net]]
        order = fixed + [net for net in order if net not in fixed]

        # Nets are routed one by one. A net that finds no room moves to the front and all start again.
        for attempt in range(60):
            self.metal3, self.metal4, self.vias, self.pins = [], [], [], []
            # every other try, drops stay under the middle of their straps rather than near the net's middle
            self.spread = attempt % 2 == 1
            try:
                for net in order:
                    terms = [t for t in self.terms[net] if not isinstance(t, Side)]
                    port = ports.get(net, {})
                    if port == "here":
                        # the port stays where a child has it
                        term = (terms or self.terms[net])[0]
                        if isinstance(term, Side):
                            self.pins.append((net, term.side, term.point))
                        else:
                            self.pins.append((net, "top" if term.up else "bottom", db.Point(term.x, term.y)))
                        continue
                    if isinstance(port, str):
                        port = {"sides": port.split()}
                    sides = list(port.get("sides", ()))
                    for term in list(terms):
                        # a child's pin that joins the net inside the child carries the port on its own
                        side = "top" if isinstance(term, Pin) and term.up else "bottom"
                        if isinstance(term, Pin) and side in sides and \
                                any(isinstance(t, Pin) and t.owner == term.owner and t is not term for t in terms):
                            self.route(net, [term], sides=[side])
                            terms.remove(term)
                            sides.remove(side)
                    if terms:
                        self.route(net, terms, round(port.get("width", WIRE / 1000) * 1000),
                                   None if port.get("y") is None else round(port["y"] * 1000),
                                   sides, {k: round(v * 1000) for k, v in port.get("spots", {}).items()},
                                   spines.get(net))
                break
            except Unroutable as problem:
                if order.index(problem.net) <= len(fixed) or attempt == 59:
                    fail(f"{self.name}: no room for net {problem.net}, {problem.why}")
                order.remove(problem.net)
                order.insert(len(fixed), problem.net)
        for box, _ in self.metal3:
            self.box("Metal3", box.left, box.bottom, box.right, box.top)
        for box, _ in self.metal4:
            self.box("Metal4", box.left, box.bottom, box.right, box.top)
        for name, box in self.vias:
            self.cell.shapes(layer(name)).insert(box)
        return self


def label(block, net, point, side):
    """Port text and pin box on the Metal3 end or Metal4 track at point."""
    metal = "Metal3" if side in ("top", "bottom") else "Metal4"
    inward = {"top": (0, -1), "bottom": (0, 1), "left": (1, 0), "right": (-1, 0)}[side]
    x, y = point.x + inward[0] * 100, point.y + inward[1] * 100
    block.cell.shapes(layer(metal, 2)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    block.cell.shapes(layer(metal, 25)).insert(db.Text(net, x, y))


def switch(name, scale, ports, facing=([], {})):
    """Bootstrapped switch, its boost cap over its own devices."""
    block = Block(name, "th_quad_switch", scale)
    unit = math.sqrt(scale.get("size", 1))
    block.row(["xsample", "xbottom_out", "xlift_on", "xlift_late", "xbottom_low", ("ptap",)], 0, 0, 1000)
    block.row(["xpass_on", "xpass_late", "xgate_guard", "xgate_low", "xpass_off", "xgate_high", "xtop_high",
               ("ntap", "TOP")], 0, max(4000, round(5600 * unit)), 1000)
    boost = block.cap("xboost", 300, -300, "right", round(2000 * unit))
    if unit < 1:
        block.cap("xkick", boost.right + 1400, -300, "top")
    else:
        block.cap("xkick", 1500, boost.top + 1200, "right")
    return block.wire({"ports": ports, "order": ["GATE", "TOP", "BOTTOM", "PASS"], "facing": facing},
                      (0.5, 0.5, 0.5, 0.5))


def driver(name, facing_pins, outputs):
    """Slice phases, with the clock input on the side away from the outputs."""
    block = Block(name, "th_quad_driver")
    chain = [[("ptap",), "xinput_n", "xtrack_n", "xhold_n", "xlate_n"],
             [("ntap", "VDD"), "xinput_p", "xtrack_p", "xhold_p", "xlate_p"],
             [("ntap", "VDD"), "xkick_p", "xbottom_pa", "xbottom_pb", "xswing_pa", "xswing_pb"],
             [("ptap",), "xkick_n", "xbottom_na", "xbottom_nb", "xswing_na", "xswing_nb"]]
    y = 0
    for row in chain if outputs == "top" else chain[::-1]:
        y = block.row(row, 0, y, 1000) + ROW_GAP
    ports = {net: outputs for net in ("TRACK", "HOLD", "HOLD_LATE", "KICK", "TRACK_LATE", "SWING", "VDD", "VSS")}
    ports["CLK"] = "bottom" if outputs == "top" else "top"
    return block.wire({"ports": ports, "spines": {"VSS": "left", "VDD": "right"}, "facing": facing_pins},
                      (0.8, 0.5, 0.8, 0.5))


def logic(facing_pins, start):
    """The slice's reset and comparator clock, the reset switches next to the channel; its HP and
    HN pins are mirror images about the slice's middle, for it starts at x = start in the slice."""
    block = Block("th_quad_reset", "th_quad_slice")
    block.row([("ptap",), "xtrackb_n", "xresetb_n", "xckc_n", "xend_n", "xckc_pre_n"], 0, 0, 1000)
    block.row([("ntap", "VDD"), "xtrackb_p", "xresetb_p", "xckc_p", "xend_p", "xckc_pre_p"], 0, 3100, 1000)
    block.row([("ntap", "VDD"), "xreset_pa", "xreset_pb", "xreset_p", "xreset_pc", "xreset_pd"], 0, 7200, 1000)
    block.row([("ptap",), "xreset_na", "xreset_nb", "xreset_n", "xreset_nc", "xreset_nd"], 0, 11800, 1000)
    ports = {net: "top" for net in ("TRACK", "KICK", "SHORTB", "VDD", "VSS")}
    ports["CKC"] = "bottom"
    margin = 800
    offset = block.cell.bbox().left - margin - start
    ports["HP"] = {"sides": ["top"], "spots": {"top": (SLICE // 2 - HOLD_PIN + offset) / 1000}}
    ports["HN"] = {"sides": ["top"], "spots": {"top": (SLICE // 2 + HOLD_PIN + offset) / 1000}}
    return block.wire({"ports": ports, "complete": False, "spines": {"VSS": "left", "VDD": "right"},
                       "facing": facing_pins}, (margin / 1000, 0.5, margin / 1000, 0.5))


def hold(facing_pins):
    """Hold and compensation caps of the P side; the N side is the same cell mirrored."""
    block = Block("th_quad_hold", "th_quad_slice")
    plate = block.cap("xhold_p", 600, 600, "top", 2000)
    block.cap("xcomp_p", 600, plate.top + 1200, "top", 1000)
    ports = {"HP": "top bottom", "KICK": "top", "VSS": "top"}
    return block.wire({"ports": ports, "complete": False, "facing": facing_pins}, (0.5, 0.5, 0.5, 0.5))


def facing(block, at, mirror=False):
    """Bottom pins of block placed at x = at, in the coordinates of the block that places it."""
    frame = block.frame
    return [((at + frame.right - point.x) if mirror else (at + point.x - frame.left), net)
            for net, side, point in block.pins if side == "bottom"]


def quad_slice():
    """The two switches either side of their driver, the input bus above them, and below a channel
    the slice logic between the P and N caps. The P and N sides are mirror images about the
    slice's middle, and the lower blocks keep their pins clear of the upper ones', or in line."""
    middle = SLICE // 2
    switch_block = switch("th_quad_switch", {}, SWITCH_PORTS)
    # trial cells only give the widths
    trial = driver("th_quad_driver", ([], {}), "bottom")
    half = trial.frame.width() // 2
    trial.cell.delete()
    held = [(middle - HOLD_PIN, "HP"), (middle + HOLD_PIN, "HN")]
    drive = driver("th_quad_driver", ([(middle - half, False)], {"bottom": held}), "bottom")
    if drive.frame.width() != 2 * half:
        fail(f"the driver is {drive.frame.width() / 1000} um wide, not {2 * half / 1000} um")
    right = middle + half
    left = middle - half - switch_block.frame.width()
    above = [(x, "HP" if net == "OUT" else net) for x, net in facing(switch_block, left)] + \
        [(x, "HN" if net == "OUT" else net) for x, net in facing(switch_block, right, mirror=True)] + \
        facing(drive, middle - half)
    trial = logic(([], {}), middle - 8540)
    logic_width = trial.frame.width()
    trial.cell.delete()
    start = middle - logic_width // 2

    # a first cap cell only gives the width; the one placed keeps its pins clear of the switches'
    trial = hold(([], {}))
    side = start - trial.frame.width()
    trial.cell.delete()
    caps = hold(([(side, False), (SLICE - side, True)], {"top": above}))
    caps.cell.name = "th_quad_hold"
    logic_block = logic(([(start, False)], {"top": above}), start)
    if logic_block.frame.width() != logic_width:
        fail(f"the slice logic is {logic_block.frame.width() / 1000} um wide, not {logic_width / 1000} um")

    block = Block("th_quad_slice", "th_quad_slice")
    block.child(caps, side, 0)
    block.child(caps, SLICE - side - caps.frame.width(), 0, mirror=True,
                rename={"HP": "HN", "xhold_p": "xhold_n", "xcomp_p": "xcomp_n"})
    block.child(logic_block, start, 0)
    level = max(logic_block.frame.height(), caps.frame.height()) + CHANNEL
    positive = block.child(switch_block, left, level, instance="xswitch_p")
    driven = block.child(drive, middle - half, level, instance="xdriver")
    block.child(switch_block, right, level, mirror=True, instance="xswitch_n")
    bus = max(positive.top, driven.top) + 700
    ports = {"INP": {"sides": ["left", "right"], "y": bus / 1000, "width": 0.64},
             "INN": {"sides": ["left", "right"], "y": (bus + 1100) / 1000, "width": 0.64},
             "VDD": {"sides": ["left", "right"], "width": 0.64}, "VSS": {"sides": ["left", "right"], "width": 0.64},
             "SHORTB": "left right", "CLK": "top", "CKC": "bottom",
             "HP": {"sides": ["bottom"], "y": (level - 1500) / 1000},
             "HN": {"sides": ["bottom"], "y": (level - 1500) / 1000}}
    return block.wire({"ports": ports, "order": ["INP", "INN"], "quiet": (["HP", "HN"], 900, DROP_SPACE),
                       "width": SLICE / 1000}, (0, 0, 0, 2.2))


SLICE = 48000      # slice pitch
HOLD_PIN = 450     # logic's HP and HN pins either side of the slice's middle
CHANNEL = 7000
GAP = 700          # between mirrored switches, whose boost cap pads face each other on TopMetal1

# the slice's switches have their pins at the driver's side
SWITCH_PORTS = {net: {"sides": ["bottom"], "spots": {"near": 1e6}}
                for net in ("OUT", "TRACK", "TRACK_LATE", "HOLD", "HOLD_LATE", "SWING", "VDD", "VSS")}
SWITCH_PORTS["IN"] = "top"

# The sense switches are turned round: OUT (the input bus) is on top, IN (VCMS) below.
SENSE_PORTS = dict({net: "bottom" for net in SWITCH_PORTS}, OUT="top", IN="bottom")


def sense(slice_block):
    """The trim's common-mode sense pair with its driver and hold cap, and the input short.
    Its bus, supplies and SHORTB meet the first slice's at the right edge."""
    block = Block("th_quad_sense", "th_quad")
    block.row([("ptap",), "xsense_nand_b", "xsense_clock_n", "xshort_inv_n", ("ntap", "VDD"), "xsense_nand_pb",
               "xsense_clock_p", "xshort_inv_p"], 1000, 1000, 1000)
    store = block.cap("xsense_hold", 600, 600, "right", 10900)
    drive = driver("th_quad_driver_sense", ([], {}), "top")
    placed = block.child(drive, store.right + 300, 0, instance="xsense_driver")
    below = [(placed.left + point.x - drive.frame.left, net) for net, side, point in drive.pins if side == "top"]
    width = 15000
    quarter = switch("th_quad_switch_quarter", {"size": 0.25}, SENSE_PORTS,
                     ([(0, False), (width + GAP, True)], {"bottom": below}))
    if quarter.frame.width() > width:
        fail(f"the sense switch is {quarter.frame.width() / 1000} um wide, more than its {width / 1000} um")
    through = {net: point.y for net, side, point in slice_block.pins if side == "left"}
    level = through["INP"] - 1200 - quarter.frame.height()
    block.child(quarter, 0, level, instance="xsense_p")
    negative = block.child(quarter, width + GAP, level, mirror=True, instance="xsense_n")
    block.row([("ptap",), "xshort_n", ("ntap", "VDD"), "xshort_p"], max(negative.right, placed.right) + 1500,
              level + 3000, 1000)
    block.cap("xsense_comp", negative.right + 1500, placed.top + CHANNEL + 600, "right")
    ports = {net: {"sides": ["right"], "y": through[net] / 1000, "width": 0.64} for net in ("INP", "INN")}
    ports.update({net: {"sides": ["right", "top"], "y": through[net] / 1000, "width": 0.64}
                  for net in ("VDD", "VSS")})
    ports.update(SHORTB={"sides": ["right"], "y": through["SHORTB"] / 1000}, SHORT="bottom", VCMS="bottom",
                 SENSE_GATE="top", SENSE_MID="top")
    return block.wire({"ports": ports, "complete": False, "order": ["INP", "INN", "VDD", "VSS", "SHORTB"]},
                      (0.5, 2.0, 0.5, 0.5))


LOADS = [["xsense_nand_a", "xsense_nand_pa"], ["xmatch1_n", "xmatch1_p"], ["xmatch2_n", "xmatch2_p"],
         ["xmatch3_n", "xmatch3_p"]]


def top(slice_block, sense_block):
    """The sense block and four slices side by side, each slice clock's gate load above its slice."""
    block = Block("th_quad", "th_quad")
    block.child(sense_block, 0, sense_block.frame.bottom)
    start = sense_block.frame.width()
    width = slice_block.frame.width()
    clock = [point.x for net, side, point in slice_block.pins if net == "CLK"][0] - slice_block.frame.left
    for index, devices in enumerate(LOADS):
        block.child(slice_block, start + index * width, 0, instance=f"xslice{index}")
        block.row([("ptap",)] + devices[:1] + [("ntap", "VDD")] + devices[1:],
                  start + index * width + clock - 2500, max(slice_block.frame.height(), sense_block.frame.top) + 3500,
                  1000)
    ports = {f"CK{index}": "top" for index in range(4)}
    ports.update({net: "here" for net in ("INP", "INN", "SHORT", "VCMS")})
    ports.update({f"H{index}{side}": "here" for index in range(4) for side in "PN"})
    ports.update({f"CKC{index}": "here" for index in range(4)})
    ports.update(VDD={"sides": ["top"], "width": 0.64}, VSS={"sides": ["top"], "width": 0.64})
    block.wire({"ports": ports}, (0, 0, 0, 1.0))
    for net, side, point in block.pins:
        label(block, net, point, side)
    return block


def build():
    one = quad_slice()
    return top(one, sense(one))


block = build()
GDS.parent.mkdir(parents=True, exist_ok=True)
LAYOUT.write(str(GDS))
size = f"{block.frame.width() / 1000:.2f} x {block.frame.height() / 1000:.2f} um"
print(f"wrote {GDS.relative_to(ROOT)}: th_quad is {size}")

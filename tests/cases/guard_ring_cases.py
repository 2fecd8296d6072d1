#!/usr/bin/env python3
# Guard-ring test layouts

import argparse
import random
import sys

import klayout.db as db

# SG13G2 GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
MIM = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)

DBU = 0.001
GRID = 0.005
RING_WIDTH = 0.6
PSD_OVERLAP = 0.03
CONT_SIZE = 0.16
CONT_PITCH = 1.0
VIA_SIZE = 0.19
TOPVIA1_SIZE = 0.42
PAD_SIZE = 4.0
MIM_SIZE = 3.0
DEVICE_PITCH = 3.0
ROW_PITCH = 4.0
COLUMNS = 6

OFFSET = db.DCplxTrans(1.0, 0, False, 10.0, 10.0)
ROTATED = db.DCplxTrans(1.0, 90, True, 30.0, 5.0)
FAR_AWAY = db.DCplxTrans(1.0, 0, False, 60.0, 10.0)


def um(value):
    return int(round(value / DBU))


def to_dbu(dbox):
    return db.Box(um(dbox.left), um(dbox.bottom), um(dbox.right), um(dbox.top))


def square(center, size):
    half = size / 2
    return db.DBox(center.x - half, center.y - half, center.x + half, center.y + half)


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("ota1")

    def add(self, cell, spec, shape):
        if isinstance(shape, db.DBox):
            shape = to_dbu(shape)
        cell.shapes(self.layout.layer(*spec)).insert(shape)

    def label(self, cell, text_spec, pin_spec, text, where):
        self.add(cell, text_spec, db.Text(text, db.Trans(to_dbu(where).center())))
        if pin_spec is not None:
            self.add(cell, pin_spec, where)


# Draw the input pair
def draw_device(case, cell, left, bottom, gate=True, width=2.0, height=1.0, contacts=True):
    case.add(cell, ACTIV, db.DBox(left, bottom, left + width, bottom + height))
    if gate:
        middle = left + width / 2
        case.add(cell, GATPOLY, db.DBox(middle - 0.25, bottom - 0.3, middle + 0.25, bottom + height + 0.3))
    if contacts:
        for x in (left + 0.2, left + width - 0.36):
            case.add(cell, CONT, db.DBox(x, bottom + 0.42, x + CONT_SIZE, bottom + 0.58))
            case.add(cell, METAL1, db.DBox(x - 0.07, bottom + 0.35, x + CONT_SIZE + 0.07, bottom + 0.65))


def array_box():
    return db.DBox(0, -0.3, (COLUMNS - 1) * DEVICE_PITCH + 2.0, ROW_PITCH + 1.3)


def draw_pair(case, name, gates):
    pair = case.layout.create_cell(name)
    for row in range(2):
        for column in range(COLUMNS):
            draw_device(case, pair, column * DEVICE_PITCH, row * ROW_PITCH, gate=gates)
    case.label(pair, METAL1_TEXT, None, "D", db.DBox(0.13, 0.35, 0.43, 0.65))
    return pair


# Draw a substrate-tap ring
def ring_sides(inner):
    outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
    return [
        db.DBox(outer.left, outer.bottom, inner.left, outer.top),
        db.DBox(inner.right, outer.bottom, outer.right, outer.top),
        db.DBox(inner.left, outer.bottom, inner.right, inner.bottom),
        db.DBox(inner.left, inner.top, inner.right, outer.top),
    ]


def ring_contacts(inner):
    outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
    half = RING_WIDTH / 2
    spots = []
    for n in range(int((outer.height() - 2 * RING_WIDTH) // CONT_PITCH) + 1):
        y = outer.bottom + RING_WIDTH + n * CONT_PITCH
        spots += [db.DPoint(outer.left + half, y), db.DPoint(outer.right - half, y)]
    for n in range(int((outer.width() - 2 * RING_WIDTH) // CONT_PITCH) + 1):
        x = outer.left + RING_WIDTH + n * CONT_PITCH
        spots += [db.DPoint(x, outer.bottom + half), db.DPoint(x, outer.top - half)]
    size = CONT_SIZE / 2
    return [db.DBox(p.x - size, p.y - size, p.x + size, p.y + size) for p in spots]


def ring_cut(inner, cut):
    """Return the region taken out of the ring, or None."""
    if cut is None:
        return None
    outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
    if cut == "corner":
        # Leaves the right and top sides touching at one corner point only
        return db.Region(to_dbu(db.DBox(inner.right, inner.top, outer.right + 0.1, outer.top + 0.1)))
    width = cut[1]
    middle = round(outer.center().y / GRID) * GRID
    return db.Region(to_dbu(db.DBox(inner.right - 0.1, middle, outer.right + 0.1, middle + width)))


def draw_ring(case, cell, inner, spec):
    activ = db.Region()
    implant = db.Region()
    for side in ring_sides(inner):
        activ.insert(to_dbu(side))
        implant.insert(to_dbu(side.enlarged(db.DVector(PSD_OVERLAP, PSD_OVERLAP))))
        case.add(cell, METAL1, side)
    activ.merge()
    implant.merge()

    cut = ring_cut(inner, spec.get("cut"))
    cut_layer = None
    if spec.get("cut") == "corner":
        cut_layer = "activ"
    elif spec.get("cut"):
        cut_layer = spec["cut"][0]
    if cut_layer == "activ":
        activ -= cut
    if cut_layer == "psd":
        implant -= cut

    cell.shapes(case.layout.layer(*ACTIV)).insert(activ)
    if spec.get("psd", True):
        cell.shapes(case.layout.layer(*PSD)).insert(implant)
    else:
        cell.shapes(case.layout.layer(*NSD)).insert(implant)
    if spec.get("nwell"):
        case.add(cell, NWELL, inner.enlarged(db.DVector(RING_WIDTH + 0.5, RING_WIDTH + 0.5)))

    if spec.get("contacts", True):
        for contact in ring_contacts(inner):
            if cut is not None and cut_layer == "activ" and cut.interacting(db.Region(to_dbu(contact))).count():
                continue
            case.add(cell, CONT, contact)

    if spec.get("pair_label"):
        outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))
        spot = db.DBox(outer.left, outer.bottom, outer.left + RING_WIDTH, outer.bottom + RING_WIDTH)
        case.label(cell, METAL1_TEXT, METAL1_PIN, "VSS", spot)
    return inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))


def draw_tie(case, cell, outer, trans, tie):
    """Tie the ring's Metal1 at the middle of one side to a labelled wire in the top cell."""
    side = tie.get("side", "bottom")
    reach = tie.get("reach", 3.0)
    net = tie.get("net", "VSS")
    metal = tie.get("metal", 2)
    half = RING_WIDTH / 2
    middle = outer.center().x
    if side == "bottom":
        anchor = db.DPoint(middle, outer.bottom + half)
        far = db.DPoint(middle, outer.bottom - reach)
    else:
        anchor = db.DPoint(middle, outer.top - half)
        far = db.DPoint(middle, outer.top + reach)
    anchor_top = trans * anchor
    far_top = trans * far

    # Label the ring's Metal1 directly
    if metal == 1:
        spot = db.DBox(anchor_top.x - half, anchor_top.y - half, anchor_top.x + half, anchor_top.y + half)
        case.label(case.top, METAL1_TEXT, METAL1_PIN, net, spot)
        return

    # Strap up through Via1 to a Metal2 bus
    size = VIA_SIZE / 2
    if tie.get("via", True):
        case.add(cell, VIA1, db.DBox(anchor.x - size, anchor.y - size, anchor.x + size, anchor.y + size))
    strap = db.DBox(anchor_top.x - half, min(anchor_top.y, far_top.y) - 0.5,
                    anchor_top.x + half, max(anchor_top.y, far_top.y) + 0.5)
    case.add(case.top, METAL2, strap)
    bus = db.DBox(far_top.x - 6.0, far_top.y - 0.5, far_top.x + 6.0, far_top.y + 0.5)
    case.add(case.top, METAL2, bus)
    if metal == 2:
        case.label(case.top, METAL2_TEXT, METAL2_PIN, net, bus)
        return

    # Stack up to a TopMetal1 plate, with TopVia1 over a MIM plate if asked
    if metal == "top":
        spot = bus.center()
        for via, pad in ((VIA2, METAL3), (VIA3, METAL4), (VIA4, METAL5)):
            case.add(case.top, via, square(spot, VIA_SIZE))
            case.add(case.top, pad, square(spot, PAD_SIZE))
        if tie.get("mim"):
            case.add(case.top, MIM, square(spot, MIM_SIZE))
        case.add(case.top, TOPVIA1, square(spot, TOPVIA1_SIZE))
        plate = square(spot, PAD_SIZE)
        case.add(case.top, TOPMETAL1, plate)
        case.label(case.top, TOPMETAL1_TEXT, TOPMETAL1_PIN, net, plate)
        return

    # Hop up to Metal3 through Via2
    hop = db.DPoint(bus.left + 1.0, bus.center().y)
    case.add(case.top, VIA2, db.DBox(hop.x - size, hop.y - size, hop.x + size, hop.y + size))
    upper = db.DBox(hop.x - 8.0, hop.y - 0.5, hop.x + 0.5, hop.y + 0.5)
    case.add(case.top, METAL3, upper)
    case.label(case.top, METAL3_TEXT, METAL3_PIN, net, upper)


def draw_stray_label(case, net):
    bus = db.DBox(0, 0, 12.0, 1.0)
    case.add(case.top, METAL2, bus)
    case.label(case.top, METAL2_TEXT, METAL2_PIN, net, bus)


# Case table
TIED = {"tie": {}}
INNER = {"margin": 2.0}
OUTER = {"margin": 4.0}

CASES = {
    "intact": {},
    "intact_rotated": {"trans": ROTATED},
    "intact_ring_in_pair": {"rings": [{"cell": "pair", "tie": {}}]},
    "intact_label_metal1": {"rings": [{"tie": {"metal": 1}}]},
    "intact_label_metal3": {"rings": [{"tie": {"metal": 3}}]},
    "intact_label_topmetal1": {"rings": [{"tie": {"metal": "top"}}]},
    "gate_just_inside": {"extra": "just_inside"},
    "no_ring": {"rings": [], "stray_label": "VSS"},
    "ring_in_nwell": {"rings": [{"nwell": True, "tie": {}}]},
    "ring_nplus": {"rings": [{"psd": False, "tie": {}}]},
    "gap_wide": {"rings": [{"cut": ("activ", 1.0), "tie": {}}]},
    "gap_one_grid": {"rings": [{"cut": ("activ", GRID), "tie": {}}]},
    "gap_one_dbu": {"rings": [{"cut": ("activ", DBU), "tie": {}}]},
    "gap_psd_one_grid": {"rings": [{"cut": ("psd", GRID), "tie": {}}]},
    "gap_corner": {"rings": [{"cut": "corner", "tie": {}}]},
    "untied_no_via": {"rings": [{"tie": {"via": False}}]},
    "untied_no_cont": {"rings": [{"contacts": False, "tie": {}}]},
    "untied_topvia1_on_mim": {"rings": [{"tie": {"metal": "top", "mim": True}}]},
    "untied_label_in_pair": {"rings": [{"cell": "pair", "pair_label": True}]},
    "tied_to_vdd": {"rings": [{"tie": {"net": "VDD"}}]},
    "gate_outside": {"extra": "outside"},
    "gate_just_outside": {"extra": "just_outside"},
    "pair_twice": {"twice": True},
    "pair_not_placed": {"placed": False},
    "missing_pair": {"pair_name": "ota1_array"},
    "no_gates": {"gates": False},
    "two_rings_inner_tied": {"rings": [dict(INNER, tie={}), dict(OUTER)]},
    "two_rings_outer_tied": {"rings": [dict(INNER), dict(OUTER, tie={"side": "top"})]},
    "two_rings_none_tied": {"rings": [dict(INNER), dict(OUTER)], "stray_label": "VSS"},
    "two_rings_inner_open": {"rings": [dict(INNER, cut=("activ", GRID)), dict(OUTER, tie={"side": "top"})]},
}


def build(name):
    spec = CASES[name]
    case = Case()
    pair = draw_pair(case, spec.get("pair_name", "ota1_pair"), spec.get("gates", True))
    trans = spec.get("trans", OFFSET)
    if spec.get("placed", True):
        case.top.insert(db.DCellInstArray(pair.cell_index(), trans))
    if spec.get("twice"):
        case.top.insert(db.DCellInstArray(pair.cell_index(), FAR_AWAY))

    # Draw the rings around the regular array
    first_outer = None
    for ring in spec.get("rings", [TIED]):
        margin = ring.get("margin", 2.0)
        if ring.get("cell", "top") == "pair":
            cell, ring_trans = pair, trans
            inner = array_box().enlarged(db.DVector(margin, margin))
        else:
            cell, ring_trans = case.top, db.DCplxTrans()
            inner = (trans * array_box()).enlarged(db.DVector(margin, margin))
        outer = draw_ring(case, cell, inner, ring)
        if first_outer is None:
            first_outer = (inner, outer)
        if ring.get("tie") is not None:
            draw_tie(case, cell, outer, ring_trans, ring["tie"])
    if spec.get("stray_label"):
        draw_stray_label(case, spec["stray_label"])

    # Add a lone gate just inside or outside the first ring, in pair coordinates
    extra = spec.get("extra")
    if extra:
        inner, outer = [trans.inverted() * dbox for dbox in first_outer]
        middle = ROW_PITCH / 2
        if extra == "outside":
            draw_device(case, pair, outer.right + 3.0, middle)
        elif extra == "just_inside":
            draw_device(case, pair, inner.right - GRID - 0.5, middle, width=0.5, contacts=False)
        elif extra == "just_outside":
            draw_device(case, pair, outer.right + GRID, middle, width=0.5, contacts=False)
    return case


# Write broken files
GDS_HEADER = b"\x00\x06\x00\x02"
GARBLED = ("random_bytes", "random_after_header", "empty", "truncated_half", "truncated_end")


def write_garbled(name, path):
    noise = random.Random(20).randbytes(4096)
    if name == "random_bytes":
        data = noise
    elif name == "random_after_header":
        data = GDS_HEADER + noise
    elif name == "empty":
        data = b""
    else:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        data = build("intact").layout.write_bytes(options)
        if data[-4:] != b"\x00\x04\x04\x00":
            raise SystemExit("guard_ring_cases: intact layout does not end with ENDLIB")

        # Drop half the file, or only the closing ENDLIB record
        data = data[: len(data) // 2] if name == "truncated_half" else data[:-4]
    with open(path, "wb") as stream:
        stream.write(data)


# Change a copy of a real layout
def layer_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def find_ring(layout, top_name, pair_name):
    top = layout.cell(top_name)
    pair = layout.cell(pair_name)
    if top is None or pair is None:
        raise SystemExit(f"guard_ring_cases: no cell {top_name} or {pair_name}")

    gates = db.Region()
    local = layer_region(layout, pair, GATPOLY) & layer_region(layout, pair, ACTIV)
    iterator = top.begin_instances_rec()
    iterator.targets = [pair.cell_index()]
    while not iterator.at_end():
        gates += local.transformed(iterator.trans() * iterator.inst_trans())
        iterator.next()
    gates.merge()
    if gates.is_empty():
        raise SystemExit(f"guard_ring_cases: no gates of {pair_name} in {top_name}")

    taps = (layer_region(layout, top, ACTIV) & layer_region(layout, top, PSD))
    taps = (taps - layer_region(layout, top, NWELL) - layer_region(layout, top, PWELL_BLOCK)
            - layer_region(layout, top, GATPOLY)).merged(True, 0)
    rings = []
    for polygon in taps.each():
        holes = db.Region()
        for n in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
        if polygon.holes() and (gates - holes).is_empty():
            rings.append(polygon)
    if not rings:
        raise SystemExit("guard_ring_cases: no closed tap ring around the pair to change")
    ring = min(rings, key=lambda polygon: polygon.bbox().area())
    return top, gates, ring


def remove_activ(layout, top, area):
    """Take area (top coordinates) out of Activ in every cell that draws it there."""
    index = layout.find_layer(*ACTIV)
    iterator = db.RecursiveShapeIterator(layout, top, index, area.bbox(), True)
    places = {}
    while not iterator.at_end():
        places[(iterator.cell_index(), str(iterator.trans()))] = iterator.trans()
        iterator.next()
    changed = 0
    for (cell_index, _), trans in places.items():
        shapes = layout.cell(cell_index).shapes(index)
        local = area.transformed(trans.inverted())
        if (db.Region(shapes) & local).is_empty():
            continue
        kept = db.Region(shapes) - local
        shapes.clear()
        shapes.insert(kept)
        changed += 1
    return changed


def change_real(args):
    layout = db.Layout()
    layout.read(args.source)
    top, gates, ring = find_ring(layout, args.top, args.pair)
    dbu = layout.dbu
    print(f"guard_ring_cases: ring bbox {ring.bbox().to_dtype(dbu)} um")

    if args.command == "strip-ring":
        area = db.Region(ring)
    else:
        # Cut a band from outside the ring to the middle of the leftmost gate
        gate = min(gates.each(), key=lambda polygon: polygon.bbox().center().x)
        target = gate.bbox().center()
        width = max(1, int(round(args.gap / dbu)))
        band = db.Box(ring.bbox().left - 1, target.y, target.x, target.y + width)
        area = db.Region(band) & db.Region(ring)
    cells = remove_activ(layout, top, area)
    print(f"guard_ring_cases: removed {area.area() * dbu * dbu:.3f} um2 of Activ in {cells} cell(s)")
    layout.write(args.target)


def main():
    parser = argparse.ArgumentParser(description="Write guard-ring test layouts.")
    commands = parser.add_subparsers(dest="command", required=True)
    synthetic = commands.add_parser("synthetic")
    synthetic.add_argument("folder")
    synthetic.add_argument("names", nargs="*")
    for name in ("strip-ring", "cut-ring"):
        change = commands.add_parser(name)
        change.add_argument("source")
        change.add_argument("target")
        change.add_argument("--top", default="ota1")
        change.add_argument("--pair", default="ota1_pair")
        change.add_argument("--gap", type=float, default=GRID)
    args = parser.parse_args()

    if args.command == "synthetic":
        for name in args.names or sorted(CASES) + list(GARBLED):
            path = f"{args.folder}/{name}.gds"
            if name in GARBLED:
                write_garbled(name, path)
            else:
                build(name).layout.write(path)
            print(f"guard_ring_cases: wrote {path}")
    else:
        change_real(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# layout.py
# Placement, wiring and drawing of a layout matrix
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from itertools import count

import klayout.db as db

from generator import layers
from generator.rules import (
    rule, SITE, ROW_HEIGHT, TRACK, RAIL_HALF, TIE_HALF, TIE_PSD_HALF, TIE_PITCH,
    TIE_CONTACT_X, WELL_BOTTOM, WELL_OVERHANG, PSD_BOTTOM, PSD_TOP, PSD_OVERHANG,
    PIN_TRACKS, NMOS_BOTTOM, PMOS_TOP, NMOS_TOP_LIMIT, PMOS_BOTTOM_MIN,
    CONTACT_TO_GATE, GATE_TO_GATE, GAP_PITCH, EDGE_CLEARANCE, POLY_PAD,
    CONTACT_PITCH, PAD_MARGIN,
)
from generator.notation import Device

SUPPLY_NETS = ("VDD", "VSS")
HALF_CUT    = rule("Cnt.a") // 2
HALF_ACTIVE = HALF_CUT + rule("Cnt.c")
HALF_GATE   = rule("Gat.a") // 2
HALF_WIRE   = rule("M1.a") // 2
HALF_PAD    = POLY_PAD // 2
ENDCAP      = rule("M1.c1")
VIA_PAD_X   = rule("V1.a") // 2 + rule("V1.c1")
VIA_PAD_Y   = rule("V1.a") // 2 + rule("V1.c")
HALF_VIA    = rule("V1.a") // 2
HALF_M2     = rule("M2.a") // 2
HALF_TRUNK  = 65
CONTACT_SHIFT = 140
STACKED_PAD = (125, 180)   # a lone Cont and Via1 stack meets M1.d by itself
SHIFTED_PITCH = 535
CHANNEL_MIDDLE = WELL_BOTTOM
WIRE_LOW    = 560
WIRE_HIGH   = 3220
WIRE_STEP   = 35


class LayoutError(Exception):
    pass


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value, grid=5):
    return int(round(value / grid)) * grid


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

@dataclass
class Site:
    net:  str
    row:  str
    x:    int = 0
    low:  int = 0          # Activ extent of the site
    high: int = 0
    cuts: list = field(default_factory=list)


@dataclass
class Placement:
    width:    int
    columns:  list
    sites:    list
    devices:  list
    active:   db.Region


def row_elements(cell, kind):
    """One row across all matrices, with a gap between matrices."""
    elements = []
    for matrix in cell.matrices:
        row = matrix.prow if kind == "p" else matrix.nrow
        if elements:
            elements.append(("gap", None))
        elements.extend(row.elements)
    return elements


def place(cell, budget_sites=None, pitch=None, offset=0):
    rows = {kind: row_elements(cell, kind) for kind in "pn"}
    total = sum(matrix.columns for matrix in cell.matrices)
    columns = [None] * total

    # device x by a sweep over the columns
    position = {}
    ready = {}
    for kind, elements in rows.items():
        first = next(index for index, element in enumerate(elements) if element[0] == "device")
        gaps = sum(1 for element in elements[:first] if element[0] == "gap")
        ready[kind] = offset + EDGE_CLEARANCE + HALF_ACTIVE + gaps * GAP_PITCH + CONTACT_TO_GATE
        position[kind] = first
    by_column = {kind: {element[1].column: index for index, element in enumerate(rows[kind])
                        if element[0] == "device"} for kind in "pn"}

    previous = None
    for column in range(total):
        x = ready["p"] if column in by_column["p"] else 0
        for kind in "pn":
            if column in by_column[kind]:
                x = max(x, ready[kind])
        if previous is not None:
            x = max(x, previous + (pitch or {}).get(column, GATE_TO_GATE))
        x = snap(x)
        columns[column] = x
        previous = x
        for kind in "pn":
            index = by_column[kind].get(column)
            if index is None:
                continue
            following = rows[kind][index + 1:]
            nodes = gaps = 0
            for element in following:
                if element[0] == "device":
                    break
                nodes += element[0] == "node"
                gaps += element[0] == "gap"
            if nodes == 0:
                ready[kind] = x + GATE_TO_GATE
            else:
                ready[kind] = x + 2 * CONTACT_TO_GATE + gaps * GAP_PITCH

    # node x from the devices around them
    sites = []
    devices = []
    for kind, elements in rows.items():
        xs = [None] * len(elements)
        for index, (what, element) in enumerate(elements):
            if what == "device":
                xs[index] = columns[element.column]
                devices.append(element)
        index = 0
        while index < len(elements):
            if elements[index][0] == "device":
                index += 1
                continue
            end = index
            while end < len(elements) and elements[end][0] != "device":
                end += 1
            left = xs[index - 1] if index > 0 else None
            right = xs[end] if end < len(elements) else None
            group = [i for i in range(index, end) if elements[i][0] == "node"]
            if left is None:
                for order, i in enumerate(reversed(group)):
                    xs[i] = right - CONTACT_TO_GATE - order * GAP_PITCH
            elif right is None or len(group) > 1:
                for order, i in enumerate(group):
                    xs[i] = left + CONTACT_TO_GATE + order * GAP_PITCH
                if right is not None:
                    xs[group[-1]] = right - CONTACT_TO_GATE
            else:
                xs[group[0]] = snap((left + right) / 2)
            index = end
        for index, (what, element) in enumerate(elements):
            if what == "node":
                sites.append((kind, index, element, xs[index]))
        rows[kind] = list(zip(elements, xs))

    right_edge = max(x for _, _, _, x in sites) + HALF_ACTIVE + EDGE_CLEARANCE
    right_edge = max(right_edge, max(columns) + HALF_PAD + PAD_MARGIN)
    width = -(-right_edge // SITE) * SITE
    if budget_sites is not None and width > budget_sites * SITE:
        raise LayoutError(
            f"{cell.name}: {width / SITE:.0f} sites wide, over its budget of {budget_sites} sites")

    return diffusion(cell, rows, columns, width, devices)


def device_span(kind, width):
    if kind == "n":
        return NMOS_BOTTOM, NMOS_BOTTOM + width
    return PMOS_TOP - width, PMOS_TOP


def diffusion(cell, rows, columns, width, devices):
    active = db.Region()
    sites = []
    for kind, elements in rows.items():
        for index, ((what, element), x) in enumerate(elements):
            if what == "gap":
                continue
            neighbours = []
            for step in (-1, 1):
                other = index + step
                if 0 <= other < len(elements) and elements[other][0][0] != "gap":
                    neighbours.append(elements[other])
            if what == "device":
                w = nm(element.width)
                if w < 2 * HALF_ACTIVE:
                    raise LayoutError(f"{cell.name}: device {element.name} narrower than a contacted diffusion")
                low, high = device_span(kind, w)
                if kind == "n" and high > NMOS_TOP_LIMIT or kind == "p" and low < PMOS_BOTTOM_MIN:
                    raise LayoutError(f"{cell.name}: device {element.name} too wide for its row")
                edges = []
                for step, ((nwhat, _), nx) in zip((-1, 1), [elements[index - 1], elements[index + 1]]):
                    if nwhat == "node":
                        edges.append(nx - step * HALF_ACTIVE)
                    else:
                        edges.append((x + nx) // 2)
                active.insert(box(edges[0], low, edges[1], high))
            else:
                widths = [nm(e[0][1].width) for e in neighbours if e[0][0] == "device"]
                low, high = device_span(kind, min(widths))
                active.insert(box(x - HALF_ACTIVE, low, x + HALF_ACTIVE, high))
                site = Site(element, kind, x, low, high)
                usable = high - low - 2 * rule("Cnt.c")
                cuts = max(1, 1 + (usable - rule("Cnt.a")) // CONTACT_PITCH)
                span = cuts * rule("Cnt.a") + (cuts - 1) * rule("Cnt.b")
                start = snap((low + high - span) / 2)
                site.cuts = [start + k * CONTACT_PITCH for k in range(cuts)]
                sites.append(site)
    active.merge()
    return Placement(width, columns, sites, devices, active)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

@dataclass
class Gate:
    net:  str
    x:    int
    kind: str              # "p", "n" or "both"
    low:  int              # poly extent without a contact pad
    high: int
    shift: int = 0         # contact moved off the line, away from a foreign strap


@dataclass
class Candidate:
    net:   str
    track: int | None
    metal: db.Region = field(default_factory=db.Region)
    poly:  db.Region = field(default_factory=db.Region)
    cuts:  db.Region = field(default_factory=db.Region)
    boxes: list = field(default_factory=list)
    pin:   tuple | None = None
    layer: str = "metal1"
    channel: db.Region = field(default_factory=db.Region)
    metal2:  db.Region = field(default_factory=db.Region)
    vias:    db.Region = field(default_factory=db.Region)
    boxes2:  list = field(default_factory=list)


def gate_pieces(placement):
    pieces = []
    for x in sorted(set(placement.columns)):
        column = {device.kind: device for device in placement.devices
                  if placement.columns[device.column] == x}
        spans = {kind: device_span(kind, nm(device.width)) for kind, device in column.items()}
        for device in column.values():
            if device.gate in SUPPLY_NETS:
                raise LayoutError(f"device {device.name} has its gate on {device.gate}, which the generator does not tie")
        if len(column) == 2 and column["p"].gate == column["n"].gate:
            pieces.append(Gate(column["p"].gate, x, "both",
                               spans["n"][0] - rule("Gat.c"), spans["p"][1] + rule("Gat.c")))
            continue
        for kind, device in column.items():
            low, high = spans[kind]
            pieces.append(Gate(device.gate, x, kind, low - rule("Gat.c"), high + rule("Gat.c")))
    return pieces


def supply_metal(placement):
    metal = db.Region()
    for site in placement.sites:
        if site.net not in SUPPLY_NETS:
            continue
        if (site.net == "VSS") != (site.row == "n"):
            raise LayoutError(f"{site.net} on a {site.row}MOS diffusion is not supported")
        if site.net == "VSS":
            metal.insert(box(site.x - HALF_WIRE, 0, site.x + HALF_WIRE, site.cuts[-1] + rule("Cnt.a") + ENDCAP))
        else:
            metal.insert(box(site.x - HALF_WIRE, site.cuts[0] - ENDCAP, site.x + HALF_WIRE, ROW_HEIGHT))
    return metal


def build_candidate(net, track, sites, gates, pin, width, layer="metal1"):
    """One way to wire a net: a trunk at y = track on Metal1, GatPoly or Metal2."""
    candidate = Candidate(net, track, layer=layer)
    reach = []

    def add_metal(shape):
        candidate.metal.insert(shape)
        candidate.boxes.append(shape)

    def add_via(x, y, half_width=VIA_PAD_Y, half_height=VIA_PAD_X):
        candidate.vias.insert(box(x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA))
        add_metal(box(x - half_width, y - half_height, x + half_width, y + half_height))

    def add_poly_contact(x, y):
        candidate.poly.insert(box(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD))
        candidate.channel.insert(box(x - HALF_PAD, y - HALF_PAD, x + HALF_PAD, y + HALF_PAD))
        candidate.cuts.insert(box(x - HALF_CUT, y - HALF_CUT, x + HALF_CUT, y + HALF_CUT))

    # diffusion straps
    for site in sites:
        top = site.cuts[-1] + rule("Cnt.a") + ENDCAP
        bottom = site.cuts[0] - ENDCAP
        if track is not None:
            top, bottom = max(top, track + HALF_WIRE), min(bottom, track - HALF_WIRE)
        add_metal(box(site.x - HALF_WIRE, bottom, site.x + HALF_WIRE, top))
        reach.append((site.x, HALF_WIRE))
        if layer == "metal2":
            add_via(site.x, track)

    # gate lines down or up to the trunk
    half = HALF_PAD if layer != "poly" else HALF_TRUNK
    pads = []
    upright = []
    for gate in gates:
        low, high = gate.low, gate.high
        if gate.kind == "p":
            low = min(low, track - half)
        elif gate.kind == "n":
            high = max(high, track + half)
        candidate.poly.insert(box(gate.x - HALF_GATE, low, gate.x + HALF_GATE, high))
        if layer == "poly":
            continue
        x = gate.x + gate.shift
        add_poly_contact(x, track)
        pads.append(x)
        if gate.shift:
            upright.append(x)
        if layer == "metal2":
            add_via(x, track, *STACKED_PAD)
            reach.append((x, VIA_PAD_Y))
        else:
            reach.append((x, HALF_WIRE if gate.shift else HALF_CUT + ENDCAP))

    # join pads too close for Gat.b
    pads.sort()
    for left, right in zip(pads, pads[1:]):
        if right - left - POLY_PAD < rule("Gat.b"):
            joint = box(left, track - HALF_PAD, right, track + HALF_PAD)
            candidate.poly.insert(joint)
            candidate.channel.insert(joint)

    # poly trunk
    if layer == "poly" and gates:
        xs = [gate.x for gate in gates] + ([pin[0]] if pin else [])
        trunk = box(min(xs) - HALF_GATE, track - HALF_TRUNK, max(xs) + HALF_GATE, track + HALF_TRUNK)
        candidate.poly.insert(trunk)
        candidate.channel.insert(trunk)
        if pin is not None:
            add_poly_contact(pin[0], track)
            add_metal(box(pin[0] - HALF_WIRE, track - HALF_CUT - ENDCAP, pin[0] + HALF_WIRE, track + HALF_CUT + ENDCAP))

    # pin pad with room for a Via1
    if pin is not None:
        pin_x, pin_y = pin
        add_metal(box(pin_x - VIA_PAD_X, pin_y - VIA_PAD_Y, pin_x + VIA_PAD_X, pin_y + VIA_PAD_Y))
        if pin_y != track:
            add_metal(box(pin_x - HALF_WIRE, min(pin_y, track), pin_x + HALF_WIRE, max(pin_y, track)))
        reach.append((pin_x, HALF_WIRE if pin_y != track else VIA_PAD_X))
        candidate.pin = pin

    # trunk
    if layer == "metal2" and reach:
        left = min(x for x, _ in reach) - VIA_PAD_X
        right = max(x for x, _ in reach) + VIA_PAD_X
        length = max(right - left, rule("M2.d") // rule("M2.a") + 10)
        middle = (left + right) // 2
        candidate.metal2.insert(box(middle - length // 2, track - HALF_M2, middle + length - length // 2, track + HALF_M2))
        candidate.boxes2.append(candidate.metal2.bbox())
    elif layer == "metal1" and track is not None and reach:
        left = min(x - half for x, half in reach)
        right = max(x + half for x, half in reach)
        area = candidate.metal.merged().area()
        if area < rule("M1.d"):
            grow = snap((rule("M1.d") - area) / (2 * rule("M1.a")) + 5)
            left, right = left - grow, right + grow
        add_metal(box(left, track - HALF_WIRE, right, track + HALF_WIRE))

        # a contact at a trunk end needs its endcap across the trunk
        for x in upright:
            if min(x - left, right - x) < HALF_CUT + ENDCAP:
                add_metal(box(x - HALF_WIRE, track - HALF_CUT - ENDCAP, x + HALF_WIRE, track + HALF_CUT + ENDCAP))

    # Metal1 area of lone pieces
    for polygon in list(candidate.metal.merged().each()):
        if polygon.area() >= rule("M1.d"):
            continue
        shape = polygon.bbox()
        if shape.height() >= shape.width():
            # grow away from the channel middle, where the trunks run
            grow = snap((rule("M1.d") - polygon.area()) / shape.width() + 5)
            if shape.center().y < CHANNEL_MIDDLE:
                shape = box(shape.left, shape.bottom - grow, shape.right, shape.top)
            else:
                shape = box(shape.left, shape.bottom, shape.right, shape.top + grow)
        else:
            grow = snap((rule("M1.d") - polygon.area()) / shape.height() + 5)
            shape = box(shape.left - grow // 2, shape.bottom, shape.right + grow - grow // 2, shape.top)
        add_metal(shape)
    candidate.metal.merge()
    candidate.poly.merge()
    return candidate


def sound(candidate, active, fixed_metal, width):
    """Own design rules of one candidate, before it meets the others."""
    metal, poly = candidate.metal, candidate.poly
    if not metal.space_check(rule("M1.b")).is_empty():
        return False
    if not poly.space_check(rule("Gat.b")).is_empty():
        return False
    if not candidate.metal2.space_check(rule("M2.b")).is_empty():
        return False
    vias = candidate.vias.merged()
    if not vias.space_check(rule("V1.b")).is_empty():
        return False
    if any(polygon.bbox().width() != rule("V1.a") or polygon.bbox().height() != rule("V1.a")
           for polygon in vias.each()):
        return False
    inside = db.Region(box(PAD_MARGIN, -RAIL_HALF, width - PAD_MARGIN, ROW_HEIGHT + RAIL_HALF))
    for region in (metal, poly, candidate.metal2):
        if not (region - inside).is_empty():
            return False
    if not (metal & fixed_metal).is_empty() or not metal.separation_check(fixed_metal, rule("M1.b")).is_empty():
        return False
    rails = db.Region(box(0, -RAIL_HALF, width, RAIL_HALF)) + db.Region(box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF))
    if not (metal & rails).is_empty() or not metal.separation_check(rails, rule("M1.b")).is_empty():
        return False
    contacts = candidate.cuts
    if not (contacts & active).is_empty() or not contacts.separation_check(active, rule("Cnt.e")).is_empty():
        return False
    channel = candidate.channel
    if not (channel & active).is_empty() or not channel.separation_check(active, rule("Gat.d")).is_empty():
        return False
    return True


def clashes(first, second):
    for mine, theirs, space in ((first.metal, second.metal, rule("M1.b")),
                                (first.poly, second.poly, rule("Gat.b")),
                                (first.metal2, second.metal2, rule("M2.b"))):
        if not (mine & theirs).is_empty():
            return True
        if not mine.separation_check(theirs, space).is_empty():
            return True
    return False


def candidates_for(cell, placement, net, sites, gates, fixed_metal):
    hints = cell.wires.get(net, [])
    kinds = ["metal1"] + (["poly"] if gates and not sites else [])
    if any(hint.metal2 for hint in hints):
        if net in cell.pins:
            raise LayoutError(f"{cell.name}: pin {net} can't take a Metal2 trunk")
        kinds = ["metal2"]
    tracks = list(range(WIRE_LOW, WIRE_HIGH + 1, WIRE_STEP))
    fixed = [hint.track for hint in hints if hint.track is not None]
    if fixed:
        tracks = [j * TRACK for j in fixed]

    is_pin = net in cell.pins
    if len(sites) == 1 and not gates and not is_pin:
        return [build_candidate(net, None, sites, gates, None, placement.width)]

    xs = [site.x for site in sites] + [gate.x for gate in gates]
    middle = (min(xs) + max(xs)) / 2
    grid = [i * SITE for i in range(placement.width // SITE + 1)
            if PAD_MARGIN + VIA_PAD_X <= i * SITE <= placement.width - PAD_MARGIN - VIA_PAD_X]
    columns = sorted(grid, key=lambda x: abs(x - middle))

    result = []
    for layer in kinds:
        for track in tracks:
            options = [None]
            if is_pin:
                rows = sorted((j * TRACK for j in PIN_TRACKS), key=lambda y: abs(y - track))[:2]
                options = [(x, y) for y in rows for x in columns]
            for pin in options:
                candidate = build_candidate(net, track, sites, gates, pin, placement.width, layer)
                if sound(candidate, placement.active, fixed_metal, placement.width):
                    result.append(candidate)
    result.sort(key=lambda candidate: candidate.metal.area())
    return result


def shift_contacts(gates, sites):
    """Move a poly contact off its line where a strap of another net stands beside it."""
    for gate in gates:
        near = [site.x - gate.x for site in sites
                if site.net not in (gate.net,) + SUPPLY_NETS and abs(site.x - gate.x) <= CONTACT_TO_GATE]
        left = any(offset < 0 for offset in near)
        right = any(offset > 0 for offset in near)
        if right and not left:
            gate.shift = -CONTACT_SHIFT
        elif left and not right:
            gate.shift = CONTACT_SHIFT


def spread(cell, budget_sites=None, offset=0):
    """Place, then widen the pitch beside every poly contact moved off its line."""
    pitch = {}
    for _ in range(4):
        placement = place(cell, budget_sites, pitch, offset)
        gates = gate_pieces(placement)
        shift_contacts(gates, placement.sites)
        columns = sorted(set(placement.columns))
        wider = dict(pitch)
        for gate in gates:
            index = columns.index(gate.x)
            if gate.shift < 0 and index > 0 and gate.x - columns[index - 1] < SHIFTED_PITCH:
                wider[placement.columns.index(gate.x)] = SHIFTED_PITCH
            if gate.shift > 0 and index + 1 < len(columns) and columns[index + 1] - gate.x < SHIFTED_PITCH:
                wider[placement.columns.index(columns[index + 1])] = SHIFTED_PITCH
        if wider == pitch:
            return placement, gates
        pitch = wider
    raise LayoutError(f"{cell.name}: placement did not settle")


def route(cell, placement, gates):
    fixed_metal = supply_metal(placement)
    nets = sorted({site.net for site in placement.sites} | {gate.net for gate in gates} | set(cell.pins))
    nets = [net for net in nets if net not in SUPPLY_NETS]

    options = {}
    for net in nets:
        sites = [site for site in placement.sites if site.net == net]
        pieces = [gate for gate in gates if gate.net == net]
        if not sites and not pieces:
            raise LayoutError(f"{cell.name}: pin {net} is on no device")
        options[net] = candidates_for(cell, placement, net, sites, pieces, fixed_metal)
        if not options[net]:
            raise LayoutError(f"{cell.name}: net {net} can't be routed on any track by itself")

    order = sorted(nets, key=lambda net: (len(options[net]), net))
    memo = {}

    def compatible(a, b):
        key = (id(a), id(b))
        if key not in memo:
            memo[key] = memo[(id(b), id(a))] = not clashes(a, b)
        return memo[key]

    chosen = {}
    blocked = {net: set() for net in nets}
    steps = count()

    def search(index):
        if next(steps) > 200000:
            raise LayoutError(f"{cell.name}: wiring search passed its step count")
        if index == len(order):
            return True
        net = order[index]
        for candidate in options[net]:
            against = [other for other in chosen.values() if not compatible(candidate, other)]
            if against:
                blocked[net].update(other.net for other in against)
                continue
            chosen[net] = candidate
            if search(index + 1):
                return True
            del chosen[net]
        return False

    if not search(0):
        worst = max(order, key=lambda net: len(blocked[net]))
        raise LayoutError(
            f"{cell.name}: net {worst} can't be routed; it conflicts with {', '.join(sorted(blocked[worst])) or 'nothing placed'}")
    return fixed_metal, [chosen[net] for net in nets]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Drawing:
    layout:  db.Layout
    cell:    db.Cell
    width:   int
    pins:    dict          # net -> list of boxes
    labels:  dict          # net -> (x, y)
    inner:   list          # Metal1 boxes of wiring that is no pin
    inner2:  list          # Metal2 boxes


def frame(width):
    shapes = {
        layers.METAL1:     [box(0, -RAIL_HALF, width, RAIL_HALF),
                            box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)],
        layers.ACTIV:      [box(0, -TIE_HALF, width, TIE_HALF),
                            box(0, ROW_HEIGHT - TIE_HALF, width, ROW_HEIGHT + TIE_HALF)],
        layers.PSD:        [box(-PSD_OVERHANG, -TIE_PSD_HALF, width + PSD_OVERHANG, TIE_PSD_HALF),
                            box(-PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, PSD_TOP)],
        layers.NWELL:      [box(-WELL_OVERHANG, WELL_BOTTOM, width + WELL_OVERHANG, ROW_HEIGHT + 390)],
        layers.PRBOUNDARY: [box(0, 0, width, ROW_HEIGHT)],
        layers.CONT:       [],
    }
    for x in range(TIE_CONTACT_X, width - rule("Cnt.a") + 1, TIE_PITCH):
        for y in (0, ROW_HEIGHT):
            shapes[layers.CONT].append(box(x, y - HALF_CUT, x + rule("Cnt.a"), y + HALF_CUT))
    return shapes


# Pin pads sit on the 0.48 um grid, so a cell that does not route is tried
# again with every column moved right by a quarter site, up to three times.
OFFSETS = (0, 120, 240, 360)


def draw(cell, budget_sites=None):
    first_error = None
    for offset in OFFSETS:
        try:
            placement, gates = spread(cell, budget_sites, offset)
        except LayoutError as error:
            if offset == 0:
                raise
            first_error = first_error or error
            continue
        try:
            fixed_metal, wiring = route(cell, placement, gates)
            break
        except LayoutError as error:
            first_error = first_error or error
    else:
        raise first_error
    width = placement.width

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)

    def put(layer, shape):
        index = layout.layer(layer.layer, layer.datatype)
        top.shapes(index).insert(shape)

    for layer, shapes in frame(width).items():
        for shape in shapes:
            put(layer, shape)
    for polygon in placement.active.each():
        put(layers.ACTIV, polygon)
    for site in placement.sites:
        for y in site.cuts:
            put(layers.CONT, box(site.x - HALF_CUT, y, site.x + HALF_CUT, y + rule("Cnt.a")))
    for polygon in fixed_metal.each():
        put(layers.METAL1, polygon)

    pins, labels, inner, inner2 = {}, {}, [], []
    for candidate in wiring:
        for polygon in candidate.metal.each():
            put(layers.METAL1, polygon)
        for polygon in candidate.poly.each():
            put(layers.GATPOLY, polygon)
        for polygon in candidate.cuts.each():
            put(layers.CONT, polygon)
        for polygon in candidate.metal2.each():
            put(layers.METAL2, polygon)
        for polygon in candidate.vias.each():
            put(layers.VIA1, polygon)
        inner2.extend(candidate.boxes2)
        if candidate.net in cell.pins:
            pins[candidate.net] = candidate.boxes
            labels[candidate.net] = candidate.pin
            for polygon in candidate.metal.each():
                put(layers.METAL1_PIN, polygon)
        else:
            inner.extend(candidate.boxes)

    supply_boxes = {"VSS": [box(0, -RAIL_HALF, width, RAIL_HALF)],
                    "VDD": [box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)]}
    for polygon in fixed_metal.each():
        net = "VSS" if polygon.bbox().bottom <= 0 else "VDD"
        supply_boxes[net].append(polygon.bbox())
    for net, boxes in supply_boxes.items():
        pins[net] = boxes
        put(layers.METAL1_PIN, boxes[0])
        labels[net] = (width // 2, 0 if net == "VSS" else ROW_HEIGHT)

    for net, (x, y) in labels.items():
        index = layout.layer(layers.METAL1_TEXT.layer, layers.METAL1_TEXT.datatype)
        top.shapes(index).insert(db.Text(net, db.Trans(x, y)))

    return Drawing(layout, top, width, pins, labels, inner, inner2)

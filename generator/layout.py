# ----------------------------------------------------------------------------
# layout.py
# Placement, wiring and drawing of a layout matrix
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from generator import layers, router
from generator.rules import (
    rule, GRID, SITE, ROW_HEIGHT, TRACK, RAIL_HALF, TIE_HALF, TIE_PSD_HALF, TIE_PITCH,
    TIE_CONTACT_X, WELL_BOTTOM, WELL_TOP, WELL_OVERHANG, PSD_BOTTOM, PSD_TOP,
    PSD_OVERHANG, PIN_TRACKS, NMOS_BOTTOM, PMOS_TOP, NMOS_TOP_LIMIT, PMOS_BOTTOM_MIN,
    CONTACT_TO_GATE, GATE_TO_GATE, GAP_PITCH, EDGE_CLEARANCE, POLY_PAD,
    CONTACT_PITCH, PAD_MARGIN, MERGE_DISTANCE,
)

SUPPLY_NETS = ("VDD", "VSS")
HALF_CUT    = rule("Cnt.a") // 2
HALF_ACTIVE = HALF_CUT + rule("Cnt.c")
HALF_GATE   = rule("Gat.a") // 2
HALF_WIRE   = rule("M1.a") // 2
HALF_PAD    = POLY_PAD // 2
ENDCAP      = rule("M1.c1")
PIN_HALF_X  = router.PIN_HALF

# Grid rows every half track, so that every pin-grid point is a node
ROW_STEP       = TRACK // 2
METAL2_MARGIN  = rule("M2.b") // 2


class LayoutError(Exception):
    pass


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def nm(value_um):
    return int(round(value_um * 1000))


def snap(value, grid=GRID):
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


def place(cell, budget_sites=None):
    rows = {kind: row_elements(cell, kind) for kind in "pn"}
    total = sum(matrix.columns for matrix in cell.matrices)
    columns = [None] * total

    # device x by a sweep over the columns
    position = {}
    ready = {}
    for kind, elements in rows.items():
        first = next(index for index, element in enumerate(elements) if element[0] == "device")
        gaps = sum(1 for element in elements[:first] if element[0] == "gap")
        ready[kind] = EDGE_CLEARANCE + HALF_ACTIVE + gaps * GAP_PITCH + CONTACT_TO_GATE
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
            x = max(x, previous + GATE_TO_GATE)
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
                for step, ((nwhat, neighbour), nx) in zip((-1, 1), [elements[index - 1], elements[index + 1]]):
                    if nwhat == "node":
                        edges.append(nx - step * HALF_ACTIVE)
                    else:
                        if nm(neighbour.width) != w:
                            raise LayoutError(
                                f"{cell.name}: {element.name} and {neighbour.name} share an uncontacted node "
                                f"at different widths, which leaves the wider short of Act.c; give them one width")
                        edges.append((x + nx) // 2)
                active.insert(box(edges[0], low, edges[1], high))
            else:
                sides = [(e[0][1], e[1]) for e in neighbours if e[0][0] == "device"]
                widths = [nm(device.width) for device, _ in sides]
                low, high = device_span(kind, min(widths))
                active.insert(box(x - HALF_ACTIVE, low, x + HALF_ACTIVE, high))

                # Carry the wider device's diffusion Act.c past its gate at a width step.
                # The cuts stay within the narrower width.
                if len(set(widths)) > 1:
                    wide, gate_x = max(sides, key=lambda side: nm(side[0].width))
                    reach = rule("Gat.a") // 2 + rule("Act.c")
                    end = gate_x + reach if gate_x < x else gate_x - reach
                    wide_low, wide_high = device_span(kind, nm(wide.width))
                    active.insert(box(min(gate_x, end), wide_low, max(gate_x, end), wide_high))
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
    low:  int              # poly extent, endcaps included
    high: int


@dataclass
class Candidate:
    """The drawn wiring of one net."""
    net:     str
    metal:   db.Region = field(default_factory=db.Region)
    poly:    db.Region = field(default_factory=db.Region)
    cuts:    db.Region = field(default_factory=db.Region)
    metal2:  db.Region = field(default_factory=db.Region)
    vias:    db.Region = field(default_factory=db.Region)
    boxes:   list = field(default_factory=list)
    boxes2:  list = field(default_factory=list)
    pin:     tuple | None = None


def row_below(y):
    return (y // ROW_STEP) * ROW_STEP


def row_above(y):
    return -(-y // ROW_STEP) * ROW_STEP


def gate_pieces(placement):
    """Gate lines, each split line carried on to the nearest grid row in the channel."""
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
            if kind == "p":
                low = row_below(low - rule("Gat.c")) - HALF_GATE
                high += rule("Gat.c")
            else:
                low -= rule("Gat.c")
                high = row_above(high + rule("Gat.c")) + HALF_GATE
            pieces.append(Gate(device.gate, x, kind, low, high))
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


def strap(site):
    return box(site.x - HALF_WIRE, site.cuts[0] - ENDCAP, site.x + HALF_WIRE, site.cuts[-1] + rule("Cnt.a") + ENDCAP)


def grid_columns(placement):
    """Poly lines, contact columns, the midpoints between them and the pin grid."""
    lines = sorted(set(placement.columns) | {site.x for site in placement.sites})
    middles = [(left + right) // 2 for left, right in zip(lines, lines[1:])]
    pins = [i * SITE for i in range(placement.width // SITE + 1)
            if PAD_MARGIN + PIN_HALF_X <= i * SITE <= placement.width - PAD_MARGIN - PIN_HALF_X]
    columns = set(lines) | set(pins)
    for x in middles:
        if all(abs(x - other) >= MERGE_DISTANCE for other in columns):
            columns.add(x)
    return sorted(snap(x) for x in columns)


def wired_nets(cell, placement, gates):
    nets = sorted({site.net for site in placement.sites} | {gate.net for gate in gates} | set(cell.pins))
    return [net for net in nets if net not in SUPPLY_NETS]


def problem_for(cell, placement, gates, fixed_metal):
    width = placement.width
    fixed = [router.Shape("VSS", router.METAL1, (0, -RAIL_HALF, width, RAIL_HALF)),
             router.Shape("VDD", router.METAL1, (0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF))]
    for polygon in fixed_metal.each():
        shape = polygon.bbox()
        net = "VSS" if shape.bottom <= 0 else "VDD"
        fixed.append(router.Shape(net, router.METAL1, (shape.left, shape.bottom, shape.right, shape.top)))
    for site in placement.sites:
        if site.net not in SUPPLY_NETS:
            shape = strap(site)
            fixed.append(router.Shape(site.net, router.METAL1, (shape.left, shape.bottom, shape.right, shape.top)))
    for gate in gates:
        fixed.append(router.Shape(gate.net, router.POLY, (gate.x - HALF_GATE, gate.low, gate.x + HALF_GATE, gate.high)))

    active = []
    for polygon in (placement.active + db.Region(tie_active(width))).each():
        for piece in polygon.decompose_trapezoids():
            shape = piece.bbox()
            active.append((shape.left, shape.bottom, shape.right, shape.top))

    nets = wired_nets(cell, placement, gates)
    for net in cell.wires:
        if net not in nets:
            raise LayoutError(f"{cell.name}: wire hint on {net}, which is no net of the cell")
    tracks = {}
    for net, hints in cell.wires.items():
        for hint in hints:
            if hint.track is not None:
                tracks[net] = hint.track * TRACK
    metal2 = {net for net, hints in cell.wires.items() if any(hint.metal2 for hint in hints)}
    for net in metal2 & set(cell.pins):
        raise LayoutError(f"{cell.name}: pin {net} can't take a Metal2 hint")

    bounds = {
        router.POLY:   (PAD_MARGIN, NMOS_BOTTOM - rule("Gat.c"), width - PAD_MARGIN, PMOS_TOP + rule("Gat.c")),
        router.METAL1: (PAD_MARGIN, -RAIL_HALF, width - PAD_MARGIN, ROW_HEIGHT + RAIL_HALF),
        router.METAL2: (METAL2_MARGIN, METAL2_MARGIN, width - METAL2_MARGIN, ROW_HEIGHT - METAL2_MARGIN),
    }
    rows = list(range(ROW_STEP, ROW_HEIGHT, ROW_STEP))
    columns = grid_columns(placement)
    pin_points = [(x, j * TRACK) for x in columns if x % SITE == 0 for j in PIN_TRACKS]
    return router.Problem(cell.name, columns, rows, bounds, fixed, nets,
                          pins=[net for net in cell.pins if net in nets], pin_points=pin_points,
                          active=active, metal2=metal2, tracks=tracks,
                          metal2_rows=[j * TRACK for j in range(1, ROW_HEIGHT // TRACK)])


def node_box(layer, x, y, half=None):
    half = router.HALF[layer] if half is None else half
    hx, hy = half if isinstance(half, tuple) else (half, half)
    return box(x - hx, y - hy, x + hx, y + hy)


def connected_edges(net, edges, terminals):
    """Edges joined to a terminal; a loop left over at the solver's limit is dropped."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for first, second, _ in edges:
        parent[find(first)] = find(second)
    roots = {find(node) for node in terminals if node in parent}
    return [edge for edge in edges if find(edge[0]) in roots]


def wiring(cell, placement, gates, routing, problem, fixed_metal):
    pieces = {net: Candidate(net) for net in problem.nets}
    for site in placement.sites:
        if site.net in pieces:
            pieces[site.net].metal.insert(strap(site))
    for gate in gates:
        pieces[gate.net].poly.insert(box(gate.x - HALF_GATE, gate.low, gate.x + HALF_GATE, gate.high))

    for net, candidate in pieces.items():
        terminals = set()
        for shape in problem.fixed:
            if shape.net == net:
                x1, y1, x2, y2 = shape.box
                terminals.update((shape.layer, x, y) for x in problem.columns for y in problem.rows
                                 if x1 <= x <= x2 and y1 <= y <= y2)
        if net in routing.pins:
            terminals.add((router.METAL1,) + routing.pins[net][:2])
        regions = {router.POLY: candidate.poly, router.METAL1: candidate.metal, router.METAL2: candidate.metal2}
        for first, second, kind in connected_edges(net, routing.edges[net], terminals):
            _, x, y = first
            if kind in router.PADS:
                for layer, half in router.PADS[kind].items():
                    regions[layer].insert(node_box(layer, x, y, half))
                if kind.startswith("contact"):
                    candidate.cuts.insert(node_box(router.POLY, x, y, router.CUT_HALF))
                else:
                    candidate.vias.insert(node_box(router.METAL1, x, y, router.VIA_HALF))
            else:
                layer = first[0]
                regions[layer].insert(node_box(layer, *first[1:]) + node_box(layer, *second[1:]))
        if net in routing.pins:
            x, y, kind = routing.pins[net]
            candidate.metal.insert(node_box(router.METAL1, x, y, router.PADS[kind][router.METAL1]))
            candidate.pin = (x, y)

        candidate.metal = close_notches(candidate.metal, NOTCH_HALF["metal"])
        candidate.poly = close_notches(candidate.poly, NOTCH_HALF["poly"])
        candidate.metal2 = close_notches(candidate.metal2, NOTCH_HALF["metal2"])

    # Grow minimum areas into free room only. A grown piece may end beside
    # another piece of its own net, so its notches are closed again.
    result = [pieces[net] for net in problem.nets]
    frame_metal = rails(placement.width) + fixed_metal
    inside = margins(placement.width)
    for layer, area, space in (("metal", rule("M1.d"), rule("M1.b")), ("metal2", rule("M2.d"), rule("M2.b"))):
        for candidate in result:
            others = db.Region()
            for other in result:
                if other is not candidate:
                    others += getattr(other, layer)
            if layer == "metal":
                others += frame_metal
            grown = grow_to_area(getattr(candidate, layer), area, others, space, inside[layer])
            setattr(candidate, layer, close_notches(grown, NOTCH_HALF[layer]))
    for candidate in result:
        candidate.boxes = rectangles(candidate.metal)
        candidate.boxes2 = rectangles(candidate.metal2)
    return result


def margins(width):
    """Room that each routed layer keeps inside, half a spacing from the cell side."""
    return {
        "metal":  db.Region(box(PAD_MARGIN, -RAIL_HALF, width - PAD_MARGIN, ROW_HEIGHT + RAIL_HALF)),
        "poly":   db.Region(box(PAD_MARGIN, 0, width - PAD_MARGIN, ROW_HEIGHT)),
        "metal2": db.Region(box(METAL2_MARGIN, METAL2_MARGIN, width - METAL2_MARGIN, ROW_HEIGHT - METAL2_MARGIN)),
    }


def rails(width):
    return (db.Region(box(0, -RAIL_HALF, width, RAIL_HALF))
            + db.Region(box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)))


# Half of each spacing rule. Metal2 keeps the one nanometre more that its
# gaps have been closed with since the first router.
NOTCH_HALF = {
    "metal":  rule("M1.b") // 2,
    "poly":   rule("Gat.b") // 2,
    "metal2": rule("M2.b") // 2 + 1,
}


def close_notches(region, half):
    """Fill notches and slots up to twice half wide between pieces of one net."""
    return region.merged().sized(half).sized(-half)


def grow_to_area(region, area, others, space, inside):
    """Lengthen a piece under the minimum area, on whichever side has room."""
    result = db.Region()
    for polygon in region.merged().each():
        result.insert(polygon)
        if polygon.area() >= area:
            continue
        shape = polygon.bbox()
        vertical = snap((area - shape.area()) / shape.width() + GRID) if shape.area() < area else 0
        horizontal = snap((area - shape.area()) / shape.height() + GRID) if shape.area() < area else 0

        # Grow the whole bounding box, so that no slot opens beside a jog
        options = [
            box(shape.left, shape.bottom - vertical, shape.right, shape.top),
            box(shape.left, shape.bottom, shape.right, shape.top + vertical),
            box(shape.left - horizontal, shape.bottom, shape.right, shape.top),
            box(shape.left, shape.bottom, shape.right + horizontal, shape.top),
        ]
        for option in options:
            grown = db.Region(option)
            if (grown - inside).is_empty() and grown.separation_check(others, space).is_empty() \
                    and (grown & others).is_empty():
                result.insert(option)
                break
    return result.merged()


def rectangles(region):
    return [piece.bbox() for polygon in region.merged().each() for piece in polygon.decompose_trapezoids()]


# ----------------------------------------------------------------------------
# Result check
# ----------------------------------------------------------------------------

def check_wiring(name, wiring, fixed_metal, active, width):
    """Design rules of the routed result, net against net and against the frame."""
    faults = []
    supplies = Candidate("supplies", metal=rails(width) + fixed_metal)
    everything = wiring + [supplies]

    inside = margins(width)
    rules = {"metal": ("M1.a", "M1.b", "M1.d"), "poly": ("Gat.a", "Gat.b", None), "metal2": ("M2.a", "M2.b", "M2.d")}
    for layer, (width_rule, space_rule, area_rule) in rules.items():
        merged = db.Region()
        for piece in everything:
            merged += getattr(piece, layer)
        if not merged.width_check(rule(width_rule)).is_empty():
            faults.append(f"{width_rule} on {layer}")
        if not merged.space_check(rule(space_rule)).is_empty():
            faults.append(f"{space_rule} on {layer}")
        if area_rule and any(polygon.area() < rule(area_rule) for polygon in merged.merged().each()):
            faults.append(f"{area_rule} on {layer}")
        for piece in wiring:
            if not (getattr(piece, layer) - inside[layer]).is_empty():
                faults.append(f"{piece.net} {layer} outside the cell margin")
        for first in range(len(everything)):
            for second in range(first + 1, len(everything)):
                mine, theirs = getattr(everything[first], layer), getattr(everything[second], layer)
                if mine.is_empty() or theirs.is_empty():
                    continue
                if not (mine & theirs).is_empty() or not mine.separation_check(theirs, rule(space_rule)).is_empty():
                    faults.append(f"{everything[first].net} and {everything[second].net} too close on {layer}")

    cuts = db.Region()
    vias = db.Region()
    for piece in wiring:
        cuts += piece.cuts
        vias += piece.vias
        routed_poly = piece.poly - piece.poly.interacting(active)
        if not routed_poly.separation_check(active, rule("Gat.d")).is_empty():
            faults.append(f"Gat.d on {piece.net}")
    if not (cuts & active).is_empty() or not cuts.separation_check(active, rule("Cnt.e")).is_empty():
        faults.append("Cnt.e")
    if not cuts.space_check(rule("Cnt.b")).is_empty():
        faults.append("Cnt.b")
    if not vias.space_check(rule("V1.b")).is_empty():
        faults.append("V1.b")
    if faults:
        raise LayoutError(f"{name}: routed result breaks " + "; ".join(sorted(set(faults))))


def route(cell, placement, gates, report=print):
    fixed_metal = supply_metal(placement)
    problem = problem_for(cell, placement, gates, fixed_metal)
    try:
        routing = router.route(problem, report)
    except router.RoutingError as error:
        raise LayoutError(str(error)) from None
    result = wiring(cell, placement, gates, routing, problem, fixed_metal)
    check_wiring(cell.name, result, fixed_metal, placement.active, placement.width)
    return fixed_metal, result


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

@dataclass
class Drawing:
    layout:   db.Layout
    cell:     db.Cell
    width:    int
    pins:     dict         # net -> list of boxes
    labels:   dict         # net -> (x, y)
    inner:    list         # Metal1 boxes of wiring that is no pin
    inner2:   list         # Metal2 boxes
    poly:     dict         # net -> drawn GatPoly region
    contacts: dict         # net -> diffusion contact cuts


def tie_active(width):
    return [box(0, -TIE_HALF, width, TIE_HALF), box(0, ROW_HEIGHT - TIE_HALF, width, ROW_HEIGHT + TIE_HALF)]


def frame(width):
    shapes = {
        layers.METAL1:     [box(0, -RAIL_HALF, width, RAIL_HALF),
                            box(0, ROW_HEIGHT - RAIL_HALF, width, ROW_HEIGHT + RAIL_HALF)],
        layers.ACTIV:      tie_active(width),
        layers.PSD:        [box(-PSD_OVERHANG, -TIE_PSD_HALF, width + PSD_OVERHANG, TIE_PSD_HALF),
                            box(-PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, PSD_TOP)],
        layers.NWELL:      [box(-WELL_OVERHANG, WELL_BOTTOM, width + WELL_OVERHANG, WELL_TOP)],
        layers.PRBOUNDARY: [box(0, 0, width, ROW_HEIGHT)],
        layers.CONT:       [],
    }
    for x in range(TIE_CONTACT_X, width - rule("Cnt.a") + 1, TIE_PITCH):
        for y in (0, ROW_HEIGHT):
            shapes[layers.CONT].append(box(x, y - HALF_CUT, x + rule("Cnt.a"), y + HALF_CUT))
    return shapes


def draw(cell, budget_sites=None, report=print):
    placement = place(cell, budget_sites)
    gates = gate_pieces(placement)
    fixed_metal, wiring = route(cell, placement, gates, report)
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
    contacts = {}
    for site in placement.sites:
        for y in site.cuts:
            cut = box(site.x - HALF_CUT, y, site.x + HALF_CUT, y + rule("Cnt.a"))
            put(layers.CONT, cut)
            contacts.setdefault(site.net, db.Region()).insert(cut)
    for polygon in fixed_metal.each():
        put(layers.METAL1, polygon)

    pins, labels, inner, inner2, poly = {}, {}, [], [], {}
    for candidate in wiring:
        poly[candidate.net] = candidate.poly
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

    return Drawing(layout, top, width, pins, labels, inner, inner2, poly, contacts)

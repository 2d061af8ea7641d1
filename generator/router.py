# ----------------------------------------------------------------------------
# router.py
# Grid-graph wiring of a cell, solved by CP-SAT
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field
from math import ceil, hypot

from ortools.sat.python import cp_model

from generator.rules import rule

POLY   = "poly"
METAL1 = "metal1"
METAL2 = "metal2"
LAYERS = (POLY, METAL1, METAL2)

# Half widths of a wire node and the spacing each layer keeps
HALF = {POLY: rule("Gat.a") // 2, METAL1: rule("M1.a") // 2, METAL2: rule("M2.a") // 2}
SPACE = {POLY: rule("Gat.b"), METAL1: rule("M1.b"), METAL2: rule("M2.b")}

# Pads where the layers join, as half sizes (x, y). A metal pad needs its
# endcap on two opposite sides only, so each comes lying ("h") or standing ("v").
POLY_PAD_HALF    = (rule("Cnt.a") // 2 + rule("Cnt.d"),) * 2
CUT_HALF         = rule("Cnt.a") // 2
VIA_HALF         = rule("V1.a") // 2
LONG_CONTACT     = rule("Cnt.a") // 2 + rule("M1.c1")
LONG_VIA         = rule("V1.a") // 2 + rule("V1.c1")
SHORT_VIA_M1     = rule("V1.a") // 2 + rule("V1.c")
SHORT_VIA_M2     = rule("M2.a") // 2

# Lengthen a pin pad until it meets M1.d alone, since an input pin may
# hold nothing else on Metal1 but a contact.
LONG_PIN         = 5 * ceil(rule("M1.d") / (2 * SHORT_VIA_M1) / 2 / 5)

PADS = {
    "contact_h": {POLY: POLY_PAD_HALF, METAL1: (LONG_CONTACT, rule("M1.a") // 2)},
    "contact_v": {POLY: POLY_PAD_HALF, METAL1: (rule("M1.a") // 2, LONG_CONTACT)},
    "via_h":     {METAL1: (LONG_VIA, SHORT_VIA_M1), METAL2: (LONG_VIA, SHORT_VIA_M2)},
    "via_v":     {METAL1: (SHORT_VIA_M1, LONG_VIA), METAL2: (SHORT_VIA_M2, LONG_VIA)},
    "pin_h":     {METAL1: (LONG_PIN, SHORT_VIA_M1)},
    "pin_v":     {METAL1: (SHORT_VIA_M1, LONG_PIN)},
}
PIN_HALF = SHORT_VIA_M1

MINIMUM = {POLY: rule("Gat.a"), METAL1: rule("M1.a"), METAL2: rule("M2.a")}

# Costs in nm of wire
POLY_WEIGHT      = 2
CONTACT_COST     = 200
VIA_COST         = 400
METAL2_WEIGHT    = 1000000

SEED             = 1
FEASIBLE_LIMIT   = 40.0     # deterministic time of each pass, not seconds
TRIAL_LIMIT      = 10.0
LENGTH_LIMIT     = 2.0


class RoutingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Problem
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    net:   str
    layer: str
    box:   tuple              # x1, y1, x2, y2 in nm


@dataclass
class Problem:
    name:     str
    columns:  list            # x of every grid column
    rows:     list            # y of every grid row
    bounds:   dict            # layer -> (x1, y1, x2, y2) that node squares stay inside
    fixed:    list            # Shape of every net, supplies included
    nets:     list            # nets to wire
    pins:     list = field(default_factory=list)
    pin_points: list = field(default_factory=list)     # (x, y) a pin pad may take
    active:   list = field(default_factory=list)       # Activ boxes
    metal2:   set = field(default_factory=set)         # nets allowed Metal2 in the first pass
    metal2_rows: list = field(default_factory=list)    # rows of the Metal2 grid, if not every row
    tracks:   dict = field(default_factory=dict)       # net -> y of its only horizontal Metal1 row
    feasible_limit: float = FEASIBLE_LIMIT
    trial_limit:    float = TRIAL_LIMIT
    length_limit:   float = LENGTH_LIMIT


@dataclass
class Pass:
    name:      str
    status:    str
    objective: float | None = None
    bound:     float | None = None


@dataclass
class Routing:
    edges:   dict             # net -> list of ((layer, x, y), (layer, x, y), kind)
    pins:    dict             # net -> (x, y, kind) of its pin pad
    passes:  list
    metal2:  list             # nets that use Metal2


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def square(x, y, half):
    hx, hy = half if isinstance(half, tuple) else (half, half)
    return (x - hx, y - hy, x + hx, y + hy)


def gap(first, second):
    """Euclidean gap between two boxes, negative where they overlap."""
    dx = max(first[0] - second[2], second[0] - first[2])
    dy = max(first[1] - second[3], second[1] - first[3])
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return hypot(max(dx, 0), max(dy, 0))


def pinched(first, second, layer):
    """Two pieces of one net that nearly meet, or meet over less than a wire width."""
    if gap(first, second) >= SPACE[layer]:
        return False
    across = min(first[2], second[2]) - max(first[0], second[0])
    along = min(first[3], second[3]) - max(first[1], second[1])
    return max(across, along) < MINIMUM[layer]


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def within(box, bounds):
    return bounds[0] <= box[0] and bounds[1] <= box[1] and box[2] <= bounds[2] and box[3] <= bounds[3]


def hull(first, second):
    return (min(first[0], second[0]), min(first[1], second[1]),
            max(first[2], second[2]), max(first[3], second[3]))


# ----------------------------------------------------------------------------
# Grid graph
# ----------------------------------------------------------------------------

class Graph:
    def __init__(self, problem):
        self.problem = problem
        self.nets = sorted(problem.nets)
        self.nodes = []                       # (layer, x, y)
        self.index = {}
        for layer in LAYERS:
            rows = self.rows(layer)
            for x in problem.columns:
                for y in rows:
                    if within(square(x, y, HALF[layer]), problem.bounds[layer]):
                        self.index[(layer, x, y)] = len(self.nodes)
                        self.nodes.append((layer, x, y))

        self.owner = {}
        self.group_of = {}
        self.fixed_boxes = {}
        self.legal = {net: set() for net in self.nets}
        self.groups = {net: [] for net in self.nets}
        self.classify()

        self.edges = []                       # (a, b, kind, length)
        self.build_edges()

        # Geometry that every pass asks again, kept once per graph
        self.legal_pads = {}
        self.poly_clear = {}
        self.pinches = {}
        self.bridges = {}
        self.pad_clashes = {}
        self.close = self.spacing_neighbours()
        self.pad_close = {}

    def rows(self, layer):
        if layer == METAL2 and self.problem.metal2_rows:
            return self.problem.metal2_rows
        return self.problem.rows

    # ownership and legality
    def classify(self):
        problem = self.problem
        blocking = {layer: [] for layer in LAYERS}
        shape_nodes = []
        for shape in problem.fixed:
            owned = [i for i, (layer, x, y) in enumerate(self.nodes)
                     if layer == shape.layer and inside((x, y), shape.box)]
            for i in owned:
                previous = self.owner.get(i)
                if previous is not None and previous != shape.net:
                    raise RoutingError(f"{problem.name}: fixed shapes of {previous} and {shape.net} overlap")
                self.owner[i] = shape.net
            boxes = [shape.box] + [square(x, y, HALF[layer]) for layer, x, y in (self.nodes[i] for i in owned)]
            blocking[shape.layer].append((shape.net, boxes))
            shape_nodes.append((shape, set(owned)))
            self.fixed_boxes.setdefault(shape.net, []).append((shape.layer, shape.box, owned))

        # one terminal group per connected set of fixed shapes of a wired net
        wired = set(self.nets)
        for net in self.nets:
            pieces = [nodes for shape, nodes in shape_nodes if shape.net == net]
            for shape, nodes in shape_nodes:
                if shape.net == net and not nodes:
                    raise RoutingError(f"{problem.name}: a fixed {shape.layer} shape of {net} holds no grid node")
            merged = []
            for nodes in pieces:
                joined = [group for group in merged if group & nodes]
                for group in joined:
                    merged.remove(group)
                    nodes = nodes | group
                merged.append(nodes)
            self.groups[net] = [sorted(group) for group in merged]
            for number, group in enumerate(merged):
                for i in group:
                    self.group_of[i] = (net, number)

        for i, (layer, x, y) in enumerate(self.nodes):
            if i in self.owner:
                if self.owner[i] in wired:
                    self.legal[self.owner[i]].add(i)
                continue
            mine = square(x, y, HALF[layer])
            if layer == POLY and any(gap(mine, active) < rule("Gat.d") for active in problem.active):
                continue
            near = {net for net, boxes in blocking[layer]
                    if any(gap(mine, other) < SPACE[layer] for other in boxes)}
            if len(near) > 1 or near & {"VDD", "VSS"} or near - wired:
                continue
            for net in self.nets:
                if not near or net in near:
                    self.legal[net].add(i)
        self.blocking = blocking

    def joined(self, a, b):
        """Both nodes lie in one terminal group, so the edge is drawn already."""
        group = self.group_of.get(a)
        return group is not None and group == self.group_of.get(b)

    def build_edges(self):
        """Every layer's edges; a pass leaves out the Metal2 that it does not allow."""
        columns = self.problem.columns
        for layer in LAYERS:
            rows = self.rows(layer)
            for a, (alayer, x, y) in enumerate(self.nodes):
                if alayer != layer:
                    continue
                column, row = columns.index(x), rows.index(y)
                for dc, dr in ((1, 0), (0, 1)):
                    if column + dc >= len(columns) or row + dr >= len(rows):
                        continue
                    b = self.index.get((layer, columns[column + dc], rows[row + dr]))
                    if b is None:
                        continue
                    length = abs(columns[column + dc] - x) + abs(rows[row + dr] - y)
                    self.edges.append((a, b, layer, length))
        for a, (layer, x, y) in enumerate(self.nodes):
            for turn in "hv":
                if layer == POLY and (METAL1, x, y) in self.index:
                    self.edges.append((a, self.index[(METAL1, x, y)], "contact_" + turn, 0))
                if layer == METAL1 and (METAL2, x, y) in self.index:
                    self.edges.append((a, self.index[(METAL2, x, y)], "via_" + turn, 0))

    # spacing neighbours of each node, with the bucket order of the model's sweep
    def spacing_neighbours(self):
        close = [[] for _ in self.nodes]
        for layer in LAYERS:
            reach = 2 * HALF[layer] + SPACE[layer]
            cells = {}
            for i, (alayer, x, y) in enumerate(self.nodes):
                if alayer == layer:
                    cells.setdefault((x // reach, y // reach), []).append(i)
            for i, (alayer, x, y) in enumerate(self.nodes):
                if alayer != layer:
                    continue
                mine = square(x, y, HALF[layer])
                order = 0
                for cx in (x // reach - 1, x // reach, x // reach + 1):
                    for cy in (y // reach - 1, y // reach, y // reach + 1):
                        for j in cells.get((cx, cy), ()):
                            _, xj, yj = self.nodes[j]
                            if j > i and gap(mine, square(xj, yj, HALF[layer])) < SPACE[layer]:
                                close[i].append((order, j))
                        order += 1
        return close

    def pad_neighbours(self, kind, x, y):
        """Nodes within spacing of a pad, each with its layer and bucket order."""
        key = (kind, x, y)
        if key not in self.pad_close:
            reach = 1000
            found = []
            for place, (layer, mine) in enumerate(self.pad(kind, x, y).items()):
                order = 0
                for cx in (x // reach - 1, x // reach, x // reach + 1):
                    for cy in (y // reach - 1, y // reach, y // reach + 1):
                        for i in self.near_nodes(reach).get((layer, cx, cy), ()):
                            _, xi, yi = self.nodes[i]
                            if gap(mine, square(xi, yi, HALF[layer])) < SPACE[layer]:
                                found.append((place, order, i))
                        order += 1
            self.pad_close[key] = found
        return self.pad_close[key]

    def near_nodes(self, reach):
        if getattr(self, "buckets", None) is None:
            self.buckets = {}
            for i, (layer, x, y) in enumerate(self.nodes):
                self.buckets.setdefault((layer, x // reach, y // reach), []).append(i)
        return self.buckets

    def pad_clash(self, kind, x, y, okind, ox, oy):
        """Whether two pads of different nets, or two cuts of any nets, break spacing."""
        key = (kind, x, y, okind, ox, oy)
        if key not in self.pad_clashes:
            boxes, oboxes = self.pad(kind, x, y), self.pad(okind, ox, oy)
            spaced = any(gap(boxes[layer], oboxes[layer]) < SPACE[layer] for layer in boxes.keys() & oboxes.keys())
            cut = False
            if kind[:3] == okind[:3] == "con" and (ox, oy) != (x, y):
                cut = gap(square(x, y, CUT_HALF), square(ox, oy, CUT_HALF)) < rule("Cnt.b")
            if kind[:3] == okind[:3] == "via" and (ox, oy) != (x, y):
                cut = gap(square(x, y, VIA_HALF), square(ox, oy, VIA_HALF)) < rule("V1.b")
            self.pad_clashes[key] = (spaced, cut)
        return self.pad_clashes[key]

    def pinch(self, layer, first, second):
        key = (layer, first, second)
        if key not in self.pinches:
            self.pinches[key] = pinched(first, second, layer)
        return self.pinches[key]

    def bridge(self, layer, first, second):
        """Nodes that would join two pieces at full width, in sweep order."""
        key = (layer, first, second)
        if key not in self.bridges:
            x1, y1 = min(first[0], second[0]), min(first[1], second[1])
            x2, y2 = max(first[2], second[2]), max(first[3], second[3])
            found = []
            for x in self.problem.columns:
                if not x1 <= x <= x2:
                    continue
                for y in self.problem.rows:
                    if not y1 <= y <= y2:
                        continue
                    i = self.index.get((layer, x, y))
                    if i is None:
                        continue
                    mine = square(x, y, HALF[layer])
                    if all(gap(mine, piece) < SPACE[layer] and not pinched(mine, piece, layer)
                           for piece in (first, second)):
                        found.append(i)
            self.bridges[key] = found
        return self.bridges[key]

    def poly_legal(self, e):
        """A poly wire off its own gate keeps Gat.d from every Activ."""
        if e not in self.poly_clear:
            a, b, _, _ = self.edges[e]
            (_, xa, ya), (_, xb, yb) = self.nodes[a], self.nodes[b]
            rectangle = hull(square(xa, ya, HALF[POLY]), square(xb, yb, HALF[POLY]))
            self.poly_clear[e] = all(gap(rectangle, active) >= rule("Gat.d") for active in self.problem.active)
        return self.poly_clear[e]

    # pads of contacts, vias and pins, each as boxes per layer
    def pad(self, kind, x, y):
        return {layer: square(x, y, half) for layer, half in PADS[kind].items()}

    def pad_legal(self, net, kind, x, y):
        key = (net, kind, x, y)
        if key not in self.legal_pads:
            self.legal_pads[key] = self.pad_allowed(net, kind, x, y)
        return self.legal_pads[key]

    def pad_allowed(self, net, kind, x, y):
        boxes = self.pad(kind, x, y)
        for layer, mine in boxes.items():
            if not within(mine, self.problem.bounds[layer]):
                return False
            for owner, others in self.blocking[layer]:
                if owner != net and any(gap(mine, other) < SPACE[layer] for other in others):
                    return False
        if kind.startswith("contact"):
            cut = square(x, y, CUT_HALF)
            for active in self.problem.active:
                if gap(boxes[POLY], active) < rule("Gat.d") or gap(cut, active) < rule("Cnt.e"):
                    return False
        return True


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, graph, metal2):
        self.graph = graph
        self.model = cp_model.CpModel()
        self.metal2 = set(metal2) | set(graph.problem.metal2)
        self.node = {}                        # (net, i) -> used
        self.edge = {}                        # (net, e) -> used
        self.pin = {}                         # (net, point) -> chosen
        self.enable = {}
        self.length = []
        self.metal2_length = []
        self.build()

    def allowed_edges(self, net):
        graph, problem = self.graph, self.graph.problem
        legal = graph.legal[net]
        metal2 = net in self.metal2
        track = problem.tracks.get(net)
        for e, (a, b, kind, length) in enumerate(graph.edges):
            if a not in legal or b not in legal:
                continue
            if kind == METAL2 or kind.startswith("via"):
                if not metal2:
                    continue
            if kind == METAL1 and track is not None:
                (_, _, ya), (_, _, yb) = graph.nodes[a], graph.nodes[b]
                if ya == yb and ya != track:
                    continue
            if kind == POLY and not graph.joined(a, b) and not graph.poly_legal(e):
                continue
            if kind.startswith(("contact", "via")):
                _, x, y = graph.nodes[a]
                if not graph.pad_legal(net, kind, x, y):
                    continue
            yield e

    def build(self):
        graph, model = self.graph, self.model
        problem = graph.problem
        self.pads = []                        # (net, kind, x, y, literal)

        for net in graph.nets:
            # An assumption of each pass, so that a conflict names its nets
            enable = model.NewBoolVar(f"route_{net}")
            self.enable[net] = enable

            groups = [list(group) for group in graph.groups[net]]
            pin_points = []
            if net in problem.pins:
                for x, y in problem.pin_points:
                    i = graph.index.get((METAL1, x, y))
                    if i is None or i not in graph.legal[net]:
                        continue
                    for kind in ("pin_h", "pin_v"):
                        if graph.pad_legal(net, kind, x, y):
                            pin_points.append((i, kind))
                if not pin_points:
                    raise RoutingError(f"{problem.name}: pin {net} has no free point on the pin grid")
            if len(groups) + bool(pin_points) < 2:
                if not groups:
                    raise RoutingError(f"{problem.name}: net {net} has no terminal")
                continue
            edges = list(self.allowed_edges(net))

            def used(i):
                if i in graph.owner:
                    return None
                key = (net, i)
                if key not in self.node:
                    self.node[key] = model.NewBoolVar(f"n_{net}_{i}")
                return self.node[key]

            # one path of arcs from the root group to each other terminal
            groups.sort(key=lambda group: (len(group), group))
            terminals = [("group", group) for group in groups[1:]]
            if pin_points:
                terminals.append(("pin", pin_points))
            pin_take = {}
            if pin_points:
                for i, kind in pin_points:
                    literal = model.NewBoolVar(f"pin_{net}_{i}_{kind}")
                    self.pin[(net, i, kind)] = literal
                    pin_take[(i, kind)] = literal
                    node = used(i)
                    if node is not None:
                        model.AddImplication(literal, node)
                    _, x, y = graph.nodes[i]
                    self.pads.append((net, kind, x, y, literal))
                model.Add(sum(pin_take.values()) == enable)

            literals = {}
            for e in edges:
                a, b, kind, length = graph.edges[e]
                if kind in (POLY, METAL1, METAL2) and graph.joined(a, b):
                    literals[e] = None
                    continue
                literal = model.NewBoolVar(f"e_{net}_{e}")
                self.edge[(net, e)] = literal
                literals[e] = literal
                for end in (a, b):
                    node = used(end)
                    if node is not None:
                        model.AddImplication(literal, node)
                cost = length * (POLY_WEIGHT if kind == POLY else 1)
                cost += CONTACT_COST if kind.startswith("contact") else VIA_COST if kind.startswith("via") else 0
                self.length.append(cost * literal)
                if kind == METAL2 or kind.startswith("via"):
                    self.metal2_length.append((length or VIA_COST) * literal)
                if kind.startswith(("contact", "via")):
                    _, x, y = graph.nodes[a]
                    self.pads.append((net, kind, x, y, literal))

            # Free arcs join every node of a fixed group, so one node of each serves as its end
            root = groups[0][0]
            carried = {e: [] for e, literal in literals.items() if literal is not None}
            for what, nodes in terminals:
                balance = {}
                for e, literal in literals.items():
                    a, b, _, _ = graph.edges[e]
                    forward, backward = model.NewBoolVar(""), model.NewBoolVar("")
                    if literal is not None:
                        model.AddImplication(forward, literal)
                        model.AddImplication(backward, literal)
                        carried[e] += [forward, backward]
                    model.AddBoolOr([forward.Not(), backward.Not()])
                    balance.setdefault(a, []).extend(((-1, forward), (1, backward)))
                    balance.setdefault(b, []).extend(((1, forward), (-1, backward)))
                balance.setdefault(root, []).append((1, enable))
                if what == "pin":
                    for i, kind in nodes:
                        balance.setdefault(i, []).append((-1, pin_take[(i, kind)]))
                else:
                    balance.setdefault(nodes[0], []).append((-1, enable))
                for i, terms in balance.items():
                    model.Add(sum(sign * term for sign, term in terms) == 0)

            # no wire that carries nothing, and no node without a wire
            touching = {}
            for e, arcs in carried.items():
                model.AddBoolOr([literals[e].Not()] + arcs)
                a, b, _, _ = graph.edges[e]
                for end in (a, b):
                    touching.setdefault(end, []).append(literals[e])
            for (owner, i), node in self.node.items():
                if owner == net:
                    model.AddBoolOr([node.Not()] + touching.get(i, []))

        self.separate()
        self.necks()

    # one net per node, and nothing of another net beside it
    def separate(self):
        graph, model = self.graph, self.model
        by_node = {}
        for (net, i), literal in self.node.items():
            by_node.setdefault(i, {})[net] = literal
        taken = {}
        for i, literals in by_node.items():
            if len(literals) > 1:
                model.AddAtMostOne(literals.values())
                taken[i] = model.NewBoolVar("")
                model.Add(sum(literals.values()) == taken[i])
            else:
                taken[i] = next(iter(literals.values()))

        rank = {i: number for number, i in enumerate(by_node)}
        for i in sorted(by_node, key=lambda i: (LAYERS.index(graph.nodes[i][0]), rank[i])):
            neighbours = sorted((order, rank[j], j) for order, j in graph.close[i] if j in by_node)
            for _, _, j in neighbours:
                self.exclude(by_node[i], taken[j], by_node[j])
                self.exclude(by_node[j], taken[i], by_node[i])

        # pads against nodes, and pads against pads of other nets
        reach = 1000
        pads_near = {}
        for number, (net, kind, x, y, literal) in enumerate(self.pads):
            pads_near.setdefault((x // reach, y // reach), []).append(number)

        for number, (net, kind, x, y, literal) in enumerate(self.pads):
            close = sorted((place, order, rank[i], i) for place, order, i in graph.pad_neighbours(kind, x, y)
                           if i in by_node)
            for _, _, _, i in close:
                own = by_node[i].get(net)
                model.AddBoolOr([literal.Not(), taken[i].Not()] + ([own] if own is not None else []))

            for cx in (x // reach - 1, x // reach, x // reach + 1):
                for cy in (y // reach - 1, y // reach, y // reach + 1):
                    for second in pads_near.get((cx, cy), ()):
                        if second <= number:
                            continue
                        other, okind, ox, oy, oliteral = self.pads[second]
                        if (ox, oy) == (x, y) and other == net and kind[:3] == okind[:3]:
                            model.AddBoolOr([literal.Not(), oliteral.Not()])
                            continue
                        spaced, cut = graph.pad_clash(kind, x, y, okind, ox, oy)
                        if cut or spaced and other != net:
                            model.AddBoolOr([literal.Not(), oliteral.Not()])

    # A net's own pieces that would meet in a notch or a neck need a corner node between them.
    def necks(self):
        graph, model = self.graph, self.model
        reach = 1000
        for net in graph.nets:
            items = []
            for (owner, i), literal in self.node.items():
                if owner == net:
                    layer, x, y = graph.nodes[i]
                    items.append((layer, square(x, y, HALF[layer]), literal, [(x, y)]))
            for owner, kind, x, y, literal in self.pads:
                if owner == net:
                    for layer, shape in graph.pad(kind, x, y).items():
                        items.append((layer, shape, literal, [(x, y)]))
            for layer, shape, owned in graph.fixed_boxes.get(net, ()):
                items.append((layer, shape, None, [graph.nodes[i][1:] for i in owned]))

            near = {}
            for number, (layer, shape, _, _) in enumerate(items):
                near.setdefault((layer, shape[0] // reach, shape[1] // reach), []).append(number)
            for number, (layer, shape, literal, places) in enumerate(items):
                for cx in (shape[0] // reach - 1, shape[0] // reach, shape[0] // reach + 1):
                    for cy in (shape[1] // reach - 1, shape[1] // reach, shape[1] // reach + 1):
                        for other in near.get((layer, cx, cy), ()):
                            if other <= number:
                                continue
                            olayer, oshape, oliteral, oplaces = items[other]
                            if literal is None and oliteral is None:
                                continue
                            if literal is oliteral or not graph.pinch(layer, shape, oshape):
                                continue
                            clause = [term.Not() for term in (literal, oliteral) if term is not None]
                            if self.bridged(net, layer, shape, oshape, clause):
                                model.AddBoolOr(clause)

    def bridged(self, net, layer, first, second, clause):
        """Add to the clause every node that would join both pieces at full width."""
        graph = self.graph
        for i in graph.bridge(layer, first, second):
            owner = graph.owner.get(i)
            if owner is not None and owner != net or owner is None and (net, i) not in self.node:
                continue
            if owner == net:
                return False
            clause.append(self.node[(net, i)])
        return True

    def exclude(self, mine, taken, theirs):
        """A node of a net rules out a neighbour taken by another net."""
        model = self.model
        for net, literal in mine.items():
            own = theirs.get(net)
            model.AddBoolOr([literal.Not(), taken.Not()] + ([own] if own is not None else []))


# ----------------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------------

STATUS = {cp_model.OPTIMAL: "OPTIMAL", cp_model.FEASIBLE: "FEASIBLE",
          cp_model.INFEASIBLE: "INFEASIBLE", cp_model.UNKNOWN: "UNKNOWN",
          cp_model.MODEL_INVALID: "MODEL_INVALID"}


def solver(limit):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_deterministic_time = limit
    engine.parameters.max_time_in_seconds = 1.0e9
    engine.parameters.cp_model_presolve = False
    return engine


def hint_from(model, engine):
    """Start this pass from every value of an earlier one built alike."""
    model.model.ClearHints()
    solution = engine.ResponseProto().solution
    for index in range(len(model.model.Proto().variables)):
        model.model.AddHint(model.model.GetIntVarFromProtoIndex(index), solution[index])


def within_solution(model, engine):
    """Keep the length pass to the wires and nodes that the feasible routing used.

    A feasible routing at one worker carries detours and loops that a length
    search over the whole grid removes only slowly, while the same search
    over the routing's own wires finishes at once and meets every constraint
    of the full model.
    """
    solution = engine.ResponseProto().solution
    for literal in list(model.edge.values()) + list(model.node.values()) + list(model.pin.values()):
        if not solution[literal.Index()]:
            model.model.Add(literal == 0)


def result(model, engine, passes):
    graph = model.graph
    chosen = {net: [] for net in graph.nets}
    for (net, e), literal in model.edge.items():
        if engine.Value(literal):
            chosen[net].append(e)
    pins = {}
    for (net, i, kind), literal in model.pin.items():
        if engine.Value(literal):
            _, x, y = graph.nodes[i]
            pins[net] = (x, y, kind)
    edges = {net: [(graph.nodes[graph.edges[e][0]], graph.nodes[graph.edges[e][1]], graph.edges[e][2])
                   for e in sorted(used)] for net, used in chosen.items()}
    metal2 = sorted(net for net, pairs in edges.items()
                    if any(METAL2 in (a[0], b[0]) for a, b, _ in pairs))
    return Routing(edges, pins, passes, metal2)


def route(problem, report=print):
    """Metal1 and poly first; Metal2 on the fewest nets only once that is proven impossible."""
    passes = []
    graph = Graph(problem)

    def attempt(name, metal2, limit, objective=False, hint=None, tolerate=False):
        model = Model(graph, metal2)
        model.model.AddAssumptions(list(model.enable.values()))
        if objective:
            model.model.Minimize(METAL2_WEIGHT * sum(model.metal2_length) + sum(model.length))
        if hint is not None:
            hint_from(model, hint)
            within_solution(model, hint)
        engine = solver(limit)
        status = engine.Solve(model.model)
        entry = Pass(name, STATUS.get(status, str(status)))
        if objective and status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            entry.objective, entry.bound = engine.ObjectiveValue(), engine.BestObjectiveBound()
        passes.append(entry)
        text = f"{problem.name}: routing pass {name}: {entry.status}"
        if entry.objective is not None:
            text += f", objective {entry.objective:.0f}, bound {entry.bound:.0f}"
        report(text)
        if status == cp_model.UNKNOWN and not tolerate:
            raise RoutingError(f"{problem.name}: routing pass {name} undecided at its limit "
                               f"of {limit} deterministic units")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE, cp_model.UNKNOWN):
            raise RoutingError(f"{problem.name}: routing pass {name} ended {entry.status}")
        return model, engine, status

    def finish(metal2, found):
        model, engine, _ = attempt("length", metal2, problem.length_limit, objective=True, hint=found)
        routing = result(model, engine, passes)
        report(f"{problem.name}: Metal2 on {', '.join(routing.metal2) or 'no net'}")
        return routing

    # Metal1 and poly, feasibility only
    model, engine, status = attempt("feasibility", (), problem.feasible_limit)
    if status != cp_model.INFEASIBLE:
        return finish((), engine)
    core = sorted(net for net, literal in model.enable.items()
                  if literal.Index() in engine.SufficientAssumptionsForInfeasibility())

    # Metal2 on one net of the conflict at a time, where that is decided at a
    # shorter limit, then on the whole conflict, then on every net
    for net in core:
        model, engine, status = attempt(f"metal2 on {net}", (net,), problem.trial_limit, tolerate=True)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return finish((net,), engine)
    for metal2 in (tuple(core), tuple(graph.nets)):
        model, engine, status = attempt(f"metal2 on {' '.join(metal2)}", metal2, problem.feasible_limit)
        if status != cp_model.INFEASIBLE:
            return finish(metal2, engine)
        last = sorted(net for net, literal in model.enable.items()
                      if literal.Index() in engine.SufficientAssumptionsForInfeasibility())
    raise RoutingError(f"{problem.name}: no routing even with Metal2; conflict among nets "
                       f"{', '.join(last) or 'not found'}")

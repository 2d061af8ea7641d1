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

BLOCK            = 1000     # bucket of the fixed-shape index, nm

SEED             = 1
FEASIBLE_LIMIT   = 40.0     # deterministic time of each pass, not seconds
TRIAL_LIMIT      = 10.0
LENGTH_LIMIT     = 2.0
MAZE_ROUNDS      = 48       # rounds of negotiation before a maze routing is given up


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
    maze_rounds:    int = MAZE_ROUNDS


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
    dx = first[0] - second[2]
    if second[0] - first[2] > dx:
        dx = second[0] - first[2]
    dy = first[1] - second[3]
    if second[1] - first[3] > dy:
        dy = second[1] - first[3]
    if dx <= 0 and dy <= 0:
        return dx if dx > dy else dy
    if dx <= 0:
        return dy
    if dy <= 0:
        return dx
    return hypot(dx, dy)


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
        self.openings = {}
        self.ends = {}
        self.box_close = {}
        self.pinched_by = {}

    def rows(self, layer):
        if layer == METAL2 and self.problem.metal2_rows:
            return self.problem.metal2_rows
        return self.problem.rows

    # ownership and legality
    def classify(self):
        problem = self.problem
        self.blocking_near = {}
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
            for box in boxes:
                for cx in range(box[0] // BLOCK, box[2] // BLOCK + 1):
                    for cy in range(box[1] // BLOCK, box[3] // BLOCK + 1):
                        self.blocking_near.setdefault((shape.layer, cx, cy), []).append((shape.net, box))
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
            near = self.blockers(layer, mine)
            if len(near) > 1 or near & {"VDD", "VSS"} or near - wired:
                continue
            for net in self.nets:
                if not near or net in near:
                    self.legal[net].add(i)

    def blockers(self, layer, box):
        """Nets whose fixed shapes come closer to a box than the layer's spacing."""
        near = set()
        for cx in range(box[0] // BLOCK - 1, box[2] // BLOCK + 2):
            for cy in range(box[1] // BLOCK - 1, box[3] // BLOCK + 2):
                for net, other in self.blocking_near.get((layer, cx, cy), ()):
                    if net not in near and gap(box, other) < SPACE[layer]:
                        near.add(net)
        return near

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

    def box_neighbours(self, layer, box):
        """Nodes of a layer closer to a box than the layer's spacing."""
        key = (layer, box)
        if key not in self.box_close:
            reach = 1000
            buckets = self.near_nodes(reach)
            found = []
            for cx in range(box[0] // reach - 1, box[2] // reach + 2):
                for cy in range(box[1] // reach - 1, box[3] // reach + 2):
                    for i in buckets.get((layer, cx, cy), ()):
                        _, x, y = self.nodes[i]
                        if gap(box, square(x, y, HALF[layer])) < SPACE[layer]:
                            found.append(i)
            self.box_close[key] = sorted(found)
        return self.box_close[key]

    def pinching(self, layer, shape):
        """Nodes of a layer whose squares nearly meet a shape, each with its square."""
        key = (layer, shape)
        if key not in self.pinched_by:
            found = []
            for j in self.box_neighbours(layer, shape):
                other = square(*self.nodes[j][1:], HALF[layer])
                if pinched(shape, other, layer):
                    found.append((j, other))
            self.pinched_by[key] = found
        return self.pinched_by[key]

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

    # what each net may use
    def allowed(self, net, metal2):
        """Edges open to a net, with or without its Metal2 and vias."""
        key = (net, bool(metal2))
        if key not in self.openings:
            self.openings[key] = list(self.open_edges(net, metal2))
        return self.openings[key]

    def open_edges(self, net, metal2):
        legal = self.legal[net]
        track = self.problem.tracks.get(net)
        for e, (a, b, kind, length) in enumerate(self.edges):
            if a not in legal or b not in legal:
                continue
            if kind == METAL2 or kind.startswith("via"):
                if not metal2:
                    continue
            if kind == METAL1 and track is not None:
                (_, _, ya), (_, _, yb) = self.nodes[a], self.nodes[b]
                if ya == yb and ya != track:
                    continue
            if kind == POLY and not self.joined(a, b) and not self.poly_legal(e):
                continue
            if kind.startswith(("contact", "via")):
                _, x, y = self.nodes[a]
                if not self.pad_legal(net, kind, x, y):
                    continue
            yield e

    def terminals(self, net):
        """Terminal groups, root first, and the pin pads a pin net may take."""
        if net not in self.ends:
            problem = self.problem
            groups = sorted((list(group) for group in self.groups[net]), key=lambda group: (len(group), group))
            pin_points = []
            if net in problem.pins:
                for x, y in problem.pin_points:
                    i = self.index.get((METAL1, x, y))
                    if i is None or i not in self.legal[net]:
                        continue
                    for kind in ("pin_h", "pin_v"):
                        if self.pad_legal(net, kind, x, y):
                            pin_points.append((i, kind))
                if not pin_points:
                    raise RoutingError(f"{problem.name}: pin {net} has no free point on the pin grid")
            if len(groups) + bool(pin_points) < 2 and not groups:
                raise RoutingError(f"{problem.name}: net {net} has no terminal")
            self.ends[net] = (groups, pin_points)
        return self.ends[net]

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
            if self.blockers(layer, mine) - {net}:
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
        self.arcs = {}                        # (net, terminal, e) -> (forward, backward)
        self.upper = {net: [] for net in self.metal2}     # net -> its Metal2 and via literals
        self.taken = {}
        self.build()

    def build(self):
        graph, model = self.graph, self.model
        problem = graph.problem
        self.pads = []                        # (net, kind, x, y, literal)

        for net in graph.nets:
            # An assumption of each pass, so that a conflict names its nets
            enable = model.NewBoolVar(f"route_{net}")
            self.enable[net] = enable

            groups, pin_points = graph.terminals(net)
            if len(groups) + bool(pin_points) < 2:
                continue
            edges = graph.allowed(net, net in self.metal2)

            def used(i):
                if i in graph.owner:
                    return None
                key = (net, i)
                if key not in self.node:
                    self.node[key] = model.NewBoolVar(f"n_{net}_{i}")
                return self.node[key]

            # one path of arcs from the root group to each other terminal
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
                    self.upper.setdefault(net, []).append(literal)
                if kind.startswith(("contact", "via")):
                    _, x, y = graph.nodes[a]
                    self.pads.append((net, kind, x, y, literal))

            # Free arcs join every node of a fixed group, so one node of each serves as its end
            root = groups[0][0]
            carried = {e: [] for e, literal in literals.items() if literal is not None}
            for number, (what, nodes) in enumerate(terminals):
                balance = {}
                for e, literal in literals.items():
                    a, b, _, _ = graph.edges[e]
                    forward, backward = model.NewBoolVar(""), model.NewBoolVar("")
                    self.arcs[(net, number, e)] = (forward, backward)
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
        self.taken = taken

        rank = {i: number for number, i in enumerate(by_node)}
        for i in sorted(by_node, key=lambda i: (LAYERS.index(graph.nodes[i][0]), rank[i])):
            neighbours = sorted((order, rank[j], j) for order, j in graph.close[i] if j in by_node)
            for _, _, j in neighbours:
                self.exclude(by_node[i], taken[j], by_node[j])
                self.exclude(by_node[j], taken[i], by_node[i])

        # pads against nodes
        for number, (net, kind, x, y, literal) in enumerate(self.pads):
            close = sorted((place, order, rank[i], i) for place, order, i in graph.pad_neighbours(kind, x, y)
                           if i in by_node)
            for _, _, _, i in close:
                own = by_node[i].get(net)
                model.AddBoolOr([literal.Not(), taken[i].Not()] + ([own] if own is not None else []))

        # pads against pads of other nets, and cuts against cuts of any net
        reach = 1000
        holders = {}
        for net, kind, x, y, literal in self.pads:
            holders.setdefault((kind, x, y), []).append((net, literal))
        places = sorted(holders)
        order = {key: number for number, key in enumerate(places)}
        near = {}
        for key in places:
            near.setdefault((key[1] // reach, key[2] // reach), []).append(key)
        for key in places:
            kind, x, y = key
            for cx in (x // reach - 1, x // reach, x // reach + 1):
                for cy in (y // reach - 1, y // reach, y // reach + 1):
                    for other in near.get((cx, cy), ()):
                        if order[other] < order[key]:
                            continue
                        okind, ox, oy = other
                        twin = (ox, oy) == (x, y) and kind[:3] == okind[:3]
                        spaced, cut = graph.pad_clash(kind, x, y, okind, ox, oy)
                        if not (twin or spaced or cut):
                            continue
                        for first, (net, literal) in enumerate(holders[key]):
                            for second, (onet, oliteral) in enumerate(holders[other]):
                                if other == key and second <= first:
                                    continue
                                if cut or spaced and net != onet or twin and net == onet and other != key:
                                    model.AddBoolOr([literal.Not(), oliteral.Not()])

    # A net's own pieces that would meet in a notch or a neck need a corner node between them.
    def necks(self):
        graph, model = self.graph, self.model
        reach = 1000
        nodes = {}
        for (net, i), literal in self.node.items():
            nodes.setdefault(net, []).append((i, literal))
        pads = {}
        for net, kind, x, y, literal in self.pads:
            for layer, shape in graph.pad(kind, x, y).items():
                pads.setdefault(net, []).append((layer, shape, literal))

        for net in graph.nets:
            mine = {i: literal for i, literal in nodes.get(net, ())}
            fixed = [(layer, shape, None) for layer, shape, _ in graph.fixed_boxes.get(net, ())]
            pairs = []
            for i, literal in nodes.get(net, ()):
                layer, x, y = graph.nodes[i]
                shape = square(x, y, HALF[layer])
                pairs.extend((layer, shape, literal, other, mine[j]) for j, other in graph.pinching(layer, shape)
                             if j > i and j in mine)
            for layer, shape, literal in pads.get(net, []) + fixed:
                pairs.extend((layer, shape, literal, other, mine[j]) for j, other in graph.pinching(layer, shape)
                             if j in mine)
            boxes = pads.get(net, []) + fixed
            near = {}
            for number, (layer, shape, _) in enumerate(boxes):
                near.setdefault((layer, shape[0] // reach, shape[1] // reach), []).append(number)
            for number, (layer, shape, literal) in enumerate(boxes):
                for cx in (shape[0] // reach - 1, shape[0] // reach, shape[0] // reach + 1):
                    for cy in (shape[1] // reach - 1, shape[1] // reach, shape[1] // reach + 1):
                        for other in near.get((layer, cx, cy), ()):
                            _, oshape, oliteral = boxes[other]
                            if other > number and (literal is not None or oliteral is not None) \
                                    and literal is not oliteral and graph.pinch(layer, shape, oshape):
                                pairs.append((layer, shape, literal, oshape, oliteral))
            for layer, shape, literal, oshape, oliteral in pairs:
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


def hint_sketch(model, sketch):
    """Start a pass from a maze routing, with a value for every variable."""
    graph = model.graph
    values = [0] * len(model.model.Proto().variables)
    for literal in model.enable.values():
        values[literal.Index()] = 1

    def set_node(net, i):
        literal = model.node.get((net, i))
        if literal is not None:
            values[literal.Index()] = 1

    for net, used in sketch.edges.items():
        links = {}
        for e in used:
            literal = model.edge.get((net, e))
            if literal is None:
                return False
            values[literal.Index()] = 1
            a, b, _, _ = graph.edges[e]
            set_node(net, a)
            set_node(net, b)
            links.setdefault(a, []).append((e, b))
            links.setdefault(b, []).append((e, a))
        for e in graph.allowed(net, net in model.metal2):
            a, b, kind, _ = graph.edges[e]
            if kind in (POLY, METAL1, METAL2) and graph.joined(a, b):
                links.setdefault(a, []).append((e, b))
                links.setdefault(b, []).append((e, a))
        pin = sketch.pins.get(net)
        if pin is not None:
            literal = model.pin.get((net,) + pin)
            if literal is None:
                return False
            values[literal.Index()] = 1
            set_node(net, pin[0])

        # each terminal's arcs along the tree from the root
        groups, pin_points = graph.terminals(net)
        ends = [group[0] for group in groups[1:]] + ([pin[0]] if pin_points and pin else [])
        before = {groups[0][0]: None}
        queue = [groups[0][0]]
        for node in queue:
            for e, other in sorted(links.get(node, ())):
                if other not in before:
                    before[other] = (node, e)
                    queue.append(other)
        for number, end in enumerate(ends):
            if end not in before:
                return False
            node = end
            while before[node] is not None:
                previous, e = before[node]
                arcs = model.arcs.get((net, number, e))
                if arcs is None:
                    return False
                forward = graph.edges[e][0] == previous
                values[arcs[0 if forward else 1].Index()] = 1
                node = previous

    occupied = {i for (net, i), literal in model.node.items() if values[literal.Index()]}
    for i, literal in model.taken.items():
        if i in occupied:
            values[literal.Index()] = 1

    model.model.ClearHints()
    for index, value in enumerate(values):
        model.model.AddHint(model.model.GetIntVarFromProtoIndex(index), value)
    return True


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
    from generator.maze import Maze           # the maze imports this module

    passes = []
    graph = Graph(problem)

    def attempt(name, metal2, limit, sketch=None, tolerate=False):
        model = Model(graph, metal2)
        model.model.AddAssumptions(list(model.enable.values()))
        if sketch is not None:
            hint_sketch(model, sketch)
        engine = solver(limit)
        status = engine.Solve(model.model)
        note = f" from a maze routing of {sketch.rounds} rounds" if sketch is not None else ""
        record(name, engine, status, limit, tolerate, note=note)
        return model, engine, status

    def record(name, engine, status, limit, tolerate=False, objective=False, note=""):
        entry = Pass(name, STATUS.get(status, str(status)))
        if objective and status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            entry.objective, entry.bound = engine.ObjectiveValue(), engine.BestObjectiveBound()
        passes.append(entry)
        text = f"{problem.name}: routing pass {name}{note}: {entry.status}"
        if entry.objective is not None:
            text += f", objective {entry.objective:.0f}, bound {entry.bound:.0f}"
        report(text)
        if status == cp_model.UNKNOWN and not tolerate:
            raise RoutingError(f"{problem.name}: routing pass {name} undecided at its limit "
                               f"of {limit} deterministic units")
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE, cp_model.INFEASIBLE, cp_model.UNKNOWN):
            raise RoutingError(f"{problem.name}: routing pass {name} ended {entry.status}")

    def finish(model, found):
        """Shorten the found routing within its own wires, on the same model."""
        model.model.Minimize(METAL2_WEIGHT * sum(model.metal2_length) + sum(model.length))
        hint_from(model, found)
        within_solution(model, found)
        engine = solver(problem.length_limit)
        status = engine.Solve(model.model)
        record("length", engine, status, problem.length_limit, objective=True)
        routing = result(model, engine, passes)
        report(f"{problem.name}: Metal2 on {', '.join(routing.metal2) or 'no net'}")
        return routing

    def trial(model, name, nets, limit):
        closed = [literal.Not() for net in model.metal2 - set(nets) - set(problem.metal2)
                  for literal in model.upper[net]]
        model.model.ClearAssumptions()
        model.model.AddAssumptions(list(model.enable.values()) + closed)
        engine = solver(limit)
        status = engine.Solve(model.model)
        record(name, engine, status, limit, tolerate=True)
        model.model.ClearAssumptions()
        model.model.AddAssumptions(list(model.enable.values()))
        return engine, status

    def lighten(model, found):
        """Take Metal2 off one net at a time while every other net keeps its wires."""
        owned = {}
        for key, literal in list(model.node.items()) + list(model.edge.items()) + list(model.pin.items()):
            owned.setdefault(key[0], []).append(literal)
        for (net, _, _), arcs in model.arcs.items():
            owned.setdefault(net, []).extend(arcs)
        kept = [net for net in sorted(model.metal2) if any(found.Value(literal) for literal in model.upper[net])]
        for net in list(kept):
            if len(kept) == 1:
                break
            fixed = [literal if found.Value(literal) else literal.Not()
                     for other, literals in owned.items() if other != net for literal in literals]
            model.model.ClearAssumptions()
            model.model.AddAssumptions(list(model.enable.values()) + fixed
                                       + [literal.Not() for literal in model.upper[net]])
            hint_from(model, found)
            engine = solver(problem.trial_limit)
            status = engine.Solve(model.model)
            record(f"metal2 off {net}", engine, status, problem.trial_limit, tolerate=True)
            if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
                found = engine
                kept.remove(net)
        model.model.ClearAssumptions()
        model.model.AddAssumptions(list(model.enable.values()))
        return found

    def settled(metal2=(), rounds=None):
        sketch = Maze(graph, metal2).route(rounds or problem.maze_rounds)
        if sketch is None or sketch.conflicts:
            return None
        return sketch

    # Metal1 and poly, feasibility only
    model, engine, status = attempt("feasibility", (), problem.feasible_limit, sketch=settled())
    if status != cp_model.INFEASIBLE:
        return finish(model, engine)
    core = sorted(net for net, literal in model.enable.items()
                  if literal.Index() in engine.SufficientAssumptionsForInfeasibility())

    # Metal2 where a maze routing settles with it, open first to the conflict
    # and then to every net. Where that takes more than one net onto Metal2,
    # a maze with Metal2 on one of them alone may settle too, and the solver
    # then takes Metal2 off each net that can do without while the rest stay.
    for opened in (core, graph.nets):
        sketch = settled(opened)
        if sketch is None:
            continue
        if len(sketch.metal2) > 1:
            for net in sketch.metal2:
                single = settled((net,), problem.maze_rounds // 2)
                if single is not None:
                    sketch = single
                    break
        model, engine, status = attempt(f"metal2 on {' '.join(sketch.metal2)}", sketch.metal2,
                                        problem.feasible_limit, sketch=sketch, tolerate=True)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return finish(model, lighten(model, engine))

    # Otherwise the solver alone, with Metal2 on one net of the conflict at a
    # time where that is decided at a shorter limit, then on the whole
    # conflict, then on every net. One model serves the conflict, and each
    # trial closes the Metal2 of the other nets by assumptions.
    model = Model(graph, core)
    for net in core:
        engine, status = trial(model, f"metal2 on {net}", (net,), problem.trial_limit)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return finish(model, engine)
    if len(core) > 1:
        engine, status = trial(model, f"metal2 on {' '.join(core)}", core, problem.feasible_limit)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            return finish(model, lighten(model, engine))
    model, engine, status = attempt(f"metal2 on {' '.join(graph.nets)}", graph.nets, problem.feasible_limit)
    if status != cp_model.INFEASIBLE:
        return finish(model, lighten(model, engine))
    last = sorted(net for net, literal in model.enable.items()
                  if literal.Index() in engine.SufficientAssumptionsForInfeasibility())
    raise RoutingError(f"{problem.name}: no routing even with Metal2; conflict among nets "
                       f"{', '.join(last) or 'not found'}")

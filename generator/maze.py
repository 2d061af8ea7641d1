# ----------------------------------------------------------------------------
# maze.py
# Negotiated maze routing that seeds the CP-SAT passes
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from heapq import heappush, heappop

from generator.router import (
    POLY, METAL1, METAL2, HALF, POLY_WEIGHT, CONTACT_COST, VIA_COST, square,
)

# Costs in nm of wire. Metal2 stays dear but finite, so that a net takes it
# only where the negotiation has priced every Metal1 and poly way higher.
METAL2_FACTOR  = 20
METAL2_VIA     = 4000
CONFLICT       = 1000          # one other net in reach, at the first round
HISTORY        = 3000          # added to a contested node or pad after each round
NECK           = 1000          # added to a net's own node in a notch, after each round
GROWTH         = 1.2           # present-conflict factor, each round
STALL          = 12            # rounds without a new least count of conflicts before giving up
BUCKET         = 1000

# Moves and the states they leave. One row up or down between two runs
# along a row leaves a notch that the model's neck rule forbids, so a run
# along a row may not follow a single step across.
ALONG, ACROSS, CLIMB = "along", "across", "climb"
FREE, RUN, STEP = 0, 1, 2
AFTER = {
    (FREE, ALONG): RUN, (RUN, ALONG): RUN, (STEP, ALONG): None,
    (FREE, ACROSS): FREE, (RUN, ACROSS): STEP, (STEP, ACROSS): FREE,
    (FREE, CLIMB): FREE, (RUN, CLIMB): FREE, (STEP, CLIMB): FREE,
}


@dataclass
class Sketch:
    edges:     dict            # net -> edge indices that carry a literal
    pins:      dict            # net -> (node, kind) of its pin pad
    metal2:    list            # nets that use Metal2
    rounds:    int
    conflicts: int             # contested nodes and pads left, and notches


class Maze:
    """Nets routed one at a time on the router's graph, rerouted while they clash.

    Each conflict that the CP-SAT model forbids is a price here: a node in
    reach of another net's node or pad, a pad in reach of another net's node
    or pad, two cuts too close, and a net's own pieces that meet in a notch.
    Prices of what stays contested grow each round (negotiated congestion),
    so the nets settle where they clash least. A round that leaves no
    conflict gives a complete routing, which becomes the hint of a pass.
    """

    def __init__(self, graph, metal2=()):
        self.graph = graph
        self.metal2 = set(metal2)
        self.nets = [net for net in graph.nets if self.wired(net)]
        self.near = [[i] for i in range(len(graph.nodes))]
        for i, close in enumerate(graph.close):
            for _, j in close:
                self.near[i].append(j)
                self.near[j].append(i)
        self.links = {net: self.adjacency(net) for net in self.nets}

        self.users = {}                       # node -> nets on it
        self.cover = {}                       # node -> {net: items in reach}
        self.pad_users = {}                   # (kind, x, y) -> nets
        self.pad_places = {}                  # bucket -> pads taken
        self.history = {}
        self.pad_history = {}
        self.own = {net: {} for net in self.nets}
        self.present = 1
        self.routes = {}

    def wired(self, net):
        groups, pin_points = self.graph.terminals(net)
        return len(groups) + bool(pin_points) >= 2

    def adjacency(self, net):
        graph = self.graph
        links = {}
        for e in graph.allowed(net, net in self.metal2):
            a, b, kind, length = graph.edges[e]
            if kind in (POLY, METAL1, METAL2) and graph.joined(a, b):
                continue
            cost = length * (POLY_WEIGHT if kind == POLY else METAL2_FACTOR if kind == METAL2 else 1)
            pad = None
            move = CLIMB
            if kind.startswith(("contact", "via")):
                cost += CONTACT_COST if kind.startswith("contact") else METAL2_VIA + VIA_COST
                pad = (kind,) + graph.nodes[a][1:]
            elif kind != METAL2:
                move = ALONG if graph.nodes[a][2] == graph.nodes[b][2] else ACROSS
            links.setdefault(a, []).append((b, e, cost, pad, move))
            links.setdefault(b, []).append((a, e, cost, pad, move))
        return links

    # ------------------------------------------------------------------------
    # Prices
    # ------------------------------------------------------------------------

    def others(self, net, i):
        cover = self.cover.get(i)
        if not cover:
            return 0
        return len(cover) - (net in cover)

    def node_price(self, net, i):
        if i in self.graph.owner:
            return 0
        return (self.history.get(i, 0) + self.present * CONFLICT * self.others(net, i)
                + self.own[net].get(i, 0))

    def pad_conflicts(self, net, pad):
        graph = self.graph
        kind, x, y = pad
        count = 0
        for _, _, i in graph.pad_neighbours(kind, x, y):
            users = self.users.get(i)
            if users:
                count += len(users) - (net in users)
        for other in self.pads_near(x, y):
            okind, ox, oy = other
            spaced, cut = graph.pad_clash(kind, x, y, okind, ox, oy)
            if cut and other != pad:
                count += len(self.pad_users[other])
            elif spaced:
                count += len(self.pad_users[other] - {net})
        return count

    def pad_price(self, net, pad):
        return self.pad_history.get(pad, 0) + self.present * CONFLICT * self.pad_conflicts(net, pad)

    def pads_near(self, x, y):
        for cx in (x // BUCKET - 1, x // BUCKET, x // BUCKET + 1):
            for cy in (y // BUCKET - 1, y // BUCKET, y // BUCKET + 1):
                yield from self.pad_places.get((cx, cy), ())

    # ------------------------------------------------------------------------
    # Taking and freeing a net's items
    # ------------------------------------------------------------------------

    def items(self, net):
        edges, pin = self.routes[net]
        graph = self.graph
        nodes, pads = set(), []
        for e in edges:
            a, b, kind, _ = graph.edges[e]
            nodes.update(end for end in (a, b) if end not in graph.owner)
            if kind.startswith(("contact", "via")):
                pads.append((kind,) + graph.nodes[a][1:])
        if pin is not None:
            i, kind = pin
            if i not in graph.owner:
                nodes.add(i)
            pads.append((kind,) + graph.nodes[i][1:])
        return sorted(nodes), pads

    def take(self, net, step):
        nodes, pads = self.items(net)
        for i in nodes:
            self.users.setdefault(i, set())
            if step > 0:
                self.users[i].add(net)
            else:
                self.users[i].discard(net)
            for j in self.near[i]:
                self.count(j, net, step)
        for pad in pads:
            kind, x, y = pad
            users = self.pad_users.setdefault(pad, set())
            place = self.pad_places.setdefault((x // BUCKET, y // BUCKET), [])
            if step > 0:
                if not users:
                    place.append(pad)
                users.add(net)
            else:
                users.discard(net)
                if not users:
                    place.remove(pad)
            for _, _, i in self.graph.pad_neighbours(kind, x, y):
                self.count(i, net, step)

    def count(self, i, net, step):
        cover = self.cover.setdefault(i, {})
        cover[net] = cover.get(net, 0) + step
        if not cover[net]:
            del cover[net]

    # ------------------------------------------------------------------------
    # One net: a tree grown from its root group, nearest terminal first
    # ------------------------------------------------------------------------

    def connect(self, net):
        groups, pin_points = self.graph.terminals(net)
        tree = set(groups[0])
        waiting = {}
        for number, group in enumerate(groups[1:]):
            for i in group:
                waiting[i] = number
        pin_kinds = {}
        for i, kind in pin_points:
            pin_kinds.setdefault(i, []).append(kind)
        edges, pin, pads = [], None, []
        remaining = len(groups) - 1 + bool(pin_points)
        while remaining:
            risky = self.pinches(net, tree, pads)
            found = self.search(net, tree, waiting, pin_kinds if pin is None else {}, risky)
            if found is None:
                return None
            path, end = found
            path = self.untangled(path)
            edges.extend(e for e, _ in path)
            tree.update(node for _, node in path)
            for e, _ in path:
                a, _, kind, _ = self.graph.edges[e]
                if kind.startswith(("contact", "via")):
                    pads.append((kind,) + self.graph.nodes[a][1:])
            if end[0] == "group":
                number = end[1]
                tree.update(groups[number + 1])
                waiting = {i: k for i, k in waiting.items() if k != number}
            else:
                pin = end[1:]
            remaining -= 1
        return edges, pin

    @staticmethod
    def untangled(path):
        """A path with every loop cut out; states may pass one node twice."""
        kept, seen = [], {}
        for e, node in path:
            if node in seen:
                del kept[seen[node] + 1:]
                seen = {step[1]: place for place, step in enumerate(kept)}
                continue
            seen[node] = len(kept)
            kept.append((e, node))
        return kept

    def pinches(self, net, tree, pads):
        """Nodes off the tree that would pinch a piece of it, each with the bridges that would save it.

        A path may enter such a node only from a node that bridges every
        pinch, which keeps a branch from running one row beside its trunk.
        """
        graph = self.graph
        risky = {}
        pieces = []
        for i in tree:
            if i not in graph.owner:
                layer, x, y = graph.nodes[i]
                pieces.append((layer, square(x, y, HALF[layer]), self.near[i]))
        for kind, x, y in pads:
            for layer, shape in graph.pad(kind, x, y).items():
                pieces.append((layer, shape, graph.box_neighbours(layer, shape)))
        for layer, shape, _ in graph.fixed_boxes.get(net, ()):
            pieces.append((layer, shape, graph.box_neighbours(layer, shape)))
        for layer, shape, neighbours in pieces:
            for j in neighbours:
                if j in tree or graph.nodes[j][0] != layer:
                    continue
                other = square(*graph.nodes[j][1:], HALF[layer])
                if not graph.pinch(layer, shape, other):
                    continue
                bridges = graph.bridge(layer, shape, other)
                if any(b in tree or graph.owner.get(b) == net for b in bridges):
                    continue
                risky.setdefault(j, []).append(bridges)
        return risky

    def search(self, net, tree, waiting, pin_kinds, risky):
        links = self.links[net]
        heap, best, before = [], {}, {}
        sequence = 0
        for i in sorted(tree):
            best[(i, FREE)] = 0
            heappush(heap, (0, sequence, (i, FREE), None))
            sequence += 1
        done = set()
        while heap:
            cost, _, state, pin = heappop(heap)
            i, mode = state
            if pin is not None:
                return self.path(before, state), ("pin", i, pin)
            if state in done:
                continue
            done.add(state)
            if i in waiting:
                return self.path(before, state), ("group", waiting[i])
            for kind in pin_kinds.get(i, ()):
                price = self.pad_price(net, (kind,) + self.graph.nodes[i][1:])
                heappush(heap, (cost + price, sequence, state, kind))
                sequence += 1
            for j, e, length, pad, move in links.get(i, ()):
                following = AFTER[(mode, move)]
                if following is None or j in tree:
                    continue
                if j in risky and not all(i in bridges for bridges in risky[j]):
                    continue
                step = (j, following)
                if step in done:
                    continue
                total = cost + length + self.node_price(net, j)
                if pad is not None:
                    total += self.pad_price(net, pad)
                if total < best.get(step, total + 1):
                    best[step] = total
                    before[step] = (state, e)
                    heappush(heap, (total, sequence, step, None))
                    sequence += 1
        return None

    @staticmethod
    def path(before, state):
        """Edges from the tree to a state's node, each with the node it enters."""
        steps = []
        while state in before:
            previous, e = before[state]
            steps.append((e, state[0]))
            state = previous
        return steps[::-1]

    # ------------------------------------------------------------------------
    # Rounds
    # ------------------------------------------------------------------------

    def route(self, rounds):
        """A settled routing, or the last round's with its conflicts; None without a round."""
        if rounds < 1:
            return None
        least, since = None, 0
        for number in range(1, rounds + 1):
            for net in self.nets:
                if net in self.routes:
                    self.take(net, -1)
                found = self.connect(net)
                if found is None:
                    return None
                self.routes[net] = found
                self.take(net, +1)

            faults = self.judge()
            if not faults:
                return self.sketch(number, 0)
            if least is None or faults < least:
                least, since = faults, number
            elif number - since >= STALL:
                break
            self.present *= GROWTH
        return self.sketch(number, faults)

    def judge(self):
        """The count of conflicts left; prices rise where they are."""
        faults = 0
        for net in self.nets:
            nodes, pads = self.items(net)
            for i in nodes:
                if self.others(net, i):
                    self.history[i] = self.history.get(i, 0) + HISTORY
                    faults += 1
            for pad in pads:
                if self.pad_conflicts(net, pad):
                    self.pad_history[pad] = self.pad_history.get(pad, 0) + HISTORY
                    faults += 1
            for i in self.notches(net, nodes, pads):
                self.own[net][i] = self.own[net].get(i, 0) + NECK * self.present
                faults += 1
        return faults

    def notches(self, net, nodes, pads):
        """Nodes of this net in a pinch with another of its pieces that no node of it bridges."""
        graph = self.graph
        used = set(nodes)
        items = [(graph.nodes[i][0], square(*graph.nodes[i][1:], HALF[graph.nodes[i][0]]), i) for i in nodes]
        for kind, x, y in pads:
            i = graph.index[(POLY if kind.startswith("contact") else METAL1, x, y)]
            for layer, shape in graph.pad(kind, x, y).items():
                items.append((layer, shape, i))
        fixed = [(layer, shape, None) for layer, shape, _ in graph.fixed_boxes.get(net, ())]

        near = {}
        for number, (layer, shape, _) in enumerate(items + fixed):
            near.setdefault((layer, shape[0] // BUCKET, shape[1] // BUCKET), []).append(number)
        everything = items + fixed
        found = []
        for number, (layer, shape, i) in enumerate(items):
            for cx in (shape[0] // BUCKET - 1, shape[0] // BUCKET, shape[0] // BUCKET + 1):
                for cy in (shape[1] // BUCKET - 1, shape[1] // BUCKET, shape[1] // BUCKET + 1):
                    for other in near.get((layer, cx, cy), ()):
                        if other <= number and other < len(items):
                            continue
                        _, oshape, oi = everything[other]
                        if oi == i or not graph.pinch(layer, shape, oshape):
                            continue
                        bridges = graph.bridge(layer, shape, oshape)
                        if any(graph.owner.get(j) == net or j in used for j in bridges):
                            continue
                        found.extend(end for end in (i, oi) if end is not None and end not in graph.owner)
        return found

    def sketch(self, rounds, faults):
        graph = self.graph
        edges = {net: sorted(route[0]) for net, route in self.routes.items()}
        pins = {net: route[1] for net, route in self.routes.items() if route[1] is not None}
        metal2 = sorted(net for net, used in edges.items()
                        if any(graph.edges[e][2] == METAL2 or graph.edges[e][2].startswith("via") for e in used))
        return Sketch(edges, pins, metal2, rounds, faults)

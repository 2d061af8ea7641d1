# ----------------------------------------------------------------------------
# walk.py
# Euler walk from a transistor netlist to a matrix
# ----------------------------------------------------------------------------

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from generator.notation import NAME, supply
from generator.rules import rule

MODELS       = {"sg13_lv_pmos": "p", "sg13_lv_nmos": "n"}
BULK         = {"p": "VDD", "n": "VSS"}
SUPPLY_NETS  = {"VDD", "VSS"}
LENGTH       = rule("Gat.a") / 1000        # drawn gate length, um
STEP_LIMIT   = 200_000                     # search steps of one walk
SLACK        = 2                           # extra gaps a group variant may carry
SERIES_NAME  = re.compile(r"_[pn][0-9]+")  # names the parser gives series nodes
RESERVED     = {"end", "cell", "size", "matrix", "pins", "wire"}
IGNORED      = {"as", "ad", "ps", "pd"}    # geometry the drawing decides
NUMBER       = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                          re.IGNORECASE)
SCALE        = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class WalkError(Exception):
    def __init__(self, message, problems=None):
        super().__init__(message)
        self.problems = problems or [message]


class StepLimitError(WalkError):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass(eq=False)
class Transistor:
    instance: str
    name:     str
    kind:     str          # "p" or "n"
    drain:    str
    gate:     str
    source:   str
    bulk:     str
    width:    float
    line:     int
    written:  tuple = ()   # d g s b as the CDL spells them

    @property
    def ends(self):
        return (self.drain, self.source)


@dataclass
class Netlist:
    name:        str
    path:        str
    ports:       list
    transistors: list = field(default_factory=list)

    @property
    def pins(self):
        return [port for port in self.ports if supply(port) not in SUPPLY_NETS]


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    scale = SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def logical_lines(text):
    """Comment-free statements with '+' continuations joined, each with its first line."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise WalkError(f"{number}: continuation '+' without a statement before it")
            statements[-1][1].extend(stripped[1:].split())
            continue
        statements.append((number, stripped.split()))
    return statements


def read_netlist(path, cell=None):
    path = str(path)
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise WalkError(f"{path}: can't read the netlist: {reason}") from None
    try:
        statements = logical_lines(text)
    except WalkError as error:
        raise WalkError(f"{path}:{error}") from None

    # subcircuits
    subcircuits = {}
    current = None
    for number, words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise WalkError(f"{path}:{number}: .SUBCKT inside .SUBCKT {current[0]}")
            if len(words) < 2:
                raise WalkError(f"{path}:{number}: .SUBCKT without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, number, [])
            continue
        if keyword == ".ends":
            if current is None:
                raise WalkError(f"{path}:{number}: .ENDS without .SUBCKT")
            if current[0] in subcircuits:
                raise WalkError(f"{path}:{number}: .SUBCKT {current[0]} given twice")
            subcircuits[current[0]] = current
            current = None
            continue
        if current is not None:
            current[3].append((number, words))
            continue
        if keyword in (".global", ".end"):
            continue
        raise WalkError(f"{path}:{number}: unparsed line outside any .SUBCKT: {' '.join(words)}")
    if current is not None:
        raise WalkError(f"{path}:{current[2]}: .SUBCKT {current[0]} without .ENDS")

    # the one subcircuit
    if not subcircuits:
        raise WalkError(f"{path}: no .SUBCKT in the file")
    if cell is not None:
        if cell not in subcircuits:
            raise WalkError(f"{path}: no .SUBCKT {cell} (the file holds {', '.join(subcircuits)})")
        name = cell
    elif len(subcircuits) > 1:
        raise WalkError(f"{path}: several .SUBCKT ({', '.join(subcircuits)}); choose one with --cell")
    else:
        name = next(iter(subcircuits))
    _, ports, line, body = subcircuits[name]

    netlist = Netlist(name, path, ports)
    problems = []
    for number, words in body:
        transistor = read_instance(words, number, problems)
        if transistor is not None:
            netlist.transistors.append(transistor)
    # Skip the net checks after a rejected line, whose nets they would miss
    problems.extend(check_netlist(netlist, line, whole=not problems))
    if problems:
        text = "\n".join(f"{path}:{number}: {message}" for number, message in problems)
        raise WalkError(text, [message for _, message in problems])
    return netlist


def read_instance(words, number, problems):
    instance = words[0]
    if instance.startswith("."):
        problems.append((number, f"unparsed statement inside the .SUBCKT: {' '.join(words)}"))
        return None
    if instance[0] not in "Xx":
        problems.append((number, f"{instance} is not sg13_lv_nmos or sg13_lv_pmos "
                                 f"(an element of type {instance[0].upper()}, not a kit subcircuit)"))
        return None
    positional = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if not positional:
        problems.append((number, f"{instance}: no subcircuit named"))
        return None
    model = positional[-1]
    terminals = positional[:-1]
    kind = MODELS.get(model.lower())
    if kind is None:
        problems.append((number, f"{instance}: {model} is not sg13_lv_nmos or sg13_lv_pmos"))
        return None
    if len(terminals) != 4:
        problems.append((number, f"{instance}: {len(terminals)} terminals, expected d g s b"))
        return None

    # parameters
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        number_value = spice_number(value)
        if number_value is None:
            problems.append((number, f"{instance}: can't read {setting}"))
            return None
        values[key.lower()] = number_value
    for key in values:
        if key not in {"w", "l", "ng", "m"} | IGNORED:
            problems.append((number, f"{instance}: parameter {key}= has no place in a matrix"))
    if "w" not in values or "l" not in values:
        problems.append((number, f"{instance}: w= and l= are both needed"))
        return None
    if values["w"] <= 0:
        problems.append((number, f"{instance}: width {values['w'] * 1e6:g} um is not positive"))
    if abs(values["l"] * 1e6 - LENGTH) > 1e-6:
        problems.append((number, f"{instance}: length {values['l'] * 1e6:g} um, the generator draws {LENGTH:g} um"))
    for key in ("ng", "m"):
        if values.get(key, 1) != 1:
            problems.append((number, f"{instance}: {key}={values[key]:g}; repeat the instance instead"))

    drain, gate, source, bulk = (supply(terminal) for terminal in terminals)
    name = instance[1:] if NAME.fullmatch(instance[1:] or "-") else instance
    return Transistor(instance, name, kind, drain, gate, source, bulk, values["w"] * 1e6, number,
                      tuple(terminals))


def check_netlist(netlist, line, whole=True):
    problems = []
    transistors = netlist.transistors

    # devices
    seen = {}
    for transistor in transistors:
        if transistor.name in seen:
            problems.append((transistor.line, f"{transistor.instance}: device name {transistor.name} "
                                              f"used twice (also line {seen[transistor.name].line})"))
        seen.setdefault(transistor.name, transistor)
        if transistor.drain == transistor.source:
            problems.append((transistor.line, f"{transistor.instance}: source and drain are the same net "
                                              f"{transistor.drain}"))
        if transistor.bulk != BULK[transistor.kind]:
            problems.append((transistor.line, f"{transistor.instance}: bulk on {transistor.bulk}, but the row "
                                              f"template ties it to {BULK[transistor.kind]}"))

    # names the notation can write
    written = {}
    if not NAME.fullmatch(netlist.name) or netlist.name in RESERVED:
        problems.append((line, f"cell name {netlist.name} can't be written in a matrix"))
    for transistor in transistors:
        if not NAME.fullmatch(transistor.name) or transistor.name in RESERVED:
            problems.append((transistor.line, f"{transistor.instance}: no matrix device name can be made from it"))
        for net in (transistor.drain, transistor.gate, transistor.source):
            if not NAME.fullmatch(net) or SERIES_NAME.fullmatch(net) or net in RESERVED:
                problems.append((transistor.line, f"{transistor.instance}: net {net} can't be written in a matrix"))
    for net in list(netlist.ports) + [net for t in transistors for net in t.written]:
        written.setdefault(supply(net), set()).add(net)
    for alias, nets in written.items():
        if len(nets) > 1:
            problems.append((line, f"nets {' and '.join(sorted(nets))} would be one net {alias} in a matrix"))

    if not whole:
        return problems
    if not transistors:
        problems.append((line, f"no sg13_lv_nmos or sg13_lv_pmos device in .SUBCKT {netlist.name}"))
        return problems

    # nets that touch no diffusion
    diffusion = {net for transistor in transistors for net in transistor.ends}
    touched = diffusion | {net for transistor in transistors for net in (transistor.gate, transistor.bulk)}
    ports = {supply(port) for port in netlist.ports}
    for port in netlist.ports:
        if supply(port) not in touched:
            problems.append((line, f"port {port} touches no device"))
    for net in sorted({transistor.gate for transistor in transistors} - diffusion - ports):
        problems.append((first_line(transistors, net), f"net {net} touches no diffusion and is not a port"))

    # both rows
    for kind, what in (("p", "pMOS"), ("n", "nMOS")):
        if not any(transistor.kind == kind for transistor in transistors):
            problems.append((line, f"no {what} device; a matrix needs both diffusion rows"))
    return problems


def first_line(transistors, net):
    return min(t.line for t in transistors if net in (t.drain, t.gate, t.source, t.bulk))


# ----------------------------------------------------------------------------
# Channel-connected groups
# ----------------------------------------------------------------------------

def groups_of(netlist):
    parent = list(range(len(netlist.transistors)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, transistor in enumerate(netlist.transistors):
        for net in transistor.ends:
            if net in SUPPLY_NETS:
                continue
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index
    members = {}
    for index, transistor in enumerate(netlist.transistors):
        members.setdefault(root(index), []).append(transistor)
    return sorted(members.values(), key=lambda group: netlist.transistors.index(group[0]))


def imbalance(group):
    pull_up = Counter(t.gate for t in group if t.kind == "p")
    pull_down = Counter(t.gate for t in group if t.kind == "n")
    return {gate: (pull_up[gate], pull_down[gate])
            for gate in sorted(set(pull_up) | set(pull_down)) if pull_up[gate] != pull_down[gate]}


# ----------------------------------------------------------------------------
# Row sequences
# ----------------------------------------------------------------------------

# A row is a list of placed devices (transistor, left node, right node).
# Neighbours whose facing nodes differ are split by '!'.

def gap_count(row):
    return sum(1 for before, after in zip(row, row[1:]) if before[2] != after[1])


def series_nodes(netlist):
    """Nodes a matrix may leave unnamed between two neighbours of one row."""
    touches = Counter(net for t in netlist.transistors for net in t.ends)
    gates = {t.gate for t in netlist.transistors}
    ports = {supply(port) for port in netlist.ports}
    return {net for net, count in touches.items()
            if count == 2 and net not in SUPPLY_NETS | gates | ports}


def contact_count(row, series):
    if not row:
        return 0
    count = 2
    for before, after in zip(row, row[1:]):
        if before[2] != after[1]:
            count += 2
        elif before[2] not in series:
            count += 1
    return count


def placings(transistor, end):
    """Orientations of the next device, with the gap each one opens."""
    if end in transistor.ends:
        other = transistor.source if end == transistor.drain else transistor.drain
        return [(end, other, 0)]
    gap = 0 if end is None else 1
    return [(transistor.drain, transistor.source, gap), (transistor.source, transistor.drain, gap)]


def distinct(transistors):
    """One of each set of devices that are the same to the walk."""
    seen, chosen = set(), []
    for index, transistor in enumerate(transistors):
        key = (transistor.gate, frozenset(transistor.ends))
        if key not in seen:
            seen.add(key)
            chosen.append(index)
    return chosen


def end_class(node):
    return node if node in SUPPLY_NETS else ""


class Steps:
    def __init__(self, limit):
        self.limit = limit
        self.count = 0

    def take(self):
        self.count += 1
        if self.count > self.limit:
            raise StepLimitError(f"walk search passed its cap of {self.limit} steps")


@dataclass
class Variant:
    prow:     list
    nrow:     list
    gaps:     int
    contacts: int


# ----------------------------------------------------------------------------
# Walks of one group
# ----------------------------------------------------------------------------

def walk_row(transistors, steps, series):
    """Trail covers of one row, best per pair of end classes."""
    if not transistors:
        return [[]]
    best = {}
    least = [None]

    def extend(row, remaining, gaps):
        steps.take()
        if least[0] is not None and gaps > least[0] + SLACK:
            return
        if not remaining:
            cost = (gaps, contact_count(row, series))
            key = (end_class(row[0][1]), end_class(row[-1][2]))
            if key not in best or cost < best[key][0]:
                best[key] = (cost, list(row))
            least[0] = gaps if least[0] is None else min(least[0], gaps)
            return
        end = row[-1][2] if row else None
        for index in distinct(remaining):
            transistor = remaining[index]
            rest = remaining[:index] + remaining[index + 1:]
            for left, right, gap in placings(transistor, end):
                extend(row + [(transistor, left, right)], rest, gaps + gap)

    extend([], list(transistors), 0)
    return [row for (gaps, _), row in best.values() if gaps <= least[0] + SLACK]


def walk_paired(group, steps, series):
    """Both rows walked together, one gate signal per column (section 5.7)."""
    best = {}
    least = [None]

    def extend(prow, nrow, premaining, nremaining, gaps):
        steps.take()
        if least[0] is not None and gaps > least[0] + SLACK:
            return
        if not premaining:
            cost = (gaps, contact_count(prow, series) + contact_count(nrow, series))
            key = (end_class(prow[0][1]), end_class(prow[-1][2]),
                   end_class(nrow[0][1]), end_class(nrow[-1][2]))
            if key not in best or cost < best[key][0]:
                best[key] = (cost, list(prow), list(nrow))
            least[0] = gaps if least[0] is None else min(least[0], gaps)
            return
        pend = prow[-1][2] if prow else None
        nend = nrow[-1][2] if nrow else None
        for pindex in distinct(premaining):
            pmos = premaining[pindex]
            prest = premaining[:pindex] + premaining[pindex + 1:]
            partners = [index for index in distinct(nremaining) if nremaining[index].gate == pmos.gate]
            for nindex in partners:
                nmos = nremaining[nindex]
                nrest = nremaining[:nindex] + nremaining[nindex + 1:]
                for pleft, pright, pgap in placings(pmos, pend):
                    for nleft, nright, ngap in placings(nmos, nend):
                        extend(prow + [(pmos, pleft, pright)], nrow + [(nmos, nleft, nright)],
                               prest, nrest, gaps + pgap + ngap)

    pmos = [t for t in group if t.kind == "p"]
    nmos = [t for t in group if t.kind == "n"]
    extend([], [], pmos, nmos, 0)
    return [Variant(prow, nrow, cost[0], cost[1])
            for cost, prow, nrow in best.values() if cost[0] <= least[0] + SLACK]


def group_variants(group, steps, series):
    if not imbalance(group):
        return walk_paired(group, steps, series)
    variants = []
    prows = walk_row([t for t in group if t.kind == "p"], steps, series)
    nrows = walk_row([t for t in group if t.kind == "n"], steps, series)
    for prow in prows:
        for nrow in nrows:
            variants.append(Variant(prow, nrow, gap_count(prow) + gap_count(nrow),
                                    contact_count(prow, series) + contact_count(nrow, series)))
    return variants


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

def align(prow, nrow):
    """Fewest columns, then fewest columns with two gate signals."""
    # One integer per cell, columns above splits, keeps the table quick
    column = 1 << 12
    pgates = [placed[0].gate for placed in prow]
    ngates = [placed[0].gate for placed in nrow]
    rows, cols = len(prow), len(nrow)
    cost = [[0] * (cols + 1) for _ in range(rows + 1)]
    move = [[""] * (cols + 1) for _ in range(rows + 1)]
    for j in range(1, cols + 1):
        cost[0][j], move[0][j] = j * column, "n"
    for i in range(1, rows + 1):
        above, here = cost[i - 1], cost[i]
        here[0], move[i][0] = i * column, "p"
        gate = pgates[i - 1]
        for j in range(1, cols + 1):
            best, step = above[j - 1] + column + (gate != ngates[j - 1]), "both"
            if above[j] + column < best:
                best, step = above[j] + column, "p"
            if here[j - 1] + column < best:
                best, step = here[j - 1] + column, "n"
            here[j], move[i][j] = best, step

    columns = []
    i, j = rows, cols
    while i or j:
        step = move[i][j]
        if step == "both":
            columns.append((prow[i - 1], nrow[j - 1]))
            i, j = i - 1, j - 1
        elif step == "p":
            columns.append((prow[i - 1], None))
            i -= 1
        else:
            columns.append((None, nrow[j - 1]))
            j -= 1
    columns.reverse()
    total = cost[rows][cols]
    return columns, (total // column, total % column)


# ----------------------------------------------------------------------------
# Groups left to right
# ----------------------------------------------------------------------------

@dataclass
class Walk:
    path:     str
    cell:     str
    prow:     list
    nrow:     list
    columns:  list
    gaps:     int
    contacts: int
    splits:   int
    steps:    int
    groups:   int
    series:   set
    text:     str = ""

    @property
    def paired(self):
        return all(p is not None and n is not None and p[0].gate == n[0].gate for p, n in self.columns)


def rail(node):
    return node in SUPPLY_NETS


def join_gaps(end, part):
    """Groups share no node but a rail, so only a rail joins two of them."""
    if end is None or not part:
        return 0
    return 0 if rail(end) and end == part[0][1] else 1


def last_node(row, end=None):
    return row[-1][2] if row else end


def supply_ends(*rows):
    """Row ends on a rail, which a neighbouring cell or group can share."""
    return sum(rail(end) for row in rows if row for end in (row[0][1], row[-1][2]))


def assemble(variants, steps, series, single=False):
    """Group order and variants with the fewest gaps, columns, splits, contacts."""
    fewest = {}

    def placed(pend, nend, variant):
        """Gaps, contacts and rail ends added by the next variant."""
        gaps = variant.gaps + join_gaps(pend, variant.prow) + join_gaps(nend, variant.nrow)
        contacts = variant.contacts
        ends = 0
        for end, row in ((pend, variant.prow), (nend, variant.nrow)):
            if row and end is not None and join_gaps(end, row) == 0:
                contacts -= 1
            if row and end is None:
                ends -= rail(row[0][1])
        return gaps, contacts, ends

    # best completion after the given row ends, by gaps, contacts, rail ends
    def bound(remaining, pend, nend):
        key = (remaining, pend if rail(pend) else pend is None, nend if rail(nend) else nend is None)
        if key not in fewest:
            steps.take()
            if not remaining:
                fewest[key] = (0, 0, -rail(pend) - rail(nend))
            else:
                options = []
                for index in remaining:
                    for variant in variants[index]:
                        gaps, contacts, ends = placed(pend, nend, variant)
                        rest = bound(remaining - {index}, last_node(variant.prow, pend),
                                     last_node(variant.nrow, nend))
                        options.append((gaps + rest[0], contacts + rest[1], ends + rest[2]))
                fewest[key] = min(options)
        return fewest[key]

    everything = frozenset(range(len(variants)))
    target = bound(everything, None, None)
    pcount = sum(len(options[0].prow) for options in variants)
    ncount = sum(len(options[0].nrow) for options in variants)
    ideal = (target[0], max(pcount, ncount), 0, target[1], target[2])
    best = [None]

    class Found(Exception):
        pass

    # One gate row may need more gaps than the least, so it waits for a first match
    def limit():
        if best[0] is not None:
            return best[0][0][0]
        return float("inf") if single else target[0]

    # orders by their least gaps, the most promising first
    def extend(remaining, prow, nrow, gaps):
        steps.take()
        pend, nend = last_node(prow), last_node(nrow)
        if not remaining:
            columns, (count, splits) = align(prow, nrow)
            if single and (splits or count != pcount or count != ncount):
                return
            contacts = contact_count(prow, series) + contact_count(nrow, series)
            cost = (gaps, count, splits, contacts, -supply_ends(prow, nrow))
            if best[0] is None or cost < best[0][0]:
                best[0] = (cost, prow, nrow, columns)
            if cost == ideal:
                raise Found
            return
        children = []
        for index in sorted(remaining):
            for order, variant in enumerate(variants[index]):
                added = placed(pend, nend, variant)
                rest = bound(remaining - {index}, last_node(variant.prow, pend), last_node(variant.nrow, nend))
                children.append(((added[0] + rest[0], added[1] + rest[1], added[2] + rest[2]),
                                 index, order, variant))
        for least, index, _, variant in sorted(children, key=lambda child: child[:3]):
            if gaps + least[0] > limit():
                continue
            extend(remaining - {index}, prow + variant.prow, nrow + variant.nrow,
                   gaps + placed(pend, nend, variant)[0])

    try:
        extend(everything, [], [], 0)
    except Found:
        pass
    return best[0]


def walk(path, cell=None, paired=False, limit=STEP_LIMIT):
    netlist = read_netlist(path, cell)
    groups = groups_of(netlist)

    if paired:
        pull_up = Counter(t.gate for t in netlist.transistors if t.kind == "p")
        pull_down = Counter(t.gate for t in netlist.transistors if t.kind == "n")
        problems = [f"unbalanced netlist: gate {gate} drives {pull_up[gate]} pMOS and {pull_down[gate]} nMOS"
                    for gate in sorted(set(pull_up) | set(pull_down)) if pull_up[gate] != pull_down[gate]]
        if problems:
            message = "\n".join(f"{netlist.path}: {problem}" for problem in problems)
            raise WalkError(message + "\n--paired asks for one gate row, which needs each gate signal "
                                      "on as many pMOS as nMOS", problems)

    steps = Steps(limit)
    series = series_nodes(netlist)
    variants = [group_variants(group, steps, series) for group in groups]
    found = assemble(variants, steps, series, single=paired)
    if found is None:
        raise WalkError(f"{netlist.path}: no order of the walked groups pairs every column by gate "
                        f"signal, so --paired can't have its one gate row")
    (gaps, _, splits, contacts, _), prow, nrow, columns = found

    result = Walk(path, netlist.name, prow, nrow, columns, gaps, contacts, splits,
                  steps.count, len(groups), series)
    result.text = matrix_text(netlist, result)
    return result


# ----------------------------------------------------------------------------
# Matrix text
# ----------------------------------------------------------------------------

def row_tokens(row, series):
    """Tokens of one diffusion row, a device as ('device', name)."""
    tokens = []
    for index, (transistor, left, right) in enumerate(row):
        if index == 0:
            tokens.append(left)
        else:
            before = row[index - 1][2]
            if before != left:
                tokens.extend([before, "!", left])
            elif left not in series:
                tokens.append(left)
        tokens.append(("device", transistor.name))
    tokens.append(row[-1][2])
    return tokens


def place_token(line, token, at=None):
    if not line.endswith(" "):
        line += " "
    if at is not None and len(line) < at:
        line += " " * (at - len(line))
    return line + token


def matrix_lines(result):
    tokens = {"p": row_tokens(result.prow, result.series), "n": row_tokens(result.nrow, result.series)}
    position = {"p": 0, "n": 0}
    lines = {"p": "  ", "n": "  ", "pg": "    ", "ng": "    "}
    gate_lines = ("pg",) if result.paired else ("pg", "ng")

    for pmos, nmos in result.columns:
        present = [kind for kind, placed in (("p", pmos), ("n", nmos)) if placed is not None]
        for kind in present:
            while not isinstance(tokens[kind][position[kind]], tuple):
                lines[kind] = place_token(lines[kind], tokens[kind][position[kind]])
                position[kind] += 1
        at = max(len(lines[key]) + 1 for key in present + list(gate_lines))
        for kind in present:
            lines[kind] = place_token(lines[kind], f"({tokens[kind][position[kind]][1]})", at)
            position[kind] += 1
        entries = {"pg": pmos[0].gate if pmos else "-", "ng": nmos[0].gate if nmos else "-"}
        for key in gate_lines:
            lines[key] = place_token(lines[key], entries[key], at)
    for kind in "pn":
        for token in tokens[kind][position[kind]:]:
            lines[kind] = place_token(lines[kind], token)
    return [lines[key].rstrip() for key in ("p", *gate_lines, "n")]


def number_text(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def matrix_text(netlist, result):
    source = Path(netlist.path).name
    rule_line = "# " + "-" * 76
    names = [t.name for t in netlist.transistors]
    widest = max(len(name) for name in names)
    text = [
        rule_line,
        f"# {netlist.name}.mtx",
        f"# Layout matrix walked from {source}",
        rule_line,
        "",
        f"# Written by python -m generator walk; edit {source}, not this file",
        f"cell {netlist.name}",
    ]
    text += [f"size {t.name:<{widest}} {number_text(t.width)}" for t in netlist.transistors]
    if netlist.pins:
        text.append("pins " + " ".join(netlist.pins))
    text.append("matrix")
    text += matrix_lines(result)
    text.append("end")
    return "\n".join(text) + "\n"

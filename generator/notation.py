# ----------------------------------------------------------------------------
# notation.py
# Layout-matrix reader for CMOS Logic Building Blocks, section 5.5
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from generator.rules import NMOS_BOTTOM, NMOS_TOP_LIMIT, PMOS_TOP, PMOS_BOTTOM_MIN

SUPPLIES = {"VDD": "VDD", "V_DD": "VDD", "VSS": "VSS", "GND": "VSS"}
NAME     = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER   = re.compile(r"[0-9]*\.?[0-9]+")

# Widest device of each diffusion row, nm
WIDEST   = {"n": NMOS_TOP_LIMIT - NMOS_BOTTOM, "p": PMOS_TOP - PMOS_BOTTOM_MIN}


class MatrixError(Exception):
    def __init__(self, path, line, column, message):
        super().__init__(f"{path}:{line}:{column}: {message}")
        self.path    = path
        self.line    = line
        self.column  = column
        self.message = message


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

@dataclass
class Token:
    text:   str
    line:   int
    column: int


@dataclass
class Device:
    name:   str
    kind:   str            # "p" or "n"
    gate:   str = ""
    width:  float = 0.0
    column: int = 0        # poly column across the whole cell
    left:   str = ""
    right:  str = ""
    line:   int = 0
    where:  int = 0


@dataclass
class Row:
    kind:     str
    elements: list         # ("node", name) | ("device", Device) | ("gap", None)
    line:     int


@dataclass
class Matrix:
    prow:    Row
    nrow:    Row
    pgates:  list
    ngates:  list
    columns: int


@dataclass
class Wire:
    net:   str
    track: int | None = None
    metal2: bool = False


@dataclass
class Cell:
    name:     str
    path:     str
    sizes:    dict = field(default_factory=dict)
    matrices: list = field(default_factory=list)
    wires:    dict = field(default_factory=dict)
    pins:     list = field(default_factory=list)

    @property
    def devices(self):
        return [element for matrix in self.matrices
                for row in (matrix.prow, matrix.nrow)
                for kind, element in row.elements if kind == "device"]

    def sites(self, kind):
        """Diffusion contact sites of one row, by the rule of section 5.7."""
        return [element for matrix in self.matrices
                for row in (matrix.prow, matrix.nrow) if row.kind == kind
                for what, element in row.elements if what == "node"]

    def nets(self):
        names = set()
        for device in self.devices:
            names.update((device.gate, device.left, device.right))
        return names


def supply(name):
    return SUPPLIES.get(name, name)


# ----------------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------------

def tokenise(path, number, text):
    tokens = []
    text = text.split("#", 1)[0]
    position = 0
    while position < len(text):
        character = text[position]
        if character.isspace():
            position += 1
            continue
        if character in "()!-":
            tokens.append(Token(character, number, position + 1))
            position += 1
            continue
        match = NAME.match(text, position) or NUMBER.match(text, position)
        if not match:
            raise MatrixError(path, number, position + 1, f"unknown token '{character}'")
        end = match.end()
        if end < len(text) and not (text[end].isspace() or text[end] in "()!-"):
            bad = re.match(r"\S+", text[position:]).group(0)
            raise MatrixError(path, number, position + 1, f"unknown token '{bad}'")
        tokens.append(Token(match.group(0), number, position + 1))
        position = end
    return tokens


# ----------------------------------------------------------------------------
# Diffusion rows
# ----------------------------------------------------------------------------

def diffusion_row(path, kind, tokens, line):
    elements = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token.text == "(":
            if index + 2 >= len(tokens) or tokens[index + 2].text != ")":
                raise MatrixError(path, token.line, token.column, "unbalanced parenthesis")
            name = tokens[index + 1]
            if not NAME.fullmatch(name.text):
                raise MatrixError(path, name.line, name.column, f"unknown token '{name.text}'")
            elements.append(("device", Device(name.text, kind, line=name.line, where=name.column)))
            index += 3
            continue
        if token.text == ")":
            raise MatrixError(path, token.line, token.column, "unbalanced parenthesis")
        if token.text == "-":
            raise MatrixError(path, token.line, token.column, "unknown token '-' in a diffusion row")
        if token.text == "!":
            if not elements:
                raise MatrixError(path, token.line, token.column, "'!' at the start of a row")
            if elements[-1][0] == "gap":
                raise MatrixError(path, token.line, token.column, "'!' next to another '!'")
            elements.append(("gap", token))
            index += 1
            continue
        if not NAME.fullmatch(token.text):
            raise MatrixError(path, token.line, token.column, f"unknown token '{token.text}'")
        if elements and elements[-1][0] == "node":
            previous = elements[-1][1]
            if previous == supply(token.text):
                raise MatrixError(path, token.line, token.column,
                                  f"node '{token.text}' written twice side by side")
            raise MatrixError(path, token.line, token.column,
                              f"node names '{previous}' and '{token.text}' next to each other without '!'")
        elements.append(("node", supply(token.text)))
        index += 1

    if not elements:
        raise MatrixError(path, line, 1, "empty diffusion row")
    if elements[-1][0] == "gap":
        token = elements[-1][1]
        raise MatrixError(path, token.line, token.column, "'!' at the end of a row")
    for position, (what, element) in enumerate(elements):
        if what != "gap":
            continue
        before, after = elements[position - 1][0], elements[position + 1][0]
        if before != "node" or after != "node":
            raise MatrixError(path, element.line, element.column, "'!' must stand between two node names")
    for end in (elements[0], elements[-1]):
        if end[0] == "device":
            device = end[1]
            raise MatrixError(path, device.line, device.where,
                              f"device '{device.name}' at the end of a row has no node")

    # terminals
    for position, (what, element) in enumerate(elements):
        if what != "device":
            continue
        left, right = elements[position - 1], elements[position + 1]
        element.left  = left[1] if left[0] == "node" else None
        element.right = right[1] if right[0] == "node" else None
    return Row(kind, elements, line)


def name_series_nodes(cell):
    count = 0
    for matrix in cell.matrices:
        for row in (matrix.prow, matrix.nrow):
            devices = [element for what, element in row.elements if what == "device"]
            for first, second in zip(devices, devices[1:]):
                if first.right is None and second.left is None:
                    count += 1
                    first.right = second.left = f"_{row.kind}{count}"


# ----------------------------------------------------------------------------
# Gate rows
# ----------------------------------------------------------------------------

def gate_row(path, tokens):
    for token in tokens:
        if token.text in "()!":
            raise MatrixError(path, token.line, token.column, f"unknown token '{token.text}' in a gate row")
        if token.text != "-" and not NAME.fullmatch(token.text):
            raise MatrixError(path, token.line, token.column, f"unknown token '{token.text}'")
    return tokens


def assign_gates(path, prow, nrow, rows, first_column):
    pdevices = [element for what, element in prow.elements if what == "device"]
    ndevices = [element for what, element in nrow.elements if what == "device"]

    if len(rows) == 1:
        gates = rows[0]
        if len(pdevices) != len(ndevices):
            raise MatrixError(path, nrow.line, 1,
                              f"unequal device counts with one gate row: {len(pdevices)} pMOS, {len(ndevices)} nMOS")
        pgates = ngates = gates
    else:
        pgates, ngates = rows
        if len(pgates) != len(ngates):
            token = (pgates + ngates)[-1]
            raise MatrixError(path, token.line, token.column,
                              f"unequal gate rows: {len(pgates)} and {len(ngates)} columns")

    columns = len(pgates)
    for devices, gates, row in ((pdevices, pgates, prow), (ndevices, ngates, nrow)):
        used = [(column, token) for column, token in enumerate(gates) if token.text != "-"]
        if len(rows) == 1:
            for token in gates:
                if token.text == "-":
                    raise MatrixError(path, token.line, token.column, "'-' in a single gate row leaves a column without gate")
        for index, device in enumerate(devices):
            if index >= len(used):
                raise MatrixError(path, device.line, device.where, f"device '{device.name}' has no gate")
            column, token = used[index]
            device.gate   = supply(token.text)
            device.column = first_column + column
        if len(used) > len(devices):
            token = used[len(devices)][1]
            raise MatrixError(path, token.line, token.column, f"gate '{token.text}' has no device in row {row.kind}")

    for column in range(columns):
        if pgates[column].text == "-" and ngates[column].text == "-":
            token = pgates[column]
            raise MatrixError(path, token.line, token.column, "column without any device")
    return [t.text for t in pgates], [t.text for t in ngates], columns


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def parse(path, text=None):
    path = str(path)
    if text is None:
        data = Path(path).read_bytes()
        try:
            text = data.decode("utf-8")
        except UnicodeDecodeError as error:
            line = data[:error.start].count(b"\n") + 1
            column = error.start - (data.rfind(b"\n", 0, error.start) + 1) + 1
            raise MatrixError(path, line, column, "not UTF-8 text") from None
    cell = None
    block = None
    start = None
    column = 0
    last = 0

    # tokens kept for the checks after the last line
    widths = {}
    gates = []
    pins = []
    wires = []

    for number, raw in enumerate(text.splitlines(), start=1):
        tokens = tokenise(path, number, raw)
        last = number
        if not tokens:
            continue
        head = tokens[0].text

        if block is not None:
            if head == "end" and len(tokens) == 1:
                column = close_matrix(path, cell, block, column, number)
                gates += [token for row in block[1:-1] for token in row if token.text != "-"]
                block = None
            else:
                block.append(tokens)
            continue

        if head == "cell":
            if cell is not None or len(tokens) != 2 or not NAME.fullmatch(tokens[1].text):
                raise MatrixError(path, number, tokens[0].column, "'cell NAME' must come once, first")
            cell = Cell(tokens[1].text, path)
            continue
        if cell is None:
            raise MatrixError(path, number, tokens[0].column, "the file must begin with 'cell NAME'")
        if head == "size":
            name, width = size_entry(path, tokens)
            cell.sizes[name.text] = float(width.text)
            widths[name.text] = width
            continue
        if head == "matrix" and len(tokens) == 1:
            block = []
            start = tokens[0]
            continue
        if head == "pins":
            if len(tokens) < 2 or not all(NAME.fullmatch(t.text) for t in tokens[1:]):
                raise MatrixError(path, number, tokens[0].column, "expected 'pins NAME ...'")
            cell.pins.extend(t.text for t in tokens[1:])
            pins += tokens[1:]
            continue
        if head == "wire":
            cell.wires.setdefault(tokens[1].text if len(tokens) > 1 else "", []).append(wire_hint(path, tokens))
            wires.append(tokens[1])
            continue
        raise MatrixError(path, number, tokens[0].column, f"unknown token '{head}'")

    if block is not None:
        raise MatrixError(path, start.line, start.column, "matrix without 'end'")
    if cell is None or not cell.matrices:
        raise MatrixError(path, last or 1, 1, "no cell or no matrix in the file")

    name_series_nodes(cell)
    check_devices(cell, widths)
    check_nets(cell, gates, pins, wires)
    return cell


def size_entry(path, tokens):
    texts = [t.text for t in tokens]
    if len(texts) == 4 and NAME.fullmatch(texts[1]) and texts[2] == "-" and NUMBER.fullmatch(texts[3]):
        raise MatrixError(path, tokens[2].line, tokens[2].column,
                          f"width -{texts[3]} of size {texts[1]} is not positive")
    if len(texts) != 3 or not NAME.fullmatch(texts[1]) or not NUMBER.fullmatch(texts[2]):
        raise MatrixError(path, tokens[0].line, tokens[0].column, "expected 'size NAME WIDTH'")
    if float(texts[2]) <= 0:
        raise MatrixError(path, tokens[2].line, tokens[2].column,
                          f"width {texts[2]} of size {texts[1]} is not positive")
    return tokens[1], tokens[2]


def wire_hint(path, tokens):
    words = [t.text for t in tokens]
    if len(words) == 4 and words[2] == "track" and words[3].isdigit():
        return Wire(words[1], track=int(words[3]))
    if len(words) == 3 and words[2] == "metal2":
        return Wire(words[1], metal2=True)
    raise MatrixError(path, tokens[0].line, tokens[0].column, "expected 'wire NET track N' or 'wire NET metal2'")


def close_matrix(path, cell, block, column, number):
    if len(block) not in (3, 4):
        line = block[0][0].line if block else number
        raise MatrixError(path, line, 1, f"a matrix has 3 or 4 rows, found {len(block)}")
    prow = diffusion_row(path, "p", block[0], block[0][0].line)
    nrow = diffusion_row(path, "n", block[-1], block[-1][0].line)
    rows = [gate_row(path, tokens) for tokens in block[1:-1]]
    pgates, ngates, columns = assign_gates(path, prow, nrow, rows, column)
    cell.matrices.append(Matrix(prow, nrow, pgates, ngates, columns))
    return column + columns


def check_devices(cell, widths):
    seen = {}
    for device in cell.devices:
        if device.name in seen:
            raise MatrixError(cell.path, device.line, device.where, f"device '{device.name}' used twice")
        seen[device.name] = device
        entry = device.name if device.name in cell.sizes else device.kind
        if entry not in cell.sizes:
            raise MatrixError(cell.path, device.line, device.where,
                              f"no width for device '{device.name}' (size {device.kind} or size {device.name})")
        device.width = cell.sizes[entry]

        # widest device, checked only on sizes that a device takes
        limit = WIDEST[device.kind]
        if round(device.width * 1000, 3) > limit:
            token = widths[entry]
            raise MatrixError(cell.path, token.line, token.column,
                              f"{device.kind}MOS device '{device.name}' is {token.text} um wide (size {entry}), "
                              f"the row allows {limit / 1000:g} um")


def check_nets(cell, gates, pins, wires):
    diffusion = set(cell.sites("p") + cell.sites("n"))
    diffusion |= {net for device in cell.devices for net in (device.left, device.right)}
    signals = {device.gate for device in cell.devices}
    declared = {supply(token.text) for token in pins}
    driven = diffusion | declared | set(SUPPLIES.values())

    for token in gates:
        if supply(token.text) not in driven:
            raise MatrixError(cell.path, token.line, token.column,
                              f"gate '{token.text}' is driven by nothing: no pin, supply or diffusion node")
    for token in pins:
        if supply(token.text) not in diffusion | signals:
            raise MatrixError(cell.path, token.line, token.column, f"pin '{token.text}' names no net of the cell")
    for token in wires:
        if supply(token.text) not in diffusion | signals | declared:
            raise MatrixError(cell.path, token.line, token.column, f"wire '{token.text}' names no net of the cell")

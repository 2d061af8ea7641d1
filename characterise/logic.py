# ----------------------------------------------------------------------------
# logic.py
# Boolean expressions and the state machine of a definition
# ----------------------------------------------------------------------------

from itertools import product

from generator.definition import EXPRESSION

# Rises a bench may spend on reaching a state or showing a captured value
MAX_RISES = 3


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

def tokens(text):
    found, position = [], 0
    while position < len(text):
        match = EXPRESSION.match(text, position)
        if not match:
            raise LogicError(f"unexpected {text[position]!r} in {text!r}")
        if not match.group().isspace():
            found.append(match.group())
        position = match.end()
    return found


def parse(text):
    """A tree of ("name", X), ("!", a) and ("&" | "^" | "|", a, b, ...)."""
    items = tokens(text)
    position = 0

    def fail(message):
        raise LogicError(f"{message} in {text!r}")

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def factor():
        token = peek()
        if token is None:
            fail("expression ends early")
        take()
        if token == "!":
            return ("!", factor())
        if token == "(":
            inner = either()
            if peek() != ")":
                fail("unbalanced parentheses")
            take()
            return inner
        if token in "&|^)":
            fail(f"operand expected before {token!r}")
        return ("name", token)

    def term():
        # Liberty binds ^ tighter than &, and Verilog the other way round
        operands, operator = [factor()], None
        while peek() in ("&", "^"):
            if operator not in (None, peek()):
                fail("& and ^ mixed without parentheses")
            operator = take()
            operands.append(factor())
        return operands[0] if operator is None else (operator, *operands)

    def either():
        operands = [term()]
        while peek() == "|":
            take()
            operands.append(term())
        return operands[0] if len(operands) == 1 else ("|", *operands)

    tree = either()
    if position != len(items):
        fail(f"unexpected {items[position]!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(names(branch) for branch in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise LogicError(f"no value for {tree[1]}")
        return values[tree[1]]
    if kind == "!":
        return 1 - evaluate(tree[1], values)
    bits = [evaluate(branch, values) for branch in tree[1:]]
    if kind == "&":
        return int(all(bits))
    if kind == "|":
        return int(any(bits))
    return sum(bits) % 2


# ----------------------------------------------------------------------------
# State machine
# ----------------------------------------------------------------------------

def spelled(machine, state):
    return " ".join(f"{name}={value}" for name, value in zip(machine.states, state))


class Machine:
    """States, next states and output of a definition, one CLK rise a step.

    A state is a tuple of the ff variables in the definition's order. Where
    the definition gives no initial value, every value is possible, so the
    simulation carries sets of states.
    """

    def __init__(self, source):
        self.name = source.name
        self.states = tuple(ff.state for ff in source.ffs)
        self.inverses = {ff.inverse: ff.state for ff in source.ffs}
        self.inputs = source.data
        outputs = source.outputs
        if len(outputs) != 1:
            raise LogicError(f"{source.name}: the benches handle one output, not {len(outputs)}")
        self.output = outputs[0].name
        try:
            self.next = tuple(parse(ff.next_state) for ff in source.ffs)
            self.function = parse(outputs[0].function)
            self.when = {pin.name: parse(pin.when) for pin in source.pins if pin.when}
        except LogicError as error:
            raise LogicError(f"{source.name}: {error}") from None
        if not names(self.function) <= set(self.states) | set(self.inverses):
            raise LogicError(f"{source.name}: {self.output} must follow the ff variables alone")
        self.start = frozenset(state for state in product((0, 1), repeat=len(self.states))
                               if all(state[self.states.index(name)] == value
                                      for name, value in source.initial.items()))

    # Single steps

    def values(self, state, vector):
        found = dict(zip(self.states, state))
        found.update({inverse: 1 - found[state_name] for inverse, state_name in self.inverses.items()})
        found.update(zip(self.inputs, vector))
        found[self.output] = evaluate(self.function, found)
        return found

    def step(self, state, vector):
        values = self.values(state, vector)
        return tuple(evaluate(tree, values) for tree in self.next)

    def q(self, state):
        return self.values(state, (0,) * len(self.inputs))[self.output]

    def vectors(self):
        """Every input vector, in binary order of the data pins."""
        return list(product((0, 1), repeat=len(self.inputs)))

    def with_pin(self, vector, pin, value):
        changed = list(vector)
        changed[self.inputs.index(pin)] = value
        return tuple(changed)

    # Sets of states

    def run(self, states, vectors):
        """The set of states after each rise, one input vector a rise."""
        found = []
        for vector in vectors:
            states = frozenset(self.step(state, vector) for state in states)
            found.append(states)
        return found

    def known_q(self, states):
        """Q of a set of states, or None where they disagree."""
        values = {self.q(state) for state in states}
        return values.pop() if len(values) == 1 else None

    def reachable(self):
        found, frontier = set(self.start), set(self.start)
        while frontier:
            frontier = {self.step(state, vector) for state in frontier for vector in self.vectors()} - found
            found |= frontier
        return found

    @property
    def divider(self):
        """True where a next state depends on the cell's own state."""
        every = list(product((0, 1), repeat=len(self.states)))
        return any(len({self.step(state, vector) for state in every}) > 1 for vector in self.vectors())

    def matters(self, pin, state, vector):
        return self.step(state, self.with_pin(vector, pin, 0)) != self.step(state, self.with_pin(vector, pin, 1))

    def check_when(self):
        """Refuse a when that leaves out a state in which its pin counts."""
        for pin, tree in self.when.items():
            for state in sorted(self.reachable()):
                for vector in self.vectors():
                    if self.matters(pin, state, vector) and not evaluate(tree, self.values(state, vector)):
                        raise LogicError(f"{self.name}: the when of {pin} leaves out {spelled(self, state)}, "
                                         f"where {pin} changes the next state")

    def check_start(self):
        """Refuse a divider's start that is not one state it comes back to."""
        if not self.divider:
            return
        if len(self.start) != 1:
            raise LogicError(f"{self.name}: a divider needs an initial value for each of {', '.join(self.states)}")
        every = product((0, 1), repeat=len(self.states))
        returns = {self.step(state, vector) for state in every for vector in self.vectors()}
        stray = sorted(self.start - returns)
        if stray:
            raise LogicError(f"{self.name}: the initial state {spelled(self, stray[0])} "
                             f"is one the cell never comes back to")

# ----------------------------------------------------------------------------
# logic.py  Liberty functions, truth tables, arcs and side states
# ----------------------------------------------------------------------------

import itertools
import re
from dataclasses import dataclass, field


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------- function parser
# Precedence as OpenSTA reads Liberty: ! and ' bind tightest, then ^, then
# & * and juxtaposition, then | and +.
_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]\.]*)|(?P<const>[01])|(?P<op>[!'()^&*|+]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip().strip('"')
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read function {text!r} at {text[position:]!r}")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    if not tokens:
        raise LogicError("empty function")
    return tokens


class Function:
    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"unexpected {self._tokens[self._position]!r} in {text!r}")

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            token = self._peek()
            if token in ("&", "*"):
                self._take()
            elif token is None or token in ("|", "+", ")", "^", "'"):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._not()
        while self._peek() == "^":
            self._take()
            node = ("xor", node, self._not())
        return node

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"unbalanced parentheses in {self.text!r}")
            return node
        if token in ("0", "1"):
            return ("const", token == "1")
        if token in ("!", "'", ")", "^", "&", "*", "|", "+"):
            raise LogicError(f"unexpected {token!r} in {self.text!r}")
        return ("pin", token)

    def pins(self):
        found = set()

        def walk(node):
            if node[0] == "pin":
                found.add(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return found

    def __call__(self, values):
        def walk(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise LogicError(f"function {self.text!r} needs pin {node[1]}")
                return bool(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            if kind == "and":
                return left and right
            if kind == "or":
                return left or right
            return left != right
        return walk(self.tree)


# ---------------------------------------------------------------- truth table
@dataclass
class TruthTable:
    inputs: list
    outputs: list
    rows: dict = field(default_factory=dict)

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def value(self, vector, output):
        return self.rows[tuple(vector)][output]

    def assignment(self, vector):
        return dict(zip(self.inputs, vector))

    def vector(self, assignment):
        return tuple(assignment[name] for name in self.inputs)


def compare(table, functions):
    """Each output against its shipped function string; a disagreement stops the run."""
    mismatches = []
    for output in table.outputs:
        if output not in functions:
            raise LogicError(f"no shipped function for output {output}")
        function = Function(functions[output])
        for vector in table.vectors():
            expected = function(table.assignment(vector))
            if bool(table.value(vector, output)) != expected:
                mismatches.append(f"{output} at {table.assignment(vector)}: "
                                  f"netlist {int(table.value(vector, output))}, function {int(expected)}")
    if mismatches:
        raise LogicError("netlist disagrees with the shipped function: " + "; ".join(mismatches))


def function_string(table, output):
    """Sum of products from the truth table, in the shipped form."""
    terms = []
    for vector in table.vectors():
        if table.value(vector, output):
            terms.append("(" + " * ".join(name if bit else f"!{name}"
                                          for name, bit in zip(table.inputs, vector)) + ")")
    if not terms:
        return "0"
    if len(terms) == len(table.vectors()):
        return "1"
    return " + ".join(terms)


# ------------------------------------------------------------ arcs and states
@dataclass(frozen=True)
class SideState:
    side: tuple          # ((pin, level), ...) in pin order
    sense: str           # positive_unate or negative_unate

    @property
    def when(self):
        if not self.side:
            return None
        return "(" + " * ".join(pin if level else f"!{pin}" for pin, level in self.side) + ")"

    @property
    def key(self):
        return ",".join(f"{pin}={level}" for pin, level in self.side) or "-"


@dataclass
class Arc:
    input: str
    output: str
    states: list

    @property
    def sense(self):
        senses = {state.sense for state in self.states}
        return senses.pop() if len(senses) == 1 else "non_unate"

    def in_edge(self, state, out_edge):
        """Input edge that makes out_edge in this state."""
        if state.sense == "positive_unate":
            return out_edge
        return "fall" if out_edge == "rise" else "rise"


def arcs(table):
    found = []
    for output in sorted(table.outputs):
        for pin in sorted(table.inputs):
            others = [name for name in sorted(table.inputs) if name != pin]
            states = []
            for levels in itertools.product((0, 1), repeat=len(others)):
                assignment = dict(zip(others, levels))
                low = table.value(table.vector({**assignment, pin: 0}), output)
                high = table.value(table.vector({**assignment, pin: 1}), output)
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    states.append(SideState(tuple(zip(others, levels)), sense))
            if states:
                found.append(Arc(pin, output, states))
    return found

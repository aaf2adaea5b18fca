# Liberty function strings: parse, evaluate, derive timing arcs
#
# Operators, highest precedence first (Liberty reference manual: inversion,
# then XOR, then AND, then OR, left to right):
#   !A  A'      NOT (prefix ! and postfix ')
#   A ^ B       XOR
#   A & B  A * B  A B   AND (juxtaposition is AND)
#   A | B  A + B        OR
# plus parentheses and the constants 0 and 1.

import itertools
import re
from dataclasses import dataclass, field


class LogicError(ValueError):
    pass


POSITIVE = "positive_unate"
NEGATIVE = "negative_unate"


class Expr:
    def evaluate(self, assignment: dict[str, int]) -> int:
        raise NotImplementedError

    def variables(self) -> list[str]:
        names: set[str] = set()
        self._collect(names)
        return sorted(names)

    def _collect(self, names: set[str]) -> None:
        raise NotImplementedError


@dataclass(frozen=True)
class Const(Expr):
    value: int

    def evaluate(self, assignment):
        return self.value

    def _collect(self, names):
        pass

    def __str__(self):
        return str(self.value)


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise LogicError(f"no value given for '{self.name}'")
        value = assignment[self.name]
        # bool is an int; anything else than 0 or 1 is refused
        if value not in (0, 1) or not isinstance(value, int):
            raise LogicError(f"'{self.name}' must be 0 or 1, got {value!r}")
        return int(value)

    def _collect(self, names):
        names.add(self.name)

    def __str__(self):
        return self.name


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, assignment):
        return 1 - self.operand.evaluate(assignment)

    def _collect(self, names):
        self.operand._collect(names)

    def __str__(self):
        # Op prints its own parentheses
        return f"!{self.operand}" if isinstance(self.operand, (Var, Const, Op)) else f"!({self.operand})"


@dataclass(frozen=True)
class Op(Expr):
    op: str  # "&", "|" or "^"
    operands: tuple[Expr, ...] = field(default=())

    def evaluate(self, assignment):
        values = [operand.evaluate(assignment) for operand in self.operands]
        if self.op == "&":
            return int(all(values))
        if self.op == "|":
            return int(any(values))
        return sum(values) % 2

    def _collect(self, names):
        for operand in self.operands:
            operand._collect(names)

    def __str__(self):
        return "(" + self.op.join(str(operand) for operand in self.operands) + ")"


# Parser

_OPERATORS = frozenset("!'&*|+^()")
_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*(?:\[\d+\])?)|(?P<const>\d+)|(?P<op>[!'&*|+^()]))")


def _tokens(text: str) -> list[str]:
    tokens = []
    position = 0
    stripped = text.rstrip()
    while position < len(stripped):
        match = _TOKEN.match(stripped, position)
        if match is None:
            raise LogicError(f"'{text}': cannot read '{stripped[position:].strip()}'")
        if match.group("const") is not None and match.group("const") not in ("0", "1"):
            raise LogicError(f"'{text}': '{match.group('const')}' is neither a name nor 0 or 1")
        tokens.append(match.group(match.lastgroup))
        position = match.end()
    return tokens


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, why: str):
        raise LogicError(f"'{self.text}': {why}")

    def parse(self) -> Expr:
        if not self.tokens:
            self.fail("empty function")
        expr = self.parse_or()
        if self.peek() is not None:
            self.fail(f"unexpected '{self.peek()}'")
        return expr

    def parse_or(self) -> Expr:
        operands = [self.parse_and()]
        while self.peek() in ("|", "+"):
            self.take()
            operands.append(self.parse_and())
        return operands[0] if len(operands) == 1 else Op("|", tuple(operands))

    def parse_and(self) -> Expr:
        operands = [self.parse_xor()]
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif not self.starts_operand(token):
                break
            # otherwise juxtaposition: the next operand follows directly
            operands.append(self.parse_xor())
        return operands[0] if len(operands) == 1 else Op("&", tuple(operands))

    def parse_xor(self) -> Expr:
        operands = [self.parse_not()]
        while self.peek() == "^":
            self.take()
            operands.append(self.parse_not())
        return operands[0] if len(operands) == 1 else Op("^", tuple(operands))

    def parse_not(self) -> Expr:
        if self.peek() == "!":
            self.take()
            return Not(self.parse_not())
        expr = self.parse_primary()
        while self.peek() == "'":
            self.take()
            expr = Not(expr)
        return expr

    def parse_primary(self) -> Expr:
        token = self.take()
        if token is None:
            self.fail("ends where an operand is expected")
        if token == "(":
            expr = self.parse_or()
            if self.take() != ")":
                self.fail("unbalanced '('")
            return expr
        if token in ("0", "1"):
            return Const(int(token))
        if token not in _OPERATORS:
            return Var(token)
        self.fail(f"'{token}' where an operand is expected")

    @staticmethod
    def starts_operand(token) -> bool:
        return token is not None and (token in ("(", "!") or token not in _OPERATORS)


def parse(text: str) -> Expr:
    if not isinstance(text, str):
        raise LogicError(f"a function must be text, got {text!r}")
    return _Parser(text).parse()


def _expr(function) -> Expr:
    return function if isinstance(function, Expr) else parse(function)


# Arcs

@dataclass
class Arc:
    related_pin: str
    timing_sense: str
    side_states: list[dict[str, int]]

    @property
    def whens(self) -> list[str]:
        return [when_string(state) for state in self.side_states]


def _check_inputs(expr: Expr, inputs) -> list[str]:
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise LogicError(f"inputs {inputs} name a pin twice")
    unknown = [name for name in expr.variables() if name not in inputs]
    if unknown:
        raise LogicError(f"'{expr}' depends on {unknown}, which are not among the inputs {inputs}")
    return inputs


def _states(function, pin: str, inputs, three_state=None) -> list[tuple[dict[str, int], str]]:
    # each state of the other inputs under which the output follows pin, with its sense
    expr = _expr(function)
    inputs = _check_inputs(expr, inputs)
    if pin not in inputs:
        raise LogicError(f"pin '{pin}' is not among the inputs {inputs}")
    off = None
    if three_state is not None:
        off = _expr(three_state)
        _check_inputs(off, inputs)
        if pin in off.variables():
            raise LogicError(f"three_state '{off}' depends on '{pin}' itself")
    others = [name for name in inputs if name != pin]
    found = []
    # first input is the most significant bit: 00, 01, 10, 11
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        # a three-state output that is off follows nothing
        if off is not None and off.evaluate(state):
            continue
        low = expr.evaluate({**state, pin: 0})
        high = expr.evaluate({**state, pin: 1})
        if low != high:
            found.append((state, POSITIVE if high else NEGATIVE))
    return found


def side_states(function, pin: str, inputs, three_state=None) -> list[dict[str, int]]:
    return [state for state, _ in _states(function, pin, inputs, three_state)]


def arcs(function, inputs, three_state=None) -> list[Arc]:
    # three_state: the pin's three_state function; states where it is 1 give no arc
    expr = _expr(function)
    inputs = _check_inputs(expr, inputs)
    result = []
    for pin in inputs:
        # a three_state function of this very pin gives enable arcs, not function arcs
        if three_state is not None and pin in _expr(three_state).variables():
            continue
        # senses in the order their first side state appears
        by_sense: dict[str, list[dict[str, int]]] = {}
        for state, sense in _states(expr, pin, inputs, three_state):
            by_sense.setdefault(sense, []).append(state)
        for sense, states in by_sense.items():
            result.append(Arc(pin, sense, states))
    return result


def when_string(state: dict[str, int]) -> str:
    # kit spelling: "!A1&A2&B1", pins in the order given; the empty state gives ""
    terms = []
    for name, value in state.items():
        if value not in (0, 1) or not isinstance(value, int):
            raise LogicError(f"'{name}' must be 0 or 1, got {value!r}")
        terms.append(name if value else f"!{name}")
    return "&".join(terms)

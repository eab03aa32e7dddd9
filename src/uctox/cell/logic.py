"""Boolean functions in Liberty syntax, and the timing arcs that they give."""
import itertools
import re
from dataclasses import dataclass

# binary operators, loosest first; ! binds tightest
BINARY = ("|", "^", "&")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(Exception):
    pass


def tokens(text):
    found = []
    for name, constant, symbol in TOKEN.findall(text.strip()):
        if symbol and symbol not in "!&|^()":
            raise LogicError(f"{text!r}: unexpected {symbol!r}")
        found.append(name or constant or symbol)
    return found


class Expression:
    """A parsed function; call it with a mapping of input names to 0 or 1."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        self.tree = self.parse_binary()
        if self.position != len(self.tokens):
            raise LogicError(f"{text!r}: unexpected {self.tokens[self.position]!r}")
        self.inputs = sorted({token for token in self.tokens if token[0].isalpha() or token[0] == "_"})

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise LogicError(f"{self.text!r}: ends too early")
        self.position += 1
        return token

    def parse_binary(self, level=0):
        if level == len(BINARY):
            return self.parse_not()
        node = self.parse_binary(level + 1)
        while self.peek() == BINARY[level]:
            self.take()
            node = (BINARY[level], node, self.parse_binary(level + 1))
        return node

    def parse_not(self):
        token = self.take()
        if token == "!":
            return ("!", self.parse_not())
        if token == "(":
            node = self.parse_binary()
            if self.take() != ")":
                raise LogicError(f"{self.text!r}: unbalanced parentheses")
            return node
        if token in "&|^)":
            raise LogicError(f"{self.text!r}: unexpected {token!r}")
        return token

    def __call__(self, values):
        return evaluate(self.tree, values)


def evaluate(node, values):
    if isinstance(node, str):
        if node in "01":
            return int(node)
        return int(values[node])
    if node[0] == "!":
        return 1 - evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if node[0] == "&":
        return left & right
    if node[0] == "|":
        return left | right
    return left ^ right


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str                 # positive_unate, negative_unate or non_unate
    states: tuple              # side states, each a tuple of (input, level) pairs


def when(state):
    """Liberty condition for a side state, such as A2&!B1."""
    return "&".join(name if level else f"!{name}" for name, level in state)


def arcs(function):
    """Every input-to-output arc of a function, with its sensitising side states."""
    found = []
    for output in function.outputs:
        expression = Expression(function.expression[output])
        for pin in function.inputs:
            others = [name for name in function.inputs if name != pin]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                state = tuple(zip(others, levels))
                low = expression(dict(state, **{pin: 0}))
                high = expression(dict(state, **{pin: 1}))
                if low != high:
                    states.append(state)
                    senses.add("positive_unate" if high else "negative_unate")
            if states:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append(Arc(pin, output, sense, tuple(states)))
    return found


def input_vectors(function):
    """Every full input vector, as a tuple of (input, level) pairs."""
    return [tuple(zip(function.inputs, levels))
            for levels in itertools.product((0, 1), repeat=len(function.inputs))]


def slowest(values):
    """The greatest delay over side states, with the index of its state."""
    if not values:
        raise ValueError("no side state to choose from")
    index = max(range(len(values)), key=lambda position: values[position])
    return values[index], index

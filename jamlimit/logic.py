import itertools
import re
from dataclasses import dataclass


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!'()*&+|^])|(?P<const>[01]))")


def _tokens(text):
    position = 0
    tokens = []
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise LogicError(f"cannot read '{text}' at {position}")
        position = match.end()
        tokens.append(match.group("name") or match.group("op") or match.group("const"))
    return tokens


def evaluate(expression, values):
    """Liberty boolean: ! and postfix ' invert, * & or adjacency is and, + | or, ^ xor."""
    tokens = _tokens(expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise LogicError(f"'{expression}' ends too early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            return not primary()
        if token == "(":
            value = parse_or()
            if take() != ")":
                raise LogicError(f"unbalanced parenthesis in '{expression}'")
        elif token in ("0", "1"):
            value = token == "1"
        elif token is not None and re.match(r"[A-Za-z_]", token):
            if token not in values:
                raise LogicError(f"'{expression}' uses unknown pin {token}")
            value = bool(values[token])
        else:
            raise LogicError(f"unexpected '{token}' in '{expression}'")
        while peek() == "'":
            take()
            value = not value
        return value

    def parse_and():
        value = primary()
        while peek() in ("*", "&") or (peek() is not None and peek() not in ("+", "|", "^", ")")):
            if peek() in ("*", "&"):
                take()
            value = primary() and value
        return value

    def parse_xor():
        value = parse_and()
        while peek() == "^":
            take()
            value = value != parse_and()
        return value

    def parse_or():
        value = parse_xor()
        while peek() in ("+", "|"):
            take()
            value = parse_xor() or value
        return value

    result = parse_or()
    if position != len(tokens):
        raise LogicError(f"trailing text in '{expression}'")
    return result


@dataclass
class State:
    output: str
    related: str
    sides: dict          # side input -> 0 or 1
    sense: str           # negative_unate or positive_unate
    when: str | None     # the shipped when string this state came from

    @property
    def label(self):
        sides = "".join(f"{pin}{level}" for pin, level in sorted(self.sides.items()))
        return f"{self.output}.{self.related}" + (f".{sides}" if sides else "")


def sensitise(function, output, related, inputs, when=None):
    """Every side vector allowed by when under which output follows related; each is unate."""
    sides_pins = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(sides_pins)):
        sides = dict(zip(sides_pins, levels))
        if when is not None and not evaluate(when, sides | {related: 0}):
            continue
        low = evaluate(function, sides | {related: 0})
        high = evaluate(function, sides | {related: 1})
        if low == high:
            if when is not None:
                raise LogicError(f"when '{when}' does not sensitise {related} to {output} ({function})")
            continue
        sense = "positive_unate" if high else "negative_unate"
        states.append(State(output, related, sides, sense, when))
    if not states:
        raise LogicError(f"{related} never reaches {output} through {function}")
    return states

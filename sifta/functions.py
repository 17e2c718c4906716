"""Liberty boolean functions, and the arcs and side states derived from them."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass


class FunctionError(ValueError):
    """A function string that cannot be parsed or names an unknown pin."""


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(\S))")


def _tokens(text: str) -> list:
    out, pos = [], 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("name", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2) == "1"))
        else:
            out.append(("op", m.group(3)))
    return out


class Function:
    """A parsed Liberty function: ! and postfix ' (not), & * or juxtaposition (and),
    | + (or), ^ (xor), parentheses, constants 0 and 1."""

    def __init__(self, text: str, pins):
        self.text = text
        self.pins = list(pins)
        self._toks = _tokens(text)
        if not self._toks:
            raise FunctionError(f"empty function {text!r}")
        self._pos = 0
        self.tree = self._or()
        if self._pos != len(self._toks):
            raise FunctionError(f"function {text!r}: unexpected {self._toks[self._pos][1]!r}")
        unknown = sorted(self._names(self.tree) - set(self.pins))
        if unknown:
            raise FunctionError(f"function {text!r} names unknown pin(s) {', '.join(unknown)}")

    # Liberty precedence, loosest first: | +, then & * and juxtaposition, then ^, then
    # ! and postfix '
    def _peek(self):
        return self._toks[self._pos] if self._pos < len(self._toks) else (None, None)

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._pos += 1
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, val = self._peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self._pos += 1
                node = ("and", node, self._xor())
            elif kind in ("name", "const") or (kind, val) in (("op", "("), ("op", "!")):
                node = ("and", node, self._xor())
            else:
                return node

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._pos += 1
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        kind, val = self._peek()
        if (kind, val) == ("op", "!"):
            self._pos += 1
            return ("not", self._unary())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._pos += 1
            node = ("not", node)
        return node

    def _atom(self):
        kind, val = self._peek()
        if kind is None:
            raise FunctionError(f"function {self.text!r} ends early")
        self._pos += 1
        if kind == "name":
            return ("pin", val)
        if kind == "const":
            return ("const", val)
        if val == "(":
            node = self._or()
            if self._peek() != ("op", ")"):
                raise FunctionError(f"function {self.text!r}: missing ')'")
            self._pos += 1
            return node
        raise FunctionError(f"function {self.text!r}: unexpected {val!r}")

    def _names(self, node) -> set:
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(n) for n in node[1:]))

    def __call__(self, values: dict) -> bool:
        return self._eval(self.tree, values)

    def _eval(self, node, values) -> bool:
        op = node[0]
        if op == "pin":
            return bool(values[node[1]])
        if op == "const":
            return node[1]
        if op == "not":
            return not self._eval(node[1], values)
        a, b = self._eval(node[1], values), self._eval(node[2], values)
        return {"and": a and b, "or": a or b, "xor": a != b}[op]


@dataclass(frozen=True)
class SideState:
    values: tuple  # ((pin, 0/1), ...) for the other inputs, in the cell's input order
    sense: str     # positive_unate or negative_unate

    @property
    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.values) or "1"

    def as_dict(self) -> dict:
        return dict(self.values)


@dataclass(frozen=True)
class Arc:
    cell: str
    related_pin: str
    pin: str
    timing_sense: str            # positive_unate, negative_unate, non_unate
    states: tuple                # SideState, in assignment order
    when: str | None = None      # set when the group stands for one side state
    timing_type: str = "combinational"

    @property
    def key(self) -> str:
        return f"{self.related_pin}->{self.pin}" + (f"[{self.when}]" if self.when else "")

    def out_edge(self, in_edge: str) -> str:
        """The output edge for an input edge (a timing group's states share one sense)."""
        return out_edge(self.states[0].sense, in_edge)


def out_edge(sense: str, in_edge: str) -> str:
    """The output edge that an input edge gives under a side state's sense."""
    if sense == "positive_unate":
        return in_edge
    return "fall" if in_edge == "rise" else "rise"


def side_states(func: Function, inputs, pin: str) -> list:
    others = [p for p in inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        lo = func({**vals, pin: 0})
        hi = func({**vals, pin: 1})
        if lo != hi:
            states.append(SideState(tuple(zip(others, bits)),
                                    "positive_unate" if hi else "negative_unate"))
    return states


def derive_arcs(cell: str, inputs, outputs: dict) -> list:
    """outputs: {pin: function text}. Returns the timing groups of the cell, in pin order."""
    arcs = []
    for out, text in outputs.items():
        func = Function(text, inputs)
        for pin in inputs:
            states = side_states(func, inputs, pin)
            if not states:
                continue
            senses = {s.sense for s in states}
            if len(senses) == 1:
                arcs.append(Arc(cell, pin, out, senses.pop(), tuple(states)))
            else:
                for s in states:
                    arcs.append(Arc(cell, pin, out, s.sense, (s,), when=s.when))
    return arcs


def slowest(values) -> int:
    """Index of the largest value; a tie goes to the lowest index (the first state)."""
    values = list(values)
    if any(v != v for v in values):
        raise ValueError("a value to choose from is NaN")
    best = None
    for k, v in enumerate(values):
        if best is None or v > values[best]:
            best = k
    if best is None:
        raise ValueError("no values to choose from")
    return best

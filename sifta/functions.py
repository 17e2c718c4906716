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
    sense: str     # positive_unate or negative_unate: the related pin's edge to the output's
    # three-state groups: the one related-pin edge this state is timed on, and the
    # group's table edge ("rise": cell_rise) that it fills
    in_edge: str | None = None
    table_edge: str | None = None

    @property
    def when(self) -> str:
        return "&".join(p if v else f"!{p}" for p, v in self.values) or "1"

    def as_dict(self) -> dict:
        return dict(self.values)


THREE_STATE_TYPES = ("three_state_enable", "three_state_disable")
SHORT_TYPE = {"three_state_enable": "enable", "three_state_disable": "disable"}


def group_key(related_pin: str, pin: str, when: str | None = None,
              timing_type: str = "combinational") -> str:
    """A timing group's name in the grid, the store and the pending list: 'A->Y',
    'S->Y[A0&!A1]', 'TE->Z(enable)'."""
    key = f"{related_pin}->{pin}" + (f"[{when}]" if when else "")
    if timing_type in SHORT_TYPE:
        key += f"({SHORT_TYPE[timing_type]})"
    elif timing_type != "combinational":
        raise FunctionError(f"timing_type {timing_type!r}")
    return key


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
        return group_key(self.related_pin, self.pin, self.when, self.timing_type)

    def out_edge(self, key_edge: str) -> str:
        """The output edge, so the tables (cell_rise, ...), that a table edge key fills: a
        combinational group's key is the input edge under its states' sense, a
        three-state group's the input edge under the group's timing_sense."""
        if self.timing_type in THREE_STATE_TYPES:
            return out_edge(self.timing_sense, key_edge)
        return out_edge(self.states[0].sense, key_edge)

    @property
    def quantities(self) -> tuple:
        """What a run of the group measures: a disable has a delay and no transition."""
        return ("delay",) if self.timing_type == "three_state_disable" else ("delay", "slew")

    def drives(self, key_edge: str) -> list:
        """[(index into states, state, related pin's edge)] that fill the tables of one
        key edge: every state on that input edge, or a three-state group's one state."""
        out = []
        for k, st in enumerate(self.states):
            if st.table_edge is None:
                out.append((k, st, key_edge))
            elif st.table_edge == self.out_edge(key_edge):
                out.append((k, st, st.in_edge))
        return out


def out_edge(sense: str, in_edge: str) -> str:
    """The output edge that an input edge gives under a side state's sense."""
    if sense == "positive_unate":
        return in_edge
    return "fall" if in_edge == "rise" else "rise"


def side_states(func: Function, inputs, pin: str, enabled=None) -> list:
    """The other inputs' values under which pin moves the output; enabled (a Function
    that is true where a three-state output is high impedance) keeps the driven ones."""
    others = [p for p in inputs if p != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        if enabled is not None and (enabled({**vals, pin: 0}) or enabled({**vals, pin: 1})):
            continue
        lo = func({**vals, pin: 0})
        hi = func({**vals, pin: 1})
        if lo != hi:
            states.append(SideState(tuple(zip(others, bits)),
                                    "positive_unate" if hi else "negative_unate"))
    return states


def three_state_arcs(cell: str, inputs, out: str, func: Function, tri: Function) -> list:
    """The three_state_enable and three_state_disable groups of an output whose
    three_state function is tri. Each state is timed on the pin's one enabling (or
    disabling) edge; a group's cell_rise holds the state whose output rises on enable
    (Liberty's rise for disable: a low-driving output going to high impedance)."""
    arcs = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        enable, disable = [], []
        for bits in itertools.product((0, 1), repeat=len(others)):
            vals = dict(zip(others, bits))
            off = (tri({**vals, pin: 0}), tri({**vals, pin: 1}))
            if off[0] == off[1]:
                continue
            on_value = 1 if off[0] else 0          # the pin's level that drives the output
            on_edge = "rise" if on_value else "fall"
            off_edge = "fall" if on_value else "rise"
            driven = func({**vals, pin: on_value})
            side = tuple(zip(others, bits))
            # enable: the output leaves high impedance for its driven level
            rise_out = "rise" if driven else "fall"
            enable.append(SideState(side, "positive_unate" if rise_out == on_edge
                                    else "negative_unate", on_edge, rise_out))
            # disable: a low-driving output "rises" to high impedance
            table = "fall" if driven else "rise"
            disable.append(SideState(side, "positive_unate" if table == off_edge
                                     else "negative_unate", off_edge, table))
        if not enable:
            continue
        sense_on = "positive_unate" if enable[0].in_edge == "rise" else "negative_unate"
        sense_off = "negative_unate" if disable[0].in_edge == "fall" else "positive_unate"
        for kind, states, sense in (("three_state_enable", enable, sense_on),
                                    ("three_state_disable", disable, sense_off)):
            edges = sorted(st.table_edge for st in states)
            if edges != ["fall", "rise"]:
                raise FunctionError(f"{cell} {pin}->{out} {kind}: side states give table "
                                    f"edges {edges}, not one rise and one fall")
            arcs.append(Arc(cell, pin, out, sense, tuple(states), timing_type=kind))
    return arcs


def derive_arcs(cell: str, inputs, outputs: dict, three_state: dict | None = None) -> list:
    """outputs: {pin: function text}; three_state: {pin: three_state function text}.
    Returns the timing groups of the cell, in pin order, the three-state groups after
    the combinational ones of their output."""
    arcs = []
    three_state = three_state or {}
    unknown = sorted(set(three_state) - set(outputs))
    if unknown:
        raise FunctionError(f"three_state of {', '.join(unknown)}, not an output")
    for out, text in outputs.items():
        func = Function(text, inputs)
        tri = Function(three_state[out], inputs) if out in three_state else None
        for pin in inputs:
            states = side_states(func, inputs, pin, tri)
            if not states:
                continue
            senses = {s.sense for s in states}
            if len(senses) == 1:
                arcs.append(Arc(cell, pin, out, senses.pop(), tuple(states)))
            else:
                for s in states:
                    arcs.append(Arc(cell, pin, out, s.sense, (s,), when=s.when))
        if tri is not None:
            arcs.extend(three_state_arcs(cell, inputs, out, func, tri))
    return arcs


def disable_key(key: str) -> bool:
    """Whether a group key names a three_state_disable group."""
    return key.endswith(f"({SHORT_TYPE['three_state_disable']})")


def cell_arcs(info) -> list:
    """The timing groups of a cells.toml entry (sifta.cells.CellInfo)."""
    return derive_arcs(info.name, info.inputs, info.function, info.three_state)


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

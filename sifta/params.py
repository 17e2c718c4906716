"""The process parameters λ, read where the kit states them."""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .kit import INCLUDED, Kit, KitError, model_section_lines

SWITCH = "mc_pr_switch"   # the kit's process Monte Carlo switch (names are kept lower case)
REL_AGREE = 1e-9          # a parameter stated in both places: largest relative σ difference


class ParamsError(KitError):
    """A kit statement of process variation that cannot be read or is not supported."""


@dataclass(frozen=True)
class Param:
    name: str
    source: str    # path of the kit file that states σ
    line: int      # 1-based line in source
    dist: str      # "gauss"
    sigma: float   # in unit
    nominal: float  # at the corner, MC_PR_SWITCH = 0
    unit: str
    spread: str    # the statement as written, e.g. "AGAUSS(0,1.5e-09,1)"


# the kit states no units: each follows from the parameter's role in the model card
UNITS = (
    (re.compile(r"sw_vth0_\w+"), "V"),
    (re.compile(r"sw_tox_(lv|hv)(_mc)?"), "m"),
    (re.compile(r"sw_(polycd|activecd)"), "m"),
    (re.compile(r"sw_\w+_cj"), "F/m^2"),
)


def unit_of(name: str) -> str:
    for pat, unit in UNITS:
        if pat.fullmatch(name.lower()):
            return unit
    raise ParamsError(f"parameter {name}: unknown kind, no unit known (the units table in "
                      f"sifta/params.py names vth0, tox, polycd/activecd and *_cj)")


# expressions
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_TOKEN = re.compile(r"\s*(?:(?P<num>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?P<suf>[A-Za-z]*)"
                    r"|(?P<name>[A-Za-z_]\w*)|(?P<op>\*\*|[-+*/()]))")


def _tokens(text: str, where: str) -> list:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            raise ParamsError(f"{where}: expression {text!r} not understood at "
                              f"{text[pos:].strip()!r}")
        if m.group("num") is not None:
            suf = m.group("suf").lower()
            if suf not in _SUFFIX and suf != "":
                raise ParamsError(f"{where}: number {m.group(0).strip()!r} in {text!r} "
                                  f"not understood")
            out.append(("num", float(m.group("num")) * _SUFFIX.get(suf, 1.0)))
        elif m.group("name") is not None:
            out.append(("name", m.group("name")))
        else:
            out.append(("op", m.group("op")))
        pos = m.end()
    return out


def evaluate(text: str, lookup, where: str = "evaluate") -> float:
    """Value of a SPICE expression; lookup(name) gives a name's value or raises
    ParamsError. Grammar: sum of products of signed powers of numbers, names and
    parenthesised expressions."""
    toks = _tokens(text, where)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else (None, None)

    def take(op):
        nonlocal pos
        if peek() == ("op", op):
            pos += 1
            return True
        return False

    def fail(msg):
        raise ParamsError(f"{where}: expression {text!r}: {msg}")

    def expr():
        v = term()
        while True:
            if take("+"):
                v = v + term()
            elif take("-"):
                v = v - term()
            else:
                return v

    def term():
        v = unary()
        while True:
            if take("*"):
                v = v * unary()
            elif take("/"):
                d = unary()
                if d == 0:
                    fail("division by zero")
                v = v / d
            else:
                return v

    def unary():
        if take("-"):
            return -unary()
        if take("+"):
            return unary()
        return power()

    def power():
        v = atom()
        if take("**"):
            try:
                v = float(v ** unary())
            except (OverflowError, ZeroDivisionError, TypeError):
                fail("power out of range")
        return v

    def atom():
        nonlocal pos
        kind, val = peek()
        if kind == "num":
            pos += 1
            return val
        if kind == "name":
            pos += 1
            if peek() == ("op", "("):
                fail(f"function {val}() is not supported")
            return lookup(val)
        if take("("):
            v = expr()
            if not take(")"):
                fail("missing ')'")
            return v
        fail("unexpected end" if kind is None else f"unexpected {val!r}")

    if not toks:
        fail("empty")
    value = expr()
    if pos != len(toks):
        fail(f"unexpected {toks[pos][1]!r}")
    if not math.isfinite(value):
        fail("not a finite number")
    return value


# kit files
_NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
_ASSIGN = re.compile(r"([A-Za-z_]\w*)\s*=\s*")
_TAIL = re.compile(r"[-+]\s*(?P<pre>(?:[^*()]+\*)*)\s*(?P<fn>a?gauss)\s*\((?P<args>[^()]*)\)\s*",
                   re.I)


@dataclass
class Definition:
    name: str      # as written
    path: Path
    line: int
    value: str     # the nominal expression (braces or quotes removed)
    tail: str      # the statistical tail as written ("" if none)


def _code(line: str) -> str:
    """A line without its ngspice end-of-line comment (';' or '$ ')."""
    line = line.split(";", 1)[0]
    return re.split(r"\s\$\s", line, maxsplit=1)[0].rstrip()


def _is_comment(line: str) -> bool:
    s = line.lstrip()
    return not s or s.startswith("*")


def _assignments(text: str, path: Path, number: int) -> list:
    """Parse `a = 1 b = {expr} + tail c = 'expr'` into Definitions."""
    out, pos, text = [], 0, text.strip()
    while pos < len(text):
        m = _ASSIGN.match(text, pos)
        if not m:
            raise ParamsError(f"{path}:{number}: .param statement not understood at "
                              f"{text[pos:]!r}")
        name, pos = m.group(1), m.end()
        if pos < len(text) and text[pos] in "{'":
            close = "}" if text[pos] == "{" else "'"
            end = text.find(close, pos + 1)
            if end < 0:
                raise ParamsError(f"{path}:{number}: unclosed {text[pos]} in {text!r}")
            value, pos = text[pos + 1:end], end + 1
        else:
            m2 = re.compile(r"\S+").match(text, pos)
            if not m2:
                raise ParamsError(f"{path}:{number}: .param {name} has no value")
            value, pos = m2.group(0), m2.end()
        rest = text[pos:].lstrip()
        tail = ""
        if rest and not _ASSIGN.match(rest):
            tail, rest = rest, ""   # a statistical tail runs to the end of the line
        out.append(Definition(name, path, number, value.strip(), tail.strip()))
        pos = len(text) - len(rest)
    return out


def read_definitions(path: Path) -> list:
    """The top-level .param definitions of a file (not those inside a .subckt)."""
    defs, in_param, depth = [], False, 0
    with open(path, errors="replace") as fh:
        for number, raw in enumerate(fh, 1):
            if _is_comment(raw):
                continue
            code = _code(raw)
            words = code.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                depth += 1
            elif head == ".ends":
                depth = max(0, depth - 1)
            if head.startswith("+"):
                if in_param and depth == 0:
                    defs += _assignments(code.lstrip()[1:], path, number)
                continue
            in_param = head == ".param"
            if in_param and depth == 0:
                defs += _assignments(code.lstrip()[len(words[0]):], path, number)
    return defs


@dataclass
class Vary:
    name: str
    path: Path
    line: int
    dist: str
    std: str
    percent: bool
    text: str


def read_vary(path: Path) -> list:
    """The vary lines of the commented statistics{ process{ ... } } block."""
    out, stack, seen = [], [], False
    with open(path, errors="replace") as fh:
        for number, raw in enumerate(fh, 1):
            s = raw.strip()
            if not s.startswith("*"):
                continue
            s = s.lstrip("*").strip()
            m = re.fullmatch(r"(\w+)\s*\{", s)
            if m:
                stack.append(m.group(1).lower())
                seen = seen or stack[-2:] == ["statistics", "process"]
                continue
            if s == "}":
                if stack:
                    stack.pop()
                continue
            if not s.lower().startswith("vary ") or "process" not in stack \
                    or "statistics" not in stack:
                continue
            words = s.split()
            if len(words) < 3:
                raise ParamsError(f"{path}:{number}: vary line not understood: {s!r}")
            keys = {}
            for w in words[2:]:
                k, eq, v = w.partition("=")
                if not eq or k.lower() not in ("dist", "std", "percent") or k.lower() in keys:
                    raise ParamsError(f"{path}:{number}: vary line not understood at {w!r}")
                keys[k.lower()] = v
            if "dist" not in keys or "std" not in keys:
                raise ParamsError(f"{path}:{number}: vary line lacks dist= or std=: {s!r}")
            pct = keys.get("percent", "no").lower()
            if pct not in ("yes", "no"):
                raise ParamsError(f"{path}:{number}: percent={keys['percent']!r} not understood")
            text = f"std={keys['std']}" + (" percent=yes" if pct == "yes" else "")
            out.append(Vary(words[1], path, number, keys["dist"].lower(), keys["std"],
                            pct == "yes", text))
    if not seen:
        raise ParamsError(f"{path}: no statistics{{ process{{ ... }} }} block")
    return out


def _logical_lines(path: Path) -> list:
    """(first line number, words) per statement, '+' continuations joined, comments out."""
    out = []
    with open(path, errors="replace") as fh:
        for number, raw in enumerate(fh, 1):
            if _is_comment(raw):
                continue
            code = _code(raw).strip()
            if not code:
                continue
            if code.startswith("+"):
                if out:
                    out[-1][1].append(code[1:])
                continue
            out.append((number, [code]))
    return [(n, " ".join(parts)) for n, parts in out]


def _blocks(statements: list) -> tuple:
    """Split models_fet statements into subckts {name: [statements]} and top-level ones."""
    subckts, top, current = {}, [], None
    for number, text in statements:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = words[1].lower()
            subckts[current] = [(number, text)]
        elif head == ".ends":
            current = None
        elif current is not None:
            subckts[current].append((number, text))
        else:
            top.append((number, text))
    return subckts, top


def _model_cards(statements: list, base: str) -> list:
    pat = re.compile(re.escape(base) + r"(\.\d+)?", re.I)
    return [s for s in statements
            if s[1].split()[0].lower() == ".model" and len(s[1].split()) > 1
            and pat.fullmatch(s[1].split()[1])]


def _x_model(words: list) -> str:
    """The subcircuit an X line calls: the last word before its parameters (w=1, l = 2)."""
    plain = []
    for k, w in enumerate(words[1:], 1):
        if "=" in w or (k + 1 < len(words) and words[k + 1].startswith("=")):
            break
        plain.append(w)
    return plain[-1] if len(plain) >= 2 else ""


def device_models(cell_files: list) -> list:
    """The subcircuit names of the X devices in our cell netlists."""
    models = set()
    for path in cell_files:
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"cell netlist {path} is missing")
        for _, text in _logical_lines(path):
            words = text.split()
            if words[0][0] in "xX":
                model = _x_model(words)
                if not model:
                    raise ParamsError(f"{path}: device line {text!r} names no model")
                models.add(model)
    if not models:
        raise ParamsError(f"no X devices in the cell netlists "
                          f"{', '.join(str(p) for p in cell_files) or '(none given)'}")
    return sorted(models)


def card_names(models_fet: Path, models: list) -> set:
    """Every name written in the device subcircuits, the .model cards they instantiate and
    the subcircuits they call (lower case; comment lines are not references)."""
    subckts, top = _blocks(_logical_lines(models_fet))
    names, todo, done = set(), [m.lower() for m in models], set()
    while todo:
        sub = todo.pop()
        if sub in done:
            continue
        done.add(sub)
        if sub not in subckts:
            raise ParamsError(f"device model {sub} has no .subckt in {models_fet}")
        body = subckts[sub]
        cards = []
        for number, text in body:
            words = text.split()
            head = words[0].lower()
            if head == ".model":
                continue   # cards are taken below, only those instantiated
            names |= {n.lower() for n in _NAME.findall(text)}
            if head[0] == "m" and len(words) > 5:
                base = words[5]
                found = _model_cards(body, base) or _model_cards(top, base)
                if not found:
                    raise ParamsError(f"{models_fet}: {sub}: model {base} has no .model card")
                cards += found
            elif head[0] == "x":
                if not _x_model(words):
                    raise ParamsError(f"{models_fet}: {sub}: line {number} names no model")
                todo.append(_x_model(words).lower())
        for _, text in cards:
            names |= {n.lower() for n in _NAME.findall(text)}
    return names


# λ
@dataclass
class _Files:
    section: str
    section_params: dict     # lower name -> Definition
    defs: dict               # lower name -> [Definition], in include order
    global_file: Path
    fet_file: Path


def _read_files(kit: Kit, section: str) -> _Files:
    lib = kit.combined / "sky130.lib.spice"
    try:
        body = model_section_lines(lib, section)
    except KitError as exc:
        raise ParamsError(str(exc)) from None
    start = 0   # line number of the section's .lib line (body follows it)
    with open(lib, errors="replace") as fh:
        for number, raw in enumerate(fh, 1):
            if raw.split()[:2] == [".lib", section]:
                start = number
                break
    section_params, defs, files = {}, {}, []
    for k, line in enumerate(body):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            for d in _assignments(_code(line).strip()[len(words[0]):], lib, start + 1 + k):
                section_params.setdefault(d.name.lower(), d)
        elif words[0].lower() == ".include":
            rel = words[1].strip("'\"")
            if os.path.basename(rel).startswith(INCLUDED):
                files.append(kit.combined / rel)
    for path in files:
        if not path.is_file():
            raise ParamsError(f"model file {path} (section {section!r}) is missing")
        for d in read_definitions(path):
            defs.setdefault(d.name.lower(), []).append(d)
    by_name = {p.name: p for p in files}
    for need in ("models_global.spice", "models_fet.spice"):
        if need not in by_name:
            raise ParamsError(f"model section {section!r} of {lib} includes no {need}")
    return _Files(section, section_params, defs, by_name["models_global.spice"],
                  by_name["models_fet.spice"])


class _Values:
    """Name values at the corner, with MC_PR_SWITCH set (1 for σ, 0 for the nominal)."""

    def __init__(self, files: _Files, switch: float):
        self.files, self.switch, self.memo, self.busy = files, switch, {}, set()

    def __call__(self, name: str) -> float:
        key = name.lower()
        if key == SWITCH:
            return self.switch
        if key in self.memo:
            return self.memo[key]
        d = self.files.section_params.get(key) or (self.files.defs.get(key) or [None])[0]
        if d is None:
            raise ParamsError(f"unknown name {name} (no .param of section "
                              f"{self.files.section!r} or its files defines it)")
        if key in self.busy:
            raise ParamsError(f"{d.path}:{d.line}: {name} is defined through itself")
        self.busy.add(key)
        try:
            value = evaluate(d.value, self, f"{d.path}:{d.line}: {d.name}")
        finally:
            self.busy.discard(key)
        self.memo[key] = value
        return value


def _tail_sigma(d: Definition, nominal: float, sigma_values: _Values) -> tuple:
    """(dist, σ, spread) of a tail; dist other than gauss means unsupported."""
    where = f"{d.path}:{d.line}: {d.name}"
    m = _TAIL.fullmatch(d.tail)
    if not m:
        kind = "lognormal" if re.search(r"exp\s*\(\s*a?gauss", d.tail, re.I) else "unsupported"
        return kind, None, d.tail
    args = [a.strip() for a in m.group("args").split(",")]
    if len(args) != 3:
        raise ParamsError(f"{where}: {m.group('fn')} takes 3 arguments, not {len(args)}: "
                          f"{d.tail!r}")
    mean, var, count = (evaluate(a, sigma_values, where) for a in args)
    if mean != 0:
        return f"gauss with mean {mean:g}", None, d.tail
    if count <= 0:
        raise ParamsError(f"{where}: sigma count {count:g} not positive in {d.tail!r}")
    factor = 1.0
    for f in filter(None, (x.strip() for x in m.group("pre").split("*"))):
        factor *= evaluate(f, sigma_values, where)
    sigma = factor * var / count
    if m.group("fn").lower() == "gauss":   # relative to the corner's braced nominal
        sigma *= abs(nominal)
    spread = f"{m.group('fn')}({m.group('args')})"
    return "gauss", sigma, spread


def read_params(kit: Kit, model_section: str, cell_files: list) -> list:
    """λ: the parameters the kit varies that the model cards of our devices reference,
    with σ and nominal at the model section; sorted by name."""
    files = _read_files(kit, model_section)
    vary = read_vary(files.global_file)
    tails = {k: ds[0] for k, ds in files.defs.items() if ds[0].tail}
    vary_by = {}
    for v in vary:
        if v.name.lower() in vary_by:
            o = vary_by[v.name.lower()]
            raise ParamsError(f"{v.name} is varied twice: {o.path}:{o.line} and "
                              f"{v.path}:{v.line}")
        vary_by[v.name.lower()] = v
    # varied names defined by the include
    for v in vary:
        if v.name.lower() not in files.defs and v.name.lower() not in files.section_params:
            raise ParamsError(f"{v.path}:{v.line}: {v.name} is varied but absent from the "
                              f"model include of section {model_section!r} (no .param "
                              f"defines it)")
    # names the device cards reference, through .param definitions
    seen = card_names(files.fet_file, device_models(cell_files))
    todo = list(seen)
    while todo:
        for d in files.defs.get(todo.pop(), []):
            for n in _NAME.findall(d.value + " " + d.tail):
                if n.lower() not in seen:
                    seen.add(n.lower())
                    todo.append(n.lower())
    nominal_values = _Values(files, 0.0)
    sigma_values = _Values(files, 1.0)
    out = []
    for key in sorted((set(vary_by) | set(tails)) & seen):
        v, t = vary_by.get(key), tails.get(key)
        defs = files.defs.get(key, [])
        if len(defs) > 1:
            raise ParamsError(f"{defs[0].name} is defined more than once: "
                              + ", ".join(f"{d.path}:{d.line}" for d in defs))
        name = (t or v).name
        nominal = nominal_values(key)
        if t is not None:
            dist, sigma, spread = _tail_sigma(t, nominal, sigma_values)
            if dist != "gauss":
                raise ParamsError(f"{t.path}:{t.line}: {name} has a {dist} distribution "
                                  f"({t.tail}); only gauss is supported")
            source, line = t.path, t.line
        if v is not None:
            if v.dist != "gauss":
                raise ParamsError(f"{v.path}:{v.line}: {name} has dist={v.dist}; only gauss "
                                  f"is supported")
            vsigma = evaluate(v.std, sigma_values, f"{v.path}:{v.line}: {v.name}")
            if v.percent:
                vsigma = vsigma / 100.0 * abs(nominal)
            if t is None:
                sigma, spread, source, line = vsigma, v.text, v.path, v.line
            elif abs(vsigma - sigma) > REL_AGREE * max(abs(vsigma), abs(sigma)):
                raise ParamsError(f"{name}: σ {sigma:.6g} at {t.path}:{t.line} "
                                  f"({spread}) differs from σ {vsigma:.6g} at "
                                  f"{v.path}:{v.line} ({v.text})")
        if not sigma > 0:
            raise ParamsError(f"{source}:{line}: {name}: σ = {sigma:g} is not positive")
        out.append(Param(name=name, source=str(source), line=line, dist="gauss",
                         sigma=sigma, nominal=nominal, unit=unit_of(name), spread=spread))
    return out


def nominal_state(params) -> dict:
    return {p.name: p.nominal for p in params}


def listed_cell_files() -> list:
    """cells/CELL.spice of every cell in cells/cells.toml: the netlists whose devices
    decide λ for `sensitivities`, the store's readers and the playback bench alike."""
    from .cells import load_cells
    root = Path(__file__).resolve().parents[1]
    return [root / "cells" / f"{n}.spice" for n in sorted(load_cells())]


def cell_netlists(root: Path | None = None) -> list:
    root = Path(root) if root else Path(__file__).resolve().parents[1]
    return sorted((root / "cells").glob("*.spice"))


def main_params(config_path, out=print) -> int:
    from .config import load_config
    cfg = load_config(config_path)
    kit = Kit(cfg.kit)
    params = read_params(kit, cfg.model_section, cell_netlists())
    # sources relative to the kit's folder ($PDK_ROOT/sky130A/...)
    rows = [(p.name, f"{os.path.relpath(p.source, kit.root.parent)}:{p.line}", p.dist,
             f"{p.sigma:.6g}", f"{p.nominal:.6g}", p.unit) for p in params]
    head = ("name", "source", "dist", "sigma", "nominal", "unit")
    width = [max(len(r[k]) for r in rows + [head]) for k in range(len(head))]
    for r in [head] + rows:
        out("  ".join(c.ljust(w) for c, w in zip(r, width)).rstrip())
    return 0

"""Bench `header`: the header of a written Liberty against the shipped hd header of its
corner (SIFTA method, "Header"). Exit 2 when it cannot run; a mismatch exits 0 with
its figures, or 1 with --strict."""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from pathlib import Path

from ..kit import NOM_ATTRS, OTHER_ATTRS, THRESHOLD_ATTRS, UNIT_ATTRS
from ..liberty import DIGITS

ROOT = Path(__file__).resolve().parents[2]
# half a unit in the last digit that the writer's fmt prints
REL_TOL = 0.5 * 10.0 ** (1 - DIGITS)
UNIT_BASE = {"time_unit": "s", "voltage_unit": "V", "current_unit": "A",
             "leakage_power_unit": "W", "pulling_resistance_unit": "ohm",
             "capacitive_load_unit": "f"}
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
ABSENT = "(absent)"


class HeaderError(RuntimeError):
    """The bench cannot run: it names why."""


def plain(value):
    """A liberty-parser value as text, a number, or a list of these."""
    if isinstance(value, list):
        return [plain(v) for v in value]
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return value
    if type(value).__name__ == "EscapedString":
        return str(value.value)
    return str(value)


def attributes(lib, where) -> dict:
    """{key: value} of a parsed library's header: its own attributes, each voltage_map
    under voltage_map(NAME), and those of each operating_conditions(NAME) group."""
    out = {}

    def put(key, value):
        if key in out:
            raise HeaderError(f"{where}: header attribute {key} is given twice")
        out[key] = value

    for a in lib.attributes:
        value = plain(a.value)
        if a.name == "voltage_map":
            if not isinstance(value, list) or len(value) < 2 or not isinstance(value[0], str):
                raise HeaderError(f"{where}: garbled voltage_map {value!r}")
            rest = value[1:]
            put(f"voltage_map({value[0]})", rest[0] if len(rest) == 1 else rest)
        else:
            put(a.name, value)
    for g in lib.get_groups("operating_conditions"):
        if len(g.args) != 1:
            raise HeaderError(f"{where}: an operating_conditions group without one name")
        name = plain(g.args[0])
        for a in g.attributes:
            put(f"operating_conditions({name}).{a.name}", plain(a.value))
    return out


def required(kit: dict) -> set:
    """The keys that the SIFTA architecture lists under "Kit and cells", as the kit's header
    holds them."""
    names = set(UNIT_ATTRS + THRESHOLD_ATTRS + NOM_ATTRS + OTHER_ATTRS)
    names.add("capacitive_load_unit")
    names |= {k for k in kit if k.startswith(("voltage_map(", "operating_conditions("))}
    return names


def as_number(value):
    """A number, or a string that reads as one; else None."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        return float(value)
    if isinstance(value, str):
        try:
            return float(value)
        except ValueError:
            return None
    return None


def close(a: float, b: float) -> bool:
    """Equal within the writer's print precision (relative)."""
    if not (math.isfinite(a) and math.isfinite(b)):
        return False
    return a == b or abs(a - b) <= REL_TOL * max(abs(a), abs(b))


def unit_value(value, base: str):
    """A unit in its SI base (1ns is 1e-9 s), from "1ns", ["1pf"] or [1, "pf"]; None when
    it cannot be read."""
    items = value if isinstance(value, list) else [value]
    if len(items) == 2:
        scale, text = as_number(items[0]), items[1]
    elif len(items) == 1 and isinstance(items[0], str):
        m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([A-Za-z]+)\s*", items[0])
        if not m:
            return None
        scale, text = as_number(m.group(1)), m.group(2)
    else:
        return None
    if scale is None or not scale > 0 or not isinstance(text, str):
        return None
    text = text.strip()
    if not text.lower().endswith(base.lower()):
        return None
    prefix = text[: len(text) - len(base)]
    if prefix not in PREFIX:
        return None
    return scale * PREFIX[prefix]


def same(key: str, kit, written) -> bool:
    """Units by their scale, numbers within print precision, strings exactly."""
    base = UNIT_BASE.get(key)
    if base is not None:
        have = unit_value(kit, base)
        if have is None:
            raise HeaderError(f"the kit's {key} {show(kit)} is not understood")
        got = unit_value(written, base)
        return got is not None and close(have, got)
    a = kit if isinstance(kit, list) else [kit]
    b = written if isinstance(written, list) else [written]
    if len(a) != len(b):
        return False
    for x, y in zip(a, b):
        if isinstance(x, (int, float)) and not isinstance(x, bool):
            number = as_number(y)
            if number is None or not close(float(x), number):
                return False
        elif not (isinstance(y, str) and y == x):
            return False
    return True


def compare(kit: dict, written: dict, need) -> tuple[list, int]:
    """([(key, written, kit)] that differ, the count compared) over the needed keys and
    every written one. A needed key that the kit lacks, or nothing to compare, raises."""
    lacking = sorted(set(need) - set(kit))
    if lacking:
        raise HeaderError(f"the kit's header lacks {', '.join(lacking)}")
    keys = sorted(set(need) | set(written))
    if not keys:
        raise HeaderError("nothing compared")
    out = []
    for k in keys:
        if k not in written:
            out.append((k, ABSENT, kit[k]))
        elif k not in kit:
            out.append((k, written[k], ABSENT))
        elif not same(k, kit[k], written[k]):
            out.append((k, written[k], kit[k]))
    return out, len(keys)


def show(value) -> str:
    if value is ABSENT:
        return ABSENT
    if isinstance(value, list):
        return "(" + ", ".join(show(v) for v in value) + ")"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def shipped(header) -> dict:
    """The attributes of the kit's header whose reading Kit.header has just checked."""
    import liberty.parser as lp
    from ..kit import _header_text
    try:
        lib = lp.parse_liberty(_header_text(header.source))
    except Exception as exc:  # liberty-parser raises lark errors
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise HeaderError(f"{header.source}: garbled Liberty header: {first}") from None
    return attributes(lib, header.source)


def main(argv=None, out=None) -> int:
    from ..liberty import group_name, read_library
    from .affine import signoff_corner
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.header")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--lvf", action="store_true", help="judge the LVF library")
    ap.add_argument("--library", default=None,
                    help="default build/lib/LIBRARY.lib, or LIBRARY_lvf.lib with --lvf")
    ap.add_argument("--strict", action="store_true", help="exit 1 on a mismatch")
    args = ap.parse_args(argv)
    try:
        cfg, _, header = signoff_corner(args.corner)
        name = cfg.library + ("_lvf" if args.lvf else "")
        path = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{name}.lib"
        lib = read_library(path)
        if lib.group_name != "library" or len(lib.args) != 1:
            raise HeaderError(f"{path}: no library group with one name")
        if group_name(lib) != name:
            raise HeaderError(f"{path}: library {group_name(lib)}, not {name}")
        kit = shipped(header)
        mismatches, count = compare(kit, attributes(lib, path), required(kit))
    except (OSError, ValueError, KeyError, RuntimeError) as exc:
        # RuntimeError holds the bench's, the kit's and the Liberty reader's errors
        print(f"header: cannot run: {exc}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out or sys.stdout)   # noqa: E731
    p(f"header at {cfg.name}: {path.name} (library {name}) against {header.source.name}")
    for key, written, have in mismatches:
        p(f"mismatch {key}: written {show(written)}, kit {show(have)}")
    p(f"mismatches = {len(mismatches)}")
    p(f"attributes = {count}")
    if mismatches:
        p(f"header: miss: {len(mismatches)} of {count} attributes differ from the kit's")
    return 1 if (mismatches and args.strict) else 0


if __name__ == "__main__":
    sys.exit(main())

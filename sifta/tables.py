"""A table entry from point results, and the Liberty tables of each output edge. It lies
below both the grid rule (grid.py) and the nominal tables (characterize.py), which both
read it."""
from __future__ import annotations

from .functions import Arc, slowest
from .runner import CharacterizeError, key_points

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


def entry(arc: Arc, slew: float, load: float, in_edge: str, results: dict, cell: str) -> tuple:
    """(delay, slew, delay's state index, slew's state index) of one table entry of key
    edge in_edge: each table the slowest of the side states for it, so both stay
    continuous where two states' delays cross. A disable entry has no slew (None).
    Raises CharacterizeError naming a failed point."""
    vals, index = [], []
    for k, p in key_points(arc, slew, load, in_edge):
        r = results[(cell, p)]
        if "error" in r:
            raise CharacterizeError(f"{cell} {arc.key} {in_edge} slew {slew:.4g} s "
                                    f"load {load:.4g} F state {arc.states[k].when}: "
                                    f"{r['error']}")
        vals.append(r)
        index.append(k)
    kd = slowest([v["delay"] for v in vals])
    if "slew" not in arc.quantities:
        return vals[kd]["delay"], None, index[kd], None
    ks = slowest([v["slew"] for v in vals])
    return vals[kd]["delay"], vals[ks]["slew"], index[kd], index[ks]

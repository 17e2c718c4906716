"""A timing group's table entry as the store holds it (x0 and s), the sample file's groups,
and the run that measures an entry in its stored side state."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class TargetError(RuntimeError):
    """A sample file, group or entry that cannot be used: it names why."""


@dataclass
class Target:
    """One table entry of the store."""
    index: int               # in store.entries
    cell: str
    arc: str
    cls: str                 # arc class of the sample
    tbl: str
    in_edge: str
    i_slew: int
    i_load: int
    slew: float
    load: float
    side_state: str | None
    x0: float
    s: dict                  # parameter -> s (per unit)

    def label(self) -> str:
        return (f"{self.cell} {self.arc} {self.tbl} ({self.in_edge} input) "
                f"slew[{self.i_slew}]={self.slew * 1e12:.4g} ps "
                f"load[{self.i_load}]={self.load * 1e15:.4g} fF")


def read_classes(path: Path) -> dict:
    """{(cell, arc): class} of the sample file."""
    from .config import read_toml
    data = read_toml(Path(path), "sample file", TargetError)
    groups = data.get("group")
    if not groups:
        raise TargetError(f"sample file {path} lists no [[group]]")
    out = {}
    for g in groups:
        if set(g) != {"cell", "arc", "class"}:
            raise TargetError(f"sample file {path}: a group needs exactly cell, arc, class: {g}")
        out[(g["cell"], g["arc"])] = g["class"]
    return out


def all_groups(store, classes: dict) -> dict:
    """{(cell, arc): class} of every timing group in the store: the sample's class where
    the sample names it, else 'other'."""
    return {(e["cell"], e["arc"]): classes.get((e["cell"], e["arc"]), "other")
            for e in store.entries}


def point_of(target: Target, infos: dict):
    """(CellInfo, the Point that runs a target's entry in its stored side state)."""
    from .functions import cell_arcs
    from .runner import state_point
    info = infos.get(target.cell)
    if info is None:
        raise TargetError(f"{target.cell} is not in cells/cells.toml")
    for arc in cell_arcs(info):
        if arc.key != target.arc:
            continue
        for st in arc.states:
            # a three-state group's state is timed on its one edge only
            if st.when == target.side_state and st.in_edge in (None, target.in_edge):
                return info, state_point(arc, st, target.slew, target.load, target.in_edge)
        raise TargetError(f"{target.label()}: no side state {target.side_state!r}")
    raise TargetError(f"{target.cell} has no arc {target.arc}")

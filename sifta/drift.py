"""The drift comparer: two stores of one kit, paired entry by entry and coefficient by
coefficient on their values, never on their indices."""
from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit, KitError, atomic_write
from .store import StoreError, read_store

# moved levels (SIFTA method, "Drift comparer")
X0_REL = 0.01
X0_ABS = 0.5e-12
COEF_REL = 0.01
COEF_ABS = 0.25e-12


class DriftError(RuntimeError):
    """Two stores that cannot be compared: it names the store and why."""


def x0_level(x0: float) -> float:
    return max(X0_REL * abs(x0), X0_ABS)


def coef_level(x0: float) -> float:
    return max(COEF_REL * abs(x0), COEF_ABS)


def entry_key(e: dict) -> tuple:
    return (e["cell"], e["arc"], e["when"], e["tbl"], e["slew"], e["load"])


def show_key(key: tuple) -> str:
    cell, arc, when, tbl, slew, load = key
    return f"{cell} {arc} {tbl} {slew * 1e12:.4g} ps {load * 1e15:.4g} fF"


def arc_class(arc) -> str:
    """The CI sample's name for the class of a timing group (sifta.functions.Arc)."""
    if arc.timing_type == "three_state_enable":
        return "three-state enable"
    if arc.timing_type == "three_state_disable":
        return "three-state disable"
    if arc.when:
        return "when group"
    if len(arc.states) > 1:
        return "slowest of several side states"
    return "plain drive"


def store_kit(store) -> str:
    """The kit whose files the store's parameters were read from, refused unless it is
    on this machine."""
    kits = set()
    for p in store.config["params"]:
        parts = Path(p["source"]).parts
        if "libs.tech" not in parts or parts.index("libs.tech") == 0:
            raise DriftError(f"{store.path}: parameter {p['name']}'s source {p['source']} "
                             "names no kit")
        kits.add(parts[parts.index("libs.tech") - 1])
    if len(kits) != 1:
        raise DriftError(f"{store.path}: its parameters come from {len(kits)} kits "
                         f"({', '.join(sorted(kits)) or 'none'})")
    kit = kits.pop()
    try:
        Kit(kit)
    except KitError as exc:
        raise DriftError(f"{store.path}: {exc}") from None
    return kit


@dataclass
class Side:
    path: Path
    name: str
    kit: str
    config: dict
    made_by: dict | None
    entries: dict          # key -> entry
    coefs: dict            # key -> {parameter: s·σ, None when flagged}
    sigma: dict            # parameter -> σ


def read_side(path) -> Side:
    try:
        store = read_store(Path(path))
    except StoreError as exc:
        raise DriftError(str(exc)) from None
    kit = store_kit(store)
    entries, coefs, index = {}, {}, {}
    for i, e in enumerate(store.entries):
        key = entry_key(e)
        if key in entries:
            raise DriftError(f"{store.path}: entries {index[key]} and {i} share the key "
                             f"{show_key(key)}")
        entries[key], coefs[key], index[key] = e, {}, i
    for r in store.sensitivities:
        key = entry_key(store.entries[r["entry"]])
        flagged = r["status"] == "flagged"
        coefs[key][r["parameter"]] = None if flagged else r["s"] * r["sigma"]
    return Side(Path(path), store.config["name"], kit, store.config, store.made_by, entries,
                coefs, {p["name"]: p["sigma"] for p in store.config["params"]})


@dataclass
class Moved:
    key: tuple
    cls: str
    a: float
    b: float
    level: float
    x0: float              # A's x0, the level's reference
    parameter: str | None = None

    @property
    def delta(self) -> float:
        return self.b - self.a


@dataclass
class Drift:
    a: Side
    b: Side
    classes: dict                        # (cell, arc) -> arc class
    paired: list = field(default_factory=list)          # keys on both sides
    only_a: list = field(default_factory=list)
    only_b: list = field(default_factory=list)
    params: list = field(default_factory=list)          # on both sides
    params_only: dict = field(default_factory=dict)     # parameter -> 'A' or 'B'
    x0: list = field(default_factory=list)              # Moved of every paired entry
    coefs: list = field(default_factory=list)           # Moved of every coefficient compared
    flagged: list = field(default_factory=list)         # (key, parameter, sides)
    side_states: list = field(default_factory=list)     # (key, A's state, B's state)
    ranks: dict = field(default_factory=dict)           # parameter -> (kept, compared)

    @property
    def moved_entries(self) -> list:
        return [m for m in self.x0 if abs(m.delta) > m.level]

    @property
    def moved_coefs(self) -> list:
        return [m for m in self.coefs if abs(m.delta) > m.level]

    @property
    def moved(self) -> int:
        return len(self.moved_entries) + len(self.moved_coefs)

    @property
    def largest_entry(self) -> Moved:
        return largest(self.x0)

    @property
    def largest_coef(self) -> Moved | None:
        return largest(self.coefs) if self.coefs else None

    @property
    def sign_flips(self) -> list:
        return [m for m in self.coefs if m.a * m.b < 0]

    @property
    def strong_flips(self) -> list:
        """Sign flips whose values on both sides lie beyond the coefficient's level."""
        return [m for m in self.sign_flips if min(abs(m.a), abs(m.b)) > m.level]

    def relative_moves(self, parameter: str) -> list:
        """|Δ(s·σ / x0)| of one parameter's compared coefficients, each over its own x0."""
        out = []
        for m in self.coefs:
            if m.parameter == parameter:
                xb = self.b.entries[m.key]["x0"]
                if m.x0 != 0 and xb != 0:
                    out.append(abs(m.b / xb - m.a / m.x0))
        return out


def compare(path_a, path_b) -> Drift:
    """The drift from store A (the reference of every relative level) to store B."""
    a, b = read_side(path_a), read_side(path_b)
    if a.kit != b.kit:
        raise DriftError(f"{a.path} is of kit {a.kit}, {b.path} of kit {b.kit}")
    classes = cell_classes({k[0] for k in list(a.entries) + list(b.entries)})
    d = Drift(a, b, classes)
    d.paired = sorted(set(a.entries) & set(b.entries), key=_order)
    d.only_a = sorted(set(a.entries) - set(b.entries), key=_order)
    d.only_b = sorted(set(b.entries) - set(a.entries), key=_order)
    if not d.paired:
        raise DriftError(f"{a.path} and {b.path} share no entry: nothing to compare")
    d.params = sorted(set(a.sigma) & set(b.sigma))
    d.params_only = {**{p: "A" for p in set(a.sigma) - set(b.sigma)},
                     **{p: "B" for p in set(b.sigma) - set(a.sigma)}}
    if not d.params:
        raise DriftError(f"{a.path} and {b.path} share no parameter: nothing to compare")
    ranks = {p: [0, 0] for p in d.params}
    for key in d.paired:
        ea, eb = a.entries[key], b.entries[key]
        if ea["in_edge"] != eb["in_edge"]:
            raise DriftError(f"{show_key(key)}: the input edge is {ea['in_edge']} in {a.path} "
                             f"and {eb['in_edge']} in {b.path}, so it is not the same entry")
        cls = classes.get((key[0], key[1]))
        if cls is None:
            raise DriftError(f"{show_key(key)}: no arc class for {key[0]} {key[1]}")
        x0 = ea["x0"]
        d.x0.append(Moved(key, cls, x0, eb["x0"], x0_level(x0), x0))
        if ea["side_state"] != eb["side_state"]:
            d.side_states.append((key, ea["side_state"], eb["side_state"]))
        both = {}
        for p in d.params:
            va, vb = a.coefs[key][p], b.coefs[key][p]
            if va is None or vb is None:
                d.flagged.append((key, p, "".join(s for s, v in (("A", va), ("B", vb))
                                                   if v is None)))
                continue
            d.coefs.append(Moved(key, cls, va, vb, coef_level(x0), x0, p))
            both[p] = (va, vb)
        rank_a = _ranks({p: v[0] for p, v in both.items()})
        rank_b = _ranks({p: v[1] for p, v in both.items()})
        for p in both:
            ranks[p][1] += 1
            ranks[p][0] += rank_a[p] == rank_b[p]
    d.ranks = {p: tuple(v) for p, v in ranks.items()}
    return d


def largest(moves: list) -> Moved:
    """The move farthest past (or nearest to) its level."""
    return max(moves, key=lambda m: abs(m.delta) / m.level)


def _order(key: tuple) -> tuple:
    return (key[0], key[1], key[2] or "", key[3], key[4], key[5])


def _ranks(values: dict) -> dict:
    """Each parameter's place by |s·σ|, largest first (ties by name)."""
    order = sorted(values, key=lambda p: (-abs(values[p]), p))
    return {p: i for i, p in enumerate(order)}


def cell_classes(cells: set) -> dict:
    """{(cell, arc key): arc class} of the cells' timing groups (cells/cells.toml)."""
    from .cells import load_cells
    from .functions import cell_arcs
    infos = load_cells()
    out = {}
    for cell in cells:
        if cell not in infos:
            raise DriftError(f"cell {cell} is not in cells/cells.toml")
        for arc in cell_arcs(infos[cell]):
            out[(cell, arc.key)] = arc_class(arc)
    return out


def counts(moves: list, name) -> dict:
    """{name(move): [compared, moved]}."""
    out: dict = {}
    for m in moves:
        c = out.setdefault(name(m), [0, 0])
        c[0] += 1
        c[1] += abs(m.delta) > m.level
    return out


def histograms(d: Drift, folder: Path, stem: str) -> dict:
    """The PNG histograms of relative Δx0 and of Δ(s·σ) per parameter, moved and within
    the level stacked; returns {panel: (moved, within)} counted from the bars drawn."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    drawn = {}

    def panel(ax, moves, scale, unit, lines, title):
        values = np.array([m.delta * scale(m) for m in moves])
        moved = np.array([abs(m.delta) > m.level for m in moves])
        lo, hi = (values.min(), values.max()) if len(values) else (-1.0, 1.0)
        lo, hi = min(lo, -lines), max(hi, lines)
        bins = np.linspace(lo, hi, 41)
        n, _, _ = ax.hist([values[moved], values[~moved]], bins=bins, stacked=True,
                          label=["moved", "within the level"], color=["C3", "C0"])
        ax.axvline(-lines, color="k", linewidth=0.8, linestyle="--")
        ax.axvline(lines, color="k", linewidth=0.8, linestyle="--")
        ax.set_xlabel(unit)
        ax.set_title(title, fontsize=8)
        ax.legend(fontsize=6)
        return int(round(n[0].sum())), int(round(n[1].sum() - n[0].sum()))

    fig, ax = plt.subplots(figsize=(6.5, 4))
    drawn["x0"] = panel(ax, d.x0, lambda m: 100.0 / abs(m.x0) if m.x0 else 0.0,
                        "Δx0 / |x0| (%)", 100 * X0_REL, f"x0, {d.a.name} to {d.b.name}: "
                        "moved beyond max(1% |x0|, 0.5 ps) (dashed: ±1%)")
    fig.tight_layout()
    fig.savefig(folder / f"{stem}_x0.png", dpi=90)
    plt.close(fig)

    rows = math.ceil(len(d.params) / 3)
    fig, axes = plt.subplots(rows, 3, figsize=(11, 3.1 * rows), squeeze=False)
    for ax, p in zip(axes.ravel(), d.params):
        drawn[p] = panel(ax, [m for m in d.coefs if m.parameter == p], lambda m: 1e12,
                         "Δ(s·σ) (ps)", COEF_ABS * 1e12, p)
    for ax in axes.ravel()[len(d.params):]:
        ax.set_visible(False)
    fig.suptitle(f"Δ(s·σ), {d.a.name} to {d.b.name}: moved beyond max(1% |x0|, 0.25 ps) "
                 "(dashed: ±0.25 ps)", fontsize=9)
    fig.tight_layout()
    fig.savefig(folder / f"{stem}_coefficients.png", dpi=90)
    plt.close(fig)
    return drawn


def _ps(x: float) -> str:
    return f"{x * 1e12:.4f}"


def _made_by(side: Side) -> str:
    m = side.made_by
    if not m:
        return "the store does not record the command that wrote it"
    return (f"written by `{m['command']}` on {m['date']}: {m['runs']} runs, "
            f"{m['from_cache']} of them from the run cache, {m['cpu_s']:.0f} CPU-s")


def report(d: Drift, folder: Path) -> Path:
    """build/report/drift/A_vs_B.md and its two PNG histograms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"{d.a.name}_vs_{d.b.name}"
    drawn = histograms(d, folder, stem)
    moved_e, moved_c = d.moved_entries, d.moved_coefs
    lines = [f"# Drift from {d.a.name} to {d.b.name}", "",
             f"Written by `sifta drift`. Entries are paired by cell, arc with its `when`, "
             f"table, slew and load. An entry moved when |Δx0| > max(1% |x0|, 0.5 ps), a "
             f"coefficient when |Δ(s·σ)| > max(1% |x0|, 0.25 ps), with x0 that of "
             f"{d.a.name} (SIFTA method, \"Drift comparer\").", "",
             "| | A | B |", "|---|---|---|"]
    for label, get in (("store", lambda s: str(s.path)), ("configuration", lambda s: s.name),
                       ("kit", lambda s: s.kit),
                       ("corner", lambda s: s.config["corner"]),
                       ("temperature (C)", lambda s: f"{s.config['temperature']:g}"),
                       ("ngspice options", lambda s: f"`{s.config['options']}`"),
                       ("fingerprint", lambda s: s.config["fingerprint"]),
                       ("code version", lambda s: s.config["code_version"]),
                       ("made by", _made_by)):
        lines.append(f"| {label} | {get(d.a)} | {get(d.b)} |")
    lines += ["", "| count | value |", "|---|---|",
              f"| paired entries | {len(d.paired)} |",
              f"| entries of A only | {len(d.only_a)} |",
              f"| entries of B only | {len(d.only_b)} |",
              f"| coefficients compared | {len(d.coefs)} |",
              f"| moved entries | {len(moved_e)} |",
              f"| moved coefficients | {len(moved_c)} |",
              f"| moved, entries and coefficients | {d.moved} |",
              f"| flagged coefficients (either side) | {len(d.flagged)} |",
              f"| coefficients whose sign flips | {len(d.sign_flips)} |",
              f"| of them beyond the level on both sides | {len(d.strong_flips)} |",
              f"| entries whose side state changes | {len(d.side_states)} |", ""]
    w = d.largest_entry
    lines += [f"Largest move of an entry: {show_key(w.key)}, x0 {_ps(w.a)} to {_ps(w.b)} ps "
              f"({abs(w.delta) / w.level:.3g} times its level).", ""]
    if d.coefs:
        w = d.largest_coef
        lines += [f"Largest move of a coefficient: {show_key(w.key)} {w.parameter}, s·σ "
                  f"{_ps(w.a)} to {_ps(w.b)} ps ({abs(w.delta) / w.level:.3g} times its "
                  "level).", ""]

    lines += ["## By arc class", "",
              "| class | paired entries | moved entries | coefficients | moved coefficients |",
              "|---|---|---|---|---|"]
    by_e = counts(d.x0, lambda m: m.cls)
    by_c = counts(d.coefs, lambda m: m.cls)
    for cls in sorted(by_e):
        e, c = by_e[cls], by_c.get(cls, [0, 0])
        lines.append(f"| {cls} | {e[0]} | {e[1]} | {c[0]} | {c[1]} |")

    lines += ["", "## By parameter", "",
              "The rank is a parameter's place by |s·σ| among the parameters unflagged on "
              "both sides of an entry; Δ(s·σ/x0) is taken with each side's own x0.", "",
              "| parameter | compared | moved | sign flips | beyond the level | rank kept | "
              "flagged in A | flagged in B | median Δ(s·σ) (ps) | median |Δ(s·σ/x0)| (%) | "
              "largest |Δ(s·σ/x0)| (%) |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    by_p = counts(d.coefs, lambda m: m.parameter)
    flips = counts(d.sign_flips, lambda m: m.parameter)
    strong = counts(d.strong_flips, lambda m: m.parameter)
    for p in d.params:
        c = by_p.get(p, [0, 0])
        fa = sum(1 for _, q, s in d.flagged if q == p and "A" in s)
        fb = sum(1 for _, q, s in d.flagged if q == p and "B" in s)
        deltas = [m.delta for m in d.coefs if m.parameter == p]
        rel = d.relative_moves(p)
        kept, ranked = d.ranks[p]
        median = f"{statistics.median(deltas) * 1e12:.3g}" if deltas else "-"
        spread = (f"{100 * statistics.median(rel):.3g} | {100 * max(rel):.3g}" if rel
                  else "- | -")
        lines.append(f"| {p} | {c[0]} | {c[1]} | {flips.get(p, [0])[0]} | "
                     f"{strong.get(p, [0])[0]} | {kept} of {ranked} | {fa} | {fb} | {median} | "
                     f"{spread} |")
    for p, side in sorted(d.params_only.items()):
        lines.append(f"| {p} | on {side} only, not compared | | | | | | | | | |")

    lines += ["", f"![relative Δx0]({stem}_x0.png)", "",
              f"![Δ(s·σ) per parameter]({stem}_coefficients.png)", "",
              f"The histograms hold {sum(sum(v) for v in drawn.values())} values: "
              + ", ".join(f"{k} {v[0]} moved and {v[1]} within" for k, v in drawn.items())
              + "."]

    lines += ["", "## Moved arcs", "",
              "| cell | arc | moved entries | moved coefficients |", "|---|---|---|---|"]
    arcs_e = counts(d.x0, lambda m: (m.key[0], m.key[1]))
    arcs_c = counts(d.coefs, lambda m: (m.key[0], m.key[1]))
    for arc in sorted(arcs_e):
        e, c = arcs_e[arc][1], arcs_c.get(arc, [0, 0])[1]
        if e or c:
            lines.append(f"| {arc[0]} | {arc[1]} | {e} | {c} |")

    head = "| cell | arc | table | slew (ps) | load (fF) |"
    for title, moves, columns in (("Moved entries", moved_e, " x0 A (ps) | x0 B (ps) |"),
                                  ("Moved coefficients", moved_c,
                                   " parameter | s·σ A (ps) | s·σ B (ps) |")):
        lines += ["", f"## {title}", "", head + columns + " Δ (ps) | level (ps) |",
                  "|---" * (head + columns).count("|") + "|---|"]
        for m in moves:
            name = f" {m.parameter} |" if m.parameter else ""
            lines.append(f"{_cells(m.key)}{name} {_ps(m.a)} | {_ps(m.b)} | {_ps(m.delta)} | "
                         f"{_ps(m.level)} |")
    lines += ["", "## Flagged coefficients", "",
              "A flagged coefficient has no value on that side and is not compared.", "",
              head + " parameter | flagged in |", "|---|---|---|---|---|---|---|"]
    for key, p, sides in d.flagged:
        lines.append(f"{_cells(key)} {p} | {' and '.join(sides)} |")
    lines += ["", "## Unpaired entries", ""]
    for side, keys in (("A", d.only_a), ("B", d.only_b)):
        lines.append(f"Of {side} ({d.a.name if side == 'A' else d.b.name}) only: {len(keys)}.")
        if keys:
            lines += ["", head, "|---|---|---|---|---|"]
            lines += [_cells(k) for k in keys]
        lines.append("")
    if d.side_states:
        lines += ["## Side states", "", head + " A | B |", "|---|---|---|---|---|---|---|"]
        lines += [f"{_cells(k)} {sa} | {sb} |" for k, sa, sb in d.side_states]
    path = folder / f"{stem}.md"
    atomic_write(path, "\n".join(lines) + "\n")
    return path


def _cells(key: tuple) -> str:
    cell, arc, when, tbl, slew, load = key
    return f"| {cell} | {arc} | {tbl} | {slew * 1e12:.4g} | {load * 1e15:.4g} |"


def main_drift(args) -> int:
    d = compare(args.a, args.b)
    path = report(d, Path(args.out))
    print(f"drift {d.a.name} to {d.b.name}: {len(d.paired)} paired entries, "
          f"{len(d.only_a)} of A only, {len(d.only_b)} of B only; moved {len(d.moved_entries)} "
          f"entries and {len(d.moved_coefs)} of {len(d.coefs)} coefficients; "
          f"{len(d.flagged)} flagged; {len(d.sign_flips)} sign flips, {len(d.strong_flips)} "
          "of them beyond the level on both sides")
    print(f"wrote {path}")
    return 0

"""LVF sigma tables from the store: sigma = sqrt(sᵀΣs) at each base-grid entry, and which
timing groups may carry them (SIFTA method, "Liberty")."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from .functions import disable_key, group_key
from .store import GRID, TABLES

# a disable leaves its output at high impedance: delay tables only
DISABLE_TABLES = ("cell_rise", "cell_fall")


def group_tables(key: str) -> tuple:
    return DISABLE_TABLES if disable_key(key) else TABLES

LVF_TABLES = {"cell_rise": "ocv_sigma_cell_rise", "cell_fall": "ocv_sigma_cell_fall",
              "rise_transition": "ocv_sigma_rise_transition",
              "fall_transition": "ocv_sigma_fall_transition"}

# the comment on a timing group that CI's sample build writes without sigma
BARE_GROUP = ("no LVF: this timing group is not in CI's sample (configs/ci_sample.toml), "
              "so OpenSTA reads its sigma as zero; make lib's LVF library holds it only "
              "where its cell passes (signoff/pending names the cells left out)")


class LvfError(RuntimeError):
    pass


def sigma(s: dict, spread: dict) -> float:
    """sqrt(sᵀΣs), Σ = diag(spread²): s and spread keyed by parameter name, the same
    names in both."""
    if set(s) != set(spread):
        raise LvfError(f"sensitivities of {sorted(s)} against spreads of {sorted(spread)}")
    total = 0.0
    for name, v in s.items():
        if v is None or not math.isfinite(v) or not math.isfinite(spread[name]):
            raise LvfError(f"{name}: s = {v!r}, σ = {spread[name]!r} is not a number")
        total += (v * spread[name]) ** 2
    return math.sqrt(total)


@dataclass
class GroupSigma:
    """One timing group's sigma tables (seconds) on its base grid, or why it has none."""
    cell: str
    arc: str
    slews: list = field(default_factory=list)     # s, GRID of them
    loads: list = field(default_factory=list)     # F
    tables: dict = field(default_factory=dict)    # tbl -> GRID x GRID sigma (s)
    x0: dict = field(default_factory=dict)        # tbl -> GRID x GRID x0 (s)
    flagged: list = field(default_factory=list)   # text lines, one a flagged entry
    missing: str | None = None                    # why the store cannot serve it

    @property
    def ok(self) -> bool:
        return not self.flagged and self.missing is None


def _label(e: dict) -> str:
    return (f"{e['tbl']} ({e['in_edge']} input) slew[{e['i_slew']}]="
            f"{e['slew'] * 1e12:.4g} ps load[{e['i_load']}]={e['load'] * 1e15:.4g} fF")


def group_sigmas(store) -> dict:
    """{(cell, arc): GroupSigma} for every timing group in a store (sifta.store.Store)."""
    spread = {p["name"]: p["sigma"] for p in store.config["params"]}
    by_entry: dict[int, dict] = {}
    for r in store.sensitivities:
        by_entry.setdefault(r["entry"], {})[r["parameter"]] = r
    groups: dict[tuple, GroupSigma] = {}
    seen: dict[tuple, dict] = {}
    for i, e in enumerate(store.entries):
        key = (e["cell"], e["arc"])
        g = groups.setdefault(key, GroupSigma(e["cell"], e["arc"]))
        rows = by_entry.get(i, {})
        if set(rows) != set(spread):
            g.missing = (f"entry {_label(e)} has sensitivities of {sorted(rows)}, the "
                         f"store's parameters are {sorted(spread)}")
            continue
        bad = {n: r for n, r in rows.items() if r["status"] == "flagged"}
        if bad:
            g.flagged.append(_label(e) + ": " + "; ".join(
                f"{n} σ·D at " + ", ".join(f"{h:g}σ = {d * spread[n] * 1e12:.4g} ps"
                                           for h, d in sorted(r["d_values"].items()))
                for n, r in sorted(bad.items())))
            continue
        where = (e["tbl"], e["i_slew"], e["i_load"])
        if where in seen.setdefault(key, {}):
            g.missing = f"entry {_label(e)} stands twice in the store"
            continue
        seen[key][where] = (e, sigma({n: r["s"] for n, r in rows.items()}, spread))
    for key, g in groups.items():
        if not g.ok:
            continue
        got = seen.get(key, {})
        want = {(t, i, j) for t in group_tables(key[1]) for i in range(GRID)
                for j in range(GRID)}
        if set(got) != want:
            lack, extra = sorted(want - set(got)), sorted(set(got) - want)
            first = (lack or extra)[0]
            g.missing = (f"the store lacks {len(lack)} of its {len(want)} table entries and "
                         f"holds {len(extra)} it should not (first: {first[0]} "
                         f"[{first[1]}][{first[2]}])")
            continue
        slews = [None] * GRID
        loads = [None] * GRID
        for (t, i, j), (e, _) in got.items():
            for axis, k, v in ((slews, i, e["slew"]), (loads, j, e["load"])):
                if axis[k] is None:
                    axis[k] = v
                elif axis[k] != v:
                    g.missing = (f"{t} [{i}][{j}] lies at slew {e['slew']!r}, load "
                                 f"{e['load']!r}: not on the group's grid")
        if g.missing:
            continue
        if any(not b > a for a, b in zip(slews, slews[1:])) or \
                any(not b > a for a, b in zip(loads, loads[1:])):
            g.missing = "its base grid does not increase"
            continue
        g.slews, g.loads = slews, loads
        for t in group_tables(key[1]):
            g.tables[t] = [[got[(t, i, j)][1] for j in range(GRID)] for i in range(GRID)]
            g.x0[t] = [[got[(t, i, j)][0]["x0"] for j in range(GRID)] for i in range(GRID)]
    return groups


def arc_key(arc: dict) -> str:
    """The store's name of a result's timing group: 'A->Y', 'S->Y[A0&!A1]' or
    'TE->Z(enable)'."""
    return group_key(arc["related_pin"], arc["pin"], arc.get("when"),
                     arc.get("timing_type", "combinational"))


def _near(values, x: float) -> int | None:
    for k, v in enumerate(values):
        if abs(v - x) <= 1e-9 * max(abs(x), 1e-30):
            return k
    return None


def x0_mismatch(g: GroupSigma, arc: dict, time_s: float, cap_f: float,
                tol) -> str | None:
    """Where the store's x0 differs from the nominal table (written from this
    configuration's result) by more than tol(x0): the store is then of another run.
    None when all 100 agree."""
    ii = [_near([v * time_s for v in arc["index_1"]], s) for s in g.slews]
    jj = [_near([v * cap_f for v in arc["index_2"]], c) for c in g.loads]
    if None in ii or None in jj:
        return "its base grid is not among the nominal table's points"
    for t in g.tables:
        for a, i in enumerate(ii):
            for b, j in enumerate(jj):
                nominal = arc["tables"][t][i][j] * time_s
                x0 = g.x0[t][a][b]
                if abs(nominal - x0) > tol(x0):
                    return (f"{t} [{a}][{b}]: the store's x0 {x0 * 1e12:.6g} ps, the "
                            f"nominal table {nominal * 1e12:.6g} ps")
    return None


def library_lvf(results: list, groups: dict, time_s: float, cap_f: float, tol,
                wanted=None, playback: dict | None = None,
                montecarlo: tuple | None = None) -> tuple[dict, dict]:
    """(lvf, left): lvf maps (cell, arc key) to ('tables', {LVF kind: (index_1, index_2,
    values)}) in library units, or to ('comment', text) for a group that need not carry
    sigma; left maps each cell left out to its reasons. wanted: the (cell, arc key)
    pairs that must carry sigma (None: every group). playback: {(cell, arc key): worst
    ratio} of the affine bench (sifta.checks.affine --out), or None. montecarlo:
    ({(cell, arc key): worst sigma ratio}, {(cell, arc key): why its runs failed}) of sifta
    mc, or None. A cell with any wanted group that the store cannot serve, that is
    flagged, that playback or Monte Carlo did not reach, or that missed either (worst
    ratio above 1) is left out whole."""
    lvf, left = {}, {}
    for data in results:
        cell = data["cell"]
        for arc in data["arcs"]:
            key = arc_key(arc)
            if wanted is not None and (cell, key) not in wanted:
                lvf[(cell, key)] = ("comment", BARE_GROUP)
                continue
            g = groups.get((cell, key))
            why = None
            if g is None:
                why = "no sensitivities in the store"
            elif g.flagged:
                why = (f"sensitivities flagged at {len(g.flagged)} table entries, so no "
                       f"LVF table may be written: " + " | ".join(g.flagged))
            elif g.missing:
                why = f"the store cannot give its sigma: {g.missing}"
            elif playback is not None and (cell, key) not in playback:
                why = "not played back (the playback file lacks it)"
            elif playback is not None and playback[(cell, key)] > 1.0:
                why = (f"playback missed: worst_over_bound {playback[(cell, key)]:.4f} "
                       f"(above 1) at unseen Δλ points")
            else:
                why = x0_mismatch(g, arc, time_s, cap_f, tol)
                if why:
                    why = f"the store is of another run: {why}"
            if why:
                left.setdefault(cell, []).append(f"{cell} {key}: {why}")
                continue
            i1 = [s / time_s for s in g.slews]
            i2 = [c / cap_f for c in g.loads]
            lvf[(cell, key)] = ("tables", {
                LVF_TABLES[t]: (i1, i2, [[v / time_s for v in row] for row in g.tables[t]])
                for t in g.tables})
    # monte carlo runs only on what the other gates keep, so it is judged last
    kept = [] if montecarlo is None else \
        sorted(k for k, v in lvf.items() if v[0] == "tables" and k[0] not in left)
    for cell, key in kept:
        why = None
        if (cell, key) in montecarlo[1]:
            why = f"Monte Carlo failed: {montecarlo[1][(cell, key)]}"
        elif (cell, key) not in montecarlo[0]:
            why = "no Monte Carlo result (the result file lacks it)"
        elif montecarlo[0][(cell, key)] > 1.0:
            why = (f"sigma missed: worst_over_bound {montecarlo[0][(cell, key)]:.4f} "
                   f"(above 1) against the Monte Carlo sigma")
        if why:
            left.setdefault(cell, []).append(f"{cell} {key}: {why}")
    for cell in left:
        for k in [k for k in lvf if k[0] == cell]:
            del lvf[k]
    return lvf, left

"""The Runner: the decks of a configuration, chunks of points a worker, λ states and the
run cache's keys; and the points that make a table entry."""
from __future__ import annotations

import hashlib
import itertools
from pathlib import Path

import numpy as np

from . import measure
from .config import Config, check_config
from .functions import Arc
from .kit import THRESHOLD_ATTRS, Kit
from .ngspice import SimulationError
from .point import R_OPEN, Point, simulate_point, tran_settings, zic
from .workers import Progress, run_chunks

ROOT = Path(__file__).resolve().parent.parent
PKG = Path(__file__).resolve().parent
DECKS = PKG / "decks"


class CharacterizeError(RuntimeError):
    """A deck, point, grid or table that cannot be made: it names why."""


# decks
def net_of(port: str, info) -> str:
    if port in info.supplies:
        return "vpwr" if info.supplies[port] == "vdd" else "vgnd"
    if port in info.inputs:
        return f"in_{port.lower()}"
    if port in info.outputs:
        return f"out_{port.lower()}"
    raise CharacterizeError(f"{info.name}: port {port} is neither supply, input nor output")


def arc_deck(info, cfg: Config, models: Path, vdd: float) -> str:
    cell_file = ROOT / "cells" / f"{info.name}.spice"
    if not cell_file.is_file():
        raise CharacterizeError(f"cell netlist {cell_file} missing (run python -m sifta cells)")
    sources = "\n".join(f"V_{p} in_{p.lower()} 0 pwl(0 0 1 0)" for p in info.inputs)
    loads = "\n".join(f"C_{p} out_{p.lower()} 0 1e-15" for p in info.outputs)
    saves = " ".join([f"v(in_{p.lower()})" for p in info.inputs]
                     + [f"i(v_{p.lower()})" for p in info.inputs]
                     + [f"v(out_{p.lower()})" for p in info.outputs])
    # three-state outputs: a hold source behind a switched resistor, and the initial level
    tri = three_state_outputs(info)
    lines = []
    for p in tri:
        o = p.lower()
        lines += [f".param {zic(p)}=0", f"V_ZH_{p} zh_{o} 0 pwl(0 0 1 0)",
                  f"R_ZH_{p} out_{o} zh_{o} {R_OPEN:g}", f".ic v(out_{o})={{{zic(p)}}}"]
    if tri:
        saves += " " + " ".join([f"i(v_zh_{p.lower()})" for p in tri] + ["i(vpwr)", "i(vgnd)"])
    ports = " ".join(net_of(p, info) for p in info.ports)
    return (DECKS / "arc.sp").read_text().format(
        cell=info.name, config=cfg.name, models=models, cell_file=cell_file, vdd=vdd,
        sources=sources, loads=loads, tristate="\n".join(lines), ports=ports, options=cfg.options or "",
        temp=cfg.temperature, saves=saves)


def three_state_outputs(info) -> list:
    return [p for p in info.outputs if p in info.three_state]


def _points_job(session, payload) -> list:
    """Run a chunk's points in one deck. A chunk with a λ state first moves the deck to
    it (alterparam of each changed parameter, one reset); a state that cannot be set
    fails every point of the chunk with its reason."""
    th = payload["th"]
    state = payload.get("state")
    if state is not None:
        try:
            session.set_params(state)
        except SimulationError as exc:
            first = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
            return [{"error": f"λ state not set: {first}", "detail": str(exc)}
                    for _ in payload["points"]]
    out = []
    for p in payload["points"]:
        try:
            out.append(simulate_point(session, th, payload["inputs"], p,
                                      tri=payload.get("tri")))
        except (SimulationError, measure.MeasureError) as exc:
            out.append({"error": str(exc).splitlines()[0] if str(exc) else type(exc).__name__,
                        "detail": str(exc)})
    return out


def _sha(*parts) -> str:
    h = hashlib.sha256()
    for part in parts:
        h.update(part if isinstance(part, bytes) else str(part).encode())
        h.update(b"\0")
    return h.hexdigest()


def model_text_hash(include: Path) -> str:
    """Hash of the model include and of every file it includes (their text, not paths),
    so that a run-time copy in another work folder keys the same runs."""
    parts = []
    for line in Path(include).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            parts.append(Path(words[1].strip("'\"")).read_bytes())
        else:
            parts.append(line)
    return _sha(*parts)


# Only the code a measured point depends on is in the run cache's key, so a fault patched
# into the fitting or writing code re-uses the runs.
POINT_CODE = ("ngspice.py", "session.py", "measure.py", "decks/arc.sp", "point.py")


class Runner:
    """Runs points of several cells at one configuration through the pool: `run` at the
    kit's nominal, `run_states` in λ states (SIFTA method, "Sensitivities")."""

    def __init__(self, cfg: Config, jobs: int, kit: Kit | None = None, work: Path | None = None,
                 run_root: Path | None = None, params: list | None = None, cache=None):
        self.cfg = cfg
        self.kit, self.header = check_config(cfg, kit)
        self.vdd = self.header.vdd
        self.th = measure.Thresholds(self.header, self.vdd)
        self.models = self.kit.model_include(cfg.model_section, work)
        self.jobs = jobs
        self.run_root = Path(run_root or ROOT / "build" / "run" / cfg.name)
        self.params = list(params or [])
        self.nominal = {p.name: p.nominal for p in self.params}
        self.cache = cache
        self.runs = 0
        self.loads = 0
        self.cpu = 0.0
        self.hits = 0
        self.cache_only = False      # True: a point not in the run cache is an error
        self._key_base = None
        self._code_hash = {}
        self._netlist_hash = {}
        self._deck_hash = {}
        self.own: dict = {}          # cell -> {three-state output: {rise, fall, capacitance}}

    def run(self, work: dict, stage: str = "runs", chunk: int = 40) -> dict:
        """work: {cell: (CellInfo, [Point, ...])} -> {(cell, Point): result}. Each point
        runs once, in a fixed order; progress goes to standard error under `stage`."""
        chunks, index = [], []
        for info, points in work.values():
            points = sorted(set(points), key=_point_key)
            deck = arc_deck(info, self.cfg, self.models, self.vdd)
            key = f"{info.name}@{self.cfg.name}"
            tri = self.tri(info, points)
            for k in range(0, len(points), chunk):
                part = points[k:k + chunk]
                chunks.append((key, deck, {"th": self.th, "inputs": info.inputs, "points": part,
                                           "tri": tri}))
                index.append((info.name, part))
        results = self._pool(chunks, sum(len(part) for _, part in index), stage)
        out = {}
        for (cell, part), res in zip(index, results):
            for p, r in zip(part, res):
                out[(cell, p)] = r
        return out

    def state(self, lam: tuple) -> dict:
        """The full λ state of a move: every parameter at nominal but those in lam,
        ((name, value), ...)."""
        unknown = [n for n, _ in lam if n not in self.nominal]
        if unknown:
            raise CharacterizeError(f"λ parameter(s) {', '.join(unknown)} not read for "
                                    f"{self.cfg.name}")
        return {**self.nominal, **dict(lam)}

    def run_states(self, work: dict, stage: str = "runs") -> dict:
        """work: {(cell, lam): (CellInfo, [Point, ...])}, lam = ((name, value), ...) the
        moved parameters (() is nominal) -> {(cell, lam, Point): result}. One chunk a
        cell and state: one reset, then every point of it by alter."""
        if not self.params:
            raise CharacterizeError("run_states needs the λ parameters (sifta params)")
        chunks, index, out = [], [], {}
        decks = {}
        for (cell, lam), (info, points) in sorted(work.items(), key=lambda kv: kv[0]):
            state = self.state(lam)
            points = sorted(set(points), key=_point_key)
            tri = self.tri(info, points)
            keys = {}
            if self.cache is not None:
                keys = {p: self.cache_key(info, state, p, tri) for p in points}
                held = self.cache.get_many(list(keys.values()))
                for p in points:
                    if keys[p] in held:
                        out[(cell, lam, p)] = held[keys[p]]
                        self.hits += 1
                points = [p for p in points if keys[p] not in held]
            if not points:
                continue
            if cell not in decks:
                decks[cell] = arc_deck(info, self.cfg, self.models, self.vdd)
            chunks.append((f"{cell}@{self.cfg.name}", decks[cell],
                           {"th": self.th, "inputs": info.inputs, "points": points,
                            "state": state, "tri": tri}))
            index.append((cell, lam, points, keys))
        if chunks and self.cache_only:
            n = sum(len(x[2]) for x in index)
            raise CharacterizeError(f"{stage}: {n} points are not in the run cache, and this "
                                    "run may only read it")
        results = self._pool(chunks, sum(len(x[2]) for x in index), stage) if chunks else []
        fresh = {}
        for (cell, lam, points, keys), res in zip(index, results):
            for p, r in zip(points, res):
                out[(cell, lam, p)] = r
                if self.cache is not None and "error" not in r:
                    fresh[keys[p]] = r
        if fresh:
            self.cache.put_many(fresh)
        return out

    def tri(self, info, points) -> dict:
        """{three-state output: own capacitance (F)} that the points of a cell run with:
        none for a cell without, zeros for its own capacitance runs."""
        outs = three_state_outputs(info)
        if not outs:
            return {}
        if all(p.kind == "zcap" for p in points):
            return {o: 0.0 for o in outs}
        return {o: v["capacitance"] for o, v in self.own_caps(info).items()}

    def own_caps(self, info) -> dict:
        """{three-state output: {rise, fall, capacitance}} at the kit's nominal: charge
        over swing with the driver off, each edge the mean over the driver-off states."""
        if info.name in self.own:
            return self.own[info.name]
        pts = zcap_points(info)
        if self.params:
            res = self.run_states({(info.name, ()): (info, pts)}, stage=f"own capacitance "
                                  f"{info.name} {self.cfg.name}")
            res = {(c, p): r for (c, _, p), r in res.items()}
        else:
            res = self.run({info.name: (info, pts)}, stage=f"own capacitance {info.name} "
                           f"{self.cfg.name}")
        out = {}
        for o in three_state_outputs(info):
            q = {"rise": [], "fall": []}
            for p in pts:
                if p.out != o:
                    continue
                r = res[(info.name, p)]
                if "error" in r:
                    raise CharacterizeError(f"{info.name} {o} own capacitance, state "
                                            f"{dict(p.state)} {p.in_edge}: {r['error']}")
                q[p.in_edge].append(r["capacitance"])
            rise, fall = float(np.mean(q["rise"])), float(np.mean(q["fall"]))
            if not (rise > 0 and fall > 0):
                raise CharacterizeError(f"{info.name} {o}: own capacitance {rise:.4g} F "
                                        f"rising, {fall:.4g} F falling is not positive")
            out[o] = {"rise": rise, "fall": fall, "capacitance": 0.5 * (rise + fall)}
        self.own[info.name] = out
        return out

    def key_base(self, code=POINT_CODE) -> dict:
        """The facts that every run of the configuration depends on, with the hash of the
        code files named in code."""
        if self._key_base is None:
            self._key_base = {
                "models": model_text_hash(self.models),
                "options": self.cfg.options, "corner": self.cfg.corner,
                "model_section": self.cfg.model_section, "temperature": self.cfg.temperature,
                "thresholds": {a: float(self.header.attrs[a]) for a in THRESHOLD_ATTRS},
                "vdd": self.vdd,
            }
        if code not in self._code_hash:
            self._code_hash[code] = _sha(*((PKG / name).read_bytes() for name in code))
        return {**self._key_base, "code": self._code_hash[code]}

    def cache_key(self, info, state: dict, p: Point, tri: dict | None = None) -> str:
        """The run cache's key of a point: the facts its run depends on."""
        from .cache import cache_key
        if info.name not in self._netlist_hash:
            netlist = ROOT / "cells" / f"{info.name}.spice"
            self._netlist_hash[info.name] = _sha(netlist.read_bytes())
            # the deck as written, less its two paths, which differ between work folders
            # and between the project and signoff's copy of it
            deck = arc_deck(info, self.cfg, self.models, self.vdd)
            deck = deck.replace(str(self.models), "MODELS").replace(str(ROOT / "cells"), "CELLS")
            self._deck_hash[info.name] = _sha(deck)
        full = self.th.full_ramp(p.slew, p.in_edge)
        step, stop = tran_settings(full, p.load)
        return cache_key({**self.key_base(),
                          "cell": [info.name, info.ports, info.inputs, info.outputs],
                          "netlist": self._netlist_hash[info.name],
                          "deck": self._deck_hash[info.name],
                          "point": [p.pin, p.out, [list(x) for x in p.state], p.sense,
                                    p.slew, p.load, p.in_edge]
                          + ([p.kind, p.hold, p.route] if p.kind != "arc" else []),
                          "lam": state, "step": step, "stop": stop,
                          **({"tri": tri} if tri else {})})

    def _pool(self, chunks, total: int, stage: str, job=_points_job) -> list:
        results, runs, loads, cpu = run_chunks(job, chunks, self.jobs, self.run_root,
                                               progress=Progress(stage, total))
        self.runs += runs
        self.loads += loads
        self.cpu += cpu
        return results


# points of a table entry
ZCAP_SLEW = 100e-12     # Liberty slew of the ramp on a three-state output, driver off


def zcap_points(info) -> list:
    """A three-state output's own capacitance runs: its hold source ramps it over the
    swing in each input state that turns its driver off, both edges."""
    from .functions import Function
    pts = []
    for o in three_state_outputs(info):
        off = Function(info.three_state[o], info.inputs)
        for bits in itertools.product((0, 1), repeat=len(info.inputs)):
            state = tuple(zip(info.inputs, bits))
            if off(dict(state)):
                pts += [Point(o, o, state, "positive_unate", ZCAP_SLEW, 0.0, e, kind="zcap")
                        for e in ("rise", "fall")]
    if three_state_outputs(info) and not pts:
        raise CharacterizeError(f"{info.name}: no input state turns a three-state driver off")
    return pts


def state_point(arc: Arc, st, slew: float, load: float, edge: str) -> Point:
    """The run of one side state of a group at a slew, load and related-pin edge. A
    disable run holds its output with a source, so it has no load and serves every load
    of its slew."""
    if arc.timing_type == "three_state_disable":
        return Point(arc.related_pin, arc.pin, st.values, st.sense, slew, 0.0, edge,
                     kind="disable")
    return Point(arc.related_pin, arc.pin, st.values, st.sense, slew, load, edge)


def key_points(arc: Arc, slew: float, load: float, key: str) -> list:
    """[(index into arc.states, Point)] that fill the table entry of one key edge (the
    input edge of a combinational group)."""
    return [(k, state_point(arc, st, slew, load, e)) for k, st, e in arc.drives(key)]


def arc_points(arc: Arc, slews, loads) -> list:
    """Every point of an arc's table: each side state, slew, load and input edge."""
    return pair_points(arc, [(s, c) for s in slews for c in loads])


def pair_points(arc: Arc, pairs) -> list:
    """The points of an arc at the given (slew, load) pairs: each side state and edge."""
    return list(dict.fromkeys(p for s, c in pairs for key in ("rise", "fall")
                              for _, p in key_points(arc, s, c, key)))


def _point_key(p: Point):
    return (p.pin, p.state, p.in_edge, p.slew, p.load)

"""The path check's chains: a structural Verilog netlist of our cells, its logic, its
stages, its transistor-level deck and the runs of that deck (SIFTA method, "Path check")."""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import measure
from .functions import Function, out_edge
from .ngspice import SimulationError
from .point import LEAD, SETTLED, STOP_TAILS, tran_settings, until_settled

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).resolve().parent / "decks" / "chain.sp"


class ChainError(RuntimeError):
    """A chain file, netlist or chain run that cannot be used: it names why."""


# verilog
@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple          # ((pin, net or "1'b0" / "1'b1"), ...) as written


@dataclass(frozen=True)
class Netlist:
    path: Path
    module: str
    inputs: tuple
    outputs: tuple
    instances: tuple


_ID = r"[A-Za-z_][A-Za-z0-9_]*"
_CONST = ("1'b0", "1'b1")


def read_verilog(path) -> Netlist:
    """The one module of a structural netlist: port lists, input, output and wire
    declarations, and cell instances with named connections. Anything else is refused."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"netlist {path} not found")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    parts = [s.strip() for s in text.split(";")]
    if not parts or parts[-1].split() != ["endmodule"]:
        raise ChainError(f"{path}: the netlist does not end with endmodule")
    head = re.fullmatch(rf"module\s+({_ID})\s*\(([^)]*)\)", parts[0])
    if not head:
        raise ChainError(f"{path}: no 'module NAME (PORTS)' statement first")
    ports = [p.strip() for p in head.group(2).split(",") if p.strip()]
    decl = {"input": [], "output": [], "wire": []}
    instances = []
    for st in parts[1:-1]:
        words = st.split(None, 1)
        if words and words[0] in decl:
            names = [n.strip() for n in words[1].split(",")] if len(words) > 1 else []
            if not names or not all(re.fullmatch(_ID, n) for n in names):
                raise ChainError(f"{path}: unreadable declaration {st!r}")
            decl[words[0]] += names
            continue
        m = re.fullmatch(rf"({_ID})\s+({_ID})\s*\((.*)\)", st, flags=re.S)
        if not m:
            raise ChainError(f"{path}: unreadable statement {st!r}")
        pins = []
        for conn in m.group(3).split(","):
            c = re.fullmatch(rf"\s*\.({_ID})\s*\(\s*({_ID}|1'b[01])\s*\)\s*", conn)
            if not c:
                raise ChainError(f"{path}: instance {m.group(2)}: unreadable connection "
                                 f"{conn.strip()!r}")
            pins.append((c.group(1), c.group(2)))
        instances.append(Instance(m.group(2), m.group(1), tuple(pins)))
    if sorted(ports) != sorted(decl["input"] + decl["output"]):
        raise ChainError(f"{path}: ports {ports} differ from the declared inputs and outputs")
    nets = set(decl["input"] + decl["output"] + decl["wire"])
    for inst in instances:
        for pin, net in inst.pins:
            if net not in nets and net not in _CONST:
                raise ChainError(f"{path}: instance {inst.name}: net {net} is not declared")
    if not instances:
        raise ChainError(f"{path}: no cell instance")
    return Netlist(path, head.group(1), tuple(decl["input"]), tuple(decl["output"]),
                   tuple(instances))


# chains
@dataclass(frozen=True)
class Chain:
    name: str
    netlist: Netlist
    input: str
    slew: float                  # Liberty slew of the input's ramp (s)
    loads: dict                  # output -> fixed load (F)
    case: dict                   # input edge -> {side input: 0/1}
    balance: bool = False
    montecarlo: bool = True      # False: nominal runs and stage forms only
    written_deck: bool = False   # OpenSTA's write_path_spice writes a deck of its path
    order: tuple = field(default=())   # instances in the order that the input reaches them

    @property
    def outputs(self) -> tuple:
        return self.netlist.outputs


EDGES = ("rise", "fall")
CHAIN_KEYS = {"verilog", "input", "slew", "loads", "rise", "fall", "balance", "montecarlo",
              "write_path_spice"}


def read_chains(path, infos: dict) -> dict:
    """{name: Chain} of the chain file, each netlist checked against cells.toml."""
    from .config import read_toml
    data = read_toml(Path(path), "chain file", ChainError)
    if not data:
        raise ChainError(f"chain file {path} names no chain")
    out = {}
    for name, entry in data.items():
        where = f"chain file {path}: {name}"
        if not isinstance(entry, dict):
            raise ChainError(f"{where} is not a table")
        unknown = sorted(set(entry) - CHAIN_KEYS)
        missing = sorted({"verilog", "input", "slew", "loads"} - set(entry))
        if unknown or missing:
            raise ChainError(f"{where}: unknown key(s) {unknown}, missing key(s) {missing}")
        net = read_verilog(ROOT / entry["verilog"])
        slew = entry["slew"]
        if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not 0 < slew < 1e-9:
            raise ChainError(f"{where}: slew {slew!r} is not a time between 0 and 1 ns")
        loads = entry["loads"]
        if not isinstance(loads, dict) or sorted(loads) != sorted(net.outputs):
            raise ChainError(f"{where}: loads must name each output {list(net.outputs)} once")
        for o, c in loads.items():
            if isinstance(c, bool) or not isinstance(c, (int, float)) or not 0 <= c < 1e-12:
                raise ChainError(f"{where}: load {c!r} of {o} is not a capacitance under 1 pF")
        side = [p for p in net.inputs if p != entry["input"]]
        if entry["input"] not in net.inputs:
            raise ChainError(f"{where}: {entry['input']} is not an input of {net.module}")
        case = {}
        for edge in EDGES:
            c = dict(entry.get(edge, {}))
            if sorted(c) != sorted(side) or any(v not in (0, 1) or isinstance(v, bool)
                                                for v in c.values()):
                raise ChainError(f"{where}: {edge} must hold each side input {side} at 0 or 1")
            case[edge] = c
        balance = entry.get("balance", False)
        if not isinstance(balance, bool):
            raise ChainError(f"{where}: balance must be true or false")
        if balance and len(net.outputs) != 2:
            raise ChainError(f"{where}: balance needs two outputs")
        mc, written = entry.get("montecarlo", True), entry.get("write_path_spice", False)
        if not isinstance(mc, bool) or not isinstance(written, bool):
            raise ChainError(f"{where}: montecarlo and write_path_spice must be true or false")
        if written and (len(net.outputs) != 1 or side):
            raise ChainError(f"{where}: write_path_spice needs one output and no side input")
        chain = Chain(name, net, entry["input"], float(slew), {o: float(c) for o, c in loads.items()},
                      case, balance, mc, written)
        out[name] = replace(chain, order=topological(chain, infos))
    return out


def _cell(infos: dict, inst: Instance):
    info = infos.get(inst.cell)
    if info is None:
        raise ChainError(f"{inst.name}: cell {inst.cell} is not in cells/cells.toml")
    pins = dict(inst.pins)
    if sorted(pins) != sorted(info.inputs + info.outputs) or len(pins) != len(inst.pins):
        raise ChainError(f"{inst.name}: pins {sorted(pins)} differ from {inst.cell}'s "
                         f"{sorted(info.inputs + info.outputs)}")
    return info, pins


def topological(chain: Chain, infos: dict) -> tuple:
    """The instances in an order where each comes after the drivers of its inputs; a net
    with two drivers, an undriven net or a loop is refused."""
    driver = {}
    for inst in chain.netlist.instances:
        info, pins = _cell(infos, inst)
        for o in info.outputs:
            net = pins[o]
            if net in _CONST or net in chain.netlist.inputs or net in driver:
                raise ChainError(f"{chain.name}: net {net} has more than one driver")
            driver[net] = inst.name
    for o in chain.outputs:
        if o not in driver:
            raise ChainError(f"{chain.name}: output {o} is not driven")
    done, order = set(chain.netlist.inputs) | set(_CONST), []
    left = list(chain.netlist.instances)
    while left:
        ready = [i for i in left if all(pins[p] in done for p in infos[i.cell].inputs
                                        for pins in [dict(i.pins)])]
        if not ready:
            bad = sorted({dict(i.pins)[p] for i in left for p in infos[i.cell].inputs} - done
                         - set(driver))
            raise ChainError(f"{chain.name}: " + (f"net(s) {bad} undriven" if bad else
                                                  "a loop among " + ", ".join(i.name for i in left)))
        for inst in ready:
            order.append(inst)
            done |= {dict(inst.pins)[o] for o in infos[inst.cell].outputs}
            left.remove(inst)
    return tuple(order)


def levels(chain: Chain, infos: dict, value: int, case: dict) -> dict:
    """{net: 0/1} with the input at value and the side inputs at case."""
    v = {chain.input: value, **case, "1'b0": 0, "1'b1": 1}
    for inst in chain.order:
        info, pins = _cell(infos, inst)
        at = {p: v[pins[p]] for p in info.inputs}
        for o in info.outputs:
            if o in info.three_state and Function(info.three_state[o], info.inputs)(at):
                raise ChainError(f"{chain.name}: {inst.name}'s {o} is not driven")
            v[pins[o]] = int(Function(info.function[o], info.inputs)(at))
    return v


@dataclass(frozen=True)
class Stage:
    """One arc of one instance on an edge of the chain: the related pin switches with the
    other inputs at their final levels."""
    inst: str
    cell: str
    pin: str
    out: str
    in_net: str
    out_net: str
    side: tuple          # ((pin, 0/1), ...) of the other inputs, in the cell's input order
    sense: str
    in_edge: str

    @property
    def out_edge(self) -> str:
        return out_edge(self.sense, self.in_edge)

    def label(self) -> str:
        side = "&".join(p if b else f"!{p}" for p, b in self.side)
        return (f"{self.inst} ({self.cell.split('__')[-1]}) {self.pin}->{self.out}"
                + (f" [{side}]" if side else "") + f" {self.in_edge} input")


def stages(chain: Chain, infos: dict, edge: str) -> tuple[list, dict, dict]:
    """(stages in order, {net: its edge} of every switching net, final levels) of one input
    edge. An input that switches before another of its cell is timed with the other at its
    final level, so a max is taken at the output. An output that switches with no arc
    so sensitised (a min, not a max) is refused."""
    start = levels(chain, infos, 0 if edge == "rise" else 1, chain.case[edge])
    final = levels(chain, infos, 1 if edge == "rise" else 0, chain.case[edge])
    moving = {n: ("rise" if final[n] else "fall") for n in final if final[n] != start[n]}
    out = []
    for inst in chain.order:
        info, pins = _cell(infos, inst)
        for o in info.outputs:
            if pins[o] not in moving:
                continue
            found = 0
            for p in info.inputs:
                if pins[p] not in moving:
                    continue
                side = tuple((q, final[pins[q]]) for q in info.inputs if q != p)
                f = Function(info.function[o], info.inputs)
                lo, hi = f({**dict(side), p: 0}), f({**dict(side), p: 1})
                if lo == hi:
                    continue
                st = Stage(inst.name, inst.cell, p, o, pins[p], pins[o], side,
                           "positive_unate" if hi else "negative_unate", moving[pins[p]])
                if st.out_edge != moving[pins[o]]:
                    raise ChainError(f"{chain.name} {edge}: {st.label()} gives a "
                                     f"{st.out_edge} where {pins[o]} moves {moving[pins[o]]}")
                out.append(st)
                found += 1
            if not found:
                raise ChainError(f"{chain.name} {edge}: {inst.name}'s {o} switches, but no input "
                                 "that switches moves it with the others at their final levels "
                                 "(the output follows the earlier input: a min, not a max)")
    for o in chain.outputs:
        if o not in moving:
            raise ChainError(f"{chain.name} {edge}: output {o} does not switch")
    return out, moving, final


def fanout(chain: Chain, infos: dict, net: str) -> list:
    """[(cell, pin)] of the cell inputs on a net."""
    out = []
    for inst in chain.order:
        info, pins = _cell(infos, inst)
        out += [(inst.cell, p) for p in info.inputs if pins[p] == net]
    return out


# deck
def _node(net: str) -> str:
    return {"1'b0": "vgnd", "1'b1": "vpwr"}.get(net, f"n_{net.lower()}")


def chain_deck(chain: Chain, infos: dict, cfg, models: Path, vdd: float) -> str:
    cells = sorted({i.cell for i in chain.order})
    includes = "\n".join(f".include {ROOT / 'cells' / f'{c}.spice'}" for c in cells)
    sources = "\n".join(f"V_{p} {_node(p)} 0 pwl(0 0 1 0)" for p in chain.netlist.inputs)
    lines = []
    for inst in chain.order:
        info, pins = _cell(infos, inst)
        nodes = []
        for port in info.ports:
            if port in info.supplies:
                nodes.append("vpwr" if info.supplies[port] == "vdd" else "vgnd")
            else:
                nodes.append(_node(pins[port]))
        lines.append(f"X_{inst.name} {' '.join(nodes)} {inst.cell}")
    loads = "\n".join(f"C_{o} {_node(o)} 0 1e-15" for o in chain.outputs)
    saves = " ".join(f"v({_node(n)})" for n in (chain.input, *chain.outputs))
    return DECK.read_text().format(
        chain=chain.name, config=cfg.name, models=models, includes=includes, vdd=vdd,
        sources=sources, instances="\n".join(lines), loads=loads,
        options=cfg.options or "", temp=cfg.temperature, saves=saves)


# runs
@dataclass(frozen=True)
class EdgeRun:
    """The settings of one edge's transient: the input's edge and slew, the side inputs'
    levels, each output's load and edge, the max step and the stop time."""
    edge: str
    slew: float
    case: tuple          # ((input, 0/1), ...)
    loads: tuple         # ((output, F), ...)
    out_edges: tuple     # ((output, rise/fall), ...)
    step: float
    stop: float

    def facts(self) -> list:
        return [self.edge, self.slew, [list(x) for x in self.case],
                [list(x) for x in self.loads], [list(x) for x in self.out_edges],
                self.step, self.stop]


def edge_run(th: measure.Thresholds, chain: Chain, edge: str, loads: dict,
             operating: list, moving: dict) -> EdgeRun:
    """An edge's transient: the finest max step of its stages' own (input slew, load,
    input edge) by the cells' step rule, and a stop at the input ramp plus the stages'
    tails; moving gives each output's edge."""
    full = th.full_ramp(chain.slew, edge)
    steps, tail = [], 0.0
    for slew, load, in_edge in operating:
        step, stop = tran_settings(th.full_ramp(slew, in_edge), load)
        steps.append(step)
        tail += stop - LEAD - th.full_ramp(slew, in_edge)
    stop = LEAD + full + STOP_TAILS * tail
    return EdgeRun(edge, chain.slew, tuple(sorted(chain.case[edge].items())),
                   tuple(sorted(loads.items())),
                   tuple((o, moving[o]) for o in chain.outputs), min(steps), stop)


def chain_job(session, payload) -> list:
    """Each sample of a chunk: its λ state (one reset), then each edge's transient in it.
    A result an edge of a sample, in order; a failure is that result's error."""
    th, chain_input, outputs = payload["th"], payload["input"], payload["outputs"]
    out = []
    for state in payload["states"]:
        try:
            session.set_params(state)
        except SimulationError as exc:
            first = str(exc).splitlines()[0] if str(exc) else type(exc).__name__
            out += [{"error": f"λ state not set: {first}"} for _ in payload["edges"]]
            continue
        for run in payload["edges"]:
            try:
                out.append(run_edge(session, th, chain_input, outputs, run))
            except (SimulationError, measure.MeasureError) as exc:
                out.append({"error": str(exc).splitlines()[0] if str(exc) else
                            type(exc).__name__})
    return out


def run_edge(session, th: measure.Thresholds, chain_input: str, outputs: tuple,
             run: EdgeRun) -> dict:
    """One edge's transient: the delay from the input's threshold to each output's, and
    each output's slew; the run stops once every output has settled."""
    vdd = th.vdd
    full = th.full_ramp(run.slew, run.edge)
    v0, v1 = (0.0, vdd) if run.edge == "rise" else (vdd, 0.0)
    for p, b in run.case:
        session.pwl(f"v_{p.lower()}", [(0, b * vdd), (1, b * vdd)])
    session.pwl(f"v_{chain_input.lower()}", [(0, v0), (LEAD, v0), (LEAD + full, v1), (1, v1)])
    for o, c in run.loads:
        session.alter(f"c_{o.lower()}", c)
    inn = f"v({_node(chain_input)})"
    outs = {o: f"v({_node(o)})" for o in outputs}
    edges = dict(run.out_edges)
    until = until_settled(th, inn, run.edge, run.step, full, {outs[o]: edges[o] for o in outputs})
    w = session.tran(run.step, run.stop, [inn, *outs.values()], until=until)
    t = w["time"]
    if not until.met({k: v[-1] for k, v in w.items()}):
        raise measure.Unsettled(f"chain outputs unsettled at the stop time {t[-1]:.4g} s")
    r = {"end": float(t[-1])}
    for o in outputs:
        start = 0.0 if edges[o] == "rise" else vdd
        measure.settled(t, w[outs[o]], start, LEAD, SETTLED * vdd, net=outs[o])
        measure.settled(t, w[outs[o]], vdd - start, t[-1], SETTLED * vdd, net=outs[o])
        r[f"delay_{o}"] = measure.delay(t, w[inn], w[outs[o]], th, run.edge, edges[o],
                                        nets=(inn, outs[o]))
        near, far = measure.slew_crossings(t, w[outs[o]], th, edges[o], net=outs[o])
        measure.samples_after(t, far, 2, net=outs[o])
        r[f"slew_{o}"] = (far - near) / th.derate
    return r

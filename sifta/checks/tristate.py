"""Bench `tristate`: OpenSTA's delays of sky130_fd_sc_hd__einvp_1 driving one inv_1, read
from a written library, against ngspice of the two cells; and the library's disable
tables against a second simulation of the same delay. Exit 2 when it cannot run; a miss
exits 0 with its figures, or 1 with --strict."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import external
from .affine import ratio, signoff_corner

ROOT = Path(__file__).resolve().parents[2]
CELL = "sky130_fd_sc_hd__einvp_1"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
PORTS = {CELL: ["A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z"],
         LOAD_CELL: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
STA_SCRIPT = ROOT / "sta" / "tristate_load.tcl"
VERILOG = ROOT / "sta" / "tristate_load.v"
DRIVER, LOAD = "u1/Z", "u2/A"
SLEWS = (0.02e-9, 0.1e-9, 0.4e-9)     # s, A->Z
ENABLE_SLEW = 0.1e-9                  # s, TE->Z
SETTLE_TOL = 0.02                     # of vdd
STA_TIMEOUT = 60.0                    # s, a run takes about 1 s

DECK = """\
* tristate load: {cell} driving {load_cell} at {config}
.include {models}
.include {cell_file}
.include {load_file}
.param sifta_zic_z=0
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
V_A in_a 0 pwl(0 0 1 0)
V_TE in_te 0 pwl(0 0 1 0)
X1 in_a in_te vgnd vgnd vpwr vpwr z {cell}
X2 z vgnd vgnd vpwr vpwr y {load_cell}
.ic v(z)={{sifta_zic_z}}
.options {options}
.temp {temp}
.save v(in_a) v(in_te) v(z)
.end
"""


class TristateError(RuntimeError):
    """The bench cannot run: it names why."""


@dataclass(frozen=True)
class Case:
    """One timed edge of Z: through A with TE high, or through TE rising (enable)."""
    pin: str            # A or TE
    edge: str           # Z's edge, rise or fall
    slew: float         # s, Liberty slew of the input

    @property
    def in_edge(self) -> str:
        if self.pin == "TE":
            return "rise"
        return "fall" if self.edge == "rise" else "rise"

    @property
    def arc(self) -> str:
        """The arc as report_dcalc names it."""
        if self.pin == "TE":
            return f"TE ^ -> Z {'Z1' if self.edge == 'rise' else 'Z0'}"
        return "A v -> Z ^" if self.edge == "rise" else "A ^ -> Z v"

    @property
    def arc_type(self) -> str:
        return "tristate enable" if self.pin == "TE" else "combinational"

    def label(self) -> str:
        return f"{self.pin}->Z {self.edge}, slew {self.slew * 1e9:g} ns"


def load_cases() -> list:
    return ([Case("A", edge, s) for s in SLEWS for edge in ("rise", "fall")]
            + [Case("TE", edge, ENABLE_SLEW) for edge in ("rise", "fall")])


# OpenSTA's report
NUM = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"
CAP = rf"({NUM}(?:-{NUM})?)"      # a range where rise and fall differ
MARK = re.compile(rf"tristate_load (?:net z|arcs (A|TE) slew_ns ({NUM})|end)")
ARC = re.compile(r"(A|TE) [\^v] -> Z (?:\^|v|Z1|Z0|1Z|0Z)")
NET_LINES = (re.compile(r"Net z"), re.compile(rf" (?:Pin|Wire) capacitance: {CAP}"),
             re.compile(r" Number of (?:drivers|loads|pins): \d+"))
TABLE_LINES = (re.compile(r"Table is indexed by"), re.compile(rf"\|\s+(?:{NUM}\s*)+"),
               re.compile(r"v\s+-+"), re.compile(rf"{NUM} \|(?:\s+{NUM})+"),
               re.compile(rf"(?:Table value(?: constant)?|PVT scale factor) = {NUM}"),
               re.compile(rf"(?:Slew|Driver waveform slew) = {NUM}"), re.compile(r"\.+"))


def parse_sta(text: str) -> dict:
    """{"net": {total, drivers, loads}, "arcs": {(arc, slew ns): {type, slew, load, pvt,
    delay}}} of sta/tristate_load.tcl's output, the arc's figures from its delay table.
    A line that it cannot read, an arc given twice or without its delay, or no end line
    raises."""
    arcs, net = {}, {"drivers": {}, "loads": {}}
    section = kind = key = table = pins = None
    ended = False

    def close_arc():
        if key is not None and "delay" not in arcs[key]:
            raise TristateError(f"OpenSTA's arc {key[0]} at {key[1]} ns has no Delay line")

    for n, line in enumerate(text.splitlines(), 1):
        where = f"line {n} of OpenSTA's output"
        if ended:
            raise TristateError(f"{where} follows the end line: {line!r}")
        m = MARK.fullmatch(line)
        if m:
            close_arc()
            kind = key = table = None
            ended = line == "tristate_load end"
            section = "net" if line == "tristate_load net z" else \
                (m.group(1), float(m.group(2))) if m.group(1) else None
            continue
        if section is None:
            raise TristateError(f"{where} comes before any section: {line!r}")
        if not line.strip():
            continue

        # report_net
        if section == "net":
            m = re.fullmatch(rf" (\S+) (?:input|output|tristate|bidirect) \((\S+)\) {CAP}", line)
            if m and pins is not None:
                net[pins][m.group(1)] = (m.group(2), m.group(3))
                continue
            m = re.fullmatch(rf" Total capacitance: {CAP}", line)
            if m:
                net["total"] = m.group(1)
                continue
            m = re.fullmatch(r"(Driver|Load) pins", line)
            if m:
                pins = "drivers" if m.group(1) == "Driver" else "loads"
                continue
            if any(p.fullmatch(line) for p in NET_LINES):
                continue
            raise TristateError(f"{where} cannot be read: {line!r}")

        # report_dcalc
        pin, slew = section
        m = re.fullmatch(r"(Library|Cell|Arc sense|Arc type): (.+)", line)
        if m:
            close_arc()
            key = None
            if m.group(1) == "Cell" and m.group(2) != CELL:
                raise TristateError(f"{where}: cell {m.group(2)}, not {CELL}")
            if m.group(1) == "Arc type":
                kind = m.group(2)
            continue
        m = ARC.fullmatch(line)
        if m:
            close_arc()
            if m.group(1) != pin:
                raise TristateError(f"{where}: an arc from {m.group(1)} in the section of {pin}")
            if kind is None:
                raise TristateError(f"{where}: arc {line} without its Arc type")
            key = (line, slew)
            if key in arcs:
                raise TristateError(f"{where}: arc {line} at {slew} ns given twice")
            arcs[key] = {"type": kind}
            table = "delay"
            continue
        if key is None:
            raise TristateError(f"{where} is outside an arc: {line!r}")
        m = re.fullmatch(rf"(?:-------|\|)?\s+(input_net_transition|total_output_net_capacitance)"
                         rf" = ({NUM})", line)
        if m:
            if table == "delay":
                arcs[key]["slew" if m.group(1) == "input_net_transition" else "load"] = \
                    float(m.group(2))
            continue
        m = re.fullmatch(rf"P = ({NUM}) V = ({NUM}) T = ({NUM})", line)
        if m:
            if table == "delay":
                arcs[key]["pvt"] = tuple(float(m.group(k)) for k in (1, 2, 3))
            continue
        m = re.fullmatch(rf"Delay = ({NUM})", line)
        if m:
            if table != "delay":
                raise TristateError(f"{where}: a second Delay line in arc {key[0]}")
            arcs[key]["delay"] = float(m.group(1))
            table = "slew"
            continue
        if any(p.fullmatch(line) for p in TABLE_LINES):
            continue
        raise TristateError(f"{where} cannot be read: {line!r}")
    if not ended:
        raise TristateError("OpenSTA's output has no end line (cut short)")
    if "total" not in net:
        raise TristateError("OpenSTA's output has no report_net of z")
    return {"net": net, "arcs": arcs}


def sta_delays(text: str, cases, vdd: float, temp: float) -> tuple[dict, dict]:
    """({case: (delay s, load pF)}, net) from OpenSTA's output. Each case's arc must be
    there, of its type, timed at the slew asked for and at the corner's voltage and
    temperature."""
    rep = parse_sta(text)
    got = {}
    for c in cases:
        slew = c.slew * 1e9
        arc = next((v for (name, at), v in rep["arcs"].items()
                    if name == c.arc and math.isclose(at, slew, rel_tol=1e-9)), None)
        if arc is None:
            raise TristateError(f"OpenSTA reported no {c.label()} ({c.arc}; report_dcalc "
                                "section missing)")
        if arc["type"] != c.arc_type:
            raise TristateError(f"OpenSTA's {c.arc} is of type {arc['type']}, not {c.arc_type}")
        for need in ("slew", "load", "pvt"):
            if need not in arc:
                raise TristateError(f"OpenSTA's {c.label()} gives no {need}")
        if abs(arc["slew"] - slew) > 1e-6:
            raise TristateError(f"OpenSTA's {c.label()} used input_net_transition "
                                f"{arc['slew']} ns")
        _, v, t = arc["pvt"]
        if abs(v - vdd) > 1e-6 or abs(t - temp) > 1e-6:
            raise TristateError(f"OpenSTA timed {c.label()} at {v} V and {t} C, not the "
                                f"corner's {vdd} V and {temp} C")
        got[c] = (arc["delay"] * 1e-9, arc["load"])
    net = rep["net"]
    if DRIVER not in net["drivers"] or LOAD not in net["loads"]:
        raise TristateError(f"report_net of z lists drivers {sorted(net['drivers'])} and "
                            f"loads {sorted(net['loads'])}, not {DRIVER} and {LOAD}")
    return got, net


def run_sta(lib: Path, slews, log: Path | None = None) -> str:
    """sta/tristate_load.tcl's output on lib, kept in log; a failed run raises with its
    messages."""
    sta = shutil.which("sta")
    if sta is None:
        raise TristateError("sta (OpenSTA) is not on PATH")
    for path in (lib, STA_SCRIPT, VERILOG):
        if not path.is_file():
            raise TristateError(f"{path} is missing")
    env = dict(os.environ, LIB=str(lib), VERILOG=str(VERILOG), TOP="tristate_load",
               SLEWS_NS=" ".join(f"{s * 1e9:.9g}" for s in slews))
    if log is not None:
        log.unlink(missing_ok=True)
    r = external.run([sta, "-no_init", "-no_splash", "-exit", STA_SCRIPT], STA_TIMEOUT,
                     what=f"sta {STA_SCRIPT}", cwd=ROOT, env=env, log=log)
    if log is not None:
        log.write_text(r.stdout + r.stderr)
    if r.returncode != 0 or r.stderr.strip():
        tail = "\n  ".join((r.stderr.strip() or r.stdout.strip()).splitlines()[-8:])
        kept = f" (log {log})" if log is not None else ""
        raise TristateError(f"OpenSTA on {lib} exited {r.returncode}{kept}:\n  {tail}")
    return r.stdout


# ngspice
def cell_file(cells: Path, name: str) -> Path:
    """cells/NAME.spice, whose subcircuit has the ports this deck wires."""
    path = cells / f"{name}.spice"
    if not path.is_file():
        raise TristateError(f"cell netlist {path} missing (python -m sifta cells)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            if words[2:] != PORTS[name]:
                raise TristateError(f"{path}: ports {' '.join(words[2:])}, not "
                                    f"{' '.join(PORTS[name])}")
            return path
    raise TristateError(f"{path} holds no subcircuit {name}")


def off_grid(full: float) -> tuple[float, float]:
    """(max step, stop time) of sifta.point.tran_settings for an input ramp of `full`
    seconds, the step shortened until no breakpoint lies on the grid of half steps."""
    from ..point import LEAD, tran_settings
    step, stop = tran_settings(full, 0.0)
    # ngspice can stop with "timestep too small" at a breakpoint that lies on a multiple
    # of half the max step (the 0.1 ns ramp's end, 186.67 ps on 0.889 ps steps): shorten
    # the step by 1% until both corners of the ramp are a tenth of a step off that grid,
    # and stop a quarter step past a multiple
    for k in range(50):
        fine = step * (1 - 0.01 * k)
        if all(0.1 <= (2 * t / fine) % 1 <= 0.9 for t in (LEAD, LEAD + full)):
            return fine, (math.ceil(stop / fine) + 0.25) * fine
    raise TristateError(f"no max step up to {step:.4g} s keeps a {full:.4g} s ramp off the grid")


def spice_delay(session, th, case: Case) -> float:
    """Z's delay from the input's threshold to its own, one transient. Z starts at the
    rail opposite to its end, by .ic where TE is low."""
    from .. import measure
    from ..point import LEAD
    vdd = th.vdd
    full = th.full_ramp(case.slew, case.in_edge)
    step, stop = off_grid(full)
    v0, v1 = (0.0, vdd) if case.in_edge == "rise" else (vdd, 0.0)
    ramp = [(0, v0), (LEAD, v0), (LEAD + full, v1), (1, v1)]
    start = 0.0 if case.edge == "rise" else vdd
    session.set_params({"sifta_zic_z": start})
    if case.pin == "A":
        session.pwl("v_te", [(0, vdd), (1, vdd)])
        session.pwl("v_a", ramp)
    else:
        a = 0.0 if case.edge == "rise" else vdd
        session.pwl("v_a", [(0, a), (1, a)])
        session.pwl("v_te", ramp)
    inn = f"v(in_{case.pin.lower()})"
    w = session.tran(step, stop, [inn, "v(z)"])
    t = w["time"]
    measure.settled(t, w["v(z)"], start, LEAD, SETTLE_TOL * vdd, net="v(z)")
    measure.settled(t, w["v(z)"], vdd - start, t[-1], SETTLE_TOL * vdd, net="v(z)")
    return measure.delay(t, w[inn], w["v(z)"], th, case.in_edge, case.edge,
                         nets=(inn, "v(z)"))


def spice_delays(cfg, kit, header, work: Path, cells: Path, cases) -> dict:
    """{case: delay s} from one ngspice session of einvp_1 driving inv_1."""
    from ..measure import Thresholds
    from ..session import Session
    deck = DECK.format(cell=CELL, load_cell=LOAD_CELL, config=cfg.name,
                       models=kit.model_include(cfg.model_section, work),
                       cell_file=cell_file(cells, CELL), load_file=cell_file(cells, LOAD_CELL),
                       vdd=header.vdd, options=cfg.options or "", temp=cfg.temperature)
    (work / "tristate_load.sp").write_text(deck)
    th = Thresholds(header, header.vdd)
    session = Session(deck, f"tristate load {cfg.name}")
    try:
        return {c: spice_delay(session, th, c) for c in cases}
    finally:
        session.close()


# figure
def worst_ratio(pairs) -> float:
    """The largest |d_STA - d_SPICE| / max(5% |d_SPICE|, 2 ps) over (d_STA, d_SPICE)
    pairs; none or a NaN raises."""
    ratios = [ratio(spice, sta) for sta, spice in pairs]
    if not ratios:
        raise TristateError("no case to take the worst of")
    if any(r != r for r in ratios):
        raise TristateError(f"a ratio is NaN: {ratios}")
    return max(ratios)


def load_part(cfg, kit, header, args, work: Path) -> tuple[list, dict]:
    """(report lines, {"load_over_bound": worst}) of the load half of the bench."""
    lib = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}.lib"
    cases = load_cases()
    text = run_sta(lib, sorted({c.slew for c in cases}), work / "tristate_load.sta.log")
    sta, net = sta_delays(text, cases, header.vdd, cfg.temperature)
    spice = spice_delays(cfg, kit, header, work, Path(args.cells), cases)
    (driver_cell, c_z), (load_cell, c_in) = net["drivers"][DRIVER], net["loads"][LOAD]
    lines = [f"load at {cfg.name}: {CELL} driving {LOAD_CELL}, OpenSTA on {lib} against "
             f"ngspice ({cfg.model_section} models, {cfg.temperature:g} C, {header.vdd:g} V)",
             f"net z in OpenSTA (report_net): total {net['total']} pF; {LOAD} ({load_cell}) "
             f"{c_in} pF, {DRIVER} ({driver_cell}, three-state) {c_z} pF",
             "case: d_STA, d_SPICE (ps), OpenSTA's load (pF); ratio"]
    for c in cases:
        d_sta, load = sta[c]
        lines.append(f"  {c.label()}: {d_sta * 1e12:.3f}, {spice[c] * 1e12:.3f}, "
                     f"{load:.6f}; {ratio(spice[c], d_sta):.4f}")
    return lines, {"load_over_bound": worst_ratio((sta[c][0], spice[c]) for c in cases)}


# the disable half
# A's level in each disable table's state: Z driven low, Z driven high
DISABLE_A = {"cell_rise": 1, "cell_fall": 0}
STEP_FINER = 4                      # the table run's max step over the second's
NGSPICE_TIMEOUT = 60.0              # s, a run takes under 1 s
STUDY_HOLDS = (0.25, 0.5, 0.75)     # Z's hold in the study, a share of VDD
INNER = "x1_"                       # the cell's internal nets in the flat deck
# the libngspice session's settings (sifta.session): -n reads no .spiceinit, so a user's
# own cannot change the run, and -D gives the settings before the deck is read
NGSPICE_ARGS = ("-b", "-n", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck")
# One OpenMP thread a run. `-D num_threads=1` does not reach the BSIM4 code, which then
# asks for 2 threads over OMP_NUM_THREADS; two such runs on two CPUs spin in libgomp for
# minutes (CI at 9d021ad: 60 s time-out of a 0.35 s run). OMP_THREAD_LIMIT caps any request.
BATCH_ENV = {"OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}
MEASURES = ("i0", "t_te", "t_off", "t_last", "i_end")
LOG_BAD = ("error", "warning", "failed", "too small", "aborted", "not found", "singular",
           "cannot", "unknown")

DISABLE_DECK = """\
* tristate disable: {cell} written flat, {table} at {config}
.include {models}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
V_A in_a 0 {a}
V_TE in_te 0 pwl(0 {vdd} {lead} {vdd} {end} 0 1 0)
V_ZH z 0 {hold}
{devices}
.options {options}
.temp {temp}
.tran {step} {stop} 0 {step}
{measure}
.end
"""

MEASURE = """\
.control
run
meas tran i0 find i(v_zh) at={lead}
let i_ratio = i(v_zh) / i0
meas tran t_te when v(in_te)={te_level} fall=1
meas tran t_off when i_ratio={level} cross=1 td={lead}
meas tran t_last when i_ratio={level} fall=LAST td={lead}
meas tran i_end find i(v_zh) at={end}
.endc"""


def disable_tables(lib: Path, library: str) -> tuple[list, dict]:
    """(slews s, {table: [value s a slew]}) of einvp_1's three_state_disable group in a
    written library, each value from the table's first load (the tables are flat in
    load by construction)."""
    from ..kit import KitError, read_header
    from ..liberty import LibertyError, group_name, read_library
    try:
        parsed = read_library(lib)
        header = read_header(lib)
    except (LibertyError, KitError) as exc:
        raise TristateError(str(exc)) from None
    if group_name(parsed) != library:
        raise TristateError(f"{lib}: library {group_name(parsed)}, not {library}")
    cells = [c for c in parsed.get_groups("cell") if group_name(c) == CELL]
    if not cells:
        raise TristateError(f"{lib} holds no {CELL}")
    groups = [t for pin in cells[0].get_groups("pin") if group_name(pin) == "Z"
              for t in pin.get_groups("timing")
              if str(t["timing_type"]).strip('"') == "three_state_disable"]
    if len(groups) != 1:
        raise TristateError(f"{lib}: {CELL} has {len(groups)} three_state_disable groups, "
                            "not 1")
    out, slews = {}, None
    for kind in ("cell_rise", "cell_fall"):
        tables = groups[0].get_groups(kind)
        if len(tables) != 1:
            raise TristateError(f"{lib}: {CELL} disable group has no {kind} table")
        try:
            index = [float(v) * header.time_unit_s for v in tables[0].get_array("index_1").ravel()]
            values = tables[0].get_array("values") * header.time_unit_s
        except Exception as exc:
            raise TristateError(f"{lib}: {CELL} disable {kind}: unreadable: {exc}") from None
        if values.ndim != 2 or values.shape[0] != len(index):
            raise TristateError(f"{lib}: {CELL} disable {kind}: values do not fit index_1")
        if slews is not None and index != slews:
            raise TristateError(f"{lib}: {CELL} disable cell_rise and cell_fall have other "
                                "slews")
        slews = index
        out[kind] = [float(v) for v in values[:, 0]]
    return slews, out


def _num(x: float) -> str:
    return f"{float(x):.12g}"


def measure_lines(lead: float, te_level: float, level: float, stop: float) -> str:
    """The deck's control block: the run and ngspice's own measures of the disable."""
    # ngspice's last time point can fall short of the stop time by rounding (5e-26 s at
    # a 10 ps slew), and find at= past it fails: i_end is read 1 fs before the stop
    return MEASURE.format(lead=_num(lead), te_level=_num(te_level), level=_num(level),
                          end=_num(stop - 1e-15))


def flat_devices(path: Path, name: str, nets: dict) -> str:
    """The device lines of subcircuit `name` in path written at top level: each port on
    the net that nets gives it, each internal net under the prefix INNER."""
    ports, devices, inside = None, [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1:2] == [name]:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if head == ".ends":
            break
        # X call: nodes, model, key=value parameters
        k = next((j for j, w in enumerate(words) if "=" in w), len(words))
        if head[0] != "x" or k < 3:
            raise TristateError(f"{path}: line {line.strip()!r} of {name} cannot be written "
                                "flat")
        devices.append((words, k))
    else:
        raise TristateError(f"{path}: no subcircuit {name} ended by .ends")
    missing = [p for p in ports if p not in nets]
    if missing:
        raise TristateError(f"{path}: port(s) {', '.join(missing)} have no net in the deck")
    if not devices:
        raise TristateError(f"{path}: subcircuit {name} has no devices")
    upper = {p.upper(): nets[p] for p in ports}
    out = []
    for words, k in devices:
        nodes = [upper.get(w.upper(), INNER + w) for w in words[1:k - 1]]
        out.append(" ".join([words[0], *nodes, *words[k - 1:]]))
    return "\n".join(out)


def read_measures(text: str, where: str, names: tuple = MEASURES) -> dict:
    """{measure: value} of the names (default MEASURES) in an ngspice log. An error or
    warning line, or a measure failed, missing, given twice or unreadable, raises."""
    bad = [ln.strip() for ln in text.splitlines() if any(b in ln.lower() for b in LOG_BAD)]
    if bad:
        raise TristateError(f"{where}:\n  " + "\n  ".join(bad[:8]))
    got = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        # a trig/targ measure prints both times after its value
        m = re.fullmatch(rf"\s*(\w+)\s+=\s+({NUM})(?:\s+targ=\s*{NUM}\s+trig=\s*{NUM})?\s*", line)
        if not m:
            raise TristateError(f"{where}: measure line cannot be read: {line!r}")
        if m.group(1) in got:
            raise TristateError(f"{where}: measure {m.group(1)} given twice")
        got[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in got]
    if missing:
        raise TristateError(f"{where}: no result of measure {', '.join(missing)}")
    return got


def run_batch(deck: Path, timeout: float | None = None, names: tuple = MEASURES) -> dict:
    """{measure: value} of the ngspice program in batch on deck, read from its log
    (deck.log beside it). A run that fails or outlasts its time-out raises."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise TristateError("ngspice is not on PATH")
    log = deck.with_suffix(".log")
    log.unlink(missing_ok=True)
    what = f"ngspice -b {deck}"
    r = external.run([ngspice, *NGSPICE_ARGS, "-o", log, deck],
                     NGSPICE_TIMEOUT if timeout is None else timeout, what=what, log=log,
                     env={**os.environ, **BATCH_ENV}, cwd=deck.parent)
    if r.returncode != 0 or r.stderr.strip() or not log.is_file():
        text = r.stderr.strip() or (log.read_text(errors="replace") if log.is_file() else "")
        tail = "\n  ".join(text.strip().splitlines()[-8:])
        raise TristateError(f"{what} exited {r.returncode} (log {log}):\n  {tail}")
    return read_measures(log.read_text(errors="replace"), f"{what} (log {log})", names)


def disable_slews(slews) -> list:
    """The slews of the disable compare: the table's first, the one nearest the geometric
    middle of its range (122.5 ps) and its last."""
    from ..characterize import cap_slew
    out = [slews[0], cap_slew(slews), slews[-1]]
    if len(set(out)) != 3:
        raise TristateError(f"disable index_1 of {len(slews)} slew(s): not three to compare")
    return out


def second_delay(cfg, kit, header, folder: Path, cells: Path, table: str,
                 slew: float) -> dict:
    """{delay, last, i0, step, deck} of one disable table's entry at a slew, simulated a
    second way: the ngspice program in batch on a flat deck, timed by ngspice's own
    measures at the first and the last 10% crossing."""
    from ..measure import Thresholds
    from ..point import DISABLE_LEVEL, LEAD, MIN_DRIVE, tran_settings
    vdd = header.vdd
    th = Thresholds(header, vdd)
    full = th.full_ramp(slew, "fall")
    step, stop = tran_settings(full, 0.0)
    step /= STEP_FINER
    nets = {"A": "in_a", "TE": "in_te", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
            "VPWR": "vpwr", "Z": "z"}
    a = DISABLE_A[table]
    deck = folder / f"second_{table}_{slew * 1e12:.4g}ps.sp"
    deck.write_text(DISABLE_DECK.format(
        cell=CELL, table=table, config=cfg.name,
        models=kit.model_include(cfg.model_section, folder.parent), vdd=_num(vdd),
        a=_num(a * vdd), lead=_num(LEAD), end=_num(LEAD + full), hold=_num(0.5 * vdd),
        devices=flat_devices(cell_file(cells, CELL), CELL, nets),
        options=cfg.options or "", temp=cfg.temperature, step=_num(step), stop=_num(stop),
        measure=measure_lines(LEAD, th.input_level("fall"), DISABLE_LEVEL, stop)))
    m = run_batch(deck)
    where = f"ngspice -b {deck}"
    i0 = m["i0"]
    # ngspice's source current flows from + through the source: a Z that the cell pulls
    # low takes a negative current from its hold source
    sign = -1.0 if a else 1.0
    if not sign * i0 >= MIN_DRIVE:
        raise TristateError(f"{where}: i(v_zh) {i0:.4g} A before the edge, not "
                            f"{'below -' if a else 'above '}{MIN_DRIVE:.3g} A for Z driven "
                            f"{'low' if a else 'high'}")
    if abs(m["i_end"] / i0) > DISABLE_LEVEL:
        raise TristateError(f"{where}: i(v_zh) still {m['i_end'] / i0:.4g} of its value "
                            f"before the edge at the stop time {stop:.4g} s")
    if m["t_last"] < m["t_off"]:
        raise TristateError(f"{where}: last 10% crossing {m['t_last']:.4g} s before the "
                            f"first {m['t_off']:.4g} s")
    return {"delay": m["t_off"] - m["t_te"], "last": m["t_last"] - m["t_te"], "i0": i0,
            "step": step, "deck": deck}


def disable_study(cfg, kit, work: Path, slew: float) -> dict:
    """{(table, hold, route): delay s}: Z held at STUDY_HOLDS of VDD, the delay timed on
    the Z source's current and on the supply pin's, by the table's own runs."""
    from dataclasses import replace

    from ..cells import load_cells
    from ..runner import Runner, key_points
    from ..functions import cell_arcs
    info = load_cells()[CELL]
    arc = [a for a in cell_arcs(info) if a.timing_type == "three_state_disable"][0]
    cases = {}
    for key in ("rise", "fall"):
        table = "cell_rise" if arc.out_edge(key) == "rise" else "cell_fall"
        for _, p in key_points(arc, slew, 0.0, key):
            for hold in STUDY_HOLDS:
                for route in ("source", "supply"):
                    if (table, hold, route) in cases:
                        raise TristateError(f"{CELL} disable {table}: more than one state")
                    cases[(table, hold, route)] = replace(p, hold=hold, route=route)
    runner = Runner(cfg, 1, kit, work, run_root=work / "disable")
    res = runner.run({CELL: (info, list(cases.values()))},
                     stage=f"tristate disable study {cfg.name}")
    out = {}
    for (table, hold, route), p in cases.items():
        r = res[(CELL, p)]
        if "error" in r:
            raise TristateError(f"{CELL} disable study {table} hold {hold:g} {route}: "
                                f"{r['error']}")
        out[(table, hold, route)] = r["delay"]
    return out


def disable_part(cfg, kit, header, args, work: Path) -> tuple[list, dict]:
    """(report lines, {"disable_over_bound": worst}) of the disable half: the library's
    disable tables at three slews against their second simulation, then the study."""
    lib = Path(args.library) if args.library else ROOT / "build" / "lib" / f"{cfg.library}.lib"
    slews, tables = disable_tables(lib, cfg.library)
    compared = disable_slews(slews)
    folder = work / "disable"
    folder.mkdir(parents=True, exist_ok=True)
    second = {(t, s): second_delay(cfg, kit, header, folder, Path(args.cells), t, s)
              for s in compared for t in DISABLE_A}
    steps = ", ".join(f"{second[('cell_rise', s)]['step'] * 1e12:.4g}" for s in compared)
    lines = [f"disable at {cfg.name}: {lib.name} {CELL} three_state_disable at slews "
             f"{', '.join(f'{s * 1e12:.4g}' for s in compared)} ps against the second "
             f"simulation (ngspice -b on a flat deck, Z held at {0.5 * header.vdd:g} V, max "
             f"steps {steps} ps, ngspice's meas)",
             "table (state), slew, 10% crossing: library or first crossing, second "
             "simulation (ps), i0 (uA); ratio at the first crossing's bound"]

    # the table and the last 10% crossing, each against the first crossing on its bound.
    # A negative delay (ss, slow TE) is compared as it comes, because both routes time the
    # same definition; the bound max(5% |d|, 2 ps) holds a delay near zero to 2 ps.
    pairs, misses = [], []
    for s in compared:
        k = slews.index(s)
        for t, a in DISABLE_A.items():
            r = second[(t, s)]
            d_table, d, last, i0 = tables[t][k], r["delay"], r["last"], r["i0"]
            pairs += [(d_table, d), (last, d)]
            head = (f"  {t} (A {'high' if a else 'low'}, Z driven {'low' if a else 'high'}), "
                    f"{s * 1e12:.4g} ps")
            lines.append(f"{head}, first: {d_table * 1e12:.3f}, {d * 1e12:.3f}, "
                         f"{i0 * 1e6:.2f}; {ratio(d, d_table):.4f}")
            lines.append(f"{head}, last: {d * 1e12:.3f}, {last * 1e12:.3f}, "
                         f"{i0 * 1e6:.2f}; {ratio(d, last):.4f}")
            if ratio(d, last) > 1.0:
                misses.append(f"  miss of the definition: {t} at {s * 1e12:.4g} ps, the "
                              f"current crosses 10% first at {d * 1e12:.3f} ps and last at "
                              f"{last * 1e12:.3f} ps")
    lines += misses

    # study
    study = disable_study(cfg, kit, work, compared[1])
    holds = ", ".join(f"{h:g}" for h in STUDY_HOLDS)
    lines.append(f"study at {compared[1] * 1e12:.4g} ps, no bound: Z held at {holds} VDD, "
                 "timed on the Z source's current and on the supply pin's (VGND for Z "
                 "driven low, VPWR for high), libngspice runs (ps)")
    for t in DISABLE_A:
        for hold in STUDY_HOLDS:
            src, sup = study[(t, hold, "source")], study[(t, hold, "supply")]
            lines.append(f"  study {t}, hold {hold:g} VDD: Z source {src * 1e12:.3f}, supply "
                         f"{sup * 1e12:.3f}, Z source minus supply {(src - sup) * 1e12:.3f}")
    return lines, {"disable_over_bound": worst_ratio(pairs)}


# the bench's halves: (report lines, figures) each
PARTS = {"load": load_part, "disable": disable_part}


def main(argv=None, out=sys.stdout) -> int:
    ap = argparse.ArgumentParser(prog="python -m sifta.checks.tristate")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    ap.add_argument("--library", default=None, help="default build/lib/LIBRARY.lib")
    ap.add_argument("--cells", default=str(ROOT / "cells"), help="folder of CELL.spice of "
                    "the load half, default cells")
    ap.add_argument("--only", choices=sorted(PARTS), help="run one half of the bench")
    ap.add_argument("--strict", action="store_true", help="exit 1 on a miss")
    args = ap.parse_args(argv)
    lines, figures = [], {}
    try:
        cfg, kit, header = signoff_corner(args.corner)
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "run" / "tristate"
                    / cfg.name)
        work.mkdir(parents=True, exist_ok=True)
        for name, part in PARTS.items():
            if args.only not in (None, name):
                continue
            more, figs = part(cfg, kit, header, args, work)
            lines += more
            figures.update(figs)
    except (OSError, ValueError, KeyError, RuntimeError) as exc:
        # RuntimeError holds the bench's, the kit's, ngspice's and the measurement's errors
        print(f"tristate: cannot run: {exc}", file=sys.stderr)
        return 2
    p = lambda *a: print(*a, file=out)   # noqa: E731
    for line in lines:
        p(line)
    for name, value in figures.items():
        p(f"{name} = {value:.4f}")
    misses = [name for name, value in figures.items() if value > 1.0]
    for name in misses:
        p(f"tristate: miss: {name} {figures[name]:.4f} is above 1")
    return 1 if (misses and args.strict) else 0


if __name__ == "__main__":
    sys.exit(main())

"""Cell netlists: our own CMOS topology templates, sized from the kit netlist by graph
match."""
from __future__ import annotations

import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx
from networkx.algorithms import isomorphism as iso

from sifta.kit import Kit, KitError, atomic_write

ROOT = Path(__file__).resolve().parents[1]
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}
HD = "sky130_fd_sc_hd__"


class CellError(ValueError):
    """A cell without a template, a template that does not match the kit, or a bad
    cells.toml entry."""


@dataclass(frozen=True)
class TDevice:
    name: str    # our own name, starts with X (the kit's devices are subcircuits)
    type: str    # "nfet" or "pfet"
    d: str
    g: str
    s: str
    b: str
    stack: str   # which stack or stage the device belongs to

    @property
    def model(self) -> str:
        return MODELS[self.type]


@dataclass(frozen=True)
class Template:
    cell: str
    ports: tuple          # kit port names, kit order
    devices: tuple        # TDevice, in output order
    note: str             # one line on the structure


@dataclass(frozen=True)
class Sized:
    device: TDevice
    w: float  # um
    l: float  # um
    kit_name: str


def _t(cell, ports, note, *rows):
    return Template(cell=HD + cell, ports=tuple(ports.split()), note=note,
                    devices=tuple(TDevice(*row) for row in rows))


_P1 = "A VGND VNB VPB VPWR"

TEMPLATES: dict[str, Template] = {t.cell: t for t in (
    _t("inv_1", _P1 + " Y", "static CMOS inverter",
       ("Xn", "nfet", "Y", "A", "VGND", "VNB", "pull-down A"),
       ("Xp", "pfet", "Y", "A", "VPWR", "VPB", "pull-up A")),

    _t("buf_4", _P1 + " X", "two inverters: input stage to x_b, output stage of four fingers",
       ("Xn0", "nfet", "x_b", "A", "VGND", "VNB", "input stage pull-down"),
       ("Xp0", "pfet", "x_b", "A", "VPWR", "VPB", "input stage pull-up"),
       *[(f"Xn{k}", "nfet", "X", "x_b", "VGND", "VNB",
          f"output stage pull-down, finger {k} of 4") for k in range(1, 5)],
       *[(f"Xp{k}", "pfet", "X", "x_b", "VPWR", "VPB",
          f"output stage pull-up, finger {k} of 4") for k in range(1, 5)]),

    _t("a22oi_1", "A1 A2 B1 B2 VGND VNB VPB VPWR Y",
       "AOI22: two series nfet stacks in parallel; pfet pairs A1||A2 and B1||B2 in series",
       ("Xna1", "nfet", "Y", "A1", "n_pd_a", "VNB", "pull-down stack A1-A2, A1 at output"),
       ("Xna2", "nfet", "n_pd_a", "A2", "VGND", "VNB", "pull-down stack A1-A2, A2 at VGND"),
       ("Xnb1", "nfet", "Y", "B1", "n_pd_b", "VNB", "pull-down stack B1-B2, B1 at output"),
       ("Xnb2", "nfet", "n_pd_b", "B2", "VGND", "VNB", "pull-down stack B1-B2, B2 at VGND"),
       ("Xpa1", "pfet", "n_pu", "A1", "VPWR", "VPB", "pull-up A1||A2 from VPWR"),
       ("Xpa2", "pfet", "n_pu", "A2", "VPWR", "VPB", "pull-up A1||A2 from VPWR"),
       ("Xpb1", "pfet", "Y", "B1", "n_pu", "VPB", "pull-up B1||B2 to output"),
       ("Xpb2", "pfet", "Y", "B2", "n_pu", "VPB", "pull-up B1||B2 to output")),

    _t("mux2i_1", "A0 A1 S VGND VNB VPB VPWR Y",
       "inverting 2:1 mux: select inverter to s_b, two gated inverter paths onto Y",
       ("Xns", "nfet", "s_b", "S", "VGND", "VNB", "select inverter pull-down"),
       ("Xps", "pfet", "s_b", "S", "VPWR", "VPB", "select inverter pull-up"),
       ("Xpa0", "pfet", "Y", "A0", "n_pu_0", "VPB", "pull-up stack A0-S, A0 at output"),
       ("Xpsel0", "pfet", "n_pu_0", "S", "VPWR", "VPB", "pull-up stack A0-S, S at VPWR"),
       ("Xna0", "nfet", "Y", "A0", "n_pd_0", "VNB", "pull-down stack A0-s_b, A0 at output"),
       ("Xnsel0", "nfet", "n_pd_0", "s_b", "VGND", "VNB",
        "pull-down stack A0-s_b, s_b at VGND"),
       ("Xpa1", "pfet", "Y", "A1", "n_pu_1", "VPB", "pull-up stack A1-s_b, A1 at output"),
       ("Xpsel1", "pfet", "n_pu_1", "s_b", "VPWR", "VPB",
        "pull-up stack A1-s_b, s_b at VPWR"),
       ("Xna1", "nfet", "Y", "A1", "n_pd_1", "VNB", "pull-down stack A1-S, A1 at output"),
       ("Xnsel1", "nfet", "n_pd_1", "S", "VGND", "VNB", "pull-down stack A1-S, S at VGND")),

    _t("xor2_1", "A B VGND VNB VPB VPWR X",
       "NOR2 to x_nor, then X = !(x_nor | A&B) (AOI21)",
       ("Xn1a", "nfet", "x_nor", "A", "VGND", "VNB", "NOR stage pull-down A||B"),
       ("Xn1b", "nfet", "x_nor", "B", "VGND", "VNB", "NOR stage pull-down A||B"),
       ("Xp1a", "pfet", "n_pu1", "A", "VPWR", "VPB", "NOR stage pull-up stack A-B, A at VPWR"),
       ("Xp1b", "pfet", "x_nor", "B", "n_pu1", "VPB",
        "NOR stage pull-up stack A-B, B at x_nor"),
       ("Xn2x", "nfet", "X", "x_nor", "VGND", "VNB", "output stage pull-down x_nor"),
       ("Xn2b", "nfet", "X", "B", "n_pd2", "VNB",
        "output stage pull-down stack B-A, B at output"),
       ("Xn2a", "nfet", "n_pd2", "A", "VGND", "VNB",
        "output stage pull-down stack B-A, A at VGND"),
       ("Xp2a", "pfet", "n_pu2", "A", "VPWR", "VPB", "output stage pull-up A||B from VPWR"),
       ("Xp2b", "pfet", "n_pu2", "B", "VPWR", "VPB", "output stage pull-up A||B from VPWR"),
       ("Xp2x", "pfet", "X", "x_nor", "n_pu2", "VPB", "output stage pull-up x_nor to output")),

    _t("maj3_1", "A B C VGND VNB VPB VPWR X",
       "inverting majority to x_m (three series pairs each side), then output inverter",
       ("Xn1a", "nfet", "n_pd_ab", "A", "VGND", "VNB", "pull-down stack A-B, A at VGND"),
       ("Xn1b", "nfet", "x_m", "B", "n_pd_ab", "VNB", "pull-down stack A-B, B at x_m"),
       ("Xn2c", "nfet", "n_pd_cb", "C", "VGND", "VNB", "pull-down stack C-B, C at VGND"),
       ("Xn2b", "nfet", "x_m", "B", "n_pd_cb", "VNB", "pull-down stack C-B, B at x_m"),
       ("Xn3a", "nfet", "n_pd_ac", "A", "VGND", "VNB", "pull-down stack A-C, A at VGND"),
       ("Xn3c", "nfet", "x_m", "C", "n_pd_ac", "VNB", "pull-down stack A-C, C at x_m"),
       ("Xp1a", "pfet", "n_pu_ab", "A", "VPWR", "VPB", "pull-up stack A-B, A at VPWR"),
       ("Xp1b", "pfet", "x_m", "B", "n_pu_ab", "VPB", "pull-up stack A-B, B at x_m"),
       ("Xp2c", "pfet", "n_pu_cb", "C", "VPWR", "VPB", "pull-up stack C-B, C at VPWR"),
       ("Xp2b", "pfet", "x_m", "B", "n_pu_cb", "VPB", "pull-up stack C-B, B at x_m"),
       ("Xp3a", "pfet", "n_pu_ac", "A", "VPWR", "VPB", "pull-up stack A-C, A at VPWR"),
       ("Xp3c", "pfet", "x_m", "C", "n_pu_ac", "VPB", "pull-up stack A-C, C at x_m"),
       ("Xno", "nfet", "X", "x_m", "VGND", "VNB", "output inverter pull-down"),
       ("Xpo", "pfet", "X", "x_m", "VPWR", "VPB", "output inverter pull-up")),

    _t("einvp_1", "A TE VGND VNB VPB VPWR Z",
       "tri-state inverter: enable inverter to te_b, clocked-inverter output stack",
       ("Xnt", "nfet", "te_b", "TE", "VGND", "VNB", "enable inverter pull-down"),
       ("Xpt", "pfet", "te_b", "TE", "VPWR", "VPB", "enable inverter pull-up"),
       ("Xpe", "pfet", "n_pu", "te_b", "VPWR", "VPB", "pull-up stack te_b-A, te_b at VPWR"),
       ("Xpa", "pfet", "Z", "A", "n_pu", "VPB", "pull-up stack te_b-A, A at output"),
       ("Xne", "nfet", "n_pd", "TE", "VGND", "VNB", "pull-down stack TE-A, TE at VGND"),
       ("Xna", "nfet", "Z", "A", "n_pd", "VNB", "pull-down stack TE-A, A at output")),

    _t("nand2_1", "A B VGND VNB VPB VPWR Y", "NAND2: series nfet stack, parallel pfets",
       ("Xna", "nfet", "Y", "A", "n_pd", "VNB", "pull-down stack A-B, A at output"),
       ("Xnb", "nfet", "n_pd", "B", "VGND", "VNB", "pull-down stack A-B, B at VGND"),
       ("Xpa", "pfet", "Y", "A", "VPWR", "VPB", "pull-up A||B"),
       ("Xpb", "pfet", "Y", "B", "VPWR", "VPB", "pull-up A||B")),
)}


# graph match
def _graph(devices, ports, model_of) -> nx.Graph:
    """Bipartite device/net graph; devices are (name, d, g, s, b, model)."""
    ports = set(ports)
    g = nx.Graph()
    for dev in devices:
        name, d, gate, s, b = dev[:5]
        g.add_node(("dev", name), label=("dev", model_of(dev)))
        roles: dict[str, list] = {}
        for net, role in ((d, "sd"), (gate, "g"), (s, "sd"), (b, "b")):
            roles.setdefault(net, []).append(role)
        for net, rs in roles.items():
            if ("net", net) not in g:
                g.add_node(("net", net), label=("net", net if net in ports else "internal"))
            g.add_edge(("dev", name), ("net", net), role=tuple(sorted(rs)))
    for p in ports:  # an unconnected port still takes part (and then cannot match)
        if ("net", p) not in g:
            g.add_node(("net", p), label=("net", p))
    return g


def _check_template(t: Template) -> None:
    names = [d.name for d in t.devices]
    if len(set(names)) != len(names):
        raise CellError(f"{t.cell}: template has duplicate device names")
    for d in t.devices:
        if not d.name.startswith("X"):
            raise CellError(f"{t.cell}: template device {d.name} does not start with X")
        if d.type not in MODELS:
            raise CellError(f"{t.cell}: template device {d.name} has type {d.type!r}")


def match(template: Template, kit: Kit) -> list[Sized]:
    """Match a template against the kit subcircuit; W and L copied per device."""
    _check_template(template)
    cell = template.cell
    sub = kit.subckt(cell)
    if list(template.ports) != list(sub.ports):
        raise CellError(f"{cell}: template ports {' '.join(template.ports)} differ from "
                        f"the kit's {' '.join(sub.ports)}")
    by_name = {d.name: d for d in template.devices}
    ours = _graph([(d.name, d.d, d.g, d.s, d.b) for d in template.devices], template.ports,
                  lambda dev: by_name[dev[0]].model)
    kit_dev = {d.name: d for d in sub.devices}
    theirs = _graph([(d.name, d.d, d.g, d.s, d.b) for d in sub.devices], sub.ports,
                    lambda dev: kit_dev[dev[0]].model)
    gm = iso.GraphMatcher(ours, theirs,
                          node_match=iso.categorical_node_match("label", None),
                          edge_match=iso.categorical_edge_match("role", None))
    if not gm.is_isomorphic():
        raise CellError(f"{cell}: template does not match the kit netlist {kit.spice} "
                        f"({len(template.devices)} template devices, "
                        f"{len(sub.devices)} kit devices)")
    mapping = gm.mapping
    picked = {d.name: kit_dev[mapping[("dev", d.name)][1]] for d in template.devices}
    # give each parallel group its kit sizes in sorted order, because parallel devices can
    # match in any order.
    groups: dict[tuple, list] = {}
    for d in template.devices:
        groups.setdefault((d.type, d.g, d.b, tuple(sorted((d.d, d.s)))), []).append(d)
    sized = {}
    for members in groups.values():
        kits = sorted((picked[d.name] for d in members), key=lambda k: (k.w, k.l, k.name))
        for d, k in zip(members, kits):
            sized[d.name] = Sized(device=d, w=k.w, l=k.l, kit_name=k.name)
    return [sized[d.name] for d in template.devices]


# writer
def _num(x: float) -> str:
    text = f"{x:g}"
    return text if float(text) == x else repr(float(x))


def _display_path(path: Path, kit: Kit) -> str:
    pdk_root = kit.root.parent
    try:
        return "$PDK_ROOT/" + Path(path).relative_to(pdk_root).as_posix()
    except ValueError:
        return str(path)


def render(template: Template, sized: list[Sized], kit: Kit) -> str:
    lines = [f"* generated by python -m sifta cells from {_display_path(kit.spice, kit)}"
             " -- do not edit",
             f"* {template.cell}: {template.note}",
             "* topology and names from the SIFTA template; W and L (um, under the models'"
             " .option scale=1.0u) from the matched kit devices",
             f".subckt {template.cell} {' '.join(template.ports)}"]
    for s in sized:
        d = s.device
        lines.append(f"* {d.stack}")
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={_num(s.w)} l={_num(s.l)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def device_subckt(model: str, w: float, l: float) -> str:
    """The name of the form's subcircuit of one device model, width and length."""
    return f"{model}__w{_num(w).replace('.', 'p')}_l{_num(l).replace('.', 'p')}"


def render_form(sized: dict, kit: Kit) -> str:
    """Every cell in the form that OpenSTA's write_path_spice reads: each device of a cell
    is an instance of a subcircuit of its model, width and length, with no parameters,
    and those subcircuits come first (SIFTA method, "A deck that OpenSTA writes")."""
    devices = sorted({(s.device.model, s.w, s.l) for ss in sized.values() for s in ss})
    lines = [f"* generated by python -m sifta cells from {_display_path(kit.spice, kit)}"
             " -- do not edit",
             "* the cells of cells/ for OpenSTA's write_path_spice: device subcircuits first,"
             " then each cell with its devices as their instances"]
    for model, w, l in devices:
        lines += [f".subckt {device_subckt(model, w, l)} d g s b",
                  f"X0 d g s b {model} w={_num(w)} l={_num(l)}", ".ends"]
    for cell, ss in sized.items():
        t = TEMPLATES[cell]
        lines.append(f".subckt {cell} {' '.join(t.ports)}")
        for s in ss:
            d = s.device
            lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.b} {device_subckt(d.model, s.w, s.l)}")
        # write_path_spice takes the last word of the line after an X line as a
        # subcircuit to copy, so the line before .ends names one
        last = ss[-1]
        lines.append(f"* last device {device_subckt(last.device.model, last.w, last.l)}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def generate(cell: str, kit: Kit) -> str:
    if cell not in TEMPLATES:
        raise CellError(f"{cell}: no topology template")
    t = TEMPLATES[cell]
    return render(t, match(t, kit), kit)


# cells.toml
@dataclass
class CellInfo:
    name: str
    ports: list            # kit order
    inputs: list
    outputs: list
    function: dict         # output pin -> Liberty function string
    supplies: dict         # supply pin -> "vdd" / "gnd"
    three_state: dict = field(default_factory=dict)


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def _ports_of(cell: str, folder: Path, kit: Kit | None) -> list:
    """Ports in kit order: from the kit when one is given, else from the generated
    cells/CELL.spice (or the default kit when that file is not there yet)."""
    spice = folder / f"{cell}.spice"
    if kit is None and spice.is_file():
        for line in spice.read_text().splitlines():
            words = line.split()
            if words[:2] == [".subckt", cell]:
                return words[2:]
        raise CellError(f"{spice}: no .subckt {cell} line")
    return list((kit or Kit()).subckt(cell).ports)


def _default_toml() -> Path:
    return ROOT / "cells" / "cells.toml"


def load_cells(path: Path | str | None = None, kit: Kit | None = None) -> dict[str, CellInfo]:
    """Read cells.toml (default: the repository's cells/cells.toml). Ports come from the
    given kit, else from the generated netlist next to cells.toml."""
    path = Path(path) if path else _default_toml()
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CellError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as exc:
        raise CellError(f"{path}: {exc}") from None
    out = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise CellError(f"{path}: {name} is not a table")
        missing = [k for k in ("inputs", "outputs", "function", "supplies") if k not in entry]
        if missing:
            raise CellError(f"{path}: {name} lacks {', '.join(missing)}")
        if name not in TEMPLATES:
            raise CellError(f"{path}: {name}: no topology template")
        info = CellInfo(name=name, ports=_ports_of(name, path.parent, kit),
                        inputs=list(entry["inputs"]), outputs=list(entry["outputs"]),
                        function=dict(entry["function"]), supplies=dict(entry["supplies"]),
                        three_state=dict(entry.get("three_state", {})))
        _check_info(info, path)
        out[name] = info
    return out


def _check_info(info: CellInfo, path: Path) -> None:
    where = f"{path}: {info.name}"
    pins = info.inputs + info.outputs + list(info.supplies)
    if sorted(pins) != sorted(info.ports):
        raise CellError(f"{where}: inputs, outputs and supplies {' '.join(sorted(pins))} "
                        f"are not the ports {' '.join(info.ports)}")
    if set(info.function) != set(info.outputs):
        raise CellError(f"{where}: function keys {sorted(info.function)} are not the "
                        f"outputs {info.outputs}")
    for out, text in {**info.function, **info.three_state}.items():
        unknown = sorted(set(_NAME.findall(text)) - set(info.inputs))
        if unknown:
            raise CellError(f"{where}: function of {out} names {', '.join(unknown)}, "
                            "not an input")
    bad = {k: v for k, v in info.supplies.items() if v not in ("vdd", "gnd")}
    if bad:
        raise CellError(f"{where}: supplies {bad} are neither vdd nor gnd")


def cell_info(name: str, path: Path | str | None = None) -> CellInfo:
    cells = load_cells(path)
    if name not in cells:
        raise CellError(f"cell {name!r} is not in {Path(path) if path else _default_toml()}")
    return cells[name]


# regenerate and check
def main_cells(check: bool, root: Path = ROOT, kit: Kit | None = None) -> int:
    """Regenerate cells/CELL.spice for every cell in cells/cells.toml and
    sta/subckts.spice, the cells in write_path_spice's form, or with check write nothing
    and name each file that differs. Returns 0, 1 (a file differs) or 2."""
    folder = Path(root) / "cells"
    try:
        kit = kit or Kit()
        cells = load_cells(folder / "cells.toml", kit=kit)
        sized = {name: match(TEMPLATES[name], kit) for name in cells}
        texts = {folder / f"{name}.spice": render(TEMPLATES[name], sized[name], kit)
                 for name in cells}
        texts[Path(root) / "sta" / "subckts.spice"] = render_form(sized, kit)
    except (CellError, KitError) as exc:
        print(f"sifta cells: error: {exc}", file=sys.stderr)
        return 2
    if not check:
        for path, text in texts.items():
            atomic_write(path, text)
        return 0
    status = 0
    for path, text in texts.items():
        if not path.is_file():
            print(f"{path}: missing")
            status = 1
        elif path.read_text() != text:
            print(f"{path}: differs from the generated netlist")
            status = 1
    return status

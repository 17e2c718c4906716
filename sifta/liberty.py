"""Liberty writer (NLDM and LVF) on liberty-parser's data model, and a reader."""
from __future__ import annotations

import json
from pathlib import Path

from liberty.types import Attribute, EscapedString, Group

from .functions import FunctionError, group_key
from .kit import Header, _plain, atomic_write
from .lvf import LVF_TABLES, arc_key

DIGITS = 7
HEADER_ATTRS = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "leakage_power_unit", "pulling_resistance_unit", "default_max_transition",
                "default_operating_conditions",
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature")
PG_PINS = {"VGND": ("primary_ground", "VNB"), "VNB": ("pwell", None),
           "VPB": ("nwell", None), "VPWR": ("primary_power", "VPB")}


class LibertyError(RuntimeError):
    pass


class Num(float):
    """A float printed with DIGITS significant digits."""

    def __str__(self):
        return fmt(self)


def fmt(x: float) -> str:
    return f"{float(x):.{DIGITS}g}"


def _q(text: str) -> EscapedString:
    return EscapedString(text)


def _row(values) -> EscapedString:
    return EscapedString(", ".join(fmt(v) for v in values))


def _attr_value(header: Header, name: str):
    value = header.attrs[name]
    if name in header.quoted:
        return _q(str(value))
    if isinstance(value, float):
        return Num(value)
    return value


def header_group(header: Header, name: str, comment_lines=()) -> Group:
    lib = Group("library", [name])
    attrs = [Attribute("technology", ["cmos"])]
    for a in HEADER_ATTRS:
        if a not in header.attrs:
            raise LibertyError(f"kit header lacks {a}")
        attrs.append(Attribute(a, _attr_value(header, a)))
    scale, unit = header.capacitive_load_unit
    attrs.append(Attribute("capacitive_load_unit", [Num(scale), unit]))
    for vname, volts in header.voltage_map.items():
        attrs.append(Attribute("voltage_map", [vname, Num(volts)]))
    lib.attributes = attrs
    for ocname, oc in header.operating_conditions.items():
        g = Group("operating_conditions", [_q(ocname)])
        for k in ("voltage", "process", "temperature"):
            g.attributes.append(Attribute(k, Num(oc[k])))
        if "tree_type" in oc:
            g.attributes.append(Attribute("tree_type", _q(oc["tree_type"])))
        lib.groups.append(g)
    return lib


def _template_name(n1: int, n2: int, kind: str = "delay") -> str:
    return f"sifta_{kind}_{n1}x{n2}"


class Commented(Group):
    """A group whose first line inside is a /* comment */."""

    def __init__(self, *args, comment: str = "", **kw):
        super().__init__(*args, **kw)
        self.comment = comment

    def _format(self, indent: str = " " * 2) -> list:
        lines = super()._format(indent)
        text = self.comment.replace("*/", "* /")
        return lines[:1] + [f"{indent}/* {text} */"] + lines[1:]


def _table(kind: str, index_1, index_2, values, template: str = "delay") -> Group:
    g = Group(kind, [_template_name(len(index_1), len(index_2), template)])
    g.attributes = [Attribute("index_1", [_row(index_1)]),
                    Attribute("index_2", [_row(index_2)]),
                    Attribute("values", [_row(r) for r in values])]
    return g


# a disable leaves the output at high impedance: no transition, written as the kit does
SCALAR_ZERO = ("rise_transition", "fall_transition")


def _scalar(kind: str, value: float) -> Group:
    g = Group(kind, ["scalar"])
    g.attributes = [Attribute("values", [EscapedString(fmt(value))])]
    return g


def _sigma_table(kind: str, index_1, index_2, values) -> Group:
    """An LVF table: sigma_type early_and_late on the sigma template."""
    g = _table(kind, index_1, index_2, values, "sigma")
    g.attributes.insert(0, Attribute("sigma_type", _q("early_and_late")))
    return g


def cell_group(data: dict, area: float, info, lvf: dict | None = None) -> Group:
    cell = Group("cell", [_q(data["cell"])])
    cell.attributes = [Attribute("area", Num(area))]
    for pg in ("VGND", "VNB", "VPB", "VPWR"):
        if pg not in info.supplies:
            continue
        kind, bias = PG_PINS[pg]
        g = Group("pg_pin", [_q(pg)])
        g.attributes = [Attribute("pg_type", _q(kind)), Attribute("voltage_name", _q(pg))]
        if bias:
            g.attributes.append(Attribute("related_bias_pin", _q(bias)))
        cell.groups.append(g)
    max_slew = {}
    max_load = {}
    for arc in data["arcs"]:
        max_slew[arc["related_pin"]] = max(max_slew.get(arc["related_pin"], 0), max(arc["index_1"]))
        max_load[arc["pin"]] = max(max_load.get(arc["pin"], 0), max(arc["index_2"]))
    for pin in info.inputs:
        caps = data["pins"][pin]
        g = Group("pin", [_q(pin)])
        g.attributes = [Attribute("direction", "input"),
                        Attribute("capacitance", Num(caps["capacitance"])),
                        Attribute("rise_capacitance", Num(caps["rise_capacitance"])),
                        Attribute("fall_capacitance", Num(caps["fall_capacitance"])),
                        Attribute("max_transition", Num(max_slew[pin])),
                        Attribute("related_power_pin", _q("VPWR")),
                        Attribute("related_ground_pin", _q("VGND"))]
        cell.groups.append(g)
    for pin in info.outputs:
        g = Group("pin", [_q(pin)])
        g.attributes = [Attribute("direction", "output"),
                        Attribute("function", _q(info.function[pin]))]
        if pin in info.three_state:
            # the driver-off capacitance; the tables' load index includes it
            g.attributes += [Attribute("three_state", _q(info.three_state[pin])),
                             Attribute("capacitance", Num(data["pins"][pin]["capacitance"]))]
        g.attributes += [Attribute("max_capacitance", Num(max_load[pin])),
                         Attribute("related_power_pin", _q("VPWR")),
                         Attribute("related_ground_pin", _q("VGND"))]
        for arc in data["arcs"]:
            if arc["pin"] != pin:
                continue
            sig = None if lvf is None else lvf.get((data["cell"], arc_key(arc)))
            if lvf is not None and sig is None:
                raise LibertyError(f"{data['cell']} {arc_key(arc)}: no LVF tables and no "
                                   "reason for their absence")
            if sig is not None and sig[0] == "comment":
                t = Commented("timing", [], comment=sig[1])
            else:
                t = Group("timing", [])
            t.attributes = [Attribute("related_pin", _q(arc["related_pin"])),
                            Attribute("timing_sense", arc["timing_sense"]),
                            Attribute("timing_type", arc["timing_type"])]
            if arc.get("when"):
                t.attributes.append(Attribute("when", _q(arc["when"])))
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if kind in arc["tables"]:
                    t.groups.append(_table(kind, arc["index_1"], arc["index_2"],
                                           arc["tables"][kind]))
                elif arc["timing_type"] == "three_state_disable" and kind in SCALAR_ZERO:
                    t.groups.append(_scalar(kind, 0.0))
            if sig is not None and sig[0] == "tables":
                for kind in LVF_TABLES.values():
                    if kind in sig[1]:
                        t.groups.append(_sigma_table(kind, *sig[1][kind]))
            g.groups.append(t)
        cell.groups.append(g)
    return cell


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def check_result(data: dict, name: str, header: Header, infos: dict) -> None:
    """Refuse a result that would make a wrong or unreadable library."""
    import math
    try:
        cell = data["cell"]
        if data["library"] != name:
            raise LibertyError(f"{cell} was characterised for {data['library']}, not {name}")
        if header.corner and data["corner"] != header.corner:
            raise LibertyError(f"{cell} was characterised at {data['corner']}, "
                               f"not at the header's {header.corner}")
        if cell not in infos:
            raise LibertyError(f"{cell} is not in cells/cells.toml")
        info = infos[cell]
        for pin in info.inputs + [o for o in info.outputs if o in info.three_state]:
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not math.isfinite(data["pins"][pin][k]):
                    raise LibertyError(f"{cell} pin {pin}: {k} is not finite")
        for arc in data["arcs"]:
            where = f"{cell} {arc['related_pin']}->{arc['pin']}"
            i1, i2 = arc["index_1"], arc["index_2"]
            for nm, idx in (("index_1", i1), ("index_2", i2)):
                if len(idx) < 2 or any(not b > a for a, b in zip(idx, idx[1:])):
                    raise LibertyError(f"{where}: {nm} does not increase")
            for kind in TABLES:
                if arc["timing_type"] == "three_state_disable" and kind in SCALAR_ZERO:
                    if kind in arc["tables"]:
                        raise LibertyError(f"{where}: a disable group with a {kind} table")
                    continue
                if kind not in arc["tables"]:
                    raise LibertyError(f"{where}: table {kind} missing")
                rows = arc["tables"][kind]
                if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                    raise LibertyError(f"{where}: {kind} is not {len(i1)}x{len(i2)}")
                if not all(math.isfinite(v) for r in rows for v in r):
                    raise LibertyError(f"{where}: {kind} holds a value that is not finite")
    except KeyError as exc:
        raise LibertyError(f"result for {data.get('cell', '?')} lacks {exc}") from None


def templates(cells: list, lvf: dict | None = None) -> list:
    sizes = set()
    for data in cells:
        for arc in data["arcs"]:
            sizes.add(("delay", len(arc["index_1"]), len(arc["index_2"])))
    for kind, tables in (lvf or {}).values():
        if kind == "tables":
            for i1, i2, _ in tables.values():
                sizes.add(("sigma", len(i1), len(i2)))
    out = []
    for kind, n1, n2 in sorted(sizes):
        g = Group("lu_table_template", [_template_name(n1, n2, kind)])
        g.attributes = [Attribute("variable_1", "input_net_transition"),
                        Attribute("variable_2", "total_output_net_capacitance"),
                        Attribute("index_1", [_row(range(1, n1 + 1))]),
                        Attribute("index_2", [_row(range(1, n2 + 1))])]
        out.append(g)
    return out


def write_library(path: Path, header: Header, name: str, results: list, infos: dict,
                  kit, run_note: str, lvf: dict | None = None, title: str | None = None) -> Path:
    """results: the per-cell dicts of one configuration, whose library is name; infos:
    {cell: CellInfo}; lvf: None (nominal tables only) or, for every timing group of the
    results, its entry of sifta.lvf.library_lvf (sigma tables, or the comment saying why
    none); title: the library group's name (default name)."""
    seen = set()
    for data in results:
        check_result(data, name, header, infos)
        if data["cell"] in seen:
            raise LibertyError(f"two results for cell {data['cell']}")
        seen.add(data["cell"])
    lib = header_group(header, title or name)
    lib.groups.extend(templates(results, lvf))
    for data in sorted(results, key=lambda d: d["cell"]):
        lib.groups.append(cell_group(data, kit.area(data["cell"]), infos[data["cell"]], lvf))
    text = f"/* {run_note} */\n" + str(lib) + "\n"
    atomic_write(Path(path), text)
    return Path(path)


def group_name(group) -> str:
    """A parsed group's first argument as plain text (a cell's name)."""
    return _plain(group.args[0])


def _without_sigma(group):
    """A copy of a parsed group without its ocv_sigma tables, at any depth."""
    from liberty.types import Group as G
    return G(group.group_name, list(group.args), list(group.attributes),
             [_without_sigma(g) for g in group.groups
              if not g.group_name.startswith("ocv_sigma_")], list(group.defines))


def same_cell_groups(nominal: Path | None, lvf: Path) -> None:
    """Raise LibertyError unless every cell group of the LVF library, without its
    ocv_sigma tables, equals the nominal library's group of that cell (so a cell absent
    from the nominal library fails), and each delay template of the LVF library is the
    nominal one's."""
    if nominal is None:
        raise LibertyError(f"{lvf}: an LVF library with no nominal library beside it")
    a, b = read_library(nominal), read_library(lvf)
    cells = {group_name(g): g for g in a.get_groups("cell")}
    for g in b.get_groups("cell"):
        name = group_name(g)
        if name not in cells:
            raise LibertyError(f"{lvf}: cell {name} is not in the nominal library {nominal}")
        if str(_without_sigma(g)) != str(_without_sigma(cells[name])):
            raise LibertyError(f"{lvf}: cell {name} differs from the nominal library's "
                               "beyond its ocv_sigma tables")
    plain = lambda lib: {str(t) for t in lib.get_groups("lu_table_template")  # noqa: E731
                         if "_sigma_" not in group_name(t)}
    if plain(b) - plain(a):
        raise LibertyError(f"{lvf}: a delay template that the nominal library lacks")


def read_results(folder: Path) -> list:
    out = []
    for p in sorted(Path(folder).glob("*.json")):
        try:
            data = json.loads(p.read_text())
        except json.JSONDecodeError as exc:
            raise LibertyError(f"{p}: garbled result file: {exc}") from None
        if not isinstance(data, dict) or not isinstance(data.get("cell"), str):
            raise LibertyError(f"{p}: garbled result file: no cell name")
        out.append(data)
    return out


def read_library(path: Path):
    import liberty.parser as lp
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} is missing")
    try:
        return lp.parse_liberty(path.read_text())
    except Exception as exc:
        raise LibertyError(f"{path}: cannot be parsed: {str(exc).splitlines()[0] if str(exc) else exc}") from None


def sigma_groups(path: Path, library: str | None = None) -> dict:
    """{(cell, arc key): {"timing_type", "tables": {kind: (index_1 s, index_2 F, values s)}}}
    of every timing group of a written library that carries ocv_sigma tables, kind the
    nominal table's name (cell_rise, ...). library: the name its library group must have."""
    return _timing_tables(path, library, "ocv_sigma_")


NOMINAL_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def nominal_groups(path: Path, library: str | None = None) -> dict:
    """As sigma_groups, the nominal delay and transition tables of every timing group."""
    return _timing_tables(path, library, "")


def _units(path: Path) -> tuple:
    from .kit import KitError, read_header
    try:
        header = read_header(Path(path))
        return header.time_unit_s, header.cap_unit_f
    except (KitError, KeyError, ValueError) as exc:
        raise LibertyError(f"{path}: its units cannot be read: {exc}") from None


def _library(path: Path, library: str | None):
    lib = read_library(path)
    name = group_name(lib)
    if library is not None and name != library:
        raise LibertyError(f"{path}: library {name}, not {library}")
    return lib


def pin_capacitances(path: Path, library: str | None = None) -> dict:
    """{(cell, input pin): {"rise": F, "fall": F}} of a written library, from each input's
    rise_capacitance and fall_capacitance."""
    from .kit import _plain
    lib = _library(path, library)
    _, cap_f = _units(path)
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            attrs = {a.name: _plain(a.value) for a in pin.attributes}
            if attrs.get("direction") != "input":
                continue
            try:
                out[(group_name(cell), group_name(pin))] = {
                    e: float(attrs[f"{e}_capacitance"]) * cap_f for e in ("rise", "fall")}
            except (KeyError, ValueError) as exc:
                raise LibertyError(f"{path}: {group_name(cell)} pin {group_name(pin)}: no "
                                   f"readable rise and fall capacitance ({exc})") from None
    return out


def _timing_tables(path: Path, library: str | None, prefix: str) -> dict:
    from .kit import _plain
    lib = _library(path, library)
    time_s, cap_f = _units(path)
    out = {}
    for cell in lib.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for t in pin.get_groups("timing"):
                # a disable group's transitions are scalar zeros, not tables
                sig = [g for g in t.groups if g.group_name.startswith(prefix)
                       and g.group_name[len(prefix):] in NOMINAL_TABLES
                       and [str(a).strip('"') for a in g.args] != ["scalar"]]
                if not sig:
                    continue
                attrs = {a.name: _plain(a.value) for a in t.attributes}
                if "related_pin" not in attrs or "timing_type" not in attrs:
                    raise LibertyError(f"{path}: {group_name(cell)} pin {group_name(pin)}: a "
                                       "timing group without related_pin or timing_type")
                try:
                    key = group_key(attrs["related_pin"], group_name(pin), attrs.get("when"),
                                    attrs["timing_type"])
                except FunctionError as exc:
                    raise LibertyError(f"{path}: {group_name(cell)}: {exc}") from None
                tables = {}
                for g in sig:
                    kind = g.group_name[len(prefix):]
                    try:
                        i1 = [float(v) * time_s for v in g.get_array("index_1").ravel()]
                        i2 = [float(v) * cap_f for v in g.get_array("index_2").ravel()]
                        values = (g.get_array("values") * time_s).tolist()
                    except Exception as exc:
                        raise LibertyError(f"{path}: {group_name(cell)} {key} {g.group_name}: "
                                           f"unreadable table: {exc}") from None
                    if len(values) != len(i1) or any(len(r) != len(i2) for r in values):
                        raise LibertyError(f"{path}: {group_name(cell)} {key} {g.group_name}: "
                                           "values do not fit the indices")
                    tables[kind] = (i1, i2, values)
                out[(group_name(cell), key)] = {"timing_type": attrs["timing_type"],
                                                "tables": tables}
    return out

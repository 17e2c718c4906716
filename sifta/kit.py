"""Kit facts read from the installed kit: Liberty headers and index ranges, device
sizes, cell area and each corner's model include."""
from __future__ import annotations

import os
import re
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

HD = "sky130_fd_sc_hd"
# a ccsnoise file repeats a corner with noise data, so its tail is not matched
_CORNER = re.compile(r"(tt|ss|ff|sf|fs)_n?\d+C_\d+v\d+")

# header attributes, required and written back unchanged
UNIT_ATTRS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit")
THRESHOLD_ATTRS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library")
NOM_ATTRS = ("nom_process", "nom_voltage", "nom_temperature")
OTHER_ATTRS = ("delay_model", "default_operating_conditions")


class KitError(RuntimeError):
    """A kit, corner, file, section or attribute that is missing or cannot be read."""


@dataclass
class Header:
    corner: str
    source: Path
    attrs: dict            # simple attributes (units, thresholds, derate, nom_*, ...)
    capacitive_load_unit: tuple  # (1.0, "pf")
    operating_conditions: dict   # name -> {voltage, process, temperature, tree_type}
    voltage_map: dict = field(default_factory=dict)
    quoted: set = field(default_factory=set)  # attributes written as quoted strings

    def pct(self, name: str) -> float:
        return float(self.attrs[name]) / 100.0

    @property
    def derate(self) -> float:
        return float(self.attrs["slew_derate_from_library"])

    @property
    def vdd(self) -> float:
        return float(self.attrs["nom_voltage"])

    @property
    def temperature(self) -> float:
        return float(self.attrs["nom_temperature"])

    @property
    def time_unit_s(self) -> float:
        return _unit_seconds(self.attrs["time_unit"])

    @property
    def cap_unit_f(self) -> float:
        scale, unit = self.capacitive_load_unit
        return float(scale) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[str(unit).lower()]


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # um
    l: float  # um


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list


def _unit_seconds(text: str) -> float:
    m = re.fullmatch(r"\s*1\s*(ps|ns|us)\s*", str(text))
    if not m:
        raise KitError(f"time_unit {text!r} not understood")
    return {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(1)]


def _spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise KitError(f"number {text!r} not understood")
    suffix = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3,
              "meg": 1e6}
    s = m.group(2).lower()
    if s not in suffix:
        raise KitError(f"number {text!r} not understood")
    try:
        return float(m.group(1)) * suffix[s]
    except ValueError:
        raise KitError(f"number {text!r} not understood") from None


class Kit:
    """A process kit on this machine, found under $PDK_ROOT (or pdk_root)."""

    def __init__(self, name: str = "sky130A", pdk_root: str | None = None):
        root_text = pdk_root or os.environ.get("PDK_ROOT")
        if not root_text:
            raise KitError(f"kit {name!r}: PDK_ROOT is not set")
        root = Path(root_text)
        self.name = name
        self.root = root / name
        if not self.root.is_dir():
            raise KitError(f"kit {name!r} is not on this machine (looked in {root})")
        self.ref = self.root / "libs.ref" / HD
        self.combined = self.root / "libs.tech" / "combined"
        self.spice = self.ref / "spice" / f"{HD}.spice"
        self.lef = self.ref / "lef" / f"{HD}.lef"

    # Liberty
    def corners(self) -> list:
        """The corners whose hd Liberty the kit ships (the file names' tails)."""
        folder = self.ref / "lib"
        prefix = f"{HD}__"
        return sorted(p.name[len(prefix):-len(".lib")] for p in folder.glob(f"{prefix}*.lib")
                      if _CORNER.fullmatch(p.name[len(prefix):-len(".lib")]))

    def lib_path(self, corner: str) -> Path:
        """The shipped hd Liberty of a corner: any corner the kit ships is one."""
        shipped = self.corners()
        if corner not in shipped:
            raise KitError(f"corner {corner!r} has no shipped {HD} Liberty header (the kit "
                           f"ships: {', '.join(shipped) or 'none'})")
        return self.ref / "lib" / f"{HD}__{corner}.lib"

    def header(self, corner: str) -> Header:
        return read_header(self.lib_path(corner), corner)

    def shipped_cell(self, corner: str, cell: str):
        """The shipped cell group (liberty-parser Group) of one cell at a corner."""
        import liberty.parser as lp
        path = self.lib_path(corner)
        text = _cell_text(path, cell)
        try:
            lib = lp.parse_liberty('library ("x") {\n' + text + "\n}\n")
        except Exception as exc:  # liberty-parser raises lark errors
            raise KitError(f"{path}: cell {cell} cannot be parsed: {exc}") from None
        return lib.get_groups("cell")[0]

    # netlist and layout
    def subckt(self, cell: str) -> Subckt:
        if not self.spice.is_file():
            raise KitError(f"kit netlist {self.spice} is missing")
        return read_subckt(self.spice, cell)

    def area(self, cell: str) -> float:
        if not self.lef.is_file():
            raise KitError(f"kit LEF {self.lef} is missing")
        inside = False
        with open(self.lef) as fh:
            for line in fh:
                words = line.split()
                if words[:2] == ["MACRO", cell]:
                    inside = True
                elif inside and words[:1] == ["SIZE"]:
                    return round(float(words[1]) * float(words[3]), 6)
                elif inside and words[:2] == ["END", cell]:
                    break
        raise KitError(f"cell {cell} has no SIZE in {self.lef}")

    # models
    def model_include(self, section: str, work: Path | None = None) -> Path:
        return write_model_include(self.combined, section, work_dir(work))


def work_dir(work: Path | str | None = None) -> Path:
    """The work folder outside the repository (default under the system's temp folder)."""
    path = Path(work) if work else Path(tempfile.gettempdir()) / "sifta-work"
    path.mkdir(parents=True, exist_ok=True)
    return path


def _header_text(path: Path) -> str:
    lines = []
    with open(path, errors="replace") as fh:
        for line in fh:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
        else:
            raise KitError(f"{path}: no cell group after the header (truncated file?)")
    return "".join(lines) + "}\n"


def _cell_text(path: Path, cell: str) -> str:
    out, depth, inside = [], 0, False
    pat = re.compile(r'\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')
    with open(path, errors="replace") as fh:
        for line in fh:
            if not inside and pat.match(line):
                inside = True
            if inside:
                out.append(line)
                depth += line.count("{") - line.count("}")
                if depth == 0 and "}" in line:
                    return "".join(out)
    raise KitError(f"cell {cell} not found in {path}")


def read_header(path: Path, corner: str = "") -> Header:
    import liberty.parser as lp
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file {path} is missing")
    try:
        lib = lp.parse_liberty(_header_text(path))
    except KitError:
        raise
    except Exception as exc:
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise KitError(f"{path}: garbled Liberty header: {first}") from None
    attrs, quoted = {}, set()
    for a in lib.attributes:
        if a.name in ("voltage_map", "capacitive_load_unit", "technology", "library_features"):
            continue
        attrs[a.name] = _plain(a.value)
        if type(a.value).__name__ == "EscapedString":
            quoted.add(a.name)
    need = UNIT_ATTRS + THRESHOLD_ATTRS + NOM_ATTRS + OTHER_ATTRS
    missing = [n for n in need if n not in attrs]
    if missing:
        raise KitError(f"{path}: header attribute missing: {', '.join(missing)}")
    for n in THRESHOLD_ATTRS + NOM_ATTRS:
        try:
            attrs[n] = float(attrs[n])
        except (TypeError, ValueError):
            raise KitError(f"{path}: header attribute {n} = {attrs[n]!r} is not a number") from None
    clu = [a.value for a in lib.attributes if a.name == "capacitive_load_unit"]
    if not clu:
        raise KitError(f"{path}: header attribute missing: capacitive_load_unit")
    vmap = {}
    for a in lib.attributes:
        if a.name == "voltage_map":
            name, value = _plain(a.value)
            vmap[name] = float(value)
    if not vmap:
        raise KitError(f"{path}: header attribute missing: voltage_map")
    ocs = {}
    for g in lib.get_groups("operating_conditions"):
        oc = {a.name: _plain(a.value) for a in g.attributes}
        for k in ("voltage", "process", "temperature"):
            if k not in oc:
                raise KitError(f"{path}: operating_conditions {g.args[0]} lacks {k}")
            oc[k] = float(oc[k])
        ocs[_plain(g.args[0])] = oc
    if attrs["default_operating_conditions"] not in ocs:
        raise KitError(f"{path}: operating_conditions "
                       f"{attrs['default_operating_conditions']!r} missing")
    return Header(corner=corner, source=path, attrs=attrs,
                  capacitive_load_unit=(float(clu[0][0]), _plain(clu[0][1])),
                  operating_conditions=ocs, voltage_map=vmap, quoted=quoted)


def _plain(value):
    """liberty-parser values (EscapedString, WithUnit, lists) as plain Python values."""
    if isinstance(value, list):
        return [_plain(v) for v in value]
    if isinstance(value, (int, float)):
        return float(value)
    if type(value).__name__ == "EscapedString":
        return str(value.value)
    return str(value)


def read_subckt(path: Path, cell: str) -> Subckt:
    lines, inside = [], False
    with open(path) as fh:
        for raw in fh:
            words = raw.split()
            if not words:
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                inside = True
                ports = words[2:]
                continue
            if inside:
                if words[0].lower() == ".ends":
                    break
                if words[0].startswith("+"):
                    rest = [words[0][1:]] if len(words[0]) > 1 else []
                    rest += words[1:]
                    if lines:
                        lines[-1] += rest
                    else:
                        ports += rest
                else:
                    lines.append(words)
    if not inside:
        raise KitError(f"cell {cell} not found in {path}")
    devices = []
    for words in lines:
        if words[0][0].upper() != "X" or len(words) < 6:
            raise KitError(f"{path}: {cell}: line {' '.join(words)!r} is not a device")
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        if "w" not in params or "l" not in params:
            raise KitError(f"{path}: {cell}: device {words[0]} lacks w or l")
        # the kit writes w=650000u under '.option scale=1.0u', which is 0.65 um
        devices.append(Device(name=words[0], d=words[1], g=words[2], s=words[3], b=words[4],
                              model=words[5],
                              w=round(_spice_number(params["w"]), 9),
                              l=round(_spice_number(params["l"]), 9)))
    return Subckt(name=cell, ports=ports, devices=devices)


# model include
_TAIL = re.compile(r"^(\.param\s+\w+\s*=\s*\{[^}]*\})\s*\+.*MC_PR_SWITCH.*$", re.I)
INCLUDED = ("parameters_", "models_global.spice", "models_fet.spice")


def model_section_lines(lib_file: Path, section: str) -> list:
    if not lib_file.is_file():
        raise KitError(f"model library {lib_file} is missing")
    out, inside = [], False
    with open(lib_file) as fh:
        for raw in fh:
            words = raw.split()
            if words[:2] == [".lib", section]:
                inside = True
                continue
            if inside and words[:1] == [".endl"]:
                return out
            if inside:
                out.append(raw.rstrip("\n"))
    raise KitError(f"model section {section!r} not found in {lib_file}")


def write_model_include(combined: Path, section: str, work: Path) -> Path:
    """Write models_SECTION.spice into work/ and return its path."""
    lib_file = combined / "sky130.lib.spice"
    body = model_section_lines(lib_file, section)
    out = [f"* generated by sifta.kit: model section {section!r} of {lib_file}",
           "* parameter files restated with statistical tails removed (braced nominal kept);",
           "* only the FET, global and parameter files are included."]
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            out.append(line)
        elif words[0].lower() == ".include":
            rel = words[1].strip("'\"")
            base = os.path.basename(rel)
            if not base.startswith(INCLUDED):
                continue
            src = combined / rel
            if not src.is_file():
                raise KitError(f"model file {src} (section {section!r}) is missing")
            if base.startswith("parameters_"):
                dst = work / f"{section}__{base}"
                text = "".join(_strip_tail(ln) for ln in open(src))
                left = [ln for ln in text.splitlines()
                        if not ln.lstrip().startswith("*") and re.search(r"GAUSS\(|MC_PR_SWITCH", ln)]
                if left:
                    raise KitError(f"{src}: a statistical tail in a form the reader does not "
                                   f"strip: {left[0].strip()!r}")
                atomic_write(dst, text)
                out.append(f".include {dst}")
            else:
                out.append(f".include {src}")
    if not any("models_fet" in ln for ln in out):
        raise KitError(f"model section {section!r} of {lib_file} includes no models_fet.spice")
    dst = work / f"models_{section}.spice"
    atomic_write(dst, "\n".join(out) + "\n")
    return dst


def _strip_tail(line: str) -> str:
    m = _TAIL.match(line.rstrip("\n"))
    return (m.group(1) + "\n") if m else line


def atomic_write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + f".tmp{os.getpid()}")
    tmp.write_text(text)
    os.replace(tmp, path)

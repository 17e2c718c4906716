"""Run configurations: one TOML file each under configs/."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit, KitError

KEYS = {"name", "kit", "corner", "model_section", "temperature", "ngspice", "cells",
        "montecarlo", "path"}
NGSPICE_KEYS = {"options"}
MONTECARLO_KEYS = {"seed", "samples"}
PATH_KEYS = {"chains", "seed", "samples"}


class ConfigError(ValueError):
    pass


@dataclass
class Config:
    path: Path
    name: str
    kit: str
    corner: str          # shipped hd Liberty corner, e.g. tt_025C_1v80
    model_section: str   # section of sky130.lib.spice, e.g. tt
    temperature: float
    options: str
    cells: list = field(default_factory=list)
    mc_seed: int | None = None      # PCG64 seed of the Monte Carlo draws
    mc_samples: int | None = None
    path_chains: str | None = None  # the chain file of the path check
    path_seed: int | None = None
    path_samples: int | None = None

    @property
    def library(self) -> str:
        return f"sifta_{self.corner}"


def read_toml(path, what: str, error=None) -> dict:
    """A TOML file's data; `error` (ConfigError by default) naming `what` and the path
    when the file is missing or does not parse."""
    error = error or ConfigError
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise error(f"{what} {path}: {exc}") from None


def load_config(path) -> Config:
    path = Path(path)
    data = read_toml(path, "configuration")
    unknown = sorted(set(data) - KEYS)
    if unknown:
        raise ConfigError(f"configuration {path}: unknown key(s) {', '.join(unknown)}")
    ng = data.get("ngspice", {})
    unknown = sorted(set(ng) - NGSPICE_KEYS)
    if unknown:
        raise ConfigError(f"configuration {path}: unknown key(s) ngspice.{', ngspice.'.join(unknown)}")
    for key in ("name", "kit", "corner", "model_section", "temperature"):
        if key not in data:
            raise ConfigError(f"configuration {path}: key {key} missing")
    mc = data.get("montecarlo", {})
    unknown = sorted(set(mc) - MONTECARLO_KEYS)
    if unknown:
        raise ConfigError(f"configuration {path}: unknown key(s) montecarlo.{', montecarlo.'.join(unknown)}")
    for key in sorted(mc):
        if isinstance(mc[key], bool) or not isinstance(mc[key], int) or mc[key] < 1:
            raise ConfigError(f"configuration {path}: montecarlo.{key} = {mc[key]!r} is not a "
                              "positive integer")
    pc = data.get("path", {})
    unknown = sorted(set(pc) - PATH_KEYS)
    if unknown:
        raise ConfigError(f"configuration {path}: unknown key(s) path.{', path.'.join(unknown)}")
    for key in sorted(set(pc) - {"chains"}):
        if isinstance(pc[key], bool) or not isinstance(pc[key], int) or pc[key] < 1:
            raise ConfigError(f"configuration {path}: path.{key} = {pc[key]!r} is not a "
                              "positive integer")
    if "chains" in pc and not isinstance(pc["chains"], str):
        raise ConfigError(f"configuration {path}: path.chains = {pc['chains']!r} is not a path")
    return Config(path=path, name=data["name"], kit=data["kit"], corner=data["corner"],
                  model_section=data["model_section"], temperature=float(data["temperature"]),
                  options=ng.get("options", ""), cells=list(data.get("cells", [])),
                  mc_seed=mc.get("seed"), mc_samples=mc.get("samples"),
                  path_chains=pc.get("chains"), path_seed=pc.get("seed"),
                  path_samples=pc.get("samples"))


def check_config(cfg: Config, kit: Kit | None = None):
    """Refuse a configuration whose kit, corner header or model section is missing, or
    whose temperature differs from the shipped header's, before any run."""
    kit = kit or Kit(cfg.kit)
    header = kit.header(cfg.corner)
    if abs(header.temperature - cfg.temperature) > 1e-9:
        raise ConfigError(f"configuration {cfg.path}: temperature {cfg.temperature} differs "
                          f"from the {cfg.corner} header's nom_temperature {header.temperature}")
    from .kit import model_section_lines
    model_section_lines(kit.combined / "sky130.lib.spice", cfg.model_section)
    return kit, header

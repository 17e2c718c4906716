"""Print signoff/pending and hold it to the project's rules (CI's last step before signoff)."""
from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ACCURACY_SPECS = ("affine_unseen", "sigma_vs_monte_carlo", "path_mean", "path_sigma",
                  "path_sigma_paired", "path_sta", "tristate_load", "tristate_disable")


def accuracy(name: str) -> re.Pattern:
    """Keys of the accuracy items of signoff configuration NAME."""
    n = re.escape(name)
    return re.compile(rf"^{n}:(arcs|reference)(:|$)|^{n}:spec:({'|'.join(ACCURACY_SPECS)})$")


class PendingError(ValueError):
    pass


def read_rows(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{n}: row {line.strip()!r} has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def _load_toml(path: Path) -> dict:
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise PendingError(f"{path}: {exc}") from None


def spec_benches(config: Path, root: Path) -> tuple[dict, set]:
    """({spec row: bench name}, {defined bench names}) of a signoff configuration."""
    data = _load_toml(config)
    specs, benches = {}, {b["name"] for b in data.get("bench", [])}
    inc = data.get("include")
    for part in ([inc] if isinstance(inc, str) else (inc or [])):
        sub = _load_toml(root / part)
        for s in sub.get("spec", []):
            specs[s["name"]] = s["figure"].split(".", 1)[0]
        benches |= {b["name"] for b in sub.get("bench", [])}
    for s in data.get("spec", []):
        specs[s["name"]] = s["figure"].split(".", 1)[0]
    return specs, benches


def problems(rows, specs: dict, benches: set, name: str = "sifta") -> list:
    """What breaks the rules in the rows of signoff configuration NAME: an accuracy item
    standing for a reason other than 'not built yet' (an item of signoff's arcs check
    may also stand as a fault of signoff's own, 'tool:', with the project's own check
    standing in), or a 'not built yet' spec row whose bench is defined."""
    out = []
    arcs = re.compile(rf"^{re.escape(name)}:arcs(:|$)")
    for key, reason in rows:
        built = reason.lower().startswith("not built yet")
        tool = reason.startswith("tool:") and arcs.search(key)
        if accuracy(name).search(key) and not built and not tool:
            out.append(f"{key}: an accuracy item stands on the list ({reason})")
        m = re.fullmatch(rf"{re.escape(name)}:spec:(\w+)", key)
        if m and built and specs.get(m.group(1)) in benches:
            out.append(f"{key}: 'not built yet', but bench {specs[m.group(1)]} is defined")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m sifta.checks.pending signoff/pending signoff/NAME.toml...",
              file=sys.stderr)
        return 2
    pending = Path(argv[0])
    try:
        rows = read_rows(pending)
        configs = {Path(c).stem: spec_benches(Path(c), Path.cwd()) for c in argv[1:]}
    except PendingError as exc:
        print(f"pending: error: {exc}", file=sys.stderr)
        return 1
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:45s} {reason}")
    bad = [b for name, (specs, benches) in configs.items()
           for b in problems(rows, specs, benches, name)]
    for b in bad:
        print(f"pending: fail: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

"""Print signoff/pending and hold it to the project's rules (CI's last step before signoff).

Fails (exit 1) when
- an accuracy item (arcs, reference, affine_unseen, sigma_vs_monte_carlo, path_*)
  stands on the list with a reason other than 'not built yet';
- a 'not built yet' row names a spec row whose bench is defined in the configuration;
- a row is garbled (no reason) or a file is missing.
"""
from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ACCURACY = re.compile(r"^sifta:(arcs|reference)(:|$)|^sifta:spec:(affine_unseen|sigma_vs_monte_carlo|"
                      r"path_mean|path_sigma|path_sta)$")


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


def problems(rows, specs: dict, benches: set) -> list:
    out = []
    for key, reason in rows:
        built = reason.lower().startswith("not built yet")
        if ACCURACY.search(key) and not built:
            out.append(f"{key}: an accuracy item stands on the list ({reason})")
        m = re.fullmatch(r"sifta:spec:(\w+)", key)
        if m and built and specs.get(m.group(1)) in benches:
            out.append(f"{key}: 'not built yet', but bench {specs[m.group(1)]} is defined")
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m sifta.checks.pending signoff/pending signoff/sifta.toml",
              file=sys.stderr)
        return 2
    pending, config = Path(argv[0]), Path(argv[1])
    try:
        rows = read_rows(pending)
        specs, benches = spec_benches(config, Path.cwd())
    except PendingError as exc:
        print(f"pending: error: {exc}", file=sys.stderr)
        return 1
    print(f"signoff/pending: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key:45s} {reason}")
    bad = problems(rows, specs, benches)
    for b in bad:
        print(f"pending: fail: {b}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

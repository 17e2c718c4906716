"""No import cycle among sifta's modules, counting imports inside functions (fifth-turn
review, Y8: grid.py imported characterize.py inside decide_grid while characterize.py
imported grid.py)."""
import ast
from pathlib import Path

import pytest

PKG = Path(__file__).resolve().parents[1] / "sifta"


def module_name(path: Path, root: Path) -> str:
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path: Path, root: Path, known: set) -> set:
    """The sifta modules that path imports anywhere in its text, functions included."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.split(".")[0] == "sifta"}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                mod = ".".join(base + ([node.module] if node.module else []))
            else:
                mod = node.module or ""
            if mod.split(".")[0] != "sifta":
                continue
            subs = {f"{mod}.{a.name}" for a in node.names} & known
            out |= subs if subs else {mod}
    return {m for m in out if m in known and m != name}


def graph(root: Path) -> dict:
    files = sorted(root.rglob("*.py"))
    known = {module_name(f, root) for f in files}
    return {module_name(f, root): imports(f, root, known) for f in files}


def cycle(g: dict) -> list:
    """One import cycle as a list of modules, or [] when there is none."""
    state, stack = {}, []

    def visit(m):
        state[m] = "open"
        stack.append(m)
        for n in sorted(g.get(m, ())):
            if state.get(n) == "open":
                return stack[stack.index(n):] + [n]
            if n not in state:
                found = visit(n)
                if found:
                    return found
        stack.pop()
        state[m] = "done"
        return []

    for m in sorted(g):
        if m not in state:
            found = visit(m)
            if found:
                return found
    return []


def test_no_import_cycle_among_sifta_modules():
    g = graph(PKG)
    assert "sifta.grid" in g and "sifta.characterize" in g["sifta.cli"]
    assert cycle(g) == [], " -> ".join(cycle(g))


@pytest.mark.parametrize("texts, expect", [
    ({"a.py": "from . import b\n", "b.py": "def f():\n    from .a import x\n"}, True),
    ({"a.py": "from . import b\n", "b.py": "import os\n"}, False),
    ({"a.py": "from .sub import c\n", "sub/__init__.py": "", "sub/c.py": "from ..a import y\n"},
     True),
])
def test_the_cycle_finder_sees_an_import_inside_a_function(tmp_path, texts, expect):
    root = tmp_path / "sifta"
    for name, text in texts.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    (root / "__init__.py").touch()
    assert bool(cycle(graph(root))) is expect

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def modules(package: Path) -> dict[str, Path]:
    found = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imports(path: Path, known: dict[str, Path]) -> set[str]:
    """Modules of the package that a file imports anywhere, functions included."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            # "from javrin.composites import rings" names a module, "from javrin.tech import X" does not
            names = [f"{node.module}.{alias.name}" for alias in node.names] + [node.module]
        else:
            if isinstance(node, ast.ImportFrom):
                raise ValueError(f"{path}: relative import on line {node.lineno}")
            continue
        found |= {name for name in names if name in known}
    return found


def graph(package: Path) -> dict[str, set[str]]:
    known = modules(package)
    # a package's __init__ is empty here, so a module is not taken to import its parents
    return {name: imports(path, known) - {name} for name, path in known.items()}


def cycles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Every group of modules that reach each other (Tarjan's strongly connected components)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node: str) -> None:
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(edges.get(node, ())):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for node in sorted(edges):
        if node not in index:
            visit(node)
    return found


def test_no_file_of_javrin_imports_one_that_imports_it_back():
    edges = graph(ROOT / "javrin")
    assert "javrin.primitives" in edges and edges["javrin.primitives"]
    assert cycles(edges) == []


def test_registry_is_imported_by_no_library_file():
    edges = graph(ROOT / "javrin")
    assert [name for name, targets in edges.items() if "javrin.primitives" in targets] == []


def write(package: Path, files: dict[str, str]) -> Path:
    for name, text in files.items():
        path = package / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return package


def test_a_circle_through_a_function_import_is_found(tmp_path):
    package = write(tmp_path / "pkg", {
        "__init__.py": "",
        "registry.py": "from pkg.sub import cells\n",
        "sub/__init__.py": "",
        "sub/cells.py": "def build():\n    from pkg.registry import NAMES\n",
        "sub/leaf.py": "import pkg.sub.cells\n",
    })
    assert cycles(graph(package)) == [["pkg.registry", "pkg.sub.cells"]]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_a_one_way_chain_has_no_circle_in_either_order(tmp_path, order):
    first, second = order
    package = write(tmp_path / "pkg", {"__init__.py": "", f"{first}.py": f"from pkg import {second}\n",
                                       f"{second}.py": "X = 1\n"})
    assert cycles(graph(package)) == []


def test_a_garbled_file_fails(tmp_path):
    package = write(tmp_path / "pkg", {"__init__.py": "", "bad.py": "from pkg import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)


def test_a_relative_import_is_refused(tmp_path):
    package = write(tmp_path / "pkg", {"__init__.py": "", "a.py": "from . import b\n", "b.py": ""})
    with pytest.raises(ValueError, match="relative import"):
        graph(package)

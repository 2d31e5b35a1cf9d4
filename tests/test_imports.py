"""The package's modules import each other without a circle, and only at their tops"""

import ast
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[1] / "src"


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def imported(tree, name, is_package, known):
    """The package's own modules that a module's import statements name, wherever they stand."""
    package = name if is_package else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name in known}
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            target = f"{base}.{node.module}" if node.level and node.module else (node.module or base)
            # from a package import a module: the edge goes to the module
            for alias in node.names:
                if f"{target}.{alias.name}" in known:
                    found.add(f"{target}.{alias.name}")
                elif target in known:
                    found.add(target)
    return found


def graph(root):
    paths = {module_name(path, root): path for path in root.rglob("*.py")}
    edges = {}
    for name, path in paths.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        edges[name] = imported(tree, name, path.name == "__init__.py", set(paths)) - {name}
    return edges


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                return trail[trail.index(nxt):] + [nxt]
            if nxt not in state:
                found = visit(nxt, trail + [nxt])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def inner_imports(tree):
    """Import statements that stand inside a function or class."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            found += [inner.lineno for inner in ast.walk(node) if isinstance(inner, (ast.Import, ast.ImportFrom))]
    return found


def test_the_package_has_no_import_circle():
    edges = graph(SRC)
    assert "delay_window.cells" in edges and edges["delay_window.design"], "the graph did not read the package"
    assert circle(edges) is None, " -> ".join(circle(edges))


def test_generic_modules_name_no_cell():
    # only the registry and the cells import the cell modules
    edges = graph(SRC)
    for name, targets in edges.items():
        if name.startswith("delay_window.cells"):
            continue
        named = {t for t in targets if t.startswith("delay_window.cells.")}
        assert not named, f"{name} imports {', '.join(sorted(named))}"


@pytest.mark.parametrize("path", sorted(SRC.rglob("*.py")), ids=lambda p: str(p.relative_to(SRC)))
def test_imports_stand_at_the_top(path):
    assert inner_imports(ast.parse(path.read_text())) == []


def test_a_circle_is_found_in_both_orders():
    assert circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert circle({"c": {"b"}, "b": {"a"}, "a": {"c"}}) == ["a", "c", "b", "a"]
    assert circle({"a": {"b"}, "b": set(), "c": {"a", "b"}}) is None


def test_the_reader_sees_imports_inside_functions(tmp_path):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("from . import one\n")
    (package / "one.py").write_text("def f():\n    from . import two\n")
    (package / "two.py").write_text("from .one import f\n")
    edges = graph(tmp_path)
    assert edges["pkg.one"] == {"pkg.two"} and edges["pkg.two"] == {"pkg.one"}
    assert circle(edges) == ["pkg.one", "pkg.two", "pkg.one"]
    assert inner_imports(ast.parse((package / "one.py").read_text())) == [2]


def test_a_garbled_module_fails(tmp_path):
    (tmp_path / "bad.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        graph(tmp_path)

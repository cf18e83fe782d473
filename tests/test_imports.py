# ------------------------------------------------------------------
# test_imports.py  The package's own imports run one way
# ------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

PACKAGE = "tatune"
FOLDER  = Path(__file__).resolve().parents[1] / PACKAGE


def own_modules(folder=FOLDER):
    modules = {path.stem for path in folder.glob("*.py")}
    if not modules:
        raise AssertionError(f"no Python modules in {folder}")
    return modules


def imported(source, modules, package=PACKAGE):
    """Own modules that SOURCE imports anywhere, at module level or inside a function."""
    found = set()

    def add(dotted):
        parts = dotted.split(".")
        if parts[0] == package and len(parts) > 1 and parts[1] in modules:
            found.add(parts[1])

    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            for alias in node.names:
                add(alias.name)
        elif isinstance(node, ast.ImportFrom):

            # a relative import inside the package resolves against the package itself
            if node.level > 1:
                raise AssertionError(f"line {node.lineno}: import reaches above the package")
            base = package if node.level == 1 else ""
            if node.module:
                base = f"{base}.{node.module}" if base else node.module
            if base == package:
                for alias in node.names:
                    add(f"{package}.{alias.name}")
            else:
                add(base)
    return found


def import_graph(folder=FOLDER):
    modules = own_modules(folder)
    return {module: imported((folder / f"{module}.py").read_text(), modules) - {module} for module in modules}


def find_cycle(graph):
    """One cycle of the graph as a list of modules that ends where it starts, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        path.append(module)
        for child in sorted(graph.get(module, ())):
            if state.get(child) == "open":
                return path[path.index(child):] + [child]
            if child not in state:
                cycle = visit(child, path)
                if cycle:
                    return cycle
        path.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            cycle = visit(module, [])
            if cycle:
                return cycle
    return None


# ---------------------------------------------------------------- the package

def test_package_imports_have_no_cycle():
    graph = import_graph()
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle: " + " -> ".join(cycle)


def test_graph_sees_the_benches():
    graph = import_graph()
    assert {"run", "measure", "trim"} <= graph["bench"]
    assert "characterise" in graph["bench"]


# ---------------------------------------------------------------- the parser

def test_every_import_form_is_read():
    modules = {"bench", "run", "measure", "model", "counter", "trim"}
    source = """
import numpy as np
import tatune.trim
from tatune import measure
from tatune.model import Ladder
from .run import Run
from . import counter as cosim

def late():
    from .bench import ac
"""
    assert imported(source, modules) == {"trim", "measure", "model", "run", "counter", "bench"}


def test_cycle_through_a_function_import_is_found(tmp_path):
    (tmp_path / "first.py").write_text("from . import second\n")
    (tmp_path / "second.py").write_text("def late():\n    from .third import value\n")
    (tmp_path / "third.py").write_text("from tatune.first import anything\n")
    cycle = find_cycle(import_graph(tmp_path))
    assert cycle == ["first", "second", "third", "first"]


def test_one_way_imports_pass(tmp_path):
    (tmp_path / "top.py").write_text("from . import middle, bottom\n")
    (tmp_path / "middle.py").write_text("from .bottom import value\n")
    (tmp_path / "bottom.py").write_text("value = 1\n")
    assert find_cycle(import_graph(tmp_path)) is None


def test_empty_folder_fails(tmp_path):
    with pytest.raises(AssertionError, match="no Python modules"):
        import_graph(tmp_path)

"""Imports within the package run one way"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def module_names(folder, package):
    """Every module of the package under folder, by dotted name, with its file."""
    found = {}
    for path in sorted((Path(folder) / package).rglob("*.py")):
        parts = list(path.relative_to(folder).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts.pop()
        found[".".join(parts)] = path
    return found


def imported(name, path, modules):
    """The package modules that one module imports, at module level or inside a function."""
    is_package = path.name == "__init__.py"
    try:
        tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
    except (SyntaxError, UnicodeDecodeError) as error:
        raise AssertionError(f"{path} cannot be parsed: {error}") from None
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                # Resolve a relative import against the module's own package
                base = name.split(".") if is_package else name.split(".")[:-1]
                if node.level - 1 > len(base) - 1:
                    raise AssertionError(f"{path} line {node.lineno}: a relative import reaches above the package")
                base = base[:len(base) - (node.level - 1)]
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            targets = [source]
            targets += [f"{source}.{alias.name}" for alias in node.names if f"{source}.{alias.name}" in modules]
        else:
            continue
        for target in targets:
            # An import of a.b.c loads a, a.b and a.b.c
            parts = target.split(".")
            found.update(".".join(parts[:end]) for end in range(1, len(parts) + 1) if ".".join(parts[:end]) in modules)
    found.discard(name)
    return found


def import_graph(folder, package):
    modules = module_names(folder, package)
    return {name: imported(name, path, modules) for name, path in modules.items()}


def cycles(graph):
    """Each strongly connected group of more than one module (Tarjan), as one closed path through it."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for after in sorted(graph[node]):
            if after not in index:
                visit(after)
                low[node] = min(low[node], low[after])
            elif after in on_stack:
                low[node] = min(low[node], index[after])
        if low[node] == index[node]:
            group = []
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.append(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(set(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return [closed_path(graph, group) for group in groups]


def closed_path(graph, group):
    """A path from the group's first module back to itself through members of the group alone."""
    start = min(group)
    paths = {start: [start]}
    queue = [start]
    while queue:
        node = queue.pop(0)
        for after in sorted(graph[node] & group):
            if after == start:
                return paths[node] + [start]
            if after not in paths:
                paths[after] = paths[node] + [after]
                queue.append(after)
    raise AssertionError(f"no closed path through {sorted(group)}")


def test_the_package_imports_without_a_cycle():
    graph = import_graph(ROOT, "onsetcontour")
    print(f"imports: {len(graph)} modules, {sum(map(len, graph.values()))} imports within the package")
    assert "onsetcontour.solver.agreement" in graph and "onsetcontour.records" in graph["onsetcontour.characterise"]
    found = cycles(graph)
    assert not found, "import cycles: " + "; ".join(" -> ".join(path) for path in found)


def test_the_moved_helpers_sit_below_their_callers():
    graph = import_graph(ROOT, "onsetcontour")
    print("imports: records and spice import none of characterise, the solver's agreement and brackets, or the benchmark")
    upper = {"onsetcontour.characterise", "onsetcontour.solver.agreement", "onsetcontour.solver.brackets",
             "onsetcontour.benchmark", "onsetcontour.playback"}
    for lower in ("onsetcontour.records", "onsetcontour.spice"):
        assert not graph[lower] & upper, f"{lower} imports {sorted(graph[lower] & upper)}"
    assert "onsetcontour.records" in graph["onsetcontour.characterise"]
    assert "onsetcontour.records" in graph["onsetcontour.solver.agreement"]


def write_package(folder, files):
    for relative, text in files.items():
        path = folder / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


@pytest.mark.parametrize("first, second", [
    ("from . import second\n", "def late():\n    from .first import value\n"),
    ("import tiny.second\n", "from tiny import first\n"),
    ("def late():\n    from .inner import deep\n", "value = 1\n"),
])
def test_a_cycle_of_two_modules_is_found_and_named(tmp_path, first, second):
    print("imports: a tiny package whose two modules import each other fails, naming both")
    files = {"tiny/__init__.py": "", "tiny/first.py": first, "tiny/second.py": second,
             "tiny/inner/__init__.py": "", "tiny/inner/deep.py": "from ..first import late\n"}
    write_package(tmp_path, files)
    found = cycles(import_graph(tmp_path, "tiny"))
    assert len(found) == 1
    assert found[0][0] == found[0][-1] and set(found[0]) >= {"tiny.first"}


def test_a_package_that_imports_one_way_passes(tmp_path):
    print("imports: the same tiny package with its second module importing nothing back passes")
    write_package(tmp_path, {"tiny/__init__.py": "", "tiny/first.py": "from . import second\n",
                             "tiny/second.py": "import os\nfrom os import path\n"})
    graph = import_graph(tmp_path, "tiny")
    assert graph["tiny.first"] == {"tiny", "tiny.second"} and cycles(graph) == []


def test_a_module_that_cannot_be_parsed_fails(tmp_path):
    print("imports: a module with a syntax error fails the check, never passes it")
    write_package(tmp_path, {"tiny/__init__.py": "", "tiny/first.py": "from . import (\n"})
    with pytest.raises(AssertionError, match="first.py cannot be parsed"):
        import_graph(tmp_path, "tiny")

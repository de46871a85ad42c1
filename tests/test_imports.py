"""The package's modules import one another without a circle, imports inside functions included."""

import ast
from pathlib import Path

SOURCE = Path(__file__).parents[1] / "src" / "ugrol"


def graph():
    modules = {path.stem for path in SOURCE.glob("*.py")}
    edges = {}
    for path in SOURCE.glob("*.py"):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    found.add(node.module.split(".")[0])
                else:
                    found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("ugrol."):
                found.add(node.module.split(".")[1])
        edges[path.stem] = (found & modules) - {path.stem, "__init__"}
    return edges


def circles(edges):
    """Every module that can reach itself, with one path that shows it."""
    found = {}
    for start in edges:
        stack = [(start, [start])]
        seen = set()
        while stack:
            node, path = stack.pop()
            for nxt in edges[node]:
                if nxt == start:
                    found[start] = path + [start]
                elif nxt not in seen:
                    seen.add(nxt)
                    stack.append((nxt, path + [nxt]))
    return found


def test_no_import_circle():
    found = circles(graph())
    assert not found, "\n".join(" -> ".join(path) for path in found.values())


def test_a_circle_is_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}).keys() == {"a", "b", "c"}
    assert circles({"a": {"b"}, "b": set()}) == {}

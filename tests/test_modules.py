# Package imports

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "egcapwatch"


def imported(path):
    """Package modules that one module imports, at any depth of its body."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found |= {alias.name for alias in node.names}
    return found


def graph():
    return {path.stem: imported(path) for path in sorted(PACKAGE.glob("*.py"))}


def circles(edges):
    """Every module that reaches itself through the package's imports."""
    found = []
    for start in edges:
        seen, stack = set(), list(edges[start])
        while stack:
            name = stack.pop()
            if name == start:
                found.append(start)
                break
            if name not in seen:
                seen.add(name)
                stack.extend(edges.get(name, ()))
    return found


def test_no_import_circle():
    edges = graph()
    for name, targets in edges.items():
        print(f"{name}: {', '.join(sorted(targets)) or '-'}")
    assert "latch" not in edges
    assert circles(edges) == []


def test_circle_is_found_in_either_order():
    assert circles({"first": {"second"}, "second": {"first"}}) == ["first", "second"]
    assert circles({"second": {"first"}, "first": {"second"}}) == ["second", "first"]
    assert circles({"first": {"second"}, "second": {"third"}, "third": set()}) == []
    assert circles({"first": {"first"}}) == ["first"]

"""Tests of the package's import graph"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "honsar"


def imported_modules(path):
    """Every module name that a source file imports, at any depth of its code."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
    return names


def test_the_package_imports_no_bench():
    sources = sorted(PACKAGE.glob("*.py"))
    assert sources, "the package holds no source"
    for path in sources:
        benches = sorted(name for name in imported_modules(path) if name.split(".")[0] == "benches")
        assert not benches, f"{path.name} imports {', '.join(benches)}"

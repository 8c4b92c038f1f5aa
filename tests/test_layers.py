import ast
from pathlib import Path

MEASURE = Path(__file__).resolve().parent.parent / "measure"


def imported_packages(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module.split(".")[0])
    return names


def test_measure_never_imports_the_trim():
    sources = sorted(MEASURE.glob("*.py"))
    assert len(sources) > 5
    for path in sources:
        assert "trim" not in imported_packages(path), path.name


def test_measure_never_imports_the_model():
    for path in sorted(MEASURE.glob("*.py")):
        assert "model" not in imported_packages(path), path.name

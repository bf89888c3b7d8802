import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def imported_modules(path):
    tree = ast.parse(path.read_text(), filename=str(path))
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            yield node.module


def test_nothing_below_the_benches_imports_a_bench():
    files = sorted((ROOT / "sim").glob("*.py")) + sorted((ROOT / "model").glob("*.py"))
    assert len(files) > 10
    offenders = [f"{path.relative_to(ROOT)} imports {name}" for path in files for name in imported_modules(path)
                 if name == "benches" or name.startswith("benches.")]
    assert offenders == []


def test_the_layering_check_sees_a_bench_import(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text("import numpy\n\ndef f():\n    from benches import tuning\n    return tuning\n")
    assert "benches" in list(imported_modules(planted))

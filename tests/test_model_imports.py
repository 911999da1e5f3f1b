import ast
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"


def imported_modules(source, package="model"):
    """Every module named by an import statement in source, at any depth, relative imports resolved."""
    parts = package.split(".")
    names = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = parts[:len(parts) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            names += [f"{module}.{alias.name}".lstrip(".") for alias in node.names]
    return names


def bench_imports(source):
    return [name for name in imported_modules(source) if name.split(".")[0] == "benches"]


def test_a_bench_import_is_found():
    source = "import numpy\n\ndef fit():\n    from benches.blocks import tx\n    from .. import benches\n"
    assert bench_imports(source) == ["benches.blocks.tx", "benches"]
    assert bench_imports("from model import coil\nfrom thocs import spice\n") == []


def test_the_model_imports_no_bench():
    sources = sorted(MODEL.glob("*.py"))
    assert {path.name for path in sources} >= {"link.py", "rows.py", "loop.py", "coil.py"}
    found = {path.name: bench_imports(path.read_text()) for path in sources}
    assert {name: modules for name, modules in found.items() if modules} == {}


def test_importing_the_model_loads_no_bench():
    # thocs is shared, so a bench reached through it would slip past the parse above
    script = ("import sys\nimport model.link, model.rows, model.loop, model.coil\n"
              "print(sorted(name for name in sys.modules if name.split('.')[0] == 'benches'))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "[]"

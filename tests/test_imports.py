import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# Procedure and measurement, below the model; every other module of skybisar is a command bench.
LOWER = ["array_netlist", "bench", "codes", "decks", "spectrum", "spice", "switch_distortion", "trim"]


def imported(path):
    """Modules of skybisar and model that a file imports, as 'package.module'."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            package = node.module.split(".")[0]
            if package in ("skybisar", "model"):
                if node.module == package:
                    found.update(f"{package}.{alias.name}" for alias in node.names)
                else:
                    found.add(node.module)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.split(".")[0] in ("skybisar", "model"))
    return found


def test_lower_modules_exist():
    missing = [name for name in LOWER if not (ROOT / "skybisar" / f"{name}.py").is_file()]
    assert not missing


@pytest.mark.parametrize("name", LOWER)
def test_procedure_and_measurement_import_only_each_other(name):
    above = imported(ROOT / "skybisar" / f"{name}.py") - {f"skybisar.{lower}" for lower in LOWER}
    assert not above


@pytest.mark.parametrize("path", sorted((ROOT / "model").glob("*.py")), ids=lambda path: path.name)
def test_model_imports_no_command_bench(path):
    allowed = {f"skybisar.{lower}" for lower in LOWER} | {f"model.{p.stem}" for p in (ROOT / "model").glob("*.py")}
    assert not imported(path) - allowed


def test_importing_the_model_loads_no_command_bench():
    script = ("import sys, model.converter, model.measure, model.parameters, model.selection; "
              "print(' '.join(sorted(m for m in sys.modules if m.startswith('skybisar.'))))")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    loaded = set(result.stdout.split())
    assert loaded and loaded <= {f"skybisar.{lower}" for lower in LOWER}


def test_imports_are_read_from_both_statement_forms(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("import skybisar.trim_bench\nfrom skybisar import codes, model_bench\nfrom model.converter import x\n"
                      "import numpy\n")
    assert imported(source) == {"skybisar.trim_bench", "skybisar.codes", "skybisar.model_bench", "model.converter"}

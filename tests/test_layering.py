import ast
import subprocess
import sys
from pathlib import Path

import pytest

DESIGN = Path(__file__).resolve().parents[1] / "src" / "tidegen" / "design"
MODULES = sorted(path.stem for path in DESIGN.glob("*.py") if path.stem != "__init__")


def imported(path: Path) -> set[str]:
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


@pytest.mark.parametrize("module", MODULES)
def test_design_imports_no_measurement(module):
    found = sorted(name for name in imported(DESIGN / f"{module}.py") if name == "tidegen.measure" or name.startswith("tidegen.measure."))
    assert not found, f"tidegen.design.{module} imports {', '.join(found)}"


def test_design_loads_without_measurement():
    loads = "; ".join(f"import tidegen.design.{module}" for module in MODULES)
    script = f"import sys; {loads}; print(sorted(name for name in sys.modules if name.startswith('tidegen.measure')))"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"


def test_measurement_keeps_its_figure_reader():
    from tidegen.measure.figures import MeasureError, read_figures

    assert read_figures("gain = 2.5\n", ["gain"]) == {"gain": 2.5}
    with pytest.raises(MeasureError, match="printed 0 times"):
        read_figures("", ["gain"])

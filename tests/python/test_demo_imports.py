import importlib.util
from pathlib import Path

DEMO = Path(__file__).resolve().parents[2] / "python" / "demo.py"


def test_demo_imports_load():
    spec = importlib.util.spec_from_file_location("demo", DEMO)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert callable(module.main)

# ------------------------------------------------------------------------------
# tool_modules.py  tools/ scripts loaded as modules for the tests
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, REPO / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module

# Test helpers

import importlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def bench_module(name):
    """Import a script of benches/ as a module, the way it imports its neighbours."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    return importlib.import_module(name)

# ----------------------------------------------------------------------------
# bench_module.py: a bench script loaded as a module
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    """benches/NAME.py as a module named NAME_bench."""
    spec = importlib.util.spec_from_file_location("%s_bench" % name, BENCHES / ("%s.py" % name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

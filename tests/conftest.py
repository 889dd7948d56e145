import os
import sys
from pathlib import Path

import pytest

# Import the package from this tree, also where signoff runs a fault in a copy of it.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from whetleak import config, netlist  # noqa: E402
from whetleak.steps import extract_path, models_path

MACRO = config.MACROS[0]
TT = config.CORNERS["tt"]


# One test worker per core that this process may use, as whetleak counts its --jobs. psutil,
# where installed, would give xdist the whole machine's cores under taskset.
def pytest_xdist_auto_num_workers(config):
    return len(os.sched_getaffinity(0))


@pytest.fixture(scope="session")
def extraction():
    return netlist.extract(config.macro_netlist(MACRO), MACRO)


@pytest.fixture(scope="session")
def built_models():
    """The CI sample's fit, which `whetleak run --ci` leaves in build/."""
    from whetleak import fit
    path = models_path(MACRO, TT)
    if not path.exists() or not extract_path(MACRO).exists():
        pytest.fail(f"{path} is missing: run `whetleak run --ci` before the tests")
    return fit.load_models(path)

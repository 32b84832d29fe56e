# Shared test fixtures

from pathlib import Path

import pytest

from egcapwatch import config

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ["sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]


@pytest.fixture(scope="session")
def load_config():
    """Load a run configuration for the fixed sample, once per session."""
    loaded = {}

    def load(name):
        if name not in loaded:
            loaded[name] = config.load(name, cells=SAMPLE, directory=ROOT / "configs",
                                       kit_cache=ROOT / "build" / "kit")
        return loaded[name]

    return load


@pytest.fixture
def cases():
    return Path(__file__).resolve().parent / "cases"

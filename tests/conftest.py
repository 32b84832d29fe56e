# Shared test fixtures

import os
import shutil
from pathlib import Path

import pytest

from egcapwatch import config

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = list(config.cell_entries(ROOT / "configs" / "cells.toml"))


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


@pytest.fixture
def copied_models(tmp_path):
    """A copy of the kit's combined model library, and signoff-typical pointed at it."""
    kit_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    root = tmp_path / "sky130A"
    library = root / "libs.tech" / "combined"
    shutil.copytree(kit_root / "libs.tech" / "combined", library)
    (root / "libs.ref").symlink_to(kit_root / "libs.ref")
    loaded = config.load("signoff-typical")
    loaded.models = str(library / "sky130.lib.spice")
    return library, loaded

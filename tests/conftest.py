# Shared test fixtures

from pathlib import Path

import pytest

from egcapwatch import config

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = list(config.sample(ROOT / "configs" / "cells.toml"))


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

# Shared test fixtures

import os
import shutil
from pathlib import Path

import pytest
import stores

from egcapwatch import cache, config

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = list(config.cell_entries(ROOT / "configs" / "cells.toml"))

# Share the cores among the xdist workers, so that the ngspice sessions of all the
# workers together never outnumber the cores that this run may use
if "PYTEST_XDIST_WORKER" in os.environ:
    WORKERS = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    os.environ["JOBS"] = str(max(1, len(os.sched_getaffinity(0)) // WORKERS))

# Hold ngspice to one thread where a test's own deck does not set num_threads=1. The
# OpenMP build then runs two threads whatever OMP_NUM_THREADS says, and two such decks
# side by side on two cores took a hundred times longer in their transient analysis.
os.environ["OMP_THREAD_LIMIT"] = "1"


@pytest.fixture(scope="session", autouse=True)
def shared_cache_kept():
    """Fail a test that writes the shared result cache, which every worker reads."""
    put = cache.Cache.put

    def checked(store, name, values):
        assert not stores.is_shared(store), (f"a test wrote {store.path(name)} in the shared"
                                             " cache: give it the own_store fixture")
        put(store, name, values)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(cache.Cache, "put", checked)
        yield


@pytest.fixture
def own_store(tmp_path):
    """The shared result cache to read, with every miss stored under the test's folder."""
    return stores.OwnStore(tmp_path / "cache")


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

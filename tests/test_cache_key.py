# Cache key of a real deck against a copied model library

import os
import shutil
from pathlib import Path

import pytest

from egcapwatch import arcs, cache, config as config_module, session

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


@pytest.fixture
def copied(tmp_path):
    """An arc point whose deck reads a copy of the combined model library."""
    root = tmp_path / "sky130A"
    library = root / "libs.tech" / "combined"
    shutil.copytree(KIT / "libs.tech" / "combined", library)
    (root / "libs.ref").symlink_to(KIT / "libs.ref")
    config = config_module.load("signoff-typical")
    config.models = str(library / "sky130.lib.spice")
    cell = config.cells["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
    arc = arcs.Arc(config, cell, "Y", "A")
    point = arc.point("p0", 0.1e-9, 5e-15, 1e-9, 1e-12)
    version = cache.ngspice_version()

    def key():
        return session.point_key("arc.sp", arc.frame, point, version)

    return library, key


def test_one_changed_byte_in_a_copied_model_file_changes_the_key(copied):
    library, key = copied
    before = key()
    assert key() == before

    # Change one digit of a parameter that the tt section reaches
    card = library / "continuous" / "parameters_fet_tt.spice"
    text = card.read_text()
    position = next(i for i, c in enumerate(text) if c.isdigit() and i > len(text) // 2)
    changed = "1" if text[position] != "1" else "2"
    card.write_text(text[:position] + changed + text[position + 1:])
    print(f"changed byte {position} of {card.name}")
    assert key() != before


def test_a_file_outside_the_section_leaves_the_key(copied):
    library, key = copied
    before = key()

    # The ss parameters belong to another section, so the tt key must stay
    card = library / "continuous" / "parameters_fet_ss.spice"
    card.write_text(card.read_text() + "\n* edited\n")
    assert key() == before

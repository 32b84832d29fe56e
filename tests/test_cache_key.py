# Cache key of a real deck against copied kit files

import os
import re
import shutil
from pathlib import Path

import pytest

from egcapwatch import arcs, cache, config as config_module, session

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


@pytest.fixture
def copied(copied_models):
    """An arc point whose deck reads a copy of the combined model library."""
    library, config = copied_models
    cell = config.cells["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
    arc = arcs.Arc(config, cell, "Y", "A")
    point, _ = arc.points("p0", 0.1e-9, 5e-15, 1e-9, 1e-12)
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


# Start-up file

@pytest.fixture
def startup_copy(tmp_path):
    """The key of an arc point at a configuration that names a copy of the kit's spinit."""
    spinit = tmp_path / "spinit"
    shutil.copy(KIT / "libs.tech" / "ngspice" / "spinit", spinit)

    # Point a copy of signoff-typical at the copied file
    text = Path("configs/signoff-typical.toml").read_text()
    line = re.compile(r"^startup\s*=.*$", re.MULTILINE)
    assert line.search(text), "configs/signoff-typical.toml names no ngspice start-up file"
    folder = tmp_path / "configs"
    folder.mkdir()
    (folder / "signoff-typical.toml").write_text(line.sub(f'startup = "{spinit}"', text))
    shutil.copy("configs/waveform.toml", folder)

    def key():
        config = config_module.load("signoff-typical", directory=folder)
        assert config.startup == str(spinit)
        return arc_key(config)

    return spinit, key


def arc_key(config):
    cell = config.cells["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
    arc = arcs.Arc(config, cell, "Y", "A")
    point, _ = arc.points("p0", 0.1e-9, 5e-15, 1e-9, 1e-12)
    return session.point_key("arc.sp", arc.frame, point, cache.ngspice_version())


@pytest.mark.parametrize("edit", ["appended", "comment"])
def test_one_changed_line_of_the_start_up_file_changes_the_key(startup_copy, edit):
    spinit, key = startup_copy
    text = spinit.read_text()
    before = key()

    # An unchanged copy holds the same text as the kit's own file
    assert before == arc_key(config_module.load("signoff-typical"))
    assert key() == before

    # Append a line that repeats one, or reword a comment
    if edit == "appended":
        changed = text + "set ng_nomodcheck\nset ng_nomodcheck\n"
    else:
        assert "* ngspice initialization" in text, f"{spinit} has no title comment"
        changed = text.replace("* ngspice initialization", "* ngspice initialisation", 1)
    spinit.write_text(changed)
    print(f"{edit}: {before[:12]} becomes {key()[:12]}")
    assert key() != before

    spinit.write_text(text)
    assert key() == before


@pytest.mark.parametrize("startup", [None, ""])
def test_a_deck_without_a_start_up_file_raises(tmp_path, startup):
    config = config_module.load("signoff-typical")
    cell = config.cells["sky130_fd_sc_hd__lpflow_clkinvkapwr_8"]
    arc = arcs.Arc(config, cell, "Y", "A")
    point, _ = arc.points("p0", 0.1e-9, 5e-15, 1e-9, 1e-12)
    frame = dict(arc.frame)
    if startup is None:
        del frame["startup"]
    else:
        frame["startup"] = startup

    with pytest.raises(session.RunError, match="start-up"):
        session.point_key("arc.sp", frame, point, cache.ngspice_version())

    # The run must stop before it makes a run folder
    with pytest.raises(session.RunError, match="start-up"):
        session.run("arc.sp", frame, [point], tmp_path / "run",
                    store=cache.Cache(tmp_path / "cache"), workers=1)
    assert not (tmp_path / "run").exists()

# Run configuration tests

import os
import shutil
import tomllib
from pathlib import Path

import pytest

from egcapwatch import config, kit

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = (ROOT / "configs" / "signoff-typical.toml").read_text()
STEM = tomllib.loads(TEMPLATE)["liberty"]
METHOD = 'method = "gear"\n'
OPTIONS = "options = { reltol = 1e-3, abstol = 1e-12, vntol = 1e-6, itl1 = 500, itl4 = 50 }\n"
STARTUP = 'startup = "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"\n'


@pytest.fixture(scope="module")
def kit_json(tmp_path_factory):
    """Kit facts of the typical Liberty, read once and copied into each test's folder."""
    folder = tmp_path_factory.mktemp("kit")
    seed = ROOT / "build" / "kit" / f"{STEM}.json"
    if seed.is_file():
        shutil.copy(seed, folder)
    kit.load_liberty(STEM, [], folder)
    return folder / f"{STEM}.json"


def edited(old, new):
    assert TEMPLATE.count(old) == 1, f"signoff-typical.toml no longer holds {old!r}"
    return TEMPLATE.replace(old, new)


def load(tmp_path, kit_json, name, text):
    print(f"loading {name}")
    (tmp_path / f"{name}.toml").write_text(text)
    shutil.copy(ROOT / "configs" / "waveform.toml", tmp_path)
    (tmp_path / "kit").mkdir(exist_ok=True)
    shutil.copy(kit_json, tmp_path / "kit")
    return config.load(name, cells=[], directory=tmp_path, kit_cache=tmp_path / "kit")


def test_copy_loads(tmp_path, kit_json):
    loaded = load(tmp_path, kit_json, "copy", TEMPLATE)
    assert loaded.liberty == STEM
    assert loaded.method == "gear"
    assert loaded.options["reltol"] == 1e-3
    assert loaded.startup == os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/ngspice/spinit")
    assert loaded.startup_text == Path(loaded.startup).read_text()
    assert loaded.option_line().endswith("method=gear")


def test_trap_loads(tmp_path, kit_json):
    loaded = load(tmp_path, kit_json, "trap", edited(METHOD, 'method = "trap"\n'))
    assert loaded.method == "trap"


def test_startup_copy_loads(tmp_path, kit_json):
    # Mark the copy so that its text cannot be mistaken for the kit's own file
    kit_file = kit.pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    copied = tmp_path / "spinit"
    copied.write_text(kit_file.read_text() + "* bench copy\n")
    loaded = load(tmp_path, kit_json, "startup-copy", edited(STARTUP, f'startup = "{copied}"\n'))
    assert loaded.startup == str(copied)
    assert loaded.startup_text == copied.read_text()
    assert loaded.startup_text.endswith("* bench copy\n")


BROKEN = [
    ("no-ngspice", "[ngspice]\n" + OPTIONS + METHOD + STARTUP, "", "missing key 'ngspice'"),
    ("no-method", METHOD, "", "missing key 'method'"),
    ("no-options", OPTIONS, "", "missing key 'options'"),
    ("empty-options", OPTIONS, "options = {}\n", "needs options"),
    ("methd", METHOD, 'methd = "gear"\n', "missing key 'method'"),
    ("extra-methd", METHOD, METHOD + 'methd = "gear"\n', r"unknown \[ngspice\] keys \['methd'\]"),
    ("euler", METHOD, 'method = "euler"\n', "gear or trap"),
    ("no-startup-file", STARTUP, 'startup = "$PDK_ROOT/sky130A/libs.tech/ngspice/nokit"\n',
     "start-up file .*nokit"),
    ("unset-variable", STARTUP, 'startup = "$NOKIT_ROOT/spinit"\n', "start-up file"),
]


@pytest.mark.parametrize("name, old, new, message", BROKEN,
                         ids=[case[0] for case in BROKEN])
def test_broken_configuration(tmp_path, kit_json, monkeypatch, name, old, new, message):
    monkeypatch.delenv("NOKIT_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match=message):
        load(tmp_path, kit_json, name, edited(old, new))


def test_startup_folder_is_unreadable(tmp_path, kit_json):
    with pytest.raises(config.ConfigError, match="start-up file"):
        load(tmp_path, kit_json, "startup-folder", edited(STARTUP, f'startup = "{tmp_path}"\n'))


def test_missing_configuration(tmp_path):
    with pytest.raises(config.ConfigError, match="no run configuration"):
        config.load("nokit", cells=[], directory=tmp_path, kit_cache=tmp_path / "kit")


def test_missing_or_garbled_driver_edge_fails(tmp_path, kit_json):
    load(tmp_path, kit_json, "copy", TEMPLATE)
    (tmp_path / "waveform.toml").unlink()
    with pytest.raises(config.ConfigError, match="waveform.toml"):
        config.load("copy", cells=[], directory=tmp_path, kit_cache=tmp_path / "kit")
    (tmp_path / "waveform.toml").write_text("points = [[0, 0], [1, 0.5]]\n")
    with pytest.raises(config.ConfigError, match="ends at share 1"):
        config.load("copy", cells=[], directory=tmp_path, kit_cache=tmp_path / "kit")

# Start-up file against the one in HOME

import os
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import arcs, cache, config as config_module, grids, session

CONFIG = "fast-cold"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ARC = "A_Y"
SLEW_NS = 0.650743
LOAD_PF = 0.483814
LIBRARY = Path(f"build/lib/{CONFIG}/egcapwatch__{CONFIG}.lib")
SAME_NS = 1e-9
MOVE_PCT = 0.5

# A HOME file without ngbehavior=hsa puts ngspice in another compatibility mode for the
# kit's netlists. At this point it moved rise_transition from 0.425478 ns to 0.435649 ns
# (2.4%) and cell_rise from 0.541885 ns to 0.545802 ns (0.7%). A file that sets
# ngbehavior=ps or lt instead stops the deck at the .lib line, which gives no figure.
CONFLICTING = "* start-up file of another project\nset ngbehavior=ki\n"


@pytest.fixture(scope="module")
def setting():
    """The arc and its committed grid record, which must hold the point."""
    config = config_module.load(CONFIG)
    arc = arcs.Arc(config, config.cells[CELL], "Y", "A")
    record = grids.lookup(grids.read(arcs.GRIDS), CONFIG, CELL).get(ARC)
    assert record is not None, f"{arcs.GRIDS} holds no {CONFIG} {CELL} {ARC}: run make refine"
    assert record["key"] == arcs.deck_key(arc), f"{arcs.GRIDS} was refined under other decks"
    assert SLEW_NS in record["index_1"] and LOAD_PF in record["index_2"]
    return config, arc, record


def measure(setting, folder):
    """The point's four tables in ns, from a fresh cache, so that ngspice runs."""
    config, arc, record = setting
    store = cache.Cache(folder / "cache")
    characteriser = arcs.Characteriser(arc, folder / "run", store=store)
    characteriser.calibration = record["calibration"]
    characteriser.simulate([(SLEW_NS, LOAD_PF)], "point")
    assert list(store.root.rglob("*.json")), "the point came from no ngspice run"

    # Check that every worker folder got the configuration's start-up file
    spiceinits = list((folder / "run" / "point").glob("worker*/.spiceinit"))
    assert spiceinits
    assert all(path.read_text() == config.startup_text for path in spiceinits)
    return characteriser, characteriser.results[(SLEW_NS, LOAD_PF)]


def home(folder, text=None):
    folder.mkdir(parents=True)
    if text is not None:
        (folder / ".spiceinit").write_text(text)
    return folder


def show(label, figures):
    print(f"{label}: " + ", ".join(f"{name} {figures[name]:.6f} ns" for name in arcs.TABLES))


def written(path):
    """The four tables of the arc at the point, as the built Liberty holds them."""
    assert path.is_file(), f"{path} is missing: run make sample before the tests"
    library = parse_liberty(path.read_text())
    cell = library.get_groups("cell", CELL)
    assert cell, f"{path} has no cell {CELL}"
    found = {}
    for pin in cell[0].get_groups("pin", "Y"):
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') != "A":
                continue
            for name in arcs.TABLES:
                table = timing.get_group(name)
                slews = [float(value) for value in table.get_array("index_1").flatten()]
                loads = [float(value) for value in table.get_array("index_2").flatten()]
                values = table.get_array("values")
                found[name] = float(values[slews.index(SLEW_NS)][loads.index(LOAD_PF)])
    assert sorted(found) == sorted(arcs.TABLES), f"{path}: no A to Y tables of {CELL}"
    return found


@pytest.mark.ngspice
def test_home_start_up_file_moves_nothing(setting, tmp_path, monkeypatch):
    # Measure with a conflicting file in HOME, then with an empty HOME
    monkeypatch.setenv("HOME", str(home(tmp_path / "conflicting_home", CONFLICTING)))
    characteriser, conflicting = measure(setting, tmp_path / "conflicting")
    show("conflicting HOME", conflicting)
    monkeypatch.setenv("HOME", str(home(tmp_path / "empty_home")))
    _, clean = measure(setting, tmp_path / "clean")
    show("empty HOME", clean)
    for name in arcs.TABLES:
        assert abs(conflicting[name] - clean[name]) <= SAME_NS, name

    # Compare with the built Liberty, which writes six significant digits
    library = written(LIBRARY)
    show("built Liberty", library)
    for name in arcs.TABLES:
        assert float(f"{clean[name]:.6g}") == library[name], name

    # Run the same deck where the folder has no .spiceinit, so HOME's file is read
    config, arc, _ = setting
    request = characteriser.request(SLEW_NS * 1e-9, LOAD_PF * 1e-12)
    points = arc.points(*request)
    folder = tmp_path / "unprepared"
    folder.mkdir()
    (folder / "deck.sp").write_text(session.render("arc.sp", arc.frame, points))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=600,
                            env=dict(os.environ, HOME=str(tmp_path / "conflicting_home")))
    assert not (folder / ".spiceinit").exists()
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    values = session.parse(output, points, str(folder / "deck.sp"))
    moved = arc.tables(arcs.merged(arc, [request[0]], values)[request[0]])
    show("conflicting HOME, no .spiceinit", moved)
    shifts = {name: abs(moved[name] - clean[name]) / abs(clean[name]) * 100
              for name in arcs.TABLES}
    print("moved by " + ", ".join(f"{name} {shifts[name]:.2f}%" for name in arcs.TABLES))
    assert shifts["rise_transition"] > MOVE_PCT

# Step and window convergence

import pytest

from egcapwatch import arcs, capacitance, config as config_module, grids, session

# The latch's D does not return to its starting state, so its window is held here too
CELLS = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
         "sky130_fd_sc_hd__lpflow_inputisolatch_1")
CAP_FLOOR_FF = 0.0025
CAP_PCT = 0.5
TIME_FLOOR_NS = 0.0001
TIME_PCT = 0.5


def close(a, b, pct, floor):
    return abs(a - b) <= max(pct / 100 * abs(b), floor)


def time_misses(nominal, varied):
    """Every table value of the varied run outside the time limit around the nominal one."""
    misses = []
    for ident, tables in nominal.items():
        for table, value in tables.items():
            other = varied[ident][table]
            line = f"{ident} {table}: {value * 1e3:.4f} ps against {other * 1e3:.4f} ps"
            print(line)
            if not close(other, value, TIME_PCT, TIME_FLOOR_NS):
                misses.append(line)
    return misses


def capacitances(record):
    for copy in ("switching", "held", "switching_transition", "held_transition",
                 "switching_bounded"):
        for edge in ("rise", "fall"):
            yield f"{copy} {edge}", record[copy][edge]


def compare_capacitance(config_name, tmp_path, store, window_factor=1, step_factor=1):
    """Capacitances at the nominal window and step against one or both scaled."""
    config = config_module.load(config_name)
    _, window, step = capacitance.settings(config)
    varied_window = window_factor * window
    varied_step = step_factor * step
    misses = []
    for name in CELLS:
        cell = config.cells[name]
        print(f"{config_name} {name}: window {window * 1e9:g} ns and step {step * 1e12:g} ps,"
              f" against {varied_window * 1e9:g} ns and {varied_step * 1e12:g} ps")

        # Pass both settings, because the default step follows the window
        nominal = capacitance.measure(config, cell, tmp_path / name / "nominal",
                                      window=window, step=step, store=store)
        varied = capacitance.measure(config, cell, tmp_path / name / "varied",
                                     window=varied_window, step=varied_step, store=store)
        for pin in nominal:
            for (label, a), (_, b) in zip(capacitances(nominal[pin]), capacitances(varied[pin])):
                print(f"{name} {pin} {label}: {a:.5f} fF against {b:.5f} fF")
                if not close(b, a, CAP_PCT, CAP_FLOOR_FF):
                    misses.append(f"{name} {pin} {label}: {a:.5f} fF against {b:.5f} fF")
    return misses


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot"])
def test_halving_the_step_moves_no_capacitance(config_name, tmp_path, own_store):
    assert compare_capacitance(config_name, tmp_path, own_store, step_factor=0.5) == []


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot"])
def test_doubling_the_window_moves_no_capacitance(config_name, tmp_path, own_store):
    assert compare_capacitance(config_name, tmp_path, own_store, window_factor=2) == []


# Points of clkinvkapwr_8 A to Y in ns and pF. At signoff-typical one lies near the zero
# crossing of cell_fall at 0.5 fF. At slow-hot they reach the grid's largest slew and load.
ARC_POINTS = {
    "signoff-typical": [(0.01, 0.0005), (1.0, 0.0005), (1.5, 0.0005), (0.2823, 0.0267),
                        (0.0531, 1.42457), (1.5, 1.42457)],
    "slow-hot": [(0.01, 0.0005), (5.0, 0.0005), (0.01, 2.82517), (5.0, 2.82517),
                 (0.629961, 0.158618)],
}
CROSSING = {"signoff-typical": "p1"}


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", sorted(ARC_POINTS))
def test_halving_the_step_moves_no_time(config_name, tmp_path, own_store):
    config = config_module.load(config_name)
    name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
    arc = arcs.Arc(config, config.cells[name], "Y", "A")

    # Take the calibration from the committed grid, which must match the current decks
    record = grids.lookup(grids.read(arcs.GRIDS), config_name, name).get(arc.name)
    assert record is not None, f"{arcs.GRIDS} holds no {config_name} {name} {arc.name}"
    assert record["key"] == arcs.deck_key(arc), f"{arcs.GRIDS} was refined under other decks"
    characteriser = arcs.Characteriser(arc, tmp_path / "arc", own_store)
    characteriser.calibration = record["calibration"]

    results = {}
    for factor in (1, 0.5):
        points, idents = [], []
        for number, (slew, load) in enumerate(ARC_POINTS[config_name]):
            _, slew_s, load_f, settle, step = characteriser.request(slew * 1e-9, load * 1e-12)
            points += arc.points(f"p{number}", slew_s, load_f, settle, step * factor)
            idents.append(f"p{number}")
        print(f"{config_name}: arc points at {factor} of the step")
        values = session.run("arc.sp", arc.frame, points, tmp_path / f"step{factor}",
                             store=own_store)
        values = arcs.merged(arc, idents, values)
        results[factor] = {ident: arc.tables(values[ident]) for ident in idents}

    # Check the zero crossing where the configuration has one
    if config_name in CROSSING:
        crossing = results[1][CROSSING[config_name]]["cell_fall"]
        assert abs(crossing) < 0.01, (f"cell_fall at (1.0 ns, 0.5 fF) is {crossing} ns,"
                                      " not near zero")

    assert time_misses(results[1], results[0.5]) == []


# The latch's enable arc starts each run transparent, then holds the closed latch for a
# settle time before D moves and again before it opens. Doubling both holds must move
# nothing, or the held state was not yet settled.
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot"])
def test_doubling_the_latch_hold_moves_no_time(config_name, tmp_path, own_store):
    config = config_module.load(config_name)
    cell = config.cells[LATCH]
    arc = next(arc for arc, _, _ in arcs.cell_arcs(config, cell)
               if isinstance(arc, arcs.EnableArc))
    record = arcs.committed_grid(arc, grids.lookup(grids.read(arcs.GRIDS), config_name, LATCH))
    characteriser = arcs.Characteriser(arc, tmp_path / "arc", own_store)
    characteriser.calibration = record["calibration"]
    slews, loads = record["index_1"], record["index_2"]
    corners = [(slews[0], loads[0]), (slews[-1], loads[0]), (slews[-1], loads[-1])]

    results = {}
    for factor in (1, 2):
        points, idents = [], []
        for slew, load in corners:
            ident, slew_s, load_f, settle, step = characteriser.request(slew * 1e-9,
                                                                        load * 1e-12)
            ramp = arc.ramp(slew_s)
            held = factor * (ramp + settle) - ramp
            points += arc.points(ident, slew_s, load_f, held, step)
            idents.append(ident)
        print(f"{config_name}: enable arc points with {factor} times the hold")
        values = session.run(arc.template, arc.frame, points, tmp_path / f"hold{factor}",
                             store=own_store)
        values = arcs.merged(arc, idents, values)
        results[factor] = {ident: arc.tables(values[ident]) for ident in idents}

    assert time_misses(results[1], results[2]) == []

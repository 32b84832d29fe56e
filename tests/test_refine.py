# Refinement picks and limits

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from egcapwatch import arcs, config as config_module, grids

ROOT = Path(__file__).resolve().parents[1]

# Small grid, slews in ns and loads in pF
SLEWS = [0.05, 0.45]
LOADS = [0.001, 0.011]
CENTRE = (0.25, 0.006)
SLEW_EDGE = (0.25, 0.001)
LOAD_EDGE = (0.05, 0.006)
FAR_LOAD_EDGE = (0.45, 0.006)

# Three by three grid with midpoints exact in binary
WIDE_SLEWS = [0.0625, 0.25, 1.5]
WIDE_LOADS = [0.0009765625, 0.00390625, 0.0625]

# Offset, slew, load and cross terms of each table, in ns
SURFACES = {
    "cell_rise": (0.05, 0.3, 4.0, 1.5),
    "cell_fall": (0.04, 0.25, 3.0, 2.0),
    "rise_transition": (0.004, 0.02, 1.0, 0.1),
    "fall_transition": (0.003, 0.03, 1.0, 0.1),
}


def bilinear(name, slew, load):
    offset, per_slew, per_load, cross = SURFACES[name]
    return offset + per_slew * slew + per_load * load + cross * slew * load


def surface(slews, loads, shape=bilinear):
    """Tables on the breakpoints and simulated values at every grid point and probe."""
    points = [(slew, load) for slew in slews for load in loads]
    points += [point for point, _ in arcs.probes(slews, loads)]
    results = {point: {name: shape(name, *point) for name in arcs.TABLES} for point in points}
    tables = {name: [[shape(name, slew, load) for load in loads] for slew in slews]
              for name in arcs.TABLES}
    return tables, results


def reference_for(model, error):
    """Simulated value that leaves the model the given share of the tolerance below it."""
    pct, floor = arcs.TOLERANCE_PCT / 100, arcs.TOLERANCE_PS / 1000

    # Solve reference - model = pct * error * reference, then fall back to the 2 ps floor
    reference = model / (1 - pct * error)
    if pct * reference < floor:
        reference = model + floor * error
    return reference


def probe(slew, load, axes, error=0.8):
    return {"slew": slew, "load": load, "axes": axes, "table": "cell_rise", "error": error}


# Refinement share

@pytest.mark.parametrize("error, fails", [(0.701, True), (0.699, False), (0.7, False)])
def test_failing_share(error, fails):
    print(f"probe at {error} of the tolerance against share {arcs.REFINE_SHARE}")
    found = [probe(0.25, 0.006, "both", error)]
    assert (arcs.failing(found) == found) is fails


def test_failing_keeps_only_past_share():
    past, under = probe(0.25, 0.006, "both", 0.701), probe(0.25, 0.001, "slew", 0.699)
    assert arcs.failing([past, under]) == [past]
    assert arcs.failing([under, past]) == [past]


@pytest.mark.parametrize("found, raised", [
    ([{"slew": 0.25, "load": 0.006, "axes": "both"}], KeyError),
    ([probe(0.25, 0.006, "both", "0.9")], TypeError),
])
def test_failing_garbled(found, raised):
    with pytest.raises(raised):
        arcs.failing(found)


def test_probe_errors_share_on_grid():
    tables, results = surface(SLEWS, LOADS)

    # Put two probes past the share and two under it, in both tolerance regimes
    wanted = {CENTRE: ("cell_rise", 0.71), SLEW_EDGE: ("cell_fall", 0.69),
              LOAD_EDGE: ("fall_transition", 0.71), FAR_LOAD_EDGE: ("rise_transition", 0.69)}
    for point, (name, error) in wanted.items():
        reference = reference_for(bilinear(name, *point), error)
        regime = "pct" if reference * arcs.TOLERANCE_PCT / 100 > 0.002 else "ps"
        print(f"{point} {name}: {reference:.6f} ns for {error} of the tolerance ({regime})")
        results[point][name] = reference
    assert reference_for(bilinear("cell_rise", *CENTRE), 0.71) * 0.05 > 0.002
    assert reference_for(bilinear("fall_transition", *LOAD_EDGE), 0.71) * 0.05 < 0.002

    errors = arcs.probe_errors(SLEWS, LOADS, tables, results)
    by_point = {(found["slew"], found["load"]): found for found in errors}
    assert len(by_point) == 5
    for point, (name, error) in wanted.items():
        assert by_point[point]["table"] == name
        assert by_point[point]["error"] == pytest.approx(error, abs=1e-9)
    assert by_point[(0.25, 0.011)]["error"] == pytest.approx(0.0, abs=1e-9)

    failed = arcs.failing(errors)
    assert sorted((found["slew"], found["load"]) for found in failed) == [LOAD_EDGE, CENTRE]
    assert {found["table"] for found in failed} == {"cell_rise", "fall_transition"}


# Worst table at a probe

@pytest.mark.parametrize("larger, smaller", [
    ("cell_rise", "rise_transition"), ("rise_transition", "cell_rise"),
    ("cell_fall", "fall_transition"), ("fall_transition", "cell_fall"),
    ("cell_rise", "cell_fall"), ("cell_fall", "cell_rise"),
])
def test_probe_errors_names_worst_table(larger, smaller):
    print(f"{larger} misses 0.9 and {smaller} 0.4 at {CENTRE}")
    tables, results = surface(SLEWS, LOADS)
    results[CENTRE][larger] = reference_for(bilinear(larger, *CENTRE), 0.9)
    results[CENTRE][smaller] = reference_for(bilinear(smaller, *CENTRE), 0.4)

    errors = arcs.probe_errors(SLEWS, LOADS, tables, results)
    centre = [found for found in errors if (found["slew"], found["load"]) == CENTRE]
    assert len(centre) == 1
    assert centre[0]["table"] == larger
    assert centre[0]["axes"] == "both"
    assert centre[0]["error"] == pytest.approx(0.9, abs=1e-9)


def test_probe_errors_missing_probe():
    tables, results = surface(SLEWS, LOADS)
    del results[SLEW_EDGE]
    with pytest.raises(KeyError):
        arcs.probe_errors(SLEWS, LOADS, tables, results)


def test_probe_errors_missing_table():
    tables, results = surface(SLEWS, LOADS)
    del results[CENTRE]["fall_transition"]
    with pytest.raises(KeyError):
        arcs.probe_errors(SLEWS, LOADS, tables, results)


# Misses past the whole tolerance

def test_misses_cut():
    past, under = probe(0.25, 0.006, "both", 1.001), probe(0.25, 0.001, "slew", 0.999)
    assert arcs.misses([past, under]) == [past]
    assert arcs.misses([under, past]) == [past]
    assert arcs.misses([probe(0.25, 0.006, "both", 1.0)]) == []


def test_misses_missing_error():
    with pytest.raises(KeyError):
        arcs.misses([{"slew": 0.25, "load": 0.006, "axes": "both"}])


# Probe placement

def test_probes_on_three_by_three():
    found = arcs.probes(WIDE_SLEWS, WIDE_LOADS)
    points = [point for point, _ in found]
    counts = {axes: sum(1 for _, kind in found if kind == axes)
              for axes in ("both", "slew", "load")}
    print(f"probes on a 3x3 grid: {counts}")
    assert counts == {"both": 4, "slew": 6, "load": 6}
    assert len(found) == 16
    assert len(set(points)) == len(points)

    # Check each kind against the midpoints of its own axis, in six written digits
    slew_mids = {0.15625, 0.875}
    load_mids = {0.00244141, 0.0332031}
    for (slew, load), axes in found:
        if axes == "both":
            assert slew in slew_mids and load in load_mids
        elif axes == "slew":
            assert slew in slew_mids and load in WIDE_LOADS
        else:
            assert slew in WIDE_SLEWS and load in load_mids


def test_midpoint_is_rounded_to_the_written_digits():
    assert arcs.middle(0.0009765625, 0.00390625) == 0.00244141
    assert arcs.middle(0.122474, 0.282316) == 0.202395
    assert arcs.middle(0.25, 1.5) == 0.875


def test_probes_shared_edge_appears_once():
    # The slew-edge midpoint at the middle load borders two grid cells
    found = arcs.probes(WIDE_SLEWS, WIDE_LOADS)
    assert found.count(((0.15625, 0.00390625), "slew")) == 1
    assert found.count(((0.25, 0.00244141), "load")) == 1


# Splits

@pytest.mark.parametrize("point, axes, slews, loads", [
    ((0.15625, 0.00244140625), "both",
     [0.0625, 0.15625, 0.25, 1.5], [0.0009765625, 0.00244140625, 0.00390625, 0.0625]),
    ((0.875, 0.0625), "slew", [0.0625, 0.25, 0.875, 1.5], WIDE_LOADS),
    ((1.5, 0.033203125), "load", WIDE_SLEWS, [0.0009765625, 0.00390625, 0.033203125, 0.0625]),
])
def test_split_axes(point, axes, slews, loads):
    print(f"failing {axes} probe at {point}")
    assert arcs.split(WIDE_SLEWS, WIDE_LOADS, [probe(*point, axes)]) == (slews, loads)


def test_split_order_free():
    found = [probe(0.15625, 0.00244140625, "both"), probe(0.875, 0.0625, "slew"),
             probe(1.5, 0.033203125, "load"), probe(0.875, 0.00390625, "slew")]
    expected = ([0.0625, 0.15625, 0.25, 0.875, 1.5],
                [0.0009765625, 0.00244140625, 0.00390625, 0.033203125, 0.0625])
    assert arcs.split(WIDE_SLEWS, WIDE_LOADS, found) == expected
    assert arcs.split(WIDE_SLEWS, WIDE_LOADS, found[::-1]) == expected
    assert arcs.split(WIDE_SLEWS[::-1], WIDE_LOADS[::-1], found) == expected


def test_split_missing_axes():
    with pytest.raises(KeyError):
        arcs.split(WIDE_SLEWS, WIDE_LOADS, [{"slew": 0.875, "load": 0.0625, "error": 0.8}])


def test_split_garbled_axes():
    with pytest.raises((KeyError, ValueError, arcs.ArcError)):
        arcs.split(WIDE_SLEWS, WIDE_LOADS, [probe(0.875, 0.0625, "slews")])


# Whole surfaces

def test_exact_bilinear_surface_not_split():
    tables, results = surface(WIDE_SLEWS, WIDE_LOADS)
    errors = arcs.probe_errors(WIDE_SLEWS, WIDE_LOADS, tables, results)
    worst = max(found["error"] for found in errors)
    print(f"worst probe on a bilinear surface: {worst:.3g}")
    assert worst < 1e-9
    assert arcs.failing(errors) == [] and arcs.misses(errors) == []
    assert arcs.split(WIDE_SLEWS, WIDE_LOADS, arcs.failing(errors)) == (WIDE_SLEWS, WIDE_LOADS)


def test_kinked_edge_split_in_slew_only():
    def kinked(name, slew, load):
        value = bilinear(name, slew, load)

        # Raise cell_rise by a fifth along the first load, between the upper two slews
        if name == "cell_rise" and load == WIDE_LOADS[0] and WIDE_SLEWS[1] < slew < WIDE_SLEWS[2]:
            value *= 1.2
        return value

    tables, results = surface(WIDE_SLEWS, WIDE_LOADS, kinked)
    errors = arcs.probe_errors(WIDE_SLEWS, WIDE_LOADS, tables, results)
    failed = arcs.failing(errors)
    print(f"failing probes: {failed}")
    assert len(failed) == 1
    assert (failed[0]["slew"], failed[0]["load"], failed[0]["axes"]) == (0.875, WIDE_LOADS[0],
                                                                        "slew")
    assert failed[0]["table"] == "cell_rise"

    # 0.2 of the model over 5% of 1.2 of the model
    assert failed[0]["error"] == pytest.approx(0.2 / (0.05 * 1.2), rel=1e-9)
    assert arcs.misses(errors) == failed
    others = [found["error"] for found in errors if found is not failed[0]]
    assert max(others) < 1e-9

    slews, loads = arcs.split(WIDE_SLEWS, WIDE_LOADS, failed)
    assert slews == [0.0625, 0.25, 0.875, 1.5]
    assert loads == WIDE_LOADS


# Slowest edge and calibration fit

@pytest.mark.parametrize("first, second", [(20e-12, 25e-12), (25e-12, 20e-12)])
def test_slowest(first, second):
    assert arcs.slowest({"slew_first": first, "slew_second": second}) == 25e-12


def test_slowest_missing_edge():
    with pytest.raises(KeyError):
        arcs.slowest({"slew_first": 20e-12})


def characteriser(ramp_per_slew=1.25):
    made = object.__new__(arcs.Characteriser)
    made.arc = SimpleNamespace(ramp=lambda slew: slew * ramp_per_slew)
    return made


# Delays at the three corners, earlier and later edge, in s
DELAYS = {"cal_fast": (30e-12, 40e-12), "cal_load": (400e-12, 450e-12),
          "cal_slew": (200e-12, 240e-12)}


def calibration_values(fast, load, slew, swap, delays=DELAYS):
    """Corner values with the slower edge second, or first where swapped."""
    values = {}
    for ident, (quick, slow) in (("cal_fast", fast), ("cal_load", load), ("cal_slew", slew)):
        first, second = (slow, quick) if swap else (quick, slow)
        early, late = delays[ident]
        values[ident] = {"slew_first": first, "slew_second": second,
                         "delay_first": late if swap else early,
                         "delay_second": early if swap else late}
    return values


CAL_SLEWS = [0.01e-9, 1.5e-9]
CAL_LOADS = [0.0005e-12, 0.2e-12]


@pytest.mark.parametrize("swap", [False, True])
def test_fit_takes_slowest_edge(swap):
    values = calibration_values((20e-12, 25e-12), (280e-12, 300e-12), (150e-12, 160e-12), swap)
    fitted = characteriser().fit(values, CAL_SLEWS, CAL_LOADS)
    print(f"fit with swapped edges={swap}: {fitted}")
    assert fitted["loads"] == CAL_LOADS
    assert fitted["transitions"] == [25e-12, 300e-12]

    # sqrt(160^2 - 25^2) = sqrt(24975) ps over a ramp of 1.5 ns * 1.25 = 1875 ps
    assert fitted["per_ramp"] == pytest.approx(math.sqrt(24975) / 1875, rel=1e-9)
    assert fitted["per_ramp"] == pytest.approx(0.0842852, abs=1e-7)

    # The later delay at each corner: 40 ps, 450 ps, and (240 - 40) ps over 1875 ps
    assert fitted["delays"] == [40e-12, 450e-12]
    assert fitted["delay_per_ramp"] == pytest.approx(200 / 1875, rel=1e-9)


def test_settle_covers_a_delay_far_past_the_transition():
    # A 185 ps delay with a 21 ps transition, as the level shifter gave at slow-hot
    found = characteriser()
    found.calibration = {"loads": CAL_LOADS, "transitions": [21e-12, 300e-12],
                         "per_ramp": 0.0, "delays": [185e-12, 400e-12], "delay_per_ramp": 0.0}
    _, slew, load, settle, _ = found.request(0.01e-9, CAL_LOADS[0])
    ramp = 0.01e-9 * 1.25
    print(f"settle {settle * 1e12:.1f} ps")
    assert settle == pytest.approx(ramp + 185e-12 + 6 * 21e-12 + 50e-12, rel=1e-9)


def test_delay_never_below_zero():
    found = characteriser()
    found.calibration = {"loads": CAL_LOADS, "transitions": [21e-12, 300e-12],
                         "per_ramp": 0.0, "delays": [-5e-12, -2e-12], "delay_per_ramp": 0.0}
    assert found.delay(0.01e-9, CAL_LOADS[-1]) == 0.0


@pytest.mark.parametrize("slew, positive", [(24.9e-12, False), (25.1e-12, True)])
def test_fit_slew_corner_against_fast(slew, positive):
    values = calibration_values((20e-12, 25e-12), (280e-12, 300e-12), (1e-12, slew), False)
    per_ramp = characteriser().fit(values, CAL_SLEWS, CAL_LOADS)["per_ramp"]
    assert (per_ramp > 0) is positive
    if positive:
        # sqrt(25.1^2 - 25^2) = sqrt(5.01) ps over 1875 ps
        assert per_ramp == pytest.approx(math.sqrt(5.01) / 1875, rel=1e-6)


def test_fit_missing_corner():
    values = calibration_values((20e-12, 25e-12), (280e-12, 300e-12), (150e-12, 160e-12), False)
    del values["cal_load"]
    with pytest.raises(KeyError):
        characteriser().fit(values, CAL_SLEWS, CAL_LOADS)


# Settled output levels

SWING = 1.8

# Output levels before and after the first and second input edge, by sense
RAILS = {"positive_unate": {"start_first": 0.0, "level_first": 1.8, "start_second": 1.8,
                            "level_second": 0.0},
         "negative_unate": {"start_first": 1.8, "level_first": 0.0, "start_second": 0.0,
                            "level_second": 1.8}}


def settled_arc(sense):
    arc = object.__new__(arcs.Arc)
    arc.swing_out, arc.sense = SWING, sense
    arc.cell, arc.related, arc.pin = {"name": "nokit"}, "A", "Y"
    return arc


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
@pytest.mark.parametrize("level", ["start_first", "level_first", "start_second", "level_second"])
@pytest.mark.parametrize("direction", [-1, 1])
def test_check_settled_limit(sense, level, direction):
    arc = settled_arc(sense)

    # 2% of 1.8 V is 0.036 V
    inside = dict(RAILS[sense])
    inside[level] += direction * 0.0359
    print(f"{sense} {level} at {inside[level]:.4f} V")
    arc.check_settled("p1", inside)

    outside = dict(RAILS[sense])
    outside[level] += direction * 0.0361
    print(f"{sense} {level} at {outside[level]:.4f} V")
    with pytest.raises(arcs.ArcError, match=r"nokit A_Y point p1.*not settled"):
        arc.check_settled("p1", outside)


@pytest.mark.parametrize("sense", ["positive_unate", "negative_unate"])
def test_check_settled_opposite_rails(sense):
    other = "negative_unate" if sense == "positive_unate" else "positive_unate"
    with pytest.raises(arcs.ArcError):
        settled_arc(sense).check_settled("p1", RAILS[other])


def test_check_settled_missing_level():
    with pytest.raises(KeyError):
        settled_arc("positive_unate").check_settled("p1", {"start_first": 0.0, "level_first": 1.8,
                                                           "start_second": 1.8})


# Committed breakpoints against the current decks

def committed(config_name, cell):
    return grids.lookup(grids.read(ROOT / arcs.GRIDS), config_name, cell)


def test_committed_keys_match_the_current_decks(load_config):
    config = load_config("signoff-typical")
    for name in config_module.library_cells(ROOT / "configs" / "cells.toml"):
        cell = config.cells[name]
        refined = committed("signoff-typical", name)
        for arc, _, _ in arcs.cell_arcs(config, cell):
            print(f"{name} {arc.name}: {refined[arc.name]['key'][:12]}")
            assert refined[arc.name]["key"] == arcs.deck_key(arc)


def test_stale_or_missing_breakpoints_name_the_command(load_config, tmp_path):
    config = load_config("signoff-typical")
    cell = config.cells["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
    refined = committed("signoff-typical", cell["name"])

    # Change one character of one key, then drop the arc
    stale = {name: dict(record) for name, record in refined.items()}
    stale["A_X"]["key"] = ("0" if stale["A_X"]["key"][0] != "0" else "1") + stale["A_X"]["key"][1:]
    with pytest.raises(arcs.ArcError, match="refined under other decks.*make refine"):
        arcs.measure(config, cell, tmp_path, stale)
    del stale["A_X"]
    with pytest.raises(arcs.ArcError, match="no refined breakpoints.*make refine"):
        arcs.measure(config, cell, tmp_path, stale)


def test_deck_key_follows_the_start_up_text(load_config):
    config = load_config("signoff-typical")
    cell = config.cells["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
    arc = arcs.Arc(config, cell, "X", "A")
    before = arcs.deck_key(arc)
    arc.frame = dict(arc.frame, startup=arc.frame["startup"] + "set ng_nomodcheck\n")
    assert arcs.deck_key(arc) != before


def test_garbled_grid_file_fails(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text('["signoff-typical".nokit_cell.A_Y]\nkey = "x"\nindex_1 = [0.1, \n')
    with pytest.raises(grids.GridError):
        grids.read(path)
    path.write_text('["signoff-typical".nokit_cell.A_Y]\nkey = "x"\n')
    with pytest.raises(grids.GridError, match="lacks"):
        grids.read(path)


def test_grid_file_round_trip(tmp_path):
    record = {"key": "abc", "index_1": [0.01, 0.202395], "index_2": [0.0005, 1e-05],
              "rounds": 2, "points": 100, "worst_probe": 0.6,
              "calibration": {"loads": [5e-16, 1.9e-12], "transitions": [4e-12, 1.5e-09],
                              "per_ramp": 0.0531},
              "misses": [{"slew": 0.1, "load": 0.01, "table": "cell_rise", "error": 1.2}]}
    path = tmp_path / "grids.toml"
    grids.update(path, {"slow-hot": {"nokit_cell": {"A_Y": record}}})
    assert grids.read(path) == {"slow-hot": {"nokit_cell": {"A_Y": record}}}

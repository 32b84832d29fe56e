# Delays and transitions at held-out points against the written tables

import importlib.util
import math
import re
from pathlib import Path

import pytest
import standalone

from egcapwatch import arcs, config as config_module

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
HELDOUT = Path("tests/cases/heldout")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SETTLED = arcs.SETTLE_FRACTION
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE_LINE = re.compile(r"^\.measure tran (\w+) (trig|find) .*$")
POINT_LINE = re.compile(r"^\*@point tag=(\w+) cell=(\w+) related=(\w+) pin=(\w+) type=(\w+)"
                        rf" slew=({NUMBER}) load=({NUMBER})$")
LEVEL_LINE = re.compile(rf"^\*@level (\w+) rail=({NUMBER}) swing=({NUMBER})$")
TRAN_LINE = re.compile(rf"^\.tran ({NUMBER}) ({NUMBER})$")
RESULT_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER})?$")
FAILURE = re.compile(r"\berror\b|failed|timestep too small|singular matrix|aborted",
                     re.IGNORECASE)


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing: run make libs before the tests"
    return path


def generator():
    path = HELDOUT / "generate.py"
    spec = importlib.util.spec_from_file_location("heldout_generate", built(path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def decks(config_name):
    return [HELDOUT / f"{config_name}.{kind}.sp" for kind in generator().kinds()]


# Deck and ngspice output

def deck_points(text):
    """{tag: point} of every held-out point that a deck holds."""
    points = {}
    for line in text.splitlines():
        if line.startswith("*@point"):
            match = POINT_LINE.match(line)
            assert match, f"unreadable point line: {line}"
            tag, cell, related, pin, kind, slew, load = match.groups()
            assert tag not in points, f"point {tag} twice"
            points[tag] = {"tag": tag, "cell": cell, "related": related, "pin": pin,
                           "type": kind, "slew": float(slew), "load": float(load)}
    assert points, "the deck holds no point"
    return points


def deck_levels(text):
    """{measure: (rail, swing)} of every settling level of a deck."""
    found = {}
    for line in text.splitlines():
        if line.startswith("*@level"):
            match = LEVEL_LINE.match(line)
            assert match, f"unreadable level line: {line}"
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    return found


def deck_measures(text):
    """Names of every .measure line of a deck."""
    found = []
    for line in text.splitlines():
        if line.lower().startswith(".meas"):
            match = MEASURE_LINE.match(line)
            assert match, f"unreadable measure line: {line}"
            assert match.group(1) not in found, f"measure {match.group(1)} twice"
            found.append(match.group(1))
    return found


def deck_tran(text):
    """Step and stop of the deck's one .tran line, in seconds."""
    found = [TRAN_LINE.match(line) for line in text.splitlines() if line.startswith(".tran")]
    assert len(found) == 1 and found[0], "the deck needs exactly one readable .tran line"
    return float(found[0].group(1)), float(found[0].group(2))


def parse_output(stdout, stderr, expected):
    """Measured values, strictly: every expected measure once, as one number."""
    problems = []
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILURE.search(line):
            problems.append(f"ngspice reports: {line.strip()}")
    values = {}
    for line in stdout.splitlines():
        stripped = line.strip()
        name = re.match(r"\w+", stripped)
        if not name or name.group(0) not in expected:
            continue
        match = RESULT_LINE.match(stripped)
        if not match:
            problems.append(f"unparsed measure line: {stripped!r}")
            continue
        key = match.group(1)
        if key in values:
            problems.append(f"{key} given twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            problems.append(f"{key} is not finite: {stripped!r}")
            continue
        values[key] = value
    missing = sorted(set(expected) - set(values))
    if missing:
        problems.append(f"no value for {len(missing)} measures: {', '.join(missing)}")
    return values, problems


def run_deck(config, deck, folder):
    """Run one held-out deck as one ngspice process; return its values and seconds."""
    text = built(deck).read_text()
    stdout, stderr, seconds = standalone.run(config, text, folder, deck.name)
    values, problems = parse_output(stdout, stderr, deck_measures(text))
    assert problems == [], "\n".join(problems)
    return values, seconds


# Written library

def written_arcs(config_name):
    path = built(f"build/lib/{config_name}/egcapwatch__{config_name}.lib")
    return {key: arc["tables"] for key, arc in generator().read_arcs(path).items()}


def settling_misses(levels, values):
    """Every level that lies further than the settling share of the swing from its rail."""
    misses = []
    for name, (rail, swing) in sorted(levels.items()):
        value = values.get(name)
        if value is None:
            misses.append(f"{name}: no value")
        elif abs(value - rail) > SETTLED * swing:
            misses.append(f"{name}: output at {value:.4g} V has not settled to {rail:g} V")
    return misses


def judge(points, values, tables):
    """Rows of every point and table, with the misses, deck values in s against ns tables."""
    rows, misses = [], []
    for tag, point in sorted(points.items()):
        key = (point["cell"], point["related"], point["pin"])
        if key not in tables:
            misses.append(f"{tag}: the library has no arc {point['related']}->{point['pin']}"
                          f" of {point['cell']}")
            continue
        for name in TABLES:
            raw = values.get(f"{name}_{tag}")
            if raw is None:
                misses.append(f"{tag} {name}: no measured value")
                continue
            if isinstance(raw, bool) or not isinstance(raw, (int, float)) \
                    or not math.isfinite(raw):
                misses.append(f"{tag} {name}: garbled value {raw!r}")
                continue
            table = tables[key][name]
            measured = raw * 1e9
            model = arcs.interpolate(table["index_1"], table["index_2"], table["values"],
                                     point["slew"], point["load"])
            share = arcs.miss(model, measured)
            rows.append({"tag": tag, "table": name, "slew": point["slew"],
                         "load": point["load"], "measured": measured, "model": model,
                         "share": share})
            if not arcs.within(model, measured):
                misses.append(f"{tag} {name} at {point['slew']:g} ns, {point['load']:g} pF:"
                              f" Liberty {model * 1e3:.2f} ps, deck {measured * 1e3:.2f} ps,"
                              f" {share:.2f} of the tolerance")
    return rows, misses


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", CONFIGS)
def test_heldout_points_match_the_tables(config_name, tmp_path):
    cells = list(generator().CELLS)
    config = config_module.load(config_name, cells=cells)
    tables = written_arcs(config_name)
    rows, misses, timings = [], [], []
    for deck in decks(config_name):
        text = built(deck).read_text()
        values, seconds = run_deck(config, deck, tmp_path / deck.stem)
        timings.append((deck.name, seconds))
        found = judge(deck_points(text), values, tables)
        rows += found[0]
        misses += found[1] + settling_misses(deck_levels(text), values)

    # Print every point against the tables
    print(f"{config_name}: deck against Liberty, tolerance {arcs.TOLERANCE_PCT:g}% or"
          f" {arcs.TOLERANCE_PS:g} ps")
    for row in rows:
        print(f"  {row['tag']} {row['table']} at {row['slew']:g} ns, {row['load']:g} pF:"
              f" deck {row['measured'] * 1e3:.3f} ps, Liberty {row['model'] * 1e3:.3f} ps,"
              f" share {row['share']:.3f}")
    if rows:
        worst = max(rows, key=lambda row: row["share"])
        print(f"{config_name}: worst {worst['tag']} {worst['table']} at {worst['share']:.3f}"
              f" of the tolerance, {len(rows)} values")
    for name, seconds in timings:
        print(f"{config_name}: {name} {seconds:.1f} s")
    for miss in misses:
        print(f"MISS {miss}")
    assert rows, f"{config_name}: no held-out value was compared"
    assert misses == []


# Placement of the points

@pytest.mark.parametrize("config_name", CONFIGS)
def test_points_are_held_out(config_name):
    tables = written_arcs(config_name)
    placed = {key: [] for key in tables}
    for deck in decks(config_name):
        text = built(deck).read_text()
        step, stop = deck_tran(text)
        fastest = []
        for tag, point in deck_points(text).items():
            key = (point["cell"], point["related"], point["pin"])
            assert key in tables, f"{tag}: no such arc in the written library"
            grid = tables[key]["cell_rise"]
            where = []
            for axis, value in (("index_1", point["slew"]), ("index_2", point["load"])):
                index = grid[axis]
                inside = [number for number in range(len(index) - 1)
                          if index[number] < value < index[number + 1]]
                assert len(inside) == 1, f"{tag}: {value} lies on or off the {axis} grid"
                low, high = index[inside[0]], index[inside[0] + 1]
                assert not math.isclose(value, (low + high) / 2, rel_tol=1e-4), \
                    f"{tag}: {value} sits at the midpoint of {low} to {high}"
                where.append(inside[0] == len(index) - 2)
            placed[key].append(tuple(where))
            fastest.append(min(arcs.interpolate(grid["index_1"], grid["index_2"],
                                                tables[key][name]["values"], point["slew"],
                                                point["load"])
                               for name in ("rise_transition", "fall_transition")) * 1e-9)

        # Hold the step to the bench's rule for the fastest edge of the deck
        assert step <= min(arcs.step_for(value) for value in fastest) * (1 + 1e-6), \
            f"{deck}: step {step:g} s is coarser than the bench's for its fastest edge"
        assert stop > step
    for key, where in placed.items():
        assert (True, True) in where, f"{key}: no point in the last interval of both axes"
        assert (False, False) in where, f"{key}: no point inside the grid"


# Judging

def table_of(corners):
    return {"index_1": [0.1, 0.5], "index_2": [0.01, 0.05], "values": corners}


def flat_tables(value_ns):
    table = table_of([[value_ns, value_ns], [value_ns, value_ns]])
    return {("nokit_cell", "A", "X"): {name: table for name in TABLES}}


POINT = {"p": {"tag": "p", "cell": "nokit_cell", "related": "A", "pin": "X",
               "type": "combinational", "slew": 0.3, "load": 0.02}}


def measured(seconds, **changes):
    values = {f"{name}_p": seconds for name in TABLES}
    values.update(changes)
    return values


def test_judge_five_percent_in_both_directions():
    # 5% of 1 ns is 50 ps, well above the 2 ps floor
    tables = flat_tables(1.0)
    assert judge(POINT, measured(1e-9), tables)[1] == []
    for deck in (1e-9 / 1.05 * (1 + 1e-6), 1e-9 / 0.95 * (1 - 1e-6)):
        assert judge(POINT, measured(1e-9, cell_rise_p=deck), tables)[1] == [], deck
    for deck in (1e-9 / 1.05 * (1 - 1e-4), 1e-9 / 0.95 * (1 + 1e-4)):
        misses = judge(POINT, measured(1e-9, cell_rise_p=deck), tables)[1]
        assert len(misses) == 1 and "p cell_rise" in misses[0], deck


def test_judge_two_picosecond_floor_in_both_directions():
    # 5% of 20 ps is 1 ps, so the 2 ps floor rules
    tables = flat_tables(0.02)
    for deck in (18.001e-12, 21.999e-12):
        assert judge(POINT, measured(20e-12, fall_transition_p=deck), tables)[1] == [], deck
    for deck in (17.99e-12, 22.01e-12):
        misses = judge(POINT, measured(20e-12, fall_transition_p=deck), tables)[1]
        assert len(misses) == 1 and "p fall_transition" in misses[0], deck


def test_judge_fails_a_missing_point_or_value():
    tables = flat_tables(1.0)
    values = measured(1e-9)
    del values["rise_transition_p"]
    assert judge(POINT, values, tables)[1] == ["p rise_transition: no measured value"]
    assert judge(POINT, {}, tables)[1] and len(judge(POINT, {}, tables)[1]) == 4
    other = {"p": dict(POINT["p"], related="B")}
    misses = judge(other, measured(1e-9), tables)[1]
    assert len(misses) == 1 and "no arc B->X" in misses[0]


def test_judge_fails_a_garbled_value():
    tables = flat_tables(1.0)
    for garbled in ("1e-9", float("nan"), float("inf"), True, None):
        misses = judge(POINT, measured(1e-9, cell_fall_p=garbled), tables)[1]
        assert len(misses) == 1 and "p cell_fall" in misses[0], garbled


def test_settling_levels():
    levels = {"level_first_p": (1.8, 1.8), "level_second_p": (0.0, 1.8)}
    assert settling_misses(levels, {"level_first_p": 1.78, "level_second_p": 0.03}) == []
    assert len(settling_misses(levels, {"level_first_p": 1.7, "level_second_p": 0.0})) == 1
    assert len(settling_misses(levels, {"level_first_p": 1.8})) == 1


def test_output_parser_is_strict():
    expected = ["cell_rise_p", "level_first_p"]
    good = ("cell_rise_p         =  1.23456e-10 targ=  3.34560e-10 trig=  2.11000e-10\n"
            "level_first_p       =  1.79999e+00\n")
    values, problems = parse_output(good, "", expected)
    assert problems == [] and values == {"cell_rise_p": 1.23456e-10, "level_first_p": 1.79999}
    assert parse_output(good.splitlines()[0], "", expected)[1]
    assert parse_output(good.replace("1.23456e-10", "failed"), "", expected)[1]
    assert parse_output(good.replace("1.23456e-10", "1.2x"), "", expected)[1]
    assert parse_output(good + good.splitlines()[1], "", expected)[1]
    assert parse_output(good, "Error: measure cell_fall_p failed!", expected)[1]


# Interpolation as the bench reads the tables

def bilinear(x0, x1, y0, y1, corners, x, y):
    (f00, f01), (f10, f11) = corners
    return ((x1 - x) * (y1 - y) * f00 + (x - x0) * (y1 - y) * f10
            + (x1 - x) * (y - y0) * f01 + (x - x0) * (y - y0) * f11) / ((x1 - x0) * (y1 - y0))


def test_interpolate_matches_the_bilinear_formula():
    slews = [0.01, 0.05, 0.2, 0.9, 1.5]
    loads = [0.0005, 0.003, 0.02, 0.1, 0.4]
    values = [[0.011 + 0.37 * x ** 1.3 + 2.9 * y ** 0.8 + 0.05 * x * y * (i + 2 * j + 1)
               for j, y in enumerate(loads)] for i, x in enumerate(slews)]

    # Check that no two corners of any cell agree
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            corners = {values[i][j], values[i + 1][j], values[i][j + 1], values[i + 1][j + 1]}
            assert len(corners) == 4

    # Take a middle cell and the last cell, off the grid in both axes
    for i, j, u, v in ((1, 2, 1 / 3, 2 / 3), (3, 3, 2 / 3, 1 / 3), (3, 3, 0.9, 0.15)):
        x = slews[i] + u * (slews[i + 1] - slews[i])
        y = loads[j] + v * (loads[j + 1] - loads[j])
        corners = ((values[i][j], values[i][j + 1]), (values[i + 1][j], values[i + 1][j + 1]))
        expected = bilinear(slews[i], slews[i + 1], loads[j], loads[j + 1], corners, x, y)
        assert arcs.interpolate(slews, loads, values, x, y) == pytest.approx(expected,
                                                                            rel=1e-12)


# Generated decks

@pytest.mark.parametrize("config_name", CONFIGS)
def test_heldout_decks_are_current(config_name):
    module = generator()
    config = module.load(config_name)
    for kind in module.kinds():
        text = module.deck_text(config, module.library_path(config_name), kind)
        path = HELDOUT / f"{config_name}.{kind}.sp"
        committed = built(path).read_text()
        assert committed == text, (f"{path} differs from its generator:"
                                   f" run python3 {HELDOUT / 'generate.py'}")
        assert committed.startswith("* ") and "Generated by" in committed.splitlines()[1]

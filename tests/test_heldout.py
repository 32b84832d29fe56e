# Delays and transitions at held-out points against the written tables

import importlib.util
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import standalone

from egcapwatch import arcs, config as config_module, constraints, session

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
HELDOUT = Path("tests/cases/heldout")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SETTLED = arcs.SETTLE_FRACTION
NUMBER = standalone.NUMBER
MEASURE_LINE = re.compile(r"^\.measure tran (\w+) (trig|find|when|max|min) .*$")
POINT_LINE = re.compile(r"^\*@point tag=(\w+) cell=(\w+) related=(\w+) pin=(\w+) type=(\w+)"
                        rf" slew=({NUMBER}) load=({NUMBER})$")
LEVEL_LINE = re.compile(rf"^\*@level (\w+) rail=({NUMBER}) swing=({NUMBER})$")
TRAN_LINE = re.compile(rf"^\.tran ({NUMBER}) ({NUMBER})$")
NODE = re.compile(r"v\((\w+)\)")
AT = re.compile(rf"\bat=({NUMBER})")


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing: run make sample before the tests"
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


def deck_reads(text):
    """{measure: (nodes, time)} of every .measure line, the time None unless it finds at one."""
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            at = AT.search(line)
            found[match.group(1)] = (NODE.findall(line), float(at.group(1)) if at else None)
    return found


def deck_tran(text):
    """Step and stop of the deck's one .tran line, in seconds."""
    found = [TRAN_LINE.match(line) for line in text.splitlines() if line.startswith(".tran")]
    assert len(found) == 1 and found[0], "the deck needs exactly one readable .tran line"
    return float(found[0].group(1)), float(found[0].group(2))


def parse_output(stdout, stderr, expected):
    return standalone.parse_measures(stdout, stderr, expected)


def run_deck(config, deck, folder):
    """Run one held-out deck as one ngspice process; return its values and seconds."""
    text = built(deck).read_text()
    stdout, stderr, seconds = standalone.run(config, text, folder, deck.name)
    values, problems = parse_output(stdout, stderr, deck_measures(text))
    assert problems == [], "\n".join(problems)
    return values, seconds


def run_side_by_side(config, decks, folder):
    """Run decks side by side, one ngspice process a worker; yield each with its values."""
    if not decks:
        return
    with ThreadPoolExecutor(max_workers=min(session.jobs(), len(decks))) as pool:
        runs = [(deck, pool.submit(run_deck, config, deck, Path(folder) / deck.stem))
                for deck in decks]
        for deck, run in runs:
            values, seconds = run.result()
            yield deck, values, seconds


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
    for deck, values, seconds in run_side_by_side(config, decks(config_name), tmp_path):
        text = built(deck).read_text()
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
    levels = {"before_fall_p": (1.8, 1.8), "after_fall_p": (0.0, 1.8)}
    assert settling_misses(levels, {"before_fall_p": 1.78, "after_fall_p": 0.03}) == []
    assert len(settling_misses(levels, {"before_fall_p": 1.7, "after_fall_p": 0.0})) == 1
    assert len(settling_misses(levels, {"before_fall_p": 1.8})) == 1


def test_output_parser_is_strict():
    expected = ["cell_rise_p", "after_rise_p"]
    good = ("cell_rise_p         =  1.23456e-10 targ=  3.34560e-10 trig=  2.11000e-10\n"
            "after_rise_p        =  1.79999e+00\n")
    values, problems = parse_output(good, "", expected)
    assert problems == [] and values == {"cell_rise_p": 1.23456e-10, "after_rise_p": 1.79999}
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
    for part, path in zip(module.constraint_parts(), all_constraint_decks(config_name)):
        text = module.constraint_deck_text(config, module.library_path(config_name), part)
        current = path.read_text() if path.is_file() else None
        assert current == text, (f"{path} differs from its generator:"
                                 f" run python3 {HELDOUT / 'generate.py'}")


@pytest.mark.parametrize("config_name", CONFIGS)
def test_every_edge_has_its_own_instance(config_name):
    for deck in decks(config_name):
        text = built(deck).read_text()
        print(f"{config_name}: checking the instances of {deck.name}")
        _, stop = deck_tran(text)
        reads, levels = deck_reads(text), deck_levels(text)
        elements = {line.split()[0]: line.split()[1:] for line in text.splitlines()
                    if line[:1] in ("v", "x", "c")}
        names = {element[2:] for element in elements if element.startswith("x_")}
        points = deck_points(text)
        assert names == {f"{tag}_{edge}" for tag in points for edge in ("rise", "fall")}, deck

        # Drive and load each instance on its own nodes
        for name in names:
            nodes = [node for node in elements[f"x_{name}"] if node.endswith(f"_{name}")]
            assert f"in_{name}" in nodes and f"out_{name}" in nodes, f"{deck}: x_{name}"
            for node in nodes:
                if node != f"out_{name}":
                    assert elements[f"v{node}"][0] == node, f"{deck}: no source on {node}"
            assert elements[f"cload_{name}"][0] == f"out_{name}", f"{deck}: no load on {name}"

        # Measure each edge on its own instance, from its old rail to its new one
        for tag in points:
            for edge, old, new in (("rise", 0.0, 1.0), ("fall", 1.0, 0.0)):
                name = f"{tag}_{edge}"
                for measure in (f"cell_{edge}_{tag}", f"{edge}_transition_{tag}",
                                f"before_{edge}_{tag}", f"after_{edge}_{tag}"):
                    assert measure in reads, f"{deck}: no measure {measure}"
                    nodes, at = reads[measure]
                    assert nodes and all(node.endswith(f"_{name}") for node in nodes), \
                        f"{deck}: {measure} reads {nodes}"
                    assert at is None or 0 < at < stop, f"{deck}: {measure} at {at} s"
                for measure, share in ((f"before_{edge}_{tag}", old),
                                       (f"after_{edge}_{tag}", new)):
                    rail, swing = levels[measure]
                    assert rail == share * swing, f"{deck}: {measure} expects {rail} V"
                assert reads[f"before_{edge}_{tag}"][1] < reads[f"after_{edge}_{tag}"][1]
        assert set(levels) == {f"{when}_{edge}_{tag}" for tag in points
                               for edge in ("rise", "fall") for when in ("before", "after")}


# Latch constraints at held-out points

PROBE_LINE = re.compile(rf"^\*@probe group=(\w+) kind=(\w+) table=(\w+) related=({NUMBER})"
                        rf" constrained=({NUMBER}|none) liberty=({NUMBER}) low=({NUMBER})"
                        rf" high=({NUMBER}) floored=(yes|no)$")
INSTANCE_LINE = re.compile(rf"^\*@instance tag=(\w+) group=(\w+) role=(reference|high|low)"
                           rf" edge=(rise|fall) margin=({NUMBER}) start=({NUMBER})"
                           rf" rail=({NUMBER}) swing=({NUMBER})$")
DELAY_KINDS = (constraints.SETUP, constraints.PULSE)


def all_constraint_decks(config_name):
    return [HELDOUT / f"{config_name}.{part}.sp" for part in generator().constraint_parts()]


def constraint_decks(config_name):
    """The held-out constraint decks of a configuration; none where the latch is left out."""
    return [path for path in all_constraint_decks(config_name) if path.is_file()]


def latch_left_out(config_name, listing=None):
    """Whether the merge left the latch out of a configuration's library.

    test_pending holds every left-out cell to its row on signoff/pending.
    """
    if listing is None:
        listing = built(f"build/lib/{config_name}/left-out.txt").read_text()
    cells = set()
    for line in listing.splitlines():
        fields = line.split()
        if len(fields) < 5 or fields[1] != config_name:
            raise ValueError(f"unreadable left-out line at {config_name}: {line!r}")
        cells.add(fields[0])
    return generator().LATCH in cells


def deck_probes(text):
    """{group: probe} with its instances, of every held-out constraint point of a deck."""
    probes = {}
    for line in text.splitlines():
        if line.startswith("*@probe"):
            match = PROBE_LINE.match(line)
            assert match, f"unreadable probe line: {line}"
            group, kind, table, related, constrained, value, low, high, floored = match.groups()
            assert group not in probes, f"probe {group} twice"
            probes[group] = {"group": group, "kind": kind, "table": table,
                             "related": float(related),
                             "constrained": None if constrained == "none" else float(constrained),
                             "liberty": float(value), "low": float(low), "high": float(high),
                             "floored": floored == "yes", "instances": []}
        elif line.startswith("*@instance"):
            match = INSTANCE_LINE.match(line)
            assert match, f"unreadable instance line: {line}"
            tag, group, role, edge, margin, start, rail, swing = match.groups()
            assert group in probes, f"instance {tag} before its probe {group}"
            probes[group]["instances"].append({
                "tag": tag, "role": role, "edge": edge, "margin": float(margin),
                "start": float(start), "rail": float(rail), "swing": float(swing)})
    assert probes, "the deck holds no constraint probe"
    return probes


def instance_values(values, tag, names):
    return {name: values[f"{name}_{tag}"] for name in names if f"{name}_{tag}" in values}


def constraint_reference(kind, instance, found):
    """The delay in s, or for hold the captured level, of a reference; None where it fails."""
    swing = instance["swing"]
    try:
        level, = constraints.measured(found, ("level",))
        if not constraints.captured(level, instance["rail"], swing):
            return None
        if kind == constraints.HOLD:
            glitch = constraints.departure(found, level)
            return level if glitch <= constraints.GLITCH_SHARE * swing else None
        far, = constraints.measured(found, ("far",))
    except constraints.ConstraintError:
        return None
    delay = far - instance["start"]
    return delay if delay > 0 else None


def transient_passes(kind, instance, found, reference):
    """A probe transient passes as the bench's searches judge it; unreadable fails."""
    try:
        if kind == constraints.HOLD:
            return constraints.hold_passes(found, reference, instance["swing"])
        return constraints.delay_passes(found, instance["start"], instance["rail"], reference,
                                        instance["swing"])
    except constraints.ConstraintError:
        return False


def judge_constraints(probes, values):
    """Rows of every held-out constraint point, with the misses.

    The upper end of the tolerance around the Liberty's value must pass and the
    lower end must fail, unless the lower end is a pulse narrower than any the
    bench will probe.
    """
    rows, misses = [], []
    names = {constraints.HOLD: ("level", "high", "low")}
    for group, probe in sorted(probes.items()):
        kind = probe["kind"]
        wanted = names.get(kind, ("level", "far"))
        by_role = {}
        for instance in probe["instances"]:
            by_role.setdefault(instance["role"], []).append(instance)
        references = {}
        for instance in by_role.get("reference", []):
            found = instance_values(values, instance["tag"], wanted)
            references[instance["edge"]] = constraint_reference(kind, instance, found)
        roles = ["high"] + ([] if probe["floored"] else ["low"])
        if not references or None in references.values() or set(by_role) - {"reference"} \
                != set(roles):
            misses.append(f"{group}: no judgeable reference or probes"
                          f" (references {references}, roles {sorted(by_role)})")
            continue
        outcome = {}
        for role in roles:
            passed = True
            for instance in by_role[role]:
                if instance["edge"] not in references:
                    passed = False
                    misses.append(f"{group} {instance['tag']}: no reference for its edge")
                    continue
                found = instance_values(values, instance["tag"], wanted)
                passed &= transient_passes(kind, instance, found, references[instance["edge"]])
            outcome[role] = passed
        rows.append({"group": group, "kind": kind, "liberty": probe["liberty"],
                     "low": probe["low"], "high": probe["high"], "floored": probe["floored"],
                     "high_passes": outcome["high"], "low_fails": not outcome.get("low", False)})
        where = f"{group} at {probe['related']:g} ns"
        if probe["constrained"] is not None:
            where += f" and {probe['constrained']:g} ns"
        if not outcome["high"]:
            misses.append(f"{where}: fails at {probe['high'] * 1e3:.2f} ps, the upper end of"
                          f" the tolerance around the Liberty's {probe['liberty'] * 1e3:.2f} ps")
        if outcome.get("low"):
            misses.append(f"{where}: passes at {probe['low'] * 1e3:.2f} ps, the lower end of"
                          f" the tolerance around the Liberty's {probe['liberty'] * 1e3:.2f} ps")
    return rows, misses


def written_constraints(config_name):
    path = built(f"build/lib/{config_name}/egcapwatch__{config_name}.lib")
    return generator().read_constraints(path)


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", CONFIGS)
def test_heldout_constraints_match_the_tables(config_name, tmp_path):
    module = generator()
    config = config_module.load(config_name, cells=[module.LATCH])
    decks = constraint_decks(config_name)
    probes = {}
    for deck in decks:
        found = deck_probes(built(deck).read_text())
        assert not set(found) & set(probes), f"{deck}: a probe of another deck"
        probes.update(found)

    # Every timing type is judged here, or the whole latch is left out and listed
    tables = written_constraints(config_name)
    judged = {probe["kind"] for probe in probes.values()}
    if latch_left_out(config_name):
        print(f"{config_name}: the latch is left out of the library")
        assert not tables and not decks, f"{config_name}: constraints of a left-out latch"
        return
    assert judged == set(generator().CONSTRAINT_KINDS), judged
    assert {kind for kind, _ in tables} == judged

    # The decks' values and margins are those of the built library
    for group, probe in probes.items():
        table = tables[(probe["kind"], probe["table"])]
        value = module.liberty_value(table, probe["related"], probe["constrained"])
        assert value == pytest.approx(probe["liberty"], rel=1e-8, abs=1e-12), group
        assert (probe["low"], probe["high"]) == module.probe_margins(value), group

    values, timings = {}, []
    for deck, found, seconds in run_side_by_side(config, decks, tmp_path):
        values.update(found)
        timings.append((deck.name, seconds))
    rows, misses = judge_constraints(probes, values)
    print(f"{config_name}: held-out latch constraints, tolerance {arcs.TOLERANCE_PCT:g}% or"
          f" {arcs.TOLERANCE_PS:g} ps around the Liberty's value")
    for row in rows:
        low = "floored" if row["floored"] else ("fails" if row["low_fails"] else "passes")
        print(f"  {row['group']}: Liberty {row['liberty'] * 1e3:.2f} ps, upper end"
              f" {row['high'] * 1e3:.2f} ps {'passes' if row['high_passes'] else 'fails'},"
              f" lower end {row['low'] * 1e3:.2f} ps {low}")
    for name, seconds in timings:
        print(f"{config_name}: {name} {seconds:.1f} s")
    for miss in misses:
        print(f"MISS {miss}")
    assert rows, f"{config_name}: no held-out constraint was judged"
    assert misses == []


@pytest.mark.parametrize("config_name", CONFIGS)
def test_constraint_points_are_held_out(config_name):
    tables = written_constraints(config_name)
    probes = {}
    for deck in constraint_decks(config_name):
        probes.update(deck_probes(built(deck).read_text()))
    placed = {key: [] for key in tables}
    for group, probe in probes.items():
        key = (probe["kind"], probe["table"])
        assert key in tables, f"{group}: no such constraint table in the written library"
        where = []
        for axis, value in (("index_1", probe["related"]), ("index_2", probe["constrained"])):
            index = tables[key][axis]
            if not index:
                assert value is None, f"{group}: a value for the missing {axis}"
                continue
            inside = [number for number in range(len(index) - 1)
                      if index[number] < value < index[number + 1]]
            assert len(inside) == 1, f"{group}: {value} lies on or off the {axis} grid"
            low, high = index[inside[0]], index[inside[0] + 1]
            assert not math.isclose(value, (low + high) / 2, rel_tol=1e-4), \
                f"{group}: {value} sits at the midpoint of {low} to {high}"
            where.append(inside[0] == len(index) - 2)
        placed[key].append(tuple(where))

        # Every probe has a reference and an upper end, and a lower end unless floored
        roles = sorted({instance["role"] for instance in probe["instances"]})
        wanted = ["high", "reference"] if probe["floored"] else ["high", "low", "reference"]
        assert roles == wanted, f"{group}: roles {roles}"
        assert probe["low"] < probe["liberty"] < probe["high"], group
    for key, where in placed.items():
        assert any(all(flags) for flags in where), f"{key}: no point in the last interval"
        assert any(not any(flags) for flags in where), f"{key}: no point inside the grid"


# Judging the constraint probes

def delay_probe(kind=constraints.SETUP, floored=False):
    instances = [{"tag": f"g_{role}", "role": role, "edge": "rise", "margin": margin,
                  "start": 1e-9, "rail": 1.8, "swing": 1.8}
                 for role, margin in (("reference", 2.02), ("high", 0.02), ("low", 0.018))]
    if floored:
        instances.pop()
    return {"g": {"group": "g", "kind": kind, "table": "rise_constraint", "related": 0.1,
                  "constrained": 0.2, "liberty": 0.019, "low": 0.018, "high": 0.02,
                  "floored": floored, "instances": instances}}


def delay_values(high, low, reference=100e-12, level=1.8):
    # Delays from the data edge at 1 ns, Q at the rail at the sample
    values = {}
    for role, delay in (("reference", reference), ("high", high), ("low", low)):
        values[f"level_g_{role}"] = level
        values[f"far_g_{role}"] = 1e-9 + delay
    return values


def test_constraint_judge_passes_upper_end_and_fails_lower_end():
    rows, misses = judge_constraints(delay_probe(), delay_values(109.99e-12, 110.01e-12))
    assert misses == [] and rows[0]["high_passes"] and rows[0]["low_fails"]


def test_constraint_judge_misses_each_end_just_past_the_degradation():
    # Upper end degraded just past 10%: the true constraint lies above it
    misses = judge_constraints(delay_probe(), delay_values(110.01e-12, 120e-12))[1]
    assert len(misses) == 1 and "fails at 20.00 ps" in misses[0]
    # Lower end within 10%: the true constraint lies below it
    misses = judge_constraints(delay_probe(), delay_values(100e-12, 109.99e-12))[1]
    assert len(misses) == 1 and "passes at 18.00 ps" in misses[0]


def test_constraint_judge_fails_a_probe_that_did_not_capture():
    # The upper end's Q ends at 0.9 V, half the swing: it did not take D's level
    values = delay_values(100e-12, 120e-12)
    values["level_g_high"] = 0.9
    misses = judge_constraints(delay_probe(), values)[1]
    assert len(misses) == 1 and "fails at" in misses[0]


def test_constraint_judge_floored_pulse_has_no_lower_end():
    probe = delay_probe(constraints.PULSE, floored=True)
    values = delay_values(105e-12, 105e-12)
    del values["level_g_low"], values["far_g_low"]
    rows, misses = judge_constraints(probe, values)
    assert misses == [] and rows[0]["floored"]
    # A floored probe with a lower end, or an unfloored one without, is not judged
    floored = delay_probe(constraints.PULSE)
    floored["g"]["floored"] = True
    misses = judge_constraints(floored, delay_values(105e-12, 120e-12))[1]
    assert len(misses) == 1 and "no judgeable" in misses[0]
    unfloored = delay_probe(constraints.PULSE)
    unfloored["g"]["instances"].pop()
    misses = judge_constraints(unfloored, values)[1]
    assert len(misses) == 1 and "no judgeable" in misses[0]


def test_constraint_judge_fails_missing_or_garbled_values():
    for change in ({"far_g_reference": None}, {"level_g_reference": float("nan")},
                   {"far_g_reference": 0.5e-9}):
        values = delay_values(105e-12, 120e-12)
        values.update(change)
        values = {key: value for key, value in values.items() if value is not None}
        misses = judge_constraints(delay_probe(), values)[1]
        assert len(misses) == 1 and "no judgeable reference" in misses[0], change
    for change in ({"far_g_high": None}, {"far_g_high": "1e-9"}, {"level_g_high": True}):
        values = delay_values(105e-12, 120e-12)
        values.update(change)
        values = {key: value for key, value in values.items() if value is not None}
        misses = judge_constraints(delay_probe(), values)[1]
        assert len(misses) == 1 and "fails at" in misses[0], change


def test_constraint_judge_reads_the_far_threshold_and_not_the_half_swing():
    # Decks written before the far threshold hold only 50% crossings: nothing to judge
    values = delay_values(105e-12, 120e-12)
    old = {key.replace("far_", "cross_"): value for key, value in values.items()}
    misses = judge_constraints(delay_probe(), old)[1]
    print(f"50% crossings alone: {misses}")
    assert len(misses) == 1 and "no judgeable reference" in misses[0]

    # A 50% crossing in time beside a far time just past the degradation fails the upper end
    values = delay_values(110.01e-12, 120e-12)
    values.update({key.replace("far_", "cross_"): 1e-9 + 50e-12 for key in values
                   if key.startswith("far_")})
    misses = judge_constraints(delay_probe(), values)[1]
    print(f"far time past the degradation, 50% in time: {misses}")
    assert len(misses) == 1 and "fails at 20.00 ps" in misses[0]


def hold_values(high_departure, low_departure):
    # Q holds 0 V; the glitch share is 20% of 1.8 V, 0.36 V
    values = {}
    for role, glitch in (("reference", 0.0), ("high", high_departure), ("low", low_departure)):
        values[f"level_g_{role}"] = 0.0
        values[f"high_g_{role}"] = glitch
        values[f"low_g_{role}"] = -0.01
    return values


def test_constraint_judge_hold_glitch_just_inside_and_past():
    probe = delay_probe(constraints.HOLD)
    for instance in probe["g"]["instances"]:
        instance["rail"] = 0.0
    assert judge_constraints(probe, hold_values(0.359, 0.361))[1] == []
    misses = judge_constraints(probe, hold_values(0.361, 0.9))[1]
    assert len(misses) == 1 and "fails at" in misses[0]
    misses = judge_constraints(probe, hold_values(0.1, 0.359))[1]
    assert len(misses) == 1 and "passes at" in misses[0]


def test_probe_and_instance_lines_are_strict():
    line = ("*@probe group=g kind=setup_falling table=rise_constraint related=0.173333"
            " constrained=0.336667 liberty=0.0189 low=0.016921 high=0.020920 floored=no")
    instance = ("*@instance tag=g_high group=g role=high edge=rise margin=0.020920"
                " start=3.8e-10 rail=1.8 swing=1.8")
    probes = deck_probes(line + "\n" + instance + "\n")
    assert probes["g"]["instances"][0]["margin"] == 0.02092
    for broken in (line.replace("floored=no", "floored=maybe"),
                   line.replace("related=0.173333", "related=x")):
        with pytest.raises(AssertionError):
            deck_probes(broken + "\n" + instance + "\n")
    with pytest.raises(AssertionError):
        deck_probes(line + "\n" + instance.replace("role=high", "role=top") + "\n")
    with pytest.raises(AssertionError):
        deck_probes(instance + "\n" + line + "\n")
    with pytest.raises(AssertionError):
        deck_probes("* nothing\n")


def test_left_out_latch_is_read_from_the_listing():
    line = ("{cell} slow-hot setup_falling rise_constraint 4.70 of the tolerance at"
            " 2.5811 ns related, 3.3874 ns constrained\n")
    latch_cell = generator().LATCH
    assert latch_left_out("slow-hot", line.format(cell=latch_cell))
    assert not latch_left_out("slow-hot", line.format(cell="nokit_cell"))
    assert not latch_left_out("slow-hot", "")
    with pytest.raises(ValueError):
        latch_left_out("fast-cold", line.format(cell=latch_cell))
    with pytest.raises(ValueError):
        latch_left_out("slow-hot", f"{latch_cell} slow-hot\n")

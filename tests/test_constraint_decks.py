# Standalone latch constraint decks against the written tables

import dataclasses
import importlib.util
import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import standalone
from test_pending import rows as pending_rows

from egcapwatch import arcs, session

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests" / "cases" / "constraints"
RUNS = ROOT / "build" / "constraint-decks"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SETUP, HOLD, PULSE = "setup_falling", "hold_falling", "min_pulse_width"
ROLES = ("late", "early")

# Give each xdist worker a folder of its own for the deck runs
if "PYTEST_XDIST_WORKER" in os.environ:
    RUNS = RUNS / os.environ["PYTEST_XDIST_WORKER"]

# Criterion, restated here so that the judge does not read it from the generator
DEGRADATION = 1.1
SETTLED_SHARE = 0.02
GLITCH_SHARE = 0.2
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR = 0.002
FAR_KEYS = {"rise": "slew_upper_threshold_pct_rise", "fall": "slew_lower_threshold_pct_fall"}

# The point where Q's 50% crossing passed 4.88 ps of setup while Q took 156.5 ps from 20%
# to 80%; its outcome is asserted by name
NAMED_CONFIG, NAMED_POINT, NAMED_SLEWS = "signoff-typical", "setup_rise_first", (0.01, 0.01)

# Fixed rows that every deck of their configuration probes, with D rising: name,
# configuration, timing type, SLEEP_B slew and D slew in ns
FIXED_ROWS = (("hold_rise_edge1", "signoff-typical", HOLD, 0.2024, 0.2823),
              ("hold_rise_edge2", "signoff-typical", HOLD, 0.1624, 1.288),
              ("hold_rise_edge3", "slow-hot", HOLD, 0.9162, 1.489),
              ("hold_rise_edge4", "fast-cold", HOLD, 0.1624, 1.288),
              ("setup_rise_edge1", "signoff-typical", SETUP, 0.2823, 0.4665),
              ("setup_rise_edge2", "slow-hot", SETUP, 0.9162, 1.202),
              ("setup_rise_edge3", "fast-cold", SETUP, 0.1624, 1.288))

# Rail-to-rail length of the driver edge of configs/waveform.toml in 20-80% slews; at
# 50% thresholds it is also the narrowest full-swing pulse
EDGE_SLEWS = 2.945

# ngspice prints a measure to six or seven digits, so a raw value this close to a limit
# cannot decide a comparison; there the deck's own pass measure, taken at full precision,
# stands
RESOLUTION = 1e-5

NUMBER = standalone.NUMBER
POINT_LINE = re.compile(rf"^\*@point name=(\w+) kind=(\w+) table=(rise|fall)_constraint"
                        rf" related=({NUMBER}) constrained=({NUMBER}|none) value=({NUMBER})"
                        rf" late=({NUMBER}) early=({NUMBER}) swing=({NUMBER})$")
FLOORED_LINE = re.compile(rf"^\*@floored name=(\w+) role=(early|late) narrowest=({NUMBER})$")
MEASURE_LINE = re.compile(r"^\.measure tran (\w+) (find|when|max|min|param=)")
FAR_LINE = re.compile(rf"^\.measure tran qfar_(\w+) when v\(q_(\w+)\)=v\(mark_(\w+)\)"
                      rf" (rise|fall)=(\w+) td=({NUMBER})$")
SAMPLE_LINE = re.compile(rf"^\.measure tran level_(\w+) find v\(q_(\w+)\) at=({NUMBER})$")
MARK_LINE = re.compile(rf"^vmark_(\w+) mark_(\w+) 0 pwl\(((?:{NUMBER} ?)+)\)$")


class JudgeError(Exception):
    pass


def generator():
    path = FOLDER / "generate.py"
    assert path.is_file(), f"{path} is missing"
    spec = importlib.util.spec_from_file_location("constraint_generate", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Deck and ngspice output

def deck_points(text):
    """{name: point} of every point line of a deck, with its floored roles."""
    points = {}
    for line in text.splitlines():
        if line.startswith("*@point"):
            match = POINT_LINE.match(line)
            if not match:
                raise JudgeError(f"unreadable point line: {line}")
            name, kind, edge, related, constrained, value, late, early, swing = match.groups()
            if name in points or kind not in (SETUP, HOLD, PULSE):
                raise JudgeError(f"point line twice or of an unknown kind: {line}")
            points[name] = {"name": name, "kind": kind, "edge": edge,
                            "related": float(related),
                            "constrained": None if constrained == "none" else float(constrained),
                            "value": float(value), "late": float(late), "early": float(early),
                            "swing": float(swing), "floored": set()}
        elif line.startswith("*@floored"):
            match = FLOORED_LINE.match(line)
            if not match or match.group(1) not in points:
                raise JudgeError(f"unreadable floored line: {line}")
            points[match.group(1)]["floored"].add(match.group(2))
    if not points:
        raise JudgeError("the deck holds no point")
    return points


def deck_measures(text):
    """Names of every .measure line of a deck."""
    found = []
    for line in text.splitlines():
        if line.lower().startswith(".meas"):
            match = MEASURE_LINE.match(line)
            if not match or match.group(1) in found:
                raise JudgeError(f"unreadable or repeated measure line: {line}")
            found.append(match.group(1))
    return found


def instances(point):
    """(tag, rail of Q's expected level) of the reference and every probe instance."""
    roles = ["reference"] + [role for role in ROLES if role not in point["floored"]]
    high = point["swing"]
    found = {}
    for role in roles:
        if point["kind"] == PULSE:
            found[role] = [(f"{point['name']}_{role}_q{direction}", rail)
                           for direction, rail in (("rise", high), ("fall", 0.0))]
        else:
            # Setup moves Q to D's new level; hold keeps D's first one
            rises = (point["edge"] == "rise") == (point["kind"] == SETUP)
            found[role] = [(f"{point['name']}_{role}", high if rises else 0.0)]
    return found


def expected_measures(point):
    """Every measure that a point's instances and criteria must give."""
    raw = {SETUP: ("level", "dcross", "qfar", "delay"), HOLD: ("level", "high", "low"),
           PULSE: ("level", "pcross", "qfar", "delay")}[point["kind"]]
    names = [f"valid_{point['name']}"]
    for role, found in instances(point).items():
        names += [f"{name}_{tag}" for tag, _ in found for name in raw]
        if role != "reference":
            names.append(f"pass_{point['name']}_{role}")
    return names


def check_marks(text, points, header):
    """Check that every setup and pulse instance takes Q's last crossing of a mark node
    that holds Q's far slew threshold from the header until the sample and then
    leaves past Q's far rail."""
    marks, far_lines, samples = {}, {}, {}
    for line in text.splitlines():
        if line.startswith("vmark_"):
            match = MARK_LINE.match(line)
            if not match or match.group(1) != match.group(2) or match.group(1) in marks:
                raise JudgeError(f"unreadable or repeated mark source: {line}")
            numbers = [float(number) for number in match.group(3).split()]
            marks[match.group(1)] = list(zip(numbers[::2], numbers[1::2]))
        elif line.startswith(".measure tran qfar_"):
            match = FAR_LINE.match(line)
            if not match or len({match.group(1), match.group(2), match.group(3)}) != 1:
                raise JudgeError(f"unreadable far-threshold measure: {line}")
            far_lines[match.group(1)] = (match.group(4), match.group(5))
        elif line.startswith(".measure tran level_"):
            match = SAMPLE_LINE.match(line)
            if not match or match.group(1) != match.group(2):
                raise JudgeError(f"unreadable level measure: {line}")
            samples[match.group(1)] = float(match.group(3))

    # Check each instance against the header's threshold of Q's edge
    checked = 0
    for point in points.values():
        if point["kind"] == HOLD:
            continue
        swing = point["swing"]
        for tag, rail in (found for role in instances(point).values() for found in role):
            edge = "rise" if rail == swing else "fall"
            pct = header.get(FAR_KEYS[edge])
            if not isinstance(pct, float) or not 0 < pct < 100:
                raise JudgeError(f"the header's {FAR_KEYS[edge]} is {pct!r}")
            level = swing * pct / 100
            if tag not in far_lines or tag not in marks or tag not in samples:
                raise JudgeError(f"{tag}: no far-threshold measure, mark source or level measure")
            if far_lines[tag] != (edge, "last"):
                raise JudgeError(f"qfar_{tag} takes {'='.join(far_lines[tag])}, not {edge}=last")
            corners = marks[tag]
            held = corners[:2] == [(0.0, corners[0][1]), (corners[1][0], corners[0][1])]
            if (not held or not math.isclose(corners[0][1], level, rel_tol=1e-5)
                    or not math.isclose(corners[1][0], samples[tag], rel_tol=1e-9)):
                raise JudgeError(f"mark_{tag} starts {corners[:2]}, not at {level:.6g} V until"
                                 f" the sample at {samples[tag]:.6g} s")
            beyond = corners[-1][1] < 0 if edge == "rise" else corners[-1][1] > swing
            if len(corners) < 3 or not beyond:
                raise JudgeError(f"mark_{tag} ends at {corners[-1][1]:.6g} V, not past Q's far"
                                 f" rail")
            checked += 1
    if checked == 0:
        raise JudgeError("the deck holds no setup or pulse instance")
    return checked


def parse_output(stdout, stderr, expected):
    """Measured values, strictly: every expected measure once, as one finite number."""
    values, problems = standalone.parse_measures(stdout, stderr, expected)
    if problems:
        raise JudgeError("\n".join(problems))
    return values


# Judging

def at_most(left, right, scale):
    """left <= right, and whether the two lie within the printing resolution of each other."""
    return left <= right, abs(left - right) <= RESOLUTION * scale


def recompute(point, values, tag, rail, reference, reference_rail):
    """The criterion of one instance from its raw measures: (passes, near a limit).

    reference is the reference's tag, or None where the instance is the reference.
    """
    swing = point["swing"]
    level = values[f"level_{tag}"]
    checks = []
    if point["kind"] == HOLD:
        kept = values[f"level_{reference or tag}"]
        if reference is None:
            checks.append(at_most(abs(kept - reference_rail), SETTLED_SHARE * swing, swing))
        else:
            checks.append(at_most(abs(level - kept), SETTLED_SHARE * swing, swing))
        departure = max(values[f"high_{tag}"] - kept, kept - values[f"low_{tag}"])
        checks.append(at_most(departure, GLITCH_SHARE * swing, swing))
    else:
        # Check ngspice's far-threshold time against its two crossings first
        start = values[f"{'dcross' if point['kind'] == SETUP else 'pcross'}_{tag}"]
        far = values[f"qfar_{tag}"]
        delay = values[f"delay_{tag}"]
        if abs(delay - (far - start)) > RESOLUTION * max(abs(far), abs(start)):
            raise JudgeError(f"delay_{tag} is {delay:.6g} s, but its crossings lie"
                             f" {far - start:.6g} s apart")
        checks.append(at_most(abs(level - rail), SETTLED_SHARE * swing, swing))
        if reference is None:
            checks.append((delay > 0, False))
        else:
            limit = DEGRADATION * values[f"delay_{reference}"]
            checks.append(at_most(delay, limit, max(abs(delay), abs(limit))))
    return all(passed for passed, _ in checks), any(near for _, near in checks)


def flag(values, name):
    value = values[name]
    if value not in (0.0, 1.0):
        raise JudgeError(f"{name} is {value!r}, not 0 or 1")
    return value == 1.0


def agreed(name, deck, recomputed, near):
    if deck != recomputed and not near:
        raise JudgeError(f"{name}: the deck's measure says {int(deck)} but its raw measures"
                         f" say {int(recomputed)}")
    return deck


def judge(points, values):
    """One row a point with the outcome of each end; the deck's pass measures and the
    criterion recomputed from the raw measures must agree.

    A pulse end that is no full-swing pulse fails by definition.
    """
    found = []
    for name, point in points.items():
        tags = instances(point)
        references = {rail: tag for tag, rail in tags["reference"]}

        # Check that every reference is itself a clean capture
        results = [recompute(point, values, tag, rail, None, rail)
                   for tag, rail in tags["reference"]]
        valid = agreed(f"valid_{name}", flag(values, f"valid_{name}"),
                       all(passed for passed, _ in results), any(near for _, near in results))
        if not valid:
            raw = ", ".join(f"{key} {value:.6g}" for key, value in sorted(values.items())
                            if any(key.endswith(f"_{tag}") for tag, _ in tags["reference"]))
            raise JudgeError(f"{name}: the reference does not settle as it must ({raw})")

        outcomes = {}
        for role in ROLES:
            if role in point["floored"]:
                outcomes[role] = False
                continue
            results = [recompute(point, values, tag, rail, references[rail], rail)
                       for tag, rail in tags[role]]
            outcomes[role] = agreed(f"pass_{name}_{role}", flag(values, f"pass_{name}_{role}"),
                                    all(passed for passed, _ in results),
                                    any(near for _, near in results))
        found.append(dict(point, outcomes=outcomes))
    return found


def misses(rows):
    """Every point whose late end fails or whose early end passes."""
    found = []
    for row in rows:
        where = (f"{row['name']} at {row['related']:g} ns"
                 + (f", {row['constrained']:g} ns" if row["constrained"] is not None else "")
                 + f": table {row['value'] * 1e3:.3f} ps")
        if not row["outcomes"]["late"]:
            found.append(f"{where}, the late end {row['late'] * 1e3:.3f} ps fails")
        if row["outcomes"]["early"]:
            found.append(f"{where}, the early end {row['early'] * 1e3:.3f} ps passes")
    return found


# Committed decks

def committed(config_name):
    module = generator()
    config = module.load(config_name)
    text = module.deck_text(config, module.library_path(config_name))
    return module.deck_path(config_name), config, text


def check_deck(text, config):
    """Points and measure names of a deck that states the whole criterion."""
    points = deck_points(text)
    measures = deck_measures(text)
    needed = {name for point in points.values() for name in expected_measures(point)}
    if not needed <= set(measures):
        raise JudgeError(f"the deck lacks measures {sorted(needed - set(measures))}")
    check_marks(text, points, config.header)
    return points, measures


@pytest.mark.parametrize("config_name", CONFIGS)
def test_decks_are_current(config_name):
    path, config, text = committed(config_name)
    if text is not None:
        lines = text.splitlines()
        assert lines[0].startswith("* ") and "Generated by" in lines[1]
        assert any(line.startswith("* SLEEP_B and D follow the driver edge of"
                                   f" configs/waveform.toml, {EDGE_SLEWS:g} slews")
                   for line in lines), "the deck does not name the driver edge"
        points, _ = check_deck(text, config)
        print(f"{config_name}: {len(points)} points, every mark at the header's far threshold")
    current = path.read_text() if path.is_file() else None
    assert current == text, (f"{path.relative_to(ROOT)} differs from its generator: run"
                             f" python3 tests/cases/constraints/generate.py {config_name}")


@pytest.mark.parametrize("config_name", CONFIGS)
def test_a_left_out_latch_is_pending(config_name):
    path, _, text = committed(config_name)
    if text is None:
        key = f"egcapwatch:liberty:{LATCH}/{config_name}/present"
        assert key in {found for found, _ in pending_rows(PENDING.read_text())}, \
            f"{config_name} leaves the latch out, but signoff/pending has no row {key}"
    else:
        assert path.is_file()


def run_deck(config, path):
    """Judged rows, raw measures and seconds of one deck, checked before it runs."""
    text = path.read_text()
    points, measures = check_deck(text, config)
    folder = RUNS / path.stem
    shutil.rmtree(folder, ignore_errors=True)
    stdout, stderr, seconds = standalone.run(config, text, folder, path.name)
    values = parse_output(stdout, stderr, measures)
    return judge(points, values), values, seconds


# Every committed deck runs once a session, and a failed run keeps its error
DECK_RUNS = {}


def deck_runs(names):
    """(name, rows, values, seconds) of each named committed deck, new ones side by side."""
    module = generator()
    wanted = [name for name in names if name not in DECK_RUNS]
    if wanted:
        with ThreadPoolExecutor(max_workers=min(session.jobs(), len(wanted))) as pool:
            for name in wanted:
                DECK_RUNS[name] = pool.submit(run_deck, module.load(name), module.deck_path(name))
    return [(name, *DECK_RUNS[name].result()) for name in names]


@pytest.mark.ngspice
def test_constraint_points_hold_at_both_ends():
    module = generator()
    decks = [name for name in CONFIGS if module.deck_path(name).is_file()]
    assert decks, "no standalone constraint deck is committed"

    # Print every point and its two ends
    found = []
    for name, rows, _, seconds in deck_runs(decks):
        print(f"{name}: {len(rows)} points in {seconds:.1f} s")
        for row in rows:
            ends = []
            for role in ROLES:
                state = "passes" if row["outcomes"][role] else "fails"
                if role in row["floored"]:
                    state += " (no full-swing pulse)"
                ends.append(f"{role} {row[role] * 1e3:9.3f} ps {state}")
            print(f"  {row['name']:<20} table {row['value'] * 1e3:9.3f} ps, {', '.join(ends)}")
        found += [f"{name} {miss}" for miss in misses(rows)]
    for miss in found:
        print(f"MISS {miss}")
    assert found == []


@pytest.mark.ngspice
def test_signoff_typical_setup_rise_at_the_first_slews():
    module = generator()
    config = module.load(NAMED_CONFIG)
    library = module.library_path(NAMED_CONFIG)

    # Read the written value and its ends
    print(f"{NAMED_CONFIG}: reading {SETUP} rise_constraint from {library.relative_to(ROOT)}")
    groups = module.read_constraints(library, module.Latch(config).thresholds)
    assert groups is not None, f"{library} leaves {LATCH} out"
    table = groups[SETUP]["rise_constraint"]
    assert (table["index_1"][0], table["index_2"][0]) == NAMED_SLEWS, \
        f"the table starts at {table['index_1'][0]:g} ns and {table['index_2'][0]:g} ns"
    value = table["values"][0][0]
    band = max(TOLERANCE_SHARE * abs(value), TOLERANCE_FLOOR)
    ends = {"late": value + band, "early": value - band}

    # Check that the committed deck probes exactly those ends
    point = deck_points(module.deck_path(NAMED_CONFIG).read_text()).get(NAMED_POINT)
    assert point is not None, f"the {NAMED_CONFIG} deck has no point {NAMED_POINT}"
    assert (point["kind"], point["edge"], point["related"], point["constrained"]) == \
        (SETUP, "rise", *NAMED_SLEWS), point
    assert math.isclose(point["value"], value, rel_tol=1e-8, abs_tol=1e-12), \
        (f"the deck probes a table value of {point['value']:.9g} ns, the library holds"
         f" {value:.9g} ns: run python3 tests/cases/constraints/generate.py {NAMED_CONFIG}")
    for role, margin in ends.items():
        assert abs(point[role] - margin) <= 5e-7, (role, point[role], margin)

    # Judge both ends by Q's last far-threshold crossing against the reference's
    (_, rows, values, seconds), = deck_runs([NAMED_CONFIG])
    outcomes = next(row["outcomes"] for row in rows if row["name"] == NAMED_POINT)
    limit = DEGRADATION * values[f"delay_{NAMED_POINT}_reference"]
    print(f"{NAMED_CONFIG} {NAMED_POINT} at {NAMED_SLEWS[0]:g} ns, {NAMED_SLEWS[1]:g} ns:"
          f" table {value * 1e3:.3f} ps, deck run {seconds:.1f} s, reference far threshold"
          f" {values[f'delay_{NAMED_POINT}_reference'] * 1e12:.2f} ps, limit"
          f" {limit * 1e12:.2f} ps")
    for role in ROLES:
        tag = f"{NAMED_POINT}_{role}"
        print(f"  {role:<5} {point[role] * 1e3:7.3f} ps: Q {values[f'level_{tag}']:.4g} V at"
              f" the sample, far threshold {values[f'delay_{tag}'] * 1e12:.2f} ps after D,"
              f" {'passes' if outcomes[role] else 'fails'}")
    assert outcomes == {"late": True, "early": False}


# Judge on made-up ngspice output

SWING = 1.8
SYNTHETIC = "\n".join([
    f"*@point name=setup_rise_first kind={SETUP} table=rise_constraint related=0.01"
    " constrained=0.01 value=0.1 late=0.105 early=0.095 swing=1.8",
    f"*@point name=hold_fall_first kind={HOLD} table=fall_constraint related=0.01"
    " constrained=0.01 value=-0.1 late=-0.095 early=-0.105 swing=1.8",
    f"*@point name=pulse_rise_middle kind={PULSE} table=rise_constraint related=0.1"
    " constrained=none value=0.17 late=0.1785 early=0.1615 swing=1.8",
    "*@floored name=pulse_rise_middle role=early narrowest=0.166667"])
POINTS = deck_points(SYNTHETIC)
EXPECTED = [name for point in POINTS.values() for name in expected_measures(point)]


def good_values():
    """Raw measures of a clean run in which every late end passes and every early end fails.

    The early setup end never captures D, so its far-threshold crossing is the mark's
    move at the sample.
    """
    values = {}
    for role, delay, level in (("reference", 100e-12, SWING), ("late", 105e-12, SWING),
                               ("early", 2e-9, 1e-3)):
        values.update({f"level_setup_rise_first_{role}": level,
                       f"dcross_setup_rise_first_{role}": 1e-10,
                       f"qfar_setup_rise_first_{role}": 1e-10 + delay,
                       f"delay_setup_rise_first_{role}": delay})
    for role, low in (("reference", SWING - 0.01), ("late", SWING - 0.3),
                      ("early", SWING - 0.5)):
        values.update({f"level_hold_fall_first_{role}": SWING,
                       f"high_hold_fall_first_{role}": SWING + 0.01,
                       f"low_hold_fall_first_{role}": low})
    for role in ("reference", "late"):
        for direction, rail, delay in (("rise", SWING, 130e-12), ("fall", 0.0, 200e-12)):
            tag = f"pulse_rise_middle_{role}_q{direction}"
            values.update({f"level_{tag}": rail, f"pcross_{tag}": 2e-9,
                           f"qfar_{tag}": 2e-9 + delay, f"delay_{tag}": delay})
    return values


def set_far(values, tag, delay):
    """Move Q's last far-threshold crossing to delay after the input's 50% crossing."""
    start = values[f"dcross_{tag}" if tag.startswith("setup") else f"pcross_{tag}"]
    values[f"qfar_{tag}"] = start + delay
    values[f"delay_{tag}"] = delay


def with_flags(values):
    """The values with the deck's criteria, taken from the raw measures at full precision."""
    values = dict(values)
    for name, point in POINTS.items():
        tags = instances(point)
        references = {rail: tag for tag, rail in tags["reference"]}
        values[f"valid_{name}"] = 1.0
        for role in ROLES:
            if role in point["floored"]:
                continue
            passed = all(recompute(point, values, tag, rail, references[rail], rail)[0]
                         for tag, rail in tags[role])
            values[f"pass_{name}_{role}"] = float(passed)
    return values


def output(values):
    """ngspice's measure printout of the values."""
    lines = ["  Measurements for Transient Analysis", ""]
    for name, value in values.items():
        text = value if isinstance(value, str) else f"{value:e}"
        suffix = f" at=  {1e-9:e}" if name.startswith(("high_", "low_")) else ""
        lines.append(f"{name:<20}=  {text}{suffix}")
    return "\n".join(lines) + "\n"


def judged(values):
    return judge(POINTS, parse_output(output(values), "", EXPECTED))


def outcome(rows, name):
    return next(row["outcomes"] for row in rows if row["name"] == name)


def test_judge_holds_a_clean_run():
    rows = judged(with_flags(good_values()))
    assert misses(rows) == []
    assert outcome(rows, "pulse_rise_middle") == {"late": True, "early": False}


def test_constraint_just_past_the_tolerance_is_a_miss():
    # The late end degrades by 20% and the early end is captured in time
    values = good_values()
    set_far(values, "setup_rise_first_late", 120e-12)
    set_far(values, "setup_rise_first_early", 101e-12)
    values["level_setup_rise_first_early"] = SWING
    found = misses(judged(with_flags(values)))
    assert len(found) == 2
    assert "late end 105.000 ps fails" in found[0] and "early end 95.000 ps passes" in found[1]


@pytest.mark.parametrize("share", [1 + 1e-3, 1 - 1e-3], ids=["just_past", "just_under"])
@pytest.mark.parametrize("point, suffix", [("setup_rise_first", ""),
                                           ("pulse_rise_middle", "_qrise"),
                                           ("pulse_rise_middle", "_qfall")])
def test_far_threshold_time_against_the_degradation(point, suffix, share):
    # Q sits at its rail at the sample, so the far-threshold time alone decides
    values = good_values()
    limit = DEGRADATION * values[f"delay_{point}_reference{suffix}"]
    set_far(values, f"{point}_late{suffix}", limit * share)
    passed = outcome(judged(with_flags(values)), point)["late"]
    print(f"{point}_late{suffix}: far threshold {limit * share * 1e12:.3f} ps against"
          f" {limit * 1e12:.3f} ps, {'passes' if passed else 'fails'}")
    assert passed == (share < 1)


@pytest.mark.parametrize("late_share, early_share", [(1 - 1e-3, 1 + 1e-3),
                                                     (1 + 1e-3, 1 - 1e-3)])
def test_far_threshold_times_of_both_ends_in_both_orders(late_share, early_share):
    values = good_values()
    for role, share in (("late", late_share), ("early", early_share)):
        set_far(values, f"setup_rise_first_{role}", DEGRADATION * 100e-12 * share)
        values[f"level_setup_rise_first_{role}"] = SWING
    set_far(values, "pulse_rise_middle_late_qfall", DEGRADATION * 200e-12 * late_share)
    rows = judged(with_flags(values))
    print(f"late at {late_share:.3f} and early at {early_share:.3f} of the limit:"
          f" {outcome(rows, 'setup_rise_first')}")
    assert outcome(rows, "setup_rise_first") == {"late": late_share < 1,
                                                 "early": early_share < 1}
    assert outcome(rows, "pulse_rise_middle")["late"] == (late_share < 1)


@pytest.mark.parametrize("past", ["qrise", "qfall"])
def test_a_pulse_end_fails_on_either_far_threshold_time(past):
    values = good_values()
    for direction in ("qrise", "qfall"):
        limit = DEGRADATION * values[f"delay_pulse_rise_middle_reference_{direction}"]
        share = 1 + 1e-3 if direction == past else 1 - 1e-3
        set_far(values, f"pulse_rise_middle_late_{direction}", limit * share)
    passed = outcome(judged(with_flags(values)), "pulse_rise_middle")["late"]
    print(f"pulse_rise_middle late with {past} just past the limit:"
          f" {'passes' if passed else 'fails'}")
    assert passed is False


@pytest.mark.parametrize("late_share, early_share", [(1 - 1e-3, 1 + 1e-3),
                                                     (1 + 1e-3, 1 - 1e-3)])
@pytest.mark.parametrize("side", ["low", "high"])
def test_glitch_either_side_of_its_share(late_share, early_share, side):
    values = good_values()
    for role, share in (("late", late_share), ("early", early_share)):
        glitch = GLITCH_SHARE * SWING * share
        values[f"low_hold_fall_first_{role}"] = SWING - (glitch if side == "low" else 0.01)
        values[f"high_hold_fall_first_{role}"] = SWING + (glitch if side == "high" else 0.01)
    rows = judged(with_flags(values))
    assert outcome(rows, "hold_fall_first") == {"late": late_share < 1, "early": early_share < 1}


def test_judge_refuses_a_pass_measure_that_its_raw_measures_contradict():
    values = with_flags(good_values())
    values["pass_setup_rise_first_early"] = 1.0
    with pytest.raises(JudgeError, match="pass_setup_rise_first_early"):
        judged(values)
    values = with_flags(good_values())
    values["valid_hold_fall_first"] = 0.0
    with pytest.raises(JudgeError, match="valid_hold_fall_first"):
        judged(values)
    values = with_flags(good_values())
    values["delay_setup_rise_first_late"] = 104e-12
    with pytest.raises(JudgeError, match="crossings"):
        judged(values)


def test_judge_takes_the_deck_measure_within_the_printing_resolution():
    values = good_values()
    set_far(values, "setup_rise_first_late", DEGRADATION * 100e-12 * (1 + 1e-7))
    values = with_flags(values)
    values["pass_setup_rise_first_late"] = 1.0
    assert outcome(judged(values), "setup_rise_first")["late"] is True


def test_judge_needs_a_clean_reference():
    values = good_values()
    values["level_setup_rise_first_reference"] = 0.5
    values = with_flags(values)
    values["valid_setup_rise_first"] = 0.0
    with pytest.raises(JudgeError, match="reference"):
        judged(values)


@pytest.mark.parametrize("garbled", ["failed", "nan", "inf", "1.2x", "high"])
def test_a_garbled_measure_raises(garbled):
    values = with_flags(good_values())
    values["delay_setup_rise_first_late"] = garbled
    with pytest.raises(JudgeError):
        judged(values)


def test_a_missing_or_repeated_measure_raises():
    values = with_flags(good_values())
    del values["high_hold_fall_first_early"]
    with pytest.raises(JudgeError, match="no value for 1 measures"):
        judged(values)
    values = with_flags(good_values())
    del values["qfar_pulse_rise_middle_late_qfall"]
    with pytest.raises(JudgeError, match="qfar_pulse_rise_middle_late_qfall"):
        judged(values)
    text = output(with_flags(good_values()))
    with pytest.raises(JudgeError, match="twice"):
        parse_output(text + text.splitlines()[-1] + "\n", "", EXPECTED)
    with pytest.raises(JudgeError, match="ngspice reports"):
        parse_output(text, "Error: measure qfar_x failed!", EXPECTED)


def test_a_floored_early_end_fails_without_measures():
    assert not any(name.startswith("pass_pulse_rise_middle_early") or "_early_q" in name
                   for name in EXPECTED)
    assert outcome(judged(with_flags(good_values())), "pulse_rise_middle")["early"] is False


# Generator rules

def test_probe_ends_take_five_percent_or_two_picoseconds():
    module = generator()
    assert module.probe_ends(0.1) == (0.105, 0.095)
    assert module.probe_ends(-0.1) == (-0.095, -0.105)
    assert module.probe_ends(0.01) == (0.012, 0.008)
    assert module.probe_ends(0.0) == (0.002, -0.002)


def test_points_sit_on_the_first_and_middle_breakpoints():
    module = generator()
    axis = [0.01, 0.02, 0.05, 0.1, 0.3, 1.5]
    values = [[10 * i + j for j in range(len(axis))] for i in range(len(axis))]
    table = {"index_1": axis, "index_2": axis, "values": values}
    pulse = {"index_1": axis, "index_2": [], "values": [[0.2 + i for i in range(len(axis))]]}

    # Write points for the timing types that the library holds, and no others
    found = module.points({PULSE: {"rise_constraint": pulse},
                           HOLD: {"rise_constraint": table, "fall_constraint": table}})
    assert [point["name"] for point in found] == [
        "hold_rise_first", "hold_rise_middle", "hold_fall_first", "hold_fall_middle",
        "pulse_rise_first", "pulse_rise_middle"]
    middle = found[1]
    assert (middle["related"], middle["constrained"], middle["value"]) == (0.05, 0.05, 22)
    assert (found[5]["related"], found[5]["constrained"], found[5]["value"]) == (0.05, None, 2.2)


@pytest.mark.parametrize("config_name", CONFIGS)
def test_fixed_rows_sit_at_the_written_tables_bilinear_value(config_name):
    module = generator()
    _, config, text = committed(config_name)
    assert text is not None, f"{config_name} leaves {LATCH} out"
    points = deck_points(text)
    groups = module.read_constraints(module.library_path(config_name),
                                     module.Latch(config).thresholds)
    rows = [row for row in FIXED_ROWS if row[1] == config_name]
    assert rows, f"no fixed row at {config_name}"

    # Check each row's point, value and ends against the written table
    for name, _, kind, related, constrained in rows:
        point = points.get(name)
        assert point is not None, f"the {config_name} deck has no fixed row {name}"
        assert (point["kind"], point["edge"], point["related"], point["constrained"]) == \
            (kind, "rise", related, constrained), point
        table = groups[kind]["rise_constraint"]
        value = arcs.interpolate(table["index_1"], table["index_2"], table["values"], related,
                                 constrained)
        band = max(TOLERANCE_SHARE * abs(value), TOLERANCE_FLOOR)
        print(f"{config_name} {name} at {related:g} ns, {constrained:g} ns: table"
              f" {value * 1e3:.3f} ps, deck {point['value'] * 1e3:.3f} ps")
        assert math.isclose(point["value"], value, rel_tol=1e-8, abs_tol=1e-12)
        for role, margin in (("late", value + band), ("early", value - band)):
            assert abs(point[role] - margin) <= 5e-7 + 1e-12, (role, point[role], margin)

    # Keep the grid points beside them and leave other configurations' rows out
    others = {row[0] for row in FIXED_ROWS} - {row[0] for row in rows}
    assert not others & set(points), sorted(others & set(points))
    assert len(points) == len(rows) + sum(1 for name in points
                                          if name.endswith(("_first", "_middle")))


def made_up_table():
    """A table whose last interval has four different corners, off a plane."""
    first, second = [0.01, 0.1, 0.3, 1.5], [0.02, 0.2, 0.6, 2.0]
    values = [[0.5 + 0.1 * i + 0.01 * j for j in range(4)] for i in range(4)]
    values[2][2], values[3][2], values[2][3], values[3][3] = 0.1, 0.4, -0.2, 0.7
    return {"index_1": first, "index_2": second, "values": values}


def test_a_fixed_row_takes_the_bilinear_value_of_its_interval():
    module = generator()
    table = made_up_table()

    # A quarter along SLEEP_B's last interval and three quarters along D's
    related, constrained = 0.3 + 0.25 * 1.2, 0.6 + 0.75 * 1.4
    expected = (0.75 * 0.25 * 0.1 + 0.25 * 0.25 * 0.4 + 0.75 * 0.75 * -0.2
                + 0.25 * 0.75 * 0.7)
    rows = (("hold_rise_edge9", "made-up", HOLD, "rise_constraint", related, constrained),
            ("hold_rise_other", "elsewhere", HOLD, "rise_constraint", related, constrained))
    found = module.fixed_points({HOLD: {"rise_constraint": table}}, "made-up", rows)
    print(f"made-up table at {related:g} ns, {constrained:g} ns: {found[0]['value']:.9g} ns,"
          f" expected {expected:.9g} ns")
    assert [point["name"] for point in found] == ["hold_rise_edge9"]
    point = found[0]
    assert point["value"] == pytest.approx(expected, rel=1e-12)
    assert (point["late"], point["early"]) == module.probe_ends(expected)
    assert (point["kind"], point["table"], point["edge"]) == (HOLD, "rise_constraint", "rise")


@pytest.mark.parametrize("related, constrained", [(0.009, 0.5), (1.51, 0.5), (0.5, 0.019),
                                                  (0.5, 2.01)],
                         ids=["sleep_b_below", "sleep_b_above", "d_below", "d_above"])
def test_a_fixed_row_outside_the_axes_raises(related, constrained):
    module = generator()
    rows = (("setup_rise_edge9", "made-up", SETUP, "rise_constraint", related, constrained),)
    print(f"fixed row at {related:g} ns, {constrained:g} ns")
    with pytest.raises(module.DeckError, match="outside"):
        module.fixed_points({SETUP: {"rise_constraint": made_up_table()}}, "made-up", rows)


def crossings(corners, level):
    """(time, direction) of every crossing of a level by a PWL's corners."""
    found = []
    for (time, low), (next_time, high) in zip(corners, corners[1:]):
        if low < level <= high or low > level >= high:
            at = time + (level - low) / (high - low) * (next_time - time)
            found.append((at, "rise" if high > low else "fall"))
    return found


def check_times_grow(corners):
    times = [time for time, _ in corners]
    assert all(later > earlier for earlier, later in zip(times, times[1:])), times


def made_up_latch():
    module = generator()
    return module, module.Latch(module.load(NAMED_CONFIG))


@pytest.mark.parametrize("kind, margin", [(SETUP, 0.05), (SETUP, -0.02), (HOLD, -0.03),
                                          (HOLD, 0.02)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_closing_edges_cross_half_swing_at_the_margin(kind, margin, edge):
    module, latch = made_up_latch()
    point = {"name": "made_up", "kind": kind, "edge": edge, "related": 0.2,
             "constrained": 0.6}
    waves, times = module.closing_waves(latch, point, margin)
    for corners in waves.values():
        check_times_grow(corners)

    # SLEEP_B falls through 50% at the closing reference, one slew from 80% to 20%
    enable = waves["en"]
    high = latch.swing_enable
    close = crossings(enable, high / 2)
    assert [sense for _, sense in close] == ["fall"]
    assert close[0][0] == pytest.approx(times["close"], rel=1e-9)
    (upper, _), = crossings(enable, 0.8 * high)
    (lower, _), = crossings(enable, 0.2 * high)
    assert lower - upper == pytest.approx(0.2e-9, rel=1e-9)
    assert enable[-1][0] - enable[1][0] == pytest.approx(EDGE_SLEWS * 0.2e-9, rel=1e-9)

    # D crosses 50% setup before it or hold after it
    data = crossings(waves["d"], latch.swing_data / 2)
    expected = times["close"] + (-margin if kind == SETUP else margin) * 1e-9
    print(f"{kind} D {edge} at {margin:g} ns: SLEEP_B 50% at {close[0][0] * 1e9:.6f} ns,"
          f" D 50% at {data[0][0] * 1e9:.6f} ns")
    assert [sense for _, sense in data] == [edge]
    assert data[0][0] == pytest.approx(expected, rel=1e-9)
    assert waves["d"][-1][0] - waves["d"][1][0] == pytest.approx(EDGE_SLEWS * 0.6e-9, rel=1e-9)


@pytest.mark.parametrize("extra", [0.0, 0.05], ids=["narrowest", "flat_top"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_a_pulse_is_its_width_wide_at_half_swing(extra, direction):
    module, latch = made_up_latch()
    slew = 0.1
    width = latch.narrowest(slew) + extra
    waves, times = module.pulse_waves(latch, {"name": "made_up", "related": slew}, width,
                                      direction)
    for corners in waves.values():
        check_times_grow(corners)

    # Close, then open and close again width apart at 50%
    enable = waves["en"]
    high = latch.swing_enable
    found = crossings(enable, high / 2)
    assert [sense for _, sense in found] == ["fall", "rise", "fall"]
    print(f"pulse of {width:.6f} ns for Q {direction}: {(found[2][0] - found[1][0]) * 1e9:.6f}"
          " ns at 50%")
    assert found[2][0] - found[1][0] == pytest.approx(width * 1e-9, rel=1e-9)

    # A pulse without a flat top falls from the corner where it reaches the rail
    top = [time for time, level in enable if time > times["rise_start"] and level == high]
    assert len(top) == (1 if extra == 0.0 else 2)


@pytest.mark.parametrize("slew", [0.01, 0.1, 1.5])
def test_the_narrowest_pulse_is_the_whole_driver_edge(slew):
    module, latch = made_up_latch()
    narrowest = latch.narrowest(slew)
    print(f"narrowest full-swing pulse of a {slew:g} ns slew: {narrowest:.6f} ns")
    assert narrowest == pytest.approx(EDGE_SLEWS * slew, rel=1e-9)
    point = {"name": "made_up", "related": slew}
    module.pulse_waves(latch, point, narrowest, "rise")
    with pytest.raises(module.DeckError, match="narrowest"):
        module.pulse_waves(latch, point, 0.99 * narrowest, "rise")


def test_a_library_without_the_latch_gives_no_deck(tmp_path):
    module = generator()
    library = tmp_path / "nokit.lib"
    library.write_text('library ("nokit") {\n  cell ("nokit_cell") {\n    area : 1.0;\n  }\n}\n')
    assert module.deck_text(module.load(NAMED_CONFIG), library) is None


@pytest.mark.parametrize("edge, offset, accepted", [
    ("rise", 0.0, False), ("rise", 1e-3, True), ("rise", 50.0, False), ("rise", 50.0 - 1e-3, True),
    ("fall", 0.0, False), ("fall", -1e-3, True), ("fall", -50.0, False),
    ("fall", -50.0 + 1e-3, True)])
def test_far_thresholds_lie_between_fifty_percent_and_their_rail(edge, offset, accepted):
    module = generator()
    config = module.load(NAMED_CONFIG)
    key = FAR_KEYS[edge]

    # Move the other edge's threshold at the same end too, because the driver edge takes
    # one slew between thresholds that rising and falling edges share
    twin = key.replace("_rise", "_fall") if edge == "rise" else key.replace("_fall", "_rise")
    changed = dataclasses.replace(config, header=dict(config.header, **{key: 50.0 + offset,
                                                                        twin: 50.0 + offset}))
    print(f"{key} at {50.0 + offset:g}: {'accepted' if accepted else 'refused'}")
    if accepted:
        assert module.Latch(changed).thresholds[key] == 50.0 + offset
    else:
        with pytest.raises(module.DeckError, match=key):
            module.Latch(changed)


@pytest.mark.parametrize("value", [None, "nokit", float("nan")])
def test_a_missing_or_garbled_far_threshold_raises(value):
    module = generator()
    config = module.load(NAMED_CONFIG)
    for key in FAR_KEYS.values():
        header = dict(config.header, **{key: value})
        if value is None:
            del header[key]
        print(f"{key} as {value!r}")
        with pytest.raises(module.DeckError, match=key):
            module.Latch(dataclasses.replace(config, header=header))


@pytest.mark.parametrize("change", ["past", "missing"])
def test_a_written_far_threshold_unlike_the_header_raises(tmp_path, change):
    module = generator()
    config = module.load(NAMED_CONFIG)
    thresholds = module.Latch(config).thresholds
    source = module.library_path(NAMED_CONFIG).read_text()
    assert module.read_constraints(module.library_path(NAMED_CONFIG), thresholds) is not None
    for key in FAR_KEYS.values():
        written = (f"{key} : {thresholds[key] + 1e-3:g};" if change == "past" else "")
        text, count = re.subn(rf"\b{key} : [^;]*;", written, source)
        assert count == 1, f"the written library states {key} {count} times"
        library = tmp_path / f"{key}.lib"
        library.write_text(text)
        print(f"{key} {change} in the written library")
        with pytest.raises(module.DeckError, match=key):
            module.read_constraints(library, thresholds)


def marked_deck():
    module = generator()
    config = module.load(NAMED_CONFIG)
    return module.deck_text(config, module.library_path(NAMED_CONFIG)), config


def test_marks_sit_at_the_header_far_thresholds():
    text, config = marked_deck()
    points = deck_points(text)
    count = check_marks(text, points, config.header)
    print(f"{NAMED_CONFIG}: {count} marks at the header's far thresholds")
    assert count == sum(len(found) for point in points.values() if point["kind"] != HOLD
                        for found in instances(point).values())
    crossings = [line for line in text.splitlines() if " when v(q_" in line]
    assert len(crossings) == count and all("=last td=" in line for line in crossings)


def mark_line(text, tag):
    return next(line for line in text.splitlines() if line.startswith(f"vmark_{tag} "))


@pytest.mark.parametrize("change", ["first_crossing", "mark_at_half", "mark_inside_rail",
                                    "mark_early", "no_mark", "header_unlike",
                                    "header_garbled"])
def test_a_wrong_far_threshold_measure_raises(change):
    text, config = marked_deck()
    header = dict(config.header)
    tag = f"{NAMED_POINT}_late"
    line = mark_line(text, tag)
    corners = line[line.index("pwl(") + 4:-1].split()
    if change == "first_crossing":
        text = text.replace(f"v(mark_{tag}) rise=last", f"v(mark_{tag}) rise=1")
    elif change == "mark_at_half":
        text = text.replace(line, line.replace(f" {corners[1]} ", " 0.9 "))
    elif change == "mark_inside_rail":
        text = text.replace(line, line.replace(f" {corners[-1]})", " 0.1)"))
    elif change == "mark_early":
        early = f" {float(corners[2]) * (1 - 1e-8):.10g} "
        text = text.replace(line, line.replace(f" {corners[2]} ", early))
    elif change == "no_mark":
        text = text.replace(line + "\n", "")
    elif change == "header_unlike":
        header[FAR_KEYS["rise"]] *= 1 + 2e-5
    else:
        header[FAR_KEYS["rise"]] = "nokit"
    print(f"{tag}: {change}")
    with pytest.raises(JudgeError):
        check_marks(text, deck_points(text), header)


def test_a_header_threshold_within_the_printed_digits_holds():
    text, config = marked_deck()
    header = dict(config.header)
    header[FAR_KEYS["rise"]] *= 1 + 5e-6
    print(f"{FAR_KEYS['rise']} at {header[FAR_KEYS['rise']]:.8g}")
    assert check_marks(text, deck_points(text), header) > 0

# Standalone latch constraint decks against the written tables

import importlib.util
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
import standalone
from test_pending import rows as pending_rows

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "tests" / "cases" / "constraints"
RUNS = ROOT / "build" / "constraint-decks"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SETUP, HOLD, PULSE = "setup_falling", "hold_falling", "min_pulse_width"
ROLES = ("late", "early")

# Criterion, restated here so that the judge does not read it from the generator
DEGRADATION = 1.1
SETTLED_SHARE = 0.02
GLITCH_SHARE = 0.2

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
    raw = {SETUP: ("level", "dcross", "qcross", "delay"), HOLD: ("level", "high", "low"),
           PULSE: ("level", "pcross", "qcross", "delay")}[point["kind"]]
    names = [f"valid_{point['name']}"]
    for role, found in instances(point).items():
        names += [f"{name}_{tag}" for tag, _ in found for name in raw]
        if role != "reference":
            names.append(f"pass_{point['name']}_{role}")
    return names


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
        # Check ngspice's delay against its two crossings first
        start = values[f"{'dcross' if point['kind'] == SETUP else 'pcross'}_{tag}"]
        cross = values[f"qcross_{tag}"]
        delay = values[f"delay_{tag}"]
        if abs(delay - (cross - start)) > RESOLUTION * max(abs(cross), abs(start)):
            raise JudgeError(f"delay_{tag} is {delay:.6g} s, but its crossings lie"
                             f" {cross - start:.6g} s apart")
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
    text = module.deck_text(module.load(config_name), module.library_path(config_name))
    return module.deck_path(config_name), text


@pytest.mark.parametrize("config_name", CONFIGS)
def test_decks_are_current(config_name):
    path, text = committed(config_name)
    current = path.read_text() if path.is_file() else None
    assert current == text, (f"{path.relative_to(ROOT)} differs from its generator: run"
                             f" python3 tests/cases/constraints/generate.py {config_name}")
    if text is not None:
        lines = text.splitlines()
        assert lines[0].startswith("* ") and "Generated by" in lines[1]
        for name, point in deck_points(text).items():
            assert set(expected_measures(point)) <= set(deck_measures(text)), name


@pytest.mark.parametrize("config_name", CONFIGS)
def test_a_left_out_latch_is_pending(config_name):
    path, text = committed(config_name)
    if text is None:
        key = f"egcapwatch:liberty:{LATCH}/{config_name}/present"
        assert key in {found for found, _ in pending_rows(PENDING.read_text())}, \
            f"{config_name} leaves the latch out, but signoff/pending has no row {key}"
    else:
        assert path.is_file()


def run_deck(config, path):
    folder = RUNS / path.stem
    shutil.rmtree(folder, ignore_errors=True)
    text = path.read_text()
    stdout, stderr, seconds = standalone.run(config, text, folder, path.name)
    points = deck_points(text)
    expected = deck_measures(text)
    needed = {name for point in points.values() for name in expected_measures(point)}
    assert needed <= set(expected), f"{path.name} lacks measures {sorted(needed - set(expected))}"
    return judge(points, parse_output(stdout, stderr, expected)), seconds


@pytest.mark.ngspice
def test_constraint_points_hold_at_both_ends():
    module = generator()
    decks = [(name, module.deck_path(name)) for name in CONFIGS
             if module.deck_path(name).is_file()]
    assert decks, "no standalone constraint deck is committed"
    configs = {name: module.load(name) for name, _ in decks}

    # Run every deck at once, one ngspice process a deck
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = [(name, pool.submit(run_deck, configs[name], path)) for name, path in decks]
        results = [(name, *run.result()) for name, run in runs]

    # Print every point and its two ends
    found = []
    for name, rows, seconds in results:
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
    """Raw measures of a clean run in which every late end passes and every early end fails."""
    values = {}
    for role, delay, level in (("reference", 100e-12, SWING), ("late", 105e-12, SWING),
                               ("early", 2e-9, 1e-3)):
        values.update({f"level_setup_rise_first_{role}": level,
                       f"dcross_setup_rise_first_{role}": 1e-10,
                       f"qcross_setup_rise_first_{role}": 1e-10 + delay,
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
                           f"qcross_{tag}": 2e-9 + delay, f"delay_{tag}": delay})
    return values


def set_delay(values, tag, delay):
    start = values[f"dcross_{tag}" if tag.startswith("setup") else f"pcross_{tag}"]
    values[f"qcross_{tag}"] = start + delay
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
    set_delay(values, "setup_rise_first_late", 120e-12)
    set_delay(values, "setup_rise_first_early", 101e-12)
    values["level_setup_rise_first_early"] = SWING
    found = misses(judged(with_flags(values)))
    assert len(found) == 2
    assert "late end 105.000 ps fails" in found[0] and "early end 95.000 ps passes" in found[1]


@pytest.mark.parametrize("late_share, early_share", [(1 - 1e-3, 1 + 1e-3),
                                                     (1 + 1e-3, 1 - 1e-3)])
def test_delay_ratio_either_side_of_the_degradation(late_share, early_share):
    values = good_values()
    for role, share in (("late", late_share), ("early", early_share)):
        set_delay(values, f"setup_rise_first_{role}", DEGRADATION * 100e-12 * share)
        values[f"level_setup_rise_first_{role}"] = SWING
    set_delay(values, "pulse_rise_middle_late_qfall", DEGRADATION * 200e-12 * late_share)
    rows = judged(with_flags(values))
    assert outcome(rows, "setup_rise_first") == {"late": late_share < 1,
                                                 "early": early_share < 1}
    assert outcome(rows, "pulse_rise_middle")["late"] == (late_share < 1)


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
    set_delay(values, "setup_rise_first_late", DEGRADATION * 100e-12 * (1 + 1e-7))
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
    text = output(with_flags(good_values()))
    with pytest.raises(JudgeError, match="twice"):
        parse_output(text + text.splitlines()[-1] + "\n", "", EXPECTED)
    with pytest.raises(JudgeError, match="ngspice reports"):
        parse_output(text, "Error: measure qcross_x failed!", EXPECTED)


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


def test_a_library_without_the_latch_gives_no_deck(tmp_path):
    library = tmp_path / "nokit.lib"
    library.write_text('library ("nokit") {\n  cell ("nokit_cell") {\n    area : 1.0;\n  }\n}\n')
    assert generator().deck_text(None, library) is None

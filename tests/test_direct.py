# Written capacitance against direct ngspice runs and the kit

import csv
import importlib.util
import math
import re
from pathlib import Path

import pytest
import standalone
from liberty.parser import parse_liberty

from egcapwatch import config as config_module

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
DIRECT = Path("tests/cases/direct")
SHARE = 0.05
FLOOR_FF = 0.05
KIT_LIMIT = 0.25
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "miller_capacitance")
KIT_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MEASURE_LINES = {
    "integ": re.compile(r"^meas tran (\w+) integ i\(\w+\) from=(\S+) to=(\S+)$"),
    "when": re.compile(r"^meas tran (\w+) when v\(\w+\)=\S+ (?:rise|fall)=1 from=(\S+) to=(\S+)$"),
    "find": re.compile(r"^meas tran (\w+) find v\(\w+\) at=(\S+)$")}
RESULT_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+from=\s*(\S+)\s+to=\s*(\S+))?$")
FAILURE = re.compile(r"\berror\b|failed|timestep too small|singular matrix|aborted",
                     re.IGNORECASE)


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing: run make sample before the tests"
    return path


def tolerance(direct):
    return max(SHARE * abs(direct), FLOOR_FF)


def strict_number(raw):
    """A written value as a float, or None where it does not read as one number."""
    if isinstance(raw, bool):
        return None
    if isinstance(raw, (int, float)):
        return float(raw) if math.isfinite(raw) else None
    text = str(raw).strip()
    return float(text) if NUMBER.fullmatch(text) else None


# Deck and ngspice output

def deck_pins(text):
    """Every pin that a direct deck samples, with its tag and swing."""
    pins = []
    for line in text.splitlines():
        if line.startswith("*@pin "):
            fields = dict(word.split("=", 1) for word in line.split()[1:])
            pins.append({"cell": fields["cell"], "pin": fields["pin"], "tag": fields["tag"],
                         "swing": float(fields["swing"]), "held": fields["held"],
                         "bound": fields["bound"]})
    assert pins, "the deck samples no pin"
    return pins


def deck_measures(text):
    """{measure: (kind, from, to)} of every meas line of a deck, in seconds.

    An end that is a name is an earlier crossing measure, as where a bounded integral
    stops or a find reads. A find has no start.
    """
    found = {}
    for line in text.splitlines():
        if not re.match(r"\.?meas", line, re.IGNORECASE):
            continue
        matches = [(kind, pattern.match(line)) for kind, pattern in MEASURE_LINES.items()]
        kind, match = next(((kind, match) for kind, match in matches if match), (None, None))
        assert match, f"unreadable measure line: {line}"
        name = match.group(1)
        assert name not in found, f"measure {name} twice"
        begin, end = (None, match.group(2)) if kind == "find" else match.group(2, 3)
        if NUMBER.fullmatch(end):
            end = float(end)
        else:
            assert found.get(end, ("",))[0] == "when", f"{name} ends at {end}, no earlier crossing"
        found[name] = (kind, None if begin is None else float(begin), end)
    return found


def parse_output(stdout, stderr, expected):
    """Measured values, strictly: every expected measure once, each in its own window.

    An integral prints its window, and one bounded by a crossing must end at the crossing's
    value. A crossing or a find prints its value alone, and a crossing must lie in its window.
    """
    problems = []
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILURE.search(line):
            problems.append(f"ngspice reports: {line.strip()}")
    values, windows = {}, {}
    for line in stdout.splitlines():
        stripped = line.strip()
        name = re.match(r"\w+", stripped)
        if not name or name.group(0) not in expected:
            continue
        match = RESULT_LINE.match(stripped)
        numbers = [strict_number(raw) for raw in match.groups()[1:] if raw] if match else [None]
        if None in numbers or len(numbers) != (3 if expected[name.group(0)][0] == "integ" else 1):
            problems.append(f"unparsed measure line: {stripped!r}")
            continue
        key = match.group(1)
        if key in values:
            problems.append(f"{key} given twice")
        values[key], windows[key] = numbers[0], numbers[1:]

    # Check each integral's printed window and each crossing against its own
    for key, (kind, begin, end) in expected.items():
        end = values.get(end) if isinstance(end, str) else end
        if key not in values or kind == "find" or end is None:
            continue
        if kind == "when" and not begin < values[key] <= end:
            problems.append(f"{key} at {values[key]:g}, outside {begin:g} to {end:g}")
        if kind == "integ" and not (math.isclose(windows[key][0], begin, rel_tol=1e-5)
                                    and math.isclose(windows[key][1], end, rel_tol=1e-5)):
            problems.append(f"{key} integrated from {windows[key][0]:g} to"
                            f" {windows[key][1]:g}, not {begin:g} to {end:g}")
    missing = sorted(set(expected) - set(values))
    if missing:
        problems.append(f"no value for {len(missing)} measures: {', '.join(missing)}")
    return values, problems


def run_deck(config, folder):
    """Run a configuration's direct deck as one ngspice process; return charges and seconds."""
    deck = built(DIRECT / f"{config.name}.sp")
    text = deck.read_text()
    stdout, stderr, seconds = standalone.run(config, text, folder, str(deck))
    values, problems = parse_output(stdout, stderr, deck_measures(text))
    assert problems == [], "\n".join(problems)
    return deck_pins(text), values, seconds


def direct_figures(pins, values):
    """{(cell, pin): figures in fF} from the charges of the direct deck."""
    figures = {}
    for entry in pins:
        def femto(charge, copy, edge, sign):
            name = f"{charge}_{copy}_{entry['tag']}_{edge}"
            return sign * values[name] / entry["swing"] * 1e15

        def bounded(edge, start, sign):
            change = abs(values[f"vb_{entry['tag']}_{edge}"] - start)
            assert 0 < change <= entry["swing"] * (1 + 1e-6), \
                f"{entry['tag']} {edge}: input moved {change:g} V at the output crossing"
            return sign * values[f"qb_switch_{entry['tag']}_{edge}"] / change * 1e15

        whole_rise, whole_fall = femto("q", "switch", "rise", -1), femto("q", "switch", "fall", 1)
        held_rise, held_fall = femto("q", "held", "rise", -1), femto("q", "held", "fall", 1)
        rise, fall = whole_rise, whole_fall
        if entry["bound"] == "output":
            rise, fall = bounded("rise", 0.0, -1), bounded("fall", entry["swing"], 1)
        whole = (whole_rise + whole_fall) / 2
        held = (held_rise + held_fall) / 2
        figures[(entry["cell"], entry["pin"])] = {
            "rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2,
            "miller_capacitance": whole - held, "whole": whole, "bound": entry["bound"],
            "held": held, "held_kind": entry["held"],
            "transition_rise": femto("qt", "switch", "rise", -1),
            "transition_fall": femto("qt", "switch", "fall", 1),
            "held_transition_rise": femto("qt", "held", "rise", -1),
            "held_transition_fall": femto("qt", "held", "fall", 1)}
    return figures


# Written library

def written_capacitances(path):
    """{(cell, pin): {attribute: value as written, in pF}} of every pin with a capacitance."""
    library = parse_liberty(built(path).read_text())
    unit = library.get_attribute("capacitive_load_unit")
    assert [float(unit[0]), str(unit[1])] == [1.0, "pf"], unit
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            values = {key: pin[key] for key in ATTRIBUTES if key in pin}
            if values:
                found[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = values
    return found


def table_capacitances(path, names):
    """{(cell, pin): {attribute: value as written, in fF}} of the named cells in a table."""
    with open(built(path)) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    found = {}
    for row in csv.DictReader(rows):
        if row["cell"] in names:
            found[(row["cell"], row["pin"])] = {key: row.get(f"{key}_ff") for key in ATTRIBUTES}
    return found


def left_out_cells(config_name, root="."):
    path = built(Path(root) / "build" / "lib" / config_name / "left-out.txt")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


# Comparison

def compare(written, direct, left_out, scale=1e3):
    """Rows of every compared value and the misses, written values times scale against fF."""
    rows, misses, skipped = [], [], []
    for key in sorted(set(written) - set(direct)):
        misses.append(f"{' '.join(key)}: written but has no direct figure")
    for key in sorted(direct):
        if key not in written:
            if key[0] in left_out:
                skipped.append(f"{' '.join(key)}: left out of the library (left-out.txt)")
            else:
                misses.append(f"{' '.join(key)}: missing from the written library")
            continue
        for attribute in ATTRIBUTES:
            if attribute not in written[key]:
                misses.append(f"{' '.join(key)} {attribute}: not written")
                continue
            value = strict_number(written[key][attribute])
            if value is None:
                misses.append(f"{' '.join(key)} {attribute}: garbled value"
                              f" {written[key][attribute]!r}")
                continue
            value *= scale
            reference = direct[key][attribute]
            limit = tolerance(reference)
            share = abs(value - reference) / limit
            rows.append({"key": key, "attribute": attribute, "written": value,
                         "direct": reference, "tolerance": limit, "share": share,
                         "zero": attribute == "miller_capacitance" and value == 0})
            if share > 1:
                misses.append(f"{' '.join(key)} {attribute}: written {value:.5f} fF, direct"
                              f" {reference:.5f} fF, off by {value - reference:+.5f} fF,"
                              f" {share:.2f} of the tolerance {limit:.5f} fF")
    return rows, misses, skipped


def direct_sample(config_name, direct):
    """Direct figures of the library's cells, of the capacitance-only cells, and of the rest."""
    sample = config_module.cell_entries()
    missing = sorted(set(sample) - {cell for cell, _ in direct})
    assert not missing, f"{config_name}: the direct deck lacks sample cells {missing}"
    groups = ({}, {}, {})
    for key, value in direct.items():
        if key[0] not in sample:
            groups[2][key] = value
        elif sample[key[0]].get("capacitance_only"):
            groups[1][key] = value
        else:
            groups[0][key] = value
    return groups


def print_figures(config_name, direct, kit_cells):
    print(f"{config_name}: direct figures in fF (kit values from the shipped Liberty)")
    for (cell, pin), value in sorted(direct.items()):
        record = kit_cells.get(cell, {}).get("pins", {}).get(pin, {})
        kit_text = (f" kit {record['capacitance'] * 1e3:.4f}" if "capacitance" in record
                    else "")
        print(f"  {cell} {pin}: rise {value['rise_capacitance']:.5f}"
              f" fall {value['fall_capacitance']:.5f} mean {value['capacitance']:.5f}"
              f" (bound {value['bound']}) whole {value['whole']:.5f}"
              f" held {value['held']:.5f} ({value['held_kind']})"
              f" Miller {value['miller_capacitance']:.5f}"
              f" transition {value['transition_rise']:.5f}/{value['transition_fall']:.5f}"
              f" held transition {value['held_transition_rise']:.5f}"
              f"/{value['held_transition_fall']:.5f}{kit_text}")


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", CONFIGS)
def test_written_capacitance_matches_direct_runs(config_name, tmp_path):
    names = {entry["cell"] for entry in deck_pins(built(DIRECT / f"{config_name}.sp")
                                                  .read_text())}
    config = config_module.load(config_name, cells=sorted(names))
    pins, values, seconds = run_deck(config, tmp_path)
    direct = direct_figures(pins, values)
    library, table, outside = direct_sample(config_name, direct)
    print_figures(config_name, direct, config.cells)
    for key in sorted(outside):
        print(f"  {' '.join(key)}: not in configs/cells.toml, direct figures only")

    # Compare the library's cells with the Liberty and capacitance-only cells with the table
    written = written_capacitances(f"build/lib/{config_name}/egcapwatch__{config_name}.lib")
    rows, misses, skipped = compare(written, library, left_out_cells(config_name))
    if table:
        tabled = table_capacitances(f"build/results/{config_name}.csv",
                                    {cell for cell, _ in table})
        found = compare(tabled, table, set(), scale=1)
        print(f"{config_name}: {len(table)} capacitance-only pins compared with"
              f" build/results/{config_name}.csv")
        rows, misses, skipped = (rows + found[0], misses + found[1], skipped + found[2])
    print(f"{config_name}: written against direct, tolerance {SHARE:.0%} or {FLOOR_FF} fF")
    for row in rows:
        note = " (zero by definition)" if row["zero"] else ""
        print(f"  {' '.join(row['key'])} {row['attribute']}: written {row['written']:.5f}"
              f" direct {row['direct']:.5f} share {row['share']:.4f}{note}")
    for line in skipped:
        print(f"  {line}")
    if rows:
        worst = max(rows, key=lambda row: row["share"])
        print(f"{config_name}: worst {' '.join(worst['key'])} {worst['attribute']} at"
              f" {worst['share']:.4f} of the tolerance, {len(rows)} values, deck"
              f" {seconds:.1f} s")
    for miss in misses:
        print(f"MISS {miss}")
    assert rows, f"{config_name}: no written pin was compared"
    assert misses == []


def test_comparison_limits_in_both_directions():
    key = ("nokit_cell", "A")
    direct = {key: {"capacitance": 2.0, "rise_capacitance": 2.0, "fall_capacitance": 2.0,
                    "miller_capacitance": 0.4}}

    def written(**femto):
        values = {attribute: direct[key][attribute] for attribute in ATTRIBUTES}
        values.update(femto)
        return {key: {attribute: f"{value / 1e3:.9f}" for attribute, value in values.items()}}

    # Check 5% of 2 fF and the 0.05 fF floor under 0.4 fF, each side of the value
    assert compare(written(), direct, set())[1] == []
    for value in (2.1 - 1e-6, 1.9 + 1e-6):
        assert compare(written(rise_capacitance=value), direct, set())[1] == []
    for value in (2.1 + 1e-5, 1.9 - 1e-5):
        misses = compare(written(rise_capacitance=value), direct, set())[1]
        assert len(misses) == 1 and "rise_capacitance" in misses[0]
    for value in (0.45 - 1e-6, 0.35 + 1e-6):
        assert compare(written(miller_capacitance=value), direct, set())[1] == []
    for value in (0.45 + 1e-5, 0.35 - 1e-5):
        misses = compare(written(miller_capacitance=value), direct, set())[1]
        assert len(misses) == 1 and "miller_capacitance" in misses[0]


def test_comparison_zero_miller_against_the_direct_difference():
    key = ("nokit_cell", "SLEEP")
    values = {"capacitance": 1.0, "rise_capacitance": 1.0, "fall_capacitance": 1.0}
    written = {key: {attribute: value / 1e3 for attribute, value in values.items()}}
    written[key]["miller_capacitance"] = 0.0
    for difference, fails in ((0.049, False), (-0.049, False), (0.051, True), (-0.051, True)):
        direct = {key: dict(values, miller_capacitance=difference)}
        rows, misses, _ = compare(written, direct, set())
        assert bool(misses) == fails, (difference, misses)
        assert [row["zero"] for row in rows if row["attribute"] == "miller_capacitance"] == [True]


def test_comparison_missing_pin_and_garbled_value():
    key = ("nokit_cell", "A")
    figures = {"capacitance": 1.0, "rise_capacitance": 1.0, "fall_capacitance": 1.0,
               "miller_capacitance": 0.2}
    direct = {key: figures}
    good = {key: {attribute: value / 1e3 for attribute, value in figures.items()}}

    # Fail a pin missing from the library unless its cell is left out
    assert compare({}, direct, set())[1] == ["nokit_cell A: missing from the written library"]
    rows, misses, skipped = compare({}, direct, {"nokit_cell"})
    assert misses == [] and rows == [] and len(skipped) == 1
    assert compare(good, {}, set())[1] == ["nokit_cell A: written but has no direct figure"]

    # Fail a value that does not read as one number, and an attribute not written
    for garbled in ("0.001x", "", "0.001 0.002", "nan", True, float("nan")):
        broken = {key: dict(good[key], capacitance=garbled)}
        misses = compare(broken, direct, set())[1]
        assert len(misses) == 1 and "garbled" in misses[0], garbled
    partial = {key: {k: v for k, v in good[key].items() if k != "fall_capacitance"}}
    assert compare(partial, direct, set())[1] == ["nokit_cell A fall_capacitance: not written"]


def test_results_table_reader(tmp_path):
    path = tmp_path / "nokit.csv"
    path.write_text("# Generated for this test\n"
                    "cell,pin,capacitance_ff,rise_capacitance_ff,fall_capacitance_ff,"
                    "miller_capacitance_ff\n"
                    "nokit_cell,A,2.0,2.1,1.9,0.4\nnokit_other,A,1,1,1,0\n")
    found = table_capacitances(path, {"nokit_cell"})
    assert found == {("nokit_cell", "A"): {"capacitance": "2.0", "rise_capacitance": "2.1",
                                           "fall_capacitance": "1.9",
                                           "miller_capacitance": "0.4"}}
    direct = {("nokit_cell", "A"): {"capacitance": 2.0, "rise_capacitance": 2.1,
                                    "fall_capacitance": 1.9, "miller_capacitance": 0.4}}
    assert compare(found, direct, set(), scale=1)[1] == []
    assert len(compare(found, direct, set())[1]) == 4


def test_output_parser_is_strict():
    deck = ("meas tran q_switch_x_a_rise integ i(vswitch_x_a) from=4.1e-09 to=6.1e-09\n"
            "meas tran t_x_a_rise when v(y_switch_x_a)=0.9 fall=1 from=4.1e-09 to=6.1e-09\n"
            "meas tran vb_x_a_rise find v(in_switch_x_a) at=t_x_a_rise\n"
            "meas tran qb_switch_x_a_rise integ i(vswitch_x_a) from=4.1e-09 to=t_x_a_rise\n")
    expected = deck_measures(deck)
    assert expected["qb_switch_x_a_rise"] == ("integ", 4.1e-9, "t_x_a_rise")
    good = ("q_switch_x_a_rise   =  -1.67076e-15 from=  4.10000e-09 to=  6.10000e-09\n"
            "t_x_a_rise          =  4.212345e-09\n"
            "vb_x_a_rise         =  1.500000e+00\n"
            "qb_switch_x_a_rise  =  -1.10000e-15 from=  4.10000e-09 to=  4.21235e-09\n")
    values, problems = parse_output(good, "", expected)
    assert problems == [] and values["q_switch_x_a_rise"] == -1.67076e-15
    assert values["t_x_a_rise"] == 4.212345e-9 and values["vb_x_a_rise"] == 1.5

    # Fail a missing, garbled, doubled or misplaced measure and a failure line
    for index in range(4):
        assert parse_output(good.replace(good.splitlines()[index], ""), "", expected)[1]
    for old, new in (("-1.67076e-15", "failed"), ("-1.67076e-15", "-1.6x"),
                     ("4.212345e-09", "4.212345e-09 from=  4.10000e-09"),
                     ("1.500000e+00", "1.5V"), (" to=  4.21235e-09", ""),
                     ("6.10000e-09", "6.00000e-09"), ("to=  4.21235e-09", "to=  6.10000e-09"),
                     ("4.212345e-09", "6.312345e-09")):
        assert parse_output(good.replace(old, new), "", expected)[1], (old, new)
    assert parse_output(good, "Error: measure q_held_x_a_rise failed!", expected)[1]
    for index in range(4):
        assert parse_output(good + good.splitlines()[index], "", expected)[1]


def test_deck_reader_is_strict():
    line = "meas tran qb_switch_x_a_rise integ i(vswitch_x_a) from=4.1e-09 to=t_x_a_rise"
    for deck in (line, ".measure tran q_x integ i(v1) from=1e-09 to=2e-09",
                 "meas tran vb_x_a_rise find v(in_switch_x_a) at=t_x_a_rise",
                 "meas tran t_x when v(y)=0.9 rise=1 from=1e-09\n",
                 "meas tran q_x integ i(v1) from=1e-09 to=2e-09\n" * 2):
        with pytest.raises(AssertionError):
            deck_measures(deck)


# Kit median

def median(values):
    values = sorted(values)
    assert values, "no values to take a median of"
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


def kit_errors(written, kit_pins):
    """Relative error of every written capacitance attribute against the kit's, and misses."""
    errors, misses = [], []
    for key in sorted(written):
        for attribute in KIT_ATTRIBUTES:
            value = strict_number(written[key].get(attribute))
            reference = kit_pins.get(key, {}).get(attribute)
            if value is None:
                misses.append(f"{' '.join(key)} {attribute}: not written as a number")
            elif reference is None or not reference:
                misses.append(f"{' '.join(key)} {attribute}: the kit has no value")
            else:
                errors.append((key, attribute, value / reference - 1))
    return errors, misses


def kit_median_misses(errors, misses):
    found = list(misses)
    if not errors:
        found.append("no written capacitance to compare with the kit")
        return found, None
    value = median(abs(error) for _, _, error in errors)
    if value > KIT_LIMIT:
        found.append(f"median |error| against the kit {value:.2%} is past {KIT_LIMIT:.0%}")
    return found, value


@pytest.mark.parametrize("config_name", CONFIGS)
def test_kit_median(config_name, load_config):
    written = written_capacitances(f"build/lib/{config_name}/egcapwatch__{config_name}.lib")
    config = load_config(config_name)
    kit_pins = {(cell, pin): record for cell in {cell for cell, _ in written}
                for pin, record in config.cells.get(cell, {}).get("pins", {}).items()}
    errors, misses = kit_errors(written, kit_pins)
    for (cell, pin), attribute, error in errors:
        print(f"{config_name} {cell} {pin} {attribute}: {error:+.2%} against the kit")
    found, value = kit_median_misses(errors, misses)
    if value is not None:
        print(f"{config_name}: median |error| {value:.2%} over {len(errors)} values,"
              f" limit {KIT_LIMIT:.0%}")
    assert found == []


def test_kit_median_limit_and_even_count():
    def errors(*shares):
        return [(("nokit_cell", f"P{index}"), "capacitance", share)
                for index, share in enumerate(shares)]

    assert kit_median_misses(errors(0.1, -0.2501, 0.3), [])[0]
    assert kit_median_misses(errors(0.1, -0.2499, 0.3), [])[0] == []
    found, value = kit_median_misses(errors(0.1, 0.2, -0.28, 0.4), [])
    assert math.isclose(value, 0.24) and found == []
    found, value = kit_median_misses(errors(0.1, 0.24, -0.262, 0.4), [])
    assert math.isclose(value, 0.251) and found
    assert kit_median_misses([], [])[0]


def test_kit_median_fails_a_missing_kit_attribute():
    key = ("nokit_cell", "A")
    written = {key: {"capacitance": 0.001, "rise_capacitance": 0.001,
                     "fall_capacitance": 0.001}}
    kit_pins = {key: {"capacitance": 0.001, "rise_capacitance": 0.001}}
    errors, misses = kit_errors(written, kit_pins)
    assert misses == ["nokit_cell A fall_capacitance: the kit has no value"]
    assert kit_median_misses(errors, misses)[0] == misses
    assert kit_errors(written, {})[1]


# Generated decks

def generator():
    path = DIRECT / "generate.py"
    spec = importlib.util.spec_from_file_location("direct_generate", built(path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("config_name", CONFIGS)
def test_direct_deck_is_current(config_name):
    module = generator()
    text = module.deck_text(module.load(config_name))
    committed = built(DIRECT / f"{config_name}.sp").read_text()
    assert committed == text, (f"{DIRECT / config_name}.sp differs from its generator:"
                               f" run python3 {DIRECT / 'generate.py'}")
    assert committed.startswith("* ") and "Generated by" in committed.splitlines()[1]

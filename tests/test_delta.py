# Deltas between configurations and against the baseline

import copy
import csv
import re
from pathlib import Path

import pytest

from egcapwatch import cache, capacitance, cells, checks, cli, config, delta, devices, session

ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
NOKIT = "sky130_fd_sc_hd__nokit_1"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
NFET = "sky130_fd_pr__nfet_01v8"
BASELINE = Path("results/signoff-typical.csv")
COMMITTED_LIBRARY = Path("liberty/signoff-typical/egcapwatch__signoff-typical.lib")

LIBRARY = """library (nokit_lib) {
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__nokit_1") {
    pin ("D") {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (vio_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.050, 0.060", "0.070, %s");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (constraint_2) {
          index_1 ("0.01, 0.5");
          values ("0.100, %s");
        }
      }
    }
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template_%s) {
          index_1 (%s);
          index_2 ("0.001, 0.01");
          values (%s);
        }
      }
    }
  }
}
"""


def library(setup="0.080", pulse="0.200", rise=("0.010, 0.100", "0.020, 0.040", "0.030, 0.050")):
    slews, *rows = rise
    values = ", ".join(f'"{row}"' for row in rows)
    return LIBRARY % (setup, pulse, f"{len(rows)}x2", f'"{slews}"', values)


def pins(**values):
    return {("sky130_fd_sc_hd__nokit_1", "A"): {"capacitance": values.get("a", 1.0)},
            ("sky130_fd_sc_hd__nokit_1", "B"): {"capacitance": values.get("b", 1.0)}}


def only_item(items, **fields):
    found = [item for item in items if all(item[key] == value for key, value in fields.items())]
    assert len(found) == 1, found
    return found[0]


# Capacitance flags

@pytest.mark.parametrize("first, second, moved", [
    # 5% of 10 fF is 0.5 fF, above the 0.05 fF floor
    (10.0, 10.51, True), (10.0, 10.49, False), (10.0, 9.49, True), (10.0, 9.51, False),
    # 5% of 0.4 fF is 0.02 fF, so the 0.05 fF floor holds
    (0.4, 0.451, True), (0.4, 0.449, False), (0.4, 0.349, True), (0.4, 0.351, False),
])
def test_capacitance_flag(first, second, moved):
    items = delta.compare_pins(pins(a=first), pins(a=second), quantities=("capacitance",))
    item = only_item(items, pin="A")
    print(f"{first} fF to {second} fF: difference {item['difference']:+.4f} fF, tolerance"
          f" {item['tolerance']:.4f} fF, moved {item['moved']}")
    assert item["tolerance"] == pytest.approx(max(0.05 * first, 0.05))
    assert item["moved"] is moved
    assert only_item(items, pin="B")["moved"] is False


def test_tolerance_is_taken_around_the_first_value():
    # 10 to 10.51 fF moves (0.51 past 0.5), but 10.51 to 10 fF stays (0.51 within 0.5255)
    forward = only_item(delta.compare_pins(pins(a=10.0), pins(a=10.51),
                                           quantities=("capacitance",)), pin="A")
    backward = only_item(delta.compare_pins(pins(a=10.51), pins(a=10.0),
                                            quantities=("capacitance",)), pin="A")
    print(f"forward tolerance {forward['tolerance']:.4f}, backward {backward['tolerance']:.4f}")
    assert forward["moved"] and not backward["moved"]


# Time flags

@pytest.mark.parametrize("first, second, moved", [
    # 5% of 10 ps is 0.5 ps, so the 2 ps floor holds
    ("0.010", "0.01201", True), ("0.010", "0.01199", False),
    ("0.010", "0.00799", True), ("0.010", "0.00801", False),
    # 5% of 100 ps is 5 ps, above the floor
    ("0.100", "0.10501", True), ("0.100", "0.10499", False),
    ("0.100", "0.09499", True), ("0.100", "0.09501", False),
])
def test_time_flag(first, second, moved):
    old = delta.library_tables(library(rise=("0.01, 0.1", f"{first}, 0.040", "0.030, 0.050")))
    new = delta.library_tables(library(rise=("0.01, 0.1", f"{second}, 0.040", "0.030, 0.050")))
    items, one_side = delta.compare_tables(old, new)
    assert not one_side
    item = only_item(items, quantity="cell_rise", index_1=0.01, index_2=0.001)
    print(f"{item['first']:.2f} ps to {item['second']:.2f} ps: difference"
          f" {item['difference']:+.3f} ps, tolerance {item['tolerance']:.3f} ps,"
          f" moved {item['moved']}")
    assert item["unit"] == "ps"
    assert item["tolerance"] == pytest.approx(max(0.05 * 1e3 * float(first), 2.0))
    assert item["moved"] is moved
    assert sum(other["moved"] for other in items) == int(moved)


def test_tables_compare_on_common_breakpoints_and_constraints():
    # Refined grid: a slew added between the others, the shared breakpoints kept
    old = delta.library_tables(library())
    new = delta.library_tables(library(setup="0.0851", pulse="0.200",
                                       rise=("0.01, 0.05, 0.1", "0.020, 0.040", "0.9, 0.9",
                                             "0.030, 0.050")))
    items, one_side = delta.compare_tables(old, new)
    rise = [item for item in items if item["quantity"] == "cell_rise"]
    print(f"cell_rise breakpoints compared: {[(i['index_1'], i['index_2']) for i in rise]}")
    assert [(item["index_1"], item["index_2"]) for item in rise] == [
        (0.01, 0.001), (0.01, 0.01), (0.1, 0.001), (0.1, 0.01)]
    assert not any(item["moved"] for item in rise)

    # 80 to 85.1 ps is 5.1 ps against 4 ps; the pulse width has one axis
    setup = only_item(items, timing_type="setup_falling", index_1=0.5, index_2=0.5)
    pulse = [item for item in items if item["timing_type"] == "min_pulse_width"]
    print(f"setup {setup['first']:.1f} to {setup['second']:.1f} ps, moved {setup['moved']};"
          f" pulse width breakpoints {[(i['index_1'], i['index_2']) for i in pulse]}")
    assert setup["moved"] and setup["difference"] == pytest.approx(5.1)
    assert [(item["index_1"], item["index_2"]) for item in pulse] == [(0.01, None), (0.5, None)]
    assert not any(item["moved"] for item in pulse)
    assert not one_side


def test_a_delay_table_missing_on_one_side_fails():
    old = delta.library_tables(library())
    new = {key: table for key, table in old.items() if key[4] != "cell_rise"}
    with pytest.raises(delta.DeltaError, match="cell_rise: in the first but not in the second"):
        delta.compare_tables(old, new)
    with pytest.raises(delta.DeltaError, match="cell_rise: in the second but not in the first"):
        delta.compare_tables(new, old)


# Pins and tables that cannot be compared

def test_a_pin_missing_on_one_side_fails():
    both = pins()
    fewer = {key: values for key, values in both.items() if key[1] == "A"}
    with pytest.raises(delta.DeltaError, match="nokit_1 B: in the first but not in the second"):
        delta.compare_pins(both, fewer, quantities=("capacitance",))
    with pytest.raises(delta.DeltaError, match="nokit_1 B: in the second but not in the first"):
        delta.compare_pins(fewer, both, quantities=("capacitance",))


def test_a_garbled_table_value_fails(tmp_path):
    text = BASELINE.read_text()
    row = next(line for line in text.splitlines() if line.startswith(f"{ISO},A,"))
    fields = row.split(",")
    fields[10] = fields[10].replace(".", ".O", 1)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(text.replace(row, ",".join(fields)))
    print(f"capacitance_ff of {ISO} A written as {fields[10]!r}")
    with pytest.raises(delta.DeltaError, match=f"{ISO} A capacitance_ff: .* is not a number"):
        delta.table_values(delta.read_table(garbled))

    # A value of the baseline form's own columns fails the same way
    with pytest.raises(delta.DeltaError, match="capacitance_ff: .* is not a number"):
        delta.compare_rows(delta.read_table(BASELINE), delta.read_table(garbled))

    # A short row fails too
    short = tmp_path / "short.csv"
    short.write_text(text.replace(row, ",".join(row.split(",")[:-1])))
    with pytest.raises(delta.DeltaError, match="fields under a header"):
        delta.read_table(short)


def test_missing_and_empty_tables_fail(tmp_path):
    with pytest.raises(delta.DeltaError, match="not found"):
        delta.read_table(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("# Generated by nothing\n")
    with pytest.raises(delta.DeltaError, match="no header"):
        delta.read_table(empty)


# Arithmetic of one delta

RECORD = {"switching": {"rise": 1.20, "fall": 1.00}, "held": {"rise": 0.80, "fall": 0.90},
          "switching_bounded": {"rise": 1.20, "fall": 1.00}, "held_kind": "held",
          "miller_zero_by_definition": False}


def test_one_capacitance_delta_by_arithmetic():
    first = copy.deepcopy(RECORD)
    second = copy.deepcopy(RECORD)
    second["switching"] = {"rise": 1.50, "fall": 1.30}
    second["switching_bounded"] = {"rise": 1.50, "fall": 1.30}
    items = delta.compare_pins(delta.record_values({ISO: {"A": first}}),
                               delta.record_values({ISO: {"A": second}}))
    item = only_item(items, quantity="capacitance")
    print(f"capacitance {item['first']} to {item['second']} fF: {item['difference']:+.4f} fF,"
          f" {item['percent']:+.3f}%")

    # (1.20 + 1.00) / 2 = 1.10 fF and (1.50 + 1.30) / 2 = 1.40 fF
    assert item["first"] == pytest.approx(1.10, abs=1e-12)
    assert item["second"] == pytest.approx(1.40, abs=1e-12)

    # 1.40 - 1.10 = +0.30 fF, and 100 * 0.30 / 1.10 = +27.27%
    assert item["difference"] == pytest.approx(0.30, abs=1e-9)
    assert item["percent"] == pytest.approx(300 / 11, abs=1e-6)
    assert item["moved"]

    # Miller: 1.10 - (0.80 + 0.90) / 2 = 0.25 fF, then 1.40 - 0.85 = 0.55 fF, +120%
    miller = only_item(items, quantity="miller_capacitance")
    assert (miller["first"], miller["second"]) == pytest.approx((0.25, 0.55), abs=1e-9)
    assert miller["percent"] == pytest.approx(120.0, abs=1e-6)

    # The other way, 1.10 - 1.40 = -0.30 fF, and 100 * -0.30 / 1.40 = -21.43%
    back = only_item(delta.compare_pins(delta.record_values({ISO: {"A": second}}),
                                        delta.record_values({ISO: {"A": first}})),
                     quantity="capacitance")
    assert back["difference"] == pytest.approx(-0.30, abs=1e-9)
    assert back["percent"] == pytest.approx(-300 / 14, abs=1e-6)


# Identical inputs

def test_identical_inputs_flag_nothing():
    table = delta.read_table(BASELINE)
    values = delta.table_values(table)
    items = delta.compare_pins(values, copy.deepcopy(values))
    items += delta.compare_rows(table, delta.read_table(BASELINE))
    tables = delta.library_tables(COMMITTED_LIBRARY.read_text())
    table_items, one_side = delta.compare_tables(tables, copy.deepcopy(tables))
    items += table_items
    found = delta.counts(items)
    print(f"identical inputs: {delta.headline(found)}")
    assert found["pins"] > 0 and found["points"] > 0 and not one_side
    assert not any(item["moved"] for item in items)
    assert all(item["difference"] in (None, 0) for item in items)
    assert not any(item["invariant_differs"] for item in items)


# Invariant flags

NAMES = ("signoff-typical", "slow-hot")


def broken(*keys, check=checks.EQUATION4):
    return {key: frozenset({check}) for key in keys}


def flags_by_pin(items):
    return {item["pin"]: item["invariant_differs"] for item in items}


def test_a_pin_broken_at_both_is_counted_and_not_flagged():
    values = pins()
    sides = (broken((NOKIT, "A"), (NOKIT, "B")), broken((NOKIT, "A"), (NOKIT, "B")))
    items = delta.compare_pins(values, values, quantities=("capacitance",), broken=sides,
                               names=NAMES)
    text = delta.invariant_text(sides, values, NAMES, delta.counts(items))
    print(text)
    assert flags_by_pin(items) == {"A": "", "B": ""}
    assert delta.broken_at_both(sides, values) == {checks.EQUATION4: 2}
    assert text == ("2 pins, 0 of them flagged for an invariant that only one of signoff-typical"
                    " and slow-hot breaks. Broken at both and so not flagged:"
                    f" {checks.EQUATION4} at 2 of 2 pins.")


@pytest.mark.parametrize("names", [NAMES, tuple(reversed(NAMES))])
@pytest.mark.parametrize("side", [0, 1])
def test_a_pin_broken_at_one_side_only_is_flagged(side, names, tmp_path):
    values = pins()
    sides = [broken((NOKIT, "A")), broken((NOKIT, "A"))]
    sides[side] = {**broken((NOKIT, "A")), **broken((NOKIT, "B"))}
    items = delta.compare_pins(values, values, quantities=("capacitance",), broken=tuple(sides),
                               names=names)
    found = delta.counts(items)
    print(f"broken at {names[side]} only: {flags_by_pin(items)}")
    expected = f"{checks.EQUATION4} broken at {names[side]} only"
    assert flags_by_pin(items) == {"A": "", "B": expected}
    assert found["pins_differing"] == 1
    assert delta.broken_at_both(tuple(sides), values) == {checks.EQUATION4: 1}

    # The same flag reaches the report's flags column and the CSV
    row = next(line for line in delta.pin_lines(items, names) if "| B |" in line)
    assert row.endswith(f"| {expected} |")
    delta.write_csv(tmp_path / "flags.csv", items, "a test")
    rows = list(csv.DictReader((tmp_path / "flags.csv").read_text().splitlines()[1:]))
    assert {row["pin"]: row["invariant_differs"] for row in rows} == {"A": "", "B": expected}


def test_only_the_invariant_that_differs_is_named():
    values = pins()
    sides = ({(NOKIT, "A"): frozenset({checks.EQUATION4, checks.MILLER})},
             {(NOKIT, "A"): frozenset({checks.EQUATION4, checks.HELD})})
    items = delta.compare_pins(values, values, quantities=("capacitance",), broken=sides,
                               names=NAMES)
    print(flags_by_pin(items)["A"])
    assert flags_by_pin(items)["A"] == (f"{checks.MILLER} broken at signoff-typical only;"
                                        f" {checks.HELD} broken at slow-hot only")
    assert delta.broken_at_both(sides, values) == {checks.EQUATION4: 1}


def test_arc_tables_are_flagged_through_their_pin_or_related_pin():
    tables = delta.library_tables(library())

    # D is the setup and pulse width tables' pin, and cell_rise's related pin
    items, _ = delta.compare_tables(tables, tables, broken=({}, broken((NOKIT, "D"))),
                                    names=NAMES)
    flagged = {item["timing_type"]: item["invariant_differs"] for item in items}
    print(flagged)
    expected = f"{checks.EQUATION4} on D broken at slow-hot only"
    assert flagged == {"setup_falling": expected, "min_pulse_width": expected,
                       "combinational": expected}

    # CLK is only a related pin, and broken at both it flags nothing
    items, _ = delta.compare_tables(tables, tables, broken=(broken((NOKIT, "CLK")), {}),
                                    names=NAMES)
    flagged = {item["timing_type"]: item["invariant_differs"] for item in items}
    expected = f"{checks.EQUATION4} on CLK broken at signoff-typical only"
    assert flagged == {"setup_falling": expected, "min_pulse_width": expected,
                       "combinational": ""}
    both = broken((NOKIT, "CLK"))
    items, _ = delta.compare_tables(tables, tables, broken=(both, both), names=NAMES)
    assert not any(item["invariant_differs"] for item in items)


def test_a_family_finding_covers_every_member(tmp_path):
    findings = [checks.finding(checks.DRIVE, checks.FAMILY_NAME, checks.FAMILY_PIN,
                               "slow-hot", False, {}, "_4 0.9000 fF not above _2 1.0000 fF"),
                checks.finding(checks.DRIVE, checks.FAMILY_NAME, checks.FAMILY_PIN,
                               "signoff-typical", True, {}, "rises")]
    members = {(f"{checks.FAMILY_NAME}_{size}", "A") for size in checks.FAMILY_SIZES}
    assert delta.broken_checks(findings, "slow-hot") == {key: {checks.DRIVE} for key in members}
    assert delta.broken_checks(findings, "signoff-typical") == {}

    # The pending list that make invariants writes names the same pins
    listing = tmp_path / "pending.txt"
    listing.write_text("".join(row + "\n" for row in checks.pending_rows(findings)))
    print(listing.read_text())
    assert delta.pending_checks(listing, "slow-hot") == {key: {checks.DRIVE} for key in members}

    # Every member in the comparison is flagged at slow-hot
    values = {key: {"capacitance": 1.0} for key in sorted(members)}
    sides = tuple(delta.joined(delta.broken_checks(findings, name)) for name in NAMES)
    items = delta.compare_pins(values, values, quantities=("capacitance",), broken=sides,
                               names=NAMES)
    assert {item["cell"] for item in items
            if item["invariant_differs"] == f"{checks.DRIVE} broken at slow-hot only"} == {
        cell for cell, _ in members}


def test_pending_keys_and_garbled_lines(tmp_path):
    listing = tmp_path / "pending.txt"
    listing.write_text(
        f"spec:invariant:miller-at-least-zero:{ISO}:A/slow-hot  broken: Miller -0.1 fF\n"
        f"spec:invariant:held-gate-above-equation-4:{ISO}:A/slow-hot  broken: held 0.72 fF\n"
        "\n")
    assert delta.pending_checks(listing, "slow-hot") == {
        (ISO, "A"): {checks.MILLER, checks.EQUATION4}}
    assert delta.pending_checks(listing, "signoff-typical") == {}

    with pytest.raises(delta.DeltaError, match="make invariants"):
        delta.pending_checks(tmp_path / "absent.txt", "slow-hot")
    for garbled, message in (("not a key", "line 1: unreadable key"),
                             (f"spec:invariant:{checks.EQUATION4}:{ISO}:A  broken", "unreadable"),
                             (f"spec:invariant:nokit-check:{ISO}:A/slow-hot  broken",
                              "no invariant is called 'nokit-check'")):
        listing.write_text(garbled + "\n")
        with pytest.raises(delta.DeltaError, match=message) as raised:
            delta.pending_checks(listing, "slow-hot")
        print(raised.value)


# Reports from the build

@pytest.fixture
def own_cards(monkeypatch, tmp_path, own_store):
    """Equation-4 cards run in the test's folder, with misses kept in its own store.

    delta reads its inputs and runs the cards under one build folder, so the cards
    are moved by wrapping checks.evaluate, which delta calls.
    """
    evaluate = checks.evaluate

    def moved(configs, results, run_root, store=None):
        return evaluate(configs, results, tmp_path / "run", store or own_store)

    monkeypatch.setattr(checks, "evaluate", moved)


def test_identical_configurations_from_the_build(tmp_path, own_cards):
    assert cli.main(["delta", "signoff-typical", "signoff-typical", "--output",
                     str(tmp_path)]) == 0
    text = (tmp_path / "signoff-typical__signoff-typical.md").read_text()
    first = text.splitlines()[0]
    print(first)
    assert re.match(r"Generated by `egcapwatch delta` .* at commit \S+ with ngspice-\d+: 0 of"
                    r" \d+ pin values moved, 0 of \d+ tables moved", first)
    assert "no move comes from a netlist change" in text
    assert re.search(r"\n\d+ pins, 0 of them flagged for an invariant that only one of"
                     r" signoff-typical and signoff-typical breaks\.", text)
    rows = (tmp_path / "signoff-typical__signoff-typical.csv").read_text().splitlines()
    assert rows[0].startswith("# Generated by egcapwatch delta")
    assert rows[1].split(",")[-1] == "invariant_differs"
    assert not any(line.split(",")[15] == "true" for line in rows[2:])
    assert not any(line.split(",")[16] for line in rows[2:])


def test_baseline_report_from_the_build(tmp_path, own_cards):
    assert cli.main(["delta", "--baseline", "signoff-typical", "--output", str(tmp_path)]) == 0
    text = (tmp_path / "signoff-typical__baseline.md").read_text()
    print(text.splitlines()[0])
    assert re.match(r"Generated by `egcapwatch delta --baseline` .* at commit \S+ with"
                    r" ngspice-\d+: \d+ of \d+ pin values moved", text)
    assert "| made by | Baseline from make libs at commit" in text
    assert re.search(r"\n\d+ pins, \d+ of them flagged for an invariant that only one of"
                     r" baseline and fresh breaks\.", text)
    rows = (tmp_path / "signoff-typical__baseline.csv").read_text().splitlines()
    pins_in_table = len(delta.read_table(BASELINE)["rows"])
    assert len(rows) - 2 == 14 * pins_in_table


def test_delta_needs_two_configurations_or_a_baseline(tmp_path):
    for argv in (["delta", "signoff-typical"],
                 ["delta", "signoff-typical", "slow-hot", "--baseline", "signoff-typical"]):
        with pytest.raises(SystemExit):
            cli.main(argv + ["--output", str(tmp_path)])
    assert not any(tmp_path.iterdir())


# Committed reports against the build

REPORTS = Path("reports/delta")
MAKE_DELTA = "`make delta`"
SUFFIXES = ("md", "csv")


def make_delta_stems(makefile=Path("Makefile")):
    """The report of every `egcapwatch delta A B` line of the Makefile's delta target."""
    return [f"{first}__{second}" for first, second in
            re.findall(r"-m egcapwatch delta (\S+) (\S+)\s*$", makefile.read_text(),
                       flags=re.MULTILINE)]


def committed_stems(folder=REPORTS):
    return {path.stem for suffix in SUFFIXES for path in folder.glob(f"*.{suffix}")}


STEMS = sorted(set(make_delta_stems()) | committed_stems())


def is_header(line):
    return line.startswith(("Generated by ", "# Generated by "))


def first_difference(committed, rebuilt):
    """(line number, committed line, rebuilt line, lines that differ) of the first difference,
    else None. The first line is left out where both texts open with a generator's header."""
    old, new = committed.splitlines(), rebuilt.splitlines()
    start = 1 if old and new and is_header(old[0]) and is_header(new[0]) else 0
    pairs = [(old[number] if number < len(old) else None,
              new[number] if number < len(new) else None)
             for number in range(start, max(len(old), len(new)))]
    differing = [(number, before, after) for number, (before, after) in
                 enumerate(pairs, start=start + 1) if before != after]
    if not differing:
        return None
    return (*differing[0], len(differing))


def excerpts(before, after, width=100):
    """Both lines clipped around their first differing character."""
    if before is None or after is None:
        return ["(no line)" if line is None else repr(line[:width]) for line in (before, after)]
    at = next((index for index, pair in enumerate(zip(before, after)) if pair[0] != pair[1]),
              min(len(before), len(after)))
    start = max(0, at - width // 2)
    return [("..." if start else "") + repr(line[start:start + width])
            + ("..." if len(line) > start + width else "") for line in (before, after)]


def stale_report(committed, rebuilt):
    """Why a committed report is not its rebuild from the current build, else None."""
    committed, rebuilt = Path(committed), Path(rebuilt)
    if not committed.is_file():
        return f"{committed} is missing: run {MAKE_DELTA} and commit {committed.parent}"
    if not rebuilt.is_file():
        return f"{committed} has no rebuild: {rebuilt} was not written"
    found = first_difference(committed.read_text(), rebuilt.read_text())
    if found is None:
        return None
    number, before, after, count = found
    shown = excerpts(before, after)
    lines = "1 line" if count == 1 else f"{count} lines"
    return (f"{committed} differs from its rebuild from the current build in {lines},"
            f" first at line {number}: committed {shown[0]}, rebuilt {shown[1]}. Run"
            f" {MAKE_DELTA} and commit {committed.parent}")


class NgspiceStarted(Exception):
    pass


def refuse_ngspice():
    raise NgspiceStarted("the rebuild would start ngspice")


def rebuild(stem, output, monkeypatch):
    """One delta report from the current build, as `make delta` writes it, with no ngspice."""
    first, _, second = stem.partition("__")
    monkeypatch.setattr(session, "launcher", refuse_ngspice)
    try:
        if second == "baseline":
            delta.against_baseline(first, output, cli.load_results, cli.BUILD)
        else:
            delta.configuration_pair(first, second, output, cli.load_results, cli.BUILD)
    except NgspiceStarted:
        pytest.fail(f"rebuilding {stem} would start ngspice, so the equation-4 cards are not"
                    f" in {cli.BUILD / 'cache'}: run {MAKE_DELTA}, whose `make invariants` step"
                    " reads them")


def test_make_delta_writes_reports():
    stems = make_delta_stems()
    print(f"make delta writes {stems}; committed {sorted(committed_stems())}")
    written = set(config.sample().configurations)
    assert stems and all(set(stem.split("__")) <= written for stem in stems)


@pytest.mark.parametrize("stem", STEMS)
def test_committed_report_matches_the_build(stem, tmp_path, monkeypatch, own_cards):
    rebuild(stem, tmp_path, monkeypatch)
    problems = [stale_report(REPORTS / f"{stem}.{suffix}", tmp_path / f"{stem}.{suffix}")
                for suffix in SUFFIXES]
    problems = [problem for problem in problems if problem]
    print(f"{stem}: {len(problems)} of {len(SUFFIXES)} committed files differ from the rebuild")
    if problems:
        pytest.fail("\n".join(problems), pytrace=False)


def test_two_rebuilds_agree(tmp_path, monkeypatch, own_cards):
    stem = make_delta_stems()[0]
    for folder in ("first", "second"):
        rebuild(stem, tmp_path / folder, monkeypatch)
    for suffix in SUFFIXES:
        found = stale_report(tmp_path / "first" / f"{stem}.{suffix}",
                             tmp_path / "second" / f"{stem}.{suffix}")
        print(f"{stem}.{suffix}: {found or 'same past the header'}")
        assert found is None


MARKDOWN = ("Generated by `egcapwatch delta` (egcapwatch/delta.py) from the build at commit"
            " {commit} with ngspice-45: 1 of 2 pin values moved.\n\n"
            "# Delta from nokit to nokit\n\n"
            "| lpflow_inputiso1p_1 | A | capacitance | 1.09022 | {value} | -0.04608 |\n")
TABLE = ("# Generated by egcapwatch delta (egcapwatch/delta.py) at commit {commit}\n"
         "kind,cell,pin,first,second\npin,nokit,A,1.09022,{value}\n")


@pytest.mark.parametrize("text", [MARKDOWN, TABLE])
def test_report_comparison(text, tmp_path):
    committed, rebuilt = tmp_path / "committed", tmp_path / "rebuilt"
    committed.write_text(text.format(commit="84e282a", value="1.04415"))

    # The generator's header may differ
    rebuilt.write_text(text.format(commit="4c95be8-dirty", value="1.04415"))
    assert stale_report(committed, rebuilt) is None

    # One changed figure fails at its line, naming the target
    rebuilt.write_text(text.format(commit="84e282a", value="1.04416"))
    found = stale_report(committed, rebuilt)
    print(found)
    number = text.splitlines().index(next(line for line in text.splitlines()
                                          if "{value}" in line)) + 1
    assert f"in 1 line, first at line {number}: committed" in found and "1.04416" in found
    assert MAKE_DELTA in found

    # A line more or less fails too
    rebuilt.write_text(text.format(commit="84e282a", value="1.04415") + "extra\n")
    assert "committed (no line), rebuilt 'extra'" in stale_report(committed, rebuilt)
    rebuilt.write_text(text.format(commit="84e282a", value="1.04415").split("\n", 1)[1])
    assert "at line 1:" in stale_report(committed, rebuilt)


def test_a_missing_report_fails(tmp_path):
    present = tmp_path / "present.md"
    present.write_text("Generated by nothing\n")
    found = stale_report(tmp_path / "absent.md", present)
    print(found)
    assert "absent.md is missing" in found and MAKE_DELTA in found
    assert "was not written" in stale_report(present, tmp_path / "absent.md")


def test_pending_list_is_current(monkeypatch, tmp_path):
    listing = cli.BUILD / "invariants" / "pending.txt"
    names = config.sample().configurations
    configs = [config.load(name) for name in names]
    results = {item.name: cli.load_results(item.name, item.cells) for item in configs}
    monkeypatch.setattr(session, "launcher", refuse_ngspice)
    try:
        findings, _ = checks.evaluate(configs, results, tmp_path / "run")
    except NgspiceStarted:
        pytest.fail("the invariants would start ngspice: run `make invariants`")
    for name in names:
        listed = delta.pending_checks(listing, name)
        found = delta.broken_checks(findings, name)
        print(f"{name}: {sum(map(len, listed.values()))} broken invariants listed,"
              f" {sum(map(len, found.values()))} found")
        assert listed == found, f"{listing} is not current at {name}: run `make invariants`"


# A model card edited in a copy of the kit's library

def halve_nfet_toxe(library):
    """Halve toxe in every bin of the nfet_01v8 card, which doubles the nfet's Cox."""
    card = library / "continuous" / "models_fet.spice"
    lines = card.read_text().splitlines(keepends=True)
    inside, edited = False, 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:1] == [".subckt"] and fields[1:2] == [NFET]:
            inside = True
        elif inside and line.startswith(".ends"):
            break
        elif inside:
            changed = re.sub(r"\btoxe = ([0-9.Ee+-]+)",
                             lambda match: f"toxe = {float(match.group(1)) / 2:.6g}", line)
            edited += changed != line
            lines[number] = changed
    card.write_text("".join(lines))
    return card, edited


@pytest.mark.ngspice
def test_edited_nfet_card_moves_the_nfet_pins(tmp_path, copied_models):
    library, config = copied_models
    store = cache.Cache(tmp_path / "cache")
    names = (ISO, INVERTER)

    # Every input of these cells gates an nfet_01v8
    gated = {(name, pin) for name in names for pin in cells.inputs(config.cells[name])
             if any(device["size"].model == NFET for device in devices.gate_devices(name, pin))}
    print(f"pins with an {NFET} gate: {sorted(gated)}")
    assert len(gated) == 3

    def measure(label):
        measured = {name: capacitance.measure(config, config.cells[name],
                                              tmp_path / label / name, store=store)
                    for name in names}
        items = delta.measured_against_baseline("signoff-typical", measured)
        for item in items:
            print(f"{label} {item['cell']} {item['pin']} {item['quantity']}:"
                  f" baseline {item['first']:.6f} fF, measured {item['second']:.6f} fF,"
                  f" {item['difference']:+.6f} fF ({item['percent']:+.3f}%),"
                  f" moved {item['moved']}")
        return items

    # The unedited copy gives the baseline back
    items = measure("unedited")
    assert {(item["cell"], item["pin"]) for item in items} == gated
    assert not any(item["moved"] for item in items)

    # Halve toxe and read the card that ngspice resolves
    card, edited = halve_nfet_toxe(library)
    print(f"halved toxe in {edited} bins of {NFET} in {card.relative_to(tmp_path)}")
    assert edited > 0
    sizes = [size for size in devices.sizes(list(names)) if size.model == NFET]
    cards = devices.read_cards(config, sizes, tmp_path / "cards", store)
    for size in sizes:
        print(f"{size.key}: toxe {cards[size.key]['toxe']:.4g} m")
        assert cards[size.key]["toxe"] == pytest.approx(4.148e-9 / 2, rel=1e-6)

    # Every nfet-gated pin's gate figures must move
    items = measure("edited")
    for cell, pin in gated:
        for quantity in ("switching_rise", "switching_fall", "held", "capacitance",
                         "rise_capacitance", "fall_capacitance"):
            item = only_item(items, cell=cell, pin=pin, quantity=quantity)
            assert item["moved"], item
            assert item["difference"] > 0
    print(f"edited: {delta.headline(delta.counts(items))}")

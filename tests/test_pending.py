# The pending list

import json
from pathlib import Path

import pytest

from egcapwatch import cli, config as config_module, records

PENDING = Path("signoff/pending")
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
ACCURACY_KEYS = ("egcapwatch:arcs", "egcapwatch:reference", "spec:gate:")


def rows(text):
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"line {number} has no reason: {line!r}")
        found.append((key, reason.strip()))
    return found


def accuracy_rows(found):
    """Rows that would excuse a missed accuracy figure rather than name a part not built."""
    return [(key, reason) for key, reason in found
            if key.startswith(ACCURACY_KEYS) and not reason.startswith("not built yet")]


def test_every_row_has_a_reason():
    found = rows(PENDING.read_text())
    assert found
    assert len({key for key, _ in found}) == len(found), "a key stands twice"


def test_no_accuracy_check_stands_on_the_list():
    assert accuracy_rows(rows(PENDING.read_text())) == []


def test_accuracy_rows_are_caught():
    assert accuracy_rows([("egcapwatch:arcs:*/delay/*", "5.3% at one point")])
    assert accuracy_rows([("spec:gate:direct-runs", "missed by 6%")])
    assert not accuracy_rows([("spec:gate:direct-runs", "not built yet: no decks")])
    assert not accuracy_rows([("spec:solver", "not built yet")])


def test_garbled_row_fails():
    with pytest.raises(ValueError):
        rows("spec:solver\n")


@pytest.mark.parametrize("config_name", CONFIGS)
def test_every_left_out_cell_stands_on_the_list(config_name):
    listing = Path(f"build/lib/{config_name}/left-out.txt")
    assert listing.is_file(), f"{listing} is missing: run make sample before the tests"
    assert left_out_unlisted(listing.read_text(), dict(rows(PENDING.read_text())),
                             config_name) == []


def left_out_unlisted(listing, keys, config_name):
    """Left-out cells whose row is missing or does not give the measured error."""
    found = []
    for line in listing.splitlines():
        cell, _, arc, table, error = line.split()[:5]
        key = f"egcapwatch:liberty:{cell}/{config_name}/present"
        if key not in keys:
            found.append(f"{cell} is left out at {config_name} but not listed")
        elif f"{arc} {table} {error} of the tolerance" not in keys[key]:
            found.append(f"{key} does not give the error {arc} {table} {error}")
    return found


def test_left_out_row_must_give_the_error():
    line = ("nokit_cell slow-hot A_Y cell_fall 1.23 of the tolerance at 1.5 ns, 0.1 pF\n")
    key = "egcapwatch:liberty:nokit_cell/slow-hot/present"
    assert left_out_unlisted(line, {}, "slow-hot")
    assert left_out_unlisted(line, {key: "misses between points"}, "slow-hot")
    assert left_out_unlisted(line, {key: "A_Y cell_fall 1.32 of the tolerance"}, "slow-hot")
    assert not left_out_unlisted(line, {key: "A_Y cell_fall 1.23 of the tolerance at 1.5 ns"},
                                 "slow-hot")
    with pytest.raises(ValueError):
        left_out_unlisted("nokit_cell slow-hot\n", {}, "slow-hot")


def test_left_out_picks_the_worst_miss_in_either_order():
    low = {"slew": 0.1, "load": 0.01, "table": "cell_rise", "error": 1.2}
    high = {"slew": 0.2, "load": 0.02, "table": "cell_fall", "error": 1.5}
    for first, second in ((low, high), (high, low)):
        results = {"cell": {"arcs": {"A_X": {"misses": [first]}, "B_X": {"misses": [second]}}}}
        assert cli.left_out(results)["cell"]["error"] == 1.5
    assert cli.left_out({"cell": {"arcs": {"A_X": {"misses": []}}}}) == {}


def test_left_out_constraint_takes_the_worst_miss_in_either_order():
    low = {"related": 0.1325, "constrained": 0.07125, "table": "rise_constraint",
           "error": 1.2}
    high = {"related": 2.5, "constrained": 0.01, "table": "fall_constraint", "error": 1.9}
    pulse = {"related": 0.2, "table": "rise_constraint", "error": 1.1}
    arc = {"slew": 0.1, "load": 0.01, "table": "cell_rise", "error": 1.5}
    for misses in ([low, high], [high, low]):
        results = {"cell": {"arcs": {"A_X": {"misses": [arc]}}, "constraints": {
            "setup_falling": {"left_out": misses},
            "hold_falling": {"tables": {}},
            "min_pulse_width": {"left_out": [pulse]}}}}
        worst = cli.left_out(results)["cell"]
        assert (worst["arc"], worst["table"], worst["error"], worst["where"]) == (
            "setup_falling", "fall_constraint", 1.9, "2.5 ns related, 0.01 ns constrained")

    # A delay miss beyond the constraint's is the worst, and a pulse miss alone leaves out
    arc["error"] = 2.0
    assert cli.left_out(results)["cell"]["arc"] == "A_X"
    results = {"cell": {"arcs": {}, "constraints": {"min_pulse_width": {"left_out": [pulse]}}}}
    assert cli.left_out(results)["cell"]["where"] == "0.2 ns related"
    assert cli.left_out({"cell": {"arcs": {}, "constraints": {
        "setup_falling": {"tables": {}}}}}) == {}


LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"


def test_a_constraint_miss_leaves_the_latch_out_and_on_the_list(tmp_path, monkeypatch):
    target = tmp_path / "build" / "results" / "signoff-typical"
    target.mkdir(parents=True)
    for name in config_module.cell_entries():
        record = records.load("signoff-typical", name)
        if name == LATCH:
            setup = record["constraints"]["setup_falling"]
            record["constraints"]["setup_falling"] = {
                "pin": setup["pin"], "related_pin": setup["related_pin"],
                "timing_type": "setup_falling", "left_out": [
                    {"related": 2.5811, "constrained": 3.3874, "table": "rise_constraint",
                     "error": 1.37}]}
        (target / f"{name}.json").write_text(json.dumps(record))

    # Merge into a build of its own
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    cli.merge("signoff-typical")
    folder = tmp_path / "build" / "lib" / "signoff-typical"
    library = (folder / "egcapwatch__signoff-typical.lib").read_text()
    print(f"merged {len(library)} characters without {LATCH}")
    assert f"cell ({LATCH})" not in library and f'cell ("{LATCH}")' not in library
    assert "sky130_fd_sc_hd__lpflow_inputiso1p_1" in library
    listing = (folder / "left-out.txt").read_text()
    assert listing.split()[:5] == [LATCH, "signoff-typical", "setup_falling",
                                   "rise_constraint", "1.37"]

    # The cell must stand on the list with its error
    key = f"egcapwatch:liberty:{LATCH}/signoff-typical/present"
    assert left_out_unlisted(listing, dict(rows(PENDING.read_text())), "signoff-typical")
    reason = "setup_falling rise_constraint 1.37 of the tolerance at 2.5811 ns related"
    assert not left_out_unlisted(listing, {key: reason}, "signoff-typical")


# Broken invariants stand on the list with their figures

def invariant_rows_unlisted(built, listed):
    """Built rows missing from the list or with other figures, and listed rows no longer built."""
    built, listed = dict(rows(built)), dict(rows(listed))
    found = [f"{key} is broken but not listed" for key in built if key not in listed]
    found += [f"{key} lists {listed[key]!r}, the build gives {built[key]!r}"
              for key in built if key in listed and listed[key] != built[key]]
    found += [f"{key} is listed but no longer broken" for key in listed
              if key.startswith("spec:invariant:") and key not in built]
    return found


def test_every_broken_invariant_stands_on_the_list():
    listing = Path("build/invariants/pending.txt")
    assert listing.is_file(), f"{listing} is missing: run make invariants before the tests"
    assert invariant_rows_unlisted(listing.read_text(), PENDING.read_text()) == []


def test_invariant_rows_compare_in_both_directions():
    row = "spec:invariant:held:nokit_cell:A/slow-hot  broken: held 1.00 fF is 0.90 of 1.11 fF\n"
    assert invariant_rows_unlisted(row, "") == ["spec:invariant:held:nokit_cell:A/slow-hot is"
                                                " broken but not listed"]
    assert invariant_rows_unlisted("", row)
    assert invariant_rows_unlisted(row, row.replace("0.90", "0.91"))
    assert invariant_rows_unlisted(row, row) == []

# Capacitance invariants on synthetic records

import copy

import pytest

from egcapwatch import checks

CONFIG = "signoff-typical"
ISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
FAMILY = [f"sky130_fd_sc_hd__lpflow_clkinvkapwr_{size}" for size in (1, 2, 4, 8, 16)]


def pin_record(switching, held, kind="held", **extra):
    return {"held_kind": kind, "switching": {"rise": switching, "fall": switching},
            "held": {"rise": held, "fall": held}, **extra}


def results(**pins):
    return {ISO: {"capacitance": pins}}


def family(values, whole=None):
    """Family records whose written (bounded) capacitance is each value."""
    whole = whole or [value and value * 0.9 for value in values]
    return {cell: {"capacitance": {"A": pin_record(other, other / 2, "clamped",
                                                   switching_bounded={"rise": value * 1.1,
                                                                      "fall": value * 0.9})}}
            for cell, value, other in zip(FAMILY, values, whole) if value is not None}


def only(found, check=None):
    if check:
        found = [item for item in found if item["check"] == check]
    assert len(found) == 1, found
    return found[0]


# Held at most switching

def test_held_equal_to_switching_is_met():
    print("held 1.0 fF against switching 1.0 fF")
    assert only(checks.held_at_most_switching(CONFIG, results(A=pin_record(1.0, 1.0))))["met"]


def test_held_just_above_switching_is_broken():
    print("held 1e-6 fF above switching")
    item = only(checks.held_at_most_switching(CONFIG, results(A=pin_record(1.0, 1.0 + 1e-6))))
    assert not item["met"]
    assert item["figures"]["held"] == pytest.approx(1.000001, abs=1e-12)
    assert item["figures"]["switching"] == 1.0


def test_held_means_rise_and_fall():
    print("held rise 0.6 and fall 1.6 fF, mean 1.1 fF against switching 1.0 fF")
    record = pin_record(1.0, 0.0)
    record["held"] = {"rise": 0.6, "fall": 1.6}
    item = only(checks.held_at_most_switching(CONFIG, results(A=record)))
    assert item["figures"]["held"] == pytest.approx(1.1, abs=1e-12)
    assert not item["met"]


def test_every_pin_gets_its_own_finding():
    print("one pin broken, the other met, in both orders")
    for good, bad in (("A", "SLEEP"), ("SLEEP", "A")):
        found = checks.held_at_most_switching(
            CONFIG, results(**{good: pin_record(1.0, 0.5), bad: pin_record(1.0, 1.5)}))
        met = {item["pin"]: item["met"] for item in found}
        assert met == {good: True, bad: False}


# Miller part at least zero

def test_miller_zero_is_met_and_just_below_is_broken():
    print("Miller 0 fF and -1e-6 fF")
    assert only(checks.miller_at_least_zero(CONFIG, results(A=pin_record(1.0, 1.0))))["met"]
    item = only(checks.miller_at_least_zero(CONFIG, results(A=pin_record(1.0, 1.0 + 1e-6))))
    assert not item["met"]
    assert item["figures"]["miller"] == pytest.approx(-1e-6, abs=1e-12)


def test_miller_zero_by_definition_is_met_with_its_measure_beside_it():
    print("pin flagged zero by definition with a measured -0.002 fF")
    record = pin_record(1.0, 1.002, miller_zero_by_definition=True, miller_measured=-0.002)
    item = only(checks.miller_at_least_zero(CONFIG, results(A=record)))
    assert item["met"]
    assert item["figures"] == {"miller": 0.0, "measured": -0.002, "by_definition": True}
    assert "-0.0020" in item["text"]


def test_miller_flag_without_its_measure_fails():
    print("flagged pin without miller_measured")
    record = pin_record(1.0, 1.0, miller_zero_by_definition=True)
    with pytest.raises(checks.CheckError, match="miller_measured"):
        checks.miller_at_least_zero(CONFIG, results(A=record))


def test_miller_flag_that_is_not_a_boolean_fails():
    print("miller_zero_by_definition given as a string")
    record = pin_record(1.0, 1.0, miller_zero_by_definition="yes", miller_measured=0.0)
    with pytest.raises(checks.CheckError, match="miller_zero_by_definition"):
        checks.miller_at_least_zero(CONFIG, results(A=record))


# Capacitance rising with drive

def test_family_in_order_is_met_and_lists_the_sequence():
    print("clkinvkapwr 1, 2, 4, 8, 16 at 2.3, 4.5, 9.0, 18.0, 36.0 fF")
    item = only(checks.rises_with_drive(CONFIG, family([2.3, 4.5, 9.0, 18.0, 36.0])))
    assert item["met"]
    assert item["figures"]["sequence"] == [(1, 2.3), (2, 4.5), (4, 9.0), (8, 18.0), (16, 36.0)]
    assert item["text"] == "_1 2.3000, _2 4.5000, _4 9.0000, _8 18.0000, _16 36.0000 fF"


@pytest.mark.parametrize("values, step", [
    ([4.6, 4.5, 9.0, 18.0, 36.0], "_2 4.5000 fF not above _1 4.6000 fF"),
    ([2.3, 4.5, 9.0, 36.0, 18.0], "_16 18.0000 fF not above _8 36.0000 fF"),
    ([2.3, 4.5, 9.0, 9.0, 36.0], "_8 9.0000 fF not above _4 9.0000 fF"),
])
def test_family_out_of_order_is_broken_wherever_it_falls(values, step):
    print(f"sequence {values}")
    item = only(checks.rises_with_drive(CONFIG, family(values)))
    assert not item["met"]
    assert step in item["text"]


def test_family_reads_the_written_capacitance_not_the_whole_edge():
    # Whole-edge figures rise while the written ones fall at _8, then the reverse
    falling = family([2.3, 4.5, 9.0, 8.0, 36.0], whole=[2.3, 4.5, 9.0, 18.0, 36.0])
    item = only(checks.rises_with_drive(CONFIG, falling))
    print(item["text"])
    assert not item["met"] and "_8 8.0000 fF not above _4 9.0000 fF" in item["text"]
    rising = family([2.3, 4.5, 9.0, 18.0, 36.0], whole=[2.3, 4.5, 9.0, 8.0, 36.0])
    assert only(checks.rises_with_drive(CONFIG, rising))["met"]


def test_family_just_rising_is_met():
    print("_16 1e-6 fF above _8")
    assert only(checks.rises_with_drive(CONFIG, family([1.0, 2.0, 3.0, 4.0, 4.0 + 1e-6])))["met"]


def test_family_member_missing_is_broken():
    print("clkinvkapwr_4 without a record")
    item = only(checks.rises_with_drive(CONFIG, family([2.3, 4.5, None, 18.0, 36.0])))
    assert not item["met"]
    assert item["figures"]["missing"] == [4]
    assert "no record of _4" in item["text"]


def test_family_compares_across_a_missing_member():
    print("clkinvkapwr_4 missing and _8 below _2")
    item = only(checks.rises_with_drive(CONFIG, family([2.3, 4.5, None, 4.0, 36.0])))
    assert "_8 4.0000 fF not above _2 4.5000 fF" in item["text"]


def test_family_member_without_pin_a_fails():
    print("clkinvkapwr_2 with its pin under another name")
    records = family([2.3, 4.5, 9.0, 18.0, 36.0])
    records[FAMILY[1]]["capacitance"] = {"B": records[FAMILY[1]]["capacitance"]["A"]}
    with pytest.raises(checks.CheckError, match="no record of pin A"):
        checks.rises_with_drive(CONFIG, records)


# Held against the equation-4 sum

def test_held_equal_to_the_sum_is_met():
    print("held 1.0 fF against a sum of 1.0 fF")
    item = only(checks.held_above_equation4(CONFIG, results(A=pin_record(2.0, 1.0)),
                                            {ISO: {"A": {"sum": 1.0}}}))
    assert item["met"]
    assert item["figures"]["ratio"] == 1.0


def test_held_just_below_the_sum_is_broken():
    print("held 0.999 fF against a sum of 1.0 fF")
    item = only(checks.held_above_equation4(CONFIG, results(A=pin_record(2.0, 0.999)),
                                            {ISO: {"A": 1.0}}))
    assert not item["met"]
    assert item["figures"]["ratio"] == pytest.approx(0.999, abs=1e-12)


def test_ratio_is_held_over_the_sum():
    print("held 15.85 fF clamped against 19.40 fF, ratio 0.82")
    item = only(checks.held_above_equation4(
        CONFIG, results(A=pin_record(18.0, 15.85, "clamped")), {ISO: {"A": {"sum": 19.40}}}))
    assert item["figures"]["ratio"] == pytest.approx(15.85 / 19.40, abs=1e-12)
    assert item["text"] == "held (clamped) 15.85 fF is 0.82 of the equation-4 sum 19.40 fF"


def test_a_pin_without_a_sum_fails():
    print("SLEEP has a record but no equation-4 sum")
    records = results(A=pin_record(2.0, 1.0), SLEEP=pin_record(2.0, 1.0))
    with pytest.raises(checks.CheckError, match="no equation-4 sum"):
        checks.held_above_equation4(CONFIG, records, {ISO: {"A": 1.0}})


def test_a_sum_that_is_not_a_number_fails():
    print("sum given as text")
    with pytest.raises(checks.CheckError, match="not a number"):
        checks.held_above_equation4(CONFIG, results(A=pin_record(2.0, 1.0)),
                                    {ISO: {"A": {"sum": "19.4"}}})


# Garbled records

@pytest.mark.parametrize("check", [checks.held_at_most_switching, checks.miller_at_least_zero])
def test_a_record_without_held_fails(check):
    print(f"{check.__name__} on a record without held")
    record = pin_record(1.0, 1.0)
    del record["held"]
    with pytest.raises(checks.CheckError, match="no held figures"):
        check(CONFIG, results(A=record))


@pytest.mark.parametrize("value", ["0.72", None, float("nan"), True])
def test_a_figure_that_is_not_a_number_fails(value):
    print(f"held fall given as {value!r}")
    record = pin_record(1.0, 1.0)
    record["held"]["fall"] = value
    with pytest.raises(checks.CheckError, match="not a number"):
        checks.held_at_most_switching(CONFIG, results(A=record))


def test_a_record_without_a_fall_edge_fails():
    print("switching without fall")
    record = pin_record(1.0, 1.0)
    del record["switching"]["fall"]
    with pytest.raises(checks.CheckError, match="no switching fall"):
        checks.held_at_most_switching(CONFIG, results(A=record))


def test_a_cell_without_capacitance_records_fails():
    print("cell record without capacitance")
    with pytest.raises(checks.CheckError, match="no capacitance records"):
        checks.held_at_most_switching(CONFIG, {ISO: {"arcs": {}}})


@pytest.mark.parametrize("table", [{}, [], "A", [pin_record(1.0, 1.0)]],
                         ids=["empty", "empty-list", "text", "list"])
def test_an_empty_or_garbled_capacitance_table_fails(table):
    print(f"capacitance given as {table!r}")
    records = {ISO: {"capacitance": table}}
    with pytest.raises(checks.CheckError, match=f"{ISO} at {CONFIG}: no capacitance records"):
        checks.pins(records[ISO], ISO, CONFIG)

    # Check that the whole run stops rather than dropping the cell's invariants
    with pytest.raises(checks.CheckError, match=ISO):
        checks.run({CONFIG: records}, {CONFIG: {ISO: {"A": 1.0}}})


def test_an_unknown_held_kind_fails():
    print("held_kind given as 'floating'")
    with pytest.raises(checks.CheckError, match="held_kind"):
        checks.held_above_equation4(CONFIG, results(A=pin_record(2.0, 1.0, "floating")),
                                    {ISO: {"A": 1.0}})


def test_a_configuration_without_sums_fails():
    print("records at slow-hot, sums only at signoff-typical")
    with pytest.raises(checks.CheckError, match="no equation-4 sums at slow-hot"):
        checks.run({"slow-hot": results(A=pin_record(1.0, 1.0))}, {CONFIG: {}})


# Report and pending rows

def test_report_and_pending_rows_name_every_broken_pin():
    print("two configurations, clkinvkapwr_8 below its sum at slow-hot")
    records = {**family([2.3, 4.5, 9.0, 18.0, 36.0]), ISO: results(A=pin_record(1.0, 0.7))[ISO]}
    sums = {cell: {"A": 0.5} for cell in records}
    broken = copy.deepcopy(records)
    broken[FAMILY[3]]["capacitance"]["A"] = pin_record(
        18.0, 15.85, "clamped", switching_bounded={"rise": 20.0, "fall": 16.0})
    broken_sums = copy.deepcopy(sums)
    broken_sums[FAMILY[3]]["A"] = {"sum": 19.40}
    found = checks.run({CONFIG: records, "slow-hot": broken},
                       {CONFIG: sums, "slow-hot": broken_sums})
    assert len(found) == 2 * (6 + 6 + 1 + 6)

    text = checks.render(found, "abc1234")
    assert "from abc1234." in text
    assert text.index("## signoff-typical") < text.index("## slow-hot")
    assert text.count("**broken**") == 1
    assert checks.pending_rows(found) == [
        "spec:invariant:held-gate-above-equation-4:sky130_fd_sc_hd__lpflow_clkinvkapwr_8:A/"
        "slow-hot  broken: held (clamped) 15.85 fF is 0.82 of the equation-4 sum 19.40 fF"]


def test_held_above_switching_is_met_where_equal_by_definition():
    # A zero-Miller pin whose held copy reads 1e-6 fF above its switching copy
    values = {"switching": {"rise": 2.0, "fall": 2.0}, "held": {"rise": 2.000001,
                                                              "fall": 2.000001},
              "held_kind": "held", "miller_zero_by_definition": True, "miller_measured": -1e-6}
    record = {"capacitance": {"A": values}}
    found = checks.held_at_most_switching("slow-hot", {"nokit_cell": record})
    assert [item["met"] for item in found] == [True]
    values["miller_zero_by_definition"] = False
    found = checks.held_at_most_switching("slow-hot", {"nokit_cell": record})
    assert [item["met"] for item in found] == [False]
    values["miller_zero_by_definition"] = "yes"
    with pytest.raises(checks.CheckError):
        checks.held_at_most_switching("slow-hot", {"nokit_cell": record})

# Written Liberty against the bench's results

import csv
import json
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import cells, config as config_module, liberty

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
AGREEMENT_PCT = 0.5
AGREEMENT_FLOOR_FF = 0.0025


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing: run make libs before the tests"
    return path


def results(config_name):
    names = config_module.sample()
    return {name: json.loads(built(f"build/results/{config_name}/{name}.json").read_text())
            for name in names}


def rise_fall_misses(record, cell):
    """Combinational pins whose rising and falling whole-edge charges disagree."""
    misses = []
    if "latch" in cell:
        return misses
    for pin, values in record["capacitance"].items():
        rise, fall = values["switching"]["rise"], values["switching"]["fall"]
        limit = max(AGREEMENT_PCT / 100 * max(rise, fall), AGREEMENT_FLOOR_FF)
        if abs(rise - fall) > limit:
            misses.append(f"{cell['name']} {pin}: rise {rise:.5f} fF, fall {fall:.5f} fF")
    return misses


@pytest.mark.parametrize("config_name", CONFIGS)
def test_rising_and_falling_edges_agree(config_name):
    config = config_module.load(config_name)
    found = results(config_name)
    misses = []
    for name, record in found.items():
        misses += rise_fall_misses(record, config.cells[name])
    assert misses == []


def test_rise_fall_check_catches_a_gap_in_either_order():
    cell = {"name": "nokit_cell"}
    for rise, fall in ((1.000, 1.0051), (1.0051, 1.000)):
        record = {"capacitance": {"A": {"switching": {"rise": rise, "fall": fall}}}}
        assert rise_fall_misses(record, cell), (rise, fall)
    record = {"capacitance": {"A": {"switching": {"rise": 1.000, "fall": 1.0049}}}}
    assert not rise_fall_misses(record, cell)
    small = {"capacitance": {"A": {"switching": {"rise": 0.1000, "fall": 0.1024}}}}
    assert not rise_fall_misses(small, cell)
    small["capacitance"]["A"]["switching"]["fall"] = 0.1026
    assert rise_fall_misses(small, cell)


def liberty_capacitances(path):
    """{(cell, pin): {attribute: value in the library's unit}} of a written library."""
    library = parse_liberty(built(path).read_text())
    unit = library.get_attribute("capacitive_load_unit")
    assert [float(unit[0]), str(unit[1])] == [1.0, "pf"], unit
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            values = {key: float(pin[key]) for key in liberty.CAPACITANCE_ATTRIBUTES
                      if key in pin}
            if values:
                found[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = values
    return found


def table_capacitances(path):
    found = {}
    with open(built(path)) as handle:
        for row in csv.DictReader(handle):
            found[(row["cell"], row["pin"])] = {
                key: float(Decimal(row[f"{key}_ff"]).scaleb(-3))
                for key in liberty.CAPACITANCE_ATTRIBUTES}
    return found


def compare(written, table):
    misses = []
    if set(written) != set(table):
        misses.append(f"pins differ: {sorted(set(written) ^ set(table))}")
    for key in sorted(set(written) & set(table)):
        for attribute in liberty.CAPACITANCE_ATTRIBUTES:
            if written[key].get(attribute) != table[key][attribute]:
                misses.append(f"{key} {attribute}: Liberty {written[key].get(attribute)},"
                              f" results {table[key][attribute]}")
    return misses


@pytest.mark.parametrize("config_name", CONFIGS)
def test_liberty_equals_results_table(config_name):
    written = liberty_capacitances(f"build/lib/{config_name}/egcapwatch__{config_name}.lib")
    table = table_capacitances(f"build/results/{config_name}.csv")

    # Cells kept out of the library for a missed arc are not written
    left_out = {line.split()[0] for line in
                built(f"build/lib/{config_name}/left-out.txt").read_text().splitlines()}
    table = {key: value for key, value in table.items() if key[0] not in left_out}
    assert compare(written, table) == []


def test_comparison_catches_a_swapped_pair():
    table = {("c", "D"): {"capacitance": 1.5e-3, "rise_capacitance": 1.6e-3,
                          "fall_capacitance": 1.4e-3, "miller_capacitance": 0.2e-3}}
    swapped = {("c", "D"): dict(table[("c", "D")], rise_capacitance=1.4e-3,
                                fall_capacitance=1.6e-3)}
    assert len(compare(swapped, table)) == 2
    assert compare({("c", "D"): dict(table[("c", "D")])}, table) == []
    assert compare({}, table)


def test_missing_build_output_fails():
    with pytest.raises(AssertionError, match="missing"):
        built("build/lib/nokit/egcapwatch__nokit.lib")

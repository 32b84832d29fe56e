# Written Liberty against the bench's results

import csv
import os
import shutil
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import config as config_module, records

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
AGREEMENT_PCT = 0.5
AGREEMENT_FLOOR_FF = 0.0025
ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "miller_capacitance")
SWAP_CONFIG = "signoff-typical"
SWAPPED = Path("tests/faults/liberty_values_swapped.patch")
CLKINV_A = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "A")


def built(path):
    path = Path(path)
    assert path.is_file(), f"{path} is missing: run make sample before the tests"
    return path


def results(config_name):
    return {name: records.load(config_name, name) for name in config_module.cell_entries()}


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
    """{(cell, pin): {attribute: value in pF}} of a written library."""
    library = parse_liberty(built(path).read_text())
    unit = library.get_attribute("capacitive_load_unit")
    assert [float(unit[0]), str(unit[1])] == [1.0, "pf"], unit
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            values = {key: float(pin[key]) for key in ATTRIBUTES if key in pin}
            if values:
                found[(str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'))] = values
    return found


def table_capacitances(path):
    found = {}
    with open(built(path)) as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            found[(row["cell"], row["pin"])] = {
                key: float(Decimal(row[f"{key}_ff"]).scaleb(-3)) for key in ATTRIBUTES}
    return found


def record_capacitances(records):
    """{(cell, pin): {attribute: value in pF}} from the measured charges, rounded as written.

    Rise and fall are the switching copy's charges up to the output's delay threshold,
    the capacitance is their mean, and the Miller part is the switching copy's whole-edge
    mean less the held copy's, or zero where the record flags it zero by definition. Each
    is rounded to seven significant digits in fF before it is put in pF.
    """
    found = {}
    for name, record in records.items():
        for pin, values in record["capacitance"].items():
            rise = values["switching_bounded"]["rise"]
            fall = values["switching_bounded"]["fall"]
            mean = (rise + fall) / 2
            whole = (values["switching"]["rise"] + values["switching"]["fall"]) / 2
            held = (values["held"]["rise"] + values["held"]["fall"]) / 2
            miller = 0.0 if values["miller_zero_by_definition"] else whole - held
            femto = {"capacitance": mean, "rise_capacitance": rise,
                     "fall_capacitance": fall, "miller_capacitance": miller}
            found[(name, pin)] = {key: float(Decimal(f"{value:.7g}").scaleb(-3))
                                  for key, value in femto.items()}
    return found


def compare(written, expected):
    misses = []
    if set(written) != set(expected):
        misses.append(f"pins differ: {sorted(set(written) ^ set(expected))}")
    for key in sorted(set(written) & set(expected)):
        for attribute in ATTRIBUTES:
            if written[key].get(attribute) != expected[key][attribute]:
                misses.append(f"{' '.join(key)} {attribute}: written"
                              f" {written[key].get(attribute)},"
                              f" measured {expected[key][attribute]}")
    return misses


def written_misses(root, config_name):
    """Capacitances of a built library under root that differ from its raw records."""
    root = Path(root)
    names = config_module.library_cells(root / "configs" / "cells.toml")
    found = {name: records.load(config_name, name, root) for name in names}
    folder = root / "build" / "lib" / config_name

    # Cells kept out of the library for a missed arc are not written
    left_out = {line.split()[0] for line in
                built(folder / "left-out.txt").read_text().splitlines()}
    kept = {name: record for name, record in found.items() if name not in left_out}
    written = liberty_capacitances(folder / f"egcapwatch__{config_name}.lib")
    return compare(written, record_capacitances(kept))


@pytest.mark.parametrize("config_name", CONFIGS)
def test_liberty_equals_measured_records(config_name):
    misses = written_misses(".", config_name)
    for miss in misses:
        print(miss)
    assert misses == []


@pytest.mark.parametrize("config_name", CONFIGS)
def test_results_table_equals_measured_records(config_name):
    table = table_capacitances(f"build/results/{config_name}.csv")
    assert compare(table, record_capacitances(results(config_name))) == []


# Swapped edges in a patched copy of the package

def merged_copy(folder, config_name, patch=None):
    """A copy of the package and configurations, patched if asked, merged from the results."""
    for name in ("egcapwatch", "configs"):
        shutil.copytree(name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        assert shutil.which("patch"), "patch is not on PATH"
        applied = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "-i",
                                  str(Path(patch).resolve())], cwd=folder, text=True,
                                 capture_output=True, stdin=subprocess.DEVNULL)
        assert applied.returncode == 0, (f"{patch} does not apply:\n"
                                         f"{applied.stdout}{applied.stderr}")

    # Link the measured records and copy the kit facts, which a merge may write again
    results = folder / "build" / "results" / config_name
    results.mkdir(parents=True)
    for name in config_module.cell_entries():
        source = built(records.located(config_name, name))
        (results / source.name).symlink_to(source.resolve())
    shutil.copytree("build/kit", folder / "build" / "kit")

    # Merge with the copy's package, and check that it is the one imported
    environment = dict(os.environ, PYTHONPATH=str(folder))
    imported = subprocess.run([sys.executable, "-c",
                               "import egcapwatch; print(egcapwatch.__file__)"],
                              cwd=folder, env=environment, text=True, capture_output=True)
    assert Path(imported.stdout.strip()).resolve().is_relative_to(folder.resolve()), imported
    print(f"merging {config_name} in {folder}")
    merged = subprocess.run([sys.executable, "-m", "egcapwatch", "merge", config_name],
                            cwd=folder, env=environment, text=True, capture_output=True)
    assert merged.returncode == 0, merged.stdout + merged.stderr
    return folder


def test_unpatched_copy_gives_no_misses(tmp_path):
    assert written_misses(merged_copy(tmp_path, SWAP_CONFIG), SWAP_CONFIG) == []


def test_swapped_edges_are_caught(tmp_path):
    folder = merged_copy(tmp_path, SWAP_CONFIG, SWAPPED)
    misses = written_misses(folder, SWAP_CONFIG)
    for miss in misses:
        print(miss)

    # Expect rise and fall to miss at every written pin whose edges differ as written
    written = liberty_capacitances(folder / "build" / "lib" / SWAP_CONFIG
                                   / f"egcapwatch__{SWAP_CONFIG}.lib")
    measured = record_capacitances(results(SWAP_CONFIG))
    unequal = [key for key in written
               if measured[key]["rise_capacitance"] != measured[key]["fall_capacitance"]]
    print(f"{len(unequal)} of {len(written)} written pins differ between edges")
    assert CLKINV_A in unequal
    expected = [f"{cell} {pin} {attribute}" for cell, pin in unequal
                for attribute in ("rise_capacitance", "fall_capacitance")]
    assert sorted(miss.partition(":")[0] for miss in misses) == sorted(expected)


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

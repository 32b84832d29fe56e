# Sample design mapped onto the written libraries

import json
import os
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from left_out import (LATCH, OR_GATE, UNLISTED, library_without, liberty_key, pending_with,
                      pending_without, without_cell)

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "synth" / "map.tcl"
PENDING = ROOT / "signoff" / "pending"
NETLIST = "isolation_sample.json"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
YOSYS_TIMEOUT_S = 300

INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


def library_cells(path):
    """Cell names of a Liberty file, each with its signal pin names."""
    library = parse_liberty(Path(path).read_text())
    return {str(cell.args[0]).strip('"'): {str(pin.args[0]).strip('"') for pin in cell.get_groups("pin")}
            for cell in library.get_groups("cell")}


def mapped_instances(netlist):
    """(module, instance, cell) of every instance outside the library's blackboxes."""
    instances = []
    for module_name, module in netlist.get("modules", {}).items():
        if "blackbox" in module.get("attributes", {}):
            continue
        for name, cell in module.get("cells", {}).items():
            instances.append((module_name, name, cell))
    return instances


def mapping_problems(netlist, library):
    """Every reason why a Yosys JSON netlist is not built from the library's cells alone."""
    library = Path(library)
    if not library.is_file():
        return [f"{library}: no such library"]
    cells = library_cells(library)
    if not cells:
        return [f"{library}: no cell group"]

    instances = mapped_instances(netlist)
    if not instances:
        return ["the mapped netlist holds no instance"]

    problems = []
    for module_name, name, cell in instances:
        kind = cell["type"]
        where = f"{module_name}/{name} ({kind})"
        if kind.startswith("$"):
            problems.append(f"{where}: generic Yosys cell left unmapped")
            continue
        if kind not in cells:
            problems.append(f"{where}: not a cell of {library.name}")
            continue
        foreign_ports = sorted(set(cell.get("connections", {})) - cells[kind])
        if foreign_ports:
            problems.append(f"{where}: ports {', '.join(foreign_ports)} are not pins of the cell")

    # Flag constants because the written libraries hold no tie cell to drive one
    for module_name, module in netlist.get("modules", {}).items():
        if "blackbox" in module.get("attributes", {}):
            continue
        for port, body in module.get("ports", {}).items():
            if any(isinstance(bit, str) for bit in body["bits"]):
                problems.append(f"{module_name}: port {port} is tied to a constant")
        for name, cell in module.get("cells", {}).items():
            for pin, bits in cell.get("connections", {}).items():
                if any(isinstance(bit, str) for bit in bits):
                    problems.append(f"{module_name}/{name}: pin {pin} is tied to a constant")
    return problems


def run_mapping(library, out_dir, pending=PENDING):
    """Run synth/map.tcl on one library; return the exit code and the log.

    pending is the pending list's text, or a Path to the list.
    """
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    if isinstance(pending, str):
        text, pending = pending, Path(out_dir) / "pending"
        pending.write_text(text)

    # Give Yosys a short private TMPDIR, because abc can hang under a long one and
    # the Liberty-to-SCL cache that Yosys keeps there is keyed on path and mtime only.
    with tempfile.TemporaryDirectory(prefix="yosys-", dir="/tmp") as scratch:
        environment = dict(os.environ, TMPDIR=scratch, TERM="xterm",
                           MAP_LIBERTY=str(library), MAP_OUT=str(out_dir),
                           MAP_PENDING=str(pending))
        try:
            run = subprocess.run([yosys, "-Q", "-c", str(SCRIPT)], cwd=out_dir, env=environment,
                                 capture_output=True, text=True, timeout=YOSYS_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            pytest.fail(f"yosys took more than {YOSYS_TIMEOUT_S} s on {library}")
    (Path(out_dir) / "yosys.log").write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


def cell_counts(netlist):
    return Counter(cell["type"] for _, _, cell in mapped_instances(netlist))


# Build small netlists for the judge
def netlist_of(*kinds, ports=None):
    cells = {f"u{index}": {"type": kind, "connections": {"A": [2 + index]}}
             for index, kind in enumerate(kinds)}
    return {"modules": {"top": {"attributes": {"top": "1"}, "cells": cells,
                                "ports": ports or {"a": {"direction": "input", "bits": [2]}}}}}


@pytest.fixture(scope="module")
def library():
    return ROOT / "liberty" / "signoff-typical" / "egcapwatch__signoff-typical.lib"


def test_clean_netlist_passes(library):
    print(f"inverter and OR gate of {library.name}")
    assert mapping_problems(netlist_of(INVERTER, OR_GATE), library) == []


def test_foreign_cell_fails(library):
    print("one sky130_fd_sc_hd__nand2_1 beside an inverter")
    problems = mapping_problems(netlist_of(INVERTER, "sky130_fd_sc_hd__nand2_1"), library)
    print(problems)
    assert len(problems) == 1 and "nand2_1" in problems[0]


def test_generic_cell_fails(library):
    print("one $_DLATCH_P_ beside an inverter")
    problems = mapping_problems(netlist_of(INVERTER, "$_DLATCH_P_"), library)
    print(problems)
    assert len(problems) == 1 and "generic" in problems[0]


def test_empty_netlist_fails(library):
    print("a top module without instances, and no module at all")
    assert mapping_problems(netlist_of(), library) != []
    assert mapping_problems({}, library) != []


def test_blackbox_modules_are_not_instances(library):
    print("the library's blackbox modules beside an empty top")
    netlist = netlist_of()
    netlist["modules"][INVERTER] = {"attributes": {"blackbox": "1"}, "cells": {}, "ports": {}}
    assert mapping_problems(netlist, library) == ["the mapped netlist holds no instance"]


def test_foreign_port_fails(library):
    print(f"{INVERTER} with a pin B")
    netlist = netlist_of(INVERTER)
    netlist["modules"]["top"]["cells"]["u0"]["connections"]["B"] = [3]
    problems = mapping_problems(netlist, library)
    print(problems)
    assert len(problems) == 1 and "B" in problems[0]


def test_constant_fails(library):
    print("an output port tied to 1")
    netlist = netlist_of(INVERTER, ports={"y": {"direction": "output", "bits": ["1"]}})
    problems = mapping_problems(netlist, library)
    print(problems)
    assert len(problems) == 1 and "constant" in problems[0]


def test_missing_library_fails(tmp_path):
    missing = tmp_path / "nokit.lib"
    print(f"judged against {missing}")
    problems = mapping_problems(netlist_of(INVERTER), missing)
    print(problems)
    assert problems == [f"{missing}: no such library"]


@pytest.mark.parametrize("config_name", CONFIGS)
def test_sample_maps_onto_written_library(config_name, tmp_path):
    library = ROOT / "liberty" / config_name / f"egcapwatch__{config_name}.lib"
    assert library.is_file(), f"{library} is missing"

    # Map the sample design
    print(f"mapping synth/isolation_sample.sv onto {library.relative_to(ROOT)}")
    status, log = run_mapping(library, tmp_path)
    assert status == 0, f"yosys exited with {status}:\n{log[-4000:]}"
    for line in log.splitlines():
        if line.startswith("Warning:"):
            print(f"yosys {line}")

    # Judge the mapped netlist
    netlist_path = tmp_path / NETLIST
    assert netlist_path.is_file(), f"yosys wrote no {NETLIST}"
    netlist = json.loads(netlist_path.read_text())
    counts = cell_counts(netlist)
    for kind, count in sorted(counts.items()):
        print(f"  {count} x {kind}")
    unused = sorted(set(library_cells(library)) - set(counts))
    print(f"  not used: {', '.join(unused) if unused else 'none'}")
    assert mapping_problems(netlist, library) == []


# Left-out cells

OUTPUTS = {"data_n", "side_buffered", "clamped_low", "clamped_high", "held"}
LATCH_KEY = liberty_key(LATCH, "signoff-typical")


def output_ports(netlist):
    module = netlist["modules"]["isolation_sample"]
    return {port for port, body in module["ports"].items() if body["direction"] == "output"}


def test_library_copy_drops_the_cell_and_its_templates(tmp_path):
    library = library_without("signoff-typical", tmp_path)
    cells = library_cells(library)
    text = library.read_text()
    print(f"{library.name}: {len(cells)} cells")
    assert LATCH not in cells and len(cells) == 5
    for template in ("constraint_9_0_1", "vio_10_10_1", "vio_10_11_1"):
        assert template not in text
    assert "lu_table_template (delay_template_7x7)" in text
    with pytest.raises(ValueError, match="no cell group"):
        without_cell(text, LATCH)
    with pytest.raises(ValueError, match="unbalanced"):
        without_cell(text[:text.index(f'cell ("{INVERTER}")') + 200], INVERTER)


# Outputs dropped with each left-out cell, the inverter's because abc needs one
DROPPED = {
    LATCH: {"held"},
    INVERTER: {"data_n", "clamped_low", "clamped_high"},
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2": {"side_buffered"},
}


@pytest.mark.parametrize("cell", DROPPED)
def test_sample_maps_without_a_listed_cell(cell, tmp_path):
    library = library_without("signoff-typical", tmp_path, cell)
    key = liberty_key(cell, "signoff-typical")
    pending = pending_with(pending_without(PENDING.read_text(), key), key)
    out_dir = tmp_path / "map"
    out_dir.mkdir()

    # Map with the cell's row on the list
    print(f"mapping onto {library.name} with {key} listed")
    status, log = run_mapping(library, out_dir, pending)
    assert status == 0, f"yosys exited with {status}:\n{log[-4000:]}"
    for output in DROPPED[cell]:
        assert f"Left out: {cell} ({key}), output {output} dropped" in log

    # Judge the mapped netlist without the dropped outputs
    netlist = json.loads((out_dir / NETLIST).read_text())
    counts = cell_counts(netlist)
    for kind, count in sorted(counts.items()):
        print(f"  {count} x {kind}")
    assert output_ports(netlist) == OUTPUTS - DROPPED[cell]
    assert cell not in counts and sum(counts.values()) == 5 - len(DROPPED[cell])
    assert mapping_problems(netlist, library) == []


@pytest.mark.parametrize("case", UNLISTED)
def test_left_out_latch_without_its_row_fails(case, tmp_path):
    library = library_without("signoff-typical", tmp_path)
    pending = pending_without(PENDING.read_text(), LATCH_KEY)
    if UNLISTED[case]:
        pending = pending_with(pending, UNLISTED[case])
    out_dir = tmp_path / "map"
    out_dir.mkdir()
    print(f"mapping onto {library.name}, pending list with {case}")
    status, log = run_mapping(library, out_dir, pending)
    print(log.strip().splitlines()[-1] if log.strip() else "no log")
    assert status != 0
    assert f"has no row {LATCH_KEY}" in log
    assert not (out_dir / NETLIST).exists()


def test_garbled_or_missing_pending_list_fails(tmp_path):
    library = library_without("signoff-typical", tmp_path)
    for name, pending, expected in (
            ("garbled", pending_with(PENDING.read_text()) + LATCH_KEY + "\n",
             "is not a key and a reason"),
            ("missing", tmp_path / "nokit" / "pending", "no pending list")):
        out_dir = tmp_path / name
        out_dir.mkdir()
        print(f"mapping with a {name} pending list")
        status, log = run_mapping(library, out_dir, pending)
        assert status != 0 and expected in log, log[-2000:]


def test_library_without_its_configuration_fails(tmp_path):
    source = ROOT / "liberty" / "signoff-typical" / "egcapwatch__signoff-typical.lib"
    library = tmp_path / "nokit.lib"
    library.write_text(source.read_text().replace('library ("egcapwatch__signoff-typical")',
                                                  'library ("nokit")', 1))
    print(f"mapping onto {library.name}, a library named nokit")
    status, log = run_mapping(library, tmp_path)
    assert status != 0 and "is not named egcapwatch__CONFIG" in log, log[-2000:]

# Measured records, the CI sample and the key step

import copy
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from egcapwatch import characterise, config, liberty, records

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ROOT / "configs"
CELLS_FILE = CONFIGS / "cells.toml"
CASE = Path(__file__).resolve().parent / "cases" / "records" / "clkbufkapwr_2.json"
CELLS = config.cell_entries(CELLS_FILE)
CONFIG_NAMES = config.sample(CONFIGS / "sample.toml", CELLS_FILE, CONFIGS).configurations
PAIRS = [(name, cell) for name in CONFIG_NAMES for cell in CELLS]
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
NOKIT_CELL = "sky130_fd_sc_hd__nokit_1"
PAIR_LINE = re.compile(r"^(\S+) (sky130_fd_sc_hd__\S+): (.*)$")


def load_sample(path):
    return config.sample(path, cells_path=CELLS_FILE, directory=CONFIGS)


def sample_error(path):
    with pytest.raises(config.ConfigError) as caught:
        load_sample(path)
    message = str(caught.value)
    print(f"  raised: {message}")
    return message


def pairs_of(cells, names=CONFIG_NAMES):
    return {(name, cell) for name in names for cell in cells}


# Sample file

GARBLED = """\
configurations = ["signoff-typical"]

[[sample]]
config = signoff-typical
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
"""

NOKIT_CONFIGURATION = """\
# Configurations whose libraries are written
configurations = [
    "signoff-typical",
    "nokit",
]

[[sample]]
config = "signoff-typical"
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
"""

UNKNOWN_CELL = """\
configurations = ["signoff-typical"]

[[sample]]
config = "signoff-typical"
cells = [
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__nokit_1",
]
"""

# The pair's cell is named once at slow-hot in between, which is not a repeat
NAMED_TWICE = """\
configurations = ["signoff-typical", "slow-hot"]

[[sample]]
config = "signoff-typical"
cells = [
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
]

[[sample]]
config = "slow-hot"
cells = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]

[[sample]]
config = "signoff-typical"
cells = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
]
"""

COMPLETE = """\
configurations = ["signoff-typical", "slow-hot", "fast-cold"]

[[sample]]
config = "signoff-typical"
cells = [
    "sky130_fd_sc_hd__lpflow_inputisolatch_1",
    "sky130_fd_sc_hd__lpflow_inputiso1p_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_2",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
]

[[sample]]
config = "slow-hot"
cells = [
    "sky130_fd_sc_hd__lpflow_isobufsrc_4",
    "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16",
]

[[sample]]
config = "fast-cold"
cells = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_8",
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_2",
]
"""
UNHELD_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_16"
NO_CELL = COMPLETE.replace(f'    "{UNHELD_CELL}",\n', "")
NO_CONFIGURATION = COMPLETE.replace('config = "fast-cold"', 'config = "slow-hot"')

BAD_SAMPLES = [
    ("garbled", GARBLED, 4, "Invalid value"),
    ("nokit-configuration", NOKIT_CONFIGURATION, 4, "nokit.toml"),
    ("unknown-cell", UNKNOWN_CELL, 7, f"{NOKIT_CELL} is not in {CELLS_FILE}"),
    ("named-twice", NAMED_TWICE, 17, "signoff-typical sky130_fd_sc_hd__lpflow_inputiso1p_1 is"
     " named twice"),
]


def test_complete_sample_loads(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text(COMPLETE)
    print(f"loading {path}")
    loaded = load_sample(path)
    assert {cell for _, cell in loaded.pairs} == set(CELLS)
    assert loaded.lines[("fast-cold", BUFFER)] == 25


def test_missing_sample_file(tmp_path):
    path = tmp_path / "absent.toml"
    print(f"loading {path}, which does not exist")
    message = sample_error(path)
    assert message.startswith(f"{path}: cannot be read")


@pytest.mark.parametrize("name, text, line, words", BAD_SAMPLES,
                         ids=[case[0] for case in BAD_SAMPLES])
def test_bad_sample_names_file_and_line(tmp_path, name, text, line, words):
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    print(f"loading {path}, expecting line {line}")
    message = sample_error(path)
    assert str(path) in message
    assert words in message
    assert re.findall(r"\bline (\d+)", message) == [str(line)]


def test_sample_without_a_cell_names_its_line(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text(NO_CELL)
    line = CELLS_FILE.read_text().splitlines().index(f'name = "{UNHELD_CELL}"') + 1
    print(f"loading {path}, which holds no pair of {UNHELD_CELL}, expecting {CELLS_FILE}"
          f" line {line}")
    message = sample_error(path)
    assert str(path) in message
    assert f"holds no pair of {UNHELD_CELL}" in message
    assert f"{CELLS_FILE} line {line}" in message


def test_sample_without_a_configuration_names_its_line(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text(NO_CONFIGURATION)
    print(f"loading {path}, which holds no pair of fast-cold, expecting line 1")
    message = sample_error(path)
    assert message.startswith(f"{path} line 1:")
    assert "holds no pair of fast-cold" in message


def test_literal_string_names_its_line(tmp_path):
    path = tmp_path / "sample.toml"
    path.write_text(UNKNOWN_CELL.replace(f'"{NOKIT_CELL}"', f"'{NOKIT_CELL}'"))
    print(f"loading {path}, with the unknown cell as a literal string on line 7")
    message = sample_error(path)
    assert f"{path} line 7:" in message


def test_committed_sample_covers_every_cell_and_configuration():
    loaded = load_sample(CONFIGS / "sample.toml")
    print(f"{loaded.path}: {len(loaded.pairs)} pairs at {', '.join(loaded.configurations)}")
    assert {cell for _, cell in loaded.pairs} == set(CELLS)
    assert {name for name, _ in loaded.pairs} == set(loaded.configurations)
    assert all((CONFIGS / f"{name}.toml").is_file() for name in loaded.configurations)
    assert [pair for pair in loaded.pairs if pair[1] == LATCH] == [("signoff-typical", LATCH)]
    assert len(set(loaded.pairs)) == len(loaded.pairs)


# Record reader

def case_record():
    return json.loads(CASE.read_text())


def record_error(path, *wanted):
    with pytest.raises(records.RecordError) as caught:
        records.read(path, *wanted)
    message = str(caught.value)
    print(f"  raised: {message}")
    return message


def top_line(text, name):
    return next(number for number, line in enumerate(text.splitlines(), 1)
                if line.startswith(f' "{name}":'))


def test_case_record_reads():
    print(f"reading {CASE}")
    record = records.read(CASE, "signoff-typical", BUFFER)
    assert record == case_record()


def test_unparsable_record(tmp_path):
    path = tmp_path / "record.json"
    text = CASE.read_text()
    assert text.splitlines()[3] == ' "temperature_outside": false,'
    path.write_text(text.replace('"temperature_outside": false,', '"temperature_outside": false'))
    print(f"reading {path} with no comma after line 4")
    message = record_error(path)
    assert message.startswith(f"{path} line 5:")


def test_record_with_an_area_fails(tmp_path):
    path = tmp_path / "record.json"
    record = dict(case_record(), area=5.0048)
    path.write_text(records.dump(record))
    print(f"reading {path} with an area")
    message = record_error(path)
    assert message.startswith(f"{path} line ")
    assert "a record keeps no area" in message


@pytest.mark.parametrize("case", ["missing", "no fall", "text", "boolean"])
def test_record_without_bounded_charges_fails(case, tmp_path):
    path = tmp_path / "record.json"
    record = case_record()
    values = record["capacitance"]["A"]
    if case == "missing":
        del values["switching_bounded"]
    elif case == "no fall":
        del values["switching_bounded"]["fall"]
    else:
        values["switching_bounded"]["rise"] = "1.6" if case == "text" else True
    path.write_text(records.dump(record))
    print(f"reading {path} with the bounded charges {case}")
    message = record_error(path)
    assert message == f"{path} line 7: pin A has no bounded rise and fall charge"


def test_record_without_key(tmp_path):
    path = tmp_path / "record.json"
    record = case_record()
    del record["key"]
    path.write_text(records.dump(record))
    print(f"reading {path} without its key")
    message = record_error(path)
    assert message == f"{path} line 1: no key"


def test_record_key_not_sha256(tmp_path):
    path = tmp_path / "record.json"
    record = case_record()
    for key in (record["key"][:63], record["key"].upper(), 12345):
        record["key"] = key
        path.write_text(records.dump(record))
        print(f"reading {path} with key {key!r}")
        message = record_error(path)
        line = top_line(path.read_text(), "key")
        assert message == f"{path} line {line}: the key is not a SHA-256"


def test_record_with_empty_capacitance(tmp_path):
    path = tmp_path / "record.json"
    record = case_record()
    record["capacitance"] = {}
    path.write_text(records.dump(record))
    print(f"reading {path} whose capacitance is empty")
    message = record_error(path)
    assert message == f"{path} line {top_line(path.read_text(), 'capacitance')}: no capacitance"


def test_record_of_another_configuration(tmp_path):
    path = tmp_path / "record.json"
    shutil.copy(CASE, path)
    print(f"reading {path}, a signoff-typical record, as slow-hot")
    message = record_error(path, "slow-hot", BUFFER)
    assert message.startswith(f"{path} line 2: config 'signoff-typical', expected 'slow-hot'")


def test_missing_record(tmp_path):
    path = tmp_path / "results" / "slow-hot" / f"{BUFFER}.json"
    print(f"loading slow-hot {BUFFER} under {tmp_path}, which holds no record")
    with pytest.raises(records.RecordError) as caught:
        records.load("slow-hot", BUFFER, tmp_path)
    print(f"  raised: {caught.value}")
    assert str(caught.value) == f"{path}: no such record"


# Measured fields and the written layout

def raw_record():
    """The case record with a latch's constraint and the bookkeeping of a run."""
    record = case_record()
    record["seconds"] = 41.7
    record["arcs"]["A_X"]["points"] = 6
    record["constraints"] = {"setup_rising": {
        "pin": "D", "related_pin": "SLEEP_B", "timing_type": "setup_rising",
        "index_1": [0.01, 1.5], "index_2": [0.01, 1.5],
        "tables": {"rise_constraint": [[0.0712, 0.0934], [0.0287, 0.0511]]},
        "widths": {"rise_constraint": [[0.0004, 0.0004], [0.0004, 0.0004]]},
        "runs": {"rise_constraint": [[9, 10], [9, 9]]},
        "probes": {"rise_constraint": [[[0.1, 0.05], [0.1]], [[0.02], [0.05, 0.06]]]}}}
    return record


def test_measured_drops_only_bookkeeping():
    raw = raw_record()
    kept = copy.deepcopy(raw)
    print("dropping seconds, arc points and constraint probes and runs")
    found = records.measured(raw)
    assert raw == kept
    expected = copy.deepcopy(raw)
    del expected["seconds"]
    del expected["arcs"]["A_X"]["points"]
    for field in ("probes", "runs"):
        del expected["constraints"]["setup_rising"][field]
    assert found == expected
    assert records.measured(found) == found
    assert records.measured(case_record()) == case_record()


def same_exactly(left, right):
    """Equal in value and type, floats to the last bit and the sign of zero."""
    if isinstance(left, float) or isinstance(right, float):
        return type(left) is type(right) and (left == right and math.copysign(1, left)
                                              == math.copysign(1, right))
    if isinstance(left, dict):
        return (type(right) is dict and list(left) == list(right)
                and all(same_exactly(left[key], right[key]) for key in left))
    if isinstance(left, list):
        return (type(right) is list and len(left) == len(right)
                and all(same_exactly(a, b) for a, b in zip(left, right)))
    return type(left) is type(right) and left == right


def test_dump_writes_a_row_a_line_and_reads_back_exactly():
    record = records.measured(raw_record())
    record["arcs"]["A_X"]["tables"]["cell_rise"] = [
        [0.1 + 0.2, 1e-15, 5e-324, 1.7976931348623157e308],
        [-0.0, 123456789.12345679, 2 / 3, 1]]
    record["arcs"]["A_X"]["index_1"] = [0.01, 1.5]
    record["arcs"]["A_X"]["misses"] = [{"slew": 0.282311, "load": 0.0104, "table": "cell_rise",
                                        "error": 1.2}]
    text = records.dump(record)
    print(f"dumped {len(text.splitlines())} lines")

    lines = [line.strip().rstrip(",") for line in text.splitlines()]
    tables = [rows for arc in record["arcs"].values() for rows in arc["tables"].values()]
    tables += [rows for constraint in record["constraints"].values()
               for rows in constraint["tables"].values()]
    for rows in tables:
        for row in rows:
            assert json.dumps(row) in lines, row
    assert '"index_1": [0.01, 1.5]' in lines

    assert same_exactly(json.loads(text), record)


# Modules in the measurement key

def test_key_modules():
    found = characterise.modules()
    print(f"modules in every key: {', '.join(found)}")
    assert {"characterise", "constraints", "bisection", "arcs", "records", "session"} <= set(found)
    assert not {"liberty", "checks", "report", "delta"} & set(found)
    with pytest.raises(config.ConfigError, match="nokit.py: no such module"):
        characterise.modules("nokit")


# Key step on a copy of the project

def copy_project(target):
    """A copy of the package, configurations, records, libraries and kit facts."""
    print(f"copying the project to {target}")
    target.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "egcapwatch", target / "egcapwatch",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("configs", "results", "liberty"):
        shutil.copytree(ROOT / name, target / name)
    shutil.copy(ROOT / "Makefile", target)

    # Copy the parsed kit Liberty where there is one, because a load may write it again
    if (ROOT / "build" / "kit").is_dir():
        shutil.copytree(ROOT / "build" / "kit", target / "build" / "kit")
    return target


def environment(project, **changes):
    found = dict(os.environ, PYTHONPATH=str(project), **changes)
    found.setdefault("PDK_ROOT", "/opt/pdk")
    return found


def run(project, arguments, env):
    print(f"running {' '.join(arguments)} in {project}")
    return subprocess.run(arguments, cwd=project, env=env, text=True, capture_output=True,
                          stdin=subprocess.DEVNULL)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path} no longer holds {old!r} once"
    path.write_text(text.replace(old, new))
    print(f"edited {path.name}: {old.strip()!r} to {new.strip()!r}")


def key_step(project, **changes):
    """Run the key step in a copy, with the copy's package, and read its line of each pair."""
    env = environment(project, **changes)
    imported = run(project, [sys.executable, "-c",
                             "import egcapwatch; print(egcapwatch.__file__)"], env)
    assert Path(imported.stdout.strip()).resolve().is_relative_to(project.resolve()), imported
    done = run(project, [sys.executable, "-m", "egcapwatch", "keys"], env)
    found = {}
    for line in done.stdout.splitlines():
        match = PAIR_LINE.match(line)
        if match:
            found[(match.group(1), match.group(2))] = match.group(3)
    assert set(found) == set(PAIRS), done.stdout + done.stderr
    failing = {pair for pair, state in found.items() if state != "current"}
    print(f"  exit {done.returncode}, {len(found) - len(failing)} current, {len(failing)} failing")
    for pair in sorted(failing):
        print(f"  {' '.join(pair)}: {found[pair][:160]}")
    return done, found, failing


@pytest.fixture(scope="module")
def unchanged(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("unchanged") / "egcapwatch")
    return project, *key_step(project)


def test_unchanged_copy_is_current(unchanged):
    project, done, found, failing = unchanged
    assert failing == set(), done.stderr
    assert done.returncode == 0, done.stderr
    assert f"checked the keys of {len(PAIRS)} pairs" in done.stdout


TEMPLATE_EDITS = [
    ("constraint.sp", {(name, LATCH) for name in CONFIG_NAMES}),
    ("arc.sp", pairs_of([cell for cell, entry in CELLS.items()
                         if not entry.get("capacitance_only")])),
]


@pytest.mark.parametrize("template, expected", TEMPLATE_EDITS,
                         ids=[case[0] for case in TEMPLATE_EDITS])
def test_deck_constant_fails_the_pairs_that_render_it(tmp_path, template, expected):
    project = copy_project(tmp_path / "egcapwatch")
    edit(project / "egcapwatch" / "decks" / template, "cload out 0 1e-15\n",
         "cload out 0 2e-15\n")
    done, found, failing = key_step(project)
    assert done.returncode == 1
    assert failing == expected
    for pair in expected:
        assert f"{' '.join(pair)}: " in done.stderr
        assert (characterise.rebuild_command(*pair) in found[pair]
                or f"make refine CONFIGS={pair[0]}" in found[pair]), found[pair]


def kit_copy(target, cell, old, new):
    """A kit whose netlist has one device line of the cell edited, the rest linked."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    netlist = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    print(f"copying the kit to {target} with {cell} edited")

    # Link every entry beside the netlist's path, folder by folder
    for depth in range(len(netlist.parts)):
        folder = Path(*netlist.parts[:depth])
        (target / "sky130A" / folder).mkdir(parents=True, exist_ok=True)
        for entry in (source / folder).iterdir():
            if entry.name != netlist.parts[depth]:
                (target / "sky130A" / folder / entry.name).symlink_to(entry)

    # Edit one device line inside the cell's subcircuit
    text = (source / netlist).read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(".ends", start)
    where = text.index(old, start)
    assert where < end, f"{cell} has no {old!r}"
    (target / "sky130A" / netlist).write_text(text[:where] + new + text[where + len(old):])
    return target


def test_netlist_line_fails_the_cell(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    kit = kit_copy(tmp_path / "pdk", BUFFER, " w=420000u ", " w=430000u ")
    done, found, failing = key_step(project, PDK_ROOT=str(kit))
    assert done.returncode == 1
    assert failing == pairs_of([BUFFER])


def test_measurement_function_fails_the_latch(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    edit(project / "egcapwatch" / "constraints.py", "far - start <= DEGRADATION",
         "far - start < DEGRADATION")
    done, found, failing = key_step(project)
    print(f"{len(failing)} of {len(PAIRS)} pairs fail")
    assert done.returncode == 1
    assert pairs_of([LATCH]) <= failing


def test_deleted_record_is_named(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    pair = ("slow-hot", BUFFER)
    assert pair not in load_sample(CONFIGS / "sample.toml").pairs
    record = records.committed_path(*pair)
    (project / record).unlink()
    print(f"deleted {record}")
    done, found, failing = key_step(project)
    command = characterise.rebuild_command(*pair)
    assert done.returncode == 1
    assert failing == {pair}
    assert found[pair].startswith(f"{record}: no such record")
    assert command in found[pair]
    assert f"slow-hot {BUFFER}: " in done.stderr and command in done.stderr

    merged = run(project, [sys.executable, "-m", "egcapwatch", "merge", "slow-hot"],
                 environment(project))
    print(f"  merge exit {merged.returncode}: {merged.stderr.strip()}")
    assert merged.returncode == 1
    assert f"{record}: no such record" in merged.stderr


def pin_lines(text, cell, pin):
    """Attribute lines of one pin group of a written library."""
    start = text.index(f'cell ("{cell}") {{')
    start = text.index(f'pin ("{pin}") {{', start)
    lines = []
    for line in text[start:].splitlines()[1:]:
        if line.strip() == "}":
            return lines
        lines.append(line.strip())
    raise AssertionError(f"{cell} pin {pin} is not closed")


@pytest.fixture(scope="module")
def edited_value(tmp_path_factory):
    """A copy whose record of a pair outside the sample has one capacitance raised."""
    project = copy_project(tmp_path_factory.mktemp("edited") / "egcapwatch")
    pair = ("slow-hot", BUFFER)
    assert pair not in load_sample(CONFIGS / "sample.toml").pairs
    path = project / records.committed_path(*pair)
    record = records.read(path, *pair)
    values = record["capacitance"]["A"]
    values["switching_bounded"]["rise"] *= 1.05
    records.write(path, record)
    print(f"raised the written rise of {BUFFER} A at slow-hot to"
          f" {values['switching_bounded']['rise']:.6f} fF")
    return project, values, *key_step(project)


def test_edited_value_keeps_keys_current(edited_value):
    project, values, done, found, failing = edited_value
    assert failing == set(), done.stderr
    assert done.returncode == 0, done.stderr


def test_edited_value_moves_the_merged_library(edited_value):
    project, values, *_ = edited_value
    merged = run(project, [sys.executable, "-m", "egcapwatch", "merge", "slow-hot"],
                 environment(project))
    assert merged.returncode == 0, merged.stderr
    name = Path("slow-hot") / "egcapwatch__slow-hot.lib"
    written = pin_lines((project / "build" / "lib" / name).read_text(), BUFFER, "A")
    committed = pin_lines((ROOT / "liberty" / name).read_text(), BUFFER, "A")
    rise = liberty.written_capacitances(values)["rise_capacitance"].scaleb(-3)
    line = f"rise_capacitance : {liberty.decimal_text(rise)};"
    print(f"  written {line!r}, committed"
          f" {[text for text in committed if text.startswith('rise_capacitance')]}")
    assert line in written
    assert line not in committed
    assert written != committed


def test_missing_breakpoints_name_the_sample_line(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    pair = ("fast-cold", BUFFER)
    sample_text = (CONFIGS / "sample.toml").read_text().splitlines()
    group = sample_text.index(f'config = "{pair[0]}"')
    line = next(number for number, text in enumerate(sample_text[group:], group + 1)
                if f'"{BUFFER}"' in text)

    # Drop every table of the pair from the breakpoints
    grids = project / "configs" / "grids.toml"
    heading = f'["{pair[0]}"."{BUFFER}".'
    blocks = re.split(r"(?m)^(?=\[)", grids.read_text())
    kept = [block for block in blocks if not block.startswith(heading)]
    assert len(kept) < len(blocks)
    grids.write_text("".join(kept))
    assert BUFFER not in tomllib.loads(grids.read_text())[pair[0]]
    print(f"removed {len(blocks) - len(kept)} tables of {' '.join(pair)} from {grids.name}")

    done, found, failing = key_step(project)
    assert done.returncode == 1
    assert failing == {pair}
    assert found[pair].startswith(f"configs/sample.toml line {line}:")
    assert f"make refine CONFIGS={pair[0]}" in found[pair]


# Liberty writer alone

INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"


def copied_kit(target, size=None, drop=False):
    """A kit whose cell LEF is a copy, with inputiso1p_1's SIZE changed or its MACRO
    dropped, and every other part a link to the installed kit."""
    installed = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    library = installed / "libs.ref" / "sky130_fd_sc_hd"
    root = target / "sky130A"
    (root / "libs.ref" / "sky130_fd_sc_hd" / "lef").mkdir(parents=True)
    for part in installed.iterdir():
        if part.name != "libs.ref":
            (root / part.name).symlink_to(part)
    for part in (installed / "libs.ref").iterdir():
        if part.name != "sky130_fd_sc_hd":
            (root / "libs.ref" / part.name).symlink_to(part)
    for part in library.iterdir():
        if part.name != "lef":
            (root / "libs.ref" / "sky130_fd_sc_hd" / part.name).symlink_to(part)
    for part in (library / "lef").iterdir():
        if part.name != "sky130_fd_sc_hd.lef":
            (root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / part.name).symlink_to(part)
    text = (library / "lef" / "sky130_fd_sc_hd.lef").read_text()
    start = text.index(f"MACRO {INPUTISO}\n")
    end = text.index(f"END {INPUTISO}\n", start) + len(f"END {INPUTISO}\n")
    block = text[start:end]
    if drop:
        block = ""
    if size:
        sized = re.sub(r"(?m)^(\s*SIZE\s+)\S+ BY \S+", rf"\g<1>{size}", block)
        assert sized.count("SIZE") == 1 and sized != block
        block = sized
    (root / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef").write_text(
        text[:start] + block + text[end:])
    print(f"copied kit at {target} with {INPUTISO} {'dropped' if drop else size}")
    return target


def failing_ngspice(tmp_path):
    """A directory whose ngspice leaves a mark and fails, and the mark."""
    tools = tmp_path / "tools"
    tools.mkdir()
    mark = tmp_path / "ngspice-called"
    (tools / "ngspice").write_text(f'#!/bin/sh\necho "$@" >> {mark}\n'
                                   'echo "ngspice must not run here" >&2\nexit 3\n')
    (tools / "ngspice").chmod(0o755)
    return tools, mark


def cell_area(library, name):
    match = re.search(rf'cell \("{name}"\) {{\n\s*area : ([0-9.e+-]+);', library)
    assert match, f"no area of {name}"
    return float(match.group(1))


def test_changed_lef_size_reaches_the_library_without_ngspice(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    kit_copy = copied_kit(tmp_path / "pdk", size="2.760 BY 2.720")
    tools, mark = failing_ngspice(tmp_path)
    env = environment(project, PDK_ROOT=str(kit_copy),
                      PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    merged = run(project, ["make", "merge"], env)
    assert merged.returncode == 0, merged.stdout + merged.stderr
    for name in CONFIG_NAMES:
        library = Path(name) / f"egcapwatch__{name}.lib"
        written = cell_area((project / "build" / "lib" / library).read_text(), INPUTISO)
        committed = cell_area((project / "liberty" / library).read_text(), INPUTISO)
        print(f"  {library}: {INPUTISO} area {committed} committed, {written} written")
        assert committed == pytest.approx(6.256, abs=1e-9)
        assert written == pytest.approx(7.5072, abs=1e-9)
    assert not mark.exists(), mark.read_text()


def test_lef_without_the_cell_fails_the_merge_with_the_cell_named(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    kit_copy = copied_kit(tmp_path / "pdk", drop=True)
    tools, _ = failing_ngspice(tmp_path)
    env = environment(project, PDK_ROOT=str(kit_copy),
                      PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")
    merged = run(project, ["make", "merge"], env)
    print(f"  exit {merged.returncode}: {merged.stderr.strip()[-200:]}")
    assert merged.returncode != 0
    assert f"no SIZE for {INPUTISO}" in merged.stdout + merged.stderr


def test_writer_change_needs_no_ngspice(tmp_path):
    project = copy_project(tmp_path / "egcapwatch")
    edit(project / "egcapwatch" / "liberty.py",
         '("is_isolation_cell", "always_on", "is_level_shifter"',
         '("is_isolation_cell", "is_level_shifter"')

    # Put an ngspice first on PATH that leaves a mark and fails
    tools, mark = failing_ngspice(tmp_path)
    env = environment(project, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}")

    merged = run(project, ["make", "merge"], env)
    assert merged.returncode == 0, merged.stdout + merged.stderr
    for name in CONFIG_NAMES:
        library = Path(name) / f"egcapwatch__{name}.lib"
        written = (project / "build" / "lib" / library).read_text()
        committed = (project / "liberty" / library).read_text()
        print(f"  {library}: always_on {committed.count('always_on :')} times committed,"
              f" {written.count('always_on :')} written")
        assert "always_on :" in committed
        assert "always_on :" not in written

    rewritten = run(project, ["make", "liberty"], env)
    assert rewritten.returncode == 0, rewritten.stdout + rewritten.stderr
    libraries = sorted(path.relative_to(project / "liberty")
                       for path in (project / "liberty").rglob("*.lib"))
    assert libraries == sorted(Path(name) / f"egcapwatch__{name}.lib" for name in CONFIG_NAMES)
    for library in libraries:
        assert ((project / "liberty" / library).read_bytes()
                == (project / "build" / "lib" / library).read_bytes()), library
    print(f"  liberty/ equals build/lib/ in {len(libraries)} libraries")
    assert not mark.exists(), mark.read_text()

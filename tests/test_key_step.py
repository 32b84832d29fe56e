# Key step memos

import ast
import hashlib
import json
import shutil
import tomllib
from pathlib import Path

import pytest

from egcapwatch import (arcs, cache, characterise, config as config_module, constraints, grids,
                        kit, session)

ROOT = Path(__file__).resolve().parents[1]
PAIR = ("slow-hot", "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1")
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


def library_line(library, section="tt"):
    return f'* key step deck\n.lib "{library / "sky130.lib.spice"}" {section}\nv1 a 0 1\n'


# Model library

def test_expansion_follows_an_edited_model_copy(copied_models):
    library, _ = copied_models
    deck = library_line(library)
    card = library / "continuous" / "parameters_fet_tt.spice"
    before = cache.expand(deck)
    assert cache.expand(deck) == before
    print(f"expanded {len(before)} characters from {library}")

    # Append a line, which changes the file's size and time
    card.write_text(card.read_text() + "\n.param key_step_edit = 1\n")
    after = cache.expand(deck)
    assert "key_step_edit" in after and "key_step_edit" not in before

    # A deck head of another cell reads the edited section too
    head = session._expanded_head(deck + "* another cell\n")
    assert "key_step_edit" in head


def test_edit_inside_one_key_step_is_seen_by_the_next(copied_models):
    library, _ = copied_models
    deck = library_line(library)
    card = library / "continuous" / "parameters_fet_tt.spice"
    with cache.files_unchanged():
        before = session._expanded_head(deck)
        card.write_text(card.read_text() + "\n.param key_step_edit = 1\n")
        assert session._expanded_head(deck) is before
    print("the edit waits for the next key step")
    assert "key_step_edit" in session._expanded_head(deck)


def test_missing_include_fails_after_a_good_expansion(copied_models):
    library, _ = copied_models
    deck = library_line(library)
    cache.expand(deck)
    session._expanded_head(deck)
    (library / "continuous" / "parameters_fet_tt.spice").unlink()
    print("removed parameters_fet_tt.spice after a good expansion")
    with pytest.raises(cache.ExpandError, match="parameters_fet_tt.spice"):
        cache.expand(deck)
    with pytest.raises(cache.ExpandError, match="parameters_fet_tt.spice"):
        session._expanded_head(deck)

    # Inside a key step the error is raised every time, never kept as a value
    with cache.files_unchanged():
        for _ in range(2):
            with pytest.raises(cache.ExpandError, match="parameters_fet_tt.spice"):
                session._expanded_head(deck)


def test_missing_section_fails_after_a_good_expansion(copied_models):
    library, _ = copied_models
    cache.expand(library_line(library))
    top = library / "sky130.lib.spice"
    top.write_text(top.read_text().replace(".lib tt\n", ".lib tt_gone\n"))
    with pytest.raises(cache.ExpandError, match="section tt not found"):
        cache.expand(library_line(library))


def test_variable_in_an_include_line_is_read_again(copied_models, tmp_path, monkeypatch):
    library, _ = copied_models
    kit_copy = library.parents[1]
    other = tmp_path / "other" / kit_copy.name / library.relative_to(kit_copy)
    shutil.copytree(kit_copy, other.parents[1], symlinks=True)
    (other / "continuous" / "parameters_fet_tt.spice").write_text("* the other copy\n")
    deck = '.lib "$KEY_STEP_MODELS/sky130.lib.spice" tt\n'
    monkeypatch.setenv("KEY_STEP_MODELS", str(library))
    first = session._expanded_head(deck)
    monkeypatch.setenv("KEY_STEP_MODELS", str(other))
    second = session._expanded_head(deck)
    print(f"{len(first)} characters, then {len(second)} from the other copy")
    assert "* the other copy" in second and "* the other copy" not in first


# Grids and brackets

@pytest.fixture
def grids_copy(tmp_path):
    path = tmp_path / "grids.toml"
    shutil.copy(ROOT / arcs.GRIDS, path)
    return path


def first_record(data):
    config = next(iter(data))
    cell = next(iter(data[config]))
    arc = next(iter(data[config][cell]))
    return config, cell, arc


def test_grids_are_parsed_again_after_an_edit(grids_copy):
    data = grids.read(grids_copy)
    config, cell, arc = first_record(data)
    worst = data[config][cell][arc]["worst_probe"]

    # The caller's copy is its own
    data[config][cell][arc]["worst_probe"] = -1.0
    data.clear()
    assert grids.read(grids_copy)[config][cell][arc]["worst_probe"] == worst

    # Write a new worst probe of the first arc through the file's own writer
    changed = grids.read(grids_copy)
    changed[config][cell][arc]["worst_probe"] = worst + 1.0
    grids.update(grids_copy, {config: {cell: changed[config][cell]}})
    print(f"{config} {cell} {arc}: worst probe {worst} written as {worst + 1.0}")
    assert grids.read(grids_copy)[config][cell][arc]["worst_probe"] == worst + 1.0


def test_garbled_grids_fail_after_a_good_read(grids_copy):
    grids.read(grids_copy)
    with grids_copy.open("a") as handle:
        handle.write("\n[garbled\n")
    for _ in range(2):
        with pytest.raises(grids.GridError, match="grids.toml"):
            grids.read(grids_copy)


def test_grid_without_a_field_fails_after_a_good_read(grids_copy):
    config, cell, arc = first_record(grids.read(grids_copy))
    text = grids_copy.read_text()
    heading = f'[{json.dumps(config)}.{json.dumps(cell)}.{json.dumps(arc)}]\n'
    start = text.index(heading) + len(heading)
    line = text[start:text.index("\n", start) + 1]
    grids_copy.write_text(text[:start] + text[start + len(line):])
    print(f"removed {line.strip()!r} of {config} {cell} {arc}")
    with pytest.raises(grids.GridError, match="lacks"):
        grids.read(grids_copy)


def test_updated_brackets_are_read_back(tmp_path):
    path = tmp_path / "brackets.toml"
    shutil.copy(ROOT / constraints.BRACKETS, path)
    data = grids.read_brackets(path)
    config = next(iter(data))
    cell = next(iter(data[config]))
    record = grids.read_brackets(path)[config][cell]
    record["key"] = "0" * 64
    grids.update_brackets(path, {config: {cell: record}})
    assert grids.read_brackets(path)[config][cell]["key"] == "0" * 64
    assert data[config][cell]["key"] != "0" * 64
    print(f"{config} {cell}: key written again and read back")


# Netlist and modules

def test_netlist_copy_is_read_again_after_an_edit(tmp_path):
    netlist = tmp_path / "cells.spice"
    shutil.copy(kit.netlist_path(), netlist)
    ports, body = kit.read_subckt(CELL, netlist)
    body.append("* a caller's own line")
    assert kit.read_subckt(CELL, netlist) == (ports, body[:-1])

    # Widen the cell's first device
    text = netlist.read_text()
    start = text.index(f".subckt {CELL} ")
    old = body[0].split()[-1]
    new = old.replace("=", "=1", 1)
    netlist.write_text(text[:start] + text[start:].replace(old, new, 1))
    print(f"{CELL}: {old} widened to {new}")
    assert kit.read_subckt(CELL, netlist)[1][0].split()[-1] == new

    # Drop the cell's end
    text = netlist.read_text()
    end = text.index(".ends", text.index(f".subckt {CELL} "))
    netlist.write_text(text[:end] + "*" + text[end + 1:])
    with pytest.raises(kit.KitError, match="has no .ends"):
        kit.read_subckt(CELL, netlist)
    with pytest.raises(kit.KitError, match="not found"):
        kit.read_subckt("sky130_fd_sc_hd__nokit_1", netlist)


def test_module_memo_follows_an_edited_package(tmp_path):
    package = tmp_path / "egcapwatch"
    shutil.copytree(ROOT / "egcapwatch", package, ignore=shutil.ignore_patterns("__pycache__"))
    names, text = characterise.module_sources("characterise", package)
    assert list(names) == characterise.modules("characterise", package)

    # A changed line of one module changes the sources
    grids_source = package / "grids.py"
    grids_source.write_text(grids_source.read_text() + "\n# edited\n")
    assert characterise.module_sources("characterise", package)[1] != text

    # An import of a missing module fails again after a good walk
    grids_source.write_text(grids_source.read_text() + "from . import nokit\n")
    print("grids.py of the copy imports a missing module")
    for _ in range(2):
        with pytest.raises(config_module.ConfigError, match="nokit.py: no such module"):
            characterise.modules("characterise", package)


# Keys against the sources read without a memo

def plain_modules(package):
    found, waiting = set(), ["characterise"]
    while waiting:
        current = waiting.pop()
        if current in found:
            continue
        found.add(current)
        tree = ast.parse((package / f"{current}.py").read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    waiting.append(node.module.split(".")[0])
                else:
                    waiting += [alias.name for alias in node.names]
    return sorted(found)


def plain_key(config, cell):
    """The measurement key with every file read and expanded afresh."""
    name = cell["name"]
    root = str(kit.pdk_root())
    digest = hashlib.sha256()

    def add(text):
        digest.update(text.encode())
        digest.update(b"\n")

    add(cache.ngspice_version())
    for module in plain_modules(characterise.PACKAGE):
        add(module)
        add((characterise.PACKAGE / f"{module}.py").read_text())
    add(json.dumps(config_module.cell_entries()[name], sort_keys=True))
    committed = tomllib.loads(Path(arcs.GRIDS).read_text())
    add(json.dumps(committed.get(config.name, {}).get(name, {}), sort_keys=True))
    brackets = tomllib.loads(Path(constraints.BRACKETS).read_text())
    add(json.dumps(brackets.get(config.name, {}).get(name), sort_keys=True))

    heads = {}
    for template, frame, point in characterise.rendered(config, cell):
        head, marker, tail = session.render(template, frame, [point]).partition(".control")
        if head not in heads:
            cache._inlines.clear()
            expanded = cache.expand(head)
            heads[head] = hashlib.sha256(expanded.replace(root, "$PDK_ROOT").encode()).hexdigest()
        part = hashlib.sha256()
        for text in (session.startup(frame), heads[head],
                     marker + tail.replace(root, "$PDK_ROOT")):
            part.update(text.encode())
            part.update(b"\n")
        add(part.hexdigest())
    print(f"{config.name} {name}: {len(heads)} deck heads expanded afresh")
    return digest.hexdigest()


def test_key_with_memos_equals_the_key_read_afresh(monkeypatch):
    monkeypatch.chdir(ROOT)
    config = config_module.load(PAIR[0])
    cell = config.cells[PAIR[1]]
    with cache.files_unchanged():
        first = characterise.measurement_key(config, cell)
        second = characterise.measurement_key(config, cell)
    expected = plain_key(config, cell)
    print(f"{' '.join(PAIR)}: {first[:16]} with memos, {expected[:16]} afresh")
    assert first == second == expected

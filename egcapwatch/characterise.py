# Characterisation of one pair and its measurement key

import ast
import hashlib
import json
import os
import time
from pathlib import Path

from . import (arcs, cache, capacitance, config as config_module, constraints, grids, kit,
               records, session)

BUILD = Path("build")
PACKAGE = Path(__file__).resolve().parent


def prepare(config_name, cell_name):
    config = config_module.load(config_name)
    if cell_name not in config.cells:
        raise SystemExit(f"{cell_name} is not in the cell list (configs/cells.toml)")
    cell = config.cells[cell_name]
    kit.check_ports(cell, kit.read_subckt(cell_name)[0])
    return config, cell


def rebuild_command(config_name, cell_name):
    return f"python3 -m egcapwatch record {config_name} {cell_name}"


def characterise(config_name, cell_name, pins=None, root="."):
    """Measure one pair into its fresh record, with the measurement key of its decks."""
    config, cell = prepare(config_name, cell_name)
    run_dir = BUILD / "run" / config_name / cell_name
    started = time.time()
    if pins:
        # Measure only the named pins again and keep the rest of the record with its key,
        # which the key step finds stale where the decks have changed since
        record = records.load(config_name, cell_name, root)
        print(f"{config_name} {cell_name}: capacitance of {', '.join(pins)}", flush=True)
        record["capacitance"].update(capacitance.measure(config, cell, run_dir / "capacitance",
                                                         pins=pins))
    else:
        only = config_module.cell_entries()[cell_name].get("capacitance_only", False)
        print(f"{config_name} {cell_name}: capacitance", flush=True)
        measured = capacitance.measure(config, cell, run_dir / "capacitance")
        record = {"config": config_name, "cell": cell_name,
                  "temperature_outside": kit.temperature_outside(config.temp),
                  "capacitance_only": only, "capacitance": measured, "arcs": {}}
        if not only:
            refined = grids.lookup(grids.read(arcs.GRIDS), config_name, cell_name)
            print(f"{config_name} {cell_name}: delay and transition tables", flush=True)
            record["arcs"] = arcs.measure(config, cell, run_dir / "arcs", refined)
        if "latch" in cell:
            committed = committed_brackets(config_name, cell_name)
            print(f"{config_name} {cell_name}: constraint searches", flush=True)
            record["constraints"] = measure_constraints(config, cell, run_dir / "constraints",
                                                        committed)
        record["key"] = measurement_key(config, cell)
    path = records.fresh_path(config_name, cell_name, root)
    records.write(path, records.measured(record))
    print(f"{config_name} {cell_name}: wrote {path} in {time.time() - started:.1f} s",
          flush=True)
    return path


def committed_brackets(config_name, cell_name):
    committed = grids.read_brackets(constraints.BRACKETS).get(config_name, {}).get(cell_name)
    if committed is None:
        raise constraints.ConstraintError(f"{cell_name} at {config_name}: no committed constraint"
                                          f" brackets; run `make refine CONFIGS={config_name}`")
    return committed


def measure_constraints(config, cell, run_dir, committed):
    """The latch's constraints on the committed grids, less those that still miss.

    A timing type whose refined grid still misses between points is not searched;
    its record holds the measured misses under "left_out" instead of tables, and the
    merge leaves the whole cell out.
    """
    grids = committed.get("grids", {})
    found = constraints.constraints(config, cell, run_dir, committed=committed,
                                    only=constraints.searched(config, cell, grids),
                                    progress=lambda text: print(text, flush=True))
    for kind, record in found.items():
        if grids.get(kind, {}).get("misses"):
            found[kind] = {"pin": record["pin"], "related_pin": record["related_pin"],
                           "timing_type": kind, "left_out": grids[kind]["misses"]}
    return found


# Measurement key

def modules(name="characterise", package=PACKAGE):
    """Every module of the package that the named one imports, itself included."""
    names, _ = module_sources(name, package)
    return list(names)


_sources = cache.Memo()


def module_sources(name="characterise", package=PACKAGE):
    """The sorted names of modules(), and their sources as the key adds them.

    Both are kept while no module read has changed.
    """
    key = (name, os.path.abspath(package))
    stored = _sources.get(key)
    if stored is not None:
        return stored
    found, waiting, signatures = {}, [name], []
    while waiting:
        current = waiting.pop()
        if current in found:
            continue
        path = package / f"{current}.py"
        if not path.is_file():
            raise config_module.ConfigError(f"{path}: no such module of the package")
        signatures.append(cache.signature(os.path.abspath(path)))
        found[current] = path.read_text()
        for node in ast.walk(ast.parse(found[current], str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    waiting.append(node.module.split(".")[0])
                else:
                    waiting += [alias.name for alias in node.names]
    names = tuple(sorted(found))
    text = "".join(f"{module}\n{found[module]}\n" for module in names)
    return _sources.put(key, (names, text.encode()), signatures)


def rendered(config, cell):
    """(template, frame, point) of every deck that characterise() renders for the pair.

    Arc points come from the committed breakpoints and calibration, and constraint
    captures from the committed brackets, so nothing here runs ngspice.
    """
    frame, points, _ = capacitance.deck(config, cell)
    found = [("capacitance.sp", frame, point) for point in points]
    if config_module.cell_entries()[cell["name"]].get("capacitance_only", False):
        return found
    refined = grids.lookup(grids.read(arcs.GRIDS), config.name, cell["name"])
    for arc, _, _ in arcs.cell_arcs(config, cell):
        grid = arcs.committed_grid(arc, refined)
        characteriser = arcs.Characteriser(arc, BUILD / "run")
        found += [(arc.template, arc.frame, point) for point in
                  characteriser.grid_points(grid["index_1"], grid["index_2"],
                                            grid["calibration"])]
    if "latch" in cell:
        bench, captures = constraints.committed_captures(
            config, cell, committed_brackets(config.name, cell["name"]))
        found += [(constraints.TEMPLATE, bench.frame, capture.point) for capture in captures]
    return found


def measurement_key(config, cell):
    """SHA-256 of what a pair's record depends on, the kit's install folder left out.

    It holds every deck that the pair renders with its start-up text and its expanded
    models and netlist, the pair's committed breakpoints and brackets, the cell's
    settings, the ngspice version and the source of every module imported here.
    """
    name = cell["name"]
    root = str(kit.pdk_root())
    digest = hashlib.sha256()

    def add(text):
        digest.update(text.encode())
        digest.update(b"\n")

    with cache.files_unchanged():
        add(cache.ngspice_version())

        # Add each module's name and source, as add() would, from one read a key step
        digest.update(module_sources("characterise", PACKAGE)[1])
        add(json.dumps(config_module.cell_entries()[name], sort_keys=True))
        add(json.dumps(grids.lookup(grids.read(arcs.GRIDS), config.name, name), sort_keys=True))
        add(json.dumps(grids.read_brackets(constraints.BRACKETS).get(config.name, {}).get(name),
                       sort_keys=True))
        for template, frame, point in rendered(config, cell):
            add(session.deck_digest(template, frame, point, root))
    return digest.hexdigest()

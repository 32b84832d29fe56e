# Command line

import argparse
import csv
import json
import sys
import time
from pathlib import Path

from . import (arcs, capacitance, cells, checks, config as config_module, delta, devices, grids,
               histograms, kit, latch, liberty, report)

BUILD = Path("build")


def results_path(config_name, cell):
    return BUILD / "results" / config_name / f"{cell}.json"


def refine_path(config_name, cell):
    return BUILD / "refine" / config_name / f"{cell}.json"


def brackets_path(config_name, cell):
    path = BUILD / "refine" / config_name / f"{cell}.brackets.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def prepare(config_name, cell_name):
    config = config_module.load(config_name)
    if cell_name not in config.cells:
        raise SystemExit(f"{cell_name} is not in the sample (configs/cells.toml)")
    cell = config.cells[cell_name]
    kit.check_ports(cell, kit.read_subckt(cell_name)[0])
    return config, cell


def characterise(config_name, cell_name, pins=None):
    config, cell = prepare(config_name, cell_name)
    run_dir = BUILD / "run" / config_name / cell_name
    path = results_path(config_name, cell_name)
    started = time.time()
    if pins:
        # Measure only the named pins again and keep the rest of the stored results
        if not path.is_file():
            raise SystemExit(f"no results for {cell_name} at {config_name} to update")
        record = json.loads(path.read_text())
        print(f"{config_name} {cell_name}: capacitance of {', '.join(pins)}", flush=True)
        record["capacitance"].update(capacitance.measure(config, cell, run_dir / "capacitance",
                                                         pins=pins))
    else:
        only = config_module.sample()[cell_name].get("capacitance_only", False)
        print(f"{config_name} {cell_name}: capacitance", flush=True)
        measured = capacitance.measure(config, cell, run_dir / "capacitance")
        record = {"config": config_name, "cell": cell_name, "area": kit.lef_area(cell_name),
                  "temperature_outside": kit.temperature_outside(config.temp),
                  "capacitance_only": only, "capacitance": measured, "arcs": {}}
        if not only:
            refined = grids.lookup(grids.read(arcs.GRIDS), config_name, cell_name)
            print(f"{config_name} {cell_name}: delay and transition tables", flush=True)
            record["arcs"] = arcs.measure(config, cell, run_dir / "arcs", refined)
        if "latch" in cell:
            committed = grids.read_brackets(latch.BRACKETS).get(config_name, {}).get(cell_name)
            if committed is None:
                raise latch.LatchError(f"{cell_name} at {config_name}: no committed constraint"
                                       f" brackets; run `make refine CONFIGS={config_name}`")
            print(f"{config_name} {cell_name}: constraint searches", flush=True)
            record["constraints"] = measure_constraints(config, cell, run_dir / "constraints",
                                                        committed)
    record["seconds"] = round(time.time() - started, 1)

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    print(f"{config_name} {cell_name}: done in {record['seconds']} s", flush=True)


def measure_constraints(config, cell, run_dir, committed):
    """The latch's constraints on the committed grids, less those that still miss.

    A timing type whose refined grid still misses between points is not searched;
    its record holds the measured misses under "left_out" instead of tables, and the
    merge leaves the whole cell out.
    """
    grids = committed.get("grids", {})
    missed = {kind for kind, grid in grids.items() if grid.get("misses")}
    only = None
    if missed:
        _, searches, _, _ = latch.plan(config, cell, grids)
        only = {search.key for search in searches if search.kind not in missed}
    found = latch.constraints(config, cell, run_dir, committed=committed, only=only,
                              progress=lambda text: print(text, flush=True))
    for kind, record in found.items():
        if kind in missed:
            found[kind] = {"pin": record["pin"], "related_pin": record["related_pin"],
                           "timing_type": kind, "left_out": grids[kind]["misses"]}
    return found


def refine(config_name, cell_name):
    config, cell = prepare(config_name, cell_name)
    started = time.time()
    print(f"{config_name} {cell_name}: refining the breakpoints", flush=True)
    refined = arcs.refine(config, cell, BUILD / "run" / config_name / cell_name / "refine")
    for name, record in refined.items():
        print(f"{config_name} {cell_name} {name}: {len(record['index_1'])}x"
              f"{len(record['index_2'])} after {record['rounds']} split rounds,"
              f" {record['points']} points, worst probe {record['worst_probe']:.2f}"
              f" of the tolerance", flush=True)
    if "latch" in cell:
        print(f"{config_name} {cell_name}: refining the constraint breakpoints with full"
              f" searches", flush=True)
        rounds = (config.constraint_rounds if config.constraint_rounds is not None
                  else arcs.REFINE_ROUNDS)
        found, refined_grids = latch.refine(config, cell, BUILD / "run" / config_name
                                            / cell_name / "refine" / "constraints",
                                            progress=lambda text: print(text, flush=True),
                                            rounds=rounds)
        for kind, grid in refined_grids.items():
            shape = "x".join(str(len(axis)) for axis in (grid["index_1"], grid["index_2"])
                             if axis)
            print(f"{config_name} {cell_name} {kind}: {shape} after {grid['rounds']} split"
                  f" rounds, {grid['searches']} searches, worst probe"
                  f" {grid['worst_probe']:.2f} of the tolerance", flush=True)
        committed = latch.brackets(found, latch.deck_key(latch.Bench(config, cell)))
        committed["grids"] = refined_grids
        brackets_path(config_name, cell_name).write_text(json.dumps(committed, indent=1))
    path = refine_path(config_name, cell_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(refined, indent=1))
    print(f"{config_name} {cell_name}: refined in {time.time() - started:.1f} s", flush=True)


def collect(config_names):
    """Gather the refined breakpoints of the sample into the committed file."""
    found, brackets = {}, {}
    for config_name in config_names:
        for cell_name in config_module.library_cells():
            path = refine_path(config_name, cell_name)
            if not path.is_file():
                raise SystemExit(f"no refinement of {cell_name} at {config_name}:"
                                 f" run make refine")
            found.setdefault(config_name, {})[cell_name] = json.loads(path.read_text())
            searched = brackets_path(config_name, cell_name)
            if searched.is_file():
                brackets.setdefault(config_name, {})[cell_name] = json.loads(
                    searched.read_text())
    grids.update(arcs.GRIDS, found)
    grids.update_brackets(latch.BRACKETS, brackets)
    print(f"wrote {arcs.GRIDS} and {latch.BRACKETS}")


def load_results(config_name, names):
    results = {}
    for name in names:
        path = results_path(config_name, name)
        if not path.is_file():
            raise SystemExit(f"no results for {name} at {config_name}: run make first")
        results[name] = json.loads(path.read_text())
    return results


def left_out(results):
    """Cells with an arc or a constraint that misses between points, each with its worst miss.

    A latch without its setup or hold would let a timer report every path into its data
    pin as unconstrained, so a constraint miss leaves the cell out as a delay miss does.
    """
    found = {}
    for name, record in results.items():
        misses = [dict(miss, arc=arc, where=f"{miss['slew']:.5g} ns, {miss['load']:.5g} pF")
                  for arc, table in record["arcs"].items() for miss in table.get("misses", [])]
        for kind, constraint in record.get("constraints", {}).items():
            for miss in constraint.get("left_out", []):
                where = f"{miss['related']:.5g} ns related"
                if "constrained" in miss:
                    where += f", {miss['constrained']:.5g} ns constrained"
                misses.append(dict(miss, arc=kind, where=where))
        if misses:
            found[name] = max(misses, key=lambda miss: miss["error"])
    return found


def merge(config_name):
    config = config_module.load(config_name)
    results = load_results(config_name, config.cells)
    out = BUILD / "lib" / config_name / f"egcapwatch__{config_name}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)

    # Keep every cell with a missed arc or constraint out of the library, and say so
    missed = left_out(results)
    lines = []
    for name, worst in missed.items():
        lines.append(f"{name} {config_name} {worst['arc']} {worst['table']}"
                     f" {worst['error']:.2f} of the tolerance at {worst['where']}")
        print(f"{config_name}: left out {lines[-1]}")
    (out.parent / "left-out.txt").write_text("".join(line + "\n" for line in lines))

    kept = {name: record for name, record in results.items()
            if name not in missed and not record["capacitance_only"]}
    fragments = BUILD / "fragments" / config_name
    fragments.mkdir(parents=True, exist_ok=True)
    for name, record in kept.items():
        groups = {}
        if "constraints" in record:
            groups = {pin: liberty.constraint_groups(record["constraints"], pin, 3)
                      for pin in cells.inputs(config.cells[name])}
        (fragments / f"{name}.lib").write_text(
            liberty.fragment(config.cells[name], record["area"], record["capacitance"],
                             record["arcs"], groups))
    out.write_text(liberty.merge(config, kept, fragments))
    table = BUILD / "results" / f"{config_name}.csv"
    write_table(results, table)
    print(f"{config_name}: wrote {out} and {table}")


TABLE_COLUMNS = ("cell", "pin", "swing_v", "held_kind",
                 "switching_rise_ff", "switching_fall_ff", "held_rise_ff", "held_fall_ff",
                 "transition_rise_ff", "transition_fall_ff",
                 "capacitance_ff", "rise_capacitance_ff", "fall_capacitance_ff",
                 "miller_capacitance_ff", "miller_measured_ff", "miller_zero_by_definition")


def write_table(results, path):
    """The bench's results table, one row a pin, in the digits that the Liberty holds."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by egcapwatch merge ({Path(__file__).name}) from"
                     f" build/results; capacitances in fF\n")
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for name, record in results.items():
            for pin, values in record["capacitance"].items():
                written = liberty.written_capacitances(values)
                writer.writerow([
                    name, pin, f"{values['swing']:g}", values["held_kind"],
                    *(f"{values[copy][edge]:.6f}" for copy in ("switching", "held",
                                                               "switching_transition")
                      for edge in ("rise", "fall")),
                    *(str(written[key]) for key in ("capacitance", "rise_capacitance",
                                                    "fall_capacitance", "miller_capacitance")),
                    f"{capacitance.miller_measured(values):.6f}",
                    str(values["miller_zero_by_definition"]).lower()])


def invariants(config_names, output):
    """Every capacitance invariant, its report and the pending rows of the broken ones."""
    configs = [config_module.load(name) for name in config_names]
    results = {config.name: load_results(config.name, config.cells) for config in configs}
    found, _ = checks.evaluate(configs, results, BUILD / "run")
    checks.write(found, output)
    rows = checks.pending_rows(found)
    listing = BUILD / "invariants" / "pending.txt"
    listing.parent.mkdir(parents=True, exist_ok=True)
    listing.write_text("".join(row + "\n" for row in rows))
    broken = sum(not item["met"] for item in found)
    print(f"wrote {output} and {listing}: {len(found)} findings, {broken} broken")


def compare(args, parser):
    if args.baseline:
        if args.configs:
            parser.error("delta --baseline takes no other configuration")
        delta.against_baseline(args.baseline, args.output, load_results, BUILD)
    elif len(args.configs) == 2:
        delta.configuration_pair(*args.configs, args.output, load_results, BUILD)
    else:
        parser.error("delta needs two configurations, or --baseline CONFIG")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="egcapwatch")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("characterise", help="measure one cell at one configuration")
    run.add_argument("config")
    run.add_argument("cell")
    run.add_argument("--pins", nargs="+", help="measure only these pins' capacitance again")
    refining = commands.add_parser("refine", help="refine the breakpoints of one cell's arcs")
    refining.add_argument("config")
    refining.add_argument("cell")
    gather = commands.add_parser("grids", help=f"write the refined breakpoints to {arcs.GRIDS}")
    gather.add_argument("configs", nargs="+")
    join = commands.add_parser("merge", help="write one configuration's Liberty")
    join.add_argument("config")
    summary = commands.add_parser("report", help="write the capacitance report")
    summary.add_argument("configs", nargs="+")
    summary.add_argument("--output", default="reports/first-cells.md")
    summary.add_argument("--against", help="commit whose committed libraries the moves are"
                         " measured against")
    summary.add_argument("--signoff", help="signoff's report.json of the same build, whose"
                         " largest arcs items are listed")
    summary.add_argument("--notes", help="Markdown file appended to the report as it is")
    checking = commands.add_parser("invariants", help="check and report the capacitance"
                                   " invariants")
    checking.add_argument("configs", nargs="+")
    checking.add_argument("--output", default="reports/invariants.md")
    comparing = commands.add_parser("delta", help="compare two configurations, or a fresh"
                                    " results table with the committed baseline")
    comparing.add_argument("configs", nargs="*", metavar="CONFIG")
    comparing.add_argument("--baseline", metavar="CONFIG", help="compare"
                           " build/results/CONFIG.csv with results/CONFIG.csv")
    comparing.add_argument("--output", default="reports/delta")
    plotting = commands.add_parser("histograms", help="plot the capacitance and timing errors"
                                   " against the kit")
    plotting.add_argument("configs", nargs="+")
    plotting.add_argument("--output", default="reports/histograms")
    args = parser.parse_args(argv)
    try:
        if args.command == "characterise":
            characterise(args.config, args.cell, args.pins)
        elif args.command == "refine":
            refine(args.config, args.cell)
        elif args.command == "grids":
            collect(args.configs)
        elif args.command == "merge":
            merge(args.config)
        elif args.command == "invariants":
            invariants(args.configs, args.output)
        elif args.command == "report":
            report.write(args.configs, args.output, load_results, args.against, args.signoff,
                         args.notes)
        elif args.command == "delta":
            compare(args, parser)
        elif args.command == "histograms":
            for config_name in args.configs:
                histograms.write(config_name, args.output, load_results)
    except (kit.KitError, config_module.ConfigError, arcs.ArcError, grids.GridError,
            checks.CheckError, devices.DeviceError, latch.LatchError, delta.DeltaError,
            histograms.HistogramError) as error:
        print(f"egcapwatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

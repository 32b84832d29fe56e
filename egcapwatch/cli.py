# Command line

import argparse
import csv
import json
import sys
import time
from pathlib import Path

from . import (arcs, bisection, cache, capacitance, cells, characterise as characterisation,
               checks, comparison, config as config_module, constraints, delta, devices, grids,
               histograms, kit, liberty, records, report, session, solver, stages)

BUILD = Path("build")


def refine_path(config_name, cell):
    return BUILD / "refine" / config_name / f"{cell}.json"


def brackets_path(config_name, cell):
    path = BUILD / "refine" / config_name / f"{cell}.brackets.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    return path


def refine(config_name, cell_name):
    config, cell = characterisation.prepare(config_name, cell_name)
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
        found, refined_grids = constraints.refine(config, cell, BUILD / "run" / config_name
                                            / cell_name / "refine" / "constraints",
                                            progress=lambda text: print(text, flush=True),
                                            rounds=rounds)
        for kind, grid in refined_grids.items():
            shape = "x".join(str(len(axis)) for axis in (grid["index_1"], grid["index_2"])
                             if axis)
            print(f"{config_name} {cell_name} {kind}: {shape} after {grid['rounds']} split"
                  f" rounds, {grid['searches']} searches, worst probe"
                  f" {grid['worst_probe']:.2f} of the tolerance", flush=True)
        bench = constraints.Bench(config, cell)
        committed = constraints.brackets(found, constraints.deck_key(bench))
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
    grids.update_brackets(constraints.BRACKETS, brackets)
    print(f"wrote {arcs.GRIDS} and {constraints.BRACKETS}")


def load_results(config_name, names):
    """Every cell's record, fresh where this tree has characterised it, else committed."""
    return {name: records.load(config_name, name, BUILD.parent) for name in names}


def pairs(only_sample=False, configurations=False):
    """Every pair as CONFIG/CELL, the CI sample's alone, or the written configurations."""
    sample = config_module.sample()
    if configurations:
        print(" ".join(sample.configurations))
        return
    chosen = sample.pairs if only_sample else sample.every_pair(config_module.cell_entries())
    for config_name, cell in chosen:
        print(f"{config_name}/{cell}")


def current_keys(sample):
    """Each pair's measurement key from its decks and, where they cannot render, why not."""
    found = {}
    with cache.files_unchanged():
        for config_name in sample.configurations:
            config = config_module.load(config_name)
            for cell in config.cells:
                try:
                    found[(config_name, cell)] = (characterisation.measurement_key(
                        config, config.cells[cell]), None)
                except (arcs.ArcError, bisection.BisectionError, constraints.ConstraintError,
                        grids.GridError) as error:
                    where = (f"{sample.where(config_name, cell)}: "
                             if (config_name, cell) in sample.lines else "")
                    found[(config_name, cell)] = (None, f"{where}{error}")
    return found


def keys():
    """Check the committed record of every pair, and any fresh one, against its decks."""
    sample = config_module.sample()
    started = time.time()
    found = current_keys(sample)
    stale = []
    for (config_name, cell), (key, unrendered) in found.items():
        command = characterisation.rebuild_command(config_name, cell)
        committed = records.committed_path(config_name, cell, BUILD.parent)
        problems = []
        if unrendered:
            problems.append(unrendered)
        else:
            try:
                if records.read(committed, config_name, cell)["key"] != key:
                    problems.append(f"{committed} was measured under other decks, models,"
                                    f" breakpoints or code; run `{command}` and commit it")
            except records.RecordError as error:
                problems.append(f"{error}; run `{command}` and commit {committed}")
            fresh = records.fresh_path(config_name, cell, BUILD.parent)
            if fresh.is_file():
                try:
                    if records.read(fresh, config_name, cell)["key"] != key:
                        problems.append(f"{fresh} is stale; run `python3 -m egcapwatch"
                                        f" characterise {config_name} {cell}` or delete it")
                except records.RecordError as error:
                    problems.append(str(error))
        print(f"{config_name} {cell}: {'; '.join(problems) if problems else 'current'}",
              flush=True)
        stale += [f"{config_name} {cell}: {problem}" for problem in problems]
    print(f"checked the keys of {len(found)} pairs in {time.time() - started:.1f} s")
    if stale:
        raise records.RecordError(f"{len(stale)} stale or missing records:\n"
                                  + "\n".join(stale))


def commit_records(chosen=None):
    """Copy every fresh record whose key is current into the committed records.

    chosen limits the copy to some (configuration, cell) pairs.
    """
    sample = config_module.sample()
    copied = 0
    with cache.files_unchanged():
        for config_name in sample.configurations:
            config = config_module.load(config_name)
            for cell in config.cells:
                if chosen is not None and (config_name, cell) not in chosen:
                    continue
                fresh = records.fresh_path(config_name, cell, BUILD.parent)
                if not fresh.is_file():
                    continue
                record = records.read(fresh, config_name, cell)
                if record["key"] != characterisation.measurement_key(config,
                                                                     config.cells[cell]):
                    raise records.RecordError(f"{fresh} is stale; run `python3 -m egcapwatch"
                                              f" characterise {config_name} {cell}` first")
                target = records.committed_path(config_name, cell, BUILD.parent)
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_bytes(fresh.read_bytes())
                copied += 1
                print(f"{config_name} {cell}: {target}")
    print(f"committed {copied} records")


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

    fresh = [name for name in results
             if records.fresh_path(config_name, name, BUILD.parent).is_file()]
    print(f"{config_name}: {len(fresh)} fresh records, {len(results) - len(fresh)} committed")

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
            liberty.fragment(config.cells[name], kit.lef_area(name), record["capacitance"],
                             record["arcs"], groups))
    out.write_text(liberty.merge(config, kept, fragments))
    table = BUILD / "results" / f"{config_name}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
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
    run = commands.add_parser("characterise", help="measure one cell at one configuration"
                              " into its fresh record")
    run.add_argument("config")
    run.add_argument("cell")
    run.add_argument("--pins", nargs="+", help="measure only these pins' capacitance again")
    again = commands.add_parser("record", help="measure one pair and commit its record")
    again.add_argument("config")
    again.add_argument("cell")
    commands.add_parser("records", help="commit every fresh record whose key is current")
    commands.add_parser("keys", help="check every committed record's key against its decks")
    listing = commands.add_parser("pairs", help="list every pair of configuration and cell")
    listing.add_argument("--sample", action="store_true", help="only the CI sample's pairs")
    listing.add_argument("--configurations", action="store_true", help="only the names of the"
                         " configurations that are written")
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
    solving = commands.add_parser("solver", help="compare the switch-resistor solver with"
                                  " ngspice, stage by stage")
    solving.add_argument("configs", nargs="+")
    solving.add_argument("--output", default="reports/solver.md")
    args = parser.parse_args(argv)
    try:
        if args.command == "characterise":
            characterisation.characterise(args.config, args.cell, args.pins)
        elif args.command == "record":
            characterisation.characterise(args.config, args.cell)
            commit_records([(args.config, args.cell)])
        elif args.command == "records":
            commit_records()
        elif args.command == "keys":
            keys()
        elif args.command == "pairs":
            pairs(args.sample, args.configurations)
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
        elif args.command == "solver":
            comparison.write(args.configs, args.output, load_results, report.commit())
    except (kit.KitError, config_module.ConfigError, arcs.ArcError, grids.GridError,
            bisection.BisectionError, checks.CheckError, devices.DeviceError,
            constraints.ConstraintError, delta.DeltaError, histograms.HistogramError,
            records.RecordError, session.RunError, solver.SolverError,
            stages.StageError) as error:
        print(f"egcapwatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

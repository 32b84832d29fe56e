# Configuration and baseline deltas

import csv
import hashlib
import math
import os
from pathlib import Path

from liberty.parser import parse_liberty

from . import arcs, cache, checks, config as config_module, kit, liberty, report

GENERATOR = "egcapwatch/delta.py"
PERCENT = arcs.TOLERANCE_PCT
CAPACITANCE_FLOOR = 0.05
TIME_FLOOR = arcs.TOLERANCE_PS
PIN_QUANTITIES = ("switching_rise", "switching_fall", "held", "capacitance", "rise_capacitance",
                  "fall_capacitance", "miller_capacitance")
PIN_COLUMNS = ("switching_rise_ff", "switching_fall_ff", "held_rise_ff", "held_fall_ff",
               "capacitance_ff", "rise_capacitance_ff", "fall_capacitance_ff",
               "miller_capacitance_ff")
TEXT_COLUMNS = ("swing_v", "held_kind", "miller_zero_by_definition")
KEY_COLUMNS = ("cell", "pin")
CSV_COLUMNS = ("kind", "cell", "pin", "related_pin", "timing_type", "quantity", "index_1",
               "index_2", "unit", "first", "second", "difference", "percent", "tolerance",
               "compared", "moved", "invariant_differs")


class DeltaError(Exception):
    pass


# One value against another

def compare(first, second, floor, pct=PERCENT):
    """Difference and moved flag of one value, with the tolerance taken around the first."""
    tolerance = max(pct / 100 * abs(first), floor)
    difference = second - first
    return {"first": first, "second": second, "difference": difference,
            "percent": 100 * difference / abs(first) if first else None,
            "tolerance": tolerance, "moved": abs(difference) > tolerance, "compared": True}


def compare_text(first, second):
    return {"first": first, "second": second, "difference": None, "percent": None,
            "tolerance": None, "moved": first != second, "compared": True}


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DeltaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DeltaError(f"{where}: {text!r} is not a finite number")
    return value


# Results tables

def read_table(path):
    """Rows of a results table keyed by cell and pin, with the comment lines above it."""
    path = Path(path)
    if not path.is_file():
        raise DeltaError(f"{path} not found")
    lines = path.read_text().splitlines()
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0))
    if not lines:
        raise DeltaError(f"{path} holds no header")
    reader = csv.reader(lines)
    columns = next(reader)
    missing = [column for column in KEY_COLUMNS if column not in columns]
    if missing:
        raise DeltaError(f"{path}: no column {', '.join(missing)}")
    rows = {}
    for line, fields in enumerate(reader, start=len(comments) + 2):
        if len(fields) != len(columns):
            raise DeltaError(f"{path} line {line}: {len(fields)} fields under a header of"
                             f" {len(columns)}")
        row = dict(zip(columns, fields))
        key = (row["cell"], row["pin"])
        if key in rows:
            raise DeltaError(f"{path} line {line}: {key[0]} {key[1]} appears twice")
        rows[key] = row
    if not rows:
        raise DeltaError(f"{path} holds no rows")
    return {"path": path, "comments": comments, "columns": columns, "rows": rows}


def table_values(table):
    """The compared figures of every pin of a results table, in fF."""
    missing = [column for column in PIN_COLUMNS if column not in table["columns"]]
    if missing:
        raise DeltaError(f"{table['path']}: no column {', '.join(missing)}")
    values = {}
    for (cell, pin), row in table["rows"].items():
        def read(column):
            return number(row[column], f"{table['path']} {cell} {pin} {column}")

        values[(cell, pin)] = {
            "switching_rise": read("switching_rise_ff"),
            "switching_fall": read("switching_fall_ff"),
            "held": (read("held_rise_ff") + read("held_fall_ff")) / 2,
            "capacitance": read("capacitance_ff"),
            "rise_capacitance": read("rise_capacitance_ff"),
            "fall_capacitance": read("fall_capacitance_ff"),
            "miller_capacitance": read("miller_capacitance_ff"),
        }
    return values


def record_values(results):
    """The same figures from capacitance records, {cell: {pin: record}}, as written."""
    values = {}
    for cell, pins in results.items():
        for pin, record in pins.items():
            written = liberty.written_capacitances(record)
            values[(cell, pin)] = {
                "switching_rise": float(record["switching"]["rise"]),
                "switching_fall": float(record["switching"]["fall"]),
                "held": (record["held"]["rise"] + record["held"]["fall"]) / 2,
                **{key: float(written[key]) for key in liberty.CAPACITANCE_ATTRIBUTES},
            }
    return values


def table_records(table):
    """Capacitance records rebuilt from a results table, as the invariants read them."""
    results = {}
    for (cell, pin), row in table["rows"].items():
        where = f"{table['path']} {cell} {pin}"
        flag = row.get("miller_zero_by_definition")
        if flag not in ("true", "false"):
            raise DeltaError(f"{where} miller_zero_by_definition: {flag!r} is not true or false")
        record = {"held_kind": row.get("held_kind"), "miller_zero_by_definition": flag == "true",
                  "miller_measured": number(row.get("miller_measured_ff"),
                                            f"{where} miller_measured_ff")}
        for copy in ("switching", "held"):
            record[copy] = {edge: number(row.get(f"{copy}_{edge}_ff"), f"{where} {copy}_{edge}_ff")
                            for edge in ("rise", "fall")}
        record["switching_bounded"] = {
            edge: number(row.get(f"{edge}_capacitance_ff"), f"{where} {edge}_capacitance_ff")
            for edge in ("rise", "fall")}
        results.setdefault(cell, {"capacitance": {}})["capacitance"][pin] = record
    return results


# Pins

def same_pins(first, second, names):
    for this, other, name, other_name in ((first, second, *names), (second, first,
                                                                    *reversed(names))):
        missing = [key for key in this if key not in other]
        if missing:
            listed = ", ".join(f"{cell} {pin}" for cell, pin in missing)
            raise DeltaError(f"{listed}: in {name} but not in {other_name}")


def compare_pins(first, second, quantities=PIN_QUANTITIES, broken=None,
                 names=("the first", "the second")):
    """Every quantity of every pin; both sides must hold the same pins. broken holds each
    side's {(cell, pin): broken invariants}."""
    same_pins(first, second, names)
    broken = broken or ({}, {})
    items = []
    for key in first:
        cell, pin = key
        flagged = "; ".join(differing(broken, key, names))
        for quantity in quantities:
            for side, found in zip(names, (first, second)):
                if quantity not in found[key]:
                    raise DeltaError(f"{cell} {pin}: no {quantity} in {side}")
            items.append({"kind": "pin", "cell": cell, "pin": pin, "quantity": quantity,
                          "unit": "fF", "invariant_differs": flagged,
                          **compare(values_of(first, key, quantity),
                                    values_of(second, key, quantity), CAPACITANCE_FLOOR)})
    return items


def values_of(values, key, quantity):
    return number(values[key][quantity], f"{key[0]} {key[1]} {quantity}")


def compare_rows(first, second, broken=None, names=("the first", "the second")):
    """Every column of two results tables, value by value."""
    if first["columns"] != second["columns"]:
        raise DeltaError(f"{first['path']} and {second['path']} have different columns:"
                         f" {','.join(first['columns'])} against {','.join(second['columns'])}")
    same_pins(first["rows"], second["rows"], names)
    broken = broken or ({}, {})
    items = []
    for key, row in first["rows"].items():
        cell, pin = key
        other = second["rows"][key]
        flagged = "; ".join(differing(broken, key, names))
        for column in first["columns"]:
            if column in KEY_COLUMNS:
                continue
            if column.endswith("_ff"):
                values = [number(side[column], f"{table['path']} {cell} {pin} {column}")
                          for side, table in ((row, first), (other, second))]
                found = compare(*values, CAPACITANCE_FLOOR)
                unit = "fF"
            elif column in TEXT_COLUMNS:
                found = compare_text(row[column].strip(), other[column].strip())
                unit = ""
            else:
                raise DeltaError(f"{first['path']}: no rule to compare column {column}")
            items.append({"kind": "pin", "cell": cell, "pin": pin, "quantity": column,
                          "unit": unit, "invariant_differs": flagged, **found})
    return items


# Arc tables

def library_tables(text):
    """Every delay, transition and constraint table of a written library, in ns."""
    tables = {}
    for cell in parse_liberty(text).get_groups("cell"):
        name = kit.plain(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = kit.plain(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = kit.plain(timing["related_pin"])
                timing_type = (kit.plain(timing["timing_type"]) if "timing_type" in timing
                               else "combinational")
                for table in kit.TABLES:
                    for group in timing.get_groups(table):
                        key = (name, pin_name, related, timing_type, table)
                        if key in tables:
                            raise DeltaError(f"{' '.join(key)} appears twice")
                        tables[key] = kit.table(group)
    return tables


def breakpoints(table, key):
    """{(index_1, index_2): value}; a table of one axis has None for index_2."""
    rows = table["values"]
    if not table["index_2"]:
        if len(rows) != 1 or len(rows[0]) != len(table["index_1"]):
            raise DeltaError(f"{' '.join(key)}: values do not match index_1")
        return {(first, None): value for first, value in zip(table["index_1"], rows[0])}
    if len(rows) != len(table["index_1"]) or any(len(row) != len(table["index_2"])
                                                  for row in rows):
        raise DeltaError(f"{' '.join(key)}: values do not match index_1 and index_2")
    return {(first, second): rows[i][j] for i, first in enumerate(table["index_1"])
            for j, second in enumerate(table["index_2"])}


def is_delay(key):
    return key[3] in arcs.DELAY_TYPES


def compare_tables(first, second, broken=None, names=("the first", "the second")):
    """Every breakpoint that both grids hold, in ps; delay tables must be on both sides."""
    for this, other, name, other_name in ((first, second, *names), (second, first,
                                                                    *reversed(names))):
        missing = [key for key in this if is_delay(key) and key not in other]
        if missing:
            listed = "; ".join(" ".join(key) for key in missing)
            raise DeltaError(f"{listed}: in {name} but not in {other_name}")
    broken = broken or ({}, {})
    items, one_side = [], []
    for key in list(first) + [key for key in second if key not in first]:
        if key not in first or key not in second:
            one_side.append((key, name_of(key in first, names)))
            continue
        cell, pin, related, timing_type, table = key
        flagged = "; ".join(text for name in dict.fromkeys((pin, related))
                            for text in differing(broken, (cell, name), names, shown_pin=name))
        old, new = breakpoints(first[key], key), breakpoints(second[key], key)
        common = [point for point in old if point in new]
        base = {"kind": "table", "cell": cell, "pin": pin, "related_pin": related,
                "timing_type": timing_type, "quantity": table, "unit": "ps",
                "invariant_differs": flagged}
        if not common:
            items.append({**base, "index_1": None, "index_2": None, "first": None, "second": None,
                          "difference": None, "percent": None, "tolerance": None,
                          "moved": False, "compared": False})
        for point in common:
            items.append({**base, "index_1": point[0], "index_2": point[1],
                          **compare(1e3 * old[point], 1e3 * new[point], TIME_FLOOR)})
    return items, one_side


def name_of(in_first, names):
    return names[0] if in_first else names[1]


# Invariants

def members(cell, pin):
    if cell == checks.FAMILY_NAME:
        return {(f"{cell}_{size}", pin) for size in checks.FAMILY_SIZES}
    return {(cell, pin)}


def broken_checks(findings, config_name):
    """{(cell, pin): broken invariants} at one configuration; a family finding covers every
    member."""
    found = {}
    for item in findings:
        if item["config"] == config_name and not item["met"]:
            for key in members(item["cell"], item["pin"]):
                found.setdefault(key, set()).add(item["check"])
    return found


def pending_checks(path, config_name):
    """{(cell, pin): broken invariants} of the invariants' pending list at one configuration."""
    path = Path(path)
    if not path.is_file():
        raise DeltaError(f"{path} not found: run `make invariants`, which writes it")
    found = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key = line.split()[0]
        parts = key.split(":")
        if len(parts) != 5 or parts[:2] != ["spec", "invariant"] or "/" not in parts[4]:
            raise DeltaError(f"{path} line {line_number}: unreadable key {key!r}")
        if parts[2] not in checks.LIMITS:
            raise DeltaError(f"{path} line {line_number}: no invariant is called {parts[2]!r}")
        pin, _, config_name_found = parts[4].partition("/")
        if config_name_found == config_name:
            for member in members(parts[3], pin):
                found.setdefault(member, set()).add(parts[2])
    return found


def joined(*sources):
    """One {(cell, pin): broken invariants} from several."""
    found = {}
    for source in sources:
        for key, broken in source.items():
            found.setdefault(key, set()).update(broken)
    return {key: frozenset(broken) for key, broken in found.items()}


def differing(broken, key, names, shown_pin=None):
    """Each invariant of one pin broken at one side only, named with the side."""
    first, second = (side.get(key, frozenset()) for side in broken)
    where = f" on {shown_pin}" if shown_pin else ""
    return ([f"{check}{where} broken at {names[0]} only" for check in sorted(first - second)]
            + [f"{check}{where} broken at {names[1]} only" for check in sorted(second - first)])


def broken_at_both(broken, keys):
    """{invariant: count of the pins where both sides break it}."""
    found = {}
    for key in keys:
        for check in broken[0].get(key, frozenset()) & broken[1].get(key, frozenset()):
            found[check] = found.get(check, 0) + 1
    return dict(sorted(found.items()))


def invariant_text(broken, keys, names, found):
    """The sentence above the tables on flagged pins and invariants broken at both sides."""
    keys = set(keys)
    both = broken_at_both(broken, keys)
    text = (f"{found['pin_count']} pins, {found['pins_differing']} of them flagged for an"
            f" invariant that only one of {names[0]} and {names[1]} breaks.")
    if not both:
        return f"{text} No invariant is broken at both."
    listed = ", ".join(f"{check} at {count} of {len(keys)} pins" for check, count in both.items())
    return f"{text} Broken at both and so not flagged: {listed}."


# Output

def spelled(path):
    text = str(path)
    root = os.environ.get("PDK_ROOT")
    return text.replace(root, "$PDK_ROOT", 1) if root and text.startswith(root) else text


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def run_name():
    version = cache.ngspice_version().strip("* ").split(" :")[0]
    return f"commit {report.commit()} with {version}"


def counts(items):
    pins = [item for item in items if item["kind"] == "pin"]
    tables = {}
    for item in items:
        if item["kind"] == "table":
            tables.setdefault(table_key(item), []).append(item)
    compared = {key: found for key, found in tables.items() if found[0]["compared"]}
    points = [item for found in compared.values() for item in found]
    return {"pins": len(pins), "pins_moved": sum(item["moved"] for item in pins),
            "pins_differing": len({(item["cell"], item["pin"]) for item in pins
                                   if item["invariant_differs"]}),
            "pin_count": len({(item["cell"], item["pin"]) for item in pins}),
            "tables": len(compared),
            "tables_moved": sum(any(item["moved"] for item in found)
                                for found in compared.values()),
            "uncompared": len(tables) - len(compared),
            "points": len(points), "points_moved": sum(item["moved"] for item in points)}


def table_key(item):
    return (item["cell"], item["pin"], item["related_pin"], item["timing_type"],
            item["quantity"])


def headline(found):
    text = f"{found['pins_moved']} of {found['pins']} pin values moved"
    if found["tables"] or found["uncompared"]:
        text += (f", {found['tables_moved']} of {found['tables']} tables moved"
                 f" ({found['points_moved']} of {found['points']} common breakpoints)")
    return text


def short(cell):
    return cell.replace(kit.CELL_PREFIX, "")


def figure(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def change(item):
    if item["unit"] == "":
        return "differs" if item["moved"] else "equal"
    if item["percent"] is None:
        return "n/a"
    return f"{item['percent']:+.2f}%"


def flags(item):
    found = []
    if not item["compared"]:
        found.append("not compared")
    if item["moved"]:
        found.append("moved")
    if item["invariant_differs"]:
        found.append(item["invariant_differs"])
    return ", ".join(found)


def pin_lines(items, names, digits=5):
    lines = [f"| cell | pin | value | {names[0]} | {names[1]} | difference | change | flags |",
             "|---|---|---|---|---|---|---|---|"]
    for item in items:
        if item["kind"] != "pin":
            continue
        if item["unit"]:
            first, second = figure(item["first"], digits), figure(item["second"], digits)
            difference = f"{item['difference']:+.{digits}f}"
        else:
            first, second, difference = item["first"], item["second"], ""
        lines.append(f"| {short(item['cell'])} | {item['pin']} | {item['quantity']} | {first}"
                     f" | {second} | {difference} | {change(item)} | {flags(item)} |")
    return lines


def table_lines(items, names):
    lines = ["| cell | arc | timing type | table | common breakpoints | moved | index_1"
             f" | index_2 | {names[0]} (ps) | {names[1]} (ps) | difference (ps) | change"
             " | flags |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    tables = {}
    for item in items:
        if item["kind"] == "table":
            tables.setdefault(table_key(item), []).append(item)
    for (cell, pin, related, timing_type, table), found in tables.items():
        head = f"| {short(cell)} | {related} to {pin} | {timing_type} | {table}"
        if not found[0]["compared"]:
            lines.append(f"{head} | 0 | 0 | | | | | | | {flags(found[0])} |")
            continue
        worst = max(found, key=lambda item: abs(item["difference"]) / item["tolerance"])
        moved = sum(item["moved"] for item in found)
        shown = dict(worst, moved=moved > 0)
        second = "" if worst["index_2"] is None else f"{worst['index_2']:g}"
        lines.append(f"{head} | {len(found)} | {moved} | {worst['index_1']:g} | {second}"
                     f" | {worst['first']:.2f} | {worst['second']:.2f}"
                     f" | {worst['difference']:+.2f} | {change(worst)} | {flags(shown)} |")
    return lines


def write_csv(path, items, run):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by egcapwatch delta ({GENERATOR}) at {run};"
                     " capacitances in fF, times in ps; index_1 and index_2 are the input slew"
                     " (ns) and load (pF) of a delay table, and the related and constrained"
                     " pin's transitions (ns) of a constraint; invariant_differs names every"
                     " invariant that one side breaks and the other meets\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_COLUMNS)
        for item in items:
            writer.writerow([
                item["kind"], item["cell"], item["pin"], item.get("related_pin", ""),
                item.get("timing_type", ""), item["quantity"],
                "" if item.get("index_1") is None else f"{item['index_1']:g}",
                "" if item.get("index_2") is None else f"{item['index_2']:g}",
                item["unit"], text_of(item["first"]), text_of(item["second"]),
                text_of(item["difference"]), text_of(item["percent"]),
                text_of(item["tolerance"]), str(item["compared"]).lower(),
                str(item["moved"]).lower(), item["invariant_differs"]])


def text_of(value):
    if value is None:
        return ""
    if isinstance(value, str):
        return value
    return f"{value:.10g}"


def write(output, stem, lines, items, run):
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    markdown, table = output / f"{stem}.md", output / f"{stem}.csv"
    markdown.write_text("\n".join(lines) + "\n")
    write_csv(table, items, run)
    print(f"wrote {markdown} and {table}: {headline(counts(items))}")
    return markdown, table


# Two configurations

def configuration_rows(configs, build):
    rows = [("Liberty", [config.liberty for config in configs]),
            ("process, voltage, temperature",
             [f"{config.process}, {config.vdd:g} V, {config.temp:g} C" for config in configs]),
            ("model library", [f"{spelled(config.models)}, section {config.section}"
                               for config in configs]),
            ("netlist", [f"{spelled(netlist_of(config))} (SHA-256"
                         f" {digest(netlist_of(config))})" for config in configs]),
            ("results table", [str(build / "results" / f"{config.name}.csv")
                               for config in configs]),
            ("library", [f"{library_path(build, config.name)} (SHA-256"
                         f" {digest(library_path(build, config.name))})" for config in configs])]
    lines = [f"| | {configs[0].name} | {configs[1].name} |", "|---|---|---|"]
    lines += [f"| {label} | {values[0]} | {values[1]} |" for label, values in rows]
    return lines


def netlist_of(config):
    # Every configuration reads the kit's plain netlist, since none names one of its own
    return kit.netlist_path()


def library_path(build, config_name):
    return Path(build) / "lib" / config_name / f"egcapwatch__{config_name}.lib"


def invariant_sets(configs, results, build, store=None):
    """{(cell, pin): broken invariants} of each configuration from checks.run and from the
    pending list, and a note where the two sources differ."""
    findings, _ = checks.evaluate(configs, results, Path(build) / "run", store)
    notes, sets = [], []
    listing = Path(build) / "invariants" / "pending.txt"
    for config in configs:
        found = joined(broken_checks(findings, config.name))
        listed = joined(pending_checks(listing, config.name))
        disagreed = [key for key in found.keys() | listed.keys()
                     if found.get(key) != listed.get(key)]
        if disagreed:
            notes.append(f"At {config.name}, {listing} and checks.run disagree on"
                         f" {len(disagreed)} pins, and the invariants broken in either are"
                         " taken as broken.")
        sets.append(joined(found, listed))
    return tuple(sets), notes


def configuration_pair(first_name, second_name, output, results_loader, build=Path("build"),
                       store=None):
    """Pins and arc tables of two configurations of the current build."""
    build = Path(build)
    configs = [config_module.load(name) for name in (first_name, second_name)]
    names = (first_name, second_name)
    values, libraries = [], []
    for config in configs:
        values.append(table_values(read_table(build / "results" / f"{config.name}.csv")))
        path = library_path(build, config.name)
        if not path.is_file():
            raise DeltaError(f"{path} not found: run `make libs`, which writes it")
        libraries.append(library_tables(path.read_text()))
    results = {config.name: results_loader(config.name, config.cells) for config in configs}
    broken, notes = invariant_sets(configs, results, build, store)

    items = compare_pins(values[0], values[1], broken=broken, names=names)
    table_items, one_side = compare_tables(libraries[0], libraries[1], broken=broken,
                                           names=names)
    items += table_items
    run = run_name()
    found = counts(items)
    netlists = {digest(netlist_of(config)) for config in configs}
    lines = [
        f"Generated by `egcapwatch delta` ({GENERATOR}) from the build at {run}:"
        f" {headline(found)}.",
        "",
        f"# Delta from {first_name} to {second_name}",
        "",
        f"Every figure of {second_name} is compared with the same figure of {first_name}."
        f" A figure has moved when it differs by more than 5% of its {first_name} value or"
        f" by more than {CAPACITANCE_FLOOR} fF (capacitance) or {TIME_FLOOR:g} ps (time),"
        " whichever is larger. A pin is flagged where an invariant of `make invariants` is"
        " broken at one configuration and met at the other, and the flag names the invariant"
        " and the configuration where it is broken. An arc table is flagged the same way"
        " through its pin or related pin. An invariant broken at both configurations flags"
        " nothing and is counted below instead. The invariants come from checks.run over"
        f" the records of the build and from {build / 'invariants' / 'pending.txt'}.",
        "",
        *configuration_rows(configs, build),
        "",
    ]
    if len(netlists) == 1:
        lines += ["Both configurations read the kit's plain netlist, so no move comes from a"
                  " netlist change.", ""]
    else:
        lines += ["The two netlists differ, so any move can come from a netlist change.", ""]
    lines += [*notes, ""] if notes else []
    lines += [invariant_text(broken, values[0], names, found), "", "## Pins", "",
              "Capacitances in fF. Held is the mean of the rising and falling held figures.", "",
              *pin_lines(items, names), "", "## Arc tables", "",
              "Each row is one table, compared on the breakpoints that both grids hold, and"
              " shows its largest change as a share of the tolerance. index_1 and index_2 are"
              " the input slew (ns) and load (pF) of a delay table, and the related and"
              " constrained pin's transitions (ns) of a constraint. The CSV beside this"
              " report holds every compared breakpoint.", "",
              *table_lines(items, names), ""]
    if found["uncompared"] or one_side:
        lines += ["## Not compared", ""]
        if found["uncompared"]:
            lines += [f"{found['uncompared']} tables share no breakpoint and are marked"
                      " `not compared` above.", ""]
        for (cell, pin, related, timing_type, table), side in one_side:
            lines.append(f"- {short(cell)} {related} to {pin} {timing_type} {table}: only in"
                         f" {side}")
        lines.append("")
    return write(output, f"{first_name}__{second_name}", lines, items, run)


# A fresh run against the committed baseline

def against_baseline(config_name, output, results_loader, build=Path("build"),
                     baseline=Path("results"), store=None):
    """Every value of the fresh results table against the committed one."""
    build = Path(build)
    config = config_module.load(config_name)
    committed = read_table(Path(baseline) / f"{config_name}.csv")
    fresh = read_table(build / "results" / f"{config_name}.csv")
    names = ("baseline", "fresh")

    # Check the baseline's records with the equation-4 sums of the fresh run's cards
    results = {config.name: results_loader(config.name, config.cells)}
    findings, sums = checks.evaluate([config], results, build / "run", store)
    fresh_broken = joined(broken_checks(findings, config.name),
                          pending_checks(build / "invariants" / "pending.txt", config.name))
    baseline_findings = checks.run({config.name: table_records(committed)}, sums)
    broken = (joined(broken_checks(baseline_findings, config.name)), fresh_broken)

    items = compare_rows(committed, fresh, broken=broken, names=names)
    run = run_name()
    found = counts(items)
    made = committed["comments"][0].lstrip("# ") if committed["comments"] else "no comment"
    lines = [
        f"Generated by `egcapwatch delta --baseline` ({GENERATOR}) from the build at {run}:"
        f" {headline(found)}.",
        "",
        f"# Delta of {config_name} against its baseline",
        "",
        f"Every value of the fresh results table is compared with the committed baseline."
        f" A capacitance has moved when it differs by more than 5% of its baseline value or by"
        f" more than {CAPACITANCE_FLOOR} fF, whichever is larger, and any other value when it"
        " differs at all. A pin is flagged where an invariant is broken in one table and met"
        " in the other, and the flag names the invariant and the table where it is broken."
        " An invariant broken in both tables flags nothing and is counted below instead."
        " The baseline is checked by checks.run from its own values, and the fresh run by"
        f" checks.run and {build / 'invariants' / 'pending.txt'}.",
        "",
        "| | baseline | fresh |",
        "|---|---|---|",
        f"| results table | {committed['path']} | {fresh['path']} |",
        f"| made by | {made} | the build at {run} |",
        f"| netlist | not recorded in the table | {spelled(kit.netlist_path())} (SHA-256"
        f" {digest(kit.netlist_path())}) |",
        "",
        invariant_text(broken, committed["rows"], names, found),
        "",
        "## Pins",
        "",
        *pin_lines(items, names, digits=6),
        "",
    ]
    return write(output, f"{config_name}__baseline", lines, items, run)


def measured_against_baseline(config_name, measured, baseline=Path("results")):
    """Records fresh from capacitance.measure, {cell: {pin: record}}, against the pins of
    the same cells in the committed baseline."""
    committed = table_values(read_table(Path(baseline) / f"{config_name}.csv"))
    first = {key: values for key, values in committed.items() if key[0] in measured}
    return compare_pins(first, record_values(measured), names=("baseline", "measured"))

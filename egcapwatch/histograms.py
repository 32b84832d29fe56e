# Error histograms against the kit

import bisect
import csv
import hashlib
import json
import math
import statistics
import textwrap
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import cache, config as config_module, kit, report

GENERATOR = "egcapwatch/histograms.py"
BIN_WIDTH = 5.0
LIMIT = 100.0
SIGNOFF = Path("build/signoff/egcapwatch")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
GROUPS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
MAKE_SIGNOFF = "`make signoff`"
POOLED = "pooled"


class HistogramError(Exception):
    pass


# Statistics

def bins(errors, width=BIN_WIDTH, limit=LIMIT):
    """Edges on multiples of the width and the count in each bin, lower edge included.
    Errors beyond the limit share one outer bin on each side, whose far edge is infinite."""
    if not errors:
        raise HistogramError("no errors to bin")
    low = min(max(math.floor(min(errors) / width) * width, -limit), limit - width)
    high = max(min(math.floor(max(errors) / width) * width + width, limit), low + width)
    edges = [low + step * width for step in range(round((high - low) / width) + 1)]
    if min(errors) < low:
        edges.insert(0, -math.inf)
    if max(errors) >= high:
        edges.append(math.inf)
    counts = [0] * (len(edges) - 1)
    for error in errors:
        counts[min(bisect.bisect_right(edges, error) - 1, len(counts) - 1)] += 1
    return edges, counts


def worst(items):
    """The item furthest from zero, the positive one where two are equally far."""
    return max(items, key=lambda item: (abs(item["error"]), item["error"]))


def summary(items):
    if not items:
        raise HistogramError("no errors to summarise")
    errors = [item["error"] for item in items]
    edges, counts = bins(errors)
    return {**medians(errors), "worst": worst(items), "edges": edges, "counts": counts}


def attribute_medians(items, attributes=report.KIT_ATTRIBUTES):
    """Count, median and median of size of each attribute alone, then of all of them pooled."""
    found = {}
    for attribute in attributes:
        errors = [item["error"] for item in items if item["attribute"] == attribute]
        if not errors:
            raise HistogramError(f"no {attribute} errors to summarise")
        found[attribute] = medians(errors)
    others = sorted({item["attribute"] for item in items} - set(attributes))
    if others:
        raise HistogramError(f"errors of {', '.join(others)}, which is not one of"
                             f" {', '.join(attributes)}")
    found[POOLED] = medians([item["error"] for item in items])
    return found


def medians(errors):
    return {"count": len(errors), "median": statistics.median(errors),
            "median_magnitude": statistics.median(abs(error) for error in errors)}


# Errors

def time_error(own, reference):
    """Percent error of a time, over the size of the kit's value, so a positive error is
    always the bench's value above the kit's."""
    return 100 * (own - reference) / abs(reference)


def capacitance_items(config, results, library_text):
    """Error of every written capacitance attribute that the shipped Liberty also holds."""
    capacitances, _ = report.library_figures(library_text)
    written = {cell for cell, _, _ in capacitances}
    kept = {name: record for name, record in results.items()
            if name.replace(kit.CELL_PREFIX, "") in written}
    if not kept:
        raise HistogramError(f"{config.name}: the library holds none of the measured cells")
    return [{"name": f"{row['cell']} {row['pin']} {key}", "attribute": key,
             "error": row[f"error_{key}"],
             "own": row[key if key == "capacitance" else key.split("_")[0]],
             "kit": row[f"kit_{key}"]}
            for row in report.pin_rows(config, kept) for key in report.KIT_ATTRIBUTES]


def reference_path(config_name, signoff=SIGNOFF):
    return Path(signoff) / "models" / f"reference.{config_name}.csv"


def timing_items(path):
    """Delay and slew errors against the kit from signoff's reference table, and the rows
    left out because the kit's value is zero."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path} not found: {MAKE_SIGNOFF} writes it")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise HistogramError(f"{path} is empty: run {MAKE_SIGNOFF} to write it again")
    reader = csv.DictReader(lines)
    missing = [column for column in REFERENCE_COLUMNS if column not in reader.fieldnames]
    if missing:
        raise HistogramError(f"{path}: no column {', '.join(missing)}; run {MAKE_SIGNOFF}")
    groups = {name: [] for name in GROUPS}
    zero = 0
    for line, row in enumerate(reader, start=2):
        group = next((name for name, tables in GROUPS.items() if row["table"] in tables), None)
        if group is None:
            continue
        own, reference = (value(row[column], f"{path} line {line} {column}")
                          for column in ("own_ps", "kit_ps"))
        if reference == 0:
            zero += 1
            continue
        groups[group].append({"name": f"{row['cell'].replace(kit.CELL_PREFIX, '')}"
                                      f" {row['arc']} {row['table']} [{row['index']}]",
                              "error": time_error(own, reference), "own": own,
                              "kit": reference})
    for name, items in groups.items():
        if not items:
            raise HistogramError(f"{path} holds no {name} rows: run {MAKE_SIGNOFF} to write it"
                                 " again")
    return groups, zero


def value(text, where):
    try:
        found = float(text)
    except (TypeError, ValueError):
        raise HistogramError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(found):
        raise HistogramError(f"{where}: {text!r} is not a finite number")
    return found


# Output

def edge_text(edge):
    return f"{edge:+.1f}" if math.isfinite(edge) else ("-inf" if edge < 0 else "+inf")


def table_text(name, found, unit):
    worst_item = found["worst"]
    lines = [f"## {name}", "",
             f"count            {found['count']}",
             f"median           {found['median']:+.2f} %",
             f"median of size   {found['median_magnitude']:.2f} %",
             f"worst            {worst_item['error']:+.2f} % at {worst_item['name']}"
             f" ({worst_item['own']:.4g} {unit} against the kit's {worst_item['kit']:.4g}"
             f" {unit})", "",
             f"{'from (%)':>10} {'to (%)':>10} {'count':>7}"]
    for low, high, count in zip(found["edges"], found["edges"][1:], found["counts"]):
        lines.append(f"{edge_text(low):>10} {edge_text(high):>10} {count:>7}")
    return lines + [""]


def attribute_text(found):
    lines = ["## capacitance by attribute", "",
             f"{'attribute':<18} {'count':>6} {'median (%)':>11} {'median of size (%)':>19}"]
    for attribute, figures in found.items():
        lines.append(f"{attribute:<18} {figures['count']:>6} {figures['median']:>+11.2f}"
                     f" {figures['median_magnitude']:>19.2f}")
    return lines + [""]


def plotted_edges(edges):
    """Finite edges for drawing, an outer bin drawn one width wide."""
    inner = [edge for edge in edges if math.isfinite(edge)]
    width = inner[1] - inner[0] if len(inner) > 1 else BIN_WIDTH
    return ([inner[0] - width] if not math.isfinite(edges[0]) else []) + inner + (
        [inner[-1] + width] if not math.isfinite(edges[-1]) else [])


def draw(path, title, run, panels):
    heading = textwrap.wrap(title, 90) + textwrap.wrap(run, 90)
    figure = Figure(figsize=(8, 3.4 * len(panels) + 0.3 * len(heading)))
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(panels), 1, squeeze=False)[:, 0]
    for axis, (label, found) in zip(axes, panels.items()):
        edges = plotted_edges(found["edges"])
        axis.stairs(found["counts"], edges, fill=True, color="#4c72b0")
        axis.axvline(found["median"], color="#c44e52", linestyle="--",
                     label=f"median {found['median']:+.1f}%")
        axis.axvline(0, color="black", linewidth=0.8)
        axis.set_xlabel(f"{label} error against the kit (%)")
        axis.set_ylabel("count")
        outer = ""
        if not math.isfinite(found["edges"][0]) or not math.isfinite(found["edges"][-1]):
            outer = f", outer bins beyond \u00b1{LIMIT:g}%"
        axis.set_title(f"{label}: {found['count']} values, worst"
                       f" {found['worst']['error']:+.1f}%{outer}", fontsize=10)
        axis.legend(loc="upper left", fontsize=9)
    figure.suptitle("\n".join(heading), fontsize=10)
    figure.tight_layout()
    figure.savefig(path, format="png", dpi=100,
                   metadata={"Software": f"egcapwatch histograms ({GENERATOR})",
                             "Description": f"{title}, {run}"})


def signoff_run(config_name, signoff=SIGNOFF, build=Path("build")):
    """Which library signoff's last run read, and whether it is the current build's."""
    library = Path(build) / "lib" / config_name / f"egcapwatch__{config_name}.lib"
    record = Path(signoff) / "report.json"
    if not record.is_file():
        return f"signoff's last run ({record} not found)"
    inputs = json.loads(record.read_text()).get("inputs", {})
    read = inputs.get(str(library))
    if read is None:
        return f"signoff's last run, which did not read {library}"
    current = (hashlib.sha256(library.read_bytes()).hexdigest() if library.is_file()
               else None)
    state = "the current build" if read == current else "not the current build"
    return f"signoff's last run on {library} (SHA-256 {read[:12]}, {state})"


def build_capacitances(config, results_loader, build=Path("build")):
    """Capacitance errors of one configuration of the build against the kit."""
    library = Path(build) / "lib" / config.name / f"egcapwatch__{config.name}.lib"
    if not library.is_file():
        raise HistogramError(f"{library} not found: run `make libs`, which writes it")
    return capacitance_items(config, results_loader(config.name, config.cells),
                             library.read_text())


def bench_run_name():
    version = cache.ngspice_version().strip("* ").split(" :")[0]
    return f"make libs at commit {report.commit()} with {version}"


def write_capacitance(config, capacitances, output, bench_run):
    """The capacitance histogram of one configuration, a PNG and a text table."""
    found = summary(capacitances)
    by_attribute = attribute_medians(capacitances)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    stem = output / f"{config.name}.capacitance"
    draw(Path(f"{stem}.png"), f"{config.name}: written capacitance against"
         f" {config.liberty}", bench_run, {"capacitance": found})
    lines = [f"# Generated by egcapwatch histograms ({GENERATOR}) from {bench_run}.",
             f"# Error of capacitance, rise_capacitance and fall_capacitance of every pin in"
             f" build/lib/{config.name} against {config.liberty}, as report.pin_rows"
             " computes it, in percent. miller_capacitance has no kit counterpart.",
             f"# Bins are {BIN_WIDTH:g}% wide and hold their lower edge.",
             "# The specification's kit median is the pooled median of size, and each"
             " attribute's own median is listed below the histogram.", "",
             *table_text("capacitance", found, "fF"), *attribute_text(by_attribute)]
    Path(f"{stem}.txt").write_text("\n".join(lines))
    return stem


def write(config_name, output, results_loader, signoff=SIGNOFF, build=Path("build")):
    """Capacitance and timing histograms of one configuration, each a PNG and a text table."""
    config = config_module.load(config_name)
    capacitances = build_capacitances(config, results_loader, build)
    reference = reference_path(config_name, signoff)
    groups, zero = timing_items(reference)

    bench_run = bench_run_name()
    timing_run = signoff_run(config_name, signoff, build)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)

    # Capacitance against the shipped Liberty
    written = [write_capacitance(config, capacitances, output, bench_run)]

    # Delay and slew against the kit's tables
    panels = {name: summary(items) for name, items in groups.items()}
    stem = output / f"{config_name}.timing"
    draw(Path(f"{stem}.png"), f"{config_name}: delay and slew against"
         f" {config.liberty}", f"{reference.name} from {timing_run}", panels)
    lines = [f"# Generated by egcapwatch histograms ({GENERATOR}) from {reference}, written"
             f" by {timing_run}.",
             "# Error of the bench's own table value against the kit's at every kit"
             " breakpoint, in percent of the size of the kit's value. Constraint tables"
             " are left out.",
             f"# Bins are {BIN_WIDTH:g}% wide and hold their lower edge; errors beyond"
             f" \u00b1{LIMIT:g}% share the outer bins.",
             f"# Rows left out because the kit's value is 0 ps: {zero}.", ""]
    for name, found in panels.items():
        lines += table_text(name, found, "ps")
    Path(f"{stem}.txt").write_text("\n".join(lines))
    written.append(stem)

    for stem in written:
        print(f"wrote {stem}.png and {stem}.txt")
    return written

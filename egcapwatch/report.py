# Capacitance report

import json
import subprocess
from pathlib import Path

from liberty.parser import parse_liberty

from . import arcs, cache, capacitance, config as config_module, kit, liberty

KIT_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


def commit():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=30)
    except FileNotFoundError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def error_pct(value, reference):
    return 100 * (value - reference) / reference


def pin_rows(config, results):
    """One row a pin, with the bench's figures and the shipped Liberty's."""
    rows = []
    for name, record in results.items():
        cell = config.cells[name]
        for pin, values in record["capacitance"].items():
            written = capacitance.liberty_values(values)
            shipped = {key: cell["pins"][pin][key] * 1e3 for key in KIT_ATTRIBUTES}
            rows.append({
                "cell": name.replace(kit.CELL_PREFIX, ""), "pin": pin,
                "switching": (values["switching"]["rise"] + values["switching"]["fall"]) / 2,
                "capacitance": written["capacitance"],
                "held": (values["held"]["rise"] + values["held"]["fall"]) / 2,
                "held_kind": values["held_kind"],
                "miller": written["miller_capacitance"],
                "transition_rise": values["switching_transition"]["rise"],
                "transition_fall": values["switching_transition"]["fall"],
                "rise": written["rise_capacitance"], "fall": written["fall_capacitance"],
                **{f"kit_{key}": shipped[key] for key in KIT_ATTRIBUTES},
                **{f"error_{key}": error_pct(written[key], shipped[key])
                   for key in KIT_ATTRIBUTES},
            })
    return rows


# Moves against another commit's library

def library_figures(text):
    """Capacitances in fF and tables in ns of a written library, keyed by cell and pin."""
    library = parse_liberty(text)
    capacitances, tables = {}, {}
    for cell in library.get_groups("cell"):
        name = kit.plain(cell.args[0]).replace(kit.CELL_PREFIX, "")
        for pin in cell.get_groups("pin"):
            pin_name = kit.plain(pin.args[0])
            for key in liberty.CAPACITANCE_ATTRIBUTES:
                if key in pin:
                    capacitances[(name, pin_name, key)] = kit.number(pin[key]) * 1e3
            for timing in pin.get_groups("timing"):
                related = kit.plain(timing["related_pin"])
                for table in arcs.TABLES:
                    for group in timing.get_groups(table):
                        tables[(name, f"{related} to {pin_name}", table)] = kit.table(group)
    return capacitances, tables


def table_move(old, new):
    """Largest change over the breakpoints that both tables hold, as a share of the
    agreement tolerance, so a delay that crosses zero is not picked for its percent."""
    worst = None
    for i, slew in enumerate(old["index_1"]):
        for j, load in enumerate(old["index_2"]):
            if slew not in new["index_1"] or load not in new["index_2"]:
                continue
            before = old["values"][i][j]
            after = new["values"][new["index_1"].index(slew)][new["index_2"].index(load)]
            pct = 100 * (after - before) / abs(before) if before else float("inf")
            move = {"slew": slew, "load": load, "before": before, "after": after,
                    "ps": 1e3 * (after - before), "pct": pct, "share": arcs.miss(after, before)}
            if worst is None or move["share"] > worst["share"]:
                worst = move
    return worst


def moves(old_text, new_text):
    """Capacitance and table moves from one library to another."""
    old_caps, old_tables = library_figures(old_text)
    new_caps, new_tables = library_figures(new_text)
    caps = [(key, old_caps[key], new_caps[key]) for key in old_caps if key in new_caps]
    tables = [(key, table_move(old_tables[key], new_tables[key]))
              for key in old_tables if key in new_tables]
    return caps, tables


def committed_library(revision, config_name):
    path = f"liberty/{config_name}/egcapwatch__{config_name}.lib"
    result = subprocess.run(["git", "show", f"{revision}:{path}"], capture_output=True,
                            text=True, timeout=60)
    if result.returncode != 0:
        raise SystemExit(f"cannot read {path} at {revision}: {result.stderr.strip()}")
    return result.stdout


def render_moves(config_name, revision, old_text, new_text):
    caps, tables = moves(old_text, new_text)
    lines = [f"### Moves against commit {revision}", "",
             "| cell | pin | attribute | before (fF) | now (fF) | change |",
             "|---|---|---|---|---|---|"]
    for (cell, pin, key), before, after in caps:
        # A Miller part that is zero by definition has no percent change
        change = f"{100 * (after - before) / before:+.2f}%" if before else "n/a"
        lines.append(f"| {cell} | {pin} | {key} | {before:.5f} | {after:.5f} | {change} |")
    lines += ["", "Each table's largest change over the breakpoints that both grids hold, as a"
              " share of the agreement tolerance (5% or 2 ps):", "",
              "| cell | arc | table | slew (ns) | load (pF) | before (ps) | now (ps)"
              " | change | share |", "|---|---|---|---|---|---|---|---|---|"]
    for (cell, arc, table), move in tables:
        if move is None:
            lines.append(f"| {cell} | {arc} | {table} | no common breakpoint | | | | | |")
            continue
        lines.append(f"| {cell} | {arc} | {table} | {move['slew']:g} | {move['load']:g}"
                     f" | {1e3 * move['before']:.2f} | {1e3 * move['after']:.2f}"
                     f" | {move['pct']:+.2f}% ({move['ps']:+.2f} ps) | {move['share']:.2f} |")
    return lines + [""]


# Signoff's arcs items

def arcs_items(report, config_name, count=3):
    """Signoff's timing items of one configuration, largest share of the tolerance first."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise SystemExit("the signoff report has no arcs check") from None
    found = []
    for item in items:
        if f"/{config_name}/" not in item["name"] or "table_ps" not in item:
            continue
        table = item["table_ps"]
        ngspice = max(item["ngspice_ps"], key=lambda value: abs(value - table))
        found.append({"name": item["name"], "table": table, "ngspice": ngspice,
                      "share": arcs.miss(table / 1e3, ngspice / 1e3)})
    if not found:
        raise SystemExit(f"the signoff report has no timing item at {config_name}")
    return sorted(found, key=lambda item: -item["share"])[:count]


def render_items(config_name, report):
    lines = ["### Signoff's largest arcs items", "",
             "| item | table (ps) | ngspice (ps) | share of 5% or 2 ps |", "|---|---|---|---|"]
    for item in arcs_items(report, config_name):
        lines.append(f"| {item['name']} | {item['table']:.2f} | {item['ngspice']:.2f}"
                     f" | {item['share']:.2f} |")
    return lines + [""]


def render(configs, results_by_config, run, against=None, signoff=None):
    lines = [
        "# Input pin capacitance",
        "",
        f"Generated by `egcapwatch report` (egcapwatch/report.py) from {run}.",
        "Capacitances are in fF. Switching and held are the mean of the rising and falling",
        "whole-edge charges over the swing of the pin's related power pin, and the Miller",
        "part is their difference. Every pin is driven by the driver edge of",
        f"configs/waveform.toml at {capacitance.TRANSITION_SLEW * 1e9:g} ns slew, and transition"
        " is the charge over that",
        "edge alone. Rise and fall are the written figures, the charge of each switching",
        "edge up to the output's delay threshold over the input's change until then, and the",
        "capacitance is their mean. Errors are against the same attribute of the shipped",
        "Liberty.",
        "",
    ]
    for config in configs:
        rows = pin_rows(config, results_by_config[config.name])
        lines += [f"## {config.name} ({config.liberty}, {config.vdd:g} V, {config.temp:g} C)", ""]
        if kit.temperature_outside(config.temp):
            lines += ["This configuration lies outside the -40 C to 125 C range.", ""]
        lines += ["| cell | pin | switching | held | Miller | transition rise | transition fall"
                  " | rise | kit rise | error | fall | kit fall | error | capacitance"
                  " | kit | error |",
                  "|" + "---|" * 16]
        for row in rows:
            held = f"{row['held']:.4f}" + (" (clamped)" if row["held_kind"] == "clamped" else "")
            lines.append(
                f"| {row['cell']} | {row['pin']} | {row['switching']:.4f} | {held}"
                f" | {row['miller']:.4f} | {row['transition_rise']:.4f}"
                f" | {row['transition_fall']:.4f}"
                f" | {row['rise']:.4f} | {row['kit_rise_capacitance']:.4f}"
                f" | {row['error_rise_capacitance']:+.1f}%"
                f" | {row['fall']:.4f} | {row['kit_fall_capacitance']:.4f}"
                f" | {row['error_fall_capacitance']:+.1f}%"
                f" | {row['capacitance']:.4f} | {row['kit_capacitance']:.4f}"
                f" | {row['error_capacitance']:+.1f}% |")
        lines.append("")
        if signoff:
            lines += render_items(config.name, signoff)
        if against:
            library = Path(f"build/lib/{config.name}/egcapwatch__{config.name}.lib")
            lines += render_moves(config.name, against, committed_library(against, config.name),
                                  library.read_text())
    return "\n".join(lines)


def write(config_names, output, results_loader, against=None, signoff=None, notes=None):
    configs = [config_module.load(name) for name in config_names]
    results = {config.name: results_loader(config.name, config.cells) for config in configs}
    version = cache.ngspice_version().strip("* ").split(" :")[0]
    run = f"the results of `make libs` at commit {commit()} with {version}"
    if signoff:
        signoff = json.loads(Path(signoff).read_text())
        run += " and the signoff report of the same build"
    text = render(configs, results, run, against, signoff)
    if notes:
        text += f"\n<!-- Included from {notes}. -->\n" + Path(notes).read_text()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    print(f"wrote {output}")

# Solver against ngspice, stage by stage

import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import arcs, cells, config as config_module, report, session, solver

FIRST = 0.1e-9
GAP = 3e-9
SETTLE = 5e-9
STEP = 0.5e-12
TEMPLATE = "stages.sp"


# Edges of every kit arc

def edges(cell):
    """(arc, input edge, sequence of input levels, related pin, output) for both edges of
    every arc that the kit lists; the last step of each sequence is the measured edge."""
    found = []
    for pin, related, _, kind in arcs.kit_arcs(cell):
        if kind == "combinational":
            switching, _ = cells.side_states(cell, related)
            for edge, (old, new) in (("rise", (0, 1)), ("fall", (1, 0))):
                found.append((f"{related}->{pin}", edge, [dict(switching, **{related: old}),
                                                          dict(switching, **{related: new})],
                              related, pin))
        else:
            enable, data = cells.latch_pins(cell)
            for edge, (old, new) in (("D rise", (0, 1)), ("D fall", (1, 0))):
                found.append((f"{related}->{pin}", f"rise, {edge}",
                              [{enable: 1, data: old}, {enable: 0, data: old},
                               {enable: 0, data: new}, {enable: 1, data: new}], related, pin))
    return found


def node_name(cell, node):
    return node.lower() if node in cell.netlist.ports else f"xcell.{node.lower()}"


def swing(cell, node):
    if node in cell.liberty["pins"]:
        return cells.pin_swing(cell.liberty, node, cell.config)
    return cell.stage_of(node).supply


def check_level(where, level, rail, volts):
    """A stage output within the settling share of its swing of the rail it moved to."""
    if abs(level - rail) > arcs.SETTLE_FRACTION * volts:
        raise solver.SolverError(f"{where} at {level:.4g} V has not settled to {rail:.4g} V")


def waveform(cell, sequence, ramp):
    """PWL corners of every input for one sequence, and the time of its last edge."""
    times = [FIRST + index * GAP for index in range(len(sequence) - 1)]
    corners = {}
    for pin in cells.inputs(cell.liberty):
        volts = cells.pin_swing(cell.liberty, pin, cell.config)
        levels = [step[pin] * volts for step in sequence]
        points = [0, levels[0]]
        for at, before, after in zip(times, levels, levels[1:]):
            if after != before:
                points += [at, before, at + ramp, after]
        corners[pin] = points
    return corners, times[-1]


# ngspice deck of one cell

class Bench:
    def __init__(self, config, cell):
        self.config, self.cell = config, cell
        self.header = arcs.library_header(config)
        ports = [port.lower() for port in cell.netlist.ports]
        inputs = [pin.lower() for pin in cells.inputs(cell.liberty)]
        outputs = [pin.lower() for pin in cells.outputs(cell.liberty)]
        self.frame = {
            "cell": cell.name, "config": config.name, "models": config.models,
            "section": config.section, "temp": f"{config.temp:g}",
            "options": config.option_line(), "startup": config.startup_text,
            "subckts": [cells.subckt_text(cell.name)],
            "supplies": [(node, f"{volts:.6g}") for node, volts in
                         cells.supplies(cell.liberty, config)],
            "inputs": inputs, "outputs": outputs, "ports": " ".join(ports)}

    def conditions(self, related, pin):
        """The kit's fastest slew (s) and middle load (F) of an arc."""
        slews, loads = arcs.kit_grid(self.cell.liberty, pin, related)
        return slews[0] * 1e-9, loads[len(loads) // 2] * 1e-12

    def point(self, ident, sequence, events, related, pin):
        slew, load = self.conditions(related, pin)
        ramp = slew * self.header["ramp_per_slew"]
        corners, edge_at = waveform(self.cell, sequence, ramp)
        stop = edge_at + ramp + SETTLE
        measures = []
        for number, event in enumerate(events):
            output = node_name(self.cell, event.output)
            trigger = node_name(self.cell, event.trigger)
            half_in = swing(self.cell, event.trigger) / 2
            volts = swing(self.cell, event.output)
            low, high = 0.1 * volts, 0.9 * volts
            start, end = (low, high) if event.edge == "rise" else (high, low)
            # A falling trigger runs from its 90% crossing to its 10% crossing
            first, last = 0.2 * half_in, 1.8 * half_in
            if event.trigger_edge == "fall":
                first, last = last, first
            measures += [
                (f"input{number}", f"trig v({trigger}) val={first:.6g} td={edge_at:.6g}"
                 f" {event.trigger_edge}=1 targ v({trigger}) val={last:.6g}"
                 f" td={edge_at:.6g} {event.trigger_edge}=1"),
                (f"delay{number}", f"trig v({trigger}) val={half_in:.6g} td={edge_at:.6g}"
                 f" {event.trigger_edge}=1 targ v({output}) val={volts / 2:.6g}"
                 f" td={edge_at:.6g} {event.edge}=1"),
                (f"transition{number}", f"trig v({output}) val={start:.6g} td={edge_at:.6g}"
                 f" {event.edge}=1 targ v({output}) val={end:.6g} td={edge_at:.6g}"
                 f" {event.edge}=1"),
                (f"level{number}", f"find v({output}) at={stop - 0.001 * SETTLE:.6g}")]
        alters = [(f"@v{pin_name.lower()}[pwl]", arcs.pwl(points))
                  for pin_name, points in corners.items()]
        alters += [(f"cload_{node}", f"{load:.6g}") for node in self.frame["outputs"]]
        return session.Point(id=ident, step=f"{STEP:.4g}", stop=f"{stop:.9g}",
                             measures=measures, alters=alters), load


def compare(config, cell, run_dir, store=None):
    """Rows of every stage event of every arc edge: solver and ngspice figures.

    Every edge of the cell runs in one deck and one ngspice session.
    """
    bench = Bench(config, cell)
    planned = []
    for number, (arc, edge, sequence, related, pin) in enumerate(edges(cell.liberty)):
        events = cell.sequence_events(sequence)
        point, load = bench.point(f"edge{number}", sequence, events, related, pin)
        planned.append((arc, edge, events, point, load, pin))
    values = session.run(TEMPLATE, bench.frame, [item[3] for item in planned], run_dir,
                         store=store, workers=1)

    rows = []
    for arc, edge, events, point, load, pin in planned:
        measured = values[point.id]
        for number, event in enumerate(events):
            volts = swing(cell, event.output)
            rail = volts if event.edge == "rise" else 0.0
            check_level(f"{config.name} {cell.name} {arc} {edge}: {event.output}",
                        measured[f"level{number}"], rail, volts)
            external = load / solver.FEMTO if event.output == pin else 0.0
            predicted = cell.predict(event, external)
            rows.append({"config": config.name, "cell": cell.name, "arc": arc, "edge": edge,
                         "stage": event.output, "output_edge": event.edge,
                         "trigger": event.trigger, "path": event.path,
                         "ngspice_input": measured[f"input{number}"],
                         "ngspice_t50": measured[f"delay{number}"],
                         "ngspice_t1090": measured[f"transition{number}"], **predicted})
    return rows


# Capacitance prediction

def capacitance_rows(config, cell, record):
    """Solver Cin with the channel scaled by (VDD - VT)/VDD beside the measured value."""
    rows = []
    for pin in cells.inputs(cell.liberty):
        volts = cells.pin_swing(cell.liberty, pin, config)
        measured = record["capacitance"][pin]["switching"]
        value = (measured["rise"] + measured["fall"]) / 2
        plain = cell.cin(pin)["total"]
        scaled = cell.cin(pin, scaled_supply=volts)["total"]
        rows.append({"config": config.name, "cell": cell.name, "pin": pin, "cin": plain,
                     "predicted": scaled, "measured": value,
                     "error": report.error_pct(scaled, value)})
    return rows


# Report

def render(stage_rows, capacitance, commit, configs):
    lines = [
        "# Switch-resistor solver against ngspice",
        "",
        f"Written by `python3 -m egcapwatch solver {' '.join(configs)}` from the build of"
        f" {commit}. Do not edit it by hand.",
        "",
        "Each stage is the solver's step response (Uyemura, sections 2.1 and 2.2) on R from"
        " the resolved card values, with each device's VT the vth that ngspice evaluates for"
        " its size at VBS = 0, |VGS| = VDD and |VDS| = VDD/2, and a load of the gates that the stage drives, its own"
        " equation-11 Cout and, on the cell's output, the kit's middle load. ngspice runs the"
        " same edge from the operating point with the kit's fastest slew and measures the"
        " stage in place, from its trigger's 50% crossing to its own, and times the"
        " trigger's own edge from its 10% to its 90% crossing, or 90% to 10% where it falls."
        " These errors are"
        " reported and never gated.",
        "",
        "## Summary",
        "",
        "| configuration | stage edges | modelled | median t50 error | median t10-90 error |",
        "|---|---|---|---|---|"]
    for config_name in configs:
        rows = [row for row in stage_rows if row["config"] == config_name]
        modelled = [row for row in rows if "t50" in row]
        if modelled:
            t50 = statistics.median(abs(report.error_pct(row["t50"], row["ngspice_t50"]))
                                    for row in modelled)
            t1090 = statistics.median(abs(report.error_pct(row["t1090"], row["ngspice_t1090"]))
                                      for row in modelled)
            figures = f"{t50:.1f}% | {t1090:.1f}%"
        else:
            figures = "none | none"
        lines.append(f"| {config_name} | {len(rows)} | {len(modelled)} | {figures} |")

    lines += ["", "## Stages", "",
              "| configuration | cell | arc | input edge | stage | output edge | trigger"
              " | trigger 10-90 ngspice (ps) | path | load (fF) | R (kΩ) | t50 solver (ps)"
              " | t50 ngspice (ps) | error | t10-90 solver (ps) | t10-90 ngspice (ps) | error |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in stage_rows:
        load = sum(row["load"].values())
        head = (f"| {row['config']} | {row['cell'].removeprefix('sky130_fd_sc_hd__')} |"
                f" {row['arc']} | {row['edge']} | {row['stage']} | {row['output_edge']} |"
                f" {row['trigger']} | {row['ngspice_input'] * 1e12:.2f} |"
                f" {' '.join(row['path'])} | {load:.2f} |")
        measured = (row["ngspice_t50"] * 1e12, row["ngspice_t1090"] * 1e12)
        if "t50" in row:
            lines.append(
                f"{head} {row['resistance'] / 1e3:.3f} | {row['t50'] * 1e12:.2f} |"
                f" {measured[0]:.2f} | {report.error_pct(row['t50'], row['ngspice_t50']):+.1f}% |"
                f" {row['t1090'] * 1e12:.2f} | {measured[1]:.2f} |"
                f" {report.error_pct(row['t1090'], row['ngspice_t1090']):+.1f}% |")
        else:
            lines.append(f"{head} not modelled: {row['reason']} | | {measured[0]:.2f} | |"
                         f" | {measured[1]:.2f} | |")

    lines += ["", "## Capacitance prediction", "",
              "The solver's Cin of each input pin, equation 4 with the gate-drain overlap"
              " doubled, and the same with each channel term scaled by (VDD - VT)/VDD, beside"
              " the measured whole-edge switching capacitance (mean of its rising and falling"
              " whole-edge charges), which depends on neither the slew nor the load.",
              "",
              "| configuration | cell | pin | Cin (fF) | scaled Cin (fF) | measured (fF) | error |",
              "|---|---|---|---|---|---|---|"]
    for row in capacitance:
        lines.append(f"| {row['config']} | {row['cell'].removeprefix('sky130_fd_sc_hd__')} |"
                     f" {row['pin']} | {row['cin']:.3f} | {row['predicted']:.3f} |"
                     f" {row['measured']:.3f} | {row['error']:+.1f}% |")
    return "\n".join(lines) + "\n"


def write(config_names, output, load_results, commit, build=Path("build"), store=None):
    """The solver report of every configuration; the cells' decks run side by side."""
    entries = config_module.cell_entries()
    names = list(entries)
    timed = [name for name in names if not entries[name].get("capacitance_only", False)]
    stage_rows, capacitance = [], []
    for config_name in config_names:
        config = config_module.load(config_name)
        run_dir = build / "solver" / config_name
        found = solver.cells_at(config, names, run_dir / "cards", store=store)
        records = load_results(config_name, names)
        print(f"{config_name}: stages of {len(timed)} cells on {session.jobs()} workers",
              flush=True)
        with ThreadPoolExecutor(max_workers=session.jobs()) as pool:
            runs = [pool.submit(compare, config, found[name], run_dir / name, store)
                    for name in timed]
            for name, run in zip(timed, runs):
                stage_rows += run.result()
                print(f"{config_name} {name}: stages done", flush=True)
        for name in names:
            capacitance += capacitance_rows(config, found[name], records[name])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(render(stage_rows, capacitance, commit, config_names))
    print(f"wrote {output}")
    return stage_rows, capacitance

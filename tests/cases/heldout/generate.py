#!/usr/bin/env python3
# Held-out delay, transition and latch constraint decks

import argparse
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from liberty.parser import parse_liberty  # noqa: E402

from driver_edge import WAVEFORM, driver_edge, edge_corners, slew_thresholds  # noqa: E402
from egcapwatch import arcs, config as config_module, constraints, kit  # noqa: E402

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
FOLDER = Path(__file__).resolve().parent
GENERATOR = "tests/cases/heldout/generate.py"
PREFIX = "sky130_fd_sc_hd__lpflow_"
START = 0.1e-9
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Step and settle rules of the bench: a 25th of the fastest output transition within
# 0.25 ps to 25 ps, and the input edge, the delay, six transitions and 50 ps after each edge
STEP_PER_EDGE = 25
STEP_LIMITS = (0.25e-12, 25e-12)
SETTLE_TRANSITIONS = 6
SETTLE_MARGIN = 0.05e-9

# Side inputs of every delay arc, None for the latch's enable, which has its own stimulus
ARCS = {
    "inputiso1p_1": {"A": {"SLEEP": 0}, "SLEEP": {"A": 0}},
    "clkinvkapwr_8": {"A": {}},
    "isobufsrc_4": {"A": {"SLEEP": 0}, "SLEEP": {"A": 1}},
    "clkbufkapwr_2": {"A": {}},
    "inputisolatch_1": {"D": {"SLEEP_B": 1}, "SLEEP_B": None},
    "lsbuf_lh_isowell_tap_1": {"A": {}},
}

# Held-out points: name, interval of both axes, and the share of the slew and load
# intervals. Every refinement probe sat at a midpoint, so no share is a half.
POINTS = (("inside", "middle", 1 / 3, 2 / 3),
          ("last", "last", 2 / 3, 1 / 3))

CELLS = [PREFIX + short for short in ARCS]

# Held-out constraint points of the latch, placed as the delay points are, the shares
# taken of the related and constrained slew intervals
LATCH = PREFIX + "inputisolatch_1"
CONSTRAINT_POINTS = POINTS
CONSTRAINT_KINDS = (constraints.SETUP, constraints.HOLD, constraints.PULSE)
# One deck a kind of point and a length of transient, so that no short probe runs for
# as long as the longest pulse: each deck's name, timing types and point
CONSTRAINT_DECKS = (("setup-hold.inside", (constraints.SETUP, constraints.HOLD), "inside"),
                    ("setup-hold.last", (constraints.SETUP, constraints.HOLD), "last"),
                    ("pulse.inside", (constraints.PULSE,), "inside"),
                    ("pulse.last", (constraints.PULSE,), "last"))
# Probe margins are rounded to a femtosecond toward the Liberty's value
MARGIN_DIGITS = 6


class DeckError(Exception):
    pass


def short_name(cell_name):
    return cell_name[len(PREFIX):]


def seconds(value):
    return f"{value:.10g}"


def written_number(value):
    """A point's slew or load in the six digits that the Liberty writes."""
    return float(f"{value:.6g}")


def library_path(config_name, root=ROOT, tree="liberty"):
    return Path(root) / tree / config_name / f"egcapwatch__{config_name}.lib"


def read_arcs(path):
    """{(cell, related, pin): {"type", "sense", "tables"}} of every delay arc of a library."""
    library = parse_liberty(Path(path).read_text())
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = kit.plain(cell.args[0])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                names = [group.group_name for group in timing.groups]
                if not set(TABLES) & set(names):
                    continue
                if sorted(names) != sorted(TABLES):
                    raise DeckError(f"{path}: {cell_name} {pin.args[0]} carries tables"
                                    f" {names}, not the four delay tables")
                tables = {name: kit.table(timing.get_group(name)) for name in TABLES}
                grids = {(tuple(table["index_1"]), tuple(table["index_2"]))
                         for table in tables.values()}
                if len(grids) != 1:
                    raise DeckError(f"{path}: {cell_name} {pin.args[0]} tables differ in"
                                    " breakpoints")
                key = (cell_name, kit.plain(timing.get_attribute("related_pin")),
                       kit.plain(pin.args[0]))
                kind = (kit.plain(timing.get_attribute("timing_type"))
                        if "timing_type" in timing else "combinational")
                sense = (kit.plain(timing.get_attribute("timing_sense"))
                         if "timing_sense" in timing else None)
                found[key] = {"type": kind, "sense": sense, "tables": tables}
    return found


def interval(index, where):
    if len(index) < 3:
        raise DeckError(f"breakpoints {index} hold no middle interval")
    return len(index) - 2 if where == "last" else (len(index) - 1) // 2


def place(index, where, share):
    """A value inside one interval of the breakpoints, off every breakpoint and midpoint."""
    number = interval(index, where)
    low, high = index[number], index[number + 1]
    value = written_number(low + share * (high - low))
    if not low < value < high or value == written_number((low + high) / 2):
        raise DeckError(f"{value} does not sit off the grid inside {low} to {high}")
    return value, number


def corners(table, slew_interval, load_interval):
    values = table["values"]
    return [values[i][j] for i in (slew_interval, slew_interval + 1)
            for j in (load_interval, load_interval + 1)]


def step_for(transition):
    low, high = STEP_LIMITS
    return min(max(transition / STEP_PER_EDGE, low), high)


def points(arcs):
    """Every held-out point with its rough delay and transitions from the table corners."""
    found = []
    for cell_name in CELLS:
        for related, side in ARCS[short_name(cell_name)].items():
            matches = [key for key in arcs if key[0] == cell_name and key[1] == related]
            if len(matches) != 1:
                raise DeckError(f"{cell_name} {related}: expected one delay arc, found"
                                f" {len(matches)}")
            key = matches[0]
            arc = arcs[key]
            table = arc["tables"]["cell_rise"]
            for name, where, slew_share, load_share in POINTS:
                slew, i = place(table["index_1"], where, slew_share)
                load, j = place(table["index_2"], where, load_share)
                transitions = [value for table_name in ("rise_transition", "fall_transition")
                               for value in corners(arc["tables"][table_name], i, j)]
                delays = [value for table_name in ("cell_rise", "cell_fall")
                          for value in corners(arc["tables"][table_name], i, j)]
                tag = f"{short_name(cell_name)}_{related}_{name}".lower()
                found.append({"tag": tag, "name": name, "cell": cell_name, "related": related,
                              "pin": key[2], "type": arc["type"], "sense": arc["sense"],
                              "side": side, "slew": slew, "load": load,
                              "fastest": min(transitions) * 1e-9,
                              "slowest": max(transitions) * 1e-9,
                              "delay": max(delays) * 1e-9})
    extra = sorted(set(arcs) - {(point["cell"], point["related"], point["pin"])
                                for point in found})
    if extra:
        raise DeckError(f"the library holds delay arcs without held-out points: {extra}")
    return found


def models_path(config):
    root = kit.pdk_root().resolve()
    path = Path(config.models).resolve()
    if not path.is_relative_to(root):
        raise DeckError(f"{config.name}: model library {path} is not under {root}")
    return f"pdk/{path.relative_to(root).as_posix()}"


def pwl(name, node, corners):
    text = " ".join(f"{seconds(time)} {level:.6g}" for time, level in corners)
    return f"{name} {node} 0 pwl({text})"


def swing(config, cell, pin):
    related = cell["pins"][pin]["related_power_pin"]
    return config.volts(cell["pg_pins"][related]["voltage_name"])


def tie(cell, pin, level):
    record = cell["pins"][pin]
    return (record["related_power_pin"] if level else record["related_ground_pin"]).lower()


def edge_measures(header, tag, name, edge_in, edge_out, start, vin, vout):
    """Delay and transition of one instance's output edge after start, by the library's
    thresholds, under the point's measure names."""
    trig = vin * header[f"input_threshold_pct_{edge_in}"] / 100
    targ = vout * header[f"output_threshold_pct_{edge_out}"] / 100
    low = vout * header[f"slew_lower_threshold_pct_{edge_out}"] / 100
    high = vout * header[f"slew_upper_threshold_pct_{edge_out}"] / 100
    first, last = (low, high) if edge_out == "rise" else (high, low)
    td = seconds(start)
    return [f".measure tran cell_{edge_out}_{tag} trig v(in_{name}) val={trig:.6g}"
            f" td={td} {edge_in}=1 targ v(out_{name}) val={targ:.6g} td={td} {edge_out}=1",
            f".measure tran {edge_out}_transition_{tag} trig v(out_{name}) val={first:.6g}"
            f" td={td} {edge_out}=1 targ v(out_{name}) val={last:.6g} td={td} {edge_out}=1"]


def level_measure(measure, name, time, rail):
    return f".measure tran {measure} find v(out_{name}) at={seconds(time)}", rail


def point_block(config, point, ports, shape, measures):
    """Two cell instances, one an output edge, each with its own sources and load, and
    their measures."""
    cell = config.cells[point["cell"]]
    header = config.header
    tag = point["tag"]
    slew = point["slew"] * 1e-9
    ramp = shape[-1][0] * slew
    settle = (ramp + point["delay"] + SETTLE_TRANSITIONS * point["slowest"] + SETTLE_MARGIN)
    vin = swing(config, cell, point["related"])
    vout = swing(config, cell, point["pin"])
    latch = cell.get("latch", {})
    enable = point["side"] is None
    if enable and (latch.get("enable"), point["type"]) != (point["related"], "rising_edge"):
        raise DeckError(f"{point['cell']} {point['related']}: no stimulus for a"
                        f" {point['type']} arc")
    if not enable and point["type"] != "combinational":
        raise DeckError(f"{point['cell']} {point['related']}: {point['type']} is not"
                        " combinational")

    lines = [f"*@point tag={tag} cell={point['cell']} related={point['related']}"
             f" pin={point['pin']} type={point['type']} slew={point['slew']:.6g}"
             f" load={point['load']:.6g}"]
    roles = {point["related"]: "in", point["pin"]: "out"}

    # Collect each instance's edges, waveforms and note
    instances = []
    if enable:
        data = latch["data_in"]
        vdata = swing(config, cell, data)
        gap = ramp + settle
        close, data_start, opening, stop = (START + number * gap for number in range(4))
        lines.append(f"* {point['cell']} {point['related']} to {point['pin']}, {point['name']}:"
                     f" close, {data} moves, open")
        opens = ((0, vin), *edge_corners(shape, close, slew, vin, 0),
                 *edge_corners(shape, opening, slew, 0, vin))
        for edge_out, (old, new) in (("rise", (0, vdata)), ("fall", (vdata, 0))):
            waves = {"in": opens,
                     "data": ((0, old), *edge_corners(shape, data_start, slew, old, new))}
            note = f"{data} {edge_out}s while closed, {point['related']} rises"
            instances.append((edge_out, "rise", opening, waves, note))
        roles[data] = "data"
        ties = {}
    else:
        stop = START + ramp + settle
        edges = (("rise", "fall") if point["sense"] == "positive_unate" else ("fall", "rise"))
        if point["sense"] not in ("positive_unate", "negative_unate"):
            raise DeckError(f"{point['cell']} {point['related']}: sense {point['sense']}")
        side = ", ".join(f"{pin}={level}" for pin, level in point["side"].items())
        lines.append(f"* {point['cell']} {point['related']} to {point['pin']}, {point['name']},"
                     f" {side or 'no other input'}")
        for edge_in, edge_out, (old, new) in (("rise", edges[0], (0, vin)),
                                              ("fall", edges[1], (vin, 0))):
            waves = {"in": ((0, old), *edge_corners(shape, START, slew, old, new))}
            instances.append((edge_out, edge_in, START, waves,
                              f"{point['related']} {edge_in}s"))
        ties = {pin: tie(cell, pin, level) for pin, level in point["side"].items()}

    # Start each instance from the operating point of the level before its edge
    rails = {"rise": vout, "fall": 0.0}
    for edge_out, edge_in, start, waves, note in instances:
        name = f"{tag}_{edge_out}"
        lines.append(f"* {note}, {point['pin']} {edge_out}s")
        for node, corners in waves.items():
            lines.append(pwl(f"v{node}_{name}", f"{node}_{name}", corners))
        connections = []
        for port in ports:
            if port in roles:
                connections.append(f"{roles[port]}_{name}")
            elif port in ties:
                connections.append(ties[port])
            elif port in cell["pg_pins"]:
                connections.append(port.lower())
            else:
                raise DeckError(f"{point['cell']}: port {port} has no node in the deck")
        lines.append(f"x_{name} {' '.join(connections)} {point['cell']}")
        lines.append(f"cload_{name} out_{name} 0 {point['load']:.6g}p")
        measures += edge_measures(header, tag, name, edge_in, edge_out, start, vin, vout)
        other = "fall" if edge_out == "rise" else "rise"
        for text, rail in (level_measure(f"before_{edge_out}_{tag}", name, start, rails[other]),
                           level_measure(f"after_{edge_out}_{tag}", name,
                                         start + ramp + 0.999 * settle, rails[edge_out])):
            lines.append(f"*@level {text.split()[2]} rail={rail:.6g} swing={vout:.6g}")
            measures.append(text)
    return lines, stop, [f"{tag}_{edge_out}" for edge_out, *_ in instances]


def deck_text(config, library, kind):
    """The held-out deck of one configuration and one kind of point."""
    arcs = read_arcs(library)
    header = config.header
    if header["slew_derate_from_library"] != 1.0:
        raise DeckError(f"{config.name}: slew_derate_from_library other than 1")
    found = [point for point in points(arcs) if point["name"] == kind]
    if not found:
        raise DeckError(f"no held-out point of kind {kind!r}")
    step = min(step_for(point["fastest"]) for point in found)
    shape = driver_edge(header)
    lower, upper = slew_thresholds(header)
    lines = [f"* egcapwatch held-out delay and transition points at {config.name}, {kind}",
             f"* Generated by {GENERATOR} from configs/{config.name}.toml, the written"
             f" liberty/{config.name}/egcapwatch__{config.name}.lib, the shipped"
             f" {config.liberty}.lib header and the kit netlist.",
             "* Run it in a folder where pdk links to PDK_ROOT and .spiceinit is the"
             " configuration's start-up file.",
             f'.lib "{models_path(config)}" {config.section}',
             f".temp {config.temp:g}",
             f".option {config.option_line()}",
             "* Each point drives two instances, one an output edge, so that the operating"
             " point settles each in the state before its edge.",
             f"* driver edge of {WAVEFORM}, {shape[-1][0]:.10g} slews from rail to rail with"
             f" the slew taken from {lower * 100:g}% to {upper * 100:g}%, first edge at"
             f" {seconds(START)} s, step {seconds(step)} s from the fastest transition"
             f" {seconds(min(point['fastest'] for point in found))} s"]

    # Copy each subcircuit from the kit netlist
    ports = {}
    for cell_name in CELLS:
        cell_ports, body = kit.read_subckt(cell_name)
        kit.check_ports(config.cells[cell_name], cell_ports)
        ports[cell_name] = cell_ports
        lines += ["", f".subckt {cell_name} {' '.join(cell_ports)}", *body,
                  f".ends {cell_name}"]

    # Supplies, one a pg pin name
    supplies = {}
    for cell_name in CELLS:
        for pg, record in config.cells[cell_name]["pg_pins"].items():
            volts = config.volts(record["voltage_name"])
            if supplies.setdefault(pg, volts) != volts:
                raise DeckError(f"{config.name}: pg pin {pg} has two voltages")
    lines += ["", "* supplies"]
    lines += [f"vsupply_{pg.lower()} {pg.lower()} 0 {volts:g}" for pg, volts in supplies.items()]

    # Two instances a point, every one in the same transient
    measures, stops, saved = [], [], []
    for point in found:
        block, stop, names = point_block(config, point, ports[point["cell"]], shape, measures)
        lines += [""] + block
        stops.append(stop)
        nodes = ("in", "out") if point["side"] is not None else ("in", "data", "out")
        saved += [f"v({node}_{name})" for name in names for node in nodes]

    # Keep only the measured nodes, which saves memory on a long fine-stepped run
    lines += ["", f".save {' '.join(saved)}",
              f".tran {seconds(step)} {seconds(max(stops))}", "", *measures, "",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Latch constraints at held-out points

def read_constraints(path, cell_name=LATCH):
    """{(timing_type, table): table} of every constraint group of the latch in a library,
    empty where the library leaves the latch out."""
    library = parse_liberty(Path(path).read_text())
    found = {}
    cells = [cell for cell in library.get_groups("cell") if kit.plain(cell.args[0]) == cell_name]
    if not cells:
        return found
    if len(cells) != 1:
        raise DeckError(f"{path}: expected one cell {cell_name}, found {len(cells)}")
    for pin in cells[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            kind = (kit.plain(timing.get_attribute("timing_type"))
                    if "timing_type" in timing else "combinational")
            if kind not in CONSTRAINT_KINDS:
                continue
            names = [group.group_name for group in timing.groups]
            for name in constraints.CONSTRAINT_TABLES:
                if name not in names:
                    continue
                if (kind, name) in found:
                    raise DeckError(f"{path}: {cell_name} {kind} {name} twice")
                found[(kind, name)] = dict(kit.table(timing.get_group(name)),
                                           pin=kit.plain(pin.args[0]),
                                           related_pin=kit.plain(timing.get_attribute(
                                               "related_pin")))
    # A latch is written with every constraint table or left out
    expected = ({(kind, name) for kind in (constraints.SETUP, constraints.HOLD)
                 for name in constraints.CONSTRAINT_TABLES}
                | {(constraints.PULSE, "rise_constraint")})
    if set(found) != expected:
        raise DeckError(f"{path}: {cell_name} holds {sorted(found)}, expected"
                        f" {sorted(expected)}")
    return found


def liberty_value(table, related, constrained):
    """The constraint that a timer reads from a table, in ns."""
    if table["index_2"]:
        return arcs.interpolate(table["index_1"], table["index_2"], table["values"], related,
                                constrained)
    if len(table["values"]) != 1:
        raise DeckError("a one-axis table needs one row of values")
    return arcs.linear(table["index_1"], table["values"][0], related)


def probe_margins(value):
    """The tolerance's ends around a constraint in ns, rounded toward the value."""
    low, high = arcs.tolerance_ends(value)
    scale = 10 ** MARGIN_DIGITS
    return math.ceil(low * scale) / scale, math.floor(high * scale) / scale


def constraint_points(tables):
    """Every held-out constraint point with its Liberty value and probe margins."""
    found = []
    for kind in CONSTRAINT_KINDS:
        for table_name in constraints.CONSTRAINT_TABLES:
            table = tables.get((kind, table_name))
            if table is None:
                continue
            edge = "rise" if table_name == "rise_constraint" else "fall"
            for name, where, related_share, constrained_share in CONSTRAINT_POINTS:
                related, _ = place(table["index_1"], where, related_share)
                constrained = None
                if table["index_2"]:
                    constrained, _ = place(table["index_2"], where, constrained_share)
                value = liberty_value(table, related, constrained)
                low, high = probe_margins(value)
                found.append({"group": f"{constraints.SHORT[kind]}_{edge}_{name}", "name": name,
                              "kind": kind, "table": table_name, "edge": edge,
                              "related": related, "constrained": constrained,
                              "liberty": value, "low": low, "high": high})
    return found


def constraint_captures(bench, point, margin, role):
    """The transients of one probe of a point at a margin in ns."""
    ident = f"{point['group']}_{role}"
    if point["kind"] == constraints.PULSE:
        return [bench.pulse(f"{ident}_{edge}", margin * 1e-9, point["related"] * 1e-9, edge)
                for edge in ("rise", "fall")]
    return [bench.closing(ident, point["kind"], margin * 1e-9, point["related"] * 1e-9,
                          point["constrained"] * 1e-9, point["edge"])]


def instance_block(bench, point, role, margin, capture, measures):
    """One latch with its own enable, data, mark and load, and its measures."""
    tag = capture.point.id
    edge = tag.rsplit("_", 1)[1] if point["kind"] == constraints.PULSE else point["edge"]
    lines = [f"*@instance tag={tag} group={point['group']} role={role} edge={edge}"
             f" margin={margin:.6f} start={seconds(capture.start)} rail={capture.rail:.6g}"
             f" swing={bench.swing_out:.6g}"]
    for node, corners in capture.waves.items():
        pairs = list(zip(corners[0::2], corners[1::2]))
        lines.append(pwl(f"v{node}_{tag}", f"{node}_{tag}", pairs))
    nodes = {"in": f"in_{tag}", "data": f"data_{tag}", "out": f"out_{tag}"}
    ports = [nodes.get(port, port) for port in bench.frame["ports"].split()]
    lines.append(f"x_{tag} {' '.join(ports)} {bench.cell['name']}")
    lines.append(f"cload_{tag} out_{tag} 0 {bench.load:.6g}")
    for name, text in capture.point.measures:
        local = text.replace("v(out)", f"v(out_{tag})").replace("v(mark)", f"v(mark_{tag})")
        if local.count("v(") != local.count(f"_{tag})"):
            raise DeckError(f"{tag}: measure {name} reads a node outside the instance")
        measures.append(f".measure tran {name}_{tag} {local}")
    return lines


def constraint_deck_text(config, library, part):
    """One held-out latch constraint deck of one configuration, or None where the
    library leaves the latch out."""
    cell = config.cells[LATCH]
    bench = constraints.Bench(config, cell)
    decks = {name: (kinds, point) for name, kinds, point in CONSTRAINT_DECKS}
    if part not in decks:
        raise DeckError(f"no held-out constraint deck {part!r}")
    kinds, name = decks[part]
    found = [point for point in constraint_points(read_constraints(library))
             if point["kind"] in kinds and point["name"] == name]
    if not found:
        return None
    lines = [f"* egcapwatch held-out latch constraint points at {config.name}, {part}",
             f"* Generated by {GENERATOR} from configs/{config.name}.toml, the written"
             f" liberty/{config.name}/egcapwatch__{config.name}.lib, the shipped"
             f" {config.liberty}.lib header and the kit netlist.",
             "* Run it in a folder where pdk links to PDK_ROOT and .spiceinit is the"
             " configuration's start-up file.",
             "* Each point is probed at both ends of the tolerance around the Liberty's value:"
             " the upper end must pass",
             "* and the lower end must fail, each judged against a reference far from the"
             " edge, as the bench's searches judge.",
             "* The largest step is the least that the bench gives any of the runs here.",
             f'.lib "{models_path(config)}" {config.section}',
             f".temp {config.temp:g}",
             f".option {config.option_line()}"]
    ports, body = kit.read_subckt(LATCH)
    kit.check_ports(cell, ports)
    lines += ["", f".subckt {LATCH} {' '.join(ports)}", *body, f".ends {LATCH}"]
    lines += ["", "* supplies"]
    lines += [f"vsupply_{node} {node} 0 {volts}" for node, volts in bench.frame["supplies"]]

    measures, stops, steps, saved = [], [], [], []
    for point in found:
        narrowest = (bench.narrowest(point["related"] * 1e-9) * 1e9
                     if point["kind"] == constraints.PULSE else None)
        probes = [("reference", point["high"] + constraints.SETTLE * 1e9), ("high", point["high"])]
        floored = narrowest is not None and point["low"] < narrowest
        if not floored:
            probes.append(("low", point["low"]))
        constrained = (f"{point['constrained']:.6g}" if point["constrained"] is not None
                       else "none")
        lines += ["", f"*@probe group={point['group']} kind={point['kind']}"
                  f" table={point['table']} related={point['related']:.6g}"
                  f" constrained={constrained} liberty={point['liberty']:.9g}"
                  f" low={point['low']:.6f} high={point['high']:.6f}"
                  f" floored={'yes' if floored else 'no'}"]
        if floored:
            lines.append(f"* {point['group']}: the lower end {point['low']:.6f} ns lies below"
                         f" the narrowest full-swing pulse, {narrowest:.6f} ns, which no"
                         " search goes under")
        for role, margin in probes:
            for capture in constraint_captures(bench, point, margin, role):
                lines += instance_block(bench, point, role, margin, capture, measures)
                stops.append(float(capture.point.stop))
                steps.append(float(capture.point.step))
                tag = capture.point.id
                saved += [f"v({node}_{tag})" for node in ("out", "mark")]

    lines += ["", f".save {' '.join(saved)}",
              f".tran {seconds(min(steps))} {seconds(max(stops))}", "", *measures, "",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(config_name):
    return config_module.load(config_name, cells=CELLS, directory=ROOT / "configs",
                              kit_cache=ROOT / "build" / "kit")


def deck_path(config_name, kind):
    return FOLDER / f"{config_name}.{kind}.sp"


def constraint_deck_path(config_name, part):
    return FOLDER / f"{config_name}.{part}.sp"


def constraint_parts():
    return [name for name, *_ in CONSTRAINT_DECKS]


def kinds():
    return [name for name, *_ in POINTS]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="write the held-out delay, transition and constraint decks")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed decks instead of writing them")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    stale = []
    for config_name in args.configs:
        config = load(config_name)
        decks = [(deck_path(config_name, kind),
                  deck_text(config, library_path(config_name), kind)) for kind in kinds()]
        decks += [(constraint_deck_path(config_name, part),
                   constraint_deck_text(config, library_path(config_name), part))
                  for part in constraint_parts()]
        for path, text in decks:
            if args.check:
                current = path.read_text() if path.is_file() else None
                print(f"{path.relative_to(ROOT)}: {'current' if current == text else 'stale'}")
                if current != text:
                    stale.append(path.name)
            elif text is None:
                path.unlink(missing_ok=True)
                print(f"no {path.relative_to(ROOT)}: the latch is left out")
            else:
                path.write_text(text)
                print(f"wrote {path.relative_to(ROOT)}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

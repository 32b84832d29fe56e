#!/usr/bin/env python3
# Direct capacitance decks

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from driver_edge import WAVEFORM, driver_edge, edge_corners, slew_thresholds  # noqa: E402
from egcapwatch import config as config_module, kit  # noqa: E402

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
FOLDER = Path(__file__).resolve().parent
GENERATOR = "tests/cases/direct/generate.py"
PREFIX = "sky130_fd_sc_hd__lpflow_"
SLEW = 0.2e-9
START = 0.1e-9
LOAD = "1f"

# Switching and held side states of every sampled pin, no held state on single-input cells
STATES = {
    "inputiso1p_1": {"A": ({"SLEEP": 0}, {"SLEEP": 1}), "SLEEP": ({"A": 0}, {"A": 1})},
    "clkinvkapwr_8": {"A": ({}, None)},
    "isobufsrc_4": {"A": ({"SLEEP": 0}, {"SLEEP": 1}), "SLEEP": ({"A": 1}, {"A": 0})},
    "clkbufkapwr_2": {"A": ({}, None)},
    "inputisolatch_1": {"D": ({"SLEEP_B": 1}, {"SLEEP_B": 0}),
                        "SLEEP_B": ({"D": 1}, {"D": 0})},
    "lsbuf_lh_isowell_tap_1": {"A": ({}, None)},
    "clkinvkapwr_1": {"A": ({}, None)},
    "clkinvkapwr_2": {"A": ({}, None)},
    "clkinvkapwr_4": {"A": ({}, None)},
    "clkinvkapwr_16": {"A": ({}, None)},
}

# Clamped nodes of the held copies, with the pg pin whose volts each sits at
CLAMPS = {
    "clkinvkapwr_8": {"A": {"Y": "KAPWR"}},
    "clkbufkapwr_2": {"A": {"a_27_47#": "KAPWR"}},
    "lsbuf_lh_isowell_tap_1": {"A": {"a_505_297#": "LOWLVPWR", "a_714_58#": "VPWR"}},
    "clkinvkapwr_1": {"A": {"Y": "KAPWR"}},
    "clkinvkapwr_2": {"A": {"Y": "KAPWR"}},
    "clkinvkapwr_4": {"A": {"Y": "KAPWR"}},
    "clkinvkapwr_16": {"A": {"Y": "KAPWR"}},
}

CELLS = [PREFIX + short for short in STATES]


class DeckError(Exception):
    pass


def short_name(cell_name):
    return cell_name[len(PREFIX):]


def seconds(value):
    return f"{value:.10g}"


def output_level(function, values):
    """A Liberty function string evaluated for 0 and 1 pin values."""
    text = function
    for symbol, word in (("!", " not "), ("&", " and "), ("*", " and "), ("|", " or "),
                         ("+", " or ")):
        text = text.replace(symbol, word)

    # Allow only pin names, the three operators and parentheses into eval
    words = set(re.findall(r"\w+", text))
    if not re.fullmatch(r"[\w\s()]*", text) or words - set(values) - {"not", "and", "or"}:
        raise DeckError(f"cannot evaluate {function!r} for {sorted(values)}")
    try:
        return int(bool(eval(text, {"__builtins__": {}}, dict(values))))
    except Exception as error:
        raise DeckError(f"cannot evaluate {function!r}: {error}") from None


def check_states(cell):
    """Hold the side state table against the shipped Liberty's functions."""
    name = short_name(cell["name"])
    inputs = [pin for pin, record in cell["pins"].items() if record["direction"] == "input"]
    if sorted(inputs) != sorted(STATES[name]):
        raise DeckError(f"{cell['name']}: inputs {inputs} differ from the state table")
    outputs = [pin for pin, record in cell["pins"].items() if record["direction"] == "output"]
    if len(outputs) != 1:
        raise DeckError(f"{cell['name']}: expected one output, found {outputs}")

    # Check the latch against its latch group
    if "latch" in cell:
        latch = (cell["latch"].get("enable"), cell["latch"].get("data_in"))
        if latch != ("SLEEP_B", "D") or name != "inputisolatch_1":
            raise DeckError(f"{cell['name']}: unexpected latch group {cell['latch']}")
        return

    # Check that the output follows the pin when switching and not when held
    function = cell["pins"][outputs[0]]["function"]
    for pin, (switching, held) in STATES[name].items():
        low = output_level(function, dict(switching, **{pin: 0}))
        high = output_level(function, dict(switching, **{pin: 1}))
        if low == high:
            raise DeckError(f"{cell['name']} {pin}: output does not follow in {switching}")
        if held is not None:
            low = output_level(function, dict(held, **{pin: 0}))
            high = output_level(function, dict(held, **{pin: 1}))
            if low != high:
                raise DeckError(f"{cell['name']} {pin}: output is not held in {held}")
        elif len(inputs) != 1:
            raise DeckError(f"{cell['name']} {pin}: no held state on a cell of many inputs")


def output_sense(cell, pin, switching):
    """+1 where the output follows the pin in its switching state, -1 where it inverts it.

    None where the output does not follow, as on the latch's enable with its data held.
    """
    output = next(name for name, record in cell["pins"].items()
                  if record["direction"] == "output")
    function = cell["pins"][output]["function"]
    if "latch" in cell:
        if pin != cell["latch"]["data_in"] or not output_level(cell["latch"]["enable"],
                                                                switching):
            return None
        state, inverse = cell["latch"]["variables"]
        levels = [output_level(function, {state: level, inverse: 1 - level})
                  for level in (0, 1)]
    else:
        levels = [output_level(function, dict(switching, **{pin: level})) for level in (0, 1)]
    if levels[0] == levels[1]:
        raise DeckError(f"{cell['name']} {pin}: output does not follow in {switching}")
    return levels[1] - levels[0]


def check_clamps(cell, pin, body):
    """Every node that a device gated by the pin drives must be clamped, and no other.

    A node that a pin-gated p-channel device joins to a rail sits at that rail before
    the first edge, so the clamp must name that rail.
    """
    rails = set(cell["pg_pins"])
    clamps = CLAMPS[short_name(cell["name"])][pin]
    driven = {}
    for line in body:
        device = kit.parse_device(line)
        if device["gate"] != pin:
            continue
        for node, other in ((device["drain"], device["source"]),
                            (device["source"], device["drain"])):
            if node not in rails:
                driven.setdefault(node, set())
                if "pfet" in device["model"] and other in rails:
                    driven[node].add(other)
    if set(driven) != set(clamps):
        raise DeckError(f"{cell['name']} {pin}: pin-gated devices drive {sorted(driven)},"
                        f" clamps are {sorted(clamps)}")
    for node, rail in clamps.items():
        if driven[node] and driven[node] != {rail}:
            raise DeckError(f"{cell['name']} {pin}: {node} is pulled to {driven[node]},"
                            f" clamp names {rail}")


def models_path(config):
    root = kit.pdk_root().resolve()
    path = Path(config.models).resolve()
    if not path.is_relative_to(root):
        raise DeckError(f"{config.name}: model library {path} is not under {root}")
    return f"pdk/{path.relative_to(root).as_posix()}"


def stimulus(name, node, swing, shape, window):
    """Rise, fall, rise and fall of the driver edge, one window apart."""
    corners = [(0, 0)]
    for number in range(4):
        old, new = (0, swing) if number % 2 == 0 else (swing, 0)
        begin = START + number * window
        corners += edge_corners(shape, begin, SLEW, old, new)
    points = " ".join(f"{seconds(time)} {level:g}" for time, level in corners)
    return f"{name} {node} 0 pwl({points})"


def pin_block(config, cell, pin, ports, clamped_cells, shape, window, measures):
    """The switching and held copies of one pin, with their measures."""
    name = short_name(cell["name"])
    tag = f"{name}_{pin}".lower()
    ramp = shape[-1][0] * SLEW
    switching, held = STATES[name][pin]
    related = cell["pins"][pin]["related_power_pin"]
    swing = config.volts(cell["pg_pins"][related]["voltage_name"])
    clamps = CLAMPS.get(name, {}).get(pin, {}) if held is None else {}
    sense = output_sense(cell, pin, switching)
    lines = [f"*@pin cell={cell['name']} pin={pin} tag={tag} swing={swing:g}"
             f" held={'clamped' if clamps else 'side'}"
             f" bound={'none' if sense is None else 'output'}"]

    def tie(other, level):
        record = cell["pins"][other]
        return (record["related_power_pin"] if level else record["related_ground_pin"]).lower()

    def label(state):
        return ", ".join(f"{key}={value}" for key, value in state.items()) or "no other input"

    for copy, state in (("switch", switching), ("held", held if held is not None else switching)):
        if copy == "switch":
            lines.append(f"* {cell['name']} {pin} switching, {label(state)}")
        elif clamps:
            lines.append(f"* {cell['name']} {pin} held, {', '.join(clamps)} clamped")
        else:
            lines.append(f"* {cell['name']} {pin} held, {label(state)}")
        source = f"v{copy}_{tag}"
        lines.append(stimulus(source, f"in_{copy}_{tag}", swing, shape, window))
        nodes, loads, sources = [], [], []
        inner = sorted(node for node in clamps if node not in ports) if copy == "held" else []
        for port in list(ports) + inner:
            if port == pin:
                nodes.append(f"in_{copy}_{tag}")
            elif copy == "held" and port in clamps:
                node = f"clamp_{tag}_{len(sources) + 1}"
                volts = config.volts(cell["pg_pins"][clamps[port]]["voltage_name"])
                sources.append(f"v{node} {node} 0 {volts:g}")
                nodes.append(node)
            elif port in state:
                nodes.append(tie(port, state[port]))
            elif port in cell["pins"]:
                node = f"{port.lower()}_{copy}_{tag}"
                nodes.append(node)
                loads.append(f"c{copy}_{tag}_{len(loads) + 1} {node} 0 {LOAD}")
            elif port in cell["pg_pins"]:
                nodes.append(port.lower())
            else:
                raise DeckError(f"{cell['name']}: port {port} is neither a pin nor a pg_pin")
        subckt = clamped_cells[cell["name"]] if inner else cell["name"]
        lines.append(f"x{copy}_{tag} {' '.join(nodes)} {subckt}")
        lines += loads + sources

        # Integrate each measured edge over the window and over the edge alone
        for edge, offset in (("rise", 2), ("fall", 3)):
            begin = START + offset * window
            for charge, end in (("q", begin + window), ("qt", begin + ramp)):
                measures.append(f"meas tran {charge}_{copy}_{tag}_{edge} integ i({source})"
                                f" from={seconds(begin)} to={seconds(end)}")
    if sense is None:
        return lines

    # End each switching edge where the output crosses its delay threshold
    output = next(port for port, record in cell["pins"].items()
                  if record["direction"] == "output")
    volts = config.volts(cell["pg_pins"][cell["pins"][output]["related_power_pin"]]
                         ["voltage_name"])
    for edge, offset in (("rise", 2), ("fall", 3)):
        begin = START + offset * window
        out_edge = edge if sense > 0 else {"rise": "fall", "fall": "rise"}[edge]
        level = config.header[f"output_threshold_pct_{out_edge}"] / 100 * volts
        crossing = f"t_{tag}_{edge}"
        measures += [f"meas tran {crossing} when v({output.lower()}_switch_{tag})={level:g}"
                     f" {out_edge}=1 from={seconds(begin)} to={seconds(begin + window)}",
                     f"meas tran vb_{tag}_{edge} find v(in_switch_{tag}) at={crossing}",
                     f"meas tran qb_switch_{tag}_{edge} integ i(vswitch_{tag})"
                     f" from={seconds(begin)} to={crossing}"]
    return lines


def deck_text(config):
    shape = driver_edge(config.header)
    lower, upper = slew_thresholds(config.header)
    ramp = shape[-1][0] * SLEW
    window = config.window
    step = min(ramp / 100, window / 2000)
    stop = START + 4 * window
    lines = [f"* egcapwatch direct input capacitance at {config.name}",
             f"* Generated by {GENERATOR} from configs/{config.name}.toml, the shipped"
             f" {config.liberty}.lib and the kit netlist.",
             "* Run it in a folder where pdk links to PDK_ROOT and .spiceinit is the"
             " configuration's start-up file.",
             f'.lib "{models_path(config)}" {config.section}',
             f".temp {config.temp:g}",
             f".option {config.option_line()}",
             f"* driver edge of {WAVEFORM}, {seconds(SLEW)} s from {lower * 100:g}% to"
             f" {upper * 100:g}% and {seconds(ramp)} s from rail to rail, window"
             f" {seconds(window)} s, first edge at {seconds(START)} s"]

    # Copy each subcircuit, and a clamped copy where inner nodes must become ports
    clamped_cells = {}
    bodies = {}
    for cell_name in CELLS:
        cell = config.cells[cell_name]
        ports, body = kit.read_subckt(cell_name)
        kit.check_ports(cell, ports)
        check_states(cell)
        bodies[cell_name] = (ports, body)
        lines += ["", f".subckt {cell_name} {' '.join(ports)}", *body, f".ends {cell_name}"]
        inner = sorted({node for pin in CLAMPS.get(short_name(cell_name), {})
                        for node in CLAMPS[short_name(cell_name)][pin] if node not in ports})
        if inner:
            clamped_cells[cell_name] = f"{cell_name}__clamped"
            lines += ["", f".subckt {cell_name}__clamped {' '.join(ports + inner)}", *body,
                      f".ends {cell_name}__clamped"]

    # Supplies, one a pg pin name
    supplies = {}
    for cell_name in CELLS:
        for pg, record in config.cells[cell_name]["pg_pins"].items():
            volts = config.volts(record["voltage_name"])
            if supplies.setdefault(pg, volts) != volts:
                raise DeckError(f"{config.name}: pg pin {pg} has two voltages")
    lines += ["", "* supplies"]
    lines += [f"vsupply_{pg.lower()} {pg.lower()} 0 {volts:g}" for pg, volts in supplies.items()]

    # One switching and one held copy a pin, every one in the same transient
    measures = []
    for cell_name in CELLS:
        cell = config.cells[cell_name]
        ports, body = bodies[cell_name]
        for pin in STATES[short_name(cell_name)]:
            switching, held = STATES[short_name(cell_name)][pin]
            if held is None:
                check_clamps(cell, pin, body)
            lines.append("")
            lines += pin_block(config, cell, pin, ports, clamped_cells, shape, window, measures)

    # Measure in the control block, where a crossing can end a later integral
    lines += ["", ".control", "set num_threads=1", f"tran {seconds(step)} {seconds(stop)}",
              *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(config_name):
    return config_module.load(config_name, cells=CELLS, directory=ROOT / "configs",
                              kit_cache=ROOT / "build" / "kit")


def deck_path(config_name):
    return FOLDER / f"{config_name}.sp"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the direct capacitance decks")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed decks instead of writing them")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    stale = []
    for config_name in args.configs:
        text = deck_text(load(config_name))
        path = deck_path(config_name)
        if args.check:
            current = path.read_text() if path.is_file() else None
            print(f"{path.relative_to(ROOT)}: {'current' if current == text else 'stale'}")
            if current != text:
                stale.append(config_name)
        else:
            path.write_text(text)
            print(f"wrote {path.relative_to(ROOT)}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

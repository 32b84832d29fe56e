# Input pin capacitance

from pathlib import Path

from . import cells, session

TRANSITION_SLEW = 0.1225e-9
START = 0.1e-9
FEMTO = 1e-15
LOAD = 1e-15


class CapacitanceError(Exception):
    pass


def settings(config, window=None, step=None):
    ramp = TRANSITION_SLEW * config.header["ramp_per_slew"]
    window = window or config.window
    step = step or min(ramp / 100, window / 2000)
    return ramp, window, step


def bench(cell, pin, config, netlist=None):
    """Switching and held copies of one pin, as the deck template wants them."""
    key = pin.lower()
    ports = cells.port_order(cell["name"], netlist)
    switching, held = cells.side_states(cell, pin)
    swing = cells.pin_swing(cell, pin, config)
    output, function = cells.output_function(cell)

    def connect(state, prefix, extra=None):
        nodes, loads = [], []
        for port in ports:
            if port == pin:
                nodes.append(f"in_{prefix}_{key}")
            elif port in state:
                nodes.append(cells.tie(cell, port, state[port]))
            elif port in cell["pins"]:
                node = f"{port.lower()}_{prefix}_{key}"
                nodes.append(node)
                if extra is None or port not in extra:
                    loads.append(node)
            else:
                nodes.append(port.lower())
        return nodes, loads

    entry = {"pin": pin, "key": key, "swing": f"{swing:.6g}",
             "switching_label": cells.label(switching)}
    nodes, loads = connect(switching, "switch")
    entry["switching_ports"] = " ".join(nodes)
    entry["switching_loads"] = loads

    if held is not None:
        nodes, loads = connect(held, "held")
        entry.update(held_label=f"side state {cells.label(held)}", held_ports=" ".join(nodes),
                     held_loads=loads, clamps=[], kind="held")
        return entry

    # Clamp the nodes that the pin's own devices drive, at their levels before the first edge
    driven = cells.driven_nodes(cell, pin, netlist)
    inner = [node for node in driven if node not in ports]
    if inner:
        raise CapacitanceError(f"{cell['name']} {pin}: clamping inner nodes {inner}"
                               " needs their DC levels, which the bench does not read yet")
    if driven != [output]:
        raise CapacitanceError(f"{cell['name']} {pin}: no level for {', '.join(driven)}")
    level = cells.evaluate(function, dict(switching, **{pin: 0}))
    volts = cells.pin_swing(cell, output, config) * level
    clamps = [(f"{output.lower()}_held_{key}", f"{volts:.6g}")]
    nodes, loads = connect(switching, "held", extra=driven)
    entry.update(held_label=f"{', '.join(driven)} clamped", held_ports=" ".join(nodes),
                 held_loads=loads, clamps=clamps, kind="clamped")
    return entry


def deck(config, cell, netlist=None, window=None, step=None, cload=LOAD, pins=None):
    ramp, window, step = settings(config, window, step)
    pins = pins or cells.inputs(cell)
    unknown = [pin for pin in pins if pin not in cells.inputs(cell)]
    if unknown:
        raise CapacitanceError(f"{cell['name']} has no input pin {', '.join(unknown)}")
    benches = [bench(cell, pin, config, netlist) for pin in pins]
    frame = {
        "cell": cell["name"], "config": config.name, "models": config.models,
        "section": config.section, "temp": f"{config.temp:g}",
        "options": config.option_line(), "startup": config.startup_text,
        "subckts": [cells.subckt_text(cell["name"], netlist)],
        "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
        "ramp": f"{ramp:.6g}", "window": f"{window:.6g}", "start": f"{START:.6g}",
        "cload": f"{cload:.6g}", "benches": benches,
    }

    # Integrate each measured edge over the window and over its ramp alone
    measures = []
    for entry in benches:
        for copy in ("switch", "held"):
            source = f"v{copy}_{entry['key']}"
            for edge, offset in (("rise", 2), ("fall", 3)):
                begin = START + offset * window
                measures.append((f"q_{copy}_{entry['key']}_{edge}",
                                 f"integ i({source}) from={begin:.6g} to={begin + window:.6g}"))
                measures.append((f"qt_{copy}_{entry['key']}_{edge}",
                                 f"integ i({source}) from={begin:.6g} to={begin + ramp:.6g}"))
    point = session.Point(id="cap", step=f"{step:.6g}", stop=f"{START + 4 * window:.6g}",
                          measures=measures)
    return frame, [point], benches


def measure(config, cell, run_dir, netlist=None, window=None, step=None, store=None,
            pins=None):
    """Capacitances of the input pins, in fF, from one transient."""
    frame, points, benches = deck(config, cell, netlist, window, step, pins=pins)
    values = session.run("capacitance.sp", frame, points, Path(run_dir), store=store)["cap"]
    result = {}
    for entry in benches:
        swing = float(entry["swing"])
        record = {"swing": swing, "switching_state": entry["switching_label"],
                  "held_state": entry["held_label"], "held_kind": entry["kind"]}
        for copy, name in (("switch", "switching"), ("held", "held")):
            for charge, label in (("q", name), ("qt", f"{name}_transition")):
                rise = -values[f"{charge}_{copy}_{entry['key']}_rise"] / swing / FEMTO
                fall = values[f"{charge}_{copy}_{entry['key']}_fall"] / swing / FEMTO
                record[label] = {"rise": rise, "fall": fall}
        result[entry["pin"]] = record
    return result


def liberty_values(record):
    """Rise, fall, mean and Miller part in fF, as written to the Liberty."""
    rise = record["switching"]["rise"]
    fall = record["switching"]["fall"]
    held = (record["held"]["rise"] + record["held"]["fall"]) / 2
    capacitance = (rise + fall) / 2
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": capacitance, "miller_capacitance": capacitance - held}

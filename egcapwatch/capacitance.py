# Input pin capacitance

from pathlib import Path

from . import cells, session, waveform

TRANSITION_SLEW = 0.2e-9
START = 0.1e-9
FEMTO = 1e-15
LOAD = 1e-15
OPPOSITE = {"rise": "fall", "fall": "rise"}


class CapacitanceError(Exception):
    pass


def settings(config, window=None, step=None):
    ramp = edge(config).duration(TRANSITION_SLEW)
    window = window or config.window
    step = step or min(ramp / 100, window / 2000)
    return ramp, window, step


def edge(config):
    return waveform.Edge(config.waveform, config.header)


def stimulus(config, swing, window):
    """PWL text of the pin's four edges, rising first, one window apart."""
    shape = edge(config)
    corners = [0.0, 0.0]
    for number in range(4):
        old, new = (0.0, swing) if number % 2 == 0 else (swing, 0.0)
        corners += shape.corners(START + number * window, TRANSITION_SLEW, old, new)
    return " ".join(f"{value:.9g}" for value in corners)


def bench(cell, pin, config, netlist=None):
    """Switching and held copies of one pin, as the deck template wants them."""
    key = pin.lower()
    ports = cells.port_order(cell["name"], netlist)
    switching, held = cells.side_states(cell, pin)
    swing = cells.pin_swing(cell, pin, config)

    def connect(state, prefix, clamped=()):
        nodes, loads = [], []
        for port in ports + [node for node in clamped if node not in ports]:
            if port == pin:
                nodes.append(f"in_{prefix}_{key}")
            elif port in state:
                nodes.append(cells.tie(cell, port, state[port]))
            elif port in clamped:
                nodes.append(clamp_node(key, clamped.index(port)))
            elif port in cell["pins"]:
                node = f"{port.lower()}_{prefix}_{key}"
                nodes.append(node)
                loads.append(node)
            else:
                nodes.append(port.lower())
        return nodes, loads

    entry = {"pin": pin, "key": key, "swing": f"{swing:.6g}",
             "switching_label": cells.label(switching), "held_cell": cell["name"],
             "zero_miller": cells.miller_zero_by_definition(cell, pin, netlist),
             "bound": output_bound(cell, pin, switching, key, config)}
    nodes, loads = connect(switching, "switch")
    entry["switching_ports"] = " ".join(nodes)
    entry["switching_loads"] = loads

    if held is not None:
        nodes, loads = connect(held, "held")
        entry.update(held_label=f"side state {cells.label(held)}", held_ports=" ".join(nodes),
                     held_loads=loads, clamps=[], kind="held")
        return entry

    # Clamp the nodes that the pin's own devices drive at the switching copy's DC levels
    driven = cells.driven_nodes(cell, pin, netlist)
    inner = [node for node in driven if node not in ports]
    clamps = []
    for number, node in enumerate(driven):
        if node in ports:
            source = f"{node.lower()}_switch_{key}"
        else:
            source = f"xswitch_{key}.{node.lower()}"
        clamps.append({"node": clamp_node(key, number), "name": node, "source": source})
    nodes, loads = connect(switching, "held", clamped=driven)
    entry.update(held_label=f"{', '.join(driven)} clamped", held_ports=" ".join(nodes),
                 held_loads=loads, clamps=clamps, kind="clamped")
    if inner:
        entry["held_cell"] = cells.clamped_name(cell["name"])
        entry["held_subckt"] = cells.subckt_text(cell["name"], netlist, extra_ports=inner)
    return entry


def output_bound(cell, pin, switching, key, config):
    """Output node and delay threshold that end each input edge's bounded charge.

    None where the output does not follow the pin, as on a latch's enable with its data
    held constant, whose edges are bounded by the whole window instead.
    """
    if "latch" in cell and pin != cells.latch_pins(cell)[1]:
        return None
    output = cells.outputs(cell)[0]
    same = cells.sense(cell, pin, switching) == "positive_unate"
    swing = cells.pin_swing(cell, output, config)
    bound = {"node": f"{output.lower()}_switch_{key}"}
    for edge in ("rise", "fall"):
        out_edge = edge if same else OPPOSITE[edge]
        share = config.header[f"output_threshold_pct_{out_edge}"] / 100
        bound[edge] = {"edge": out_edge, "level": share * swing}
    return bound


def clamp_node(key, number):
    return f"clamp_{key}_{number + 1}"


def deck(config, cell, netlist=None, window=None, step=None, cload=LOAD, pins=None):
    ramp, window, step = settings(config, window, step)
    pins = pins or cells.inputs(cell)
    unknown = [pin for pin in pins if pin not in cells.inputs(cell)]
    if unknown:
        raise CapacitanceError(f"{cell['name']} has no input pin {', '.join(unknown)}")
    benches = [bench(cell, pin, config, netlist) for pin in pins]
    for entry in benches:
        entry["pwl"] = stimulus(config, float(entry["swing"]), window)
    subckts = [cells.subckt_text(cell["name"], netlist)]
    subckts += sorted({entry["held_subckt"] for entry in benches if "held_subckt" in entry})
    frame = {
        "cell": cell["name"], "config": config.name, "models": config.models,
        "section": config.section, "temp": f"{config.temp:g}",
        "options": config.option_line(), "startup": config.startup_text,
        "subckts": subckts,
        "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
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

    # Bound each switching edge where the output crosses its delay threshold
    for entry in benches:
        bound = entry["bound"]
        if bound is None:
            continue
        for edge, offset in (("rise", 2), ("fall", 3)):
            begin = START + offset * window
            crossing = f"t_{entry['key']}_{edge}"
            measures += [
                (crossing, f"when v({bound['node']})={bound[edge]['level']:.6g}"
                           f" {bound[edge]['edge']}=1 from={begin:.6g} to={begin + window:.6g}"),
                (f"vb_{entry['key']}_{edge}", f"find v(in_switch_{entry['key']}) at={crossing}"),
                (f"qb_switch_{entry['key']}_{edge}",
                 f"integ i(vswitch_{entry['key']}) from={begin:.6g} to={crossing}")]
    # Read each clamp's level from an operating point before the first edge, then hold it
    holds = []
    for entry in benches:
        for clamp in entry["clamps"]:
            level = f"level_{clamp['node']}"
            holds += [f"let {level} = v({clamp['source']})",
                      f"alter v{clamp['node']} dc = $&{level}"]
            measures.append((level, f"find v({clamp['node']}) at={START:.6g}"))
    point = session.Point(id="cap", step=f"{step:.6g}", stop=f"{START + 4 * window:.6g}",
                          measures=measures, commands=["op"] + holds if holds else [])
    return frame, [point], benches


def measure(config, cell, run_dir, netlist=None, window=None, step=None, store=None,
            pins=None):
    """Capacitances of the input pins, in fF, from one transient."""
    frame, points, benches = deck(config, cell, netlist, window, step, pins=pins)
    values = session.run("capacitance.sp", frame, points, Path(run_dir), store=store)["cap"]
    window = settings(config, window, step)[1]
    result = {}
    for entry in benches:
        swing = float(entry["swing"])
        record = {"swing": swing, "switching_state": entry["switching_label"],
                  "held_state": entry["held_label"], "held_kind": entry["kind"],
                  "miller_zero_by_definition": entry["zero_miller"],
                  "clamp_levels": {clamp["name"]: values[f"level_{clamp['node']}"]
                                   for clamp in entry["clamps"]}}
        for copy, name in (("switch", "switching"), ("held", "held")):
            for charge, label in (("q", name), ("qt", f"{name}_transition")):
                rise = -values[f"{charge}_{copy}_{entry['key']}_rise"] / swing / FEMTO
                fall = values[f"{charge}_{copy}_{entry['key']}_fall"] / swing / FEMTO
                record[label] = {"rise": rise, "fall": fall}
        record.update(bounded(entry, values, record["switching"], swing, window))
        record["miller_measured"] = miller_measured(record)
        result[entry["pin"]] = record
    return result


def bounded(entry, values, whole, swing, window):
    """Switching charge of each edge up to the output's delay threshold, in fF.

    The charge is divided by the input's change up to the crossing, the whole swing
    where the output crosses after the ramp. Without a bound the whole edge counts.
    """
    key = entry["key"]
    if entry["bound"] is None:
        return {"switching_bounded": dict(whole), "bound": None}
    found, bound = {}, {}
    for edge, offset, start, sign in (("rise", 2, 0.0, -1), ("fall", 3, swing, 1)):
        begin = START + offset * window
        crossing = values[f"t_{key}_{edge}"]
        change = abs(values[f"vb_{key}_{edge}"] - start)
        if not begin < crossing <= begin + window or not 0 < change <= swing * (1 + 1e-6):
            raise CapacitanceError(f"{entry['pin']} {edge}: output crossing at {crossing:g} s"
                                   f" with the input moved {change:g} V is outside the edge")
        found[edge] = values[f"qb_switch_{key}_{edge}"] * sign / change / FEMTO
        bound[edge] = {"delay": crossing - begin, "input_share": min(change / swing, 1.0)}
    return {"switching_bounded": found, "bound": bound}


def liberty_values(record):
    """Rise, fall, mean and Miller part in fF, as written to the Liberty."""
    rise = record["switching_bounded"]["rise"]
    fall = record["switching_bounded"]["fall"]
    capacitance = (rise + fall) / 2
    miller = 0.0 if record["miller_zero_by_definition"] else miller_measured(record)
    return {"rise_capacitance": rise, "fall_capacitance": fall,
            "capacitance": capacitance, "miller_capacitance": miller}


def miller_measured(record):
    """Whole-edge switching mean less held mean, whatever the definition says."""
    switching = (record["switching"]["rise"] + record["switching"]["fall"]) / 2
    return switching - (record["held"]["rise"] + record["held"]["fall"]) / 2

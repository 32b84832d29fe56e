# Cell logic, side states and netlists

import itertools
import re

from . import kit

SUPPLY_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground",
                "nwell", "pwell", "deepnwell", "deeppwell")
TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


class CellError(Exception):
    pass


# Liberty function strings

def _tokens(text):
    tokens = []
    for word, symbol in TOKEN.findall(text):
        if word:
            tokens.append(word)
        elif symbol.strip():
            tokens.append(symbol)
    return tokens


def evaluate(function, values):
    """Evaluate a Liberty function string for a dict of pin values (0 or 1)."""
    tokens = _tokens(function)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f"function {function!r} ends early")
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            result = not primary()
        elif token == "(":
            result = either()
            if take() != ")":
                raise CellError(f"unbalanced parentheses in {function!r}")
        elif token in ("0", "1"):
            result = token == "1"
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in values:
                raise CellError(f"function {function!r} names unknown pin {token}")
            result = bool(values[token])
        else:
            raise CellError(f"unexpected {token!r} in {function!r}")
        while peek() == "'":
            take()
            result = not result
        return result

    def exclusive():
        result = primary()
        while peek() == "^":
            take()
            result = result != primary()
        return result

    def both():
        result = exclusive()
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            result = exclusive() and result
        return result

    def either():
        result = both()
        while peek() in ("|", "+"):
            take()
            result = both() or result
        return result

    result = either()
    if position != len(tokens):
        raise CellError(f"trailing text in {function!r}")
    return int(result)


def inputs(cell):
    return [name for name, pin in cell["pins"].items() if pin["direction"] == "input"]


def outputs(cell):
    return [name for name, pin in cell["pins"].items() if pin["direction"] == "output"]


def output_function(cell):
    found = [(name, cell["pins"][name]["function"]) for name in outputs(cell)
             if "function" in cell["pins"][name]]
    if len(found) != 1:
        raise CellError(f"{cell['name']}: expected one output with a function")
    return found[0]


def side_states(cell, pin):
    """Return (switching, held) assignments of the other inputs for a pin.

    The switching state is the first in which the output follows the pin, the
    held state the first in which it does not. Held is None where every state
    switches, as on a single-input cell.
    """
    if "latch" in cell:
        return latch_side_states(cell, pin)
    _, function = output_function(cell)
    others = [name for name in inputs(cell) if name != pin]
    switching = held = None
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        low = evaluate(function, dict(state, **{pin: 0}))
        high = evaluate(function, dict(state, **{pin: 1}))
        if low != high and switching is None:
            switching = state
        if low == high and held is None:
            held = state
    if switching is None:
        raise CellError(f"{cell['name']}: the output never follows {pin}")
    return switching, held


def latch_side_states(cell, pin):
    """Side states of a latch's pins, from its enable and data_in.

    The data pin switches the output with the enable asserted and is held with it
    deasserted. The enable can make the output follow a constant data level only
    once, so both of its states keep the data pin constant, high while switching
    and low while held, and its Miller part rests on the nodes that it drives.
    """
    enable, data = latch_pins(cell)
    if pin == data:
        return {enable: 1}, {enable: 0}
    if pin == enable:
        return {data: 1}, {data: 0}
    raise CellError(f"{cell['name']}: {pin} is neither the latch's enable nor its data")


def latch_pins(cell):
    latch = cell.get("latch", {})
    enable, data = latch.get("enable"), latch.get("data_in")
    if not enable or not data or not re.fullmatch(r"\w+", enable) or data not in inputs(cell):
        raise CellError(f"{cell['name']}: a latch needs a plain enable and a data_in input")
    if enable not in inputs(cell):
        raise CellError(f"{cell['name']}: latch enable {enable} is not an input")
    return enable, data


def sense(cell, pin, state):
    if "latch" in cell:
        enable, data = latch_pins(cell)
        if pin == data and state.get(enable) == 1:
            return "positive_unate"
        raise CellError(f"{cell['name']}: {pin} does not pass to the output in {state}")
    _, function = output_function(cell)
    low = evaluate(function, dict(state, **{pin: 0}))
    high = evaluate(function, dict(state, **{pin: 1}))
    if low == high:
        raise CellError(f"{cell['name']}: {pin} does not switch the output in {state}")
    return "positive_unate" if high > low else "negative_unate"


def label(state):
    return ", ".join(f"{k}={v}" for k, v in state.items()) or "none"


# Supplies

def supplies(cell, config):
    """(node, volts) for every pg_pin, from the configuration's voltage_map."""
    result = []
    for name, pg in cell["pg_pins"].items():
        if pg.get("pg_type") not in SUPPLY_TYPES:
            raise CellError(f"{cell['name']}: pg_pin {name} has type {pg.get('pg_type')}")
        result.append((name.lower(), config.volts(pg["voltage_name"])))
    return result


def pin_swing(cell, pin, config):
    """Volts of the related power pin of a signal pin."""
    related = cell["pins"][pin].get("related_power_pin")
    if related is None or related not in cell["pg_pins"]:
        raise CellError(f"{cell['name']}: {pin} has no related power pin")
    return config.volts(cell["pg_pins"][related]["voltage_name"])


def pin_ground(cell, pin):
    related = cell["pins"][pin].get("related_ground_pin")
    if related is None or related not in cell["pg_pins"]:
        raise CellError(f"{cell['name']}: {pin} has no related ground pin")
    return related.lower()


def tie(cell, pin, level):
    """Node that holds a side input at a logic level."""
    if level:
        return cell["pins"][pin]["related_power_pin"].lower()
    return pin_ground(cell, pin)


# Netlist into deck

def devices(name, netlist=None):
    ports, body = kit.read_subckt(name, netlist)
    return ports, [kit.parse_device(line) for line in body]


def clamped_name(name):
    return f"{name}__clamped"


def subckt_text(name, netlist=None, extra_ports=()):
    """The cell's subcircuit as the deck sees it, with inner nodes made ports if asked.

    A copy with extra ports is named apart, so both can sit in one deck.
    """
    ports, parts = devices(name, netlist)
    inner = {node for device in parts for node in (device["drain"], device["source"])}
    unknown = [node for node in extra_ports if node not in inner or node in ports]
    if unknown:
        raise CellError(f"{name}: {', '.join(unknown)} is not an inner node")
    title = clamped_name(name) if extra_ports else name
    lines = [f".subckt {title} {' '.join(list(ports) + list(extra_ports))}"]
    for device in parts:
        params = " ".join(f"{k}={v}" for k, v in device["params"].items())
        lines.append(f"{device['name']} {device['drain']} {device['gate']} {device['source']}"
                     f" {device['bulk']} {device['model']} {params}")
    lines.append(f".ends {title}")
    return "\n".join(lines)


def driven_nodes(cell, pin, netlist=None):
    """Drain and source nodes of the devices whose gate is the pin, supplies left out."""
    _, parts = devices(cell["name"], netlist)
    rails = set(cell["pg_pins"])
    nodes = []
    for device in parts:
        if device["gate"] != pin:
            continue
        for node in (device["drain"], device["source"]):
            if node not in rails and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise CellError(f"{cell['name']}: no device gated by {pin} drives a node")
    return nodes


def miller_zero_by_definition(cell, pin, netlist=None):
    """True where every node that the pin's own devices drive is driven by them alone.

    Such a node ends at a level set by the pin only, so it ends at the same level in
    the switching and the held state, and the Miller part is exactly zero. A pin with
    no held state has its nodes clamped instead, so this never holds for it.
    """
    _, held = side_states(cell, pin)
    if held is None:
        return False
    _, parts = devices(cell["name"], netlist)
    for node in driven_nodes(cell, pin, netlist):
        for device in parts:
            if node in (device["drain"], device["source"]) and device["gate"] != pin:
                return False
    return True


def port_order(name, netlist=None):
    ports, _ = kit.read_subckt(name, netlist)
    return ports

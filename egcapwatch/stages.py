# Channel-connected stages

import math
from collections import deque
from dataclasses import dataclass

import numpy

from . import kit

SIZES = ("w", "l", "nf", "m")
KINDS = (("n", "nfet"), ("p", "pfet"))


class StageError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    kind: str
    w: float
    l: float
    nf: float = 1.0
    m: float = 1.0
    params: tuple = ()

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple
    capacitors: tuple


@dataclass(frozen=True)
class Stage:
    output: str
    devices: tuple
    inputs: tuple
    nodes: tuple
    high: tuple
    low: tuple
    supply: float


@dataclass(frozen=True)
class Event:
    output: str
    edge: str
    trigger: str
    trigger_edge: str
    on: tuple
    path: tuple
    fighting: tuple
    rail: str
    supply: float


# Netlist reading

def _unparsed(cell, text, reason=None):
    message = f"{cell}: unparsed netlist line: {text!r}"
    return StageError(f"{message} ({reason})" if reason else message)


def _number(cell, text, field):
    try:
        value = kit.spice_number(field)
    except kit.KitError:
        raise _unparsed(cell, text, f"unreadable number {field!r}") from None
    if not math.isfinite(value):
        raise _unparsed(cell, text, f"unreadable number {field!r}")
    return value


def _device(cell, text, fields):
    if len(fields) < 6:
        raise _unparsed(cell, text, "too few fields")
    name, drain, gate, source, bulk, model = fields[:6]
    values = {}
    for field in fields[6:]:
        key, equals, number = field.partition("=")
        key = key.lower()
        if not equals or not key or not number or key in values:
            raise _unparsed(cell, text, f"unreadable parameter {field!r}")
        values[key] = _number(cell, text, number)
    for key in ("w", "l"):
        if key not in values:
            raise _unparsed(cell, text, f"no {key}")
    w, l, nf, m = (values.pop(key, 1.0) for key in SIZES)
    if w <= 0 or l <= 0 or nf < 1 or m <= 0:
        raise _unparsed(cell, text, "unusable size")
    kinds = [kind for kind, word in KINDS if word in model.lower()]
    if len(kinds) != 1:
        raise StageError(f"{cell}: device {name} has model {model}, which is not"
                         " a single nfet or pfet")
    return Device(name, drain, gate, source, bulk, model, kinds[0], w, l, nf, m,
                  tuple(sorted(values.items())))


def read(name, path=None):
    """The devices and capacitors of one subcircuit of the kit netlist."""
    try:
        ports, body = kit.read_subckt(name, path)
    except (kit.KitError, OSError) as error:
        raise StageError(f"{name}: {error}") from error
    found, capacitors, names = [], [], set()
    for line in body:
        text = line.strip()
        fields = text.split()
        letter = fields[0][0].upper()
        if letter == "X":
            item = _device(name, text, fields)
            found.append(item)
        elif letter == "C":
            if len(fields) != 4:
                raise _unparsed(name, text, "a capacitor takes two nodes and a value")
            item = Capacitor(fields[0], fields[1], fields[2], _number(name, text, fields[3]))
            if item.value < 0:
                raise _unparsed(name, text, "negative capacitance")
            capacitors.append(item)
        else:
            raise _unparsed(name, text)
        if item.name in names:
            raise _unparsed(name, text, f"{item.name} is named twice")
        names.add(item.name)
    return Netlist(name, tuple(ports), tuple(found), tuple(capacitors))


# Stages

def _volts(rails):
    bad = [node for node, value in rails.items() if not isinstance(value, (int, float))
           or not math.isfinite(value) or value < 0]
    if bad or not rails:
        raise StageError(f"rails need a voltage of 0 V or more: {dict(rails)}")
    return {node: float(value) for node, value in rails.items()}


def stages(netlist, rails):
    """One stage per output node of every channel-connected group, by output name."""
    volts = _volts(rails)
    parent = {}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    # Join devices through their non-rail channel nodes
    for device in netlist.devices:
        ends = [node for node in device.channel if node not in volts]
        for node in ends:
            parent.setdefault(node, node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    groups = {}
    for device in netlist.devices:
        ends = [node for node in device.channel if node not in volts]
        if ends:
            groups.setdefault(root(ends[0]), []).append(device)

    gates = {device.gate for device in netlist.devices}
    found = []
    for members in groups.values():
        nodes = sorted({node for device in members for node in device.channel
                        if node not in volts})
        outputs = [node for node in nodes if node in netlist.ports or node in gates]
        if not outputs:
            continue
        touched = {node for device in members for node in device.channel if node in volts}
        high = sorted(node for node in touched if volts[node] > 0)
        low = sorted(node for node in touched if volts[node] == 0)
        where = f"{netlist.name}: stage of {', '.join(outputs)}"
        if len({volts[node] for node in high}) > 1:
            raise StageError(f"{where} touches high rails at different voltages: "
                             + ", ".join(f"{node} {volts[node]:g} V" for node in high))
        if not high or not low:
            raise StageError(f"{where} reaches no {'ground' if high else 'high rail'}")
        for output in outputs:
            found.append(Stage(output, tuple(sorted(device.name for device in members)),
                               tuple(sorted({device.gate for device in members})),
                               tuple(nodes), tuple(high), tuple(low), volts[high[0]]))
    return sorted(found, key=lambda stage: stage.output)


# Resistor networks

def effective_resistance(devices, output, rails_side, resistance):
    """Ohms from output to the rails of one side tied together, m devices in parallel."""
    side = set(rails_side)
    if not side or output in side:
        raise StageError(f"{output}: needs a separate, non-empty set of rails")
    links = {}
    for device in devices:
        try:
            ohms = float(resistance(device))
        except (TypeError, ValueError):
            ohms = math.nan
        if not math.isfinite(ohms) or ohms <= 0:
            raise StageError(f"{device.name}: resistance is not a positive number of ohms")
        for one, other in (device.channel, device.channel[::-1]):
            links.setdefault(one, []).append((other, device.m / ohms))

    # Find the nodes joined to the output short of the rails
    free, queue, reached = {output: 0}, deque([output]), False
    while queue:
        for neighbour, _ in links.get(queue.popleft(), ()):
            if neighbour in side:
                reached = True
            elif neighbour not in free:
                free[neighbour] = len(free)
                queue.append(neighbour)
    if not reached:
        return math.inf

    # Solve the nodal equations for one ampere into the output
    matrix = numpy.zeros((len(free), len(free)))
    for node, row in free.items():
        for neighbour, conductance in links.get(node, ()):
            matrix[row, row] += conductance
            if neighbour in free:
                matrix[row, free[neighbour]] -= conductance
    current = numpy.zeros(len(free))
    current[0] = 1.0
    return float(numpy.linalg.solve(matrix, current)[0])


def _on_path(devices, output, side, rails):
    """Devices on some simple path from output to the side, found as the biconnected
    block that holds a virtual edge from the output to the tied rails."""
    terminal = object()
    edges = [(output, terminal, None)]
    for device in devices:
        if any(node in rails and node not in side for node in device.channel):
            continue
        one, other = (terminal if node in side else node for node in device.channel)
        if one is not other:
            edges.append((one, other, device.name))
    adjacency = {}
    for number, (one, other, _) in enumerate(edges):
        adjacency.setdefault(one, []).append((other, number))
        adjacency.setdefault(other, []).append((one, number))

    index, low, stack, blocks = {}, {}, [], []

    def visit(node, arrival):
        index[node] = low[node] = len(index)
        for neighbour, number in adjacency[node]:
            if number == arrival:
                continue
            if neighbour not in index:
                stack.append(number)
                visit(neighbour, number)
                low[node] = min(low[node], low[neighbour])
                if low[neighbour] >= index[node]:
                    block = set()
                    while not block or number not in block:
                        block.add(stack.pop())
                    blocks.append(block)
            elif index[neighbour] < index[node]:
                stack.append(number)
                low[node] = min(low[node], index[neighbour])

    visit(output, None)
    block = next(block for block in blocks if 0 in block)
    return sorted(edges[number][2] for number in block if number)


# Switch-level evaluation

def _edge(level):
    return "rise" if level else "fall"


def _conducts(device, state):
    level = state.get(device.gate)
    return None if level is None else level == (device.kind == "n")


class _Bench:
    def __init__(self, netlist, stage_list, rails, resistance):
        self.cell = netlist.name
        self.volts = _volts(rails)
        self.stages = list(stage_list)
        self.resistance = resistance
        self.devices = {device.name: device for device in netlist.devices}
        if any(name not in self.devices for stage in self.stages for name in stage.devices):
            raise StageError(f"{self.cell}: the stages name devices not in its netlist")
        outputs = {stage.output for stage in self.stages}
        self.inputs = sorted({node for stage in self.stages for node in stage.inputs}
                             - outputs - set(self.volts))
        self.fanout = {}
        for stage in self.stages:
            for node in stage.inputs:
                self.fanout.setdefault(node, []).append(stage)

    def levels(self, given):
        if sorted(given) != self.inputs or any(level not in (0, 1) for level in given.values()):
            raise StageError(f"{self.cell}: levels {dict(given)} must set each of"
                             f" {', '.join(self.inputs)} to 0 or 1")
        return {pin: int(level) for pin, level in given.items()}

    def strength(self, devices, output, side):
        usable = [device for device in devices
                  if not any(node in self.volts and node not in side for node in device.channel)]
        return effective_resistance(usable, output, side, self.resistance)

    def evaluate(self, stage, state):
        """(level, problem) of a stage output, problem naming why it cannot be decided."""
        members = [self.devices[name] for name in stage.devices]
        on = [device for device in members if _conducts(device, state)]
        maybe = [device for device in members if _conducts(device, state) is not False]
        output, high, low = stage.output, set(stage.high), set(stage.low)
        up, down = (bool(_on_path(on, output, side, self.volts)) for side in (high, low))
        up_maybe, down_maybe = (bool(_on_path(maybe, output, side, self.volts))
                                for side in (high, low))

        # Decide by paths alone while one side is shut
        if up and not down_maybe:
            return 1, None
        if down and not up_maybe:
            return 0, None
        if not up_maybe and not down_maybe:
            return state.get(output), None
        if not up and not down:
            return None, None

        # Let a definite side win only against every possible path of the other
        if self.resistance is None:
            return None, "contention with no resistance function to resolve it"
        for level, side, other, sure in ((1, high, low, up), (0, low, high, down)):
            if sure:
                mine = self.strength(on, output, side)
                theirs = self.strength(maybe, output, other)
                if mine < theirs and not math.isclose(mine, theirs, rel_tol=1e-9):
                    return level, None
        if len(maybe) == len(on):
            return None, "contention between sides of equal strength"
        return None, None

    def settle(self, given, state=None):
        current = {stage.output: (state or {}).get(stage.output) for stage in self.stages}
        current.update({node: int(value > 0) for node, value in self.volts.items()})
        current.update(self.levels(given))
        limit = 4 * max(len(self.stages), 1)
        for _ in range(limit):
            changed, problems = [], {}
            for stage in self.stages:
                level, problem = self.evaluate(stage, current)
                if problem:
                    problems[stage.output] = problem
                elif level != current[stage.output]:
                    current[stage.output] = level
                    changed.append(stage.output)
            if changed:
                continue
            problems.update({stage.output: "unknown" for stage in self.stages
                             if current[stage.output] is None and stage.output not in problems})
            if problems:
                raise StageError(f"{self.cell}: no steady state at {dict(given)}: "
                                 + "; ".join(f"{node} {why}" for node, why in problems.items()))
            return current
        raise StageError(f"{self.cell}: no steady state at {dict(given)} after {limit} passes,"
                         f" still switching: {', '.join(changed)}")

    def event(self, stage, state, level, trigger, trigger_edge):
        members = [self.devices[name] for name in stage.devices]
        on = [device for device in members if _conducts(device, state)]
        new, old = (stage.high, stage.low) if level else (stage.low, stage.high)
        path = _on_path(on, stage.output, set(new), self.volts)
        reached = sorted({node for name in path for node in self.devices[name].channel
                          if node in new})
        if len(reached) != 1:
            raise StageError(f"{self.cell}: {stage.output} {_edge(level)} reaches"
                             f" {', '.join(reached) or 'no rail'}, not one rail")
        return Event(stage.output, _edge(level), trigger, trigger_edge,
                     tuple(sorted(device.name for device in on)), tuple(path),
                     tuple(_on_path(on, stage.output, set(old), self.volts)),
                     reached[0], stage.supply)


def settle(netlist, stage_list, rails, levels, state=None, *, resistance=None):
    """Levels of every rail, input and stage output in the steady state."""
    return _Bench(netlist, stage_list, rails, resistance).settle(levels, state)


def events(netlist, stage_list, rails, sequence, resistance=None):
    """Stage switchings, in order, caused by the last step of a sequence of input levels."""
    bench = _Bench(netlist, stage_list, rails, resistance)
    sequence = list(sequence)
    if len(sequence) < 2:
        raise StageError(f"{bench.cell}: an edge needs at least two steps of input levels")
    state = None
    for given in sequence[:-1]:
        state = bench.settle(given, state)
    before, after = bench.levels(sequence[-2]), bench.levels(sequence[-1])
    edges = [pin for pin in after if after[pin] != before[pin]]
    if not edges:
        raise StageError(f"{bench.cell}: the last step changes no input")

    # Propagate node by node, every fanout seeing the levels as the node is taken
    current = dict(state)
    current.update(after)
    queue = deque((pin, _edge(after[pin])) for pin in edges)
    found, switched = [], set()
    while queue:
        node, edge = queue.popleft()
        moment = dict(current)
        for stage in bench.fanout.get(node, ()):
            level, problem = bench.evaluate(stage, moment)
            if problem or level is None:
                raise StageError(f"{bench.cell}: {stage.output} after {node} {edge}:"
                                 f" {problem or 'unknown'}")
            if level == moment[stage.output]:
                continue

            # A node that switches twice is a glitch or an oscillation, which has no
            # single first-order delay, so it is refused.
            if stage.output in switched:
                raise StageError(f"{bench.cell}: {stage.output} switches twice after"
                                 f" {', '.join(edges)} change (glitch or oscillation)")
            switched.add(stage.output)
            found.append(bench.event(stage, moment, level, node, edge))
            current[stage.output] = level
            queue.append((stage.output, _edge(level)))

    # Hold the propagated state to the steady state from the same start
    steady = bench.settle(sequence[-1], state)
    differ = [stage.output for stage in bench.stages
              if steady[stage.output] != current[stage.output]]
    if differ:
        raise StageError(f"{bench.cell}: propagation after {', '.join(edges)} ends away from"
                         f" the steady state at {', '.join(differ)} (a race)")
    return found

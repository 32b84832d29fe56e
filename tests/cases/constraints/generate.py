#!/usr/bin/env python3
# Standalone latch constraint decks

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from liberty.parser import parse_liberty  # noqa: E402

from driver_edge import (WAVEFORM, EdgeError, crossing, driver_edge, edge_corners,  # noqa: E402
                         slew_thresholds)
from egcapwatch import arcs, cells, config as config_module, kit  # noqa: E402

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
FOLDER = Path(__file__).resolve().parent
GENERATOR = "tests/cases/constraints/generate.py"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
ENABLE, DATA, OUTPUT = "SLEEP_B", "D", "Q"
SETUP, HOLD, PULSE = "setup_falling", "hold_falling", "min_pulse_width"
KINDS = (SETUP, HOLD, PULSE)
SHORT = {SETUP: "setup", HOLD: "hold", PULSE: "pulse"}
TABLES = {SETUP: ("rise_constraint", "fall_constraint"),
          HOLD: ("rise_constraint", "fall_constraint"),
          PULSE: ("rise_constraint",)}

# Fixed points probed beside the grid points: name, configuration, timing type, table,
# SLEEP_B slew and D slew in ns. Each is judged at the table's bilinear value there.
FIXED = (("hold_rise_edge1", "signoff-typical", HOLD, "rise_constraint", 0.2024, 0.2823),
         ("hold_rise_edge2", "signoff-typical", HOLD, "rise_constraint", 0.1624, 1.288),
         ("hold_rise_edge3", "slow-hot", HOLD, "rise_constraint", 0.9162, 1.489),
         ("hold_rise_edge4", "fast-cold", HOLD, "rise_constraint", 0.1624, 1.288),
         ("setup_rise_edge1", "signoff-typical", SETUP, "rise_constraint", 0.2823, 0.4665),
         ("setup_rise_edge2", "slow-hot", SETUP, "rise_constraint", 0.9162, 1.202),
         ("setup_rise_edge3", "fast-cold", SETUP, "rise_constraint", 0.1624, 1.288))

# Pass criterion
DEGRADATION = 1.1
SETTLED_SHARE = 0.02
GLITCH_SHARE = 0.2
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR = 0.002
THRESHOLD_PCT = 50.0
THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall")
FAR_KEYS = {"rise": "slew_upper_threshold_pct_rise", "fall": "slew_lower_threshold_pct_fall"}

# Waveform timing in s
START = 0.1e-9
SETTLE = 1e-9
GAP = 0.3e-9
FAR = 0.5e-9
MARK_RAMP = 10e-12
TAIL = 20e-12
STEP = 1e-12

# Probe margins are written in ns to a femtosecond
MARGIN_DIGITS = 6


class DeckError(Exception):
    pass


def seconds(value):
    return f"{value:.10g}"


def library_path(config_name, root=ROOT):
    return Path(root) / "liberty" / config_name / f"egcapwatch__{config_name}.lib"


def deck_path(config_name):
    return FOLDER / f"{config_name}.sp"


def models_path(config):
    root = kit.pdk_root().resolve()
    path = Path(config.models).resolve()
    if not path.is_relative_to(root):
        raise DeckError(f"{config.name}: model library {path} is not under {root}")
    return f"pdk/{path.relative_to(root).as_posix()}"


def tolerance(value):
    """Half-width of the agreement band around a constraint in ns."""
    return max(TOLERANCE_SHARE * abs(value), TOLERANCE_FLOOR)


def probe_ends(value):
    """The late (passing) and early (failing) ends of the band in ns."""
    band = tolerance(value)
    return round(value + band, MARGIN_DIGITS), round(value - band, MARGIN_DIGITS)


# Written library

def read_constraints(path, thresholds):
    """{timing type: {table: table}} of the latch in a written library, or None without it.

    thresholds maps each threshold attribute that the deck uses to its percentage,
    which the written library must state.
    """
    library = parse_liberty(Path(path).read_text())
    found = [cell for cell in library.get_groups("cell") if kit.plain(cell.args[0]) == LATCH]
    if not found:
        return None

    # Check the units and thresholds that the tables are written in
    if kit.plain(library.get_attribute("time_unit")) != "1ns":
        raise DeckError(f"{path}: time_unit is not 1ns")
    for key, pct in thresholds.items():
        written = library.get_attribute(key)
        if written is None or kit.number(written) != pct:
            raise DeckError(f"{path}: {key} is {kit.plain(written)}, not {pct:g}")
    if len(found) > 1:
        raise DeckError(f"{path}: {LATCH} is written {len(found)} times")
    groups = {}
    for pin in found[0].get_groups("pin"):
        pin_name = kit.plain(pin.args[0])
        for timing in pin.get_groups("timing"):
            kind = (kit.plain(timing.get_attribute("timing_type"))
                    if "timing_type" in timing else "combinational")
            if kind not in KINDS:
                continue
            related = kit.plain(timing.get_attribute("related_pin"))
            expected = (ENABLE, ENABLE) if kind == PULSE else (DATA, ENABLE)
            if (pin_name, related) != expected:
                raise DeckError(f"{path}: {kind} on {pin_name} against {related}, expected"
                                f" {expected[0]} against {expected[1]}")
            if kind in groups:
                raise DeckError(f"{path}: {LATCH} holds {kind} twice")
            names = sorted(group.group_name for group in timing.groups)
            if names != sorted(TABLES[kind]):
                raise DeckError(f"{path}: {kind} holds {names}, expected"
                                f" {sorted(TABLES[kind])}")
            tables = {name: kit.table(timing.get_group(name)) for name in TABLES[kind]}
            for name, table in tables.items():
                if bool(table["index_2"]) == (kind == PULSE):
                    raise DeckError(f"{path}: {kind} {name} has the wrong number of axes")
            groups[kind] = tables
    if set(groups) != set(KINDS):
        raise DeckError(f"{path}: {LATCH} holds {sorted(groups)}; a latch is written with"
                        f" {', '.join(KINDS)} or left out")
    return groups


def middle(index):
    """The middle breakpoint's position, the lower one of an even count, never the first."""
    return max(1, (len(index) - 1) // 2)


def points(groups):
    """Two grid points a table: the first breakpoint of both axes and the middle one."""
    found = []
    for kind in KINDS:
        for table_name, table in groups.get(kind, {}).items():
            edge = table_name.split("_")[0]
            first_axis = table["index_1"]
            second_axis = table["index_2"]
            if len(first_axis) < 2 or (second_axis and len(second_axis) < 2):
                raise DeckError(f"{kind} {table_name}: fewer than two breakpoints an axis")
            for where, row in (("first", 0), ("middle", middle(first_axis))):
                if kind == PULSE:
                    related, constrained = first_axis[row], None
                    value = table["values"][0][row]
                else:
                    column = 0 if where == "first" else middle(second_axis)
                    related, constrained = first_axis[row], second_axis[column]
                    value = table["values"][row][column]
                late, early = probe_ends(value)
                found.append({"name": f"{SHORT[kind]}_{edge}_{where}", "kind": kind,
                              "table": table_name, "edge": edge, "related": related,
                              "constrained": constrained, "value": value, "late": late,
                              "early": early})
    return found


def fixed_points(groups, config_name, rows=FIXED):
    """The fixed rows of one configuration, each at the table's bilinear value."""
    found = []
    for name, row_config, kind, table_name, related, constrained in rows:
        if row_config != config_name:
            continue
        table = groups.get(kind, {}).get(table_name)
        if table is None or not table["index_2"]:
            raise DeckError(f"{name}: {config_name} holds no two-axis {kind} {table_name}")

        # Refuse a row that the table would extrapolate to
        for axis, slew, pin in (("index_1", related, ENABLE), ("index_2", constrained, DATA)):
            index = table[axis]
            if not index[0] <= slew <= index[-1]:
                raise DeckError(f"{name}: {pin} slew {slew:g} ns lies outside {kind}"
                                f" {table_name} {axis}, {index[0]:g} to {index[-1]:g} ns")

        value = arcs.interpolate(table["index_1"], table["index_2"], table["values"], related,
                                 constrained)
        late, early = probe_ends(value)
        found.append({"name": name, "kind": kind, "table": table_name,
                      "edge": table_name.split("_")[0], "related": related,
                      "constrained": constrained, "value": value, "late": late,
                      "early": early})
    return found


# Waveforms

class Latch:
    """Pins, swings, thresholds and load of the latch at one configuration."""

    def __init__(self, config):
        cell = config.cells[LATCH]
        header = config.header
        self.config, self.cell = config, cell
        latch = cell.get("latch", {})
        if (latch.get("enable"), latch.get("data_in")) != (ENABLE, DATA):
            raise DeckError(f"{LATCH}: expected enable {ENABLE} and data {DATA}, the kit"
                            f" gives {latch.get('enable')} and {latch.get('data_in')}")
        outputs = [name for name, pin in cell["pins"].items() if pin["direction"] == "output"]
        if outputs != [OUTPUT]:
            raise DeckError(f"{LATCH}: expected the one output {OUTPUT}, found {outputs}")

        # Thresholds and units that the definitions assume
        for key in THRESHOLD_KEYS:
            if header[key] != THRESHOLD_PCT:
                raise DeckError(f"{config.name}: {key} is {header[key]:g}, not"
                                f" {THRESHOLD_PCT:g}")
        if header["slew_derate_from_library"] != 1.0:
            raise DeckError(f"{config.name}: slew_derate_from_library other than 1")
        if header["time_unit"] != "1ns" or header["capacitive_load_unit"] != [1.0, "pf"]:
            raise DeckError(f"{config.name}: units {header['time_unit']} and"
                            f" {header['capacitive_load_unit']}, expected 1ns and 1 pf")
        self.share = THRESHOLD_PCT / 100

        # Take Q's far slew thresholds from the header, each between 50% and its rail
        self.far_pct = {}
        for edge, key in FAR_KEYS.items():
            pct = header.get(key)
            low, high = (THRESHOLD_PCT, 100.0) if edge == "rise" else (0.0, THRESHOLD_PCT)
            if not isinstance(pct, float) or not low < pct < high:
                raise DeckError(f"{config.name}: {key} is {pct}, not between {low:g} and"
                                f" {high:g}")
            self.far_pct[edge] = pct
        self.thresholds = dict.fromkeys(THRESHOLD_KEYS, THRESHOLD_PCT)
        self.thresholds.update({FAR_KEYS[edge]: pct for edge, pct in self.far_pct.items()})

        # Scale the driver edge to one slew between the slew thresholds
        try:
            self.shape = driver_edge(header)
            self.slew_pct = [share * 100 for share in slew_thresholds(header)]
        except EdgeError as error:
            raise DeckError(f"{config.name}: {error}") from error
        self.length = self.shape[-1][0]
        self.to_threshold = {"rise": crossing(self.shape, self.share),
                             "fall": crossing(self.shape, 1 - self.share)}

        self.swing_enable = cells.pin_swing(cell, ENABLE, config)
        self.swing_data = cells.pin_swing(cell, DATA, config)
        self.swing = cells.pin_swing(cell, OUTPUT, config)
        self.supplies = cells.supplies(cell, config)

        # Load Q with the smallest load of the kit's D to Q arc
        found = [arc for arc in cell["pins"][OUTPUT]["timing"] if arc["related_pin"] == DATA]
        if len(found) != 1:
            raise DeckError(f"{config.liberty}: expected one {DATA} to {OUTPUT} arc, found"
                            f" {len(found)}")
        loads = {table["index_2"][0] for table in found[0]["tables"].values()}
        if len(loads) != 1:
            raise DeckError(f"{config.liberty}: the {DATA} to {OUTPUT} tables start at"
                            f" different loads {sorted(loads)}")
        self.load = loads.pop()

    def duration(self, slew):
        """Rail-to-rail time in s of a driver edge of slew in ns."""
        return self.length * slew * 1e-9

    def before(self, edge, slew):
        """Time in s from the start of a rising or falling driver edge to its 50% crossing."""
        return self.to_threshold[edge] * slew * 1e-9

    def edge(self, start, slew, old, new):
        """Corners of a driver edge of slew in ns from old to new volts, starting at start."""
        return edge_corners(self.shape, start, slew * 1e-9, old, new)

    def narrowest(self, slew):
        """The narrowest full-swing pulse in ns, 50% to 50%, with no flat top.

        Its falling edge leaves the rail as its rising edge reaches it.
        """
        return (self.length - self.to_threshold["rise"] + self.to_threshold["fall"]) * slew

    def rail(self, high):
        return self.swing if high else 0.0

    def far(self, edge):
        """Q's far slew threshold of an edge in V: the upper one rising, the lower falling."""
        return self.swing * self.far_pct[edge] / 100

    def mark(self, edge, sample):
        """Q's far slew threshold until the sample, then past the far rail of Q's edge."""
        level = self.far(edge)
        beyond = -self.swing / 2 if edge == "rise" else 1.5 * self.swing
        return ((0, level), (sample, level), (sample + MARK_RAMP, beyond))


def closing_waves(latch, point, margin):
    """D against SLEEP_B falling; margin is the setup or hold time in ns.

    Returns the corners of SLEEP_B, D and the mark node, and the times that the
    measures need, with close the time of SLEEP_B's 50% crossing.
    """
    close_slew, data_slew = point["related"], point["constrained"]
    offset = -margin * 1e-9 if point["kind"] == SETUP else margin * 1e-9

    # Place SLEEP_B's 50% crossing at zero and D's at the offset, then move both past START
    close_start = -latch.before("fall", close_slew)
    data_start = offset - latch.before(point["edge"], data_slew)
    shift = START - min(close_start, data_start)
    close_start += shift
    data_start += shift
    close_end = close_start + latch.duration(close_slew)
    data_end = data_start + latch.duration(data_slew)
    sample = max(close_end, data_end) + SETTLE

    first, last = ((0.0, latch.swing_data) if point["edge"] == "rise"
                   else (latch.swing_data, 0.0))
    high = latch.swing_enable
    enable = ((0, high), *latch.edge(close_start, close_slew, high, 0.0))
    data = ((0, first), *latch.edge(data_start, data_slew, first, last))
    waves = {"en": enable, "d": data}
    if point["kind"] == SETUP:
        waves["mark"] = latch.mark(point["edge"], sample)
    return waves, {"close": shift, "close_start": close_start, "data_start": data_start,
                   "sample": sample, "stop": sample + MARK_RAMP + TAIL}


def pulse_waves(latch, point, width, direction):
    """A high SLEEP_B pulse of width in ns after D changed while the latch was closed."""
    slew = point["related"]
    narrowest = latch.narrowest(slew)
    if width < narrowest * (1 - 1e-9):
        raise DeckError(f"{point['name']}: a pulse of {width:.6f} ns is narrower than"
                        f" {narrowest:.6f} ns, the narrowest full-swing pulse of a"
                        f" {slew:g} ns slew")
    duration = latch.duration(slew)
    close_end = START + duration
    data_start = close_end + GAP
    rise_start = data_start + duration + GAP
    rise_end = rise_start + duration

    # Give the pulse a flat top only where it is wider than the narrowest by more than
    # 0.1 fs, because a thinner top prints as a repeated PWL time
    flat = (width - narrowest) * 1e-9 > 1e-16
    fall_start = (rise_start + latch.before("rise", slew) + width * 1e-9
                  - latch.before("fall", slew) if flat else rise_end)
    sample = fall_start + duration + SETTLE

    first, last = (0.0, latch.swing_data) if direction == "rise" else (latch.swing_data, 0.0)
    high = latch.swing_enable
    falling = latch.edge(fall_start, slew, high, 0.0)
    enable = ((0, high), *latch.edge(START, slew, high, 0.0),
              *latch.edge(rise_start, slew, 0.0, high), *(falling if flat else falling[1:]))
    data = ((0, first), *latch.edge(data_start, slew, first, last))
    waves = {"en": enable, "d": data, "mark": latch.mark(direction, sample)}
    return waves, {"rise_start": rise_start, "sample": sample,
                   "stop": sample + MARK_RAMP + TAIL}


# Deck text

def pwl(node, corners):
    text = " ".join(f"{seconds(time)} {level:.6g}" for time, level in corners)
    return f"v{node} {node} 0 pwl({text})"


def instance_lines(latch, ports, tag, waves):
    nodes = {DATA: f"d_{tag}", ENABLE: f"en_{tag}", OUTPUT: f"q_{tag}"}
    lines = [pwl(f"{name}_{tag}", corners) for name, corners in waves.items()]
    connections = []
    for port in ports:
        if port in nodes:
            connections.append(nodes[port])
        elif port in latch.cell["pg_pins"]:
            connections.append(port.lower())
        else:
            raise DeckError(f"{LATCH}: port {port} has no node in the deck")
    lines.append(f"x_{tag} {' '.join(connections)} {LATCH}")
    lines.append(f"cq_{tag} q_{tag} 0 {latch.load:.6g}p")
    return lines


def closing_measures(latch, point, tag, times):
    edge = point["edge"]
    sample = seconds(times["sample"])
    lines = [f".measure tran level_{tag} find v(q_{tag}) at={sample}"]
    if point["kind"] == SETUP:
        half = latch.swing_data * latch.share
        lines += [f".measure tran dcross_{tag} when v(d_{tag})={half:.6g} {edge}=1",
                  f".measure tran qfar_{tag} when v(q_{tag})=v(mark_{tag}) {edge}=last"
                  f" td={seconds(times['data_start'])}"]
        return lines, [f".measure tran delay_{tag} param='qfar_{tag} - dcross_{tag}'"]
    window = f"from={seconds(times['close_start'])} to={sample}"
    lines += [f".measure tran high_{tag} max v(q_{tag}) {window}",
              f".measure tran low_{tag} min v(q_{tag}) {window}"]
    return lines, []


def pulse_measures(latch, tag, direction, times):
    half = latch.swing_enable * latch.share
    lines = [f".measure tran level_{tag} find v(q_{tag}) at={seconds(times['sample'])}",
             f".measure tran pcross_{tag} when v(en_{tag})={half:.6g} rise=1"
             f" td={seconds(times['rise_start'])}",
             f".measure tran qfar_{tag} when v(q_{tag})=v(mark_{tag}) {direction}=last"
             f" td={seconds(times['rise_start'])}"]
    return lines, [f".measure tran delay_{tag} param='qfar_{tag} - pcross_{tag}'"]


def settled(latch, level, high):
    return f"(abs({level} - {latch.rail(high):.6g}) <= {SETTLED_SHARE * latch.swing:.6g})"


def degraded(latch, tag, reference, high):
    """Q at its new rail and its far-threshold time within the degradation of the
    reference's."""
    return (f"{settled(latch, f'level_{tag}', high)}"
            f" * (delay_{tag} <= {DEGRADATION:g} * delay_{reference})")


def kept(latch, tag, reference):
    """Q at the reference's level at the sample and never further than the glitch share."""
    level = f"level_{reference}"
    return (f"(abs(level_{tag} - {level}) <= {SETTLED_SHARE * latch.swing:.6g})"
            f" * (max(high_{tag} - {level}, {level} - low_{tag})"
            f" <= {GLITCH_SHARE * latch.swing:.6g})")


def criterion_lines(latch, point, roles):
    """The reference's validity and each probe's pass, as 1 or 0 from ngspice."""
    name = point["name"]
    high = point["edge"] == "rise"
    if point["kind"] == PULSE:
        directions = (("rise", True), ("fall", False))
        valid = [f"{settled(latch, f'level_{name}_reference_q{direction}', rises)}"
                 f" * (delay_{name}_reference_q{direction} > 0)"
                 for direction, rises in directions]
        passes = {role: [degraded(latch, f"{name}_{role}_q{direction}",
                                  f"{name}_reference_q{direction}", rises)
                         for direction, rises in directions] for role in roles}
    elif point["kind"] == SETUP:
        reference = f"{name}_reference"
        valid = [f"{settled(latch, f'level_{reference}', high)} * (delay_{reference} > 0)"]
        passes = {role: [degraded(latch, f"{name}_{role}", reference, high)] for role in roles}
    else:
        reference = f"{name}_reference"
        valid = [settled(latch, f"level_{reference}", not high),
                 kept(latch, reference, reference)]
        passes = {role: [kept(latch, f"{name}_{role}", reference)] for role in roles}
    lines = [f".measure tran valid_{name} param='{' * '.join(valid)}'"]
    lines += [f".measure tran pass_{name}_{role} param='{' * '.join(parts)}'"
              for role, parts in passes.items()]
    return lines


def point_block(latch, ports, point):
    """Sources, instances and measures of one point's reference and two probes."""
    name, kind, edge = point["name"], point["kind"], point["edge"]
    constrained = "none" if point["constrained"] is None else f"{point['constrained']:.6g}"
    lines = [f"*@point name={name} kind={kind} table={point['table']}"
             f" related={point['related']:.6g} constrained={constrained}"
             f" value={point['value']:.9g} late={point['late']:.6f}"
             f" early={point['early']:.6f} swing={latch.swing:.6g}"]
    roles = [("reference", point["late"] + FAR * 1e9), ("late", point["late"]),
             ("early", point["early"])]

    # Fail a pulse end narrower than a full-swing pulse without an instance
    if kind == PULSE:
        narrowest = latch.narrowest(point["related"])
        roles[0] = ("reference", max(point["late"], narrowest) + FAR * 1e9)
        for role, margin in list(roles[1:]):
            if margin < narrowest * (1 - 1e-9):
                roles.remove((role, margin))
                lines += [f"*@floored name={name} role={role} narrowest={narrowest:.6f}",
                          f"* The {role} end {margin:.6f} ns is narrower than the narrowest"
                          f" full-swing pulse of this slew, {narrowest:.6f} ns, so it fails"
                          " by definition and has no instance."]

    measures, criteria, stops, saved = [], [], [], []
    for role, margin in roles:
        lines.append(f"* {name} {role}, {margin:.6f} ns")
        directions = ("rise", "fall") if kind == PULSE else (None,)
        for direction in directions:
            tag = f"{name}_{role}" + (f"_q{direction}" if direction else "")
            if kind == PULSE:
                waves, times = pulse_waves(latch, point, margin, direction)
                found, derived = pulse_measures(latch, tag, direction, times)
            else:
                waves, times = closing_waves(latch, point, margin)
                found, derived = closing_measures(latch, point, tag, times)
            lines += instance_lines(latch, ports, tag, waves)
            measures += found
            criteria += derived
            stops.append(times["stop"])
            saved += [f"v({node}_{tag})" for node in waves] + [f"v(q_{tag})"]

    # Judge every probe against the reference inside ngspice
    criteria += criterion_lines(latch, point, [role for role, _ in roles[1:]])
    return lines, measures, criteria, max(stops), saved


def deck_text(config, library):
    """The standalone constraint deck of one configuration, or None where the written
    library leaves the latch out."""
    latch = Latch(config)
    groups = read_constraints(library, latch.thresholds)
    if groups is None:
        return None
    found = points(groups) + fixed_points(groups, config.name)
    far = latch.far_pct
    lines = [f"* egcapwatch standalone latch constraint checks at {config.name}",
             f"* Generated by {GENERATOR} from configs/{config.name}.toml, the written"
             f" liberty/{config.name}/egcapwatch__{config.name}.lib, the shipped"
             f" {config.liberty}.lib header and the kit netlist. Do not edit.",
             "* Run it in a folder where pdk links to PDK_ROOT and .spiceinit is the"
             " configuration's start-up file.",
             "* Every point is probed at its table value plus and minus max(5%, 2 ps): the late"
             " end must pass and the early end must fail.",
             "* A fixed point between breakpoints takes the table's bilinear value at its"
             " slews.",
             "* A pass_ measure is 1 where its probe passes, and a valid_ measure is 1 where the"
             " point's reference",
             f"* settled within {SETTLED_SHARE:.0%} of the swing (and for hold kept its level"
             f" within {GLITCH_SHARE:.0%}).",
             f"* Setup and pulse probes pass where Q settles within {SETTLED_SHARE:.0%} of the"
             " swing of its new rail at the sample and the time",
             f"* from D's {THRESHOLD_PCT:g}% crossing (setup) or SLEEP_B's rising"
             f" {THRESHOLD_PCT:g}% crossing (pulse) to Q's last crossing of its far slew"
             " threshold",
             f"* ({FAR_KEYS['rise']} {far['rise']:g}% of the swing for Q rising,"
             f" {FAR_KEYS['fall']} {far['fall']:g}% for Q falling)",
             f"* is at most {DEGRADATION:g} times the reference's. Near the setup boundary Q"
             f" passes {THRESHOLD_PCT:g}% long before it resolves, so its {THRESHOLD_PCT:g}%"
             " crossing is not used.",
             "* A mark node holds the far threshold until the sample and then moves past Q's"
             " far rail, so the last crossing always exists.",
             f"* Hold probes pass where Q stays within {SETTLED_SHARE:.0%} of the reference's"
             f" level at the sample and within {GLITCH_SHARE:.0%} of it",
             "* from the start of the closing edge to the sample.",
             f'.lib "{models_path(config)}" {config.section}',
             f".temp {config.temp:g}",
             f".option {config.option_line()}",
             f"* SLEEP_B and D follow the driver edge of {WAVEFORM}, {latch.length:.10g}"
             f" slews from rail to rail with the slew taken from {latch.slew_pct[0]:g}% to"
             f" {latch.slew_pct[1]:g}%, Q loaded with {latch.load:.6g} pF"]

    # Copy the cell from the kit netlist
    ports, body = kit.read_subckt(LATCH)
    kit.check_ports(latch.cell, ports)
    lines += ["", f".subckt {LATCH} {' '.join(ports)}", *body, f".ends {LATCH}"]
    lines += ["", "* supplies"]
    lines += [f"vsupply_{node} {node} 0 {volts:g}" for node, volts in latch.supplies]

    # One latch a probe, every one in the same transient
    measures, criteria, stops, saved = [], [], [], []
    for point in found:
        block, found_measures, found_criteria, stop, found_saved = point_block(latch, ports,
                                                                               point)
        lines += [""] + block
        measures += found_measures
        criteria += found_criteria
        stops.append(stop)
        saved += found_saved

    lines += ["", f".save {' '.join(saved)}", f".tran {seconds(STEP)} {seconds(max(stops))}",
              "", *measures, "", *criteria, "",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def load(config_name):
    return config_module.load(config_name, cells=[LATCH], directory=ROOT / "configs",
                              kit_cache=ROOT / "build" / "kit")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the standalone latch constraint decks")
    parser.add_argument("configs", nargs="*", default=list(CONFIGS))
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed decks instead of writing them")
    args = parser.parse_args(argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    stale = []
    for config_name in args.configs:
        path = deck_path(config_name)
        text = deck_text(load(config_name), library_path(config_name))
        where = path.relative_to(ROOT)
        if args.check:
            current = path.read_text() if path.is_file() else None
            state = "current" if current == text else "stale"
            if text is None:
                state += ", the latch is left out"
            print(f"{where}: {state}")
            if current != text:
                stale.append(path.name)
        elif text is None:
            path.unlink(missing_ok=True)
            print(f"no {where}: the latch is left out of the written library")
        else:
            path.write_text(text)
            print(f"wrote {where}")
    if stale:
        print(f"stale: {', '.join(stale)}; run python3 {GENERATOR}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main())

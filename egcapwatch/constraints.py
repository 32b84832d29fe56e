# Latch constraints

from bisect import bisect_left
import inspect
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import arcs, bisection, cache, cells, kit, session, waveform


class ConstraintError(Exception):
    pass


SETUP, HOLD, PULSE = "setup_falling", "hold_falling", "min_pulse_width"
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DEGRADATION = 1.1
GLITCH_SHARE = 0.2
BOUND_NS = arcs.TOLERANCE_PS / 1000
BOUND_SHARE = 5
SETTLE = 2e-9
STEP_PER_RAMP = 500
STEP_LIMITS = (1e-12, 10e-12)
MARK_RAMP = 10e-12
TEMPLATE = "constraint.sp"
NARROW_HALVINGS = 1
BRACKETS = "configs/brackets.toml"


def step_for(ramp):
    """Largest time step of a constraint run, in s, where ramp is the straight ramp of the
    faster input's slew (ramp_per_slew times it).

    The faster input sets it, not the slower: with a fast closing edge and a slow D,
    a step set by D's ramp moved fast-cold's hold with D rising at 0.01 ns and
    1.5 ns from -10.99 ps to -17.09 ps, where 1 ps and 0.5 ps agree. The floor is
    the fixed step that every run took before.
    """
    low, high = STEP_LIMITS
    return min(max(ramp / STEP_PER_RAMP, low), high)


def halvings(bracket, bound=BOUND_NS):
    """Halvings that leave the interval below a fifth of the bound, both in ns.

    The bound is the floor of the agreement tolerance, because the value that a
    search will find is not known when its count is fixed.
    """
    count = 0
    while bracket / 2 ** count >= bound / BOUND_SHARE:
        count += 1
    return count


# Judging a probe

def measured(values, names):
    """The named measures as floats; a missing or unreadable one stops the search."""
    found = []
    for name in names:
        value = values.get(name)
        readable = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not readable or not math.isfinite(value):
            raise ConstraintError(f"measure {name} is missing or unreadable: {value!r}")
        found.append(float(value))
    return found


def captured(level, rail, swing):
    return abs(level - rail) <= arcs.SETTLE_FRACTION * swing


def delay_passes(values, start, rail, reference, swing):
    """Q took the data's level and reached its far slew threshold from start within the
    degradation of the reference's time.

    Q's 50% crossing is not enough: near the setup boundary Q crosses 50%, hangs or
    falls back, and resolves hundreds of picoseconds later.
    """
    level, far = measured(values, ("level", "far"))
    return captured(level, rail, swing) and far - start <= DEGRADATION * reference


def departure(values, level):
    """The greatest distance of Q from a level over the watched window."""
    high, low = measured(values, ("high", "low"))
    return max(high - level, level - low)


def hold_passes(values, level, swing):
    """Q kept its captured level at the sample and never left it by more than the glitch share."""
    sample, = measured(values, ("level",))
    return captured(sample, level, swing) and departure(values, level) <= GLITCH_SHARE * swing


# Constraint decks

def narrowest(config, slew):
    """The narrowest pulse whose edges both reach the rail, 50% to 50%, behind the
    driver edge of a slew, in the slew's units.

    Its rising edge reaches the rail as its falling edge leaves it, so it lasts the
    edge's whole duration less the rising edge's time to its threshold plus the
    falling edge's.
    """
    header = config.header
    rise = header["input_threshold_pct_rise"] / 100
    fall = 1 - header["input_threshold_pct_fall"] / 100
    if abs(rise - fall) > 1e-12:
        raise ConstraintError("a pulse width needs equal rise and fall input thresholds")
    edge = waveform.Edge(config.waveform, header)
    return edge.duration(slew) - edge.at(rise, slew) + edge.at(fall, slew)


@dataclass
class Capture:
    """One transient of a probe and what judges it, with its enable, data and mark corners."""
    point: session.Point
    rail: float
    start: float
    kind: str
    waves: dict = field(default_factory=dict)


class Bench:
    """Decks for the constraints of one latch against its enable's closing edge.

    Every input edge is the library's driver edge (configs/waveform.toml), scaled so
    that its time between the slew thresholds is the table's slew.
    """

    def __init__(self, config, cell, netlist=None):
        self.config, self.cell = config, cell
        enable, data = cells.latch_pins(cell)
        self.enable, self.data = enable, data
        output, _ = cells.output_function(cell)
        self.output = output
        self.header = arcs.library_header(config)
        self.ramp_per_slew = self.header["ramp_per_slew"]
        self.edge = waveform.Edge(config.waveform, self.header)
        self.swing_in = cells.pin_swing(cell, enable, config)
        self.swing_data = cells.pin_swing(cell, data, config)
        self.swing_out = cells.pin_swing(cell, output, config)

        # Load Q with the smallest load of the kit's data arc
        _, loads = arcs.kit_grid(cell, output, data)
        self.load = loads[0] * 1e-12

        nodes = []
        for port in cells.port_order(cell["name"], netlist):
            if port == enable:
                nodes.append("in")
            elif port == data:
                nodes.append("data")
            elif port == output:
                nodes.append("out")
            elif port in cell["pins"]:
                raise ConstraintError(f"{cell['name']}: pin {port} has no place in the"
                                      f" constraint deck")
            else:
                nodes.append(port.lower())
        self.frame = {
            "cell": cell["name"], "config": config.name, "data_pin": data,
            "enable_pin": enable, "models": config.models, "section": config.section,
            "temp": f"{config.temp:g}", "options": config.option_line(),
            "startup": config.startup_text,
            "subckts": [cells.subckt_text(cell["name"], netlist)],
            "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
            "swing": f"{self.swing_in:.6g}", "data_swing": f"{self.swing_data:.6g}",
            "mark": f"{self.far('rise'):.6g}", "ports": " ".join(nodes),
        }

    def share(self, edge):
        """Share of an input's swing that lies before its threshold."""
        if edge == "rise":
            return self.header["input_threshold_pct_rise"] / 100
        return 1 - self.header["input_threshold_pct_fall"] / 100

    def far(self, edge):
        """Q's far slew threshold of an edge in V: the upper one rising, the lower falling."""
        side = "upper" if edge == "rise" else "lower"
        return self.swing_out * self.header[f"slew_{side}_threshold_pct_{edge}"] / 100

    def mark(self, edge, sample):
        """Far slew threshold until the sample, then past the far rail of Q's expected edge."""
        level = self.far(edge)
        beyond = -self.swing_out / 2 if edge == "rise" else 1.5 * self.swing_out
        return (0, level, sample, level, sample + MARK_RAMP, beyond)

    def point(self, ident, enable, data, mark, stop, measures, ramp):
        alters = [("@vin[pwl]", arcs.pwl(enable)), ("@vdata[pwl]", arcs.pwl(data)),
                  ("@vmark[pwl]", arcs.pwl(mark)), ("cload", f"{self.load:.6g}")]
        return session.Point(id=ident, step=f"{step_for(ramp):.4g}", stop=f"{stop:.9g}",
                             measures=measures, alters=alters)

    def closing(self, ident, kind, margin, related, constrained, edge):
        """D against the enable's closing edge; margin is setup or hold time in s.

        Q starts from the transparent DC state at D's first level. The sample
        follows the later of the two edges, so a late D edge is always seen.
        """
        offset = -margin if kind == SETUP else margin
        data_start = offset - self.edge.at(self.share(edge), constrained)
        data_end = data_start + self.edge.duration(constrained)
        close_start = -self.edge.at(self.share("fall"), related)
        close_end = close_start + self.edge.duration(related)
        shift = arcs.FIRST - min(data_start, close_start)
        data_start, data_end = data_start + shift, data_end + shift
        close_start, close_end = close_start + shift, close_end + shift
        sample = max(data_end, close_end) + SETTLE
        stop = sample + 2 * MARK_RAMP

        first, last = (0.0, self.swing_data) if edge == "rise" else (self.swing_data, 0.0)
        enable = (0, self.swing_in, *self.edge.corners(close_start, related, self.swing_in, 0))
        data = (0, first, *self.edge.corners(data_start, constrained, first, last))
        measures = [("level", f"find v(out) at={sample:.9g}")]
        if kind == SETUP:
            rail = self.swing_out if edge == "rise" else 0.0
            measures.append(("far", f"when v(out)=v(mark) {edge}=last td={data_start:.9g}"))
        else:
            rail = 0.0 if edge == "rise" else self.swing_out
            window = f"from={close_start:.9g} to={sample:.9g}"
            measures.append(("high", f"max v(out) {window}"))
            measures.append(("low", f"min v(out) {window}"))
        mark = self.mark(edge, sample)
        point = self.point(ident, enable, data, mark, stop, measures,
                           min(related, constrained) * self.ramp_per_slew)
        return Capture(point, rail, shift + offset, kind,
                       {"in": enable, "data": data, "mark": mark})

    def narrowest(self, slew):
        """The narrowest full-swing pulse in s of an enable whose slew is slew in s."""
        return narrowest(self.config, slew)

    def pulse(self, ident, width, related, edge):
        """A high enable pulse of width in s, 50% to 50%, that must move Q to D's new level.

        The latch is closed from the transparent DC state, D changes while it is
        closed, and the pulse follows.
        """
        duration = self.edge.duration(related)
        floor = self.narrowest(related)
        if width < floor * (1 - 1e-9):
            raise ConstraintError(f"a pulse of {width * 1e9:.4g} ns cannot reach the rail with"
                                  f" edges of {related * 1e9:.4g} ns slew")
        close_end = arcs.FIRST + duration
        data_start = close_end + SETTLE
        begin = data_start + duration + SETTLE
        # Give the pulse a flat top only where it is wider than the narrowest, so that
        # rounding never adds a top of 1e-24 s to a floored pulse; a pulse without one
        # falls from the corner where it reaches the rail
        vin = self.swing_in
        flat = width > floor * (1 + 1e-9)
        rise_at = self.edge.at(self.share("rise"), related)
        fall = (begin + rise_at + width - self.edge.at(self.share("fall"), related) if flat
                else begin + duration)
        falling = self.edge.corners(fall, related, vin, 0)
        shape = (*self.edge.corners(begin, related, 0, vin), *(falling if flat else falling[2:]))
        sample = fall + duration + SETTLE
        stop = sample + 2 * MARK_RAMP

        first, last = (0.0, self.swing_data) if edge == "rise" else (self.swing_data, 0.0)
        enable = (0, vin, *self.edge.corners(arcs.FIRST, related, vin, 0), *shape)
        data = (0, first, *self.edge.corners(data_start, related, first, last))
        measures = [("level", f"find v(out) at={sample:.9g}"),
                    ("far", f"when v(out)=v(mark) {edge}=last td={begin:.9g}")]
        rail = self.swing_out if edge == "rise" else 0.0
        mark = self.mark(edge, sample)
        point = self.point(ident, enable, data, mark, stop, measures,
                           related * self.ramp_per_slew)
        return Capture(point, rail, begin + rise_at, PULSE,
                       {"in": enable, "data": data, "mark": mark})


# Batched searches

SHORT = {SETUP: "setup", HOLD: "hold", PULSE: "pulse"}


@dataclass
class Search:
    """One table entry of one constraint, with its bisection and references."""
    kind: str
    table: str
    row: int
    column: int
    related: float
    constrained: float
    edge: str
    bisection: bisection.Bisection
    references: list = None
    runs: int = 0
    floored: bool = False
    narrowed: bool = False
    committed_floor: bool = False
    history: list = field(default_factory=list)

    @property
    def key(self):
        return f"{SHORT[self.kind]}_{self.edge}_{self.row}_{self.column}"


def kit_constraints(cell):
    """Constraint groups that the kit lists, as (pin, related pin, timing type, tables)."""
    enable, data = cells.latch_pins(cell)
    found = []
    for pin in cells.inputs(cell):
        for arc in cell["pins"][pin]["timing"]:
            kind = arc.get("timing_type")
            where = f"{cell['name']} {arc.get('related_pin')}->{pin} {kind}"
            if kind not in SHORT:
                raise ConstraintError(f"{where}: not a constraint that the bench measures")
            wanted = (enable, enable) if kind == PULSE else (data, enable)
            if (pin, arc.get("related_pin")) != wanted:
                raise ConstraintError(f"{where}: expected {wanted[0]} against {wanted[1]}")
            tables = {name: arc["tables"][name] for name in CONSTRAINT_TABLES
                      if name in arc["tables"]}
            if not tables or (kind == PULSE and set(tables) != {"rise_constraint"}):
                raise ConstraintError(f"{where}: unexpected tables {sorted(arc['tables'])}")
            grids = {(tuple(table["index_1"]), tuple(table["index_2"]))
                     for table in tables.values()}
            if len(grids) != 1:
                raise ConstraintError(f"{where}: tables differ in breakpoints")
            index_1, index_2 = grids.pop()
            if (kind == PULSE) != (not index_2):
                raise ConstraintError(f"{where}: unexpected breakpoints")
            found.append((pin, arc["related_pin"], kind, list(index_1), list(index_2),
                          sorted(tables)))
    return found


def regridded(cell, groups, grids):
    """The kit's constraint groups on other breakpoints, one grid a timing type."""
    found = []
    for pin, related, kind, index_1, index_2, tables in groups:
        grid = grids.get(kind)
        if grid is None:
            raise ConstraintError(f"{cell['name']}: no breakpoints for {kind}")
        first, second = list(grid["index_1"]), list(grid.get("index_2", []))
        if bool(second) != bool(index_2) or len(first) < 2 or (second and len(second) < 2):
            raise ConstraintError(f"{cell['name']} {kind}: breakpoints {first} and {second} do not"
                                  f" fit a table of {len(index_1)}x{len(index_2)}")
        if first != sorted(set(first)) or second != sorted(set(second)):
            raise ConstraintError(f"{cell['name']} {kind}: breakpoints are not strictly rising")
        found.append((pin, related, kind, first, second, tables))
    return found


def half_bracket(config, groups):
    """Half a search's bracket in ns: the straight ramp of the slowest slew, over both
    pins of every constraint."""
    slews = [slew for group in groups for slew in group[3] + group[4]]
    return max(slews) * config.header["ramp_per_slew"]


def plan(config, cell, grids=None):
    """Every search of the cell's constraints, each with the same bracket width and count.

    The breakpoints are the kit's, or those of grids ({timing type: {"index_1",
    "index_2"}}). The bracket always comes from the kit's slowest edge, so a search
    at one point ends on the same value whatever grid holds it. A pulse search
    starts at the narrowest pulse whose edges reach the rail, because a narrower
    one is a runt and not a pulse of the related transition.
    """
    groups = kit_constraints(cell)
    half = half_bracket(config, groups)
    if grids is not None:
        groups = regridded(cell, groups, grids)
    count = halvings(2 * half)
    searches = []
    for pin, related, kind, index_1, index_2, tables in groups:
        for table in tables:
            edge = "rise" if table == "rise_constraint" else "fall"
            if kind == PULSE:
                for column, slew in enumerate(index_1):
                    low = narrowest(config, slew)
                    searches.append(Search(kind, table, 0, column, slew, None, edge,
                                           bisection.Bisection(low, low + 2 * half, count)))
                continue
            for row, slew in enumerate(index_1):
                for column, constrained in enumerate(index_2):
                    searches.append(Search(kind, table, row, column, slew, constrained, edge,
                                           bisection.Bisection(-half, half, count)))
    return groups, searches, half, count


def captures(bench, search, margin, label):
    """The transients of one probe of a search at a margin in ns."""
    ident = f"{search.key}_{label}"
    if search.kind == PULSE:
        return [bench.pulse(f"{ident}_{edge}", margin * 1e-9, search.related * 1e-9, edge)
                for edge in ("rise", "fall")]
    return [bench.closing(ident, search.kind, margin * 1e-9, search.related * 1e-9,
                          search.constrained * 1e-9, search.edge)]


def reference_of(bench, search, capture, values):
    """What a probe is judged against: the delay, or for hold the captured level."""
    where = f"{bench.cell['name']} {search.kind} {search.key} reference"
    level, = measured(values, ("level",))
    if not captured(level, capture.rail, bench.swing_out):
        raise ConstraintError(f"{where}: Q at {level:.4g} V, not at {capture.rail:.4g} V")
    if capture.kind == HOLD:
        if departure(values, level) > GLITCH_SHARE * bench.swing_out:
            raise ConstraintError(f"{where}: Q leaves its level by more than"
                                  f" {GLITCH_SHARE:.0%} of the supply")
        return level
    far, = measured(values, ("far",))
    delay = far - capture.start
    if delay <= 0:
        raise ConstraintError(f"{where}: delay {delay * 1e9:.4g} ns is not positive")
    return delay


def passes(bench, search, probe, values):
    """A probe passes when every transient of it passes."""
    for capture, reference in zip(probe, search.references):
        found = values[capture.point.id]
        if capture.kind == HOLD:
            if not hold_passes(found, reference, bench.swing_out):
                return False
        elif not delay_passes(found, capture.start, capture.rail, reference, bench.swing_out):
            return False
    return True


def run_batch(bench, probes, folder, store):
    points = [capture.point for probe in probes for capture in probe]
    return session.run(TEMPLATE, bench.frame, points, folder, store=store)


# Slew pairs (related, constrained) in ns of the captures that the deck key renders:
# the step at its floor, between its limits from either pin and at its cap
KEY_SLEWS = ((0.01, 0.01), (1.0, 5.0), (5.0, 1.0), (5.0, 5.0))
KEY_MARGIN = 0.1


def key_captures(bench):
    """A capture of every kind and edge at each of KEY_SLEWS.

    Pulses are rendered at exactly the narrowest full-swing width, the shape with no
    flat top that every floored entry takes, and wider by KEY_MARGIN.
    """
    found = []
    for related, constrained in KEY_SLEWS:
        for kind in (SETUP, HOLD):
            for edge in ("rise", "fall"):
                found.append(bench.closing(f"key_{SHORT[kind]}_{edge}", kind, KEY_MARGIN * 1e-9,
                                           related * 1e-9, constrained * 1e-9, edge))
        floor = bench.narrowest(related * 1e-9)
        for label, width in (("narrowest", floor), ("wide", floor + KEY_MARGIN * 1e-9)):
            for edge in ("rise", "fall"):
                found.append(bench.pulse(f"key_pulse_{label}_{edge}", width, related * 1e-9,
                                         edge))
    return found


def key_rules(config):
    """Every constant that a search, its judge or its refinement reads."""
    rules = {
        "degradation": DEGRADATION, "glitch_share": GLITCH_SHARE, "bound_ns": BOUND_NS,
        "bound_share": BOUND_SHARE, "settle": SETTLE, "step_per_ramp": STEP_PER_RAMP,
        "step_limits": STEP_LIMITS, "mark_ramp": MARK_RAMP,
        "narrow_halvings": NARROW_HALVINGS, "probe_shares": PROBE_SHARES,
        "refine_rounds": arcs.REFINE_ROUNDS, "settle_fraction": arcs.SETTLE_FRACTION,
        "tolerance_pct": arcs.TOLERANCE_PCT, "tolerance_ps": arcs.TOLERANCE_PS,
        "first": arcs.FIRST, "written_digits": arcs.WRITTEN_DIGITS}
    if config.constraint_rounds is not None:
        rules["rounds"] = config.constraint_rounds
    return " ".join(f"{name}={value!r}" for name, value in rules.items())


def key_code():
    """Every function and class that builds, judges or searches a constraint probe, or
    refines the breakpoints that the searches run on."""
    return (
        step_for, halvings, measured, captured, delay_passes, departure, hold_passes,
        narrowest, Capture, Bench, Search, kit_constraints, regridded, half_bracket, plan,
        captures, reference_of, passes, run_batch, rewound, brackets, search_key, narrow,
        searched, opening_margins, constraints, results, constraint_probes, table_value,
        grid_keys, grid_values, check_points, probe_margins, band, constraint_probe_bands,
        search_points, start_grids, splits, floor_splits, refine, bisection.Bisection,
        arcs.kit_grid, arcs.interpolate, arcs.linear, arcs.miss, arcs.within,
        arcs.tolerance_ends, arcs.pwl, arcs.probes, arcs.middle, arcs.split,
        waveform.crossing, waveform.check, waveform.Edge)


def key_source():
    """The source text of key_code(), each part under its qualified name."""
    return "\n".join(f"# {item.__module__}.{item.__qualname__}\n{inspect.getsource(item)}"
                     for item in key_code())


def deck_key(bench):
    """SHA-256 of what the constraint searches depend on, the kit's install folder left out.

    It holds the deck of every capture kind and edge, with their waveforms and steps,
    every constant of the judge and the search, and the source of the code that
    builds, judges and searches a probe (key_code()).
    """
    texts = [session.deck_text(TEMPLATE, bench.frame, capture.point)
             for capture in key_captures(bench)]
    text = "\n".join(texts).replace(str(kit.pdk_root()), "$PDK_ROOT")
    return cache.key(text + key_rules(bench.config) + key_source(), cache.ngspice_version())


def brackets(found, key):
    """Each search's bracket NARROW_HALVINGS halvings before its end, with the key.

    The bracket's ends are probes of the full search itself (or its plan's ends), so
    a narrow search halves it through exactly the full search's last probes and ends
    on its value, even where passing is not monotonic in the margin.
    """
    committed = {"key": key}
    for record in found.values():
        for table, rows in record["tables"].items():
            for row, values in enumerate(rows):
                for column, value in enumerate(values):
                    width = record["widths"][table][row][column]
                    history = record["probes"][table][row][column]
                    name = search_key(record["timing_type"], table, row, column)
                    committed[name] = rewound(value, width, history)
    return committed


def rewound(value, width, history):
    """The bracket of a search NARROW_HALVINGS halvings before it ended on
    [value - width, value]."""
    if width == 0:
        return [value, value]
    if len(history) < NARROW_HALVINGS:
        raise ConstraintError(f"a search of {len(history)} halvings cannot be narrowed")
    early = history[:len(history) - NARROW_HALVINGS]
    failing = [margin for margin, passed in early if not passed]
    passing = [margin for margin, passed in early if passed]
    wide = width * 2 ** NARROW_HALVINGS
    low = max(failing) if failing else None
    high = min(passing) if passing else None
    if low is None:
        low = (high if high is not None else value) - wide
    if high is None:
        high = low + wide
    if not math.isclose(high - low, wide, rel_tol=1e-6) or not low <= value - width < value <= high:
        raise ConstraintError(f"the probes do not rewind to a bracket of {wide:.4g} ns around"
                              f" {value:.6g} ns")
    return [low, high]


def search_key(kind, table, row, column):
    edge = "rise" if table == "rise_constraint" else "fall"
    return f"{SHORT[kind]}_{edge}_{row}_{column}"


def narrow(searches, committed, where):
    """Searches started from their committed brackets, each halved NARROW_HALVINGS times.

    A committed bracket of zero width is a pulse that was already passing at its
    narrowest full swing; its search keeps the plan's bracket and is floored again.
    """
    for search in searches:
        if search.key not in committed:
            raise ConstraintError(f"{where}: no committed bracket for {search.key};"
                                  f" run `make refine`")
        low, high = committed[search.key]
        if high - low <= 0:
            search.bisection = bisection.Bisection(search.bisection.low, search.bisection.high,
                                         NARROW_HALVINGS)
            search.committed_floor = True
            continue
        search.bisection = bisection.Bisection(low, high, NARROW_HALVINGS)
        search.narrowed = True


def checked_grids(bench, committed):
    """The committed breakpoints, once the brackets' key is the current decks'."""
    where = f"{bench.cell['name']} at {bench.config.name}"
    if committed.get("key") != deck_key(bench):
        raise ConstraintError(f"{where}: the constraint brackets were found under other"
                              f" decks; run `make refine CONFIGS={bench.config.name}` and commit"
                              f" {BRACKETS}")
    if "grids" not in committed:
        raise ConstraintError(f"{where}: no committed constraint breakpoints; run"
                              f" `make refine CONFIGS={bench.config.name}` and commit {BRACKETS}")
    return committed["grids"]


def searched(config, cell, grids):
    """Keys of the searches on committed grids, less those of a timing type that misses.

    None where every timing type is searched.
    """
    missed = {kind for kind, grid in grids.items() if grid.get("misses")}
    if not missed:
        return None
    _, searches, _, _ = plan(config, cell, grids)
    return {search.key for search in searches if search.kind not in missed}


def opening_margins(search):
    """The reference and, where the search is not narrowed, both bracket ends, in ns."""
    margins = [(search.bisection.high + SETTLE * 1e9, "reference")]
    if not search.narrowed:
        margins += [(search.bisection.high, "high"), (search.bisection.low, "low")]
    return margins


def committed_captures(config, cell, committed, netlist=None):
    """Every capture that constraints() can run from committed brackets, with its deck.

    That is each search's reference, the bracket ends where it is not narrowed, and
    its first probe, whether or not the bracket ends leave it one to make.
    """
    bench = Bench(config, cell, netlist)
    grids = checked_grids(bench, committed)
    only = searched(config, cell, grids)
    _, searches, _, _ = plan(config, cell, grids)
    narrow(searches, committed, f"{cell['name']} at {config.name}")
    found = []
    for search in searches:
        if only is not None and search.key not in only:
            continue
        margins = opening_margins(search) + [(search.bisection.probe(), "probe")]
        for margin, label in margins:
            found += captures(bench, search, margin, label)
    return bench, found


def constraints(config, cell, run_dir, store=None, netlist=None, progress=None, only=None,
                committed=None, grids=None):
    """Setup, hold and pulse width of a latch by batched bisection, tables in ns.

    One session holds the current probe of every search, so a configuration costs
    one session for the references and bracket ends and one a halving. The keys
    in only (such as setup_fall_0_0) limit the searches, and the other entries are
    left as None. With committed brackets of a full search (see brackets()), each
    search starts from its own committed interval widened and halves it
    NARROW_HALVINGS times, which ends at the same width, and the run stops with the
    command to run where the brackets were found under other decks.
    """
    bench = Bench(config, cell, netlist)
    if committed is not None:
        grids = checked_grids(bench, committed)
    groups, searches, half, count = plan(config, cell, grids)
    final_width = 2 * half / 2 ** count
    if committed is not None:
        narrow(searches, committed, f"{cell['name']} at {config.name}")
        count = NARROW_HALVINGS
    if only is not None:
        unknown = set(only) - {search.key for search in searches}
        if unknown:
            raise ConstraintError(f"{cell['name']}: no searches {sorted(unknown)}")
        searches = [search for search in searches if search.key in only]
    run_dir = Path(run_dir)
    report = progress or (lambda text: None)

    # Run the references, and both bracket ends of every search not started from a
    # committed bracket, whose ends the full search already probed
    batch = {}
    for search in searches:
        batch[search.key] = [captures(bench, search, margin, label)
                             for margin, label in opening_margins(search)]
    report(f"{cell['name']} at {config.name}: {len(searches)} searches, {count} halvings,"
           f" references and bracket ends")
    values = run_batch(bench, [probe for probes in batch.values() for probe in probes],
                       run_dir / "reference", store)
    for search in searches:
        reference = batch[search.key][0]
        search.references = [reference_of(bench, search, capture, values[capture.point.id])
                             for capture in reference]
        search.runs += sum(len(probe) for probe in batch[search.key])
        if search.narrowed:
            continue
        _, high, low = batch[search.key]
        if not passes(bench, search, high, values):
            raise ConstraintError(f"{cell['name']} {search.kind} {search.key} at {config.name}:"
                                  f" the bracket's passing end {search.bisection.high:.4g} ns"
                                  f" fails")

        # Take the narrowest full-swing pulse where it already passes
        if passes(bench, search, low, values):
            if search.kind != PULSE:
                raise ConstraintError(f"{cell['name']} {search.kind} {search.key} at"
                                      f" {config.name}: the bracket's failing end"
                                      f" {search.bisection.low:.4g} ns passes")
            search.floored = True

        # Stop where a floored entry no longer passes at its floor, because one halving
        # of the whole bracket would be written as a value
        elif search.committed_floor:
            raise ConstraintError(f"{cell['name']} {search.kind} {search.key} at"
                                  f" {config.name}: committed at its floor"
                                  f" {search.bisection.low:.4g} ns, which now fails; run"
                                  f" `make refine CONFIGS={config.name}`")
    active = [search for search in searches if not search.floored]

    # Halve every bracket once a session
    for number in range(1, count + 1 if active else 1):
        report(f"{cell['name']} at {config.name}: halving {number} of {count},"
               f" {len(active)} searches")
        probes = {search.key: captures(bench, search, search.bisection.probe(), "probe")
                  for search in active}
        values = run_batch(bench, list(probes.values()), run_dir / f"step{number:02d}", store)
        for search in active:
            margin = search.bisection.probe()
            passed = passes(bench, search, probes[search.key], values)
            search.bisection.record(passed)
            search.history.append((margin, passed))
            search.runs += len(probes[search.key])

    # Refuse a value whose final interval is wider than a full search's
    for search in active:
        if search.bisection.width > final_width * (1 + 1e-9):
            raise ConstraintError(f"{cell['name']} {search.kind} {search.key} at {config.name}:"
                                  f" final interval {search.bisection.width * 1e3:.4g} ps, wider"
                                  f" than a full search's {final_width * 1e3:.4g} ps; run"
                                  f" `make refine CONFIGS={config.name}`")
    return results(groups, searches, count)


def results(groups, searches, count):
    found = {}
    for pin, related, kind, index_1, index_2, tables in groups:
        rows = 1 if kind == PULSE else len(index_1)
        columns = len(index_1) if kind == PULSE else len(index_2)
        record = {"pin": pin, "related_pin": related, "timing_type": kind,
                  "index_1": index_1, "halvings": count,
                  "tables": {}, "widths": {}, "runs": {}, "probes": {}}
        if kind != PULSE:
            record["index_2"] = index_2
        for table in tables:
            for part in ("tables", "widths", "runs", "probes"):
                record[part][table] = [[None] * columns for _ in range(rows)]
        found[kind] = record
    for search in searches:
        record = found[search.kind]
        if search.floored:
            value, width = search.bisection.low, 0.0
        else:
            value, width = search.bisection.high, search.bisection.width
        record["tables"][search.table][search.row][search.column] = value
        record["widths"][search.table][search.row][search.column] = width
        record["runs"][search.table][search.row][search.column] = search.runs
        record["probes"][search.table][search.row][search.column] = [
            [margin, passed] for margin, passed in search.history]
    return found


# Refined breakpoints of the constraint tables

def constraint_probes(index_1, index_2):
    """Refinement probes of one constraint grid, each with the axes that a miss splits.

    A two-axis grid takes the arcs' probes; a one-axis grid the midpoint of every
    interval, which splits the related axis.
    """
    if index_2:
        return arcs.probes(index_1, index_2)
    return [((arcs.middle(low, high), None), "slew") for low, high in zip(index_1, index_1[1:])]


def table_value(grid, values, related, constrained):
    """The constraint that a timer reads from a table on grid at one point, in ns."""
    if grid["index_2"]:
        return arcs.interpolate(grid["index_1"], grid["index_2"], values, related, constrained)
    return arcs.linear(grid["index_1"], values[0], related)


def grid_keys(grid, kind, table):
    """The searched points of a table on grid, row by row as the Liberty writes them."""
    if not grid["index_2"]:
        return [[(kind, table, slew, None) for slew in grid["index_1"]]]
    return [[(kind, table, slew, constrained) for constrained in grid["index_2"]]
            for slew in grid["index_1"]]


def grid_values(grid, known, kind, table):
    """A table's rows on a grid from the searched points."""
    return [[known[key][0] for key in line] for line in grid_keys(grid, kind, table)]


def check_points(config, cell, run_dir, checks, store=None, netlist=None):
    """Whether each margin of each point passes, every check with its own reference.

    checks maps (kind, table, related, constrained) to margins in ns, and the
    result maps it to one pass or fail a margin. One session runs them all. A pulse
    narrower than the narrowest full-swing pulse of its slew is no pulse, so it
    reads as failing without a run, as no search goes below it.
    """
    bench = Bench(config, cell, netlist)
    batch, below = {}, {}
    for number, (point, margins) in enumerate(sorted(checks.items(), key=str)):
        kind, table, related, constrained = point
        edge = "rise" if table == "rise_constraint" else "fall"
        search = Search(kind, table, number, 0, related, constrained, edge, None)
        floor = (bench.narrowest(related * 1e-9) * 1e9
                 if kind == PULSE else -math.inf)
        below[point] = [margin < floor * (1 - 1e-9) for margin in margins]
        far = max(margins) + SETTLE * 1e9
        probes = [captures(bench, search, far, "reference")]
        probes += [captures(bench, search, margin, f"check{index}")
                   for index, margin in enumerate(margins) if not below[point][index]]
        batch[point] = (search, probes)
    if not batch:
        return {}
    values = run_batch(bench, [probe for _, probes in batch.values() for probe in probes],
                       Path(run_dir), store)
    found = {}
    for point, (search, probes) in batch.items():
        search.references = [reference_of(bench, search, capture, values[capture.point.id])
                             for capture in probes[0]]
        outcomes = iter(passes(bench, search, probe, values) for probe in probes[1:])
        found[point] = [False if under else next(outcomes) for under in below[point]]
    return found


# A constraint probe is checked at the ends of the whole tolerance. The delay arcs'
# refining share, 0.7, asked at signoff-typical for 455 more full searches in the
# second round, a grid too large for CI to search again.
PROBE_SHARES = (1.0,)


def probe_margins(model):
    """The ends of every band of PROBE_SHARES around a table's value, in ns."""
    margins = []
    for share in PROBE_SHARES:
        margins += arcs.tolerance_ends(model, arcs.TOLERANCE_PCT * share,
                                       arcs.TOLERANCE_PS * share)
    return margins


def band(outcomes):
    """The least share of PROBE_SHARES whose band holds the constraint, or None.

    A band holds it where its upper end passes and its lower end fails.
    """
    for number, share in enumerate(PROBE_SHARES):
        low, high = outcomes[2 * number], outcomes[2 * number + 1]
        if high and not low:
            return share
    return None


def constraint_probe_bands(grid, known, kind, tables, outcomes):
    """Every probe of a grid with its worst table's band, None past the tolerance."""
    found = []
    for (related, constrained), axes in constraint_probes(grid["index_1"], grid["index_2"]):
        worst = None
        for table in tables:
            share = band(outcomes[(kind, table, related, constrained)])
            rank = math.inf if share is None else share
            if worst is None or rank > worst[0]:
                worst = (rank, table, share)
        found.append({"slew": related, "load": constrained, "axes": axes,
                      "table": worst[1], "band": worst[2]})
    return found


def search_points(config, cell, run_dir, wanted, groups, store=None, netlist=None,
                  progress=None):
    """Full searches at every (kind, table, related, constrained) of wanted, in ns.

    Each timing type's points go on one grid of their own coordinates and the
    kit's, and only the wanted entries of it are searched. Returns {point: (value,
    width, history)}.
    """
    grids = {}
    for pin, related, kind, index_1, index_2, tables in groups:
        points = [point for point in wanted if point[0] == kind]
        first = sorted({point[2] for point in points} | set(index_1))
        second = sorted({point[3] for point in points if point[3] is not None} | set(index_2))
        grids[kind] = {"index_1": first, "index_2": second}

    def place(point):
        kind, _, slew, constrained = point
        grid = grids[kind]
        if not grid["index_2"]:
            return 0, grid["index_1"].index(slew)
        return grid["index_1"].index(slew), grid["index_2"].index(constrained)

    only = {search_key(point[0], point[1], *place(point)) for point in wanted}
    if not only:
        return {}
    found = constraints(config, cell, run_dir, store=store, netlist=netlist, progress=progress,
                        only=only, grids=grids)
    result = {}
    for point in wanted:
        kind, table, slew, _ = point
        record = found[kind]
        row, column = place(point)
        value = record["tables"][table][row][column]
        if value is None:
            raise ConstraintError(f"{cell['name']} {kind} {table}: no search at {slew:g} ns")
        result[point] = (value, record["widths"][table][row][column],
                         record["probes"][table][row][column])
    return result


def start_grids(cell, groups):
    """Starting breakpoints of each constraint: the kit's delay-table slews of its pins.

    The kit's constraint tables hold three breakpoints an axis, far too few for the
    constraints' bend at small slews; the kit's delay tables of the same pins hold
    seven over the same span. The related axis takes the enable's arc to the
    output, the constrained axis the data pin's.
    """
    output, _ = cells.output_function(cell)
    grids = {}
    for pin, related, kind, index_1, index_2, _ in groups:
        first = arcs.kit_grid(cell, output, related)[0]
        second = arcs.kit_grid(cell, output, pin)[0] if index_2 else []
        for kit_axis, start in ((index_1, first), (index_2, second)):
            if kit_axis and (start[0], start[-1]) != (kit_axis[0], kit_axis[-1]):
                raise ConstraintError(f"{cell['name']} {kind}: the delay breakpoints {start} do"
                                      f" not span the constraint breakpoints {kit_axis}")
        grids[kind] = {"index_1": list(first), "index_2": list(second)}
    return grids


def splits(grid, found):
    """The probes that split a grid: each edge probe that its band does not hold, and
    each such centre of a cell none of whose edge probes failed.

    A failing edge names its axis; a failing centre beside a failing edge waits for
    that edge's split, which halves its cell, instead of splitting both axes.
    """
    failing = [probe for probe in found if probe["band"] != PROBE_SHARES[0]]
    edges = {(probe["slew"], probe["load"]) for probe in failing if probe["axes"] != "both"}
    chosen = [probe for probe in failing if probe["axes"] != "both"]
    index_1, index_2 = grid["index_1"], grid["index_2"]
    for probe in failing:
        if probe["axes"] != "both":
            continue
        i = bisect_left(index_1, probe["slew"]) - 1
        j = bisect_left(index_2, probe["load"]) - 1
        if not (0 <= i < len(index_1) - 1 and 0 <= j < len(index_2) - 1):
            raise ConstraintError(f"centre probe at {probe['slew']:g} ns, {probe['load']:g} ns"
                                  f" lies outside the grid")
        cell_edges = {(probe["slew"], index_2[j]), (probe["slew"], index_2[j + 1]),
                      (index_1[i], probe["load"]), (index_1[i + 1], probe["load"])}
        if not cell_edges & edges:
            chosen.append(probe)
    return chosen


def floor_splits(grid, known, kind, table, floor_per_slew):
    """Breakpoints at the bend where a pulse width meets its full-swing floor.

    The bench's pulse width is the larger of the narrowest working pulse and the
    narrowest full-swing pulse, floor_per_slew times the related slew, so it bends
    where the two meet. A midpoint probe can miss that bend. In an interval that
    runs from an unfloored search to a floored one, the bend is estimated where the
    unfloored side's line (through its left neighbour, or flat at the first
    breakpoint) meets the floor, and the interval splits there unless the table's
    value at the bend lies within the tolerance of the floor.
    """
    index = grid["index_1"]
    found = []
    for number in range(len(index) - 1):
        low, high = index[number], index[number + 1]
        value_low, width_low = known[(kind, table, low, None)][:2]
        value_high, width_high = known[(kind, table, high, None)][:2]
        if width_low == 0 or width_high != 0:
            continue
        slope = 0.0
        if number > 0:
            before = index[number - 1]
            value_before, width_before = known[(kind, table, before, None)][:2]
            if width_before != 0:
                slope = (value_low - value_before) / (low - before)
        if floor_per_slew <= slope:
            continue
        bend = (value_low - slope * low) / (floor_per_slew - slope)
        if not low < bend < high:
            continue
        model = value_low + (bend - low) * (value_high - value_low) / (high - low)
        where = float(f"{bend:.{arcs.WRITTEN_DIGITS}g}")
        if arcs.within(model, floor_per_slew * bend) or where in (low, high):
            continue
        found.append({"slew": where, "load": None, "axes": "slew", "table": table,
                      "band": None})
    return found


def refine(config, cell, run_dir, store=None, netlist=None, progress=None,
           rounds=arcs.REFINE_ROUNDS):
    """Constraint breakpoints refined from start_grids(), and the full searches on them.

    Each round searches every grid point not yet searched, then checks every probe
    of the grid (arcs.probes, or interval midpoints of a one-axis grid) at both ends
    of the tolerance around each table's value. The probes that the tolerance does
    not hold split the grid as splits() picks them, and a pulse width also splits
    where it meets its floor (floor_splits()). A probe that the tolerance does not hold
    after the last round is searched in full, so that its miss is measured. Returns
    (found, grids): found as constraints() gives it on the final grids, and each
    timing type's grid with its rounds, the widest band that its probes needed or
    the worst measured miss, and its misses.
    """
    groups, _, _, count = plan(config, cell)
    report = progress or (lambda text: None)
    grids = start_grids(cell, groups)

    # The narrowest full-swing pulse is proportional to the slew: this is its ns a ns
    floor = narrowest(config, 1.0)
    tables_of = {kind: tables for _, _, kind, _, _, tables in groups}
    known, outcomes, checked_at, bands, done, checked = {}, {}, {}, {}, {}, 0
    for round_ in range(rounds + 1):
        open_kinds = [kind for kind in grids if kind not in done]
        wanted = [(kind, table, slew, constrained) for kind in open_kinds
                  for slew in grids[kind]["index_1"]
                  for constrained in (grids[kind]["index_2"] or [None])
                  for table in tables_of[kind]
                  if (kind, table, slew, constrained) not in known]
        report(f"{cell['name']} at {config.name}: refining round {round_}, {len(wanted)}"
               f" searches")
        known.update(search_points(config, cell, Path(run_dir) / f"round{round_}", wanted,
                                   groups, store, netlist, progress))

        # Check every probe at both ends of the tolerance around the table's value
        checks = {}
        for kind in open_kinds:
            grid = grids[kind]
            for table in tables_of[kind]:
                values = grid_values(grid, known, kind, table)
                for (related, constrained), _ in constraint_probes(grid["index_1"],
                                                                   grid["index_2"]):
                    # A probe whose table value moved with a split is checked again
                    point = (kind, table, related, constrained)
                    margins = probe_margins(table_value(grid, values, related, constrained))
                    if margins != checked_at.get(point):
                        checks[point] = margins
        report(f"{cell['name']} at {config.name}: round {round_}, {len(checks)} probes")
        outcomes.update(check_points(config, cell, Path(run_dir) / f"probes{round_}", checks,
                                     store, netlist))
        checked_at.update(checks)
        checked += len(checks)
        for kind in open_kinds:
            grid = grids[kind]
            bands[kind] = constraint_probe_bands(grid, known, kind, tables_of[kind], outcomes)
            splitting = splits(grid, bands[kind])
            if kind == PULSE:
                splitting += [bend for table in tables_of[kind]
                              for bend in floor_splits(grid, known, kind, table, floor)]
            if not splitting or round_ == rounds:
                done[kind] = round_
                continue
            first, second = arcs.split(grid["index_1"], grid["index_2"], splitting)
            grids[kind] = {"index_1": first, "index_2": second}
        if len(done) == len(grids):
            break

    # Measure every probe past the whole tolerance with a full search
    missing = [(kind, table, probe["slew"], probe["load"]) for kind in grids
               for probe in bands[kind] if probe["band"] is None
               for table in tables_of[kind]
               if band(outcomes[(kind, table, probe["slew"], probe["load"])]) is None]
    known.update(search_points(config, cell, Path(run_dir) / "misses",
                               [point for point in missing if point not in known], groups,
                               store, netlist, progress))

    # The searches on the final grids, in the form that constraints() returns
    found = {}
    for pin, related, kind, _, _, tables in groups:
        grid = grids[kind]
        record = {"pin": pin, "related_pin": related, "timing_type": kind,
                  "index_1": grid["index_1"], "halvings": count,
                  "tables": {}, "widths": {}, "probes": {}}
        if grid["index_2"]:
            record["index_2"] = grid["index_2"]
        for table in tables:
            keys = grid_keys(grid, kind, table)
            for part, number in (("tables", 0), ("widths", 1), ("probes", 2)):
                record[part][table] = [[known[key][number] for key in line] for line in keys]
        found[kind] = record
    refined = {}
    for kind, grid in grids.items():
        misses = []
        for point in missing:
            if point[0] != kind:
                continue
            # Each miss in the table's own axes, the constrained one where it has one
            _, table, related, constrained = point
            model = table_value(grid, grid_values(grid, known, kind, table), related,
                                constrained)
            miss = {"related": related, "table": table,
                    "error": arcs.miss(model, known[point][0])}
            if constrained is not None:
                miss["constrained"] = constrained
            misses.append(miss)
        held = [probe["band"] for probe in bands[kind] if probe["band"] is not None]
        refined[kind] = {
            "index_1": grid["index_1"], "index_2": grid["index_2"], "rounds": done[kind],
            "searches": sum(1 for key in known if key[0] == kind),
            "worst_probe": max([miss["error"] for miss in misses] + held),
            "misses": misses}
    report(f"{cell['name']} at {config.name}: {len(known)} searches and {checked} probe"
           f" checks")
    return found, refined

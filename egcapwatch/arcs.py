# Delay and transition tables

import bisect
import math
from pathlib import Path

from . import cache, cells, kit, session, waveform

FIRST = 0.1e-9
SETTLE_TRANSITIONS = 6
SETTLE_FRACTION = 0.02
STEP_PER_EDGE = 25
STEP_LIMITS = (0.25e-12, 25e-12)
CALIBRATION_SETTLE = (5e-9, 150e-9)
CALIBRATION_STEPS = 5000
REFINE_ROUNDS = 3
REFINE_SHARE = 0.7
TOLERANCE_PCT = 5.0
TOLERANCE_PS = 2.0
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
GRIDS = "configs/grids.toml"
WRITTEN_DIGITS = 6
DELAY_TYPES = ("combinational", "rising_edge", "falling_edge")
SETTLE_RULE = "ramp + delay + 6 transitions + 50 ps"


class ArcError(Exception):
    pass


def kit_arcs(cell):
    """Delay arcs that the kit lists, as (output, related pin, sense, timing type)."""
    found = []
    for pin in cells.outputs(cell):
        for arc in cell["pins"][pin]["timing"]:
            kind = arc.get("timing_type", "combinational")
            if kind not in DELAY_TYPES:
                raise ArcError(f"{cell['name']} {arc['related_pin']}->{pin}: timing_type"
                               f" {kind} is not a delay arc that the bench measures")
            found.append((pin, arc["related_pin"], arc.get("timing_sense"), kind))
    return found


def kit_grid(cell, pin, related):
    """Breakpoints of the kit's tables for one arc; every table must share them."""
    for arc in cell["pins"][pin]["timing"]:
        if arc["related_pin"] != related:
            continue
        grids = {(tuple(t["index_1"]), tuple(t["index_2"])) for name, t in arc["tables"].items()
                 if name in TABLES}
        if len(grids) != 1:
            raise ArcError(f"{cell['name']} {related}->{pin}: tables differ in breakpoints")
        slews, loads = grids.pop()
        return list(slews), list(loads)
    raise ArcError(f"{cell['name']}: no kit arc {related}->{pin}")


# Interpolation

def interpolate(index_1, index_2, values, x, y):
    """Bilinear value of a table, as a timer reads it; extrapolates past the edges."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ArcError("a table needs two breakpoints in each axis")
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), len(index_2) - 2)
    x0, x1 = index_1[i], index_1[i + 1]
    y0, y1 = index_2[j], index_2[j + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def miss(model, reference, pct=TOLERANCE_PCT, ps=TOLERANCE_PS):
    """Error of a time in ns as a share of the agreement tolerance around another."""
    return abs(model - reference) / max(pct / 100 * abs(reference), ps / 1000)


def within(model, reference, pct=TOLERANCE_PCT, ps=TOLERANCE_PS, share=1.0):
    """True where a time in ns lies within the agreement tolerance of another."""
    return miss(model, reference, pct, ps) <= share


def tolerance_ends(model, pct=TOLERANCE_PCT, ps=TOLERANCE_PS):
    """The least and greatest reference times in ns that a model time lies within.

    The tolerance is taken around the reference, as in within(), so the two ends
    are not the same distance from the model: a reference t holds the model where
    |model - t| <= max(pct% of |t|, ps). Both pieces hold the model itself, so
    the times that hold it form one interval.
    """
    share, floor = pct / 100, ps / 1000
    if model >= 0:
        low, high = model / (1 + share), model / (1 - share)
    else:
        low, high = model / (1 - share), model / (1 + share)
    return min(model - floor, low), max(model + floor, high)


def linear(index, values, x):
    """Linear value of a one-axis table, as a timer reads it; extrapolates past the edges."""
    if len(index) < 2 or len(values) != len(index):
        raise ArcError("a one-axis table needs two breakpoints and a value each")
    i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return (1 - u) * values[i] + u * values[i + 1]


# Decks

def library_header(config):
    """The configuration's Liberty header, whose slews the decks take as written."""
    header = config.header
    if header["slew_derate_from_library"] != 1.0:
        raise ArcError("slew_derate_from_library other than 1 is not supported")
    return header


class Arc:
    timing_type = "combinational"
    template = "arc.sp"

    def __init__(self, config, cell, pin, related, netlist=None):
        self.config, self.cell, self.pin, self.related = config, cell, pin, related
        self.netlist = netlist
        switching, _ = cells.side_states(cell, related)
        self.state = switching
        self.sense = cells.sense(cell, related, switching)
        self.header = library_header(config)
        self.edge = waveform.Edge(config.waveform, self.header)
        self.swing_in = cells.pin_swing(cell, related, config)
        self.swing_out = cells.pin_swing(cell, pin, config)

        ports = cells.port_order(cell["name"], netlist)
        nodes, others = [], []
        for port in ports:
            if port == related:
                nodes.append("in")
            elif port == pin:
                nodes.append("out")
            elif port in switching:
                nodes.append(cells.tie(cell, port, switching[port]))
            elif port in cell["pins"]:
                nodes.append(f"other_{port.lower()}")
                others.append(f"other_{port.lower()}")
            else:
                nodes.append(port.lower())
        self.frame = {
            "cell": cell["name"], "config": config.name, "pin": pin, "related_pin": related,
            "models": config.models, "section": config.section,
            "temp": f"{config.temp:g}", "options": config.option_line(),
            "startup": config.startup_text,
            "subckts": [cells.subckt_text(cell["name"], netlist)],
            "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
            "swing": f"{self.swing_in:.6g}", "ports": " ".join(nodes),
            "other_loads": others, "side_label": cells.label(switching),
        }

    @property
    def name(self):
        return f"{self.related}_{self.pin}"

    def ramp(self, slew):
        """Time from rail to rail of the driver edge of a slew, in the slew's units."""
        return self.edge.duration(slew)

    def edges(self):
        """Output edge after the input's first (rising) and second (falling) edge."""
        if self.sense == "positive_unate":
            return ("rise", "fall")
        return ("fall", "rise")

    def points(self, ident, slew, load, settle, step):
        """One transient an edge, each from the operating point of the level before it.

        A node between series devices keeps what an earlier edge left on it, so no
        edge follows another in the same run.
        """
        ramp = self.ramp(slew)
        stop = FIRST + ramp + settle
        vin = self.swing_in
        found = []
        for label, edge_in, edge_out, (start, end) in (
                ("first", "rise", self.edges()[0], (0, vin)),
                ("second", "fall", self.edges()[1], (vin, 0))):
            measures = self.edge_measures(label, FIRST, edge_in, edge_out)
            measures.append((f"start_{label}", f"find v(out) at={FIRST:.6g}"))
            measures.append((f"level_{label}",
                             f"find v(out) at={FIRST + ramp + 0.999 * settle:.6g}"))
            corners = (0, start, *self.edge.corners(FIRST, slew, start, end))
            found.append(session.Point(id=f"{ident}_{label}", step=f"{step:.4g}",
                                       stop=f"{stop:.9g}", measures=measures,
                                       alters=[("@vin[pwl]", pwl(corners))] + self.loads(load)))
        return found

    def loads(self, load):
        return [("cload", f"{load:.6g}")] + [
            (f"cother_{number}", f"{load:.6g}")
            for number in range(1, len(self.frame["other_loads"]) + 1)]

    def edge_measures(self, label, td, edge_in, edge_out):
        """Delay and output slew of one edge, by the library's thresholds, after td."""
        header, vin, vout = self.header, self.swing_in, self.swing_out
        trig = vin * header[f"input_threshold_pct_{edge_in}"] / 100
        targ = vout * header[f"output_threshold_pct_{edge_out}"] / 100
        low = vout * header[f"slew_lower_threshold_pct_{edge_out}"] / 100
        high = vout * header[f"slew_upper_threshold_pct_{edge_out}"] / 100
        start, end = (low, high) if edge_out == "rise" else (high, low)
        return [(f"delay_{label}",
                 f"trig v(in) val={trig:.6g} td={td:.6g} {edge_in}=1"
                 f" targ v(out) val={targ:.6g} td={td:.6g} {edge_out}=1"),
                (f"slew_{label}",
                 f"trig v(out) val={start:.6g} td={td:.6g} {edge_out}=1"
                 f" targ v(out) val={end:.6g} td={td:.6g} {edge_out}=1")]

    def check_settled(self, ident, values):
        """The output at the rail opposite each edge before it, and at the edge's rail after."""
        rails = {"rise": self.swing_out, "fall": 0.0}
        first, second = self.edges()
        self.check_levels(ident, values, (("start_first", rails[second]),
                                          ("level_first", rails[first]),
                                          ("start_second", rails[first]),
                                          ("level_second", rails[second])))

    def check_levels(self, ident, values, rails):
        """Each named output level within the settling share of the swing of its rail."""
        for name, rail in rails:
            if abs(values[name] - rail) > SETTLE_FRACTION * self.swing_out:
                raise ArcError(f"{self.cell['name']} {self.name} point {ident}: output at"
                               f" {values[name]:.4g} V has not settled to {rail:.4g} V")

    def tables(self, values):
        """Map one point's measures onto the four Liberty tables, in ns."""
        first, second = self.edges()
        return {f"cell_{first}": values["delay_first"] * 1e9,
                f"{first}_transition": values["slew_first"] * 1e9,
                f"cell_{second}": values["delay_second"] * 1e9,
                f"{second}_transition": values["slew_second"] * 1e9}


def pwl(corners):
    return "[ " + " ".join(f"{value:.9g}" for value in corners) + " ]"


class EnableArc(Arc):
    """The opening edge of a latch's enable to its output, Q rising in one run and falling
    in the next."""

    template = "latch.sp"

    def __init__(self, config, cell, pin, related, timing_type, netlist=None):
        enable, data = cells.latch_pins(cell)
        if related != enable:
            raise ArcError(f"{cell['name']} {related}->{pin}: {related} is not the latch"
                           f" enable {enable}")

        # A plain enable name is transparent high, so only its rising edge opens the latch
        if timing_type != "rising_edge":
            raise ArcError(f"{cell['name']} {related}->{pin}: {timing_type} does not open a"
                           f" latch that is transparent while {enable} is high")
        self.config, self.cell, self.pin, self.related = config, cell, pin, related
        self.netlist = netlist
        self.data = data
        self.timing_type = timing_type
        self.sense = "non_unate"
        self.state = {}
        self.header = library_header(config)
        self.edge = waveform.Edge(config.waveform, self.header)
        self.swing_in = cells.pin_swing(cell, related, config)
        self.swing_data = cells.pin_swing(cell, data, config)
        self.swing_out = cells.pin_swing(cell, pin, config)

        nodes, others = [], []
        for port in cells.port_order(cell["name"], netlist):
            if port == related:
                nodes.append("in")
            elif port == data:
                nodes.append("data")
            elif port == pin:
                nodes.append("out")
            elif port in cells.outputs(cell):
                nodes.append(f"other_{port.lower()}")
                others.append(f"other_{port.lower()}")
            elif port in cell["pins"]:
                raise ArcError(f"{cell['name']}: input {port} has no level in the enable deck")
            else:
                nodes.append(port.lower())
        self.frame = {
            "cell": cell["name"], "config": config.name, "pin": pin, "related_pin": related,
            "data_pin": data, "models": config.models, "section": config.section,
            "temp": f"{config.temp:g}", "options": config.option_line(),
            "startup": config.startup_text,
            "subckts": [cells.subckt_text(cell["name"], netlist)],
            "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
            "swing": f"{self.swing_in:.6g}", "data_swing": f"{self.swing_data:.6g}",
            "ports": " ".join(nodes), "other_loads": others, "side_label": "none",
        }

    def edges(self):
        return ("rise", "fall")

    def times(self, ramp, settle):
        """Start of every edge of one run: close, D moves, open, then the stop."""
        gap = ramp + settle
        return dict(zip(("close", "data", "open", "stop"),
                        (FIRST + number * gap for number in range(4))))

    def points(self, ident, slew, load, settle, step):
        """One run an opening edge, each from the transparent DC state with D at its old level.

        Q follows D there, so the run closes the latch, moves D and opens it again.
        """
        ramp = self.ramp(slew)
        at = self.times(ramp, settle)
        vin, vdata = self.swing_in, self.swing_data
        enable = (0, vin, *self.edge.corners(at["close"], slew, vin, 0),
                  *self.edge.corners(at["open"], slew, 0, vin))
        found = []
        for label, edge_out, (old, new), before, after in (
                ("first", "rise", (0, vdata), "level_first", "end_first"),
                ("second", "fall", (vdata, 0), "level_second", "level_end")):
            measures = self.edge_measures(label, at["open"], "rise", edge_out)
            measures.append((before, f"find v(out) at={at['open']:.6g}"))
            measures.append((after, f"find v(out) at={at['open'] + ramp + 0.999 * settle:.6g}"))
            data = (0, old, *self.edge.corners(at["data"], slew, old, new))
            alters = [("@vin[pwl]", pwl(enable)), ("@vdata[pwl]", pwl(data))] + self.loads(load)
            found.append(session.Point(id=f"{ident}_{label}", step=f"{step:.4g}",
                                       stop=f"{at['stop']:.9g}", measures=measures,
                                       alters=alters))
        return found

    def check_settled(self, ident, values):
        """Q at its old level before each opening edge and at the new one after it."""
        self.check_levels(ident, values, (("level_first", 0.0), ("end_first", self.swing_out),
                                          ("level_second", self.swing_out), ("level_end", 0.0)))


def step_for(transition):
    low, high = STEP_LIMITS
    return min(max(transition / STEP_PER_EDGE, low), high)


# Refinement probes and splits

def probes(slews, loads):
    """Centre of every grid cell and midpoint of every cell edge, shared by neighbours.

    Each probe comes with the axes that a miss there splits: both at a centre, the
    slew axis at the midpoint of an edge along slew, the load axis along load.
    """
    found = []
    for i in range(len(slews) - 1):
        slew = middle(slews[i], slews[i + 1])
        for j in range(len(loads) - 1):
            found.append(((slew, middle(loads[j], loads[j + 1])), "both"))
        for load in loads:
            found.append(((slew, load), "slew"))
    for j in range(len(loads) - 1):
        load = middle(loads[j], loads[j + 1])
        for slew in slews:
            found.append(((slew, load), "load"))
    return found


def middle(low, high):
    """Midpoint in the digits that the Liberty writes, so a split point is simulated as written."""
    return float(f"{(low + high) / 2:.{WRITTEN_DIGITS}g}")


def probe_errors(slews, loads, tables, results):
    """Every probe with its point, the axes it splits, its worst table and that error.

    The error is the table's bilinear value against the simulated one, over the full
    tolerance.
    """
    found = []
    for point, axes in probes(slews, loads):
        error, table = max((miss(interpolate(slews, loads, tables[name], *point),
                                 results[point][name]), name) for name in TABLES)
        if not math.isfinite(error):
            raise ArcError(f"probe at {point[0]:g} ns, {point[1]:g} pF has no finite error")
        found.append({"slew": point[0], "load": point[1], "axes": axes,
                      "table": table, "error": error})
    return found


def failing(found, share=REFINE_SHARE):
    """Probes that miss more than a share of the tolerance."""
    return [probe for probe in found if probe["error"] > share]


def split(slews, loads, found):
    """Breakpoints with every failing probe's slew, load or both added."""
    slews, loads = set(slews), set(loads)
    for probe in found:
        if probe["axes"] not in ("both", "slew", "load"):
            raise ArcError(f"probe at {probe['slew']:g} ns, {probe['load']:g} pF splits"
                           f" unknown axes {probe['axes']!r}")
        if probe["axes"] in ("both", "slew"):
            slews.add(probe["slew"])
        if probe["axes"] in ("both", "load"):
            loads.add(probe["load"])
    return sorted(slews), sorted(loads)


def misses(found):
    """Failing probes past the whole tolerance, which keep a cell out of the library."""
    return [probe for probe in found if probe["error"] > 1.0]


def slowest(values):
    """The slower output transition of a point's two edges."""
    return max(values["slew_first"], values["slew_second"])


def latest(values):
    """The longer delay of a point's two edges."""
    return max(values["delay_first"], values["delay_second"])


def merged(arc, idents, values):
    """Each point's measures from its two runs, once the output settled in both."""
    found = {}
    for ident in idents:
        found[ident] = {**values[f"{ident}_first"], **values[f"{ident}_second"]}
        arc.check_settled(ident, found[ident])
    return found


class Characteriser:
    """Measures one arc over a grid that starts from the kit's breakpoints."""

    def __init__(self, arc, run_dir, store=None):
        self.arc = arc
        self.run_dir = Path(run_dir)
        self.store = store
        self.calibration = None
        self.results = {}

    def run(self, requests, label):
        points = [point for request in requests for point in self.arc.points(*request)]
        values = session.run(self.arc.template, self.arc.frame, points, self.run_dir / label,
                             store=self.store)
        return merged(self.arc, [request[0] for request in requests], values)

    def calibrate(self, slews, loads):
        """Output transitions at three corners of the grid (s, F), for step and settle times."""
        corners = (("cal_fast", slews[0], loads[0], CALIBRATION_SETTLE[0]),
                   ("cal_load", slews[0], loads[-1], CALIBRATION_SETTLE[1]),
                   ("cal_slew", slews[-1], loads[0], CALIBRATION_SETTLE[0]))
        requests = []
        for ident, slew, load, settle in corners:
            ramp = self.arc.ramp(slew)
            step = min(max(ramp / STEP_PER_EDGE, settle / CALIBRATION_STEPS, STEP_LIMITS[0]),
                       STEP_LIMITS[1])
            requests.append((ident, slew, load, ramp + settle, step))
        values = self.run(requests, "calibration")
        self.calibration = self.fit(values, slews, loads)
        return self.calibration

    def fit(self, values, slews, loads):
        fast, load, slew = (slowest(values[ident]) for ident in ("cal_fast", "cal_load",
                                                                  "cal_slew"))
        delays = [latest(values[ident]) for ident in ("cal_fast", "cal_load", "cal_slew")]
        ramp = self.arc.ramp(slews[-1])
        return {"loads": [loads[0], loads[-1]], "transitions": [fast, load],
                "per_ramp": max(slew ** 2 - fast ** 2, 0.0) ** 0.5 / ramp,
                "delays": delays[:2], "delay_per_ramp": max(delays[2] - delays[0], 0.0) / ramp}

    def transition(self, slew, load):
        """Rough output transition: the load's own, combined with the input ramp's share."""
        (load_low, load_high), (low, high) = (self.calibration["loads"],
                                              self.calibration["transitions"])
        share = (load - load_low) / (load_high - load_low)
        own = max(low + share * (high - low), low)
        ramp = self.arc.ramp(slew)
        return (own ** 2 + (self.calibration["per_ramp"] * ramp) ** 2) ** 0.5

    def delay(self, slew, load):
        """Rough delay of the later edge, never below zero, for the settling time."""
        (load_low, load_high), (low, high) = (self.calibration["loads"],
                                              self.calibration["delays"])
        share = (load - load_low) / (load_high - load_low)
        ramp = self.arc.ramp(slew)
        return max(low + share * (high - low), low, 0.0) + self.calibration["delay_per_ramp"] * ramp

    def request(self, slew, load):
        ident = f"s{slew:.6g}_l{load:.6g}"
        ramp = self.arc.ramp(slew)
        transition = self.transition(slew, load)

        # Let a slow inner stage (the level shifter's cross-coupled pair) finish too
        settle = ramp + self.delay(slew, load) + SETTLE_TRANSITIONS * transition + 0.05e-9
        return (ident, slew, load, settle, step_for(transition))

    def simulate(self, pairs, label):
        wanted = [(slew, load) for slew, load in pairs if (slew, load) not in self.results]
        if not wanted:
            return
        requests = [self.request(slew * 1e-9, load * 1e-12) for slew, load in wanted]
        values = self.run(requests, label)
        for pair, request in zip(wanted, requests):
            self.results[pair] = self.arc.tables(values[request[0]])

    def grid_points(self, slews, loads, calibration):
        """The points that measure() runs on committed breakpoints (ns, pF)."""
        self.calibration = calibration
        return [point for slew in slews for load in loads
                for point in self.arc.points(*self.request(slew * 1e-9, load * 1e-12))]

    def grid_tables(self, slews, loads):
        return {name: [[self.results[(slew, load)][name] for load in loads] for slew in slews]
                for name in TABLES}

    def measure(self, slews, loads, calibration):
        """Tables in ns on committed breakpoints (ns, pF), with committed calibration."""
        self.calibration = calibration
        self.simulate([(slew, load) for slew in slews for load in loads], "grid")
        return self.grid_tables(slews, loads)

    def refine(self, slews, loads, rounds=REFINE_ROUNDS):
        """Breakpoints from the kit's, split where a probe misses, and what still misses."""
        slews, loads = sorted(slews), sorted(loads)
        calibration = self.calibrate([slew * 1e-9 for slew in slews],
                                     [load * 1e-12 for load in loads])

        # Each round simulates the grid and all its probes in one batch
        for round_ in range(rounds + 1):
            points = [(slew, load) for slew in slews for load in loads]
            self.simulate(points + [point for point, _ in probes(slews, loads)],
                          f"round{round_}")
            errors = probe_errors(slews, loads, self.grid_tables(slews, loads), self.results)
            found = failing(errors)
            if not found or round_ == rounds:
                break
            slews, loads = split(slews, loads, found)

        worst = max(probe["error"] for probe in errors)
        return {"index_1": slews, "index_2": loads, "calibration": calibration,
                "rounds": round_, "points": len(self.results), "worst_probe": worst,
                "misses": [{key: probe[key] for key in ("slew", "load", "table", "error")}
                           for probe in misses(found)]}


def deck_key(arc):
    """SHA-256 of what an arc's results depend on, the kit's install folder left out.

    A refined grid holds only as long as this key: model library, start-up file,
    options, netlist, deck template, ngspice version and the step and settle rules.
    """
    text = "".join(session.deck_text(arc.template, arc.frame, point)
                   for point in arc.points("key", 1e-10, 1e-15, 1e-9, 1e-12))
    root = str(kit.pdk_root())
    rules = (f"{STEP_PER_EDGE} {STEP_LIMITS} {SETTLE_TRANSITIONS} {SETTLE_FRACTION}"
             f" {CALIBRATION_SETTLE} {CALIBRATION_STEPS} {SETTLE_RULE}")
    return cache.key(text.replace(root, "$PDK_ROOT") + rules, cache.ngspice_version())


def cell_arcs(config, cell, netlist=None):
    """Every arc of the cell that the kit lists, with the kit's breakpoints."""
    for pin, related, kit_sense, kind in kit_arcs(cell):
        if kind == "combinational":
            arc = Arc(config, cell, pin, related, netlist)
        else:
            arc = EnableArc(config, cell, pin, related, kind, netlist)
        if kit_sense and kit_sense != arc.sense:
            raise ArcError(f"{cell['name']} {related}->{pin}: function gives {arc.sense},"
                           f" the kit lists {kit_sense}")
        yield arc, *kit_grid(cell, pin, related)


def refine(config, cell, run_dir, netlist=None, store=None, rounds=REFINE_ROUNDS):
    """Refined breakpoints of every arc of a cell, each with its deck key."""
    result = {}
    for arc, slews, loads in cell_arcs(config, cell, netlist):
        characteriser = Characteriser(arc, Path(run_dir) / arc.name, store)
        result[arc.name] = dict(characteriser.refine(slews, loads, rounds), key=deck_key(arc))
    return result


def committed_grid(arc, refined):
    """The arc's committed breakpoints, once their key is the current decks'."""
    grid = refined.get(arc.name)
    where = f"{arc.cell['name']} {arc.name} at {arc.config.name}"
    command = f"make refine CONFIGS={arc.config.name}"
    if grid is None:
        raise ArcError(f"{where}: no refined breakpoints in {GRIDS}; run `{command}`")
    if grid["key"] != deck_key(arc):
        raise ArcError(f"{where}: the breakpoints were refined under other decks;"
                       f" run `{command}` and commit {GRIDS}")
    return grid


def measure(config, cell, run_dir, refined, netlist=None, store=None):
    """Tables of every arc on the committed breakpoints of refine()."""
    result = {}
    for arc, _, _ in cell_arcs(config, cell, netlist):
        grid = committed_grid(arc, refined)
        characteriser = Characteriser(arc, Path(run_dir) / arc.name, store)
        tables = characteriser.measure(grid["index_1"], grid["index_2"], grid["calibration"])
        result[arc.name] = {
            "index_1": grid["index_1"], "index_2": grid["index_2"], "tables": tables,
            "misses": grid["misses"], "pin": arc.pin, "related_pin": arc.related,
            "timing_sense": arc.sense, "timing_type": arc.timing_type,
            "side_state": cells.label(arc.state), "points": len(characteriser.results)}
    return result

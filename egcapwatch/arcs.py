# Delay and transition tables

import bisect
from pathlib import Path

from . import cells, session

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


class ArcError(Exception):
    pass


def kit_arcs(cell):
    """Combinational arcs that the kit lists, as (output, related pin, sense)."""
    found = []
    for pin in cells.outputs(cell):
        for arc in cell["pins"][pin]["timing"]:
            if arc.get("timing_type", "combinational") != "combinational":
                continue
            found.append((pin, arc["related_pin"], arc.get("timing_sense")))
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


# Decks

class Arc:
    def __init__(self, config, cell, pin, related, netlist=None):
        self.config, self.cell, self.pin, self.related = config, cell, pin, related
        self.netlist = netlist
        switching, _ = cells.side_states(cell, related)
        self.state = switching
        self.sense = cells.sense(cell, related, switching)
        self.ramp_per_slew = config.header["ramp_per_slew"]
        header = config.header
        if header["slew_derate_from_library"] != 1.0:
            raise ArcError("slew_derate_from_library other than 1 is not supported")
        self.swing_in = cells.pin_swing(cell, related, config)
        self.swing_out = cells.pin_swing(cell, pin, config)
        self.header = header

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
            "subckts": [cells.subckt_text(cell["name"], netlist)],
            "supplies": [(node, f"{volts:.6g}") for node, volts in cells.supplies(cell, config)],
            "swing": f"{self.swing_in:.6g}", "ports": " ".join(nodes),
            "other_loads": others, "side_label": cells.label(switching),
        }

    @property
    def name(self):
        return f"{self.related}_{self.pin}"

    def edges(self):
        """Output edge after the input's first (rising) and second (falling) edge."""
        if self.sense == "positive_unate":
            return ("rise", "fall")
        return ("fall", "rise")

    def point(self, ident, slew, load, settle, step):
        ramp = slew * self.ramp_per_slew
        second = FIRST + ramp + settle
        stop = second + ramp + settle
        h = self.header
        vin, vout = self.swing_in, self.swing_out
        measures = []
        for label, td, edge_in, edge_out in (("first", FIRST, "rise", self.edges()[0]),
                                             ("second", second, "fall", self.edges()[1])):
            trig = vin * h[f"input_threshold_pct_{edge_in}"] / 100
            targ = vout * h[f"output_threshold_pct_{edge_out}"] / 100
            low = vout * h[f"slew_lower_threshold_pct_{edge_out}"] / 100
            high = vout * h[f"slew_upper_threshold_pct_{edge_out}"] / 100
            start, end = (low, high) if edge_out == "rise" else (high, low)
            measures.append((f"delay_{label}",
                             f"trig v(in) val={trig:.6g} td={td:.6g} {edge_in}=1"
                             f" targ v(out) val={targ:.6g} td={td:.6g} {edge_out}=1"))
            measures.append((f"slew_{label}",
                             f"trig v(out) val={start:.6g} td={td:.6g} {edge_out}=1"
                             f" targ v(out) val={end:.6g} td={td:.6g} {edge_out}=1"))
        measures.append(("level_first", f"find v(out) at={second:.6g}"))
        measures.append(("level_second", f"find v(out) at={second + ramp + 0.999 * settle:.6g}"))
        params = [("ramp", f"{ramp:.6g}"), ("first", f"{FIRST:.6g}"),
                  ("second", f"{second:.6g}"), ("cload", f"{load:.6g}")]
        return session.Point(id=ident, step=f"{step:.4g}", stop=f"{stop:.9g}",
                             measures=measures, params=params)

    def check_settled(self, ident, values):
        rails = {"rise": self.swing_out, "fall": 0.0}
        first, second = self.edges()
        for name, edge in (("level_first", first), ("level_second", second)):
            if abs(values[name] - rails[edge]) > SETTLE_FRACTION * self.swing_out:
                raise ArcError(f"{self.cell['name']} {self.name} point {ident}: output at"
                               f" {values[name]:.4g} V has not settled to {rails[edge]:.4g} V")

    def tables(self, values):
        """Map one point's measures onto the four Liberty tables, in ns."""
        first, second = self.edges()
        return {f"cell_{first}": values["delay_first"] * 1e9,
                f"{first}_transition": values["slew_first"] * 1e9,
                f"cell_{second}": values["delay_second"] * 1e9,
                f"{second}_transition": values["slew_second"] * 1e9}


def step_for(transition):
    low, high = STEP_LIMITS
    return min(max(transition / STEP_PER_EDGE, low), high)


class Characteriser:
    """Measures one arc over a grid that starts from the kit's breakpoints."""

    def __init__(self, arc, run_dir, store=None):
        self.arc = arc
        self.run_dir = Path(run_dir)
        self.store = store
        self.calibration = None
        self.results = {}

    def run(self, requests, label):
        points = []
        for ident, slew, load, settle, step in requests:
            points.append(self.arc.point(ident, slew, load, settle, step))
        values = session.run("arc.sp", self.arc.frame, points, self.run_dir / label,
                             store=self.store)
        for point in points:
            self.arc.check_settled(point.id, values[point.id])
        return values

    def calibrate(self, slews, loads):
        """Output transitions at three corners of the grid, for step and settle times."""
        corners = (("cal_fast", slews[0], loads[0], CALIBRATION_SETTLE[0]),
                   ("cal_load", slews[0], loads[-1], CALIBRATION_SETTLE[1]),
                   ("cal_slew", slews[-1], loads[0], CALIBRATION_SETTLE[0]))
        requests = []
        for ident, slew, load, settle in corners:
            ramp = slew * self.arc.ramp_per_slew
            step = min(max(ramp / STEP_PER_EDGE, settle / CALIBRATION_STEPS, STEP_LIMITS[0]),
                       STEP_LIMITS[1])
            requests.append((ident, slew, load, ramp + settle, step))
        values = self.run(requests, "calibration")

        def slowest(ident):
            return max(values[ident]["slew_first"], values[ident]["slew_second"])

        fast, load, slew = slowest("cal_fast"), slowest("cal_load"), slowest("cal_slew")
        ramp = slews[-1] * self.arc.ramp_per_slew
        self.calibration = {"loads": (loads[0], loads[-1]), "transitions": (fast, load),
                            "per_ramp": max(slew ** 2 - fast ** 2, 0.0) ** 0.5 / ramp}

    def transition(self, slew, load):
        """Rough output transition: the load's own, combined with the input ramp's share."""
        (load_low, load_high), (low, high) = (self.calibration["loads"],
                                              self.calibration["transitions"])
        share = (load - load_low) / (load_high - load_low)
        own = max(low + share * (high - low), low)
        ramp = slew * self.arc.ramp_per_slew
        return (own ** 2 + (self.calibration["per_ramp"] * ramp) ** 2) ** 0.5

    def request(self, slew, load):
        ident = f"s{slew:.6g}_l{load:.6g}"
        ramp = slew * self.arc.ramp_per_slew
        transition = self.transition(slew, load)
        settle = ramp + SETTLE_TRANSITIONS * transition + 0.05e-9
        return (ident, slew, load, settle, step_for(transition))

    def simulate(self, pairs, label):
        wanted = [(s, l) for s, l in pairs if (s, l) not in self.results]
        if not wanted:
            return
        requests = [self.request(s * 1e-9, l * 1e-12) for s, l in wanted]
        values = self.run(requests, label)
        for (slew, load), request in zip(wanted, requests):
            self.results[(slew, load)] = self.arc.tables(values[request[0]])

    def grid_tables(self, slews, loads):
        return {name: [[self.results[(s, l)][name] for l in loads] for s in slews]
                for name in TABLES}

    @staticmethod
    def middles(slews, loads):
        """Midpoint of every grid cell, in both axes."""
        return [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                for i in range(len(slews) - 1) for j in range(len(loads) - 1)]

    def failing(self, slews, loads):
        """Grid cells whose midpoint misses the refinement share of the tolerance.

        Returns (midpoint, table, error over the full tolerance) for each such cell,
        naming its worst table.
        """
        tables = self.grid_tables(slews, loads)
        found = []
        for middle in self.middles(slews, loads):
            worst = max((miss(interpolate(slews, loads, tables[name], *middle),
                              self.results[middle][name]), name) for name in TABLES)
            if worst[0] > REFINE_SHARE:
                found.append((middle, worst[1], worst[0]))
        return found

    def characterise(self, slews, loads):
        """Tables in ns over the kit's breakpoints (ns, pF), refined between points."""
        slews, loads = sorted(slews), sorted(loads)
        self.calibrate([s * 1e-9 for s in slews], [l * 1e-12 for l in loads])

        # Each round simulates the grid and every cell's midpoint in one batch
        for round_ in range(REFINE_ROUNDS + 1):
            self.simulate([(s, l) for s in slews for l in loads] + self.middles(slews, loads),
                          f"round{round_}")
            failing = self.failing(slews, loads)
            if not failing or round_ == REFINE_ROUNDS:
                break
            slews = sorted(set(slews) | {middle[0] for middle, _, _ in failing})
            loads = sorted(set(loads) | {middle[1] for middle, _, _ in failing})

        return {"index_1": slews, "index_2": loads, "tables": self.grid_tables(slews, loads),
                "between": [{"slew": s, "load": l, **self.results[(s, l)]}
                            for s, l in self.middles(slews, loads)],
                "misses": [{"slew": s, "load": l, "table": table, "error": error}
                           for (s, l), table, error in failing if error > 1.0]}


def measure(config, cell, run_dir, netlist=None, store=None):
    result = {}
    for pin, related, kit_sense in kit_arcs(cell):
        arc = Arc(config, cell, pin, related, netlist)
        if kit_sense and kit_sense != arc.sense:
            raise ArcError(f"{cell['name']} {related}->{pin}: function gives {arc.sense},"
                           f" the kit lists {kit_sense}")
        slews, loads = kit_grid(cell, pin, related)
        characteriser = Characteriser(arc, Path(run_dir) / arc.name, store)
        record = characteriser.characterise(slews, loads)
        record.update(pin=pin, related_pin=related, timing_sense=arc.sense,
                      timing_type="combinational", side_state=cells.label(arc.state))
        result[arc.name] = record
    return result

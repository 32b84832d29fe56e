# Latch enable arc and constraint searches

import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import arcs, cache, config as config_module, kit, latch, liberty, session

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SWING = 1.6
BOUND = latch.BOUND_NS / latch.BOUND_SHARE


@pytest.fixture(scope="module")
def load():
    loaded = {}

    def read(name):
        if name not in loaded:
            loaded[name] = config_module.load(name, cells=[CELL], directory=ROOT / "configs",
                                              kit_cache=ROOT / "build" / "kit")
        return loaded[name]

    return read


# Halvings and bisection

@pytest.mark.parametrize("bracket", [16.6666649, 5.0, 2 * 8.3333333, 0.4, 1e-3])
def test_final_interval_below_a_fifth_of_the_bound(bracket):
    count = latch.halvings(bracket)
    print(f"bracket {bracket:g} ns: {count} halvings, final interval"
          f" {bracket / 2 ** count * 1000:.4f} ps against {BOUND * 1000:.4f} ps")
    assert bracket / 2 ** count < BOUND
    assert count == 0 or bracket / 2 ** (count - 1) >= BOUND


def test_slow_hot_bracket_needs_at_least_13_halvings():
    ramp = 5.0 / 0.6
    count = latch.halvings(2 * ramp)
    print(f"bracket {2 * ramp:.4f} ns: {count} halvings")
    assert count >= 13
    assert count == math.ceil(math.log2(2 * ramp / BOUND))


def test_bracket_that_is_a_power_of_two_of_the_interval():
    count = latch.halvings(BOUND * 2 ** 10)
    print(f"exactly 1024 intervals: {count} halvings")
    assert count == 11


@pytest.mark.parametrize("low, high", [(-8.0, 8.0), (0.0, 16.0)])
def test_pass_exactly_at_a_probe(low, high):
    edge = (low + high) / 2
    count = latch.halvings(high - low)
    value, width = latch.bisect(lambda margin: margin >= edge, low, high, count)
    print(f"edge {edge:g} ns on the first probe: found {value:g} ns, width {width * 1000:.4f} ps")
    assert value == edge
    assert width < BOUND


@pytest.mark.parametrize("nudge", [1e-9, -1e-9, 3e-4, -3e-4])
def test_pass_just_past_a_probe(nudge):
    low, high = -8.0, 8.0
    edge = nudge
    count = latch.halvings(high - low)
    value, width = latch.bisect(lambda margin: margin >= edge, low, high, count)
    print(f"edge {edge:g} ns: found {value:.7f} ns, width {width * 1000:.4f} ps")
    assert edge <= value <= edge + width
    assert width < BOUND


def test_every_probe_failing_leaves_the_high_end():
    value, width = latch.bisect(lambda margin: False, -1.0, 1.0, 12)
    print(f"no probe passes: {value:g} ns, width {width:g} ns")
    assert value == 1.0


def test_bisection_stops_at_its_count():
    search = latch.Bisection(-1.0, 1.0, 2)
    search.record(True)
    search.record(False)
    with pytest.raises(latch.LatchError):
        search.record(True)


@pytest.mark.parametrize("low, high, count", [(1.0, 1.0, 4), (1.0, -1.0, 4), (-1.0, 1.0, 0)])
def test_bisection_refuses_an_empty_bracket(low, high, count):
    with pytest.raises(latch.LatchError):
        latch.Bisection(low, high, count)


# Judging a probe

REFERENCE = 0.34e-9
START = 1e-9


def setup_values(level, delay):
    return {"level": level, "cross": START + delay}


@pytest.mark.parametrize("level, delay, passed", [
    (SWING, 1.1 * REFERENCE * (1 - 1e-6), True),
    (SWING, 1.1 * REFERENCE * (1 + 1e-6), False),
    (SWING, REFERENCE, True),
    (0.0, REFERENCE, False),
    (SWING * (1 - arcs.SETTLE_FRACTION) + 1e-6, REFERENCE, True),
    (SWING * (1 - arcs.SETTLE_FRACTION) - 1e-6, REFERENCE, False),
    (SWING / 2, REFERENCE, False),
])
def test_delay_judging(level, delay, passed):
    found = latch.delay_passes(setup_values(level, delay), START, SWING, REFERENCE, SWING)
    print(f"Q {level:.6g} V, delay {delay / REFERENCE:.7f} of the reference: {found}")
    assert found is passed


@pytest.mark.parametrize("high, low, passed", [
    (0.2 * SWING - 1e-6, -0.01, True),
    (0.2 * SWING + 1e-6, -0.01, False),
    (0.01, -0.2 * SWING + 1e-6, True),
    (0.01, -0.2 * SWING - 1e-6, False),
])
def test_hold_glitch_judging(high, low, passed):
    found = latch.hold_passes({"level": 0.0, "high": high, "low": low}, 0.0, SWING)
    print(f"Q between {low:.6g} V and {high:.6g} V around 0 V: {found}")
    assert found is passed


def test_hold_level_at_the_sample():
    kept = {"level": SWING - 0.01, "high": SWING, "low": SWING - 0.05}
    lost = {"level": SWING - 0.1, "high": SWING, "low": SWING - 0.1}
    print("Q 0.01 V and 0.1 V below its captured high level at the sample")
    assert latch.hold_passes(kept, SWING, SWING)
    assert not latch.hold_passes(lost, SWING, SWING)


@pytest.mark.parametrize("high, low", [(0.3, -0.1), (0.1, -0.3)])
def test_greatest_departure_in_either_direction(high, low):
    found = latch.departure({"high": high, "low": low}, 0.0)
    print(f"Q between {low} V and {high} V: departure {found:g} V")
    assert found == pytest.approx(0.3)


@pytest.mark.parametrize("values", [
    {"level": SWING},
    {"level": SWING, "cross": "1.2e-9x"},
    {"level": SWING, "cross": float("nan")},
    {"level": None, "cross": START + REFERENCE},
    {"cross": START + REFERENCE},
])
def test_garbled_or_missing_measure_stops_the_search(values):
    print(f"measures {values}")
    with pytest.raises(latch.LatchError):
        latch.delay_passes(values, START, SWING, REFERENCE, SWING)


@pytest.mark.parametrize("values", [
    {"level": 0.0, "high": 0.01},
    {"level": 0.0, "high": 0.01, "low": float("inf")},
])
def test_garbled_or_missing_hold_measure_stops_the_search(values):
    print(f"measures {values}")
    with pytest.raises(latch.LatchError):
        latch.hold_passes(values, 0.0, SWING)


# Plan and decks without ngspice

def test_slow_hot_plan(load):
    config = load("slow-hot")
    groups, searches, half, count = latch.plan(config, config.cells[CELL])
    print(f"{len(searches)} searches, half bracket {half:.5f} ns, {count} halvings")
    assert len(searches) == 39
    assert half == pytest.approx(5.0 * config.header["ramp_per_slew"])
    assert count >= 13
    assert len({search.key for search in searches}) == len(searches)


@pytest.mark.parametrize("first, second", [([0.01, 5.0], [0.01, 2.5]), ([0.01, 2.5], [5.0, 0.01])])
def test_bracket_from_the_slowest_edge_on_either_pin(load, first, second):
    config = load("slow-hot")
    groups = [("D", "SLEEP_B", latch.SETUP, first, second, ["rise_constraint"])]
    half = latch.half_bracket(config, groups)
    print(f"slews {first} and {second}: half bracket {half:.5f} ns")
    assert half == pytest.approx(5.0 * config.header["ramp_per_slew"])


def times(point, word):
    return [float(text.split(f"{word}=")[1].split()[0]) for _, text in point.measures
            if f"{word}=" in text]


@pytest.mark.parametrize("kind, margin", [(latch.SETUP, 3.0), (latch.SETUP, -3.0),
                                          (latch.HOLD, 3.0), (latch.HOLD, -3.0)])
def test_sample_follows_the_later_edge(load, kind, margin):
    config = load("slow-hot")
    bench = latch.Bench(config, config.cells[CELL])
    ramp = 5.0 * config.header["ramp_per_slew"] * 1e-9
    capture = bench.closing("probe", kind, margin * 1e-9, 5e-9, 5e-9, "rise")
    sample = times(capture.point, "at")[0]
    enable = [float(word) for word in capture.point.alters[0][1].strip("[ ]").split()]
    data = [float(word) for word in capture.point.alters[1][1].strip("[ ]").split()]
    first = min(enable[2], data[2])
    later = max(enable[4], data[4])
    print(f"{kind} at {margin:g} ns: first edge at {first * 1e9:.4f} ns, later edge ends"
          f" {later * 1e9:.4f} ns, sample {sample * 1e9:.4f} ns")
    assert first == pytest.approx(arcs.FIRST)
    assert sample == pytest.approx(later + latch.SETTLE)
    assert enable[4] - enable[2] == pytest.approx(ramp)


@pytest.mark.parametrize("width", [5.0 / 0.6, 8.4, 12.0])
def test_pulse_width_at_half_swing(load, width):
    config = load("slow-hot")
    bench = latch.Bench(config, config.cells[CELL])
    capture = bench.pulse("probe", width * 1e-9, 5e-9, "rise")
    corners = [float(word) for word in capture.point.alters[0][1].strip("[ ]").split()]
    shape = list(zip(corners[6::2], corners[7::2]))
    half = bench.swing_in / 2
    crossings = []
    for (t0, v0), (t1, v1) in zip(shape, shape[1:]):
        if (v0 - half) * (v1 - half) < 0 or v1 == half:
            crossings.append(t0 + (half - v0) / (v1 - v0) * (t1 - t0))
    print(f"pulse of {width:g} ns: crossings {[f'{time * 1e9:.6f}' for time in crossings]} ns,"
          f" top {max(level for _, level in shape):.4g} V")
    assert len(crossings) == 2
    assert crossings[1] - crossings[0] == pytest.approx(width * 1e-9, rel=1e-6)
    assert max(level for _, level in shape) == bench.swing_in
    assert capture.start == pytest.approx(crossings[0])


def test_runt_pulse_is_refused(load):
    config = load("slow-hot")
    bench = latch.Bench(config, config.cells[CELL])
    narrowest = bench.narrowest(5e-9 * bench.ramp_per_slew)
    print(f"narrowest full-swing pulse at 5 ns slew: {narrowest * 1e9:.5f} ns")
    bench.pulse("probe", narrowest, 5e-9, "rise")
    with pytest.raises(latch.LatchError):
        bench.pulse("probe", 0.99 * narrowest, 5e-9, "rise")


def test_pulse_searches_start_at_the_narrowest_full_swing_pulse(load):
    config = load("slow-hot")
    _, searches, half, _ = latch.plan(config, config.cells[CELL])
    pulses = [search for search in searches if search.kind == latch.PULSE]
    for search in pulses:
        ramp = search.related * config.header["ramp_per_slew"]
        print(f"{search.key}: {search.bisection.low:.5f} to {search.bisection.high:.5f} ns")
        assert search.bisection.low == pytest.approx(ramp)
        assert search.bisection.width == pytest.approx(2 * half)
    assert len(pulses) == 3


def test_enable_deck_keeps_data_clear_of_the_enable(load):
    config = load("signoff-typical")
    cell = config.cells[CELL]
    arc = latch.EnableArc(config, cell, "Q", "SLEEP_B", "rising_edge")
    ramp, settle = 1.5e-9 * arc.ramp_per_slew, 0.8e-9
    point = arc.point("probe", 1.5e-9, 1e-14, settle, 1e-12)
    enable = [float(word) for word in point.alters[0][1].strip("[ ]").split()]
    data = [float(word) for word in point.alters[1][1].strip("[ ]").split()]
    enable_edges = [(start, end) for start, end in zip(enable[2::4], enable[4::4])]
    data_edges = [(start, end) for start, end in zip(data[2::4], data[4::4])]
    print(f"enable edges {enable_edges}, data edges {data_edges}, stop {point.stop}")
    assert len(enable_edges) == 4 and len(data_edges) == 2
    for start, end in data_edges:
        gaps = [min(abs(start - other_end), abs(other_start - end))
                for other_start, other_end in enable_edges]
        assert end - start == pytest.approx(ramp)
        assert min(gaps) >= settle * (1 - 1e-9)
    assert float(point.stop) >= enable_edges[-1][1] + settle * (1 - 1e-9)


@pytest.mark.parametrize("name", ["level_first", "level_second", "level_end"])
def test_enable_arc_checks_q_before_each_edge(load, name):
    config = load("signoff-typical")
    arc = latch.EnableArc(config, config.cells[CELL], "Q", "SLEEP_B", "rising_edge")
    settled = {"level_first": 0.0, "level_second": arc.swing_out, "level_end": 0.0}
    level = settled[name]
    arc.check_settled("settled", settled)
    inside = dict(settled, **{name: level + (0.9 if level == 0.0 else -0.9)
                              * arcs.SETTLE_FRACTION * arc.swing_out})
    outside = dict(settled, **{name: level + (1.1 if level == 0.0 else -1.1)
                               * arcs.SETTLE_FRACTION * arc.swing_out})
    print(f"{name}: {inside[name]:.4f} V passes, {outside[name]:.4f} V stops the run")
    arc.check_settled("inside", inside)
    with pytest.raises(arcs.ArcError):
        arc.check_settled("outside", outside)


def test_enable_arc_refuses_a_falling_edge(load):
    config = load("signoff-typical")
    with pytest.raises(latch.LatchError):
        latch.EnableArc(config, config.cells[CELL], "Q", "SLEEP_B", "falling_edge")


def test_liberty_groups_parse():
    found = {
        latch.SETUP: {"pin": "D", "related_pin": "SLEEP_B", "timing_type": latch.SETUP,
                      "index_1": [0.01, 2.5, 5.0], "index_2": [0.01, 2.5, 5.0],
                      "tables": {"rise_constraint": [[0.1, 0.2, 0.3]] * 3,
                                 "fall_constraint": [[0.4, 0.5, 0.6]] * 3}},
        latch.PULSE: {"pin": "SLEEP_B", "related_pin": "SLEEP_B", "timing_type": latch.PULSE,
                      "index_1": [0.01, 2.5, 5.0],
                      "tables": {"rise_constraint": [[0.27, 4.1, 8.3]]}},
    }
    lines = ['library ("check") {'] + liberty.constraint_templates(found)
    lines += ['    cell ("latch") {', '        pin ("D") {']
    lines += liberty.constraint_groups(found, "D", 3) + ["        }", '        pin ("SLEEP_B") {']
    lines += liberty.constraint_groups(found, "SLEEP_B", 3) + ["        }", "    }", "}"]
    text = "\n".join(lines) + "\n"
    print(text)
    library = parse_liberty(text)
    templates = {kit.plain(group.args[0]) for group in library.get_groups("lu_table_template")}
    assert templates == {"vio_3_3_1", "constraint_3_0_1"}
    cell = library.get_groups("cell")[0]
    pins = {kit.plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    setup = kit.table(pins["D"].get_groups("timing")[0].get_group("fall_constraint"))
    pulse = kit.table(pins["SLEEP_B"].get_groups("timing")[0].get_group("rise_constraint"))
    assert setup["values"][2] == [0.4, 0.5, 0.6] and setup["index_2"] == [0.01, 2.5, 5.0]
    assert pulse["values"] == [[0.27, 4.1, 8.3]] and pulse["index_2"] == []


def test_liberty_refuses_an_entry_that_was_not_searched():
    found = {latch.PULSE: {"pin": "SLEEP_B", "related_pin": "SLEEP_B",
                           "timing_type": latch.PULSE, "index_1": [0.01, 2.5, 5.0],
                           "tables": {"rise_constraint": [[0.27, None, 8.3]]}}}
    with pytest.raises(latch.LatchError):
        liberty.constraint_groups(found, "SLEEP_B", 3)


# With ngspice

@pytest.mark.ngspice
def test_capture_failure_reads_as_a_failed_probe(load, tmp_path):
    config = load("slow-hot")
    bench = latch.Bench(config, config.cells[CELL])
    capture = bench.closing("setup_fall_late", latch.SETUP, -0.1e-9, 0.01e-9, 0.01e-9, "fall")
    values = session.run(latch.TEMPLATE, bench.frame, [capture.point], tmp_path / "run",
                         store=cache.Cache(tmp_path / "cache"))[capture.point.id]
    log = (tmp_path / "run" / "worker0" / "ngspice.log").read_text()
    print(f"D falls 0.1 ns after the closing edge: Q {values['level']:.4g} V at the sample,"
          f" mark crossed at {values['cross'] * 1e9:.4f} ns")
    assert "failed" not in log.lower()
    assert not latch.captured(values["level"], capture.rail, bench.swing_out)
    assert not latch.delay_passes(values, capture.start, capture.rail, 1e-9, bench.swing_out)


@pytest.mark.ngspice
def test_slow_hot_setup_search_crosses_failing_probes(load, tmp_path):
    config = load("slow-hot")
    cell = config.cells[CELL]
    only = {"setup_rise_0_0", "setup_fall_0_0"}
    found = latch.constraints(config, cell, tmp_path, store=cache.Cache(ROOT / "build" / "cache"),
                              progress=print, only=only)[latch.SETUP]
    kit_tables = {arc["timing_type"]: arc["tables"] for arc in cell["pins"]["D"]["timing"]}
    for table in latch.CONSTRAINT_TABLES:
        value = found["tables"][table][0][0]
        width = found["widths"][table][0][0]
        history = found["probes"][table][0][0]
        failed = [margin for margin, passed in history if not passed]
        print(f"{table} at 0.01 ns, 0.01 ns: found {value:.5f} ns, kit"
              f" {kit_tables[latch.SETUP][table]['values'][0][0]:.5f} ns, final width"
              f" {width * 1000:.4f} ps, {found['runs'][table][0][0]} runs, failing probes at"
              f" {', '.join(f'{margin:.4f}' for margin in failed)} ns")
        assert value is not None and math.isfinite(value)
        assert width < BOUND
        assert len(history) == found["halvings"]
        assert failed
    fall = found["probes"]["fall_constraint"][0][0]
    assert fall[0] == [0.0, False]


@pytest.mark.ngspice
def test_enable_arc_point(load, tmp_path):
    config = load("signoff-typical")
    cell = config.cells[CELL]
    found = [(arc, slews, loads) for arc, slews, loads in arcs.cell_arcs(config, cell)
             if isinstance(arc, latch.EnableArc)]
    assert len(found) == 1
    arc, slews, loads = found[0]
    assert (arc.name, arc.sense, arc.timing_type) == ("SLEEP_B_Q", "non_unate", "rising_edge")
    characteriser = arcs.Characteriser(arc, tmp_path, cache.Cache(tmp_path / "cache"))
    characteriser.calibrate([slew * 1e-9 for slew in slews], [load * 1e-12 for load in loads])
    slew, load = slews[2], loads[2]
    ident, _, _, settle, step = characteriser.request(slew * 1e-9, load * 1e-12)
    values = characteriser.run([(ident, slew * 1e-9, load * 1e-12, settle, step)], "point")[ident]
    tables = arc.tables(values)
    print(f"SLEEP_B to Q at {slew:g} ns, {load:g} pF: "
          + ", ".join(f"{name} {value:.5f} ns" for name, value in tables.items())
          + f"; Q {values['level_first']:.3g}, {values['level_second']:.3g},"
          f" {values['level_end']:.3g} V before each opening edge and at the end")
    assert tables["cell_rise"] > 0 and tables["cell_fall"] > 0
    assert tables["rise_transition"] > 0 and tables["fall_transition"] > 0
    arc.check_settled(ident, values)


# Committed brackets for the narrow searches of CI

def searches_of(load, name="slow-hot"):
    config = load(name)
    _, searches, half, count = latch.plan(config, config.cells[CELL])
    return config, searches, half


def test_narrow_search_starts_from_the_committed_bracket(load):
    _, searches, _ = searches_of(load)
    committed = {"key": "k"}
    for number, search in enumerate(searches):
        low = search.bisection.low + 0.01 * (1 + number)
        committed[search.key] = [low, low + 0.0032]
    pulse = next(search for search in searches if search.kind == latch.PULSE)
    plan = (pulse.bisection.low, pulse.bisection.high)
    committed[pulse.key] = [plan[0], plan[0]]
    latch.narrow(searches, committed, "nokit")
    for search in searches:
        assert search.bisection.left == latch.NARROW_HALVINGS
        if search is pulse:
            assert (search.bisection.low, search.bisection.high) == plan
        else:
            assert [search.bisection.low, search.bisection.high] == committed[search.key]


def test_rewound_bracket_replays_the_last_halvings():
    # A full search from [-1, 1] with 5 halvings: fail, pass, fail, pass, fail
    history, low, high = [], -1.0, 1.0
    for passed in (False, True, False, True, False):
        middle = (low + high) / 2
        history.append([middle, passed])
        low, high = (low, middle) if passed else (middle, high)
    value, width = high, high - low
    committed = latch.rewound(value, width, history)
    print(f"final [{low}, {high}], rewound {committed}")

    # Two halvings in: low 0, high 0.5, so three more end where the full search did
    assert committed == [0.0, 0.5]
    search = latch.Bisection(*committed, latch.NARROW_HALVINGS)
    for _, passed in history[-latch.NARROW_HALVINGS:]:
        search.record(passed)
    assert (search.low, search.high) == (low, high)


def test_rewound_bracket_takes_plan_ends_where_no_probe_failed_or_passed():
    # Every probe passes: the bracket's low end is the plan's, below the first probe
    history = [[0.5 / 2 ** number, True] for number in range(5)]
    committed = latch.rewound(0.5 / 16, 0.5 / 16, history)
    assert committed == pytest.approx([0.0, 0.25])
    assert latch.rewound(4.2, 0.0, []) == [4.2, 4.2]
    with pytest.raises(latch.LatchError):
        latch.rewound(0.5, 0.25, [[0.5, True]])
    with pytest.raises(latch.LatchError, match="rewind"):
        latch.rewound(0.5, 0.25, [[0.9, False], [0.1, True], [0.3, True], [0.2, False]])


def test_narrow_search_without_a_committed_bracket_fails(load):
    _, searches, _ = searches_of(load)
    with pytest.raises(latch.LatchError, match="make refine"):
        latch.narrow(searches, {"key": "k"}, "nokit")


def test_brackets_from_found_tables():
    history = [[0.5, True], [0.25, False], [0.375, True], [0.3125, True], [0.28125, False]]
    found = {latch.SETUP: {"timing_type": latch.SETUP,
                           "tables": {"rise_constraint": [[0.3125]],
                                      "fall_constraint": [[0.7]]},
                           "widths": {"rise_constraint": [[0.03125]],
                                      "fall_constraint": [[0.0]]},
                           "probes": {"rise_constraint": [[history]],
                                      "fall_constraint": [[[]]]}}}
    committed = latch.brackets(found, "abc")
    assert committed["key"] == "abc"
    assert committed["setup_rise_0_0"] == [0.25, 0.5]
    assert committed["setup_fall_0_0"] == [0.7, 0.7]
    with pytest.raises(KeyError):
        latch.brackets({latch.SETUP: {"timing_type": latch.SETUP,
                                      "tables": {"rise_constraint": [[0.5]]}}}, "abc")


def test_stale_constraint_key_names_the_command(load, tmp_path):
    config = load("signoff-typical")
    with pytest.raises(latch.LatchError, match="other decks.*make refine"):
        latch.constraints(config, config.cells[CELL], tmp_path, committed={"key": "0" * 64})

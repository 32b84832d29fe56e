# Latch enable arc and constraint searches

import copy
import dataclasses
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import (arcs, bisection, cache, config as config_module, constraints, kit,
                        liberty, records, session, waveform)

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SWING = 1.6
BOUND = constraints.BOUND_NS / constraints.BOUND_SHARE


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
    count = constraints.halvings(bracket)
    print(f"bracket {bracket:g} ns: {count} halvings, final interval"
          f" {bracket / 2 ** count * 1000:.4f} ps against {BOUND * 1000:.4f} ps")
    assert bracket / 2 ** count < BOUND
    assert count == 0 or bracket / 2 ** (count - 1) >= BOUND


def test_slow_hot_bracket_needs_at_least_13_halvings():
    ramp = 5.0 / 0.6
    count = constraints.halvings(2 * ramp)
    print(f"bracket {2 * ramp:.4f} ns: {count} halvings")
    assert count >= 13
    assert count == math.ceil(math.log2(2 * ramp / BOUND))


def test_bracket_that_is_a_power_of_two_of_the_interval():
    count = constraints.halvings(BOUND * 2 ** 10)
    print(f"exactly 1024 intervals: {count} halvings")
    assert count == 11


@pytest.mark.parametrize("low, high", [(-8.0, 8.0), (0.0, 16.0)])
def test_pass_exactly_at_a_probe(low, high):
    edge = (low + high) / 2
    count = constraints.halvings(high - low)
    value, width = bisection.bisect(lambda margin: margin >= edge, low, high, count)
    print(f"edge {edge:g} ns on the first probe: found {value:g} ns, width {width * 1000:.4f} ps")
    assert value == edge
    assert width < BOUND


@pytest.mark.parametrize("nudge", [1e-9, -1e-9, 3e-4, -3e-4])
def test_pass_just_past_a_probe(nudge):
    low, high = -8.0, 8.0
    edge = nudge
    count = constraints.halvings(high - low)
    value, width = bisection.bisect(lambda margin: margin >= edge, low, high, count)
    print(f"edge {edge:g} ns: found {value:.7f} ns, width {width * 1000:.4f} ps")
    assert edge <= value <= edge + width
    assert width < BOUND


def test_every_probe_failing_leaves_the_high_end():
    value, width = bisection.bisect(lambda margin: False, -1.0, 1.0, 12)
    print(f"no probe passes: {value:g} ns, width {width:g} ns")
    assert value == 1.0


def test_bisection_stops_at_its_count():
    search = bisection.Bisection(-1.0, 1.0, 2)
    search.record(True)
    search.record(False)
    with pytest.raises(bisection.BisectionError):
        search.record(True)


@pytest.mark.parametrize("low, high, count", [(1.0, 1.0, 4), (1.0, -1.0, 4), (-1.0, 1.0, 0)])
def test_bisection_refuses_an_empty_bracket(low, high, count):
    with pytest.raises(bisection.BisectionError):
        bisection.Bisection(low, high, count)


# Judging a probe

REFERENCE = 0.34e-9
START = 1e-9


def setup_values(level, delay):
    return {"level": level, "far": START + delay}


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
    found = constraints.delay_passes(setup_values(level, delay), START, SWING, REFERENCE, SWING)
    print(f"Q {level:.6g} V, delay {delay / REFERENCE:.7f} of the reference: {found}")
    assert found is passed


@pytest.mark.parametrize("share, passed", [(1 - 1e-6, True), (1 + 1e-6, False)])
@pytest.mark.parametrize("cross", [0.5 * REFERENCE, 2 * REFERENCE])
def test_only_the_far_threshold_time_decides(share, passed, cross):
    # A 50% crossing in the values, passing or failing on its own, must not count
    far = constraints.DEGRADATION * REFERENCE * share
    values = {"level": SWING, "cross": START + cross, "far": START + far}
    found = constraints.delay_passes(values, START, SWING, REFERENCE, SWING)
    print(f"50% at {cross / REFERENCE:.2f}, far threshold at {far / REFERENCE:.7f} of the"
          f" reference: {found}")
    assert found is passed


@pytest.mark.parametrize("high, low, passed", [
    (0.2 * SWING - 1e-6, -0.01, True),
    (0.2 * SWING + 1e-6, -0.01, False),
    (0.01, -0.2 * SWING + 1e-6, True),
    (0.01, -0.2 * SWING - 1e-6, False),
])
def test_hold_glitch_judging(high, low, passed):
    found = constraints.hold_passes({"level": 0.0, "high": high, "low": low}, 0.0, SWING)
    print(f"Q between {low:.6g} V and {high:.6g} V around 0 V: {found}")
    assert found is passed


def test_hold_level_at_the_sample():
    kept = {"level": SWING - 0.01, "high": SWING, "low": SWING - 0.05}
    lost = {"level": SWING - 0.1, "high": SWING, "low": SWING - 0.1}
    print("Q 0.01 V and 0.1 V below its captured high level at the sample")
    assert constraints.hold_passes(kept, SWING, SWING)
    assert not constraints.hold_passes(lost, SWING, SWING)


@pytest.mark.parametrize("high, low", [(0.3, -0.1), (0.1, -0.3)])
def test_greatest_departure_in_either_direction(high, low):
    found = constraints.departure({"high": high, "low": low}, 0.0)
    print(f"Q between {low} V and {high} V: departure {found:g} V")
    assert found == pytest.approx(0.3)


@pytest.mark.parametrize("values", [
    {"level": SWING},
    {"level": SWING, "far": "1.2e-9x"},
    {"level": SWING, "far": float("nan")},
    {"level": None, "far": START + REFERENCE},
    {"far": START + REFERENCE},
    {"level": SWING, "cross": START + REFERENCE},
])
def test_garbled_or_missing_measure_stops_the_search(values):
    print(f"measures {values}")
    with pytest.raises(constraints.ConstraintError):
        constraints.delay_passes(values, START, SWING, REFERENCE, SWING)


@pytest.mark.parametrize("values", [
    {"level": 0.0, "high": 0.01},
    {"level": 0.0, "high": 0.01, "low": float("inf")},
])
def test_garbled_or_missing_hold_measure_stops_the_search(values):
    print(f"measures {values}")
    with pytest.raises(constraints.ConstraintError):
        constraints.hold_passes(values, 0.0, SWING)


# Plan and decks without ngspice

def test_slow_hot_plan(load):
    config = load("slow-hot")
    groups, searches, half, count = constraints.plan(config, config.cells[CELL])
    print(f"{len(searches)} searches, half bracket {half:.5f} ns, {count} halvings")
    assert len(searches) == 39
    assert half == pytest.approx(5.0 * config.header["ramp_per_slew"])
    assert count >= 13
    assert len({search.key for search in searches}) == len(searches)


@pytest.mark.parametrize("first, second", [([0.01, 5.0], [0.01, 2.5]), ([0.01, 2.5], [5.0, 0.01])])
def test_bracket_from_the_slowest_edge_on_either_pin(load, first, second):
    config = load("slow-hot")
    groups = [("D", "SLEEP_B", constraints.SETUP, first, second, ["rise_constraint"])]
    half = constraints.half_bracket(config, groups)
    print(f"slews {first} and {second}: half bracket {half:.5f} ns")
    assert half == pytest.approx(5.0 * config.header["ramp_per_slew"])


def times(point, word):
    return [float(text.split(f"{word}=")[1].split()[0]) for _, text in point.measures
            if f"{word}=" in text]


@pytest.mark.parametrize("kind, margin", [(constraints.SETUP, 3.0), (constraints.SETUP, -3.0),
                                          (constraints.HOLD, 3.0), (constraints.HOLD, -3.0)])
def test_sample_follows_the_later_edge(load, kind, margin):
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    duration = 5e-9 * bench.edge.points[-1][0] / bench.edge.span
    capture = bench.closing("probe", kind, margin * 1e-9, 5e-9, 5e-9, "rise")
    sample = times(capture.point, "at")[0]
    enable = [float(word) for word in capture.point.alters[0][1].strip("[ ]").split()]
    data = [float(word) for word in capture.point.alters[1][1].strip("[ ]").split()]
    first = min(enable[2], data[2])
    later = max(enable[-2], data[-2])
    print(f"{kind} at {margin:g} ns: first edge at {first * 1e9:.4f} ns, later edge ends"
          f" {later * 1e9:.4f} ns, sample {sample * 1e9:.4f} ns")
    assert first == pytest.approx(arcs.FIRST)
    assert sample == pytest.approx(later + constraints.SETTLE)
    assert enable[-2] - enable[2] == pytest.approx(duration)
    assert len(enable) == len(data) == 2 + 2 * len(bench.edge.points)


def crossing(corners, level):
    """Times at which a PWL of (time, volts) corners crosses a level."""
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 - level) * (v1 - level) < 0 or v1 == level:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found


@pytest.mark.parametrize("kind, margin, edge", [
    (constraints.SETUP, 0.05, "rise"), (constraints.SETUP, -0.02, "fall"),
    (constraints.HOLD, 0.03, "rise"), (constraints.HOLD, -0.04, "fall")])
def test_closing_edges_cross_half_swing_at_the_margin(load, kind, margin, edge):
    # D and SLEEP_B each take the driver edge of their own slew
    config = load("signoff-typical")
    bench = constraints.Bench(config, config.cells[CELL])
    capture = bench.closing("probe", kind, margin * 1e-9, 0.2e-9, 0.9e-9, edge)
    enable = [float(word) for word in capture.point.alters[0][1].strip("[ ]").split()]
    data = [float(word) for word in capture.point.alters[1][1].strip("[ ]").split()]
    closes, = crossing(list(zip(enable[0::2], enable[1::2])), bench.swing_in / 2)
    moves, = crossing(list(zip(data[0::2], data[1::2])), bench.swing_data / 2)
    offset = moves - closes
    print(f"{kind} D {edge} at {margin:g} ns: SLEEP_B 50% at {closes * 1e9:.6f} ns,"
          f" D 50% at {moves * 1e9:.6f} ns")
    assert offset == pytest.approx(-margin * 1e-9 if kind == constraints.SETUP else margin * 1e-9,
                                   abs=1e-15)
    assert capture.start == pytest.approx(moves)

    # The 20% to 80% time of each edge is its slew
    for corners, swing, slew in ((enable, bench.swing_in, 0.2e-9),
                                 (data, bench.swing_data, 0.9e-9)):
        pairs = list(zip(corners[0::2], corners[1::2]))
        low, = crossing(pairs, 0.2 * swing)
        high, = crossing(pairs, 0.8 * swing)
        assert abs(high - low) == pytest.approx(slew, rel=1e-9)


@pytest.mark.parametrize("width", [None, 14.8, 20.0])
def test_pulse_width_at_half_swing(load, width):
    # None stands for the narrowest full-swing pulse, 2.945 slews behind the driver edge
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    width = bench.narrowest(5e-9) * 1e9 if width is None else width
    capture = bench.pulse("probe", width * 1e-9, 5e-9, "rise")
    corners = [float(word) for word in capture.point.alters[0][1].strip("[ ]").split()]
    shape = list(zip(corners[2 + 2 * len(bench.edge.points)::2],
                     corners[3 + 2 * len(bench.edge.points)::2]))
    moments = [time for time, _ in shape]
    crossings = crossing(shape, bench.swing_in / 2)
    print(f"pulse of {width:g} ns: crossings {[f'{time * 1e9:.6f}' for time in crossings]} ns,"
          f" top {max(level for _, level in shape):.4g} V")
    assert len(crossings) == 2
    assert crossings[1] - crossings[0] == pytest.approx(width * 1e-9, rel=1e-6)
    assert max(level for _, level in shape) == bench.swing_in
    assert capture.start == pytest.approx(crossings[0])
    assert moments == sorted(set(moments))


def test_runt_pulse_is_refused(load):
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    narrowest = bench.narrowest(5e-9)
    print(f"narrowest full-swing pulse at 5 ns slew: {narrowest * 1e9:.5f} ns")

    # Behind the driver edge the narrowest pulse lasts the whole edge at 50% thresholds
    assert narrowest == pytest.approx(5e-9 * bench.edge.points[-1][0] / bench.edge.span)
    bench.pulse("probe", narrowest, 5e-9, "rise")
    with pytest.raises(constraints.ConstraintError):
        bench.pulse("probe", 0.99 * narrowest, 5e-9, "rise")


@pytest.mark.parametrize("rise, fall, accepted", [(50.0, 50.0, True), (40.0, 60.0, True),
                                                  (50.0, 40.0, False), (40.0, 40.0, False)])
def test_narrowest_pulse_needs_thresholds_at_one_share(load, rise, fall, accepted):
    # A pulse is measured from the rising edge's threshold to the falling edge's, so both
    # must lie at the same share of the swing from their start
    config = load("signoff-typical")
    changed = dataclasses.replace(config, header=dict(config.header, input_threshold_pct_rise=rise,
                                                      input_threshold_pct_fall=fall))
    print(f"input thresholds {rise:g}% rising and {fall:g}% falling:"
          f" {'accepted' if accepted else 'refused'}")
    if not accepted:
        with pytest.raises(constraints.ConstraintError, match="equal rise and fall"):
            constraints.narrowest(changed, 1.0)
        return
    edge = waveform.Edge(config.waveform, config.header)
    assert constraints.narrowest(changed, 1.0) == pytest.approx(edge.duration(1.0), rel=1e-12)


def test_pulse_searches_start_at_the_narrowest_full_swing_pulse(load):
    config = load("slow-hot")
    _, searches, half, _ = constraints.plan(config, config.cells[CELL])
    pulses = [search for search in searches if search.kind == constraints.PULSE]
    for search in pulses:
        floor = constraints.narrowest(config, search.related)
        print(f"{search.key}: {search.bisection.low:.5f} to {search.bisection.high:.5f} ns")
        assert search.bisection.low == pytest.approx(floor)
        assert floor > search.related * config.header["ramp_per_slew"]
        assert search.bisection.width == pytest.approx(2 * half)
    assert len(pulses) == 3


def test_enable_deck_keeps_data_clear_of_the_enable(load):
    config = load("signoff-typical")
    cell = config.cells[CELL]
    arc = arcs.EnableArc(config, cell, "Q", "SLEEP_B", "rising_edge")
    ramp, settle = arc.ramp(1.5e-9), 0.8e-9
    corners = len(arc.edge.points)
    points = arc.points("probe", 1.5e-9, 1e-14, settle, 1e-12)
    assert [point.id for point in points] == ["probe_first", "probe_second"]
    for point, levels in zip(points, ((0.0, arc.swing_data), (arc.swing_data, 0.0))):
        enable = [float(word) for word in point.alters[0][1].strip("[ ]").split()]
        data = [float(word) for word in point.alters[1][1].strip("[ ]").split()]

        # Split each wave after its starting pair into edges of the driver edge's corners
        def edges(wave):
            times = wave[2::2]
            return [(times[first], times[first + corners - 1])
                    for first in range(0, len(times), corners)]
        enable_edges, data_edges = edges(enable), edges(data)
        assert len(enable) == 2 + 4 * corners and len(data) == 2 + 2 * corners
        print(f"{point.id}: enable edges {enable_edges}, data edges {data_edges},"
              f" stop {point.stop}")

        # Each run starts transparent with D at its old level, then closes, moves D, opens
        assert enable[1] == arc.swing_in and (data[1], data[-1]) == levels
        assert len(enable_edges) == 2 and len(data_edges) == 1
        for start, end in data_edges:
            gaps = [min(abs(start - other_end), abs(other_start - end))
                    for other_start, other_end in enable_edges]
            assert end - start == pytest.approx(ramp)
            assert min(gaps) >= settle * (1 - 1e-9)
        assert float(point.stop) >= enable_edges[-1][1] + settle * (1 - 1e-9)


@pytest.mark.parametrize("name", ["level_first", "end_first", "level_second", "level_end"])
def test_enable_arc_checks_q_before_each_edge(load, name):
    config = load("signoff-typical")
    arc = arcs.EnableArc(config, config.cells[CELL], "Q", "SLEEP_B", "rising_edge")
    settled = {"level_first": 0.0, "end_first": arc.swing_out, "level_second": arc.swing_out,
               "level_end": 0.0}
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


@pytest.mark.parametrize("derate", [0.99, 1.01])
def test_every_latch_deck_refuses_a_slew_derate(load, derate):
    config = load("signoff-typical")
    derated = dataclasses.replace(config, header=dict(config.header,
                                                      slew_derate_from_library=derate))
    cell = derated.cells[CELL]
    arcs.EnableArc(config, config.cells[CELL], "Q", "SLEEP_B", "rising_edge")
    constraints.Bench(config, config.cells[CELL])
    for build in (lambda: arcs.EnableArc(derated, cell, "Q", "SLEEP_B", "rising_edge"),
                  lambda: arcs.Arc(derated, cell, "Q", "D"),
                  lambda: constraints.Bench(derated, cell)):
        with pytest.raises(arcs.ArcError, match="slew_derate_from_library"):
            build()


def test_enable_arc_refuses_a_falling_edge(load):
    config = load("signoff-typical")
    with pytest.raises(arcs.ArcError):
        arcs.EnableArc(config, config.cells[CELL], "Q", "SLEEP_B", "falling_edge")


def test_liberty_groups_parse():
    found = {
        constraints.SETUP: {"pin": "D", "related_pin": "SLEEP_B", "timing_type": constraints.SETUP,
                      "index_1": [0.01, 2.5, 5.0], "index_2": [0.01, 2.5, 5.0],
                      "tables": {"rise_constraint": [[0.1, 0.2, 0.3]] * 3,
                                 "fall_constraint": [[0.4, 0.5, 0.6]] * 3}},
        constraints.PULSE: {"pin": "SLEEP_B", "related_pin": "SLEEP_B", "timing_type": constraints.PULSE,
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
    found = {constraints.PULSE: {"pin": "SLEEP_B", "related_pin": "SLEEP_B",
                           "timing_type": constraints.PULSE, "index_1": [0.01, 2.5, 5.0],
                           "tables": {"rise_constraint": [[0.27, None, 8.3]]}}}
    with pytest.raises(constraints.ConstraintError):
        liberty.constraint_groups(found, "SLEEP_B", 3)


def test_liberty_refuses_a_constraint_that_missed():
    written = {"pin": "D", "related_pin": "SLEEP_B", "timing_type": constraints.SETUP,
               "index_1": [0.01, 0.5], "index_2": [0.01, 0.5],
               "tables": {"rise_constraint": [[0.01, 0.02], [0.03, 0.04]]}}
    missed = {"pin": "D", "related_pin": "SLEEP_B", "timing_type": constraints.HOLD,
              "left_out": [{"related": 0.2, "constrained": 0.3, "table": "rise_constraint",
                            "error": 1.4}]}
    assert liberty.constraint_groups({constraints.SETUP: written}, "D", 3)
    assert liberty.constraint_templates({constraints.SETUP: written})
    for first, second in ((constraints.SETUP, constraints.HOLD), (constraints.HOLD, constraints.SETUP)):
        given = {first: written if first == constraints.SETUP else missed,
                 second: written if second == constraints.SETUP else missed}
        with pytest.raises(constraints.ConstraintError, match="hold_falling missed"):
            liberty.constraint_groups(given, "D", 3)
        with pytest.raises(constraints.ConstraintError, match="hold_falling missed"):
            liberty.constraint_templates(given)


def test_liberty_names_every_missed_constraint_in_either_order():
    pins = {constraints.SETUP: "D", constraints.HOLD: "D", constraints.PULSE: "SLEEP_B"}
    missed = {kind: {"pin": pin, "related_pin": "SLEEP_B", "timing_type": kind,
                     "left_out": [{"related": 0.2, "table": "rise_constraint", "error": 1.4}]}
              for kind, pin in pins.items()}
    messages = []
    for order in ((constraints.SETUP, constraints.HOLD, constraints.PULSE),
                  (constraints.PULSE, constraints.HOLD, constraints.SETUP)):
        given = {kind: missed[kind] for kind in order}
        for write in (lambda: liberty.constraint_groups(given, "D", 3),
                      lambda: liberty.constraint_templates(given)):
            with pytest.raises(constraints.ConstraintError) as error:
                write()
            messages.append(str(error.value))
            print(f"{', '.join(order)}: {error.value}")
    assert len(messages) == 4 and len(set(messages)) == 1
    assert all(kind in messages[0] for kind in pins)
    assert "missed" in messages[0] and "left out" in messages[0]


# With ngspice

@pytest.mark.ngspice
def test_capture_failure_reads_as_a_failed_probe(load, tmp_path):
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    capture = bench.closing("setup_fall_late", constraints.SETUP, -0.1e-9, 0.01e-9, 0.01e-9, "fall")
    values = session.run(constraints.TEMPLATE, bench.frame, [capture.point], tmp_path / "run",
                         store=cache.Cache(tmp_path / "cache"))[capture.point.id]
    log = (tmp_path / "run" / "worker0" / "ngspice.log").read_text()
    print(f"D falls 0.1 ns after the closing edge: Q {values['level']:.4g} V at the sample,"
          f" mark crossed at {values['far'] * 1e9:.4f} ns")
    assert "failed" not in log.lower()
    assert not constraints.captured(values["level"], capture.rail, bench.swing_out)
    assert not constraints.delay_passes(values, capture.start, capture.rail, 1e-9, bench.swing_out)


# Slow-hot setup with D falling at 0.0793701 ns related and 0.01 ns constrained slew,
# behind the driver edge. On a 0.25 ps grid, 241.50 ps is the first probe where Q takes
# D's level and crosses 50% in time, so a judge of the 50% crossing would pass it; at
# 241.25 ps Q crosses 50% before it turns back.
HANG_SLEWS = (0.0793701, 0.01)
HANG_MARGINS = {"fallback": 0.24125, "written": 0.2415}


@pytest.fixture(scope="module")
def hanging_setup(load, tmp_path_factory):
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    related, constrained = HANG_SLEWS
    search = constraints.Search(constraints.SETUP, "fall_constraint", 2, 0, related, constrained,
                                "fall", None)
    half = bench.swing_out * bench.header["output_threshold_pct_fall"] / 100

    # Add Q's first 50% crossing and its lowest level after it to each probe
    probes = {}
    for label, margin in HANG_MARGINS.items():
        capture = bench.closing(f"hang_{label}", constraints.SETUP, margin * 1e-9,
                                related * 1e-9, constrained * 1e-9, "fall")
        sample = times(capture.point, "at")[0]
        window = f"from=$&half to={sample:.9g}"
        capture.point.measures += [
            ("half", f"when v(out)={half:.6g} fall=1 td={capture.waves['data'][2]:.9g}"),
            ("extreme", f"min v(out) {window}"), ("extreme_at", f"min_at v(out) {window}")]
        probes[label] = (capture, sample)

    # Judge them against the reference that the search takes, SETTLE past the bracket
    reference, = constraints.captures(bench, search,
                                      HANG_MARGINS["written"] + constraints.SETTLE * 1e9,
                                      "reference")
    folder = tmp_path_factory.mktemp("hang")
    print(f"slow-hot setup, D falling, at {related:g} ns and {constrained:g} ns:"
          f" {', '.join(f'{margin * 1e3:.2f} ps' for margin in HANG_MARGINS.values())}")
    values = session.run(constraints.TEMPLATE, bench.frame,
                         [reference.point] + [capture.point for capture, _ in probes.values()],
                         folder / "run", store=cache.Cache(folder / "cache"))
    search.references = [constraints.reference_of(bench, search, reference,
                                                  values[reference.point.id])]
    print(f"reference: Q at its far threshold {search.references[0] * 1e12:.2f} ps after D")
    return {"bench": bench, "search": search, "half": half, "probes": probes,
            "values": values}


def hang_figures(case, label):
    capture, sample = case["probes"][label]
    found = case["values"][capture.point.id]
    reference = case["search"].references[0]
    print(f"{label} at {HANG_MARGINS[label] * 1e3:.2f} ps: Q crosses 50% at"
          f" {found['half'] * 1e9:.6f} ns ({(found['half'] - capture.start) * 1e12:.2f} ps after"
          f" D), lowest after it {found['extreme']:.4f} V at {found['extreme_at'] * 1e9:.6f} ns,"
          f" {found['level']:.4g} V at the sample, far threshold"
          f" {(found['far'] - capture.start) * 1e12:.2f} ps after D against"
          f" {constraints.DEGRADATION * reference * 1e12:.2f} ps")
    return capture, sample, found, reference


@pytest.mark.ngspice
def test_slow_hot_probe_that_crosses_half_and_falls_back_fails(hanging_setup):
    case = hanging_setup
    bench, search = case["bench"], case["search"]
    capture, sample, found, reference = hang_figures(case, "fallback")

    # Q crossed 50% in time, turned back short of its far threshold, then left that level
    assert 0 < found["half"] - capture.start <= constraints.DEGRADATION * reference
    assert bench.far("fall") < found["extreme"] < case["half"]
    assert found["half"] < found["extreme_at"] < sample
    assert found["level"] - found["extreme"] > arcs.SETTLE_FRACTION * bench.swing_out

    # The bench's judge fails it
    assert found["far"] - capture.start > constraints.DEGRADATION * reference
    assert not constraints.delay_passes(found, capture.start, capture.rail, reference,
                                        bench.swing_out)
    assert not constraints.passes(bench, search, [capture], case["values"])


@pytest.mark.ngspice
def test_slow_hot_late_far_threshold_fails_where_the_half_crossing_passed(hanging_setup):
    case = hanging_setup
    bench, search = case["bench"], case["search"]
    capture, _, found, reference = hang_figures(case, "written")

    # Q took D's level and crossed 50% in time, which the 50% judge passed
    assert constraints.captured(found["level"], capture.rail, bench.swing_out)
    assert 0 < found["half"] - capture.start <= constraints.DEGRADATION * reference

    # It reached its far threshold late, so the bench's judge fails it
    assert found["far"] - capture.start > constraints.DEGRADATION * reference
    assert not constraints.delay_passes(found, capture.start, capture.rail, reference,
                                        bench.swing_out)
    assert not constraints.passes(bench, search, [capture], case["values"])


@pytest.mark.ngspice
def test_slow_hot_setup_search_crosses_failing_probes(load, tmp_path, own_store):
    config = load("slow-hot")
    cell = config.cells[CELL]
    only = {"setup_rise_0_0", "setup_fall_0_0"}
    found = constraints.constraints(config, cell, tmp_path / "run", store=own_store,
                                    progress=print, only=only)[constraints.SETUP]
    kit_tables = {arc["timing_type"]: arc["tables"] for arc in cell["pins"]["D"]["timing"]}
    for table in constraints.CONSTRAINT_TABLES:
        value = found["tables"][table][0][0]
        width = found["widths"][table][0][0]
        history = found["probes"][table][0][0]
        failed = [margin for margin, passed in history if not passed]
        print(f"{table} at 0.01 ns, 0.01 ns: found {value:.5f} ns, kit"
              f" {kit_tables[constraints.SETUP][table]['values'][0][0]:.5f} ns, final width"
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
             if isinstance(arc, arcs.EnableArc)]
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
          + f"; Q {values['level_first']:.3g} and {values['level_second']:.3g} V before"
          f" each opening edge, {values['end_first']:.3g} and {values['level_end']:.3g} V"
          " at the end of its run")
    assert tables["cell_rise"] > 0 and tables["cell_fall"] > 0
    assert tables["rise_transition"] > 0 and tables["fall_transition"] > 0
    arc.check_settled(ident, values)


# Committed brackets for the narrow searches of CI

def searches_of(load, name="slow-hot"):
    config = load(name)
    _, searches, half, count = constraints.plan(config, config.cells[CELL])
    return config, searches, half


def test_narrow_search_starts_from_the_committed_bracket(load):
    _, searches, _ = searches_of(load)
    committed = {"key": "k"}
    for number, search in enumerate(searches):
        low = search.bisection.low + 0.01 * (1 + number)
        committed[search.key] = [low, low + 0.0032]
    pulse = next(search for search in searches if search.kind == constraints.PULSE)
    plan = (pulse.bisection.low, pulse.bisection.high)
    committed[pulse.key] = [plan[0], plan[0]]
    constraints.narrow(searches, committed, "nokit")
    for search in searches:
        assert search.bisection.left == constraints.NARROW_HALVINGS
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
    committed = constraints.rewound(value, width, history)
    print(f"final [{low}, {high}], rewound {committed}")

    # The bracket after the halvings before the last NARROW_HALVINGS: four in with one
    # left, [0.25, 0.375], and the rest end where the full search did
    states, state_low, state_high = [], -1.0, 1.0
    for margin, passed in history:
        state_low, state_high = (state_low, margin) if passed else (margin, state_high)
        states.append([state_low, state_high])
    assert committed == states[len(history) - constraints.NARROW_HALVINGS - 1]
    search = bisection.Bisection(*committed, constraints.NARROW_HALVINGS)
    for _, passed in history[-constraints.NARROW_HALVINGS:]:
        search.record(passed)
    assert (search.low, search.high) == (low, high)


def test_rewound_bracket_takes_plan_ends_where_no_probe_failed_or_passed():
    # Every probe passes: the bracket's low end is the plan's, below the first probe
    history = [[0.5 / 2 ** number, True] for number in range(5)]
    committed = constraints.rewound(0.5 / 16, 0.5 / 16, history)
    assert committed == pytest.approx([0.0, 0.5 / 2 ** (4 - constraints.NARROW_HALVINGS)])
    assert constraints.rewound(4.2, 0.0, []) == [4.2, 4.2]
    with pytest.raises(constraints.ConstraintError):
        constraints.rewound(0.5, 0.25, [[0.5, True]][:constraints.NARROW_HALVINGS - 1])
    with pytest.raises(constraints.ConstraintError, match="rewind"):
        constraints.rewound(0.5, 0.25, [[0.9, False], [0.1, True], [0.3, True], [0.2, False]])


def test_narrow_search_without_a_committed_bracket_fails(load):
    _, searches, _ = searches_of(load)
    with pytest.raises(constraints.ConstraintError, match="make refine"):
        constraints.narrow(searches, {"key": "k"}, "nokit")


def test_brackets_from_found_tables():
    history = [[0.5, True], [0.25, False], [0.375, True], [0.3125, True], [0.28125, False]]
    found = {constraints.SETUP: {"timing_type": constraints.SETUP,
                           "tables": {"rise_constraint": [[0.3125]],
                                      "fall_constraint": [[0.7]]},
                           "widths": {"rise_constraint": [[0.03125]],
                                      "fall_constraint": [[0.0]]},
                           "probes": {"rise_constraint": [[history]],
                                      "fall_constraint": [[[]]]}}}
    committed = constraints.brackets(found, "abc")
    assert committed["key"] == "abc"

    # The last halvings from the committed bracket end on the found value and width
    low, high = committed["setup_rise_0_0"]
    assert high - low == pytest.approx(0.03125 * 2 ** constraints.NARROW_HALVINGS)
    search = bisection.Bisection(low, high, constraints.NARROW_HALVINGS)
    for _, passed in history[-constraints.NARROW_HALVINGS:]:
        search.record(passed)
    assert (search.low, search.high) == (0.28125, 0.3125)
    assert committed["setup_fall_0_0"] == [0.7, 0.7]
    with pytest.raises(KeyError):
        constraints.brackets({constraints.SETUP: {"timing_type": constraints.SETUP,
                                      "tables": {"rise_constraint": [[0.5]]}}}, "abc")


def test_stale_constraint_key_names_the_command(load, tmp_path):
    config = load("signoff-typical")
    with pytest.raises(constraints.ConstraintError, match="other decks.*make refine"):
        constraints.constraints(config, config.cells[CELL], tmp_path, committed={"key": "0" * 64})


def current_brackets(load, name):
    """A copy of the committed brackets of a configuration under the current deck key."""
    from egcapwatch import grids
    config = load(name)
    committed = copy.deepcopy(grids.read_brackets(ROOT / constraints.BRACKETS)[name][CELL])
    committed["key"] = constraints.deck_key(constraints.Bench(config, config.cells[CELL]))
    return config, committed


def run_committed(config, folder, committed, key):
    """One entry's narrow search from the given brackets, in a folder and cache of its own."""
    return constraints.constraints(config, config.cells[CELL], folder / "run",
                                   store=cache.Cache(folder / "cache"), progress=print,
                                   committed=committed, only={key})


@pytest.mark.ngspice
@pytest.mark.parametrize("place, fails", [(0, True), (-1, False)],
                         ids=["first slew", "last slew"])
def test_committed_floor_is_checked_at_its_floor(load, tmp_path, place, fails):
    config, committed = current_brackets(load, "signoff-typical")
    cell = config.cells[CELL]
    index = committed["grids"][constraints.PULSE]["index_1"]
    key = f"pulse_rise_0_{index.index(index[place])}"
    _, searches, _, _ = constraints.plan(config, cell, committed["grids"])
    floor = next(search for search in searches if search.key == key).bisection.low
    committed[key] = [floor, floor]
    print(f"{key} at {index[place]:g} ns committed at its floor {floor * 1e3:.3f} ps")
    if fails:
        with pytest.raises(constraints.ConstraintError,
                           match=rf"{key} at signoff-typical: committed at its floor.*make refine"):
            run_committed(config, tmp_path, committed, key)
        return
    found = run_committed(config, tmp_path, committed, key)[constraints.PULSE]
    column = index.index(index[place])
    print(f"{key}: {found['tables']['rise_constraint'][0][column]} ns, width"
          f" {found['widths']['rise_constraint'][0][column]}")
    assert found["tables"]["rise_constraint"][0][column] == floor
    assert found["widths"]["rise_constraint"][0][column] == 0.0


@pytest.mark.ngspice
@pytest.mark.parametrize("factor, fails", [(4.0, True), (1 + 1e-6, True), (1.0, False)])
def test_narrow_search_refuses_a_final_interval_wider_than_a_full_search(load, tmp_path,
                                                                         factor, fails):
    config, committed = current_brackets(load, "signoff-typical")
    cell = config.cells[CELL]
    key = "setup_fall_0_0"
    low, high = committed[key]
    middle, width = (low + high) / 2, high - low
    if factor != 1.0:
        committed[key] = [middle - factor * width / 2, middle + factor * width / 2]
    _, _, half, count = constraints.plan(config, cell, committed["grids"])
    full = 2 * half / 2 ** count
    print(f"{key}: committed [{low:.6f}, {high:.6f}] ns, run from {committed[key]} ns; a full"
          f" search ends {full * 1e3:.4f} ps wide")
    if fails:
        with pytest.raises(constraints.ConstraintError,
                           match=rf"{key} at signoff-typical: final interval.*wider"):
            run_committed(config, tmp_path, committed, key)
        return
    found = run_committed(config, tmp_path, committed, key)[constraints.SETUP]
    value = found["tables"]["fall_constraint"][0][0]
    ended = found["widths"]["fall_constraint"][0][0]
    print(f"{key}: {value:.6f} ns, final interval {ended * 1e3:.4f} ps")
    assert ended == pytest.approx(full, rel=1e-9)
    assert low < value <= high


# The step set by the ramp

@pytest.mark.parametrize("ramp, step", [(0.0, 1e-12), (500e-12, 1e-12), (499e-12, 1e-12),
                                        (501e-12, 1.002e-12), (2e-9, 4e-12),
                                        (5e-9, 10e-12), (5.01e-9, 10e-12), (8.3e-9, 10e-12)])
def test_constraint_step_follows_the_ramp_between_its_limits(ramp, step):
    assert constraints.step_for(ramp) == pytest.approx(step, rel=1e-12)


def test_constraint_step_takes_the_faster_ramp_of_either_pin(load):
    config = load("slow-hot")
    bench = constraints.Bench(config, config.cells[CELL])
    ramp = config.header["ramp_per_slew"]
    for related, constrained in ((0.5e-9, 2e-9), (2e-9, 0.5e-9)):
        capture = bench.closing("step", constraints.SETUP, 0.1e-9, related, constrained, "rise")
        assert float(capture.point.step) == pytest.approx(constraints.step_for(0.5e-9 * ramp),
                                                          rel=1e-3)
        assert float(capture.point.step) < constraints.step_for(2e-9 * ramp)
    capture = bench.pulse("step", 6e-9, 2e-9, "rise")
    assert float(capture.point.step) == pytest.approx(constraints.step_for(2e-9 * ramp), rel=1e-3)


def halved_step(monkeypatch):
    low, high = constraints.STEP_LIMITS
    monkeypatch.setattr(constraints, "STEP_LIMITS", (low / 2, high / 2))
    monkeypatch.setattr(constraints, "STEP_PER_RAMP", constraints.STEP_PER_RAMP * 2)


@pytest.mark.ngspice
def test_halving_the_step_moves_no_constraint_at_the_largest_slews(load, tmp_path, monkeypatch):
    # The search at slow-hot's largest related and constrained slews ended on an
    # interval [value - width, value]; at half the step, a tenth of the tolerance below
    # that interval must still fail and a tenth above it must still pass
    config = load("slow-hot")
    record = records.load("slow-hot", CELL, ROOT)["constraints"]
    kit_slews = {kind: (index_1[-1], index_2[-1])
                 for _, _, kind, index_1, index_2, _ in constraints.kit_constraints(config.cells[CELL])
                 if kind != constraints.PULSE}
    # Also hold with D rising at the fastest closing edge and the slowest D, where a
    # step set by D's ramp would have moved it
    entries = [(kind, table, -1, -1) for kind in (constraints.SETUP, constraints.HOLD)
               for table in constraints.CONSTRAINT_TABLES] + [(constraints.HOLD, "rise_constraint", 0, -1)]
    checks = {}
    for kind, table, row, column in entries:
        constraint = record[kind]
        assert "tables" in constraint, f"{kind} is left out at slow-hot"
        related, constrained = constraint["index_1"][row], constraint["index_2"][column]
        assert constrained == kit_slews[kind][1] and related in (constraint["index_1"][0],
                                                                 kit_slews[kind][0])
        value = constraint["tables"][table][row][column]
        width = constraint["widths"][table][row][column]
        low, high = arcs.tolerance_ends(value, arcs.TOLERANCE_PCT / 10, arcs.TOLERANCE_PS / 10)
        checks[(kind, table, related, constrained)] = [low - width, high]
    for label in ("step set by the ramp", "half that step"):
        if label == "half that step":
            halved_step(monkeypatch)
        found = constraints.check_points(config, config.cells[CELL], tmp_path / label.replace(" ", "-"),
                                   checks, store=cache.Cache(tmp_path / "cache"))
        for point, margins in checks.items():
            print(f"{label}: {point[0]} {point[1]} at {point[2]:g} ns, {point[3]:g} ns:"
                  f" {margins[0]:.6f} ns {'passes' if found[point][0] else 'fails'},"
                  f" {margins[1]:.6f} ns {'passes' if found[point][1] else 'fails'}")
        assert all(found[point] == [False, True] for point in checks), found


# What the constraint deck key holds

KEY_CONSTANTS = [
    (constraints, "DEGRADATION", 1.2), (constraints, "GLITCH_SHARE", 0.3), (constraints, "BOUND_NS", 0.003),
    (constraints, "BOUND_SHARE", 4), (constraints, "SETTLE", 3e-9), (constraints, "STEP_PER_RAMP", 50),
    (constraints, "STEP_LIMITS", (0.5e-12, 10e-12)), (constraints, "STEP_LIMITS", (1e-12, 20e-12)),
    (constraints, "MARK_RAMP", 20e-12), (constraints, "NARROW_HALVINGS", 2),
    (constraints, "PROBE_SHARES", (0.7, 1.0)), (arcs, "REFINE_ROUNDS", 4),
    (arcs, "SETTLE_FRACTION", 0.03), (arcs, "TOLERANCE_PCT", 4.0), (arcs, "TOLERANCE_PS", 1.0),
    (arcs, "FIRST", 0.2e-9), (arcs, "WRITTEN_DIGITS", 5)]


@pytest.fixture(scope="module")
def committed_key(load):
    config = load("signoff-typical")
    return constraints.deck_key(constraints.Bench(config, config.cells[CELL]))


@pytest.mark.parametrize("module, name, value", KEY_CONSTANTS,
                         ids=[f"{name}={value}" for _, name, value in KEY_CONSTANTS])
def test_constraint_key_changes_with_each_constant(load, committed_key, monkeypatch, module,
                                                   name, value):
    config = load("signoff-typical")
    monkeypatch.setattr(module, name, value)
    assert constraints.deck_key(constraints.Bench(config, config.cells[CELL])) != committed_key


CAPTURES = [(constraints.SETUP, "rise"), (constraints.SETUP, "fall"), (constraints.HOLD, "rise"),
            (constraints.HOLD, "fall"), (constraints.PULSE, "rise"), (constraints.PULSE, "fall")]


@pytest.mark.parametrize("kind, edge", CAPTURES)
def test_constraint_key_changes_with_each_capture_waveform(load, committed_key, monkeypatch,
                                                          kind, edge):
    # Move the data edge of one kind and edge of capture by 1 ps, and no other
    config = load("signoff-typical")
    closing, pulse = constraints.Bench.closing, constraints.Bench.pulse

    def moved(capture, wanted):
        if not wanted:
            return capture
        data = list(capture.waves["data"])
        data[2:] = [value + 1e-12 if number % 2 == 0 else value
                    for number, value in enumerate(data[2:])]
        capture.point.alters = [(name, arcs.pwl(data) if name == "@vdata[pwl]" else text)
                                for name, text in capture.point.alters]
        return capture

    monkeypatch.setattr(constraints.Bench, "closing", lambda self, ident, which, margin, related,
                        constrained, side: moved(closing(self, ident, which, margin, related,
                                                         constrained, side),
                                                 (which, side) == (kind, edge)))
    monkeypatch.setattr(constraints.Bench, "pulse", lambda self, ident, width, related, side: moved(
        pulse(self, ident, width, related, side), (constraints.PULSE, side) == (kind, edge)))
    assert constraints.deck_key(constraints.Bench(config, config.cells[CELL])) != committed_key


def test_constraint_key_follows_the_configuration_rounds(load, committed_key):
    config = load("signoff-typical")
    capped = dataclasses.replace(config, constraint_rounds=1)
    assert constraints.deck_key(constraints.Bench(capped, capped.cells[CELL])) != committed_key


def test_constraint_key_is_the_committed_one(load, committed_key):
    from egcapwatch import grids
    committed = grids.read_brackets(ROOT / constraints.BRACKETS)["signoff-typical"][CELL]
    assert committed["key"] == committed_key


KEY_SCRIPT = """
import json
import sys
from pathlib import Path

from egcapwatch import config, constraints

cell, key = sys.argv[1:]
loaded = config.load("signoff-typical", cells=[cell], directory=Path("configs"),
                     kit_cache=Path("build") / "kit")
bench = constraints.Bench(loaded, loaded.cells[cell])
try:
    constraints.checked_grids(bench, {"key": key, "grids": {}})
    error = None
except constraints.ConstraintError as stop:
    error = str(stop)
print(json.dumps({"module": constraints.__file__, "key": constraints.deck_key(bench),
                  "error": error}))
"""


def copy_package(target):
    """A copy of the package and configurations, with the parsed kit facts where there are some."""
    print(f"copying the package to {target}")
    shutil.copytree(ROOT / "egcapwatch", target / "egcapwatch",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "configs", target / "configs")
    if (ROOT / "build" / "kit").is_dir():
        shutil.copytree(ROOT / "build" / "kit", target / "build" / "kit")
    return target


def key_of_copy(project, key):
    """The copy's signoff-typical deck key, and the error of its check against key."""
    done = subprocess.run([sys.executable, "-c", KEY_SCRIPT, CELL, key], cwd=project,
                          env=dict(os.environ, PYTHONPATH=str(project)), text=True,
                          capture_output=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    found = json.loads(done.stdout.splitlines()[-1])
    assert Path(found["module"]).resolve().is_relative_to(project.resolve()), found["module"]
    print(f"key of {project}: {found['key']}, check: {found['error']}")
    return found


def test_constraint_key_follows_the_judge_code(committed_key, tmp_path):
    project = copy_package(tmp_path / "egcapwatch")
    same = key_of_copy(project, committed_key)
    assert same["key"] == committed_key and same["error"] is None

    # Drop the degradation from the judge's comparison, and no constant
    path = project / "egcapwatch" / "constraints.py"
    text = path.read_text()
    old, new = "far - start <= DEGRADATION * reference", "far - start <= reference"
    assert text.count(old) == 1, f"{path} no longer holds {old!r} once"
    path.write_text(text.replace(old, new))
    print(f"edited the copy's delay_passes: {old!r} to {new!r}")
    changed = key_of_copy(project, committed_key)
    assert changed["key"] != committed_key
    assert changed["error"] is not None
    assert "other decks" in changed["error"] and "make refine" in changed["error"]


def test_constraint_key_holds_the_pulse_without_a_flat_top(load, committed_key, monkeypatch):
    # Move the trailing corner of every enable pulse without a flat top by 1 ps, and no other
    config = load("signoff-typical")
    pulse = constraints.Bench.pulse
    shapes = []
    edge = len(config.waveform)

    # The enable opens with one closing edge; a pulse without a top shares its top corner
    def moved(self, ident, width, related, edge_name):
        capture = pulse(self, ident, width, related, edge_name)
        enable = list(capture.waves["in"])
        corners = len(enable[2 + 2 * edge:]) // 2
        shapes.append(corners)
        if corners == 2 * edge - 1:
            enable[-2] += 1e-12
            capture.waves["in"] = tuple(enable)
            capture.point.alters = [(name, arcs.pwl(enable) if name == "@vin[pwl]" else text)
                                    for name, text in capture.point.alters]
        return capture

    monkeypatch.setattr(constraints.Bench, "pulse", moved)
    key = constraints.deck_key(constraints.Bench(config, config.cells[CELL]))
    print(f"pulses of the key by corner count: {sorted(shapes)}")
    assert set(shapes) == {2 * edge - 1, 2 * edge}
    assert shapes.count(2 * edge - 1) == shapes.count(2 * edge)
    assert key != committed_key


# Refined constraint breakpoints

def test_one_axis_probes_sit_at_each_interval_midpoint():
    found = constraints.constraint_probes([0.01, 0.5, 1.5], [])
    assert found == [((0.255, None), "slew"), ((1.0, None), "slew")]
    two = constraints.constraint_probes([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])
    assert two == arcs.probes([0.01, 0.5, 1.5], [0.01, 0.5, 1.5])


def test_table_value_reads_both_shapes():
    # Corners all differ; a third into the first interval of both axes
    grid = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    values = [[0.1, 0.2, 0.4], [0.3, 0.5, 0.8], [0.7, 1.0, 1.6]]
    related, constrained = 0.01 + 0.49 / 3, 0.01 + 0.49 * 2 / 3
    expected = (2 / 3 * 1 / 3 * 0.1 + 1 / 3 * 1 / 3 * 0.3 + 2 / 3 * 2 / 3 * 0.2
                + 1 / 3 * 2 / 3 * 0.5)
    assert constraints.table_value(grid, values, related, constrained) == pytest.approx(expected)
    line = {"index_1": [0.01, 0.5, 1.5], "index_2": []}
    assert constraints.table_value(line, [[0.17, 0.83, 2.6]], 1.25, None) == pytest.approx(2.1575)


@pytest.mark.parametrize("grids, match", [
    ({constraints.SETUP: {"index_1": [0.01, 0.5], "index_2": []}}, "do not fit"),
    ({constraints.SETUP: {"index_1": [0.5, 0.01], "index_2": [0.01, 0.5]}}, "strictly rising"),
    ({constraints.SETUP: {"index_1": [0.01], "index_2": [0.01, 0.5]}}, "do not fit"),
    ({}, "no breakpoints"),
])
def test_regridded_refuses_a_grid_that_does_not_fit(grids, match):
    groups = [("D", "SLEEP_B", constraints.SETUP, [0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
               ["rise_constraint"])]
    with pytest.raises(constraints.ConstraintError, match=match):
        constraints.regridded({"name": "nokit_latch"}, groups, grids)


def fake_searches(function, calls):
    """A stand-in for search_points that returns a function's value at every point."""
    def search(config, cell, run_dir, wanted, groups, store=None, netlist=None,
               progress=None):
        calls.append(sorted(wanted, key=str))
        return {point: (function(*point), 0.0003, []) for point in wanted}
    return search


def fake_checks(function, calls):
    """A stand-in for check_points: a margin passes at or above the function's value."""
    def check(config, cell, run_dir, checks, store=None, netlist=None):
        calls.append(sorted(((point, tuple(margins)) for point, margins in checks.items()),
                            key=str))
        return {point: [margin >= function(*point) for margin in margins]
                for point, margins in checks.items()}
    return check


def kit_start(cell, groups):
    """The kit's own constraint breakpoints as the starting grids."""
    return {kind: {"index_1": list(index_1), "index_2": list(index_2)}
            for _, _, kind, index_1, index_2, _ in groups}


def kinked(kind, table, related, constrained):
    # Flat beyond 0.255 ns of related slew, steep below it, plane in the constrained slew
    base = 0.4 * max(0.255 - related, 0.0) + (0.05 if table == "fall_constraint" else 0.0)
    return base + (0.02 * constrained if constrained is not None else 0.0)


def test_constraint_refine_splits_where_a_probe_misses(load, monkeypatch):
    config = load("signoff-typical")
    calls, checked = [], []
    monkeypatch.setattr(constraints, "search_points", fake_searches(kinked, calls))
    monkeypatch.setattr(constraints, "check_points", fake_checks(kinked, checked))
    monkeypatch.setattr(constraints, "start_grids", kit_start)
    found, refined = constraints.refine(config, config.cells[CELL], "unused")
    for kind, grid in refined.items():
        print(f"{kind}: {grid['index_1']} by {grid['index_2']}, {grid['rounds']} rounds,"
              f" worst {grid['worst_probe']:.3f}")

    # The kink at 0.255 ns splits the related axis there, and the plane needs nothing more
    for kind in (constraints.SETUP, constraints.HOLD):
        assert refined[kind]["index_1"] == [0.01, 0.255, 0.5, 1.5]
        assert refined[kind]["worst_probe"] == constraints.PROBE_SHARES[0]
        assert refined[kind]["misses"] == [] and refined[kind]["rounds"] == 1
        assert found[kind]["index_1"] == refined[kind]["index_1"]
        table = found[kind]["tables"]["fall_constraint"]
        assert table[1][0] == pytest.approx(kinked(kind, "fall_constraint", 0.255, 0.01))
    assert refined[constraints.PULSE]["index_2"] == [] and "index_2" not in found[constraints.PULSE]
    assert refined[constraints.PULSE]["index_1"] == [0.01, 0.255, 0.5, 1.5]

    # No point is searched twice, and no probe is searched in full
    searched = [point for call in calls for point in call]
    assert len(searched) == len(set(searched))

    # The count that make refine commits is each timing type's own searches
    counts = {kind: sum(1 for point in searched if point[0] == kind) for kind in refined}
    print(f"searches by timing type: {counts}")
    assert {kind: grid["searches"] for kind, grid in refined.items()} == counts
    assert counts[constraints.PULSE] < counts[constraints.SETUP]
    probed = [point for call in checked for point, _ in call]
    assert not any(point[2] == 1.0 for point in searched)
    assert any(point[2] == 1.0 for point in probed)

    # A probe is checked again only where a split moved its table value: the centre
    # (0.255, 0.255) of the first grid is a load probe of the second
    again = {point for point in probed if probed.count(point) > 1}
    assert (constraints.SETUP, "rise_constraint", 0.255, 0.255) in again
    for point in again:
        margins = [found for call in checked for each, found in call if each == point]
        assert len(set(margins)) == len(margins), point


def test_constraint_refine_lists_what_still_misses_after_the_last_round(load, monkeypatch):
    config = load("signoff-typical")
    curved = lambda kind, table, related, constrained: 0.3 * related ** 0.5  # noqa: E731
    monkeypatch.setattr(constraints, "search_points", fake_searches(curved, []))
    monkeypatch.setattr(constraints, "check_points", fake_checks(curved, []))
    monkeypatch.setattr(constraints, "start_grids", kit_start)
    _, refined = constraints.refine(config, config.cells[CELL], "unused", rounds=0)
    pulse = refined[constraints.PULSE]
    print(f"after no split: {pulse['misses']}")
    assert pulse["index_1"] == [0.01, 0.5, 1.5] and pulse["rounds"] == 0

    # 0.3 * sqrt(0.255) is 0.151493, the line through 0.03 and 0.212132 gives 0.121066:
    # 0.030427 off, against 5% of 0.151493
    assert pulse["misses"] == [{"related": 0.255, "table": "rise_constraint",
                                "error": pytest.approx(0.030427 / (0.05 * 0.151493),
                                                       rel=1e-4)}]
    assert pulse["worst_probe"] == pulse["misses"][0]["error"]
    assert all("constrained" in miss for miss in refined[constraints.SETUP]["misses"])


def test_committed_grids_round_trip_through_the_brackets_file(tmp_path):
    from egcapwatch import grids
    path = tmp_path / "brackets.toml"
    grid = {"index_1": [0.01, 0.255, 0.5, 1.5], "index_2": [], "rounds": 1, "searches": 7,
            "worst_probe": 0.25, "misses": [{"related": 0.1325, "table": "rise_constraint",
                                             "error": 1.5}]}
    found = {"slow-hot": {CELL: {"key": "k", "pulse_rise_0_0": [0.1, 0.2],
                                 "grids": {constraints.PULSE: grid}}}}
    grids.update_brackets(path, found)
    assert grids.read_brackets(path) == found
    text = path.read_text().replace("worst_probe = 0.25\n", "")
    path.write_text(text)
    with pytest.raises(grids.GridError, match="lacks worst_probe"):
        grids.read_brackets(path)


@pytest.mark.parametrize("outcomes, share", [
    # Lower end, upper end of the whole tolerance
    ([False, True], 1.0),
    ([True, True], None),
    ([False, False], None),
    # Passing below and failing above is not a band
    ([True, False], None),
])
def test_band_holds_where_the_upper_end_passes_and_the_lower_fails(outcomes, share):
    assert constraints.band(outcomes) == share


def test_probe_margins_are_the_ends_of_the_whole_tolerance():
    low, high = constraints.probe_margins(0.1)
    assert (low, high) == pytest.approx((0.1 / 1.05, 0.1 / 0.95))
    assert arcs.within(0.1, high * (1 - 1e-9)) and not arcs.within(0.1, high * (1 + 1e-9))
    assert arcs.within(0.1, low * (1 + 1e-9)) and not arcs.within(0.1, low * (1 - 1e-9))


@pytest.mark.parametrize("rise, fall, table, share", [
    ([False, True], [True, True], "fall_constraint", None),
    ([True, True], [False, True], "rise_constraint", None),
    ([False, True], [False, True], "rise_constraint", 1.0),
    ([False, False], [True, True], "rise_constraint", None),
])
def test_probe_band_takes_the_worst_table_in_either_order(rise, fall, table, share):
    grid = {"index_1": [0.01, 0.5], "index_2": []}
    outcomes = {(constraints.PULSE, "rise_constraint", 0.255, None): rise,
                (constraints.PULSE, "fall_constraint", 0.255, None): fall}
    found = constraints.constraint_probe_bands(grid, {}, constraints.PULSE,
                                         ["rise_constraint", "fall_constraint"], outcomes)
    assert found == [{"slew": 0.255, "load": None, "axes": "slew", "table": table,
                      "band": share}]


def test_search_points_puts_a_lone_point_on_a_grid_with_the_kit_breakpoints(load, monkeypatch):
    config = load("signoff-typical")
    cell = config.cells[CELL]
    groups, _, _, _ = constraints.plan(config, cell)
    seen = {}

    def fake(config, cell, run_dir, store=None, netlist=None, progress=None, only=None,
             grids=None):
        seen.update(grids=grids, only=only)
        groups_on, searches, _, count = constraints.plan(config, cell, grids)
        searches = [search for search in searches if search.key in only]
        for search in searches:
            search.bisection.high, search.bisection.left = 0.3, 0
        return constraints.results(groups_on, searches, count)

    monkeypatch.setattr(constraints, "constraints", fake)
    point = (constraints.PULSE, "rise_constraint", 0.255, None)
    found = constraints.search_points(config, cell, "unused", [point], groups)
    assert seen["grids"][constraints.PULSE]["index_1"] == [0.01, 0.255, 0.5, 1.5]
    assert seen["only"] == {"pulse_rise_0_1"}
    assert found[point][0] == 0.3


@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot"])
def test_constraint_grids_start_from_the_kit_delay_slews_of_their_pins(load, config_name):
    config = load(config_name)
    cell = config.cells[CELL]
    groups, _, _, _ = constraints.plan(config, cell)
    grids = constraints.start_grids(cell, groups)
    enable = arcs.kit_grid(cell, "Q", "SLEEP_B")[0]
    data = arcs.kit_grid(cell, "Q", "D")[0]
    print(f"{config_name}: related {enable}, constrained {data}")
    assert grids[constraints.SETUP] == {"index_1": enable, "index_2": data}
    assert grids[constraints.HOLD] == {"index_1": enable, "index_2": data}
    assert grids[constraints.PULSE] == {"index_1": enable, "index_2": []}
    assert len(enable) == 7 and enable[-1] == max(groups[0][3])

    # A delay grid that stops short of the constraint grid does not serve
    short = [(pin, related, kind, index_1 + [index_1[-1] * 2], index_2, tables)
             for pin, related, kind, index_1, index_2, tables in groups]
    with pytest.raises(constraints.ConstraintError, match="do not span"):
        constraints.start_grids(cell, short)


def probe(slew, load, axes, band=None):
    return {"slew": slew, "load": load, "axes": axes, "table": "rise_constraint", "band": band}


def test_a_failing_centre_waits_for_a_failing_edge_of_its_own_cell():
    grid = {"index_1": [0.01, 0.5, 1.5], "index_2": [0.01, 0.5, 1.5]}
    centre = probe(0.255, 0.255, "both")
    edge = probe(0.255, 0.01, "slew")
    other_edge = probe(1.0, 0.01, "slew")
    held = probe(0.01, 0.255, "load", 1.0)
    for found in ([centre, edge, held], [edge, held, centre]):
        assert constraints.splits(grid, found) == [edge]

    # An edge of another cell does not stand for this centre
    assert constraints.splits(grid, [centre, other_edge]) == [other_edge, centre]
    assert constraints.splits(grid, [centre]) == [centre]
    assert constraints.splits(grid, [held]) == []
    with pytest.raises(constraints.ConstraintError, match="outside"):
        constraints.splits(grid, [probe(2.0, 0.255, "both")])


def pulse_known(values, floored):
    index = [0.01, 0.0230506, 0.0531329, 0.0878035, 0.122474]
    return index, {(constraints.PULSE, "rise_constraint", slew, None):
                   (value, 0.0 if slew in floored else 0.0003, [])
                   for slew, value in zip(index, values)}


def test_a_pulse_width_splits_where_it_meets_its_floor():
    # Widths from a search at signoff-typical: the last is the full-swing floor, 1/0.6
    # ns a ns of slew. The line through 0.0531 and 0.0878 ns meets the floor at
    # (0.160072 + 0.0849 * 0.0878035) / (1.66667 + 0.0849) = 0.0956 ns, where the
    # table reads 0.1700 ns against the floor's 0.1594 ns, 6.7% off
    index, known = pulse_known([0.166813, 0.165676, 0.163018, 0.160072, 0.204123],
                               {0.122474})
    grid = {"index_1": index, "index_2": []}
    found = constraints.floor_splits(grid, known, constraints.PULSE, "rise_constraint", 1 / 0.6)
    assert [probe["slew"] for probe in found] == [pytest.approx(0.09564, abs=2e-5)]
    assert found[0]["axes"] == "slew"

    # No bend inside an interval of two unfloored or two floored searches
    _, unfloored = pulse_known([0.166813, 0.165676, 0.163018, 0.160072, 0.204123], set())
    assert constraints.floor_splits(grid, unfloored, constraints.PULSE, "rise_constraint", 1 / 0.6) == []

    # A bend that the table already holds within the tolerance does not split: the
    # floor at the last breakpoint just above the unfloored line
    index, close = pulse_known([0.166813, 0.165676, 0.163018, 0.160072, 0.161], {0.122474})
    grid = {"index_1": index, "index_2": []}
    assert constraints.floor_splits(grid, close, constraints.PULSE, "rise_constraint", 1.3) == []


@pytest.mark.ngspice
def test_probe_checks_agree_with_the_committed_search_ends(load, tmp_path):
    # The committed bracket's ends are probes of the full search: the low end failed
    # and the high end passed, so a check at each must read the same
    from egcapwatch import grids
    config = load("signoff-typical")
    committed = grids.read_brackets(ROOT / constraints.BRACKETS)["signoff-typical"][CELL]
    points = {}
    for name, kind, table in (("setup_fall_0_0", constraints.SETUP, "fall_constraint"),
                              ("hold_rise_0_0", constraints.HOLD, "rise_constraint"),
                              ("pulse_rise_0_0", constraints.PULSE, "rise_constraint")):
        grid = committed["grids"][kind]
        low, high = committed[name]
        constrained = grid["index_2"][0] if grid["index_2"] else None
        points[(kind, table, grid["index_1"][0], constrained)] = [low, high]

    # A pulse of 1 ps is far below the narrowest full-swing pulse: it fails unrun
    pulse = next(point for point in points if point[0] == constraints.PULSE)
    points[pulse].append(0.001)
    found = constraints.check_points(config, config.cells[CELL], tmp_path, points,
                               store=cache.Cache(tmp_path / "cache"))
    for point, margins in points.items():
        print(f"{point}: {margins} read {found[point]}")
        assert found[point][:2] == [False, True]
    assert found[pulse][2] is False

# Edges from a settled state

import math
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

import standalone
from egcapwatch import config as config_module, kit, waveform

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
STACKED = "a_27_297#"
SLEW_NS = 0.122474
LOAD_PF = 0.00141285
START = 0.1e-9
LIMIT_PCT = 1.0


def written_table(config_name, name):
    """SLEEP to X's table of the built library, with its breakpoints."""
    path = ROOT / "build" / "lib" / config_name / f"egcapwatch__{config_name}.lib"
    assert path.is_file(), f"{path} is missing: run make sample before the tests"
    cell = parse_liberty(path.read_text()).get_groups("cell", CELL)
    assert cell, f"{path} has no cell {CELL}"
    for timing in cell[0].get_groups("pin", "X")[0].get_groups("timing"):
        if str(timing["related_pin"]).strip('"') == "SLEEP":
            table = timing.get_group(name)
            return ([float(value) for value in table.get_array("index_1").flatten()],
                    [float(value) for value in table.get_array("index_2").flatten()],
                    [[float(value) for value in row] for row in table.get_array("values")])
    raise AssertionError(f"{path}: no SLEEP to X timing of {CELL}")


def deck(config, slew_ns, load_pf):
    """SLEEP falls once from the operating point with SLEEP high and A high."""
    root = kit.pdk_root().resolve()
    models = Path(config.models).resolve().relative_to(root).as_posix()
    ports, body = kit.read_subckt(CELL)
    supply = config.volts("VPWR")
    edge = waveform.Edge(config.waveform, config.header)
    corners = [0, supply] + edge.corners(START, slew_ns * 1e-9, supply, 0)
    nodes = {"A": "vpwr", "SLEEP": "sleep", "X": "x"}
    threshold = supply * config.header["input_threshold_pct_fall"] / 100
    target = supply * config.header["output_threshold_pct_rise"] / 100
    low = supply * config.header["slew_lower_threshold_pct_rise"] / 100
    high = supply * config.header["slew_upper_threshold_pct_rise"] / 100
    return "\n".join([
        f"* {CELL} SLEEP falling to X rising at {config.name}, {slew_ns:g} ns and"
        f" {load_pf:g} pF, from the operating point",
        f'.lib "pdk/{models}" {config.section}',
        f".temp {config.temp:g}",
        f".option {config.option_line()}",
        f".subckt {CELL} {' '.join(ports)}", *body, f".ends {CELL}",
        f"vvpwr vpwr 0 {supply:g}", f"vvpb vpb 0 {supply:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
        f"vsleep sleep 0 pwl({' '.join(f'{value:.9g}' for value in corners)})",
        f"x1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {CELL}",
        f"cload x 0 {load_pf * 1e-12:g}",
        ".tran 1e-12 3e-9",
        f".measure tran stacked find v(x1.{STACKED}) at={START:g}",
        f".measure tran cell_rise trig v(sleep) val={threshold:g} fall=1"
        f" targ v(x) val={target:g} rise=1",
        f".measure tran rise_transition trig v(x) val={low:g} rise=1"
        f" targ v(x) val={high:g} rise=1",
        ".end", ""])


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot"])
def test_sleep_fall_matches_a_deck_from_the_operating_point(config_name, tmp_path):
    config = config_module.load(config_name)

    # Take the breakpoints nearest the point, so that no interpolation enters the figure
    slews, loads, _ = written_table(config_name, "cell_rise")
    slew = min(slews, key=lambda value: abs(value - SLEW_NS))
    load = min(loads, key=lambda value: abs(value - LOAD_PF))
    print(f"{config_name}: breakpoint {slew:g} ns, {load:g} pF")
    if config_name == "signoff-typical":
        assert (slew, load) == (SLEW_NS, LOAD_PF)

    text = deck(config, slew, load)
    stdout, stderr, _ = standalone.run(config, text, tmp_path / "run", "settled deck")
    expected = ("stacked", "cell_rise", "rise_transition")
    values, problems = standalone.parse_measures(stdout, stderr, expected)
    assert problems == []
    print(f"{config_name}: {STACKED} at {values['stacked']:.3f} V before the edge")
    misses = []
    for name in ("cell_rise", "rise_transition"):
        slews, loads, rows = written_table(config_name, name)
        table = rows[slews.index(slew)][loads.index(load)]
        deck_ns = values[name] * 1e9
        share = (table - deck_ns) / deck_ns * 100
        print(f"{config_name} {name}: table {table * 1e3:.2f} ps, deck {deck_ns * 1e3:.2f} ps,"
              f" {share:+.2f}%")
        if not math.isfinite(share) or abs(share) > LIMIT_PCT:
            misses.append(f"{name} {share:+.2f}%")
    assert misses == []

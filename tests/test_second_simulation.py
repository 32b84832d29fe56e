# Capacitance figures against a second simulation

import os
import re
import subprocess
from pathlib import Path

import pytest

from egcapwatch import config as config_module, records, session

CONFIG = "signoff-typical"
DECK = Path(f"tests/cases/second_simulation_{CONFIG}.sp")
SWING = 1.8
PCT = 0.5
FLOOR_FF = 0.0025
PINS = {"iso": ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A"),
        "inv": ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "A")}
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def run_deck(folder):
    # Give the folder the configuration's start-up file, so HOME's is never read
    session.prepare(folder, config_module.load(CONFIG).startup_text)
    (folder / "pdk").symlink_to(os.environ.get("PDK_ROOT", "/opt/pdk"))
    (folder / "deck.sp").write_text(DECK.read_text())
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "failed" not in result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figures(values, prefix):
    """Miller part and transition capacitances in fF from the raw charges."""
    def femto(name, sign):
        return sign * values[f"{prefix}_{name}"] / SWING * 1e15

    edges = {"switching_rise": femto("switch_rise", -1),
             "switching_fall": femto("switch_fall", 1),
             "held_rise": femto("held_rise", -1), "held_fall": femto("held_fall", 1)}
    switching = (edges["switching_rise"] + edges["switching_fall"]) / 2
    held = (edges["held_rise"] + edges["held_fall"]) / 2

    # Divide each bounded charge by the input's move up to the output's crossing
    bounded = {"bounded_rise": -values[f"{prefix}_bound_rise"] / values[f"{prefix}_input_rise"],
               "bounded_fall": values[f"{prefix}_bound_fall"]
               / (SWING - values[f"{prefix}_input_fall"])}
    shares = {"share_rise": values[f"{prefix}_input_rise"] / SWING,
              "share_fall": 1 - values[f"{prefix}_input_fall"] / SWING}
    return {"miller": switching - held,
            "transition_rise": femto("ramp_rise", -1),
            "transition_fall": femto("ramp_fall", 1), **edges,
            **{name: value * 1e15 for name, value in bounded.items()}, **shares}


def bench_figures(record):
    switching = (record["switching"]["rise"] + record["switching"]["fall"]) / 2
    held = (record["held"]["rise"] + record["held"]["fall"]) / 2
    return {"miller": switching - held,
            "transition_rise": record["switching_transition"]["rise"],
            "transition_fall": record["switching_transition"]["fall"],
            "bounded_rise": record["switching_bounded"]["rise"],
            "bounded_fall": record["switching_bounded"]["fall"],
            "share_rise": record["bound"]["rise"]["input_share"],
            "share_fall": record["bound"]["fall"]["input_share"],
            **{f"{copy}_{edge}": record[copy][edge]
               for copy in ("switching", "held") for edge in ("rise", "fall")}}


def misses(bench, second):
    found = []
    for name, value in second.items():
        # Hold a share of the swing to the percentage alone, the floor being in fF
        share = name.startswith("share")
        floor = 0.0 if share else FLOOR_FF
        if abs(bench[name] - value) > max(PCT / 100 * abs(value), floor):
            unit = "" if share else " fF"
            found.append(f"{name}: bench {bench[name]:.5f}{unit}, second simulation"
                         f" {value:.5f}{unit}")
    return found


@pytest.mark.ngspice
def test_capacitance_figures_match_a_second_simulation(tmp_path):
    values = run_deck(tmp_path)
    found = []
    for prefix, (cell, pin) in PINS.items():
        record = records.load(CONFIG, cell)["capacitance"][pin]
        second = figures(values, prefix)
        print(f"{cell} {pin}: second simulation {second}")
        found += [f"{cell} {pin} {m}" for m in misses(bench_figures(record), second)]
    assert found == []


def test_comparison_catches_a_swapped_edge_and_a_factor_of_two():
    second = {"miller": 0.366, "transition_rise": 1.083, "transition_fall": 0.870}
    assert misses(dict(second), second) == []
    swapped = dict(second, transition_rise=0.870, transition_fall=1.083)
    assert len(misses(swapped, second)) == 2
    assert misses(dict(second, miller=0.732), second)
    assert misses(dict(second, miller=0.183), second)
    bounded = {"bounded_rise": 19.740, "bounded_fall": 15.381, "share_rise": 0.630,
               "share_fall": 0.690}
    swapped = dict(bounded, bounded_rise=15.381, bounded_fall=19.740, share_rise=0.690,
                   share_fall=0.630)
    assert len(misses(swapped, bounded)) == 4
    assert misses(dict(bounded, bounded_fall=15.381 * 2), bounded)
    assert misses(dict(bounded, share_rise=0.315), bounded)

    # A small share is held to 0.5% of itself, not to the charge floor
    small = dict(bounded, share_rise=0.2)
    assert misses(dict(small, share_rise=0.2015), small)
    assert misses(dict(small, share_rise=0.2009), small) == []

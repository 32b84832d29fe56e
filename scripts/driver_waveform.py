#!/usr/bin/env python3
# Driver edge from chains of library cells

"""Writes configs/waveform.toml and signoff/waveform.toml.

Every configuration runs a chain of four stages of each driver cell, each net
loaded by a plain capacitor, from an ideal ramp into the first stage. Both edges
of the third stage's input net are read, each as the time at which it reaches a
share of its swing, counted in 20%-80% slews from its 20% crossing. The edge
written is the median of those times over every chain and configuration, with
its 0.5% and 99.5% crossings taken as its start and end.
"""

import argparse
import os
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egcapwatch import cells, config as config_module, session, waveform  # noqa: E402

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
DRIVERS = (("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X", {"SLEEP": 0}),
           ("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "A", "X", {}),
           ("sky130_fd_sc_hd__lpflow_clkinvkapwr_8", "A", "Y", {}))
LOADS_FF = (17.0, 68.0)
STAGES = 4
NET = "n2"
SHARES = (0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.995)
FIRST_RAMP = 0.1e-9
FIRST_EDGE = 1e-9
SETTLE = 8e-9
MAX_STEP = 1e-12
SHAPE_FILE = ROOT / "configs" / "waveform.toml"
SIGNOFF_FILE = ROOT / "signoff" / "waveform.toml"
DIGITS = 3


class WaveformRunError(Exception):
    pass


def deck(config, driver, load_ff):
    """A chain of the driver cell, one capacitor a net, with a rising then falling input."""
    name, pin, output, ties = driver
    cell = config.cells[name]
    swing = cells.pin_swing(cell, pin, config)
    lines = [f"* egcapwatch driver edge: {name} into {load_ff:g} fF at {config.name}",
             f'.lib "{config.models}" {config.section}', f".temp {config.temp:g}",
             f".option {config.option_line()}", cells.subckt_text(name), "", "* supplies"]
    lines += [f"vsupply_{node} {node} 0 {volts:.6g}" for node, volts in cells.supplies(cell, config)]

    # Stages in series, a capacitor on every net
    nets = ["in"] + [f"n{index}" for index in range(1, STAGES)] + ["out"]
    lines += ["", "* chain"]
    for index in range(STAGES):
        nodes = []
        for port in cells.port_order(name):
            if port == pin:
                nodes.append(nets[index])
            elif port == output:
                nodes.append(nets[index + 1])
            elif port in ties:
                nodes.append(cells.tie(cell, port, ties[port]))
            else:
                nodes.append(port.lower())
        lines.append(f"xstage{index + 1} {' '.join(nodes)} {name}")
        lines.append(f"cnet{index + 1} {nets[index + 1]} 0 {load_ff * 1e-15:.6g}")

    # Ramp into the first stage, rising then falling
    ramp = FIRST_RAMP * config.header["ramp_per_slew"]
    second = FIRST_EDGE + ramp + SETTLE
    stop = second + ramp + SETTLE
    lines += ["", "* stimulus",
              f"vin in 0 pwl(0 0 {FIRST_EDGE:.6g} 0 {FIRST_EDGE + ramp:.6g} {swing:.6g}"
              f" {second:.6g} {swing:.6g} {second + ramp:.6g} 0)",
              "", ".control", "set num_threads=1",
              f"tran {MAX_STEP / 2:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
              f"wrdata net.txt v({NET})", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", swing, second


def read_wave(path):
    """(times, volts) of one wrdata column pair, strictly."""
    times, volts = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            times.append(float(words[0]))
            volts.append(float(words[1]))
        except ValueError:
            raise WaveformRunError(f"{path}:{number}: unparsed line {line!r}") from None
    if len(times) < 100:
        raise WaveformRunError(f"{path}: only {len(times)} points")
    return times, volts


def crossing_time(times, shares, share):
    """First time at which a monotonic share trace reaches share, linearly interpolated."""
    for index in range(1, len(times)):
        if shares[index - 1] < share <= shares[index]:
            step = (share - shares[index - 1]) / (shares[index] - shares[index - 1])
            return times[index - 1] + step * (times[index] - times[index - 1])
    raise WaveformRunError(f"the edge never reaches share {share:g}")


def normalised(times, volts, swing, rising, lower, upper):
    """Times at SHARES in slews from the lower slew threshold, of one edge."""
    shares, highest = [], 0.0
    for volt in volts:
        share = volt / swing if rising else 1 - volt / swing
        highest = max(highest, share)
        shares.append(highest)
    start = crossing_time(times, shares, lower)
    slew = crossing_time(times, shares, upper) - start
    if not slew > 0:
        raise WaveformRunError("the edge has no slew")
    return [(crossing_time(times, shares, share) - start) / slew for share in SHARES]


def run_chain(config, driver, load_ff, folder):
    """Normalised times of both edges at the chain's middle net."""
    text, swing, second = deck(config, driver, load_ff)
    folder = session.prepare(folder, config.startup_text)
    (folder / "chain.sp").write_text(text)
    result = subprocess.run(session.launcher() + ["ngspice", "-b", "chain.sp"], cwd=folder,
                            env=dict(os.environ, OMP_THREAD_LIMIT="1"), capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise WaveformRunError(f"{folder}: ngspice failed, see ngspice.log")
    times, volts = read_wave(folder / "net.txt")
    first = [(t, v) for t, v in zip(times, volts) if t < second]
    last = [(t, v) for t, v in zip(times, volts) if t >= second]

    # Read each edge between the library's own slew thresholds, as the decks scale it
    edge = waveform.Edge(config.waveform, config.header)

    # Two stages lie before the middle net, so it rises with the input
    found = []
    for part, rising in ((first, True), (last, False)):
        found.append(normalised([t for t, _ in part], [v for _, v in part], swing, rising,
                                edge.lower, edge.upper))
    return found


def shape(edges):
    """Median edge over all runs, as [time, share] from a start at time 0."""
    middle = [statistics.median(edge[index] for edge in edges) for index in range(len(SHARES))]
    start = middle[0]
    points = []
    for index, share in enumerate(SHARES):
        written = 0.0 if index == 0 else 1.0 if index == len(SHARES) - 1 else share
        points.append([round(middle[index] - start, DIGITS), written])
    return points


def point_text(points):
    return "[" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]"


def write(points, count):
    head = (f"# Generated by scripts/driver_waveform.py: median of {count} edges of chains of"
            f" library cells\n# into plain capacitors at {', '.join(CONFIGS)}\n")
    SHAPE_FILE.write_text(head + "# [time in 20%-80% slews from the start, share of the swing]\n"
                          f"points = {point_text(points)}\n")
    SIGNOFF_FILE.write_text(head + "# The driver edge of every arc, as configs/waveform.toml"
                            f" holds it\n[models]\nwaveform = {point_text(points)}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(ROOT / "build" / "waveform"))
    args = parser.parse_args()
    edges = []
    for config_name in CONFIGS:
        config = config_module.load(config_name, cells=[driver[0] for driver in DRIVERS],
                                    directory=ROOT / "configs",
                                    kit_cache=ROOT / "build" / "kit")
        for driver in DRIVERS:
            for load_ff in LOADS_FF:
                label = f"{config_name}/{driver[0]}/{load_ff:g}"
                found = run_chain(config, driver, load_ff, Path(args.folder) / label)
                print(f"{label}: 50% at {found[0][SHARES.index(0.5)]:.3f} and"
                      f" {found[1][SHARES.index(0.5)]:.3f} slews", flush=True)
                edges += found
    points = shape(edges)
    write(points, len(edges))
    print(f"wrote {SHAPE_FILE.relative_to(ROOT)} and {SIGNOFF_FILE.relative_to(ROOT)}:"
          f" {point_text(points)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Session benchmark

import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egcapwatch import arcs, config as config_module, kit, session  # noqa: E402

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
PIN = "Y"
RELATED = "A"
WORK = Path("build/bench")


def simulate(arc, points, folder):
    """Run one deck through ngspice, bypassing the cache, and return seconds and values."""
    session.prepare(folder, session.startup(arc.frame))
    deck = folder / "deck.sp"
    deck.write_text(session.render("arc.sp", arc.frame, points))
    log = folder / "ngspice.log"

    # Time the ngspice process alone
    with open(log, "w") as handle:
        started = time.perf_counter()
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
        seconds = time.perf_counter() - started

    values = session.parse(log.read_text(errors="replace"), points, str(deck))
    if code != 0:
        raise session.RunError(f"{deck}: ngspice exited with {code}")
    idents = list(dict.fromkeys(point.id.rsplit("_", 1)[0] for point in points))
    arcs.merged(arc, idents, values)
    return seconds, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Compare one ngspice session against one"
                                     f" process a point ({CELL} {RELATED} to {PIN}).")
    parser.add_argument("--points", type=int, default=7,
                        help="number of slews to use, from the first (default 7)")
    parser.add_argument("--config", default="signoff-typical",
                        help="run configuration (default signoff-typical)")
    args = parser.parse_args(argv)
    os.chdir(ROOT)

    # Build the arc and its points
    try:
        config = config_module.load(args.config)
        cell = config.cells[CELL]
    except (kit.KitError, config_module.ConfigError) as error:
        raise SystemExit(f"session_benchmark: {error}")
    except KeyError:
        raise SystemExit(f"session_benchmark: {CELL} is not in the sample (configs/cells.toml)")
    slews, loads = arcs.kit_grid(cell, PIN, RELATED)
    slews, loads = sorted(slews), sorted(loads)
    if not 1 <= args.points <= len(slews):
        raise SystemExit(f"session_benchmark: --points must be from 1 to {len(slews)}")
    load = loads[len(loads) // 2]
    arc = arcs.Arc(config, cell, PIN, RELATED)

    work = WORK / args.config
    if work.exists():
        shutil.rmtree(work)
    characteriser = arcs.Characteriser(arc, work)
    print(f"{args.config} {CELL} {RELATED} to {PIN}: calibrating", flush=True)
    started = time.perf_counter()
    characteriser.calibrate([slew * 1e-9 for slew in slews], [load * 1e-12 for load in loads])
    print(f"calibrated in {time.perf_counter() - started:.1f} s", flush=True)
    # Each point is two runs, one an edge
    grid = [arc.points(*characteriser.request(slew * 1e-9, load * 1e-12))
            for slew in slews[:args.points]]
    points = [point for pair in grid for point in pair]
    listed = ", ".join(f"{slew:g}" for slew in slews[:args.points])
    print(f"{len(grid)} points at {load:g} pF, slews {listed} ns", flush=True)

    try:
        # Load the models and quit
        print("model load: running an empty deck", flush=True)
        loading, _ = simulate(arc, [], work / "load")
        print(f"model load: {loading:.2f} s", flush=True)

        # Loop over every point in one session
        print(f"session: running {len(grid)} points in one ngspice process", flush=True)
        looped, session_values = simulate(arc, points, work / "session")
        print(f"session: {looped:.2f} s", flush=True)

        # Start one process a point, one after another
        separate = 0.0
        single_values = {}
        for index, pair in enumerate(grid, 1):
            seconds, values = simulate(arc, pair, work / "single" / f"point{index}")
            separate += seconds
            single_values.update(values)
            print(f"single {index}/{len(grid)} {pair[0].id}: {seconds:.2f} s", flush=True)
    except (session.RunError, arcs.ArcError) as error:
        print(f"session_benchmark: {error}", file=sys.stderr)
        return 1

    # Compare the two ways' measures
    worst = max(abs(session_values[point.id][name] - single_values[point.id][name])
                for point in points for name, _ in point.measures
                if name.startswith(("delay", "slew")))
    print(f"largest delay or slew difference between the two ways: {worst * 1e12:.3f} ps",
          flush=True)

    # Print the result table
    per_point = (looped - loading) / len(grid)
    rows = (("points", f"{len(grid)}"),
            ("session (s)", f"{looped:.2f}"),
            ("one process a point (s)", f"{separate:.2f}"),
            ("ratio, processes over session", f"{separate / looped:.2f}"),
            ("model load (s)", f"{loading:.2f}"),
            ("per point inside the session (s)", f"{per_point:.2f}"))
    width = max(len(label) for label, _ in rows)
    print()
    for label, value in rows:
        print(f"{label:<{width}}  {value:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Constraint step benchmark

import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egcapwatch import config as config_module, constraints  # noqa: E402

CELL = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
WORK = Path("build/bench/constraint-step")
STEPS = ("fixed 0.5 ps", "fixed 1 ps", "fixed 2 ps", "fixed 4 ps", "fixed 10 ps",
         "set by the ramp", "set by the slower ramp")


def use_step(name, limits):
    """Set the step rule of the constraint runs for one benchmark."""
    constraints.STEP_LIMITS = limits
    constraints.Bench.closing = CLOSING
    if name.startswith("fixed"):
        step = float(name.split()[1]) * 1e-12
        constraints.STEP_LIMITS = (step, step)
    elif name == "set by the slower ramp":
        # Take the step from the slower of the two ramps at 25 a ramp, as a comparison
        def closing(bench, ident, kind, margin, related, constrained, edge):
            capture = CLOSING(bench, ident, kind, margin, related, constrained, edge)
            ramp = max(related, constrained) * bench.ramp_per_slew
            step = min(max(ramp / 25, constraints.STEP_LIMITS[0]), constraints.STEP_LIMITS[1])
            capture.point.step = f"{step:.4g}"
            return capture
        constraints.Bench.closing = closing


CLOSING = constraints.Bench.closing


class NoStore:
    """A cache that never holds a point, so that every probe runs."""

    def get(self, key):
        return None

    def put(self, key, values):
        pass


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Time full constraint searches of {CELL} at"
                                     " fixed steps and at the step set by the ramp.")
    parser.add_argument("--config", default="slow-hot")
    parser.add_argument("--searches", nargs="+", default=["setup_rise_2_2", "hold_rise_2_2"],
                        help="search keys on the kit's constraint grid (default: setup and"
                        " hold with D rising at the largest related and constrained slews)")
    parser.add_argument("--step", choices=STEPS, nargs="+",
                        default=["fixed 1 ps", "set by the ramp"])
    args = parser.parse_args(argv)
    os.environ["JOBS"] = "1"
    config = config_module.load(args.config)
    cell = config.cells[CELL]
    limits = constraints.STEP_LIMITS
    for name in args.step:
        # Run every probe in one ngspice process a halving, outside the cache
        use_step(name, limits)
        folder = WORK / args.config / name.replace(" ", "-")
        print(f"{args.config}: full searches {', '.join(args.searches)}, step {name}",
              flush=True)
        started = time.perf_counter()
        found = constraints.constraints(config, cell, folder, store=NoStore(),
                                        only=set(args.searches))
        seconds = time.perf_counter() - started
        for record in found.values():
            for table, rows in record["tables"].items():
                for row, values in enumerate(rows):
                    for column, value in enumerate(values):
                        if value is not None:
                            print(f"  {record['timing_type']} {table} [{row}][{column}]:"
                                  f" {value:.6f} ns, width"
                                  f" {record['widths'][table][row][column] * 1e3:.3f} ps,"
                                  f" {record['runs'][table][row][column]} runs")
        print(f"  {seconds:.1f} s on one core", flush=True)
    use_step("set by the ramp", limits)
    return 0


if __name__ == "__main__":
    sys.exit(main())

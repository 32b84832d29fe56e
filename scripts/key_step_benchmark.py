#!/usr/bin/env python3
# Key step benchmark

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from egcapwatch import cli, config as config_module  # noqa: E402


def commit():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                           capture_output=True, text=True)
    return found.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the measurement keys of every pair in"
                                     " one process, as `python3 -m egcapwatch keys` computes"
                                     " them, without reading the records.")
    parser.add_argument("--repeat", type=int, default=1,
                        help="key steps to time one after the other in the same process")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    print(f"key step at {commit()}, on cores {sorted(os.sched_getaffinity(0))}", flush=True)

    sample = config_module.sample()
    for number in range(1, args.repeat + 1):
        started = time.perf_counter()
        found = cli.current_keys(sample)
        seconds = time.perf_counter() - started
        unrendered = [pair for pair, (key, problem) in found.items() if problem]
        for config_name, cell in unrendered:
            print(f"  {config_name} {cell}: {found[(config_name, cell)][1]}")
        print(f"key step {number}: {len(found)} pairs in {seconds:.1f} s,"
              f" {len(unrendered)} without a key", flush=True)
        if unrendered:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

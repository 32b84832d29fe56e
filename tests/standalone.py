# Standalone decks run as one ngspice process

import math
import re
import shutil
import subprocess
import time

from egcapwatch import kit, session

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})"
                         rf"(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER}|\s+at=\s*{NUMBER})?$")
FAILURE = re.compile(r"\berror\b|failed|timestep too small|singular matrix|aborted",
                     re.IGNORECASE)


def run(config, text, folder, label):
    """Run a deck with the configuration's start-up file and a pdk link; return its output.

    The deck reaches the kit as pdk/..., so the same text runs under any PDK_ROOT.
    Returns (stdout, stderr, seconds) and fails unless ngspice exits with 0.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = session.prepare(folder, config.startup_text)
    (folder / "pdk").symlink_to(kit.pdk_root())
    (folder / "deck.sp").write_text(text)
    print(f"{config.name}: running {label} in {folder}", flush=True)
    started = time.time()
    result = subprocess.run(session.launcher() + ["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900,
                            stdin=subprocess.DEVNULL)
    seconds = time.time() - started
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    print(f"{config.name}: {label} took {seconds:.1f} s", flush=True)
    assert result.returncode == 0, (f"ngspice exited with {result.returncode}:\n"
                                    + result.stdout[-2000:] + result.stderr[-2000:])
    return result.stdout, result.stderr, seconds


def parse_measures(stdout, stderr, expected):
    """Measured values of a run, strictly: every expected measure once, as one finite number.

    Returns (values, problems); a failure line, an unparsed or repeated measure and a
    missing one are each a problem.
    """
    problems = []
    for line in (stdout + "\n" + stderr).splitlines():
        if FAILURE.search(line):
            problems.append(f"ngspice reports: {line.strip()}")
    values = {}
    for line in stdout.splitlines():
        stripped = line.strip()
        name = re.match(r"\w+", stripped)
        if not name or name.group(0) not in expected:
            continue
        match = RESULT_LINE.match(stripped)
        if not match:
            problems.append(f"unparsed measure line: {stripped!r}")
            continue
        key = match.group(1)
        if key in values:
            problems.append(f"{key} given twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            problems.append(f"{key} is not finite: {stripped!r}")
            continue
        values[key] = value
    missing = sorted(set(expected) - set(values))
    if missing:
        problems.append(f"no value for {len(missing)} measures: {', '.join(missing)}")
    return values, problems

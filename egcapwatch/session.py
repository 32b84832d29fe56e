# ngspice sessions

import hashlib
import math
import os
import re
import shlex
import subprocess
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from . import cache as cache_module

VALUE = re.compile(r"^@value\s+(\w+)\s+(\S+)\s*$")
POINT = re.compile(r"^@(point|end)\s+(\S+)\s*$")
FAILURE = re.compile(r"(^\s*error\b|failed!|\berror:|timestep too small|singular matrix)",
                     re.IGNORECASE)
TOO_SMALL = re.compile(r"timestep too small", re.IGNORECASE)
STEP_RETRIES = 2


class RunError(Exception):
    pass


class StepError(RunError):
    """Transients that stopped on a time step too small, with the session's other values.

    points names the stopped points, the first of them in the message, and done
    holds the values of every other point of the session.
    """

    def __init__(self, message, points, done):
        super().__init__(message)
        self.points, self.done = points, done


@dataclass
class Point:
    id: str
    step: str
    stop: str
    measures: list
    alters: list = field(default_factory=list)
    commands: list = field(default_factory=list)


@lru_cache(maxsize=None)
def environment():
    return Environment(loader=PackageLoader("egcapwatch", "decks"), undefined=StrictUndefined,
                       trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


def render(template, deck, points):
    return environment().get_template(template).render(deck=dict(deck, points=points))


def jobs():
    value = os.environ.get("JOBS", "").strip()
    if value:
        if not value.isdigit() or int(value) < 1:
            raise RunError(f"JOBS must be a whole number of at least 1, not {value!r}")
        return int(value)
    # Count the cores that this process may run on, so that taskset holds
    return len(os.sched_getaffinity(0)) or 1


_heads = cache_module.Memo()


def _expanded_head(text):
    """Expanded deck head, kept while no file that it reaches has changed."""
    stored = _heads.get(text)
    if stored is not None and cache_module.still_named(stored[1]):
        return stored[0]
    reached, named = [], []
    expanded = cache_module.expand(text, reached=reached, named=named)
    _heads.put(text, (expanded, tuple(named)), reached)
    return expanded


def startup(deck):
    """The start-up text that the deck runs with, which every run folder must get."""
    text = deck.get("startup")
    if not text:
        raise RunError(f"deck of {deck.get('cell', 'unknown cell')} names no ngspice"
                       " start-up file")
    return text


def prepare(folder, text):
    """Make a run folder whose .spiceinit is the given start-up text.

    ngspice reads .spiceinit from its working folder and only where that has none
    from HOME, so this keeps the user's own file out of every run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(text)
    return folder


def deck_text(template, deck, point):
    """The start-up text and the fully expanded deck that holds this point alone."""
    text = render(template, deck, [point])
    head, marker, tail = text.partition(".control")
    return f"* .spiceinit\n{startup(deck)}\n{_expanded_head(head)}\n{marker}{tail}"


def point_key(template, deck, point, version):
    return cache_module.key(deck_text(template, deck, point), version)


_digests = {}


def deck_digest(template, deck, point, root):
    """SHA-256 of the start-up text and the deck that holds this point alone.

    The kit's install folder root is written as $PDK_ROOT, and the expanded head is
    hashed once, so every point of a pair can be hashed in seconds.
    """
    text = render(template, deck, [point])
    head, marker, tail = text.partition(".control")
    expanded = _expanded_head(head)
    if expanded not in _digests:
        _digests[expanded] = hashlib.sha256(expanded.replace(root, "$PDK_ROOT").encode()
                                            ).hexdigest()
    digest = hashlib.sha256()
    for part in (startup(deck), _digests[expanded], marker + tail.replace(root, "$PDK_ROOT")):
        digest.update(part.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def parse(text, points, origin):
    """Read the values of every point from one session's output.

    ngspice goes on to the next point after a transient stops on a time step too
    small, so such a point is skipped up to its end marker and the session's other
    points are still read; StepError then names every stopped point.
    """
    wanted = {p.id: [name for name, _ in p.measures] for p in points}
    values = {}
    current = None
    stopped = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if current in stopped:
            marker = POINT.match(stripped)
            if marker and marker.group(1) == "point":
                raise RunError(f"{origin}: point {current} has no end marker")
            if marker and marker.group(2) == current:
                del values[current]
                current = None
            continue
        if stripped.startswith("@"):
            marker = POINT.match(stripped)
            value = VALUE.match(stripped)
            if marker and marker.group(1) == "point":
                if current is not None:
                    raise RunError(f"{origin}: point {current} has no end marker")
                current = marker.group(2)
                if current not in wanted:
                    raise RunError(f"{origin}: unknown point {current} at line {number}")
                values[current] = {}
            elif marker:
                if marker.group(2) != current:
                    raise RunError(f"{origin}: end of point {marker.group(2)} inside {current}")
                missing = [n for n in wanted[current] if n not in values[current]]
                if missing:
                    raise RunError(f"{origin}: point {current}: no value for"
                                   f" {', '.join(missing)}")
                current = None
            elif value and current is not None:
                name, raw = value.groups()
                if name not in wanted[current]:
                    raise RunError(f"{origin}: point {current}: unexpected value {name}")
                try:
                    measured = float(raw)
                    if not math.isfinite(measured) or "_" in raw:
                        raise ValueError
                    values[current][name] = measured
                except ValueError:
                    raise RunError(f"{origin}: point {current}: unparsed line {number}:"
                                   f" {stripped!r}") from None
            else:
                where = f"point {current}" if current is not None else "outside any point"
                raise RunError(f"{origin}: {where}: unparsed line {number}: {stripped!r}")
        elif FAILURE.search(stripped):
            where = f"point {current}" if current is not None else "deck"
            message = f"{origin}: {where}: ngspice reports: {stripped}"
            if current is not None and TOO_SMALL.search(stripped):
                stopped[current] = message
                continue
            raise RunError(message)
    if current is not None:
        raise RunError(f"{origin}: point {current} did not finish")
    missing = [p.id for p in points if p.id not in values and p.id not in stopped]
    if missing:
        raise RunError(f"{origin}: no output for points {', '.join(missing)}")
    if stopped:
        raise StepError(next(iter(stopped.values())), list(stopped), values)
    return values


def launcher():
    return shlex.split(os.environ.get("RUN", ""))


def run(template, deck, points, run_dir, store=None, workers=None):
    """Return {point id: {measure: value}} for every point, from cache or ngspice.

    A point whose transient stops on a time step too small runs again with half its
    largest step, at most STEP_RETRIES times, in a session of the stopped points alone;
    the other points of its session keep their values. Its values are cached under
    the key of the deck with its own step.
    """
    store = store or cache_module.Cache()
    version = cache_module.ngspice_version()
    results = {}
    pending = []
    keys = {}
    for point in points:
        keys[point.id] = point_key(template, deck, point, version)
        stored = store.get(keys[point.id])
        if stored is not None and all(name in stored for name, _ in point.measures):
            results[point.id] = stored
        else:
            pending.append(point)
    if not pending:
        return results

    workers = max(1, min(workers or jobs(), len(pending)))
    chunks = [pending[i::workers] for i in range(workers)]
    run_dir = Path(run_dir)
    failures, halvings, attempt = [], {}, 0
    while chunks:
        folder = run_dir if attempt == 0 else run_dir / f"retry{attempt}"
        retry = []
        for chunk, found, error in sessions(template, deck, chunks, folder):
            if error is None:
                for point in chunk:
                    store.put(keys[point.id], found[point.id])
                    results[point.id] = found[point.id]
            elif (isinstance(error, StepError)
                  and all(halvings.get(name, 0) < STEP_RETRIES for name in error.points)):
                for point in chunk:
                    if point.id in error.done:
                        store.put(keys[point.id], error.done[point.id])
                        results[point.id] = error.done[point.id]
                chunk = [halved(point) for point in chunk if point.id in error.points]
                for point in chunk:
                    halvings[point.id] = halvings.get(point.id, 0) + 1
                    print(f"{point.id}: time step too small, running again with a largest"
                          f" step of {point.step} s", flush=True)
                retry.append(chunk)
            else:
                failures.append(str(error))
        chunks, attempt = retry, attempt + 1
    if failures:
        raise RunError("\n".join(failures))
    return results


def halved(point):
    return replace(point, step=f"{float(point.step) / 2:.4g}")


def sessions(template, deck, chunks, run_dir):
    """Run one ngspice session a chunk side by side; yield (chunk, values, error)."""
    running = []
    for index, chunk in enumerate(chunks):
        folder = prepare(run_dir / f"worker{index}", startup(deck))
        (folder / "deck.sp").write_text(render(template, deck, chunk))
        log = open(folder / "ngspice.log", "w")
        process = subprocess.Popen(launcher() + ["ngspice", "-b", "deck.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        running.append((process, log, folder, chunk))
    for process, log, folder, chunk in running:
        code = process.wait()
        log.close()
        origin = str(folder / "deck.sp")
        try:
            output = (folder / "ngspice.log").read_text(errors="replace")
            found = parse(output, chunk, origin)
            if code != 0:
                raise RunError(f"{origin}: ngspice exited with {code}")
        except RunError as error:
            yield chunk, None, error
            continue
        yield chunk, found, None

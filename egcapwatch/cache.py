# Result cache keyed by the expanded deck

import hashlib
import json
import os
import re
import shlex
import subprocess
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)


class ExpandError(Exception):
    pass


_files = {}


def signature(path):
    status = os.stat(path)
    return (str(path), status.st_mtime_ns, status.st_size)


def _read(path):
    """File text, read again whenever the file's time or size changes."""
    key = signature(path)
    if key not in _files:
        _files[key] = Path(path).read_text(errors="replace")
    return _files[key]


def _section(text, name, path):
    lines = text.splitlines()
    inside = False
    block = []
    for line in lines:
        fields = line.split()
        if not inside and len(fields) == 2 and fields[0].lower() == ".lib" and fields[1] == name:
            inside = True
            continue
        if inside and fields and fields[0].lower() == ".endl":
            return block
        if inside:
            block.append(line)
    raise ExpandError(f"section {name} not found in {path}")


def expand(text, base=Path("."), depth=0, reached=None):
    """Inline every .include and .lib file that the text reaches."""
    if depth > 20:
        raise ExpandError("include depth over 20")
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        words = shlex.split(match.group(2))
        if match.group(1).lower() == "lib" and len(words) == 1:
            # a section header inside a library file
            out.append(line)
            continue
        path = Path(os.path.expandvars(words[0]))
        if not path.is_absolute():
            path = base / path
        if not path.is_file():
            raise ExpandError(f"included file not found: {path}")
        body = _read(str(path.resolve()))
        if reached is not None:
            reached.append(signature(str(path.resolve())))
        if match.group(1).lower() == "lib":
            body = "\n".join(_section(body, words[1], path))
        out.append(f"* begin {line.strip()}")
        out.append(expand(body, path.parent, depth + 1, reached))
        out.append(f"* end {line.strip()}")
    return "\n".join(out)


@lru_cache(maxsize=None)
def ngspice_version(command="ngspice"):
    try:
        result = subprocess.run([command, "--version"], capture_output=True, text=True,
                                timeout=60)
    except FileNotFoundError:
        raise ExpandError(f"{command} not found on PATH")
    lines = [line.strip() for line in result.stdout.splitlines() if "ngspice-" in line]
    if not lines:
        raise ExpandError(f"cannot read the ngspice version from {command} --version")
    return lines[0]


def key(expanded, version):
    digest = hashlib.sha256()
    digest.update(expanded.encode())
    digest.update(b"\n")
    digest.update(version.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, root="build/cache"):
        self.root = Path(root)

    def path(self, name):
        return self.root / name[:2] / f"{name}.json"

    def get(self, name):
        """Return the stored values, or None if absent or not this key's."""
        path = self.path(name)
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError):
            return None
        if not isinstance(entry, dict) or entry.get("key") != name:
            return None
        values = entry.get("values")
        if not isinstance(values, dict):
            return None
        return values

    def put(self, name, values):
        path = self.path(name)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"key": name, "values": values}))
        temporary.replace(path)

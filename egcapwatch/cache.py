# Result cache keyed by the expanded deck

import hashlib
import json
import os
import re
import shlex
import subprocess
from contextlib import contextmanager
from functools import lru_cache
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)


class ExpandError(Exception):
    pass


_files = {}
_scope = None


class _Scope:
    def __init__(self):
        self.signatures = {}


@contextmanager
def files_unchanged():
    """Take every file as unchanged inside, once it has been looked at.

    Each file is stat'ed once inside the outermost block, so a memo whose files
    were checked there is not checked again. Nothing may write an input inside.
    """
    global _scope
    outer = _scope
    if outer is None:
        _scope = _Scope()
    try:
        yield
    finally:
        _scope = outer


def signature(path):
    path = str(path)
    if _scope is not None and path in _scope.signatures:
        return _scope.signatures[path]
    status = os.stat(path)
    found = (path, status.st_mtime_ns, status.st_size)
    if _scope is not None:
        _scope.signatures[path] = found
    return found


def unchanged(signatures):
    """True where every file still has the signature that it was read under."""
    try:
        return all(signature(path) == (path, time, size) for path, time, size in signatures)
    except OSError:
        return False


class Memo:
    """Values read from files, each kept while none of its files has changed.

    A value that was found or checked inside the current files_unchanged() block
    is returned without a look at its files. Only values go in, never errors.
    """

    def __init__(self):
        self.entries = {}

    def get(self, key):
        entry = self.entries.get(key)
        if entry is None:
            return None
        value, signatures, scope = entry
        if scope is not None and scope is _scope:
            return value
        if not unchanged(signatures):
            del self.entries[key]
            return None
        self.entries[key] = (value, signatures, _scope)
        return value

    def put(self, key, value, signatures):
        self.entries[key] = (value, tuple(signatures), _scope)
        return value

    def clear(self):
        self.entries.clear()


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


def expand(text, base=Path("."), depth=0, reached=None, named=None):
    """Inline every .include and .lib file that the text reaches.

    reached gets the signature of every file read, and named every include word
    that holds a variable, with the path that it stood for.
    """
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
        if named is not None and "$" in words[0]:
            named.append((words[0], str(path)))
        if not path.is_absolute():
            path = base / path
        if not path.is_file():
            raise ExpandError(f"included file not found: {path}")
        section = words[1] if match.group(1).lower() == "lib" else None
        inlined, below, variables = _inlined(path, section, depth)
        if reached is not None:
            reached.extend(below)
        if named is not None:
            named.extend(variables)
        out.append(f"* begin {line.strip()}")
        out.append(inlined)
        out.append(f"* end {line.strip()}")
    return "\n".join(out)


def still_named(named):
    """True where every include word with a variable still names the same path."""
    return all(os.path.expandvars(word) == path for word, path in named)


_inlines = Memo()


def _inlined(path, section, depth):
    """One included file or library section, expanded, with what it reached and named.

    Every file and library section is expanded once while nothing below it changes,
    although each deck head that includes it is expanded on its own. The path as
    written is part of the key because the includes below it are found from its
    folder, which a link can make another than the file's own.
    """
    resolved = str(path.resolve())
    key = (str(path), resolved, section, depth)
    stored = _inlines.get(key)
    if stored is not None and still_named(stored[2]):
        return stored
    body = _read(resolved)
    below, named = [signature(resolved)], []
    if section is not None:
        body = "\n".join(_section(body, section, path))
    inlined = expand(body, path.parent, depth + 1, below, named)
    return _inlines.put(key, (inlined, tuple(below), tuple(named)), below)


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

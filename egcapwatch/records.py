# Measured records

import json
import re
from pathlib import Path

COMMITTED = Path("results")
FRESH = Path("build") / "results"
FIELDS = ("config", "cell", "key", "temperature_outside", "capacitance_only",
          "capacitance", "arcs")
KEY = re.compile(r"^[0-9a-f]{64}$")

# Search and run bookkeeping that a record does not keep
RAW_FIELDS = ("seconds",)
RAW_ARC_FIELDS = ("points",)
RAW_CONSTRAINT_FIELDS = ("probes", "runs")


class RecordError(Exception):
    pass


def committed_path(config_name, cell, root="."):
    return Path(root) / COMMITTED / config_name / f"{cell}.json"


def fresh_path(config_name, cell, root="."):
    return Path(root) / FRESH / config_name / f"{cell}.json"


def located(config_name, cell, root="."):
    """The fresh record where this tree has characterised the pair, else the committed one."""
    fresh = fresh_path(config_name, cell, root)
    return fresh if fresh.is_file() else committed_path(config_name, cell, root)


def line_of(text, name):
    """Line of the first member called name in a JSON text, else 1."""
    for number, line in enumerate(text.splitlines(), 1):
        if f'"{name}":' in line:
            return number
    return 1


def read(path, config_name=None, cell=None):
    """One record, checked for every field that the writer and the checks read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record") from None
    except OSError as error:
        raise RecordError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} line {error.lineno}: {error.msg}") from None
    if not isinstance(record, dict):
        raise RecordError(f"{path} line 1: a record is a JSON object")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        raise RecordError(f"{path} line 1: no {', '.join(missing)}")
    if "area" in record:
        raise RecordError(f"{path} line {line_of(text, 'area')}: a record keeps no area; the"
                          " library takes it from the kit's LEF")
    for name, wanted in (("config", config_name), ("cell", cell)):
        if wanted is not None and record[name] != wanted:
            raise RecordError(f"{path} line {line_of(text, name)}: {name} {record[name]!r},"
                              f" expected {wanted!r}")
    if not isinstance(record["key"], str) or not KEY.match(record["key"]):
        raise RecordError(f"{path} line {line_of(text, 'key')}: the key is not a SHA-256")
    if not isinstance(record["capacitance"], dict) or not record["capacitance"]:
        raise RecordError(f"{path} line {line_of(text, 'capacitance')}: no capacitance")
    for pin, values in record["capacitance"].items():
        edges = values.get("switching_bounded") if isinstance(values, dict) else None
        if not isinstance(edges, dict) or not all(
                isinstance(edges.get(edge), (int, float)) and not isinstance(edges[edge], bool)
                for edge in ("rise", "fall")):
            raise RecordError(f"{path} line {line_of(text, pin)}: pin {pin} has no bounded"
                              " rise and fall charge")
    if not isinstance(record["arcs"], dict) or (not record["capacitance_only"]
                                                and not record["arcs"]):
        raise RecordError(f"{path} line {line_of(text, 'arcs')}: no delay arcs")
    if "latch" in record["cell"] and not record["capacitance_only"] and not record.get(
            "constraints"):
        raise RecordError(f"{path} line 1: no constraints")
    return record


def load(config_name, cell, root="."):
    """The record that a merge takes for the pair, fresh or committed."""
    return read(located(config_name, cell, root), config_name, cell)


def measured(record):
    """The record without its search and run bookkeeping."""
    kept = {name: value for name, value in record.items() if name not in RAW_FIELDS}
    kept["arcs"] = {name: {field: value for field, value in arc.items()
                           if field not in RAW_ARC_FIELDS}
                    for name, arc in record.get("arcs", {}).items()}
    if "constraints" in record:
        kept["constraints"] = {kind: {field: value for field, value in constraint.items()
                                      if field not in RAW_CONSTRAINT_FIELDS}
                               for kind, constraint in record["constraints"].items()}
    return kept


def dump(value, level=0):
    """JSON with a table row, an index or a miss list on one line each."""
    pad = " " * (level + 1)
    if isinstance(value, dict) and value:
        items = [f"{pad}{json.dumps(name)}: {dump(item, level + 1)}"
                 for name, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * level + "}"
    if isinstance(value, list) and value and all(isinstance(row, list) for row in value):
        rows = [f"{pad}{json.dumps(row)}" for row in value]
        return "[\n" + ",\n".join(rows) + "\n" + " " * level + "]"
    return json.dumps(value)


def write(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(dump(record) + "\n")
    temporary.replace(path)

# Kit reader

import hashlib
import json
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from . import cache

CELL_PREFIX = "sky130_fd_sc_hd__"
LIBRARY = "sky130_fd_sc_hd"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURE_RANGE = (-40.0, 125.0)

PIN_ATTRIBUTES = (
    "direction", "function", "related_power_pin", "related_ground_pin",
    "capacitance", "rise_capacitance", "fall_capacitance",
    "isolation_cell_data_pin", "isolation_cell_enable_pin",
    "level_shifter_data_pin", "level_shifter_enable_pin", "input_voltage_range",
    "power_down_function", "max_transition", "max_capacitance", "clock",
    "input_signal_level",
)
CELL_ATTRIBUTES = (
    "area", "is_isolation_cell", "always_on", "is_level_shifter",
    "level_shifter_type", "input_voltage_range", "output_voltage_range",
    "cell_footprint", "driver_waveform_rise", "driver_waveform_fall",
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
          "rise_constraint", "fall_constraint")


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_dir():
    return pdk_root() / "sky130A" / "libs.ref" / LIBRARY


def liberty_path(stem):
    return kit_dir() / "lib" / f"{stem}.lib"


def netlist_path():
    return kit_dir() / "spice" / f"{LIBRARY}.spice"


def lef_path():
    return kit_dir() / "lef" / f"{LIBRARY}.lef"


def process_of(stem):
    match = re.fullmatch(rf"{LIBRARY}__([a-z]{{2}})_(n?\d+)C_(\d)v(\d+)", stem)
    if not match or match.group(1) not in PROCESSES:
        raise KitError(f"cannot read a process from the Liberty name {stem!r}")
    return match.group(1)


def temperature_outside(temp):
    low, high = TEMPERATURE_RANGE
    return temp < low or temp > high


# Liberty values

def plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return [value.value, str(value.unit)]
    if isinstance(value, list):
        return [plain(v) for v in value]
    return value


def number(value):
    value = plain(value)
    if isinstance(value, str):
        value = value.strip()
    return float(value)


def numbers(text):
    return [float(x) for x in str(plain(text)).replace("\\", " ").split(",") if x.strip()]


def table(group):
    index_1 = numbers(group.get_attribute("index_1")[0]) if "index_1" in group else []
    index_2 = numbers(group.get_attribute("index_2")[0]) if "index_2" in group else []
    rows = [numbers(row) for row in plain(group.get_attribute("values"))]
    return {"template": plain(group.args[0]) if group.args else None,
            "index_1": index_1, "index_2": index_2, "values": rows}


def read_header(lib):
    header = {"name": plain(lib.args[0])}
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                "pulling_resistance_unit", "delay_model", "default_operating_conditions"):
        header[key] = plain(lib.get_attribute(key))
    header["capacitive_load_unit"] = plain(lib.get_attribute("capacitive_load_unit"))
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process"):
        header[key] = number(lib.get_attribute(key))

    conditions = lib.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"expected one operating_conditions group, found {len(conditions)}")
    header["operating_conditions"] = {
        "name": plain(conditions[0].args[0]),
        "voltage": number(conditions[0]["voltage"]),
        "temperature": number(conditions[0]["temperature"]),
        "process": number(conditions[0]["process"]),
    }

    voltage_map = {}
    for value in lib.get_attributes("voltage_map"):
        name, volts = plain(value)
        voltage_map[str(name)] = float(volts)
    header["voltage_map"] = voltage_map

    # Read the driver ramp as full-swing time per unit of slew
    waveforms = lib.get_groups("normalized_driver_waveform")
    ramp = None
    for waveform in waveforms:
        shape = table(waveform)
        if shape["index_2"][-1] != 1.0 or shape["index_2"][0] != 0.0:
            raise KitError("driver waveform does not span 0 to 1 of the swing")
        ratios = [row[-1] / slew for slew, row in zip(shape["index_1"], shape["values"])]
        if max(ratios) - min(ratios) > 1e-5 * max(ratios):
            raise KitError("driver waveform is not a straight ramp in the slew")
        ramp = sum(ratios) / len(ratios)
    header["ramp_per_slew"] = ramp
    return header


def read_cell(group):
    cell = {"name": plain(group.args[0])}
    for key in CELL_ATTRIBUTES:
        if key in group:
            cell[key] = plain(group.get_attribute(key))
    cell["area"] = number(cell["area"])
    cell["pg_pins"] = {}
    for pg in group.get_groups("pg_pin"):
        cell["pg_pins"][plain(pg.args[0])] = {
            key: plain(pg.get_attribute(key)) for key in
            ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")
            if key in pg}
    cell["pins"] = {}
    for pin in group.get_groups("pin"):
        record = {key: plain(pin.get_attribute(key)) for key in PIN_ATTRIBUTES if key in pin}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if key in record:
                record[key] = number(record[key])
        arcs = []
        for timing in pin.get_groups("timing"):
            arc = {key: plain(timing.get_attribute(key)) for key in
                   ("related_pin", "timing_sense", "timing_type", "when")
                   if key in timing}
            arc["tables"] = {name: table(timing.get_group(name))
                             for name in TABLES if timing.get_groups(name)}
            arcs.append(arc)
        record["timing"] = arcs
        cell["pins"][plain(pin.args[0])] = record
    for latch in group.get_groups("latch"):
        cell["latch"] = {key: plain(latch.get_attribute(key)) for key in
                         ("enable", "data_in") if key in latch}
        cell["latch"]["variables"] = [plain(name) for name in latch.args]
    return cell


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def load_liberty(stem, cells, cache_dir="build/kit"):
    """Return the header and the named cells of a shipped Liberty file."""
    path = liberty_path(stem)
    if not path.is_file():
        raise KitError(f"shipped Liberty not found: {path}")
    # Key the stored facts by the Liberty file and by this reader
    digest = hashlib.sha256((file_digest(path) + file_digest(__file__)).encode()).hexdigest()
    cache = Path(cache_dir) / f"{stem}.json"
    try:
        stored = json.loads(cache.read_text())
    except (OSError, ValueError):
        stored = None
    if not isinstance(stored, dict) or stored.get("digest") != digest:
        stored = None
    elif set(cells) <= set(stored["cells"]):
        return stored

    cells = list(dict.fromkeys(list(cells) + list(stored["cells"] if stored else [])))
    lib = parse_liberty(path.read_text())
    found = {plain(g.args[0]): g for g in lib.get_groups("cell")}
    missing = [c for c in cells if c not in found]
    if missing:
        raise KitError(f"cell not in {path.name}: {', '.join(missing)}")
    data = {"digest": digest, "stem": stem, "header": read_header(lib),
            "cells": {c: read_cell(found[c]) for c in cells}}

    cache.parent.mkdir(parents=True, exist_ok=True)
    temporary = cache.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    temporary.replace(cache)
    return data


# SPICE netlist

_netlists = cache.Memo()


def netlist_lines(path):
    """The netlist's lines and the first line of every subcircuit, by name."""
    where = os.path.abspath(path)
    stored = _netlists.get(where)
    if stored is not None:
        return stored
    signature = cache.signature(where)
    lines = Path(where).read_text().splitlines()
    starts = {}
    for number_, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            starts.setdefault(fields[1], number_)
    return _netlists.put(where, (lines, starts), [signature])


def read_subckt(name, path=None):
    """Return (ports, lines) of one subcircuit of the kit netlist."""
    path = Path(path) if path else netlist_path()
    lines, starts = netlist_lines(path)
    start = starts.get(name)
    if start is None:
        raise KitError(f"subcircuit {name} not found in {path}")
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        word = line.strip().lower()
        if word.startswith(".ends"):
            return ports, body
        if word.startswith(".subckt"):
            break
        if line.strip() and not line.startswith("*"):
            body.append(line)
    raise KitError(f"subcircuit {name} has no .ends in {path}")


def parse_device(line):
    fields = line.split()
    name = fields[0]
    if not name.upper().startswith("X") or len(fields) < 6:
        raise KitError(f"unexpected device line: {line}")
    drain, gate, source, bulk, model = fields[1:6]
    params = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise KitError(f"device without {key}: {line}")
        spice_number(params[key])
    return {"name": name, "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, "params": params}


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)",
                         text.strip())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix.startswith("mil"):
        return value * 25.4e-6
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return value * scale[key]
    if suffix:
        raise KitError(f"unknown SPICE suffix in {text!r}")
    return value


def check_ports(cell, ports):
    liberty = set(cell["pins"]) | set(cell["pg_pins"])
    spice = set(ports)
    only_liberty = sorted(liberty - spice)
    only_spice = sorted(spice - liberty)
    if only_liberty or only_spice:
        raise KitError(f"{cell['name']}: pins differ between Liberty and SPICE"
                       f" (Liberty only: {only_liberty or 'none'},"
                       f" SPICE only: {only_spice or 'none'})")


# LEF

def lef_area(name, path=None):
    path = Path(path) if path else lef_path()
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["MACRO"]:
            inside = len(fields) > 1 and fields[1] == name
        elif inside and fields[:1] == ["SIZE"]:
            try:
                if len(fields) < 4 or fields[2] != "BY":
                    raise ValueError
                return round(float(fields[1]) * float(fields[3]), 6)
            except ValueError:
                raise KitError(f"unreadable SIZE for {name}: {line.strip()}") from None
    raise KitError(f"no SIZE for {name} in {path}")

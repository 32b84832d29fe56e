# Run configurations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

CONFIG_DIR = Path("configs")
CELLS_FILE = CONFIG_DIR / "cells.toml"
KEYS = {"liberty", "models", "ngspice", "capacitance", "constraints"}
NGSPICE_KEYS = {"options", "method", "startup"}
KIT_STARTUP = "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"


class ConfigError(Exception):
    pass


@dataclass
class Config:
    name: str
    liberty: str
    process: str
    models: str
    section: str
    options: dict
    method: str
    window: float
    header: dict
    cells: dict
    startup: str = ""
    startup_text: str = ""
    constraint_rounds: int = None

    @property
    def vdd(self):
        return self.header["operating_conditions"]["voltage"]

    @property
    def temp(self):
        return self.header["operating_conditions"]["temperature"]

    @property
    def voltage_map(self):
        return self.header["voltage_map"]

    def volts(self, voltage_name):
        if voltage_name not in self.voltage_map:
            raise ConfigError(f"{self.name}: no voltage_map entry {voltage_name}")
        return self.voltage_map[voltage_name]

    def option_line(self):
        words = [f"{key}={value}" for key, value in self.options.items()]
        return " ".join(words + [f"method={self.method}"])


def sample(path=CELLS_FILE):
    """The fixed sample of cells, in order, with their settings."""
    data = tomllib.loads(Path(path).read_text())
    cells = data.get("cell", [])
    if not cells:
        raise ConfigError(f"{path}: no [[cell]] entries")
    for entry in cells:
        unknown = set(entry) - {"name", "capacitance_only"}
        if "name" not in entry or unknown:
            raise ConfigError(f"{path}: a [[cell]] needs a name and knows only"
                              f" capacitance_only, not {sorted(unknown)}")
    return {entry["name"]: entry for entry in cells}


def library_cells(path=CELLS_FILE):
    """Cells of the sample that the written library holds, with their arcs."""
    return [name for name, entry in sample(path).items() if not entry.get("capacitance_only")]


def load(name, cells=None, directory=CONFIG_DIR, kit_cache="build/kit"):
    path = Path(directory) / f"{name}.toml"
    if not path.is_file():
        raise ConfigError(f"no run configuration {path}")
    data = tomllib.loads(path.read_text())
    unknown = set(data) - KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    try:
        stem = data["liberty"]
        models = os.path.expandvars(data["models"]["library"])
        section = data["models"]["section"]
        window = float(data["capacitance"]["window_ns"]) * 1e-9
        engine = data["ngspice"]
        options = dict(engine["options"])
        method = engine["method"]
    except KeyError as missing:
        raise ConfigError(f"{path}: missing key {missing}") from None
    unknown = set(engine) - NGSPICE_KEYS
    if unknown:
        raise ConfigError(f"{path}: unknown [ngspice] keys {sorted(unknown)}")
    if not options or method not in ("gear", "trap"):
        raise ConfigError(f"{path}: [ngspice] needs options and a method of gear or trap")
    if "$" in models or not Path(models).is_file():
        raise ConfigError(f"{path}: model library not found: {models}")
    if window <= 0:
        raise ConfigError(f"{path}: capacitance window must be positive")

    # Split rounds of the latch's constraint breakpoints, where a configuration caps them
    constraints = data.get("constraints", {})
    if set(constraints) - {"refine_rounds", "reason"}:
        raise ConfigError(f"{path}: unknown [constraints] keys"
                          f" {sorted(set(constraints) - {'refine_rounds', 'reason'})}")
    rounds = constraints.get("refine_rounds")
    if rounds is not None and (isinstance(rounds, bool) or not isinstance(rounds, int)
                               or rounds < 0 or not constraints.get("reason")):
        raise ConfigError(f"{path}: [constraints] refine_rounds must be a whole number of at"
                          f" least 0, with a reason")

    # Read the start-up file that every run folder gets as .spiceinit
    startup = os.path.expandvars(engine.get("startup", KIT_STARTUP))
    try:
        if "$" in startup:
            raise OSError("unset variable")
        startup_text = Path(startup).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: ngspice start-up file {startup} is unreadable"
                          f" ({error})") from None

    cells = list(cells if cells is not None else sample())
    data_kit = kit.load_liberty(stem, cells, kit_cache)
    return Config(name=name, liberty=stem, process=kit.process_of(stem), models=models,
                  section=section, options=options, method=method, window=window,
                  header=data_kit["header"],
                  cells={c: data_kit["cells"][c] for c in cells},
                  startup=startup, startup_text=startup_text, constraint_rounds=rounds)

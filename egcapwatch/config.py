# Run configurations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit

CONFIG_DIR = Path("configs")
CELLS_FILE = CONFIG_DIR / "cells.toml"
KEYS = {"liberty", "models", "ngspice", "capacitance"}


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
        words = [f"{k}={v}" for k, v in self.options.items()]
        return " ".join(words + [f"method={self.method}"])


def sample(path=CELLS_FILE):
    """The fixed sample of cells, in order, with their settings."""
    data = tomllib.loads(Path(path).read_text())
    cells = data.get("cell", [])
    if not cells:
        raise ConfigError(f"{path}: no [[cell]] entries")
    return {entry["name"]: entry for entry in cells}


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
        engine = data.get("ngspice", {})
    except KeyError as missing:
        raise ConfigError(f"{path}: missing key {missing}") from None
    if "$" in models or not Path(models).is_file():
        raise ConfigError(f"{path}: model library not found: {models}")
    if window <= 0:
        raise ConfigError(f"{path}: capacitance window must be positive")

    cells = list(cells if cells is not None else sample())
    data_kit = kit.load_liberty(stem, cells, kit_cache)
    return Config(name=name, liberty=stem, process=kit.process_of(stem), models=models,
                  section=section, options=dict(engine.get("options", {})),
                  method=engine.get("method", "trap"), window=window,
                  header=data_kit["header"],
                  cells={c: data_kit["cells"][c] for c in cells})

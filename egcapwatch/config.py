# Run configurations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit, waveform

CONFIG_DIR = Path("configs")
CELLS_FILE = CONFIG_DIR / "cells.toml"
SAMPLE_FILE = CONFIG_DIR / "sample.toml"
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
    waveform: tuple = None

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


def cell_entries(path=CELLS_FILE):
    """The cells of every configuration, in order, with their settings."""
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
    """Cells that the written library holds, with their arcs."""
    return [name for name, entry in cell_entries(path).items() if not entry.get("capacitance_only")]


def line_of(text, value, occurrence=1):
    """Line number of the given occurrence of a quoted value in a TOML text, else 0.

    Basic and literal strings both count, and comment lines do not.
    """
    seen = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#"):
            continue
        seen += line.count(f'"{value}"') + line.count(f"'{value}'")
        if seen >= occurrence:
            return number
    return 0


@dataclass
class Sample:
    """The configurations that are written and the pairs that CI characterises afresh."""
    configurations: list
    pairs: list
    path: Path
    lines: dict

    def where(self, config_name, cell):
        return f"{self.path} line {self.lines[(config_name, cell)]}"

    def every_pair(self, cells):
        return [(config_name, cell) for config_name in self.configurations for cell in cells]


def sample(path=SAMPLE_FILE, cells_path=CELLS_FILE, directory=CONFIG_DIR):
    """The CI sample: every configuration and the pairs of configuration and cell in it.

    Every named configuration needs its file, every cell must be in the cell list,
    and the pairs must hold every cell and every configuration once at least.
    """
    path = Path(path)
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except OSError as error:
        raise ConfigError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    unknown = set(data) - {"configurations", "sample"}
    if unknown:
        raise ConfigError(f"{path}: unknown keys {sorted(unknown)}")
    names = data.get("configurations")
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise ConfigError(f"{path} line {line_of(text, 'configurations') or 1}: configurations"
                          " must be a list of names")
    known_cells = cell_entries(cells_path)
    for number, name in enumerate(names):
        if not (Path(directory) / f"{name}.toml").is_file():
            raise ConfigError(f"{path} line {line_of(text, name)}: no run configuration"
                              f" {Path(directory) / f'{name}.toml'}")
        if name in names[:number]:
            raise ConfigError(f"{path} line {line_of(text, name, 2)}: {name} is named twice")

    # Read the pairs, each with the line that names it
    pairs, lines, seen = [], {}, {}
    groups = data.get("sample", [])
    if not isinstance(groups, list) or not groups:
        raise ConfigError(f"{path}: no [[sample]] entries")
    for group in groups:
        if set(group) != {"config", "cells"} or not isinstance(group["cells"], list):
            raise ConfigError(f"{path}: a [[sample]] holds a config and a list of cells,"
                              f" not {sorted(group)}")
        config_name = group["config"]
        seen[config_name] = seen.get(config_name, 0) + 1
        if config_name not in names:
            raise ConfigError(f"{path} line {line_of(text, config_name, seen[config_name])}: sample"
                              f" configuration {config_name} is not one of {names}")
        for cell in group["cells"]:
            seen[cell] = seen.get(cell, 0) + 1
            where = f"{path} line {line_of(text, cell, seen[cell])}"
            if cell not in known_cells:
                raise ConfigError(f"{where}: cell {cell} is not in {cells_path}")
            if (config_name, cell) in lines:
                raise ConfigError(f"{where}: {config_name} {cell} is named twice")
            lines[(config_name, cell)] = line_of(text, cell, seen[cell])
            pairs.append((config_name, cell))

    # Hold every cell and every configuration
    for cell in known_cells:
        if cell not in {cell for _, cell in pairs}:
            cells_text = Path(cells_path).read_text()
            raise ConfigError(f"{cells_path} line {line_of(cells_text, cell)}: {path} holds no"
                              f" pair of {cell}")
    for name in names:
        if name not in {name for name, _ in pairs}:
            raise ConfigError(f"{path} line {line_of(text, name)}: the sample holds no pair of"
                              f" {name}")
    return Sample(configurations=list(names), pairs=pairs, path=path, lines=lines)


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

    # Read the driver edge that every arc and capacitance deck shares
    try:
        points = tuple(waveform.read(Path(directory) / "waveform.toml"))
    except waveform.WaveformError as error:
        raise ConfigError(str(error)) from None

    cells = list(cells if cells is not None else cell_entries())
    data_kit = kit.load_liberty(stem, cells, kit_cache)
    return Config(name=name, liberty=stem, process=kit.process_of(stem), models=models,
                  section=section, options=options, method=method, window=window,
                  header=data_kit["header"],
                  cells={c: data_kit["cells"][c] for c in cells},
                  startup=startup, startup_text=startup_text, constraint_rounds=rounds,
                  waveform=points)

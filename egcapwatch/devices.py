# Model cards and the Miller-free gate sum

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import cache as cache_module, cells, kit, session

EPSILON0 = 8.8541878128e-12
FEMTO = 1e-15
CARD_PARAMETERS = ("toxe", "cgso", "cgdo", "dlc", "epsrox", "lmin", "lmax", "wmin", "wmax")
DEVICE_PARAMETERS = ("w", "l", "nf", "m")
OPTION = re.compile(r"^\s*\.options?\b(.*)$", re.IGNORECASE)
SCALE = re.compile(r"\bscale\s*=\s*(\S+)", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
MARKER = re.compile(r"^@(card|end)\s+(\d+)$")
HEADER = re.compile(r"^BSIM4\w* models \(.*\)$")


class DeviceError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Size:
    """A device size as the kit netlist writes it, before the library's scale."""
    model: str
    w: float
    l: float
    nf: float = 1.0

    @property
    def key(self):
        return f"{self.model} w={self.w:.9g} l={self.l:.9g} nf={self.nf:g}"


def _number(text, line):
    try:
        return float(f"{kit.spice_number(text):.9g}")
    except kit.KitError:
        raise DeviceError(f"unreadable number {text!r} in: {line}") from None


# Kit netlist devices

def netlist_devices(name, netlist=None):
    """Every device of a subcircuit with its size, multiplier and terminals."""
    ports, body = kit.read_subckt(name, netlist)
    found = []
    for line in body:
        device = kit.parse_device(line)
        params = device["params"]
        unknown = sorted(set(params) - set(DEVICE_PARAMETERS))
        if unknown:
            raise DeviceError(f"{name} {device['name']}: parameter {', '.join(unknown)}"
                              f" is not read for the gate sum: {line.strip()}")
        size = Size(device["model"], _number(params["w"], line), _number(params["l"], line),
                    _number(params.get("nf", "1"), line))
        multiplier = _number(params.get("m", "1"), line)
        if size.w <= 0 or size.l <= 0 or size.nf < 1 or multiplier <= 0:
            raise DeviceError(f"{name} {device['name']}: unusable size: {line.strip()}")
        found.append(dict(device, size=size, multiplier=multiplier))
    return ports, found


def gate_devices(name, pin, netlist=None):
    ports, found = netlist_devices(name, netlist)
    if pin not in ports:
        raise DeviceError(f"{name} has no port {pin}")
    gated = [device for device in found if device["gate"] == pin]
    if not gated:
        raise DeviceError(f"{name}: no device has its gate on {pin}")
    return gated


def sizes(names, netlist=None):
    """The distinct sizes that the named cells use, in a fixed order."""
    found = set()
    for name in names:
        found.update(device["size"] for device in netlist_devices(name, netlist)[1])
    return sorted(found)


# Card deck

def deck_text(config, sizes_):
    lines = [f"* egcapwatch model cards at {config.name}",
             f'.lib "{config.models}" {config.section}',
             f".temp {config.temp:g}",
             "vgate gate 0 0"]
    for index, size in enumerate(sizes_, 1):
        fingers = f" nf={size.nf:g}" if size.nf != 1 else ""
        lines.append(f"x{index} 0 gate 0 0 {size.model} w={size.w:.9g} l={size.l:.9g}{fingers}")

    # Read the bin's card with showmod on the BSIM4 instance inside the kit's subcircuit.
    # In ngspice 45 a model parameter such as toxe cannot be printed through the instance
    # (@m.x1.msky130_fd_pr__nfet_01v8[toxe] is "no such parameter"), and its instance cgso
    # already holds the fringe and the width, so only w and l are read that way.
    lines += [".control", "set num_threads=1", "op"]
    for index, size in enumerate(sizes_, 1):
        device = f"m.x{index}.m{size.model}"
        lines += [f"echo @card {index}",
                  f"showmod {device} : {' '.join(CARD_PARAMETERS)}",
                  f"let w{index} = @{device}[w]",
                  f"let l{index} = @{device}[l]",
                  f"echo @size $&w{index} $&l{index}",
                  f"echo @end {index}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def library_scale(expanded):
    """The length scale that the model library sets, 1 where it sets none."""
    found = set()
    for line in expanded.splitlines():
        option = OPTION.match(line)
        if option:
            found.update(_number(value, line) for value in SCALE.findall(option.group(1)))
    if len(found) > 1:
        raise DeviceError(f"the model library sets more than one scale: {sorted(found)}")
    return found.pop() if found else 1.0


def _value(text, origin, number, line):
    if not NUMBER.fullmatch(text):
        raise DeviceError(f"{origin}: unparsed line {number}: {line.strip()!r}")
    value = float(text)
    if not math.isfinite(value):
        raise DeviceError(f"{origin}: unparsed line {number}: {line.strip()!r}")
    return value


def marked_blocks(text, marker, wanted, origin, error):
    """{key: [(line number, line)]} of every block between a start and an end marker.

    The marker's first group is the start word or end, its second the key. A failure
    line anywhere, a key not wanted or seen twice, a crossed or unfinished block each
    raise error.
    """
    blocks = {}
    current = word = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        found = marker.match(stripped)
        if found:
            kind, key = found.group(1), found.group(2)
            if kind != "end":
                if current is not None or key not in wanted or key in blocks:
                    raise error(f"{origin}: unexpected {kind} marker at line {number}")
                current, word = key, kind
                blocks[key] = []
            elif key != current:
                raise error(f"{origin}: end of {word or 'block'} {key} inside"
                            f" {word or 'block'} {current}")
            else:
                current = None
            continue
        if session.FAILURE.search(stripped):
            raise error(f"{origin}: ngspice reports: {stripped}")
        if current is not None:
            blocks[current].append((number, stripped))
    if current is not None:
        raise error(f"{origin}: {word} {current} did not finish")
    return blocks


def parse(text, sizes_, origin):
    """Cards of every size from one ngspice log, strictly."""
    keys = {str(index): size for index, size in enumerate(sizes_, 1)}
    blocks = marked_blocks(text, MARKER, keys, origin, DeviceError)
    cards = {}
    for index, lines in blocks.items():
        size = keys[index]
        card = cards[size.key] = {}
        for number, stripped in lines:
            fields = stripped.split()
            if not fields or HEADER.match(stripped):
                continue
            if fields[0] == "model" and len(fields) == 2 and "bin" not in card:
                card["bin"] = fields[1]
            elif fields[0] == "@size" and len(fields) == 3 and "w_simulated" not in card:
                card["w_simulated"] = _value(fields[1], origin, number, stripped)
                card["l_simulated"] = _value(fields[2], origin, number, stripped)
            elif fields[0] in CARD_PARAMETERS and len(fields) == 2 and fields[0] not in card:
                card[fields[0]] = _value(fields[1], origin, number, stripped)
            else:
                raise DeviceError(f"{origin}: card {size.key}: unparsed line {number}:"
                                  f" {stripped!r}")
        missing = [name for name in CARD_PARAMETERS + ("bin", "w_simulated", "l_simulated")
                   if name not in card]
        if missing:
            raise DeviceError(f"{origin}: {size.key}: no value for {', '.join(missing)}")
    missing = [size.key for index, size in keys.items() if index not in blocks]
    if missing:
        raise DeviceError(f"{origin}: no card for {', '.join(missing)}")
    return {size.key: cards[size.key] for size in sizes_}


def check_cards(cards, sizes_, scale, origin):
    """Hold ngspice's device size to the netlist's times the scale, inside its bin."""
    for size in sizes_:
        card = cards[size.key]
        width, length = size.w * scale, size.l * scale
        for name, wanted in (("w_simulated", width), ("l_simulated", length)):
            if abs(card[name] - wanted) > 1e-5 * wanted:
                raise DeviceError(f"{origin}: {size.key}: ngspice has {name[0]} = {card[name]:g} m,"
                                  f" the netlist {wanted:g} m at scale {scale:g}")
        per_finger = width / size.nf
        inside = (card["lmin"] * (1 - 1e-9) <= length <= card["lmax"] * (1 + 1e-9)
                  and card["wmin"] * (1 - 1e-9) <= per_finger <= card["wmax"] * (1 + 1e-9))
        if not inside:
            raise DeviceError(f"{origin}: {size.key}: bin {card['bin']} does not hold the size")
        if card["toxe"] <= 0 or card["epsrox"] <= 0:
            raise DeviceError(f"{origin}: {size.key}: toxe or epsrox not positive")
        card["scale"] = scale


def single_run(config, text, run_dir):
    """(log, exit code, deck path) of one deck run in a folder of its own, whose
    .spiceinit is the configuration's start-up file."""
    folder = session.prepare(Path(run_dir), config.startup_text)
    (folder / "deck.sp").write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        code = subprocess.run(session.launcher() + ["ngspice", "-b", "deck.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL).returncode
    return (folder / "ngspice.log").read_text(errors="replace"), code, str(folder / "deck.sp")


def cached_run(config, text, run_dir, store, read, error):
    """What read(log, deck path, expanded deck) makes of one deck, from the cache or one
    ngspice start in a folder of its own."""
    if not config.startup_text:
        raise error(f"{config.name} names no ngspice start-up file")
    store = store or cache_module.Cache()
    expanded = cache_module.expand(text)
    key = cache_module.key(f"* .spiceinit\n{config.startup_text}\n{expanded}",
                           cache_module.ngspice_version())
    stored = store.get(key)
    if stored is None:
        output, code, origin = single_run(config, text, run_dir)
        stored = read(output, origin, expanded)
        if code != 0:
            raise error(f"{origin}: ngspice exited with {code}")
        store.put(key, stored)
    return stored


def read_cards(config, sizes_, run_dir, store=None):
    """{Size.key: card} at one configuration, from one ngspice start or the cache."""
    sizes_ = sorted(set(sizes_))
    if not sizes_:
        raise DeviceError("no device sizes to read")

    def read(output, origin, expanded):
        cards = parse(output, sizes_, origin)
        check_cards(cards, sizes_, library_scale(expanded), origin)
        return cards

    stored = cached_run(config, deck_text(config, sizes_), run_dir, store, read, DeviceError)
    missing = [size.key for size in sizes_ if size.key not in stored]
    if missing:
        raise DeviceError(f"{config.name}: the cached cards lack {', '.join(missing)}")
    return {size.key: stored[size.key] for size in sizes_}


# Equation 4 without the Miller factor

def gate_terms(card, size, multiplier):
    """Overlap and channel parts in fF of one device, from its card."""
    width = size.w * card["scale"]
    length = size.l * card["scale"]
    effective = length - 2 * card["dlc"]
    oxide = card["epsrox"] * EPSILON0 / card["toxe"]
    overlap = multiplier * width * (card["cgso"] + card["cgdo"]) / FEMTO
    channel = multiplier * width * effective * oxide / FEMTO
    return {"w": width, "l": length, "leff": effective, "cox": oxide,
            "overlap": overlap, "channel": channel, "total": overlap + channel}


def equation4(name, pin, cards, netlist=None):
    """The Miller-free gate sum of one pin in fF, with every device's part."""
    parts = []
    for device in gate_devices(name, pin, netlist):
        size = device["size"]
        if size.key not in cards:
            raise DeviceError(f"{name} {pin}: no card for {size.key}")
        card = cards[size.key]
        parts.append({"name": device["name"], "model": size.model, "multiplier":
                      device["multiplier"], "bin": card["bin"],
                      **{parameter: card[parameter] for parameter in
                         ("toxe", "cgso", "cgdo", "dlc", "epsrox")},
                      **gate_terms(card, size, device["multiplier"])})
    return {"sum": sum(part["total"] for part in parts), "devices": parts}


def equation4_sums(config, names, run_dir, store=None, netlist=None):
    """{cell: {pin: equation4 entry}} for every input pin of the named cells."""
    missing = [name for name in names if name not in config.cells]
    if missing:
        raise DeviceError(f"{config.name}: no Liberty cell for {', '.join(missing)}")
    cards = read_cards(config, sizes(names, netlist), run_dir, store)
    return {name: {pin: equation4(name, pin, cards, netlist)
                   for pin in cells.inputs(config.cells[name])}
            for name in names}

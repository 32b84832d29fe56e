# Switch-resistor solver

import math
import re
from dataclasses import dataclass

from . import cells, devices, stages

KELVIN = 273.15
FEMTO = devices.FEMTO
SIZE_TERMS = ("vth0", "u0", "ute")
CARD = (
    tuple(f"{prefix}{name}" for name in SIZE_TERMS for prefix in ("", "l", "w", "p"))
    + ("tnom", "toxe", "epsrox", "cgso", "cgdo", "dlc", "wint", "lint", "ll", "lln", "lw",
       "lwn", "lwl", "wl", "wln", "ww", "wwn", "wwl", "xl", "xw", "dwj", "wlc", "wwc", "wwlc",
       "binunit", "permod", "lmin", "lmax", "wmin", "wmax")
    + tuple(f"{name}{side}" for name in ("cj", "cjsw", "cjswg", "mj", "mjsw", "mjswg", "pb",
                                         "pbsw", "pbswg") for side in ("d", "s"))
    + ("tcj", "tcjsw", "tcjswg", "tpb", "tpbsw", "tpbswg"))
INSTANCE = ("delvto", "ad", "as", "pd", "ps", "w", "l", "nf")
BIASED = (("vth", "vth"), ("biased_delvto", "delvto"))
MARKER = re.compile(r"^@(device|end)\s+(\S+)$")
BANNER = re.compile(r"^BSIM4\w*(?: models)?\b.*$")
# BSIM4 reads a U0 above 1 as cm^2/Vs
U0_IN_CM2 = 1.0


class SolverError(Exception):
    pass


# Card and instance values from ngspice

def probe_name(model, w, l):
    return f"{model}:w={w:.9g}:l={l:.9g}"


def kind_of(model):
    kinds = [kind for kind, word in stages.KINDS if word in model.lower()]
    if len(kinds) != 1:
        raise SolverError(f"{model} is not a single nfet or pfet")
    return kinds[0]


def device_supplies(config, name, netlist=None):
    """{device: supply of the stage that it sits in} of one cell."""
    read = stages.read(name, netlist)
    if name not in config.cells:
        raise SolverError(f"{config.name}: no Liberty cell {name}")
    rails = {pin: config.volts(pg["voltage_name"])
             for pin, pg in config.cells[name]["pg_pins"].items()}
    found = {}
    for stage in stages.stages(read, rails):
        found.update((device, stage.supply) for device in stage.devices)
    missing = [device.name for device in read.devices if device.name not in found]
    if missing:
        raise SolverError(f"{name} {', '.join(missing)}: in no stage")
    return read, found


class Biased:
    """One biased twin of every device size, VBS = 0, |VGS| = VDD and |VDS| = VDD/2, whose
    vth ngspice evaluates with every term of the card."""

    def __init__(self):
        self.paths = {}
        self.lines = []

    def path(self, model, kind, sizes, supply):
        key = (model, sizes, f"{supply:.6g}")
        if key not in self.paths:
            index = len(self.paths) + 1
            node = f"b{index}"
            if kind == "n":
                self.lines += [f"x{node} {node}d {node}g 0 0 {model} {sizes}",
                               f"v{node}g {node}g 0 {supply:.6g}"]
            else:
                self.lines += [f"x{node} {node}d 0 {node}s {node}s {model} {sizes}",
                               f"v{node}s {node}s 0 {supply:.6g}"]
            self.lines.append(f"v{node}d {node}d 0 {supply / 2:.6g}")
            self.paths[key] = f"m.x{node}.m{model}"
        return self.paths[key]


def instance_sizes(device):
    words = [f"w={device.w:.9g}", f"l={device.l:.9g}", f"nf={device.nf:.9g}"]
    return " ".join(words + [f"{key}={value:.9g}" for key, value in device.params])


def card_deck(config, names, probes=(), netlist=None):
    """One deck that prints the bin card, the instance values and the biased vth of every
    device."""
    lines = [f"* egcapwatch solver cards at {config.name}",
             f'.lib "{config.models}" {config.section}',
             f".temp {config.temp:g}"]
    biased = Biased()
    wanted = []
    for index, name in enumerate(names, 1):
        read, supplies = device_supplies(config, name, netlist)
        lines.append(cells.subckt_text(name, netlist))
        lines.append(f"xc{index} {' '.join('0' for _ in read.ports)} {name}")
        wanted += [(name, device.name, f"m.xc{index}.{device.name.lower()}.m{device.model}",
                    biased.path(device.model, device.kind, instance_sizes(device),
                                supplies[device.name]))
                   for device in read.devices]
    for index, (model, w, l) in enumerate(probes, 1):
        lines.append(f"xp{index} 0 0 0 0 {model} w={w:.9g} l={l:.9g}")
        wanted.append(("probe", probe_name(model, w, l), f"m.xp{index}.m{model}",
                       biased.path(model, kind_of(model), f"w={w:.9g} l={l:.9g} nf=1",
                                   config.vdd)))
    lines += biased.lines

    # showmod prints the bin card of an instance, show its own values, and the biased
    # twin's vth is an operating-point value
    lines += [".control", "set num_threads=1", "op"]
    for owner, name, path, twin in wanted:
        lines += [f"echo @device {owner}/{name}", f"showmod {path} : {' '.join(CARD)}",
                  f"show {path} : {' '.join(INSTANCE)}"]
        lines += [f"echo {field} $&@{twin}[{parameter}]" for field, parameter in BIASED]
        lines.append(f"echo @end {owner}/{name}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [(owner, name) for owner, name, _, _ in wanted]


def parse_cards(text, wanted, origin):
    """{(owner, device): values} from one ngspice log, every parameter present."""
    keys = {f"{owner}/{name}": (owner, name) for owner, name in wanted}
    blocks = devices.marked_blocks(text, MARKER, keys, origin, SolverError)
    names = CARD + INSTANCE + tuple(field for field, _ in BIASED)
    found = {}
    for key, lines in blocks.items():
        owner, name = keys[key]
        values = found[keys[key]] = {}
        for number, stripped in lines:
            fields = stripped.split()
            if not fields or BANNER.match(stripped) or (fields[0] == "device"
                                                          and len(fields) == 2):
                continue
            if fields[0] == "model" and len(fields) == 2:
                values.setdefault("bin", fields[1])
                continue
            if len(fields) == 1 and fields[0] in names:
                raise SolverError(f"{origin}: {owner} {name}: missing card parameter"
                                  f" {fields[0]} (ngspice prints no value)")
            if len(fields) != 2 or fields[0] not in names or fields[0] in values:
                raise SolverError(f"{origin}: {owner} {name}: unparsed line {number}:"
                                  f" {stripped!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise SolverError(f"{origin}: {owner} {name}: missing card parameter"
                                  f" {fields[0]} (ngspice prints {fields[1]!r})") from None
            if not math.isfinite(value):
                raise SolverError(f"{origin}: {owner} {name}: {fields[0]} = {value}")
            values[fields[0]] = value
        missing = [item for item in names + ("bin",) if item not in values]
        if missing:
            raise SolverError(f"{origin}: {owner} {name}: missing card parameter"
                              f" {', '.join(missing)}")
        if values["biased_delvto"] != values["delvto"]:
            raise SolverError(f"{origin}: {owner} {name}: the biased twin's delvto"
                              f" {values['biased_delvto']:g} differs from the instance's"
                              f" {values['delvto']:g}")
        if values["vth"] <= 0:
            raise SolverError(f"{origin}: {owner} {name}: vth {values['vth']:g} V is not"
                              " positive")
    missing = [f"{owner} {name}" for owner, name in wanted if (owner, name) not in found]
    if missing:
        raise SolverError(f"{origin}: no values for {', '.join(missing)}")
    return found


def read_cards(config, names, run_dir, probes=(), store=None, netlist=None):
    """{(cell or 'probe', device): card and instance values} at one configuration."""
    text, wanted = card_deck(config, names, probes, netlist)

    def read(output, origin, expanded):
        found = parse_cards(output, wanted, origin)
        return dict({f"{owner}\t{name}": values for (owner, name), values in found.items()},
                    scale=devices.library_scale(expanded))

    stored = devices.cached_run(config, text, run_dir, store, read, SolverError)
    return {(owner, name): dict(stored[f"{owner}\t{name}"], scale=stored["scale"])
            for owner, name in wanted}


# Size terms and temperature

@dataclass(frozen=True)
class Values:
    """One device's first-order values at a configuration, SI units."""
    kind: str
    leff: float
    weff: float
    cox: float
    vt: float
    u0: float
    weffcj: float

    @property
    def gain(self):
        return self.u0 * self.cox * self.weff / self.leff


def need(card, names, where):
    missing = [name for name in names if name not in card]
    if missing:
        raise SolverError(f"{where}: missing card parameter {', '.join(missing)}")


def resolve(card, device, temp, where=None):
    """Bin values of a device resolved for its size and the temperature, with the
    threshold that ngspice evaluates for it.

    Each binned term is P0 + PL/Leff + PW/Weff + PP/(Leff Weff), with Leff and Weff
    as BSIM4 forms them for binning.
    """
    where = where or device.name
    need(card, CARD + ("delvto", "vth", "scale"), where)
    if device.kind not in ("n", "p"):
        raise SolverError(f"{where}: unknown device kind {device.kind!r}")

    # Drawn size in metres, per finger, then the binning lengths
    scale = card["scale"]
    fingers = device.nf
    length = device.l * scale + card["xl"]
    width = device.w * scale / fingers + card["xw"]
    inside = (card["lmin"] * (1 - 1e-9) <= length <= card["lmax"] * (1 + 1e-9)
              and card["wmin"] * (1 - 1e-9) <= width <= card["wmax"] * (1 + 1e-9))
    if not inside:
        raise SolverError(f"{where}: {device.model} w={width:.4g} l={length:.4g} m falls in no"
                          f" bin (card {card.get('bin', '?')} holds w {card['wmin']:.4g} to"
                          f" {card['wmax']:.4g}, l {card['lmin']:.4g} to {card['lmax']:.4g})")
    def shrink(offset, by_length, by_width, by_area, length_power, width_power):
        along = length ** card[length_power]
        across = width ** card[width_power]
        return (card[offset] + card[by_length] / along + card[by_width] / across
                + card[by_area] / (along * across))

    shrink_l = shrink("lint", "ll", "lw", "lwl", "lln", "lwn")
    shrink_w = shrink("wint", "wl", "ww", "wwl", "wln", "wwn")
    junction = shrink("dwj", "wlc", "wwc", "wwlc", "wln", "wwn")
    leff = length - 2 * shrink_l
    weff = width - 2 * shrink_w
    if leff <= 0 or weff <= 0:
        raise SolverError(f"{where}: effective size {weff:.4g} x {leff:.4g} m is not positive")
    unit = 1e-6 if card["binunit"] == 1 else 1.0

    def binned(name):
        return (card[name] + card[f"l{name}"] * unit / leff + card[f"w{name}"] * unit / weff
                + card[f"p{name}"] * unit * unit / (leff * weff))

    # Mobility at the configuration's temperature (BSIM4 tempmod 0); the threshold is the
    # biased twin's vth, which holds the short-channel, narrow-width and halo terms
    tnom = card["tnom"]
    if not 150 < tnom < 500:
        raise SolverError(f"{where}: tnom {tnom} is not a temperature in kelvin")
    ratio = (temp + KELVIN) / tnom
    vt = card["vth"]
    if not math.isfinite(vt) or vt <= 0:
        raise SolverError(f"{where}: vth {vt} V is not a positive threshold")
    u0 = binned("u0")
    if u0 > U0_IN_CM2:
        u0 *= 1e-4
    if u0 <= 0:
        raise SolverError(f"{where}: resolved u0 {u0:.4g} is not positive")
    u0 *= ratio ** binned("ute")
    cox = card["epsrox"] * devices.EPSILON0 / card["toxe"]
    return Values(device.kind, leff, fingers * weff, cox, vt, u0,
                  fingers * (width - 2 * junction))


def resistance(values, vgs, where):
    """R = 1 / (k'(W/L)(VGS - VT)), k' = U0 Cox, of one device; its m is the network's."""
    overdrive = vgs - values.vt
    if overdrive <= 0:
        raise SolverError(f"{where}: VT {values.vt:.3f} V is not below VGS {vgs:.3f} V")
    return 1 / (values.gain * overdrive)


# Capacitances

def gate(card, device, values=None, supply=None):
    """Equation 4 of one device in fF, the gate-drain overlap doubled for the Miller effect.

    With values and supply given, the channel term is scaled by (VDD - VT)/VDD.
    """
    size = devices.Size(device.model, device.w, device.l, device.nf)
    terms = devices.gate_terms(card, size, device.m)
    miller = device.m * terms["w"] * card["cgdo"] / FEMTO
    channel = terms["channel"]
    if values is not None:
        channel *= max(supply - values.vt, 0.0) / supply
    return {"overlap": terms["overlap"] + miller, "channel": channel,
            "total": terms["overlap"] + miller + channel}


def junction(card, side, area, perimeter, weffcj, swing, temp):
    """Equation 7 with the bias correction of equations 8 to 10, reverse-biased by half the
    swing, at the configuration's temperature; in F."""
    rise = temp + KELVIN - card["tnom"]
    reverse = swing / 2
    sidewall = max(perimeter - weffcj, 0.0) if card["permod"] == 1 else perimeter
    total = 0.0
    for kind, size, slope, drop in (("cj", area, "tcj", "tpb"),
                                    ("cjsw", sidewall, "tcjsw", "tpbsw"),
                                    ("cjswg", weffcj, "tcjswg", "tpbswg")):
        grading = kind.replace("cj", "mj")
        built_in = kind.replace("cj", "pb")
        zero_bias = card[f"{kind}{side}"] * (1 + card[slope] * rise)
        potential = card[f"{built_in}{side}"] - card[drop] * rise
        if potential <= 0:
            raise SolverError(f"{kind}{side}: built-in potential {potential:.3g} V at"
                              f" {temp:g} C is not positive")
        total += size * zero_bias * (1 + reverse / potential) ** -card[f"{grading}{side}"]
    return total


def drain(card, device, node, values, swing, temp):
    """Equation 11 of one device on a node in fF: overlap doubled and the junction."""
    total = 0.0
    width = device.w * card["scale"]
    for terminal, side, overlap, area, perimeter in (
            (device.drain, "d", "cgdo", "ad", "pd"), (device.source, "s", "cgso", "as", "ps")):
        if terminal != node:
            continue
        total += 2 * width * card[overlap]
        total += junction(card, side, card[area], card[perimeter], values.weffcj, swing, temp)
    return device.m * total / FEMTO


# Step response of one path

def swing_time(resistance_, capacitance, supply, vt, start, end):
    """Time for the output to move from start to end volts short of its final rail.

    The channel stays saturated until the output has moved by VT, then conducts
    linearly (Uyemura, sections 2.1 and 2.2). vt None is a plain resistor.
    """
    if not 0 < end < start <= supply:
        raise SolverError(f"swing from {start} to {end} V is outside 0 to {supply} V")
    tau = resistance_ * capacitance
    if vt is None:
        return tau * math.log(start / end)
    overdrive = supply - vt
    if overdrive <= 0:
        raise SolverError(f"VT {vt:.3f} V is not below the supply {supply:.3f} V")
    time = 0.0
    if start > overdrive:
        time += 2 * tau * (start - max(end, overdrive)) / overdrive
    if end < overdrive:
        high = min(start, overdrive)
        time += tau * math.log(high * (2 * overdrive - end) / (end * (2 * overdrive - high)))
    return time


def step_times(resistance_, capacitance, supply, vt):
    """(t50, t10-90) of a step input."""
    return (swing_time(resistance_, capacitance, supply, vt, supply, supply / 2),
            swing_time(resistance_, capacitance, supply, vt, 0.9 * supply, 0.1 * supply))


# One cell at one configuration

class Cell:
    def __init__(self, config, name, cards, netlist=None):
        self.config, self.name = config, name
        if name not in config.cells:
            raise SolverError(f"{config.name}: no Liberty cell {name}")
        self.liberty = config.cells[name]
        self.netlist = stages.read(name, netlist)
        self.rails = {pin: config.volts(pg["voltage_name"])
                      for pin, pg in self.liberty["pg_pins"].items()}
        self.stages = stages.stages(self.netlist, self.rails)
        self.devices = {device.name: device for device in self.netlist.devices}
        self.cards = {}
        self.values = {}
        for device in self.netlist.devices:
            key = (name, device.name)
            if key not in cards:
                raise SolverError(f"{name} {device.name}: no card values")
            self.cards[device.name] = cards[key]
            self.values[device.name] = resolve(cards[key], device, config.temp,
                                               f"{name} {device.name}")

    def stage_of(self, node):
        for stage in self.stages:
            if stage.output == node:
                return stage
        raise SolverError(f"{self.name}: {node} is no stage output")

    def resistance(self, device, supply=None):
        supply = supply if supply is not None else self.stage_supply(device)
        return resistance(self.values[device.name], supply,
                          f"{self.name} {device.name}")

    def stage_supply(self, device):
        for stage in self.stages:
            if device.name in stage.devices:
                return stage.supply
        raise SolverError(f"{self.name} {device.name}: in no stage")

    def cin(self, node, scaled_supply=None):
        """Gate load of a node in fF, with the netlist's capacitors on it."""
        parts = []
        for device in self.netlist.devices:
            if device.gate == node:
                values = self.values[device.name] if scaled_supply else None
                parts.append(dict(gate(self.cards[device.name], device, values, scaled_supply),
                                  device=device.name))
        wires = 0.0
        for capacitor in self.netlist.capacitors:
            if node in (capacitor.a, capacitor.b) and capacitor.a != capacitor.b:
                wires += capacitor.value / FEMTO
        return {"total": sum(part["total"] for part in parts) + wires, "devices": parts,
                "capacitors": wires}

    def cout(self, node, swing):
        """Equation 11 of a node in fF."""
        return sum(drain(self.cards[device.name], device, node, self.values[device.name],
                         swing, self.config.temp)
                   for device in self.netlist.devices if node in (device.drain, device.source))

    def load(self, node, external=0.0):
        """What a stage output drives in fF: the gates on it, its own Cout and any load."""
        stage = self.stage_of(node)
        return {"cin": self.cin(node)["total"], "cout": self.cout(node, stage.supply),
                "external": external}

    def sequence_events(self, sequence):
        return stages.events(self.netlist, self.stages, self.rails, sequence,
                             resistance=self.resistance)

    def predict(self, event, external=0.0):
        """Solver figures of one stage event, or the reason it cannot be modelled."""
        stage = self.stage_of(event.output)
        load = self.load(event.output, external)
        result = {"load": load, "supply": stage.supply}
        if event.fighting:
            result["reason"] = (f"ratioed: {', '.join(event.fighting)} still conducting to"
                                " the old rail, outside the switch-resistor model")
            return result
        path = [self.devices[name] for name in event.path]
        try:
            ohms = stages.effective_resistance(path, event.output, {event.rail},
                                               self.resistance)
        except (SolverError, stages.StageError) as error:
            result["reason"] = str(error)
            return result
        if not math.isfinite(ohms):
            raise SolverError(f"{self.name} {event.output}: no path to {event.rail}")
        vt = path_threshold(self.values, path, event.output)
        capacitance = sum(load.values()) * FEMTO
        try:
            t50, t1090 = step_times(ohms, capacitance, stage.supply, vt)
        except SolverError as error:
            result["reason"] = f"{self.name} {event.output}: {error}"
            return result
        result.update(resistance=ohms, vt=vt, t50=t50, t1090=t1090)
        return result


def path_threshold(values, path, output):
    """The highest VT of the conducting devices on the output node, whose drain sees the
    whole swing."""
    outer = [values[device.name].vt for device in path
             if output in (device.drain, device.source)]
    if not outer:
        raise SolverError(f"no conducting device on {output}")
    return max(outer)


def cells_at(config, names, run_dir, store=None, netlist=None):
    cards = read_cards(config, names, run_dir, store=store, netlist=netlist)
    return {name: Cell(config, name, cards, netlist) for name in names}

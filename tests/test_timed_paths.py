# Timed paths: OpenSTA against ngspice

import functools
import importlib.util
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from egcapwatch import cells, config as config_module, kit, session, waveform
from left_out import (LATCH, UNLISTED, library_without, liberty_key, pending_with,
                      pending_without)

ROOT = Path(__file__).resolve().parents[1]
STA = ROOT / "sta"
PENDING = ROOT / "signoff" / "pending"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
LIMIT = 0.10
EDGES = ("rise", "fall")
OPPOSITE = {"rise": "fall", "fall": "rise"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
STA_PROBLEM = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
SPICE_FAILURE = re.compile(r"\berror\b|failed|timestep too small|singular matrix|aborted",
                           re.IGNORECASE)

# One net's wire capacitance, written out as sta/make_spef.py puts it in
CHECKED_NET = "n3"
CHECKED_WIRE_FF = 6.0

# Transient timing of the ngspice chain in seconds
FIRST_EDGE = 1e-9
SETTLE = 10e-9
MAX_STEP = 2e-12
RAIL_SHARE = 0.02


class ReportError(Exception):
    pass


def strict_number(text):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise ReportError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"not a finite number: {text!r}")
    return value


def library(config_name):
    path = ROOT / "liberty" / config_name / f"egcapwatch__{config_name}.lib"
    assert path.is_file(), f"{path} is missing"
    return path


# Chain sources

@functools.cache
def generator():
    spec = importlib.util.spec_from_file_location("chain_spef", STA / "make_spef.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def chain_for(liberty, pending_text, folder):
    """chain.v and chain.spef written into folder for the cells that a library holds."""
    return generator().write_chain(liberty, pending_text, Path(folder) / "chain")


def read_chain(path=STA / "chain.v"):
    """[(cell, instance, {pin: net or constant})] of the structural chain, in order."""
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())
    found = []
    for cell, instance, body in re.findall(r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*?)\)\s*;",
                                           text, re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]+)\s*\)", body))
        if not pins or len(pins) != body.count("."):
            raise ReportError(f"{path}: unreadable connections of {instance}")
        found.append((cell, instance, pins))
    if not found:
        raise ReportError(f"{path}: no cell instances")
    return found


def read_constraints(path=STA / "chain.sdc"):
    """Input transition and output load of the chain, in ns and pF."""
    text = Path(path).read_text()
    slew = re.search(r"^set_input_transition\s+(\S+)\s+\[get_ports in\]$", text, re.MULTILINE)
    load = re.search(r"^set_load\s+(\S+)\s+\[get_ports out\]$", text, re.MULTILINE)
    if not slew or not load:
        raise ReportError(f"{path}: no input transition on in or no load on out")
    return strict_number(slew.group(1)), strict_number(load.group(1))


def read_spef(path=STA / "chain.spef"):
    """{net: {"pins", "caps", "resistors"}} in farads and ohms, from a lumped SPEF."""
    text = Path(path).read_text()
    units = {}
    for kind, scale, unit in re.findall(r"^\*([CR])_UNIT\s+(\S+)\s+(\S+)$", text, re.MULTILINE):
        factors = {"FF": 1e-15, "PF": 1e-12, "OHM": 1.0, "KOHM": 1e3}
        if unit.upper() not in factors:
            raise ReportError(f"{path}: unknown unit {unit}")
        units[kind] = strict_number(scale) * factors[unit.upper()]
    if set(units) != {"C", "R"}:
        raise ReportError(f"{path}: missing *C_UNIT or *R_UNIT")
    nets = {}
    for block in re.findall(r"^\*D_NET .*?^\*END$", text, re.MULTILINE | re.DOTALL):
        lines = block.splitlines()
        name = lines[0].split()[1]
        net = {"pins": [], "caps": [], "resistors": []}
        section = None
        for line in lines[1:-1]:
            fields = line.split()
            if line.startswith("*"):
                if fields[0] in ("*CONN", "*CAP", "*RES"):
                    section = fields[0]
                elif section == "*CONN" and fields[0] in ("*I", "*P"):
                    net["pins"].append(fields[1])
                else:
                    raise ReportError(f"{path}: unread line in {name}: {line!r}")
            elif section == "*CAP" and len(fields) == 3:
                net["caps"].append((fields[1], strict_number(fields[2]) * units["C"]))
            elif section == "*RES" and len(fields) == 4:
                net["resistors"].append((fields[1], fields[2],
                                         strict_number(fields[3]) * units["R"]))
            elif fields:
                raise ReportError(f"{path}: unread line in {name}: {line!r}")
        nets[name] = net
    if not nets:
        raise ReportError(f"{path}: no *D_NET")
    return nets


# OpenSTA runs and reports

def run_sta(liberty, sdf, annotation, folder, chain=(STA / "chain.v", STA / "chain.spef")):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    environment = dict(os.environ, CHAIN_LIBERTY=str(liberty), CHAIN_SDF=str(sdf),
                       CHAIN_READ=annotation, CHAIN_VERILOG=str(chain[0]),
                       CHAIN_SPEF=str(chain[1]))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA / "time.tcl")],
                            cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=300, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (Path(folder) / f"sta_{annotation}.log").write_text(text)
    return result.returncode, text


def steps(text):
    """{step: its lines} of a time.tcl run, with the lines before the first step under ''."""
    found = {"": []}
    current = ""
    for line in text.splitlines():
        if line.startswith("@step "):
            current = line.split(None, 1)[1].strip()
            if current in found:
                raise ReportError(f"step {current} twice")
            found[current] = []
        else:
            found[current].append(line)
    return found


def sta_problems(text):
    """Every warning or error line of a run, named by its step."""
    problems = []
    for step, lines in steps(text).items():
        problems += [f"{step or 'start'}: {line.strip()}" for line in lines
                     if STA_PROBLEM.search(line)]
    return problems


PATH_LINE = re.compile(r"^(?P<numbers>(?:\s+\S+)+?)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)"
                       r" \((?P<what>[^()]*)\)$")
ARRIVAL_LINE = re.compile(r"^\s*(\S+)\s+data arrival time$")


def parse_path(lines, launch):
    """Arrival at out and out's edge of one reported path from in, launched on a given edge."""
    text = "\n".join(lines)
    if "No paths found" in text:
        raise ReportError("OpenSTA found no path")
    if not re.search(r"^Startpoint: in \(", text, re.MULTILINE) or \
            not re.search(r"^Endpoint: out \(", text, re.MULTILINE):
        raise ReportError("the report is not the path from in to out")
    points = []
    arrival = None
    for line in lines:
        if points and points[-1][0] == "out":
            if line.strip():
                match = ARRIVAL_LINE.match(line)
                if match:
                    arrival = strict_number(match.group(1))
                break
            continue
        match = PATH_LINE.match(line)
        if match:
            numbers = [strict_number(word) for word in match.group("numbers").split()]
            points.append((match.group("pin"), match.group("edge"), numbers[-1]))
    if not points or points[0][0] != "in" or points[-1][0] != "out":
        raise ReportError("the path does not run from in to out")
    expected = "^" if launch == "rise" else "v"
    if points[0][1] != expected:
        raise ReportError(f"the path launches on {points[0][1]}, not {expected}")
    if arrival is None:
        raise ReportError("no data arrival time after out")
    if not math.isclose(arrival, points[-1][2], abs_tol=1e-9):
        raise ReportError(f"data arrival {arrival} differs from out's time {points[-1][2]}")
    return {"arrival": arrival, "edge": "rise" if points[-1][1] == "^" else "fall",
            "points": points}


def path_delays(text):
    """{launch edge: parsed path} of a finished time.tcl run."""
    found = steps(text)
    if "done" not in found:
        raise ReportError("the OpenSTA run did not finish")
    delays = {}
    for edge in EDGES:
        if f"report_{edge}" not in found:
            raise ReportError(f"no report_{edge} section")
        delays[edge] = parse_path(found[f"report_{edge}"], edge)
    return delays


def wire_capacitances(lines):
    """{net: (low, high) wire capacitance} in library units from report_net."""
    found = {}
    net = None
    for line in lines:
        match = re.match(r"^Net (\S+)$", line)
        if match:
            net = match.group(1)
            continue
        match = re.match(r"^\s*Wire capacitance: (\S+)$", line)
        if match:
            if net is None:
                raise ReportError(f"wire capacitance outside a net: {line!r}")
            values = [strict_number(value) for value in match.group(1).split("-", 1)]
            found[net] = (values[0], values[-1])
    return found


def annotated_arcs(lines):
    """(total, annotated, not annotated) of report_annotated_delay's last row."""
    rows = [line.split() for line in lines if re.fullmatch(r"\s*\d+\s+\d+\s+\d+\s*", line)]
    if not rows:
        raise ReportError("no total row in report_annotated_delay")
    return tuple(int(value) for value in rows[-1])


# ngspice chain

def path_sense(config, chain):
    """Whether out follows in, from the Liberty function of every cell with its ties."""
    follows = True
    for cell_name, instance, pins in chain:
        cell = config.cells[cell_name]
        outputs = cells.outputs(cell)
        state = {pin: int(net[-1]) for pin, net in pins.items() if net in ("1'b0", "1'b1")}
        driven = [pin for pin in cells.inputs(cell) if pin not in state]
        if len(outputs) != 1 or len(driven) != 1:
            raise ReportError(f"{instance}: needs one driven input and one output")
        sense = cells.sense(cell, driven[0], state)
        follows = follows == (sense == "positive_unate")
    return follows


def deck_text(config, chain, spef, slew_ns, load_pf, sources=("sta/chain.v", "sta/chain.spef")):
    models = Path(config.models).resolve().relative_to(kit.pdk_root().resolve())
    netlist = kit.netlist_path().resolve().relative_to(kit.pdk_root().resolve())
    edge = waveform.Edge(config.waveform, config.header)
    ramp = edge.duration(slew_ns * 1e-9)
    second = FIRST_EDGE + ramp + SETTLE
    end = second + ramp + SETTLE
    stop = end + SETTLE / 10
    lines = [f"* egcapwatch timed path at {config.name}",
             f"* Generated by tests/test_timed_paths.py from {sources[0]}, sta/chain.sdc,"
             f" {sources[1]} and configs/{config.name}.toml.",
             f'.include "pdk/{netlist.as_posix()}"',
             f'.lib "pdk/{models.as_posix()}" {config.section}',
             f".temp {config.temp:g}",
             f".option {config.option_line()}"]

    # Supplies, one a pg pin
    lines += supply_lines(config, [cell_name for cell_name, _, _ in chain])[1]

    # Instances, every pin of an annotated net on its own node
    lines += ["", "* chain"]
    connected = {}
    for cell_name, instance, pins in chain:
        lines.append(instance_line(config, cell_name, instance, pins, lambda port: spice_node(
            spef, pins[port], f"{instance}:{port}")))
        for port, net in pins.items():
            if net not in ("1'b0", "1'b1"):
                connected.setdefault(net, set()).add(f"{instance}:{port}")
    for port in ("in", "out"):
        connected.setdefault(port, set()).add(port)

    # Wires from the SPEF
    lines += ["", "* wires"]
    for net, record in spef.items():
        if set(record["pins"]) != connected.get(net, set()):
            raise ReportError(f"SPEF net {net} joins {sorted(record['pins'])}, the chain"
                              f" {sorted(connected.get(net, ()))}")
        for index, (name, farads) in enumerate(record["caps"]):
            lines.append(f"cwire_{net}_{index} {spice_node(spef, net, name)} 0 {farads:.6g}")
        for index, (first, last, ohms) in enumerate(record["resistors"]):
            lines.append(f"rwire_{net}_{index} {spice_node(spef, net, first)}"
                         f" {spice_node(spef, net, last)} {ohms:.6g}")

    # Drive in and load out
    driven = [pin for pin, net in chain[0][2].items() if net == "in"]
    produced = [pin for pin, net in chain[-1][2].items() if net == "out"]
    if len(driven) != 1 or len(produced) != 1:
        raise ReportError("in and out must each meet exactly one cell pin")
    swing_in = cells.pin_swing(config.cells[chain[0][0]], driven[0], config)
    swing_out = cells.pin_swing(config.cells[chain[-1][0]], produced[0], config)
    # Drive in with the library's driver edge, rising then falling
    corners = ([0, 0] + edge.corners(FIRST_EDGE, slew_ns * 1e-9, 0, swing_in)
               + edge.corners(second, slew_ns * 1e-9, swing_in, 0))
    pwl = " ".join(f"{value:.9g}" for value in corners)
    lines += ["", "* stimulus and load", f"vin in 0 pwl({pwl})",
              f"cload out 0 {load_pf * 1e-12:.6g}", "",
              f".tran {MAX_STEP / 2:.3g} {stop:.9g} 0 {MAX_STEP:.3g}"]

    # Measure each launch edge, and out's level before it and at the end
    measures, rails = launch_measures(config, path_sense(config, chain), (swing_in, swing_out),
                                      (FIRST_EDGE, second), end)
    lines += measures + ["", ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", rails, swing_out


def launch_measures(config, follows, swings, starts, end, slew=False):
    """Measure lines of each launch edge, from in to out, with out's level before it and at
    the end, and the slew at in where asked, and the rail that out must sit on at each."""
    swing_in, swing_out = swings
    header = config.header
    lines, rails = [], {}
    for edge, start in zip(EDGES, starts):
        out_edge = edge if follows else OPPOSITE[edge]
        in_level = header[f"input_threshold_pct_{edge}"] / 100 * swing_in
        out_level = header[f"output_threshold_pct_{out_edge}"] / 100 * swing_out
        lines.append(f".measure tran delay_{edge} trig v(in) val={in_level:.6g} {edge}=1"
                     f" targ v(out) val={out_level:.6g} {out_edge}=1")
        if slew:
            low = header[f"slew_lower_threshold_pct_{edge}"] / 100 * swing_in
            high = header[f"slew_upper_threshold_pct_{edge}"] / 100 * swing_in
            first, last = (low, high) if edge == "rise" else (high, low)
            lines.append(f".measure tran slew_{edge} trig v(in) val={first:.6g} {edge}=1"
                         f" targ v(in) val={last:.6g} {edge}=1")
        lines.append(f".measure tran before_{edge} find v(out) at={start:.9g}")
        rails[f"before_{edge}"] = 0.0 if out_edge == "rise" else swing_out
    rails["end"] = rails["before_rise"]
    lines.append(f".measure tran end find v(out) at={end:.9g}")
    return lines, rails


def supply_lines(config, cell_names, supplies=None):
    """Volts of every pg pin of the cells, one source a pin name, and their deck lines."""
    supplies = dict(supplies or {})
    for cell_name in cell_names:
        for pg, record in config.cells[cell_name]["pg_pins"].items():
            volts = config.volts(record["voltage_name"])
            if supplies.setdefault(pg, volts) != volts:
                raise ReportError(f"{config.name}: pg pin {pg} has two voltages")
    lines = ["", "* supplies"]
    lines += [f"vsupply_{pg.lower()} {pg.lower()} 0 {volts:g}" for pg, volts in supplies.items()]
    return supplies, lines


def instance_line(config, cell_name, instance, pins, node_of):
    """One instance's line, pg pins on their own nodes and ties on the pin's own rails."""
    cell = config.cells[cell_name]
    ports = cells.port_order(cell_name)
    kit.check_ports(cell, ports)
    nodes = []
    for port in ports:
        if port in cell["pg_pins"]:
            nodes.append(port.lower())
        elif port not in pins:
            raise ReportError(f"{instance}: pin {port} is not connected")
        elif pins[port] in ("1'b0", "1'b1"):
            nodes.append(cells.tie(cell, port, int(pins[port][-1])))
        else:
            nodes.append(node_of(port))
    return f"x{instance} {' '.join(nodes)} {cell_name}"


def spice_node(spef, net, name):
    """ngspice node of a net's pin or inner SPEF node, one node a pin on annotated nets."""
    if net not in spef or (name == net and name in spef[net]["pins"]):
        return net
    instance, _, pin = name.partition(":")
    if name in spef[net]["pins"] or instance == net:
        return f"{instance}_{pin}".lower()
    raise ReportError(f"SPEF net {net} has no node {name}")


def parse_spice(stdout, stderr, names):
    """Measured values, strictly: every name once, no failure line."""
    problems = [f"ngspice reports: {line.strip()}" for line in (stdout + "\n" + stderr)
                .splitlines() if SPICE_FAILURE.search(line)]
    values = {}
    for line in stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = strict_number(match.group(2))
        except ReportError:
            problems.append(f"unparsed measure line: {line.strip()!r}")
            continue
        if match.group(1) in values:
            problems.append(f"{match.group(1)} given twice")
        values[match.group(1)] = value
    missing = sorted(set(names) - set(values))
    if missing:
        problems.append(f"no value for {', '.join(missing)}")
    return values, problems


def run_spice(config, folder, chain_files=(STA / "chain.v", STA / "chain.spef")):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    chain = read_chain(chain_files[0])
    slew_ns, load_pf = read_constraints()
    sources = [str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
               for path in map(Path, chain_files)]
    text, levels, swing = deck_text(config, chain, read_spef(chain_files[1]), slew_ns, load_pf,
                                    sources)
    folder = session.prepare(folder, config.startup_text)
    (folder / "pdk").symlink_to(kit.pdk_root())
    (folder / "chain.sp").write_text(text)
    print(f"{config.name}: running ngspice on {folder / 'chain.sp'}", flush=True)
    result = subprocess.run(session.launcher() + ["ngspice", "-b", "chain.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=900,
                            stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, (f"ngspice exited with {result.returncode}:\n"
                                    + result.stdout[-2000:] + result.stderr[-2000:])
    names = [f"delay_{edge}" for edge in EDGES] + list(levels)
    values, problems = parse_spice(result.stdout, result.stderr, names)
    for name, level in levels.items():
        if name in values and abs(values[name] - level) > RAIL_SHARE * swing:
            problems.append(f"out at {values[name]:.4f} V for {name}, not within"
                            f" {RAIL_SHARE:.0%} of {level:g} V")
    assert problems == [], "\n".join(problems)
    return {edge: values[f"delay_{edge}"] * 1e9 for edge in EDGES}


# Accuracy judge

def judge(sta_ns, spice_ns, limit=LIMIT):
    """Relative error of OpenSTA against ngspice and whether it misses the limit."""
    if spice_ns is None or sta_ns is None or not spice_ns > 0:
        return None, True
    error = sta_ns / spice_ns - 1
    return error, abs(error) > limit


# Tests

def test_spef_is_current():
    module = generator()
    committed = (STA / "chain.spef").read_text()
    assert committed == module.spef_text(), "sta/chain.spef differs: run python3 sta/make_spef.py"
    assert committed.startswith('*SPEF "') and "Generated by sta/make_spef.py" in committed
    assert module.WIRE_FF[CHECKED_NET] == CHECKED_WIRE_FF


def test_chain_and_spef_agree():
    chain = read_chain()
    spef = read_spef()
    internal = {net for _, _, pins in chain for net in pins.values()} - {"in", "out", "1'b0",
                                                                       "1'b1"}
    print(f"chain: {len(chain)} cells, internal nets {sorted(internal)}")
    assert set(spef) == internal
    for net, record in spef.items():
        farads = sum(value for _, value in record["caps"])
        print(f"  {net}: {farads * 1e15:.3f} fF, {len(record['resistors'])} resistors")
        assert 2e-15 * (1 - 1e-9) <= farads <= 6e-15 * (1 + 1e-9)
    assert len({sum(value for _, value in record["caps"]) for record in spef.values()}) \
        == len(spef), "every net should carry its own capacitance"


def test_chain_netlist_is_current():
    module = generator()
    committed = (STA / "chain.v").read_text()
    assert committed == module.verilog_text(), "sta/chain.v differs: run python3 sta/make_spef.py"
    assert "Generated by sta/make_spef.py" in committed
    chain = read_chain()
    print("chain: " + ", ".join(f"{instance} ({cell})" for cell, instance, _ in chain))
    assert [instance for _, instance, _ in chain] == [stage.instance for stage in module.STAGES]
    assert chain[-1][1] == "latch" and chain[-1][2]["Q"] == "out"


def stages_without(*instances):
    return [stage for stage in generator().STAGES if stage.instance not in instances]


def test_dropped_stage_joins_its_neighbours(tmp_path):
    module = generator()

    # Dropped stage, its net that goes, and the pin and net that join across it with its wire
    for dropped, gone, instance, pin, net, wire_ff in (
            ("iso", "n1", "isobuf", "A", "in", None),
            ("buffer", "n3", "inverter", "A", "n2", 3.5),
            ("latch", "n5", "shifter", "X", "out", 2.5)):
        stages = stages_without(dropped)
        verilog, spef = tmp_path / f"{dropped}.v", tmp_path / f"{dropped}.spef"
        verilog.write_text(module.verilog_text(stages))
        spef.write_text(module.spef_text(stages))
        chain = {name: pins for _, name, pins in read_chain(verilog)}
        nets = read_spef(spef)
        print(f"without {dropped}: {instance}.{pin} on {net}, nets {sorted(nets)}")
        assert list(chain) == [stage.instance for stage in stages]
        assert chain[instance][pin] == net
        assert gone not in nets and all(gone not in pins.values() for pins in chain.values())
        if wire_ff is None:
            assert net not in nets
        else:
            assert [farads for _, farads in nets[net]["caps"]] == [pytest.approx(wire_ff * 1e-15)]
    with pytest.raises(module.ChainError):
        module.verilog_text([])


def test_left_out_cell_needs_its_own_row():
    module = generator()
    key = liberty_key(LATCH, "signoff-typical")
    cells = {module.PREFIX + stage.cell for stage in stages_without("latch")}
    pending = pending_without(PENDING.read_text(), key)

    # Drop the latch on its own row
    held, left_out = module.held_stages(cells, "signoff-typical", pending_with(pending, key))
    print(f"held {[stage.instance for stage in held]}, left out {left_out}")
    assert [stage.instance for stage in held] == [stage.instance for stage in
                                                  stages_without("latch")]
    assert [(stage.instance, row) for stage, row in left_out] == [("latch", key)]

    # Fail on every row just past it
    for case, row in UNLISTED.items():
        text = pending_with(pending, row) if row else pending
        with pytest.raises(module.ChainError, match=re.escape(f"has no row {key}")):
            module.held_stages(cells, "signoff-typical", text)
        print(f"{case}: fails")
    with pytest.raises(module.ChainError, match="not a key and a reason"):
        module.held_stages(cells, "signoff-typical", pending_with(pending) + key + "\n")
    with pytest.raises(module.ChainError, match="holds no cell"):
        every = [liberty_key(module.PREFIX + stage.cell, "signoff-typical")
                 for stage in module.STAGES]
        module.held_stages(set(), "signoff-typical", pending_with(pending, *every))


def test_library_reader_fails_missing_or_unnamed(tmp_path):
    module = generator()
    config_name, cells = module.library_cells(library("signoff-typical"))
    assert config_name == "signoff-typical" and LATCH in cells and len(cells) == 6
    text = library("signoff-typical").read_text()
    for name, body, expected in (
            ("missing", None, "no such library"),
            ("unnamed", text.replace('"egcapwatch__signoff-typical"', '"nokit"', 1),
             "is not named"),
            ("empty", 'library ("egcapwatch__signoff-typical") {\n}\n', "no cell group")):
        path = tmp_path / f"{name}.lib"
        if body is not None:
            path.write_text(body)
        print(f"{name} library")
        with pytest.raises(module.ChainError, match=expected):
            module.library_cells(path)


# Timed path checks of one library

def check_sta_round_trip(config_name, liberty, pending_text, folder):
    """OpenSTA on the chain of a library with its SPEF, then with the SDF that it wrote."""
    chain = chain_for(liberty, pending_text, folder)
    sdf = folder / "chain.sdf"
    started = time.time()
    code, spef_run = run_sta(liberty, sdf, "spef", folder, chain)
    print(f"{config_name}: OpenSTA with the SPEF took {time.time() - started:.1f} s", flush=True)
    assert code == 0, spef_run[-3000:]
    assert sta_problems(spef_run) == []
    assert sdf.is_file() and sdf.stat().st_size > 0, "write_sdf wrote nothing"

    # Check every internal net annotated, and the checked net in pF
    found = steps(spef_run)
    report = "\n".join(found["read_spef"])
    assert "Found 0 partially unannotated drivers." in report, report
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n?)*)", report)
    assert unannotated, report
    assert set(unannotated.group(2).split()) <= {"in", "latch/Q"}, report
    wires = wire_capacitances(found["report_net"])
    print(f"{config_name}: wire capacitance in pF {wires}")
    assert wires[CHECKED_NET] == (pytest.approx(CHECKED_WIRE_FF * 1e-3, abs=1e-6),) * 2
    for net, farads in ((net, sum(value for _, value in record["caps"]))
                        for net, record in read_spef(chain[1]).items()):
        assert wires[net] == (pytest.approx(farads * 1e12, abs=1e-6),) * 2, net

    # Read the written SDF back and report the same path again
    started = time.time()
    code, sdf_run = run_sta(liberty, sdf, "sdf", folder, chain)
    print(f"{config_name}: OpenSTA with the SDF took {time.time() - started:.1f} s", flush=True)
    assert code == 0, sdf_run[-3000:]
    assert sta_problems(sdf_run) == []
    total, annotated, missing = annotated_arcs(steps(sdf_run)["read_sdf"])
    print(f"{config_name}: SDF annotated {annotated} of {total} arcs")
    assert total > 0 and annotated == total and missing == 0
    first, second = path_delays(spef_run), path_delays(sdf_run)
    for edge in EDGES:
        print(f"{config_name}: in {edge}: {first[edge]['arrival']:.4f} ns with the SPEF,"
              f" {second[edge]['arrival']:.4f} ns with the SDF, out {first[edge]['edge']}")
        assert first[edge]["arrival"] == pytest.approx(second[edge]["arrival"], abs=1e-4)
        assert first[edge]["edge"] == second[edge]["edge"]
    return chain


def check_path_delay(config_name, liberty, pending_text, folder):
    """OpenSTA's path delay on the chain of a library against the same chain in ngspice."""
    chain = chain_for(liberty, pending_text, folder)
    stages = read_chain(chain[0])
    config = config_module.load(config_name, cells=[cell for cell, _, _ in stages],
                                directory=ROOT / "configs", kit_cache=ROOT / "build" / "kit")
    started = time.time()
    code, report = run_sta(liberty, folder / "chain.sdf", "spef", folder, chain)
    assert code == 0, report[-3000:]
    assert sta_problems(report) == []
    paths = path_delays(report)
    follows = path_sense(config, stages)
    for edge in EDGES:
        expected = edge if follows else OPPOSITE[edge]
        assert paths[edge]["edge"] == expected, f"OpenSTA's out edge for in {edge}"
    spice = run_spice(config, folder / "spice", chain)
    seconds = time.time() - started

    misses = []
    for edge in EDGES:
        error, missed = judge(paths[edge]["arrival"], spice[edge])
        print(f"{config_name}: in {edge}, out {paths[edge]['edge']}: OpenSTA"
              f" {paths[edge]['arrival']:.4f} ns, ngspice {spice[edge]:.4f} ns,"
              f" error {error:+.2%}")
        if missed:
            misses.append(f"in {edge}: error {error:+.2%} is past {LIMIT:.0%}")
    print(f"{config_name}: {seconds:.1f} s")
    assert misses == []


@pytest.mark.parametrize("config_name", CONFIGS)
def test_sta_reads_cleanly_and_sdf_round_trips(config_name, tmp_path):
    check_sta_round_trip(config_name, library(config_name), PENDING.read_text(), tmp_path)


@pytest.mark.ngspice
@pytest.mark.parametrize("config_name", CONFIGS)
def test_path_delay_against_ngspice(config_name, tmp_path):
    check_path_delay(config_name, library(config_name), PENDING.read_text(), tmp_path)


# A left-out latch

LATCH_KEY = liberty_key(LATCH, "signoff-typical")


def latch_listed():
    return pending_with(pending_without(PENDING.read_text(), LATCH_KEY), LATCH_KEY)


def test_sta_without_a_listed_latch(tmp_path):
    liberty = library_without("signoff-typical", tmp_path)
    chain = check_sta_round_trip("signoff-typical", liberty, latch_listed(), tmp_path)

    # Check that the shifter drives out through its own wire
    stages = read_chain(chain[0])
    print("chain: " + ", ".join(instance for _, instance, _ in stages))
    assert [instance for _, instance, _ in stages] == ["iso", "isobuf", "buffer", "inverter",
                                                      "shifter"]
    assert stages[-1][2]["X"] == "out"
    assert read_spef(chain[1])["out"]["caps"] == [("shifter:X", pytest.approx(2.5e-15))]


@pytest.mark.ngspice
def test_path_delay_without_a_listed_latch(tmp_path):
    liberty = library_without("signoff-typical", tmp_path)
    check_path_delay("signoff-typical", liberty, latch_listed(), tmp_path)


@pytest.mark.parametrize("check", [check_sta_round_trip, check_path_delay],
                         ids=["sta", "ngspice"])
def test_left_out_latch_without_its_row_fails(check, tmp_path):
    liberty = library_without("signoff-typical", tmp_path)
    pending = pending_without(PENDING.read_text(), LATCH_KEY)
    print(f"timing {liberty.name} without {LATCH_KEY}")
    with pytest.raises(generator().ChainError, match=re.escape(f"has no row {LATCH_KEY}")) \
            as failure:
        check("signoff-typical", liberty, pending, tmp_path)
    print(failure.value)
    assert not (tmp_path / "chain").exists() and not (tmp_path / "chain.sdf").exists()


REPORT = """Startpoint: in (input port clocked by launch)
Endpoint: out (output port clocked by launch)
Path Group: launch
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
             0.0000    0.0000    0.0000   clock launch (rise edge)
                       0.0000    0.0000   clock network delay (ideal)
                       0.0000    0.0000 ^ input external delay
   0.0011    0.1000    0.0000    0.0000 ^ in (in)
   0.0041    0.0501    0.0956    0.0956 ^ iso/X (sky130_fd_sc_hd__lpflow_inputiso1p_1)
   0.0101    0.0316    0.0442    0.3938 v inverter/Y (sky130_fd_sc_hd__lpflow_clkinvkapwr_8)
   0.0050    0.0000    0.2642    0.7846 v latch/Q (sky130_fd_sc_hd__lpflow_inputisolatch_1)
             0.0000    0.0000    0.7846 v out (out)
                                 0.7846   data arrival time

             0.0000   10.0000   10.0000   clock launch (rise edge)
                                10.0000   data required time
                                -0.7846   data arrival time
"""


def test_report_parser_reads_the_path():
    path = parse_path(REPORT.splitlines(), "rise")
    assert path["arrival"] == 0.7846 and path["edge"] == "fall"
    assert [point[0] for point in path["points"]] == ["in", "iso/X", "inverter/Y", "latch/Q",
                                                     "out"]
    with pytest.raises(ReportError, match="launches"):
        parse_path(REPORT.splitlines(), "fall")


def test_report_parser_fails_a_missing_or_garbled_path():
    with pytest.raises(ReportError, match="no path"):
        parse_path(["No paths found."], "rise")
    with pytest.raises(ReportError):
        parse_path([], "rise")
    without_out = [line for line in REPORT.splitlines() if "out (out)" not in line]
    with pytest.raises(ReportError):
        parse_path(without_out, "rise")
    without_arrival = REPORT.replace("0.7846   data arrival time\n\n", "\n")
    with pytest.raises(ReportError, match="no data arrival"):
        parse_path(without_arrival.splitlines(), "rise")
    for garbled in ("0.78x6 v out", "0.7846.1 v out", "nan v out"):
        broken = REPORT.replace("0.7846 v out", garbled)
        with pytest.raises(ReportError):
            parse_path(broken.splitlines(), "rise")
    differing = REPORT.replace("0.7846   data arrival time", "0.7856   data arrival time", 1)
    with pytest.raises(ReportError, match="differs"):
        parse_path(differing.splitlines(), "rise")


def test_run_parser_needs_every_section():
    text = "@step report_rise\n" + REPORT + "@step report_fall\n" + REPORT.replace(
        "^ in (in)", "v in (in)") + "@step done\n"
    delays = path_delays(text)
    assert delays["rise"]["arrival"] == delays["fall"]["arrival"] == 0.7846
    with pytest.raises(ReportError, match="did not finish"):
        path_delays(text.replace("@step done\n", ""))
    with pytest.raises(ReportError, match="report_fall"):
        path_delays(text.replace("@step report_fall", "@step report_other"))
    assert sta_problems("@step read_liberty\nWarning 1: nokit.lib line 3, unknown\n") == [
        "read_liberty: Warning 1: nokit.lib line 3, unknown"]
    assert sta_problems("Error: CHAIN_LIBERTY is not set\n")
    assert sta_problems(text) == []


def test_judge_at_ten_percent_both_ways():
    assert judge(1.0, 1.0) == (0.0, False)
    for sta_ns in (1.1 - 1e-6, 0.9 + 1e-6):
        assert judge(sta_ns, 1.0)[1] is False, sta_ns
    for sta_ns in (1.1 + 1e-6, 0.9 - 1e-6):
        assert judge(sta_ns, 1.0)[1] is True, sta_ns
    assert judge(1.0, None)[1] is True
    assert judge(1.0, 0.0)[1] is True
    assert judge(None, 1.0)[1] is True


def test_spice_parser_is_strict():
    names = ["delay_rise", "end"]
    good = ("delay_rise          =  7.912345e-10 targ=  1.83e-09 trig=  1.04e-09\n"
            "end                 =  1.800000e+00\n")
    values, problems = parse_spice(good, "", names)
    assert problems == [] and values["delay_rise"] == 7.912345e-10
    assert parse_spice(good.splitlines()[0], "", names)[1]
    assert parse_spice(good.replace("7.912345e-10", "failed"), "", names)[1]
    assert parse_spice(good.replace("7.912345e-10", "7.9x"), "", names)[1]
    assert parse_spice(good + good.splitlines()[1], "", names)[1]
    assert parse_spice(good, "Error: measure delay_fall failed!", names)[1]


def test_spef_reader_units(tmp_path):
    text = (STA / "chain.spef").read_text()
    farads = read_spef()[CHECKED_NET]["caps"][0][1]
    assert farads == pytest.approx(CHECKED_WIRE_FF * 1e-15)
    path = tmp_path / "nokit.spef"
    path.write_text(text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    assert read_spef(path)[CHECKED_NET]["caps"][0][1] == pytest.approx(CHECKED_WIRE_FF * 1e-12)
    path.write_text(text.replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"))
    with pytest.raises(ReportError):
        read_spef(path)

# Gate-loaded paths: OpenSTA against ngspice

import os
import shutil
import subprocess
import time
from collections import namedtuple
from pathlib import Path

import pytest

from egcapwatch import cells, config as config_module, kit, session
from test_timed_paths import (EDGES, LIMIT, OPPOSITE, RAIL_SHARE, ReportError, instance_line,
                              judge, launch_measures, library, parse_spice, path_delays,
                              path_sense, sta_problems, supply_lines)

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
DRIVER = kit.CELL_PREFIX + "buf_2"
DRIVER_SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
ISOLATION = kit.CELL_PREFIX + "lpflow_inputiso1p_1"
INVERTER = kit.CELL_PREFIX + "lpflow_clkinvkapwr_8"
BUFFER = kit.CELL_PREFIX + "lpflow_clkbufkapwr_2"
SLEEP_BUFFER = kit.CELL_PREFIX + "lpflow_isobufsrc_4"

# Driver input ramp and transient timing in seconds
DRIVER_SLEW = 0.1e-9
FIRST_EDGE = 1e-9
SETTLE = 12e-9
MAX_STEP = 2e-12
RELTOL = 1e-4
SPICE_TIMEOUT = 900
STA_TIMEOUT = 300

# A stage drives the next stage's input. A load hangs on a net, and a load with no
# cell is a plain capacitor of load_ff on that net.
Stage = namedtuple("Stage", "cell input output ties")
Load = namedtuple("Load", "cell pin ties load_ff")
GatePath = namedtuple("GatePath", "stages loads end_ff")

PATHS = {
    "chain": GatePath((Stage(ISOLATION, "A", "X", {"SLEEP": 0}),) * 6,
                      {f"n{index}": (Load(INVERTER, "A", {}, 0.0),) for index in range(1, 6)},
                      10.0),
    "chain-two-loads": GatePath((Stage(ISOLATION, "A", "X", {"SLEEP": 0}),) * 6,
                                {f"n{index}": (Load(INVERTER, "A", {}, 0.0),) * 2
                                 for index in range(1, 6)}, 10.0),
    **{f"chain-{name}-loads": GatePath((Stage(ISOLATION, "A", "X", {"SLEEP": 0}),) * 6,
                                       {f"n{index}": (Load(INVERTER, "A", {}, 0.0),) * count
                                        for index in range(1, 6)}, 10.0)
       for name, count in (("three", 3), ("four", 4), ("five", 5), ("six", 6))},
    **{f"buffer-chain-{name}-loads": GatePath((Stage(BUFFER, "A", "X", {}),) * 6,
                                              {f"n{index}": (Load(INVERTER, "A", {}, 0.0),) * count
                                               for index in range(1, 6)}, 10.0)
       for name, count in (("two", 2), ("three", 3), ("four", 4))},
    "one-cell": GatePath((Stage(INVERTER, "A", "Y", {}),),
                         {"out": (Load(INVERTER, "A", {}, 2.0),)}, 0.0),
    "isolation-into-inverter": GatePath((Stage(ISOLATION, "A", "X", {"SLEEP": 0}),),
                                        {"out": (Load(INVERTER, "A", {}, 2.0),)}, 0.0),
    "buffer-into-inverter": GatePath((Stage(BUFFER, "A", "X", {}),),
                                     {"out": (Load(INVERTER, "A", {}, 2.0),)}, 0.0),
    "inverter-into-sleep-pins": GatePath((Stage(INVERTER, "A", "Y", {}),),
                                         {"out": (Load(SLEEP_BUFFER, "SLEEP", {"A": 1}, 2.0),)
                                          * 4}, 0.0),
}

TCL = """\
# Timed gate-loaded path

proc step {name} {
  puts "@step $name"
}

# Read the library, the path and its constraints
step read_liberty
read_liberty $::env(GATE_LIBERTY)
step read_verilog
read_verilog path.v
step link_design
link_design gate_path
step constraints
read_sdc path.sdc

# Report both launch edges
step report_rise
report_checks -rise_from [get_ports in] -to [get_ports out] -format full -digits 4 \\
  -fields {cap slew}
step report_fall
report_checks -fall_from [get_ports in] -to [get_ports out] -format full -digits 4 \\
  -fields {cap slew}
step done
"""


# Netlist of a path

def path_cells(path):
    return sorted({stage.cell for stage in path.stages}
                  | {load.cell for loads in path.loads.values() for load in loads if load.cell})


def netlist(config, path):
    """[(cell, instance, {pin: net or tie})] of a path, and the capacitors on its nets in fF."""
    if not path.stages:
        raise ReportError("a path needs at least one stage")
    nets = ["in"] + [f"n{index}" for index in range(1, len(path.stages))] + ["out"]
    unknown = sorted(set(path.loads) - set(nets))
    if unknown:
        raise ReportError(f"loads on nets the path does not have: {', '.join(unknown)}")

    # Stages in series, then the loads on every net
    found = []
    capacitors = {"out": path.end_ff} if path.end_ff else {}
    for index, stage in enumerate(path.stages):
        pins = {pin: f"1'b{level}" for pin, level in stage.ties.items()}
        pins.update({stage.input: nets[index], stage.output: nets[index + 1]})
        found.append((stage.cell, f"stage{index + 1}", pins))
    for net in nets:
        for index, load in enumerate(path.loads.get(net, ()), 1):
            if load.cell is None:
                capacitors[net] = capacitors.get(net, 0.0) + load.load_ff
                continue
            instance = f"load_{net}_{index}"
            outputs = cells.outputs(config.cells[load.cell])
            if len(outputs) != 1:
                raise ReportError(f"{instance}: {load.cell} needs exactly one output")
            pins = {pin: f"1'b{level}" for pin, level in load.ties.items()}
            pins.update({load.pin: net, outputs[0]: f"{instance}_{outputs[0].lower()}"})
            found.append((load.cell, instance, pins))
            if load.load_ff:
                capacitors[pins[outputs[0]]] = load.load_ff

    # Check every signal pin connected
    for cell_name, instance, pins in found:
        if set(pins) != set(config.cells[cell_name]["pins"]):
            raise ReportError(f"{instance}: pins {sorted(pins)} do not match {cell_name}")
    return found, capacitors


def verilog_text(config, path):
    instances, _ = netlist(config, path)
    wires = list(dict.fromkeys(net for _, _, pins in instances for net in pins.values()
                               if net not in ("in", "out") and not net.startswith("1'b")))
    lines = ["// Gate-loaded path, written by tests/test_gate_loaded_paths.py", "",
             "module gate_path (in, out);", "  input in;", "  output out;", ""]
    for index in range(0, len(wires), 6):
        lines.append(f"  wire {', '.join(wires[index:index + 6])};")
    lines.append("")
    for cell_name, instance, pins in instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell_name} {instance} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def sdc_text(capacitors, slews):
    lines = ["# Gate-loaded path constraints", "",
             "create_clock -name launch -period 10",
             "set_input_delay 0 -clock launch [get_ports in]",
             "set_output_delay 0 -clock launch [get_ports out]", ""]
    lines += [f"set_input_transition -{edge} {slews[edge]:.6f} [get_ports in]" for edge in EDGES]
    lines.append(f"set_load {capacitors.get('out', 0.0) / 1000:.6f} [get_ports out]")
    lines += [f"set_load {farads / 1000:.6f} [get_nets {net}]"
              for net, farads in capacitors.items() if net != "out"]
    return "\n".join(lines) + "\n"


# ngspice deck

def deck_text(config, path):
    instances, capacitors = netlist(config, path)
    models = Path(config.models).resolve().relative_to(kit.pdk_root().resolve())
    netlist_file = kit.netlist_path().resolve().relative_to(kit.pdk_root().resolve())
    options = dict(config.options, reltol=RELTOL)
    lines = [f"* egcapwatch gate-loaded path at {config.name}",
             f'.include "pdk/{netlist_file.as_posix()}"',
             f'.lib "pdk/{models.as_posix()}" {config.section}',
             f".temp {config.temp:g}",
             f".option {' '.join(f'{key}={value}' for key, value in options.items())}"
             " method=gear"]

    # Supplies, one a pg pin
    supplies, supply_deck = supply_lines(config, [cell_name for cell_name, _, _ in instances],
                                         {pg: config.volts(pg) for pg in DRIVER_SUPPLIES})
    lines += supply_deck

    # Driver of in, its ports in the kit's order
    ports = cells.port_order(DRIVER)
    if sorted(ports) != sorted(("A", "X") + DRIVER_SUPPLIES):
        raise ReportError(f"{DRIVER} has ports {ports}")
    nodes = {"A": "drive", "X": "in"}
    lines += ["", "* driver and path",
              f"xdriver {' '.join(nodes.get(port, port.lower()) for port in ports)} {DRIVER}"]

    # Instances, ties on the pin's own rails
    for cell_name, instance, pins in instances:
        lines.append(instance_line(config, cell_name, instance, pins, pins.get))
    lines += [f"cload_{net} {net} 0 {farads * 1e-15:.6g}" for net, farads in capacitors.items()]

    # Straight ramps on the driver's input
    first, last = path.stages[0], path.stages[-1]
    swing_in = cells.pin_swing(config.cells[first.cell], first.input, config)
    swing_out = cells.pin_swing(config.cells[last.cell], last.output, config)
    ramp = DRIVER_SLEW * config.header["ramp_per_slew"]
    second = FIRST_EDGE + ramp + SETTLE
    end = second + ramp + SETTLE
    times = [0, FIRST_EDGE, FIRST_EDGE + ramp, second, second + ramp]
    levels = [0, 0, supplies["VPWR"], supplies["VPWR"], 0]
    pwl = " ".join(f"{moment:.9g} {level:g}" for moment, level in zip(times, levels))
    lines += ["", "* stimulus", f"vdrive drive 0 pwl({pwl})", "",
              f".tran {MAX_STEP / 2:.3g} {end + SETTLE / 10:.9g} 0 {MAX_STEP:.3g}"]

    # Measure delay and the slew at in for each launch, and out's level before it
    follows = path_sense(config, [entry for entry in instances if entry[1].startswith("stage")])
    measures, rails = launch_measures(config, follows, (swing_in, swing_out), (FIRST_EDGE, second),
                                      end, slew=True)
    lines += measures + ["", ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", rails, swing_out


def spice_figures(stdout, stderr, rails, swing):
    """{edge: {"delay", "slew"}} in ns from an ngspice run, strictly, with out on its rails."""
    names = [f"{kind}_{edge}" for kind in ("delay", "slew") for edge in EDGES] + list(rails)
    values, problems = parse_spice(stdout, stderr, names)
    for name, level in rails.items():
        if name in values and abs(values[name] - level) > RAIL_SHARE * swing:
            problems.append(f"out at {values[name]:.4f} V for {name}, not within"
                            f" {RAIL_SHARE:.0%} of {level:g} V")
    for name in names[:4]:
        if name in values and not values[name] > 0:
            problems.append(f"{name} is {values[name]:g}, not positive")
    if problems:
        raise ReportError("\n".join(problems))
    return {edge: {"delay": values[f"delay_{edge}"] * 1e9, "slew": values[f"slew_{edge}"] * 1e9}
            for edge in EDGES}


def run_spice(config, path, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text, rails, swing = deck_text(config, path)
    folder = session.prepare(folder, config.startup_text)
    (folder / "pdk").symlink_to(kit.pdk_root())
    (folder / "path.sp").write_text(text)

    # Hold the OpenMP build to one thread as well, for runs outside pytest
    environment = dict(os.environ, OMP_THREAD_LIMIT="1")
    result = subprocess.run(session.launcher() + ["ngspice", "-b", "path.sp"], cwd=folder,
                            env=environment, capture_output=True, text=True,
                            timeout=SPICE_TIMEOUT, stdin=subprocess.DEVNULL)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, (f"ngspice exited with {result.returncode}:\n"
                                    + result.stdout[-2000:] + result.stderr[-2000:])
    return spice_figures(result.stdout, result.stderr, rails, swing)


# OpenSTA run

def run_sta(config, liberty, path, slews, folder):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    _, capacitors = netlist(config, path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(verilog_text(config, path))
    (folder / "path.sdc").write_text(sdc_text(capacitors, slews))
    (folder / "path.tcl").write_text(TCL)
    environment = dict(os.environ, GATE_LIBERTY=str(Path(liberty).resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder,
                            env=environment, capture_output=True, text=True,
                            timeout=STA_TIMEOUT, stdin=subprocess.DEVNULL)
    text = result.stdout + result.stderr
    (folder / "sta.log").write_text(text)
    assert result.returncode == 0, text[-3000:]
    problems = sta_problems(text)
    if problems:
        raise ReportError("\n".join(problems))
    return path_delays(text)


def time_path(config_name, liberty_path, path, folder):
    """{edge: {"sta", "spice", "error", "slew"}} of one path, times in ns."""
    if isinstance(path, str):
        path = PATHS[path]
    if not Path(liberty_path).is_file():
        raise ReportError(f"library {liberty_path} is missing")
    config = config_module.load(config_name, cells=path_cells(path),
                                directory=ROOT / "configs", kit_cache=ROOT / "build" / "kit")
    folder = Path(folder)

    # Simulate first, so that OpenSTA gets the slews measured at in
    started = time.time()
    spice = run_spice(config, path, folder / "spice")
    print(f"{config_name}: ngspice took {time.time() - started:.1f} s", flush=True)
    reports = run_sta(config, liberty_path, path, {edge: spice[edge]["slew"] for edge in EDGES},
                      folder / "sta")
    stages = [entry for entry in netlist(config, path)[0] if entry[1].startswith("stage")]
    follows = path_sense(config, stages)

    figures = {}
    for edge in EDGES:
        expected = edge if follows else OPPOSITE[edge]
        if reports[edge]["edge"] != expected:
            raise ReportError(f"OpenSTA's out edge for in {edge} is {reports[edge]['edge']}")
        sta_ns, spice_ns = reports[edge]["arrival"], spice[edge]["delay"]
        error, _ = judge(sta_ns, spice_ns)
        figures[edge] = {"sta": sta_ns, "spice": spice_ns, "error": error,
                         "slew": spice[edge]["slew"]}
        print(f"{config_name}: in {edge} (slew {spice[edge]['slew']:.4f} ns), out {expected}:"
              f" OpenSTA {sta_ns:.4f} ns, ngspice {spice_ns:.4f} ns, error {error:+.2%}",
              flush=True)
    return figures


# Tests

@pytest.mark.ngspice
@pytest.mark.parametrize("path_name", PATHS)
@pytest.mark.parametrize("config_name", CONFIGS)
def test_gate_loaded_path_against_ngspice(config_name, path_name, tmp_path):
    figures = time_path(config_name, library(config_name), PATHS[path_name], tmp_path)
    misses = [f"{path_name} in {edge}: error {figure['error']:+.2%} is past {LIMIT:.0%}"
              for edge, figure in figures.items() if judge(figure["sta"], figure["spice"])[1]]
    assert misses == []


def test_netlist_of_each_path():
    config = config_module.load("signoff-typical", cells=[ISOLATION, INVERTER],
                                directory=ROOT / "configs", kit_cache=ROOT / "build" / "kit")

    # Check the chain's ties, dangling outputs and end load
    instances, capacitors = netlist(config, PATHS["chain"])
    loads = [pins for cell, _, pins in instances if cell == INVERTER]
    print(f"chain: {len(instances)} instances, capacitors {capacitors}")
    assert [pins["A"] for pins in loads] == ["n1", "n2", "n3", "n4", "n5"]
    assert len({pins["Y"] for pins in loads}) == 5 and capacitors == {"out": 10.0}
    assert all(pins["SLEEP"] == "1'b0" for cell, _, pins in instances if cell == ISOLATION)
    verilog = verilog_text(config, PATHS["chain"])
    assert verilog.count(ISOLATION) == 6 and "load_n5_1_y" in verilog
    deck, rails, _ = deck_text(config, PATHS["chain"])
    assert "cload_out out 0 1e-14" in deck and "cload_load" not in deck
    assert rails == {"before_rise": 0.0, "before_fall": config.vdd, "end": 0.0}

    # Check the one-cell path's load on out and the empty path refused
    _, capacitors = netlist(config, PATHS["one-cell"])
    assert capacitors == {"load_out_1_y": 2.0}
    sdc = sdc_text(capacitors, {"rise": 0.1, "fall": 0.2})
    assert "set_input_transition -fall 0.200000 [get_ports in]" in sdc
    assert "set_load 0.000000 [get_ports out]" in sdc
    with pytest.raises(ReportError, match="at least one stage"):
        verilog_text(config, GatePath((), {}, 0.0))
    with pytest.raises(ReportError, match="nets the path does not have"):
        verilog_text(config, PATHS["one-cell"]._replace(loads={"n1": ()}))


def test_spice_figures_are_strict():
    rails = {"before_rise": 0.0, "before_fall": 1.8, "end": 0.0}
    good = ("delay_rise = 4.1e-10 targ= 1.5e-09 trig= 1.09e-09\n"
            "slew_rise = 9.5e-11 targ= 1.1e-09 trig= 1.0e-09\n"
            "before_rise = 1.0e-06\n"
            "delay_fall = 3.9e-10 targ= 7.6e-09 trig= 7.2e-09\n"
            "slew_fall = 8.5e-11 targ= 7.2e-09 trig= 7.1e-09\n"
            "before_fall = 1.799\n"
            "end = 2.0e-06\n")
    figures = spice_figures(good, "", rails, 1.8)
    assert figures["rise"] == {"delay": pytest.approx(0.41), "slew": pytest.approx(0.095)}
    for broken, reason in ((good.replace("8.5e-11", "8.5x"), "unparsed"),
                           (good.replace("delay_fall", "delay_other"), "no value"),
                           (good.replace("1.799", "1.5"), "not within"),
                           (good.replace("9.5e-11", "-9.5e-11"), "not positive")):
        with pytest.raises(ReportError, match=reason):
            spice_figures(broken, "", rails, 1.8)
    with pytest.raises(ReportError, match="ngspice reports"):
        spice_figures(good, "Error: measure slew_fall failed!", rails, 1.8)


def test_missing_library_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        time_path("signoff-typical", tmp_path / "nokit.lib", "chain", tmp_path)
    assert not (tmp_path / "spice").exists()

# Switch-resistor solver

import dataclasses
import math
import re
from pathlib import Path

import pytest
import stores

from egcapwatch import comparison, devices, kit, solver, stages

CONFIG = "signoff-typical"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
EPSILON0 = 8.8541878128e-12
KELVIN = 273.15


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The solver's cells at signoff-typical, with the cards from one ngspice start."""
    from egcapwatch import config as config_module
    config = config_module.load(CONFIG)
    run_dir = tmp_path_factory.mktemp("cards")
    store = stores.OwnStore(tmp_path_factory.mktemp("cache"))
    return config, solver.cells_at(config, [INPUTISO, CLKINV], run_dir, store=store)


def device(cell, name):
    return next(item for item in cell.netlist.devices if item.name == name)


# Step response

def test_a_resistor_gives_rc_ln2_and_rc_ln9():
    resistance, capacitance = 3456.7, 12.3e-15
    tau = resistance * capacitance
    for supply in (1.6, 1.8, 1.95):
        t50, t1090 = solver.step_times(resistance, capacitance, supply, None)
        print(f"{supply} V: t50 {t50:.6e} s, t10-90 {t1090:.6e} s")
        assert t50 == pytest.approx(tau * math.log(2), rel=1e-9, abs=0)
        assert t1090 == pytest.approx(tau * math.log(9), rel=1e-9, abs=0)


def test_a_channel_follows_the_uyemura_multipliers():
    resistance, capacitance, supply = 2000.0, 10e-15, 1.8
    tau = resistance * capacitance
    for vt in (0.3, 0.45, 0.7):
        overdrive = supply - vt
        t50 = tau * (2 * vt / overdrive + math.log(4 * overdrive / supply - 1))
        t1090 = tau * (2 * (vt - 0.1 * supply) / overdrive
                       + math.log(2 * overdrive / (0.1 * supply) - 1))
        found = solver.step_times(resistance, capacitance, supply, vt)
        print(f"VT {vt}: {found[0]:.4e} against {t50:.4e}, {found[1]:.4e} against {t1090:.4e}")
        assert found == pytest.approx((t50, t1090), rel=1e-12, abs=0)


def test_a_threshold_above_half_the_supply_stays_saturated_to_t50():
    resistance, capacitance, supply, vt = 1000.0, 1e-15, 1.8, 1.0
    overdrive = supply - vt
    expected = 2 * resistance * capacitance * (supply / 2) / overdrive
    found = solver.step_times(resistance, capacitance, supply, vt)[0]
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_a_swing_outside_the_supply_or_a_threshold_at_it_fails():
    with pytest.raises(solver.SolverError, match="outside"):
        solver.swing_time(1e3, 1e-15, 1.8, 0.4, 0.5, 0.9)
    with pytest.raises(solver.SolverError, match="outside"):
        solver.swing_time(1e3, 1e-15, 1.8, 0.4, 1.8 * (1 + 1e-9), 0.9)
    with pytest.raises(solver.SolverError, match="not below the supply"):
        solver.swing_time(1e3, 1e-15, 1.8, 1.8, 1.8, 0.9)
    solver.swing_time(1e3, 1e-15, 1.8, 1.8 * (1 - 1e-9), 1.8, 0.9)


# Hand calculations at signoff-typical

def hand_values(card, w, l, temp):
    """Leff, Weff and U0 worked out from the card as BSIM4 bins them, w and l in um, and
    the bin's VTH0 plus delvto."""
    leff = l * 1e-6 - 2 * card["lint"]
    weff = w * 1e-6 - 2 * card["wint"]
    assert card["binunit"] == 2
    for name in ("ll", "lw", "lwl", "wl", "ww", "wwl", "xl", "xw"):
        assert card[name] == 0, f"{name} is not zero, so the hand formula no longer holds"

    def binned(name):
        return (card[name] + card["l" + name] / leff + card["w" + name] / weff
                + card["p" + name] / (leff * weff))

    ratio = (temp + KELVIN) / card["tnom"]
    u0 = binned("u0") * ratio ** binned("ute")
    return leff, weff, u0, abs(binned("vth0") + card["delvto"])


def biased_deck(config, twins):
    """One deck of its own: each device alone at VBS = 0, |VGS| = 1.8 V, |VDS| = 0.9 V."""
    root = kit.pdk_root().resolve()
    models = Path(config.models).resolve().relative_to(root).as_posix()
    lines = [f"* biased devices at {config.name}, a deck of their own",
             f'.lib "pdk/{models}" {config.section}', f".temp {config.temp:g}"]
    control = [".control", "op"]
    for name, model, kind, w, l in twins:
        node = name.lower()
        if kind == "n":
            lines += [f"x{node} {node}d {node}g 0 0 {model} w={w} l={l}",
                      f"v{node}g {node}g 0 1.8"]
        else:
            lines += [f"x{node} {node}d 0 {node}s {node}s {model} w={w} l={l}",
                      f"v{node}s {node}s 0 1.8"]
        lines.append(f"v{node}d {node}d 0 0.9")
        control += [f"let vth_{node} = @m.x{node}.m{model}[vth]",
                    f"echo vth_{node} = $&vth_{node}"]
    return "\n".join(lines + control + ["quit", ".endc", ".end", ""])


@pytest.mark.ngspice
def test_threshold_of_x5_and_x1_is_ngspice_vth_of_a_device_alone(typical, tmp_path):
    import standalone
    config, found = typical
    cell = found[INPUTISO]
    twins = [("X5", PFET, "p", 1.0, 0.15), ("X1", NFET, "n", 0.65, 0.15)]
    stdout, stderr, _ = standalone.run(config, biased_deck(config, twins), tmp_path / "own",
                                       "X5 and X1 biased alone")
    measured, problems = standalone.parse_measures(stdout, stderr, ("vth_x5", "vth_x1"))
    assert not problems, problems
    for name, _, _, w, l in twins:
        vt = cell.values[name].vt
        card_vt = hand_values(cell.cards[name], w, l, config.temp)[3]
        print(f"{name}: solver VT {vt:.4f} V, deck of its own {measured[f'vth_{name.lower()}']:.4f}"
              f" V, bin VTH0 plus delvto {card_vt:.4f} V")
        assert vt == pytest.approx(measured[f"vth_{name.lower()}"], abs=1e-3, rel=0)
        assert abs(vt - card_vt) > 0.1


@pytest.mark.ngspice
@pytest.mark.parametrize("name, kind, w", [("X1", "n", 0.65), ("X5", "p", 1.0)])
def test_channel_resistance_by_hand(typical, name, kind, w):
    config, found = typical
    cell = found[INPUTISO]
    card = cell.cards[name]
    assert device(cell, name).kind == kind
    leff, weff, u0, _ = hand_values(card, w, 0.15, config.temp)
    vt = card["vth"]
    cox = 3.9 * EPSILON0 / card["toxe"]
    expected = 1 / (u0 * cox * (weff / leff) * (1.8 - vt))
    found_r = cell.resistance(device(cell, name), 1.8)
    print(f"{name}: VT {vt:.4f} V, U0 {u0 * 1e4:.1f} cm2/Vs, R {expected:.1f} ohm,"
          f" solver {found_r:.1f} ohm")
    assert 0.2 < vt < 1.2
    assert found_r == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.ngspice
def test_input_capacitance_of_inputiso1p_1_a_by_hand(typical):
    _, found = typical
    cell = found[INPUTISO]
    total = 0.0
    for name in ("X2", "X4"):
        card = cell.cards[name]
        assert device(cell, name).gate == "A"
        w, l = 0.42e-6, 0.15e-6
        cox = card["epsrox"] * EPSILON0 / card["toxe"]
        total += 2 * w * card["cgdo"] + w * (l - 2 * card["dlc"]) * cox + w * card["cgso"]
    expected = total / 1e-15
    solved = cell.cin("A")
    print(f"inputiso1p_1 A: hand {expected:.5f} fF, solver {solved['total']:.5f} fF")
    assert len(solved["devices"]) == 2
    assert solved["total"] == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.ngspice
def test_scaled_input_capacitance_of_inputiso1p_1_a_by_hand(typical):
    config, found = typical
    cell = found[INPUTISO]
    total = 0.0
    for name in ("X2", "X4"):
        card = cell.cards[name]
        w, l = 0.42e-6, 0.15e-6
        vt = card["vth"]
        cox = card["epsrox"] * EPSILON0 / card["toxe"]
        channel = w * (l - 2 * card["dlc"]) * cox * (1.8 - vt) / 1.8
        total += 2 * w * card["cgdo"] + channel + w * card["cgso"]
    expected = total / 1e-15
    solved = cell.cin("A", scaled_supply=1.8)
    print(f"inputiso1p_1 A scaled: hand {expected:.5f} fF, solver {solved['total']:.5f} fF")
    assert solved["total"] == pytest.approx(expected, rel=1e-9, abs=0)


def cout_by_hand(cell, temp, supply):
    total = 0.0
    for item in cell.netlist.devices:
        card = cell.cards[item.name]
        w = item.w * 1e-6
        side = "d" if item.drain == "Y" else "s"
        assert card[f"a{side}"] == 0 and card[f"p{side}"] == 0
        rise = temp + KELVIN - card["tnom"]
        zero_bias = card[f"cjswg{side}"] * (1 + card["tcjswg"] * rise)
        potential = card[f"pbswg{side}"] - card["tpbswg"] * rise
        weffcj = w - 2 * card["dwj"]
        total += (2 * w * card[f"cg{side}o"]
                  + weffcj * zero_bias * (1 + supply / 2 / potential) ** -card[f"mjswg{side}"])
    return total / 1e-15


@pytest.mark.ngspice
def test_output_capacitance_of_clkinvkapwr_8_by_hand(typical):
    config, found = typical
    cell = found[CLKINV]
    expected = cout_by_hand(cell, config.temp, 1.8)
    solved = cell.cout("Y", 1.8)
    print(f"clkinvkapwr_8 Y: hand {expected:.4f} fF, solver {solved:.4f} fF")
    assert solved == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, kind, count, width", [("fall", "n", 8, 0.42),
                                                      ("rise", "p", 12, 1.0)])
def test_t50_of_clkinvkapwr_8_by_hand(typical, edge, kind, count, width):
    config, found = typical
    cell = found[CLKINV]
    external = 10.0
    levels = ({"A": 0}, {"A": 1}) if edge == "fall" else ({"A": 1}, {"A": 0})
    events = cell.sequence_events(list(levels))
    assert [(event.output, event.edge) for event in events] == [("Y", edge)]

    # Parallel devices of one size share one card
    one = next(item for item in cell.netlist.devices if item.kind == kind)
    leff, weff, u0, _ = hand_values(cell.cards[one.name], width, 0.15, config.temp)
    vt = cell.cards[one.name]["vth"]
    cox = 3.9 * EPSILON0 / cell.cards[one.name]["toxe"]
    resistance = 1 / (count * u0 * cox * (weff / leff) * (1.8 - vt))
    load = (cout_by_hand(cell, config.temp, 1.8) + external) * 1e-15
    tau = resistance * load
    overdrive = 1.8 - vt

    # The output reaches half the supply still saturated where VT is above it
    if overdrive < 0.9:
        expected = 2 * tau * 0.9 / overdrive
    else:
        expected = tau * (2 * vt / overdrive + math.log(4 * overdrive / 1.8 - 1))
    predicted = cell.predict(events[0], external)
    print(f"clkinvkapwr_8 Y {edge}: R {resistance:.1f} ohm, C {load * 1e15:.3f} fF,"
          f" t50 hand {expected * 1e12:.3f} ps, solver {predicted['t50'] * 1e12:.3f} ps")
    assert predicted["resistance"] == pytest.approx(resistance, rel=1e-9, abs=0)
    assert predicted["t50"] == pytest.approx(expected, rel=1e-9, abs=0)


# Sensitivity

@pytest.mark.ngspice
def test_two_bins_meeting_at_one_micron_resolve_alike(load_config, tmp_path, own_store):
    config = load_config(CONFIG)
    probes = [(PFET, 0.999, 0.15), (PFET, 1.001, 0.15)]
    cards = solver.read_cards(config, [], tmp_path, probes=probes, store=own_store)
    below, above = (cards[("probe", solver.probe_name(*probe))] for probe in probes)
    print(f"bins {below['bin']} (w to {below['wmax']:g}) and {above['bin']}"
          f" (w from {above['wmin']:g}); raw vth0 {below['vth0']} and {above['vth0']}")
    assert below["bin"] != above["bin"]
    assert below["wmax"] == pytest.approx(1e-6, rel=1e-9, abs=0)
    assert above["wmin"] == pytest.approx(1e-6, rel=1e-9, abs=0)

    # Resolve both bins at exactly 1 um; ngspice evaluates each probe's own threshold
    meeting = stages.Device("X0", "d", "g", "s", "b", PFET, "p", 1.0, 0.15)
    resolved = [solver.resolve(card, meeting, config.temp) for card in (below, above)]
    print(f"vth {resolved[0].vt:.5f} and {resolved[1].vt:.5f} V,"
          f" U0 {resolved[0].u0:.5e} and {resolved[1].u0:.5e}")
    assert abs(below["vth0"] - above["vth0"]) > 0.1
    assert resolved[0].vt == pytest.approx(resolved[1].vt, abs=1e-3)
    assert resolved[0].u0 == pytest.approx(resolved[1].u0, rel=1e-3, abs=0)
    assert resolved[0].weff == pytest.approx(resolved[1].weff, rel=1e-9, abs=0)


@pytest.mark.ngspice
def test_an_edited_sw_vth0_moves_the_solver_as_it_moves_ngspice(copied_models, load_config,
                                                                   tmp_path, own_store):
    library, edited = copied_models
    plain = load_config(CONFIG)
    parameters = library / "continuous" / "parameters_fet_tt.spice"
    text = parameters.read_text()
    line = re.compile(r"^\.param sw_vth0_sky130_fd_pr__nfet_01v8 = .*$", re.MULTILINE)
    assert len(line.findall(text)) == 1
    parameters.write_text(line.sub(".param sw_vth0_sky130_fd_pr__nfet_01v8 = 0.05", text))
    edited = dataclasses.replace(plain, models=edited.models)

    figures = {}
    for label, config in (("kit", plain), ("edited", edited)):
        cell = solver.cells_at(config, [CLKINV], tmp_path / label / "cards",
                               store=own_store)[CLKINV]
        rows = comparison.compare(config, cell, tmp_path / label / "stages", own_store)
        fall = next(row for row in rows if row["output_edge"] == "fall")
        figures[label] = fall
        print(f"{label}: R {fall['resistance']:.1f} ohm, t50 solver {fall['t50'] * 1e12:.2f} ps,"
              f" ngspice {fall['ngspice_t50'] * 1e12:.2f} ps")
    solver_move = figures["edited"]["t50"] - figures["kit"]["t50"]
    ngspice_move = figures["edited"]["ngspice_t50"] - figures["kit"]["ngspice_t50"]
    print(f"VT {figures['kit']['vt']:.4f} V, edited {figures['edited']['vt']:.4f} V")
    assert figures["edited"]["vt"] > figures["kit"]["vt"] + 0.02
    assert figures["edited"]["resistance"] > figures["kit"]["resistance"]
    assert solver_move > 0 and ngspice_move > 0
    assert figures["edited"]["ngspice_t1090"] > figures["kit"]["ngspice_t1090"]


def test_the_path_takes_the_highest_threshold_on_the_output():
    low = solver.Values("n", 1e-7, 4e-7, 8e-3, 0.40, 0.03, 4e-7)
    high = dataclasses.replace(low, vt=0.45)
    inner = dataclasses.replace(low, vt=0.90)
    outer_a = stages.Device("XA", "Y", "A", "VGND", "VNB", NFET, "n", 0.42, 0.15)
    outer_b = stages.Device("XB", "VGND", "B", "Y", "VNB", NFET, "n", 0.42, 0.15)
    series = stages.Device("XC", "n1", "C", "VGND", "VNB", NFET, "n", 0.42, 0.15)
    for first, second in ((low, high), (high, low)):
        values = {"XA": first, "XB": second, "XC": inner}
        assert solver.path_threshold(values, [outer_a, outer_b, series], "Y") == 0.45
    with pytest.raises(solver.SolverError, match="no conducting device on Y"):
        solver.path_threshold({"XC": inner}, [series], "Y")


def test_a_device_just_past_its_bin_fails(typical):
    _, found = typical
    cell = found[INPUTISO]
    card = cell.cards["X2"]
    edge = card["wmax"] / card["scale"]
    solver.resolve(card, dataclasses.replace(device(cell, "X2"), w=edge), 25.0)
    with pytest.raises(solver.SolverError, match="falls in no bin"):
        solver.resolve(card, dataclasses.replace(device(cell, "X2"), w=edge * (1 + 1e-8)), 25.0)
    lowest = card["lmin"] / card["scale"]
    solver.resolve(card, dataclasses.replace(device(cell, "X2"), l=lowest), 25.0)
    with pytest.raises(solver.SolverError, match="falls in no bin"):
        solver.resolve(card, dataclasses.replace(device(cell, "X2"), l=lowest * (1 - 1e-8)), 25.0)


# Bad input

def test_a_missing_card_parameter_is_named(typical):
    _, found = typical
    cell = found[INPUTISO]
    card = dict(cell.cards["X2"])
    del card["u0"]
    with pytest.raises(solver.SolverError, match="missing card parameter u0"):
        solver.resolve(card, device(cell, "X2"), 25.0)


def test_a_device_in_no_bin_is_named(typical):
    _, found = typical
    cell = found[INPUTISO]
    wide = dataclasses.replace(device(cell, "X2"), w=0.9)
    with pytest.raises(solver.SolverError,
                       match=r"X2: sky130_fd_pr__nfet_01v8 .* falls in no bin"):
        solver.resolve(cell.cards["X2"], wide, 25.0)


def test_an_unprinted_parameter_in_the_log_is_named():
    log = ("@device probe/dev\n BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n"
           "      model   x1:nshort_model.48\n       vth0             ?????????\n"
           "@end probe/dev\n")
    with pytest.raises(solver.SolverError, match="missing card parameter vth0"):
        solver.parse_cards(log, [("probe", "dev")], "log")
    with pytest.raises(solver.SolverError, match="unparsed line 3"):
        solver.parse_cards("@device probe/dev\n model x1:nshort_model.48\n vth0 0.5 extra\n"
                           "@end probe/dev\n", [("probe", "dev")], "log")
    with pytest.raises(solver.SolverError, match="device probe/dev did not finish"):
        solver.parse_cards("@device probe/dev\n vth0 0.5\n", [("probe", "dev")], "log")
    with pytest.raises(solver.SolverError, match="no values for probe dev"):
        solver.parse_cards("ngspice-45 done\n", [("probe", "dev")], "log")


BLOCK = ("@device {owner}/{name}\n BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n"
         "      model   x1:nshort_model.48\n{values}{vth}@end {owner}/{name}\n")


def block(card, owner, name, vth):
    values = "".join(f"  {key} {value!r}\n" for key, value in card.items()
                     if key in solver.CARD + solver.INSTANCE)
    values += f"  biased_delvto {card['delvto']!r}\n"
    return BLOCK.format(owner=owner, name=name, values=values, vth=vth)


@pytest.mark.parametrize("vth, message", [
    ("", "missing card parameter vth"),
    ("  vth\n", r"missing card parameter vth \(ngspice prints no value\)"),
    ("  vth nan\n", "vth = nan"),
    ("  vth ?????\n", r"missing card parameter vth \(ngspice prints '\?\?\?\?\?'\)"),
    ("  vth -0.2\n", "vth -0.2 V is not positive")])
def test_a_missing_or_unreadable_vth_names_the_device(typical, vth, message):
    _, found = typical
    card = found[INPUTISO].cards["X5"]
    good = block(card, INPUTISO, "X5", f"  vth {card['vth']!r}\n")
    assert solver.parse_cards(good, [(INPUTISO, "X5")], "log")[(INPUTISO, "X5")]["vth"] == card["vth"]
    with pytest.raises(solver.SolverError, match=f"{INPUTISO} X5: {message}"):
        solver.parse_cards(block(card, INPUTISO, "X5", vth), [(INPUTISO, "X5")], "log")


def test_a_twin_with_another_delvto_is_named(typical):
    _, found = typical
    card = dict(found[INPUTISO].cards["X5"])
    text = block(card, INPUTISO, "X5", f"  vth {card['vth']!r}\n").replace(
        f"  biased_delvto {card['delvto']!r}", "  biased_delvto 0.0")
    with pytest.raises(solver.SolverError, match="X5: the biased twin's delvto 0"):
        solver.parse_cards(text, [(INPUTISO, "X5")], "log")


def test_a_card_without_vth_stops_the_resolve(typical):
    _, found = typical
    cell = found[INPUTISO]
    card = dict(cell.cards["X5"])
    del card["vth"]
    with pytest.raises(solver.SolverError, match="X5: missing card parameter vth"):
        solver.resolve(card, device(cell, "X5"), 25.0)
    with pytest.raises(solver.SolverError, match="X5: vth nan V"):
        solver.resolve(dict(card, vth=math.nan), device(cell, "X5"), 25.0)


def test_a_garbled_netlist_line_is_quoted(load_config, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt {INPUTISO} A SLEEP VGND VNB VPB VPWR X\n"
                       "X0 a_150_297# SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt"
                       " w=420000u l=150000u\n"
                       "X1 VGND a_68_297#\n.ends\n")
    config = load_config(CONFIG)
    with pytest.raises((solver.SolverError, stages.StageError), match="X1 VGND a_68_297#"):
        solver.cells_at(config, [INPUTISO], tmp_path / "run", netlist=netlist)


def test_a_cell_of_no_kit_is_named(load_config, tmp_path):
    config = load_config(CONFIG)
    with pytest.raises((solver.SolverError, stages.StageError),
                       match="sky130_fd_sc_hd__nokit_1"):
        solver.cells_at(config, ["sky130_fd_sc_hd__nokit_1"], tmp_path)

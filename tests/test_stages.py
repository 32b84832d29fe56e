# Switch-level stages

import math

import pytest

from egcapwatch import stages

PREFIX = "sky130_fd_sc_hd__"
INPUTISO = PREFIX + "lpflow_inputiso1p_1"
ISOBUF = PREFIX + "lpflow_isobufsrc_4"
CLKINV = PREFIX + "lpflow_clkinvkapwr_8"
CLKBUF = PREFIX + "lpflow_clkbufkapwr_2"
LATCH = PREFIX + "lpflow_inputisolatch_1"
LSBUF = PREFIX + "lpflow_lsbuf_lh_isowell_tap_1"
SUPPLIES = ("VGND", "VPWR", "KAPWR", "LOWLVPWR")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

FIGHT = f"""\
.subckt fight A B VGND VPWR Y
X0 Y A VGND VGND {NFET} w=650000u l=150000u
X1 Y B VPWR VPWR {PFET} w=1e+06u l=150000u
.ends
"""
HAZARD = f"""\
.subckt hazard A VGND VPWR Y
X0 B A VGND VGND {NFET} w=420000u l=150000u
X1 B A VPWR VPWR {PFET} w=420000u l=150000u
X2 Y A VPWR VPWR {PFET} w=420000u l=150000u
X3 Y B VPWR VPWR {PFET} w=420000u l=150000u
X4 Y A n1 VGND {NFET} w=420000u l=150000u
X5 n1 B VGND VGND {NFET} w=420000u l=150000u
.ends
"""
SR = f"""\
.subckt sr S R VGND VPWR Q QB
X0 n1 R VPWR VPWR {PFET} w=420000u l=150000u
X1 Q QB n1 VPWR {PFET} w=420000u l=150000u
X2 Q R VGND VGND {NFET} w=420000u l=150000u
X3 Q QB VGND VGND {NFET} w=420000u l=150000u
X4 n2 S VPWR VPWR {PFET} w=420000u l=150000u
X5 QB Q n2 VPWR {PFET} w=420000u l=150000u
X6 QB S VGND VGND {NFET} w=420000u l=150000u
X7 QB Q VGND VGND {NFET} w=420000u l=150000u
.ends
"""
RING = f"""\
.subckt ring EN VGND VPWR Y1 Y2 Y3
X0 Y1 EN VPWR VPWR {PFET} w=420000u l=150000u
X1 Y1 Y3 VPWR VPWR {PFET} w=420000u l=150000u
X2 Y1 EN n1 VGND {NFET} w=420000u l=150000u
X3 n1 Y3 VGND VGND {NFET} w=420000u l=150000u
X4 Y2 Y1 VPWR VPWR {PFET} w=420000u l=150000u
X5 Y2 Y1 VGND VGND {NFET} w=420000u l=150000u
X6 Y3 Y2 VPWR VPWR {PFET} w=420000u l=150000u
X7 Y3 Y2 VGND VGND {NFET} w=420000u l=150000u
.ends
"""


def rails_of(netlist, volts=1.8):
    return {port: 0.0 if port == "VGND" else volts
            for port in netlist.ports if port in SUPPLIES}


def cell(name, text=None, tmp_path=None):
    if text is not None:
        path = tmp_path / f"{name}.sp"
        path.write_text(text)
        netlist = stages.read(name, path)
    else:
        netlist = stages.read(name)
    rails = rails_of(netlist)
    return netlist, stages.stages(netlist, rails), rails


def run(name, sequence, resistance=None, text=None, tmp_path=None):
    netlist, found, rails = cell(name, text, tmp_path)
    result = stages.events(netlist, found, rails, sequence, resistance=resistance)
    for event in result:
        print(f"  {event.output} {event.edge} after {event.trigger} {event.trigger_edge},"
              f" path {list(event.path)}, fighting {list(event.fighting)}")
    return result


def summary(result):
    return [(event.output, event.edge, event.trigger) for event in result]


def by_size(device):
    """1 kohm per square, the pfet 2.5 times weaker."""
    return 1000.0 * device.l / device.w * (2.5 if device.kind == "p" else 1.0)


def by_kind(nfet, pfet):
    return lambda device: nfet if device.kind == "n" else pfet


# Netlist reading

def test_kit_devices_are_read_in_the_netlist_units():
    print("inputiso1p_1 X0 and X5, inputisolatch_1 X2")
    netlist = stages.read(INPUTISO)
    assert netlist.ports == ("A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X")
    first = netlist.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == \
        ("X0", "a_150_297#", "SLEEP", "VPWR", "VPB")
    assert (first.kind, first.w, first.l, first.nf, first.m, first.params) == \
        ("p", pytest.approx(0.42), pytest.approx(0.15), 1.0, 1.0, ())
    assert netlist.devices[5].w == pytest.approx(1.0)
    special = {device.name: device for device in stages.read(LATCH).devices}["X2"]
    assert special.model == "sky130_fd_pr__special_nfet_01v8" and special.kind == "n"
    assert hash(first)


def test_extracted_parameters_and_capacitors_are_kept(tmp_path):
    print("device with nf, m, ad, pd and a capacitor")
    path = tmp_path / "probe.sp"
    path.write_text(".subckt probe A VGND Y\n"
                    f"X0 Y A VGND VGND {NFET} w=840000u l=150000u nf=2 m=3 AD=0.1 pd=1.2\n"
                    "C0 Y VGND 0.25f\n.ends\n")
    netlist = stages.read("probe", path)
    device = netlist.devices[0]
    assert (device.w, device.nf, device.m) == (pytest.approx(0.84), 2.0, 3.0)
    assert device.params == (("ad", 0.1), ("pd", 1.2))
    assert netlist.capacitors == (stages.Capacitor("C0", "Y", "VGND", pytest.approx(0.25e-15)),)


@pytest.mark.parametrize("line, message", [
    ("X9 a b", "unparsed netlist line: 'X9 a b'"),
    ("R0 Y VGND 1k", "unparsed netlist line: 'R0 Y VGND 1k'"),
    ("+ w=420000u", r"unparsed netlist line: '\+ w=420000u'"),
    (f"X0 Y A VGND VGND {NFET} l=150000u", "no w"),
    (f"X0 Y A VGND VGND {NFET} w=420000u", "no l"),
    (f"X0 Y A VGND VGND {NFET} w=42o000u l=150000u", "unreadable number '42o000u'"),
    (f"X0 Y A VGND VGND {NFET} w=420000u l=150000u m=0", "unusable size"),
    (f"X0 Y A VGND VGND {NFET} w=420000u l=150000u nf", "unreadable parameter 'nf'"),
    ("C0 Y VGND", "a capacitor takes two nodes"),
    ("C0 Y VGND -1f", "negative capacitance"),
])
def test_a_garbled_line_fails_naming_the_cell_and_line(tmp_path, line, message):
    print(f"line {line!r}")
    path = tmp_path / "bad.sp"
    path.write_text(f".subckt {INPUTISO} A VGND Y\n{line}\n.ends\n")
    with pytest.raises(stages.StageError, match=f"^{INPUTISO}: .*{message}"):
        stages.read(INPUTISO, path)


def test_a_device_named_twice_fails(tmp_path):
    print("two X0 lines")
    path = tmp_path / "twice.sp"
    line = f"X0 Y A VGND VGND {NFET} w=420000u l=150000u"
    path.write_text(f".subckt twice A VGND Y\n{line}\n{line}\n.ends\n")
    with pytest.raises(stages.StageError, match="X0 is named twice"):
        stages.read("twice", path)


def test_a_model_of_neither_kind_fails(tmp_path):
    print("model sky130_fd_pr__res_generic_po")
    path = tmp_path / "model.sp"
    path.write_text(".subckt model A VGND Y\n"
                    "X3 Y A VGND VGND sky130_fd_pr__res_generic_po w=420000u l=150000u\n.ends\n")
    with pytest.raises(stages.StageError, match="X3 has model sky130_fd_pr__res_generic_po"):
        stages.read("model", path)


def test_a_cell_missing_from_the_kit_fails():
    print("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(stages.StageError, match="^sky130_fd_sc_hd__nokit_1: "):
        stages.read("sky130_fd_sc_hd__nokit_1")


# Stages

@pytest.mark.parametrize("name, outputs", [
    (INPUTISO, ["a_68_297#", "X"]),
    (ISOBUF, ["a_419_21#", "X"]),
    (CLKINV, ["Y"]),
    (CLKBUF, ["a_27_47#", "X"]),
    (LATCH, ["a_27_47#", "a_193_47#", "a_476_47#", "a_629_21#", "Q"]),
    (LSBUF, ["a_505_297#", "a_714_58#", "a_620_911#", "a_1028_32#", "X"]),
])
def test_stage_outputs_of_the_six_cells(name, outputs):
    print(f"{name}: {', '.join(outputs)}")
    netlist, found, _ = cell(name)
    assert [stage.output for stage in found] == sorted(outputs)
    grouped = {device for stage in found for device in stage.devices}
    assert grouped == {device.name for device in netlist.devices}


def test_stage_fields_of_inputiso1p():
    print("inputiso1p_1 NOR stage and its inverter")
    _, found, _ = cell(INPUTISO)
    inverter, nor = found
    assert (nor.output, nor.devices, nor.inputs) == \
        ("a_68_297#", ("X0", "X2", "X3", "X4"), ("A", "SLEEP"))
    assert nor.nodes == ("a_150_297#", "a_68_297#")
    assert (nor.high, nor.low, nor.supply) == (("VPWR",), ("VGND",), 1.8)
    assert (inverter.output, inverter.devices, inverter.inputs) == \
        ("X", ("X1", "X5"), ("a_68_297#",))


def test_series_and_latch_nodes_are_not_outputs():
    print("isobufsrc_4 a_27_297#, inputisolatch_1 a_476_47# group")
    _, found, _ = cell(ISOBUF)
    assert "a_27_297#" in found[0].nodes and len(found[0].devices) == 16
    _, found, _ = cell(LATCH)
    stored = {stage.output: stage for stage in found}["a_476_47#"]
    assert stored.nodes == ("a_381_369#", "a_381_47#", "a_476_47#", "a_560_413#", "a_575_47#")
    assert stored.inputs == ("D", "a_193_47#", "a_27_47#", "a_629_21#")


def test_stage_supplies_follow_their_rails():
    print("clkinvkapwr_8 on KAPWR, lsbuf input inverter on LOWLVPWR")
    assert cell(CLKINV)[1][0].high == ("KAPWR",)
    netlist = stages.read(LSBUF)
    rails = dict(rails_of(netlist), LOWLVPWR=1.2)
    found = {stage.output: stage for stage in stages.stages(netlist, rails)}
    assert (found["a_505_297#"].high, found["a_505_297#"].supply) == (("LOWLVPWR",), 1.2)
    assert found["X"].supply == 1.8


def test_two_high_rails_at_different_voltages_fail(tmp_path):
    print("one stage between VPWR 1.8 V and KAPWR 1.2 V")
    path = tmp_path / "two.sp"
    path.write_text(".subckt two A KAPWR VGND VPWR Y\n"
                    f"X0 Y A VPWR VPWR {PFET} w=420000u l=150000u\n"
                    f"X1 Y A KAPWR VPWR {PFET} w=420000u l=150000u\n"
                    f"X2 Y A VGND VGND {NFET} w=420000u l=150000u\n.ends\n")
    netlist = stages.read("two", path)
    rails = {"VGND": 0.0, "VPWR": 1.8, "KAPWR": 1.8}
    assert stages.stages(netlist, rails)[0].high == ("KAPWR", "VPWR")
    with pytest.raises(stages.StageError, match="KAPWR 1.2 V, VPWR 1.8 V"):
        stages.stages(netlist, dict(rails, KAPWR=1.2))


def test_unusable_rails_fail():
    print("a negative rail, a stage with no ground")
    netlist = stages.read(INPUTISO)
    with pytest.raises(stages.StageError, match="rails need a voltage"):
        stages.stages(netlist, {"VGND": -0.1, "VPWR": 1.8})
    with pytest.raises(stages.StageError, match="reaches no ground"):
        stages.stages(netlist, {"VGND": 1.8, "VPWR": 1.8})


# Resistor networks

def resistors(*links):
    found = []
    for number, (one, other, ohms, m) in enumerate(links):
        found.append(stages.Device(f"R{number}", one, "g", other, "b", NFET, "n", 1.0, 1.0,
                                   m=m, params=(("ohms", ohms),)))
    return found


def ohms(device):
    return dict(device.params)["ohms"]


def test_series_and_parallel():
    print("two 100 ohm in series and in parallel")
    series = resistors(("Y", "a", 100.0, 1), ("a", "VGND", 100.0, 1))
    parallel = resistors(("Y", "VGND", 100.0, 1), ("VGND", "Y", 100.0, 1))
    assert stages.effective_resistance(series, "Y", {"VGND"}, ohms) == pytest.approx(200.0)
    assert stages.effective_resistance(parallel, "Y", {"VGND"}, ohms) == pytest.approx(50.0)


def test_wheatstone_bridge():
    # Y-a 1, Y-b 2, a-rail 3, b-rail 4, bridge a-b 5:
    # (1*2*(3+4) + 3*4*(1+2) + 5*(1+3)*(2+4)) / ((1+2)*(3+4) + 5*(1+2+3+4)) = 170/71
    print("unbalanced bridge, 170/71 ohm")
    bridge = resistors(("Y", "a", 1.0, 1), ("Y", "b", 2.0, 1), ("a", "VPWR", 3.0, 1),
                       ("b", "KAPWR", 4.0, 1), ("a", "b", 5.0, 1))
    value = stages.effective_resistance(bridge, "Y", {"VPWR", "KAPWR"}, ohms)
    assert value == pytest.approx(170 / 71, rel=1e-12)


def test_multiplier_and_missing_path():
    print("m=2 halves, a dead end gives inf")
    assert stages.effective_resistance(resistors(("Y", "VGND", 100.0, 2)), "Y", {"VGND"},
                                       ohms) == pytest.approx(50.0)
    dead = resistors(("Y", "a", 100.0, 1), ("b", "VGND", 100.0, 1))
    assert stages.effective_resistance(dead, "Y", {"VGND"}, ohms) == math.inf
    assert stages.effective_resistance([], "Y", {"VGND"}, ohms) == math.inf


@pytest.mark.parametrize("value", [0.0, -5.0, math.inf, math.nan, None])
def test_an_unusable_resistance_fails(value):
    print(f"resistance {value!r}")
    with pytest.raises(stages.StageError, match="R0: resistance"):
        stages.effective_resistance(resistors(("Y", "VGND", 1.0, 1)), "Y", {"VGND"},
                                    lambda device: value)


# Steady state

def test_settle_gives_the_cell_functions():
    print("inputiso1p_1 X = A or SLEEP, isobufsrc_4 X = A and not SLEEP")
    netlist, found, rails = cell(INPUTISO)
    for a in (0, 1):
        for sleep in (0, 1):
            state = stages.settle(netlist, found, rails, {"A": a, "SLEEP": sleep})
            assert state["X"] == (a | sleep), (a, sleep)
    netlist, found, rails = cell(ISOBUF)
    for a in (0, 1):
        for sleep in (0, 1):
            state = stages.settle(netlist, found, rails, {"A": a, "SLEEP": sleep})
            assert state["X"] == (a & (1 - sleep)), (a, sleep)


def test_a_closed_latch_keeps_what_it_stored():
    print("inputisolatch_1 holds Q through SLEEP_B low")
    netlist, found, rails = cell(LATCH)
    for d in (0, 1):
        state = stages.settle(netlist, found, rails, {"SLEEP_B": 1, "D": d})
        assert state["Q"] == d
        state = stages.settle(netlist, found, rails, {"SLEEP_B": 0, "D": d}, state)
        state = stages.settle(netlist, found, rails, {"SLEEP_B": 0, "D": 1 - d}, state)
        assert (state["Q"], state["a_476_47#"]) == (d, 1 - d)


def test_a_closed_latch_from_nothing_fails():
    print("inputisolatch_1 with SLEEP_B low from all unknown")
    netlist, found, rails = cell(LATCH)
    with pytest.raises(stages.StageError, match="Q unknown; a_476_47# unknown; a_629_21# unknown"):
        stages.settle(netlist, found, rails, {"SLEEP_B": 0, "D": 1})


@pytest.mark.parametrize("levels", [{"A": 1}, {"A": 1, "SLEEP": 0, "B": 0},
                                    {"A": 2, "SLEEP": 0}, {"A": None, "SLEEP": 0}])
def test_levels_must_set_every_input(levels):
    print(f"levels {levels}")
    netlist, found, rails = cell(INPUTISO)
    with pytest.raises(stages.StageError, match="must set each of A, SLEEP to 0 or 1"):
        stages.settle(netlist, found, rails, levels)


def test_an_oscillating_loop_has_no_steady_state(tmp_path):
    print("three-stage ring enabled")
    netlist, found, rails = cell("ring", RING, tmp_path)
    state = stages.settle(netlist, found, rails, {"EN": 0})
    assert state["Y3"] == 1
    with pytest.raises(stages.StageError, match="after 12 passes, still switching"):
        stages.settle(netlist, found, rails, {"EN": 1}, state)
    with pytest.raises(stages.StageError, match="Y1 switches twice"):
        run("ring", [{"EN": 0}, {"EN": 1}], text=RING, tmp_path=tmp_path)


# Events of the isolation and always-on cells

def test_inputiso1p_a_rise():
    print("inputiso1p_1 SLEEP=0, A 0 to 1")
    result = run(INPUTISO, [{"A": 0, "SLEEP": 0}, {"A": 1, "SLEEP": 0}])
    assert summary(result) == [("a_68_297#", "fall", "A"), ("X", "rise", "a_68_297#")]
    assert [event.path for event in result] == [("X2",), ("X5",)]
    assert [event.rail for event in result] == ["VGND", "VPWR"]
    assert result[0].trigger_edge == "rise" and result[1].trigger_edge == "fall"
    assert result[0].on == ("X0", "X2") and result[0].fighting == ()
    assert result[1].supply == 1.8


def test_inputiso1p_a_fall_through_the_series_pair():
    print("inputiso1p_1 SLEEP=0, A 1 to 0")
    result = run(INPUTISO, [{"A": 1, "SLEEP": 0}, {"A": 0, "SLEEP": 0}])
    assert summary(result) == [("a_68_297#", "rise", "A"), ("X", "fall", "a_68_297#")]
    assert result[0].path == ("X0", "X4")
    assert result[1].path == ("X1",)


def test_isobufsrc_a_rise_through_parallel_pairs():
    print("isobufsrc_4 SLEEP=0, A 0 to 1")
    result = run(ISOBUF, [{"A": 0, "SLEEP": 0}, {"A": 1, "SLEEP": 0}])
    assert summary(result) == [("a_419_21#", "fall", "A"), ("X", "rise", "a_419_21#")]
    assert result[0].path == ("X15",)
    assert result[1].path == ("X0", "X10", "X14", "X2", "X3", "X4", "X6", "X7")


def test_clkinvkapwr_a_fall():
    print("clkinvkapwr_8 A 1 to 0")
    result = run(CLKINV, [{"A": 1}, {"A": 0}])
    assert summary(result) == [("Y", "rise", "A")]
    assert len(result[0].path) == 12 and result[0].rail == "KAPWR"


def test_a_step_with_a_dead_end_branch_leaves_it_off_the_path():
    print("inputisolatch_1 transparent, D 0 to 1")
    result = run(LATCH, [{"SLEEP_B": 1, "D": 0}, {"SLEEP_B": 1, "D": 1}])
    assert summary(result) == [("a_476_47#", "fall", "D"), ("Q", "rise", "a_476_47#"),
                               ("a_629_21#", "rise", "a_476_47#")]
    assert result[0].path == ("X13", "X5")
    assert "X0" in result[0].on and "X15" in result[0].on


@pytest.mark.parametrize("stored, new, trigger", [(1, 0, "a_27_47#"), (0, 1, "a_193_47#")])
def test_inputisolatch_enable(stored, new, trigger):
    print(f"inputisolatch_1 stores D={stored}, D={new} while closed, SLEEP_B rises")
    sequence = [{"SLEEP_B": 1, "D": stored}, {"SLEEP_B": 0, "D": stored},
                {"SLEEP_B": 0, "D": new}, {"SLEEP_B": 1, "D": new}]
    result = run(LATCH, sequence)
    edge, back = ("rise", "fall") if new == 0 else ("fall", "rise")
    assert summary(result) == [("a_27_47#", "fall", "SLEEP_B"), ("a_193_47#", "rise", "a_27_47#"),
                               ("a_476_47#", edge, trigger), ("Q", back, "a_476_47#"),
                               ("a_629_21#", back, "a_476_47#")]
    assert result[2].path == (("X15", "X7") if new == 0 else ("X13", "X5"))


def test_lsbuf_contention_is_won_by_the_nfets():
    print("lsbuf_lh_isowell_tap_1 A 0 to 1, 1 kohm per square")
    result = run(LSBUF, [{"A": 0}, {"A": 1}], resistance=by_size)
    assert summary(result) == [("a_505_297#", "fall", "A"), ("a_714_58#", "fall", "A"),
                               ("a_620_911#", "rise", "a_505_297#"),
                               ("a_1028_32#", "fall", "a_620_911#"), ("X", "rise", "a_1028_32#")]
    assert result[1].fighting == ("X2",)
    assert result[1].path == ("X1", "X10", "X15", "X9")
    assert result[0].rail == "VGND" and result[2].fighting == ()


def test_lsbuf_without_a_resistance_fails_on_contention():
    print("lsbuf_lh_isowell_tap_1 with no resistance function")
    with pytest.raises(stages.StageError, match="contention"):
        run(LSBUF, [{"A": 0}, {"A": 1}])


# Contention and ordering

@pytest.mark.parametrize("nfet, pfet, falls", [(100.0, 1000.0, True), (1000.0, 100.0, False)])
def test_contention_on_a_rise_of_the_nfet_gate(tmp_path, nfet, pfet, falls):
    print(f"Y high, nfet {nfet:g} ohm turns on against pfet {pfet:g} ohm")
    result = run("fight", [{"A": 0, "B": 0}, {"A": 1, "B": 0}], by_kind(nfet, pfet), FIGHT,
                 tmp_path)
    if falls:
        assert summary(result) == [("Y", "fall", "A")]
        assert (result[0].path, result[0].fighting) == (("X0",), ("X1",))
    else:
        assert result == []


@pytest.mark.parametrize("nfet, pfet, rises", [(1000.0, 100.0, True), (100.0, 1000.0, False)])
def test_contention_on_a_fall_of_the_pfet_gate(tmp_path, nfet, pfet, rises):
    print(f"Y low, pfet {pfet:g} ohm turns on against nfet {nfet:g} ohm")
    result = run("fight", [{"A": 1, "B": 1}, {"A": 1, "B": 0}], by_kind(nfet, pfet), FIGHT,
                 tmp_path)
    if rises:
        assert (summary(result), result[0].fighting) == ([("Y", "rise", "B")], ("X0",))
    else:
        assert result == []


@pytest.mark.parametrize("ratio, decided", [(1 + 1e-8, True), (1 + 1e-10, False)])
def test_equal_strength_fails(tmp_path, ratio, decided):
    print(f"pfet {ratio!r} times the nfet resistance")
    sequence = [{"A": 0, "B": 0}, {"A": 1, "B": 0}]
    if decided:
        assert summary(run("fight", sequence, by_kind(1000.0, 1000.0 * ratio), FIGHT,
                           tmp_path)) == [("Y", "fall", "A")]
    else:
        with pytest.raises(stages.StageError, match="Y after A rise: .*equal strength"):
            run("fight", sequence, by_kind(1000.0, 1000.0 * ratio), FIGHT, tmp_path)


def test_contention_without_resistance_at_an_edge_fails(tmp_path):
    print("fight, A 0 to 1 with no resistance function")
    with pytest.raises(stages.StageError, match="Y after A rise: contention"):
        run("fight", [{"A": 0, "B": 0}, {"A": 1, "B": 0}], text=FIGHT, tmp_path=tmp_path)


def test_a_glitch_is_refused(tmp_path):
    print("NAND of A and its inverse, A 0 to 1")
    with pytest.raises(stages.StageError, match="Y switches twice"):
        run("hazard", [{"A": 0}, {"A": 1}], text=HAZARD, tmp_path=tmp_path)
    assert summary(run("hazard", [{"A": 1}, {"A": 0}], text=HAZARD, tmp_path=tmp_path)) == \
        [("B", "rise", "A")]


@pytest.mark.parametrize("final, passes", [({"R": 0, "S": 0}, True), ({"S": 0, "R": 0}, False)])
def test_a_race_away_from_the_steady_state_fails(tmp_path, final, passes):
    print(f"NOR latch with S and R high, both fall, {list(final)[0]} first")
    sequence = [{"S": 1, "R": 1}, final]
    if passes:
        assert summary(run("sr", sequence, text=SR, tmp_path=tmp_path)) == [("Q", "rise", "R")]
    else:
        with pytest.raises(stages.StageError, match="away from the steady state at Q, QB"):
            run("sr", sequence, text=SR, tmp_path=tmp_path)


@pytest.mark.parametrize("sequence, message", [
    ([{"A": 0, "SLEEP": 0}], "at least two steps"),
    ([{"A": 0, "SLEEP": 0}, {"A": 0, "SLEEP": 0}], "changes no input"),
    ([{"A": 0, "SLEEP": 0}, {"A": 1}], "must set each of"),
])
def test_an_unusable_sequence_fails(sequence, message):
    print(f"sequence {sequence}")
    with pytest.raises(stages.StageError, match=message):
        run(INPUTISO, sequence)

# Miller part: zero by definition and clamped nodes

import pytest

from egcapwatch import capacitance, cells, records

CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
FLOOR_FF = 0.0025
PCT = 0.5
ZERO = [("sky130_fd_sc_hd__lpflow_isobufsrc_4", "A"),
        ("sky130_fd_sc_hd__lpflow_inputisolatch_1", "SLEEP_B")]
CLAMPED = {("sky130_fd_sc_hd__lpflow_clkbufkapwr_2", "A"): {"a_27_47#": "KAPWR"},
           ("sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1", "A"): {"a_505_297#": "LOWLVPWR",
                                                                    "a_714_58#": "VPWR"}}
NETLIST = """* made-up cell
.subckt nokit_cell A B VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y n1 n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def record(config_name, name):
    return records.load(config_name, name)


def made_up_cell():
    pins = {"A": {"direction": "input"}, "B": {"direction": "input"},
            "Y": {"direction": "output", "function": "!(A&B)"}}
    return {"name": "nokit_cell", "pins": pins,
            "pg_pins": {name: {} for name in ("VGND", "VNB", "VPB", "VPWR")}}


def test_pin_driving_its_own_inverter_is_zero_by_definition(tmp_path):
    # A drives n1 alone; B shares Y and n2 with n1's devices
    netlist = tmp_path / "nokit.sp"
    netlist.write_text(NETLIST)
    cell = made_up_cell()
    assert cells.miller_zero_by_definition(cell, "A", netlist)
    assert not cells.miller_zero_by_definition(cell, "B", netlist)


def test_single_input_pin_is_never_zero_by_definition(tmp_path):
    netlist = tmp_path / "nokit.sp"
    netlist.write_text(NETLIST.replace(" A B ", " A ").replace("X3 n2 B", "X3 n2 A")
                       .replace("X5 Y B", "X5 Y A"))
    cell = made_up_cell()
    del cell["pins"]["B"]
    cell["pins"]["Y"]["function"] = "!A"
    assert not cells.miller_zero_by_definition(cell, "A", netlist)


def test_written_miller_is_zero_only_where_flagged():
    values = {"switching": {"rise": 2.0, "fall": 2.2}, "held": {"rise": 1.9, "fall": 2.1},
              "switching_bounded": {"rise": 2.4, "fall": 1.8}}
    flagged = capacitance.liberty_values(dict(values, miller_zero_by_definition=True))
    measured = capacitance.liberty_values(dict(values, miller_zero_by_definition=False))
    assert flagged["miller_capacitance"] == 0.0
    assert measured["miller_capacitance"] == pytest.approx(0.1)
    with pytest.raises(KeyError):
        capacitance.liberty_values(values)


@pytest.mark.parametrize("config_name", CONFIGS)
@pytest.mark.parametrize("name, pin", ZERO)
def test_zero_by_definition_pins(config_name, name, pin):
    values = record(config_name, name)["capacitance"][pin]
    measured = capacitance.miller_measured(values)
    switching = capacitance.liberty_values(values)["capacitance"]
    print(f"{config_name} {name} {pin}: Miller zero by definition, measured {measured:+.5f} fF"
          f" of {switching:.4f} fF")
    assert values["miller_zero_by_definition"] is True
    assert values["held_kind"] == "held"
    assert abs(measured) <= max(PCT / 100 * switching, FLOOR_FF)


@pytest.mark.parametrize("config_name", CONFIGS)
@pytest.mark.parametrize("name, pin", list(CLAMPED))
def test_clamped_pins(config_name, name, pin):
    found = record(config_name, name)
    values = found["capacitance"][pin]
    miller = capacitance.liberty_values(values)["miller_capacitance"]
    print(f"{config_name} {name} {pin}: clamps {values['clamp_levels']}, Miller {miller:.4f} fF")
    assert values["miller_zero_by_definition"] is False
    assert values["held_kind"] == "clamped"
    assert set(values["clamp_levels"]) == set(CLAMPED[(name, pin)])

    # Each clamp sits at its supply's level, read from the kit's header
    volts = kit_volts(config_name)
    for node, supply in CLAMPED[(name, pin)].items():
        assert values["clamp_levels"][node] == pytest.approx(volts[supply], abs=0.01), node
    assert miller > 0


def kit_volts(config_name):
    from egcapwatch import config as config_module
    return config_module.load(config_name, cells=[]).voltage_map

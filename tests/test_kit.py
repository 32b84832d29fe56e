# Kit reader tests

import copy
import tomllib
from pathlib import Path

import pytest

from egcapwatch import config, kit

ROOT = Path(__file__).resolve().parents[1]

INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")


# Corners against the locked limits

def locked_corners():
    data = tomllib.loads((ROOT / "signoff" / "egcapwatch.limits.toml").read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def test_locked_corners_name_the_three_configurations():
    assert sorted(locked_corners()) == sorted(CONFIGS)


@pytest.mark.parametrize("name", CONFIGS)
def test_liberty_header_matches_locked_corner(load_config, name):
    locked = locked_corners()[name]
    loaded = load_config(name)
    conditions = loaded.header["operating_conditions"]
    assert kit.process_of(loaded.liberty) == locked["process"]
    assert loaded.process == locked["process"]
    assert conditions["voltage"] == pytest.approx(locked["vdd"], abs=1e-9)
    assert conditions["temperature"] == pytest.approx(locked["temp"], abs=1e-9)


@pytest.mark.parametrize("name", CONFIGS)
def test_voltage_map_follows_vdd(load_config, name):
    loaded = load_config(name)
    for supply in ("KAPWR", "LOWLVPWR", "VPB", "VPWR"):
        assert supply in loaded.voltage_map, f"{name}: no voltage_map entry {supply}"
        assert loaded.volts(supply) == pytest.approx(loaded.vdd, abs=1e-9), supply


def test_missing_voltage_name_raises(load_config):
    with pytest.raises(config.ConfigError, match="nokit"):
        load_config("signoff-typical").volts("nokit")


# Temperature range

@pytest.mark.parametrize("temp, outside", [
    (-40.001, True), (125.001, True),
    (-39.999, False), (124.999, False),
    (-40.0, False), (125.0, False),
])
def test_temperature_outside(temp, outside):
    assert kit.temperature_outside(temp) is outside


# Process from the Liberty name

@pytest.mark.parametrize("stem, process", [
    ("sky130_fd_sc_hd__tt_025C_1v80", "tt"),
    ("sky130_fd_sc_hd__ss_100C_1v60", "ss"),
    ("sky130_fd_sc_hd__ff_n40C_1v95", "ff"),
])
def test_process_of(stem, process):
    assert kit.process_of(stem) == process


@pytest.mark.parametrize("stem", [
    "nokit__tt_025C_1v80",
    "sky130_fd_sc_hd__tt_025C",
    "sky130_fd_sc_hd__xx_025C_1v80",
    "sky130_fd_sc_hd__tt_025_1v80",
    "",
])
def test_process_of_rejects(stem):
    with pytest.raises(kit.KitError):
        kit.process_of(stem)


# Liberty pins against subcircuit ports

@pytest.fixture(scope="module")
def typical_cells(load_config):
    return load_config("signoff-typical").cells


@pytest.mark.parametrize("name", [INPUTISO, CLKINV])
def test_check_ports_passes_on_kit_cells(typical_cells, name):
    ports, _ = kit.read_subckt(name)
    kit.check_ports(typical_cells[name], ports)


def test_check_ports_pin_missing_from_liberty(typical_cells):
    cell = copy.deepcopy(typical_cells[INPUTISO])
    del cell["pins"]["SLEEP"]
    ports, _ = kit.read_subckt(INPUTISO)
    with pytest.raises(kit.KitError, match="SLEEP"):
        kit.check_ports(cell, ports)


def test_check_ports_supply_missing_from_liberty(typical_cells):
    cell = copy.deepcopy(typical_cells[CLKINV])
    del cell["pg_pins"]["KAPWR"]
    ports, _ = kit.read_subckt(CLKINV)
    with pytest.raises(kit.KitError, match="KAPWR"):
        kit.check_ports(cell, ports)


def test_check_ports_port_missing_from_spice(typical_cells):
    ports, _ = kit.read_subckt(CLKINV)
    ports = [port for port in ports if port != "KAPWR"]
    with pytest.raises(kit.KitError, match="KAPWR"):
        kit.check_ports(typical_cells[CLKINV], ports)


# Subcircuits

def test_read_subckt_kit_cell():
    ports, body = kit.read_subckt(INPUTISO)
    assert ports == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert len(body) == 6


def test_read_subckt_missing_cell():
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.read_subckt("sky130_fd_sc_hd__nokit_1")


def test_read_subckt_without_ends(cases):
    with pytest.raises(kit.KitError, match="made_up_inv"):
        kit.read_subckt("made_up_inv", cases / "netlist_no_ends.sp")


def test_read_subckt_stops_at_next_subckt(cases):
    # An unterminated cell must not take the next cell's lines as its own
    with pytest.raises(kit.KitError, match="made_up_inv"):
        kit.read_subckt("made_up_inv", cases / "netlist_unterminated.sp")


def test_read_subckt_reads_following_cell(cases):
    ports, body = kit.read_subckt("made_up_buf", cases / "netlist_unterminated.sp")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert len(body) == 4


# Cell area from the LEF

@pytest.mark.parametrize("name, area", [(INPUTISO, 6.256), (CLKINV, 16.2656)])
def test_lef_area(name, area):
    assert kit.lef_area(name) == pytest.approx(area, abs=1e-9)


def test_lef_area_own_file(cases):
    assert kit.lef_area("made_up_good", cases / "garbled_size.lef") == pytest.approx(3.7536)


def test_lef_area_garbled_size(cases):
    with pytest.raises(kit.KitError, match="made_up_no_by"):
        kit.lef_area("made_up_no_by", cases / "garbled_size.lef")


@pytest.mark.parametrize("name", ["made_up_short", "made_up_letter"])
def test_lef_area_garbled_number(cases, name):
    # A garbled number reaches float(), whose ValueError passes through
    with pytest.raises((kit.KitError, ValueError)):
        kit.lef_area(name, cases / "garbled_size.lef")


def test_lef_area_missing_macro(cases):
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit.lef_area("sky130_fd_sc_hd__nokit_1")
    with pytest.raises(kit.KitError, match="made_up_missing"):
        kit.lef_area("made_up_missing", cases / "garbled_size.lef")


# SPICE numbers

@pytest.mark.parametrize("text, value", [
    ("420000u", 0.42), ("1e+06u", 1.0), ("150000u", 0.15),
    ("650000u", 0.65), ("2.5meg", 2.5e6), ("10f", 1e-14), ("0.5", 0.5),
])
def test_spice_number(text, value):
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "12x", "", "u420000"])
def test_spice_number_garbled(text):
    with pytest.raises(kit.KitError):
        kit.spice_number(text)


def test_spice_number_garbled_digits():
    # The pattern accepts any run of digits, dots and signs, so float() raises here
    with pytest.raises((kit.KitError, ValueError)):
        kit.spice_number("1.2.3u")


# One mil is a thousandth of an inch, 25.4 um
@pytest.mark.parametrize("text, value", [
    ("1mil", 25.4e-6), ("2mil", 50.8e-6), ("0.5MIL", 12.7e-6),
])
def test_spice_number_mil(text, value):
    print(f"{text} = {value:g} m")
    assert kit.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3u", "1e", "--1u"])
def test_spice_number_garbled_is_kit_error(text):
    with pytest.raises(kit.KitError):
        kit.spice_number(text)

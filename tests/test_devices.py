# Model cards and the equation-4 gate sum

import pytest
import stores

from egcapwatch import devices, kit

CONFIG = "signoff-typical"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
CARD = ("toxe", "cgso", "cgdo", "dlc")

NETLIST = """\
.subckt probe A B VGND VPWR Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u m=2
X2 Y B VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""

LOG = """\
No. of Data Rows : 1
@card 1
 BSIM4v5 models (Berkeley Short Channel IGFET Model-4)
      model   x1:nshort_model.48

       toxe             4.148e-09
       cgso           2.44907e-10
       cgdo           2.44907e-10
        dlc           9.87908e-09
     epsrox                   3.9
       lmin               1.5e-07
       lmax               1.8e-07
       wmin               4.2e-07
       wmax               5.5e-07

@size 4.2E-07 1.5E-07
@end 1
ngspice-45 done
"""
SIZE = devices.Size(NFET, 0.42, 0.15)


@pytest.fixture(scope="module")
def sums(load_config, tmp_path_factory):
    """Equation-4 sums of both cells at signoff-typical, from one ngspice start."""
    return devices.equation4_sums(load_config(CONFIG), [INPUTISO, CLKINV],
                                  tmp_path_factory.mktemp("cards"),
                                  stores.OwnStore(tmp_path_factory.mktemp("cache")))


# Netlist sizes

def test_netlist_sizes_multipliers_and_gates(tmp_path):
    print("three devices, A gates two, one with m=2")
    path = tmp_path / "probe.sp"
    path.write_text(NETLIST)
    gated = devices.gate_devices("probe", "A", path)
    assert [device["name"] for device in gated] == ["X0", "X1"]
    assert gated[0]["size"] == devices.Size(NFET, 0.65, 0.15)
    assert gated[1]["size"] == devices.Size(PFET, 1.0, 0.15)
    assert [device["multiplier"] for device in gated] == [1.0, 2.0]
    assert devices.sizes(["probe"], path) == [devices.Size(NFET, 0.42, 0.15),
                                              devices.Size(NFET, 0.65, 0.15),
                                              devices.Size(PFET, 1.0, 0.15)]


def probe_sum(tmp_path):
    path = tmp_path / "probe.sp"
    path.write_text(NETLIST)
    card = {"scale": 1e-6, "toxe": 4.23e-9, "cgso": 5.93202e-11, "cgdo": 5.93202e-11,
            "dlc": -2.56e-9, "epsrox": 3.9, "bin": "b"}
    cards = {devices.Size(NFET, 0.65, 0.15).key: card, devices.Size(PFET, 1.0, 0.15).key: card}
    return devices.equation4("probe", "A", cards, path)


def test_multiplier_counts_in_the_sum(tmp_path):
    print("m=2 doubles a device's part")
    single, double = probe_sum(tmp_path)["devices"]
    assert double["total"] == pytest.approx(2 * single["total"] / 0.65 * 1.0, rel=1e-12)


def test_multiplier_is_listed_with_each_device(tmp_path):
    print("X1 of m=2 listed with multiplier 2")
    parts = probe_sum(tmp_path)["devices"]
    assert [(part["name"], part["multiplier"]) for part in parts] == [("X0", 1.0), ("X1", 2.0)]


@pytest.mark.parametrize("line, message", [
    ("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u mult=2", "mult"),
    ("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=65o000u l=150000u", "not a SPICE number"),
    ("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u", "without l"),
    ("X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650000u l=150000u m=0", "unusable"),
])
def test_unreadable_device_lines_fail(tmp_path, line, message):
    print(f"device line: {line}")
    path = tmp_path / "bad.sp"
    path.write_text(f".subckt bad A VGND Y\n{line}\n.ends\n")
    with pytest.raises((devices.DeviceError, kit.KitError), match=message):
        devices.gate_devices("bad", "A", path)


def test_a_pin_that_gates_nothing_fails(tmp_path):
    print("VPWR gates no device")
    path = tmp_path / "probe.sp"
    path.write_text(NETLIST)
    with pytest.raises(devices.DeviceError, match="no device has its gate on VPWR"):
        devices.gate_devices("probe", "VPWR", path)


# Library scale

def test_library_scale_is_read_from_its_options():
    print("scale=1.0u given twice")
    text = ".option scale=1.0u\n.options parser scale=1.0u\n.option reltol=1e-3\n"
    assert devices.library_scale(text) == 1e-6
    assert devices.library_scale(".option reltol=1e-3\n") == 1.0
    with pytest.raises(devices.DeviceError, match="more than one scale"):
        devices.library_scale(".option scale=1.0u\n.option scale=1\n")


# Log parsing

def test_a_full_card_parses():
    print("one card from a showmod block")
    card = devices.parse(LOG, [SIZE], "log")[SIZE.key]
    assert card["bin"] == "x1:nshort_model.48"
    assert card["cgso"] == 2.44907e-10
    assert (card["w_simulated"], card["l_simulated"]) == (4.2e-7, 1.5e-7)


@pytest.mark.parametrize("old, new, message", [
    ("        dlc           9.87908e-09\n", "", "no value for dlc"),
    ("9.87908e-09", "?????????", "unparsed line"),
    ("9.87908e-09", "9.87908e-09x", "unparsed line"),
    (" BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n",
     "No matching instances or models\n", "unparsed line"),
    ("@end 1\nngspice-45 done\n", "", "did not finish"),
    ("@card 1\n", "Error: no such parameter toxe.\n@card 1\n", "ngspice reports"),
    ("@size 4.2E-07 1.5E-07\n", "", "no value for w_simulated"),
])
def test_a_garbled_card_fails(old, new, message):
    print(f"log with {old.strip()!r} made {new.strip()!r}")
    assert old in LOG
    with pytest.raises(devices.DeviceError, match=message):
        devices.parse(LOG.replace(old, new, 1), [SIZE], "log")


def test_a_missing_card_fails():
    print("two sizes asked, one card in the log")
    with pytest.raises(devices.DeviceError, match="no card for"):
        devices.parse(LOG, [SIZE, devices.Size(PFET, 1.0, 0.15)], "log")


def test_ngspice_size_must_match_the_netlist_scaled():
    print("ngspice reports w of 0.84 um for a 0.42 um device")
    cards = devices.parse(LOG.replace("@size 4.2E-07", "@size 8.4E-07"), [SIZE], "log")
    with pytest.raises(devices.DeviceError, match="ngspice has w"):
        devices.check_cards(cards, [SIZE], 1e-6, "log")


# Cards resolved by ngspice

@pytest.mark.ngspice
def test_equation4_sum_of_inputiso1p_a_against_hand_calculation(sums):
    # inputiso1p_1 A gates X2 (nfet_01v8, W 0.42 um, L 0.15 um) and X4 (pfet_01v8_hvt,
    # W 0.42 um, L 0.15 um). Their cards at tt:
    #   nfet  TOXE 4.148e-9 m, CGSO = CGDO 2.44907e-10 F/m, DLC 9.87908e-9 m
    #   pfet  TOXE 4.23e-9 m,  CGSO = CGDO 5.93202e-11 F/m, DLC -2.56e-9 m
    # eps0 3.9 = 3.45313e-11 F/m, so Cox is 8.32481 fF/um2 (nfet) and 8.16344 fF/um2 (pfet).
    # nfet: 0.42 um x 4.89814e-10 F/m = 0.205722 fF overlap,
    #       Leff 0.15 - 2 x 0.00987908 = 0.130242 um, 0.42 x 0.130242 x 8.32481 = 0.455380 fF
    # pfet: 0.42 um x 1.186404e-10 F/m = 0.049829 fF overlap,
    #       Leff 0.15 + 2 x 0.00256 = 0.15512 um, 0.42 x 0.15512 x 8.16344 = 0.531851 fF
    # sum 0.205722 + 0.455380 + 0.049829 + 0.531851 = 1.242782 fF
    print("equation-4 sum of inputiso1p_1 A at signoff-typical")
    entry = sums[INPUTISO]["A"]
    parts = {part["name"]: part for part in entry["devices"]}
    assert sorted(parts) == ["X2", "X4"]
    written = {"X2": (4.148e-9, 2.44907e-10, 2.44907e-10, 9.87908e-9),
               "X4": (4.23e-9, 5.93202e-11, 5.93202e-11, -2.56e-9)}
    for name, values in written.items():
        for parameter, value in zip(CARD, values):
            assert parts[name][parameter] == pytest.approx(value, rel=1e-5), (name, parameter)
        assert parts[name]["w"] == pytest.approx(0.42e-6, rel=1e-9)
        assert parts[name]["l"] == pytest.approx(0.15e-6, rel=1e-9)
    assert parts["X2"]["overlap"] == pytest.approx(0.205722, rel=1e-4)
    assert parts["X2"]["channel"] == pytest.approx(0.455380, rel=1e-4)
    assert parts["X4"]["overlap"] == pytest.approx(0.049829, rel=1e-4)
    assert parts["X4"]["channel"] == pytest.approx(0.531851, rel=1e-4)
    assert entry["sum"] == pytest.approx(1.242782, rel=1e-4)
    print(f"sum {entry['sum']:.6f} fF")


@pytest.mark.ngspice
def test_equation4_sum_of_clkinvkapwr_8_a(sums):
    # clkinvkapwr_8 A gates 12 pfet_01v8_hvt of W 1.0 um and 8 nfet_01v8 of W 0.42 um,
    # all L 0.15 um. With the cards above, one pfet is 1.0 x 1.186404e-10 F/m = 0.118640 fF
    # plus 1.0 x 0.15512 x 8.16344 = 1.266312 fF, 1.384953 fF in all, and one nfet is
    # 0.661102 fF, so the sum is 12 x 1.384953 + 8 x 0.661102 = 21.908249 fF.
    print("equation-4 sum of clkinvkapwr_8 A at signoff-typical")
    entry = sums[CLKINV]["A"]
    assert len(entry["devices"]) == 20
    assert entry["sum"] == pytest.approx(21.908249, rel=1e-4)
    print(f"sum {entry['sum']:.6f} fF")


@pytest.mark.ngspice
def test_bins_that_meet_at_one_micron_resolve_the_same_card(load_config, tmp_path, own_store):
    print("nfet_01v8 and pfet_01v8_hvt of L 0.15 um at W 0.999, 1.0 and 1.001 um")
    widths = (0.999, 1.0, 1.001)
    sizes = [devices.Size(model, width, 0.15) for model in (NFET, PFET) for width in widths]
    cards = devices.read_cards(load_config(CONFIG), sizes, tmp_path, own_store)
    for model in (NFET, PFET):
        under, edge, over = (cards[devices.Size(model, width, 0.15).key] for width in widths)
        print(f"{model}: {under['bin']} below, {edge['bin']} at and {over['bin']} above")

        # Show that the sizes sit in two bins whose widths meet at 1 um
        assert under["wmax"] == pytest.approx(1e-6, rel=1e-9)
        assert edge["wmin"] == pytest.approx(1e-6, rel=1e-9)
        assert over["wmin"] == pytest.approx(1e-6, rel=1e-9)
        for parameter in CARD:
            assert under[parameter] == edge[parameter] == over[parameter], (model, parameter)

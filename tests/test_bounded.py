# Charge up to the output's delay threshold

import pytest

from egcapwatch import capacitance

CONFIG = "signoff-typical"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SLEEP_BUFFER = "sky130_fd_sc_hd__lpflow_isobufsrc_4"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
SWING = 1.8
WINDOW = 2e-9
RISE_BEGIN = capacitance.START + 2 * WINDOW
FALL_BEGIN = capacitance.START + 3 * WINDOW
WHOLE = {"rise": 18.0, "fall": 18.0}


def entry(bound=True):
    return {"pin": "A", "key": "a", "bound": {"node": "y_switch_a"} if bound else None}


def values(rise_crossing=RISE_BEGIN + 0.1e-9, rise_input=0.99, fall_crossing=FALL_BEGIN + 0.12e-9,
           fall_input=0.72):
    return {"t_a_rise": rise_crossing, "vb_a_rise": rise_input, "qb_switch_a_rise": -18.81e-15,
            "t_a_fall": fall_crossing, "vb_a_fall": fall_input, "qb_switch_a_fall": 16.2e-15}


def test_bounded_charge_by_hand():
    found = capacitance.bounded(entry(), values(), WHOLE, SWING, WINDOW)
    print(found)

    # 18.81 fC over 0.99 V is 19.0 fF, and 16.2 fC over 1.8 - 0.72 = 1.08 V is 15.0 fF
    assert found["switching_bounded"]["rise"] == pytest.approx(19.0, rel=1e-12)
    assert found["switching_bounded"]["fall"] == pytest.approx(15.0, rel=1e-12)
    assert found["bound"]["rise"]["delay"] == pytest.approx(0.1e-9, rel=1e-9)
    assert found["bound"]["rise"]["input_share"] == pytest.approx(0.55, rel=1e-12)
    assert found["bound"]["fall"]["input_share"] == pytest.approx(0.6, rel=1e-12)


def test_crossing_after_the_ramp_divides_by_the_whole_swing():
    found = capacitance.bounded(entry(), values(rise_input=SWING, fall_input=0.0), WHOLE,
                                SWING, WINDOW)
    assert found["switching_bounded"]["rise"] == pytest.approx(18.81 / 1.8, rel=1e-12)
    assert found["switching_bounded"]["fall"] == pytest.approx(16.2 / 1.8, rel=1e-12)
    assert found["bound"]["rise"]["input_share"] == 1.0


def test_unbounded_pin_keeps_the_whole_edge():
    found = capacitance.bounded(entry(bound=False), {}, {"rise": 1.2, "fall": 1.1}, SWING,
                                WINDOW)
    assert found == {"switching_bounded": {"rise": 1.2, "fall": 1.1}, "bound": None}


@pytest.mark.parametrize("change, fails", [
    ({"rise_crossing": RISE_BEGIN}, True),
    ({"rise_crossing": RISE_BEGIN + 1e-15}, False),
    ({"fall_crossing": FALL_BEGIN + WINDOW}, False),
    ({"fall_crossing": FALL_BEGIN + WINDOW + 1e-15}, True),
    ({"rise_input": 0.0}, True),
    ({"fall_input": SWING}, True),
    ({"rise_input": SWING * (1 + 2e-6)}, True),
    ({"fall_input": -SWING * 2e-6}, True),
])
def test_crossing_outside_its_edge_fails(change, fails):
    print(change)
    if fails:
        with pytest.raises(capacitance.CapacitanceError, match="outside the edge"):
            capacitance.bounded(entry(), values(**change), WHOLE, SWING, WINDOW)
    else:
        capacitance.bounded(entry(), values(**change), WHOLE, SWING, WINDOW)


def test_missing_crossing_fails():
    broken = values()
    del broken["t_a_fall"]
    with pytest.raises(KeyError):
        capacitance.bounded(entry(), broken, WHOLE, SWING, WINDOW)


@pytest.mark.parametrize("cell_name, pin, edges", [
    (INVERTER, "A", {"rise": "fall", "fall": "rise"}),
    (ISOLATION, "A", {"rise": "rise", "fall": "fall"}),
    (SLEEP_BUFFER, "SLEEP", {"rise": "fall", "fall": "rise"}),
    (LATCH, "D", {"rise": "rise", "fall": "fall"}),
    (LATCH, "SLEEP_B", None),
])
def test_output_edge_and_threshold_of_each_pin(cell_name, pin, edges, load_config):
    config = load_config(CONFIG)
    frame, points, benches = capacitance.deck(config, config.cells[cell_name], pins=[pin])
    bound = benches[0]["bound"]
    lines = [f"{name} {text}" for name, text in points[0].measures if name.startswith("t_")]
    print(f"{cell_name} {pin}: {bound}, {lines}")
    if edges is None:
        assert bound is None and lines == []
        return
    assert {edge: bound[edge]["edge"] for edge in ("rise", "fall")} == edges
    assert all(bound[edge]["level"] == pytest.approx(0.9) for edge in ("rise", "fall"))
    key = pin.lower()
    output = "y" if cell_name == INVERTER else "q" if cell_name == LATCH else "x"
    assert lines[0] == (f"t_{key}_rise when v({output}_switch_{key})=0.9 {edges['rise']}=1"
                        f" from=4.1e-09 to=6.1e-09")

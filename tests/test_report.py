# Capacitance report tests

import copy
from types import SimpleNamespace

import pytest

from egcapwatch import report

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"

# Kit figures in pF, as the Liberty holds them
KIT_PIN = {"capacitance": 0.0014, "rise_capacitance": 0.0015, "fall_capacitance": 0.0013}

# Bench figures in fF
RECORD = {"switching": {"rise": 1.0, "fall": 1.2}, "held": {"rise": 0.8, "fall": 0.8},
          "switching_transition": {"rise": 0.3, "fall": 0.35}, "held_kind": "held",
          "miller_zero_by_definition": False}


def typical(pin=KIT_PIN):
    return SimpleNamespace(name="signoff-typical", liberty="sky130_fd_sc_hd__tt_025C_1v80",
                           vdd=1.8, temp=25.0, cells={CLKINV: {"pins": {"A": dict(pin)}}})


def results(record=RECORD):
    return {CLKINV: {"capacitance": {"A": copy.deepcopy(record)}}}


def test_pin_row_errors():
    rows = report.pin_rows(typical(), results())
    assert len(rows) == 1
    row = rows[0]
    print(f"errors: {row['error_capacitance']:.3f}% {row['error_rise_capacitance']:.3f}%"
          f" {row['error_fall_capacitance']:.3f}%")
    assert (row["cell"], row["pin"]) == ("lpflow_clkinvkapwr_8", "A")

    # Kit pF to fF: 0.0014 pF is 1.4 fF
    assert row["kit_capacitance"] == pytest.approx(1.4, rel=1e-12)
    assert row["kit_rise_capacitance"] == pytest.approx(1.5, rel=1e-12)
    assert row["kit_fall_capacitance"] == pytest.approx(1.3, rel=1e-12)

    # Mean (1.0 + 1.2) / 2 = 1.1 fF against 1.4 fF: 100 * (1.1 - 1.4) / 1.4 = -300 / 14
    assert row["switching"] == pytest.approx(1.1, rel=1e-12)
    assert row["error_capacitance"] == pytest.approx(-300 / 14, rel=1e-9)
    assert row["error_capacitance"] == pytest.approx(-21.43, abs=0.005)

    # Rise 1.0 against 1.5: 100 * -0.5 / 1.5 = -100 / 3
    assert row["error_rise_capacitance"] == pytest.approx(-100 / 3, rel=1e-9)

    # Fall 1.2 against 1.3: 100 * -0.1 / 1.3 = -100 / 13
    assert row["error_fall_capacitance"] == pytest.approx(-100 / 13, rel=1e-9)

    # Held mean 0.8 fF leaves 1.1 - 0.8 = 0.3 fF of Miller charge
    assert row["held"] == pytest.approx(0.8, rel=1e-12)
    assert row["miller"] == pytest.approx(0.3, rel=1e-9)


def test_pin_row_bench_above_kit():
    # Kit 0.0008 pF is 0.8 fF, so 100 * (1.1 - 0.8) / 0.8 = +37.5
    row = report.pin_rows(typical(dict(KIT_PIN, capacitance=0.0008)), results())[0]
    assert row["error_capacitance"] == pytest.approx(37.5, rel=1e-9)


def test_render_shows_sign():
    text = report.render([typical()], {"signoff-typical": results()}, "synthetic figures")
    line = next(line for line in text.splitlines() if line.startswith("| lpflow_clkinvkapwr_8"))
    print(line)
    assert "| -33.3% |" in line and "| -7.7% |" in line and line.endswith("| -21.4% |")


@pytest.mark.parametrize("attribute", sorted(KIT_PIN))
def test_missing_kit_attribute(attribute):
    pin = {key: value for key, value in KIT_PIN.items() if key != attribute}
    with pytest.raises(KeyError):
        report.pin_rows(typical(pin), results())


def test_missing_kit_cell():
    config = typical()
    config.cells = {}
    with pytest.raises(KeyError):
        report.pin_rows(config, results())


def test_missing_bench_edge():
    record = copy.deepcopy(RECORD)
    del record["switching"]["fall"]
    with pytest.raises(KeyError):
        report.pin_rows(typical(), results(record))

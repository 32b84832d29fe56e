# Cell logic tests

import itertools

import pytest

from egcapwatch import cells

INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"


# Function strings

def truth(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


@pytest.mark.parametrize("function, pins, expected", [
    ("(A) | (SLEEP)", ("A", "SLEEP"), lambda v: v["A"] | v["SLEEP"]),
    ("(!A)", ("A",), lambda v: 1 - v["A"]),
    ("!SLEEP & A", ("A", "SLEEP"), lambda v: (1 - v["SLEEP"]) & v["A"]),
    ("A'", ("A",), lambda v: 1 - v["A"]),
    ("(A B)", ("A", "B"), lambda v: v["A"] & v["B"]),
    ("A ^ B", ("A", "B"), lambda v: v["A"] ^ v["B"]),
    ("A + B * C", ("A", "B", "C"), lambda v: v["A"] | (v["B"] & v["C"])),
    ("(A & B) | C", ("A", "B", "C"), lambda v: (v["A"] & v["B"]) | v["C"]),
])
def test_evaluate(function, pins, expected):
    for values in truth(pins):
        assert cells.evaluate(function, values) == expected(values), values


def test_evaluate_xor_before_and():
    # The Liberty reference orders inversion, then XOR, then AND, then OR
    for values in truth(("A", "B", "C")):
        expected = values["A"] & (values["B"] ^ values["C"])
        assert cells.evaluate("A & B ^ C", values) == expected, values


@pytest.mark.parametrize("function", [
    "(A | SLEEP", "A | SLEEP)", "((A)", "A |", "A & & SLEEP", "", "A | nokit", "A $ SLEEP",
])
def test_evaluate_garbled(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "SLEEP": 0})


# Side states

@pytest.fixture(scope="module")
def typical_cells(load_config):
    return load_config("signoff-typical").cells


@pytest.mark.parametrize("name, pin, switching, held", [
    (INPUTISO, "A", {"SLEEP": 0}, {"SLEEP": 1}),
    (INPUTISO, "SLEEP", {"A": 0}, {"A": 1}),
    (CLKINV, "A", {}, None),
])
def test_side_states_kit_cells(typical_cells, name, pin, switching, held):
    assert cells.side_states(typical_cells[name], pin) == (switching, held)


def made_up_cell(order, function="(A & B) | C"):
    pins = {name: {"direction": "input"} for name in order}
    pins["X"] = {"direction": "output", "function": function}
    return {"name": "made_up_a21o", "pins": pins, "pg_pins": {}}


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
@pytest.mark.parametrize("pin, switching, held", [
    ("A", {"B": 1, "C": 0}, {"B": 0, "C": 0}),
    ("B", {"A": 1, "C": 0}, {"A": 0, "C": 0}),
    ("C", {"A": 0, "B": 0}, {"A": 1, "B": 1}),
])
def test_side_states_made_up_cell(order, pin, switching, held):
    assert cells.side_states(made_up_cell(order), pin) == (switching, held)


def test_side_states_pin_never_switches():
    with pytest.raises(cells.CellError, match="B"):
        cells.side_states(made_up_cell(("A", "B"), function="A"), "B")


def test_side_states_unknown_pin_in_function():
    with pytest.raises(cells.CellError, match="nokit"):
        cells.side_states(made_up_cell(("A", "B"), function="A & nokit"), "A")


# Nodes driven by a pin's own devices

def test_driven_nodes_clkinvkapwr(typical_cells):
    assert cells.driven_nodes(typical_cells[CLKINV], "A") == ["Y"]


def test_driven_nodes_inputiso(typical_cells):
    assert cells.driven_nodes(typical_cells[INPUTISO], "A") == ["a_68_297#", "a_150_297#"]
    assert cells.driven_nodes(typical_cells[INPUTISO], "SLEEP") == ["a_150_297#", "a_68_297#"]


def test_driven_nodes_pin_without_devices(typical_cells):
    with pytest.raises(cells.CellError, match="nokit"):
        cells.driven_nodes(typical_cells[CLKINV], "nokit")

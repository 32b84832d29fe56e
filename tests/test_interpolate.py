# Table interpolation and tolerance tests

import pytest

from egcapwatch import arcs

SLEWS = [0.1, 0.4, 1.5]
LOADS = [0.002, 0.03, 0.5]


def plane(x, y):
    return 1 + 2 * x + 3 * y + 0.5 * x * y


def bowl(x, y):
    return x * x + 10 * y * y


def tabulate(function):
    return [[function(x, y) for y in LOADS] for x in SLEWS]


def test_tables_have_distinct_corners():
    for function in (plane, bowl):
        flat = [value for row in tabulate(function) for value in row]
        assert len(set(flat)) == len(flat)


# Bilinear surface, exact in every cell

@pytest.mark.parametrize("x, y", [
    (0.25, 0.01),
    (1.0, 0.3),
    (0.25, 0.3),
    (1.0, 0.01),
    (0.4, 0.03),
    (0.1, 0.002),
    (1.5, 0.5),
])
def test_interpolate_plane(x, y):
    model = arcs.interpolate(SLEWS, LOADS, tabulate(plane), x, y)
    assert model == pytest.approx(plane(x, y), abs=1e-12)


# Curved surface, blend of the four corners

def test_interpolate_bowl_last_interval():
    # u = v = 0.25 in the cell 0.4..1.5 by 0.03..0.5
    # corners 0.169, 2.259, 2.66, 4.75 give 0.5625 * 0.169 + 0.1875 * (2.259 + 2.66)
    # + 0.0625 * 4.75 = 1.31425, against 0.6731875 on the surface itself
    model = arcs.interpolate(SLEWS, LOADS, tabulate(bowl), 0.675, 0.1475)
    assert model == pytest.approx(1.31425, abs=1e-12)
    assert abs(model - bowl(0.675, 0.1475)) > 0.5


def test_interpolate_bowl_first_interval():
    # u = 0.5, v = 0.25 in the cell 0.1..0.4 by 0.002..0.03
    # corners 0.01004, 0.16004, 0.019, 0.169 give 0.375 * (0.01004 + 0.16004)
    # + 0.125 * (0.019 + 0.169) = 0.08728
    model = arcs.interpolate(SLEWS, LOADS, tabulate(bowl), 0.25, 0.009)
    assert model == pytest.approx(0.08728, abs=1e-12)


# Past the edges

def blend(x0, x1, y0, y1, function, x, y):
    u = (x - x0) / (x1 - x0)
    v = (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * function(x0, y0) + u * (1 - v) * function(x1, y0)
            + (1 - u) * v * function(x0, y1) + u * v * function(x1, y1))


def test_extrapolate_past_last_breakpoint():
    x, y = 1.51, 0.501
    expected = blend(0.4, 1.5, 0.03, 0.5, bowl, x, y)
    model = arcs.interpolate(SLEWS, LOADS, tabulate(bowl), x, y)
    assert model == pytest.approx(expected, abs=1e-12)
    assert model != pytest.approx(blend(0.1, 0.4, 0.002, 0.03, bowl, x, y), abs=1e-6)


def test_extrapolate_before_first_breakpoint():
    x, y = 0.09, 0.001
    expected = blend(0.1, 0.4, 0.002, 0.03, bowl, x, y)
    model = arcs.interpolate(SLEWS, LOADS, tabulate(bowl), x, y)
    assert model == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("index_1, index_2", [
    ([0.1], LOADS), (SLEWS, [0.002]), ([], LOADS), (SLEWS, []),
])
def test_interpolate_needs_two_breakpoints(index_1, index_2):
    values = [[1.0] * max(len(index_2), 1)] * max(len(index_1), 1)
    with pytest.raises(arcs.ArcError):
        arcs.interpolate(index_1, index_2, values, 0.2, 0.01)


# Agreement tolerance

@pytest.mark.parametrize("model, reference, share, agrees", [
    (1.0499, 1.0, 1.0, True),
    (1.0501, 1.0, 1.0, False),
    (0.9501, 1.0, 1.0, True),
    (0.9499, 1.0, 1.0, False),
    (0.0119, 0.010, 1.0, True),
    (0.0121, 0.010, 1.0, False),
    (0.0081, 0.010, 1.0, True),
    (0.0079, 0.010, 1.0, False),
    (1.0299, 1.0, 0.6, True),
    (1.0301, 1.0, 0.6, False),
    (0.0111, 0.010, 0.6, True),
    (0.0113, 0.010, 0.6, False),
])
def test_within(model, reference, share, agrees):
    assert arcs.within(model, reference, share=share) is agrees


def test_within_symmetric_case():
    assert arcs.within(1.04, 1.0) and arcs.within(1.0, 1.04)
    assert not arcs.within(1.06, 1.0) and not arcs.within(1.0, 1.06)


def test_within_percentage_from_reference():
    # 0.052 is 5.2% of 1.0 but 4.94% of 1.052
    assert not arcs.within(1.052, 1.0)
    assert arcs.within(1.0, 1.052)


# Ends of the tolerance around a model time, for the constraint probes

@pytest.mark.parametrize("model, low, high", [
    # 5% rules on both sides: 1 / 1.05 and 1 / 0.95
    (1.0, 1 / 1.05, 1 / 0.95),
    # 2 ps rules on both sides
    (0.01, 0.008, 0.012),
    (0.0, -0.002, 0.002),
    # Negative times: 5% of the reference's size, so the ends swap their divisors
    (-1.0, -1 / 0.95, -1 / 1.05),
    (-0.01, -0.012, -0.008),
    # 2 ps rules below, 5% above: 0.0399 / 0.95 - 0.0399 = 0.0021 ns
    (0.0399, 0.0379, 0.0399 / 0.95),
])
def test_tolerance_ends(model, low, high):
    found = arcs.tolerance_ends(model)
    assert found == pytest.approx((low, high), abs=1e-15)
    assert arcs.miss(model, found[0]) == pytest.approx(1.0, abs=1e-9)
    assert arcs.miss(model, found[1]) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("model", [1.0, 0.01, 0.0, -1.0, -0.01, 0.0399, -0.0399, 2.5])
def test_tolerance_ends_just_inside_and_just_past(model):
    low, high = arcs.tolerance_ends(model)
    nudge = 1e-7
    assert arcs.within(model, low + nudge) and arcs.within(model, high - nudge)
    assert not arcs.within(model, low - nudge) and not arcs.within(model, high + nudge)


# One-axis tables, as the pulse width is written

PULSE_SLEWS = [0.01, 0.5, 1.5]
PULSE_WIDTHS = [0.17, 0.83, 2.6]


@pytest.mark.parametrize("x, expected", [
    # A third into the first interval: 0.17 + (0.66 / 3)
    (0.01 + 0.49 / 3, 0.39),
    # Two thirds into the last interval: 0.83 + 1.77 * 2 / 3
    (0.5 + 2 / 3, 2.01),
    # On the breakpoints
    (0.5, 0.83),
    (1.5, 2.6),
    # Past both ends, along the outer intervals
    (1.6, 2.6 + 0.177),
    (0.0, 0.17 - 0.66 / 49),
])
def test_linear(x, expected):
    assert arcs.linear(PULSE_SLEWS, PULSE_WIDTHS, x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("index, values", [([0.1], [1.0]), ([0.1, 0.2], [1.0]), ([], [])])
def test_linear_needs_two_breakpoints_and_a_value_each(index, values):
    with pytest.raises(arcs.ArcError):
        arcs.linear(index, values, 0.15)

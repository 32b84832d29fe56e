# Error histograms against the kit

import math

import pytest

from egcapwatch import cli, histograms

PNG = b"\x89PNG\r\n\x1a\n"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"


def items(*errors):
    return [{"name": f"item {number}", "error": error, "own": 0.0, "kit": 1.0}
            for number, error in enumerate(errors)]


# Bins, median and worst

def test_bins_on_multiples_of_the_width():
    errors = [-7.5, -2.0, 0.0, 3.0, 4.99, 5.0, 12.0]
    edges, counts = histograms.bins(errors, width=5.0)
    print(f"edges {edges}, counts {counts}")
    assert edges == [-10.0, -5.0, 0.0, 5.0, 10.0, 15.0]

    # A bin holds its lower edge, so 0.0 and 5.0 open theirs
    assert counts == [1, 1, 3, 1, 1]
    assert sum(counts) == len(errors)


def test_errors_past_the_limit_share_the_outer_bins():
    edges, counts = histograms.bins([-250.0, -3.0, 100.0, 140.0], width=5.0, limit=100.0)
    print(f"outer bins {edges[:2]} {counts[0]} and {edges[-2:]} {counts[-1]}")
    assert edges[0] == -math.inf and edges[1] == -100.0
    assert edges[-1] == math.inf and edges[-2] == 100.0
    assert (counts[0], counts[-1]) == (1, 2)
    assert counts[edges.index(-5.0)] == 1
    assert sum(counts) == 4


@pytest.mark.parametrize("errors", [(-300.0, -150.0), (120.0, 250.0)])
def test_errors_all_past_the_limit(errors):
    edges, counts = histograms.bins(list(errors), width=5.0, limit=100.0)
    print(f"{errors}: edges {edges}, counts {counts}")
    outer = 0 if errors[0] < 0 else -1
    assert counts[outer] == 2 and sum(counts) == 2


def test_one_error_gets_one_bin():
    edges, counts = histograms.bins([2.5])
    assert (edges, counts) == ([0.0, 5.0], [1])


@pytest.mark.parametrize("errors, median", [
    ((3.0, -1.0, 7.0), 3.0),
    ((4.0, -2.0, 10.0, 1.0), 2.5),
    ((-6.0, -2.0), -4.0),
])
def test_median_of_odd_and_even_counts(errors, median):
    found = histograms.summary(items(*errors))
    print(f"{errors}: median {found['median']}")
    assert found["count"] == len(errors)
    assert found["median"] == pytest.approx(median)


@pytest.mark.parametrize("errors, worst", [
    ((-9.0, 4.0, 8.0), -9.0),
    ((8.0, 4.0, -9.0), -9.0),
    ((1.0, 12.0, -3.0), 12.0),
    ((-3.0, 12.0, 1.0), 12.0),
    ((6.0, -6.0), 6.0),
    ((-6.0, 6.0), 6.0),
])
def test_worst_in_either_order(errors, worst):
    found = histograms.worst(items(*errors))
    print(f"{errors}: worst {found['error']}")
    assert found["error"] == worst


def test_time_error_over_the_size_of_the_kit_value():
    # 12 ps against 10 ps is +20%; -1 ps against -2 ps is +50%, the bench's value above
    assert histograms.time_error(12.0, 10.0) == pytest.approx(20.0)
    assert histograms.time_error(-1.0, -2.0) == pytest.approx(50.0)


# Signoff's reference table

def test_a_missing_reference_fails(tmp_path):
    path = tmp_path / "reference.signoff-typical.csv"
    with pytest.raises(histograms.HistogramError) as raised:
        histograms.timing_items(path)
    print(raised.value)
    assert str(path) in str(raised.value) and "make signoff" in str(raised.value)


@pytest.mark.parametrize("text", ["", "\n", HEADER])
def test_an_empty_reference_fails(tmp_path, text):
    path = tmp_path / "reference.signoff-typical.csv"
    path.write_text(text)
    with pytest.raises(histograms.HistogramError) as raised:
        histograms.timing_items(path)
    print(raised.value)
    assert str(path) in str(raised.value) and "make signoff" in str(raised.value)


def test_reference_rows_by_group(tmp_path):
    path = tmp_path / "reference.signoff-typical.csv"
    path.write_text(HEADER
                    + "nokit_1,A-Y,combinational,cell_rise,0 0,12,10\n"
                    + "nokit_1,A-Y,combinational,rise_transition,0 0,9,10\n"
                    + "nokit_1,A-Y,combinational,cell_fall,0 1,5,0\n"
                    + "nokit_1,CLK-D,setup_falling,rise_constraint,0 0,50,10\n")
    groups, zero = histograms.timing_items(path)
    print(f"delay {groups['delay']}, slew {groups['slew']}, kit zero {zero}")
    assert [item["error"] for item in groups["delay"]] == pytest.approx([20.0])
    assert [item["error"] for item in groups["slew"]] == pytest.approx([-10.0])
    assert zero == 1

    # A garbled value fails
    path.write_text(HEADER + "nokit_1,A-Y,combinational,cell_rise,0 0,1x2,10\n"
                    + "nokit_1,A-Y,combinational,rise_transition,0 0,9,10\n")
    with pytest.raises(histograms.HistogramError, match="own_ps: '1x2' is not a number"):
        histograms.timing_items(path)


# The current build

def test_histograms_of_the_build(tmp_path):
    configs = ["signoff-typical", "slow-hot", "fast-cold"]
    assert cli.main(["histograms", *configs, "--output", str(tmp_path)]) == 0
    for config_name in configs:
        for kind in ("capacitance", "timing"):
            image = tmp_path / f"{config_name}.{kind}.png"
            text = (tmp_path / f"{config_name}.{kind}.txt").read_text()
            print(f"{image.name}: {image.stat().st_size} bytes;"
                  f" {' '.join(text.split('## ')[1].split()[:5])}")
            assert image.read_bytes()[:8] == PNG
            assert text.startswith("# Generated by egcapwatch histograms")
            assert "median" in text and "worst" in text and "count" in text

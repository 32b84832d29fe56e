# Error histograms against the kit

import math
import statistics
from pathlib import Path
from types import SimpleNamespace

import pytest

from egcapwatch import cli, config as config_module, histograms, kit, report

PNG = b"\x89PNG\r\n\x1a\n"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
CONFIGS = ("signoff-typical", "slow-hot", "fast-cold")
NOKIT = "sky130_fd_sc_hd__nokit_1"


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


# Medians of each capacitance attribute

def attribute_items(**errors):
    return [{"name": f"nokit_1 P{number} {attribute}", "attribute": attribute, "error": error,
             "own": 0.0, "kit": 1.0}
            for attribute, values in errors.items() for number, error in enumerate(values)]


def test_medians_by_attribute_by_hand():
    found = histograms.attribute_medians(attribute_items(
        capacitance=(-10.0, 30.0), rise_capacitance=(-40.0, 20.0),
        fall_capacitance=(-2.0, 50.0)))
    for attribute, figures in found.items():
        print(f"{attribute}: {figures}")

    # Two values each: (-10 + 30) / 2 = +10, (-40 + 20) / 2 = -10, (-2 + 50) / 2 = +24
    assert {name: figures["median"] for name, figures in found.items()} == pytest.approx(
        {"capacitance": 10.0, "rise_capacitance": -10.0, "fall_capacitance": 24.0,
         "pooled": 9.0})

    # Sizes 10 30, 20 40 and 2 50; pooled 2 10 20 30 40 50, so (20 + 30) / 2 = 25
    assert {name: figures["median_magnitude"] for name, figures in found.items()} == (
        pytest.approx({"capacitance": 20.0, "rise_capacitance": 30.0,
                       "fall_capacitance": 26.0, "pooled": 25.0}))
    assert [figures["count"] for figures in found.values()] == [2, 2, 2, 6]

    # The text table holds one row an attribute, then the pooled row
    lines = histograms.attribute_text(found)
    print("\n".join(lines))
    assert lines[0] == "## capacitance by attribute"
    assert lines[3].split() == ["capacitance", "2", "+10.00", "20.00"]
    assert lines[5].split() == ["fall_capacitance", "2", "+24.00", "26.00"]
    assert lines[6].split() == ["pooled", "6", "+9.00", "25.00"]


def test_a_missing_attribute_fails():
    found = attribute_items(capacitance=(1.0,), rise_capacitance=(2.0,))
    with pytest.raises(histograms.HistogramError, match="no fall_capacitance errors") as raised:
        histograms.attribute_medians(found)
    print(raised.value)
    found += attribute_items(fall_capacitance=(3.0,), miller_capacitance=(4.0,))
    with pytest.raises(histograms.HistogramError, match="miller_capacitance"):
        histograms.attribute_medians(found)


def test_one_pin_against_the_kit_by_hand():
    config = SimpleNamespace(name="nokit", cells={NOKIT: {"pins": {"A": {
        "capacitance": 0.0016, "rise_capacitance": 0.0015, "fall_capacitance": 0.0020}}}})
    record = {"switching": {"rise": 1.20, "fall": 1.00}, "held": {"rise": 0.80, "fall": 0.90},
              "switching_bounded": {"rise": 1.20, "fall": 1.00},
              "switching_transition": {"rise": 1.0, "fall": 1.0}, "held_kind": "held",
              "miller_zero_by_definition": False}
    library = (f'library (nokit) {{ cell ("{NOKIT}") {{ pin ("A") {{ direction : input;'
               ' capacitance : 0.0011; } } }')
    items = histograms.capacitance_items(config, {NOKIT: {"capacitance": {"A": record}}},
                                         library)
    found = histograms.attribute_medians(items)
    for item in items:
        print(f"{item['name']}: {item['own']:.4f} fF against {item['kit']:.4f} fF,"
              f" {item['error']:+.4f}%")

    # capacitance (1.20 + 1.00) / 2 = 1.10 fF against 1.6 fF, 100 * -0.50 / 1.6 = -31.25%
    # rise_capacitance 1.20 fF against 1.5 fF, -20%, and fall_capacitance 1.00 fF against
    # 2.0 fF, -50%
    assert found["capacitance"]["median"] == pytest.approx(-31.25, abs=1e-9)
    assert found["rise_capacitance"]["median"] == pytest.approx(-20.0, abs=1e-9)
    assert found["fall_capacitance"]["median"] == pytest.approx(-50.0, abs=1e-9)
    assert found["pooled"]["median_magnitude"] == pytest.approx(31.25, abs=1e-9)
    assert [(item["attribute"], item["own"], item["kit"]) for item in items] == [
        ("capacitance", pytest.approx(1.10), pytest.approx(1.6)),
        ("rise_capacitance", pytest.approx(1.20), pytest.approx(1.5)),
        ("fall_capacitance", pytest.approx(1.00), pytest.approx(2.0))]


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


def liberty_errors(config):
    """Percent error of every written capacitance attribute against the kit, read from the
    build's Liberty rather than the records."""
    library = Path(f"build/lib/{config.name}/egcapwatch__{config.name}.lib")
    written, _ = report.library_figures(library.read_text())
    errors = {attribute: [] for attribute in report.KIT_ATTRIBUTES}
    for (cell, pin, attribute), value in written.items():
        if attribute in errors:
            reference = 1e3 * config.cells[kit.CELL_PREFIX + cell]["pins"][pin][attribute]
            errors[attribute].append(100 * (value - reference) / reference)
    return errors


@pytest.mark.parametrize("config_name", CONFIGS)
def test_capacitance_medians_of_the_build(config_name, tmp_path):
    config = config_module.load(config_name)
    items = histograms.build_capacitances(config, cli.load_results)
    found = histograms.attribute_medians(items)
    for attribute, figures in found.items():
        print(f"{config_name} {attribute}: {figures['count']} values, median"
              f" {figures['median']:+.2f}%, median of size {figures['median_magnitude']:.2f}%")

    # The pooled row is the histogram's own median
    assert found["pooled"]["median_magnitude"] == histograms.summary(items)["median_magnitude"]

    # Each attribute agrees with the written Liberty to its rounding
    for attribute, errors in liberty_errors(config).items():
        assert len(errors) == found[attribute]["count"]
        assert statistics.median(abs(error) for error in errors) == pytest.approx(
            found[attribute]["median_magnitude"], abs=0.01)

    # The text report lists them below the pooled histogram
    stem = histograms.write_capacitance(config, items, tmp_path, "the build")
    text = Path(f"{stem}.txt").read_text()
    rows = text.split("## capacitance by attribute\n")[1].splitlines()[2:6]
    assert [row.split()[0] for row in rows] == [*report.KIT_ATTRIBUTES, "pooled"]
    assert [row.split()[3] for row in rows] == [
        f"{found[name]['median_magnitude']:.2f}" for name in (*report.KIT_ATTRIBUTES, "pooled")]

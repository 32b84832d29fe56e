# Driver edge tests

import re
import tomllib
import types
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from egcapwatch import liberty, waveform
from egcapwatch.waveform import WaveformError

BENT = [(0.0, 0.0), (1.0, 0.5), (3.0, 1.0)]
BENT_SPAN = 1.8


def thresholds(lower_rise=20.0, lower_fall=20.0, upper_rise=80.0, upper_fall=80.0):
    return {"slew_lower_threshold_pct_rise": lower_rise,
            "slew_lower_threshold_pct_fall": lower_fall,
            "slew_upper_threshold_pct_rise": upper_rise,
            "slew_upper_threshold_pct_fall": upper_fall}


# Point checks

def test_check_passes_good_edge():
    print("checking a good edge")
    assert waveform.check(BENT) == BENT
    assert waveform.check(waveform.ramp()) == waveform.ramp()


@pytest.mark.parametrize("points, match", [
    ([], "at least two points"),
    ([(0.0, 0.0)], "at least two points"),
    ([(0.001, 0.0), (1.0, 1.0)], r"starts at \(0, 0\)"),
    ([(0.0, 0.001), (1.0, 1.0)], r"starts at \(0, 0\)"),
    ([(0.0, 0.0), (1.0, 0.999)], "ends at share 1"),
    ([(0.0, 0.0), (0.0, 0.5), (1.0, 1.0)], "must both grow"),
    ([(0.0, 0.0), (1.0, 0.5), (1.0, 1.0)], "must both grow"),
    ([(0.0, 0.0), (1.0, 0.0), (2.0, 1.0)], "must both grow"),
    ([(0.0, 0.0), (1.0, 0.5), (2.0, 0.5), (3.0, 1.0)], "must both grow"),
    ([(0.0, 0.0), (2.0, 0.5), (1.0, 1.0)], "must both grow"),
], ids=["none", "one", "late-start", "high-start", "short-end", "first-time-equal",
        "last-time-equal", "first-share-equal", "last-share-equal", "time-falls"])
def test_check_rejects_bad_edge(points, match):
    print(f"rejecting {points}")
    with pytest.raises(WaveformError, match=match):
        waveform.check(points)


# Edge files

def test_read_good_file(tmp_path):
    print("reading a good edge file")
    path = tmp_path / "waveform.toml"
    path.write_text("points = [[0, 0], [1, 0.5], [3, 1]]\n")
    points = waveform.read(path)
    assert points == BENT
    assert all(type(value) is float for point in points for value in point)
    assert all(type(point) is tuple for point in points)


@pytest.mark.parametrize("text", [
    None,
    "points = [[0, 0], [1, 1]\n",
    "shape = [[0, 0], [1, 1]]\n",
    'points = [[0, 0], ["late", 1]]\n',
    "points = [[0, 0], [1, 1, 2]]\n",
    "points = 3\n",
], ids=["missing", "garbled", "no-points", "word", "three-numbers", "not-a-list"])
def test_read_rejects_bad_file(tmp_path, text):
    print(f"reading a bad edge file: {text!r}")
    path = tmp_path / "waveform.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaveformError, match=re.escape(str(path))):
        waveform.read(path)


def test_read_checks_points(tmp_path):
    print("reading an edge file whose points fall")
    path = tmp_path / "waveform.toml"
    path.write_text("points = [[0, 0], [1, 0.6], [2, 0.4], [3, 1]]\n")
    with pytest.raises(WaveformError, match="must both grow"):
        waveform.read(path)


# Share crossings

@pytest.mark.parametrize("share, time", [
    (0.0, 0.0),
    (0.5, 1.0),
    (1.0, 3.0),
    (0.25, 0.5),
    (0.8, 2.2),
])
def test_crossing(share, time):
    print(f"crossing share {share:g}")
    assert waveform.crossing(BENT, share) == pytest.approx(time, abs=1e-12)


@pytest.mark.parametrize("share", [-0.01, 1.01])
def test_crossing_rejects_share_outside_swing(share):
    print(f"crossing share {share:g} outside the swing")
    with pytest.raises(WaveformError, match="outside the swing"):
        waveform.crossing(BENT, share)


# Scaled edge

def test_edge_bent_against_hand_values():
    print("scaling the bent edge")
    edge = waveform.Edge(BENT, thresholds())
    assert edge.span == pytest.approx(BENT_SPAN, abs=1e-12)
    assert edge.duration(0.9) == pytest.approx(1.5, abs=1e-12)
    assert edge.at(0.5, 0.9) == pytest.approx(0.5, abs=1e-12)
    assert edge.at(0.8, 0.9) - edge.at(0.2, 0.9) == pytest.approx(0.9, abs=1e-12)


@pytest.mark.parametrize("old, new, levels", [
    (0.0, 1.8, [0.0, 0.9, 1.8]),
    (1.8, 0.0, [1.8, 0.9, 0.0]),
], ids=["rise", "fall"])
def test_edge_corners(old, new, levels):
    print(f"corners from {old:g} V to {new:g} V")
    corners = waveform.Edge(BENT, thresholds()).corners(2.0, 0.9, old, new)
    assert corners[0::2] == pytest.approx([2.0, 2.5, 3.5], abs=1e-12)
    assert corners[1::2] == pytest.approx(levels, abs=1e-12)


def test_ramp_takes_slew_over_sixty_percent():
    print("scaling the straight ramp")
    edge = waveform.Edge(waveform.ramp(), thresholds())
    assert edge.duration(0.3) == pytest.approx(0.3 / 0.6, abs=1e-12)
    assert edge.at(0.2, 0.3) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("header", [
    thresholds(lower_fall=30.0),
    thresholds(lower_rise=30.0),
    thresholds(upper_fall=70.0),
    thresholds(upper_rise=70.0),
], ids=["lower-fall", "lower-rise", "upper-fall", "upper-rise"])
def test_edge_rejects_unequal_thresholds(header):
    print("scaling with unequal rise and fall thresholds")
    with pytest.raises(WaveformError, match="thresholds differ"):
        waveform.Edge(BENT, header)


# Liberty driver waveform group

def test_liberty_driver_waveform():
    print("writing the driver waveform group")
    config = types.SimpleNamespace(waveform=BENT, header=thresholds())
    text = "\n".join(liberty.driver_waveform(config, [1.5, 0.01, 0.3]))
    lines = [line.strip() for line in text.splitlines()]
    template = lines.index("lu_table_template (driver_waveform_template) {")
    table = lines.index("normalized_driver_waveform (driver_waveform_template) {")
    assert template < table
    assert "variable_1 : input_net_transition;" in lines[template:table]
    assert "variable_2 : normalized_voltage;" in lines[template:table]

    # Read back the table's indices and rows
    body = lines[table:]
    index_1 = next(line for line in body if line.startswith("index_1"))
    index_2 = next(line for line in body if line.startswith("index_2"))
    assert [float(value) for value in index_1.split('"')[1].split(",")] == [0.01, 1.5]
    assert [float(value) for value in index_2.split('"')[1].split(",")] == [0.0, 0.5, 1.0]
    start = next(place for place, line in enumerate(body) if line.startswith("values"))
    rows = [[float(value) for value in line.split('"')[1].split(",")]
            for line in body[start + 1:] if line.startswith('"')]
    assert rows[0] == pytest.approx([0.0, 1 / BENT_SPAN * 0.01, 3 / BENT_SPAN * 0.01],
                                    rel=1e-5)
    assert rows[1] == pytest.approx([0.0, 1 / BENT_SPAN * 1.5, 2.5], rel=1e-5)
    assert body[-1] == "}"


# Committed copies of the edge

def test_signoff_judges_behind_the_committed_edge():
    print("comparing signoff/waveform.toml with configs/waveform.toml")
    committed = waveform.read("configs/waveform.toml")
    signoff = tomllib.loads(Path("signoff/waveform.toml").read_text())["models"]["waveform"]
    assert [(float(time), float(share)) for time, share in signoff] == committed


@pytest.mark.parametrize("config_name", ["signoff-typical", "slow-hot", "fast-cold"])
def test_written_library_declares_the_committed_edge(config_name):
    path = Path("liberty") / config_name / f"egcapwatch__{config_name}.lib"
    print(f"reading the driver edge of {path}")
    library = parse_liberty(path.read_text())
    groups = library.get_groups("normalized_driver_waveform")
    assert len(groups) == 1 and not groups[0].get("driver_waveform_name")
    group = groups[0]
    slews = [float(value) for value in group.get_array("index_1").flatten()]
    shares = [float(value) for value in group.get_array("index_2").flatten()]
    times = [[float(value) for value in row] for row in group.get_array("values")]
    points = waveform.read("configs/waveform.toml")
    assert shares == [share for _, share in points]

    # Each row is the edge's time at every share, one slew between 20% and 80%
    span = waveform.crossing(points, 0.8) - waveform.crossing(points, 0.2)
    for slew, row in zip(slews, times):
        assert row == pytest.approx([time / span * slew for time, _ in points], rel=1e-5,
                                    abs=1e-9)
    assert slews[0] < slews[1]

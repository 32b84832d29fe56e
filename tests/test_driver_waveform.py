# Driver edge script tests

import functools
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SWING = 1.8
SAMPLES = 1000


@functools.cache
def script():
    spec = importlib.util.spec_from_file_location("driver_waveform",
                                                  ROOT / "scripts" / "driver_waveform.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def straight(share):
    return (share - 0.2) / 0.6


def write_wave(path, rows):
    path.write_text("".join(f" {time:.6e}  {volt:.6e}\n" for time, volt in rows))
    return path


# Simulator output

def test_read_wave_good_file(tmp_path):
    print("reading a good wrdata file")
    rows = [(index * 1e-12, SWING * index / 199) for index in range(200)]
    times, volts = script().read_wave(write_wave(tmp_path / "net.txt", rows))
    assert len(times) == len(volts) == 200
    assert times[10] == pytest.approx(1e-11, rel=1e-6)
    assert volts[-1] == pytest.approx(SWING, rel=1e-6)


def test_read_wave_rejects_three_words(tmp_path):
    print("reading a wrdata file with three columns on one line")
    rows = [(index * 1e-12, 0.5) for index in range(200)]
    path = write_wave(tmp_path / "net.txt", rows)
    path.write_text(path.read_text() + " 2e-10 0.5 0.7\n")
    with pytest.raises(script().WaveformRunError, match="net.txt:201: unparsed line"):
        script().read_wave(path)


def test_read_wave_rejects_word(tmp_path):
    print("reading a wrdata file with a word for a number")
    rows = [(index * 1e-12, 0.5) for index in range(200)]
    path = write_wave(tmp_path / "net.txt", rows)
    path.write_text(path.read_text().replace(" 5.000000e-01\n", " nan?\n", 1))
    with pytest.raises(script().WaveformRunError, match="net.txt:1"):
        script().read_wave(path)


def test_read_wave_rejects_short_file(tmp_path):
    print("reading a wrdata file of 99 points")
    rows = [(index * 1e-12, 0.5) for index in range(99)]
    with pytest.raises(script().WaveformRunError, match="only 99 points"):
        script().read_wave(write_wave(tmp_path / "net.txt", rows))


# Share crossings

def test_crossing_time_interpolates():
    print("crossing a share between samples")
    times = [0.0, 1.0, 3.0, 4.0]
    shares = [0.0, 0.2, 0.6, 1.0]
    assert script().crossing_time(times, shares, 0.5) == pytest.approx(2.5, abs=1e-12)
    assert script().crossing_time(times, shares, 0.6) == pytest.approx(3.0, abs=1e-12)


def test_crossing_time_never_reached():
    print("crossing a share the trace never reaches")
    with pytest.raises(script().WaveformRunError, match="never reaches share 0.9"):
        script().crossing_time([0.0, 1.0, 2.0], [0.0, 0.4, 0.8], 0.9)


# Normalised edges

@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_normalised_straight_ramp(rising):
    print(f"normalising a straight {'rising' if rising else 'falling'} ramp")
    times = [index * 1e-12 for index in range(SAMPLES + 1)]
    volts = [SWING * index / SAMPLES for index in range(SAMPLES + 1)]
    if not rising:
        volts = [SWING - volt for volt in volts]
    found = script().normalised(times, volts, SWING, rising, 0.2, 0.8)
    shares = script().SHARES
    assert found == pytest.approx([straight(share) for share in shares], abs=1e-9)



def test_normalised_takes_the_given_thresholds():
    print("normalising a straight ramp between 10% and 90%")
    times = [index * 1e-12 for index in range(SAMPLES + 1)]
    volts = [SWING * index / SAMPLES for index in range(SAMPLES + 1)]
    found = script().normalised(times, volts, SWING, True, 0.1, 0.9)
    assert found == pytest.approx([(share - 0.1) / 0.8 for share in script().SHARES], abs=1e-9)


# Median edge

def test_shape_median():
    shares = script().SHARES
    middle = shares.index(0.5)
    edges = []
    for offset, bent in ((-0.1, 0.05), (0.0, 0.18), (0.25, -0.05)):
        edge = [straight(share) + offset for share in shares]
        edge[middle] = straight(0.5) + bent
        edges.append(edge)

    # Take the median in both edge orders, so that neither end of the list wins
    for order in (edges, edges[::-1]):
        print(f"median of three edges, first offset {order[0][0] - edges[1][0]:+.2f}")
        points = script().shape(order)
        start = straight(shares[0])
        expected = [straight(share) - start for share in shares]
        expected[middle] = straight(0.5) + 0.05 - start
        assert [time for time, _ in points] == pytest.approx(expected, abs=6e-4)
        assert points[0] == [0.0, 0.0]
        assert points[-1][1] == 1.0
        assert [share for _, share in points[1:-1]] == list(shares[1:-1])

# Driver edge of the test decks

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WAVEFORM = "configs/waveform.toml"


class EdgeError(Exception):
    pass


def slew_thresholds(header):
    """Lower and upper slew thresholds as shares of the swing, the same for both edges."""
    found = []
    for end in ("lower", "upper"):
        values = {header[f"slew_{end}_threshold_pct_{edge}"] for edge in ("rise", "fall")}
        if len(values) != 1:
            raise EdgeError(f"rising and falling slew_{end} thresholds differ: {sorted(values)}")
        found.append(values.pop() / 100)
    return found


def crossing(points, share):
    for (time, low), (next_time, high) in zip(points, points[1:]):
        if low <= share <= high:
            return time + (share - low) / (high - low) * (next_time - time)
    raise EdgeError(f"{WAVEFORM}: the edge never reaches share {share:g}")


def driver_edge(header):
    """The committed edge as (time in slews, share), one slew between the slew thresholds.

    The test decks read and scale the edge here, apart from egcapwatch/waveform.py, so
    that they check the bench's own scaling.
    """
    points = [(float(time), float(share))
              for time, share in tomllib.loads((ROOT / WAVEFORM).read_text())["points"]]
    if points[0] != (0.0, 0.0) or points[-1][1] != 1.0:
        raise EdgeError(f"{WAVEFORM}: the edge must run from (0, 0) to share 1")
    if any(not (later[0] > earlier[0] and later[1] > earlier[1])
           for earlier, later in zip(points, points[1:])):
        raise EdgeError(f"{WAVEFORM}: times and shares must both grow")
    lower, upper = slew_thresholds(header)
    span = crossing(points, upper) - crossing(points, lower)
    return [(time / span, share) for time, share in points]


def edge_corners(shape, start, slew, old, new):
    """(time, volts) corners of one driver edge of a slew in s from old to new volts."""
    return tuple((start + time * slew, old + share * (new - old)) for time, share in shape)

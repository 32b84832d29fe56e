# Driver edge

import tomllib
from pathlib import Path

SHAPE_FILE = "configs/waveform.toml"


class WaveformError(Exception):
    pass


def read(path=SHAPE_FILE):
    """The committed edge as [(time, share)], time in 20-80 slews from its start."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
        points = [(float(time), float(share)) for time, share in data["points"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise WaveformError(f"{path}: no edge of [time, share] points ({error})") from None
    return check(points, path)


def check(points, where="edge"):
    """The points, once they rise from share 0 at time 0 to share 1 in order."""
    if len(points) < 2:
        raise WaveformError(f"{where}: an edge needs at least two points")
    if points[0] != (0.0, 0.0) or points[-1][1] != 1.0:
        raise WaveformError(f"{where}: an edge starts at (0, 0) and ends at share 1")
    for (time, share), (next_time, next_share) in zip(points, points[1:]):
        if not next_time > time or not next_share > share:
            raise WaveformError(f"{where}: times and shares must both grow,"
                                f" not ({time:g}, {share:g}) then ({next_time:g}, {next_share:g})")
    return points


def crossing(points, share):
    """Time at which the edge reaches a share of its swing, in the points' units."""
    if not 0.0 <= share <= 1.0:
        raise WaveformError(f"share {share:g} lies outside the swing")
    for (time, low), (next_time, high) in zip(points, points[1:]):
        if low <= share <= high:
            return time + (share - low) / (high - low) * (next_time - time)
    raise WaveformError(f"the edge never reaches share {share:g}")


class Edge:
    """The committed edge, scaled so that it takes one slew between the slew thresholds."""

    def __init__(self, points, header):
        lower = {header[f"slew_lower_threshold_pct_{edge}"] for edge in ("rise", "fall")}
        upper = {header[f"slew_upper_threshold_pct_{edge}"] for edge in ("rise", "fall")}
        if len(lower) != 1 or len(upper) != 1:
            raise WaveformError("rising and falling slew thresholds differ")
        self.points = check(points)
        self.lower, self.upper = lower.pop() / 100, upper.pop() / 100
        self.span = crossing(self.points, self.upper) - crossing(self.points, self.lower)

    def duration(self, slew):
        """Time from rail to rail of an edge of this slew, in the slew's units."""
        return self.points[-1][0] / self.span * slew

    def at(self, share, slew):
        """Time after the edge's start at which it reaches a share of its swing."""
        return crossing(self.points, share) / self.span * slew

    def corners(self, start, slew, old, new):
        """PWL time and level pairs of an edge from old to new volts that starts at start."""
        found = []
        for time, share in self.points:
            found += [start + time / self.span * slew, old + share * (new - old)]
        return found


def ramp():
    """The straight ramp from rail to rail."""
    return [(0.0, 0.0), (1.0, 1.0)]

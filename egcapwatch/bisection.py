# Bisection of a margin


class BisectionError(Exception):
    pass


class Bisection:
    """A margin that fails at the low end and passes at the high end, halved a set count."""

    def __init__(self, low, high, count):
        if not low < high or count < 1:
            raise BisectionError(f"bisection needs low < high and a count, not {low}, {high},"
                                 f" {count}")
        self.low, self.high, self.left = low, high, count

    @property
    def done(self):
        return self.left == 0

    @property
    def width(self):
        return self.high - self.low

    def probe(self):
        return (self.low + self.high) / 2

    def record(self, passed):
        if self.done:
            raise BisectionError("bisection has no halvings left")
        middle = self.probe()
        if passed:
            self.high = middle
        else:
            self.low = middle
        self.left -= 1


def bisect(judge, low, high, count):
    """The smallest passing margin that count halvings of judge find, with the final width."""
    search = Bisection(low, high, count)
    while not search.done:
        search.record(judge(search.probe()))
    return search.high, search.width

# Result stores of the tests

from pathlib import Path

from egcapwatch import cache

ROOT = Path(__file__).resolve().parents[1]
SHARED = ROOT / "build" / "cache"


def is_shared(store):
    return Path(store.root).resolve() == SHARED.resolve()


class OwnStore:
    """The shared result cache to read, and a folder of the test's own to write.

    Tests run side by side under xdist, so a miss is stored where no other test or
    worker writes, and the next run of the test starts ngspice for it again.
    """

    def __init__(self, root, shared=SHARED):
        self.own = cache.Cache(root)
        self.shared = cache.Cache(shared)
        self.root = self.own.root

    def get(self, name):
        found = self.own.get(name)
        return found if found is not None else self.shared.get(name)

    def put(self, name, values):
        self.own.put(name, values)

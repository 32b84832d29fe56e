# Result cache tests

import json

import pytest

from egcapwatch import cache

VERSION = "******\n** ngspice-45 : Circuit level simulation program"
MODEL = """* copied model card
.model made_up_nfet nmos level=54 version=4.5 toxe=4.148e-9 vth0=0.4496
"""
CORNERS = """* corner library
.lib tt
.param corner_shift=0.0
.endl tt

.lib ss
.param corner_shift=0.1
.endl ss
"""
DECK = """* cache test deck
.include "models/card.sp"
.lib "corners.lib" tt
v1 a 0 1
.end
"""


@pytest.fixture
def deck_dir(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "card.sp").write_text(MODEL)
    (tmp_path / "corners.lib").write_text(CORNERS)
    return tmp_path


# Expansion

def test_expand_inlines_include_and_section(deck_dir):
    expanded = cache.expand(DECK, deck_dir)
    assert "vth0=0.4496" in expanded
    assert "corner_shift=0.0" in expanded
    assert "corner_shift=0.1" not in expanded
    assert ".endl" not in expanded
    assert "v1 a 0 1" in expanded


def test_expand_key_follows_one_byte(deck_dir):
    before = cache.key(cache.expand(DECK, deck_dir), VERSION)
    assert cache.key(cache.expand(DECK, deck_dir), VERSION) == before

    # Change one byte in place; the read cache must notice the new file time
    card = deck_dir / "models" / "card.sp"
    card.write_text(MODEL.replace("vth0=0.4496", "vth0=0.4497"))
    assert cache.key(cache.expand(DECK, deck_dir), VERSION) != before


def test_expand_key_follows_section_text(deck_dir):
    before = cache.key(cache.expand(DECK, deck_dir), VERSION)
    (deck_dir / "corners.lib").write_text(CORNERS.replace("shift=0.0", "shift=0.2"))
    assert cache.key(cache.expand(DECK, deck_dir), VERSION) != before


def test_expand_missing_include(deck_dir):
    (deck_dir / "models" / "card.sp").unlink()
    with pytest.raises(cache.ExpandError, match="card.sp"):
        cache.expand(DECK, deck_dir)


def test_expand_missing_section(deck_dir):
    with pytest.raises(cache.ExpandError, match="nokit"):
        cache.expand(DECK.replace("corners.lib\" tt", "corners.lib\" nokit"), deck_dir)


def test_expand_missing_library(deck_dir):
    with pytest.raises(cache.ExpandError, match="nokit.lib"):
        cache.expand(DECK.replace("corners.lib", "nokit.lib"), deck_dir)


# Key

def test_key_follows_version():
    text = "* deck\nv1 a 0 1\n.end\n"
    assert cache.key(text, "ngspice-45") == cache.key(text, "ngspice-45")
    assert cache.key(text, "ngspice-45") != cache.key(text, "ngspice-44")


def test_key_follows_text():
    assert cache.key("v1 a 0 1", "ngspice-45") != cache.key("v1 a 0 2", "ngspice-45")


# Store

@pytest.fixture
def store(tmp_path):
    return cache.Cache(tmp_path / "cache")


NAME = cache.key("v1 a 0 1", "ngspice-45")
OTHER = cache.key("v1 a 0 2", "ngspice-45")
VALUES = {"delay_first": 3.25541e-11, "slew_first": 2.16696e-11}


def test_put_then_get(store):
    store.put(NAME, VALUES)
    assert store.get(NAME) == VALUES
    assert store.get(OTHER) is None


def test_put_leaves_no_temporary(store):
    store.put(NAME, VALUES)
    store.put(NAME, VALUES)
    assert list(store.root.rglob("*.tmp")) == []
    assert [path.name for path in store.root.rglob("*")
            if path.is_file()] == [f"{NAME}.json"]


def test_get_ignores_entry_of_another_key(store):
    store.put(OTHER, VALUES)
    path = store.path(NAME)
    path.parent.mkdir(parents=True, exist_ok=True)
    store.path(OTHER).replace(path)
    assert store.get(NAME) is None


def test_get_ignores_truncated_entry(store):
    store.put(NAME, VALUES)
    path = store.path(NAME)
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert store.get(NAME) is None


@pytest.mark.parametrize("text", [
    "not json",
    "",
    json.dumps([NAME, VALUES]),
    json.dumps({"key": NAME}),
    json.dumps({"key": NAME, "values": [1.0, 2.0]}),
])
def test_get_ignores_garbled_entry(store, text):
    path = store.path(NAME)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    assert store.get(NAME) is None

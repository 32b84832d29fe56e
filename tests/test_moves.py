# Moves of a library against another commit's

import pytest

from egcapwatch import report

OLD = {"index_1": [0.01, 0.1, 1.0], "index_2": [0.001, 0.01],
       "values": [[0.020, 0.040], [0.030, 0.050], [0.100, 0.200]]}

LIBRARY = """library (nokit_lib) {
  capacitive_load_unit (1, pf);
  cell ("sky130_fd_sc_hd__nokit_1") {
    pin ("A") {
      direction : input;
      capacitance : %s;
      rise_capacitance : 0.0011;
      fall_capacitance : 0.0013;
    }
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.020, 0.040", "0.030, %s");
        }
      }
    }
  }
}
"""


def test_largest_move_over_common_breakpoints_in_either_order():
    # Refined grid: a slew added between the kit's, the kit's points kept
    new = {"index_1": [0.01, 0.05, 0.1, 1.0], "index_2": [0.001, 0.01],
           "values": [[0.020, 0.040], [0.9, 0.9], [0.030, 0.050], [0.110, 0.205]]}

    # Compare 0.100 to 0.110 ns (10 ps, 2.0 of 5 ps) with 0.200 to 0.205 ns (5 ps, 0.5 of 10 ps)
    move = report.table_move(OLD, new)
    print(f"largest move {move}")
    assert (move["slew"], move["load"]) == (1.0, 0.001)
    assert move["share"] == pytest.approx(2.0)
    assert move["pct"] == pytest.approx(10.0)
    assert move["ps"] == pytest.approx(10.0)

    # Make the other point the larger move: 0.200 to 0.230 ns is 3.0 of 10 ps
    new["values"][3] = [0.101, 0.230]
    move = report.table_move(OLD, new)
    assert (move["slew"], move["load"]) == (1.0, 0.01)
    assert move["share"] == pytest.approx(3.0)
    assert move["pct"] == pytest.approx(15.0)


def test_zero_crossing_is_judged_by_the_floor():
    # A delay from 0.0001 to 0.0005 ns is +400% but only 0.2 of the 2 ps floor
    old = {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
           "values": [[0.0001, 0.040], [0.030, 0.050]]}
    new = {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
           "values": [[0.0005, 0.040], [0.030, 0.0515]]}
    move = report.table_move(old, new)
    assert (move["slew"], move["load"]) == (0.1, 0.01)
    assert move["share"] == pytest.approx(0.6)


def test_no_common_breakpoint_gives_none():
    other = {"index_1": [0.02, 0.2], "index_2": [0.001, 0.01], "values": [[1, 1], [1, 1]]}
    assert report.table_move(OLD, other) is None


def test_moves_of_a_written_library():
    old = LIBRARY % ("0.0012", "0.050")
    new = LIBRARY % ("0.0015", "0.055")
    caps, tables = report.moves(old, new)
    capacitance = {key[2]: (before, after) for key, before, after in caps}
    print(f"capacitance {capacitance}")
    assert capacitance["capacitance"] == pytest.approx((1.2, 1.5))
    assert capacitance["rise_capacitance"] == pytest.approx((1.1, 1.1))
    [(key, move)] = tables
    assert key == ("nokit_1", "A to Y", "cell_rise")
    assert move["pct"] == pytest.approx(10.0)
    assert move["ps"] == pytest.approx(5.0)
    assert move["share"] == pytest.approx(2.0)


def test_garbled_library_fails():
    with pytest.raises(Exception):
        report.moves(LIBRARY % ("0.0012", "0.050"), "library (broken { cell (")


# Signoff's arcs items

def signoff_report(first, second):
    return {"checks": {"arcs": {"items": [
        {"name": "nokit_cell/slow-hot/capacitance/A", "status": "pass"},
        {"name": "nokit_cell/slow-hot/delay/A-Y/rise", "table_ps": 100.0, "ngspice_ps": first},
        {"name": "nokit_cell/slow-hot/slew/A-Y/rise", "table_ps": 10.0, "ngspice_ps": second},
        {"name": "nokit_cell/fast-cold/slew/A-Y/rise", "table_ps": 10.0, "ngspice_ps": [30.0]},
    ]}}}


def test_largest_arcs_item_in_either_order():
    # 100 ps against 104 ps is 0.8 of 5.2 ps; 10 ps against 11 ps is 0.5 of the 2 ps floor
    items = report.arcs_items(signoff_report([104.0, 100.5], [11.0]), "slow-hot")
    print(f"items {items}")
    assert [item["name"].split("/")[2] for item in items] == ["delay", "slew"]
    assert items[0]["ngspice"] == 104.0
    assert items[0]["share"] == pytest.approx(4 / 5.2)
    assert items[1]["share"] == pytest.approx(0.5)

    # 10 ps against 12 ps is 1.0 of the floor, now the larger
    items = report.arcs_items(signoff_report([104.0], [12.0]), "slow-hot")
    assert [item["name"].split("/")[2] for item in items] == ["slew", "delay"]


def test_signoff_report_without_arcs_fails():
    with pytest.raises(SystemExit):
        report.arcs_items({"checks": {}}, "slow-hot")
    with pytest.raises(SystemExit):
        report.arcs_items(signoff_report([104.0], [11.0]), "signoff-typical")

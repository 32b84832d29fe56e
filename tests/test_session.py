# ngspice session tests

import pytest

from egcapwatch import arcs, cache, cells, kit, session

CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
ORIGIN = "worker0/deck.sp"
MEASURES = [("delay_first", "trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1"),
            ("slew_first", "trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1")]
POINTS = [session.Point(id="p1", step="2e-12", stop="1.4e-9", measures=MEASURES),
          session.Point(id="p2", step="2e-12", stop="1.4e-9", measures=MEASURES)]

HEAD = """
Note: No compatibility mode selected!


Circuit: * egcapwatch delay and transition

"""
P1 = """@point p1
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 736
delay_first         =  3.255406e-11 targ=  2.158876e-10 trig=  1.833335e-10
slew_first          =  2.166959e-11 targ=  2.256204e-10 trig=  2.039508e-10
@value delay_first 3.25541E-11
@value slew_first 2.16696E-11
@end p1
"""
P2 = """@point p2
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 812
delay_first         =  4.264371e-11 targ=  8.926442e-10 trig=  8.500005e-10
slew_first          =  2.366112e-11 targ=  9.035847e-10 trig=  8.799236e-10
@value delay_first 4.26437E-11
@value slew_first 2.36611E-11
@end p2
"""
TAIL = "ngspice-45 done\n"


# Output parsing

def test_parse_two_points():
    values = session.parse(HEAD + P1 + P2 + TAIL, POINTS, ORIGIN)
    assert values == {"p1": {"delay_first": 3.25541e-11, "slew_first": 2.16696e-11},
                      "p2": {"delay_first": 4.26437e-11, "slew_first": 2.36611e-11}}


def test_parse_garbled_value():
    text = HEAD + P1 + P2.replace("@value delay_first 4.26437E-11",
                                  "@value delay_first 1.2x-3") + TAIL
    with pytest.raises(session.RunError, match=r"point p2.*unparsed"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_failed_measure():
    failed = (" meas tran delay_first trig v(in) val=0.9 rise=1"
              " targ v(out) val=0.9 fall=1 failed!\n\n@value delay_first\n")
    text = HEAD + P1 + P2.replace("@value delay_first 4.26437E-11\n", failed) + TAIL
    with pytest.raises(session.RunError, match="point p2"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_empty_value_alone():
    text = HEAD + P1 + P2.replace("@value delay_first 4.26437E-11", "@value delay_first") + TAIL
    with pytest.raises(session.RunError, match=r"point p2.*unparsed"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_missing_value_line():
    text = HEAD + P1 + P2.replace("@value slew_first 2.36611E-11\n", "") + TAIL
    with pytest.raises(session.RunError, match=r"point p2.*slew_first"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_error_inside_point():
    error = "Error: measure  delay_first  trig(TRIG) : out of interval\n"
    text = HEAD + P1.replace("No. of Data Rows", error + "No. of Data Rows") + P2 + TAIL
    with pytest.raises(session.RunError, match="point p1"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_timestep_too_small():
    error = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22\n"
    text = HEAD + P1 + P2.replace("No. of Data Rows", error + "No. of Data Rows") + TAIL
    with pytest.raises(session.RunError, match="point p2"):
        session.parse(text, POINTS, ORIGIN)


# What ngspice prints for a point whose transient stopped, as it goes on to the next
STOPPED = """@point {name}
 Reference value :  1.23500e-10doAnalyses: TRAN:  Timestep too small; time = 3.628e-09, timestep = 1.25e-24: trouble with node "vin#branch"
tran simulation(s) aborted
Error: measure  delay_first  trig(TRIG) : out of interval
 meas tran delay_first trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1 failed!
Error: &delay_first: no such variable.
@value delay_first
@value slew_first 2.16696E-11
@end {name}
"""


@pytest.mark.parametrize("order", ["stopped_first", "stopped_last"])
def test_parse_reads_the_other_points_past_stopped_ones(order):
    # Two stopped points around a good one, in either order of the session
    points = POINTS + [session.Point(id="p3", step="2e-12", stop="1.4e-9", measures=MEASURES)]
    stopped = [STOPPED.format(name="p1"), STOPPED.format(name="p3")]
    if order == "stopped_first":
        text = HEAD + stopped[0] + stopped[1] + P2 + TAIL
    else:
        text = HEAD + P2 + stopped[0] + stopped[1] + TAIL
    with pytest.raises(session.StepError) as caught:
        session.parse(text, points, ORIGIN)
    print(f"{order}: stopped {caught.value.points}, kept {sorted(caught.value.done)}")
    assert sorted(caught.value.points) == ["p1", "p3"]
    assert caught.value.done == {"p2": {"delay_first": 4.26437e-11, "slew_first": 2.36611e-11}}
    assert "point p1" in str(caught.value) and "Timestep too small" in str(caught.value)


def test_parse_refuses_a_stopped_point_without_its_end():
    text = HEAD + STOPPED.format(name="p1").replace("@end p1\n", "") + P2 + TAIL
    with pytest.raises(session.RunError, match="point p1 has no end marker") as caught:
        session.parse(text, POINTS, ORIGIN)
    assert not isinstance(caught.value, session.StepError)


def test_parse_refuses_a_stopped_last_point_that_never_ends():
    text = HEAD + P1 + STOPPED.format(name="p2").replace("@end p2\n", "") + TAIL
    with pytest.raises(session.RunError, match="point p2 did not finish"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_point_without_end():
    text = HEAD + P1.replace("@end p1\n", "") + P2 + TAIL
    with pytest.raises(session.RunError, match="point p1"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_last_point_without_end():
    text = HEAD + P1 + P2.replace("@end p2\n", "") + TAIL
    with pytest.raises(session.RunError, match="point p2"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_unknown_marker():
    text = HEAD + P1 + P2.replace("@end p2", "@measure p2") + TAIL
    with pytest.raises(session.RunError, match="unparsed"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_unknown_point():
    text = HEAD + P1 + P2.replace("p2", "nokit") + TAIL
    with pytest.raises(session.RunError, match="nokit"):
        session.parse(text, POINTS, ORIGIN)


def test_parse_missing_point():
    with pytest.raises(session.RunError, match="p2"):
        session.parse(HEAD + P1 + TAIL, POINTS, ORIGIN)


# Line numbers in messages

LINES = ["", "Note: No compatibility mode selected!", "", "",
         "Circuit: * egcapwatch delay and transition", "",
         "@point p1", "@value delay_first 3.25541E-11", "@value slew_first 2.16696E-11",
         "@end p1",
         "@point p2", "@value delay_first 4.26437E-11", "@value slew_first 2.36611E-11",
         "@end p2", "ngspice-45 done"]


@pytest.mark.parametrize("number, line, message", [
    (12, "@value delay_first 1.2x-3", "point p2: unparsed line 12:"),
    (9, "@value slew_first nan", "point p1: unparsed line 9:"),
    (11, "@point nokit", "unknown point nokit at line 11"),
])
def test_parse_line_number(number, line, message):
    # Replace a line counted from 1, so a count from 0 names the line before it
    lines = list(LINES)
    lines[number - 1] = line
    print(f"line {number}: {line}")
    with pytest.raises(session.RunError) as caught:
        session.parse("\n".join(lines) + "\n", POINTS, ORIGIN)
    assert message in str(caught.value)


def test_parse_line_number_outside_point():
    lines = list(LINES)
    lines.insert(10, "@measure p1")
    with pytest.raises(session.RunError) as caught:
        session.parse("\n".join(lines) + "\n", POINTS, ORIGIN)
    assert "outside any point: unparsed line 11:" in str(caught.value)


# Cell lookup

def test_missing_cell_names_the_cell():
    with pytest.raises(kit.KitError, match="sky130_fd_sc_hd__nokit_1"):
        cells.subckt_text("sky130_fd_sc_hd__nokit_1")


# Worker count

def test_jobs_from_environment(monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    assert session.jobs() == 3


def test_jobs_default_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.delenv("JOBS", raising=False)
    monkeypatch.setattr(session.os, "sched_getaffinity", lambda pid: {2, 3})
    monkeypatch.setattr(session.os, "cpu_count", lambda: 8)
    print(f"JOBS unset, two cores allowed of eight: {session.jobs()} workers")
    assert session.jobs() == 2


@pytest.mark.parametrize("value", ["0", "x", "-1", "1.5"])
def test_jobs_rejects(monkeypatch, value):
    monkeypatch.setenv("JOBS", value)
    with pytest.raises(session.RunError, match="JOBS"):
        session.jobs()


# ngspice end to end

@pytest.mark.ngspice
def test_run_names_failed_point(load_config, tmp_path):
    typical = load_config("signoff-typical")
    arc = arcs.Arc(typical, typical.cells[CLKINV], "Y", "A")
    good, _ = arc.points("good_point", 0.1e-9, 0.005e-12, 0.5e-9, 2e-12)
    bad, _ = arc.points("bad_threshold", 0.1e-9, 0.005e-12, 0.5e-9, 2e-12)

    # Trigger at 5 V, which the input never reaches
    bad.measures = [("bad", "trig v(in) val=5 rise=1 targ v(out) val=0.9 fall=1")]
    store = cache.Cache(tmp_path / "cache")
    with pytest.raises(session.RunError) as caught:
        session.run("arc.sp", arc.frame, [good, bad], tmp_path / "run", store=store, workers=1)
    message = str(caught.value)
    assert "point bad_threshold_first" in message
    assert "good_point" not in message
    assert list((tmp_path / "cache").rglob("*.json")) == []


# Time-step retries, against a stand-in for ngspice

FAKE = """\
import re, sys
from pathlib import Path

# Answer every point, failing a transient whose largest step is above the limit
text = Path("deck.sp").read_text()
limit = float(sys.argv[1])
kind = sys.argv[2]
Path("calls.txt").open("a").write(text)
for block in re.findall(r"echo @point (\\S+)\\n(.*?)echo @end", text, re.S):
    name, body = block
    step = float(re.search(r"^tran (\\S+)", body, re.M).group(1))
    print(f"@point {name}")
    if step > limit:
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22"
              if kind == "step" else "Error: singular matrix")
    print("@value delay_first 3.25541E-11")
    print("@value slew_first 2.16696E-11")
    print(f"@end {name}")
"""


def fake_run(tmp_path, monkeypatch, limit, kind="step", steps=("1e-12", "8e-12")):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE)
    monkeypatch.setenv("RUN", f"python3 {script} {limit} {kind} --")
    monkeypatch.setattr(session, "startup", lambda deck: "")
    models = tmp_path / "models.lib"
    models.write_text("* stand-in models\n.lib tt\n.endl tt\n")
    store = cache.Cache(tmp_path / "cache")
    points = [session.Point(id=f"p{number}", step=step, stop="1e-9", measures=MEASURES)
              for number, step in enumerate(steps, 1)]
    frame = {"cell": CLKINV, "config": "signoff-typical", "models": str(models),
             "section": "tt", "temp": "25", "options": "reltol=1e-3", "subckts": [],
             "supplies": [], "swing": "1.8", "ports": "", "other_loads": [],
             "side_label": "none", "pin": "Y", "related_pin": "A"}
    return session.run("arc.sp", frame, points, tmp_path / "run", store=store, workers=1), store


def test_run_halves_the_step_after_a_time_step_too_small(tmp_path, monkeypatch):
    print("a point at 8 ps against a limit of 2 ps runs at 4 ps, then at 2 ps")
    found, store = fake_run(tmp_path, monkeypatch, 2.5e-12)
    assert set(found) == {"p1", "p2"}
    assert (tmp_path / "run" / "retry2" / "worker0" / "deck.sp").is_file()
    assert "tran 2e-12 1e-9" in (tmp_path / "run" / "retry2" / "worker0" / "deck.sp").read_text()
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 2


def test_run_repeats_only_the_stopped_points(tmp_path, monkeypatch):
    print("p1 and p3 at 8 ps stop against a limit of 5 ps; p2 at 1 ps runs once")
    found, _ = fake_run(tmp_path, monkeypatch, 5e-12, steps=("8e-12", "1e-12", "8e-12"))
    assert set(found) == {"p1", "p2", "p3"}
    retry = (tmp_path / "run" / "retry1" / "worker0" / "deck.sp").read_text()
    assert "echo @point p1" in retry and "echo @point p3" in retry
    assert "echo @point p2" not in retry
    assert retry.count("tran 4e-12 1e-9") == 2
    assert not (tmp_path / "run" / "retry2").exists()
    assert len(list((tmp_path / "cache").rglob("*.json"))) == 3


def test_run_stops_after_the_last_halving(tmp_path, monkeypatch):
    print("a point that needs three halvings fails after two")
    with pytest.raises(session.RunError, match="point p2.*Timestep too small"):
        fake_run(tmp_path, monkeypatch, 1.5e-12)
    assert not (tmp_path / "run" / "retry3").exists()


def test_run_does_not_repeat_other_failures(tmp_path, monkeypatch):
    print("a singular matrix fails at once")
    with pytest.raises(session.RunError, match="point p2.*singular matrix"):
        fake_run(tmp_path, monkeypatch, 2.5e-12, kind="matrix")
    assert not (tmp_path / "run" / "retry1").exists()

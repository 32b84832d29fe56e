# Solver against ngspice, stage by stage

import re
import types
from pathlib import Path

import pytest

from egcapwatch import arcs, cli, comparison, config as config_module, kit, solver

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff-typical"
CONFIGS = ["signoff-typical", "slow-hot", "fast-cold"]
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKINV = "sky130_fd_sc_hd__lpflow_clkinvkapwr_8"
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
REPORT = ROOT / "reports" / "solver.md"


def bare(config, name):
    return types.SimpleNamespace(liberty=config.cells[name], config=config, name=name)


# Edges and waveforms

def test_every_kit_arc_gives_both_edges(load_config):
    config = load_config(CONFIG)
    found = comparison.edges(config.cells[INPUTISO])
    print([(arc, edge) for arc, edge, *_ in found])
    assert [(arc, edge) for arc, edge, *_ in found] == [
        ("A->X", "rise"), ("A->X", "fall"), ("SLEEP->X", "rise"), ("SLEEP->X", "fall")]
    for _, edge, sequence, related, _ in found:
        assert sequence[0][related] == (0 if edge == "rise" else 1)
        assert sequence[1][related] == 1 - sequence[0][related]
        assert all(step["SLEEP" if related == "A" else "A"] == 0 for step in sequence)


def test_the_enable_edge_closes_moves_d_and_opens(load_config):
    config = load_config(CONFIG)
    enable = [item for item in comparison.edges(config.cells[LATCH]) if item[0] == "SLEEP_B->Q"]
    assert [edge for _, edge, *_ in enable] == ["rise, D rise", "rise, D fall"]
    _, _, sequence, _, _ = enable[0]
    assert sequence == [{"SLEEP_B": 1, "D": 0}, {"SLEEP_B": 0, "D": 0},
                        {"SLEEP_B": 0, "D": 1}, {"SLEEP_B": 1, "D": 1}]

    corners, edge_at = comparison.waveform(bare(config, LATCH), sequence, 20e-12)
    first, gap = comparison.FIRST, comparison.GAP
    print(corners, edge_at)
    assert edge_at == pytest.approx(first + 2 * gap, rel=1e-12, abs=0)
    assert corners["SLEEP_B"] == pytest.approx(
        [0, 1.8, first, 1.8, first + 20e-12, 0, first + 2 * gap, 0, first + 2 * gap + 20e-12,
         1.8], rel=1e-12, abs=0)
    assert corners["D"] == pytest.approx([0, 0, first + gap, 0, first + gap + 20e-12, 1.8],
                                         rel=1e-12, abs=0)


def test_a_side_input_stays_at_its_level(load_config):
    config = load_config(CONFIG)
    corners, edge_at = comparison.waveform(bare(config, INPUTISO),
                                           [{"A": 1, "SLEEP": 0}, {"A": 0, "SLEEP": 0}], 1e-11)
    assert corners["SLEEP"] == [0, 0.0]
    assert corners["A"] == pytest.approx([0, 1.8, comparison.FIRST, 1.8,
                                          comparison.FIRST + 1e-11, 0], rel=1e-12, abs=0)
    assert edge_at == comparison.FIRST


# Settled levels

@pytest.mark.parametrize("rail", [0.0, 1.8])
def test_a_stage_level_just_past_the_settling_share_fails(rail):
    share = arcs.SETTLE_FRACTION * 1.8
    inward = -1 if rail else 1
    comparison.check_level("node", rail + inward * 0.99 * share, rail, 1.8)
    with pytest.raises(solver.SolverError, match="node at .* has not settled"):
        comparison.check_level("node", rail + inward * 1.01 * share, rail, 1.8)


# Report

def row(t50, ngspice_t50, config_name=CONFIG, reason=None):
    entry = {"config": config_name, "cell": INPUTISO, "arc": "A->X", "edge": "rise",
             "stage": "X", "output_edge": "rise", "trigger": "a_68_297#", "path": ("X5",),
             "ngspice_input": 5e-12, "ngspice_t50": ngspice_t50,
             "ngspice_t1090": 2 * ngspice_t50,
             "load": {"cin": 0.0, "cout": 1.0, "external": 2.0}, "supply": 1.8}
    if reason:
        entry["reason"] = reason
    else:
        entry.update(t50=t50, t1090=2 * t50, resistance=1e3, vt=0.4)
    return entry


def summary(text, config_name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {config_name} | ")
                and line.count("|") == 6)
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_summary_medians_by_hand():
    rows = [row(11e-12, 10e-12), row(7e-12, 10e-12), row(12e-12, 10e-12),
            row(0, 10e-12, reason="ratioed: X2 still conducting")]
    for ordered in (rows, rows[::-1]):
        text = comparison.render(ordered, [], "abc1234", [CONFIG])
        print(summary(text, CONFIG))
        assert summary(text, CONFIG) == [CONFIG, "4", "3", "20.0%", "20.0%"]
    assert "not modelled: ratioed: X2 still conducting" in text
    assert "| +10.0% |" in text and "| -30.0% |" in text


def test_a_configuration_with_no_modelled_stage_says_so():
    text = comparison.render([row(0, 1e-11, reason="ratioed")], [], "abc1234", [CONFIG])
    assert summary(text, CONFIG) == [CONFIG, "1", "0", "none", "none"]


# Second simulation

def stage_deck(config, load_farad, ramp, edge):
    """clkinvkapwr_8 A rising or falling once from the operating point, Y into the load."""
    root = kit.pdk_root().resolve()
    models = Path(config.models).resolve().relative_to(root).as_posix()
    ports, body = kit.read_subckt(CLKINV)
    start = comparison.FIRST
    nodes = {"A": "a", "Y": "y"}
    supplies = [f"v{port.lower()} {port.lower()} 0 {0 if port in ('VGND', 'VNB') else 1.8:g}"
                for port in ports if port not in nodes]
    before, after, output = (0, 1.8, "fall") if edge == "rise" else (1.8, 0, "rise")
    high, low = (1.62, 0.18) if output == "fall" else (0.18, 1.62)
    first, last = (0.18, 1.62) if edge == "rise" else (1.62, 0.18)
    return "\n".join([
        f"* {CLKINV} A {edge} to Y {output} at {config.name}, a deck of its own",
        f'.lib "pdk/{models}" {config.section}',
        f".temp {config.temp:g}",
        f".option {config.option_line()}",
        f".subckt {CLKINV} {' '.join(ports)}", *body, f".ends {CLKINV}",
        *supplies,
        f"va a 0 pwl(0 {before:g} {start:g} {before:g} {start + ramp:.9g} {after:g})",
        f"x1 {' '.join(nodes.get(port, port.lower()) for port in ports)} {CLKINV}",
        f"cload y 0 {load_farad:.6g}",
        f".tran {comparison.STEP:g} {start + ramp + comparison.SETTLE:.9g}",
        f".measure tran input trig v(a) val={first:g} {edge}=1 targ v(a) val={last:g} {edge}=1",
        f".measure tran t50 trig v(a) val=0.9 {edge}=1 targ v(y) val=0.9 {output}=1",
        f".measure tran t1090 trig v(y) val={high:g} {output}=1 targ v(y) val={low:g}"
        f" {output}=1",
        ".end", ""])


@pytest.mark.ngspice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_figures_match_a_deck_of_their_own(tmp_path, own_store, edge):
    import standalone
    config = config_module.load(CONFIG)
    cell = solver.cells_at(config, [CLKINV], tmp_path / "cards", store=own_store)[CLKINV]
    rows = comparison.compare(config, cell, tmp_path / "stages", own_store)
    output = "fall" if edge == "rise" else "rise"
    found = next(item for item in rows if item["output_edge"] == output)
    assert found["edge"] == edge and found["trigger"] == "A"

    slew, load = comparison.Bench(config, cell).conditions("A", "Y")
    ramp = slew * config.header["ramp_per_slew"]
    stdout, stderr, _ = standalone.run(config, stage_deck(config, load, ramp, edge),
                                       tmp_path / "own", f"clkinvkapwr_8 A {edge}")
    measured, problems = standalone.parse_measures(stdout, stderr, ("input", "t50", "t1090"))
    assert not problems, problems
    print(f"A {edge}: bench {found['ngspice_input'] * 1e12:.3f} ps, own deck"
          f" {measured['input'] * 1e12:.3f} ps; Y {output}: bench"
          f" {found['ngspice_t50'] * 1e12:.3f} ps, {found['ngspice_t1090'] * 1e12:.3f} ps;"
          f" own deck {measured['t50'] * 1e12:.3f} ps, {measured['t1090'] * 1e12:.3f} ps")
    assert measured["input"] == pytest.approx(0.8 * ramp, rel=1e-2, abs=0)
    assert found["ngspice_input"] == pytest.approx(measured["input"], rel=1e-3, abs=0)
    assert found["ngspice_t50"] == pytest.approx(measured["t50"], rel=1e-3, abs=0)
    assert found["ngspice_t1090"] == pytest.approx(measured["t1090"], rel=1e-3, abs=0)


# Committed report

def without_run_line(text):
    return re.sub(r"^Written by .*$", "", text, count=1, flags=re.MULTILINE)


@pytest.mark.ngspice
def test_committed_solver_report_matches_the_build(tmp_path, own_store):
    assert REPORT.is_file(), f"{REPORT} is missing: run make solver"
    written = tmp_path / "solver.md"
    comparison.write(CONFIGS, written, cli.load_results, "test", build=tmp_path / "build",
                     store=own_store)
    if without_run_line(written.read_text()) != without_run_line(REPORT.read_text()):
        old, new = REPORT.read_text().splitlines(), written.read_text().splitlines()
        changed = [f"- {a}\n+ {b}" for a, b in zip(old, new) if a != b][:5]
        pytest.fail(f"{REPORT} differs from the build; run make solver and commit it:\n"
                    + "\n".join(changed))


TIME_COLUMNS = ("trigger 10-90 ngspice (ps)", "t50 solver (ps)", "t50 ngspice (ps)",
                "t10-90 solver (ps)", "t10-90 ngspice (ps)")


def test_every_time_of_the_committed_report_is_positive():
    lines = REPORT.read_text().splitlines()
    start = lines.index("## Stages")
    header = [cell.strip() for cell in lines[start + 2].strip("|").split("|")]
    columns = [header.index(name) for name in TIME_COLUMNS]
    rows = []
    for line in lines[start + 4:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    assert rows, f"{REPORT} holds no stage rows"
    checked = 0
    for row in rows:
        assert len(row) == len(header), f"{REPORT}: row of {len(row)} cells: {row}"
        for column in columns:
            if not row[column]:
                assert row[header.index("R (kΩ)")].startswith("not modelled"), row
                continue
            assert float(row[column]) > 0, f"{header[column]} of {row[:7]}: {row[column]}"
            checked += 1
    print(f"{checked} times of {len(rows)} stage rows are positive")

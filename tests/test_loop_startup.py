import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import fine_lines  # noqa: E402
import loop  # noqa: E402


def test_edges_are_fast_until_the_divider_starts():
    edges = np.array(loop.reference_edges(loop.FIRST_DECISION + 3))
    steps = np.diff(edges)
    assert np.allclose(steps[:loop.DIVIDER_RELEASE], loop.FAST_PERIOD)
    assert np.allclose(steps[loop.DIVIDER_RELEASE:], loop.REF_PERIOD)
    assert edges[loop.RING_RELEASE] == pytest.approx(50e-9)


def test_preset_hold_ends_after_the_writes():
    edges = loop.reference_edges(loop.FIRST_DECISION + 2)
    rows = [line.split() for line in loop.register_source(edges, loop.writes(13, 6556)).splitlines()]
    times = [float(row[0]) for row in rows]
    hold = [row[-1] for row in rows]
    assert times == sorted(times)
    assert all(len(row) == 24 for row in rows)
    last_write = max(time for time, row in zip(times, rows) if row[2] == "1s")
    assert hold == ["1s" if time < edges[loop.PRESET_HOLD_EDGE] - 1e-12 else "0s" for time in times]
    assert last_write < edges[loop.PRESET_HOLD_EDGE]
    assert loop.fine_load(edges) < edges[loop.PRESET_HOLD_EDGE]


def test_write_past_the_hold_is_refused():
    edges = loop.reference_edges(loop.FIRST_DECISION + 2)
    with pytest.raises(loop.BenchError, match="preset hold"):
        loop.register_source(edges, [(loop.PRESET_HOLD_EDGE, "ctrl", 1)])


def aimed(walk, point=-15e-12, turn=2e-12):
    edges = loop.reference_edges(loop.FIRST_DECISION)
    first = edges[loop.DIVIDER_RELEASE] + 37.5e-9
    align = {"first": first, "second": first + loop.REF_PERIOD + walk, "buffer_delay": 80e-12, "walk": walk,
             "decision_point": point, "kp_walk": turn}
    edges, start = loop.aligned_edges(align, loop.FIRST_DECISION + loop.TRANSISTOR_CYCLES + 1)
    return align, edges, start


def test_aimed_edges_meet_the_divided_edges():
    walk = 3e-12
    align, edges, start = aimed(walk)
    assert len(edges) == loop.FIRST_DECISION + loop.TRANSISTOR_CYCLES + 1
    assert align["second"] - (edges[loop.FIRST_DECISION] + 80e-12) == pytest.approx(-15e-12 + loop.START_ERROR)
    third = align["second"] + loop.REF_PERIOD + walk
    assert third - (edges[loop.FIRST_DECISION + 1] + 80e-12) == pytest.approx(-15e-12 + start)
    assert start == pytest.approx(loop.START_ERROR - loop.CROSSING_CYCLES * walk)


def test_start_is_early_while_kp_turns_the_walk():
    _, _, start = aimed(-1.5e-12)
    assert start == pytest.approx(loop.START_ERROR)
    _, _, start = aimed(-3e-12)
    assert start == pytest.approx(-loop.START_ERROR + loop.CROSSING_CYCLES * 3e-12)


def test_divided_edge_before_the_fast_edges_is_refused():
    edges = loop.reference_edges(loop.FIRST_DECISION)
    first = edges[loop.FIRST_DECISION - 1] - loop.REF_PERIOD + 1e-9
    align = {"first": first, "second": first + loop.REF_PERIOD, "buffer_delay": 80e-12, "walk": 0.0,
             "decision_point": 0.0, "kp_walk": 2e-12}
    with pytest.raises(loop.BenchError, match="closer"):
        loop.aligned_edges(align, loop.FIRST_DECISION + 4)


def test_counter_stops_at_its_count():
    text = loop.cycle_counter(6, 1.2)
    assert text.count("count_flop\n") == 3
    assert "acount_done [count1 count2] count_done_d count_and" in text
    assert "acount_done count2 count_done_d count_buffer" in loop.cycle_counter(4, 1.2)


def test_preset_check_reads_the_codes_at_the_end_of_the_hold():
    edges = loop.reference_edges(loop.FIRST_DECISION + 2)
    time = np.linspace(0, 40e-9, 401)
    loaded = time > loop.fine_load(edges) + loop.LOGIC_DELAY
    table = {"time": time, "band_code": np.where(loaded, 13, 16), "fine_code": np.where(loaded, 6556, 8192)}
    loop.check_preset(table, edges, 13, 6556)
    with pytest.raises(loop.BenchError, match="preset"):
        loop.check_preset(table, edges, 13, 6557)


def test_missing_kit_root_is_an_error(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(loop.BenchError, match="PDK_ROOT is not set"):
        loop.kit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(loop.BenchError, match="no ihp-sg13g2"):
        loop.kit()


def test_oscillator_follows_its_ports():
    line = loop.oscillator("vdd", "ring_rst", "div_rst").splitlines()[0]
    pins = line.split()[1:]
    assert pins[:6] == ["vdd"] + [f"band{bit}" for bit in range(5)]
    assert pins[6:82] == fine_lines.LINES
    assert pins[82:] == ["ring_rst", "d0", "d45", "d90", "d135", "d180", "d225", "d270", "d315",
                         "icopy", "vdd", "0", "oscillator"]


def test_node_names_of_the_fine_codes():
    assert loop.node_name("fine_int[13]") == "fine_int13"
    assert loop.node_name("fine_prop[0]") == "fine_prop0"
    assert loop.node_name("tmid3") == "tmid3"
    assert loop.node_name("prop0_b") == "prop0_b"
    assert loop.node_name("sel2[1]") == "sel2_1"


def test_fit_runs_tie_the_lines_of_the_code():
    text = loop.loaded_ring("t", "h", loop.ROOT / "circuits" / "ring.sp", 13, 6556, 1.2, 2e-9)
    ties = {line.split()[1]: line.split()[2] for line in text.splitlines()
            if line.startswith("r") and line.split()[1] in fine_lines.LINES}
    assert ties == {name: "vdd" if level else "0" for name, level in fine_lines.levels(6556, 0).items()}
    assert "bypass" not in text


def test_preset_hold_puts_the_preset_on_the_lines(tmp_path):
    if not (loop.BUILD / "cayfab_cosim.so").is_file():
        pytest.fail("build/cayfab_cosim.so is missing, run make logic")
    edges = loop.reference_edges(loop.FIRST_DECISION + 2)
    text = loop.logic_block(tmp_path, 1.2, edges, loop.writes(13, 6556), 13, 6556)
    for name, level in fine_lines.levels(6556, 0).items():
        gate = f"[{name}_q hold_d] {name}_r reset_or" if level else f"[{name}_q hold_b] {name}_r reset_and"
        assert f"ahold_{name} {gate}" in text
        assert f"xport_{name} {name} {name}_drive vdd 0 {loop.PORT_BUFFER}" in text
        assert f"cwire_{name} {name} 0 {loop.WIRE_LOAD}" in text
    for bit in range(5):
        gate = "hold_d] band{0}_r reset_or" if (13 >> bit) & 1 else "hold_b] band{0}_r reset_and"
        assert f"ahold_band{bit} [band{bit}_q " + gate.format(bit) in text
    # the codes themselves are probed only, on nodes apart from the lines
    assert "xport_fine" not in text and "ahold_fine" not in text
    assert "fine_int13_q" in text and "fine_prop7_p" in text
    probe = re.search(r"^aprobe \[(.*?)\] \[(.*?)\]", text, re.M)
    for nodes in (probe.group(1).split(), probe.group(2).split(),
                  re.search(r"^alogic \[.*?\] \[(.*?)\]", text, re.M).group(1).split()):
        assert len(nodes) == len(set(nodes))
    assert "xport_bias_filter_bypass" not in text and "areset_bias_filter_bypass" not in text


def fake_ring(rates):
    # Ring runs whose frequency follows a straight line in fine, band by band
    calls = []

    def run(folder, header, netlist, band, fine, vdd, name, cycles=16, limit=None):
        calls.append((band, fine))
        base, slope = rates[band]
        frequency = base + slope * fine
        edges = 2e-9 + np.arange(cycles) / frequency
        return frequency, edges, 1.0, 1e-3

    return run, calls


def test_fit_takes_two_code_runs_away_from_the_first_code(monkeypatch):
    run, calls = fake_ring({0: (100e6, 0.0), 31: (338.5e6, 0.0), 13: (180e6, 5000.0 * 1.01)})
    monkeypatch.setattr(loop, "ring_run", run)
    fit = loop.fit_ring(None, None, None, 1.2, lambda line: None)
    assert [call for call in calls if call[0] == 13][0] == (13, loop.FIT_CODE)
    assert len([call for call in calls if call[0] == 13]) == 2
    assert fit["fine"] == round((loop.TARGET_HZ - 180e6) / 5050.0)


def test_fit_takes_a_third_run_near_the_first_code(monkeypatch):
    lock = loop.FIT_CODE + 300
    run, calls = fake_ring({0: (100e6, 0.0), 31: (338.5e6, 0.0), 13: (loop.TARGET_HZ - 5000.0 * lock, 5000.0)})
    monkeypatch.setattr(loop, "ring_run", run)
    fit = loop.fit_ring(None, None, None, 1.2, lambda line: None)
    assert len([call for call in calls if call[0] == 13]) == 3
    assert fit["fine"] == lock

import itertools

import numpy as np
import pytest

import combiner
import measure
from combiner import BenchError

PS = 1e-12
NS = 1e-9
VDD = 1.2
HALF_X3 = combiner.PERIOD / 6


# HELPERS

def waveform(edges, stop, ramp=20 * PS):
    # Starts low, every edge a linear ramp centred on its time, so every crossing of vdd/2 is exact
    time, voltage, level = [0.0], [0.0], 0.0
    for edge in edges:
        time += [edge - ramp / 2, edge + ramp / 2]
        voltage += [level, VDD - level]
        level = VDD - level
    time.append(stop)
    voltage.append(level)
    return np.array(time), np.array(voltage)


def toggles(start, half, stop):
    return list(np.arange(start, stop, half))


# EDGES

def test_crossings_order_and_direction():
    time, voltage = waveform([1 * NS, 1.5 * NS, 2.2 * NS], 3 * NS)
    edges, rising = combiner.crossings(time, voltage, VDD / 2)
    assert edges == pytest.approx([1 * NS, 1.5 * NS, 2.2 * NS], abs=0.01 * PS)
    assert list(rising) == [True, False, True]


# ONE ROUND

def test_clean_change_has_no_runt_and_right_ratio():
    # x1 up to the change at 10 ns, x3 from the next edge after it
    old = toggles(1 * NS, 2.5 * NS, 10 * NS)
    new = toggles(old[-1] + 2.5 * NS, HALF_X3, 30 * NS)
    runts, wrong, notes, share = combiner.check_round(np.array(old + new), False, 10 * NS, 30 * NS, 1, 4)
    assert (runts, wrong, notes) == (0, 0, [])
    assert share == pytest.approx(1.0)


def test_half_rate_is_a_wrong_ratio():
    edges = np.array(toggles(1 * NS, 2 * HALF_X3, 30 * NS))
    runts, wrong, _, _ = combiner.check_round(edges, False, 10 * NS, 30 * NS, 4, 4)
    assert (runts, wrong) == (0, 1)


def test_double_rate_is_a_wrong_ratio():
    edges = np.array(toggles(1 * NS, HALF_X3, 30 * NS))
    runts, wrong, _, _ = combiner.check_round(edges, False, 10 * NS, 30 * NS, 2, 2)
    assert wrong == 1
    assert runts > 0


@pytest.mark.parametrize("position", [0, -1])
def test_runt_found_early_and_late(position):
    # One short high time, right after the change or at the end of the round
    edges = toggles(1 * NS, HALF_X3, 30 * NS)
    index = 15 if position == 0 else len(edges) - 3
    edges.insert(index + 1, edges[index] + 300 * PS)
    edges.insert(index + 2, edges[index] + 400 * PS)
    runts, _, notes, share = combiner.check_round(np.array(sorted(edges)), False, 10 * NS, 30 * NS, 4, 4)
    assert runts >= 1
    assert share == pytest.approx(100 * PS / HALF_X3)
    assert "shortest 100 ps" in notes[0]


def test_shortest_reported_in_both_orders():
    edges = toggles(1 * NS, HALF_X3, 30 * NS)
    first = sorted(edges + [edges[14] + 200 * PS, edges[14] + 500 * PS, edges[20] + 300 * PS, edges[20] + 400 * PS])
    second = sorted(edges + [edges[14] + 300 * PS, edges[14] + 400 * PS, edges[20] + 200 * PS, edges[20] + 500 * PS])
    for case in (first, second):
        _, _, notes, share = combiner.check_round(np.array(case), False, 10 * NS, 30 * NS, 4, 4)
        assert "shortest 100 ps" in notes[0]
        assert share == pytest.approx(100 * PS / HALF_X3)


def test_off_must_sit_low_without_edges():
    edges = np.array(toggles(1 * NS, 2.5 * NS, 12 * NS))
    assert combiner.check_round(edges, True, 10 * NS, 30 * NS, 1, 0)[:2] == (0, 0)
    assert combiner.check_round(edges, False, 10 * NS, 30 * NS, 1, 0)[1] == 1
    still = np.array(toggles(1 * NS, 2.5 * NS, 30 * NS))
    assert combiner.check_round(still, True, 10 * NS, 30 * NS, 1, 0)[1] == 1


# SCHEDULE

def test_schedule_makes_every_ordered_change_once():
    requests, codes = combiner.schedule(combiner.ROUNDS)
    changes = [(before[output], after[output]) for output in range(4)
               for before, after in zip(codes, codes[1:])]
    assert sorted(changes) == sorted(itertools.permutations(range(5), 2))
    assert (2, 4) in changes
    assert codes[0][3] == 4
    assert np.all(np.diff(requests) > combiner.SELECT_LEAD + 10 * NS)


def test_selects_move_only_between_loads():
    requests, _ = combiner.schedule(combiner.ROUNDS)
    # A load comes within three ring periods of its request, so the next select change must come later
    for earlier, later in zip(requests, requests[1:]):
        assert later - combiner.SELECT_LEAD > earlier + 3 * combiner.PERIOD


# STEADY FIGURES

def steady_table(shift=0.0, shift_falling=0.0):
    # The start codes from 20 ns, with one rising and one falling edge of the x3 output moved
    stop = combiner.STEADY[1] + 2 * NS
    grid = np.linspace(0, stop, 400001)
    table = {"i(vcombiner)": np.full(grid.size, 1e-3)}
    for output, code in enumerate(combiner.START_CODES):
        edges = toggles(20 * NS, combiner.half_period(code), stop - NS)
        if code == 4:
            index = [index for index in range(0, len(edges), 2) if edges[index] > combiner.STEADY[0]][9]
            edges[index] += shift
            edges[index + 1] += shift_falling
        time, voltage = waveform(edges, stop)
        table[f"v(clk_out{output})"] = np.interp(grid, time, voltage)
    return grid, table


def test_steady_frequencies_and_clean_tie():
    time, table = steady_table()
    figures = combiner.steady_figures(time, table, VDD)
    for output, code in enumerate(combiner.START_CODES):
        expected = {1: 200, 2: 300, 3: 400, 4: 600}[code]
        assert figures[f"freq_out{output}_mhz"] == pytest.approx(expected, rel=1e-4)
    assert figures["tie_out3_ps"] < 0.1
    assert figures["supply_ma"] == pytest.approx(1.0)


def test_tie_reads_rising_edges_only():
    time, table = steady_table(shift=4 * PS)
    figures = combiner.steady_figures(time, table, VDD)
    assert figures["tie_out3_ps"] == pytest.approx(4, abs=0.6)
    assert figures["tie_falling_out3_ps"] < 0.1

    time, table = steady_table(shift_falling=4 * PS)
    figures = combiner.steady_figures(time, table, VDD)
    assert figures["tie_out3_ps"] < 0.1
    assert figures["tie_falling_out3_ps"] == pytest.approx(4, abs=0.6)


def test_steady_output_that_never_runs_reads_zero():
    time, table = steady_table()
    table["v(clk_out2)"] = np.zeros(time.size)
    assert combiner.steady_figures(time, table, VDD)["freq_out2_mhz"] == 0


def test_steady_x3_output_that_never_runs_fails():
    time, table = steady_table()
    table["v(clk_out3)"] = np.zeros(time.size)
    with pytest.raises(BenchError):
        combiner.steady_figures(time, table, VDD)


# INPUTS

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "combiner.txt", ["time", "v(clk_out0)"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "combiner.txt"
    path.write_text(" time v(clk_out0)\n 0.0 0.0\n 1e-9 nonsense\n 2e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(clk_out0)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "combiner.txt"
    path.write_text(" time v(clk_out0)\n 0.0 0.0\n 1e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(clk_out0)", "i(vcombiner)"])


def test_no_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        combiner.kit_osdi()


def test_kit_root_without_models_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="device models"):
        combiner.kit_osdi()


def test_no_header_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["combiner.py", "--folder", str(tmp_path)])
    with pytest.raises(BenchError, match="header"):
        combiner.main()


def test_netlist_without_combiner_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dta13 a b\n.ends\n")
    with pytest.raises(BenchError, match="combiner"):
        combiner.parent_includes(netlist, tmp_path)


# WHOLE SCHEDULE

def scheduled_edges(codes_of_output, requests, stop, slow_round=None):
    # Each output takes its new code 12 ns after the request, with no interval shorter than
    # the shorter half period. slow_round runs at half the rate of its code.
    edges, level, last = [], 0, 0.0
    switches = [request + 12 * NS for request in requests] + [stop]
    for index, code in enumerate(codes_of_output):
        start, end = switches[index], switches[index + 1]
        if code == 0:
            if level:
                last = max(start, last + 2.5 * NS)
                edges.append(last)
                level = 0
            continue
        half = combiner.half_period(code) * (2 if index == slow_round else 1)
        time = max(start, last + half) if edges else start
        while time < end:
            edges.append(time)
            last, level = time, 1 - level
            time += half
    return edges


def schedule_table(slow_output=None, slow_round=None):
    requests, codes = combiner.schedule(combiner.ROUNDS)
    stop = requests[-1] + combiner.ROUND
    grid = np.linspace(0, stop, 2000001)
    table = {"i(vcombiner)": np.zeros(grid.size)}
    for output in range(4):
        mine = [code[output] for code in codes]
        edges = scheduled_edges(mine, requests, stop, slow_round if output == slow_output else None)
        time, voltage = waveform(edges, stop)
        table[f"v(clk_out{output})"] = np.interp(grid, time, voltage)
    return grid, table, requests, codes


def test_whole_schedule_clean():
    time, table, requests, codes = schedule_table()
    runts, wrong, _, shares = combiner.change_figures(time, table, VDD, requests, codes)
    assert (runts, wrong) == (0, 0)
    assert sorted(shares) == sorted(itertools.permutations(range(5), 2))
    assert min(shares.values()) >= 0.99


def test_whole_schedule_one_round_at_half_rate():
    # Output 3 runs its x3 round (round 4, from x3/2) at 300 MHz
    time, table, requests, codes = schedule_table(slow_output=3, slow_round=4)
    assert codes[4][3] == 4
    runts, wrong, notes, _ = combiner.change_figures(time, table, VDD, requests, codes)
    assert wrong == 1
    assert any("output 3 round 4" in line for line in notes)


def test_duty_known_and_not_swapped():
    time, table = steady_table()
    stop = time[-1]
    edges = sorted([start + offset for start in np.arange(20 * NS, stop - NS, 2.5 * NS) for offset in (0, 1.5 * NS)])
    grid_time, voltage = waveform(edges, stop)
    table["v(clk_out0)"] = np.interp(time, grid_time, voltage)
    figures = combiner.steady_figures(time, table, VDD)
    assert figures["duty_out0_pct"] == pytest.approx(60, abs=0.1)
    assert figures["duty_out3_pct"] == pytest.approx(50, abs=0.1)


def test_phase_tie_reads_the_x3_sets():
    time, table = steady_table()
    stop = time[-1]
    for phase in range(12):
        rises = np.arange(20 * NS + phase * combiner.PERIOD / 12, stop - NS, combiner.PERIOD)
        rises = rises + (3 * PS if phase == 4 else 0.0)
        edges = sorted(list(rises) + list(rises + combiner.PERIOD / 2))
        phase_time, voltage = waveform(edges, stop)
        table[f"v(p{phase})"] = np.interp(time, phase_time, voltage)
    figures = combiner.steady_figures(time, table, VDD)
    assert figures["phase_tie_ps"] == pytest.approx(3, abs=1)


# SELECT TIMING

def select_table(bit_moves, stop=40 * NS):
    # p1 rises every ring period from 1 ns, and every sequence line is high from 200 ps after
    # each P0 to 300 ps after P1
    grid = np.linspace(0, stop, 400001)
    table = {}
    p1 = np.arange(1 * NS, stop - NS, combiner.PERIOD)
    time, voltage = waveform(sorted(list(p1) + list(p1 + combiner.PERIOD / 2)), stop)
    table["v(p1)"] = np.interp(grid, time, voltage)
    p0 = p1 - combiner.PERIOD / 12
    line = sorted(list(p0 + 200 * PS) + list(p1 + 300 * PS))
    time, voltage = waveform(line, stop)
    for name in combiner.SEQUENCES:
        table[name] = np.interp(grid, time, voltage)
    for index, name in enumerate(combiner.BITS):
        moves = [move for move in bit_moves if index % 2 == 0]
        time, voltage = waveform(moves, stop)
        table[name] = np.interp(grid, time, voltage)
    return grid, table


def test_select_margins_known():
    # A load after the P1 of 11 ns: lines below vdd/4 from 11.305 ns, next high at 15.783 ns
    time, table = select_table([11.5 * NS])
    after, before = combiner.select_margins(time, table, VDD, [10 * NS])
    assert after * 1e12 == pytest.approx(195, abs=2)
    assert before * 1e12 == pytest.approx(4283.3, abs=2)


def test_select_before_fall_is_negative():
    time, table = select_table([11.2 * NS])
    after, _ = combiner.select_margins(time, table, VDD, [10 * NS])
    assert after * 1e12 == pytest.approx(-105, abs=2)


def test_select_margins_take_the_least_in_both_orders():
    for moves, expected in (([11.5 * NS, 26.4 * NS], 95), ([11.4 * NS, 26.5 * NS], 95)):
        time, table = select_table(moves)
        after, _ = combiner.select_margins(time, table, VDD, [10 * NS, 25 * NS])
        assert after * 1e12 == pytest.approx(expected, abs=2)


def test_select_margins_without_a_move_fail():
    time, table = select_table([])
    with pytest.raises(BenchError):
        combiner.select_margins(time, table, VDD, [10 * NS])


# TRANSISTOR COUNT

def test_transistor_count_follows_instances(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y vdd vss\n"
                     "xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u  $ pull-up\n"
                     "xn y a vss vss sg13_lv_nmos\n+ w=1u l=0.13u\n"
                     ".ends inv\n")
    top = tmp_path / "combiner.sp"
    top.write_text(".subckt combiner a y vdd vss\n"
                   "xone a b vdd vss inv\nxtwo b y vdd vss inv\n"
                   "cwire b vss 2f\nxpad b vss cap_cmim w=1u l=1u\n"
                   ".ends combiner\n")
    assert combiner.transistor_count([cells, top]) == 4


def test_transistor_count_without_combiner_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt inv a y vdd vss\n.ends inv\n")
    with pytest.raises(BenchError, match="combiner"):
        combiner.transistor_count([cells])


def test_combiner_does_not_grow():
    circuits = sorted((combiner.ROOT / "circuits").glob("*.sp"))
    assert combiner.transistor_count(circuits) <= 413

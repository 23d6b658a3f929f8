import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import loop_model  # noqa: E402
import measure  # noqa: E402


def table(**changes):
    ring = {"f_band": [100e6 + 5e6 * band for band in range(32)], "kfine": [2e-5] * 32}
    ring.update(changes)
    return ring


# BAND TABLE

def test_fill_bands_straight_line():
    points = {0: 80e6, 8: 120e6, 20: 180e6, 31: 235e6}
    filled = loop_model.fill_bands(points)
    assert len(filled) == 32
    assert filled[8] == pytest.approx(120e6)
    assert filled[4] == pytest.approx(100e6)
    assert filled[26] == pytest.approx(210e6)


def test_fill_bands_keeps_measured_points_and_rises():
    points = {0: 80e6, 10: 150e6, 31: 330e6}
    filled = loop_model.fill_bands(points)
    assert filled[10] == pytest.approx(150e6)
    assert np.all(np.diff(filled) > 0)


def test_fill_bands_needs_both_ends():
    with pytest.raises(ValueError):
        loop_model.fill_bands({0: 80e6, 16: 200e6})


def test_fill_bands_refuses_a_falling_table():
    with pytest.raises(ValueError):
        loop_model.fill_bands({0: 80e6, 16: 70e6, 31: 300e6})


def test_frequency_known_answer():
    ring = table(tc=[1e-3, 0.0], kv=0.1, temp=27.0, vdd=1.2)
    # band 4 is 120 MHz, 100 LSB up is 0.2 %, 10 K up is 1 %, 60 mV down is -0.6 %
    expected = 120e6 * 1.002 * 1.01 * 0.994
    assert loop_model.frequency(ring, 4, 8292, temp=37.0, vdd=1.14) == pytest.approx(expected)


def test_frequency_table_away_from_27_c():
    ring = table(tc=[2e-3, 1e-5], temp=125.0)
    def thermal(t):
        return 1 + 2e-3 * (t - 27) + 1e-5 * (t - 27) ** 2
    assert loop_model.frequency(ring, 0, 8192, temp=-40.0) == pytest.approx(
        100e6 * thermal(-40) / thermal(125))


@pytest.mark.parametrize("changes", [
    {"f_band": [100e6] * 31},
    {"kfine": [2e-5] * 31 + [-1e-5]},
    {"f_band": [100e6] * 31 + [float("nan")]},
    {"tc": [1e-3, 0.0, 1e-9]},
    {"kv": "fast"},
])
def test_garbled_ring_table_fails(changes):
    with pytest.raises(ValueError):
        loop_model.check_ring(table(**changes))


def test_ring_parameters_hold_every_band():
    pairs = dict(item.split("=") for item in loop_model.ring_parameters(table()))
    assert float(pairs["f31"]) == pytest.approx(255e6)
    assert float(pairs["k0"]) == pytest.approx(2e-5)
    assert float(pairs["vtable"]) == pytest.approx(1.2)


# FINE DAC TRANSFER

def made_up_dac():
    offsets = np.zeros(64)
    offsets[26], offsets[27] = -30.0, 40.0
    gains = np.ones(64)
    gains[26], gains[27] = 1.15, 0.9
    low = [0.85 * 2 ** bit + 0.01 * bit for bit in range(8)]
    prop = [1.01 * 2 ** bit for bit in range(8)]
    return {"offsets": offsets.tolist(), "gains": gains.tolist(), "low": low, "prop": prop}


def test_transfer_known_answer():
    dac = made_up_dac()
    ring = table(dac=dac)
    # 6711 is segment 26 with low bits 0x37 (bits 0, 1, 2, 4, 5), prop 5 is cells 0 and 2
    low, prop = dac["low"], dac["prop"]
    expected = 256 * 26 - 30 + 1.15 * (low[0] + low[1] + low[2] + low[4] + low[5] + prop[0] + prop[2])
    assert loop_model.transfer(ring, 6711, 5) == pytest.approx(expected)
    assert loop_model.transfer(ring, 6912) == pytest.approx(256 * 27 + 40)
    # between codes the straight line
    assert loop_model.transfer(ring, 6911.25) == pytest.approx(
        0.75 * loop_model.transfer(ring, 6911) + 0.25 * loop_model.transfer(ring, 6912))


def test_ideal_transfer_is_the_code_sum():
    ring = table()
    for code, prop in ((0, 0), (8192, 3), (16383, 255), (4097, 128)):
        assert loop_model.transfer(ring, code, prop) == pytest.approx(code + prop)
    codes = np.arange(0, 16384, 97)
    assert loop_model.transfer(ring, codes) == pytest.approx(codes)


def test_frequency_follows_the_transfer():
    ring = table(dac=made_up_dac())
    value = loop_model.transfer(ring, 6711, 5)
    assert loop_model.frequency(ring, 4, 6711, prop=5) == pytest.approx(120e6 * (1 + 2e-5 * (value - 8192)))


@pytest.mark.parametrize("code, prop", [(-1, 0), (16384, 0), (100, 256), (100, 1.5)])
def test_transfer_refuses_codes_out_of_range(code, prop):
    with pytest.raises(ValueError):
        loop_model.transfer(table(), code, prop)


def test_integral_code_inverts_the_transfer_across_a_gap():
    ring = table(dac=made_up_dac())
    # 6912 steps up by 256 + 40 + 30 less the low bits' 217.03 over 6911 at segment 26's gain
    below, above = loop_model.transfer(ring, 6911), loop_model.transfer(ring, 6912)
    assert above - below == pytest.approx(326 - 1.15 * 217.03)
    assert loop_model.integral_code(ring, below + 10) == 6911
    assert loop_model.integral_code(ring, above - 10) == 6912
    for code in (0, 555, 6700, 16383):
        assert loop_model.integral_code(ring, loop_model.transfer(ring, code) + 0.3) == code
    with pytest.raises(ValueError):
        loop_model.integral_code(ring, float("nan"))


def test_wanted_transfer_gives_the_frequency_back():
    ring = table(dac=made_up_dac(), tc=[1e-3, 0.0])
    value = loop_model.wanted_transfer(ring, 10, 151e6, temp=40.0)
    assert 150e6 * (1 + 2e-5 * (value - 8192)) * 1.013 == pytest.approx(151e6)
    assert loop_model.frequency(ring, 10, loop_model.integral_code(ring, value), temp=40.0) \
        == pytest.approx(151e6, rel=2e-5)


@pytest.mark.parametrize("dac", [
    {"offsets": [0.0] * 63, "low": [1.0] * 8, "prop": [1.0] * 8},
    {"offsets": [0.0] * 64, "low": [1.0] * 7 + [float("nan")], "prop": [1.0] * 8},
    {"offsets": [0.0] * 64, "low": [1.0] * 8, "prop": [1.0] * 7 + [0.0]},
    {"offsets": [0.0] * 64, "gains": [1.0] * 63 + [0.0], "low": [1.0] * 8, "prop": [1.0] * 8},
    {"offsets": [0.0] * 64, "gains": [1.0] * 32, "low": [1.0] * 8, "prop": [1.0] * 8},
    {"offsets": [0.0] * 64, "low": [1.0] * 8},
    {"offsets": [0.0] * 64, "low": [1.0] * 8, "prop": [1.0] * 8, "lsb": 1e-9},
    {"offsets": "flat", "low": [1.0] * 8, "prop": [1.0] * 8},
    [0.0] * 80,
])
def test_bad_dac_entry_fails(dac):
    with pytest.raises(ValueError):
        loop_model.check_ring(table(dac=dac))


def test_ring_parameters_carry_the_transfer():
    pairs = dict(item.split("=") for item in loop_model.ring_parameters(table(dac=made_up_dac())))
    assert float(pairs["o26"]) == pytest.approx(-30)
    assert float(pairs["a27"]) == pytest.approx(0.9) and float(pairs["a0"]) == 1
    assert float(pairs["o63"]) == 0
    assert float(pairs["w7"]) == pytest.approx(0.85 * 128 + 0.07)
    assert float(pairs["p3"]) == pytest.approx(8.08)
    ideal = dict(item.split("=") for item in loop_model.ring_parameters(table()))
    assert [float(ideal[f"w{bit}"]) for bit in range(8)] == [2.0 ** bit for bit in range(8)]


def test_ring_model_runs_at_the_transfer(tmp_path):
    # Three ring instances at band 16 of 100 MHz and 1e-4 a LSB: ideal, the made-up DAC at
    # 6711 with prop 5, and the same with int8 at half its level, which blends segments 26 and 27
    osdi = loop_model.BUILD / "ring.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing, run make model")
    dac = made_up_dac()
    ring = table(dac=dac)
    table_text = "f16=1e8 k16=1e-4 vlogic=1.2"
    made_up = table_text + " " + " ".join(
        item for item in loop_model.ring_parameters(ring) if item[0] in "oawp")
    levels = {f"int{bit}": 1.2 * ((6711 >> bit) & 1) for bit in range(14)}
    levels.update({f"prop{bit}": 1.2 * ((5 >> bit) & 1) for bit in range(8)})
    levels.update({"band0": 0, "band1": 0, "band2": 0, "band3": 0, "band4": 1.2})
    pins = [f"band{bit}" for bit in range(5)] + [f"int{bit}" for bit in range(14)] + [f"prop{bit}" for bit in range(8)]
    sources = "".join(f"v{pin} {pin} 0 {levels[pin]}\n" for pin in pins) + "vint8_half int8_half 0 0.6\n"
    half_pins = [("int8_half" if pin == "int8" else pin) for pin in pins]
    deck = f"""ring model transfer
{sources}vvdd vdd 0 1.2
vtctl tctl 0 27
vfn fn 0 0
nideal {' '.join(pins)} vdd tctl fn clk_ideal ideal
nmade {' '.join(pins)} vdd tctl fn clk_made made_up
nhalf {' '.join(half_pins)} vdd tctl fn clk_half made_up
.model ideal ring {table_text}
.model made_up ring {made_up}
.control
pre_osdi {osdi}
set num_threads=1
tran 10p 300n 0 10p uic
set wr_singlescale
set numdgt=12
wrdata ring.txt v(clk_ideal) v(clk_made) v(clk_half)
quit
.endc
.end
"""
    (tmp_path / "ring.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "ring.txt")

    def rate(column):
        edges = measure.edge_times(data[:, 0], data[:, column], 0.6)
        edges = edges[edges > 20e-9]
        return (edges.size - 1) / (edges[-1] - edges[0])

    made = loop_model.transfer(ring, 6711, 5)
    weighted = (made - 256 * 26 + 30) / 1.15
    half = made + 128 + (40 + 30) / 2 + ((1.15 + 0.9) / 2 - 1.15) * weighted
    for column, value in ((1, 6716.0), (2, made), (3, half)):
        assert rate(column) == pytest.approx(1e8 * (1 + 1e-4 * (value - 8192)), rel=2e-5)


# SCHEDULE

def test_schedule_known_answer():
    text = loop_model.encode_schedule([loop_model.write(5, "fine_preset", 0x8000 | 8192)])
    rows = [line.split() for line in text.splitlines()]
    assert [float(row[0]) for row in rows] == pytest.approx(
        [0.0, 80e-9, 210e-9, 230e-9])
    assert rows[0][1:3] == ["1s", "0s"]
    assert rows[1][1:3] == ["0s", "0s"]
    strobe = rows[2]
    assert strobe[1:3] == ["0s", "1s"]
    address = [int(field[0]) for field in strobe[3:7]]
    data = [int(field[0]) for field in strobe[7:23]]
    assert address == [1, 0, 1, 1]                       # 0xD, LSB first
    assert sum(bit << index for index, bit in enumerate(data)) == 0xA000
    assert all(field == "0s" for field in rows[3][1:])


def test_cold_start_writes_n_then_enable():
    schedule = loop_model.cold_start(6, cycle=4)
    assert schedule == [(4, 0x1, 6), (5, 0x0, 1)]


@pytest.mark.parametrize("entry", [
    (5, "gain", 1),
    (5, 16, 1),
    (5, "ctrl", 1 << 16),
    (5, "ctrl", 1.5),
    (1, "ctrl", 1),
])
def test_garbled_write_fails(entry):
    with pytest.raises(ValueError):
        loop_model.write(*entry)


def test_writes_out_of_order_fail():
    with pytest.raises(ValueError):
        loop_model.encode_schedule([(6, 0, 1), (5, 1, 8)])
    with pytest.raises(ValueError):
        loop_model.encode_schedule([(6, 0, 1), (6, 1, 8)])


# DIVIDER TABLES

def step_divider(tables, n, cycles):
    state, div, history = 0, 0, []
    select = n - 6
    for _ in range(cycles):
        index = (state & 7) | (select << 3)
        clear = int(tables["clear"][index])
        following = sum(int(tables[f"next{bit}"][index]) << bit for bit in range(3))
        div = int(tables["divnext"][((following >> 2) & 1) | (clear << 1) | (div << 2)])
        state = following
        history.append((state, div))
    return history


@pytest.mark.parametrize("n", [6, 7, 8])
def test_divider_tables_divide_by_n(n):
    history = step_divider(loop_model.divider_tables(), n, 5 * n)
    states = [state for state, _ in history]
    rises = [index for index in range(1, len(history))
             if history[index][1] and not history[index - 1][1]]
    assert states[:n] == list(range(1, n)) + [0]
    assert rises == [n - 1 + n * k for k in range(len(rises))] and len(rises) >= 4


# EVENTS

def test_event_chain_sums_reference_terms():
    text = loop_model.event_sources(
        [{"kind": "ref_step", "at": 1e-6, "size": 200e-12},
         {"kind": "ref_modulation", "amplitude": 2e-12, "frequency": 1e6}], 1.2, 27.0)
    assert "vref_fnoise0 ref_fnoise ref_fn1 pwl(" in text
    assert "vref_fnoise1 ref_fn1 0 sin(" in text
    assert "vring_fnoise0 ring_fnoise 0 0" in text


@pytest.mark.parametrize("event", [
    {"kind": "ref_jump", "at": 1e-6},
    {"kind": "supply", "points": [(1e-6, 1.2), (0.5e-6, 1.14)]},
    {"kind": "ring_noise", "step": 0.0, "values": [0.0, 1e-6]},
])
def test_garbled_event_fails(event):
    with pytest.raises(ValueError):
        loop_model.event_sources([event], 1.2, 27.0)


def test_read_events_refuses_a_short_row(tmp_path):
    names = ["ref_d", "clk_d"]
    path = tmp_path / "events.txt"
    path.write_text("Time or Step\nref_d\nclk_d\n0.0 0s 0s\n1e-9 1s\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_events(path, names)


def test_read_events_known_answer(tmp_path):
    names = ["ref_d", "clk_d"]
    path = tmp_path / "events.txt"
    path.write_text("\n**** Results Data ****\n\n0.0 0s Uu\n1e-9 1s 0s\n2e-9 1s 1s\n")
    times, states = loop_model.read_events(path, names)
    assert times.tolist() == [0.0, 1e-9, 2e-9]
    assert states.tolist() == [[0, -1], [1, 0], [1, 1]]


def test_fine_is_the_sum_of_int_and_prop():
    states = np.full((3, len(loop_model.EVENTS)), 0)
    int_bits = [loop_model.EVENTS.index(f"int_d{bit}") for bit in range(loop_model.FINE_BITS)]
    prop_bits = [loop_model.EVENTS.index(f"prop_d{bit}") for bit in range(loop_model.PROP_BITS)]
    for row, (integral, proportional) in enumerate([(8192, 0), (8096, 192), (100, 3)]):
        for bit, column in enumerate(int_bits):
            states[row, column] = (integral >> bit) & 1
        for bit, column in enumerate(prop_bits):
            states[row, column] = (proportional >> bit) & 1
    states[2, prop_bits[7]] = -1
    run = loop_model.Run(Path("."), np.array([0.0, 1e-9, 2e-9]), states, 0.0)
    assert run.signal("int").tolist() == [8192, 8096, 100]
    assert run.signal("prop").tolist() == [0, 192, -1]
    assert run.signal("fine").tolist() == [8192, 8288, -1]


def test_logic_nodes_drive_both_fine_paths():
    mapping = loop_model.logic_nodes()
    assert [mapping[f"fine_int[{bit}]"] for bit in range(loop_model.FINE_BITS)] \
        == [f"int_d{bit}" for bit in range(loop_model.FINE_BITS)]
    assert [mapping[f"fine_prop[{bit}]"] for bit in range(loop_model.PROP_BITS)] \
        == [f"prop_d{bit}" for bit in range(loop_model.PROP_BITS)]
    assert mapping["bias_filter_bypass"] == "bias_filter_bypass_d"


# NOISE

def test_frequency_noise_white_fm_variance():
    # L = L1 (1 MHz / f)^2 is white FM with S_y = 2 L1 (1 MHz)^2 / f0^2, so samples
    # 1 ns apart have a variance of S_y / (2 ns)
    level, carrier, step = -100.0, 200e6, 1e-9
    values = loop_model.frequency_noise(lambda f: level + 20 * np.log10(1e6 / f), carrier, step,
                                        1 << 16, seed=3)
    s_y = 2 * 10 ** (level / 10) * 1e12 / carrier ** 2
    assert np.var(values) == pytest.approx(s_y / (2 * step), rel=0.05)


def test_frequency_noise_is_seeded():
    def spectrum(f):
        return -100 - 20 * np.log10(f / 1e6)
    first = loop_model.frequency_noise(spectrum, 200e6, 1e-8, 256, seed=4)
    again = loop_model.frequency_noise(spectrum, 200e6, 1e-8, 256, seed=4)
    other = loop_model.frequency_noise(spectrum, 200e6, 1e-8, 256, seed=5)
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_frequency_noise_refuses_a_bad_spectrum():
    with pytest.raises(ValueError):
        loop_model.frequency_noise(lambda f: np.full_like(f, np.nan), 200e6, 1e-8, 256, seed=1)
    with pytest.raises(ValueError):
        loop_model.frequency_noise(lambda f: -100 + 0 * f, 200e6, 1e-8, 8, seed=1)


# ALIGNMENT

def test_align_bracket_takes_the_narrowest_pair_about_the_target():
    # error falls with phase, one ring period (5 ns) a cycle, and wraps at 0.85
    history = [(0.5, -2.7e-9), (0.96, -30e-12), (0.95, 24e-12), (0.90, 272e-12), (0.80, -4.2e-9)]
    assert loop_model.align_bracket(history, 0.0) == (0.95, 0.96)
    assert loop_model.align_bracket(history, 100e-12) == (0.90, 0.95)


def test_align_bracket_never_spans_the_wrap():
    # 0.80 lies just before the wrap and 0.90 just after it: the error rises between them
    assert loop_model.align_bracket([(0.80, -4.2e-9), (0.90, 272e-12)], 0.0) is None
    assert loop_model.align_bracket([(0.95, 24e-12)], 0.0) is None

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fine_lines  # noqa: E402
import model_bench  # noqa: E402

OSCILLATOR_PORTS = (["en"] + [f"band{bit}" for bit in range(5)] + fine_lines.LINES
                    + ["rst", "d0", "d45", "d90", "d135", "d180", "d225", "d270", "d315", "icopy", "vdd", "vss"])


def test_bandwidth_of_a_first_order_low_pass():
    corner = 1.3e6
    gains = {f: 1 / np.sqrt(1 + (f / corner) ** 2) for f in (0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6)}
    # log interpolation between 1 and 2 MHz lands within a few percent of the corner
    assert model_bench.bandwidth(gains) == pytest.approx(corner, rel=0.05)


def test_bandwidth_with_peaking_takes_the_last_fall():
    gains = {0.25e6: 1.0, 0.5e6: 1.3, 1e6: 0.9, 2e6: 0.5, 4e6: 0.2}
    expected = np.exp(np.log(1e6) + (0.9 - 2 ** -0.5) / 0.4 * np.log(2))
    assert model_bench.bandwidth(gains) == pytest.approx(expected)


def test_bandwidth_not_bracketed_gives_none():
    assert model_bench.bandwidth({1e6: 0.5, 2e6: 0.3}) is None
    assert model_bench.bandwidth({1e6: 1.0, 2e6: 0.9}) is None


def test_lock_in_known_answer():
    times = np.arange(2000) * 40e-9
    values = 3e-12 * np.sin(2 * np.pi * 1e6 * times + 0.4) + 5e-12 + 1e-7 * times
    amplitude = model_bench.lock_in(times, values, 1e6)
    assert abs(amplitude) == pytest.approx(3e-12, rel=1e-6)
    reference = model_bench.lock_in(times, np.sin(2 * np.pi * 1e6 * times), 1e6)
    assert np.angle(amplitude / reference) == pytest.approx(0.4, abs=1e-6)


def test_lock_codes_land_on_the_target():
    import loop_model
    ring = loop_model.check_ring({"f_band": [100e6 + 5e6 * b for b in range(32)],
                                  "kfine": [1.5e-5] * 32})
    band, fine = model_bench.lock_codes(ring, 200e6, 27.0, 1.2)
    assert band == 20
    assert loop_model.frequency(ring, band, fine) == pytest.approx(200e6, rel=1e-5)


def gapped_dac():
    """Low bits of 0.85 LSB and every segment boundary 40 LSB high but for 7936, which is 20"""
    offsets = 0.75 * (np.arange(64) - 32)
    offsets[:31] += 20
    return {"offsets": offsets.tolist(), "low": [0.85 * 2 ** bit for bit in range(8)],
            "prop": [2.0 ** bit for bit in range(8)]}


def test_gapped_dac_steps():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [1e-5] * 32, "dac": gapped_dac()})
    steps = {boundary: loop_model.transfer(ring, boundary) - loop_model.transfer(ring, boundary - 1)
             for boundary in (7680, 7936, 8192, 8448)}
    assert steps == pytest.approx({7680: 40.0, 7936: 20.0, 8192: 40.0, 8448: 40.0})


def test_lock_codes_invert_the_transfer():
    import loop_model
    ring = loop_model.check_ring({"f_band": [100e6 + 5e6 * b for b in range(32)],
                                  "kfine": [1.5e-5] * 32, "dac": gapped_dac()})
    # band 20 needs 1000 LSB above the middle, band 21 650 below it
    band, fine = model_bench.lock_codes(ring, 203e6, 27.0, 1.2)
    assert band == 21
    every = np.abs(loop_model.frequency(ring, band, np.arange(16384)) - 203e6)
    assert fine == int(np.argmin(every))
    assert loop_model.frequency(ring, band, fine) == pytest.approx(203e6, rel=1e-5)


def test_lock_codes_fail_out_of_reach():
    import loop_model
    ring = loop_model.check_ring({"f_band": [100e6] * 32, "kfine": [1e-6] * 32})
    with pytest.raises(model_bench.BenchError):
        model_bench.lock_codes(ring, 200e6, 27.0, 1.2)


def test_guess_frequency_starts_from_the_target():
    low, high = model_bench.guess_frequency({}, 16)
    assert low == pytest.approx(model_bench.LENGTH_MARGIN * model_bench.TARGET_HZ)
    assert high == pytest.approx(model_bench.STEP_MARGIN * model_bench.TARGET_HZ)


def test_guess_frequency_from_one_band_brackets_a_linear_ring():
    # A ring of 100 MHz + 8 MHz a band at band 16, and one with no offset, both inside
    for offset in (100e6, 0.0):
        measured = {16: offset + 8e6 * 16}
        for band in (4, 8, 24, 31):
            low, high = model_bench.guess_frequency(measured, band)
            assert low <= offset + 8e6 * band <= high
    assert model_bench.guess_frequency({16: 228e6}, 8) == pytest.approx((114e6, 228e6))
    assert model_bench.guess_frequency({16: 228e6}, 24) == pytest.approx((228e6, 342e6))


def test_guess_frequency_follows_the_line():
    measured = {0: 100e6, 16: 260e6}
    low, high = model_bench.guess_frequency(measured, 8)
    assert low == pytest.approx(model_bench.LENGTH_MARGIN * 180e6)
    assert high == pytest.approx(model_bench.STEP_MARGIN * 180e6)
    low, _ = model_bench.guess_frequency(measured, 31)
    assert low == pytest.approx(model_bench.LENGTH_MARGIN * 410e6)


def test_guess_frequency_refuses_a_falling_line():
    with pytest.raises(model_bench.BenchError):
        model_bench.guess_frequency({8: 200e6, 16: 100e6}, 31)


def test_noise_drift_finds_the_steepest_stretch_in_either_order():
    cycles = np.arange(200)
    times = cycles * 40e-9
    flat = np.zeros(100)
    steep = -5e-12 * np.arange(100)
    for errors in (np.concatenate([flat, steep]), np.concatenate([steep[::-1], flat])):
        assert model_bench.noise_drift(times, errors) == pytest.approx(5e-12)
    assert model_bench.noise_drift(times, 2e-12 * cycles) == pytest.approx(2e-12)


def test_noise_drift_of_a_short_record():
    times = np.arange(4) * 40e-9
    assert model_bench.noise_drift(times, np.array([0.0, 3e-12, 1e-12, 2e-12])) == pytest.approx(3e-12)
    assert model_bench.noise_drift(times[:1], np.array([1e-12])) is None


def test_fine_needed_after_a_warming_ramp():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [2e-5] * 32,
                                  "tc": [1e-3, 0.0], "temp": 27.0, "vdd": 1.2})
    # 100 K warmer the ring runs 10 % faster, so fine falls by (1 / 1.1 - 1) / 2e-5
    needed = model_bench.fine_needed(ring, 5, 8192, 27.0, 127.0, 1.2, 1.2)
    assert needed == round(8192 + (1 / 1.1 - 1) / 2e-5)
    assert model_bench.fine_needed(ring, 5, 9000, 27.0, 27.0, 1.2, 1.2) == 9000
    assert model_bench.fine_needed(ring, 5, 9000, 27.0, 27.0, 1.2, 1.2, prop=12) == 9012


def test_fine_needed_after_a_supply_step():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [2e-5] * 32,
                                  "kv": [0.5, 0.0], "temp": 27.0, "vdd": 1.2})
    needed = model_bench.fine_needed(ring, 0, 8192, 27.0, 27.0, 1.2, 1.14)
    assert needed == round(8192 + (1 / 0.97 - 1) / 2e-5)


def test_fine_needed_beyond_reach_either_side():
    import loop_model
    ring = loop_model.check_ring({"f_band": [200e6] * 32, "kfine": [2e-5] * 32,
                                  "tc": [1e-3, 0.0], "temp": 27.0, "vdd": 1.2, "dac": gapped_dac()})
    # 50 K cooler the ring runs 5 % slower, which 8192 + 0.05 / 2e-5 would need
    top = loop_model.transfer(ring, model_bench.FINE_TOP)
    needed = model_bench.fine_needed(ring, 3, 16000, 27.0, -23.0, 1.2, 1.2)
    wanted = loop_model.wanted_transfer(ring, 3, loop_model.frequency(ring, 3, 16000), -23.0)
    assert needed == pytest.approx(model_bench.FINE_TOP + wanted - top)
    assert needed > model_bench.FINE_TOP
    bottom = loop_model.transfer(ring, 0)
    needed = model_bench.fine_needed(ring, 3, 300, 27.0, 77.0, 1.2, 1.2)
    wanted = loop_model.wanted_transfer(ring, 3, loop_model.frequency(ring, 3, 300), 77.0)
    assert needed == pytest.approx(wanted - bottom) and needed < 0


def test_jitter_floor_takes_the_least_over_allowed_bandwidths():
    frequency = np.geomspace(1e3, 100e6, 400)
    # 1/f^2 phase noise falls with bandwidth, so the least is at the limit
    budget = {"frequency_hz": frequency, "total_ssb": 1e-9 * (1e6 / frequency) ** 2, "f0_hz": 200e6}
    least, width = model_bench.jitter_floor(budget)
    assert width == pytest.approx(model_bench.TRACK_BW_LIMIT)
    assert least == pytest.approx(1e-12 * model_bench.random_jitter(budget, model_bench.TRACK_BW_LIMIT))
    louder = {**budget, "total_ssb": 4 * budget["total_ssb"]}
    assert model_bench.jitter_floor(louder)[0] == pytest.approx(2 * least, rel=1e-6)


def test_jitter_floor_rejects_a_garbled_spectrum():
    budget = {"frequency_hz": np.geomspace(1e3, 100e6, 10), "total_ssb": np.full(10, np.nan),
              "f0_hz": 200e6}
    with pytest.raises(model_bench.BenchError):
        model_bench.jitter_floor(budget)


# RING FIT RUNS

def fake_ring(frequencies, calls, garble=False):
    """Stand-in for ngspice in ring_run: a ring that runs at frequencies[fine code] and
    writes the run's sine wave at its own time step"""
    import re

    def run(folder, name, text):
        stop, step = (float(value) for value in re.search(r"^tran 5p (\S+) 0 (\S+)", text, re.M).groups())
        calls.append((stop, step))
        changes = [(0.0, model_bench.FINE_MID)]
        # FINE_MID + 4096 moves the top element fed to the middle splitter from 4 to 6
        for bit_line in re.findall(r"^vtmid4 .*$", text, re.M):
            points = re.search(r"pwl\((.*)\)", bit_line).group(1).split()
            times = [float(value) for value in points[0::2]]
            if len(times) > 1:
                changes.append((times[1], model_bench.FINE_MID + 4096))
        time = np.arange(0.0, stop, step)
        phase = np.zeros_like(time)
        for index in range(1, time.size):
            code = [code for start, code in changes if start <= time[index]][-1]
            phase[index] = phase[index - 1] + frequencies[code] * step
        wave = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
        rows = ["time v(d0) v(div) v(state0)"]
        rows += [f"{t:.12e} {v:.9f} {v:.9f} {v:.9f}" for t, v in zip(time, wave)]
        if garble:
            rows[len(rows) // 2] = "1e-9 nan"
        (folder / "ring.txt").write_text("\n".join(rows) + "\n")
        return 1.0
    return run


@pytest.fixture
def no_netlist(monkeypatch):
    monkeypatch.setattr(model_bench, "parent_includes", lambda netlist: "")
    monkeypatch.setattr(model_bench, "oscillator_ports", lambda netlist: OSCILLATOR_PORTS)


def test_ring_deck_follows_the_oscillator_ports(no_netlist):
    code = 6556
    text = model_bench.ring_deck("h", "n", 5, [(0.0, code), (1e-9, code + 256)], 1.2, 2e-9)
    line = next(line for line in text.splitlines() if line.startswith("xosc "))
    assert line.split()[1:] == OSCILLATOR_PORTS[:-1] + ["0", "oscillator"]
    sources = {line.split()[0][1:]: line.split(maxsplit=3)[3] for line in text.splitlines()
               if line.startswith("v") and "pwl" in line}
    assert set(sources) >= set(fine_lines.LINES) | {f"band{bit}" for bit in range(5)}
    before, after = fine_lines.levels(code, 0), fine_lines.levels(code + 256, 0)
    for name in fine_lines.LINES:
        if before[name] == after[name]:
            assert sources[name] == f"pwl(0 {1.2 if before[name] else 0})"
        else:
            assert sources[name].startswith(f"pwl(0 {1.2 if before[name] else 0} 1.0000e-09")
    assert sources["band0"] == "pwl(0 1.2)" and sources["band1"] == "pwl(0 0)"
    assert sources["prop3"] == "pwl(0 0)" and sources["prop3_b"] == "pwl(0 1.2)"
    # 6556 is top 3, middle 1, so one code step of 256 moves the middle lines alone
    changed = {name for name in fine_lines.LINES if before[name] != after[name]}
    assert changed == {"mmid1", "mout1", "mmid2", "moff2"}


def test_ring_run_known_frequencies_and_step(tmp_path, monkeypatch, no_netlist):
    calls = []
    rates = {model_bench.FINE_MID: 200e6, model_bench.FINE_MID + 4096: 214e6}
    monkeypatch.setattr(model_bench, "ngspice", fake_ring(rates, calls))
    frequencies, _, cpu = model_bench.ring_run(tmp_path, "h", "n", 8, model_bench.GAIN_CODES, 1.2,
                                               (180e6, 240e6), "band8")
    assert frequencies == pytest.approx([200e6, 214e6], rel=1e-3)
    assert len(calls) == 1 and cpu == 1.0
    assert calls[0][1] == pytest.approx(1 / (model_bench.STEPS_PER_CYCLE * 240e6))


def test_ring_run_step_follows_a_fast_ring(tmp_path, monkeypatch, no_netlist):
    calls = []
    monkeypatch.setattr(model_bench, "ngspice", fake_ring({model_bench.FINE_MID: 500e6}, calls))
    (frequency,), _, _ = model_bench.ring_run(tmp_path, "h", "n", 31, (model_bench.FINE_MID,), 1.2,
                                              (450e6, 600e6), "band31")
    assert frequency == pytest.approx(500e6, rel=1e-3)
    assert calls[0][1] == pytest.approx(1 / (model_bench.STEPS_PER_CYCLE * 600e6))


def test_ring_run_again_when_faster_than_its_step(tmp_path, monkeypatch, no_netlist):
    calls = []
    monkeypatch.setattr(model_bench, "ngspice", fake_ring({model_bench.FINE_MID: 300e6}, calls))
    (frequency,), _, _ = model_bench.ring_run(tmp_path, "h", "n", 16, (model_bench.FINE_MID,), 1.2,
                                              (170e6, 240e6), "band16")
    assert frequency == pytest.approx(300e6, rel=1e-3)
    assert len(calls) == 2
    assert calls[1][1] <= 1 / (model_bench.STEPS_PER_CYCLE * 300e6)


def test_ring_run_again_when_too_short(tmp_path, monkeypatch, no_netlist):
    calls = []
    monkeypatch.setattr(model_bench, "ngspice", fake_ring({model_bench.FINE_MID: 100e6}, calls))
    (frequency,), _, _ = model_bench.ring_run(tmp_path, "h", "n", 0, (model_bench.FINE_MID,), 1.2,
                                              (170e6, 240e6), "band0")
    assert frequency == pytest.approx(100e6, rel=1e-3)
    assert len(calls) == 2 and calls[1][0] > 1.5 * calls[0][0]


def test_ring_run_fails_on_a_garbled_record(tmp_path, monkeypatch, no_netlist):
    monkeypatch.setattr(model_bench, "ngspice", fake_ring({model_bench.FINE_MID: 200e6}, [], garble=True))
    with pytest.raises(model_bench.measure.MeasureError):
        model_bench.ring_run(tmp_path, "h", "n", 8, (model_bench.FINE_MID,), 1.2, (170e6, 240e6), "band8")


# COLD STARTS

class FakeRun:
    def __init__(self, lock):
        self.lock, self.cpu, self.times = lock, 1.0, np.array([0.0, model_bench.COLD_STOP])

    def lock_time(self):
        return self.lock

    def at(self, name, times):
        return np.array([12])


def test_cold_starts_carry_their_own_seeded_noise(tmp_path, monkeypatch):
    runs, seeds = {}, []
    names = [f"cold_n{n_div}_p{phase:g}" for n_div in (6, 7, 8) for phase in model_bench.START_PHASES]
    locks = dict(zip(names, [15e-6, 19e-6, 17e-6, 16e-6, None, 18e-6, 15e-6, 15e-6, 15e-6]))

    # The starts run at once in any order, so each is known by its folder
    def fake_run(folder, ring, schedule, stop, **options):
        runs[folder.name] = (stop, options)
        return FakeRun(locks[folder.name])

    def samples(step, count, seed):
        seeds.append(seed)
        return np.full(count, 1e-6 * seed)

    monkeypatch.setattr(model_bench.loop_model, "run", fake_run)
    worst, misses, cpu = model_bench.cold_starts(tmp_path, {}, {}, 27.0, 1.2, samples, lambda line: None)
    assert worst == pytest.approx(19e-6) and misses == ["cold_n7_p0.45"] and cpu == 9.0
    assert len(runs) == 9 and len(set(seeds)) == 9
    for name, seed in zip(names, seeds):
        stop, options = runs[name]
        noise, = options["events"]
        assert noise["kind"] == "ring_noise" and noise["step"] == model_bench.NOISE_STEP
        assert len(noise["values"]) * noise["step"] >= stop
        assert noise["values"][0] == pytest.approx(1e-6 * seed)


def test_quiet_cold_starts_carry_no_noise(tmp_path, monkeypatch):
    runs = []
    locks = iter([15e-6, 16e-6, 21e-6, 16e-6, 15e-6, 18e-6, 15e-6, 15e-6, 15e-6])

    def fake_run(folder, ring, schedule, stop, **options):
        runs.append((folder.name, options))
        return FakeRun(next(locks))

    monkeypatch.setattr(model_bench.loop_model, "run", fake_run)
    worst, misses, cpu = model_bench.cold_starts(tmp_path, {}, {}, 27.0, 1.2, None, lambda line: None,
                                                 "quiet")
    assert worst == pytest.approx(21e-6) and misses == []
    assert all(options["events"] == [] for _, options in runs)
    assert "quiet_n6_p0.1" in {name for name, _ in runs} and len({name for name, _ in runs}) == 9


def test_cold_start_noise_refuses_garbled_samples():
    event = {"kind": "ring_noise", "step": model_bench.NOISE_STEP, "values": [0.0, float("nan"), 0.0]}
    with pytest.raises(ValueError):
        model_bench.loop_model.event_sources([event], 1.2, 27.0)


# GAP START

def gap_ring(code, spacing=10e6):
    """A ring that reaches 200 MHz at code in band 16, with bands spacing apart"""
    import loop_model
    value = loop_model.dac_output(gapped_dac(), code)
    f16 = model_bench.TARGET_HZ / (1 + 1e-5 * (value - 8192))
    return loop_model.check_ring({"f_band": [f16 + spacing * (b - 16) for b in range(32)],
                                  "kfine": [1e-5] * 32, "dac": gapped_dac()})


def test_searched_band_known_answer():
    import loop_model
    ring = loop_model.check_ring({"f_band": [103.5e6 + 5e6 * b for b in range(32)], "kfine": [1e-5] * 32})
    # 198.5 MHz counts 63.5 cycles in 8 reference cycles, 203.5 MHz 65.1, at any phase
    assert model_bench.searched_band(ring, 8, 27.0, 1.2) == (19, True)
    assert model_bench.searched_band(ring, 6, 27.0, 1.2) == (9, True)
    # 201.5 MHz counts 64 or 65 with the phase
    ring = loop_model.check_ring({"f_band": [101.5e6 + 5e6 * b for b in range(32)], "kfine": [1e-5] * 32})
    assert model_bench.searched_band(ring, 8, 27.0, 1.2) == (20, False)
    ring = loop_model.check_ring({"f_band": [103e6 + 5e6 * b for b in range(32)], "kfine": [1e-5] * 32})
    assert model_bench.searched_band(ring, 8, 27.0, 1.2) == (19, False)


@pytest.mark.parametrize("code, boundary", [(8400, 8448), (8800, 8704), (9100, 9216), (7950, 8448)])
def test_middle_gap_places_the_target_in_the_step(code, boundary):
    # Below the middle of the range band 16 runs faster than 200 MHz at mid code, so the
    # search would leave it, and the nearest boundary above is taken
    import loop_model
    ring = gap_ring(code)
    found, scale, sure = model_bench.middle_gap(ring, 16, 27.0, 1.2)
    assert (found, sure) == (boundary, True)
    scaled = {**ring, "f_band": [scale * f for f in ring["f_band"]]}
    below = loop_model.frequency(scaled, 16, boundary - 1)
    above = loop_model.frequency(scaled, 16, boundary)
    assert below < model_bench.TARGET_HZ < above
    assert model_bench.TARGET_HZ - below == pytest.approx(above - model_bench.TARGET_HZ, rel=1e-6)
    assert model_bench.searched_band(scaled, 8, 27.0, 1.2) == (16, True)


def test_middle_gap_without_a_sure_search_takes_the_nearest():
    # Bands 1 MHz apart leave every last window in doubt; 8190 and 8200 lie either side of
    # the top boundary at 8192, which is never taken
    assert model_bench.middle_gap(gap_ring(8190, 1e6), 16, 27.0, 1.2)[::2] == (7936, False)
    assert model_bench.middle_gap(gap_ring(8200, 1e6), 16, 27.0, 1.2)[::2] == (8448, False)


class GapRun:
    def __init__(self, lock, band):
        self.lock, self.band, self.cpu = lock, band, 2.0
        self.times = np.array([0.0, model_bench.COLD_STOP])

    def lock_time(self):
        return self.lock

    def at(self, name, times):
        return np.array([self.band if name == "band" else 8000])

    def signal(self, name):
        return np.array([7])


def fake_gap_runs(monkeypatch, outcomes):
    runs = []

    def fake_run(folder, ring, schedule, stop, **options):
        runs.append((folder.name, ring["f_band"][0]))
        return GapRun(*outcomes[len(runs) - 1])

    monkeypatch.setattr(model_bench.loop_model, "run", fake_run)
    return runs


def test_gap_start_again_in_the_logic_band(tmp_path, monkeypatch):
    ring = gap_ring(7950)
    runs = fake_gap_runs(monkeypatch, [(None, 17), (21e-6, 17)])
    lines = []
    lock, cpu = model_bench.gap_start(tmp_path, ring, {}, 27.0, 1.2, lines.append)
    assert lock == 21e-6 and cpu == 4.0
    assert [name for name, _ in runs] == ["gap_n8_band16", "gap_n8_band17"]
    for (_, first), band in zip(runs, (16, 17)):
        _, scale, _ = model_bench.middle_gap(ring, band, 27.0, 1.2)
        assert first == pytest.approx(scale * ring["f_band"][0])
    assert "no lock" in lines[0] and "locked after 21.00 us" in lines[1]


def test_gap_start_once_in_its_own_band(tmp_path, monkeypatch):
    runs = fake_gap_runs(monkeypatch, [(None, 16), (15e-6, 16)])
    lines = []
    lock, _ = model_bench.gap_start(tmp_path, gap_ring(7950), {}, 27.0, 1.2, lines.append)
    assert lock is None and len(runs) == 1
    assert "boundary 8448 (step 40.0 LSB)" in lines[0] and "search sure" in lines[0]


def test_gap_start_reports_a_second_band_change(tmp_path, monkeypatch):
    runs = fake_gap_runs(monkeypatch, [(None, 17), (18e-6, 15)])
    lines = []
    lock, _ = model_bench.gap_start(tmp_path, gap_ring(7950), {}, 27.0, 1.2, lines.append)
    assert lock == 18e-6 and len(runs) == 2
    assert "band 15" in lines[-1]


# FINE DAC AND FIT

def test_dac_deck_takes_the_corner(tmp_path, no_netlist):
    header = tmp_path / "header.sp"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n")
    text = model_bench.dac_deck(header, "cells.sp", 1.14)
    lines = text.splitlines()
    assert lines[0] == model_bench.DAC_DECK.read_text().splitlines()[0]
    assert lines[1:4] == [f".include {header}", ".param vdd=1.14", ".include cells.sp"]
    assert "dac_points.txt" in text and text.rstrip().endswith(".end")
    header.write_text(".lib models.lib mos_tt\n.param vdd=1.2\n")
    assert ".param vdd=1.14" not in model_bench.dac_deck(header, "cells.sp", 1.14)


def test_measure_dac_reads_its_own_run(tmp_path, monkeypatch, no_netlist):
    import test_dac_post
    offsets, low, prop = test_dac_post.made_up()

    def fake_ngspice(folder, name, text):
        test_dac_post.write_run(folder, offsets, low, prop)
        return 40.0

    monkeypatch.setattr(model_bench, "ngspice", fake_ngspice)
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n")
    lines = []
    dac, cpu = model_bench.measure_dac(tmp_path, header, "cells.sp", 1.2, lines.append)
    expected = model_bench.dac_post.transfer(tmp_path / "dac")
    assert cpu == 40.0 and set(dac) == {"offsets", "gains", "low", "prop"}
    assert dac["offsets"] == pytest.approx(expected["offsets"]) and dac["prop"] == pytest.approx(expected["prop"])
    assert dac["gains"] == pytest.approx(expected["gains"])
    assert "transfer within" in lines[0]


@pytest.mark.parametrize("record", ["time i(vsense)\n0 nan\n1e-9 nan\n", None])
def test_measure_dac_fails_on_a_garbled_or_missing_run(tmp_path, monkeypatch, no_netlist, record):
    def fake_ngspice(folder, name, text):
        if record is not None:
            (folder / "dac.txt").write_text(record)
        return 1.0

    monkeypatch.setattr(model_bench, "ngspice", fake_ngspice)
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.measure_dac(tmp_path, header, "cells.sp", 1.2, lambda line: None)


def test_fit_gain_is_per_lsb_of_the_transfer(tmp_path, monkeypatch):
    # A ring of 1.2e-5 a transfer LSB at every band; over a DAC whose 12288 lies 3596 LSB
    # above 8192 a gain per code would read 1.2e-5 * 3596 / 4096
    import loop_model
    dac = loop_model.ideal_dac()
    dac["offsets"][48] = -500.0
    share = 1.2e-5

    def fake_ring_run(folder, header, netlist, band, codes, vdd, bracket, name, nodeset=None):
        mid = 100e6 + 6e6 * band
        rates = [mid * (1 + share * (loop_model.dac_output(dac, code) - 8192)) for code in codes]
        return rates, {"div": 1e-10, "state": 1e-10}, 1.0

    monkeypatch.setattr(model_bench, "ring_run", fake_ring_run)
    monkeypatch.setattr(model_bench, "continued_nodeset", lambda *args: (None, 1.0))
    monkeypatch.setattr(model_bench, "corner_header", lambda folder, header, point: header)
    ring, _, info = model_bench.fit_ring(tmp_path, "h", "n", 1.2, 27.0, lambda line: None, dac)
    assert info["gains"] == pytest.approx({8: share, 24: share})
    assert ring["kfine"] == pytest.approx([share] * 32)
    assert ring["dac"]["offsets"][48] == -500.0

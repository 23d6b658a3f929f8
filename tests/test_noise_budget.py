import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import fine_lines  # noqa: E402
import noise_budget as nb  # noqa: E402

CHARGE = 1e-13               # q_max of the test oscillator, C
STEPS = 32                   # samples a cycle


def increment_variance(phase, lag):
    steps = phase[lag:] - phase[:-lag]
    return np.mean(steps ** 2)


def simulate_phase(isf, current, step):
    """phi(t) = (1/q) * integral of Gamma(w0 t) i(t) dt, sampled."""
    return np.cumsum(isf * current) * step / CHARGE


def predicted_variance(phase_psd_times_w2, lag_seconds):
    # Random walk with single-sided S_phi = A / f^2 has Var[dphi(tau)] = 2 pi^2 A tau
    a = phase_psd_times_w2 / (2 * np.pi) ** 2
    return 2 * np.pi ** 2 * a * lag_seconds


# ISF AND PHASE NOISE

def test_white_noise_matches_random_walk():
    rng = np.random.default_rng(1)
    period = 5e-9
    step = period / STEPS
    cycles = 20000
    x = (np.arange(cycles * STEPS) % STEPS) / STEPS
    gamma = np.cos(2 * np.pi * x) + 0.3
    density = 4e-22                                  # single-sided, A^2/Hz
    current = rng.standard_normal(x.size) * np.sqrt(density / (2 * step))
    phase = simulate_phase(gamma, current, step)

    points = (np.arange(40) + 0.5) / 40
    sensitivity = (np.cos(2 * np.pi * points) + 0.3) / CHARGE
    spectra = np.full((40, 5), density)
    numerator = nb.split_spectra(sensitivity, spectra, nodes=1)
    lag = 20 * STEPS
    simulated = increment_variance(phase, lag)
    expected = predicted_variance(numerator[0], lag * step)
    assert simulated == pytest.approx(expected, rel=0.15)

    # closed form L(f) = Gamma_rms^2 S_i / (2 q^2 w^2), Gamma_rms^2 = 1/2 + 0.09
    offset = 1e6
    closed = nb.phase_noise_white(np.sqrt(0.59) / CHARGE, density, offset)
    assert numerator[0] / (2 * np.pi * offset) ** 2 / 2 == pytest.approx(closed, rel=0.02)


def test_slow_cyclostationary_noise_goes_through_effective_dc():
    rng = np.random.default_rng(2)
    period = 5e-9
    step = period / STEPS
    cycles = 100000
    x = (np.arange(cycles * STEPS) % STEPS) / STEPS
    gamma = np.sin(2 * np.pi * x) + 0.1
    modulation = np.where(x < 0.5, 1.0, 0.2)         # device conducts in the first half

    # First-order low-pass noise, corner far below the carrier, level S0 below the corner
    level = 1e-21
    decay = np.exp(-step / (5 * period))
    white = rng.standard_normal(x.size) * np.sqrt(level / (2 * step))
    slow = signal.lfilter([1 - decay], [1, -decay], white)
    phase = simulate_phase(gamma, modulation * slow, step)

    points = (np.arange(50) + 0.5) / 50
    sensitivity = (np.sin(2 * np.pi * points) + 0.1) / CHARGE
    alpha = np.where(points < 0.5, 1.0, 0.2)
    spectra = np.outer(alpha ** 2, [level, level, 0.0])
    numerator = nb.split_spectra(sensitivity, spectra, nodes=1)
    lag = 200 * STEPS
    simulated = increment_variance(phase, lag)
    expected = predicted_variance(numerator[0], lag * step)
    assert simulated == pytest.approx(expected, rel=0.15)
    # Gamma_eff,dc = mean((sin + 0.1) * alpha) = (1/pi)(1 - 0.2) + 0.1 * 0.6
    dc = (0.8 / np.pi + 0.06) / CHARGE
    assert numerator[0] == pytest.approx(dc ** 2 * level, rel=0.02)


def test_common_source_adds_nodes_in_amplitude_with_sign():
    points = (np.arange(100) + 0.5) / 100
    gamma = np.cos(2 * np.pi * points) / CHARGE
    spectra = np.full((100, 3), 1e-22)
    transfer = np.cos(2 * np.pi * points)             # same sign as Gamma everywhere
    numerator = nb.split_spectra(gamma, spectra, transfer=transfer, nodes=8)
    assert numerator[0] == pytest.approx((8 * 2 / np.pi / CHARGE) ** 2 * 1e-22, rel=0.01)
    opposite = nb.split_spectra(gamma, spectra, transfer=-np.sin(2 * np.pi * points), nodes=8)
    assert opposite[0] < 1e-3 * numerator[0]


def test_isf_sign_and_scale():
    # A 10 ps advance of a 5 ns period from 2 fC is 2 pi * 0.002 rad, Gamma/q = 6.28e12 rad/C
    assert nb.isf_from_shifts([-10e-12], 5e-9, [2e-15])[0] == pytest.approx(2 * np.pi * 0.002 / 2e-15)
    assert nb.isf_from_shifts([-10e-12], 5e-9, [-2e-15])[0] < 0


def test_split_spectra_rejects_bad_shapes():
    with pytest.raises(nb.NoiseBudgetError):
        nb.split_spectra(np.ones(4), np.ones((3, 5)))
    with pytest.raises(nb.NoiseBudgetError):
        nb.split_spectra(np.ones(3), -np.ones((3, 5)))
    with pytest.raises(nb.NoiseBudgetError):
        nb.split_spectra(np.ones(3), np.ones((3, 5)), transfer=np.ones(2))


# INTEGRATION AND LOOP

def test_integral_of_power_law():
    frequency = np.geomspace(1e3, 1e8, 26)
    density = 1e-6 / frequency ** 2
    assert nb.integrate_loglog(frequency, density, 1e4, 1e7) == pytest.approx(1e-6 * (1e-4 - 1e-7), rel=1e-3)


def test_rj_through_first_order_highpass():
    frequency = np.geomspace(1e3, 1e8, 26)
    c = 1e-3                                         # L(f) = c / f^2
    bandwidth = 1e6
    carrier = 200e6
    expected_variance = 2 * c / bandwidth * (np.arctan(12.5) - np.arctan(0.01))
    expected = np.sqrt(expected_variance) / (2 * np.pi * carrier)
    got = nb.rj_seconds(frequency, c / frequency ** 2, carrier, bandwidth, order=1)
    assert got == pytest.approx(expected, rel=0.005)


def test_loop_transfer_bandwidth_and_slopes():
    for order in (1, 2):
        assert abs(nb.loop_transfer(1e6, 1e6, order)) ** 2 == pytest.approx(0.5, rel=1e-6)
        assert nb.loop_highpass(1e9, 1e6, order) == pytest.approx(1, rel=1e-3)
    low = nb.loop_highpass(np.array([1e3, 2e3]), 1e6, 2)
    assert low[1] / low[0] == pytest.approx(16, rel=0.01)
    low = nb.loop_highpass(np.array([1e3, 2e3]), 1e6, 1)
    assert low[1] / low[0] == pytest.approx(4, rel=0.01)
    with pytest.raises(nb.NoiseBudgetError):
        nb.loop_highpass(1e6, 1e6, 3)


def test_flicker_corner_recovered():
    frequency = np.geomspace(1e3, 1e8, 26)
    psd = 3e5 / frequency ** 3 + 1.0 / frequency ** 2
    assert nb.flicker_corner(frequency, psd) == pytest.approx(3e5, rel=0.02)


def test_integration_outside_grid_fails():
    frequency = np.geomspace(1e3, 1e8, 26)
    with pytest.raises(nb.NoiseBudgetError):
        nb.integrate_loglog(frequency, 1 / frequency, 1e2, 1e6)
    with pytest.raises(nb.NoiseBudgetError):
        nb.integrate_loglog(frequency, np.zeros(26), 1e4, 1e6)


# KICKS

def test_kick_schedule_is_stratified_seeded_and_spaced():
    phases, times, signs = nb.kick_schedule(5e-9, count=20, seed=3)
    assert sorted(np.floor(phases * 20).astype(int)) == list(range(20))
    again = nb.kick_schedule(5e-9, count=20, seed=3)
    assert np.array_equal(times, again[1])
    cycles = times / 5e-9
    assert np.all(np.diff(cycles) > nb.KICK_GAP + nb.KICK_MARGIN)
    for before, after in zip(cycles[:-1], cycles[1:]):
        edge = np.ceil(before + nb.KICK_GAP + nb.KICK_MARGIN)
        assert edge <= after - nb.KICK_MARGIN
    assert np.all(signs[::2] == 1) and np.all(signs[1::2] == -1)


def synthetic_edges(period, count, kicks, shifts):
    reference = 1e-9 + period * np.arange(count)
    edges = reference.copy()
    for kick, shift in zip(kicks, shifts):
        edges[reference > kick + 0.3 * period] += shift
    return edges, reference


def test_phase_shifts_recovered():
    period = 5e-9
    kicks = 1e-9 + period * np.array([3.2, 6.55, 9.9, 13.05])
    shifts = np.array([4e-12, -7e-12, 2.5e-12, 11e-12])
    edges, reference = synthetic_edges(period, 18, kicks, shifts)
    got, phases, spread = nb.phase_shifts(edges, reference, kicks, period)
    assert got == pytest.approx(shifts, abs=1e-16)
    assert phases == pytest.approx([0.2, 0.55, 0.9, 0.05], abs=0.01)
    assert spread < 1e-15


def test_phase_shifts_need_a_settled_edge():
    period = 5e-9
    kicks = 1e-9 + period * np.array([3.2, 4.0])
    edges, reference = synthetic_edges(period, 10, kicks, [1e-12, 1e-12])
    with pytest.raises(nb.NoiseBudgetError):
        nb.phase_shifts(edges, reference, kicks, period)


def test_phase_shifts_reject_large_kicks():
    period = 5e-9
    kicks = 1e-9 + period * np.array([3.2])
    edges, reference = synthetic_edges(period, 10, kicks, [2e-9])
    with pytest.raises(nb.NoiseBudgetError):
        nb.phase_shifts(edges, reference, kicks, period)


# NETLIST

RING = """.subckt ring ictl rst d0 icopy vdd vss
xa a1 b4 vdd vdd sg13_lv_pmos w=1u l=1u
xb b1 a4 vss vss sg13_lv_nmos w=1u l=1u
xc a2 a1 a3 b2 b3 vbn vdd vdd sg13_lv_pmos w=1u
+ l=1u
.ends
"""

OSCILLATOR = """.subckt oscillator en rst d0 icopy vdd vss
xbias en iref vdd vss bias
xring control rst d0 icopy vdd vss ring
.ends
"""


def test_probe_copies_expose_nodes():
    cells = nb.subcircuits(RING + OSCILLATOR)
    text = nb.probe_copies(cells)
    probes = nb.subcircuits(text)
    assert probes["ring_probe"][0] == ["ictl", "rst", "d0", "icopy", "vdd", "vss", *nb.RING_NODES, "vbn"]
    assert probes["oscillator_probe"][0][-10:] == [*nb.RING_NODES, "vbn", "control"]
    assert any(line.split()[-1] == "ring_probe" for line in probes["oscillator_probe"][1])


def test_probe_copies_reject_a_ring_without_its_nodes():
    cells = nb.subcircuits(RING.replace("b4", "x4"))
    with pytest.raises(nb.NoiseBudgetError):
        nb.probe_copies(cells)


def test_groups_follow_the_leaf_cell():
    paths = {"xosc": "oscillator_probe", "xosc.xring": "ring_probe", "xosc.xfine": "dac_fine"}
    assert nb.group_of("xosc.xring.xspa1", paths) == ("starving", None)
    assert nb.group_of("xosc.xring.xnleg", paths) == ("ring NMOS bias", "vbn")
    assert nb.group_of("xosc.xfine.xref", paths) == ("fine DAC", "ictl")
    assert nb.group_of("xosc.xring.xrdiode", paths) == ("ring PMOS bias", "ictl")
    assert nb.group_of("xosc.xring.xrndiode", paths) == ("ring NMOS bias", "vbn")
    assert nb.group_of("xosc.xring.xrsna1", paths) == ("starving", None)
    assert nb.group_of("xosc.xring.xrstp", paths) == ("reset and buffers", None)


def test_device_ranking_orders_and_scales():
    frequency = np.geomspace(1e3, 1e8, 26)
    sensitivity = np.full(4, 1e12)
    flicker = 1e-20 * 1e6 / frequency
    per_device = {"xosc.xring.xspa1": ("starving", np.tile(flicker, (4, 1))),
                  "xosc.xring.xdiode": ("ring PMOS bias", np.tile(4 * flicker, (4, 1)))}
    kinds = {"starving": None, "ring PMOS bias": "ictl"}
    transfer = {"ictl": np.ones(4)}
    ranking = nb.device_ranking(sensitivity, frequency, per_device, kinds, transfer, 2e8, 1e6, 2)
    assert [path for path, _, _ in ranking] == ["xosc.xring.xdiode", "xosc.xring.xspa1"]
    # common source: 8 nodes in amplitude against 8 in power, and 4 times the density
    assert ranking[0][2] / ranking[1][2] == pytest.approx(np.sqrt(8 * 4), rel=0.05)


# FILES

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage
	2	onoise_n.xring.xspa1.nsg13_lv_pmos	voltage
Values:
 0	1.0e3
	2.0e-12
	1.0e-12
 1	1.0e4
	1.0e-12
	0.5e-12
"""


def test_raw_read(tmp_path):
    path = tmp_path / "noise0.raw"
    path.write_text(RAW)
    values = nb.read_raw(path)
    assert values["frequency"] == pytest.approx([1e3, 1e4])
    assert nb.device_spectra(values)["xring.xspa1"] == pytest.approx([1e-12, 0.5e-12])


@pytest.mark.parametrize("text", [RAW.replace("\t1.0e-12\n 1", "\tnan\n 1"),
                                  RAW[: RAW.rindex("\t")],
                                  RAW.replace("No. Points: 2", "No. Points: two"),
                                  "garbage\n"])
def test_garbled_raw_fails(tmp_path, text):
    path = tmp_path / "noise0.raw"
    path.write_text(text)
    with pytest.raises(nb.NoiseBudgetError):
        nb.read_raw(path)


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(nb.NoiseBudgetError):
        nb.read_raw(tmp_path / "absent.raw")
    with pytest.raises(nb.NoiseBudgetError):
        nb.read_transfer(tmp_path / "absent.txt", 3)
    (tmp_path / "transfer.txt").write_text("i(vsense) = 1e-6\ni(vsense) = 2e-6\n")
    with pytest.raises(nb.NoiseBudgetError):
        nb.read_transfer(tmp_path / "transfer.txt", 1)


def measured_example():
    points = (np.arange(20) + 0.5) / 20
    frequency = np.geomspace(1e3, 1e8, 26)
    flicker = 1e-22 * (1 + 1e6 / frequency)
    return {
        "f0_hz": 200e6,
        "kick_phase": points.tolist(),
        "sensitivity_rad_per_c": (np.cos(2 * np.pi * points) / CHARGE).tolist(),
        "frequency_hz": frequency.tolist(),
        "group_node": {"starving": None, "bias": "ictl"},
        "transfer": {"ictl": np.cos(2 * np.pi * points).tolist(), "vbn": np.ones(20).tolist()},
        "group_spectra": {"starving": np.outer(np.ones(20), flicker).tolist(),
                          "bias": np.outer(np.ones(20), 0.01 * flicker).tolist()},
    }


def test_analyse_save_and_load(tmp_path):
    result = nb.analyse(measured_example(), 1e6, 2)
    assert result["dominant"] in ("starving", "bias")
    assert result["rj_200_ps"] > 0
    nb.save(result, tmp_path / "result.json")
    again = nb.load(tmp_path / "result.json")
    assert again["rj_200_ps"] == pytest.approx(result["rj_200_ps"])
    assert nb.rj_ps(again, 2e6) < nb.rj_ps(again, 0.5e6)


def test_load_rejects_garbled_results(tmp_path):
    result = nb.analyse(measured_example(), 1e6, 2)
    path = tmp_path / "result.json"
    path.write_text("{not json")
    with pytest.raises(nb.NoiseBudgetError):
        nb.load(path)
    broken = dict(result, total_ssb=result["total_ssb"][:-1])
    path.write_text(json.dumps(broken))
    with pytest.raises(nb.NoiseBudgetError):
        nb.load(path)
    path.write_text(json.dumps({key: value for key, value in result.items() if key != "groups_ssb"}))
    with pytest.raises(nb.NoiseBudgetError):
        nb.load(path)
    with pytest.raises(nb.NoiseBudgetError):
        nb.load(tmp_path / "absent.json")


# FREQUENCY NOISE FOR THE MODEL

def test_frequency_noise_samples_follow_the_spectrum():
    result = nb.analyse(measured_example(), 1e6, 2)
    step = 1e-9
    count = 2 ** 18
    samples = nb.frequency_noise_samples(result, step, count, seed=5)
    assert np.array_equal(samples, nb.frequency_noise_samples(result, step, count, seed=5))
    assert not np.array_equal(samples, nb.frequency_noise_samples(result, step, count, seed=6))

    segments = samples.reshape(64, -1)
    window = np.hanning(segments.shape[1])
    spectra = np.abs(np.fft.rfft(segments * window, axis=1)) ** 2
    psd = 2 * np.mean(spectra, axis=0) * step / np.sum(window ** 2)
    bins = np.fft.rfftfreq(segments.shape[1], step)
    band = (bins > 2e6) & (bins < 5e7)
    _, expected = nb.fractional_frequency_psd(result, bins[band])
    assert np.mean(psd[band] / expected) == pytest.approx(1, rel=0.1)


def test_kit_header_follows_the_corner_table(tmp_path):
    path, vdd = nb.kit_header(tmp_path, "slow")
    text = path.read_text()
    assert vdd == pytest.approx(1.14)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text
    assert ".temp 125" in text
    path, vdd = nb.kit_header(tmp_path, "tt")
    assert "cornerCAP.lib cap_typ" in path.read_text() and vdd == pytest.approx(1.2)
    with pytest.raises(nb.NoiseBudgetError):
        nb.kit_header(tmp_path, "nokit")


def test_kit_header_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(nb.NoiseBudgetError, match="PDK_ROOT"):
        nb.kit_header(tmp_path, "tt")


def test_kit_header_of_the_slow_corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    path, vdd = nb.kit_header(tmp_path, "slow")
    text = path.read_text()
    assert vdd == 1.14
    assert "/kits/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert ".temp 125" in text


def first_order_tones(bandwidth, frequencies=(0.1e6, 0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6, 6.4e6)):
    gains = [1 / (1 + 1j * f / bandwidth) for f in frequencies]
    return [[f, g.real, g.imag] for f, g in zip(frequencies, gains)]


def test_measured_highpass_follows_a_first_order_loop():
    frequency = np.geomspace(1e3, 1e8, 200)
    got = nb.measured_highpass(frequency, first_order_tones(1e6))
    expected = nb.loop_highpass(frequency, 1e6, order=1)
    assert np.allclose(got, expected, rtol=0.06)   # power law between octave-spaced tones
    # the order of the tones does not matter
    shuffled = first_order_tones(1e6)[::-1]
    assert np.allclose(nb.measured_highpass(frequency, shuffled), got)


def test_rj_through_measured_tones_matches_the_model_loop():
    frequency = np.geomspace(1e3, 1e8, 26)
    result = {"frequency_hz": frequency, "total_ssb": 1e-3 / frequency ** 2, "f0_hz": 200e6}
    measured = nb.rj_ps(result, tones=first_order_tones(1e6))
    assert measured == pytest.approx(nb.rj_ps(result, 1e6, order=1), rel=0.01)
    # rj of 1/f^2 noise falls as the root of a first-order loop's bandwidth
    assert nb.rj_ps(result, tones=first_order_tones(2e6)) == pytest.approx(measured / np.sqrt(2), rel=0.03)


def test_measured_highpass_sees_the_sign_of_the_transfer():
    tones = first_order_tones(1e6)
    flipped = [[f, -re, -im] for f, re, im in tones]
    frequency = np.array([0.4e6])
    assert nb.measured_highpass(frequency, flipped)[0] > 10 * nb.measured_highpass(frequency, tones)[0]


@pytest.mark.parametrize("tones", [[], [[1e6, 0.5, 0.0]], [[1e6, 0.5], [2e6, 0.3]],
                                   [[1e6, np.nan, 0.0], [2e6, 0.3, 0.0]], [[1e6, 0.5, 0.0], [1e6, 0.3, 0.0]],
                                   "garbled"])
def test_measured_highpass_rejects_garbled_tones(tones):
    with pytest.raises(nb.NoiseBudgetError):
        nb.measured_highpass(np.array([1e5, 1e6]), tones)


def test_rj_needs_a_loop():
    result = {"frequency_hz": np.geomspace(1e3, 1e8, 26), "total_ssb": np.full(26, 1e-12), "f0_hz": 200e6}
    with pytest.raises(nb.NoiseBudgetError):
        nb.rj_ps(result)


def test_code_sources_follow_the_port_list():
    ports = ["en", "band0", "band1", "int0", "int1", "int2", "prop0", "prop1", "rst", "icopy", "vdd", "vss"]
    text = nb.code_sources(ports, lambda name: name + "_ref", 1.2, band=2, fine=5, suffix="_ref")
    lines = dict(line.split()[0:1] + [line.split()[3]] for line in text.splitlines())
    assert lines == {"vband0_ref": "0", "vband1_ref": "1.2", "vint0_ref": "1.2",
                     "vint1_ref": "0", "vint2_ref": "1.2", "vprop0_ref": "0", "vprop1_ref": "0"}
    assert nb.port_nets(ports, lambda name: name + "_ref").split()[-1] == "0"
    assert nb.port_nets(["band0", "iref", "ictl", "vss"], str) == "band0 iref ictl 0"


def test_code_sources_drive_the_decoded_lines():
    ports = ["en"] + [f"band{bit}" for bit in range(5)] + fine_lines.LINES + ["rst", "vdd", "vss"]
    code = 3 << 11 | 5 << 8 | 0xA5
    text = nb.code_sources(ports, str, 1.2, band=17, fine=code)
    levels = {line.split()[0][1:]: float(line.split()[3]) for line in text.splitlines()}
    assert set(levels) == set(ports) - {"en", "rst", "vdd", "vss"}
    expected = fine_lines.levels(code, 0)
    assert all(levels[name] == 1.2 * expected[name] for name in fine_lines.LINES)
    assert levels["tmid3"] == 1.2 and levels["mout4"] == 1.2 and levels["mmid5"] == 1.2
    assert levels["prop0"] == 0 and levels["prop0_b"] == 1.2
    assert [levels[f"band{bit}"] for bit in range(5)] == [1.2, 0, 0, 0, 1.2]


def test_fine_width_counts_every_code_form():
    old = nb.subcircuits(".subckt oscillator en fine0 fine1 fine2 vdd vss\n.ends\n")
    split = nb.subcircuits(".subckt oscillator en int0 int1 int2 int3 prop0 prop1 vdd vss\n.ends\n")
    lines = nb.subcircuits(f".subckt oscillator en {' '.join(fine_lines.LINES)} vdd vss\n.ends\n")
    assert nb.fine_width(old) == 3
    assert nb.fine_width(split) == 4
    assert nb.fine_width(lines) == 14

#!/usr/bin/env python3
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import measure  # noqa: E402
import loop_model  # noqa: E402
import loop  # noqa: E402
import dac_post  # noqa: E402
from loop import BenchError, ngspice, parent_includes, spiceinit  # noqa: E402

SUPPLY_OHMS = 0.5
TARGET_HZ = 200e6
FINE_MID = loop_model.FINE_MID
FIT_BANDS = (16, 24, 8, 0, 31)          # the order lets each run length come from the bands before it
GAIN_BANDS = (8, 24)
GAIN_CODES = (FINE_MID, FINE_MID + 4096)
DRIFT_TEMPS = (-40.0, 27.0, 125.0)
DRIFT_SUPPLIES = (1.14, 1.26)
START_CYCLES = 8           # ring settling after release
CODE_CYCLES = 6            # ring settling after a fine code step of 4096 LSB
COUNT_CYCLES = 3           # periods counted a code
STEPS_PER_CYCLE = 50       # least time steps a ring period
LENGTH_MARGIN = 0.85       # run length from this share of the expected frequency
STEP_MARGIN = 1.2          # time step from this multiple of it
RELEASE = 1e-9
SWEEP_STEP = 5.0           # degC a step of the operating-point continuation
POOL = 3                   # ngspice runs at once

# The fit and the model stages make their ngspice runs in RUNS, the dac and the ring noise
# on the main thread while RUNS is idle. A task in RUNS never waits on another, which could
# deadlock the pool.
RUNS = ThreadPoolExecutor(POOL)


# FINE DAC TRANSFER

DAC_DECK = ROOT / "benches" / "dac.sp"


def dac_deck(header, netlist, vdd):
    # The dac bench's own deck, with the corner's models and cells in place of signoff's
    title, body = DAC_DECK.read_text().split("\n", 1)
    lines = [title, f".include {header}"]
    if not re.search(r"^\.param\s+vdd\s*=", Path(header).read_text(), re.MULTILINE | re.IGNORECASE):
        lines.append(f".param vdd={vdd}")
    lines += [f".include {netlist}", parent_includes(netlist).rstrip("\n"), body]
    return "\n".join(lines)


def measure_dac(folder, header, netlist, vdd, log):
    """(dac entry of the ring table, cpu) from a run of the dac bench's deck at the corner"""
    run_folder = folder / "dac"
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run_folder)
    cpu = ngspice(run_folder, "dac", dac_deck(header, netlist, vdd))
    try:
        measured = dac_post.transfer(run_folder)
        final, _ = dac_post.hold_currents(run_folder)
    except (dac_post.DacError, OSError) as error:
        raise BenchError(f"dac: {error}") from None
    dac = {key: measured[key] for key in loop_model.DAC_SIZES}
    boundary, steps = dac_post.boundary_steps(final, measured["lsb"])
    middle = (boundary % dac_post.SEGMENT == 0) & (boundary % dac_post.TOP != 0)
    top = boundary % dac_post.TOP == 0
    worst = np.argmax(np.where(middle, steps, -np.inf))
    low, prop = np.array(dac["low"]), np.array(dac["prop"])
    error = np.abs(loop_model.dac_output(dac, dac_post.CODES) - dac_post.ANCHOR
                   - (final - final[np.searchsorted(dac_post.CODES, dac_post.ANCHOR)]) / measured["lsb"])
    log(f"dac: mean LSB {measured['lsb'] * 1e9:.4f} nA, largest middle step {steps[worst]:.1f} LSB at "
        f"{boundary[worst]}, top steps {steps[top].min():.1f} to {steps[top].max():.1f} LSB, low bits "
        f"{low.sum() / 255:.3f} LSB each, prop scale error {dac_post.prop_scale_error_pct(low, prop):.1f} %, "
        f"transfer within {error.max():.1f} LSB of the held codes (worst at {dac_post.CODES[error.argmax()]}), "
        f"cpu {cpu:.0f} s")
    return dac, cpu


# TRANSISTOR RUNS

def corner_header(folder, header, temp):
    # The corner's header sets .temp, so drift runs take a copy with their own
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp}", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{header} holds {count} .temp lines, one expected")
    path = folder / f"header_{temp:g}.sp"
    path.write_text(text)
    return path


def level_source(port, schedule, vdd):
    # schedule: [(time, level)], a PWL source with 100 ps edges
    points = [f"0 {vdd if schedule[0][1] else 0}"]
    for (start, level), (_, before) in zip(schedule[1:], schedule[:-1]):
        if level != before:
            points.append(f"{start:.4e} {vdd if before else 0}")
            points.append(f"{start + 100e-12:.4e} {vdd if level else 0}")
    return f"v{port} {port} 0 pwl({' '.join(points)})\n"


def oscillator_ports(netlist):
    import noise_budget
    cells = noise_budget.subcircuits(Path(netlist).read_text()
                                     + "".join(path.read_text() for path in loop.parent_paths(netlist)))
    if "oscillator" not in cells:
        raise BenchError("no oscillator subcircuit among the cells and circuits/")
    return cells["oscillator"][0]


def ring_deck(header, netlist, band, schedule, vdd, stop, nodeset=None, step=50e-12):
    # Every control port of the oscillator follows the fine schedule, the proportional code at 0
    import noise_budget
    ports = oscillator_ports(netlist)
    controls = "".join(level_source(port, [(start, noise_budget.control_level(port, band, code))
                                           for start, code in schedule], vdd)
                       for port in ports if noise_budget.control_level(port, band, 0) is not None)
    phases = " ".join(f"d{phase}" for phase in range(0, 360, 45))
    taps = " ".join(f"p{tap}" for tap in range(12))
    return f"""cayfab ring fit in its loop loads
.include {header}
.include {netlist}
{parent_includes(netlist)}
vsupply supply 0 {vdd}
rsupply supply vdd {SUPPLY_OHMS}
ven en 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 100e-12:.4e} 0)
rrst rst_source rst 1k
vdiv_rst div_rst 0 0
vn0 n0 0 0
vn1 n1 0 {vdd}
{controls}xosc {' '.join('0' if port == 'vss' else port for port in ports)} oscillator
xloads {phases} icopy n0 n1 div_rst div state0 state1 state2 {taps} vdd 0 phase_loads
.options method=trap
{f'.include {nodeset}' if nodeset else ''}
.control
save v(d0) v(div) v(state0)
tran 5p {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ring.txt v(d0) v(div) v(state0)
quit
.endc
.end
"""


def continued_nodeset(folder, header, netlist, band, vdd, temp, target, name):
    """(.nodeset file of the held ring's operating point at target, cpu), reached by a DC
    sweep of temperature from the corner's own"""
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run_folder)
    step = SWEEP_STEP if target > temp else -SWEEP_STEP
    deck = ring_deck(header, netlist, band, [(0.0, FINE_MID)], vdd, 1e-9)
    deck = re.sub(r"\.control.*\.endc", f".control\ndc temp {temp:g} {target:g} {step:g}\n"
                  "wrnodev operating.ic\nquit\n.endc", deck, flags=re.DOTALL)
    # The ring is held in reset for the whole sweep
    deck = re.sub(r"^vrst rst_source .*$", f"vrst rst_source 0 {vdd}", deck, flags=re.MULTILINE)
    cpu = ngspice(run_folder, "sweep", deck)
    found = run_folder / "operating.ic"
    if not found.is_file():
        raise BenchError(f"{name}: the temperature sweep wrote no operating point")
    lines = [re.sub(r"^\.ic\b", ".nodeset", line) for line in found.read_text().splitlines()
             if line.startswith(".ic ")]
    if not lines:
        raise BenchError(f"{name}: the temperature sweep's operating point is empty")
    nodeset = run_folder / "operating.sp"
    nodeset.write_text("\n".join(lines) + "\n")
    return nodeset, cpu


def ring_run(folder, header, netlist, band, codes, vdd, bracket, name, nodeset=None):
    """Frequency at each fine code in one run, and the divider's clock-to-output delays.
    bracket is (low, high), the frequency range expected: the run is long enough for its
    count at low, and its time step is fit_step(high). A run too short for its count, or
    too fast for its step, is made again once from the frequency it saw."""
    low, high = bracket
    try:
        frequencies, delays, cpu = _ring_run(folder, header, netlist, band, codes, vdd, low, high,
                                             name, nodeset)
    except ShortRun as short:
        seen = short.frequency
        frequencies, delays, cpu = _ring_run(folder, header, netlist, band, codes, vdd,
                                             LENGTH_MARGIN * seen, STEP_MARGIN * seen, name, nodeset)
        return frequencies, delays, cpu + short.cpu
    seen = max(frequencies)
    if seen * fit_step(high) * STEPS_PER_CYCLE > 1:
        frequencies, delays, used = _ring_run(folder, header, netlist, band, codes, vdd,
                                              LENGTH_MARGIN * min(frequencies), STEP_MARGIN * seen,
                                              name, nodeset)
        cpu += used
    return frequencies, delays, cpu


def fit_step(high):
    return 1 / (STEPS_PER_CYCLE * high)


class ShortRun(BenchError):
    def __init__(self, message, frequency, cpu):
        super().__init__(message)
        self.frequency, self.cpu = frequency, cpu


def _ring_run(folder, header, netlist, band, codes, vdd, low, high, name, nodeset=None):
    if not 0 < low <= high:
        raise BenchError(f"{name}: frequency range {low:g} to {high:g} Hz")
    schedule, time_now = [], RELEASE
    for index, code in enumerate(codes):
        cycles = (START_CYCLES if index == 0 else CODE_CYCLES) + COUNT_CYCLES
        schedule.append((0.0 if index == 0 else time_now, code))
        time_now += cycles / low
    run_folder = folder / name
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run_folder)
    cpu = ngspice(run_folder, "ring", ring_deck(header, netlist, band, schedule, vdd, time_now, nodeset,
                                                step=fit_step(high)))
    table = measure.read_table(run_folder / "ring.txt", ["time", "v(d0)", "v(div)", "v(state0)"])
    edges = measure.edge_times(table["time"], table["v(d0)"], vdd / 2)

    frequencies = []
    bounds = [start for start, _ in schedule[1:]] + [table["time"][-1]]
    for index, (start, _) in enumerate(schedule):
        settle = START_CYCLES if index == 0 else CODE_CYCLES
        inside = edges[(edges > max(start, RELEASE)) & (edges < bounds[index])]
        counted = inside[settle:]
        if counted.size < COUNT_CYCLES:
            seen = edges[edges > RELEASE]
            if seen.size < 3:
                raise BenchError(f"{name}: the ring made {seen.size} cycles")
            raise ShortRun(f"{name}: {counted.size} ring periods at code {codes[index]}, "
                           f"{COUNT_CYCLES} needed", (seen.size - 1) / (seen[-1] - seen[0]), cpu)
        frequencies.append((counted.size - 1) / (counted[-1] - counted[0]))

    delays = {}
    for key, column in (("div", "v(div)"), ("state", "v(state0)")):
        try:
            outputs = measure.edge_times(table["time"], table[column], vdd / 2)
        except measure.MeasureError:
            outputs = np.array([])
        before = np.searchsorted(edges, outputs) - 1
        keep = before >= 0
        delays[key] = float(np.median(outputs[keep] - edges[before[keep]])) if keep.any() else None
    return frequencies, delays, cpu


# DETECTOR

DETECTOR_PERIOD = 10e-9
DETECTOR_OFFSETS = (-20e-12, 20e-12, -6e-12, 6e-12, -2e-12, 2e-12)


def detector_deck(header, netlist, vdd, skew, stop):
    # div reaches the detector through a gate-sized inverter, ref through refbuf from 50 ohm
    points = ["0 0"]
    for index, offset in enumerate(DETECTOR_OFFSETS):
        edge = (index + 0.5) * DETECTOR_PERIOD + skew + offset
        points += [f"{edge - 50e-12:.6e} 0", f"{edge + 50e-12:.6e} {vdd}",
                   f"{edge + DETECTOR_PERIOD / 2 - 50e-12:.6e} {vdd}",
                   f"{edge + DETECTOR_PERIOD / 2 + 50e-12:.6e} 0"]
    return f"""cayfab detector decision and delay
.include {header}
.include {netlist}
{parent_includes(netlist)}
vsupply supply 0 {vdd}
rsupply supply vdd {SUPPLY_OHMS}
vref ref_source 0 pulse(0 {vdd} {0.5 * DETECTOR_PERIOD - 50e-12:.6e} 100p 100p {DETECTOR_PERIOD / 2 - 100e-12:.6e} {DETECTOR_PERIOD:.6e})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf
cref ref 0 20f
vdiv div_source 0 pwl({' '.join(points)})
xdivn div_in div_source 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xdivp div_in div_source vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xdivn2 div div_in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xdivp2 div div_in vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xbbpd div ref early vdd 0 bbpd
cearly early 0 5f
.options method=trap
.control
tran 1p {stop:.6e} 0 10p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata detector.txt v(ref) v(div) v(early)
quit
.endc
.end
"""


def fit_detector(folder, header, netlist, vdd, log):
    """Decision offset bracket and div-to-early delay of the bbpd"""
    run_folder = folder / "detector"
    run_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(run_folder)
    names = ["time", "v(ref)", "v(div)", "v(early)"]

    # A first run finds the skew between the two paths, a second places div about ref
    cpu = ngspice(run_folder, "skew", detector_deck(header, netlist, vdd, 0.0, DETECTOR_PERIOD)
                  .replace("detector.txt", "skew.txt"))
    table = measure.read_table(run_folder / "skew.txt", names)
    ref = measure.edge_times(table["time"], table["v(ref)"], vdd / 2)[0]
    div = measure.edge_times(table["time"], table["v(div)"], vdd / 2)[0]
    skew = ref - (div - DETECTOR_OFFSETS[0])
    stop = (len(DETECTOR_OFFSETS) + 0.5) * DETECTOR_PERIOD
    cpu += ngspice(run_folder, "detector", detector_deck(header, netlist, vdd, skew, stop))
    table = measure.read_table(run_folder / "detector.txt", names)
    ref = measure.edge_times(table["time"], table["v(ref)"], vdd / 2)
    div = measure.edge_times(table["time"], table["v(div)"], vdd / 2)
    if ref.size < len(DETECTOR_OFFSETS) or div.size < len(DETECTOR_OFFSETS):
        raise BenchError("detector run: too few reference or divided edges")
    offsets = div[:len(DETECTOR_OFFSETS)] - ref[:len(DETECTOR_OFFSETS)]
    early = np.interp(div[:len(DETECTOR_OFFSETS)] + DETECTOR_PERIOD / 3, table["time"],
                      table["v(early)"]) > vdd / 2
    changes = np.concatenate(([True], early[1:] != early[:-1]))
    crossings = []
    for rising in (True, False):
        try:
            crossings.append(measure.edge_times(table["time"], table["v(early)"], vdd / 2, rising))
        except measure.MeasureError:
            pass
    crossings = np.concatenate(crossings) if crossings else np.array([])
    delays = []
    for index in np.nonzero(changes)[0]:
        after = crossings[(crossings > div[index]) & (crossings < div[index] + DETECTOR_PERIOD / 2)]
        if after.size:
            delays.append(after.min() - div[index])

    # early means div came first, so every early offset must lie below every late one
    early_offsets, late_offsets = offsets[early], offsets[~early]
    if not early_offsets.size or not late_offsets.size or early_offsets.max() >= late_offsets.min():
        raise BenchError("detector decisions do not split by offset: "
                         + ", ".join(f"{o * 1e12:.1f} ps {'early' if e else 'late'}"
                                     for o, e in zip(offsets, early)))
    threshold = (early_offsets.max() + late_offsets.min()) / 2
    delay = float(np.median(delays)) if delays else None
    log(f"fit: detector early up to {early_offsets.max() * 1e12:.1f} ps, late from "
        f"{late_offsets.min() * 1e12:.1f} ps, div to early "
        + (f"{delay * 1e12:.0f} ps" if delay else "not seen") + f", cpu {cpu:.0f} s")
    return {"detector_offset": float(threshold), "detector": delay}, cpu

def guess_frequency(measured, band):
    """(low, high) frequency range expected at band, from the bands measured so far
    ({band: Hz}). Before any, the loop's target. From one band, the bounds that hold for
    a frequency that rises with the band and is concave with a positive offset at band 0.
    From two or more, the straight line through them, widened by the margins."""
    if not measured:
        return LENGTH_MARGIN * TARGET_HZ, STEP_MARGIN * TARGET_HZ
    if len(measured) == 1:
        (known, frequency), = measured.items()
        if band == known or known == 0:
            return LENGTH_MARGIN * frequency, STEP_MARGIN * frequency
        ratio = band / known
        return frequency * min(1.0, ratio), frequency * max(1.0, ratio)
    bands = sorted(measured)
    slope, offset = np.polyfit(bands, [measured[b] for b in bands], 1)
    expected = offset + slope * band
    if expected <= 0:
        raise BenchError(f"the line through bands {bands} gives no frequency at band {band}")
    return LENGTH_MARGIN * expected, STEP_MARGIN * expected


def fit_ring(folder, header, netlist, vdd, temp, log, dac=None):
    """Ring table at the corner from a few bands, the fine gain at two of them over the fine
    DAC's transfer dac, and the drift at fixed codes over temperature and supply at the band
    nearest the target"""
    cpu = 0.0
    span = loop_model.dac_output(dac, GAIN_CODES[1]) - loop_model.dac_output(dac, GAIN_CODES[0])
    mid, gains, delays = {}, {}, []
    for band in FIT_BANDS:
        codes = GAIN_CODES if band in GAIN_BANDS else (FINE_MID,)
        frequencies, delay, used = RUNS.submit(ring_run, folder, header, netlist, band, codes, vdd,
                                               guess_frequency(mid, band), f"band{band}").result()
        cpu += used
        delays.append(delay)
        mid[band] = frequencies[codes.index(FINE_MID)]
        if len(codes) == 2:
            gains[band] = (frequencies[1] - frequencies[0]) / (span * mid[band])
        log(f"fit: band {band}: " + ", ".join(f"{f / 1e6:.3f} MHz at {c}" for c, f in
                                             zip(codes, frequencies)) + f", cpu {used:.0f} s")
    f_band = loop_model.fill_bands(mid)

    # The fine DAC copies the band current, so its gain is nearly the same share of
    # frequency at every band: a straight line through the two measured bands.
    bands = np.array(sorted(gains))
    slope, offset = np.polyfit(bands, [gains[band] for band in bands], 1)
    kfine = np.clip(offset + slope * np.arange(loop_model.BANDS), 0.2 * min(gains.values()), None)
    log("fit: fine gain " + ", ".join(f"band {b} {gains[b] * 1e6:.2f} ppm/LSB" for b in bands))

    # DRIFT AT FIXED CODES
    # Runs away from the corner's temperature start from an operating point carried there by a
    # DC sweep of temperature, because at the slow corner and -40 C Newton finds none alone.
    band = min(mid, key=lambda b: abs(mid[b] - TARGET_HZ))
    anchor = mid[band]
    thermal = {temp: anchor}

    bracket = (LENGTH_MARGIN * anchor, STEP_MARGIN * anchor)
    temperature_jobs = {point: RUNS.submit(temperature_run, folder, header, netlist, band, vdd, temp,
                                           point, bracket)
                        for point in DRIFT_TEMPS if point != temp}
    supply_jobs = {point: RUNS.submit(ring_run, folder, header, netlist, band, (FINE_MID,), point,
                                      bracket, f"supply{point:g}")
                   for point in DRIFT_SUPPLIES if abs(point - vdd) > 1e-6}
    for point, job in temperature_jobs.items():
        frequency, sweep_cpu, used = job.result()
        cpu += sweep_cpu
        cpu += used
        thermal[point] = frequency
    supply = {vdd: anchor}
    for point, job in supply_jobs.items():
        (frequency,), _, used = job.result()
        cpu += used
        supply[point] = frequency

    temps = np.array(sorted(thermal))
    ratio = np.array([thermal[t] / thermal[27.0] for t in temps])
    tc2, tc1, _ = np.polyfit(temps - 27.0, ratio, 2)
    volts = np.array(sorted(supply))
    ratio = np.array([supply[v] / anchor for v in volts])
    degree = min(2, volts.size - 1)
    kv = list(np.polyfit(volts - vdd, ratio, degree)[::-1][1:])
    log(f"fit: drift at band {band}, fine {FINE_MID}: "
        + ", ".join(f"{t:g} C {thermal[t] / 1e6:.3f} MHz" for t in temps) + "; "
        + ", ".join(f"{v:g} V {supply[v] / 1e6:.3f} MHz" for v in volts))

    div = [d["div"] for d in delays if d["div"] is not None]
    state = [d["state"] for d in delays if d["state"] is not None]
    if not div or not state:
        raise BenchError("the divider never switched in the fit runs")
    ring = {"f_band": f_band, "kfine": kfine.tolist(), "tc": [tc1, tc2], "kv": kv,
            "temp": temp, "vdd": vdd, "dac": loop_model.check_dac(dac)}
    timing = {"div": float(np.median(div)), "state": float(np.median(state))}
    return loop_model.check_ring(ring), timing, {"band": band, "cpu": cpu, "mid": mid,
                                                  "gains": gains, "thermal": thermal,
                                                  "supply": supply}


def temperature_run(folder, header, netlist, band, vdd, temp, point, bracket):
    """(frequency, sweep cpu, run cpu) of the ring at FINE_MID and temperature point, run from
    the operating point that the sweep from temp carries there"""
    nodeset, sweep_cpu = continued_nodeset(folder, header, netlist, band, vdd, temp, point,
                                           f"sweep{point:g}")
    (frequency,), _, used = ring_run(folder, corner_header(folder, header, point), netlist, band,
                                     (FINE_MID,), vdd, bracket, f"temp{point:g}", nodeset)
    return frequency, sweep_cpu, used


# MODEL RUNS

REF_HZ = loop_model.REF_HZ
COLD_STOP = 30e-6
START_PHASES = (0.1, 0.45, 0.8)
MODULATION = 2e-12
MODULATION_HZ = (0.1e6, 0.2e6, 0.4e6, 0.8e6, 1.6e6, 3.2e6, 6.4e6)
TRANSFER_SETTLE = 3e-6
TRANSFER_RECORD = 6e-6
TRANSFER_PERIODS = 4
NOISE_STEP = 10e-9
NOISE_SEED = 6
COLD_SEED = 20               # first seed of the cold starts' ring noise
PLACEHOLDER_L1M = -108.0     # dBc/Hz at 1 MHz, used only until the ring's own spectrum is known
PLACEHOLDER_CORNER = 300e3   # 1/f^3 corner
RAMP_SETTLE = 4e-6
RAMP_TIME = 40e-6
RAMP_HOLD = 20e-6
STEP_AT = 6e-6
STEP_EDGE = 10e-9
STEP_HOLD = 30e-6
FINE_TOP = loop_model.FINE_TOP
TRACK_STATE = 7              # sequencer state of the tracking gear
SLIP_ERROR = 1e-9            # phase error taken as a slipped cycle
COLD_STARTS = True           # temperature and supply runs begin with a cold start
TRACK_BW_LIMIT = 2.5e6       # the specification's largest tracking bandwidth
RJ_LIMIT = 15e-12            # the specification's random jitter limit
GAP_N = 8
SEARCH_WINDOW = 8            # reference cycles a band-search window counts


def simulate(*args, **options):
    """Future of a loop_model.run in RUNS"""
    return RUNS.submit(loop_model.run, *args, **options)


def lock_codes(ring, target, temp, vdd):
    """Band and integral code that reach target with the fine DAC's output nearest the middle
    of its range"""
    reach = loop_model.transfer(ring, np.arange(FINE_TOP + 1))
    best = None
    for band in range(loop_model.BANDS):
        value = loop_model.wanted_transfer(ring, band, target, temp, vdd)
        if reach.min() <= value <= reach.max() and (best is None or abs(value - FINE_MID) < abs(best[1] - FINE_MID)):
            best = (band, value)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.1f} MHz at {temp:g} C, {vdd:g} V")
    return best[0], loop_model.integral_code(ring, best[1])


def start_schedule(ring, n_div, temp, vdd, cold):
    if cold:
        return loop_model.cold_start(n_div)
    band, fine = lock_codes(ring, n_div * REF_HZ, temp, vdd)
    return loop_model.preset_start(band, fine, n_div)


def cold_starts(folder, ring, timing, temp, vdd, noise_samples, log, prefix="cold"):
    """(worst lock time, starts that did not lock, cpu). With noise_samples every start has
    its own seeded ring noise, without it the ring is quiet."""
    worst, cpu, misses = 0.0, 0.0, []
    count = int(np.ceil(COLD_STOP / NOISE_STEP)) + 2
    jobs = []
    for index, (n_div, phase) in enumerate((n_div, phase) for n_div in (6, 7, 8)
                                           for phase in START_PHASES):
        name = f"{prefix}_n{n_div}_p{phase:g}"
        events, described = [], "quiet ring"
        if noise_samples is not None:
            events = [{"kind": "ring_noise", "step": NOISE_STEP,
                       "values": noise_samples(NOISE_STEP, count, COLD_SEED + index)}]
            described = f"noise seed {COLD_SEED + index}"
        jobs.append((n_div, phase, name, described,
                     simulate(folder / name, ring, loop_model.cold_start(n_div), COLD_STOP, vdd=vdd,
                              temp=temp, events=events, ring_phase=phase, timing=timing)))

    for n_div, phase, name, described, job in jobs:
        result = job.result()
        cpu += result.cpu
        lock = result.lock_time()
        band = result.at("band", [result.times[-1]])[0]
        fine = result.at("fine", [result.times[-1]])[0]
        log(f"cold start N {n_div}, phase {phase:g}, {described}: "
            + (f"locked after {lock * 1e6:.2f} us" if lock is not None else "no lock")
            + f", band {band}, fine {fine}, cpu {result.cpu:.1f} s")
        if lock is None:
            misses.append(name)
        else:
            worst = max(worst, lock)
    return worst, misses, cpu


def searched_band(ring, n_div, temp, vdd):
    """(band, sure): the band that the logic's binary search ends in at mid-code fine, and
    whether every window's verdict holds at any phase of the ring. A window counts the ring's
    cycles to within one, and keeps its bit at a count of at most N times its length."""
    band, sure = 0, True
    limit = n_div * SEARCH_WINDOW
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        cycles = SEARCH_WINDOW * loop_model.frequency(ring, trial, FINE_MID, temp, vdd) / REF_HZ
        if cycles < limit + 0.5:
            band = trial
        sure = sure and not limit <= cycles < limit + 1
    return band, sure


def middle_gap(ring, band, temp, vdd):
    """(boundary, scale, sure): the factor on every band that puts TARGET_HZ halfway across the
    step of a middle boundary in band, and whether the band search then ends in band whatever
    the ring's phase. The boundary is the one nearest the code that runs band at TARGET_HZ,
    among those where the search is sure if there are any."""
    code = loop_model.integral_code(ring, loop_model.wanted_transfer(ring, band, TARGET_HZ, temp, vdd))
    boundaries = sorted((boundary for boundary in range(loop_model.SEGMENT, FINE_TOP, loop_model.SEGMENT)
                         if boundary % dac_post.TOP), key=lambda boundary: abs(boundary - code))
    choices = []
    for boundary in boundaries:
        below = loop_model.frequency(ring, band, boundary - 1, temp, vdd)
        above = loop_model.frequency(ring, band, boundary, temp, vdd)
        scale = TARGET_HZ / ((below + above) / 2)
        scaled = {**ring, "f_band": [scale * value for value in ring["f_band"]]}
        if searched_band(scaled, GAP_N, temp, vdd) == (band, True):
            return boundary, scale, True
        choices.append((boundary, scale))
    return (*choices[0], False)


def gap_start(folder, ring, timing, temp, vdd, log):
    """(lock time or None, cpu) of a quiet cold start at N = 8 with the bands scaled so that
    the target lies inside a middle boundary's step. The logic picks its own band, so a start
    that ends in another band is made once more with the gap placed in that band."""
    band, _ = lock_codes(ring, TARGET_HZ, temp, vdd)
    cpu = 0.0
    for attempt in range(2):
        boundary, scale, sure = middle_gap(ring, band, temp, vdd)
        scaled = {**ring, "f_band": [scale * value for value in ring["f_band"]]}
        result = simulate(folder / f"gap_n8_band{band}", scaled, loop_model.cold_start(GAP_N), COLD_STOP,
                          vdd=vdd, temp=temp, ring_phase=START_PHASES[0], timing=timing).result()
        cpu += result.cpu
        lock = result.lock_time()
        ended = int(result.at("band", [result.times[-1]])[0])
        step = loop_model.transfer(ring, boundary) - loop_model.transfer(ring, boundary - 1)
        log(f"gap start N 8, band {band}, boundary {boundary} (step {step:.1f} LSB), bands scaled by "
            f"{scale:.6f}, band search " + ("sure" if sure else "not sure") + " to end there: "
            + (f"locked after {lock * 1e6:.2f} us" if lock is not None else "no lock")
            + f", band {ended}, fine {result.at('fine', [result.times[-1]])[0]}, state "
            f"{result.signal('state')[-1]} gear {result.signal('gear')[-1]} at the end, cpu {result.cpu:.1f} s")
        if ended == band:
            break
        band = ended
    else:
        log(f"gap start: the second start ended in band {ended}, not in the band of its gap")
    return lock, cpu


def ring_noise(folder, header, netlist, vdd, ring, temp, log):
    """(budget result or None, sample function, cpu). Without model/noise_budget.py the
    placeholder spectrum stands in, and no figure may come from it."""
    try:
        import noise_budget
    except ImportError:
        log(f"ring noise: placeholder L(1 MHz) = {PLACEHOLDER_L1M:g} dBc/Hz, 1/f^3 corner "
            f"{PLACEHOLDER_CORNER / 1e3:g} kHz")

        def placeholder(step, count, seed):
            return loop_model.frequency_noise(placeholder_noise, TARGET_HZ, step, count, seed)
        return None, placeholder, 0.0
    band, fine = lock_codes(ring, TARGET_HZ, temp, vdd)
    try:
        result = noise_budget.run_budget(folder / "noise", header, netlist, vdd, band, fine, check=True, log=log)
        noise_budget.save(result, folder / "noise" / "noise_budget.json")
    except noise_budget.NoiseBudgetError as error:
        raise BenchError(f"noise budget: {error}") from None
    log(f"ring noise at band {band}, fine {fine}: L(1 MHz) {result['l_1mhz_dbc']:.1f} dBc/Hz, "
        f"1/f^3 corner {result['corner_hz'] / 1e3:.0f} kHz, led by {result['dominant']}, "
        f"tuning ratio {result['tuning_ratio']:.3f}")
    log("ring noise by group at 1 MHz: " + ", ".join(
        f"{group} {level:.1f} dBc/Hz" for group, level in
        sorted(result["l_1mhz_by_group_dbc"].items(), key=lambda item: -item[1])))
    print(f"l_1mhz_dbc = {result['l_1mhz_dbc']:.2f}")
    print(f"tuning_ratio = {result['tuning_ratio']:.3f}")

    def samples(step, count, seed):
        return noise_budget.frequency_noise_samples(result, step, count, seed)
    return result, samples, float(sum(result["cpu_s"].values()))


def placeholder_noise(frequencies):
    return PLACEHOLDER_L1M + 20 * np.log10(1e6 / frequencies) \
        + 10 * np.log10(1 + PLACEHOLDER_CORNER / frequencies)


def lock_in(times, values, frequency):
    """Complex amplitude of the tone at frequency, with offset and slope removed"""
    basis = np.stack([np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times),
                      np.ones_like(times), times - times.mean()], axis=1)
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def jitter_transfer(folder, ring, timing, temp, vdd, noise_samples, log):
    """({tone: complex H}, [tones where the loop left lock], cpu). Each tone is run twice with
    the same ring noise, with and without the modulation, and the divided clock's edges of
    the two runs are subtracted, so the wander that the noise alone causes drops out. The
    loop starts in the tracking gear at its lock codes."""
    gains, lost, cpu = {}, [], 0.0
    schedule = start_schedule(ring, 8, temp, vdd, cold=False)
    jobs = []
    for index, frequency in enumerate(MODULATION_HZ):
        record = max(TRANSFER_RECORD, TRANSFER_PERIODS / frequency)
        stop = TRANSFER_SETTLE + record
        count = int(np.ceil(stop / NOISE_STEP)) + 2
        noise = {"kind": "ring_noise", "step": NOISE_STEP,
                 "values": noise_samples(NOISE_STEP, count, NOISE_SEED + index)}
        tone = {"kind": "ref_modulation", "amplitude": MODULATION, "frequency": frequency}
        runs = {}
        for name, events in (("tone", [tone, noise]), ("quiet", [noise])):
            runs[name] = simulate(folder / f"transfer_{frequency / 1e6:g}mhz_{name}", ring, schedule,
                                  stop, vdd=vdd, temp=temp, events=events, timing=timing, align=0.0)
        jobs.append((frequency, runs))

    for frequency, runs in jobs:
        edges = {}
        for name, job in runs.items():
            result = job.result()
            cpu += result.cpu
            ref_times, errors = measure.phase_error(result.ref_edges(), result.div_edges())
            keep = ref_times > TRANSFER_SETTLE
            edges[name] = (ref_times[keep], errors[keep], result.cpu,
                           bool(np.all(result.signal("state")[result.times > TRANSFER_SETTLE]
                                       == TRACK_STATE)))
        (times, errors, used, tracked), (quiet_times, quiet_errors, quiet_used, quiet_tracked) = \
            edges["tone"], edges["quiet"]
        slipped = times.size < 50 or max(np.max(np.abs(errors)), np.max(np.abs(quiet_errors))) > SLIP_ERROR
        if not (tracked and quiet_tracked) or slipped:
            # The drift is read only up to the first slip, because a slip or a divider restart
            # jumps the phase error by a ring period
            beyond = np.nonzero(np.abs(quiet_errors) > SLIP_ERROR)[0]
            held = slice(0, beyond[0]) if beyond.size else slice(None)
            drift = noise_drift(quiet_times[held], quiet_errors[held])
            log(f"transfer {frequency / 1e6:g} MHz: the loop "
                + ("slipped cycles" if slipped else "left the tracking gear")
                + f", rms phase error {np.std(errors) * 1e12:.1f} ps, "
                + (f"without the tone and before its first slip the phase moved by up to "
                   f"{drift * 1e12:.1f} ps a reference cycle over 1 us" if drift is not None
                   else "without the tone it slipped within the first reference cycles")
                + f", cpu {used + quiet_used:.1f} s")
            lost.append(frequency)
            continue

        # Edges of the two runs pair up by reference cycle
        cycles = np.rint((times - times[0]) * REF_HZ).astype(int)
        quiet_cycles = np.rint((quiet_times - times[0]) * REF_HZ).astype(int)
        common, mine, theirs = np.intersect1d(cycles, quiet_cycles, return_indices=True)
        times, errors, quiet_errors = times[mine], errors[mine], quiet_errors[theirs]
        reference = times - times[0] - common / REF_HZ
        divided = reference + errors - quiet_errors
        gain = lock_in(times, divided, frequency) / lock_in(times, reference, frequency)
        gains[frequency] = gain
        log(f"transfer {frequency / 1e6:g} MHz: |H| {abs(gain):.3f}, phase "
            f"{np.degrees(np.angle(gain)):.0f} deg, rms phase error {np.std(errors) * 1e12:.2f} ps, "
            f"cpu {used + quiet_used:.1f} s")
    return gains, lost, cpu


def noise_drift(times, errors, span=1e-6):
    """Largest mean change of the phase error a reference cycle over span, s, or None from
    fewer than two edges"""
    cycles = int(round(span * REF_HZ))
    if errors.size < 2:
        return None
    if errors.size <= cycles:
        return float(np.max(np.abs(np.diff(errors))))
    return float(np.max(np.abs(errors[cycles:] - errors[:-cycles])) / cycles)


def bandwidth(gains):
    """Frequency where |H| falls through 1/sqrt(2) above the last point at or over it,
    interpolated in log frequency, or None when the sweep does not bracket it"""
    gains = {frequency: abs(gain) for frequency, gain in gains.items()}
    frequencies = sorted(gains)
    level = 1 / np.sqrt(2)
    above = [f for f in frequencies if gains[f] >= level]
    if not above or above[-1] == frequencies[-1]:
        return None
    low = above[-1]
    high = frequencies[frequencies.index(low) + 1]
    fraction = (gains[low] - level) / (gains[low] - gains[high])
    return float(np.exp(np.log(low) + fraction * (np.log(high) - np.log(low))))


def in_lock_checks(result):
    """Failures after the first lock: a rail of the integral code, outputs switched off, a
    band change, or not locked at the end"""
    problems = []
    locked = result.edges("locked")
    if locked.size == 0:
        return ["never locked"]
    first = locked[0]
    after = result.times >= first
    integral = result.signal("int")[after]
    if np.any(integral <= 0) or np.any(integral >= FINE_TOP):
        problems.append("the integral code reached a rail")
    if np.any(result.signal("comb_rst")[after] == 1):
        problems.append("outputs switched off")
    band = result.signal("band")[after]
    if np.any(band != band[0]):
        problems.append("band changed")
    if result.signal("locked")[-1] != 1:
        problems.append("not locked at the end")
    return problems


def fine_needed(ring, band, fine, temp, end_temp, vdd, end_vdd, prop=0):
    """Integral code that holds the frequency of (band, fine, prop) at temp and vdd once the
    ring is at end_temp and end_vdd, from the fitted table. Beyond the fine DAC's reach, the
    end code and the LSB it lacks."""
    target = loop_model.frequency(ring, band, fine, temp, vdd, prop)
    value = loop_model.wanted_transfer(ring, band, target, end_temp, end_vdd)
    bottom, top = loop_model.transfer(ring, 0), loop_model.transfer(ring, FINE_TOP)
    if value > top:
        return FINE_TOP + value - top
    if value < bottom:
        return value - bottom
    return loop_model.integral_code(ring, value)


def temperature_ramps(folder, ring, timing, vdd, cold, log):
    failures, cpu, jobs = [], 0.0, []
    settle = RAMP_SETTLE + (COLD_STOP if cold else 0.0)
    for begin, end in ((-40.0, 125.0), (125.0, -40.0)):
        schedule = start_schedule(ring, 8, begin, vdd, cold)
        points = [(0.0, begin), (settle, begin), (settle + RAMP_TIME, end)]
        stop = settle + RAMP_TIME + RAMP_HOLD
        jobs.append((begin, end, simulate(folder / f"ramp_{begin:g}_{end:g}", ring, schedule, stop,
                                          vdd=vdd, temp=begin,
                                          events=[{"kind": "temperature", "points": points}],
                                          timing=timing, align=None if cold else 0.0)))

    for begin, end, job in jobs:
        result = job.result()
        cpu += result.cpu
        problems = in_lock_checks(result)
        fine = result.signal("fine")[result.times >= settle]
        band = result.at("band", [settle])[0]
        needed = fine_needed(ring, band, result.at("int", [settle])[0], begin, end, vdd, vdd,
                             result.at("prop", [settle])[0])
        log(f"temperature ramp {begin:g} to {end:g} C in {RAMP_TIME * 1e6:g} us: "
            f"fine {fine.min()} to {fine.max()}, the table needs {needed:.0f} at {end:g} C in band "
            f"{band}, state {result.signal('state')[-1]} gear {result.signal('gear')[-1]} at the end, "
            + ("; ".join(problems) if problems else "held") + f", cpu {result.cpu:.1f} s")
        if problems:
            failures.append(f"ramp {begin:g} to {end:g} C")
    return failures, cpu


def supply_steps(folder, ring, timing, temp, cold, log):
    failures, cpu, jobs = [], 0.0, []
    at = STEP_AT + (COLD_STOP if cold else 0.0)
    for begin, end in ((1.20, 1.14), (1.14, 1.26)):
        schedule = start_schedule(ring, 8, temp, begin, cold)
        points = [(0.0, begin), (at, begin), (at + STEP_EDGE, end)]
        stop = at + STEP_HOLD
        jobs.append((begin, end, simulate(folder / f"supply_{begin:g}_{end:g}", ring, schedule, stop,
                                          vdd=begin, temp=temp,
                                          events=[{"kind": "supply", "points": points}],
                                          timing=timing, align=None if cold else 0.0)))

    for begin, end, job in jobs:
        result = job.result()
        cpu += result.cpu
        problems = in_lock_checks(result)
        drops = result.edges("locked", rising=False)
        drops = drops[drops > at]
        relock = result.edges("locked")
        relock = relock[relock > at]
        band = result.at("band", [at])[0]
        needed = fine_needed(ring, band, result.at("int", [at])[0], temp, temp, begin, end,
                             result.at("prop", [at])[0])
        log(f"supply step {begin:g} to {end:g} V (the table needs fine {needed:.0f} after it, "
            f"state {result.signal('state')[-1]} gear {result.signal('gear')[-1]} at the end): "
            + (f"locked dropped {(drops[0] - at) * 1e6:.2f} us after the step" if drops.size
               else "locked held")
            + (f", back after {(relock[-1] - at) * 1e6:.2f} us" if drops.size and relock.size else "")
            + ("; " + "; ".join(problems) if problems else "") + f", cpu {result.cpu:.1f} s")
        if problems:
            failures.append(f"step {begin:g} to {end:g} V")
    return failures, cpu


# RANDOM JITTER

def random_jitter(budget, width, tones=None):
    """rj of the 200 MHz output from the ring's spectrum, through the jitter transfer measured
    at the tones ([[Hz, re, im], ...]) when given, and otherwise through a second-order loop
    of the given bandwidth"""
    import noise_budget
    return noise_budget.rj_ps(budget, width, order=2, tones=tones)


def jitter_floor(budget):
    """(least rj, its bandwidth) over tracking bandwidths from 10 kHz to the limit, s"""
    widths = np.geomspace(10e3, TRACK_BW_LIMIT, 61)
    import noise_budget
    try:
        values = np.array([random_jitter(budget, width) for width in widths]) * 1e-12
    except noise_budget.NoiseBudgetError as error:
        raise BenchError(f"rj_200: {error}") from None
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("rj_200: the ring's spectrum gives no finite jitter")
    return float(values.min()), float(widths[np.argmin(values)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    for needed in (loop_model.BUILD / "cayfab_cosim.so", loop_model.BUILD / "ring.osdi"):
        if not needed.exists():
            raise BenchError(f"{needed} is missing, run make logic model")
    notes = open(folder / "model_notes.txt", "w")

    def log(line):
        print(line)
        notes.write(line + "\n")
        notes.flush()

    failed = []
    summary = {}

    def stage(name, function, *args):
        try:
            return function(*args)
        except (BenchError, measure.MeasureError, loop_model.ModelError, ValueError) as error:
            log(f"{name} failed: {error}")
            failed.append(name)
            return None

    # A stage away from the main thread keeps its own log, written out when it is collected
    def start(pool, function, *args, **options):
        lines = []
        return pool.submit(function, *args, lines.append, **options), lines

    def finish(job):
        future, lines = job
        try:
            return future.result()
        finally:
            for line in lines:
                log(line)

    # FINE DAC
    measured_dac = stage("dac", measure_dac, folder, header, netlist, vdd, log)
    if measured_dac is None:
        raise BenchError("the fine DAC run failed, no transfer for the model")
    dac, cpu = measured_dac
    print(f"dac_cpu_s = {cpu:.0f}")

    # FIT
    detector_job = start(RUNS, fit_detector, folder, header, netlist, vdd)
    fitted = stage("fit", fit_ring, folder, header, netlist, vdd, temp, log, dac)
    if fitted is None:
        raise BenchError("the ring fit failed, no model to run")
    ring, timing, info = fitted
    detector = stage("detector", finish, detector_job)
    if detector is not None:
        measured, cpu = detector
        timing.update({key: value for key, value in measured.items() if value is not None})
        info["cpu"] += cpu
    summary.update({"ring": ring, "timing": timing, "fit": {key: info[key] for key in ("band", "cpu")}})
    print(f"fit_cpu_s = {info['cpu']:.0f}")
    model_folder = folder / "model"

    # RING NOISE
    noise = stage("ring noise", ring_noise, folder, header, netlist, vdd, ring, temp, log)
    if noise is not None:
        budget, samples, cpu = noise
        print(f"noise_cpu_s = {cpu:.0f}")

    # MODEL STAGES
    # Every stage below runs on its own thread and sends its runs to RUNS. They start after the
    # ring noise, because its runs are made on the main thread outside RUNS.
    stages = ThreadPoolExecutor(6)             # a thread a stage
    quiet_job = start(stages, cold_starts, model_folder, ring, timing, temp, vdd, None)
    gap_job = start(stages, gap_start, model_folder, ring, timing, temp, vdd)
    noisy_job = transfer_job = None
    if noise is not None and budget is not None:
        noisy_job = start(stages, cold_starts, model_folder, ring, timing, temp, vdd, samples,
                          prefix="noisy")
    if noise is not None:
        transfer_job = start(stages, jitter_transfer, model_folder, ring, timing, temp, vdd, samples)
    ramps_job = start(stages, temperature_ramps, model_folder, ring, timing, vdd, COLD_STARTS)
    steps_job = start(stages, supply_steps, model_folder, ring, timing, temp, COLD_STARTS)

    # COLD START
    # lock_us comes from starts on a quiet ring, the gap start among them. The same starts
    # with the ring's own seeded noise give noisy_lock_misses, the starts that do not lock
    # within COLD_STOP.
    started = stage("cold starts", finish, quiet_job)
    gap = stage("gap start", finish, gap_job)
    if started is not None:
        worst, misses, cpu = started
        summary["cold"] = {"worst_us": worst * 1e6, "misses": misses, "cpu": cpu}
        print(f"lock_cpu_s = {cpu:.0f}")
    if gap is not None:
        gap_lock, gap_cpu = gap
        summary["gap"] = {"lock_us": None if gap_lock is None else gap_lock * 1e6, "cpu": gap_cpu}
        print(f"gap_cpu_s = {gap_cpu:.0f}")
    if started is not None and gap is not None:
        if gap_lock is None:
            misses = misses + ["gap start"]
        if misses:
            log(f"lock_us: no figure, no lock within {COLD_STOP * 1e6:g} us in {', '.join(misses)}")
        else:
            print(f"lock_us = {max(worst, gap_lock) * 1e6:.2f}")
    if noise is None:
        log("cold starts with ring noise: not run, the ring noise is missing")
    elif budget is None:
        log("cold starts with ring noise: not run on the placeholder spectrum")
    else:
        noisy = stage("cold starts with ring noise", finish, noisy_job)
        if noisy is not None:
            worst, misses, cpu = noisy
            summary["noisy_cold"] = {"worst_us": worst * 1e6, "misses": misses, "cpu": cpu}
            print(f"noisy_lock_misses = {len(misses)}")
            print(f"noisy_lock_cpu_s = {cpu:.0f}")

    # JITTER TRANSFER AND RANDOM JITTER
    if noise is not None:
        transfer = stage("jitter transfer", finish, transfer_job)
        if transfer is not None:
            gains, lost, cpu = transfer
            tones = [[f, g.real, g.imag] for f, g in sorted(gains.items())]
            summary["transfer"] = {"gains": {f"{f:g}": abs(g) for f, g in gains.items()}, "tones": tones,
                                   "lost": lost, "cpu": cpu, "placeholder_noise": budget is None}
            width = None if lost else bandwidth(gains)
            if lost:
                log("track_bw_mhz: no figure, the loop did not hold the tracking gear at "
                    + ", ".join(f"{f / 1e6:g} MHz" for f in lost))
            elif width is None:
                log("track_bw_mhz: the sweep does not bracket the -3 dB point, no figure")
            if width is None and budget is not None:
                floor = stage("rj_200", jitter_floor, budget)
                if floor is not None:
                    least, at_width = floor
                    log(f"rj_200: at least {least * 1e12:.1f} ps at any tracking bandwidth up to "
                        f"{TRACK_BW_LIMIT / 1e6:g} MHz (least at {at_width / 1e6:.2f} MHz)")
                    if least > RJ_LIMIT:
                        print(f"rj_200_ps = {least * 1e12:.2f}")
                    else:
                        log("rj_200_ps: no figure, the bound is under the limit and the bandwidth "
                            "is not measured")
            elif budget is None:
                log(f"track_bw_mhz: {width / 1e6:.2f} MHz with the placeholder ring noise, not a figure")
            else:
                print(f"track_bw_mhz = {width / 1e6:.3f}")
                # rj goes through the measured error transfer, which falls only as f^2 below
                # the lowest tone, where a second-order loop would claim f^4
                jitter = stage("rj_200", random_jitter, budget, width, tones)
                if jitter is not None:
                    import noise_budget
                    by_group = {group: noise_budget.rj_seconds(budget["frequency_hz"], np.maximum(values, 1e-300),
                                                               budget["f0_hz"], width, tones=tones) * 1e12
                                for group, values in budget["groups_ssb"].items()}
                    log("rj_200 by group through the measured transfer: " + ", ".join(
                        f"{group} {value:.2f} ps" for group, value in sorted(by_group.items(), key=lambda item: -item[1])))
                    summary["rj_by_group_ps"] = by_group
                    print(f"rj_200_ps = {jitter:.2f}")
            print(f"track_cpu_s = {cpu:.0f}")

    # TEMPERATURE AND SUPPLY
    ramps = stage("temperature ramps", finish, ramps_job)
    if ramps is not None:
        print(f"temp_ramp_failures = {len(ramps[0])}")
        print(f"temp_ramp_cpu_s = {ramps[1]:.0f}")
    steps = stage("supply steps", finish, steps_job)
    if steps is not None:
        print(f"supply_step_failures = {len(steps[0])}")
        print(f"supply_step_cpu_s = {steps[1]:.0f}")

    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1))
    if failed:
        raise BenchError("failed: " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, loop_model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

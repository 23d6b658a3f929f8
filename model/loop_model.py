"""Behavioural cayfab loop in ngspice.

The deck holds the Verilog-A ring (model/ring.va), a second ring instance as the 25 MHz
reference, the divider and the bang-bang detector as XSPICE gates, and the logic through
d_cosim with its pin order from model/cosim_ports.py. Register writes come from a
schedule, which a d_source plays into the register port.

    run(folder, ring, schedule, stop, **options) -> Run

ring is a ring table (check_ring), schedule a list of write() tuples (cold_start() and
preset_start() give the usual ones), stop the end of the transient in s. Options:

    vdd, temp        the ring's supply and temperature pins, unless an event drives them
    events           list of event dicts, below
    ring_phase       ring cycles at time 0, which sets the starting phase
    align            phase error in s of the first divided edge after the divider's
                     release (positive: divided clock late); found by a short first run
    timing           delays of the XSPICE parts, over TIMING
    steps_per_cycle  largest time step as a share of the ring period
    build            folder holding cayfab_cosim.so and ring.osdi

Events:

    {"kind": "ref_stop", "at": t}                       reference stops at t
    {"kind": "ref_step", "at": t, "size": s}            reference edges later by s from t
    {"kind": "ref_modulation", "amplitude": a, "frequency": f}
                                                        reference edges move by a sin(2 pi f t)
    {"kind": "ring_step", "at": t, "size": x}           ring frequency times 1 + x from t
    {"kind": "ring_noise", "step": dt, "values": y}     ring frequency times 1 + y(t)
    {"kind": "supply", "points": [(t, v), ...]}         ring supply pin, piecewise linear
    {"kind": "temperature", "points": [(t, T), ...]}    ring temperature pin, C

A Run holds the logic-level event record (ref, clk, div, early, locked, cal_fail, ref_lost,
slip, div_rst, comb_rst, bias_en, ring_rst, bias_filter_bypass and the codes int, prop,
band, state and gear) with its edges, the decisions, the lock time and the CPU time. The
code fine is int + prop, the sum of the two codes. Event times are exact to the ring
model's step past each crossing (0.1 ps).

Helpers: fill_bands() makes a table from a few measured bands, frequency() evaluates a
table, transfer() gives the fine DAC's output in LSB and integral_code() inverts it,
wanted_transfer() gives the output that a frequency needs, edge_time() gives a reference
edge's time, and frequency_noise() makes seeded ring noise from an L(f).
"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import measure  # noqa: E402

REF_HZ = 25e6
REF_PERIOD = 1 / REF_HZ
FIRST_REF = 20e-9          # first rising reference edge
RESET_CYCLES = 2           # chip reset released on the falling edge before this rising edge
VLOGIC = 1.2
BANDS = 32
FINE_BITS = 14
PROP_BITS = 8
FINE_MID = 1 << (FINE_BITS - 1)
FINE_TOP = (1 << FINE_BITS) - 1
LOW_BITS = 8
SEGMENT = 1 << LOW_BITS
SEGMENTS = 1 << (FINE_BITS - LOW_BITS)
DAC_SIZES = {"offsets": SEGMENTS, "gains": SEGMENTS, "low": LOW_BITS, "prop": PROP_BITS}

REGISTERS = {"ctrl": 0x0, "n_sel": 0x1, "ratio0": 0x2, "ratio1": 0x3, "ratio2": 0x4,
             "ratio3": 0x5, "kp_acquire": 0x6, "ki_acquire": 0x7, "kp_middle": 0x8,
             "ki_middle": 0x9, "kp_track": 0xA, "ki_track": 0xB, "band_override": 0xC,
             "fine_preset": 0xD, "status": 0xE}

TIMING = {
    "bridge": 1e-12,            # adc_bridge threshold to event
    "state": 120e-12,           # divider state flop, clock to output
    "decode": 60e-12,           # divider next-state and clear decode
    "div": 150e-12,             # divider retiming flop, clock to div
    "detector": 200e-12,        # bbpd, div to early
    "detector_offset": 0.0,     # div edge this much after ref still reads early
    "logic": 500e-12,           # logic clock to output
    "code_edge": 100e-12,       # band, int and prop level edges
}

DETECTOR_BASE = 20e-12
ALIGN_TOLERANCE = 0.5e-12   # first divided edge from its target
ALIGN_SECANT = 6            # secant attempts, then halving of a bracket
ALIGN_BISECTION = 8

EVENTS = (["ref_d", "clk_d", "div_d", "early_d", "locked_d", "cal_fail_d", "ref_lost_d",
           "slip_d", "div_rst_d", "comb_rst_d", "bias_en_d", "ring_rst_d", "bias_filter_bypass_d"]
          + [f"seq_state_d{bit}" for bit in range(4)]
          + [f"gear_d{bit}" for bit in range(2)] + [f"band_d{bit}" for bit in range(5)]
          + [f"int_d{bit}" for bit in range(FINE_BITS)] + [f"prop_d{bit}" for bit in range(PROP_BITS)])
CODES = {"state": ("seq_state_d", 4), "gear": ("gear_d", 2), "band": ("band_d", 5),
         "int": ("int_d", FINE_BITS), "prop": ("prop_d", PROP_BITS)}


class ModelError(Exception):
    pass


# RING TABLE

def _polynomial(value, name):
    terms = [value] if np.isscalar(value) else list(value)
    if not 1 <= len(terms) <= 2:
        raise ValueError(f"{name}: one or two coefficients, got {len(terms)}")
    terms = [float(term) for term in terms]
    if not all(math.isfinite(term) for term in terms):
        raise ValueError(f"{name}: not finite")
    return terms + [0.0] * (2 - len(terms))


def ideal_dac():
    return {"offsets": [0.0] * SEGMENTS, "gains": [1.0] * SEGMENTS,
            "low": [float(1 << bit) for bit in range(LOW_BITS)],
            "prop": [float(1 << bit) for bit in range(PROP_BITS)]}


def check_dac(dac):
    """Fine DAC transfer in LSB: an offset and a gain for each segment of 256 codes, and the
    weights of the low bits and of the proportional cells, which the segment's gain scales.
    None gives the ideal DAC, and a table without gains has them all at 1."""
    if dac is None:
        return ideal_dac()
    if isinstance(dac, dict) and "gains" not in dac:
        dac = {**dac, "gains": [1.0] * SEGMENTS}
    if not isinstance(dac, dict) or set(dac) != set(DAC_SIZES):
        raise ValueError(f"ring table: dac needs exactly {', '.join(DAC_SIZES)}")
    checked = {}
    for name, count in DAC_SIZES.items():
        try:
            values = np.asarray(dac[name], dtype=float)
        except (TypeError, ValueError) as error:
            raise ValueError(f"ring table: dac {name}: {error}") from None
        if values.shape != (count,) or not np.all(np.isfinite(values)):
            raise ValueError(f"ring table: dac {name} needs {count} finite values")
        if name != "offsets" and np.any(values <= 0):
            raise ValueError(f"ring table: dac {name} weights must be positive")
        checked[name] = values.tolist()
    return checked


def check_ring(ring):
    """Ring table with its drift terms as two coefficients each, its table conditions and its
    fine DAC transfer."""
    try:
        f_band = np.asarray(ring["f_band"], dtype=float)
        kfine = np.asarray(ring["kfine"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"ring table: {error}") from None
    for name, values in (("f_band", f_band), ("kfine", kfine)):
        if values.shape != (BANDS,):
            raise ValueError(f"ring table: {name} needs {BANDS} values, has shape {values.shape}")
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"ring table: {name} must be finite and positive")
    temp = float(ring.get("temp", 27.0))
    vdd = float(ring.get("vdd", 1.2))
    if not (math.isfinite(temp) and math.isfinite(vdd) and vdd > 0):
        raise ValueError("ring table: bad table temperature or supply")
    return {"f_band": f_band.tolist(), "kfine": kfine.tolist(),
            "tc": _polynomial(ring.get("tc", 0.0), "tc"),
            "kv": _polynomial(ring.get("kv", 0.0), "kv"), "temp": temp, "vdd": vdd,
            "dac": check_dac(ring.get("dac"))}


def fill_bands(points, increasing=True):
    """32 values from a few measured bands ({band: value}), by monotone cubic
    interpolation. Bands 0 and 31 must be among them, because nothing is extrapolated."""
    bands = sorted(int(band) for band in points)
    if len(bands) < 2 or bands[0] != 0 or bands[-1] != BANDS - 1:
        raise ValueError(f"bands 0 and {BANDS - 1} and at least two points needed, got {bands}")
    values = np.array([float(points[band]) for band in bands])
    if not np.all(np.isfinite(values)):
        raise ValueError("band values must be finite")
    if increasing and np.any(np.diff(values) <= 0):
        raise ValueError("band values must rise with the band")
    return PchipInterpolator(bands, values)(np.arange(BANDS)).tolist()


def transfer(ring, code, prop=0):
    """Fine DAC output in LSB, T(code) + P(prop), for an integral code and a proportional
    code. A code between two integers takes the straight line between theirs."""
    return dac_output(check_ring(ring)["dac"], code, prop)


def dac_output(dac, code, prop=0):
    """transfer() of a dac entry alone"""
    dac = check_dac(dac)
    code = np.asarray(code, dtype=float)
    if not np.all((code >= 0) & (code <= FINE_TOP)):
        raise ValueError(f"integral code {code} outside 0 to {FINE_TOP}")
    if isinstance(prop, bool) or int(prop) != prop or not 0 <= prop < 1 << PROP_BITS:
        raise ValueError(f"proportional code {prop!r} outside 0 to {(1 << PROP_BITS) - 1}")
    below = np.floor(code).astype(int)
    above = np.minimum(below + 1, FINE_TOP)
    share = code - below
    gains = np.asarray(dac["gains"])
    gain = (1 - share) * gains[below >> LOW_BITS] + share * gains[above >> LOW_BITS]
    value = (1 - share) * _integral(dac, below) + share * _integral(dac, above)
    value = value + gain * (_code_bits(int(prop), PROP_BITS) @ np.array(dac["prop"]))
    return float(value) if value.ndim == 0 else value


def _integral(dac, code):
    code = np.asarray(code, dtype=int)
    segment = code >> LOW_BITS
    return (SEGMENT * segment + np.asarray(dac["offsets"])[segment]
            + np.asarray(dac["gains"])[segment] * (_code_bits(code, LOW_BITS) @ np.asarray(dac["low"])))


def _code_bits(code, count):
    return ((np.asarray(code)[..., None] >> np.arange(count)) & 1).astype(float)


def integral_code(ring, value):
    """Integral code whose transfer lies nearest value (LSB)"""
    dac = check_ring(ring)["dac"]
    if not math.isfinite(value):
        raise ValueError(f"no integral code for a transfer of {value}")
    return int(np.argmin(np.abs(_integral(dac, np.arange(FINE_TOP + 1)) - value)))


def drift_factor(ring, temp=None, vdd=None):
    ring = check_ring(ring)
    temp = ring["temp"] if temp is None else temp
    vdd = ring["vdd"] if vdd is None else vdd
    (tc1, tc2), (kv1, kv2) = ring["tc"], ring["kv"]

    def thermal(t):
        return 1 + tc1 * (t - 27) + tc2 * (t - 27) ** 2

    return thermal(temp) / thermal(ring["temp"]) * (1 + kv1 * (vdd - ring["vdd"])
                                                    + kv2 * (vdd - ring["vdd"]) ** 2)


def frequency(ring, band, fine, temp=None, vdd=None, prop=0):
    """Ring frequency at band, integral code fine and proportional code prop"""
    ring = check_ring(ring)
    return ring["f_band"][band] * (1 + ring["kfine"][band] * (transfer(ring, fine, prop) - FINE_MID)) \
        * drift_factor(ring, temp, vdd)


def wanted_transfer(ring, band, target, temp=None, vdd=None):
    """Fine DAC output in LSB that runs the ring at target (Hz) in band"""
    ring = check_ring(ring)
    at_mid = ring["f_band"][band] * drift_factor(ring, temp, vdd)
    return FINE_MID + (target / at_mid - 1) / ring["kfine"][band]


def ring_parameters(ring):
    ring = check_ring(ring)
    pairs = [f"f{band}={value:.9e}" for band, value in enumerate(ring["f_band"])]
    pairs += [f"k{band}={value:.9e}" for band, value in enumerate(ring["kfine"])]
    pairs += [f"o{segment}={value:.9e}" for segment, value in enumerate(ring["dac"]["offsets"])]
    pairs += [f"a{segment}={value:.9e}" for segment, value in enumerate(ring["dac"]["gains"])]
    pairs += [f"w{bit}={value:.9e}" for bit, value in enumerate(ring["dac"]["low"])]
    pairs += [f"p{bit}={value:.9e}" for bit, value in enumerate(ring["dac"]["prop"])]
    pairs += [f"tc1={ring['tc'][0]:.9e}", f"tc2={ring['tc'][1]:.9e}", f"ttable={ring['temp']}",
              f"kv1={ring['kv'][0]:.9e}", f"kv2={ring['kv'][1]:.9e}", f"vtable={ring['vdd']}"]
    return pairs


# SCHEDULE

def write(cycle, register, value):
    """A register write on rising reference edge cycle (0 is the first edge)."""
    if isinstance(register, str):
        if register not in REGISTERS:
            raise ValueError(f"unknown register {register!r}")
        address = REGISTERS[register]
    else:
        address = int(register)
    if not 0 <= address <= 15:
        raise ValueError(f"register address {address} outside 0 to 15")
    if isinstance(value, bool) or int(value) != value or not 0 <= value < 1 << 16:
        raise ValueError(f"register value {value!r} is not a 16-bit code")
    if isinstance(cycle, bool) or int(cycle) != cycle or cycle <= RESET_CYCLES:
        raise ValueError(f"write cycle {cycle!r} must be an edge after the reset, above {RESET_CYCLES}")
    return (int(cycle), address, int(value))


def cold_start(n_div=8, cycle=4):
    return [write(cycle, "n_sel", n_div), write(cycle + 1, "ctrl", 1)]


def preset_start(band, fine, n_div=8, cycle=4):
    if not (0 <= band < BANDS and 0 <= fine < 1 << FINE_BITS):
        raise ValueError(f"preset band {band} or fine {fine} out of range")
    return [write(cycle, "n_sel", n_div), write(cycle + 1, "band_override", 32 | band),
            write(cycle + 2, "fine_preset", 0x8000 | fine), write(cycle + 3, "ctrl", 1)]


def edge_time(cycle, first_ref=FIRST_REF):
    return first_ref + cycle * REF_PERIOD


def encode_schedule(schedule, first_ref=FIRST_REF):
    """d_source text for rst, reg_write, reg_addr[3:0] and reg_wdata[15:0], in that order.
    Each write is set up a quarter period before its edge and removed a quarter after."""
    writes = [write(*entry) for entry in schedule]
    cycles = [entry[0] for entry in writes]
    if cycles != sorted(cycles) or len(set(cycles)) != len(cycles):
        raise ValueError("writes must be on distinct edges, in order")

    def row(time, reset, strobe, address, value):
        states = [reset, strobe] + [(address >> bit) & 1 for bit in range(4)]
        states += [(value >> bit) & 1 for bit in range(16)]
        return f"{time:.6e} " + " ".join(f"{state}s" for state in states)

    release = edge_time(RESET_CYCLES, first_ref) - REF_PERIOD / 2
    lines = [row(0.0, 1, 0, 0, 0), row(release, 0, 0, 0, 0)]
    for cycle, address, value in writes:
        edge = edge_time(cycle, first_ref)
        lines.append(row(edge - REF_PERIOD / 4, 0, 1, address, value))
        lines.append(row(edge + REF_PERIOD / 4, 0, 0, 0, 0))
    return "\n".join(lines) + "\n"


# DIVIDER DECODE

def _lut(function, inputs):
    return "".join(str(int(bool(function(index)))) for index in range(1 << inputs))


def divider_tables():
    """Truth tables of the divider's decode, as circuits/divider.sp builds it. Inputs
    (state0, state1, state2, n0, n1), first input the table's LSB, and for divnext
    (next2, clear, div)."""
    def bits(index):
        return [(index >> bit) & 1 for bit in range(5)]

    def clear(index):
        s0, s1, s2, n0, n1 = bits(index)
        six = not (n0 or n1)
        return s2 and (s1 or six) and (s0 or n0)

    def next0(index):
        return not bits(index)[0] and not clear(index)

    def next1(index):
        s0, s1 = bits(index)[:2]
        return (s1 ^ s0) and not clear(index)

    def next2(index):
        s0, s1, s2 = bits(index)[:3]
        return (s2 or (s1 and s0)) and not clear(index)

    def divnext(index):
        n2, cl, div = bits(index)[:3]
        return not n2 and (cl or div)

    tables = {name: _lut(function, 5) for name, function in
              (("clear", clear), ("next0", next0), ("next1", next1), ("next2", next2))}
    tables["divnext"] = _lut(divnext, 3)
    return tables


# EVENTS

def _pwl(points):
    points = [(float(t), float(v)) for t, v in points]
    times = [t for t, _ in points]
    if not points or times != sorted(times) or len(set(times)) != len(times) or times[0] < 0:
        raise ValueError("PWL points need distinct rising times from 0")
    if points[0][0] > 0:
        points.insert(0, (0.0, points[0][1]))
    pairs = [f"{t:.9e} {v:.9g}" for t, v in points]
    lines = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _step(at, size, rise=1e-12):
    return [(0.0, 0.0), (at, 0.0), (at + rise, size)]


def event_sources(events, vdd, temp):
    """Source lines of the ring's supply, temperature and frequency pins and the
    reference's frequency pin"""
    ref_terms, ring_terms = [], []
    supply = f"{vdd}"
    temperature = f"{temp}"
    for event in events:
        kind = event.get("kind")
        if kind == "ref_stop":
            ref_terms.append(_pwl(_step(event["at"], -1.0)))
        elif kind == "ref_step":
            # The edge delay is the integral of the frequency error, laid into 1 ns
            width = 1e-9
            height = -float(event["size"]) / width
            ref_terms.append(_pwl([(0.0, 0.0), (event["at"], 0.0), (event["at"] + 1e-12, height),
                                   (event["at"] + width, height), (event["at"] + width + 1e-12, 0.0)]))
        elif kind == "ref_modulation":
            omega = 2 * math.pi * float(event["frequency"])
            ref_terms.append(f"sin(0 {-float(event['amplitude']) * omega:.9e} "
                             f"{float(event['frequency']):.9e} 0 0 90)")
        elif kind == "ring_step":
            ring_terms.append(_pwl(_step(event["at"], float(event["size"]))))
        elif kind == "ring_noise":
            # A PWL source rather than a file source, because its corners are breakpoints
            # and the phase integral then has no error from steps that straddle them
            values = np.asarray(event["values"], dtype=float)
            step = float(event["step"])
            if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or step <= 0:
                raise ValueError("ring_noise needs a positive step and finite values")
            ring_terms.append(_pwl(zip(np.arange(values.size) * step, values)))
        elif kind == "supply":
            supply = _pwl(event["points"])
        elif kind == "temperature":
            temperature = _pwl(event["points"])
        else:
            raise ValueError(f"unknown event {event!r}")

    lines = [f"vring_supply ring_vdd 0 {supply}", f"vring_temp ring_tctl 0 {temperature}"]
    for prefix, terms in (("ref", ref_terms), ("ring", ring_terms)):
        node = f"{prefix}_fnoise"
        if not terms:
            lines.append(f"v{prefix}_fnoise0 {node} 0 0")
            continue
        for number, term in enumerate(terms):
            below = f"{prefix}_fn{number + 1}" if number + 1 < len(terms) else "0"
            above = node if number == 0 else f"{prefix}_fn{number}"
            lines.append(f"v{prefix}_fnoise{number} {above} {below} {term}")
    return "\n".join(lines) + "\n"


def frequency_noise(phase_noise, carrier, step, count, seed):
    """Fractional frequency samples whose phase noise follows phase_noise(f), the
    single-sideband L(f) in dBc/Hz, from a seeded generator. Components run from
    1 / (count * step) to the Nyquist frequency."""
    if count < 16 or step <= 0 or carrier <= 0:
        raise ValueError("noise needs at least 16 samples, a positive step and carrier")
    frequencies = np.fft.rfftfreq(count, step)[1:]
    level = np.asarray(phase_noise(frequencies), dtype=float)
    if level.shape != frequencies.shape or not np.all(np.isfinite(level)):
        raise ValueError("phase noise must be finite at every offset")
    # S_phi = 2 L, and S_y = S_phi (f / carrier)^2, both one-sided
    s_y = 2 * 10 ** (level / 10) * (frequencies / carrier) ** 2
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(frequencies.size + 1, dtype=complex)
    amplitude = np.sqrt(s_y * count / (4 * step))
    spectrum[1:] = amplitude * (rng.normal(size=frequencies.size) + 1j * rng.normal(size=frequencies.size))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


# DECK

def _bits(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def logic_nodes():
    """Deck node of each signal bit of the d_cosim wrapper that the deck uses"""
    mapping = {"clk_ref": "ref_d", "rst": "rst_d", "early": "early_d", "clk_ring": "clk_d",
               "div": "div_d", "reg_write": "reg_write_d", "bias_en": "bias_en_d",
               "ring_rst": "ring_rst_d", "div_rst": "div_rst_d", "comb_rst": "comb_rst_d",
               "locked": "locked_d", "cal_fail": "cal_fail_d", "ref_lost": "ref_lost_d",
               "slip": "slip_d", "bias_filter_bypass": "bias_filter_bypass_d"}
    mapping.update({f"din.state[{bit}]": f"s{bit}" for bit in range(3)})
    mapping.update({f"status.state[{bit}]": f"seq_state_d{bit}" for bit in range(4)})
    for name, count in (("reg_addr", 4), ("reg_wdata", 16), ("band", 5), ("n", 2), ("gear", 2)):
        mapping.update({f"{name}[{bit}]": f"{name}_d{bit}" for bit in range(count)})
    mapping.update({f"fine_int[{bit}]": f"int_d{bit}" for bit in range(FINE_BITS)})
    mapping.update({f"fine_prop[{bit}]": f"prop_d{bit}" for bit in range(PROP_BITS)})
    return mapping


def deck(ring, schedule, stop, vdd=1.2, temp=27.0, events=(), ring_phase=0.5,
         timing=None, steps_per_cycle=8, build=BUILD):
    """(deck text, {file name: text}) of one run."""
    import cosim_ports

    ring = check_ring(ring)
    timing = {**TIMING, **(timing or {})}
    build = Path(build)
    files = {"schedule.txt": encode_schedule(schedule)}
    sources = event_sources(events, vdd, temp)

    din, dout = cosim_ports.node_lists(build, logic_nodes())
    tables = divider_tables()
    band_analog = " ".join(_bits("band", 5))
    fine_analog = " ".join(_bits("int", FINE_BITS) + _bits("prop", PROP_BITS))
    fastest = max(ring["f_band"]) * 1.3
    step = 1 / (fastest * steps_per_cycle)
    ref_phase0 = 1.0 - FIRST_REF / REF_PERIOD
    ref_table = " ".join(f"f{band}={REF_HZ}" for band in range(BANDS))
    ref_gains = " ".join(f"k{band}=0" for band in range(BANDS))
    schedule_nodes = ["rst_d", "reg_write_d"] + [f"reg_addr_d{bit}" for bit in range(4)] \
        + [f"reg_wdata_d{bit}" for bit in range(16)]
    lut_delay = timing["decode"]
    reference_delay = DETECTOR_BASE + timing["detector_offset"]
    if reference_delay <= 0:
        raise ValueError(f"detector offset {timing['detector_offset']:g} s is beyond {-DETECTOR_BASE:g} s")

    def flop(name, data, clock, reset, out, outb, delay):
        return (f"a{name} {data} {clock} null {reset} {out} {outb} {name}_flop\n"
                f".model {name}_flop d_dff clk_delay={delay} set_delay={delay} "
                f"reset_delay={delay} rise_delay=1p fall_delay=1p ic=0\n")

    text = f"""cayfab behavioural loop
* REFERENCE
nref {' '.join(['0'] * (5 + FINE_BITS + PROP_BITS))} ref_vdd ref_tctl ref_fnoise ref ring_model_ref
.model ring_model_ref ring {ref_table} {ref_gains} tedge=100p phase0={ref_phase0:.9f} vlogic={VLOGIC}
vref_vdd ref_vdd 0 1.2
vref_tctl ref_tctl 0 27
aref_in [ref] [ref_d] level_in
.model level_in adc_bridge in_low={VLOGIC / 2} in_high={VLOGIC / 2} rise_delay={timing['bridge']} fall_delay={timing['bridge']}

* EVENTS
{sources}
* REGISTER PORT
aschedule [{' '.join(schedule_nodes)}] schedule
.model schedule d_source input_file="schedule.txt"
aone one tie_high
.model tie_high d_pullup
azero zero tie_low
.model tie_low d_pulldown

* RING
nring {band_analog} {fine_analog} ring_vdd ring_tctl ring_fnoise clk ring_model
.model ring_model ring {' '.join(ring_parameters(ring))} phase0={ring_phase:.9f} vlogic={VLOGIC}
aclk_in [clk] [clk_d] level_in

* DIVIDER
an0 n_d0 n0 tie_buffer
an1 n_d1 n1 tie_buffer
.model tie_buffer d_buffer rise_delay=1p fall_delay=1p
aclear [s0 s1 s2 n0 n1] clear decode_clear
anext0 [s0 s1 s2 n0 n1] next0 decode_next0
anext1 [s0 s1 s2 n0 n1] next1 decode_next1
anext2 [s0 s1 s2 n0 n1] next2 decode_next2
adivnext [next2 clear div_d] divnext decode_divnext
""" + "".join(f'.model decode_{name} d_lut table_values="{table}" rise_delay={lut_delay} fall_delay={lut_delay}\n'
              for name, table in tables.items()) \
        + "".join(flop(f"state{bit}", f"next{bit}", "clk_d", "div_rst_d", f"s{bit}", f"s{bit}b",
                       timing["state"]) for bit in range(3)) \
        + flop("div", "divnext", "clk_d", "div_rst_d", "div_d", "div_b", timing["div"]) \
        + f"""
* DETECTOR
* Both inputs pass a buffer, so that the decision offset can take either sign
aref_detect ref_d ref_det detector_ref
.model detector_ref d_buffer rise_delay={reference_delay:.4e} fall_delay={reference_delay:.4e}
adiv_detect div_d div_det detector_div
.model detector_div d_buffer rise_delay={DETECTOR_BASE:.4e} fall_delay={DETECTOR_BASE:.4e}
""" + flop("detector", "ref_det", "div_det", "zero", "late_d", "early_d", timing["detector"]) \
        + f"""
* LOGIC
alogic [{din}] [{dout}] logic
.model logic d_cosim simulation="{build / 'cayfab_cosim.so'}" delay={timing['logic']}
aband [{' '.join(f'band_d{bit}' for bit in range(5))}] [{band_analog}] code_out
afine [{' '.join(_bits('int_d', FINE_BITS) + _bits('prop_d', PROP_BITS))}] [{fine_analog}] code_out
.model code_out dac_bridge out_low=0 out_high={VLOGIC} t_rise={timing['code_edge']} t_fall={timing['code_edge']}

.options method=trap
.control
pre_osdi {build / 'ring.osdi'}
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
set nomoremode
eprint {' '.join(EVENTS)} > events.txt
quit
.endc
.end
"""
    return text, files


# RUN

def read_events(path, names=EVENTS):
    """(times, states) from ngspice's eprint table, states 0, 1, or -1 for unknown"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    times, rows = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        if len(fields) != len(names) + 1:
            raise ModelError(f"{path}: {len(fields) - 1} states at {fields[0]}, {len(names)} expected")
        times.append(time)
        rows.append([{"0": 0, "1": 1}.get(field[0], -1) for field in fields[1:]])
    if len(times) < 2 or np.any(np.diff(times) < 0):
        raise ModelError(f"{path}: fewer than two events, or times out of order")
    return np.array(times), np.array(rows, dtype=int)


@dataclass
class Run:
    folder: Path
    times: np.ndarray
    states: np.ndarray
    cpu: float
    schedule: list = field(default_factory=list)

    def signal(self, name):
        """Values after each event row: a node without its _d, or a code (int, prop,
        fine as their sum, band, state, gear), -1 where a bit is unknown"""
        if name == "fine":
            integral, proportional = self.signal("int"), self.signal("prop")
            return np.where((integral < 0) | (proportional < 0), -1, integral + proportional)
        if name in CODES:
            prefix, count = CODES[name]
            bits = np.stack([self.signal(f"{prefix}{bit}") for bit in range(count)], axis=1)
            value = (bits << np.arange(count)).sum(axis=1)
            return np.where((bits < 0).any(axis=1), -1, value)
        node = name if name in EVENTS else f"{name}_d"
        if node not in EVENTS:
            raise KeyError(name)
        return self.states[:, EVENTS.index(node)]

    def edges(self, name, rising=True):
        values = self.signal(name)
        before, after = (0, 1) if rising else (1, 0)
        index = np.nonzero((values[:-1] == before) & (values[1:] == after))[0] + 1
        return self.times[index]

    def at(self, name, times):
        index = np.searchsorted(self.times, np.asarray(times), side="right") - 1
        return np.where(index >= 0, self.signal(name)[np.maximum(index, 0)], -1)

    def ref_edges(self):
        return self.edges("ref")

    def div_edges(self):
        return self.edges("div")

    def ring_edges(self):
        return self.edges("clk")

    def phase_errors(self):
        """(reference edge times, divided edge minus reference edge)"""
        return measure.phase_error(self.ref_edges(), self.div_edges())

    def decisions(self):
        """(reference edge times, early 0 or 1) as the logic reads them on the falling edge"""
        rising = self.ref_edges()
        falling = self.edges("ref", rising=False)
        index = np.searchsorted(falling, rising)
        keep = index < falling.size
        return rising[keep], self.at("early", falling[index[keep]] - 1e-9)

    def enable_time(self):
        """Edge of the first write of ctrl.enable"""
        for cycle, address, value in self.schedule:
            if address == REGISTERS["ctrl"] and value & 1:
                return edge_time(cycle)
        raise ModelError("the schedule never enables the loop")

    def lock_time(self):
        """Time from enable to the last rise of locked, or None if locked is low at the end"""
        if self.signal("locked")[-1] != 1:
            return None
        start = self.enable_time()
        rises = self.edges("locked")
        rises = rises[rises > start]
        if rises.size == 0:
            raise ModelError("locked is high at the end but never rose after enable")
        return float(rises[-1] - start)


def _ngspice(folder, text, files):
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in files.items():
        (folder / name).write_text(content)
    (folder / "loop.cir").write_text(text)
    (folder / "events.txt").unlink(missing_ok=True)
    # The run's own CPU, from its own wait, so that runs at once each keep theirs
    with open(folder / "loop.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "loop.cir"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    log_text = (folder / "loop.log").read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*error", log_text, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed, see {folder / 'loop.log'}")
    times, states = read_events(folder / "events.txt")
    return times, states, cpu


def run(folder, ring, schedule, stop, vdd=1.2, temp=27.0, events=(), ring_phase=0.5,
        align=None, timing=None, steps_per_cycle=8, build=BUILD):
    folder = Path(folder)
    build = Path(build)
    for needed in (build / "cayfab_cosim.so", build / "ring.osdi"):
        if not needed.exists():
            raise ModelError(f"{needed} is missing, run make logic model")
    options = dict(vdd=vdd, temp=temp, events=events, timing=timing,
                   steps_per_cycle=steps_per_cycle, build=build)
    cpu = 0.0

    if align is not None:
        ring_phase, used = _align(folder / "align", ring, schedule, float(align), ring_phase, options)
        cpu += used

    text, files = deck(ring, schedule, stop, ring_phase=ring_phase, **options)
    times, states, used = _ngspice(folder, text, files)
    return Run(folder, times, states, cpu + used, [write(*entry) for entry in schedule])


def _align(folder, ring, schedule, target, ring_phase, options):
    # The error moves by about one ring period per cycle of starting phase, and the
    # secant through the last two runs takes out the rest.
    # A preset start also holds the ring for the logic's 32-cycle bias state
    last_write = max(edge_time(entry[0]) for entry in schedule)
    stop = last_write + (32 + 12) * REF_PERIOD
    cpu = 0.0
    history = []

    def attempt(phase):
        nonlocal cpu
        text, files = deck(ring, schedule, stop, ring_phase=phase, **options)
        times, states, used = _ngspice(folder, text, files)
        cpu += used
        trial = Run(folder, times, states, used)
        released = trial.edges("div_rst", rising=False)
        div = trial.div_edges()
        div = div[div > released[-1]] if released.size else div[:0]
        if div.size == 0:
            raise ModelError("alignment run: no divided edge after the divider's release")
        ref = trial.ref_edges()
        error = div[0] - ref[np.argmin(np.abs(ref - div[0]))]
        history.append((phase, error))
        clock = trial.ring_edges()
        return error, float(np.median(np.diff(clock[clock > div[0]])))

    for _ in range(ALIGN_SECANT):
        error, slope = attempt(ring_phase)
        if abs(error - target) < ALIGN_TOLERANCE:
            return ring_phase, cpu
        if len(history) >= 2:
            (phase_a, error_a), (phase_b, error_b) = history[-2:]
            secant = -(error_b - error_a) / (phase_b - phase_a) if phase_a != phase_b else 0.0
            if slope / 2 < secant < 2 * slope:
                slope = secant
        ring_phase = (ring_phase + (error - target) / slope) % 1.0

    # With ring noise the error is not smooth at the ps scale, and the secant can circle
    # the target. Halve the narrowest bracket instead, never across the phase wrap.
    for _ in range(ALIGN_BISECTION):
        bracket = align_bracket(history, target)
        if bracket is None:
            break
        error, _ = attempt(sum(bracket) / 2)
        if abs(error - target) < ALIGN_TOLERANCE:
            return history[-1][0], cpu
    raise ModelError(f"alignment did not converge, error {history[-1][1] * 1e12:.2f} ps against "
                     f"{target * 1e12:.2f} ps")


def align_bracket(history, target):
    """(phase, phase) of the narrowest pair of attempts whose errors lie either side of
    target, with the error falling as the phase rises between them, or None"""
    best = None
    for phase_a, error_a in history:
        for phase_b, error_b in history:
            if phase_a < phase_b < phase_a + 0.5 and error_a > target > error_b:
                if best is None or phase_b - phase_a < best[1] - best[0]:
                    best = (phase_a, phase_b)
    return best

#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim_ports  # noqa: E402

LOGIC = ROOT / "build" / "cayfab_cosim.so"
RING = ROOT / "build" / "ring.osdi"

REF_PERIOD = 40e-9
FIRST_REF = 30e-9
# The preset path of the logic: band_override at edge 2, fine_preset at edge 3 and
# enable at edge 4 load the band at edge 6 and fine at the falling edge after it,
# and close the loop in the tracking gear from the falling edge after edge 9.
PRESET_WRITE_EDGE = 2
BAND_EDGE = 6
ALIGN_EDGE = 9
RESET_CODES = (16, 8192)
VDD = 1.2

RING_DEFAULTS = {"f0": 100e6, "kband": 0.0625, "kfine": 3.4e-5, "tedge": 50e-12}

# Delays of the XSPICE stand-ins, to be replaced by the transistor benches' figures.
TIMING_DEFAULTS = {
    "bridge": 1e-12,       # adc_bridge threshold to event
    "state": 120e-12,      # divider state flop, clock to output
    "decode": 60e-12,      # divider next-state and clear decode
    "div": 150e-12,        # divider retiming flop, clock to div
    "detector": 200e-12,   # bbpd, div to early
    "logic": 500e-12,      # logic clock to output
    "code_edge": 100e-12,  # band and fine level edges
}


def ring_frequency(ring, band, fine):
    return ring["f0"] * (1 + ring["kband"] * band) * (1 + ring["kfine"] * (fine - 8192))


def lut(function):
    # Inputs (state0, state1, state2, n0, n1), first input is the table's LSB.
    return "".join(str(int(function(index))) for index in range(32))


def divider_tables():
    def bits(index):
        return [(index >> bit) & 1 for bit in range(5)]

    def clear(index):
        s0, s1, s2, n0, n1 = bits(index)
        six = not (n0 or n1)
        return s2 and (s1 or six) and (s0 or n0)

    def next0(index):
        s0 = bits(index)[0]
        return (not s0) and not clear(index)

    def next1(index):
        s0, s1 = bits(index)[:2]
        return (s1 ^ s0) and not clear(index)

    def next2(index):
        s0, s1, s2 = bits(index)[:3]
        return (s2 ^ (s1 and s0)) and not clear(index)

    return {name: lut(function) for name, function in
            (("clear", clear), ("next0", next0), ("next1", next1), ("next2", next2))}


def logic_ports(clock, reset, early, ring, div, state):
    """Node lists of the d_cosim instance. The register port takes reg_write_d,
    reg_addr_d0.. and reg_wdata_d0.., and the controls come out on band_d0..,
    fine_d0.., n_d0, n_d1, bias_en_d, ring_rst_d, div_rst_d, comb_rst_d, req_d and
    sel0_0_d.. sel3_2_d."""
    mapping = {"clk_ref": clock, "rst": reset, "early": early, "clk_ring": ring, "div": div,
               "reg_write": "reg_write_d"}
    mapping.update({f"din.state[{bit}]": state[bit] for bit in range(3)})
    mapping.update({f"reg_addr[{bit}]": f"reg_addr_d{bit}" for bit in range(4)})
    mapping.update({f"reg_wdata[{bit}]": f"reg_wdata_d{bit}" for bit in range(16)})
    mapping.update({f"band[{bit}]": f"band_d{bit}" for bit in range(5)})
    mapping.update({f"fine[{bit}]": f"fine_d{bit}" for bit in range(14)})
    mapping.update({f"n[{bit}]": f"n_d{bit}" for bit in range(2)})
    mapping.update({name: f"{name}_d" for name in ("bias_en", "ring_rst", "div_rst",
                                                     "comb_rst", "req")})
    mapping.update({f"sel{output}[{bit}]": f"sel{output}_{bit}_d"
                    for output in range(4) for bit in range(3)})
    return cosim_ports.node_lists(ROOT / "build", mapping)


def preset_writes(band, fine, n_div):
    """Register writes that start the tracking gear at the given codes."""
    writes = [(PRESET_WRITE_EDGE, 0xC, 0x20 | band), (PRESET_WRITE_EDGE + 1, 0xD, 0x8000 | fine)]
    if n_div != 8:
        raise ValueError("the preset schedule keeps n_sel at its reset value of 8")
    writes.append((PRESET_WRITE_EDGE + 2, 0x0, 1))
    return writes


def register_nodes():
    names = {"reg_write": "reg_write_d"}
    names.update({f"reg_addr[{bit}]": f"reg_addr_d{bit}" for bit in range(4)})
    names.update({f"reg_wdata[{bit}]": f"reg_wdata_d{bit}" for bit in range(16)})
    return " ".join(names[name] for name in cosim_ports.REGISTER_BITS)


def deck(folder, ring, timing, n_div, band, fine, phase_error, cycles, steps_per_cycle):
    frequency = ring_frequency(ring, band, fine)

    # The ring runs at band 0, fine 0 until the logic's first output event, then at the
    # logic's reset codes until the preset band loads at BAND_EDGE and the preset fine
    # on the falling edge after it.
    # Its start phase and the divider's start state are set from that history so that
    # the divided clock's edge at reference edge ALIGN_EDGE lands phase_error late.
    reset_codes_at = timing["logic"] + timing["code_edge"] / 2
    reset_frequency = ring_frequency(ring, *RESET_CODES)

    def cycles_to_target(first_ref):
        band_at = first_ref + BAND_EDGE * REF_PERIOD + reset_codes_at
        presets_at = band_at + 0.5 * REF_PERIOD
        target = (first_ref + ALIGN_EDGE * REF_PERIOD + phase_error
                  - timing["bridge"] - timing["div"])
        return (ring_frequency(ring, 0, 0) * reset_codes_at
                + reset_frequency * (band_at - reset_codes_at)
                + ring_frequency(ring, band, RESET_CODES[1]) * (presets_at - band_at)
                + frequency * (target - presets_at))

    # The reference start moves so that the ring starts three quarters into its cycle.
    # A ring that starts high gives the threshold bridge a rising edge at time 0.
    ring_cycles = cycles_to_target(FIRST_REF)
    first_ref = FIRST_REF + ((np.ceil(ring_cycles) - ring_cycles - 0.75) % 1.0) / reset_frequency
    ring_cycles = cycles_to_target(first_ref)
    edges_to_target = int(np.ceil(ring_cycles))
    phase0 = edges_to_target - ring_cycles
    start_state = (-edges_to_target) % n_div

    stop = first_ref + (ALIGN_EDGE + cycles) * REF_PERIOD + REF_PERIOD / 2
    step = 1 / (frequency * steps_per_cycle)

    state_models = "".join(
        f".model state_flop{bit} d_dff clk_delay={timing['state']} set_delay={timing['state']} "
        f"reset_delay={timing['state']} rise_delay=1p fall_delay=1p ic={(start_state >> bit) & 1}\n"
        for bit in range(3))

    din_list, dout_list = logic_ports("ref_d", "rst_d", "early", "clk_d", "div_d",
                                      ["s0", "s1", "s2"])
    cosim_ports.register_source(Path(folder) / "registers.txt",
                                preset_writes(band, fine, n_div), first_ref)

    # The model's divider runs from time 0 without a reset, so it takes its modulus from
    # the preset rather than from the logic.
    n_ties = ["one" if ((n_div - 6) >> bit) & 1 else "zero" for bit in range(2)]

    band_digital = " ".join(f"band_d{bit}" for bit in range(5))
    band_analog = " ".join(f"band{bit}" for bit in range(5))
    fine_digital = " ".join(f"fine_d{bit}" for bit in range(14))
    fine_analog = " ".join(f"fine{bit}" for bit in range(14))
    fine_sum = " + ".join(f"{2 ** bit}*v(fine{bit})" for bit in range(14))
    tables = divider_tables()
    # The reference is a second instance of the ring model, because its step bound
    # places every edge to within a fraction of a ps and a pulse source's does not.
    ref_phase0 = 1.0 - (first_ref - timing["bridge"]) / REF_PERIOD
    ref_ties = " ".join(["0"] * 19)

    text = f"""cayfab behavioural loop
* REFERENCE AND RESET
nref {ref_ties} ref ring_model_ref
.model ring_model_ref ring f0={1 / REF_PERIOD} kband=0 kfine=0 tedge=100p phase0={ref_phase0:.9f} vdd={VDD}
vrst rst 0 pwl(0 {VDD} 5n {VDD} 5.1n 0)
aref_in [ref rst] [ref_d rst_d] level_in
.model level_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay={timing['bridge']} fall_delay={timing['bridge']}
aone one tie_high
.model tie_high d_pullup
azero zero tie_low
.model tie_low d_pulldown

* RING
nring {band_analog} {fine_analog} clk ring_model
.model ring_model ring f0={ring['f0']} kband={ring['kband']} kfine={ring['kfine']} tedge={ring['tedge']} phase0={phase0:.9f} vdd={VDD}
aclk_in [clk] [clk_d] level_in

* DIVIDER
an_tie0 {n_ties[0]} n0 tie_buffer
an_tie1 {n_ties[1]} n1 tie_buffer
.model tie_buffer d_buffer rise_delay=1p fall_delay=1p
aclear [s0 s1 s2 n0 n1] clear decode_clear
anext0 [s0 s1 s2 n0 n1] next0 decode_next0
anext1 [s0 s1 s2 n0 n1] next1 decode_next1
anext2 [s0 s1 s2 n0 n1] next2 decode_next2
.model decode_clear d_lut table_values="{tables['clear']}" rise_delay={timing['decode']} fall_delay={timing['decode']}
.model decode_next0 d_lut table_values="{tables['next0']}" rise_delay={timing['decode']} fall_delay={timing['decode']}
.model decode_next1 d_lut table_values="{tables['next1']}" rise_delay={timing['decode']} fall_delay={timing['decode']}
.model decode_next2 d_lut table_values="{tables['next2']}" rise_delay={timing['decode']} fall_delay={timing['decode']}
astate0 next0 clk_d null null s0 s0b state_flop0
astate1 next1 clk_d null null s1 s1b state_flop1
astate2 next2 clk_d null null s2 s2b state_flop2
{state_models}adiv clear clk_d null null div_d div_b div_flop
.model div_flop d_dff clk_delay={timing['div']} set_delay={timing['div']} reset_delay={timing['div']} rise_delay=1p fall_delay=1p

* DETECTOR
adetect ref_d div_d null null late early detector_flop
.model detector_flop d_dff clk_delay={timing['detector']} set_delay={timing['detector']} reset_delay={timing['detector']} rise_delay=1p fall_delay=1p

* LOGIC
aregisters [{register_nodes()}] register_writes
.model register_writes d_source(input_file="registers.txt")
alogic [{din_list}] [{dout_list}] logic
.model logic d_cosim simulation="{LOGIC}" delay={timing['logic']}
aband [{band_digital}] [{band_analog}] code_out
afine [{fine_digital}] [{fine_analog}] code_out
.model code_out dac_bridge out_low=0 out_high={VDD} t_rise={timing['code_edge']} t_fall={timing['code_edge']}

* OBSERVATION
aprobe [ref_d div_d early] [ref_l div_l early_l] probe_out
.model probe_out dac_bridge out_low=0 out_high={VDD} t_rise=2p t_fall=2p

.options method=trap
.control
pre_osdi {RING}
set num_threads=1
tran {step:.4e} {stop:.6e} 0 {step:.4e} uic
let fine_code = ({fine_sum}) / {VDD}
set wr_singlescale
set wr_vecnames
wrdata loop.txt ref_l clk div_l early_l fine_code
quit
.endc
.end
"""
    return text, first_ref


def rising_edges(t, v, level=VDD / 2):
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def falling_edges(t, v, level=VDD / 2):
    return rising_edges(t, -v, -level)


def analyse(data):
    t = data[:, 0]
    ref, div, early, fine = data[:, 1], data[:, 3], data[:, 4], data[:, 5]
    ref_edges = rising_edges(t, ref)
    ref_edges = ref_edges[ref_edges > 1e-9]
    div_edges = rising_edges(t, div)
    errors = []
    for edge in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - edge))] if len(div_edges) else np.nan
        errors.append(nearest - edge)
    sample_times = falling_edges(t, ref)
    decisions = np.interp(sample_times, t, early) > VDD / 2
    codes = np.rint(np.interp(sample_times + 5e-9, t, fine)).astype(int)
    start = slice(ALIGN_EDGE, None)
    return {"ref_edges": ref_edges[start], "phase_error": np.array(errors)[start],
            "early": decisions[start], "fine": codes[start]}


def run_loop(folder, ring=None, n_div=8, band=16, fine=8192, phase_error=200e-12,
             cycles=100, timing=None, steps_per_cycle=50):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ring = {**RING_DEFAULTS, **(ring or {})}
    timing = {**TIMING_DEFAULTS, **(timing or {})}
    for needed in (LOGIC, RING):
        if not needed.exists():
            raise FileNotFoundError(f"{needed} is missing, build it first")

    text, first_ref = deck(folder, ring, timing, n_div, band, fine, phase_error,
                           cycles, steps_per_cycle)
    (folder / "loop.cir").write_text(text)
    (folder / "loop.txt").unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    with open(folder / "loop.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.cir"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or not (folder / "loop.txt").exists():
        raise RuntimeError(f"ngspice failed, see {folder / 'loop.log'}")

    data = np.loadtxt(folder / "loop.txt", skiprows=1)
    report = analyse(data)
    report.update({"cpu": cpu, "wall": time.time() - wall, "points": len(data),
                   "frequency": ring_frequency(ring, band, fine)})
    return report


def summary(report):
    errors = report["phase_error"] * 1e12
    early = report["early"]
    lines = ["cycle  error_ps  early  fine"]
    for cycle, error in enumerate(errors):
        decision = int(early[cycle]) if cycle < len(early) else -1
        code = report["fine"][cycle] if cycle < len(report["fine"]) else -1
        lines.append(f"{cycle:5d}  {error:8.1f}  {decision:5d}  {code:4d}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--n", type=int, default=8)
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--fine", type=int, default=8192)
    parser.add_argument("--phase-error", type=float, default=200e-12)
    parser.add_argument("--cycles", type=int, default=100)
    parser.add_argument("--f0", type=float, default=RING_DEFAULTS["f0"])
    parser.add_argument("--kband", type=float, default=RING_DEFAULTS["kband"])
    parser.add_argument("--kfine", type=float, default=RING_DEFAULTS["kfine"])
    parser.add_argument("--tedge", type=float, default=RING_DEFAULTS["tedge"])
    parser.add_argument("--steps", type=int, default=50)
    args = parser.parse_args()

    ring = {"f0": args.f0, "kband": args.kband, "kfine": args.kfine, "tedge": args.tedge}
    report = run_loop(args.folder, ring, args.n, args.band, args.fine, args.phase_error,
                      args.cycles, steps_per_cycle=args.steps)
    print(summary(report))
    tail = report["early"][-32:]
    errors = report["phase_error"][-32:] * 1e12
    print(f"ring {report['frequency'] / 1e6:.3f} MHz, {report['points']} points, "
          f"cpu {report['cpu']:.1f} s, wall {report['wall']:.1f} s")
    print(f"last 32 cycles: {int(tail.sum())} early, error {errors.min():.1f} to "
          f"{errors.max():.1f} ps")


if __name__ == "__main__":
    sys.exit(main())

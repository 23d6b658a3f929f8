#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import measure  # noqa: E402
import behavioural_loop as model  # noqa: E402

LOGIC = ROOT / "build" / "cayfab_cosim.so"
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"

N_DIV = 8
REF_HZ = 25e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = N_DIV * REF_HZ
SUPPLY_OHMS = 0.5
OUTPUT_LOAD = "100f"
PHASE_LOAD = "15f"           # interpolator input, on the ring's unused odd phases
FIT_CODES = (6144, 10240)
SETTLE_CYCLES = 140
SETTLE_TOLERANCE = 20e-12
TRANSISTOR_CYCLES = 10
FIRST_ALIGNED_EDGE = 9       # reference edge that the first divided edge is aimed at, after the divider reset
START_ERROR = -40e-12        # divided clock early, so the first decisions are early and later flip
FIRST_REF_EDGE = 10e-9
ALIGNED = FIRST_REF_EDGE + FIRST_ALIGNED_EDGE * REF_PERIOD
MAX_STEP = "50p"             # idle start-up; edges are held to a few ps by the truncation-error control


class BenchError(Exception):
    pass


# RUNNING NGSPICE

def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(KIT_OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return cpu


# NETLIST

def cell_names(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))


def parent_includes(netlist):
    # Levels above the leaf cells are not listed in the configuration, so the bench
    # includes them from circuits/. ngspice resolves subcircuits in any order.
    cells = cell_names(netlist)
    parents = [path for path in sorted((ROOT / "circuits").glob("*.sp"))
               if cell_names(path) and not cell_names(path) & cells]
    return "".join(f".include {path}\n" for path in parents)


def bits(prefix, count):
    return " ".join(f"{prefix}{bit}" for bit in range(count))


def code_sources(prefix, count, code, vdd):
    return "".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (code >> bit) & 1 else 0}\n"
                   for bit in range(count))


def oscillator(vdd, ring_rst, div_rst, loaded=True):
    # Ring, its bias and DACs, and unless told otherwise the interpolators and the
    # divider, loaded as in the loop
    text = f"""vsupply supply 0 {vdd}
rsupply supply vdd {SUPPLY_OHMS}
xosc vdd {bits('band', 5)} {bits('fine', 14)} {ring_rst} d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 oscillator
"""
    if not loaded:
        return text + "".join(f"cphase{phase} d{phase} 0 {PHASE_LOAD}\n" for phase in range(0, 360, 45))
    return text + (f"xloads d0 d45 d90 d135 d180 d225 d270 d315 icopy n0 n1 {div_rst} div state0 state1 state2 "
                   f"{bits('p', 12)} vdd 0 phase_loads\n")


def release(name, node, at, vdd):
    # Start-up strobes arrive through a gate-sized source with 100 ps edges
    return (f"v{name} {name}_source 0 pwl(0 {vdd} {at:.4e} {vdd} {at + 100e-12:.4e} 0)\n"
            f"r{name} {name}_source {node} 1k\n")


# RING FIT

def ring_run(folder, header, netlist, band, fine, vdd, name, loaded=True):
    # Band-end runs see the ring at a quarter of the target frequency at the fast corner
    start = 2e-9
    stop = start + (20 if loaded else 50) / TARGET_HZ
    text = f"""cayfab ring in its loop loads
.include {header}
.include {netlist}
{parent_includes(netlist)}
{oscillator(vdd, 'ring_rst', 'div_rst', loaded)}
{release('ring_rst', 'ring_rst', start, vdd)}
{release('div_rst', 'div_rst', start - 1e-9, vdd)}
{code_sources('band', 5, band, vdd)}{code_sources('fine', 14, fine, vdd)}vn0 n0 0 0
vn1 n1 0 {vdd}
.options method=trap
.control
save v(d0) {'v(div)' if loaded else ''}
tran 5p {stop:.4e} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(d0) {'v(div)' if loaded else 'v(d0)'}
quit
.endc
.end
"""
    cpu = ngspice(folder, name, text)
    table = measure.read_table(folder / f"{name}.txt", ["time", "v(d0)"] + (["v(div)"] if loaded else []))
    edges = measure.edge_times(table["time"], table["v(d0)"], vdd / 2)
    div_edges = measure.edge_times(table["time"], table["v(div)"], vdd / 2) if loaded else [np.nan]
    if edges.size < 8:
        raise BenchError(f"{name}: ring made {edges.size} cycles in {stop * 1e9:.0f} ns")
    # Steady frequency after three start-up cycles, latency from release to the first divided edge
    frequency = (edges.size - 4) / (edges[-1] - edges[3])
    latency = div_edges[0] - (start + 50e-12)
    return frequency, latency, cpu


def fit_ring(folder, header, netlist, vdd, log):
    cpu = 0.0
    low, _, used = ring_run(folder, header, netlist, 0, 8192, vdd, "fit_band0", loaded=False)
    cpu += used
    high, _, used = ring_run(folder, header, netlist, 31, 8192, vdd, "fit_band31", loaded=False)
    cpu += used
    band = int(np.clip(np.rint((TARGET_HZ - low) / (high - low) * 31), 0, 31))
    log(f"fit: band 0 {low / 1e6:.2f} MHz, band 31 {high / 1e6:.2f} MHz, band {band} chosen")

    # The band guess assumes a linear band DAC, so step band until 200 MHz sits
    # inside the fine span
    for attempt in range(4):
        points = []
        for code in FIT_CODES:
            frequency, _, used = ring_run(folder, header, netlist, band, code, vdd, f"fit_b{band}_f{code}")
            cpu += used
            points.append((code, frequency))
        (code_a, f_a), (code_b, f_b) = points
        slope = (f_b - f_a) / (code_b - code_a)
        if slope <= 0:
            raise BenchError(f"fine gain is {slope:g} Hz per LSB at band {band}")
        fine = int(np.rint(code_a + (TARGET_HZ - f_a) / slope))
        log(f"fit: band {band}, {f_a / 1e6:.3f} MHz at fine {code_a}, {f_b / 1e6:.3f} MHz at fine {code_b}")
        if 1024 <= fine <= 15360:
            break
        band = int(np.clip(band + (1 if fine > 15360 else -1), 0, 31))
    else:
        raise BenchError(f"no band holds {TARGET_HZ / 1e6:.0f} MHz inside the fine span")

    # One more run at the lock code refines the code and gives the start latency
    measured_fine = fine
    frequency, latency, used = ring_run(folder, header, netlist, band, fine, vdd, "fit_lock")
    cpu += used
    fine = int(np.rint(fine + (TARGET_HZ - frequency) / slope))
    log(f"fit: {slope:.1f} Hz per LSB, {frequency / 1e6:.4f} MHz at fine {measured_fine}, "
        f"lock code {fine}, latency {latency * 1e9:.3f} ns")
    return {"band": band, "fine": fine, "slope": slope, "frequency": frequency,
            "measured_fine": measured_fine, "latency": latency, "cpu": cpu}


# SETTLING RUN

def settling_run(folder, fit, log):
    f_mid = fit["frequency"] + (8192 - fit["measured_fine"]) * fit["slope"]
    ring = {"f0": f_mid, "kband": 0.0, "kfine": fit["slope"] / f_mid}
    report = model.run_loop(folder / "settle", ring, N_DIV, fit["band"], fit["fine"],
                            200e-12, SETTLE_CYCLES)
    errors, early = report["phase_error"], report["early"].astype(int)
    times = report["ref_edges"]
    count = min(len(errors), len(early))
    errors, early, times = errors[:count], early[:count], times[:count]

    # The model's divider makes N cycles a period by construction
    table = measure.read_table(folder / "settle" / "loop.txt", ["time", "ref_l", "div_l", "clk"])
    ring_edges = measure.edge_times(table["time"], table["clk"], 0.6)
    div_edges = measure.edge_times(table["time"], table["div_l"], 0.6)
    lock = measure.lock_test(times, div_edges, ring_edges, early, N_DIV)
    settle = measure.settling_time(times - times[0], errors, SETTLE_TOLERANCE)
    log(f"settle: start {errors[0] * 1e12:.1f} ps, settled to {SETTLE_TOLERANCE * 1e12:.0f} ps "
        f"after {settle * 1e9:.1f} ns, last 32 cycles {lock.early_count} early, worst "
        f"{lock.worst_phase_error * 1e12:.1f} ps, cpu {report['cpu']:.1f} s")
    return {"lock": lock, "settle": settle, "errors": errors, "early": early,
            "fine": report["fine"][:count], "times": times, "cpu": report["cpu"]}


# TRANSISTOR LOOP

def logic_block(vdd, fit):
    din_list, dout_list = model.logic_ports("ref_d", "logic_rst_d", "early_d", "d0_d", "div_d",
                                            ["state0_d", "state1_d", "state2_d"])
    digital = (" ".join(f"band_d{bit}" for bit in range(5)) + " "
               + " ".join(f"fine_d{bit}" for bit in range(14)) + " n_d0 n_d1 div_rst_d comb_rst_d req_d "
               + " ".join(f"sel{output}_{bit}_d" for output in range(4) for bit in range(3)))
    analog = (bits("band", 5) + " " + bits("fine", 14) + " n0 n1 div_rst comb_rst req "
              + " ".join(f"sel{output}_{bit}" for output in range(4) for bit in range(3)))
    return f"""alogic_in [ref early logic_rst d0 div state0 state1 state2] [ref_d early_d logic_rst_d d0_d div_d state0_d state1_d state2_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
aregisters [{model.register_nodes()}] register_writes
.model register_writes d_source(input_file="registers.txt")
alogic [{din_list}] [{dout_list}] logic
.model logic d_cosim simulation="{LOGIC}" delay=500p
alogic_out [{digital}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""


def transistor_deck(header, netlist, fit, vdd, ring_start, stop, name):
    loads = "".join(f"cload{output} clk_out{output} 0 {OUTPUT_LOAD}\n" for output in range(4))
    phases = " ".join(f"p{phase}" for phase in range(12))
    selects = " ".join(f"sel{output}_{bit}" for output in range(4) for bit in range(3))
    outputs = " ".join(f"clk_out{output}" for output in range(4))
    fine_sum = " + ".join(f"{2 ** bit}*v(fine{bit})" for bit in range(12))
    first_edge = FIRST_REF_EDGE
    return f"""cayfab loop on transistors
.include {header}
.include {netlist}
{parent_includes(netlist)}
* REFERENCE THROUGH 50 OHM
vref ref_source 0 pulse(0 {vdd} {first_edge - 50e-12:.4e} 100p 100p {REF_PERIOD / 2 - 100e-12:.4e} {REF_PERIOD:.4e})
rref ref_source ref_in 50
xrefbuf ref_in ref vdd 0 refbuf

* OSCILLATOR, INTERPOLATORS AND DIVIDER
{oscillator(vdd, 'ring_rst', 'div_rst')}
{release('ring_rst', 'ring_rst', ring_start, vdd)}
* DETECTOR
xbbpd div ref early vdd 0 bbpd

* COMBINER
xcombiner {phases} {selects} req comb_rst {outputs} vdd 0 combiner
{loads}
* LOGIC
vlogic_rst logic_rst 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
{logic_block(vdd, fit)}
.options method=trap
.control
save v(ref) v(div) v(d0) v(early) {" ".join(f"v(fine{bit})" for bit in range(12))} {" ".join(f"v(clk_out{output})" for output in range(4))} i(vsupply)
tran 5p {stop:.4e} 0 {MAX_STEP}
let fine_code = ({fine_sum}) / {vdd}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(div) v(d0) v(early) fine_code v(clk_out0) v(clk_out1) v(clk_out2) v(clk_out3) i(vsupply)
quit
.endc
.end
"""


def transistor_run(folder, header, netlist, fit, vdd, log):
    ring_start = ALIGNED + START_ERROR - fit["latency"]
    # The tenth decision is registered on the falling edge half a period after its
    # reference edge, and fine is read 5 ns later.
    stop = ALIGNED + (TRANSISTOR_CYCLES - 0.5) * REF_PERIOD + 6e-9
    text = transistor_deck(header, netlist, fit, vdd, ring_start, stop, "transistor")
    model.cosim_ports.register_source(folder / "registers.txt",
                                      model.preset_writes(fit["band"], fit["fine"], N_DIV),
                                      FIRST_REF_EDGE, REF_PERIOD)
    cpu = ngspice(folder, "transistor", text)
    return analyse_transistor(folder, vdd, cpu, log)


def analyse_transistor(folder, vdd, cpu, log):
    names = ["time", "v(ref)", "v(div)", "v(d0)", "v(early)", "fine_code",
             "v(clk_out0)", "v(clk_out1)", "v(clk_out2)", "v(clk_out3)", "i(vsupply)"]
    table = measure.read_table(folder / "transistor.txt", names)
    time = table["time"]
    threshold = vdd / 2
    ref_edges = measure.edge_times(time, table["v(ref)"], threshold)
    ref_edges = ref_edges[ref_edges >= ALIGNED - REF_PERIOD / 4]
    div_edges = measure.edge_times(time, table["v(div)"], threshold)
    ring_edges = measure.edge_times(time, table["v(d0)"], threshold)
    ref_times, errors = measure.phase_error(ref_edges, div_edges)

    # Decisions are read where the logic registers them, on the falling reference edge,
    # and the fine code 5 ns later.
    falling = measure.edge_times(time, table["v(ref)"], threshold, rising=False)
    ref_times, errors = ref_times[:TRANSISTOR_CYCLES], errors[:TRANSISTOR_CYCLES]
    index = np.searchsorted(falling, ref_times)
    if ref_times.size < TRANSISTOR_CYCLES or index[-1] >= falling.size \
            or falling[index[-1]] + 5e-9 > time[-1]:
        raise BenchError(f"transistor run holds fewer than {TRANSISTOR_CYCLES} decisions")
    falling = falling[index]
    early = (np.interp(falling - 1e-9, time, table["v(early)"]) > threshold).astype(int)
    fine_before = np.rint(np.interp(falling - 1e-9, time, table["fine_code"])).astype(int)
    fine_after = np.rint(np.interp(falling + 5e-9, time, table["fine_code"])).astype(int)

    counts = measure.cycles_per_reference(ref_times, ring_edges)
    div_counts = measure.cycles_per_reference(div_edges, ring_edges)
    count_ok = bool(np.all(counts == N_DIV) and np.all(div_counts == N_DIV))

    sign_ok, offset = measure.correction_sign(errors, early, fine_before, fine_after)

    # Output figures over the last eight reference cycles
    window = (ref_times[1], ref_times[1] + 8 * REF_PERIOD)
    if window[1] + 0.5e-9 > time[-1]:
        raise BenchError("transistor run is too short for an eight-cycle window")
    # Half a ns either side keeps eight whole periods between the first and last points
    inside = (time >= window[0] - 0.5e-9) & (time <= window[1] + 0.5e-9)
    out3 = measure.edge_times(time[inside], table["v(clk_out3)"][inside], threshold)
    dj_600 = measure.tie_peak_to_peak(out3)
    spur = measure.spur_dbc(time[inside], table["v(clk_out0)"][inside], TARGET_HZ, REF_HZ)
    power = measure.power_mw(time, table["i(vsupply)"], vdd, *window)
    rates = {}
    for output in range(4):
        edges = measure.edge_times(time[inside], table[f"v(clk_out{output})"][inside], threshold)
        rates[output] = (edges.size - 1) / (edges[-1] - edges[0])

    log("transistor: cycle, phase error ps, early, fine before, fine after")
    for cycle in range(len(errors)):
        log(f"  {cycle:2d} {errors[cycle] * 1e12:8.1f} {early[cycle]} {fine_before[cycle]} {fine_after[cycle]}")
    log(f"transistor: ring cycles a reference period {counts.tolist()}, a divided period {div_counts.tolist()}")
    log("transistor: outputs " + ", ".join(f"{rates[o] / 1e6:.2f} MHz" for o in range(4))
        + f", cpu {cpu:.0f} s")
    log(f"transistor: detector offset {offset * 1e12:.1f} ps from the decisions")
    return {"count_ok": count_ok, "sign_ok": sign_ok, "offset": offset, "dj_600": dj_600, "spur": spur,
            "power": power, "errors": errors, "cpu": cpu, "rates": rates}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing, run make logic")
    spiceinit(folder)
    notes = open(folder / "loop_notes.txt", "w")

    def log(line):
        print(line)
        notes.write(line + "\n")
        notes.flush()

    fit = fit_ring(folder, header, netlist, vdd, log)
    settle = settling_run(folder, fit, log)
    transistor = transistor_run(folder, header, netlist, fit, vdd, log)

    locked = settle["lock"].locked and transistor["count_ok"] and transistor["sign_ok"]
    log(f"settling run locked {int(settle['lock'].locked)}, transistor count {int(transistor['count_ok'])}, "
        f"transistor sign {int(transistor['sign_ok'])}")
    summary = {"fit": {key: value for key, value in fit.items()},
               "settle": {"locked": settle["lock"].locked, "settle_ns": settle["settle"] * 1e9,
                          "errors_ps": (settle["errors"] * 1e12).tolist(),
                          "early": settle["early"].tolist(), "fine": settle["fine"].tolist(),
                          "cpu_s": settle["cpu"]},
               "transistor": {"count_ok": transistor["count_ok"], "sign_ok": transistor["sign_ok"],
                              "errors_ps": (transistor["errors"] * 1e12).tolist(),
                              "cpu_s": transistor["cpu"]}}
    (folder / "loop_summary.json").write_text(json.dumps(summary, indent=1))

    print(f"locked = {int(locked)}")
    print(f"settle_ns = {settle['settle'] * 1e9:.2f}")
    print(f"dj_600_ps = {transistor['dj_600'] * 1e12:.2f}")
    print(f"spur_200_dbc = {transistor['spur']:.2f}")
    print(f"power_mw = {transistor['power']:.3f}")
    print(f"transistor_cpu_s = {transistor['cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import measure  # noqa: E402
import cosim_ports  # noqa: E402
import fine_lines  # noqa: E402

BUILD = ROOT / "build"
LOGIC = BUILD / "cayfab_cosim.so"
PORT_BUFFER = "sg13g2_buf_1"   # what the flow's buffer_ports places on every output

N_DIV = 8
REF_HZ = 25e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = N_DIV * REF_HZ
SUPPLY_OHMS = 0.5
OUTPUT_LOAD = "100f"
WIRE_LOAD = "10f"            # route of about 60 um from the logic to an analog input
FINE_BITS = 14
PROP_BITS = 8
FINE_MID = 1 << (FINE_BITS - 1)
FINE_SPAN = (1024, (1 << FINE_BITS) - 1024)   # lock codes accepted from the fit
FIT_CODE = FINE_MID - 2048
FIT_LSB = 25e-6              # first guess only, the loop fits gave 19.5 to 22.3 ppm
SECANT_SPAN = 1024           # least code span of the fitted slope
RATIOS = (1, 2, 3, 4)        # reset values of ratio0 to ratio3
OUTPUT_RATIOS = {1: 1.0, 2: 1.5, 3: 2.0, 4: 3.0}
RATE_TOLERANCE = 1e-3
MAX_STEP = "50p"             # ring frequency within 2e-4 of a 25 ps run; every run of the bench uses it
# trtol stays at the 1 that ngspice forces on XSPICE decks, and the runs without XSPICE
# take it too. A 110 ns slice of the ten-cycle deck at tt with xtrtol=7 took 0.54 of the
# CPU, but moved the ring period by +2.9 ps, the d0 edges by up to 62 ps and the phase
# errors at the first two decisions by +27 and +50 ps. A tenth of their margins is
# 0.025 ps (the tracking gear's Kp of 3 LSB), 4 ps (dj_600) and 1.2 ps (the aimed error).
TRTOL = 1
BAND_END_CYCLES = 4          # the band ends only pick the first band, so a period past the release serves
CODE_CYCLES = 20            # the ring's period still drifts by about 1 ps 70 ns after its release at fast
BAND_END_LIMIT = 300e-9      # four cycles of band 0 at the slow corner take about 55 ns

# START-UP
# Reference edges are counted from FIRST_REF. The chip reset is released on the falling
# edge before edge 2, the first register write is on edge 4 and ctrl.enable on edge 7.
# With band_override and fine_preset set, the logic loads the codes on the edge after
# the enable (fine on the falling edge after it) and holds the ring for its bias state
# of 32 edges. It then releases the ring, releases the divider two edges later and
# closes the loop two edges after that. Every edge up to the divider's release comes
# every 1 ns, which halves the 90 ns held start of 2 ns edges. The first divided edge
# lands near the next edge, and the decisions from the one after it on are aimed from a
# short alignment run. The loop could close on the
# first divided edge, but the interpolators' delay settles for some 100 ns after the
# ring's release (44 ps peak to peak in the window at slow when it did), so the ring
# runs for a whole reference period more.
FIRST_REF = 10e-9
FAST_PERIOD = 1e-9
ENABLE_EDGE = 7
BIAS_CYCLES = 32
RING_RELEASE = ENABLE_EDGE + 1 + BIAS_CYCLES
DIVIDER_RELEASE = RING_RELEASE + 2
FIRST_DECISION = DIVIDER_RELEASE + 2
FAST_EDGES = DIVIDER_RELEASE + 1
# The DAC inputs take the preset codes from the start until the second rising edge after
# the fine load, by which the logic drives the same codes. The logic's fine code reaches
# the DACs about 430 ps after the falling edge, too close to the next rising edge of
# 1 ns edges. The run thus starts from DACs and bias settled at the codes, as the chip's
# 1.28 us bias state leaves them, and the bias state needs no length of its own in the
# bench.
PRESET_HOLD_EDGE = ENABLE_EDGE + 3
TRANSISTOR_CYCLES = 10
TRACKING_KP = 3              # half of kp_track at reset (6), the step either way from the mean code, LSB
START_ERROR = -12e-12        # from the decision point, divided clock early, so the first decisions are early
CROSSING_CYCLES = 4.5        # a ring that walks carries the phase error through zero near mid-record
MAX_START_ERROR = 100e-12
LOGIC_DELAY = 300e-12        # clock to output of the logic's flops
DETECTOR_BUFFER = 82.5e-12    # reference buffer's delay in the tt alignment run
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SETTLE_CYCLES = 320          # a 200 ps start settles in about 140 cycles of the tracking gear
SETTLE_TOLERANCE = 20e-12
TRACKING_GEAR = 2
PERIOD_TOLERANCE = 1e-12
DELAY_TOLERANCE = 2e-12


class BenchError(Exception):
    pass


RUN_CPU = []                 # (deck, CPU seconds) of every ngspice run, in order


# RUNNING NGSPICE

def kit():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, point it at the folder that holds ihp-sg13g2")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not path.is_dir():
        raise BenchError(f"PDK_ROOT holds no ihp-sg13g2 ({path})")
    return path


def spiceinit(folder, trtol=TRTOL):
    # ngspice drops trtol to 1 in a deck with XSPICE devices unless xtrtol is set, so
    # every run sets both, and the runs without XSPICE step the ring as the loop does
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", f"set xtrtol={trtol}"]
    lines += [f"osdi {path}" for path in sorted((kit() / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text, stops=False):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    # The run's own CPU, from its own wait, so that two runs at once each keep theirs
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    RUN_CPU.append((name, cpu))
    text = (folder / f"{name}.log").read_text(errors="replace")
    # A run with a stop condition is interrupted when the condition is met, and only then
    stopped = stops and re.search(r"condition met: stop", text)
    if process.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.MULTILINE) \
            or ("simulation interrupted" in text and not stopped) or "aborted" in text:
        raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return cpu


# NETLIST

def cell_names(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))


def parent_paths(netlist):
    # Levels above the leaf cells are not listed in the configuration, so the bench
    # includes them from circuits/. ngspice resolves subcircuits in any order.
    cells = cell_names(netlist)
    return [path for path in sorted((ROOT / "circuits").glob("*.sp"))
            if cell_names(path) and not cell_names(path) & cells]


def parent_includes(netlist):
    return "".join(f".include {path}\n" for path in parent_paths(netlist))


def kit_cells(folder, names):
    # Only the cells in use are copied, the models come with the corner's header
    library = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{library} has no cell {name}")
        blocks.append(match.group(0))
    path = folder / "kit_cells.sp"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


def bits(prefix, count):
    return " ".join(f"{prefix}{bit}" for bit in range(count))


def code_ties(prefix, count, code):
    # A tied bit sits on the loaded supply, as a buffer's output would
    return "".join(f"r{prefix}{bit} {prefix}{bit} {'vdd' if (code >> bit) & 1 else '0'} 1\n"
                   for bit in range(count))


def line_ties(code, prop):
    # The fine DAC's decoded lines at an integral and proportional code, tied as code_ties
    return "".join(f"r{line} {line} {'vdd' if level else '0'} 1\n"
                   for line, level in fine_lines.levels(code, prop).items())


def supply(vdd):
    return f"vsupply supply 0 {vdd}\nrsupply supply vdd {SUPPLY_OHMS}\n"


def oscillator(en, ring_rst, div_rst):
    text = (f"xoscillator {en} {bits('band', 5)} {' '.join(fine_lines.LINES)} {ring_rst} "
            f"d0 d45 d90 d135 d180 d225 d270 d315 icopy vdd 0 oscillator\n")
    return text + (f"xloads d0 d45 d90 d135 d180 d225 d270 d315 icopy n0 n1 {div_rst} div "
                   f"state0 state1 state2 {bits('p', 12)} vdd 0 phase_loads\n")


def combiner(rst):
    selects = " ".join(f"sel{output}_{bit}" for output in range(4) for bit in range(3))
    outputs = " ".join(f"clk_out{output}" for output in range(4))
    text = (f"vcombiner vdd vdd_combiner 0\n"
            f"xcombiner {bits('p', 12)} {selects} req {rst} {outputs} vdd_combiner 0 combiner\n")
    return text + "".join(f"cload{output} clk_out{output} 0 {OUTPUT_LOAD}\n" for output in range(4))


def release(name, node, at, vdd):
    # Start-up strobes of the fit runs arrive through a gate-sized source with 100 ps edges
    return (f"v{name} {name}_source 0 pwl(0 {vdd} {at:.4e} {vdd} {at + 100e-12:.4e} 0)\n"
            f"r{name} {name}_source {node} 1k\n")


def reference(edges, vdd, fast=0):
    # Through 50 ohm with 100 ps edges. Each edge is high for half its period, and the
    # last fast edge for half a fast period.
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else edge + REF_PERIOD
        if index < fast:
            following = min(following, edge + FAST_PERIOD)
        fall = (edge + following) / 2
        points += [(edge - 50e-12, 0.0), (edge + 50e-12, vdd), (fall - 50e-12, vdd), (fall + 50e-12, 0.0)]
    pairs = " ".join(f"{time:.6e} {value}" for time, value in points)
    return (f"vref ref_source 0 pwl({pairs})\n"
            "rref ref_source ref_in 50\n"
            "xrefbuf ref_in ref vdd 0 refbuf\n")


# REGISTER WRITES

REGISTERS = {"ctrl": 0x0, "n_sel": 0x1, "ratio0": 0x2, "band_override": 0xC, "fine_preset": 0xD}


def writes(band, fine):
    # The ratio write makes the logic toggle req, as it does again when the outputs start
    return [(ENABLE_EDGE - 3, "band_override", 0x20 | band),
            (ENABLE_EDGE - 2, "fine_preset", 0x8000 | fine),
            (ENABLE_EDGE - 1, "ratio0", RATIOS[0]),
            (ENABLE_EDGE, "ctrl", 1)]


def register_source(edges, schedule):
    """d_source rows for rst, reg_write, reg_addr[3:0], reg_wdata[15:0] and the preset
    hold. A write is set up a quarter period ahead of its edge and removed a quarter
    period after it."""
    release_time = (edges[1] + edges[2]) / 2
    hold_time = edges[PRESET_HOLD_EDGE]
    changes = [(0.0, 0, 0, 0), (release_time, 0, 0, 0), (hold_time, 0, 0, 0)]
    for edge_index, register, value in schedule:
        quarter = (edges[edge_index + 1] - edges[edge_index]) / 4
        changes += [(edges[edge_index] - quarter, 1, REGISTERS[register], value), (edges[edge_index] + quarter, 0, 0, 0)]
        if not release_time < edges[edge_index] - quarter < edges[edge_index] + quarter < hold_time:
            raise BenchError(f"the {register} write falls outside the chip reset's release and the preset hold")
    lines = []
    for time, strobe, address, value in sorted(changes):
        states = [int(time < release_time), strobe] + [(address >> bit) & 1 for bit in range(4)]
        states += [(value >> bit) & 1 for bit in range(16)] + [int(time < hold_time)]
        lines.append(f"{time:.6e} " + " ".join(f"{state}s" for state in states))
    return "\n".join(lines) + "\n"


# LOGIC

DIGITAL_INPUTS = ([("clk_ref", "ref"), ("early", "early"), ("clk_ring", "d0"), ("div", "div")]
                  + [(f"din.state[{bit}]", f"state{bit}") for bit in range(3)])
CONTROLS = (["bias_en", "ring_rst"] + [f"band[{bit}]" for bit in range(5)] + fine_lines.LINES
            + ["n[0]", "n[1]", "div_rst", "comb_rst", "req"]
            + [f"sel{output}[{bit}]" for output in range(4) for bit in range(3)])
RESET_HIGH = ("ring_rst", "div_rst", "comb_rst")
# fine_int and fine_prop reach no analog input, they are probed for the record
CODES = [f"fine_int[{bit}]" for bit in range(FINE_BITS)] + [f"fine_prop[{bit}]" for bit in range(PROP_BITS)]
PROBES = (CONTROLS + CODES + ["locked"] + [f"status.state[{bit}]" for bit in range(4)]
          + [f"gear[{bit}]" for bit in range(2)])


def node_name(signal):
    # band[3] -> band3, fine_int[3] -> fine_int3, sel2[1] -> sel2_1, status.state[0] -> seq_state0.
    # fine_prop keeps its prefix, because the DAC's lines prop0 to prop7 are nodes of their own.
    signal = signal.replace("status.state", "seq_state")
    match = re.fullmatch(r"(\w+)\[(\d+)\]", signal)
    if not match:
        return signal
    name, bit = match.groups()
    return f"{name}_{bit}" if name.startswith("sel") else f"{name}{bit}"


def logic_block(folder, vdd, edges, schedule, band, fine):
    (folder / "registers.txt").write_text(register_source(edges, schedule))
    mapping = {signal: f"{node}_d" for signal, node in DIGITAL_INPUTS}
    mapping["rst"] = "rst_d"
    mapping["reg_write"] = "reg_write_d"
    mapping.update({f"reg_addr[{bit}]": f"reg_addr{bit}_d" for bit in range(4)})
    mapping.update({f"reg_wdata[{bit}]": f"reg_wdata{bit}_d" for bit in range(16)})
    mapping.update({signal: f"{node_name(signal)}_q" for signal in PROBES})
    din_list, dout_list = cosim_ports.node_lists(BUILD, mapping)

    register_nodes = " ".join(["rst_d", "reg_write_d"] + [f"reg_addr{bit}_d" for bit in range(4)]
                              + [f"reg_wdata{bit}_d" for bit in range(16)] + ["hold_d"])
    analog_in = " ".join(node for _, node in DIGITAL_INPUTS)
    digital_in = " ".join(f"{node}_d" for _, node in DIGITAL_INPUTS)
    # The bias runs from the start, so bias_en is only watched
    driven = [signal for signal in CONTROLS if signal != "bias_en"]
    # d_cosim holds every output at 0 until its first time step, so at the operating
    # point the ring ran free into a combiner out of reset and no solution was found.
    # The outputs that reset high take the chip reset as the logic's asynchronous
    # reset does while rst is high.
    # The DAC inputs take the preset codes while the preset hold is high, the
    # proportional code 0
    sources = {signal: f"{node_name(signal)}_q" for signal in driven}
    sources.update({signal: f"{signal}_r" for signal in RESET_HIGH})
    reset_gates = "".join(f"areset_{signal} [{signal}_q rst_d] {signal}_r reset_or\n" for signal in RESET_HIGH)
    reset_gates += "ahold_inverse hold_d hold_b reset_not\n"
    held = {f"band[{bit}]": (band >> bit) & 1 for bit in range(5)} | fine_lines.levels(fine, 0)
    for signal, level in held.items():
        node = node_name(signal)
        sources[signal] = f"{node}_r"
        reset_gates += (f"ahold_{node} [{node}_q hold_d] {node}_r reset_or\n" if level
                        else f"ahold_{node} [{node}_q hold_b] {node}_r reset_and\n")
    text = f"""aregisters [{register_nodes}] registers
.model registers d_source input_file="registers.txt"
asense [{analog_in}] [{digital_in}] sense
.model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
alogic [{din_list}] [{dout_list}] logic
.model logic d_cosim simulation="{LOGIC}" delay={LOGIC_DELAY:.3e}
{reset_gates}.model reset_or d_or rise_delay=1p fall_delay=1p
.model reset_and d_and rise_delay=1p fall_delay=1p
.model reset_not d_inverter rise_delay=1p fall_delay=1p
adrive [{' '.join(sources[signal] for signal in driven)}] [{' '.join(f'{node_name(signal)}_drive' for signal in driven)}] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
aprobe [{' '.join(f'{node_name(signal)}_q' for signal in PROBES)}] [{' '.join(f'{node_name(signal)}_p' for signal in PROBES)}] probe
.model probe dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
"""
    # Port buffers and their routes
    for signal in driven:
        node = node_name(signal)
        text += f"xport_{node} {node} {node}_drive vdd 0 {PORT_BUFFER}\ncwire_{node} {node} 0 {WIRE_LOAD}\n"
    return text


# RING FIT

def cycle_counter(cycles, vdd):
    # Ripple counter of the ring's rising edges on d0, read through a bridge with no load.
    # Its output rises at the given count, and the run stops there.
    stages = max(1, int(cycles).bit_length())
    text = "acount_sense [d0] [count_clock0] count_sense\n"
    text += f".model count_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p\n"
    for stage in range(stages):
        text += (f"acount{stage} count_b{stage} count_clock{stage} null null count{stage} count_b{stage} count_flop\n"
                 f"acount_next{stage} count{stage} count_clock{stage + 1} count_not\n")
    ones = [f"count{bit}" for bit in range(stages) if (cycles >> bit) & 1]
    if len(ones) == 1:
        text += f"acount_done {ones[0]} count_done_d count_buffer\n"
    else:
        text += f"acount_done [{' '.join(ones)}] count_done_d count_and\n"
    return text + """.model count_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model count_not d_inverter rise_delay=1p fall_delay=1p
.model count_and d_and rise_delay=1p fall_delay=1p
.model count_buffer d_buffer rise_delay=1p fall_delay=1p
acount_bridge [count_done_d] [count_done] count_bridge
.model count_bridge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
"""


def loaded_ring(title, header, netlist, band, fine, vdd, start, devices=""):
    """Deck up to its control block: the ring at fixed codes with every load it sees in
    the loop (interpolators, divider, and the combiner with its output loads) on the
    loop's own supply, released at start, with the combiner released 3 ns later."""
    loads = (combiner("comb_rst") + release("comb_rst", "comb_rst", start + 3e-9, vdd)
             + f"vreq req_source 0 pwl(0 0 {start + 6e-9:.4e} 0 {start + 6.1e-9:.4e} {vdd})\n"
             + "rreq req_source req 1k\n"
             + "".join(code_ties(f"sel{output}_", 3, ratio) for output, ratio in enumerate(RATIOS)))
    return f"""{title}
.include {header}
.include {netlist}
{parent_includes(netlist)}
{supply(vdd)}
{oscillator('vdd', 'ring_rst', '0')}
{release('ring_rst', 'ring_rst', start, vdd)}
{loads}{devices}{code_ties('band', 5, band)}{line_ties(fine, 0)}rn0 n0 0 1
rn1 n1 vdd 1
.options method=trap trtol={TRTOL}
"""


def ring_run(folder, header, netlist, band, fine, vdd, name, cycles=16, limit=None):
    # With a limit the run stops at the ring's cycles-th rising edge, or at the limit
    start = 2e-9
    stop = start + (cycles / TARGET_HZ if limit is None else limit)
    counter = cycle_counter(cycles, vdd) if limit is not None else ""
    text = loaded_ring("cayfab ring in its loop loads", header, netlist, band, fine, vdd, start, counter) + f""".control
save v(d0) i(vcombiner){' v(count_done)' if limit is not None else ''}
{'stop when v(count_done) > 0.5' if limit is not None else ''}
tran 5p {stop:.4e} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(d0) i(vcombiner)
quit
.endc
.end
"""
    cpu = ngspice(folder, name, text, stops=limit is not None)
    table = measure.read_table(folder / f"{name}.txt", ["time", "v(d0)", "i(vcombiner)"])
    edges = measure.edge_times(table["time"], table["v(d0)"], vdd / 2)
    edges = edges[edges > start]
    if edges.size < (cycles - 1 if limit is not None else 10):
        raise BenchError(f"{name}: ring made {edges.size} cycles in {(table['time'][-1] - start) * 1e9:.0f} ns")
    # Frequency over the second half, where the ring has settled, and the combiner's
    # mean current over the same whole ring cycles
    late = edges[edges.size // 2:]
    frequency = (late.size - 1) / (late[-1] - late[0])
    current = measure.power_mw(table["time"], -table["i(vcombiner)"], 1.0, late[0], late[-1]) * 1e-3
    return frequency, edges, cpu, current


def fit_ring(folder, header, netlist, vdd, log):
    cpu = 0.0
    # Band 0 runs near 60 MHz at the fast corner, so the band ends stop by count. The two
    # runs share nothing and run at once, which takes the shorter off the bench's time.
    with ThreadPoolExecutor(2) as pool:
        ends = [pool.submit(ring_run, folder, header, netlist, band, FINE_MID, vdd, f"fit_band{band}",
                            cycles=BAND_END_CYCLES, limit=BAND_END_LIMIT) for band in (0, 31)]
        (low, _, used_low, _), (high, _, used_high, _) = [end.result() for end in ends]
    band = int(np.clip(np.rint((TARGET_HZ - low) / (high - low) * 31), 0, 31))
    log(f"fit: band 0 {low / 1e6:.2f} MHz, band 31 {high / 1e6:.2f} MHz, band {band} chosen, "
        f"cpu {used_low:.0f} and {used_high:.0f} s")
    cpu += used_low + used_high

    # The band guess assumes a linear band DAC, so step band until the target sits
    # well inside the fine span
    code_a = FIT_CODE
    for attempt in range(4):
        f_a, edges, used, current = ring_run(folder, header, netlist, band, code_a, vdd, f"fit_b{band}_f{code_a}",
                                             cycles=CODE_CYCLES)
        cpu += used
        guess = code_a + (TARGET_HZ - f_a) / (FIT_LSB * f_a)
        log(f"fit: band {band}, {f_a / 1e6:.4f} MHz at fine {code_a}, guess {guess:.0f}, "
            f"combiner {current * 1e3:.3f} mA, cpu {used:.0f} s")
        if FINE_SPAN[0] <= guess <= FINE_SPAN[1]:
            break
        step = max(1, int(abs(guess - FINE_MID) * FIT_LSB / 0.055))
        band = int(np.clip(band + (step if guess > FINE_MID else -step), 0, 31))
    else:
        raise BenchError(f"no band holds {TARGET_HZ / 1e6:.0f} MHz inside the fine span")

    # The slope comes from the guessed code, where the DAC's local gain holds, unless
    # that lies too close to the first code
    if abs(guess - code_a) >= SECANT_SPAN:
        code_b = int(np.rint(guess))
    else:
        code_b = code_a + (2 * SECANT_SPAN if guess < FINE_MID else -2 * SECANT_SPAN)
    f_b, _, used, _ = ring_run(folder, header, netlist, band, code_b, vdd, f"fit_b{band}_f{code_b}", cycles=CODE_CYCLES)
    cpu += used
    slope = (f_b - f_a) / (code_b - code_a)
    if slope <= 0:
        raise BenchError(f"fine gain is {slope:g} Hz per LSB at band {band}")
    fine = int(np.rint(code_b + (TARGET_HZ - f_b) / slope))
    log(f"fit: band {band}, {f_b / 1e6:.4f} MHz at fine {code_b}, {slope:.1f} Hz per LSB, lock code {fine}, "
        f"cpu {used:.0f} s")
    predicted, f_c = code_b, f_b

    # A slope taken away from the lock code misses the DAC's local gain by some per
    # cent, so a run at the predicted code takes out what the straight line missed
    if abs(fine - code_b) > SECANT_SPAN:
        predicted = fine
        f_c, _, used, _ = ring_run(folder, header, netlist, band, predicted, vdd, f"fit_b{band}_f{predicted}",
                                   cycles=CODE_CYCLES)
        cpu += used
        fine = int(np.rint(predicted + (TARGET_HZ - f_c) / slope))
        log(f"fit: {f_c / 1e6:.4f} MHz at fine {predicted}, lock code {fine}, cpu {used:.0f} s")

    periods = np.diff(edges)
    settle = measure.settling_time(edges[1:] - edges[0], periods - periods[-8:].mean(), PERIOD_TOLERANCE)
    log(f"fit: ring period from release settled to {PERIOD_TOLERANCE * 1e12:.0f} ps after "
        f"{settle * 1e9:.1f} ns, cpu {cpu:.0f} s")
    return {"band": band, "fine": fine, "slope": slope, "f_a": f_a, "code_a": code_a,
            "f_c": f_c, "code_c": predicted,
            "band0_hz": low, "band31_hz": high,
            "f_b": f_b, "code_b": code_b, "combiner_ma": current * 1e3, "fit_period_settle_ns": settle * 1e9,
            "cpu": cpu}


# TRANSISTOR LOOP

def reference_edges(count):
    # Fast edges up to the divider's release, then the 25 MHz reference
    edges = [FIRST_REF + index * FAST_PERIOD for index in range(min(count, FAST_EDGES))]
    while len(edges) < count:
        edges.append(edges[-1] + REF_PERIOD)
    return edges


def aligned_edges(align, count):
    """Reference edges of the ten-cycle run. Up to the first divided edge they are the
    nominal ones. The edge that closes the loop is aimed at the second divided edge of
    the alignment run, START_ERROR early of the detector's decision point in the loop,
    behind the reference buffer's delay. The edges after it are set from the ring's walk
    over the first divided period, so that the walk carries the phase error through the
    decision point near the middle of the record."""
    edges = reference_edges(FIRST_DECISION)
    second, delay, walk = align["second"], align["buffer_delay"], align["walk"]
    point, turn = align["decision_point"], align["kp_walk"]
    edges.append(second - point - START_ERROR - delay)
    # An early decision slows the ring by Kp, so the phase moves late unless the ring
    # runs faster than that
    if walk > -turn:
        start = START_ERROR - CROSSING_CYCLES * max(walk, 0.0)
    else:
        start = -START_ERROR - CROSSING_CYCLES * walk
    start = float(np.clip(start, -MAX_START_ERROR, MAX_START_ERROR))
    edges.append(second + REF_PERIOD + walk - point - start - delay)
    while len(edges) < count:
        edges.append(edges[-1] + REF_PERIOD)
    if min(np.diff(edges)) < FAST_PERIOD * 0.99:
        raise BenchError("the aimed reference edges come closer than the fast period")
    return edges, start


def fine_load(edges):
    # Band loads on the edge after the enable and fine on the falling edge after it
    return edges[ENABLE_EDGE + 1] + FAST_PERIOD / 2


def transistor_deck(folder, header, netlist, vdd, band, fine, edges, stop, name, trtol=TRTOL):
    schedule = writes(band, fine)
    codes = " ".join(f"{node_name(signal)}_p" for signal in PROBES)
    # fine_code is the fine DAC's total, int + prop
    fine_code = " + ".join([f"{2 ** bit}*v(fine_int{bit}_p)" for bit in range(FINE_BITS)]
                           + [f"{2 ** bit}*v(fine_prop{bit}_p)" for bit in range(PROP_BITS)])
    band_code = " + ".join(f"{2 ** bit}*v(band{bit}_p)" for bit in range(5))
    state_code = " + ".join(f"{2 ** bit}*v(seq_state{bit}_p)" for bit in range(4))
    gear_code = " + ".join(f"{2 ** bit}*v(gear{bit}_p)" for bit in range(2))
    outputs = " ".join(f"v(clk_out{output})" for output in range(4)) + " i(vcombiner)"
    return f"""cayfab loop on transistors
.include {header}
.include {netlist}
{parent_includes(netlist)}.include {folder / 'kit_cells.sp'}

* SUPPLY AND REFERENCE
{supply(vdd)}
{reference(edges, vdd, FAST_EDGES)}
* OSCILLATOR, INTERPOLATORS AND DIVIDER
{oscillator('vdd', 'ring_rst', 'div_rst')}
* DETECTOR
xbbpd div ref early vdd 0 bbpd

* COMBINER
{combiner('comb_rst')}
* LOGIC
{logic_block(folder, vdd, edges, schedule, band, fine)}
.options method=trap trtol={trtol}
.control
save v(ref) v(div) v(d0) v(early) {outputs} i(vsupply) {' '.join(f'v({node})' for node in codes.split())}
tran 5p {stop:.4e} 0 {MAX_STEP}
let fine_code = {fine_code}
let band_code = {band_code}
let state_code = {state_code}
let gear_code = {gear_code}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(ref) v(div) v(d0) v(early) {outputs} i(vsupply) fine_code band_code state_code gear_code v(locked_p) v(ring_rst_p) v(div_rst_p) v(comb_rst_p) v(req_p)
quit
.endc
.end
"""


def read_loop(folder, name):
    names = ["time", "v(ref)", "v(div)", "v(d0)", "v(early)", "i(vsupply)", "fine_code", "band_code",
             "state_code", "gear_code", "v(locked_p)", "v(ring_rst_p)", "v(div_rst_p)", "v(comb_rst_p)",
             "v(req_p)"]
    names += [f"v(clk_out{output})" for output in range(4)] + ["i(vcombiner)"]
    return measure.read_table(folder / f"{name}.txt", names)


def release_time(table, name):
    falls = measure.edge_times(table["time"], table[f"v({name}_p)"], 0.5, rising=False)
    if falls.size == 0:
        raise BenchError(f"{name} is never released")
    return float(falls[0])


def check_preset(table, edges, band, fine):
    # The logic must drive the preset codes by the end of the preset hold, or the DACs
    # step when it ends
    at = edges[PRESET_HOLD_EDGE] - 0.1e-9
    codes = (int(np.rint(np.interp(at, table["time"], table["band_code"]))),
             int(np.rint(np.interp(at, table["time"], table["fine_code"]))))
    if codes != (band, fine):
        raise BenchError(f"the logic drives band {codes[0]}, fine {codes[1]} at the end of the preset hold, "
                         f"not the preset band {band}, fine {fine}")


def first_divided(table, edges, vdd):
    # Divided edges after the divider's release, and the reference buffer's delay on the
    # edge that releases it
    time = table["time"]
    div = measure.edge_times(time, table["v(div)"], vdd / 2)
    div = div[div > release_time(table, "div_rst")]
    ref = measure.edge_times(time, table["v(ref)"], vdd / 2)
    release_edge = edges[DIVIDER_RELEASE]
    delay = float(ref[ref > release_edge][0] - release_edge)
    return div, delay


def align_run(folder, header, netlist, fit, vdd, log):
    # The ten-cycle run's own start, combiner and all, up to its second divided edge.
    # It gives the first two divided edges, the reference buffer's delay on the edge
    # that releases the divider, and the second divided edge's shape and supply for the
    # detector's decision point.
    edges = reference_edges(FIRST_DECISION + 1)
    stop = edges[-1] + 5e-9
    text = transistor_deck(folder, header, netlist, vdd, fit["band"], fit["fine"], edges, stop, "align")
    cpu = ngspice(folder, "align", text)
    table = read_loop(folder, "align")
    check_preset(table, edges, fit["band"], fit["fine"])
    div, delay = first_divided(table, edges, vdd)
    if div.size < 2:
        raise BenchError("alignment run: fewer than two divided edges after the divider's release")
    point, used = decision_point(folder, header, netlist, vdd, table, float(div[1]), delay, log)
    align = {"first": float(div[0]), "second": float(div[1]), "buffer_delay": delay,
             "walk": float(div[1] - div[0] - REF_PERIOD), "decision_point": point,
             "kp_walk": TRACKING_KP * fit["slope"] / TARGET_HZ * REF_PERIOD, "cpu": cpu + used}
    log(f"align: first divided edge {(div[0] - edges[FIRST_DECISION - 1]) * 1e9:+.3f} ns from its nominal "
        f"reference edge, walk {align['walk'] * 1e12:+.1f} ps a reference period against "
        f"{align['kp_walk'] * 1e12:.1f} ps for Kp, reference buffer {delay * 1e12:.1f} ps, cpu {cpu:.0f} s")
    return align


# DECISION POINT

DECISION_ERRORS = np.arange(-40e-12, 12e-12, 2e-12)
REPLAY_SPAN = 3e-9


def decision_point(folder, header, netlist, vdd, table, div_edge, buffer_delay, log, flat=False):
    """Phase error at which the detector turns from early to late on a divided edge of
    a loop run. Copies of the reference buffer and the detector see the recorded
    divided edge and loop supply, each with its reference edge at one of
    DECISION_ERRORS through the loop's 50 ohm."""
    time = table["time"]
    near = (time >= div_edge - REPLAY_SPAN) & (time <= div_edge + REPLAY_SPAN)
    offset = 1e-9 - time[near][0]
    supply_node = vdd + SUPPLY_OHMS * table["i(vsupply)"] * (not flat)

    def replay(values):
        points = " ".join(f"{moment + offset:.6e} {value:.6f}" for moment, value in zip(time[near], values[near]))
        return f"pwl(0 {values[near][0]:.6f} {points})"

    crossing = div_edge + offset
    text = [f"cayfab detector on a divided edge of the loop\n.include {header}\n.include {netlist}\n",
            f"vdd vdd 0 {replay(supply_node)}\n", f"vdiv div 0 {replay(table['v(div)'])}\n"]
    for index, error in enumerate(DECISION_ERRORS):
        at = crossing - error - buffer_delay
        text.append(f"vref{index} ref_source{index} 0 pwl(0 0 {at - 50e-12:.6e} 0 {at + 50e-12:.6e} {vdd})\n"
                    f"rref{index} ref_source{index} ref_in{index} 50\n"
                    f"xrefbuf{index} ref_in{index} ref{index} vdd 0 refbuf\n"
                    f"xbbpd{index} div ref{index} early{index} vdd 0 bbpd\n")
    columns = ["v(div)"] + [f"v(ref{index})" for index in range(DECISION_ERRORS.size)] \
        + [f"v(early{index})" for index in range(DECISION_ERRORS.size)]
    text.append(f""".options method=trap trtol={TRTOL}
.control
tran 2p {crossing + 2e-9:.4e} 0 5p
set wr_singlescale
set wr_vecnames
wrdata decision.txt {' '.join(columns)}
quit
.endc
.end
""")
    cpu = ngspice(folder, "decision", "".join(text))
    result = measure.read_table(folder / "decision.txt", ["time"] + columns)
    div = measure.edge_times(result["time"], result["v(div)"], vdd / 2)
    div = div[np.argmin(abs(div - crossing))]
    errors, early = [], []
    for index in range(DECISION_ERRORS.size):
        errors.append(div - measure.edge_times(result["time"], result[f"v(ref{index})"], vdd / 2)[0])
        early.append(result[f"v(early{index})"][-1] > vdd / 2)
    errors, early = np.array(errors), np.array(early)
    if early.all() or not early.any():
        raise BenchError(f"the detector calls every phase error from {errors[0] * 1e12:.0f} to "
                         f"{errors[-1] * 1e12:.0f} ps {'early' if early.all() else 'late'}")
    highest_early, lowest_late = errors[early].max(), errors[~early].min()
    point = float((highest_early + lowest_late) / 2)
    log(f"decision: detector early up to {highest_early * 1e12:.1f} ps and late from {lowest_late * 1e12:.1f} ps "
        f"on the divided edge at {div_edge * 1e9:.3f} ns{' with a flat supply' if flat else ''}, "
        f"decision point {point * 1e12:.1f} ps"
        f"{'' if highest_early < lowest_late else ', the calls overlap'}, cpu {cpu:.0f} s")
    return point, cpu


def subcircuits(paths):
    # Device lines of every subcircuit, with continuation lines joined
    cells = {}
    for path in paths:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for match in re.finditer(r"^\.subckt\s+(\S+).*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
            cells[match.group(1).lower()] = [line.split() for line in match.group(2).splitlines()
                                             if line.strip() and line.strip()[0] in "xXmM"]
    return cells


def instance_cell(fields):
    # An instance line ends its node list at the cell name, before any parameter or
    # inline comment
    for index, field in enumerate(fields):
        if field.startswith(("$", ";")):
            fields = fields[:index]
            break
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if names else ""


def transistor_count(deck, paths):
    cells = subcircuits(paths)
    memo = {}

    def count(cell):
        if cell in KIT_DEVICES:
            return 1
        if cell not in cells:
            return 0
        if cell not in memo:
            memo[cell] = sum(count(instance_cell(fields)) for fields in cells[cell])
        return memo[cell]

    lines = re.sub(r"\n\+", " ", deck).splitlines()
    return sum(count(instance_cell(line.split())) for line in lines if line[:1] in "xX")


def block_counts(folder, netlist, deck):
    # Transistors of the deck's top-level instances, the port buffers (xport_*) taken together
    paths = [netlist, folder / "kit_cells.sp"] + parent_paths(netlist)
    lines = re.sub(r"\n\+", " ", deck).splitlines()
    counts = {}
    for line in lines:
        if line[:1] in "xX":
            count = transistor_count(line, paths)
            if count:
                name = line.split()[0].lower().split("_")[0]
                counts[name] = counts.get(name, 0) + count
    return counts


def transistor_run(folder, header, netlist, fit, fine, align, vdd, log):
    # The tenth decision is registered on the falling edge half a period after its
    # reference edge, and fine is read 5 ns later.
    edges, start = aligned_edges(align, FIRST_DECISION + TRANSISTOR_CYCLES + 1)
    aligned = edges[FIRST_DECISION]
    log(f"transistor: reference edges aimed at {START_ERROR * 1e12:+.1f} ps for the first decision "
        f"and {start * 1e12:+.1f} ps for the second, from the decision point at "
        f"{align['decision_point'] * 1e12:.1f} ps")
    stop = aligned + (TRANSISTOR_CYCLES - 0.5) * REF_PERIOD + 6e-9
    text = transistor_deck(folder, header, netlist, vdd, fit["band"], fine, edges, stop, "transistor")
    counts = block_counts(folder, netlist, text)
    log(f"transistor: {sum(counts.values())} transistors, "
        + ", ".join(f"{name} {count}" for name, count in counts.items()))
    cpu = ngspice(folder, "transistor", text)
    return analyse_transistor(folder, vdd, fit, fine, edges, cpu, log)


def analyse_transistor(folder, vdd, fit, fine, edges, cpu, log):
    aligned = edges[FIRST_DECISION]
    loaded = fine_load(edges)
    table = read_loop(folder, "transistor")
    check_preset(table, edges, fit["band"], fine)
    time = table["time"]
    threshold = vdd / 2
    ref_edges = measure.edge_times(time, table["v(ref)"], threshold)
    ref_edges = ref_edges[ref_edges >= aligned - REF_PERIOD / 4]
    div_edges = measure.edge_times(time, table["v(div)"], threshold)
    ring_edges = measure.edge_times(time, table["v(d0)"], threshold)
    ref_times, errors = measure.phase_error(ref_edges, div_edges)

    # The logic must hold the tracking gear at the preset band from the second aligned edge
    tracking = (time > ref_times[1] + 2e-9) & (time < ref_times[-1])
    gear_ok = bool(np.all(np.rint(table["gear_code"][tracking]) == TRACKING_GEAR)
                   and np.all(np.rint(table["band_code"][tracking]) == fit["band"]))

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
    div_counts = measure.cycles_per_reference(div_edges[div_edges > ref_times[0] - REF_PERIOD / 2], ring_edges)
    count_ok = bool(np.all(counts == N_DIV) and np.all(div_counts == N_DIV))
    sign_ok, offset = measure.correction_sign(errors, early, fine_before, fine_after)

    # Output figures over the last eight reference cycles
    window = (ref_times[1], ref_times[1] + 8 * REF_PERIOD)
    if window[1] + 0.5e-9 > time[-1]:
        raise BenchError("transistor run is too short for an eight-cycle window")
    # Half a ns either side keeps eight whole periods between the first and last points
    inside = (time >= window[0] - 0.5e-9) & (time <= window[1] + 0.5e-9)
    out3 = measure.edge_times(time[inside], table["v(clk_out3)"][inside], threshold)
    code_steps = np.nonzero(np.diff(np.rint(table["fine_code"])) != 0)[0]
    changes = time[code_steps + 1]
    split = measure.tie_split(out3, changes[(changes > window[0]) & (changes < window[1])])
    spur = measure.spur_dbc(time[inside], table["v(clk_out0)"][inside], TARGET_HZ, REF_HZ)
    power = measure.power_mw(time, table["i(vsupply)"], vdd, *window)
    combiner_power = measure.power_mw(time, -table["i(vcombiner)"], vdd, *window)
    rates = {}
    for output in range(4):
        output_edges = measure.edge_times(time[inside], table[f"v(clk_out{output})"][inside], threshold)
        rates[output] = ((output_edges.size - 1) / (output_edges[-1] - output_edges[0])
                         if output_edges.size > 1 else 0.0)

    # The loop's own lock code on its own supply: the mean code over the window,
    # moved by the mean frequency error through the fitted gain
    window_edges = ring_edges[(ring_edges >= window[0]) & (ring_edges <= window[1])]
    frequency = (window_edges.size - 1) / (window_edges[-1] - window_edges[0])

    # Each output must run at its ratio of the ring, or the output figures do not
    # describe the clock they are named for
    wrong = [output for output in range(4)
             if abs(rates[output] / (OUTPUT_RATIOS[RATIOS[output]] * frequency) - 1) > RATE_TOLERANCE]
    span = (time >= window_edges[0]) & (time <= window_edges[-1])
    mean_code = np.trapezoid(table["fine_code"][span], time[span]) / (time[span][-1] - time[span][0])
    lock_code = mean_code + (TARGET_HZ - frequency) / fit["slope"]
    miss = fine - lock_code

    # Settling of the ring period after the codes load, and of the delay from d0 to clk_out0
    ring_release = release_time(table, "ring_rst")
    periods = np.diff(ring_edges)
    period_times = ring_edges[1:]
    in_window = (period_times >= window[0]) & (period_times <= window[1])
    after = period_times > ring_release
    period_settle = settled_after(period_times[after] - ring_release, periods[after],
                                  periods[in_window].mean(), PERIOD_TOLERANCE)
    out0 = measure.edge_times(time, table["v(clk_out0)"], threshold)
    delay_times, delays = measure.edge_delay(ring_edges, out0)
    comb_release = release_time(table, "comb_rst")
    running = delay_times > comb_release
    delay_window = delays[(delay_times >= window[0]) & (delay_times <= window[1])]
    delay_settle = settled_after(delay_times[running] - comb_release, delays[running],
                                 delay_window.mean(), DELAY_TOLERANCE)

    log("transistor: cycle, phase error ps, early, fine before, fine after")
    for cycle in range(len(errors)):
        log(f"  {cycle:2d} {errors[cycle] * 1e12:8.1f} {early[cycle]} {fine_before[cycle]} {fine_after[cycle]}")
    log(f"transistor: ring cycles a reference period {counts.tolist()}, a divided period {div_counts.tolist()}")
    log("transistor: outputs " + ", ".join(f"{rates[o] / 1e6:.2f} MHz" for o in range(4))
        + f", cpu {cpu:.0f} s")
    log(f"transistor: detector offset {offset * 1e12:.1f} ps from the decisions")
    log(f"transistor: ring released {(aligned - ring_release) * 1e9:.1f} ns before the first aligned edge, "
        f"codes loaded {(aligned - loaded) * 1e9:.1f} ns before it")
    log(f"transistor: ring period settled to {PERIOD_TOLERANCE * 1e12:.0f} ps {period_settle * 1e9:.1f} ns after "
        f"the ring's release, {np.ptp(periods[in_window]) * 1e12:.2f} ps peak to peak in the window")
    log(f"transistor: d0 to clk_out0 delay settled to {DELAY_TOLERANCE * 1e12:.0f} ps {delay_settle * 1e9:.1f} ns "
        f"after the combiner's release, {delay_window.mean() * 1e12:.1f} ps, "
        f"{np.ptp(delay_window) * 1e12:.2f} ps peak to peak in the window")
    log(f"transistor: {frequency / 1e6:.5f} MHz at mean fine {mean_code:.1f} in the window, "
        f"lock code {lock_code:.1f}, started at {fine}, miss {miss:+.1f} LSB")
    log(f"transistor: TIE of clk_out3 {split.total * 1e12:.2f} ps, trend {split.trend * 1e12:.2f} ps, "
        f"steps {split.steps * 1e12:.2f} ps at {len(split.step_sizes)} code changes, "
        f"pattern {split.pattern * 1e12:.2f} ps")
    log(f"transistor: power {power:.3f} mW, of which the combiner and its output loads {combiner_power:.3f} mW")
    log(f"transistor: tracking gear at band {fit['band']} throughout {int(gear_ok)}")
    return {"count_ok": count_ok, "sign_ok": sign_ok, "gear_ok": gear_ok, "offset": offset, "split": split, "spur": spur,
            "power": power, "errors": errors, "early": early, "fine_after": fine_after, "cpu": cpu,
            "rates": rates, "wrong_outputs": wrong, "miss": miss, "lock_code": lock_code, "period_settle": period_settle,
            "delay_settle": delay_settle}


def settled_after(times, values, final, tolerance):
    # Time after which values stay within tolerance of final, NaN if they never do
    try:
        return measure.settling_time(times, values - final, tolerance)
    except measure.MeasureError:
        return float("nan")


# SETTLING RUN

def settling_run(folder, fit, vdd, log):
    import loop_model as model

    # The preset path never leaves the fitted band, so the table's other bands are
    # filled from the two band-end runs only to give the model a whole table. The
    # fitted band goes through the run nearest the lock code, so the model's own lock
    # code is the one that both runs start from.
    f_mid = fit["f_c"] + (FINE_MID - fit["code_c"]) * fit["slope"]
    points = {0: fit["band0_hz"], 31: fit["band31_hz"], fit["band"]: f_mid}
    ring = {"f_band": model.fill_bands(points), "kfine": [fit["slope"] / f_mid] * 32, "vdd": vdd}
    schedule = model.preset_start(fit["band"], fit["fine"], N_DIV)
    first = max(entry[0] for entry in schedule)
    stop = model.edge_time(first + BIAS_CYCLES + SETTLE_CYCLES + 8)
    run = model.run(folder / "settle", ring, schedule, stop, vdd=vdd, align=200e-12)

    times, errors = run.phase_errors()
    decision_times, early = run.decisions()
    start = np.searchsorted(times, run.edges("div_rst", rising=False)[-1])
    times, errors = times[start:], errors[start:]
    early = early[np.searchsorted(decision_times, times[0]):][:errors.size]
    count = min(errors.size, early.size, SETTLE_CYCLES)
    times, errors, early = times[:count], errors[:count], early[:count]
    fine = run.at("fine", times + REF_PERIOD / 2 + 5e-9)

    lock = measure.lock_test(times, run.div_edges(), run.ring_edges(), early, N_DIV)
    settle = measure.settling_time(times - times[0], errors, SETTLE_TOLERANCE)
    # A 200 ps start must settle in the tracking gear, which the logic enters on the
    # record's second edge, and locked must stay high once it has risen
    gears = run.at("gear", times + REF_PERIOD / 2 + 5e-9)
    held = run.at("locked", times + REF_PERIOD / 2 + 5e-9)
    rose = np.nonzero(held == 1)[0]
    kept = bool(np.all(gears[1:] == TRACKING_GEAR) and rose.size and np.all(held[rose[0]:] == 1))
    log(f"settle: start {errors[0] * 1e12:.1f} ps, settled to {SETTLE_TOLERANCE * 1e12:.0f} ps "
        f"after {settle * 1e9:.1f} ns, last 32 cycles {lock.early_count} early, worst "
        f"{lock.worst_phase_error * 1e12:.1f} ps, tracking gear kept and locked held once risen {int(kept)}, "
        f"cpu {run.cpu:.1f} s")
    return {"lock": lock, "kept": kept, "settle": settle, "errors": errors, "early": early,
            "fine": fine, "times": times, "cpu": run.cpu}


# SLICES

def slice_run(folder, header, netlist, band, fine, vdd, after_release, trtol):
    # The ten-cycle deck on nominal edges, stopped a time after the ring's release.
    # Phase errors are taken against the nearest divided edge.
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, trtol)
    kit_cells(folder, [PORT_BUFFER])
    edges = reference_edges(FIRST_DECISION + 4)
    stop = edges[RING_RELEASE] + after_release
    text = transistor_deck(folder, header, netlist, vdd, band, fine, edges, stop, "slice", trtol)
    cpu = ngspice(folder, "slice", text)
    table = read_loop(folder, "slice")
    check_preset(table, edges, band, fine)
    time = table["time"]
    figures = {"cpu": cpu, "stop": stop, "ring": np.array([]), "div": np.array([]), "errors": np.array([]),
               "early": np.array([], dtype=int)}
    if after_release > 0:
        ring = measure.edge_times(time, table["v(d0)"], vdd / 2)
        figures["ring"] = ring[ring > release_time(table, "ring_rst")]
    if stop > edges[FIRST_DECISION]:
        div, delay = first_divided(table, edges, vdd)
        ref = measure.edge_times(time, table["v(ref)"], vdd / 2)
        ref = ref[ref > edges[FIRST_DECISION] - REF_PERIOD / 4]
        decided = ref[ref + REF_PERIOD / 2 < time[-1]]
        errors = np.array([div[np.argmin(abs(div - edge))] - edge for edge in decided]) if div.size else np.array([])
        early = (np.interp(decided + REF_PERIOD / 2 - 1e-9, time, table["v(early)"]) > vdd / 2).astype(int)
        figures.update(div=div, errors=errors, early=early)
    return figures


def bench_inputs():
    """Run folder, kit header, netlist and supply that signoff hands a command bench."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def slice_main(after_release, trtols, band, fine):
    folder, header, netlist, vdd = bench_inputs()
    runs = {}
    for trtol in trtols:
        runs[trtol] = figures = slice_run(folder / f"slice_trtol{trtol}", header, netlist, band, fine, vdd,
                                          after_release, trtol)
        periods = np.diff(figures["ring"])
        print(f"slice trtol {trtol}: band {band}, fine {fine}, stop {figures['stop'] * 1e9:.1f} ns, "
              f"{after_release * 1e9:.0f} ns after the ring's release, cpu {figures['cpu']:.1f} s")
        if periods.size >= 8:
            print(f"  ring period over the last 8 cycles {periods[-8:].mean() * 1e12:.3f} ps, "
                  f"{figures['ring'].size} rising edges of d0")
        print("  divided edges ns " + " ".join(f"{edge * 1e9:.4f}" for edge in figures["div"]))
        print("  phase error ps, early " + ", ".join(f"{error * 1e12:.2f} {early}" for error, early
                                                     in zip(figures["errors"], figures["early"])))
    base = runs[trtols[0]]
    for trtol in trtols[1:]:
        other = runs[trtol]
        count = min(base["ring"].size, other["ring"].size)
        line = f"slice trtol {trtol} against {trtols[0]}:"
        if count:
            shift = np.abs(other["ring"][:count] - base["ring"][:count])
            line += f" d0 edges moved by up to {shift.max() * 1e12:.3f} ps"
        if count >= 9:
            period = np.diff(other["ring"][:count])[-8:].mean() - np.diff(base["ring"][:count])[-8:].mean()
            line += f", ring period by {period * 1e12:+.4f} ps"
        count = min(base["div"].size, other["div"].size)
        if count:
            line += f", divided edges by up to {np.abs(other['div'][:count] - base['div'][:count]).max() * 1e12:.3f} ps"
        count = min(base["errors"].size, other["errors"].size)
        if count:
            moved = other["errors"][:count] - base["errors"][:count]
            line += ", phase errors by " + " ".join(f"{value * 1e12:+.3f}" for value in moved) + " ps"
        print(line + f", cpu {other['cpu'] / base['cpu']:.2f} times")


def detector_main(rise):
    # The reference buffer and the detector alone, with the divided clock from a source
    # whose edges take the given time from 0 V to the supply. The divided edge steps from
    # 60 ps early to 20 ps late of the buffered reference, one step a reference cycle.
    folder, header, netlist, vdd = bench_inputs()
    spiceinit(folder)
    offsets = np.arange(-60e-12, 21e-12, 5e-12)
    edges = [FIRST_REF + index * REF_PERIOD for index in range(offsets.size + 1)]
    points = [(0.0, 0.0)]
    for edge, offset in zip(edges, offsets):
        crossing = edge + DETECTOR_BUFFER + offset
        points += [(crossing - rise / 2, 0.0), (crossing + rise / 2, vdd),
                   (crossing + REF_PERIOD / 2 - rise / 2, vdd), (crossing + REF_PERIOD / 2 + rise / 2, 0.0)]
    pairs = " ".join(f"{time:.6e} {value}" for time, value in points)
    text = f"""cayfab detector against the edge time of the divided clock
.include {header}
.include {netlist}
{supply(vdd)}
{reference(edges, vdd)}
vdiv div 0 pwl({pairs})
xbbpd div ref early vdd 0 bbpd
.options method=trap
.control
tran 5p {edges[-1]:.4e} 0 10p
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(ref) v(div) v(early)
quit
.endc
.end
"""
    cpu = ngspice(folder, "detector", text)
    table = measure.read_table(folder / "detector.txt", ["time", "v(ref)", "v(div)", "v(early)"])
    ref = measure.edge_times(table["time"], table["v(ref)"], vdd / 2)
    div = measure.edge_times(table["time"], table["v(div)"], vdd / 2)
    ref_times, errors = measure.phase_error(ref, div)
    early = (np.interp(ref_times + REF_PERIOD / 2 - 1e-9, table["time"], table["v(early)"]) > vdd / 2).astype(int)
    print(f"detector with divided edges of {rise * 1e12:.0f} ps, cpu {cpu:.1f} s: phase error ps, early")
    print("  " + ", ".join(f"{error * 1e12:.1f} {bit}" for error, bit in zip(errors, early)))


def decision_main(run, name, index, flat):
    # Decision point on one divided edge of a recorded loop run (align or transistor),
    # counted from the divider's release, with the loop's supply or a flat one
    folder, header, netlist, vdd = bench_inputs()
    spiceinit(folder)
    table = read_loop(Path(run), name)
    div = measure.edge_times(table["time"], table["v(div)"], vdd / 2)
    div = div[div > release_time(table, "div_rst")]
    ref = measure.edge_times(table["time"], table["v(ref)"], vdd / 2)
    nearest = ref[np.argmin(abs(ref - div[index]))]
    print(f"decision: {name} run in {run}, divided edge {index} at {div[index] * 1e9:.3f} ns, "
          f"{(div[index] - nearest) * 1e12:.1f} ps from the nearest reference edge of the run")
    decision_point(folder, header, netlist, vdd, table,
                   float(div[index]), DETECTOR_BUFFER, print, flat)


def phases_main(band, fine, length):
    # The ring with its loop loads at fixed codes, as in the fit runs, recording the
    # ring's quadrature phases, the twelve interpolated phases, the interpolators' bias
    # and clk_out3. Each phase is placed against d0 over the last eight ring cycles.
    folder, header, netlist, vdd = bench_inputs()
    spiceinit(folder)
    start = 2e-9
    ring_phases = ["d0", "d90", "d180", "d270"]
    phases = [f"p{index}" for index in range(12)]
    probes = [f"v({node})" for node in ring_phases + phases + ["clk_out3", "xloads.vbp"]]
    text = loaded_ring("cayfab ring phases in their loop loads", header, netlist, band, fine, vdd, start) + f""".control
save {' '.join(probes)}
tran 5p {start + length:.4e} 0 {MAX_STEP}
set wr_singlescale
set wr_vecnames
wrdata phases.txt {' '.join(probes)}
quit
.endc
.end
"""
    cpu = ngspice(folder, "phases", text)
    table = measure.read_table(folder / "phases.txt", ["time"] + probes)
    time = table["time"]
    ring = measure.edge_times(time, table["v(d0)"], vdd / 2)
    ring = ring[ring > start][-9:]
    period = float(np.diff(ring).mean())
    print(f"phases: band {band}, fine {fine}, {length * 1e9:.0f} ns, ring period {period * 1e12:.1f} ps, "
          f"vbp {np.mean(table['v(xloads.vbp)'][time > ring[0]]):.4f} V, cpu {cpu:.1f} s")

    def lags(node, level, step):
        edges = measure.edge_times(time, table[f"v({node})"], level)
        found = [edges[(edges > edge + step - period / 2) & (edges <= edge + step + period / 2)][:1]
                 for edge in ring[1:-1]]
        return np.array([float(entry[0] - edge) for entry, edge in zip(found, ring[1:-1]) if entry.size])

    def place(node, step):
        # Lag of the rising edge behind d0 less its ideal step, its spread over the
        # cycles, and its 20 to 80 % rise time
        middle = lags(node, vdd / 2, step)
        rise = np.mean(lags(node, 0.8 * vdd, step)) - np.mean(lags(node, 0.2 * vdd, step))
        return (f"  {node:5s} {middle.mean() * 1e12:8.1f} ps, {(middle.mean() - step) * 1e12:+7.1f} off its step, "
                f"spread {np.ptp(middle) * 1e12:.1f} ps, rise {rise * 1e12:.1f} ps")

    for index, node in enumerate(ring_phases):
        print(place(node, index * period / 4))
    for index, node in enumerate(phases):
        print(place(node, index * period / 12))
    out3 = measure.edge_times(time, table["v(clk_out3)"], vdd / 2)
    out3 = out3[out3 > ring[0]]
    if out3.size >= 9:
        residual = out3 - np.polyval(np.polyfit(np.arange(out3.size), out3, 1), np.arange(out3.size))
        print("  clk_out3 rising edges about a line, ps: " + " ".join(f"{value * 1e12:.1f}" for value in residual))


def main():
    folder, header, netlist, vdd = bench_inputs()
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing, run make logic")
    spiceinit(folder)
    kit_cells(folder, [PORT_BUFFER])
    notes = open(folder / "loop_notes.txt", "w")

    def log(line):
        print(line)
        notes.write(line + "\n")
        notes.flush()

    fit = fit_ring(folder, header, netlist, vdd, log)
    fine = fit["fine"]
    settle = settling_run(folder, {**fit, "fine": fine}, vdd, log)
    align = align_run(folder, header, netlist, fit, vdd, log)
    transistor = transistor_run(folder, header, netlist, fit, fine, align, vdd, log)

    locked = settle["lock"].locked and settle["kept"] and transistor["count_ok"] and transistor["sign_ok"]
    log(f"settling run locked {int(settle['lock'].locked)}, kept its gear and lock {int(settle['kept'])}, "
        f"transistor count {int(transistor['count_ok'])}, "
        f"transistor sign {int(transistor['sign_ok'])}, tracking gear {int(transistor['gear_ok'])}")
    split = transistor["split"]
    cpu = {"fit": fit["cpu"], "align": align["cpu"], "settle": settle["cpu"],
           "transistor": transistor["cpu"]}
    summary = {"fit": {key: value for key, value in fit.items()},
               "settle": {"locked": settle["lock"].locked, "kept": settle["kept"], "settle_ns": settle["settle"] * 1e9,
                          "errors_ps": (settle["errors"] * 1e12).tolist(),
                          "early": np.asarray(settle["early"]).astype(int).tolist(),
                          "fine": np.asarray(settle["fine"]).astype(int).tolist(), "cpu_s": settle["cpu"]},
               "transistor": {"count_ok": transistor["count_ok"], "sign_ok": transistor["sign_ok"],
                              "errors_ps": (transistor["errors"] * 1e12).tolist(),
                              "early": np.asarray(transistor["early"]).astype(int).tolist(),
                              "decision_point_ps": align["decision_point"] * 1e12,
                              "lock_code": transistor["lock_code"], "cpu_s": transistor["cpu"]},
               "cpu_s": cpu, "run_cpu_s": dict(RUN_CPU)}
    (folder / "loop_summary.json").write_text(json.dumps(summary, indent=1))

    log("cpu by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in RUN_CPU))
    log("cpu: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items())
        + f", total {sum(cpu.values()) / 60:.1f} min")
    print(f"locked = {int(locked)}")
    print(f"settle_ns = {settle['settle'] * 1e9:.2f}")
    if transistor["wrong_outputs"]:
        log("outputs: " + ", ".join(f"clk_out{output}" for output in transistor["wrong_outputs"])
            + " off their ratio, so dj_600, spur_200 and power are not printed")
    else:
        print(f"dj_600_ps = {split.total * 1e12:.2f}")
        print(f"dj_trend_ps = {split.trend * 1e12:.2f}")
        print(f"dj_steps_ps = {split.steps * 1e12:.2f}")
        print(f"dj_pattern_ps = {split.pattern * 1e12:.2f}")
        print(f"spur_200_dbc = {transistor['spur']:.2f}")
        print(f"power_mw = {transistor['power']:.3f}")
    print(f"lock_code_miss_lsb = {transistor['miss']:.1f}")
    # A settling time that the record never reaches is left out rather than printed as NaN
    for name, value in (("ring_settle_ns", transistor["period_settle"]), ("delay_settle_ns", transistor["delay_settle"])):
        if np.isfinite(value):
            print(f"{name} = {value * 1e9:.1f}")
    print(f"transistor_cpu_s = {transistor['cpu']:.0f}")
    print(f"loop_cpu_s = {sum(cpu.values()):.0f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1:
            # One-off runs: loop.py slice NS BAND FINE TRTOL..., loop.py detector RISE_PS,
            # loop.py decision RUN_FOLDER DECK EDGE [flat], loop.py phases BAND FINE NS
            if sys.argv[1] == "slice" and len(sys.argv) >= 6:
                slice_main(float(sys.argv[2]) * 1e-9, [int(value) for value in sys.argv[5:]],
                           int(sys.argv[3]), int(sys.argv[4]))
            elif sys.argv[1] == "detector" and len(sys.argv) == 3:
                detector_main(float(sys.argv[2]) * 1e-12)
            elif sys.argv[1] == "decision" and len(sys.argv) in (5, 6):
                decision_main(sys.argv[2], sys.argv[3], int(sys.argv[4]), sys.argv[5:] == ["flat"])
            elif sys.argv[1] == "phases" and len(sys.argv) == 5:
                phases_main(int(sys.argv[2]), int(sys.argv[3]), float(sys.argv[4]) * 1e-9)
            else:
                raise BenchError("usage: loop.py [slice NS_AFTER_RING_RELEASE BAND FINE TRTOL... | detector RISE_PS"
                                 " | decision RUN_FOLDER align|transistor EDGE [flat] | phases BAND FINE NS]")
        else:
            main()
    except (BenchError, measure.MeasureError, RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

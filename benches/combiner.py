import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]

RING_HZ = 200e6
PERIOD = 1 / RING_HZ
RING_EDGE = 100e-12
BIAS_CURRENT = 40e-6          # the ring's stage current at 200 MHz
RESET_END = 12e-9
OUTPUT_LOAD = "100f"
HALF_TWELFTHS = {1: 6, 2: 4, 3: 3, 4: 2}   # twelfths of a ring period between toggles
RUNT_SHARE = 0.9
RATIO_TOLERANCE = 0.1
CHECK_TIME = 8e-9

# Each output takes five of the twenty ordered changes among the codes 0 to 4, one after
# another, so the four outputs together make every change once.
START_CODES = (3, 2, 1, 4)
ROUNDS = [(4, 0, 2, 2), (0, 3, 1, 3), (1, 0, 3, 2), (0, 4, 1, 4), (2, 1, 4, 3)]
FIRST_REQUEST = 14e-9
STEADY = (28e-9, 48e-9)
ROUND = 30e-9
# The logic holds the selects for a reference cycle before it toggles req, longer than this
SELECT_LEAD = 10e-9

# Inner nets for the select timing
SEQUENCES = [f"v(xcombiner.seq{line})" for line in range(1, 5)]
BITS = [f"v(xcombiner.bit{output}_{bit})" for output in range(4) for bit in range(3)]
INNER = SEQUENCES + BITS


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def kit_osdi():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    paths = sorted(folder.glob("*.osdi"))
    if not paths:
        raise BenchError(f"no compiled device models in {folder}")
    return paths


# DECK

def cell_names(path):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(path).read_text(), re.MULTILINE | re.IGNORECASE))


def parent_includes(netlist, circuits):
    # The levels above the listed leaf cells come from circuits/
    listed = cell_names(netlist)
    needed = {"combiner", "interp_block"}
    paths = [path for path in sorted(Path(circuits).glob("*.sp"))
             if cell_names(path) & needed and not cell_names(path) & listed]
    missing = needed - set().union(*(cell_names(path) for path in paths), listed)
    if missing:
        raise BenchError(f"no subcircuit {', '.join(sorted(missing))} in {circuits}")
    return "".join(f".include {path}\n" for path in paths)


def ring_phases(vdd):
    # Four quadrature phases with 100 ps edges, each through an inverter of the ring's output size
    lines = []
    for quarter, name in enumerate(("d0", "d90", "d180", "d270")):
        fall = quarter * PERIOD / 4 + PERIOD / 2
        lines.append(f"vring{quarter} ring{quarter} 0 pulse(0 {vdd} {fall:.5e} {RING_EDGE:.0e} {RING_EDGE:.0e} "
                     f"{PERIOD / 2 - RING_EDGE:.5e} {PERIOD:.5e})")
        lines.append(f"xring_n{quarter} {name} ring{quarter} 0 0 sg13_lv_nmos w=2u l=0.13u")
        lines.append(f"xring_p{quarter} {name} ring{quarter} vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2")
    return "\n".join(lines)


def schedule(rounds):
    # A request every ROUND after the start codes, at scattered fractions of the ring period
    requests = [FIRST_REQUEST] + [STEADY[1] + 2e-9 + index * ROUND + (0.37 + 0.29 * index) % 1 * PERIOD
                                  for index in range(len(rounds))]
    codes = [START_CODES] + list(rounds)
    return requests, codes


def pwl(points, vdd):
    text = " ".join(f"{time:.4e} {level * vdd:.3f}" for time, level in points)
    return f"pwl({text})"


def controls(vdd, requests, codes):
    # Gate-sized sources with 100 ps edges
    lines = [f"vrst rst_source 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + 100e-12:.4e} 0)",
             "rrst rst_source rst 1k"]
    points, level = [(0, 0)], 0
    for time in requests:
        points += [(time, level), (time + 100e-12, 1 - level)]
        level = 1 - level
    lines += [f"vreq req_source 0 {pwl(points, vdd)}", "rreq req_source req 1k"]
    for output in range(4):
        for bit in range(3):
            points = [(0, codes[0][output] >> bit & 1)]
            for time, before, after in zip(requests[1:], codes, codes[1:]):
                old, new = before[output] >> bit & 1, after[output] >> bit & 1
                if old != new:
                    points += [(time - SELECT_LEAD, old), (time - SELECT_LEAD + 100e-12, new)]
            lines.append(f"vsel{output}_{bit} sel_source{output}_{bit} 0 {pwl(points, vdd)}")
            lines.append(f"rsel{output}_{bit} sel_source{output}_{bit} sel{output}_{bit} 1k")
    return "\n".join(lines)


def deck(header, netlist, circuits, stop, requests, codes, vdd):
    outputs = " ".join(f"v(clk_out{output})" for output in range(4))
    phases = " ".join(f"p{phase}" for phase in range(12))
    selects = " ".join(f"sel{output}_{bit}" for output in range(4) for bit in range(3))
    return f"""combiner bench
.include {header}
.include {netlist}
{parent_includes(netlist, circuits)}
* SUPPLY
vsupply vdd 0 {vdd}
vcombiner vdd vdd_combiner 0

* RING PHASES
{ring_phases(vdd)}

* INTERPOLATORS
* The bias copy comes from a pmos mirror on a current source, as the ring's would
iref mirror 0 {BIAS_CURRENT}
xmirror mirror mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xcopy icopy mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xbias icopy vbp vbn vdd 0 dta_bias
xblock0 d0 d90 vbp vbn p0 p1 p2 vdd 0 interp_block
xblock1 d90 d180 vbp vbn p3 p4 p5 vdd 0 interp_block
xblock2 d180 d270 vbp vbn p6 p7 p8 vdd 0 interp_block
xblock3 d270 d0 vbp vbn p9 p10 p11 vdd 0 interp_block

* CONTROLS
{controls(vdd, requests, codes)}

* COMBINER AND LOADS
xcombiner {phases} {selects} req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd_combiner 0 combiner
""" + "".join(f"cload{output} clk_out{output} 0 {OUTPUT_LOAD}\n" for output in range(4)) + f"""
.options method=trap
.tran 5p {stop:.4e} 0 20p

.control
set wr_vecnames
set wr_singlescale
run
wrdata combiner.txt {outputs} i(vcombiner) {" ".join(f"v(p{phase})" for phase in range(12))} {" ".join(INNER)}
.endc
.end
"""


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit_osdi()]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "combiner.cir").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "combiner.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "combiner.cir"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = (folder / "combiner.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.MULTILINE) \
            or "simulation interrupted" in text or "aborted" in text:
        raise BenchError(f"ngspice failed, see {folder / 'combiner.log'}")
    return cpu


# CHECKS

def crossings(time, voltage, threshold):
    # Both edges in time order, each marked True when rising
    above = voltage >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def half_period(code):
    return HALF_TWELFTHS[code] * PERIOD / 12


def check_round(edges, low_at_end, start, end, old, new):
    """(runts, wrong, notes, share) of one output across one change at start, up to end.

    A high or low time under RUNT_SHARE of the shorter half period either side is a runt.
    In the last CHECK_TIME before end every interval must lie within RATIO_TOLERANCE of the
    new half period, or with code 0 the output must sit low with no edge. share is the
    shortest interval over the shorter half period."""
    notes = []
    halves = [half_period(code) for code in (old, new) if code]
    shorter = min(halves) if halves else PERIOD
    window = edges[(edges > start - 2 * PERIOD) & (edges < end)]
    intervals = np.diff(window)
    share = float(intervals.min() / shorter) if intervals.size else float("nan")
    short = intervals < RUNT_SHARE * shorter
    runts = int(short.sum())
    if runts:
        notes.append(f"{old} to {new}: {runts} runts, shortest {intervals.min() * 1e12:.0f} ps")

    late = np.diff(edges[(edges > end - CHECK_TIME) & (edges < end)])
    if new:
        expected = half_period(new)
        enough = late.size >= round(CHECK_TIME / expected) - 2
        ok = enough and bool(np.all(np.abs(late / expected - 1) <= RATIO_TOLERANCE))
        if not ok:
            shown = f"{late.mean() * 1e12:.0f} ps mean" if late.size else "no interval"
            notes.append(f"{old} to {new}: {late.size} intervals in the last {CHECK_TIME * 1e9:.0f} ns, "
                         f"{shown} against {expected * 1e12:.0f} ps")
    else:
        ok = late.size == 0 and low_at_end
        if not ok:
            notes.append(f"{old} to {new}: not held low")
    return runts, int(not ok), notes, share


def change_figures(time, table, vdd, requests, codes):
    threshold = vdd / 2
    runts, wrong, notes, shares = 0, 0, [], {}
    ends = list(requests[1:]) + [time[-1]]
    for output in range(4):
        voltage = table[f"v(clk_out{output})"]
        edges, _ = crossings(time, voltage, threshold)
        for index, (start, end) in enumerate(zip(requests, ends)):
            old = codes[index - 1][output] if index else 0
            new = codes[index][output]
            low_at_end = voltage[np.searchsorted(time, end) - 1] < threshold
            found, missed, lines, share = check_round(edges, low_at_end, start, end, old, new)
            runts += found
            wrong += missed
            notes += [f"output {output} round {index}: {line}" for line in lines]
            if index:
                shares[old, new] = share
    return runts, wrong, notes, shares


def select_margins(time, table, vdd, requests):
    """(after, before): over every load, the least time from the latest fall of a sequence line
    below a quarter of vdd after the rising edge of p1 to the first select bit crossing half
    vdd, and from the last bit crossing to the next rise of any line through half vdd. A
    negative value means the selects moved while a line was high."""
    p1_edges = measure.edge_times(time, table["v(p1)"], vdd / 2)
    after, before = [], []
    for start, end in zip(requests, list(requests[1:]) + [time[-1]]):
        inside = (time > start) & (time < end)
        moves = []
        for name in BITS:
            edges, _ = crossings(time[inside], table[name][inside], vdd / 2)
            moves += list(edges)
        if not moves:
            continue
        first, last = min(moves), max(moves)
        if last - first > PERIOD / 12:
            raise BenchError(f"select bits moved over {(last - first) * 1e12:.0f} ps after the request at {start * 1e9:.1f} ns")
        window = p1_edges[p1_edges < first]
        if not window.size:
            raise BenchError(f"no rising edge of p1 before the select change at {first * 1e9:.2f} ns")
        falls, rises = [], []
        for name in SEQUENCES:
            low, low_rising = crossings(time, table[name], vdd / 4)
            high, high_rising = crossings(time, table[name], vdd / 2)
            fall = low[~low_rising & (low > window[-1])]
            if not fall.size:
                raise BenchError(f"{name} does not fall after the rising edge of p1 at {window[-1] * 1e9:.2f} ns")
            rise = high[high_rising & (high > fall[0])]
            falls.append(fall[0])
            if rise.size:
                rises.append(rise[0])
        after.append(first - max(falls))
        before.append(min(rises) - last)
    if not after:
        raise BenchError("no select bit moved")
    return min(after), min(before)


def steady_figures(time, table, vdd):
    threshold = vdd / 2
    inside = (time >= STEADY[0]) & (time <= STEADY[1])
    figures = {}
    for output, code in enumerate(START_CODES):
        voltage = table[f"v(clk_out{output})"][inside]
        edges, upward = crossings(time[inside], voltage, threshold)
        rising = edges[upward]
        if rising.size < 3 and code != 4:
            # Counted as a wrong ratio in the first round
            log(f"clk_out{output} has {rising.size} rising edges in the steady window")
            figures[f"freq_out{output}_mhz"] = 0.0
            continue
        if rising.size < 3:
            raise BenchError(f"clk_out{output} has {rising.size} rising edges in the steady window")
        period = np.polyfit(np.arange(rising.size), rising, 1)[0]
        figures[f"freq_out{output}_mhz"] = 1e-6 / period
        after = edges[~upward][edges[~upward] > rising[0]]
        count = min(after.size, rising.size - 1)
        figures[f"duty_out{output}_pct"] = 100 * float(np.mean(after[:count] - rising[:count])) / period
        if code == 4:
            falling = edges[~upward]
            figures[f"tie_out{output}_ps"] = measure.tie_peak_to_peak(rising) * 1e12
            figures[f"tie_falling_out{output}_ps"] = measure.tie_peak_to_peak(falling) * 1e12
    phases = [name for name in table if name.startswith("v(p")]
    if phases:
        # The interpolated phases alone, on the two sets that the x3 output's rising edges take
        ties = []
        for phase_set in ((0, 4, 8), (2, 6, 10)):
            edges_of_set = [measure.edge_times(time[inside], table[f"v(p{phase})"][inside], threshold)
                            for phase in phase_set]
            ties.append(measure.tie_peak_to_peak(np.sort(np.concatenate(edges_of_set))))
        figures["phase_tie_ps"] = max(ties) * 1e12
    current = table["i(vcombiner)"][inside]
    figures["supply_ma"] = np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--circuits", default=str(ROOT / "circuits"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--slice", type=float, help="stop after this many ns and print only the CPU time")
    arguments = parser.parse_args()
    for name in ("folder", "header", "netlist", "vdd"):
        if getattr(arguments, name) is None:
            raise BenchError(f"no {name}: give --{name} or run under signoff")

    # ngspice runs in the folder, so every path it reads must be absolute
    folder = Path(arguments.folder).resolve()
    header, netlist = Path(arguments.header).resolve(), Path(arguments.netlist).resolve()
    requests, codes = schedule(ROUNDS)
    stop = arguments.slice * 1e-9 if arguments.slice else requests[-1] + ROUND
    text = deck(header, netlist, Path(arguments.circuits).resolve(), stop, requests, codes, float(arguments.vdd))
    cpu = run(folder, text)
    log(f"{stop * 1e9:.0f} ns in {cpu:.1f} CPU-s, {folder}")
    if arguments.slice:
        print(f"cpu_s = {cpu:.1f}")
        return

    names = [f"v(clk_out{output})" for output in range(4)] + ["i(vcombiner)"]
    names += [f"v(p{phase})" for phase in range(12)] + INNER
    table = measure.read_table(folder / "combiner.txt", ["time"] + names)
    time = table["time"]
    figures = steady_figures(time, table, float(arguments.vdd))
    runts, wrong, notes, shares = change_figures(time, table, float(arguments.vdd), requests, codes)
    for line in notes:
        log(line)
    figures["shortest_change_share"] = min(shares.values())
    figures["x32_to_x3_share"] = shares[2, 4]
    after, before = select_margins(time, table, float(arguments.vdd), requests)
    figures["select_after_fall_ps"] = after * 1e12
    figures["select_before_term_ps"] = before * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"runts = {runts}")
    print(f"wrong_ratio = {wrong}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        log(f"combiner bench: {error}")
        sys.exit(1)

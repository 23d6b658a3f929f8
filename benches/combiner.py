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
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_OSDI = KIT / "libs.tech/ngspice/osdi"

RING_HZ = 200e6
PERIOD = 1 / RING_HZ
FIRST_EDGE = 1.0e-9
PHASE_HIGH = 0.3      # an interpolated phase falls 108 degrees after its block's first phase rises
RESET_END = 12e-9
OUTPUT_LOAD = "100f"
HALF_STEPS = {1: 6, 2: 4, 3: 3, 4: 2}   # twelfths of a ring period between toggles
START_CODES = (1, 2, 3, 4)
STEADY = (35e-9, 65e-9)
ROUND = 30e-9

# Every output changes in every round, into and out of off too
ROUNDS = [(4, 1, 2, 3), (0, 4, 1, 2), (3, 0, 4, 1), (2, 3, 0, 4), (1, 2, 3, 0),
          (4, 0, 2, 1), (2, 4, 0, 3), (0, 3, 4, 2), (3, 1, 1, 4)]


class BenchError(Exception):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


# DECK

def hierarchy(folder, top="combiner"):
    files = {}
    for path in sorted(Path(folder).glob("*.sp")):
        for name in re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.MULTILINE | re.IGNORECASE):
            files[name.lower()] = path
    needed, queue = [], [top]
    while queue:
        name = queue.pop()
        if name not in files or files[name] in needed:
            continue
        needed.append(files[name])
        text = files[name].read_text()
        for line in text.splitlines():
            names = [field for field in line.split("$")[0].split()[1:] if "=" not in field]
            if line[:1] in "xX" and names:
                queue.append(names[-1].lower())
    if not needed:
        raise BenchError(f"{folder} has no subcircuit {top}")
    return needed


def phase_sources(vdd, even=False):
    # Each phase comes from a pulse source through an inverter of the interpolator's output size.
    # The three phases of an interpolator block fall together unless even is set.
    lines = []
    for k in range(12):
        rise = FIRST_EDGE + k * PERIOD / 12
        fall = rise + PERIOD / 2 if even else FIRST_EDGE + (k // 3) * PERIOD / 4 + PHASE_HIGH * PERIOD
        lines.append(f"vsource{k} source{k} 0 pulse({vdd} 0 {rise:.5e} 60p 60p {fall - rise - 60e-12:.5e} {PERIOD:.5e})")
        lines.append(f"xdriver_p{k} p{k} source{k} vdd vdd sg13_lv_pmos w=2u l=0.13u")
        lines.append(f"xdriver_n{k} p{k} source{k} 0 0 sg13_lv_nmos w=1u l=0.13u")
    return "\n".join(lines)


def schedule(rounds):
    # A request every ROUND after the start codes, at scattered fractions of the ring period.
    # Each select moves 3 ns before its request, as the logic holds it stable before toggling req.
    requests = [15e-9] + [STEADY[1] + index * ROUND + (0.37 + 0.29 * index) % 1 * PERIOD
                          for index in range(len(rounds))]
    codes = [START_CODES] + list(rounds)
    return requests, codes


def pwl(points, vdd):
    text = " ".join(f"{time:.4e} {level * vdd:.3f}" for time, level in points)
    return f"pwl({text})"


def controls(vdd, requests, codes):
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
                    points += [(time - 3e-9, old), (time - 3e-9 + 100e-12, new)]
            lines.append(f"vsel{output}_{bit} sel_source{output}_{bit} 0 {pwl(points, vdd)}")
            lines.append(f"rsel{output}_{bit} sel_source{output}_{bit} sel{output}_{bit} 1k")
    return "\n".join(lines)


def deck(header, circuits, stop, requests, codes, vdd, even=False):
    includes = "\n".join(f".include {path}" for path in hierarchy(circuits))
    outputs = " ".join(f"v(clk_out{output})" for output in range(4))
    selects = " ".join(f"sel{output}_{bit}" for output in range(4) for bit in range(3))
    return f"""combiner bench
.include {header}
{includes}

* SUPPLY
vsupply vdd 0 {vdd}
vcombiner vdd vdd_combiner 0

* PHASES
{phase_sources(vdd, even)}

* CONTROLS
{controls(vdd, requests, codes)}

* COMBINER AND LOADS
xcombiner p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 {selects} req rst clk_out0 clk_out1 clk_out2 clk_out3 vdd_combiner 0 combiner
""" + "".join(f"cload{output} clk_out{output} 0 {OUTPUT_LOAD}\n" for output in range(4)) + f"""
.options method=trap trtol=1
.tran 5p {stop:.4e} 0 50p

.control
set wr_vecnames
set wr_singlescale
run
wrdata combiner.txt {outputs} i(vcombiner)
.endc
.end
"""


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(KIT_OSDI.glob("*.osdi"))]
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
    # Both edges in time order, each with its direction
    above = voltage >= threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def steady_figures(time, table, vdd):
    threshold = vdd / 2
    inside = (time >= STEADY[0]) & (time <= STEADY[1])
    figures = {}
    for output, code in enumerate(START_CODES):
        voltage = table[f"v(clk_out{output})"][inside]
        rising = measure.edge_times(time[inside], voltage, threshold)
        falling = measure.edge_times(time[inside], voltage, threshold, rising=False)
        period = np.polyfit(np.arange(rising.size), rising, 1)[0]
        figures[f"freq_out{output}_mhz"] = 1e-6 / period
        after = falling[falling > rising[0]]
        count = min(after.size, rising.size - 1)
        high = after[:count] - rising[:count]
        figures[f"duty_out{output}_pct"] = 100 * high.mean() / period
        figures[f"duty_spread_out{output}_pct"] = 100 * (high.max() - high.min()) / period
        if output in (1, 3):
            figures[f"tie_out{output}_ps"] = measure.tie_peak_to_peak(rising) * 1e12
    current = table["i(vcombiner)"][inside]
    figures["supply_ma"] = np.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0]) * 1e3
    return figures


def change_figures(time, table, vdd, requests, codes):
    # A high or low time under 90 % of the shorter of the two half periods either side of a
    # change is a runt. In the last 8 ns before the next request an output must toggle at its
    # code's rate, and an output set to off must sit low without edges.
    threshold = vdd / 2
    runts, wrong, details = 0, 0, []
    ends = requests[1:] + [time[-1]]
    for output in range(4):
        edges, rising = crossings(time, table[f"v(clk_out{output})"], threshold)
        for index, (start, end) in enumerate(zip(requests, ends)):
            if index == 0:
                continue
            old, new = codes[index - 1][output], codes[index][output]
            halves = [HALF_STEPS[code] * PERIOD / 12 for code in (old, new) if code]
            shorter = min(halves) if halves else PERIOD
            window = edges[(edges > start - 2 * PERIOD) & (edges < end)]
            short = np.diff(window) < 0.9 * shorter
            if np.any(short):
                runts += int(short.sum())
                details.append(f"output {output} round {index}: {old} to {new}, "
                               f"shortest {np.diff(window).min() * 1e12:.0f} ps")
            late = edges[(edges > end - 8e-9) & (edges < end)]
            if new:
                expected = 8e-9 / (HALF_STEPS[new] * PERIOD / 12)
                ok = abs(late.size - expected) <= 1
            else:
                ok = late.size == 0 and table[f"v(clk_out{output})"][np.searchsorted(time, end) - 1] < threshold
            if not ok:
                wrong += 1
                details.append(f"output {output} round {index}: code {new} gave {late.size} edges in 8 ns")
    return runts, wrong, details


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--circuits", default=str(ROOT / "circuits"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build/combiner/tt")))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--slice", type=float, help="stop after this many ns and print only the CPU time")
    parser.add_argument("--steady", action="store_true", help="run the start codes only, with no ratio change")
    parser.add_argument("--even", action="store_true", help="phases high for half a period each")
    arguments = parser.parse_args()
    if not arguments.header:
        raise BenchError("no corner header: give --header or run under signoff")

    folder = Path(arguments.folder)
    rounds = [] if arguments.slice or arguments.steady else ROUNDS
    requests, codes = schedule(rounds)
    stop = arguments.slice * 1e-9 if arguments.slice else STEADY[1] if arguments.steady else requests[-1] + ROUND
    cpu = run(folder, deck(arguments.header, arguments.circuits, stop, requests, codes, arguments.vdd, arguments.even))
    log(f"{stop * 1e9:.0f} ns in {cpu:.1f} CPU-s, {folder}")
    if arguments.slice:
        print(f"cpu_s = {cpu:.1f}")
        return

    names = [f"v(clk_out{output})" for output in range(4)] + ["i(vcombiner)"]
    table = measure.read_table(folder / "combiner.txt", ["time"] + names)
    time = table["time"]
    for name, value in steady_figures(time, table, arguments.vdd).items():
        print(f"{name} = {value:.3f}")
    if not arguments.steady:
        runts, wrong, details = change_figures(time, table, arguments.vdd, requests, codes)
        for line in details:
            log(line)
        print(f"runts = {runts}")
        print(f"wrong_ratio = {wrong}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        log(f"combiner bench: {error}")
        sys.exit(1)

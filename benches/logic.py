#!/usr/bin/env python3
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model"), str(ROOT / "rtl")]

import fine_gain_table  # noqa: E402
import loop_model  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "ring_tables"
CORNERS = ("tt", "slow", "fast")
REF = loop_model.REF_PERIOD
COLD_STOP = 40e-6
EVENT_CYCLE = 232              # reference edge of an event in lock after a preset start
STEP_LIMIT_CYCLES = 10
SHIFT_RUN_LIMIT = 8            # decisions of one sign in the first 32 after a shift
BAND_SEARCH, FINE_SEARCH, FAIL = 3, 4, 9
BYPASS_STATES = (0, 1, 2, 3)   # off, bias, reset and band search
EXTRA = ["cosim_clock_ctrl_req"] + [f"cosim_clock_ctrl_sel{output}_{bit}"
                                     for output in range(4) for bit in range(3)]


class BenchError(Exception):
    pass


# RING TABLES

def load_table(path):
    """Ring table from a ring-bench tuning file: a first line naming its run, then band,
    MHz at fine 0 and MHz at full scale for every band. A span recorded with a 12-bit
    DAC is laid over the 14-bit code."""
    try:
        rows = fine_gain_table.tuning_rows(path)
    except fine_gain_table.TableError as error:
        raise BenchError(str(error)) from None
    if len(rows) != loop_model.BANDS:
        raise BenchError(f"{path}: {len(rows)} bands, {loop_model.BANDS} expected")
    rows = [(low * 1e6, high * 1e6) for low, high in rows]
    low, high = np.array(rows).T
    mid = (low + high) / 2
    kfine = (high - low) / ((1 << loop_model.FINE_BITS) - 1) / mid
    return loop_model.check_ring({"f_band": mid.tolist(), "kfine": kfine.tolist()})


def scaled(ring, factor):
    return {**ring, "f_band": [value * factor for value in ring["f_band"]]}


def lock_codes(ring, n_div):
    """Band and fine that put the ring on target, from the band nearest mid-code"""
    target = n_div / REF
    best = None
    for band in range(loop_model.BANDS):
        at_mid = loop_model.frequency(ring, band, loop_model.FINE_MID)
        fine = loop_model.FINE_MID + (target / at_mid - 1) / ring["kfine"][band]
        if 0 <= fine < 1 << loop_model.FINE_BITS and (best is None or
                                                      abs(fine - loop_model.FINE_MID) < abs(best[1] - loop_model.FINE_MID)):
            best = (band, fine)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.1f} MHz")
    return best[0], int(round(best[1]))


# LOGIC FOR THE TABLES

def build_logic(folder, tuning):
    """d_cosim library of the logic with its fine gain table generated from a tuning file,
    as the table is set at synthesis"""
    build = folder / "logic_build"
    vlnggen = build / "vlnggen"
    vlnggen.mkdir(parents=True, exist_ok=True)
    table = vlnggen / f"{fine_gain_table.PACKAGE}.sv"
    try:
        fine_gain_table.write(tuning, table)
    except fine_gain_table.TableError as error:
        raise BenchError(str(error)) from None
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                     if path.name not in ("cayfab_cosim.sv", table.name))
    sources.insert(0, str(table))
    wrapper = vlnggen / "cayfab_cosim.v"
    wrapper.unlink(missing_ok=True)
    shutil.copy(ROOT / "rtl" / "cayfab_cosim.sv", wrapper)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "cayfab_cosim",
                             *sources, "cayfab_cosim.v"],
                            cwd=vlnggen, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU[0] += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    (vlnggen / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (vlnggen / "cayfab_cosim.so").is_file():
        raise BenchError(f"vlnggen failed, see {vlnggen / 'vlnggen.log'}")
    shutil.copy(vlnggen / "cayfab_cosim.so", build / "cayfab_cosim.so")
    ring_model = loop_model.BUILD / "ring.osdi"
    if not ring_model.is_file():
        raise BenchError(f"{ring_model} is missing, run make model")
    shutil.copy(ring_model, build / "ring.osdi")
    return build


# RUNS

CPU = [0.0]
BUILD = [loop_model.BUILD]


def run(folder, ring, schedule, stop, events=(), ring_phase=0.5, extra=False):
    """loop_model.run, optionally with the combiner request and selects recorded too"""
    if not extra:
        result = loop_model.run(folder, ring, schedule, stop, events=events, ring_phase=ring_phase,
                                build=BUILD[0])
        CPU[0] += result.cpu
        return result, None
    text, files = loop_model.deck(ring, schedule, stop, events=events, ring_phase=ring_phase,
                                  build=BUILD[0])
    line = re.search(r"^eprint .*> events.txt$", text, re.MULTILINE)
    if not line:
        raise BenchError("the model deck has no eprint line to extend")
    text = text.replace(line.group(0), line.group(0) + f"\neprint {' '.join(EXTRA)} > extra.txt")
    times, states, cpu = loop_model._ngspice(Path(folder), text, files)
    result = loop_model.Run(Path(folder), times, states, cpu,
                            [loop_model.write(*entry) for entry in schedule])
    extra_times, extra_states = loop_model.read_events(Path(folder) / "extra.txt", EXTRA)
    CPU[0] += cpu
    return result, (extra_times, extra_states)


def edge(cycle):
    return loop_model.edge_time(cycle)


def ring_count(result, start, stop):
    clock = result.ring_edges()
    return int(np.count_nonzero((clock >= start) & (clock < stop)))


class Case:
    def __init__(self, name):
        self.name = name
        self.failed = []
        self.passed = 0

    def check(self, what, condition, detail=""):
        if condition:
            self.passed += 1
        else:
            self.failed.append(f"{what}{': ' + detail if detail else ''}")


def first_after(times, start):
    later = times[times > start]
    return float(later[0]) if later.size else None


def shift_run(result, decisions=32):
    """Longest run of one sign in the first decisions after each shift to a slower gear.
    The filter takes each decision on the falling reference edge."""
    falling = result.edges("ref", rising=False)
    early = result.at("early", falling - 1e-12)
    gear = result.signal("gear")
    longest = 0
    for shift in result.times[1:][np.diff(gear) > 0]:
        length, last = 0, None
        for decision in early[falling > shift][:decisions]:
            length = length + 1 if decision == last else 1
            last = decision
            longest = max(longest, length)
    return longest


def lock_checks(case, result, n_div, stop):
    locked = result.signal("locked")
    case.check("locked at the end", locked[-1] == 1)
    lock_time = result.lock_time()
    case.check("no cal_fail", np.all(result.signal("cal_fail") != 1))
    case.check("outputs on at the end", result.signal("comb_rst")[-1] == 0)
    rises = result.edges("locked")
    case.check("locked rises once", rises.size == 1, f"{rises.size} rises")
    counted = ring_count(result, stop - 64.5 * REF, stop - 0.5 * REF)
    case.check("64-cycle count within one of N x 64", abs(counted - 64 * n_div) <= 1,
               f"{counted} against {64 * n_div}")
    return lock_time


def bypass_checks(case, result):
    """bias_filter_bypass high in the bias state, reset and band search and low from the
    fine search on, read on every falling reference edge whose state has held for a cycle,
    because the output follows the state one cycle later"""
    falling = result.edges("ref", rising=False)
    falling = falling[falling > REF]
    state = result.at("state", falling)
    held = state == result.at("state", falling - REF)
    bypass = result.at("bias_filter_bypass", falling)
    inside = np.isin(state, BYPASS_STATES)
    wrong_high = int(np.count_nonzero(held & ~inside & (bypass != 0)))
    wrong_low = int(np.count_nonzero(held & inside & (bypass != 1)))
    case.check("bias filter bypassed through the band search", wrong_low == 0,
               f"low on {wrong_low} edges")
    case.check("bias filter in use from the fine search on", wrong_high == 0,
               f"high on {wrong_high} edges")


# CASES

def cold_starts(folder, tables, log):
    cases = []
    for corner, ring in tables.items():
        for n_div in (6, 7, 8):
            for phase in (0.15, 0.65):
                case = Case(f"cold start {corner} N={n_div} phase {phase}")
                result, _ = run(folder / f"cold_{corner}_n{n_div}_{phase}", ring,
                                loop_model.cold_start(n_div), COLD_STOP, ring_phase=phase)
                lock_time = lock_checks(case, result, n_div, COLD_STOP)
                bypass_checks(case, result)
                longest = shift_run(result)
                case.check(f"at most {SHIFT_RUN_LIMIT} decisions of one sign after a gear shift",
                           longest <= SHIFT_RUN_LIMIT, f"{longest}")
                log(f"{case.name}: lock {lock_time * 1e6 if lock_time else float('nan'):.2f} us, "
                    f"band {result.signal('band')[-1]}, run after a shift {longest}, "
                    f"cpu {result.cpu:.1f} s")
                cases.append(case)
    return cases


def wrap_sweep(folder, ring, log):
    """The window ends move across the divider's wrap as the ring's starting phase moves"""
    case = Case("window end swept across the divider wrap")
    bands = []
    target_band, _ = lock_codes(ring, 8)
    for step in range(8):
        phase = step / 8
        result, _ = run(folder / f"wrap_{step}", ring, loop_model.cold_start(8), COLD_STOP,
                        ring_phase=phase)
        band = int(result.signal("band")[-1])
        bands.append(band)
        case.check(f"phase {phase:.3f} locks", result.signal("locked")[-1] == 1)
        case.check(f"phase {phase:.3f} band next to the target's", abs(band - target_band) <= 1,
                   f"band {band}, target in {target_band}")
    log(f"{case.name}: bands {bands}")
    return [case]


def unreachable(folder, ring, log):
    case = Case("ring that cannot reach the target")
    result, _ = run(folder / "unreachable", scaled(ring, 0.45), loop_model.cold_start(8), 16e-6)
    case.check("cal_fail set", result.signal("cal_fail")[-1] == 1)
    case.check("calibration failed state", result.signal("state")[-1] == FAIL)
    case.check("outputs off", np.all(result.signal("comb_rst")[result.times > edge(6)] == 1))
    case.check("never locked", np.all(result.signal("locked") != 1))
    log(f"{case.name}: state {result.signal('state')[-1]}, band {result.signal('band')[-1]}")
    return [case]


def band_override(folder, ring, log):
    case = Case("band override")
    band, _ = lock_codes(ring, 8)
    schedule = [loop_model.write(4, "n_sel", 8), loop_model.write(5, "band_override", 32 | band),
                loop_model.write(6, "ctrl", 1)]
    result, _ = run(folder / "override", ring, schedule, COLD_STOP)
    searching = result.times[result.signal("state") == FINE_SEARCH]
    after = result.times >= (searching[0] if searching.size else result.times[-1])
    case.check("band search skipped", np.all(result.signal("state") != BAND_SEARCH))
    case.check("fine search run", searching.size > 0)
    case.check("band held at the override", np.all(result.signal("band")[after] == band))
    lock_checks(case, result, 8, COLD_STOP)
    return [case]


def preset_lock(folder, ring, name, n_div=8, writes=(), events=(), stop_cycle=None, extra=False):
    band, fine = lock_codes(ring, n_div)
    start = loop_model.preset_start(band, fine, n_div)
    schedule = start + list(writes)
    stop = edge(stop_cycle or EVENT_CYCLE + 200) + REF / 2
    # The model ring runs through the bias state, so its phase at the divider's release
    # depends on the whole start. It is aimed so that the first divided edge meets its
    # reference edge, as a preset start near lock would. The writes and events of the
    # case come later and are left out of the aiming runs.
    options = dict(vdd=1.2, temp=27.0, events=(), timing=None, steps_per_cycle=8, build=BUILD[0])
    ring_phase, used = loop_model._align(Path(folder) / name / "align", ring, start, 0.0, 0.5, options)
    CPU[0] += used
    result, record = run(folder / name, ring, schedule, stop, events=events, ring_phase=ring_phase, extra=extra)
    return result, record


def locked_before(case, result, cycle):
    case.check("locked before the event", result.at("locked", [edge(cycle) - 1e-9])[0] == 1)


def n_sel_write(folder, ring, log):
    case = Case("n_sel write while locked")
    # The presets are cleared first, because a relock with them set takes the preset path
    writes = [loop_model.write(EVENT_CYCLE - 2, "band_override", 0),
              loop_model.write(EVENT_CYCLE - 1, "fine_preset", 0),
              loop_model.write(EVENT_CYCLE, "n_sel", 7)]
    result, _ = preset_lock(folder, ring, "n_sel", writes=writes, stop_cycle=EVENT_CYCLE + 1000)
    locked_before(case, result, EVENT_CYCLE)
    off = first_after(result.edges("comb_rst"), edge(EVENT_CYCLE))
    case.check("outputs off within two cycles", off is not None and off - edge(EVENT_CYCLE) <= 2 * REF)
    states = result.signal("state")[result.times > edge(EVENT_CYCLE)]
    case.check("band search rerun", np.any(states == BAND_SEARCH))
    bypass_checks(case, result)
    stop = result.times[-1]
    case.check("locked again at N = 7", result.signal("locked")[-1] == 1)
    case.check("outputs on again", result.signal("comb_rst")[-1] == 0)
    counted = ring_count(result, stop - 64.5 * REF, stop - 0.5 * REF)
    case.check("64-cycle count at N = 7", abs(counted - 64 * 7) <= 1, f"{counted}")
    return [case]


def ratio_writes(folder, ring, log):
    case = Case("ratio write on each output")
    codes = (4, 3, 1, 0)
    writes = [loop_model.write(EVENT_CYCLE + 4 * output, f"ratio{output}", code)
              for output, code in enumerate(codes)]
    result, (times, states) = preset_lock(folder, ring, "ratios", writes=writes,
                                          stop_cycle=EVENT_CYCLE + 40, extra=True)
    locked_before(case, result, EVENT_CYCLE)
    req = states[:, 0]
    toggles = times[1:][np.diff(req) != 0]
    for output, code in enumerate(codes):
        at = edge(EVENT_CYCLE + 4 * output)
        bits = states[:, 1 + 3 * output:4 + 3 * output]
        value = (bits * (1 << np.arange(3))).sum(axis=1)
        index = np.searchsorted(times, at + 2 * REF) - 1
        case.check(f"sel{output} takes {code}", value[index] == code, f"{value[index]}")
        changed = times[1:][np.diff(value) != 0]
        changed = changed[changed > at - REF / 2]
        window = toggles[(toggles > at) & (toggles < at + 4 * REF)]
        case.check(f"req toggles once after ratio{output}", window.size == 1, f"{window.size}")
        if window.size == 1 and changed.size:
            case.check(f"sel{output} stable before req", window[0] - changed[0] >= REF / 2)
    case.check("lock kept", np.all(result.signal("locked")[result.times > edge(EVENT_CYCLE)] == 1))
    return [case]


def stopped_reference(folder, ring, log):
    case = Case("stopped reference")
    stop_at = edge(EVENT_CYCLE) + REF / 4
    result, _ = preset_lock(folder, ring, "ref_stop", events=[{"kind": "ref_stop", "at": stop_at}],
                            stop_cycle=EVENT_CYCLE + 30)
    locked_before(case, result, EVENT_CYCLE)
    lost = first_after(result.edges("ref_lost"), stop_at)
    case.check("ref_lost within 12 divided cycles", lost is not None and lost - stop_at <= 12 * REF,
               f"{(lost - stop_at) / REF:.1f} cycles" if lost else "never")
    case.check("locked cleared", result.signal("locked")[-1] == 0)
    return [case]


def phase_step(folder, ring, log):
    case = Case("200 ps step in the tracking gear")
    at = edge(EVENT_CYCLE) + REF / 4
    result, _ = preset_lock(folder, ring, "phase_step",
                            events=[{"kind": "ref_step", "at": at, "size": 200e-12}],
                            stop_cycle=EVENT_CYCLE + 250)
    locked_before(case, result, EVENT_CYCLE)
    after = result.times > at
    case.check("lock kept", np.all(result.signal("locked")[after] == 1))
    case.check("tracking gear kept", np.all(result.signal("gear")[after] == 2))
    times, errors = result.phase_errors()
    late = np.abs(errors[times > result.times[-1] - 20 * REF])
    case.check("phase back within 30 ps", late.size > 0 and late.max() < 30e-12,
               f"{late.max() * 1e12:.1f} ps" if late.size else "no edges")
    return [case]


def frequency_step(folder, ring, log):
    case = Case("1.6 % frequency step in lock")
    at = edge(EVENT_CYCLE) + REF / 4
    result, _ = preset_lock(folder, ring, "frequency_step",
                            events=[{"kind": "ring_step", "at": at, "size": -0.016}],
                            stop_cycle=EVENT_CYCLE + 500)
    locked_before(case, result, EVENT_CYCLE)
    cleared = first_after(result.edges("locked", rising=False), at)
    cycles = (cleared - at) / REF if cleared else None
    case.check("locked cleared within ten reference cycles", cycles is not None and cycles <= STEP_LIMIT_CYCLES,
               f"{cycles:.1f} cycles" if cycles else "never")
    case.check("slip shown", np.any(result.signal("slip")[result.times > at] == 1))
    case.check("outputs kept running", np.all(result.signal("comb_rst")[result.times > at] == 0))
    case.check("relocked", result.signal("locked")[-1] == 1)
    log(f"{case.name}: locked cleared after {cycles if cycles else float('nan'):.1f} cycles")
    return [case]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    tables = {corner: load_table(TABLES / f"{corner}.csv") for corner in CORNERS}
    typical = tables["tt"]
    BUILD[0] = build_logic(folder, TABLES / "tt.csv")

    def log(line):
        print(line, flush=True)

    cases = []
    for step in (cold_starts, ):
        cases += step(folder, tables, log)
    for step in (wrap_sweep, unreachable, band_override, n_sel_write, ratio_writes,
                 stopped_reference, phase_step, frequency_step):
        cases += step(folder, typical, log)

    failures = 0
    for case in cases:
        for failure in case.failed:
            print(f"FAIL {case.name}: {failure}")
        failures += len(case.failed)
    checks = sum(case.passed + len(case.failed) for case in cases)
    print(f"{len(cases)} cases, {checks} checks")
    print(f"failures = {failures}")
    print(f"cpu_s = {CPU[0]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loop_model.ModelError, OSError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import cosim_ports  # noqa: E402
import fine_lines  # noqa: E402

BUILD = ROOT / "build"
LOGIC = BUILD / "cayfab_cosim.so"
REF_PS = 40000
RING_PS = 5000
RING_OFFSET_PS = 1250
INPUTS = ("clk_ref", "rst", "early", "clk_ring", "div", "state", "reg_write", "reg_addr",
          "reg_wdata")
OUTPUTS = ("bias_en", "bias_filter_bypass", "ring_rst", "band", "fine_int", "fine_prop", "n",
           "div_rst", "comb_rst", "req", "sel0", "sel1", "sel2", "sel3", "reg_rdata", "locked",
           "cal_fail", "ref_lost", "slip", "state", "gear") + cosim_ports.LINE_VECTORS
WIDTHS = {"band": 5, "fine_int": 14, "fine_prop": 8, "n": 2, "sel0": 3, "sel1": 3, "sel2": 3,
          "sel3": 3, "reg_rdata": 16, "state": 4, "gear": 2}
# Pairs that never differ by their logic: a binary line and its code's own bit, the end
# elements (mid0 is off1, mid7 is out6), and out3, which is the field's top bit
TWINS = ({frozenset((f"low{bit}", f"fine_int[{bit}]")) for bit in range(8)}
         | {frozenset((f"prop{bit}", f"fine_prop[{bit}]")) for bit in range(8)}
         | {frozenset((f"{prefix}mid0", f"{prefix}off1")) for prefix in "tm"}
         | {frozenset((f"{prefix}mid7", f"{prefix}out6")) for prefix in "tm"}
         | {frozenset(("tout3", "fine_int[13]")), frozenset(("mout3", "fine_int[10]"))})


class Stimulus:
    """Reference cycles of register traffic, with a ring of exactly 8 cycles a
    reference period and a divide-by-8 divider that the test turns on and off."""

    def __init__(self):
        self.cycles = []
        self.ring = True
        self.reference = True
        self.early = "hold"
        self.reset = True

    def cycle(self, count=1, write=None, addr=0):
        for _ in range(count):
            self.cycles.append({"write": write, "addr": addr, "ring": self.ring,
                                "reference": self.reference, "early": self.early,
                                "reset": self.reset})
            write = None

    def write(self, addr, data, settle=1):
        self.cycle(1, write=(addr, data), addr=addr)
        self.cycle(settle, addr=addr)

    def read(self, addr, count=1):
        self.cycle(count, addr=addr)

    def events(self):
        """(time in ps, signal, value) for every change, and the sample times."""
        events, samples = [], []
        state = 0
        skip = 0
        for index, cycle in enumerate(self.cycles):
            start = index * REF_PS
            if cycle["reference"]:
                events += [(start, "clk_ref", 1), (start + REF_PS // 2, "clk_ref", 0)]
            events.append((start - 15000, "rst", int(cycle["reset"])))
            if cycle["early"] == "alternate":
                events.append((start + 1000, "early", index % 2))
            write = cycle["write"]
            events += [(start - 15000, "reg_write", int(write is not None)),
                       (start - 15000, "reg_addr", cycle["addr"])]
            if write:
                events.append((start - 15000, "reg_wdata", write[1]))
            if cycle["ring"] == "slip":
                skip = 2
            if cycle["ring"]:
                for edge in range(REF_PS // RING_PS):
                    rise = start + RING_OFFSET_PS + edge * RING_PS
                    if skip:
                        skip -= 1
                        continue
                    events += [(rise, "clk_ring", 1), (rise + RING_PS // 2, "clk_ring", 0)]
                    state = (state + 1) % 8
                    events.append((rise + 100, "state", state))
                    events.append((rise + 150, "div", int(state == 0)))
            samples += [start + 15000, start + 35000]
        events.sort(key=lambda event: event[0])
        return [event for event in events if event[0] >= 0], samples


def build_stimulus():
    s = Stimulus()
    s.cycle(4)
    s.reset = False
    s.cycle(4)

    # Reset values of every register
    for addr in range(16):
        s.read(addr)

    # Codes held still in the tracking gear
    s.write(0xA, 0)
    s.write(0xB, 0)
    s.write(0x1, 6)
    for addr in (0x2, 0x3, 0x4, 0x5):
        s.write(addr, 0)
    s.write(0xC, 0x20)
    s.write(0xD, 0x8000)
    s.write(0x0, 1, settle=8)

    # One a bit of the integral code, band and the divider code
    for bit in range(14):
        s.write(0xD, 0x8000 | 1 << bit)
        s.write(0x0, 3, settle=8)
        s.read(0xF, 2)
    s.write(0xD, 0x8000)

    # Every top element and middle part of the fine DAC, the two apart
    for value in range(8):
        s.write(0xD, 0x8000 | value << 11 | (7 - value) << 8)
        s.write(0x0, 3, settle=8)
    s.write(0xD, 0x8000)
    for bit in range(5):
        s.write(0xC, 0x20 | 1 << bit)
        s.write(0x0, 3, settle=8)
    s.write(0xC, 0x20)
    s.write(0x0, 3, settle=8)

    # One a bit of the proportional code, which follows kp_track on the late decisions
    for bit in range(8):
        s.write(0xA, 1 << bit, settle=2)
        s.write(0xA, 0, settle=2)
    for divide in (7, 8, 6):
        s.write(0x1, divide, settle=8)

    # One a bit of each select, and req alone
    for addr in (0x2, 0x3, 0x4, 0x5):
        for code in (1, 2, 4):
            s.write(addr, code, settle=2)
        s.write(addr, 0, settle=2)
    s.write(0x2, 0, settle=3)

    # One a bit of the register read data
    for bit in range(12):
        s.write(0x7, 1 << bit)
    s.write(0x7, 384)
    s.write(0xD, 0x8000 | 1 << 12)
    s.write(0x0, 3, settle=8)
    s.read(0xF, 2)
    s.write(0xD, 0x8000 | 1 << 13)
    s.write(0x0, 3, settle=8)
    s.read(0xF, 2)
    s.write(0xD, 0x8000)
    s.read(0xD, 2)
    s.write(0x0, 3, settle=8)
    s.read(0xE, 2)

    # Stopped ring: the band search fails
    s.write(0x0, 0, settle=2)
    s.write(0xC, 0)
    s.write(0xD, 0)
    s.ring = False
    s.write(0x0, 1)
    s.read(0xE, 200)
    s.ring = True
    s.cycle(4)

    # Stopped reference with the ring and divider running
    s.reference = False
    s.cycle(30)
    s.reference = True
    s.read(0xE, 6)

    # Lock from the preset codes, then a slip of two ring cycles
    s.write(0x0, 0, settle=2)
    s.write(0xE, 0)
    s.write(0xA, 3)
    s.write(0xB, 3)
    s.write(0x1, 8)
    s.write(0xC, 0x20 | 5)
    s.write(0xD, 0x8000 | 100)
    s.early = "alternate"
    s.write(0x0, 1)
    s.read(0xE, 200)
    s.ring = "slip"
    s.cycle(1)
    s.ring = True
    s.read(0xE, 150)
    s.write(0x0, 0, settle=4)
    return s


def vcd_values(path):
    """Value changes of a VCD file as {name: [(time in ps, value)]}."""
    names, changes, time, scale = {}, {}, 0, None
    text = Path(path).read_text()
    match = re.search(r"\$timescale\s+(\d+)\s*(\w+)\s+\$end", text)
    if not match:
        raise ValueError(f"{path}: no timescale")
    scale = int(match.group(1)) * {"fs": 1e-3, "ps": 1, "ns": 1e3}[match.group(2)]
    for line in text.splitlines():
        line = line.strip()
        var = re.match(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)", line)
        if var:
            names[var.group(1)] = var.group(2)
            changes[var.group(2)] = []
        elif line.startswith("#"):
            time = int(line[1:]) * scale
        elif line[:1] in "01xzXZ" and line[1:] in names:
            changes[names[line[1:]]].append((time, line[0]))
        elif line and not line.startswith("$") and not line.startswith("end"):
            if line[1:] not in names and line[:1] in "01xzXZ":
                raise ValueError(f"{path}: unknown identifier in {line!r}")
    return changes


def value_at(changes, time):
    value = "x"
    for at, level in changes:
        if at > time:
            break
        value = level
    return value


def sanitize(name):
    return re.sub(r"[\[\].]+", "_", name).rstrip("_")


def test_every_output_bit_reaches_its_node(tmp_path):
    if not LOGIC.is_file():
        pytest.fail(f"{LOGIC} is missing, run make logic")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    stimulus = build_stimulus()
    events, samples = stimulus.events()

    # Full input state after each event time
    current = {name: 0 for name in INPUTS}
    current["rst"] = 1
    rows = []
    for time, name, value in events:
        current[name] = value
        if rows and rows[-1][0] == time:
            rows[-1] = (time, dict(current))
        else:
            rows.append((time, dict(current)))

    # ICARUS REFERENCE, BY SIGNAL NAME
    (tmp_path / "stimulus.txt").write_text("".join(
        f"{time} " + " ".join(str(state[name]) for name in INPUTS) + "\n" for time, state in rows))
    (tmp_path / "samples.txt").write_text("".join(f"{time}\n" for time in samples))
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                     if path.name != "cayfab_cosim.sv")
    subprocess.run(["iverilog", "-g2012", "-o", "walk.vvp", *sources,
                    str(ROOT / "tests" / "rtl" / "cosim_walk_tb.sv")],
                   cwd=tmp_path, check=True, capture_output=True)
    subprocess.run(["vvp", "-n", "walk.vvp"], cwd=tmp_path, check=True, capture_output=True)
    reference = {}
    for line in (tmp_path / "reference.txt").read_text().splitlines():
        values = [int(field) for field in line.split()]
        bits = {}
        for name, value in zip(OUTPUTS, values[1:]):
            width = WIDTHS.get(name, 1)
            if name in cosim_ports.LINE_VECTORS:
                bits.update({line: (value >> bit) & 1
                             for bit, line in enumerate(cosim_ports.bit_names(name))})
            elif width == 1:
                bits[name] = value
            else:
                bits.update({f"{name}[{bit}]": (value >> bit) & 1 for bit in range(width)})
        bits.update({f"spare[{bit}]": 0 for bit in range(6)})
        reference[values[0]] = bits
    assert len(reference) == len(samples)

    # NGSPICE THROUGH D_COSIM
    names = cosim_ports.ports(BUILD)
    mapping = {}
    for name in names["inputs"]:
        mapping["din." + name if name.startswith("state") else name] = "in_" + sanitize(name)
    for name in names["outputs"]:
        key = "status." + name if name.startswith("state") else name
        mapping[key] = "out_" + sanitize(name)
    din, dout = cosim_ports.node_lists(BUILD, mapping)

    def input_bit(state, name):
        field, _, bit = name.partition("[")
        return (state[field] >> int(bit.rstrip("]") or 0)) & 1

    lines = []
    for time, state in rows:
        bits = " ".join(f"{input_bit(state, name)}s" for name in names["inputs"])
        lines.append(f"{time * 1e-12:.6e} {bits}\n")
    (tmp_path / "source.txt").write_text("".join(lines))
    stop = (samples[-1] + 10000) * 1e-12
    # eprvcd takes at most 93 nodes a call
    nodes = dout.split()
    chunks = [nodes[index:index + 90] for index in range(0, len(nodes), 90)]
    dumps = "".join(f"eprvcd {' '.join(chunk)} > walk{index}.vcd\n" for index, chunk in enumerate(chunks))
    deck = f"""cayfab d_cosim pin order walk
asource [{din}] stimulus
.model stimulus d_source(input_file="source.txt")
alogic [{din}] [{dout}] logic
.model logic d_cosim simulation="{LOGIC}" delay=10p
vdummy dummy 0 0
rdummy dummy 0 1k
.control
set num_threads=1
tran 1n {stop:.6e}
{dumps}quit
.endc
.end
"""
    (tmp_path / "walk.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "walk.cir"], cwd=tmp_path, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    changes = {}
    for index in range(len(chunks)):
        changes.update(vcd_values(tmp_path / f"walk{index}.vcd"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"walk: {len(samples)} samples, {len(rows)} input events, cpu {cpu:.1f} s")

    # COMPARE
    node_of = {name: "out_" + sanitize(name) for name in names["outputs"]}
    mismatches = []
    for time in samples:
        for name in names["outputs"]:
            got = value_at(changes[node_of[name]], time)
            want = str(reference[time][name])
            if got != want:
                mismatches.append(f"{name} at {time} ps: node {got}, RTL {want}")
    assert not mismatches, f"{len(mismatches)} mismatches, first: {mismatches[:10]}"

    # COVERAGE
    columns = {name: tuple(reference[time][name] for time in samples) for name in names["outputs"]}
    spares = [name for name in columns if name.startswith("spare")]
    assert all(not any(columns[name]) for name in spares)
    live = [name for name in columns if name not in spares]
    stuck = [name for name in live if len(set(columns[name])) < 2]
    assert not stuck, f"bits never toggled: {stuck}"
    seen = {}
    for name in live:
        twin = seen.get(columns[name])
        assert twin is None or frozenset((name, twin)) in TWINS, f"{name} and {twin} never differ"
        seen[columns[name]] = name

    # Lines against the interface's own decode of the codes
    wrong_lines = []
    for time in samples:
        code = sum(reference[time][f"fine_int[{bit}]"] << bit for bit in range(14))
        prop = sum(reference[time][f"fine_prop[{bit}]"] << bit for bit in range(8))
        levels = fine_lines.levels(code, prop)
        wrong_lines += [f"{line} at {time} ps" for line in fine_lines.LINES
                        if reference[time][line] != levels[line]]
    assert not wrong_lines, f"lines that differ from fine_lines.levels: {wrong_lines[:10]}"
    for prefix in ("t", "m"):
        for time in samples:
            routes = [sum(reference[time].get(f"{prefix}{kind}{k}", 0) for kind in ("out", "mid", "off"))
                      for k in range(fine_lines.SEGMENTS)]
            assert routes == [1] * fine_lines.SEGMENTS, f"{prefix} elements routed {routes} at {time} ps"

    vectors = {"ring_ctrl": cosim_ports.bit_names("ring_ctrl"),
               "clock_ctrl": cosim_ports.bit_names("clock_ctrl"),
               "status": [name for name in cosim_ports.bit_names("status")
                          if not name.startswith("spare")]}
    # A bit walks when two samples of its vector differ in that bit alone
    walked = set()
    for bits in vectors.values():
        words = {tuple(reference[time][name] for name in bits) for time in samples}
        for index, name in enumerate(bits):
            if any(word[:index] + (1 - word[index],) + word[index + 1:] in words for word in words):
                walked.add(name)
    print(f"walk: {len(walked)} of {len(live)} bits changed alone in their vector, "
          f"every pair of the {len(live)} told apart but the {len(TWINS)} that their logic ties")
    print("walk: not alone:", sorted(set(live) - walked))
    controls = vectors["ring_ctrl"] + vectors["clock_ctrl"]
    assert not set(controls) - walked, f"control bits never changed alone: {set(controls) - walked}"

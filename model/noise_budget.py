#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fine_lines  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

KIT_LIBRARIES = (("cornerMOSlv.lib", "mos"), ("cornerMOShv.lib", "mos"), ("cornerRES.lib", "res"),
                 ("cornerCAP.lib", "cap"), ("cornerHBT.lib", "hbt"), ("cornerDIO.lib", "dio"))

OUTPUT_HZ = 200e6
RING_NODES = ("a1", "a2", "a3", "a4", "b1", "b2", "b3", "b4")
KICKED_NODE = "a1"
SUPPLY_OHMS = 0.5
PHASE_LOADS = {0: "16f"} | {phase: "12f" for phase in range(45, 360, 45)}   # as the ring bench

KICK_COUNT = 20
KICK_CHARGE = 2e-15          # about 2 % of the node's charge swing
KICK_WIDTH = 20e-12
KICK_SEED = 6
SETTLE_CYCLES = 8
KICK_START = 5               # cycle of the first kick; the unkicked copy takes up the settling
REFERENCE_CYCLES = 3
KICK_GAP = 1.2               # cycles from a kick to the first edge that is used
KICK_MARGIN = 0.05           # cycles kept clear between a used edge and the next kick
STEPS_PER_CYCLE = 200

NOISE_START = 1e3
NOISE_STOP = 1e8
NOISE_POINTS_PER_DECADE = 5
JITTER_START = 10e3
JITTER_STOP = 12.5e6

# Device groups, matched on the leaf subcircuit and the start of the device name. A stage
# group is local to one ring node. A common group reaches every node at once through the
# bias node named last.
GROUPS = (
    ("starving", "ring", r"xr?s[pn]", None),
    ("input", "ring", r"xi[pn]", None),
    ("cross-coupling", "ring", r"xx[pn]", None),
    ("ring NMOS bias", "ring", r"xr?nleg|xr?ndiode", "vbn"),
    ("ring PMOS bias", "ring", r"xr?diode|xr?copy", "ictl"),
    ("reset and buffers", "ring", r"", None),
    ("fine DAC", "dac_fine", r"", "ictl"),
    ("band DAC", "dac_band", r"", "ictl"),
    ("bias", "bias", r"", "ictl"),
)
BIAS_NODES = ("ictl", "vbn")
TEST_CURRENT = 0.2e-6        # DC step into a bias node for the sign of its transfer
TUNING_CURRENT = 1e-6


class NoiseBudgetError(Exception):
    pass


# RUNNING NGSPICE

def ngspice(folder, name, text):
    """Run one deck with the loop bench's runner, return its CPU seconds; raise on any ngspice error."""
    try:
        cpu = loop.ngspice(folder, name, text)
    except loop.BenchError as error:
        raise NoiseBudgetError(str(error)) from error
    # .noise reports a failed operating point only in its log
    if "Too many iterations" in (folder / f"{name}.log").read_text(errors="replace"):
        raise NoiseBudgetError(f"ngspice failed on {folder / name}.cir, see {name}.log")
    return cpu


def kit_header(folder, corner_name, limits=ROOT / "signoff" / "cayfab.limits.toml"):
    """Write the kit header of a corner of the limits file, as the sign-off tool does."""
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner_name not in corners:
        raise NoiseBudgetError(f"no corner {corner_name!r} in {limits}")
    corner = corners[corner_name]
    process = corner["process"]
    if not os.environ.get("PDK_ROOT"):
        raise NoiseBudgetError("PDK_ROOT is not set, it must name the folder that holds ihp-sg13g2")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    lines = [f"* {corner_name}"]
    for library, kind in KIT_LIBRARIES:
        if kind in ("mos", "dio"):
            section = f"{kind}_{process}"
        else:
            section = f"{kind}_{corner.get(kind, 'typ')}"
        lines.append(f".lib {kit / 'models' / library} {section}")
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, float(corner["vdd"])


# NETLIST

def _joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuit name -> (ports, body lines), continuation lines joined."""
    found = {}
    current = None
    for line in _joined_lines(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            found[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("*"):
            found[current][1].append(line)
    return found


def _instance_model(fields):
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower(), names[:-1]


def probe_copies(cells):
    """Subcircuit text that exposes the ring's stage nodes and vbn as ports.

    ring_probe is the ring with RING_NODES and vbn added to its ports. Where the project has
    an oscillator parent, oscillator_probe is that parent with its ring swapped for
    ring_probe, and with the ring's ictl net added to its ports too."""
    if "ring" not in cells:
        raise NoiseBudgetError("the netlist has no ring subcircuit")
    ring_ports, body = cells["ring"]
    used = {field.lower() for line in body for field in line.split()[1:]}
    missing = [node for node in RING_NODES + ("vbn",) if node not in used]
    if missing or "ictl" not in ring_ports:
        raise NoiseBudgetError(f"ring has no node {', '.join(missing or ['ictl'])}")
    exposed = list(RING_NODES) + ["vbn"]
    text = f".subckt ring_probe {' '.join(ring_ports + exposed)}\n" + "\n".join(body) + "\n.ends\n"
    if "oscillator" in cells:
        ports, body = cells["oscillator"]
        lines = []
        control = []
        for line in body:
            fields = line.split()
            if fields[0].lower().startswith("x") and _instance_model(fields)[0] == "ring":
                _, nodes = _instance_model(fields)
                if len(nodes) != len(ring_ports):
                    raise NoiseBudgetError(f"oscillator's ring instance has {len(nodes)} nodes")
                parameters = [field for field in fields[1:] if "=" in field]
                line = " ".join([fields[0]] + nodes + exposed + ["ring_probe"] + parameters)
                control.append(nodes[ring_ports.index("ictl")].lower())
            lines.append(line)
        if len(control) != 1 or control[0] in ports:
            raise NoiseBudgetError("oscillator must hold one ring whose ictl net is internal")
        text += (f".subckt oscillator_probe {' '.join(ports + exposed + control)}\n"
                 + "\n".join(lines) + "\n.ends\n")
    return text


def device_types(cells, top):
    """Hierarchical instance path -> leaf subcircuit, from top-level instances {name: model}."""
    paths = {}

    def walk(path, model):
        paths[path] = model
        for line in cells.get(model, ((), []))[1]:
            fields = line.split()
            if fields[0].lower().startswith("x"):
                child, _ = _instance_model(fields)
                if child in cells:
                    walk(f"{path}.{fields[0].lower()}", child)

    for name, model in top.items():
        walk(name, model)
    return paths


CODE_PORT = re.compile(r"(?:fine|int)(\d+)")     # a binary integral code, LSB first
PROPORTIONAL_PORT = re.compile(r"prop\d+")        # held at 0, so the integral code alone sets ictl


def fine_width(cells):
    owner = "oscillator" if "oscillator" in cells else "dac_fine"
    ports = cells[owner][0]
    if set(fine_lines.LINES) <= set(ports):
        return fine_lines.CODE_BITS
    return sum(1 for port in ports if CODE_PORT.fullmatch(port))


def port_nets(ports, net):
    """Deck nets for a subcircuit's ports: vss on 0 and every other port on its own net."""
    return " ".join("0" if port == "vss" else net(port) for port in ports)


def control_level(port, band, fine):
    """Level (0 or 1) of a control port of the oscillator or its DACs at band and integral
    code fine with the proportional code at 0, or None for a port that is no control."""
    code = CODE_PORT.fullmatch(port)
    if re.fullmatch(r"band\d+", port):
        return (band >> int(port[4:])) & 1
    if port in fine_lines.LINES:
        return fine_lines.levels(fine, 0)[port]
    if code:
        return (fine >> int(code.group(1))) & 1
    if PROPORTIONAL_PORT.fullmatch(port):
        return 0
    return None


def code_sources(ports, net, vdd, band, fine, suffix=""):
    """One DC source a control port."""
    lines = []
    for port in ports:
        level = control_level(port, band, fine)
        if level is not None:
            lines.append(f"v{port}{suffix} {net(port)} 0 {vdd if level else 0}\n")
    return "".join(lines)


def setup(folder, header, netlist):
    """Run folder with its .spiceinit, and the cells of the netlist and its parents with the probe copies."""
    folder = Path(folder).resolve()
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    loop.spiceinit(folder)
    cells = subcircuits(netlist.read_text() + "".join(path.read_text() for path in loop.parent_paths(netlist)))
    probes = folder / "probes.sp"
    probes.write_text(probe_copies(cells))
    cells.update(subcircuits(probes.read_text()))
    return folder, header, netlist, cells, probes


# DECKS

def oscillator_block(cells, vdd, band, fine, rst, suffix=""):
    """Supply, codes, oscillator and phase loads. Every top-level node but 0 gets the suffix,
    so a second copy can sit in the same deck."""
    width = fine_width(cells)
    if not 0 <= fine < 2 ** width:
        raise NoiseBudgetError(f"fine code {fine} does not fit {width} bits")
    if not 0 <= band < 32:
        raise NoiseBudgetError(f"band {band} outside 0 to 31")

    def net(name):
        return name + suffix

    phases = " ".join(net(f"d{phase}") for phase in range(0, 360, 45))
    nodes = " ".join(net(node) for node in RING_NODES + ("vbn",))
    vdd_net, rst_net = net("vdd"), net("rst")
    text = (f"vsupply{suffix} {net('supply')} 0 {vdd} ac 1\nrsupply{suffix} {net('supply')} {vdd_net} {SUPPLY_OHMS}\n"
            f"ven{suffix} {net('en')} 0 {vdd}\nvrst{suffix} {rst_net} 0 {rst}\n")
    if "oscillator" in cells:
        ports = cells["oscillator"][0]
        text += code_sources(ports, net, vdd, band, fine, suffix)
        text += f"xosc{suffix} {port_nets(ports, net)} {nodes} {net('ictl')} oscillator_probe\n"
        top = {f"xosc{suffix}": "oscillator_probe"}
    else:
        ports = list(dict.fromkeys(cells["dac_band"][0] + cells["dac_fine"][0]))
        text += code_sources(ports, net, vdd, band, fine, suffix)
        text += (f"xbias{suffix} {net('en')} {net('iref')} {vdd_net} 0 bias\n"
                 f"xband{suffix} {port_nets(cells['dac_band'][0], net)} dac_band\n"
                 f"xfine{suffix} {port_nets(cells['dac_fine'][0], net)} dac_fine\n"
                 f"xring{suffix} {net('ictl')} {rst_net} {phases} {net('icopy')} {vdd_net} 0 {nodes} ring_probe\n")
        top = {f"xbias{suffix}": "bias", f"xband{suffix}": "dac_band", f"xfine{suffix}": "dac_fine",
               f"xring{suffix}": "ring_probe"}
    text += "".join(f"cphase{phase}{suffix} {net(f'd{phase}')} 0 {load}\n" for phase, load in PHASE_LOADS.items())
    text += f"xicopyload{suffix} {net('icopy')} {net('icopy')} 0 0 sg13_lv_nmos w=4u l=1u\n"
    return text, top


def _preamble(title, header, netlist, probes):
    return f"{title}\n.include {header}\n.include {netlist}\n{loop.parent_includes(netlist)}.include {probes}\n"


def kick_schedule(period, count=KICK_COUNT, seed=KICK_SEED, start_cycle=KICK_START):
    """Kick phases (cycle fractions, stratified and shuffled), times from the first settled
    edge, and alternating charge signs.

    Each kick k falls in its own stratum [k/count, (k+1)/count) of the cycle, at a seeded
    random place, in a seeded order. A kick goes into the first cycle that starts
    KICK_GAP + KICK_MARGIN cycles after the previous kick, or the cycle after that when it
    would come within KICK_MARGIN of the edge, so every segment between kicks holds a settled
    edge even after the accumulated phase shift. The signs alternate so that the shifts do
    not add up."""
    generator = np.random.default_rng(seed)
    phases = (np.arange(count) + generator.uniform(0.05, 0.95, count)) / count
    phases = phases[generator.permutation(count)]
    positions = np.empty(count)
    cycle = start_cycle
    for k, phase in enumerate(phases):
        if k:
            cycle = int(np.ceil(positions[k - 1] + KICK_GAP + KICK_MARGIN))
        if phase < KICK_MARGIN:
            cycle += 1
        positions[k] = cycle + phase
    signs = np.where(np.arange(count) % 2, -1.0, 1.0)
    return phases, positions * period, signs


def _kick_source(times, charges, node):
    points = ["0 0"]
    for center, charge in zip(times, charges):
        points += [f"{center - KICK_WIDTH / 2:.6e} 0", f"{center:.6e} {2 * charge / KICK_WIDTH:.6e}",
                   f"{center + KICK_WIDTH / 2:.6e} 0"]
    return f"ikick 0 {node} pwl({' '.join(points)})\n"


def transient_deck(header, netlist, probes, cells, vdd, band, fine, period, stop, kicks=None,
                   charges=None, op_file=None, tuning_current=0.0):
    """Ring released from reset at 0.2 ns. With kicks, a second, unkicked copy (nodes
    suffixed _ref) runs in the same deck, so both see the same time steps."""
    release = 0.2e-9
    rst = f"pwl(0 {vdd} {release:.4e} {vdd} {release + 0.1e-9:.4e} 0)"
    block, _ = oscillator_block(cells, vdd, band, fine, rst)
    text = _preamble("cayfab ring impulse sensitivity", header, netlist, probes) + block
    if tuning_current:
        text += f"itest_ictl 0 ictl dc {tuning_current:g}\n"
    saved = ["v(d0)"] + [f"v({node})" for node in RING_NODES]
    if kicks is not None:
        text += oscillator_block(cells, vdd, band, fine, rst, "_ref")[0]
        text += _kick_source(kicks, charges, KICKED_NODE)
        saved = ["v(d0)", "v(d0_ref)"]
    op_lines = f"op\nset filetype=ascii\nwrite {op_file} all\n" if op_file else ""
    text += f""".options method=trap
.control
{op_lines}save {' '.join(saved)}
tran 5p {stop:.6e} 0 {period / STEPS_PER_CYCLE:.4e}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {' '.join(saved)}
quit
.endc
.end
"""
    return text


def noise_deck(header, netlist, probes, cells, vdd, band, fine, forced, nodeset):
    """Frozen bias points: every ring node held at its transient voltage, the current into
    the kicked node read through a zero-volt source and a 1-ohm noiseless transresistance.
    At each point a small DC current into each bias node gives the sign of its transfer."""
    block, top = oscillator_block(cells, vdd, band, fine, "0")
    text = _preamble("cayfab ring noise at frozen bias points", header, netlist, probes) + block
    for node in RING_NODES:
        if node == KICKED_NODE:
            text += f"vforce_{node} {node} sense {forced[0][node]:.6f}\nvsense sense 0 0\n"
        else:
            text += f"vforce_{node} {node} 0 {forced[0][node]:.6f}\n"
    text += "hprobe probe 0 vsense 1\n"
    text += "".join(f"itest_{node} 0 {node} dc 0\n" for node in BIAS_NODES)
    if nodeset:
        text += ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in nodeset.items()) + "\n"
    control = ["set filetype=ascii"]
    for k, point in enumerate(forced):
        control += [f"alter vforce_{node} dc = {point[node]:.6f}" for node in RING_NODES]
        control += [f"noise v(probe) vsupply dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1",
                    "setplot noise1", f"write noise{k}.raw all", "op",
                    "print i(vsense) >> transfer.txt"]
        for node in BIAS_NODES:
            control += [f"alter itest_{node} dc = {TEST_CURRENT:g}", "op", "print i(vsense) >> transfer.txt",
                        f"alter itest_{node} dc = 0"]
        control.append("destroy all")
    text += ".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    return text, top


def read_transfer(path, points):
    """Current into the kicked node per ampere into each bias node, one row per bias point."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBudgetError(f"{path}: no such file")
    values = [float(value) for value in re.findall(r"i\(vsense\)\s*=\s*(\S+)", path.read_text())]
    columns = len(BIAS_NODES) + 1
    if len(values) != points * columns:
        raise NoiseBudgetError(f"{path}: {len(values)} currents, {points * columns} expected")
    table = np.array(values).reshape(points, columns)
    return {node: (table[:, k + 1] - table[:, 0]) / TEST_CURRENT for k, node in enumerate(BIAS_NODES)}


# READING RESULTS

def read_raw(path):
    """Names and real values of an ngspice ASCII raw file (one plot)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBudgetError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseBudgetError(f"{path}: not an ngspice ASCII raw file") from error
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count:
        raise NoiseBudgetError(f"{path}: {len(names)} variable names, {count} declared")
    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseBudgetError(f"{path}: {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseBudgetError(f"{path}: unreadable value") from error
    if not np.all(np.isfinite(table)):
        raise NoiseBudgetError(f"{path}: NaN or infinite values")
    return {name: table[:, k] for k, name in enumerate(names)}


def operating_point(path, skip):
    values = read_raw(path)
    nodes = {}
    for name, value in values.items():
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match.group(1) and match.group(1) not in skip:
            nodes[match.group(1)] = float(value[0])
    if not nodes:
        raise NoiseBudgetError(f"{path}: no node voltages")
    return nodes


def device_spectra(values):
    """Per-device output noise density (V/sqrt(Hz)) keyed by the device's instance path."""
    devices = {}
    for name in values:
        match = re.fullmatch(r"onoise_n\.(.+)\.n[a-z0-9_]+", name)
        if match:
            path = match.group(1)
            if path not in devices or len(name) < len(devices[path]):
                devices[path] = name
    if not devices:
        raise NoiseBudgetError("noise output names no device")
    return {path: values[name] for path, name in devices.items()}


def group_of(path, paths):
    parent, _, device = path.rpartition(".")
    leaf = paths.get(parent, "")
    leaf = "ring" if leaf == "ring_probe" else leaf
    for group, cell, pattern, node in GROUPS:
        if leaf == cell and re.match(pattern, device):
            return group, node
    return "other", None


# IMPULSE SENSITIVITY

def rising_edges(wave, vdd):
    edges = measure.edge_times(wave["time"], wave["v(d0)"], vdd / 2)
    if edges.size < 4:
        raise NoiseBudgetError(f"ring made {edges.size} cycles")
    return np.asarray(edges)


def reference_timing(edges, first=SETTLE_CYCLES):
    """Period and phase origin from the settled edges of the unkicked run."""
    settled = edges[first:]
    if settled.size < 4:
        raise NoiseBudgetError(f"planning run has {settled.size} settled cycles, 4 needed; is period_guess near the ring's period?")
    index = np.arange(settled.size)
    period, origin = np.polyfit(index, settled, 1)
    spread = np.std(settled - (origin + period * index))
    drift = abs(np.mean(np.diff(settled[: settled.size // 2]))
                / np.mean(np.diff(settled[settled.size // 2:])) - 1)
    return period, origin, spread, drift


def phase_shifts(edges, reference, kick_times, period, gap=KICK_GAP):
    """Edge delay caused by each kick (seconds, positive is later), the phase at which each
    kick arrived (cycle fraction after a rising d0 edge of the kicked ring) and the worst
    spread of the delay inside a segment.

    edges and reference are the rising d0 edges of the kicked and the unkicked ring. The
    kicked edges are split into segments between kicks, keeping those at least gap cycles
    after the kick that opens the segment, and each segment's mean delay against the
    unkicked ring is the sum of the shifts so far."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size == 0 or np.any(np.diff(kick_times) <= 0):
        raise NoiseBudgetError("kick times must be increasing")
    count = min(edges.size, reference.size)
    if count < 2 or abs(edges.size - reference.size) > 1:
        raise NoiseBudgetError(f"kicked ring made {edges.size} cycles, unkicked {reference.size}")
    edges, delay = edges[:count], edges[:count] - reference[:count]
    if np.any(np.abs(delay) > period / 4):
        raise NoiseBudgetError("the kicks moved the phase by more than a quarter period, not small")
    before = (edges < kick_times[0]) & (edges > kick_times[0] - 4 * period)
    if np.count_nonzero(before) < 2:
        raise NoiseBudgetError("fewer than two edges before the first kick")
    offsets = [np.mean(delay[before])]
    spread = [np.ptp(delay[before])]
    phases = []
    bounds = list(kick_times) + [np.inf]
    for k, kick in enumerate(kick_times):
        chosen = (edges >= kick + gap * period) & (edges < bounds[k + 1])
        if not np.any(chosen):
            raise NoiseBudgetError(f"no settled edge after kick {k}")
        offsets.append(np.mean(delay[chosen]))
        spread.append(np.ptp(delay[chosen]))
        last = edges[edges <= kick]
        if last.size == 0:
            raise NoiseBudgetError(f"no edge before kick {k}")
        phases.append((kick - last[-1]) / period)
    return np.diff(offsets), np.array(phases), max(spread)


def isf_from_shifts(shifts, period, charges):
    """Phase advance per unit charge (rad/C), which is Gamma(x)/q_max."""
    return -2 * np.pi * np.asarray(shifts) / period / np.asarray(charges)


# PHASE NOISE

def split_spectra(sensitivity, spectra, transfer=None, nodes=len(RING_NODES)):
    """Single-sided S_phi(f) * (2 pi f)^2 of one source, over frequency.

    sensitivity: Gamma/q_max at the bias points, rad/C.
    spectra: array [points, frequencies] of the source's current PSD into the node, A^2/Hz.
    transfer: None for a stage source, which is one of `nodes` independent copies, one per
    equivalent node. Its baseband part goes through the effective Gamma_dc, and its white
    part (the top frequency) folds down from every harmonic through the effective Gamma_rms.
    For a common source, transfer is the signed current into the node per ampere into the
    bias node that carries the source. It drives every node together, so the nodes add in
    amplitude and only the effective dc term is left."""
    gamma = np.asarray(sensitivity, dtype=float)[:, None]
    spectra = np.asarray(spectra, dtype=float)
    if spectra.ndim != 2 or spectra.shape[0] != gamma.shape[0]:
        raise NoiseBudgetError("spectra must hold one row per bias point")
    if np.any(spectra < 0) or not np.all(np.isfinite(spectra)):
        raise NoiseBudgetError("negative or non-finite noise density")
    amplitude = np.sqrt(spectra)
    if transfer is not None:
        sign = np.sign(np.asarray(transfer, dtype=float))[:, None]
        if sign.shape[0] != gamma.shape[0]:
            raise NoiseBudgetError("transfer must hold one value per bias point")
        return (nodes * np.mean(gamma * sign * amplitude, axis=0)) ** 2
    white = spectra[:, -1:]
    baseband = np.mean(gamma * amplitude, axis=0) ** 2
    folded = np.mean(gamma ** 2 * white) - np.mean(gamma * np.sqrt(white)) ** 2
    return nodes * (baseband + folded)


def phase_noise_white(gamma_rms_per_charge, current_psd, offset):
    """L(f), linear, of white current noise through a stationary ISF: Gamma_rms^2 S_i / (2 q^2 w^2)."""
    return gamma_rms_per_charge ** 2 * current_psd / (2 * (2 * np.pi * np.asarray(offset)) ** 2)


def loop_transfer(frequency, bandwidth, order=2, damping=1 / np.sqrt(2)):
    """H(f) of a first-order loop, or of a second-order type-II loop, with the given -3 dB bandwidth."""
    frequency = np.asarray(frequency, dtype=float)
    if bandwidth <= 0:
        raise NoiseBudgetError("bandwidth must be positive")
    if order == 1:
        return 1 / (1 + 1j * frequency / bandwidth)
    if order != 2:
        raise NoiseBudgetError("order must be 1 or 2")
    # H(s) = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2), fn placed so that |H| = 1/sqrt(2) at the bandwidth
    a = 1 + 2 * damping ** 2
    natural = bandwidth / np.sqrt(a + np.sqrt(a ** 2 + 1))
    s = 1j * frequency / natural
    return (2 * damping * s + 1) / (s ** 2 + 2 * damping * s + 1)


def loop_highpass(frequency, bandwidth, order=2):
    """|1 - H(f)|^2, the share of the ring's phase noise that the loop leaves."""
    return np.abs(1 - loop_transfer(frequency, bandwidth, order)) ** 2


def read_tones(tones):
    """Measured jitter transfer as sorted arrays (Hz, complex H) from [[Hz, re, im], ...]."""
    try:
        table = np.array(tones, dtype=float).reshape(-1, 3)
    except (TypeError, ValueError) as error:
        raise NoiseBudgetError(f"tones must be rows of frequency, real and imaginary part: {error}") from None
    if table.shape[0] < 2 or not np.all(np.isfinite(table)):
        raise NoiseBudgetError("the measured transfer needs two finite tones at least")
    table = table[np.argsort(table[:, 0])]
    if table[0, 0] <= 0 or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseBudgetError("tone frequencies must be positive and distinct")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def measured_highpass(frequency, tones):
    """|1 - H(f)|^2 from the loop's jitter transfer measured at a few tones.

    Between tones |1 - H|^2 is interpolated as a power law. Below the lowest tone it falls as
    f^2, because a bang-bang loop suppresses slow phase noise only to first order there.
    Above the highest it rises to 1 as a first-order high-pass through the last tone."""
    frequency = np.asarray(frequency, dtype=float)
    tone_hz, gain = read_tones(tones)
    error = np.maximum(np.abs(1 - gain) ** 2, 1e-12)
    inside = np.exp(np.interp(np.log(np.clip(frequency, tone_hz[0], tone_hz[-1])), np.log(tone_hz),
                              np.log(error)))
    below = error[0] * (frequency / tone_hz[0]) ** 2
    corner = tone_hz[-1] ** 2 * max(1 / error[-1] - 1, 0.0)
    above = np.maximum(frequency ** 2 / (frequency ** 2 + corner), error[-1])
    return np.where(frequency < tone_hz[0], below, np.where(frequency > tone_hz[-1], above, inside))


def integrate_loglog(frequency, density, start, stop, points=4000):
    """Integral of a density given on a rising frequency grid, interpolated as piecewise power laws."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseBudgetError("frequency and density must match, two points at least")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise NoiseBudgetError("frequency must rise and density be positive and finite")
    if start < frequency[0] * (1 - 1e-9) or stop > frequency[-1] * (1 + 1e-9) or stop <= start:
        raise NoiseBudgetError(f"integration {start:g} to {stop:g} Hz outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.geomspace(start, stop, points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return np.trapezoid(values * grid, np.log(grid))


def rj_seconds(frequency, ssb_phase_noise, carrier_hz, bandwidth, order=2,
               start=JITTER_START, stop=JITTER_STOP, tones=None):
    """Rms jitter of the carrier from L(f) (linear, 1/Hz) through the loop's high-pass, which
    is the measured one when tones are given and the model loop of bandwidth and order if not."""
    frequency = np.asarray(frequency, dtype=float)
    highpass = loop_highpass(frequency, bandwidth, order) if tones is None else measured_highpass(frequency, tones)
    shaped = np.asarray(ssb_phase_noise, dtype=float) * highpass
    variance = 2 * integrate_loglog(frequency, shaped, start, stop)
    return np.sqrt(variance) / (2 * np.pi * carrier_hz)


def flicker_corner(frequency, phase_psd):
    """1/f^3 corner of S_phi(f) from a fit of f^2 S_phi = A/f + B, weighted to relative error."""
    frequency = np.asarray(frequency, dtype=float)
    target = np.asarray(phase_psd, dtype=float) * frequency ** 2
    design = np.stack([1 / frequency, np.ones_like(frequency)], axis=1) / target[:, None]
    (a, b), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    if a <= 0 or b <= 0:
        raise NoiseBudgetError("no 1/f^3 corner in the spectrum")
    return a / b


# FREQUENCY NOISE FOR THE MODEL

def fractional_frequency_psd(result, frequency=None):
    """Single-sided PSD of the ring's fractional frequency deviation, S_y(f) = f^2 S_phi(f) / f0^2.

    Outside the simulated range it is carried on as 1/f (flicker FM) below and flat (white FM)
    above, from the end points."""
    grid = np.asarray(result["frequency_hz"], dtype=float)
    s_y = 2 * np.asarray(result["total_ssb"], dtype=float) * grid ** 2 / result["f0_hz"] ** 2
    if frequency is None:
        return grid, s_y
    frequency = np.asarray(frequency, dtype=float)
    inside = np.exp(np.interp(np.log(np.clip(frequency, grid[0], grid[-1])), np.log(grid), np.log(s_y)))
    below = s_y[0] * grid[0] / np.maximum(frequency, 1e-30)
    return frequency, np.where(frequency < grid[0], below, inside)


def frequency_noise_samples(result, step, count, seed):
    """Seeded series of fractional frequency deviation, one value per step seconds, with the
    ring's S_y(f). Feed it to a PWL source of the model ring's frequency-noise input."""
    if count < 2 or step <= 0:
        raise NoiseBudgetError("need a positive step and two samples at least")
    generator = np.random.default_rng(seed)
    bins = np.fft.rfftfreq(count, step)
    _, s_y = fractional_frequency_psd(result, bins[1:])
    # Bins k and -k together carry S_y df of variance
    df = 1 / (count * step)
    amplitude = np.sqrt(s_y * df) / 2 * count
    spectrum = np.zeros(bins.size, dtype=complex)
    spectrum[1:] = amplitude * (generator.standard_normal(bins.size - 1)
                                + 1j * generator.standard_normal(bins.size - 1))
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


def frequency_noise_pwl(result, step, count, seed, start=0.0):
    """Times and values for a PWL source on the model ring's fnoise input (fractional
    frequency deviation as volts), from frequency_noise_samples()."""
    values = frequency_noise_samples(result, step, count, seed)
    return start + step * np.arange(count), values


# BUDGET

def _cpu_note(log, name, cpu):
    log(f"{name}: cpu {cpu:.1f} s")


def choose_band(folder, header, netlist, vdd, fine, target=OUTPUT_HZ, log=print):
    """Band whose frequency at this fine code is nearest the target, from two short runs at
    bands 8 and 24 and a straight line between them. Returns (band, cpu seconds)."""
    folder, header, netlist, cells, probes = setup(folder, header, netlist)
    frequencies = {}
    cpu = 0.0
    for band in (8, 24):
        # 60 ns holds six cycles at 100 MHz, well below band 8 at any corner
        text = transient_deck(header, netlist, probes, cells, vdd, band, fine, 5e-9, 60e-9)
        cpu += ngspice(folder, f"band{band}", text)
        wave = measure.read_table(folder / "wave.txt", ["time", "v(d0)"])
        edges = rising_edges(wave, vdd)
        if edges.size < 5:
            raise NoiseBudgetError(f"band {band} made {edges.size} cycles in 60 ns")
        frequencies[band] = (edges.size - 3) / (edges[-1] - edges[2])
    slope = (frequencies[24] - frequencies[8]) / 16
    if slope <= 0:
        raise NoiseBudgetError("band 24 is not faster than band 8")
    band = int(np.clip(np.rint(8 + (target - frequencies[8]) / slope), 0, 31))
    log(f"band search: {frequencies[8] / 1e6:.1f} MHz at band 8, {frequencies[24] / 1e6:.1f} MHz at band 24, "
        f"band {band} chosen, cpu {cpu:.1f} s")
    return band, cpu


def run_budget(folder, header, netlist, vdd, band, fine, bandwidth=1e6, order=2,
               period_guess=1 / OUTPUT_HZ, charge=KICK_CHARGE, check=False, log=print):
    """Noise budget of the ring at one corner.

    folder: empty run folder; header, netlist: the corner's kit header and the cell netlist
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); vdd in volts; band and fine: the codes the ring is run at
    (the lock code for a 200 MHz output). period_guess sets the length and step of the planning
    run and must be within about 20 % of the ring's period. charge is the size of each kick in
    coulombs. check adds the tuning run that checks the common sources (tuning_ratio). bandwidth (Hz) and order (1 or 2) set the loop's
    high-pass for rj; rj_ps(result, bandwidth, order) recomputes it for another bandwidth.
    Returns a dict that save() writes as JSON, with f0_hz, the kick phases and sensitivity,
    frequency_hz, L(f) by group (groups_ssb) and in total (total_ssb, both linear 1/Hz),
    l_1mhz_dbc, corner_hz, rj_200_ps, dominant group, and cpu_s."""
    folder, header, netlist, cells, probes = setup(folder, header, netlist)
    cpu = {}

    # PLANNING RUN
    stop = (SETTLE_CYCLES + REFERENCE_CYCLES + 1.5) * period_guess
    text = transient_deck(header, netlist, probes, cells, vdd, band, fine, period_guess, stop,
                          op_file="op.raw")
    cpu["planning"] = ngspice(folder, "planning", text)
    _cpu_note(log, "planning run", cpu["planning"])
    wave = measure.read_table(folder / "wave.txt", ["time", "v(d0)"] + [f"v({node})" for node in RING_NODES])
    (folder / "wave.txt").replace(folder / "planning.txt")
    edges = rising_edges(wave, vdd)
    period, origin, spread, drift = reference_timing(edges)
    log(f"planning: {1e-6 / period:.3f} MHz, period drift {drift:.1e}")

    # KICKED AND UNKICKED RING
    planned, offsets, signs = kick_schedule(period)
    kick_times = edges[KICK_START] + offsets - KICK_START * period
    charges = charge * signs
    stop = kick_times[-1] + (KICK_GAP + 1.5) * period
    text = transient_deck(header, netlist, probes, cells, vdd, band, fine, period, stop,
                          kicks=kick_times, charges=charges)
    cpu["kicks"] = ngspice(folder, "kicks", text)
    _cpu_note(log, "kick run", cpu["kicks"])
    kicked = measure.read_table(folder / "wave.txt", ["time", "v(d0)", "v(d0_ref)"])
    (folder / "wave.txt").replace(folder / "kicks.txt")
    reference = measure.edge_times(kicked["time"], kicked["v(d0_ref)"], vdd / 2)
    shifts, phases, scatter = phase_shifts(rising_edges(kicked, vdd), reference, kick_times, period)
    sensitivity = isf_from_shifts(shifts, period, charges)
    slip = np.max(np.abs((phases - planned + 0.5) % 1 - 0.5))
    log(f"kicks: {len(shifts)}, largest shift {np.max(np.abs(shifts)) * 1e12:.2f} ps, "
        f"spread inside a segment {scatter * 1e15:.0f} fs, largest slip from plan {slip:.3f} cycle")

    # DEVICE NOISE
    # Bias points are the kicks' own phases, taken in the last whole cycle of the unkicked run.
    last = edges[edges <= wave["time"][-1] - period][-1]
    forced = [{node: float(np.interp(last + phase * period, wave["time"], wave[f"v({node})"]))
               for node in RING_NODES} for phase in phases]
    nodeset = operating_point(folder / "op.raw", set(RING_NODES) | {"sense", "probe"})
    text, top = noise_deck(header, netlist, probes, cells, vdd, band, fine, forced, nodeset)
    (folder / "transfer.txt").unlink(missing_ok=True)
    cpu["noise"] = ngspice(folder, "noise", text)
    transfer = read_transfer(folder / "transfer.txt", len(forced))
    _cpu_note(log, "noise run", cpu["noise"])
    paths = device_types(cells, top)
    frequency = None
    per_group = {}
    per_device = {}
    kinds = {}
    for k in range(len(forced)):
        values = read_raw(folder / f"noise{k}.raw")
        (folder / f"noise{k}.raw").unlink()       # 5 MB each, every device's components
        if frequency is None:
            frequency = values["frequency"]
        elif not np.allclose(frequency, values["frequency"]):
            raise NoiseBudgetError(f"noise{k}.raw has another frequency grid")
        for path, density in device_spectra(values).items():
            group, kind = group_of(path, paths)
            kinds[group] = kind
            per_group.setdefault(group, np.zeros((len(forced), frequency.size)))[k] += density ** 2
            per_device.setdefault(path, (group, np.zeros((len(forced), frequency.size))))[1][k] += density ** 2

    order_of = np.argsort(phases)
    measured = {
        "f0_hz": 1 / period, "band": band, "fine": fine, "vdd": vdd,
        "kick_charge_c": charge, "kick_phase": phases[order_of].tolist(),
        "sensitivity_rad_per_c": sensitivity[order_of].tolist(),
        "frequency_hz": frequency.tolist(), "group_node": kinds,
        "transfer": {node: values[order_of].tolist() for node, values in transfer.items()},
        "group_spectra": {group: spectra[order_of].tolist() for group, spectra in per_group.items()},
        "cpu_s": cpu,
    }
    measured["device_rj_ps"] = device_ranking(sensitivity, frequency, per_device, kinds, transfer,
                                              1 / period, bandwidth, order)

    # TUNING CHECK
    # A common source's path is checked against the ring's own slope: the frequency moved by a
    # DC current into ictl, against N * mean(Gamma * transfer) from the kicks and bias points.
    if check:
        stop = (SETTLE_CYCLES + REFERENCE_CYCLES + 1.5) * period
        text = transient_deck(header, netlist, probes, cells, vdd, band, fine, period, stop,
                              tuning_current=TUNING_CURRENT)
        cpu["tuning"] = ngspice(folder, "tuning", text)
        _cpu_note(log, "tuning run", cpu["tuning"])
        tuned = measure.read_table(folder / "wave.txt", ["time", "v(d0)"])
        (folder / "wave.txt").replace(folder / "tuning.txt")
        tuned_period = reference_timing(rising_edges(tuned, vdd))[0]
        measured["tuning_measured_rad_per_s_a"] = 2 * np.pi * (1 / tuned_period - 1 / period) / TUNING_CURRENT
        measured["tuning_predicted_rad_per_s_a"] = len(RING_NODES) * np.mean(sensitivity * transfer["ictl"])
        log(f"tuning: {measured['tuning_measured_rad_per_s_a']:.3e} rad/s/A measured, "
            f"{measured['tuning_predicted_rad_per_s_a']:.3e} rad/s/A from kicks and bias points")
    return analyse(measured, bandwidth, order)


def device_ranking(sensitivity, frequency, per_device, kinds, transfer, f0, bandwidth, order, count=30):
    """rj of each device alone (ps), the largest count of them, as [path, group, rj]."""
    ranking = []
    for path, (group, spectra) in per_device.items():
        node = kinds.get(group)
        numerator = split_spectra(sensitivity, spectra, None if node is None else transfer[node])
        ssb = np.maximum(numerator / (2 * np.pi * frequency) ** 2 / 2, 1e-300)
        ranking.append([path, group, float(1e12 * rj_seconds(frequency, ssb, f0, bandwidth, order))])
    ranking.sort(key=lambda item: -item[2])
    return ranking[:count]


def analyse(measured, bandwidth=1e6, order=2):
    """Phase noise by group and the figures, from the simulated sensitivities and spectra.

    measured holds f0_hz, sensitivity_rad_per_c (one value per bias point), frequency_hz,
    group_node ({group: None for a stage group, or the bias node of a common group}),
    transfer ({bias node: current into the kicked node per ampere into it, per point}) and
    group_spectra ({group: [point][frequency]} current PSD into the kicked node, A^2/Hz). Returns a copy with groups_ssb and total_ssb
    (L(f), linear, 1/Hz) and the figures of summary()."""
    result = dict(measured)
    frequency = np.asarray(measured["frequency_hz"], dtype=float)
    sensitivity = np.asarray(measured["sensitivity_rad_per_c"], dtype=float)
    groups_ssb = {}
    for group, spectra in measured["group_spectra"].items():
        node = measured["group_node"][group]
        if node is not None and node not in measured["transfer"]:
            raise NoiseBudgetError(f"group {group} acts through {node!r}, which has no transfer")
        transfer = None if node is None else measured["transfer"][node]
        numerator = split_spectra(sensitivity, np.asarray(spectra, dtype=float), transfer)
        groups_ssb[group] = numerator / (2 * np.pi * frequency) ** 2 / 2
    if not groups_ssb:
        raise NoiseBudgetError("no noise source")
    result["groups_ssb"] = {group: values.tolist() for group, values in groups_ssb.items()}
    result["total_ssb"] = np.sum(list(groups_ssb.values()), axis=0).tolist()
    result["gamma_rms_per_charge"] = float(np.sqrt(np.mean(sensitivity ** 2)))
    result["gamma_dc_per_charge"] = float(np.mean(sensitivity))
    result.update(summary(result, bandwidth, order))
    return result


def rj_ps(result, bandwidth=None, order=2, tones=None):
    """rj of the 200 MHz output, 10 kHz to 12.5 MHz through the loop's high-pass, ps.
    tones ([[Hz, re, im], ...], the jitter transfer measured on the model loop) take the
    place of the model loop of bandwidth and order."""
    if tones is None and bandwidth is None:
        raise NoiseBudgetError("rj needs a bandwidth or measured tones")
    return 1e12 * rj_seconds(result["frequency_hz"], result["total_ssb"], result["f0_hz"], bandwidth, order,
                             tones=tones)


def summary(result, bandwidth, order=2):
    tones = result.get("loop_tones")
    frequency = np.asarray(result["frequency_hz"])
    total = np.asarray(result["total_ssb"])
    at_1mhz = np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(total)))
    by_group = {group: float(np.exp(np.interp(np.log(1e6), np.log(frequency), np.log(values))))
                for group, values in result["groups_ssb"].items()}
    return {
        "bandwidth_hz": bandwidth, "order": order,
        "l_1mhz_dbc": float(10 * np.log10(at_1mhz)),
        "corner_hz": float(flicker_corner(frequency, 2 * total)),
        "rj_200_ps": float(rj_ps(result, bandwidth, order, tones)),
        "rj_open_ps": float(1e12 * np.sqrt(2 * integrate_loglog(frequency, total, JITTER_START, JITTER_STOP))
                            / (2 * np.pi * result["f0_hz"])),
        "dominant": max(by_group, key=by_group.get),
        "l_1mhz_by_group_dbc": {group: float(10 * np.log10(value)) for group, value in by_group.items()},
        "rj_by_group_ps": {group: float(1e12 * rj_seconds(frequency, np.maximum(values, 1e-300),
                                                          result["f0_hz"], bandwidth, order, tones=tones))
                           for group, values in result["groups_ssb"].items()},
    } | ({"tuning_ratio": float(result["tuning_predicted_rad_per_s_a"] / result["tuning_measured_rad_per_s_a"])}
         if "tuning_measured_rad_per_s_a" in result else {})


REQUIRED = ("f0_hz", "frequency_hz", "groups_ssb", "total_ssb", "kick_phase", "sensitivity_rad_per_c")


def save(result, path):
    Path(path).write_text(json.dumps(result, indent=1) + "\n")


def load(path):
    """Read a saved result; raise NoiseBudgetError on a missing or garbled file."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise NoiseBudgetError(f"{path}: {error}") from error
    missing = [key for key in REQUIRED if key not in result]
    if missing:
        raise NoiseBudgetError(f"{path}: no {', '.join(missing)}")
    frequency = np.asarray(result["frequency_hz"], dtype=float)
    arrays = [np.asarray(result["total_ssb"], dtype=float)]
    arrays += [np.asarray(values, dtype=float) for values in result["groups_ssb"].values()]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseBudgetError(f"{path}: frequency grid not rising")
    for values in arrays:
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise NoiseBudgetError(f"{path}: a spectrum does not match the frequency grid")
    return result


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring phase noise and rj_200 from .noise and charge kicks")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="default: nearest 200 MHz at the fine code, from two short runs")
    parser.add_argument("--fine", type=int, help="default: mid code")
    parser.add_argument("--bandwidth", type=float, default=1e6, help="tracking bandwidth, Hz")
    parser.add_argument("--order", type=int, default=1, choices=(1, 2),
                        help="order of the model loop (default 1, as a bang-bang loop below its bandwidth)")
    parser.add_argument("--transfer", help="model_summary.json of a model-bench run: its measured "
                        "jitter transfer takes the place of the model loop")
    parser.add_argument("--result", help="analyse this saved noise_budget.json again without simulating")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE, help="kick charge, C")
    parser.add_argument("--no-check", action="store_true", help="leave out the tuning run")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR/noise or build/noise/CORNER)")
    parser.add_argument("--output", help="result JSON (default: FOLDER/noise_budget.json)")
    args = parser.parse_args(argv)

    started = time.time()
    tones = None
    if args.transfer:
        try:
            tones = json.loads(Path(args.transfer).read_text())["transfer"]["tones"]
            read_tones(tones)
        except (OSError, json.JSONDecodeError, KeyError, TypeError, NoiseBudgetError) as error:
            print(f"noise budget failed: no measured transfer in {args.transfer}: {error!r}", file=sys.stderr)
            return 1
    if args.result:
        try:
            result = analyse({**load(args.result), "loop_tones": tones}, args.bandwidth, args.order)
        except NoiseBudgetError as error:
            print(f"noise budget failed: {error}", file=sys.stderr)
            return 1
        report(result, args, tones, time.time() - started, search_cpu=0.0)
        if args.output:
            save(result, args.output)
        return 0
    if "SIGNOFF_HEADER" in os.environ:
        folder = Path(args.folder or Path(os.environ["SIGNOFF_DIR"]) / "noise")
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(args.folder or ROOT / "build" / "noise" / args.corner)
        folder.mkdir(parents=True, exist_ok=True)
        header, vdd = kit_header(folder, args.corner)
        netlist = folder / "cells.spice"
        leaves = ("bias", "dac_band", "dac_fine", "ring")
        netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in leaves))
    folder.mkdir(parents=True, exist_ok=True)
    folder, header, netlist = folder.resolve(), Path(header).resolve(), netlist.resolve()

    cells = subcircuits(netlist.read_text() + "".join(path.read_text() for path in loop.parent_paths(netlist)))
    fine = args.fine if args.fine is not None else 2 ** (fine_width(cells) - 1)
    search_cpu = 0.0
    try:
        band = args.band
        if band is None:
            band, search_cpu = choose_band(folder / "search", header, netlist, vdd, fine)
        result = run_budget(folder, header, netlist, vdd, band, fine, args.bandwidth, args.order,
                            charge=args.charge, check=not args.no_check)
        if tones is not None:
            result = analyse({**result, "loop_tones": tones}, args.bandwidth, args.order)
    except (NoiseBudgetError, measure.MeasureError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    result["corner"] = args.corner
    result["run"] = " ".join(["python3 model/noise_budget.py"] + (argv if argv is not None else sys.argv[1:]))
    save(result, args.output or folder / "noise_budget.json")
    report(result, args, tones, time.time() - started, search_cpu)
    return 0


def report(result, args, tones, wall, search_cpu):
    cpu = sum(result["cpu_s"].values())
    band, fine = result["band"], result["fine"]
    print(f"ring {result['f0_hz'] / 1e6:.2f} MHz at band {band}, fine {fine}; "
          f"Gamma_rms/q {result['gamma_rms_per_charge']:.3e} rad/C, Gamma_dc/q {result['gamma_dc_per_charge']:.3e} rad/C")
    frequency = np.log(result["frequency_hz"])
    levels = {group: 10 * np.log10(np.exp(np.interp(np.log(1e6), frequency, np.log(values))))
              for group, values in result["groups_ssb"].items()}
    for group, level in sorted(levels.items(), key=lambda item: -item[1]):
        print(f"  {group:18s} L(1 MHz) {level:7.1f} dBc/Hz, rj alone {result['rj_by_group_ps'][group]:6.2f} ps")
    for path, group, value in result.get("device_rj_ps", [])[:15]:
        print(f"  {path:34s} {group:18s} rj alone {value:6.2f} ps")
    loop_text = ("the jitter transfer measured on the model loop" if tones is not None
                 else f"bandwidth {args.bandwidth / 1e6:g} MHz, order {args.order}")
    print(f"model estimate from the schematic, {result.get('corner', args.corner)}, {loop_text}")
    print(f"l_1mhz_dbc = {result['l_1mhz_dbc']:.2f}")
    print(f"flicker_corner_khz = {result['corner_hz'] / 1e3:.1f}")
    print(f"rj_200_ps = {result['rj_200_ps']:.3f}")
    if "tuning_ratio" in result:
        print(f"tuning_ratio = {result['tuning_ratio']:.3f}")
    if search_cpu:
        print(f"band search cpu {search_cpu:.1f} s")
    print(f"noise budget cpu {cpu:.1f} s, wall {wall:.1f} s")


if __name__ == "__main__":
    sys.exit(main())

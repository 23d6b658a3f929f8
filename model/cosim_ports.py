import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fine_lines  # noqa: E402

# Fields of each vector of rtl/cayfab_cosim.sv, bit 0 first
LAYOUT = {
    "din": [("clk_ref", 1), ("rst", 1), ("early", 1), ("clk_ring", 1), ("div", 1),
            ("state", 3), ("reg_write", 1), ("reg_addr", 4), ("reg_wdata", 16)],
    "ring_ctrl": [("bias_en", 1), ("ring_rst", 1), ("bias_filter_bypass", 1), ("band", 5),
                  ("fine_int", 14), ("fine_prop", 8)],
    "clock_ctrl": [("n", 2), ("div_rst", 1), ("comb_rst", 1), ("req", 1), ("sel0", 3),
                   ("sel1", 3), ("sel2", 3), ("sel3", 3)],
    "status": [("reg_rdata", 16), ("locked", 1), ("cal_fail", 1), ("ref_lost", 1),
               ("slip", 1), ("state", 4), ("gear", 2), ("spare", 6)],
    # The fine DAC's lines in the oscillator's port order, one line a bit
    "lines_top": [(name, 1) for name in fine_lines.LINES if name[0] == "t"],
    "lines_middle": [(name, 1) for name in fine_lines.LINES if name[0] == "m"],
    "lines_binary": [(name, 1) for name in fine_lines.LINES if name[0] not in "tm"],
}
INPUTS = ("din",)
OUTPUTS = ("ring_ctrl", "clock_ctrl", "status", "lines_top", "lines_middle", "lines_binary")
LINE_VECTORS = OUTPUTS[3:]
MAX_WIDTH = 32
HEADER_DIRS = ("", "cayfab_cosim_obj_dir", "vlnggen/cayfab_cosim_obj_dir")
LINE = re.compile(r"^VL_DATA\(\s*(\w*)\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)$")


def bit_names(vector):
    names = []
    for field, width in LAYOUT[vector]:
        names += [field] if width == 1 else [f"{field}[{bit}]" for bit in range(width)]
    return names


def read_header(path):
    """Vectors of one vlnggen header as (name, msb, lsb), in file order."""
    text = Path(path).read_text()
    vectors = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or (line.startswith("/*") and line.endswith("*/")):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: not a VL_DATA line: {line!r}")
        _, name, msb, lsb = match.groups()
        vectors.append((name, int(msb), int(lsb)))
    return vectors


def header_folder(build_folder):
    for sub in HEADER_DIRS:
        folder = Path(build_folder) / sub
        if (folder / "outputs.h").is_file():
            return folder
    raise FileNotFoundError(f"no outputs.h from vlnggen under {build_folder}")


def ordered(path, expected):
    """Bit names of a header in d_cosim order: each vector in file order, top bit first."""
    vectors = read_header(path)
    if sorted(name for name, _, _ in vectors) != sorted(expected):
        raise ValueError(f"{path}: vectors {[v[0] for v in vectors]}, expected {sorted(expected)}")
    names = []
    for name, msb, lsb in vectors:
        width = msb - lsb + 1
        layout = bit_names(name)
        if lsb != 0 or width != len(layout):
            raise ValueError(f"{path}: {name} is [{msb}:{lsb}], the wrapper has {len(layout)} bits")
        if width > MAX_WIDTH:
            raise ValueError(f"{path}: {name} is {width} bits, d_cosim reads at most {MAX_WIDTH}")
        names += [f"{name}.{bit}" for bit in reversed(layout)]
    return names


def qualified_ports(build_folder):
    folder = header_folder(build_folder)
    inouts = folder / "inouts.h"
    if inouts.is_file() and read_header(inouts):
        raise ValueError(f"{inouts}: the wrapper has no inout vector")
    return {"inputs": ordered(folder / "inputs.h", INPUTS),
            "outputs": ordered(folder / "outputs.h", OUTPUTS)}


def ports(build_folder):
    """Signal bit names of the inputs and outputs, in d_cosim order."""
    return {side: [name.split(".", 1)[1] for name in names]
            for side, names in qualified_ports(build_folder).items()}


def node_lists(build_folder, mapping):
    """Space-separated node lists for a deck line such as alogic [{din}] [{dout}] logic.

    mapping takes a signal bit name to a node. state is both an input (divider
    state) and an output (sequencer state), so its keys are qualified by the
    vector, as din.state[0] or status.state[0]. Every input bit must be mapped. An output bit left out gets a node of its own
    named cosim_<vector>_<bit>, so it can still be probed.
    """
    qualified = qualified_ports(build_folder)
    plain = {}
    for names in qualified.values():
        for name in names:
            plain.setdefault(name.split(".", 1)[1], []).append(name)
    for key in mapping:
        if key in plain and len(plain[key]) > 1:
            raise ValueError(f"{key!r} names bits of {len(plain[key])} vectors, qualify it "
                             f"as one of {plain[key]}")
        if key not in plain and key not in sum(qualified.values(), []):
            raise ValueError(f"{key!r} is no bit of the wrapper")

    def node(name, required):
        short = name.split(".", 1)[1]
        if name in mapping:
            return mapping[name]
        if short in mapping:
            return mapping[short]
        if required:
            raise KeyError(f"input bit {name} has no node")
        return "cosim_" + re.sub(r"[\[\].]+", "_", name).rstrip("_")

    din = [node(name, True) for name in qualified["inputs"]]
    dout = [node(name, False) for name in qualified["outputs"]]
    return " ".join(din), " ".join(dout)


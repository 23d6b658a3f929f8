#!/usr/bin/env python3
import json
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOP_PREFIXES = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH")


def early_flops(sources, folder):
    """Flops of cayfab_ctrl whose data input the early port reaches through logic alone"""
    netlist = folder / "ctrl.json"
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top cayfab_ctrl; "
              "hierarchy -top cayfab_ctrl; flatten; proc; opt; techmap; opt_clean; "
              f"write_json {netlist}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed:\n{result.stdout}{result.stderr}")
    module = json.loads(netlist.read_text())["modules"]["cayfab_ctrl"]

    readers = defaultdict(list)
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "input":
                for bit in bits:
                    readers[bit].append((name, port))

    seen = set(module["ports"]["early"]["bits"])
    frontier = list(seen)
    flops = set()
    while frontier:
        bit = frontier.pop()
        for name, port in readers[bit]:
            cell = module["cells"][name]
            if cell["type"].startswith(FLOP_PREFIXES):
                if port == "D":
                    flops.add(name)
                continue
            for out_port, bits in cell["connections"].items():
                if cell["port_directions"][out_port] == "output":
                    for out_bit in bits:
                        if out_bit not in seen and isinstance(out_bit, int):
                            seen.add(out_bit)
                            frontier.append(out_bit)
    return flops


def main():
    rtl = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "rtl"
    sources = sorted(path for path in rtl.glob("*.sv") if path.name != "cayfab_cosim.sv")
    with tempfile.TemporaryDirectory() as folder:
        flops = early_flops(sources, Path(folder))
    print(f"flops fed by early: {len(flops)}")
    # The detector's output is asynchronous to the reference, so exactly one flop may sample it
    if len(flops) != 1:
        print("FAIL early must feed one flop only")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

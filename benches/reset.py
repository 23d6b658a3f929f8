#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = 14


class BenchError(Exception):
    pass


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{Path(command[0]).name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                     if path.name != "cayfab_cosim.sv")
    if not sources:
        raise BenchError("no RTL under rtl/")
    tests = [str(ROOT / "tests" / "rtl" / name) for name in ("plant.sv", "reset_tb.sv")]
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", "reset.vvp", *sources, *tests], folder)
    text = run(["vvp", "-n", "reset.vvp"], folder)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    for line in text.splitlines():
        if line.startswith("reset in") or "unknown before" in line:
            print(line)

    # A run that did not reach every state or never saw an unknown bit measures nothing
    if "timed out" in text:
        raise BenchError("the reset testbench timed out")
    summary = re.search(r"^(\d+) cases, (\d+) states missed$", text, re.MULTILINE)
    before_reset = re.search(r"^(\d+) output bits unknown before the first reset$", text,
                             re.MULTILINE)
    figure = re.search(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if not summary or not before_reset or not figure:
        raise BenchError("the reset testbench printed no summary")
    if int(summary.group(1)) != CASES or int(summary.group(2)) != 0:
        raise BenchError(f"{summary.group(0)}, expected {CASES} cases and every state reached")
    if int(before_reset.group(1)) == 0:
        raise BenchError("no output was unknown before the first reset, so none could be seen")

    print(f"unknown_outputs = {int(figure.group(1))}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)

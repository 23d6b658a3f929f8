#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import circuit_digest  # noqa: E402
import loop_model  # noqa: E402


def case(summary_path, run):
    """The ring table and timing of a model bench run, named by its run and the digest of the
    circuits it was fitted to"""
    summary = json.loads(Path(summary_path).read_text())
    if "ring" not in summary or "timing" not in summary:
        raise ValueError(f"{summary_path}: no ring table or timing")
    return {"run": run,
            "written_from": "model_summary.json of that run, by model/ring_case.py",
            "circuits_sha256": circuit_digest.digest(),
            "ring": loop_model.check_ring(summary["ring"]),
            "timing": summary["timing"]}


def main():
    parser = argparse.ArgumentParser(description="ring case file from a model bench run")
    parser.add_argument("summary", help="model_summary.json of a model bench run")
    parser.add_argument("run", help="the run, as the case file names it")
    parser.add_argument("output", nargs="?", default=str(ROOT / "tests" / "cases" / "model_tt.json"))
    arguments = parser.parse_args()
    try:
        text = json.dumps(case(arguments.summary, arguments.run), indent=1)
    except (OSError, ValueError) as error:
        print(f"ring_case: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

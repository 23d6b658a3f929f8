#!/usr/bin/env python3
import hashlib
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The oscillator and the loads it has in the ring bench and the model bench's fit
OSCILLATOR = ("oscillator", "bias", "dac_band", "dac_fine", "ring", "phase_loads", "interp_block",
              "dta_bias", "dta13", "dta23", "divider", "flop")


def digest(root=ROOT):
    """SHA-256 of the oscillator's circuits, each file under its name, in a fixed order"""
    hashed = hashlib.sha256()
    for name in OSCILLATOR:
        path = Path(root) / "circuits" / f"{name}.sp"
        hashed.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return hashed.hexdigest()


if __name__ == "__main__":
    print(digest(sys.argv[1] if len(sys.argv) > 1 else ROOT))

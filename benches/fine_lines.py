#!/usr/bin/env python3
"""Decoded control lines of the fine DAC, in the oscillator's port order"""
import sys

TOP_BITS = 3
MIDDLE_BITS = 3
LOW_BITS = 8
PROP_BITS = 8
CODE_BITS = TOP_BITS + MIDDLE_BITS + LOW_BITS
SEGMENTS = 1 << TOP_BITS


def _segment(prefix):
    return ([f"{prefix}out{k}" for k in range(SEGMENTS - 1)]
            + [f"{prefix}mid{k}" for k in range(SEGMENTS)]
            + [f"{prefix}off{k}" for k in range(1, SEGMENTS)])


def _binary(prefix, bits):
    return [f"{prefix}{i}" for i in range(bits)] + [f"{prefix}{i}_b" for i in range(bits)]


LINES = _segment("t") + _segment("m") + _binary("low", LOW_BITS) + _binary("prop", PROP_BITS)


def fields(code):
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"integral code {code} out of range")
    low = code & ((1 << LOW_BITS) - 1)
    middle = (code >> LOW_BITS) & (SEGMENTS - 1)
    top = code >> (LOW_BITS + MIDDLE_BITS)
    return top, middle, low


def levels(code, prop):
    """{line: 0 or 1} for integral code and proportional code"""
    if not 0 <= prop < 1 << PROP_BITS:
        raise ValueError(f"proportional code {prop} out of range")
    top, middle, low = fields(code)
    state = {}
    for prefix, value in (("t", top), ("m", middle)):
        for k in range(SEGMENTS):
            state[f"{prefix}out{k}"] = int(k < value)
            state[f"{prefix}mid{k}"] = int(k == value)
            state[f"{prefix}off{k}"] = int(k > value)
    for prefix, value, bits in (("low", low, LOW_BITS), ("prop", prop, PROP_BITS)):
        for i in range(bits):
            state[f"{prefix}{i}"] = (value >> i) & 1
            state[f"{prefix}{i}_b"] = 1 - ((value >> i) & 1)
    return {name: state[name] for name in LINES}


def funcs():
    """ngspice .func lines: line_<name>(code, prop) gives the line's level in volts, from the
    deck's vdd parameter"""
    top = f"floor(c/{1 << (LOW_BITS + MIDDLE_BITS)})"
    middle = f"(floor(c/{1 << LOW_BITS})-{SEGMENTS}*{top})"
    lines = []
    for prefix, value in (("t", top), ("m", middle)):
        for k in range(SEGMENTS):
            lines.append(f".func line_{prefix}out{k}(c,p) {{vdd*min(1,max(0,{value}-{k}))}}")
            lines.append(f".func line_{prefix}mid{k}(c,p) {{vdd*(1-min(1,abs({value}-{k})))}}")
            lines.append(f".func line_{prefix}off{k}(c,p) {{vdd*min(1,max(0,{k}-{value}))}}")
    for prefix, variable, bits in (("low", "c", LOW_BITS), ("prop", "p", PROP_BITS)):
        for i in range(bits):
            bit = f"(floor({variable}/{1 << i})-2*floor({variable}/{1 << (i + 1)}))"
            lines.append(f".func line_{prefix}{i}(c,p) {{vdd*{bit}}}")
            lines.append(f".func line_{prefix}{i}_b(c,p) {{vdd*(1-{bit})}}")
    return [line for line in lines if line.split()[1].split("(")[0][5:] in LINES]


if __name__ == "__main__":
    if sys.argv[1:] == ["funcs"]:
        print("\n".join(funcs()))
    elif sys.argv[1:] == ["names"]:
        print(" ".join(LINES))
    else:
        sys.exit("usage: fine_lines.py funcs | names")

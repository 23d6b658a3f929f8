import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "device_range"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER_MIN_UM = 0.15
FINGER_MAX_UM = 10.0    # the kit's PSP model stops following width above this
NUMBER = re.compile(r"^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(u?)$")


class DeviceLineError(ValueError):
    pass


def logical_lines(text):
    # Continuation lines join the line above, and inline comments go
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise DeviceLineError(f"line {number}: continuation with no line above")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append((number, line.strip()))
    return lines


def metres(value, number):
    match = NUMBER.match(value)
    if not match:
        raise DeviceLineError(f"line {number}: width {value!r} is not a number in metres or um")
    width = float(match.group(1) + (match.group(2) or ""))
    return width * 1e-6 if match.group(3) else width


def mosfets(text):
    """(line, instance, model, width a finger in um) for every kit MOSFET."""
    found = []
    for number, line in logical_lines(text):
        if not line[0] in "xX":
            continue
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        parameters = [token for token in tokens if "=" in token]
        if len(positional) < 2 or any(token.count("=") != 1 for token in parameters):
            raise DeviceLineError(f"line {number}: cannot read {line!r}")
        if tokens[:len(positional)] != positional:
            raise DeviceLineError(f"line {number}: a node follows a parameter in {line!r}")
        model = positional[-1].lower()
        if model not in MODELS:
            continue
        if len(positional) != 6:
            raise DeviceLineError(f"line {number}: {len(positional) - 2} nodes on a MOSFET")
        values = {}
        for token in parameters:
            key, value = token.split("=")
            values[key.lower()] = value
        if "w" not in values:
            raise DeviceLineError(f"line {number}: no width on {positional[0]}")
        fingers = values.get("ng", "1")
        if not fingers.isdigit() or int(fingers) < 1:
            raise DeviceLineError(f"line {number}: finger count {fingers!r}")
        width = metres(values["w"], number) * 1e6 / int(fingers)
        found.append((number, positional[0], model, width))
    return found


def out_of_range(text):
    return [device for device in mosfets(text)
            if not FINGER_MIN_UM <= device[3] <= FINGER_MAX_UM + 1e-9]


# PROJECT CIRCUITS

CIRCUITS = sorted((ROOT / "circuits").iterdir())


def test_circuits_found():
    assert any(path.suffix == ".sp" for path in CIRCUITS)


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_every_finger_in_range(path):
    assert out_of_range(path.read_text()) == []


# PARSER

def case(name):
    return (CASES / name).read_text()


def test_ten_um_passes():
    devices = mosfets(case("ten_um.sp"))
    assert [device[3] for device in devices] == pytest.approx([10.0, 10.0])
    assert out_of_range(case("ten_um.sp")) == []


def test_wide_finger_fails():
    assert [device[1] for device in out_of_range(case("wide_finger.sp"))] == ["xp"]


def test_fingered_device_passes():
    devices = mosfets(case("fingered.sp"))
    assert [device[3] for device in devices] == pytest.approx([8.0])
    assert out_of_range(case("fingered.sp")) == []


def test_narrow_device_fails():
    assert [device[1] for device in out_of_range(case("narrow.sp"))] == ["xn"]


def test_garbled_width_fails():
    with pytest.raises(DeviceLineError):
        mosfets(case("garbled.sp"))


@pytest.mark.parametrize("line", [
    "xn a b vss sg13_lv_nmos w=1u l=0.13u",
    "xn a b vss vss sg13_lv_nmos l=0.13u",
    "xn a b vss vss sg13_lv_nmos w={wn} l=0.13u",
    "xn a b vss vss sg13_lv_nmos w=1u ng=2.5 l=0.13u",
    "xn a b vss vss sg13_lv_nmos w==1u l=0.13u",
])
def test_unreadable_lines_fail(line):
    with pytest.raises(DeviceLineError):
        mosfets(line + "\n")

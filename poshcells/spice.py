# ============================================================================
# spice.py  subcircuit reader for the cell schematics
# ============================================================================
import re
from dataclasses import dataclass, field
from pathlib import Path

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
# microns per unit; a bare number is in metres, as SPICE reads it
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
SIZES = ("w", "l")
COUNTS = ("ng", "m")
VALUE = re.compile(r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?([unpm]?)")


class SpiceError(Exception):
    pass


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict

    @property
    def width(self):
        return self.params["w"]

    @property
    def length(self):
        return self.params["l"]


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict
    devices: list = field(default_factory=list)


def microns(text, where):
    """A size such as '0.45u', '450n' or '4.5e-7' in microns."""
    match = VALUE.fullmatch(text.strip().lower())
    if not match:
        raise SpiceError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * 10.0 ** int(match.group(2) or 0) * SCALE[match.group(3)]


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Ports, PININFO directions and MOS subcircuit calls of .subckt name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpiceError(f"schematic {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"schematic {path} cannot be read: {error}") from None

    subckt, inside = None, False
    for number, line in enumerate(joined_lines(text), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        where = f"schematic {path} line {number}"
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            subckt, inside = Subckt(name, [word for word in words[2:] if "=" not in word], {}), True
        elif keyword == ".ends" and inside:
            inside = False
            break
        elif inside and keyword == "*.pininfo":
            for entry in words[1:]:
                port, _, code = entry.rpartition(":")
                if not port or code.upper() not in DIRECTIONS:
                    raise SpiceError(f"{where}: unreadable PININFO entry '{entry}'")
                if port in subckt.pininfo:
                    raise SpiceError(f"{where}: PININFO gives {port} twice")
                subckt.pininfo[port] = DIRECTIONS[code.upper()]
        elif inside and keyword[0] == "x":
            subckt.devices.append(read_device(words, where))
        elif inside and not keyword.startswith("*"):
            raise SpiceError(f"{where}: cannot read '{line.strip()}'")

    if subckt is None:
        raise SpiceError(f"schematic {path} has no .subckt {name}")
    if inside:
        raise SpiceError(f"schematic {path} does not end .subckt {name}")
    if not subckt.ports:
        raise SpiceError(f"schematic {path} gives .subckt {name} no ports")
    return subckt


def read_device(words, where):
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise SpiceError(f"{where}: a MOS call needs four nets and a model, not '{' '.join(words)}'")
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            key = key.lower()
            if key in SIZES:
                params[key] = microns(value, where)
            elif key in COUNTS:
                if not re.fullmatch(r"[0-9]+", value):
                    raise SpiceError(f"{where}: {key} = '{value}' is not a whole number")
                params[key] = int(value)
            else:
                params[key] = value
    for key in ("w", "l"):
        if key not in params:
            raise SpiceError(f"{where}: {positional[0]} gives no {key}")
    return Device(positional[0], positional[1:5], positional[5], params)

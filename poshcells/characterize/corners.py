# ============================================================================
# corners.py  corners of the sign-off configuration
# ============================================================================
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")
KEYS = ("process", "vdd", "temp", "res", "cap", "params", "lib")


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: dict = field(default_factory=dict)

    def supply(self, value):
        """Volts on a supply named by its corner value ('vdd', 'vddh'), or ground."""
        if value is None:
            return 0.0
        if value == "vdd":
            return self.vdd
        if value not in self.params:
            raise CornerError(f"corner {self.name} gives no {value}")
        return float(self.params[value])


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def entries(config, root):
    """Corner tables of a configuration and the files it includes, in order."""
    data = read_toml(config)
    found = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += entries(Path(root) / name, root)
    for entry in data.get("corner", []):
        found.append((config, entry))
    return found


def read_corners(config, root="."):
    """Corners by name; entries of one name add up and never override."""
    merged = {}
    for path, entry in entries(config, root):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"{path}: a corner has no name")
        unknown = set(entry) - set(KEYS) - {"name"}
        if unknown:
            raise CornerError(f"{path}: corner {name} has unknown keys {sorted(unknown)}")
        into = merged.setdefault(name, {})
        for key, value in entry.items():
            if key in into and into[key] != value:
                raise CornerError(f"{path}: corner {name} gives {key} twice")
            into[key] = value

    corners = []
    for name, entry in merged.items():
        for key in ("process", "vdd", "temp"):
            if key not in entry:
                raise CornerError(f"{config}: corner {name} has no {key}")
        if entry["process"] not in PROCESSES:
            raise CornerError(f"{config}: corner {name} has process {entry['process']}")
        for key in ("res", "cap"):
            if entry.get(key, "typ") not in SPREADS:
                raise CornerError(f"{config}: corner {name} has {key} {entry[key]}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"),
                              dict(entry.get("params", {}))))
    if not corners:
        raise CornerError(f"{config}: no corners")
    return corners


def corner(config, name, root="."):
    for each in read_corners(config, root):
        if each.name == name:
            return each
    raise CornerError(f"{config}: no corner {name}")


if __name__ == "__main__":
    try:
        print(" ".join(each.name for each in read_corners(sys.argv[1])))
    except (CornerError, IndexError) as error:
        sys.exit(f"corners: {error}")

# ============================================================================
# params.py  string parameters of the PCells
# ============================================================================
import re

SCALE = {"u": 1.0, "n": 1e-3}
NUMBER = re.compile(r"\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE]([-+]?[0-9]+))?\s*([un]?)\s*")


class ParameterError(ValueError):
    pass


def length(name, text, grid, least=None, most=None):
    """Parse '2u', '450n' or '0.45u' into microns on the grid, inside least to most."""
    if not isinstance(text, str):
        raise ParameterError(f"{name} must be a string such as '0.45u', not {text!r}")
    match = NUMBER.fullmatch(text)
    if not match or not match.group(3):
        raise ParameterError(f"{name} = '{text}' is not a length such as '0.45u' or '450n'")
    try:
        value = float(match.group(1)) * 10.0 ** int(match.group(2) or 0) * SCALE[match.group(3)]
    except OverflowError:
        value = float("inf")
    if not value < 1e6:
        raise ParameterError(f"{name} = '{text}' is out of range")
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError(f"{name} = '{text}' is not on the {grid} um grid")
    value = round(round(steps) * grid, 6)
    if least is not None and not least - 1e-9 <= value <= most + 1e-9:
        raise ParameterError(f"{name} = '{text}' is outside {least:g}u to {most:g}u")
    return value


def count(name, text, least=1, most=64):
    if not isinstance(text, str) or not re.fullmatch(r"\s*[0-9]+\s*", text):
        raise ParameterError(f"{name} = {text!r} is not a whole number such as '2'")
    value = int(text)
    if not least <= value <= most:
        raise ParameterError(f"{name} = {value} is outside {least} to {most}")
    return value


def choice(name, text, allowed):
    if text not in allowed:
        raise ParameterError(f"{name} = {text!r} is not one of {', '.join(allowed)}")
    return text

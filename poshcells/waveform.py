# ============================================================================
# waveform.py  ngspice raw files and shifter bench figures
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")

# transient bench of a level-up shifter
PERIOD = 10e-9
FIRST_RISE = 1e-9
CYCLES = (2, 3, 4, 5)


class WaveformError(Exception):
    pass


@dataclass
class Bench:
    """Vector names and timing of a shifter transient bench."""
    input: str = "v(a)"
    output: str = "v(x)"
    low_supply: tuple = ("v(vdd)", "i(vvdd)")
    high_supply: tuple = ("v(vddh)", "i(vvddh)")
    period: float = PERIOD
    first_rise: float = FIRST_RISE
    cycles: tuple = CYCLES


# ----------------------------------------------------------------------------
# raw files
# ----------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a real, single-plot ngspice raw file, binary or ascii, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None

    # header lines up to the data marker
    fields, names, offset = {}, [], 0
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise WaveformError(f"{path}: header ends before Binary: or Values:")
        line = data[offset:end].decode("ascii", errors="replace").rstrip("\r")
        offset = end + 1
        if line in ("Binary:", "Values:"):
            marker = line
            break
        if line == "Variables:":
            count = _count(fields, "No. Variables", path)
            for index in range(count):
                end = data.find(b"\n", offset)
                if end < 0:
                    raise WaveformError(f"{path}: variable list is cut short")
                words = data[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(words) < 3 or words[0] != str(index):
                    raise WaveformError(f"{path}: variable {index} is garbled")
                names.append(words[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise WaveformError(f"{path}: unparsed header line {line!r}")
        fields[key.strip()] = value.strip()

    missing = [key for key in HEADER if key not in fields]
    if missing:
        raise WaveformError(f"{path}: header has no {', '.join(missing)}")
    if fields["Flags"].split() != ["real"]:
        raise WaveformError(f"{path}: flags {fields['Flags']!r}, only real data is read")
    count = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    if len(names) != count:
        raise WaveformError(f"{path}: {len(names)} variables listed, {count} declared")
    if len(set(names)) != count:
        raise WaveformError(f"{path}: a variable is listed twice")

    if marker == "Binary:":
        body = data[offset:]
        if len(body) != 8 * count * points:
            raise WaveformError(f"{path}: {len(body)} data bytes, {8 * count * points} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        table = _ascii_values(data[offset:].decode("ascii", errors="replace"), count, points, path)

    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: data holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: {key} missing or not a whole number") from None
    if value < 1:
        raise WaveformError(f"{path}: {key} is {value}")
    return value


def _ascii_values(text, count, points, path):
    words = text.split()
    if len(words) != points * (count + 1):
        raise WaveformError(f"{path}: {len(words)} ascii values, {points * (count + 1)} expected")
    table = np.empty((points, count))
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise WaveformError(f"{path}: point {point} is garbled")
        try:
            table[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise WaveformError(f"{path}: point {point} holds a value that is not a number") from None
    return table


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def crossing(time, wave, level, rising, after, before=np.inf):
    """First time after `after` (and before `before`) that the wave crosses level in one direction."""
    above = wave >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    found = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    found = found[(found >= after) & (found <= before)]
    if len(found) == 0:
        sense = "rise through" if rising else "fall through"
        raise WaveformError(f"wave does not {sense} {level:.4g} between {after * 1e9:.3f} ns"
                            f" and {before * 1e9:.3f} ns")
    return float(found[0])


def level(waves, name):
    values = vector(waves, name)
    if np.ptp(values) > 1e-6 * max(1.0, np.max(np.abs(values))):
        raise WaveformError(f"supply {name} is not constant")
    return float(np.mean(values))


def vector(waves, name):
    try:
        return waves[name]
    except KeyError:
        raise WaveformError(f"raw file has no vector {name}") from None


# ----------------------------------------------------------------------------
# bench figures
# ----------------------------------------------------------------------------
def shifter_figures(waves, bench=Bench()):
    """tp (Equation 2 of the comparison metrics), 10-90% edges of the swing and energy per cycle (Equation 5)."""
    time = vector(waves, "time")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not rise steadily")
    start = (bench.cycles[0] - 1) * bench.period
    stop = start + len(bench.cycles) * bench.period
    if time[0] > start or time[-1] < stop:
        raise WaveformError(f"run spans {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns,"
                            f" not {start * 1e9:.3f} ns to {stop * 1e9:.3f} ns")

    wave_in, wave_out = vector(waves, bench.input), vector(waves, bench.output)
    low, high = level(waves, bench.low_supply[0]), level(waves, bench.high_supply[0])
    delays = {True: [], False: []}
    edges = {True: [], False: []}

    # output levels over the last 1 ns before each input edge, worst of the cycles
    settled = {True: [], False: []}
    for cycle in bench.cycles:
        for rising in (True, False):
            edge = bench.first_rise + (cycle - 1) * bench.period + (0 if rising else bench.period / 2)
            settled[rising].append(_integral(time, wave_out, edge - 1e-9, edge) / 1e-9)
    output_low, output_high = max(settled[True]), min(settled[False])
    tenth, ninth = (output_low + fraction * (output_high - output_low) for fraction in (0.1, 0.9))

    # one rising and one falling input edge per cycle
    for cycle in bench.cycles:
        for rising in (True, False):
            edge = bench.first_rise + (cycle - 1) * bench.period + (0 if rising else bench.period / 2)
            limit = edge + bench.period / 2
            cause = crossing(time, wave_in, low / 2, rising, edge, limit)
            effect = crossing(time, wave_out, high / 2, rising, edge, limit)
            delays[rising].append(effect - cause)
            first = crossing(time, wave_out, tenth if rising else ninth, rising, edge, limit)
            second = crossing(time, wave_out, ninth if rising else tenth, rising, edge, limit)
            edges[rising].append(second - first)

    # both rails over whole periods
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise WaveformError("no points inside the measured periods")
    power = sum(vector(waves, voltage) * vector(waves, current)
                for voltage, current in (bench.low_supply, bench.high_supply))
    energy = -_integral(time, power, start, stop) / len(bench.cycles)

    tplh, tphl = float(np.mean(delays[True])), float(np.mean(delays[False]))
    return {
        "tplh_ps": tplh * 1e12,
        "tphl_ps": tphl * 1e12,
        "tp_ps": (tplh + tphl) / 2 * 1e12,
        "trise_ps": float(np.mean(edges[True])) * 1e12,
        "tfall_ps": float(np.mean(edges[False])) * 1e12,
        "voh_v": output_high,
        "vol_v": output_low,
        "ecycle_fj": energy * 1e15,
    }


def _integral(time, values, start, stop):
    """Trapezoid integral from start to stop, the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def switched_edges(waves, edges, bench=Bench()):
    """Per input edge, whether the output crosses 10% and 90% of the high supply within half a period."""
    time = vector(waves, "time")
    wave_out = vector(waves, bench.output)
    high = level(waves, bench.high_supply[0])
    # ngspice may round the last time point just below the stop time
    last = bench.first_rise + (edges - 1) * bench.period / 2
    if time[-1] < last + bench.period / 2 - 1e-6 * bench.period:
        raise WaveformError(f"run ends at {time[-1] * 1e9:.3f} ns, before the last edge's half period")

    result = []
    for number in range(edges):
        rising = number % 2 == 0
        edge = bench.first_rise + number * bench.period / 2
        stop = edge + bench.period / 2
        try:
            crossing(time, wave_out, 0.1 * high, rising, edge, stop)
            crossing(time, wave_out, 0.9 * high, rising, edge, stop)
        except WaveformError:
            result.append(False)
        else:
            result.append(True)
    return result

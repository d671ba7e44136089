# ============================================================================
# measure.py  ngspice runs for tables, capacitance, leakage and energy
# ============================================================================
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from poshcells import logic
from poshcells.characterize import ngspice
from poshcells.characterize.cell import CellError, netlist_ports

# input slews (ns, 20-80%) and output loads (pF) of every table
SLEWS = (0.02, 0.1, 0.35, 1.0, 2.5)
LOADS = (0.001, 0.008, 0.025, 0.07, 0.2)
SLEW_RANGE = (0.01, 2.5)
LOAD_RANGE = (0.0005, 0.2)

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
START_NS = 0.1
SETTLE_NS = 3.0
SETTLE_NS_PER_PF = 60.0
SETTLED = 0.02
UNLOADED_PF = 0.001
TAIL_NS = 0.05
LEAKAGE_ABSTOL = 1e-15


class CharacterizeError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple = SLEWS
    loads: tuple = LOADS

    def __post_init__(self):
        for name, values, (least, most), unit in (("slew", self.slews, SLEW_RANGE, "ns"),
                                                   ("load", self.loads, LOAD_RANGE, "pF")):
            if len(values) < 2 or list(values) != sorted(set(values)):
                raise CharacterizeError(f"{name} points {values} must rise, two or more")
            for value in values:
                if not least <= value <= most:
                    raise CharacterizeError(
                        f"{name} {value:g} {unit} is outside the characterised range "
                        f"{least:g} to {most:g} {unit}")

    @property
    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2


@dataclass
class Arc:
    pin: str
    output: str
    state: dict
    sense: str


@dataclass
class Point:
    """One slew and load of one arc: both input edges, keyed by the output's edge."""
    delay: dict
    transition: dict
    energy: dict
    charge: dict


@dataclass
class Job:
    folder: Path
    deck: str
    names: list
    reader: object
    result: object = None


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def node(port):
    return port.lower()


def instance(cell, netlist):
    ports = netlist_ports(netlist, cell.name)
    if ports != cell.ports:
        raise CellError(f"netlist {netlist} ports {ports} differ from the schematic's {cell.ports}")
    return (f'.include "{Path(netlist).resolve()}"\n'
            f"xdut {' '.join(node(port) for port in ports)} {cell.name}")


def supplies(cell, corner):
    return "\n".join(f"v_{node(port)} {node(port)} 0 {cell.volts(corner, port):.6g}"
                     for port in cell.supplies)


def deck_top(cell, corner, netlist, title):
    return "\n".join([f"* {title}, {cell.name} at {corner.name}", ngspice.header(corner),
                      instance(cell, netlist), supplies(cell, corner)])


def leakage_deck(cell, corner, netlist, state):
    # leakage currents lie far under the transient abstol
    lines = [deck_top(cell, corner, netlist, "leakage"), f".option abstol={LEAKAGE_ABSTOL}"]
    for pin in cell.inputs:
        lines.append(f"v_{node(pin)} {node(pin)} 0 {state[pin] * cell.volts(corner, pin):.6g}")
    sources = cell.supplies + cell.inputs
    names = [f"i_{node(port)}" for port in sources]
    lines += [".control", "op"]
    lines += [f"let i_{node(port)} = i(v_{node(port)})" for port in sources]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def timing(slew, load):
    """Ramp length, first edge, second edge and stop time, in ns."""
    ramp = slew / (UPPER - LOWER)
    half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load
    first = START_NS
    second = first + half
    return ramp, first, second, second + half


def arc_deck(cell, corner, netlist, arc, slew, load):
    """Input rises at the first edge and falls at the second."""
    ramp, first, second, stop = timing(slew, load)
    swing = cell.volts(corner, arc.pin)
    out = cell.volts(corner, arc.output)
    pin, output = node(arc.pin), node(arc.output)

    lines = [deck_top(cell, corner, netlist, f"arc {arc.pin} to {arc.output}")]
    lines.append(f"v_{pin} {pin} 0 pwl(0 0 {first}n 0 {first + ramp:.6g}n {swing:.6g} "
                 f"{second}n {swing:.6g} {second + ramp:.6g}n 0)")
    for side in cell.inputs:
        if side != arc.pin:
            lines.append(f"v_{node(side)} {node(side)} 0 {arc.state[side] * cell.volts(corner, side):.6g}")
    for each in cell.outputs:
        lines.append(f"c_{node(each)} {node(each)} 0 {load if each == arc.output else UNLOADED_PF:.6g}p")

    step = min(ramp / 20, 0.02)
    lines.append(f".tran {step:.4g}n {stop + TAIL_NS:.6g}n 0 {step:.4g}n")
    rises = arc.sense == "positive"
    names = []
    for edge, start, end, out_rises in (("a", first, second, rises), ("b", second, stop, not rises)):
        into = "rise" if start == first else "fall"
        toward = "rise" if out_rises else "fall"
        begin, finish = (LOWER, UPPER) if out_rises else (UPPER, LOWER)
        lines += [
            f".meas tran d_{edge} trig v({pin}) val={MIDDLE * swing:.6g} td={start}n {into}=1 "
            f"targ v({output}) val={MIDDLE * out:.6g} td={start}n {toward}=1",
            f".meas tran t_{edge} trig v({output}) val={begin * out:.6g} td={start}n {toward}=1 "
            f"targ v({output}) val={finish * out:.6g} td={start}n {toward}=1",
            f".meas tran q_{edge}_{pin} integ i(v_{pin}) from={start}n to={end:.6g}n",
            f".meas tran v_{edge} find v({output}) at={end:.6g}n",
        ]
        names += [f"d_{edge}", f"t_{edge}", f"q_{edge}_{pin}", f"v_{edge}"]
        for port in cell.supplies:
            lines.append(f".meas tran q_{edge}_{node(port)} integ i(v_{node(port)}) "
                         f"from={start}n to={end:.6g}n")
            names.append(f"q_{edge}_{node(port)}")
    lines += [".end", ""]
    return "\n".join(lines), names


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_leakage(cell, corner, figures):
    """Power drawn from each supply, in watts, and with the inputs' gate leakage added to the
    supply of each input's domain, which feeds the driver."""
    drawn = {port: -figures[f"i_{node(port)}"] * cell.volts(corner, port) for port in cell.supplies}
    total = dict(drawn)
    for pin in cell.inputs:
        total[cell.domains[pin]] -= figures[f"i_{node(pin)}"] * figures[f"level_{pin}"]
    return drawn, total


def read_arc(cell, corner, arc, slew, load, figures, leakage):
    """leakage maps each state after an edge ('a' high input, 'b' low) to supply watts."""
    out = cell.volts(corner, arc.output)
    swing = cell.volts(corner, arc.pin)
    pin = node(arc.pin)
    point = Point({}, {}, {}, {})
    rises = arc.sense == "positive"
    ramp = timing(slew, load)[0] * 1e-9
    states = {"a": (dict(arc.state, **{arc.pin: 0}), dict(arc.state, **{arc.pin: 1}))}
    states["b"] = states["a"][::-1]
    for edge, out_rises in (("a", rises), ("b", not rises)):
        toward = "rise" if out_rises else "fall"
        level = figures[f"v_{edge}"]
        if abs(level - (out if out_rises else 0.0)) > SETTLED * out:
            raise CharacterizeError(
                f"{cell.name} {arc.output} did not settle {toward} at {corner.name}: {level:.4g} V")
        point.delay[toward] = figures[f"d_{edge}"]
        point.transition[toward] = figures[f"t_{edge}"]
        input_edge = "rise" if edge == "a" else "fall"
        sign = -1.0 if edge == "a" else 1.0
        point.charge[input_edge] = sign * figures[f"q_{edge}_{pin}"] / swing
        window = figures[f"window_{edge}"]
        before, after = states[edge]
        others = [other for other in cell.outputs if other != arc.output
                  and logic.evaluate(cell.tree(other), after)
                  and not logic.evaluate(cell.tree(other), before)]
        energy = {}
        for port in cell.supplies:
            volts = cell.volts(corner, port)
            drawn = -figures[f"q_{edge}_{node(port)}"] * volts
            drawn -= leakage[edge][port] * window
            if out_rises and port == cell.domains[arc.output]:
                drawn -= load * 1e-12 * out * out
            for other in others:
                if port == cell.domains[other]:
                    drawn -= UNLOADED_PF * 1e-12 * cell.volts(corner, other) ** 2
            energy[port] = drawn
        point.energy[toward] = energy
    # an output may cross before the input's midpoint, never before its ramp starts
    for toward, delay in point.delay.items():
        if delay <= -ramp / 2:
            raise CharacterizeError(
                f"{cell.name} {arc.output} {toward} delay {delay:.3g} s starts before the input moves")
    return point


def slowest(candidates):
    """The candidate with the greatest delay; the first of equals."""
    if not candidates:
        raise CharacterizeError("no candidate to pick the slowest from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def cores():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_jobs(jobs, workers):
    def one(job):
        job.result = ngspice.run(job.deck, job.folder, job.names)
        return job
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))


def arcs_of(cell):
    found = []
    for output in cell.outputs:
        tree = cell.tree(output)
        for pin in cell.inputs:
            for state, sense in logic.sensitising(tree, pin, cell.inputs):
                found.append(Arc(pin, output, state, sense))
    return found


@dataclass
class Result:
    """Figures of one cell at one corner, in SI units."""
    cell: object
    corner: object
    grid: Grid
    leakage: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


def characterize(cells, corner, netlists, folder, grid=None, workers=None):
    """cells: Cell objects; netlists: cell name to extracted netlist."""
    grid = grid or Grid()
    workers = workers or cores()
    folder = Path(folder)

    jobs = []
    for cell in cells:
        for number, state in enumerate(logic.states(cell.inputs)):
            deck, names = leakage_deck(cell, corner, netlists[cell.name], state)
            jobs.append(Job(folder / cell.name / f"leakage_{number}", deck, names,
                            (cell, state)))
    run_jobs(jobs, workers)
    results = {cell.name: Result(cell, corner, grid) for cell in cells}
    leakages = {}
    for job in jobs:
        cell, state = job.reader
        levels = {f"level_{pin}": state[pin] * cell.volts(corner, pin) for pin in cell.inputs}
        drawn, total = read_leakage(cell, corner, dict(job.result, **levels))
        results[cell.name].leakage.append((state, total))
        leakages[(cell.name, tuple(sorted(state.items())))] = drawn

    jobs = []
    for cell in cells:
        for number, arc in enumerate(arcs_of(cell)):
            for row, slew in enumerate(grid.slews):
                for column, load in enumerate(grid.loads):
                    deck, names = arc_deck(cell, corner, netlists[cell.name], arc, slew, load)
                    jobs.append(Job(folder / cell.name / f"arc_{number}_{row}_{column}",
                                    deck, names, (cell, arc, slew, load, row, column)))
    run_jobs(jobs, workers)

    for job in jobs:
        cell, arc, slew, load, row, column = job.reader
        ramp, first, second, stop = timing(slew, load)
        figures = dict(job.result, window_a=(second - first) * 1e-9, window_b=(stop - second) * 1e-9)
        high = dict(arc.state, **{arc.pin: 1})
        low = dict(arc.state, **{arc.pin: 0})
        leakage = {"a": leakages[(cell.name, tuple(sorted(high.items())))],
                   "b": leakages[(cell.name, tuple(sorted(low.items())))]}
        point = read_arc(cell, corner, arc, slew, load, figures, leakage)
        key = (arc.pin, arc.output)
        results[cell.name].tables.setdefault(key, {}).setdefault((row, column), []).append((arc, point))

    for result in results.values():
        pick_slowest(result)
    return [results[cell.name] for cell in cells]


def pick_slowest(result):
    """Per point and output edge, the side state with the greatest delay; the input capacitance
    is the largest over side states at the middle point."""
    middle = result.grid.middle
    for key, points in result.tables.items():
        picked = {}
        for place, measured in points.items():
            picked[place] = {}
            for toward in ("rise", "fall"):
                delay, arc, point = slowest([(point.delay[toward], arc, point) for arc, point in measured])
                picked[place][toward] = (arc, point)
        pin = key[0]
        rise = max(point.charge["rise"] for arc, point in points[middle])
        fall = max(point.charge["fall"] for arc, point in points[middle])
        if pin in result.capacitance:
            rise = max(rise, result.capacitance[pin][0])
            fall = max(fall, result.capacitance[pin][1])
        result.capacitance[pin] = (rise, fall)
        result.tables[key] = picked

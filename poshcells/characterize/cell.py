# ============================================================================
# cell.py  what the characteriser knows of a cell
# ============================================================================
from dataclasses import dataclass
from pathlib import Path

from poshcells import logic, spice
from poshcells.cells import table


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    functions: dict
    domains: dict

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def supplies(self):
        return [port for port in self.ports if port in table.SUPPLIES]

    def tree(self, output):
        return logic.parse(self.functions[output])

    def volts(self, corner, port):
        """Level of a supply port, or the swing of a signal pin, at a corner."""
        supply = self.domains.get(port, port)
        if supply not in table.SUPPLIES:
            raise CellError(f"cell {self.name} pin {port} has no supply")
        return corner.supply(table.SUPPLIES[supply])


def read_cell(name, schematic):
    """Ports and directions from the schematic, domains and functions from the cell table."""
    try:
        subckt = spice.read_subckt(schematic, name)
    except spice.SpiceError as error:
        raise CellError(str(error)) from None
    if name not in table.DOMAINS or name not in table.FUNCTIONS:
        raise CellError(f"cell {name} is not in the cell table")
    domains, functions = table.DOMAINS[name], table.FUNCTIONS[name]

    inputs, outputs = [], []
    for port in subckt.ports:
        direction = subckt.pininfo.get(port)
        if port in table.SUPPLIES:
            continue
        if port not in domains:
            raise CellError(f"cell {name} pin {port} has no supply domain")
        if direction == "INPUT":
            inputs.append(port)
        elif direction == "OUTPUT":
            outputs.append(port)
        else:
            raise CellError(f"cell {name} pin {port} is {direction or 'undirected'}")
    if sorted(outputs) != sorted(functions):
        raise CellError(f"cell {name} outputs {outputs} and functions {sorted(functions)} differ")
    for output, text in functions.items():
        try:
            used = logic.pins(logic.parse(text))
        except logic.FunctionError as error:
            raise CellError(f"cell {name} pin {output}: {error}") from None
        if not used <= set(inputs):
            raise CellError(f"cell {name} pin {output} reads {sorted(used - set(inputs))}, no inputs")
    return Cell(name, list(subckt.ports), inputs, dict(functions), dict(domains))


def netlist_ports(path, name):
    """Port order of .subckt name in an extracted netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CellError(f"netlist {path} is missing") from None
    for line in spice.joined_lines("\n".join(lines)):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise CellError(f"netlist {path} has no .subckt {name}")

# ============================================================================
# domain.py  supply-domain check of a routed gate-level netlist
# ============================================================================
import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

PROGRAM = "python3 -m poshcells.domain"
DIRECTIONS = ("input", "output", "inout", "internal")


class DomainError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise DomainError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DomainError(f"{what} {path} cannot be read: {error}") from None


def volts(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise DomainError(f"{where}: '{text}' is not a voltage") from None
    if not value.is_finite():
        raise DomainError(f"{where}: '{text}' is not a voltage")
    return value


@dataclass(frozen=True)
class Domain:
    voltage: Decimal
    source: str

    def __str__(self):
        return f"{self.voltage.normalize():f} V ({self.source})"


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

LIBERTY_TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\n\f]|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\\n]|\\.|\\\n)*")
  | (?P<punctuation>[{}();:,])
  | (?P<word>(?:[^\s{}();:,"/\\]|/(?![*/]))+)
""", re.S | re.X)


@dataclass
class LibertyGroup:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


def liberty_tokens(text, path):
    tokens, line, position = [], 1, 0
    for match in LIBERTY_TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        kind = match.lastgroup
        item = match.group(kind)
        if kind in ("space", "comment"):
            line += item.count("\n")
            continue
        tokens.append((item[1:-1] if kind == "string" else item, kind == "word" or kind == "string", line))
        line += item.count("\n")
    if position != len(text):
        piece = text[position:position + 20].split("\n")[0]
        raise DomainError(f"Liberty {path} line {line}: cannot read '{piece}'")
    return tokens


def parse_liberty(text, path):
    """The library group of a Liberty file."""
    tokens = liberty_tokens(text, path)
    end = len(tokens)

    def fail(position, message):
        line = tokens[min(position, end - 1)][2] if tokens else 1
        raise DomainError(f"Liberty {path} line {line}: {message}")

    def expect(position, punctuation, what):
        if position >= end:
            fail(position, f"file ends where '{punctuation}' {what} was expected")
        item, is_value, _ = tokens[position]
        if is_value or item != punctuation:
            fail(position, f"'{punctuation}' {what} expected, not '{item}'")
        return position + 1

    def statement(position, parent):
        word, is_value, line = tokens[position]
        if not is_value:
            fail(position, f"a statement cannot start with '{word}'")
        position += 1
        if position >= end:
            fail(position, f"file ends after '{word}'")
        following = tokens[position][0] if not tokens[position][1] else None

        # simple attribute
        if following == ":":
            position += 1
            if position >= end or not tokens[position][1]:
                fail(position, f"attribute {word} has no value")
            value = tokens[position][0]
            position = expect(position + 1, ";", f"after attribute {word}")
            if word in parent.attributes:
                fail(position - 1, f"{parent.kind} ({','.join(parent.names)}) gives {word} twice")
            parent.attributes[word] = value
            return position
        if following != "(":
            fail(position, f"cannot read '{word} {tokens[position][0]}'")

        # arguments of a group or complex attribute
        position += 1
        arguments, wanted = [], True
        while position < end and (tokens[position][1] or tokens[position][0] != ")"):
            item, is_value, _ = tokens[position]
            if is_value and wanted:
                arguments.append(item)
                wanted = False
            elif not is_value and item == "," and not wanted:
                wanted = True
            else:
                fail(position, f"cannot read '{item}' in the arguments of {word}")
            position += 1
        if arguments and wanted:
            fail(position, f"argument missing after ',' in {word}")
        position = expect(position, ")", f"closing {word}")

        # group
        if position < end and tokens[position][0] == "{" and not tokens[position][1]:
            group = LibertyGroup(word, arguments, line)
            position += 1
            while position < end and (tokens[position][1] or tokens[position][0] != "}"):
                position = statement(position, group)
            position = expect(position, "}", f"closing group {word} of line {line}")
            parent.groups.append(group)
            return position

        position = expect(position, ";", f"after complex attribute {word}")
        parent.complex.setdefault(word, []).append(arguments)
        return position

    top = LibertyGroup("file", [], 1)
    position = 0
    while position < end:
        position = statement(position, top)
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
        raise DomainError(f"Liberty {path} must hold exactly one library group")
    return top.groups[0]


# ----------------------------------------------------------------------------
# Cell pin domains
# ----------------------------------------------------------------------------

@dataclass
class Pin:
    direction: str
    domain: Domain
    accepts: tuple = None


@dataclass
class Cell:
    name: str
    source: str
    pins: dict


@dataclass
class Library:
    cells: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)


def voltage_map(group, path):
    supplies = {}
    for arguments in group.complex.get("voltage_map", []):
        if len(arguments) != 2:
            raise DomainError(f"Liberty {path}: voltage_map ({', '.join(arguments)}) needs a name and a voltage")
        name, value = arguments
        if name in supplies:
            raise DomainError(f"Liberty {path}: voltage_map gives {name} twice")
        supplies[name] = volts(value, f"Liberty {path} voltage_map {name}")
    return supplies


def voltage_range(cell, attribute, path):
    found = cell.complex.get(attribute, [])
    where = f"Liberty {path} line {cell.line}: level shifter {cell.names[0]}"
    if len(found) != 1 or len(found[0]) != 2:
        raise DomainError(f"{where} needs one {attribute} (low, high)")
    low, high = (volts(value, f"{where} {attribute}") for value in found[0])
    if low > high:
        raise DomainError(f"{where} has {attribute} ({low}, {high}) with its low end above its high end")
    return low, high


def read_cell(group, supplies, nominal, path):
    if len(group.names) != 1:
        raise DomainError(f"Liberty {path} line {group.line}: a cell group needs one name")
    name = group.names[0]
    where = f"Liberty {path} cell {name}"
    shifter = group.attributes.get("is_level_shifter", "false").lower() == "true"

    rails = {}
    for rail in group.all("pg_pin"):
        voltage_name = rail.attributes.get("voltage_name")
        if voltage_name is None:
            raise DomainError(f"{where} pg_pin {','.join(rail.names)} has no voltage_name")
        if voltage_name not in supplies:
            raise DomainError(f"{where} pg_pin {','.join(rail.names)} names voltage {voltage_name}, "
                              "not in the library's voltage_map")
        for rail_name in rail.names:
            rails[rail_name] = Domain(supplies[voltage_name], voltage_name)
    if not rails and nominal is None:
        raise DomainError(f"{where} has no pg_pin and the library has no nom_voltage")

    accepts = voltage_range(group, "input_voltage_range", path) if shifter else None
    pins = {}
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction")
        if direction not in DIRECTIONS:
            raise DomainError(f"{where} pin {','.join(pin.names)} has direction '{direction}'")
        if rails:
            related = pin.attributes.get("related_power_pin")
            if related is None:
                raise DomainError(f"{where} pin {','.join(pin.names)} has no related_power_pin")
            if related not in rails:
                raise DomainError(f"{where} pin {','.join(pin.names)} relates to {related}, not a pg_pin of the cell")
            domain = rails[related]
        else:
            domain = Domain(nominal, "nom_voltage")
        data = pin.attributes.get("level_shifter_data_pin", "false").lower() == "true"
        if data and not shifter:
            raise DomainError(f"{where} pin {','.join(pin.names)} is a level-shifter data pin of a cell "
                              "that is not a level shifter")
        if data and direction != "input":
            raise DomainError(f"{where} level-shifter data pin {','.join(pin.names)} is not an input")
        for pin_name in pin.names:
            if pin_name in pins:
                raise DomainError(f"{where} has pin {pin_name} twice")
            pins[pin_name] = Pin(direction, domain, accepts if data else None)
    if shifter and not any(pin.accepts for pin in pins.values()):
        raise DomainError(f"{where} is a level shifter with no level_shifter_data_pin")
    return Cell(name, str(path), pins)


def read_libraries(paths):
    library = Library()
    for path in paths:
        group = parse_liberty(read_text(path, "Liberty"), path)
        supplies = voltage_map(group, path)
        nominal = group.attributes.get("nom_voltage")
        if nominal is not None:
            nominal = volts(nominal, f"Liberty {path} nom_voltage")

        for name, voltage in supplies.items():
            known = library.supplies.get(name)
            if known is not None and known != voltage:
                raise DomainError(f"Liberty {path} maps {name} to {voltage} V, another Liberty to {known} V")
            library.supplies[name] = voltage
        for cell_group in group.all("cell"):
            cell = read_cell(cell_group, supplies, nominal, path)
            if cell.name in library.cells:
                raise DomainError(f"cell {cell.name} is in both {library.cells[cell.name].source} and {path}")
            library.cells[cell.name] = cell
    return library


# ----------------------------------------------------------------------------
# Verilog reader
# ----------------------------------------------------------------------------

VERILOG_TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d+\s*'[bBoOdDhH]\s*[0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punctuation>[()\[\]{}:;,.=])
""", re.S | re.X)
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "tri", "assign"}
RADIX = {"b": 1, "o": 3, "h": 4}


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


@dataclass
class Instance:
    cell: str
    name: str
    line: int
    connections: list


def verilog_tokens(text, path):
    tokens, line, position = [], 1, 0
    for match in VERILOG_TOKEN.finditer(text):
        if match.start() != position:
            break
        position = match.end()
        kind = match.lastgroup
        item = match.group(kind)
        if kind not in ("space", "comment"):
            if kind == "escaped":
                tokens.append(Token("name", item[1:], line))
            elif kind == "name" and item in KEYWORDS:
                tokens.append(Token("keyword", item, line))
            else:
                tokens.append(Token(kind, item, line))
        line += item.count("\n")
    if position != len(text):
        piece = text[position:position + 20].split("\n")[0]
        raise DomainError(f"netlist {path} line {line}: cannot read '{piece}'")
    return tokens


class VerilogParser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = verilog_tokens(text, path)
        self.position = 0

    def fail(self, message, token=None):
        if token is None:
            token = self.tokens[min(self.position, len(self.tokens) - 1)] if self.tokens else Token("", "", 1)
        raise DomainError(f"netlist {self.path} line {token.line}: {message}")

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def take(self, kind=None, text=None, what=None):
        token = self.peek()
        if token is None:
            self.fail(f"file ends where {what or text or kind} was expected")
        if (kind and token.kind != kind) or (text and token.text != text):
            self.fail(f"{what or repr(text) or kind} expected, not '{token.text}'")
        self.position += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.kind in ("punctuation", "keyword") and token.text == text

    def modules(self):
        found = {}
        while self.peek() is not None:
            module = self.module()
            if module.name in found:
                self.fail(f"module {module.name} is defined twice")
            found[module.name] = module
        if not found:
            raise DomainError(f"netlist {self.path} holds no module")
        return found

    # module header and body
    def module(self):
        start = self.take("keyword", "module", "'module'")
        module = Module(self.take("name", what="a module name").text)
        if self.at("("):
            self.take(text="(")
            if not self.at(")"):
                module.ports.append(self.take("name", what="a port name").text)
                while self.at(","):
                    self.take(text=",")
                    module.ports.append(self.take("name", what="a port name").text)
            self.take(text=")", what="')' closing the port list")
        self.take(text=";", what="';' after the module header")
        if len(set(module.ports)) != len(module.ports):
            self.fail(f"module {module.name} lists a port twice", start)

        while not self.at("endmodule"):
            token = self.peek()
            if token is None:
                self.fail(f"module {module.name} of line {start.line} has no endmodule")
            if token.kind == "keyword" and token.text in ("input", "output", "inout", "wire", "tri"):
                self.declaration(module)
            elif token.kind == "keyword" and token.text == "assign":
                self.assignment(module)
            elif token.kind == "name":
                self.instance(module)
            else:
                self.fail(f"cannot read a statement starting '{token.text}'")
        self.take(text="endmodule")

        for port in module.ports:
            if port not in module.directions:
                self.fail(f"port {port} of module {module.name} has no direction", start)
        return module

    def declaration(self, module):
        keyword = self.take("keyword")
        kind = keyword.text
        if kind in ("input", "output", "inout") and self.at("wire"):
            self.take(text="wire")
        span = self.bounds() if self.at("[") else None
        names = [self.take("name", what="a declared name").text]
        while self.at(","):
            self.take(text=",")
            names.append(self.take("name", what="a declared name").text)
        self.take(text=";", what="';' after a declaration")
        for name in names:
            if name in module.ranges and module.ranges[name] != span:
                self.fail(f"{name} is declared twice with different widths", keyword)
            if kind in ("input", "output", "inout"):
                if name not in module.ports:
                    self.fail(f"{kind} {name} is not in the port list of module {module.name}", keyword)
                if name in module.directions:
                    self.fail(f"port {name} has two directions", keyword)
                module.directions[name] = kind
            elif name in module.ranges and name not in module.directions:
                self.fail(f"wire {name} is declared twice", keyword)
            module.ranges[name] = span

    def bounds(self):
        self.take(text="[")
        left = int(self.take("number", what="a bit index").text)
        self.take(text=":", what="':' in a range")
        right = int(self.take("number", what="a bit index").text)
        self.take(text="]", what="']' closing a range")
        return left, right

    def assignment(self, module):
        keyword = self.take("keyword", "assign")
        while True:
            target = self.expression()
            self.take(text="=", what="'=' in an assign")
            module.assigns.append((target, self.expression(), keyword.line))
            if not self.at(","):
                break
            self.take(text=",")
        self.take(text=";", what="';' after an assign")

    def instance(self, module):
        cell = self.take("name")
        name = self.take("name", what=f"an instance name after {cell.text}")
        self.take(text="(", what=f"'(' opening the connections of {name.text}")
        connections = []
        if not self.at(")"):
            connections.append(self.connection(name.text))
            while self.at(","):
                self.take(text=",")
                connections.append(self.connection(name.text))
        self.take(text=")", what=f"')' closing the connections of {name.text}")
        self.take(text=";", what=f"';' after instance {name.text}")
        module.instances.append(Instance(cell.text, name.text, cell.line, connections))

    def connection(self, instance):
        self.take(text=".", what=f"a named connection '.PIN(net)' in instance {instance}")
        pin = self.take("name", what="a pin name")
        self.take(text="(", what=f"'(' after .{pin.text}")
        expression = None if self.at(")") else self.expression()
        self.take(text=")", what=f"')' closing .{pin.text}")
        return pin.text, expression, pin.line

    # net expressions, kept as trees until the declarations are known
    def expression(self):
        token = self.peek()
        if token is None:
            self.fail("file ends in a net expression")
        if self.at("{"):
            self.take(text="{")
            parts = [self.expression()]
            while self.at(","):
                self.take(text=",")
                parts.append(self.expression())
            self.take(text="}", what="'}' closing a concatenation")
            return ("concatenation", parts, token.line)
        if token.kind == "constant":
            self.position += 1
            return ("constant", constant_bits(token.text, lambda message: self.fail(message, token)), token.line)
        if token.kind == "name":
            self.position += 1
            if self.at("["):
                self.take(text="[")
                left = int(self.take("number", what="a bit index").text)
                right = left
                if self.at(":"):
                    self.take(text=":")
                    right = int(self.take("number", what="a bit index").text)
                self.take(text="]", what="']' closing a bit select")
                return ("select", (token.text, left, right), token.line)
            return ("name", token.text, token.line)
        self.fail(f"cannot read '{token.text}' as a net")


def constant_bits(text, fail):
    size, rest = text.split("'", 1)
    radix, digits = rest.strip()[0].lower(), rest.strip()[1:].strip().replace("_", "").lower()
    width = int(size)
    if width < 1:
        fail(f"constant {text} has no width")
    if radix == "d":
        if not digits.isdigit():
            fail(f"cannot read decimal constant {text}")
        bits = bin(int(digits))[2:]
    else:
        step = RADIX[radix]
        bits = ""
        for digit in digits:
            if digit in "xz":
                bits += digit * step
            else:
                value = int(digit, 16)
                if value >= 1 << step:
                    fail(f"digit {digit} is out of range in constant {text}")
                bits += format(value, f"0{step}b")
    bits = bits[-width:].rjust(width, "0")
    return list(bits)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

@dataclass
class Member:
    kind: str
    name: str
    direction: str
    domain: Domain = None
    accepts: tuple = None
    value: str = None

    def __str__(self):
        if self.kind == "port":
            return f"port {self.name}"
        if self.kind == "constant":
            return f"constant 1'b{self.value} ({self.name})"
        return f"pin {self.name}"


class Netlist:
    def __init__(self, modules, top, library, path):
        self.modules = modules
        self.library = library
        self.path = path
        self.parent = {}
        self.order = {}
        self.members = {}
        self.port_bits = []
        self.constants = 0
        self.elaborate(modules[top], "", [top])

    def where(self, line):
        return f"netlist {self.path} line {line}"

    # union of net bits
    def node(self, key):
        if key not in self.parent:
            self.parent[key] = key
            self.order[key] = len(self.order)
        return key

    def root(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.root(first), self.root(second)
        if first != second:
            if self.order[second] < self.order[first]:
                first, second = second, first
            self.parent[second] = first

    def attach(self, key, member):
        self.members.setdefault(key, []).append(member)

    def bits(self, module, expression, prefix):
        """Net keys or constant bits of an expression, most significant first."""
        kind, value, line = expression
        if kind == "concatenation":
            return [bit for part in value for bit in self.bits(module, part, prefix)]
        if kind == "constant":
            return [("constant", bit) for bit in value]
        if kind == "name":
            span = module.ranges.get(value)
            if span is None:
                return [("net", self.node(prefix + value))]
            return [("net", self.node(f"{prefix}{value}[{index}]")) for index in indices(*span)]
        name, left, right = value
        if name not in module.ranges:
            raise DomainError(f"{self.where(line)}: {name}[{left}] selects from an undeclared net")
        span = module.ranges[name]
        if span is None:
            raise DomainError(f"{self.where(line)}: {name} is not a bus")
        allowed = indices(*span)
        for index in (left, right):
            if index not in allowed:
                raise DomainError(f"{self.where(line)}: bit {index} is outside {name}[{span[0]}:{span[1]}]")
        return [("net", self.node(f"{prefix}{name}[{index}]")) for index in indices(left, right)]

    def net_of(self, bit, line, pin):
        if bit[0] == "net":
            return bit[1]
        self.constants += 1
        key = self.node(f"1'b{bit[1]}#{self.constants}")
        self.attach(key, Member("constant", f"line {line} at {pin}", "output", value=bit[1]))
        return key

    def port_keys(self, module, port, prefix):
        span = module.ranges.get(port)
        if span is None:
            return [prefix + port]
        return [f"{prefix}{port}[{index}]" for index in indices(*span)]

    def elaborate(self, module, prefix, stack):
        if not prefix:
            for port in module.ports:
                direction = module.directions[port]
                for key in self.port_keys(module, port, ""):
                    self.node(key)
                    self.port_bits.append(key)
                    # a block input drives its net, a block output loads it
                    role = {"input": "output", "output": "input"}.get(direction, direction)
                    self.attach(key, Member("port", key, role))

        for target, source, line in module.assigns:
            left, right = self.bits(module, target, prefix), self.bits(module, source, prefix)
            if len(left) != len(right):
                raise DomainError(f"{self.where(line)}: assign of {len(right)} bits to {len(left)} bits")
            for target_bit, source_bit in zip(left, right):
                if target_bit[0] != "net":
                    raise DomainError(f"{self.where(line)}: assign to a constant")
                self.join(target_bit[1], self.net_of(source_bit, line, f"assign to {target_bit[1]}"))

        names = set()
        for instance in module.instances:
            if instance.name in names:
                raise DomainError(f"{self.where(instance.line)}: instance {instance.name} is given twice "
                                  f"in module {module.name}")
            names.add(instance.name)
            path = prefix + instance.name
            child = self.modules.get(instance.cell)
            cell = self.library.cells.get(instance.cell)
            if child is not None and cell is not None:
                raise DomainError(f"{self.where(instance.line)}: {instance.cell} is both a netlist module and "
                                  f"a Liberty cell of {cell.source}")
            if child is None and cell is None:
                raise DomainError(f"{self.where(instance.line)}: cell {instance.cell} of instance {path} "
                                  "is in no Liberty file")

            pins = set()
            for pin, expression, pin_line in instance.connections:
                if pin in pins:
                    raise DomainError(f"{self.where(pin_line)}: instance {path} connects {pin} twice")
                pins.add(pin)
                if expression is None:
                    continue
                bits = self.bits(module, expression, prefix)
                if child is not None:
                    self.connect_module(child, path, pin, bits, pin_line)
                else:
                    self.connect_cell(cell, path, pin, bits, pin_line)

            if child is not None:
                if instance.cell in stack:
                    raise DomainError(f"{self.where(instance.line)}: module {instance.cell} instantiates itself")
                self.elaborate(child, path + "/", stack + [instance.cell])

    def connect_module(self, child, path, pin, bits, line):
        if pin not in child.ports:
            raise DomainError(f"{self.where(line)}: {pin} is not a port of module {child.name} (instance {path})")
        keys = self.port_keys(child, pin, path + "/")
        if len(keys) != len(bits):
            raise DomainError(f"{self.where(line)}: {len(bits)} bits on port {pin} of {len(keys)} bits "
                              f"(instance {path})")
        for key, bit in zip(keys, bits):
            self.join(self.node(key), self.net_of(bit, line, f"{path}/{pin}"))

    def connect_cell(self, cell, path, pin, bits, line):
        if pin not in cell.pins:
            raise DomainError(f"{self.where(line)}: {pin} is not a pin of cell {cell.name} (instance {path})")
        if len(bits) != 1:
            raise DomainError(f"{self.where(line)}: {len(bits)} bits on pin {pin} of cell {cell.name} "
                              f"(instance {path})")
        detail = cell.pins[pin]
        if detail.direction == "internal":
            raise DomainError(f"{self.where(line)}: internal pin {pin} of cell {cell.name} is connected "
                              f"(instance {path})")
        key = self.net_of(bits[0], line, f"{path}/{pin}")
        self.attach(key, Member("pin", f"{path}/{pin} ({cell.name})", detail.direction, detail.domain,
                                detail.accepts))

    def nets(self):
        """Members of every connected net under its chosen name."""
        grouped, aliases = {}, {}
        for key, members in self.members.items():
            grouped.setdefault(self.root(key), []).extend(members)
        for key in self.parent:
            root = self.root(key)
            if root in grouped and "#" not in key:
                aliases.setdefault(root, []).append(key)
        named = []
        for root, members in grouped.items():
            choices = sorted(aliases.get(root, [root]), key=lambda key: (key.count("/"), self.order[key]))
            named.append((choices[0], members))
        return sorted(named, key=lambda item: self.order[item[0]])


def indices(left, right):
    step = 1 if right >= left else -1
    return list(range(left, right + step, step))


def read_netlist(path, library, top=None):
    modules = VerilogParser(read_text(path, "netlist"), path).modules()
    if top is None:
        used = {instance.cell for module in modules.values() for instance in module.instances}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise DomainError(f"netlist {path} has {len(tops)} top modules ({', '.join(tops)}); name one with --top")
        top = tops[0]
    elif top not in modules:
        raise DomainError(f"netlist {path} has no module {top}")
    return Netlist(modules, top, library, path)


# ----------------------------------------------------------------------------
# Port domains
# ----------------------------------------------------------------------------

def pattern_of(text):
    return re.compile("".join(".*" if character == "*" else re.escape(character) for character in text))


def read_ports(path, supplies, port_bits):
    """Domain of every top-level port bit from PATTERN SUPPLY lines."""
    rules = []
    for number, line in enumerate(read_text(path, "port file").splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DomainError(f"port file {path} line {number}: expected 'PORT_PATTERN SUPPLY', not '{line.strip()}'")
        pattern, supply = fields
        if supply not in supplies:
            raise DomainError(f"port file {path} line {number}: supply {supply} is in no Liberty voltage_map "
                              f"({', '.join(sorted(supplies)) or 'none given'})")
        rules.append((number, pattern, pattern_of(pattern), Domain(supplies[supply], supply)))
    if not rules:
        raise DomainError(f"port file {path} gives no port")

    domains, used = {}, set()
    for bit in port_bits:
        bus = bit.split("[", 1)[0] if bit.endswith("]") else bit
        matches = [rule for rule in rules if rule[2].fullmatch(bit) or rule[2].fullmatch(bus)]
        if not matches:
            raise DomainError(f"port {bit} matches no line of port file {path}")
        if len(matches) > 1:
            lines = ", ".join(str(rule[0]) for rule in matches)
            raise DomainError(f"port {bit} matches lines {lines} of port file {path}; exactly one must match")
        used.add(matches[0][0])
        domains[bit] = matches[0][3]
    for number, pattern, _, _ in rules:
        if number not in used:
            raise DomainError(f"port file {path} line {number}: {pattern} matches no port of the netlist")
    return domains


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@dataclass
class Result:
    nets: int = 0
    shifted: int = 0
    ports: int = 0
    failures: list = field(default_factory=list)


def listing(members):
    return ", ".join(f"{member} {member.domain}" if member.domain else str(member) for member in members)


def check_net(name, members, result):
    drivers = [member for member in members if member.direction in ("output", "inout")]
    loads = [member for member in members if member.direction in ("input", "inout")]
    constants = [member for member in drivers if member.kind == "constant"]

    if not drivers:
        result.failures.append(f"net {name} is driven by nothing (loads: {listing(loads)})")
        return
    if constants and len(drivers) > 1:
        result.failures.append(f"net {name} joins a constant to other drivers ({listing(drivers)})")
        return
    # ground is common to both domains, a high level is not
    if constants:
        if constants[0].value != "0":
            result.failures.append(f"{constants[0]} on net {name} has no supply domain (loads: {listing(loads)})")
        return

    if len({member.domain.voltage for member in drivers}) > 1:
        result.failures.append(f"net {name} joins drivers of two supply domains ({listing(drivers)})")
        return
    domain = next(member.domain for member in drivers)

    for member in loads:
        if member.accepts is not None:
            low, high = member.accepts
            if not low <= domain.voltage <= high:
                result.failures.append(f"net {name} carries {domain} into level-shifter input {member.name}, "
                                       f"which accepts {low} to {high} V")
        elif member.domain.voltage != domain.voltage:
            result.failures.append(f"net {name} joins {member} {member.domain} to a {domain} driver "
                                   f"({listing(drivers)})")
    if any(member.accepts is not None for member in loads):
        result.shifted += 1


def load(netlist_path, liberty_paths, ports_path, top=None):
    """The Liberty cells and the netlist, its ports given their domains."""
    library = read_libraries(liberty_paths)
    netlist = read_netlist(netlist_path, library, top)
    domains = read_ports(ports_path, library.supplies, netlist.port_bits)
    for members in netlist.members.values():
        for member in members:
            if member.kind == "port":
                member.domain = domains[member.name]
    return library, netlist


def check(netlist_path, liberty_paths, ports_path, top=None):
    _, netlist = load(netlist_path, liberty_paths, ports_path, top)
    result = Result(ports=len(netlist.port_bits))
    for name, members in netlist.nets():
        result.nets += 1
        check_net(name, members, result)
    return result


def nets_in(netlist_path, liberty_paths, ports_path, supply, top=None):
    """Names of the nets with a pin or port in the domain of supply."""
    library, netlist = load(netlist_path, liberty_paths, ports_path, top)
    if supply not in library.supplies:
        raise DomainError(f"supply {supply} is in no Liberty voltage_map "
                          f"({', '.join(sorted(library.supplies)) or 'none given'})")
    voltage = library.supplies[supply]
    return [name for name, members in netlist.nets()
            if any(member.domain is not None and member.domain.voltage == voltage for member in members)]


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Fail when a net of the final netlist joins two "
                                     "supply domains anywhere but at a matching level-shifter input or port.")
    parser.add_argument("netlist", help="final gate-level netlist, results/PLATFORM/DESIGN/VARIANT/6_final.v")
    parser.add_argument("--liberty", nargs="+", required=True, help="Liberty files of every cell in the netlist")
    parser.add_argument("--ports", required=True, help="port file of 'PORT_PATTERN SUPPLY' lines")
    parser.add_argument("--top", help="top module, when the netlist holds more than one")
    parser.add_argument("--nets-in", metavar="SUPPLY",
                        help="list the nets with a pin or port in SUPPLY's domain instead of checking")
    options = parser.parse_args(arguments)
    if options.nets_in:
        try:
            names = nets_in(options.netlist, options.liberty, options.ports, options.nets_in, options.top)
        except DomainError as error:
            print(f"domain: {error}", file=sys.stderr)
            return 1
        print("\n".join(names))
        return 0
    try:
        result = check(options.netlist, options.liberty, options.ports, options.top)
    except DomainError as error:
        print(f"domain: {error}", file=sys.stderr)
        return 1
    if result.failures:
        for failure in result.failures:
            print(f"domain: {failure}", file=sys.stderr)
        print(f"domain: {counted(len(result.failures), 'supply-domain fault')} in {options.netlist}",
              file=sys.stderr)
        return 1
    print(f"domain check passed: {counted(result.nets, 'net')} checked, {result.shifted} crossing at "
          f"level-shifter inputs, {counted(result.ports, 'port bit')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

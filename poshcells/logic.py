# ============================================================================
# logic.py  Liberty functions: parse, evaluate, unateness
# ============================================================================
import itertools
import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'*+])|([01]))")


class FunctionError(Exception):
    pass


def tokens(text):
    found, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"function '{text}': cannot read '{text[position:]}'")
        found.append(match.group(0).strip())
        position = match.end()
    return found


class Parser:
    """Liberty precedence: ' and ! bind tightest, then & (or *, or space), ^, | (or +)."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        self.position += 1
        return item

    def parse(self):
        if not self.items:
            raise FunctionError("empty function")
        tree = self.either()
        if self.peek() is not None:
            raise FunctionError(f"function '{self.text}': '{self.peek()}' out of place")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*") or self.starts_term():
            if self.peek() in ("&", "*"):
                self.take()
            tree = ("and", tree, self.unary())
        return tree

    def starts_term(self):
        item = self.peek()
        return item is not None and (item in ("!", "(") or item[0].isalnum() or item[0] == "_")

    def unary(self):
        item = self.take()
        if item is None:
            raise FunctionError(f"function '{self.text}' ends early")
        if item == "!":
            tree = ("not", self.unary())
        elif item == "(":
            tree = self.either()
            if self.take() != ")":
                raise FunctionError(f"function '{self.text}': unclosed '('")
        elif item in ("0", "1"):
            tree = ("const", item == "1")
        elif item[0].isalpha() or item[0] == "_":
            tree = ("pin", item)
        else:
            raise FunctionError(f"function '{self.text}': '{item}' out of place")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def parse(text):
    return Parser(text).parse()


def pins(tree):
    kind = tree[0]
    if kind == "pin":
        return {tree[1]}
    if kind == "const":
        return set()
    return set().union(*(pins(part) for part in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"no value for pin {tree[1]}")
        return bool(values[tree[1]])
    if kind == "const":
        return tree[1]
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def states(names):
    """Every assignment of the names, in binary order with the first name slowest."""
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def sensitising(tree, pin, inputs):
    """Side states under which the output follows the pin, with their sense."""
    side = [name for name in inputs if name != pin]
    found = []
    for state in states(side):
        low = evaluate(tree, {**state, pin: 0})
        high = evaluate(tree, {**state, pin: 1})
        if low != high:
            found.append((state, "positive" if high else "negative"))
    return found


def when(state):
    """A Liberty 'when' condition for a state, such as 'A&!B'."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def verilog(tree):
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        return f"~{verilog(tree[1])}"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog(tree[1])} {operator} {verilog(tree[2])})"

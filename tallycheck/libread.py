"""Liberty reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_ATTRIBUTES = ("related_pin", "timing_sense", "timing_type", "when", "sdf_cond")
TABLE_ATTRIBUTES = ("index_1", "index_2", "values")

# Groups that change what a cell's pins mean, which the models step cannot express.
UNSUPPORTED_CELL_GROUPS = ("bus", "bundle", "ff", "latch", "ff_bank", "latch_bank", "statetable")

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
WORD = re.compile(r'[^\s(){}:;,"\\]+')
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&|^()])|(\S))")


class LibertyReadError(Exception):
    def __init__(self, message, path=None, line=None):
        self.path = path
        self.line = line
        self.message = message
        where = f"{path}:{line}: " if line else f"{path}: " if path else ""
        super().__init__(where + message)


@dataclass
class Statement:
    name: str
    values: list
    line: int
    value_lines: list
    body: list | None = None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list
    line: int


@dataclass
class Arc:
    related_pin: str
    pin: str
    timing_sense: str | None
    when: str | None
    tables: dict
    line: int
    lines: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    line: int
    inputs: list = field(default_factory=list)
    outputs: dict = field(default_factory=dict)
    supplies: list = field(default_factory=list)
    arcs: list = field(default_factory=list)


@dataclass
class Library:
    name: str
    path: Path
    cells: list


class Parser:
    """Statements of a Liberty file: simple attributes, complex attributes and groups."""

    def __init__(self, path, text):
        self.path = path
        self.tokens = self.tokenize(text)
        self.position = 0

    def error(self, line, message):
        return LibertyReadError(message, self.path, line)

    def tokenize(self, text):
        tokens = []
        line = 1
        position = 0
        while position < len(text):
            character = text[position]
            if character == "\n":
                line += 1
                position += 1
            elif character.isspace():
                position += 1
            elif text.startswith("/*", position):
                end = text.find("*/", position + 2)
                if end < 0:
                    raise self.error(line, "comment is not closed")
                line += text.count("\n", position, end)
                position = end + 2
            elif character == "\\":
                # A backslash continues a line, so only spaces may follow it.
                match = CONTINUATION.match(text, position)
                if not match:
                    raise self.error(line, "backslash not at the end of a line")
                line += 1
                position = match.end()
            elif character == '"':
                end = text.find('"', position + 1)
                if end < 0 or "\n" in text[position:end]:
                    raise self.error(line, "string is not closed on its line")
                tokens.append(("string", text[position + 1:end], line))
                position = end + 1
            elif character in "(){}:;,":
                tokens.append((character, character, line))
                position += 1
            else:
                match = WORD.match(text, position)
                tokens.append(("word", match.group(), line))
                position = match.end()
        tokens.append(("end", "end of file", line))
        return tokens

    def peek(self):
        return self.tokens[self.position]

    def take(self):
        token = self.tokens[self.position]
        if token[0] != "end":
            self.position += 1
        return token

    def expect(self, kind):
        token = self.take()
        if token[0] != kind:
            raise self.error(token[2], f"expected '{kind}', found '{token[1]}'")
        return token

    def statements(self, opener=None):
        found = []
        while True:
            kind, text, line = self.peek()
            if kind == "end":
                if opener:
                    raise self.error(opener.line, f"{opener.name} group has no closing brace")
                return found
            if kind == "}":
                if opener is None:
                    raise self.error(line, "closing brace without an open group")
                self.take()
                return found
            found.append(self.statement())

    def statement(self):
        kind, name, line = self.take()
        if kind != "word":
            raise self.error(line, f"expected a name, found '{name}'")
        kind, text, after = self.take()

        # read a simple attribute
        if kind == ":":
            value_kind, value, value_line = self.take()
            if value_kind not in ("word", "string"):
                raise self.error(value_line, f"{name} has no value")
            self.expect(";")
            return Statement(name, [value], line, [value_line])

        # read a complex attribute or group
        if kind == "(":
            values, value_lines = self.arguments()
            kind, text, after = self.take()
            if kind == ";":
                return Statement(name, values, line, value_lines)
            if kind == "{":
                group = Statement(name, values, line, value_lines, [])
                group.body = self.statements(group)
                return group
            raise self.error(after, f"expected ';' or '{{' after {name} (...), found '{text}'")
        raise self.error(after, f"expected ':' or '(' after {name}, found '{text}'")

    def arguments(self):
        values, lines = [], []
        if self.peek()[0] == ")":
            self.take()
            return values, lines
        while True:
            kind, text, line = self.take()
            if kind not in ("word", "string"):
                raise self.error(line, f"expected a value, found '{text}'")
            values.append(text)
            lines.append(line)
            kind, text, line = self.take()
            if kind == ")":
                return values, lines
            if kind != ",":
                raise self.error(line, f"expected ',' or ')', found '{text}'")


def parse_function(text):
    """Parse a Liberty function or when condition into a nested tuple.

    Liberty binds ^ ahead of &, the reverse of Verilog, so the tree keeps the
    Liberty grouping and explicit parentheses stay as ("group", node).
    """
    tokens = []
    for match in FUNCTION_TOKEN.finditer(text):
        if match[4]:
            raise LibertyReadError(f"'{text}': unexpected '{match[4]}'")
        for kind, token in zip(("pin", "constant", "mark"), match.groups()):
            if token:
                tokens.append((kind, token))
    if not tokens:
        raise LibertyReadError(f"'{text}': empty expression")
    position = 0

    def peek():
        return tokens[position][1] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def unary():
        if peek() is None:
            raise LibertyReadError(f"'{text}': ends too early")
        kind, token = take()
        if token == "!":
            return ("not", unary())
        if token == "(":
            node = ("group", either())
            if peek() != ")":
                raise LibertyReadError(f"'{text}': unbalanced parentheses")
            take()
        elif kind in ("pin", "constant"):
            node = (kind, token)
        else:
            raise LibertyReadError(f"'{text}': unexpected '{token}'")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def differ():
        node = unary()
        while peek() == "^":
            take()
            node = ("xor", node, unary())
        return node

    def both():
        node = differ()
        while peek() == "&":
            take()
            node = ("and", node, differ())
        return node

    def either():
        node = both()
        while peek() == "|":
            take()
            node = ("or", node, both())
        return node

    tree = either()
    if position != len(tokens):
        raise LibertyReadError(f"'{text}': '{tokens[position][1]}' after the end")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


class Reader:
    """The cells of a parsed library, checked against what the models step needs."""

    def __init__(self, path):
        self.path = path
        self.function_lines = {}

    def error(self, line, message):
        return LibertyReadError(message, self.path, line)

    def attributes(self, group, known=None):
        """Simple and complex attributes of a group by name, each given once."""
        found = {}
        for statement in group.body:
            if statement.body is not None:
                continue
            if known is not None and statement.name not in known:
                raise self.error(statement.line, f"{group.name} group: unknown attribute {statement.name}")
            if statement.name in found:
                raise self.error(statement.line, f"{group.name} group: {statement.name} given twice")
            found[statement.name] = statement
        return found

    def single(self, statement):
        if len(statement.values) != 1:
            raise self.error(statement.line, f"{statement.name} needs exactly one value")
        return statement.values[0]

    def numbers(self, text, line, what):
        values = []
        for word in text.split(","):
            word = word.strip()
            if not NUMBER.fullmatch(word):
                raise self.error(line, f"{what}: '{word}' is not a number")
            values.append(float(word))
        return values

    def expression(self, text, line, inputs, what):
        try:
            tree = parse_function(text)
        except LibertyReadError as error:
            raise self.error(line, f"{what}: {error.message}") from None
        unknown = pins_of(tree) - set(inputs)
        if unknown:
            raise self.error(line, f"{what} uses {', '.join(sorted(unknown))}, not an input")
        return tree

    def library(self, statements):
        if len(statements) != 1 or statements[0].name != "library" or statements[0].body is None:
            line = statements[-1].line if statements else 1
            raise self.error(line, "expected exactly one library group")
        top = statements[0]
        cells = []
        for group in top.body:
            if group.name == "cell" and group.body is not None:
                cell = self.cell(group)
                if any(other.name == cell.name for other in cells):
                    raise self.error(group.line, f"cell {cell.name} appears twice")
                cells.append(cell)
        if not cells:
            raise self.error(top.line, "library has no cells")
        return Library(self.single(top), self.path, cells)

    def cell(self, group):
        cell = Cell(self.single(group), group.line)
        for child in group.body:
            if child.body is None:
                continue
            if child.name in UNSUPPORTED_CELL_GROUPS:
                raise self.error(child.line, f"cell {cell.name}: {child.name} groups are not supported")
            if child.name == "pg_pin":
                cell.supplies.append(self.single(child))
            elif child.name == "pin":
                self.pin(cell, child)

        # check the outputs against the inputs
        if not cell.outputs:
            raise self.error(group.line, f"cell {cell.name} has no output pin")
        for name, function in cell.outputs.items():
            self.expression(function, self.function_lines[cell.name, name], cell.inputs,
                            f"function of {cell.name}/{name}")
        for arc in cell.arcs:
            if arc.related_pin not in cell.inputs:
                raise self.error(arc.lines["related_pin"],
                                 f"{cell.name}/{arc.pin}: related_pin {arc.related_pin} is not an input")
            if arc.when is not None:
                self.expression(arc.when, arc.lines["when"], cell.inputs, f"when of {cell.name}/{arc.pin}")
        return cell

    def pin(self, cell, group):
        name = self.single(group)
        if name in cell.inputs or name in cell.outputs:
            raise self.error(group.line, f"pin {cell.name}/{name} appears twice")
        attributes = self.attributes(group)
        if "direction" not in attributes:
            raise self.error(group.line, f"pin {cell.name}/{name} has no direction")
        if "three_state" in attributes:
            raise self.error(attributes["three_state"].line,
                             f"pin {cell.name}/{name}: three_state is not supported")
        direction = self.single(attributes["direction"])
        if direction == "input":
            cell.inputs.append(name)
            return
        if direction != "output":
            raise self.error(attributes["direction"].line,
                             f"pin {cell.name}/{name}: direction {direction} is not supported")
        if "function" not in attributes:
            raise self.error(group.line, f"output pin {cell.name}/{name} has no function")
        function = attributes["function"]
        cell.outputs[name] = self.single(function)
        self.function_lines[cell.name, name] = function.line
        for child in group.body:
            if child.body is not None and child.name == "timing":
                cell.arcs.append(self.timing(cell, name, child))

    def timing(self, cell, pin, group):
        attributes = self.attributes(group, TIMING_ATTRIBUTES)
        where = f"timing group of {cell.name}/{pin}"
        if "related_pin" not in attributes:
            raise self.error(group.line, f"{where} has no related_pin")
        if "timing_type" in attributes and self.single(attributes["timing_type"]) != "combinational":
            raise self.error(attributes["timing_type"].line,
                             f"{where}: timing_type {self.single(attributes['timing_type'])} is not supported")

        # read the tables
        tables = {}
        for child in group.body:
            if child.body is None:
                continue
            if child.name not in TABLES:
                raise self.error(child.line, f"{where}: unknown group {child.name}")
            if child.name in tables:
                raise self.error(child.line, f"{where}: {child.name} given twice")
            tables[child.name] = self.table(child, f"{where}, {child.name}")
        for kind in TABLES:
            if kind not in tables:
                raise self.error(group.line, f"{where} has no {kind} table")

        sense = attributes.get("timing_sense")
        when = attributes.get("when")
        return Arc(self.single(attributes["related_pin"]), pin,
                   self.single(sense) if sense else None,
                   self.single(when) if when else None,
                   tables, group.line, {name: statement.line for name, statement in attributes.items()})

    def table(self, group, where):
        for child in group.body:
            if child.body is not None:
                raise self.error(child.line, f"{where}: unknown group {child.name}")
        attributes = self.attributes(group, TABLE_ATTRIBUTES)
        for name in TABLE_ATTRIBUTES:
            if name not in attributes:
                raise self.error(group.line, f"{where} has no {name}")
        index_1 = self.numbers(self.single(attributes["index_1"]), attributes["index_1"].line, f"{where} index_1")
        index_2 = self.numbers(self.single(attributes["index_2"]), attributes["index_2"].line, f"{where} index_2")

        # check the rows against the indices
        values = attributes["values"]
        if len(values.values) != len(index_1):
            raise self.error(values.line, f"{where}: {len(values.values)} rows for {len(index_1)} index_1 entries")
        rows = []
        for number, (text, line) in enumerate(zip(values.values, values.value_lines), 1):
            row = self.numbers(text, line, f"{where} row {number}")
            if len(row) != len(index_2):
                raise self.error(line, f"{where}: row {number} has {len(row)} entries "
                                       f"for {len(index_2)} index_2 entries")
            rows.append(row)
        return Table(index_1, index_2, rows, group.line)


def read_library(path):
    """Read a Liberty file as written by the liberty step."""
    path = Path(path)
    if not path.is_file():
        raise LibertyReadError("Liberty file not found", path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyReadError(f"cannot read the file ({error})", path) from None
    statements = Parser(path, text).statements()
    return Reader(path).library(statements)

"""Kit cells described from the kit's own Liberty, for the characteriser's reference run."""

import re
from pathlib import Path

from tallycheck import cells, libread

# The function and pins of a cell are the same at every corner, so one file serves.
KIT_LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# groups inside a cell that make it a kind the characteriser does not measure
STATEFUL = {"ff": "a flip-flop", "ff_bank": "a flip-flop bank", "latch": "a latch",
            "latch_bank": "a latch bank", "statetable": "a cell with a state table",
            "test_cell": "a scan cell", "bus": "a cell with a bus", "bundle": "a cell with a bundle"}


class KitCellError(Exception):
    pass


def cell_group(path, text, name):
    """The text of the cell's group and its first line, with braces in strings and comments skipped."""
    match = re.search(rf'^[ \t]*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text, re.M)
    if match is None:
        raise KitCellError(f"{path}: no cell {name}")
    depth = 0
    position = match.end() - 1
    while position < len(text):
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            position = len(text) if end < 0 else end + 2
            continue
        character = text[position]
        if character == '"':
            end = text.find('"', position + 1)
            position = len(text) if end < 0 else end + 1
            continue
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1], text.count("\n", 0, match.start()) + 1
        position += 1
    raise KitCellError(f"{path}: cell {name} has no closing brace")


def read_cell(name, liberty_path):
    """A kit cell's function, pins and largest load from its Liberty.

    Raises KitCellError for a kind that the characteriser does not measure.
    """
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise KitCellError(f"{liberty_path}: kit Liberty not found")
    text = liberty_path.read_text(errors="replace")
    group_text, line = cell_group(liberty_path, text, name)
    try:
        [group] = libread.Parser(liberty_path, group_text).statements()
    except (libread.LibertyReadError, ValueError) as error:
        raise KitCellError(f"{liberty_path}: cell {name} near line {line} cannot be read: {error}") from None
    where = f"{liberty_path}: {name}"

    # refuse the kinds that need more than combinational arcs
    for child in group.body:
        if child.body is not None and child.name in STATEFUL:
            raise KitCellError(f"{where} is {STATEFUL[child.name]} ({child.name} group); the characteriser "
                               f"measures combinational cells only")
    supplies = sorted(single(child, where) for child in group.body if child.name == "pg_pin")
    if supplies != sorted(SUPPLIES):
        raise KitCellError(f"{where} has supply pins {' '.join(supplies) or 'none'}; the characteriser drives "
                           f"{' '.join(SUPPLIES)} only")

    # the pins
    inputs, functions, loads = [], {}, []
    for child in group.body:
        if child.name != "pin" or child.body is None:
            continue
        pin = single(child, where)
        attributes = {item.name: item for item in child.body if item.body is None}
        if "direction" not in attributes:
            raise KitCellError(f"{where}: pin {pin} has no direction")
        direction = single(attributes["direction"], where)
        if "three_state" in attributes:
            raise KitCellError(f"{where} is a three-state cell (pin {pin}); the characteriser measures "
                               f"cells whose outputs always drive")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            if "function" not in attributes:
                raise KitCellError(f"{where}: output {pin} has no function")
            functions[pin] = single(attributes["function"], where)
            if "max_capacitance" not in attributes:
                raise KitCellError(f"{where}: output {pin} has no max_capacitance")
            loads.append(number(single(attributes["max_capacitance"], where), f"{where}: {pin} max_capacitance"))
        else:
            raise KitCellError(f"{where} has a pin {pin} of direction {direction}; the characteriser "
                               f"measures inputs and outputs only")
    if not inputs:
        raise KitCellError(f"{where} has no input, so it is a tie or supply cell, which has no arc to measure")
    if not functions:
        raise KitCellError(f"{where} has no output")
    try:
        return cells.Cell(name, tuple(inputs), functions, min(loads))
    except cells.FunctionError as error:
        raise KitCellError(f"{where}: {error}") from None


def single(statement, where):
    if len(statement.values) != 1:
        raise KitCellError(f"{where}: {statement.name} has {len(statement.values)} values, not one")
    return statement.values[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise KitCellError(f"{what} is '{text}', not a number") from None
    if not value > 0:
        raise KitCellError(f"{what} is {text}, not above zero")
    return value

"""Cell functions, arcs and side states."""

import itertools
from dataclasses import dataclass, field

from tallycheck import libread

# Input transitions in ns. The steps narrow towards the kit's 1.5 ns limit,
# where delay bends most against transition, so that a point between two
# entries interpolates within 5% (sky130_fd_sc_hd__maj3_1 missed by 8.4% on the
# kit's own ratio-2.3 grid).
TRANSITIONS = (0.01, 0.04, 0.12, 0.3, 0.6, 1.0, 1.5)

# Loads in pF run from this up to the cell's largest, in equal ratios as in the kit.
LEAST_LOAD = 0.0005


class FunctionError(Exception):
    pass


def parse(text):
    try:
        return libread.parse_function(text)
    except libread.LibertyReadError as error:
        raise FunctionError(str(error)) from None


def evaluate(tree, values):
    kind = tree[0]
    if kind == "pin":
        if tree[1] not in values:
            raise FunctionError(f"pin {tree[1]} has no value")
        return bool(values[tree[1]])
    if kind == "constant":
        return tree[1] == "1"
    if kind == "group":
        return evaluate(tree[1], values)
    if kind == "not":
        return not evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def when_text(state):
    """A side state as a Liberty condition, in pin order."""
    return "&".join(name if value else f"!{name}" for name, value in state)


@dataclass
class Arc:
    pin: str
    related_pin: str
    timing_sense: str
    side_states: list  # tuples of (pin, value) for the other inputs


@dataclass
class Cell:
    name: str
    inputs: tuple
    functions: dict
    max_load: float
    transitions: tuple = TRANSITIONS
    leakage_states: tuple = ()
    trees: dict = field(init=False, repr=False)
    loads: tuple = field(init=False)

    def __post_init__(self):
        if not self.max_load > LEAST_LOAD:
            raise FunctionError(f"{self.name}: largest load {self.max_load} pF is not above {LEAST_LOAD} pF")
        ratio = (self.max_load / LEAST_LOAD) ** (1 / 6)
        self.loads = tuple(float(f"{LEAST_LOAD * ratio ** step:.6g}") for step in range(7))
        self.trees = {pin: parse(text) for pin, text in self.functions.items()}
        for pin, tree in self.trees.items():
            unknown = libread.pins_of(tree) - set(self.inputs)
            if unknown:
                raise FunctionError(f"{self.name}: {pin} uses {', '.join(sorted(unknown))}, not an input")

    def value(self, pin, state):
        return evaluate(self.trees[pin], dict(state))

    def states(self, inputs=None):
        """Every assignment of the inputs, in binary order with the first pin most significant."""
        inputs = self.inputs if inputs is None else inputs
        for values in itertools.product((False, True), repeat=len(inputs)):
            yield tuple(zip(inputs, values))

    def arcs(self):
        """The combinational arcs, each with the side states that let it switch its output."""
        found = []
        for pin in self.functions:
            for related in self.inputs:
                others = tuple(name for name in self.inputs if name != related)
                sides, senses = [], set()
                for state in self.states(others):
                    low = self.value(pin, state + ((related, False),))
                    high = self.value(pin, state + ((related, True),))
                    if low != high:
                        sides.append(state)
                        senses.add("positive_unate" if high else "negative_unate")
                if sides:
                    sense = senses.pop() if len(senses) == 1 else "non_unate"
                    found.append(Arc(pin, related, sense, sides))
        return found


def decoder_functions():
    """Dm = !(CP & (~C == m)), C2 the most significant bit."""
    functions = {}
    for weight in range(8):
        literals = [f"C{bit}" if not (weight >> bit) & 1 else f"!C{bit}" for bit in range(3)]
        functions[f"D{weight}"] = "!(CP&" + "&".join(literals) + ")"
    return functions


LIBRARY_CELLS = {
    "tc_bdec3_1": Cell("tc_bdec3_1", ("C0", "C1", "C2", "CP"), decoder_functions(), 0.05),
    "tc_and2b_1": Cell("tc_and2b_1", ("A_N", "B"), {"X": "!A_N&B"}, 0.15),
}


def find(name):
    if name in LIBRARY_CELLS:
        return LIBRARY_CELLS[name]
    raise FunctionError(f"{name}: no function is described for this cell")

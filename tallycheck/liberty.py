"""Liberty writer."""

import math
from pathlib import Path

from tallycheck import config, verilog

LIBRARY = "tallycheck"
TEMPLATE = "delay_7_7"
POWER_TEMPLATE = "energy_7_7"
SUPPLIES = (
    ("VPWR", "primary_power", "VPB", None),
    ("VGND", "primary_ground", "VNB", None),
    ("VPB", "nwell", None, "device_layer"),
    ("VNB", "pwell", None, "device_layer"),
)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PLACES = "1, 2, 3, 4, 5, 6, 7"
MAX_TRANSITION = 1.5


class LibertyError(Exception):
    pass


class Group:
    """A Liberty group: simple and complex attributes, then the groups inside it."""

    def __init__(self, kind, name=""):
        self.kind = kind
        self.name = name
        self.lines = []
        self.groups = []

    def set(self, key, value):
        self.lines.append(f"{key} : {_value(value)} ;")

    def call(self, key, *values):
        self.lines.append(f"{key} ({', '.join(_value(value) for value in values)}) ;")

    def add(self, kind, name=""):
        group = Group(kind, name)
        self.groups.append(group)
        return group

    def render(self, depth=0):
        indent = "  " * depth
        name = f'"{self.name}"' if self.name else ""
        text = [f"{indent}{self.kind} ({name}) {{"]
        text += [f"{indent}  {line}" for line in self.lines]
        for group in self.groups:
            text += group.render(depth + 1)
        text.append(f"{indent}}}")
        return text


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return number(value)
    return f'"{value}"'


def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a number")
    return f"{value:.7g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(group, kind, template, index_1, index_2, values):
    """A 7 by 7 table under an index of input transition (rows) and output load (columns)."""
    if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
        raise LibertyError(f"{kind}: {len(values)} rows for {len(index_1)} transitions "
                           f"or a row without {len(index_2)} loads")
    entry = group.add(kind, template)
    entry.call("index_1", row(index_1))
    entry.call("index_2", row(index_2))
    rows = [f'"{row(line)}"' for line in values]
    text = [f"values ({rows[0]}"] + [f"        {line}" for line in rows[1:]]
    entry.lines += [line + ", \\" for line in text[:-1]] + [text[-1] + ") ;"]
    return entry


def header(library, corner):
    """The library group with units, thresholds, operating conditions and templates."""
    top = Group("library", library)
    top.set("delay_model", "table_lookup")
    top.set("time_unit", "1ns")
    top.set("voltage_unit", "1V")
    top.set("current_unit", "1mA")
    top.set("leakage_power_unit", "1nW")
    top.set("pulling_resistance_unit", "1kohm")
    top.call("capacitive_load_unit", 1, "pf")
    top.set("default_operating_conditions", corner["name"])
    top.set("nom_process", 1.0)
    top.set("nom_temperature", corner["temp"])
    top.set("nom_voltage", corner["vdd"])
    top.set("in_place_swap_mode", "match_footprint")

    # thresholds and the input ramp
    for edge in ("rise", "fall"):
        top.set(f"input_threshold_pct_{edge}", 50.0)
        top.set(f"output_threshold_pct_{edge}", 50.0)
        top.set(f"slew_lower_threshold_pct_{edge}", 20.0)
        top.set(f"slew_upper_threshold_pct_{edge}", 80.0)
    top.set("slew_derate_from_library", 1.0)
    top.set("default_max_transition", MAX_TRANSITION)
    for name, supply, _, _ in SUPPLIES:
        top.call("voltage_map", name, corner["vdd"] if supply in ("primary_power", "nwell") else 0.0)

    conditions = top.add("operating_conditions", corner["name"])
    conditions.set("process", 1.0)
    conditions.set("voltage", corner["vdd"])
    conditions.set("temperature", corner["temp"])
    conditions.set("tree_type", "balanced_tree")

    # Table templates name the variables only, because every table states its own index.
    for name, variables in ((TEMPLATE, ("input_net_transition", "total_output_net_capacitance")),
                            (POWER_TEMPLATE, ("input_transition_time", "total_output_net_capacitance"))):
        kind = "lu_table_template" if name == TEMPLATE else "power_lut_template"
        template = top.add(kind, name)
        template.set("variable_1", variables[0])
        template.set("variable_2", variables[1])
        template.call("index_1", PLACES)
        template.call("index_2", PLACES)
    return top


def cell_group(top, cell):
    """One cell: area, leakage, supplies, input pins and output pins with their arcs."""
    group = top.add("cell", cell["name"])
    group.set("area", cell["area"])
    group.set("cell_leakage_power", cell["leakage"]["default"])
    for state in cell["leakage"]["states"]:
        power = group.add("leakage_power")
        power.set("when", state["when"])
        power.set("value", state["value"])

    # supplies
    for name, supply, bias, connection in SUPPLIES:
        pin = group.add("pg_pin", name)
        pin.set("pg_type", supply)
        pin.set("voltage_name", name)
        if bias:
            pin.set("related_bias_pin", bias)
        if connection:
            pin.set("physical_connection", connection)

    # inputs
    for name, pin_data in cell["inputs"].items():
        pin = group.add("pin", name)
        pin.set("direction", "input")
        pin.set("capacitance", pin_data["capacitance"])
        pin.set("rise_capacitance", pin_data["rise_capacitance"])
        pin.set("fall_capacitance", pin_data["fall_capacitance"])
        pin.set("related_power_pin", "VPWR")
        pin.set("related_ground_pin", "VGND")

    # outputs
    for name, pin_data in cell["outputs"].items():
        pin = group.add("pin", name)
        pin.set("direction", "output")
        pin.set("function", pin_data["function"])
        pin.set("max_capacitance", pin_data["max_capacitance"])
        pin.set("related_power_pin", "VPWR")
        pin.set("related_ground_pin", "VGND")
        for arc in pin_data["arcs"]:
            power = pin.add("internal_power")
            power.set("related_pin", arc["related_pin"])
            if arc.get("when"):
                power.set("when", arc["when"])
            for kind in ("rise_power", "fall_power"):
                table(power, kind, POWER_TEMPLATE, arc["index_1"], arc["index_2"], arc[kind])
        for arc in pin_data["arcs"]:
            timing = pin.add("timing")
            timing.set("related_pin", arc["related_pin"])
            timing.set("timing_sense", arc["timing_sense"])
            timing.set("timing_type", "combinational")
            if arc.get("when"):
                timing.set("when", arc["when"])
                timing.set("sdf_cond", verilog.expression(arc["when"]))
            for kind in TABLES:
                table(timing, kind, TEMPLATE, arc["index_1"], arc["index_2"], arc[kind])
    return group


def write_library(path, library, corner, cells, generator):
    """Write one corner's library with every cell, tables in ns, pF, pJ and nW."""
    if not cells:
        raise LibertyError(f"{library}: no cells")
    top = header(library, corner)
    for cell in sorted(cells, key=lambda cell: cell["name"]):
        cell_group(top, cell)
    text = [f"/* {library}, written by {generator}; do not edit */"] + top.render()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return path


def library_name(corner):
    return f"{LIBRARY}__{corner['name']}"


def library_path(corner, folder=None):
    folder = config.build_dir() / "lib" if folder is None else Path(folder)
    return folder / f"{library_name(corner)}.lib"

"""Row template from the platform LEF."""

import os
import re
from decimal import Decimal
from pathlib import Path

from tallycheck import config

PLATFORM = "sky130hs"
LIBRARY = "sky130_fd_sc_hs"
SAMPLE_CELLS = ("inv_1", "buf_1", "nand2_1")
ROUTING_LAYERS = ("met1", "li1")
MAGIC_LAYERS = {"li1": "locali", "met1": "metal1", "met2": "metal2"}
RAILS = (("VGND", "GROUND"), ("VPWR", "POWER"))
DIRECTIONS = ("HORIZONTAL", "VERTICAL")

# Blocks that can open inside each kind of block. The value says how the
# block is closed: END <name>, END <keyword>, or a bare END.
BLOCKS = {
    "LIBRARY": {
        "SITE": "name", "LAYER": "name", "MACRO": "name", "VIA": "name",
        "VIARULE": "name", "NONDEFAULTRULE": "name", "UNITS": "keyword",
        "PROPERTYDEFINITIONS": "keyword", "SPACING": "keyword",
    },
    "MACRO": {"PIN": "name", "OBS": None},
    "PIN": {"PORT": None},
    "NONDEFAULTRULE": {"LAYER": "name", "VIA": "name"},
}

TOKEN = re.compile(r'"[^"\n]*"|#[^\n]*|;|[^\s;"#]+|\S')
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class LefError(config.ConfigError):
    pass


class Block:
    def __init__(self, kind, name, label, line, parent=None):
        self.kind = kind
        self.name = name
        self.label = label
        self.line = line
        self.parent = parent
        self.statements = []
        self.blocks = []

    def where(self):
        if self.parent is None:
            return ""
        outer = self.parent.where()
        title = f"{self.kind} {self.name}" if self.name else self.kind
        return f"{outer} {title}" if outer else title

    def fail(self, text):
        where = self.where()
        return LefError(f"{self.label}: {where} {text}" if where else f"{self.label}: {text}")

    def children(self, kind):
        return [block for block in self.blocks if block.kind == kind]

    def child(self, kind, name):
        for block in self.blocks:
            if block.kind == kind and block.name == name:
                return block
        raise self.fail(f"{kind} {name} not found")

    def get(self, keyword):
        found = [words[1:] for words, _ in self.statements if words[0] == keyword]
        if not found:
            return None
        if any(words != found[0] for words in found):
            raise self.fail(f"has more than one {keyword} and they disagree")
        return found[0]

    def need(self, keyword):
        words = self.get(keyword)
        if words is None:
            raise self.fail(f"has no {keyword}")
        return words

    def word(self, keyword):
        words = self.need(keyword)
        if len(words) != 1:
            raise self.fail(f"{keyword} is not one word: {' '.join(words) or 'empty'}")
        return words[0]

    def number(self, text, what):
        if not NUMBER.fullmatch(text):
            raise self.fail(f"{what} is not a number: {text}")
        return Decimal(text)

    def size(self):
        words = self.need("SIZE")
        if len(words) != 3 or words[1] != "BY":
            raise self.fail(f"SIZE is not 'width BY height': {' '.join(words) or 'empty'}")
        return self.number(words[0], "SIZE width"), self.number(words[2], "SIZE height")


def tokenize(text):
    for line, content in enumerate(text.splitlines(), 1):
        for token in TOKEN.findall(content):
            if token[0] == "#":
                break
            yield token, line


def parse_lef(text, label):
    tokens = list(tokenize(text))
    root = Block("LIBRARY", "", label, 1)
    index = 0

    def fail(line, text):
        return LefError(f"{label}: line {line}: {text}")

    def read_body(block, closing):
        nonlocal index
        opening = BLOCKS.get(block.kind, {})
        while index < len(tokens):
            word, line = tokens[index]

            # close the block
            if word == "END":
                following = tokens[index + 1][0] if index + 1 < len(tokens) else ""
                if block is root:
                    if following == "LIBRARY":
                        index = len(tokens)
                        return
                    raise fail(line, f"END {following} closes no open block")
                if closing is None:
                    index += 1
                    return
                if following != closing:
                    opened = f"{block.kind} {block.name}".rstrip()
                    raise fail(line, f"END {following} does not close {opened} from line {block.line}")
                index += 2
                return

            # open a nested block from its header line
            if word in opening:
                header = []
                while index + len(header) < len(tokens) and tokens[index + len(header)][1] == line:
                    header.append(tokens[index + len(header)][0])
                if ";" in header:
                    raise fail(line, f"{word} block header ends with ';'")
                ending = opening[word]
                if ending == "name" and len(header) < 2:
                    raise fail(line, f"{word} block has no name")
                name = header[1] if ending == "name" else ""
                index += len(header)
                inner = Block(word, name, label, line, block)
                read_body(inner, name if ending == "name" else word if ending == "keyword" else None)
                block.blocks.append(inner)
                continue

            # collect a statement up to its ';'
            words = []
            while index < len(tokens) and tokens[index][0] not in (";", "END"):
                words.append(tokens[index][0])
                index += 1
            if index == len(tokens) or tokens[index][0] == "END":
                raise fail(line, f"{word} statement has no closing ';'")
            index += 1
            if words:
                block.statements.append((words, line))

        if block is not root:
            raise fail(block.line, f"{block.kind} {block.name} has no END".rstrip())

    read_body(root, None)
    return root


def read_lef(path, label):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LefError(f"{label}: file not found") from None
    except OSError as error:
        raise LefError(f"{label}: {error.strerror}") from None
    return parse_lef(text, label)


def number_text(value):
    text = format(Decimal(value).quantize(Decimal("0.0001")), "f")
    text = text.rstrip("0").rstrip(".") if "." in text else text
    return "0" if text == "-0" else text


def magic_layer(lef_layer, label, role):
    if lef_layer not in MAGIC_LAYERS:
        known = ", ".join(sorted(MAGIC_LAYERS))
        raise LefError(f"{label}: {role} layer {lef_layer} has no Magic name (known: {known})")
    return MAGIC_LAYERS[lef_layer]


def pin_shapes(pin):
    shapes = []
    for port in pin.children("PORT"):
        layer = None
        for words, line in port.statements:
            if words[0] == "LAYER":
                if len(words) < 2:
                    raise pin.fail(f"LAYER at line {line} has no name")
                layer = words[1]
            elif words[0] == "RECT":
                corners = words[1:]
                if corners[:1] == ["MASK"]:
                    corners = corners[2:]
                if len(corners) != 4:
                    raise pin.fail(f"RECT at line {line} is not four numbers: {' '.join(words[1:])}")
                if layer is None:
                    raise pin.fail(f"RECT at line {line} comes before any LAYER")
                x1, y1, x2, y2 = (pin.number(corner, f"RECT at line {line}") for corner in corners)
                shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    return shapes


def pin_layers(pin):
    layers = set()
    for port in pin.children("PORT"):
        for words, line in port.statements:
            if words[0] == "LAYER":
                if len(words) < 2:
                    raise pin.fail(f"LAYER at line {line} has no name")
                layers.add(words[1])
    if not layers:
        raise pin.fail("has no LAYER")
    return layers


def cell_rails(macro, row_height):
    width, height = macro.size()
    if height != row_height:
        raise macro.fail(f"height {number_text(height)} does not match the row height {number_text(row_height)}")
    origin = macro.get("ORIGIN") or ["0", "0"]
    if len(origin) != 2 or any(macro.number(value, "ORIGIN") != 0 for value in origin):
        raise macro.fail(f"ORIGIN is not 0 0: {' '.join(origin)}")

    rails = []
    for name, use in RAILS:
        pin = macro.child("PIN", name)
        if pin.word("USE") != use:
            raise pin.fail(f"USE is {pin.word('USE')}, not {use}")

        # find the shape that spans the cell
        spanning = [shape for shape in pin_shapes(pin) if shape[1] <= 0 and shape[3] >= width]
        if len(spanning) != 1:
            raise pin.fail(f"has {len(spanning)} full-width shapes, not one")
        layer, _, bottom, _, top = spanning[0]

        # check the rail is centred on its cell edge
        edge = 0 if use == "GROUND" else height
        centre = (bottom + top) / 2
        if centre != edge:
            raise pin.fail(
                f"rail on {layer} is centred at {number_text(centre)}, "
                f"not on the cell edge at {number_text(edge)}"
            )
        rails.append((layer, top - bottom, pin.where()))
    return rails


def read_site(tech, name):
    site = tech.child("SITE", name)
    kind = site.word("CLASS")
    if kind != "CORE":
        raise site.fail(f"CLASS is {kind}, not CORE")
    return site.size()


def read_routing(tech, name):
    layer = tech.child("LAYER", name)
    direction = layer.word("DIRECTION")
    if direction not in DIRECTIONS:
        raise layer.fail(f"DIRECTION is {direction}, not {' or '.join(DIRECTIONS)}")

    # A two-value PITCH gives x then y, and a horizontal layer's tracks step in y.
    words = layer.need("PITCH")
    if len(words) not in (1, 2):
        raise layer.fail(f"PITCH is not one or two numbers: {' '.join(words) or 'empty'}")
    pitches = [layer.number(word, "PITCH") for word in words]
    pitch = pitches[-1] if direction == "HORIZONTAL" else pitches[0]
    return pitch, direction.lower()


def agree(found, label, what):
    values = {}
    for value, where in found:
        values.setdefault(value, []).append(where)
    if len(values) != 1:
        parts = "; ".join(f"{value_text(value)} in {', '.join(places)}" for value, places in values.items())
        raise LefError(f"{label}: {what} disagree: {parts}")
    return next(iter(values))


def value_text(value):
    if isinstance(value, tuple):
        return " ".join(value_text(part) for part in value)
    if isinstance(value, Decimal):
        return number_text(value)
    return str(value)


def platform_files(flow_home, platform, library):
    if flow_home is None:
        flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise config.ConfigError("FLOW_HOME is not set (pass --flow-home)")
    flow_home = Path(flow_home)
    if not flow_home.is_dir():
        raise config.ConfigError(f"{flow_home}: FLOW_HOME is not a folder")
    if not (flow_home / "platforms" / platform).is_dir():
        raise config.ConfigError(f"{flow_home}: platform {platform} not found (no platforms/{platform})")
    lef = f"platforms/{platform}/lef"
    return flow_home, f"{lef}/{library}.tlef", f"{lef}/{library}_merged.lef"


def read_template(flow_home=None, platform=PLATFORM, library=LIBRARY):
    flow_home, tech_label, cells_label = platform_files(flow_home, platform, library)
    tech = read_lef(flow_home / tech_label, tech_label)
    cells = read_lef(flow_home / cells_label, cells_label)
    macros = [cells.child("MACRO", f"{library}__{cell}") for cell in SAMPLE_CELLS]

    # take the site the cells sit on
    site_name = agree([(macro.word("SITE"), macro.where()) for macro in macros], cells_label, "cell sites")
    site_width, row_height = read_site(tech, site_name)

    # take the rails from VGND and VPWR
    rails = []
    for macro in macros:
        rails.extend(((layer, width), where) for layer, width, where in cell_rails(macro, row_height))
    rail_lef_layer, rail_width = agree(rails, cells_label, "rails (layer and width)")

    # take the signal pin layer
    pins = []
    for macro in macros:
        signal = [pin for pin in macro.children("PIN") if pin.get("USE") == ["SIGNAL"]]
        if not signal:
            raise macro.fail("has no USE SIGNAL pins")
        pins.extend((layer, pin.where()) for pin in signal for layer in sorted(pin_layers(pin)))
    pin_lef_layer = agree(pins, cells_label, "signal pin layers")

    values = {
        "site_name": site_name,
        "site_width": site_width,
        "row_height": row_height,
        "rail_layer": magic_layer(rail_lef_layer, cells_label, "rail"),
        "rail_lef_layer": rail_lef_layer,
        "rail_width": rail_width,
        "pin_layer": magic_layer(pin_lef_layer, cells_label, "signal pin"),
        "pin_lef_layer": pin_lef_layer,
    }
    for name in ROUTING_LAYERS:
        values[f"{name}_pitch"], values[f"{name}_direction"] = read_routing(tech, name)
    return values, (tech_label, cells_label)


def tcl_word(value):
    text = value_text(value)
    if re.fullmatch(r"[\w.+-]+", text):
        return text
    return "{" + text + "}"


def template_text(values, sources):
    lines = [f"# Generated by tallycheck template from {' and '.join(sources)}"]
    lines.append("namespace eval template {}")
    lines.extend(f"set template::{name} {tcl_word(value)}" for name, value in values.items())
    return "\n".join(lines) + "\n"


def write_template(flow_home=None, output=None, platform=PLATFORM, library=LIBRARY):
    values, sources = read_template(flow_home, platform, library)
    output = Path(output) if output is not None else config.build_dir() / "template.tcl"
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(template_text(values, sources))
    except OSError as error:
        raise config.ConfigError(f"{output}: {error.strerror}") from None

    # report the output relative to the project root when it sits inside it
    try:
        shown = output.resolve().relative_to(config.root())
    except ValueError:
        shown = output
    print(f"template: {shown} ({values['site_name']} site {number_text(values['site_width'])} "
          f"by {number_text(values['row_height'])}, rails {values['rail_lef_layer']})")
    return output

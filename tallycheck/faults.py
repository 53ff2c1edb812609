"""Fault copies of extracted netlists."""

import re

from tallycheck import config

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)(.*)$")


def net(node):
    """The net of a node, without case, as SPICE reads it. An RC extraction
    names the nodes that wire resistance splits off a net NET__PLACE."""
    return node.split("__")[0].lower()


def stuck_on(text, gate, terminals, model, supply):
    """Tie the gate of the one device with the given gate net, terminal nets
    and model to the supply net, so that it conducts whatever its input."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        match = DEVICE.match(line)
        if not match:
            continue
        name, drain, device_gate, source, body, device_model, rest = match.groups()
        if (net(device_gate) == gate.lower() and {net(drain), net(source)} == {terminal.lower() for terminal in terminals}
                and device_model == model):
            found.append((index, name, drain, source, body, device_model, rest))
    if len(found) != 1:
        raise config.ConfigError(
            f"{len(found)} {model} devices with gate {gate} between {' and '.join(terminals)}, not one")

    # rewrite that device with its gate on the supply
    index, name, drain, source, body, device_model, rest = found[0]
    lines[index] = f"{name} {drain} {supply} {source} {body} {device_model}{rest}"
    return "\n".join(lines) + "\n", name

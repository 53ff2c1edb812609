"""Threshold module block size."""

import math
import re
from dataclasses import replace
from pathlib import Path

from tallycheck import config, polyrun, template

KINDS = ("nfet", "pfet")
SUPPLIES = ("VPWR", "VGND")
CANDIDATE_SITES = range(20, 121)
MAX_ASPECT = 2.0
GRID = 0.005

# names the model takes from layout/tc.tcl
LAYOUT_NAMES = (("rule", "contact"), ("pitch", "contact_gate"), ("pitch", "padded"),
                ("pitch", "break"), ("pitch", "edge"))

# sky130 rules, um
MIN_LENGTH = 0.15        # poly.1a, the gate length that pitch(contact_gate) is drawn for
MIN_WIDTH = 0.42         # diff/tap.2, transistor width
DIFF_SPACING = 0.27      # diff/tap.3, diffusion or tap to diffusion
NWELL_ENCLOSURE = 0.18   # diff/tap.8, nwell around pdiff
NDIFF_TO_NWELL = 0.34    # diff/tap.9
POLY_ENDCAP = 0.13       # poly.8, poly past the diffusion
TAP_ENCLOSURE = 0.12     # licon.7, tap around its contact
PAD_ENCLOSURE = 0.08     # licon.8a, poly around a poly contact
PAD_TO_DIFF = 0.19       # licon.14, poly contact to diffusion

ARRAY = re.compile(r"^\s*array\s+set\s+(\w+)\s*\{([^}]*)\}", re.MULTILINE)


class FloorplanError(config.ConfigError):
    pass


def read_layout(path=None):
    """The pitches and rules of layout/tc.tcl that the model uses, and poly_run, keyed as in Tcl."""
    path = Path(path) if path else config.root() / "layout" / "tc.tcl"
    if not path.is_file():
        raise FloorplanError(f"{path}: layout procedures not found")
    found = {}
    for array, body in ARRAY.findall(path.read_text()):
        for line in body.splitlines():
            words = line.split("#")[0].split()
            if not words:
                continue
            if len(words) != 2:
                raise FloorplanError(f"{path}: array {array} has a line '{line.strip()}' that is not a name and a value")
            key = f"{array}({words[0]})"
            try:
                value = float(words[1])
            except ValueError:
                raise FloorplanError(f"{path}: {key} = '{words[1]}' is not a number of um") from None
            if key in found and found[key] != value:
                raise FloorplanError(f"{path}: {key} is set twice, to {found[key]:g} and {value:g}")
            found[key] = value

    # keep only the names the model needs
    values = {}
    for array, name in LAYOUT_NAMES:
        key = f"{array}({name})"
        if key not in found:
            raise FloorplanError(f"{path}: {key} not found, the block size needs it")
        if found[key] <= 0:
            raise FloorplanError(f"{path}: {key} = {found[key]:g} must be positive")
        values[key] = found[key]
    try:
        values["poly_run"] = polyrun.run_limit(path)
    except polyrun.PolyRunError as error:
        raise FloorplanError(str(error)) from None
    return values


def finger_limit(layout):
    """The widest finger whose gate, contacted at both ends, stays within poly_run of a poly contact."""
    return round(2 * (layout["poly_run"] - PAD_TO_DIFF - POLY_ENDCAP), 3)


def track_pitch_of_platform():
    values, _ = template.read_template()
    return float(values["met1_pitch"])


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def check_devices(devices):
    if not devices:
        raise FloorplanError("no devices to place")
    names = set()
    for device in devices:
        name = getattr(device, "name", None)
        if device.kind not in KINDS:
            raise FloorplanError(f"device {name}: kind '{device.kind}' is neither pfet nor nfet")
        for field in ("width", "length"):
            value = getattr(device, field)
            if not positive(value):
                raise FloorplanError(f"device {name}: {field} = {value!r} must be a positive number of um")
        if device.width < MIN_WIDTH - 1e-9:
            raise FloorplanError(f"device {name}: width {device.width:g} um is under the {MIN_WIDTH} um minimum")
        if name in names:
            raise FloorplanError(f"device {name} is listed twice")
        names.add(name)


def check_length(value, what):
    if not positive(value):
        raise FloorplanError(f"{what} = {value!r} must be a positive number of um")
    return float(value)


def fingers_of(devices, limit):
    """Finger width and count of each device. A device folds with every device of its group and kind,
    so that matched units keep the same contacts and diffusion."""
    folding = {(device.group, device.kind) for device in devices if device.width > limit + 1e-9}
    shapes = {}
    for device in devices:
        if (device.group, device.kind) not in folding:
            shapes[device.name] = (device.width, 1)
            continue
        finger = round(math.ceil(device.width / 2 / GRID - 1e-9) * GRID, 3)
        if finger < MIN_WIDTH - 1e-9:
            raise FloorplanError(f"device {device.name} folds with its group '{device.group}' into "
                                 f"{finger:g} um fingers, under the {MIN_WIDTH} um minimum")
        shapes[device.name] = (finger, 2)
    return shapes


def span(device, fingers, layout):
    """Contact centre to contact centre along the diffusion of one device."""
    beside = layout["pitch(contact_gate)"] - MIN_LENGTH / 2
    step = device.length + 2 * beside
    if fingers == 1:
        return step

    # Keep the two gates of a fold at the padded pitch, so that their poly pads keep the poly spacing
    return device.length + 2 * beside + max(step, layout["pitch(padded)"])


def pack(devices, shapes, length, layout):
    """Device rows of one kind, filled in list order. None when a device is longer than a row."""
    edge = layout["pitch(edge)"]
    rows = []
    for device in devices:
        extent = span(device, shapes[device.name][1], layout)
        if 2 * edge + extent > length + 1e-9:
            return None
        if rows and rows[-1]["length"] + layout["pitch(break)"] + extent <= length + 1e-9:
            rows[-1]["devices"].append(device)
            rows[-1]["length"] += layout["pitch(break)"] + extent
            continue
        rows.append({"devices": [device], "length": 2 * edge + extent})
    return rows


def device_row_height(row, shapes, track_pitch, layout):
    """Height, met1 tracks, tracks in a channel of their own and widest finger of one device row."""
    nets = set(SUPPLIES)
    for device in row["devices"]:
        nets.update((device.drain, device.gate, device.source))
    widest = max(shapes[device.name][0] for device in row["devices"])

    # stack tie strip, spacing, finger and pad row
    tie = layout["rule(contact)"] + 2 * TAP_ENCLOSURE
    pads = PAD_TO_DIFF + layout["rule(contact)"] + PAD_ENCLOSURE
    height = tie + DIFF_SPACING + widest + pads

    # run tracks over the row, the rest in a channel
    over = math.floor(height / track_pitch + 1e-9)
    channel = max(0, len(nets) - over)
    return height + channel * track_pitch, len(nets), channel, widest


def place(devices, shapes, sites, site_width, block_row, track_pitch, layout):
    """The block at one width in sites, or None when a device does not fit a row."""
    length = sites * site_width
    rows = []
    for kind in KINDS:
        packed = pack([device for device in devices if device.kind == kind], shapes, length, layout)
        if packed is None:
            return None
        for row in packed:
            height, tracks, channel, widest = device_row_height(row, shapes, track_pitch, layout)
            rows.append({"kind": kind, "devices": [device.name for device in row["devices"]],
                         "length_um": round(row["length"], 3), "height_um": round(height, 3),
                         "tracks": tracks, "channel_tracks": channel, "finger_um": widest})

    # Add the well gap once, where the pwell rows meet the nwell rows
    kinds = {row["kind"] for row in rows}
    gap = NDIFF_TO_NWELL + NWELL_ENCLOSURE if len(kinds) == 2 else 0.0
    drawn = sum(row["height_um"] for row in rows) + gap
    count = math.ceil(drawn / block_row - 1e-9)
    width = round(length, 3)
    height = round(count * block_row, 3)
    return {
        "rows": count, "sites": sites, "width_um": width, "height_um": height,
        "area_um2": round(width * height, 3), "aspect": max(width, height) / min(width, height),
        "drawn_height_um": round(drawn, 3), "well_gap_um": round(gap, 3),
        "device_rows": {kind: sum(row["kind"] == kind for row in rows) for kind in KINDS},
        "row_list": rows,
    }


def choose(options, max_aspect=MAX_ASPECT):
    """The least area within the aspect limit, then the squarer, then the narrower, whatever the order."""
    allowed = [option for option in options if option["aspect"] <= max_aspect + 1e-9]
    if not allowed:
        return None
    return min(allowed, key=lambda option: (round(option["area_um2"], 6), round(option["aspect"], 9),
                                            option["sites"]))


def block_size(devices, site_width, row_height, track_pitch=None, candidates=CANDIDATE_SITES, layout=None):
    """Size of the threshold module as a block of whole rows and sites.

    Every device has a diffusion and contacts of its own (source, gate, drain), never shared with another
    device. Along a device row the pitches of layout/tc.tcl apply: pitch(edge) from the block edge to the
    first contact centre, L + 2 (pitch(contact_gate) - 0.075) from contact to contact across a gate of
    length L, and pitch(break) from contact to contact across the diffusion break between devices.

    A gate may be contacted at both ends, so a finger can be at most 2 (poly_run - 0.19 (licon.14) -
    0.13 (poly.8)) wide (4.36 um for poly_run 2.5) for its poly to stay within poly_run of a contact. A
    wider device is folded once into two fingers of half its width, source-gate-drain-gate-source, with
    the two gates at least pitch(padded) apart. Every device of the same group and kind folds with it, so
    the pull-up, pull-down and replica units keep the same contacts and diffusion. There are never more
    than two fingers; a finger that is still over the limit is drawn as it is and listed under over_limit.

    Nfets fill pwell device rows and pfets nwell device rows, in the order given, as many to a row as the
    block width holds. From bottom to top a device row holds a tie strip (tap of a contact and licon.7 on
    both sides, 0.41 um, to VNB or VPB), diffusion spacing (diff/tap.3, 0.27 um), its widest finger and
    the pad row (licon.14, the contact and licon.8a, 0.44 um). The row has one met1 track for each net
    that a device of the row has on its drain, gate or source, with VPWR and VGND in every row. As in the
    library's row cells, the tracks run over the devices at the platform's met1 pitch, so as many tracks
    as the row's height holds (height / pitch, rounded down) cost nothing, and only the rest are added
    above the row as a channel of their own. The pwell rows sit below the nwell rows, and the well gap
    between them is diff/tap.9 plus diff/tap.8 (0.52 um), as if an ndiff and a pdiff faced each other.

    The height is rounded up to whole rows. Each candidate width in sites is tried, and the block takes
    the least area whose long side is at most twice its short side (then the squarer, then the narrower).
    """
    check_devices(devices)
    site_width = check_length(site_width, "site width")
    block_row = check_length(row_height, "row height")
    track_pitch = check_length(track_pitch_of_platform() if track_pitch is None else track_pitch,
                               "met1 track pitch")
    layout = layout if isinstance(layout, dict) else read_layout(layout)
    candidates = sorted(set(candidates))
    if not candidates or any(isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0
                             for sites in candidates):
        raise FloorplanError(f"candidate widths {candidates!r} must be positive whole numbers of sites")

    # fold the devices
    limit = finger_limit(layout)
    shapes = fingers_of(devices, limit)
    folded = [device.name for device in devices if shapes[device.name][1] == 2]
    over = [name for name in folded if shapes[name][0] > limit + 1e-9]

    # try every width
    options = [option for option in (place(devices, shapes, sites, site_width, block_row, track_pitch, layout)
                                     for sites in candidates) if option is not None]
    if not options:
        raise FloorplanError(f"a device is longer than a row of {candidates[-1]} sites")
    best = choose(options)
    if best is None:
        squarest = min(options, key=lambda option: option["aspect"])
        raise FloorplanError(f"no width from {candidates[0]} to {candidates[-1]} sites keeps the aspect ratio "
                             f"within {MAX_ASPECT:g} (best {squarest['aspect']:.2f} at {squarest['sites']} sites)")
    return {**best, "folded": folded, "over_limit": over, "finger_limit_um": limit,
            "track_pitch_um": track_pitch, "candidates": len(candidates), "fitting": len(options)}


def model_text(layout=None, track_pitch=None):
    """A short description of the model for the study's report."""
    layout = layout if isinstance(layout, dict) else read_layout(layout)
    track_pitch = track_pitch_of_platform() if track_pitch is None else track_pitch
    return (
        f"The block's size is counted from the devices. Each device has its own diffusion and contacts, "
        f"placed along device rows at the pitches of layout/tc.tcl ({layout['pitch(edge)']:g} um from the edge to "
        f"the first contact, L + {2 * layout['pitch(contact_gate)'] - MIN_LENGTH:.2f} um across a gate and "
        f"{layout['pitch(break)']:g} um across a diffusion break). A device wider than "
        f"{finger_limit(layout):g} um, the widest finger whose gate stays within poly_run "
        f"({layout['poly_run']:g} um) of a poly contact at either end, is folded into two fingers around one "
        f"drain contact, and every device of its group and kind folds with it. "
        f"Nfets fill pwell rows and pfets nwell rows in the given order. Each row is a tie strip, "
        f"{DIFF_SPACING:g} um of spacing, its widest finger and a "
        f"{PAD_TO_DIFF + layout['rule(contact)'] + PAD_ENCLOSURE:.2f} um pad row. It has one met1 track for every "
        f"net of its devices plus VPWR and VGND. The tracks run over the devices at a pitch of {track_pitch:g} um, "
        f"and only those that do not fit over the row's height are added as a channel of their own. "
        f"The wells are {NDIFF_TO_NWELL + NWELL_ENCLOSURE:.2f} um apart. The height is rounded up to whole rows, "
        f"and the width is the number of sites from {CANDIDATE_SITES.start} to {CANDIDATE_SITES.stop - 1} "
        f"that gives the least area with an aspect ratio of at most {MAX_ASPECT:g}."
    )


def size_line(label, size):
    folded = f", {len(size['folded'])} folded" if size["folded"] else ""
    over = f", {len(size['over_limit'])} over the finger limit" if size["over_limit"] else ""
    return (f"{label}: {size['rows']} rows by {size['sites']} sites, {size['width_um']:.2f} by "
            f"{size['height_um']:.2f} um, {size['area_um2']:.1f} um2, device rows "
            f"{size['device_rows']['nfet']} nfet and {size['device_rows']['pfet']} pfet{folded}{over}")


def scaled(devices, factor, groups=None):
    """The devices with W and L scaled together, only those of the given groups when groups is set."""
    return [replace(device, width=round(device.width * factor, 3), length=round(device.length * factor, 3))
            if groups is None or device.group in groups else device for device in devices]


def main():
    from tallycheck import sizing

    # read the platform and the layout
    values, _ = template.read_template()
    site_width = float(values["site_width"])
    block_row = float(values["row_height"])
    track_pitch = float(values["met1_pitch"])
    layout = read_layout()
    print(model_text(layout, track_pitch), flush=True)

    # size the module at each scale
    devices = sizing.module_devices(sizing.Design(sizing.Unit(0.84, 0.18, 0.7, 0.5)))
    for factor in (1, 2, 3, 4, 6):
        for label, groups in (("every device", None), ("network only", {"network"})):
            size = block_size(scaled(devices, factor, groups), site_width, block_row, track_pitch, layout=layout)
            print(size_line(f"{factor}x {label}", size), flush=True)


if __name__ == "__main__":
    main()

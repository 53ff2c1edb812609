"""Sizing study of the threshold module."""

import math
import re
import time as clock
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tallycheck import config, measure, squarelaw, studies, template

Q = 7

# corners: process, temperature in C, supply in V
CORNERS = {
    "tt": ("tt", 25, 1.8),
    "ss": ("ss", 100, 1.6),
    "ff": ("ff", -40, 1.95),
    "sf": ("sf", 25, 1.8),
    "fs": ("fs", 25, 1.8),
}
LOCKED = ("tt", "ss")
MISMATCH_CORNERS = ("tt", "ss", "sf", "fs")
SAMPLES = 40
SEEDS = {"tt": 11, "ss": 12, "sf": 13, "fs": 14}
SIGMA_TARGET = 4.5
LIMITS = Path("signoff/tallycheck.limits.toml")

# transfer sweeps: W and |Vds| of the linear-region fit
SWEEP_WIDTH = 1.0
LINEAR_VDS = 0.05

# The saturation fit takes |Vgs| from 0.6 VDD to VDD, where the pull-ups of relation (1) work.
FIT_WINDOW = (0.6, 1.0)
FIT_LENGTHS = (0.15, 0.5, 1.0)

# inverters of the paper's kind: pfet to nfet aspect ratios at one length
PAPER_RATIO = 2
RATIOS = (0.125, 0.25, 0.5, 1, 2, 4, 8, 16, 32)
INVERTER_NFET = 3.36
INVERTER_LENGTH = 0.15

# candidate units, um: whole pfet finger, pfet length, nfet unit, nfet length
P_WIDTHS = (0.84, 0.98, 1.12)
P_LENGTHS = (0.15, 0.18, 0.22, 0.26, 0.3, 0.35)
N_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.84, 1.0)
N_LENGTHS = (0.15, 0.18, 0.22, 0.3, 0.4, 0.5)
MIN_WIDTH = 0.42
OUTPUT_STEP = 0.002

# Several whole units in parallel make R, so that mismatch of one unit moves R less.
REPLICA_UNITS = 4

# comparator, W and L in um: a pfet pair with a mirror load, a tail mirrored from a bias branch, an inverter
PAIR = (1.12, 0.3)
PAIR_FINGERS = 3
MIRROR = (1.0, 2.0)
BIAS_NFET = (0.42, 1.0)
BIAS_PFET = (1.12, 0.5)
TAIL = (1.12, 0.5)
INVERTER = {"pfet": (1.0, 0.15), "nfet": (0.65, 0.15)}
Q_LOAD_FF = 5

# The comparator's input range ends where its tail current falls to this share of its largest.
RANGE_SHARE = 0.5

# lengths of the bias nfet in the verdict delay runs, the design's first
BIAS_LENGTHS = (BIAS_NFET[1], 0.5, 2.0)

# row pitches of layout/tc.tcl, um: cell edge to the first contact centre, contact centre to contact
# centre across a diffusion break, and contact centre to gate edge
ROW_EDGE = 0.28
ROW_BREAK = 0.56
CONTACT_TO_GATE = 0.14
MAX_SITES = 56

# pm_7 widths of the paper's circuit, in whole pfet fingers: first, last, step
WINDOW_SWEEP = (2.0, 16.0, 0.2)

# verdict delay runs, ns
EDGE_NS = 0.1
PRECHARGE_NS = 4.0
EVALUATION_NS = {"tt": 20.0, "ss": 40.0}
SETTLED_SHARE = 0.1

MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
KIT_INIT = Path("sky130A/libs.tech/ngspice/spinit")
TIMEOUT = 900
STATE = re.compile(r"^state (\d+) (\d+) (\d+)((?: \S+)+)\s*$")


class SizingError(studies.StudyError):
    pass


# devices

@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    group: str

    def line(self, suffix="", shared=(), inputs=None, source=None):
        """The kit instance line. Supplies go to vpwr and 0, inputs maps nets to nodes, every other net
        outside shared takes the suffix, and source replaces the source's node."""
        def node(net):
            if net in ("VGND", "VNB"):
                return "0"
            if net in ("VPWR", "VPB"):
                return "vpwr"
            if inputs and net in inputs:
                return inputs[net]
            return f"{net}_{suffix}" if suffix and net not in shared else net

        width = self.width
        terminals = [node(self.drain), node(self.gate), source or node(self.source), node(self.bulk)]

        # diffusion of 0.29 um beside the gate, as the schematic writer gives it
        return (f"X{self.name}{'_' + suffix if suffix else ''} {' '.join(terminals)} "
                f"sky130_fd_pr__{self.kind}_01v8 L={self.length:g} W={width:g} nf=1 ad={width * 0.29:.6g} "
                f"as={width * 0.29:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
                f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g} sa=0 sb=0 sd=0 mult=1")


@dataclass(frozen=True)
class Unit:
    p_width: float
    p_length: float
    n_width: float
    n_length: float

    @property
    def half_width(self):
        return round(self.p_width / 2, 3)

    def text(self):
        return (f"pfet {self.p_width:g}/{self.p_length:g} um (half finger {self.half_width:g}), "
                f"nfet {self.n_width:g}/{self.n_length:g} um")


def check_unit(unit):
    for name in ("p_width", "p_length", "n_width", "n_length"):
        value = getattr(unit, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"unit {name} = {value!r} must be a positive number of um")
    if unit.half_width < MIN_WIDTH - 1e-9 or unit.n_width < MIN_WIDTH - 1e-9:
        raise SizingError(f"unit {unit.text()}: a finger is narrower than {MIN_WIDTH} um")
    if abs(unit.half_width * 200 - round(unit.half_width * 200)) > 1e-6:
        raise SizingError(f"unit {unit.text()}: the half finger is off the 5 nm grid")
    return unit


def network_devices(unit, replicas=REPLICA_UNITS):
    """Pull-ups, pull-downs and replica units around N and R."""
    check_unit(unit)
    devices = []

    # pull-ups: pm_m as m - 1 whole fingers and one half finger, pm_I one whole finger
    for m in range(Q + 1):
        for finger in range(max(m - 1, 0)):
            devices.append(Device(f"MPU{m}_{finger}", "pfet", "N", f"D{m}", "VPWR", "VPB",
                                  unit.p_width, unit.p_length, "network"))
        devices.append(Device(f"MPU{m}_H", "pfet", "N", f"D{m}", "VPWR", "VPB",
                              unit.half_width, unit.p_length, "network"))
    devices.append(Device("MPI", "pfet", "N", "I", "VPWR", "VPB", unit.p_width, unit.p_length, "network"))

    # pull-downs: nm_1 to nm_7 from the data bits, nm_0 from the complement of D0
    for bit in range(1, Q + 1):
        devices.append(Device(f"MNX{bit}", "nfet", "N", f"X{bit}", "VGND", "VNB",
                              unit.n_width, unit.n_length, "network"))
    devices.append(Device("MN0", "nfet", "N", "D0_N", "VGND", "VNB", unit.n_width, unit.n_length, "network"))

    # replica: whole units against pull-down units, always on
    for index in range(replicas):
        devices.append(Device(f"MPR{index}", "pfet", "R", "VGND", "VPWR", "VPB",
                              unit.p_width, unit.p_length, "network"))
        devices.append(Device(f"MNR{index}", "nfet", "R", "VPWR", "VGND", "VNB",
                              unit.n_width, unit.n_length, "network"))
    return devices


def comparator_devices(bias=BIAS_NFET):
    """N against R through a pfet pair. Q is high while N is below R."""
    devices = [
        Device("MNB", "nfet", "BIAS", "VPWR", "VGND", "VNB", *bias, "comparator"),
        Device("MPB", "pfet", "BIAS", "BIAS", "VPWR", "VPB", *BIAS_PFET, "comparator"),
        Device("MPT", "pfet", "TAIL", "BIAS", "VPWR", "VPB", *TAIL, "comparator"),
    ]
    for finger in range(PAIR_FINGERS):
        devices.append(Device(f"MPCN{finger}", "pfet", "MIR", "N", "TAIL", "VPB", *PAIR, "comparator"))
        devices.append(Device(f"MPCR{finger}", "pfet", "CMP", "R", "TAIL", "VPB", *PAIR, "comparator"))
    devices += [
        Device("MNM0", "nfet", "MIR", "MIR", "VGND", "VNB", *MIRROR, "comparator"),
        Device("MNM1", "nfet", "CMP", "MIR", "VGND", "VNB", *MIRROR, "comparator"),
        Device("MPQ", "pfet", "Q", "CMP", "VPWR", "VPB", *INVERTER["pfet"], "inverters"),
        Device("MNQ", "nfet", "Q", "CMP", "VGND", "VNB", *INVERTER["nfet"], "inverters"),
    ]
    return devices


def module_devices(unit, bias=BIAS_NFET):
    """Every device of the threshold module."""
    inverter = [
        Device("MPD0", "pfet", "D0_N", "D0", "VPWR", "VPB", *INVERTER["pfet"], "inverters"),
        Device("MND0", "nfet", "D0_N", "D0", "VGND", "VNB", *INVERTER["nfet"], "inverters"),
    ]
    return network_devices(unit) + inverter + comparator_devices(bias)


def strips(fingers):
    """Diffusion strips that the fingers need: one for each connected set of source and drain nets, and one
    more for each further pair of nets that an odd number of fingers meet, since a strip is a trail of them."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    degree = {}
    for device in fingers:
        for net in (device.drain, device.source):
            degree[net] = degree.get(net, 0) + 1
        parent[root(device.drain)] = root(device.source)
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


def row_widths(devices):
    """Width in um of the pfet row and of the nfet row, each group of fingers in as few strips as its nets allow."""
    widths = {}
    for kind in ("pfet", "nfet"):
        fingers = [device for device in devices if device.kind == kind]
        groups = {device.group for device in fingers}
        count = sum(strips([device for device in fingers if device.group == group]) for group in groups)
        span = sum(device.length + 2 * CONTACT_TO_GATE for device in fingers)
        widths[kind] = 2 * ROW_EDGE + span + ROW_BREAK * max(count - 1, 0)
    return widths


def module_sites(devices, site_width):
    """Sites that the wider of the two rows needs."""
    wider = max(row_widths(devices).values())
    return math.ceil(wider / site_width - 1e-9)


def site_width():
    values, _ = template.read_template()
    return float(values["site_width"])


def spec_bound(name, key):
    """A bound of the specification's row, from the locked limits."""
    path = config.root() / LIMITS
    if not path.is_file():
        raise config.ConfigError(f"{path}: locked limits not found")
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get(key), (int, float)):
        raise config.ConfigError(f"{path}: no single spec row {name} with a number {key}")
    return float(rows[0][key])


# decks

def deck_header(title, corner, mismatch=False, seed=None):
    process, temp, vdd = CORNERS[corner]
    models = studies.kit_path(MODELS, "model library")
    library = f"{process}_mm" if mismatch else process
    lines = [title, f".lib {models} {library}", f".temp {temp}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    return lines + [f"vpwr vpwr 0 {vdd}"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"] + lines + [".endc", ".end"]


def sweep_lengths():
    return sorted(set(P_LENGTHS) | set(N_LENGTHS) | set(FIT_LENGTHS))


def grid_keys():
    """Every candidate device as (kind, width, length)."""
    keys = {("pfet", width, length) for width in P_WIDTHS for length in P_LENGTHS}
    keys |= {("pfet", round(width / 2, 3), length) for width in P_WIDTHS for length in P_LENGTHS}
    keys |= {("nfet", width, length) for width in N_WIDTHS for length in N_LENGTHS}
    return sorted(keys)


def key_name(key):
    kind, width, length = key
    return f"{kind[0]}w{round(width * 1000)}l{round(length * 1000)}"


def ratio_tag(ratio):
    return f"{ratio:g}".replace(".", "p")


def device_deck(corner):
    """Transfer sweeps, output curves of every candidate device, inverter transfer curves and the
    comparator's tail current against its common mode."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: device sweeps", corner)
    transfer, output, curves = [], [], []

    # transfer sweeps in saturation and in the linear region
    lines += ["vg g 0 0", f"bgp gp 0 v = {vdd} - v(g)", f"vlinn linn 0 {LINEAR_VDS}",
              f"vlinp linp 0 {vdd - LINEAR_VDS}"]
    for length in sweep_lengths():
        for kind in ("nfet", "pfet"):
            for region in ("sat", "lin"):
                name = f"{kind[0]}{region}{round(length * 1000)}"
                if kind == "nfet":
                    rail = "vpwr" if region == "sat" else "linn"
                    lines.append(f"v{name} {rail} d{name} 0")
                    device = Device(name, kind, f"d{name}", "g", "VGND", "VNB", SWEEP_WIDTH, length, "sweep")
                else:
                    rail = "0" if region == "sat" else "linp"
                    lines.append(f"v{name} d{name} {rail} 0")
                    device = Device(name, kind, f"d{name}", "gp", "VPWR", "VPB", SWEEP_WIDTH, length, "sweep")
                lines.append(device.line())
                transfer.append(f"i(v{name})")

    # output curves at full gate drive against node x
    lines.append("vx x 0 0")
    for key in grid_keys():
        kind, width, length = key
        name = key_name(key)
        if kind == "pfet":
            lines.append(f"v{name} d{name} x 0")
            device = Device(name, kind, f"d{name}", "VGND", "VPWR", "VPB", width, length, "sweep")
        else:
            lines.append(f"v{name} x d{name} 0")
            device = Device(name, kind, f"d{name}", "VPWR", "VGND", "VNB", width, length, "sweep")
        lines.append(device.line())
        output.append(f"i(v{name})")

    # inverters of the paper's kind
    lines.append("vin in 0 0")
    for ratio in RATIOS:
        tag = ratio_tag(ratio)
        lines.append(Device(f"ip{tag}", "pfet", f"o{tag}", "in", "VPWR", "VPB",
                            round(INVERTER_NFET * ratio, 3), INVERTER_LENGTH, "sweep").line())
        lines.append(Device(f"in{tag}", "nfet", f"o{tag}", "in", "VGND", "VNB",
                            INVERTER_NFET, INVERTER_LENGTH, "sweep").line())
        curves.append(f"v(o{tag})")

    # the comparator with both inputs on one common mode, its tail fed through an ammeter
    lines += ["vcm cm 0 0", "vtail vpwr tailpwr 0"]
    lines += [device.line("c", inputs={"N": "cm", "R": "cm"}, source="tailpwr" if device.name == "MPT" else None)
              for device in comparator_devices()]

    lines += control([
        f"dc vg 0 {vdd} 0.005",
        f"wrdata transfer.txt v(g) {' '.join(transfer)}",
        f"dc vx 0 {vdd} {OUTPUT_STEP}",
        f"wrdata output.txt v(x) {' '.join(output)}",
        f"dc vin 0 {vdd} 0.002",
        f"wrdata curves.txt v(in) {' '.join(curves)}",
        f"dc vcm 0 {vdd - 0.2:.3f} 0.005",
        "wrdata range.txt v(cm) i(vtail)",
    ])
    return "\n".join(lines) + "\n"


def parse_states(log_text, states, values, log):
    """The values that each 'state m i w ...' line of a run gives, which must cover every state once."""
    found = {}
    for line in log_text.splitlines():
        match = STATE.match(line)
        if not match:
            if line.startswith("state "):
                raise SizingError(f"{log}: garbled line '{line.strip()}'")
            continue
        state = tuple(int(word) for word in match.groups()[:3])
        numbers = [measure.to_number(word) for word in match[4].split()]
        if len(numbers) != values or None in numbers:
            raise SizingError(f"{log}: line '{line.strip()}' does not hold {values} numbers")
        if state in found:
            raise SizingError(f"{log}: state {state} is given twice")
        found[state] = numbers
    missing = [state for state in states if state not in found]
    if missing:
        raise SizingError(f"{log}: {len(missing)} states missing, the first m = {missing[0][0]}, "
                          f"I = {missing[0][1]}, w = {missing[0][2]}")
    extra = [state for state in found if state not in states]
    if extra:
        raise SizingError(f"{log}: state {extra[0]} was not asked for")
    return found


def all_states():
    return [(m, i_pin, w) for m in range(Q + 1) for i_pin in (0, 1) for w in range(Q + 1)]


def threshold(m, i_pin):
    return m + (1 if i_pin == 0 else 0)


def stuck_states():
    """Every D high while CP is high, as a select line stuck high leaves it: W = 1 with the I pin low, where
    pm_I meets one pull-down, and W = 0 with the I pin high, where nothing drives N. m = 8 selects no line."""
    return [(Q + 1, 0, 1), (Q + 1, 1, 0)]


def boundary_states():
    """The states beside each threshold, where its least margin lies."""
    states = []
    for m in range(Q + 1):
        for i_pin in (0, 1):
            limit = threshold(m, i_pin)
            states += [(m, i_pin, w) for w in (limit - 1, limit) if 0 <= w <= Q]
    return states


def state_sources(state, vdd):
    """Levels of the D, X and I sources in a state."""
    m, i_pin, w = state
    levels = {f"vd{line}": 0 if line == m else vdd for line in range(Q + 1)}
    levels.update({f"vx{bit}": vdd if bit <= w else 0 for bit in range(1, Q + 1)})
    levels["vi"] = vdd if i_pin else 0
    return levels


def source_lines(vdd, with_complement=False):
    lines = [f"vd{line} D{line} 0 {vdd}" for line in range(Q + 1)]
    lines += [f"vx{bit} X{bit} 0 0" for bit in range(1, Q + 1)]
    lines.append(f"vi I 0 {vdd}")
    if with_complement:
        lines.append("bd0n D0_N 0 v = v(vpwr) - v(D0)")
    return lines


def state_loop(states, vdd, measures, names):
    """Control lines that set each state, run an operating point and echo the measured values."""
    lines = []
    for state in states:
        lines += [f"alter {source} dc = {level}" for source, level in state_sources(state, vdd).items()]
        lines.append("op")
        lines += [f"let {name} = {expression}" for name, expression in zip(names, measures)]
        lines.append(f"echo state {' '.join(str(value) for value in state)} " + " ".join(f"$&{name}" for name in names))
    return lines


def module_deck(corner, unit):
    """The whole module at every legal input."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: every legal input", corner)
    lines += source_lines(vdd)
    lines += [device.line() for device in module_devices(unit)]
    lines += control(state_loop(all_states() + stuck_states(), vdd, ["v(N)", "v(R)", "v(Q)", "-i(vpwr)"],
                                ["nlevel", "rlevel", "qlevel", "supply"]))
    return "\n".join(lines) + "\n"


def window_widths(unit):
    first, last, step = WINDOW_SWEEP
    count = int(round((last - first) / step)) + 1
    return [round((first + index * step) * unit.p_width, 4) for index in range(count)]


def window_deck(corner, unit):
    """The paper's circuit at threshold 7: pm_7 of every width against six and against seven nfet units."""
    lines = deck_header("threshold module sizing: pm_7 window of the paper's circuit", corner)
    vectors = []
    for index, width in enumerate(window_widths(unit)):
        for on in (Q - 1, Q):
            node = f"n{on}_{index}"
            lines.append(Device(f"pm7_{on}_{index}", "pfet", node, "VGND", "VPWR", "VPB",
                                width, unit.p_length, "sweep").line())
            for bit in range(1, Q + 1):
                gate = "VPWR" if bit <= on else "VGND"
                lines.append(Device(f"nm{bit}_{on}_{index}", "nfet", node, gate, "VGND", "VNB",
                                    unit.n_width, unit.n_length, "sweep").line())
            vectors.append(f"v({node})")
    lines += control(["op", f"wrdata window.txt {' '.join(vectors)}"])
    return "\n".join(lines) + "\n"


def mismatch_deck(corner, unit, samples):
    """Copies of the pull-up, pull-down and replica network with their own mismatch, at the states beside
    every threshold."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: mismatch of N against R", corner, True, SEEDS[corner])
    lines += source_lines(vdd, with_complement=True)
    shared = tuple(f"D{line}" for line in range(Q + 1)) + tuple(f"X{bit}" for bit in range(1, Q + 1)) + ("I", "D0_N")
    for sample in range(samples):
        lines += [device.line(str(sample), shared) for device in network_devices(unit)]
    measures = [f"v(N_{sample})" for sample in range(samples)] + [f"v(R_{sample})" for sample in range(samples)]
    names = [f"n{sample}" for sample in range(samples)] + [f"r{sample}" for sample in range(samples)]
    lines += control(state_loop(boundary_states() + stuck_states(), vdd, measures, names))
    return "\n".join(lines) + "\n"


def offset_deck(corner, common_mode, samples):
    """Copies of the comparator with their own mismatch, N swept about R at the corner's common mode."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: comparator offset", corner, True, SEEDS[corner] + 100)
    lines += [f"vcm cm 0 {common_mode:.6f}", "vdiff diff 0 0", "bnin nin 0 v = v(cm) + v(diff)"]
    for sample in range(samples):
        lines += [device.line(str(sample), inputs={"N": "nin", "R": "cm"}) for device in comparator_devices()]
    lines += control(["dc vdiff -0.1 0.1 0.0005",
                      f"wrdata offset.txt v(diff) {' '.join(f'v(Q_{sample})' for sample in range(samples))}"])
    return "\n".join(lines) + "\n"


def delay_schedule(corner):
    """The evaluations of the verdict delay run: (state, time at which D_m passes 50% falling, end) in s."""
    period = PRECHARGE_NS + EVALUATION_NS[corner]
    schedule = []
    for index, state in enumerate(boundary_states()):
        start = index * period
        fall = start + PRECHARGE_NS + EDGE_NS / 2
        schedule.append((state, fall * 1e-9, (start + period) * 1e-9))
    return schedule


def delay_sources(corner):
    """PWL sources that set X and I at the start of each precharge and pull D_m low for its evaluation."""
    _, _, vdd = CORNERS[corner]
    period = PRECHARGE_NS + EVALUATION_NS[corner]
    states = boundary_states()
    first = state_sources(states[0], vdd)
    waves = {name: [(0.0, vdd if name.startswith("vd") else level)] for name, level in first.items()}
    for index, state in enumerate(states):
        start = index * period
        for name, level in state_sources(state, vdd).items():
            if name.startswith("vd"):
                waves[name] += [(start + PRECHARGE_NS, vdd), (start + PRECHARGE_NS + EDGE_NS, level),
                                (start + period - EDGE_NS, level), (start + period, vdd)]
            else:
                waves[name] += [(start + EDGE_NS, level), (start + period, level)]
    nodes = {"vi": "I"}
    nodes.update({f"vd{line}": f"D{line}" for line in range(Q + 1)})
    nodes.update({f"vx{bit}": f"X{bit}" for bit in range(1, Q + 1)})
    lines = []
    for name, wave in waves.items():
        text = " ".join(f"{moment:.4f}n {level:g}" for moment, level in wave)
        lines.append(f"{name} {nodes[name]} 0 pwl({text})")
    return lines


def delay_deck(corner, unit):
    """The whole module through every state beside a threshold, once for each bias branch, Q loaded."""
    lines = deck_header("threshold module sizing: verdict delay", corner)
    lines += delay_sources(corner)
    shared = tuple(f"D{line}" for line in range(Q + 1)) + tuple(f"X{bit}" for bit in range(1, Q + 1)) + ("I",)
    for copy, length in enumerate(BIAS_LENGTHS):
        supply = f"cmpwr_{copy}"
        lines.append(f"vcmp{copy} vpwr {supply} 0")
        for device in module_devices(unit, (BIAS_NFET[0], length)):
            lines.append(device.line(str(copy), shared, source=supply if device.name in ("MPB", "MPT") else None))
        lines.append(f"cq{copy} Q_{copy} 0 {Q_LOAD_FF}f")
    total = len(boundary_states()) * (PRECHARGE_NS + EVALUATION_NS[corner])
    measures = [f"i(vcmp{copy})" for copy in range(len(BIAS_LENGTHS))]
    names = [f"bias{copy}" for copy in range(len(BIAS_LENGTHS))]
    lines += control(
        ["op"] + [f"let {name} = {expression}" for name, expression in zip(names, measures)]
        + ["echo bias " + " ".join(f"$&{name}" for name in names),
           f"tran 10p {total:g}n 0 50p",
           f"wrdata delay.txt {' '.join(f'v(Q_{copy})' for copy in range(len(BIAS_LENGTHS)))}"])
    return "\n".join(lines) + "\n"


# runs

def run_deck(text, folder):
    init = studies.kit_path(KIT_INIT, "ngspice start-up file")
    return studies.run_ngspice(text, folder, init, TIMEOUT)


def device_job(folder, corner):
    run_deck(device_deck(corner), folder)
    transfer = measure.read_wrdata(folder / "transfer.txt")
    output = measure.read_wrdata(folder / "output.txt")
    transfer_curves = measure.read_wrdata(folder / "curves.txt")
    common = measure.read_wrdata(folder / "range.txt")
    data = {"vgs": transfer["v(g)"], "v": output["v(x)"], "vin": transfer_curves["v(in)"],
            "vcm": common["v(cm)"], "tail": common["i(vtail)"], "transfer": {}, "output": {}, "inverter": {}}
    for length in sweep_lengths():
        for kind in ("nfet", "pfet"):
            for region in ("sat", "lin"):
                data["transfer"][(kind, region, length)] = transfer[f"i(v{kind[0]}{region}{round(length * 1000)})"]
    for key in grid_keys():
        data["output"][key] = output[f"i(v{key_name(key)})"]
    for ratio in RATIOS:
        data["inverter"][ratio] = transfer_curves[f"v(o{ratio_tag(ratio)})"]
    return data


def module_job(folder, corner, unit):
    log = run_deck(module_deck(corner, unit), folder)
    found = parse_states(log, all_states() + stuck_states(), 4, folder / "run.log")
    return {state: tuple(values) for state, values in found.items()}


def window_job(folder, corner, unit):
    run_deck(window_deck(corner, unit), folder)
    waves = measure.read_wrdata(folder / "window.txt")
    widths = window_widths(unit)
    levels = {}
    for on in (Q - 1, Q):
        column = []
        for index in range(len(widths)):
            vector = waves[f"v(n{on}_{index})"]
            if vector.size != 1:
                raise SizingError(f"{folder / 'window.txt'}: {vector.size} rows where an operating point has one")
            column.append(float(vector[0]))
        levels[on] = np.array(column)
    return np.array(widths), levels[Q - 1], levels[Q]


def mismatch_job(folder, corner, unit, samples):
    log = run_deck(mismatch_deck(corner, unit, samples), folder)
    found = parse_states(log, boundary_states() + stuck_states(), 2 * samples, folder / "run.log")
    return {state: (np.array(values[:samples]), np.array(values[samples:])) for state, values in found.items()}


def offset_job(folder, corner, common_mode, samples):
    run_deck(offset_deck(corner, common_mode, samples), folder)
    waves = measure.read_wrdata(folder / "offset.txt")
    _, _, vdd = CORNERS[corner]
    return np.array([comparator_offset(waves["v(diff)"], waves[f"v(Q_{sample})"], vdd, f"Q_{sample}")
                     for sample in range(samples)])


def comparator_offset(difference, output, vdd, name):
    """N less R at which Q falls through half VDD, which it must do exactly once."""
    falls = measure.crossings(difference, output, vdd / 2, "fall", name)
    rises = measure.crossings(difference, output, vdd / 2, "rise", name)
    if len(falls) != 1 or rises:
        raise SizingError(f"{name} passes half VDD {len(falls)} times falling and {len(rises)} times rising "
                          f"over the sweep of N less R, where it must fall once")
    return falls[0]


def delay_job(folder, corner, unit):
    log = run_deck(delay_deck(corner, unit), folder)
    currents = None
    for line in log.splitlines():
        if line.startswith("bias "):
            currents = [measure.to_number(word) for word in line.split()[1:]]
    if currents is None or len(currents) != len(BIAS_LENGTHS) or None in currents:
        raise SizingError(f"{folder / 'run.log'}: no line 'bias' with {len(BIAS_LENGTHS)} currents")
    waves = measure.read_wrdata(folder / "delay.txt")
    _, _, vdd = CORNERS[corner]
    delays = [verdict_delays(waves["time"], waves[f"v(Q_{copy})"], delay_schedule(corner), vdd, f"Q_{copy}")
              for copy in range(len(BIAS_LENGTHS))]
    return {"currents": currents, "delays": delays}


def verdict_delays(time, output, schedule, vdd, name):
    """For each evaluation, D_m falling to the last pass of Q through half VDD, zero where Q never left its
    verdict. Q must sit within SETTLED_SHARE of its rail by the end of the evaluation."""
    delays = []
    for (m, i_pin, w), fall, end in schedule:
        high = w >= threshold(m, i_pin)
        level = measure.sample(time, output, end - EDGE_NS * 1e-9, name)
        settled = level > (1 - SETTLED_SHARE) * vdd if high else level < SETTLED_SHARE * vdd
        if not settled:
            raise SizingError(f"{name}: Q is at {level:.3f} V at the end of the evaluation of m = {m}, I = {i_pin}, "
                              f"w = {w}, where it should be {'high' if high else 'low'}")
        inside = (time >= fall) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise SizingError(f"{name}: fewer than two time points in the evaluation of m = {m}, I = {i_pin}, w = {w}")
        passes = [moment for direction in measure.DIRECTIONS
                  for moment in measure.crossings(time[inside], output[inside], vdd / 2, direction, name)]
        delays.append(max(passes) - fall if passes else 0.0)
    return delays


def tasks_phase_two(folder, unit, common_modes):
    tasks = {}
    for corner in MISMATCH_CORNERS:
        tasks[f"mismatch {corner}"] = (mismatch_job, (folder / f"mismatch_{corner}", corner, unit, SAMPLES))
    for corner in LOCKED:
        tasks[f"delay {corner}"] = (delay_job, (folder / f"delay_{corner}", corner, unit))
    for corner in MISMATCH_CORNERS:
        tasks[f"offset {corner}"] = (offset_job, (folder / f"offset_{corner}", corner, common_modes[corner], SAMPLES))
    for corner in CORNERS:
        tasks[f"module {corner}"] = (module_job, (folder / f"module_{corner}", corner, unit))
        tasks[f"window {corner}"] = (window_job, (folder / f"window_{corner}", corner, unit))
    return tasks


def check_outcomes(outcomes, stage):
    failed = [f"{name}: {error}" for name, (_, error, _) in outcomes.items() if error]
    if failed:
        raise SizingError(f"sizing: {stage} did not finish:\n  " + "\n  ".join(failed))
    return {name: result for name, (result, _, _) in outcomes.items()}


# analysis

def solve_level(voltage, up, down):
    """The node voltage at which the pull-up current equals the pull-down current, by linear interpolation.
    With no pull-down the node sits at the end of the sweep."""
    excess = np.asarray(up) - np.asarray(down)
    if not np.all(np.isfinite(excess)):
        raise SizingError("a current of the output curves is not a number")
    if excess[0] <= 0:
        raise SizingError("the pull-down wins at 0 V, so the output curves are not of a pull-up and a pull-down")
    below = np.flatnonzero(excess <= 0)
    if below.size == 0:
        return float(voltage[-1])
    index = below[0]
    share = excess[index - 1] / (excess[index - 1] - excess[index])
    return float(voltage[index - 1] + share * (voltage[index] - voltage[index - 1]))


def screen_levels(voltage, whole, half, pull_down):
    """N and R in every legal state from the output curves of one whole finger, one half finger and one
    pull-down unit, with every off device taken as open."""
    replica = solve_level(voltage, whole, pull_down)
    cache = {}
    levels = {}
    for m, i_pin, w in all_states():
        wholes = max(m - 1, 0) + (1 if i_pin == 0 else 0)
        downs = w + (1 if m == 0 else 0)
        if (wholes, downs) not in cache:
            cache[(wholes, downs)] = solve_level(voltage, wholes * whole + half, downs * pull_down)
        levels[(m, i_pin, w)] = (cache[(wholes, downs)], replica)
    return levels


def comparator_limit(common_mode, current, share=RANGE_SHARE):
    """The highest common mode at which the comparator's current is still share of its largest."""
    common_mode = np.asarray(common_mode, dtype=float)
    current = np.asarray(current, dtype=float)
    if common_mode.shape != current.shape or common_mode.size < 2 or not np.all(np.isfinite(current)):
        raise SizingError("the comparator's current against its common mode is garbled")
    largest = float(np.max(current))
    if largest <= 0:
        raise SizingError("the comparator draws no current at any common mode")
    inside = np.flatnonzero(current >= share * largest)
    last = inside[-1]
    if last == current.size - 1:
        raise SizingError(f"the comparator still draws {share:.0%} of its largest current at the end of the "
                          f"sweep, {common_mode[-1]:.3f} V")
    ratio = (current[last] - share * largest) / (current[last] - current[last + 1])
    return float(common_mode[last] + ratio * (common_mode[last + 1] - common_mode[last]))


def candidates():
    return [Unit(p_width, p_length, n_width, n_length)
            for p_width in P_WIDTHS for p_length in P_LENGTHS for n_width in N_WIDTHS for n_length in N_LENGTHS]


def screen(devices_by_corner, limits, sites_of):
    """Least margin, R at each corner and the sites of every candidate unit."""
    rows = []
    for unit in candidates():
        least, replica = {}, {}
        for corner, data in devices_by_corner.items():
            output = data["output"]
            levels = screen_levels(data["v"], output[("pfet", unit.p_width, unit.p_length)],
                                   output[("pfet", unit.half_width, unit.p_length)],
                                   output[("nfet", unit.n_width, unit.n_length)])
            least[corner] = squarelaw.threshold_margins(levels)["worst"][0]
            replica[corner] = levels[(0, 0, 0)][1]
        rows.append({"unit": unit, "least": least, "replica": replica, "sites": sites_of(unit),
                     "in_range": all(replica[corner] <= limits[corner] for corner in limits)})
    return rows


def choose(rows):
    """The unit with the largest least margin over every corner among those that fit the row and keep R
    within the comparator's input range."""
    usable = [row for row in rows if row["sites"] <= MAX_SITES and row["in_range"]]
    if not usable:
        raise SizingError(f"no candidate unit fits {MAX_SITES} sites with R inside the comparator's input range")
    return max(usable, key=lambda row: min(row["least"].values()))


def fit_devices(data, corner):
    """Kp and Vt of both kinds at every swept length, by the square law in saturation and in the linear
    region. Vt of the pfet carries its sign."""
    _, _, vdd = CORNERS[corner]
    window = (FIT_WINDOW[0] * vdd, FIT_WINDOW[1] * vdd)
    fits = {}
    for length in sweep_lengths():
        for kind in ("nfet", "pfet"):
            aspect = SWEEP_WIDTH / length
            sign = -1 if kind == "pfet" else 1
            kp, vt = squarelaw.saturation_fit(data["vgs"], data["transfer"][(kind, "sat", length)], aspect, window)
            kp_linear, vt_linear = squarelaw.linear_fit(data["vgs"], data["transfer"][(kind, "lin", length)],
                                                        LINEAR_VDS, aspect)
            fits[(kind, length)] = {"saturation": (kp, sign * vt), "linear": (kp_linear, sign * vt_linear)}
    return fits


def output_curve(data, key, level):
    return float(np.interp(level, data["v"], data["output"][key]))


def simulated_ratio(data, unit, level):
    """The pull-up aspect over the pull-down aspect that holds the node at level, from the unit's output
    curves."""
    pull_down = output_curve(data, ("nfet", unit.n_width, unit.n_length), level) / (unit.n_width / unit.n_length)
    pull_up = output_curve(data, ("pfet", unit.p_width, unit.p_length), level) / (unit.p_width / unit.p_length)
    if pull_up <= 0 or pull_down <= 0:
        raise SizingError(f"no current in the unit's output curves at {level:.3f} V")
    return pull_down / pull_up


def design_ratios(unit):
    """pm_0 to pm_7 and pm_I as pfet aspect over the nfet unit's aspect."""
    per_width = 1 / unit.p_length / (unit.n_width / unit.n_length)
    pull_ups = [(max(m - 1, 0) * unit.p_width + unit.half_width) * per_width for m in range(Q + 1)]
    return pull_ups, unit.p_width * per_width


def width_of(ratio, unit):
    """The pfet width at the unit's length whose aspect is ratio times the nfet unit's."""
    return ratio * (unit.n_width / unit.n_length) * unit.p_length


def relations(devices, fits, inverters, unit):
    """Relation (3) and (4) with the square-law C_H and C_L at each locked corner, at the unit's lengths."""
    tables = {}
    pull_ups, pm_i = design_ratios(unit)
    for corner in LOCKED:
        _, _, vdd = CORNERS[corner]
        kp_n, vt_n = fits[corner][("nfet", unit.n_length)]["saturation"]
        kp_p, vt_p = fits[corner][("pfet", unit.p_length)]["saturation"]
        v_il, v_ih = inverters[(corner, PAPER_RATIO)]
        c_high, c_low = squarelaw.coefficients(kp_n, kp_p, vt_n, vt_p, vdd, v_il, v_ih)
        rows4, low4, high4 = squarelaw.relation4(c_high, c_low, pull_ups)
        tables[corner] = {
            "kp_n": kp_n, "vt_n": vt_n, "kp_p": kp_p, "vt_p": vt_p, "v_il": v_il, "v_ih": v_ih,
            "c_high": c_high, "c_low": c_low,
            "relation3": squarelaw.relation3(c_high, c_low), "relation4": rows4, "pm_i": (low4, high4),
            "k_bound": squarelaw.k_bound(vdd, vt_n, v_il, v_ih),
        }
    return {"corners": tables, "pull_ups": pull_ups, "pm_i": pm_i}


def ratio_sweep(devices, fits, inverters, unit):
    """The k bound of Section 2 at every inverter ratio, by the square law and from the simulated curves."""
    rows = {}
    for corner in LOCKED:
        _, _, vdd = CORNERS[corner]
        vt_n = fits[corner][("nfet", unit.n_length)]["saturation"][1]
        for ratio in RATIOS:
            v_il, v_ih = inverters[(corner, ratio)]
            rows[(corner, ratio)] = {
                "v_il": v_il, "v_ih": v_ih, "past_linear": v_ih > vdd - vt_n,
                "square_law": squarelaw.k_bound(vdd, vt_n, v_il, v_ih),
                "simulated": squarelaw.ratio_k_bound(simulated_ratio(devices[corner], unit, v_ih),
                                                     simulated_ratio(devices[corner], unit, v_il)),
            }
    best = max(RATIOS, key=lambda ratio: min(rows[(corner, ratio)]["simulated"] for corner in LOCKED))
    return rows, best


def windows(results, inverters, ratio, unit):
    """The pm_7 window of the paper's circuit at every corner, and whether one width serves both locked
    corners."""
    found = {}
    for corner in CORNERS:
        widths, six, seven = results[f"window {corner}"]
        v_il, v_ih = inverters[(corner, ratio)]
        low, high = squarelaw.window(widths, six, seven, v_il, v_ih)
        found[corner] = {"v_il": v_il, "v_ih": v_ih, "low": low, "high": high}
    low = max(found[corner]["low"] for corner in LOCKED)
    high = min(found[corner]["high"] for corner in LOCKED)
    return found, low <= high


def margins(results, screened):
    """Margins of N against R on the whole module at every corner, its decisions, its static current and
    the screen's least margin beside it."""
    found = {}
    for corner in CORNERS:
        _, _, vdd = CORNERS[corner]
        states = {state: values for state, values in results[f"module {corner}"].items() if state[0] <= Q}
        stuck = {state: results[f"module {corner}"][state] for state in stuck_states()}
        table = squarelaw.threshold_margins({state: values[:2] for state, values in states.items()})
        wrong = [state for state, values in states.items()
                 if (values[2] > vdd / 2) != (state[2] >= threshold(*state[:2]))]
        supply_state = max(states, key=lambda state: states[state][3])
        found[corner] = {"table": table, "wrong": wrong, "supply": states[supply_state][3],
                         "supply_state": supply_state, "screened": screened["least"][corner],
                         "stuck": {state: (values[0] - values[1], values[2] > vdd / 2) for state, values in stuck.items()}}
    return found


def mismatch(results, margin_tables, corners=MISMATCH_CORNERS):
    """Spread of N - R beside each threshold and the comparator's offset, and the least margin in sigma."""
    found = {}
    for corner in corners:
        samples = results[f"mismatch {corner}"]
        offsets = results[f"offset {corner}"]
        offset_mean = float(np.mean(offsets))
        offset_sigma = squarelaw.sample_sigma(offsets)
        states = {}
        wrong = 0
        stuck = {state: float(np.mean(samples[state][0] - samples[state][1] < offsets)) for state in stuck_states()}
        for state, (n, r) in samples.items():
            if state in stuck:
                continue
            margin = margin_tables[corner]["table"]["states"][state]
            sigma = squarelaw.sample_sigma(n - r)
            states[state] = {"margin": margin, "sigma": sigma,
                             "in_sigma": squarelaw.margin_in_sigma(margin, sigma, offset_mean, offset_sigma)}
            high = state[2] >= threshold(*state[:2])
            wrong += int(np.count_nonzero((n - r < offsets) != high))
        least = min(states, key=lambda state: states[state]["in_sigma"])
        found[corner] = {"states": states, "least": least, "offset_mean": offset_mean, "offset_sigma": offset_sigma,
                         "wrong": wrong, "decisions": offsets.size * len(states), "stuck": stuck}
    return found


def delays(results):
    found = {}
    for corner in LOCKED:
        run = results[f"delay {corner}"]
        states = [state for state, _, _ in delay_schedule(corner)]
        for copy, length in enumerate(BIAS_LENGTHS):
            values = run["delays"][copy]
            slowest = int(np.argmax(values))
            found[(corner, length)] = {"delay": values[slowest], "state": states[slowest],
                                       "current": run["currents"][copy]}
    return found


def sizes_text(unit, devices):
    lines = [
        "# Written by python3 -m tallycheck sizing (tallycheck/sizing.py): the threshold module's devices,",
        "# W and L in um, as the sizing study chose them. The schematic of tc_bthr7_1 is held to this file.",
        "",
        "[unit]",
        f"pfet_width = {unit.p_width:g}",
        f"pfet_half_width = {unit.half_width:g}",
        f"pfet_length = {unit.p_length:g}",
        f"nfet_width = {unit.n_width:g}",
        f"nfet_length = {unit.n_length:g}",
        f"replica_units = {REPLICA_UNITS}",
        "",
        "[devices]",
    ]
    for device in devices:
        lines.append(f'{device.name} = {{ kind = "{device.kind}", drain = "{device.drain}", gate = "{device.gate}", '
                     f'source = "{device.source}", bulk = "{device.bulk}", w = {device.width:g}, l = {device.length:g} }}')
    return "\n".join(lines) + "\n"


# the study

def run_study(workers=None, doc=None, sizes=None):
    """Run every part of the study, then write the report and the sizes file. Returns the study."""
    from tallycheck import sizing_report

    started = clock.monotonic()
    workers = workers or config.workers_present()
    folder = config.build_dir() / "sizing"
    doc = Path(doc) if doc else config.root() / "doc" / "sizing.rst"
    sizes = Path(sizes) if sizes else config.root() / "xschem" / "tc_bthr7_1_sizes.toml"
    width = site_width()
    print(f"sizing: {len(CORNERS)} corners on {workers} workers, runs in {folder}", flush=True)

    # sweep the devices at every corner
    tasks = {f"devices {corner}": (device_job, (folder / f"devices_{corner}", corner)) for corner in CORNERS}
    results = check_outcomes(studies.run_tasks(tasks, workers, "sizing"), "the device sweeps")
    devices = {corner: results[f"devices {corner}"] for corner in CORNERS}

    # choose the unit
    limits = {corner: comparator_limit(devices[corner]["vcm"], devices[corner]["tail"]) for corner in CORNERS}
    rows = screen(devices, limits, lambda unit: module_sites(module_devices(unit), width))
    chosen = choose(rows)
    unit = chosen["unit"]
    print(f"sizing: chose {unit.text()}, least margin {min(chosen['least'].values()) * 1e3:.1f} mV "
          f"over {len(rows)} candidates", flush=True)

    # fit the devices and read the inverters
    fits = {corner: fit_devices(devices[corner], corner) for corner in LOCKED}
    inverters = {(corner, ratio): squarelaw.unity_gain_points(devices[corner]["vin"], devices[corner]["inverter"][ratio])
                 for corner in CORNERS for ratio in RATIOS}
    sweep, ratio = ratio_sweep(devices, fits, inverters, unit)

    # run the module, the paper's circuit, mismatch and the verdict delay
    common_modes = {corner: chosen["replica"][corner] for corner in MISMATCH_CORNERS}
    results.update(check_outcomes(studies.run_tasks(tasks_phase_two(folder, unit, common_modes), workers, "sizing"),
                                  "the module runs"))

    # work out the module's tables
    window_table, one_width = windows(results, inverters, ratio, unit)
    margin_tables = margins(results, chosen)
    study = {
        "unit": unit, "devices": module_devices(unit), "site_width": width, "rows": rows, "chosen": chosen,
        "limits": limits, "fits": fits, "inverters": inverters, "relations": relations(devices, fits, inverters, unit),
        "sweep": sweep, "ratio": ratio, "windows": window_table, "one_width": one_width,
        "margins": margin_tables, "mismatch": mismatch(results, margin_tables), "delays": delays(results),
        "margin_bound": spec_bound("threshold_margin", "min") * 1e-3,
        "current_bound": spec_bound("static_current", "max") * 1e-6,
        "samples": SAMPLES, "seconds": clock.monotonic() - started, "workers": workers,
    }

    # write the report and the sizes
    doc.write_text(sizing_report.render(study))
    sizes.write_text(sizes_text(unit, study["devices"]))
    print(f"sizing: wrote {doc} and {sizes} in {study['seconds']:.0f} s", flush=True)
    return study

"""Sizing study of the threshold module."""

import math
import pickle
import time as clock
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from tallycheck import config, floorplan, measure, squarelaw, studies, template

Q = 7

# corners: process, temperature in C, supply in V
CORNERS = {
    "tt": ("tt", 25, 1.8),
    "ss": ("ss", 100, 1.6),
    "ff": ("ff", -40, 1.95),
    "sf": ("sf", 25, 1.8),
    "fs": ("fs", 25, 1.8),
    "ssn40": ("ss", -40, 1.6),
}
LOCKED = ("tt", "ss")
RULE_CORNERS = tuple(CORNERS)
SLOW_CORNERS = ("ss", "ssn40")
SAMPLES = 100

# Mismatch copies are run in decks of at most CHUNK, each with its own fixed seed, because ngspice keeps a
# model for every mismatch instance and 100 copies of the network took 3.8 GB.
CHUNK = 25
SEEDS = {"tt": 11, "ss": 12, "sf": 13, "fs": 14, "ff": 15, "ssn40": 16}
SIGMA_TARGET = 4.5
LIMITS = Path("signoff/tallycheck.limits.toml")

# transfer sweeps: W and |Vds| of the linear-region fit
SWEEP_WIDTH = 1.0
LINEAR_VDS = 0.05

# The saturation fit takes |Vgs| from 0.6 VDD to VDD, where the pull-ups of relation (1) work.
FIT_WINDOW = (0.6, 1.0)
FIT_LENGTHS = (0.15, 0.5, 1.0)

# The constant-current threshold is the |Vgs| at which the saturation sweep carries this current times W/L.
THRESHOLD_CURRENT = 100e-9

# inverters of the paper's kind: pfet to nfet aspect ratios at one length
PAPER_RATIO = 2
RATIOS = (0.125, 0.25, 0.5, 1, 2, 4, 8, 16, 32)
INVERTER_NFET = 3.36
INVERTER_LENGTH = 0.15
MIN_WIDTH = 0.42
OUTPUT_STEP = 0.002

# pm_7 widths of the paper's circuit, in whole pfet fingers: first, last, step
WINDOW_SWEEP = (2.0, 16.0, 0.2)

# the design space: units of one pfet length against nfet units of several lengths, the network's
# devices drawn larger by SCALES (W and L together), and the comparator's pair and mirror drawn larger
# by AREAS
UNIT_PFET = (0.84, 0.18)
UNIT_NFET_WIDTH = 0.7
UNIT_NFET_LENGTHS = (0.5, 0.55, 0.6, 0.65, 0.7)
SCALES = (1, 2, 3, 4, 6)
AREAS = (1, 2, 4, 8, 16)
AREA_LIMIT = 1000.0

# R must stay this far up at the lowest corner, 50 mV clear of 0.2 V
R_FLOOR = 0.25

# Several whole units in parallel make R, so that mismatch of one unit moves R less.
REPLICA_UNITS = 4

# comparator at one times the area, W and L in um: a pfet pair of three fingers a side with an nfet
# mirror load, a second stage whose nfet has twice the mirror's W/L at its length and whose pfet matches
# the tail, so that at N = R the first stage's output sits at the mirror's level, and an inverter
PAIR = (1.12, 0.3)
PAIR_FINGERS = 3
MIRROR = (2.0, 1.0)
BIAS_NFET = (0.42, 1.0)
BIAS_PFET = (4.48, 0.5)
TAIL = (4.48, 0.5)
SWITCH = {"pfet": (0.42, 0.15), "nfet": (0.42, 0.15)}
INVERTER = {"pfet": (1.0, 0.15), "nfet": (0.65, 0.15)}
Q_LOAD_FF = 5

# The comparator's input range ends where its tail current falls to this share of its largest.
RANGE_SHARE = 0.5

# verdict delay runs, ns: the states of the slowest verdicts, each evaluated twice, once from CP
# rising with Dm already low and once from Dm falling with CP already high
EDGE_NS = 0.1
PRECHARGE_NS = 3.0
CP_LEAD_NS = 3.0
EVALUATION_NS = {"tt": 12.0, "ss": 20.0, "ssn40": 20.0}
DELAY_CORNERS = ("tt", "ss", "ssn40")
DELAY_STATES = ((7, 0, 7), (6, 0, 6), (6, 0, 7), (7, 1, 6), (7, 1, 7))
OVERDRIVES = (0.5e-3, 1e-3, 2e-3, 4e-3, 8e-3, 13e-3)
SIDES = (1, -1)
SETTLED_SHARE = 0.1

# The matched delay at the slowest corner that a module at the rule's bound must settle within, about twice
# the 2.34 ns from CP rising of the first CP-switched replica at ss.
MATCHED_DELAY_NS = 5.0

# the capacitance run at tt: each D line falls and each X input rises in turn
CAPACITANCE_CORNER = "tt"
CAPACITANCE_SLOT_NS = 2.0

# gate oxide of pfet_01v8 (toxe of the kit's tt model), for the hand check of a D line's capacitance
PFET_TOX = 4.23e-9
OXIDE_PERMITTIVITY = 3.9 * 8.854e-12

# line loads of the decoder: wire, and two modules on each line; CP high long enough for the slowest line
LINE_WIRE_FF = 10.0
MODULES_ON_LINE = 2
DECODER_HIGH_NS = 20.0

MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
KIT_INIT = Path("sky130A/libs.tech/ngspice/spinit")
TIMEOUT = 1800

# m of the states in which every D is high: with CP high (a select line stuck high) and with CP low
STUCK = Q + 1
IDLE = Q + 2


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


@dataclass(frozen=True)
class Design:
    unit: Unit
    scale: float = 1
    area: float = 1

    def text(self):
        return f"{self.unit.text()}, network drawn {self.scale:g} times larger, comparator at {self.area:g} times"

    def key(self):
        return (self.unit, self.scale, self.area)


def units():
    return [Unit(UNIT_PFET[0], UNIT_PFET[1], UNIT_NFET_WIDTH, length) for length in UNIT_NFET_LENGTHS]


def designs():
    """Every candidate, in the order of the search: the comparator, the unit, then the network's scale."""
    return [Design(unit, scale, area) for scale in SCALES for unit in units() for area in AREAS]


def grid(value):
    return round(round(value / 0.005) * 0.005, 3)


def scaled(device, factor):
    """The device drawn factor times larger, W and L together, on the 5 nm grid."""
    if factor == 1:
        return device
    return replace(device, width=grid(device.width * factor), length=grid(device.length * factor))


def network_devices(unit, scale=1, replicas=REPLICA_UNITS):
    """Pull-ups, pull-downs and replica units around N and R, drawn scale times larger."""
    check_unit(unit)
    devices = []

    # pull-ups: pm_m as m - 1 whole fingers and one half finger, pm_I one whole finger on PI
    for m in range(Q + 1):
        for finger in range(max(m - 1, 0)):
            devices.append(Device(f"MPU{m}_{finger}", "pfet", "N", f"D{m}", "VPWR", "VPB",
                                  unit.p_width, unit.p_length, "network"))
        devices.append(Device(f"MPU{m}_H", "pfet", "N", f"D{m}", "VPWR", "VPB",
                              unit.half_width, unit.p_length, "network"))
    devices.append(Device("MPI", "pfet", "N", "PI", "VPWR", "VPB", unit.p_width, unit.p_length, "network"))

    # pull-downs: nm_1 to nm_7 from the data bits, nm_0 from the complement of D0
    for bit in range(1, Q + 1):
        devices.append(Device(f"MNX{bit}", "nfet", "N", f"X{bit}", "VGND", "VNB",
                              unit.n_width, unit.n_length, "network"))
    devices.append(Device("MN0", "nfet", "N", "D0_N", "VGND", "VNB", unit.n_width, unit.n_length, "network"))

    # replica: whole units against pull-down units, the pull-downs on while CP is high
    for index in range(replicas):
        devices.append(Device(f"MPR{index}", "pfet", "R", "VGND", "VPWR", "VPB",
                              unit.p_width, unit.p_length, "network"))
        devices.append(Device(f"MNR{index}", "nfet", "R", "CP", "VGND", "VNB",
                              unit.n_width, unit.n_length, "network"))
    return [scaled(device, scale) for device in devices]


def logic_devices():
    """INV_0 for nm_0, and PI = NAND(CP, not I), which turns pm_I on only while CP is high and I is low."""
    p_size, n_size = INVERTER["pfet"], INVERTER["nfet"]
    return [
        Device("MPD0", "pfet", "D0_N", "D0", "VPWR", "VPB", *p_size, "inverters"),
        Device("MND0", "nfet", "D0_N", "D0", "VGND", "VNB", *n_size, "inverters"),
        Device("MPIB", "pfet", "IB", "I", "VPWR", "VPB", *p_size, "inverters"),
        Device("MNIB", "nfet", "IB", "I", "VGND", "VNB", *n_size, "inverters"),
        Device("MPPC", "pfet", "PI", "CP", "VPWR", "VPB", *p_size, "inverters"),
        Device("MPPB", "pfet", "PI", "IB", "VPWR", "VPB", *p_size, "inverters"),
        Device("MNPC", "nfet", "PI", "CP", "PIS", "VNB", *n_size, "inverters"),
        Device("MNPB", "nfet", "PIS", "IB", "VGND", "VNB", *n_size, "inverters"),
    ]


def comparator_devices(area=1, bias=BIAS_NFET):
    """N against R, Q high while N is below R. CP turns the bias on. While CP is low BIAS sits at VPWR, O2
    is pulled low, so Q is high and no current flows, and the first stage's outputs are shorted, so that each
    evaluation starts from a balanced stage."""
    side = math.sqrt(area)
    pair = (grid(PAIR[0] * side), grid(PAIR[1] * side))
    mirror = (grid(MIRROR[0] * side), grid(MIRROR[1] * side))
    devices = [
        Device("MNB", "nfet", "BIAS", "CP", "VGND", "VNB", *bias, "MNB"),
        Device("MPB", "pfet", "BIAS", "BIAS", "VPWR", "VPB", *BIAS_PFET, "MPB"),
        Device("MPBX", "pfet", "BIAS", "CP", "VPWR", "VPB", *SWITCH["pfet"], "MPBX"),
        Device("MPT", "pfet", "TAIL", "BIAS", "VPWR", "VPB", *TAIL, "MPT"),
    ]
    for finger in range(PAIR_FINGERS):
        devices.append(Device(f"MPCN{finger}", "pfet", "CMP", "N", "TAIL", "VPB", *pair, "comparator"))
        devices.append(Device(f"MPCR{finger}", "pfet", "MIR", "R", "TAIL", "VPB", *pair, "comparator"))
    devices += [
        Device("MNM0", "nfet", "MIR", "MIR", "VGND", "VNB", *mirror, "mirror"),
        Device("MNM1", "nfet", "CMP", "MIR", "VGND", "VNB", *mirror, "mirror"),
        Device("MN2", "nfet", "O2", "CMP", "VGND", "VNB", grid(2 * mirror[0]), mirror[1], "MN2"),
        Device("MP2", "pfet", "O2", "BIAS", "VPWR", "VPB", *TAIL, "MP2"),
        Device("MPCP", "pfet", "CPB", "CP", "VPWR", "VPB", *INVERTER["pfet"], "inverters"),
        Device("MNCP", "nfet", "CPB", "CP", "VGND", "VNB", *INVERTER["nfet"], "inverters"),
        Device("MNO", "nfet", "O2", "CPB", "VGND", "VNB", *SWITCH["nfet"], "MNO"),
        Device("MNEQ", "nfet", "CMP", "CPB", "MIR", "VNB", *SWITCH["nfet"], "MNEQ"),
        Device("MPQ", "pfet", "Q", "O2", "VPWR", "VPB", *INVERTER["pfet"], "inverters"),
        Device("MNQ", "nfet", "Q", "O2", "VGND", "VNB", *INVERTER["nfet"], "inverters"),
    ]
    return devices


def module_devices(design):
    """Every device of the threshold module."""
    return network_devices(design.unit, design.scale) + logic_devices() + comparator_devices(design.area)


def platform_site():
    """Width and height of the platform's site, um."""
    values, _ = template.read_template()
    return float(values["site_width"]), float(values["row_height"])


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


def scaled_unit(unit, scale):
    """The unit with its devices drawn scale times larger."""
    return Unit(grid(unit.p_width * scale), grid(unit.p_length * scale), grid(unit.n_width * scale),
                grid(unit.n_length * scale))


def sweep_lengths():
    lengths = set(FIT_LENGTHS)
    for unit in units():
        for scale in SCALES:
            lengths |= {grid(unit.p_length * scale), grid(unit.n_length * scale)}
    return sorted(lengths)


def grid_keys():
    """Every network device of the candidates as (kind, width, length)."""
    keys = {(device.kind, device.width, device.length)
            for unit in units() for scale in SCALES for device in network_devices(unit, scale)}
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
    lines += [device.line("c", inputs={"N": "cm", "R": "cm", "CP": "vpwr"},
                          source="tailpwr" if device.name == "MPT" else None)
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


def all_states():
    return [(m, i_pin, w) for m in range(Q + 1) for i_pin in (0, 1) for w in range(Q + 1)]


def threshold(m, i_pin):
    return m + (1 if i_pin == 0 else 0)


def stuck_states():
    """Every D high while CP is high, as a select line stuck high leaves it: W = 1 with the I pin low, where
    pm_I meets one pull-down, and W = 0 with the I pin high, where nothing drives N."""
    return [(STUCK, 0, 1), (STUCK, 1, 0)]


def idle_states():
    """CP low, every D high, with every X low or high and either I."""
    return [(IDLE, i_pin, w) for i_pin in (0, 1) for w in (0, Q)]


def boundary_states():
    """The states beside each threshold, where its least margin lies."""
    states = []
    for m in range(Q + 1):
        for i_pin in (0, 1):
            limit = threshold(m, i_pin)
            states += [(m, i_pin, w) for w in (limit - 1, limit) if 0 <= w <= Q]
    return states


def side(state):
    """+1 where Q must be high (N below R), -1 where Q must be low."""
    m, i_pin, w = state
    return 1 if w >= threshold(m, i_pin) else -1


def state_sources(state, vdd):
    """Levels of the D, X, I and CP sources in a state."""
    m, i_pin, w = state
    levels = {f"vd{line}": 0 if line == m else vdd for line in range(Q + 1)}
    levels.update({f"vx{bit}": vdd if bit <= w else 0 for bit in range(1, Q + 1)})
    levels["vi"] = vdd if i_pin else 0
    levels["vcp"] = 0 if m == IDLE else vdd
    return levels


SOURCE_NODES = dict([("vi", "I"), ("vcp", "CP")] + [(f"vd{line}", f"D{line}") for line in range(Q + 1)]
                    + [(f"vx{bit}", f"X{bit}") for bit in range(1, Q + 1)])


def state_sweep(states, vdd, with_complement=False):
    """Sources that step through the states as a DC sweep of node s from 0 to the last state's index, so
    that each state's solution starts from the one before."""
    levels = [state_sources(state, vdd) for state in states]
    lines = ["vs s 0 0"]
    for source, node in SOURCE_NODES.items():
        points = ", ".join(f"{index}, {level[source]:g}" for index, level in enumerate(levels))
        if len(levels) == 1:
            points += f", 1, {levels[0][source]:g}"
        lines.append(f"b{source} {node} 0 v = pwl(v(s), {points})")
    if with_complement:
        lines.append("bd0n D0_N 0 v = v(vpwr) - v(D0)")
    return lines


def sweep_command(states):
    return f"dc vs 0 {len(states) - 1} 1"


def read_states(path, states, vectors):
    """The values of each vector at each state of a state sweep written by wrdata."""
    waves = measure.read_wrdata(path)
    sweep = waves.get("v-sweep")
    if sweep is None or sweep.size != len(states) or not np.allclose(sweep, np.arange(len(states))):
        count = "no" if sweep is None else sweep.size
        raise SizingError(f"{path}: {count} sweep points where the states are {len(states)}")
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise SizingError(f"{path}: no vector {missing[0]}")
    return {state: [float(waves[vector][index]) for vector in vectors] for index, state in enumerate(states)}


def supplied(devices, suffix, supply, shared, inputs=None):
    """Instance lines whose pfets draw from supply, so that a zero-volt source measures them."""
    return [device.line(suffix, shared, inputs, source=supply if device.source == "VPWR" else None)
            for device in devices]


NOMINAL_VECTORS = ("v(N)", "v(R)", "v(Q)", "i(vnet)", "i(vcmp)")


def nominal_states():
    return all_states() + stuck_states() + idle_states()


def nominal_deck(corner, unit, scale):
    """The module of one unit and scale, its comparator at one times the area, at every legal input, with
    every D high, and with CP low. The network and logic and the comparator have supplies of their own."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: nominal module", corner)
    lines += state_sweep(nominal_states(), vdd)
    lines += ["vnet vpwr netpwr 0", "vcmp vpwr cmpwr 0"]
    lines += supplied(network_devices(unit, scale) + logic_devices(), "", "netpwr", ())
    lines += supplied(comparator_devices(), "", "cmpwr", ())
    lines += control([sweep_command(nominal_states()), f"wrdata nominal.txt {' '.join(NOMINAL_VECTORS)}"])
    return "\n".join(lines) + "\n"


def nominal_job(folder, corner, unit, scale):
    run_deck(nominal_deck(corner, unit, scale), folder)
    found = read_states(folder / "nominal.txt", nominal_states(), NOMINAL_VECTORS)
    return {state: dict(zip(("n", "r", "q", "network", "comparator"), values)) for state, values in found.items()}


def capacitance_schedule():
    """(input, source, start of its edge in s): each D line falls with every X low and the I pin high, then
    each X rises with D7 low, then CP rises with every D high after half a slot low."""
    slot = CAPACITANCE_SLOT_NS * 1e-9
    events = [(f"D{line}", f"vd{line}", (1 + line) * slot) for line in range(Q + 1)]
    events += [(f"X{bit}", f"vx{bit}", (Q + 1 + bit) * slot) for bit in range(1, Q + 1)]
    events.append(("CP", "vcp", (2 * Q + 2.5) * slot))
    return events


def capacitance_deck(unit, scale):
    """The module at tt with each input switched in turn. The charge that each input's source delivers
    over its edge and the settling after it, over VDD, is the input's capacitance."""
    corner = CAPACITANCE_CORNER
    _, _, vdd = CORNERS[corner]
    slot = CAPACITANCE_SLOT_NS
    edge = EDGE_NS
    lines = deck_header("threshold module sizing: input capacitance", corner)
    cp_slot = (2 * Q + 2) * slot
    total = cp_slot + slot
    for line in range(Q + 1):
        start = (1 + line) * slot
        end = cp_slot if line == Q else start + slot
        lines.append(f"vd{line} D{line} 0 pwl(0 {vdd} {start:.4f}n {vdd} {start + edge:.4f}n 0 "
                     f"{end - edge:.4f}n 0 {end:.4f}n {vdd})")
    for bit in range(1, Q + 1):
        start = (Q + 1 + bit) * slot
        lines.append(f"vx{bit} X{bit} 0 pwl(0 0 {start:.4f}n 0 {start + edge:.4f}n {vdd} "
                     f"{start + slot - edge:.4f}n {vdd} {start + slot:.4f}n 0)")
    rise = cp_slot + slot / 2
    lines += [f"vi I 0 {vdd}", f"vcp CP 0 pwl(0 {vdd} {cp_slot + edge:.4f}n {vdd} {cp_slot + 2 * edge:.4f}n 0 "
                               f"{rise:.4f}n 0 {rise + edge:.4f}n {vdd})"]
    lines += [device.line() for device in module_devices(Design(unit, scale))]
    measures = []
    for name, source, start in capacitance_schedule():
        begin = start * 1e9
        span = slot / 2 if name == "CP" else slot
        measures += [f"meas tran q{name} integ i({source}) from={begin - edge:.4f}n to={begin + span - 2 * edge:.4f}n",
                     f"echo charge {name} $&q{name}"]
    return "\n".join(lines + control([f"tran 5p {total:g}n 0 20p"] + measures)) + "\n"


def capacitance_job(folder, unit, scale):
    """Capacitance in F of each D line and X input."""
    log = run_deck(capacitance_deck(unit, scale), folder)
    _, _, vdd = CORNERS[CAPACITANCE_CORNER]
    return input_capacitances(log, vdd, folder / "run.log")


def input_capacitances(log_text, vdd, log):
    charges = {}
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] != ["charge"]:
            continue
        value = measure.to_number(words[2]) if len(words) == 3 else None
        if value is None:
            raise SizingError(f"{log}: garbled line '{line.strip()}'")
        charges[words[1]] = value
    names = [name for name, _, _ in capacitance_schedule()]
    missing = [name for name in names if name not in charges]
    if missing:
        raise SizingError(f"{log}: no charge for {', '.join(missing)}")
    found = {}
    for name in names:
        capacitance = abs(charges[name]) / vdd
        if not capacitance > 0:
            raise SizingError(f"{log}: input {name} drew no charge")
        found[name] = capacitance
    return found


def line_gate_estimate(devices, line):
    """Gate area times Cox of the pfets on D line, in F, the hand check of the line's capacitance."""
    area = sum(device.width * device.length for device in devices if device.gate == f"D{line}")
    return area * 1e-12 * OXIDE_PERMITTIVITY / PFET_TOX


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


def comparator_offset(difference, output, vdd, name):
    """N less R at which Q falls through half VDD, which it must do exactly once."""
    falls = measure.crossings(difference, output, vdd / 2, "fall", name)
    rises = measure.crossings(difference, output, vdd / 2, "rise", name)
    if len(falls) != 1 or rises:
        raise SizingError(f"{name} passes half VDD {len(falls)} times falling and {len(rises)} times rising "
                          f"over the sweep of N less R, where it must fall once")
    return falls[0]


def check_outcomes(outcomes, stage):
    failed = [f"{name}: {error}" for name, (_, error, _) in outcomes.items() if error]
    if failed:
        raise SizingError(f"sizing: {stage} did not finish:\n  " + "\n  ".join(failed))
    return {name: result for name, (result, _, _) in outcomes.items()}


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
        try:
            low, high = squarelaw.window(widths, six, seven, v_il, v_ih)
        except squarelaw.FitError:
            # no width of the sweep holds N at V_IHMIN with six on, so the window is empty
            low, high = math.inf, -math.inf
        found[corner] = {"v_il": v_il, "v_ih": v_ih, "low": low, "high": high}
    low = max(found[corner]["low"] for corner in LOCKED)
    high = min(found[corner]["high"] for corner in LOCKED)
    return found, low <= high




def mismatch_states():
    return boundary_states() + stuck_states()


def chunk_seed(corner, chunk, comparator=False):
    return SEEDS[corner] * 1000 + (500 if comparator else 0) + chunk


def chunks(samples):
    """Sample counts of the decks that make up samples copies."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SizingError(f"samples = {samples!r} must be a whole number of at least 2")
    return [min(CHUNK, samples - first) for first in range(0, samples, CHUNK)]


def mismatch_deck(corner, unit, scale, samples, chunk=0):
    """Copies of the pull-up, pull-down and replica network with their own mismatch, at the states beside
    every threshold. CP is high, so PI follows I."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: mismatch of N against R", corner, True,
                        chunk_seed(corner, chunk))
    lines += state_sweep(mismatch_states(), vdd, with_complement=True)
    shared = tuple(f"D{line}" for line in range(Q + 1)) + tuple(f"X{bit}" for bit in range(1, Q + 1)) + ("I", "D0_N")
    inputs = {"CP": "vpwr", "PI": "I"}
    for sample in range(samples):
        lines += [device.line(str(sample), shared, inputs) for device in network_devices(unit, scale)]
    vectors = [f"v(N_{sample})" for sample in range(samples)] + [f"v(R_{sample})" for sample in range(samples)]
    lines += control([sweep_command(mismatch_states()), f"wrdata mismatch.txt {' '.join(vectors)}"])
    return "\n".join(lines) + "\n"


def offset_deck(corner, area, common_mode, samples, chunk=0):
    """Copies of the comparator with their own mismatch: their supply current with CP high and with CP low
    at N = R, then N swept about R at a common mode."""
    _, _, vdd = CORNERS[corner]
    lines = deck_header("threshold module sizing: comparator offset", corner, True,
                        chunk_seed(corner, chunk, comparator=True))
    lines += [f"vcm cm 0 {common_mode:.6f}", "vdiff diff 0 0", "bnin nin 0 v = v(cm) + v(diff)", f"vcp cp 0 {vdd}"]
    for sample in range(samples):
        lines += [device.line(str(sample), inputs={"N": "nin", "R": "cm", "CP": "cp"})
                  for device in comparator_devices(area)]
    lines += control(["op", "let high = -i(vpwr)", "echo supply high $&high", "alter vcp dc = 0", "op",
                      "let low = -i(vpwr)", "echo supply low $&low", f"alter vcp dc = {vdd}",
                      "dc vdiff -0.06 0.06 0.00025",
                      f"wrdata offset.txt v(diff) {' '.join(f'v(Q_{sample})' for sample in range(samples))}"])
    return "\n".join(lines) + "\n"


def delay_schedule(corner):
    """The evaluations of the delay run as (state, kind, event, end) in s. Each state is evaluated from CP
    rising with Dm already low ("cp") and from Dm falling with CP already high ("dm"). Every evaluation
    starts from the precharge state, CP low and every D high with X and I set."""
    evaluation = EVALUATION_NS[corner]
    period = PRECHARGE_NS + CP_LEAD_NS + evaluation
    schedule = []
    for index, state in enumerate(DELAY_STATES):
        for phase, kind in enumerate(("cp", "dm")):
            start = (2 * index + phase) * period
            event = start + PRECHARGE_NS + CP_LEAD_NS + EDGE_NS / 2
            schedule.append((state, kind, event * 1e-9, (start + period) * 1e-9))
    return schedule


def delay_sources(corner):
    """PWL sources of the delay run. In a "cp" evaluation Dm falls at the end of the precharge and CP rises
    CP_LEAD_NS later. In a "dm" evaluation CP rises at the end of the precharge and Dm falls CP_LEAD_NS later.
    CP falls and Dm rises at the end of each evaluation."""
    _, _, vdd = CORNERS[corner]
    evaluation = EVALUATION_NS[corner]
    period = PRECHARGE_NS + CP_LEAD_NS + evaluation
    first = state_sources(DELAY_STATES[0], vdd)
    waves = {name: [(0.0, vdd if name.startswith("vd") else (0.0 if name == "vcp" else level))]
             for name, level in first.items()}
    for index, state in enumerate(DELAY_STATES):
        for phase, kind in enumerate(("cp", "dm")):
            start = (2 * index + phase) * period
            early, late = start + PRECHARGE_NS, start + PRECHARGE_NS + CP_LEAD_NS
            for name, level in state_sources(state, vdd).items():
                if name == "vcp":
                    moment = late if kind == "cp" else early
                    waves[name] += [(moment, 0.0), (moment + EDGE_NS, vdd), (start + period - EDGE_NS, vdd),
                                    (start + period, 0.0)]
                elif name.startswith("vd"):
                    moment = early if kind == "cp" else late
                    waves[name] += [(moment, vdd), (moment + EDGE_NS, level), (start + period - EDGE_NS, level),
                                    (start + period, vdd)]
                else:
                    waves[name] += [(start + EDGE_NS, level), (start + period, level)]
    nodes = {"vi": "I", "vcp": "CP"}
    nodes.update({f"vd{line}": f"D{line}" for line in range(Q + 1)})
    nodes.update({f"vx{bit}": f"X{bit}" for bit in range(1, Q + 1)})
    lines = []
    for name, wave in waves.items():
        text = " ".join(f"{moment:.4f}n {level:g}" for moment, level in wave)
        lines.append(f"{name} {nodes[name]} 0 pwl({text})")
    return lines


def least_by_side(table):
    """The state of least margin where Q must be high (+1) and where it must be low (-1), with its margin."""
    states = table["states"]
    found = {}
    for direction in SIDES:
        picks = [state for state in states if side(state) == direction]
        state = min(picks, key=lambda each: (states[each], each))
        found[direction] = (state, states[state])
    return found


def offsets_of(least):
    """The comparator input offsets of the copies of the delay run: none, then for each side one for each
    overdrive that leaves that overdrive at the side's state of least margin. The offset is added to N at
    the comparator."""
    offsets = [0.0]
    for direction in SIDES:
        _, margin = least[direction]
        offsets += [direction * (margin - overdrive) for overdrive in OVERDRIVES]
    return offsets


def delay_deck(corner, design, offsets):
    """Copies of the whole module, Q loaded, each with an offset source between N and the comparator's
    input, through the delay schedule."""
    lines = deck_header("threshold module sizing: verdict delay", corner)
    lines += delay_sources(corner)
    shared = tuple(f"D{line}" for line in range(Q + 1)) + tuple(f"X{bit}" for bit in range(1, Q + 1)) + ("I", "CP")
    comparator = [replace(device, gate="NC") if device.gate == "N" else device
                  for device in comparator_devices(design.area)]
    for copy, offset in enumerate(offsets):
        lines.append(f"voff{copy} NC_{copy} N_{copy} {offset:.6g}")
        lines += [device.line(str(copy), shared)
                  for device in network_devices(design.unit, design.scale) + logic_devices() + comparator]
        lines.append(f"cq{copy} Q_{copy} 0 {Q_LOAD_FF}f")
    total = len(DELAY_STATES) * 2 * (PRECHARGE_NS + CP_LEAD_NS + EVALUATION_NS[corner])
    lines += control([f"tran 10p {total:g}n 0 50p",
                      f"wrdata delay.txt {' '.join(f'v(Q_{copy})' for copy in range(len(offsets)))}"])
    return "\n".join(lines) + "\n"


def mismatch_job(folder, corner, unit, scale, samples):
    """N and R of every copy at each state, run in decks of at most CHUNK copies."""
    found = {}
    for chunk, count in enumerate(chunks(samples)):
        part = folder / f"chunk{chunk}"
        run_deck(mismatch_deck(corner, unit, scale, count, chunk), part)
        vectors = [f"v(N_{sample})" for sample in range(count)] + [f"v(R_{sample})" for sample in range(count)]
        for state, values in read_states(part / "mismatch.txt", mismatch_states(), vectors).items():
            n, r = found.get(state, ([], []))
            found[state] = (n + values[:count], r + values[count:])
    return {state: (np.array(n), np.array(r)) for state, (n, r) in found.items()}


def offset_job(folder, corner, area, common_mode, samples):
    """The offset of each copy, and the mean supply current of a copy with CP high and with CP low, run in
    decks of at most CHUNK copies."""
    _, _, vdd = CORNERS[corner]
    offsets, high, low = [], 0.0, 0.0
    for chunk, count in enumerate(chunks(samples)):
        part = folder / f"chunk{chunk}"
        log = run_deck(offset_deck(corner, area, common_mode, count, chunk), part)
        currents = {}
        for line in log.splitlines():
            words = line.split()
            if words[:1] == ["supply"] and len(words) == 3:
                currents[words[1]] = measure.to_number(words[2])
        if sorted(currents) != ["high", "low"] or None in currents.values():
            raise SizingError(f"{part / 'run.log'}: no lines 'supply high' and 'supply low' with a current each")
        high += currents["high"]
        low += currents["low"]
        waves = measure.read_wrdata(part / "offset.txt")
        offsets += [comparator_offset(waves["v(diff)"], waves[f"v(Q_{sample})"], vdd, f"Q_{sample}")
                    for sample in range(count)]
    return {"offsets": np.array(offsets), "high": high / samples, "low": low / samples}


def delay_job(folder, corner, design, offsets, reuse=False):
    """The verdict delays of every copy. With reuse, a run already in folder whose deck is the one that this
    run would write is read instead of run again."""
    text = delay_deck(corner, design, offsets)
    deck = folder / "deck.sp"
    if not (reuse and deck.is_file() and deck.read_text() == text and (folder / "delay.txt").is_file()):
        run_deck(text, folder)
    waves = measure.read_wrdata(folder / "delay.txt")
    _, _, vdd = CORNERS[corner]
    schedule = delay_schedule(corner)
    return [verdict_delays(waves["time"], waves[f"v(Q_{copy})"], schedule, vdd, f"Q_{copy}")
            for copy in range(len(offsets))]


def verdict_delays(time, output, schedule, vdd, name):
    """For each evaluation, the event to the last pass of Q through half VDD, zero where Q never left its
    verdict, and infinite where Q is not within SETTLED_SHARE of its rail at the end of the evaluation."""
    delays = []
    for state, _, event, end in schedule:
        high = side(state) > 0
        level = measure.sample(time, output, end - EDGE_NS * 1e-9, name)
        settled = level > (1 - SETTLED_SHARE) * vdd if high else level < SETTLED_SHARE * vdd
        inside = (time >= event) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise SizingError(f"{name}: fewer than two time points in the evaluation of {state_label(state)}")
        if not settled:
            delays.append(math.inf)
            continue
        passes = [moment for direction in measure.DIRECTIONS
                  for moment in measure.crossings(time[inside], output[inside], vdd / 2, direction, name)]
        delays.append(max(passes) - event if passes else 0.0)
    return delays


def state_label(state):
    m, i_pin, w = state
    return f"m = {m}, I = {i_pin}, w = {w}"


def constant_current_threshold(vgs, current, aspect, level=THRESHOLD_CURRENT):
    """|Vgs| at which the current first reaches level times W/L, by interpolation of log current."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.shape != current.shape or vgs.size < 2 or not np.all(np.isfinite(current)) or \
            not np.all(np.isfinite(vgs)):
        raise SizingError("the transfer sweep for the constant-current threshold is garbled")
    if np.any(np.diff(vgs) <= 0):
        raise SizingError("the transfer sweep's gate voltages do not rise")
    target = level * aspect
    above = np.flatnonzero(current >= target)
    if above.size == 0 or above[0] == 0:
        where = "never reaches" if above.size == 0 else "already carries"
        raise SizingError(f"the transfer sweep {where} {target:.3g} A at its "
                          f"{'end' if above.size == 0 else 'start'}")
    index = above[0]
    low, high = np.log(max(current[index - 1], 1e-30)), np.log(current[index])
    share = (np.log(target) - low) / (high - low)
    return float(vgs[index - 1] + share * (vgs[index] - vgs[index - 1]))


def fit_devices(data, corner):
    """Kp and Vt of both kinds at every swept length, by the square law at full drive and in the linear
    region, and the constant-current threshold of the saturation sweep. Vt of the pfet carries its sign."""
    _, _, vdd = CORNERS[corner]
    window = (FIT_WINDOW[0] * vdd, FIT_WINDOW[1] * vdd)
    fits = {}
    for length in sweep_lengths():
        for kind in ("nfet", "pfet"):
            aspect = SWEEP_WIDTH / length
            sign = -1 if kind == "pfet" else 1
            saturation = data["transfer"][(kind, "sat", length)]
            kp, vt = squarelaw.saturation_fit(data["vgs"], saturation, aspect, window)
            kp_linear, vt_linear = squarelaw.linear_fit(data["vgs"], data["transfer"][(kind, "lin", length)],
                                                        LINEAR_VDS, aspect)
            fits[(kind, length)] = {"saturation": (kp, sign * vt), "linear": (kp_linear, sign * vt_linear),
                                    "constant_current": sign * constant_current_threshold(data["vgs"], saturation,
                                                                                          aspect)}
    return fits


def nominal_figures(records, corner, comparator=None):
    """Margins, wrong decisions, R and the static currents of one unit and scale at a corner. comparator
    gives the supply current of a comparator of another area with CP high and low, in place of the one in
    the run."""
    _, _, vdd = CORNERS[corner]
    legal = {state: record for state, record in records.items() if state[0] <= Q}
    table = squarelaw.threshold_margins({state: (record["n"], record["r"]) for state, record in legal.items()})
    wrong = [state for state, record in legal.items() if (record["q"] > vdd / 2) != (side(state) > 0)]

    # supply current per weight with CP high, and with CP low
    def total(record, high):
        if comparator is None:
            return record["network"] + record["comparator"]
        return record["network"] + comparator["high" if high else "low"]

    per_weight = {w: max(total(record, True) for state, record in legal.items() if state[2] == w)
                  for w in range(Q + 1)}
    idle = max(total(records[state], False) for state in idle_states())
    stuck = {state: (records[state]["n"] - records[state]["r"], records[state]["q"] > vdd / 2)
             for state in stuck_states()}
    return {"table": table, "wrong": wrong, "replica": legal[(0, 0, 0)]["r"], "per_weight": per_weight,
            "static": max(per_weight.values()), "idle": idle, "stuck": stuck}


def paired(samples, offsets, margins, offset_mean=None):
    """The decision variable of each sample beside each threshold: the distance of N - R from the sample's
    offset on the side that the state asks for. Returns per state the nominal margin, the margin less the
    mean offset where that works against it, the paired sigma, the sigmas of N - R and of the offset with
    their root sum of squares, and the wrong decisions."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise SizingError("the comparator offsets are garbled or fewer than two")
    offset_mean = float(np.mean(offsets)) if offset_mean is None else offset_mean
    offset_sigma = squarelaw.sample_sigma(offsets)
    found = {}
    for state, (n, r) in samples.items():
        if state[0] > Q:
            continue
        n, r = np.asarray(n, dtype=float), np.asarray(r, dtype=float)
        if n.shape != offsets.shape or r.shape != offsets.shape:
            raise SizingError(f"{state_label(state)}: {n.size} network samples against {offsets.size} offsets")
        direction = side(state)
        decision = direction * (offsets - (n - r))
        margin = margins[state]
        adverse = min(0.0, direction * offset_mean)
        sigma_network = squarelaw.sample_sigma(n - r)
        sigma = squarelaw.sample_sigma(decision)
        if sigma <= 0:
            raise SizingError(f"{state_label(state)}: the paired decision has no spread")
        found[state] = {"margin": margin, "rule_margin": margin + adverse, "sigma": sigma,
                        "sigma_network": sigma_network, "sigma_offset": offset_sigma,
                        "rss": math.hypot(sigma_network, offset_sigma), "in_sigma": (margin + adverse) / sigma,
                        "wrong": int(np.count_nonzero(decision <= 0))}
    if not found:
        raise SizingError("no state beside a threshold in the mismatch samples")
    return {"states": found, "offset_mean": offset_mean, "offset_sigma": offset_sigma, "samples": offsets.size}


def rule_check(spread, v_res):
    """The least margin in sigma, its state, and the margin left over 4.5 sigma plus V_res, least first."""
    states = spread["states"]
    least = min(states, key=lambda state: (states[state]["in_sigma"], state))
    left = {state: found["rule_margin"] - SIGMA_TARGET * found["sigma"] - v_res for state, found in states.items()}
    tightest = min(left, key=lambda state: (left[state], state))
    spread_only = min(found["rule_margin"] - SIGMA_TARGET * found["sigma"] for found in states.values())
    return {"least": least, "in_sigma": states[least]["in_sigma"], "tightest": tightest, "left": left[tightest],
            "left_without_residual": spread_only,
            "least_state": states[least], "wrong": sum(found["wrong"] for found in states.values()),
            "decisions": len(states) * spread["samples"]}


def residual_overdrive(delays, budget):
    """The least overdrive at which the verdict settles within budget, by linear interpolation between the
    overdrives of the sweep. delays holds (overdrive, delay) pairs. Infinite if none settles in time."""
    pairs = sorted(delays)
    if len(pairs) < 2 or any(not overdrive > 0 for overdrive, _ in pairs):
        raise SizingError("the overdrive sweep needs at least two positive overdrives")
    within = [index for index, (_, delay) in enumerate(pairs) if delay <= budget]
    if not within:
        return math.inf
    index = within[0]
    if any(pairs[later][1] > budget for later in range(index, len(pairs))):
        raise SizingError("the verdict delay does not fall steadily with the overdrive")
    if index == 0:
        return pairs[0][0]
    (low, slow), (high, fast) = pairs[index - 1], pairs[index]
    if math.isinf(slow):
        return high
    return low + (slow - budget) / (slow - fast) * (high - low)


def delay_at(delays, overdrive):
    """The verdict delay at an overdrive, by linear interpolation of the sweep; infinite below the sweep or
    where a neighbour never settled."""
    pairs = sorted(delays)
    if math.isinf(overdrive) or overdrive < pairs[0][0]:
        return math.inf
    for (low, slow), (high, fast) in zip(pairs, pairs[1:]):
        if low <= overdrive <= high:
            if math.isinf(slow) or math.isinf(fast):
                return math.inf if math.isinf(fast) or overdrive < high else fast
            return slow + (overdrive - low) / (high - low) * (fast - slow)
    return pairs[-1][1]


def delay_figures(runs, least):
    """From the delay runs of one design at each corner: the slowest nominal verdict from CP rising and from
    Dm falling with its state, and on each side the delay of its state of least margin against the
    overdrive."""
    found = {}
    for corner, copies in runs.items():
        schedule = delay_schedule(corner)
        if len(copies) != 1 + len(SIDES) * len(OVERDRIVES):
            raise SizingError(f"{corner}: {len(copies)} copies in the delay run, where the sweep needs "
                              f"{1 + len(SIDES) * len(OVERDRIVES)}")
        nominal = {}
        for kind in ("cp", "dm"):
            picks = [(delay, state) for (state, each, _, _), delay in zip(schedule, copies[0]) if each == kind]
            delay, state = max(picks, key=lambda pick: (pick[0], pick[1]))
            nominal[kind] = {"delay": delay, "state": state}
        sweeps = {}
        for index, direction in enumerate(SIDES):
            worst = least[corner][direction][0]
            if worst not in [state for state, _, _, _ in schedule]:
                raise SizingError(f"{corner}: the state of least margin, {state_label(worst)}, is not in the delay run")
            sweep = []
            for number, overdrive in enumerate(OVERDRIVES):
                copy = copies[1 + index * len(OVERDRIVES) + number]
                sweep.append((overdrive, max(value for (state, _, _, _), value in zip(schedule, copy)
                                             if state == worst)))
            sweeps[direction] = {"state": worst, "sweep": sweep}
        found[corner] = {"nominal": nominal, "sides": sweeps}
    return found


def slowest_corner(figures):
    return max(SLOW_CORNERS, key=lambda corner: (max(each["delay"] for each in figures[corner]["nominal"].values()),
                                                 corner))


def choose(rows, limit=AREA_LIMIT):
    """The smallest block that meets the rule at every corner with R in bounds, within the area limit; if
    none does, the one with the most margin left at its worst corner within the limit, and of those left with
    no V_res, the one with the largest least margin in sigma. Ties go to the earlier candidate."""
    inside = [row for row in rows if row["area_um2"] <= limit]
    if not inside:
        raise SizingError(f"no candidate is within {limit:g} um^2")
    passing = [row for row in inside if row["meets"]]
    if passing:
        return min(passing, key=lambda row: (row["area_um2"], rows.index(row))), True
    return max(inside, key=lambda row: (row["left"], least_sigma(row), -rows.index(row))), False


def least_sigma(row):
    return min(found["in_sigma"] for found in row["corners"].values())


def sizes_text(design, devices):
    unit = design.unit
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
        f"network_scale = {design.scale:g}",
        f"comparator_area = {design.area:g}",
        "",
        "[devices]",
    ]
    for device in devices:
        lines.append(f'{device.name} = {{ kind = "{device.kind}", drain = "{device.drain}", gate = "{device.gate}", '
                     f'source = "{device.source}", bulk = "{device.bulk}", w = {device.width:g}, l = {device.length:g} }}')
    return "\n".join(lines) + "\n"


def unit_tag(unit, scale=1):
    return f"n{round(unit.n_length * 1000)}x{scale:g}"


def design_tag(design):
    return f"{unit_tag(design.unit, design.scale)}a{design.area:g}"


def screen_units(nominal, limits):
    """R of each unit at one times at every corner, whether it stays at or above R_FLOOR everywhere and inside
    the comparator's input range, and the units kept for the search. Where none keeps both, the unit with the
    highest least R among those in range is kept, or failing that the one with the lowest highest R."""
    rows = []
    for unit in units():
        replica = {corner: nominal[(unit, 1)][corner]["replica"] for corner in CORNERS}
        rows.append({"unit": unit, "replica": replica, "clear": min(replica.values()) >= R_FLOOR,
                     "in_range": all(replica[corner] <= limits[corner] for corner in CORNERS)})
    kept = [row["unit"] for row in rows if row["clear"] and row["in_range"]]
    if not kept:
        ranged = [row for row in rows if row["in_range"]]
        if ranged:
            kept = [max(ranged, key=lambda row: min(row["replica"].values()))["unit"]]
        else:
            kept = [min(rows, key=lambda row: max(row["replica"][corner] - limits[corner] for corner in CORNERS))["unit"]]
    return rows, kept


def design_row(design, nominal, spreads, delays, size, capacitance, comparator_currents):
    """Every figure of one candidate."""
    figures = delay_figures(delays, {corner: least_by_side(nominal[corner]["table"]) for corner in DELAY_CORNERS})
    residuals = {corner: max(residual_overdrive(figures[corner]["sides"][direction]["sweep"], MATCHED_DELAY_NS * 1e-9)
                             for direction in SIDES) for corner in SLOW_CORNERS}
    slowest = max(SLOW_CORNERS, key=lambda corner: (residuals[corner], corner))
    v_res = residuals[slowest]
    corners = {}
    for corner in RULE_CORNERS:
        check = rule_check(spreads[corner], v_res)
        corners[corner] = dict(check, margin=nominal[corner]["table"]["worst"][0],
                               offset_mean=spreads[corner]["offset_mean"],
                               offset_sigma=spreads[corner]["offset_sigma"],
                               static=nominal[corner]["static"], idle=nominal[corner]["idle"],
                               replica=nominal[corner]["replica"], wrong_nominal=len(nominal[corner]["wrong"]))
    bound = {corner: max(delay_at(figures[corner]["sides"][direction]["sweep"], v_res) for direction in SIDES)
             for corner in DELAY_CORNERS}
    return {"design": design, "corners": corners, "left": min(found["left"] for found in corners.values()),
            "meets": all(found["left"] >= 0 for found in corners.values()), "v_res": v_res, "slowest": slowest,
            "delays": figures, "bound": bound, "size": size, "area_um2": size["area_um2"],
            "capacitance": capacitance, "comparator": comparator_currents,
            "static_rows": {corner: nominal[corner]["per_weight"] for corner in RULE_CORNERS},
            "stuck": {corner: nominal[corner]["stuck"] for corner in RULE_CORNERS}}


def run_study(workers=None, doc=None, sizes=None):
    """Run every part of the study, then write the report and the sizes file. Returns the study."""
    from tallycheck import sizing_report

    started = clock.monotonic()
    workers = workers or config.workers_present()
    folder = config.build_dir() / "sizing"
    doc = Path(doc) if doc else config.root() / "doc" / "sizing.rst"
    sizes = Path(sizes) if sizes else config.root() / "xschem" / "tc_bthr7_1_sizes.toml"
    site, row = platform_site()
    print(f"sizing: {len(CORNERS)} corners on {workers} workers, runs in {folder}", flush=True)

    # sweep the devices and solve every unit at one times
    tasks = {f"devices {corner}": (device_job, (folder / f"devices_{corner}", corner)) for corner in CORNERS}
    for unit in units():
        for corner in CORNERS:
            tasks[f"nominal {unit_tag(unit)} {corner}"] = (
                nominal_job, (folder / f"nominal_{unit_tag(unit)}_{corner}", corner, unit, 1))
    results = check_outcomes(studies.run_tasks(tasks, workers, "sizing"), "the device sweeps and unit runs")
    devices = {corner: results[f"devices {corner}"] for corner in CORNERS}
    limits = {corner: comparator_limit(devices[corner]["vcm"], devices[corner]["tail"]) for corner in CORNERS}
    nominal = {}
    for unit in units():
        nominal[(unit, 1)] = {corner: nominal_figures(results[f"nominal {unit_tag(unit)} {corner}"], corner)
                              for corner in CORNERS}
    unit_rows, kept = screen_units(nominal, limits)
    print("sizing: units kept for the search: " + "; ".join(unit.text() for unit in kept), flush=True)

    # solve the kept units at every scale, with mismatch, capacitance and the comparator offsets
    tasks = {}
    for unit in kept:
        for scale in SCALES:
            tag = unit_tag(unit, scale)
            tasks[f"capacitance {tag}"] = (capacitance_job, (folder / f"capacitance_{tag}", unit, scale))
            for corner in CORNERS:
                if scale != 1:
                    tasks[f"nominal {tag} {corner}"] = (nominal_job, (folder / f"nominal_{tag}_{corner}", corner,
                                                                      unit, scale))
                tasks[f"mismatch {tag} {corner}"] = (mismatch_job, (folder / f"mismatch_{tag}_{corner}", corner,
                                                                    unit, scale, SAMPLES))
        for area in AREAS:
            for corner in CORNERS:
                common_mode = nominal[(unit, 1)][corner]["replica"]
                tasks[f"offset {unit_tag(unit)}a{area:g} {corner}"] = (
                    offset_job, (folder / f"offset_{unit_tag(unit)}a{area:g}_{corner}", corner, area, common_mode,
                                 SAMPLES))
    results.update(check_outcomes(studies.run_tasks(tasks, workers, "sizing"), "the network and comparator runs"))
    with open(folder / "runs.pickle", "wb") as handle:
        pickle.dump({"results": results, "kept": kept, "unit_rows": unit_rows, "limits": limits}, handle)
    return delays_and_finish(folder, results, kept, unit_rows, limits, workers, doc, sizes, started)


def delays_and_finish(folder, results, kept, unit_rows, limits, workers, doc, sizes, started, reuse=False,
                      resumed=False):
    """Run the verdict delay of every candidate, then work out the study and write it."""
    candidates = [design for design in designs() if design.unit in kept]
    tasks = {}
    for design in candidates:
        records = {corner: results[f"nominal {unit_tag(design.unit, design.scale)} {corner}"] for corner in DELAY_CORNERS}
        for corner in DELAY_CORNERS:
            least = least_by_side(nominal_figures(records[corner], corner)["table"])
            tasks[f"delay {design_tag(design)} {corner}"] = (
                delay_job, (folder / f"delay_{design_tag(design)}_{corner}", corner, design, offsets_of(least), reuse))
    results.update(check_outcomes(studies.run_tasks(tasks, workers, "sizing"), "the verdict delay runs"))
    return finish_study(folder, results, kept, unit_rows, limits, workers, doc, sizes, started,
                        {"resumed": resumed, "reuse": reuse})


def resume_study(workers=None, doc=None, sizes=None, reuse=False):
    """Run the verdict delays again on the device, network and comparator runs that the last study kept, then
    work out and write the study. With reuse, delay runs whose decks have not changed are read again."""
    folder = config.build_dir() / "sizing"
    path = folder / "runs.pickle"
    if not path.is_file():
        raise SizingError(f"{path}: no runs of an earlier study")
    with open(path, "rb") as handle:
        saved = pickle.load(handle)
    results = {name: value for name, value in saved["results"].items() if not name.startswith("delay ")}
    workers = workers or config.workers_present()
    print(f"sizing: resuming from {path} on {workers} workers", flush=True)
    return delays_and_finish(folder, results, saved["kept"], saved["unit_rows"], saved["limits"], workers, doc, sizes,
                             clock.monotonic(), reuse, resumed=True)


def finish_study(folder, results, kept, unit_rows, limits, workers, doc, sizes, started, flags=None):
    """Work out every candidate, choose, run the paper's circuit and the decoder, and write the page."""
    from tallycheck import sizing_report

    doc = Path(doc) if doc else config.root() / "doc" / "sizing.rst"
    sizes = Path(sizes) if sizes else config.root() / "xschem" / "tc_bthr7_1_sizes.toml"
    site, row = platform_site()
    devices = {corner: results[f"devices {corner}"] for corner in CORNERS}
    candidates = [design for design in designs() if design.unit in kept]

    # work out every candidate
    rows = []
    for design in candidates:
        tag, unit_scale = design_tag(design), unit_tag(design.unit, design.scale)
        offset_tag = f"{unit_tag(design.unit)}a{design.area:g}"
        comparator_currents = {corner: results[f"offset {offset_tag} {corner}"] for corner in CORNERS}
        figures = {corner: nominal_figures(results[f"nominal {unit_scale} {corner}"] if design.scale != 1 else
                                           results[f"nominal {unit_tag(design.unit)} {corner}"], corner,
                                           comparator_currents[corner]) for corner in CORNERS}
        spreads = {}
        for corner in CORNERS:
            samples = results[f"mismatch {unit_scale} {corner}"]
            spreads[corner] = paired(samples, comparator_currents[corner]["offsets"],
                                     figures[corner]["table"]["states"])
        delays = {corner: results[f"delay {tag} {corner}"] for corner in DELAY_CORNERS}
        size = floorplan.block_size(module_devices(design), site, row)
        rows.append(design_row(design, figures, spreads, delays, size, results[f"capacitance {unit_scale}"],
                               comparator_currents))
    chosen, qualified = choose(rows)
    design = chosen["design"]
    print(f"sizing: chose {design.text()}, {chosen['area_um2']:.0f} um^2, margin left "
          f"{chosen['left'] * 1e3:.1f} mV ({'meets' if qualified else 'misses'} the rule)", flush=True)

    # the paper's circuit, the chosen design's inputs with CP, and the decoder at its line loads
    unit = scaled_unit(design.unit, design.scale)
    tasks = {f"window {corner}": (window_job, (folder / f"window_{corner}", corner, unit)) for corner in CORNERS}
    tasks["capacitance chosen"] = (capacitance_job, (folder / "capacitance_chosen", design.unit, design.scale))
    results.update(check_outcomes(studies.run_tasks(tasks, workers, "sizing"), "the window runs"))
    chosen["capacitance"] = capacitance = results["capacitance chosen"]
    loads = [LINE_WIRE_FF + MODULES_ON_LINE * capacitance[f"D{line}"] * 1e15 for line in range(Q + 1)]
    decoder = studies.decoder_delays(loads, workers=workers, cp_high_ns=DECODER_HIGH_NS)

    # fit the devices and read the inverters
    fits = {corner: fit_devices(devices[corner], corner) for corner in LOCKED}
    inverters = {(corner, ratio): squarelaw.unity_gain_points(devices[corner]["vin"], devices[corner]["inverter"][ratio])
                 for corner in CORNERS for ratio in RATIOS}
    sweep, ratio = ratio_sweep(devices, fits, inverters, unit)
    window_table, one_width = windows(results, inverters, ratio, unit)
    study = {
        "design": design, "unit": unit, "devices": module_devices(design), "site_width": site, "row_height": row,
        "rows": rows, "chosen": chosen, "qualified": qualified, "unit_rows": unit_rows, "kept": kept,
        "limits": limits, "fits": fits, "inverters": inverters, "relations": relations(devices, fits, inverters, unit),
        "sweep": sweep, "ratio": ratio, "windows": window_table, "one_width": one_width,
        "decoder": decoder, "loads": loads,
        "margin_bound": spec_bound("threshold_margin", "min") * 1e-3,
        "current_bound": spec_bound("static_current", "max") * 1e-6,
        "samples": SAMPLES, "seconds": clock.monotonic() - started, "workers": workers, **(flags or {}),
    }

    # write the report and the sizes
    doc.write_text(sizing_report.render(study))
    sizes.write_text(sizes_text(design, study["devices"]))
    print(f"sizing: wrote {doc} and {sizes} in {study['seconds']:.0f} s", flush=True)
    return study

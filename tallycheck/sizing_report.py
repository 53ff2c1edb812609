"""Sizing study report in reStructuredText."""

import math

from tallycheck import sizing, studies

COMMAND = "python3 -m tallycheck sizing"

# Table 3 of the checker paper (1 um process), rows as the converted text gives them
PAPER_ROWS = (
    ("pm_0, pm_1, pm_iest", "10/2"),
    ("pm_2", "22/2"),
    ("pm_3", "16/1"),
    ("pm_4", "22/1"),
    ("pm_5", "26/1"),
    ("pm_6", "32/1"),
    ("pm_7", "38/1"),
    ("pm_8", "42/1"),
    ("nm_i", "2/1"),
    ("pmos of INV_0 to INV_2", "4/1"),
    ("nmos of INV_0 to INV_2", "2/1"),
)
PAPER_NFET = 2.0


def corner_name(corner):
    return studies.corner_name(*sizing.CORNERS[corner])


def corners_text(corners):
    names = [corner_name(corner) for corner in corners]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source(corners):
    return f"{COMMAND}, {corners_text(corners)}"


def paragraph(*sentences):
    return [" ".join(sentences), ""]


def heading(title, underline):
    return [title, underline * len(title), ""]


def table(title, header, rows, corners):
    """A list-table whose caption names the run and the corners that made it."""
    lines = [f".. list-table:: {title} ({source(corners)})", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def millivolts(value):
    if math.isinf(value):
        return "none" if value < 0 else "no bound"
    return f"{value * 1e3:.1f}"


def bound(value):
    return "none" if math.isinf(value) else f"{value:.2f}"


def interval(low, high, digits=2):
    if math.isinf(low):
        return "none in the sweep"
    upper = "no bound" if math.isinf(high) else f"{high:.{digits}f}"
    text = f"{low:.{digits}f} to {upper}"
    return text + " (empty)" if low > high else text


def state_text(state):
    m, i_pin, w = state
    return f"m = {m}, I = {i_pin}, W = {w}"


def met(value, limit, larger=True):
    good = value >= limit if larger else value <= limit
    return "met" if good else "missed"


def render(study):
    lines = heading("Sizing of the threshold module", "=")
    lines += [f".. Written by {COMMAND} (tallycheck/sizing.py and tallycheck/sizing_report.py).",
              "   Run the study again rather than editing this page.", ""]
    for section in (summary, design_section, unit_section, space_section, chosen_section, current_section,
                    capacitance_section, delay_section, stuck_section, device_section, relation_section,
                    bound_section, window_section, paper_section, sizes_section):
        lines += section(study)
    return "\n".join(lines).rstrip() + "\n"


def kilo(value):
    return f"{value:.0f}"


def design_label(design):
    return f"nfet L {design.unit.n_length:g}, network x{design.scale:g}, comparator x{design.area:g}"


def delay_text(value):
    return "not settled" if math.isinf(value) else f"{value * 1e9:.2f}"


def overdrive_text(value):
    return "none in the sweep" if math.isinf(value) else f"{value * 1e3:.2f} mV"


def summary(study):
    chosen, design = study["chosen"], study["design"]
    corners = chosen["corners"]
    tightest = min(corners, key=lambda corner: corners[corner]["left"])
    least = min(corners, key=lambda corner: corners[corner]["in_sigma"])
    static = max(corners[corner]["static"] for corner in corners)
    idle = max(corners[corner]["idle"] for corner in corners)
    size = chosen["size"]
    lines = paragraph(
        "The threshold module pulls its node N up through the pfet pm_m of the one low select line Dm and down",
        "through one nfet unit for each data bit that is high, and a comparator reads N against a replica node R",
        "made of whole pull-up units against pull-down units.",
        "This study chooses the unit, the size of the network's devices and the size of the comparator, so that",
        f"the least margin of N against R, less the comparator's mean offset where it works against it, is at least",
        f"{sizing.SIGMA_TARGET} sigma of the paired decision plus the residual overdrive V_res at",
        f"{corners_text(sizing.RULE_CORNERS)}.",
        "It also recomputes relation (3) of the checker paper for SKY130 and shows why the paper's inverter is not",
        "used.")
    lines += paragraph(
        f"You can repeat the study with ``make sizing`` or ``{COMMAND}``, which writes this page and the sizes",
        "file xschem/tc_bthr7_1_sizes.toml.",
        f"The run that wrote this page took {study['seconds']:.0f} s on {study['workers']} workers.",
        "``--resume`` repeats only the verdict delays and what follows them, on the device, network and comparator",
        "runs that an earlier full run kept in build/sizing, and ``--reuse`` also reads the delay runs there whose",
        "decks have not changed.",
        f"This page was written by {'a run with --reuse' if study.get('reuse') else 'a run with --resume' if study.get('resumed') else 'a full run'}.",
        "Each part runs in its own ngspice process on one thread, with the kit's combined models, and every table",
        "names the corners that it comes from.")
    verdict = "meets the rule at every corner" if chosen["meets"] else "misses the rule"
    rows = [
        ["chosen design", f"{design.text()} ({verdict})"],
        ["block", f"{size['rows']} rows by {size['sites']} sites, {size['width_um']:.2f} by {size['height_um']:.2f} um, "
                  f"{size['area_um2']:.0f} um^2"],
        ["margin left over the rule", f"{millivolts(corners[tightest]['left'])} mV at {corner_name(tightest)}"
                                      if math.isfinite(corners[tightest]["left"]) else "none, V_res was not found"],
        ["least margin in sigma", f"{corners[least]['in_sigma']:.2f} at {corner_name(least)}"],
        ["V_res", f"{overdrive_text(chosen['v_res'])} at {corner_name(chosen['slowest'])}, for a verdict within "
                  f"{sizing.MATCHED_DELAY_NS:g} ns"],
        ["largest static current with CP high", f"{static * 1e6:.0f} uA, against the specification's stretch bound "
                                                f"of {study['current_bound'] * 1e6:.0f} uA "
                                                f"({met(static, study['current_bound'], larger=False)})"],
        ["largest current with CP low", f"{idle * 1e9:.2f} nA"],
        ["least margin of N against R", f"{millivolts(min(corners[corner]['margin'] for corner in corners))} mV, "
                                        f"against the stretch bound of {millivolts(study['margin_bound'])} mV"],
    ]
    return lines + table("Result", ["Figure", "Value"], rows, sizing.RULE_CORNERS)


def design_section(study):
    lines = heading("The module", "-")
    lines += paragraph(
        "pm_m is m - 0.5 pfet units, drawn as m - 1 whole fingers and one half finger of half the width.",
        "pm_0 is a half finger and pm_I one whole finger, and nm_0 to nm_7 are nfet units.",
        f"R is {sizing.REPLICA_UNITS} whole fingers against {sizing.REPLICA_UNITS} nfet units, so R sits where N sits at",
        "a pull-down to pull-up ratio of one.",
        "N is above R while W is below the threshold m + 1 - I, and below R once W reaches it.",
        "Larger designs draw every network device with its W and L multiplied by the same factor, so each unit",
        "keeps its current and the module keeps one device, and one drain contact, for each nm_i.")
    lines += paragraph(
        "CP switches the module.",
        "The replica's nfets take CP on their gates, and pm_I is driven by PI = NAND(CP, not I), so that no",
        "pull-up conducts while CP is low, when every D is high.",
        "The comparator is a pfet pair with an nfet mirror load, a second stage and an inverter to Q.",
        "The second stage's nfet has twice the W/L of a mirror device at its length and its pfet matches the tail",
        "device, so that at N = R the first stage's output sits at the mirror's level, which designs its systematic",
        "offset out.",
        "CP turns the bias branch on.",
        "While CP is low the bias node sits at VPWR, the second stage's output is pulled low so that Q is high, and",
        "the first stage's two outputs are shorted, so that each evaluation starts from a balanced stage.",
        f"The pair and mirror are drawn {', '.join(f'{area:g}' for area in sizing.AREAS)} times the area of the first",
        "design, with their W/L kept.")
    return lines


def unit_section(study):
    limits = study["limits"]
    lines = heading("The unit", "-")
    lines += paragraph(
        f"The units keep the pfet at {sizing.UNIT_PFET[0]:g}/{sizing.UNIT_PFET[1]:g} um and the nfet at "
        f"W = {sizing.UNIT_NFET_WIDTH:g} um, and",
        "vary the nfet's length, which moves R.",
        f"A unit is kept for the search when R stays at or above {sizing.R_FLOOR:g} V at every corner, clear of",
        "0.2 V at the lowest, and inside the comparator's input range at every corner.",
        "The range ends where the comparator's tail current has fallen to",
        f"{sizing.RANGE_SHARE:.0%} of its largest as the common mode rises.",
        "Where no unit keeps both, the one with the highest least R among those inside the range is kept.")
    header = ["Unit"] + [f"R {corner} V" for corner in sizing.CORNERS] + ["kept"]
    rows = []
    for row in study["unit_rows"]:
        rows.append([f"nfet L {row['unit'].n_length:g}"] + [f"{row['replica'][corner]:.3f}" for corner in sizing.CORNERS]
                    + ["yes" if row["unit"] in study["kept"] else "no"])
    rows.append(["range ends"] + [f"{limits[corner]:.3f}" for corner in sizing.CORNERS] + [""])
    return lines + table("R of each unit at one times and the comparator's input range", header, rows,
                         sizing.CORNERS)


def space_section(study):
    lines = heading("The design space", "-")
    lines += paragraph(
        "Every kept unit is run at every network scale with a comparator of every area.",
        "The margin left is the least margin less the adverse mean offset, less",
        f"{sizing.SIGMA_TARGET} sigma of the paired decision and V_res, at the corner where that is least.",
        f"The block is counted by tallycheck/floorplan.py from the devices, and the chosen design is the smallest",
        f"that meets the rule at every corner within {sizing.AREA_LIMIT:g} um^2, or, if none does, the one with",
        "the most margin left.",
        "Delays are the slowest verdict at tt and ss, from CP rising or from Dm falling, nominal and at the rule's",
        f"bound, and capacitances are those of each input at {corner_name(sizing.CAPACITANCE_CORNER)} (the largest of",
        "the X inputs).")
    header = ["Candidate", "block", "um^2", "least sigma", "left mV", "at", "V_res", "static uA", "CP low nA",
              "D0 to D7 fF", "X fF", "CP fF",
              "delay tt ns", "delay ss ns", "bound tt ns", "bound ss ns", "Note"]
    rows = []
    for row in study["rows"]:
        corners = row["corners"]
        least = min(corners, key=lambda corner: corners[corner]["in_sigma"])
        tightest = min(corners, key=lambda corner: corners[corner]["left"])
        nominal = {corner: max(each["delay"] for each in row["delays"][corner]["nominal"].values())
                   for corner in sizing.LOCKED}
        note = "chosen" if row is study["chosen"] else ("meets" if row["meets"] else "")
        rows.append([design_label(row["design"]), f"{row['size']['rows']} x {row['size']['sites']}",
                     kilo(row["area_um2"]), f"{corners[least]['in_sigma']:.2f}", millivolts(row["left"]),
                     tightest if math.isfinite(row["left"]) else "",
                     overdrive_text(row["v_res"]), kilo(max(corners[c]["static"] for c in corners) * 1e6),
                     f"{max(corners[c]['idle'] for c in corners) * 1e9:.2f}",
                     " ".join(f"{row['capacitance'][f'D{line}'] * 1e15:.1f}" for line in range(sizing.Q + 1)),
                     f"{max(row['capacitance'][f'X{bit}'] for bit in range(1, sizing.Q + 1)) * 1e15:.1f}",
                     f"{row['capacitance']['CP'] * 1e15:.1f}",
                     delay_text(nominal["tt"]), delay_text(nominal["ss"]), delay_text(row["bound"]["tt"]),
                     delay_text(row["bound"]["ss"]), note])
    lines += table("Every candidate", header, rows, sizing.RULE_CORNERS)
    lines += paragraph(
        "The least margin in sigma of every candidate at each corner follows, with the margin left over",
        f"{sizing.SIGMA_TARGET} sigma alone and over the whole rule, as sigma / mV / mV.")
    rows = []
    for row in study["rows"]:
        rows.append([design_label(row["design"])]
                    + [f"{row['corners'][corner]['in_sigma']:.2f} / "
                       f"{millivolts(row['corners'][corner]['left_without_residual'])} / "
                       f"{millivolts(row['corners'][corner]['left'])}"
                       for corner in sizing.RULE_CORNERS])
    return lines + table("Every candidate at each corner", ["Candidate"] + list(sizing.RULE_CORNERS), rows,
                         sizing.RULE_CORNERS)


def chosen_section(study):
    chosen = study["chosen"]
    lines = heading("Margins of the chosen design", "-")
    lines += paragraph(
        f"{study['samples']} copies of the network and {study['samples']} copies of the comparator, each device with",
        "its own mismatch from the kit's _mm corners and a fixed seed for each corner, are paired copy for copy.",
        "For each state beside a threshold the decision variable is the distance of N - R from the copy's offset,",
        "on the side that the state asks for.",
        "The comparator's offsets are taken at the replica level of the unit at one times.",
        "The table gives the state of least margin in sigma at each corner, with the sigma of N - R, the sigma of",
        "the offset and their root sum of squares beside the paired sigma, and the wrong decisions over every",
        "state and copy.")
    header = ["Corner", "state", "margin mV", "offset mean mV", "paired sigma mV", "sigma N - R mV",
              "sigma offset mV", "root sum of squares mV", "in sigma", "left over the rule mV", "wrong decisions"]
    rows = []
    for corner in sizing.RULE_CORNERS:
        found = chosen["corners"][corner]
        state = found["least_state"]
        rows.append([corner_name(corner), state_text(found["least"]), millivolts(state["margin"]),
                     f"{found['offset_mean'] * 1e3:.2f}", f"{state['sigma'] * 1e3:.2f}",
                     f"{state['sigma_network'] * 1e3:.2f}", f"{state['sigma_offset'] * 1e3:.2f}",
                     f"{state['rss'] * 1e3:.2f}", f"{found['in_sigma']:.2f}", millivolts(found["left"]),
                     f"{found['wrong']} of {found['decisions']}"])
    return lines + table("Least margin in sigma of the chosen design", header, rows, sizing.RULE_CORNERS)


def current_section(study):
    chosen = study["chosen"]
    lines = heading("Static current", "-")
    lines += paragraph(
        "While CP is high the module draws static current whenever a pull-up and a pull-down conduct, and in the",
        "replica and the comparator.",
        "The table gives the largest over the legal inputs of each data weight W, and the largest with CP low",
        "over every X low or high and either I, which is leakage.",
        "The comparator's share is the mean over its mismatch copies.")
    rows = []
    for w in range(sizing.Q + 1):
        rows.append([str(w)] + [kilo(chosen["static_rows"][corner][w] * 1e6) for corner in sizing.RULE_CORNERS])
    rows.append(["CP low, nA"] + [f"{chosen['corners'][corner]['idle'] * 1e9:.2f}" for corner in sizing.RULE_CORNERS])
    return lines + table("Static current in uA of the chosen design by data weight",
                         ["W"] + list(sizing.RULE_CORNERS), rows, sizing.RULE_CORNERS)


def capacitance_section(study):
    chosen = study["chosen"]
    lines = heading("Input capacitance", "-")
    lines += paragraph(
        f"At {corner_name(sizing.CAPACITANCE_CORNER)} each D line falls in turn with every X low and the I pin high,",
        "then each X rises with D7 low, and CP rises with every D high.",
        "The capacitance is the charge that the input's source delivers over its edge and the settling after it,",
        "over VDD.")
    estimate = sizing.line_gate_estimate(study["devices"], sizing.Q)
    lines += paragraph(
        f"As a hand check, the pfets on D7 have {estimate / sizing.OXIDE_PERMITTIVITY * sizing.PFET_TOX * 1e12:.2f}",
        f"um^2 of gate, which at Cox for the kit's {sizing.PFET_TOX * 1e9:g} nm oxide is {estimate * 1e15:.1f} fF.",
        f"The {chosen['capacitance']['D7'] * 1e15:.1f} fF measured is less, because each device is off for part of",
        "the swing.")
    rows = [[name, f"{value * 1e15:.1f}"] for name, value in chosen["capacitance"].items()]
    return lines + table("Input capacitance of the chosen design in fF", ["Input", "fF"], rows,
                         [sizing.CAPACITANCE_CORNER])


def delay_section(study):
    chosen = study["chosen"]
    lines = heading("Verdict delay", "-")
    lines += paragraph(
        "The delay run takes the states of the slowest verdicts in turn, each from the precharge state (CP low,",
        f"every D high, X and I set for {sizing.PRECHARGE_NS:g} ns).",
        f"Once Dm falls with CP still low and CP rises {sizing.CP_LEAD_NS:g} ns later, and once CP rises first and",
        f"Dm falls {sizing.CP_LEAD_NS:g} ns later.",
        f"Q drives {sizing.Q_LOAD_FF} fF, and the delay runs from CP or Dm passing 50% to the last pass of Q through 50%.",
        "Copies of the module with an offset between N and the comparator leave each overdrive of the sweep at the",
        "corner's state of least margin where Q must be high, and at the one where Q must be low.",
        f"V_res is the least overdrive at which both verdicts settle within {sizing.MATCHED_DELAY_NS:g} ns at",
        f"{corners_text(sizing.SLOW_CORNERS)}, taken at the corner that needs more, and a module at the rule's",
        "bound is one with V_res left on the slower side.")
    rows = []
    for corner in sizing.DELAY_CORNERS:
        figures = chosen["delays"][corner]
        rows.append([corner_name(corner), delay_text(figures["nominal"]["cp"]["delay"]),
                     state_text(figures["nominal"]["cp"]["state"]), delay_text(figures["nominal"]["dm"]["delay"]),
                     state_text(figures["nominal"]["dm"]["state"]),
                     delay_text(chosen["bound"][corner])])
    lines += table("Slowest verdict of the chosen design in ns",
                   ["Corner", "from CP", "state", "from Dm", "state", "at the rule's bound"], rows, sizing.DELAY_CORNERS)
    header = ["Overdrive mV"]
    for corner in sizing.DELAY_CORNERS:
        for direction in sizing.SIDES:
            state = chosen["delays"][corner]["sides"][direction]["state"]
            header.append(f"{corner}, Q {'high' if direction > 0 else 'low'}, {state_text(state)}")
    rows = []
    for index, overdrive in enumerate(sizing.OVERDRIVES):
        rows.append([f"{overdrive * 1e3:g}"] + [delay_text(chosen["delays"][corner]["sides"][direction]["sweep"][index][1])
                                                for corner in sizing.DELAY_CORNERS for direction in sizing.SIDES])
    lines += table("Verdict delay in ns against the overdrive at the states of least margin", header, rows,
                   sizing.DELAY_CORNERS)
    decoder = study["decoder"]
    lines += paragraph(
        "The decoder's evaluation delay at the chosen module's line loads comes from the decoder bench",
        "(benches/decoder_load.sp, the function behind python3 -m tallycheck decoder-load), with",
        f"{sizing.LINE_WIRE_FF:g} fF of wire and {sizing.MODULES_ON_LINE} modules on each line.")
    rows = []
    for line in range(sizing.Q + 1):
        cells = [f"D{line}", f"{study['loads'][line]:.1f}"]
        for point, found in decoder.items():
            cells += [f"{found['delay'][line] * 1e12:.0f}", f"{found['precharge'][line] * 1e12:.0f}"]
        rows.append(cells)
    header = ["Line", "load fF"]
    for point in decoder:
        header += [f"evaluation ps {studies.corner_name(*point)}", f"precharge ps {studies.corner_name(*point)}"]
    return lines + table("The decoder at the chosen module's line loads", header, rows, sizing.LOCKED)


def stuck_section(study):
    chosen = study["chosen"]
    lines = heading("Select lines stuck high", "-")
    lines += paragraph(
        "A select line stuck high (Appendix A.1, item 2, of the checker paper) or a stuck-on pull-up of a line",
        "leaves every D high while CP is high.",
        "With the I pin low and W = 1, pm_I meets one pull-down unit, which is R's own ratio, so N sits on R and the",
        "comparator's offset decides.",
        "With the I pin high and W = 0 no device drives N, and the operating point below is set by leakage, which a",
        "floating N reaches only over a time that this study does not run.")
    rows = []
    for state in sizing.stuck_states():
        for corner in sizing.RULE_CORNERS:
            difference, high = chosen["stuck"][corner][state]
            rows.append([f"I = {state[1]}, W = {state[2]}", corner_name(corner), f"{difference * 1e3:.2f}",
                         "high" if high else "low"])
    return lines + table("Every D high on the nominal chosen design", ["State", "Corner", "N - R mV", "Q"], rows,
                         sizing.RULE_CORNERS)


def device_section(study):
    low, high = sizing.FIT_WINDOW
    fits = study["fits"]["tt"].values()
    kp_spread = max(abs(found["linear"][0] / found["saturation"][0] - 1) for found in fits)
    vt_spread = max(abs(found["linear"][1] - found["saturation"][1]) for found in fits)
    lines = heading("Device parameters", "-")
    lines += paragraph(
        f"KP and Vt come from DC sweeps of nfet_01v8 and pfet_01v8 at W = {sizing.SWEEP_WIDTH:g} um and every length",
        "that a candidate unit uses.",
        "Voltages and currents are taken as magnitudes.",
        "The square-law fit draws a line through the square root of the drain current against Vgs, with Vds at VDD",
        f"and Vgs from {low:g} VDD to {high:g} VDD.",
        f"The second method fits the linear region at a Vds of {sizing.LINEAR_VDS * 1e3:g} mV, from the tangent at",
        "the largest transconductance.",
        "KP is in uA/V^2 and Vt in V, the pfet's with its sign.",
        "Relations (3) and (4) use both devices at full gate drive, so the full-drive fit is the one they take.",
        "Its Vt is an effective parameter of the square law at full drive, not the device's threshold, so the",
        f"constant-current threshold, the Vgs at which the same sweep carries {sizing.THRESHOLD_CURRENT * 1e9:g} nA",
        "times W/L, is printed beside it.",
        f"At {corner_name('tt')} the two methods differ by up to {kp_spread:.0%} in KP and {vt_spread * 1e3:.0f} mV in",
        "Vt, where velocity saturation and the loss of mobility take the devices away from the square law.")
    for corner in sizing.LOCKED:
        fits = study["fits"][corner]
        rows = []
        for kind in ("nfet", "pfet"):
            for length in sizing.sweep_lengths():
                found = fits[(kind, length)]
                rows.append([kind, f"{length:g}", f"{found['saturation'][0] * 1e6:.1f}",
                             f"{found['saturation'][1]:.3f}", f"{found['constant_current']:.3f}",
                             f"{found['linear'][0] * 1e6:.1f}", f"{found['linear'][1]:.3f}"])
        lines += table(f"KP and Vt at {corner_name(corner)}",
                       ["Device", "L um", "KP full drive", "effective Vt full drive", "constant-current threshold",
                        "KP linear", "Vt linear"], rows, [corner])

    lines += paragraph(
        "V_ILMAX and V_IHMIN are the two points of unity gain of an inverter of the paper's kind, whose pfet has",
        f"{sizing.PAPER_RATIO} times the aspect ratio of its nfet, as in Table 3 of the checker paper.",
        f"Here it is drawn at L = {sizing.INVERTER_LENGTH:g} um with a {sizing.INVERTER_NFET:g} um nfet.")
    rows = [[corner_name(corner), f"{study['inverters'][(corner, sizing.PAPER_RATIO)][0]:.3f}",
             f"{study['inverters'][(corner, sizing.PAPER_RATIO)][1]:.3f}"] for corner in sizing.LOCKED]
    return lines + table("Unity-gain points of the paper's inverter", ["Corner", "V_ILMAX V", "V_IHMIN V"], rows,
                         sizing.LOCKED)


def relation_section(study):
    unit, relations = study["unit"], study["relations"]
    pull_ups, pm_i = relations["pull_ups"], relations["pm_i"]
    lines = heading("Relations (3) and (4)", "-")
    lines += paragraph(
        "C_H and C_L follow Section 2 of the checker paper, with the square-law KP and Vt above at the lengths of",
        f"the chosen unit (pfet {unit.p_length:g} um, nfet {unit.n_length:g} um) and the unity-gain points of the",
        "paper's inverter.",
        "The intervals of relation (3) are ratios of a pull-up's aspect to the aspect of one pull-down unit.",
        f"They are also given as pfet widths at L = {unit.p_length:g} um against the chosen nfet unit.",
        "nm_0 is counted in the D0 row, so that row has the interval of row 1.",
        "The design's own pull-up is beside each row, m - 1 whole fingers and one half finger for pm_m.")
    rows = []
    for corner in sizing.LOCKED:
        found = relations["corners"][corner]
        note = " (past VDD - Vtn)" if found["v_ih"] > sizing.CORNERS[corner][2] - found["vt_n"] else ""
        rows.append([corner_name(corner), f"{found['c_high']:.3f}", f"{found['c_low']:.3f}",
                     bound(found["k_bound"]) + note])
    lines += table("C_H, C_L and the bound on k", ["Corner", "C_H", "C_L", "bound on k"], rows, sizing.LOCKED)

    header = ["Row"] + [f"ratio {corner}" for corner in sizing.LOCKED] \
        + [f"width {corner} um" for corner in sizing.LOCKED] + ["design ratio", "design width um"]
    rows = []
    for row in range(sizing.Q + 1):
        ranges = [relations["corners"][corner]["relation3"][row] for corner in sizing.LOCKED]
        rows.append([f"pm_{row}"] + [interval(low, high) for _, low, high in ranges]
                    + [interval(sizing.width_of(low, unit), sizing.width_of(high, unit)) for _, low, high in ranges]
                    + [f"{pull_ups[row]:.2f}", f"{sizing.width_of(pull_ups[row], unit):.2f}"])
    lines += table("Relation (3) beside the design", header, rows, sizing.LOCKED)

    lines += paragraph(
        "Relation (4) bounds pm_I for every row, given the design's pm_m.",
        "Row 0 counts nm_0, and row 7 has no upper bound, because there is no eighth data bit.",
        "pm_I must lie in every row's interval at once.")
    rows = []
    for row in range(sizing.Q + 1):
        rows.append([f"pm_{row}"] + [interval(*relations["corners"][corner]["relation4"][row][1:])
                                     for corner in sizing.LOCKED])
    rows.append(["every row"] + [interval(*relations["corners"][corner]["pm_i"]) for corner in sizing.LOCKED])
    rows.append(["design pm_I"] + [f"{pm_i:.2f}" for _ in sizing.LOCKED])
    return lines + table("Relation (4) for pm_I, as ratios", ["Row"] + [corner_name(corner) for corner in sizing.LOCKED],
                         rows, sizing.LOCKED)


def bound_section(study):
    sweep, ratio = study["sweep"], study["ratio"]
    relations = study["relations"]["corners"]
    checks = " and ".join(f"{bound(relations[corner]['k_bound'])} at {corner_name(corner)}"
                          for corner in sizing.LOCKED)
    passing = [corner for corner in sizing.LOCKED if relations[corner]["k_bound"] >= sizing.Q]
    verdict = ("k = 7 is within it at both" if len(passing) == len(sizing.LOCKED) else
               f"k = 7 is within it only at {corners_text(passing)}" if passing else "k = 7 is beyond it at both")
    lines = heading("The bound on k", "-")
    lines += paragraph(
        "Section 2 of the checker paper bounds k by V_ILMAX and V_IHMIN.",
        f"With the paper's inverter the square-law bound is {checks}, so {verdict}.",
        "The paper raises the bound by raising the inverter's switching point, which the table below does through",
        "the inverter's pfet to nfet ratio.",
        "The square-law bound assumes a saturated pull-up and an nfet in its linear region.",
        "The simulated bound takes C_H and C_L from the output curves of the chosen units at V_IHMIN and V_ILMAX",
        "instead.",
        "Where V_IHMIN passes VDD - Vtn the square law does not hold at all.")
    rows = []
    for each in sizing.RATIOS:
        cells = [f"{each:g}"]
        for corner in sizing.LOCKED:
            found = sweep[(corner, each)]
            note = " (past VDD - Vtn)" if found["past_linear"] else ""
            cells += [f"{found['v_il']:.3f}", f"{found['v_ih']:.3f}", bound(found["square_law"]) + note,
                      bound(found["simulated"])]
        rows.append(cells)
    header = ["Ratio"]
    for corner in sizing.LOCKED:
        header += [f"V_ILMAX {corner}", f"V_IHMIN {corner}", f"square law {corner}", f"simulated {corner}"]
    lines += table("Bound on k against the inverter ratio", header, rows, sizing.LOCKED)
    best = min(sweep[(corner, ratio)]["simulated"] for corner in sizing.LOCKED)
    later = [each for each in sizing.RATIOS if each >= ratio]
    rising = all(sweep[(corner, after)]["square_law"] >= sweep[(corner, before)]["square_law"]
                 for corner in sizing.LOCKED for before, after in zip(later, later[1:]))
    square_law = ("while the square-law bound keeps rising" if rising else
                  "and the square-law bound does not rise throughout either")
    return lines + paragraph(
        f"The simulated bound at the worse locked corner is largest at a ratio of {ratio:g}, where it is {best:.2f}.",
        f"Raising the switching point further stops helping, {square_law}.",
        "The window below uses the inverter of that ratio.")


def window_section(study):
    unit, found = study["unit"], study["windows"]
    first, last, step = sizing.WINDOW_SWEEP
    lines = heading("The pm_7 window of the paper's circuit", "-")
    lines += paragraph(
        f"The paper's circuit at threshold 7 is pm_7 (L = {unit.p_length:g} um, gate low) against seven nfet units",
        f"({unit.n_width:g}/{unit.n_length:g} um), six or seven of them on, read by the inverter of ratio "
        f"{study['ratio']:g}.",
        "pm_7 must hold N at V_IHMIN or above with six on and at V_ILMAX or below with seven on.",
        f"ngspice solves every width from {first:g} to {last:g} whole fingers in steps of {step:g}, and the",
        "edges are interpolated.")
    rows = []
    for corner in sizing.CORNERS:
        each = found[corner]
        rows.append([corner_name(corner), f"{each['v_il']:.3f}", f"{each['v_ih']:.3f}",
                     interval(each["low"], each["high"], 3),
                     interval(each["low"] / unit.p_width, each["high"] / unit.p_width, 3)])
    lines += table("pm_7 window", ["Corner", "V_ILMAX V", "V_IHMIN V", "pm_7 um", "whole fingers"], rows,
                   sizing.CORNERS)
    serves = "One width serves" if study["one_width"] else "No width serves"
    return lines + paragraph(
        f"{serves} both {corners_text(sizing.LOCKED)}.",
        "The window follows the strength of the pull-up against the pull-down, which process and temperature",
        "move by more than the window is wide.",
        "The replica design compares N with a node made of the same devices, so that its threshold follows them.")


def paper_section(study):
    pull_ups, pm_i = study["relations"]["pull_ups"], study["relations"]["pm_i"]
    lines = heading("Table 3 of the checker paper", "-")
    lines += paragraph(
        "The paper's sizes for its 1 um process are printed for comparison only.",
        "The table was converted from the published layout, and its row names are as that text gives them.",
        "pm_iest is the transistor test of Fig. 9, which the text sizes equal to pm_1, and the converted text",
        "writes pm_1 for pm_I in relation (4) as well.",
        f"The ratio is a pull-up's W/L over that of the paper's nm_i ({PAPER_NFET:g}/1), and the design's column",
        "gives the same ratio for the chosen unit.")
    design = {"pm_0, pm_1, pm_iest": f"{pull_ups[0]:.2f} (pm_0 and pm_1), {pm_i:.2f} (pm_I)"}
    design.update({f"pm_{row}": f"{pull_ups[row]:.2f}" for row in range(2, sizing.Q + 1)})
    rows = []
    for name, size in PAPER_ROWS:
        width, length = (float(part) for part in size.split("/"))
        ratio = f"{width / length / PAPER_NFET:.2f}" if name.startswith("pm_") else ""
        rows.append([name, size, ratio, design.get(name, "")])
    return lines + table("Table 3 of the checker paper beside the design",
                         ["Transistor", "W/L", "ratio", "design ratio"], rows, sizing.CORNERS)


def sizes_section(study):
    return heading("The sizes file", "-") + paragraph(
        "xschem/tc_bthr7_1_sizes.toml, written by the same run, holds the chosen unit and every device of the",
        "module with its nets, W and L.",
        "The schematic of tc_bthr7_1 is held to it by a test.")

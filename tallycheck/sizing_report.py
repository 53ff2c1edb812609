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
    return f"{value * 1e3:.1f}"


def bound(value):
    return "none" if math.isinf(value) else f"{value:.2f}"


def interval(low, high, digits=2):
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
    for section in (summary, device_section, relation_section, bound_section, window_section, replica_section,
                    margin_section, mismatch_section, stuck_section, current_section, paper_section, sizes_section):
        lines += section(study)
    return "\n".join(lines).rstrip() + "\n"


def least_in_sigma(study):
    spread = study["mismatch"]
    corner = min(sizing.MISMATCH_CORNERS, key=lambda each: spread[each]["states"][spread[each]["least"]]["in_sigma"])
    return corner, spread[corner]["states"][spread[corner]["least"]]["in_sigma"]


def summary(study):
    unit, margins = study["unit"], study["margins"]
    worst = min(sizing.CORNERS, key=lambda corner: margins[corner]["table"]["worst"][0])
    least = margins[worst]["table"]["worst"][0]
    loosest, in_sigma = least_in_sigma(study)
    supply = max(margins[corner]["supply"] for corner in sizing.CORNERS)
    slowest = max(sizing.LOCKED, key=lambda corner: study["delays"][(corner, sizing.BIAS_LENGTHS[0])]["delay"])
    delay = study["delays"][(slowest, sizing.BIAS_LENGTHS[0])]["delay"]
    lines = paragraph(
        "The threshold module pulls its node N up through the pfet pm_m of the one low select line Dm and down",
        "through one nfet unit for each data bit that is high.",
        "Section 2 of \"New efficient totally self-checking Berger code checkers\" sizes the pull-ups by relation (3),",
        "so that an inverter reads N.",
        "This study recomputes that sizing for SKY130, finds whether one pm_7 serves both locked corners with that",
        "inverter, and sizes the replica design that the module uses instead.",
        "There a static comparator reads N against a replica node R, made of whole pull-up units against pull-down",
        "units.")
    lines += paragraph(
        f"You can repeat the study with ``make sizing`` or ``{COMMAND}``, which writes this page and the sizes",
        "file xschem/tc_bthr7_1_sizes.toml.",
        f"The run that wrote this page took {study['seconds']:.0f} s on {study['workers']} workers.",
        "Each part runs in its own ngspice process on one thread, with the kit's combined models, and every table",
        "names the corners that it comes from.",
        "The result for the chosen unit is below.")
    rows = [
        ["chosen unit", unit.text()],
        ["least margin of N against R", f"{millivolts(least)} mV at {corner_name(worst)}, against the specification's "
                                        f"stretch bound of {millivolts(study['margin_bound'])} mV "
                                        f"({met(least, study['margin_bound'])})"],
        ["least margin in sigma", f"{in_sigma:.2f} at {corner_name(loosest)}, against the target of "
                                  f"{sizing.SIGMA_TARGET} ({met(in_sigma, sizing.SIGMA_TARGET)})"],
        ["largest static current", f"{supply * 1e6:.0f} uA, against the specification's stretch bound of "
                                   f"{study['current_bound'] * 1e6:.0f} uA "
                                   f"({met(supply, study['current_bound'], larger=False)})"],
        ["slowest verdict", f"{delay * 1e9:.2f} ns from Dm passing 50% to the last pass of Q through 50%, at "
                            f"{corner_name(slowest)}"],
        [f"one pm_7 for both locked corners with the inverter of ratio {study['ratio']:g}",
         "yes" if study["one_width"] else "no"],
    ]
    return lines + table("Result", ["Figure", "Value"], rows, sizing.CORNERS)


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
        f"At {corner_name('tt')} the two methods differ by up to {kp_spread:.0%} in KP and {vt_spread * 1e3:.0f} mV in",
        "Vt, where velocity saturation and the loss of mobility take the devices away from the square law.")
    for corner in sizing.LOCKED:
        fits = study["fits"][corner]
        rows = []
        for kind in ("nfet", "pfet"):
            for length in sizing.sweep_lengths():
                found = fits[(kind, length)]
                rows.append([kind, f"{length:g}", f"{found['saturation'][0] * 1e6:.1f}",
                             f"{found['saturation'][1]:.3f}", f"{found['linear'][0] * 1e6:.1f}",
                             f"{found['linear'][1]:.3f}"])
        lines += table(f"KP and Vt at {corner_name(corner)}",
                       ["Device", "L um", "KP saturation", "Vt saturation", "KP linear", "Vt linear"], rows, [corner])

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


def replica_section(study):
    chosen, limits = study["chosen"], study["limits"]
    widths = sizing.row_widths(study["devices"])
    fingers = {kind: sum(1 for device in study["devices"] if device.kind == kind) for kind in ("pfet", "nfet")}
    lines = heading("The replica design", "-")
    lines += paragraph(
        "pm_m is m - 0.5 pfet units, drawn as m - 1 whole fingers and one half finger of half the width.",
        "pm_0 is a half finger and pm_I one whole finger, and nm_0 to nm_7 are nfet units.",
        f"R is {sizing.REPLICA_UNITS} whole fingers against {sizing.REPLICA_UNITS} nfet units, all on, so R sits where",
        "N sits at a pull-down to pull-up ratio of one.",
        "N is above R while W is below the threshold m + 1 - I, and below R once W reaches it.",
        "A pfet pair with a mirror load compares N with R, and an inverter drives Q, which is high while N is",
        "below R.",
        "The pair's tail is mirrored from a bias branch of a diode pfet and an nfet whose gate is tied to VPWR.")
    lines += paragraph(
        "Every candidate unit is screened at every corner from the output curves of its whole finger, half finger",
        "and nfet unit.",
        "They give N and R in all 128 legal states, with every off device taken as open.",
        f"A candidate must fit {sizing.MAX_SITES} sites, counted from its fingers at the row's contact and break",
        "pitches of layout/tc.tcl, with the comparator and both inverters beside them.",
        "It must also keep R inside the comparator's input range, which ends where the comparator's tail current",
        f"has fallen to {sizing.RANGE_SHARE:.0%} of its largest as the common mode rises.",
        "Of those, the unit with the largest least margin over the five corners is chosen.")
    rows = [[corner_name(corner), f"{limits[corner]:.3f}", f"{chosen['replica'][corner]:.3f}"]
            for corner in sizing.CORNERS]
    lines += table("Comparator input range and R of the chosen unit", ["Corner", "range ends V", "R V"], rows,
                   sizing.CORNERS)

    ranked = sorted(study["rows"], key=lambda row: -min(row["least"].values()))
    usable = [row for row in ranked if row["sites"] <= sizing.MAX_SITES and row["in_range"]]
    shown = ranked[:6] + [row for row in usable[:6] if row not in ranked[:6]]
    rows = []
    for row in shown:
        note = "chosen" if row is chosen else ("too wide" if row["sites"] > sizing.MAX_SITES else
                                               "R out of range" if not row["in_range"] else "")
        rows.append([row["unit"].text(), str(row["sites"]),
                     f"{min(row['replica'].values()):.2f} to {max(row['replica'].values()):.2f}",
                     millivolts(min(row["least"].values())), note])
    lines += table(f"Best of {len(study['rows'])} candidates, and the best that qualify",
                   ["Unit", "Sites", "R V", "least margin mV", "Note"], rows, sizing.CORNERS)
    return lines + paragraph(
        f"The chosen module has {fingers['pfet']} pfet and {fingers['nfet']} nfet fingers, which take",
        f"{widths['pfet']:.2f} um and {widths['nfet']:.2f} um of row, {chosen['sites']} sites of "
        f"{study['site_width']:g} um.",
        "The layout of the module decides its real width.")


def margin_section(study):
    margins = study["margins"]
    lines = heading("Margins", "~")
    lines += paragraph(
        "ngspice solves the whole module (network, INV_0 and comparator) at every legal input and corner.",
        "The least margin of a threshold setting is the least distance of N from R, on the side that the",
        "threshold asks for, over W from 0 to 7.",
        "The screen's least margin stands beside the module's, and every decision of Q is checked.",
        f"The specification's stretch bound on the margin is {millivolts(study['margin_bound'])} mV.")
    rows = []
    for m in range(sizing.Q + 1):
        for i_pin in (1, 0):
            cells = [str(m), str(i_pin), str(sizing.threshold(m, i_pin))]
            for corner in sizing.CORNERS:
                value, w = margins[corner]["table"]["least"][(m, i_pin)]
                cells.append(f"{millivolts(value)} (W = {w})")
            rows.append(cells)
    rows.append(["least", "", ""] + [millivolts(margins[corner]["table"]["worst"][0]) for corner in sizing.CORNERS])
    rows.append(["stretch bound", "", ""] + [met(margins[corner]["table"]["worst"][0], study["margin_bound"])
                                            for corner in sizing.CORNERS])
    rows.append(["screen", "", ""] + [millivolts(margins[corner]["screened"]) for corner in sizing.CORNERS])
    rows.append(["wrong Q", "", ""] + [str(len(margins[corner]["wrong"])) for corner in sizing.CORNERS])
    return lines + table("Least margin of N against R in mV", ["m", "I", "threshold"] + list(sizing.CORNERS), rows,
                         sizing.CORNERS)


def mismatch_section(study):
    spread = study["mismatch"]
    lines = heading("Mismatch", "~")
    lines += paragraph(
        f"{study['samples']} copies of the network, each device with its own mismatch from the kit's _mm corners, are",
        "solved at the states beside every threshold, where each setting's least margin lies.",
        f"{study['samples']} copies of the comparator give its offset, the N - R at which Q falls, with R at the",
        "corner's replica level.",
        "The seeds are fixed for each corner.",
        "For each state, the margin in sigma is the module's margin less the mean offset, over the sigma of N - R",
        "plus the sigma of the offset.",
        f"It must reach {sizing.SIGMA_TARGET}, which puts both at {sizing.SIGMA_TARGET} sigma at once.",
        "Wrong decisions pair each network copy with the comparator copy of the same number.")
    rows = []
    for corner in sizing.MISMATCH_CORNERS:
        found = spread[corner]
        least = found["states"][found["least"]]
        rows.append([corner_name(corner), state_text(found["least"]), millivolts(least["margin"]),
                     millivolts(least["sigma"]), f"{found['offset_mean'] * 1e3:.2f}",
                     millivolts(found["offset_sigma"]),
                     f"{least['in_sigma']:.2f} ({met(least['in_sigma'], sizing.SIGMA_TARGET)})",
                     f"{found['wrong']} of {found['decisions']}"])
    lines += table("Least margin in sigma", ["Corner", "state", "margin mV", "sigma N - R mV", "offset mean mV",
                                             "offset sigma mV", f"in sigma, target {sizing.SIGMA_TARGET}",
                                             "wrong decisions"], rows, sizing.MISMATCH_CORNERS)
    shares = [spread[corner]["offset_sigma"] / (spread[corner]["offset_sigma"]
                                                 + spread[corner]["states"][spread[corner]["least"]]["sigma"])
              for corner in sizing.MISMATCH_CORNERS]
    return lines + paragraph(
        f"At the least state of each corner the comparator's offset takes {min(shares):.0%} to {max(shares):.0%} of",
        "the sum of the two sigmas.")


def stuck_section(study):
    margins, spread = study["margins"], study["mismatch"]
    lines = heading("Select lines stuck high", "~")
    outcomes = []
    for state in sizing.stuck_states():
        levels = {margins[corner]["stuck"][state][1] for corner in sizing.CORNERS}
        shares = {spread[corner]["stuck"][state] for corner in sizing.MISMATCH_CORNERS}
        decided = len(levels) == 1 and shares <= {0.0, 1.0} and shares == {1.0 if levels == {True} else 0.0}
        text = f"I = {state[1]}, W = {state[2]}"
        outcomes.append(f"{text} falls to Q {'high' if levels == {True} else 'low'} at every corner and in every sample"
                        if decided else f"{text} is undecided")
    lines += paragraph(
        "A select line stuck high (Appendix A.1, item 2, of the checker paper) or a stuck-on pull-up of a line",
        "leaves every D high while CP is high.",
        "With the I pin low and W = 1, pm_I (one whole finger) meets one pull-down unit, which is R's own ratio, so",
        "N sits on R but for leakage and the comparator's offset decides.",
        "With the I pin high and W = 0 no device drives N, and the leakage of the off devices sets it at the",
        "operating point, which a floating N reaches only over a time that this study does not run.",
        "The table gives how each falls on the nominal module and over the mismatch samples, where Q high reads as",
        "W at or above the threshold.",
        f"With pm_I at one whole unit, {' and '.join(outcomes)}.",
        "The release 2 fault campaign is to list the words that escape.")
    rows = []
    for state in sizing.stuck_states():
        _, i_pin, w = state
        for corner in sizing.CORNERS:
            difference, high = margins[corner]["stuck"][state]
            share = f"{spread[corner]['stuck'][state]:.0%}" if corner in spread else "not run"
            rows.append([f"I = {i_pin}, W = {w}", corner_name(corner), f"{difference * 1e3:.2f}",
                         "high" if high else "low", share])
    return lines + table("Every D high", ["State", "Corner", "N - R mV", "Q", "samples with Q high"], rows,
                         sizing.CORNERS)


def current_section(study):
    margins, delays = study["margins"], study["delays"]
    lines = heading("Static current and verdict delay", "~")
    lines += paragraph(
        "The module draws static current whenever a pull-up and a pull-down conduct, and in the replica and the",
        "comparator.",
        "The largest over the legal inputs stands beside the specification's stretch bound.")
    rows = [[corner_name(corner), f"{margins[corner]['supply'] * 1e6:.0f}", state_text(margins[corner]["supply_state"]),
             f"{study['current_bound'] * 1e6:.0f} ({met(margins[corner]['supply'], study['current_bound'], False)})"]
            for corner in sizing.CORNERS]
    lines += table("Largest static current", ["Corner", "uA", "state", "stretch bound uA"], rows, sizing.CORNERS)

    lines += paragraph(
        "The verdict delay run takes every state beside a threshold in turn.",
        f"Each evaluation starts from the precharge state, every D high for {sizing.PRECHARGE_NS:g} ns with X and I",
        f"already set, then pulls Dm low in {sizing.EDGE_NS * 1e3:g} ps and lasts "
        f"{sizing.EVALUATION_NS['tt']:g} ns at tt and {sizing.EVALUATION_NS['ss']:g} ns at ss.",
        f"Q drives {sizing.Q_LOAD_FF} fF.",
        "The delay runs from Dm passing 50% to the last pass of Q through 50%.",
        "The length of the bias nfet sets the comparator's current, and the design's",
        f"({sizing.BIAS_NFET[1]:g} um) is in the first row, with a stronger and a weaker bias below it.",
        "The comparator's current is that of its bias branch and tail.")
    rows = []
    for length in sizing.BIAS_LENGTHS:
        cells = [f"{length:g}"]
        for corner in sizing.LOCKED:
            found = delays[(corner, length)]
            cells += [f"{found['current'] * 1e6:.1f}", f"{found['delay'] * 1e9:.2f}", state_text(found["state"])]
        rows.append(cells)
    header = ["bias nfet L um"]
    for corner in sizing.LOCKED:
        header += [f"comparator uA {corner}", f"slowest ns {corner}", f"state {corner}"]
    return lines + table("Verdict delay against the comparator's bias", header, rows, sizing.LOCKED)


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

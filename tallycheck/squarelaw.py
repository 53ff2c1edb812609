"""Square-law sizing arithmetic of the threshold module."""

import math

import numpy as np


class FitError(Exception):
    pass


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{name} = {value} is not a finite number")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise FitError(f"{name} = {value:.6g} must be positive")
    return value


def _pair(first, second, names):
    try:
        first = np.asarray(first, dtype=float)
        second = np.asarray(second, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{names[0]} or {names[1]} holds a value that is not a number") from None
    if first.ndim != 1 or second.ndim != 1:
        raise FitError(f"{names[0]} and {names[1]} must be 1-D arrays")
    if first.shape != second.shape:
        raise FitError(f"{first.size} values of {names[0]} against {second.size} of {names[1]}")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise FitError(f"{names[0]} or {names[1]} holds a value that is not a finite number")
    return first, second


def _sorted_sweep(axis, values, names, fewest):
    axis, values = _pair(axis, values, names)
    if axis.size < fewest:
        raise FitError(f"{axis.size} points of {names[0]}, at least {fewest} are needed")
    order = np.argsort(axis, kind="stable")
    axis, values = axis[order], values[order]
    if np.any(np.diff(axis) <= 0):
        raise FitError(f"{names[0]} repeats a value, so the slope is undefined there")
    return axis, values


def _ordered_levels(vdd, v_il, v_ih):
    vdd = _number(vdd, "vdd")
    v_il = _number(v_il, "v_il")
    v_ih = _number(v_ih, "v_ih")
    if not 0 < v_il < v_ih < vdd:
        raise FitError(f"v_il = {v_il:.6g} V, v_ih = {v_ih:.6g} V and vdd = {vdd:.6g} V "
                       f"are not in the order 0 < v_il < v_ih < vdd")
    return vdd, v_il, v_ih


def _drive(vdd, vt_n, level):
    """Linear-region nmos current over kp_n/2 and aspect, 2 (vdd - vt_n) v - v^2."""
    return 2 * (vdd - vt_n) * level - level ** 2


def _checked_q(q):
    if isinstance(q, bool) or not isinstance(q, (int, np.integer)) or q < 1:
        raise FitError(f"q = {q!r} must be a whole number of at least 1")
    return int(q)


def saturation_fit(vgs, current, aspect, window):
    """Kp and Vt from a line through sqrt(I) against Vgs, over the points inside the window."""
    vgs, current = _pair(vgs, current, ("vgs", "current"))
    aspect = _positive(aspect, "aspect")
    if len(window) != 2:
        raise FitError(f"window {window!r} must be a pair of gate voltages")
    low, high = _number(window[0], "window low"), _number(window[1], "window high")
    if not low < high:
        raise FitError(f"window {low:.6g} V to {high:.6g} V is not low < high")

    # pick the points inside the window
    inside = (vgs >= low) & (vgs <= high)
    count = np.unique(vgs[inside]).size
    if count < 3:
        raise FitError(f"{count} gate voltages inside the window "
                       f"{low:.6g} V to {high:.6g} V, at least 3 are needed")
    if np.any(current[inside] < 0):
        raise FitError(f"a current inside the window {low:.6g} V to {high:.6g} V is negative")

    # fit the root of the current
    slope, intercept = np.polyfit(vgs[inside], np.sqrt(current[inside]), 1)
    if not slope > 0:
        raise FitError(f"sqrt(I) against Vgs has slope {slope:.6g}, not a positive one")
    return float(2 * slope ** 2 / aspect), float(-intercept / slope)


def linear_fit(vgs, current, vds, aspect):
    """Kp and Vt from the tangent at the largest transconductance of a linear-region sweep."""
    vgs, current = _sorted_sweep(vgs, current, ("vgs", "current"), 5)
    vds = _positive(vds, "vds")
    aspect = _positive(aspect, "aspect")

    # find the largest transconductance
    gm = np.gradient(current, vgs)
    peak = int(np.argmax(gm))
    if not gm[peak] > 0:
        raise FitError(f"the largest transconductance is {gm[peak]:.6g} S, not a positive one")
    if peak in (0, vgs.size - 1):
        raise FitError(f"the largest transconductance is at the sweep's end, Vgs = {vgs[peak]:.6g} V, "
                       f"so the sweep does not bracket it")

    # extrapolate the tangent to zero current
    start = vgs[peak] - current[peak] / gm[peak]
    return float(gm[peak] / (aspect * vds)), float(start - vds / 2)


def unity_gain_points(vin, vout):
    """The lower and upper input voltages at which an inverting transfer curve has slope -1."""
    vin, vout = _sorted_sweep(vin, vout, ("vin", "vout"), 3)
    above = np.gradient(vout, vin) + 1

    # find where the slope passes -1
    passes = np.flatnonzero((above[:-1] >= 0) != (above[1:] >= 0))
    if passes.size != 2:
        raise FitError(f"the slope of the transfer curve passes -1 {passes.size} times, not twice")
    if above[0] < 0:
        raise FitError("the slope of the transfer curve starts below -1, so the curve does not invert")

    # interpolate each crossing
    found = []
    for index in passes:
        share = above[index] / (above[index] - above[index + 1])
        found.append(float(vin[index] + share * (vin[index + 1] - vin[index])))
    return found[0], found[1]


def coefficients(kp_n, kp_p, vt_n, vt_p, vdd, v_il, v_ih):
    """C_H and C_L, the pull-up to pull-down aspect ratios that put the node at v_ih and v_il."""
    kp_n = _positive(kp_n, "kp_n")
    kp_p = _positive(kp_p, "kp_p")
    vt_n = _positive(vt_n, "vt_n")
    vt_p = _number(vt_p, "vt_p")
    if vt_p >= 0:
        raise FitError(f"vt_p = {vt_p:.6g} V must be negative, the pfet threshold with its sign")
    vdd, v_il, v_ih = _ordered_levels(vdd, v_il, v_ih)
    overdrive = vdd + vt_p
    if overdrive <= 0:
        raise FitError(f"vdd + vt_p = {overdrive:.6g} V, the pfet is never on")
    if _drive(vdd, vt_n, v_ih) <= 0:
        raise FitError(f"2 (vdd - vt_n) v_ih - v_ih^2 = {_drive(vdd, vt_n, v_ih):.6g} V^2 is not positive")

    # take both levels through the same ratio
    scale = kp_n / kp_p / overdrive ** 2
    return scale * _drive(vdd, vt_n, v_ih), scale * _drive(vdd, vt_n, v_il)


def k_bound(vdd, vt_n, v_il, v_ih):
    """Largest count of pull-downs for which relation (3) keeps a non-empty interval."""
    vt_n = _positive(vt_n, "vt_n")
    vdd, v_il, v_ih = _ordered_levels(vdd, v_il, v_ih)
    high = _drive(vdd, vt_n, v_ih)
    low = _drive(vdd, vt_n, v_il)
    if high <= 0:
        raise FitError(f"2 (vdd - vt_n) v_ih - v_ih^2 = {high:.6g} V^2 is not positive")
    if low >= high:
        return math.inf
    return 1 / (1 - low / high)


def ratio_k_bound(c_high, c_low):
    """The bound on k from two ratios, simulated ones included."""
    c_high = _positive(c_high, "c_high")
    c_low = _positive(c_low, "c_low")
    if c_low >= c_high:
        return math.inf
    return 1 / (1 - c_low / c_high)


def relation3(c_high, c_low, q=7):
    """Interval of pm_i for every row, empty ones (low > high) included."""
    c_high = _positive(c_high, "c_high")
    c_low = _positive(c_low, "c_low")
    q = _checked_q(q)

    # count nm_0 in the D0 row, so row 0 is row 1's interval
    rows = [(0, 0.0, c_low)]
    rows += [(row, c_high * (row - 1), c_low * row) for row in range(1, q + 1)]
    return rows


def relation4(c_high, c_low, pull_ups, q=7):
    """Interval of pm_I from every row and their intersection, which may be empty."""
    c_high = _positive(c_high, "c_high")
    c_low = _positive(c_low, "c_low")
    q = _checked_q(q)
    if len(pull_ups) != q + 1:
        raise FitError(f"{len(pull_ups)} pull-up ratios, pm_0 to pm_{q} are {q + 1}")
    pull_ups = [_number(value, f"pm_{row}") for row, value in enumerate(pull_ups)]

    # count nm_0 in the D0 row
    rows = [(0, c_high - pull_ups[0], 2 * c_low - pull_ups[0])]
    rows += [(row, c_high * row - pull_ups[row], c_low * (row + 1) - pull_ups[row]) for row in range(1, q)]

    # leave the last row open, since there is no data bit q + 1
    rows.append((q, c_high * q - pull_ups[q], math.inf))

    low = max(row[1] for row in rows)
    high = min(row[2] for row in rows)
    return rows, low, high


def _first_rise(axis, values, below, level):
    """Where values first leave the points marked below, interpolated to level."""
    passes = np.flatnonzero(below[:-1] & ~below[1:])
    if passes.size == 0:
        return None
    index = passes[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(axis[index] + share * (axis[index + 1] - axis[index]))


def window(widths, high_levels, low_levels, v_il, v_ih):
    """Pull-up widths that hold N at v_ih or above with k - 1 pull-downs on and at v_il or below with k on."""
    widths, high_levels = _pair(widths, high_levels, ("widths", "high_levels"))
    widths, low_levels = _pair(widths, low_levels, ("widths", "low_levels"))
    if widths.size < 2:
        raise FitError(f"{widths.size} widths, at least 2 are needed")
    if np.any(np.diff(widths) <= 0):
        raise FitError("widths are not strictly increasing")
    v_il = _number(v_il, "v_il")
    v_ih = _number(v_ih, "v_ih")

    # find the lower edge
    if high_levels[0] >= v_ih:
        raise FitError(f"N with k - 1 pull-downs on is {high_levels[0]:.6g} V at the first width {widths[0]:.6g}, "
                       f"at or above v_ih = {v_ih:.6g} V, so the lower edge is below the sweep")
    low = _first_rise(widths, high_levels, high_levels < v_ih, v_ih)
    if low is None:
        raise FitError(f"N with k - 1 pull-downs on never reaches v_ih = {v_ih:.6g} V, up to {widths[-1]:.6g}")

    # find the upper edge
    if low_levels[0] > v_il:
        raise FitError(f"N with k pull-downs on is {low_levels[0]:.6g} V at the first width {widths[0]:.6g}, "
                       f"above v_il = {v_il:.6g} V")
    high = _first_rise(widths, low_levels, low_levels <= v_il, v_il)
    if high is None:
        raise FitError(f"N with k pull-downs on stays at or below v_il = {v_il:.6g} V up to {widths[-1]:.6g}, "
                       f"so the upper edge is beyond the sweep")
    return low, high


def threshold_margins(levels, q=7):
    """Signed margin of N against R in every state, and the least of each threshold setting."""
    q = _checked_q(q)
    states = {}
    least = {}
    worst = None
    for m in range(q + 1):
        for i_pin in (0, 1):
            threshold = m + (1 if i_pin == 0 else 0)
            for w in range(q + 1):
                state = (m, i_pin, w)
                if state not in levels:
                    raise FitError(f"no levels for m = {m}, I = {i_pin}, w = {w}")
                try:
                    n, r = levels[state]
                except (TypeError, ValueError):
                    raise FitError(f"levels at m = {m}, I = {i_pin}, w = {w} are not a pair (n, r)") from None
                n = _number(n, f"N at m = {m}, I = {i_pin}, w = {w}")
                r = _number(r, f"R at m = {m}, I = {i_pin}, w = {w}")

                # sign the margin by the side N must be on
                margin = r - n if w >= threshold else n - r
                states[state] = margin
                if (m, i_pin) not in least or margin < least[(m, i_pin)][0]:
                    least[(m, i_pin)] = (margin, w)
                if worst is None or margin < worst[0]:
                    worst = (margin, state)
    return {"states": states, "least": least, "worst": worst}


def margin_in_sigma(margin, sigma_nr, offset_mean, offset_sigma):
    """Least margin, less the comparator offset, over the sum of the two sigmas."""
    margin = _number(margin, "margin")
    offset_mean = _number(offset_mean, "offset_mean")
    sigma_nr = _number(sigma_nr, "sigma_nr")
    offset_sigma = _number(offset_sigma, "offset_sigma")
    if sigma_nr < 0 or offset_sigma < 0:
        raise FitError(f"sigma_nr = {sigma_nr:.6g} V and offset_sigma = {offset_sigma:.6g} V "
                       f"must not be negative")
    if sigma_nr + offset_sigma == 0:
        raise FitError("sigma_nr and offset_sigma are both zero")
    return (margin - abs(offset_mean)) / (sigma_nr + offset_sigma)


def sample_sigma(values):
    """Standard deviation of a sample, with ddof = 1."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size < 2:
        raise FitError(f"{values.size} values, at least 2 are needed for a sigma")
    if not np.all(np.isfinite(values)):
        raise FitError("the sample holds a value that is not a finite number")
    return float(np.std(values, ddof=1))

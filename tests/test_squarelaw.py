"""Square-law sizing tests on synthetic sweeps."""

import math

import numpy as np
import pytest

from tallycheck.squarelaw import (FitError, coefficients, k_bound, linear_fit, margin_in_sigma, ratio_k_bound,
                                  relation3, relation4, sample_sigma, saturation_fit, threshold_margins,
                                  unity_gain_points, window)

VDD = 1.8
VT_N = 0.5
VT_P = -0.45
KP_N = 300e-6
KP_P = 60e-6
V_IL = 0.6
V_IH = 1.0

# scale by 1.35 V of pfet overdrive, squared
UNIT = 1 / 1.8225


# sizing relations

def test_coefficients_and_bound_against_hand_values():
    # kp_n / kp_p = 5 and vdd - vt_n = 1.3 V
    # f(1.0) = 2.6 - 1.0 = 1.6 and f(0.6) = 1.56 - 0.36 = 1.2
    # C_H = 5 * 1.6 / 1.8225 = 8 / 1.8225 and C_L = 5 * 1.2 / 1.8225 = 6 / 1.8225
    c_high, c_low = coefficients(KP_N, KP_P, VT_N, VT_P, VDD, V_IL, V_IH)
    print(f"C_H {c_high:.6f} against {8 * UNIT:.6f}, C_L {c_low:.6f} against {6 * UNIT:.6f}")
    assert c_high == pytest.approx(8 * UNIT, rel=1e-9)
    assert c_low == pytest.approx(6 * UNIT, rel=1e-9)

    # row 7 is [6 C_H, 7 C_L] = [48, 42] / 1.8225, empty
    rows = relation3(c_high, c_low)
    print(f"relation (3) row 7: {rows[7][1]:.4f} to {rows[7][2]:.4f}")
    assert [row[0] for row in rows] == list(range(8))
    assert rows[7][1:] == pytest.approx((48 * UNIT, 42 * UNIT), rel=1e-9)
    assert rows[0][1:] == rows[1][1:] == pytest.approx((0, 6 * UNIT), rel=1e-9)

    # k <= 1 / (1 - 1.2 / 1.6) = 4
    bound = k_bound(VDD, VT_N, V_IL, V_IH)
    print(f"k bound {bound:.9f} against 4, from the ratios {ratio_k_bound(c_high, c_low):.9f}")
    assert bound == pytest.approx(4, rel=1e-9)
    assert ratio_k_bound(c_high, c_low) == pytest.approx(4, rel=1e-9)

    # with q = 3 and pm = [4, 4, 11, 18] / 1.8225, in units of 1 / 1.8225:
    # row 0 [8 - 4, 12 - 4], row 1 [8 - 4, 12 - 4], row 2 [16 - 11, 18 - 11], row 3 [24 - 18, inf)
    # so pm_I is between 6 and 7
    found, low, high = relation4(c_high, c_low, [4 * UNIT, 4 * UNIT, 11 * UNIT, 18 * UNIT], q=3)
    print(f"relation (4) gives pm_I from {low:.6f} to {high:.6f}")
    expected = [(4, 8), (4, 8), (5, 7), (6, math.inf)]
    for (row, row_low, row_high), (hand_low, hand_high) in zip(found, expected):
        assert row_low == pytest.approx(hand_low * UNIT, rel=1e-9)
        assert row_high == pytest.approx(hand_high * UNIT, rel=1e-9)
    assert (low, high) == pytest.approx((6 * UNIT, 7 * UNIT), rel=1e-9)


def test_relation4_counts_nm0_and_leaves_row_q_open():
    c_high, c_low = 8 * UNIT, 6 * UNIT
    pull_ups = [4 * UNIT, 4 * UNIT, 11 * UNIT, 18 * UNIT]
    rows, low, high = relation4(c_high, c_low, pull_ups, q=3)

    # read over i = 0 as written, row 0 would end at C_L - pm_0, below row 1's start C_H - pm_1
    literal_high = c_low - pull_ups[0]
    print(f"row 0 ends at {rows[0][2]:.4f}, the literal reading at {literal_high:.4f}, "
          f"row 1 starts at {rows[1][1]:.4f}")
    assert literal_high < rows[1][1]
    assert rows[0][1:] == pytest.approx((c_high - pull_ups[0], 2 * c_low - pull_ups[0]))
    assert low <= high

    # leave row q open
    assert rows[3][2] == math.inf
    assert rows[3][1] == pytest.approx(3 * c_high - pull_ups[3])


def test_relation4_returns_an_empty_intersection():
    c_high, c_low = 8 * UNIT, 6 * UNIT
    rows, low, high = relation4(c_high, c_low, [0.0] * 8)
    print(f"q = 7 past the k bound of 4: pm_I from {low:.4f} to {high:.4f}")
    assert len(rows) == 8
    assert low > high


@pytest.mark.parametrize("pull_ups, q", [([1.0] * 7, 7), ([1.0] * 7 + [math.nan], 7), ([1.0] * 4, 2)])
def test_relation4_bad_pull_ups_raise(pull_ups, q):
    with pytest.raises(FitError, match="pull-up|pm_"):
        relation4(8 * UNIT, 6 * UNIT, pull_ups, q)


@pytest.mark.parametrize("v_ih, infinite", [(1.05, False), (1.4 - 1e-6, False), (1.4 + 1e-6, True), (1.7, True)])
def test_k_bound_past_vdd_less_vt_n(v_ih, infinite):
    # vdd - vt_n = 1.0 V, so f(v_ih) falls back to f(0.6) at 2 * 1.0 - 0.6 = 1.4 V
    bound = k_bound(VDD, 0.8, V_IL, v_ih)
    print(f"v_ih {v_ih:.6f} V: k bound {bound:.4g}")
    assert math.isinf(bound) == infinite


@pytest.mark.parametrize("vt_n, v_ih, passes", [(1.0, 1.6 - 1e-6, True), (1.0, 1.6 + 1e-6, False)])
def test_k_bound_limit_of_f(vt_n, v_ih, passes):
    # f(v_ih) = v_ih (2 * 0.8 - v_ih) reaches zero at 1.6 V
    if passes:
        assert k_bound(VDD, vt_n, V_IL, v_ih) == math.inf
    else:
        with pytest.raises(FitError, match="not positive"):
            k_bound(VDD, vt_n, V_IL, v_ih)
        with pytest.raises(FitError, match="not positive"):
            coefficients(KP_N, KP_P, vt_n, VT_P, VDD, V_IL, v_ih)
    print(f"vt_n {vt_n} V, v_ih {v_ih:.6f} V: passes {passes}")


@pytest.mark.parametrize("c_high, c_low, expected", [(2.0, 1.0, 2.0), (1.0, 1.0, math.inf), (1.0, 2.0, math.inf)])
def test_ratio_k_bound(c_high, c_low, expected):
    print(f"C_H {c_high}, C_L {c_low}: k bound {ratio_k_bound(c_high, c_low)}")
    assert ratio_k_bound(c_high, c_low) == expected


@pytest.mark.parametrize("c_high, c_low", [(0.0, 1.0), (1.0, -1.0), (math.inf, 1.0), (1.0, math.nan)])
def test_ratio_k_bound_bad_ratios_raise(c_high, c_low):
    with pytest.raises(FitError):
        ratio_k_bound(c_high, c_low)


def test_coefficients_just_inside_the_limits():
    c_high, c_low = coefficients(KP_N, KP_P, 1e-9, -1e-9, VDD, 1e-9, VDD - 1e-9)
    print(f"at the edges: C_H {c_high:.6f}, C_L {c_low:.3g}")
    assert 0 < c_low < c_high
    assert coefficients(KP_N, KP_P, VT_N, -VDD + 1e-9, VDD, V_IL, V_IH)[0] > 0


@pytest.mark.parametrize("change, message", [
    ({"vt_p": 0.0}, "vt_p"),
    ({"vt_p": 0.45}, "vt_p"),
    ({"vt_n": 0.0}, "vt_n"),
    ({"kp_n": 0.0}, "kp_n"),
    ({"kp_p": -1e-6}, "kp_p"),
    ({"v_il": 0.0}, "order"),
    ({"v_il": V_IH}, "order"),
    ({"v_ih": VDD}, "order"),
    ({"vt_p": -VDD}, "never on"),
    ({"kp_n": math.nan}, "kp_n"),
])
def test_coefficients_bad_inputs_raise(change, message):
    inputs = {"kp_n": KP_N, "kp_p": KP_P, "vt_n": VT_N, "vt_p": VT_P, "vdd": VDD, "v_il": V_IL, "v_ih": V_IH}
    inputs.update(change)
    with pytest.raises(FitError, match=message):
        coefficients(**inputs)
    print(f"{change}: raised '{message}'")


@pytest.mark.parametrize("vt_n, v_il, v_ih, message", [
    (0.0, V_IL, V_IH, "vt_n"),
    (VT_N, 0.0, V_IH, "order"),
    (VT_N, V_IH, V_IH, "order"),
    (VT_N, V_IL, VDD, "order"),
    (VT_N, math.nan, V_IH, "v_il"),
])
def test_k_bound_bad_inputs_raise(vt_n, v_il, v_ih, message):
    with pytest.raises(FitError, match=message):
        k_bound(VDD, vt_n, v_il, v_ih)


def test_relation3_bad_inputs_raise():
    with pytest.raises(FitError, match="q"):
        relation3(2.0, 1.0, q=0)
    with pytest.raises(FitError, match="c_low"):
        relation3(2.0, 0.0)


# unity-gain points

def transfer_curve(vin, gain, middle=VDD / 2):
    return VDD / 2 * (1 - np.tanh(gain * (vin - middle)))


def analytic_points(gain, middle=VDD / 2):
    """Solve VDD / 2 * gain / cosh^2(gain (vin - middle)) = 1."""
    offset = math.acosh(math.sqrt(VDD * gain / 2)) / gain
    return middle - offset, middle + offset


@pytest.mark.parametrize("gain", [10.0, 2 / VDD * 1.01])
@pytest.mark.parametrize("descending", [False, True])
def test_unity_gain_points_against_analytic(gain, descending):
    vin = np.linspace(0, VDD, 1801)
    vout = transfer_curve(vin, gain)
    if descending:
        vin, vout = vin[::-1], vout[::-1]
    v_il, v_ih = unity_gain_points(vin, vout)
    hand_il, hand_ih = analytic_points(gain)
    print(f"gain {gain:.4f}: v_il {v_il:.6f} V against {hand_il:.6f} V, v_ih {v_ih:.6f} V against {hand_ih:.6f} V")
    assert v_il < v_ih
    assert v_il == pytest.approx(hand_il, abs=1e-5)
    assert v_ih == pytest.approx(hand_ih, abs=1e-5)


def test_unity_gain_points_either_direction_agree():
    vin = np.linspace(0, VDD, 901)
    vout = transfer_curve(vin, 10.0)
    assert unity_gain_points(vin[::-1], vout[::-1]) == unity_gain_points(vin, vout)

    # shuffle the points too
    order = np.random.default_rng(7).permutation(vin.size)
    assert unity_gain_points(vin[order], vout[order]) == unity_gain_points(vin, vout)


@pytest.mark.parametrize("gain", [1.0, 2 / VDD * 0.99])
def test_unity_gain_without_crossing_raises(gain):
    vin = np.linspace(0, VDD, 1801)
    with pytest.raises(FitError, match="0 times"):
        unity_gain_points(vin, transfer_curve(vin, gain))
    print(f"gain {gain:.4f}: peak slope {VDD * gain / 2:.3f}, raised")


def test_unity_gain_with_a_wiggle_raises():
    # join two half steps, so the slope passes -1 four times
    vin = np.linspace(0, VDD, 1801)
    vout = (transfer_curve(vin, 10.0, 0.6) + transfer_curve(vin, 10.0, 1.2)) / 2
    with pytest.raises(FitError, match="4 times"):
        unity_gain_points(vin, vout)

    # add a ripple on the flat parts
    ripple = transfer_curve(vin, 10.0) + 0.02 * np.sin(2 * math.pi * vin / 0.05)
    with pytest.raises(FitError, match="not twice"):
        unity_gain_points(vin, ripple)


def test_unity_gain_single_crossing_raises():
    vin = np.linspace(0, VDD, 1801)
    vout = transfer_curve(vin, 10.0)
    inside = vin < VDD / 2
    with pytest.raises(FitError, match="1 times"):
        unity_gain_points(vin[inside], vout[inside])


def test_unity_gain_curve_steeper_at_the_ends_raises():
    # slope -2 + 3 / cosh^2, which rises through -1 first
    vin = np.linspace(0, VDD, 1801)
    vout = VDD - 2 * vin + 0.3 * np.tanh(10 * (vin - VDD / 2))
    with pytest.raises(FitError, match="starts below -1"):
        unity_gain_points(vin, vout)


@pytest.mark.parametrize("vin, vout, message", [
    ([0.0, 0.9, 0.9, 1.8], [1.8, 1.0, 0.8, 0.0], "repeats"),
    ([0.0, 0.9, 1.8], [1.8, 0.0], "against"),
    ([0.0, 0.9, 1.8], [1.8, math.nan, 0.0], "finite"),
    ([[0.0, 0.9, 1.8]], [[1.8, 0.9, 0.0]], "1-D"),
    ([0.0, 1.8], [1.8, 0.0], "at least 3"),
])
def test_unity_gain_bad_arrays_raise(vin, vout, message):
    with pytest.raises(FitError, match=message):
        unity_gain_points(vin, vout)


# device fits

def test_saturation_fit_recovers_kp_and_vt():
    kp, vt, aspect = 270e-6, 0.48, 2.0
    vgs = np.linspace(0, VDD, 181)
    current = kp / 2 * aspect * np.clip(vgs - vt, 0, None) ** 2
    found_kp, found_vt = saturation_fit(vgs, current, aspect, (0.8, VDD))
    print(f"saturation fit: kp {found_kp * 1e6:.2f} uA/V^2 against 270, vt {found_vt:.4f} V against 0.48")
    assert found_kp == pytest.approx(kp, rel=0.01)
    assert found_vt == pytest.approx(vt, rel=0.01)

    # fit a pfet by its magnitudes, with a subthreshold tail below the window
    kp, vt, aspect = 60e-6, 0.45, 4.0
    current = kp / 2 * aspect * np.clip(vgs - vt, 0, None) ** 2 + 1e-9 * np.exp((vgs - vt) / 0.04).clip(max=1)
    found_kp, found_vt = saturation_fit(vgs, current, aspect, (0.9, VDD))
    print(f"pfet: kp {found_kp * 1e6:.2f} uA/V^2 against 60, vt {found_vt:.4f} V against 0.45")
    assert found_kp == pytest.approx(kp, rel=0.01)
    assert found_vt == pytest.approx(vt, rel=0.01)


@pytest.mark.parametrize("change, message", [
    ({"current": np.r_[np.ones(10), np.nan]}, "finite"),
    ({"vgs": np.linspace(0, 1, 10)}, "against"),
    ({"vgs": np.linspace(0, 1, 11).reshape(1, 11)}, "1-D"),
    ({"window": (0.85, 1.0)}, "2 gate voltages"),
    ({"window": (1.5, 1.8)}, "0 gate voltages"),
    ({"window": (1.0, 0.5)}, "not low < high"),
    ({"window": (0.5, 0.5)}, "not low < high"),
    ({"current": np.r_[np.ones(10), -1e-12]}, "negative"),
    ({"current": np.ones(11)}, "slope"),
    ({"current": np.linspace(1, 0, 11)}, "slope"),
    ({"aspect": 0.0}, "aspect"),
    ({"window": (0.5,)}, "pair"),
])
def test_saturation_fit_bad_inputs_raise(change, message):
    inputs = {"vgs": np.linspace(0, 1, 11), "current": np.linspace(0, 1, 11) ** 2, "aspect": 1.0,
              "window": (0.5, 1.0)}
    inputs.update(change)
    with pytest.raises(FitError, match=message):
        saturation_fit(**inputs)
    print(f"{sorted(change)}: raised '{message}'")


def test_saturation_fit_with_exactly_three_points():
    vgs = np.linspace(0, 1, 11)
    kp, vt = saturation_fit(vgs, 1e-4 * np.clip(vgs - 0.3, 0, None) ** 2, 1.0, (0.8, 1.0))
    print(f"three points: kp {kp:.4g}, vt {vt:.4f} V")
    assert kp == pytest.approx(2e-4, rel=1e-9)
    assert vt == pytest.approx(0.3, rel=1e-9)


def linear_sweep(vgs, kp, vt, aspect, vds, theta=0.1):
    """Linear-region current with mobility falling off above threshold, zero below vt + vds / 2."""
    overdrive = vgs - vt
    current = kp * aspect * (overdrive - vds / 2) * vds / (1 + theta * overdrive)
    return np.where(overdrive > vds / 2, current, 0.0)


def test_linear_fit_recovers_kp_and_vt():
    kp, vt, aspect, vds = 270e-6, 0.48, 2.0, 0.05
    vgs = np.linspace(0, VDD, 361)
    found_kp, found_vt = linear_fit(vgs, linear_sweep(vgs, kp, vt, aspect, vds), vds, aspect)
    print(f"linear fit: kp {found_kp * 1e6:.2f} uA/V^2 against 270, vt {found_vt:.4f} V against 0.48")
    assert found_kp == pytest.approx(kp, rel=0.01)
    assert found_vt == pytest.approx(vt, rel=0.01)

    # give the sweep from high to low
    assert linear_fit(vgs[::-1], linear_sweep(vgs, kp, vt, aspect, vds)[::-1], vds, aspect) == (found_kp, found_vt)


@pytest.mark.parametrize("vgs, current, message", [
    (np.linspace(0.6, 1.0, 9), 1e-4 * np.linspace(0.1, 0.5, 9) ** 2, "sweep's end"),
    (np.linspace(0.6, 1.0, 9), linear_sweep(np.linspace(0.6, 1.0, 9), 270e-6, 0.48, 2.0, 0.05), "sweep's end"),
    (np.linspace(0, 1, 9), np.full(9, 1e-6), "not a positive"),
    (np.linspace(0, 1, 9), np.linspace(1e-6, 0, 9), "not a positive"),
    (np.linspace(0, 1, 4), np.array([0, 1e-6, 2e-6, 2.5e-6]), "at least 5"),
    (np.array([0, 0.25, 0.5, 0.5, 1.0]), np.array([0, 0, 1e-6, 2e-6, 3e-6]), "repeats"),
    (np.linspace(0, 1, 9), np.r_[np.zeros(8), np.nan], "finite"),
    (np.linspace(0, 1, 9), np.zeros(8), "against"),
])
def test_linear_fit_bad_sweeps_raise(vgs, current, message):
    with pytest.raises(FitError, match=message):
        linear_fit(vgs, current, 0.05, 2.0)
    print(f"raised '{message}'")


def test_linear_fit_peak_one_point_inside_the_end():
    # gm is 4, 5, 4, 1.4 and 0.8 uS, so the tangent at 0.25 V meets zero at 0.25 - 1 / 5 = 0.05 V
    # vt = 0.05 - 0.05 / 2 = 0.025 V and kp = 5e-6 / 0.05 = 1e-4
    vgs = np.linspace(0, 1, 5)
    current = np.array([0, 1e-6, 2.5e-6, 3e-6, 3.2e-6])
    kp, vt = linear_fit(vgs, current, 0.05, 1.0)
    print(f"five points: kp {kp:.6g} against 1e-4, vt {vt:.6f} V against 0.025")
    assert kp == pytest.approx(1e-4, rel=1e-9)
    assert vt == pytest.approx(0.025, rel=1e-9)


@pytest.mark.parametrize("vds, aspect, message", [(0.0, 2.0, "vds"), (0.05, 0.0, "aspect"), (0.05, -1.0, "aspect")])
def test_linear_fit_bad_bias_raises(vds, aspect, message):
    vgs = np.linspace(0, VDD, 361)
    with pytest.raises(FitError, match=message):
        linear_fit(vgs, linear_sweep(vgs, 270e-6, 0.48, 2.0, 0.05), vds, aspect)


# width window

WIDTHS = np.linspace(1, 8, 15)


def test_window_against_hand_value():
    # N with k - 1 on reaches 1.0 V at 3.25 and N with k on passes 0.6 V at 4.75
    high_levels = 0.2 * WIDTHS + 0.35
    low_levels = 0.1 * WIDTHS + 0.125
    low, high = window(WIDTHS, high_levels, low_levels, V_IL, V_IH)
    print(f"window {low:.6f} to {high:.6f} against 3.25 to 4.75")
    assert (low, high) == pytest.approx((3.25, 4.75), rel=1e-9)


def test_window_empty_is_returned():
    low, high = window(WIDTHS, 0.1 * WIDTHS + 0.525, 0.2 * WIDTHS - 0.05, V_IL, V_IH)
    print(f"empty window {low:.6f} to {high:.6f}")
    assert (low, high) == pytest.approx((4.75, 3.25), rel=1e-9)


def test_window_lower_edge_inside_the_sweep():
    low_levels = 0.1 * WIDTHS + V_IL - 0.1

    # N at v_ih already at the first width leaves the lower edge below the sweep
    with pytest.raises(FitError, match="below the sweep"):
        window(WIDTHS, 0.1 * WIDTHS + V_IH - 0.1, low_levels, V_IL, V_IH)

    # a hair below it, the edge is a hair past the first width, and the upper edge sits on the first width
    low, high = window(WIDTHS, 0.1 * WIDTHS + V_IH - 0.1 - 1e-6, low_levels, V_IL, V_IH)
    print(f"window {low:.6f} to {high:.6f}")
    assert (low, high) == pytest.approx((1.00001, 1.0), rel=1e-9)


@pytest.mark.parametrize("high_levels, low_levels, message", [
    (np.full(15, V_IH - 1e-9), 0.1 * WIDTHS, "never reaches"),
    (0.2 * WIDTHS, 0.1 * WIDTHS - 0.1 + V_IL + 1e-9, "first width"),
    (0.2 * WIDTHS, np.full(15, V_IL), "beyond the sweep"),
    (0.2 * WIDTHS, 0.01 * WIDTHS, "beyond the sweep"),
    (0.2 * WIDTHS, np.r_[0.1 * WIDTHS[:-1], math.nan], "finite"),
    (0.2 * WIDTHS[:-1], 0.1 * WIDTHS, "against"),
])
def test_window_unbracketed_raises(high_levels, low_levels, message):
    with pytest.raises(FitError, match=message):
        window(WIDTHS, high_levels, low_levels, V_IL, V_IH)
    print(f"raised '{message}'")


def test_window_widths_out_of_order_raise():
    widths = WIDTHS.copy()
    widths[3] = widths[2]
    with pytest.raises(FitError, match="strictly increasing"):
        window(widths, 0.2 * widths, 0.1 * widths, V_IL, V_IH)


# threshold margins

Q = 7
# keep the levels exact in binary so that equal margins tie
R_LEVEL = 0.75


def level_table(margin=0.25):
    """N 'margin' on the right side of R in every state."""
    levels = {}
    for m in range(Q + 1):
        for i_pin in (0, 1):
            threshold = m + (1 if i_pin == 0 else 0)
            for w in range(Q + 1):
                n = R_LEVEL - margin if w >= threshold else R_LEVEL + margin
                levels[(m, i_pin, w)] = (n, R_LEVEL)
    return levels


@pytest.mark.parametrize("first, second", [(0.125, 0.0625), (0.0625, 0.125)])
def test_threshold_margins_pick_the_least(first, second):
    # m = 3 with I high has threshold 3, so w = 1 sits above R and w = 5 below
    levels = level_table()
    levels[(3, 1, 1)] = (R_LEVEL + first, R_LEVEL)
    levels[(3, 1, 5)] = (R_LEVEL - second, R_LEVEL)
    found = threshold_margins(levels)
    expected_w = 1 if first < second else 5
    print(f"least of m = 3, I = 1: {found['least'][(3, 1)]}, worst {found['worst']}")
    assert len(found["states"]) == (Q + 1) * 2 * (Q + 1)
    assert found["least"][(3, 1)] == (0.0625, expected_w)
    assert found["least"][(2, 0)] == (0.25, 0)
    assert found["worst"] == (0.0625, (3, 1, expected_w))


def test_threshold_margins_ties_go_to_the_first():
    levels = level_table()

    # m = 2 with I low has threshold 3, the same as m = 3 with I high
    levels[(2, 0, 4)] = (R_LEVEL - 0.0625, R_LEVEL)
    levels[(3, 1, 4)] = (R_LEVEL - 0.0625, R_LEVEL)
    levels[(3, 1, 2)] = (R_LEVEL + 0.0625, R_LEVEL)
    found = threshold_margins(levels)
    print(f"worst {found['worst']}, least of m = 3, I = 1: {found['least'][(3, 1)]}")
    assert found["states"][(2, 0, 4)] == found["states"][(3, 1, 4)] == found["states"][(3, 1, 2)] == 0.0625
    assert found["worst"] == (0.0625, (2, 0, 4))
    assert found["least"][(3, 1)] == (0.0625, 2)


def test_threshold_margins_wrong_side_is_negative():
    levels = level_table()

    # w = 3 reaches the threshold of m = 3 with I high, so N must be below R
    levels[(3, 1, 3)] = (R_LEVEL + 0.03125, R_LEVEL)
    found = threshold_margins(levels)
    print(f"N on the wrong side: margin {found['states'][(3, 1, 3)]}, worst {found['worst']}")
    assert found["worst"] == (-0.03125, (3, 1, 3))


def test_threshold_margins_bad_tables_raise():
    levels = level_table()
    del levels[(7, 0, 7)]
    with pytest.raises(FitError, match="no levels for m = 7, I = 0, w = 7"):
        threshold_margins(levels)

    levels = level_table()
    levels[(0, 1, 4)] = (math.nan, R_LEVEL)
    with pytest.raises(FitError, match="N at m = 0, I = 1, w = 4"):
        threshold_margins(levels)

    levels = level_table()
    levels[(5, 0, 0)] = (0.3, math.inf)
    with pytest.raises(FitError, match="R at m = 5, I = 0, w = 0"):
        threshold_margins(levels)


# margin against spread

def test_margin_in_sigma_against_hand_value():
    # (0.12 - 0.01) / (0.012 + 0.008) = 5.5
    found = margin_in_sigma(0.12, 0.012, -0.01, 0.008)
    print(f"margin {found:.6f} sigma against 5.5")
    assert found == pytest.approx(5.5, rel=1e-9)


@pytest.mark.parametrize("margin, passes", [(0.1001, True), (0.0999, False)])
def test_margin_in_sigma_at_4_5(margin, passes):
    # 0.1 V of margin is exactly 4.5 sigma here
    found = margin_in_sigma(margin, 0.012, 0.01, 0.008)
    print(f"margin {margin} V: {found:.4f} sigma")
    assert (found >= 4.5) == passes


@pytest.mark.parametrize("sigma_nr, offset_mean, offset_sigma", [
    (0.0, 0.01, 0.0),
    (-0.001, 0.01, 0.008),
    (0.012, 0.01, -1e-9),
    (math.nan, 0.01, 0.008),
    (0.012, math.inf, 0.008),
])
def test_margin_in_sigma_bad_spread_raises(sigma_nr, offset_mean, offset_sigma):
    with pytest.raises(FitError):
        margin_in_sigma(0.1, sigma_nr, offset_mean, offset_sigma)


def test_margin_in_sigma_with_one_sigma_zero():
    assert margin_in_sigma(0.1, 0.0, 0.0, 0.02) == pytest.approx(5.0)


def test_sample_sigma():
    # squares about the mean 2.5 sum to 5, over 3
    found = sample_sigma([1.0, 2.0, 3.0, 4.0])
    print(f"sigma {found:.9f} against {math.sqrt(5 / 3):.9f}")
    assert found == pytest.approx(math.sqrt(5 / 3), rel=1e-9)
    assert sample_sigma([0.5, 0.5]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_sample_sigma_bad_samples_raise(values):
    with pytest.raises(FitError):
        sample_sigma(values)

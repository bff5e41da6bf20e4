import math

import numpy as np
import pytest

from cavlume.measure import (FULL_SCALE, GAIN, INPUT_RANGE, area_above, edge_glitch, gain_error_pct,
                             gain_error_signed_pct, glitch, input_referred_error_pa, linearity_pct_fs,
                             low_frequency_gain, oxide_voltage_max, phase_margin, settle_time, settled_level,
                             tail_mean, tian_loop_gain, window, window_mean, worst_glitch, worst_signed)

DARK = 500e-12


# input-referred error

def test_error_zero_when_dark_cancels():
    iout = GAIN["high"] * (1e-9 + DARK - DARK)
    assert input_referred_error_pa(iout, GAIN["high"], 1e-9, DARK, DARK) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("mode", ["high", "medium", "low"])
def test_error_known_residual(mode):
    gain = GAIN[mode]
    iout = gain * (1e-9 + 30e-12 + DARK - 0.8 * DARK)
    assert input_referred_error_pa(iout, gain, 1e-9, DARK, 0.8 * DARK) == pytest.approx(30.0, rel=1e-6)


def test_error_dark_sign_swapped_is_caught():
    iout = GAIN["high"] * (1e-9 + DARK + DARK)
    error = input_referred_error_pa(iout, GAIN["high"], 1e-9, DARK, DARK)
    assert error == pytest.approx(1000.0, rel=1e-9)
    assert abs(error) > 50


def test_error_subtraction_reversed_is_caught():
    iout = GAIN["high"] * (DARK - 1e-9 - DARK)
    assert input_referred_error_pa(iout, GAIN["high"], 1e-9, DARK, DARK) == pytest.approx(-2000.0, rel=1e-9)


def test_error_broadcasts_over_samples():
    samples = np.array([1.00e-9, 1.02e-9, 0.97e-9]) * GAIN["high"]
    errors = input_referred_error_pa(samples, GAIN["high"], 1e-9)
    np.testing.assert_allclose(errors, [0.0, 20.0, -30.0], atol=1e-6)


@pytest.mark.parametrize("arguments", [
    (1e-6, 0, 1e-9), (1e-6, -1000, 1e-9), (float("nan"), 1000, 1e-9), ([], 1000, 1e-9),
    ([1e-6, 2e-6], 1000, [1e-9, 2e-9, 3e-9]), ("1e-6", 1000, 1e-9), (None, 1000, 1e-9)])
def test_error_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        input_referred_error_pa(*arguments)


# worst over modes

@pytest.mark.parametrize("values, expected", [
    ([-30, 20], -30), ([20, -30], -30), ([30, -20], 30), ([-20, 30], 30), ([5], 5),
    ({"high": 12.0, "medium": -40.0, "low": 5.0}, -40.0),
    ({"high": -12.0, "medium": 40.0, "low": -5.0}, 40.0)])
def test_worst_signed(values, expected):
    assert worst_signed(values) == expected


@pytest.mark.parametrize("values", [[], {}, [1.0, float("nan")], ["a", "b"], [[1, 2], [3, 4]]])
def test_worst_signed_bad_input_fails(values):
    with pytest.raises(ValueError):
        worst_signed(values)


# gain error

def _transfer(mode, slope_factor=1.0, points=41):
    low, high = INPUT_RANGE[mode]
    iin = np.linspace(low, high, points)
    return iin, slope_factor * GAIN[mode] * (iin + DARK - DARK)


@pytest.mark.parametrize("mode", ["high", "medium", "low"])
def test_gain_error_exact(mode):
    iin, iout = _transfer(mode)
    assert gain_error_pct(iin, iout, GAIN[mode]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("factor, expected", [(1.03, 3.0), (0.97, -3.0), (2.0, 100.0), (0.5, -50.0)])
def test_gain_error_known_slope(factor, expected):
    iin, iout = _transfer("medium", factor)
    assert gain_error_signed_pct(iin, iout, GAIN["medium"]) == pytest.approx(expected, rel=1e-9)
    assert gain_error_pct(iin, iout, GAIN["medium"]) == pytest.approx(abs(expected), rel=1e-9)


def test_gain_error_ignores_points_outside_window():
    iin, iout = _transfer("high", points=101)
    iout = np.where(iout > 0.9 * FULL_SCALE, 0.9 * FULL_SCALE + 0.2 * (iout - 0.9 * FULL_SCALE), iout)
    iout = np.where(iout < 0.1 * FULL_SCALE, 0.5 * iout, iout)
    assert gain_error_pct(iin, iout, GAIN["high"]) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_wrong_mode_is_caught():
    iin, iout = _transfer("low")
    assert gain_error_pct(iin, iout, GAIN["medium"]) == pytest.approx(90.0, rel=1e-9)


def test_gain_error_subtraction_reversed_is_caught():
    iin = np.linspace(*INPUT_RANGE["high"], 41)
    iout = GAIN["high"] * (DARK - iin)
    assert gain_error_signed_pct(iin, iout, GAIN["high"]) == pytest.approx(-200.0, rel=1e-9)
    assert gain_error_pct(iin, iout, GAIN["high"]) > 3


def test_gain_error_too_few_points_fails():
    iin = np.array([1e-9, 5e-9, 9.5e-9])
    with pytest.raises(ValueError, match="2 points"):
        gain_error_pct(iin, GAIN["high"] * iin, GAIN["high"])


@pytest.mark.parametrize("iin, iout", [
    ([1e-9, 2e-9, 3e-9], [1e-6, 2e-6]), ([], []), ([1e-9, float("nan"), 3e-9], [1e-6, 2e-6, 3e-6]),
    ([5e-9, 5e-9, 5e-9], [2e-6, 5e-6, 8e-6])])
def test_gain_error_bad_input_fails(iin, iout):
    with pytest.raises(ValueError):
        gain_error_pct(iin, iout, GAIN["high"])


# linearity

def test_linearity_straight_line_with_offset():
    iin, iout = _transfer("high")
    assert linearity_pct_fs(iin, iout + 0.3e-6) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [0.15e-6, -0.15e-6])
def test_linearity_known_bump(bump):
    # A bump d on the middle of three points leaves residuals d/3, -2d/3, d/3.
    iin = np.array([4e-9, 5e-9, 6e-9])
    iout = GAIN["high"] * iin + np.array([0.0, bump, 0.0])
    assert linearity_pct_fs(iin, iout) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("deviation, expected", [([0.3e-6, -0.1e-6], 3.0), ([-0.1e-6, 0.3e-6], 3.0)])
def test_linearity_picks_largest_either_order(deviation, expected):
    iin = np.linspace(1e-9, 9e-9, 9)
    shape = np.zeros(9)
    shape[2], shape[6] = deviation
    iout = GAIN["high"] * iin + shape
    residual = shape - np.polyval(np.polyfit(iin, shape, 1), iin)
    assert linearity_pct_fs(iin, iout) == pytest.approx(100 * np.max(np.abs(residual)) / FULL_SCALE, rel=1e-6)
    assert linearity_pct_fs(iin, iout) > 2.5


@pytest.mark.parametrize("iin, iout", [
    ([1e-9, 2e-9], [1e-6, 2e-6]), ([1e-9, 2e-9, 3e-9], [1e-6, 2e-6]), ([1e-9] * 3, [1e-6] * 3),
    ([1e-9, 2e-9, 3e-9], [1e-6, float("inf"), 3e-6])])
def test_linearity_bad_input_fails(iin, iout):
    with pytest.raises(ValueError):
        linearity_pct_fs(iin, iout)


# settling

TAU = 100e-6
T_STEP = 1e-3


def _step(start, final, length=21 * TAU, points=40001):
    t = np.linspace(0.0, T_STEP + length, points)
    y = np.where(t < T_STEP, start, final + (start - final) * np.exp(-(t - T_STEP) / TAU))
    return t, y


@pytest.mark.parametrize("start, final, expected", [
    (0.0, 1.0, math.log(100)),   # rising, band 1% of the step
    (2.0, 1.0, math.log(100)),   # falling, band 1% of the step
    (1e-6, 10e-6, math.log(90)),  # 1 nA to 10 nA in high gain
    (10e-6, 1e-6, math.log(900))])  # the same edge reversed
def test_settle_first_order(start, final, expected):
    t, y = _step(start, final)
    assert settle_time(t, y, T_STEP) == pytest.approx(TAU * expected, rel=1e-4)


def test_settle_given_final_and_tolerance():
    t, y = _step(0.0, 1.0)
    assert settle_time(t, y, T_STEP, tol=0.05, final=1.0) == pytest.approx(TAU * math.log(20), rel=1e-4)


def test_settle_uneven_time_steps():
    t = np.concatenate([np.linspace(0, T_STEP, 11), T_STEP + np.geomspace(1e-9, 21 * TAU, 3000)])
    y = np.where(t <= T_STEP, 1e-6, 10e-6 - 9e-6 * np.exp(-(t - T_STEP) / TAU))
    assert settle_time(t, y, T_STEP) == pytest.approx(TAU * math.log(90), rel=1e-4)


def test_settle_ringing_counts_last_exit():
    t = np.linspace(0.0, T_STEP + 30 * TAU, 60001)
    after = np.clip(t - T_STEP, 0, None)
    y = 1.0 - np.exp(-after / TAU) * np.cos(2 * np.pi * after / (4 * TAU))
    late = (t > T_STEP) & (np.abs(y - 1.0) > 0.01)
    assert settle_time(t, y, T_STEP) == pytest.approx(t[late][-1] - T_STEP, abs=2 * (t[1] - t[0]))


def test_settle_record_too_short_fails():
    t, y = _step(0.0, 1.0, length=5 * TAU)
    with pytest.raises(ValueError, match="last 10%"):
        settle_time(t, y, T_STEP)


def test_settle_no_step_fails():
    t = np.linspace(0, 2e-3, 101)
    with pytest.raises(ValueError, match="no step"):
        settle_time(t, np.full(101, 1e-6), 1e-3)


@pytest.mark.parametrize("change", ["nan", "length", "order", "t_step", "zero", "tol"])
def test_settle_bad_input_fails(change):
    t, y = _step(0.0, 1.0, points=2001)
    t_step, tol = T_STEP, 0.01
    if change == "nan":
        y[100] = np.nan
    elif change == "length":
        y = y[:-1]
    elif change == "order":
        t = t[::-1]
    elif change == "t_step":
        t_step = t[-1] + 1e-3
    elif change == "zero":
        y = y - 1.0
    elif change == "tol":
        tol = 0.0
    with pytest.raises(ValueError):
        settle_time(t, y, t_step, tol=tol)


def test_tail_mean():
    t = np.linspace(0, 1, 101)
    assert tail_mean(t, 2 * t) == pytest.approx(2 * 0.975, rel=1e-12)


# windows

def test_window_mean_of_ramp():
    t = np.linspace(0, 10, 1001)
    assert window_mean(t, 2 * t, 2, 4) == pytest.approx(6.0)


@pytest.mark.parametrize("start, stop", [(0.5, 2.0), (-1.0, 0.5), (0.51, 0.55)])
def test_window_outside_record_fails(start, stop):
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        window(t, t, start, stop)


# glitches after an edge

EDGE, FOLLOWING = 1e-3, 6e-3


def _pulse(height, width, before=2e-6, after=1e-6, delay=5e-6):
    """before until 1 us ahead of the edge, then after, with a rectangle of height for width after delay."""
    start, stop = EDGE + delay, EDGE + delay + width
    t = np.concatenate([np.linspace(0, EDGE - 1e-6, 1000), [EDGE, start, start, stop, stop],
                        np.linspace(stop + 1e-6, FOLLOWING, 5001)])
    y = np.concatenate([np.full(1000, before), [after, after, height, height, after], np.full(5001, after)])
    return t, y


@pytest.mark.parametrize("height, width", [(24e-6, 5e-6), (12e-6, 5e-6), (24e-6, 2.5e-6)])
def test_glitch_rectangular_pulse(height, width):
    t, y = _pulse(height, width)
    peak, low, final, charge, settle = glitch(t, y, EDGE, FOLLOWING)
    assert charge == pytest.approx((height - 1e-6) * width, rel=1e-3)
    assert peak == pytest.approx(height, rel=1e-9)
    assert low == pytest.approx(1e-6, rel=1e-9)
    assert final == pytest.approx(1e-6, rel=1e-9)
    # back inside 1% where the pulse ends, 5 us after the edge plus its width
    assert settle == pytest.approx(5e-6 + width, rel=1e-6)


def test_glitch_pulse_below_final_has_no_charge():
    t, y = _pulse(0.2e-6, 50e-6)
    peak, low, _, charge, _ = glitch(t, y, EDGE, FOLLOWING)
    assert charge == 0.0
    assert low == pytest.approx(0.2e-6)
    assert peak == pytest.approx(1e-6)


def test_glitch_level_before_the_edge_does_not_count():
    # a high level before the edge is no glitch of this edge
    t, y = _pulse(1e-6, 1e-6, before=30e-6)
    peak, _, _, charge, _ = glitch(t, y, EDGE, FOLLOWING)
    assert charge == pytest.approx(0.0, abs=1e-20)
    assert peak == pytest.approx(1e-6)


def test_glitch_final_level_is_the_last_span_before_the_following_event():
    t, y = _pulse(5e-6, 10e-6)
    # 1.5 uA over the last 0.1 ms: final (0.4 x 1 + 0.1 x 1.5) / 0.5 = 1.1 uA
    y = np.where(t > FOLLOWING - 0.1e-3, 1.5e-6, y)
    result = glitch(t, y, EDGE, FOLLOWING)
    assert result.final == pytest.approx(1.1e-6, rel=1e-3)
    assert result.area == pytest.approx(3.9e-6 * 10e-6 + 0.4e-6 * 0.1e-3, rel=1e-2)
    # the settling level of edge_glitch stops 0.1 ms short of the event
    assert settled_level(t, y, FOLLOWING) == pytest.approx(1e-6)


def _exponential(start, final, tau=0.1e-3):
    t = np.linspace(0, FOLLOWING, 60001)
    y = np.where(t <= EDGE, start, final + (start - final) * np.exp(-(t - EDGE) / tau))
    return t, y


@pytest.mark.parametrize("tol", [0.01, 0.02])
def test_glitch_time_to_band_first_order(tol):
    t, y = _exponential(0.0, 1e-6)
    assert glitch(t, y, EDGE, FOLLOWING, tol=tol).settle == pytest.approx(0.1e-3 * np.log(1 / tol), rel=1e-3)


def test_glitch_time_to_band_against_a_scale():
    # into zero: 1% of the level before, not of the final level
    t, y = _exponential(1e-6, 0.0, tau=50e-6)
    result = glitch(t, y, EDGE, FOLLOWING, scale=1e-6)
    assert result.settle == pytest.approx(50e-6 * np.log(100), rel=1e-3)
    assert result.final == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(ValueError):
        glitch(t, np.where(t <= EDGE, 1e-6, 0.0), EDGE, FOLLOWING)


def test_glitch_unsettled_at_the_following_event():
    t = np.linspace(0, FOLLOWING, 6001)
    y = np.where(t <= EDGE, 0.0, t - EDGE)
    assert np.isnan(glitch(t, y, EDGE, FOLLOWING).settle)


def test_area_above_crossing_triangles():
    # 0 to 2 and back over 2 s, level 1: two triangles of 0.5 s by 1
    t = np.array([0.0, 1.0, 2.0])
    assert area_above(t, np.array([0.0, 2.0, 0.0]), 1.0) == pytest.approx(0.5, rel=1e-12)
    assert area_above(t, np.array([2.0, 0.0, 2.0]), 1.0) == pytest.approx(0.5, rel=1e-12)
    assert area_above(t, np.array([3.0, 3.0, 3.0]), 1.0) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("edge, following", [(-1e-3, FOLLOWING), (EDGE, 7e-3), (5.7e-3, FOLLOWING)])
def test_glitch_record_not_covering_fails(edge, following):
    t, y = _pulse(5e-6, 10e-6)
    with pytest.raises(ValueError):
        glitch(t, y, edge, following)


@pytest.mark.parametrize("change", ["nan", "length", "order", "text"])
def test_glitch_garbled_record_fails(change):
    t, y = _pulse(5e-6, 10e-6)
    if change == "nan":
        y[1002] = np.nan
    elif change == "length":
        y = y[:-1]
    elif change == "order":
        t = t[::-1]
    elif change == "text":
        y = y.astype(str)
    with pytest.raises(ValueError):
        glitch(t, y, EDGE, FOLLOWING)


@pytest.mark.parametrize("glitches", [
    [(24e-6, 0.0, 1e-6, 120e-12, 5e-3), (1.4e-6, -1e-9, 1e-8, 2e-12, float("nan"))],
    [(1.4e-6, -1e-9, 1e-8, 2e-12, float("nan")), (24e-6, 0.0, 1e-6, 120e-12, 5e-3)],
    {"wake": (24e-6, 0.0, 1e-6, 120e-12, 5e-3), "change": (1.4e-6, -1e-9, 1e-8, 2e-12, 1e-4)},
])
def test_worst_glitch_either_order(glitches):
    assert worst_glitch(glitches) == (24e-6, -1e-9, 120e-12)


@pytest.mark.parametrize("first, second", [((2.0, 0.5, 9.0, 1.0, 9.0), (1.0, -0.5, 0.0, 3.0, 0.0)),
                                           ((1.0, -0.5, 0.0, 3.0, 0.0), (2.0, 0.5, 9.0, 1.0, 9.0))])
def test_worst_glitch_takes_each_figure_from_its_own_edge(first, second):
    # the final level and the time are no figures of their own: the largest (9) is never reported
    assert worst_glitch([first, second]) == (2.0, -0.5, 3.0)


@pytest.mark.parametrize("glitches", [[], [(1.0, 0.0, 0.5, 0.1)], [(1.0, 0.0, 0.5, float("nan"), 0.1)],
                                      [("a", "b", "c", "d", "e")], [1.0, 2.0], None])
def test_worst_glitch_bad_input_fails(glitches):
    with pytest.raises(ValueError):
        worst_glitch(glitches)


@pytest.mark.parametrize("spike, dip, excursion", [(0.5, 0.8, 0.8), (0.9, 0.3, 0.9)])
def test_edge_glitch_takes_larger_excursion(spike, dip, excursion):
    t = np.linspace(0, 10e-3, 10001)
    y = np.where(t < 2e-3, 1.0, 2.0)
    y[(t > 3e-3) & (t < 3.1e-3)] = 2.0 + spike
    y[(t > 4e-3) & (t < 4.1e-3)] = 1.0 - dip
    assert edge_glitch(t, y, 2e-3, 10e-3) == pytest.approx(excursion)


# voltage across a gate oxide

def test_oxide_voltage_known():
    # gate kicked 3.4 V below VSS under a 3.6 V source: 7.0 V, where a sum would give 0.2 V
    gate = np.array([0.0, -3.4, -1.0, 0.0])
    assert oxide_voltage_max(gate, [np.full(4, 3.6), 0.0]) == pytest.approx(7.0)
    assert oxide_voltage_max(gate, [0.0]) == pytest.approx(3.4)


@pytest.mark.parametrize("terminals", [
    [np.array([3.6, 3.6, 3.6]), np.array([0.0, 3.6, 0.5])],
    [np.array([0.0, 3.6, 0.5]), np.array([3.6, 3.6, 3.6])],
])
def test_oxide_voltage_worst_terminal_either_order(terminals):
    # gate above the drain by 4.1 V at the last point, below the source by at most 3.6 V
    gate = np.array([0.0, 2.0, 4.6])
    assert oxide_voltage_max(gate, terminals) == pytest.approx(4.1)


@pytest.mark.parametrize("gate, terminals", [
    ([], [0.0]),
    ([0.0, np.nan], [0.0]),
    ([0.0, 1.0], []),
    ([0.0, 1.0], [[0.0, 1.0, 2.0]]),
    ([0.0, 1.0], [[[0.0, 1.0]]]),
    ([0.0, 1.0], ["vdd"]),
    ([0.0, 1.0], "vdd"),
    ([0.0, 1.0], None),
])
def test_oxide_voltage_bad_input_fails(gate, terminals):
    with pytest.raises(ValueError):
        oxide_voltage_max(gate, terminals)


# loop gain by Tian's method

A0, P1, P2 = 1000.0, 2 * np.pi * 10.0, 2 * np.pi * 20e3
FREQ = np.logspace(-1, 7, 1601)


def _target(freq, sign=1.0):
    s = 2j * np.pi * freq
    return sign * A0 / ((1 + s / P1) * (1 + s / P2))


def _target_margin(p2=P2):
    # |T(jw)| = 1 is a quadratic in w^2
    b = 1 / P1 ** 2 + 1 / p2 ** 2
    a = 1 / (P1 * p2) ** 2
    w = math.sqrt((-b + math.sqrt(b * b + 4 * a * (A0 ** 2 - 1))) / (2 * a))
    return 180 - math.degrees(math.atan(w / P1) + math.atan(w / p2)), w / (2 * np.pi)


def _probe_runs(freq, sign=1.0, reversed_probe=False, gain=A0):
    """V(x) and I(Vprobe) of both Tian runs, by nodal analysis of a small loop.

    Nodes a and b are the two sides of the break. A forward path b -> c -> a
    and a reverse path a -> d -> b, each with its own transconductance and the
    pole P2 at its internal node, give the two-port y12 = kf / (1 + s/P2) and
    y21 = kr / (1 + s/P2). Shunts at a and b sum to G (1 + s/P1), so the loop
    gain is (kf + kr) / G over both poles.
    """
    g_a, g_b = 1e-6, 3e-6
    total = g_a + g_b
    c_a, c_b = 0.7 * total / P1, 0.3 * total / P1
    g_c, c_c = 1e-4, 1e-4 / P2
    kf, kr = sign * 0.99 * gain * total, sign * 0.01 * gain * total
    near, far = (0, 1) if reversed_probe else (1, 0)
    s = 2j * np.pi * np.asarray(freq)

    # unknowns: V(a), V(b), V(c), V(d), I(Vprobe)
    m = np.zeros((s.size, 5, 5), complex)
    m[:, 0, 0], m[:, 0, 2] = g_a + s * c_a, kf        # node a, forward sink
    m[:, 1, 1], m[:, 1, 3] = g_b + s * c_b, kr        # node b, reverse sink
    m[:, 2, 2], m[:, 2, 1] = g_c + s * c_c, -g_c      # node c follows b
    m[:, 3, 3], m[:, 3, 0] = g_c + s * c_c, -g_c      # node d follows a
    m[:, near, 4], m[:, far, 4] = 1.0, -1.0           # probe current, x to far side
    m[:, 4, near], m[:, 4, far] = 1.0, -1.0           # V(x) - V(far) = injected

    runs = []
    for v_inject, i_inject in [(1.0, 0.0), (0.0, 1.0)]:
        rhs = np.zeros((s.size, 5), complex)
        rhs[:, near], rhs[:, 4] = i_inject, v_inject
        solution = np.linalg.solve(m, rhs[..., None])[..., 0]
        runs += [solution[:, near], solution[:, 4]]
    return runs


def test_tian_matches_two_pole_loop():
    loop = tian_loop_gain(*_probe_runs(FREQ))
    np.testing.assert_allclose(loop, _target(FREQ), rtol=1e-9)
    assert loop[0].real > 900


def test_tian_phase_margin():
    expected_pm, expected_fu = _target_margin()
    pm, fu = phase_margin(FREQ, tian_loop_gain(*_probe_runs(FREQ)))
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert fu == pytest.approx(expected_fu, rel=0.01)
    assert 60 < pm < 70


def test_low_frequency_gain():
    assert low_frequency_gain(tian_loop_gain(*_probe_runs(FREQ))) == pytest.approx(A0, rel=1e-3)
    assert low_frequency_gain(tian_loop_gain(*_probe_runs(FREQ, gain=4.0))) == pytest.approx(4.0, rel=1e-3)
    assert low_frequency_gain(tian_loop_gain(*_probe_runs(FREQ, sign=-1.0))) == pytest.approx(-A0, rel=1e-3)


def test_low_frequency_gain_rejects_garbage():
    with pytest.raises(ValueError):
        low_frequency_gain([])
    with pytest.raises(ValueError):
        low_frequency_gain([complex("nan"), 1.0])


def test_tian_probe_orientation_does_not_matter():
    forward = tian_loop_gain(*_probe_runs(FREQ[::40]))
    backward = tian_loop_gain(*_probe_runs(FREQ[::40], reversed_probe=True))
    np.testing.assert_allclose(backward, forward, rtol=1e-9)


def test_voltage_injection_alone_misses_loading_and_reverse_path():
    # Middlebrook's single injection reads about 84 degrees on this loop.
    v_x, _, _, _ = _probe_runs(FREQ)
    middlebrook = -(v_x - 1.0) / v_x
    pm, _ = phase_margin(FREQ, middlebrook)
    assert abs(pm - _target_margin()[0]) > 2


def test_tian_positive_feedback_is_not_healthy():
    loop = tian_loop_gain(*_probe_runs(FREQ, sign=-1.0))
    np.testing.assert_allclose(loop, _target(FREQ, sign=-1.0), rtol=1e-9)
    with pytest.raises(ValueError, match="positive feedback"):
        phase_margin(FREQ, loop)


def test_tian_bad_input_fails():
    runs = _probe_runs(FREQ[:5])
    with pytest.raises(ValueError):
        tian_loop_gain(runs[0], runs[1][:-1], runs[2], runs[3])
    runs[2][1] = np.nan
    with pytest.raises(ValueError):
        tian_loop_gain(*runs)
    with pytest.raises(ValueError):
        tian_loop_gain([], [], [], [])


# phase margin

@pytest.mark.parametrize("p2", [2 * np.pi * 5e3, 2 * np.pi * 100e3])
def test_phase_margin_two_pole(p2):
    s = 2j * np.pi * FREQ
    expected_pm, expected_fu = _target_margin(p2)
    pm, fu = phase_margin(FREQ, A0 / ((1 + s / P1) * (1 + s / p2)))
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert fu == pytest.approx(expected_fu, rel=0.01)


def test_phase_margin_three_poles_past_180():
    s = 2j * np.pi * FREQ
    loop = 1e4 / ((1 + s / P1) * (1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e3)))
    pm, _ = phase_margin(FREQ, loop)
    assert pm < 0


def test_phase_margin_never_crosses_fails():
    with pytest.raises(ValueError, match="stays above 1"):
        phase_margin(FREQ[:600], _target(FREQ[:600]))


def test_phase_margin_starts_below_unity_fails():
    with pytest.raises(ValueError, match="below 1"):
        phase_margin(FREQ, _target(FREQ) / 2000)


@pytest.mark.parametrize("change", ["length", "order", "nan", "zero", "negative"])
def test_phase_margin_bad_input_fails(change):
    freq, loop = FREQ.copy(), _target(FREQ)
    if change == "length":
        loop = loop[:-1]
    elif change == "order":
        freq = freq[::-1]
    elif change == "nan":
        loop[10] = np.nan
    elif change == "zero":
        loop[700] = 0
    elif change == "negative":
        freq[0] = -1.0
    with pytest.raises(ValueError):
        phase_margin(freq, loop)

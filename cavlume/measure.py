"""Figures for the Cavlume benches, computed from ngspice vectors."""

from collections.abc import Mapping
from typing import NamedTuple

import numpy as np

GAIN = {"high": 1000.0, "medium": 100.0, "low": 10.0}
INPUT_RANGE = {"high": (10e-12, 10e-9), "medium": (100e-12, 100e-9), "low": (1e-9, 1e-6)}
FULL_SCALE = 10e-6


# input checks

def _array(values, name, kinds="biuf"):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.dtype.kind not in kinds:
        raise ValueError(f"{name} is not numeric (dtype {array.dtype})")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array.astype(complex if "c" in kinds else float)


def _vector(values, name, minimum=1, kinds="biuf"):
    array = _array(values, name, kinds)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, need at least {minimum}")
    return array


def _scalar(value, name, positive=False):
    array = _array(value, name)
    if array.ndim != 0:
        raise ValueError(f"{name} must be a single number")
    if positive and array <= 0:
        raise ValueError(f"{name} must be positive, got {float(array)}")
    return float(array)


def _same_length(first, second, first_name, second_name):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} points but {second_name} has {second.size}")


def _fit_line(x, y):
    if np.ptp(x) == 0:
        raise ValueError("input current does not vary, so no line can be fitted")
    slope = np.sum((x - x.mean()) * (y - y.mean())) / np.sum((x - x.mean()) ** 2)
    return slope, y.mean() - slope * x.mean()


# dark cancellation

def input_referred_error_pa(iout, gain, ilight, idark_light=0.0, idark_dark=0.0):
    """Output over gain minus the light current, in pA.

    The light diode carries ilight + idark_light and the dark diode idark_dark,
    so a correct front end gives iout = gain * (ilight + idark_light - idark_dark).
    Arrays broadcast, for a mismatch run.
    """
    gain = _scalar(gain, "gain", positive=True)
    currents = [_array(value, name) for value, name in
                [(iout, "iout"), (ilight, "ilight"), (idark_light, "idark_light"), (idark_dark, "idark_dark")]]
    try:
        iout, ilight, idark_light, idark_dark = np.broadcast_arrays(*currents)
    except ValueError:
        raise ValueError(f"current shapes do not match: {[c.shape for c in currents]}") from None
    error = (iout / gain - (ilight + idark_light - idark_dark)) * 1e12
    return float(error) if error.ndim == 0 else error


def worst_signed(values):
    """Value of largest magnitude, with its sign (first one on a tie)."""
    if isinstance(values, Mapping):
        values = list(values.values())
    array = _vector(values, "values")
    return float(array[np.argmax(np.abs(array))])


# transfer

def gain_error_signed_pct(iin, iout, gain, full_scale=FULL_SCALE):
    """Slope error of iout against iin between 10% and 90% of full scale, in %, signed."""
    iin = _vector(iin, "iin", minimum=3)
    iout = _vector(iout, "iout", minimum=3)
    _same_length(iin, iout, "iin", "iout")
    gain = _scalar(gain, "gain", positive=True)
    full_scale = _scalar(full_scale, "full_scale", positive=True)

    # The window is on |iout| so that an inverted transfer reads as -200 % instead of
    # being rejected for having no points.
    window = (np.abs(iout) >= 0.1 * full_scale) & (np.abs(iout) <= 0.9 * full_scale)
    if np.count_nonzero(window) < 3:
        raise ValueError(f"{np.count_nonzero(window)} points lie between 10% and 90% of "
                         f"full scale ({full_scale:g} A), need at least 3")
    slope, _ = _fit_line(iin[window], iout[window])
    return 100.0 * (slope / gain - 1.0)


def gain_error_pct(iin, iout, gain, full_scale=FULL_SCALE):
    """Magnitude of gain_error_signed_pct, in %."""
    return abs(gain_error_signed_pct(iin, iout, gain, full_scale))


def input_offset_pa(iin, iout, gain):
    """Intercept of the least-squares line of iout against iin, over the gain, in pA."""
    iin = _vector(iin, "iin", minimum=3)
    iout = _vector(iout, "iout", minimum=3)
    _same_length(iin, iout, "iin", "iout")
    gain = _scalar(gain, "gain", positive=True)
    _, offset = _fit_line(iin, iout)
    return 1e12 * offset / gain


def linearity_pct_fs(iin, iout, full_scale=FULL_SCALE):
    """Largest deviation of iout from its least-squares line, in % of full scale."""
    iin = _vector(iin, "iin", minimum=3)
    iout = _vector(iout, "iout", minimum=3)
    _same_length(iin, iout, "iin", "iout")
    full_scale = _scalar(full_scale, "full_scale", positive=True)
    slope, offset = _fit_line(iin, iout)
    return 100.0 * float(np.max(np.abs(iout - (slope * iin + offset)))) / full_scale


# step response

def _time_record(t, y):
    t = _vector(t, "t", minimum=3)
    y = _vector(y, "y", minimum=3)
    _same_length(t, y, "t", "y")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("t must be increasing")
    return t, y


def tail_mean(t, y, fraction=0.05):
    """Time average of y over the last `fraction` of the record."""
    t, y = _time_record(t, y)
    if not 0 < fraction <= 1:
        raise ValueError(f"fraction must lie in (0, 1], got {fraction}")
    tail = t >= t[-1] - fraction * (t[-1] - t[0])
    span = t[tail][-1] - t[tail][0]
    if span == 0:
        return float(np.mean(y[tail]))
    return float(np.trapezoid(y[tail], t[tail]) / span)


def settle_time(t, y, t_step, tol=0.01, final=None):
    """Time after t_step at which y enters and stays within tol * |final| of final, in s.

    final defaults to the mean of the last 5% of the record. The last 10% of the
    record must lie inside the band, so a run that ends too early fails.
    """
    t, y = _time_record(t, y)
    t_step = _scalar(t_step, "t_step")
    if not t[0] <= t_step < t[-1]:
        raise ValueError(f"t_step {t_step:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    tol = _scalar(tol, "tol", positive=True)
    if tol >= 1:
        raise ValueError(f"tol is a fraction, got {tol}")
    final = tail_mean(t, y) if final is None else _scalar(final, "final")
    band = tol * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so a band relative to it is empty")

    # record long enough
    outside = np.abs(y - final) > band
    tail = t >= t[-1] - 0.1 * (t[-1] - t[0])
    if np.any(outside[tail]):
        raise ValueError("y is outside the band in the last 10% of the record; run longer")

    after = t >= t_step
    if not np.any(outside & after):
        raise ValueError("y stays inside the band from t_step on, so no step was seen")
    return _last_entry(t[after], y[after], final, band) - t_step


def _last_entry(t, y, final, band):
    """Time at which y last enters the band around final; t[0] when it never leaves it."""
    outside = np.abs(y - final) > band
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return float(t[0])
    k = late[-1]
    if k == t.size - 1:
        raise ValueError("y is outside the band at the end of the record")
    above = abs(y[k] - final) - band
    below = abs(y[k + 1] - final) - band
    return float(t[k] + (t[k + 1] - t[k]) * above / (above - below))


# records over windows

def window(t, y, start, stop):
    """Points of y with start <= t <= stop; fails when the record does not cover the window."""
    t, y = _time_record(t, y)
    if t[0] > start or t[-1] < stop:
        raise ValueError(f"record {t[0]:g}..{t[-1]:g} s does not cover {start:g}..{stop:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points between {start:g} and {stop:g} s")
    return t[inside], y[inside]


def window_mean(t, y, start, stop):
    """Time average of y between start and stop."""
    t, y = window(t, y, start, stop)
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


# glitches after an edge

# The level an edge settles to is the mean over LEVEL_SPAN ending LEVEL_GUARD before the
# next event; the glitch figures read their final level right up to the next event.
LEVEL_SPAN = 0.5e-3
LEVEL_GUARD = 0.1e-3


def settled_level(t, y, event, span=LEVEL_SPAN, guard=LEVEL_GUARD):
    """Mean of y over `span` ending `guard` before `event`."""
    return window_mean(t, y, event - guard - span, event - guard)


def area_above(t, y, level):
    """Integral of max(0, y - level) over the record, exact for y linear between points."""
    t, y = _time_record(t, y)
    level = _scalar(level, "level")
    first, second = y[:-1] - level, y[1:] - level
    step = np.diff(t)
    area = np.where((first >= 0) & (second >= 0), 0.5 * (first + second) * step, 0.0)

    # segments that cross the level keep their triangle above it
    falling = (first > 0) & (second < 0)
    rising = (first < 0) & (second > 0)
    area[falling] = 0.5 * first[falling] ** 2 / (first[falling] - second[falling]) * step[falling]
    area[rising] = 0.5 * second[rising] ** 2 / (second[rising] - first[rising]) * step[rising]
    return float(np.sum(area))


def _edge_span(t, y, edge, following, span, guard):
    t, y = _time_record(t, y)
    edge = _scalar(edge, "edge")
    following = _scalar(following, "following")
    if following - guard - span <= edge:
        raise ValueError(f"the level before {following:g} s is read before the edge at {edge:g} s")
    return t, y, edge, following


def edge_glitch(t, y, edge, following, span=LEVEL_SPAN):
    """Largest excursion of y after an edge beyond the levels before and after it.

    The levels are settled_level before the edge and before the following event; the
    excursion is taken from the edge to the end of the second span.
    """
    t, y, edge, following = _edge_span(t, y, edge, following, span, LEVEL_GUARD)
    before = settled_level(t, y, edge, span)
    after = settled_level(t, y, following, span)
    _, inside = window(t, y, edge, following - LEVEL_GUARD)
    over = float(np.max(inside)) - max(before, after)
    under = min(before, after) - float(np.min(inside))
    return max(over, under, 0.0)


class Glitch(NamedTuple):
    peak: float
    low: float
    final: float
    area: float
    settle: float


def glitch(t, y, edge, following, span=LEVEL_SPAN, tol=0.01, scale=None):
    """Highest and lowest y from an edge to the following event, its final level, its area above that level,
    and the time from the edge to within tol of the final level.

    The final level is the mean of y over the last `span` before the following event
    (the next edge, or the end of the run). The area is in units of y times seconds:
    for a current, the charge delivered above the final level. The band is tol times
    |scale|, by default |final|; the time is NaN when y is still outside it at the
    following event.
    """
    t, y, edge, following = _edge_span(t, y, edge, following, span, 0.0)
    tol = _scalar(tol, "tol", positive=True)
    final = settled_level(t, y, following, span, guard=0.0)
    band = tol * abs(final if scale is None else _scalar(scale, "scale"))
    if band == 0:
        raise ValueError("the band around the final level is empty")
    span_t, span_y = window(t, y, edge, following)

    # the span from exactly the edge to exactly the following event
    ends = np.interp([edge, following], t, y)
    span_t = np.concatenate([[edge], span_t, [following]])
    span_y = np.concatenate([[ends[0]], span_y, [ends[1]]])
    try:
        settle = _last_entry(span_t, span_y, final, band) - edge
    except ValueError:
        settle = float("nan")
    return Glitch(float(np.max(span_y)), float(np.min(span_y)), final, area_above(span_t, span_y, final), settle)


def worst_glitch(glitches):
    """Highest peak, lowest low and largest area over edges, each given as a Glitch.

    The settling time is no part of the worst, and may be NaN.
    """
    if isinstance(glitches, Mapping):
        glitches = list(glitches.values())
    try:
        rows = [tuple(row) for row in glitches]
    except TypeError:
        raise ValueError("glitches must be a list of Glitch") from None
    if not rows or any(len(row) != len(Glitch._fields) for row in rows):
        raise ValueError(f"glitches must hold {', '.join(Glitch._fields)} per edge")
    table = _array([row[:4] for row in rows], "glitches")
    return float(np.max(table[:, 0])), float(np.min(table[:, 1])), float(np.max(table[:, 3]))


# device stress

def oxide_voltage_max(gate, terminals):
    """Largest voltage across a gate oxide: the largest |V(gate) - V(terminal)| over the record.

    terminals holds the source, drain and well, each a vector of the gate's record or a
    fixed level in V (VSS as 0).
    """
    gate = _vector(gate, "gate")
    if isinstance(terminals, (str, bytes)) or not hasattr(terminals, "__len__") or len(terminals) == 0:
        raise ValueError("terminals must list at least one vector or level")
    largest = 0.0
    for index, terminal in enumerate(terminals):
        level = _array(terminal, f"terminal {index}")
        if level.ndim == 1:
            _same_length(gate, level, "gate", f"terminal {index}")
        elif level.ndim != 0:
            raise ValueError(f"terminal {index} must be a vector or a level")
        largest = max(largest, float(np.max(np.abs(gate - level))))
    return largest


# loop stability

def tian_loop_gain(voltage_run_v, voltage_run_i, current_run_v, current_run_i):
    """Loop gain by Tian's method, as a return ratio: a stable negative-feedback loop has T(0) large and positive.

    The probe breaks the loop between nodes a and b with a zero-volt source
    `Vprobe x a DC 0 AC 1` and a wire from x to b, and injects at x with
    `Iprobe 0 x DC 0 AC 0`. Run 1 has AC 1 on Vprobe only, run 2 on Iprobe only.
    Arguments are V(x) and I(Vprobe), the ngspice branch current, of each run.
    See M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, January 2001.
    """
    v1 = _vector(voltage_run_v, "voltage_run_v", kinds="biufc")
    i1 = _vector(voltage_run_i, "voltage_run_i", kinds="biufc")
    v2 = _vector(current_run_v, "current_run_v", kinds="biufc")
    i2 = _vector(current_run_i, "current_run_i", kinds="biufc")
    for array, name in [(i1, "voltage_run_i"), (v2, "current_run_v"), (i2, "current_run_i")]:
        _same_length(v1, array, "voltage_run_v", name)

    # The paper calls -T the loop gain; we keep the return ratio so that the
    # critical point is -1 and the phase margin is 180 degrees plus the phase.
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(d == 1):
        raise ValueError("probe data give 2(I1 V2 - V1 I2) + V1 + I2 = 1, an infinite loop gain")
    return d / (1.0 - d)


def low_frequency_gain(loop_gain):
    """Real part of the loop gain at the first point of the sweep.

    A negative-feedback loop reads large and positive; positive feedback reads negative.
    """
    loop = _vector(loop_gain, "loop_gain", kinds="biufc")
    return float(np.real(loop[0]))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency in Hz, as (pm_deg, f_unity).

    Taken at the first point where |T| falls through 1. The sweep must start
    below the first pole, where T must be positive (phase within 60 degrees of
    zero), or the data are rejected as positive feedback or a reversed probe.
    """
    freq = _vector(freq, "freq", minimum=2)
    loop = _vector(loop_gain, "loop_gain", minimum=2, kinds="biufc")
    _same_length(freq, loop, "freq", "loop_gain")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("freq must be positive and increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")

    # start of sweep
    if magnitude[0] <= 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at {freq[0]:g} Hz, already at or below 1")
    start_phase = np.degrees(np.angle(loop[0]))
    if abs(start_phase) > 60:
        raise ValueError(f"T has phase {start_phase:.1f} deg at {freq[0]:g} Hz, not near 0: positive "
                         "feedback, a reversed probe, or a sweep that starts above the first pole")

    # first unity crossing
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError(f"|T| stays above 1 up to {freq[-1]:g} Hz")
    k = below[0] - 1
    phase = np.degrees(np.unwrap(np.angle(loop)))
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    f_unity = float(np.exp(np.log(freq[k]) + weight * (np.log(freq[k + 1]) - np.log(freq[k]))))
    pm_deg = 180.0 + phase[k] + weight * (phase[k + 1] - phase[k])
    return float(pm_deg), f_unity

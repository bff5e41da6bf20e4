"""Figures of each bench, from the files its deck leaves in the run folder.

Run as `python3 -m cavlume.post BENCH`; the folder is $SIGNOFF_DIR, or the current one.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from cavlume import stress as sequence
from cavlume.measure import (GAIN, LEVEL_GUARD, edge_glitch, gain_error_pct, glitch, input_offset_pa,
                             input_referred_error_pa, linearity_pct_fs, low_frequency_gain, phase_margin,
                             oxide_voltage_max, settle_time, settled_level, tian_loop_gain, window, window_mean,
                             worst_glitch, worst_signed)
from cavlume.waves import read_wrdata

LIGHT_A = 1e-9
DARK_A = 500e-12

# Event times of bench/wake.sp, bench/system.sp and bench/relight.sp, in seconds. Each
# deck's PWL sources use the same times.
WAKE = {"wake": 1e-3, "high": (10.4e-3, 10.9e-3), "end": 11.6e-3,
        "edges": {"wake_high": (1e-3, 11e-3), "high_off": (11e-3, 11.6e-3)}}
SYSTEM = {
    "starts": {"high": 0.0, "medium": 1e-3, "high_again": 6e-3, "low": 11e-3, "high_last": 16e-3},
    "modes": {"high": (0.4e-3, 0.9e-3), "medium": (5.4e-3, 5.9e-3), "low": (15.4e-3, 15.9e-3)},
    "skew": (1e-3, 1.2e-3),
    # each GS edge and the event after it
    "edges": {
        "high_medium": (1e-3, 6e-3),
        "medium_high": (6e-3, 11e-3),
        "high_low": (11e-3, 16e-3),
        "low_high": (16e-3, 21e-3),
    },
    "end": 21e-3,
}
RELIGHT = {"dark": 1e-3, "light": 9e-3, "end": 19e-3}

# Event times of bench/step.sp, in seconds.
STEP = {"rise": (2e-3, 6e-3), "fall": (6e-3, 16e-3), "overload_release": (18e-3, 40e-3)}

# Rising step of bench/step_range.sp. With 4 pF the cathode returns to VREF with a time
# constant of a few ms and its charging current still reads 0.2 % at 6 ms, so the final
# value is taken 14 ms after the step.
STEP_RANGE = {"rise": (2e-3, 16e-3)}

# Windows of bench/power.sp, in seconds.
POWER = {"off_dark": (1.5e-3, 2e-3), "off_light": (3.5e-3, 4e-3), "dark": (14e-3, 15e-3)}

# Windows of bench/supply.sp, in seconds; both steps come at 2 ms.
SUPPLY = {"before": (1.5e-3, 2e-3), "after": (2e-3, 8e-3), "settled": (7e-3, 8e-3)}

# bench/stress.sp: PD may rise no sooner than this after a 00 begins (the shortest entry
# window is 8.5 us, at fast_hot), and must be low again this long after the 00 ends.
STRESS_PD_DELAY = 5e-6
STRESS_PD_RELEASE = 2e-6
# the end level is the mean over this span, the last of the run
STRESS_END_SPAN = 0.2e-3
STRESS_SEQUENCE = Path(__file__).resolve().parent.parent / "bench" / "stress_sequence.spice"

LOOPS = ["cathode_light", "cathode_dark", "eq_a", "eq_b", "eq_c", "level_shift"]
LOOP_CASES = ["least", "greatest"]
TIGHT_LOOPS = ["eq_a", "level_shift"]

# passes of bench/loops_range.sp: the photodiodes at 0.5 pF and 4 pF at the cathode
RANGE_DIODES = ["small", "large"]

# A loop with less gain than this at the start of its sweep counts as failed.
MIN_LOOP_GAIN = 10.0


def _single(data, name):
    values = data[name]
    if values.size != 1:
        raise ValueError(f"{name}: expected one operating point, got {values.size} values")
    return float(values[0])


def dark(folder):
    nominal = read_wrdata(folder / "dark_op.txt", ["iout", "cathode_diff"])
    tight = read_wrdata(folder / "dark_tight.txt", ["iout", "cathode_diff"])
    residual = input_referred_error_pa(_single(nominal, "iout"), GAIN["high"], LIGHT_A, DARK_A, DARK_A)
    residual_tight = input_referred_error_pa(_single(tight, "iout"), GAIN["high"], LIGHT_A, DARK_A, DARK_A)
    return {
        "residual_pa": residual,
        "cathode_diff_mv": 1e3 * _single(nominal, "cathode_diff"),
        "gmin_shift_pa": abs(residual_tight - residual),
    }


def _mode_errors(t, iout):
    return {mode: input_referred_error_pa(window_mean(t, iout, start, stop), GAIN[mode], LIGHT_A)
            for mode, (start, stop) in SYSTEM["modes"].items()}


def _cathode_min(data):
    return float(min(np.min(data["kl"]), np.min(data["kd"])))


GLITCH_TABLE = "glitch_table.txt"

# mode left and mode entered at each GS edge of the wake and system benches
EDGE_MODES = {"wake_high": ("off", "high"), "high_medium": ("high", "medium"), "medium_high": ("medium", "high"),
              "high_low": ("high", "low"), "low_high": ("low", "high"), "high_off": ("high", "off")}


def _ms(seconds):
    return "unsettled" if np.isnan(seconds) else f"{1e3 * seconds:.4f}"


def glitch_table(edges, glitches):
    """Text table of each edge: its time, the modes, peak, lowest and final IOUT, the charge above it and
    the time to 1%.

    edges maps each edge's name to (time, following event) in s, glitches to its Glitch.
    No line holds "=", so none reads as a figure.
    """
    lines = [f"{'edge':<13}{'at (ms)':>8}  {'from':<7}{'to':<7}{'peak (uA)':>11}{'lowest (uA)':>13}"
             f"{'final (uA)':>12}{'charge (pC)':>13}{'to 1% (ms)':>12}"]
    for name, (edge, _) in edges.items():
        entered_from, entered = EDGE_MODES[name]
        peak, low, final, charge, settle = glitches[name]
        lines.append(f"{name:<13}{1e3 * edge:>8.3f}  {entered_from:<7}{entered:<7}{1e6 * peak:>11.4f}"
                     f"{1e6 * low:>13.4f}{1e6 * final:>12.4f}{1e12 * charge:>13.4f}{_ms(settle):>12}")
    return "\n".join(lines) + "\n"


def _edge_glitches(folder, t, iout, edges):
    """Glitch of each edge, with its figures; the table goes to GLITCH_TABLE in folder and to stdout.

    Into power-down the final level is near zero, so the time to 1% is taken against the
    level before the edge instead.
    """
    figures, glitches = {}, {}
    for name, (edge, following) in edges.items():
        scale = settled_level(t, iout, edge, guard=0.0) if EDGE_MODES[name][1] == "off" else None
        glitches[name] = glitch(t, iout, edge, following, scale=scale)
        figures[f"glitch_peak_{name}_ua"] = 1e6 * glitches[name].peak
        figures[f"glitch_low_{name}_ua"] = 1e6 * glitches[name].low
        figures[f"glitch_final_{name}_ua"] = 1e6 * glitches[name].final
        figures[f"glitch_charge_{name}_pc"] = 1e12 * glitches[name].area

    table = glitch_table(edges, glitches)
    (folder / GLITCH_TABLE).write_text(table)
    print(table, end="")
    return figures, glitches


def _worst_glitch_figures(t, iout, edges, glitches):
    """Worst peak, lowest IOUT and charge over edges, and the largest excursion beyond the levels around each."""
    excursions = [1e9 * edge_glitch(t, iout, *edges[name]) for name in edges]
    peak, low, charge = worst_glitch([glitches[name] for name in edges])
    figures = {f"glitch_{name}_na": excursion for name, excursion in zip(edges, excursions)}
    figures.update({"glitch_max_na": max(excursions), "glitch_peak_ua": 1e6 * peak, "glitch_low_ua": 1e6 * low,
                    "glitch_charge_pc": 1e12 * charge})
    return figures


def wake(folder):
    data = read_wrdata(folder / "wake_tran.txt", ["iout", "kl", "kd", "pd"])
    t, iout = data["x"], data["iout"]
    wake_t, wake_i = window(t, iout, WAKE["wake"] - LEVEL_GUARD, WAKE["high"][1])
    figures = {
        "wake_ms": 1e3 * settle_time(wake_t, wake_i, WAKE["wake"]),
        "error_high_pa": input_referred_error_pa(window_mean(t, iout, *WAKE["high"]), GAIN["high"], LIGHT_A),
        "cathode_min_v": _cathode_min(data),
    }

    # the wake-up edge, and the entry into power-down after the reading
    edge_figures, glitches = _edge_glitches(folder, t, iout, WAKE["edges"])
    figures.update(edge_figures)
    figures.update(_worst_glitch_figures(t, iout, {"wake_high": WAKE["edges"]["wake_high"]}, glitches))
    off = glitches["high_off"]
    figures.update({"pd_glitch_peak_ua": 1e6 * off.peak, "pd_glitch_low_ua": 1e6 * off.low,
                    "pd_glitch_charge_pc": 1e12 * off.area})
    figures.update(boost_node(folder))
    return figures


def boost_node(folder):
    """Lowest BKC of cav_bias through the run, and the largest voltage across the gate oxide of
    the two devices whose gate is on it (XMUA, source and well on VDD; XMUB, on VSS)."""
    data = read_wrdata(folder / "wake_boost.txt", ["bkc", "bstb", "supply"])
    pmos = oxide_voltage_max(data["bkc"], [data["supply"], data["bstb"]])
    nmos = oxide_voltage_max(data["bkc"], [0.0, data["bstb"]])
    return {"bkc_oxide_pmos_v": pmos, "bkc_oxide_nmos_v": nmos, "bkc_oxide_v": max(pmos, nmos),
            "bkc_low_v": float(np.min(data["bkc"]))}


def system(folder):
    data = read_wrdata(folder / "system_tran.txt", ["iout", "kl", "kd", "pd"])
    t, iout = data["x"], data["iout"]
    errors = _mode_errors(t, iout)
    _, skew_pd = window(t, data["pd"], *SYSTEM["skew"])
    figures = {f"error_{mode}_pa": value for mode, value in errors.items()}
    figures.update({
        "error_pa": worst_signed(errors),
        "cathode_min_v": _cathode_min(data),
        "pd_skew_max_v": float(np.max(skew_pd)),
    })
    for name, (edge, following) in SYSTEM["edges"].items():
        span_t, span_i = window(t, iout, edge - LEVEL_GUARD, following - LEVEL_GUARD)
        figures[f"mode_settle_{name}_ms"] = 1e3 * settle_time(span_t, span_i, edge)
    figures["mode_settle_max_ms"] = max(figures[f"mode_settle_{name}_ms"] for name in SYSTEM["edges"])
    edge_figures, glitches = _edge_glitches(folder, t, iout, SYSTEM["edges"])
    figures.update(edge_figures)
    figures.update(_worst_glitch_figures(t, iout, SYSTEM["edges"], glitches))

    # the tight rerun covers the first high-gain reading
    tight = read_wrdata(folder / "system_tight.txt", ["iout"])
    high_tight = input_referred_error_pa(window_mean(tight["x"], tight["iout"], *SYSTEM["modes"]["high"]),
                                         GAIN["high"], LIGHT_A)
    figures["gmin_shift_pa"] = abs(high_tight - figures["error_high_pa"])
    return figures


def relight(folder):
    data = read_wrdata(folder / "relight_tran.txt", ["iout", "kl", "kd"])
    span_t, span_i = window(data["x"], data["iout"], RELIGHT["light"] - LEVEL_GUARD, RELIGHT["end"])
    return {"dark_to_light_ms": 1e3 * settle_time(span_t, span_i, RELIGHT["light"]),
            "cathode_min_v": _cathode_min(data)}


def transfer(folder):
    gain_errors, linearities, offsets = {}, {}, {}
    for mode in GAIN:
        data = read_wrdata(folder / f"transfer_{mode}.txt", ["iout"])
        iin = 1e-9 * data["x"]
        gain_errors[mode] = gain_error_pct(iin, data["iout"], GAIN[mode])
        linearities[mode] = linearity_pct_fs(iin, data["iout"])
        offsets[mode] = input_offset_pa(iin, data["iout"], GAIN[mode])
    tight = read_wrdata(folder / "transfer_high_tight.txt", ["iout"])
    figures = {f"gain_error_{mode}_pct": value for mode, value in gain_errors.items()}
    figures.update({f"linearity_{mode}_pct_fs": value for mode, value in linearities.items()})
    figures.update({f"offset_{mode}_pa": value for mode, value in offsets.items()})
    figures["offset_pa"] = worst_signed(offsets)
    figures["gain_error_pct"] = max(gain_errors.values())
    figures["linearity_pct_fs"] = max(linearities.values())
    figures["gmin_shift_pct"] = abs(gain_error_pct(1e-9 * tight["x"], tight["iout"], GAIN["high"])
                                    - gain_errors["high"])
    return figures


STEP_FIGURES = {"settle_ms": "rise", "fall_settle_ms": "fall", "overload_ms": "overload_release"}


def _step_figures(data, names=tuple(STEP_FIGURES), events=STEP):
    t, iout = data["x"], data["iout"]
    figures = {}
    for name in names:
        start, stop = events[STEP_FIGURES[name]]
        span_t, span_i = window(t, iout, start - 0.1e-3, stop)
        figures[name] = 1e3 * settle_time(span_t, span_i, start)
    return figures


def step(folder):
    figures = _step_figures(read_wrdata(folder / "step_tran.txt", ["iout"]))
    # the tight rerun covers the rising step alone
    tight = _step_figures(read_wrdata(folder / "step_tight.txt", ["iout"]), ("settle_ms",))
    figures["gmin_shift_ms"] = abs(tight["settle_ms"] - figures["settle_ms"])
    return figures


def step_range(folder):
    """Rising step with the largest diode of the range: settling, cathode dip and the 1 nA level at tight gmin."""
    data = read_wrdata(folder / "step_range_tran.txt", ["iout", "kl"])
    figures = _step_figures(data, ("settle_ms",), STEP_RANGE)
    start, stop = STEP_RANGE["rise"]
    before = window_mean(data["x"], data["kl"], start - 0.5e-3, start - 0.1e-3)
    _, after = window(data["x"], data["kl"], start, stop)
    figures["cathode_dip_mv"] = 1e3 * (before - float(np.min(after)))
    # both levels are operating points: the transient's first point and the tight rerun
    tight = _single(read_wrdata(folder / "step_range_tight.txt", ["iout"]), "iout")
    figures["gmin_shift_pa"] = 1e12 * abs(tight - float(data["iout"][0])) / GAIN["high"]
    return figures


def loop_gain(folder, loop, case, diode="nominal"):
    """Frequencies in Hz and loop gain of one loop, from its two Tian runs."""
    runs = [read_wrdata(folder / f"loop_{diode}_{loop}_{case}_{run}.txt", ["vx", "ip"], complex_values=True)
            for run in ("v", "i")]
    if not np.array_equal(runs[0]["x"], runs[1]["x"]):
        raise ValueError(f"{loop} {case}: the two runs have different frequencies")
    return np.real(runs[0]["x"]), tian_loop_gain(runs[0]["vx"], runs[0]["ip"], runs[1]["vx"], runs[1]["ip"])


def loop_margin(folder, loop, case, diode="nominal"):
    """Phase margin in degrees and low-frequency gain of one loop.

    A loop whose gain at the start of the sweep is under MIN_LOOP_GAIN holds nothing, so
    its margin is given as 0 and a note says why.
    """
    freq, gain = loop_gain(folder, loop, case, diode)
    low = low_frequency_gain(gain)
    if low < MIN_LOOP_GAIN:
        print(f"note: {loop} at the {case} current ({diode} diode) has a low-frequency loop gain of "
              f"{low:.3g}, under {MIN_LOOP_GAIN:g}, so it counts as failed (margin 0 deg)")
        return 0.0, low
    pm_deg, _ = phase_margin(freq, gain)
    return pm_deg, low


def _loop_figures(folder, diode):
    """Margin and low-frequency gain of every loop at both currents with one diode."""
    margins, gains = {}, {}
    for loop in LOOPS:
        for case in LOOP_CASES:
            margins[f"{loop}_{case}"], gains[f"{loop}_{case}"] = loop_margin(folder, loop, case, diode)
    return margins, gains


def _eq_a_point(folder, name):
    data = read_wrdata(folder / f"loops_op_nominal_{name}.txt", ["out", "tail", "vdd"])
    return {key: _single(data, key) for key in ("out", "tail", "vdd")}


def eq_a_range_mv(least, greatest):
    """Distances of eq A's output from its floor at the greatest current and from its ceiling at the least, in mV.

    The floor is the tail node, where the output-side input stack has no V_DS left; the
    ceiling is VDD, where the load has no V_SD left. Each argument holds the operating
    point as out, tail and vdd in volts.
    """
    return 1e3 * (greatest["out"] - greatest["tail"]), 1e3 * (least["vdd"] - least["out"])


def loops(folder):
    margins, gains = _loop_figures(folder, "nominal")
    figures = {f"pm_{name}_deg": value for name, value in margins.items()}
    figures["pm_min_deg"] = min(margins.values())
    figures.update({f"lf_gain_{name}": value for name, value in gains.items()})
    figures["lf_gain_min"] = min(gains.values())

    # eq A output range, and the tight rerun at the greatest current
    points = {name: _eq_a_point(folder, name) for name in ("least", "greatest", "greatest_tight")}
    floor_mv, ceiling_mv = eq_a_range_mv(points["least"], points["greatest"])
    floor_tight_mv, _ = eq_a_range_mv(points["least"], points["greatest_tight"])
    figures["eq_a_floor_mv"] = floor_mv
    figures["eq_a_ceiling_mv"] = ceiling_mv
    figures["gmin_shift_mv"] = abs(floor_tight_mv - floor_mv)
    figures["gmin_shift_deg"] = max(abs(loop_margin(folder, loop, "greatest_tight")[0]
                                        - margins[f"{loop}_greatest"]) for loop in TIGHT_LOOPS)
    return figures


def loops_range(folder):
    """Every loop's margin with the smallest and the largest diode of the range, and the least of all."""
    figures, least_margin, least_gain = {}, {}, {}
    for diode in RANGE_DIODES:
        margins, gains = _loop_figures(folder, diode)
        figures.update({f"pm_{diode}_{name}_deg": value for name, value in margins.items()})
        figures.update({f"lf_gain_{diode}_{name}": value for name, value in gains.items()})
        least_margin[diode] = min(margins.values())
        least_gain[diode] = min(gains.values())
        figures[f"pm_min_{diode}_deg"] = least_margin[diode]
    figures["pm_min_deg"] = min(least_margin.values())
    figures["lf_gain_min"] = min(least_gain.values())
    return figures


def power(folder):
    data = read_wrdata(folder / "power_tran.txt", ["idd"])
    t, idd = data["x"], data["idd"]
    off_dark = window_mean(t, idd, *POWER["off_dark"])
    off_light = window_mean(t, idd, *POWER["off_light"])
    return {
        "idd_off_dark_na": 1e9 * off_dark,
        "idd_off_light_na": 1e9 * off_light,
        "idd_off_na": 1e9 * max(off_dark, off_light),
        "idd_dark_ua": 1e6 * window_mean(t, idd, *POWER["dark"]),
    }


def _supply_shift(data):
    """Largest excursion after the step, and the signed shift in the last millisecond, in %."""
    t, iout = data["x"], data["iout"]
    before = window_mean(t, iout, *SUPPLY["before"])
    if before == 0:
        raise ValueError("output before the step is zero, so no relative shift exists")
    _, after = window(t, iout, *SUPPLY["after"])
    settled = window_mean(t, iout, *SUPPLY["settled"])
    return (100.0 * float(np.max(np.abs(after - before))) / abs(before),
            100.0 * (settled - before) / abs(before))


def supply(folder):
    shift, settled = _supply_shift(read_wrdata(folder / "supply_tran.txt", ["iout"]))
    bias_shift, bias_settled = _supply_shift(read_wrdata(folder / "supply_bias.txt", ["iout"]))
    tight, _ = _supply_shift(read_wrdata(folder / "supply_tight.txt", ["iout"]))
    return {"output_shift_pct": shift, "output_settled_pct": settled,
            "bias_shift_pct": bias_shift, "bias_settled_pct": bias_settled,
            "gmin_shift_pct": abs(tight - shift)}


_STOP = re.compile(r"^\.csparam\s+stress_stop\s*=\s*(\S+)\s*$", re.IGNORECASE)


def stress_stop(path=STRESS_SEQUENCE):
    """Stop time of the stress bench, from the .csparam line of its sequence file, in s."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    stops = [match.group(1) for match in map(_STOP.match, path.read_text().splitlines()) if match]
    if len(stops) != 1:
        raise ValueError(f"{path}: expected one '.csparam stress_stop = ...' line, found {len(stops)}")
    try:
        stop = float(stops[0])
    except ValueError:
        raise ValueError(f"{path}: stress_stop {stops[0]!r} is not a number") from None
    if not np.isfinite(stop) or stop <= 0:
        raise ValueError(f"{path}: stress_stop {stop} is not a positive time")
    return stop


def end_reached(t, stop):
    """1 when the record reaches the stop time (to within 1 ns), else 0."""
    return 1.0 if float(np.max(t)) >= stop - 1e-9 else 0.0


def code_intervals(t, gs2, gs1, vdd):
    """GS codes as (start, stop, code), read from the pins against half the supply.

    A code starts at the first point that shows it; the last one stops at the record's end.
    """
    t = np.asarray(t, float)
    high2 = np.asarray(gs2) > 0.5 * np.asarray(vdd)
    high1 = np.asarray(gs1) > 0.5 * np.asarray(vdd)
    codes = 2 * high2.astype(int) + high1.astype(int)
    starts = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1))
    stops = np.concatenate((t[starts[1:]], [t[-1]]))
    return [(float(t[k]), float(stop), f"{codes[k] >> 1}{codes[k] & 1}") for k, stop in zip(starts, stops)]


def pd_windows(intervals, t0):
    """Spans in which PD may be high: each 00 from STRESS_PD_DELAY after it begins (from the
    record's start for a 00 that opens the record) to STRESS_PD_RELEASE after it ends."""
    windows = []
    for start, stop, code in intervals:
        if code != "00":
            continue
        opens = t0 if start <= t0 else start + STRESS_PD_DELAY
        closes = stop + STRESS_PD_RELEASE
        if closes > opens:
            windows.append((opens, closes))
    return windows


def pd_stray(t, pd, windows):
    """Highest PD outside every window, in V, and the time of it."""
    t = np.asarray(t, float)
    pd = np.asarray(pd, float)
    outside = np.ones(t.shape, bool)
    for opens, closes in windows:
        outside &= ~((t >= opens) & (t <= closes))
    if not np.any(outside):
        raise ValueError("no point of the record lies outside the windows after 00")
    k = np.argmax(np.where(outside, pd, -np.inf))
    return float(pd[k]), float(t[k])


def rising_count(y, threshold):
    """Rising crossings of y through threshold (an array or a number)."""
    above = np.asarray(y) > threshold
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def _stress_figures(data, stop):
    t, iout = data["x"], data["iout"]
    reached = end_reached(t, stop)
    if not reached:
        print(f"note: the transient stopped at {1e3 * t[-1]:.6g} ms of {1e3 * stop:.6g} ms, so no other "
              f"figure is read")
        return {"end_reached": reached}

    intervals = code_intervals(t, data["gs2"], data["gs1"], data["vdd"])
    if intervals[-1][2] == "00":
        raise ValueError("the run ends in power-down, not in a gain mode")
    stray, stray_t = pd_stray(t, data["pd"], pd_windows(intervals, t[0]))
    if stray > 0.5 * float(np.interp(stray_t, t, data["vdd"])):
        print(f"note: PD high at {1e3 * stray_t:.6g} ms, outside the windows after 00")
    last = intervals[-1][0]
    reference = window_mean(t, iout, *sequence.reference_window())
    if reference <= 0:
        raise ValueError(f"reference output {reference:g} A is not positive")
    end = window_mean(t, iout, t[-1] - STRESS_END_SPAN, t[-1])
    figures = {
        "end_reached": reached,
        "pd_stray_max_v": stray,
        "power_downs": float(rising_count(data["pd"], 0.5 * data["vdd"])),
        "changes": float(len(intervals) - 1),
        "reference_ua": 1e6 * reference,
        "end_error_pct": 100.0 * (end - reference) / reference,
    }
    span_t, span_i = window(t, iout, last - 0.1e-3, t[-1])
    try:
        figures["settle_ms"] = 1e3 * settle_time(span_t, span_i, last, final=reference)
    except ValueError as error:
        print(f"note: no time to 1 % after the last change: {error}")
    return figures


def stress(folder, sequence_file=STRESS_SEQUENCE):
    data = read_wrdata(folder / "stress_tran.txt", ["iout", "gs2", "gs1", "pd", "vdd"])
    return _stress_figures(data, stress_stop(sequence_file))


BENCHES = {"dark": dark, "wake": wake, "system": system, "relight": relight, "transfer": transfer,
           "step": step, "loops": loops, "power": power, "supply": supply, "stress": stress,
           "step_range": step_range, "loops_range": loops_range}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m cavlume.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (OSError, ValueError) as error:
        print(f"cavlume.post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

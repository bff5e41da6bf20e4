"""Figures of each bench, from the files its deck leaves in the run folder.

Run as `python3 -m cavlume.post BENCH`; the folder is $SIGNOFF_DIR, or the current one.
"""

import os
import sys
from pathlib import Path

import numpy as np

from cavlume.measure import (GAIN, gain_error_pct, input_offset_pa, input_referred_error_pa,
                             linearity_pct_fs, low_frequency_gain, phase_margin, settle_time,
                             tian_loop_gain, worst_signed)
from cavlume.waves import read_wrdata

LIGHT_A = 1e-9
DARK_A = 500e-12

# Event times of bench/system.sp, in seconds. The deck's PWL sources use the same times.
SYSTEM = {
    "wake": 1e-3,
    "starts": {"high": 1e-3, "medium": 11e-3, "high_again": 16e-3, "low": 21e-3, "high_last": 26e-3},
    "modes": {"high": (10.4e-3, 10.9e-3), "medium": (15.4e-3, 15.9e-3), "low": (25.4e-3, 25.9e-3)},
    "skew": (11e-3, 11.2e-3),
    # each GS edge and the event after it
    "edges": {
        "wake_high": (1e-3, 11e-3),
        "high_medium": (11e-3, 16e-3),
        "medium_high": (16e-3, 21e-3),
        "high_low": (21e-3, 26e-3),
        "low_high": (26e-3, 31e-3),
    },
    "dark": 31e-3,
    "light": 39e-3,
    "end": 49e-3,
}

# Level before an edge and after it, averaged over this span ending 0.1 ms before the event.
LEVEL_SPAN = 0.5e-3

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

LOOPS = ["cathode_light", "cathode_dark", "eq_a", "eq_b", "eq_c", "level_shift"]
LOOP_CASES = ["least", "greatest"]
TIGHT_LOOPS = ["eq_a", "level_shift"]

# passes of bench/loops_range.sp: the photodiodes at 0.5 pF and 4 pF at the cathode
RANGE_DIODES = ["small", "large"]

# A loop with less gain than this at the start of its sweep counts as failed.
MIN_LOOP_GAIN = 10.0


def window(t, y, start, stop):
    """Points of y with start <= t <= stop; fails when the record does not cover the window."""
    t = np.asarray(t, float)
    y = np.asarray(y)
    if t.size == 0 or t[0] > start or t[-1] < stop:
        raise ValueError(f"record {t[:1]}..{t[-1:]} s does not cover {start:g}..{stop:g} s")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points between {start:g} and {stop:g} s")
    return t[inside], y[inside]


def window_mean(t, y, start, stop):
    """Time average of y between start and stop."""
    t, y = window(t, y, start, stop)
    return float(np.trapezoid(y, t) / (t[-1] - t[0]))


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


def edge_glitch(t, y, edge, following, span=LEVEL_SPAN):
    """Largest excursion of y after an edge beyond the levels before and after it.

    The levels are means over `span` ending 0.1 ms before the edge and before the
    following event; the excursion is taken from the edge to the end of the second span.
    """
    before = window_mean(t, y, edge - 0.1e-3 - span, edge - 0.1e-3)
    after = window_mean(t, y, following - 0.1e-3 - span, following - 0.1e-3)
    _, inside = window(t, y, edge, following - 0.1e-3)
    over = float(np.max(inside)) - max(before, after)
    under = min(before, after) - float(np.min(inside))
    return max(over, under, 0.0)


def _edge_figures(t, iout):
    figures = {}
    for name, (edge, following) in SYSTEM["edges"].items():
        span_t, span_i = window(t, iout, edge - 0.1e-3, following - 0.1e-3)
        figures[f"mode_settle_{name}_ms"] = 1e3 * settle_time(span_t, span_i, edge)
        figures[f"glitch_{name}_na"] = 1e9 * edge_glitch(t, iout, edge, following)
    changes = [name for name in SYSTEM["edges"] if name != "wake_high"]
    figures["mode_settle_max_ms"] = max(figures[f"mode_settle_{name}_ms"] for name in changes)
    figures["glitch_max_na"] = max(figures[f"glitch_{name}_na"] for name in SYSTEM["edges"])
    return figures


def _system_figures(data):
    t, iout = data["x"], data["iout"]
    errors = _mode_errors(t, iout)
    high_start, high_stop = SYSTEM["modes"]["high"]
    wake_t, wake_i = window(t, iout, SYSTEM["wake"] - 0.1e-3, high_stop)
    relight_t, relight_i = window(t, iout, SYSTEM["light"] - 0.1e-3, SYSTEM["end"])
    skew_t, skew_pd = window(t, data["pd"], *SYSTEM["skew"])
    figures = {f"error_{mode}_pa": value for mode, value in errors.items()}
    figures.update({
        "error_pa": worst_signed(errors),
        "wake_ms": 1e3 * settle_time(wake_t, wake_i, SYSTEM["wake"]),
        "dark_to_light_ms": 1e3 * settle_time(relight_t, relight_i, SYSTEM["light"]),
        "cathode_min_v": float(min(np.min(data["kl"]), np.min(data["kd"]))),
        "pd_skew_max_v": float(np.max(skew_pd)),
    })
    figures.update(_edge_figures(t, iout))
    return figures


def system(folder):
    figures = _system_figures(read_wrdata(folder / "system_tran.txt", ["iout", "kl", "kd", "pd"]))
    # the tight rerun covers the wake-up and the first high-gain reading
    tight = read_wrdata(folder / "system_tight.txt", ["iout"])
    high_tight = input_referred_error_pa(window_mean(tight["x"], tight["iout"], *SYSTEM["modes"]["high"]),
                                         GAIN["high"], LIGHT_A)
    figures["gmin_shift_pa"] = abs(high_tight - figures["error_high_pa"])
    return figures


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


BENCHES = {"dark": dark, "system": system, "transfer": transfer, "step": step, "loops": loops,
           "power": power, "supply": supply, "step_range": step_range, "loops_range": loops_range}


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

"""Bench figures from synthetic run folders."""

import numpy as np
import pytest

from cavlume import post
from test_measure import A0, FREQ, _probe_runs

LIGHT = 1e-9


def _write(path, x, *columns):
    """A wrdata file: each vector with its own copy of the scale."""
    rows = np.column_stack([part for column in columns for part in (x, column)])
    np.savetxt(path, rows, fmt="%.10e")


def _write_complex(path, freq, *columns):
    rows = np.column_stack([part for column in columns
                            for part in (freq, np.zeros_like(freq), column.real, column.imag)])
    # wrdata gives the complex scale as real and imaginary parts as well
    rows = np.column_stack([rows[:, 4 * k + j] for k in range(len(columns)) for j in (0, 2, 3)])
    np.savetxt(path, rows, fmt="%.10e")


# windows

def test_window_mean_of_ramp():
    t = np.linspace(0, 10, 1001)
    assert post.window_mean(t, 2 * t, 2, 4) == pytest.approx(6.0)


def test_window_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        post.window_mean(t, t, 0.5, 2.0)


# dark bench

def _dark_folder(folder, iout, iout_tight, diff=1e-3):
    _write(folder / "dark_op.txt", [1.0], [iout], [diff])
    _write(folder / "dark_tight.txt", [1.0], [iout_tight], [diff])


def test_dark_figures(tmp_path):
    _dark_folder(tmp_path, 1000 * (LIGHT + 12e-12), 1000 * (LIGHT + 12.5e-12), diff=-2e-3)
    figures = post.dark(tmp_path)
    assert figures["residual_pa"] == pytest.approx(12.0, abs=1e-6)
    assert figures["cathode_diff_mv"] == pytest.approx(-2.0)
    assert figures["gmin_shift_pa"] == pytest.approx(0.5, abs=1e-6)


def test_dark_sign_swapped_is_caught(tmp_path):
    # dark added instead of subtracted: 1 nA + 2 x 500 pA reaches the output
    _dark_folder(tmp_path, 1000 * (LIGHT + 2 * post.DARK_A), 1000 * (LIGHT + 2 * post.DARK_A))
    assert post.dark(tmp_path)["residual_pa"] == pytest.approx(1000.0, abs=1e-6)


def test_dark_missing_file_fails(tmp_path):
    _write(tmp_path / "dark_op.txt", [1.0], [1e-6], [0.0])
    with pytest.raises(ValueError):
        post.dark(tmp_path)


# system bench

SYSTEM_GAINS = {"high": "high", "medium": "medium", "high_again": "high", "low": "low", "high_last": "high"}


def _system_record(errors, tau=0.2e-3, dark_sign=-1.0, taus=None):
    """IOUT through the system schedule; errors in pA per mode, each mode rising from zero."""
    t = np.linspace(0, post.SYSTEM["end"], 49001)
    level = np.zeros_like(t)
    starts = sorted(post.SYSTEM["starts"].items(), key=lambda item: item[1])
    stops = [start for _, start in starts[1:]] + [post.SYSTEM["dark"]]
    for (name, start), stop in zip(starts, stops):
        mode = SYSTEM_GAINS[name]
        inside = (t >= start) & (t < stop)
        target = post.GAIN[mode] * (LIGHT + 1e-12 * errors[mode])
        rise = (taus or {}).get(name, tau)
        level[inside] = target * (1 - np.exp(-(t[inside] - start) / rise))
    # dark, then light
    high = post.GAIN["high"] * (LIGHT + 1e-12 * errors["high"])
    dark_level = post.GAIN["high"] * (1 + dark_sign) * post.DARK_A
    level[(t >= post.SYSTEM["dark"]) & (t < post.SYSTEM["light"])] = dark_level
    after = t >= post.SYSTEM["light"]
    level[after] = high + (dark_level - high) * np.exp(-(t[after] - post.SYSTEM["light"]) / tau)
    return t, level


def _system_folder(folder, errors, **kwargs):
    t, iout = _system_record(errors, **kwargs)
    cathode = np.full_like(t, 1.0)
    pd = np.zeros_like(t)
    _write(folder / "system_tran.txt", t, iout, cathode, cathode - 0.01, pd)
    _write(folder / "system_tight.txt", t, iout)


@pytest.mark.parametrize("errors, worst", [
    ({"high": -30.0, "medium": 20.0, "low": 5.0}, -30.0),
    ({"high": 20.0, "medium": -30.0, "low": 5.0}, -30.0),
    ({"high": 5.0, "medium": 20.0, "low": 40.0}, 40.0),
])
def test_system_worst_mode(tmp_path, errors, worst):
    _system_folder(tmp_path, errors)
    figures = post.system(tmp_path)
    assert figures["error_pa"] == pytest.approx(worst, abs=0.5)
    assert figures["cathode_min_v"] == pytest.approx(0.99)


def test_system_wake_time(tmp_path):
    tau = 0.2e-3
    _system_folder(tmp_path, {"high": 0.0, "medium": 0.0, "low": 0.0}, tau=tau)
    figures = post.system(tmp_path)
    assert figures["wake_ms"] == pytest.approx(1e3 * tau * np.log(100), rel=0.02)


def test_system_mode_entry_times(tmp_path):
    tau = 0.3e-3
    _system_folder(tmp_path, {"high": 0.0, "medium": 0.0, "low": 0.0}, tau=tau)
    figures = post.system(tmp_path)
    for name in post.SYSTEM["edges"]:
        assert figures[f"mode_settle_{name}_ms"] == pytest.approx(1e3 * tau * np.log(100), rel=0.02)


@pytest.mark.parametrize("slow, other", [("high_last", "high_again"), ("high_again", "high_last")])
def test_system_slowest_mode_entry(tmp_path, slow, other):
    taus = {slow: 0.7e-3, other: 0.3e-3}
    _system_folder(tmp_path, {"high": 0.0, "medium": 0.0, "low": 0.0}, taus=taus)
    figures = post.system(tmp_path)
    assert figures["mode_settle_max_ms"] == pytest.approx(1e3 * 0.7e-3 * np.log(100), rel=0.05)


def test_system_glitch_known(tmp_path):
    # every mode rises from zero, so each change dips to zero from the lower of its two levels
    _system_folder(tmp_path, {"high": 0.0, "medium": 0.0, "low": 0.0})
    figures = post.system(tmp_path)
    assert figures["glitch_high_low_na"] == pytest.approx(10.0, rel=1e-2)
    assert figures["glitch_medium_high_na"] == pytest.approx(100.0, rel=1e-3)
    assert figures["glitch_wake_high_na"] == pytest.approx(0.0, abs=1e-6)
    assert figures["glitch_max_na"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("spike, dip, glitch", [(0.5, 0.8, 0.8), (0.9, 0.3, 0.9)])
def test_edge_glitch_takes_larger_excursion(spike, dip, glitch):
    t = np.linspace(0, 10e-3, 10001)
    y = np.where(t < 2e-3, 1.0, 2.0)
    y[(t > 3e-3) & (t < 3.1e-3)] = 2.0 + spike
    y[(t > 4e-3) & (t < 4.1e-3)] = 1.0 - dip
    assert post.edge_glitch(t, y, 2e-3, 10e-3) == pytest.approx(glitch)


def test_system_unsettled_mode_entry_fails(tmp_path):
    # the line of the new segment never reaches the array input level
    _system_folder(tmp_path, {"high": 0.0, "medium": 0.0, "low": 0.0}, taus={"high_last": 20e-3})
    with pytest.raises(ValueError):
        post.system(tmp_path)


def test_system_gmin_shift_from_the_short_rerun(tmp_path):
    _system_folder(tmp_path, {"high": 3.0, "medium": 0.0, "low": 0.0})
    t, iout = _system_record({"high": -2.0, "medium": 0.0, "low": 0.0})
    keep = t <= 11e-3
    _write(tmp_path / "system_tight.txt", t[keep], iout[keep])
    assert post.system(tmp_path)["gmin_shift_pa"] == pytest.approx(5.0, abs=0.05)


def test_system_dark_sign_swapped_is_caught(tmp_path):
    # a swapped subtraction leaves 1 nA of dark current at the input in every mode
    _system_folder(tmp_path, {"high": 1000.0, "medium": 1000.0, "low": 1000.0})
    assert abs(post.system(tmp_path)["error_pa"]) > 50


def test_system_short_record_fails(tmp_path):
    t, iout = _system_record({"high": 0.0, "medium": 0.0, "low": 0.0})
    keep = t < 40e-3
    _write(tmp_path / "system_tran.txt", t[keep], iout[keep], iout[keep], iout[keep], iout[keep])
    _write(tmp_path / "system_tight.txt", t[keep], iout[keep])
    with pytest.raises(ValueError):
        post.system(tmp_path)


# transfer bench

def _transfer_folder(folder, factors, dark_sign=-1.0):
    ranges = {"high": (0.01, 10), "medium": (0.1, 100), "low": (1, 1000)}
    for mode, (first, last) in ranges.items():
        light_na = np.linspace(first, last, 101)
        # dark on both diodes; a swapped subtraction adds it twice
        iout = post.GAIN[mode] * factors[mode] * 1e-9 * light_na + post.GAIN[mode] * (1 + dark_sign) * post.DARK_A
        _write(folder / f"transfer_{mode}.txt", light_na, iout)
        if mode == "high":
            _write(folder / "transfer_high_tight.txt", light_na, iout)


@pytest.mark.parametrize("factors, worst", [
    ({"high": 1.02, "medium": 0.99, "low": 1.0}, 2.0),
    ({"high": 0.99, "medium": 1.02, "low": 1.0}, 2.0),
    ({"high": 1.0, "medium": 1.0, "low": 0.95}, 5.0),
])
def test_transfer_worst_gain_error(tmp_path, factors, worst):
    _transfer_folder(tmp_path, factors)
    figures = post.transfer(tmp_path)
    assert figures["gain_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["linearity_pct_fs"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_offset_known(tmp_path):
    _transfer_folder(tmp_path, {"high": 1.0, "medium": 1.0, "low": 1.0})
    figures = post.transfer(tmp_path)
    assert figures["offset_pa"] == pytest.approx(0.0, abs=1e-3)


def test_transfer_dark_sign_swapped_is_caught(tmp_path):
    # slope and linearity ignore an offset; the offset figure shows 2 x 500 pA
    _transfer_folder(tmp_path, {"high": 1.0, "medium": 1.0, "low": 1.0}, dark_sign=1.0)
    figures = post.transfer(tmp_path)
    assert figures["offset_high_pa"] == pytest.approx(1000.0, abs=1e-3)
    assert figures["offset_pa"] == pytest.approx(1000.0, abs=1e-3)


def test_transfer_missing_mode_fails(tmp_path):
    _transfer_folder(tmp_path, {"high": 1.0, "medium": 1.0, "low": 1.0})
    (tmp_path / "transfer_low.txt").unlink()
    with pytest.raises(ValueError):
        post.transfer(tmp_path)


# step bench

def _step_folder(folder, taus):
    t = np.linspace(0, 40e-3, 80001)
    light = np.full_like(t, 1e-9)
    level = 1e-9
    events = [(2e-3, 10e-9, taus[0]), (6e-3, 1e-9, taus[1]), (16e-3, 2e-6, 1e-5), (18e-3, 1e-9, taus[2])]
    for index, (start, target, tau) in enumerate(events):
        stop = events[index + 1][0] if index + 1 < len(events) else t[-1] + 1
        inside = (t >= start) & (t < stop)
        light[inside] = target + (level - target) * np.exp(-(t[inside] - start) / tau)
        level = light[inside][-1]
    iout = 1000 * light
    _write(folder / "step_tran.txt", t, iout)
    # the tight rerun stops at 6 ms, after the rising step
    short = t <= 6e-3
    _write(folder / "step_tight.txt", t[short], iout[short])


@pytest.mark.parametrize("taus", [(0.1e-3, 0.3e-3, 0.5e-3), (0.3e-3, 0.1e-3, 0.2e-3)])
def test_step_times(tmp_path, taus):
    _step_folder(tmp_path, taus)
    figures = post.step(tmp_path)
    # up: band 1% of 10 nA around a step of 9 nA; down: 1% of 1 nA around 9 nA
    assert figures["settle_ms"] == pytest.approx(1e3 * taus[0] * np.log(90), rel=0.02)
    assert figures["fall_settle_ms"] == pytest.approx(1e3 * taus[1] * np.log(900), rel=0.02)
    assert figures["overload_ms"] == pytest.approx(1e3 * taus[2] * np.log(1999 / 0.01), rel=0.02)


def test_step_gmin_shift_from_the_short_rerun(tmp_path):
    _step_folder(tmp_path, (0.1e-3, 0.3e-3, 0.5e-3))
    t = np.linspace(0, 6e-3, 12001)
    slower = 1e-9 * np.where(t < 2e-3, 1.0, 10.0 - 9.0 * np.exp(-(t - 2e-3) / 0.2e-3))
    _write(tmp_path / "step_tight.txt", t, 1000 * slower)
    figures = post.step(tmp_path)
    assert figures["gmin_shift_ms"] == pytest.approx(1e3 * 0.1e-3 * np.log(90), rel=0.03)


def test_step_unsettled_fails(tmp_path):
    _step_folder(tmp_path, (3e-3, 0.1e-3, 0.1e-3))
    with pytest.raises(ValueError):
        post.step(tmp_path)


# loops bench

def _loop_files(folder, diode, cases, sign=1.0, weak=None, weak_gain=4.0):
    for loop in post.LOOPS:
        for case in cases:
            if case == "greatest_tight" and loop not in post.TIGHT_LOOPS:
                continue
            gain = weak_gain if (loop, case) == weak else A0
            runs = _probe_runs(FREQ, sign=sign, gain=gain)
            _write_complex(folder / f"loop_{diode}_{loop}_{case}_v.txt", FREQ, runs[0], runs[1])
            _write_complex(folder / f"loop_{diode}_{loop}_{case}_i.txt", FREQ, runs[2], runs[3])


def _loops_folder(folder, sign=1.0, weak=None, weak_gain=4.0):
    """Every loop at A0 but `weak` (loop, case) at weak_gain; eq A 200 mV off its floor, 300 mV off its ceiling."""
    _loop_files(folder, "nominal", post.LOOP_CASES + ["greatest_tight"], sign, weak, weak_gain)
    _write(folder / "loops_op_nominal_least.txt", [0.0], [2.7], [1.2], [3.0])
    _write(folder / "loops_op_nominal_greatest.txt", [0.0], [2.1], [1.9], [3.0])
    _write(folder / "loops_op_nominal_greatest_tight.txt", [0.0], [2.1], [1.8999], [3.0])


def test_loops_margin(tmp_path):
    _loops_folder(tmp_path)
    figures = post.loops(tmp_path)
    assert figures["pm_min_deg"] == pytest.approx(65.6, abs=0.5)
    assert figures["lf_gain_min"] == pytest.approx(A0, rel=1e-3)
    assert figures["lf_gain_eq_a_greatest"] == pytest.approx(A0, rel=1e-3)
    assert figures["eq_a_floor_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["eq_a_ceiling_mv"] == pytest.approx(300.0, abs=1e-6)
    assert figures["gmin_shift_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["gmin_shift_deg"] == pytest.approx(0.0, abs=1e-9)
    assert len(figures) == 6 + 2 * len(post.LOOPS) * len(post.LOOP_CASES)


@pytest.mark.parametrize("weak", [("cathode_light", "least"), ("level_shift", "greatest")])
def test_loops_low_gain_counts_as_failed(tmp_path, capsys, weak):
    _loops_folder(tmp_path, weak=weak)
    figures = post.loops(tmp_path)
    loop, case = weak
    assert figures[f"pm_{loop}_{case}_deg"] == 0.0
    assert figures["pm_min_deg"] == 0.0
    assert figures["lf_gain_min"] == pytest.approx(4.0, rel=1e-3)
    assert figures[f"lf_gain_{loop}_{case}"] == pytest.approx(4.0, rel=1e-3)
    assert f"{loop} at the {case} current" in capsys.readouterr().out


def test_loops_gain_of_ten_passes(tmp_path):
    # 12 is just over the bar: the loop keeps its margin, larger than that of A0 = 1000
    _loops_folder(tmp_path, weak=("eq_b", "least"), weak_gain=12.0)
    figures = post.loops(tmp_path)
    assert figures["pm_eq_b_least_deg"] > figures["pm_eq_b_greatest_deg"] + 5
    assert figures["pm_min_deg"] == pytest.approx(65.6, abs=0.5)


def test_loops_positive_feedback_fails(tmp_path):
    _loops_folder(tmp_path, sign=-1.0)
    figures = post.loops(tmp_path)
    assert figures["pm_min_deg"] == 0.0
    assert figures["lf_gain_min"] == pytest.approx(-A0, rel=1e-3)


def test_eq_a_range_takes_floor_at_greatest_and_ceiling_at_least():
    least = {"out": 3.1, "tail": 2.5, "vdd": 3.6}
    greatest = {"out": 2.0, "tail": 1.75, "vdd": 3.6}
    assert post.eq_a_range_mv(least, greatest) == pytest.approx((250.0, 500.0))
    assert post.eq_a_range_mv(greatest, least) == pytest.approx((600.0, 1600.0))


def test_loops_missing_operating_point_fails(tmp_path):
    _loops_folder(tmp_path)
    (tmp_path / "loops_op_nominal_least.txt").unlink()
    with pytest.raises(ValueError):
        post.loops(tmp_path)


# ends of the photodiode range

def _step_range_folder(folder, tau, dip=0.075, tight_shift=0.0):
    """Rising step at 2 ms with time constant tau; the cathode dips by `dip` volts and recovers in 0.2 ms."""
    t = np.linspace(0, 16e-3, 32001)
    after = t >= 2e-3
    iout = np.full_like(t, 1e-9)
    iout[after] = 10e-9 - 9e-9 * np.exp(-(t[after] - 2e-3) / tau)
    kl = np.full_like(t, 1.0)
    kl[after] = 1.0 - dip * (t[after] - 2e-3) / 50e-6 * np.exp(1 - (t[after] - 2e-3) / 50e-6)
    _write(folder / "step_range_tran.txt", t, 1000 * iout, kl)
    _write(folder / "step_range_tight.txt", [0.0], [1000 * (1e-9 + tight_shift)])


def test_step_range_figures(tmp_path):
    _step_range_folder(tmp_path, 0.2e-3, dip=0.075, tight_shift=2e-12)
    figures = post.step_range(tmp_path)
    assert figures["settle_ms"] == pytest.approx(1e3 * 0.2e-3 * np.log(90), rel=0.02)
    assert figures["cathode_dip_mv"] == pytest.approx(75.0, rel=1e-3)
    assert figures["gmin_shift_pa"] == pytest.approx(2.0, rel=1e-6)


def test_step_range_final_value_after_the_cathode_tail(tmp_path):
    # a 1.5 % tail of 2 ms enters the 1 % band 2 ms x ln 1.5 after the step; a final value
    # read at 6 ms would hold 0.2 % of it and give about 0.43 ms
    _step_range_folder(tmp_path, 0.05e-3)
    data = np.loadtxt(tmp_path / "step_range_tran.txt")
    t = data[:, 0]
    after = t >= 2e-3
    data[after, 1] += 1000 * 10e-9 * 0.015 * np.exp(-(t[after] - 2e-3) / 2e-3)
    np.savetxt(tmp_path / "step_range_tran.txt", data, fmt="%.10e")
    assert post.step_range(tmp_path)["settle_ms"] == pytest.approx(2.0 * np.log(1.5), rel=0.01)


def test_step_range_unsettled_fails(tmp_path):
    _step_range_folder(tmp_path, 5e-3)
    with pytest.raises(ValueError):
        post.step_range(tmp_path)


def test_step_range_missing_tight_run_fails(tmp_path):
    _step_range_folder(tmp_path, 0.2e-3)
    (tmp_path / "step_range_tight.txt").unlink()
    with pytest.raises(ValueError, match="step_range_tight.txt"):
        post.step_range(tmp_path)


def _loops_range_folder(folder, weak=None, weak_gain=12.0):
    """Every loop at A0 with both diodes but `weak` (diode, loop, case) at weak_gain."""
    for diode in post.RANGE_DIODES:
        loop_weak = weak[1:] if weak and weak[0] == diode else None
        _loop_files(folder, diode, post.LOOP_CASES, weak=loop_weak, weak_gain=weak_gain)


def test_loops_range_margin(tmp_path):
    _loops_range_folder(tmp_path)
    figures = post.loops_range(tmp_path)
    assert figures["pm_min_deg"] == pytest.approx(65.6, abs=0.5)
    assert figures["pm_min_small_deg"] == pytest.approx(figures["pm_min_large_deg"])
    assert figures["lf_gain_min"] == pytest.approx(A0, rel=1e-3)
    assert len(figures) == 4 + 2 * 2 * len(post.LOOPS) * len(post.LOOP_CASES)


@pytest.mark.parametrize("weak, other", [(("small", "eq_b", "least"), "large"),
                                         (("large", "cathode_light", "greatest"), "small")])
def test_loops_range_takes_the_worse_diode(tmp_path, weak, other):
    # 2.5 times the gain crosses nearer the second pole, so with less margin
    _loops_range_folder(tmp_path, weak=weak, weak_gain=2.5 * A0)
    diode, loop, case = weak
    figures = post.loops_range(tmp_path)
    weak_pm = figures[f"pm_{diode}_{loop}_{case}_deg"]
    assert weak_pm < figures[f"pm_{other}_{loop}_{case}_deg"] - 5
    assert figures["pm_min_deg"] == pytest.approx(weak_pm)
    assert figures[f"pm_min_{diode}_deg"] == pytest.approx(weak_pm)
    assert figures[f"pm_min_{other}_deg"] == pytest.approx(65.6, abs=0.5)


def test_loops_range_low_gain_counts_as_failed(tmp_path, capsys):
    _loops_range_folder(tmp_path, weak=("large", "cathode_dark", "least"), weak_gain=4.0)
    figures = post.loops_range(tmp_path)
    assert figures["pm_large_cathode_dark_least_deg"] == 0.0
    assert figures["pm_min_deg"] == 0.0
    assert figures["lf_gain_min"] == pytest.approx(4.0, rel=1e-3)
    assert "large diode" in capsys.readouterr().out


def test_loops_range_missing_pass_fails(tmp_path):
    _loops_range_folder(tmp_path)
    (tmp_path / "loop_small_level_shift_greatest_i.txt").unlink()
    with pytest.raises(ValueError, match="loop_small_level_shift_greatest_i.txt"):
        post.loops_range(tmp_path)


# power and supply benches

def test_power_takes_worse_power_down(tmp_path):
    t = np.linspace(0, 15e-3, 15001)
    idd = np.where(t < 2.2e-3, 20e-9, np.where(t < 4.2e-3, 35e-9, 4e-6))
    _write(tmp_path / "power_tran.txt", t, idd)
    figures = post.power(tmp_path)
    assert figures["idd_off_na"] == pytest.approx(35.0, rel=1e-3)
    assert figures["idd_dark_ua"] == pytest.approx(4.0, rel=1e-3)
    idd = np.where(t < 2.2e-3, 35e-9, np.where(t < 4.2e-3, 20e-9, 4e-6))
    _write(tmp_path / "power_tran.txt", t, idd)
    assert post.power(tmp_path)["idd_off_na"] == pytest.approx(35.0, rel=1e-3)


def test_supply_shift(tmp_path):
    t = np.linspace(0, 8e-3, 8001)
    iout = np.where((t > 2.5e-3) & (t < 3e-3), 1.02e-6, 1e-6)
    for name in ("supply_tran.txt", "supply_tight.txt"):
        _write(tmp_path / name, t, iout)
    # bias step: a lasting 4 % fall, with a 6 % dip first
    bias = np.where(t <= 2e-3, 1e-6, np.where(t < 2.2e-3, 0.94e-6, 0.96e-6))
    _write(tmp_path / "supply_bias.txt", t, bias)
    figures = post.supply(tmp_path)
    assert figures["output_shift_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["output_settled_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["bias_shift_pct"] == pytest.approx(6.0, rel=1e-6)
    assert figures["bias_settled_pct"] == pytest.approx(-4.0, rel=1e-6)


def test_supply_missing_bias_run_fails(tmp_path):
    t = np.linspace(0, 8e-3, 8001)
    for name in ("supply_tran.txt", "supply_tight.txt"):
        _write(tmp_path / name, t, np.full_like(t, 1e-6))
    with pytest.raises(ValueError, match="supply_bias.txt"):
        post.supply(tmp_path)


def test_supply_zero_output_fails(tmp_path):
    t = np.linspace(0, 8e-3, 8001)
    for name in ("supply_tran.txt", "supply_tight.txt", "supply_bias.txt"):
        _write(tmp_path / name, t, np.zeros_like(t))
    with pytest.raises(ValueError, match="zero"):
        post.supply(tmp_path)


def test_main_unknown_bench():
    assert post.main(["post", "nokind"]) == 2


def test_main_reports_failure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "dark"]) == 1
    assert "dark_op.txt" in capsys.readouterr().err

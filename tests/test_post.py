"""Bench figures from synthetic run folders."""

import numpy as np
import pytest

from cavlume import post
from cavlume.measure import Glitch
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


# wake, system and relight benches

SYSTEM_GAINS = {"high": "high", "medium": "medium", "high_again": "high", "low": "low", "high_last": "high"}


def _level(mode, error_pa=0.0):
    return post.GAIN[mode] * (LIGHT + 1e-12 * error_pa)


def _system_record(errors, tau=0.2e-3, taus=None, spike=None, points=21001):
    """IOUT through the system schedule; errors in pA per mode, each mode after the first rising from zero.

    spike = (edge name, height in A, width in s) holds IOUT that far above the final level of the
    mode that the edge enters, for that long just after the edge.
    """
    # times rounded, so that the edges fall on points exactly as in the file
    t = np.round(np.linspace(0, post.SYSTEM["end"], points), 10)
    level = np.full_like(t, _level("high", errors["high"]))
    starts = sorted(post.SYSTEM["starts"].items(), key=lambda item: item[1])
    stops = [start for _, start in starts[1:]] + [post.SYSTEM["end"] + 1]
    # as in ngspice, the point at an edge still holds the level before it
    for (name, start), stop in list(zip(starts, stops))[1:]:
        inside = (t > start) & (t <= stop)
        rise = (taus or {}).get(name, tau)
        level[inside] = _level(SYSTEM_GAINS[name], errors[SYSTEM_GAINS[name]]) * (1 - np.exp(-(t[inside] - start) / rise))
    if spike is not None:
        name, height, width = spike
        edge = post.SYSTEM["edges"][name][0]
        entered = SYSTEM_GAINS[next(start for start, time in starts if time == edge)]
        level[(t > edge + 10e-6) & (t < edge + 10e-6 + width)] = _level(entered, errors[entered]) + height
    return t, level


def _system_folder(folder, errors, tight_high=None, pd=None, **kwargs):
    t, iout = _system_record(errors, **kwargs)
    cathode = np.full_like(t, 1.0)
    _write(folder / "system_tran.txt", t, iout, cathode, cathode - 0.01, np.zeros_like(t) if pd is None else pd(t))
    keep = t <= 1e-3
    tight = np.full(np.count_nonzero(keep), _level("high", errors["high"] if tight_high is None else tight_high))
    _write(folder / "system_tight.txt", t[keep], tight)


ZERO = {"high": 0.0, "medium": 0.0, "low": 0.0}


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


def test_system_mode_entry_times(tmp_path):
    tau = 0.3e-3
    _system_folder(tmp_path, ZERO, tau=tau)
    figures = post.system(tmp_path)
    for name in post.SYSTEM["edges"]:
        assert figures[f"mode_settle_{name}_ms"] == pytest.approx(1e3 * tau * np.log(100), rel=0.02)


@pytest.mark.parametrize("slow, other", [("high_last", "high_again"), ("high_again", "high_last")])
def test_system_slowest_mode_entry(tmp_path, slow, other):
    taus = {slow: 0.7e-3, other: 0.3e-3}
    _system_folder(tmp_path, ZERO, taus=taus)
    figures = post.system(tmp_path)
    assert figures["mode_settle_max_ms"] == pytest.approx(1e3 * 0.7e-3 * np.log(100), rel=0.05)


def test_system_glitch_known(tmp_path):
    # every mode after the first rises from zero, so each change dips to zero from the lower of its levels
    _system_folder(tmp_path, ZERO)
    figures = post.system(tmp_path)
    # the lowest point is 1 us after the edge, a fraction of the entered level up from zero
    first_point = 1 - np.exp(-1e-6 / 0.2e-3)
    assert figures["glitch_high_low_na"] == pytest.approx(10.0 * (1 - first_point), rel=1e-3)
    assert figures["glitch_medium_high_na"] == pytest.approx(100.0 - 1000.0 * first_point, rel=1e-3)
    assert figures["glitch_max_na"] == pytest.approx(100.0 - 100.0 * first_point, rel=1e-3)
    assert figures["glitch_low_ua"] == pytest.approx(0.0, abs=1e-4)
    assert figures["glitch_peak_ua"] == pytest.approx(1.0, rel=1e-3)
    # high to low: 1 uA at the edge, -10 nA from the final level 1 us later, so the
    # triangle above 10 nA; high to medium falls to 0.1 uA and keeps less
    above, below = 1e-6 - 1e-8, 1e-8 * np.exp(-1e-6 / 0.2e-3)
    triangle_pc = 1e12 * 0.5 * above ** 2 / (above + below) * 1e-6
    assert figures["glitch_charge_high_low_pc"] == pytest.approx(triangle_pc, rel=1e-3)
    assert figures["glitch_charge_pc"] == pytest.approx(triangle_pc, rel=1e-3)
    assert figures["glitch_charge_high_medium_pc"] < 0.9 * triangle_pc
    assert figures["glitch_charge_medium_high_pc"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("edge, other", [("high_low", "low_high"), ("low_high", "high_low")])
def test_system_worst_glitch_charge(tmp_path, edge, other):
    # 0.5 uA for 20 us after one edge (10 pC), and 0.3 uA for 10 us after the other (3 pC)
    t, first = _system_record(ZERO, spike=(edge, 0.5e-6, 20e-6), points=210001)
    _, second = _system_record(ZERO, spike=(other, 0.3e-6, 10e-6), points=210001)
    iout = np.maximum(first, second)
    cathode = np.full_like(t, 1.0)
    _write(tmp_path / "system_tran.txt", t, iout, cathode, cathode, np.zeros_like(t))
    keep = t <= 1e-3
    _write(tmp_path / "system_tight.txt", t[keep], iout[keep])
    figures = post.system(tmp_path)
    assert figures["glitch_charge_pc"] == pytest.approx(10.0, rel=0.02)
    assert figures[f"glitch_charge_{edge}_pc"] == pytest.approx(10.0, rel=0.02)
    assert figures[f"glitch_charge_{other}_pc"] == pytest.approx(3.0, rel=0.02)


def test_system_glitch_table_has_every_mode_edge(tmp_path, capsys):
    t, iout = _system_record(ZERO, spike=("high_low", 0.5e-6, 20e-6), points=210001)
    cathode = np.full_like(t, 1.0)
    _write(tmp_path / "system_tran.txt", t, iout, cathode, cathode, np.zeros_like(t))
    keep = t <= 1e-3
    _write(tmp_path / "system_tight.txt", t[keep], iout[keep])
    post.system(tmp_path)
    rows = {line.split()[0]: line.split()[1:]
            for line in (tmp_path / post.GLITCH_TABLE).read_text().splitlines()[1:]}
    assert list(rows) == list(post.SYSTEM["edges"])
    assert rows["high_low"][:3] == ["11.000", "high", "low"]
    assert rows["low_high"][:3] == ["16.000", "low", "high"]
    peak, low, final, charge, settle = map(float, rows["high_low"][3:])
    # the peak is the 1 uA of high gain at the edge itself
    assert (peak, final) == (pytest.approx(1.0, rel=1e-4), pytest.approx(0.01, rel=1e-3))
    assert low == pytest.approx(0.0, abs=1e-4)
    assert charge == pytest.approx(10.0, rel=0.02)
    assert settle == pytest.approx(1e3 * 0.2e-3 * np.log(100), rel=0.01)
    assert float(rows["low_high"][-2]) == pytest.approx(0.0, abs=1e-3)
    assert "high_low" in capsys.readouterr().out


def test_system_pd_skew(tmp_path):
    _system_folder(tmp_path, ZERO, pd=lambda t: np.where((t > 1.05e-3) & (t < 1.06e-3), 0.04, 0.0))
    assert post.system(tmp_path)["pd_skew_max_v"] == pytest.approx(0.04)


def test_system_unsettled_mode_entry_fails(tmp_path):
    # the line of the new segment never reaches the array input level
    _system_folder(tmp_path, ZERO, taus={"high_last": 20e-3})
    with pytest.raises(ValueError):
        post.system(tmp_path)


def test_system_gmin_shift_from_the_short_rerun(tmp_path):
    _system_folder(tmp_path, {"high": 3.0, "medium": 0.0, "low": 0.0}, tight_high=-2.0)
    assert post.system(tmp_path)["gmin_shift_pa"] == pytest.approx(5.0, abs=0.05)


def test_system_dark_sign_swapped_is_caught(tmp_path):
    # a swapped subtraction leaves 1 nA of dark current at the input in every mode
    _system_folder(tmp_path, {"high": 1000.0, "medium": 1000.0, "low": 1000.0})
    assert abs(post.system(tmp_path)["error_pa"]) > 50


def test_system_short_record_fails(tmp_path):
    _system_folder(tmp_path, ZERO)
    t, iout = _system_record(ZERO)
    keep = t < 18e-3
    _write(tmp_path / "system_tran.txt", t[keep], iout[keep], iout[keep], iout[keep], iout[keep])
    with pytest.raises(ValueError):
        post.system(tmp_path)


def test_system_missing_tight_rerun_fails(tmp_path):
    _system_folder(tmp_path, ZERO)
    (tmp_path / "system_tight.txt").unlink()
    with pytest.raises(ValueError, match="system_tight.txt"):
        post.system(tmp_path)


def _wake_folder(folder, tau=0.2e-3, peak=None, error_pa=0.0, tau_off=20e-6, pd_peak=None, pd_dip=None):
    """Power-down until the wake edge, then a first-order rise, and a first-order fall into power-down.

    peak, pd_peak and pd_dip = (level in A, width in s) hold IOUT at that level for that long just
    after the wake edge, after the power-down edge, and 50 us after the power-down edge.
    """
    # 0.5 us points, so that both edges fall on points
    t = np.linspace(0, post.WAKE["end"], 23201)
    wake, off = (post.WAKE["edges"][name][0] for name in ("wake_high", "high_off"))
    awake = (t >= wake) & (t <= off)
    iout = np.zeros_like(t)
    iout[awake] = _level("high", error_pa) * (1 - np.exp(-(t[awake] - wake) / tau))
    after = t > off
    iout[after] = iout[awake][-1] * np.exp(-(t[after] - off) / tau_off)
    for pulse, start in [(peak, wake), (pd_peak, off), (pd_dip, off + 50e-6)]:
        if pulse is not None:
            level, width = pulse
            iout[(t > start) & (t <= start + width)] = level
    cathode = np.where(awake, 1.0, -0.01)
    _write(folder / "wake_tran.txt", t, iout, cathode, cathode, np.where(awake, 0.0, 3.3))
    _write(folder / "wake_boost.txt", t, np.zeros_like(t), np.full_like(t, 3.3), np.full_like(t, 3.3))
    return t


def test_wake_time_and_reading(tmp_path):
    tau = 0.2e-3
    _wake_folder(tmp_path, tau=tau, error_pa=4.0)
    figures = post.wake(tmp_path)
    assert figures["wake_ms"] == pytest.approx(1e3 * tau * np.log(100), rel=0.02)
    assert figures["error_high_pa"] == pytest.approx(4.0, abs=1e-3)
    assert figures["cathode_min_v"] == pytest.approx(-0.01)


def test_wake_glitch_known(tmp_path):
    # 24 uA for 5 us: 5 us x (24 uA - 1 uA) above the final level
    _wake_folder(tmp_path, peak=(24e-6, 5e-6))
    figures = post.wake(tmp_path)
    assert figures["glitch_peak_ua"] == pytest.approx(24.0, rel=1e-6)
    assert figures["glitch_peak_wake_high_ua"] == pytest.approx(24.0, rel=1e-6)
    assert figures["glitch_low_ua"] == pytest.approx(0.0, abs=1e-9)
    assert figures["glitch_charge_pc"] == pytest.approx(5e-6 * 23e-6 * 1e12, rel=0.02)


def test_glitch_table_rows():
    edges = {"wake_high": (1e-3, 11e-3), "high_low": (11e-3, 16e-3), "high_off": (16e-3, 16.6e-3)}
    glitches = {"high_off": Glitch(1e-6, -3e-9, 1e-12, 0.0, float("nan")),
                "high_low": Glitch(1.5e-6, -2e-9, 0.01e-6, 3.25e-12, 0.75e-3),
                "wake_high": Glitch(24e-6, 0.0, 1e-6, 115e-12, 5.5e-3)}
    lines = post.glitch_table(edges, glitches).splitlines()
    assert lines[0].split() == ["edge", "at", "(ms)", "from", "to", "peak", "(uA)", "lowest", "(uA)",
                                "final", "(uA)", "charge", "(pC)", "to", "1%", "(ms)"]
    # in the order of the edges, whatever the order of the glitches
    assert lines[1].split() == ["wake_high", "1.000", "off", "high", "24.0000", "0.0000", "1.0000", "115.0000",
                                "5.5000"]
    assert lines[2].split() == ["high_low", "11.000", "high", "low", "1.5000", "-0.0020", "0.0100", "3.2500",
                                "0.7500"]
    assert lines[3].split() == ["high_off", "16.000", "high", "off", "1.0000", "-0.0030", "0.0000", "0.0000",
                                "unsettled"]
    # no row reads as a figure
    assert all("=" not in line for line in lines)


def test_glitch_table_unknown_edge_fails():
    with pytest.raises(KeyError):
        post.glitch_table({"low_off": (1e-3, 2e-3)}, {"low_off": Glitch(0.0, 0.0, 0.0, 0.0, 0.0)})


@pytest.mark.parametrize("wake_peak, pd_peak", [(24e-6, 12e-6), (5e-6, 12e-6)])
def test_wake_power_down_glitch_apart_from_the_wake_up(tmp_path, wake_peak, pd_peak):
    # a 2 us spike as PD asserts, and 5 nA below zero for 10 us 50 us later
    _wake_folder(tmp_path, peak=(wake_peak, 5e-6), tau_off=2e-6, pd_peak=(pd_peak, 2e-6), pd_dip=(-5e-9, 10e-6))
    figures = post.wake(tmp_path)
    assert figures["pd_glitch_peak_ua"] == pytest.approx(1e6 * pd_peak, rel=1e-9)
    assert figures["pd_glitch_low_ua"] == pytest.approx(-0.005, rel=1e-6)
    assert figures["glitch_peak_ua"] == pytest.approx(1e6 * wake_peak, rel=1e-9)
    assert figures["glitch_low_ua"] == pytest.approx(0.0, abs=1e-9)
    # the final level in power-down is zero, so all of the spike counts, and the fall after it
    assert figures["pd_glitch_charge_pc"] == pytest.approx(1e12 * (pd_peak + 1e-6 * np.exp(-1)) * 2e-6, rel=0.02)


def test_wake_power_down_time_to_one_percent_of_the_level_before(tmp_path):
    _wake_folder(tmp_path, tau_off=10e-6)
    post.wake(tmp_path)
    row = (tmp_path / post.GLITCH_TABLE).read_text().splitlines()[2].split()
    assert row[:4] == ["high_off", "11.000", "high", "off"]
    assert float(row[-1]) == pytest.approx(1e3 * 10e-6 * np.log(100), rel=0.01)


def test_wake_record_ending_before_power_down_is_over_fails(tmp_path):
    _wake_folder(tmp_path)
    data = np.loadtxt(tmp_path / "wake_tran.txt")
    np.savetxt(tmp_path / "wake_tran.txt", data[data[:, 0] <= 11.5e-3], fmt="%.10e")
    with pytest.raises(ValueError, match="does not cover"):
        post.wake(tmp_path)


def test_wake_glitch_table_in_folder_and_stdout(tmp_path, capsys, monkeypatch):
    _wake_folder(tmp_path, peak=(24e-6, 5e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "wake"]) == 0
    table = (tmp_path / post.GLITCH_TABLE).read_text().splitlines()
    assert [line.split()[0] for line in table] == ["edge", "wake_high", "high_off"]
    assert table[1].split()[1:4] == ["1.000", "off", "high"]
    peak, low, final, charge, settle = map(float, table[1].split()[4:])
    assert (peak, low, final) == (pytest.approx(24.0), pytest.approx(0.0, abs=1e-4), pytest.approx(1.0, rel=1e-4))
    assert charge == pytest.approx(115.0, rel=0.02)
    assert settle == pytest.approx(1e3 * 0.2e-3 * np.log(100), rel=0.01)
    out = capsys.readouterr().out
    assert table[1] in out
    assert "glitch_charge_pc = " in out


def _boost_record(folder, t, events, supply=3.6):
    """BKC at 0 V with BSTB at the supply, but for each event (time, BKC, BSTB) held for 1 us."""
    bkc, bstb = np.zeros_like(t), np.full_like(t, supply)
    for start, level, inverter in events:
        span = (t >= start) & (t < start + 1e-6)
        bkc[span], bstb[span] = level, inverter
    _write(folder / "wake_boost.txt", t, bkc, bstb, np.full_like(t, supply))


def test_wake_boost_node_kicked_below_vss(tmp_path):
    # BKC 3.4 V below VSS with the supply at 3.6 V: 7.0 V from gate to source on XMUA and
    # from gate to drain on XMUB; a sum in place of the difference would give 0.2 V
    t = _wake_folder(tmp_path)
    _boost_record(tmp_path, t, [(11.01e-3, -3.4, 3.6)])
    figures = post.wake(tmp_path)
    assert figures["bkc_oxide_pmos_v"] == pytest.approx(7.0)
    assert figures["bkc_oxide_nmos_v"] == pytest.approx(7.0)
    assert figures["bkc_oxide_v"] == pytest.approx(7.0)
    assert figures["bkc_low_v"] == pytest.approx(-3.4)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_boost_node_worst_of_both_devices(tmp_path, order):
    # BKC at 3.9 V with BSTB at the 3.6 V supply stresses XMUB alone (3.9 V to its source),
    # BKC at -0.5 V with BSTB at VSS stresses XMUA alone (4.1 V to its source); at rest both
    # carry 3.6 V. Either comes first at the wake-up edge and the other at the entry.
    t = _wake_folder(tmp_path)
    stresses = [(3.9, 3.6), (-0.5, 0.0)][::order]
    _boost_record(tmp_path, t, [(start, *stress) for start, stress in zip([1.01e-3, 11.01e-3], stresses)])
    figures = post.wake(tmp_path)
    assert figures["bkc_oxide_pmos_v"] == pytest.approx(4.1)
    assert figures["bkc_oxide_nmos_v"] == pytest.approx(3.9)
    assert figures["bkc_oxide_v"] == pytest.approx(4.1)
    assert figures["bkc_low_v"] == pytest.approx(-0.5)


def test_wake_boost_record_missing_fails(tmp_path):
    _wake_folder(tmp_path)
    (tmp_path / "wake_boost.txt").unlink()
    with pytest.raises(ValueError, match="wake_boost.txt"):
        post.wake(tmp_path)


def test_wake_boost_record_garbled_fails(tmp_path):
    _wake_folder(tmp_path)
    path = tmp_path / "wake_boost.txt"
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="columns"):
        post.wake(tmp_path)


def test_wake_garbled_record_fails(tmp_path):
    _wake_folder(tmp_path)
    path = tmp_path / "wake_tran.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="non-numeric"):
        post.wake(tmp_path)


def test_wake_record_before_the_edge_fails(tmp_path):
    _wake_folder(tmp_path)
    data = np.loadtxt(tmp_path / "wake_tran.txt")
    np.savetxt(tmp_path / "wake_tran.txt", data[data[:, 0] >= 1.5e-3], fmt="%.10e")
    with pytest.raises(ValueError, match="does not cover"):
        post.wake(tmp_path)


def _relight_folder(folder, tau):
    t = np.linspace(0, post.RELIGHT["end"], 19001)
    iout = np.full_like(t, _level("high"))
    dark = (t >= post.RELIGHT["dark"]) & (t < post.RELIGHT["light"])
    iout[dark] = _level("high") * np.exp(-(t[dark] - post.RELIGHT["dark"]) / 0.1e-3)
    light = t >= post.RELIGHT["light"]
    iout[light] = _level("high") * (1 - np.exp(-(t[light] - post.RELIGHT["light"]) / tau))
    cathode = np.full_like(t, 1.0)
    _write(folder / "relight_tran.txt", t, iout, cathode, cathode - 0.02)


@pytest.mark.parametrize("tau", [0.5e-3, 1.0e-3])
def test_relight_time(tmp_path, tau):
    _relight_folder(tmp_path, tau)
    figures = post.relight(tmp_path)
    assert figures["dark_to_light_ms"] == pytest.approx(1e3 * tau * np.log(100), rel=0.02)
    assert figures["cathode_min_v"] == pytest.approx(0.98)


def test_relight_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="relight_tran.txt"):
        post.relight(tmp_path)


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

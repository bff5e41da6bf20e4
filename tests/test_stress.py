"""Stress bench: its GS sequence and its figures."""

from pathlib import Path

import numpy as np
import pytest

from cavlume import post
from cavlume import stress

CASES = Path(__file__).parent / "cases" / "stress"
VDD = 3.3
REFERENCE = 1e-6


# sequence

def test_committed_sequence_is_current():
    stress.check_file()


def test_stale_sequence_file_fails(tmp_path):
    stale = tmp_path / "stress_sequence.spice"
    stale.write_text(stress.render(seed=stress.SEED + 1))
    with pytest.raises(ValueError):
        stress.check_file(stale)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],                                   # cut short
    lambda text: text.replace("{vdd}", "3.3", 1),                         # one level edited
    lambda text: text.replace(".csparam stress_stop", "* stress_stop"),  # stop line lost
    lambda text: text + "VGS2 gs2 0 0\n",                                # a line added
])
def test_garbled_sequence_file_fails(tmp_path, garble):
    garbled = tmp_path / "stress_sequence.spice"
    garbled.write_text(garble(stress.render()))
    with pytest.raises(ValueError):
        stress.check_file(garbled)


def test_missing_sequence_file_fails(tmp_path):
    with pytest.raises(ValueError):
        stress.check_file(tmp_path / "stress_sequence.spice")


def test_draw_covers_every_case():
    changes, _ = stress.draw_sequence()
    assert all(stress.covers(changes).values())
    drawn = changes[len(stress.prelude()):]
    assert all(stress.HOLD_MIN <= c.hold <= stress.HOLD_MAX for c in drawn[:-1]
               if not stress.BRIEF_HOLD[0] <= c.hold <= stress.BRIEF_HOLD[1])
    assert changes[-1].code == stress.FINAL_CODE and changes[-1].hold == stress.FINAL_HOLD


def _sequence(codes_and_holds, start_time=1e-3):
    changes, time = [], start_time
    for code, hold in codes_and_holds:
        changes.append(stress.Change(time, code, 0.0, hold))
        time += hold
    return changes


AWAKE_SHORT = [("01", 8e-3), ("11", 0.2e-3), ("01", 10e-3)]


def test_short_code_while_awake():
    assert stress.covers(_sequence(AWAKE_SHORT))["short_while_awake"]


@pytest.mark.parametrize("codes_and_holds", [
    [("01", 8e-3), ("11", 0.4e-3), ("01", 10e-3)],                 # held past the entry window
    [("01", 4e-3), ("11", 0.2e-3), ("01", 10e-3)],                 # still waking
    [("01", 8e-3), ("00", 50e-6), ("11", 0.2e-3), ("01", 10e-3)],  # woken again by the 00
    [("01", 8e-3), ("11", 0.2e-3), ("00", 10e-3)],                 # left for power-down
])
def test_short_code_not_while_awake(codes_and_holds):
    assert not stress.covers(_sequence(codes_and_holds))["short_while_awake"]


def test_brief_00_keeps_the_ip_awake():
    codes = [("01", 8e-3), ("00", 3e-6), ("11", 0.2e-3), ("01", 10e-3)]
    assert stress.covers(_sequence(codes))["short_while_awake"]


@pytest.mark.parametrize("holds, spans", [
    ((15e-6, 800e-6), True), ((30e-6, 800e-6), False), ((15e-6, 400e-6), False)])
def test_hold_span(holds, spans):
    codes = [("01", holds[0]), ("11", holds[1]), ("01", 10e-3)]
    assert stress.covers(_sequence(codes))["hold_span"] == spans


def test_wake_change_needs_a_power_down_and_an_early_change():
    woken = [("01", 5e-3), ("00", 200e-6), ("11", 0.5e-3), ("01", 10e-3)]
    assert stress.covers(_sequence(woken))["wake_change"]
    late = [("01", 5e-3), ("00", 200e-6), ("11", 1.5e-3), ("01", 10e-3)]
    assert not stress.covers(_sequence(late))["wake_change"]
    short_off = [("01", 5e-3), ("00", 3e-6), ("11", 0.5e-3), ("01", 10e-3)]
    assert not stress.covers(_sequence(short_off))["wake_change"]


def test_draw_repeats_and_depends_on_seed():
    first, _ = stress.draw_sequence(5)
    assert stress.draw_sequence(5)[0] == first
    assert stress.draw_sequence(6)[0] != first


@pytest.mark.parametrize("skew, gs2_edge, gs1_edge", [(0.4e-6, 10e-6, 10.4e-6), (-0.4e-6, 10.4e-6, 10e-6)])
def test_skewed_edges_in_both_orders(skew, gs2_edge, gs1_edge):
    gs2, gs1 = stress.Change(10e-6, "10", skew, 20e-6).edges("01")
    assert gs2 == pytest.approx(gs2_edge) and gs1 == pytest.approx(gs1_edge)


def test_one_bit_change_moves_one_pin():
    assert stress.Change(10e-6, "11", 0.0, 20e-6).edges("01") == (10e-6, None)


def test_pwl_points_of_a_two_bit_change():
    gs2, gs1 = stress.pwl_points([stress.Change(1e-3, "10", -0.5e-6, 1e-3)], start="01")
    assert gs2 == [(0.0, 0), pytest.approx((1.0005e-3, 0)), pytest.approx((1.0006e-3, 1))]
    assert gs1 == [(0.0, 1), pytest.approx((1e-3, 1)), pytest.approx((1.0001e-3, 0))]


def test_overlapping_edges_fail():
    changes = [stress.Change(1e-3, "11", 0.0, 0.0), stress.Change(1e-3, "01", 0.0, 1e-3)]
    with pytest.raises(ValueError):
        stress.pwl_points(changes, start="01")


def test_summary_counts_the_drawn_part():
    changes = stress.prelude()
    time = changes[-1].time + changes[-1].hold
    for code, skew, hold in [("10", -0.3e-6, 20e-6), ("00", 0.0, 3e-6), ("11", 0.0, 500e-6),
                             ("00", 0.6e-6, 200e-6), ("01", 0.0, stress.FINAL_HOLD)]:
        changes.append(stress.Change(time, code, skew, hold))
        time += abs(skew) + hold
    s = stress.summary(changes)
    assert s["changes"] == 5
    assert s["hold_min"] == pytest.approx(3e-6) and s["hold_max"] == pytest.approx(500e-6)
    assert s["gain_hold_min"] == pytest.approx(20e-6)
    assert s["off_holds"] == pytest.approx([3e-6, 200e-6])
    # 01 to 10 with GS1 first, 00 to 11 together, 11 to 00 with GS2 first; 10 to 00 and
    # 00 to 01 move one pin
    assert (s["two_bit"], s["together"], s["gs1_first"], s["gs2_first"]) == (3, 1, 1, 1)
    assert s["skew_max"] == pytest.approx(0.6e-6)
    assert s["counts"] == {"00": 2, "01": 1, "10": 1, "11": 1}


# figures

def _pins(t, events):
    """GS2 and GS1 from (time, code) events, the first at 0."""
    gs2, gs1 = np.zeros_like(t), np.zeros_like(t)
    for time, code in events:
        after = t >= time
        gs2[after] = VDD * int(code[0])
        gs1[after] = VDD * int(code[1])
    return gs2, gs1


EVENTS = [(0.0, "00"), (1e-3, "01"), (14e-3, "11"), (14.5e-3, "00"), (15.5e-3, "01")]


def _stress_folder(folder, events=EVENTS, pd_spans=((0.0, 1e-3), (14.51e-3, 15.5e-3)), bumps=(),
                   end=20e-3, stop=20e-3, tau=0.3e-3, end_error=0.0):
    # 10 us steps, and 0.1 us steps within 10 us of every edge
    marks = [time for time, _ in events] + [edge for span in pd_spans for edge in span]
    marks += [at for at, _ in bumps]
    fine = [np.arange(mark - 10e-6, mark + 10e-6, 0.1e-6) for mark in marks]
    t = np.unique(np.concatenate([np.linspace(0.0, end, 2001)] + fine))
    t = t[(t >= 0) & (t <= end)]
    gs2, gs1 = _pins(t, events)
    pd = np.zeros_like(t)
    for start, stop_pd in pd_spans:
        pd[(t >= start) & (t <= stop_pd)] = VDD
    for at, level in bumps:
        pd[np.abs(t - at) < 1e-6] = level
    iout = np.zeros_like(t)
    woken = t >= 1e-3
    iout[woken] = REFERENCE * (1 - np.exp(-(t[woken] - 1e-3) / tau))
    last = events[-1][0]
    iout[(t >= events[-2][0]) & (t < last)] = 0.0
    after = t >= last
    iout[after] = REFERENCE * (1 + end_error) * (1 - np.exp(-(t[after] - last) / tau))
    rows = np.column_stack([part for column in (iout, gs2, gs1, pd, np.full_like(t, VDD))
                            for part in (t, column)])
    np.savetxt(folder / "stress_tran.txt", rows, fmt="%.10e")
    sequence = folder / "sequence.spice"
    sequence.write_text(f"* sequence\n.csparam stress_stop = {stop:.6g}\n")
    return sequence


def test_stress_known_answer(tmp_path):
    tau = 0.3e-3
    figures = post.stress(tmp_path, _stress_folder(tmp_path, tau=tau, end_error=0.005))
    assert figures["end_reached"] == 1
    assert figures["end_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert figures["reference_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["pd_stray_max_v"] == 0
    assert figures["power_downs"] == 1
    assert figures["changes"] == 4
    # within 1 % of the reference: 1.005 (1 - exp(-t / tau)) = 0.99
    assert figures["settle_ms"] == pytest.approx(1e3 * tau * np.log(1.005 / 0.015), rel=0.01)


def test_stress_end_error_sign(tmp_path):
    figures = post.stress(tmp_path, _stress_folder(tmp_path, end_error=-0.02))
    assert figures["end_error_pct"] == pytest.approx(-2.0, abs=0.01)
    assert "settle_ms" not in figures


def test_stress_early_stop(tmp_path):
    figures = post.stress(tmp_path, _stress_folder(tmp_path, end=18e-3, stop=20e-3))
    assert figures == {"end_reached": 0}


@pytest.mark.parametrize("spans", [
    ((0.0, 1e-3), (14.502e-3, 15.5e-3)),   # PD before the entry window has passed
    ((0.0, 1e-3), (14.51e-3, 15.503e-3)),  # PD still high 3 us after the 00
    ((0.0, 1e-3), (14.51e-3, 15.5e-3), (1.2e-3, 1.3e-3)),  # PD in high gain
])
def test_stress_pd_outside_windows(tmp_path, spans):
    figures = post.stress(tmp_path, _stress_folder(tmp_path, pd_spans=spans))
    assert figures["pd_stray_max_v"] == VDD


def test_stress_pd_after_a_brief_00(tmp_path):
    events = EVENTS[:3] + [(14.2e-3, "00"), (14.203e-3, "11")] + EVENTS[3:]
    spans = ((0.0, 1e-3), (14.2e-3, 14.202e-3), (14.51e-3, 15.5e-3))
    figures = post.stress(tmp_path, _stress_folder(tmp_path, events=events, pd_spans=spans))
    assert figures["pd_stray_max_v"] == VDD


@pytest.mark.parametrize("bumps", [((2e-3, 0.2), (17e-3, 0.05)), ((2e-3, 0.05), (17e-3, 0.2))])
def test_stress_pd_worst_in_either_order(tmp_path, bumps):
    figures = post.stress(tmp_path, _stress_folder(tmp_path, bumps=bumps))
    assert figures["pd_stray_max_v"] == pytest.approx(0.2)


def test_stress_ending_in_power_down_fails(tmp_path):
    events = EVENTS[:-1]
    spans = ((0.0, 1e-3), (14.51e-3, 20e-3))
    with pytest.raises(ValueError):
        post.stress(tmp_path, _stress_folder(tmp_path, events=events + [(15.5e-3, "00")], pd_spans=spans))


def test_stress_missing_record_fails(tmp_path):
    sequence = _stress_folder(tmp_path)
    (tmp_path / "stress_tran.txt").unlink()
    with pytest.raises(ValueError):
        post.stress(tmp_path, sequence)


def test_stress_garbled_record_fails(tmp_path):
    sequence = _stress_folder(tmp_path)
    (tmp_path / "stress_tran.txt").write_text((CASES.parent / "nonnumeric.txt").read_text())
    with pytest.raises(ValueError):
        post.stress(tmp_path, sequence)


@pytest.mark.parametrize("name", ["no_stop.spice", "bad_stop.spice", "two_stops.spice", "missing.spice"])
def test_stress_stop_garbled_fails(name):
    with pytest.raises(ValueError):
        post.stress_stop(CASES / name)


def test_stress_stop_of_committed_sequence():
    changes, _ = stress.draw_sequence()
    assert post.stress_stop() == pytest.approx(stress.stop_time(changes))

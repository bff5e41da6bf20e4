"""Records on the model: figures, cases and reports from synthetic run files."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from cavlume import records

CASES = Path(__file__).parent / "cases" / "records"
RUN = CASES / "run" / "typical"
CARDS = CASES / "cards"


@pytest.fixture(scope="module")
def bounds():
    return records.limits()


# limits come from the locked rows

def test_limits_are_the_locked_rows(bounds):
    assert bounds["gain_error"] == (None, 3)
    assert bounds["linearity"] == (None, 1)
    assert bounds["residual"] == (-50, 50)
    assert bounds["settled_error"] == (-50, 50)
    assert bounds["light_step"] == (None, 1)


# transfer: tests/cases/records/run holds +2 %, -1 % and +0.5 % with 20 pA at the input

def test_transfer_known():
    expected = {"high": 2.0, "medium": -1.0, "low": 0.5}
    for mode, gain_error in expected.items():
        iin, iout = records.read_transfer(RUN, mode)
        assert iin.size == 200
        assert iin.min() == pytest.approx(records.INPUT_RANGE[mode][0], rel=1e-9)
        figures = records.transfer_figures(iin, iout, records.GAIN[mode])
        assert figures["gain_error_pct"] == pytest.approx(gain_error, abs=1e-6)
        assert figures["offset_pa"] == pytest.approx(20.0, rel=1e-6)
        assert figures["linearity_pct_fs"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_worst_from_the_ideal_gain():
    # high: 1.02 x 10 pA + 20 pA against 10 pA is +202 %; medium: 0.99 x 0.1 nA + 20 pA is +19 %
    high = records.transfer_figures(*records.read_transfer(RUN, "high"), 1000.0)
    assert high["ideal_worst_pct"] == pytest.approx(202.0, rel=1e-6)
    assert high["ideal_worst_at_na"] == pytest.approx(0.01, rel=1e-9)
    medium = records.transfer_figures(*records.read_transfer(RUN, "medium"), 100.0)
    assert medium["ideal_worst_pct"] == pytest.approx(19.0, rel=1e-6)
    assert medium["ideal_worst_at_na"] == pytest.approx(0.1, rel=1e-9)


def test_transfer_cases_met(bounds):
    _, cases = records.transfer(RUN, bounds)
    assert [case.name for case in cases] == [f"{kind}, {mode}" for mode in records.MODES
                                             for kind in ("gain error", "linearity")]
    assert all(case.met for case in cases)
    assert cases[0].value == pytest.approx(2.0, abs=1e-6)


def test_transfer_miss_is_kept(bounds):
    # tests/cases/records/transfer_miss: high gain 3.5 % over
    _, cases = records.transfer(CASES / "transfer_miss", bounds)
    assert len(cases) == 6
    missed = [case for case in cases if not case.met]
    assert [case.name for case in missed] == ["gain error, high"]
    assert missed[0].value == pytest.approx(3.5, abs=1e-6)
    assert missed[0].line().startswith("MISS")


@pytest.mark.parametrize("case, mode", [("transfer_garbled", "high"), ("transfer_short", "high"),
                                        ("transfer_range", "medium"), ("missing", "high")])
def test_transfer_bad_input_fails(case, mode):
    with pytest.raises(ValueError):
        records.read_transfer(CASES / case, mode)


# dark residual

@pytest.mark.parametrize("case", ["run/typical", "dark_reversed"])
def test_dark_worst_in_either_order(case, bounds):
    # 12 pA at every degree but -30 pA at 35 C, swept upwards and downwards
    lines, cases = records.dark(CASES / case, bounds)
    assert cases[0].value == pytest.approx(-30.0, abs=1e-6)
    assert "35 C" in cases[0].name
    assert cases[0].met
    assert "outside the limit at: none" in lines


def test_dark_swapped_subtraction_is_caught(bounds):
    # dark added to the light: the residual is twice the dark current, 1000 pA at 70 C
    lines, cases = records.dark(CASES / "dark_swapped", bounds)
    assert cases[0].value == pytest.approx(1000.0, rel=1e-9)
    assert "70 C" in cases[0].name
    assert not cases[0].met
    # twice the law passes 50 pA above 35.4 C
    outside = next(line for line in lines if line.startswith("outside the limit at:"))
    assert outside == "outside the limit at: " + ", ".join(f"{t} C" for t in range(36, 71))


def test_dark_law():
    assert records.dark_law_a(70) == pytest.approx(500e-12)
    assert records.dark_law_a(62) == pytest.approx(250e-12)
    assert records.dark_law_a(0) == pytest.approx(500e-12 * 2 ** (-70 / 8))


@pytest.mark.parametrize("case", ["dark_garbled", "dark_short", "missing"])
def test_dark_bad_input_fails(case, bounds):
    with pytest.raises(ValueError):
        records.dark(CASES / case, bounds)


# light sequence: each change an exponential of known time constant (generate.py)

SEQUENCE_KNOWN = [
    # name, level before and after in A, time constant in s, settled error in pA
    ("wake", 0.0, 1.003e-6, 0.8e-3, 3.0),
    ("high_to_medium", 1.003e-6, 94e-9, 0.1e-3, -60.0),
    ("medium_to_low", 94e-9, 10.1e-9, 0.1e-3, 10.0),
    ("low_to_high", 10.1e-9, 1.003e-6, 0.1e-3, 3.0),
    ("light_1_to_10na", 1.003e-6, 10.005e-6, 0.15e-3, 5.0),
    ("light_10_to_1na", 10.005e-6, 1.003e-6, 0.5e-3, 3.0),
    ("dark", 1.003e-6, 2e-9, 2e-3, 2.0),
    ("light_after_dark", 2e-9, 1.003e-6, 0.2e-3, 3.0),
]


def test_sequence_known():
    rows = records.sequence_figures(*records.read_sequence(RUN))
    assert [row["name"] for row in rows] == [known[0] for known in SEQUENCE_KNOWN]
    for row, (name, before, after, tau, error) in zip(rows, SEQUENCE_KNOWN):
        # the band is 1 % of the level after, and into the dark of the level before
        band = 0.01 * (before if name == "dark" else after)
        assert row["settle_ms"] == pytest.approx(1e3 * tau * math.log(abs(after - before) / band), rel=2e-3), name
        assert row["error_pa"] == pytest.approx(error, abs=0.01), name
        assert row["after_ua"] == pytest.approx(1e6 * after, abs=1e-5), name


def test_sequence_cases(bounds):
    _, cases = records.sequence(RUN, bounds)
    missed = sorted(case.name for case in cases if not case.met)
    assert missed == ["settled error after high_to_medium (medium, 1 nA)",
                      "time to 1 % after dark", "time to 1 % after light_10_to_1na"]
    assert len(cases) == 12


@pytest.mark.parametrize("direction", [1, -1])
def test_time_to_band_both_directions(direction):
    # a rise and a fall of the same size settle in the same time: ln(100) time constants
    t = np.linspace(0, 10e-3, 100001)
    final = 1e-6
    y = np.where(t < 1e-3, final * (1 - direction),
                 final - direction * final * np.exp(-np.clip(t - 1e-3, 0, None) / 0.5e-3))
    settle = records.time_to_band(t, y, 1e-3, 10e-3, final, 0.01 * final)
    assert settle == pytest.approx(0.5e-3 * math.log(100), rel=1e-4)


def test_time_to_band_not_reached():
    t = np.linspace(0, 10e-3, 10001)
    y = 1e-6 * (1 - np.exp(-t / 5e-3))
    assert records.time_to_band(t, y, 0.0, 10e-3, 1e-6, 1e-8) is None


def test_time_to_band_no_change_fails():
    t = np.linspace(0, 10e-3, 10001)
    with pytest.raises(ValueError):
        records.time_to_band(t, np.full(t.size, 1e-6), 1e-3, 10e-3, 1e-6, 1e-8)


def test_not_reached_is_a_miss():
    case = records.Case("time to 1 % after dark", None, "ms", (None, 1))
    assert not case.met
    assert "not reached" in case.line()


@pytest.mark.parametrize("case", ["sequence_garbled", "sequence_short", "missing"])
def test_sequence_bad_input_fails(case, bounds):
    with pytest.raises(ValueError):
        records.sequence(CASES / case, bounds)


# worst of several, in either order

@pytest.mark.parametrize("values, keys, expected", [
    ([12.0, -30.0, 20.0], [0, 35, 70], (-30.0, 35)),
    ([20.0, -30.0, 12.0], [70, 35, 0], (-30.0, 35)),
    ([-5.0, 40.0], ["a", "b"], (40.0, "b")),
    ([40.0, -5.0], ["b", "a"], (40.0, "b"))])
def test_worst(values, keys, expected):
    assert records.worst(values, keys) == expected


def test_worst_nan_fails():
    with pytest.raises(ValueError):
        records.worst([1.0, float("nan")], [0, 1])


# model cards

def test_card_known():
    parameters = records.read_card(CARDS / "typical.spice", "typical")
    assert parameters["x10_gain"] == pytest.approx(10.0008936)
    assert parameters["offset"] == pytest.approx(3.94284401e-13)
    text = records.card_text(parameters, "fitted at typical")
    assert text.splitlines()[1].startswith(".model cavlume_fit cavlume ratio=1.00003696 ")


@pytest.mark.parametrize("card", ["slow_cold", "unknown_parameter", "no_title", "not_a_number",
                                  "unfinished", "missing_parameter", "missing"])
def test_card_bad_fails(card):
    with pytest.raises(ValueError):
        records.read_card(CARDS / f"{card}.spice", "typical")


def test_card_found_in_a_signoff_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    shutil.copy(CARDS / "typical.spice", folder / records.CARD)
    assert records.find_card([tmp_path / "run"], "typical") == folder / records.CARD
    with pytest.raises(ValueError):
        records.find_card([tmp_path / "run"], "slow_cold")
    # two runs that both hold a typical card
    shutil.copytree(tmp_path / "run", tmp_path / "again")
    with pytest.raises(ValueError, match="more than one"):
        records.find_card([tmp_path / "run", tmp_path / "again"], "typical")


def test_defaults_only_at_typical():
    text, source = records.choose_card("typical", [])
    assert text == "* defaults of model/cavlume.va, fitted at typical\n.model cavlume_fit cavlume\n"
    assert "defaults" in source
    with pytest.raises(ValueError):
        records.choose_card("slow_cold", [])


# reports: misses kept, failures exit non-zero

def _copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "typical")
    return tmp_path


def test_report_keeps_misses(tmp_path, capsys):
    out = _copy_run(tmp_path)
    assert records.main(["--no-sim", "--out", str(out)]) == 0
    summary = (out / "summary.txt").read_text()
    assert "defaults of model/cavlume.va" in summary
    assert summary.count("sequence typical: ") == 3
    assert "failures:\n  none" in summary
    for record in records.RECORDS:
        assert (out / f"{record}.txt").read_text().startswith(records.TITLE)
    assert "MISS  time to 1 % after dark" in (out / "sequence.txt").read_text()


def test_report_missing_file_fails(tmp_path, capsys):
    out = _copy_run(tmp_path)
    (out / "typical" / "records_dark.txt").unlink()
    assert records.main(["--no-sim", "--out", str(out)]) == 1
    summary = (out / "summary.txt").read_text()
    assert "dark      typical" in summary and "failed" in summary
    assert "records_dark.txt" in summary
    # the other records are still judged and their misses kept
    assert summary.count("sequence typical: ") == 3


def test_unknown_record_or_corner(tmp_path, capsys):
    assert records.main(["--no-sim", "--out", str(tmp_path), "light"]) == 2
    assert records.main(["--no-sim", "--out", str(tmp_path), "--corner", "nominal"]) == 1
    assert "unknown corner nominal" in (tmp_path / "summary.txt").read_text()

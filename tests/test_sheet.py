"""Datasheet figures and plots from small run folders in tests/cases/sheet."""

from pathlib import Path

import numpy as np
import pytest

from cavlume import sheet

CASES = Path(__file__).parent / "cases" / "sheet"
GOOD = ["transfer", "dark", "step", "wake"]


def _case(name):
    return CASES / name / "spec" / name.split("_")[0] / "typical"


# run folders

def test_run_reads_bench_and_core():
    run = sheet.Run(CASES / "step")
    assert run.bench == "step"
    assert run.core == "extracted core"
    path, words = run.single()
    assert path.name == "typical"
    assert words == "typical (tt, 3.3 V, 27 C)"


def test_samples_in_order_with_row_temperature():
    folders, words = sheet.Run(CASES / "dark").samples()
    assert [folder.name[-1] for folder in folders] == ["1", "2", "3"]
    assert words == "typical (tt, 3.3 V, 70 C)"


def test_folder_without_netlist_fails():
    with pytest.raises(ValueError, match="no cav_core netlist"):
        sheet.Run(CASES / "no_netlist")


def test_folder_without_run_fails(tmp_path):
    with pytest.raises(ValueError, match="expected the run"):
        sheet.Run(tmp_path)


# figures

def test_transfer_gain_errors():
    modes = sheet.transfer_figures(_case("transfer"))
    assert modes["high"]["gain_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert modes["medium"]["gain_error_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert modes["low"]["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    # swept downwards in the file, rising here
    assert np.all(np.diff(modes["high"]["iin"]) > 0)
    assert modes["high"]["iin"][0] == pytest.approx(2e-9)


def test_transfer_deviation_from_line():
    # a bump of 0.1 uA on the middle point: the line takes a fifth of it
    deviation = sheet.transfer_figures(_case("transfer"))["low"]["deviation_pct_fs"]
    np.testing.assert_allclose(deviation, [-0.2, -0.2, 0.8, -0.2, -0.2], atol=1e-9)


def test_transfer_inverted_output_is_caught():
    modes = sheet.transfer_figures(_case("transfer_inverted"))
    assert modes["high"]["gain_error_pct"] == pytest.approx(-202.0, abs=1e-6)


def test_dark_spread():
    folders, _ = sheet.Run(CASES / "dark").samples()
    figures = sheet.dark_figures(folders)
    residual = figures["residual_pa"]
    np.testing.assert_allclose(residual["values"], [10.0, -20.0, 4.0], atol=1e-6)
    assert residual["mean"] == pytest.approx(-2.0, abs=1e-6)
    # sample sigma, as signoff takes it: sqrt(504 / 2)
    assert residual["sigma"] == pytest.approx(np.sqrt(252.0), rel=1e-9)
    assert residual["low"] == pytest.approx(-2.0 - 3 * np.sqrt(252.0), rel=1e-9)
    assert residual["high"] == pytest.approx(-2.0 + 3 * np.sqrt(252.0), rel=1e-9)
    cathode = figures["cathode_mv"]
    assert (cathode["mean"], cathode["sigma"], cathode["low"], cathode["high"]) == pytest.approx((1, 3, -8, 10))


def test_dark_sign_swapped_is_caught():
    folders, _ = sheet.Run(CASES / "dark_swapped").samples()
    residual = sheet.dark_figures(folders)["residual_pa"]
    np.testing.assert_allclose(residual["values"], [1010.0, 980.0], atol=1e-6)


def test_dark_missing_sample_fails():
    folders, _ = sheet.Run(CASES / "dark_missing").samples()
    with pytest.raises(ValueError, match="no such file"):
        sheet.dark_figures(folders)


def test_step_settling():
    figures = sheet.step_figures(_case("step"))
    # linear edges: 1 to 10 uA over 0.5 ms, 10 to 1 uA over 3 ms, each to 1 % of its end
    assert figures["rise_ms"] == pytest.approx(0.5 * 8.9 / 9.0, rel=1e-9)
    assert figures["fall_ms"] == pytest.approx(3.0 * 8.99 / 9.0, rel=1e-9)
    assert figures["rise_final"] == pytest.approx(10e-9)
    assert figures["fall_final"] == pytest.approx(1e-9)


def test_wake_time():
    figures = sheet.wake_figures(_case("wake"))
    # from 0 at 1 ms up to 1 uA at 5 ms, within 1 % at 4.96 ms
    assert figures["wake_ms"] == pytest.approx(3.96, rel=1e-9)
    assert figures["final"] == pytest.approx(1e-9)
    assert figures["t"][-1] == pytest.approx(11e-3)


def test_garbled_record_fails():
    with pytest.raises(ValueError, match="non-numeric.*line 4"):
        sheet.wake_figures(_case("wake_garbled"))


# the whole sheet

def test_sheet_writes_every_plot(tmp_path, capsys):
    assert sheet.main(["--out", str(tmp_path)] + [str(CASES / name) for name in GOOD]) == 0
    for name in sheet.PLOTS.values():
        size = (tmp_path / name).stat().st_size
        assert 5_000 < size < 80_000, name
    printed = capsys.readouterr().out
    assert "high gain error +2.000 %" in printed
    assert "wake-up 3.960 ms" in printed


@pytest.mark.parametrize("bad, message", [
    ("step_missing", "no such file"),
    ("wake_garbled", "non-numeric"),
    ("dark_missing", "no such file"),
    ("no_netlist", "no cav_core netlist"),
])
def test_bad_input_draws_nothing(tmp_path, capsys, bad, message):
    runs = [str(CASES / name) for name in GOOD if name != bad.split("_")[0]] + [str(CASES / bad)]
    assert sheet.main(["--out", str(tmp_path)] + runs) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_same_bench_twice_fails(tmp_path, capsys):
    assert sheet.main(["--out", str(tmp_path), str(CASES / "step"), str(CASES / "step")]) == 1
    assert "second run" in capsys.readouterr().err

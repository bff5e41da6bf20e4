"""Fits and comparison of the model bench."""

from pathlib import Path

import numpy as np
import pytest

from cavlume import model

CASES = Path(__file__).parent / "cases" / "model"
SWEEP = np.arange(model.SWEEP_TOP, -1, -1)


# known answers

def test_stage_gain_known():
    x = 50e-12 + 1e-9 * model.light_na(SWEEP)
    gain, intercept = model.stage_gain(x, 10.02 * x - 0.3e-12, "x10 stage")
    assert gain == pytest.approx(10.02, rel=1e-9)
    assert intercept == pytest.approx(-0.3e-12, rel=1e-6)


def test_array_fit_known():
    sink = 500e-12 + 10e-9 * model.light_na(SWEEP)
    seg, returned = model.array_fit(sink, 99.9 * (sink - 505e-12))
    assert seg == pytest.approx(99.9, rel=1e-9)
    assert returned == pytest.approx(505e-12, rel=1e-6)


def test_core_known():
    # tests/cases/model/core_good: S = 1.02 x (light minus dark) + 53 pA, zero light last
    ratio, offset = model.read_core(CASES / "core_good")
    assert ratio == pytest.approx(1.02, rel=1e-6)
    assert offset == pytest.approx(3e-12, abs=1e-15)


def test_fit_weighs_the_low_end():
    # a 0.1 % bow over two decades must not move the line at the least input
    x = 1e-9 * model.light_na(SWEEP)
    y = 100.0 * x * (1 + 1e-3 * np.log10(x / x[-1]) / 2)
    gain, intercept = model.fit_line(x, y)
    assert abs(gain * x[-1] + intercept - y[-1]) / y[-1] < 1e-3


def test_compliance_known():
    vout = np.linspace(0, 3.3, 331)
    iout = 10e-6 * np.where(vout < 2.0, 1.0, 1.0 - 0.05 * (vout - 2.0))
    assert model.compliance_margin(vout, iout, 3.3) == pytest.approx(1.1, abs=1e-6)


# worst point, wherever it lies

@pytest.mark.parametrize("where", [0, 5, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_error_worst_point(where, order):
    transistors = 1e-9 * model.light_na(SWEEP)[::order]
    model_reading = transistors * (1 + 0.001 * np.linspace(-1, 1, transistors.size))
    model_reading[where] = transistors[where] * 0.985
    worst, k = model.error_pct(model_reading, transistors)
    assert worst == pytest.approx(1.5, rel=1e-9)
    assert k == range(transistors.size)[where]


def test_error_length_mismatch_fails():
    with pytest.raises(ValueError):
        model.error_pct([1.0, 2.0], [1.0, 2.0, 3.0])


# garbled and missing input

@pytest.mark.parametrize("case", ["core_garbled", "core_short", "missing"])
def test_core_bad_input_fails(case):
    with pytest.raises(ValueError):
        model.read_core(CASES / case)


def test_zero_reading_fails():
    with pytest.raises(ValueError):
        model.error_pct([1.0, 1.0], [1.0, 0.0])


# subtraction sign

def test_swapped_subtraction_is_caught():
    # tests/cases/model/core_swapped: S = 50 pA - (light minus dark)
    with pytest.raises(ValueError, match="dark minus light"):
        model.read_core(CASES / "core_swapped")


def test_decks_read_header_and_netlist():
    paths = {name: f"/{name}.spice" for name in ("header", "netlist", "top", "sources", "nodesets", "model_fixture", "card")}
    for deck in (model.core_deck, model.x10_deck, model.out_deck, model.top_deck):
        text = deck(paths)
        assert '.include "/header.spice"' in text and '.include "/netlist.spice"' in text
    assert '.include "/card.spice"' in model.model_deck(paths)

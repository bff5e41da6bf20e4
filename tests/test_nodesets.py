"""Starting guesses chosen by supply, and their mapping onto the loops bench."""

from pathlib import Path

import pytest

from cavlume import nodesets

CASES = Path(__file__).parent / "cases" / "nodesets"


def test_parse_known_answer():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    assert values["xfix.xtop.gl"] == pytest.approx(1.65)
    assert values["vdd"] == pytest.approx(3.3)
    assert len(values) == 5


def test_parse_garbled_fails():
    with pytest.raises(ValueError, match=":3: not a node voltage"):
        nodesets.parse_ic((CASES / "garbled.ic").read_text())


def test_parse_empty_fails():
    with pytest.raises(ValueError, match="no node voltages"):
        nodesets.parse_ic("* nothing\n")


def test_choice_by_supply_in_either_order():
    expected = "{vdd < 3.15 ? 1.0000 : vdd < 3.45 ? 1.1000 : 1.2000}"
    assert nodesets.choose_by_supply({3.0: 1.0, 3.3: 1.1, 3.6: 1.2}) == expected
    assert nodesets.choose_by_supply({3.6: 1.2, 3.0: 1.0, 3.3: 1.1}) == expected


def _evaluate(expression, vdd):
    """Value of a {vdd < a ? x : ...} chain, as ngspice reads it."""
    if "?" not in expression:
        return float(expression)
    condition, rest = expression.split("?", 1)
    value, rest = rest.split(":", 1)
    threshold = float(condition.split("<")[1])
    return float(value) if vdd < threshold else _evaluate(rest, vdd)


def test_choice_picks_the_nearest_supply():
    expression = nodesets.choose_by_supply({3.0: 1.0, 3.3: 1.1, 3.6: 1.2})[1:-1]
    for vdd, value in [(3.0, 1.0), (3.1, 1.0), (3.3, 1.1), (3.4, 1.1), (3.6, 1.2)]:
        assert _evaluate(expression, vdd) == value


def test_fixture_guesses_keep_only_fixture_nodes():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    lines = nodesets.guesses({3.0: values, 3.6: values}, nodesets.fixture_names)
    assert len(lines) == 4
    assert ".nodeset v(xfix.xtop.gl)={vdd < 3.3 ? 1.6500 : 1.6500}" in lines


def test_core_nodes_follow_an_anchor():
    # a core node must never stand first on its line, or a missing one breaks the deck
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    low = {name: value * 0.9 for name, value in values.items()}
    lines = nodesets.guesses({3.0: low, 3.6: values}, nodesets.fixture_names)
    core = [line for line in lines if "xcore" in line]
    assert core == [".nodeset v(xfix.kl)={vdd < 3.3 ? 0.9000 : 1.0000} "
                    "v(xfix.xtop.xcore.xl)={vdd < 3.3 ? 2.6550 : 2.9500}"]


def test_missing_anchor_fails():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    del values["xfix.kl"]
    with pytest.raises(ValueError, match="no guess for xfix.kl"):
        nodesets.guesses({3.0: values, 3.6: values}, nodesets.fixture_names)


def test_corners_with_different_nodes_fail():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    fewer = dict(values)
    del fewer["xfix.kl"]
    with pytest.raises(ValueError, match="different nodes"):
        nodesets.guesses({3.0: values, 3.6: fewer}, nodesets.fixture_names)


def test_open_renamer_maps_ports_and_inner_nodes():
    rename = nodesets.open_renamer((CASES / "loops.sp").read_text(), (CASES / "open.spice").read_text())
    assert rename("xfix.kl") == ["kl"]
    assert rename("xfix.xtop.gl") == ["x_cathode_light", "glo"]
    assert rename("xfix.xtop.xcore.xl") == ["xip.xcore.xl"]
    assert rename("xfix.xsur.refs") == ["xsur.refs"]
    assert rename("vdd") == []


def test_open_renamer_without_the_instance_fails():
    with pytest.raises(ValueError, match="no single XIP"):
        nodesets.open_renamer("* empty\n", (CASES / "open.spice").read_text())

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


def test_branches_by_supply_in_either_order():
    expected = [(3.0, ".if (vdd < 3.15)"), (3.3, ".elseif (vdd < 3.45)"), (3.6, ".else")]
    assert nodesets.supply_branches([3.0, 3.3, 3.6]) == expected
    assert nodesets.supply_branches([3.6, 3.0, 3.3]) == expected


def test_one_supply_fails():
    with pytest.raises(ValueError, match="two supplies"):
        nodesets.supply_branches([3.3])


def test_guesses_known_answer():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    low = {name: value * 0.9 for name, value in values.items()}
    lines = nodesets.guesses({3.6: values, 3.0: low}, nodesets.fixture_names)
    # the low supply's values sit under the .if, the high supply's under .else
    assert lines[0] == ".if (vdd < 3.3)"
    assert ".nodeset v(xfix.xtop.gl)=1.4850" in lines[1:5]
    assert lines[5] == ".else"
    assert ".nodeset v(xfix.xtop.gl)=1.6500" in lines[6:10]
    assert lines[-1] == ".endif"
    assert len(lines) == 11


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


def test_render_names_its_bench():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    text = nodesets.render({3.0: values, 3.6: values}, nodesets.fixture_names, "Guesses", "op_guess_range")
    lines = text.splitlines()
    assert lines[0] == "* Guesses"
    assert "from the op_guess_range bench at" in lines[1]
    assert lines[2] == ".if (vdd < 3.3)"
    assert lines[-1] == ".endif"


def test_guesses_split_by_temperature():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    cold = {name: value * 0.9 for name, value in values.items()}
    hot = {name: value * 0.8 for name, value in values.items()}
    lines = nodesets.guesses({3.6: values, 3.0: cold}, nodesets.fixture_names, {3.0: hot})
    assert lines[:2] == [".if (vdd < 3.3)", ".if (guess_temp < 35)"]
    # cold below the split, hot above it, then the other supply
    assert ".nodeset v(xfix.xtop.gl)=1.4850" in lines[2:6]
    assert lines[6] == ".else"
    assert ".nodeset v(xfix.xtop.gl)=1.3200" in lines[7:11]
    assert lines[11:13] == [".endif", ".else"]
    assert ".nodeset v(xfix.xtop.gl)=1.6500" in lines[13:17]
    assert lines[-1] == ".endif"
    assert len(lines) == 18


def test_hot_values_with_different_nodes_fail():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    fewer = dict(values)
    del fewer["xfix.kl"]
    with pytest.raises(ValueError, match="different nodes"):
        nodesets.guesses({3.0: values, 3.6: values}, nodesets.fixture_names, {3.0: fewer})


def test_hot_values_for_a_missing_supply_fail():
    values = nodesets.parse_ic((CASES / "good.ic").read_text())
    with pytest.raises(ValueError, match="no branch"):
        nodesets.guesses({3.0: values, 3.6: values}, nodesets.fixture_names, {3.3: values})

"""The loops bench netlist generator."""

from pathlib import Path

import pytest

from cavlume import loopnet

CASES = Path(__file__).parent / "cases" / "loopnet"
TOY_LOOPS = {"amp": ("XCORE.XAMP", "OUT"), "buf": ("XB", "OUT")}
TOY_LEVELS = ("cav_core",)


def test_committed_netlist_is_current():
    assert loopnet.OUT.read_text() == loopnet.render(), \
        "bench/cav_top_open.spice is stale: run python3 -m cavlume.loopnet"


def test_toy_known_answer():
    text = loopnet.render(CASES / "good", TOY_LOOPS, TOY_LEVELS)
    body = text.splitlines()[3:]
    assert body == [
        ".subckt cav_top_open IN OUT VDD VSS G G_DRV FB FB_DRV",
        "XCORE_XAMP IN FB G_DRV VDD VSS amp",
        "XCORE_XW G VSS cparasitic c=10f",
        "XB G FB_DRV VSS buf",
        ".ends cav_top_open",
    ]


def test_driving_pin_moves_not_the_driven_one():
    # the amplifier drives G and the buffer reads it: only the driver may sit on G_DRV
    text = loopnet.render(CASES / "good", {"amp": ("XCORE.XAMP", "OUT")}, TOY_LEVELS)
    lines = text.splitlines()
    assert "XCORE_XAMP IN FB G_DRV VDD VSS amp" in lines
    assert "XB G FB VSS buf" in lines


def test_every_loop_of_the_ip_is_opened_once():
    rows = [line.split()[1:-1] for line in loopnet.render().splitlines() if line.startswith("X")]
    for net in ("GL", "GD", "GA", "GB", "GC", "G10"):
        drivers = sum(pin == f"{net}_DRV" for row in rows for pin in row)
        assert drivers == 1, net


def test_missing_ends_fails():
    with pytest.raises(ValueError, match="no .ends"):
        loopnet.render(CASES / "no_ends", TOY_LOOPS, TOY_LEVELS)


def test_inner_net_clash_fails():
    with pytest.raises(ValueError, match="clashes"):
        loopnet.render(CASES / "clash", TOY_LOOPS, TOY_LEVELS)


def test_unknown_driver_fails():
    with pytest.raises(ValueError, match="not found"):
        loopnet.render(CASES / "good", {"amp": ("XCORE.XNONE", "OUT")}, TOY_LEVELS)


def test_unknown_port_fails():
    with pytest.raises(ValueError, match="no port"):
        loopnet.render(CASES / "good", {"amp": ("XCORE.XAMP", "OUTPUT")}, TOY_LEVELS)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no .spice"):
        loopnet.render(tmp_path, TOY_LOOPS, TOY_LEVELS)

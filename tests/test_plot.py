"""Main plot from synthetic runs of the wake, system and relight benches."""

import numpy as np
import pytest

from cavlume import plot, post


def _write(path, x, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([part for column in columns for part in (x, column)]), fmt="%.10e")


def _runs(folder, benches=("wake", "system", "relight")):
    ends = {"wake": post.WAKE["end"], "system": post.SYSTEM["end"], "relight": post.RELIGHT["end"]}
    for bench in benches:
        t = np.linspace(0, ends[bench], 2001)
        iout = np.full_like(t, 1e-6)
        columns = [iout, np.ones_like(t), np.ones_like(t)] + ([] if bench == "relight" else [np.zeros_like(t)])
        _write(folder / "spec" / bench / "typical" / f"{bench}_tran.txt", t, *columns)


def test_plot_draws_three_runs(tmp_path):
    _runs(tmp_path / "run")
    out = tmp_path / "main.png"
    assert plot.main(["plot", str(tmp_path / "run"), str(out)]) == 0
    assert 10_000 < out.stat().st_size < 200_000


def test_plot_takes_the_typical_run(tmp_path):
    _runs(tmp_path)
    _write(tmp_path / "spec" / "wake" / "fast_hot" / "wake_tran.txt", [0.0, 1.0], [0.0, 0.0])
    assert plot.find_run(tmp_path, "wake").parent.name == "typical"


def test_plot_missing_run_fails(tmp_path, capsys):
    _runs(tmp_path / "run", benches=("wake", "system"))
    assert plot.main(["plot", str(tmp_path / "run"), str(tmp_path / "main.png")]) == 1
    assert "relight_tran.txt" in capsys.readouterr().err
    assert not (tmp_path / "main.png").exists()


def test_plot_runs_of_different_corners_fail(tmp_path, capsys):
    _runs(tmp_path / "run", benches=("wake", "system"))
    t = np.linspace(0, post.RELIGHT["end"], 2001)
    _write(tmp_path / "run" / "spec" / "relight" / "fast_hot" / "relight_tran.txt", t, np.full_like(t, 1e-6),
           np.ones_like(t), np.ones_like(t))
    assert plot.main(["plot", str(tmp_path / "run"), str(tmp_path / "main.png")]) == 1
    assert "different corners" in capsys.readouterr().err


def test_plot_title_names_the_core_netlist(tmp_path):
    _runs(tmp_path / "run")
    netlists = tmp_path / "run" / "netlists"
    netlists.mkdir()
    (netlists / "cav_core.spice").write_text("* cav_core, extracted (test case)\n")
    paths = {bench: plot.find_run(tmp_path / "run", bench) for bench in plot.PANELS}
    assert plot.title(tmp_path / "run", paths) == "Cavlume at 1 nA of light, typical, extracted core"
    assert plot.title(tmp_path, paths) == "Cavlume at 1 nA of light, typical, extracted core"


def test_referred_output_blank_in_power_down():
    t = np.array([0.5e-3, 2e-3, 11.3e-3])
    spans = plot.PANELS["wake"][2]
    result = plot.referred({"x": t, "iout": np.array([1e-9, 1e-6, 2e-9])}, spans)
    assert np.isnan(result[0]) and np.isnan(result[2])
    assert result[1] == pytest.approx(1e-9, rel=1e-12)

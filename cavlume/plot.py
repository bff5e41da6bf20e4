"""Main plot: input-referred output and cathodes through the wake-up, the mode changes and dark to light.

Run as `python3 -m cavlume.plot RUN_FOLDER OUT.png`, where RUN_FOLDER holds the runs of the wake,
system and relight benches (searched for the typical run of each).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cavlume.post import RELIGHT, SYSTEM, WAKE  # noqa: E402
from cavlume.sheet import core_netlist  # noqa: E402
from cavlume.waves import read_wrdata  # noqa: E402

STARTS = SYSTEM["starts"]
OFF = WAKE["edges"]["high_off"][0]

# per bench: its record, its vectors, the gain of each span (None in power-down) and the labels
PANELS = {
    "wake": ("wake_tran.txt", ["iout", "kl", "kd", "pd"],
             [(0, WAKE["wake"], None), (WAKE["wake"], OFF, 1000.0), (OFF, WAKE["end"], None)],
             [("off", 0.0), ("high", WAKE["wake"]), ("off", OFF)]),
    "system": ("system_tran.txt", ["iout", "kl", "kd", "pd"],
               [(STARTS["high"], STARTS["medium"], 1000.0), (STARTS["medium"], STARTS["high_again"], 100.0),
                (STARTS["high_again"], STARTS["low"], 1000.0), (STARTS["low"], STARTS["high_last"], 10.0),
                (STARTS["high_last"], SYSTEM["end"], 1000.0)],
               [("high", STARTS["high"]), ("medium", STARTS["medium"]), ("high", STARTS["high_again"]),
                ("low", STARTS["low"]), ("high", STARTS["high_last"])]),
    "relight": ("relight_tran.txt", ["iout", "kl", "kd"],
                [(0, RELIGHT["end"], 1000.0)],
                [("light", 0.0), ("dark", RELIGHT["dark"]), ("light", RELIGHT["light"])]),
}


def find_run(folder, bench):
    """The record of one bench in folder, or in the typical run below it."""
    name = PANELS[bench][0]
    folder = Path(folder)
    if (folder / name).exists():
        return folder / name
    found = sorted(folder.rglob(name), key=lambda path: (path.parent.name != "typical", str(path)))
    if not found:
        raise FileNotFoundError(f"no {name} below {folder}")
    return found[0]


def referred(data, spans):
    """IOUT over the gain of each span, NaN where the IP is powered down."""
    t = data["x"]
    result = np.full_like(t, np.nan)
    for start, stop, gain in spans:
        if gain is not None:
            inside = (t >= start) & (t <= stop)
            result[inside] = data["iout"][inside] / gain
    return result


def run_root(path):
    """The signoff run folder of a record at RUN/spec/BENCH/CORNER/, or None."""
    parents = path.parents
    return parents[3] if len(parents) > 3 and parents[2].name == "spec" else None


def title(folder, paths):
    """Corner of the runs, and the core's netlist where the runs are signoff run folders.

    The three records must come from one corner.
    """
    corners = {path.parent.name for path in paths.values()}
    if len(corners) != 1:
        raise ValueError(f"the runs are from different corners: {', '.join(sorted(corners))}")
    words = corners.pop()
    for root in (Path(folder), run_root(paths["wake"])):
        try:
            return f"Cavlume at 1 nA of light, {words}, {core_netlist(root)}"
        except (TypeError, ValueError):
            continue
    return f"Cavlume at 1 nA of light, {words}"


def draw(folder, out):
    paths = {bench: find_run(folder, bench) for bench in PANELS}
    records = {bench: read_wrdata(paths[bench], panel[1]) for bench, panel in PANELS.items()}
    ends = {"wake": WAKE["end"], "system": SYSTEM["end"], "relight": RELIGHT["end"]}
    figure_title = title(folder, paths)
    # PD on one scale in every panel, so that a millivolt glitch does not look like a power-down
    pd_scale = max(max(float(np.max(data["pd"])) for data in records.values() if "pd" in data), 1e-3)
    figure, axes = plt.subplots(2, 3, sharey="row", figsize=(10, 5), dpi=90,
                                gridspec_kw={"width_ratios": list(ends.values())})
    for column, (bench, (_, _, spans, labels)) in enumerate(PANELS.items()):
        data = records[bench]
        t = 1e3 * data["x"]
        top, bottom = axes[0, column], axes[1, column]
        top.plot(t, 1e9 * referred(data, spans), lw=1)
        top.set_ylim(-0.2, 1.4)
        starts = [x for _, x in labels]
        for (label, start), stop in zip(labels, starts[1:] + [ends[bench]]):
            top.text(1e3 * (start + stop) / 2, 1.25, label, fontsize=7, ha="center")
        top.set_title(f"{bench} bench", fontsize=9)
        top.grid(alpha=0.3)
        bottom.plot(t, data["kl"], lw=1, label="KL")
        bottom.plot(t, data["kd"], lw=1, ls="--", label="KD")
        if "pd" in data:
            bottom.plot(t, data["pd"] / pd_scale, lw=0.8, color="grey", label="PD (scaled)")
        bottom.set_xlabel("time (ms)")
        bottom.grid(alpha=0.3)
    axes[0, 0].set_ylabel("IOUT / gain (nA)")
    axes[1, 0].set_ylabel("V")
    axes[1, 0].legend(fontsize=8, loc="center right")
    figure.suptitle(figure_title, fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m cavlume.plot RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2])
    except (OSError, ValueError) as error:
        print(f"cavlume.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

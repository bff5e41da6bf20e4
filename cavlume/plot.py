"""Main plot of the system bench: input-referred output and cathodes through every mode.

Run as `python3 -m cavlume.plot RUN_FOLDER OUT.png`, where RUN_FOLDER holds system_tran.txt
(or a folder above it, searched for the typical run).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cavlume.post import SYSTEM  # noqa: E402
from cavlume.waves import read_wrdata  # noqa: E402

STARTS = SYSTEM["starts"]
MODE_GAIN = [(0, SYSTEM["wake"], None), (STARTS["high"], STARTS["medium"], 1000.0),
             (STARTS["medium"], STARTS["high_again"], 100.0), (STARTS["high_again"], STARTS["low"], 1000.0),
             (STARTS["low"], STARTS["high_last"], 10.0), (STARTS["high_last"], SYSTEM["end"], 1000.0)]


def find_run(folder):
    folder = Path(folder)
    if (folder / "system_tran.txt").exists():
        return folder / "system_tran.txt"
    found = sorted(folder.rglob("system_tran.txt"), key=lambda path: ("typical" not in str(path), str(path)))
    if not found:
        raise FileNotFoundError(f"no system_tran.txt below {folder}")
    return found[0]


def draw(path, out):
    data = read_wrdata(path, ["iout", "kl", "kd", "pd"])
    t = data["x"]
    referred = np.full_like(t, np.nan)
    for start, stop, gain in MODE_GAIN:
        if gain is not None:
            inside = (t >= start) & (t < stop)
            referred[inside] = data["iout"][inside] / gain

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    top.plot(1e3 * t, 1e9 * referred, lw=1)
    top.set_ylabel("IOUT / gain (nA)")
    top.set_ylim(-0.2, 1.4)
    labels = [("high", STARTS["high"]), ("medium", STARTS["medium"]), ("high", STARTS["high_again"]),
              ("low", STARTS["low"]), ("high", STARTS["high_last"]),
              ("dark", SYSTEM["dark"]), ("light", SYSTEM["light"])]
    for label, x in labels:
        top.text(1e3 * x + 0.5, 1.25, label, fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(1e3 * t, data["kl"], lw=1, label="KL")
    bottom.plot(1e3 * t, data["kd"], lw=1, ls="--", label="KD")
    bottom.plot(1e3 * t, data["pd"] / max(np.max(data["pd"]), 1e-3), lw=0.8, color="grey", label="PD (scaled)")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=8, loc="center right")
    bottom.grid(alpha=0.3)
    figure.suptitle("Cavlume system bench, 1 nA light, extracted core, typical", fontsize=10)
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m cavlume.plot RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    try:
        draw(find_run(argv[1]), argv[2])
    except (OSError, ValueError) as error:
        print(f"cavlume.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

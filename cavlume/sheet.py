"""Datasheet plots, from the folders of `signoff sim` runs.

Run as `python3 -m cavlume.sheet [--out doc/img] RUN_FOLDER...`; each RUN_FOLDER is the --out
folder of one run of the transfer, dark, step or wake bench.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cavlume.measure import GAIN, gain_error_signed_pct, input_referred_error_pa, settle_time  # noqa: E402
from cavlume.measure import window  # noqa: E402
from cavlume.post import DARK_A, LIGHT_A, STEP, WAKE  # noqa: E402
from cavlume.waves import read_wrdata  # noqa: E402

BENCHES = ("transfer", "dark", "step", "wake")
PLOTS = {"transfer": "transfer_modes.png", "dark": "dark_residual.png", "step": "step_high.png",
         "wake": "wake_up.png"}
# corners of the specification: process, supply in V, temperature in C
CORNERS = {"typical": ("tt", 3.3, 27), "slow_cold": ("ss", 3.0, 0), "slow_hot": ("ss", 3.0, 70),
           "fast_hot": ("ff", 3.6, 70)}

# case folders as signoff names them: CORNER, CORNER_temp_T, CORNER_temp_T_sample_N
CASE = re.compile(r"^(?P<corner>[a-z0-9]+(?:_[a-z0-9]+)*?)(?:_temp_(?P<temp>-?\d+))?(?:_sample_(?P<sample>\d+))?$")

WAKE_SHOWN = 11e-3
STEP_SHOWN = (1e-3, 16e-3)
RESIDUAL_LIMIT_PA = 50.0
RESIDUAL_STRETCH_PA = 20.0
CATHODE_LIMIT_MV = 10.0


# run folders

class Run:
    """One `signoff sim` folder: its bench, its case folders and what the core was simulated as."""

    def __init__(self, folder):
        self.folder = Path(folder)
        spec = self.folder / "spec"
        benches = sorted(path.name for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
        if len(benches) != 1 or benches[0] not in BENCHES:
            raise ValueError(f"{self.folder}: expected the run of one of {', '.join(BENCHES)} under spec/, "
                             f"found {benches or 'nothing'}")
        self.bench = benches[0]
        self.core = core_netlist(self.folder)
        self.cases = {}
        for path in sorted((spec / self.bench).iterdir()):
            match = CASE.match(path.name) if path.is_dir() else None
            if match is None:
                continue
            self.cases[path.name] = (path, match.group("corner"), match.group("temp"), match.group("sample"))
        if not self.cases:
            raise ValueError(f"{self.folder}: no case folder under spec/{self.bench}")

    def single(self):
        """Folder and words of the run's only case that has no mismatch."""
        nominal = [case for case in self.cases.values() if case[3] is None]
        if len(nominal) != 1:
            raise ValueError(f"{self.folder}: expected one case without mismatch, found "
                             f"{sorted(case[0].name for case in nominal) or 'none'}")
        path, corner, temp, _ = nominal[0]
        return path, case_words(corner, temp)

    def samples(self):
        """Folders of the mismatch samples, in sample order, and the words of their corner."""
        found = sorted((int(case[3]), case) for case in self.cases.values() if case[3] is not None)
        if not found:
            raise ValueError(f"{self.folder}: no mismatch sample folder under spec/{self.bench}")
        corners = {(case[1], case[2]) for _, case in found}
        if len(corners) != 1:
            raise ValueError(f"{self.folder}: samples of more than one corner: {sorted(corners)}")
        corner, temp = corners.pop()
        return [case[0] for _, case in found], case_words(corner, temp)


def core_netlist(folder):
    """'extracted core' or 'schematic', from the netlists that signoff wrote for the run."""
    netlists = Path(folder) / "netlists"
    if (netlists / "cav_core.spice").is_file():
        return "extracted core"
    if (netlists / "cav_core.schematic.spice").is_file():
        return "schematic"
    raise ValueError(f"{folder}: no cav_core netlist under netlists/, so not a signoff sim folder")


def case_words(corner, temp=None):
    """The corner as the plots name it, with the temperature a row sets in place of the corner's."""
    if corner not in CORNERS:
        return corner if temp is None else f"{corner} at {temp} C"
    process, vdd, own_temp = CORNERS[corner]
    return f"{corner} ({process}, {vdd:.1f} V, {own_temp if temp is None else temp} C)"


# figures

def transfer_figures(folder):
    """Per mode: light in A (rising), IOUT in A, signed gain error in % and deviation from the best line in % FS."""
    modes = {}
    for mode, gain in GAIN.items():
        data = read_wrdata(Path(folder) / f"transfer_{mode}.txt", ["iout"])
        order = np.argsort(data["x"])
        iin = 1e-9 * data["x"][order]
        iout = data["iout"][order]
        modes[mode] = {"iin": iin, "iout": iout, "gain_error_pct": gain_error_signed_pct(iin, iout, gain),
                       "deviation_pct_fs": line_deviation_pct_fs(iin, iout)}
    return modes


def line_deviation_pct_fs(iin, iout, full_scale=10e-6):
    """IOUT less its least-squares line against the input, in % of full scale, at every point."""
    iin = np.asarray(iin, float)
    iout = np.asarray(iout, float)
    if iin.size < 3 or iin.size != iout.size or np.ptp(iin) == 0:
        raise ValueError("a line needs at least 3 points of varying input and as many outputs")
    slope, offset = np.polyfit(iin, iout, 1)
    return 100.0 * (iout - (slope * iin + offset)) / full_scale


def dark_figures(folders):
    """Residual in pA and cathode difference in mV of each sample, with mean and sample sigma of both."""
    residual, cathode = [], []
    for folder in folders:
        data = read_wrdata(Path(folder) / "dark_op.txt", ["iout", "cathode_diff"])
        if data["iout"].size != 1:
            raise ValueError(f"{folder}: expected one operating point, got {data['iout'].size}")
        residual.append(input_referred_error_pa(data["iout"][0], GAIN["high"], LIGHT_A, DARK_A, DARK_A))
        cathode.append(1e3 * data["cathode_diff"][0])
    figures = {}
    for name, values in (("residual_pa", residual), ("cathode_mv", cathode)):
        values = np.array(values)
        if values.size < 2:
            raise ValueError("a spread needs at least 2 samples")
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        figures[name] = {"values": values, "mean": mean, "sigma": sigma,
                         "low": mean - 3 * sigma, "high": mean + 3 * sigma}
    return figures


def step_figures(folder):
    """Input-referred IOUT in A over the shown span, and the settling times of the rise and the fall in ms."""
    data = read_wrdata(Path(folder) / "step_tran.txt", ["iout"])
    t, iout = data["x"], data["iout"]
    figures = {}
    for edge in ("rise", "fall"):
        start, stop = STEP[edge]
        span_t, span_i = window(t, iout, start - 0.1e-3, stop)
        figures[f"{edge}_ms"] = 1e3 * settle_time(span_t, span_i, start)
        figures[f"{edge}_final"] = float(np.mean(span_i[span_t >= stop - 0.1 * (stop - start)])) / GAIN["high"]
    shown_t, shown_i = window(t, iout, *STEP_SHOWN)
    figures["t"], figures["input"] = shown_t, shown_i / GAIN["high"]
    return figures


def wake_figures(folder):
    """The first WAKE_SHOWN of the wake bench, input-referred in high gain, and the wake-up time in ms."""
    data = read_wrdata(Path(folder) / "wake_tran.txt", ["iout", "kl", "kd", "pd"])
    t = data["x"]
    wake_t, wake_i = window(t, data["iout"], WAKE["wake"] - 0.1e-3, WAKE["high"][1])
    wake_ms = 1e3 * settle_time(wake_t, wake_i, WAKE["wake"])
    final = float(np.mean(wake_i[wake_t >= WAKE["high"][0]])) / GAIN["high"]
    # the record starts one step after 0
    window(t, t, t[0], WAKE_SHOWN)
    shown = t <= WAKE_SHOWN
    figures = {name: data[name][shown] for name in ("kl", "kd", "pd")}
    figures.update({"t": t[shown], "input": data["iout"][shown] / GAIN["high"], "wake_ms": wake_ms,
                    "final": final, "peak": float(np.max(data["iout"][shown])) / GAIN["high"]})
    return figures


# plots

def _finish(figure, out):
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90, metadata={"Software": "make datasheet (python3 -m cavlume.sheet)"})
    plt.close(figure)


def plot_transfer(modes, words, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0),
                                         gridspec_kw={"height_ratios": [2, 1]})
    for mode, data in modes.items():
        label = f"{mode}, x{GAIN[mode]:g}: gain error {data['gain_error_pct']:+.3f} %"
        # points at or below zero have no place on the log scale and are left out
        top.loglog(data["iin"], np.where(data["iout"] > 0, data["iout"], np.nan), lw=1.2, label=label)
        bottom.semilogx(data["iin"], data["deviation_pct_fs"], lw=1.0)
    top.axhline(10e-6, color="grey", lw=0.8, ls=":")
    top.set_ylabel("IOUT (A)")
    top.legend(fontsize=8, loc="upper left")
    top.grid(alpha=0.3, which="both")
    bottom.set_ylabel("from best line\n(% of 10 uA)")
    bottom.set_xlabel("light current (A)")
    bottom.grid(alpha=0.3, which="both")
    top.set_title(f"Transfer in each mode\ntransfer bench, {words}", fontsize=9)
    _finish(figure, out)


def plot_dark(figures, words, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6))
    rows = [(top, figures["residual_pa"], "residual (pA)", RESIDUAL_LIMIT_PA, RESIDUAL_STRETCH_PA),
            (bottom, figures["cathode_mv"], "KL - KD (mV)", CATHODE_LIMIT_MV, None)]
    for axis, data, label, limit, stretch in rows:
        number = np.arange(1, data["values"].size + 1)
        axis.plot(number, data["values"], "o", ms=4)
        axis.axhline(data["mean"], color="C1", lw=1, label=f"mean {data['mean']:+.1f}")
        for bound in (data["low"], data["high"]):
            axis.axhline(bound, color="C1", lw=1, ls="--")
        axis.plot([], [], color="C1", ls="--", label=f"mean +/- 3 sigma: {data['low']:+.1f} to {data['high']:+.1f}")
        axis.axhspan(-limit, limit, color="C2", alpha=0.08, label=f"limit +/- {limit:g}")
        if stretch is not None:
            axis.axhline(-stretch, color="grey", lw=0.8, ls=":")
            axis.axhline(stretch, color="grey", lw=0.8, ls=":", label=f"stretch +/- {stretch:g}")
        axis.set_ylim(-1.3 * limit, 1.3 * limit)
        axis.set_ylabel(label)
        axis.legend(fontsize=7, loc="lower right", ncol=2)
        axis.grid(alpha=0.3)
    bottom.set_xlabel("mismatch sample")
    top.set_title(f"Dark residual and cathode match, {figures['residual_pa']['values'].size} mismatch samples\n"
                  f"dark bench, {words}", fontsize=9)
    _finish(figure, out)


def plot_step(figures, words, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(1e3 * figures["t"], 1e9 * figures["input"], lw=1.2)
    for edge, (start, _) in (("rise", STEP["rise"]), ("fall", STEP["fall"])):
        final = 1e9 * figures[f"{edge}_final"]
        settled = 1e3 * start + figures[f"{edge}_ms"]
        axis.axvline(settled, color="C1", lw=0.8, ls="--")
        axis.text(settled + 0.2, final * (0.8 if edge == "rise" else 1.8),
                  f"{figures[edge + '_ms']:.2f} ms to 1 %", fontsize=8, color="C1")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("IOUT / 1000 (nA)")
    axis.grid(alpha=0.3)
    axis.set_title(f"1 nA to 10 nA light step and back, high gain\nstep bench, {words}", fontsize=9)
    _finish(figure, out)


def plot_wake(figures, words, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6),
                                         gridspec_kw={"height_ratios": [2, 1]})
    final = 1e9 * figures["final"]
    top.plot(1e3 * figures["t"], 1e9 * figures["input"], lw=1.2)
    top.axhspan(0.99 * final, 1.01 * final, color="C2", alpha=0.2, label="within 1 %")
    settled = 1e3 * WAKE["wake"] + figures["wake_ms"]
    top.axvline(settled, color="C1", lw=0.8, ls="--", label=f"{figures['wake_ms']:.2f} ms after GS leaves 00")
    top.set_ylim(-0.2, 1.4)
    top.axvline(1e3 * WAKE["wake"], color="grey", lw=0.8, ls=":")
    top.text(1e3 * WAKE["wake"] + 0.1, 1.25, f"GS 00 to 01; peak {1e9 * figures['peak']:.0f} nA, off scale",
             fontsize=7)
    top.set_ylabel("IOUT / 1000 (nA)")
    top.legend(fontsize=8, loc="lower right")
    top.grid(alpha=0.3)
    bottom.plot(1e3 * figures["t"], figures["kl"], lw=1, label="KL")
    bottom.plot(1e3 * figures["t"], figures["kd"], lw=1, ls="--", label="KD")
    bottom.plot(1e3 * figures["t"], figures["pd"], lw=0.8, color="grey", label="PD")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ms)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    top.set_title(f"Wake-up into high gain at 1 nA of light\nwake bench, {words}", fontsize=9)
    _finish(figure, out)


# the whole sheet

def read_runs(folders):
    """Figures of every run, keyed by bench; nothing is drawn until all are read."""
    found = {}
    for folder in folders:
        run = Run(folder)
        if run.bench in found:
            raise ValueError(f"{folder}: a second run of the {run.bench} bench")
        if run.bench == "dark":
            sample_folders, words = run.samples()
            figures = dark_figures(sample_folders)
        else:
            case, words = run.single()
            figures = {"transfer": transfer_figures, "step": step_figures, "wake": wake_figures}[run.bench](case)
        found[run.bench] = (figures, f"{words}, {run.core}")
    return found


def summary(bench, figures):
    if bench == "transfer":
        return "; ".join(f"{mode} gain error {data['gain_error_pct']:+.3f} %" for mode, data in figures.items())
    if bench == "dark":
        residual, cathode = figures["residual_pa"], figures["cathode_mv"]
        return (f"{residual['values'].size} samples, residual {residual['low']:+.1f} to {residual['high']:+.1f} pA "
                f"(mean {residual['mean']:+.2f}, sigma {residual['sigma']:.2f}), cathodes {cathode['low']:+.2f} "
                f"to {cathode['high']:+.2f} mV")
    if bench == "step":
        return f"rise {figures['rise_ms']:.3f} ms, fall {figures['fall_ms']:.3f} ms to 1 %"
    return f"wake-up {figures['wake_ms']:.3f} ms to 1 %"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cavlume.sheet", description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", metavar="RUN_FOLDER")
    parser.add_argument("--out", default="doc/img", help="folder for the PNGs (default doc/img)")
    args = parser.parse_args(argv)
    try:
        found = read_runs(args.runs)
    except (OSError, ValueError) as error:
        print(f"cavlume.sheet: {error}", file=sys.stderr)
        return 1
    draw = {"transfer": plot_transfer, "dark": plot_dark, "step": plot_step, "wake": plot_wake}
    for bench, (figures, words) in found.items():
        out = Path(args.out) / PLOTS[bench]
        draw[bench](figures, words, out)
        print(f"{out}: {summary(bench, figures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

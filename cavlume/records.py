"""Records on the model of cav_top that are too long for CI: transfer, dark residual, light sequence.

Run as `python3 -m cavlume.records` (`make records`); `--help` lists the options.
"""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cavlume.measure import (FULL_SCALE, GAIN, INPUT_RANGE, gain_error_signed_pct, input_offset_pa,
                             input_referred_error_pa, linearity_pct_fs)
from cavlume.model import CARD, MODEL_NAME
from cavlume.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cavlume.toml"
LIMITS = ROOT / "signoff" / "cavlume.limits.toml"
VA = ROOT / "model" / "cavlume.va"
OSDI = ROOT / "build" / "model" / "cavlume.osdi"

RECORDS = ("transfer", "dark", "sequence")
MODES = ("high", "medium", "low")
OUTPUTS = {"transfer": [f"records_transfer_{mode}.txt" for mode in MODES], "dark": ["records_dark.txt"],
           "sequence": ["records_sequence.txt"]}

# parameters that the model bench fits, each in every card it finishes
FITTED = ("ratio", "x10_gain", "offset", "seg_high", "seg_medium", "seg_low", "i_ret", "v_comp",
          "idd_high", "idd_medium", "idd_low")

# ngspice can take this long for one deck before the run counts as failed; the model
# decks take well under a second
DECK_TIMEOUT_S = 600

# rows of the limits file that judge each figure
ROWS = {"gain_error": "gain_error", "linearity": "linearity", "residual": "dark_residual",
        "settled_error": "function", "light_step": "settling"}

# transfer: points in equal ratios over each mode's input range, swept downwards
TRANSFER_POINTS = 200

# dark: both diodes follow the bench law idark70 * 2^((T - 70) / 8)
DARK_TEMPS_C = np.arange(0, 71, 1.0)
IDARK70_A = 500e-12
DARK_DOUBLING_C = 8.0
LIGHT_A = 1e-9

# Sequence events of bench/records_sequence.sp: name, time (s), mode and light (nA) after it,
# and whether it is a light step. Its PWL sources use the same times.
SEQUENCE = (
    ("wake", 1e-3, "high", 1.0, False),
    ("high_to_medium", 11e-3, "medium", 1.0, False),
    ("medium_to_low", 16e-3, "low", 1.0, False),
    ("low_to_high", 21e-3, "high", 1.0, False),
    ("light_1_to_10na", 26e-3, "high", 10.0, True),
    ("light_10_to_1na", 30e-3, "high", 1.0, True),
    ("dark", 40e-3, "high", 0.0, True),
    ("light_after_dark", 70e-3, "high", 1.0, True),
)
SEQUENCE_END = 80e-3
SETTLE_TOL = 0.01
# a level is the mean over LEVEL_SPAN ending LEVEL_GAP before the next event
LEVEL_SPAN = 0.5e-3
LEVEL_GAP = 0.1e-3

_NGSPICE_ERROR = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|no such vector|"
    r"unable to open|too (few|many) parameters|is not a valid|undefined parameter|unknown model type|"
    r"unable to find definition|no such command|interrupted due to error|cathode loop off")


# configuration

def _toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None


def corners(path=LIMITS):
    """Corners of the specification, as name to process, vdd and temp."""
    found = {}
    for corner in _toml(path).get("corner", []):
        try:
            found[corner["name"]] = {"process": str(corner["process"]), "vdd": float(corner["vdd"]),
                                     "temp": float(corner["temp"])}
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: corner {corner.get('name', '?')} lacks process, vdd or temp") from None
    if not found:
        raise ValueError(f"{path}: no corner")
    return found


def limits(path=LIMITS):
    """Bounds (min, max) of each judged figure, from the locked rows; None where a row has no bound."""
    rows = {row.get("name"): row for row in _toml(path).get("spec", [])}
    bounds = {}
    for figure, name in ROWS.items():
        if name not in rows:
            raise ValueError(f"{path}: no row {name}")
        bounds[figure] = (rows[name].get("min"), rows[name].get("max"))
        if bounds[figure] == (None, None):
            raise ValueError(f"{path}: row {name} has no bound")
    return bounds


def spice_options(path=CONFIG):
    """The sign-off configuration's ngspice options."""
    options = _toml(path).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise ValueError(f"{path}: no [spice] options")
    return options


# model card

def va_parameters(path=VA):
    """Parameter names of the Verilog-A model."""
    try:
        names = re.findall(r"^\s*parameter\s+real\s+(\w+)", Path(path).read_text(), re.M)
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None
    if not names:
        raise ValueError(f"{path}: no parameter found")
    return set(names)


def read_card(path, corner, known=None):
    """Parameters of a card that the model bench fitted at `corner`, as name to value."""
    path = Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    title = re.match(r"^\* cav_top at (\S+), fitted by", lines[0]) if lines else None
    if not title:
        raise ValueError(f"{path}: not a card of the model bench (no title line)")
    if title[1] != corner:
        raise ValueError(f"{path}: fitted at {title[1]}, not at {corner}")
    models = [line for line in lines[1:] if not line.startswith("*")]
    if len(models) != 1:
        raise ValueError(f"{path}: expected one .model line, found {len(models)} lines")
    words = models[0].split()
    if words[:3] != [".model", MODEL_NAME, "cavlume"]:
        raise ValueError(f"{path}: the card is not .model {MODEL_NAME} cavlume")
    known = va_parameters() if known is None else known
    parameters = {}
    for word in words[3:]:
        name, _, value = word.partition("=")
        if name not in known:
            raise ValueError(f"{path}: {name!r} is no parameter of the model")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}: {name} is not finite")
        if name in parameters:
            raise ValueError(f"{path}: {name} is set twice")
        parameters[name] = number
    missing = [name for name in FITTED if name not in parameters]
    if missing:
        raise ValueError(f"{path}: the card lacks {', '.join(missing)}")
    # the model bench writes zero supply currents first and the fitted ones last
    unfinished = [name for name in FITTED if name.startswith("idd_") and parameters[name] <= 0]
    if unfinished:
        raise ValueError(f"{path}: {', '.join(unfinished)} not positive: the model bench run did not finish")
    return parameters


def find_card(fits, corner):
    """The card of `corner` among model bench runs: each its own folder, or a `signoff sim --out` folder."""
    found = []
    for folder in map(Path, fits):
        for candidate in (folder / "spec" / "model" / corner / CARD, folder / "model" / corner / CARD, folder / CARD):
            if candidate.is_file():
                found.append(candidate)
                break
    if not found:
        raise ValueError(f"no {CARD} for {corner} in {', '.join(map(str, fits))}")
    if len(found) > 1:
        raise ValueError(f"more than one card for {corner}: {', '.join(map(str, found))}")
    return found[0]


def card_text(parameters, source):
    words = [".model", MODEL_NAME, "cavlume"] + [f"{name}={value:.9g}" for name, value in parameters.items()]
    return f"* {source}\n{' '.join(words)}\n"


def choose_card(corner, fits):
    """The card text and where it came from: fitted at the corner, or the model's defaults at typical."""
    if fits:
        path = find_card(fits, corner)
        source = f"fitted by the model bench at {corner}, {path}"
        return card_text(read_card(path, corner), source), source
    if corner != "typical":
        raise ValueError(f"{corner}: the model's defaults are fitted at typical; give a model bench run (--fits)")
    source = "defaults of model/cavlume.va, fitted at typical"
    return card_text({}, source), source


def card_source(folder):
    """Where the card of an earlier run came from, from the first line of its copy."""
    path = Path(folder) / CARD
    try:
        first = path.read_text().split("\n", 1)[0]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not first.startswith("* ") or not first[2:].strip():
        raise ValueError(f"{path}: no source line")
    return first[2:].strip()


# runs

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise ValueError(f"no kit models in {folder}")
    return folder


def header(corner, values, options, kit):
    """Kit sections of the bench's devices, options, temperature and supply of a corner."""
    process = values["process"]
    diode = process if process in ("ss", "ff") else "tt"
    return (f".lib {kit}/models/cornerMOShv.lib mos_{process}\n"
            f".lib {kit}/models/cornerDIO.lib dio_{diode}\n"
            f".option seed=1 {options}\n.temp {values['temp']:g}\n.param vdd={values['vdd']:g}\n")


def spiceinit(kit, osdi=OSDI):
    """Start-up file: one thread, the kit's compact models (the bench IBIAS source is a kit PMOS) and ours."""
    if not Path(osdi).is_file():
        raise ValueError(f"no {osdi}: run make model")
    models = sorted((kit / "osdi").glob("*.osdi"))
    if not models:
        raise ValueError(f"no compact models in {kit / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in [*models, osdi]]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    return "\n".join(lines) + "\n"


def simulate(folder, record, corner, head):
    """Run one record's deck at a corner in its folder; fails on an ngspice error, exit code or time-out."""
    body = (ROOT / "bench" / f"records_{record}.sp").read_text()
    # an earlier run's vectors must not stand in for a run that writes none
    for name in OUTPUTS[record]:
        (folder / name).unlink(missing_ok=True)
    deck = folder / f"records_{record}.sp"
    log = folder / f"records_{record}.log"
    deck.write_text(f"* records_{record} at {corner}\n{head}.include \"{CARD}\"\n{body}\n.end\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
    try:
        with log.open("w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=DECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ValueError(f"{record}: ngspice ran past {DECK_TIMEOUT_S} s (see {log})") from None
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if _NGSPICE_ERROR.search(line)]
    if errors:
        raise ValueError(f"{record}: {errors[0]} (see {log})")
    if done.returncode:
        raise ValueError(f"{record}: ngspice exited with {done.returncode} (see {log})")


# judging

@dataclass
class Case:
    """One judged figure; value None means that it was not reached within its window."""
    name: str
    value: float | None
    unit: str
    bounds: tuple

    @property
    def met(self):
        low, high = self.bounds
        if self.value is None:
            return False
        return (low is None or self.value >= low) and (high is None or self.value <= high)

    def limit_text(self):
        low, high = self.bounds
        if low is not None and high is not None:
            return f"{low:g} to {high:g} {self.unit}"
        return f"at least {low:g} {self.unit}" if high is None else f"at most {high:g} {self.unit}"

    def line(self):
        shown = "not reached" if self.value is None else f"{self.value:.4g} {self.unit}"
        return f"{'met ' if self.met else 'MISS'}  {self.name}: {shown} ({self.limit_text()})"


def worst(values, keys):
    """Value of largest magnitude and its key (the first in order on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(keys):
        raise ValueError("no values, or not one key for each")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is NaN or infinite")
    k = int(np.argmax(np.abs(values)))
    return float(values[k]), keys[k]


# transfer

def expected_light_na(mode, index):
    """Light in nA at sweep index k of a mode, as the deck's B source gives it."""
    low, high = (1e9 * value for value in INPUT_RANGE[mode])
    return low * np.power(high / low, np.asarray(index, float) / (TRANSFER_POINTS - 1))


def read_transfer(folder, mode):
    """Light in A and IOUT of one mode's sweep; fails unless it has its 200 points, log-spaced."""
    name = f"records_transfer_{mode}"
    data = read_wrdata(Path(folder) / f"{name}.txt", ["light", "iout"])
    index = np.arange(TRANSFER_POINTS - 1, -1, -1)
    if data["x"].size != TRANSFER_POINTS or not np.allclose(data["x"], index, rtol=0, atol=1e-9):
        raise ValueError(f"{name}: {data['x'].size} sweep points, expected {TRANSFER_POINTS} from "
                         f"{TRANSFER_POINTS - 1} down to 0")
    if not np.allclose(data["light"], expected_light_na(mode, index), rtol=1e-6, atol=0):
        raise ValueError(f"{name}: light is not {INPUT_RANGE[mode][0]:g} to {INPUT_RANGE[mode][1]:g} A in equal ratios")
    return 1e-9 * data["light"], data["iout"]


def transfer_figures(iin, iout, gain):
    """Figures of one mode against its ideal gain.

    gain_error_pct is the slope from 10 to 90 % of full scale (as the gain_error row),
    linearity_pct_fs the deviation from the best-fit line (as the linearity row); the
    ideal line G * Iin gives the error of each point in % of its reading and of full scale.
    """
    reading_pct = 100.0 * (iout / (gain * iin) - 1.0)
    point_pct, at = worst(reading_pct, list(iin))
    return {
        "gain_error_pct": gain_error_signed_pct(iin, iout, gain),
        "linearity_pct_fs": linearity_pct_fs(iin, iout),
        "offset_pa": input_offset_pa(iin, iout, gain),
        "ideal_worst_pct": point_pct,
        "ideal_worst_at_na": 1e9 * at,
        "ideal_worst_pct_fs": 100.0 * float(np.max(np.abs(iout - gain * iin))) / FULL_SCALE,
        "reading_pct": reading_pct,
    }


def transfer(folder, bounds):
    sweeps = {mode: read_transfer(folder, mode) for mode in MODES}
    figures = {mode: transfer_figures(*sweeps[mode], GAIN[mode]) for mode in MODES}
    cases = []
    for mode in MODES:
        cases.append(Case(f"gain error, {mode}", abs(figures[mode]["gain_error_pct"]), "%",
                          (None, bounds["gain_error"][1])))
        cases.append(Case(f"linearity, {mode}", figures[mode]["linearity_pct_fs"], "% FS", bounds["linearity"]))
    lines = ["mode      gain error %  linearity % FS  offset pA  ideal worst % of reading (at nA)  ideal worst % FS"]
    for mode in MODES:
        f = figures[mode]
        lines.append(f"{mode:8s}  {f['gain_error_pct']:+12.4f}  {f['linearity_pct_fs']:14.5f}  {f['offset_pa']:+9.3f}"
                     f"  {f['ideal_worst_pct']:+14.4f} ({f['ideal_worst_at_na']:9.4g})          "
                     f"{f['ideal_worst_pct_fs']:14.5f}")
    lines += ["", "points: light nA, IOUT uA, error from the ideal gain % of reading"]
    for mode in MODES:
        iin, iout = sweeps[mode]
        lines.append(f"{mode} (x{GAIN[mode]:g})")
        lines += [f"  {1e9 * a:12.6g}  {1e6 * b:12.6g}  {c:+9.4f}"
                  for a, b, c in zip(iin[::-1], iout[::-1], figures[mode]["reading_pct"][::-1])]
    return lines, cases


# dark residual

def dark_law_a(temp_c, idark70=IDARK70_A):
    """Dark current of the bench photodiode at 1 V, A."""
    return idark70 * np.power(2.0, (np.asarray(temp_c, float) - 70.0) / DARK_DOUBLING_C)


def dark_figures(temps, iout, cathode_diff):
    """Residual Iout/1000 - 1 nA in pA at each temperature, and the worst with its temperature."""
    dark = dark_law_a(temps)
    residual = input_referred_error_pa(iout, GAIN["high"], LIGHT_A, dark, dark)
    value, at = worst(residual, list(temps))
    return {"residual_pa": residual, "dark_pa": 1e12 * dark, "cathode_diff_mv": 1e3 * np.asarray(cathode_diff),
            "worst_pa": value, "worst_at_c": at}


def read_dark(folder):
    """Temperatures in C, IOUT and the cathode difference; fails unless every degree from 0 to 70 C is there."""
    data = read_wrdata(Path(folder) / "records_dark.txt", ["iout", "cathode_diff"])
    temps = data["x"]
    if temps.size != DARK_TEMPS_C.size or not np.allclose(np.sort(temps), DARK_TEMPS_C, rtol=0, atol=1e-6):
        raise ValueError(f"records_dark: temperatures {temps[:1]}..{temps[-1:]} in {temps.size} points, "
                         f"expected 0 to 70 C in steps of 1 C")
    return temps, data["iout"], data["cathode_diff"]


def dark(folder, bounds):
    temps, iout, cathode_diff = read_dark(folder)
    f = dark_figures(temps, iout, cathode_diff)
    case = Case(f"dark residual, worst over 0 to 70 C (at {f['worst_at_c']:g} C)", f["worst_pa"], "pA",
                bounds["residual"])
    low, high = bounds["residual"]
    outside = [t for t, r in zip(temps, f["residual_pa"]) if (low is not None and r < low) or (high is not None and r > high)]
    lines = [f"worst residual {f['worst_pa']:+.3f} pA at {f['worst_at_c']:g} C",
             "outside the limit at: " + (", ".join(f"{t:g} C" for t in sorted(outside)) if outside else "none"),
             "", "temp C  dark pA (law)  residual pA  cathode diff mV"]
    order = np.argsort(temps)
    lines += [f"{temps[k]:6g}  {f['dark_pa'][k]:13.4g}  {f['residual_pa'][k]:+11.4f}  {f['cathode_diff_mv'][k]:+15.5f}"
              for k in order]
    return lines, [case]


# light sequence

def level(t, y, stop, span=LEVEL_SPAN, gap=LEVEL_GAP):
    """Time average of y over `span` ending `gap` before `stop`."""
    inside = (t >= stop - gap - span) & (t <= stop - gap)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points in the level window before {stop:g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def time_to_band(t, y, change, stop, final, band):
    """Time after `change` from which y stays within `band` of `final` up to `stop`, in s.

    None when y is still outside the band in the last LEVEL_SPAN before stop. Fails when
    y never leaves the band after the change, since then no change was seen.
    """
    if band <= 0:
        raise ValueError("the band is empty")
    inside = (t >= change) & (t <= stop)
    tw, yw = t[inside], y[inside]
    if tw.size < 3:
        raise ValueError(f"fewer than 3 points between {change:g} and {stop:g} s")
    outside = np.abs(yw - final) > band
    if np.any(outside[tw >= stop - LEVEL_SPAN]):
        return None
    late = np.nonzero(outside)[0]
    if late.size == 0:
        raise ValueError(f"the output stays within the band from {change:g} s on, so no change was seen")
    k = late[-1]
    above = abs(yw[k] - final) - band
    below = abs(yw[k + 1] - final) - band
    return float(tw[k] + (tw[k + 1] - tw[k]) * above / (above - below) - change)


def sequence_figures(t, iout, events=SEQUENCE, end=SEQUENCE_END):
    """For each event: levels before and after, time to 1 % in ms (None if not reached) and settled error in pA.

    The band is 1 % of the level after the event; into the dark, whose level is near zero,
    it is 1 % of the level before.
    """
    if t.size < 3 or np.any(np.diff(t) < 0) or t[0] > 0 or t[-1] < end * (1 - 1e-9):
        raise ValueError(f"the record {t[:1]}..{t[-1:]} s does not cover 0 to {end:g} s")
    before = level(t, iout, events[0][1])
    rows = []
    for k, (name, when, mode, light_na, step) in enumerate(events):
        stop = events[k + 1][1] if k + 1 < len(events) else end
        after = level(t, iout, stop)
        reference = before if light_na == 0 else after
        settle = time_to_band(t, iout, when, stop - LEVEL_GAP, after, SETTLE_TOL * abs(reference))
        rows.append({"name": name, "mode": mode, "light_na": light_na, "light_step": step,
                     "before_ua": 1e6 * before, "after_ua": 1e6 * after,
                     "settle_ms": None if settle is None else 1e3 * settle,
                     "window_ms": 1e3 * (stop - LEVEL_GAP - when),
                     "error_pa": input_referred_error_pa(after, GAIN[mode], 1e-9 * light_na)})
        before = after
    return rows


def read_sequence(folder):
    data = read_wrdata(Path(folder) / "records_sequence.txt", ["iout"])
    return data["x"], data["iout"]


def sequence(folder, bounds):
    rows = sequence_figures(*read_sequence(folder))
    cases = []
    for row in rows:
        if row["light_step"]:
            cases.append(Case(f"time to 1 % after {row['name']}", row["settle_ms"], "ms", bounds["light_step"]))
    for row in rows:
        cases.append(Case(f"settled error after {row['name']} ({row['mode']}, {row['light_na']:g} nA)",
                          row["error_pa"], "pA", bounds["settled_error"]))
    lines = ["event              mode    light nA  IOUT before uA  IOUT after uA  time to 1 % ms  settled error pA"]
    for row in rows:
        settle = (f"{row['settle_ms']:14.3f}" if row["settle_ms"] is not None
                  else f"{'> ' + format(row['window_ms'], '.1f'):>14s}")
        lines.append(f"{row['name']:17s}  {row['mode']:6s}  {row['light_na']:8g}  {row['before_ua']:14.6g}"
                     f"  {row['after_ua']:13.6g}  {settle}  {row['error_pa']:+16.3f}")
    return lines, cases


EVALUATE = {"transfer": transfer, "dark": dark, "sequence": sequence}


# results and reports

@dataclass
class Result:
    record: str
    corner: str
    card: str
    lines: list = field(default_factory=list)
    cases: list = field(default_factory=list)
    error: str | None = None
    seconds: float = 0.0


def run_one(record, corner, folder, card, bounds, head=None):
    """Simulate (when a header is given) and judge one record at one corner; an error is kept, not raised."""
    start = time.monotonic()
    result = Result(record, corner, card)
    try:
        if head is not None:
            simulate(folder, record, corner, head)
        result.lines, result.cases = EVALUATE[record](folder, bounds)
    except (OSError, ValueError) as error:
        result.error = str(error)
    result.seconds = time.monotonic() - start
    return result


TITLE = "Cavlume records on the model of cav_top (model/cavlume.va), not on the transistors"


def record_text(record, results, command):
    lines = [TITLE, f"record: {record}", f"command: {command}", ""]
    for result in results:
        lines += [f"== {result.corner}", f"card: {result.card}", f"run time: {result.seconds:.1f} s"]
        if result.error:
            lines += [f"FAILED: {result.error}", ""]
            continue
        lines += [case.line() for case in result.cases] + [""] + result.lines + [""]
    return "\n".join(lines)


def summary_text(results, command, setup_errors=()):
    cards = dict((r.corner, r.card) for r in results)
    lines = [TITLE, f"command: {command}", "", "corner      card"]
    lines += [f"{corner:10s}  {card}" for corner, card in cards.items()]
    lines += ["", "record    corner      cases  met  missed  run s"]
    for r in results:
        met = sum(case.met for case in r.cases)
        state = "failed" if r.error else f"{len(r.cases):5d}  {met:3d}  {len(r.cases) - met:6d}"
        lines.append(f"{r.record:8s}  {r.corner:10s}  {state:>19s}  {r.seconds:5.1f}")
    misses = [f"  {r.record} {r.corner}: {case.line()[6:]}" for r in results for case in r.cases if not case.met]
    failures = [f"  {r.record} {r.corner}: {r.error}" for r in results if r.error]
    failures += [f"  {error}" for error in setup_errors]
    lines += ["", "misses:"] + (misses or ["  none"]) + ["failures:"] + (failures or ["  none"])
    return "\n".join(lines) + "\n"


def write_reports(out, results, command, setup_errors=()):
    """One file per record run, and summary.txt; returns the summary."""
    out.mkdir(parents=True, exist_ok=True)
    for record in RECORDS:
        mine = [r for r in results if r.record == record]
        if mine:
            (out / f"{record}.txt").write_text(record_text(record, mine, command) + "\n")
    text = summary_text(results, command, setup_errors)
    (out / "summary.txt").write_text(text)
    return text


def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m cavlume.records", description=TITLE)
    parser.add_argument("records", nargs="*", metavar="RECORD",
                        help=f"records to run ({', '.join(RECORDS)}), all three by default")
    parser.add_argument("--corner", default="typical", help="corners, with commas between them, or all")
    parser.add_argument("--fits", action="append", default=[], metavar="FOLDER",
                        help="model bench run folder holding fitted cards; may be given once for each run")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"), help="folder of the reports and runs")
    parser.add_argument("--no-sim", action="store_true", help="judge the run folders of an earlier run again")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = _arguments(argv)
    records = arguments.records or list(RECORDS)
    if any(record not in RECORDS for record in records):
        print(f"cavlume.records: the records are {', '.join(RECORDS)}", file=sys.stderr)
        return 2
    if arguments.no_sim and arguments.fits:
        print("cavlume.records: --no-sim judges the cards of the earlier run; --fits has no place", file=sys.stderr)
        return 2
    out = Path(arguments.out).resolve()
    command = " ".join(["python3 -m cavlume.records", *map(shlex.quote, argv)])
    results, setup_errors = [], []
    try:
        known = corners()
        names = list(known) if arguments.corner == "all" else arguments.corner.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise ValueError(f"unknown corner {', '.join(unknown)}; the corners are {', '.join(known)}")
        bounds = limits()
        if not arguments.no_sim:
            options = spice_options()
            kit = kit_folder()
            init = spiceinit(kit)
    except ValueError as error:
        setup_errors.append(str(error))
        names = []
    for corner in names:
        folder = out / corner
        try:
            head = None
            if arguments.no_sim:
                card = card_source(folder)
            else:
                text, card = choose_card(corner, arguments.fits)
                (folder / "spice").mkdir(parents=True, exist_ok=True)
                (folder / "spice" / ".spiceinit").write_text(init)
                (folder / CARD).write_text(text)
                head = header(corner, known[corner], options, kit)
        except (OSError, ValueError) as error:
            setup_errors.append(f"{corner}: {error}")
            continue
        print(f"{corner}: card {card}", flush=True)
        for record in records:
            result = run_one(record, corner, folder, card, bounds, head)
            results.append(result)
            state = "failed" if result.error else f"{sum(c.met for c in result.cases)} of {len(result.cases)} met"
            print(f"{record} {corner}: {state}, {result.seconds:.1f} s", flush=True)
    print(write_reports(out, results, command, setup_errors), end="")
    return 1 if setup_errors or any(r.error for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())

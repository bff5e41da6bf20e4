"""Model bench: the Verilog-A model fitted to the blocks at one corner, then set against the transistors.

Run as `python3 -m cavlume.model`, the command of the bench `model` in signoff/cavlume.toml.
It works in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, and
prints its figures as `name = value`; it exits non-zero when a run or a reading fails.
"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from cavlume.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent

# design values of the keep-alive into S and the model's own name in ngspice
KEEP_ALIVE_A = 50e-12
MODEL_NAME = "cavlume_fit"
CARD = "cavlume_card.spice"

# Light sweep: index k from 11 down to 0 gives 10 nA down to 100 pA in equal ratios;
# k = -1 is zero light. Downwards, as bench/transfer.sp, for the operating point.
SWEEP_TOP = 11
LIGHT_NA = "(v(sw) >= 0 ? 0.1 * pow(100, v(sw) / 11) : 0)"

MODES = ("high", "medium", "low")

# x10 output returned into the array input, and the signal scale of each segment's sweep:
# the upper two decades of its mode's range, 100 nA to 10 uA at IOUT
RETURN_SINK_A = 500e-12
SEGMENTS = {"high": 10.0, "medium": 100.0, "low": 1000.0}

# IOUT short of its value at 0 V by this fraction marks the compliance
COMPLIANCE_FRACTION = 0.01

_NGSPICE_ERROR = re.compile(
    r"(?im)^\s*(error\b|fatal\b)|error:|timestep too small|simulation\(s\) aborted|no such vector|"
    r"unable to open|too (few|many) parameters|is not a valid|undefined parameter|cathode loop off")


def light_na(index):
    """Light in nA at sweep index k, as the decks' B source gives it."""
    index = np.asarray(index, float)
    return np.where(index >= 0, 0.1 * np.power(100.0, index / SWEEP_TOP), 0.0)


# fits

def _vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def fit_line(x, y):
    """Slope and intercept of y against x, least squares in proportion to y.

    The sweeps span two decades and the model is judged in % of reading, so each point
    weighs by 1/y^2; a plain fit would give the top decade all the say.
    """
    x = _vector(x, "x")
    y = _vector(y, "y")
    if x.size != y.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary, so no line can be fitted")
    if np.any(y == 0):
        raise ValueError("y is zero at some point, so it has no relative error")
    weight = 1.0 / y ** 2
    matrix = np.array([[np.sum(weight * x * x), np.sum(weight * x)], [np.sum(weight * x), np.sum(weight)]])
    vector = np.array([np.sum(weight * x * y), np.sum(weight * y)])
    slope, intercept = np.linalg.solve(matrix, vector)
    return float(slope), float(intercept)


def stage_gain(x, y, name):
    """Slope and intercept of a stage that must pass its input with a positive gain."""
    gain, intercept = fit_line(x, y)
    if gain <= 0:
        raise ValueError(f"{name}: output falls as the input rises (gain {gain:.4g})")
    return gain, intercept


def chain_fit(light_minus_dark, s_current, zero_light_minus_dark, zero_s_current, keep_alive=KEEP_ALIVE_A):
    """Chain ratio and offset out of S at zero light, less the keep-alive, in A.

    light_minus_dark is the light cathode's current less the dark one's. A ratio that
    is not positive means that the chains subtract the light from the dark.
    """
    ratio, _ = fit_line(light_minus_dark, s_current)
    if ratio <= 0:
        raise ValueError(f"S current falls as the light rises (ratio {ratio:.4g}): "
                         "the chains give dark minus light")
    zero = _vector([zero_light_minus_dark, zero_s_current], "zero-light point")
    return ratio, float(zero[1] - ratio * zero[0] - keep_alive)


def array_fit(sink, iout):
    """Segment gain and the current returned into the array input, from IOUT against the x10 sink."""
    gain, intercept = stage_gain(sink, iout, "array segment")
    return gain, -intercept / gain


def compliance_margin(vout, iout, vdd, fraction=COMPLIANCE_FRACTION):
    """VDD less the output voltage at which IOUT first falls `fraction` short of its value at the start."""
    vout = _vector(vout, "vout")
    iout = _vector(iout, "iout")
    if vout.size != iout.size:
        raise ValueError(f"vout has {vout.size} points but iout has {iout.size}")
    if np.any(np.diff(vout) <= 0):
        raise ValueError("vout must rise through the sweep")
    if iout[0] <= 0:
        raise ValueError("IOUT at the start of the sweep is not positive")
    short = iout < (1.0 - fraction) * iout[0]
    if not np.any(short):
        raise ValueError(f"IOUT never falls {100 * fraction:g} % short up to {vout[-1]:g} V")
    k = int(np.argmax(short))
    level = (1.0 - fraction) * iout[0]
    v = vout[k - 1] + (vout[k] - vout[k - 1]) * (iout[k - 1] - level) / (iout[k - 1] - iout[k])
    return float(vdd - v)


def error_pct(model, transistors):
    """Largest |model - transistors| in % of the transistors' reading, and its index."""
    model = _vector(model, "model", minimum=1)
    transistors = _vector(transistors, "transistors", minimum=1)
    if model.size != transistors.size:
        raise ValueError(f"the model has {model.size} points but the transistors {transistors.size}")
    if np.any(transistors == 0):
        raise ValueError("a transistor reading is zero, so no relative error exists")
    errors = 100.0 * np.abs(model - transistors) / np.abs(transistors)
    k = int(np.argmax(errors))
    return float(errors[k]), k


# decks

def _includes(paths, *names):
    return "\n".join(f'.include "{paths[name]}"' for name in names)


def core_deck(paths):
    """Chain ratio and S at zero light: the core with its cathode loops and the x10 stage."""
    return f"""* Model bench: chain ratio and S at zero light, the corner's dark current on both cathodes
{_includes(paths, "header", "netlist", "sources")}

VDD vdd 0 {{vdd}}
VSW sw 0 {SWEEP_TOP}
BLIGHT light 0 V = {LIGHT_NA}

* photodiodes through ammeters, so that light minus dark is read at the cathodes
XPDL klp 0 light cav_photodiode idark70=500p
XPDD kdp 0 0 cav_photodiode idark70=500p
VKL kl klp 0
VKD kd kdp 0
VREFS refs 0 1.0
RREF refs vref 10k
XOTAL vref kl gl ibol 0 vdd 0 cav_ota
XOTAD vref kd gd ibod 0 vdd 0 cav_ota
XCORE kl kd gl gd s ga ga gb gb gc gc ibeq ibped 0 vdd 0 cav_core

* S into the x10 stage through an ammeter, the x10 output into a stand-in array diode
VS s sx 0
XX10 sx g10 g10 x10o ibls 0 vdd 0 cav_x10
* A plain diode in place of the array's cascoded input: the x10 output is cascoded, and a
* stack like the array's (50u/13u under 40u/0.5u) moved the x10 current by at most 0.014 %
* in this deck at typical.
XMAI x10o x10o vdd vdd sg13_hv_pmos w=10u l=2u ; stand-in array input, its size not critical (above)

* bias currents at the values cav_bias gives
* Ideal sources: the keep-alive and its return are copies of one bias line in cav_bias, so
* a bench mirror's own error would enter the offset here and not in cav_top.
IBOL ibol 0 10n
IBOD ibod 0 10n
IBEQ ibeq 0 15n
IBPED vdd ibped 1n
IBLS vdd ibls 100n
.nodeset v(kl)=1.0 v(kd)=1.0 v(gl)=1.65 v(gd)=1.6 v(s)=1.1 v(sx)=1.1 v(g10)=0.4
.nodeset v(xcore.xl)={{vdd-0.35}} v(xcore.bl)={{vdd-0.35}} v(xcore.xd)={{vdd-0.3}} v(xcore.bd)={{vdd-0.3}}
.nodeset v(xcore.xn)=0.33 v(xcore.bn)=0.33 v(ga)={{vdd-0.9}} v(gb)={{vdd-0.9}} v(gc)=0.7

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
{_CATHODE_CHECK.format(kl="kl", kd="kd")}
save i(vs) i(vkl) i(vkd)
dc vsw {SWEEP_TOP} -1 -1
let diff = i(vkl) - i(vkd)
let is = i(vs)
wrdata model_core.txt diff is
.endc
.end
"""


def x10_deck(paths):
    """x10 gain: the stage alone, fed the keep-alive and the signal into S."""
    return f"""* Model bench: x10 gain, the keep-alive and 100 pA to 10 nA into S
{_includes(paths, "header", "netlist")}

VDD vdd 0 {{vdd}}
VSW sw 0 {SWEEP_TOP}
BIN vdd s I = {KEEP_ALIVE_A:g} + 1e-9 * {LIGHT_NA}
XX10 s g10 g10 x10o ibls 0 vdd 0 cav_x10
VO x10o x10d 0
* A plain diode in place of the array's cascoded input: the x10 output is cascoded, and a
* stack like the array's (50u/13u under 40u/0.5u) moved the x10 current by at most 0.014 %
* in this deck at typical.
XMAI x10d x10d vdd vdd sg13_hv_pmos w=10u l=2u ; stand-in array input, its size not critical (above)
IBLS vdd ibls 100n
.nodeset v(s)=1.1 v(g10)=0.4 v(ibls)=1.2

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
save i(vo)
dc vsw {SWEEP_TOP} -1 -1
let ix = -i(vo)
wrdata model_x10.txt ix
.endc
.end
"""


def _segment_sweep(mode):
    """Control lines that select one segment at its unit gates and sweep the signal."""
    lines = []
    for segment, line in zip(MODES, ("vsh", "vsm", "vsl")):
        on = segment == mode
        lines += [f"alter {line} dc={'$vhi' if on else 0}", f"alter {line}b dc={0 if on else '$vhi'}"]
    lines += [f"alter vscale dc={SEGMENTS[mode]}", f"dc vsw {SWEEP_TOP} 0 -1", "let iout = i(vlo)",
              f"wrdata model_out_{mode}.txt iout"]
    return "\n".join(lines) + "\n"


def out_deck(paths):
    """Segment gains, the return and the compliance: the array alone, IN sunk by an ideal source."""
    return f"""* Model bench: array segments, keep-alive return and output compliance
{_includes(paths, "header", "netlist")}

VDD vdd 0 {{vdd}}

* IBKA, 5 nA sourced, ideal as in the core's run
IBKA vdd ibka 5n

* x10 sink: the returned keep-alive plus the signal, scale in nA at the least light
VSW sw 0 {SWEEP_TOP}
VSCALE scale 0 {SEGMENTS["high"]}
BSIG in 0 I = {RETURN_SINK_A:g} + 1e-9 * v(scale) * {LIGHT_NA}

* mode lines, high gain
VSH selh 0 {{vdd}}
VSHB selhb 0 0
VSM selm 0 0
VSMB selmb 0 {{vdd}}
VSL sell 0 0
VSLB sellb 0 {{vdd}}
VPD pd 0 0
VPDB pdb 0 {{vdd}}

RLOAD iout lo 100k
VLO lo 0 0
XDUT in iout ibka selh selm sell selhb selmb sellb pd pdb vdd 0 cav_out

.control
set num_threads=1
optran 1 1 1 0 10u 0
op
let vddv = v(vdd)
set vhi = $&vddv
save i(vlo)
{"".join(_segment_sweep(mode) for mode in MODES)}
* compliance in low gain at full scale, against the output voltage
alter vsw dc={SWEEP_TOP}
alter rload 1
dc vlo 0 $vhi 0.01
let iout = i(vlo)
wrdata model_out_compliance.txt iout
.endc
.end
"""


def _side_by_side(title, includes, fixture, name, fallback_off):
    """High-gain sweep of the light in the bench fixture, the same for the transistors and the model."""
    optran = ("* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off\n"
              "optran 1 1 1 0 10u 0\n") if fallback_off else ""
    return f"""* Model bench: {title} in the bench fixture, high gain, 10 nA down to 100 pA of light
{includes}

VDD vdd 0 {{vdd}}
VSW sw 0 {SWEEP_TOP}
BLIGHT light 0 V = {LIGHT_NA}
VGS2 gs2 0 0
VGS1 gs1 0 {{vdd}}
XFIX vdd 0 light gs2 gs1 iout {fixture} idark70=500p

.control
set num_threads=1
{optran}op
{_CATHODE_CHECK.format(kl="xfix.kl", kd="xfix.kd")}
save v(iout) v(vdd)
dc vsw {SWEEP_TOP} 0 -1
let iout = v(iout) / 100k
wrdata {name}.txt iout
{_SUPPLY_BY_MODE.format(name=name)}
.endc
.end
"""


def top_deck(paths):
    """The transistors: cav_top in the bench fixture, high gain."""
    return _side_by_side("cav_top", _includes(paths, "header", "netlist", "top", "sources", "nodesets"),
                         "cav_fixture", "model_top", fallback_off=True)


def model_deck(paths):
    """The model in the same fixture and sweep."""
    return _side_by_side("the Verilog-A model of cav_top",
                         _includes(paths, "header", "sources", "model_fixture", "card"),
                         "cav_model_fixture", "model_va", fallback_off=False)


# supply current in each mode at the least light, one operating point each
_SUPPLY_BY_MODE = """let vddv = v(vdd)[0]
set vhi = $&vddv
save i(vdd)
alter vsw dc=0
op
let idd = -i(vdd)
wrdata {name}_idd_high.txt idd
alter vgs2 dc=$vhi
alter vgs1 dc=0
op
let idd = -i(vdd)
wrdata {name}_idd_medium.txt idd
alter vgs1 dc=$vhi
op
let idd = -i(vdd)
wrdata {name}_idd_low.txt idd"""

# no figure from a fallback or with a cathode loop off
_CATHODE_CHECK = """let cathode_error = max(abs(v({kl}) - 1.0), abs(v({kd}) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end"""


def card(parameters, corner):
    """The .model card of the fitted parameters."""
    names = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"* cav_top at {corner}, fitted by `python3 -m cavlume.model`\n.model {MODEL_NAME} cavlume {names}\n"


# runs

def simulate(folder, name, text):
    """Write a deck into folder and run it; fails on an ngspice error or exit code."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if _NGSPICE_ERROR.search(line)]
    if errors:
        raise ValueError(f"{name}: {errors[0]} (see {log})")
    if done.returncode:
        raise ValueError(f"{name}: ngspice exited with {done.returncode} (see {log})")


def _sweep_index(data, name, expected):
    index = np.round(data["x"]).astype(int)
    if not np.allclose(data["x"], index) or list(index) != list(expected):
        raise ValueError(f"{name}: sweep points {list(data['x'])}, expected {list(expected)}")
    return index


def read_core(folder):
    """Chain ratio and offset from the core's run."""
    data = read_wrdata(folder / "model_core.txt", ["diff", "is"])
    index = _sweep_index(data, "model_core", range(SWEEP_TOP, -2, -1))
    lit = index >= 0
    return chain_fit(data["diff"][lit], data["is"][lit], data["diff"][~lit][0], data["is"][~lit][0])


def read_x10(folder):
    """x10 gain, and its output at the keep-alive alone beyond that gain, A."""
    data = read_wrdata(folder / "model_x10.txt", ["ix"])
    index = _sweep_index(data, "model_x10", range(SWEEP_TOP, -2, -1))
    into_s = KEEP_ALIVE_A + 1e-9 * light_na(index)
    gain, _ = stage_gain(into_s[index >= 0], data["ix"][index >= 0], "x10 stage")
    # output at the keep-alive alone beyond the gain, for the record
    return gain, float(data["ix"][index < 0][0] - gain * KEEP_ALIVE_A)


def read_out(folder, vdd):
    """Gain and return of each segment, and the compliance margin, from the array's run."""
    segments = {}
    for segment, scale in SEGMENTS.items():
        data = read_wrdata(folder / f"model_out_{segment}.txt", ["iout"])
        index = _sweep_index(data, f"model_out_{segment}", range(SWEEP_TOP, -1, -1))
        segments[segment] = array_fit(RETURN_SINK_A + 1e-9 * scale * light_na(index), data["iout"])
    data = read_wrdata(folder / "model_out_compliance.txt", ["iout"])
    return segments, compliance_margin(data["x"], data["iout"], vdd)


def read_supply(folder, name):
    """Supply current of the fixture in each mode, A."""
    supply = {}
    for mode in MODES:
        data = read_wrdata(folder / f"{name}_idd_{mode}.txt", ["idd"])
        if data["idd"].size != 1:
            raise ValueError(f"{name}_idd_{mode}: expected one operating point, got {data['idd'].size} values")
        supply[mode] = float(data["idd"][0])
    return supply


def read_sweep(folder, name):
    """Light in nA and IOUT of a high-gain sweep."""
    data = read_wrdata(folder / f"{name}.txt", ["iout"])
    index = _sweep_index(data, name, range(SWEEP_TOP, -1, -1))
    return light_na(index), data["iout"]


def _paths(environment):
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not environment.get(key)]
    if missing:
        raise ValueError(f"not set: {', '.join(missing)} (run it as the command of a signoff bench)")
    paths = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
             "top": ROOT / "spice" / "cav_top.spice", "sources": ROOT / "bench" / "cav_sources.spice",
             "nodesets": ROOT / "bench" / "cav_nodeset.spice",
             "model_fixture": ROOT / "bench" / "cav_model_fixture.spice"}
    for name, path in paths.items():
        if not Path(path).is_file():
            raise ValueError(f"{name}: no file {path}")
    return Path(environment["SIGNOFF_DIR"]), paths


def run(environment):
    """Figures of one corner, as name to value."""
    start = time.monotonic()
    folder, paths = _paths(environment)
    vdd = float(environment["SIGNOFF_VDD"])
    corner = environment.get("SIGNOFF_CORNER", "")

    # blocks
    simulate(folder, "model_core", core_deck(paths))
    ratio, offset = read_core(folder)
    simulate(folder, "model_x10", x10_deck(paths))
    x10_gain, x10_zero = read_x10(folder)
    simulate(folder, "model_out", out_deck(paths))
    segments, v_comp = read_out(folder, vdd)

    # fitted card; the static supply currents are read against the model run without them
    parameters = {"ratio": ratio, "x10_gain": x10_gain, "offset": offset,
                  "seg_high": segments["high"][0], "seg_medium": segments["medium"][0],
                  "seg_low": segments["low"][0], "i_ret": segments["high"][1], "v_comp": v_comp}
    parameters.update({f"idd_{mode}": 0.0 for mode in MODES})
    paths["card"] = folder / CARD
    paths["card"].write_text(card(parameters, corner))

    # transistors and model side by side
    simulate(folder, "model_top", top_deck(paths))
    light, transistors = read_sweep(folder, "model_top")
    simulate(folder, "model_va", model_deck(paths))
    light_model, model = read_sweep(folder, "model_va")
    if not np.array_equal(light, light_model):
        raise ValueError("the model and the transistors were swept over different light")
    worst, k = error_pct(model, transistors)
    supply = read_supply(folder, "model_top")
    rest = read_supply(folder, "model_va")
    parameters.update({f"idd_{mode}": supply[mode] - rest[mode] for mode in MODES})
    paths["card"].write_text(card(parameters, corner))

    figures = {"error_pct": worst, "error_at_na": float(light[k]), "ratio": ratio, "x10_gain": x10_gain,
               "seg_high": segments["high"][0], "seg_medium": segments["medium"][0], "seg_low": segments["low"][0]}
    figures.update({f"gain_{mode}": ratio * x10_gain * segments[mode][0] for mode in MODES})
    figures.update({"offset_pa": 1e12 * offset, "x10_zero_pa": 1e12 * x10_zero,
                    "i_ret_pa": 1e12 * segments["high"][1], "v_comp_v": v_comp})
    figures.update({f"idd_{mode}_ua": 1e6 * parameters[f"idd_{mode}"] for mode in MODES})
    figures["run_s"] = time.monotonic() - start
    return figures


def main():
    try:
        figures = run(os.environ)
    except (OSError, ValueError) as error:
        print(f"cavlume.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"cavlume.model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

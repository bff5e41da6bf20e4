# Cavlume

Cavlume is a dark-current-compensated ambient-light front end on IHP SG13G2, built from
sg13_hv MOS only and run from 3.0 to 3.6 V over 0 to 70 C. Two photodiodes sit outside
the IP, one of them covered with metal. Each cathode is held at VREF = 1.0 V, both
currents are copied through matched cascode mirrors whose drains are equalised by
five-transistor OTAs, and the dark copy is subtracted from the light copy at unity gain
in node S. The difference passes a fixed x10 mirror and a switched x1/x10/x100 output
array, so IOUT sources G x (I_light - I_dark) with G = 1000, 100 or 10. The technique
follows the matched dark subtraction of "A Programmable Ambient Light Sensor with Dark
Current Compensation and Wide Dynamic Range" (Shi, Yang, Cao and Jin, Sensors, 2024),
Section 3.

```
 KL --+-- follower --> light P mirror (eq A) -------------------> S --> follower --> x10 N mirror --> P array --> IOUT
      |   gate <- cav_ota (VREF)                                 ^ ^    (level shift)   (1:10)       x1/x10/x100
      +-- pedestal 250 pA                                        | |                                    ^
 KD --+-- follower --> dark P mirror (eq B) --> dark N flip (eq C) +-- keep-alive 50 pA    return 500 pA +
      |   gate <- cav_ota (VREF)
      +-- pedestal 250 pA   cav_bias: IBIAS 1 uA -> bias currents, mode decode, power-down, wake hold
```

The review of the plan and what covers each finding are in
[doc/design_review.rst](doc/design_review.rst), the failures met while building it in
[doc/design_notes.rst](doc/design_notes.rst), and the drawn core in
[doc/core_layout.rst](doc/core_layout.rst). The datasheet, for a designer who uses the IP,
is [doc/datasheet.rst](doc/datasheet.rst). The IP has no logic: GS2 and GS1 are decoded
by transistors in cav_bias and the system bench covers the decode at every corner, so there
is no logic bench, reset test or digital flow.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| KL, KD | inout | light and dark photodiode cathodes, anodes on VSS |
| VREF | input | 1.0 V cathode reference, gate load only |
| IBIAS | input | 1 uA bias sunk by the IP; the input opens in power-down |
| GS2, GS1 | input | mode: 00 off, 01 high (x1000), 10 medium (x100), 11 low (x10) |
| IOUT | output | sources 0 to 10 uA into 100 kOhm |

## Results

The figures below were made by one CI run (`.ci/run`) of revision 7a0f467 on a clean
clone, which took 21 min 45 s and ended SIGNOFF PASS for both configurations; a later CI
run of revision 48bceac (the datasheet and the records merged in) printed the same figures
in 19 min 09 s. In
`signoff run signoff/cavlume.toml` (configuration cavlume) the core (cav_core) is simulated
on its extraction and every other block as its schematic. The bench and corner of each
figure are named. What is still open is listed in `signoff/pending`.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| dark_residual | within 50 pA, mean +/- 3 sigma | -34.8 to +29.4 pA | dark, typical at 70 C, 30 samples | met |
| dark_residual_stretch | within 20 pA | -34.8 to +29.4 pA | dark, typical at 70 C, 30 samples | missed (stretch) |
| cathode_match | within 10 mV, mean +/- 3 sigma | -5.6 to +6.3 mV | dark, typical at 70 C, 30 samples | met |
| dark_gmin | at most 1 pA | 0.0065 pA worst (fast_hot) | dark, every corner at 70 C | met |
| dark_typical (own row) | within 50 pA | 0.05 pA | dark, typical at 70 C, no mismatch | met |
| function_typical | within 50 pA | 1.41 pA | system, typical | met |
| function | within 50 pA | 1.41 / 1.17 / 10.31 / 13.90 pA | system, typical / slow_cold / slow_hot / fast_hot | met |
| gain_error | at most 3 % | 0.10 % worst (slow_hot) | transfer, every corner | met |
| linearity | at most 1 % of full scale | 0.016 % worst (fast_hot) | transfer, every corner | met |
| settling | at most 1 ms | 0.65 / 0.62 / 0.79 / 0.71 ms | step, typical / slow_cold / slow_hot / fast_hot | met |
| phase_margin | at least 50 deg | 60.5 / 63.5 / 63.5 / 57.3 deg | loops, typical / slow_cold / slow_hot / fast_hot | met |
| pd_skew (own row) | PD at most 0.1 V in a skewed 01 to 10 change | 1.5 / 1.3 / 1.6 / 1.7 mV | system, typical / slow_cold / slow_hot / fast_hot | met |
| idd_dark | at most 8 uA | 2.64 uA | power, typical | met |
| idd_off | at most 50 nA | 2.84 nA | power, fast_hot | met |
| idd_off_light (own row) | at most 50 nA, 1 uA of light | 2.72 nA | power, fast_hot | met |
| model_agreement | at most 2 % of reading | 0.050 / 0.029 / 0.110 / 0.253 % | model, typical / slow_cold / slow_hot / fast_hot | met |
| x10_ratio (own row) | 9.8 to 10.2 | 10.0009 / 9.9997 / 9.9998 / 10.0132 | model, typical / slow_cold / slow_hot / fast_hot | met |
| supply_step | at most 1 % | 2.82 / 3.49 / 2.87 / 2.27 % | supply, typical / slow_cold / slow_hot / fast_hot | missed (stretch) |

The drawn core's own configuration, `signoff/core.toml`, is in the same CI run: DRC with
no violation in the kit's deck, an LVS match, and its row, the subtraction error at S
(within 10 pA), at 0.67 / 0.32 / 0.32 / 1.93 pA at typical / slow_cold / slow_hot /
fast_hot, all at 70 C. The three planted circuit faults of `signoff/cavlume.toml` are
caught in that run: the core's inputs swapped at its instance (dark_typical reads
-999.8 pA) and the dark cascode drawn onto S in the layout script (+1958.9 pA) fail the
dark_typical row, and the x10 output stack drawn nine units wide fails the x10_ratio row
through the model bench's fitted x10 gain (9.00 to 9.01 at every corner). The planted
layout fault of `signoff/core.toml` (a cascode well drawn on VDD) fails LVS.

Recorded figures (not locked), from the same run unless named:

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| wake from power-down to 1 %, ms (system; target 5) | 5.92 | 5.99 | 5.61 | 4.75 |
| slowest mode change to 1 %, ms (system) | 1.01 | 0.92 | 1.09 | 1.14 |
| dark to light, ms (system) | 5.35 | 5.11 | 6.50 | 5.83 |
| lowest cathode voltage, V (system) | -0.011 | -0.013 | -0.009 | -0.008 |
| fall 10 nA to 1 nA, ms (step) | 3.04 | 2.90 | 4.25 | 3.56 |
| release from 2 uA, ms (step) | 5.90 | 5.50 | 4.37 | 6.33 |
| output shift for a 10 % IBIAS step, peak, % (supply) | 3.98 | 4.33 | 3.99 | 3.58 |
| eq A distance from its floor at 1 uA / ceiling at the least current, mV (loops) | 296 / 631 | 209 / 847 | 262 / 599 | 388 / 410 |
| least low-frequency loop gain (loops) | 4062 | 3973 | 3995 | 1565 |
| system bench run time in that CI run, s | 748 | 753 | 644 | 674 |
| array leakage into IOUT, low / high gain, no signal, pA (block_out, `signoff sim`, budget 100) | 1.2 / 3.9 | 0.05 / 1.3 | 123 / 114 | 155 / 139 |
| array full-scale compliance in low gain, V (block_out, `signoff sim`) | 2.26 | 1.89 | 1.91 | 2.64 |

The glitches on IOUT at the GS edges last microseconds: up to 1.4 uA at a mode change and
24 uA at wake-up at typical, 27 uA at fast_hot (system), when the selected gate line starts
from VSS. The
block benches (`block_path`, `block_ota`, `block_eq`, `block_bias`, `block_out`,
`block_match`) print the figures of each block that no row locks; `signoff run` skips
them, so they are run with `signoff sim signoff/cavlume.toml BENCH --corner CORNER`
(`block_path` and `block_match` probe schematic devices of the core, so they take
`--schematic`). `make crossings` runs the first five at the crossings of the
specification's ranges; the results are in the design notes.

Our own measurement of two kit rules on the drawn core (`make rules`, `cavlume/kitrules.py`,
on build/layout/cav_core.gds): every N+ active outside an NWell lies within 11 um of a
substrate tie (LU.b allows 20 um), and the least space beside a wide line is 0.50 um on
Metal2 (rule 0.24 um), 0.60 um on Metal3 (0.24 um) and 1.0 um on Metal5 (0.24 um); no wide
Metal1, Metal4 or TopMetal2 line has a neighbour within 2 um of its rule.

## Model

`model/cavlume.va` is a Verilog-A model of cav_top with the same pins, written as the
circuit's equations. While awake each cathode is held at VREF through a finite
conductance fed from VDD, and in power-down it is clamped to VSS. The light-minus-dark
current passes the chain ratio into S together with the 50 pA keep-alive and the offset
out of S at zero light; the x10 stage multiplies it, the keep-alive return comes off at
the array input, and the selected segment gives IOUT. S settles with a time constant that
shrinks with its current, as a mirror input does, and the output with one more pole. IOUT
falls off as V(IOUT) comes within the compliance margin of VDD, and the supply current is
a static part for each mode, or for power-down, plus the chain copies and the output. GS2
and GS1 are decoded with tanh steps around VDD/2, so the model is continuous everywhere, and
power-down asserts only once 00 has lasted 10 us, as in cav_bias, so a skewed mode change,
which passes 00 for a microsecond, leaves it awake.
`make model` compiles it with OpenVAF into `build/model/cavlume.osdi`, which every ngspice
run of `signoff/cavlume.toml` loads through its [spice] osdi key; `make sim` and `make
test` build it first.

The model bench (`model`, `python3 -m cavlume.model`) fits the model at each corner from
short runs of its own: the chain ratio and the current out of S at zero light on the
extracted core with its cathode loops and the corner's dark current, the x10 stage alone,
and each array segment alone with the return and the compliance. It writes the fitted
card into its run folder and reads the static supply current of each mode against the
transistors. It then sweeps the light from 100 pA to 10 nA in high gain, 12 points in
equal ratios, on cav_top in the bench fixture and on the model in the same fixture, and
prints the largest difference in % of the transistors' reading as `error_pct`. The
settling poles are not fitted: their defaults follow the step bench at typical (1 to
10 nA in 0.55 ms against 0.65 ms, 10 to 1 nA in 3.07 ms against 3.04 ms).

| Figure (model bench, the CI run above) | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| error_pct, worst at 100 pA, % | 0.050 | 0.029 | 0.110 | 0.253 |
| ratio, chain | 1.00004 | 1.00000 | 1.00000 | 1.00040 |
| x10_gain | 10.0009 | 9.9997 | 9.9998 | 10.0132 |
| gain_high / gain_medium / gain_low | 999.56 / 99.970 / 10.002 | 999.27 / 99.954 / 10.000 | 999.54 / 99.953 / 10.000 | 1001.7 / 100.14 / 10.018 |
| offset_pa, out of S at zero light less the keep-alive | 0.39 | 0.20 | 0.17 | 1.13 |
| i_ret_pa, keep-alive return | 503.3 | 502.8 | 501.5 | 505.4 |
| v_comp_v, compliance margin at 10 uA | 1.05 | 1.13 | 1.10 | 0.97 |
| idd_high_ua, static, IBIAS aside | 1.540 | 1.532 | 1.532 | 1.558 |
| run time of the bench, s | 67 | 106 | 95 | 85 |

`make records` runs three records on the model alone that are too long for CI: the full
transfer of every mode at 200 points, the dark residual from 0 to 70 C, and an 80 ms light
sequence through every mode. They and their results, all from the model, are in
[doc/records.rst](doc/records.rst).

## Drawn core

The core (cav_core: both chains, node S and the three equalisers) is drawn from the kit's
device cells by `layout/cav_core.py` and simulated on its extraction in every bench of
`signoff/cavlume.toml`. How it is drawn and its own figures are in
[doc/core_layout.rst](doc/core_layout.rst).

![cav_core layout](doc/img/cav_core_layout.png)

The main plot (system bench, typical, extracted core, from the CI run of e11923e, whose
figures equal those of the run above) shows the input-referred output through power-down,
the modes, dark and light again:

![System bench at typical](doc/img/system_typical.png)


## Use

Two commands do everything:

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit at typical with the bench defaults (the wake, system and relight benches side by side into `build/sim/`), and writes the main plot to `doc/img/system_typical.png` |
| `make test` | runs the Python tests (pytest), draws the core and measures our two rules on it, then runs `signoff run` whole on every configuration in `signoff/` |

Other targets serve the work on the design:

| Command | What it does |
|---|---|
| `make layout` | draws the core into `build/layout/cav_core.gds` and its picture into `doc/img/cav_core_layout.png` |
| `make model` | compiles the Verilog-A model `model/cavlume.va` with OpenVAF into `build/model/cavlume.osdi` |
| `make records` | runs the records on the model (transfer, dark residual against temperature, light sequence) into `build/records/*.txt` and `summary.txt`, at typical with the model's defaults; `RECORD_CORNERS=all MODEL_RUN=DIR` takes each corner's card from a model bench run (`signoff sim signoff/cavlume.toml model --out DIR`) |
| `make rules` | measures LU.b and the wide-metal spacing on the drawn core |
| `make netlists` | regenerates `bench/cav_top_open.spice`, the loops bench's netlist, from `spice/`; a pytest case fails while it is stale |
| `make nodesets` | regenerates the starting guesses `bench/cav_nodeset.spice` and `bench/cav_nodeset_open.spice` from the op_guess bench at three supplies, then `bench/cav_nodeset_range.spice` for the step_range bench from the op_guess_range bench (and op_guess_range_hot for its slow_hot branch); run it after a circuit change |
| `make -j4 crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI |
| `make -j2 datasheet` | runs the transfer, step, wake and dark benches at typical into `build/datasheet/` (the dark bench with its 30 mismatch samples) and draws the datasheet's plots into `doc/img/` |

`make test` needs the `signoff` sign-off command, which judges what the project built
over the corners, the mismatch runs and the planted faults; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which CI prints. Besides signoff, the project needs ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, KLayout, GNU make and Python 3 with numpy,
scipy, matplotlib, pytest and the klayout module; `.ci/run` installs the Python packages.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file: cav_ota, cav_eqn, cav_eqp, cav_chains, cav_x10, cav_out, cav_bias, and the levels cav_core and cav_top |
| `layout/` | the core's layout script: device table, placement table, wiring |
| `model/` | the Verilog-A model of cav_top |
| `bench/` | ngspice decks, the bench sources (photodiode, IBIAS source, fixture, and the model's fixture for the records), the crossings configurations and the operating-point guesses; `cav_top_open.spice` and `cav_nodeset*.spice` are generated (see above), `cav_nodeset_seed.spice` is hand-written |
| `cavlume/` | measurements (numpy, scipy) that turn the decks' vectors into figures, the model bench (its decks, fits and comparison), the records on the model, the main plot and the datasheet's plots, our rule measurement on the layout, and the generators of the loops bench netlist and the starting guesses |
| `tests/` | pytest tests of the measurements; `tests/cases` holds their input files, `tests/faults` the planted faults |
| `signoff/` | the sign-off configurations (cavlume, and core for the drawn core), the locked limits (an unchanged copy) and the pending list |

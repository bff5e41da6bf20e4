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
by transistors in cav_bias, and the wake, system and stress benches cover the decode at
every corner, so there is no logic bench, reset test or digital flow. The readout
converter, its logic and the protected cathode inputs of the specification's second
revision are not built yet; `signoff/pending` lists them.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| KL, KD | inout | light and dark photodiode cathodes, anodes on VSS |
| VREF | input | 1.0 V cathode reference, gate load only |
| IBIAS | input | 1 uA bias sunk by the IP; the input opens in power-down |
| GS2, GS1 | input | mode: 00 off, 01 high (x1000), 10 medium (x100), 11 low (x10); hold 00 while VDD comes up |
| IOUT | output | sources 0 to 10 uA into 100 kOhm |

## Results

The figures below were made by one CI run (`.ci/run`) of revision 4d20df2 on a clean
clone, with an empty HOME: it took 23 min 24 s on the 8 cores here (about 154 CPU-minutes) and
ended SIGNOFF OPEN for configuration cavlume, with only rows of `signoff/pending` failing,
and SIGNOFF PASS for configuration core. Only SIGNOFF PASS is signed off. In
`signoff run signoff/cavlume.toml` the core (cav_core) is simulated on its extraction and
every other block as its schematic. The bench and corner of each figure are named; where
four figures stand, they are typical / slow_cold / slow_hot / fast_hot.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| dark_residual | within 50 pA, mean +/- 3 sigma | -34.4 to +35.2 pA | dark, typical at 70 C, 30 samples | met |
| dark_residual_stretch | within 20 pA | -34.4 to +35.2 pA | dark, typical at 70 C, 30 samples | missed (stretch) |
| cathode_match | within 10 mV, mean +/- 3 sigma | -7.3 to +6.1 mV | dark, typical at 70 C, 30 samples | met |
| dark_gmin | at most 1 pA | 0.0076 pA worst (typical) | dark, every corner at 70 C | met |
| dark_typical (own row) | within 50 pA | 0.06 pA | dark, typical at 70 C, no mismatch | met |
| function_typical | within 50 pA | -0.35 pA | system, typical | met |
| function | within 50 pA | -0.35 / -0.75 / 10.31 / 13.90 pA | system, every corner | met |
| gain_error | at most 3 % | 0.10 % worst (slow_hot) | transfer, every corner | met |
| linearity | at most 1 % of full scale | 0.016 % worst (fast_hot) | transfer, every corner | met |
| settling | at most 1 ms | 0.65 / 0.63 / 0.80 / 0.71 ms | step, every corner | met |
| phase_margin | at least 50 deg | 60.5 / 63.5 / 63.5 / 57.3 deg | loops, every corner | met |
| idd_dark | at most 8 uA | 2.63 uA | power, typical | met |
| idd_off | at most 50 nA | 39.6 nA | power, fast_hot | met |
| idd_off_light (own row) | at most 50 nA, 1 uA of light | 39.6 nA | power, fast_hot | met |
| model_agreement | at most 2 % of reading | 0.059 / 0.033 / 0.113 / 0.248 % | model, every corner | met |
| x10_ratio (own row) | 9.8 to 10.2 | 10.00 / 10.00 / 10.00 / 10.01 | model, every corner | met |
| supply_step | at most 1 % | 2.23 / 2.52 / 2.10 / 1.84 % | supply, every corner | missed (stretch) |
| pd_skew (own row) | PD at most 0.1 V in a skewed 01 to 10 change | 0.02 / 0.01 / 0.02 / 0.04 mV | system, every corner | met |
| function_after_wake (own row) | within 50 pA, 9.4 ms after GS leaves 00 | 2.82 / 2.79 / -0.92 / 1.35 pA | wake, every corner | met |
| wake_glitch_peak (own row) | IOUT at most 10.5 uA after waking into high gain | 1.003 uA worst | wake, every corner | met |
| wake_glitch_low (own row) | IOUT at least 0 there | -8.8 / -8.6 / -6.7 / -9.5 nA | wake, every corner | open |
| wake_glitch_charge (own row) | at most 10 pC above the final value | 1.56 pC worst (slow_hot) | wake, every corner | met |
| mode_glitch_peak (own row) | IOUT at most 10.5 uA after a mode change | 1.91 uA worst (typical) | system, every corner | met |
| mode_glitch_low (own row) | IOUT at least 0 there | -17 / -25 / -11 / +46 pA | system, every corner | open |
| mode_glitch_charge (own row) | at most 10 pC above the final value | 3.73 pC worst (slow_hot) | system, every corner | met |
| pd_glitch_peak (own row) | IOUT at most 10.5 uA after GS goes to 00 | 3.66 uA worst (fast_hot) | wake, every corner | met |
| pd_glitch_low (own row) | IOUT at least 0 there | -0.24 / -0.34 / -0.39 / -0.23 nA | wake, every corner | open |
| bkc_oxide (own row) | at most 3.6 V across the gate oxide of XMUA and XMUB, on BKC | 3.3 / 3.0 / 3.0 / 3.6 V, the supply | wake, every corner | met |
| bkc_low (own row) | BKC at least -0.3 V | -0.9 uV worst (slow_cold) | wake, every corner | met |
| stress_end (own row) | the stress run reaches its end | reached | stress, every corner | met |
| stress_pd (own row) | PD at most 0.1 V outside the windows after 00 | 0.05 mV worst (fast_hot) | stress, every corner | met |
| stress_end_error (own row) | within 1 % 10 ms after the last change | +0.027 / +0.031 / -0.005 / -0.0001 % | stress, every corner | met |
| settling_4pf (own row) | 1 to 10 nA step to 1 % within 1 ms with 4 pF | within 1 ms at every corner, with no margin at typical; fails near 40 to 50 C | step_range, every corner | met |
| phase_margin_range (own row) | at least 50 deg with 0.5 pF and 4 pF | 60.5 / 63.5 / 63.5 / 57.3 deg | loops_range, every corner | met |

The three rows of the lowest IOUT are open, each with its attempts, in `signoff/pending`:
IOUT dips a few nanoamperes below zero for a few nanoseconds at the end of the entry delay
after a wake-up, tens of picoamperes below zero while the x100 line comes down after a
change into high gain, and a few hundred picoamperes as the shared drain falls after the
edge into power-down. The peak and charge rows hold at every edge. The dark residual's
spread was -34.8 / +29.4 pA in the CI run of 7a0f467, -42.5 / +40.8 pA in that of 86dd7ff
and is -34.4 / +35.2 pA now; the 30 samples are drawn anew whenever the device list grows,
and we have not traced how much of each change is sampling. The power-down current grew from
2.8 nA to 39.6 nA at fast_hot: with the array rail held up in power-down, the open
header's leakage runs through the idle units into the shared drain's clamp (design notes,
"Gap at a change into high gain").

The drawn core's own configuration, `signoff/core.toml`, is in the same CI run: DRC with
no violation in the kit's deck, an LVS match, and its row, the subtraction error at S
(within 10 pA). The three planted circuit faults of `signoff/cavlume.toml` are caught in
that run (the core's inputs swapped at its instance and the dark cascode drawn onto S fail
dark_typical, and the x10 output stack drawn nine units wide fails x10_ratio), and the
planted layout fault of `signoff/core.toml` (a cascode well drawn on VDD) fails LVS.

Recorded figures (not locked), from the same run unless named:

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| wake from power-down to 1 %, ms (wake; target 5) | 6.29 | 6.34 | 5.10 | 5.15 |
| slowest mode change to 1 %, ms (system) | 1.58 | 1.48 | 1.77 | 1.74 |
| last change of the stress sequence to 1 %, ms (stress) | 5.07 | 5.19 | 3.73 | 3.57 |
| dark to light, ms (relight, `signoff sim` of 9f9b171) | 5.47 | 5.23 | 6.58 | 5.92 |
| lowest cathode voltage, V (wake) | -0.011 | -0.013 | -0.009 | -0.008 |
| fall 10 nA to 1 nA, ms (step) | 3.39 | 3.23 | 4.51 | 3.90 |
| release from 2 uA, ms (step) | 5.08 | 4.56 | 2.89 | 5.77 |
| cathode dip of the 1 to 10 nA step with 4 pF, mV (step_range) | 52.8 | 49.1 | 50.8 | 50.6 |
| output shift for a 10 % IBIAS step, peak, % (supply) | 3.98 | 4.33 | 3.99 | 3.58 |
| eq A distance from its floor at 1 uA / ceiling at the least current, mV (loops) | 296 / 631 | 209 / 847 | 262 / 599 | 388 / 410 |
| least low-frequency loop gain (loops) | 4062 | 3973 | 3995 | 1579 |
| array leakage into IOUT, low / high gain, no signal, pA (block_out, `signoff sim` of 86dd7ff, budget 100) | 1.2 / 3.9 | 0.05 / 1.3 | 123 / 114 | 155 / 139 |
| array full-scale compliance in low gain, V (block_out, `signoff sim` of 86dd7ff) | 2.26 | 1.89 | 1.91 | 2.64 |

The wake and system benches print a table of every GS edge (its modes, the peak, lowest
and final IOUT, the charge above the final value and the time to 1 %) and write it to
`glitch_table.txt` in the run folder; the design notes hold the table at typical.

Run time of each bench in that CI run, summed over its corners (and the dark bench's 30
samples), from the times of its run files. Each ngspice run takes one thread, so this is
also its CPU time; the stress bench is the longest.

| Bench | s | Bench | s |
|---|---|---|---|
| stress | 2435 | dark | 671 |
| loops_range | 1279 | system | 664 |
| loops | 802 | step | 539 |
| wake | 737 | power | 381 |
| supply | 376 | transfer | 272 |
| model | 222 | step_range | 166 |

The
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
| `bench/` | ngspice decks, the bench sources (photodiode, IBIAS source, fixture, and the model's fixture for the records), the crossings configurations and the operating-point guesses; `cav_top_open.spice` and `cav_nodeset*.spice` are generated (see above), `stress_sequence.spice` is generated by `python3 -m cavlume.stress` (seed 1729), `cav_nodeset_seed.spice` is hand-written |
| `cavlume/` | measurements (numpy, scipy) that turn the decks' vectors into figures, the model bench (its decks, fits and comparison), the records on the model, the main plot and the datasheet's plots, our rule measurement on the layout, and the generators of the loops bench netlist and the starting guesses |
| `tests/` | pytest tests of the measurements; `tests/cases` holds their input files, `tests/faults` the planted faults |
| `signoff/` | the sign-off configurations (cavlume, and core for the drawn core), the locked limits (an unchanged copy) and the pending list |

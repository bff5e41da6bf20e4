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
[doc/design_review.rst](doc/design_review.rst), and the failures met while building the
first cut in [doc/design_notes.rst](doc/design_notes.rst). The datasheet is not written
yet; it stands in `signoff/pending`.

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

All figures are from the schematic, before the core was drawn, made by
`signoff run signoff/cavlume.toml` in CI (configuration cavlume); the bench and corner of
each are named. The model row is not built. Rows still open are listed in
`signoff/pending`.

| Row | Limit | Figure | Bench, corner | Status |
|---|---|---|---|---|
| dark_residual | within 50 pA, mean +/- 3 sigma | -26.0 to +30.3 pA | dark, typical at 70 C, 30 samples | met |
| dark_residual_stretch | within 20 pA | -26.0 to +30.3 pA | dark, typical at 70 C, 30 samples | missed (stretch) |
| cathode_match | within 10 mV, mean +/- 3 sigma | -5.1 to +6.4 mV | dark, typical at 70 C, 30 samples | met |
| dark_gmin | at most 1 pA | 0.0029 pA | dark, every corner at 70 C | met |
| function_typical | within 50 pA | -2.1 pA | system, typical | met |
| function | within 50 pA | 84 pA at fast_hot, 1.8 pA at slow_hot, not read at slow_cold | system, every corner | open |
| gain_error | at most 3 % | 0.10 % worst | transfer, every corner | met |
| linearity | at most 1 % of full scale | 0.053 % worst | transfer, every corner | met |
| settling | at most 1 ms | 0.61 ms typical, 0.76 ms slow_hot, not read at slow_cold | step, every corner | open |
| pd_skew (own row) | PD at most 0.1 V in a skewed 01 to 10 change | 0.34 mV worst | system, every corner but slow_cold | open |
| idd_off_light (own row) | at most 50 nA, 1 uA of light | 97 nA | power, fast_hot | open |
| phase_margin | at least 50 deg | 60.5 deg typical, 57.2 deg fast_hot, not read at 3.0 V | loops, every corner | open |
| idd_dark | at most 8 uA | 2.49 uA | power, typical | met |
| idd_off | at most 50 nA | 98 nA | power, fast_hot | open |
| model_agreement | at most 2 % of reading | not built | model | open |
| supply_step | at most 1 % | 54 to 59 % at typical and hot, 70646 % at slow_cold | supply, every corner | missed (stretch) |

Recorded figures (not locked), from the same run unless named:

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| wake from power-down, ms (system) | 12.0 | not read | 9.1 | 6.8 |
| dark to light, ms (system) | 5.4 | not read | 6.6 | 5.8 |
| fall 10 nA to 1 nA, ms (step) | 3.0 | not read | 4.2 | 3.5 |
| release from 2 uA, ms (step) | 6.0 | not read | 3.2 | 6.4 |
| lowest cathode voltage, V (system) | -0.036 | not read | -0.034 | -0.024 |
| largest PD during the skewed 01 to 10 change, mV (system) | 0.28 | not read | 0.22 | 0.34 |
| node S at 10 pA / 1 nA / 1 uA, V (block_path, `signoff sim`) | 1.00 / 1.13 / 1.68 | no operating point | not run | 0.76 / 0.90 / 1.50 |
| pedestal per cathode, pA (block_path, `signoff sim`) | 253 | no operating point | not run | 257 |
| IOUT in low gain in the dark, pA (block_path, `signoff sim`, first-cut array) | 10.9 | no operating point | not run | 896 |
| array leakage into IOUT, low / high gain, no signal, pA (block_out, `signoff sim`) | 1.2 / 3.9 | 0.05 / 1.3 | 123 / 114 | 155 / 139 |
| array supply current, high gain / power-down, nA (block_out, `signoff sim`) | 65.6 / 0.013 | 65.7 / 0.0001 | 64.1 / 0.032 | 65.8 / 0.74 |
| array full-scale compliance in low gain, V (block_out, `signoff sim`) | 2.26 | 1.89 | 1.91 | 2.64 |
| array entry, medium to high, time to 1 %, ms (block_out, `signoff sim`) | 0.90 | 0.86 | 0.92 | 0.96 |

The block benches (`block_path`, `block_ota`, `block_eq`, `block_bias`, `block_out`) print the
figures of each block that no row locks; `signoff run` skips them, so they are run with
`signoff sim signoff/cavlume.toml BENCH --corner CORNER`. `block_path` probes a schematic
device of the core, so it takes `--schematic`.

## Drawn core

The core (cav_core: both chains, node S and the three equalisers) is drawn from the kit's
device cells by `layout/cav_core.py` and simulated on its extraction in every bench of
`signoff/cavlume.toml`. It has its own configuration, `signoff/core.toml`, with DRC, LVS,
extraction, a planted layout fault and one row, the subtraction error at S (within 10 pA;
0.3 to 1.9 pA over the corners at 70 C). On the extracted core the dark bench gives a
residual from -30.8 to +35.7 pA (typical, 70 C, 30 samples). How it is drawn and its
figures are in [doc/core_layout.rst](doc/core_layout.rst).

![cav_core layout](doc/img/cav_core_layout.png)

The main plot (`make sim`, system bench, typical, schematic) shows the input-referred
output through power-down, the three modes, dark and light again:

![System bench at typical](doc/img/system_typical.png)


## Use

Two commands do everything; `make layout` alone draws the core into
`build/layout/cav_core.gds` and its picture into `doc/img/cav_core_layout.png`.

| Command | What it does |
|---|---|
| `make sim` | runs the whole circuit (system bench) at typical with the bench defaults, and writes the main plot to `doc/img/system_typical.png` |
| `make test` | runs the Python tests (pytest), draws the core (`make layout`), then runs `signoff run` whole on every configuration in `signoff/` |

`make test` needs the `signoff` sign-off command, which judges what the project built
over the corners, the mismatch runs and the planted faults; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which CI prints. Besides signoff, the project needs ngspice 45 with the
IHP SG13G2 kit under `$PDK_ROOT`, KLayout, GNU make and Python 3 with numpy, scipy, matplotlib and
pytest; `.ci/run` installs the Python packages.

The loops bench opens every feedback loop of cav_top with a probe. Its netlist,
`bench/cav_top_open.spice`, is generated from `spice/` by `make netlists` and committed;
a pytest case fails while it is stale.

## Files

| Path | Contents |
|---|---|
| `spice/` | one block a file: cav_ota, cav_eqn, cav_eqp, cav_chains, cav_x10, cav_out, cav_bias, and the levels cav_core and cav_top |
| `layout/` | the core's layout script: device table, placement table, wiring |
| `bench/` | ngspice decks, the bench sources (photodiode, IBIAS source, fixture) and the operating-point guesses; `cav_top_open.spice` is generated (see below) |
| `cavlume/` | measurements (numpy, scipy) that turn the decks' vectors into figures, the main plot, and the generator of the loops bench netlist |
| `tests/` | pytest tests of the measurements; `tests/cases` holds their input files, `tests/faults` the planted faults |
| `signoff/` | the sign-off configurations (cavlume, and core for the drawn core), the locked limits (an unchanged copy) and the pending list |

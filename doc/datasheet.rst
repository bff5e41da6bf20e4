Cavlume datasheet
=================

Cavlume is an ambient-light front end that cancels the dark current of its photodiode. It
takes two photodiodes outside the IP, a light one and one covered with metal, holds both
cathodes at VREF = 1.0 V, and subtracts the dark diode's current from the light diode's
before any gain. IOUT then sources G x (I_light - I_dark) with G = 1000, 100 or 10, up to
10 uA into a 100 kOhm load. It is built on IHP SG13G2 from sg13_hv MOS and MIM capacitors
only, runs from 3.0 to 3.6 V over 0 to 70 C, and takes a 1 uA bias current. It has no logic
cells: two pins select the gain or power it down. The technique is the matched dark
subtraction of "A Programmable Ambient Light Sensor with Dark Current Compensation and Wide
Dynamic Range" (Shi, Yang, Cao and Jin, Sensors, 2024), Section 3.

Block diagram
-------------

::

   KL --+-- follower --> light P mirror (eq A) ----+
        |   ^ GL                                   |       50 pA keep-alive
        |   cav_ota (VREF)                         v       |
        +-- pedestal 250 pA                        S <-----+
                                                   |
                                                   +-- follower --> x10 N mirror --> P array --> IOUT
                                                   |  (level shift)    (cav_x10)     x1/x10/x100
   KD --+-- follower --> dark P mirror (eq B) --+  |                                 (cav_out)
        |   ^ GD                                v  v                                    ^
        |   cav_ota (VREF)                dark N flip (eq C)                       500 pA return
        +-- pedestal 250 pA

   cav_bias: IBIAS 1 uA -> every bias line; GS2, GS1 -> mode select and power-down (PD);
             wake-up boost and follower-gate hold

Each cathode sits in a loop of its own: the cathode OTA (cav_ota) drives the gate of an NMOS
follower so that the cathode stays at VREF, and the follower passes the diode current, plus
a 250 pA pedestal, into a PMOS mirror. The light copy enters node S; the dark copy is turned
once more by an NMOS mirror (the dark flip) and leaves S. Three equalisers (eq A, B, C) hold
each mirror's output drain at its diode voltage. S thus carries the difference at unity
gain, and a fixed x10 NMOS mirror and a switched PMOS array give the gain. The core
(cav_core: both chains, S and the equalisers) is drawn; the other blocks are schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - KL
     - inout
     - light photodiode cathode, anode on VSS; held at VREF, at VSS in power-down
   * - KD
     - inout
     - dark (covered) photodiode cathode, anode on VSS; as KL
   * - VREF
     - input
     - 1.0 V cathode reference; gate load only
   * - IBIAS
     - input
     - 1 uA bias, sunk by the IP into a cascoded NMOS diode; feed it from a current source on
       VDD. The input opens in power-down.
   * - GS2, GS1
     - input
     - mode select, CMOS levels from VSS to VDD
   * - IOUT
     - output
     - sources G x (I_light - I_dark), 0 to 10 uA, into a load to VSS

Modes
-----

.. list-table::
   :header-rows: 1

   * - GS2 GS1
     - Mode
     - Gain
     - Light input for 0 to 10 uA out
   * - 0 0
     - power-down
     - none
     - IOUT off, cathodes at VSS, bias lines clamped, IBIAS open
   * - 0 1
     - high
     - 1000
     - 10 pA to 10 nA
   * - 1 0
     - medium
     - 100
     - 100 pA to 100 nA
   * - 1 1
     - low
     - 10
     - 1 nA to 1 uA

The two pins are decoded without a clock. Power-down waits about 10 us for a 00 code to
persist, so a change between two gain modes with its bits a few microseconds apart does not
power the IP down (the system bench changes 01 to 10 with the bits 1 us apart, and PD stays
under 2 mV: CI run, extracted core). Leaving 00 starts the wake-up at once.
Hold GS at 00 while VDD comes up, and leave 00 once it is up. The wake-up boost is made
only when PD falls. A power-up straight into a gain mode gets none, so its output takes far
longer than a wake-up to come within 1 %.

Operating conditions
--------------------

These are the conditions of every bench (the fixture of the sign-off configuration).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - 0 to 70 C
   * - Process corners
     - typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C), slow_hot (ss, 3.0 V, 70 C),
       fast_hot (ff, 3.6 V, 70 C); passives at the matching bcs or wcs corner
   * - VREF
     - 1.0 V through 10 kOhm
   * - IBIAS
     - 1 uA from a kit PMOS source on VDD
   * - Photodiodes
     - 52 um square kit junction (2 pF at 1 V) each, dark current 500 pA at 70 C halving
       every 8 C, on both
   * - IOUT load
     - 100 kOhm to VSS, so 1 V at full scale; in low gain the array holds full scale up to
       1.89 V at slow_cold (block_out, schematic)
   * - GS2, GS1
     - through 1 kOhm

Electrical characteristics
--------------------------

The figures below come from one CI run of revision 4d20df2 on a clean clone (``signoff run
signoff/cavlume.toml`` and ``signoff/core.toml``), the run that the project's Results table
names. Every bench of that run simulates the core on its extraction (capacitance only) and
the other blocks as schematics; this is "extracted core" below. A row holds at every corner
unless a corner is named; the dark rows are at 70 C. The rows of IOUT at the GS edges are
under Design, "IOUT through the edges".

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 14 10 16

   * - Parameter (row)
     - Limit
     - Figure
     - Corner
     - From
     - Run
   * - Dark residual, mean +/- 3 sigma (dark_residual)
     - within 50 pA
     - -34.4 to +35.2 pA
     - typical, 30 samples
     - extracted core
     - CI, dark
   * - Dark residual, stretch (dark_residual_stretch)
     - within 20 pA
     - -34.4 to +35.2 pA, missed
     - typical, 30 samples
     - extracted core
     - CI, dark
   * - Dark residual without mismatch (dark_typical)
     - within 50 pA
     - +0.06 pA
     - typical
     - extracted core
     - CI, dark
   * - Cathode match KL - KD, mean +/- 3 sigma (cathode_match)
     - within 10 mV
     - -7.3 to +6.1 mV
     - typical, 30 samples
     - extracted core
     - CI, dark
   * - Residual shift with gmin and abstol 100 times tighter (dark_gmin)
     - at most 1 pA
     - 0.0076 pA worst
     - all four, worst at typical
     - extracted core
     - CI, dark
   * - Input-referred error at 1 nA, worst mode (function_typical, function)
     - within 50 pA
     - -0.35 / -0.75 / 10.31 / 13.90 pA
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, system
   * - Gain error, 10 to 90 % of full scale (gain_error)
     - at most 3 %
     - 0.10 % worst
     - slow_hot
     - extracted core
     - CI, transfer
   * - Linearity over each mode's range (linearity)
     - at most 1 % of 10 uA
     - 0.016 % worst
     - fast_hot
     - extracted core
     - CI, transfer
   * - Settling, 1 to 10 nA in high gain, to 1 % (settling)
     - at most 1 ms
     - 0.65 / 0.63 / 0.80 / 0.71 ms
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, step
   * - Least phase margin of every loop (phase_margin)
     - at least 50 deg
     - 60.5 / 63.5 / 63.5 / 57.3 deg
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, loops
   * - PD during a skewed 01 to 10 change (pd_skew)
     - at most 0.1 V
     - 0.02 / 0.01 / 0.02 / 0.04 mV
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, system
   * - Supply current in the dark, high gain (idd_dark)
     - at most 8 uA
     - 2.63 uA
     - typical
     - extracted core
     - CI, power
   * - Supply current in power-down (idd_off)
     - at most 50 nA
     - 39.6 nA
     - fast_hot
     - extracted core
     - CI, power
   * - Power-down current with 1 uA of light (idd_off_light)
     - at most 50 nA
     - 39.6 nA
     - fast_hot
     - extracted core
     - CI, power
   * - Output shift after a 100 mV supply step, stretch (supply_step)
     - at most 1 %
     - 2.23 / 2.52 / 2.10 / 1.84 %, missed
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, supply
   * - Subtraction error at S, core alone (sub_error)
     - within 10 pA
     - 0.67 / 0.32 / 0.32 / 1.93 pA
     - typical / slow_cold / slow_hot / fast_hot, 70 C
     - extracted core
     - CI, core_sub (core configuration)
   * - Model against the transistors, 100 pA to 10 nA (model_agreement)
     - at most 2 % of reading
     - 0.059 / 0.033 / 0.113 / 0.248 %
     - typical / slow_cold / slow_hot / fast_hot
     - model against extracted core
     - CI, model
   * - Gain of the x10 stage as the model bench fits it (x10_ratio, own row)
     - 9.8 to 10.2
     - 10.00 / 10.00 / 10.00 / 10.01
     - typical / slow_cold / slow_hot / fast_hot
     - schematic
     - CI, model
   * - Error 9.4 ms after GS leaves 00, high gain, 1 nA (function_after_wake, own row)
     - within 50 pA
     - 2.82 / 2.79 / -0.92 / 1.35 pA
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, wake
   * - Voltage across the gate oxide of XMUA and XMUB, on BKC (bkc_oxide, own row)
     - at most 3.6 V
     - 3.3 / 3.0 / 3.0 / 3.6 V, the supply
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, wake
   * - Lowest BKC through the wake-up and the entry into power-down (bkc_low, own row)
     - at least -0.3 V
     - -0.9 uV worst
     - slow_cold
     - extracted core
     - CI, wake
   * - Stress run reaches its end (stress_end, own row)
     - reached
     - reached
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, stress
   * - PD outside the windows after 00 in the stress run (stress_pd, own row)
     - at most 0.1 V
     - 0.05 mV worst
     - fast_hot
     - extracted core
     - CI, stress
   * - Output 10 ms after the stress run's last change (stress_end_error, own row)
     - within 1 %
     - +0.027 / +0.031 / -0.005 / -0.0001 %
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, stress
   * - 1 to 10 nA step to 1 % with 4 pF (settling_4pf, own row)
     - at most 1 ms
     - met, with no margin at typical; fails near 40 to 50 C
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, step_range
   * - Least margin with 0.5 and 4 pF (phase_margin_range, own row)
     - at least 50 deg
     - 60.5 / 63.5 / 63.5 / 57.3 deg
     - typical / slow_cold / slow_hot / fast_hot
     - extracted core
     - CI, loops_range

The same run recorded these figures, which no row locks:

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - Wake-up from power-down to within 1 %, ms (wake)
     - 6.29
     - 6.34
     - 5.10
     - 5.15
   * - Slowest change between gain modes to within 1 %, ms (system)
     - 1.58
     - 1.48
     - 1.77
     - 1.74
   * - Last change of the stress sequence to within 1 %, ms (stress)
     - 5.07
     - 5.19
     - 3.73
     - 3.57
   * - Dark to 1 nA of light, to within 1 %, ms (relight, ``signoff sim`` of 9f9b171)
     - 5.47
     - 5.23
     - 6.58
     - 5.92
   * - Fall from 10 nA to 1 nA to within 1 %, ms (step)
     - 3.39
     - 3.23
     - 4.51
     - 3.90
   * - Release from 2 uA of light to within 1 % at 1 nA, ms (step)
     - 5.08
     - 4.56
     - 2.89
     - 5.77
   * - Peak output shift for a 10 % IBIAS step, % (supply)
     - 3.98
     - 4.33
     - 3.99
     - 3.58
   * - Lowest cathode voltage through the wake-up, V (wake)
     - -0.011
     - -0.013
     - -0.009
     - -0.008

IOUT moves at the GS edges by at most 3.7 uA for microseconds, and carries at most 3.8 pC
above its final value after any edge (Design, "IOUT through the edges"). A reader that
samples IOUT should wait for the settling times above. The output array's own leakage into
IOUT with no signal is 1.2 pA in low gain at typical and 155 pA at fast_hot (``signoff sim
signoff/cavlume.toml block_out`` of 86dd7ff, schematic), 16 pA at the input in low gain.

Typical curves
--------------

The four plots below come from the transfer, step, wake and dark benches at typical, each
on the extracted core, run with ``signoff sim signoff/cavlume.toml BENCH --corner typical``
into build/datasheet/ at revision 86dd7ff (the dark bench with ``--samples 30``, the others
with ``--samples 0``) and drawn by ``python3 -m cavlume.sheet``, as ``make datasheet`` does.
Where the CI run of 86dd7ff records the same figure (the residual spread, the settling,
fall and wake-up times), both agree.

.. figure:: img/transfer_modes.png

   Transfer in each mode and its deviation from the best straight line (transfer bench,
   typical, extracted core). Gain errors -0.094 % (high), -0.069 % (medium) and under
   0.001 % (low).

.. figure:: img/dark_residual.png

   Dark residual and cathode match over the 30 mismatch samples of row dark_residual (dark
   bench, typical at 70 C, extracted core): -42.5 to +40.8 pA, mean -0.85 pA, sigma 13.9 pA.

.. figure:: img/step_high.png

   Light step from 1 to 10 nA and back in high gain (step bench, typical, extracted core):
   0.65 ms to 1 % after the rise, 3.39 ms after the fall.

.. figure:: img/wake_up.png

   The wake bench (typical, extracted core): power-down until 1 ms, then high gain at
   1 nA. No segment is selected until the entry delay ends near 4.7 ms; the output is
   within 1 % 6.29 ms after GS leaves 00. The spike at the start is the supply ramp, before
   PD asserts.

Photodiode
----------

Both cathodes take equal photodiodes, and we support diodes of 0.5 to 4 pF at 1 V reverse,
counting the diode, its pad and the wiring up to the pin. With 4 pF the output overshoots
to the edge of the 1 % band after the 1 to 10 nA step, so the step settles in close to
1 ms at typical and fails the 1 ms at typical between about 40 and 50 C. Row settling is
held with the nominal 2 pF diode. The benches keep 2 pF as their nominal diode. Two benches of our own put the ends of the range on both cathodes, each with
the 30 fF wire estimate of cav_top: step_range runs the 1 to 10 nA step of row settling
with 4 pF, and loops_range measures every loop with 0.5 pF and with 4 pF. The protected
input (cav_pad) is not built yet, so no run here includes a pad, and its capacitance must
be counted inside the 4 pF.

Choosing the diode
~~~~~~~~~~~~~~~~~~

We size the diode for an NWell junction of about 0.023 mm2, a 150 um square. At about
0.3 A/W near 555 nm one lux gives about 0.44 mA/m2, so 1 uA at 100 klux, the top of the
low-gain range, needs that area. As an NWell diode it comes to about 4 pF. That figure is
an estimate, because the kit has no model of a plain NWell junction, and the benches stand
in for the diode with the kit's N+ junction sized to the same capacitance. The 500 pA of
dark current at 70 C on the bench diodes is in line with that area.

The same area as an N+ diode is outside the range. The kit's N+/substrate junction (the
dantenna model, which the bench diode uses) has 0.94 fF/um2 at zero bias and 0.72 fF/um2
at 1 V reverse by its model card, so a 150 um square comes to about 16 pF. We ran both range
benches at typical with that diode in place of the 4 pF one (``--at pd_side_large=150u``),
and the step then takes 3.44 ms to settle.

How the cathode loop limits it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A light step pulls the cathode down before its OTA can answer: 52 mV for the 1 to 10 nA
step with 4 pF at typical. The OTA brings the cathode back at the loop's crossover w_u, and
the follower passes the recharge current into the chain on top of the light. After the step
that current is about

::

   C_K x dV x w_u x exp(-w_u t)

with C_K the cathode capacitance and dV the dip. It reaches IOUT at the full gain and reads
as a slow tail above the final value. In the 4 pF run with the OTA's former 25 pF of
compensation the cathode returns at about 420 rad/s,
its recharge current C_K dV_K/dt is 57 pA (0.57 % of the 10 nA) 1 ms after the step, and
from 2 ms after the step the tail equals it. The dip hardly depends on C_K (50 mV with
16 pF), so the tail grows with it. With 16 pF the recharge current is 237 pA (2.4 %) at
1 ms, and the output peaks 3.2 % above its final value.

The loop's second pole is the follower's source conductance over C_K. At the least current
the follower carries little more than the 250 pA pedestal, so this pole falls in proportion
to C_K. At typical and the least current the cathode loops (the lesser of the two) have
88.6 deg of margin with 0.5 pF, 82.6 deg with 4 pF and 65.4 deg with 16 pF. With the
crossover near 400 rad/s
(370 rad/s with 16 pF), that puts the pole near 3.8 krad/s at 4 pF and 0.86 krad/s at
16 pF. A faster cathode loop would need a larger pedestal, which raises the chain currents
and the residual.

Results at the ends of the range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures above, with the OTA's former 25 pF of compensation, left the 4 pF step at
1.11 ms at typical and 1.07 ms at slow_cold: the output overshot by 1.3 % near 0.87 ms and
came back inside 1 % at 1.11 ms, when 55 pA of the 101 pA excess at the input was the
cathode's recharge. That recharge at 1 ms is largest for w_u near 1000 rad/s, so we made
the cathode loop slower: each cathode OTA now has 50 pF, which halves w_u. The 4 pF step
then meets 1 ms at the four corners, but with no margin at typical, and fails it near 40 to
50 C (Design notes, "Step with a 4 pF photodiode"). A slower
loop also moves its second pole further from the crossover, and the locked rows hold with
it (see Electrical characteristics). In the CI run of 4d20df2, with the core on its
extraction and the other blocks as schematics:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - 1 to 10 nA step to 1 % with 4 pF (settling_4pf)
     - at most 1 ms
     - met, no margin
     - met
     - 0.80 ms
     - 0.72 ms
   * - Least margin of every loop with 0.5 and 4 pF (phase_margin_range)
     - at least 50 deg
     - 60.5 deg
     - 63.5 deg
     - 63.5 deg
     - 57.3 deg
   * - Cathode dip of that step with 4 pF (record)
     - none
     - 52.8 mV
     - 49.1 mV
     - 50.8 mV
     - 50.6 mV

The least margin at both ends of the range is the level-shift loop's at the greatest
current, the same with 0.5 and 4 pF. The 16 pF figures above are from ``signoff sim`` at
typical with the former compensation, outside CI.

Design
------

Gain split
~~~~~~~~~~

The difference at S is the input current itself, from 10 pA to 1 uA. We amplify it in two
steps: a fixed x10 NMOS mirror (cav_x10) behind a level-shifting follower, then a PMOS array
of 111 equal units (cav_out), selected as one unit (x1), ten (x10) or a hundred (x100).
The split has three reasons.

* Settling. Each mirror input is a node whose time constant is its gate capacitance over
  g_m, and in weak inversion g_m follows the current. With the x10 in front, the array
  input carries ten times the input: 10 nA at 1 nA of light, against the x100 segment's
  100 pF of gate, a time constant near 0.5 ms. A x1000 array on S would hang about 1 nF of
  gate on a node carrying 1 nA, some 50 ms (an estimate from C over g_m; we did not
  simulate that variant).
* Size. A x1000 segment of the same units would take 1,000 units of 650 um2; the split
  needs 111, plus the x10's input unit and its ten copies.
* Current. The largest current inside the IP is the full scale itself: 10 uA through the
  x10 output and the array input in low gain at 1 uA of light.

The follower between S and the x10 gates puts S one V_GS above them, so the dark flip and
its cascode keep their headroom at every corner (Design review, R1). S carries 14 pF, which
gives the level-shift loop its margin (Design notes, "Level-shift loop margin"). A 50 pA
keep-alive into S keeps the x10 input alive when the difference is near zero (Design
review, R7), and the array input gets it back as a 500 pA return from matched units.

Supply and devices
~~~~~~~~~~~~~~~~~~

Every transistor is an sg13_hv MOS, the kit's thick-oxide device for a 3.3 V supply; the
thin-oxide MOS is for 1.2 V logic. Our supply reaches 3.6 V, and the power-down clamps,
the mode logic and the gates parked at VDD or VSS all stand across the full supply, but no
more. The node that times the wake-up boost (BKC in cav_bias) is therefore preset to VDD in
power-down instead of kicked from an edge, and two rows of our own hold it inside the rails
through the wake-up and the entry into power-down (bkc_oxide, bkc_low). The gates on it see
exactly the supply at each corner; BKC rises under 2 uV above VDD for about a nanosecond as
PD falls, below the six digits that the row reads (wake, every corner, extracted core). The
only passives are MIM capacitors: 14 pF on S, 50 pF in each cathode OTA, 5.8 pF in each
equaliser, 1 pF at IOUT, and 1 to 2 pF for the timers and the replica loop. The schematics
also carry estimated wire loads and, on the array rail, the 7 pF of its NWell, which the
kit does not model. The IP has no resistor; every
bias line comes from IBIAS through mirrors in cav_bias.

The sizes follow a few rules, each stated beside its device in the netlists:

* Matched mirrors use channels of 9 to 13 um. At picoamperes to nanoamperes they run in
  weak inversion, where a copy depends on V_T alone and the gate area sets its spread.
* Low W/L is made of stacks of equal devices: the pedestal sinks are stacks of eight, W/L
  0.097 in all. A 600 um2 sink at W/L 6 conducted 1 nA at V_GS = 0 at fast_hot (Design
  review, R2).
* Cascodes that face a low node are narrow, and the chain cascodes and the keep-alive pair
  sit in wells of their own, tied to their sources (see Leakage below).
* Clamps that hold signal nodes in power-down are narrow and long, mostly 0.3 um by 2 to
  4 um, so that off they leak femtoamperes to picoamperes onto those nodes.

Mirror sizing against mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The residual that mismatch leaves is the sum of the ratio errors of every mirror between the
cathodes and IOUT, each weighted by the current it carries. The kit gives its sg13_hv
mismatch as one-sigma coefficients in the "ngspice mismatch parameters" of its MOS model
library (SG13G2_dev, PSP 103.6, revision 200310), applied per device in the library's
"Common SG13 MOS models" as a threshold shift of A_VT / sqrt(W L) and a mobility factor of
A_beta / sqrt(W L). The sign-off loads them through the library's "Typical with mismatch"
corner for every mismatch sample. The coefficients are:

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT, mV um
     - A_beta, % um
     - W and L offsets, nm
   * - sg13_hv_nmos
     - 7.0
     - 0.5
     - 3
   * - sg13_hv_pmos
     - 4.5
     - 0.4
     - 3

A pair then differs by sigma(dV_T) = A_VT sqrt(1/A1 + 1/A2), and its currents by
(g_m / I_D) sigma(dV_T). The ``block_match`` bench prints g_m / I_D and the current of
each pair's output device at the dark bench's point: 1 nA of light, 500 pA of dark current
on both diodes, high gain, 70 C (``signoff sim signoff/cavlume.toml block_match --corner
typical --schematic --at temp=70``, schematic). All pairs run in or near weak inversion,
at 19 to 24 /V. Each chain carries about 0.22 nA more than its photocurrent, dark current
and pedestal: the reverse leakage of the kit junction that stands for each photodiode.

.. list-table::
   :header-rows: 1

   * - Pair
     - Gate area, um2 (input / output)
     - Current, nA
     - g_m / I_D, 1/V
     - sigma(dV_T), mV
     - sigma at the input, pA
   * - light P mirror, XMML1 / XMML2
     - 2200 / 2200
     - 1.98
     - 21.3
     - 0.136
     - 5.7
   * - dark P mirror, XMMD1 / XMMD2
     - 2200 / 2200
     - 0.98
     - 21.1
     - 0.136
     - 2.8
   * - dark N flip, XMNI1-5 / XMNO1-5
     - 2208 / 2208
     - 0.98
     - 24.2
     - 0.211
     - 5.0
   * - pedestal sinks, XMPL1-8 / XMPD1-8
     - 620 / 620
     - 0.25
     - 24.3
     - 0.398
     - 2.5
   * - keep-alive 5:1, XMKD / XMKO
     - 100 / 20
     - 0.051
     - 21.3
     - 1.10
     - 1.2
   * - x10, XMXI / XMXO (cav_x10)
     - 1296 / 12960
     - 10.5
     - 24.4
     - 0.204
     - 5.2
   * - array input / x100 segment, XMAI / XMH (cav_out)
     - 650 / 65000
     - 10.0
     - 21.4
     - 0.177
     - 3.8
   * - keep-alive return 10:1, XMKD / XMKS (cav_out)
     - 200 / 20
     - 0.51
     - 19.6
     - 1.06
     - 1.1
   * - IBKA copy into the return, XMKN / XMKM (cav_out)
     - 40 / 40
     - 5.1
     - 19.1
     - 1.57
     - 1.5

Currents after the x10 count a tenth at the input, and the IBKA copy's error scales the
0.51 nA return, not its own 5.1 nA. Two more terms are small: the 1 : 5 ratio
of IBPED to IBKA in cav_bias, about 2 % of the 50 pA keep-alive (1.0 pA), and the cathode
match, whose 2.0 mV sigma moves the dark diode's current by about 0.5 pA. The mobility terms
add under 0.3 pA each. Together, as a root sum of squares, that is a sigma of 10.9 pA, or
+/- 33 pA at 3 sigma. The 30-sample mismatch run of revision 7a0f467 measured a sigma of
10.7 pA and a mean of -2.7 pA. Since the entry delay and the array's power-down changes
were built it measured a sigma of 13.9 pA and a mean of -0.85 pA (CI run of 86dd7ff), and
with the wake-up boost's preset a sigma of 11.6 pA and a mean of +0.42 pA, so -34.4 to
+35.2 pA against the 50 pA of row dark_residual (dark bench, typical at 70 C, extracted core,
CI run of 4d20df2). The samples are drawn anew when the device list grows, and we have not
traced how much of each change is sampling. The core's own systematic error at S is held to 10 pA by its own row
(sub_error, 0.67 pA at typical).

The light mirror, the dark flip and the x10 give most of the spread. The 20 pA stretch goal
needs the sigma about halved, three to four times the gate area of every pair; the mirrors
are 2200 um2 a device already, and the stretch row is missed.

Leakage
~~~~~~~

At 70 C the kit's hv PMOS leaks by gate-induced drain leakage (GIDL) of about 8 pA per um of
width once its gate and its well both sit 3 V or more above its drain; the junction part is
about 0.1 pA per um (Design notes, "Gate-induced drain leakage of wide PMOS cascodes"). In the
first cut this put 245 pA into the dark chain at fast_hot (dark bench, schematic). We answer
it three ways:

* Cascodes that face a low node are narrow: 2 um in the dark chain, 20 um in the light chain
  and 40 um for the shared array cascode.
* The chain cascodes and the keep-alive pair stand in their own wells on their sources, which
  removes the well's part; the drawn core has four such wells.
* No idle device faces IOUT. The array selects its segments at the unit gates, every unit
  drain sits on one shared node behind a single cascode, and idle gates rest at VDD, 0.3 to
  0.54 V above the array rail, which a diode header holds below VDD (Design review, R13 and
  R17).

In power-down the header opens and the array rail is left where the open header's
leakage holds it; both cascode gates go to VDD through a weak switch, the gate lines stay
at VDD, and the shared node and the array input go to VSS. The cathodes and the follower
gates go to VSS as well, so light circulates through the cathode clamps and draws nothing
from VDD. The rail stays up because the gate lines face it through up to 300 pF of gate
oxide: pulled to VSS, it kicked the lines 2 V above VDD at wake-up and discharged the array
into IOUT (24 uA) as PD asserted (Design notes, "Rail pulled to VSS in power-down"). The
price is the power-down current: the open header's leakage runs through the idle units
into the shared node's clamp, 39.6 nA at fast_hot against the 50 nA limit (power, CI run
of 4d20df2). What remains at IOUT is the drain junction of the 111 array units on the
shared node: 155 pA in low gain at fast_hot (block_out, ``signoff sim`` of 86dd7ff,
schematic), over our own 100 pA budget though only 16 pA at the input (Design notes, "Idle
array units").

Wake-up and mode changes
~~~~~~~~~~~~~~~~~~~~~~~~

Leaving power-down, every node of the chains starts far from its level, and the chains
themselves carry only picoamperes to charge them. When PD falls, cav_bias adds 100 nA to
the pedestal line for about 0.8 ms (0.76 to 0.78 ms, block_bias, ``signoff sim`` of 9f9b171,
schematic), so each chain carries about 25 nA, and gives the equalisers 41 times their
tail. For about 1 ms it holds the follower gates at a live
replica of their working voltage and S at IBLS, the x10 cascode bias, just above S's own
level. No array segment is selected before an entry delay of about 3.5 ms has passed (a
1 nA timer into 1.7 pF with a Schmitt trigger), so IOUT stays near zero while the chains
settle instead of running to its compliance. The output then comes within 1 % 6.29 ms after
GS leaves 00 at typical, 6.34, 5.10 and 5.15 ms at slow_cold, slow_hot and fast_hot (wake,
CI run of 4d20df2, extracted core). Our target of 5 ms is not met yet (Design notes,
"Wake-up at the cold corner").

A change between gain modes selects a new segment of the array. For about 0.4 ms a follower
of the array input drives the new segment's gate line before the line joins the input, so
the 100 pF of the x100 gates does not share its charge with the input (Design review,
R18). The follower runs only inside that window. The slowest change settles to 1 % in
1.58 ms at typical and 1.77 ms at slow_hot (system, same run).

IOUT through the edges
~~~~~~~~~~~~~~~~~~~~~~

A converter or an autorange behind IOUT sees the edges of GS. The wake and system benches
print, for each edge, the highest and lowest IOUT and the charge delivered above the final
value; rows of our own hold the worst edge at every corner (same run):

.. list-table::
   :header-rows: 1

   * - Edge
     - Highest IOUT, uA
     - Lowest IOUT
     - Charge above final, pC
   * - GS leaves 00 into high gain, 1 nA (wake)
     - 1.003 worst
     - -8.8 / -8.6 / -6.7 / -9.5 nA, open
     - 1.56 worst (slow_hot)
   * - change between gain modes, 1 nA (system)
     - 1.91 worst
     - -17 / -25 / -11 / +46 pA, open
     - 3.73 worst (slow_hot)
   * - high gain to 00 (wake)
     - 3.66 worst (fast_hot)
     - -0.24 / -0.34 / -0.39 / -0.23 nA, open
     - 3.81 worst (slow_hot)

Lowest IOUT figures are typical / slow_cold / slow_hot / fast_hot. IOUT stays below
10.5 uA and within 10 pC of charge at every edge. It goes slightly below zero at three
kinds of edge, always while no segment conducts: a few nanoseconds as the select edges
arrive at the end of the entry delay, tens of microseconds while the x100 line comes down
to the rail after a change into high gain, and the shared drain's fall after the edge into
power-down. These three rows are open in the sign-off's pending list with their attempts.
A 1 pF filter at IOUT inside the array spreads the fast edges.

The IP survives any sequence of GS codes. The stress bench drives GS from a seeded
pseudo-random sequence (seed 1729, 16 drawn changes after a burst of ten GS2 toggles,
holds of 10 us to 1 ms, the two bits up to 1 us apart in either order, codes shorter than
the entry window, both bits changing together, and GS changing during a wake-up). At every
corner it runs to its end, PD stays within 0.05 mV outside the windows after 00, and
10 ms after its last change the output is within 0.031 % of its level before the sequence
(stress, same run); it is within 1 % 3.6 to 5.2 ms after that change.

Drawn core
~~~~~~~~~~

.. image:: img/cav_core_layout.png

The core measures 315 x 565 um (178,140 um2) and holds 121 devices and 16 ports; it passes
the kit's DRC deck with no violation and matches its schematic in LVS (core configuration,
CI run). Every transistor is split into single-finger units of the kit's pmosHV and nmosHV
cells. The mirror pairs stand in four rows arranged so that each device's centroid is the
array's centre, the dark flip stacks in ABBA order, the pedestal sinks symmetric about the
keep-alive, and the equaliser input pairs in a checkerboard, each with end dummies. The four
own-well PMOS stand in one row. The three 5.8 pF equaliser capacitors are MIM beside the
NMOS rows. How it is drawn, and the leakage of the own wells to the substrate (under 0.5 pA
at S at fast_hot), are in Drawn core.

Model
-----

``model/cavlume.va`` is a Verilog-A model of the IP with the same pins, for system
simulation; ``make model`` compiles it with OpenVAF into ``build/model/cavlume.osdi``,
which ngspice loads with its ``osdi`` command in a start-up file. Its defaults are the
typical corner; the model bench (``model``) fits a card for each corner from short runs of
the blocks and compares the model with the transistors in high gain from 100 pA to 10 nA:
0.059, 0.033, 0.113 and 0.248 % of reading at typical, slow_cold, slow_hot and fast_hot
(CI, model, against the extracted core). The DC transfer, the offset at zero light, the
output compliance and the supply current per mode are fitted; the settling poles are not,
and the model has no temperature of its own. Records that run on the model alone (every
mode at 200 points, the residual from 0 to 70 C, an 80 ms light sequence) are in "Records
on the model".

Open items
----------

The sign-off's pending list holds what is not met yet: our 5 ms wake-up target (6.29 ms
at typical, 6.34 ms at slow_cold, 5.10 ms at slow_hot and 5.15 ms at fast_hot), our 100 pA
budget for the array's leakage into IOUT at fast_hot (155 pA), and the three rows of the
lowest IOUT at the GS edges (see IOUT through the edges). The stretch rows
dark_residual_stretch and supply_step are missed and gate nothing. The protected cathode
inputs, the readout converter and its logic of the specification's second revision are
not built yet.

Records on the model
====================

The Verilog-A model of cav_top (``model/cavlume.va``, see the README's Model section)
runs a whole transfer or a long transient in under a second, where the transistors take
minutes. We use it for three records that are too long for CI: the full transfer
of every mode, the dark residual over the temperature range, and a long light sequence
through every mode. Every figure in this document comes from the model, not from the
transistors. The model follows the transistors to 0.05 to 0.25 % of reading in DC in high
gain (``model_agreement``), but its settling poles are not fitted, and it has no
temperature of its own: each corner's temperature reaches it only through the fitted card
and the bench around it.

How the records run
-------------------

Each record is a deck in ``bench/``. The model instance sits in the bench fixture
(``bench/cav_model_fixture.spice``) with the bench photodiodes (kit junction and the dark
law idark70 x 2^((T-70)/8)), VREF through 10 kOhm, the bench IBIAS source, GS through
1 kOhm and the 100 kOhm load. No transistor block is in them; the IBIAS source is a kit
PMOS, so the kit's compact models are loaded beside ours. ``cavlume/records.py`` puts the
corner's kit sections, the sign-off options, the temperature and the supply above each
deck, runs ngspice on one thread with ``build/model/cavlume.osdi``, and judges the
vectors against the locked rows of ``signoff/cavlume.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Record
     - What runs
     - Judged against
   * - transfer (``records_transfer.sp``)
     - 200 points in equal ratios in each mode: high 10 pA to 10 nA, medium 100 pA to
       100 nA, low 1 nA to 1 uA of light; 500 pA dark at 70 C on both diodes
     - gain error at most 3 % (slope from 10 to 90 % of full scale against 1000, 100 or
       10, as ``gain_error``), linearity at most 1 % of full scale (``linearity``); the
       error of each point from the ideal gain is recorded
   * - dark (``records_dark.sp``)
     - 500 pA dark at 70 C on both diodes, 1 nA of light, high gain, 0 to 70 C in steps
       of 1 C
     - residual Iout/1000 - 1 nA within 50 pA at every temperature (``dark_residual``)
   * - sequence (``records_sequence.sp``)
     - 80 ms: power-down, high at 1 ms, medium at 11 ms with GS1 falling 1 us before GS2
       rises, low at 16 ms, high at 21 ms, 10 nA at 26 ms, 1 nA at 30 ms, dark from 40 to
       70 ms, 1 nA to the end
     - time to 1 % after each light step at most 1 ms (``settling``), settled
       input-referred error after each change within 50 pA (``function``)

A level is the mean over 0.5 ms ending 0.1 ms before the next event. The time to 1 % is
taken from the change until the output stays within 1 % of the level after it; into the
dark, where that level is near zero, the band is 1 % of the level before.

``make records`` runs all three at typical into ``build/records/``: ``transfer.txt``,
``dark.txt`` and ``sequence.txt`` hold the cases, tables and points of each corner, and
``summary.txt`` the count of cases met and missed, the misses, the failures and the card
of each corner. A case out of its limit is printed as ``MISS`` and kept; the command
exits non-zero only when a simulation fails or a file cannot be read. The card comes from
model bench runs named in ``MODEL_RUN`` (``--out`` folders of ``signoff sim
signoff/cavlume.toml model``); without one the model's defaults, fitted at typical, are
used, and any other corner is refused. A card whose supply currents are still zero
comes from a model bench run that did not finish, and is refused too.

Runs recorded
-------------

.. list-table::
   :header-rows: 1

   * - Run
     - Commands
     - Corners
     - Card
   * - A
     - ``make records``
     - typical
     - defaults of ``model/cavlume.va``
   * - B
     - ``signoff sim signoff/cavlume.toml model --corner typical,slow_cold,slow_hot,fast_hot
       --out DIR -j 2``, then ``make records RECORD_CORNERS=all MODEL_RUN=DIR``
     - all four
     - fitted at each corner by that model bench run

Each record takes 0.1 to 0.6 s at one corner; ``make records`` took 1.5 s in run A and
4.3 s in run B, and the model bench 2 min 45 s for the four corners, two at a time. Run A
differs from run B at typical by at most 0.07 pA in any settled error, 0.011 pA in the
dark residual and 0.001 % in any gain error. The tables below are from run B.

Transfer
--------

Gain error is the slope from 10 to 90 % of full scale against the ideal gain, signed;
linearity is the largest deviation from the best-fit line; the last column is the largest
error of a point from the ideal gain, in % of its reading, and the light where it lies
(model).

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - Gain error, %
     - Linearity, % FS
     - Offset, pA
     - Worst point from the ideal gain, % (at)
   * - typical, high
     - -0.044
     - 0.00003
     - +0.067
     - +0.65 (10 pA)
   * - typical, medium
     - -0.030
     - 0.00000
     - +0.065
     - +0.036 (100 pA)
   * - typical, low
     - +0.021
     - 0.00000
     - +0.065
     - +0.028 (1 nA)
   * - slow_cold, high
     - -0.073
     - 0.00003
     - -0.073
     - -0.78 (10 pA)
   * - slow_cold, medium
     - -0.046
     - 0.00000
     - -0.075
     - -0.12 (100 pA)
   * - slow_cold, low
     - +0.000
     - 0.00000
     - -0.075
     - -0.008 (1 nA)
   * - slow_hot, high
     - -0.047
     - 0.00003
     - +0.026
     - +0.23 (10 pA)
   * - slow_hot, medium
     - -0.048
     - 0.00000
     - +0.024
     - -0.048 (100 nA)
   * - slow_hot, low
     - +0.000
     - 0.00000
     - +0.024
     - +0.003 (1 nA)
   * - fast_hot, high
     - +0.167
     - 0.00003
     - +0.656
     - +6.8 (10 pA)
   * - fast_hot, medium
     - +0.139
     - 0.00000
     - +0.655
     - +0.79 (100 pA)
   * - fast_hot, low
     - +0.178
     - 0.00000
     - +0.655
     - +0.24 (1 nA)

Every gain error and linearity is met. The model is linear by construction over these
ranges, so its linearity only shows that the sweep and the fit agree. The worst point
mostly lies at the least light of a mode, where the fitted offset out of S weighs most.

Dark residual
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 C
     - 10 C
     - 20 C
     - 30 C
     - 40 C
     - 50 C
     - 60 C
     - 70 C
     - Worst, pA (model)
   * - typical
     - -0.37
     - -0.37
     - -0.37
     - -0.37
     - -0.37
     - -0.37
     - -0.37
     - -0.38
     - -0.376 at 70 C
   * - slow_cold
     - -0.80
     - -0.80
     - -0.80
     - -0.80
     - -0.80
     - -0.80
     - -0.80
     - -0.81
     - -0.807 at 70 C
   * - slow_hot
     - -0.44
     - -0.44
     - -0.44
     - -0.44
     - -0.44
     - -0.44
     - -0.44
     - -0.44
     - -0.442 at 70 C
   * - fast_hot
     - +2.33
     - +2.33
     - +2.33
     - +2.33
     - +2.33
     - +2.33
     - +2.33
     - +2.32
     - +2.329 at 0 C

The residual is met everywhere, and it is flat: it moves by under 0.01 pA over 0 to 70 C
at each corner. The model subtracts the two cathode currents exactly, and both cathodes
sit within 10 uV of each other, so the dark law cancels at every temperature. What the
transistors add with temperature (gate-induced drain leakage and junction leakage at the
hot corners) is not in the model; the dark bench reads the transistors at 70 C only.

Light sequence
--------------

Time to 1 % after each change, ms (model):

.. list-table::
   :header-rows: 1

   * - Change
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - wake into high
     - 6.07
     - 6.07
     - 6.07
     - 6.06
   * - high to medium, skewed
     - 0.34
     - 0.34
     - 0.34
     - 0.34
   * - medium to low
     - 0.34
     - 0.34
     - 0.34
     - 0.34
   * - low to high
     - 0.23
     - 0.23
     - 0.23
     - 0.23
   * - light 1 to 10 nA
     - 0.55
     - 0.55
     - 0.55
     - 0.55
   * - light 10 to 1 nA
     - 3.06 (miss)
     - 3.06 (miss)
     - 3.06 (miss)
     - 3.06 (miss)
   * - into the dark
     - 18.2 (miss)
     - 18.2 (miss)
     - 18.2 (miss)
     - 18.2 (miss)
   * - dark to 1 nA
     - 4.92 (miss)
     - 4.93 (miss)
     - 4.93 (miss)
     - 4.91 (miss)

Settled input-referred error after each change, pA (model):

.. list-table::
   :header-rows: 1

   * - Level
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - high, 1 nA, after the wake
     - -0.42
     - -0.85
     - -0.49
     - +2.28
   * - medium, 1 nA
     - -0.24
     - -0.53
     - -0.46
     - +2.04
   * - low, 1 nA
     - +0.28
     - -0.07
     - +0.03
     - +2.44
   * - high, 1 nA
     - -0.37
     - -0.80
     - -0.44
     - +2.32
   * - high, 10 nA
     - -4.31
     - -7.35
     - -4.64
     - +17.36
   * - high, 1 nA, after 10 nA
     - -0.37
     - -0.80
     - -0.44
     - +2.33
   * - high, dark, after 30 ms
     - +4.85
     - +4.73
     - +4.84
     - +5.34
   * - high, 1 nA, after the dark
     - -0.38
     - -0.81
     - -0.45
     - +2.32

Every settled error is met. The dark level is the output 30 ms into the dark, still
falling towards its level with the keep-alive alone (under 1 pA), not a final value.

Misses
------

Three cases miss at every corner, all in the sequence and all against the 1 ms of the
``settling`` row, which itself judges only the rise from 1 to 10 nA (0.55 ms here):

.. list-table::
   :header-rows: 1

   * - Case
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - time to 1 % after light 10 to 1 nA, ms (model)
     - 3.06
     - 3.06
     - 3.06
     - 3.06
   * - time to 1 % into the dark, ms (model)
     - 18.2
     - 18.2
     - 18.2
     - 18.2
   * - time to 1 % from the dark to 1 nA, ms (model)
     - 4.92
     - 4.93
     - 4.93
     - 4.91

The model's S pole has a time constant inversely proportional to the current in S, set
against the step bench at typical (10 to 1 nA in 3.07 ms on the model, 3.04 ms on the
transistors). A falling step therefore settles at the pace of its final current: from
10 to 1 nA in about 3 ms, and into the dark, where S carries only the 50 pA keep-alive,
in about 18 ms. Out of the dark S starts from the keep-alive and takes about 5 ms; the
transistors' system bench reads 5.35 ms from dark to light at typical. These misses are
the circuit's behaviour as far as the model carries it, not faults of the model, and the
poles are the same at every corner because they are not fitted.

The sequence also showed a fault in the model, now fixed: the skewed change from high to
medium gain powered the model down for a microsecond, and it took 3.67 ms to settle
(design notes, Model powered down by a skewed mode change). The figures above are from the
fixed model.

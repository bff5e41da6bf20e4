Drawn core
==========

The core (cav_core: both mirror chains, node S and the three drain equalisers) is drawn
by ``layout/cav_core.py``, which ``make layout`` runs in KLayout. It writes
``build/layout/cav_core.gds`` and the picture below. The script holds a device table
(nets, well, finger size and finger count of each schematic device) and a placement table
of rows; a size or a net changes in one line of the device table.

.. image:: img/cav_core_layout.png

How it is drawn
---------------

Every transistor is split into single-finger units of the kit's pmosHV and nmosHV cells at
the schematic's finger size; LVS merges the parallel units again. Units stand in rows with
their actives 1 um apart. Source, drain and gate leave each unit on Metal1 strips into a
channel below the row, where every net of the row has one horizontal Metal2 track. A net
that two rows share, and every port, has a vertical Metal3 spine left of the rows, and
each port is labelled once on its spine. Each row, or each well in a row, has a tap strip
along its top (ntap1 in a well, ptap1 on the substrate) that comes down on one strip at
the group's left, so no active lies more than about 11 um from its tie. Rows of PMOS on
VDD share one NWell; the four PMOS on their own wells (XMMLC on BL, XMMDC on BD, XMKO1 on
KO1, XMKD1 on KD1) stand in one row, 8 um apart, each well tied to its source. The three
5.8 pF MIM capacitors stand beside the NMOS rows, with their plates brought down on
Metal5 and TopMetal1 tabs onto the tracks of the row below them. One ThickGateOx layer
covers the whole core.

.. list-table::
   :header-rows: 1

   * - Rows
     - Devices
     - Arrangement
   * - 4
     - light and dark P mirrors, XMML1/2, XMMD1/2, 22 units each
     - four rows s, s', s' reversed, s reversed, so each device's centroid is the array's centre; a dummy at each row end
   * - 5
     - dark N flip, XMNI1-5 and XMNO1-5, 6 units each
     - one stack level a row, ABBA ABBA ABBA with end dummies
   * - 8
     - pedestal reference XMPR, sinks XMPL and XMPD, keep-alive XMKN
     - one stack level a row: reference units around the keep-alive, light and dark sinks symmetric about it and swapped on alternate rows, end dummies
   * - 2 + 2 + 2
     - input pairs of the equalisers A, B (NMOS) and C (PMOS), 7 units a side
     - a 2 x 7 checkerboard: each column holds one unit of each side, end dummies
   * - 1
     - IB diodes, tails, keep-alive PMOS (the output unit among the five diode units)
     - with dummies
   * - 1
     - followers, cathode and IBPED clamps, the S cascode XMNOC
     - the two followers at the row ends
   * - 1 + 1
     - tails of equalisers A and B with the NMOS loads of C; PMOS loads of A and B
     - C's loads 1A 2A 2B 1B; dummies at the ends
   * - 1
     - the four own-well PMOS
     - one well each

The tables above use the schematic's device names; in the script the cav_chains prefix
is dropped and the equaliser devices carry A, B or C in front.

Results
-------

The core has its own configuration, ``signoff/core.toml`` (kind analog), run whole with
``signoff run signoff/core.toml``; it signs off (SIGNOFF PASS) with these figures.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc, kit deck
     - no violation
     - 10 s on eight cores, 67 s on one
   * - lvs
     - 121 devices and 16 ports match
     - 4 to 10 s
   * - pex
     - 6508 fF of wiring, capacitance only
     - 3 to 10 s
   * - area
     - 315 x 565 um, 178,140 um2
     - 
   * - layout fault
     - caught by lvs (see below)
     - 7 s

Its row is the subtraction error at S (``bench/core_sub.sp``): the current that leaves S
into the x10 stage, less 1 nA of light and less the 50 pA keep-alive that the output
array returns, with 500 pA of dark current on both cathodes at 70 C. The cathode loops
are the cav_ota schematics, S is loaded by the cav_x10 schematic, and IBEQ, IBPED, IBOL,
IBOD and IBLS come through kit transistor mirrors at the values cav_bias gives. The
specification allows 50 pA at the input for the whole residual, mean +/- 3 sigma. We give
the core's systematic error 10 pA of it, a fifth, and leave 40 pA for the mismatch spread
(about 30 pA at 3 sigma in the dark bench) and the stages after S.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow_cold
     - slow_hot
     - fast_hot
   * - sub_error, pA
     - within 10
     - 0.67
     - 0.32
     - 0.32
     - 1.93
   * - sub_gmin, pA
     - at most 1
     - 0.0021
     - 0.0025
     - 0.0025
     - 0.0002

All at 70 C, as the row sets; slow_cold is therefore run at 3.0 V and 70 C.

The dark bench of ``signoff/cavlume.toml``, which now simulates the extracted core, gives
at typical and 70 C a residual of -0.36 pA and a cathode difference of -0.0004 mV with no
mismatch, and with its 30 samples a residual from -30.8 to +35.7 pA (mean +/- 3 sigma,
sigma 11.1 pA) and a cathode match from -5.1 to +6.4 mV (``signoff sim
signoff/cavlume.toml dark --corner typical``). Both rows hold.

Own wells to the substrate
--------------------------

The junction of an own NWell to the substrate is neither extracted nor modelled. The core
bench estimates it with the kit's NWell and buried-layer diode (ddnwpsub) at each well's
drawn size, with the well at VDD, which is 0.3 to 1 V above where the wells sit. At
fast_hot (3.6 V, 70 C):

.. list-table::
   :header-rows: 1

   * - Well
     - Size, um
     - Leakage, pA
     - Capacitance, fF
   * - BL (XMMLC)
     - 6.8 x 13.2
     - 0.57
     - 16
   * - BD (XMMDC)
     - 4.1 x 5.2
     - 0.26
     - 9
   * - KO1 (XMKO1)
     - 13.1 x 4.2
     - 0.47
     - 14
   * - KD1 (XMKD1)
     - 59.8 x 4.2
     - 1.67
     - 45

The BL leak takes 0.57 pA from the light copy, the BD leak 0.26 pA from the dark copy,
and the keep-alive loses 0.47 pA at KO1 and gains about a fifth of 1.67 pA at KD1, so S
moves by about -0.45 pA, under a twentieth of the core's 10 pA. The capacitances are small
against the wiring already on these nodes (BL 350 fF).

Layout fault
------------

``tests/faults/core_cascode_well_vdd.patch`` writes VDD into the well column of XMMLC in
the device table, which ties the light cascode's well to VDD instead of BL. LVS then finds
a PMOS body on VDD and fails; ``signoff run signoff/core.toml`` rebuilds the layout with
``make layout`` and checks that it does.

The dark-sign fault of ``signoff/cavlume.toml`` used to patch the schematic of cav_chains.
Once the core is simulated from its extraction, such a patch no longer reaches the
simulation: with XMMDC's drain moved onto S in the schematic, the system bench still met
function_typical. The same slip is now planted in the device table of the layout script
(``tests/faults/dark_sign_swapped.patch``, rebuilt with ``make layout``). An extraction
that fails LVS keeps no schematic names for the core's inner nets, so a bench that sets
starting guesses on them (dark, core_sub) stops with an error there; the system bench,
which sets none, is the one that judges this fault. On a copy with the patch applied,
``signoff sim signoff/cavlume.toml system --corner typical`` reads 685 pA against the
50 pA of function_typical; the unpatched extraction gave -6.0 pA there.

Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix now
in the design. Runs named here are single benches at one corner, made with
``signoff sim signoff/cavlume.toml BENCH --corner CORNER``, on the schematic.

Fixed-bias input cascode in the chain mirrors
---------------------------------------------
A low-voltage cascode with a fixed gate on the input side cannot span the chain currents
(250 pA to 1 uA, about 0.35 V of V_SG in weak inversion alone): at one end the input
cascode leaves saturation, at the other the mirror device does. We made the mirror input
a plain diode and let the equaliser hold the output drain at the diode voltage, so both
devices see V_DS = V_GS at every current.

Keep-alive returned with the wrong sign
---------------------------------------
The first return sank 500 pA from the array input, which doubled the keep-alive instead
of removing it (IOUT read +5 % at 1 nA in high gain, and 50 nA with no input). The x10
stage already sinks the keep-alive from the array input, so the return must source it.
It is now a PMOS copy into IN from a ten-unit diode on the array rail.

Drain leakage of wide PMOS cascodes
-----------------------------------
At fast_hot the dark-chain cascode (80 um wide, drain at 0.26 V, well at 3.6 V) added
245 pA to the N flip input, and the light cascode 30 pA to S, so the residual read
-215 pA. The kit's hv PMOS drain leaks about 8 pA per um of width at 3.6 V of reverse bias
and 70 C. Cascodes facing low nodes are now narrow (2 um in the dark chain, 20 um in the
light chain, 40 um in each array segment).

Keep-alive from a narrow device
-------------------------------
A keep-alive sink one fifth as wide as a pedestal sink gave 42 pA instead of 50 pA, a
systematic 8 pA at the input against the 500 pA return. It is now one full pedestal-sink
stack (250 pA) into a 5:1 mirror of equal PMOS units.

Operating point from zero
-------------------------
Newton from zero, and the transient operating point behind it, settle into the state in
which every cathode loop is off (cathodes near 0 V, follower gates at VSS). The benches
that start in a gain mode include ``bench/cav_nodeset.spice``, which gives the working
level of about fifteen nodes; the whole IP then converges in about 2 s.

Level-shift loop margin
-----------------------
Node S integrates the difference current, and the follower into the x10 gates adds a
pole at g_ms / C_G10. With 8 pF on S the loop had 45 degrees at 1 uA of input
(``loops``, typical). S now carries 14 pF, which gives 58 degrees; the follower stays at
1 uA.

Low-gain compression
--------------------
In low gain the output fell 2.3 % short at 10 uA (linearity 1.3 % of full scale,
``transfer``, typical). The array units (W/L 2) had 1.55 V of V_SG and 0.16 V of V_SD at
10 uA, and the x10 units were left 0.21 V of V_DS by the shared 0.87 V cascode bias. The
array units are now W/L 15 with W/L 80 cascodes, and the x10 cascodes take their gate
from a diode stacked on the follower's bias diode, about 1.2 V. Linearity is now 0.008 %.

Time steps that collapse
------------------------
Transients stopped with "timestep too small" at the GS edges (on the mode decode's input
inverter) and at wake-up (on the photodiode junction). The kit's rppd in the bench IBIAS
source did the same. We set chgtol = 1e-17 and rshunt = 1e15 (1 fA per volt on each node,
well under the picoamperes that matter) in the sign-off options, keep Gear integration
with a 2 us step cap, and use a plain resistor in the bench source. Benches that start in
power-down ramp VDD from 0 V with no operating point, since a powered-down IP is held
only by leakage and its operating point often fails.

Node S after power-down
-----------------------
S carries 14 pF and only the difference current, so from its power-down level it took
about 15 ms to come up at 1 nA, and the system bench read almost nothing in high gain.
Held at the follower-gate replica (1.6 V) in the wake window, S started above its working
point, and the x10 input pulled it down only as 1/t: high gain still read 20 % high 10 ms
later. S is now held at VREF in the window, near and mostly just under its working point,
which the difference current reaches in about 2 ms (system, typical: -2.1 pA).

Switching into high gain
------------------------
On a change into high gain the idle x100 gates (about 100 pF, parked at the rail) share
their charge with the array input, and the x10 output then discharges them at ten times
the input current: at 1 nA the output stays near zero for about 4 ms. This is recorded,
not yet fixed; the system bench gives each mode 8 ms or more before it reads the output.

Replica loop too slow on the equaliser
--------------------------------------
The equaliser (1.25 nA tail, 5.8 pF) could not settle the follower-gate replica inside
the 1 ms wake window. cav_bias has its own replica OTA (10 nA tail, 1 pF) and a 600 nA
buffer that is on only in the window.

Bench control blocks
--------------------
A vector made with ``let`` belongs to the plot of the analysis before it, so it is gone
after the next analysis; values carried across analyses are kept with ``set``. The
cathode OTAs have their dominant pole near 1 mHz, so the loops bench sweeps from 1 uHz
for the phase at the start of the sweep to be that of a single integrator's flat part.

Loops bench with no light
-------------------------
At slow_cold the operating point with no light at all failed in every form ngspice tries,
and each of the 24 AC runs tried it again, so the bench ran for over 25 minutes. The least
current is now 10 pA of light (the least input of high gain) on top of dark current and
pedestal, and the operating point converges at every corner.

Loops bench wired by hand
-------------------------
The loops bench carried its own copy of the cav_top and cav_core wiring, with a probe
in each loop. The copy had already drifted: it lacked the wire loads of the chain drains,
the IBEQ line, IOUT, VREF and the bias lines, and the precharge of S had to be added to
both by hand. The bench now instantiates ``cav_top_open``, which ``python3 -m
cavlume.loopnet`` generates from spice/ by flattening cav_core into cav_top and moving
each loop's driving pin onto a net of its own; the surroundings come from the same
``cav_surround`` as every other bench's fixture. A pytest case fails while the committed
netlist is stale. With the missing loads in place the least margin moved from 60.465 to
60.463 degrees at typical and from 57.217 to 57.214 degrees at fast_hot (``loops``).

Step bench at slow_cold
-----------------------
The step bench takes 23 minutes at slow_cold, against about 2 minutes at the other
corners, and its output is still outside the 1 % band at the end of the 4 ms window
(row ``settling``, open). This one run sets the length of CI (32 to 35 minutes in our
clean-clone runs, over the 30-minute aim). The cause of the slow cold step has not been
traced yet, and it is not fixed.

Equaliser A at its floor
------------------------
At slow_cold and slow_hot in low gain at 1 uA the light cascode, with its well on VDD and
about 0.6 V of V_SB, needed 1.01 V and 0.91 V of V_SG, while equaliser A cannot bring its
output below its own tail, 0.89 to 0.93 V under the mirror diode. The stack was 80 mV and
22 mV short, eq A had a loop gain of 0.06 and 0.33, and the loops bench found no crossing
(``loops``, slow_cold and slow_hot). The chain cascodes now sit in their own wells on their
sources. The loops bench prints eq A's distance from its floor (the tail node) at 1 uA and
from its ceiling (VDD) at the least current, and each loop's low-frequency gain; a loop with
a gain under 10 reports a margin of 0 degrees, so that row ``phase_margin`` fails on it.

Wake-up at the cold corner
--------------------------
At slow_cold the output took more than 16 ms to come within 1 % after power-down
(``system``, slow_cold, schematic). Every chain node started far from its working level and
was charged by the chain current itself: the dark mirror drain from about 1.0 V, the N flip
diode (4.9 pF) from 0.05 V and its output drain from 2.0 V, all by the 250 pA of the dark
chain, while the equalisers slewed from their rails at 0.2 V/ms and the pedestal line charged
5 pF of sink gates from 1 nA. A replica of GA, GB or GC at a fixed current cannot know the
light, and a slewing equaliser steals C dV/dt from the chain it serves (about 0.15 nA from
the dark chain at 0.2 V/ms).

At the rising edge of PDB a 2 pF capacitor kicks a node that a 5 nA sink then ramps down,
which makes a boost pulse of about 0.5 ms. In the pulse cav_bias adds 100 nA to IBPED, so
that each chain carries about 25 nA, and gives the equalisers 41 times their tail; each
equaliser then finds the working level of its own chain, so the live loops restore GA, GB and
GC, and every chain node is charged within about 0.3 ms. The equalisers keep twice their
tail until the hold window ends. S is held at IBLS, the x10 cascode bias, instead of at VREF:
its two diodes at the follower's current density follow S's own level and sit about 0.15 V
above S at 1 nA, so S settles from above. GA and GB rest at VSS in power-down, so that both
P cascodes conduct from the start.

Two forms failed on the operating point first. A replica of S of its own (a follower copy
over an x10 input unit, fed from the 10 nA line), and a boost gated from the hold timer,
each made Newton miss the working point at typical and slow_cold (``loops``, op); the
pulse leaves the boost firmly off in DC, and the loops bench gives the wake logic starting
guesses.

The output now comes within 1 % of its final value 5.57 ms after leaving power-down at
typical, 5.63 ms at slow_cold, 5.52 ms at slow_hot and 4.71 ms at fast_hot (``system``,
schematic), against 12.0 ms, more than 16 ms, 9.1 ms and 6.8 ms before; the first form, with
its own S replica, gave 5.53 ms at slow_cold. The 5 ms target is still missed at typical and
at both slow corners. What remains is the
relaxation of the dark chain from the boost: the dark mirror diode and then the N flip diode,
each with its own C n U_T / I (about 0.6 ms and 0.5 ms at 340 pA, typical), followed by S and
the array input, so that the output dips about 4 % below its final value 4 ms after the edge
and takes another 1.5 ms to come back. The followers also carry about twice their final
current until the window ends, which holds the dark mirror diode off its level; the cause
has not been found yet.

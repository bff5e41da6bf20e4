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

Gate-induced drain leakage of wide PMOS cascodes
------------------------------------------------
At fast_hot the dark-chain cascode (80 um wide, drain at 0.26 V, well at 3.6 V) added
245 pA to the N flip input, and the light cascode 30 pA to S, so the residual read
-215 pA. The kit's hv PMOS leaks by gate-induced drain leakage (GIDL), about 8 pA per um
of width at 70 C when its gate and its well both sit about 3 V or more above its drain;
the junction part is only about 0.1 pA per um. Cascodes facing low nodes are now narrow
(2 um in the dark chain, 20 um in the light chain, 40 um for the shared array cascode), and the chain cascodes sit in their
own wells tied to their sources, which removes the well part.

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
source did the same. We set chgtol = 1e-17 in the sign-off options, keep Gear integration
with a 2 us step cap, and use a plain resistor in the bench source (no rshunt is set).
That chgtol later stalled the hot corners (see System bench run time); the options now
carry chgtol = 1e-15. Benches that start in power-down ramp VDD from 0 V with no operating
point, since a powered-down IP is held only by leakage and its operating point often
fails.

Node S after power-down
-----------------------
S carries 14 pF and only the difference current, so from its power-down level it took
about 15 ms to come up at 1 nA, and the system bench read almost nothing in high gain.
Held at the follower-gate replica (1.6 V) in the wake window, S started above its working
point, and the x10 input pulled it down only as 1/t: high gain still read 20 % high 10 ms
later. S is now held at VREF in the window, near and mostly just under its working point,
which the difference current reaches in about 2 ms (system, typical: -2.1 pA).

Idle array units
----------------
At fast_hot (``block_path``) IOUT carried 896 pA in low gain in the dark, and the IP drew
98 nA in power-down (``power``), on the schematic. Both were gate-induced drain leakage of
idle PMOS: the idle x100 and x10 cascodes (gate and well at 3.6 V, drain at IOUT) gave
341 pA each, and in power-down the idle units (gates at the floating rail, drains steered
to VSS) drew 93 nA. Holding the idle drains at the rail does not help, because that drain
is the idle cascode's source and the cascode then holds off the whole supply.

The segments are now selected at their unit gates only. Every unit drain sits on one
shared node (SH), which reaches IOUT through a single cascode in its own well, so no idle
device faces IOUT. The array rail is the drain of a diode-connected header with a 50 nA
standing current, 0.30 V (fast_hot) to 0.54 V (slow_cold) under VDD, and idle gates are
parked at VDD, so an idle unit sits 0.3 V beyond cut-off with its drain about 1 V under
its gate. The cascode gate (VCA) hangs from the rail, so the unit drains keep their room
wherever the rail sits. In power-down the header opens, and the rail, the gate lines, SH,
VCA and IN are clamped to VSS. ``power`` at fast_hot now reads 1.8 nA.

What remains at IOUT is the drain junction of all 111 units, which face SH in every mode:
about 0.025 pA per um of width at 0.9 V and 70 C, 130 pA for the x100 segment alone.
``block_out`` reads 155 pA in low gain and 139 pA in high gain at fast_hot (123 pA and
114 pA at slow_hot), against a budget of 100 pA at the output; in low gain that is 16 pA
at the input. The sizings tried were units of W/L 15 (100 um wide, twice the junction,
about 230 pA estimated); units of W/L 3.85 with a two-diode cascode bias, where the body
effect of the upper diode set VCA 2.2 V under the rail and SH fell until unit GIDL carried
3.5 nA; a single bias diode of W/L 0.015 (199 pA); the present W/L 0.03 (155 pA); and
W/L 0.1, which reached 128 pA but left the units 0.2 V of drain room at full scale and a
0.85 % low-gain ratio error at fast_hot. A smaller drain voltage in the dark needs a
cascode bias that follows the array input, which is not built.

Released gate line lifts the rail
---------------------------------
In the mode-entry transient of ``block_out`` at typical (10 nA into the array input, the
x10 output at 1 nA of light), releasing the x100 line from the array input to VDD lifted the rail to 3.63 V, above
VDD, through the 100 pF of gate to well, and the selected segment carried the charge
into IOUT. The header only sources current. The entry buffer now runs from the rail, so
its 1 to 2 uA tail sinks that charge during the window, and the idle pull-ups are weak
(about 100 us for the x100 line). The rail now stays within 0.3 V of its level.

Switching into high gain
------------------------
On a change into high gain the idle x100 gates (about 100 pF, parked away from the array
input level) shared their charge with the array input, and only the x10 output (10 nA at
1 nA of light) brought them back: the output stayed near zero for about 3.5 ms at
typical. Each segment now has an entry window. A 1 pF capacitor is precharged while the
segment is idle and discharged by 5 nA from the IBKA line once it is selected, which
gives about 0.4 ms. During the window the new gate line is driven by a follower of the
array input, a five-transistor buffer that is enabled only while any window is open, and
the line joins the array input when the window closes. Wake-up is covered too, since
every select line is low in power-down. With a 0.2 uA tail the buffer had not finished
(the line was 0.2 V above the input at the close, 2 ms more to 1 %), so the tail is
about 1 uA. In ``block_out`` the output is within 1 % 0.91 ms after a change into high
gain at typical.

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
The step bench took 23 minutes at slow_cold, against about 2 minutes at the other
corners, and its output was still outside the 1 % band at the end of the 4 ms window.
This one run set the length of CI (32 to 35 minutes in our clean-clone runs, over the
30-minute aim). The cause was the operating point (next entries but one): the transient
fallback started the run at the beginning of a wake-up.

Bench bias source on a fixed rail
---------------------------------
The bench IBIAS source had its reference diode on a fixed rail and its output device on
VDD, so a 100 mV supply step raised the bias from 1.0 to 2.2 uA and the supply bench read
58.5 % at typical. A current reference follows its own supply, so the bench rail now
follows VDD (a unity follower in the bench, outside the IP), and its reference current
still stays out of I(VDD). The supply bench now reads 6.36 % at typical and 6.98 % at
slow_cold, and a 10 % IBIAS step alone moves the output by 5.38 % at its peak and by
0.03 % after 5 ms (``supply``, typical and slow_cold, schematic). Both are short spikes
during the edge, so the stretch row stays open.

Operating points at slow_cold
-----------------------------
At slow_cold Newton missed the working point from the typical-centred guesses, ngspice
fell back to its transient operating point, which for this IP is the start of a wake-up,
and the step bench spent 23 minutes replaying it with no figure worth reading. Every
bench that solves an operating point now turns that fallback off (``optran 1 1 1 0 10u
0``) and prints no figure unless both cathodes sit within 50 mV of VREF. The starting
guesses cover every node and follow the supply: ``make nodesets`` runs the op_guess bench
at slow_cold, typical and fast_hot and writes bench/cav_nodeset.spice and its copy for
the loops bench, one ``.if`` branch on {vdd} a supply. The values are plain numbers,
because ngspice fails a deck on a ``.nodeset`` expression that names a missing node (as
the core's inner nodes are when a planted layout fault breaks LVS), where it only warns
on a plain value. From those guesses Newton
converges in about 2 s at the corner they came from and about 7 s at the other
temperature, against 26 to 45 s of gmin stepping before. The step bench then settles in
0.588 ms at slow_cold (``step``, slow_cold, schematic).

The step_range bench starts at 1 nA with the 4 pF diode, and from the guesses of the least
input Newton found no point there at typical, not even by gmin or source stepping, though a
DC sweep of the light from 10 pA reaches it in a few seconds. So ``make nodesets`` also runs
the op_guess_range bench, which makes that sweep from the guesses just written, and writes
its last point to bench/cav_nodeset_range.spice; from there Newton converges at once.
At slow_hot Newton misses the point from the slow_cold guesses as well, so the 3.0 V branch
of that file is split on the parameter guess_temp, which the step_range bench sets to its
own temperature (``alterparam`` and ``reset``, since a netlist ``.if`` cannot see the
temperature). Its hot half comes from the op_guess_range_hot bench, a sweep of the
temperature from 0 to 70 C at 1 nA that starts from the slow_cold half.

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

A node preset to VDD in power-down is let go when PD falls, and a 5 nA sink ramps it down
over 2 pF, so that a boost lasts about 0.8 ms into the wake-up (see "Boost node below VSS
at power-down entry" for why it is preset). In the boost cav_bias adds 100 nA to IBPED, so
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

System bench run time
---------------------
With the entry logic and the medium to high change (79 ms simulated) the system bench
took 13 minutes at typical and 14.5 minutes at fast_hot with a 2 us step cap. Its cap is
now 10 us. The run then takes 9.5 minutes at typical and 10 at fast_hot, the function
figure at fast_hot moved from 18.1 to 14.8 pA (the array bias changed between the two
runs) and every recorded time by under 0.02 ms. This is still above the 8-minute aim.

With the extracted core and the wake-up boost merged in, a full CI run took 22 minutes
for the system bench at typical and slow_cold, and the hot corners did not finish within
signoff's 30-minute time-out. About 2,000 to 3,000 time steps follow each GS edge and
about 10,000 the wake-up; between events the 10 us cap sets the pace. A 50 us cap, and
separately trtol = 7, both stopped the run with "timestep too small" on a photodiode
junction at a GS edge (``system``, typical), so both stay as they were. The schedule now
has one mode change fewer each way (high, medium with the skewed change, high, low, high,
then dark and light; 49 ms instead of 79 ms), and the tight rerun covers the wake-up and
the first high-gain reading (11 ms instead of 32 ms). The run then takes 11 minutes at
typical (``system``, typical, with three other runs on the machine) and about 16 minutes
at typical and slow_cold in a full CI run, but slow_hot and fast_hot still ran for more
than 35 minutes there.

The hot corners did not run slowly: they stalled. Rerun by hand at fast_hot, the transient
reached 1.1208 ms, just after GS1 rises, with both cathodes coming up from 0 V through
about 0.09 V, and then cycled between steps of 1e-14 and 4e-14 s with no node moving by
more than microvolts; after 90 minutes it had not gone further. Copies of the deck run to
1.14 ms showed the cause: with chgtol = 1e-17 the truncation error of the photodiode's kit
junction at 70 C (the 52 um square dantenna) is never met, while chgtol = 1e-15,
trapezoidal integration, reltol = 1e-3, or a plain 2 pF capacitor in place of the junction
each let the run through. The junction capacitance is part of the bench photodiode, so we
kept it and set chgtol = 1e-15 in both configurations. The tight rerun of the system bench
(gmin and abstol at 1e-17) then stalled the same way at slow_cold between 2 and 3 ms with
chgtol = 1e-15, and at the hot corners with 1e-17, and ran at every corner with 1e-16
(copies of the rerun alone, 11 ms, 179 to 240 s), which the bench now sets for that rerun.
Run by hand with chgtol = 1e-15 throughout, the whole system bench took 496 s at typical,
438 s at slow_hot and 442 s at fast_hot; with the rerun at 1e-16 it took 631 s at
slow_cold by hand, and 644 to 753 s per corner in the CI run of 7a0f467, which took 21 min
45 s in all (19 min 09 s for the CI run of 48bceac). The figures at typical did not move
(function 1.41 pA, PD skew 1.5 mV), and function and pd_skew are now read and met at
slow_hot and fast_hot (10.3 and 13.9 pA; 1.6 and 1.7 mV). The bench runs with schematic
blocks around the extracted core throughout.

We then split the whole-circuit run into three benches that CI runs side by side. The wake
bench starts in power-down, wakes into high gain at 1 ms, takes the function_after_wake
reading and goes back to 00 at 11 ms (11.6 ms in all). The system bench starts from an
operating point in high gain and runs the mode changes (high, medium, high, low, high;
21 ms), with the tight rerun kept to its first millisecond. The relight bench goes from
1 nA into the dark and back in high gain (19 ms). Run one at a time with ``signoff sim``
at typical on the extracted core, they took 180 s, 147 s and 31 s of CPU time.

Glitches at the GS edges
------------------------
The wake and system benches print a table of each GS edge: the modes, the highest, lowest
and final IOUT, the charge above the final value and the time to 1 % (into power-down, 1 %
of the level before the edge, since the final level is near zero). The post also writes it
to ``glitch_table.txt`` in the run folder. At typical on the extracted core (CI run of
86dd7ff):

===========  =======  ======  ======  =========  ===========  ==========  ===========  ===========
Edge         At (ms)  From    To      Peak (uA)  Lowest (uA)  Final (uA)  Charge (pC)  To 1 % (ms)
===========  =======  ======  ======  =========  ===========  ==========  ===========  ===========
wake_high    1        off     high    1.003      -0.0088      1.003       0.09         6.29
high_off     11       high    off     2.735      -0.00024     0.000       2.69         0.011
high_medium  1        high    medium  1.389      0.0073       0.100       1.74         0.49
medium_high  6        medium  high    1.000      -0.000017    1.000       0.0006       1.58
high_low     11       high    low     1.908      0.0003       0.010       2.75         0.68
low_high     16       low     high    1.000      -0.000016    1.000       0.0006       1.58
===========  =======  ======  ======  =========  ===========  ==========  ===========  ===========

The first two rows are from the wake bench, the others from the system bench. Before the
mends below, the same table read 24 uA and -0.20 uA into power-down, -75 nA at wake-up
and -3.5 nA from low to high gain. What is left below zero comes from charge coupled into
IOUT while no segment carries current: at the end of the entry delay the select edges give
-8.8 nA for a few nanoseconds before the entering x100 segment lifts IOUT; on a change
into high gain the shared drain falls slowly while the x100 line is driven down (-17 pA);
and into power-down the shared drain falls through its clamp (-0.24 nA). The peak and
charge rows hold at every edge and corner; the three rows of the lowest IOUT are listed in
signoff/pending.

Mode-change stress
------------------
The stress bench draws its GS sequence from seed 1729 (``cavlume/stress.py``; the tenth
draw of that seed is the first that covers every case). The supply ramps up in power-down,
the IP wakes into high gain at 1 ms and holds there for 12 ms to give the reference level.
GS2 then toggles between high and low gain ten times, every 50 us, the case that once
stopped the transient. The 16 drawn changes follow from 13.5 ms. Their holds run from
10.2 us to 907 us, drawn log-uniform over 10 us to 1 ms, apart from one 00 of 3.1 us,
shorter than the power-down entry. The last change, medium to high at 17.21 ms, is held for
10 ms. Each code is entered four times. The 00 codes last 3.1, 29.4, 205 and 616 us, so the
IP powers down three times and wakes at 13.55 ms into low, at 13.81 ms into low and at
15.60 ms into medium; every change after a wake-up, the last one included, comes inside
the entry delay of about 3.5 ms. Besides the burst, seven gain codes are left before the
array's 0.3 ms entry window is over, from 10.2 us (low) to 198 us (medium). Eight changes
move both bits: three together (01 to 10, 00 to 11, and the last, 10 to 01), three with GS2
first by 0.529, 0.672 and 0.896 us, and two with GS1 first by 0.029 and 0.068 us. In the
CI run of 86dd7ff the run reaches its end at every corner (27.22 ms), PD stays within
0.05 mV outside the windows after 00, and the output ends within 0.031 % of its reference;
it is within 1 % 3.6 to 5.2 ms after the last change. In a run at typical at a2e23dc
(``signoff sim``), IOUT dipped to about -28 nA where power-down is entered during a
wake-up (13.612 and 14.994 ms), and peaked at 2.31 uA where it is entered 35 us after a
change from 01 to 10.

Stall at the end of the entry delay
-----------------------------------
With the entry delay built, a wake-up into high gain at typical stopped with "timestep too
small" at 4.195 ms, on node ``hn`` of the cav_bias decode, the moment the entry timer's
Schmitt trigger flipped; with trapezoidal integration it stopped at 1.697 ms on GS2 at the
end of the hold window. The decode and Schmitt nets carried no capacitance of their own,
so each flip was a step of a node with only gate overlap on it. The schematics now carry
estimated wire loads on every logic net of cav_bias and cav_out (5 fF) and on the GS pins
(20 fF), as the specification asks of every schematic. The same wake-up then ran to its
end (15 ms, 3 min 39 s of CPU at typical), and no bench has stopped early since.

Operating points lost at the timers
-----------------------------------
After the entry delay was built, operating points at 1 nA of light failed (Newton, then
gmin and source stepping) in the step and transfer benches at typical, in the loops bench
at its greatest current at typical and slow_cold, and in the dark bench, while the guesses
came from the least input. Fresh guesses taken at 1 nA mended some benches and broke
others. Tying both timer nodes to VDD through 1 MOhm (a test only) made all of them
converge, so the cause was the timers: once expired, each timer node is held only by its
nanoampere source, some 26 MOhm from VDD, and the Schmitt trigger that reads it is
bistable over its hysteresis. Each timer now has a latch, a PMOS from VDD gated by its
trigger's output, which holds an expired timer at VDD (about 90 kOhm) and loses to the
reset in power-down. The step, step_range and supply benches also hold the entry timer at
VDD with .ic for the transient's operating point, as the system and relight benches do.

Stall at the flip of the entry timer
------------------------------------
The stall at the end of the entry delay came back when the wake-up moved: waking at
0.2 ms or 0.27 ms instead of 0.5 ms, the transient stopped with "timestep too small" at
the entry timer's flip (3.89 and 3.96 ms), naming the photodiode junction, or node HN
with chgtol at 1e-14; with the step capped at 1 us it ran through. The flip is regenerative,
and with 5 fF on each of its nodes it asked for femtosecond steps, in which the cathode
node's Newton tolerance (0.1 mV on 2 pF) outweighed its charge tolerance. A gate of about
0.1 pF (5 x 5 um NMOS) on each node of both Schmitt triggers slows the flip to tens of
nanoseconds; wake-ups at 0.2, 0.27 and 0.35 ms then ran to their end at typical.

Once the wake-up boost was preset instead of kicked, the power bench stopped the same way
at typical, at 8.19 ms as the entry trigger began to flip, naming the dark photodiode
junction: the time step fell from 0.9 us to 2.5e-18 s in one step. The entry trigger's
three nodes now carry about 0.5 pF each (10 x 10 um), which stretches the flip to about
0.25 us, and the power bench runs to its end at every corner.

Step with a 4 pF photodiode
---------------------------
With 4 pF at each cathode the 1 to 10 nA step reached 1 % in 1.11 ms at typical and
1.07 ms at slow_cold (step_range). The output overshot by 1.3 % near 0.87 ms; at 1.1 ms
55 pA of the 101 pA excess at the input was the cathode's recharge current, C_K dV w_u
exp(-w_u t), with a 52 mV dip recovering at about 420 rad/s. That current is largest at
1 ms for w_u near 1000 rad/s, so we made the cathode loop slower rather than faster. We
tried, at typical and slow_cold: 40 pF of compensation (0.97 and 0.92 ms), the OTA tail
halved (0.98 and 0.95 ms; it also puts the folding sinks' mismatch at four times the pair
current), both together (0.66 ms at typical), and 50 pF (0.66 and 0.63 ms). The 0.66 and
0.63 ms were read against the output's level 14 ms after the step, which the recharge tail
still lifts a little; the overshoot lies within a few hundredths of a percent of the 1 %
band, so against the DC level at 10 nA the step takes close to 1 ms at typical. The OTA now
has 50 pF (a 185 um square MIM), unity gain near 250 rad/s. The wake-up into high gain
took 6.29 ms instead of 6.06 ms to 1 % (wake, typical), and its reading still holds
(2.8 pA).

Gap at a change into high gain
------------------------------
On a change into high gain the departing x10 or x1 line goes to VDD within microseconds,
while the entering x100 line needs about 40 us (75 us at slow_cold) to come down from VDD
to the rail before its segment conducts. In that gap no segment carries current, and the
shared drain's slow fall takes IOUT 17 pA below zero (system, typical). We tried letting
the released x10 and x1 lines rise through pull-ups limited to 20 nA and 0.3 nA from a
5 nA bias diode on VDD, so that the departing current fades over tens of microseconds. The
lowest IOUT after a change into high gain went to +6 pA (low to high) and +1 nA (medium to
high) at typical, but stayed at -12 pA at slow_cold, where the x1 current was gone after
about 20 us, faster than its pull-up alone would lift the line (not traced); 2 pF more on
the x1 line made it -20 pA. The first cut of that bias also pulled its node to VSS in
power-down, through the bias diode, and drew 7.99 uA there at fast_hot.

With the limited pull-ups we also left the shared drain SH free in power-down. Its clamp
to VSS gives the open header's leakage a path through the idle units, 39.5 nA of
power-down current at fast_hot against 2.9 nA without it, and its fall reaches IOUT at the
edge into power-down (-0.24 nA; +7 pA at typical without it). Without the clamp, though,
Newton found no operating point in the loops bench at every corner and in the model
bench's compliance sweep at slow_cold, and with or without it the stress bench stopped
with "timestep too small" at the light photodiode's junction at slow_cold, 13.6 ms and
15.0 ms in, where power-down is entered during a wake-up. Putting the clamp back mended
the model bench and lost the loops bench at typical. We withdrew both changes: the array
is as in the CI run of d13e4e5, whose benches all converge and run to their end, and the
rows of the lowest IOUT stay open.

Supply ramp with GS at 00
-------------------------
The wake bench ramps VDD from 0 V in 10 us with GS at 00. PD asserts only after 00 has
lasted about 10 us, so the IP is awake for the first 17 us, and IOUT peaks at about
2.8 uA for a few microseconds when PD then asserts (wake, typical; the spike at the start
of the wake-up plot). No row reads it, since the rows judge GS edges from a powered IP,
and we have not built a power-on reset: it stays an observation.

Entry buffer running while awake
--------------------------------
To stop the buffer's tail from stepping the rail at each mode change we tried running it
whenever the IP is awake. The operating point at 1 nA then failed (Newton) at typical and
slow_cold, since the buffer's idle output has no defined level with no line attached. The
buffer is again enabled only inside an entry window (EN, a NAND of the three window
complements), and the rail steps are handled at the rail itself (next entry).

Array rail on wire loads alone
------------------------------
Each select edge moved the whole rail domain (VDDA, SH, the array input and the selected
line) by up to 0.24 V, and IOUT went 0.13 uA below zero for about 10 ns at each entry into
high gain: SH reaches IOUT through the shared cascode. The rail carried only wire loads,
while the array's wells sit on it. The kit models no NWell junction, so the well's
capacitance to the substrate (about 0.1 mm2 at 0.07 fF/um2, 7 pF) is now entered by hand
on VDDA; the dip fell to 3.4 nA.

Rail pulled to VSS in power-down
--------------------------------
With the rail at VSS in power-down and the idle lines at VDD, two things happened on the
transistors at typical. At wake-up the header brought the rail up in a few nanoseconds and
its 300 pF of gate oxide kicked every idle line to 5.3 V, 2 V above VDD, for about 20 us
(an oxide stress on the idle pull-ups), while IOUT spiked to 1.6 uA and dipped 75 nA
below zero. About 10 us after GS went to 00, PD pulled the cascode gates to VSS while the
rail, lifted 0.15 V above VDD by the released x100 line, was discharged through the array
and the shared cascode: IOUT ran to 24 uA, the load's compliance, and then 0.2 uA below
zero. We tried, in order: a slow rail ramp (a long header switch against 2 pF) with the
lines pulled to VSS in power-down, which cost the operating point at every corner, since
Newton did not converge with any PD-gated device on the lines; then the rail left up in
power-down with the shared drain free, which lost the operating point at 1 nA; then the
rail left up with the cascode gates free, where the input cascode discharged the rail
into the clamped array input at PD and IOUT reached 3.9 uA. The rail now stays up in
power-down, held by the open header's leakage; both cascode gates go to VDD through a
weak switch (VCA rises over about 2 us), so neither the array nor the input unit can
discharge the rail; the shared drain goes to VSS through a long device. The lines no
longer leave VDD at wake-up (3.36 V at most), and the edge into power-down peaks at
2.7 uA (2.7 pC), from the shared drain as it empties. The power-down current at fast_hot
is 2.9 nA (``power``, schematic).

Output filter
-------------
A select edge moves SH by a few millivolts in a few nanoseconds, and IOUT sees it through
the shared cascode. Into the bare 100 kOhm load, with 50 fF of wire on the pin, that was a
10 ns dip to 3.4 nA below zero at the change from low to high gain, where the departing
segment carries only 10 nA. A 1 pF MIM capacitor on IOUT inside cav_out (0.1 us with the
load, against 1 ms of settling) spreads that charge, and the lowest IOUT at that change is
now -16 pA, from the slow fall of SH while the entering x100 line is driven down.

Crossings of the ranges
-----------------------
``make -j4 crossings`` runs each block's shortest bench once at the crossings that the
specification's ranges allow: slow and cold (slow_cold), fast and hot at 3.0 V
(fast_hot_low), and the passives against the transistors (slow_cold_bcs, fast_hot_wcs,
defined in ``bench/crossings.toml``). The blocks run as schematics; the core's own bench
runs on its extraction (``bench/crossings_core.toml``). No block stopped working at any
crossing, so no case was added as a row. The figures that move most are below.

.. list-table::
   :header-rows: 1

   * - Bench
     - slow_cold
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - ``block_ota``, cathode loop margin, deg
     - 85.0
     - 83.9
     - 83.9
     - 85.0
   * - ``block_eq``, eq A loop margin, deg
     - 76.8
     - 72.9
     - 74.3
     - 75.1
   * - ``block_bias``, IBPED, nA
     - 1.007
     - 1.012
     - 1.007
     - 1.026
   * - ``block_path``, S at 10 pA / 1 uA, V
     - 1.19 / 1.83
     - 0.75 / 1.50
     - 1.19 / 1.83
     - 0.75 / 1.50
   * - ``block_path``, IOUT in low gain in the dark, pA
     - 0.05
     - 168
     - 0.05
     - 174
   * - ``block_out``, IOUT with no signal in low gain, pA
     - 0.05
     - 152
     - 0.05
     - 155
   * - ``core_sub``, subtraction error at S, pA (limit 10)
     - 0.32
     - 0.48
     - 0.32
     - 1.93

The array's leakage into IOUT at the hot crossings (152 to 174 pA) is the same junction
leakage that misses its own 100 pA budget at fast_hot (see Idle array units); it is 17 pA
at the input in low gain and is listed in ``signoff/pending``.

Boost node below VSS at power-down entry
----------------------------------------
BKC, the node whose ramp times the wake-up boost, was first driven from PDB through the
2 pF capacitor and held by nothing else. At every entry into power-down the falling PDB
took it to -3.15 V at typical and -3.42 V at fast_hot, and it stayed below -0.1 V for about
0.4 ms. XMUA, whose gate is on BKC, then carried 6.45 to 7.02 V across its gate oxide, and
the drain junction of the ramp sink conducted into the substrate (``wake``, every corner,
extracted core, rows ``bkc_oxide`` and ``bkc_low``). No bench compared a node with the
rails until then.

The cause was the detector itself: a capacitor-coupled edge has no floor. BKC is now preset
to VDD in power-down by a PMOS on PDB and let go at wake-up, the capacitor goes from BKC to
VSS, and the same sink ramps it down. The devices on BKC may then see the supply but no
more, and at fast_hot that leaves no margin at all, so every small charge that reaches BKC
at a PD edge counts. These forms fell short (fast_hot unless named; cav_bias alone in the
``block_bias`` deck, and ``wake``):

* A preset of 0.3 um by 2 um, with a NOR of BSTB and PD to keep the boost off in
  power-down. The preset's release charge and the NOR's edge, coupled back through BSTB
  and XMUB, lifted BKC 5.5 mV above VDD at wake-up; the preset's gate and the clamped GN5
  pulled it 0.4 mV below VSS at entry (3.6055 V on the oxide).
* A 10 fF MIM from PD onto BKC, to push it inwards at both edges. PD first moves about
  4 mV the wrong way as its driver switches, and the capacitor carried that too
  (3.60003 V).
* Two 23 fF gate capacitors on PD, a PMOS one inverted only while BKC is high and an NMOS
  one inverted only while BKC is low, so that each acts at one edge and passes little
  more than its overlap at the other, with two inverters between BSTB and the NOR. BKC
  stood 0.16 mV above VDD a few microseconds after the entry. At typical, where it was
  0.17 mV, reltol at 1e-6 brought it below 2 uV: it was the integration error of a node
  held through the preset's 44 kOhm, so the preset is now 2 um by 0.5 um, about 1 kOhm.
* The same with the NOR, or a NAND with PDB in its place: the loops bench found no
  operating point at any corner (op, then gmin and source stepping), with the starting
  guesses made again for each form. A boost gated from the timer had failed the same way.

The boost now follows BKC alone through the inverter pair, as before, so it is also on in
power-down, where the 10 nA and master lines that it switches are clamped. The gates on
BKC see the supply and no more at every corner. BKC comes 1.5 to 1.9 uV above VDD for
about a nanosecond as PD starts to fall, before the PMOS capacitor acts (PD itself first
moves a few mV up), which the six digits of the row read as the supply; the lowest BKC is
-0.9 uV (``wake``, every corner, extracted core). The boost pulse grew by 0.8 to 1.2 % to
0.76 to 0.78 ms, and cav_bias draws 3 to 56 pA more in power-down (``block_bias``).

The starting guesses were not made again for this form. Made again they differ from the
committed ones only in the fourth decimal of a few nodes and in the inner node of the
capacitor, and the loops bench converges from either set; but from the new set the
tighter second operating point of the dark bench no longer converged under the planted
fault core_inputs_swapped (typical, 70 C), so that fault gave no figure, while it does
from the committed set. That operating point of the faulted circuit turns on such small
differences, and no figure of the design does.

One sequence is left outside the rows. A power-down entered within about 20 us of a
wake-up, before the ramp has started, finds BKC still about 25 mV below VDD with the PMOS
capacitor inverted, and its release lifts BKC about 6 mV above VDD for a few nanoseconds
until the preset turns on (fast_hot, the ``block_bias`` deck with GS back at 00 1 us after
the wake-up, run by hand and not kept). No bench drives that sequence, and the stress
bench does not read BKC.

Model offset from the bench mirrors
-----------------------------------
The model bench first fed the core's IBPED (1 nA) and the array's IBKA (5 nA) through kit
PMOS mirrors, as ``core_sub`` and ``block_out`` do. Each copy runs at a V_SD far from its
diode's and comes out about 0.3 % high, so the keep-alive out of S read 50.58 pA and the
return 501.5 pA, against 50.39 pA and 499.9 pA from ideal sources, and the model stood
0.38 % above the transistors at 100 pA (``model``, typical, extracted core). In cav_top
the keep-alive and its return are copies of one 1 nA line, so that line's error cancels
between them. The block runs now take ideal sources and measure only the blocks' own copy
errors; the difference fell to 0.36 %, and the next entry holds the rest.

Model fitted by plain least squares
-----------------------------------
The x100 segment gains 100.04 at 1 nA of array input and 99.91 over 1 to 100 nA by a
plain fit; the fitted line then put the return at 499.9 pA, where the return unit carries
504.5 pA (its device current in the array run at 1.5 nA, typical). The model read 0.36 %
high at 100 pA of light, all of it at the low end, where the row is judged in % of
reading. Every stage is now fitted in proportion to its output (each point weighs
1/y^2), the return reads 503.3 pA, and the largest difference is 0.050 % at typical and
0.253 % at fast_hot (``model``, extracted core).

Model powered down by a skewed mode change
------------------------------------------
The light sequence of ``make records`` changes from high to medium gain with GS1 falling
1 us before GS2 rises, as the system bench does, so GS passes 00 for a microsecond. The
model decoded 00 at once: it clamped the cathodes, emptied S and took 3.67 ms to come
within 1 % of the medium-gain level, which still read -3.3 pA at its end (typical, default
card). The transistors hold PD at 1.5 mV through the same change (``pd_skew``), and their
slowest mode change takes 1.01 ms (``system``). cav_bias asserts PD only after 00 has
lasted about 10 us and releases it at once; the model now does the same through an
internal node that 00 charges to its trip point in t_pd = 10 us and any other code empties
in about t_pd / 1000. The change now takes 0.34 ms, as it does with no skew, and reads
-0.24 pA. The step that turns that node into PD is steep enough to equal the decoded
power-down exactly wherever GS sits at a rail, so no DC figure moved: the model bench gives
the same card and 0.050 % at typical. The wake from power-down, which the model does not
fit, moved from 5.91 to 6.07 ms, since S now leaves power-down a few nanoseconds after the
select lines and starts from a slightly different level.

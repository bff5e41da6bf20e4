* Fixed x10 NMOS mirror with the level-shifting follower at S
.subckt cav_x10 S LSO G10 OUT IBLS PD VDD VSS

* level-shift follower
* S sits one follower V_GS above the x10 gates, at least 0.35 V, so the dark flip and
* its cascode keep their headroom.
XMLS VDD S LSO VSS sg13_hv_nmos w=10u l=1u ; 1 uA, g_ms near 38 uS keeps the follower pole above the S loop
XMLB LSB LSB VSS VSS sg13_hv_nmos w=2u l=2u ; bias diode, 100 nA in
XMLK LSO LSB VSS VSS sg13_hv_nmos w=20u l=2u ng=10 ; ten diodes, 1 uA follower current
XMLC LSO PD VSS VSS sg13_hv_nmos w=1u l=0.5u ; power-down clamp of the x10 gates
XMLD LSB PD VSS VSS sg13_hv_nmos w=1u l=0.5u ; power-down clamp of the bias diode

* cascode bias
* A second diode on top of the bias diode puts IBLS near 1.2 V, which leaves the x10 units
* 0.4 V of V_DS at 1 uA each; the shared VCN near 0.9 V left them in triode.
XMLT IBLS IBLS LSB VSS sg13_hv_nmos w=2u l=2u ; stacked diode, 100 nA
XMLU IBLS PD VSS VSS sg13_hv_nmos w=1u l=0.5u ; power-down clamp

* power-down clamp of S
* Leakage at fast_hot lifts a floating S, and the follower then conducts into the
* clamped x10 gates (60 uA seen); S is held at VSS instead and precharged on wake-up.
XMSC S PD VSS VSS sg13_hv_nmos w=0.3u l=4u ; long and narrow, its off leakage lands on S

* S loop compensation
* The S node integrates; 14 pF puts its crossover at 0.6 of the follower pole at 1 uA of input.
XCS S VSS cap_cmim w=97u l=97u ; 14 pF

* input unit, 1296 um2 at W/L 0.25, stack of 8
XMXI1 DXI G10 MXI1 VSS sg13_hv_nmos w=18u l=9u ng=2 ; W/L 0.25 holds V_GS above 0.1 V at 10 pA hot and under 1.0 V at 1 uA cold
XMXI2 MXI1 G10 MXI2 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI3 MXI2 G10 MXI3 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI4 MXI3 G10 MXI4 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI5 MXI4 G10 MXI5 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI6 MXI5 G10 MXI6 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI7 MXI6 G10 MXI7 VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXI8 MXI7 G10 VSS VSS sg13_hv_nmos w=18u l=9u ng=2 ; part of the W/L 0.25 stack
XMXIC S IBLS DXI VSS sg13_hv_nmos w=40u l=1u ng=4 ; W/L 40, low V_GS leaves the unit 0.2 V at 1 uA

* output, ten units drawn as one stack of 10x width
XMXO1 DXO G10 MXO1 VSS sg13_hv_nmos w=180u l=9u ng=20 ; ten input units side by side
XMXO2 MXO1 G10 MXO2 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO3 MXO2 G10 MXO3 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO4 MXO3 G10 MXO4 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO5 MXO4 G10 MXO5 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO6 MXO5 G10 MXO6 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO7 MXO6 G10 MXO7 VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXO8 MXO7 G10 VSS VSS sg13_hv_nmos w=180u l=9u ng=20 ; part of the output stack
XMXOC OUT IBLS DXO VSS sg13_hv_nmos w=100u l=1u ng=10 ; 2.5 input cascodes, which keeps its drain leakage small
.ends cav_x10

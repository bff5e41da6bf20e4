* cav_ota: cathode OTA, PMOS-input folded cascode with power-down clamps
.subckt cav_ota INP INN OUT IB PD VDD VSS

* Bias input and tail
XMIB IB IB VDD VDD sg13_hv_pmos w=10u l=10u ng=10 ; IB diode, ten 1 um fingers at 1 nA each
XMT TAIL IB VDD VDD sg13_hv_pmos w=1u l=10u ng=1 ; tail, one finger of the IB diode, 1 nA
XMBN VCN IB VDD VDD sg13_hv_pmos w=1u l=10u ng=1 ; feeds the NMOS bias stack, 1 nA

* Input pair
XMI1 F1 INP TAIL TAIL sg13_hv_pmos w=10u l=10u ng=1 ; 100 um2 for offset, weak inversion at 0.5 nA
XMI2 F2 INN TAIL TAIL sg13_hv_pmos w=10u l=10u ng=1 ; matches XMI1

* NMOS bias stack: VBN diode under the VCN diode
XMNC VCN VCN VBN VSS sg13_hv_nmos w=4u l=2u ng=1 ; twice the cascode at twice its current
XMNB1 VBN VBN NB1 VSS sg13_hv_nmos w=10u l=10u ng=1 ; VBN diode, same stack as the folding sinks
XMNB2 NB1 VBN NB2 VSS sg13_hv_nmos w=10u l=10u ng=1 ; replica of the sink stack
XMNB3 NB2 VBN NB3 VSS sg13_hv_nmos w=10u l=10u ng=1 ; replica of the sink stack
XMNB4 NB3 VBN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ; replica of the sink stack

* Folding sinks, 1 nA each
* Their mismatch counts twice at the input, since they carry twice the pair current, so
* each is a 400 um2 stack.
XMF1A F1 VBN NF1A VSS sg13_hv_nmos w=10u l=10u ng=1 ; folding sink, stack of four
XMF1B NF1A VBN NF1B VSS sg13_hv_nmos w=10u l=10u ng=1 ; folding sink, stack of four
XMF1C NF1B VBN NF1C VSS sg13_hv_nmos w=10u l=10u ng=1 ; folding sink, stack of four
XMF1D NF1C VBN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ; folding sink, stack of four
XMF2A F2 VBN NF2A VSS sg13_hv_nmos w=10u l=10u ng=1 ; matches XMF1A
XMF2B NF2A VBN NF2B VSS sg13_hv_nmos w=10u l=10u ng=1 ; matches XMF1B
XMF2C NF2B VBN NF2C VSS sg13_hv_nmos w=10u l=10u ng=1 ; matches XMF1C
XMF2D NF2C VBN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 ; matches XMF1D

* NMOS cascodes, 0.5 nA each
* Two diodes take about 1.4 V off the diode-side cascode. At V_DS near 3 V the kit's
* impact ionisation draws 0.7 % of its current into the substrate at fast_hot, which
* the load mirror copies to OUT as a 0.3 mV offset.
XMC1 NL2 VCN F1 VSS sg13_hv_nmos w=2u l=2u ng=1 ; cascode, no matching need, small for the folding pole
XML1 X1 X1 NL1 VSS sg13_hv_nmos w=1u l=4u ng=1 ; level shift, narrow for a large V_GS
XML2 NL1 NL1 NL2 VSS sg13_hv_nmos w=1u l=4u ng=1 ; second level-shift diode
XMC2 OUT VCN F2 VSS sg13_hv_nmos w=2u l=2u ng=1 ; matches XMC1

* PMOS cascode bias
* The top pair of the load runs at V_SD = U_T ln(1 + S2/S1), about 0.15 V, set by the
* width ratio of XMS2 to the XMS1 stack (267), so the output reaches 2.5 V at VDD = 3.0 V.
XMS1A NS1 VCP VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; narrow stack, S1 = 1/133
XMS1B NS2 VCP NS1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; narrow stack, part of S1
XMS1C NS3 VCP NS2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; narrow stack, part of S1
XMS1D NS4 VCP NS3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 ; narrow stack, part of S1
XMS2 VCP VCP NS4 NS4 sg13_hv_pmos w=2u l=1u ng=1 ; copy of the load cascode, S2 = 2
XMNP1 VCP VBN NQ1 VSS sg13_hv_nmos w=5u l=10u ng=1 ; 0.5 nA sink, half-width stack
XMNP2 NQ1 VBN NQ2 VSS sg13_hv_nmos w=5u l=10u ng=1 ; half width for half the current
XMNP3 NQ2 VBN NQ3 VSS sg13_hv_nmos w=5u l=10u ng=1 ; half width for half the current
XMNP4 NQ3 VBN VSS VSS sg13_hv_nmos w=5u l=10u ng=1 ; half width for half the current

* PMOS cascode load
* The cascodes sit in their own wells, tied to their sources. Their gate-induced drain
* leakage then returns through the load pair instead of loading OUT, which otherwise
* limits the gain to about 72 dB at fast_hot.
XMP1 NP1T X1 VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ; load mirror, 100 um2 for offset
XMP2 NP2T X1 VDD VDD sg13_hv_pmos w=10u l=10u ng=1 ; matches XMP1
XMPC1 X1 VCP NP1T NP1T sg13_hv_pmos w=2u l=1u ng=1 ; load cascode, narrow to keep its drain leakage small, own well
XMPC2 OUT VCP NP2T NP2T sg13_hv_pmos w=2u l=1u ng=1 ; matches XMPC1

* Compensation
* After a light step the cathode comes back at the loop crossover w_u, and the follower
* passes the recharge current C_K dV w_u exp(-w_u t) into the chain. At 1 ms it is largest
* for w_u near 1000 rad/s; halving w_u from about 420 rad/s brings a 4 pF diode within
* 1 % by 0.66 ms instead of 1.11 ms (typical).
XCC OUT VSS cap_cmim w=185u l=185u ; 50 pF, unity gain near 250 rad/s with the 0.5 nA pair

* Power-down
XMPDP PDB PD VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; inverter, small since it only switches gates
XMPDN PDB PD VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ; inverter, small since it only switches gates
XMKO OUT PD VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ; output clamp, narrow so it leaks fA onto OUT when off
XMKIB IB PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; IB diode gate clamp, carries no current when on
XMKX X1 PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; load gate clamp, carries no current when on
XMKCP VCP PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 ; PMOS cascode gate clamp, carries no current when on
XMKBN VBN PD VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ; sink gate clamp, carries no current when on
XMKCN VCN PD VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 ; NMOS cascode gate clamp, carries no current when on
.ends cav_ota

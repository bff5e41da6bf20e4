* Light and dark cascode mirror chains with the subtraction node S
.subckt cav_chains KL KD GL GD S XL BL GA XD BD GB XN BN GC IBPED PD VDD VSS

* cathode followers
XMFL XL GL KL VSS sg13_hv_nmos w=4u l=2u ; V_GS near 1 V at 1 uA with body effect, OTA output stays under 2.1 V
XMFD XD GD KD VSS sg13_hv_nmos w=4u l=2u ; identical to the light follower

* power-down cathode clamps
* Cathodes go to VSS in power-down so that photocurrent circulates through the clamp and
* draws nothing from VDD.
XMCKL KL PD VSS VSS sg13_hv_nmos w=0.5u l=1u ; off leakage under 1 pA at fast_hot, equal on both sides
XMCKD KD PD VSS VSS sg13_hv_nmos w=0.5u l=1u ; identical to the light clamp

* pedestal reference, four stacks of the sink
XMPR1 IBPED IBPED PR1 VSS sg13_hv_nmos w=31u l=10u ng=4 ; 4 fingers of the sink's width, 1 nA in gives 250 pA per sink
XMPR2 PR1 IBPED PR2 VSS sg13_hv_nmos w=31u l=10u ng=4 ; stack of 8 gives W/L 0.097 per finger
XMPR3 PR2 IBPED PR3 VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPR4 PR3 IBPED PR4 VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPR5 PR4 IBPED PR5 VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPR6 PR5 IBPED PR6 VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPR7 PR6 IBPED PR7 VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPR8 PR7 IBPED VSS VSS sg13_hv_nmos w=31u l=10u ng=4 ; part of the W/L 0.097 stack
XMPRC IBPED PD VSS VSS sg13_hv_nmos w=0.5u l=1u ; power-down clamp

* pedestal sinks, 620 um2 each at W/L 0.097
XMPL1 KL IBPED PL1 VSS sg13_hv_nmos w=7.75u l=10u ; one reference finger, sinks 250 pA from KL
XMPL2 PL1 IBPED PL2 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL3 PL2 IBPED PL3 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL4 PL3 IBPED PL4 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL5 PL4 IBPED PL5 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL6 PL5 IBPED PL6 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL7 PL6 IBPED PL7 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPL8 PL7 IBPED VSS VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD1 KD IBPED PD1 VSS sg13_hv_nmos w=7.75u l=10u ; matches XMPL1, sinks 250 pA from KD
XMPD2 PD1 IBPED PD2 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD3 PD2 IBPED PD3 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD4 PD3 IBPED PD4 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD5 PD4 IBPED PD5 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD6 PD5 IBPED PD6 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD7 PD6 IBPED PD7 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMPD8 PD7 IBPED VSS VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack

* keep-alive into S, 50 pA
* One pedestal-sink stack sets 250 pA; a 5:1 PMOS mirror of equal units gives 50 pA, so
* the ratio to the return in the output array is made of matched units only.
XMKN1 KAP IBPED KN1 VSS sg13_hv_nmos w=7.75u l=10u ; same stack as a pedestal sink, 250 pA
XMKN2 KN1 IBPED KN2 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN3 KN2 IBPED KN3 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN4 KN3 IBPED KN4 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN5 KN4 IBPED KN5 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN6 KN5 IBPED KN6 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN7 KN6 IBPED KN7 VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKN8 KN7 IBPED VSS VSS sg13_hv_nmos w=7.75u l=10u ; part of the W/L 0.097 stack
XMKD1 KAP KAP KD1 KD1 sg13_hv_pmos w=5u l=10u ng=5 ; five units of W/L 0.05, own well as in XMKO1 so the 5:1 holds
XMKD2 KD1 KAP VDD VDD sg13_hv_pmos w=5u l=10u ng=5 ; lower half of the five-unit stack
XMKO1 S KAP KO1 KO1 sg13_hv_pmos w=1u l=10u ; one unit, 50 pA; own well on its source, so no well-to-drain leakage into S
XMKO2 KO1 KAP VDD VDD sg13_hv_pmos w=1u l=10u ; lower half of the unit

* light P mirror, 2200 um2 per device
XMML1 XL XL VDD VDD sg13_hv_pmos w=220u l=10u ng=22 ; input diode, W/L 22 keeps V_SG under 0.9 V at 1 uA
XMML2 BL XL VDD VDD sg13_hv_pmos w=220u l=10u ng=22 ; output, drain held at XL by eq A
XMMLC S GA BL BL sg13_hv_pmos w=20u l=1u ng=2 ; W/L 20 for 1 uA; own well on BL removes 0.25 V of body effect and the well part of its GIDL

* dark P mirror, same geometry as the light one
XMMD1 XD XD VDD VDD sg13_hv_pmos w=220u l=10u ng=22 ; matches XMML1, dark input diode
XMMD2 BD XD VDD VDD sg13_hv_pmos w=220u l=10u ng=22 ; matches XMML2, drain held at XD by eq B
XMMDC XN GB BD BD sg13_hv_pmos w=2u l=1u ; under 2 nA; own well on BD, narrow since its drain sits near VSS

* dark N flip, 2200 um2 per device as a stack of 5
XMNI1 XN XN NI1 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; W/L near 1 keeps V_GS above 0.2 V at 250 pA hot
XMNI2 NI1 XN NI2 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the input stack
XMNI3 NI2 XN NI3 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the input stack
XMNI4 NI3 XN NI4 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the input stack
XMNI5 NI4 XN VSS VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the input stack
XMNO1 BN XN NO1 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; matches XMNI1, output to BN
XMNO2 NO1 XN NO2 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the output stack
XMNO3 NO2 XN NO3 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the output stack
XMNO4 NO3 XN NO4 VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the output stack
XMNO5 NO4 XN VSS VSS sg13_hv_nmos w=48u l=9.2u ng=6 ; part of the output stack
XMNOC S GC BN VSS sg13_hv_nmos w=40u l=1u ng=4 ; wide cascode sinking from S

.ends cav_chains

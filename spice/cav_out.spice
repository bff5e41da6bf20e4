* Switched x1/x10/x100 PMOS output array, selected at the unit gates
.subckt cav_out IN IOUT IBKA SELH SELM SELL SELHB SELMB SELLB PD PDB VDD VSS

* Array rail
* The header runs as a diode with at least 50 nA through it, so the rail sits 0.3 V or
* more under VDD at every corner. Idle gates are parked at VDD, above the rail, which
* holds the 110 idle units off without a device between them and IOUT.
* The gate lines face the rail through up to 300 pF of gate oxide. The rail is therefore
* left where it is in power-down, held up by the leakage of the open header: pulled to VSS,
* it kicked every line at VDD to 2 V above VDD at wake-up, and discharged the array into
* IOUT (24 uA) when PD asserted.
XMRD VDDA HG VDD VDD sg13_hv_pmos w=40u l=0.5u ng=4 ; 0.3 V at 50 nA (fast_hot), 0.8 V at 20 uA (slow_cold)
XMRS HG PD VDDA VDD sg13_hv_pmos w=2u l=0.5u ; closes the diode while awake
XMRU HG PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ; opens the header in power-down
* The wells of the array sit on VDDA, about 0.1 mm2 of NWell over the substrate. The kit
* models no NWell junction, so its capacitance is entered here: without it the rail domain
* floats on wire loads alone, and each select edge moved it by 0.2 V and IOUT below zero.
XWVDDA VDDA VSS cparasitic c=7p ; NWell to substrate, about 0.07 fF/um2

* Cascode bias from the rail, also the standing current of the header
XMB1 VCA VCA VDDA VDDA sg13_hv_pmos w=0.3u l=10u ; W/L 0.03 at 50 nA, 0.88 V (fast_hot) to 1.02 V (slow_cold) under the rail
XMBN1 VCA IBKA BN1 VSS sg13_hv_nmos w=20u l=10u ; ten IBKA units, 50 nA
XMBN2 BN1 IBKA VSS VSS sg13_hv_nmos w=20u l=10u ; lower half of the stack
XMBZ VCA PDB VDD VDD sg13_hv_pmos w=0.3u l=40u ; cascode gates to VDD in power-down, slowly
* Both cascodes are off in power-down, so neither the array nor the input unit can
* discharge the rail into IOUT or into the clamped IN. The switch is weak so that VCA
* rises over about 2 us: its step reaches IOUT through the cascode overlap.

* Input unit
XMAI DAI IN VDDA VDDA sg13_hv_pmos w=50u l=13u ng=5 ; 650 um2 at W/L 3.85, half the drain edge of W/L 15
XMAIC IN VCA DAI DAI sg13_hv_pmos w=40u l=0.5u ng=4 ; own well, the twin of the shared cascode
XMZI IN PD VSS VSS sg13_hv_nmos w=0.3u l=4u ; array input to VSS in power-down

* Output units, one shared cascode to IOUT
* Every unit drain sits on SH, so no idle device faces IOUT. The drain junctions of all
* 111 units (about 0.01 pA per um at 70 C) reach IOUT in every mode.
XMH SH GH VDDA VDDA sg13_hv_pmos w=5000u l=13u ng=500 ; x100, 100 input units side by side
XMM SH GM VDDA VDDA sg13_hv_pmos w=500u l=13u ng=50 ; x10, 10 input units
XML SH GLS VDDA VDDA sg13_hv_pmos w=50u l=13u ng=5 ; x1, one input unit
XMOC IOUT VCA SH SH sg13_hv_pmos w=40u l=0.5u ng=4 ; own well, W/L 80 for 10 uA at low V_SG
XMZS SH PD VSS VSS sg13_hv_nmos w=0.3u l=16u ; shared drain to VSS in power-down, slowly
* The filter sits at the pin and spreads the few femtocoulombs that a select edge couples
* through the cascode junction: into the bare 100 kOhm load they were a 10 ns dip below zero.
XCIO IOUT VSS cap_cmim w=26u l=26u ; 1.0 pF output filter, 0.1 us with the load

* Keep-alive return, 500 pA into IN
* The x10 stage carries ten times the 50 pA keep-alive; this copy supplies it, so the
* input unit sees the difference alone. IBKA arrives as 5 nA sourced by the bias block.
XMKN1 IBKA IBKA KN1 VSS sg13_hv_nmos w=2u l=10u ; IBKA diode, 5 nA, W/L 0.1
XMKN2 KN1 IBKA VSS VSS sg13_hv_nmos w=2u l=10u ; lower half of the W/L 0.1 stack
XMKM1 KAP IBKA KM1 VSS sg13_hv_nmos w=2u l=10u ; 1:1 copy into the PMOS diode
XMKM2 KM1 IBKA VSS VSS sg13_hv_nmos w=2u l=10u ; lower half of the W/L 0.1 stack
XMKD1 KAP KAP KD1 VDDA sg13_hv_pmos w=10u l=10u ng=10 ; ten units of W/L 0.05
XMKD2 KD1 KAP VDDA VDDA sg13_hv_pmos w=10u l=10u ng=10 ; lower half of the ten-unit stack
XMKS1 IN KAP KS1 VDDA sg13_hv_pmos w=1u l=10u ; one unit, 500 pA
XMKS2 KS1 KAP VDDA VDDA sg13_hv_pmos w=1u l=10u ; lower half of the unit
XMKC IBKA PD VSS VSS sg13_hv_nmos w=1u l=0.5u ; power-down clamp

* Entry buffer
* After a segment is selected its gate line is driven to the level of IN by this
* follower for about 0.3 ms before the line joins IN, so the array input shares no
* charge with a line parked at VDD. EN is high only while a segment is in its window;
* otherwise its tail is open and both internal nodes sit at the rail, so it draws nothing.
* Its input device is 15 % wider than the fed-back one, so the line settles a few mV
* above IN and the entering segment approaches its current from below.
XMEA EN FRHB ENS1 VSS sg13_hv_nmos w=1u l=0.5u ; NAND of the three window complements
XMEB ENS1 FRMB ENS2 VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series chain
XMEC ENS2 FRLB VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series chain
XMED EN FRHB VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMEE EN FRMB VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMEF EN FRLB VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMUS BT EN BT1 VSS sg13_hv_nmos w=1u l=2u ; tail switch, long so that off it leaks nothing
XMUT1 BT1 IBKA BT2 VSS sg13_hv_nmos w=200u l=1u ng=10 ; tail, about 1 uA from the IBKA line
XMUT2 BT2 IBKA VSS VSS sg13_hv_nmos w=200u l=1u ng=10 ; lower half of the tail
XMUA BD IN BT VSS sg13_hv_nmos w=23u l=4u ng=2 ; input pair, NMOS for IN up to VDD - 0.4 V, 92 um2 for 0.7 mV sigma
XMUB BO BO BT VSS sg13_hv_nmos w=20u l=4u ng=2 ; input pair, output fed back, 15 % narrower
XMUC BD BD VDDA VDDA sg13_hv_pmos w=8u l=4u ; mirror load
XMUD BO BD VDDA VDDA sg13_hv_pmos w=8u l=4u ; mirror load, output
XMUE BD EN VDDA VDDA sg13_hv_pmos w=1u l=2u ; mirror off outside the window
XMUF BO EN VDDA VDDA sg13_hv_pmos w=1u l=2u ; parks the output at the rail
XWBO BO VSS cparasitic c=30f

* x100 segment control
* DH is precharged while the segment is idle and discharged by 5 nA after it is
* selected: 1 pF falls to the inverter trip in about 0.3 ms, the entry window.
XMHP DH SELH VDD VDD sg13_hv_pmos w=1u l=0.5u ; precharge while idle
XMHW DH SELH NH1 VSS sg13_hv_nmos w=1u l=0.5u ; discharge switch
XMHX NH1 IBKA NH2 VSS sg13_hv_nmos w=2u l=10u ; one IBKA unit, 5 nA
XMHY NH2 IBKA VSS VSS sg13_hv_nmos w=2u l=10u ; lower half of the unit
XCH DH VSS cap_cmim w=26u l=26u ; 1.0 pF
XMHIA CONH DH VSS VSS sg13_hv_nmos w=1u l=2u ; inverter, long against the slow edge's crowbar
XMHIB CONH DH VDD VDD sg13_hv_pmos w=1u l=2u ; inverter
XMHJA CONHB CONH VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMHJB CONHB CONH VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMHNA FRH SELHB VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR: window while selected and DH high
XMHNB FRH CONH VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR
XMHNC FRH CONH HNP VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMHND HNP SELHB VDD VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMHKA FRHB FRH VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMHKB FRHB FRH VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMHTN GH CONH IN VSS sg13_hv_nmos w=1u l=2u ; line to IN after the window
XMHTP GH CONHB IN VDD sg13_hv_pmos w=1u l=2u ; long, so that off it leaks under 1 pA into IN
XMHBN GH FRH BO VSS sg13_hv_nmos w=1u l=2u ; line to the buffer in the window
XMHBP GH FRHB BO VDD sg13_hv_pmos w=1u l=2u ; buffer switch
XMHU1 GH SELH VDD VDD sg13_hv_pmos w=0.3u l=8u ; idle line to VDD, also in power-down
XWGH GH VSS cparasitic c=200f

* x10 segment control, as x100
XMMP DM SELM VDD VDD sg13_hv_pmos w=1u l=0.5u ; precharge while idle
XMMW DM SELM NM1 VSS sg13_hv_nmos w=1u l=0.5u ; discharge switch
XMMX NM1 IBKA NM2 VSS sg13_hv_nmos w=2u l=10u ; one IBKA unit, 5 nA
XMMY NM2 IBKA VSS VSS sg13_hv_nmos w=2u l=10u ; lower half of the unit
XCM DM VSS cap_cmim w=26u l=26u ; 1.0 pF
XMMIA CONM DM VSS VSS sg13_hv_nmos w=1u l=2u ; inverter
XMMIB CONM DM VDD VDD sg13_hv_pmos w=1u l=2u ; inverter
XMMJA CONMB CONM VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMMJB CONMB CONM VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMMNA FRM SELMB VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR
XMMNB FRM CONM VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR
XMMNC FRM CONM MNP VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMMND MNP SELMB VDD VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMMKA FRMB FRM VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMMKB FRMB FRM VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMMTN GM CONM IN VSS sg13_hv_nmos w=1u l=2u ; line to IN
XMMTP GM CONMB IN VDD sg13_hv_pmos w=1u l=2u ; line to IN
XMMBN GM FRM BO VSS sg13_hv_nmos w=1u l=2u ; buffer switch
XMMBP GM FRMB BO VDD sg13_hv_pmos w=1u l=2u ; buffer switch
XMMU1 GM SELM VDD VDD sg13_hv_pmos w=0.3u l=8u ; idle line to VDD, also in power-down
XWGM GM VSS cparasitic c=50f

* x1 segment control, as x100
XMLP DL SELL VDD VDD sg13_hv_pmos w=1u l=0.5u ; precharge while idle
XMLW DL SELL NL1 VSS sg13_hv_nmos w=1u l=0.5u ; discharge switch
XMLX NL1 IBKA NL2 VSS sg13_hv_nmos w=2u l=10u ; one IBKA unit, 5 nA
XMLY NL2 IBKA VSS VSS sg13_hv_nmos w=2u l=10u ; lower half of the unit
XCL DL VSS cap_cmim w=26u l=26u ; 1.0 pF
XMLIA CONL DL VSS VSS sg13_hv_nmos w=1u l=2u ; inverter
XMLIB CONL DL VDD VDD sg13_hv_pmos w=1u l=2u ; inverter
XMLJA CONLB CONL VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMLJB CONLB CONL VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMLNA FRL SELLB VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR
XMLNB FRL CONL VSS VSS sg13_hv_nmos w=1u l=0.5u ; NOR
XMLNC FRL CONL LNP VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMLND LNP SELLB VDD VDD sg13_hv_pmos w=2u l=0.5u ; NOR, series pull-up
XMLKA FRLB FRL VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMLKB FRLB FRL VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic
XMLTN GLS CONL IN VSS sg13_hv_nmos w=1u l=2u ; line to IN
XMLTP GLS CONLB IN VDD sg13_hv_pmos w=1u l=2u ; line to IN
XMLBN GLS FRL BO VSS sg13_hv_nmos w=1u l=2u ; buffer switch
XMLBP GLS FRLB BO VDD sg13_hv_pmos w=1u l=2u ; buffer switch
XMLU1 GLS SELL VDD VDD sg13_hv_pmos w=0.3u l=8u ; idle line to VDD, also in power-down
XWGL GLS VSS cparasitic c=20f

* Logic wire loads
* A few fF of local wiring on each logic net, as in cav_bias.
XWCONH CONH VSS cparasitic c=5f
XWCONHB CONHB VSS cparasitic c=5f
XWFRH FRH VSS cparasitic c=5f
XWFRHB FRHB VSS cparasitic c=5f
XWHNP HNP VSS cparasitic c=5f
XWCONM CONM VSS cparasitic c=5f
XWCONMB CONMB VSS cparasitic c=5f
XWFRM FRM VSS cparasitic c=5f
XWFRMB FRMB VSS cparasitic c=5f
XWMNP MNP VSS cparasitic c=5f
XWCONL CONL VSS cparasitic c=5f
XWCONLB CONLB VSS cparasitic c=5f
XWFRL FRL VSS cparasitic c=5f
XWFRLB FRLB VSS cparasitic c=5f
XWLNP LNP VSS cparasitic c=5f
.ends cav_out

* cav_bias: bias tree, cascode biases, mode decode, power-down and follower-gate wake hold
.subckt cav_bias IBIAS GS2 GS1 VREF GL GD SP GA GB IBOL IBOD IBEQ IBPED IBLS IBKA VCP VCN
+ SELH SELM SELL SELHB SELMB SELLB PD PDB VDD VSS

* Input inverters
XMI2N GS2B GS2 VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic, short for speed
XMI2P GS2B GS2 VDD VDD sg13_hv_pmos w=2u l=0.5u ; twice the NMOS width for a mid-rail trip
XMI1N GS1B GS1 VSS VSS sg13_hv_nmos w=1u l=0.5u ; logic
XMI1P GS1B GS1 VDD VDD sg13_hv_pmos w=2u l=0.5u ; logic

* Mode decode
* No segment is selected before ENTRY rises, about 3.5 ms after power-down ends: in
* the hold window S is held above its working level, the x10 output runs 25 times its
* final current, and a selected array would have passed that to IOUT for about 2 ms.

* High gain, GS = 01
XMHA HN GS2B HNS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMHB HNS GS1 HNR VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series chain
XMHR HNR ENTRY VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, held off until the entry delay
XMHC HN GS2B VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMHD HN GS1 VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMHP HN ENTRY VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMHE SELH HN VSS VSS sg13_hv_nmos w=2u l=0.5u ; driver for the output-array switches
XMHF SELH HN VDD VDD sg13_hv_pmos w=4u l=0.5u ; driver
XMHG SELHB SELH VSS VSS sg13_hv_nmos w=2u l=0.5u ; complement driver
XMHH SELHB SELH VDD VDD sg13_hv_pmos w=4u l=0.5u ; complement driver

* Medium gain, GS = 10
XMMA MN GS2 MNS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMMB MNS GS1B MNR VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series chain
XMMR MNR ENTRY VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, held off until the entry delay
XMMC MN GS2 VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMMD MN GS1B VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMMP MN ENTRY VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMME SELM MN VSS VSS sg13_hv_nmos w=2u l=0.5u ; driver
XMMF SELM MN VDD VDD sg13_hv_pmos w=4u l=0.5u ; driver
XMMG SELMB SELM VSS VSS sg13_hv_nmos w=2u l=0.5u ; complement driver
XMMH SELMB SELM VDD VDD sg13_hv_pmos w=4u l=0.5u ; complement driver

* Low gain, GS = 11
XMLA LN GS2 LNS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMLB LNS GS1 LNR VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series chain
XMLR LNR ENTRY VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, held off until the entry delay
XMLC LN GS2 VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMLD LN GS1 VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMLP LN ENTRY VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMLE SELL LN VSS VSS sg13_hv_nmos w=2u l=0.5u ; driver
XMLF SELL LN VDD VDD sg13_hv_pmos w=4u l=0.5u ; driver
XMLG SELLB SELL VSS VSS sg13_hv_nmos w=2u l=0.5u ; complement driver
XMLH SELLB SELL VDD VDD sg13_hv_pmos w=4u l=0.5u ; complement driver

* Any mode selected, from the unfiltered pins
XMAA ANY GS2B ANS VSS sg13_hv_nmos w=1u l=0.5u ; NAND of the inverted pins
XMAB ANS GS1B VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMAC ANY GS2B VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMAD ANY GS1B VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up

* Power-down delay
* GS = 00 charges DLY through a long PMOS stack, and any other code empties it at once,
* so only the assertion of PD waits. Both states draw no static current.
XMDA DLY1 ANY VDD VDD sg13_hv_pmos w=0.3u l=10u ; charging stack of eight, about 0.3 uA
XMDB DLY2 ANY DLY1 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDC DLY3 ANY DLY2 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDD DLY4 ANY DLY3 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDE DLY5 ANY DLY4 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDF DLY6 ANY DLY5 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDG DLY7 ANY DLY6 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDH DLY ANY DLY7 VDD sg13_hv_pmos w=0.3u l=10u ; charging stack
XMDR DLY ANY VSS VSS sg13_hv_nmos w=1u l=0.5u ; fast reset, empties the capacitor in tens of ns
XCD DLY VSS cap_cmim w=34u l=34u ; 1.7 pF, about 10 us to the trip point

* Schmitt trigger on DLY
XMSA SP1 DLY VDD VDD sg13_hv_pmos w=2u l=0.5u ; pull-up pair
XMSB PDS DLY SP1 VDD sg13_hv_pmos w=2u l=0.5u ; pull-up pair
XMSC SP1 PDS VSS VDD sg13_hv_pmos w=1u l=0.5u ; hysteresis feedback
XMSD SN1 DLY VSS VSS sg13_hv_nmos w=1u l=0.5u ; pull-down pair
XMSE PDS DLY SN1 VSS sg13_hv_nmos w=1u l=0.5u ; pull-down pair
XMSF SN1 PDS VDD VSS sg13_hv_nmos w=1u l=0.5u ; hysteresis feedback

* PD and PDB drivers
XMPA PD PDS VSS VSS sg13_hv_nmos w=2u l=0.5u ; drives every clamp gate
XMPB PD PDS VDD VDD sg13_hv_pmos w=4u l=0.5u ; drives every clamp gate
XMPC PDB PD VSS VSS sg13_hv_nmos w=2u l=0.5u ; complement driver
XMPD PDB PD VDD VDD sg13_hv_pmos w=4u l=0.5u ; complement driver

* IBIAS input, opened in power-down
XMIN IBIAS PDB GC100 VSS sg13_hv_nmos w=2u l=1u ; series switch, under 10 mV at 1 uA

* Master, cascoded diode pair, ten units of 100 nA
XMR1 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit, moderate inversion at 100 nA
XMR2 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR3 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR4 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR5 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR6 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR7 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR8 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR9 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMR10 GN100 GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; master unit
XMRC1 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit, holds the copies at the master V_DS
XMRC2 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC3 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC4 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC5 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC6 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC7 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC8 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC9 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit
XMRC10 GC100 GC100 GN100 VSS sg13_hv_nmos w=2u l=2u ; cascode unit

* 100 nA copies
XMCA NCA GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; one master unit, feeds the 10 nA PMOS line
XMCB GP10 GC100 NCA VSS sg13_hv_nmos w=2u l=2u ; one cascode unit
XMCC NCC GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; one master unit, feeds the VCP stack
XMCD VCP GC100 NCC VSS sg13_hv_nmos w=2u l=2u ; one cascode unit

* 10 nA PMOS line, ten-unit diode
* PMOS copies hold their ratio within 0.5 % from 0.3 V to 3 V of V_SD, so they need no cascode.
XMPR1 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit, 10 nA each
XMPR2 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR3 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR4 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR5 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR6 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR7 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR8 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR9 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit
XMPR10 GP10 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; diode unit

* IBLS, 100 nA sourced
XMLS1 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; ten units
XMLS2 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS3 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS4 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS5 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS6 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS7 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS8 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS9 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit
XMLS10 IBLS GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; output unit

* VCN feed, 100 nA, and the 10 nA feed of the 5 nA NMOS line
* Every NMOS copy below waits for VCN, so its feed is sized to charge about 2 pF of
* cascode gates within 20 us of wake-up.
XMVF1 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; ten units
XMVF2 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF3 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF4 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF5 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF6 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF7 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF8 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF9 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMVF10 VCN GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; feed unit
XMNF GN5 GP10 VDD VDD sg13_hv_pmos w=1u l=10u ; one unit, 10 nA

* Cascode bias stacks
* A narrow two-device diode sits near 0.9 V (NMOS) or 1.1 V (PMOS) at these currents and
* follows its own threshold over the corners.
XMVN1 VCN VCN VN1 VSS sg13_hv_nmos w=0.6u l=10u ; VCN stack, 100 nA, W/L 0.03
XMVN2 VN1 VCN VSS VSS sg13_hv_nmos w=0.6u l=10u ; VCN stack
XMVP1 VCP VCP VP1 VDD sg13_hv_pmos w=0.6u l=10u ; VCP stack, 100 nA, same density as VCN
XMVP2 VP1 VCP VDD VDD sg13_hv_pmos w=0.6u l=10u ; VCP stack

* 5 nA NMOS line, low-voltage cascodes on VCN
* Long NMOS gain about 1.5 % per volt of V_DS, so every copy sits under a cascode and the
* diode is taken from the cascode drain: all mains see the same V_DS near 0.3 V.
XMNR1A NR5 GN5 NR5M VSS sg13_hv_nmos w=1u l=10u ; diode unit, 5 nA, stack of two for 20 um2 at W/L 0.05
XMNR1B NR5M GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMNR2A NR5 GN5 NR5M VSS sg13_hv_nmos w=1u l=10u ; diode unit
XMNR2B NR5M GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XMNRC1 GN5 VCN NR5 VSS sg13_hv_nmos w=1u l=2u ; cascode unit, low V_GS leaves the main 0.3 V or more
XMNRC2 GN5 VCN NR5 VSS sg13_hv_nmos w=1u l=2u ; cascode unit

* IBOL and IBOD, 10 nA sunk each
XMOL1A NOL GN5 NOLM VSS sg13_hv_nmos w=1u l=10u ; two units
XMOL1B NOLM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMOL2A NOL GN5 NOLM VSS sg13_hv_nmos w=1u l=10u ; output unit
XMOL2B NOLM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XMOLC1 IBOL VCN NOL VSS sg13_hv_nmos w=1u l=2u ; cascode unit, output down to 0.6 V
XMOLC2 IBOL VCN NOL VSS sg13_hv_nmos w=1u l=2u ; cascode unit
XMOD1A NOD GN5 NODM VSS sg13_hv_nmos w=1u l=10u ; two units
XMOD1B NODM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMOD2A NOD GN5 NODM VSS sg13_hv_nmos w=1u l=10u ; output unit
XMOD2B NODM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XMODC1 IBOD VCN NOD VSS sg13_hv_nmos w=1u l=2u ; cascode unit
XMODC2 IBOD VCN NOD VSS sg13_hv_nmos w=1u l=2u ; cascode unit

* IBEQ, 15 nA sunk
XMEQ1A NEQ GN5 NEQM VSS sg13_hv_nmos w=1u l=10u ; three units
XMEQ1B NEQM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMEQ2A NEQ GN5 NEQM VSS sg13_hv_nmos w=1u l=10u ; output unit
XMEQ2B NEQM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XMEQ3A NEQ GN5 NEQM VSS sg13_hv_nmos w=1u l=10u ; output unit
XMEQ3B NEQM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XMEQC1 IBEQ VCN NEQ VSS sg13_hv_nmos w=1u l=2u ; cascode unit
XMEQC2 IBEQ VCN NEQ VSS sg13_hv_nmos w=1u l=2u ; cascode unit
XMEQC3 IBEQ VCN NEQ VSS sg13_hv_nmos w=1u l=2u ; cascode unit

* Feed of the 1 nA PMOS line, 5 nA
XMPF1A NPF GN5 NPFM VSS sg13_hv_nmos w=1u l=10u ; one unit
XMPF1B NPFM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMPFC1 GP1 VCN NPF VSS sg13_hv_nmos w=1u l=2u ; cascode unit

* 1 nA PMOS line, five-unit diode
* IBPED and IBKA share this diode, so their 1 : 5 ratio rests on unit matching only. Each
* unit is a stack of two with 40 um2 of gate, about 2 % sigma on the ratio.
XMQR1A NQR1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; diode unit, 1 nA, W/L 0.1
XMQR1B GP1 GP1 NQR1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack
XMQR2A NQR2 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; diode unit
XMQR2B GP1 GP1 NQR2 VDD sg13_hv_pmos w=2u l=10u ; stack
XMQR3A NQR3 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; diode unit
XMQR3B GP1 GP1 NQR3 VDD sg13_hv_pmos w=2u l=10u ; stack
XMQR4A NQR4 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; diode unit
XMQR4B GP1 GP1 NQR4 VDD sg13_hv_pmos w=2u l=10u ; stack
XMQR5A NQR5 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; diode unit
XMQR5B GP1 GP1 NQR5 VDD sg13_hv_pmos w=2u l=10u ; stack
XMPED1A NPED1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBPED, one unit
XMPED1B IBPED GP1 NPED1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack
XMKA1A NKA1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBKA, five units
XMKA1B IBKA GP1 NKA1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack
XMKA2A NKA2 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBKA unit
XMKA2B IBKA GP1 NKA2 VDD sg13_hv_pmos w=2u l=10u ; stack
XMKA3A NKA3 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBKA unit
XMKA3B IBKA GP1 NKA3 VDD sg13_hv_pmos w=2u l=10u ; stack
XMKA4A NKA4 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBKA unit
XMKA4B IBKA GP1 NKA4 VDD sg13_hv_pmos w=2u l=10u ; stack
XMKA5A NKA5 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; IBKA unit
XMKA5B IBKA GP1 NKA5 VDD sg13_hv_pmos w=2u l=10u ; stack
XMTI1A NTI1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; hold timer current, two units
XMTI1B TIMER GP1 NTI1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack
XMTI2A NTI2 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; hold timer unit
XMTI2B TIMER GP1 NTI2 VDD sg13_hv_pmos w=2u l=10u ; stack
XMQF1A NQF1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; one unit into the 500 pA line
XMQF1B GN500P GP1 NQF1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack

* 500 pA NMOS line
XMSR1 GN500P GN500P VSS VSS sg13_hv_nmos w=0.3u l=10u ; diode unit, 500 pA each
XMSR2 GN500P GN500P VSS VSS sg13_hv_nmos w=0.3u l=10u ; diode unit
XMRS REPS GN500P VSS VSS sg13_hv_nmos w=0.3u l=10u ; replica source current, one unit

* Follower replica and its loop
* The OTA sets VGREP so that the replica source REPS sits at VREF, which puts VGREP at
* VREF plus the follower V_GS at 500 pA with the body 1 V below the source.
XMRF VDD VGREP REPS VSS sg13_hv_nmos w=4u l=2u ; same device as the cathode follower

* Replica OTA
* VGREP starts from VSS at wake-up and must settle within about 0.3 ms, so this OTA slews
* at 10 V/ms (10 nA into 1 pF). The equaliser cav_eqn slews at about 0.2 V/ms and would take
* several milliseconds, longer than the hold window.
XMRA RD VREF RT VSS sg13_hv_nmos w=4u l=4u ; input pair, 16 um2, about 2 mV sigma
XMRB VGREP REPS RT VSS sg13_hv_nmos w=4u l=4u ; input pair, inverting side on REPS
XMRC RD RD VDD VDD sg13_hv_pmos w=2u l=10u ; mirror load, long for low offset
XMRD VGREP RD VDD VDD sg13_hv_pmos w=2u l=10u ; mirror load
XMRT1A RT GN5 RTM VSS sg13_hv_nmos w=1u l=10u ; tail, two 5 nA units without cascode
XMRT1B RTM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMRT2A RT GN5 RTM VSS sg13_hv_nmos w=1u l=10u ; tail unit
XMRT2B RTM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; stack
XCR VGREP VSS cap_cmim w=26u l=26u ; 1.0 pF, sets the unity gain well below the REPS pole

* Hold buffer, on only in the hold window
* The replica OTA cannot charge 2 x 30 pF of follower gate in the window, so a unity-gain
* five-transistor buffer with a 600 nA tail carries the charge. Outside the window its
* input, tail and output are parked at VSS, so that it draws nothing and no node floats.
XMBT1 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail, six master units
XMBT2 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail unit
XMBT3 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail unit
XMBT4 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail unit
XMBT5 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail unit
XMBT6 BT GN100 VSS VSS sg13_hv_nmos w=2u l=10u ; tail unit
XMBIN BIN HOLD VGREP VSS sg13_hv_nmos w=0.3u l=2u ; input switch, small charge into VGREP
XMBIP BIN HOLDB VGREP VDD sg13_hv_pmos w=0.3u l=2u ; input switch
XMBA BD BIN BT VSS sg13_hv_nmos w=4u l=2u ; input pair
XMBB VBUF VBUF BT VSS sg13_hv_nmos w=4u l=2u ; input pair, output fed back
XMBC BD BD VDD VDD sg13_hv_pmos w=8u l=10u ; mirror load, long so that its V_SD step adds little offset
XMBD VBUF BD VDD VDD sg13_hv_pmos w=8u l=10u ; mirror load
* The input and tail parks are weak on purpose: a strong park pulls charge out of VGREP
* through the input switch while it is still opening, a kick of several mV.
XMBK1 BIN HOLDB BKM VSS sg13_hv_nmos w=0.3u l=10u ; parks the input, weak stack of two
XMBK2 BKM HOLDB VSS VSS sg13_hv_nmos w=0.3u l=10u ; input park stack
XMBK3 BT HOLDB VSS VSS sg13_hv_nmos w=0.3u l=10u ; parks the tail in power-down, weak
XMBK4 VBUF HOLDB VSS VSS sg13_hv_nmos w=0.3u l=2u ; parks the output

* Follower gate switches
* Long, narrow transmission gates: off, each leaks under 0.3 pA at fast_hot, and on they
* still settle 30 pF within tens of microseconds.
XMGLN GL HOLD VBUF VSS sg13_hv_nmos w=0.3u l=2u ; GL switch
XMGLP GL HOLDB VBUF VDD sg13_hv_pmos w=0.3u l=2u ; GL switch
XMGDN GD HOLD VBUF VSS sg13_hv_nmos w=0.3u l=2u ; GD switch
XMGDP GD HOLDB VBUF VDD sg13_hv_pmos w=0.3u l=2u ; GD switch

* Node S precharge
* S carries 14 pF and only the difference current, so from its power-down level it would
* take about 15 ms to rise at 1 nA. In the window it is held at IBLS, the x10 cascode bias:
* two diodes at the level-shift follower's current density, one over VSS and one over the
* first, so that IBLS follows S's own level (the follower over the x10 input) and sits about
* 0.15 V above S at 1 nA. S then settles from above, which the x10 input does within a few
* of its own time constants; from below it would rise only at the input current. IBLS is a
* live node that is charged anyway, where a replica of its own (tried first) left Newton
* unable to find the working point.
* An NMOS alone passes IBLS; a PMOS here would put its gate-induced drain leakage onto S
* when off.
XMSPN SP HOLD IBLS VSS sg13_hv_nmos w=0.3u l=4u ; S switch, long and narrow since its leakage lands on S

* Hold timer, cleared by PD
XCT TIMER VSS cap_cmim w=26u l=26u ; 1.0 pF, 2 nA reaches the trip point in about 1 ms
XMTR TIMER PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; reset, narrow for leakage
XMTL TIMER TQB VDD VDD sg13_hv_pmos w=0.3u l=2u ; holds the expired timer at VDD, weaker than the reset
XMTA TP1 TIMER VDD VDD sg13_hv_pmos w=1u l=2u ; Schmitt pull-up pair, long to limit the crowbar
XMTB TQB TIMER TP1 VDD sg13_hv_pmos w=1u l=2u ; Schmitt pull-up pair
XMTC TP1 TQB VSS VDD sg13_hv_pmos w=0.5u l=2u ; hysteresis feedback
XMTD TN1 TIMER VSS VSS sg13_hv_nmos w=0.5u l=2u ; Schmitt pull-down pair
XMTE TQB TIMER TN1 VSS sg13_hv_nmos w=0.5u l=2u ; Schmitt pull-down pair
XMTF TN1 TQB VDD VSS sg13_hv_nmos w=0.5u l=2u ; hysteresis feedback
XMCTQ VSS TQB VSS VSS sg13_hv_nmos w=5u l=5u ; about 0.1 pF of gate, slows the flip as in the entry timer
XMCTP VSS TP1 VSS VSS sg13_hv_nmos w=5u l=5u ; about 0.1 pF of gate
XMCTN VSS TN1 VSS VSS sg13_hv_nmos w=5u l=5u ; about 0.1 pF of gate

* Entry timer, cleared by PD
XMTJ1A NTJ1 GP1 VDD VDD sg13_hv_pmos w=2u l=10u ; entry timer current, one unit of the 1 nA line
XMTJ1B ETIMER GP1 NTJ1 VDD sg13_hv_pmos w=2u l=10u ; lower half of the stack
XCE ETIMER VSS cap_cmim w=34u l=34u ; 1.7 pF, 1 nA reaches the trip point in about 3.5 ms
XMER ETIMER PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; reset, narrow for leakage
* Held only by its nanoampere source, an expired timer node sits some 26 MOhm from VDD,
* and Newton lost it from the guesses in most operating points at 1 nA of light. The latch
* holds it at VDD once the trigger has flipped; the reset still wins in power-down.
XMEL ETIMER EQB VDD VDD sg13_hv_pmos w=0.3u l=2u ; holds the expired timer at VDD, weaker than the reset
XMEA EP1 ETIMER VDD VDD sg13_hv_pmos w=1u l=2u ; Schmitt pull-up pair, long to limit the crowbar
XMEB EQB ETIMER EP1 VDD sg13_hv_pmos w=1u l=2u ; Schmitt pull-up pair
XMEC EP1 EQB VSS VDD sg13_hv_pmos w=0.5u l=2u ; hysteresis feedback
XMED EN1 ETIMER VSS VSS sg13_hv_nmos w=0.5u l=2u ; Schmitt pull-down pair
XMEE EQB ETIMER EN1 VSS sg13_hv_nmos w=0.5u l=2u ; Schmitt pull-down pair
XMEF EN1 EQB VDD VSS sg13_hv_nmos w=0.5u l=2u ; hysteresis feedback
* The flip of this Schmitt trigger is regenerative, and with its nodes on wire loads alone
* it took femtosecond steps: transients stopped with "timestep too small" at the flip
* (node HN or the photodiode junction), depending on the time of wake-up. A gate of about
* 0.5 pF on each node slows the flip to about 0.25 us, far below the delay's 3.5 ms.
XMCEQ VSS EQB VSS VSS sg13_hv_nmos w=10u l=10u ; about 0.5 pF of gate
XMCEP VSS EP1 VSS VSS sg13_hv_nmos w=10u l=10u ; about 0.5 pF of gate
XMCEN VSS EN1 VSS VSS sg13_hv_nmos w=10u l=10u ; about 0.5 pF of gate
XMEG ENTRY EQB VSS VSS sg13_hv_nmos w=1u l=0.5u ; inverter, ENTRY high once the delay is over
XMEH ENTRY EQB VDD VDD sg13_hv_pmos w=2u l=0.5u ; inverter

* HOLD = PDB and not expired
XMWA HOLDB PDB HWS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMWB HWS TQB VSS VSS sg13_hv_nmos w=1u l=0.5u ; NAND, series pair
XMWC HOLDB PDB VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMWD HOLDB TQB VDD VDD sg13_hv_pmos w=1u l=0.5u ; NAND, parallel pull-up
XMWE HOLD HOLDB VSS VSS sg13_hv_nmos w=1u l=0.5u ; inverter
XMWF HOLD HOLDB VDD VDD sg13_hv_pmos w=2u l=0.5u ; inverter

* Boost, the first part of the window
* BKC is preset to VDD in power-down and let go when PDB rises; a 5 nA sink then ramps it
* down, and an inverter pair turns the ramp into a pulse of about 0.8 ms. The boost follows
* BKC alone, so it is also on in power-down, where the lines it switches are clamped. In DC
* BKC sits firmly at VSS, so the boost is off whatever state the hold timer is in: a boost
* gated from the timer let Newton wander between the boosted and the normal bias and miss
* the working point, and one gated from PD as well lost the loops bench's working point.
* XMUA and XMUB have their gates on BKC, so BKC must stay inside the rails through both PD
* edges. Two gate capacitors on PD push it inwards ahead of each switch edge: as PD falls
* the PMOS one, inverted only while BKC is high, takes BKC about 20 mV below VDD before the
* preset lets go; as PD rises the NMOS one, inverted only while BKC is low, lifts it before
* the preset's gate swings.
XCB BKC VSS cap_cmim w=37u l=37u ; 2.0 pF, sets the ramp with the 5 nA sink
XMKW BKC PD BKC VDD sg13_hv_pmos w=0.5u l=10u ; wake kick, 23 fF of gate
XMKE BKC PD BKC VSS sg13_hv_nmos w=0.5u l=10u ; entry kick, 23 fF of gate
XMBKP BKC PDB VDD VDD sg13_hv_pmos w=2u l=0.5u ; preset, about 1 kOhm so that coupled charge cannot lift BKC off VDD
XMBKA BKC GN5 BKM VSS sg13_hv_nmos w=1u l=10u ; 5 nA ramp sink, one unit of the 5 nA line
XMBKB BKM GN5 VSS VSS sg13_hv_nmos w=1u l=10u ; lower half of the stack
XMUA BSTB BKC VDD VDD sg13_hv_pmos w=1u l=2u ; ramp inverter, long to limit the crowbar on the slow ramp
XMUB BSTB BKC VSS VSS sg13_hv_nmos w=0.5u l=2u ; ramp inverter
XMUG BST BSTB VSS VSS sg13_hv_nmos w=1u l=0.5u ; inverter
XMUH BST BSTB VDD VDD sg13_hv_pmos w=2u l=0.5u ; inverter

* Pedestal boost
* In the boost 100 nA more enters IBPED, so that each chain carries about 25 nA: the pedestal
* and keep-alive lines, the dark mirror drain, the N flip diode and its output drain then
* charge within about 100 us instead of several milliseconds at 250 pA.
XMPBA NPB GP10 VDD VDD sg13_hv_pmos w=10u l=10u ; ten units of the 10 nA line
XMPBS IBPED BST NPB VSS sg13_hv_nmos w=1u l=1u ; NMOS switch, off it leaks nothing into IBPED
XMPBK NPB BST VDD VDD sg13_hv_pmos w=0.3u l=2u ; holds the idle copy's drain at VDD, a node Newton cannot find otherwise

* Equaliser boost
* The equalisers slew at 0.2 V/ms from their rails. With 41 times their tail current in the
* boost they find the working level of the boosted chains themselves, so that GA, GB and GC
* are restored by their own live loops, and twice their tail for the rest of the window
* brings them to the level of the chains' own currents. More than about twice would bring
* eq B's crossover up to the pole of the dark mirror drain at 250 pA.
XMEBA NEB1 GN100 VSS VSS sg13_hv_nmos w=12u l=10u ; six master units, 600 nA
XMEBS IBEQ BST NEB1 VSS sg13_hv_nmos w=1u l=1u ; boost switch
XMEHA NEB2 GN100 VSS VSS sg13_hv_nmos w=0.3u l=10u ; 15 nA, a narrow master copy
XMEHS IBEQ HOLD NEB2 VSS sg13_hv_nmos w=1u l=1u ; window switch

* Power-down clamps
* Narrow and 2 um long, so that off they leak well under 1 % of the least line current.
XMZA GC100 PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; master cascode gate to VSS
XMZB GN100 PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; master gate to VSS
XMZC GN5 PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; 5 nA line to VSS
XMZD VCN PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; VCN to VSS
XMZE GN500P PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; 500 pA line to VSS
XMZF VGREP PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; replica gate to VSS
XMZG REPS PD VSS VSS sg13_hv_nmos w=0.3u l=2u ; replica source to VSS
XMZH GP10 PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ; 10 nA line to VDD
XMZI GP1 PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ; 1 nA line to VDD
XMZJ VCP PDB VDD VDD sg13_hv_pmos w=0.3u l=2u ; VCP to VDD

* Chain cascode gates in power-down
* GA and GB rest at VSS, so that both P cascodes conduct from the first moment of the
* wake-up: the mirror currents then charge S and the N flip diode at once instead of
* waiting for the mirror drains to rise and the equalisers to come down from VDD.
XMZK GA PD VSS VSS sg13_hv_nmos w=0.3u l=4u ; GA to VSS, long so that off it leaks fA onto eq A's output
XMZL GB PD VSS VSS sg13_hv_nmos w=0.3u l=4u ; GB to VSS

* Logic wire loads
* Each logic net carries a few fF of local wiring. Left at device capacitance alone, the
* decode nets let ngspice's Newton step fail at the fast Schmitt edges ("timestep too
* small" at HN when the entry delay ends, and at the GS inputs with trapezoidal
* integration), which no routed net would show.
XWGS2B GS2B VSS cparasitic c=5f
XWGS1B GS1B VSS cparasitic c=5f
XWANY ANY VSS cparasitic c=5f
XWHN HN VSS cparasitic c=5f
XWHNS HNS VSS cparasitic c=5f
XWHNR HNR VSS cparasitic c=5f
XWMN MN VSS cparasitic c=5f
XWMNS MNS VSS cparasitic c=5f
XWMNR MNR VSS cparasitic c=5f
XWLN LN VSS cparasitic c=5f
XWLNS LNS VSS cparasitic c=5f
XWLNR LNR VSS cparasitic c=5f
XWPDS PDS VSS cparasitic c=5f
XWSP1 SP1 VSS cparasitic c=5f
XWSN1 SN1 VSS cparasitic c=5f
XWTQB TQB VSS cparasitic c=5f
XWTP1 TP1 VSS cparasitic c=5f
XWTN1 TN1 VSS cparasitic c=5f
XWEQB EQB VSS cparasitic c=5f
XWEP1 EP1 VSS cparasitic c=5f
XWEN1 EN1 VSS cparasitic c=5f
XWENTRY ENTRY VSS cparasitic c=5f
XWHOLD HOLD VSS cparasitic c=5f
XWHOLDB HOLDB VSS cparasitic c=5f
XWHWS HWS VSS cparasitic c=5f
XWBSTB BSTB VSS cparasitic c=5f
XWBST BST VSS cparasitic c=5f
.ends cav_bias

* Bench sources around the IP: photodiode, IBIAS current source and the fixture

* Photodiode, anode on A, light current in nA given by the voltage of L
* The kit junction gives the capacitance and its own reverse leakage; the B source adds the
* dark law I = idark70 * 2^((T-70)/8) * VR / sqrt(|VR| + 1 mV), which is the square-root
* law within 0.05 % at 1 V and passes smoothly through zero, so a forward-biased cathode
* cannot abort the run.
* At 1 V reverse the junction is C = 0.715 fF/um2 x side^2 + 0.018 fF/um x 4 side (an .ac
* run of dantenna at 10, 20 and 30 um, typical): 1.94 pF at 52 um. With the 30 fF wire
* load of KL in cav_top, a 25.6 um side gives 0.471 + 0.030 = 0.50 pF at the cathode and
* a 74.5 um side 3.974 + 0.030 = 4.00 pF, the ends of the supported range.
.subckt cav_photodiode K A L idark70=500p side=52u
XJ A K dantenna l={side} w={side} ; square, 52 um for the nominal 2.0 pF at 1 V reverse
BDARK K A I = {idark70} * pow(2, (temper - 70) / 8) * v(K, A) / sqrt(abs(v(K, A)) + 1m)
BLIGHT K A I = 1e-9 * v(L)
.ends cav_photodiode

* diode sides: the nominal bench diode and the ends of the range
.param pd_side_nominal=52u pd_side_small=25.6u pd_side_large=74.5u

* IBIAS source
* A kit PMOS on VDD whose gate is mirrored through a resistor from a reference diode on
* its own rail (a plain resistor: the kit's rppd stalls the time step at GS edges), so
* that only the output current counts in I(VDD). The rail follows VDD, as the supply of
* a real current reference would, so a supply step does not become a bias step. When the
* IP opens its input, the drain rises to VDD and the current falls to leakage. The
* reference current steps by the fraction step at time tstep.
.subckt cav_ibias_source OUT VDD VREFRAIL VSS ibias=1u step=0 tstep=1
XMREF GREF GREF VREFRAIL VREFRAIL sg13_hv_pmos w=4u l=2u ; reference diode at 1 uA
IREF GREF VSS PWL(0 {ibias} {tstep} {ibias} {tstep + 1u} {ibias * (1 + step)})
RG GREF GOUT 14k
XMOUT OUT GOUT VDD VDD sg13_hv_pmos w=4u l=2u ; output device, same as the reference
.ends cav_ibias_source

* Surroundings of the IP: both photodiodes, VREF through 10 kOhm, IBIAS, GS through 1 kOhm
* and the 100 kOhm load. LIGHT is the photocurrent in nA on the light diode. Both diodes
* take the side pd_side: the kit junction's leakage is mostly its corner term, about 227 pA
* at 70 C whatever the area, so only equal diodes cancel it.
.subckt cav_surround KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS LIGHT GS2D GS1D idark70=500p
+ ibias_step=0 ibias_tstep=1 pd_side=52u
XPDL KL VSS LIGHT cav_photodiode idark70={idark70} side={pd_side}
XPDD KD VSS VSS cav_photodiode idark70={idark70} side={pd_side}
VREFS REFS VSS 1.0
RREF REFS VREF 10k
ERAIL RAIL VSS VDD VSS 1
XIB IBIAS VDD RAIL VSS cav_ibias_source step={ibias_step} tstep={ibias_tstep}
RGS2 GS2D GS2 1k
RGS1 GS1D GS1 1k
RLOAD IOUT VSS 100k
.ends cav_surround

* Fixture: the IP in its surroundings
.subckt cav_fixture VDD VSS LIGHT GS2D GS1D IOUT idark70=500p ibias_step=0 ibias_tstep=1
+ pd_side=52u
XTOP KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS cav_top
XSUR KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS LIGHT GS2D GS1D cav_surround idark70={idark70}
+ ibias_step={ibias_step} ibias_tstep={ibias_tstep} pd_side={pd_side}
.ends cav_fixture

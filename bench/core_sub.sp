* Subtraction error of the core at S: 500 pA dark on both cathodes, 1 nA of light
* The cathode OTAs and the x10 stage are the bench's surroundings, as schematics.
.include spice/cav_ota.spice
.include spice/cav_x10.spice
.include bench/cav_sources.spice

VDD vdd 0 {vdd}
VLIGHT light 0 1.0

* photodiodes and the cathode loops, VREF through 10 kOhm
XPDL kl 0 light cav_photodiode idark70=500p
XPDD kd 0 0 cav_photodiode idark70=500p
VREFS refs 0 1.0
RREF refs vref 10k
XOTAL vref kl gl ibol 0 vdd 0 cav_ota
XOTAD vref kd gd ibod 0 vdd 0 cav_ota

* the core, its equaliser outputs closed on the cascode gates as in cav_top
XCORE kl kd gl gd s ga ga gb gb gc gc ibeq ibped 0 vdd 0 cav_core

* S into the x10 stage through an ammeter; the x10 output into a PMOS diode, as the
* array's input unit takes it
VS s sx 0
XX10 sx g10 g10 x10o ibls 0 vdd 0 cav_x10
XMAI x10o x10o vdd vdd sg13_hv_pmos w=10u l=2u ; stands for the array's input diode

* bias currents through kit mirrors, at the values cav_bias gives
XBOL ibol vdd 0 core_sink iref=10n
XBOD ibod vdd 0 core_sink iref=10n
XBEQ ibeq vdd 0 core_sink iref=15n
XBPED ibped vdd 0 core_source iref=1n
XBLS ibls vdd 0 core_source iref=100n

.subckt core_sink OUT VDD VSS iref=10n
IREF VDD G {iref}
XMD G G VSS VSS sg13_hv_nmos w=1u l=10u ; reference diode
XMO OUT G VSS VSS sg13_hv_nmos w=1u l=10u ; output, same unit
.ends core_sink

.subckt core_source OUT VDD VSS iref=1n
IREF G VSS {iref}
XMD G G VDD VDD sg13_hv_pmos w=1u l=10u ; reference diode
XMO OUT G VDD VDD sg13_hv_pmos w=1u l=10u ; output, same unit
.ends core_source

* Own NWells of the core to the substrate, which the extraction leaves out: the kit's
* NWell and buried layer to substrate diode (ddnwpsub, the outer junction of isolbox)
* stands in, at the sizes that layout/cav_core.py prints, each at VDD (they sit 0.3 to
* 1 V lower). Kept apart from the core, they only estimate.
VWBL wbl 0 dc {vdd} ac 1
VWBD wbd 0 dc {vdd} ac 1
VWKO wko1 0 dc {vdd} ac 1
VWKD wkd1 0 dc {vdd} ac 1
XJBL wbl 0 ddnwpsub w=6.8u l=13.2u ; light cascode well, XMMLC
XJBD wbd 0 ddnwpsub w=4.1u l=5.2u ; dark cascode well, XMMDC
XJKO wko1 0 ddnwpsub w=13.1u l=4.2u ; keep-alive output well, XMKO1
XJKD wkd1 0 ddnwpsub w=59.8u l=4.2u ; keep-alive diode well, XMKD1

* starting guesses of the working state
.nodeset v(kl)=1.0 v(kd)=1.0 v(gl)=1.65 v(gd)=1.6 v(s)=1.1 v(sx)=1.1 v(g10)=0.4
.nodeset v(xcore.xl)={vdd-0.35} v(xcore.bl)={vdd-0.35} v(xcore.xd)={vdd-0.3} v(xcore.bd)={vdd-0.3}
.nodeset v(xcore.xn)=0.33 v(xcore.bn)=0.33 v(ga)={vdd-0.9} v(gb)={vdd-0.9} v(gc)=0.7

.control
set num_threads=1
op
* current out of S less the 50 pA keep-alive, which the output array returns, less the light
let error_pa = (i(vs) - 50p - 1n) * 1e12
let s_v = v(s)
print error_pa s_v
set error_first = $&error_pa

* same point at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
op
let error_tight_pa = (i(vs) - 50p - 1n) * 1e12
let gmin_shift_pa = abs(error_tight_pa - $error_first)
print error_tight_pa gmin_shift_pa

* own wells: leakage and capacitance
let well_bl_fa = -i(vwbl) * 1e15
let well_bd_fa = -i(vwbd) * 1e15
let well_ko1_fa = -i(vwko) * 1e15
let well_kd1_fa = -i(vwkd) * 1e15
print well_bl_fa well_bd_fa well_ko1_fa well_kd1_fa
ac lin 1 1k 1k
let well_bl_ff = -imag(i(vwbl)) / (2 * pi * 1k) * 1e15
let well_bd_ff = -imag(i(vwbd)) / (2 * pi * 1k) * 1e15
let well_ko1_ff = -imag(i(vwko)) / (2 * pi * 1k) * 1e15
let well_kd1_ff = -imag(i(vwkd)) / (2 * pi * 1k) * 1e15
print well_bl_ff well_bd_ff well_ko1_ff well_kd1_ff
.endc
.end

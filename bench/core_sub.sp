* Subtraction error of the core at S: 500 pA dark on both cathodes, 1 nA of light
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
.endc
.end

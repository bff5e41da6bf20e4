* Wake-up from power-down into high gain at 1 nA of light, and back into power-down
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice

* Schedule (ms): 0 power-down, 1 high gain, 11 power-down, 11.6 end. cavlume/post.py reads the same times.
* Supply ramped from 0 V in 10 us with no operating point: a powered-down IP is held only
* by picoampere leakage, and its operating point often fails to converge.
VDD vdd 0 PWL(0 0 10u {vdd})
VLIGHT light 0 1.0
VGS2 gs2 0 0
VGS1 gs1 0 PWL(0 0 1m 0 1.0001m {vdd} 11m {vdd} 11.0001m 0)
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
save v(iout) v(xfix.kl) v(xfix.kd) v(xfix.xtop.pd) v(vdd) v(xfix.xtop.xbias.bkc) v(xfix.xtop.xbias.bstb)
tran 1u 11.6m 0 10u uic
let iout = v(iout) / 100k
let kl = v(xfix.kl)
let kd = v(xfix.kd)
let pd = v(xfix.xtop.pd)
wrdata wake_tran.txt iout kl kd pd

* boost node of cav_bias and the terminals of the gates on it
let bkc = v(xfix.xtop.xbias.bkc)
let bstb = v(xfix.xtop.xbias.bstb)
let supply = v(vdd)
wrdata wake_boost.txt bkc bstb supply
.endc
.end

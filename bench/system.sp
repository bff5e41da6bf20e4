* Whole circuit from power-down through high, medium and low gain at 1 nA, then dark and light
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice

* Schedule (ms): 0 power-down, 1 high, 16 medium with GS1 falling 1 us before GS2 rises,
* 24 low, 32 high, 40 medium, 46 high, 54 dark, 64 light, 79 end. cavlume/post.py reads
* the same times.
* Supply ramped from 0 V in 10 us with no operating point: a powered-down IP is held only
* by picoampere leakage, and its operating point often fails to converge.
VDD vdd 0 PWL(0 0 10u {vdd})
VLIGHT light 0 PWL(0 1.0 54m 1.0 54.0001m 0 64m 0 64.0001m 1.0)
VGS2 gs2 0 PWL(0 0 16.001m 0 16.0011m {vdd} 32m {vdd} 32.0001m 0 40m 0 40.0001m {vdd} 46m {vdd}
+ 46.0001m 0)
VGS1 gs1 0 PWL(0 0 1m 0 1.0001m {vdd} 16m {vdd} 16.0001m 0 24m 0 24.0001m {vdd} 40m {vdd}
+ 40.0001m 0 46m 0 46.0001m {vdd})
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
save v(iout) v(xfix.kl) v(xfix.kd) v(xfix.xtop.pd)
tran 1u 79m 0 10u uic
let iout = v(iout) / 100k
let kl = v(xfix.kl)
let kd = v(xfix.kd)
let pd = v(xfix.xtop.pd)
wrdata system_tran.txt iout kl kd pd

* the three modes again at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
tran 1u 32m 0 10u uic
let iout = v(iout) / 100k
wrdata system_tight.txt iout
.endc
.end

* Whole circuit from power-down through high, medium and low gain at 1 nA, then dark and light
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice

* Schedule (ms): 0 power-down, 1 high, 11 medium with GS1 falling 1 us before GS2 rises,
* 16 high, 21 low, 26 high, 31 dark, 39 light, 49 end. cavlume/post.py reads the same times.
* Supply ramped from 0 V in 10 us with no operating point: a powered-down IP is held only
* by picoampere leakage, and its operating point often fails to converge.
VDD vdd 0 PWL(0 0 10u {vdd})
VLIGHT light 0 PWL(0 1.0 31m 1.0 31.0001m 0 39m 0 39.0001m 1.0)
VGS2 gs2 0 PWL(0 0 11.001m 0 11.0011m {vdd} 16m {vdd} 16.0001m 0 21m 0 21.0001m {vdd} 26m {vdd}
+ 26.0001m 0)
VGS1 gs1 0 PWL(0 0 1m 0 1.0001m {vdd} 11m {vdd} 11.0001m 0 16m 0 16.0001m {vdd})
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
save v(iout) v(xfix.kl) v(xfix.kd) v(xfix.xtop.pd)
tran 1u 49m 0 10u uic
let iout = v(iout) / 100k
let kl = v(xfix.kl)
let kd = v(xfix.kd)
let pd = v(xfix.xtop.pd)
wrdata system_tran.txt iout kl kd pd

* the wake-up and the first high-gain reading again at gmin and abstol 100 times tighter;
* chgtol goes down with them to 1e-16, since at 1e-15 the slow_cold wake-up stalls in
* 1e-14 s steps, and at 1e-17 the hot ones do
option gmin=1e-17 abstol=1e-17 chgtol=1e-16
tran 1u 11m 0 10u uic
let iout = v(iout) / 100k
wrdata system_tight.txt iout
.endc
.end

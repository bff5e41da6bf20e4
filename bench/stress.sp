* Mode-change stress: GS from a seeded pseudo-random sequence at 1 nA of light
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice

* VGS2, VGS1 and the stop time stress_stop, from cavlume/stress.py. The supply ramps up in
* power-down, the IP wakes into high gain at 1 ms and settles to the reference level, GS2
* toggles between high and low gain every 50 us, then the drawn changes follow and the last
* one holds high gain for 10 ms.
.include bench/stress_sequence.spice

VDD vdd 0 PWL(0 0 10u {vdd})
VLIGHT light 0 1.0
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

* No tight-gmin rerun: every figure compares the output with its own level earlier in
* the run, or reads the logic, so leakage moves none of them.
.control
set num_threads=1
save v(iout) v(xfix.gs2) v(xfix.gs1) v(xfix.xtop.pd) v(vdd)
tran 1u $&stress_stop 0 10u uic
let iout = v(iout) / 100k
let gs2 = v(xfix.gs2)
let gs1 = v(xfix.gs1)
let pd = v(xfix.xtop.pd)
let vdd = v(vdd)
wrdata stress_tran.txt iout gs2 gs1 pd vdd
.endc
.end

* Records: light sequence through every mode, model of cav_top
.include bench/cav_sources.spice
.include bench/cav_model_fixture.spice

* Schedule (ms): 0 power-down at 1 nA, 1 high, 11 medium with GS1 falling 1 us before GS2
* rises, 16 low, 21 high, 26 light 10 nA, 30 light 1 nA, 40 dark, 70 light 1 nA, 80 end.
* The dark lasts 30 ms, since S then carries the keep-alive alone and its pole is slow.
* cavlume/records.py reads the same times.
VDD vdd 0 {vdd}
VLIGHT light 0 PWL(0 1.0 26m 1.0 26.0001m 10 30m 10 30.0001m 1.0 40m 1.0 40.0001m 0 70m 0
+ 70.0001m 1.0)
VGS2 gs2 0 PWL(0 0 11.001m 0 11.0011m {vdd} 21m {vdd} 21.0001m 0)
VGS1 gs1 0 PWL(0 0 1m 0 1.0001m {vdd} 11m {vdd} 11.0001m 0 16m 0 16.0001m {vdd})
XFIX vdd 0 light gs2 gs1 iout cav_model_fixture idark70=500p

.control
set num_threads=1
save v(iout)
tran 1u 80m 0 10u
let iout = v(iout) / 100k
wrdata records_sequence.txt iout
.endc

* High-gain light step 1 nA to 10 nA and back, then release from a 2 uA overload
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice
* The entry timer node is driven only by its 1 nA source; for a transient's operating
* point it is held at VDD, its level once the delay is over.
.ic v(xfix.xtop.xbias.etimer)={vdd}

* Schedule (ms): 2 up to 10 nA, 6 back to 1 nA, 16 overload 2 uA, 18 back to 1 nA, 40 end.
VDD vdd 0 {vdd}
VLIGHT light 0 PWL(0 1.0 2m 1.0 2.0001m 10 6m 10 6.0001m 1.0 16m 1.0 16.0001m 2000 18m 2000 18.0001m 1.0)
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
save v(iout) v(xfix.kl) v(xfix.kd)
tran 1u 40m 0 5u

* no figure from a start with a cathode loop off
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
wrdata step_tran.txt iout

* the rising step again at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
tran 1u 6m 0 5u
let iout = v(iout) / 100k
wrdata step_tight.txt iout
.endc
.end

* High-gain output at 1 nA through a 100 mV supply step with a 1 us edge, and a 10 % IBIAS step
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice
* The entry timer node is driven only by its 1 nA source; for a transient's operating
* point it is held at VDD, its level once the delay is over.
.ic v(xfix.xtop.xbias.etimer)={vdd}

* vstep is the supply step, bstep the fraction by which the bias reference steps, both at 2 ms
.param vstep=0.1 bstep=0
VDD vdd 0 PWL(0 {vdd} 2m {vdd} 2.001m {vdd + vstep})
VLIGHT light 0 1.0
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p ibias_step={bstep} ibias_tstep=2m

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
save v(iout) v(xfix.kl) v(xfix.kd)
tran 0.2u 8m 0 5u

* no figure from a start with a cathode loop off
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
wrdata supply_tran.txt iout

* bias path alone: 10 % IBIAS step, supply held
alterparam vstep=0
alterparam bstep=0.1
reset
tran 0.2u 8m 0 5u
let iout = v(iout) / 100k
wrdata supply_bias.txt iout

* supply step again at gmin and abstol 100 times tighter
alterparam vstep=0.1
alterparam bstep=0
reset
option gmin=1e-17 abstol=1e-17
tran 0.2u 8m 0 5u
let iout = v(iout) / 100k
wrdata supply_tight.txt iout
.endc
.end

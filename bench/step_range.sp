* High-gain light step 1 nA to 10 nA with the largest photodiode of the range, 4 pF at the cathode
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset_range.spice
* The entry timer node is driven only by its 1 nA source; for a transient's operating
* point it is held at VDD, its level once the delay is over.
.ic v(xfix.xtop.xbias.etimer)={vdd}

* slow_cold and slow_hot share a supply, so the guesses also follow the temperature
.param guess_temp=27

* Schedule (ms): 2 up to 10 nA, 16 end. The cathode of this diode recovers in a few ms,
* so the run goes on until its charging current is gone from the final value.
VDD vdd 0 {vdd}
VLIGHT light 0 PWL(0 1.0 2m 1.0 2.0001m 10)
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p pd_side={pd_side_large}

.control
set num_threads=1
* a failed analysis ends the run at once
set strict_errorhandling
alterparam guess_temp = $temp
reset

* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
save v(iout) v(xfix.kl) v(xfix.kd)
tran 1u 16m 0 5u

* no figure from a start with a cathode loop off
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
let kl = v(xfix.kl)
wrdata step_range_tran.txt iout kl

* the 1 nA level again at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
op
let iout = v(iout) / 100k
wrdata step_range_tight.txt iout
.endc
.end

* Whole circuit through high, medium, high, low and high gain at 1 nA of light
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice
* The entry timer node of cav_bias is driven only by its 1 nA source, and Newton from the
* guesses loses it at 1 nA of light. For the operating point alone (.ic without uic) it is
* held at VDD, its level once the delay is over.
.ic v(xfix.xtop.xbias.etimer)={vdd}

* Schedule (ms): 0 high, 1 medium with GS1 falling 1 us before GS2 rises, 6 high, 11 low,
* 16 high, 21 end. cavlume/post.py reads the same times.
VDD vdd 0 {vdd}
VLIGHT light 0 1.0
VGS2 gs2 0 PWL(0 0 1.001m 0 1.0011m {vdd} 6m {vdd} 6.0001m 0 11m 0 11.0001m {vdd} 16m {vdd} 16.0001m 0)
VGS1 gs1 0 PWL(0 {vdd} 1m {vdd} 1.0001m 0 6m 0 6.0001m {vdd})
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
save v(iout) v(xfix.kl) v(xfix.kd) v(xfix.xtop.pd)
tran 1u 21m 0 10u

* no figure from a start with a cathode loop off
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
let kl = v(xfix.kl)
let kd = v(xfix.kd)
let pd = v(xfix.xtop.pd)
wrdata system_tran.txt iout kl kd pd

* the first high-gain reading again at gmin and abstol 100 times tighter; chgtol goes down
* with them to 1e-16, since tight runs stalled in 1e-14 s steps at slow_cold with 1e-15
* and at the hot corners with 1e-17
option gmin=1e-17 abstol=1e-17 chgtol=1e-16
tran 1u 1m 0 10u
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "tight operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
wrdata system_tight.txt iout
.endc
.end

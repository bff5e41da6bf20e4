* Dark cancellation: 500 pA dark on both diodes, 1 nA light, high gain
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice

VDD vdd 0 {vdd}
VLIGHT light 0 1.0
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
set wr_singlescale=0
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
op
* no figure from a fallback or with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
let cathode_diff = v(xfix.kl) - v(xfix.kd)
wrdata dark_op.txt iout cathode_diff
print v(xfix.kl) v(xfix.kd) v(xfix.xtop.s) v(xfix.xtop.gl) v(xfix.xtop.gd)

* same point at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
op
let iout = v(iout) / 100k
let cathode_diff = v(xfix.kl) - v(xfix.kd)
wrdata dark_tight.txt iout cathode_diff
.endc
.end

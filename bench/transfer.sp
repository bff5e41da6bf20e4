* DC transfer in each gain mode over its input range
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice

VDD vdd 0 {vdd}
VLIGHT light 0 10
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

* light in nA: high 0.01 to 10, medium 0.1 to 100, low 1 to 1000, each swept downwards
* because the operating point at the least light fails at slow_cold
.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
op
* no figure from a fallback or with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
save v(iout) v(vdd)
dc vlight 9.91 0.01 -0.1
let iout = v(iout) / 100k
wrdata transfer_high.txt iout
let vddv = v(vdd)[0]
set vddvalue = $&vddv
alter vgs2 dc=$vddvalue
alter vgs1 dc=0
dc vlight 99.1 0.1 -1
let iout = v(iout) / 100k
wrdata transfer_medium.txt iout
alter vgs1 dc=$vddvalue
dc vlight 991 1 -10
let iout = v(iout) / 100k
wrdata transfer_low.txt iout

* high gain again at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
alter vgs2 dc=0
dc vlight 9.91 0.01 -0.1
let iout = v(iout) / 100k
wrdata transfer_high_tight.txt iout
.endc
.end

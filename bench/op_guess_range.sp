* Operating point at the start of the step_range bench, written out as its starting guesses
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice

VDD vdd 0 {vdd}
VLIGHT light 0 0.01
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p pd_side={pd_side_large}

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0

* With the largest diode Newton misses 1 nA from the guesses of the least input, so the
* sweep starts at 10 pA, their own point, and each step starts from the one before.
dc vlight 0.01 1.0 0.01

* no guesses from an operating point with a cathode loop off
let last = length(v(xfix.kl)) - 1
let cathode_error = max(abs(v(xfix.kl)[last] - 1.0), abs(v(xfix.kd)[last] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
wrnodev op_nodes.ic
let iout_na = v(iout)[last] / 100k * 1e9
print iout_na
.endc
.end

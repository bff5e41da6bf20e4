* Operating point in high gain at 10 pA, the least input, written out as starting guesses for the other benches
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
* hand-written seeds, then the last generated guesses, which win where both name a node;
* a guess on a node that no longer exists is skipped with a warning
.include bench/cav_nodeset_seed.spice
.include bench/cav_nodeset.spice

VDD vdd 0 {vdd}
VLIGHT light 0 0.01
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
op

* no guesses from an operating point with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
wrnodev op_nodes.ic
let iout_na = v(iout) / 100k * 1e9
print iout_na
.endc
.end

* Repro: GS2 toggled between high and low gain, state before the stall
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice

VDD vdd 0 {vdd}
VLIGHT light 0 1.0
VGS2 gs2 0 PULSE(0 {vdd} 100u 100n 100n 50u 100.2u)
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
optran 1 1 1 0 10u 0
save all
tran 1u 5m 0.799m 10u
echo "after the stall"
print length(time)
write diag.raw
.endc
.end

* Records: dark residual from 0 to 70 C, model of cav_top
* 500 pA dark at 70 C on both diodes through the bench law, 1 nA light, high gain
.include bench/cav_sources.spice
.include bench/cav_model_fixture.spice

VDD vdd 0 {vdd}
VLIGHT light 0 1.0
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_model_fixture idark70=500p

.control
set num_threads=1
op
* no figure with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
save v(iout) v(xfix.kl) v(xfix.kd)
dc temp 0 70 1
let iout = v(iout) / 100k
let cathode_diff = v(xfix.kl) - v(xfix.kd)
wrdata records_dark.txt iout cathode_diff
.endc

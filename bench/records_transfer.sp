* Records: transfer of each mode, 200 points in equal ratios, model of cav_top
.include bench/cav_sources.spice
.include bench/cav_model_fixture.spice

VDD vdd 0 {vdd}

* light in nA at sweep index k: v(lo) * (v(hi) / v(lo))^(k / 199)
VSW sw 0 199
VLO lo 0 0.01
VHI hi 0 10
BLIGHT light 0 V = v(lo) * pow(v(hi) / v(lo), v(sw) / 199)
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_model_fixture idark70=500p

* high 0.01 to 10 nA, medium 0.1 to 100 nA, low 1 to 1000 nA, each swept downwards
.control
set num_threads=1
op
* no figure with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
save v(iout) v(light) v(vdd)
dc vsw 199 0 -1
let light = v(light)
let iout = v(iout) / 100k
wrdata records_transfer_high.txt light iout
let vddv = v(vdd)[0]
set vddvalue = $&vddv
alter vgs2 dc=$vddvalue
alter vgs1 dc=0
alter vlo dc=0.1
alter vhi dc=100
dc vsw 199 0 -1
let light = v(light)
let iout = v(iout) / 100k
wrdata records_transfer_medium.txt light iout
alter vgs1 dc=$vddvalue
alter vlo dc=1
alter vhi dc=1000
dc vsw 199 0 -1
let light = v(light)
let iout = v(iout) / 100k
wrdata records_transfer_low.txt light iout
.endc

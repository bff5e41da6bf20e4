* gm/I_D and current of the output device of each matched pair, at the dark bench's point
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice

* as the dark bench: 500 pA dark on both diodes, 1 nA light, high gain; run at 70 C
VDD vdd 0 {vdd}
VLIGHT light 0 1.0
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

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

* schematic devices: on the extracted core this bench runs with --schematic
let light_mirror_gm_id = @n.xfix.xtop.xcore.xch.xmml2.nsg13_hv_pmos[gm] / abs(@n.xfix.xtop.xcore.xch.xmml2.nsg13_hv_pmos[ids])
let light_mirror_na = abs(@n.xfix.xtop.xcore.xch.xmml2.nsg13_hv_pmos[ids]) * 1e9
let dark_mirror_gm_id = @n.xfix.xtop.xcore.xch.xmmd2.nsg13_hv_pmos[gm] / abs(@n.xfix.xtop.xcore.xch.xmmd2.nsg13_hv_pmos[ids])
let dark_mirror_na = abs(@n.xfix.xtop.xcore.xch.xmmd2.nsg13_hv_pmos[ids]) * 1e9
let dark_flip_gm_id = @n.xfix.xtop.xcore.xch.xmno1.nsg13_hv_nmos[gm] / abs(@n.xfix.xtop.xcore.xch.xmno1.nsg13_hv_nmos[ids])
let dark_flip_na = abs(@n.xfix.xtop.xcore.xch.xmno1.nsg13_hv_nmos[ids]) * 1e9
let pedestal_gm_id = @n.xfix.xtop.xcore.xch.xmpl1.nsg13_hv_nmos[gm] / abs(@n.xfix.xtop.xcore.xch.xmpl1.nsg13_hv_nmos[ids])
let pedestal_na = abs(@n.xfix.xtop.xcore.xch.xmpl1.nsg13_hv_nmos[ids]) * 1e9
let keep_alive_gm_id = @n.xfix.xtop.xcore.xch.xmko2.nsg13_hv_pmos[gm] / abs(@n.xfix.xtop.xcore.xch.xmko2.nsg13_hv_pmos[ids])
let keep_alive_na = abs(@n.xfix.xtop.xcore.xch.xmko2.nsg13_hv_pmos[ids]) * 1e9
print light_mirror_gm_id light_mirror_na dark_mirror_gm_id dark_mirror_na dark_flip_gm_id dark_flip_na
print pedestal_gm_id pedestal_na keep_alive_gm_id keep_alive_na

let x10_gm_id = @n.xfix.xtop.xx10.xmxo1.nsg13_hv_nmos[gm] / abs(@n.xfix.xtop.xx10.xmxo1.nsg13_hv_nmos[ids])
let x10_na = abs(@n.xfix.xtop.xx10.xmxo1.nsg13_hv_nmos[ids]) * 1e9
let array_gm_id = @n.xfix.xtop.xout.xmai.nsg13_hv_pmos[gm] / abs(@n.xfix.xtop.xout.xmai.nsg13_hv_pmos[ids])
let array_na = abs(@n.xfix.xtop.xout.xmai.nsg13_hv_pmos[ids]) * 1e9
let return_gm_id = @n.xfix.xtop.xout.xmks2.nsg13_hv_pmos[gm] / abs(@n.xfix.xtop.xout.xmks2.nsg13_hv_pmos[ids])
let return_na = abs(@n.xfix.xtop.xout.xmks2.nsg13_hv_pmos[ids]) * 1e9
let ibka_copy_gm_id = @n.xfix.xtop.xout.xmkm2.nsg13_hv_nmos[gm] / abs(@n.xfix.xtop.xout.xmkm2.nsg13_hv_nmos[ids])
let ibka_copy_na = abs(@n.xfix.xtop.xout.xmkm2.nsg13_hv_nmos[ids]) * 1e9
print x10_gm_id x10_na array_gm_id array_na return_gm_id return_na ibka_copy_gm_id ibka_copy_na
.endc
.end

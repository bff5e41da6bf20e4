* Node S, diode voltages, pedestal and low-gain output leakage of the signal path
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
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
* no figure from a fallback or with a cathode loop off
let cathode_error = max(abs(v(xfix.kl) - 1.0), abs(v(xfix.kd) - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let s_10p_v = v(xfix.xtop.s)
let follower_vgs_10p_v = v(xfix.xtop.gl) - v(xfix.kl)
let light_mirror_vsg_10p_v = v(vdd) - v(xfix.xtop.xcore.xl)
let flip_vgs_10p_v = v(xfix.xtop.xcore.xn)
let x10_vgs_10p_v = v(xfix.xtop.g10)
let array_vsg_10p_v = v(xfix.xtop.xout.vdda) - v(xfix.xtop.x10o)
print s_10p_v follower_vgs_10p_v light_mirror_vsg_10p_v flip_vgs_10p_v x10_vgs_10p_v array_vsg_10p_v
let dark_mirror_vsg_v = v(vdd) - v(xfix.xtop.xcore.xd)
* a schematic device: on the extracted core this bench runs with --schematic
let pedestal_pa = @n.xfix.xtop.xcore.xch.xmpl8.nsg13_hv_nmos[ids] * 1e12
print dark_mirror_vsg_v pedestal_pa

alter vlight dc=1
op
let s_1n_v = v(xfix.xtop.s)
let follower_vgs_1n_v = v(xfix.xtop.gl) - v(xfix.kl)
let light_mirror_vsg_1n_v = v(vdd) - v(xfix.xtop.xcore.xl)
let x10_vgs_1n_v = v(xfix.xtop.g10)
let array_vsg_1n_v = v(xfix.xtop.xout.vdda) - v(xfix.xtop.x10o)
print s_1n_v follower_vgs_1n_v light_mirror_vsg_1n_v x10_vgs_1n_v array_vsg_1n_v
set s_1n = $&s_1n_v
let vddv = v(vdd)
set vddvalue = $&vddv

alter vgs2 dc=$vddvalue
alter vlight dc=1000
op
let s_1u_v = v(xfix.xtop.s)
let follower_vgs_1u_v = v(xfix.xtop.gl) - v(xfix.kl)
let light_mirror_vsg_1u_v = v(vdd) - v(xfix.xtop.xcore.xl)
let x10_vgs_1u_v = v(xfix.xtop.g10)
let array_vsg_1u_v = v(xfix.xtop.xout.vdda) - v(xfix.xtop.x10o)
let gl_1u_v = v(xfix.xtop.gl)
let bl_minus_xl_1u_v = v(xfix.xtop.xcore.bl) - v(xfix.xtop.xcore.xl)
let x10_unit_vds_1u_v = v(xfix.xtop.xx10.dxo)
let array_unit_vsd_1u_v = v(xfix.xtop.xout.vdda) - v(xfix.xtop.xout.sh)
let iout_1u_ua = v(iout) / 100k * 1e6
print bl_minus_xl_1u_v x10_unit_vds_1u_v array_unit_vsd_1u_v iout_1u_ua
print s_1u_v follower_vgs_1u_v light_mirror_vsg_1u_v x10_vgs_1u_v array_vsg_1u_v gl_1u_v

alter vlight dc=0
op
let iout_low_dark_pa = v(iout) / 100k * 1e12
print iout_low_dark_pa

* S at 1 nA again at gmin and abstol 100 times tighter
alter vgs2 dc=0
alter vlight dc=1
option gmin=1e-17 abstol=1e-17
op
let s_gmin_shift_mv = abs(v(xfix.xtop.s) - $s_1n) * 1e3
print s_gmin_shift_mv
.endc
.end

* Output array: leakage into IOUT, supply current and compliance in each mode

* Supply of the array alone; the bench sources have rails of their own.
VDD vdd 0 {vdd}
VRAIL rail 0 {vdd}

* IBKA, 5 nA sourced through a kit PMOS mirror
IBREF gbk 0 5n
XPBR gbk gbk rail rail sg13_hv_pmos w=2u l=10u ; reference diode
XPBO ibka gbk rail rail sg13_hv_pmos w=2u l=10u ; output, sources into IBKA

* Input sink as the x10 output sees it: the 500 pA keep-alive plus the signal, through a
* cascoded kit NMOS mirror. Its drain current is read from the device. The transient
* carries 10 nA of signal, the x10 output at 1 nA of light.
ISIG rail gin DC 510p PWL(0 10.5n 1 10.5n)
XNR gin gin 0 0 sg13_hv_nmos w=20u l=2u ; reference diode
XNO nsk gin 0 0 sg13_hv_nmos w=20u l=2u ; sink, same device
XNC in vcas nsk 0 sg13_hv_nmos w=100u l=1u ng=10 ; cascode
VCAS vcas 0 1.2

* Mode and power-down lines through 1 kOhm. The DC values serve the operating points; the
* transient wakes into high gain at 0.1 ms, then medium at 2, high at 4, low at 6 and high
* at 8 ms.
.param vh={vdd}
VSH sh 0 DC 0 PWL(0 0 0.1m 0 0.1001m {vh} 2m {vh} 2.0001m 0 4m 0 4.0001m {vh} 6m {vh} 6.0001m 0
+ 8m 0 8.0001m {vh})
VSHB shb 0 DC {vdd} PWL(0 {vh} 0.1m {vh} 0.1001m 0 2m 0 2.0001m {vh} 4m {vh} 4.0001m 0 6m 0
+ 6.0001m {vh} 8m {vh} 8.0001m 0)
VSM sm 0 DC 0 PWL(0 0 2m 0 2.0001m {vh} 4m {vh} 4.0001m 0)
VSMB smb 0 DC {vdd} PWL(0 {vh} 2m {vh} 2.0001m 0 4m 0 4.0001m {vh})
VSL sl 0 DC {vdd} PWL(0 0 6m 0 6.0001m {vh} 8m {vh} 8.0001m 0)
VSLB slb 0 DC 0 PWL(0 {vh} 6m {vh} 6.0001m 0 8m 0 8.0001m {vh})
VPD pd 0 DC 0 PWL(0 {vh} 0.1m {vh} 0.1001m 0)
VPDB pdb 0 DC {vdd} PWL(0 0 0.1m 0 0.1001m {vh})
RSH sh selh 1k
RSM sm selm 1k
RSL sl sell 1k
RSHB shb selhb 1k
RSMB smb selmb 1k
RSLB slb sellb 1k
RPD pd pdn 1k
RPDB pdb pdbn 1k

* 100 kOhm load, returned through VLO so that its current is read directly
RLOAD iout lo 100k
VLO lo 0 0
XWIN in 0 cparasitic c=40f
XWIOUT iout 0 cparasitic c=50f

XDUT in iout ibka selh selm sell selhb selmb sellb pdn pdbn vdd 0 cav_out

.control
set num_threads=1

* low gain, about 20 pA of signal at the array input
op
let vddv = v(vdd)
set vhi = $&vddv
let sink_pa = @n.xnc.nsg13_hv_nmos[ids] * 1e12
let return_pa = @n.xdut.xmks1.nsg13_hv_pmos[ids] * 1e12
let unit_low = @n.xdut.xmai.nsg13_hv_pmos[ids]
let leak_low_pa = (i(vlo) - unit_low) * 1e12
let idd_low_na = -i(vdd) * 1e9
let rail_drop_low_v = v(vdd) - v(xdut.vdda)
let unit_vsd_low_v = v(xdut.vdda) - v(xdut.sh)
let idle_vgd_low_v = v(vdd) - v(xdut.sh)
print sink_pa return_pa leak_low_pa idd_low_na rail_drop_low_v unit_vsd_low_v idle_vgd_low_v

* medium gain
alter vsl dc=0
alter vslb dc=$vhi
alter vsm dc=$vhi
alter vsmb dc=0
op
let unit_medium = @n.xdut.xmai.nsg13_hv_pmos[ids]
let leak_medium_pa = (i(vlo) - 10 * unit_medium) * 1e12
let idd_medium_na = -i(vdd) * 1e9
print leak_medium_pa idd_medium_na

* high gain
alter vsm dc=0
alter vsmb dc=$vhi
alter vsh dc=$vhi
alter vshb dc=0
op
let unit_high = @n.xdut.xmai.nsg13_hv_pmos[ids]
let leak_high_pa = (i(vlo) - 100 * unit_high) * 1e12
let idd_high_na = -i(vdd) * 1e9
let rail_drop_high_v = v(vdd) - v(xdut.vdda)
print leak_high_pa idd_high_na rail_drop_high_v
set leak_high = $&leak_high_pa

* the same at gmin and abstol 100 times tighter
option gmin=1e-17 abstol=1e-17
op
let leak_high_tight = (i(vlo) - 100 * (@n.xdut.xmai.nsg13_hv_pmos[ids])) * 1e12
let leak_gmin_shift_pa = abs(leak_high_tight - $leak_high)
print leak_gmin_shift_pa
option gmin=1e-15 abstol=1e-15

* power-down, every mode line low
alter vsh dc=0
alter vshb dc=$vhi
alter vslb dc=$vhi
alter vpd dc=$vhi
alter vpdb dc=0
alter isig dc=0
op
let idd_off_na = -i(vdd) * 1e9
let iout_off_pa = i(vlo) * 1e12
print idd_off_na iout_off_pa

* mode entry, time to 1 % after each select edge
tran 1u 10m 0 2u
let iout_t = i(vlo)
meas tran final_wake avg iout_t from=1.4m to=1.9m
meas tran final_medium avg iout_t from=3.4m to=3.9m
meas tran final_high_m avg iout_t from=5.4m to=5.9m
meas tran final_low avg iout_t from=7.4m to=7.9m
meas tran final_high_l avg iout_t from=9.4m to=9.9m
let error_wake = abs(iout_t / final_wake - 1)
let error_medium = abs(iout_t / final_medium - 1)
let error_high_m = abs(iout_t / final_high_m - 1)
let error_low = abs(iout_t / final_low - 1)
let error_high_l = abs(iout_t / final_high_l - 1)
meas tran t_wake when error_wake=0.01 cross=last from=0.1m to=1.9m
meas tran t_medium when error_medium=0.01 cross=last from=2m to=3.9m
meas tran t_high_m when error_high_m=0.01 cross=last from=4m to=5.9m
meas tran t_low when error_low=0.01 cross=last from=6m to=7.9m
meas tran t_high_l when error_high_l=0.01 cross=last from=8m to=9.9m
let entry_wake_high_ms = (t_wake - 0.1m) * 1e3
let entry_high_medium_ms = (t_medium - 2m) * 1e3
let entry_medium_high_ms = (t_high_m - 4m) * 1e3
let entry_high_low_ms = (t_low - 6m) * 1e3
let entry_low_high_ms = (t_high_l - 8m) * 1e3
print entry_wake_high_ms entry_high_medium_ms entry_medium_high_ms entry_high_low_ms entry_low_high_ms
meas tran rail_min_v min v(xdut.vdda) from=1m to=10m
meas tran rail_max_v max v(xdut.vdda) from=1m to=10m

* full scale in low gain, 10 uA, into 100 kOhm and against the output voltage
alter vpd dc=0
alter vpdb dc=$vhi
alter vsl dc=$vhi
alter vslb dc=0
alter isig dc=10.0005u
op
let unit_fs = @n.xdut.xmai.nsg13_hv_pmos[ids]
let iout_fs_ua = i(vlo) * 1e6
let fs_error_pct = 100 * (i(vlo) / unit_fs - 1)
let in_fs_v = v(in)
let rail_drop_fs_v = v(vdd) - v(xdut.vdda)
let unit_vsd_fs_v = v(xdut.vdda) - v(xdut.sh)
print iout_fs_ua fs_error_pct in_fs_v rail_drop_fs_v unit_vsd_fs_v
set fs_ref = $&unit_fs

* full scale in medium and high gain, 1 uA and 100 nA at the input
alter vsl dc=0
alter vslb dc=$vhi
alter vsm dc=$vhi
alter vsmb dc=0
alter isig dc=1.0005u
op
let fs_medium_error_pct = 100 * (i(vlo) / (10 * @n.xdut.xmai.nsg13_hv_pmos[ids]) - 1)
print fs_medium_error_pct
alter vsm dc=0
alter vsmb dc=$vhi
alter vsh dc=$vhi
alter vshb dc=0
alter isig dc=100.5n
op
let fs_high_error_pct = 100 * (i(vlo) / (100 * @n.xdut.xmai.nsg13_hv_pmos[ids]) - 1)
print fs_high_error_pct

* compliance in low gain
alter vsh dc=0
alter vshb dc=$vhi
alter vsl dc=$vhi
alter vslb dc=0
alter isig dc=10.0005u
alter rload 1
dc vlo 0 $vhi 0.01
let ratio = i(vlo) / $fs_ref
let inside = ratio gt 0.99
meas dc compliance_v when inside=0.5 fall=1
print compliance_v
.endc
.end

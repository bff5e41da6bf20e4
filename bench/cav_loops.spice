* Loops bench body: the opened IP, its probes and the sweeps, for bench/loops.sp and
* bench/loops_range.sp. The including deck sets the control variables diodes (one pass each,
* with the side from the .csparam pd_side_<diode>) and cases (least, greatest, and
* greatest_tight for eq A and the level shift at gmin and abstol 100 times tighter).

* The IP is cav_top_open, cav_top with each loop opened; a probe closes each loop:
* Vprobe from x to the driving side, x on the driven side, and Iprobe into x.
.param pd_side={pd_side_nominal}
VDD vdd 0 {vdd}
VLIGHT light 0 0.01
VGS2 gs2d 0 0
VGS1 gs1d 0 {vdd}
XIP kl kd vref ibias gs2 gs1 iout vdd 0
+ x_cathode_light glo x_cathode_dark gdo x_eq_a gao x_eq_b gbo x_eq_c gco x_level_shift lso
+ cav_top_open
XSUR kl kd vref ibias gs2 gs1 iout vdd 0 light gs2d gs1d cav_surround idark70=500p pd_side={pd_side}

* probes
VP_CATHODE_LIGHT x_cathode_light glo DC 0 AC 0
IP_CATHODE_LIGHT 0 x_cathode_light DC 0 AC 0
VP_CATHODE_DARK x_cathode_dark gdo DC 0 AC 0
IP_CATHODE_DARK 0 x_cathode_dark DC 0 AC 0
VP_EQ_A x_eq_a gao DC 0 AC 0
IP_EQ_A 0 x_eq_a DC 0 AC 0
VP_EQ_B x_eq_b gbo DC 0 AC 0
IP_EQ_B 0 x_eq_b DC 0 AC 0
VP_EQ_C x_eq_c gco DC 0 AC 0
IP_EQ_C 0 x_eq_c DC 0 AC 0
VP_LEVEL_SHIFT x_level_shift lso DC 0 AC 0
IP_LEVEL_SHIFT 0 x_level_shift DC 0 AC 0

* least current: 10 pA, the least input, over dark and pedestal, high gain; greatest: 1 uA
* of light, low gain. With no light at all the operating point fails at slow_cold.
.include bench/cav_nodeset_open.spice

.control
set num_threads=1
* a failed operating point ends the run, since the sweeps after it would read a stale one
set strict_errorhandling

foreach diode $diodes
  * reload the deck with this pass's diode
  let side = pd_side_$diode
  set side_value = $&side
  alterparam pd_side = $side_value
  reset

  * ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
  optran 1 1 1 0 10u 0

  * Each case starts with its operating point, which gives eq A's output range: its
  * output-side input stack needs V_DS above its tail (floor) and its load V_SD below VDD
  * (ceiling). The greatest current is set up at the end of the least pass.
  set loop_list = ( cathode_light cathode_dark eq_a eq_b eq_c level_shift )
  foreach case $cases
    strcmp not_tight $case greatest_tight
    if $not_tight = 0
      option gmin=1e-17 abstol=1e-17
      set loop_list = ( eq_a level_shift )
    end
    op

    * no figure from an operating point with a cathode loop off
    let cathode_error = max(abs(v(kl) - 1.0), abs(v(kd) - 1.0))
    if cathode_error > 0.05
      echo "operating point with a cathode loop off"
      quit
    end
    wrdata loops_op_{$diode}_{$case}.txt v(gao) v(xip.xcore.xeqa_tail) v(vdd)
    let vddv = v(vdd)
    set vddvalue = $&vddv
    foreach loop $loop_list
      alter vp_$loop acmag=1
      ac dec 20 1u 100meg
      wrdata loop_{$diode}_{$loop}_{$case}_v.txt v(x_$loop) i(vp_$loop)
      alter vp_$loop acmag=0
      alter ip_$loop acmag=1
      ac dec 20 1u 100meg
      wrdata loop_{$diode}_{$loop}_{$case}_i.txt v(x_$loop) i(vp_$loop)
      alter ip_$loop acmag=0
    end
    alter vlight dc=1000
    alter vgs2 dc=$vddvalue
  end
end
.endc

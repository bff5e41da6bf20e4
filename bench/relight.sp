* High gain from 1 nA of light into the dark and back
.include spice/cav_core.spice
.include spice/cav_top.spice
.include bench/cav_sources.spice
.include bench/cav_nodeset.spice
* The entry timer node of cav_bias is driven only by its 1 nA source, and Newton from the
* guesses loses it at 1 nA of light. For the operating point alone (.ic without uic) it is
* held at VDD, its level once the delay is over.
.ic v(xfix.xtop.xbias.etimer)={vdd}

* Schedule (ms): 0 light, 1 dark, 9 light, 19 end. cavlume/post.py reads the same times.
VDD vdd 0 {vdd}
VLIGHT light 0 PWL(0 1.0 1m 1.0 1.0001m 0 9m 0 9.0001m 1.0)
VGS2 gs2 0 0
VGS1 gs1 0 {vdd}
XFIX vdd 0 light gs2 gs1 iout cav_fixture idark70=500p

.control
set num_threads=1
* ngspice's transient fallback leaves the IP at the start of a wake-up, so it is off
optran 1 1 1 0 10u 0
save v(iout) v(xfix.kl) v(xfix.kd)
tran 1u 19m 0 10u

* no figure from a start with a cathode loop off
let cathode_error = max(abs(v(xfix.kl)[0] - 1.0), abs(v(xfix.kd)[0] - 1.0))
if cathode_error > 0.05
  echo "operating point with a cathode loop off"
  quit
end
let iout = v(iout) / 100k
let kl = v(xfix.kl)
let kd = v(xfix.kd)
wrdata relight_tran.txt iout kl kd
.endc
.end

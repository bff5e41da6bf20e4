* Seed guesses for the op_guess bench, whose fixture is XFIX
* Newton from zero finds the state with every cathode loop off; these nodes of the working
* state let it reach the working point, from which `make nodesets` takes the full guesses.
.nodeset v(xfix.kl)=1.0 v(xfix.kd)=1.0 v(xfix.xtop.gl)=1.65 v(xfix.xtop.gd)=1.6
.nodeset v(xfix.xtop.s)=1.1 v(xfix.xtop.g10)=0.4 v(xfix.xtop.x10o)={vdd-0.55}
.nodeset v(xfix.xtop.xcore.xl)={vdd-0.35} v(xfix.xtop.xcore.bl)={vdd-0.35}
.nodeset v(xfix.xtop.xcore.xd)={vdd-0.3} v(xfix.xtop.xcore.bd)={vdd-0.3}
.nodeset v(xfix.xtop.xcore.xn)=0.33 v(xfix.xtop.xcore.bn)=0.33
.nodeset v(xfix.xtop.ga)={vdd-0.9} v(xfix.xtop.gb)={vdd-0.9} v(xfix.xtop.gc)=0.7
* wake-up logic of cav_bias at rest: without these Newton tries the boosted bias and fails
.nodeset v(xfix.xtop.xbias.bkc)=0 v(xfix.xtop.xbias.bst)=0 v(xfix.xtop.xbias.bstb)={vdd} v(xfix.xtop.xbias.npb)={vdd}
.nodeset v(xfix.xtop.xbias.timer)={vdd} v(xfix.xtop.xbias.hold)=0 v(xfix.xtop.xbias.holdb)={vdd}
* entry delay expired, so that the selected segment is on
.nodeset v(xfix.xtop.xbias.etimer)={vdd} v(xfix.xtop.xbias.eqb)=0 v(xfix.xtop.xbias.entry)={vdd}

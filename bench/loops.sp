* Loop gain of every feedback loop by Tian's method, at the least and the greatest current
.include spice/cav_core.spice
.include bench/cav_top_open.spice
.include bench/cav_sources.spice

* the nominal diode; eq A and the level shift again at the greatest current, tight
.csparam pd_side_nominal={pd_side_nominal}
.control
set diodes = ( nominal )
set cases = ( least greatest greatest_tight )
.endc
.include bench/cav_loops.spice
.end

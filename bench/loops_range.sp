* Loop gain of every feedback loop with the smallest and the largest photodiode of the range
.include spice/cav_core.spice
.include bench/cav_top_open.spice
.include bench/cav_sources.spice

* 0.5 pF and 4 pF at the cathode
.csparam pd_side_small={pd_side_small}
.csparam pd_side_large={pd_side_large}
.control
set diodes = ( small large )
set cases = ( least greatest )
.endc
.include bench/cav_loops.spice
.end

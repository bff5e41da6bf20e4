* cav_core, extracted (test case)
.subckt cav_core
.ends cav_core

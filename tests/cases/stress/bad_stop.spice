* a stop time that is not a number
.csparam stress_stop = 27,36m

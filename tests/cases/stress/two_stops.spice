* two stop times
.csparam stress_stop = 0.02
.csparam stress_stop = 0.03

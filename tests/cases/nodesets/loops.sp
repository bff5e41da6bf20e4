* toy loops bench
XIP kl kd vref ibias gs2 gs1 iout vdd 0
+ x_cathode_light glo
+ cav_top_open
XSUR kl kd vref ibias gs2 gs1 iout vdd 0 light gs2d gs1d cav_surround

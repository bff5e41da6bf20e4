* toy open netlist
.subckt cav_top_open KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS GL GL_DRV
.ends cav_top_open

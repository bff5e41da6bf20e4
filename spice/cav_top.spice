* Cavlume ambient-light front end
.subckt cav_top KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS
XBIAS IBIAS GS2 GS1 VREF GL GD S GA GB IBOL IBOD IBEQ IBPED IBLS IBKA VCP VCN SELH SELM SELL SELHB SELMB SELLB
+ PD PDB VDD VSS cav_bias

* cathode loops
XOTAL VREF KL GL IBOL PD VDD VSS cav_ota
XOTAD VREF KD GD IBOD PD VDD VSS cav_ota

* chains, subtraction and gain stages
XCORE KL KD GL GD S GA GA GB GB GC GC IBEQ IBPED PD VDD VSS cav_core
XX10 S G10 G10 X10O IBLS PD VDD VSS cav_x10
XOUT X10O IOUT IBKA SELH SELM SELL SELHB SELMB SELLB PD PDB VDD VSS cav_out

* estimated wire loads
XWKL KL VSS cparasitic c=30f
XWKD KD VSS cparasitic c=30f
XWGL GL VSS cparasitic c=20f
XWGD GD VSS cparasitic c=20f
XWS S VSS cparasitic c=30f
XWG10 G10 VSS cparasitic c=40f
XWX10O X10O VSS cparasitic c=40f
XWIOUT IOUT VSS cparasitic c=50f
XWREF VREF VSS cparasitic c=50f
XWIB IBIAS VSS cparasitic c=20f
XWIBOL IBOL VSS cparasitic c=30f
XWIBOD IBOD VSS cparasitic c=30f
XWIBEQ IBEQ VSS cparasitic c=30f
XWIBPED IBPED VSS cparasitic c=30f
XWIBLS IBLS VSS cparasitic c=30f
XWIBKA IBKA VSS cparasitic c=30f
XWVCP VCP VSS cparasitic c=50f
XWVCN VCN VSS cparasitic c=50f
XWPD PD VSS cparasitic c=80f
XWPDB PDB VSS cparasitic c=30f
XWSELH SELH VSS cparasitic c=20f
XWSELM SELM VSS cparasitic c=20f
XWSELL SELL VSS cparasitic c=20f
XWSELHB SELHB VSS cparasitic c=20f
XWSELMB SELMB VSS cparasitic c=20f
XWSELLB SELLB VSS cparasitic c=20f
XWGS2 GS2 VSS cparasitic c=20f
XWGS1 GS1 VSS cparasitic c=20f
.ends cav_top

* Drawn core: both mirror chains, node S and the three drain equalisers
* Each equaliser output (OA, OB, OC) leaves on its own pin and meets its cascode gate
* (GA, GB, GC) in the level above, so that the loops can be opened on the extracted core.
.subckt cav_core KL KD GL GD S OA GA OB GB OC GC IBEQ IBPED PD VDD VSS
XCH KL KD GL GD S XL BL GA XD BD GB XN BN GC IBPED PD VDD VSS cav_chains

* drain equalisers
XEQA XL BL OA IBEQ VDD VSS cav_eqn
XEQB XD BD OB IBEQ VDD VSS cav_eqn
XEQC XN BN OC IBEQ VDD VSS cav_eqp

* estimated wire loads
XWXL XL VSS cparasitic c=15f
XWBL BL VSS cparasitic c=15f
XWGA GA VSS cparasitic c=10f
XWXD XD VSS cparasitic c=15f
XWBD BD VSS cparasitic c=15f
XWGB GB VSS cparasitic c=10f
XWXN XN VSS cparasitic c=15f
XWBN BN VSS cparasitic c=15f
XWGC GC VSS cparasitic c=10f
XWEQ IBEQ VSS cparasitic c=20f
.ends cav_core

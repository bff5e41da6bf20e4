* Drawn core: both mirror chains, node S and the three drain equalisers
* Each equaliser output (OA, OB, OC) leaves on its own pin and meets its cascode gate
* (GA, GB, GC) in the level above, so that the loops can be opened on the extracted core.
.subckt cav_core KL KD GL GD S OA GA OB GB OC GC IBEQ IBPED PD VDD VSS
XCH KL KD GL GD S XL BL GA XD BD GB XN BN GC IBPED PD VDD VSS cav_chains

* drain equalisers
XEQA XL BL OA IBEQ VDD VSS cav_eqn
XEQB XD BD OB IBEQ VDD VSS cav_eqn
XEQC XN BN OC IBEQ VDD VSS cav_eqp

.ends cav_core

* Fixture for the model: the Verilog-A model of cav_top in the bench surroundings
* The card (.model cavlume_fit cavlume ...) is included by the run, fitted or default.
.subckt cav_model_fixture VDD VSS LIGHT GS2D GS1D IOUT idark70=500p
NTOP KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS cavlume_fit
XSUR KL KD VREF IBIAS GS2 GS1 IOUT VDD VSS LIGHT GS2D GS1D cav_surround idark70={idark70}
.ends cav_model_fixture

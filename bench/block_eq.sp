* cav_eqn and cav_eqp block bench: open loop inside the drain-equalising loops, swing and supply current
* The equalisers are drawn inside cav_core; here their schematics stand alone.
.include spice/cav_eqn.spice
.include spice/cav_eqp.spice
.options gmin=1e-15 abstol=1e-15
.options method=gear

* Supplies and the shared bias net
* The three equaliser IB pins share one net from which 15 nA is sunk, as in the core.
* Each block has its own VDD source, so its current includes its share of IB.
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VRAIL rail 0 {vdd}
IBEQ ibeq 0 15n

* Equaliser A (cav_eqn) on a P mirror at the least chain current
* The input-side drain sits 0.5 V below VDD. The output-side mirror device is a 150 pA
* source into DBA, and a PMOS cascode carries that current on to node S at 1.0 V.
* CBA and CLA are the source-node and gate loads of use, on top of the bench cascode.
* The loop is broken with 1 mF rather than 1 F, because with 1 F the AC solution loses
* its precision near the unity-gain frequency at slow_hot.
VDA dra 0 {vdd-0.5}
IMA rail dba 150p
XMCA sa outa dba dba sg13_hv_pmos w=20u l=1u ng=2
CBA dba 0 0.3p
CLA outa 0 0.2p
VSA sa 0 1.0
xeqa dra inna outa ibeq vdda 0 cav_eqn
LFBA dba inna 1G
CINA inna acina 1m
VACA acina 0 dc 0 ac 1

* Equaliser B (cav_eqn) on a P mirror at 100 nA, input-side drain 0.9 V below VDD
VDB drb 0 {vdd-0.9}
IMB rail dbb 100n
XMCB sb outb dbb dbb sg13_hv_pmos w=20u l=1u ng=2
CBB dbb 0 0.3p
CLB outb 0 0.2p
VSB sb 0 1.0
xeqb drb dbb outb ibeq vddb 0 cav_eqn

* Equaliser C (cav_eqp) on an N mirror at the least chain current
* The input-side drain sits 0.5 V above VSS, the NMOS cascode takes 150 pA from node S
* at 1.5 V.
VDC drc 0 0.5
IMC dbc 0 150p
XMCC sc outc dbc 0 sg13_hv_nmos w=20u l=1u ng=2
CBC dbc 0 0.3p
CLC outc 0 0.2p
VSC sc 0 1.5
xeqc drc innc outc ibeq vddc 0 cav_eqp
LFBC dbc innc 1G
CINC innc acinc 1m
VACC acinc 0 dc 0 ac 1

* Swing copies with the inputs at the far end of their range
* Each has its own 5 nA sink, so the shared net above keeps exactly three blocks.
* A bench transconductance into 1 MOhm feeds 1/100 of OUT back to INN, so the slope of
* OUT against VX is 100 A / (100 + A) and reads 50 where A = 40 dB. Controlled voltage
* sources there would not converge at 100 times tighter abstol.
VX x 0 dc 0
VDDSN vddsn 0 {vdd}
IBSN ibsn 0 5n
VINSN insn 0 {vdd-0.9}
GXN insn inpsn x 0 1u
RXN inpsn insn 1meg
xeqsn inpsn innsn outsn ibsn vddsn 0 cav_eqn
VTGTN tgtn 0 {vdd-1.4}
GFBN insn innsn outsn tgtn 10n
RFBN innsn insn 1meg
VDDSP vddsp 0 {vdd}
IBSP ibsp 0 5n
VINSP insp 0 0.9
GXP insp inpsp x 0 1u
RXP inpsp insp 1meg
xeqsp inpsp innsp outsp ibsp vddsp 0 cav_eqp
VTGTP tgtp 0 1.4
GFBP insp innsp outsp tgtp 10n
RFBP innsp insp 1meg

* Start near the working point
.nodeset v(inna)={vdd-0.5} v(dba)={vdd-0.5} v(outa)={vdd-0.8}
.nodeset v(dbb)={vdd-0.9} v(outb)={vdd-1.5}
.nodeset v(innc)=0.5 v(dbc)=0.5 v(outc)=0.9
.nodeset v(innsn)={vdd-0.9} v(outsn)={vdd-1.4} v(innsp)=0.9 v(outsp)=1.4

.control
set num_threads=1
option noinit

* Operating points in use
* A failed operating point falls back to a transient one that can leave the loops open,
* so nothing is printed unless every loop holds its inputs together.
op
let op_bad = (abs(v(dra) - v(inna)) gt 20e-3) + (abs(v(dba) - v(inna)) gt 1e-6)
let op_bad = op_bad + (abs(v(drc) - v(innc)) gt 20e-3) + (abs(v(dbc) - v(innc)) gt 1e-6)
let op_bad = op_bad + (abs(v(drb) - v(dbb)) gt 20e-3)
let op_bad = op_bad + (abs(v(inpsn) - v(innsn)) gt 20e-3) + (abs(v(inpsp) - v(innsp)) gt 20e-3)
if op_bad gt 0
  echo "operating point not found"
  quit
end
let eqn_idd_na = -i(VDDA) * 1e9
let eqp_idd_na = -i(VDDC) * 1e9
let eqn_offset_mv = (v(dra) - v(inna)) * 1e3
let eqp_offset_mv = (v(drc) - v(innc)) * 1e3
let eqn_out_below_in_v = v(dra) - v(outa)
let eqp_out_above_in_v = v(outc) - v(drc)
let eqn_hi_offset_mv = (v(drb) - v(dbb)) * 1e3
let eqn_hi_out_below_in_v = v(drb) - v(outb)
print eqn_idd_na
print eqp_idd_na
print eqn_offset_mv
print eqp_offset_mv
print eqn_out_below_in_v
print eqp_out_above_in_v
print eqn_hi_offset_mv
print eqn_hi_out_below_in_v

* Open loop
ac dec 20 1e-6 1e8
let aoln = v(outa) / (v(dra) - v(inna))
let aoln_db = db(aoln)
let aoln_ph = 180 / pi * cph(aoln)
let tln = v(dba) / (v(dra) - v(inna))
let tln_db = db(tln)
let tln_ph = 180 / pi * cph(tln)
let aolp = v(outc) / (v(drc) - v(innc))
let aolp_db = db(aolp)
let aolp_ph = 180 / pi * cph(aolp)
let tlp = v(dbc) / (v(drc) - v(innc))
let tlp_db = db(tlp)
let tlp_ph = 180 / pi * cph(tlp)
meas ac ugf_eqn_hz when aoln_db=0
meas ac ph_eqn_deg find aoln_ph when aoln_db=0
meas ac ugf_eqn_loop_hz when tln_db=0
meas ac ph_eqn_loop_deg find tln_ph when tln_db=0
meas ac ugf_eqp_hz when aolp_db=0
meas ac ph_eqp_deg find aolp_ph when aolp_db=0
meas ac ugf_eqp_loop_hz when tlp_db=0
meas ac ph_eqp_loop_deg find tlp_ph when tlp_db=0
let eqn_gain_db = aoln_db[0]
let eqn_ugf_rad = 2 * pi * ugf_eqn_hz
let eqn_pm_deg = 180 + ph_eqn_deg
let eqn_loop_ugf_rad = 2 * pi * ugf_eqn_loop_hz
let eqn_loop_pm_deg = 180 + ph_eqn_loop_deg
let eqp_gain_db = aolp_db[0]
let eqp_ugf_rad = 2 * pi * ugf_eqp_hz
let eqp_pm_deg = 180 + ph_eqp_deg
let eqp_loop_ugf_rad = 2 * pi * ugf_eqp_loop_hz
let eqp_loop_pm_deg = 180 + ph_eqp_loop_deg
print eqn_gain_db
print eqn_ugf_rad
print eqn_pm_deg
print eqn_loop_ugf_rad
print eqn_loop_pm_deg
print eqp_gain_db
print eqp_ugf_rad
print eqp_pm_deg
print eqp_loop_ugf_rad
print eqp_loop_pm_deg

* Output range with gain above 40 dB
dc VX -40m 40m 0.1m
let slopen = deriv(v(outsn))
let slopep = deriv(v(outsp))
meas dc outlo_eqn_v find v(outsn) when slopen=50 rise=1
meas dc outhi_eqp_v find v(outsp) when slopep=50 fall=last
let eqn_out_min_below_in_v = v(insn)[0] - outlo_eqn_v
let eqp_out_max_above_in_v = outhi_eqp_v - v(insp)[0]
print eqn_out_min_below_in_v
print eqp_out_max_above_in_v
.endc

.end

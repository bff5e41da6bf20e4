* block_bias: cav_bias currents, cascode biases, power-down timing and wake hold
.include bench/cav_sources.spice

* Supplies, ramped up in 10 us
* The IBIAS source output and the bench loads have their own rails, so that I(VDD) is
* the block alone. The ramp starts the run from an operating point at 0 V: a powered-down
* block is held only by picoampere leakage, and its own operating point often fails.
VDD VDD 0 pwl(0 0 10u {vdd})
VSRC VDDSRC 0 pwl(0 0 10u {vdd})
VRAIL VREFRAIL 0 pwl(0 0 10u {vdd})
VLOAD VDDLOAD 0 pwl(0 0 10u {vdd})

* IBIAS, 1 uA
XSRC IBIAS VDDSRC VREFRAIL 0 cav_ibias_source

* VREF through its source impedance
* A 10 mV step at 1.8 ms, and back at 2.2 ms, shows the replica loop's settling
VVREF VREFS 0 pwl(0 1.0 1.8m 1.0 1.8001m 1.01 2.2m 1.01 2.2001m 1.0)
RVREF VREFS VREF 10k

* Mode pins through 1 kOhm, 100 ns edges
* 00 until 0.1 ms, then 01; at 3 ms GS1 falls 1 us before GS2 rises (01 to 10); 00 at 3.3 ms
VGS1 GS1S 0 pwl(0 0 100u 0 100.1u {vdd} 3m {vdd} 3.0001m 0)
VGS2 GS2S 0 pwl(0 0 3.001m 0 3.0011m {vdd} 3.3m {vdd} 3.3001m 0)
RGS1 GS1S GS1 1k
RGS2 GS2S GS2 1k

* Device under test
XDUT IBIAS GS2 GS1 VREF GL GD SP GA GB IBOL IBOD IBEQ IBPED IBLS IBKA VCP VCN
+ SELH SELM SELL SELHB SELMB SELLB PD PDB VDD 0 cav_bias

* Sunk outputs into PMOS diodes, as in the amplifiers
VMOL LOL IBOL 0
XLOL LOL LOL VDDLOAD VDDLOAD sg13_hv_pmos w=10u l=10u ng=10
VMOD LOD IBOD 0
XLOD LOD LOD VDDLOAD VDDLOAD sg13_hv_pmos w=10u l=10u ng=10
VMEQ LEQ IBEQ 0
XLEQ1 LEQ LEQ VDDLOAD VDDLOAD sg13_hv_pmos w=2u l=10u
XLEQ2 LEQ LEQ VDDLOAD VDDLOAD sg13_hv_pmos w=2u l=10u
XLEQ3 LEQ LEQ VDDLOAD VDDLOAD sg13_hv_pmos w=2u l=10u

* Sourced outputs into NMOS diodes
VMPED IBPED LPED 0
XLPED LPED LPED 0 0 sg13_hv_nmos w=3u l=10u
VMLS IBLS LLS 0
* two stacked diodes, as the x10 cascode bias, since S is held at IBLS in the window
XLLS LLS LLS LLB 0 sg13_hv_nmos w=2u l=2u
XLLB LLB LLB 0 0 sg13_hv_nmos w=2u l=2u
VMKA IBKA LKA 0
XLKA LKA LKA 0 0 sg13_hv_nmos w=2u l=10u

* Follower gates: compensation capacitor and the OTA clamp, released when PD falls
CGL GL 0 30p
CSP SP 0 14p
XKGL GL PD 0 0 sg13_hv_nmos w=0.3u l=10u
CGD GD 0 30p
XKGD GD PD 0 0 sg13_hv_nmos w=0.3u l=10u

* Chain cascode gates: the equalisers' compensation
CGA GA 0 5.8p
CGB GB 0 5.8p

* Gate loads on the bias and select nets
CVCN VCN 0 2p
CVCP VCP 0 2p
CSELH SELH 0 0.5p
CSELM SELM 0 0.5p
CSELL SELL 0 0.5p
CSELHB SELHB 0 0.5p
CSELMB SELMB 0 0.5p
CSELLB SELLB 0 0.5p
CPD PD 0 0.5p
CPDB PDB 0 0.5p

.options gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4

.control
set num_threads=1
save v(GS1) v(GS2) v(PD) v(GL) v(GD) v(VCN) v(VCP) v(VDD) v(xdut.hold) v(xdut.vgrep)
+ v(SP) v(IBLS) v(xdut.bst) v(GA) v(GB)
+ i(VDD) i(VSRC) i(VMOL) i(VMOD) i(VMEQ) i(VMPED) i(VMLS) i(VMKA)
tran 0.2u 3.5m 0 1u

* Outputs and supply in high gain, after the hold window
meas tran mol avg i(VMOL) from=2.5m to=2.9m
meas tran mod avg i(VMOD) from=2.5m to=2.9m
meas tran meq avg i(VMEQ) from=2.5m to=2.9m
meas tran mped avg i(VMPED) from=2.5m to=2.9m
meas tran mls avg i(VMLS) from=2.5m to=2.9m
meas tran mka avg i(VMKA) from=2.5m to=2.9m
meas tran mvcn avg v(VCN) from=2.5m to=2.9m
meas tran mvcp avg v(VCP) from=2.5m to=2.9m
meas tran mvdd avg v(VDD) from=2.5m to=2.9m
meas tran midd avg i(VDD) from=2.5m to=2.9m
meas tran mvgrep avg v(xdut.vgrep) from=2.5m to=2.9m

* Power-down supply, block and IBIAS source
meas tran moff avg i(VDD) from=3.45m to=3.5m
meas tran moffsrc avg i(VSRC) from=3.45m to=3.5m

* PD timing
* Edges are taken after the first 50 us, clear of the supply ramp.
let half = mvdd / 2
meas tran mrelease trig v(GS1) val=$&half rise=1 targ v(PD) val=$&half fall=1 td=50u
meas tran massert trig v(GS2) val=$&half fall=1 targ v(PD) val=$&half rise=1 td=3.2m
meas tran mglitch max v(PD) from=2.999m to=3.05m

* Hold window and the follower gate at its end
meas tran mhold trig v(PD) val=$&half fall=1 td=50u targ v(xdut.hold) val=$&half fall=1 td=100u
meas tran mholdend when v(xdut.hold)=$&half fall=1 td=100u
let tend = mholdend - 10u
let glerr = v(GL) - v(xdut.vgrep)
meas tran mglerr find glerr at=$&tend
let gderr = v(GD) - v(xdut.vgrep)
meas tran mgderr find gderr at=$&tend
let sperr = v(SP) - v(IBLS)
meas tran msperr find sperr at=$&tend
meas tran mrs find v(IBLS) at=$&tend
meas tran mpedend find i(VMPED) at=$&tend
meas tran meqend find i(VMEQ) at=$&tend
meas tran mgapd find v(GA) at=90u
* the boost is on in power-down too, so it is timed from the fall of PD
meas tran mboost trig v(PD) val=$&half fall=1 td=50u targ v(xdut.bst) val=$&half fall=1 td=50u
meas tran mvgrep0 find v(xdut.vgrep) at=1.79m
meas tran mvgrep1 max v(xdut.vgrep) from=1.8m to=2.2m
meas tran mvgrep2 find v(xdut.vgrep) at=2.19m
let verr = abs(v(xdut.vgrep) - mvgrep0)
meas tran mwake when verr=5m fall=last from=0.1m to=1.79m
meas tran mpdfall when v(PD)=$&half fall=1 td=50u

let ib_ol_na = mol * 1e9
let ib_od_na = mod * 1e9
let ib_eq_na = meq * 1e9
let ib_ped_na = mped * 1e9
let ib_ls_na = mls * 1e9
let ib_ka_na = mka * 1e9
let vcn_v = mvcn
let vcp_below_vdd_v = mvdd - mvcp
let idd_bias_ua = (-midd - mped - mls - mka) * 1e6
let idd_pd_na = (-moff - moffsrc) * 1e9
let pd_assert_us = massert * 1e6
let pd_release_us = mrelease * 1e6
let pd_glitch_v = mglitch
let hold_ms = mhold * 1e3
let vgrep_v = mvgrep
let gl_err_mv = mglerr * 1e3
let gd_err_mv = mgderr * 1e3
let sp_err_mv = msperr * 1e3
let s_hold_v = mrs
let ped_err_pct = (mpedend - mped) / mped * 100
let eq_err_pct = (meqend - meq) / meq * 100
let ga_pd_v = mgapd
let boost_ms = mboost * 1e3
let vgrep_settle_ms = (mwake - mpdfall) * 1e3
let vgrep_overshoot_pct = (mvgrep1 - mvgrep2) / (mvgrep2 - mvgrep0) * 100
print ib_ol_na ib_od_na ib_eq_na ib_ped_na ib_ls_na ib_ka_na
print vcn_v vcp_below_vdd_v idd_bias_ua idd_pd_na
print pd_assert_us pd_release_us pd_glitch_v hold_ms boost_ms vgrep_v
print gl_err_mv gd_err_mv sp_err_mv s_hold_v ped_err_pct eq_err_pct ga_pd_v
print vgrep_settle_ms vgrep_overshoot_pct
.endc

.end

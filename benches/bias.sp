* ---------------------------------------------------------------------------
* bias.sp  Bias outputs, DAC drift and supply current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------
vsupply  vdd   0  {vdd}
ven_on   en_s  0  {vdd}
ren      en_s  en 1k

* ---------------------------------------------------------------------------
* Bias loaded by the input diodes of linear and sense
* ---------------------------------------------------------------------------
xbias    vdd 0 en bgood ib_lin ib_sense ib_dac bias
vam_lin   ib_lin   lin_d   0
vam_sense ib_sense sense_d 0
vam_dac   ib_dac   dac_d   0
xdlin    lin_d   lin_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xdsense  sense_d sense_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xddac    dac_d   dac_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---------------------------------------------------------------------------
* DAC at code 13 into the drawn R_os
* ---------------------------------------------------------------------------
* A second bias cell feeds the sense cell, whose own DAC units and R_os carry
* the current. The comparator inputs sit at their quiescent levels.
xbias_dac vdd 0 en bgood_dac lin_dac ib_sense_dac ib_dac_dac bias
vam_lin_dac lin_dac lin_dac_d 0
xdlin_dac   lin_dac_d lin_dac_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
vgp_dc    vgp_s  0 {vdd-1.4}
rgp_dc    vgp_s  vgp_dc  1k
rgpq_dc   vgp_s  vgpq_dc 1k
vgn_dc    vgn_s  0 0.8
rgn_dc    vgn_s  vgn_dc  1k
rgnq_dc   vgn_s  vgnq_dc 1k
vref_dc   vref_s 0 0.9
rref_dc   vref_s vref_dc 1k
ratest_dc atest_dc 0 1k
rtest_dc  test_dc  0 1k
rtsel_dc  tsel_dc  0 1k
rtrim3_dc en trim3_dc 1k
rtrim2_dc en trim2_dc 1k
rtrim1_dc 0  trim1_dc 1k
rtrim0_dc en trim0_dc 1k
xsense_dac vdd 0 vgp_dc vgn_dc vgpq_dc vgnq_dc vref_dc atest_dc test_dc tsel_dc
+          trim3_dc trim2_dc trim1_dc trim0_dc ib_sense_dac ib_dac_dac
+          hs_p_dc hs_n_dc ls_p_dc ls_n_dc tout_dc sense

* second copy with en low for the off current
vsupply_off vdd_off 0 {vdd}
xbias_off   vdd_off 0 0 bgood_off lin_off sense_off dac_off bias
vam_off_lin   lin_off   lin_off_d   0
vam_off_sense sense_off sense_off_d 0
vam_off_dac   dac_off   dac_off_d   0
xdlin_off    lin_off_d   lin_off_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xdsense_off  sense_off_d sense_off_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xddac_off    dac_off_d   dac_off_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point from a transient, so that a failed op shows
* ---------------------------------------------------------------------------
tran 10n 20u
let last = length(time) - 1
let ib_lin_ua   = 1e6 * i(vam_lin)[last]
let ib_sense_ua = 1e6 * i(vam_sense)[last]
let ib_dac_ua   = 1e6 * i(vam_dac)[last]
let iq_bias_ua  = -1e6 * i(vsupply)[last]
let ioff_bias_ua = -1e6 * i(vsupply_off)[last]
let pin_lin_v   = v(ib_lin)[last]
let pin_dac_v   = v(ib_dac)[last]
let bgood_v     = v(bgood)[last]
let bgood_off_v = v(bgood_off)[last]
print ib_lin_ua ib_sense_ua ib_dac_ua iq_bias_ua ioff_bias_ua pin_lin_v pin_dac_v bgood_v bgood_off_v

* ---------------------------------------------------------------------------
* DAC current times R_os over temperature
* ---------------------------------------------------------------------------
dc temp -40 85 5
let ir = v(xsense_dac.ls_ref) - v(xsense_dac.ls_far)
let ir_mid = ir[13]
let dac_code13_mv = 1e3 * ir_mid
let dac_drift_ppm_k = 1e6 * (vecmax(ir) - vecmin(ir)) / (ir_mid * 125)
let lin_min_ua = 1e6 * vecmin(i(vam_lin))
let lin_max_ua = 1e6 * vecmax(i(vam_lin))
print dac_drift_ppm_k dac_code13_mv lin_min_ua lin_max_ua
.endc
.end

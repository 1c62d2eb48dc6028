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

* R_os stand-in, 12 kohm of res_high_po at 1 V
vros     ros 0 1
xros     ros 0 0 sky130_fd_pr__res_high_po W=1 L=36 m=1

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
let ir = -i(vam_dac) / i(vros)
let ir_mid = ir[13]
let dac_drift_ppm_k = 1e6 * (vecmax(ir) - vecmin(ir)) / (ir_mid * 125)
let lin_min_ua = 1e6 * vecmin(i(vam_lin))
let lin_max_ua = 1e6 * vecmax(i(vam_lin))
print dac_drift_ppm_k lin_min_ua lin_max_ua
.endc
.end

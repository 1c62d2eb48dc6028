comparator pair in test mode: TOUT trip against each comparator's own trip
* ---------------------------------------------------------------------------
* tout.sp  Test-mode trip points at TOUT and at the comparators
* ---------------------------------------------------------------------------

.param tsel_on = 0
.param code    = 10
.param dac_on  = 0

* ---------------------------------------------------------------------------
* Supplies through their bonds
* ---------------------------------------------------------------------------

vsupply  supply 0       {vdd}
rvdd     supply vdd_b   20m
lvdd     vdd_b  vdd     1n
rpvdd    supply pvdd_b  10m
lpvdd    pvdd_b pvdd    0.5n
rvss     0      vss_b   20m
lvss     vss_b  vss     1n
rpgnd    0      pgnd_b  10m
lpgnd    pgnd_b pgnd    0.5n

* ---------------------------------------------------------------------------
* Bias cell feeding the comparators and the DAC
* ---------------------------------------------------------------------------

ven      en_s  0  {vdd}
ren      en_s  en 1k
xbias    vdd vss en bgood ib_lin ib sense_dac bias

* ---------------------------------------------------------------------------
* Test pins, as the tester drives them
* ---------------------------------------------------------------------------

vswen    swen_s  0 {vdd}
rswen    swen_s  swen  1k
vtest    test_s  0 {vdd}
rtest    test_s  test  1k
vtsel    tsel_s  0 {tsel_on * vdd}
rtsel    tsel_s  tsel  1k

* full code for the switch drop, else the nominal code
vtrim3   trim3_s 0 {vdd * max(dac_on, floor(code / 8))}
vtrim2   trim2_s 0 {vdd * max(dac_on, floor(code / 4) - 2 * floor(code / 8))}
vtrim1   trim1_s 0 {vdd * max(dac_on, floor(code / 2) - 2 * floor(code / 4))}
vtrim0   trim0_s 0 {vdd * max(dac_on, code - 2 * floor(code / 2))}
rtrim3   trim3_s trim3 1k
rtrim2   trim2_s trim2 1k
rtrim1   trim1_s trim1 1k
rtrim0   trim0_s trim0 1k

* VREF at 0.9 V; ATEST ramps 0.05 mV/ns from -60 to +100 mV about it and back
vref_s   vref_s  0 0.9
rref     vref_s  vref  100
vatest   atest_s 0 pwl(0 0.84 1u 0.84 4.2u 1.0 4.4u 1.0 7.6u 0.84)
ratest   atest_s atest 100

* Output gates and their replicas from the linear stage at idle: its
* output carries only the feedback divider.
vref_lin vref_lin_s 0 1.25
rref_lin vref_lin_s vref_lin 100
xlinear  vdd vss en vref_lin vout_lin vout_lin vgp vgn vgpq vgnq ib_lin linear
cw_vlin  vout_lin vss 1p
cvgp     vgp     vss  60f
cvgn     vgn     vss  60f

* ---------------------------------------------------------------------------
* Comparators, driver and arrays held off by TEST
* ---------------------------------------------------------------------------

xsense  vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0
+       ib sense_dac hs_p hs_n ls_p ls_n tout sense
xdriver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower  pvdd pgnd vss gp gn lx vout damp power
ctout   tout  vss 2p

cw_lx   lx   pgnd 1.5p
cw_gp   gp   pgnd 0.4p
cw_gn   gn   pgnd 0.3p
cw_hs   hs_p hs_n 10f
cw_ls   ls_p ls_n 10f

lcoil   lx     coil   4.7u
rcoil   coil   vout   1
rload   vout   0      25

.control
set num_threads=1
let failed = 0

* ---------------------------------------------------------------------------
* LS shown on TOUT
* ---------------------------------------------------------------------------
save v(atest) v(vref) v(ls_p) v(ls_n) v(hs_p) v(hs_n) v(tout) v(vdd)
* 10 ns largest step (0.5 mV of ATEST), with the crossings interpolated
tran 2n 7.6u 0 10n
let input = v(atest) - v(vref)
let asserted = v(ls_p) - v(ls_n)
let tout_mid = v(tout) - 0.5 * v(vdd)
let own_up = -1
let own_dn = 1
let tout_up = -1
let tout_dn = 1
meas tran own_up  find input when asserted = 0 rise = 1 from = 1u
meas tran own_dn  find input when asserted = 0 fall = 1 from = 4.2u
meas tran tout_up find input when tout_mid = 0 rise = 1 from = 1u
meas tran tout_dn find input when tout_mid = 0 fall = 1 from = 4.2u
if own_up = -1 | own_dn = 1 | tout_up = -1 | tout_dn = 1
  echo an LS trip point was not found
  quit 1
end
let ls_tout_up_mv   = 1000 * (tout_up - own_up)
let ls_tout_down_mv = 1000 * (tout_dn - own_dn)
let ls_offset_mv    = 500 * (own_up + own_dn)
print ls_tout_up_mv ls_tout_down_mv ls_offset_mv

* ---------------------------------------------------------------------------
* HS shown on TOUT
* ---------------------------------------------------------------------------
alterparam tsel_on = 1
reset
save v(atest) v(vref) v(ls_p) v(ls_n) v(hs_p) v(hs_n) v(tout) v(vdd)
* 10 ns largest step (0.5 mV of ATEST), with the crossings interpolated
tran 2n 7.6u 0 10n
let input = v(atest) - v(vref)
let released = v(hs_n) - v(hs_p)
let tout_mid = v(tout) - 0.5 * v(vdd)
let own_up = -1
let own_dn = 1
let tout_up = -1
let tout_dn = 1
meas tran own_up  find input when released = 0 rise = 1 from = 1u
meas tran own_dn  find input when released = 0 fall = 1 from = 4.2u
meas tran tout_up find input when tout_mid = 0 rise = 1 from = 1u
meas tran tout_dn find input when tout_mid = 0 fall = 1 from = 4.2u
if own_up = -1 | own_dn = 1 | tout_up = -1 | tout_dn = 1
  echo an HS trip point was not found
  quit 1
end
let hs_tout_up_mv   = 1000 * (tout_up - own_up)
let hs_tout_down_mv = 1000 * (tout_dn - own_dn)
let hs_offset_mv    = 500 * (own_up + own_dn)
print hs_tout_up_mv hs_tout_down_mv hs_offset_mv

* ---------------------------------------------------------------------------
* Drop across the VREF switch of R_os at full DAC current
* ---------------------------------------------------------------------------
alterparam tsel_on = 0
alterparam dac_on = 1
reset
save v(xsense.ls_far) v(vref)
tran 10n 1u
let drop = v(xsense.ls_far) - v(vref)
let drop_v = -1
meas tran drop_v avg drop from = 0.5u to = 1u
if drop_v = -1
  echo the switch drop was not measured
  quit 1
end
let test_switch_mv = 1000 * drop_v
* worst of the four edges, copied out of the earlier plots
let ls_up   = abs(tran1.ls_tout_up_mv)
let ls_down = abs(tran1.ls_tout_down_mv)
let hs_up   = abs(tran2.hs_tout_up_mv)
let hs_down = abs(tran2.hs_tout_down_mv)
let tout_error_mv = max(max(ls_up, ls_down), max(hs_up, hs_down))
print test_switch_mv tout_error_mv
.endc
.end

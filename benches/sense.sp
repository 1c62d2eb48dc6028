comparator pair with the driver: trip points, hysteresis, delays and hand-overs
* ---------------------------------------------------------------------------
* sense.sp  Comparator pair, driver and arrays on the bias currents
* ---------------------------------------------------------------------------

.param phase = 0
.param code  = 10
.param hs_up = 0.005  hs_dn = -0.005
.param ls_up = 0.045  ls_dn = 0.035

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
* Linear stage at idle, for the replicas' quiescent gate levels
* ---------------------------------------------------------------------------
* Its output carries only the feedback divider, so VGPQ and VGNQ sit where
* they sit in tracking with the coil carrying the load.
vref_lin vref_lin_s 0 1.25
rref_lin vref_lin_s vref_lin 100
xlinear  vdd vss en vref_lin vout_lin vout_lin vgp_lin vgn_lin vgpq vgnq ib_lin linear
cw_vlin  vout_lin vss 1p

* ---------------------------------------------------------------------------
* Mode and trim pins, 1 kohm each
* ---------------------------------------------------------------------------

* switcher held off through the slow sweep, on for the steps
vswen    swen_s  0 pwl(0 0 50n 0 52n {phase * vdd})
rswen    swen_s  swen  1k
vtest    test_s  0 0
rtest    test_s  test  1k
vtsel    tsel_s  0 0
rtsel    tsel_s  tsel  1k
vref_s   vref_s  0 0.9
rref     vref_s  vref  100
ratest   atest   vref  1k

vtrim3   trim3_s 0 {vdd * floor(code / 8)}
vtrim2   trim2_s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1   trim1_s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0   trim0_s 0 {vdd * (code - 2 * floor(code / 2))}
rtrim3   trim3_s trim3 1k
rtrim2   trim2_s trim2 1k
rtrim1   trim1_s trim1 1k
rtrim0   trim0_s trim0 1k

* ---------------------------------------------------------------------------
* Sense signal S, split equally between the two gates
* ---------------------------------------------------------------------------

* 0.05 mV/ns between -50 and 100 mV, so the comparator delay moves a trip by 0.25 mV
vsweep sweep 0 pwl(0 -0.5  0.3u -0.5  0.6u -0.05  3.6u 0.1  3.9u 0.5
+ 4.2u 0.5  4.5u 0.1  7.5u -0.05  7.8u -0.5)

* Steps of 20 mV overdrive past each measured trip point, 100 ps edges. Where
* the two comparators' trips lie under 40 mV apart, the steps between them
* stop halfway, so that the switching edges cannot trip the other one early.
.param hs_over = {min(0.02, 0.5 * (ls_up - hs_up))}
.param ls_over = {min(0.02, 0.5 * (ls_dn - hs_dn))}
vstep  step 0 pwl(0 -0.1
+ 0.3u  -0.1                0.3001u {hs_up + hs_over}
+ 0.5u  {hs_up + hs_over}   0.5001u {ls_up + 0.02}
+ 0.7u  {ls_up + 0.02}      0.7001u {ls_dn - ls_over}
+ 0.9u  {ls_dn - ls_over}   0.9001u {hs_dn - 0.02})

bs    s      0 v = {phase} * v(step) + (1 - {phase}) * v(sweep)
bvgp  vgp_s  0 v = v(vgpq) + 0.5 * v(s)
bvgn  vgn_s  0 v = v(vgnq) + 0.5 * v(s)

* The output gates carry about 5 pF, 500 ohm at 100 MHz.
rvgp  vgp_s  vgp  500
rvgn  vgn_s  vgn  500
cvgp  vgp    vss  60f
cvgn  vgn    vss  60f

* ---------------------------------------------------------------------------
* Comparators, driver and arrays on the coil
* ---------------------------------------------------------------------------

xsense  vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0
+       ib sense_dac hs_p hs_n ls_p ls_n tout sense
xdriver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower  pvdd pgnd vss gp gn lx vout damp power
ctout   tout  vss 50f

* top-level wire loads as in the macro
cw_lx   lx   pgnd 1.5p
cw_gp   gp   pgnd 0.4p
cw_gn   gn   pgnd 0.3p
cw_hs   hs_p hs_n 10f
cw_ls   ls_p ls_n 10f

* coil into a PA held at 2.5 V
lcoil   lx     coil   4.7u
rcoil   coil   vout   1
rload   vout   0      25
vpa     pa     0      2.5
rpa     pa     vout   0.5

.control
set num_threads=1
let failed = 0
save v(vgp) v(vgn) v(vgpq) v(vgnq) v(hs_p) v(hs_n) v(ls_p) v(ls_n)

* ---------------------------------------------------------------------------
* Slow sweep, switcher off
* ---------------------------------------------------------------------------
* 10 ns largest step (0.5 mV of S), with the crossings interpolated
tran 2n 7.8u 0 10n
let sig = v(vgp) - v(vgpq) + v(vgn) - v(vgnq)
let hs_rel = v(hs_n) - v(hs_p)
let ls_asrt = v(ls_p) - v(ls_n)
let hs_up_v = -1
let hs_dn_v = 1
let ls_up_v = -1
let ls_dn_v = 1
meas tran hs_up_v find sig when hs_rel = 0 rise = 1
meas tran hs_dn_v find sig when hs_rel = 0 fall = 1
meas tran ls_up_v find sig when ls_asrt = 0 rise = 1
meas tran ls_dn_v find sig when ls_asrt = 0 fall = 1
if hs_up_v = -1 | hs_dn_v = 1 | ls_up_v = -1 | ls_dn_v = 1
  echo a trip point was not found
  let failed = 1
end
let hs_swing = -1
let ls_swing = -1
meas tran hs_swing pp hs_rel from = 0.5u to = 7.8u
meas tran ls_swing pp ls_asrt from = 0.5u to = 7.8u

let hs_trip_up_mv    = 1000 * hs_up_v
let hs_trip_down_mv  = 1000 * hs_dn_v
let ls_trip_up_mv    = 1000 * ls_up_v
let ls_trip_down_mv  = 1000 * ls_dn_v
let hs_hysteresis_mv = hs_trip_up_mv - hs_trip_down_mv
let ls_hysteresis_mv = ls_trip_up_mv - ls_trip_down_mv
let hs_swing_v       = hs_swing / 2
let ls_swing_v       = ls_swing / 2

* LS must trip above HS on both edges, else the offset gives no gap
let gap_rise = ls_trip_up_mv - hs_trip_up_mv
let gap_fall = ls_trip_down_mv - hs_trip_down_mv
let threshold_gap_mv = gap_rise
if gap_fall < gap_rise
  let threshold_gap_mv = gap_fall
end
if failed > 0
  echo sense bench failed in the sweep
  quit 1
end
print hs_trip_up_mv hs_trip_down_mv ls_trip_up_mv ls_trip_down_mv
print hs_hysteresis_mv ls_hysteresis_mv threshold_gap_mv hs_swing_v ls_swing_v

* ---------------------------------------------------------------------------
* Overdrive steps around the measured trips, switcher on
* ---------------------------------------------------------------------------
alterparam phase = 1
alterparam hs_up = $&hs_up_v
alterparam hs_dn = $&hs_dn_v
alterparam ls_up = $&ls_up_v
alterparam ls_dn = $&ls_dn_v
reset
save v(hs_p) v(hs_n) v(ls_p) v(ls_n) v(gp) v(gn) v(pvdd) v(pgnd) v(lx)
+ @m.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
* The 1 ns largest step reads every delay within 0.1 ns of a 0.1 ns step,
* because ngspice cuts the step itself at each edge.
tran 0.1n 1.1u 0 1n
let hs_rel = v(hs_n) - v(hs_p)
let ls_asrt = v(ls_p) - v(ls_n)
let vtop = v(pvdd)[0]
let vmid = 0.5 * vtop

* comparator alone
let delay = vector(8) - 1
meas tran hs_rise_s trig at = 0.30005u targ hs_rel  val = 0 td = 0.3u rise = 1
meas tran ls_rise_s trig at = 0.50005u targ ls_asrt val = 0 td = 0.5u rise = 1
meas tran ls_fall_s trig at = 0.70005u targ ls_asrt val = 0 td = 0.7u fall = 1
meas tran hs_fall_s trig at = 0.90005u targ hs_rel  val = 0 td = 0.9u fall = 1

* comparator and driver to the array gates
meas tran gp_off_s trig at = 0.30005u targ v(gp) val = $&vmid td = 0.3u rise = 1
meas tran gn_on_s  trig at = 0.50005u targ v(gn) val = $&vmid td = 0.5u rise = 1
meas tran gn_off_s trig at = 0.70005u targ v(gn) val = $&vmid td = 0.7u fall = 1
meas tran gp_on_s  trig at = 0.90005u targ v(gp) val = $&vmid td = 0.9u fall = 1
let delay[0] = hs_rise_s
let delay[1] = ls_rise_s
let delay[2] = ls_fall_s
let delay[3] = hs_fall_s
let delay[4] = gp_off_s
let delay[5] = gn_on_s
let delay[6] = gn_off_s
let delay[7] = gp_on_s
if vecmin(delay) <= 0
  echo a delay was not found
  let failed = 1
end
let hs_delay_ns = 1e9 * max(hs_rise_s, hs_fall_s)
let ls_delay_ns = 1e9 * max(ls_rise_s, ls_fall_s)
let gate_delay_ns = 1e9 * max(max(gp_off_s, gn_on_s), max(gn_off_s, gp_on_s))

* Both arrays above 5 mA of channel current count only while LX lies between
* the rails. Outside them the channel of the off array conducts in reverse
* beside its body diode, which feeds the coil and is no shoot-through.
let ip = abs(@m.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let in = abs(@m.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let inside = (v(lx) gt v(pgnd)) * (v(lx) lt v(pvdd))
let both = (ip gt 5m) * (in gt 5m) * inside
let overlap_s = -1
let pon_peak = -1
let non_peak = -1
meas tran overlap_s integ both from = 0 to = 1.1u
meas tran pon_peak max ip from = 0.1u to = 0.3u
meas tran non_peak max in from = 0.55u to = 0.7u
if overlap_s < 0 | pon_peak < 20m | non_peak < 20m
  echo the arrays did not switch
  let failed = 1
end
let overlap_ns = 1e9 * overlap_s

if failed > 0
  echo sense bench failed in the steps
  quit 1
end
print hs_delay_ns ls_delay_ns gate_delay_ns overlap_ns
.endc
.end

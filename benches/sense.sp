comparator pair trip points, hysteresis and delay
* ---------------------------------------------------------------------------
* sense.sp  Comparator pair trip points, hysteresis and delay
* ---------------------------------------------------------------------------

.param vgp0  = {vdd - 1.1}
.param vgn0  = 1.0
.param phase = 0
.param test_on = 0
.param code  = 10
.param hs_up = 0.005  hs_dn = -0.005
.param ls_up = 0.045  ls_dn = 0.035

* ---------------------------------------------------------------------------
* Supplies, bias currents and pins
* ---------------------------------------------------------------------------

vdd    vdd  0 {vdd}
vdds   vdds 0 {vdd}
iib    vdd  ib     20u
iibdac vdd  ib_dac 5u

vtest  test  0 {test_on * vdd}
vtsel  tsel  0 0
vref   vref  0 0.9
vatest atest 0 0.9

vtrim3 trim3 0 {vdd * floor(code / 8)}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* ---------------------------------------------------------------------------
* Sense signal S, split equally between the two gates
* ---------------------------------------------------------------------------

* 0.05 mV/ns between -50 and 100 mV, so the comparator delay moves a trip by 0.25 mV
vsweep sweep 0 pwl(0 -0.5  1u -0.5  2u -0.05  5u 0.1  6u 0.5
+ 7u 0.5  8u 0.1  11u -0.05  12u -0.5)

* steps of 20 mV overdrive past each measured trip point, 100 ps edges
vstep  step 0 pwl(0 -0.1
+ 0.3u  -0.1           0.3001u {hs_up + 0.02}
+ 0.5u  {hs_up + 0.02} 0.5001u {ls_up + 0.02}
+ 0.7u  {ls_up + 0.02} 0.7001u {ls_dn - 0.02}
+ 0.9u  {ls_dn - 0.02} 0.9001u {hs_dn - 0.02})

bs    s      0 v = {phase} * v(step) + (1 - {phase}) * v(sweep)
bvgp  vgp_s  0 v = {vgp0} + 0.5 * v(s)
bvgn  vgn_s  0 v = {vgn0} + 0.5 * v(s)

* The output gates carry about 5 pF, 500 ohm at 100 MHz, and the replicas
* are high-impedance diode nodes.
rvgp  vgp_s  vgp  500
rvgn  vgn_s  vgn  500
cvgp  vgp    0    60f
cvgn  vgn    0    60f
rvgpq vgpq_s vgpq 10k
rvgnq vgnq_s vgnq 10k
cvgpq vgpq   0    0.2p
cvgnq vgnq   0    0.2p
vvgpq vgpq_s 0    {vgp0}
vvgnq vgnq_s 0    {vgn0}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut vdds 0 vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0
+    ib ib_dac hs_p hs_n ls_p ls_n tout sense

* ---------------------------------------------------------------------------
* Driver level restorers as load
* ---------------------------------------------------------------------------

chs  hs_p hs_n 10f
cls  ls_p ls_n 10f
ctout tout 0   1p

xhr1 hr1 hs_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhr2 hr2 hs_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhr3 hr1 hr2  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhr4 hr2 hr1  0   0   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr1 lr1 ls_p 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr2 lr2 ls_n 0   0   sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr3 lr1 lr2  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr4 lr2 lr1  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vgp) v(vgn) v(vgpq) v(vgnq) v(hs_p) v(hs_n) v(ls_p) v(ls_n) v(s) i(vdds) v(vref) v(xdut.ls_far)

* slow sweep
tran 2n 12u
let sig = v(vgp) - v(vgpq) + v(vgn) - v(vgnq)
let hs_rel = v(hs_n) - v(hs_p)
let ls_asrt = v(ls_p) - v(ls_n)
meas tran hs_up_v find sig when hs_rel = 0 rise = 1
meas tran hs_dn_v find sig when hs_rel = 0 fall = 1
meas tran ls_up_v find sig when ls_asrt = 0 rise = 1
meas tran ls_dn_v find sig when ls_asrt = 0 fall = 1
meas tran iq_a avg i(vdds) from = 0.5u to = 1u

let hs_trip_up_mv    = 1000 * hs_up_v
let hs_trip_down_mv  = 1000 * hs_dn_v
let ls_trip_up_mv    = 1000 * ls_up_v
let ls_trip_down_mv  = 1000 * ls_dn_v
let hs_hysteresis_mv = hs_trip_up_mv - hs_trip_down_mv
let ls_hysteresis_mv = ls_trip_up_mv - ls_trip_down_mv
let sense_iq_ma      = -1000 * iq_a

* LS must trip above HS on both edges, else the offset gives no gap
let gap_rise = ls_trip_up_mv - hs_trip_up_mv
let gap_fall = ls_trip_down_mv - hs_trip_down_mv
let threshold_gap_mv = gap_rise
if gap_fall < gap_rise
  let threshold_gap_mv = gap_fall
end
print hs_trip_up_mv
print hs_trip_down_mv
print ls_trip_up_mv
print ls_trip_down_mv
print hs_hysteresis_mv
print ls_hysteresis_mv
print sense_iq_ma
print threshold_gap_mv

* overdrive steps around the measured trips
alterparam phase = 1
alterparam hs_up = $&hs_up_v
alterparam hs_dn = $&hs_dn_v
alterparam ls_up = $&ls_up_v
alterparam ls_dn = $&ls_dn_v
reset
tran 50p 1.1u
let hs_rel = v(hs_n) - v(hs_p)
let ls_asrt = v(ls_p) - v(ls_n)
meas tran hs_rise_s trig at = 0.30005u targ hs_rel  val = 0 td = 0.3u rise = 1
meas tran ls_rise_s trig at = 0.50005u targ ls_asrt val = 0 td = 0.5u rise = 1
meas tran ls_fall_s trig at = 0.70005u targ ls_asrt val = 0 td = 0.7u fall = 1
meas tran hs_fall_s trig at = 0.90005u targ hs_rel  val = 0 td = 0.9u fall = 1
let hs_delay_ns = 1e9 * max(hs_rise_s, hs_fall_s)
let ls_delay_ns = 1e9 * max(ls_rise_s, ls_fall_s)

print hs_delay_ns
print ls_delay_ns

* drop across the VREF switch of R_os in test mode, full DAC current
alterparam test_on = 1
alterparam code = 15
reset
tran 10n 1u
let drop = v(xdut.ls_far) - v(vref)
meas tran drop_v avg drop from = 0.5u to = 1u
let test_switch_mv = 1000 * drop_v
print test_switch_mv
.endc
.end

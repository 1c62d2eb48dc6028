* ---------------------------------------------------------------------------
* startup.sp  Bias start-up on three supply ramps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Case 1: 1 us ramp from 0, EN tied to VDD, timed from the ramp start
* ---------------------------------------------------------------------------
vramp1   vs1   0     pwl(0 0 1u {vdd})
rs1      vs1   vl1   20m
ls1      vl1   vdd1  1n
xbias1   vdd1 0 vdd1 bgood1 lin1 sense1 dac1 bias
vam_lin1   lin1   lin1_d   0
vam_sense1 sense1 sense1_d 0
vam_dac1   dac1   dac1_d   0
xdlin1   lin1_d   lin1_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xdsense1 sense1_d sense1_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xddac1   dac1_d   dac1_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---------------------------------------------------------------------------
* Case 2: 10 us ramp, EN rises at its end through 1 kohm, timed from EN
* ---------------------------------------------------------------------------
vramp2   vs2   0     pwl(0 0 10u {vdd})
rs2      vs2   vl2   20m
ls2      vl2   vdd2  1n
ven2     en2_s 0     pwl(0 0 10u 0 10.01u {vdd})
ren2     en2_s en2   1k
xbias2   vdd2 0 en2 bgood2 lin2 sense2 dac2 bias
vam_lin2   lin2   lin2_d   0
vam_sense2 sense2 sense2_d 0
vam_dac2   dac2   dac2_d   0
xdlin2   lin2_d   lin2_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xdsense2 sense2_d sense2_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xddac2   dac2_d   dac2_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---------------------------------------------------------------------------
* Case 3: 100 us ramp, EN tied to VDD, timed from the ramp end
* ---------------------------------------------------------------------------
vramp3   vs3   0     pwl(0 0 100u {vdd})
rs3      vs3   vl3   20m
ls3      vl3   vdd3  1n
xbias3   vdd3 0 vdd3 bgood3 lin3 sense3 dac3 bias
vam_lin3   lin3   lin3_d   0
vam_sense3 sense3 sense3_d 0
vam_dac3   dac3   dac3_d   0
xdlin3   lin3_d   lin3_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xdsense3 sense3_d sense3_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xddac3   dac3_d   dac3_d   0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* ---------------------------------------------------------------------------
* BGOOD against half its own supply, measurement only
* ---------------------------------------------------------------------------
bbgood1  bgood_rel1 0 v = v(bgood1) - 0.5 * v(vdd1)
bbgood2  bgood_rel2 0 v = v(bgood2) - 0.5 * v(vdd2)
bbgood3  bgood_rel3 0 v = v(bgood3) - 0.5 * v(vdd3)

.control
set num_threads=1
save i(vam_lin1) i(vam_dac1) i(vam_lin2) i(vam_dac2) i(vam_lin3) i(vam_dac3)
+ v(bgood_rel1) v(bgood_rel2) v(bgood_rel3)
tran 5n 120u 0 5n

let failed = 0
let last = length(time) - 1
let tref = vector(3)
let tref[0] = 0
let tref[1] = 10u
let tref[2] = 100u
let worst = vector(3)
let peak = vector(3) * 0

* Time to 95 % is the last upward crossing of 95 % of the current at the end
* of the run, counted from the case's reference and never below zero.
let k = 1
while k <= 3
  let case_worst = 0
  foreach out lin dac
    let final = i(vam_{$out}$&k)[last]
    let level = 0.95 * final
    let t95 = -1
    meas tran t95 when i(vam_{$out}$&k)=$&level rise=last
    if t95 < 0 | final < 1e-6
      echo start-up measure failed for $out in case $&k
      let failed = 1
    end
    let t95 = t95 - tref[k - 1]
    let ratio = vecmax(i(vam_{$out}$&k)) / final
    if ratio > peak[k - 1]
      let peak[k - 1] = ratio
    end
    if t95 > case_worst
      let case_worst = t95
    end
  end
  let worst[k - 1] = case_worst
  let k = k + 1
end

* bias good, from each case's reference, and the share of the final current
* that ib_lin carries at that moment
let tbgood = vector(3)
let share = vector(3)
let k = 1
while k <= 3
  let tb = -1
  let ib = -1
  meas tran tb when v(bgood_rel$&k)=0 rise=last
  meas tran ib find i(vam_lin$&k) at=$&tb
  if tb < 0 | ib < 0
    echo bgood never rose in case $&k
    let failed = 1
  end
  let tbgood[k - 1] = tb - tref[k - 1]
  if tbgood[k - 1] < 0
    let tbgood[k - 1] = 0
  end
  let share[k - 1] = ib / i(vam_lin$&k)[last]
  let k = k + 1
end

if failed > 0
  echo start-up bench failed
  quit 1
end
let startup_ramp1_us = 1e6 * worst[0]
let startup_ramp10_us = 1e6 * worst[1]
let startup_ramp100_us = 1e6 * worst[2]
let startup_us = 1e6 * vecmax(worst)
let bgood_ramp1_us = 1e6 * tbgood[0]
let bgood_ramp10_us = 1e6 * tbgood[1]
let bgood_ramp100_us = 1e6 * tbgood[2]
let overshoot_ramp1 = peak[0]
let overshoot_ramp10 = peak[1]
let overshoot_ramp100 = peak[2]
print startup_ramp1_us startup_ramp10_us startup_ramp100_us startup_us
print overshoot_ramp1 overshoot_ramp10 overshoot_ramp100
let bgood_share_ramp1 = share[0]
let bgood_share_ramp10 = share[1]
let bgood_share_ramp100 = share[2]
print bgood_ramp1_us bgood_ramp10_us bgood_ramp100_us
print bgood_share_ramp1 bgood_share_ramp10 bgood_share_ramp100
.endc
.end

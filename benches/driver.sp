driver and switch arrays on the coil: delays, edges, overlap and dead time
* ---------------------------------------------------------------------------
* driver.sp  Driver and switch arrays on the coil
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* One bond on VDD and VSS, two on PVDD and PGND.
vsupply  vsrc   0       {vdd}
rvdd     vsrc   vdd_l   20m
lvdd     vdd_l  vdd     1n
rvss     0      vss_l   20m
lvss     vss_l  vss     1n
rpvdd    vsrc   pvdd_l  10m
lpvdd    pvdd_l pvdd    0.5n
rpgnd    0      pgnd_l  10m
lpgnd    pgnd_l pgnd    0.5n

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
xdriver  vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower   pvdd pgnd vss gp gn lx vout damp power
cw_lx    lx    pgnd 1.5p
cw_gp    gp    pgnd 0.4p
cw_gn    gn    pgnd 0.3p
cw_hs    hs_p  hs_n 10f
cw_ls    ls_p  ls_n 10f

* coil to the output held at 2.5 V, with the PA load
lcoil    lx     lx_r    4.7u
rcoil    lx_r   vo      1
vout_am  vout   vo      0
vo_src   vo     0       2.5
rload    vo     0       25

* ---------------------------------------------------------------------------
* Comparator outputs, 1.5 V swing through 2 kohm
* ---------------------------------------------------------------------------
* High-side pair hangs from the supply: 0 V is high, -1.5 V is low.
* Requests: isolated pulses first for the delays, then hand-overs with a 1 ns
* gap, overlapping requests, a simultaneous request, and last the same with
* SWEN low.
.param t1=0.5n
vhs_p  hsp_s  vsrc pwl(0 -1.5 20n -1.5 {20n+t1} 0 120n 0 {120n+t1} -1.5
+ 400n -1.5 {400n+t1} 0 500n 0 {500n+t1} -1.5 601n -1.5 {601n+t1} 0 700n 0 {700n+t1} -1.5
+ 850n -1.5 {850n+t1} 0 1000n 0 {1000n+t1} -1.5 1100n -1.5 {1100n+t1} 0 1200n 0 {1200n+t1} -1.5
+ 1350n -1.5 {1350n+t1} 0 1450n 0 {1450n+t1} -1.5 1550n -1.5 {1550n+t1} 0 1600n 0 {1600n+t1} -1.5)
vhs_n  hsn_s  vsrc pwl(0 0 20n 0 {20n+t1} -1.5 120n -1.5 {120n+t1} 0
+ 400n 0 {400n+t1} -1.5 500n -1.5 {500n+t1} 0 601n 0 {601n+t1} -1.5 700n -1.5 {700n+t1} 0
+ 850n 0 {850n+t1} -1.5 1000n -1.5 {1000n+t1} 0 1100n 0 {1100n+t1} -1.5 1200n -1.5 {1200n+t1} 0
+ 1350n 0 {1350n+t1} -1.5 1450n -1.5 {1450n+t1} 0 1550n 0 {1550n+t1} -1.5 1600n -1.5 {1600n+t1} 0)
vls_p  lsp_s  0 pwl(0 0 200n 0 {200n+t1} 1.5 300n 1.5 {300n+t1} 0
+ 501n 0 {501n+t1} 1.5 600n 1.5 {600n+t1} 0 800n 0 {800n+t1} 1.5 900n 1.5 {900n+t1} 0
+ 1150n 0 {1150n+t1} 1.5 1250n 1.5 {1250n+t1} 0 1350n 0 {1350n+t1} 1.5 1400n 1.5 {1400n+t1} 0
+ 1650n 0 {1650n+t1} 1.5 1700n 1.5 {1700n+t1} 0)
vls_n  lsn_s  0 pwl(0 1.5 200n 1.5 {200n+t1} 0 300n 0 {300n+t1} 1.5
+ 501n 1.5 {501n+t1} 0 600n 0 {600n+t1} 1.5 800n 1.5 {800n+t1} 0 900n 0 {900n+t1} 1.5
+ 1150n 1.5 {1150n+t1} 0 1250n 0 {1250n+t1} 1.5 1350n 1.5 {1350n+t1} 0 1400n 0 {1400n+t1} 1.5
+ 1650n 1.5 {1650n+t1} 0 1700n 0 {1700n+t1} 1.5)
rhs_p  hsp_s  hs_p 2k
rhs_n  hsn_s  hs_n 2k
rls_p  lsp_s  ls_p 2k
rls_n  lsn_s  ls_n 2k

* ---------------------------------------------------------------------------
* Mode pins, 1 kohm each
* ---------------------------------------------------------------------------
ven    en_s    0 {vdd}
vbgood bgood_s 0 {vdd}
vtest  test_s  0 0
vswen  swen_s  0 pwl(0 {vdd} 1500n {vdd} 1501n 0)
ren    en_s    en    1k
rbgood bgood_s bgood 1k
rtest  test_s  test  1k
rswen  swen_s  swen  1k

* ---------------------------------------------------------------------------
* Differential requests and damper current, measurement only
* ---------------------------------------------------------------------------
bhs    hs_d  0 v = v(hs_p) - v(hs_n)
bls    ls_d  0 v = v(ls_p) - v(ls_n)
bdamp  damper_i 0 v = abs(i(vout_am))

.control
set num_threads=1
save v(vdd) v(pvdd) v(pgnd) v(gp) v(gn) v(damp) v(lx) v(hs_d) v(ls_d)
+ v(damper_i) i(lvdd) i(lpvdd) i(lcoil)
+ @m.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
* The largest step is 200 ps, ten print steps. Delays, edges, dead time,
* charge and damper current stay within 0.6 % of a run held to 20 ps at tt
* and ff_cold.
tran 20p 1800n 0 200p

* Each array is on while its own channel carries more than 5 mA. Both on
* is a shoot-through path only with LX between PGND and PVDD; beyond a rail
* the array on that side conducts backwards beside its body diode.
let ip = abs(@m.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let in = abs(@m.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let pon = ip gt 5m
let non = in gt 5m
let inside = (v(lx) gt v(pgnd)) * (v(lx) lt v(pvdd))
let both = pon * non * inside

let failed = 0
let vtop = v(pvdd)[0]
let vmid = 0.5 * vtop
let v10 = 0.1 * vtop
let v90 = 0.9 * vtop

* ---------------------------------------------------------------------------
* Delays and edges, isolated requests
* ---------------------------------------------------------------------------
let delay = vector(4) - 1
let edge = vector(4) - 1
meas tran d0 trig v(hs_d) val=0 rise=1 td=10n  targ v(gp) val=$&vmid fall=1 td=10n
meas tran d1 trig v(hs_d) val=0 fall=1 td=110n targ v(gp) val=$&vmid rise=1 td=110n
meas tran d2 trig v(ls_d) val=0 rise=1 td=190n targ v(gn) val=$&vmid rise=1 td=190n
meas tran d3 trig v(ls_d) val=0 fall=1 td=290n targ v(gn) val=$&vmid fall=1 td=290n
meas tran e0 trig v(gp) val=$&v90 fall=1 td=10n  targ v(gp) val=$&v10 fall=1 td=10n
meas tran e1 trig v(gp) val=$&v10 rise=1 td=110n targ v(gp) val=$&v90 rise=1 td=110n
meas tran e2 trig v(gn) val=$&v10 rise=1 td=190n targ v(gn) val=$&v90 rise=1 td=190n
meas tran e3 trig v(gn) val=$&v90 fall=1 td=290n targ v(gn) val=$&v10 fall=1 td=290n
let delay[0] = d0
let delay[1] = d1
let delay[2] = d2
let delay[3] = d3
let edge[0] = e0
let edge[1] = e1
let edge[2] = e2
let edge[3] = e3
if vecmin(delay) <= 0 | vecmin(edge) <= 0
  echo delay or edge measure failed
  let failed = 1
end
let driver_delay_ns = 1e9 * vecmax(delay)
let gate_edge_ns = 1e9 * vecmax(edge)

* ---------------------------------------------------------------------------
* Overlap and dead time over the whole run
* ---------------------------------------------------------------------------
let overlap_s = -1
meas tran overlap_s integ both from=0 to=1800n
if overlap_s < 0
  let failed = 1
end
let overlap_ns = 1e9 * overlap_s

* Each switch turning off is paired with the next turn-on that follows it.
* The gap counts only where that turn-on belongs to the other switch.
let gap_min = 1
let handovers = 0
let k = 1
let more = 1
while more > 0
  let toff = -1
  meas tran toff when ip=5m fall=$&k
  if toff < 0
    let more = 0
  else
    let tother = 1
    let tsame = 1
    let tnext = toff + 1p
    meas tran tother when in=5m rise=1 from=$&tnext
    meas tran tsame when ip=5m rise=1 from=$&tnext
    if tother < tsame & tother > toff
      let gap = tother - toff
      if gap < gap_min
        let gap_min = gap
      end
      let handovers = handovers + 1
    end
    let k = k + 1
  end
end
let k = 1
let more = 1
while more > 0
  let toff = -1
  meas tran toff when in=5m fall=$&k
  if toff < 0
    let more = 0
  else
    let tother = 1
    let tsame = 1
    let tnext = toff + 1p
    meas tran tother when ip=5m rise=1 from=$&tnext
    meas tran tsame when in=5m rise=1 from=$&tnext
    if tother < tsame & tother > toff
      let gap = tother - toff
      if gap < gap_min
        let gap_min = gap
      end
      let handovers = handovers + 1
    end
    let k = k + 1
  end
end
if handovers < 4
  echo too few hand-overs
  let failed = 1
end
let deadtime_min_ns = 1e9 * gap_min

* ---------------------------------------------------------------------------
* Charge from VDD over one isolated cycle; the last stages draw from PVDD
* ---------------------------------------------------------------------------
let qcycle = -1
meas tran qcycle integ i(lvdd) from=10n to=390n
let driver_charge_pc = 1e12 * qcycle

if qcycle < 0
  let failed = 1
end

* ---------------------------------------------------------------------------
* SWEN low: both switches held off, damper on
* ---------------------------------------------------------------------------
let gn_max = -1
let gp_min = -1
let damp_min = -1
meas tran gn_max max v(gn) from=1520n to=1800n
meas tran gp_min min v(gp) from=1520n to=1800n
meas tran damp_min min v(damp) from=1520n to=1800n
if gn_max < 0 | gp_min < 0 | damp_min < 0
  let failed = 1
end
let blocked_gn_max_v = gn_max
let blocked_gp_min_v = gp_min
let blocked_damp_min_v = damp_min

* damper current while switching, mean of its magnitude
let leak = -1
meas tran leak avg v(damper_i) from=10n to=1490n
let damper_leak_ua = 1e6 * leak

if failed > 0
  echo driver bench failed
  quit 1
end
print driver_delay_ns gate_edge_ns overlap_ns deadtime_min_ns
print driver_charge_pc blocked_gn_max_v blocked_gp_min_v blocked_damp_min_v damper_leak_ua
print handovers d0 d1 d2 d3 e0 e1 e2 e3
.endc
.end

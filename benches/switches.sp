switch arrays on their own driver: on-resistance, LX capacitance, drive energy, body diode
* ---------------------------------------------------------------------------
* switches.sp  Switch arrays held by the driver
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Driver and arrays behind their bonds
* ---------------------------------------------------------------------------
* One bond on VDD and VSS, two on PVDD and PGND. The comparator outputs
* arrive through 2 kohm, the mode pins through 1 kohm.
.subckt switch_stage vsrc hsp_s hsn_s lsp_s lsn_s en_s swen_s bgood_s test_s lx pa
rvdd     vsrc   vdd_l   20m
lvdd     vdd_l  vdd     1n
rvss     0      vss_l   20m
lvss     vss_l  vss     1n
rpvdd    vsrc   pvdd_l  10m
lpvdd    pvdd_l pvdd    0.5n
rpgnd    0      pgnd_l  10m
lpgnd    pgnd_l pgnd    0.5n

rhs_p    hsp_s   hs_p   2k
rhs_n    hsn_s   hs_n   2k
rls_p    lsp_s   ls_p   2k
rls_n    lsn_s   ls_n   2k
ren      en_s    en     1k
rswen    swen_s  swen   1k
rbgood   bgood_s bgood  1k
rtest    test_s  test   1k

xdriver  vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower   pvdd pgnd vss gp gn lx vout damp power

* top-level wire loads as in the macro
cw_lx    lx    pgnd 1.5p
cw_gp    gp    pgnd 0.4p
cw_gn    gn    pgnd 0.3p
cw_hs    hs_p  hs_n 10f
cw_ls    ls_p  ls_n 10f

* damper's far end on the PA
rpa      pa    vout 0.5
.ends switch_stage

* ---------------------------------------------------------------------------
* Supplies, mode pins and the PA
* ---------------------------------------------------------------------------
vsupply  vsrc    0 {vdd}
venergy  vsrc_e  0 {vdd}
ven      en_s    0 {vdd}
vswen    swen_s  0 {vdd}
vbgood   bgood_s 0 {vdd}
vtest    test_s  0 0
vpa      pa      0 2.5

* ---------------------------------------------------------------------------
* On-resistance and body diode, coil current forced at LX
* ---------------------------------------------------------------------------
* Comparator outputs swing 1.5 V, the high-side pair from the supply down.
* Both off to 100 ns, PMOS asked on 100 to 200 ns, both off again, then
* NMOS asked on from 250 ns. The coil's 100 mA leaves LX until 210 ns and
* enters it from 220 ns.
vhsp_r   hsp_r   vsrc pwl(0 -1.5 100n -1.5 100.5n 0 200n 0 200.5n -1.5)
vhsn_r   hsn_r   vsrc pwl(0 0 100n 0 100.5n -1.5 200n -1.5 200.5n 0)
vlsp_r   lsp_r   0    pwl(0 0 250n 0 250.5n 1.5)
vlsn_r   lsn_r   0    pwl(0 1.5 250n 1.5 250.5n 0)
xr       vsrc hsp_r hsn_r lsp_r lsn_r en_s swen_s bgood_s test_s lx_r pa switch_stage
ilx_r    lx_r    0    pwl(0 100m 210n 100m 220n -100m)

* ---------------------------------------------------------------------------
* Drive energy, LX held by a source
* ---------------------------------------------------------------------------
* NMOS on to 300 ns, then one cycle: NMOS released, LX up in 2 ns, PMOS on
* for 40 ns, released, LX down, NMOS on again. LX moves only while both
* arrays are off, so no channel current flows and the supply delivers the
* gate charge alone.
vhsp_e   hsp_e   vsrc_e pwl(0 -1.5 312n -1.5 312.5n 0 352n 0 352.5n -1.5)
vhsn_e   hsn_e   vsrc_e pwl(0 0 312n 0 312.5n -1.5 352n -1.5 352.5n 0)
vlsp_e   lsp_e   0      pwl(0 1.5 300n 1.5 300.5n 0 364n 0 364.5n 1.5)
vlsn_e   lsn_e   0      pwl(0 0 300n 0 300.5n 1.5 364n 1.5 364.5n 0)
xe       vsrc_e hsp_e hsn_e lsp_e lsn_e en_s swen_s bgood_s test_s lx_e pa switch_stage
vlx_e    lx_e    0      pwl(0 0 308n 0 310n {vdd} 356n {vdd} 358n 0)

* ---------------------------------------------------------------------------
* LX capacitance, both arrays held off at mid-rail
* ---------------------------------------------------------------------------
vhsp_c   hsp_c   vsrc -1.5
vhsn_c   hsn_c   vsrc 0
vlsp_c   lsp_c   0    0
vlsn_c   lsn_c   0    1.5
xc       vsrc hsp_c hsn_c lsp_c lsn_c en_s swen_s bgood_s test_s lx_c pa switch_stage
vlx_c    lxc_s   0    dc {vdd / 2} ac 1
rlx_c    lxc_s   lx_c 1

.control
set num_threads=1
setplot new
set results = $curplot
let failed = 0

* ---------------------------------------------------------------------------
* Capacitance from the operating point
* ---------------------------------------------------------------------------
op
let gp_off = v(xc.gp) - v(xc.pvdd)
let gn_off = v(xc.gn) - v(xc.pgnd)
set operating = $curplot
setplot $results
let gp_off = {$operating}.gp_off
let gn_off = {$operating}.gn_off
if abs(gp_off) > 0.1 | abs(gn_off) > 0.1
  echo the driver did not hold both arrays off
  let failed = 1
end
ac lin 10 1meg 10meg
let admittance = -i(vlx_c) / v(lx_c)
let lx_farad = imag(admittance) / (2 * pi * frequency)
let c_low = -1
let c_high = -1
meas ac c_low find lx_farad at = 1meg
meas ac c_high find lx_farad at = 10meg
set small_signal = $curplot
setplot $results
let c_low = {$small_signal}.c_low
let c_high = {$small_signal}.c_high
if c_low <= 0 | c_high <= 0
  echo the LX capacitance was not found
  let failed = 1
end
let lx_cap_pf = 1e12 * c_high
let lx_cap_1mhz_pf = 1e12 * c_low

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------
save v(xr.pvdd) v(xr.pgnd) v(lx_r) @m.xr.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xr.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] i(venergy)
+ @m.xe.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xe.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(vsrc_e) v(xe.gp) v(xe.gn)
tran 0.2n 800n

* on-resistance on the array's own channel current
let ip_r = @m.xr.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
let in_r = @m.xr.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
let drop_p = v(xr.pvdd) - v(lx_r)
let drop_n = v(lx_r) - v(xr.pgnd)
let diode_drop = v(xr.pgnd) - v(lx_r)
let vp = -1
let ip = 0
let vn = -1
let in = 0
let vd = -1
meas tran vp find drop_p at = 195n
meas tran ip find ip_r at = 195n
meas tran vn find drop_n at = 345n
meas tran in find in_r at = 345n
meas tran vd find diode_drop at = 95n

* Energy over the cycle less the same span at rest, with the switcher
* enabled and the NMOS array on. The gate rails refill
* through 500 and 330 ohm with a 100 ns time constant, so the span runs
* 440 ns past the last edge.
let supply_w = -v(vsrc_e) * i(venergy)
let rest_j = -1
let cycle_j = -1
meas tran rest_j integ supply_w from = 100n to = 300n
meas tran cycle_j integ supply_w from = 300n to = 800n

* channel current left by the rail ring against the LX source
let ip_e = abs(@m.xe.xpower.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_e = abs(@m.xe.xpower.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let ip_peak = -1
let in_peak = -1
meas tran ip_peak max ip_e from = 300n to = 800n
meas tran in_peak max in_e from = 300n to = 800n

* gate edges, 10 to 90 % of the supply, in the drive-energy cycle
let v10 = 0.1 * v(vsrc_e)[0]
let v90 = 0.9 * v(vsrc_e)[0]
let gn_fall = -1
let gp_fall = -1
let gp_rise = -1
let gn_rise = -1
meas tran gn_fall trig v(xe.gn) val=$&v90 fall=1 td=295n targ v(xe.gn) val=$&v10 fall=1 td=295n
meas tran gp_fall trig v(xe.gp) val=$&v90 fall=1 td=305n targ v(xe.gp) val=$&v10 fall=1 td=305n
meas tran gp_rise trig v(xe.gp) val=$&v10 rise=1 td=345n targ v(xe.gp) val=$&v90 rise=1 td=345n
meas tran gn_rise trig v(xe.gn) val=$&v10 rise=1 td=360n targ v(xe.gn) val=$&v90 rise=1 td=360n

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
set transient = $curplot
setplot $results
let vp = {$transient}.vp
let ip = abs({$transient}.ip)
let vn = {$transient}.vn
let in = abs({$transient}.in)
let vd = {$transient}.vd
let rest_j = {$transient}.rest_j
let cycle_j = {$transient}.cycle_j
let ip_peak = {$transient}.ip_peak
let in_peak = {$transient}.in_peak
let edges = vector(4)
let edges[0] = {$transient}.gn_fall
let edges[1] = {$transient}.gp_fall
let edges[2] = {$transient}.gp_rise
let edges[3] = {$transient}.gn_rise
if vecmin(edges) <= 0
  echo a gate edge was not found
  let failed = 1
end
if vp <= 0 | ip < 90m | vn <= 0 | in < 90m | vd <= 0
  echo an on-resistance or the diode drop was not found
  let failed = 1
end
if rest_j <= 0 | cycle_j <= 0 | ip_peak < 0 | in_peak < 0
  echo the drive energy was not found
  let failed = 1
end
let drive_j = cycle_j - rest_j * 500 / 200
if drive_j <= 0
  echo the cycle drew no more than the rest
  let failed = 1
end
if failed > 0
  echo switches bench failed
  quit 1
end

let ron_p_ohm = vp / ip
let ron_n_ohm = vn / in
let diode_v = vd
let drive_energy_nj = 1e9 * drive_j
let ring_current_ma = 1e3 * max(ip_peak, in_peak)
let enabled_rest_mw = 1e3 * rest_j / 200e-9
let gate_edge_ns = 1e9 * vecmax(edges)
print ron_p_ohm ron_n_ohm lx_cap_pf lx_cap_1mhz_pf drive_energy_nj diode_v ring_current_ma
print gate_edge_ns
print enabled_rest_mw
.endc
.end

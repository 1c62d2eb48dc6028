interlock release against the other array's channel current on slow gate edges
* ---------------------------------------------------------------------------
* release.sp  Interlock release on slow gate edges
* ---------------------------------------------------------------------------

.param swing = 1.2
.param cslow = 22n

* ---------------------------------------------------------------------------
* Supplies and mode pins
* ---------------------------------------------------------------------------
vsupply  vsrc    0 {vdd}
ven      en_s    0 {vdd}
vbgood   bgood_s 0 {vdd}
vswen    swen_s  0 {vdd}
vtest    test_s  0 0
ren      en_s    en    1k
rbgood   bgood_s bgood 1k
rswen    swen_s  swen  1k
rtest    test_s  test  1k

* one bond on VDD and VSS, two on PVDD and PGND
.subckt ramp_supplies vsrc vdd vss pvdd pgnd
rvdd   vsrc   vdd_l   20m
lvdd   vdd_l  vdd     1n
rvss   0      vss_l   20m
lvss   vss_l  vss     1n
rpvdd  vsrc   pvdd_l  10m
lpvdd  pvdd_l pvdd    0.5n
rpgnd  0      pgnd_l  10m
lpgnd  pgnd_l pgnd    0.5n
.ends ramp_supplies

* ---------------------------------------------------------------------------
* Driver and arrays, one copy for each release
* ---------------------------------------------------------------------------
* Each copy holds one switch on, then drops its request and asks for the
* other switch. The comparator outputs swing 1.2 V through 2 kohm, the
* high-side pair from the supply down and the low-side pair from ground up.
* The gate that turns off carries 22 nF besides its array. The driver's own
* last stage then slews it as a current source at a few V/us, and the other
* array crosses the release level slowly, so the figure is the detector's
* threshold and not its delay. The gate starts on from the operating point,
* where the nodeset below picks the requested state of the restorer latch,
* since a slewed turn-on would take microseconds. The other array's LX is held at the far rail, so it sees the
* full supply across it, the worst case for its current at the release.

* NMOS switch asked for while the PMOS array turns off
xsup_n   vsrc vdd_n vss_n pvdd_n pgnd_n ramp_supplies
vhsp_n   hsp_n  vsrc pwl(0 0 100n 0 100.5n {-swing})
vhsn_n   hsn_n  vsrc pwl(0 {-swing} 100n {-swing} 100.5n 0)
vlsp_n   lsp_n  0    pwl(0 0 100n 0 100.5n {swing})
vlsn_n   lsn_n  0    pwl(0 {swing} 100n {swing} 100.5n 0)
rhsp_n   hsp_n  hs_p_n 2k
rhsn_n   hsn_n  hs_n_n 2k
rlsp_n   lsp_n  ls_p_n 2k
rlsn_n   lsn_n  ls_n_n 2k
xdrv_n   vdd_n vss_n pvdd_n pgnd_n hs_p_n hs_n_n ls_p_n ls_n_n en swen bgood test
+        gp_n gn_n damp_n driver
xpow_n   pvdd_n pgnd_n vss_n gp_n gn_n lx_n lx_n damp_n power
vlx_n    lx_n   0 0
cslow_n  gp_n   pvdd_n {cslow}
cw_gn_n  gn_n   pgnd_n 0.3p

* PMOS switch asked for while the NMOS array turns off
xsup_p   vsrc vdd_p vss_p pvdd_p pgnd_p ramp_supplies
vhsp_p   hsp_p  vsrc pwl(0 {-swing} 100n {-swing} 100.5n 0)
vhsn_p   hsn_p  vsrc pwl(0 0 100n 0 100.5n {-swing})
vlsp_p   lsp_p  0    pwl(0 {swing} 100n {swing} 100.5n 0)
vlsn_p   lsn_p  0    pwl(0 0 100n 0 100.5n {swing})
rhsp_p   hsp_p  hs_p_p 2k
rhsn_p   hsn_p  hs_n_p 2k
rlsp_p   lsp_p  ls_p_p 2k
rlsn_p   lsn_p  ls_n_p 2k
xdrv_p   vdd_p vss_p pvdd_p pgnd_p hs_p_p hs_n_p ls_p_p ls_n_p en swen bgood test
+        gp_p gn_p damp_p driver
xpow_p   pvdd_p pgnd_p vss_p gp_p gn_p lx_p lx_p damp_p power
vlx_p    lx_p   0 {vdd}
cslow_p  gn_p   pgnd_p {cslow}
cw_gp_p  gp_p   pgnd_p 0.4p

.nodeset v(xdrv_n.hs)={vdd} v(xdrv_n.hsb)=0 v(xdrv_p.ls)={vdd} v(xdrv_p.lsb)=0

.control
set num_threads=1
save v(vdd_n) v(vdd_p)
+ v(gp_n) v(xdrv_n.gphigh) @m.xpow_n.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ v(gn_p) v(xdrv_p.gnlow) @m.xpow_p.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20p 1500n 0 500p

let failed = 0

* ---------------------------------------------------------------------------
* Release instants, detector outputs at half VDD
* ---------------------------------------------------------------------------
let half_n = 0.5 * v(vdd_n)[0]
let half_p = 0.5 * v(vdd_p)[0]
let release_n = -1
let release_p = -1
meas tran release_n when v(xdrv_n.gphigh)=$&half_n rise=1 from=100n
meas tran release_p when v(xdrv_p.gnlow)=$&half_p rise=1 from=100n
if release_n < 0 | release_p < 0
  echo an interlock never released
  let failed = 1
end

* ---------------------------------------------------------------------------
* Other array's current and gate at each release
* ---------------------------------------------------------------------------
let ip_ramp = abs(@m.xpow_n.xmp.msky130_fd_pr__pfet_g5v0d10v5[id])
let in_ramp = abs(@m.xpow_p.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])
let pmos_at_release = -1
let nmos_at_release = -1
let gp_at_release = -1
let gn_at_release = -1
meas tran pmos_at_release find ip_ramp at=release_n
meas tran nmos_at_release find in_ramp at=release_p
meas tran gp_at_release find v(gp_n) at=release_n
meas tran gn_at_release find v(gn_p) at=release_p
if pmos_at_release < 0 | nmos_at_release < 0 | gp_at_release < 0 | gn_at_release < 0
  let failed = 1
end

let nmos_release_ma = 1e3 * pmos_at_release
let pmos_release_ma = 1e3 * nmos_at_release
if pmos_release_ma > nmos_release_ma
  let release_current_ma = pmos_release_ma
else
  let release_current_ma = nmos_release_ma
end
let nmos_release_gp_v = gp_at_release
let pmos_release_gn_v = gn_at_release
let nmos_release_ns = 1e9 * (release_n - 100n)
let pmos_release_ns = 1e9 * (release_p - 100n)

if failed > 0
  echo release bench failed
  quit 1
end
print release_current_ma nmos_release_ma pmos_release_ma nmos_release_gp_v pmos_release_gn_v
print nmos_release_ns pmos_release_ns
.endc
.end

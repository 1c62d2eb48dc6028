interlock release against the other array's channel current on slow gate ramps
* ---------------------------------------------------------------------------
* release.sp  Interlock release on slow gate ramps
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and mode pins
* ---------------------------------------------------------------------------
vsupply  vsrc    0 {vdd}
ven      en_s    0 {vdd}
vbgood   bgood_s 0 {vdd}
vtest    test_s  0 0
vswen    swen_s  0 pwl(0 {vdd} 1500n {vdd} 1501n 0)
ren      en_s    en    1k
rbgood   bgood_s bgood 1k
rtest    test_s  test  1k
rswen    swen_s  swen  1k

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
* Each copy asks for one switch while the other array's gate is forced
* through 0.1 ohm on a 1.3 us ramp toward off, against its own last stage.
* The other array's LX is held at the far rail, so it sees the full supply
* across it, the worst case for its leakage at the release.

* NMOS switch asked for, PMOS gate forced up
xsup_n   vsrc vdd_n vss_n pvdd_n pgnd_n ramp_supplies
vhsp_n   hsp_n  vsrc -1.5
rhsp_n   hsp_n  hs_p_n 2k
rhsn_n   vsrc   hs_n_n 2k
vlsp_n   lsp_n  0 1.5
rlsp_n   lsp_n  ls_p_n 2k
rlsn_n   0      ls_n_n 2k
xdrv_n   vdd_n vss_n pvdd_n pgnd_n hs_p_n hs_n_n ls_p_n ls_n_n en swen bgood test
+        gp_n gn_n damp_n driver
xpow_n   pvdd_n pgnd_n vss_n gp_n gn_n lx_n lx_n damp_n power
vlx_n    lx_n   0 0
vgp_n    gpf_n  0 pwl(0 {vdd-2.5} 200n {vdd-2.5} 1500n {vdd} 1800n {vdd})
rgp_n    gpf_n  gp_n 0.1
cw_gn_n  gn_n   pgnd_n 0.3p

* PMOS switch asked for, NMOS gate forced down
xsup_p   vsrc vdd_p vss_p pvdd_p pgnd_p ramp_supplies
rhsp_p   vsrc   hs_p_p 2k
vhsn_p   hsn_p  vsrc -1.5
rhsn_p   hsn_p  hs_n_p 2k
rlsp_p   0      ls_p_p 2k
vlsn_p   lsn_p  0 1.5
rlsn_p   lsn_p  ls_n_p 2k
xdrv_p   vdd_p vss_p pvdd_p pgnd_p hs_p_p hs_n_p ls_p_p ls_n_p en swen bgood test
+        gp_p gn_p damp_p driver
xpow_p   pvdd_p pgnd_p vss_p gp_p gn_p lx_p lx_p damp_p power
vlx_p    lx_p   0 {vdd}
vgn_p    gnf_p  0 pwl(0 2.5 200n 2.5 1500n 0 1800n 0)
rgn_p    gnf_p  gn_p 0.1
cw_gp_p  gp_p   pgnd_p 0.4p

.control
set num_threads=1
save v(vdd_n) v(vdd_p)
+ v(gp_n) v(xdrv_n.gphigh) @m.xpow_n.xmp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ v(gn_p) v(xdrv_p.gnlow) @m.xpow_p.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]
* The largest step is 500 ps. At 1 ns the planted sink fault read 7 % low
* at tt, while 500 ps keeps it and the clean figures within 0.3 % of a run
* held to 20 ps.
tran 20p 1800n 0 500p

let failed = 0

* ---------------------------------------------------------------------------
* Release instants, detector outputs at half VDD
* ---------------------------------------------------------------------------
let half_n = 0.5 * v(vdd_n)[0]
let half_p = 0.5 * v(vdd_p)[0]
let release_n = -1
let release_p = -1
meas tran release_n when v(xdrv_n.gphigh)=$&half_n rise=1 from=200n
meas tran release_p when v(xdrv_p.gnlow)=$&half_p rise=1 from=200n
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

if failed > 0
  echo release bench failed
  quit 1
end
print release_current_ma nmos_release_ma pmos_release_ma nmos_release_gp_v pmos_release_gn_v
.endc
.end

akeso-tracker quiescent current, switcher idle

* ---------------------------------------------------------------------------
* quiescent.sp  Supply current with SWEN low and no load
* ---------------------------------------------------------------------------

.include spice/akeso.spice

* supplies through the bonds
vsup_core   sup_core    0           {vdd}
rsup_core   sup_core    sup_core_r  20m
lsup_core   sup_core_r  vdd         1n
rbond_vss   0           vss_r       20m
lbond_vss   vss_r       vss         1n
vsup_power  sup_power   0           {vdd}
rsup_power  sup_power   sup_power_r 10m
lsup_power  sup_power_r pvdd        0.5n
rbond_pgnd  0           pgnd_r      10m
lbond_pgnd  pgnd_r      pgnd        0.5n

* reference and logic pins
vref_s  vref_s  0 1.25
rref    vref_s  vref 50
ven_s   en_s    0 pwl(0 0 100n 0 102n {vdd})
ren     en_s    en 1k
rswen   swen    0 1k
rtest   test    0 1k
rtsel   tsel    0 1k
ratest  atest   0 1k
vtrim_s trim_s  0 {vdd}
rtrim3  trim_s  trim3 1k
rtrim1  trim_s  trim1 1k
rtrim2  trim2   0 1k
rtrim0  trim0   0 1k

* macro with the coil and no load
xdut vdd pvdd vss pgnd vref vout lx en swen trim3 trim2 trim1 trim0 test tsel atest tout akeso
lcoil  lx coil_r 4.7u
rcoil  coil_r vout 1
ctout  tout 0 50f

.control
set num_threads=1
save i(vsup_core) i(vsup_power) v(vout)
tran 5n 10u 0 5n
meas tran icore avg i(vsup_core) from=5u to=10u
meas tran ipower avg i(vsup_power) from=5u to=10u
meas tran vout_v avg v(vout) from=5u to=10u
let iq_ma = -1e3 * (icore + ipower)
print iq_ma vout_v
.endc
.end

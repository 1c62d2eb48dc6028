* -----------------------------------------------------------------------------
* sense_ports.spice  Port lists of the sense cell and the driver
* -----------------------------------------------------------------------------

.subckt sense vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0 ib ib_dac hs_p
+ hs_n ls_p ls_n tout
*.PININFO vdd:B vss:B
.ends

.subckt driver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp
.ends

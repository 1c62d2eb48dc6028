* -----------------------------------------------------------------------------
* driver_rails.spice  Driver port list with its own switch rails
* -----------------------------------------------------------------------------

.subckt driver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp
.ends

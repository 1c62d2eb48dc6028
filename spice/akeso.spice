* ---------------------------------------------------------------------------
* akeso.spice  Top level of the envelope-tracking supply modulator
* ---------------------------------------------------------------------------

* Core with the loop open at the output: vout is the drain node of the linear
* stage, vfb the top of its gain-2 divider. The macro ties both together; the
* linear-stage loop bench puts its probe between them.
.subckt akeso_core vdd pvdd vss pgnd vref vout vfb lx en swen trim3 trim2 trim1
+ trim0 test tsel atest tout

xbias   vdd vss en bgood ib_lin ib_sense ib_dac bias
xlinear vdd vss en vref vout vfb vgp vgn vgpq vgnq ib_lin linear
xsense  vdd vss vgp vgn vgpq vgnq vref atest test tsel trim3 trim2 trim1 trim0
+       ib_sense ib_dac hs_p hs_n ls_p ls_n tout sense
xdriver vdd vss pvdd pgnd hs_p hs_n ls_p ls_n en swen bgood test gp gn damp driver
xpower  pvdd pgnd vss gp gn lx vout damp power

* estimated wire loads
cw_lx   lx   pgnd 1.5p   ; two 300 um straps from the arrays to the pad
cw_vout vout vss  1.0p   ; output bus to the pad and the linear stage
cw_gp   gp   pgnd 0.4p   ; last driver stage to the PMOS array
cw_gn   gn   pgnd 0.3p   ; last driver stage to the NMOS array
cw_vgp  vgp  vss  60f    ; output gate to both comparators
cw_vgn  vgn  vss  60f
cw_hs   hs_p hs_n 10f    ; comparator outputs to the driver, side by side
cw_ls   ls_p ls_n 10f
.ends akeso_core

* the macro as placed
.subckt akeso vdd pvdd vss pgnd vref vout lx en swen trim3 trim2 trim1 trim0
+ test tsel atest tout
xcore vdd pvdd vss pgnd vref vout vout lx en swen trim3 trim2 trim1 trim0
+     test tsel atest tout akeso_core
.ends akeso

* -----------------------------------------------------------------------------
* oxide_cells.spice  Small driver, power cell and top level for the oxide figure
* -----------------------------------------------------------------------------

.subckt driver vdd vss pvdd pgnd in gp gn
Xmlogp mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2
+ nf=1 m=1
Xmlogn mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmlastp gp mid pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 m=1
Xmlastn gp mid vlo pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 m=1
Xrlo pgnd vlo pgnd sky130_fd_pr__res_high_po W=5.73 L=4.6 mult=1 m=1
Xclo pvdd vlo sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
Xmsense back gp pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmback out back vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmquiet out mid vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmgn gn in pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends

.subckt power pvdd pgnd gp gn lx
Xmp lx gp pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10 m=70
Xmn lx gn pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=10 m=40
Xmcap pgnd pvdd pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=5 W=20 nf=1 m=10
.ends

.subckt akeso_core vdd pvdd vss pgnd in lx
xdriver vdd vss pvdd pgnd in gp gn driver
xpower  pvdd pgnd gp gn lx power
.ends akeso_core

.subckt akeso vdd pvdd vss pgnd in lx
xcore vdd pvdd vss pgnd in lx akeso_core
.ends akeso

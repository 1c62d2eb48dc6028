* -----------------------------------------------------------------------------
* core_cells.spice  Small core cells beside a driver and power cell
* -----------------------------------------------------------------------------

.subckt bias vdd vss en out
Xmtop mid pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
Xmcas out pb mid vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
Xrload out vss vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
Xmen pb en vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmcap vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=20 nf=1 m=4
Xcfloat far out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Xmfloat far far far far sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 m=1
.ends

* extracted by Magic, with parameters after the model and a suffixed resistor
.subckt sense vdd vss out tout
X0 tout out vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 tout out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 tout vss vss sky130_fd_pr__res_high_po_1p41 l=18
.ends

.subckt driver vdd vss pvdd pgnd in gp gn
Xmlogp mid in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
Xmlogn mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
Xmlastp gp mid pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=20 nf=2 m=1
Xmlastn gp mid pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=8 nf=1 m=1
Xmgn gn in pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 m=1
.ends

.subckt power pvdd pgnd gp gn lx
Xmp lx gp pvdd pvdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=10 m=70
Xmn lx gn pgnd pgnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=100 nf=10 m=40
.ends

.subckt akeso_core vdd pvdd vss pgnd en in lx tout
xbias   vdd vss en out bias
xsense  vdd vss out tout sense
xdriver vdd vss pvdd pgnd in gp gn driver
xpower  pvdd pgnd gp gn lx power
.ends akeso_core

.subckt akeso vdd pvdd vss pgnd en in lx tout
xcore vdd pvdd vss pgnd en in lx tout akeso_core
.ends akeso

* ---------------------------------------------------------------------------
* area_cells.spice  Device lines for the area estimate tests
* ---------------------------------------------------------------------------
.subckt area_case vdd vss a b
Xn a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=2 m=2
Xp a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Xr a vss vss sky130_fd_pr__res_high_po W=0.69 L=36 mult=1 m=1
Xmc vss vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 L=5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=10 m=10
Xc1 vdd damp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
Xc2 vdd damp sky130_fd_pr__cap_mim_m3_2 W=30 L=30 MF=4 m=4
Xc3 a b sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1
.ends

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
power.sch  Switch arrays, damper and PVDD decoupling
------------------------------------------------------------} 240 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -180 0 0 {name=p1 lab=pvdd}
C {devices/iopin.sym} 40 -160 0 0 {name=p2 lab=pgnd}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=vss}
C {devices/iopin.sym} 40 -120 0 0 {name=p4 lab=gp}
C {devices/iopin.sym} 40 -100 0 0 {name=p5 lab=gn}
C {devices/iopin.sym} 40 -80 0 0 {name=p6 lab=lx}
C {devices/iopin.sym} 40 -60 0 0 {name=p7 lab=vout}
C {devices/iopin.sym} 40 -40 0 0 {name=p8 lab=damp}
T {switch arrays} 240 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 180 0 0 {name=mp L=0.5 W=100 nf=10 mult=70 model=pfet_g5v0d10v5 spiceprefix=X ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 280 180 0 1 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 320 150 0 0 {name=l3 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 320 180 0 0 {name=l4 sig_type=std_logic lab=pvdd}
T {7 mm, Ron 0.8 ohm at tt, 1.0 at ss_hot 4.5 V} 420 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 310 0 0 {name=mn L=0.5 W=100 nf=10 mult=40 model=nfet_g5v0d10v5 spiceprefix=X ad=14.5 as=17.4 pd=102.9 ps=123.5 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 280 0 0 {name=l5 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 280 310 0 1 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 340 0 0 {name=l7 sig_type=std_logic lab=pgnd}
C {devices/lab_pin.sym} 320 310 0 0 {name=l8 sig_type=std_logic lab=pgnd}
T {4 mm, Ron 0.5 ohm at tt, 0.6 at ss_hot 4.5 V} 420 300 0 0 0.25 0.25 {}
T {damper} 240 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 300 540 0 0 {name=rd W=2 L=2.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l9 sig_type=std_logic lab=lx}
C {devices/lab_pin.sym} 300 510 0 0 {name=l10 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 280 540 0 1 {name=l11 sig_type=std_logic lab=vss}
T {600 ohm, 2 um wide for 7 mA peak} 420 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 670 0 0 {name=mdn L=0.5 W=10 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 640 0 0 {name=l12 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 280 670 0 1 {name=l13 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 320 700 0 0 {name=l14 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 320 670 0 0 {name=l15 sig_type=std_logic lab=vss}
T {about 100 ohm near vout 1 V} 420 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=mdp L=0.5 W=20 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 830 0 0 {name=l16 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 280 800 0 1 {name=l17 sig_type=std_logic lab=dampb}
C {devices/lab_pin.sym} 320 770 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 320 800 0 0 {name=l19 sig_type=std_logic lab=pvdd}
T {about 100 ohm near vout 4 V} 420 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 930 0 0 {name=min L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 900 0 0 {name=l20 sig_type=std_logic lab=dampb}
C {devices/lab_pin.sym} 280 930 0 1 {name=l21 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 320 960 0 0 {name=l22 sig_type=std_logic lab=pgnd}
C {devices/lab_pin.sym} 320 930 0 0 {name=l23 sig_type=std_logic lab=pgnd}
T {damper gate inverter, discharges cdb within 1 ns} 420 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1060 0 0 {name=mip L=0.5 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1090 0 0 {name=l24 sig_type=std_logic lab=dampb}
C {devices/lab_pin.sym} 280 1060 0 1 {name=l25 sig_type=std_logic lab=damp}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l26 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l27 sig_type=std_logic lab=pvdd}
T {damper gate inverter, holds dampb at PVDD against the LX edges} 420 1050 0 0 0.25 0.25 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1060 0 0 {name=cdb model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l28 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 1500 1090 0 0 {name=l29 sig_type=std_logic lab=dampb}
T {0.29 pF, an LX edge through mdp kicked dampb 0.27 V over PVDD} 1620 1050 0 0 0.25 0.25 {}

T {PVDD decoupling} 240 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=cpn1 model=cap_mim_m3_1 W=30 L=30 MF=69 spiceprefix=X}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l1001 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l1002 sig_type=std_logic lab=pgnd}
T {125 pF undamped for the gate-charge edge, MIM so that no gate oxide spans the rail} 420 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 1500 1300 0 0 {name=cpn2 model=cap_mim_m3_2 W=30 L=30 MF=69 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1270 0 0 {name=l1003 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 1500 1330 0 0 {name=l1004 sig_type=std_logic lab=pgnd}
T {125 pF on the second MIM layer, same area} 1620 1290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1430 0 0 {name=cpd1 model=cap_mim_m3_1 W=30 L=30 MF=275 spiceprefix=X}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l1005 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 300 1460 0 0 {name=l1006 sig_type=std_logic lab=pdamp}
T {500 pF, damped} 420 1420 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 300 1560 0 0 {name=cpd2 model=cap_mim_m3_2 W=30 L=30 MF=275 spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l1007 sig_type=std_logic lab=pvdd}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l1008 sig_type=std_logic lab=pdamp}
T {500 pF on the second MIM layer, same area} 420 1550 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1690 0 0 {name=rpd W=5.73 L=1 model=res_high_po spiceprefix=X mult=129}
C {devices/lab_pin.sym} 300 1660 0 0 {name=l1009 sig_type=std_logic lab=pdamp}
C {devices/lab_pin.sym} 300 1720 0 0 {name=l1010 sig_type=std_logic lab=pgnd}
C {devices/lab_pin.sym} 280 1690 0 1 {name=l1011 sig_type=std_logic lab=pgnd}
T {1.0 ohm, near sqrt(1 nH / 1.25 nF), holds the PGND dip at a PMOS turn-off to 70 mV} 420 1680 0 0 0.25 0.25 {}
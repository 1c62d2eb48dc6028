v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch  Beta-multiplier bias, DAC reference and BGOOD
------------------------------------------------------------} 240 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 -120 0 0 {name=p4 lab=bgood}
C {devices/iopin.sym} 40 -100 0 0 {name=p5 lab=ib_lin}
C {devices/iopin.sym} 40 -80 0 0 {name=p6 lab=ib_sense}
C {devices/iopin.sym} 40 -60 0 0 {name=p7 lab=ib_dac}
T {enable inverter} 240 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 180 0 0 {name=menp L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 180 0 1 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 150 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 180 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {logic, minimum drive} 420 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 310 0 0 {name=menn L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 280 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 310 0 1 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 340 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 310 0 0 {name=l8 sig_type=std_logic lab=vss}
T {logic, minimum drive} 420 300 0 0 0.25 0.25 {}
T {beta multiplier} 240 400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 540 0 0 {name=mp1 L=4 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 570 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 540 0 1 {name=l10 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 510 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 540 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {5 uA, long for output resistance} 420 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 670 0 0 {name=mp2 L=4 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 700 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 280 670 0 1 {name=l14 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 320 640 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 670 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {5 uA, long for output resistance} 420 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 800 0 0 {name=mn1 L=2 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 0 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 280 800 0 1 {name=l18 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 830 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l20 sig_type=std_logic lab=vss}
T {weak inversion at 5 uA} 420 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 930 0 0 {name=mn2 L=2 W=50 nf=5 mult=8 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 900 0 0 {name=l21 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 280 930 0 1 {name=l22 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 320 960 0 0 {name=l23 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 320 930 0 0 {name=l24 sig_type=std_logic lab=vss}
T {K = 8} 420 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 1060 0 0 {name=r1 W=1 L=49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l25 sig_type=std_logic lab=rsrc}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1060 0 1 {name=l27 sig_type=std_logic lab=vss}
T {16 kohm, sets 5 uA with K = 8} 420 1050 0 0 0.25 0.25 {}
T {start-up} 240 1150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1290 0 0 {name=msu1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l28 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA pull-up} 420 1280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1420 0 0 {name=msu2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1450 0 0 {name=l32 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 280 1420 0 1 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 1390 0 0 {name=l34 sig_type=std_logic lab=su1}
C {devices/lab_pin.sym} 320 1420 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA pull-up} 420 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 80 0 0 {name=msu3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l36 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l38 sig_type=std_logic lab=su2}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l39 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA pull-up} 1320 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 210 0 0 {name=msu4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l40 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l42 sig_type=std_logic lab=su3}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA pull-up} 1320 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 340 0 0 {name=msd L=2 W=25 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=4.35 as=4.35 pd=31.74 ps=31.74 nrd=0.0116 nrs=0.0116 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l44 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l45 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l47 sig_type=std_logic lab=vss}
T {2.5 uA once running, holds sn low} 1320 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 470 0 0 {name=msk L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l48 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l49 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l51 sig_type=std_logic lab=vss}
T {weak kick into the mirror gates, limits overshoot} 1320 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=mse L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l52 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l55 sig_type=std_logic lab=vss}
T {kick off with en low} 1320 590 0 0 0.25 0.25 {}
T {Vgs over R leg} 1140 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 830 0 0 {name=mp6 L=4 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l56 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1180 830 0 1 {name=l57 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {2.5 uA bias for the Vgs device} 1320 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 960 0 0 {name=mn6 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l60 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l61 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l63 sig_type=std_logic lab=vss}
T {weak inversion, Vgs falls 1.2 mV/K} 1320 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1090 0 0 {name=mn7 L=1 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1060 0 0 {name=l64 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 1180 1090 0 1 {name=l65 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l66 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l67 sig_type=std_logic lab=vss}
T {follower, drives R2} 1320 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1220 0 0 {name=r2 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1250 0 0 {name=l68 sig_type=std_logic lab=g6}
C {devices/lab_pin.sym} 1200 1190 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1220 0 1 {name=l70 sig_type=std_logic lab=vss}
T {190 kohm, about 4 uA} 1320 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1350 0 0 {name=mp7 L=4 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l71 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 1180 1350 0 1 {name=l72 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {about 4 uA} 1320 1340 0 0 0.25 0.25 {}
T {bias good} 1140 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1580 0 0 {name=mpg L=4 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1610 0 0 {name=l75 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 1180 1580 0 1 {name=l76 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 1220 1550 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1580 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {1.25 times the Vgs leg current} 1320 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2100 80 0 0 {name=r3 W=0.69 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 110 0 0 {name=l79 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 2100 50 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l81 sig_type=std_logic lab=vss}
T {matches R2} 2220 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 210 0 0 {name=mn8 L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l82 sig_type=std_logic lab=bgd}
C {devices/lab_pin.sym} 2080 210 0 1 {name=l83 sig_type=std_logic lab=vr3}
C {devices/lab_pin.sym} 2120 240 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l85 sig_type=std_logic lab=vss}
T {matches the Vgs device, trips at 80 %} 2220 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 340 0 0 {name=mbu1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l86 sig_type=std_logic lab=bu1}
C {devices/lab_pin.sym} 2080 340 0 1 {name=l87 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA load} 2220 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 470 0 0 {name=mbu2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 500 0 0 {name=l90 sig_type=std_logic lab=bu2}
C {devices/lab_pin.sym} 2080 470 0 1 {name=l91 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l92 sig_type=std_logic lab=bu1}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA load} 2220 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=mbu3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l94 sig_type=std_logic lab=bu3}
C {devices/lab_pin.sym} 2080 600 0 1 {name=l95 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l96 sig_type=std_logic lab=bu2}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA load} 2220 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 730 0 0 {name=mbu4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 760 0 0 {name=l98 sig_type=std_logic lab=bgd}
C {devices/lab_pin.sym} 2080 730 0 1 {name=l99 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2120 700 0 0 {name=l100 sig_type=std_logic lab=bu3}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {four in series, about 1 uA load} 2220 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 860 0 0 {name=mbe L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 890 0 0 {name=l102 sig_type=std_logic lab=bgd}
C {devices/lab_pin.sym} 2080 860 0 1 {name=l103 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 860 0 0 {name=l105 sig_type=std_logic lab=vdd}
T {bgood low with en low} 2220 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 990 0 0 {name=cbg model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1020 0 0 {name=l107 sig_type=std_logic lab=bgd}
T {bgd follows a fast supply ramp, so bgood stays low until the current is there} 2220 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1120 0 0 {name=mbip L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1150 0 0 {name=l108 sig_type=std_logic lab=bgood}
C {devices/lab_pin.sym} 2080 1120 0 1 {name=l109 sig_type=std_logic lab=bgd}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1120 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {logic, minimum drive} 2220 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1250 0 0 {name=mbin L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l112 sig_type=std_logic lab=bgood}
C {devices/lab_pin.sym} 2080 1250 0 1 {name=l113 sig_type=std_logic lab=bgd}
C {devices/lab_pin.sym} 2120 1280 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1250 0 0 {name=l115 sig_type=std_logic lab=vss}
T {logic, minimum drive} 2220 1240 0 0 0.25 0.25 {}
T {off with en low} 2040 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1480 0 0 {name=mep L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1510 0 0 {name=l116 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 2080 1480 0 1 {name=l117 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 1450 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1480 0 0 {name=l119 sig_type=std_logic lab=vdd}
T {mirrors off} 2220 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 80 0 0 {name=mec L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 110 0 0 {name=l120 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 2980 80 0 1 {name=l121 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 80 0 0 {name=l123 sig_type=std_logic lab=vdd}
T {mirrors off} 3120 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 210 0 0 {name=men L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l124 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 2980 210 0 1 {name=l125 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l127 sig_type=std_logic lab=vss}
T {core off} 3120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 340 0 0 {name=med L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 310 0 0 {name=l128 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l129 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 340 0 0 {name=l131 sig_type=std_logic lab=vss}
T {follower off} 3120 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 470 0 0 {name=cd6 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 440 0 0 {name=l132 sig_type=std_logic lab=d6}
C {devices/lab_pin.sym} 3000 500 0 0 {name=l133 sig_type=std_logic lab=vss}
T {slows the Vgs loop, so cgate does not overshoot at start-up} 3120 460 0 0 0.25 0.25 {}
T {outputs} 2940 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 700 0 0 {name=molp L=4 W=9.6 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.392 as=2.784 pd=10.18 ps=20.36 nrd=0.03021 nrs=0.03021 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l134 sig_type=std_logic lab=ib_lin}
C {devices/lab_pin.sym} 2980 700 0 1 {name=l135 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3020 670 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {PTAT share of 20 uA, weighted for flat I R} 3120 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 830 0 0 {name=molc L=4 W=25.3 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=3.668 as=7.337 pd=25.88 ps=51.76 nrd=0.01146 nrs=0.01146 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 860 0 0 {name=l138 sig_type=std_logic lab=ib_lin}
C {devices/lab_pin.sym} 2980 830 0 1 {name=l139 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {Vgs over R share of 20 uA} 3120 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 960 0 0 {name=mosp L=4 W=9.6 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.392 as=2.784 pd=10.18 ps=20.36 nrd=0.03021 nrs=0.03021 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l142 sig_type=std_logic lab=ib_sense}
C {devices/lab_pin.sym} 2980 960 0 1 {name=l143 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3020 930 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l145 sig_type=std_logic lab=vdd}
T {PTAT share of 20 uA, weighted for flat I R} 3120 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1090 0 0 {name=mosc L=4 W=25.3 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=3.668 as=7.337 pd=25.88 ps=51.76 nrd=0.01146 nrs=0.01146 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1120 0 0 {name=l146 sig_type=std_logic lab=ib_sense}
C {devices/lab_pin.sym} 2980 1090 0 1 {name=l147 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 3020 1060 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1090 0 0 {name=l149 sig_type=std_logic lab=vdd}
T {Vgs over R share of 20 uA} 3120 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1220 0 0 {name=modp L=4 W=1.94 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.5626 as=0.5626 pd=4.46 ps=4.46 nrd=0.1495 nrs=0.1495 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1250 0 0 {name=l150 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 2980 1220 0 1 {name=l151 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 3020 1190 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1220 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {PTAT share of 4.33 uA, weighted for flat I R} 3120 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1350 0 0 {name=modc L=4 W=5.15 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.494 as=1.494 pd=10.88 ps=10.88 nrd=0.05631 nrs=0.05631 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1380 0 0 {name=l154 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 2980 1350 0 1 {name=l155 sig_type=std_logic lab=cgate}
C {devices/lab_pin.sym} 3020 1320 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 1350 0 0 {name=l157 sig_type=std_logic lab=vdd}
T {Vgs over R share of 4.33 uA} 3120 1340 0 0 0.25 0.25 {}

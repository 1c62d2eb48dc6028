v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
linear.sch  Class-AB linear stage at gain 2
------------------------------------------------------------} 240 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 40 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -220 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 40 -200 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=out}
C {devices/iopin.sym} 40 -160 0 0 {name=p6 lab=vfb}
C {devices/iopin.sym} 40 -140 0 0 {name=p7 lab=vgp}
C {devices/iopin.sym} 40 -120 0 0 {name=p8 lab=vgn}
C {devices/iopin.sym} 40 -100 0 0 {name=p9 lab=vgpq}
C {devices/iopin.sym} 40 -80 0 0 {name=p10 lab=vgnq}
C {devices/iopin.sym} 40 -60 0 0 {name=p11 lab=ib}
T {enable} 240 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 180 0 0 {name=invp L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 210 0 0 {name=l1 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 280 180 0 1 {name=l2 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 320 150 0 0 {name=l3 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 320 180 0 0 {name=l4 sig_type=std_logic lab=vddc}
T {logic inverter, no load} 420 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 310 0 0 {name=invn L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 280 0 0 {name=l5 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 280 310 0 1 {name=l6 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 320 340 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 310 0 0 {name=l8 sig_type=std_logic lab=vss}
T {logic inverter, no load} 420 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=offib L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 410 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 440 0 1 {name=l10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 470 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l12 sig_type=std_logic lab=vss}
T {holds the NMOS mirrors off} 420 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 570 0 0 {name=offpb L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 600 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 570 0 1 {name=l14 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 320 540 0 0 {name=l15 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 320 570 0 0 {name=l16 sig_type=std_logic lab=vddc}
T {holds the PMOS mirrors off} 420 560 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 700 0 0 {name=offpc L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 730 0 0 {name=l17 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 280 700 0 1 {name=l18 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 320 670 0 0 {name=l19 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 320 700 0 0 {name=l20 sig_type=std_logic lab=vddc}
T {parks the PMOS cascode bias} 420 690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 830 0 0 {name=offnc L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 800 0 0 {name=l21 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 280 830 0 1 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 860 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 830 0 0 {name=l24 sig_type=std_logic lab=vss}
T {parks the NMOS cascode bias} 420 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 960 0 0 {name=offpf L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 990 0 0 {name=l25 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 280 960 0 1 {name=l26 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 320 930 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 960 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {turns the PMOS control devices off until the cascode bias is up} 420 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1090 0 0 {name=offnf L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l29 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 280 1090 0 1 {name=l30 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1090 0 0 {name=l32 sig_type=std_logic lab=vss}
T {turns the NMOS control devices off until the cascode bias is up} 420 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1220 0 0 {name=offgp L=0.5 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1250 0 0 {name=l33 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 280 1220 0 1 {name=l34 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 320 1190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {holds MP off until the cascode bias is up, few fF on vgp} 420 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1350 0 0 {name=offgn L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l37 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 280 1350 0 1 {name=l38 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l40 sig_type=std_logic lab=vss}
T {holds MN off until the cascode bias is up, few fF on vgn} 420 1340 0 0 0.25 0.25 {}
T {bias} 240 1440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1580 0 0 {name=mib L=1 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1550 0 0 {name=l41 sig_type=std_logic lab=ib_low}
C {devices/lab_pin.sym} 280 1580 0 1 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 320 1610 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1580 0 0 {name=l44 sig_type=std_logic lab=vss}
T {input diode, 10 uA a unit} 420 1570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 80 0 0 {name=mibc L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l45 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1180 80 0 1 {name=l46 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l47 sig_type=std_logic lab=ib_low}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l48 sig_type=std_logic lab=vss}
T {gives the diode the sinks' drain voltage} 1320 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 210 0 0 {name=mnpb L=1 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l49 sig_type=std_logic lab=pbias_sink}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 240 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 210 0 0 {name=l52 sig_type=std_logic lab=vss}
T {20 uA into the PMOS diode} 1320 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 340 0 0 {name=mnpbc L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 310 0 0 {name=l53 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l54 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l55 sig_type=std_logic lab=pbias_sink}
C {devices/lab_pin.sym} 1220 340 0 0 {name=l56 sig_type=std_logic lab=vss}
T {cascode, 2 uA/um} 1320 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 470 0 0 {name=mpb L=1 W=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l57 sig_type=std_logic lab=pbias_high}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l58 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {PMOS diode, 10 uA a unit} 1320 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=mpbc L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1180 600 0 1 {name=l62 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=pbias_high}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {gives the diode the tail's drain voltage} 1320 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 730 0 0 {name=mpnc L=1 W=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 760 0 0 {name=l65 sig_type=std_logic lab=ncasc_src}
C {devices/lab_pin.sym} 1180 730 0 1 {name=l66 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {20 uA for the NMOS cascode bias} 1320 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 860 0 0 {name=mpncc L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l69 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1180 860 0 1 {name=l70 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l71 sig_type=std_logic lab=ncasc_src}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {cascode, 1 uA/um} 1320 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 990 0 0 {name=mncb L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l73 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1180 990 0 1 {name=l74 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l75 sig_type=std_logic lab=ncasc_drop}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l76 sig_type=std_logic lab=vss}
T {cascode density at half current} 1320 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=rnc W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1150 0 0 {name=l77 sig_type=std_logic lab=ncasc_drop}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1120 0 1 {name=l79 sig_type=std_logic lab=vss}
T {0.35 V across the sinks} 1320 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1250 0 0 {name=rpc W=0.69 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l81 sig_type=std_logic lab=pcasc_drop}
C {devices/lab_pin.sym} 1180 1250 0 1 {name=l82 sig_type=std_logic lab=vss}
T {0.35 V across the top mirror} 1320 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1380 0 0 {name=mpcb L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l83 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1180 1380 0 1 {name=l84 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l85 sig_type=std_logic lab=pcasc_drop}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {cascode density at half current} 1320 1370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 80 0 0 {name=mnpc L=1 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l87 sig_type=std_logic lab=pcasc_sink}
C {devices/lab_pin.sym} 2080 80 0 1 {name=l88 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 110 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 80 0 0 {name=l90 sig_type=std_logic lab=vss}
T {20 uA for the PMOS cascode bias} 2220 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 210 0 0 {name=mnpcc L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 180 0 0 {name=l91 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2080 210 0 1 {name=l92 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 2120 240 0 0 {name=l93 sig_type=std_logic lab=pcasc_sink}
C {devices/lab_pin.sym} 2120 210 0 0 {name=l94 sig_type=std_logic lab=vss}
T {cascode, 2 uA/um} 2220 200 0 0 0.25 0.25 {}
T {start-up} 2040 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 440 0 0 {name=startb L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l95 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2080 440 0 1 {name=l96 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l97 sig_type=std_logic lab=startb_src}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l98 sig_type=std_logic lab=vss}
T {pulls pbias down until ncasc is up} 2220 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 570 0 0 {name=startc L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 540 0 0 {name=l99 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2080 570 0 1 {name=l100 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l101 sig_type=std_logic lab=startc_src}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l102 sig_type=std_logic lab=vss}
T {pulls pcasc down until ncasc is up} 2220 560 0 0 0.25 0.25 {}
T {input pair} 2040 660 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 800 0 0 {name=mtail L=1 W=20 nf=1 mult=24 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l103 sig_type=std_logic lab=tail_high}
C {devices/lab_pin.sym} 2080 800 0 1 {name=l104 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {240 uA tail} 2220 790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 930 0 0 {name=mtailc L=0.5 W=240 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=34.8 as=40.6 pd=243.5 ps=284.1 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 960 0 0 {name=l107 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2080 930 0 1 {name=l108 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 2120 900 0 0 {name=l109 sig_type=std_logic lab=tail_high}
C {devices/lab_pin.sym} 2120 930 0 0 {name=l110 sig_type=std_logic lab=vdd}
T {cascode, 1 uA/um} 2220 920 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1060 0 0 {name=minfb L=0.5 W=240 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=34.8 as=40.6 pd=243.5 ps=284.1 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1090 0 0 {name=l111 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 2080 1060 0 1 {name=l112 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2120 1030 0 0 {name=l113 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 1060 0 0 {name=l114 sig_type=std_logic lab=tail}
T {gm1 in moderate inversion} 2220 1050 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1190 0 0 {name=minref L=0.5 W=240 nf=12 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=34.8 as=40.6 pd=243.5 ps=284.1 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1220 0 0 {name=l115 sig_type=std_logic lab=fold_right}
C {devices/lab_pin.sym} 2080 1190 0 1 {name=l116 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2120 1160 0 0 {name=l117 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2120 1190 0 0 {name=l118 sig_type=std_logic lab=tail}
T {gm1 in moderate inversion} 2220 1180 0 0 0.25 0.25 {}
T {summing cascodes} 2040 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1420 0 0 {name=msinkl L=1 W=10 nf=1 mult=22 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1390 0 0 {name=l119 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 2080 1420 0 1 {name=l120 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2120 1450 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1420 0 0 {name=l122 sig_type=std_logic lab=vss}
T {half tail plus 100 uA branch} 2220 1410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 80 0 0 {name=msinkr L=1 W=10 nf=1 mult=22 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l123 sig_type=std_logic lab=fold_right}
C {devices/lab_pin.sym} 2980 80 0 1 {name=l124 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3020 110 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 80 0 0 {name=l126 sig_type=std_logic lab=vss}
T {half tail plus 100 uA branch} 3120 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 210 0 0 {name=mcnl L=0.5 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 180 0 0 {name=l127 sig_type=std_logic lab=left_bottom}
C {devices/lab_pin.sym} 2980 210 0 1 {name=l128 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 3020 240 0 0 {name=l129 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 3020 210 0 0 {name=l130 sig_type=std_logic lab=vss}
T {100 uA at 2 uA/um} 3120 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 340 0 0 {name=mcnr L=0.5 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 310 0 0 {name=l131 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2980 340 0 1 {name=l132 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l133 sig_type=std_logic lab=fold_right}
C {devices/lab_pin.sym} 3020 340 0 0 {name=l134 sig_type=std_logic lab=vss}
T {100 uA at 2 uA/um} 3120 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 470 0 0 {name=mtopl L=0.5 W=10 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l135 sig_type=std_logic lab=src_left}
C {devices/lab_pin.sym} 2980 470 0 1 {name=l136 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 3020 440 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l138 sig_type=std_logic lab=vdd}
T {100 uA branch, short for the mirror pole} 3120 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 600 0 0 {name=mtopr L=0.5 W=10 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l139 sig_type=std_logic lab=src_right}
C {devices/lab_pin.sym} 2980 600 0 1 {name=l140 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l142 sig_type=std_logic lab=vdd}
T {100 uA branch, short for the mirror pole} 3120 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 730 0 0 {name=mcpl L=0.5 W=100 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=17.4 as=17.4 pd=121.7 ps=121.7 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 760 0 0 {name=l143 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2980 730 0 1 {name=l144 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 3020 700 0 0 {name=l145 sig_type=std_logic lab=src_left}
C {devices/lab_pin.sym} 3020 730 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {100 uA at 1 uA/um} 3120 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 860 0 0 {name=mcpr L=0.5 W=100 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=17.4 as=17.4 pd=121.7 ps=121.7 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 890 0 0 {name=l147 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2980 860 0 1 {name=l148 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l149 sig_type=std_logic lab=src_right}
C {devices/lab_pin.sym} 3020 860 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {100 uA at 1 uA/um} 3120 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 990 0 0 {name=mflp L=1 W=100 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=17.4 as=17.4 pd=121.7 ps=121.7 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1020 0 0 {name=l151 sig_type=std_logic lab=left_bottom}
C {devices/lab_pin.sym} 2980 990 0 1 {name=l152 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 3020 960 0 0 {name=l153 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 3020 990 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {copy of the class-AB pair} 3120 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1120 0 0 {name=mfln L=1 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1090 0 0 {name=l155 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2980 1120 0 1 {name=l156 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 3020 1150 0 0 {name=l157 sig_type=std_logic lab=left_bottom}
C {devices/lab_pin.sym} 3020 1120 0 0 {name=l158 sig_type=std_logic lab=vss}
T {copy of the class-AB pair} 3120 1110 0 0 0.25 0.25 {}
T {class-AB control} 2940 1210 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1350 0 0 {name=mfp L=1 W=100 nf=5 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=17.4 as=17.4 pd=121.7 ps=121.7 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1380 0 0 {name=l159 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2980 1350 0 1 {name=l160 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 3020 1320 0 0 {name=l161 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3020 1350 0 0 {name=l162 sig_type=std_logic lab=vdd}
T {carries the branch, gm sets the idle gate's pole} 3120 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1480 0 0 {name=mfn L=1 W=50 nf=5 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1450 0 0 {name=l163 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 2980 1480 0 1 {name=l164 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 3020 1510 0 0 {name=l165 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 3020 1480 0 0 {name=l166 sig_type=std_logic lab=vss}
T {carries the branch, gm sets the idle gate's pole} 3120 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 80 0 0 {name=mpnf L=1 W=20 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 110 0 0 {name=l167 sig_type=std_logic lab=nfloat_src}
C {devices/lab_pin.sym} 3880 80 0 1 {name=l168 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 3920 50 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 80 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {20 uA NMOS chain} 4020 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 210 0 0 {name=mpnfc L=0.5 W=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 240 0 0 {name=l171 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 3880 210 0 1 {name=l172 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 3920 180 0 0 {name=l173 sig_type=std_logic lab=nfloat_src}
C {devices/lab_pin.sym} 3920 210 0 0 {name=l174 sig_type=std_logic lab=vdd}
T {cascode, 1 uA/um} 4020 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 340 0 0 {name=md2n L=1 W=20 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 310 0 0 {name=l175 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 3880 340 0 1 {name=l176 sig_type=std_logic lab=nfloat}
C {devices/lab_pin.sym} 3920 370 0 0 {name=l177 sig_type=std_logic lab=vgnq}
C {devices/lab_pin.sym} 3920 340 0 0 {name=l178 sig_type=std_logic lab=vss}
T {replica of the NMOS control device} 4020 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 470 0 0 {name=md1n L=0.5 W=80 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=11.6 as=17.4 pd=81.16 ps=121.7 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 440 0 0 {name=l179 sig_type=std_logic lab=vgnq}
C {devices/lab_pin.sym} 3880 470 0 1 {name=l180 sig_type=std_logic lab=vgnq}
C {devices/lab_pin.sym} 3920 500 0 0 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 470 0 0 {name=l182 sig_type=std_logic lab=vss}
T {MN over 25, sets the idle current} 4020 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 600 0 0 {name=md1p L=0.5 W=160 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=23.2 as=29 pd=162.3 ps=202.9 nrd=0.001812 nrs=0.001812 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 630 0 0 {name=l183 sig_type=std_logic lab=vgpq}
C {devices/lab_pin.sym} 3880 600 0 1 {name=l184 sig_type=std_logic lab=vgpq}
C {devices/lab_pin.sym} 3920 570 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 600 0 0 {name=l186 sig_type=std_logic lab=vdd}
T {MP over 25, sets the idle current} 4020 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 730 0 0 {name=md2p L=1 W=40 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 760 0 0 {name=l187 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 3880 730 0 1 {name=l188 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 3920 700 0 0 {name=l189 sig_type=std_logic lab=vgpq}
C {devices/lab_pin.sym} 3920 730 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {replica of the PMOS control device} 4020 720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 860 0 0 {name=mnpf L=1 W=10 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 830 0 0 {name=l191 sig_type=std_logic lab=pfloat_sink}
C {devices/lab_pin.sym} 3880 860 0 1 {name=l192 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 3920 890 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 860 0 0 {name=l194 sig_type=std_logic lab=vss}
T {20 uA PMOS chain} 4020 850 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 990 0 0 {name=mnpfc L=0.5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 960 0 0 {name=l195 sig_type=std_logic lab=pfloat}
C {devices/lab_pin.sym} 3880 990 0 1 {name=l196 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 3920 1020 0 0 {name=l197 sig_type=std_logic lab=pfloat_sink}
C {devices/lab_pin.sym} 3920 990 0 0 {name=l198 sig_type=std_logic lab=vss}
T {cascode, 2 uA/um} 4020 980 0 0 0.25 0.25 {}
T {output stage} 3840 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3900 1220 0 0 {name=mp L=0.5 W=4000 nf=200 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=580 as=585.8 pd=4058 ps=4099 nrd=7.25e-05 nrs=7.25e-05 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 1250 0 0 {name=l199 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3880 1220 0 1 {name=l200 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3920 1190 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 1220 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {160 mA at 0.5 V drop, ss_hot} 4020 1210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 1350 0 0 {name=mn L=0.5 W=2000 nf=100 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=290 as=295.8 pd=2029 ps=2070 nrd=0.000145 nrs=0.000145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3920 1320 0 0 {name=l203 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3880 1350 0 1 {name=l204 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 3920 1380 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 1350 0 0 {name=l206 sig_type=std_logic lab=vss}
T {idle gm equal to MP} 4020 1340 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 1480 0 0 {name=ccp model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 1450 0 0 {name=l207 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 3900 1510 0 0 {name=l208 sig_type=std_logic lab=out}
T {0.25 pF, crossover at 30 mA near 40 MHz} 4020 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 80 0 0 {name=ccn model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 50 0 0 {name=l209 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 4800 110 0 0 {name=l210 sig_type=std_logic lab=out}
T {0.25 pF, crossover at 30 mA near 40 MHz} 4920 70 0 0 0.25 0.25 {}
T {feedback divider} 4740 170 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4800 310 0 0 {name=rtop W=0.69 L=41.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 340 0 0 {name=l211 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 4800 280 0 0 {name=l212 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4780 310 0 1 {name=l213 sig_type=std_logic lab=vss}
T {20 kohm, 100 uA at 4 V out} 4920 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4800 440 0 0 {name=rbot W=0.69 L=41.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 470 0 0 {name=l214 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 4800 410 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 440 0 1 {name=l216 sig_type=std_logic lab=vss}
T {matched to the top half} 4920 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 570 0 0 {name=cff model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 540 0 0 {name=l217 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 4800 600 0 0 {name=l218 sig_type=std_logic lab=mid}
T {0.17 pF, cancels the input gate at mid} 4920 560 0 0 0.25 0.25 {}
T {core rail and enable receiver} 4740 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 4800 820 0 0 {name=rcore W=0.69 L=41.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 850 0 0 {name=l219 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 4800 790 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4780 820 0 1 {name=l221 sig_type=std_logic lab=vss}
T {20 kohm, tens of mV below vdd from the hold detectors} 4920 810 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 950 0 0 {name=ccore model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 920 0 0 {name=l222 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 4800 980 0 0 {name=l223 sig_type=std_logic lab=vss}
T {5 pF, 100 ns with rcore} 4920 940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 1080 0 0 {name=rcvp L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 1110 0 0 {name=l224 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 4780 1080 0 1 {name=l225 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4820 1050 0 0 {name=l226 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 4820 1080 0 0 {name=l227 sig_type=std_logic lab=vddc}
T {receives the pin, off at its high level} 4920 1070 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4800 1340 0 0 {name=invbp L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 1370 0 0 {name=l232 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4780 1340 0 1 {name=l233 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 4820 1310 0 0 {name=l234 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 4820 1340 0 0 {name=l235 sig_type=std_logic lab=vddc}
T {logic inverter} 4920 1330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 1470 0 0 {name=invbn L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 1500 0 0 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 1470 0 1 {name=l237 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 4820 1440 0 0 {name=l238 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4820 1470 0 0 {name=l239 sig_type=std_logic lab=vss}
T {logic inverter} 4920 1460 0 0 0.25 0.25 {}
T {output hold} 5640 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 80 0 0 {name=hnset L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 110 0 0 {name=l240 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5680 80 0 1 {name=l241 sig_type=std_logic lab=enc}
C {devices/lab_pin.sym} 5720 50 0 0 {name=l242 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 5720 80 0 0 {name=l243 sig_type=std_logic lab=vddc}
T {sets the hold at once when en falls} 5820 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 210 0 0 {name=hnup L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 240 0 0 {name=l244 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5680 210 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5720 180 0 0 {name=l246 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 5720 210 0 0 {name=l247 sig_type=std_logic lab=vddc}
T {a few uA, always on, so holdn stays high through the supply ramp until ncasc is up} 5820 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 340 0 0 {name=hndet L=1 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 370 0 0 {name=l248 sig_type=std_logic lab=holdn_src}
C {devices/lab_pin.sym} 5680 340 0 1 {name=l249 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 5720 310 0 0 {name=l250 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5720 340 0 0 {name=l251 sig_type=std_logic lab=vss}
T {releases the hold once ncasc is up} 5820 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 470 0 0 {name=chn model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 440 0 0 {name=l252 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5700 500 0 0 {name=l253 sig_type=std_logic lab=vss}
T {0.3 pF, a release ramp of about 200 ns} 5820 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 600 0 0 {name=hpset L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 630 0 0 {name=l254 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 5680 600 0 1 {name=l255 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 5720 570 0 0 {name=l256 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 5720 600 0 0 {name=l257 sig_type=std_logic lab=vss}
T {sets the hold at once when en falls} 5820 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5700 990 0 0 {name=chp model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5700 960 0 0 {name=l266 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 5700 1020 0 0 {name=l267 sig_type=std_logic lab=vss}
T {0.3 pF, a release ramp of about 150 ns} 5820 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 1120 0 0 {name=ibs L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 1150 0 0 {name=l268 sig_type=std_logic lab=ib_low}
C {devices/lab_pin.sym} 5680 1120 0 1 {name=l269 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5720 1090 0 0 {name=l270 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5720 1120 0 0 {name=l271 sig_type=std_logic lab=vss}
T {input diode conducts before ncasc is up} 5820 1110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 1250 0 0 {name=startbm L=1 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 1280 0 0 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 1250 0 1 {name=l273 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5720 1220 0 0 {name=l274 sig_type=std_logic lab=startb_src}
C {devices/lab_pin.sym} 5720 1250 0 0 {name=l275 sig_type=std_logic lab=vss}
T {start current, equal to the input diode} 5820 1240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 1380 0 0 {name=startcm L=1 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 1410 0 0 {name=l276 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 1380 0 1 {name=l277 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5720 1350 0 0 {name=l278 sig_type=std_logic lab=startc_src}
C {devices/lab_pin.sym} 5720 1380 0 0 {name=l279 sig_type=std_logic lab=vss}
T {start current, equal to the input diode} 5820 1370 0 0 0.25 0.25 {}
T {raised low level of holdp} 10140 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 10200 80 0 0 {name=vlowb L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10220 110 0 0 {name=l440 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 10180 80 0 1 {name=l441 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10220 50 0 0 {name=l442 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 10220 80 0 0 {name=l443 sig_type=std_logic lab=vddc}
T {a few uA bleed} 10320 70 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 10200 210 0 0 {name=vlowd L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 10220 240 0 0 {name=l444 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 10180 210 0 1 {name=l445 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 10220 180 0 0 {name=l446 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 10220 210 0 0 {name=l447 sig_type=std_logic lab=vss}
T {about 1 V, so offgp and offpf see less than the supply} 10320 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 1510 0 0 {name=hndm L=1 W=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 1540 0 0 {name=l448 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 5680 1510 0 1 {name=l449 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 5720 1480 0 0 {name=l450 sig_type=std_logic lab=holdn_src}
C {devices/lab_pin.sym} 5720 1510 0 0 {name=l451 sig_type=std_logic lab=vss}
T {about 20 uA from ib sets the release ramp} 5820 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5700 1900 0 0 {name=hpup L=8 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 1930 0 0 {name=l456 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 5680 1900 0 1 {name=l457 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5720 1870 0 0 {name=l458 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 5720 1900 0 0 {name=l459 sig_type=std_logic lab=vddc}
T {weak, so holdp follows the holdn ramp} 5820 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5700 2030 0 0 {name=hpdown L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 5720 2060 0 0 {name=l460 sig_type=std_logic lab=vlow}
C {devices/lab_pin.sym} 5680 2030 0 1 {name=l461 sig_type=std_logic lab=holdn}
C {devices/lab_pin.sym} 5720 2000 0 0 {name=l462 sig_type=std_logic lab=holdp}
C {devices/lab_pin.sym} 5720 2030 0 0 {name=l463 sig_type=std_logic lab=vss}
T {weak, so holdp follows the holdn ramp} 5820 2020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4800 1210 0 0 {name=rcvn L=20 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4820 1240 0 0 {name=l464 sig_type=std_logic lab=enr_low}
C {devices/lab_pin.sym} 4780 1210 0 1 {name=l465 sig_type=std_logic lab=vddc}
C {devices/lab_pin.sym} 4820 1180 0 0 {name=l466 sig_type=std_logic lab=enr}
C {devices/lab_pin.sym} 4820 1210 0 0 {name=l467 sig_type=std_logic lab=vss}
T {weak pull-down, only while en is low} 4920 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 4800 1600 0 0 {name=rrcv W=0.69 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1630 0 0 {name=l468 sig_type=std_logic lab=enr_low}
C {devices/lab_pin.sym} 4800 1570 0 0 {name=l469 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4780 1600 0 1 {name=l470 sig_type=std_logic lab=vss}
T {330 kohm, holds the pull-down to about 4 uA} 4920 1590 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1730 0 0 {name=crcv model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 1700 0 0 {name=l471 sig_type=std_logic lab=enr_low}
C {devices/lab_pin.sym} 4800 1760 0 0 {name=l472 sig_type=std_logic lab=vss}
T {0.5 pF, so the edge on enr does not push enr_low below vss} 4920 1720 0 0 0.25 0.25 {}

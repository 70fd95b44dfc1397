v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Complementary self-biased differential amplifier (Bazes) and two inverters. The cell has no bias port, and the self-biased pair takes the CML common mode near 1.2 V without one. Rising edges of ck follow rising crossings of in_p over in_n.} -40 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -120 -600 0 0 {name=p3 lab=ck}
C {devices/iopin.sym} -120 -560 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -120 -520 0 0 {name=p5 lab=vss}

T {SELF-BIASED AMPLIFIER} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mptail L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=bias_node}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2x the NMOS tail for equal drive} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=Mpin1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l5 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -210 0 0 {name=l7 sig_type=std_logic lab=bias_node}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {small: 2 fF of gate on each ring node} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=Mpin2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l9 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 580 -240 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l11 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {matches Mpin1} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=Mnin1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 sig_type=std_logic lab=bias_node}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {half the PMOS width for equal gm} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=Mnin2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l17 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches Mnin1} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=Mntail L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} -20 80 0 0 {name=l22 sig_type=std_logic lab=bias_node}
C {devices/lab_pin.sym} 20 110 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 80 0 0 {name=l24 sig_type=std_logic lab=vss}
T {gate on the amplifier's own bias node, which closes the self-bias loop} 60 60 0 0 0.2 0.2 {}

T {OUTPUT INVERTERS} 900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -240 0 0 {name=Mp1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l26 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 920 -210 0 0 {name=l27 sig_type=std_logic lab=squared}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2:1 for a threshold near vdd/2} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=Mn1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l29 sig_type=std_logic lab=squared}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l30 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l32 sig_type=std_logic lab=vss}
T {light load on the amplifier} 960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -240 0 0 {name=Mp2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l34 sig_type=std_logic lab=squared}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l35 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {drives a slicer clock and the retimer, about 20 fF, under 60 ps edges} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=Mn2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l37 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l38 sig_type=std_logic lab=squared}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l40 sig_type=std_logic lab=vss}
T {half the PMOS width} 1260 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -150 0 0 {name=Cwsquared value=1f m=1}
C {devices/lab_pin.sym} 1500 -180 0 0 {name=l41 sig_type=std_logic lab=squared}
C {devices/lab_pin.sym} 1500 -120 0 0 {name=l42 sig_type=std_logic lab=vss}
T {estimated wire load} 1530 -160 0 0 0.2 0.2 {}

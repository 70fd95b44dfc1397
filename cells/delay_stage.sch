v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML stage: NMOS pair, tail source, PMOS diode loads with cross-coupled PMOS. A tail current source gives little common-mode gain, so the ring has no equal-halves latch at power-up (a pseudo-differential inverter ring with keepers has one).} -40 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -520 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -120 -560 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -120 -520 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=bias}
C {devices/iopin.sym} -120 -480 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -120 -440 0 0 {name=p7 lab=vss}

T {BIAS} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mref L=2 W=0.5 nf=1 mult=35 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {35 units of the bias unit (PMOS 0.5/2 shared by every ring cell), about 35 uA at tt after band trim. One unit above 34 centres the band range on 400 MHz between ss at -40 C and ff at 105 C} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mdiode L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {local mirror input, L=0.5 for tail output resistance, same W as one tail finger pair} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.5 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4 x the diode, about 120 uA after band trim: with the loads below it sets the 312 ps delay; W=8 keeps it saturated with the tail node near 0.2 V} 60 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 0 0 0 {name=Cwtail value=2f m=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l13 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {estimated wire load} 230 -10 0 0 0.2 0.2 {}

T {PAIR AND LOADS} 400 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l16 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wide pair: steers the whole tail at the ring swing, and its Vgs keeps the tail saturated} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches M1} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mload1 L=0.15 W=9 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {diode load: sets the output common mode, and 1/gm tracks the tail current so delay follows bias} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mload2 L=0.15 W=9 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l28 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {matches Mload1} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mcross1 L=0.15 W=6.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l32 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {0.75 of the diode: raises differential gain, stays under 1 so the stage never latches} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=Mcross2 L=0.15 W=6.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l36 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {matches Mcross1} 760 -420 0 0 0.2 0.2 {}

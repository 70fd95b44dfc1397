v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML stage: NMOS pair, tail source and PMOS loads held in triode by a replica half-circuit and a small amplifier, exactly as in the summing stage. Every stage of the ring then has the same load, swing and delay law, so stage 0 tracks the delay stages over band trim and corners, and the ring has no latching pair anywhere. A tail current source gives little common-mode gain, so the ring has no equal-halves latch at power-up.} -40 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -760 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -720 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -120 -760 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -120 -720 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -200 -680 0 0 {name=p5 lab=bias}
C {devices/iopin.sym} -120 -680 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -120 -640 0 0 {name=p7 lab=vss}
T {BIAS} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mref L=2 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=reference_bias}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 bias units, about 10 uA at tt after band trim} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mdiode L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 sig_type=std_logic lab=reference_bias}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=reference_bias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {local mirror input, L=0.5 for tail output resistance, the same unit as the tail} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.5 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=reference_bias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4 x the diode, 40 units, about 40 uA after band trim: with the held swing it sets the 312 ps delay} 60 -20 0 0 0.2 0.2 {}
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
T {wide pair: steers the whole tail at the ring swing, and its offset stays near 4 mV for the delay spread} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 720 30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches M1} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Mload1 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {triode load as in the summing stage, L=0.3 for matching and for a load gate inside the amplifier range} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mload2 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l28 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l29 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {matches Mload1} 760 -220 0 0 0.2 0.2 {}
T {SWING REPLICA} 1000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=Mreplica_load L=0.3 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l32 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l33 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {a quarter of Mload1} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mreplica_tail L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l35 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 980 0 0 0 {name=l36 sig_type=std_logic lab=reference_bias}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {a quarter of the tail} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=Mswing_source L=2 W=0.5 nf=1 mult=17 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l40 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l41 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {17 bias units} 1360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=Mswing_diode L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l43 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l44 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {local mirror input} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mswing_sink L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l47 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l48 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches Mswing_diode} 1360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=Mreference L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l52 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {wide PMOS diode at low current density: the held swing is its drop, which falls when hot and offsets the slower loads} 1360 180 0 0 0.2 0.2 {}
T {AMPLIFIER} 1700 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=Mamp_tail L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 0 0 {name=l55 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l56 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 1720 230 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 200 0 0 {name=l58 sig_type=std_logic lab=vss}
T {about 15 uA} 1760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=Mamp_in1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l59 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l60 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l61 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l62 sig_type=std_logic lab=vss}
T {the replica on the mirror side makes the loop negative} 1760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mamp_in2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l63 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l64 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l65 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l66 sig_type=std_logic lab=vss}
T {matches Mamp_in1} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=Mamp_load1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l68 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1720 -170 0 0 {name=l69 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {mirror load} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Mamp_load2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l72 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l73 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {matches Mamp_load1} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=Mhold L=4 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l76 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 2320 -170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {gate capacitor, about 500 fF: the dominant pole of the loop. At a quarter of this the loop rang and the ring swing wandered} 2360 -220 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 400 0 0 {name=Cwload_gate value=3f m=1}
C {devices/lab_pin.sym} 1700 370 0 0 {name=l79 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 1730 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 400 0 0 {name=Cwreplica value=1f m=1}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l81 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 1930 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 400 0 0 {name=Cwreference value=1f m=1}
C {devices/lab_pin.sym} 2100 370 0 0 {name=l83 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2100 430 0 0 {name=l84 sig_type=std_logic lab=vss}
T {estimated wire load} 2130 390 0 0 0.2 0.2 {}

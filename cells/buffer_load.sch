v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The input stage of the phase buffer, as a load on the ring stages that drive no phase buffer, so that every stage sees the same load. The ring's nodes see only the pair's gates, whose capacitance follows the pair's current and the swing of amplified and mirror, so bias, pair, mirror and first inverter are the phase buffer's. The two inverters that only drive the clock are left out.} -40 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -120 -560 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -120 -520 0 0 {name=p5 lab=vss}

T {LOCAL BIAS} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mbias_p L=1.2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {gate on vss: about 19 uA into the diode at tt, 15 uA at ss. Long for matching, since the amplifier's slew follows it} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -400 0 0 {name=Mbias_n L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -430 0 0 {name=l5 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 430 -400 0 0 {name=l6 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 470 -370 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
T {mirror input, L=1 for matching} 510 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mtail L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {4x the diode. The ring crosses near 1.0 V at ss, which leaves the tail node near 0.15 V, so the tail is in triode and carries about 50 uA} 60 -220 0 0 0.2 0.2 {}

T {PAIR AND MIRROR} 900 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=Min_p L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l13 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {NMOS pair: a PMOS pair is nearly off at the ring's 1.0 V crossing at ss. Each 0.1 um of W slows the ring about 0.6 %, and W=1.6 keeps the ring at its band-127 frequency at ss, -40 C} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -400 0 0 {name=Min_n L=0.15 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -430 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1330 -400 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1370 -370 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1370 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches Min_p} 1410 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Mmirror L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l22 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {diode on the in_n side, so amplified falls through Min_p as in_p rises; L=0.3 for matching} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -200 0 0 {name=Mload L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1330 -200 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1370 -170 0 0 {name=l27 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 1370 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matches Mmirror} 1410 -220 0 0 0.2 0.2 {}

C {devices/capa.sym} 2700 -150 0 0 {name=Cwamplified value=1f m=1}
C {devices/lab_pin.sym} 2700 -180 0 0 {name=l53 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 2700 -120 0 0 {name=l54 sig_type=std_logic lab=vss}
T {estimated wire load} 2730 -160 0 0 0.2 0.2 {}
T {FIRST INVERTER} 1800 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mp1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l30 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 1820 -370 0 0 {name=l31 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {matches the phase buffer's Mp1} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 -400 0 0 {name=Mn1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 -430 0 0 {name=l33 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2230 -400 0 0 {name=l34 sig_type=std_logic lab=amplified}
C {devices/lab_pin.sym} 2270 -370 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2270 -400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches the phase buffer's Mn1} 2310 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=Cwfirst value=1f m=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l55 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 2730 -10 0 0 0.2 0.2 {}

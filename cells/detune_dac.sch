v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS unit sources (0.5/2, the bias unit, about 1 uA at tt after band trim) steered into the summing stage's detune diode by low-threshold NMOS switches. A code step adds the units of its segment of eight codes: 1, 2, 2 and 4 below code 32, and 7, 8, 6 and 8 from code 32 up. Each bit has its own sources on its switch, and extra sources through select switches in series with it: one unit a step where code3 is set, one where code4 and code5 differ, one more where code3 and code4 are both set, and five where code5 is set. Bits 3 to 5 carry what keeps the first step of each segment equal to the others. The counts follow the locked phase's step per unit of detune current at tt, ss and ff, which is largest near the ends of the deskew range and least near code 44, so that the steps within plus and minus half a UI are as even as eight segments allow. Code 32 draws 72 units and code 63 296; the summing stage's base of 232 units keeps stage 0's current at code 32 where it was matched to a delay stage. The switches sit on the detune diode's 0.83 V at ss, -40 C, 1.71 V with 1.71 V on their gates, so they are low-threshold and sized by their current for two in series.} -40 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=code0}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=code1}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=code2}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=code3}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=code5}
C {devices/iopin.sym} -120 -600 0 0 {name=p7 lab=detune}
C {devices/ipin.sym} -200 -360 0 0 {name=p8 lab=bias}
C {devices/iopin.sym} -120 -560 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -120 -520 0 0 {name=p10 lab=vss}

T {BIT BRANCHES} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Msource0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 unit: one a step in every segment} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Modd_0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=odd_0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {one more a step where code3 is set} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=Mselect3_0 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=odd_0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {select on code3, low threshold, width by its current} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Mdiffer_0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=differ_0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {one more a step where code4 and code5 differ} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=Mselectx_0 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 sig_type=std_logic lab=differ_0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 sig_type=std_logic lab=vss}
T {select on the XOR of code4 and code5} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mupper_0 L=2 W=0.5 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=upper_0}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {five more a step from code 32 up, where the phase moves least a unit} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=Mselect5_0 L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l25 sig_type=std_logic lab=upper_0}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l26 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l27 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l28 sig_type=std_logic lab=vss}
T {select on code5} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mboth_0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l30 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l31 sig_type=std_logic lab=both_0}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {one more a step where code3 and code4 are both set} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=Mboth3_0 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 sig_type=std_logic lab=both_0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l34 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l35 sig_type=std_logic lab=both_0_mid}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l36 sig_type=std_logic lab=vss}
T {select on code3, in series with the one on code4: an AND without a gate; three switches in series, so sized as for twice its current} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=Mboth4_0 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l37 sig_type=std_logic lab=both_0_mid}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l38 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l39 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {select on code4, as Mboth3_0} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=Mswitch0 L=0.15 W=3.4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l41 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l42 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l43 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l44 sig_type=std_logic lab=vss}
T {low threshold: its source sits on the detune diode, 0.83 V at ss, -40 C, where a standard device starves; width by the bit's whole current, in series with a select} 60 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=Msource1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l46 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l47 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {2 units, as Msource0 for bit 1} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Modd_1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l50 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 30 0 0 {name=l51 sig_type=std_logic lab=odd_1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {2 units, as Modd_0 for bit 1} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=Mselect3_1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l53 sig_type=std_logic lab=odd_1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l54 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 420 230 0 0 {name=l55 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 420 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {as Mselect3_0, 2 units} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mdiffer_1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 430 0 0 {name=l59 sig_type=std_logic lab=differ_1}
C {devices/lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {2 units, as Mdiffer_0 for bit 1} 460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=Mselectx_1 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l61 sig_type=std_logic lab=differ_1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l62 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 420 630 0 0 {name=l63 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {as Mselectx_0, 2 units} 460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mupper_1 L=2 W=0.5 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l66 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 830 0 0 {name=l67 sig_type=std_logic lab=upper_1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {10 units, as Mupper_0 for bit 1} 460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=Mselect5_1 L=0.15 W=3.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l69 sig_type=std_logic lab=upper_1}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l70 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l71 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as Mselect5_0, 10 units} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mboth_1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l74 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l75 sig_type=std_logic lab=both_1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {2 units, as Mboth_0 for bit 1} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=Mboth3_1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l77 sig_type=std_logic lab=both_1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l78 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l79 sig_type=std_logic lab=both_1_mid}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as Mboth3_0} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=Mboth4_1 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l81 sig_type=std_logic lab=both_1_mid}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l82 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l83 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as Mboth4_0} 460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=Mswitch1 L=0.15 W=3.4 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l85 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l86 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l87 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l88 sig_type=std_logic lab=vss}
T {as Mswitch0, up to 18 units} 460 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Msource2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l90 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l91 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {4 units, as Msource0 for bit 2} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Modd_2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l94 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 30 0 0 {name=l95 sig_type=std_logic lab=odd_2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {4 units, as Modd_0 for bit 2} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=Mselect3_2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l97 sig_type=std_logic lab=odd_2}
C {devices/lab_pin.sym} 780 200 0 0 {name=l98 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 820 230 0 0 {name=l99 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as Mselect3_0, 4 units} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Mdiffer_2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l102 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 430 0 0 {name=l103 sig_type=std_logic lab=differ_2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {4 units, as Mdiffer_0 for bit 2} 860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=Mselectx_2 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l105 sig_type=std_logic lab=differ_2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l106 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 820 630 0 0 {name=l107 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as Mselectx_0, 4 units} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mupper_2 L=2 W=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l110 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 830 0 0 {name=l111 sig_type=std_logic lab=upper_2}
C {devices/lab_pin.sym} 820 800 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {20 units, as Mupper_0 for bit 2} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=Mselect5_2 L=0.15 W=3.75 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l113 sig_type=std_logic lab=upper_2}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l114 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l115 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l116 sig_type=std_logic lab=vss}
T {as Mselect5_0, 20 units} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mboth_2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l118 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l119 sig_type=std_logic lab=both_2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {4 units, as Mboth_0 for bit 2} 860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=Mboth3_2 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l121 sig_type=std_logic lab=both_2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l122 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l123 sig_type=std_logic lab=both_2_mid}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l124 sig_type=std_logic lab=vss}
T {as Mboth3_0} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=Mboth4_2 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l125 sig_type=std_logic lab=both_2_mid}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l126 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l127 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as Mboth4_0} 860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1800 0 0 {name=Mswitch2 L=0.15 W=3.4 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l129 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l130 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l131 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {as Mswitch0, up to 36 units} 860 1780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Msource3 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l134 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l135 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {8 units: eight steps of one} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mdiffer_3 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l138 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l139 sig_type=std_logic lab=differ_3}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {8 units: eight steps of one more where code4 and code5 differ} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=Mselectx_3 L=0.15 W=3.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l141 sig_type=std_logic lab=differ_3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l142 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l143 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l144 sig_type=std_logic lab=vss}
T {as Mselectx_0, 8 units} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mupper_3 L=2 W=0.5 nf=1 mult=40 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l146 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l147 sig_type=std_logic lab=upper_3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {40 units: eight steps of five} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=Mselect5_3 L=0.15 W=3.75 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l149 sig_type=std_logic lab=upper_3}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l150 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l151 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l152 sig_type=std_logic lab=vss}
T {as Mselect5_0, 40 units} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=Mswitch3 L=0.15 W=3.5 nf=1 mult=6 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l153 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l154 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l155 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l156 sig_type=std_logic lab=vss}
T {as Mswitch0, up to 56 units} 1260 780 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=Msource4 L=2 W=0.5 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l158 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l159 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l160 sig_type=std_logic lab=vdd}
T {24 units: eight steps of one and eight of two, segments 0 and 1} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Mupper_4 L=2 W=0.5 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l162 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l163 sig_type=std_logic lab=upper_4}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {96 units: segments 4 and 5, which step one unit more than segments 6 and 7 do without code3} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 200 0 0 {name=Mselect5_4 L=0.15 W=4.0 nf=1 mult=9 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l165 sig_type=std_logic lab=upper_4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l166 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l167 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l168 sig_type=std_logic lab=vss}
T {as Mselect5_0, 96 units} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=Mswitch4 L=0.15 W=3.75 nf=1 mult=12 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l169 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l170 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l171 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l172 sig_type=std_logic lab=vss}
T {as Mswitch0, up to 120 units} 1660 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=Msource5 L=2 W=0.5 nf=1 mult=72 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l174 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l175 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l176 sig_type=std_logic lab=vdd}
T {72 units: the lower half, eight steps each of 1, 2, 2 and 4} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=Mswitch5 L=0.15 W=3.85 nf=1 mult=7 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l177 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l178 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l179 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l180 sig_type=std_logic lab=vss}
T {as Mswitch0, up to 72 units} 2060 -20 0 0 0.2 0.2 {}

T {CODE4 XOR CODE5} 2800 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=Minv4_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -230 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l182 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l183 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2820 -200 0 0 {name=l184 sig_type=std_logic lab=vdd}
T {inverter, minimum: it switches only on a code step} 2860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=Minv4_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l185 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l186 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -200 0 0 {name=Minv5_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l190 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3220 -170 0 0 {name=l191 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3220 -200 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {as Minv4_p} 3260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=Minv5_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l193 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l194 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l196 sig_type=std_logic lab=vss}
T {AOI22: differ is low when code4 and code5 are both set or both clear} 2800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=Mxor_p4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l198 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2820 430 0 0 {name=l199 sig_type=std_logic lab=xor_pull}
C {devices/lab_pin.sym} 2820 400 0 0 {name=l200 sig_type=std_logic lab=vdd}
T {pull-up: (code4 or code5) then (not code4 or not code5)} 2860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=Mxor_p5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l202 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l203 sig_type=std_logic lab=xor_pull}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=Mxor_p4b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l205 sig_type=std_logic lab=xor_pull}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l206 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l207 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=Mxor_p5b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l209 sig_type=std_logic lab=xor_pull}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l210 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l211 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=Mxor_n4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l213 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l214 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l215 sig_type=std_logic lab=xor_both}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l216 sig_type=std_logic lab=vss}
T {pull-down: code4 and code5, or neither} 2860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=Mxor_n5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 0 {name=l217 sig_type=std_logic lab=xor_both}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l218 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2820 1030 0 0 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1000 0 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=Mxor_n4b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l221 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l222 sig_type=std_logic lab=code4_b}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l223 sig_type=std_logic lab=xor_neither}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=Mxor_n5b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 970 0 0 {name=l225 sig_type=std_logic lab=xor_neither}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l226 sig_type=std_logic lab=code5_b}
C {devices/lab_pin.sym} 3220 1030 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1000 0 0 {name=l228 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS unit sources (0.5/2, the bias unit) steered into the summing stage's detune diode by NMOS switches. Below code 32 a code step adds two units. From code 32 up the five low bits also switch a second array of four units a step in series with code5, so a step adds six units. The injection tail follows the summed current, so the lock holds the ring harder above code 32 and more loosely below it, and the same current step moves the locked phase about three times as far below code 32 as above it. The steeper upper half takes code 63 past half a UI as well. With the summing stage's base of 240 units the sum runs from 240 units at code 0 through 304 at code 32 to 490 at code 63, which moves the locked phase by 60 to 86 degrees at code 0 and by 50 to 57 degrees the other way at code 63, beyond half a UI (45 degrees) each side.} -40 -760 0 0 0.3 0.3 {}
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

T {LOWER ARRAY AND MSB} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Msource0 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 units, about 2 uA at tt after band trim} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswitch0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 sig_type=std_logic lab=lower0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {wide, because the switch source sits at the detune diode voltage and body effect raises its threshold; keeps the unit sources saturated at 64 units} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=Msource1 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {4 units} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mswitch1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=lower1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as Mswitch0} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=Msource2 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l18 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l19 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {8 units} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mswitch2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=lower2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as Mswitch0} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Msource3 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l27 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {16 units} 960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mswitch3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 sig_type=std_logic lab=lower3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 920 30 0 0 {name=l31 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 920 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as Mswitch0} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=Msource4 L=2 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l35 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {32 units} 1260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mswitch4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 sig_type=std_logic lab=lower4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as Mswitch0} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=Msource5 L=2 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l42 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1520 -170 0 0 {name=l43 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {64 units, two more than the lower bits together, for the step from 31 to 32} 1560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mswitch5 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l45 sig_type=std_logic lab=lower5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l47 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {twice Mswitch0 for 64 units} 1560 -20 0 0 0.2 0.2 {}

T {UPPER ARRAY} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mupper0 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l50 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l51 sig_type=std_logic lab=upper0}
C {devices/lab_pin.sym} 20 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {4 units, added to bit 0 above code 31} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mselect0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l53 sig_type=std_logic lab=upper0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l54 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 20 530 0 0 {name=l55 sig_type=std_logic lab=selected0}
C {devices/lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=vss}
T {code5 in series: an AND without a gate} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mupper_switch0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l57 sig_type=std_logic lab=selected0}
C {devices/lab_pin.sym} -20 700 0 0 {name=l58 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l59 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 700 0 0 {name=l60 sig_type=std_logic lab=vss}
T {as Mswitch0} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mupper1 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l62 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l63 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {8 units} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=Mselect1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l65 sig_type=std_logic lab=upper1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l66 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 320 530 0 0 {name=l67 sig_type=std_logic lab=selected1}
C {devices/lab_pin.sym} 320 500 0 0 {name=l68 sig_type=std_logic lab=vss}
T {as Mselect0} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=Mupper_switch1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l69 sig_type=std_logic lab=selected1}
C {devices/lab_pin.sym} 280 700 0 0 {name=l70 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 320 730 0 0 {name=l71 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 320 700 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as Mswitch0} 360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mupper2 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l74 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 330 0 0 {name=l75 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {16 units} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mselect2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l77 sig_type=std_logic lab=upper2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l78 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 620 530 0 0 {name=l79 sig_type=std_logic lab=selected2}
C {devices/lab_pin.sym} 620 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {as Mselect0} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=Mupper_switch2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l81 sig_type=std_logic lab=selected2}
C {devices/lab_pin.sym} 580 700 0 0 {name=l82 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 620 730 0 0 {name=l83 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 620 700 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as Mswitch0} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mupper3 L=2 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l86 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 920 330 0 0 {name=l87 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 920 300 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {32 units} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mselect3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 0 {name=l89 sig_type=std_logic lab=upper3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l90 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 920 530 0 0 {name=l91 sig_type=std_logic lab=selected3}
C {devices/lab_pin.sym} 920 500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {as Mselect0} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=Mupper_switch3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l93 sig_type=std_logic lab=selected3}
C {devices/lab_pin.sym} 880 700 0 0 {name=l94 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 920 730 0 0 {name=l95 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 920 700 0 0 {name=l96 sig_type=std_logic lab=vss}
T {as Mswitch0} 960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Mupper4 L=2 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l98 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l99 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {64 units} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=Mselect4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l101 sig_type=std_logic lab=upper4}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l102 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l103 sig_type=std_logic lab=selected4}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l104 sig_type=std_logic lab=vss}
T {as Mselect0} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=Mupper_switch4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l105 sig_type=std_logic lab=selected4}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l106 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l107 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as Mswitch0} 1260 680 0 0 0.2 0.2 {}

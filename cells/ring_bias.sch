v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS here is the bias unit (0.5/2) used by all ring cells. The bench current ibias is mirrored with a fixed 114 units plus the band code's units, one per LSB, into an NMOS mirror that feeds the bias diode twice the trimmed current, and the detune DAC's own diode as much. The bias diode has 116 units, so a cell unit carries the trimmed current over 58, about 1 uA at tt after trim. The range of 114 to 241 units is a current ratio of 2.11. Ring frequency goes as current to the power 0.8 to 0.85, so the band spans about 1.85 in frequency in steps of at most 0.75 %, the largest at band 0.} -40 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -740 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -200 -700 0 0 {name=p2 lab=band0}
C {devices/ipin.sym} -200 -660 0 0 {name=p3 lab=band1}
C {devices/ipin.sym} -200 -620 0 0 {name=p4 lab=band2}
C {devices/ipin.sym} -200 -580 0 0 {name=p5 lab=band3}
C {devices/ipin.sym} -200 -540 0 0 {name=p6 lab=band4}
C {devices/ipin.sym} -200 -500 0 0 {name=p7 lab=band5}
C {devices/ipin.sym} -200 -460 0 0 {name=p8 lab=band6}
C {devices/opin.sym} -120 -740 0 0 {name=p9 lab=bias}
C {devices/opin.sym} -120 -780 0 0 {name=p12 lab=dac_bias}
C {devices/iopin.sym} -120 -700 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -120 -660 0 0 {name=p11 lab=vss}

T {REFERENCE} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mreference L=2 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the bench's 20 uA: 0.31 uA a unit} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Mfixed L=2 W=0.5 nf=1 mult=114 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {fixed part, the low end of the band range: 114 units put band 0 at least 2 % under 400 MHz at ff, 105 C, 1.71 V and band 127 at least 2 % over it at ss, -40 C, 1.71 V} 360 -320 0 0 0.2 0.2 {}

T {BAND ARRAY} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mband0 L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=segment0}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {1 unit, the LSB} 60 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=Mswitch0 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l13 sig_type=std_logic lab=segment0}
C {devices/lab_pin.sym} -20 140 0 0 {name=l14 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 20 170 0 0 {name=l15 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 20 140 0 0 {name=l16 sig_type=std_logic lab=vss}
T {source near 0.9 V with body effect, so wider than minimum to keep the band unit saturated} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=Mband1 L=2 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l19 sig_type=std_logic lab=segment1}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {2 units} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=Mswitch1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l21 sig_type=std_logic lab=segment1}
C {devices/lab_pin.sym} 280 140 0 0 {name=l22 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l23 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 320 140 0 0 {name=l24 sig_type=std_logic lab=vss}
T {as Mswitch0} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mband2 L=2 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l27 sig_type=std_logic lab=segment2}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {4 units} 660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 140 0 0 {name=Mswitch2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 110 0 0 {name=l29 sig_type=std_logic lab=segment2}
C {devices/lab_pin.sym} 580 140 0 0 {name=l30 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 620 170 0 0 {name=l31 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 620 140 0 0 {name=l32 sig_type=std_logic lab=vss}
T {as Mswitch0} 660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=Mband3 L=2 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l35 sig_type=std_logic lab=segment3}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {8 units} 960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=Mswitch3 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 110 0 0 {name=l37 sig_type=std_logic lab=segment3}
C {devices/lab_pin.sym} 880 140 0 0 {name=l38 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 920 170 0 0 {name=l39 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 920 140 0 0 {name=l40 sig_type=std_logic lab=vss}
T {as Mswitch0} 960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=Mband4 L=2 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l43 sig_type=std_logic lab=segment4}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {16 units} 1260 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=Mswitch4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 0 {name=l45 sig_type=std_logic lab=segment4}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l46 sig_type=std_logic lab=band4}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l47 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 1220 140 0 0 {name=l48 sig_type=std_logic lab=vss}
T {as Mswitch0} 1260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=Mband5 L=2 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l51 sig_type=std_logic lab=segment5}
C {devices/lab_pin.sym} 1520 -60 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {32 units} 1560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=Mswitch5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 110 0 0 {name=l53 sig_type=std_logic lab=segment5}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l54 sig_type=std_logic lab=band5}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l55 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 1520 140 0 0 {name=l56 sig_type=std_logic lab=vss}
T {as Mswitch0} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=Mband6 L=2 W=0.5 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l59 sig_type=std_logic lab=segment6}
C {devices/lab_pin.sym} 1820 -60 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {64 units, the MSB} 1860 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=Mswitch6 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l61 sig_type=std_logic lab=segment6}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l62 sig_type=std_logic lab=band6}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l63 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l64 sig_type=std_logic lab=vss}
T {twice Mswitch0 for the MSB} 1860 120 0 0 0.2 0.2 {}

T {BIAS OUTPUT} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtrim_diode L=1 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {long channel, 1:2 with Mtrim_mirror; wide so the trimmed node stays near 0.75 V and the band switches keep their drive} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=Mtrim_mirror L=1 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l69 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 320 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {twice Mtrim_diode, for the bias diode's doubled current} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mbias L=2 W=0.5 nf=1 mult=116 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l74 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 430 0 0 {name=l75 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 620 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {bias diode: 116 units at twice the trimmed current, its gate is the bias net of every ring cell. A detune step couples charge from the switched DAC units into this net; at 58 units and the trimmed current the net took about 50 ns to come back and the locked phase crept with it, at twice the current it is back within about 20 ns} 660 380 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 400 0 0 {name=Cwtrimmed value=5f m=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l77 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 900 430 0 0 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 930 390 0 0 0.2 0.2 {}

T {DETUNE DAC BIAS} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mdac_mirror L=1 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l125 sig_type=std_logic lab=dac_bias}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l126 sig_type=std_logic lab=trimmed}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as Mtrim_mirror, twice the trimmed current} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=Mdac_bias L=2 W=0.5 nf=1 mult=116 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l130 sig_type=std_logic lab=dac_bias}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l131 sig_type=std_logic lab=dac_bias}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {a diode of its own for the DAC units, at the bias diode's density, so their gates sit at the bias net's level. The units that a code step switches move charge into their gate net. On the shared bias net that dip slowed every stage for 15 to 25 ns after an 8-code step, here it reaches only the DAC and is back within 10 to 17 ns. At the trimmed current (58 units) it took about 20 ns at tt} 1560 380 0 0 0.2 0.2 {}

T {START-UP} 0 560 0 0 0.3 0.3 {}
T {A fast supply rise couples ibias and the bias net to vdd through the gates they drive, and the 20 uA and the trimmed current alone take some 40 ns to pull them back. So the ring stays stopped. Each net gets a kick to vss that holds only while its sense device draws less than a set part of its settled current, so it cannot stay on once the net is biased.} 0 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Msense_reference L=0.5 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l80 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 730 0 0 {name=l81 sig_type=std_logic lab=reference_ready}
C {devices/lab_pin.sym} 20 700 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {2 short devices, 2.6 to 3.0 uA once ibias is settled. Short, because the channel charge of long sense devices drags the sense node below vss as the gate falls.} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 900 0 0 {name=Rsink_reference L=52 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 870 0 0 {name=l83 sig_type=std_logic lab=reference_ready}
C {devices/lab_pin.sym} 20 930 0 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 900 0 0 {name=l85 sig_type=std_logic lab=vss}
T {about 400 kohm, so the kick lets go near three quarters of the settled current, 20 % or more below it at every corner. A resistor, because a long weak transistor would couple the node to vdd through its gate.} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=Minvert_reference_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 700 0 0 {name=l87 sig_type=std_logic lab=reference_ready}
C {devices/lab_pin.sym} 620 730 0 0 {name=l88 sig_type=std_logic lab=reference_kick}
C {devices/lab_pin.sym} 620 700 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=Minvert_reference_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l90 sig_type=std_logic lab=reference_kick}
C {devices/lab_pin.sym} 580 900 0 0 {name=l91 sig_type=std_logic lab=reference_ready}
C {devices/lab_pin.sym} 620 930 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l93 sig_type=std_logic lab=vss}
T {minimum inverter} 660 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mkick_reference L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l95 sig_type=std_logic lab=reference_kick}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l97 sig_type=std_logic lab=vss}
T {weak, so that ibias overshoots its settled level by little} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Msense_bias L=0.5 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l99 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l100 sig_type=std_logic lab=bias_ready}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {as Msense_reference, 5.3 to 5.9 uA once the bias net is settled} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 1400 0 0 {name=Rsink_bias L=40 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l102 sig_type=std_logic lab=bias_ready}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {about 300 kohm, so the kick lets go near half of the settled current} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Minvert_bias_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l106 sig_type=std_logic lab=bias_ready}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l107 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {minimum inverter} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=Minvert_bias_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l109 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l110 sig_type=std_logic lab=bias_ready}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum inverter} 660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mkick_bias L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l113 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l114 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l116 sig_type=std_logic lab=vss}
T {near 1 mA, so the bias net comes down in a few ns} 1260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Mkick_dac L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l133 sig_type=std_logic lab=dac_bias}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {same kick for the DAC's gate net, which a fast supply rise lifts as well; half of Mkick_bias for about a third of the gate load} 1260 1480 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1300 0 0 {name=Cwdac_bias value=10f m=1}
C {devices/lab_pin.sym} 2200 1270 0 0 {name=l137 sig_type=std_logic lab=dac_bias}
C {devices/lab_pin.sym} 2200 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
T {estimated wire load, runs to the DAC} 2230 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 800 0 0 {name=Cwreference_ready value=1f m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l117 sig_type=std_logic lab=reference_ready}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l118 sig_type=std_logic lab=vss}
T {estimated wire load} 1830 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 800 0 0 {name=Cwreference_kick value=2f m=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l119 sig_type=std_logic lab=reference_kick}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l120 sig_type=std_logic lab=vss}
T {estimated wire load} 2030 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1300 0 0 {name=Cwbias_ready value=1f m=1}
C {devices/lab_pin.sym} 1800 1270 0 0 {name=l121 sig_type=std_logic lab=bias_ready}
C {devices/lab_pin.sym} 1800 1330 0 0 {name=l122 sig_type=std_logic lab=vss}
T {estimated wire load} 1830 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1300 0 0 {name=Cwbias_kick value=2f m=1}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l123 sig_type=std_logic lab=bias_kick}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l124 sig_type=std_logic lab=vss}
T {estimated wire load} 2030 1290 0 0 0.2 0.2 {}

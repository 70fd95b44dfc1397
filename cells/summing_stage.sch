v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The delay stage's CML pair and loads, with an injection pair and a latch pair sharing the loads. The latch pair has a fixed tail, so the delay of stage 0 depends strongly on the ring pair's current (a plain CML stage changes its delay only as about the 0.25 power of its current here, too little to detune the ring by 9 % from one stage). Base current and the detune DAC sum in one NMOS diode, and the ring tail and the injection tail both mirror it, so the injection ratio holds over detune codes and corners. With inject_enable low the injection gates are shorted together and held near vdd/2 while the injection tail keeps flowing, so the free-running frequency counted for band trim is the lock centre.} -40 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -840 0 0 {name=p1 lab=inject_p}
C {devices/ipin.sym} -200 -800 0 0 {name=p2 lab=inject_n}
C {devices/ipin.sym} -200 -760 0 0 {name=p3 lab=inject_enable}
C {devices/ipin.sym} -200 -720 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -200 -680 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -120 -840 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -120 -800 0 0 {name=p7 lab=out_n}
C {devices/iopin.sym} -120 -760 0 0 {name=p8 lab=detune}
C {devices/ipin.sym} -200 -640 0 0 {name=p9 lab=bias}
C {devices/iopin.sym} -120 -720 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -120 -680 0 0 {name=p11 lab=vss}

T {INJECTION GATES} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=Menable_p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local inverter for the switch gates, static signal} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -340 0 0 {name=Menable_n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l6 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=Mpass_pn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 0 {name=l9 sig_type=std_logic lab=inject_p}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l11 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pass gate: about 2 kohm with the PMOS, 10 ps into the pair's gate} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mpass_pp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l13 sig_type=std_logic lab=inject_p}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l14 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l15 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pass gate PMOS, passes the high half} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=Mpass_nn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l17 sig_type=std_logic lab=inject_n}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l19 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches Mpass_pn} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=Mpass_np L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l21 sig_type=std_logic lab=inject_n}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l22 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l23 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matches Mpass_pp} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=Mshort_n L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l26 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l27 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {shorts the injection gates while injection is off, carries no DC current} 1160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=Mshort_p L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l29 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l30 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l31 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half of the short, for a gate level near vdd/2} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -500 0 0 {name=Rpull_up L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -530 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500 -470 0 0 {name=l34 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l35 sig_type=std_logic lab=vss}
T {upper half of the divider that sets the shorted gates to vdd/2; about 100 kohm, so under 10 uA from the bus when injecting} 1540 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 -340 0 0 {name=Rpull_down L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=l36 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1500 -310 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l38 sig_type=std_logic lab=vss}
T {lower half, matches Rpull_up} 1540 -360 0 0 0.2 0.2 {}

T {BIAS} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mbase L=2 W=0.5 nf=1 mult=148 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l40 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l41 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {base current in bias units, 0.7 of the total at code 32; code 63 gives 2.0 of it} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mdiode L=0.5 W=8 nf=2 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l43 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} -20 100 0 0 {name=l44 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 130 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {sums base and DAC current, about 200 uA at code 32} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mtail L=0.5 W=8 nf=2 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l48 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 330 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {ring pair tail, 4/7 of the diode current; with the latch this makes stage 0 plus stage 1 as slow as stages 2 and 3 at code 32} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mtail_inject L=0.5 W=8 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l52 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 530 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l54 sig_type=std_logic lab=vss}
T {injection tail, half the ring tail: sets the injection ratio and with it the lock range (about 10 % each side); a quarter gave only 6 %} 60 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 700 0 0 {name=Cwtail value=2f m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 730 0 0 {name=l56 sig_type=std_logic lab=vss}
T {estimated wire load} 230 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 700 0 0 {name=Cwinject_tail value=2f m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l57 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 400 730 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load} 430 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 700 0 0 {name=Cwdetune value=3f m=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l59 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 600 730 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load} 630 690 0 0 0.2 0.2 {}

T {PAIRS AND LOADS} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l61 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l62 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 820 330 0 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {ring pair, as in the delay stage} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l65 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l66 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l67 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l68 sig_type=std_logic lab=vss}
T {matches M1} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Minject1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l69 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 780 500 0 0 {name=l70 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 530 0 0 {name=l71 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 820 500 0 0 {name=l72 sig_type=std_logic lab=vss}
T {rail-to-rail gates switch the whole tail, so the pair is small to spare the bus} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=Minject2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l73 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l74 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l75 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches Minject1} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mload1 L=0.15 W=9 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l78 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 130 0 0 {name=l79 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 100 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {as in the delay stage} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mload2 L=0.15 W=9 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l82 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l83 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {matches Mload1} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mcross1 L=0.15 W=6.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l87 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {as in the delay stage} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mcross2 L=0.15 W=6.75 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l90 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l91 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {matches Mcross1} 1160 -120 0 0 0.2 0.2 {}

T {LATCH} 1400 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=Mlatch_reference L=2 W=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l94 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l95 sig_type=std_logic lab=latch_reference}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {12 bias units: the latch follows the band trim but not the detune code} 1460 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=Mlatch_diode L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l97 sig_type=std_logic lab=latch_reference}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l98 sig_type=std_logic lab=latch_reference}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l100 sig_type=std_logic lab=vss}
T {as the delay stage's diode} 1460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mlatch_tail L=0.5 W=8 nf=2 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l101 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l102 sig_type=std_logic lab=latch_reference}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l104 sig_type=std_logic lab=vss}
T {about 35 uA, a third of the ring tail at code 32; a stronger latch resists the injection and lowers the lock range} 1460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 500 0 0 {name=Mlatch1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l105 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l106 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l107 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l108 sig_type=std_logic lab=vss}
T {cross-coupled, steers the whole latch tail at the ring's swing} 1760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Mlatch2 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l109 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l110 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l111 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l112 sig_type=std_logic lab=vss}
T {matches Mlatch1} 2060 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 700 0 0 {name=Cwlatch_tail value=2f m=1}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l113 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l114 sig_type=std_logic lab=vss}
T {estimated wire load} 1730 690 0 0 0.2 0.2 {}

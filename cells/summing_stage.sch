v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML pair with PMOS loads and an injection pair on the same loads. Stage 0 holds no cross-coupled pair, so it has no hysteresis, and its loads are built to give the output levels of a delay stage. Each load is a PMOS diode in parallel with a triode PMOS, and a pull-up PMOS whose gate is the opposite input takes the rising output up to vdd as the delay stage's cross devices do. The pull-up is fed forward from the input, so it adds no loop gain. A replica half-circuit and a small amplifier set the triode gate so that the replica's low level equals the reference, the low level of a scaled delay stage half-circuit carrying its whole tail current. The swing then follows the delay stages over process, supply and temperature and stays constant over the detune codes, while the delay goes as the inverse of the current. Base current and the detune DAC sum in one NMOS diode, and the ring tail, the injection tail and the replica all mirror it, so the injection ratio holds over codes and corners. With inject_enable low both injection gates are parked on a vdd/2 node and the injection tail keeps flowing, so the frequency counted for band trim differs from the locked centre only by the pull of the injected waveform.} -40 -1300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -940 0 0 {name=p1 lab=inject_p}
C {devices/ipin.sym} -200 -900 0 0 {name=p2 lab=inject_n}
C {devices/ipin.sym} -200 -860 0 0 {name=p3 lab=inject_enable}
C {devices/ipin.sym} -200 -820 0 0 {name=p4 lab=in_p}
C {devices/ipin.sym} -200 -780 0 0 {name=p5 lab=in_n}
C {devices/opin.sym} -120 -940 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -120 -900 0 0 {name=p7 lab=out_n}
C {devices/iopin.sym} -120 -860 0 0 {name=p8 lab=detune}
C {devices/ipin.sym} -200 -740 0 0 {name=p9 lab=bias}
C {devices/iopin.sym} -120 -820 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -120 -780 0 0 {name=p11 lab=vss}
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
C {devices/lab_pin.sym} 320 -530 0 0 {name=l9 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l10 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l11 sig_type=std_logic lab=inject_p}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {pass gate: about 2 kohm with the PMOS, 10 ps into the pair gate} 360 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -340 0 0 {name=Mpass_pp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l13 sig_type=std_logic lab=inject_p}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l14 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l15 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pass gate PMOS, passes the high half} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=Mpass_nn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l17 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l19 sig_type=std_logic lab=inject_n}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vss}
T {matches Mpass_pn} 760 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -340 0 0 {name=Mpass_np L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l21 sig_type=std_logic lab=inject_n}
C {devices/lab_pin.sym} 680 -340 0 0 {name=l22 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l23 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {matches Mpass_pp} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=Mpark_pn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 0 {name=l25 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l26 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1120 -470 0 0 {name=l27 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1120 -500 0 0 {name=l28 sig_type=std_logic lab=vss}
T {parks gate_p on the common node while injection is off; carries no DC current, so both gates sit at the same level} 1160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=Mpark_pp L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l29 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l30 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l31 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1120 -340 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS half, for a level near vdd/2} 1160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=Mpark_nn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l33 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l34 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l35 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches Mpark_pn} 1560 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -340 0 0 {name=Mpark_np L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l37 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1480 -340 0 0 {name=l38 sig_type=std_logic lab=inject_enable}
C {devices/lab_pin.sym} 1520 -310 0 0 {name=l39 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {matches Mpark_pp} 1560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 -500 0 0 {name=Rpull_up L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -530 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -470 0 0 {name=l42 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l43 sig_type=std_logic lab=vss}
T {upper half of the vdd/2 divider, about 100 kohm, 9 uA} 1940 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 -340 0 0 {name=Rpull_down L=17.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 -370 0 0 {name=l44 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 1900 -310 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 -340 0 0 {name=l46 sig_type=std_logic lab=vss}
T {lower half, matches Rpull_up} 1940 -360 0 0 0.2 0.2 {}
T {BIAS} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mbase L=2 W=0.5 nf=1 mult=232 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l48 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l49 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {base current, 232 bias units; with the DAC the diode carries 232 to 528 units, 304 at code 32, where stage 0 is matched to a delay stage} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mdiode L=0.5 W=8 nf=2 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l51 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} -20 100 0 0 {name=l52 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 130 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {10 x 8/0.5, 40 units of 2/0.5, so the tails below run at 0.9 of a delay stage tail's current density. Stage 0's delay, free-running at code 32, then matches a delay stage's within 1 % at tt and ss (11 % over at ff, where stage 1 runs about as much under) and the quarter phases come out even at the ck pins. At 36 units stage 0 ran 6 to 9 % fast} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mtail L=0.5 W=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l55 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l56 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {ring pair tail, 8/40 of the sum, about 45 uA at code 32 after band trim. Stage 0's delay follows the load resistance that the replica sets, so this tail alone does not move it: 5.5 % less left the quarter-phase spacing as it was} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mtail_inject L=0.5 W=2 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l59 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l60 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 20 530 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 0 {name=l62 sig_type=std_logic lab=vss}
T {injection tail, 3 units: injection ratio 3/11 = 0.27 by size, 0.25 to 0.28 measured, for a lock range near 9 % each side at tt} 60 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 700 0 0 {name=Cwtail value=2f m=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 730 0 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load} 230 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 700 0 0 {name=Cwinject_tail value=2f m=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l65 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 400 730 0 0 {name=l66 sig_type=std_logic lab=vss}
T {estimated wire load} 430 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 700 0 0 {name=Cwdetune value=5f m=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l67 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 600 730 0 0 {name=l68 sig_type=std_logic lab=vss}
T {estimated wire load} 630 690 0 0 0.2 0.2 {}
T {PAIRS AND LOADS} 800 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M1 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l69 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l70 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 820 330 0 0 {name=l71 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 300 0 0 {name=l72 sig_type=std_logic lab=vss}
T {ring pair, as in the delay stage, so stage 3 sees its usual load} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l73 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l74 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches M1} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=Minject1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l77 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 780 500 0 0 {name=l78 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 530 0 0 {name=l79 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 820 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {rail-to-rail gates switch the whole tail, so the pair is small to spare the bus} 860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 500 0 0 {name=Minject2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l81 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l82 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l83 sig_type=std_logic lab=inject_tail}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {matches Minject1} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mload1 L=0.5 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l86 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 820 130 0 0 {name=l87 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {triode load, the part the replica adjusts; sized so the load gate stays between 0.1 and 0.6 V from code 63 to code 0, deep enough in triode to act as a resistor over the swing} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=Mload2 L=0.5 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l90 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l91 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {matches Mload1} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=Mdiode_load1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l94 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l95 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {diode load, a sixth of the delay stage diode: carries under half the current of a low output at code 0, so the triode gate stays inside 0.1 to 0.6 V over the codes} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mdiode_load2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l98 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l99 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {matches Mdiode_load1} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=Mpull1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l102 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l103 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {pull-up gated by the opposite input: off while its output is low, so the replica needs no copy of it; takes the high level to vdd} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=Mpull2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l106 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l107 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {matches Mpull1} 1160 -320 0 0 0.2 0.2 {}
T {SWING REPLICA} 1800 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -100 0 0 {name=Mreplica_diode L=0.15 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l110 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l111 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {0.42 of Mdiode_load1} 1860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=Mreplica_load L=0.5 W=1.01 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l114 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l115 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {0.42 of Mload1} 1860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=Mreplica_tail L=0.5 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l117 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l118 sig_type=std_logic lab=detune}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l120 sig_type=std_logic lab=vss}
T {4 units, 0.42 of the current of a low output with injection off (ring tail and half the injection tail)} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -100 0 0 {name=Mswing_source L=2 W=0.5 nf=1 mult=17 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -130 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l122 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2220 -70 0 0 {name=l123 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 2220 -100 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {17 bias units, about an eighth of the delay stage tail (140 units)} 2260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=Mswing_diode L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l125 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l126 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l128 sig_type=std_logic lab=vss}
T {local mirror input} 2260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Mswing_sink L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l129 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l130 sig_type=std_logic lab=swing_bias}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l132 sig_type=std_logic lab=vss}
T {matches Mswing_diode} 2260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 500 0 0 {name=Mreference L=0.15 W=1.125 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l134 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l135 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2220 500 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {an eighth of the delay stage diode load (9/0.15) at an eighth of its tail current} 2260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=Mreference_cross L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l139 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2220 700 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {an eighth of the delay stage cross device, its gate high as on the low side of a delay stage; holds the reference at the low level of a delay stage output} 2260 680 0 0 0.2 0.2 {}
T {AMPLIFIER} 2600 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=Mamp_tail L=2 W=0.5 nf=1 mult=15 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l142 sig_type=std_logic lab=bias}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l143 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {15 bias units, 11 to 13 uA with 0.3 V across it. At 45 units the loop settled a little faster, but the mirror diode sat higher against load_gate, so the replica fell 3 mV at code 32 and 10 mV at code 57 (ss), stage 0 ran 0.5 % slow and the high codes lost 0.06 UI of deskew} 2660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 100 0 0 {name=Mamp_in1 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l145 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l146 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l147 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l148 sig_type=std_logic lab=amp_tail}
T {PMOS pair, so the load gate can go down to 0.1 V; the replica on the mirror side makes the loop negative. LVT and wide, because the inputs sit only 0.85 to 0.95 V under vdd: a standard PMOS (threshold 0.95 to 1.05 V at tt and ff) ran in weak inversion at 0.05 to 0.8 uA and crushed the tail, so the load gate crept up at 0.1 mV/ns after a supply ramp. Here 0.55 to 0.63 V carries the tail and leaves it 0.3 V} 2660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 100 0 0 {name=Mamp_in2 L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 70 0 0 {name=l149 sig_type=std_logic lab=amp_tail}
C {devices/lab_pin.sym} 2880 100 0 0 {name=l150 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2920 130 0 0 {name=l151 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l152 sig_type=std_logic lab=amp_tail}
T {matches Mamp_in1} 2960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 300 0 0 {name=Mamp_load1 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l153 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l154 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l156 sig_type=std_logic lab=vss}
T {mirror load, LVT, long and wide: the diode sits near 0.55 V, close to the load gate, so the mirror error from the unequal drains stays under 3 % at code 32 and the replica within 6 mV of the reference. Wider turns the mirror pole into ringing on code steps; narrower raises the floor of the load gate at code 63} 2660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 300 0 0 {name=Mamp_load2 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 0 0 {name=l157 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l158 sig_type=std_logic lab=amp_mirror}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l160 sig_type=std_logic lab=vss}
T {matches Mamp_load1} 2960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 100 0 0 {name=Chold model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 70 0 0 {name=l161 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 3200 130 0 0 {name=l163 sig_type=std_logic lab=vss}
T {MIM, about 250 fF: the dominant pole of the loop. The loop has to keep up with the ring's own pull into lock (a time constant near 5 ns at mid codes), or the locked phase overshoots and creeps after a code step; at 500 fF load_gate took 15 to 35 ns. A quarter of 500 fF (8/8) gained nothing more, and an earlier, starved amplifier rang on 150 fF. At 250 fF the high lock edge at ss comes out 2 MHz lower (424.0 MHz) than at 500 fF. Returned to vss, so a fast supply rise leaves the load gate low and the loads on until the amplifier charges it} 3260 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 700 0 0 {name=Cwload_gate value=3f m=1}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l165 sig_type=std_logic lab=load_gate}
C {devices/lab_pin.sym} 2600 730 0 0 {name=l166 sig_type=std_logic lab=vss}
T {estimated wire load} 2630 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 700 0 0 {name=Cwreplica value=1f m=1}
C {devices/lab_pin.sym} 2800 670 0 0 {name=l167 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 2800 730 0 0 {name=l168 sig_type=std_logic lab=vss}
T {estimated wire load} 2830 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 700 0 0 {name=Cwreference value=1f m=1}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l169 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l170 sig_type=std_logic lab=vss}
T {estimated wire load} 3030 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3200 700 0 0 {name=Cwcommon value=1f m=1}
C {devices/lab_pin.sym} 3200 670 0 0 {name=l171 sig_type=std_logic lab=common}
C {devices/lab_pin.sym} 3200 730 0 0 {name=l172 sig_type=std_logic lab=vss}
T {estimated wire load} 3230 690 0 0 0.2 0.2 {}

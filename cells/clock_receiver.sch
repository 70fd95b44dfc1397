v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -360 -680 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -360 -640 0 0 {name=p2 lab=vref}
C {devices/opin.sym} -440 -600 0 0 {name=p3 lab=inject_p}
C {devices/opin.sym} -440 -560 0 0 {name=p4 lab=inject_n}
C {devices/iopin.sym} -360 -520 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -360 -480 0 0 {name=p6 lab=vss}
T {inject_p comes from a mirror comparator with the pad on its diode side, and inject_n from the
complement, a comparator with the pad on its output side, each through its own chain. A second
comparator on the complement put its whole delay between the two bus lines, up to 110 ps, so they
sat high together after one pad edge and low together after the other. Stage 0 of every ring took its
rising and falling crossings 18 ps apart at typical from that alone. The complement falls about 25 ps
sooner than compare_p rises, and a narrow MP1N takes that back.} -400 -900 0 0 0.3 0.3 {}

T {LOCAL BIAS} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 0 0 {name=RB W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -630 0 1 {name=lRB_p lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=lRB_m lab=bias}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lRB_b lab=vss}
T {0.35 x 10: 11 kohm, about 80 uA
into MB at typical} 20 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MB W=2 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMB_d lab=bias}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMB_g lab=bias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMB_s lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMB_b lab=vss}
T {2 (2 x 1): reference
diode for both tails} 30 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -200 0 0 {name=Cwbias m=1 value=5f}
C {devices/lab_pin.sym} 0 -230 0 0 {name=lCwbias_p lab=bias}
C {devices/lab_pin.sym} 0 -170 0 0 {name=lCwbias_m lab=vss}
T {estimated wire load} 20 -190 0 0 0.2 0.2 {}

T {COMPARATOR IN PHASE} 300 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=MLA1 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 1 {name=lMLA1_s lab=vdd}
C {devices/lab_pin.sym} 280 -640 0 0 {name=lMLA1_g lab=mirror_p}
C {devices/lab_pin.sym} 320 -610 0 1 {name=lMLA1_d lab=mirror_p}
C {devices/lab_pin.sym} 320 -640 0 1 {name=lMLA1_b lab=vdd}
T {2 (2 x 1): small mirror node, so both
pad edges reach compare_p equally fast} 330 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -640 0 0 {name=MLA2 W=2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -670 0 1 {name=lMLA2_s lab=vdd}
C {devices/lab_pin.sym} 530 -640 0 0 {name=lMLA2_g lab=mirror_p}
C {devices/lab_pin.sym} 570 -610 0 1 {name=lMLA2_d lab=compare_p}
C {devices/lab_pin.sym} 570 -640 0 1 {name=lMLA2_b lab=vdd}
T {2 (2 x 1): as MLA1} 580 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -500 0 0 {name=MIA1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -530 0 1 {name=lMIA1_d lab=mirror_p}
C {devices/lab_pin.sym} 280 -500 0 0 {name=lMIA1_g lab=pad}
C {devices/lab_pin.sym} 320 -470 0 1 {name=lMIA1_s lab=tail_p}
C {devices/lab_pin.sym} 320 -500 0 1 {name=lMIA1_b lab=vss}
T {8 (2 x 4): wide pair on a small mirror, so
compare_p follows a falling pad within 15 ps
of a rising one at typical} 330 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -500 0 0 {name=MIA2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -530 0 1 {name=lMIA2_d lab=compare_p}
C {devices/lab_pin.sym} 530 -500 0 0 {name=lMIA2_g lab=vref}
C {devices/lab_pin.sym} 570 -470 0 1 {name=lMIA2_s lab=tail_p}
C {devices/lab_pin.sym} 570 -500 0 1 {name=lMIA2_b lab=vss}
T {8 (2 x 4): as MIA1} 580 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -380 0 0 {name=MTA W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 -410 0 1 {name=lMTA_d lab=tail_p}
C {devices/lab_pin.sym} 410 -380 0 0 {name=lMTA_g lab=bias}
C {devices/lab_pin.sym} 450 -350 0 1 {name=lMTA_s lab=vss}
C {devices/lab_pin.sym} 450 -380 0 1 {name=lMTA_b lab=vss}
T {8 (2 x 4): four times MB, about 230 uA
at typical with tail_p near 0.18 V} 460 -340 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 -500 0 0 {name=Cwcompare_p m=1 value=1f}
C {devices/lab_pin.sym} 700 -530 0 0 {name=lCwcompare_p_p lab=compare_p}
C {devices/lab_pin.sym} 700 -470 0 0 {name=lCwcompare_p_m lab=vss}
T {estimated wire load} 720 -490 0 0 0.2 0.2 {}

T {COMPLEMENT OF THE PAD} 300 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=MLB1 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 1 {name=lMLB1_s lab=vdd}
C {devices/lab_pin.sym} 280 -140 0 0 {name=lMLB1_g lab=mirror_b}
C {devices/lab_pin.sym} 320 -110 0 1 {name=lMLB1_d lab=mirror_b}
C {devices/lab_pin.sym} 320 -140 0 1 {name=lMLB1_b lab=vdd}
T {8 (2 x 4): four times MLA1. The complement
rises through this mirror and falls through MIB2;
the wide mirror brings the slow rise within
0.2 % of the period of the fall at every corner
(2 gave 0.8 %, 4 gave 0.4 % at the bus)} 330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -140 0 0 {name=MLB2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -170 0 1 {name=lMLB2_s lab=vdd}
C {devices/lab_pin.sym} 530 -140 0 0 {name=lMLB2_g lab=mirror_b}
C {devices/lab_pin.sym} 570 -110 0 1 {name=lMLB2_d lab=complement}
C {devices/lab_pin.sym} 570 -140 0 1 {name=lMLB2_b lab=vdd}
T {8 (2 x 4): as MLB1} 580 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIB1 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMIB1_d lab=mirror_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMIB1_g lab=vref}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMIB1_s lab=tail_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMIB1_b lab=vss}
T {8 (2 x 4): as MIA1} 330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MIB2 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=lMIB2_d lab=complement}
C {devices/lab_pin.sym} 530 0 0 0 {name=lMIB2_g lab=pad}
C {devices/lab_pin.sym} 570 30 0 1 {name=lMIB2_s lab=tail_n}
C {devices/lab_pin.sym} 570 0 0 1 {name=lMIB2_b lab=vss}
T {8 (2 x 4): as MIA1, the pad on the output side} 580 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 120 0 0 {name=MTB W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 450 90 0 1 {name=lMTB_d lab=tail_n}
C {devices/lab_pin.sym} 410 120 0 0 {name=lMTB_g lab=bias}
C {devices/lab_pin.sym} 450 150 0 1 {name=lMTB_s lab=vss}
C {devices/lab_pin.sym} 450 120 0 1 {name=lMTB_b lab=vss}
T {8 (2 x 4): as MTA} 460 160 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 0 0 0 {name=Cwcomplement m=1 value=1f}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lCwcomplement_p lab=complement}
C {devices/lab_pin.sym} 700 30 0 0 {name=lCwcomplement_m lab=vss}
T {estimated wire load} 720 10 0 0 0.2 0.2 {}

T {CHAIN IN PHASE} 1000 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -640 0 0 {name=MP1P W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=lMP1P_s lab=vdd}
C {devices/lab_pin.sym} 980 -640 0 0 {name=lMP1P_g lab=compare_p}
C {devices/lab_pin.sym} 1020 -610 0 1 {name=lMP1P_d lab=stage1_p}
C {devices/lab_pin.sym} 1020 -640 0 1 {name=lMP1P_b lab=vdd}
T {1: light load on
the comparator} 1030 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MN1P W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lMN1P_d lab=stage1_p}
C {devices/lab_pin.sym} 980 -500 0 0 {name=lMN1P_g lab=compare_p}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lMN1P_s lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=lMN1P_b lab=vss}
T {0.5: as MP1P} 1030 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -640 0 0 {name=MP2P W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=lMP2P_s lab=vdd}
C {devices/lab_pin.sym} 1230 -640 0 0 {name=lMP2P_g lab=stage1_p}
C {devices/lab_pin.sym} 1270 -610 0 1 {name=lMP2P_d lab=stage2_p}
C {devices/lab_pin.sym} 1270 -640 0 1 {name=lMP2P_b lab=vdd}
T {3: fanout 3} 1280 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -500 0 0 {name=MN2P W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -530 0 1 {name=lMN2P_d lab=stage2_p}
C {devices/lab_pin.sym} 1230 -500 0 0 {name=lMN2P_g lab=stage1_p}
C {devices/lab_pin.sym} 1270 -470 0 1 {name=lMN2P_s lab=vss}
C {devices/lab_pin.sym} 1270 -500 0 1 {name=lMN2P_b lab=vss}
T {1.5: half of MP2P} 1280 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -640 0 0 {name=MP3P W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=lMP3P_s lab=vdd}
C {devices/lab_pin.sym} 1480 -640 0 0 {name=lMP3P_g lab=stage2_p}
C {devices/lab_pin.sym} 1520 -610 0 1 {name=lMP3P_d lab=stage3_p}
C {devices/lab_pin.sym} 1520 -640 0 1 {name=lMP3P_b lab=vdd}
T {12 (2 x 6): fanout 4} 1530 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -500 0 0 {name=MN3P W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=lMN3P_d lab=stage3_p}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=lMN3P_g lab=stage2_p}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=lMN3P_s lab=vss}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=lMN3P_b lab=vss}
T {6 (2 x 3): fanout 4} 1530 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -640 0 0 {name=MP4P W=40 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -670 0 1 {name=lMP4P_s lab=vdd}
C {devices/lab_pin.sym} 1730 -640 0 0 {name=lMP4P_g lab=stage3_p}
C {devices/lab_pin.sym} 1770 -610 0 1 {name=lMP4P_d lab=inject_p}
C {devices/lab_pin.sym} 1770 -640 0 1 {name=lMP4P_b lab=vdd}
T {40 (4 x 10): as MN4P} 1780 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -500 0 0 {name=MN4P W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -530 0 1 {name=lMN4P_d lab=inject_p}
C {devices/lab_pin.sym} 1730 -500 0 0 {name=lMN4P_g lab=stage3_p}
C {devices/lab_pin.sym} 1770 -470 0 1 {name=lMN4P_s lab=vss}
C {devices/lab_pin.sym} 1770 -500 0 1 {name=lMN4P_b lab=vss}
T {20 (4 x 5): 280 fF of bus line
with 70 ps edges at its far end} 1780 -460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 -340 0 0 {name=Cwstage1_p m=1 value=1f}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=lCwstage1_p_p lab=stage1_p}
C {devices/lab_pin.sym} 1000 -310 0 0 {name=lCwstage1_p_m lab=vss}
T {estimated wire load} 1020 -330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 -340 0 0 {name=Cwstage2_p m=1 value=2f}
C {devices/lab_pin.sym} 1250 -370 0 0 {name=lCwstage2_p_p lab=stage2_p}
C {devices/lab_pin.sym} 1250 -310 0 0 {name=lCwstage2_p_m lab=vss}
T {estimated wire load} 1270 -330 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 -340 0 0 {name=Cwstage3_p m=1 value=3f}
C {devices/lab_pin.sym} 1500 -370 0 0 {name=lCwstage3_p_p lab=stage3_p}
C {devices/lab_pin.sym} 1500 -310 0 0 {name=lCwstage3_p_m lab=vss}
T {estimated wire load} 1520 -330 0 0 0.2 0.2 {}

T {CHAIN IN ANTIPHASE} 1000 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 0 {name=MP1N W=0.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=lMP1N_s lab=vdd}
C {devices/lab_pin.sym} 980 -140 0 0 {name=lMP1N_g lab=complement}
C {devices/lab_pin.sym} 1020 -110 0 1 {name=lMP1N_d lab=stage1_n}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=lMP1N_b lab=vdd}
T {0.75: slows the rise of stage1_n, so that
inject_n falls with inject_p's rise. 1 left it
27 ps early at typical, and 0.7 put the bus
duty at -0.57 % at ff (fixed-band runs)} 1030 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1N W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=lMN1N_d lab=stage1_n}
C {devices/lab_pin.sym} 980 0 0 0 {name=lMN1N_g lab=complement}
C {devices/lab_pin.sym} 1020 30 0 1 {name=lMN1N_s lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=lMN1N_b lab=vss}
T {0.5: as MN1P} 1030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -140 0 0 {name=MP2N W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -170 0 1 {name=lMP2N_s lab=vdd}
C {devices/lab_pin.sym} 1230 -140 0 0 {name=lMP2N_g lab=stage1_n}
C {devices/lab_pin.sym} 1270 -110 0 1 {name=lMP2N_d lab=stage2_n}
C {devices/lab_pin.sym} 1270 -140 0 1 {name=lMP2N_b lab=vdd}
T {3: as MP2P} 1280 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=MN2N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=lMN2N_d lab=stage2_n}
C {devices/lab_pin.sym} 1230 0 0 0 {name=lMN2N_g lab=stage1_n}
C {devices/lab_pin.sym} 1270 30 0 1 {name=lMN2N_s lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=lMN2N_b lab=vss}
T {1.5: as MN2P} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -140 0 0 {name=MP3N W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=lMP3N_s lab=vdd}
C {devices/lab_pin.sym} 1480 -140 0 0 {name=lMP3N_g lab=stage2_n}
C {devices/lab_pin.sym} 1520 -110 0 1 {name=lMP3N_d lab=stage3_n}
C {devices/lab_pin.sym} 1520 -140 0 1 {name=lMP3N_b lab=vdd}
T {12 (2 x 6): as MP3P} 1530 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3N W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=lMN3N_d lab=stage3_n}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lMN3N_g lab=stage2_n}
C {devices/lab_pin.sym} 1520 30 0 1 {name=lMN3N_s lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=lMN3N_b lab=vss}
T {6 (2 x 3): as MN3P} 1530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -140 0 0 {name=MP4N W=40 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -170 0 1 {name=lMP4N_s lab=vdd}
C {devices/lab_pin.sym} 1730 -140 0 0 {name=lMP4N_g lab=stage3_n}
C {devices/lab_pin.sym} 1770 -110 0 1 {name=lMP4N_d lab=inject_n}
C {devices/lab_pin.sym} 1770 -140 0 1 {name=lMP4N_b lab=vdd}
T {40 (4 x 10): as MP4P} 1780 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=MN4N W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=lMN4N_d lab=inject_n}
C {devices/lab_pin.sym} 1730 0 0 0 {name=lMN4N_g lab=stage3_n}
C {devices/lab_pin.sym} 1770 30 0 1 {name=lMN4N_s lab=vss}
C {devices/lab_pin.sym} 1770 0 0 1 {name=lMN4N_b lab=vss}
T {20 (4 x 5): as MN4P} 1780 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 160 0 0 {name=Cwstage1_n m=1 value=1f}
C {devices/lab_pin.sym} 1000 130 0 0 {name=lCwstage1_n_p lab=stage1_n}
C {devices/lab_pin.sym} 1000 190 0 0 {name=lCwstage1_n_m lab=vss}
T {estimated wire load} 1020 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 160 0 0 {name=Cwstage2_n m=1 value=2f}
C {devices/lab_pin.sym} 1250 130 0 0 {name=lCwstage2_n_p lab=stage2_n}
C {devices/lab_pin.sym} 1250 190 0 0 {name=lCwstage2_n_m lab=vss}
T {estimated wire load} 1270 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 160 0 0 {name=Cwstage3_n m=1 value=3f}
C {devices/lab_pin.sym} 1500 130 0 0 {name=lCwstage3_n_p lab=stage3_n}
C {devices/lab_pin.sym} 1500 190 0 0 {name=lCwstage3_n_m lab=vss}
T {estimated wire load} 1520 170 0 0 0.2 0.2 {}

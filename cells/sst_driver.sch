v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -760 0 0 0.4 0.4 {}
C {devices/ipin.sym} -360 -680 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -360 -640 0 0 {name=p2 lab=pad}
C {devices/iopin.sym} -360 -600 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -360 -560 0 0 {name=p4 lab=vss}
T {The output impedance is R1, MN4 or MP4 and the series resistor of pad_esd, 50 ohm together at typical.} -400 -880 0 0 0.3 0.3 {}

T {PRE-DRIVER} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lMP1_s lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lMP1_g lab=in}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lMP1_d lab=in_b}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lMP1_b lab=vdd}
T {2: twice MN1 for
equal edges} 30 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMN1_d lab=in_b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMN1_g lab=in}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMN1_s lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMN1_b lab=vss}
T {1: keeps the load
on the mux4 near 5 fF} 30 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -200 0 0 {name=Cwin_b m=1 value=1f}
C {devices/lab_pin.sym} 0 -230 0 0 {name=lCwin_b_p lab=in_b}
C {devices/lab_pin.sym} 0 -170 0 0 {name=lCwin_b_m lab=vss}
T {estimated wire load} 20 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MP2 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 1 {name=lMP2_s lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=lMP2_g lab=in_b}
C {devices/lab_pin.sym} 270 -570 0 1 {name=lMP2_d lab=in_buffered}
C {devices/lab_pin.sym} 270 -600 0 1 {name=lMP2_b lab=vdd}
T {8: fanout 4} 280 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=MN2 W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 1 {name=lMN2_d lab=in_buffered}
C {devices/lab_pin.sym} 230 -400 0 0 {name=lMN2_g lab=in_b}
C {devices/lab_pin.sym} 270 -370 0 1 {name=lMN2_s lab=vss}
C {devices/lab_pin.sym} 270 -400 0 1 {name=lMN2_b lab=vss}
T {3: fanout 4, weaker than MP2
to delay the falling pad} 280 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 -200 0 0 {name=Cwin_buffered m=1 value=2f}
C {devices/lab_pin.sym} 250 -230 0 0 {name=lCwin_buffered_p lab=in_buffered}
C {devices/lab_pin.sym} 250 -170 0 0 {name=lCwin_buffered_m lab=vss}
T {estimated wire load} 270 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP3 W=56 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=lMP3_s lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=lMP3_g lab=in_buffered}
C {devices/lab_pin.sym} 520 -570 0 1 {name=lMP3_d lab=gate_drive}
C {devices/lab_pin.sym} 520 -600 0 1 {name=lMP3_b lab=vdd}
T {56: drives 360 um of PMOS gate,
sized so both pad edges leave
within 5 ps of each other} 530 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN3 W=14 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=lMN3_d lab=gate_drive}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lMN3_g lab=in_buffered}
C {devices/lab_pin.sym} 520 -370 0 1 {name=lMN3_s lab=vss}
C {devices/lab_pin.sym} 520 -400 0 1 {name=lMN3_b lab=vss}
T {14: drives MN4 and the
miller charge of MP4} 530 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -200 0 0 {name=Cwgate_drive m=1 value=10f}
C {devices/lab_pin.sym} 500 -230 0 0 {name=lCwgate_drive_p lab=gate_drive}
C {devices/lab_pin.sym} 500 -170 0 0 {name=lCwgate_drive_m lab=vss}
T {estimated wire load} 520 -190 0 0 0.2 0.2 {}

T {FINAL STAGE} 750 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -600 0 0 {name=MP4 W=360 L=0.15 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -630 0 1 {name=lMP4_s lab=vdd}
C {devices/lab_pin.sym} 730 -600 0 0 {name=lMP4_g lab=gate_drive}
C {devices/lab_pin.sym} 770 -570 0 1 {name=lMP4_d lab=drain}
C {devices/lab_pin.sym} 770 -600 0 1 {name=lMP4_b lab=vdd}
T {360 (36 x 10): 11 ohm at mid
swing, as MN4, with 4 times
its width for the hole mobility} 780 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -400 0 0 {name=MN4 W=90 L=0.15 nf=18 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -430 0 1 {name=lMN4_d lab=drain}
C {devices/lab_pin.sym} 730 -400 0 0 {name=lMN4_g lab=gate_drive}
C {devices/lab_pin.sym} 770 -370 0 1 {name=lMN4_s lab=vss}
C {devices/lab_pin.sym} 770 -400 0 1 {name=lMN4_b lab=vss}
T {90 (18 x 5): 11 ohm at mid swing,
a fifth of the 50 so that the poly,
which spreads less, sets the match} 780 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -200 0 0 {name=Cwdrain m=1 value=15f}
C {devices/lab_pin.sym} 750 -230 0 0 {name=lCwdrain_p lab=drain}
C {devices/lab_pin.sym} 750 -170 0 0 {name=lCwdrain_m lab=vss}
T {estimated wire load} 770 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=R1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=8}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=lR1_p lab=drain}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=lR1_m lab=pad}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=lR1_b lab=vss}
T {8 x (5.73 x 0.5): 12.6 ohm. Each unit is 101 ohm,
59 of it in the two heads. The heads have no
temperature coefficient and the smallest corner
spread, so the body is kept at its shortest} 1120 -460 0 0 0.2 0.2 {}

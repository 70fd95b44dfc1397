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
T {The output impedance is the leg transistor, its leg resistor and the 25 ohm series resistor of pad_esd,
50 ohm together at typical. The poly of both resistors spreads by 12 to 15 % with the kit's res corners, which
come with ss and ff, so the transistors are kept to a small share, and the NMOS, whose resistance at 105 C is
half as large again as at 25 C, to the smallest.} -400 -940 0 0 0.3 0.3 {}

T {PRE-DRIVER} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lMP1_s lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lMP1_g lab=in}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lMP1_d lab=in_b}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lMP1_b lab=vdd}
T {3: twice MN1 for
equal edges} 30 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=lMN1_d lab=in_b}
C {devices/lab_pin.sym} -20 -400 0 0 {name=lMN1_g lab=in}
C {devices/lab_pin.sym} 20 -370 0 1 {name=lMN1_s lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=lMN1_b lab=vss}
T {1.5: about 7 fF on the mux4.
At 1 um the pad skew moves by
20 ps over the corners} 30 -380 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 -200 0 0 {name=Cwin_b m=1 value=1f}
C {devices/lab_pin.sym} 0 -230 0 0 {name=lCwin_b_p lab=in_b}
C {devices/lab_pin.sym} 0 -170 0 0 {name=lCwin_b_m lab=vss}
T {estimated wire load} 20 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=MP2 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 1 {name=lMP2_s lab=vdd}
C {devices/lab_pin.sym} 230 -600 0 0 {name=lMP2_g lab=in_b}
C {devices/lab_pin.sym} 270 -570 0 1 {name=lMP2_d lab=in_buffered}
C {devices/lab_pin.sym} 270 -600 0 1 {name=lMP2_b lab=vdd}
T {16: fanout 5. A first stage with a larger
fanout skews the pad edges one way when
hot and the other way when cold} 280 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -400 0 0 {name=MN2 W=5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -430 0 1 {name=lMN2_d lab=in_buffered}
C {devices/lab_pin.sym} 230 -400 0 0 {name=lMN2_g lab=in_b}
C {devices/lab_pin.sym} 270 -370 0 1 {name=lMN2_s lab=vss}
C {devices/lab_pin.sym} 270 -400 0 1 {name=lMN2_b lab=vss}
T {5: weaker than MP2 to
delay the falling pad} 280 -360 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 -200 0 0 {name=Cwin_buffered m=1 value=3f}
C {devices/lab_pin.sym} 250 -230 0 0 {name=lCwin_buffered_p lab=in_buffered}
C {devices/lab_pin.sym} 250 -170 0 0 {name=lCwin_buffered_m lab=vss}
T {estimated wire load} 270 -190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=MP3 W=150 L=0.15 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 1 {name=lMP3_s lab=vdd}
C {devices/lab_pin.sym} 480 -600 0 0 {name=lMP3_g lab=in_buffered}
C {devices/lab_pin.sym} 520 -570 0 1 {name=lMP3_d lab=gate_drive}
C {devices/lab_pin.sym} 520 -600 0 1 {name=lMP3_b lab=vdd}
T {150: drives 810 um of final gate,
fanout 5} 530 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=MN3 W=43 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -430 0 1 {name=lMN3_d lab=gate_drive}
C {devices/lab_pin.sym} 480 -400 0 0 {name=lMN3_g lab=in_buffered}
C {devices/lab_pin.sym} 520 -370 0 1 {name=lMN3_s lab=vss}
C {devices/lab_pin.sym} 520 -400 0 1 {name=lMN3_b lab=vss}
T {43: sets the rising pad delay
equal to the falling one. The pad
rises only once MP4 is fully on,
but falls as soon as MN4 conducts} 530 -380 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -200 0 0 {name=Cwgate_drive m=1 value=15f}
C {devices/lab_pin.sym} 500 -230 0 0 {name=lCwgate_drive_p lab=gate_drive}
C {devices/lab_pin.sym} 500 -170 0 0 {name=lCwgate_drive_m lab=vss}
T {estimated wire load, gate strap
along both final devices} 520 -190 0 0 0.2 0.2 {}

T {PULL-UP LEG} 750 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -600 0 0 {name=MP4 W=360 L=0.15 nf=36 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -630 0 1 {name=lMP4_s lab=vdd}
C {devices/lab_pin.sym} 730 -600 0 0 {name=lMP4_g lab=gate_drive}
C {devices/lab_pin.sym} 770 -570 0 1 {name=lMP4_d lab=drain_up}
C {devices/lab_pin.sym} 770 -600 0 1 {name=lMP4_b lab=vdd}
T {360 (36 x 10): 13 ohm. Its spread is close
to the poly's, so each ohm moved from it into
Rup widens the window by only 0.07 ohm} 780 -700 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -480 0 0 {name=Cwdrain_up m=1 value=10f}
C {devices/lab_pin.sym} 750 -510 0 0 {name=lCwdrain_up_p lab=drain_up}
C {devices/lab_pin.sym} 750 -450 0 0 {name=lCwdrain_up_m lab=vss}
T {estimated wire load} 770 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -600 0 0 {name=Rup W=0.35 L=0.5 model=res_high_po spiceprefix=X mult=126}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=lRup_p lab=drain_up}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=lRup_m lab=pad}
C {devices/lab_pin.sym} 1080 -600 0 0 {name=lRup_b lab=vss}
T {126 x (0.35 x 0.5): 11.6 ohm. The narrowest unit
tracks the poly width that also sets the channel
length: at ss it is 2 % lower than a wide one.
The shortest keeps the heads, which have no
temperature coefficient, at half the value} 1120 -700 0 0 0.2 0.2 {}

T {PULL-DOWN LEG} 750 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -300 0 0 {name=MN4 W=450 L=0.15 nf=45 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -330 0 1 {name=lMN4_d lab=drain_down}
C {devices/lab_pin.sym} 730 -300 0 0 {name=lMN4_g lab=gate_drive}
C {devices/lab_pin.sym} 770 -270 0 1 {name=lMN4_s lab=vss}
C {devices/lab_pin.sym} 770 -300 0 1 {name=lMN4_b lab=vss}
T {450 (45 x 10), low threshold: 2 ohm. It goes
from 0.75 to 1.4 times its typical value between
ff_n40C_1v89 and ss_105C_1v71. The low threshold
spreads less than nfet_01v8 and leaves more
margin at three quarters of the width} 780 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 -160 0 0 {name=Cwdrain_down m=1 value=10f}
C {devices/lab_pin.sym} 750 -190 0 0 {name=lCwdrain_down_p lab=drain_down}
C {devices/lab_pin.sym} 750 -130 0 0 {name=lCwdrain_down_m lab=vss}
T {estimated wire load} 770 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=Rdown W=0.35 L=0.5 model=res_high_po spiceprefix=X mult=65}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=lRdown_p lab=drain_down}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=lRdown_m lab=pad}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lRdown_b lab=vss}
T {65 x (0.35 x 0.5): 22.5 ohm, units as Rup.
The count is centred between the ss and ff
corners rather than on 50 ohm at tt} 1120 -260 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -400 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -680 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -360 -640 0 0 {name=p2 lab=core}
C {devices/iopin.sym} -360 -600 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -360 -560 0 0 {name=p4 lab=vss}

T {ESD DIODES} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/diode.sym} 0 -600 0 0 {name=D1 model=diode_pd2nw_05v5 area=120 perim="246 rs_int=0" spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=lD1_c lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=lD1_a lab=pad}
T {120 um2 (three 1 x 40 um stripes): 85 fF at mid
supply. rs_int=0 is passed because the series
resistance of this model makes ngspice's transient
stop with a timestep too small. The kit's own ESD
variant also sets it to 0} 30 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -400 0 0 {name=D2 model=diode_pw2nd_05v5 area=86 perim=0 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=lD2_c lab=pad}
C {devices/lab_pin.sym} 0 -370 0 1 {name=lD2_a lab=vss}
T {Two 1 x 40 um stripes (80 um2, 164 um of edge):
81 fF at mid supply. The edge is entered as 6 um2
of extra area with perim=0 because the sidewall
charge of this model (php=0.2) stops ngspice's
transient once the pad undershoots by 0.1 V.
The capacitance is unchanged} 30 -360 0 0 0.2 0.2 {}

T {PAD} 600 -760 0 0 0.4 0.4 {}
C {devices/capa.sym} 600 -600 0 0 {name=Cwpad m=1 value=27f}
C {devices/lab_pin.sym} 600 -630 0 0 {name=lCwpad_p lab=pad}
C {devices/lab_pin.sym} 600 -570 0 0 {name=lCwpad_m lab=vss}
T {estimated wire load: a 50 um metal5 pad
(24 fF) and its via stack and strap} 620 -590 0 0 0.2 0.2 {}

T {SERIES RESISTOR} 600 -460 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 600 -360 0 0 {name=R1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 600 -390 0 1 {name=lR1_p lab=pad}
C {devices/lab_pin.sym} 600 -330 0 1 {name=lR1_m lab=core}
C {devices/lab_pin.sym} 580 -360 0 0 {name=lR1_b lab=vss}
T {4 x (5.73 x 0.5): 25 ohm with heads. It is part of
the 50 ohm of the driver, and with the clock
receiver it adds 0.3 ps to the 11 ps of the pad} 620 -320 0 0 0.2 0.2 {}

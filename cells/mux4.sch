v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -720 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -640 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -560 -600 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -560 -560 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -560 -520 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -560 -480 0 0 {name=p5 lab=ck0}
C {devices/ipin.sym} -560 -440 0 0 {name=p6 lab=ck90}
C {devices/ipin.sym} -560 -400 0 0 {name=p7 lab=ck180}
C {devices/ipin.sym} -560 -360 0 0 {name=p8 lab=ck270}
C {devices/opin.sym} -480 -320 0 0 {name=p9 lab=out}
C {devices/iopin.sym} -560 -280 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -560 -240 0 0 {name=p11 lab=vss}
T {Window k is d_k AND ck_k AND ck_(k+270). ck_k sits at the top of each NAND3 stack because its rise opens the window
while the lower nodes are already discharged, so every window starts through the same device in the same state.} -600 -840 0 0 0.3 0.3 {}

T {WINDOW 0 NAND3} 0 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=lMP0a_s lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=lMP0a_g lab=ck0}
C {devices/lab_pin.sym} 20 -570 0 1 {name=lMP0a_d lab=window0_b}
C {devices/lab_pin.sym} 20 -600 0 1 {name=lMP0a_b lab=vdd}
T {1.3: as MP0b, so every
phase sees the same load} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MP0b W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=lMP0b_s lab=vdd}
C {devices/lab_pin.sym} 180 -600 0 0 {name=lMP0b_g lab=ck270}
C {devices/lab_pin.sym} 220 -570 0 1 {name=lMP0b_d lab=window0_b}
C {devices/lab_pin.sym} 220 -600 0 1 {name=lMP0b_b lab=vdd}
T {1.3: ends the window, set
with the NAND4 for equal
rise and fall} 230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP0c W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 1 {name=lMP0c_s lab=vdd}
C {devices/lab_pin.sym} 380 -600 0 0 {name=lMP0c_g lab=d0}
C {devices/lab_pin.sym} 420 -570 0 1 {name=lMP0c_d lab=window0_b}
C {devices/lab_pin.sym} 420 -600 0 1 {name=lMP0c_b lab=vdd}
T {1.3: as the clock PMOS} 430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MN0a W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=lMN0a_d lab=window0_b}
C {devices/lab_pin.sym} 580 -400 0 0 {name=lMN0a_g lab=ck0}
C {devices/lab_pin.sym} 620 -370 0 1 {name=lMN0a_s lab=stack0_upper}
C {devices/lab_pin.sym} 620 -400 0 1 {name=lMN0a_b lab=vss}
T {1.2: a stack of three
against one 1.3 PMOS} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN0b W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=lMN0b_d lab=stack0_upper}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMN0b_g lab=ck270}
C {devices/lab_pin.sym} 620 -270 0 1 {name=lMN0b_s lab=stack0_lower}
C {devices/lab_pin.sym} 620 -300 0 1 {name=lMN0b_b lab=vss}
T {1.2: same stack} 640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN0c W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=lMN0c_d lab=stack0_lower}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMN0c_g lab=d0}
C {devices/lab_pin.sym} 620 -170 0 1 {name=lMN0c_s lab=vss}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lMN0c_b lab=vss}
T {1.2: same stack, data
settles 1 ns before use} 640 -220 0 0 0.2 0.2 {}

T {WINDOW 1 NAND3} 1000 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MP1a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=lMP1a_s lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=lMP1a_g lab=ck90}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=lMP1a_d lab=window1_b}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=lMP1a_b lab=vdd}
T {1.3: as MP0a} 1030 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=MP1b W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=lMP1b_s lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=lMP1b_g lab=ck0}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=lMP1b_d lab=window1_b}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=lMP1b_b lab=vdd}
T {1.3: as MP0b} 1230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MP1c W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=lMP1c_s lab=vdd}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=lMP1c_g lab=d1}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=lMP1c_d lab=window1_b}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=lMP1c_b lab=vdd}
T {1.3: as MP0c} 1430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MN1a W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=lMN1a_d lab=window1_b}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=lMN1a_g lab=ck90}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=lMN1a_s lab=stack1_upper}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=lMN1a_b lab=vss}
T {1.2: as MN0a} 1640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MN1b W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=lMN1b_d lab=stack1_upper}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=lMN1b_g lab=ck0}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=lMN1b_s lab=stack1_lower}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=lMN1b_b lab=vss}
T {1.2: as MN0b} 1640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN1c W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=lMN1c_d lab=stack1_lower}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=lMN1c_g lab=d1}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=lMN1c_s lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=lMN1c_b lab=vss}
T {1.2: as MN0c} 1640 -220 0 0 0.2 0.2 {}

T {WINDOW 2 NAND3} 2000 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -600 0 0 {name=MP2a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -630 0 1 {name=lMP2a_s lab=vdd}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=lMP2a_g lab=ck180}
C {devices/lab_pin.sym} 2020 -570 0 1 {name=lMP2a_d lab=window2_b}
C {devices/lab_pin.sym} 2020 -600 0 1 {name=lMP2a_b lab=vdd}
T {1.3: as MP0a} 2030 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MP2b W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=lMP2b_s lab=vdd}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=lMP2b_g lab=ck90}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=lMP2b_d lab=window2_b}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=lMP2b_b lab=vdd}
T {1.3: as MP0b} 2230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MP2c W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=lMP2c_s lab=vdd}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=lMP2c_g lab=d2}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=lMP2c_d lab=window2_b}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=lMP2c_b lab=vdd}
T {1.3: as MP0c} 2430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=MN2a W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=lMN2a_d lab=window2_b}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=lMN2a_g lab=ck180}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=lMN2a_s lab=stack2_upper}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=lMN2a_b lab=vss}
T {1.2: as MN0a} 2640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -300 0 0 {name=MN2b W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -330 0 1 {name=lMN2b_d lab=stack2_upper}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=lMN2b_g lab=ck90}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=lMN2b_s lab=stack2_lower}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=lMN2b_b lab=vss}
T {1.2: as MN0b} 2640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=MN2c W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=lMN2c_d lab=stack2_lower}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=lMN2c_g lab=d2}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=lMN2c_s lab=vss}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=lMN2c_b lab=vss}
T {1.2: as MN0c} 2640 -220 0 0 0.2 0.2 {}

T {WINDOW 3 NAND3} 3000 -720 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MP3a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -630 0 1 {name=lMP3a_s lab=vdd}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=lMP3a_g lab=ck270}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=lMP3a_d lab=window3_b}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=lMP3a_b lab=vdd}
T {1.3: as MP0a} 3030 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=MP3b W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -630 0 1 {name=lMP3b_s lab=vdd}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=lMP3b_g lab=ck180}
C {devices/lab_pin.sym} 3220 -570 0 1 {name=lMP3b_d lab=window3_b}
C {devices/lab_pin.sym} 3220 -600 0 1 {name=lMP3b_b lab=vdd}
T {1.3: as MP0b} 3230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -600 0 0 {name=MP3c W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -630 0 1 {name=lMP3c_s lab=vdd}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=lMP3c_g lab=d3}
C {devices/lab_pin.sym} 3420 -570 0 1 {name=lMP3c_d lab=window3_b}
C {devices/lab_pin.sym} 3420 -600 0 1 {name=lMP3c_b lab=vdd}
T {1.3: as MP0c} 3430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -400 0 0 {name=MN3a W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=lMN3a_d lab=window3_b}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=lMN3a_g lab=ck270}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=lMN3a_s lab=stack3_upper}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=lMN3a_b lab=vss}
T {1.2: as MN0a} 3640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -300 0 0 {name=MN3b W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=lMN3b_d lab=stack3_upper}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=lMN3b_g lab=ck180}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=lMN3b_s lab=stack3_lower}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=lMN3b_b lab=vss}
T {1.2: as MN0b} 3640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MN3c W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=lMN3c_d lab=stack3_lower}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=lMN3c_g lab=d3}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=lMN3c_s lab=vss}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=lMN3c_b lab=vss}
T {1.2: as MN0c} 3640 -220 0 0 0.2 0.2 {}

T {WINDOW WIRES} 4000 -720 0 0 0.4 0.4 {}
C {devices/capa.sym} 4000 -600 0 0 {name=Cw0 m=1 value=1f}
C {devices/lab_pin.sym} 4000 -630 0 0 {name=lCw0_p lab=window0_b}
C {devices/lab_pin.sym} 4000 -570 0 0 {name=lCw0_m lab=vss}
C {devices/capa.sym} 4200 -600 0 0 {name=Cw1 m=1 value=1f}
C {devices/lab_pin.sym} 4200 -630 0 0 {name=lCw1_p lab=window1_b}
C {devices/lab_pin.sym} 4200 -570 0 0 {name=lCw1_m lab=vss}
C {devices/capa.sym} 4400 -600 0 0 {name=Cw2 m=1 value=1f}
C {devices/lab_pin.sym} 4400 -630 0 0 {name=lCw2_p lab=window2_b}
C {devices/lab_pin.sym} 4400 -570 0 0 {name=lCw2_m lab=vss}
C {devices/capa.sym} 4600 -600 0 0 {name=Cw3 m=1 value=1f}
C {devices/lab_pin.sym} 4600 -630 0 0 {name=lCw3_p lab=window3_b}
C {devices/lab_pin.sym} 4600 -570 0 0 {name=lCw3_m lab=vss}
T {estimated wire load} 4000 -530 0 0 0.2 0.2 {}

T {OUTPUT NAND4} 0 0 0 0 0.4 0.4 {}
T {Four stacks with their inputs rotated, so the window that ends always finds the same mix of stack positions
and every edge of out has the same delay. A single stack put 30 ps between windows.} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS00 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=lMS00_d lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=lMS00_g lab=window0_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMS00_s lab=rotation0_1}
C {devices/lab_pin.sym} 20 200 0 1 {name=lMS00_b lab=vss}
T {0.84: fall of out equals
its rise within a few ps} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS01 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=lMS01_d lab=rotation0_1}
C {devices/lab_pin.sym} -20 300 0 0 {name=lMS01_g lab=window1_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=lMS01_s lab=rotation0_2}
C {devices/lab_pin.sym} 20 300 0 1 {name=lMS01_b lab=vss}
T {0.84: as MS00} 40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS02 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=lMS02_d lab=rotation0_2}
C {devices/lab_pin.sym} -20 400 0 0 {name=lMS02_g lab=window2_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=lMS02_s lab=rotation0_3}
C {devices/lab_pin.sym} 20 400 0 1 {name=lMS02_b lab=vss}
T {0.84: as MS00} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MS03 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=lMS03_d lab=rotation0_3}
C {devices/lab_pin.sym} -20 500 0 0 {name=lMS03_g lab=window3_b}
C {devices/lab_pin.sym} 20 530 0 1 {name=lMS03_s lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=lMS03_b lab=vss}
T {0.84: as MS00} 40 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=lMS10_d lab=out}
C {devices/lab_pin.sym} 380 200 0 0 {name=lMS10_g lab=window1_b}
C {devices/lab_pin.sym} 420 230 0 1 {name=lMS10_s lab=rotation1_1}
C {devices/lab_pin.sym} 420 200 0 1 {name=lMS10_b lab=vss}
T {0.84: as MS00} 440 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=lMS11_d lab=rotation1_1}
C {devices/lab_pin.sym} 380 300 0 0 {name=lMS11_g lab=window2_b}
C {devices/lab_pin.sym} 420 330 0 1 {name=lMS11_s lab=rotation1_2}
C {devices/lab_pin.sym} 420 300 0 1 {name=lMS11_b lab=vss}
T {0.84: as MS00} 440 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MS12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=lMS12_d lab=rotation1_2}
C {devices/lab_pin.sym} 380 400 0 0 {name=lMS12_g lab=window3_b}
C {devices/lab_pin.sym} 420 430 0 1 {name=lMS12_s lab=rotation1_3}
C {devices/lab_pin.sym} 420 400 0 1 {name=lMS12_b lab=vss}
T {0.84: as MS00} 440 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MS13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=lMS13_d lab=rotation1_3}
C {devices/lab_pin.sym} 380 500 0 0 {name=lMS13_g lab=window0_b}
C {devices/lab_pin.sym} 420 530 0 1 {name=lMS13_s lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=lMS13_b lab=vss}
T {0.84: as MS00} 440 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MS20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=lMS20_d lab=out}
C {devices/lab_pin.sym} 780 200 0 0 {name=lMS20_g lab=window2_b}
C {devices/lab_pin.sym} 820 230 0 1 {name=lMS20_s lab=rotation2_1}
C {devices/lab_pin.sym} 820 200 0 1 {name=lMS20_b lab=vss}
T {0.84: as MS00} 840 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=lMS21_d lab=rotation2_1}
C {devices/lab_pin.sym} 780 300 0 0 {name=lMS21_g lab=window3_b}
C {devices/lab_pin.sym} 820 330 0 1 {name=lMS21_s lab=rotation2_2}
C {devices/lab_pin.sym} 820 300 0 1 {name=lMS21_b lab=vss}
T {0.84: as MS00} 840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MS22 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=lMS22_d lab=rotation2_2}
C {devices/lab_pin.sym} 780 400 0 0 {name=lMS22_g lab=window0_b}
C {devices/lab_pin.sym} 820 430 0 1 {name=lMS22_s lab=rotation2_3}
C {devices/lab_pin.sym} 820 400 0 1 {name=lMS22_b lab=vss}
T {0.84: as MS00} 840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MS23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=lMS23_d lab=rotation2_3}
C {devices/lab_pin.sym} 780 500 0 0 {name=lMS23_g lab=window1_b}
C {devices/lab_pin.sym} 820 530 0 1 {name=lMS23_s lab=vss}
C {devices/lab_pin.sym} 820 500 0 1 {name=lMS23_b lab=vss}
T {0.84: as MS00} 840 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MS30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lMS30_d lab=out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=lMS30_g lab=window3_b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=lMS30_s lab=rotation3_1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=lMS30_b lab=vss}
T {0.84: as MS00} 1240 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=lMS31_d lab=rotation3_1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lMS31_g lab=window0_b}
C {devices/lab_pin.sym} 1220 330 0 1 {name=lMS31_s lab=rotation3_2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lMS31_b lab=vss}
T {0.84: as MS00} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MS32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=lMS32_d lab=rotation3_2}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lMS32_g lab=window1_b}
C {devices/lab_pin.sym} 1220 430 0 1 {name=lMS32_s lab=rotation3_3}
C {devices/lab_pin.sym} 1220 400 0 1 {name=lMS32_b lab=vss}
T {0.84: as MS00} 1240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MS33 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=lMS33_d lab=rotation3_3}
C {devices/lab_pin.sym} 1180 500 0 0 {name=lMS33_g lab=window2_b}
C {devices/lab_pin.sym} 1220 530 0 1 {name=lMS33_s lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=lMS33_b lab=vss}
T {0.84: as MS00} 1240 480 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MQ0 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=lMQ0_s lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=lMQ0_g lab=window0_b}
C {devices/lab_pin.sym} 1620 330 0 1 {name=lMQ0_d lab=out}
C {devices/lab_pin.sym} 1620 300 0 1 {name=lMQ0_b lab=vdd}
T {3: as strong as the stacks,
so the driver load
leaves the duty alone} 1630 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MQ1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=lMQ1_s lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lMQ1_g lab=window1_b}
C {devices/lab_pin.sym} 1820 330 0 1 {name=lMQ1_d lab=out}
C {devices/lab_pin.sym} 1820 300 0 1 {name=lMQ1_b lab=vdd}
T {3: as MQ0} 1830 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MQ2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=lMQ2_s lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=lMQ2_g lab=window2_b}
C {devices/lab_pin.sym} 2020 330 0 1 {name=lMQ2_d lab=out}
C {devices/lab_pin.sym} 2020 300 0 1 {name=lMQ2_b lab=vdd}
T {3: as MQ0} 2030 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MQ3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=lMQ3_s lab=vdd}
C {devices/lab_pin.sym} 2180 300 0 0 {name=lMQ3_g lab=window3_b}
C {devices/lab_pin.sym} 2220 330 0 1 {name=lMQ3_d lab=out}
C {devices/lab_pin.sym} 2220 300 0 1 {name=lMQ3_b lab=vdd}
T {3: as MQ0} 2230 340 0 0 0.2 0.2 {}

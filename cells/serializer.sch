v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -600 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -560 -40 0 0 {name=p1 lab=d0}
C {devices/ipin.sym} -560 0 0 0 {name=p2 lab=d1}
C {devices/ipin.sym} -560 40 0 0 {name=p3 lab=d2}
C {devices/ipin.sym} -560 80 0 0 {name=p4 lab=d3}
C {devices/ipin.sym} -560 120 0 0 {name=p5 lab=d4}
C {devices/ipin.sym} -560 160 0 0 {name=p6 lab=d5}
C {devices/ipin.sym} -560 200 0 0 {name=p7 lab=d6}
C {devices/ipin.sym} -560 240 0 0 {name=p8 lab=d7}
C {devices/ipin.sym} -560 280 0 0 {name=p9 lab=clk200}
C {devices/ipin.sym} -560 320 0 0 {name=p10 lab=ck0}
C {devices/ipin.sym} -560 360 0 0 {name=p11 lab=ck90}
C {devices/ipin.sym} -560 400 0 0 {name=p12 lab=ck180}
C {devices/ipin.sym} -560 440 0 0 {name=p13 lab=ck270}
C {devices/opin.sym} -480 480 0 0 {name=p14 lab=q0}
C {devices/opin.sym} -480 520 0 0 {name=p15 lab=q1}
C {devices/opin.sym} -480 560 0 0 {name=p16 lab=q2}
C {devices/opin.sym} -480 600 0 0 {name=p17 lab=q3}
C {devices/iopin.sym} -560 640 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -560 680 0 0 {name=p19 lab=vss}
T {A word on d is captured by the clk200 rise that ends it. Bits d0..d3 then leave in windows 0..3 from the next clk200 rise,
and d4..d7 in windows 0..3 of the ck0 period after that, so the latency is one clk200 period from the capture edge.} -600 -240 0 0 0.3 0.3 {}

T {CAPTURE ON CLK200} 0 -120 0 0 0.4 0.4 {}
T {dfxtp_1 throughout: every path has at least 1.25 ns
from launch to capture, enough at ss} 0 -80 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 100 0 0 0 {name=xcapture0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 -10 0 0 {name=lcapture0_c lab=clk200}
C {devices/lab_pin.sym} 10 10 0 0 {name=lcapture0_d lab=d0}
C {devices/lab_pin.sym} 190 -10 0 1 {name=lcapture0_q lab=captured0}
C {sky130_stdcells/dfxtp_1.sym} 100 100 0 0 {name=xcapture1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 90 0 0 {name=lcapture1_c lab=clk200}
C {devices/lab_pin.sym} 10 110 0 0 {name=lcapture1_d lab=d1}
C {devices/lab_pin.sym} 190 90 0 1 {name=lcapture1_q lab=captured1}
C {sky130_stdcells/dfxtp_1.sym} 100 200 0 0 {name=xcapture2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 190 0 0 {name=lcapture2_c lab=clk200}
C {devices/lab_pin.sym} 10 210 0 0 {name=lcapture2_d lab=d2}
C {devices/lab_pin.sym} 190 190 0 1 {name=lcapture2_q lab=captured2}
C {sky130_stdcells/dfxtp_1.sym} 100 300 0 0 {name=xcapture3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 290 0 0 {name=lcapture3_c lab=clk200}
C {devices/lab_pin.sym} 10 310 0 0 {name=lcapture3_d lab=d3}
C {devices/lab_pin.sym} 190 290 0 1 {name=lcapture3_q lab=captured3}
C {sky130_stdcells/dfxtp_1.sym} 100 400 0 0 {name=xcapture4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 390 0 0 {name=lcapture4_c lab=clk200}
C {devices/lab_pin.sym} 10 410 0 0 {name=lcapture4_d lab=d4}
C {devices/lab_pin.sym} 190 390 0 1 {name=lcapture4_q lab=captured4}
C {sky130_stdcells/dfxtp_1.sym} 100 500 0 0 {name=xcapture5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 490 0 0 {name=lcapture5_c lab=clk200}
C {devices/lab_pin.sym} 10 510 0 0 {name=lcapture5_d lab=d5}
C {devices/lab_pin.sym} 190 490 0 1 {name=lcapture5_q lab=captured5}
C {sky130_stdcells/dfxtp_1.sym} 100 600 0 0 {name=xcapture6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 590 0 0 {name=lcapture6_c lab=clk200}
C {devices/lab_pin.sym} 10 610 0 0 {name=lcapture6_d lab=d6}
C {devices/lab_pin.sym} 190 590 0 1 {name=lcapture6_q lab=captured6}
C {sky130_stdcells/dfxtp_1.sym} 100 700 0 0 {name=xcapture7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 40 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 690 0 0 {name=lcapture7_c lab=clk200}
C {devices/lab_pin.sym} 10 710 0 0 {name=lcapture7_d lab=d7}
C {devices/lab_pin.sym} 190 690 0 1 {name=lcapture7_q lab=captured7}

T {STAGE ON CK270} 500 -120 0 0 0.4 0.4 {}
T {Both ck270 rises inside a clk200 period see the same word,
so staged holds it from 1.9 ns to 6.9 ns after capture.} 500 -80 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_1.sym} 1100 -60 0 0 {name=xbuffer270 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=lbuffer270_a lab=ck270}
C {devices/lab_pin.sym} 1140 -60 0 1 {name=lbuffer270_x lab=ck270_local}
T {clkbuf_1: eight flops off the
phase net that the mux4 shares} 1060 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 0 0 0 {name=xstage0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 540 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 -10 0 0 {name=lstage0_c lab=ck270_local}
C {devices/lab_pin.sym} 510 10 0 0 {name=lstage0_d lab=captured0}
C {devices/lab_pin.sym} 690 -10 0 1 {name=lstage0_q lab=staged0}
C {sky130_stdcells/dfxtp_1.sym} 600 100 0 0 {name=xstage1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 540 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 90 0 0 {name=lstage1_c lab=ck270_local}
C {devices/lab_pin.sym} 510 110 0 0 {name=lstage1_d lab=captured1}
C {devices/lab_pin.sym} 690 90 0 1 {name=lstage1_q lab=staged1}
C {sky130_stdcells/dfxtp_1.sym} 600 200 0 0 {name=xstage2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 540 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 190 0 0 {name=lstage2_c lab=ck270_local}
C {devices/lab_pin.sym} 510 210 0 0 {name=lstage2_d lab=captured2}
C {devices/lab_pin.sym} 690 190 0 1 {name=lstage2_q lab=staged2}
C {sky130_stdcells/dfxtp_1.sym} 600 300 0 0 {name=xstage3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 540 320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 290 0 0 {name=lstage3_c lab=ck270_local}
C {devices/lab_pin.sym} 510 310 0 0 {name=lstage3_d lab=captured3}
C {devices/lab_pin.sym} 690 290 0 1 {name=lstage3_q lab=staged3}
C {sky130_stdcells/dfxtp_1.sym} 600 400 0 0 {name=xstage4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 540 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 390 0 0 {name=lstage4_c lab=ck270_local}
C {devices/lab_pin.sym} 510 410 0 0 {name=lstage4_d lab=captured4}
C {devices/lab_pin.sym} 690 390 0 1 {name=lstage4_q lab=staged4}
C {sky130_stdcells/dfxtp_1.sym} 600 500 0 0 {name=xstage5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 540 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 490 0 0 {name=lstage5_c lab=ck270_local}
C {devices/lab_pin.sym} 510 510 0 0 {name=lstage5_d lab=captured5}
C {devices/lab_pin.sym} 690 490 0 1 {name=lstage5_q lab=staged5}
C {sky130_stdcells/dfxtp_1.sym} 600 600 0 0 {name=xstage6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 540 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 590 0 0 {name=lstage6_c lab=ck270_local}
C {devices/lab_pin.sym} 510 610 0 0 {name=lstage6_d lab=captured6}
C {devices/lab_pin.sym} 690 590 0 1 {name=lstage6_q lab=staged6}
C {sky130_stdcells/dfxtp_1.sym} 600 700 0 0 {name=xstage7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 540 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 510 690 0 0 {name=lstage7_c lab=ck270_local}
C {devices/lab_pin.sym} 510 710 0 0 {name=lstage7_d lab=captured7}
C {devices/lab_pin.sym} 690 690 0 1 {name=lstage7_q lab=staged7}

T {UPPER HALF ON CK180} 1000 80 0 0 0.4 0.4 {}
T {d4..d7 wait another half period so that
they are still held while their windows are sampled} 1000 120 0 0 0.25 0.25 {}
C {sky130_stdcells/clkbuf_1.sym} 1500 200 0 0 {name=xbuffer180 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 200 0 0 {name=lbuffer180_a lab=ck180}
C {devices/lab_pin.sym} 1540 200 0 1 {name=lbuffer180_x lab=ck180_local}
T {clkbuf_1: as xbuffer270} 1460 150 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1100 400 0 0 {name=xupper0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 1040 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 390 0 0 {name=lupper0_c lab=ck180_local}
C {devices/lab_pin.sym} 1010 410 0 0 {name=lupper0_d lab=staged4}
C {devices/lab_pin.sym} 1190 390 0 1 {name=lupper0_q lab=upper0}
C {sky130_stdcells/dfxtp_1.sym} 1100 500 0 0 {name=xupper1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 1040 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 490 0 0 {name=lupper1_c lab=ck180_local}
C {devices/lab_pin.sym} 1010 510 0 0 {name=lupper1_d lab=staged5}
C {devices/lab_pin.sym} 1190 490 0 1 {name=lupper1_q lab=upper1}
C {sky130_stdcells/dfxtp_1.sym} 1100 600 0 0 {name=xupper2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 1040 620 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 590 0 0 {name=lupper2_c lab=ck180_local}
C {devices/lab_pin.sym} 1010 610 0 0 {name=lupper2_d lab=staged6}
C {devices/lab_pin.sym} 1190 590 0 1 {name=lupper2_q lab=upper2}
C {sky130_stdcells/dfxtp_1.sym} 1100 700 0 0 {name=xupper3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux input} 1040 720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1010 690 0 0 {name=lupper3_c lab=ck180_local}
C {devices/lab_pin.sym} 1010 710 0 0 {name=lupper3_d lab=staged7}
C {devices/lab_pin.sym} 1190 690 0 1 {name=lupper3_q lab=upper3}

T {HALF SELECT PHASES} 0 900 0 0 0.4 0.4 {}
T {clk200 resampled on each quarter phase gives a 200 MHz select that changes 0.6 ns after
the previous retiming edge of its bit and 1.9 ns before the next. phase0 is taken from phase180
because clk200 itself switches together with ck0.} 0 940 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 100 1100 0 0 {name=xphase90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one select input} 40 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 1090 0 0 {name=lphase90_c lab=ck90}
C {devices/lab_pin.sym} 10 1110 0 0 {name=lphase90_d lab=clk200}
C {devices/lab_pin.sym} 190 1090 0 1 {name=lphase90_q lab=phase90}
C {sky130_stdcells/dfxtp_1.sym} 100 1200 0 0 {name=xphase180 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: a select and a flop} 40 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 1190 0 0 {name=lphase180_c lab=ck180}
C {devices/lab_pin.sym} 10 1210 0 0 {name=lphase180_d lab=clk200}
C {devices/lab_pin.sym} 190 1190 0 1 {name=lphase180_q lab=phase180}
C {sky130_stdcells/dfxtp_1.sym} 100 1300 0 0 {name=xphase270 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one select input} 40 1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 1290 0 0 {name=lphase270_c lab=ck270}
C {devices/lab_pin.sym} 10 1310 0 0 {name=lphase270_d lab=clk200}
C {devices/lab_pin.sym} 190 1290 0 1 {name=lphase270_q lab=phase270}
C {sky130_stdcells/dfxtp_1.sym} 100 1400 0 0 {name=xphase0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one select input} 40 1420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 10 1390 0 0 {name=lphase0_c lab=ck0}
C {devices/lab_pin.sym} 10 1410 0 0 {name=lphase0_d lab=phase180}
C {devices/lab_pin.sym} 190 1390 0 1 {name=lphase0_q lab=phase0}

T {HALF SELECT} 1500 900 0 0 0.4 0.4 {}
T {mux2_1: drives one flop input} 1500 940 0 0 0.25 0.25 {}
C {sky130_stdcells/mux2_1.sym} 1600 1100 0 0 {name=xselect0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 1540 1170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1080 0 0 {name=lselect0_a0 lab=upper0}
C {devices/lab_pin.sym} 1560 1120 0 0 {name=lselect0_a1 lab=staged0}
C {devices/lab_pin.sym} 1560 1160 0 0 {name=lselect0_s lab=phase270}
C {devices/lab_pin.sym} 1640 1100 0 1 {name=lselect0_x lab=next0}
C {sky130_stdcells/mux2_1.sym} 1600 1300 0 0 {name=xselect1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 1540 1370 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1280 0 0 {name=lselect1_a0 lab=upper1}
C {devices/lab_pin.sym} 1560 1320 0 0 {name=lselect1_a1 lab=staged1}
C {devices/lab_pin.sym} 1560 1360 0 0 {name=lselect1_s lab=phase0}
C {devices/lab_pin.sym} 1640 1300 0 1 {name=lselect1_x lab=next1}
C {sky130_stdcells/mux2_1.sym} 1600 1500 0 0 {name=xselect2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 1540 1570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1480 0 0 {name=lselect2_a0 lab=staged2}
C {devices/lab_pin.sym} 1560 1520 0 0 {name=lselect2_a1 lab=upper2}
C {devices/lab_pin.sym} 1560 1560 0 0 {name=lselect2_s lab=phase90}
C {devices/lab_pin.sym} 1640 1500 0 1 {name=lselect2_x lab=next2}
C {sky130_stdcells/mux2_1.sym} 1600 1700 0 0 {name=xselect3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one flop load} 1540 1770 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 1680 0 0 {name=lselect3_a0 lab=staged3}
C {devices/lab_pin.sym} 1560 1720 0 0 {name=lselect3_a1 lab=upper3}
C {devices/lab_pin.sym} 1560 1760 0 0 {name=lselect3_s lab=phase180}
C {devices/lab_pin.sym} 1640 1700 0 1 {name=lselect3_x lab=next3}

T {RETIME ON THE OPPOSITE PHASE} 2000 900 0 0 0.4 0.4 {}
T {q_k changes 1.25 ns after its window opens, half a period away from both ends.} 2000 940 0 0 0.25 0.25 {}
C {sky130_stdcells/dfxtp_1.sym} 2200 1100 0 0 {name=xretime0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux4 input pair} 2140 1120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2110 1090 0 0 {name=lretime0_c lab=ck180}
C {devices/lab_pin.sym} 2110 1110 0 0 {name=lretime0_d lab=next0}
C {devices/lab_pin.sym} 2290 1090 0 1 {name=lretime0_q lab=q0}
C {sky130_stdcells/dfxtp_1.sym} 2200 1300 0 0 {name=xretime1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux4 input pair} 2140 1320 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2110 1290 0 0 {name=lretime1_c lab=ck270}
C {devices/lab_pin.sym} 2110 1310 0 0 {name=lretime1_d lab=next1}
C {devices/lab_pin.sym} 2290 1290 0 1 {name=lretime1_q lab=q1}
C {sky130_stdcells/dfxtp_1.sym} 2200 1500 0 0 {name=xretime2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux4 input pair} 2140 1520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2110 1490 0 0 {name=lretime2_c lab=ck0}
C {devices/lab_pin.sym} 2110 1510 0 0 {name=lretime2_d lab=next2}
C {devices/lab_pin.sym} 2290 1490 0 1 {name=lretime2_q lab=q2}
C {sky130_stdcells/dfxtp_1.sym} 2200 1700 0 0 {name=xretime3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
T {_1: one mux4 input pair} 2140 1720 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2110 1690 0 0 {name=lretime3_c lab=ck90}
C {devices/lab_pin.sym} 2110 1710 0 0 {name=lretime3_d lab=next3}
C {devices/lab_pin.sym} 2290 1690 0 1 {name=lretime3_q lab=q3}

T {WIRES} 0 1900 0 0 0.4 0.4 {}
T {estimated wire load: 3 fF for a local net, 6 fF for a net that crosses the block} 0 1940 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 2060 0 0 {name=Cwcaptured0 m=1 value=3f}
C {devices/lab_pin.sym} 0 2030 0 0 {name=lCwcaptured0_p lab=captured0}
C {devices/lab_pin.sym} 0 2090 0 0 {name=lCwcaptured0_m lab=vss}
C {devices/capa.sym} 100 2060 0 0 {name=Cwcaptured1 m=1 value=3f}
C {devices/lab_pin.sym} 100 2030 0 0 {name=lCwcaptured1_p lab=captured1}
C {devices/lab_pin.sym} 100 2090 0 0 {name=lCwcaptured1_m lab=vss}
C {devices/capa.sym} 200 2060 0 0 {name=Cwcaptured2 m=1 value=3f}
C {devices/lab_pin.sym} 200 2030 0 0 {name=lCwcaptured2_p lab=captured2}
C {devices/lab_pin.sym} 200 2090 0 0 {name=lCwcaptured2_m lab=vss}
C {devices/capa.sym} 300 2060 0 0 {name=Cwcaptured3 m=1 value=3f}
C {devices/lab_pin.sym} 300 2030 0 0 {name=lCwcaptured3_p lab=captured3}
C {devices/lab_pin.sym} 300 2090 0 0 {name=lCwcaptured3_m lab=vss}
C {devices/capa.sym} 400 2060 0 0 {name=Cwcaptured4 m=1 value=3f}
C {devices/lab_pin.sym} 400 2030 0 0 {name=lCwcaptured4_p lab=captured4}
C {devices/lab_pin.sym} 400 2090 0 0 {name=lCwcaptured4_m lab=vss}
C {devices/capa.sym} 500 2060 0 0 {name=Cwcaptured5 m=1 value=3f}
C {devices/lab_pin.sym} 500 2030 0 0 {name=lCwcaptured5_p lab=captured5}
C {devices/lab_pin.sym} 500 2090 0 0 {name=lCwcaptured5_m lab=vss}
C {devices/capa.sym} 600 2060 0 0 {name=Cwcaptured6 m=1 value=3f}
C {devices/lab_pin.sym} 600 2030 0 0 {name=lCwcaptured6_p lab=captured6}
C {devices/lab_pin.sym} 600 2090 0 0 {name=lCwcaptured6_m lab=vss}
C {devices/capa.sym} 700 2060 0 0 {name=Cwcaptured7 m=1 value=3f}
C {devices/lab_pin.sym} 700 2030 0 0 {name=lCwcaptured7_p lab=captured7}
C {devices/lab_pin.sym} 700 2090 0 0 {name=lCwcaptured7_m lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=Cwstaged0 m=1 value=6f}
C {devices/lab_pin.sym} 0 2170 0 0 {name=lCwstaged0_p lab=staged0}
C {devices/lab_pin.sym} 0 2230 0 0 {name=lCwstaged0_m lab=vss}
C {devices/capa.sym} 100 2200 0 0 {name=Cwstaged1 m=1 value=6f}
C {devices/lab_pin.sym} 100 2170 0 0 {name=lCwstaged1_p lab=staged1}
C {devices/lab_pin.sym} 100 2230 0 0 {name=lCwstaged1_m lab=vss}
C {devices/capa.sym} 200 2200 0 0 {name=Cwstaged2 m=1 value=6f}
C {devices/lab_pin.sym} 200 2170 0 0 {name=lCwstaged2_p lab=staged2}
C {devices/lab_pin.sym} 200 2230 0 0 {name=lCwstaged2_m lab=vss}
C {devices/capa.sym} 300 2200 0 0 {name=Cwstaged3 m=1 value=6f}
C {devices/lab_pin.sym} 300 2170 0 0 {name=lCwstaged3_p lab=staged3}
C {devices/lab_pin.sym} 300 2230 0 0 {name=lCwstaged3_m lab=vss}
C {devices/capa.sym} 400 2200 0 0 {name=Cwstaged4 m=1 value=3f}
C {devices/lab_pin.sym} 400 2170 0 0 {name=lCwstaged4_p lab=staged4}
C {devices/lab_pin.sym} 400 2230 0 0 {name=lCwstaged4_m lab=vss}
C {devices/capa.sym} 500 2200 0 0 {name=Cwstaged5 m=1 value=3f}
C {devices/lab_pin.sym} 500 2170 0 0 {name=lCwstaged5_p lab=staged5}
C {devices/lab_pin.sym} 500 2230 0 0 {name=lCwstaged5_m lab=vss}
C {devices/capa.sym} 600 2200 0 0 {name=Cwstaged6 m=1 value=3f}
C {devices/lab_pin.sym} 600 2170 0 0 {name=lCwstaged6_p lab=staged6}
C {devices/lab_pin.sym} 600 2230 0 0 {name=lCwstaged6_m lab=vss}
C {devices/capa.sym} 700 2200 0 0 {name=Cwstaged7 m=1 value=3f}
C {devices/lab_pin.sym} 700 2170 0 0 {name=lCwstaged7_p lab=staged7}
C {devices/lab_pin.sym} 700 2230 0 0 {name=lCwstaged7_m lab=vss}
C {devices/capa.sym} 0 2340 0 0 {name=Cwupper0 m=1 value=6f}
C {devices/lab_pin.sym} 0 2310 0 0 {name=lCwupper0_p lab=upper0}
C {devices/lab_pin.sym} 0 2370 0 0 {name=lCwupper0_m lab=vss}
C {devices/capa.sym} 100 2340 0 0 {name=Cwupper1 m=1 value=6f}
C {devices/lab_pin.sym} 100 2310 0 0 {name=lCwupper1_p lab=upper1}
C {devices/lab_pin.sym} 100 2370 0 0 {name=lCwupper1_m lab=vss}
C {devices/capa.sym} 200 2340 0 0 {name=Cwupper2 m=1 value=6f}
C {devices/lab_pin.sym} 200 2310 0 0 {name=lCwupper2_p lab=upper2}
C {devices/lab_pin.sym} 200 2370 0 0 {name=lCwupper2_m lab=vss}
C {devices/capa.sym} 300 2340 0 0 {name=Cwupper3 m=1 value=6f}
C {devices/lab_pin.sym} 300 2310 0 0 {name=lCwupper3_p lab=upper3}
C {devices/lab_pin.sym} 300 2370 0 0 {name=lCwupper3_m lab=vss}
C {devices/capa.sym} 400 2340 0 0 {name=Cwphase0 m=1 value=6f}
C {devices/lab_pin.sym} 400 2310 0 0 {name=lCwphase0_p lab=phase0}
C {devices/lab_pin.sym} 400 2370 0 0 {name=lCwphase0_m lab=vss}
C {devices/capa.sym} 500 2340 0 0 {name=Cwphase90 m=1 value=6f}
C {devices/lab_pin.sym} 500 2310 0 0 {name=lCwphase90_p lab=phase90}
C {devices/lab_pin.sym} 500 2370 0 0 {name=lCwphase90_m lab=vss}
C {devices/capa.sym} 600 2340 0 0 {name=Cwphase180 m=1 value=6f}
C {devices/lab_pin.sym} 600 2310 0 0 {name=lCwphase180_p lab=phase180}
C {devices/lab_pin.sym} 600 2370 0 0 {name=lCwphase180_m lab=vss}
C {devices/capa.sym} 700 2340 0 0 {name=Cwphase270 m=1 value=6f}
C {devices/lab_pin.sym} 700 2310 0 0 {name=lCwphase270_p lab=phase270}
C {devices/lab_pin.sym} 700 2370 0 0 {name=lCwphase270_m lab=vss}
C {devices/capa.sym} 0 2480 0 0 {name=Cwnext0 m=1 value=3f}
C {devices/lab_pin.sym} 0 2450 0 0 {name=lCwnext0_p lab=next0}
C {devices/lab_pin.sym} 0 2510 0 0 {name=lCwnext0_m lab=vss}
C {devices/capa.sym} 100 2480 0 0 {name=Cwnext1 m=1 value=3f}
C {devices/lab_pin.sym} 100 2450 0 0 {name=lCwnext1_p lab=next1}
C {devices/lab_pin.sym} 100 2510 0 0 {name=lCwnext1_m lab=vss}
C {devices/capa.sym} 200 2480 0 0 {name=Cwnext2 m=1 value=3f}
C {devices/lab_pin.sym} 200 2450 0 0 {name=lCwnext2_p lab=next2}
C {devices/lab_pin.sym} 200 2510 0 0 {name=lCwnext2_m lab=vss}
C {devices/capa.sym} 300 2480 0 0 {name=Cwnext3 m=1 value=3f}
C {devices/lab_pin.sym} 300 2450 0 0 {name=lCwnext3_p lab=next3}
C {devices/lab_pin.sym} 300 2510 0 0 {name=lCwnext3_m lab=vss}
C {devices/capa.sym} 400 2480 0 0 {name=Cwck270_local m=1 value=6f}
C {devices/lab_pin.sym} 400 2450 0 0 {name=lCwck270_local_p lab=ck270_local}
C {devices/lab_pin.sym} 400 2510 0 0 {name=lCwck270_local_m lab=vss}
C {devices/capa.sym} 500 2480 0 0 {name=Cwck180_local m=1 value=6f}
C {devices/lab_pin.sym} 500 2450 0 0 {name=lCwck180_local_p lab=ck180_local}
C {devices/lab_pin.sym} 500 2510 0 0 {name=lCwck180_local_m lab=vss}

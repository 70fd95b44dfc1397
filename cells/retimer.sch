v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PHASE PINS} -100 -720 0 0 0.4 0.4 {}
T {EARLY BITS TO CK180 AND CK270} 380 -480 0 0 0.4 0.4 {}
T {QUARTET ON CK90} 800 -720 0 0 0.4 0.4 {}
T {WORD ON ALTERNATE CK90 EDGES} 1200 -900 0 0 0.4 0.4 {}
T {DIVIDER} 380 -200 0 0 0.4 0.4 {}
T {clkbuf_1 on every phase pin, ck0 included,
so each ring phase sees the same load
and the quarter spacing is not skewed} -100 -680 0 0 0.15 0.15 {}
T {clkbuf_4 drives the 13 flops on ck90} 130 -540 0 0 0.15 0.15 {}
T {s0 is resampled in the middle of its 2.5 ns window,
so it still holds when the quartet is taken on ck90} 380 -460 0 0 0.15 0.15 {}
T {s1 likewise on ck270} 380 -260 0 0 0.15 0.15 {}
T {ck90 is the common edge: s2 and s3 come straight
from their slicers and keep at least 1.1 ns of setup
and 0.5 ns of hold there at tt} 800 -690 0 0 0.15 0.15 {}
T {the previous quartet, rxd0 to rxd3} 800 -260 0 0 0.15 0.15 {}
T {DE = div, so the word loads on the ck90 edge where
rx_clk200 falls and holds about 2 ns either side of its rise} 1200 -880 0 0 0.15 0.15 {}
T {dfrtp_1: reset holds rx_clk200 low, so the
first rise after reset sets the word boundary.
Reset is not synchronised to ck90, so a release
near that edge can shift the boundary by 4 bits} 380 -180 0 0 0.15 0.15 {}
T {clkbuf_4 drives rx_clk200 to the logic} 620 30 0 0 0.15 0.15 {}
T {estimated wire load} 200 -420 0 0 0.15 0.15 {}
T {estimated wire load} 640 -360 0 0 0.15 0.15 {}
T {estimated wire load} 640 -100 0 0 0.15 0.15 {}
T {inv_1: one reset pin to drive} 150 30 0 0 0.15 0.15 {}
T {inv_1 closes the toggle loop} 660 -240 0 0 0.15 0.15 {}
T {dfxtp_1 throughout: each Q drives two flop inputs
and a short wire at 2.5 ns a cycle} 800 -240 0 0 0.15 0.15 {}
T {edfxtp_1: the enable flop avoids gating the clock,
and the _1 output drives the wire to the logic} 1420 -860 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -900 0 0 {name=p1 lab=s0}
C {devices/ipin.sym} -300 -870 0 0 {name=p2 lab=s1}
C {devices/ipin.sym} -300 -840 0 0 {name=p3 lab=s2}
C {devices/ipin.sym} -300 -810 0 0 {name=p4 lab=s3}
C {devices/ipin.sym} -300 -780 0 0 {name=p5 lab=ck0}
C {devices/ipin.sym} -300 -750 0 0 {name=p6 lab=ck90}
C {devices/ipin.sym} -300 -720 0 0 {name=p7 lab=ck180}
C {devices/ipin.sym} -300 -690 0 0 {name=p8 lab=ck270}
C {devices/ipin.sym} -300 -660 0 0 {name=p9 lab=reset}
C {devices/opin.sym} -200 -900 0 0 {name=p10 lab=rxd0}
C {devices/opin.sym} -200 -870 0 0 {name=p11 lab=rxd1}
C {devices/opin.sym} -200 -840 0 0 {name=p12 lab=rxd2}
C {devices/opin.sym} -200 -810 0 0 {name=p13 lab=rxd3}
C {devices/opin.sym} -200 -780 0 0 {name=p14 lab=rxd4}
C {devices/opin.sym} -200 -750 0 0 {name=p15 lab=rxd5}
C {devices/opin.sym} -200 -720 0 0 {name=p16 lab=rxd6}
C {devices/opin.sym} -200 -690 0 0 {name=p17 lab=rxd7}
C {devices/opin.sym} -200 -660 0 0 {name=p18 lab=rx_clk200}
C {devices/iopin.sym} -200 -630 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -200 -600 0 0 {name=p20 lab=vss}
C {sky130_stdcells/clkbuf_1.sym} 0 -600 0 0 {name=xbuf0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=ck0}
C {devices/lab_pin.sym} 40 -600 0 1 {name=l2 sig_type=std_logic lab=ck0_dummy}
C {sky130_stdcells/clkbuf_1.sym} 0 -500 0 0 {name=xbuf90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -500 0 0 {name=l3 sig_type=std_logic lab=ck90}
C {devices/lab_pin.sym} 40 -500 0 1 {name=l4 sig_type=std_logic lab=ck90_buffered}
C {sky130_stdcells/clkbuf_1.sym} 0 -400 0 0 {name=xbuf180 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -400 0 0 {name=l5 sig_type=std_logic lab=ck180}
C {devices/lab_pin.sym} 40 -400 0 1 {name=l6 sig_type=std_logic lab=clk180}
C {sky130_stdcells/clkbuf_1.sym} 0 -300 0 0 {name=xbuf270 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -300 0 0 {name=l7 sig_type=std_logic lab=ck270}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l8 sig_type=std_logic lab=clk270}
C {sky130_stdcells/clkbuf_4.sym} 200 -500 0 0 {name=xtree90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -500 0 0 {name=l9 sig_type=std_logic lab=ck90_buffered}
C {devices/lab_pin.sym} 240 -500 0 1 {name=l10 sig_type=std_logic lab=clk90}
C {devices/capa.sym} 180 -420 0 0 {name=Cwclk90
m=1
value=10f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l11 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 180 -390 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 500 -400 0 0 {name=xearly0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -410 0 0 {name=l13 sig_type=std_logic lab=clk180}
C {devices/lab_pin.sym} 410 -390 0 0 {name=l14 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 590 -410 0 1 {name=l15 sig_type=std_logic lab=a0}
C {sky130_stdcells/dfxtp_1.sym} 500 -300 0 0 {name=xearly1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -310 0 0 {name=l16 sig_type=std_logic lab=clk270}
C {devices/lab_pin.sym} 410 -290 0 0 {name=l17 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 590 -310 0 1 {name=l18 sig_type=std_logic lab=a1}
C {devices/capa.sym} 620 -340 0 0 {name=Cwa0
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l19 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 700 -340 0 0 {name=Cwa1
m=1
value=3f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l21 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 700 -310 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 900 -600 0 0 {name=xprevious0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -610 0 0 {name=l23 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 810 -590 0 0 {name=l24 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 990 -610 0 1 {name=l25 sig_type=std_logic lab=h0}
C {sky130_stdcells/dfxtp_1.sym} 900 -500 0 0 {name=xprevious1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -510 0 0 {name=l26 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 810 -490 0 0 {name=l27 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 990 -510 0 1 {name=l28 sig_type=std_logic lab=h1}
C {sky130_stdcells/dfxtp_1.sym} 900 -400 0 0 {name=xprevious2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -410 0 0 {name=l29 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 810 -390 0 0 {name=l30 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 990 -410 0 1 {name=l31 sig_type=std_logic lab=h2}
C {sky130_stdcells/dfxtp_1.sym} 900 -300 0 0 {name=xprevious3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -310 0 0 {name=l32 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 810 -290 0 0 {name=l33 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 990 -310 0 1 {name=l34 sig_type=std_logic lab=h3}
C {sky130_stdcells/edfxtp_1.sym} 1300 -800 0 0 {name=xword0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -820 0 0 {name=l35 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -800 0 0 {name=l36 sig_type=std_logic lab=h0}
C {devices/lab_pin.sym} 1210 -780 0 0 {name=l37 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -820 0 1 {name=l38 sig_type=std_logic lab=rxd0}
C {sky130_stdcells/edfxtp_1.sym} 1300 -700 0 0 {name=xword1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -720 0 0 {name=l39 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -700 0 0 {name=l40 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1210 -680 0 0 {name=l41 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -720 0 1 {name=l42 sig_type=std_logic lab=rxd1}
C {sky130_stdcells/edfxtp_1.sym} 1300 -600 0 0 {name=xword2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -620 0 0 {name=l43 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -600 0 0 {name=l44 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1210 -580 0 0 {name=l45 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -620 0 1 {name=l46 sig_type=std_logic lab=rxd2}
C {sky130_stdcells/edfxtp_1.sym} 1300 -500 0 0 {name=xword3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -520 0 0 {name=l47 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -500 0 0 {name=l48 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1210 -480 0 0 {name=l49 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -520 0 1 {name=l50 sig_type=std_logic lab=rxd3}
C {sky130_stdcells/edfxtp_1.sym} 1300 -400 0 0 {name=xword4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -420 0 0 {name=l51 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -400 0 0 {name=l52 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 1210 -380 0 0 {name=l53 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -420 0 1 {name=l54 sig_type=std_logic lab=rxd4}
C {sky130_stdcells/edfxtp_1.sym} 1300 -300 0 0 {name=xword5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -320 0 0 {name=l55 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -300 0 0 {name=l56 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1210 -280 0 0 {name=l57 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -320 0 1 {name=l58 sig_type=std_logic lab=rxd5}
C {sky130_stdcells/edfxtp_1.sym} 1300 -200 0 0 {name=xword6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -220 0 0 {name=l59 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -200 0 0 {name=l60 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1210 -180 0 0 {name=l61 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -220 0 1 {name=l62 sig_type=std_logic lab=rxd6}
C {sky130_stdcells/edfxtp_1.sym} 1300 -100 0 0 {name=xword7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 -120 0 0 {name=l63 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 1210 -100 0 0 {name=l64 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1210 -80 0 0 {name=l65 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 1390 -120 0 1 {name=l66 sig_type=std_logic lab=rxd7}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=xreset VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 0 0 0 {name=l67 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 240 0 0 1 {name=l68 sig_type=std_logic lab=reset_n}
C {sky130_stdcells/dfrtp_1.sym} 500 -100 0 0 {name=xdivider VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 410 -120 0 0 {name=l69 sig_type=std_logic lab=clk90}
C {devices/lab_pin.sym} 410 -100 0 0 {name=l70 sig_type=std_logic lab=div_n}
C {devices/lab_pin.sym} 410 -80 0 0 {name=l71 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 590 -120 0 1 {name=l72 sig_type=std_logic lab=div}
C {sky130_stdcells/inv_1.sym} 700 -200 0 0 {name=xtoggle VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -200 0 0 {name=l73 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l74 sig_type=std_logic lab=div_n}
C {sky130_stdcells/clkbuf_4.sym} 700 0 0 0 {name=xclock200 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 0 0 0 {name=l75 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 740 0 0 1 {name=l76 sig_type=std_logic lab=rx_clk200}
C {devices/capa.sym} 620 -80 0 0 {name=Cwdiv
m=1
value=5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l77 sig_type=std_logic lab=div}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l78 sig_type=std_logic lab=vss}

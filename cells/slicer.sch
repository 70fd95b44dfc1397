v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} -120 -480 0 0 0.4 0.4 {}
T {SR LATCH} 760 -480 0 0 0.4 0.4 {}
T {8/0.15 tail in four fingers: with 10 mV in,
q settles within 260 ps at ss 1.71 V 105 C} 250 10 0 0 0.15 0.15 {}
T {LVT pair, 4/0.15 in two fingers: vref sits at 0.86 V
at ss, where a standard pair cost 60 ps of clock-to-q.
4 um trades gm against about 5 fF on the shared pad node} 130 -140 0 0 0.15 0.15 {}
T {matched to Minp} 350 -140 0 0 0.15 0.15 {}
T {2/0.15 cross NMOS: regeneration gm} 150 -260 0 0 0.15 0.15 {}
T {matched to Mnl} 350 -260 0 0 0.15 0.15 {}
T {1/0.15 cross PMOS: lifts the
losing side back to vdd} 150 -380 0 0 0.15 0.15 {}
T {matched to Mpl} 350 -380 0 0 0.15 0.15 {}
T {0.5/0.15 output precharge:
resets in a fraction of the
1.25 ns low phase} -70 -380 0 0 0.15 0.15 {}
T {matched to Mrl} 530 -380 0 0 0.15 0.15 {}
T {minimum precharge of x1, x2:
clears charge left by the
last decision} -70 -200 0 0 0.15 0.15 {}
T {matched to Mrxl} 530 -200 0 0 0.15 0.15 {}
T {2/0.15 set pull-up: drives q and
the retimer wire without an inverter} 850 -380 0 0 0.15 0.15 {}
T {minimum feedback PMOS} 970 -400 0 0 0.15 0.15 {}
T {0.6/0.15 NAND pull-down only holds
the state, Mqd does the fast reset} 850 -260 0 0 0.15 0.15 {}
T {outn drives the bottom NMOS of the stack.
On the top device its gate charge followed
the latch state and shifted decisions by over 10 mV.
Here sn sits at vss in both states} 850 -140 0 0 0.15 0.15 {}
T {reset side mirrors the set side} 1150 -380 0 0 0.15 0.15 {}
T {minimum feedback PMOS} 1270 -400 0 0 0.15 0.15 {}
T {mirror of Ms1n} 1150 -260 0 0 0.15 0.15 {}
T {mirror of Ms2n} 1150 -140 0 0 0.15 0.15 {}
T {estimated wire load} -170 -260 0 0 0.15 0.15 {}
T {estimated wire load} 650 -260 0 0 0.15 0.15 {}
T {estimated wire load} 1030 40 0 0 0.15 0.15 {}
T {estimated wire load} 1330 40 0 0 0.15 0.15 {}
T {sense inverters, 1 and 0.42 um: the high
threshold catches the falling output early.
Their input load is the same in both latch states} 1500 -300 0 0 0.15 0.15 {}
T {matched to Misp, Misn} 1700 -380 0 0 0.15 0.15 {}
T {1.5/0.15 direct pull-down of q. Without it
q fell only after qb rose, two stages in series,
and took 370 ps at ss with 10 mV in} 1500 -80 0 0 0.15 0.15 {}
T {matched to Mqd} 1700 -20 0 0 0.15 0.15 {}
C {devices/ipin.sym} -400 -560 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 -530 0 0 {name=p2 lab=ref}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -320 -560 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -320 -530 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -320 -500 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mtail
L=0.15
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -120 0 0 {name=Minp
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=Minn
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l9 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l10 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=Mnl
L=0.15
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l15 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -240 0 0 {name=Mnr
L=0.15
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l19 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -360 0 0 {name=Mpl
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -360 0 0 {name=Mpr
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -360 0 0 {name=Mrl
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -390 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -360 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -80 -330 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -80 -360 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=Mrr
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -100 -180 0 0 {name=Mrxl
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -120 -180 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l39 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -80 -180 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -180 0 0 {name=Mrxr
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l43 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -360 0 0 {name=Ms1p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -360 0 0 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l47 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 -360 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 920 -360 0 0 {name=Ms2p
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -390 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=Ms1n
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l54 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 -210 0 1 {name=l55 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 820 -240 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=Ms2n
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l57 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l58 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -360 0 0 {name=Mr1p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l63 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -360 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -360 0 0 {name=Mr2p
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -390 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -360 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1240 -360 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=Mr1n
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l70 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l71 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=Mr2n
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l73 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 -240 0 0 {name=Cwoutn
m=1
value=0.5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} -200 -270 0 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -200 -210 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 -240 0 0 {name=Cwoutp
m=1
value=0.5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 20 0 0 {name=Cwq
m=1
value=0.5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1000 -10 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1000 50 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1300 20 0 0 {name=Cwqb
m=1
value=0.5f
footprint=1206
device="estimated wire load"}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l83 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -360 0 0 {name=Misp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 -390 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -360 0 0 {name=l86 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1470 -330 0 1 {name=l87 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1470 -360 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -240 0 0 {name=Misn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 -270 0 1 {name=l89 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1430 -240 0 0 {name=l90 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1470 -210 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -240 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -360 0 0 {name=Mirp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -390 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1630 -360 0 0 {name=l94 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1670 -330 0 1 {name=l95 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1670 -360 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -240 0 0 {name=Mirn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -270 0 1 {name=l97 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1630 -240 0 0 {name=l98 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1670 -210 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -240 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -60 0 0 {name=Mqd
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1470 -90 0 1 {name=l101 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1430 -60 0 0 {name=l102 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 1470 -30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1470 -60 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -60 0 0 {name=Mqbd
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 -90 0 1 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1630 -60 0 0 {name=l106 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1670 -60 0 1 {name=l108 sig_type=std_logic lab=vss}

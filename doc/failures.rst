Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that went in.

Transmit driver and pads
------------------------

ESD diode to vdd stops the transient
  Symptom: "timestep too small" at the first pad edge, and a DC current that was only noise.
  Cause: the kit's pd2nw_05v5 subcircuit carries a tiny internal series resistance (rs_int).
  Fix: the instance passes rs_int=0, as the kit's own ESD variant does.

ESD diode to vss stops the transient below vss
  Symptom: the transient stopped as soon as the pad undershot vss by about 0.1 V.
  Cause: the sidewall charge model of pw2nd_05v5 (php 0.2 V) breaks down in forward bias.
  Fix: perimeter set to zero, with the edge capacitance moved into 6 um2 of extra area, so the capacitance
  at the pad is unchanged.

T line and pulse sources at the corners
  Symptom: "timestep too small" at a source breakpoint at ss and ff.
  Cause: ngspice's breakpoint handling where a T line meets pulse edges. Neither gear integration nor a
  tighter reltol cured it.
  Fix: a maximum time step of 2 ps in the driver benches.

Driver rise and fall delays differ
  Symptom: 54 ps between rising and falling pad delay, which is duty error on the forwarded clock.
  Fix: pre-driver widths rebalanced (third stage PMOS 36 to 56 um, NMOS 18 to 14 um, second stage NMOS
  4 to 3 um). The difference is under 3 ps at every corner.

Clock receiver duty at ss
  Symptom: 52.6 % duty at tt and 54.7 % at ss.
  Cause: a high pad lifts the comparator's tail node to about 1.1 V, and the falling edge waits for it to
  discharge.
  Fix: input pair and tail widened from 4 to 8 um and the mirror narrowed from 4 to 2 um, giving 50.4, 51.5
  and 49.3 % at tt, ss and ff.

Clock receiver skew between inject_p and inject_n
  Symptom: 118 ps between the two phases on one edge.
  Fix: a weak cross-coupled inverter pair between the second-stage nodes of the two phases.

Serializer and mux4
-------------------

mux4 windows of unequal width
  Symptom: window edges differed by 32 ps on rising and 18 ps on falling edges at tt.
  Cause: the output NAND4 was one stack, so the input that switched sat at a different height for each
  window and charged a different inner node.
  Fix: four NAND4 stacks with their inputs rotated. The windows now differ by 0.1 ps.

mux4 duty moved with its load
  Symptom: the window width error went from +5 ps at 5 fF to -22 ps at 20 fF.
  Cause: the NAND4 pull-up was much weaker than its stacks, and the NAND3 skew cancelled it at one load only.
  Fix: NAND4 PMOS from 1.5 to 3 um, NAND3 NMOS from 1.5 to 1.2 um and PMOS from 0.84 to 1.3 um.

One half-select for all four serializer bits
  Symptom: the select edge fell 0.6 ns or less from some retiming edges, and exactly on one for bit 2.
  Fix: each bit has its own select, clk200 resampled on a quarter phase.

Slicers and retimer
-------------------

Slicer decisions stuck at 10 mV of overdrive
  Symptom: with 10 mV at the input the slicer kept its previous decision.
  Cause: the StrongARM outputs drove the top NMOS of the SR latch's NAND stacks, so their gate charge
  followed the latch state and pulled each decision towards the held value by more than 10 mV.
  Fix: the StrongARM outputs drive the bottom NMOS of each stack, whose inner node sits at vss in both states.

Slicer clock-to-q of 370 ps at ss
  Symptom: 370 ps from clk to q at 10 mV at ss, against 300 ps.
  Cause: q could only fall after qb had risen, two stages in series, and a standard-threshold input pair is
  slow at a common mode of 0.855 V.
  Fix: sense inverters with direct pull-downs on q and qb, and a low-threshold input pair of 4 um with an
  8 um tail. Clock-to-q is now 260 ps at ss.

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

Injection-locked ring
---------------------

Detune too weak from stage 0 alone
  Symptom: the detune DAC moved the free-running frequency only -3.4 % and +5.7 %.
  Cause: the stage tails were 2 um wide with their drains at 0.25 V, close to triode, so they did not
  follow the DAC current.
  Fix: tails and diodes widened to 8 um, and a cross-coupled NMOS pair with a fixed tail added to the
  summing stage, so its delay depends strongly on its pair current. The reach is now -7.9 % and +13.1 %.

DAC frequency fell from code 31 to code 32
  Symptom: 424 MHz at code 31 and 413 MHz at code 32.
  Cause: the MSB switch (1 um, source at 0.7 V with body effect) starved its 96-unit segment.
  Fix: switches widened to 4 um, and to 8 um for the MSB.

Band trim could not reach 400 MHz at ss
  Symptom: band 127 gave 392 MHz at ss.
  Cause: the band switches, with their sources on the trimmed node at 0.95 V, starved the MSB segment.
  Fix: trim diode widened to 8 um, and the switches with it.

End detune codes out of lock
  Symptom: codes 0 and 63 did not lock with an injection ratio of 0.29.
  Cause: the summing stage's latch pair resists the injected current.
  Fix: injection tail set to half the ring tail. The lock range is now much wider than the plan's
  7.5 %, which leaves the detune reach short of 0.95 w_L. That remains open.

Quarter-phase spacing error of 40 ps at the mid code
  Symptom: 40 ps spacing error at code 32 at tt.
  Cause: stages 0 and 1 were faster than stages 2 and 3 when free-running, so band trim left stages 2 and 3
  slow.
  Fix: ring tail cut from 6/7 to 4/7 of the detune diode current. The error is 4.3 ps at tt.

Several rings in one deck
  Symptom: a deck with several unsynchronised rings ran about 16 times slower than one ring.
  Cause: they share one time step, set by whichever ring is switching.
  Fix: one ring a deck, with two decks run at a time.

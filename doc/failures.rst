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

Driver impedance spread over corners
  Symptom: 58.7 and 62.8 Ω (pull-up, pull-down) at ss_105C_1v71, 43.4 and 41.0 Ω at ff_n40C_1v89, and a
  57.9 Ω pull-down at ff, 105 °C, 1.71 V, against 50 Ω ±15 %.
  Cause: 38 Ω of the 50 were poly on wide units that spread +15 and −14 % with the resistor corner paired
  with ss and ff, and the 13 Ω of transistor moved the same way, the NMOS most, mostly with temperature.
  Fix: separate pull-up and pull-down legs, each of 0.35 × 0.5 µm res_high_po units (+12.8 and −12.4 %),
  a 450 µm low-threshold NMOS of about 2 Ω, and unit counts centred between the ss and ff corners. The
  ``driver`` bench gives 57.3 and 42.8 Ω at the two ends. The margin is 0.2 to 0.3 Ω, and the larger final
  stage costs 4.85 pJ/bit at tt against the driver's 4.0 pJ budget.

Pad edges skewed with temperature after the resize
  Symptom: rise minus fall delay of −12.6 ps at ss, −40 °C and +11.9 ps at ff, 105 °C.
  Cause: the first stage drove 31.5 µm of second stage, so its slow PMOS edge set the falling path.
  Fix: second stage narrowed to 16/5 µm and the third stage's NMOS set to 43 µm. The skew is within ±4.1 ps
  at the seven corners run.

Clock receiver duty at the bus end
  Symptom: 0.86, 1.56 and 0.14 % duty error at the far end of the loaded bus at tt, ss and ff, against 0.75 %.
  Cause: the antiphase comparator had the pad on the output side of its mirror, so its output rose late by 1.1
  to 1.5 % of the period, and the cross-coupled pair did not cancel it.
  Fix: both phases come from comparators with the moving input on the diode side of their mirror. A complement
  of the pad, from the old antiphase comparator with its mirror widened from 2 to 8 µm, drives the inject_n
  comparator, and the cross-coupled pair is gone. The ``phases`` bench reads 0.09, 0.13 and 0.22 %.

Quarter-phase spacing from the clock receiver's skew
  Symptom: the phases bench gave 12.81 ps at tt (clean-clone CI run of 6efb4f9, schematic), with ck90 to
  ck180 6 to 13 ps short and ck270 to ck0 up to 9 ps long at every code, while stages 2 and 3 held near 1252 ps.
  Cause: inject_n ran through one more comparator than inject_p. At the bus end it fell 56 ps after inject_p
  rose and rose 86 ps after inject_p fell at tt (99 and 109 ps at ss), so the two lines sat high together after
  one pad edge and low together after the other, and stage 0 took its rising crossing 332 ps and its falling
  crossing 314 ps after its input. In fixed-band diagnostic runs at code 32, a complementary clock with no skew
  gave 324 ps for both and 1.66 ps of error, 70 ps of skew gave the same split, and −70 ps its mirror image.
  Stages 1 to 3 moved by under 1 ps.
  Tried: one pair with two mirrored outputs (1.6 ps, but 1.4 % duty at ss), and a second comparator in the
  inject_p path (5.6 ps, 0.5 % duty).
  Fix: inject_n is driven from the complement directly, and MP1N is 0.75 µm so that inject_n falls with
  inject_p's rise. The phases bench on commit 89de5d7 gives 8.21, 12.65 and 7.66 ps at tt, ss and ff, with a
  bus duty error of 0.434, 0.299 and 0.467 % against 0.145, 0.145 and 0.295 % before. Without the second
  comparator each line's own duty error is balanced only by sizing. The mismatch samples did not improve
  (15.2 to 57.7 ps, 10 of 16 within 25 ps, on the same draw).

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

Lane transient too slow for CI
  Symptom: 17 to 20 CPU min for the tt lane transient against 12.
  Cause: the kit flip-flops were three quarters of the lane's 1,625 transistors (serializer 728, retimer
  484), evaluated at about 26,000 time points that the ring and the channel's T lines set.
  Fix: the project's own TSPC flip-flops with a static output inverter (11 devices), a 13-flop serializer
  and 14 flops in the retimer, and comparison from 40 ns. The transient takes about 610 CPU s at tt.

Retimer reset release not synchronised
  Symptom: the divide-by-two left reset at an arbitrary point of the ck90 cycle and could go metastable.
  Fix: a two-flop synchroniser on the retimer's ck90 clock releases the divider. Assertion stays
  asynchronous.

TSPC hold time read against the wrong edge
  Symptom: hold times of 130 to 165 ps in a flip-flop bench.
  Cause: setup and hold were taken against the source's clock edge, not the flip-flop's own clock pin.
  Fix: measured at the clock pin, the hold needed is 21 to 39 ps over the corners.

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

Phase buffer edge made by a PMOS barely on
  Symptom: 33.3 ps spacing error at ss_105C_1v71 with ck90 and ck270 about 25 ps early, and 3 of 16 mismatch
  samples within 25 ps at tt.
  Cause: each ck rose after the amplifier's rising output, which a PMOS barely on at the ring's 1.03 V crossing
  pulled up at 3.4 V/ns. The buffer took 489 ps on ring1 and 463 ps on ring3, and its delay moved 11.8 ps for
  10 mV on that PMOS and about 11 ps sigma from the 0.5/0.15 um NMOS of the first inverter.
  Fix: an NMOS pair on a mirrored tail, the timed edge pulled down through the pair, and three inverters. The
  buffer takes 335 and 328 ps, and the phases bench gives 14.5 ps at tt and 16.5 ps at ss. With four mismatch
  samples at tt, 2 were within 25 ps (39.8, 17.3, 16.8 and 32.0 ps). In the worst sample the ring's own taps
  were 15 ps off, from delay-stage mismatch.

Wider phase buffer pair slowed the ring
  Symptom: with a 2 um NMOS pair, band 127 at ss, -40 C gave 415.3 MHz against 425.3 MHz.
  Cause: the pair's gate charge sits on a tail held near 0.15 V, where the old PMOS inputs were mostly off.
  Fix: a 1.6 um pair, 424.8 MHz. Each 0.1 um of pair width costs about 0.6 % of ring frequency.

Ideal capacitor in the dummy buffer loads
  Symptom: buffer_load, the dummy phase buffer on ring stages 0 and 2, held a plain 5 fF capacitor in place
  of the phase buffer's first inverter, which can't be drawn or extracted. No test looked for such an element.
  Cause: the dummy was cut down to the buffer's input stage, and the first inverter's gates were kept as a
  lumped estimate.
  Fix: the phase buffer's own first inverter (Mp1 2/0.15, Mn1 0.42/0.15), its output on a 1 fF wire load,
  and tests/test_netlists.py, which fails on any element of a netlisted leaf cell that is neither a kit
  device nor an estimated wire load. On commit 1239720 (schematic, one bench a run) the ring bench gave lock
  edges 360.0 and 431.3 MHz and a largest step of 28.1 ps at tt, and at ss, -40 C, 1.71 V 413.2 MHz, 0.376 UI
  and 98.0 ps, against 413.7 MHz, 0.37 UI and 107.9 ps before. The phases bench gave 7.68 ps at tt, and in run
  21 the 16 mismatch samples at tt gave 14.6 to 57.5 ps against 15.2 to 57.4 ps in run 20.

Quarter-phase spacing with the new phase buffer
  Symptom: with the new phase buffer and the mended replica amplifier the phases bench gives 27.9 ps at tt at
  code 32, against 14.5 ps in the buffer's own run. The spacings are 643, 597, 642 and 618 ps, so ck90 and
  ck270 (from ring3) sit about 17 ps late against ck0 and ck180 (from ring1), and ck180 and ck270 about 10 ps
  early against ck0 and ck90.
  Cause: stage 0 is still set 6 to 9 % faster than a delay stage to cancel the old buffer's 25 ps later timing
  of ring1, which the new buffer cuts to about 7 ps, so the compensation now overshoots. The buffer's own run
  also differed in bias: the band had been trimmed without the 1 Mohm shunt (see "Band trim on a different
  bias from the lane"). The 10 ps between the p and n sides is the ring's own duty error.
  Tried: stage 0's tail 5.5 % smaller gave 28.0 ps, no change, since the replica loop sets the load's
  resistance from the replica's current and stage 0's delay follows that, not its tail.
  Fix: every stage-0 current (ring tail, injection tail and replica) at 40 units of the detune diode against
  36, at an unchanged swing. Stage 0's free-running delay is then 1.002 and 0.992 of a delay stage's at tt and
  ss, and at ff stages 0 and 1 together match stages 2 and 3 within 1.2 %. The phases bench on the new cells
  gave 12.4, 16.8 and 15.6 ps at tt, ss and ff.
  Earlier attempts at the spacing row: the second ring (23 to 54 ps), the third ring (21.1, 33.3 and 11.5 ps
  at tt, ss and ff), the new phase buffer (27.9, 19.0 and 13.4 ps in a ``make test`` run of fe918bc) and stage 0's smaller tail
  (28.0 ps at tt).

Stage-0 trials on a fixed band
  Symptom: in a locked scratch ring on a fixed band, a 10 % smaller stage-0 current, weaker pull-ups or a
  smaller replica reference each moved stage 0's delay by under 2 ps.
  Cause: the injection sets the period of a locked ring, so stage 0 takes up whatever part of the half period
  the delay stages leave. A change to stage 0 acts only through the band that trim then picks.
  Fix: each trial searches the band again before it is judged.

Replica share cut cost late deskew at ff
  Symptom: with stage 0's replica tail at 0.9 of its share the spacings held (16.2, 15.1 and 10.6 ps), but at
  ff code 0 reached only +0.448 UI in the phases bench, and 0.434 UI against 0.693 UI in a scratch ring.
  Cause: a smaller replica current raises the load gate, which at low codes then sits near the top of its
  range. The diode load takes over and the delay stops following the detune. This is the likely cause and was
  not shown directly.
  Fix: all of stage 0's currents scaled together, with the replica's share unchanged. The scratch ring gives
  0.613 UI and the phases bench +0.505 UI at code 4.

Quarter-phase spacing under mismatch
  Symptom: in every ring so far some of the 16 mismatch samples at tt miss 25 ps.
  Cause: in the worst sample of the phase buffer's own run the ring's taps were 15 ps off from delay-stage
  mismatch, and the phase buffer's input offset over the ring's slope adds to it. The two have not been
  separated yet.
  Tried: the third ring with the old phase buffer gave 20.6 to 116.5 ps (mean 43.6 ps, sigma 23.6 ps), 3 of
  16 within 25 ps. The NMOS-pair phase buffer gave 39.8, 17.3, 16.8 and 32.0 ps in four samples, and with the
  mended replica amplifier 17.7 to 63.4 ps (mean 34.8 ps, sigma 14.2 ps), 5 of 14 within 25 ps, in a ``make test`` run of fe918bc.
  Stage 0 matched to a delay stage and the stiffer bias net gave 11.5 to 52.9 ps (mean 29.5 ps, sigma
  11.5 ps), 5 of 16 within 25 ps, on a nominal 12.4 ps in run 3 of the README.
  Fourth attempt, by sensitivities: every device group on the path moved by its own threshold sigma, one
  group a run (datasheet, Quarter-phase spacing sensitivities). The worst spacing's predicted sigma was
  26.3 ps, from the phase buffer's pair (31 %), the tail mirrors of stages 2 and 3 (22 %), stage 0's replica
  (14 %) and its loads (12 %). The tail mirrors went to 32/2 µm and the replica four times over, and the
  prediction fell to 22.1 ps, with the buffer pair then 44 %. On the same 16 seeds at tt this gave 15.0 to
  55.5 ps (mean 26.6 ps, sigma 10.7 ps, 10 within 25 ps), and it narrowed the lock range (see "Sizing step
  narrowed the lock range"), so it was taken back.
  Fix: not yet. The groups left sit on ring nodes: about six times the buffer pair's area and three to four
  times the stage loads' would reach 6 ps, which about doubles the ring's node capacitance and needs a
  re-biased ring and band.

Sizing step narrowed the lock range
  Symptom: with the delay stage's tail mirror at 32/2 µm and stage 0's replica four times over, the ring bench
  at tt gave ω_L of 7.79 % against 9.05 % (lock edges 364.0 and 425.5 MHz), a largest deskew step of 35.3 ps
  against 29.4 ps, and at ss, −40 °C, 1.71 V it stopped because code 32 did not lock after band trim (commit
  8e725a9, schematic). The same bench on a copy with the old stage sizes and the new clock receiver gave
  exactly the old figures, so the sizes did it.
  Cause: not separated between the mirrors and the replica. A narrower lock range at ss cold leaves the
  trimmed frequency, 4.4 % above the lock centre there, outside it.
  Fix: the step taken back (commit 2cf229e).

Bias mirror trimmed at the operating point slowed the ring
  Symptom: band 58 against 49 at tt, and 370.7 against 386.9 MHz free-running at band 49, after the delay
  stage's tail mirror went from 8/0.5 to 32/2 µm.
  Cause: at the balanced operating point the 32/2 tail carried 5 % more than the 8/0.5, so Mref was cut from
  35 to 33 units, but in the running ring the two tails carry about the same, and the ring lost 4 %.
  Fix: Mref back to 35 units. The tt band is then 50, and band 49 gives 385.6 MHz.

Widened single replica devices moved load_gate
  Symptom: load_gate 43 mV lower at the operating point with stage 0's replica devices four times as wide.
  Cause: one 2.52 µm device has another threshold than a 0.63 µm one, so the replica no longer copied half of
  stage 0.
  Fix: four copies of each device (mult 4). load_gate is back to 0.4094 V.

Sensitivity run lost lock at the early end code
  Symptom: on the resized cells at tt, code 47 (−0.51 UI) entered straight from code 32 beat against the clock
  for 120 ns, and with band 49 and code 52 the ring never locked.
  Cause: a 15-code step in one jump next to the early lock edge, where the phases bench steps 32, 40, 47.
  Fix: the early code is entered through a code halfway there, every measured code is checked for lock, and
  the codes and band come from the table's own nominal run.

Sensitivity prediction above the samples' spread
  Symptom: drawn from the sensitivities, the worst error of a sample has a mean of 37.6 ps and 21 % of draws
  within 25 ps, against 25.9 ps and 11 of 16 for CI's samples on the same cells.
  Cause: not separated. The symmetry and scaling that stand in for direct runs are off by 20 to 40 % of the
  change where checked, runs differ by about 0.23 ps a spacing, and the band is held fixed where each sample
  trims its own.
  Fix: not yet. Direct runs of the scaled devices are the next check; the ranking of the groups is used.

Phases bench stopped on its own recheck
  Symptom: at ss and in 4 of 16 mismatch samples the bench stopped with "code 16 was taken as settled, but its
  spacings moved by more than 0.8 ps in the last 10 ns".
  Cause: the control's measures and the Python edges on the written table take windows and crossings a little
  differently, and the recheck allowed them only 0.01 ps apart (0.839 ps on the table for a code that the
  control had taken below 0.8 ps).
  Fix: 0.2 ps between the two.

Phases bench short of seven codes
  Symptom: in 2 of 16 mismatch samples at tt and at ss, −40 °C, 1.71 V the bench stopped with six locked codes
  in the deskew range.
  Cause: in sample 5 the up side took 40 and 48, and code 56 did not settle within 80 ns, so that side ended
  at 48 without trying the codes between. The down side took 24, 16, 9 and 10, and code 9 lay past half a UI,
  which left six codes in the range.
  Fix: a side that meets an unlocked code walks back inward one code at a time until a code settles, and
  the second side fills in codes, each in the middle of the widest gap, until seven lie within the range. In
  replays of samples from a ``make test`` run of fe918bc, sample 5 ends with seven codes (55 to 10) and 71.2 ps, and sample 16 with seven
  codes (55 to 17) and 35.1 ps. Code 56 in both samples was locked, but its four-period spacings moved 1 to
  1.5 ps from period to period, above the 0.8 ps bound, so sample 16's down side stops at code 17 (0.24 UI)
  and its range is short of the true reach on that side.

Phases bench over its CPU budget
  Symptom: 507 to 850 CPU s a run in a ``make test`` run of fe918bc against 60 s. The bench needs two start-ups and 8 or 9 codes of
  28 to 73 ns each, 550 to 650 ns of transient, at about 0.8 CPU s a simulated ns under load. Device
  evaluation takes 78 % of the analysis time (2,518 equations). The same deck took 918 CPU s under heavy load
  and 521 s later on a lighter one.
  Tried: a maximum step of 30 and 40 ps took as long as 20 ps (68 and 63 against 67 CPU s on a 40 ns cut),
  since truncation error sets the step (13.4 ps on average), and moved the spacings by 1.0 and 1.7 ps;
  reltol 5e-3 saved 2.5 % of the iterations and moved spacings 1.1 ps; trtol 14 saved 4 % and moved them
  1.7 ps; 36 settling rules replayed on the tt waveforms each moved a phase by 0.009 UI or a spacing by
  0.84 ps once they saved more than 7.5 ns; a down side spread over the up side's reach saved up to 100 ns at
  ff but moved a phase by 0.008 UI, because a code's phase and spacings depend on the code it was entered
  from. A stiffer bias net (see "Codes slow to settle after a detune step") cut the stepping time by about a
  third. Earlier, slips were decided at once and the sides' stride planned from the measured slope.
  Fix: partly. Both sides now run in one transient after one start-up, the band decks run 12 ns, and a
  mismatch sample measures only the mid code and the code nearest each end of its range (see "Phases bench
  sample walked to its end code one code at a time" and "Mismatch samples over their CPU budget"). The budget
  is now 240 s at a corner and 150 s a sample. In run 8 the corners took 231 to 287 CPU s and the samples 111
  to 237 s (mean 178 s), paced by the codes' settling, so the run at ss and the samples are still over.

Quarter-phase spacing error of 40 ps at the mid code
  Symptom: 40 ps spacing error at code 32 at tt.
  Cause: stages 0 and 1 were faster than stages 2 and 3 when free-running, so band trim left stages 2 and 3
  slow.
  Fix: ring tail cut from 6/7 to 4/7 of the detune diode current. The error is 4.3 ps at tt.

Several rings in one deck
  Symptom: a deck with several unsynchronised rings ran about 16 times slower than one ring.
  Cause: they share one time step, set by whichever ring is switching.
  Fix: one ring a deck, with two decks run at a time.

Stage 0 hysteretic (first ring)
  Symptom: ω_L of about 17 % against 7.5 to 10 %, detune reach of 0.44 to 0.7 ω_L, deskew short of 0.5 UI
  at ss and ff, and spacing moved by the detune by up to 30 ps.
  Cause: the cross-coupled NMOS pair on a fixed tail in the summing stage, and a swing that followed the
  detune current.
  Fix: this ring was the first of the attempts at the ring rows. Stage 0 was rebuilt without any
  cross-coupled pair (next entries).

Stage 0 on replica-held triode loads (second ring)
  Symptom: ω_L of 9.6, 7.9 and 19.2 % at tt, ss and ff, stage 0 slower than a delay stage by 7 to 19 %, and a
  quarter-phase spacing error of 23 to 54 ps at the slicer clock pins, while the ring's own taps were within
  2.3 ps.
  Cause: stage 0 swung 0.45 to 0.55 V with its low level near 1.2 V, unlike the regenerative delay stages,
  so stage 1 turned out a ring1 waveform unlike ring3 and the phase buffers switched the two at different
  points.
  Fix: none in this ring. It is the second attempt, and its figures stand in ``signoff/pending``.

Stage 0 at a delay stage's levels (third ring)
  Symptom: with stage 0's low level and swing matched to stage 2's within 0.03 V, the phase buffers still
  switched 27 to 31 ps later on ring1 than on ring3.
  Cause: stage 0's rising edge leads, so its differential crossing sits at 1.2 to 1.55 V, while a delay stage's
  falling edge leads and its crossing sits at 1.03 V. Stage 1 passes that difference on to ring1. A ring of
  four delay stages is symmetric to 0.04 ps.
  Fix: a PMOS diode beside the triode load and small pull-ups fed forward from the opposite input bring the
  gap to about 17 ps, and stage 0 is set 6 to 9 % faster than a delay stage so that its tap error cancels the
  rest. The ``phases`` bench gives 21.1, 33.3 and 11.5 ps at tt, ss and ff. The 1.5 % delay match is traded
  for it and stays in ``signoff/pending``.

Deskew and lock range at ff, three rings
  Symptom: deskew short of 0.5 UI at ff_n40C_1v89 in every ring tried.
  Cause: the lock range at ff is about twice the one at tt, so a detune sized at tt moves the phase less.
  Attempts: the first ring (latch pair, ω_L near 17 %) reached 0.37 UI late at ss and ff. The second (triode
  stage 0) had ω_L of 19.2 % at ff. The third (stage 0 at a delay stage's levels) has ω_L of 15.8 % and
  reaches 0.398 UI early and 0.328 UI late at ff, while tt and ss pass. The rows stay pending with these
  figures.

Replica amplifier could not pull the load gate low
  Symptom: the triode loads saturated at the bottom of the swing and stage 0's swing stayed small.
  Cause: an NMOS-input amplifier could not take the load gate below about 0.3 V.
  Fix: a PMOS-input amplifier, which reaches about 0.1 V.

Replica devices without a model
  Symptom: "could not find a valid modelname" for the replica's PMOS.
  Cause: the kit has no PMOS bin under 0.42 µm of width.
  Fix: four replica units and L = 0.5 µm loads.

Load gate at its floor at code 63
  Symptom: the load gate fell to 0.04 to 0.06 V at code 63 and the swing grew from 0.66 to 0.83 V over the codes.
  Fix: a wider triode load and a smaller diode. The gate now runs from 0.55 V at code 0 to 0.14 V at code 63.

Deskew lopsided with a frequency-linear DAC
  Symptom: equal frequency steps moved the locked phase +95 degrees at code 14 but only −40 degrees at code 63.
  Cause: the injection tail follows the detune current, so the lock holds harder at high codes.
  Fix: two units a step below code 32 and six above. The phase now reaches half a UI each side at tt and ss,
  but the frequency reach below code 32 is only 0.55 to 0.64 ω_L (``signoff/pending``).

Band trim short at ss, −40 °C
  Symptom: 396 MHz at band 127 at ss, −40 °C, 1.71 V.
  Fix: the delay stages' reference from 34 to 35 units. The margin is one band step.

Band trim short at ff, 105 °C, 1.71 V
  Symptom: at this crossed corner the phases bench trimmed to band 0, which runs at 411.3 MHz at code 32, and
  the late deskew reached only +0.40 UI. With the old phase buffer band 4 gave 400.9 MHz there.
  Cause: the new phase buffer puts 4.8 fF on each ring node against 5.8 fF, so the ring runs faster and the
  lowest band no longer reaches 400 MHz.
  Fix: the fixed part of ring_bias from 120 to 114 units. Band 0 at ff, 105 °C, 1.71 V runs at 385.6 MHz and
  band 127 at ss, −40 °C, 1.71 V at 414.3 MHz, each 3.6 % beyond 400 MHz (scratch band decks on the new
  cells).

Load gate held at vdd after a fast supply rise
  Symptom: bias settled, but stage 0's outputs stayed at 0 V for 30 ns or more after a 2 ns supply ramp.
  Cause: the replica loop's hold capacitor was a PMOS to vdd, which carried the load gate up with the supply.
  Fix: a MIM capacitor of about 500 fF to vss. A scratch run with an NMOS capacitor to vss started the ring
  within 7.5 to 12.5 ns of the ramp at ff, tt and ss. The MIM version has not yet been run with a ramp.

Triode loads in every stage
  Symptom: every ck output stayed low.
  Cause: the stages' output common mode sat at 1.45 to 1.6 V, above the 1.15 to 1.2 V that the phase buffer
  accepts.
  Fix: the delay stages went back to their regenerative loads.

Parked injection gates unequal
  Symptom: with injection off the gates sat at 0.968 and 0.832 V, and the free-running ring ran at 54/46 duty.
  Cause: the divider's 9 µA flowed through the switch that shorted the two gates.
  Fix: each gate is parked on a vdd/2 node through its own switch, so no DC current flows in a switch.

Replica loop rang
  Symptom: the ripple on stage 0's load gate grew from 9 to 28 mV over 80 ns, and the swing wandered.
  Cause: 150 fF on the load gate against the amplifier's output resistance.
  Fix: Mhold of 16/4 µm, about 500 fF.

Ring stalled after power-up at ff
  Symptom: on the lane's clock path at ff_n40C_1v89 the ring stopped from about 10 ns to 105 ns, with ibias at
  1.889 V and 152 mA drawn from the lane supply at the operating point.
  Cause: device bypass (``.options bypass=1``) let ngspice's gmin stepping accept an operating point that broke
  Kirchhoff's current law. About 3 pF of mirror gates on ibias and 5 pF on the bias net then recovered on 20 and
  about 50 µA.
  Fix: bypass is off in the lane and clock-path decks (the lane transient costs about 3 % more at tt).

Bias nets dragged to vdd by a fast supply rise
  Symptom: no ring for 40 ns or more after a 2 ns supply ramp from 0 V.
  Cause: the mirror gates' capacitance to vdd carries ibias and the bias net up with the supply, and only the
  bias currents pull them back.
  Fix: ring_bias has two start-up kicks to vss, on ibias and on the bias net, each driven by a detector that
  sees no current in its net. Each kick turns off once its net carries current, and none is on at the
  operating point.

Carry steps of the detune DAC
  Symptom: in the 64-code sweep the ring reads unlocked at codes 31 and 15 and the phase steps back from code 47
  to 48.
  Cause: at the carry steps (32 to 31, 16 to 15, 47 to 48) every bit switches at once, and the DAC current dips
  or overshoots before the new bits settle. The bias net takes tens of ns to recover.
  Fix: with the replica loop mended, the bias net still dipped 4 to 6 mV on a code step and took about 50 ns
  to recover, and the locked phase crept with it (see "Codes slow to settle after a detune step"). The bias
  diode now runs at twice the trimmed current, and the dip is 1.7 mV and gone in about 20 ns.

Codes slow to settle after a detune step
  Symptom: the phases bench stopped with five or six codes in the deskew range, and whether it did flipped
  between two trims of the same current (bands 43 and 49).
  Cause: each code step couples charge from the switched DAC units into the bias net. The net dipped 4 to
  6 mV and recovered in about 50 ns, and the locked phase crept with it. A 1 nF capacitor from the bias net
  to vdd, tried only as a diagnosis, removed the creep; 2 and 4 pF made the dip smaller but slower.
  Fix: ring_bias's bias diode at twice the trimmed current (116 units against 58, fed by a mirror of 4
  against 2), which halves the bias net's impedance. Codes settle in 28 to 63 ns against 45 to more than
  80 ns.

Ring locked far outside its pull-in range
  Symptom: chirps that started at 473 to 478 MHz at tt found the ring locked, while a slipping ring pulled in
  only at 471.5 MHz.
  Cause: a ring started from rest under injection locks well outside the range that it pulls into.
  Fix: each chirp's ring runs free first, and injection is enabled at 3 ns, as after band trim.

Lock edges predicted by Adler's relation
  Symptom: predicted edges of 328 and 459 MHz against chirped edges of 331.7 and 471.9 MHz at tt, so the low
  edge took three chirps and the ring bench 22 CPU minutes.
  Cause: the locked phase does not follow a sine over the whole range.
  Fix: two probes held 20 % either side of the free-running frequency measure the beat, and Adler's beat
  relation through both gives 356.0 and 434.0 MHz against chirped 359.2 and 432.9 MHz at tt. One chirp a
  side now suffices, and each chirp stops once the ring has locked.

Sweep lead too short
  Symptom: with code 32 held 30 ns before the first step, every phase of the table moved by -0.041 UI.
  Cause: the ring settles at code 32 with a time constant of about 4 ns after the kick, plus the replica loop.
  Fix: a 50 ns lead.

Time step moved the phase table
  Symptom: at code 36 the locked phase read -0.1162, -0.1170, -0.1187 and -0.1193 UI with 10, 20, 30 and 40 ps
  steps; free-running decks lost 0.025 % at 30 ps.
  Cause: integration error, since cubic interpolation of the crossings gave the same values.
  Fix: the sweeps, band and free-running decks keep a 20 ps step; start-ups, probes and chirps, whose figures
  did not move, take 30 ps.

Detune DAC starved at ss, −40 °C
  Symptom: at ss, −40 °C, 1.71 V (a crossed corner) the ring bench gave a deskew step of 70 ps, the phase
  stepping back at codes 15 to 16, 31 to 32 and 47 to 48, and only 0.27 UI of early deskew.
  Cause: the DAC's NMOS steering switches have their sources at the detune node, near 0.8 V, so their
  threshold is about 0.92 V under a 1.71 V gate. At code 63 the lower bits 4 and 5 deliver 56 to 58 % of their
  weight and the upper bits, two switches in series, stop at about 6.5 µA each. At tt and ff every bit is
  within 0.1 % of its weight. Scratch decks of the DAC and the ring at code 0, 32 and 63 showed it.
  Fix: not yet. Low-threshold switches with upper bits 3 and 4 widened put every bit on its weight at ss,
  −40 °C and leave ff unchanged in a scratch deck. With the two changes of the next entry the scratch ring
  bench there gives lock edges of 362.0 and 423.3 MHz, a monotonic table with a 44.6 ps step and 0.42 UI of
  early deskew, and ff keeps every ring row. Those cells are not in the project yet.

Injection pair parked at its threshold at ss, −40 °C
  Symptom: at the same corner the injection-off frequency lies 4.4 % above the chirped lock centre, against
  0.6 to 1.1 % at the corners of record.
  Cause: with injection off both injection gates are parked at vdd/2, 0.855 V, barely above the NMOS
  threshold there, so the injection tail sits in triode and carries 78 % of its on-current (87 % at tt).
  Fix: not yet. A parking level near 1.14 V (the pull-up resistor halved) brings the offset to 1.95 % in the
  scratch ring bench, but at tt it raises the offset from 1.10 to 1.25 % and the deskew step to 39.25 ps,
  over 39 ps. A level of 0.58 vdd leaves 4.16 % at ss, −40 °C. Injection gates that follow the ring's input
  while injection is off overshoot to −1.7 % and run band trim to its top code. Once the DAC delivers its
  full current, the replica loop drives the load gate to 0.02 V at code 63, and a triode load of 3.2 µm
  against 2.4 µm gives it some room. The lock centre at ss, −40 °C is only about 401 MHz at band 127, so a
  fix of the offset also needs a wider band range there.

Injection ratio read at the metastable point
  Symptom: the ring bench printed an injection ratio of 0.42 at ss, −40 °C, 1.71 V, against 0.28 to 0.29
  at every other corner.
  Cause: the ratio comes from a DC operating point, where the ring sits at its balanced point. There stage 0's
  inputs lie below the NMOS threshold at ss, −40 °C, and its ring tail falls into triode. While the ring
  oscillates the ratio is 0.279, as at tt.
  Fix: not yet in the project. Read from the tail currents of the locked sweeps, averaged over whole clock
  periods, the ratio is 0.278 to 0.283 at ss, −40 °C and 0.276 to 0.278 at tt.

Bus duty error at ss, −40 °C
  Symptom: the phases bench gave a duty error of 1.92 % at the bus end at ss, −40 °C, 1.71 V, against
  0.75 %.
  Cause: the clock receiver's complement comparator compares the pad with vref = vdd/2, which is at the
  NMOS pair's threshold there. Whenever the vref-side device carries the tail, the tail node collapses and
  that edge slows. Its output rises 190 ps after a falling pad and falls 79 ps after a rising one (77 and
  64 ps at tt).
  Fix: not yet. Low-threshold input pairs give 1.08 % in a scratch deck of the clock path. Balancing the
  mirror edge against the direct edge by sizing does not hold over the corners, so a comparator whose two
  outputs come from one pair is the next step.

Ring bench stopped at ss, −40 °C
  Symptom: at the crossed corner ss, −40 °C, 1.71 V the ring bench stopped with "2 edges after 1e-08 s, too
  few for a period".
  Cause: band 0's frequency was read from the start-up runs between 10 and 20 ns, and band 0 runs near
  240 MHz there, a period of 4.1 ns.
  Fix: start-up runs of 25 ns, read from 10 ns.

Chirp stopped again at once after resume
  Symptom: a chirp checked every 10 ns stopped at every later check time without advancing.
  Cause: ngspice keeps a breakpoint condition such as ``stop when time > t`` true after ``resume``.
  Fix: ``delete all`` before each ``resume``.

Band trim on a different bias from the lane
  Symptom: the phases bench put code 0 at +0.19 UI where the ring bench had +0.76 UI at tt, and code 60 did not
  lock.
  Cause: the lane and clock-path decks carried a 1 Mohm shunt on ibias beside the 20 uA source, which the band
  search's decks did not. The ring drew 20.7 uA, 3.5 % more, and ran 2.85 % (about 0.31 omega_L) above the
  frequency that band trim had found.
  Fix: every ring deck has the same source and shunt. With the same bias and settled codes, a ring on the bench
  source and one at the end of the real clock path agree within 0.03 UI at codes 0, 8, 56 and 63 at tt.

Detune paced by the replica loop
  Symptom: after a code step the locked phase crept for hundreds of ns. From 32 to 0 at tt it reached +0.23 UI
  in 40 ns, +0.45 UI in 140 ns and +0.95 UI when settled, so a 25 ns sweep read +0.76 UI at code 0.
  Cause: stage 0's resistive loads make its delay depend on load_gate, not on the tail current directly, and the
  replica loop moved load_gate with a time constant of 66 ns (code 56) to 150 ns (code 0). The training's
  settling allowance of 40 to 120 ns is far shorter.
  Fix: the loop's amplifier was starved (next entry). With it mended, load_gate slews at about 20 mV/ns and the
  replica is within 5 mV 21 to 36 ns after a full-range code step at tt and ff.

Replica loop stuck after a supply ramp
  Symptom: after a 2 ns supply ramp at ff_n40C_1v89 the ring ran free at 650 to 670 MHz for more than 400 ns
  at its trimmed band, with load_gate at 0.05 V climbing 0.12 mV/ns.
  Cause: the replica amplifier's standard PMOS pair (threshold 0.96 V at tt, 1.05 V at ff) had its gates only
  0.85 to 0.95 V below vdd, so the amplifier drew 0.11 uA at ff and 0.66 uA at tt against about 15 uA, at the
  operating point as well as after a ramp.
  Fix: a low-threshold PMOS pair (L = 1 um) and a long, wide low-threshold NMOS mirror. The tail now carries
  12 uA, and the ring locks 37 to 45 ns after a 2 ns ramp at ff and 70 ns after it at tt. The ring bench has a
  supply-ramp case that must lock. The operating point moved by under 1 mV and the ring frequency by 0.02 %.

Low-threshold pair with a short mirror
  Symptom: the free-running frequency at tt fell 1.3 %.
  Cause: a 20 to 29 mV amplifier offset, from the pair's drain-voltage sensitivity with the mirror diode at
  0.79 V against load_gate at 0.34 V.
  Fix: L = 1 um for the pair and an L = 2 um mirror that sits near load_gate. A mirror of W = 16 um gave 25 %
  overshoot at ss code 0, since its gate capacitance put a pole near the loop's crossover, so W = 8 um.

Ring slow to lock after a ramp at ss
  Symptom: at ss_105C_1v71 the ring locks 91 to 129 ns after a 2 ns ramp, against 37 to 70 ns at ff and tt.
  Cause: ring_bias's reference kick lets go at about three quarters of the current, and ibias then creeps with a
  time constant of 20 to 25 ns, so the ring runs 5 to 10 % slow and slips until about 80 ns.
  Fix: none yet. The logic's band trim starts microseconds after power-up, and the ring bench judges the
  supply-ramp case over 130 to 150 ns.

Phases bench took unsettled codes as locked
  Symptom: code 40 measured 1.1 ps off its long-hold spacing, and code 56 was reported locked at -0.35 UI at tt
  while its lag ran at -1.7 ps/ns for 150 ns.
  Cause: the lag overshoots after a step and passes through zero drift, and a slow slip near the lock edge does
  the same, while the spacings still creep with the replica loop.
  Fix: a code is accepted when all four spacings moved less than 0.8 ps over 10 ns, with the lag bound kept only
  against slips, and the Python side repeats the check on the saved waveforms with the same edges and pairing.
  A code not settled within 80 ns counts as unlocked.

Faster replica amplifier alone did not speed the detune
  Symptom: with the replica amplifier's tail at 45 units against 15, a one-code step still took 25 to 30 ns
  to settle within 1 ps at tt, and 32 to 40 took 35 ns.
  Cause: the DAC units that a code step switches moved charge into the shared bias net (0.6 mV on a one-code
  step, 6 mV on an 8-code step or a carry), and every stage followed it for 15 to 25 ns. The faster loop
  followed it too, so load_gate overshot and the phase undershot by 22 ps.
  Fix: the DAC's units hang on a gate net of their own, a diode at the bias diode's density fed twice the
  trimmed current, and the replica loop's hold capacitor is halved to about 250 fF. The shared net now moves
  by 0.5 mV or less, and mid-code steps settle in about half the time (datasheet, Settling).

Replica amplifier offset moved with its tail
  Symptom: with the amplifier's tail tripled the replica sat 3.4 mV lower at tt, stage 0 ran 0.5 % slow, trim
  moved from band 49 to 50, and at ss the settled phase at code 57 moved by 0.06 UI.
  Cause: the mirror load carried three times the current, so its diode sat higher against load_gate.
  Fix: the tail went back to 15 units. The smaller hold capacitor and the DAC's own gate net carry the settling.

Settling near the ends of the deskew range
  Symptom: 8 to 7 settles in 52.6 to 62.6 ns and 16 to 15 in 35 to 38 ns at tt and ss, against 8 to 18 ns at
  mid codes, before and after the bias and loop changes.
  Cause: the ring's own pull into lock, whose time constant grows near the lock edge as Adler's relation
  predicts (10 to 12 ns at code 7 against about 4.5 ns at code 32). A scratch run with load_gate and the bias
  net held by ideal sources still took 52.6 ns for 8 to 7 at tt.
  Fix: none in the bias net or the replica loop. Only a stronger injection would shorten it, and the
  injection ratio is held for ω_L.

Lower high lock edge at ss with the smaller hold capacitor
  Symptom: after the settling change lock_high at ss_105C_1v71 came out near 424.0 MHz against 426.2 MHz.
  Cause: about 2.0 of the 2.2 MHz comes with the smaller hold capacitor (a run with 500 fF gave 426.0 MHz). How
  the capacitor moves the edge was not traced.
  Fix: the smaller capacitor was kept for its settling, since the row still holds with 4 MHz to spare.

Ring bench read a code before it had settled
  Symptom: with a 25 ns dwell at tt codes 61 and 62 read locked and the worst step 33.5 ps; with 100 ns they
  slipped and the worst step was 28.3 ps.
  Cause: a code step settles in 10 to 60 ns, so the last 10 ns of a 25 ns dwell still held its settling.
  Fix: each code is held until the lag's spread over the last 10 ns is at most 1 ps, and a code not settled
  within 48 clock periods, or whose lag runs a whole UI, ends its side. Against a 100 ns dwell at tt the table
  differs by at most 3.81 ps (datasheet, Ring).

Locked code at ff never read settled
  Symptom: in a clean-clone CI run the ring bench at ff_n40C_1v89 ended its upward sweep at code 35, unsettled
  after 120 ns with a lag spread of 1.29 ps, so deskew_early read 0.055 UI.
  Cause: the edge lags alternated between 741.56 and 742.85 ps on alternate clock periods for the whole hold,
  a pattern of the interpolated crossings on a time-step sequence that repeats every two periods, not a
  movement of the phase.
  Fix: the settling is read on the means of each two neighbouring edges. A code can now be taken 15 ns after
  its step instead of 12.5 ns. The ring bench at ff then swept codes 0 to 61 with every row met.

Fixed-dwell comparison stopped at a slipping code
  Symptom: ``make ring-dwell`` at tt on the final cells stopped after its sweeps with "code 62 has a lag spread
  in the run or the table only".
  Cause: a slipping ring skips or doubles a ck0 edge, so the run's one lag a clock period and the table's every
  edge can differ in whether two-edge means span the last 10 ns. The bench took any such difference as a fault.
  Fix: the run and the table must agree only on codes that held their phase.

Settling read between the two ends of the window
  Symptom: at tt codes 28 and 30 were taken 12.5 ns after their steps, the lag at the two ends of the last
  10 ns being 0.3 and 0.5 ps apart, while it had dipped by 2 ps in between.
  Cause: after a code step the lag jumps, turns back and creeps on, so two samples 10 ns apart can agree while
  the lag moves.
  Fix: the settling is the lag's spread over every ck0 edge of the last 10 ns.

meas keeps seven digits
  Symptom: the ring bench's run took code 27 as settled while the written table read 1.03 ps, and the two
  readings differed by up to 0.64 ps.
  Cause: a meas result is kept to seven significant digits, 0.1 ps for an edge time near 1.3 µs.
  Fix: the lag is measured as one trigger-to-target interval, which keeps 1e-16 s. Run and table agree within
  0.001 ps, and the bench prints the difference.

Lane power-up moved by the transient's resolution
  Symptom: once the ring bench's lane power-up run was stopped at lock, the ring locked 10 ns later than in the
  uninterrupted run.
  Cause: the interactive run used a different first step, and a ring started from its operating point with no
  kick starts from numerical noise, which the first steps set.
  Fix: the interactive run keeps the deck's own resolution and ceiling.

Phases bench sample walked to its end code one code at a time
  Symptom: a mismatch sample at tt stepped 9, 8, 7, 6, 5 from the nominal code nearest +0.5 UI and took 247 CPU
  s against 150 s.
  Cause: the +0.5 UI end moved by three codes in that sample (by eight in another), and each code costs 40 to
  70 ns to settle.
  Fix: from the nominal code a side steps by the nominal phase step near the end and, once codes on both sides
  of 0.5 UI are measured, by interpolation between them.

Second side entered from the far end settles slowly
  Symptom: with both sides in one transient, code 24 entered from code 55 took 62.5 ns to settle (35 ns from
  code 32 before), and code 20 entered from 55 took 75 ns.
  Cause: a step of 0.6 UI in locked phase, with its overshoot and creep.
  Fix: the second side takes only the codes the range still needs, then goes to the first side's crossing of
  0.5 UI mirrored and closes the pair around it.

Second side lost at ss, −40 °C, 1.71 V
  Symptom: at the crossed corner the phases bench stopped with six locked codes in the deskew range (commit
  1239720). On commit b92fc54 the same run kept seven and gave 35.1 ps and 3.17 % bus duty error.
  Cause: band trim leaves the mid code near the upper lock edge, so the early side runs to code 63 at
  0.40 UI. The second side then jumps to the mirror of that end, code 1, below the lower lock edge, and
  walking up from an unlocked ring no code settled until 22, which lies past half a UI.
  Fix: not yet. The spacings of the settled codes are read from the run's log.

Far jump taken as a slip at ff
  Symptom: at ff_n40C_1v89 the second side went from code 57 straight to code 6, which was taken as unlocked
  after 25 ns, and the range ended at +0.41 UI.
  Cause: the step switches every DAC bit, and the lag ran 150 ps back and then 660 ps forward, past the 1 UI
  slip bound, which was set on strides of at most 8 codes.
  Fix: a code entered by a jump longer than a stride is taken as unlocked only when it has not settled within
  the longest dwell (80 ns). Strides keep the quick slip verdict.

Failed measures voided the interactive phases run
  Symptom: a meas whose edge did not exist printed an error line that the project's error check takes as a
  failed simulation.
  Cause: a check looks for edges that a slipping or just-stepped code may not have.
  Fix: a check's measure output is parsed on its own and kept out of the log, so a missing edge gives no
  figures at that check and the code can't settle there. The rest of ngspice's output is still checked.

Spacings repeat to about 1 ps between the two phases benches
  Symptom: against the two-start-up bench at tt, codes 55 and 56, entered from the same codes, moved by up to
  0.85 ps in a spacing, while codes 32, 40 and 48 repeated exactly and every phase within 0.005 UI.
  Cause: the per-period spacings near the range ends jump between two values about 3 ps apart, so a four-period
  mean moves by up to 1.15 ps with the window.
  Fix: none. An eight-period mean was tried on both tables and was no better.

Locked phase steps uneven across the deskew range
  Symptom: the two-slope DAC (two units a step below code 32, six above) stepped the settled locked phase 6.1 to
  28.4 ps within ±0.5 UI at tt, 1.4 to 26.7 ps at ss and 5.1 to 22.6 ps at ff (ratios 4.6, 18.6 and 4.5, run
  8), so training can't centre in code.
  Cause: the phase moved by a unit of detune current varies about tenfold over the range: most at low currents,
  near the lower end of the range, least near code 44, and more again near the upper lock edge.
  Tried, each on the ring bench at tt, ss and ff on the schematic:
  (1) eight segments whose units a step are linear in the segment bits, 1, 2, 2, 3, 6, 7, 7 and 8 (36 devices),
  ratios 3.11, 3.14 and 3.11;
  (2) segments 1, 1, 2, 3, 7, 7, 6 and 7, with a bank on the XOR of code4 and code5 and one on code3 and code4
  together (51 devices), ratios 2.50, 2.58 and 4.64, and the late reach at ff fell to 0.491 UI, since code 32
  drew only 56 units;
  (3) segments 1, 2, 2, 4, 7, 8, 6 and 8 (57 devices, 72 units at code 32), ratios 2.52, 2.90 and 2.11, and
  2.65, 2.68 and 2.06 with the low-threshold switches.
  Within a segment the step falls by up to twice from its first code to its last, so the steps saw-tooth at
  every segment, and the three corners want different counts: at ff a unit moves the phase half as far near
  the low end as at tt.
  Fix: partly; the third is kept. The step ratio stands in signoff/pending with its figures.

Slow devices at -40 C missed the ring's rows with the new switches too
  Symptom: at ss, −40 °C, 1.71 V the ring with the low-threshold switches gave lock_high 413.7 MHz, deskew early
  0.35 UI and a worst step of 86.4 ps (ring bench with the temperature at −40 °C, schematic, summing stage base
  of 240 units); with the base of 232 units run 11 gave 413.7 MHz, 0.37 UI and 107.9 ps.
  Cause: the free-running frequency with injection off lies 4.4 to 4.5 % above the lock centre there (400.4 against
  383.4 MHz in run 11), because the injection pair is parked at its threshold, so band trim centres the ring near the
  upper lock edge. Low-threshold switches of these sizes kept every branch within 0.1 % of its weight at five
  corners in DC runs of the whole ring with the two-slope DAC's branches; the segmented DAC was not run that way.
  Fix: none yet; the rows stand in signoff/pending with their figures.

Ring bench dropped a side at a code that settled at exactly 1 ps
  Symptom: in a ring bench run at tt with low-threshold DAC switches the late reach read 0.30 UI. Code 13 had
  settled in the run, but the table read its spread as 1.000 ps against the 1 ps bound, so codes 0 to 12 were
  not counted, though they were locked.
  Cause: the run reads its lags from measured crossings, the table from the written waveform, and the two
  spreads differ by up to 0.00085 ps (every run so far).
  Fix: the run holds a code until its spread is at most 0.99 ps, so the table's is at most 1 ps.

Multi-finger devices read a different bin in scratch decks
  Symptom: a probe deck of one nfet_01v8_lvt, W=4 nf=2, stopped at ff with a negative Pclm, and where it ran its
  current was 10 % off a W=2 nf=1 m=2 device.
  Cause: the probe ran without the project's .spiceinit, whose ngbehavior=hsa makes ngspice bin a device by its
  width a finger.
  Fix: scratch decks run with the project's .spiceinit; with it both devices carry the same current. The
  project's decks always had it.

Channel
-------

T lines stall the transient
  Symptom: a 500 ns run of the three coupled lines had not finished after 14 minutes and held 1.8 GB.
  Cause: breakpoints from the lossless T lines at their default rel=1.
  Fix: rel=10 on every T line. Values above 10 changed nothing.

First ladder too slow
  Symptom: ten segments with five skin cells and four dielectric branches (670 equations) took 19 to 28 s
  for a 500 ns channel run.
  Fix: six segments, four skin cells and two dielectric branches, fitted again to 4.0 dB at 800 MHz.
  The run takes 5.5 to 6.7 s and the ladder stays within 0.15 dB of the continuous RLGC to 4 GHz.

Ring bench over its CPU budget
  Symptom: 590, 574 and 528 CPU s at tt, ss and ff in run 6 and 510, 512 and 462 s in run 7 on the same decks,
  against 540; 614 s at tt on the same decks again in a run of three benches on a busier host.
  Cause: the two sweeps are three quarters of the bench. A one-code step at a mid code needs about 25 ns to
  spread by at most 1 ps over 10 ns, since the locked phase relaxes with a time constant of about 4.5 ns
  there, and codes near the ends and past ±0.5 UI take 40 to 120 ns. The codes past ±0.5 UI, which the 64-code
  table needs, are about a third of the sweeps (863 of 2385 ns at tt in run 7).
  Tried: KLU (11.5 % less CPU on the same points); start-up, ramp and power-up runs that stop once swinging or
  locked; decks one at a time; the DAC on its own bias diode and the smaller hold capacitor (see "Codes slow to
  settle after a detune step"); DAC switches scaled to their bits' currents (0.5 to 2 µm for bits 0 to 3 and
  the upper segment's first three, against 4 µm), which removed the turn-on overshoot of 6 to 11 ps after
  codes 33 to 37 but cut the settling to 1 ps by only 0 to 2.5 ns a code in a scratch deck at tt, so the cells
  were left as they were.
  Fix: none beyond those. The bench stays within its budget on a quiet host and over it on a busy one.

Mismatch samples over their CPU budget
  Symptom: the 16 samples of run 6 took 138 to 275 CPU s (mean 193 s) against 150, and those of run 7 106 to
  226 s (mean 177 s).
  Cause: mismatch moves each end of a sample's range by up to six codes from the tt run's, so a sample pays one
  or two codes more at each end after its jump there, and each code near an end takes 40 to 75 ns to settle.
  The pair of codes around each end added a code to every side.
  Tried: one start-up and a band search from the tt run's band; both ends from the tt run's codes and phase
  steps (runs 6 and 7); each end as the one code that no neighbour could better, so the pair is measured only
  when the phases leave it open (run 8). The last change cut the samples' simulated time by 10 % (mean 322
  against 359 ns in run 6; samples 1 to 3 from 374 to 354, 384 to 314 and 478 to 396 ns), but run 8 paid about
  as much more a simulated nanosecond, so the samples took 111 to 237 CPU s (mean 178 s).
  Fix: none yet; the miss stands in signoff/pending.

Mismatch samples walked far with the segmented DAC
  Symptom: in run 10 the 16 samples took 168 to 584 CPU s (mean 352 s) and up to 686 simulated ns, against
  178 s in run 8.
  Cause: a sample starts from the tt corner run's codes nearest ±0.5 UI and its phase steps there, which were
  still the two-slope DAC's (codes 56 and 9, 0.052 and 0.045 UI a code). With the segmented DAC those codes lie
  beyond the range, whose ends at tt are codes 52 and 16, so each sample walked four to seven codes back.
  Fix: the nominal codes and steps come from the segmented DAC's tt run (52 and 16, 0.042 and 0.047 UI a code).

Bench CPU grew with two decks a job
  Symptom: the benches of a clean-clone CI run (run 5) took 156.6 CPU minutes, and the same decks 130.4 in the
  next run (run 6), with the same figures to the last digit.
  Cause: signoff runs one job a core, and the ring bench and the band searches ran two decks at a time, so up
  to 11 ngspice processes shared 8 cores, and every deck's CPU time grew with the contention.
  Fix: every bench runs its decks one at a time.

Lane bench
----------

False eye closure from trapezoidal integration
  Symptom: the same channel run gave a 0.61 UI eye with the default integration and 0.97 UI with gear, with
  swings of about 1 V from point to point near the crossings.
  Cause: trapezoidal integration rings on the stiff skin-effect ladder.
  Fix: every lane deck runs with gear integration, and the closure test checks that the far end crosses
  vref exactly once per transition.

Lane transient over its CPU budget
  Symptom: about 6 CPU s per ns of lane in a quiet machine and over 9 under load, so a 270 ns lane took
  more than 30 CPU minutes and was stopped by the bench's own time-out.
  Cause: device evaluation of the kit standard cells in the serializer and retimer and of the StrongARM
  latches, at a time step held small by edges somewhere in the lane at almost every instant.
  Fix: KLU, a relative tolerance of 3e-3, a 50 ps step ceiling, the detune scan on the ring alone, a transient
  of 225 ns that still compares 264 bits from 60 ns, and TSPC flip-flops of our own in serializer and retimer
  (see "Lane transient too slow for CI"). Device bypass was tried and dropped (see "Ring stalled after
  power-up at ff").

Lane compared words before the ring had locked at an end code
  Symptom: with the DAC on its own gate net the lane bench at tt chose code 56 and stopped, rx_clk200 wandering
  73 ps over the compared words from 40 ns.
  Cause: from power-up at a code near the lock edge the ring pulls in slowly; rx_clk200 was 60 ps from its final
  phase at 40 ns and within 15 ps from 60 ns.
  Fix: the compared words start at 60 ns. The bench's wander check (0.1 UI over the compared words) caught it.

Window test failed when the compared words moved to 60 ns
  Symptom: the test that sweeps rx_clk200's phase over a word found one phase with a word more than the window
  allows.
  Cause: with the lock time at 60 ns one phase of the test's grid put a rise within the 0.1 ns margin that the
  stop keeps after the lock time, so that phase compared one word more; at 40 ns no grid phase fell there.
  Fix: the test judges the phases within that margin on their own, at most two words over the 256 bits, and
  every other phase at most one.

Scan choice moved with the scan's lock time
  Symptom: with a shorter first-code lock in the detune scan the lane bench at tt chose code 8 instead of 56.
  Cause: the two codes lie 13.0 and 14.1 ps from the eye centre, and the shorter lock moved code 8 by 5 ps.
  Fix: none needed. Both are working codes until training replaces the scan.

Lane bench over its CPU line on the trained codes
  Symptom: the lane bench took 1000.8, 1008.7 and 832.2 CPU s at tt, ss and ff (commit b3fe748) against 960,
  once it measured the blocks and trained on the model before its transient.
  Cause: the model's block measurements, one deck at a time inside the bench, took 446, 438 and 269 s, and the
  lane transient 514, 528 and 533 s. The same decks varied by up to 60 % with the machine's load.
  Fix: the words are compared from 50 ns instead of 60, since the ring settles on its trained codes by 49.7 ns
  at tt, and the model bench's cuts carry over. At commit 8c7d1b4 the bench took 841.6, 871.2 and 809.0 CPU s at
  tt, ss and ff with a few jobs on the machine, and in run 17, with 8 jobs on 8 cores, 991, 1004 and 1002 s. The
  line still holds only on a quiet machine.

ck0 settling read at single rises
  Symptom: ck0 read as settled only from 159.7 ns at tt, with every rise held within 5 ps of its final phase.
  Cause: the data move each rise by about 3 ps, and an average of 8 rises still wanders by 2 ps over the
  compared words at ss.
  Fix: the average of 8 rises is held within 3 ps (lane bench at tt, ss and ff, commit b3fe748, schematic).

Logic and model
---------------

Training centred in code missed the eye centre
  Symptom: at tt and ss 10 and 11 of the 14 trained lanes of the logic bench sat 0.10 to 0.175 UI from their
  eye centres (ff within 0.033 UI), so training_tt, training_ss and training_slowest_settling failed.
  Cause: the training set a lane midway in code between two boundaries, or half a UI from one boundary on the
  mean codes-per-UI of the lanes that found two. The DAC's phase step still varies about 3:1 over the deskew
  range, so midway in code is not midway in phase.
  Fix: see the next two entries.

Training centred through one phase table still missed at ss
  Symptom: centring in phase through a 64-entry table of the tt ring's settled phase, with one slice-wide span
  for a UI, held tt within 0.023 UI and ff within 0.083 UI, but three ss lanes with a single early boundary
  (skews +0.45 and +0.5 UI) landed 0.128 to 0.137 UI from their centres.
  Cause: the ss ring's phase curve differs from tt's in shape, about 0.9 times as steep below code 32 and 1.2
  times above, so a half UI taken from one span was short on the late side.
  Fix: the table is scaled separately above and below code 32 by a least-squares fit to the lanes that found two
  boundaries. Every case passes, worst 0.023, 0.043 and 0.083 UI at tt, ss and ff. The fit costs about 10,800
  generic cells of multipliers and dividers.

FIFO re-centre ran into the count
  Symptom: every first code and every re-read after an unlocked code showed 2 to 5 checker errors, and lanes
  whose side ended at an unlocked code gave up after three re-reads and missed their other side.
  Cause: the FIFO re-centre was pulsed at the start of the pipeline wait, and its flush and refill (about 10
  clk100 cycles, 13 until the alignment settles) ran into the count.
  Fix: the re-centre is pulsed with the code step, on the first settling cycle.

Clipped tables cut away the eye
  Symptom: at ff five one-boundary lanes trained to unlocked codes.
  Cause: the test's clipped tables, which leave only one boundary in range, also cut away the eye centre that
  the lane had to reach.
  Fix: the clipping keeps the eye centres on both sides of the remaining boundary in range.

PRBS logic too slow in Icarus
  Symptom: the datapath suite took 61.5 CPU s, 53 s of it in the FIFO's phase sweep.
  Cause: Icarus re-evaluated the PRBS generators' and checkers' combinational loops over their 16 bits on every
  clk100 cycle, for PRBS7 and PRBS31 alike.
  Fix: the PRBS logic as continuous vector logic, and the PRBS31 pair held still unless selected. The suite
  takes 33 to 43 CPU s.

Channel step response shifted in time
  Symptom: the model's victim step arrived late against the ladder's ngspice ac run, and a single-pole known
  answer was 0.4 % off.
  Cause: the inverse FFT carried a time shift of the wrong sign and half a sample of offset.
  Fix: the shift's sign and the sample grid mended. The 50 % delay is 223.5 ps against the ladder's 227.7 ps.

Lane bench guessed the clock pad to decision delay a period off
  Symptom: the lane bench's guess for which slicer decision belongs to a clock pad edge came out 0.58 ns early
  at tt.
  Cause: the scan reads the ring's phase within one UI, so code 16 read −0.43 UI instead of +0.57 UI.
  Fix: the scanned phase is unwrapped step by step from code 32.

Model bench over its CPU budget
  Symptom: the model bench's block measurements took 352, 411 and 302 CPU s at tt, ss and ff against 240, with
  three ngspice processes at once.
  Cause: the clock-path deck costs 99 to 130 s for its five codes, and the two locked sweeps 96 to 180 s,
  mostly at the codes next to the lock edges, which relax slowly.
  Fix: one deck at a time; the clock path deck's five settled codes go into the ring table, so the ring-alone
  sweeps start at its end codes and cover only the codes towards and past the lock edges, held to 4 ps over
  10 ns there; free-running runs at the segment ends only, in one session; one slicer sweep for all four
  slicers. At commit 937e0a5 the bench took 315.1, 379.4 and 238.2 CPU s, still over 240 at tt and ss. The
  attempts that did not help:

  * every ring-alone code held to 1 ps over 10 ns with code 8 dropped: 336.0 s at tt, and code 4 entered from
    code 15 had not settled after 120 ns;
  * free-running runs of 10 ns with a 2.5 ns settle: code 16 gave two rises and the bench stopped;
  * a test that the lag's movement must be shrinking could not tell code 56 at tt, which slips after about
    420 ns, from a locked code;
  * free-running codes 24 and 40 dropped: the table's frequency moved by up to 2.9 MHz;
  * the clock path stepped 32, 24, 16, 40, 48: 147.5 ns against 142.5, since downward steps settle slower;
  * Adler's relation fitted to the clock path's phases alone: 0.02 to 0.05 UI rms and lock edges 6 to 30 MHz
    off, so the edges still need the ring-alone codes;
  * a 30 ps step ceiling saved 21 % but moved a one-code step by 6.5 %, and reltol 3e-3 saved 6 %.

  The five-code clock path deck is now 40 % of the bench, and the codes next to the lock edges cost 70 to 100 ns
  each at tt and ss. In run 17, with 8 jobs on 8 cores, the bench took 429, 440 and 357 CPU s.

Logic bench over its line with the ff case on the model bench's skews
  Symptom: the logic bench took 156 CPU s and the logic fault's rerun 149 s in run 17, against 240 s for both.
  Cause: the slice suite gained a training case of 16 lanes at ff, and the machine ran the suites about 1.5 times
  slower than in run 15 (96 and 100 s there with seven cases).
  Fix: none yet.

Loose settled bound passes a code just past the lock edge
  Symptom: at tt, code 56 met 4 ps over 10 ns after 93 ns and went into the model bench's table as locked, so the
  table was locked to code 57 and ω_L came out 7 % above the baseline's (model bench at tt, commit 937e0a5, against
  commit 5f9e9b7, schematic).
  Cause: just past the edge the lag creeps through Adler's slow region at 0.2 to 0.4 ps/ns for about 300 ns
  before it slips.
  Fix: none. Such a code lies within about 0.16 MHz of the edge, against the 2 to 3 MHz by which the table's
  midway edge can be off either way.

Four-slicer sweep moved the rising flip
  Symptom: with all four slicers read in one sweep, the rising data edge's flip point came 6 ps later at tt, ss
  and ff, and the sampling offset 3 ps later (model bench, commit 937e0a5 against 5f9e9b7, schematic).
  Cause: not established. The neighbouring slicers' resets at ck0's rise are the suspect.
  Fix: none yet. The later offset is carried into the model, and the lane bench's sampling instants agree with
  the model's within 10.3 and 11.4 ps at tt and ss (commit 8c7d1b4).

Training on the ff model missed three eye centres by 0.11 to 0.12 UI
  Symptom: the model bench at ff (commit 5f9e9b7, model on the schematic's block runs) trained lanes 6, 7 and 11
  to +0.119, +0.112 and −0.109 UI from their eye centres. The committed ff table with the same skews gave 0.113, 0.107 and 0.112 UI, while the logic bench's
  own ff case passed at 0.083 UI.
  Cause: the ff ring's phase against code differs from the tt table in shape as well as size. Within 0.25 UI of
  code 32 it follows the table to 0.025 UI, but towards code 0 it flattens to about half the table's phase. One
  early scale, fitted at 0.656 to lanes whose early boundaries lay at codes 7 to 16, was about 0.7 of the ring's
  slope between codes 17 and 31, where the one-boundary lanes centre. The boundaries themselves were found
  within half a code of the table's.
  Fix: the table is used as it stands within 0.25 UI of code 32 and scaled only beyond it, and a single lane
  with two boundaries gives one common scale. Training on the same ff measurements then held 0.034 UI (commit
  488766f, model), and the logic bench 0.023, 0.021 and 0.043 UI at tt, ss and ff, with a new ff case on the
  model bench's skews at 0.030 UI (run 17, model).

Ring edge overstated the clock's jitter
  Symptom: in the model the ring's edge moved 1.72 times a slow delay of the forwarded clock at code 17 (0.5 to
  2.1 times across the codes), and 10 ps rms on the clock left 7.06 ps rms at the sampling edge (model on the tt
  block runs of the model bench at commit 5f9e9b7).
  Cause: the clock's phase noise was added to Adler's θ in ideal radians and then mapped through the tap phase,
  whose slope against θ is not one period a turn.
  Fix: the clock's move goes into the ring's lag behind the clock through the inverse tap phase. A slow delay
  now moves the edge one for one, a fast one barely moves it, and the sampling jitter is 4.41 ps at tt on the
  same block runs (commit 3e976bb, model).

Stretch estimate drew the data's and the clock's jitter apart
  Symptom: 0.336 UI at 1e-12 at tt against the stretch row's 0.4 (model bench at commit 5f9e9b7, model).
  Cause: the data's and the forwarded clock's 10 ps rms were drawn independently, so the ring's tracking of the
  part they share could not appear.
  Fix: one transmit jitter sequence drives the data's transmit edges and the clock's rising edges by launch
  slot, and the estimate takes the rms displacement of each crossing against the edge that judges it. White
  jitter still gives 0.348 UI at tt and jitter through a 2 MHz low pass 0.425 UI (run 17, model).

Model bench's ring table named its corner with a comma
  Symptom: the ring table of a model bench run gave its corner as "tt_025C_1v80," against "tt_025C_1v80" in the
  model's parameters.
  Cause: the table reader took everything after "--corner" up to the next space, and the model bench's header
  puts a comma there.
  Fix: the corner is read as one word of letters, digits and underscores.

Margin scan disagreed with the lane bench at ss
  Symptom: the model's early margin at the trained code read 0.4988 UI in the margin scan and 0.4976 UI in the
  lane bench at ss, and the two agreed at tt (lane runs of commit 8c7d1b4, model on the schematic's block runs).
  Cause: the lane bench's model took each aggressor bit one victim bit later, as the lane's transmit pad showed
  them at ss, and the scan did not.
  Fix: the model's crossings carry the aggressors' lead, and both take it from the lane run.

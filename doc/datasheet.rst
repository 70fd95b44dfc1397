Santilo data slice
==================

Santilo carries 16 single-ended lanes at 1.6 Gb/s (UI = 625 ps) across an organic package, with a forwarded
400 MHz clock and quarter-rate sampling. Each lane's receive clock is an injection-locked ring whose
detuning is the lane's deskew. The slice runs from 1.8 V ±5 % over −40 to 105 °C on SKY130.

This datasheet covers the transistor lane with the reworked ring, and the slice's logic. Figures are from ngspice on the schematic netlists
(kit junction areas, estimated wire loads) unless a row says otherwise. Rows marked "block bench" come from
block testbenches run while designing, which are not part of CI. The other rows name the committed bench
or test that gives them.

Every leaf cell holds kit devices and estimated wire loads alone. The wire loads are capacitors named Cw, of
at most 30 fF from a net to vss, and ``tests/test_netlists.py`` fails on any other element of a netlisted cell.

Pins of one lane
----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - d0 .. d7
     - in
     - transmit word on clk200, d0 is sent first
   * - clk200
     - in
     - 200 MHz transmit word clock, rising with ck0
   * - ck0, ck90, ck180, ck270
     - in
     - 400 MHz transmit quarter phases
   * - tx_pad, rx_pad
     - inout
     - transmit and receive pads, each behind a pad_esd cell
   * - vref
     - in
     - slicer reference, vdd/2
   * - inject_p, inject_n
     - in
     - complementary injection bus from the slice's clock receiver
   * - inject_enable
     - in
     - high injects; low keeps the injection tail on and removes only the signal
   * - ibias
     - in
     - 20 µA sunk by the bench from a PMOS diode
   * - band0 .. band6
     - in
     - 7-bit band trim, band6 is the MSB
   * - code0 .. code5
     - in
     - 6-bit detune code, mid code 32
   * - reset
     - in
     - retimer reset, active high
   * - rxd0 .. rxd7, rx_clk200
     - out
     - received word and its clock, the ring divided by two; rxd0 is the earliest bit

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
     - Figures at tt
     - Source
   * - serializer
     - 11 TSPC flip-flops of the project's own (11 devices each): d2, d3 taken on the clk200 fall and d4..d7
       on the rise, pass-gate half selects, q_k retimed on ck_(k+180). d0 and d1 reach their select gates
       directly, since ck180 and ck270 retime them inside d's stable window
     - q stable 1118 ps before and 735 ps after each window (1068 / 766 at ss, 1151 / 714 at ff)
     - block bench
   * - mux4
     - NAND3 per window into four rotated NAND4 stacks
     - window duty and edge error 2.4 ps pp
     - block bench
   * - sst_driver
     - four-inverter chain, separate pull-up (360 µm PMOS, 126 res_high_po units of 0.35 × 0.5 µm) and
       pull-down (450 µm low-threshold NMOS, 65 units) legs, with the 25 Ω of pad_esd
     - 49.8 / 49.7 Ω, launched edges 47.0 / 31.6 ps, 4.85 pJ/bit; 57.3 / 57.2 Ω at ss, 42.8 / 42.8 Ω at ff
     - ``driver`` bench
   * - pad_esd
     - pd2nw and pw2nd diodes, 27 fF of pad metal, 25 Ω of res_high_po to the core
     - 199.8 fF at 800 MHz
     - block bench
   * - clock_receiver
     - mirror-load comparators with the moving input on the diode side: the pad drives inject_p's, and a
       complement of the pad drives inject_n's
     - duty error at the far end of the loaded bus 0.133 % (0.177 % at ss, 0.327 % at ff)
     - ``phases`` bench, probe runs
   * - summing_stage, delay_stage
     - CML pairs with tail sources. Delay stages have PMOS diode loads with cross-coupled PMOS at 0.75 of the
       diode. The summing stage has no cross-coupled pair: a PMOS diode in parallel with a triode PMOS set by
       a replica loop, whose reference is a scaled delay-stage half, and an injection pair on the same loads.
       The loop's amplifier has a low-threshold PMOS pair and mirror, so it carries its 12 µA tail at every
       corner, and its hold capacitor of about 250 fF lets load_gate settle within 7 to 18 ns of a code step
     - stage 0's free-running delay at code 32 is 1.002 of a delay stage's (0.992 at ss, 1.108 at ff, where
       stages 0 and 1 together match stages 2 and 3 within 1.2 %), with every stage-0 current at 40 units of
       the detune diode
     - scratch ring decks after band trim
   * - detune_dac
     - PMOS-unit array in eight segments of eight codes, 1, 2, 2, 4, 7, 8, 6 and 8 units a step, on the summing
       stage's base of 232 units: each bit's own units and extra units through selects on code3, code5, the
       XOR of code4 and code5, and code3 with code4, all on low-threshold switches sized for ss, −40 °C, 1.71 V
     - 72 units at code 32 and 296 at code 63; locked-phase steps within ±0.5 UI 9.6 to 28.1 ps at tt (run 21)
     - ``ring`` bench
   * - buffer_load
     - the phase buffer's bias, tail, pair, mirror and first inverter, on stages 0 and 2
     - the same load on the ring's nodes as a phase buffer's, with 4 devices fewer
     - ``ring`` and ``phases`` benches
   * - ring_bias
     - PMOS diode on ibias, 114 fixed units plus one unit a band LSB; the bias-net diode runs at twice the
       trimmed current (116 units). The detune DAC's units hang on a diode of their own (dac_bias, also 116
       units at twice the trimmed current), so the charge that a code step switches stays off the stages' bias
       net, which moves 0.5 mV or less on a step. Start-up kicks on ibias, the bias net and dac_bias release
       once each carries current
     - band 0 runs at 385.6 MHz at ff, 105 °C, 1.71 V and band 127 at 414.3 MHz at ss, −40 °C, 1.71 V, each
       3.6 % beyond 400 MHz
     - block bench
   * - phase_buffer
     - NMOS pair (1.6 µm) on a mirrored tail with its own reference, the timed edge pulled down through the
       pair, and three inverters
     - 335 / 328 ps on ring1 / ring3 at ss, code 0; about 76 µA a buffer
     - leaf bench, ``phases`` bench
   * - slicer
     - StrongARM with a low-threshold 4 µm input pair and a NAND SR latch
     - clock-to-q 188 / 191 ps at 10 mV, aperture 22 ps, input 2.7 to 5.7 fF
     - block bench
   * - retimer
     - TSPC flip-flops: s0 and s1 resampled, quartet on ck90, word on alternate ck90 edges. The divider and
       the two-flop reset synchroniser on ck90 are the same flop with a reset on its second stage, so a
       release takes effect only at the next ck90 edge
     - rxd stable at least 4.97 ns a period; release 134 ps after a ck90 edge (186 at ss, 97 at ff)
     - block bench

Ring
----

The ring's figures come from the ``ring`` and ``phases`` benches, run by ``make test`` on the schematic
netlists. The rows that CI's benches print come from run 21 (CI on a clean clone of commit 1239720). The rows
of the whole 64-code table (free-running at codes 0 and 63, codes locked, hold, deskew early and late) come
from run 11 (commit 0a6c10a, with the segmented DAC), since the bench in CI now sweeps only the codes it judges.
Figures of the two-slope DAC below name their runs. The ring bench trims the band by the
logic's rule, finds each lock edge from a chirp of 50 MHz/µs that starts outside lock, and starts the ring
from latched states, from its operating point, at the end of the lane's clock path and after a 2 ns supply
ramp. It steps the detune codes outward from code 32 in one transient a side, holding each code until the
lag of ck0 behind the injected clock has spread by at most 1 ps over the code's last 10 ns. A side ends one
code past the first code that settles 0.5 UI or more from the mid code, so the deskew range and the step
across each of its ends are measured, or at its first unlocked code: one that has not settled within 48 clock
periods, or whose lag runs a whole UI. The bench reads the ring's ports and ring-level nets only, so it runs
unchanged on an extracted ring. The whole 64-code table to the lock edges comes from ``make ring-tables``, and
the injection ratio, read from stage 0's tail and injection-tail currents averaged over whole clock periods of
a settled code, from ``make ring-inject-ratio`` on the schematic. The phases bench drives the ring through the clock driver, clock channel, clock receiver and
loaded bus, with each phase loaded by a slicer, the retimer's input cell and 12 fF of wire, steps both sides
in one transient after one start-up, and holds each code until its spacings have settled: each of the four
has moved by less than 0.8 ps over the last 10 ns, and the lag by less than 10 ps. That lag bound only keeps
slips out, since the phases bench judges spacings; the ring bench's 1 ps bound on the lag sets the phase table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Band code, free-running at code 32
     - 49, 399.4 MHz
     - 41, 400.5 MHz
     - 42, 401.0 MHz
   * - Lock edges
     - 360.0 to 431.3 MHz
     - 365.9 to 424.1 MHz
     - 340.5 to 456.8 MHz
   * - ω_L, one side
     - 9.01 %
     - 7.37 %
     - 14.60 %
   * - Injection off against the lock centre
     - 0.95 %
     - 1.40 %
     - 0.60 %
   * - Free-running at codes 0 and 63
     - 370.2, 456.3 MHz
     - 373.7, 445.9 MHz
     - 365.0, 498.2 MHz
   * - Reach below and above code 32
     - 0.72, 1.69 ω_L
     - 0.74, 1.73 ω_L
     - 0.56, 1.74 ω_L
   * - Codes locked, each held until settled
     - 3 to 55
     - 3 to 53
     - 0 to 58
   * - Hold a code, least, mean and most
     - 17.5, 46.9, 120 ns
     - 17.5, 48.7, 120 ns
     - 17.5, 29.7, 97.5 ns
   * - Deskew early and late
     - 0.704, 1.236 UI
     - 0.705, 1.151 UI
     - 0.826, 0.735 UI
   * - Deskew range (codes nearest ±0.5 UI)
     - 17 to 52
     - 16 to 50
     - 12 to 53
   * - Largest and smallest step within ±0.5 UI, and their ratio
     - 28.1, 9.6 ps, 2.92
     - 27.5, 10.8 ps, 2.54
     - 21.2, 9.8 ps, 2.17
   * - Injection ratio at codes 0, 32, 63 (end codes read at the nearest locked code; ``make
       ring-inject-ratio`` on commit 8688e6b, before the tail mirrors and replica were resized)
     - 0.277, 0.276, 0.276
     - 0.275, 0.275, 0.275
     - 0.280, 0.279, 0.278
   * - Quarter-phase spacing error at the slicer clock pins
     - 7.68 ps
     - 11.85 ps
     - 9.44 ps
   * - Duty error at the bus end
     - 0.437 %
     - 0.300 %
     - 0.467 %
   * - Ring energy per bit at the mid code, and free-running frequency at band 64
     - 2.19 pJ, 429.4 MHz
     - 1.88 pJ, 446.0 MHz
     - 2.52 pJ, 444.4 MHz
   * - Worst start-up swing (latched states, operating point, clock path, supply ramp)
     - 1.74 V
     - 1.65 V
     - 1.51 V

The detune reaches past half a UI on both sides at every corner. The DAC steps in eight segments of eight
codes, each with its own number of units a step (1, 2, 2, 4 below code 32 and 7, 8, 6, 8 above), chosen from
the locked phase's step per unit of current in the ring bench's tables: largest at low currents near the lower
end of the range, least near code 44 and larger again towards the upper lock edge. It draws 72 units at code
32, and the summing stage's base is 232 units, so stage 0 carries at the mid code the 304 units it was matched
at. Within ±0.5 UI the steps run 9.9 to 29.4 ps at tt, 11.4 to 30.5 ps at ss and 10.0 to 21.7 ps at ff
(ratios 2.95, 2.69 and 2.17; ring bench in ``make ring-tables`` on commit ba13b00), against 6.1 to 28.4,
1.4 to 26.7 and 5.1 to 22.6 ps (4.6, 18.6 and 4.5) with the two-slope DAC. The ratio row asks for 2. The
steps saw-tooth within each segment, falling by up to half from its first code to its last, and the three
corners want different counts near the low end, so eight segments leave the ratio between 2 and 3; three
weightings are in doc/failures.rst. Every code's phase falls monotonically over the locked run at every
corner. At ff the lock range is about 15 %, against the 7.5 to 10 % planned. These items are listed in
``signoff/pending``.

The DAC's switches are nfet_01v8_lvt, sized by the current each carries for two in series, because at ss,
−40 °C and 1.71 V their sources sit on the detune diode at about 0.83 V under a 1.71 V gate, where standard
devices left bits 4 and 5 at 56 to 58 % of their weight. The sizes keep at least 18 mV of headroom there in
40 mismatch copies of each (DC runs of a branch on the real ring_bias and detune diode at five corners), and an
off switch leaks under 0.03 % of a unit at ff, 105 °C. The extra units of a segment reach their bit's switch
through selects on code3, code5, code3 with code4 in series, and the XOR of code4 and code5 from one AOI22
and two inverters inside the cell. The DAC has 57 devices against 27 before. The dummy loads on stages 0 and
2 are the phase buffer's input stage and first inverter (9 devices against 13), so the ring has 239 devices.

The ring tables that the logic's cocotb cases train on are written by ``make ring-tables`` into
tests/cases/ring_table_<corner>.csv at tt, ss and ff: for each of the 64 codes the settled locked phase, the
settling and dwell that the ring bench printed, and the free-running frequency with injection off and the
forwarded clock held still, from a sweep of every code in one transient (each code read over five whole
periods that agree within 1e-4). The present tables come from commit ba13b00; the working tree then also held
this documentation and the ring bench's 0.99 ps hold (see doc/failures.rst), which was edited after the bench
runs had started, so the tables' runs used ba13b00's bench.

The injection ratio is now read from the running ring: stage 0's tail and injection-tail currents, averaged
over whole clock periods of a settled code. It reads 0.275 to 0.279 at the three corners, against 0.287 to
0.293 from the DC operating point that the bench used before, which sits at the ring's metastable point.

A settled code can still be a few picoseconds from where it ends. The tt table of run 6 was compared with one
in which every code after the mid code is held a fixed 100 ns (``make ring-dwell`` on commit 92215f2, the same
cells and netlists, same band and lock edges). The largest difference over the codes locked in both is 2.31 ps
(0.0037 UI) at code 56, the worst step reads 28.34 against 28.22 ps and the early and late reach 0.787 and
1.027 against 0.785 and 1.029 UI, and both runs lock codes 0 to 60 with the same deskew range (codes 9 to 56).
The 100 ns run took 1,287 CPU s against 590 s. The 25 ns dwell that the bench used before read a worst step of
33.5 ps and an early reach of 0.999 UI, with codes 61 and 62 taken as locked.

With ibias 20 % low and high (``make ring-bias`` at tt, the same commands run with their own output folders,
on commit 2c8aba4, before the DAC had its own bias diode and before the bench held each code until settled)
the band trim moves to codes 88 and 23, the injection ratio stays at 0.291, ω_L is 9.05 and 9.00 %, the reach
is 0.62 and 1.51 ω_L below and above code 32 in one and 0.63 and 1.51 ω_L in the other, and every ring row
holds (deskew 0.880/0.961 and 0.905/0.951 UI, largest step 32.8 and 32.1 ps). It has not been run on the
present cells.

The phases bench measures seven or more codes at a corner and prints every spacing at each. In run 6, with the
two-slope DAC, the spacings and the error against 625 ps were as follows (codes in the order of their phase,
schematic); the printed spacings of run 11 are in its logs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, phase
     - ck0 to ck90, ck90 to ck180, ck180 to ck270, ck270 to ck0
     - Error
   * - tt
     - 8, +0.528 UI
     - 627.3, 617.6, 628.2, 627.5 ps
     - 7.4 ps
   * -
     - 9, +0.485 UI
     - 627.0, 616.8, 628.0, 628.4 ps
     - 8.2 ps
   * -
     - 16, +0.250 UI
     - 627.2, 617.0, 623.2, 632.3 ps
     - 8.0 ps
   * -
     - 24, +0.102 UI
     - 628.1, 614.2, 625.1, 632.8 ps
     - 10.8 ps
   * -
     - 32, 0
     - 627.5, 613.0, 626.1, 633.6 ps
     - 12.0 ps
   * -
     - 40, −0.184 UI
     - 629.6, 617.9, 628.3, 624.5 ps
     - 7.1 ps
   * -
     - 48, −0.305 UI
     - 630.4, 618.1, 629.3, 622.9 ps
     - 6.9 ps
   * -
     - 56, −0.500 UI
     - 631.2, 613.0, 628.3, 626.8 ps
     - 12.0 ps
   * -
     - 57, −0.547 UI
     - 632.3, 613.0, 630.5, 623.9 ps
     - 12.0 ps
   * - ss
     - 7, +0.544 UI
     - 616.5, 627.9, 615.8, 640.4 ps
     - 15.4 ps
   * -
     - 8, +0.490 UI
     - 617.0, 627.8, 616.3, 640.4 ps
     - 15.4 ps
   * -
     - 9, +0.454 UI
     - 617.5, 626.8, 615.8, 640.3 ps
     - 15.3 ps
   * -
     - 16, +0.240 UI
     - 617.1, 623.9, 616.8, 642.0 ps
     - 17.0 ps
   * -
     - 24, +0.094 UI
     - 617.5, 623.9, 616.6, 641.7 ps
     - 16.7 ps
   * -
     - 32, 0
     - 615.9, 625.5, 617.1, 641.0 ps
     - 16.0 ps
   * -
     - 40, −0.176 UI
     - 616.6, 632.4, 616.8, 634.5 ps
     - 9.5 ps
   * -
     - 48, −0.306 UI
     - 618.6, 628.4, 617.0, 635.9 ps
     - 10.9 ps
   * -
     - 55, −0.489 UI
     - 619.6, 623.5, 618.4, 638.6 ps
     - 13.6 ps
   * -
     - 56, −0.525 UI
     - 619.8, 623.7, 619.2, 636.8 ps
     - 11.8 ps
   * - ff
     - 4, +0.504 UI
     - 618.3, 630.1, 615.5, 636.3 ps
     - 11.3 ps
   * -
     - 5, +0.478 UI
     - 616.3, 631.3, 614.3, 638.1 ps
     - 13.1 ps
   * -
     - 6, +0.441 UI
     - 618.8, 629.2, 615.1, 637.2 ps
     - 12.2 ps
   * -
     - 32, 0
     - 622.7, 624.9, 617.6, 634.7 ps
     - 9.7 ps
   * -
     - 40, −0.174 UI
     - 617.7, 629.6, 619.3, 633.4 ps
     - 8.4 ps
   * -
     - 48, −0.293 UI
     - 621.6, 628.7, 621.0, 628.8 ps
     - 4.0 ps
   * -
     - 56, −0.443 UI
     - 620.6, 626.0, 619.9, 633.6 ps
     - 8.6 ps
   * -
     - 57, −0.475 UI
     - 620.8, 625.7, 619.9, 633.4 ps
     - 8.4 ps
   * -
     - 58, −0.513 UI
     - 622.9, 625.5, 620.4, 631.0 ps
     - 6.0 ps

At tt the error is largest at the mid code and at the −0.5 UI end (12.0 ps), and 7 to 11 ps between. A
mismatch sample therefore measures the mid code and the code nearest each end of its own deskew range. It lands
first on the tt run's codes nearest ±0.5 UI (52 and 16 with the segmented DAC) and moves from there by its
measured phase and the tt run's phase step at that end (0.042 and 0.047 UI a code). A code ends its side once neither neighbour could lie nearer ±0.5 UI,
taking a neighbour not measured as one local step away, give or take a fifth: the steps grow towards the ends
of the range, and in the ring bench's 64-code tables a step strays by up to 15 % from the one beside it. On
the tt table shifted by up to three codes and scaled by 0.85 to 1.15 this picks the same end codes as the whole
table with three to seven codes (tests/test_phases.py). The samples do not measure the codes between, where at
tt the error is 1 to 5 ps smaller than at the mid code. A corner run ends a side on the same test, so it no
longer measures the code past ±0.5 UI when the one inside is the nearer by that margin.

With the dummy buffer loads carrying the phase buffer's first inverter, the 16 mismatch samples at tt in run 21
(clean-clone CI of 1239720) gave 14.6 to 57.5 ps (mean 26.9 ps, sigma 12.8 ps), 11 of them within 25 ps, on a
nominal 7.68 ps. With the 5 fF capacitor in its place and the clock receiver driving inject_n from the
complement directly, the same samples in run 20 (2cf229e) gave 15.2 to 57.4 ps (mean 27.1 ps, sigma 12.9 ps),
10 of them within 25 ps, on a nominal 8.98 ps: the nominal error fell by 3.8 ps and the spread did not move. With the segmented DAC the 16
mismatch samples at tt in run 11 gave 14.0 to 54.8 ps (mean 25.9 ps, sigma
12.3 ps), 11 of them within 25 ps, on a nominal 12.8 ps. On the two-slope DAC the 16 mismatch samples of the
phases bench at tt in runs 5 and 6 gave spacing errors from 10.9 to 44.3 ps (mean
27.3 ps, sigma 8.9 ps), and 6 of them were within 25 ps. Every sample gave a value, with 3 to 8 judged codes.
In run 3, with seven or more codes of each sample's deskew range measured and the cells before the DAC had its
own bias diode, the same samples gave 11.5 to 52.9 ps (mean 29.5 ps, sigma 11.5 ps), 5 within 25 ps. On the cells before
stage 0 was matched to a delay stage the same run gave 17.7 to 63.4 ps (mean 34.8 ps, sigma 14.2 ps), and with
the old phase buffer 20.6 to 116.5 ps (mean 43.6 ps, sigma 23.6 ps). The 64-sample spread
(``make phases-mismatch``) has not been run on the present cells. On the cells of the sizing step that was taken
back (commit 8e725a9) it was stopped after 27 samples, with 15.0 to 55.5 ps (mean 27.4 ps, sigma 10.6 ps), 17 of
the 27 within 25 ps.

Quarter-phase spacing sensitivities
-----------------------------------

The spread of the quarter-phase spacings over mismatch is predicted from the threshold sensitivity of every
device that the spacings pass through. Each device group was moved by its own threshold sigma, one group a
run, and the four spacings were compared with a run that moved nothing. Every run uses the phases bench's lane
deck at tt on the band that the bench trimmed, and holds the mid code and the codes nearest −0.5 and +0.5 UI for
the same count of periods (40 at the mid code, 48 at each end), so that what is left of the settling cancels in
the differences. Each spacing is averaged over the last 16 periods of its code.

The sigma of each device is the kit's: the matching constant of its model over the square root of its gate
area and multiplier, with the geometry terms of the threshold for nfet_01v8 alone. 120 drawn copies in ngspice
gave 3.48 mV (12/0.15 µm nfet) and 5.02 mV (9/0.15 µm pfet) against 3.60 and 5.04 mV from the formula. A
device's mirror partner in the ring is taken to give the same changes with ck0 and ck180 and with ck90 and
ck270 swapped, and the four phase buffers and the four slicers are taken to be alike. Devices that act only
through a bias net (a stage's tail mirror, the replica and swing devices of stage 0 through load_gate, the
ring bias through bias and dac_bias) are scaled from one run by the change of that net at the operating point,
and the clock receiver's devices by the duty that each gives at the bus end. Direct runs of a partner or a
scaled device differ from the symmetry or the scaling by 20 to 40 % of the change (stage 2's second pair
device 0.70 ps on 1.76 ps, its Mref 1.41 ps on 3.32 ps, buffer 90's pair 1.69 ps on 7.85 ps).

The table gives, for each group, the root-sum-square over its devices of the change per sigma of the worst of
the four spacings at each code, the change of ck90 to ck180 at code 32 (the spacing with the largest predicted
sigma), and the group's share of that spacing's variance. The runs are ``make -j5 phases-sensitivity`` on
commit 2b30ed3 at tt_025C_1v80 on the schematic (the table written by the collector of 424a56d), 42 runs
and 16,727 CPU s, band 49, end codes 52 and 16 from
the phases bench on 6efb4f9. The clock receiver then still had its second comparator.

=========================  =======  ==============  =======  =======  =======  ==============  ======
Group                      Devices  σ (mV)          Code 52  Code 32  Code 16  ck90→ck180, 32  Share
=========================  =======  ==============  =======  =======  =======  ==============  ======
Stage 1 pair               2        3.60            2.6      3.0      2.2      3.00            1.3 %
Stage 1 loads              2        5.04            4.2      5.5      2.5      5.53            4.4 %
Stage 1 cross pair         2        5.82            2.9      3.7      3.4      3.66            1.9 %
Stage 1 tail and mirror    3        0.95 to 1.90    2.4      2.5      4.0      1.46            0.3 %
Stage 2 pair               2        3.60            2.2      2.6      1.8      0.78            0.1 %
Stage 2 loads              2        5.04            3.7      3.5      4.2      2.05            0.6 %
Stage 2 cross pair         2        5.82            3.1      4.1      3.5      1.07            0.2 %
Stage 2 tail and mirror    3        0.95 to 1.90    5.7      10.9     10.0     9.63            13.4 %
Stage 3 pair               2        3.60            1.9      2.1      1.3      0.63            0.1 %
Stage 3 loads              2        5.04            3.2      4.1      3.4      2.47            0.9 %
Stage 3 cross pair         2        5.82            2.1      2.5      2.5      0.97            0.1 %
Stage 3 tail and mirror    3        0.95 to 1.90    3.3      8.7      10.3     7.53            8.2 %
Stage 0 pair               2        3.60            1.4      1.4      1.3      1.38            0.3 %
Stage 0 injection pair     2        11.21           0.4      1.5      0.7      1.48            0.3 %
Stage 0 loads              6        5.35 to 12.35   6.5      9.0      5.2      8.98            11.6 %
Stage 0 tails              4        0.38 to 2.49    2.5      2.3      2.6      2.25            0.7 %
Stage 0 replica and swing  13       1.36 to 19.05   7.4      9.8      7.5      9.76            13.8 %
Stage 0 enable and park    1        15.12 to 55.45  0.3      0.3      0.3      0.32            0.0 %
Buffer pair                8        13.39           12.5     14.7     12.4     14.71           31.3 %
Buffer mirror load         8        7.56            3.2      4.0      2.9      4.00            2.3 %
Buffer tail and bias       12       1.25 to 5.35    3.0      2.5      2.8      2.54            0.9 %
Buffer inverter 1          8        10.69 to 55.45  1.8      2.1      1.3      2.07            0.6 %
Buffer inverter 2          8        10.69 to 11.21  1.2      1.1      1.4      1.07            0.2 %
Buffer inverter 3          8        7.56 to 11.21   0.8      0.7      0.7      0.74            0.1 %
Slicer clock input         4        4.52 to 23.33   0.4      0.3      0.6      0.31            0.0 %
Clock receiver             32       2.39 to 44.16   0.3      0.4      0.9      0.07            0.0 %
Ring bias                  30       0.54 to 55.45   5.0      8.7      13.3     6.64            6.4 %
Predicted σ, every device  173                      19.4     26.3     26.2     26.31           100 %
=========================  =======  ==============  =======  =======  =======  ==============  ======

The root-sum-square over every device predicts a sigma of 16.3 to 26.3 ps for a spacing, against the 6 ps that
the spacing budget leaves for the random term. Drawn from these sensitivities, the worst error of a sample has a
mean of 37.6 ps and 21 % of draws within 25 ps, against a mean of 25.9 ps and 11 of 16 within 25 ps for CI's
samples on the same cells (run 17). The linear prediction is about 1.5 times the samples' spread. The symmetry
and scaling errors above, a run-to-run noise of about 0.23 ps a spacing and the band held fixed (each sample
trims its own) are the likely causes, and they have not been separated. The ranking of the groups is the firm
result: the phase buffer's input pair, the tail mirrors of stages 2 and 3, stage 0's replica and its loads.

A first sizing step took the groups that sit on bias nets rather than on ring nodes: each delay stage's tail
and diode from 8/0.5 to 32/2 µm at the same W/L, and stage 0's replica, swing and reference branches four times
over, as four copies of each device. Rerun on commit 06f12e2 (the resized groups and the baseline, 5 runs,
1,975 CPU s), stage 2's tail and mirror fell from 10.9 to 2.8 ps, stage 3's from 8.7 to 2.1 ps and stage 0's
replica and swing from 9.8 to 3.5 ps, and the worst predicted sigma from 26.3 to 22.1 ps, with the buffer pair
then 44 % of the variance and stage 0's loads 17 %. The step was taken back. On the same 16 seeds at tt it gave
15.0 to 55.5 ps (mean 26.6, sigma 10.7 ps, 10 within 25 ps) against 14.0 to 54.8 ps (mean 25.9, 11 within
25 ps) before, and it narrowed the ring's lock range: at tt ω_L fell from 9.05 to 7.79 % (lock edges 364.0 and
425.5 MHz against 360.3 and 432.0), the largest deskew step rose from 29.4 to 35.3 ps, and at ss, −40 °C the mid
code no longer locked after band trim (ring bench on 8e725a9 and on a copy with the old stage sizes).

Each of the groups that dominate sits on a ring node, where a 0.1 µm wider buffer pair already costs 0.6 % of
ring frequency. To reach 6 ps, the buffer pair would need about six times its area and the stage loads and
cross pairs three to four times theirs, which about doubles the ring's node capacitance and so its current at
400 MHz: a re-biased ring and band, not a sizing step.

Settling after a code step
--------------------------

A code step settles when the locked phase of ck0 stays within 1 ps of its final value, read after a hold of
at least 150 ns. The figures below come from scratch decks of the ring alone on the bench clock (injection
enabled, the code stepped through 1 kΩ, schematic netlists), on the cells before the change (commit 478bd96)
and after it (commit 8decadc), at the band that trim picks at each corner (49, 41 and 42), all with the two-slope
DAC; the segmented DAC's settling was not measured this way. Times come in steps of a clock period.

.. list-table::
   :header-rows: 1

   * - Step
     - Phase move at tt
     - tt before, after
     - ss before, after
     - ff before, after
   * - 32 to 33
     - −18 ps
     - 22.6, 15.1 ns
     - 25.1, 15.1 ns
     - 15.1, 10.1 ns
   * - 33 to 32
     - +18 ps
     - 25.1, 10.1 ns
     - 27.6, 12.6 ns
     - 20.1, 7.6 ns
   * - 32 to 31 (carry)
     - +7 ps
     - 22.6, 17.6 ns
     - 27.6, 22.6 ns
     - 20.1, 12.6 ns
   * - 31 to 32 (carry)
     - −7 ps
     - 27.6, 15.1 ns
     - 30.1, 17.6 ns
     - 20.1, 10.1 ns
   * - 47 to 48 (carry)
     - −11 ps
     - 27.6, 12.6 ns
     - 37.6, 12.6 ns
     - 10.1, 15.1 ns
   * - 48 to 47 (carry)
     - +11 ps
     - 15.1, 15.1 ns
     - 30.1, 22.6 ns
     - 15.1, 17.6 ns
   * - 16 to 15 (carry)
     - +16 ps
     - 35.1, 35.1 ns
     - 40.1, 37.6 ns
     - 22.6, 20.1 ns
   * - 32 to 40
     - −108 ps
     - 32.6, 17.6 ns
     - 37.6, 15.1 ns
     - 25.1, 15.1 ns
   * - 40 to 32
     - +108 ps
     - 40.1, 15.1 ns
     - 45.1, 17.6 ns
     - 32.6, 17.6 ns
   * - 32 to 24
     - +63 ps
     - 27.6, 22.6 ns
     - 20.1, 25.1 ns
     - 15.1, 12.6 ns
   * - 8 to 7
     - +31 ps
     - 60.1, 60.1 ns
     - 65.1, 62.6 ns
     - 22.6, 22.6 ns
   * - 56 to 57
     - −28 ps
     - 40.1, 30.1 ns
     - 22.6, 45.1 ns
     - 25.1, 15.1 ns

Before the change stage 0's replica loop was the slowest node (load_gate settled 15 to 35 ns after a step),
and the charge that a step's DAC units switched dipped the shared bias net by up to 6 mV for 10 to 25 ns.
The DAC now has a gate net of its own and the loop's hold capacitor is halved, so the shared bias net moves by
0.5 mV or less, and load_gate settles in 7 to 20 ns. What remains at most codes is the locked phase's own
relaxation under injection, with a time constant of about 4.5 ns at mid codes and 10 to 12 ns near the ends
of the deskew range, where the ring sits close to its lock edge. A scratch run with load_gate and the bias net
held by ideal sources still took 52.6 ns for 8 to 7 at tt. At the carries the DAC's units dump charge into the
detune node (15 to 40 mV for 1 to 2 ns), which first kicks the phase the wrong way. A few before-figures read
short because an undershoot passed within 1 ps early (ss 56 to 57 and 32 to 24); the after-tails are
monotonic. The ring's supply current at code 32 rose from 1973 to 2076 µA at tt (1796 to 1894 at ss, 2144 to
2244 at ff), the DAC's own diode. Stage 0's delay against a delay stage and the settled phases at every
measured code moved by at most 0.7 ps.

Bench cost
----------

Every bench is a Python command that writes plain ngspice decks of the schematic netlists, runs them with one
thread each and prints the CPU seconds of its ngspice children (``bench_cpu_s``) and the nanoseconds it
simulated (``simulated_ns``). Device evaluation takes about three quarters of every transient's time
(BSIM4, with device bypass off), so a deck's cost goes with its MOSFET count and its accepted time points.
The time step is set by truncation error, 11 to 17 ps on average in every deck. The figures below are from run 6 at
tt_025C_1v80 (8 jobs on 8 cores, one deck a job at a time), where not said otherwise.

.. list-table::
   :header-rows: 1

   * - Deck
     - MOSFETs by block
     - Equations
     - Simulated
     - Accepted points
     - CPU
   * - ring (ring bench; band, start-up, probe, chirp, ramp and sweep decks)
     - summing_stage 37, delay_stage 3 × 9, detune_dac 27, ring_bias 30, phase_buffer 8 × 13: 225 (now detune_dac
       57, phase_buffer 4 × 13 and buffer_load 4 × 9: 239)
     - 1263 to 1275
     - 3202.5 ns in 21 transients, 2432.5 ns of them in the two sweeps
     - 185,682
     - 590 s, 0.18 s a simulated ns
   * - ring at the end of the clock path (ring bench's lane power-up; lane bench's detune scan)
     - the ring, clock_tx (mux4 44, sst_driver 8), clock_receiver 32: 309
     - 1887
     - 40 ns; 210 ns
     - 2,777; about 75 a ns
     - 0.36 s a simulated ns (the scan at tt on the corners' main, a lightly loaded machine)
   * - phases (one transient, band decks apart)
     - the ring, clock_tx 52, clock_receiver 32, slicer 4 × 25, the retimer's clock input cells 16: 425
     - 2534
     - 445.5 ns, of which 379.5 ns stepping and 66 ns in five band decks
     - 32,581
     - 203 s, 0.48 s a stepped ns
   * - lane (whole transistor lane)
     - serializer 141, mux4 2 × 44, sst_driver 2 × 8, slicer 4 × 25, the ring 225, retimer 265, clock_receiver
       32: 867
     - 5351
     - 220.7 ns (625.7 ns in the bench with band trim, scan and eye centre)
     - 20,163
     - 474 s, 2.15 s a simulated ns (613 s for the bench)
   * - driver (impedance and edge decks)
     - mux4, sst_driver, pad_esd, clock_receiver
     -
     -
     -
     - 1.5 s

The ring bench's sweeps are three quarters of its cost. Each code is held until its lag has settled, 15 to
107.5 ns at tt (mean 38.5 ns), because the locked phase relaxes under injection with a time constant of about
4.5 ns at mid codes and 10 to 12 ns near the ends of the deskew range, and a code slipping past the lock edge
is held 48 clock periods before it is called unlocked. The phases bench pays one start-up (about 45 ns) and
seven to nine codes held until their four spacings have settled, 30 to 75 ns each, more after a jump across
the range. A mismatch sample pays the same start-up and four to eight codes (run 8), of which three to eight
are judged. The lane bench pays 60 ns before
its compared words, because the ring pulls in slowly from power-up at a code near its lock edge.

Against the bench that the corners' CI ran (run 3) the cost was cut at these causes:

* The phases bench runs both sides in one transient after one start-up, and a mismatch sample measures the mid
  code and the code nearest each end of its own range, found from the tt run's codes and phase steps (a pair
  of codes around each end before, 6.5 codes a sample on average against 5.4 now on the shifted tt tables).
  Its band search starts from the tt run's band in a sample, and its band decks run 12 ns.
* The ring bench stops its supply-ramp and lane power-up runs once the ring has locked, and its start-ups once
  the ring swings fully, and its own decks use the KLU solver, which gave the same time points and edges for
  11.5 % less CPU.
* The DAC has its own bias diode and the replica loop a smaller hold capacitor, so mid-code steps settle in
  about half the time (see Settling after a code step).
* The lane's serializer lost two capture flip-flops and its retimer's divider and reset synchroniser are the
  project's own flip-flop instead of kit cells, 64 MOSFETs fewer. The detune scan's first code and the
  eye-centre run are shorter.

The same deck runs 10 to 60 % slower in CPU seconds when every core is busy, so a bench's figure moves with
the load. With two to six jobs on the machine during design the ring bench took 480 to 592 s at tt, the phases
bench 184 to 260 s and the lane bench 438 to 539 s, on the same or nearly the same decks.

The lane and model benches have changed since run 6. In run 17 (8 jobs on 8 cores, a machine on which the
phases bench at tt took 1.5 times its run 15 CPU) the lane bench's transient of 210.7 ns took 590, 592 and 669 CPU
s at tt, ss and ff, now that its words are compared from 50 ns on the trained codes, and its block measurements
and training took 396, 409 and 329 s before it. The model bench spends its measurements as below; the clock path
deck is the largest part, and the ring-alone sweeps are paced by the codes next to the lock edges, which take 70
to 100 ns each at tt and ss.

.. list-table::
   :header-rows: 1

   * - Model bench step, run 17
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - clock path deck, five codes
     - 171.1 s
     - 170.8 s
     - 155.9 s
   * - ring alone, low and high sweeps
     - 102.4, 55.2 s
     - 100.4, 66.0 s
     - 41.6, 38.4 s
   * - band search, free-running codes
     - 22.8, 23.6 s
     - 27.7, 22.3 s
     - 33.5, 29.7 s
   * - slicer, driver, input capacitance
     - 6.0, 2.5, 1.6 s
     - 4.9, 1.6, 1.0 s
     - 5.8, 2.6, 1.9 s
   * - training and margins in Icarus
     - 43.5 s
     - 45.0 s
     - 47.6 s

Crossed corners
---------------

The driver bench ran at the four crossed corners with ``signoff sim benches/crossed.toml``. Its rows held at
every one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up, pull-down
     - Slower edge
   * - ss, −40 °C, 1.71 V, resistors and capacitors high
     - 57.1, 54.3 Ω
     - 49.1 ps
   * - ff, 105 °C, 1.71 V, resistors and capacitors low
     - 45.7, 45.1 Ω
     - 52.4 ps
   * - tt, 25 °C, 1.8 V, resistors and capacitors high
     - 54.4, 55.9 Ω
     - 47.9 ps
   * - tt, 25 °C, 1.8 V, resistors and capacitors low
     - 45.0, 43.2 Ω
     - 46.0 ps

The ring and phases benches ran at the four crossed corners with ``signoff sim benches/crossed.toml`` on the
segmented DAC with low-threshold switches and the summing stage's base of 232 units (commit ba13b00, schematic
netlists; the ring at ss, −40 °C as the ss_cold rows' run of ``make ring-tables``). The phases bench ran again
at ss, −40 °C, 1.71 V on the present cells (commit 1239720), and that cell of the table is from that run. The
lane bench ran there only on the cells of commit e761980, before the DAC's redesign.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring: band, lock edges, deskew early and late, largest step, step ratio
     - Phases: spacing error, bus duty
   * - ss, −40 °C, 1.71 V, resistors and capacitors high
     - band 110, 353.1 to **413.7 MHz**, **0.37** and 1.02 UI, **107.9 ps**, 72.6
     - **over 25 ps at the codes above the mid code**, **3.17 %** (present cells)
   * - ff, 105 °C, 1.71 V, resistors and capacitors low
     - band 5, 357.5 to 434.4 MHz, 0.81 and 0.85 UI, 22.6 ps, 2.42
     - 8.5 ps, 0.435 %
   * - tt, 25 °C, 1.8 V, resistors and capacitors high
     - band 49, 360.3 to 432.0 MHz, 0.70 and 1.24 UI, 29.4 ps, 2.89
     - 13.1 ps, 0.162 %
   * - tt, 25 °C, 1.8 V, resistors and capacitors low
     - band 49, 360.2 to 432.0 MHz, 0.70 and 1.24 UI, 29.4 ps, 3.04
     - 9.9 ps, 0.041 %

Figures in bold miss their rows; the step ratio is over 2 everywhere, as at the three corners. At ss, −40 °C
and 1.71 V the DAC's bits now keep their weights, and the phase is monotonic over the locked codes, but the
free-running frequency with injection off still lies 4.4 % above the lock centre (400.4 against 383.4 MHz),
because the injection pair is parked at its threshold. Band trim therefore puts code 32 near the upper lock
edge: the codes above it run out of lock range (deskew early 0.37 UI), lock_high reads 413.7 MHz, and the
largest step sits next to the lower end of the locked run. The codes above the mid code crowd at that edge,
and there the quarter phases spread too. On the present cells (phases bench on commit 1239720, schematic) the
spacing error is 15.8 ps at code 32, 25.2 ps at code 40 and 31.9 to 37.6 ps from code 46 to code 63, all
inside the deskew range, since the early side never reaches 0.5 UI. The clock receiver's complement comparator
slows one edge there, for a bus duty error of 3.17 %. The bench itself stopped with six locked codes in the
deskew range: after the early side ran to code 63, the jump to code 1 left the ring unlocked, and the walk up
from it settled no code until 22 (see doc/failures.rst). The spacings above are read from that run's log.
These stand in ``signoff/pending`` as the ss_cold rows and the crossed corners' entry. With the two-slope DAC
on svt switches the same corner gave 414.2 MHz, 0.27 UI and 70.3 ps (commit 737742e).

With the earlier phase buffer and replica amplifier, band trim at ff, 105 °C and 1.71 V stopped at band 0,
2.8 % above 400 MHz. The fixed part of ring_bias is now 114 units, and band 0 there runs at 385.6 MHz.

The eye at the slicer input at ss_105C_1v71 below is the lane bench's own plot from run 17, the schematic lane on
the band and detune code that training found on the model (41 and 25), aggressors switching: 0.941 UI wide, 0
errors in 256 PRBS7 bits.

.. image:: plots/eye_ss_105C_1v71.png

Logic
-----

The logic serves the 16 lanes of a slice with 16-bit words on clk100. Each lane has a 16:8 gearbox on clk200
into its serializer, an 8:16 gearbox on the lane's rx_clk200, an 8-word asynchronous FIFO into clk100 with Gray
pointers, PRBS7 and PRBS31 generators and self-synchronising checkers, an alignment finder and a gated ring
counter. Band trim, deskew training and the registers are shared. The RTL is in ``rtl/``, one module a file,
and ``make logic-lint`` runs Verilator, Icarus and a Yosys synthesis on every module.

Bit 0 of every word goes first on the line. The 8:16 pairing and the retimer's word boundary are arbitrary
after each reset or re-centre, so the received words start at an arbitrary bit of the sent ones. The checkers
lock from the data, and whole-word and bit framing between lanes is left to the link layer.

Top-level ports
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Clock
     - Description
   * - clk100_i, clk200_i, rst_ni
     - 1 each
     -
     - clk200 is twice clk100 and in phase with it; reset is asynchronous, active low, and released on each
       domain's own clock through a synchroniser
   * - tx_data_i, rx_data_o
     - 16 × 16
     - clk100
     - user words, sent when the pattern is user data
   * - serial_data_o
     - 16 × 8
     - clk200
     - to the serializers
   * - lane_data_i, lane_clock_i
     - 16 × 8, 16
     - each lane's rx_clk200
     - from the retimers
   * - band_o, detune_o, inject_enable_o
     - 16 × 7, 16 × 6, 16
     - static
     - to each lane's ring
   * - address_i, write_data_i, write_i, read_i, read_data_o
     - 6, 16, 1, 1, 16
     - clk100
     - register port, one-cycle strobes, read data registered

Alignment and bit boundaries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A lane's alignment is the number of PRBS7 steps between its transmit generator's state and the state formed by
the last seven received bits, taken in the same clk100 cycle (0 to 126, from a 128-entry index table; 127 means
no alignment). It holds while the ring is locked and the FIFO steady. A sampling point one UI later moves it by
−1 modulo 127, a ring slip by a multiple of 4, a FIFO re-centre by a multiple of 16. A move of exactly ±1 marks a
bit boundary whether or not any bit fails there, which is what training looks for, since the closure between two
bits (24 to 39 ps on the schematic lane) is about one deskew step.

Band trim
~~~~~~~~~

With injection off on every lane and the detune at code 32, a binary search sets the 7 bands at once, each
decision counting rx_clk200 edges for BAND_COUNT_CYCLES (256) against BAND_TARGET (512, a 400 MHz ring). The
search ends by counting codes c and c + 1 and keeping the nearer, so the residual is half a band step plus one
count (0.2 %). Nine decisions take 25.1 µs. A lane whose kept count is 0 or more than a quarter of the target
away is flagged in BAND_FAIL. Injection comes back on when the trim ends.

Band trim centres the ring at the die temperature at which it runs. With ibias held at 20 µA the band does not
follow a later change of temperature, so a band trimmed at 25 °C leaves the ring unlocked at the mid code at
−40 °C and at 105 °C, and the lanes fail. Band trim and then training must be run again after the die
temperature changes. The benches trim at every corner and never hold a band across a change of temperature.

Deskew training
~~~~~~~~~~~~~~~

The 16 lanes train in parallel and visit their codes in lockstep. Each visit waits SETTLE cycles (8), or
SETTLE_EDGE (12) at a lane's first code, at a re-read and where the code is more than 20 from 32, then PIPELINE
(10), then counts for COUNT (16) with the checkers cleared. A lane's FIFO re-centre is pulsed with the code step,
so its flush and refill end before the count. Each lane then:

* takes a reference alignment at code 32, or at the nearest of 31, 33, 30, 34, 29 and 35 that is aligned and on
  frequency;
* searches the early side (codes falling) and then the late side in strides of 4 while the alignment equals the
  reference, and in single codes from the last equal code once it differs;
* places a boundary midway between the last code with the reference alignment and the first code whose alignment
  differs by exactly ±1, in half codes; a code without alignment but with an on-frequency count lies inside the
  closure (at most 6 in a row);
* ends a side at code 0 or 63, or at a code whose ring count is off frequency (outside 2 × COUNT ± 1) or whose
  alignment jumps by anything other than 0 or ±1, and then re-centres its FIFO and reads the reference again at
  the side's last good code.

The DAC's phase steps still vary by about 3:1 over the deskew range, so training centres in phase rather than in
code. A 64-entry table of the typical ring's settled phase against code (``rtl/phase_table.sv``, generated by
``santilo/phase_table.py`` from the tt ring table) is used as it stands within 0.25 UI of code 32, where the
rings of the three corners follow it to 0.025 UI (the model bench's tables of commit 5f9e9b7, schematic). Beyond that it is scaled separately early and late by a
least-squares fit to the lanes that found two boundaries, which must lie one UI apart. The two-scale fit is used
when at least two lanes found two boundaries and it is well conditioned. Otherwise one scale for both sides is
fitted to those lanes. Either is used only with scales within 0.25 to 2, otherwise one span is taken from those
lanes, or from UI_SPAN when none found two. A lane with two boundaries is set to the
code nearest the midpoint of their scaled phases, and a lane with one to the code half a UI from it on the scaled
table. The centring takes 228 cycles after the search. A lane with no boundary or no reference, or still
searching at TIMEOUT, is flagged in LANE_FAIL and left at code 32. Every FIFO is re-centred on its trained code
before the training reports done.

Registers
~~~~~~~~~

A write is one clk100 cycle with write_i high. A read is one cycle with read_i high, and read_data_o holds the
value from the next clk100 edge until the next read. Unmapped addresses read 0 and ignore writes, and writes to
read-only registers are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Description
   * - 0x00
     - CONTROL
     - RW
     - 0x0000
     - bit 0 starts band trim, bit 1 starts training, bit 2 re-centres every FIFO, bit 3 clears every checker
       (bits 0 to 3 are strobes and read 0); bits 5:4 select the pattern outside training (0 user data, 1 PRBS7,
       2 PRBS31)
   * - 0x01
     - STATUS
     - R
     - 0x0000
     - bit 0 band trim busy, bit 1 training busy, bit 2 band trim done, bit 3 training done (done bits clear at
       the next start)
   * - 0x02
     - LANE_FAIL
     - R
     - 0x0000
     - one bit a lane, set by the last training
   * - 0x03
     - BAND_FAIL
     - R
     - 0x0000
     - one bit a lane, set by the last band trim
   * - 0x04
     - FIFO_ERROR
     - R
     - 0x0000
     - one bit a lane, its FIFO's overflow or underflow flag (sticky until a re-centre)
   * - 0x05
     - BAND_COUNT_CYCLES
     - RW
     - 256
     - clk100 cycles of counting a band-trim decision
   * - 0x06
     - BAND_TARGET
     - RW
     - 512
     - rx_clk200 edges expected over BAND_COUNT_CYCLES
   * - 0x07
     - SETTLE
     - RW
     - 8
     - clk100 cycles after a code step
   * - 0x08
     - SETTLE_EDGE
     - RW
     - 12
     - settling at a first code, a re-read, codes more than 20 from 32, before each band-trim count and before
       the final re-centre
   * - 0x09
     - PIPELINE
     - RW
     - 10
     - clk100 cycles from the end of settling to the count
   * - 0x0A
     - COUNT
     - RW
     - 16
     - clk100 cycles of counting and checking at each code
   * - 0x0B
     - TIMEOUT
     - RW
     - 2000
     - clk100 cycles from the start of training after which searching lanes are flagged
   * - 0x0C
     - UI_SPAN
     - RW
     - 256
     - bits 9:0, one UI in the phase table's 1/256 UI, used only when no lane found two boundaries
   * - 0x0D
     - LANE_SELECT
     - RW
     - 0
     - lane that 0x0E to 0x12 refer to
   * - 0x0E
     - LANE_BAND
     - RW
     - 64
     - band code of the selected lane; a write sets it while band trim is idle
   * - 0x0F
     - LANE_DETUNE
     - RW
     - 32
     - detune code of the selected lane; a write sets it while the lane is not searching
   * - 0x10
     - LANE_ERRORS
     - R
     - 0
     - checker errors of the selected lane since the last clear
   * - 0x11
     - LANE_ALIGN
     - R
     -
     - bits 6:0 alignment of the selected lane, bit 7 alignment stable
   * - 0x12
     - LANE_COUNT
     - R
     - 0
     - last ring count of the selected lane
   * - 0x13
     - TRAIN_CYCLES
     - R
     - 0
     - clk100 cycles of the last training, start to done

Logic bench
~~~~~~~~~~~

The ``logic`` bench (``benches/logic.py``) runs three cocotb suites in Icarus and prints the failed cases as
``failures``, the unknown outputs after reset as ``reset_unknowns`` and the training time on the tt table as
``training_us``. Every lane of the slice suites is the bit-by-bit model (``model/``): a ring phase per lane from
Adler's equation fitted to the ring table of the corner, the code step as a first-order lag whose time constant
is fitted to the table's dwell and settling, a ring that slips at the beat frequency past its lock edge, and
crossings spread uniformly over the closure of the schematic lane at the corner (23.8, 38.8 and 29.4 ps at tt,
ss and ff). Skew is the sampling point's distance from the eye centre at code 32.

.. list-table::
   :header-rows: 1

   * - Suite and case
     - What must hold
   * - datapath: reset_outputs_known
     - no output unknown four cycles after reset
   * - datapath: prbs7 and prbs31 through the gearboxes
     - no error in 2000 words, and exactly 3 for one flipped bit
   * - datapath: user data through the gearboxes
     - every sent bit received in order at one bit shift
   * - datapath: FIFO across the lane clock's phase
     - 21 phases from 0 to 10 ns, 10⁴ words each, no word lost and no flag
   * - datapath: word boundary moved by 1 to 7 bits
     - no error, alignment moved by exactly the shift
   * - datapath: sampling point and re-centre
     - each UI later moves the alignment by −1, a re-centre by a multiple of 16
   * - datapath: ring counter, FIFO flags
     - 512, 502 and 522 counts ±1 at 200, 196 and 204 MHz; 0 with a stopped clock; overflow and underflow at
       ±2 % and cleared by a re-centre
   * - slice: band trim
     - every lane at the band nearest 400 MHz, six of them with the target 0.9 LSB between two codes
   * - slice: training at tt, ss and ff
     - skews of −0.6, −0.45, −0.3, 0, +0.3, +0.45 and +0.5 UI, each on the whole table and on a table clipped to
       one boundary in range; trained within 0.1 UI of an eye centre; a lane with no transitions and a ring that
       never locks flagged at code 32 within the time-out; no FIFO flag or checker error on a trained lane
   * - slice: training at ff on the model bench's skews
     - the ff table with lane 0 at the transistor lane's skew there (0.277 UI) and lanes 1 to 15 at the model
       bench's skews from −0.6 to +0.5 UI; every lane within 0.1 UI of an eye centre
   * - slice: slowest settling
     - the tt case with every code step lagging by the largest fitted time constant of the three tables
       (28.3 ns)
   * - slice: time-out
     - a training cut short by TIMEOUT flags its searching lanes at code 32
   * - slice: register access
     - every read-write register written and read back, unmapped addresses read 0
   * - reset
     - every output bit of the slice known 20 clk100 cycles after reset

In run 17 every case passed (``failures = 0``, ``reset_unknowns = 0``), and the trainings gave these figures,
all from the model:

.. list-table::
   :header-rows: 1

   * - Ring table
     - Worst trained point from an eye centre, 14 lanes
     - Training time, 16 lanes
   * - tt_025C_1v80
     - 0.023 UI
     - 11.20 µs
   * - ss_105C_1v71
     - 0.021 UI
     - 10.84 µs
   * - ff_n40C_1v89
     - 0.043 UI
     - 11.32 µs
   * - ff_n40C_1v89, the model bench's skews (16 lanes)
     - 0.030 UI
     - 14.20 µs
   * - tt_025C_1v80, slowest settling
     - 0.025 UI
     - 11.20 µs

The training of lane 1 on the tt table (skew −0.45 UI, two boundaries in range) is drawn below from the trace
that the training_tt case writes, by ``make training-plot`` on the tree of run 14 (RTL on the model). The lane
reads its reference at code 32 and strides down to code 8, where the alignment has moved by one bit. It then walks
single codes down from code 12 and places the early boundary at code 9, between codes 10 and 8, with code 9 inside
the closure. On the late side code 36 has moved, codes 33 and 34 lie inside the closure and code 35 has moved, so
the late boundary is placed at 33.5 (the table puts the two at 8.56 and 33.48). The lane is set to code 18.

.. image:: plots/training_trace_tt.png

At ff only one lane of the slice suite finds two boundaries, so one common scale is used there (0.633 in the
slice suite at commit b1b975d, model). The
centring's fallbacks for a poorly conditioned two-scale fit or a scale outside 0.25 to 2, and the one-span path,
are not driven by any case. No gate-level or timing run of the logic has been made, and metastability is not
simulated, so the FIFO's flush handshake and the synchronisers are argued from their structure rather than
tested.

Model
-----

The bit-by-bit model (``model/``) carries each lane's ring phase as a state. The ring part solves Adler's
equation, dθ/dt = Δω(code) − ω_L sin θ, exactly over each clock period, with Δω from the free-running frequency of
a ring table and ω_L and the injection-off offset from the frequencies where the table's locked run ends. The tap
phase of ck0 is interpolated through the table, so every locked code of the three committed tables is reproduced
within 0.005 UI, and past the lock edge the ring slips at the beat frequency. A code step is a first-order lag of
the detune, with a time constant fitted to the table's dwell and settling.

.. list-table::
   :header-rows: 1

   * - Ring table
     - ω_L, one side
     - Injection-off offset
     - Settling time constant, typical and worst
   * - tt_025C_1v80
     - 9.34 %
     - 2.16 %
     - 5.6, 26.2 ns
   * - ss_105C_1v71
     - 7.84 %
     - 1.53 %
     - 5.4, 28.4 ns
   * - ff_n40C_1v89
     - 17.44 %
     - 3.96 %
     - 4.2, 17.8 ns

The chirps of the ring bench give ω_L of 9.01, 7.37 and 14.60 % (run 21). At ff code 0 and code 58 of the
table both lock, which no constant lock range of 14.6 % with one offset allows, so the fit there takes the
lock range that makes the locked phase fall one clock period a turn of θ.

The channel part gives the step responses at the victim's receiver pad from the stripline's RLGC (its own, and
the crosstalk from both aggressors), with the lane bench's terminations and 200 fF pads. The transmitted
waveform is their superposition over the bits, with a seeded Gaussian jitter a transition. Against an ngspice ac
run of the ladder, the victim's 50 % delay is 223.5 ps against 227.7 ps, and the loss at 800 MHz 3.97 dB. The
timing margin at a slicer follows the architecture's definition, and the crossings of the summed waveform can
replace the logic bench's uniform closure. With no transmit jitter ``python -m model.margin`` gives these figures on the tree of run 14.

.. list-table::
   :header-rows: 1

   * - Driver edge of the corner
     - Eye width at the slicer input, both aggressors
     - Schematic lane, run 13
     - Timing margin at the eye centre, smaller side
   * - 47.0 ps (tt)
     - 0.974 UI
     - 0.962 UI
     - 0.486 UI
   * - 57.4 ps (ss)
     - 0.974 UI
     - 0.938 UI
     - 0.486 UI
   * - 38.3 ps (ff)
     - 0.973 UI
     - 0.953 UI
     - 0.486 UI

The model's eye is 7 to 22 ps wider than the schematic lane's because the transmitter's own data-dependent
jitter is not characterised. In model runs with a transmit jitter added, about 2.0, 5.8 and 3.8 ps rms gave the
schematic's eyes.

The model bench (``benches/model.py``) builds the model from block runs at its corner and trains the logic on
it. It runs one deck at a time:

* the band code by the logic's search rule on free-running runs at the mid detune code;
* the free-running frequency at the ends of the DAC's segments (codes 0, 8, 16, 24, 40, 48, 56 and 63) in one
  session, linear in code between them;
* the ring at the end of the real clock path (clock driver, channel, clock receiver and the loaded bus), with
  its four slicers deciding, at codes 16, 24, 32, 40 and 48, each held until its lag has settled within 2 ps
  over 5 ns. This gives the locked phase of those codes, the delay from the clock pad to each slicer's clock pin
  and decision, and the forwarded clock's delay from its source to the pad;
* the ring alone in two sweeps that start at codes 16 and 48 and step outward to the lock edges, the one-code
  steps 16 to 15 and 48 to 49 held to 1 ps over 10 ns for the settling fit, the codes further out to 4 ps over
  10 ns, which leaves them at most about 12 ps from their settled phase;
* one sweep of data edges past ck0's rise for all four slicers' sampling and threshold offsets;
* the driver's edges, and the ring's injection input capacitance.

From these it writes a ring table and a parameter file, builds 16 lane models, and runs the RTL's band trim and
training on them in Icarus. Lane 0 stands for the transistor lane: its skew follows from the measured clock delay,
since clock and data leave through identical cells and lines, and it runs on the channel part's crossings at the
corner's driver edge. The others carry skews spread from −0.6 to +0.5 UI and the channel's closure as a uniform
spread. The bench prints the training time, each lane's distance from its eye centre after training, and lane 0's
timing margin at its trained code with the two estimates at 1e-12. Run 17 gave these figures (model, on the
schematic's block runs):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - ω_L from the table's lock edges, injection-off offset
     - 9.43 %, 2.41 %
     - 7.67 %, 1.44 %
     - 16.83 %, 3.06 % (code 0 locks)
   * - Locked codes in the table
     - 3 to 57
     - 3 to 53
     - 0 to 57
   * - Clock pad to the sampling instant at code 32, and its spread over codes and slicers
     - 1273.9 ps, 14.3 ps
     - 1468.1 ps, 19.2 ps
     - 1113.9 ps, 16.2 ps
   * - Slicer sampling offset, threshold offset
     - 37.5 ps, 0 ps
     - 54.0 ps, 7.5 ps
     - 27.0 ps, −1.5 ps
   * - Settling time constant, step 16 to 15 and 48 to 49
     - 21.0, 0 ns
     - 20.9, 0.4 ns
     - 9.3, 4.4 ns
   * - Training time of 16 lanes (row training_time, 20 µs)
     - 11.64 µs
     - 12.60 µs
     - 14.16 µs
   * - Lane 0's band and detune code
     - 49, 17
     - 41, 25
     - 41, 43
   * - Worst lane from its eye centre (row training_centre, 0.1 UI)
     - 0.024 UI
     - 0.035 UI
     - 0.023 UI
   * - Lane 0's timing margin at its code, before and after the sampling instant
     - 0.489, 0.471 UI
     - 0.499, 0.429 UI
     - 0.497, 0.457 UI
   * - Displacement of a crossing against its sampling edge, white and 2 MHz low-passed jitter
     - 10.9, 4.1 ps
     - 11.0, 4.1 ps
     - 12.3, 3.6 ps
   * - Margin at 1e-12, white and low-passed jitter (estimates)
     - 0.348, 0.425 UI
     - 0.304, 0.382 UI
     - 0.319, 0.416 UI
   * - CPU, measurements and training
     - 385, 44 s
     - 395, 45 s
     - 309, 48 s

The estimates at 1e-12 take one seeded sequence of 10 ps rms transmit jitter for the data's transitions and the
forwarded clock's rising edges alike, by launch slot, over 1024 ring periods. The clock's move enters the ring's
lag behind the clock through the inverse tap phase, and Adler's equation pulls it back, so the ring follows the
part of the jitter inside its tracking bandwidth and passes the rest. A data crossing and the sampling edge that
judges it carry launch jitter from instants about the clock delay apart. Each estimate is the jitter-free margin
less 7.03 times the rms displacement of the crossings against their sampling edges, taken as Gaussian. White
jitter gives the stretch row's figure, since nothing upstream of the transmitter is characterised. The model
holds no other noise source, and the ring's small-signal tracking bandwidth comes from Adler's equation on the
table, not from a measurement. Known-answer tests hold the model to the two limits: common jitter at 1 MHz
leaves the margin within 1 ps of the jitter-free one, and common jitter at 200 MHz costs within 25 % of the
root-sum-square of the same jitter drawn independently.

The lane bench runs the same measurements and training, then the whole transistor lane on lane 0's band and
detune code, and compares the two margins at each slicer's sampling instant (its clock pin's mid-supply rise plus
the slicer's sampling offset, with rising crossings moved by the threshold offset and falling ones the other way).
The model's margin is taken over 127 ring periods, so that every PRBS7 bit reaches every slicer, with each
aggressor bit meeting the victim bit that the lane's transmit pad shows against it. A slicer decision is not
used as the reference, because a StrongARM decides a zero 20 to 69 ps after a one. Run 17 (schematic lane, model
on the schematic's block runs):

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Transistor lane before, after the sampling instant
     - Model before, after
     - Model's error on the smaller side (row model_agreement, 20 %)
     - Sampling instants, model less transistor, ck0 to ck270
   * - tt_025C_1v80, 17
     - 0.477, 0.477 UI
     - 0.489, 0.471 UI
     - 1.33 %
     - 10.3, 10.0, 7.9, 8.0 ps
   * - ss_105C_1v71, 25
     - 0.479, 0.422 UI
     - 0.498, 0.429 UI
     - 1.49 %
     - 7.5, 8.9, 10.9, 11.4 ps
   * - ff_n40C_1v89, 43
     - 0.485, 0.457 UI
     - 0.497, 0.457 UI
     - 0.12 %
     - 3.7, 3.0, 1.0, −3.2 ps

The model samples up to 11.4 ps later than the transistor lane (3.2 ps earlier at ff's ck270), within the 20 ps
that the design review asks of the clock delay. Its margin before the sampling instant is 7.6 to 11.7 ps larger
than the lane's, about what the later instant gives, and the margin after it agrees within 4 ps. The margin against the
sampling instant over every locked code, beside the lane's at its trained code, is drawn below from run 17 by
``make bathtub-plot``.

.. image:: plots/bathtub_tt_025C_1v80.png

.. image:: plots/bathtub_ss_105C_1v71.png

Channel
-------

The channel is the project's own model of a 25 mm stripline: three lines with kL = kC = 0.08 to each
neighbour and a separate clock line, each of six segments of a lossless T line and a lumped RLGC section
with skin-effect and dielectric branches. Per metre, L = 325 nH, C = 130 pF, R0 = 1433 Ω,
Rs = 0.0297 Ω/√Hz and tan δ = 0.01. The ngspice ac run in ``tests/test_channel.py`` gives 4.03 dB of loss on
the victim at 800 MHz between 50 Ω ports, 50.0 Ω at the TDR launch, and a time of flight of 165 ps.
Because R is about 1.4 ωL at 800 MHz, the in-band impedance is 57 to 96 Ω and the far-end crosstalk is
about half of the near-end crosstalk rather than zero.

.. image:: plots/channel_loss.png

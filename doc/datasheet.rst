Santilo data slice
==================

Santilo carries 16 single-ended lanes at 1.6 Gb/s (UI = 625 ps) across an organic package, with a forwarded
400 MHz clock and quarter-rate sampling. Each lane's receive clock is an injection-locked ring whose
detuning is the lane's deskew. The slice runs from 1.8 V ±5 % over −40 to 105 °C on SKY130.

This datasheet covers the transistor lane with the reworked ring. Figures are from ngspice on the schematic netlists
(kit junction areas, estimated wire loads) unless a row says otherwise. Rows marked "block bench" come from
block testbenches run while designing, which are not part of CI. The other rows name the committed bench
or test that gives them.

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
     - 13 TSPC flip-flops of the project's own (11 devices each): d0..d3 taken on the clk200 fall and d4..d7
       on the rise, pass-gate half selects, q_k retimed on ck_(k+180)
     - q stable 1119 ps before and 734 ps after each window (1071 / 766 at ss, 1152 / 713 at ff)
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
       a replica loop, whose reference is a scaled delay-stage half, and an injection pair on the same loads
     - stage 0 locked 7.1 % faster than a delay stage at code 32 (5.7 % at ss, 5.9 % slower at ff), levels
       within 0.03 V of stage 2's
     - block bench
   * - detune_dac
     - binary PMOS-unit array, two units a step below code 32 and six above, on a base of 240 units
     - free-running 373.2, 399.2, 446.0 MHz at codes 0, 32, 63
     - block bench
   * - ring_bias
     - PMOS diode on ibias, 120 fixed units plus one unit a band LSB, and start-up kicks on ibias and the
       bias net that release once each carries current
     - band 45 gives 399.2 MHz at code 32; 400 MHz reached at every corner run, with one band step to spare
       at ss, −40 °C, 1.71 V
     - block bench
   * - phase_buffer
     - self-biased complementary amplifier and two inverters
     - quarter-phase spacing error 4.3 ps at code 32
     - ``ringrun``
   * - slicer
     - StrongARM with a low-threshold 4 µm input pair and a NAND SR latch
     - clock-to-q 188 / 191 ps at 10 mV, aperture 22 ps, input 2.7 to 5.7 fF
     - block bench
   * - retimer
     - 14 TSPC flip-flops: s0 and s1 resampled, quartet on ck90, word on alternate ck90 edges; the
       divider's reset release passes a two-flop synchroniser on ck90
     - rxd stable at least 4.97 ns a period; release 246 ps after a ck90 edge
     - block bench

Ring
----

The ring's figures at tt, from the ``ringrun`` bench (``make ringrun``), are these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Start-up from both equal-halves latched states, band 0 and 127, injection off
     - oscillates, worst swing 1.71 V
   * - Band code for 400 MHz
     - 56 (399.6 MHz)
   * - Locked phase at codes 0, 32, 63
     - 156.0, 112.8, 63.2 degrees
   * - Spacing error at codes 0, 32, 63
     - 15.3, 4.3, 17.7 ps
   * - Injection-to-stage current ratio at codes 0, 32, 63
     - 0.543, 0.543, 0.550
   * - Free-running with injection off, and the Adler-fitted lock centre
     - 399.6 MHz and 392.4 MHz (1.85 %)
   * - Delay from an injection edge to ck0 at code 32
     - 783 ps
   * - Ring, bias, DAC and eight buffers
     - 1.21 mA

The lock range is much wider than the plan's 7.5 % (about 17.7 % from the lock edges at code 32), so the
detune reach covers only about 0.44 to 0.7 of ω_L. This and the other ring budgets that are not met are
listed in ``signoff/pending``.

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

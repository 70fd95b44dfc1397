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
       a replica loop, whose reference is a scaled delay-stage half, and an injection pair on the same loads.
       The loop's amplifier has a low-threshold PMOS pair and mirror, so it carries its 12 µA tail at every
       corner and the ring locks within 37 to 129 ns of a 2 ns supply ramp
     - stage 0's free-running delay at code 32 is 1.002 of a delay stage's (0.992 at ss, 1.108 at ff, where
       stages 0 and 1 together match stages 2 and 3 within 1.2 %), with every stage-0 current at 40 units of
       the detune diode
     - scratch ring decks after band trim
   * - detune_dac
     - binary PMOS-unit array, two units a step below code 32 and six above, on a base of 240 units
     - free-running 373.3, 399.3, 449.5 MHz at codes 0, 32, 63 (band 49)
     - ``ring`` bench, run 3
   * - ring_bias
     - PMOS diode on ibias, 114 fixed units plus one unit a band LSB; the bias-net diode runs at twice the
       trimmed current (116 units), so a detune step dips the net by 1.7 mV for about 20 ns; start-up kicks on
       ibias and the bias net release once each carries current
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
     - 14 TSPC flip-flops: s0 and s1 resampled, quartet on ck90, word on alternate ck90 edges; the
       divider's reset release passes a two-flop synchroniser on ck90
     - rxd stable at least 4.97 ns a period; release 246 ps after a ck90 edge
     - block bench

Ring
----

The ring's figures come from the ``ring`` and ``phases`` benches, run by ``make test`` on the schematic
netlists (run 3 of the README, CI on a clean clone of commit 2c8aba4). The ring bench trims the band by the
logic's rule, finds each lock edge from a chirp of 50 MHz/µs that starts outside lock, steps all 64 detune
codes outward from code 32, a code every 25 ns, and starts the ring from latched states, from its operating
point, at the end of the lane's clock path and after a 2 ns supply ramp. The phases bench drives the ring
through the clock driver, clock channel, clock receiver and loaded bus, with each phase loaded by a slicer,
the retimer's input cell and 12 fF of wire, and holds each code until its spacings have settled.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_025C_1v80
     - ss_105C_1v71
     - ff_n40C_1v89
   * - Band code, free-running at code 32
     - 49, 399.3 MHz
     - 41, 400.5 MHz
     - 42, 401.0 MHz
   * - Lock edges
     - 360.0 to 431.5 MHz
     - 366.0 to 426.2 MHz
     - 340.5 to 456.5 MHz
   * - ω_L, one side
     - 9.03 %
     - 7.60 %
     - 14.56 %
   * - Injection off against the lock centre
     - 0.89 %
     - 1.10 %
     - 0.63 %
   * - Free-running at codes 0 and 63
     - 373.3, 449.5 MHz
     - 376.7, 439.9 MHz
     - 369.0, 486.3 MHz
   * - Reach below and above code 32
     - 0.63, 1.50 ω_L
     - 0.64, 1.45 ω_L
     - 0.51, 1.51 ω_L
   * - Deskew early and late
     - 0.999, 0.988 UI
     - 1.065, 0.924 UI
     - 0.969, 0.610 UI
   * - Largest step within ±0.5 UI
     - 33.5 ps
     - 31.0 ps
     - 24.4 ps
   * - Injection ratio at codes 0, 32, 63
     - 0.291, 0.291, 0.291
     - 0.287, 0.287, 0.288
     - 0.293, 0.293, 0.292
   * - Quarter-phase spacing error at the slicer clock pins
     - 12.4 ps
     - 16.8 ps
     - 15.6 ps
   * - Duty error at the bus end
     - 0.135 %
     - 0.149 %
     - 0.294 %
   * - Worst start-up swing (latched states, operating point, clock path, supply ramp)
     - 1.74 V
     - 1.65 V
     - 1.51 V

The detune reaches past half a UI on both sides at every corner. Below code 32 the DAC takes two units a step
and above it six, which trades the planned frequency reach of 1.1 to 1.35 ω_L on the low side for a locked
phase that reaches half a UI on both sides. Code 0 therefore stays locked, and the training's bounded run
below the mid code is not there yet. At ff the lock range is about 15 %, against the 7.5 to 10 % planned.
These items are listed in ``signoff/pending``.

With ibias 20 % low and high (``make ring-bias`` at tt, the same commands run with their own output folders,
on commit 2c8aba4) the band trim moves to codes 88 and 23, the injection ratio stays at 0.291, ω_L is 9.05 and
9.00 %, the reach is 0.62 and 1.51 ω_L below and above code 32 in one and 0.63 and 1.51 ω_L in the other, and
every ring row holds (deskew 0.880/0.961 and 0.905/0.951 UI, largest step 32.8 and 32.1 ps).

Through the real clock path the phases bench at tt puts code 8 at +0.53 UI and code 56 at −0.51 UI, in line
with the ring bench, once every deck that trims or runs a ring carries the same bias source.

The 16 mismatch samples of the phases bench at tt in run 3 gave spacing errors from 11.5 to 52.9 ps (mean
29.5 ps, sigma 11.5 ps), and 5 of them were within 25 ps. Every sample gave a value, with 7 to 10 locked codes
in its deskew range. On the cells before stage 0 was matched to a delay stage the same run gave 17.7 to
63.4 ps (mean 34.8 ps, sigma 14.2 ps), and with the old phase buffer 20.6 to 116.5 ps (mean 43.6 ps, sigma
23.6 ps). The 64-sample spread (``make phases-mismatch``) has not been run on this ring.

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
present cells (commit 737742e), and the lane bench on the ring cells just before stage 0's currents and the
bias diode were last changed (commit e761980).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lane: errors, eye, energy
     - Ring: band, lock edges, deskew early and late, largest step
     - Phases: spacing error, bus duty, locked phases at the range ends
   * - ss, −40 °C, 1.71 V, resistors and capacitors high
     - 0 in 264 bits, 0.947 UI, 6.62 pJ
     - band 115, 353.0 to 414.2 MHz, **0.27** and 1.17 UI, **70.3 ps**
     - 12.1 ps, **1.92 %**, +0.28 and −0.22 UI
   * - ff, 105 °C, 1.71 V, resistors and capacitors low
     - 0 in 264 bits, 0.959 UI, 7.23 pJ
     - band 6, 359.6 to 436.9 MHz, 0.65 and 0.62 UI, 29.1 ps
     - 12.2 ps, 0.434 %, +0.52 and −0.52 UI
   * - tt, 25 °C, 1.8 V, resistors and capacitors high
     - 0 in 264 bits, 0.954 UI, 7.39 pJ
     - band 49, 359.9 to 431.5 MHz, 0.99 and 0.99 UI, 33.5 ps
     - 12.6 ps, 0.172 %, +0.53 and −0.51 UI
   * - tt, 25 °C, 1.8 V, resistors and capacitors low
     - 0 in 264 bits, 0.965 UI, 7.57 pJ
     - band 49, 359.9 to 431.5 MHz, 1.01 and 0.99 UI, 33.3 ps
     - 11.9 ps, 0.041 %, +0.53 and −0.51 UI

Figures in bold miss their rows. At ss, −40 °C and 1.71 V the ring misses lock_high (414.2 MHz against
420 MHz), deskew_early and deskew_step, and the clock receiver's duty error at the bus end is 1.92 %
against 0.75 %. Scratch decks traced three causes, each in doc/failures.rst. The detune DAC's steering
switches barely conduct there, so its bits fall short of their weights and the phase steps back at the carry
codes. The injection pair is parked at its threshold with injection off, so the free-running frequency lies
4.4 % above the lock centre. The complement comparator of the clock receiver slows one edge because vref
sits at its pair's threshold. The injection ratio of 0.42 that the bench printed there is read at the ring's
metastable operating point; the oscillating ring gives 0.279. The lane still ran without errors at this
corner, on the detune code that its own scan chose. These misses stand in ``signoff/pending``. The ring
bench first stopped at this corner because band 0 (about 240 MHz) gave too few edges in its start-up runs,
which was mended.

With the earlier phase buffer and replica amplifier, band trim at ff, 105 °C and 1.71 V stopped at band 0,
2.8 % above 400 MHz. The fixed part of ring_bias is now 114 units, and band 0 there runs at 385.6 MHz.

.. image:: plots/eye_ss_105C_1v71.png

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

Design review
=============

Before design work the plan was checked against the requirements alone for faults that a concrete case
could show. Each finding below is such a case, and the plan was changed before any circuit was drawn.
The last column names the test or run that covers the finding in this project. Where that test does not
exist yet, the row says so, and the matching item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Quarter phases taken from the summing stage move with the detune, because its time constant changes
       by 0.75 to 1.33 at the end codes, so ck0 and ck180 shift 25 to 33 ps against ck90 and ck270.
     - serious
     - Phases are taken from stages 1 and 3, which are never detuned. Stages 0 and 2 carry dummy
       phase buffers so every stage has the same load.
     - ``ringrun`` prints the quarter-phase spacing error at detune codes 0, 32 and 63 at every corner.
       The ``phases`` bench (seven or more codes at the slicer clock pins) is not written yet.
   * - 2
     - The spacing budget counted two of the four random terms, so a 16-sample run fails with a 25 % chance.
     - serious
     - Sigma of at most 2 ps for each delay stage and phase buffer, stage 0 within 1.5 % of the others at the
       mid code, band step of at most 0.75 %.
     - ``phases`` row with 16 samples and a 64-sample make target. Not written yet.
   * - 3
     - A successive-approximation band search can stop a whole step from the target, and its count window
       was not set.
     - serious
     - At least 256 clk100 cycles a decision, and the search ends by comparing codes c and c+1.
     - The provisional band search of the lane bench (``santilo/ring.py``) ends by comparing neighbours.
       The cocotb case with the target 0.9 LSB between codes and the ring bench's residual figure are not
       written yet.
   * - 4
     - Cutting the injection tail for band trim counts a different oscillator, 13 to 19 MHz off the lock
       centre.
     - serious
     - ``inject_enable`` low sends both gates of the injection pair to the bus common mode. The tail keeps
       flowing.
     - ``ringrun`` prints the free-running frequency with injection off, the locked centre fitted from three
       locked runs, and their difference in percent, at every corner.
   * - 5
     - The detune current changes the injection ratio, so the early reach falls to 0.44 to 0.51 UI at ss.
     - serious
     - Injection tail, stage currents and DAC mirror the trimmed bias, and the injection tail follows stage 0's
       total current.
     - ``ringrun`` prints the injection-to-stage current ratio at codes 0, 32 and 63 at every corner. The ring
       bench's reach and lock range are not written yet.
   * - 6
     - The model had no absolute clock-path delay, worth 0.6 to 0.75 ns and moving 0.1 ns between corners.
     - serious
     - The delay from the clock pad to each slicer's decision is characterised at five or more codes and added
       to the model's sampling time.
     - Lane bench comparison of model and transistor sampling instants. Not written yet (no model).
   * - 7
     - A 4-deep asynchronous FIFO loses one word in three to five at one word per 10 ns.
     - serious
     - 8 entries, and 10 cycles of pipeline allowed per training code.
     - cocotb sweep of the lane clock's phase. Not written yet (no logic).
   * - 8
     - Training can centre between two eyes, or off the phase centre near the reach ends.
     - serious
     - Longest passing run bounded by failing codes, centring through an arcsine table, longer settling
       away from the mid code.
     - cocotb lanes with eye centres from -0.6 to +0.5 UI. Not written yet (no logic).
   * - 9
     - CI time did not close, and the ring bench as first planned took about 50 minutes a corner.
     - serious
     - CPU table counts samples, faults and the serial lane chain. The band code comes from period
       measurements, the lock edges from a slow chirp, and the 64 codes share one transient.
     - The lane and ring-run CPU times are printed by each run and recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A pseudo-differential ring with cross-coupled keepers has eight inversions around its single-ended loop,
       so the state with both halves of each stage equal and the levels alternating stage by stage is a latch.
       A noiseless simulation started with a differential kick never visits it.
     - serious
     - The ring's stages are CML pairs with a tail current source each. Their common-mode gain is low, so the
       equal-halves state is not a latch.
     - ``ringrun`` starts the ring from both equal-halves states, with no kick, at band codes 0 and 127 with
       injection off, and from its DC operating point with injection off and on, at every corner. The row
       ``ring_starts`` holds it. A stall met in the whole lane at ff is listed in ``signoff/pending``.
   * - S2
     - An outward chirp of the forwarded clock lets the phase linger near 90 degrees past the lock edge, so the
       printed lock range is about 5 MHz too wide.
     - serious
     - Each lock edge is taken from a chirp that starts outside lock and moves inwards, so any lag narrows the
       printed range.
     - The ring bench is not written yet. The rule is part of its description in ``signoff/pending``.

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
     - ``phases`` bench: every spacing at the slicer clock pins at seven or more locked codes across the
       deskew range, at every corner (row phase_spacing).
   * - 2
     - The spacing budget counted two of the four random terms, so a 16-sample run fails with a 25 % chance.
     - serious
     - Sigma of at most 2 ps for each delay stage and phase buffer, stage 0 within 1.5 % of the others at the
       mid code, band step of at most 0.75 %.
     - ``phases`` bench with 16 mismatch samples (row phase_spacing_mismatch), and ``make phases-mismatch``
       with 64 samples.
   * - 3
     - A successive-approximation band search can stop a whole step from the target, and its count window
       was not set.
     - serious
     - At least 256 clk100 cycles a decision, and the search ends by comparing codes c and c+1.
     - The ``ring`` bench finds the band code by the logic's rule and prints trim_residual_pct at every
       corner. The ``logic`` bench's band_trim case puts 400 MHz 0.9 LSB between two codes on six lanes, and
       every lane must end at the nearer code.
   * - 4
     - Cutting the injection tail for band trim counts a different oscillator, 13 to 19 MHz off the lock
       centre.
     - serious
     - ``inject_enable`` low sends both gates of the injection pair to the bus common mode. The tail keeps
       flowing.
     - The ``ring`` bench prints inject_off_offset_pct, the free-running frequency with injection off against
       the centre of the chirped lock edges, at every corner.
   * - 5
     - The detune current changes the injection ratio, so the early reach falls to 0.44 to 0.51 UI at ss.
     - serious
     - Injection tail, stage currents and DAC mirror the trimmed bias, and the injection tail follows stage 0's
       total current.
     - The ``ring`` bench prints the injection ratio at codes 0, 32 and 63, ω_L, the reach each side and the
       64-code phase table at every corner. ``make ring-bias`` repeats it with ibias 20 % low and high: the
       ratio held at 0.290 and ω_L at 9.2 % at tt on the present ring (datasheet, Ring).
   * - 6
     - The model had no absolute clock-path delay, worth 0.6 to 0.75 ns and moving 0.1 ns between corners.
     - serious
     - The delay from the clock pad to each slicer's decision is characterised at five or more codes and added
       to the model's sampling time.
     - The ``model`` bench measures the clock pad to each slicer's clock pin and decision at codes 16, 24, 32, 40
       and 48 through the real clock path at every corner. The ``lane`` bench prints the model's and the
       transistor lane's sampling instants at the trained code for every slicer, and their difference, beside
       margin_error_pct (row model_agreement) at every corner. In run 17 the worst difference between the model
       and the schematic lane was 10.3, 11.4 and 3.7 ps at tt, ss and ff.
   * - 7
     - A 4-deep asynchronous FIFO loses one word in three to five at one word per 10 ns.
     - serious
     - 8 entries, and 10 cycles of pipeline allowed per training code.
     - The ``logic`` bench's fifo_across_lane_phase case: the lane clock's phase from 0 to 10 ns in 0.5 ns
       steps, 10⁴ words each, with no word lost and no FIFO flag.
   * - 8
     - Training can centre between two eyes, or off the phase centre near the reach ends.
     - serious
     - Longest passing run bounded by failing codes, centring through an arcsine table, longer settling
       away from the mid code.
     - The ``logic`` bench's training cases: skews from −0.6 to +0.5 UI on the ring tables of tt, ss and ff,
       each trained within 0.1 UI of an eye centre, and the training_ff_spread case on the ff table with the
       model bench's skews. The ``model`` bench trains 16 lanes on the ring measured at each corner, held by the
       rows training_centre and training_clean. Training centres in phase through the typical ring's phase
       table, used as it stands within 0.25 UI of code 32 and scaled beyond it, rather than through an arcsine
       table.
   * - 9
     - CI time did not close, and the ring bench as first planned took about 50 minutes a corner.
     - serious
     - CPU table counts samples, faults and the serial lane chain. The band code comes from period
       measurements, the lock edges from a slow chirp, and the 64 codes share one transient.
     - Every bench prints its CPU time, and the README records the whole CI run's time from its log.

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
     - The ``ring`` bench starts the ring from both equal-halves states, with no kick, at band codes 0 and 127
       with injection off, from its DC operating point with injection off and on, and at the end of the lane's
       clock path, at every corner. The row ``ring_starts`` holds it.
   * - S2
     - An outward chirp of the forwarded clock lets the phase linger near 90 degrees past the lock edge, so the
       printed lock range is about 5 MHz too wide.
     - serious
     - Each lock edge is taken from a chirp that starts outside lock and moves inwards, so any lag narrows the
       printed range.
     - The ``ring`` bench takes each lock edge from a chirp of 50 MHz/µs that starts outside lock. A chirp that
       finds the ring locked at its start is run again further out, and never reported.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The summing stage's cross-coupled NMOS pair made stage 0 hysteretic, so the injection tail had to be half
       the ring tail, ω_L came out near 17 % and the detune reached only 0.44 to 0.7 ω_L.
     - serious
     - Stage 0 holds no cross-coupled pair. The injection ratio is set on the ring bench for ω_L of 7.5 to 10 %,
       and the DAC reaches 1.1 to 1.35 ω_L each side.
     - ``ring`` bench rows lock_low, lock_high, deskew_early, deskew_late and deskew_step at every corner, with
       ω_L and reach printed.
   * - L2
     - The detune moved the quarter-phase spacing by up to 30 ps, because stage 0's swing followed its current.
     - serious
     - Stage 0's loads are held in triode by a replica, so its swing is fixed and only its delay moves with the
       detune current.
     - ``phases`` bench at seven or more locked codes at every corner (row phase_spacing) and its 16-sample run
       (row phase_spacing_mismatch).
   * - L3
     - The ring stalled after power-up inside the lane at ff.
     - serious
     - The stall came from the decks' device bypass, which let ngspice accept an operating point with ibias at
       vdd, and from the bias nets' slow recovery from it. Bypass is off, and ring_bias has a start-up that
       pulls ibias and the bias net off vdd until they carry current. The ring bench repeats the lane's
       power-up through the clock channel, clock receiver and loaded bus.
     - ``ring`` bench start-up case on the lane's clock path at every corner (row ring_starts), and the prbs7
       rows at ff.
   * - L4
     - The injection-off frequency lay 1.85 to 5.65 % from the locked centre.
     - moderate
     - Smaller injection ratio. The remaining offset is counted in the ω_L target.
     - ``ring`` bench prints inject_off_offset_pct against the centre of the chirped lock edges at every corner.
   * - L5
     - Frequency was not linear in detune code (−7.9 % and +13.1 % at the end codes).
     - moderate
     - DAC segments weighted for equal frequency steps.
     - ``ring`` bench 64-code phase table and row deskew_step.
   * - L6
     - The lane transient took 17 to 20 CPU min at tt against 12.
     - serious
     - The kit flip-flops in serializer and retimer are replaced by the project's own TSPC flip-flops.
     - ``lane`` bench prints lane_cpu_s and bench_cpu_s at every corner. The README records the CI run's time.
   * - L7
     - The SST driver measured 59 Ω at ss and 40 Ω at ff.
     - moderate
     - Separate pull-up and pull-down legs of narrow poly units with a small transistor share.
     - ``driver`` bench rows driver_pullup, driver_pulldown and driver_edge at every corner.
   * - L8
     - The retimer's reset release was not synchronised, so its divide-by-two could go metastable.
     - moderate
     - Reset release synchronised to the ring's clock in the retimer.
     - Lane runs from reset at every corner. The ``logic`` bench's word_boundary_shift case moves the word
       boundary by 1 to 7 bits, and the checker must lock with the alignment moved by exactly the shift.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Codes past the lock edge beat with the clock, and a sweep that jumps to a code near the edge from an
       unlocked one needs 70 to 110 ns to lock.
     - serious
     - Spacing and step are judged over the locked codes from the one nearest −0.5 UI to the one nearest
       +0.5 UI, and every sweep steps outward from the mid code.
     - ``ring`` bench 64-code table, stepped outward with each code held until settled. ``phases`` bench steps
       outward and ends each side at the code nearest ±0.5 UI.
   * - P2
     - A 55/45 forwarded clock puts 21 ps of error into the quarter phases.
     - serious
     - The clock receiver holds the duty error at the bus end within 0.75 %.
     - ``phases`` bench drives the ring through clock driver, channel, clock receiver and loaded bus, and
       prints bus_duty_error_pct (row bus_duty) at every corner.
   * - P3
     - The injection-off offset can eat the lock margin at ff.
     - serious
     - ω_L of at least 7 % plus the measured offset at every corner.
     - ``ring`` bench prints omega_l_pct, inject_off_offset_pct and both lock edges at every corner.
   * - P4
     - With both end codes locked, training finds no bounded run.
     - serious
     - Reach of 1.1 to 1.35 ω_L each side, and the arcsine table scaled to each lane's lock edges.
     - ``ring`` bench prints reach_low_over_omega_l and reach_high_over_omega_l at every corner. The reach
       was kept as built (C3), and the ``logic`` bench's training cases run on the measured tables, where code
       0 or 3 stays locked, each skew with two boundaries in range and with one.
   * - P5
     - The CPU table did not add up.
     - moderate
     - Table recounted.
     - Every bench prints bench_cpu_s, and the README records the CI run's time from its log.

Review of the corners
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The benches of a clean-clone CI run took 316 CPU min, so CI can't finish within 120 min on a
       two-core machine.
     - serious
     - CPU table recounted. The benches are cut at their causes: one start-up a phases run, codes that
       settle faster, each ring code held only until it has settled, fewer saved vectors.
     - Every bench prints bench_cpu_s and simulated_ns. The README sums the benches of a clean-clone
       ``.ci/run`` and gives its wall time.
   * - C2
     - The closure between two bits (25 to 40 ps) is about one deskew step, so a coarse sweep finds no
       failing code and a lane skewed by +0.45 UI can train to any code of an all-pass run.
     - serious
     - Training finds bit boundaries from the received word's bit alignment and centres between two, or half
       a UI from one.
     - The ``logic`` bench's training cases, skews from −0.6 to +0.5 UI on the ring tables of tt, ss and ff with
       the closure of the schematic lane at each, trained within 0.1 UI of an eye centre. The ``model`` bench
       trains on the blocks measured at each corner (rows training_centre, training_clean), and the ``lane``
       bench runs the transistor lane on the band and detune codes that training found for lane 0, at every
       corner (rows prbs7_errors and prbs7_bits).
   * - C3
     - Code 0 stays locked at +0.97 to +1.07 UI, so the deskew range spans nearly 2 UI and a passing run can
       end at an end code.
     - serious
     - Reach is judged as locked phase, and training treats an end code as the end of its search.
     - The ``ring`` bench's 64-code table at every corner, and the ``logic`` bench's training cases on those
       tables, where a search side ends at an end code. At ff code 0 locks in the ``model`` bench's table too,
       and its training runs on it at every CI run.
   * - C4
     - A code step settles in 28 to 63 ns, longer than the training waited.
     - moderate
     - The DAC's units on a gate net of their own and a faster replica loop, so mid-code steps settle in about
       half the time. Near the ends of the deskew range the ring's own pull into lock sets the settling. The
       model carries the step as a first-order lag with the measured time constant.
     - Settling before and after at three corners (datasheet, Settling). The ``ring`` bench prints each code's
       dwell and settling at every corner. The model carries each code step as a first-order lag fitted to the
       table's dwell and settling, and the ``logic`` bench's training_slowest_settling case lags every step by
       the largest fitted time constant (28.3 ns). The ``model`` bench measures the one-code steps 16 to 15 (a
       carry of the DAC) and 48 to 49 at every corner and prints the fitted time constants.
   * - C5
     - Spacing over mismatch misses by a factor of two (16 samples at tt, 11.5 to 52.9 ps).
     - serious
     - Devices sized by their mismatch sensitivities before the ring is drawn.
     - ``phases`` bench's 16 samples (row phase_spacing_mismatch) and ``make phases-mismatch`` (64 samples),
       and ``make phases-sensitivity``, whose table is in the datasheet (Quarter-phase spacing sensitivities,
       commits 2b30ed3 and 06f12e2). The first sizing step (tail mirrors, stage 0's replica) cut the predicted
       sigma from 26.3 to 22.1 ps against 6, but left the samples as they were and narrowed the lock range, so
       it was taken back; the row stays in ``signoff/pending``.
   * - C6
     - The detune DAC's switches starve at ss, −40 °C, 1.71 V.
     - serious
     - Low-threshold switches sized for that corner, and the crossing kept as project rows.
     - ``ring`` bench at ss_105C_1v71 with the temperature at −40 °C, rows lock_high_ss_cold,
       deskew_early_ss_cold and deskew_step_ss_cold. They still miss there, since the injection pair's parking
       level puts the lock centre 4.4 % below the trimmed frequency; listed in ``signoff/pending``.
   * - C7
     - The injection ratio was read at the ring's metastable operating point (0.42 against 0.279 at ss,
       −40 °C).
     - moderate
     - Read from the tail currents over whole clock periods of the locked sweeps.
     - ``make ring-inject-ratio`` prints injection_ratio_code0, 32 and 63 from the schematic ring's locked sweeps
       at tt, ss and ff; the figures are in the datasheet.
   * - C8
     - Training walks into unlocked codes, where the ring slips and the FIFO gains or loses words.
     - serious
     - Training moves outward one side at a time and ends a side at the first code with no alignment or an
       off-frequency count.
     - The ``logic`` bench's training cases: in the model a code past the lock edge slips the lane clock at
       the beat frequency, and no trained lane may show a FIFO flag or a checker error.
   * - C9
     - Midway in code is not midway in phase, since the DAC steps 3.8 to 33 ps a code.
     - serious
     - DAC weighted for a locked phase linear in code, and training centres in phase.
     - The ``ring`` bench's table and its rows deskew_step_ratio and phase_monotonic at every corner, with the
       DAC in eight segments of their own step. The ratio is still over 2 after three weightings (listed in
       ``signoff/pending``), so training centres in phase through the typical ring's phase table, scaled on each
       side of code 32 by the lanes that found two boundaries; the table is used as it stands within 0.25 UI of
       code 32, where the ring follows it to 0.025 UI at every corner. The ``logic`` bench's one- and
       two-boundary cases on the three tables, and the ``model`` bench's training on the blocks measured at each
       corner, hold every trained point within 0.1 UI of its eye centre.
   * - C10
     - The CPU table could not close as written.
     - serious
     - Table recounted, the ss-cold run and the build counted, codes that settle faster.
     - As C1.
   * - C11
     - The ring bench read a code after 25 ns, before it had settled.
     - moderate
     - Each code is held until its phase has settled, with the settling printed.
     - ``ring`` bench prints each code's dwell and its phase change over the last 10 ns (at most 1 ps) at
       every corner; the tt table at this dwell against a 100 ns dwell (datasheet, Ring).

Review of the logic and the model
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The detune DAC switches its sources instead of steering them, so each carry dumps charge into the detune
       node and kicks the DAC's bias.
     - serious
     - Every branch steered between the detune diode and a dump node by a complementary pair, before the ring
       is drawn.
     - Not built yet; listed in ``signoff/pending``.
   * - M2
     - The model bench ran three ngspice processes at once beside signoff's own jobs.
     - moderate
     - One ngspice process at a time in every bench.
     - Every bench runs its decks one after another and prints bench_cpu_s; the ``model`` and ``lane`` benches
       also print each measurement step's CPU (cpu_*_s). The lane, model, ring, phases, driver and logic
       benches and the santilo modules they call were read for it: only santilo/ngspice.py starts ngspice, and
       each batch run or interactive session there is waited on before the next starts.
   * - M3
     - The logic maps to 75,608 sky130hd cells, too many for the stock flow within CI.
     - serious
     - Repeated arithmetic on one shared sequential datapath, the lane hardened once.
     - Not built yet; listed in ``signoff/pending``.
   * - M4
     - The band barely reaches 400 MHz at ss, −40 °C, 1.71 V, with the injection gates parked at vdd/2.
     - serious
     - Injection pair parked at its switching average, the band widened.
     - Not built yet; the ss-cold rows stay in ``signoff/pending``.
   * - M5
     - The CPU table was already spent on a slower machine.
     - serious
     - Cut at the causes, every bench held to its line.
     - Every bench prints bench_cpu_s, and the README sums a clean-clone run with its wall time. The ring
       bench sweeps only the codes within ±0.5 UI and one past each end (the whole table is ``make
       ring-tables``). The benches over their lines are listed in ``signoff/pending``; the steered DAC and the
       flow come with their own work.
   * - M6
     - Serial centring and the time-out push training past 20 µs.
     - serious
     - Centring by addressed reads within 250 cycles, a time-out of at most 1,750 cycles.
     - Not built yet; listed in ``signoff/pending``.
   * - M7
     - The CPU table summed below what the benches cost.
     - serious
     - Table recounted with measured and target columns.
     - As M5.
   * - M8
     - The ring bench reads device currents inside the ring, which an extracted ring does not have.
     - serious
     - Ports and ring-level nets only in CI.
     - The ``ring`` bench reads the ring's ports and ring-level nets only and prints no device current; the
       injection ratio is ``make ring-inject-ratio`` on the schematic (datasheet). Its run on an extracted ring
       comes with the drawing; listed in ``signoff/pending``.
   * - M9
     - No 7-bit band of equal steps reaches 10 % past 400 MHz at ss cold and still trims at ff hot.
     - serious
     - A band whose step grows with the code, or an eighth bit.
     - Not built yet; listed in ``signoff/pending``.
   * - M10
     - A nominal 5 ns constraint on the lane clock misses band trim's first trial at ss hot.
     - moderate
     - Each lane clock constrained at the fastest ring that band trim counts.
     - Not built yet; listed in ``signoff/pending`` with the flow.
   * - M11
     - The PRBS checker's error count misses setup by 1.19 ns at the slow corner.
     - serious
     - The count pipelined.
     - Not built yet; listed in ``signoff/pending`` with the flow.
   * - M12
     - The stretch estimate treated the data's jitter and the forwarded clock's as independent.
     - moderate
     - One transmit jitter sequence drives the data's transitions and the clock's edges, each through its own
       path, the clock's through the ring's Adler state.
     - ``tests/test_model_jitter.py`` and ``tests/test_model_measured.py``: common jitter at 1 MHz leaves the
       margin within 1 ps, common jitter at 200 MHz costs within 25 % of independent jitter. The ``model``
       bench prints margin_1e12_ui (white jitter, the stretch row) and margin_1e12_bandlimited_ui (a 2 MHz low
       pass) at every corner.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - buffer_load held an ideal 5 fF capacitor for the phase buffer's first inverter.
     - minor
     - The phase buffer's own first inverter.
     - ``tests/test_netlists.py`` fails on any leaf-cell element but a kit device or an estimated wire load.
   * - B2
     - The documents said band trim holds over temperature, and gave a spacing at ss, −40 °C from old cells.
     - minor
     - Retrim and retrain after a temperature change; the spacing there exceeds 25 ps above the mid code.
     - Documents only.

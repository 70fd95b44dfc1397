# Santilo

Santilo is a die-to-die data slice for chiplets on an organic package, built on SKY130 at 1.8 V ±5 % from
−40 to 105 °C. A slice has 16 single-ended data lanes at 1.6 Gb/s and a forwarded 400 MHz clock lane.
Sampling is quarter-rate. Each lane has its own injection-locked ring oscillator of four differential
stages, locked to the forwarded clock, and the ring's detuning by a 6-bit current DAC is the lane's
deskew: by Adler's relation the locked phase follows sin φ = Δω/ω_L, so moving the free-running frequency
moves the sampling phase. A 7-bit band trim centres the ring over process at the die temperature at which it
runs. The band does not follow a later change of temperature, and that case fails: a band trimmed at 25 °C
leaves the ring unlocked at the mid code at −40 °C and at 105 °C. Band trim and then training must therefore be
run again after the die temperature changes.

```
 logic 16:8 ─► serializer ─► mux4 ─► sst_driver ─► pad_esd ═══ victim ════════ pad_esd ─┬─► slicer × 4 ─► retimer ─► logic 8:16
 (clk200)      8:4           4:1 on bench phases               aggressor A ══►         │      ▲ ck0..ck270
                                                               aggressor B ◄══         │  phase_buffer × 4
 bench 1100 ─► mux4 ─► sst_driver ─► pad_esd ═══ clock line ══ pad_esd ─► clock_receiver ─► ring (one a lane)
```

The ring is stage 0, a summing stage that adds the injected clock to the ring signal, and three delay
stages. The quarter phases are taken from stages 1 and 3, which the detune never touches, and stages 0 and 2
carry the input stages of dummy phase buffers. Stage 0 has no cross-coupled pair. Its loads are a PMOS diode in parallel with a
triode PMOS whose gate a replica loop sets, so its low level and swing follow a delay stage's and stay fixed
over the detune codes, while its delay goes as the inverse of its current. All currents mirror the lane's
trimmed bias, and the injection tail follows stage 0's total current, so the injection ratio holds over the
detune codes. The detune DAC's units hang on a bias diode of their own, so the charge that a code step
switches stays off the stages' bias net. The DAC is segmented: each segment of eight codes steps by its own
number of units, so that the locked phase moves by steps as even as eight segments allow, and its switches
are low-threshold devices, so that every bit keeps its weight at slow devices, −40 °C and 1.71 V. The stages are CML pairs with tail current sources, which have no
common-mode latch at power-up, and the bias has a start-up that pulls ibias and the bias nets off vdd until
they carry current.

## Results

Every circuit figure below comes from ngspice runs of the schematic netlists (xschem leaf cells with the kit's
junction areas and estimated wire loads), and nothing is extracted from layout yet. The model's figures come from
the bit-by-bit Python model built on block measurements of the schematic at the same corner, and the logic's from
the RTL in Icarus around that model, as the table says. Every figure comes from one CI run (`.ci/run`, which calls
`make test`: the project tests, then `signoff run signoff/santilo.toml`) on a clean clone of commit 1239720 on 8
cores, called "run 21" below. It ended in SIGNOFF OPEN with all three planted faults caught. Run 21 is the first
with the dummy buffer loads on stages 0 and 2 carrying the phase buffer's own first inverter.

The lane now runs on the codes that the logic found on the model. At each corner the lane bench measures the
blocks, builds the model, runs the RTL's band trim and training on 16 lanes of it, and runs the whole transistor
lane with the band and detune codes that training gave lane 0, the lane that stands for the transistor lane. It
then compares the transistor lane's timing margin with the model's at the same code, both taken at each slicer's
sampling instant (its clock pin's rise plus the slicer's sampling offset, which is how the model's clock delay is
defined).

| Figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit | Bench |
|---|---|---|---|---|---|
| Band and detune code found by the logic on the model, used by the transistor lane | 49, 51 | 41, 24 | 42, 42 | | `lane` |
| PRBS7 bit errors, whole transistor lane on those codes | 0 in 256 bits | 0 in 256 bits | 0 in 256 bits | 0 in at least 254 | `lane` |
| Eye width at the slicer input, aggressors switching | 0.961 UI | 0.942 UI | 0.959 UI | 0.6 UI (slow corner, extracted) | `lane` |
| Energy per bit, with a sixteenth of the forwarded-clock lane | 7.74 pJ | 6.64 pJ | 8.63 pJ | 30 pJ (typical) | `lane` |
| Timing margin at the trained code, transistor lane, smaller side | 0.432 UI | 0.443 UI | 0.460 UI | | `lane` |
| Timing margin at the trained code, model, smaller side | 0.468 UI | 0.457 UI | 0.478 UI | | `lane` |
| Model's error on the timing margin | 8.23 % | 3.14 % | 3.70 % | 20 % | `lane` |
| Sampling instant, model against transistor lane, worst slicer | 17.4 ps | 3.2 ps | 5.9 ps | 20 ps (design review) | `lane` |
| Training time of 16 lanes, RTL on the measured model (estimate) | 12.12 µs | 12.48 µs | 14.16 µs | 20 µs | `model` |
| Worst lane from its eye centre after training, 16 lanes on the measured model | 0.052 UI | 0.035 UI | 0.024 UI | 0.1 UI (project row) | `model` |
| Margin at 1e-12 with 10 ps rms of transmit jitter common to data and clock, white (estimate, model) | 0.343 UI | 0.334 UI | 0.339 UI | 0.4 UI (stretch) | `model` |
| The same with the jitter through a 2 MHz first-order low pass (estimate, model) | 0.421 UI | 0.411 UI | 0.437 UI | | `model` |
| Lock edges after band trim | 360.0, 431.3 MHz | 365.9, 424.1 MHz | 340.5, 456.8 MHz | 380, 420 MHz | `ring` |
| Deskew reach early, late, up to one code past ±0.5 UI | 0.558, 0.574 UI | 0.563, 0.548 UI | 0.536, 0.547 UI | 0.5 UI each | `ring` |
| Largest deskew step within ±0.5 UI | 28.1 ps | 27.5 ps | 21.2 ps | 39 ps | `ring` |
| Smallest step within ±0.5 UI, and the ratio | 9.6 ps, 2.92 | 10.8 ps, 2.54 | 9.8 ps, 2.17 | ratio 2 (project row) | `ring` |
| At ss, −40 °C, 1.71 V: lock high, deskew early, largest step | | 413.2 MHz, 0.38 UI, 98.0 ps | | 420 MHz, 0.5 UI, 39 ps (project rows) | `ring` |
| Codes swept, each held until settled; deskew range | 15 to 53; 17 to 52 | 15 to 51; 16 to 50 | 10 to 54; 12 to 53 | | `ring` |
| Quarter-phase spacing error at the slicer clock pins | 7.68 ps | 11.85 ps | 9.44 ps | 25 ps | `phases` |
| Spacing error over 16 mismatch samples | 11 of 16 within 25 ps, 14.6 to 57.5 ps | | | 25 ps, every sample | `phases` |
| Duty error of the injected clock at the bus end | 0.437 % | 0.300 % | 0.467 % | 0.75 % | `phases` |
| Ring starts (latched states, operating point, clock path, supply ramp) | yes, 1.74 V | yes, 1.65 V | yes, 1.51 V | must oscillate, and lock where injected | `ring` |
| ω_L after trim (one side), chirped lock edges | 9.01 % | 7.37 % | 14.60 % | 7.5 to 10 % planned | `ring` |
| Band code, free-running at the mid code | 49, 399.4 MHz | 41, 400.5 MHz | 42, 401.0 MHz | | `ring` |
| Injection off against the chirped lock centre | 0.95 % | 1.40 % | 0.60 % | 0.5 % planned | `ring` |
| Detune reach below, above the mid code | 0.72, 1.69 ω_L | 0.74, 1.73 ω_L | 0.56, 1.74 ω_L | 1.1 to 1.35 ω_L planned | `ring` |
| Injection ratio at codes 0, 32, 63, from the running ring (end codes read at the nearest locked code; commit 8688e6b) | 0.277, 0.276, 0.276 | 0.275, 0.275, 0.275 | 0.280, 0.279, 0.278 | constant | `make ring-inject-ratio` |
| Driver output impedance, pull-up and pull-down | 49.8, 49.7 Ω | 57.3, 57.2 Ω | 42.8, 42.8 Ω | 42.5 to 57.5 Ω | `driver` |
| Channel loss at 800 MHz, victim between 50 Ω ports | 4.03 dB | | | 4.0 ± 0.2 dB | `tests/test_channel.py` (ngspice ac) |
| Logic bench: failed cases, outputs unknown after reset (RTL around the model) | 0, 0 | | | 0, 0 | `logic` |
| Trained point from the eye centre, worst of 14 lanes (committed ring table of the corner) | 0.023 UI | 0.021 UI | 0.043 UI | 0.1 UI (the bench's cases) | `logic` |
| Training time of 16 lanes, estimate (RTL on the model, committed ring tables) | 11.20 µs | 10.84 µs | 11.32 µs | 20 µs | `logic` |

The two margin-at-1e-12 rows are estimates from the model, not rates that a run has shown. Each is the model's
jitter-free margin at lane 0's trained code less 7.03 (Q at 1e-12) times the rms displacement of each data
crossing against the sampling edge that judges it, taken as Gaussian, with one seeded sequence of 10 ps rms
transmit jitter driving the data's transitions and the forwarded clock's rising edges alike over 1024 ring
periods. The model adds no other noise, and the slicer's own noise, the supply and the ring's noise are not in
it. With jitter white from edge to edge the ring can't follow it and the displacement is 11.0 to 12.3 ps rms, so
the stretch row is missed. Jitter held well inside the ring's tracking bandwidth (20 to 36 MHz by Adler's
relation, the design review's figure) moves the
sampling edge with the data, and leaves 3.6 to 4.2 ps. The stretch row is printed and gates nothing. The ring's
own small-signal tracking bandwidth is taken from Adler's equation and has not been measured on the schematic.

In run 21 the ck90 phase buffer hung on stage 2 was caught by the phase_spacing row at 301 to 312 ps, the
training taking only a move of +1 as a bit boundary by the logic_failures row, and bit 3's differ units of the
detune DAC on bit 5's node by the training_centre row (0.210, 0.204 and 0.171 UI at tt, ss and ff).

The logic bench trains the RTL on the model with the ring tables that `make ring-tables` measured on the schematic
ring at each corner (tests/cases/), each lane's crossings spread over the closure of the schematic lane and no
input jitter. The model bench trains on the blocks it measures at the corner in the same run, lane 0 on the
channel's own crossings, so the specification's training_time row is judged there.

![Eye at the slicer input, tt_025C_1v80, schematic lane on its trained codes, run 17](doc/plots/eye_tt_025C_1v80.png)

![Timing margin against the sampling instant, tt_025C_1v80, model and schematic lane at the trained code, run 17](doc/plots/bathtub_tt_025C_1v80.png)

### CPU time

Each bench prints its CPU seconds (`bench_cpu_s`), and the ngspice benches also the nanoseconds they simulated.
Every bench runs one deck or one simulator at a time, so signoff's 8 jobs on 8 cores keep 8 processes busy. Run
21 took 48.1 minutes from the start of `.ci/run` at 19:41:53 to its end at 20:29:57, on 8 cores, with one other
ngspice run (the phases bench at ss, −40 °C, 1.71 V) beside it for most of that time. The figures below are read
from each bench's log in that run.

| Bench | Run 21 at tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Line a run (architecture) | Run 21 in all | Run 20 in all |
|---|---|---|---|---|---|---|
| lane (measurements, training and the transient) | 1103 s | 1103 s | 1068 s | 960 s | 54.6 min | 63.4 min |
| model | 430 s | 462 s | 352 s | 240 s | 20.7 min | 18.4 min |
| model, the detune DAC fault's reruns | 303 s | 355 s | 305 s | 240 s | 16.0 min | 18.1 min |
| ring | 590 s | 619 s, and 563 s at −40 °C | 622 s | 540 s | 39.9 min | 50.2 min |
| phases, corners | 511 s | 481 s | 491 s | 240 s | 24.7 min | 21.6 min |
| phases, 16 mismatch samples at tt | 153 to 403 s, mean 296 s | | | 150 s | 78.9 min | 79.7 min |
| phases, the ck90 fault's reruns | 365 s | 326 s | 291 s | 240 s | 16.4 min | 18.8 min |
| logic, and the logic fault's rerun | 151 s, 114 s | | | 240 s | 4.4 min | 4.3 min |
| driver | 2.7 s | 2.2 s | 2.8 s | 60 s | 0.1 min | 0.1 min |
| all benches, with the faults' reruns | | | | 215 min with build and tests | 255.7 min | 274.8 min |

The benches took 255.7 CPU minutes in run 21, against the architecture's 215 for the whole run, and every line
but the driver's was missed; on two cores the run would take over 120 minutes. The same decks vary with the
load: the ring bench at tt took 467 s on commit dd6f651 with fewer jobs on the machine against 590 s in run 21,
and the block measurements took 403 s in run 21's model bench at tt against 355 s inside its lane bench. These
misses stand in `signoff/pending`, doc/failures.rst records the attempts, and doc/datasheet.rst gives each
bench's cost by deck.

The rows that are not met yet, with the blocks, benches and faults that are not built yet, are listed in
`signoff/pending`.

The three corners of record are tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89. The crossed corners (ss at
−40 °C and 1.71 V, ff at 105 °C and 1.71 V, tt with resistors and capacitors high and low) are run outside CI
by `make crossed`, and doc/datasheet.rst records what ran there.

## Sign-off

The project needs the `signoff` command, installed on the build machine. It runs the project's benches at
every corner of the specification and holds each figure to its limit. Only a run that ends in
SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends in SIGNOFF OPEN.

## Building and testing

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog and signoff, two commands do
all the set-up (cocotb comes with the Python environment):

```
make lane     # netlists, Python environment, the whole lane at tt; writes build/lane/eye_tt_025C_1v80.png
make test     # project tests, then signoff run on every configuration in signoff/
```

`make test` is what CI runs (`.ci/run`). Other targets run one bench or a longer sweep outside CI:

| Target | What it runs |
|---|---|
| `make ring` | the ring bench at tt |
| `make ring-bias` | the ring bench at tt with ibias 20 % low and high, printing reach and injection ratio |
| `make ring-inject-ratio` | the injection ratio at codes 0, 32 and 63 (nearest locked) at tt, ss and ff, from the schematic ring's tail currents |
| `make ring-dwell` | the ring bench at tt with every code held a fixed 100 ns, for comparison with its settled dwell |
| `make phases-mismatch` | the phases bench over 64 mismatch samples at tt, spread written to build/phases_mismatch.txt |
| `make crossed` | the driver, ring and phases benches at the four crossed corners |
| `make logic` | the logic bench alone: every cocotb suite in Icarus around the model |
| `make logic-lint` | Verilator lint, an Icarus build and a Yosys synthesis of every RTL module |
| `make training-plot` | the logic bench's slice suite, then doc/plots/training_trace_tt.png from its tt trace |
| `make bathtub-plot` | doc/plots/bathtub_tt_025C_1v80.png and bathtub_ss_105C_1v71.png, the model's timing margin against the sampling instant over every locked code beside the schematic lane's at its trained code, from the lane runs that `make test` leaves (BATHTUB_TT, BATHTUB_SS and BATHTUB_RUN choose others) |
| `make phase-table` | rtl/phase_table.sv, the training's phase table, from the tt ring table |
| `make plots` | the channel plot |

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels: `tx_lane`, `clock_tx`, `ring`, `rx_lane`, `clock_rx`, `lane` |
| `channel/` | the stripline model and its generator |
| `rtl/` | the slice's SystemVerilog, one module a file; `phase_table.sv` is generated by `santilo/phase_table.py` |
| `model/` | the bit-by-bit Python model: the ring's phase by Adler's equation from a ring table, the slicers, the channel's step responses and the timing margin, transmit jitter common to data and clock, and a lane for the logic bench built on the measured parameters |
| `benches/` | command benches run by signoff (`lane.py`, `ring.py`, `phases.py`, `driver.py`, `logic.py`), the logic bench's cocotb suites in `logic_cases/`, the model bench (`model.py`: block measurements at the corner, then the logic's training on the model built from them, which the lane bench runs too), the training and margin plots, and the crossed-corner configuration |
| `santilo/` | measurements, ring arithmetic, deck pieces and ngspice runs used by the benches |
| `tests/` | pytest tests of the measurements, the channel, the model, the phase table and the benches' own logic; `tests/cases/` holds the ring tables, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

# Santilo

Santilo is a die-to-die data slice for chiplets on an organic package, built on SKY130 at 1.8 V ±5 % from
−40 to 105 °C. A slice has 16 single-ended data lanes at 1.6 Gb/s and a forwarded 400 MHz clock lane.
Sampling is quarter-rate. Each lane has its own injection-locked ring oscillator of four differential
stages, locked to the forwarded clock, and the ring's detuning by a 6-bit current DAC is the lane's
deskew: by Adler's relation the locked phase follows sin φ = Δω/ω_L, so moving the free-running frequency
moves the sampling phase. A 7-bit band trim centres the ring over process and temperature.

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
junction areas and estimated wire loads), and nothing is extracted from layout yet. The logic's figures come from
the RTL in Icarus around the bit-by-bit model, as the table says. The circuit figures come from one CI run
(`.ci/run`, which calls `make test`: the project tests, then `signoff run signoff/santilo.toml`) on a clean clone
of commit 0a6c10a on 8 cores, called "run 11" below, with the segmented detune DAC on low-threshold switches. It
ended in SIGNOFF OPEN. Runs 13, 14 and 15, on commits c5a07c5, b31b809 and 68ba5a0 with the same cells and the
logic, gave the same circuit figures. Run 10, on commit a7bb3aa with the same cells, gave the same figures at the
corners too; its mismatch samples started from the two-slope DAC's codes and are not used. Run 8 (commit 06032f0)
had the two-slope DAC.

| Figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, whole transistor lane | 0 in 256 bits | 0 in 256 bits | 0 in 256 bits | 0 in at least 254 | `lane` |
| Eye width at the slicer input, aggressors switching | 0.962 UI | 0.938 UI | 0.953 UI | 0.6 UI (slow corner, extracted) | `lane` |
| Energy per bit, with a sixteenth of the forwarded-clock lane | 7.52 pJ | 6.68 pJ | 8.68 pJ | 30 pJ (typical) | `lane` |
| Lock edges after band trim | 360.3, 432.0 MHz | 366.2, 424.3 MHz | 339.1, 455.1 MHz | 380, 420 MHz | `ring` |
| Deskew reach early, late | 0.704, 1.236 UI | 0.705, 1.151 UI | 0.826, 0.735 UI | 0.5 UI each | `ring` |
| Largest deskew step within ±0.5 UI | 29.4 ps | 30.5 ps | 21.7 ps | 39 ps | `ring` |
| Smallest step within ±0.5 UI, and the ratio | 9.9 ps, 2.95 | 11.4 ps, 2.69 | 10.0 ps, 2.17 | ratio 2 (project row) | `ring` |
| At ss, −40 °C, 1.71 V: lock high, deskew early, largest step | | 413.7 MHz, 0.37 UI, 107.9 ps | | 420 MHz, 0.5 UI, 39 ps (project rows) | `ring` |
| Codes locked, each held until settled; deskew range | 3 to 55; 16 to 51 | 3 to 53; 16 to 49 | 0 to 58; 12 to 54 | | `ring` |
| Quarter-phase spacing error at the slicer clock pins | 12.8 ps | 17.7 ps | 10.6 ps | 25 ps | `phases` |
| Spacing error over 16 mismatch samples | 11 of 16 within 25 ps, 14.0 to 54.8 ps, mean 25.9 ps, sigma 12.3 ps | | | 25 ps, every sample | `phases` |
| Duty error of the injected clock at the bus end | 0.145 % | 0.145 % | 0.295 % | 0.75 % | `phases` |
| Ring starts (latched states, operating point, clock path, supply ramp) | yes, 1.74 V | yes, 1.65 V | yes, 1.50 V | must oscillate, and lock where injected | `ring` |
| ω_L after trim (one side) | 9.05 % | 7.35 % | 14.61 % | 7.5 to 10 % planned | `ring` |
| Band code, free-running at the mid code | 49, 399.7 MHz | 41, 400.9 MHz | 41, 399.5 MHz | | `ring` |
| Injection off against the chirped lock centre | 0.89 % | 1.42 % | 0.61 % | 0.5 % planned | `ring` |
| Detune reach below, above the mid code | 0.72, 1.68 ω_L | 0.74, 1.74 ω_L | 0.55, 1.74 ω_L | 1.1 to 1.35 ω_L planned | `ring` |
| Injection ratio at codes 0, 32, 63, from the running ring (end codes read at the nearest locked code) | 0.277, 0.276, 0.276 | 0.275, 0.275, 0.275 | 0.280, 0.279, 0.278 | constant | `ring` |
| Driver output impedance, pull-up and pull-down | 49.8, 49.7 Ω | 57.3, 57.2 Ω | 42.8, 42.8 Ω | 42.5 to 57.5 Ω | `driver` |
| Channel loss at 800 MHz, victim between 50 Ω ports | 4.03 dB | | | 4.0 ± 0.2 dB | `tests/test_channel.py` (ngspice ac) |
| Logic bench: failed cases, outputs unknown after reset (RTL around the model, run 13) | 0, 0 | | | 0, 0 | `logic` |
| Trained point from the eye centre, worst of 14 lanes (model's ring table of the corner, run 13) | 0.023 UI | 0.043 UI | 0.083 UI | 0.1 UI (the bench's cases) | `logic` |
| Training time of 16 lanes, estimate (RTL on the model, committed ring tables, run 13) | 11.20 µs | 10.84 µs | 11.32 µs | 20 µs | `logic` |

The planted fault (the ck90 phase buffer hung on stage 2) was caught by the phase_spacing row in run 11, at
303 to 310 ps.

The logic's figures come from run 13. Its training runs the RTL on the model with the ring tables that
`make ring-tables` measured on the schematic ring at each corner (tests/cases/), each lane's crossings spread over
the closure of the schematic lane at that corner and no input jitter, so the training time is the model's
estimate. The model bench, which will characterise the blocks at each corner in CI and run the training on the
model built from them, is not written yet, so the specification's training_time row stays pending. The planted
logic fault (the training taking only a move of +1 as a bit boundary) was caught by the logic_failures row in
run 13.

The ring bench now holds each detune code until the lag of ck0 behind the injected clock has spread by at most
1 ps over its last 10 ns, so its table and its worst step are read on settled codes (28.3 ps at tt against
33.5 ps read after a fixed 25 ns before). It reads the injection ratio from the tail currents of the running,
locked ring, about 0.28 at every corner, where the operating point gave 0.29. The band and detune codes used by
the lane bench are provisional. Until the logic's band trim and training exist, the bench chooses the band code
from the ring's free-running period with the logic's search rule, and the detune code from a short scan of
sampling phase against the eye centre at the corner it runs.

### CPU time

Each bench prints its CPU seconds (`bench_cpu_s`), and the ngspice benches also the nanoseconds they
simulated. Every bench runs one deck or one simulator at a time, so signoff's 8 jobs on 8 cores keep 8
processes busy. Run 15, a clean clone of commit 68ba5a0, took 30.6 minutes from the clone at 16:33:16 to the end
of `.ci/run` at 17:03:53 on a quiet machine. Run 13 (commit c5a07c5) took 34.2 minutes, and run 14 (commit
b31b809) 38.3 minutes with two other jobs on the machine. All three gave the same circuit figures as run 11. The
ring bench also runs at ss, −40 °C, 1.71 V for its three project rows there.

| Bench | Run 15 at tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Budget a run | Run 15 in all | Run 13 in all |
|---|---|---|---|---|---|---|
| lane | 722 s | 699 s | 772 s | 840 s | 36.5 min | 43.0 min |
| ring | 628 s | 624 s, and 476 s at −40 °C | 520 s | 540 s | 37.5 min | 40.0 min |
| phases, corners | 329 s | 353 s | 265 s | 240 s | 15.8 min | 20.0 min |
| phases, 16 mismatch samples at tt | 132 to 252 s, mean 195 s | | | 150 s | 52.1 min | 63.8 min |
| phases, the ck90 fault's reruns | 345 s | 332 s | 379 s | 240 s | 17.6 min | 16.3 min |
| logic, and the logic fault's rerun | 96 s, 100 s | | | 180 s | 3.3 min | 3.6 min |
| driver | 2.7 s | 2.1 s | 3.0 s | 60 s | 0.1 min | 0.1 min |
| all benches, with the faults' reruns | | | | 200 min with build and tests | 162.9 min | 186.8 min |

The benches took 162.9 CPU minutes in run 15, 186.8 in run 13 and 188.3 in run 14, within the architecture's
200 for the whole run with its build and tests. The same decks run up to a third slower when the machine is
busy (the lane at tt took 568 s in run 8, 853 s in run 13 and 722 s in run 15), so the per-run budgets are held
with no margin. In run 15 the lane bench kept its budget at every corner, while the ring bench at tt and ss, the
phases bench and its fault's reruns, and the mismatch samples did not. These misses stand in `signoff/pending`,
and doc/datasheet.rst gives each bench's cost by deck.

The rows that are not met yet, with the blocks, benches and faults that are not built yet, are listed in
`signoff/pending`.

![Eye at the slicer input, tt_025C_1v80, schematic lane, drawn by the lane bench in its probe run](doc/plots/eye_tt_025C_1v80.png)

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
| `make ring-dwell` | the ring bench at tt with every code held a fixed 100 ns, for comparison with its settled dwell |
| `make phases-mismatch` | the phases bench over 64 mismatch samples at tt, spread written to build/phases_mismatch.txt |
| `make crossed` | the driver, ring and phases benches at the four crossed corners |
| `make logic` | the logic bench alone: every cocotb suite in Icarus around the model |
| `make logic-lint` | Verilator lint, an Icarus build and a Yosys synthesis of every RTL module |
| `make training-plot` | the logic bench's slice suite, then doc/plots/training_trace_tt.png from its tt trace |
| `make phase-table` | rtl/phase_table.sv, the training's phase table, from the tt ring table |
| `make plots` | the channel plot |

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels: `tx_lane`, `clock_tx`, `ring`, `rx_lane`, `clock_rx`, `lane` |
| `channel/` | the stripline model and its generator |
| `rtl/` | the slice's SystemVerilog, one module a file; `phase_table.sv` is generated by `santilo/phase_table.py` |
| `model/` | the bit-by-bit Python model: the ring's phase by Adler's equation from a ring table, the slicers, and a lane for the logic bench |
| `benches/` | command benches run by signoff (`lane.py`, `ring.py`, `phases.py`, `driver.py`, `logic.py`), the logic bench's cocotb suites in `logic_cases/`, the model bench's block measurements (`model.py`, not yet in the configuration), the training plot, and the crossed-corner configuration |
| `santilo/` | measurements, ring arithmetic, deck pieces and ngspice runs used by the benches |
| `tests/` | pytest tests of the measurements, the channel, the model, the phase table and the benches' own logic; `tests/cases/` holds the ring tables, `tests/faults/` the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

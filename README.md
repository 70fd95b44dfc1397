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

Every figure below comes from ngspice runs of the schematic netlists (xschem leaf cells with the kit's
junction areas and estimated wire loads). Nothing is extracted from layout yet, and no figure comes from the
bit-by-bit model, which is not written yet. All of them come from one CI run (`.ci/run`, which calls
`make test`: the project tests, then `signoff run signoff/santilo.toml`) on a clean clone of commit 06032f0
on 8 cores, called "run 8" below. It ended in SIGNOFF OPEN. Runs 6 and 7, on commits 9705fbf and 592702d, gave
the same figures to the last digit except the phases bench's at tt and ff, where a corner run now skips a code
past ±0.5 UI when the one inside is clearly the nearer (spacing error at ff 13.1 ps then, duty errors 0.132 and
0.290 %).

| Figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, whole transistor lane | 0 in 256 bits | 0 in 256 bits | 0 in 264 bits | 0 in at least 254 | `lane` |
| Eye width at the slicer input, aggressors switching | 0.961 UI | 0.938 UI | 0.955 UI | 0.6 UI (slow corner, extracted) | `lane` |
| Energy per bit, with a sixteenth of the forwarded-clock lane | 7.94 pJ | 6.81 pJ | 8.89 pJ | 30 pJ (typical) | `lane` |
| Lock edges after band trim | 359.9, 431.3 MHz | 365.9, 424.0 MHz | 340.5, 456.6 MHz | 380, 420 MHz | `ring` |
| Deskew reach early, late | 0.787, 1.027 UI | 0.767, 0.959 UI | 0.719, 0.605 UI | 0.5 UI each | `ring` |
| Largest deskew step within ±0.5 UI | 28.3 ps | 26.7 ps | 22.6 ps | 39 ps | `ring` |
| Smallest step within ±0.5 UI, and the ratio | 6.1 ps, 4.6 | 1.4 ps, 18.6 | 5.1 ps, 4.5 | 2 planned | `ring` |
| Codes locked, each held until settled | 0 to 60 | 0 to 60 | 0 to 61 | | `ring` |
| Quarter-phase spacing error at the slicer clock pins | 12.1 ps | 17.0 ps | 13.9 ps | 25 ps | `phases` |
| Spacing error over 16 mismatch samples | 6 of 16 within 25 ps, 10.9 to 44.3 ps, mean 27.3 ps, sigma 8.9 ps | | | 25 ps, every sample | `phases` |
| Duty error of the injected clock at the bus end | 0.136 % | 0.142 % | 0.292 % | 0.75 % | `phases` |
| Ring starts (latched states, operating point, clock path, supply ramp) | yes, 1.74 V | yes, 1.65 V | yes, 1.51 V | must oscillate, and lock where injected | `ring` |
| ω_L after trim (one side) | 9.02 % | 7.36 % | 14.56 % | 7.5 to 10 % planned | `ring` |
| Band code, free-running at the mid code | 49, 399.3 MHz | 41, 400.5 MHz | 42, 401.0 MHz | | `ring` |
| Injection off against the chirped lock centre | 0.94 % | 1.41 % | 0.63 % | 0.5 % planned | `ring` |
| Detune reach below, above the mid code | 0.63, 1.51 ω_L | 0.63, 1.55 ω_L | 0.51, 1.51 ω_L | 1.1 to 1.35 ω_L planned | `ring` |
| Injection ratio at codes 0, 32, 63, from the running ring | 0.277, 0.276, 0.276 (63 read at 60) | 0.275, 0.275, 0.275 (at 60) | 0.279, 0.279, 0.278 (at 61) | constant | `ring` |
| Driver output impedance, pull-up and pull-down | 49.8, 49.7 Ω | 57.3, 57.2 Ω | 42.8, 42.8 Ω | 42.5 to 57.5 Ω | `driver` |
| Channel loss at 800 MHz, victim between 50 Ω ports | 4.03 dB | | | 4.0 ± 0.2 dB | `tests/test_channel.py` (ngspice ac) |

The planted fault (the ck90 phase buffer hung on stage 2) was caught by the phase_spacing row in run 8, at
301 to 310 ps.

The ring bench now holds each detune code until the lag of ck0 behind the injected clock has spread by at most
1 ps over its last 10 ns, so its table and its worst step are read on settled codes (28.3 ps at tt against
33.5 ps read after a fixed 25 ns before). It reads the injection ratio from the tail currents of the running,
locked ring, about 0.28 at every corner, where the operating point gave 0.29. The band and detune codes used by
the lane bench are provisional. Until the logic's band trim and training exist, the bench chooses the band code
from the ring's free-running period with the logic's search rule, and the detune code from a short scan of
sampling phase against the eye centre at the corner it runs.

### CPU time

Each bench prints the CPU seconds of its ngspice runs (`bench_cpu_s`) and the nanoseconds it simulated. Every
bench runs one deck at a time, so signoff's 8 jobs on 8 cores keep 8 ngspice processes busy. Run 8 took 21.3
minutes from start to verdict (08:05:49 when `.ci/run` started to 08:27:07, when it ended).

| Bench | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Budget a run | Run 8 in all | Run 6 in all | Run 3 in all |
|---|---|---|---|---|---|---|---|
| lane | 568 s | 638 s | 668 s | 840 s | 31.2 min | 30.5 min | 54.3 min |
| ring | 544 s | 551 s | 495 s | 540 s | 26.5 min | 28.2 min | 56.6 min |
| phases, corners | 231 s | 287 s | 238 s | 240 s | 12.6 min | 10.8 min | 205 min for the corners and samples |
| phases, 16 mismatch samples at tt | 111 to 237 s, mean 178 s | | | 150 s | 47.5 min | 51.5 min | |
| phases, the ck90 fault's reruns | 225 s | 237 s | 219 s | 240 s | 11.3 min | 9.3 min | not summed |
| driver | 1.7 s | 2.5 s | 2.6 s | 60 s | 0.1 min | 0.1 min | |
| all benches, with the fault's reruns | | | | 140 min | 129.3 min | 130.4 min | 316 min without them |

The benches of run 8 took 129.3 CPU minutes against 140, so on a 2-core machine CI needs about 65 minutes of
benches besides its build and tests. The same decks cost up to a third more CPU seconds in one run than in another
on this machine: the ring bench took 510, 512 and 462 s in run 7 and the lane bench 479 to 503 s, on the decks
of run 6 and with the same figures. Run 8 simulated 10 % less than run 6 in the mismatch samples (mean 322
against 359 ns) and 4 and 3 % less in the phases runs at tt and ff, and paid about as much more a simulated
nanosecond. The ring bench at tt and ss, the phases run at ss and the mismatch samples are over their budgets
a run in run 8. Both benches are paced by the settling of each code: the locked phase relaxes under injection
with a time constant of about 4.5 ns at mid codes and 10 to 12 ns near the ends of the deskew range, so a code
held until its lag is steady within 1 ps over 10 ns takes 15 to 120 ns (mean 38.5 ns at tt), and a mismatch
sample pays one or two codes more at each end, whose place moves by up to six codes from the tt run's.
doc/datasheet.rst gives each bench's cost by deck. The misses stand in `signoff/pending`.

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

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem and signoff, two commands do all the
set-up:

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
| `make plots` | the channel plot |

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels: `tx_lane`, `clock_tx`, `ring`, `rx_lane`, `clock_rx`, `lane` |
| `channel/` | the stripline model and its generator |
| `benches/` | command benches run by signoff (`lane.py`, `ring.py`, `phases.py`, `driver.py`) and the crossed-corner configuration |
| `santilo/` | measurements, ring arithmetic, deck pieces and ngspice runs used by the benches |
| `tests/` | pytest tests of the measurements, the channel and the lane bench's logic; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design review, design failures and plots |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

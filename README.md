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
carry dummy phase buffers. Stage 0 has no cross-coupled pair. Its loads are a PMOS diode in parallel with a
triode PMOS whose gate a replica loop sets, so its low level and swing follow a delay stage's and stay fixed
over the detune codes, while its delay goes as the inverse of its current. All currents mirror the lane's
trimmed bias, and the injection tail follows stage 0's total current, so the injection ratio holds over the
detune codes. The stages are CML pairs with tail current sources, which have no common-mode latch at
power-up, and the bias has a start-up that pulls ibias and the bias net off vdd until they carry current.

## Results

Every figure below comes from ngspice runs of the schematic netlists (xschem leaf cells with the kit's
junction areas and estimated wire loads). Nothing is extracted from layout yet, and no figure comes from the
bit-by-bit model, which is not written yet. All of them come from one CI run (`.ci/run`, which calls
`make test`: the project tests, then `signoff run signoff/santilo.toml`) on a clean clone of commit 2c8aba4
on 8 cores, called "run 3" below. It ended in SIGNOFF OPEN.

| Figure | tt_025C_1v80 | ss_105C_1v71 | ff_n40C_1v89 | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, whole transistor lane | 0 in 264 bits | 0 in 264 bits | 0 in 264 bits | 0 in at least 254 | `lane` |
| Eye width at the slicer input, aggressors switching | 0.961 UI | 0.939 UI | 0.958 UI | 0.6 UI (slow corner, extracted) | `lane` |
| Energy per bit, with a sixteenth of the forwarded-clock lane | 7.85 pJ | 6.70 pJ | 8.68 pJ | 30 pJ (typical) | `lane` |
| Lock edges after band trim | 360.0, 431.5 MHz | 366.0, 426.2 MHz | 340.5, 456.5 MHz | 380, 420 MHz | `ring` |
| Deskew reach early, late | 0.999, 0.988 UI | 1.065, 0.924 UI | 0.969, 0.610 UI | 0.5 UI each | `ring` |
| Largest deskew step within ±0.5 UI | 33.5 ps | 31.0 ps | 24.4 ps | 39 ps | `ring` |
| Quarter-phase spacing error at the slicer clock pins | 12.4 ps | 16.8 ps | 15.6 ps | 25 ps | `phases` |
| Spacing error over 16 mismatch samples | 5 of 16 within 25 ps, 11.5 to 52.9 ps, mean 29.5 ps, sigma 11.5 ps | | | 25 ps, every sample | `phases` |
| Duty error of the injected clock at the bus end | 0.135 % | 0.149 % | 0.294 % | 0.75 % | `phases` |
| Ring starts (latched states, operating point, clock path, supply ramp) | yes, 1.74 V | yes, 1.65 V | yes, 1.51 V | must oscillate, and lock where injected | `ring` |
| ω_L after trim (one side) | 9.03 % | 7.60 % | 14.56 % | 7.5 to 10 % planned | `ring` |
| Band code, free-running at the mid code | 49, 399.3 MHz | 41, 400.5 MHz | 42, 401.0 MHz | | `ring` |
| Injection off against the chirped lock centre | 0.89 % | 1.10 % | 0.63 % | 0.5 % planned | `ring` |
| Detune reach below, above the mid code | 0.63, 1.50 ω_L | 0.64, 1.45 ω_L | 0.51, 1.51 ω_L | 1.1 to 1.35 ω_L planned | `ring` |
| Injection ratio at codes 0, 32, 63 | 0.291, 0.291, 0.291 | 0.287, 0.287, 0.288 | 0.293, 0.293, 0.292 | constant | `ring` |
| Driver output impedance, pull-up and pull-down | 49.8, 49.7 Ω | 57.3, 57.2 Ω | 42.8, 42.8 Ω | 42.5 to 57.5 Ω | `driver` |
| Channel loss at 800 MHz, victim between 50 Ω ports | 4.03 dB | | | 4.0 ± 0.2 dB | `tests/test_channel.py` (ngspice ac) |

The planted fault (the ck90 phase buffer hung on stage 2) was caught by the phase_spacing row in run 3.

The band and detune codes used by the lane bench are provisional. Until the logic's band trim and
training exist, the bench chooses the band code from the ring's free-running period with the logic's
search rule, and the detune code from a short scan of sampling phase against the eye centre at the
corner it runs.

In run 3, with 8 jobs at a time on 8 cores and two to four other ngspice runs on the same machine, the
lane's transient took 751, 727 and 814 CPU s at tt, ss and ff (`lane_cpu_s`, budget 720) and the whole lane
bench 1,069, 1,045 and 1,146 CPU s (budget 1,020). The ring bench took 1,107, 1,029 and 1,257 CPU s against
720. The phases bench took 546 to 727 CPU s a run against 60, since it needs two start-ups and 8 or 9 settled
codes, 550 to 650 ns of transient at about 0.8 CPU s a simulated ns. The same phases deck has taken 918 CPU s
under heavy load and 521 s on a light one, so these figures depend on the load. The benches of run 3 took
316 CPU minutes in all, 205 of them in the 19 phases runs, against the architecture's 200 for the whole run,
so CI does not land on a 2-core machine within its 120 minutes. Run 3 took 74 minutes from start to verdict
(22:01 when `.ci/run` started to 23:15, the last write of its log file). This stands in `signoff/pending`.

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

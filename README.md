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
carry dummy phase buffers. All currents mirror the lane's trimmed bias, and the injection tail follows
stage 0's total current, so the injection ratio holds over the detune codes. The stages are CML pairs with
tail current sources, which have no common-mode latch at power-up.

## Results

Every figure below comes from ngspice runs of the schematic netlists (xschem leaf cells with the kit's
junction areas and estimated wire loads), at tt_025C_1v80 unless stated. The lane and ring figures are
those of `signoff run signoff/santilo.toml` in CI (`make test`). Nothing is extracted from layout yet, and
no figure comes from the bit-by-bit model, which is not written yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bit errors, whole transistor lane | 0 in 264 bits (tt), 0 in 264 bits (ss_105C_1v71) | 0 in at least 254 | `lane` bench |
| Eye width at the slicer input, aggressors switching | 0.951 UI (tt), 0.920 UI (ss_105C_1v71) | 0.6 UI (slow corner, extracted) | `lane` bench |
| Energy per bit, with a sixteenth of the forwarded-clock lane | 6.31 pJ | 30 pJ | `lane` bench |
| Ring starts from both equal-halves latched states, and from its operating point | yes, worst swing 1.71 V (tt), 1.65 V (ss), 1.29 V (ff) | must oscillate | `ringrun` bench |
| Band code for 400 MHz free-running, mid detune code | 56 (399.6 MHz) | | `ringrun` bench |
| Quarter-phase spacing error at detune codes 0, 32, 63 | 15.3, 4.3, 17.7 ps | 25 ps | `ringrun` bench |
| Injection-to-stage current ratio at codes 0, 32, 63 | 0.543, 0.543, 0.550 | constant | `ringrun` bench |
| Injection-off frequency against the fitted lock centre | 1.85 % | 0.5 % | `ringrun` bench |
| Channel loss at 800 MHz, victim between 50 Ω ports | 4.03 dB | 4.0 ± 0.2 dB | `tests/test_channel.py` (ngspice ac) |

The band and detune codes used by the lane bench are provisional. Until the logic's band trim and
training exist, the bench chooses the band code from the ring's free-running period with the logic's
search rule, and the detune code from a short scan of sampling phase against the eye centre at the
corner it runs.

The lane's whole transient at tt took 20.2 and 20.4 CPU minutes in two CI runs (the bench's own
`lane_cpu_s`, 1211 s and 1224 s), against the architecture's budget of 12 minutes. At ss_105C_1v71 it took
20.4 to 20.9 CPU minutes. A whole CI run took 26 to 27 minutes on 8 cores.

At ff_n40C_1v89 the lane does not yet close: the ring stalls after power-up and the bench stops. This and
the other rows that are not met yet, with the blocks, benches and faults that are not built yet, are listed
in `signoff/pending`.

![Eye at the slicer input, tt_025C_1v80, schematic lane in CI](doc/plots/eye_tt_025C_1v80.png)

The three corners of record are tt_025C_1v80, ss_105C_1v71 and ff_n40C_1v89.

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

`make test` is what CI runs (`.ci/run`). `make ringrun` runs the ring's short bench at tt, and
`make plots` redraws the channel plot.

## Repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file |
| `spice/` | hand-written levels: `tx_lane`, `clock_tx`, `ring`, `rx_lane`, `clock_rx`, `lane` |
| `channel/` | the stripline model and its generator |
| `benches/` | command benches run by signoff: `lane.py`, `ring_run.py` |
| `santilo/` | measurements, ring arithmetic and ngspice runs used by the benches |
| `tests/` | pytest tests of the measurements, the channel and the lane bench's logic |
| `doc/` | datasheet, design review, design failures and plots |
| `signoff/` | the signoff configuration, the locked limits and the pending list |

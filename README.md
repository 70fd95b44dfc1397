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
bit-by-bit model, which is not written yet. The runs named "probe" are `signoff sim` runs of the committed
benches on the committed netlists in a working tree, one bench at one corner, made while the design was
closed; CI runs the same benches through `signoff run signoff/santilo.toml` (`make test`).

RESULTS_TABLE

The band and detune codes used by the lane bench are provisional. Until the logic's band trim and
training exist, the bench chooses the band code from the ring's free-running period with the logic's
search rule, and the detune code from a short scan of sampling phase against the eye centre at the
corner it runs.

CPU_PARAGRAPH

The rows that are not met yet, with the blocks, benches and faults that are not built yet, are listed in
`signoff/pending`.

![Eye at the slicer input, tt_025C_1v80, schematic lane](doc/plots/eye_tt_025C_1v80.png)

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

# Pentac datasheet

Pentac is a 5-bit, 100 MS/s flash ADC for SKY130 at 1.8 V, for the receive channel of a
wearable ultrasound bladder monitor after the time-gain amplifier. A res_high_po ladder
between VREFN and VREFP sets 31 taps, each compared with VIN by a sampled StrongARM
latch and an SR latch. Taps 1 to 12 use PMOS-tail latches and taps 13 to 31 NMOS-tail
latches. A SystemVerilog encoder removes single bubbles and registers the binary code.
EN powers the converter down between pulse lines: the ladder opens, every latch is held
in reset and the encoder is cleared.

Every figure below is from the clean-clone CI run of commit 37f17f1 (`.ci/run`, which
runs `signoff run` on `signoff/pentac.toml` and on the three drawn cells'
configurations), unless a line names another run. The later commits change documents,
the plots, a bench comment, the tests, and the npc of the three drawn cells, from which
Magic extracts the same netlists as before. Limits are the specification's.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN | analog in | 0.2 V to 1.6 V, from a source of about 100 ohm |
| VREFP, VREFN | analog in | ladder ends, 1.6 V and 0.2 V, from the board |
| CLK | in | 100 MHz, 50 % duty; latches evaluate while CLK is high |
| EN | in | high to convert, low to power down; asynchronous |
| DOUT[4:0] | out | binary code, two CLK cycles after the sample, 0 while EN is low |
| VDDA, VSSA | supply | latches, SR latches, sampling switches, clock generator |
| VDDD, VSSD | supply | encoder and thermometer buffers |

## Operating conditions

| Parameter | Range | Simulated at |
|---|---|---|
| VDDA, VDDD | 1.62 V to 1.98 V | 1.8 V (tt), 1.62 V (ss_cold), 1.98 V (ff_hot) |
| Temperature | -20 C to 85 C | 25 C (tt), -20 C (ss_cold), 85 C (ff_hot) |
| Process | tt, ss, ff | tt, ss with high R and C, ff with low R and C |
| VREFP, VREFN | 1.6 V, 0.2 V | behind 10 ohm each in the benches |
| VIN | 0.2 V to 1.6 V (1 LSB = 43.75 mV) | behind 100 ohm in the benches |
| CLK | 100 MHz | 100 ps edges |

## Results

"Schematic" means the schematic with wire estimates from the drawn comparators'
extraction. "Extracted" means a drawn comparator after extraction (capacitance only):
the slice's tap-12 and tap-13 comparators, or the range-end cells at taps 1 and 31. The
model takes its kick and noise from the extracted slice and the rest of its parameters
from schematic block benches at the same corner and mismatch sample.

| Row | Limit | Figure | Corner | From | Status |
|---|---|---|---|---|---|
| 1, codes seen on a 128-cycle ramp | 32 | 32 | every corner | schematic | met |
| 1, worst DNL on the ramp | 0.5 LSB | 0.25 LSB | every corner | schematic | met |
| 2, NMOS-tail offset sigma (30 samples, taps 13 and 31) | 6 mV | 4.11 mV | ss_cold, tap 31 | schematic | met |
| 2, PMOS-tail offset sigma (30 samples, taps 1 and 12) | 6 mV | 4.19 mV | ss_cold, tap 12 | schematic | met |
| 3, clock to SR output at 2 mV, NMOS tail | 2.5 ns | 2.22 ns at tap 13, 2.16 ns at tap 31 | ss_cold | extracted, drawn tap 13 (slice) and tap 31, in the core | met |
| 3, clock to SR output at 2 mV, PMOS tail | 2.5 ns | 2.00 ns at tap 1, 2.36 ns at tap 12 | ss_cold | extracted, drawn tap 1 and tap 12 (slice), in the core | met |
| 4, EN to the sampling edge of the first code within 1 LSB, DC at 3/4 scale | 200 ns (stretch 100 ns) | 179 ns (final code 24) | ss_cold | schematic | met, stretch missed |
| 5, average power during the ramp | 2.2 mW | 2.096 mW | tt | schematic and flow | met |
| 6, powered-down current | 5 uA | 3.007 uA | ff_hot, encoder at ff_100C_1v95 | schematic and Liberty | met |
| 7, model ENOB, 5 MHz at -0.5 dBFS (10 samples) | 4.5 bits (stretch 4.8) | 4.600 bits worst | ss_cold | model, without extracted parameters | open, stretch missed |
| model against the transistor ramp | 0.3 LSB | 0.117 LSB | tt | model and schematic | met |
| crossover overdrive, least of both pairs | 0 mV | 45 mV | ss_cold | schematic | met |
| worst code error on a 64-sample sine | 1 LSB | 1 LSB | every corner | schematic | met |
| encoder bench failures, unknown bits after reset | 0, 0 | 0, 0 | RTL in Icarus | RTL | met |
| encoder flow, route violations | 0 | 0 | stock OpenROAD flow | routed | met |
| encoder flow, worst setup slack with 5 % derate | 0 ns | 2.915 ns | slow Liberty (ss_n40C_1v60) | routed | met |
| encoder flow, worst hold slack with 5 % derate | 0 ns | 0.233 ns | fast Liberty (ff_n40C_1v95) | routed | met |

Row 2's figures come from the range-end taps 1, 12, 13 and 31 alone; the comparators
between them differ in pair size and threshold flavour and were not measured. Row 7 is
open until the model carries the drawn comparators' extracted trip and hysteresis and a
lag read like the sine bench's aperture. On some mismatch draws a model whose thresholds
were fitted to a transistor sine of the whole core, in a check outside the project's
benches, fell below 4.5 bits.

Margins: at the range-end taps row 2 keeps 1.8 mV (30 %) on this draw and 1.7 mV on a
second draw of 30 samples (`make offset-second-draw` on 407fb65: 4.30 mV at tap 31,
ss_cold); row 3 keeps 0.14 ns (5.8 %) at tap 12; row 4 21 ns; row 5 0.104 mW; row 6
2.0 uA. The offset searches run at a 200 ps step limit with reltol 1e-5 and the drawn
comparators' at 20 ps, each within 0.1 mV of a 5 ps run at tt, ss_cold and ff_hot
(`make step-check`). The project's own kick rows (0.1 LSB) miss at tap 31 and the held
error after a full-scale step at tap 12, and the tap-1 comparator's hysteresis misses at
ss_cold, each on `signoff/pending` with its attempts.

Offset sigma at each range end, 30 samples (the taps between were not measured):

| Range end | Pair | tt | ss_cold | Worst sample's hysteresis, tt / ss_cold |
|---|---|---|---|---|
| tap 1, PMOS tail | pfet_01v8 24/0.5 | 2.84 mV | 2.51 mV | -0.3 / -0.8 mV |
| tap 12, PMOS tail | pfet_01v8_lvt 24/0.5 | 3.95 mV | 4.19 mV | -0.2 / -0.1 mV |
| tap 13, NMOS tail | nfet_01v8_lvt 24/0.3 | 2.76 mV | 2.76 mV | 0.1 / 0.1 mV |
| tap 31, NMOS tail | nfet_01v8 12/0.6 | 3.19 mV | 4.11 mV | 0.1 / -0.1 mV |

## Drawn comparators

Each drawn comparator is timed, and its trip and hysteresis are found, on its
extraction without mismatch in its place in the core (slice_delay). The core's clock
generator drives it under an equal load for the other 27 comparators and the core's wire
estimates, and its Q and QB carry the thermometer buffer and wire of the core. The trip
is read against the comparator's own tap node at the sampling instant, after two high
and after two low decisions; the hysteresis is the first less the second, and the trip
the centre of that band.

| Comparator | Decision at 2 mV, ss_cold | Trip, tt / ss_cold / ff_hot | Hysteresis, tt / ss_cold / ff_hot |
|---|---|---|---|
| tap 1, PMOS tail, pfet_01v8 pair (range-end cell, 3608 um2) | 2.00 ns | -0.45 / -0.3 / -0.35 mV | -0.2 / -1.7 / 0 mV |
| tap 12, PMOS tail, lvt pair (slice) | 2.36 ns | -0.4 / -0.2 / -0.65 mV | -0.1 / -0.7 / 0 mV |
| tap 13, NMOS tail, lvt pair (slice) | 2.22 ns | 0.1 / -0.15 / 0.5 mV | 0.1 / -0.2 / 0.1 mV |
| tap 31, NMOS tail, nfet_01v8 pair (range-end cell, 3856 um2) | 2.16 ns | -0.45 / -1.35 / -0.05 mV | 0.4 / 0 / 0.6 mV |

The limits are the project's: 2 mV on the trip, met at every corner, and 1 mV on the
hysteresis, met at every corner but by the tap-1 comparator at ss_cold. There the clock
generator leaves the hold 3.6 ns to track, and the hold keeps part of the last input
(pending list). The slice (taps 12 and 13 with their switches, holds, ladder units and
tap capacitors) is 10322 um2. Each cell passes the sign-off's DRC (the kit's KLayout deck and
Magic's rules) and LVS and decides right at 20 mV at every corner in its own configuration
(SIGNOFF PASS), and the project's tests check the kit's rule licon.15 (npc encloses each poly
licon by 0.1 um), which that deck leaves out. Every mirrored net pair
(OUTM and OUTP, DM and DP, Q and QB, the holds) sees each neighbour within 0.14 fF, but
for tap 12's Q and QB, whose couplings to the tap and to VIN differ by 0.22 fF
(`make couplings` on 407fb65).

The SR latches set through short input devices. The NAND latch after the NMOS-tail latch
has a 0.5/0.15 pfet_01v8_hvt input PMOS and 2 um NMOS stacks, and sets Q only once its
input is below 0.57 V at ss_cold (0.70 V at tt, 0.74 V at ff_hot). The NOR latch after
the PMOS-tail latch has a 0.52/0.15 nfet_01v8 input NMOS and 2 um PMOS stacks, and clears
QB only once its input is above 0.79 V (0.90 V, 1.03 V). Both keep these thresholds clear
of the latch outputs' common-mode swing (slow ramps of one SR latch, design notes).

## Timing

| Parameter | Value | Corner, run |
|---|---|---|
| Latency | 2 CLK cycles from the sampling edge to DOUT | every corner |
| Aperture delay, CLK rising to the effective sampling instant, read from each comparator's held input | 2.25 ns (ff_hot), 2.99 ns (tt), 3.84 ns (ss_cold) | sine bench |
| Aperture spread between the earliest and the latest comparator | 0.78 ns (ff_hot), 0.83 ns (tt), 0.75 ns (ss_cold) | sine bench |
| Wake-up, EN rising to the sampling CK edge of the first code within 1 LSB after 1 us dark; DOUT shows that code two CLK cycles (20 ns) later | 179 ns (EN in a CLK-high phase, final code 24), 144 ns (EN in a CLK-low phase, final code 23) | ss_cold, wake bench |

The aperture delay is the same for every code to within its spread, so it delays the
sampled waveform and does not distort it. VIN at three-quarter scale sits on tap 24, so
the wake-up's final code is 23 or 24 and the wake-up time moves by tens of nanoseconds
with it. The first code after EN rises may be lost,
because EN clears the encoder asynchronously to CKD. That code falls inside the wake-up
time.

## Power

The ramp bench runs the core lifted out of its subcircuits (`bench/ramp_core.inc`, typed
out by `spice/gen_core.py`), with ngspice's `.probe` ammeters on the VDDA pin of the clock
generator and on the latch, the SR latch and the two PMOS switch wells of every
comparator. A comparator's share is its latch and its switch wells, the ladder's is the
power of VREFP and VREFN, and the thermometer buffers' is VDDD. The VDDA blocks must add
up to the VDDA power to within 0.1 %, or the bench fails.

| Block, tt, converting at 100 MHz on the 128-cycle ramp | mW |
|---|---|
| 12 PMOS-tail comparators | 0.506 |
| 19 NMOS-tail comparators | 0.908 |
| 31 SR latches | 0.001 |
| Clock generator, with the clock and sampling lines it drives | 0.427 |
| Ladder (VREFP and VREFN) | 0.161 |
| Thermometer buffers (VDDD) | 0.003 |
| Encoder, from the flow | 0.090 |
| Total | 2.096 |

A comparator takes 39 to 51 uW at taps 1 to 29 and about 60 uW at taps 30 and 31, where
the 24/0.15 cross-coupled pair and the 6 um tail sit (`ramp_power.txt` in the run folder
lists every tap).

| Supply, ff_hot, powered down | uA |
|---|---|
| VDDA | 2.182 |
| VDDD (thermometer buffers) | 0.004 |
| VREFP | 0.036 |
| VREFN | 0.0001 |
| Encoder, from Liberty | 0.786 |
| Total | 3.007 |

The encoder's power comes from the flow's power report on the routed encoder at
sky130_fd_sc_hd__tt_025C_1v80 and 100 MHz, with the thermometer activity of the ramp's own
codes. Its leakage comes from the kit's sky130_fd_sc_hd__ff_100C_1v95 Liberty for every
instance of the final layout. That corner is 100 C and 1.95 V, hotter than the 85 C
corner; it is the hottest fast corner of the kit's Liberty. With CLK stopped high the core
draws 2.161 uA, against 2.222 uA with CLK running (sleep bench, ff_hot). The average
starts about 1.1 us after EN falls, once the 12.1 kohm ladder has mostly floated to VREFP;
the VREFP current still drifts by 0.049 uA across the window, and the figure includes it.

## Model

`pentac/model.py` converts a coherent sine with per-comparator trip points, ladder tap
errors, the kick as a signal-dependent shift of each trip point, each hold's lag behind
VIN, and comparator noise as an input-referred sigma. Quantisation and bubble correction
follow the RTL. Its parameters come from block benches run at the same corner and mismatch
sample (`bench/model_blocks.py`).

| Figure | Value | Corner, samples |
|---|---|---|
| ENOB, 4096 samples of a 5.0049 MHz sine at -0.5 dBFS | 4.600 to 4.665 bits | ss_cold, 10 fixed-seed samples |
| ENOB without mismatch | 4.672 bits | ss_cold |
| Comparator noise, input-referred (an estimate from .noise) | 0.24 mV | ss_cold |
| Worst transition level against the transistor ramp | 0.117 LSB | tt |

The comparator noise is an estimate from `.noise` on the extracted slice's latches at the
start of evaluation, weighted by the integration window, plus the sampled 2kT/C of the two
holds. In the review of the drawn slice the model's hold lags spread over about 1.7 ns at
ss_cold, against the 0.75 ns of aperture spread that the sine bench reads on transistors.
The two are taken differently and were not reconciled. The planted ladder fault (one unit of twice the length between taps 30 and 31) brings the
ENOB without mismatch to 4.448 bits at ss_cold, under the specification's 4.5 bits. The
model's trip points still come from schematic comparators, without the drawn comparators'
systematic trip and hysteresis, and its trip search scatters by up to 0.61 mV against a 5
ps run (pending).

## Encoder

The encoder is `rtl/pentac_encoder.sv`. It goes through the kit's stock OpenROAD flow for
sky130_fd_sc_hd at 100 MHz (`flow/run_flow.sh`), timed on the routed design with its SPEF
at the slow and the fast Liberty with a 5 % derate.

| Figure | Slow (ss_n40C_1v60) | Fast (ff_n40C_1v95) |
|---|---|---|
| Setup slack | 2.915 ns | 4.756 ns |
| Hold slack | 0.688 ns | 0.233 ns |

Route violations: 0. The thermometer inputs' minimum delay is the fastest latch decision
at ff_hot less the CKD lead, and their maximum delay the slowest decision plus the worst
CKD lag.

## Plots

Drawn by `doc/plots.py` (`make plots`) from the CI run named above and from
`make headroom-sweep` run on the same sizes outside CI.

The ramp's transfer and code widths at the three corners:

![ramp](ramp.png)

The model's spectrum of its worst sample at ss_cold:

![spectrum](spectrum.png)

A wake-up at ss_cold, with EN rising in either CLK phase:

![wake-up](wake.png)

The crossover overdrive over every tap pair at tt, ss_cold and ff_hot:

![headroom](headroom.png)

The drawn slice (`layout/render.py`):

![slice](pentac_slice.png)

## Not simulated

- Four comparators are drawn (taps 1, 12, 13 and 31). The rest of the core is the
  schematic with wire estimates taken from their extraction on the latch and hold nodes,
  and estimates elsewhere. In the row-3 bench the other 27 comparators are an equal load,
  their clocked and hold-gated devices summed; with the whole array in its place
  (`make whole-array` on 407fb65) the trips and hysteresis at ss_cold were the same and
  the delays within 2 ps. The extraction is capacitance only, and layout-dependent
  device effects are not modelled.
- The converter benches run without mismatch. Mismatch enters the offset benches
  (30 samples) and the model (10 samples).
- The encoder runs as RTL through d_cosim in every converter bench. Its gate-level
  netlist and its parasitics enter only the flow's timing and power.
- The process corners sf and fs, supply and reference bounce, the substrate and the
  package were not simulated. The references are ideal sources behind 10 ohm.
- Comparator noise enters the model only, as an estimate. The transistor benches are
  noiseless.
- The converter benches' steps were not checked against 5 ps, because ngspice stops with
  "timestep too small" at 5 ps and at 10 ps. At 20 ps the ramp and the sine give the same
  codes at every corner, and the kickback bench reads the same at 10 ps as at its 20 ps
  at tt. The wake reads 139 ns at 20 ps against 179 ns: VIN sits on tap 24, and its final
  code flips from 24 to 23 (design notes).
- The encoder's leakage is taken at 100 C and 1.95 V, the kit's hottest fast Liberty,
  not at 85 C and 1.98 V.

# Pentac datasheet

Pentac is a 5-bit, 100 MS/s flash ADC for SKY130 at 1.8 V, for the receive channel of a
wearable ultrasound bladder monitor after the time-gain amplifier. A res_high_po ladder
between VREFN and VREFP sets 31 taps, each compared with VIN by a sampled StrongARM
latch and an SR latch. Taps 1 to 12 use PMOS-tail latches and taps 13 to 31 NMOS-tail
latches. A SystemVerilog encoder removes single bubbles and registers the binary code.
EN powers the converter down between pulse lines: the ladder opens, every latch is held
in reset and the encoder is cleared.

Every figure below is from the clean-clone CI run of commit e30e7e5 (`.ci/run`, which
runs `signoff run` on `signoff/pentac.toml` and on the three drawn cells'
configurations), unless a line names another run. The later commits change comments and
documents only. Limits are the specification's.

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
| 2, NMOS-tail offset sigma (30 samples, taps 13 and 31) | 6 mV | 5.84 mV | ss_cold, tap 31 | schematic | met |
| 2, PMOS-tail offset sigma (30 samples, taps 1 and 12) | 6 mV | 6.19 mV | tt, tap 1 | schematic | missed |
| 3, clock to SR output at 2 mV, NMOS tail | 2.5 ns | 2.38 ns at tap 13, 2.46 ns at tap 31 | ss_cold | extracted, drawn tap 13 (slice) and tap 31 | met |
| 3, clock to SR output at 2 mV, PMOS tail | 2.5 ns | 2.37 ns at tap 1, 2.39 ns at tap 12 | ss_cold | extracted, drawn tap 1 and tap 12 (slice) | met |
| 4, wake-up to within 1 LSB, DC at 3/4 scale | 200 ns (stretch 100 ns) | 149 ns | ss_cold | schematic | met, stretch missed |
| 5, average power during the ramp | 2.2 mW | 2.173 mW | tt | schematic and flow | met |
| 6, powered-down current | 5 uA | 2.457 uA | ff_hot, encoder at ff_100C_1v95 | schematic and Liberty | met |
| 7, model ENOB, 5 MHz at -0.5 dBFS (10 samples) | 4.5 bits (stretch 4.8) | 4.591 bits worst | ss_cold | model | met, stretch missed |
| model against the transistor ramp | 0.3 LSB | 0.115 LSB | tt | model and schematic | met |
| crossover overdrive, least of both pairs | 0 mV | 45 mV | ss_cold | schematic | met |
| worst code error on a 64-sample sine | 1 LSB | 1 LSB | every corner | schematic | met |
| encoder bench failures, unknown bits after reset | 0, 0 | 0, 0 | RTL in Icarus | RTL | met |
| encoder flow, route violations | 0 | 0 | stock OpenROAD flow | routed | met |
| encoder flow, worst setup slack with 5 % derate | 0 ns | 2.915 ns | slow Liberty (ss_n40C_1v60) | routed | met |
| encoder flow, worst hold slack with 5 % derate | 0 ns | 0.233 ns | fast Liberty (ff_n40C_1v95) | routed | met |

Row 2 misses at tap 1 at tt. The 8 um tail that gives the tap-1 comparator its decision
time for row 3 lowers its latch's gain, and no size tried met both rows there. The
crossover overdrive fell from 92 mV to 45 mV with the wide 24/0.3 NMOS pair at tap 13,
which draws more tail current. The project's own kick rows (peak over the first 0.3 ns of
evaluation, 0.1 LSB) miss at tap 31. Each stands in `signoff/pending` with its attempts.

## Drawn comparators

Each drawn comparator is timed, and its trip and hysteresis are found, on its
extraction without mismatch (slice_delay). The trip is read against the comparator's own
tap node at the sampling instant, after two high and after two low decisions; the
hysteresis is the first less the second, and the trip the centre of that band.

| Comparator | Decision at 2 mV, ss_cold | Trip, tt / ss_cold | Hysteresis, tt / ss_cold |
|---|---|---|---|
| tap 1, PMOS tail (range-end cell) | 2.37 ns | -3.7 / -3.1 mV | -0.3 / -1.1 mV |
| tap 12, PMOS tail (slice) | 2.39 ns | -0.85 / -0.5 mV | 0 / -0.3 mV |
| tap 13, NMOS tail (slice) | 2.38 ns | -0.15 / 0.05 mV | 0 / -0.2 mV |
| tap 31, NMOS tail (range-end cell) | 2.46 ns | -0.15 / -2.25 mV | 0.4 / 0.4 mV |

The limits are the project's: 2 mV on the trip and 1 mV on the hysteresis. The tap-1 and
tap-31 trips and the tap-1 hysteresis at ss_cold miss them. Every mirrored net pair
(OUTM and OUTP, DM and DP, Q and QB, the holds) sees each neighbour within about 0.13 fF
(`make couplings`), and at the range ends the latch's gain of 1 to 2 refers that to the
input nearly whole.

## Timing

| Parameter | Value | Corner, run |
|---|---|---|
| Latency | 2 CLK cycles from the sampling edge to DOUT | every corner |
| Aperture delay, CLK rising to the effective sampling instant, read from each comparator's held input | 2.21 ns (ff_hot), 2.94 ns (tt), 3.84 ns (ss_cold) | sine bench |
| Aperture spread between the earliest and the latest comparator | 0.75 ns (ff_hot), 0.81 ns (tt), 0.75 ns (ss_cold) | sine bench |
| Wake-up, EN rising to a code within 1 LSB after 1 us dark, EN in a CLK-high or CLK-low phase | 149 ns, 154 ns | ss_cold, wake bench |

The aperture delay is the same for every code to within its spread, so it delays the
sampled waveform and does not distort it. The first code after EN rises may be lost,
because EN clears the encoder asynchronously to CKD. That code falls inside the wake-up
time.

## Power

| Share | tt, converting at 100 MHz | ff_hot, powered down |
|---|---|---|
| VDDA | 1.883 mW | 1.665 uA |
| VDDD (thermometer buffers) | 0.003 mW | 0.004 uA |
| VREFP | 0.225 mW | 0.002 uA |
| VREFN | -0.028 mW (taken in) | 0.0001 uA |
| Encoder, from the flow | 0.090 mW | 0.786 uA |
| Total | 2.173 mW | 2.457 uA |

The encoder's power comes from the flow's power report on the routed encoder at
sky130_fd_sc_hd__tt_025C_1v80 and 100 MHz, with the thermometer activity of the ramp's own
codes. Its leakage comes from the kit's sky130_fd_sc_hd__ff_100C_1v95 Liberty for every
instance of the final layout. That corner is 100 C and 1.95 V, hotter than the 85 C corner;
it is the hottest fast corner of the kit's Liberty. With CLK stopped high the core draws
1.644 uA, against 1.671 uA with CLK running (sleep bench, ff_hot). The average starts
1.1 us after EN falls, once the ladder has floated to VREFP (0.010 uA of VREFP drift
across the window).

## Model

`pentac/model.py` converts a coherent sine with per-comparator trip points, ladder tap
errors, the kick as a signal-dependent shift of each trip point, each hold's lag behind
VIN, and comparator noise as an input-referred sigma. Quantisation and bubble
correction follow the RTL. Its parameters come from block benches run at the same
corner and mismatch sample (`bench/model_blocks.py`).

| Figure | Value | Corner, samples |
|---|---|---|
| ENOB, 4096 samples of a 5.0049 MHz sine at -0.5 dBFS | 4.591 to 4.668 bits | ss_cold, 10 fixed-seed samples |
| Comparator noise, input-referred (an estimate from .noise) | 0.24 mV | ss_cold |
| Worst transition level against the transistor ramp | 0.115 LSB | tt |

The comparator noise is an estimate from `.noise` on the extracted slice's latches at
the start of evaluation, weighted by the integration window, plus the sampled 2kT/C of the
two holds. The model's hold lags spread over 1.7 ns at ss_cold, against the 0.78 ns of
aperture spread that the sine bench reads on transistors. The two are taken differently
and were not reconciled, so the model may understate ENOB. The planted ladder fault (one
unit of twice the length between taps 30 and 31) brings ENOB to 4.30 to 4.61 bits over
the 10 samples at ss_cold, eight of them under the specification's 4.5 bits. The model's
trip points still come from schematic comparators, without the drawn comparators'
systematic trip and hysteresis.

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
`make headroom-sweep` run in the same checkout.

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
  and estimates elsewhere. The extraction is capacitance only, and layout-dependent
  device effects are not modelled.
- The converter benches run without mismatch. Mismatch enters the offset benches
  (30 samples) and the model (10 samples).
- The encoder runs as RTL through d_cosim in every converter bench. Its gate-level
  netlist and its parasitics enter only the flow's timing and power.
- The process corners sf and fs, supply and reference bounce, the substrate and the
  package were not simulated. The references are ideal sources behind 10 ohm.
- Comparator noise enters the model only, as an estimate. The transistor benches are
  noiseless.
- The encoder's leakage is taken at 100 C and 1.95 V, the kit's hottest fast Liberty,
  not at 85 C and 1.98 V.

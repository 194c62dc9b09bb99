# Carry report: from the 45 nm, 1 V flash ADC to Pentac on SKY130

Pentac keeps the architecture of the design report "6-Bit Flash ADC" (a 45 nm CMOS, 1 V
design): a resistor ladder, one dynamic StrongARM latch per tap followed by an SR latch,
and split tails, with PMOS-tail latches on the low references and NMOS-tail latches on
the high ones (section II.B). Everything around that split changed in the carry to
SKY130 at 1.8 V. This note says what changed and why. Figures are from the clean-clone
CI run named in the README's results, unless a line names another run.

## Resolution and rate

| | 45 nm design | Pentac |
|---|---|---|
| Resolution | 6 bits, 63 comparators | 5 bits, 31 comparators |
| Rate | 500 MS/s | 100 MS/s |
| Supply | 1 V | 1.8 V |
| Input range | 0 V to 1 V, rail to rail | 0.2 V to 1.6 V (VREFN to VREFP) |
| LSB | 15.6 mV | 43.75 mV |
| Corners | typical only (section III) | tt, ss at 1.62 V and -20 C, ff at 1.98 V and 85 C, with mismatch |

- We dropped one bit because SKY130's input pairs cannot hold offset within a 6-bit LSB.
  From the kit's mismatch constants (5.456 mV um for nfet_01v8_lvt, 10.89 mV um for
  pfet_01v8_lvt per device), a pair of about 3.75 um2 (NMOS) or 12 um2 (PMOS) gives 4 to
  4.4 mV sigma. That is 0.1 LSB at 5 bits and would be 0.2 LSB at 6 bits over a 1.4 V
  range, before the latch's own share. Measured, the worst sigma is 4.38 mV (NMOS tail,
  tap 31, ss_cold) and 3.81 mV (PMOS tail, tap 1, tt), over 30 fixed-seed samples.
- The rate is 100 MS/s, which the application needs. A decision at 2 mV at slow, 1.62 V
  and -20 C takes 2.1 to 3.0 ns on SKY130 (slice_delay), against the 1.07 ns worst
  latency that the 45 nm design reports at typical (section III).
- The range stops 0.2 V short of each rail. Both tail types then keep gate overdrive at
  the crossover at the slow, cold corner, and the references are the board's.

## Ladder

The 45 nm design uses 63 units of 30 ohm (1.89 kohm, 529 uW at 1 V) and relies on the
low resistance to settle the kick (section II.A).

- Pentac's ladder is 32 units of res_high_po, about 12.1 kohm in all, between 0.2 V and
  1.6 V, with a 1 pF MIM capacitor on every tap.
- The kick no longer sets the ladder. The sampling front end (below) keeps the pairs'
  charge off the taps during the decision, so the ladder rose from the first cut's
  2.1 kohm to 12.1 kohm, about 0.16 mW at tt. That pays for the clock generator's sampling
  phases and the drawn wiring of the comparators within the power row.
- An nfet_01v8 switch at the VREFN end opens the ladder while EN is low. The tap
  capacitors then settle the ladder after EN rises, and the ladder's R x C sets most of
  the wake-up time: at ss_cold the first code within 1 LSB is sampled 179 ns after EN in
  a run that settles to code 24 (144 ns in one that settles to 23), and DOUT shows it two
  CLK cycles later.

## Tail devices and the crossover

The 45 nm design switches from PMOS-tail to NMOS-tail latches at 0.5 V, half its 1 V
supply, from the headroom equations of section II.B.

- At 1.8 V, standard pfet_01v8 has a threshold of 1.14 V at ss and -20 C, so a PMOS-tail
  latch with standard devices dies above about 0.35 V. The PMOS pairs near the crossover
  are therefore pfet_01v8_lvt (0.67 V there), and so are the NMOS pairs (nfet_01v8_lvt).
- The pair's threshold is graded with the tap as well as its W/L. At the range ends an lvt
  pair runs with most of the supply as overdrive, integrates with a gain of 1 to 2 and
  passes the latch devices' mismatch and the drawn couplings to the input nearly whole.
  There the pairs are standard Vt, in latch cells of their own: pfet_01v8 24/0.5 at taps 1
  and 2, nfet_01v8 from tap 19 to 31. The 45 nm design has one threshold for every pair.
  The PMOS boundary is set by speed (a pfet_01v8 pair needs 2.53 ns at tap 3 at ss_cold),
  the NMOS one by the overdrive left at tap 19.
- The crossover sits between tap 12 (0.725 V) and tap 13 (0.769 V). The headroom bench
  reads the least gate overdrive of both pairs at the instant of peak channel current,
  45 mV at ss_cold with the wide 24/0.3 NMOS pair at tap 13, and the sweep over every tap
  pair (`make headroom-sweep`) reads no less at tt, ss_cold and ff_hot.
- The PMOS pair is graded with the tap at a constant 12 um2 of gate (24/0.5 standard Vt
  at taps 1 and 2, lvt 8/1.5 at taps 3 and 4, 12/1.0 at 5 to 8, 24/0.5 at 9 to 12),
  because near the low end a wide lvt pair acts as a closed switch and leaves the decision
  to the cross-coupled devices. The PMOS cross-coupled
  pair is pfet_01v8_lvt so that it turns on while the pair still integrates.
- Tails are sized for about 50 mV of drop. The PMOS tail is pfet_01v8_hvt, which leaks
  less while dark.

## Kick

The 45 nm design accepts the kick and lets the 30 ohm ladder settle it within the
cycle (section III, its ladder output figure). On SKY130 the pairs take 6 to 20 fC as
their tails fire, and with 19 NMOS-tail latches pulling one way and 12 PMOS-tail latches
the other, VIN and the taps moved by 2 to 4 LSB in our first cut.

- Every latch input, on the VIN side and the tap side alike, sits behind an lvt
  transmission gate and a 0.2 pF MIM hold capacitor. The gates open about 0.3 ns before
  the tails fire and close after they turn off, so the charge comes from the holds.
- Each gate is sized per tap for the same on-resistance at its own voltage, so every
  comparator samples VIN at about the same instant (0.76 to 0.83 ns of spread,
  sine bench). The aperture delay, 2.2 to 3.9 ns, is the same for every code to within
  that spread.
- A 4 pF MIM on VIN stiffens the node that all 31 VIN-side gates open onto.
- Clocked dummy devices, tried first, switched too fast to follow the pair's charge and
  cost 0.6 mW, so they were removed. RC isolation was simulated on the array and kicked
  VIN by 0.9 to 1.3 LSB.
- The kick rows of our own (peak over the first 0.3 ns under 0.1 LSB) are still open at
  tap 31. The specification's rows (32 codes, DNL within 0.5 LSB, 1 LSB sine error)
  are met at every corner.

## Power gating

The 45 nm design has no enable. Pentac must go dark between pulse lines.

- EN opens the ladder switch at once, and reaches the clock gate through a latch that is
  transparent while CLK is low, so no clock pulse is cut short. While EN is low CK stays
  low and CKB high, every latch is held in reset, the sampling switches are closed
  (SMP high), CKD stops and the encoder registers are cleared.
- Every pull-up that is off while dark is pfet_01v8_hvt, and CLK drives only the
  enable latch and one gate input. The core draws 1.68 uA at ff_hot with CLK running.

## Encoder

The 45 nm design encodes with a folding tree of 2:1 multiplexers (section II.C), which
has no bubble correction and passes a metastable thermometer bit to several output
bits.

- Pentac's encoder is synthesisable SystemVerilog on sky130_fd_sc_hd. Each thermometer
  bit is replaced by the majority of itself and its two neighbours, which removes single
  bubbles.
- The corrected code is encoded to Gray code and registered, so an undecided
  thermometer bit can move the code only between k - 1 and k. The Gray code is then
  converted to binary and registered as DOUT, two cycles after the sample.
- It goes through the kit's stock OpenROAD flow, and runs as RTL through d_cosim in
  every converter bench.
- The flow routes the encoder with no violation and times it on the routed design at
  the slow and the fast Liberty with a 5 % derate: 2.915 ns of setup slack and 0.233 ns
  of hold slack at 100 MHz. The thermometer inputs are constrained from the slice's own
  decision times, because the latch that drives each bit is an analog block with no
  Liberty.
- The encoder adds 0.090 mW to the core's 2.045 mW at tt (the flow's power report, with
  the ramp's thermometer activity), and 0.786 uA of leakage while dark at the kit's
  hottest fast Liberty.

## Model

The 45 nm design reports figures at the typical corner from transistor simulation alone
(section III), with no behavioural model.

- Pentac's ENOB row is judged on a Python model, because a 4096-sample sine at every
  mismatch sample is too long for transistor simulation in CI. The model takes its
  parameters from block benches run at the same corner and sample: the 31 comparators'
  trip points, the ladder's taps, each hold's lag behind VIN, the kick memory and the
  comparator noise (an estimate from .noise) of the extracted slice.
- It gives 4.587 to 4.666 bits over 10 samples at ss_cold, against 4.5 bits in the
  specification and 4.843 bits for an ideal 5-bit quantiser on the same sine. The
  stretch goal of 4.8 bits is missed. The model, run again on the parameters of that
  run's worst sample (sample 9) with one error removed at a time, gives 4.678 bits
  without the comparator offsets (4.8 mV sigma in that sample), 4.685 bits with every
  hold's lag set to the mean, 4.605 bits with ideal taps, 4.606 bits without the kick
  and 4.589 bits without noise.
- The model's hold lags spread over 1.7 ns at ss_cold, against 0.78 ns of aperture spread
  that the sine bench reads on transistors at the same corner. The two are taken
  differently (ramps of 3 and 6 LSB a cycle against a 4.69 MHz sine) and were not
  reconciled, so the lag's share of the lost ENOB may be overstated.
- Its transition levels agree with a 128-cycle transistor ramp at tt within 0.139 LSB.

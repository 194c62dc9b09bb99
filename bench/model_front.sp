ladder taps and per-tap tracking lag under the core's VIN network
@HEADER@
@NETLIST@

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
VREFP_SRC vrefp_src 0 {vrefp}
VREFN_SRC vrefn_src 0 {vrefn}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10

* CLOCK AND ENABLE
* EN is high from the start, so the operating point already holds a settled ladder.
* CLK rises at 5 ns and every 10 ns after.
* (the clock generator lines come from model_blocks.clock_generator)
@CLOCK@
XLADDER vrefp vrefn ena @TAPNODES@ 0 pentac_ladder

* PARKED LATCHES
* Every tail is held off, so the holds see the switches and the pairs' reset-state gate
* load but no regeneration kick, which the kick fraction carries. CK and CKB keep the
* core's wire and an estimate of the tails' gate load (about 9 fF a tail).
VPARKN park_n 0 0
VPARKP park_p 0 {vdd}
* (the clock wire squares come from model_blocks.clock_wires)
@CLOCKWIRES@

* INPUT
* A ramp at the slope given by the parameter, from 4 LSB under the range to 4 LSB over
* it, so that the end taps also have held levels on both sides. It starts at 7 ns, just
* after the first sampling instant. At ss_cold its top lies
* about 0.16 V over VDDA, where the switches' junctions pass no noticeable current.
.param slope=@SLOPE@
.param ramp_start=@START@ ramp_end=@END@
VSRC vsrc 0 pwl(0 {ramp_start} 7n {ramp_start} {7n+(ramp_end-ramp_start)/slope} {ramp_end} 1 {ramp_end})
RVIN vsrc vin 100
XCVIN1 vin 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCVIN2 vin 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMPARATORS
@COMPARATORS@

.tran 50p @STOP@
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsrc ck smp vdda @SAVES@
run
wrdata @OUTPUT@ vsrc ck smp @SAVES@
.endc
.end

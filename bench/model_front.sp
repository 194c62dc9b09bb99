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
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VEN en_src 0 {vdd}
XCLKDRV1 clk_src 0 0 vbench vbench clk_b sky130_fd_sc_hd__inv_2
XCLKDRV2 clk_b 0 0 vbench vbench clk sky130_fd_sc_hd__inv_4
XENDRV1 en_src 0 0 vbench vbench en_b sky130_fd_sc_hd__inv_2
XENDRV2 en_b 0 0 vbench vbench en sky130_fd_sc_hd__inv_2
XCLOCK clk en ck ckb ckd ena smp smpb vdda 0 pentac_clkgen
* The enable latch is bistable at the operating point, so it is started in its set state.
.nodeset v(xclock.enabled)=@VDD@
XLADDER vrefp vrefn ena @TAPNODES@ 0 pentac_ladder

* PARKED LATCHES
* Every tail is held off, so the holds see the switches and the pairs' reset-state gate
* load but no regeneration kick, which the kick fraction carries. CK and CKB keep the
* core's wire and an estimate of the tails' gate load (about 9 fF a tail).
VPARKN park_n 0 0
VPARKP park_p 0 {vdd}
XCWCK ck 0 sky130_fd_pr__cap_mim_m3_1 w=@CKSIDE@ l=@CKSIDE@
XCWCKB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=@CKBSIDE@ l=@CKBSIDE@
XCWCKD ckd 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
XCWSMP smp 0 sky130_fd_pr__cap_mim_m3_1 w=@SMPSIDE@ l=@SMPSIDE@
XCWSMPB smpb 0 sky130_fd_pr__cap_mim_m3_1 w=@SMPSIDE@ l=@SMPSIDE@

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

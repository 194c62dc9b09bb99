clock to SR output, trip point and hysteresis of the drawn comparators at taps 1, 12, 13 and 31
.param range_end=0
.param lsb={(vrefp-vrefn)/32}
.param ntap={range_end > 0.5 ? 31 : 13}
.param ptap={range_end > 0.5 ? 12 : 1}
.csparam search_ntap={ntap}
.csparam search_ptap={ptap}
.csparam search_lsb={lsb}
.csparam search_vrefn={vrefn}

* INPUT LEVELS
* VIN is level+v1 in the first evaluation, level+v2 in the second, and so on; level is the
* measured comparator's own tap node at the sampling instant.
.param level={vrefn+ntap*lsb}
.param v1=0 v2=0 v3=0 v4=0 v5=0 v6=0

* SUPPLY, CLOCK AND ENABLE
* The drawn comparators sit in the core in place of their schematic ones. The core's clock
* generator drives them under the load of the rest of the array and the core's wire
* estimates, and Q and QB carry the core's thermometer buffer and wire squares. CLK and EN
* come through kit inverters. CLK first rises at 0.1 ns and EN is high from the start, so the
* ladder starts settled. The clock generator delays CK by up to 1.7 ns (ss_cold), so each
* evaluation ends by 6.8 ns after its CLK edge.
VDD vdda 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0.1n 100p 100p 4.9n 10n)
VEN en_src 0 {vdd}
XCLKDRV1 clk_src 0 0 vdda vdda clk_b sky130_fd_sc_hd__inv_2
XCLKDRV2 clk_b 0 0 vdda vdda clk sky130_fd_sc_hd__inv_4
XENDRV1 en_src 0 0 vdda vdda en_b sky130_fd_sc_hd__inv_2
XENDRV2 en_b 0 0 vdda vdda en sky130_fd_sc_hd__inv_2
* The enable latch is bistable at the operating point, so it is started in its set state.
.nodeset v(xcore.xclock.enabled)={vdd}

* INPUT
* Each level is set 6.5 ns after a CLK edge, once the evaluation is over, and tracked from the
* moment the switches close until they open for the next one. The rest of the array takes the
* same levels through 100 ohm of its own, and the core's 4 pF stays on that side, so the history
* that the input network keeps (the kickback bench's held error) does not enter the searches.
VIN vins 0 pwl(0 {level+v1} 6.5n {level+v1} 6.6n {level+v2} 16.5n {level+v2} 16.6n {level+v3}
+ 26.5n {level+v3} 26.6n {level+v4} 36.5n {level+v4} 36.6n {level+v5} 46.5n {level+v5} 46.6n {level+v6})
RIN vins vin 100

* LADDER ENDS
* Every drawn comparator sits at its own tap, between two ladder units fed from 10 ohm sources.
.include $ROOT/spice/pentac_sizes.spice
V0 t0s 0 {vrefn}
R0 t0s tap0 10
V2 t2s 0 {vrefn+2*lsb}
R2 t2s tap2 10
V11 t11s 0 {vrefn+11*lsb}
R11 t11s tap11 10
V13 t13s 0 {vrefn+13*lsb}
R13 t13s tap13 10
V30 t30s 0 {vrefn+30*lsb}
R30 t30s tap30 10
V32 t32s 0 {vrefp}
R32 t32s tap32 10

* CROSSOVER SLICE
XSLICE vin ck ckb smp smpb tap11 tap12 tap13 q12 qb12 q13 qb13 vdda 0 pentac_slice

* TAP 1 COMPARATOR
XR1 tap0 tap1 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XR2 tap1 tap2 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XC1 tap1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCMP1 vin tap1 ckb smp smpb q1 qb1 vdda 0 pentac_cmp_tap1

* TAP 31 COMPARATOR
XR31 tap30 tap31 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XR32 tap31 tap32 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XC31 tap31 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCMP31 vin tap31 ck smp smpb q31 qb31 vdda 0 pentac_cmp_tap31

* CORE AROUND THE DRAWN COMPARATORS
* Ladder, clock generator, the drawn taps' thermometer buffers and the core's wire estimates.
* The other 27 comparators are an equal load typed out by spice/gen_core.py, their clocked and
* hold-gated devices summed, at a fifth of the whole array's simulation time.
RINA vins vina 100
VREFP vrefps 0 {vrefp}
RREFP vrefps vrefp 10
VREFN vrefns 0 {vrefn}
RREFN vrefns vrefn 10
.include $ROOT/bench/core_open.inc
XCORE vina vrefp vrefn clk en ck ckb smp smpb q1 qb1 q12 qb12 q13 qb13 q31 qb31 vdda 0 vdda 0 pentac_core_open

* TIME STEP
* Every run, searches and timed decisions alike, is held to max_step_ps internally, with a
* coarse print step. The latch's trip moves with the step, so make step-check compares it
* against 5 ps at tt, ss_cold and ff_hot. The searches run search_steps bisections.
.param max_step_ps=20
.param search_steps=7
.csparam search_runs={search_steps}
.tran 200p 60n 0 {max_step_ps*1e-12}
.control
set num_threads=1
save vdda ck ckb smp tap1 tap12 tap13 tap31 q1 qb1 q12 qb12 q13 qb13 q31 qb31

.include $ROOT/bench/decision_search.inc
.endc
.end

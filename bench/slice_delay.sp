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

* SUPPLY AND CLOCKS
.param t_edge=1n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* INPUT
* Each level is set 5.5 ns after an edge, once the switches have closed again, and tracked
* for 4.2 ns before they open.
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

* OUTPUT LOADS
XB1 q1 0 0 vdda vdda q1buf sky130_fd_sc_hd__buf_2
XB2 qb1 0 0 vdda vdda qb1buf sky130_fd_sc_hd__buf_2
XB3 q12 0 0 vdda vdda q12buf sky130_fd_sc_hd__buf_2
XB4 qb12 0 0 vdda vdda qb12buf sky130_fd_sc_hd__buf_2
XB5 q13 0 0 vdda vdda q13buf sky130_fd_sc_hd__buf_2
XB6 qb13 0 0 vdda vdda qb13buf sky130_fd_sc_hd__buf_2
XB7 q31 0 0 vdda vdda q31buf sky130_fd_sc_hd__buf_2
XB8 qb31 0 0 vdda vdda qb31buf sky130_fd_sc_hd__buf_2

* TIME STEP
* Every run, searches and timed decisions alike, is held to max_step_ps internally, with a
* coarse print step. The latch's trip moves with the step, so make step-check compares it
* against 5 ps at tt, ss_cold and ff_hot. The searches run search_steps bisections.
.param max_step_ps=20
.param search_steps=10
.csparam search_runs={search_steps}
.tran 200p 60n 0 {max_step_ps*1e-12}
.control
set num_threads=1
save vdda ck ckb tap1 tap12 tap13 tap31 q1 qb1 q12 qb12 q13 qb13 q31 qb31

.include $ROOT/bench/decision_search.inc
.endc
.end

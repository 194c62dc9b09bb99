clock to SR output of the schematic comparators at the innermost standard-Vt tap of each tail
.include $ROOT/spice/pentac_sizes.spice
.param lsb={(vrefp-vrefn)/32}
.param ntap={svt_inner_ntail}
.param ptap={svt_inner_ptail}
.csparam search_ntap={ntap}
.csparam search_ptap={ptap}
.csparam search_lsb={lsb}
.csparam search_vrefn={vrefn}

* INPUT LEVELS
* As in the slice_delay bench, level is the timed comparator's own tap node.
.param level={vrefn+ntap*lsb}
.param v1=0 v2=0 v3=0 v4=0 v5=0 v6=0

* SUPPLY AND CLOCKS
.param t_edge=1n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* INPUT
VIN vins 0 pwl(0 {level+v1} 6.5n {level+v1} 6.6n {level+v2} 16.5n {level+v2} 16.6n {level+v3}
+ 26.5n {level+v3} 26.6n {level+v4} 36.5n {level+v4} 36.6n {level+v5} 46.5n {level+v5} 46.6n {level+v6})
RIN vins vin 100

* PMOS-TAIL COMPARATOR
* Node names carry the tap that spice/sizes.py makes the innermost standard-Vt one (2 and
* 19); the search reads the nodes by the tap number, so a stale name stops the run.
VPL tpls 0 {vrefn+(ptap-1)*lsb}
RPL tpls tapl 10
VPH tphs 0 {vrefn+(ptap+1)*lsb}
RPH tphs taph 10
XRPL tapl tap2 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XRPH tap2 taph 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XCP tap2 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCMPP vin tap2 ckb smp smpb q2 qb2 vdda 0 pentac_cmp_ptail_svt wsn={switch_nmos(ptap)} wsp={switch_pmos(ptap)}
+ wpair={pair_w(ptap)} lpair={pair_l(ptap)} wcross={cross_w(ptap)} lcross={cross_l(ptap)} wtail={tail_w(ptap)}

* NMOS-TAIL COMPARATOR
VNL tnls 0 {vrefn+(ntap-1)*lsb}
RNL tnls tapnl 10
VNH tnhs 0 {vrefn+(ntap+1)*lsb}
RNH tnhs tapnh 10
XRNL tapnl tap19 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XRNH tap19 tapnh 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XCN tap19 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCMPN vin tap19 ck smp smpb q19 qb19 vdda 0 pentac_cmp_ntail_svt wsn={switch_nmos(ntap)} wsp={switch_pmos(ntap)}
+ wpair={pair_w(ntap)} lpair={pair_l(ntap)} wcross={cross_w(ntap)} lcross={cross_l(ntap)} wtail={tail_w(ntap)}

* OUTPUT LOADS
XB1 q2 0 0 vdda vdda q2buf sky130_fd_sc_hd__buf_2
XB2 qb2 0 0 vdda vdda qb2buf sky130_fd_sc_hd__buf_2
XB3 q19 0 0 vdda vdda q19buf sky130_fd_sc_hd__buf_2
XB4 qb19 0 0 vdda vdda qb19buf sky130_fd_sc_hd__buf_2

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
save vdda ck ckb smp tap2 tap19 q2 qb2 q19 qb19

.include $ROOT/bench/decision_search.inc
.endc
.end

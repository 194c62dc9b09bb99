held-input memory of the extracted slice under VIN steps
@HEADER@
@NETLIST@

* SUPPLIES AND REFERENCES
VDDA vdda 0 {vdd}
VBENCH vbench 0 {vdd}
.param lsb={(vrefp-vrefn)/32}
VT11 t11s 0 {vrefn+11*lsb}
R11 t11s tap11 10
VT13 t13s 0 {vrefn+13*lsb}
R13 t13s tap13 10

* CLOCK AND ENABLE
* As in the core, from the clock generator. CLK rises at 5 ns and every 10 ns after.
* (the clock generator lines come from model_blocks.clock_generator)
@CLOCK@

* CLOCK LOADS
* The core's wire, and an estimate of the gate load of the 29 tails that are not in the slice
* (the clock wire squares come from model_blocks.clock_wires)
@CLOCKWIRES@

* INPUT
* Between taps 12 and 13, then 4 LSB over, back, 4 LSB under and back, one level a
* sample. Each step comes 3 ns after CLK rises, after the switches have opened.
.param mid={vrefn+12.5*lsb} step={4*lsb}
VSRC vsrc 0 pwl(0 {mid} 8n {mid} 8.1n {mid+step} 18n {mid+step} 18.1n {mid}
+ 28n {mid} 28.1n {mid-step} 38n {mid-step} 38.1n {mid})
RVIN vsrc vin 100
XCVIN1 vin 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCVIN2 vin 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* SLICE AND LOAD
XSLICE vin ck ckb smp smpb tap11 tap12 tap13 q12 qb12 q13 qb13 vdda 0 pentac_slice
XB1 q12 0 0 vdda vdda q12buf sky130_fd_sc_hd__buf_2
XB2 qb12 0 0 vdda vdda qb12buf sky130_fd_sc_hd__buf_2
XB3 q13 0 0 vdda vdda q13buf sky130_fd_sc_hd__buf_2
XB4 qb13 0 0 vdda vdda qb13buf sky130_fd_sc_hd__buf_2

* OTHER HOLDS ON VIN
* The VIN-side switches and holds of the other 29 comparators, with the core's sizes
@HOLDS@

.tran 20p 48n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsrc ck ckb @SAVES@
run
wrdata kick.txt vsrc ck ckb @SAVES@
.endc
.end

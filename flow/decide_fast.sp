fastest clock to SR output of the slice at full-scale overdrive
.param lsb={(vrefp-vrefn)/32}
.param t11={vrefn+11*lsb}
.param t13={vrefn+13*lsb}

* SUPPLY AND CLOCKS
VDD vdda 0 {vdd}
.param t_edge=1n
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND LADDER ENDS
* VIN swings between the ladder ends in the reset phase, so both Q outputs change at every
* edge from the second on, each with the largest overdrive the input range gives.
VIN vins 0 pwl(0 {vrefn} 7n {vrefn} 7.1n {vrefp} 17n {vrefp} 17.1n {vrefn} 27n {vrefn}
+ 27.1n {vrefp} 37n {vrefp} 37.1n {vrefn})
RIN vins vin 100
V11 t11s 0 {t11}
R11 t11s tap11 10
V13 t13s 0 {t13}
R13 t13s tap13 10

* SLICE AND LOAD
XSLICE vin ck ckb smp smpb tap11 tap12 tap13 q12 qb12 q13 qb13 vdda 0 pentac_slice
XB1 q12 0 0 vdda vdda q12buf sky130_fd_sc_hd__buf_2
XB2 qb12 0 0 vdda vdda qb12buf sky130_fd_sc_hd__buf_2
XB3 q13 0 0 vdda vdda q13buf sky130_fd_sc_hd__buf_2
XB4 qb13 0 0 vdda vdda qb13buf sky130_fd_sc_hd__buf_2

.tran 10p 50n
.control
set num_threads=1
save vdda ck ckb q12 q13
run

* EARLIEST Q CROSSING
* Tap 12 evaluates on the falling CKB edge, tap 13 on the rising CK edge. Every one of
* edges 2 to 5 must move Q, else the run prints no figure. A failed measure keeps its
* old value, so each is cleared first.
let vh = v(vdda)[0]/2
let fastest = 1
let moved = 0
foreach edge 2 3 4 5
  meas tran tck when v(ck)=$&vh rise=$edge
  meas tran tckb when v(ckb)=$&vh fall=$edge
  let stop = tck+8n
  let t13 = 0
  let t12 = 0
  meas tran t13 when v(q13)=$&vh cross=1 from=$&tck to=$&stop
  meas tran t12 when v(q12)=$&vh cross=1 from=$&tckb to=$&stop
  let d13 = t13-tck
  let d12 = t12-tckb
  let fastest = (fastest+d13-abs(fastest-d13))/2
  let fastest = (fastest+d12-abs(fastest-d12))/2
  let moved = moved+(t13 gt tck)+(t12 gt tckb)
end
if moved = 8
  let fastest_ns = fastest*1e9
  echo "t_fastest_ns = $&fastest_ns"
end
.endc
.end

decisions of the drawn slice at 20 mV from each tap
.param lsb={(vrefp-vrefn)/32}
.param t11={vrefn+11*lsb}
.param t12={vrefn+12*lsb}
.param t13={vrefn+13*lsb}
.param overdrive=0.02

* SUPPLY AND CLOCKS
VDD vdda 0 {vdd}
.param t_edge=1n
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND LADDER ENDS
* One decision a cycle: TAP12 from above and below, then TAP13 from above and below.
VIN vins 0 pwl(0 {t12-overdrive} 6n {t12-overdrive} 6.1n {t12+overdrive} 16n {t12+overdrive}
+ 16.1n {t12-overdrive} 26n {t12-overdrive} 26.1n {t13+overdrive} 36n {t13+overdrive} 36.1n {t13-overdrive})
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
save vdda q12 qb12 q13 qb13
run

* CHECKS
* Each output is read 8 ns after the edge, in the following reset phase, where the SR latch holds.
* Every cycle needs Q right and QB its complement, on both comparators.
let half = v(vdda)[0]/2
let wrong = 0
foreach cycle 1 2 3 4
  let at = $cycle*10e-9+9e-9
  meas tran a12 find v(q12) at=$&at
  meas tran b12 find v(qb12) at=$&at
  meas tran a13 find v(q13) at=$&at
  meas tran b13 find v(qb13) at=$&at
  if $cycle = 2
    let want12 = 0
  else
    let want12 = 1
  end
  if $cycle = 3
    let want13 = 1
  else
    let want13 = 0
  end
  let wrong = wrong + ((a12 gt half) ne want12) + ((b12 gt half) eq want12)
  let wrong = wrong + ((a13 gt half) ne want13) + ((b13 gt half) eq want13)
end
echo "wrong_decisions = $&wrong"
.endc
.end

clock to SR output of the slice at 2 mV overdrive
.param range_end=0
.param lsb={(vrefp-vrefn)/32}
.param vn={vrefn+(13+18*range_end)*lsb}
.param vp={vrefn+(1+11*range_end)*lsb}
.param phase=0
.param vbase=0
.param overdrive=0

* TAP DRIVE
* Phase 0 puts TAP13 (NMOS tail) at its end of range, phase 1 puts TAP12 (PMOS tail) there.
.param t13={phase > 0.5 ? vp+lsb : vn}
.param t11={phase > 0.5 ? vp-lsb : vn-2*lsb}

* SUPPLY AND CLOCKS
.param t_edge=1n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND REFERENCES
* VIN sits below the trip point in the first and third cycles and above it in the second.
VIN vins 0 pwl(0 {vbase-overdrive} 8n {vbase-overdrive} 8.1n {vbase+overdrive} 18n {vbase+overdrive} 18.1n {vbase-overdrive})
RIN vins vin 100
V11 t11s 0 {t11}
R11 t11s tap11 10
V13 t13s 0 {t13}
R13 t13s tap13 10

* LEVELS READ BY THE CONTROL BLOCK
VLEVN levn 0 {vn}
VLEVP levp 0 {vp}
VLEVE leve 0 {range_end}

* SLICE AND LOAD
XSLICE vin ck ckb smp smpb tap11 tap12 tap13 q12 qb12 q13 qb13 vdda 0 pentac_slice
XB1 q12 0 0 vdda vdda q12buf sky130_fd_sc_hd__buf_2
XB2 qb12 0 0 vdda vdda qb12buf sky130_fd_sc_hd__buf_2
XB3 q13 0 0 vdda vdda q13buf sky130_fd_sc_hd__buf_2
XB4 qb13 0 0 vdda vdda qb13buf sky130_fd_sc_hd__buf_2

* TAP 1 COMPARATOR
* The slice holds the tap-12 PMOS pair (24/0.5). Tap 1 has its own pair size (8/1.5), so the PMOS
* figure at range_end 0 comes from this comparator, built like the slice's: a tap between two
* ladder units with its 1 pF, the core's wire shares, and a buffer on each output.
V0 t0s 0 {vp-lsb}
R0 t0s tap0 10
V2 t2s 0 {vp+lsb}
R2 t2s tap2 10
XR1A tap0 tap1 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
XR1B tap0 tap1 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
XR2A tap1 tap2 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
XR2B tap1 tap2 0 sky130_fd_pr__res_high_po w=5.73 l=3.6
XC1 tap1 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
XCMP1 vin tap1 ckb smp smpb q1 qb1 vdda 0 pentac_cmp_ptail wsn=0.44 wsp=0.42 wpair=8 lpair=1.5
XCW1VIN vin 0 sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCW1TAP tap1 0 sky130_fd_pr__cap_mim_m3_1 w=1.73 l=1.73
XCW1CKB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XCW1Q q1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCW1QB qb1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XB5 q1 0 0 vdda vdda q1buf sky130_fd_sc_hd__buf_2
XB6 qb1 0 0 vdda vdda qb1buf sky130_fd_sc_hd__buf_2

.tran 10p 30n
.control
set num_threads=1
save vdda ck ckb q1 qb1 q12 qb12 q13 qb13 levn levp leve

* Phase 0 times the NMOS-tail comparator (Q13 after CK rises), phase 1 the PMOS-tail one after
* CKB falls (Q12 at range_end 1, Q1 at range_end 0). The search state is kept in shell variables
* because every run opens a new plot.
foreach phase 0 1
  if $phase = 0
    set q = q13
    set qb = qb13
    set clock = ck
    set edge = rise
  else
    set q = q12
    set qb = qb12
    set clock = ckb
    set edge = fall
  end
  alterparam phase = $phase
  alterparam overdrive = 0
  alterparam vbase = 0
  reset
  run
  let far = v(leve)[0]
  if $phase = 1 & far < 0.5
    set q = q1
    set qb = qb1
  end
  set ok = 1

  * SEARCH LIMITS
  * VIN 50 mV under the tap must give Q low, 50 mV over it Q high.
  set lo = -0.05
  set hi = 0.05
  if $phase = 0
    let level = v(levn)[0]
  else
    let level = v(levp)[0]
  end
  set level = "$&level"
  let vbase = $level+($lo)
  set vbase = "$&vbase"
  alterparam vbase = $vbase
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran qlo find v($q) at=29.5n
  if qlo > vh
    set ok = 0
  end
  let vbase = $level+($hi)
  set vbase = "$&vbase"
  alterparam vbase = $vbase
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran qhi find v($q) at=29.5n
  if qhi < vh
    set ok = 0
  end

  * TRIP POINT
  * 10 steps over 100 mV leave an interval of 0.098 mV
  repeat 10
    let mid = (($lo)+($hi))/2
    set mid = "$&mid"
    let vbase = $level+($mid)
    set vbase = "$&vbase"
    alterparam vbase = $vbase
    reset
    run
    let vh = v(vdda)[0]/2
    meas tran qmid find v($q) at=29.5n
    if qmid > vh
      set hi = $mid
    else
      set lo = $mid
    end
  end

  * DECISION AT 2 MV
  * Q rises after the second edge and falls after the third. The delay is the worse of the two,
  * to the last crossing of Q or QB; both must then sit at the right rails.
  let vbase = $level+(($lo)+($hi))/2
  set vbase = "$&vbase"
  alterparam vbase = $vbase
  alterparam overdrive = 0.002
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran tedge2 when v($clock)=$&vh $edge=2
  meas tran tedge3 when v($clock)=$&vh $edge=3
  let end2 = tedge2+8n
  let end3 = tedge3+8n
  meas tran q2 find v($q) at=$&end2
  meas tran qb2 find v($qb) at=$&end2
  meas tran q3 find v($q) at=$&end3
  meas tran qb3 find v($qb) at=$&end3
  if q2 < vh
    set ok = 0
  end
  if qb2 > vh
    set ok = 0
  end
  if q3 > vh
    set ok = 0
  end
  if qb3 < vh
    set ok = 0
  end
  * A comparator that decided wrong has no crossing to time, so the crossings are read
  * only after a right decision; a wrong one prints a word further down.
  let tlast = 0
  let tfirst = 0
  if $ok = 1
    meas tran tq2last when v($q)=$&vh cross=last from=$&tedge2 to=$&end2
    meas tran tqb2last when v($qb)=$&vh cross=last from=$&tedge2 to=$&end2
    meas tran tq3last when v($q)=$&vh cross=last from=$&tedge3 to=$&end3
    meas tran tqb3last when v($qb)=$&vh cross=last from=$&tedge3 to=$&end3
    meas tran tq2first when v($q)=$&vh cross=1 from=$&tedge2 to=$&end2
    meas tran tqb2first when v($qb)=$&vh cross=1 from=$&tedge2 to=$&end2
    meas tran tq3first when v($q)=$&vh cross=1 from=$&tedge3 to=$&end3
    meas tran tqb3first when v($qb)=$&vh cross=1 from=$&tedge3 to=$&end3

    * later of Q and QB, earlier for the first crossing, then the worse cycle
    let last2 = (tq2last+tqb2last+abs(tq2last-tqb2last))/2-tedge2
    let last3 = (tq3last+tqb3last+abs(tq3last-tqb3last))/2-tedge3
    let first2 = (tq2first+tqb2first-abs(tq2first-tqb2first))/2-tedge2
    let first3 = (tq3first+tqb3first-abs(tq3first-tqb3first))/2-tedge3
    let tlast = 1e9*(last2+last3+abs(last2-last3))/2
    let tfirst = 1e9*(first2+first3+abs(first2-first3))/2
  end
  let trip = 1000*(($lo)+($hi))/2
  if $phase = 0
    set t_ntail = "$&tlast"
    set t_ntail_first = "$&tfirst"
    set trip_ntail = "$&trip"
    set ok_ntail = $ok
  else
    set t_ptail = "$&tlast"
    set t_ptail_first = "$&tfirst"
    set trip_ptail = "$&trip"
    set ok_ptail = $ok
  end
end

* A comparator that never decided right prints a word, which fails the row.
if $ok_ntail = 1
  echo "t_ntail_ns = $t_ntail"
  echo "t_ntail_first_ns = $t_ntail_first"
else
  echo "t_ntail_ns = no_right_decision"
end
if $ok_ptail = 1
  echo "t_ptail_ns = $t_ptail"
  echo "t_ptail_first_ns = $t_ptail_first"
else
  echo "t_ptail_ns = no_right_decision"
end
echo "trip_ntail_mv = $trip_ntail"
echo "trip_ptail_mv = $trip_ptail"
.endc
.end

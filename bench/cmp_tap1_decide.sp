decisions of the drawn tap-1 comparator at 20 mV from its tap
.param lsb={(vrefp-vrefn)/32}
.param tap={vrefn+1*lsb}
.param overdrive=0.02

* SUPPLY AND CLOCKS
VDD vdda 0 {vdd}
.param t_edge=1n
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND TAP
* VIN steps between 20 mV above and below the tap, one decision a cycle. The tap is fed as in
* the ladder, through one ladder unit, and held by its 1 pF square.
VIN vins 0 pwl(0 {tap-overdrive} 6n {tap-overdrive} 6.1n {tap+overdrive} 16n {tap+overdrive}
+ 16.1n {tap-overdrive} 26n {tap-overdrive} 26.1n {tap+overdrive} 36n {tap+overdrive} 36.1n {tap-overdrive})
RIN vins vin 100
VTAP taps 0 {tap}
.include $ROOT/spice/pentac_sizes.spice
XR taps vref 0 sky130_fd_pr__res_high_po w={ladder_unit_w} l={ladder_unit_l}
XCT vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* COMPARATOR AND LOAD
XDUT vin vref ckb smp smpb q qb vdda 0 pentac_cmp_tap1
XBQ q 0 0 vdda vdda qbuf sky130_fd_sc_hd__buf_2
XBQB qb 0 0 vdda vdda qbbuf sky130_fd_sc_hd__buf_2

.tran 10p 50n
.control
set num_threads=1
save vdda q qb
run

* CHECKS
* Each output is read 8 ns after the edge, in the following reset phase, where the SR latch
* holds. Q must be high in cycles 1 and 3 (VIN above the tap) and QB its complement.
let half = v(vdda)[0]/2
let wrong = 0
foreach cycle 1 2 3 4
  let at = $cycle*10e-9+9e-9
  meas tran a find v(q) at=$&at
  meas tran b find v(qb) at=$&at
  let want = 1
  if $cycle = 2
    let want = 0
  end
  if $cycle = 4
    let want = 0
  end
  let wrong = wrong + ((a gt half) ne want) + ((b gt half) eq want)
end
echo "wrong_decisions = $&wrong"
.endc
.end

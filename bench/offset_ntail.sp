offset of the NMOS-tail comparator
.param range_end=0
.param tap={13+18*range_end}
.param vtap={vrefn+tap*(vrefp-vrefn)/32}
.param dvin=0

* SWITCHES OF THE TAP
* The sizes that spice/gen_core.py types out at taps 13 and 31
.param wsn={range_end > 0.5 ? 0.42 : 5.2}
.param wsp={range_end > 0.5 ? 2.3 : 2}

* SUPPLY AND CLOCKS
* One evaluation a run: CK rises near 0.6 ns and falls again 5 ns later.
.param t_edge=0.5n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND TAP
VIN vins 0 {vtap+dvin}
RIN vins vin 100
VTAP taps 0 {vtap}
XRTAP taps tap 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAP tap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMPARATOR AND LOAD
XDUT vin tap ck smp smpb q qb vdda 0 pentac_cmp_ntail wsn={wsn} wsp={wsp}
XBQ q 0 0 vdda vdda qbuf sky130_fd_sc_hd__buf_2
XBQB qb 0 0 vdda vdda qbbuf sky130_fd_sc_hd__buf_2

.tran 20p 7n
.control
set num_threads=1
save vdda q qb

* BISECTION
* 11 runs over +-102.4 mV leave an interval of 0.1 mV. Q and QB are read 6.3 ns after the edge,
* with the SR latch holding. A 20 ps step keeps the trip point within 0.1 mV of a 5 ps run.
* The search state is kept in shell variables because every run opens a new plot.
set lo = -0.1024
set hi = 0.1024
set seen_low = 0
set seen_high = 0
set complementary = 1
repeat 11
  let mid = (($lo)+($hi))/2
  set mid = "$&mid"
  alterparam dvin = $mid
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran qmid find v(q) at=6.9n
  meas tran qbmid find v(qb) at=6.9n
  if abs(qmid-qbmid) < vh
    set complementary = 0
  end
  if qmid > vh
    set hi = $mid
    set seen_high = 1
  else
    set lo = $mid
    set seen_low = 1
  end
end

* A search that never saw both decisions has no toggle inside the range, and prints a word.
if $seen_low = 1 & $seen_high = 1 & $complementary = 1
  let offset = 1000*(($lo)+($hi))/2
  echo "offset_mv = $&offset"
else
  echo "offset_mv = no_toggle_in_search_range"
end
.endc
.end

offset of the NMOS-tail comparator
.param range_end=0
.param tap={13+18*range_end}
.param vtap={vrefn+tap*(vrefp-vrefn)/32}
.param dvin=0

* SUPPLY AND CLOCK
VDD vdda 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
XCK1 clk 0 0 vdda vdda clkb sky130_fd_sc_hd__inv_2
XCK2 clkb 0 0 vdda vdda ck sky130_fd_sc_hd__inv_4
VCLKN clkn 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)
XCK3 clkn 0 0 vdda vdda clknb sky130_fd_sc_hd__inv_2
XCK4 clknb 0 0 vdda vdda ckb sky130_fd_sc_hd__inv_4

* INPUT AND TAP
VIN vins 0 {vtap+dvin}
RIN vins vin 100
VTAP taps 0 {vtap}
XRTAP taps tap 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAP tap 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COMPARATOR AND LOAD
XDUT vin tap ck q qb vdda 0 pentac_cmp_ntail
XBQ q 0 0 vdda vdda qbuf sky130_fd_sc_hd__buf_2
XBQB qb 0 0 vdda vdda qbbuf sky130_fd_sc_hd__buf_2

.tran 10p 30n
.control
set num_threads=1
save vdda q qb

* SEARCH LIMITS
* Q must be low at the lower limit and high at the upper one, else there is nothing to bisect.
* The search state is kept in shell variables because every run opens a new plot.
set lo = -0.1
set hi = 0.1
set toggles = 1
alterparam dvin = $lo
reset
run
let vh = v(vdda)[0]/2
meas tran qlo find v(q) at=29.5n
if qlo > vh
  set toggles = 0
end
alterparam dvin = $hi
reset
run
let vh = v(vdda)[0]/2
meas tran qhi find v(q) at=29.5n
if qhi < vh
  set toggles = 0
end

* BISECTION
* 11 steps over 200 mV leave an interval of 0.098 mV
repeat 11
  let mid = (($lo)+($hi))/2
  set mid = "$&mid"
  alterparam dvin = $mid
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran qmid find v(q) at=29.5n
  meas tran qbmid find v(qb) at=29.5n
  if abs(qmid-qbmid) < vh
    set toggles = 0
  end
  if qmid > vh
    set hi = $mid
  else
    set lo = $mid
  end
end

if $toggles = 1
  let offset = 1000*(($lo)+($hi))/2
  echo "offset_mv = $&offset"
else
  echo "offset_mv = no_toggle_in_search_range"
end
.endc
.end

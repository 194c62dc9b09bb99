offset and hysteresis of one comparator
* bench/offset.py writes dut.spice from the size table: the tap, the comparator cell of the
* tap's pair flavour with its sizes, and its clock node.
.include dut.spice
.param vtap={vrefn+tap*(vrefp-vrefn)/32}

* INPUT LEVELS
* VIN is vtap+v1 in the first evaluation, vtap+v2 in the second, and so on.
.param v1=0.02 v2=0.02 v3=0 v4=-0.02 v5=-0.02 v6=0

* SUPPLY AND CLOCKS
.param t_edge=1n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* INPUT AND TAP
* Each level is set 5.5 ns after an edge, once the switches have closed again.
VIN vins 0 pwl(0 {vtap+v1} 6.5n {vtap+v1} 6.6n {vtap+v2} 16.5n {vtap+v2} 16.6n {vtap+v3}
+ 26.5n {vtap+v3} 26.6n {vtap+v4} 36.5n {vtap+v4} 36.6n {vtap+v5} 46.5n {vtap+v5} 46.6n {vtap+v6})
RIN vins vin 100
VTAP taps 0 {vtap}
XRTAP taps tap 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAP tap 0 sky130_fd_pr__cap_mim_m3_1 w={tap_cap_side} l={tap_cap_side}

* COMPARATOR AND LOAD
XBQ q 0 0 vdda vdda qbuf sky130_fd_sc_hd__buf_2
XBQB qb 0 0 vdda vdda qbbuf sky130_fd_sc_hd__buf_2

.csparam search_runs={search_steps}
.tran 200p 60n 0 {max_step}
.control
set num_threads=1
save vdda q qb

* BISECTION
* Evaluations 1 and 2 decide high and 4 and 5 low. Evaluation 3 searches the trip after high
* decisions and evaluation 6 the trip after low ones, in the same runs: the 9 runs of
* bench/offset.py's SEARCH_STEPS over +-25.6 mV (about six sigma) leave an interval of 0.1 mV
* on each, and make step-check runs 12 to resolve its own tolerance. Q and QB are read 8 ns
* after the edge, with the SR latch holding. The trip moves with the step control, by up to
* 9 mV at a 200 ps step and tt at ngspice's default reltol, so the run takes bench/offset.py's
* MAX_STEP_PS and RELTOL, which make step-check holds to 0.1 mV of a 5 ps run. The search
* state is kept in shell variables because every run opens a new plot.
set hlo = -0.0256
set hhi = 0.0256
set llo = -0.0256
set lhi = 0.0256
set seen_high_after_high = 0
set seen_low_after_high = 0
set seen_high_after_low = 0
set seen_low_after_low = 0
set complementary = 1
let runs = search_runs
set runs = "$&runs"
repeat $runs
  let hmid = (($hlo)+($hhi))/2
  let lmid = (($llo)+($lhi))/2
  set hmid = "$&hmid"
  set lmid = "$&lmid"
  alterparam v3 = $hmid
  alterparam v6 = $lmid
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran qa find v(q) at=29n
  meas tran qba find v(qb) at=29n
  meas tran ql find v(q) at=59n
  meas tran qbl find v(qb) at=59n
  if abs(qa-qba) < vh | abs(ql-qbl) < vh
    set complementary = 0
  end
  if qa > vh
    set hhi = $hmid
    set seen_high_after_high = 1
  else
    set hlo = $hmid
    set seen_low_after_high = 1
  end
  if ql > vh
    set lhi = $lmid
    set seen_high_after_low = 1
  else
    set llo = $lmid
    set seen_low_after_low = 1
  end
end

* A search that never saw both decisions has no toggle inside the range, and prints a word.
* The offset is the centre of the band between the two trips.
let seen = $seen_high_after_high & $seen_low_after_high & $seen_high_after_low & $seen_low_after_low
if seen & $complementary = 1
  let after_high = (($hlo)+($hhi))/2
  let after_low = (($llo)+($lhi))/2
  let offset = 500*(after_high+after_low)
  let band = 1000*(after_high-after_low)
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&band"
else
  echo "offset_mv = no_toggle_in_search_range"
end
.endc
.end

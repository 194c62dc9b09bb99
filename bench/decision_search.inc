* Phase 0 times the NMOS-tail comparator at tap search_ntap, phase 1 the PMOS-tail one at
* search_ptap; the deck names their nodes tapK, qK and qbK. The search state is kept in shell
* variables because every run opens a new plot, and the searches' count is set before the
* loop, because ngspice reads a repeat count inside a loop when the loop begins. The first
* run, with VIN on the NMOS tap, reads that tap's node.
run
let lsbv = search_lsb
let vrefnv = search_vrefn
set lsbv = "$&lsbv"
let runs = search_runs
set runs = "$&runs"
set vrefnv = "$&vrefnv"
foreach phase 0 1
  if $phase = 0
    set clock = ck
    set edge = rise
    let kv = search_ntap
    set k = "$&kv"
  else
    set clock = ckb
    set edge = fall
    let kv = search_ptap
    set k = "$&kv"
    let nominal = $vrefnv+$k*$lsbv
    set nominal = "$&nominal"
    alterparam level = $nominal
    foreach n 1 2 3 4 5 6
      alterparam v$n = 0
    end
    reset
    run
  end
  set ok = 1

  * TAP NODE
  * The tap is read 0.1 ns before the switches open for the sixth evaluation, with VIN on it.
  let vh = v(vdda)[0]/2
  meas tran topen when v(smp)=$&vh fall=6
  let tread = topen-0.1n
  meas tran vtap find v(tap$k) at=$&tread
  set level = "$&vtap"
  alterparam level = $level

  * HISTORIES
  * Evaluations 1 and 2 decide high and 4 and 5 low, 20 mV from the tap. Evaluation 3 then
  * searches the trip after high decisions and evaluation 6 the trip after low ones, in the
  * same runs. Each decision is read 8 ns after its edge, while the SR latch holds.
  alterparam v1 = 0.02
  alterparam v2 = 0.02
  alterparam v4 = -0.02
  alterparam v5 = -0.02

  * TRIP POINTS
  * The deck's search_steps runs over +-6.4 mV: 7 leave an interval of 0.1 mV on each
  * search, and make step-check runs 10 to resolve its own tolerance. Each search must see
  * both decisions, so a trip outside the window prints no right decision and fails.
  set hlo = -0.0064
  set hhi = 0.0064
  set llo = -0.0064
  set lhi = 0.0064
  set seen_hh = 0
  set seen_hl = 0
  set seen_lh = 0
  set seen_ll = 0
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
    meas tran qa find v(q$k) at=29n
    meas tran qb find v(q$k) at=59n
    if qa > vh
      set hhi = $hmid
      set seen_hh = 1
    else
      set hlo = $hmid
      set seen_hl = 1
    end
    if qb > vh
      set lhi = $lmid
      set seen_lh = 1
    else
      set llo = $lmid
      set seen_ll = 1
    end
  end
  if $seen_hh = 0 | $seen_hl = 0 | $seen_lh = 0 | $seen_ll = 0
    set ok = 0
  end
  let after_high = (($hlo)+($hhi))/2
  let after_low = (($llo)+($lhi))/2
  let centre = (after_high+after_low)/2
  let band = 1000*(after_high-after_low)
  let trip = 1000*centre
  set band = "$&band"
  set trip = "$&trip"

  * DECISIONS AT 2 MV
  * From the centre of the band: two low decisions, then high in evaluation 3, high again,
  * then low in evaluation 5, so each timed decision follows two opposite ones. The delay is
  * the worse of the two, to the last crossing of Q or QB; both must then sit at the right rails.
  let down = centre-0.002
  let up = centre+0.002
  set down = "$&down"
  set up = "$&up"
  alterparam v1 = $down
  alterparam v2 = $down
  alterparam v3 = $up
  alterparam v4 = $up
  alterparam v5 = $down
  alterparam v6 = $down
  reset
  run
  let vh = v(vdda)[0]/2
  meas tran tedge3 when v($clock)=$&vh $edge=3
  meas tran tedge5 when v($clock)=$&vh $edge=5
  let end3 = tedge3+8n
  let end5 = tedge5+8n
  meas tran q3 find v(q$k) at=$&end3
  meas tran qb3 find v(qb$k) at=$&end3
  meas tran q5 find v(q$k) at=$&end5
  meas tran qb5 find v(qb$k) at=$&end5
  if q3 < vh
    set ok = 0
  end
  if qb3 > vh
    set ok = 0
  end
  if q5 > vh
    set ok = 0
  end
  if qb5 < vh
    set ok = 0
  end
  * A comparator that decided wrong has no crossing to time, so the crossings are read
  * only after a right decision; a wrong one prints a word further down.
  let tlast = 0
  let tfirst = 0
  if $ok = 1
    meas tran tq3last when v(q$k)=$&vh cross=last from=$&tedge3 to=$&end3
    meas tran tqb3last when v(qb$k)=$&vh cross=last from=$&tedge3 to=$&end3
    meas tran tq5last when v(q$k)=$&vh cross=last from=$&tedge5 to=$&end5
    meas tran tqb5last when v(qb$k)=$&vh cross=last from=$&tedge5 to=$&end5
    meas tran tq3first when v(q$k)=$&vh cross=1 from=$&tedge3 to=$&end3
    meas tran tqb3first when v(qb$k)=$&vh cross=1 from=$&tedge3 to=$&end3
    meas tran tq5first when v(q$k)=$&vh cross=1 from=$&tedge5 to=$&end5
    meas tran tqb5first when v(qb$k)=$&vh cross=1 from=$&tedge5 to=$&end5

    * later of Q and QB, earlier for the first crossing, then the worse cycle
    let last3 = (tq3last+tqb3last+abs(tq3last-tqb3last))/2-tedge3
    let last5 = (tq5last+tqb5last+abs(tq5last-tqb5last))/2-tedge5
    let first3 = (tq3first+tqb3first-abs(tq3first-tqb3first))/2-tedge3
    let first5 = (tq5first+tqb5first-abs(tq5first-tqb5first))/2-tedge5
    let tlast = 1e9*(last3+last5+abs(last3-last5))/2
    let tfirst = 1e9*(first3+first5+abs(first3-first5))/2
  end
  let tapv = 1000*$level
  set tapv = "$&tapv"
  if $phase = 0
    set t_ntail = "$&tlast"
    set t_ntail_first = "$&tfirst"
    set trip_ntail = $trip
    set band_ntail = $band
    set tap_ntail = $tapv
    set ok_ntail = $ok
    set k_ntail = $k
  else
    set t_ptail = "$&tlast"
    set t_ptail_first = "$&tfirst"
    set trip_ptail = $trip
    set band_ptail = $band
    set tap_ptail = $tapv
    set ok_ptail = $ok
    set k_ptail = $k
  end
end

* A comparator that never decided right prints a word, which fails the row.
echo "tap_ntail = $k_ntail"
echo "tap_ptail = $k_ptail"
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
echo "hysteresis_ntail_mv = $band_ntail"
echo "hysteresis_ptail_mv = $band_ptail"
echo "tap_node_ntail_mv = $tap_ntail"
echo "tap_node_ptail_mv = $tap_ptail"

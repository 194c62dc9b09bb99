trip points of the 31 comparators, one bisection for all
@HEADER@
@NETLIST@

* Each comparator has its own VIN source, tap source and clock drivers, as in the
* single-comparator offset benches, so the 31 searches run side by side in one matrix.
.subckt model_clocks vdda ck ckb smp smpb
.include @CLOCKS@
.ends model_clocks

.param t_edge=0.5n
VDD vdda 0 {vdd}

@COMPARATORS@

.tran 40p 5.4n
.control
set num_threads=1
save vdda @SAVES@

* BISECTION
* @STEPS@ runs over +-@SEARCH_MV@ mV leave 0.2 mV. Q and QB are read at the end of the run,
* 4.8 ns after the edge and just before the latch resets. The bounds of every comparator are kept
* in shell lists because every run opens a new plot.
set taps = ( @TAPS@ )
set lo = ( @LOWS@ )
set hi = ( @HIGHS@ )
set seen_low = ( @ZEROS@ )
set seen_high = ( @ZEROS@ )
set apart = ( @ONES@ )
repeat @STEPS@
  foreach k $taps
    let mid = ($lo[$k] + $hi[$k])/2
    set mid = "$&mid"
    alterparam dvin$k = $mid
  end
  reset
  run
  let vh = v(vdda)[0]/2
  let last = length(v(vdda)) - 1
  set new_lo = ( )
  set new_hi = ( )
  set new_seen_low = ( )
  set new_seen_high = ( )
  set new_apart = ( )
  foreach k $taps
    let mid = ($lo[$k] + $hi[$k])/2
    set mid = "$&mid"
    let q = v(q$k)[last]
    let qb = v(qb$k)[last]
    if abs(q - qb) < vh
      set new_apart = ( $new_apart 0 )
    else
      set new_apart = ( $new_apart $apart[$k] )
    end
    if q > vh
      set new_lo = ( $new_lo $lo[$k] )
      set new_hi = ( $new_hi $mid )
      set new_seen_low = ( $new_seen_low $seen_low[$k] )
      set new_seen_high = ( $new_seen_high 1 )
    else
      set new_lo = ( $new_lo $mid )
      set new_hi = ( $new_hi $hi[$k] )
      set new_seen_low = ( $new_seen_low 1 )
      set new_seen_high = ( $new_seen_high $seen_high[$k] )
    end
  end
  set lo = ( $new_lo )
  set hi = ( $new_hi )
  set seen_low = ( $new_seen_low )
  set seen_high = ( $new_seen_high )
  set apart = ( $new_apart )
end

* RESULTS
* One line a comparator: tap, trip less tap (V), both decisions seen, Q and QB apart in every run
foreach k $taps
  let trip = ($lo[$k] + $hi[$k])/2
  echo "trip $k $&trip $seen_low[$k] $seen_high[$k] $apart[$k]"
end
.endc
.end

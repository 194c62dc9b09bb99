trip points of the 31 comparators, one bisection for all
@HEADER@
@NETLIST@

* OPTIONS
* A tenfold gmin (1e-11 S, 18 pA at 1.8 V) lets the operating point of the 31 latches
* converge at every mismatch sample; at the default, dynamic gmin stepping failed in two of
* ten samples at ss_cold before true gmin stepping converged.
.option gmin=1e-11
* The step control is model_blocks.TRIP_MAX_STEP_PS and TRIP_RELTOL. make step-check compares
* the trips with a 5 ps run: they scatter by up to 0.61 mV at every setting tried, which stands
* on the pending list (model_trip_step).
.option reltol=@RELTOL@

* CLOCK AND ENABLE
* The core's clock generator drives all 31 comparators, as in the converter, so each
* trip point carries the edges that the core gives it. EN is high from the start.
* CLK rises at 0.1 ns.
VDD vdda 0 {vdd}
VBENCH vbench 0 {vdd}
* (the clock generator lines come from model_blocks.clock_generator)
@CLOCK@
* Wire estimates of the core; the tails' gates are the comparators' own here.
* (the clock wire squares come from model_blocks.clock_wires)
@CLOCKWIRES@
* ENA: about 160 fF, the gates of the ladder's 16 power switches (8/0.15 um each)
XCWENA ena 0 sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* COMPARATORS
* Each has its own 100 ohm VIN source and its own ideal tap behind res_high_po and 1 pF,
* so that the 31 searches run side by side in one matrix.
@COMPARATORS@

.control
set num_threads=1
save vdda ck ckb @SAVES@

* BISECTION
* @STEPS@ runs over +-@SEARCH_MV@ mV leave 0.2 mV. Q and QB are read 4.5 ns after CK rises,
* while CK is still high, which each run confirms (the clock generator's delay is 1.7 ns at
* ss_cold, so CK rises near 1.8 ns and falls after 6.6 ns). The bounds of every comparator are kept
* in shell lists because every run opens a new plot. The sources are altered in place, so
* the circuit is parsed once and keeps its mismatch draw.
set taps = ( @TAPS@ )
set lo = ( @LOWS@ )
set hi = ( @HIGHS@ )
set seen_low = ( @ZEROS@ )
set seen_high = ( @ZEROS@ )
set apart = ( @ONES@ )
set vt = ( @TAPVOLTS@ )
repeat @STEPS@
  foreach k $taps
    let vin = $vt[$k] + ($lo[$k] + $hi[$k])/2
    alter vin$k dc = $&vin
  end
  tran 100p 6.8n 0 @MAX_STEP@
  let vh = v(vdda)[0]/2
  meas tran t_ck when v(ck)=$&vh rise=1
  let t_read = t_ck + 4.5n
  let last = floor(length(time) * mean(time lt t_read) + 0.5)
  if last > length(time) - 1
    echo "error: the run ended before Q and QB were read"
  end
  if v(ck)[last] < vh
    echo "error: CK fell before Q and QB were read"
  end
  if v(ckb)[last] > vh
    echo "error: CKB rose before Q and QB were read"
  end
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

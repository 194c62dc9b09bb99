Pentac ladder, tap accuracy, settling and hold under the sampling switches

* SOURCES
VREFP_SRC vrefp_src 0 {vrefp}
VREFN_SRC vrefn_src 0 {vrefn}
RREFP vrefp_src vrefp 10
RREFN vrefn_src vrefn 10
VDD vdd 0 {vdd}

* CLK runs from the start and EN rises at 20 ns. Both sources are complements of
* the pins because each feeds a kit inverter.
VCLK clk_n 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
VEN en_n 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
XICLK clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
XIEN en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* DUT
XGEN clk en ck ckb ckd ena smp smpb vdd 0 pentac_clkgen
XLAD vrefp vrefn ena t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+  0 pentac_ladder

* CLOCK WIRE
XWCK ck 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XWCKB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
XWCKD ckd 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87
XWSMP smp 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XWSMPB smpb 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* SAMPLING SWITCHES
* The tap side of each comparator's switch, into 100 fF that stands for its hold node
* until the switches are in the comparators
XSN1 t1 smp hold1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1 t1 smpb hold1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH1 hold1 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN2 t2 smp hold2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 t2 smpb hold2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH2 hold2 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN3 t3 smp hold3 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 t3 smpb hold3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH3 hold3 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN4 t4 smp hold4 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 t4 smpb hold4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH4 hold4 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN5 t5 smp hold5 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5 t5 smpb hold5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH5 hold5 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN6 t6 smp hold6 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6 t6 smpb hold6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH6 hold6 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN7 t7 smp hold7 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP7 t7 smpb hold7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH7 hold7 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN8 t8 smp hold8 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP8 t8 smpb hold8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH8 hold8 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN9 t9 smp hold9 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP9 t9 smpb hold9 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH9 hold9 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN10 t10 smp hold10 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP10 t10 smpb hold10 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH10 hold10 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN11 t11 smp hold11 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP11 t11 smpb hold11 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH11 hold11 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN12 t12 smp hold12 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP12 t12 smpb hold12 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH12 hold12 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN13 t13 smp hold13 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP13 t13 smpb hold13 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH13 hold13 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN14 t14 smp hold14 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP14 t14 smpb hold14 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH14 hold14 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN15 t15 smp hold15 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP15 t15 smpb hold15 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH15 hold15 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN16 t16 smp hold16 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP16 t16 smpb hold16 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH16 hold16 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN17 t17 smp hold17 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP17 t17 smpb hold17 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH17 hold17 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN18 t18 smp hold18 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP18 t18 smpb hold18 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH18 hold18 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN19 t19 smp hold19 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP19 t19 smpb hold19 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH19 hold19 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN20 t20 smp hold20 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP20 t20 smpb hold20 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH20 hold20 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN21 t21 smp hold21 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP21 t21 smpb hold21 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH21 hold21 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN22 t22 smp hold22 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP22 t22 smpb hold22 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH22 hold22 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN23 t23 smp hold23 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP23 t23 smpb hold23 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH23 hold23 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN24 t24 smp hold24 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP24 t24 smpb hold24 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH24 hold24 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN25 t25 smp hold25 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP25 t25 smpb hold25 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH25 hold25 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN26 t26 smp hold26 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP26 t26 smpb hold26 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH26 hold26 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN27 t27 smp hold27 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP27 t27 smpb hold27 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH27 hold27 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN28 t28 smp hold28 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP28 t28 smpb hold28 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH28 hold28 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN29 t29 smp hold29 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP29 t29 smpb hold29 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH29 hold29 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN30 t30 smp hold30 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP30 t30 smpb hold30 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH30 hold30 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XSN31 t31 smp hold31 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP31 t31 smpb hold31 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH31 hold31 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.tran 0.1n 400n
.save v(vdd) v(vrefp_src) v(vrefn_src) v(vrefp) v(vrefn) v(xlad.lbot) v(smp) i(vrefp_src)
+ v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
+ v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)

.control
set num_threads=1
run
meas tran vrn0 find v(vrefn_src) at=1n > /dev/null
meas tran vrp0 find v(vrefp_src) at=1n > /dev/null
let vh = v(vdd)[0]/2

* TAP ERROR
* Each tap against the straight line between the ladder's own pins, at the instants
* the switches open in the last five cycles
meas tran t_open when v(smp)=$&vh fall=last > /dev/null
meas tran vrp find v(vrefp) at=$&t_open > /dev/null
meas tran vrn find v(vrefn) at=$&t_open > /dev/null
let lsb = (vrp - vrn)/32
let worst = 0
let cycle = 0
while cycle lt 5
  let instant = t_open - cycle*10e-9
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    meas tran vt find v(t$k) at=$&instant > /dev/null
    let err = abs((vt - vrn - $k*lsb)/lsb)
    if err > worst
      let worst = err
    end
  end
  let cycle = cycle + 1
end
echo "tap_error_max_lsb = $&worst"

* RESISTANCES
meas tran iref avg i(vrefp_src) from=350n to=390n > /dev/null
let rtot = (vrp0 - vrn0)/(-iref)/1000
echo "ladder_kohm = $&rtot"
meas tran vlb avg v(xlad.lbot) from=350n to=390n > /dev/null
meas tran vrnp avg v(vrefn) from=350n to=390n > /dev/null
let ron = (vlb - vrnp)/(-iref)
echo "switch_ohm = $&ron"

* SETTLING
* Last instant at which tap 24 lies more than half an LSB from its ideal level. Taken
* from the whole record rather than a crossing, so a ladder that never settles still
* gives a figure.
let ideal = vrn0 + 24*(vrp0 - vrn0)/32
let outside = abs(v(t24) - ideal) gt 0.5*(vrp0 - vrn0)/32
let twake = (vecmax(outside*time) - 20.1e-9)*1e9
echo "settle_t24_ns = $&twake"
.endc
.end

clock generator: skew, CKD lead, sampling switch drive, parking and first pulse

VDD vdd 0 {vdd}
VDDA vdda 0 {vdd}

* STIMULUS
* CLK is high from 10k to 10k+5 ns and is held high from 100 ns. EN rises at 42.5 ns,
* halfway through a high phase, and falls at 110 ns with CLK stopped high. Both sources
* are complements of the pins because each feeds a kit inverter.
VCLK clk_n 0 pwl(0 {vdd} 0.05n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd}
+ 20n {vdd} 20.05n 0 25n 0 25.05n {vdd} 30n {vdd} 30.05n 0 35n 0 35.05n {vdd}
+ 40n {vdd} 40.05n 0 45n 0 45.05n {vdd} 50n {vdd} 50.05n 0 55n 0 55.05n {vdd}
+ 60n {vdd} 60.05n 0 65n 0 65.05n {vdd} 70n {vdd} 70.05n 0 75n 0 75.05n {vdd}
+ 80n {vdd} 80.05n 0 85n 0 85.05n {vdd} 90n {vdd} 90.05n 0 95n 0 95.05n {vdd}
+ 100n {vdd} 100.05n 0)
VEN en_n 0 pwl(0 {vdd} 42.5n {vdd} 42.55n 0 110n 0 110.05n {vdd})
XICLK clk_n 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
XIEN en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

XGEN clk en ck ckb ckd ena smp smpb vdda 0 pentac_clkgen

* LOADS
* Estimates until the array is drawn. Every comparator tail is its own device. One wide
* device stands for the precharge or discharge gates of a whole phase with the latches'
* equalisers (3.84 um a latch on CK), and one for each
* half of the 62 sampling switches, whose channels sit at mid-scale. Wire is a MIM square
* at 2 fF/um2: 20 fF at the root and 3 fF a comparator on each line, as in the core.
XTN1 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN2 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN3 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN4 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN5 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN6 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN7 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN8 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN9 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN10 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN11 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN12 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTN13 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN14 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN15 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN16 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN17 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN18 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN19 0 ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRE vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=72.96 l=0.15 ad=21.16 as=21.16 pd=146.5 ps=146.5
XWCK ck 0 sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2

XTP1 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP2 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP3 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP4 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTP5 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP6 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP7 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP8 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP9 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP10 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP11 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP12 vdd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDIS 0 ckb 0 0 sky130_fd_pr__nfet_01v8 w=20.16 l=0.15 ad=5.85 as=5.85 pd=40.9 ps=40.9
XWCKB ckb 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

VHELD held 0 0.9
XSWN held smp held 0 sky130_fd_pr__nfet_01v8_lvt w=124 l=0.15 ad=35.96 as=35.96 pd=248.58 ps=248.58
XWSMP smp 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XSWP held smpb held vdd sky130_fd_pr__pfet_01v8_lvt w=248 l=0.35 ad=71.92 as=71.92 pd=496.58 ps=496.58
XWSMPB smpb 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5

* The ladder switch and the encoder's ten flip-flops on ENA, the flip-flops and 30 fF of
* wire on CKD
XSW 0 ena 0 0 sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.58 ps=256.58
XWENA ena 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
XF0 ckd 0 ena 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
XF1 ckd 0 ena 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
XF2 ckd 0 ena 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
XF3 ckd 0 ena 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
XF4 ckd 0 ena 0 0 vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
XF5 ckd vdd ena 0 0 vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
XF6 ckd vdd ena 0 0 vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
XF7 ckd vdd ena 0 0 vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
XF8 ckd vdd ena 0 0 vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
XF9 ckd vdd ena 0 0 vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
XWCKD ckd 0 sky130_fd_pr__cap_mim_m3_1 w=3.87 l=3.87

.tran 10p 165n
.save v(vdd) v(ck) v(ckb) v(ckd) v(smp) v(smpb) i(VDDA)

.control
set num_threads=1
run
let vh = v(vdd)[0]/2
let bad = 0

* EDGES
* Every CK pulse after the first is compared, rising and falling. A missing edge
* leaves a measure at its sentinel, which the window checks below catch.
let skew_worst = 0
let lag_worst = -1
let smp_lead = 1
let smpb_lead = 1
let smp_return = -1
let smpb_return = -1
let n = 2
while n le 5
  let ck_rise = -1
  let ckb_fall = -1
  let ck_fall = -1
  let ckb_rise = -1
  let ckd_rise = -1
  let smp_fall = -1
  let smpb_rise = -1
  let smp_rise = -1
  let smpb_fall = -1
  meas tran ck_rise when v(ck)=$&vh rise=$&n > /dev/null
  meas tran ckb_fall when v(ckb)=$&vh fall=$&n > /dev/null
  meas tran ck_fall when v(ck)=$&vh fall=$&n > /dev/null
  meas tran ckb_rise when v(ckb)=$&vh rise=$&n > /dev/null
  meas tran ckd_rise when v(ckd)=$&vh rise=$&n > /dev/null
  meas tran smp_fall when v(smp)=$&vh fall=$&n > /dev/null
  meas tran smpb_rise when v(smpb)=$&vh rise=$&n > /dev/null
  meas tran smp_rise when v(smp)=$&vh rise=$&n > /dev/null
  meas tran smpb_fall when v(smpb)=$&vh fall=$&n > /dev/null
  let edge = 40e-9 + 10e-9*n
  let offsets = vector(9)
  let offsets[0] = abs(ck_rise - edge)
  let offsets[1] = abs(ckb_fall - edge)
  let offsets[2] = abs(ckd_rise - edge)
  let offsets[3] = abs(ck_fall - edge - 5e-9)
  let offsets[4] = abs(ckb_rise - edge - 5e-9)
  let offsets[5] = abs(smp_fall - edge)
  let offsets[6] = abs(smpb_rise - edge)
  let offsets[7] = abs(smp_rise - edge - 5e-9)
  let offsets[8] = abs(smpb_fall - edge - 5e-9)
  if vecmax(offsets) gt 3e-9
    let bad = bad + 1
  end
  let skew = abs(ck_rise - ckb_fall)
  if skew gt skew_worst
    let skew_worst = skew
  end
  let skew = abs(ck_fall - ckb_rise)
  if skew gt skew_worst
    let skew_worst = skew
  end
  if ckd_rise - ck_rise gt lag_worst
    let lag_worst = ckd_rise - ck_rise
  end

  * The switches must be open before either tail fires, and close after CK falls.
  let fire = ck_rise
  if ckb_fall lt fire
    let fire = ckb_fall
  end
  if fire - smp_fall lt smp_lead
    let smp_lead = fire - smp_fall
  end
  if fire - smpb_rise lt smpb_lead
    let smpb_lead = fire - smpb_rise
  end
  if abs(smp_rise - ck_fall) gt smp_return
    let smp_return = abs(smp_rise - ck_fall)
  end
  if abs(smpb_fall - ck_fall) gt smpb_return
    let smpb_return = abs(smpb_fall - ck_fall)
  end
  let n = n + 1
end
let skew_ps = skew_worst*1e12
let lag_ps = lag_worst*1e12
let smp_lead_ps = smp_lead*1e12
let smpb_lead_ps = smpb_lead*1e12
let smp_return_ps = smp_return*1e12
let smpb_return_ps = smpb_return*1e12

* FIRST PULSE
* EN rose at 42.5 ns in a high phase, so the first pulse must start at 50 ns.
let first_rise = -1
let first_fall = -1
meas tran first_rise when v(ck)=$&vh rise=1 > /dev/null
meas tran first_fall when v(ck)=$&vh fall=1 > /dev/null
if abs(first_rise - 50e-9) gt 2e-9
  let bad = bad + 1
end
let first_ns = (first_fall - first_rise)*1e9

* SLEEP
* Supply of the generator alone over three whole clock periods with EN low
let sleep_ua = -1
meas tran sleep_ua avg i(VDDA) from=10n to=40n > /dev/null
let sleep_ua = -sleep_ua*1e6

* RUNNING POWER
* Four whole periods with EN high, the loads' gate charge included
let run_ua = -1
meas tran run_ua avg i(VDDA) from=60n to=100n > /dev/null
let power_uw = -run_ua*2*vh*1e6

* PARKING
let ck_park = -1
let ckb_park = -1
meas tran ck_park find v(ck) at=160n > /dev/null
meas tran ckb_park find v(ckb) at=160n > /dev/null

* SWITCHES WHILE DARK
* SMP high and SMPB low with CLK running before EN rises and with CLK stopped high after
* EN falls
let smp_low_run = -1
let smp_low_held = -1
let smpb_high_run = 9
let smpb_high_held = 9
meas tran smp_low_run min v(smp) from=5n to=42n > /dev/null
meas tran smp_low_held min v(smp) from=115n to=165n > /dev/null
meas tran smpb_high_run max v(smpb) from=5n to=42n > /dev/null
meas tran smpb_high_held max v(smpb) from=115n to=165n > /dev/null
let smp_dark_drop = 2*vh - smp_low_run
if 2*vh - smp_low_held gt smp_dark_drop
  let smp_dark_drop = 2*vh - smp_low_held
end
let smpb_dark = smpb_high_run
if smpb_high_held gt smpb_dark
  let smpb_dark = smpb_high_held
end

echo "ck_ckb_skew_ps = $&skew_ps"
echo "ckd_lag_ps = $&lag_ps"
echo "first_pulse_ns = $&first_ns"
echo "ck_parked_v = $&ck_park"
echo "ckb_parked_v = $&ckb_park"
echo "sleep_vdda_ua = $&sleep_ua"
echo "power_uw = $&power_uw"
echo "smp_lead_ps = $&smp_lead_ps"
echo "smpb_lead_ps = $&smpb_lead_ps"
echo "smp_return_ps = $&smp_return_ps"
echo "smpb_return_ps = $&smpb_return_ps"
echo "smp_dark_drop_v = $&smp_dark_drop"
echo "smpb_dark_v = $&smpb_dark"
echo "missing_edges = $&bad"
.endc
.end

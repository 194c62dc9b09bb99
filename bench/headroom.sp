input-pair overdrive at the crossover
* Sweep 1 is the crossover (taps 13 and 12); make headroom-sweep steps the NMOS tail up to
* tap 31 and the PMOS tail down to tap 1.
.param sweep=1
.param ntap={12+sweep}
.param ptap={max(13-sweep, 1)}
.param vtap13={vrefn+ntap*(vrefp-vrefn)/32}
.param vtap12={vrefn+ptap*(vrefp-vrefn)/32}

* SIZES OF THE TAPS
* The core's sizes at each tap; the sampling switches keep their crossover sizes over the
* sweep, which moves the overdrive little.
.include $ROOT/spice/pentac_sizes.spice

* SUPPLY AND CLOCKS
.param t_edge=1n
VDD vdda 0 {vdd}
.include $ROOT/bench/comparator_clocks.inc

* NMOS TAIL AT TAP 13
VIN13 vins13 0 {vtap13}
RIN13 vins13 vin13 100
VTAP13 taps13 0 {vtap13}
XRTAP13 taps13 tap13 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAP13 tap13 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XN vin13 tap13 ck smp smpb qn qbn vdda 0 pentac_cmp_ntail wsn={switch_nmos(13)} wsp={switch_pmos(13)}
+ wpair={pair_w(ntap)} lpair={pair_l(ntap)} wcross={cross_w(ntap)} lcross={cross_l(ntap)} wtail={tail_w(ntap)}
XBN1 qn 0 0 vdda vdda qnbuf sky130_fd_sc_hd__buf_2
XBN2 qbn 0 0 vdda vdda qbnbuf sky130_fd_sc_hd__buf_2

* PMOS TAIL AT TAP 12
VIN12 vins12 0 {vtap12}
RIN12 vins12 vin12 100
VTAP12 taps12 0 {vtap12}
XRTAP12 taps12 tap12 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAP12 tap12 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XP vin12 tap12 ckb smp smpb qp qbp vdda 0 pentac_cmp_ptail wsn={switch_nmos(12)} wsp={switch_pmos(12)}
+ wpair={pair_w(ptap)} lpair={pair_l(ptap)} wcross={cross_w(ptap)} lcross={cross_l(ptap)} wtail={tail_w(ptap)}
XBP1 qp 0 0 vdda vdda qpbuf sky130_fd_sc_hd__buf_2
XBP2 qbp 0 0 vdda vdda qbpbuf sky130_fd_sc_hd__buf_2

.tran 5p 27n
.control
set num_threads=1
save vdda ck ckb
save @m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vgs] @m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vth]
run

* TAIL CURRENT AND OVERDRIVE
* The tail current is taken as the sum of the pair's channel currents. The tail switch itself peaks
* about 0.1 ns after the edge, while it empties the tail node and the pair is still below threshold.
* PMOS vgs is negative and its vth is reported as a magnitude, so both are taken as magnitudes.
let itn = abs(@m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let itp = abs(@m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let vovn1 = @m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xn.xsa.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vovn2 = @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xn.xsa.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
let vovp1 = abs(@m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xp.xsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vovp2 = abs(@m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xp.xsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vth])

* PEAK TAIL CURRENT IN THE THIRD EVALUATION
meas tran itn_peak max itn from=21n to=26n
meas tran tn_peak max_at itn from=21n to=26n
meas tran itp_peak max itp from=21n to=26n
meas tran tp_peak max_at itp from=21n to=26n
meas tran vn1 find vovn1 at=tn_peak
meas tran vn2 find vovn2 at=tn_peak
meas tran vp1 find vovp1 at=tp_peak
meas tran vp2 find vovp2 at=tp_peak

let vov_ntail_mv = 1000*min(vn1, vn2)
let vov_ptail_mv = 1000*min(vp1, vp2)
let vov_min_mv = min(vov_ntail_mv, vov_ptail_mv)
let itail_ntail_ua = 1e6*itn_peak
let itail_ptail_ua = 1e6*itp_peak
let tpeak_ntail_ns = 1e9*(tn_peak-21e-9)
let tpeak_ptail_ns = 1e9*(tp_peak-21e-9)
echo "vov_ntail_mv = $&vov_ntail_mv"
echo "vov_ptail_mv = $&vov_ptail_mv"
echo "vov_min_mv = $&vov_min_mv"
echo "itail_ntail_ua = $&itail_ntail_ua"
echo "itail_ptail_ua = $&itail_ptail_ua"
echo "tpeak_ntail_ns = $&tpeak_ntail_ns"
echo "tpeak_ptail_ns = $&tpeak_ptail_ns"
.endc
.end

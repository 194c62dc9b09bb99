input-pair overdrive at the crossover
* Sweep 1 is the crossover (taps 13 and 12) for the lvt pairs and the innermost standard-Vt
* taps for the others; make headroom-sweep steps the NMOS tail up to tap 31 and the PMOS tail
* down to tap 1.
.include $ROOT/spice/pentac_sizes.spice
.param sweep=1
.param ntap={12+sweep}
.param ptap={max(13-sweep, 1)}
.param nstap={max(12+sweep, svt_inner_ntail)}
.param pstap={min(max(13-sweep, 1), svt_inner_ptail)}
.param vtap13={vrefn+ntap*(vrefp-vrefn)/32}
.param vtap12={vrefn+ptap*(vrefp-vrefn)/32}
.param vtapns={vrefn+nstap*(vrefp-vrefn)/32}
.param vtapps={vrefn+pstap*(vrefp-vrefn)/32}
.csparam nstap={nstap}
.csparam pstap={pstap}

* SIZES OF THE TAPS
* The core's sizes at each tap; the sampling switches keep their crossover sizes over the
* sweep, which moves the overdrive little.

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

* STANDARD-VT NMOS TAIL
VINNS vinsns 0 {vtapns}
RINNS vinsns vinns 100
VTAPNS tapsns 0 {vtapns}
XRTAPNS tapsns tapns 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAPNS tapns 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XNS vinns tapns ck smp smpb qns qbns vdda 0 pentac_cmp_ntail_svt wsn={switch_nmos(nstap)} wsp={switch_pmos(nstap)}
+ wpair={pair_w(nstap)} lpair={pair_l(nstap)} wcross={cross_w(nstap)} lcross={cross_l(nstap)} wtail={tail_w(nstap)}
XBNS1 qns 0 0 vdda vdda qnsbuf sky130_fd_sc_hd__buf_2
XBNS2 qbns 0 0 vdda vdda qbnsbuf sky130_fd_sc_hd__buf_2

* STANDARD-VT PMOS TAIL
VINPS vinsps 0 {vtapps}
RINPS vinsps vinps 100
VTAPPS tapsps 0 {vtapps}
XRTAPPS tapsps tapps 0 sky130_fd_pr__res_high_po w=1.41 l=1
XCTAPPS tapps 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XPS vinps tapps ckb smp smpb qps qbps vdda 0 pentac_cmp_ptail_svt wsn={switch_nmos(pstap)} wsp={switch_pmos(pstap)}
+ wpair={pair_w(pstap)} lpair={pair_l(pstap)} wcross={cross_w(pstap)} lcross={cross_l(pstap)} wtail={tail_w(pstap)}
XBPS1 qps 0 0 vdda vdda qpsbuf sky130_fd_sc_hd__buf_2
XBPS2 qbps 0 0 vdda vdda qbpsbuf sky130_fd_sc_hd__buf_2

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
save @m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[id] @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[id]
save @m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[id] @m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[id]
save @m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[vth]
save @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[vgs] @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[vth]
save @m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[vgs] @m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[vth]
save @m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[vgs] @m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[vth]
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
let itns = abs(@m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[id])
let itps = abs(@m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[id])
let vovns1 = @m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[vgs] - @m.xns.xsa.xm1.msky130_fd_pr__nfet_01v8[vth]
let vovns2 = @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[vgs] - @m.xns.xsa.xm2.msky130_fd_pr__nfet_01v8[vth]
let vovps1 = abs(@m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xps.xsa.xm1.msky130_fd_pr__pfet_01v8[vth])
let vovps2 = abs(@m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xps.xsa.xm2.msky130_fd_pr__pfet_01v8[vth])

* PEAK TAIL CURRENT IN THE THIRD EVALUATION
meas tran itn_peak max itn from=21n to=26n
meas tran tn_peak max_at itn from=21n to=26n
meas tran itp_peak max itp from=21n to=26n
meas tran tp_peak max_at itp from=21n to=26n
meas tran vn1 find vovn1 at=tn_peak
meas tran vn2 find vovn2 at=tn_peak
meas tran vp1 find vovp1 at=tp_peak
meas tran vp2 find vovp2 at=tp_peak
meas tran tns_peak max_at itns from=21n to=26n
meas tran tps_peak max_at itps from=21n to=26n
meas tran vns1 find vovns1 at=tns_peak
meas tran vns2 find vovns2 at=tns_peak
meas tran vps1 find vovps1 at=tps_peak
meas tran vps2 find vovps2 at=tps_peak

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

* standard-Vt pairs at the innermost tap of their region
let vov_svt_ntail_mv = 1000*min(vns1, vns2)
let vov_svt_ptail_mv = 1000*min(vps1, vps2)
echo "svt_ntail_tap = $&nstap"
echo "svt_ptail_tap = $&pstap"
echo "vov_svt_ntail_mv = $&vov_svt_ntail_mv"
echo "vov_svt_ptail_mv = $&vov_svt_ptail_mv"
echo "itail_ntail_ua = $&itail_ntail_ua"
echo "itail_ptail_ua = $&itail_ptail_ua"
echo "tpeak_ntail_ns = $&tpeak_ntail_ns"
echo "tpeak_ptail_ns = $&tpeak_ptail_ns"
.endc
.end

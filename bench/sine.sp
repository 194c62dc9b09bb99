Pentac 64-sample sine, worst code error

* INCLUDE
.include $ROOT/spice/pentac_core.spice
.include $ROOT/bench/encoder_cosim.inc
.include $ROOT/bench/converter.inc
.include $ROOT/bench/core.inc

* PARAMETERS
* 4.6875 MHz is 3 cycles in 64 samples at 100 MS/s; the small phase keeps
* samples off the peaks
.param t_first = 100n
.param amplitude = {0.5*(vrefp - vrefn)*pow(10, -0.5/20)}

* SOURCES
VIN vsrc 0 sin({0.5*(vrefp + vrefn)} {amplitude} 4.6875meg {t_first - 10n} 0 7)
VEN en_src 0 {vdd}
VCLK clk_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

.tran 100p 790n
.save v(vin) v(vsrc) v(xcore.ck) v(en) v(d0) v(d1) v(d2) v(d3) v(d4)
+ i(vdda_src) i(vddd_src) i(vrefp_src) i(vrefn_src)
+ v(xcore.xcmp1.hin) v(xcore.xcmp1.href) v(xcore.tap1) v(xcore.xcmp2.hin) v(xcore.xcmp2.href) v(xcore.tap2) v(xcore.xcmp3.hin) v(xcore.xcmp3.href) v(xcore.tap3) v(xcore.xcmp4.hin) v(xcore.xcmp4.href) v(xcore.tap4) v(xcore.xcmp5.hin) v(xcore.xcmp5.href) v(xcore.tap5) v(xcore.xcmp6.hin) v(xcore.xcmp6.href) v(xcore.tap6) v(xcore.xcmp7.hin) v(xcore.xcmp7.href) v(xcore.tap7) v(xcore.xcmp8.hin) v(xcore.xcmp8.href) v(xcore.tap8) v(xcore.xcmp9.hin) v(xcore.xcmp9.href) v(xcore.tap9) v(xcore.xcmp10.hin) v(xcore.xcmp10.href) v(xcore.tap10) v(xcore.xcmp11.hin) v(xcore.xcmp11.href) v(xcore.tap11) v(xcore.xcmp12.hin) v(xcore.xcmp12.href) v(xcore.tap12) v(xcore.xcmp13.hin) v(xcore.xcmp13.href) v(xcore.tap13) v(xcore.xcmp14.hin) v(xcore.xcmp14.href) v(xcore.tap14) v(xcore.xcmp15.hin) v(xcore.xcmp15.href) v(xcore.tap15) v(xcore.xcmp16.hin) v(xcore.xcmp16.href) v(xcore.tap16) v(xcore.xcmp17.hin) v(xcore.xcmp17.href) v(xcore.tap17) v(xcore.xcmp18.hin) v(xcore.xcmp18.href) v(xcore.tap18) v(xcore.xcmp19.hin) v(xcore.xcmp19.href) v(xcore.tap19) v(xcore.xcmp20.hin) v(xcore.xcmp20.href) v(xcore.tap20) v(xcore.xcmp21.hin) v(xcore.xcmp21.href) v(xcore.tap21) v(xcore.xcmp22.hin) v(xcore.xcmp22.href) v(xcore.tap22) v(xcore.xcmp23.hin) v(xcore.xcmp23.href) v(xcore.tap23) v(xcore.xcmp24.hin) v(xcore.xcmp24.href) v(xcore.tap24) v(xcore.xcmp25.hin) v(xcore.xcmp25.href) v(xcore.tap25) v(xcore.xcmp26.hin) v(xcore.xcmp26.href) v(xcore.tap26) v(xcore.xcmp27.hin) v(xcore.xcmp27.href) v(xcore.tap27) v(xcore.xcmp28.hin) v(xcore.xcmp28.href) v(xcore.tap28) v(xcore.xcmp29.hin) v(xcore.xcmp29.href) v(xcore.tap29) v(xcore.xcmp30.hin) v(xcore.xcmp30.href) v(xcore.tap30) v(xcore.xcmp31.hin) v(xcore.xcmp31.href) v(xcore.tap31)

.control
set num_threads=1
set xtrtol=7
run
let ck = v(xcore.ck)
let hin1 = v(xcore.xcmp1.hin)
let href1 = v(xcore.xcmp1.href)
let tap1 = v(xcore.tap1)
let hin2 = v(xcore.xcmp2.hin)
let href2 = v(xcore.xcmp2.href)
let tap2 = v(xcore.tap2)
let hin3 = v(xcore.xcmp3.hin)
let href3 = v(xcore.xcmp3.href)
let tap3 = v(xcore.tap3)
let hin4 = v(xcore.xcmp4.hin)
let href4 = v(xcore.xcmp4.href)
let tap4 = v(xcore.tap4)
let hin5 = v(xcore.xcmp5.hin)
let href5 = v(xcore.xcmp5.href)
let tap5 = v(xcore.tap5)
let hin6 = v(xcore.xcmp6.hin)
let href6 = v(xcore.xcmp6.href)
let tap6 = v(xcore.tap6)
let hin7 = v(xcore.xcmp7.hin)
let href7 = v(xcore.xcmp7.href)
let tap7 = v(xcore.tap7)
let hin8 = v(xcore.xcmp8.hin)
let href8 = v(xcore.xcmp8.href)
let tap8 = v(xcore.tap8)
let hin9 = v(xcore.xcmp9.hin)
let href9 = v(xcore.xcmp9.href)
let tap9 = v(xcore.tap9)
let hin10 = v(xcore.xcmp10.hin)
let href10 = v(xcore.xcmp10.href)
let tap10 = v(xcore.tap10)
let hin11 = v(xcore.xcmp11.hin)
let href11 = v(xcore.xcmp11.href)
let tap11 = v(xcore.tap11)
let hin12 = v(xcore.xcmp12.hin)
let href12 = v(xcore.xcmp12.href)
let tap12 = v(xcore.tap12)
let hin13 = v(xcore.xcmp13.hin)
let href13 = v(xcore.xcmp13.href)
let tap13 = v(xcore.tap13)
let hin14 = v(xcore.xcmp14.hin)
let href14 = v(xcore.xcmp14.href)
let tap14 = v(xcore.tap14)
let hin15 = v(xcore.xcmp15.hin)
let href15 = v(xcore.xcmp15.href)
let tap15 = v(xcore.tap15)
let hin16 = v(xcore.xcmp16.hin)
let href16 = v(xcore.xcmp16.href)
let tap16 = v(xcore.tap16)
let hin17 = v(xcore.xcmp17.hin)
let href17 = v(xcore.xcmp17.href)
let tap17 = v(xcore.tap17)
let hin18 = v(xcore.xcmp18.hin)
let href18 = v(xcore.xcmp18.href)
let tap18 = v(xcore.tap18)
let hin19 = v(xcore.xcmp19.hin)
let href19 = v(xcore.xcmp19.href)
let tap19 = v(xcore.tap19)
let hin20 = v(xcore.xcmp20.hin)
let href20 = v(xcore.xcmp20.href)
let tap20 = v(xcore.tap20)
let hin21 = v(xcore.xcmp21.hin)
let href21 = v(xcore.xcmp21.href)
let tap21 = v(xcore.tap21)
let hin22 = v(xcore.xcmp22.hin)
let href22 = v(xcore.xcmp22.href)
let tap22 = v(xcore.tap22)
let hin23 = v(xcore.xcmp23.hin)
let href23 = v(xcore.xcmp23.href)
let tap23 = v(xcore.tap23)
let hin24 = v(xcore.xcmp24.hin)
let href24 = v(xcore.xcmp24.href)
let tap24 = v(xcore.tap24)
let hin25 = v(xcore.xcmp25.hin)
let href25 = v(xcore.xcmp25.href)
let tap25 = v(xcore.tap25)
let hin26 = v(xcore.xcmp26.hin)
let href26 = v(xcore.xcmp26.href)
let tap26 = v(xcore.tap26)
let hin27 = v(xcore.xcmp27.hin)
let href27 = v(xcore.xcmp27.href)
let tap27 = v(xcore.tap27)
let hin28 = v(xcore.xcmp28.hin)
let href28 = v(xcore.xcmp28.href)
let tap28 = v(xcore.tap28)
let hin29 = v(xcore.xcmp29.hin)
let href29 = v(xcore.xcmp29.href)
let tap29 = v(xcore.tap29)
let hin30 = v(xcore.xcmp30.hin)
let href30 = v(xcore.xcmp30.href)
let tap30 = v(xcore.tap30)
let hin31 = v(xcore.xcmp31.hin)
let href31 = v(xcore.xcmp31.href)
let tap31 = v(xcore.tap31)
let i_vdda = -i(vdda_src)
let i_vddd = -i(vddd_src)
let i_vrefp = -i(vrefp_src)
let i_vrefn = -i(vrefn_src)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sine.txt vin vsrc ck hin1 href1 tap1 hin2 href2 tap2 hin3 href3 tap3 hin4 href4 tap4 hin5 href5 tap5 hin6 href6 tap6 hin7 href7 tap7 hin8 href8 tap8 hin9 href9 tap9 hin10 href10 tap10 hin11 href11 tap11 hin12 href12 tap12 hin13 href13 tap13 hin14 href14 tap14 hin15 href15 tap15 hin16 href16 tap16 hin17 href17 tap17 hin18 href18 tap18 hin19 href19 tap19 hin20 href20 tap20 hin21 href21 tap21 hin22 href22 tap22 hin23 href23 tap23 hin24 href24 tap24 hin25 href25 tap25 hin26 href26 tap26 hin27 href27 tap27 hin28 href28 tap28 hin29 href29 tap29 hin30 href30 tap30 hin31 href31 tap31 en d0 d1 d2 d3 d4 i_vdda i_vddd i_vrefp i_vrefn
.endc
.end
